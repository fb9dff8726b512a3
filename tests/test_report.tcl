source [file join $root benches sizing report.tcl]

set report_logs [file join $root build tests report]
file delete -force $report_logs
file mkdir $report_logs

proc report_log {deck measures} {
    global report_logs
    set lines {}
    foreach {name value} $measures {
        lappend lines [format "%-20s=  %s" $name $value]
    }
    file mkdir [file join $report_logs $deck]
    set path [file join $report_logs $deck ngspice.log]
    zu::sizing::write_file $path [join $lines \n]\n
    return $path
}

proc report_deck {deck measures} {
    return [zu::sizing::report $deck [report_log $deck $measures]]
}

# Margins of stages 0 to last at bits 02 and 03, all different and rising with the stage.
proc report_margins {last {changes {}}} {
    set measures [dict create]
    for {set stage 0} {$stage <= $last} {incr stage} {
        foreach bit {2 3} {
            dict set measures [format margin%d_%02d $stage $bit] [format %.4f [expr {0.45 + 0.001 * $stage + 0.0001 * $bit}]]
        }
    }
    return [dict merge $measures $changes]
}

# LEAST MARGIN

case "report: a least margin 9 uV above the measure least passes" {
    expect_equal [report_deck chain_typ_200 [report_margins 4 {margin3_02 0.410009 least 0.41}]] "least 0.4100 V (stage 3, bit 02)"
}

case "report: a least margin 9 uV below the measure least passes" {
    expect_equal [report_deck chain_typ_200 [report_margins 4 {margin3_02 0.409991 least 0.41}]] "least 0.4100 V (stage 3, bit 02)"
}

case "report: a least margin 11 uV above the measure least fails" {
    expect_error "the least margin margin3_02 = 0.410011 differs from the measure least = 0.41" {
        report_deck chain_typ_200 [report_margins 4 {margin3_02 0.410011 least 0.41}]
    }
}

case "report: a least margin 11 uV below the measure least fails" {
    expect_error "the least margin margin3_02 = 0.409989 differs from the measure least = 0.41" {
        report_deck chain_typ_200 [report_margins 4 {margin3_02 0.409989 least 0.41}]
    }
}

case "report: the least margin is found when it comes first in the log" {
    expect_equal [report_deck chain_typ_200 [report_margins 4 {margin1_02 0.4000 least 0.4}]] "least 0.4000 V (stage 1, bit 02)"
}

case "report: the least margin is found when it comes last in the log" {
    expect_equal [report_deck chain_typ_200 [report_margins 4 {margin4_03 0.4000 least 0.4}]] "least 0.4000 V (stage 4, bit 03)"
}

case "report: a driver margin below every judged one is not taken" {
    expect_equal [report_deck chain_typ_200 [report_margins 4 {margin0_03 0.1000 least 0.4512}]] "least 0.4512 V (stage 1, bit 02)"
}

case "report: the margins of a stack deck carry no stage and are all judged" {
    set measures {margin_02 0.47 margin_03 0.45 margin_04 0.46 margin_05 0.48 least 0.45}
    expect_equal [report_deck stack_p_slow_100 $measures] "least 0.4500 V (bit 03)"
}

case "report: a log without the measure least fails" {
    expect_error "the log has no measure least" { report_deck chain_typ_200 [report_margins 4] }
}

case "report: a garbled margin fails" {
    expect_error "measure margin2_03 has the value '0.45x2', which is not a number" {
        report_deck chain_typ_200 [report_margins 4 {margin2_03 0.45x2 least 0.4512}]
    }
}

case "report: a garbled printed figure fails" {
    expect_error "measure level_p_low_min has the value '0.1.2', which is not a number" {
        report_deck chain_typ_200 [report_margins 4 {least 0.4512 level_p_low_min 0.1.2}]
    }
}

# STEADY-STATE MARGIN
# Stage 10 is judged so that a string sort of the stages would take 6 to 9 as the last four.

case "report: a steady margin 9 uV above the measure steady passes" {
    expect_equal [report_deck long1_typ_200 [report_margins 10 {least 0.4512 steady 0.457209}]] \
        "least 0.4512 V (stage 1, bit 02)\n    steady 0.4572 V (stage 7, bit 02)\n    first wrong bit none"
}

case "report: a steady margin 9 uV below the measure steady passes" {
    expect_equal [report_deck long1_typ_200 [report_margins 10 {least 0.4512 steady 0.457191}]] \
        "least 0.4512 V (stage 1, bit 02)\n    steady 0.4572 V (stage 7, bit 02)\n    first wrong bit none"
}

case "report: a steady margin 11 uV above the measure steady fails" {
    expect_error "the least margin of stages 7, 8, 9, 10 is margin7_02 = 0.4572, not the measure steady = 0.457211" {
        report_deck long1_typ_200 [report_margins 10 {least 0.4512 steady 0.457211}]
    }
}

case "report: a steady margin 11 uV below the measure steady fails" {
    expect_error "the least margin of stages 7, 8, 9, 10 is margin7_02 = 0.4572, not the measure steady = 0.457189" {
        report_deck long1_typ_200 [report_margins 10 {least 0.4512 steady 0.457189}]
    }
}

case "report: the steady margin is found at the last of the last four stages" {
    expect_equal [report_deck long1_typ_200 [report_margins 10 {margin10_03 0.4300 least 0.43 steady 0.43}]] \
        "least 0.4300 V (stage 10, bit 03)\n    steady 0.4300 V (stage 10, bit 03)\n    first wrong bit none"
}

case "report: the steady margin is found at the first of the last four stages" {
    expect_equal [report_deck long1_typ_200 [report_margins 10 {margin7_03 0.4400 least 0.44 steady 0.44}]] \
        "least 0.4400 V (stage 7, bit 03)\n    steady 0.4400 V (stage 7, bit 03)\n    first wrong bit none"
}

case "report: a lower margin one stage before the last four is not taken as steady" {
    expect_equal [report_deck long1_typ_200 [report_margins 10 {margin6_02 0.4200 least 0.42 steady 0.4572}]] \
        "least 0.4200 V (stage 6, bit 02)\n    steady 0.4572 V (stage 7, bit 02)\n    first wrong bit none"
}

case "report: a failed steady measure fails" {
    expect_error "measure steady failed in ngspice" {
        report_deck long2_typ_200 [report_margins 10 {least 0.4512 steady failed}]
    }
}

# FIRST WRONG BIT

case "report: a wrong bit in an earlier stage is first when it comes first" {
    expect_equal [zu::sizing::first_wrong {margin5_03 -0.0100 margin9_02 -0.2000 margin7_02 0.4000}] {5 3}
}

case "report: a wrong bit in an earlier stage is first when it comes last" {
    expect_equal [zu::sizing::first_wrong {margin9_02 -0.2000 margin7_02 0.4000 margin5_03 -0.0100}] {5 3}
}

case "report: the earliest wrong bit of a stage is first in either order" {
    expect_equal [zu::sizing::first_wrong {margin6_11 -0.3000 margin6_04 -0.0010}] {6 4}
    expect_equal [zu::sizing::first_wrong {margin6_04 -0.0010 margin6_11 -0.3000}] {6 4}
}

case "report: bits 08 and 09 are read as numbers" {
    expect_equal [zu::sizing::first_wrong {margin6_09 -0.3000 margin6_08 -0.0010 margin6_10 -0.1}] {6 8}
}

case "report: a margin 1 uV below zero is a wrong bit and 1 uV above is not" {
    expect_equal [zu::sizing::first_wrong {margin3_02 0.000001 margin4_02 -0.000001}] {4 2}
}

case "report: a chain with every margin positive has no wrong bit" {
    expect_equal [zu::sizing::first_wrong {margin3_02 0.4 margin4_02 0.41}] {}
}

case "report: the first wrong bit of a long chain is printed after its steady margin" {
    expect_equal [report_deck x_long1_typ_200 [report_margins 10 {margin9_03 -0.0100 margin4_02 -0.0050 least -0.01 steady -0.01}]] \
        [join {"least -0.0100 V (stage 9, bit 03)" "    steady -0.0100 V (stage 9, bit 03)" "    first wrong bit stage 4, bit 02"} \n]
}

case "report: a chain that is not long has no first wrong bit line" {
    expect_equal [report_deck chain_typ_200 [report_margins 4 {margin2_02 -0.0050 least -0.005}]] "least -0.0050 V (stage 2, bit 02)"
}

# PIPELINE

# Margins of the pipeline's stages 1 to 15 at points 10 and 11, each stage's least given as its leastN.
proc pipeline_margins {changes} {
    set measures [dict create]
    for {set stage 1} {$stage <= 15} {incr stage} {
        foreach k {10 11} {
            dict set measures [format margin%d_%02d $stage $k] [format %.4f [expr {0.30 + 0.01 * $stage + 0.001 * $k}]]
        }
    }
    set measures [dict merge $measures $changes]
    set least ""
    for {set stage 1} {$stage <= 15} {incr stage} {
        set value [expr {min([dict get $measures [format margin%d_10 $stage]], [dict get $measures [format margin%d_11 $stage]])}]
        dict set measures least$stage $value
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    dict set measures least $least
    return $measures
}

case "report: the pipeline gives its wrong values, the first of them and the least of every stage" {
    set text [report_deck x_class1_pipeline_typ_200 [pipeline_margins {margin12_11 -0.1160 margin10_10 -0.0040 margin11_11 0.0}]]
    set lines [split $text \n]
    expect_equal [lindex $lines 0] "least -0.1160 V (stage 12, sampling point 11)"
    expect_equal [lindex $lines 1] "    wrong values 2 of 30"
    expect_equal [lindex $lines 2] "    first wrong value stage 10, sampling point 10"
    expect_equal [lindex $lines 3] "    stage 1  zu_nxor2   0.3200 V (sampling point 10)"
    expect_equal [lindex $lines 12] "    stage 10 zu_pmaj3  -0.0040 V (sampling point 10)"
    expect_equal [lindex $lines 17] "    stage 15 zu_nxor2   0.4600 V (sampling point 10)"
}

case "report: a pipeline stage whose leastN lies 100 uV from its own least margin fails, and one 5 uV from it passes" {
    set measures [pipeline_margins {}]
    dict set measures least6 0.3699
    expect_error "the least margin of stage 6 is margin6_10 = 0.3700, not the measure least6 = 0.3699" {
        report_deck x_class1_pipeline_slow_100 $measures
    }
    dict set measures least6 0.369995
    report_deck x_class1_pipeline_slow_100 $measures
}

case "report: a pipeline log without a stage fails" {
    set measures [dict filter [pipeline_margins {}] script {name value} {expr {![regexp {^margin9_} $name]}}]
    expect_error "the log has no margin of stage 9" { report_deck x_class1_pipeline_typ_200 $measures }
}

# SWEEPS

set sweep_deck {zuphase sizing sweep stand-in
.control
foreach load 2f 4f
  alterparam c_ground = $load
  reset
  echo "step c_ground=$load"
  run
end
foreach seed 7
  echo "step seed=$seed"
  run
end
quit
.endc
.end
}

# A sweep log of the given steps, each a label and its measures, beside a copy of the deck.
proc sweep_log {deck steps {text ""}} {
    global report_logs sweep_deck
    set folder [file join $report_logs $deck]
    file delete -force $folder
    file mkdir $folder
    if {$text eq ""} {
        set text $sweep_deck
    }
    zu::sizing::write_file [file join $folder $deck.sp] $text
    set lines {"Circuit: zuphase sizing sweep stand-in" ""}
    foreach {label measures} $steps {
        lappend lines "Reset re-loads circuit zuphase sizing sweep stand-in" "step $label" "  Measurements for Transient Analysis"
        foreach {name value} $measures {
            lappend lines [format "%-20s=  %s" $name $value]
        }
        lappend lines ""
    }
    set path [file join $folder ngspice.log]
    zu::sizing::write_file $path [join $lines \n]\n
    return $path
}

set sweep_right [report_margins 10 {least 0.4512 steady 0.4572}]
set sweep_wrong [report_margins 10 {margin9_03 -0.0100 margin4_02 -0.0050 least -0.01 steady -0.01}]
set sweep_expected [join {
    "c_ground=2f least 0.4512 V (stage 1, bit 02)"
    "    steady 0.4572 V (stage 7, bit 02)"
    "    first wrong bit none"
    "c_ground=4f least -0.0100 V (stage 9, bit 03)"
    "    steady -0.0100 V (stage 9, bit 03)"
    "    first wrong bit stage 4, bit 02"
    "seed=7 least 0.4512 V (stage 1, bit 02)"
    "    steady 0.4572 V (stage 7, bit 02)"
    "    first wrong bit none"
} \n]

case "report: a sweep gives the least, steady and first wrong bit of every step" {
    set log [sweep_log x_long1_ladder_typ_200 [list c_ground=2f $sweep_right c_ground=4f $sweep_wrong seed=7 $sweep_right]]
    expect_equal [zu::sizing::report x_long1_ladder_typ_200 $log] $sweep_expected
}

case "report: the values of every loop of a deck are read in order" {
    expect_equal [zu::sizing::sweep_values $sweep_deck] {2f 4f 7}
}

case "report: a sweep log without its last step fails" {
    set log [sweep_log x_long1_skew_typ_200 [list c_ground=2f $sweep_right c_ground=4f $sweep_right]]
    expect_error "the log has the steps {2f 4f}, but the deck runs {2f 4f 7}" { zu::sizing::report x_long1_skew_typ_200 $log }
}

case "report: a sweep log with one step more fails" {
    set log [sweep_log x_long1_skew_typ_200 [list c_ground=2f $sweep_right c_ground=4f $sweep_right seed=7 $sweep_right seed=8 $sweep_right]]
    expect_error "the log has the steps {2f 4f 7 8}, but the deck runs {2f 4f 7}" { zu::sizing::report x_long1_skew_typ_200 $log }
}

case "report: a sweep log with two steps exchanged fails" {
    set log [sweep_log x_long1_ladder_slow_100 [list c_ground=4f $sweep_right c_ground=2f $sweep_right seed=7 $sweep_right]]
    expect_error "the log has the steps {4f 2f 7}, but the deck runs {2f 4f 7}" { zu::sizing::report x_long1_ladder_slow_100 $log }
}

case "report: a step printed twice fails" {
    set log [sweep_log x_long1_mismatch_typ_200 [list c_ground=2f $sweep_right c_ground=2f $sweep_right seed=7 $sweep_right]]
    expect_error "step c_ground=2f appears twice in the log" { zu::sizing::report x_long1_mismatch_typ_200 $log }
}

case "report: a step without the measure steady fails and is named" {
    set log [sweep_log x_long1_ladder_typ_200 [list c_ground=2f $sweep_right c_ground=4f [dict remove $sweep_right steady] seed=7 $sweep_right]]
    expect_error "step c_ground=4f: the log of a long chain has no measure steady" { zu::sizing::report x_long1_ladder_typ_200 $log }
}

case "report: a step with a failed measure fails and is named" {
    set log [sweep_log x_long1_ladder_typ_200 [list c_ground=2f $sweep_right c_ground=4f $sweep_right seed=7 [dict replace $sweep_right least failed]]]
    expect_error "step seed=7: measure least failed in ngspice" { zu::sizing::report x_long1_ladder_typ_200 $log }
}

case "report: a measure before the first step fails" {
    set log [sweep_log x_long1_ladder_typ_200 [list c_ground=2f $sweep_right c_ground=4f $sweep_right seed=7 $sweep_right]]
    set file [open $log]
    set text [read $file]
    close $file
    zu::sizing::write_file $log "least               =  4.1e-01\n$text"
    expect_error "line 1 of the log holds a measure before the first step" { zu::sizing::report x_long1_ladder_typ_200 $log }
}

case "report: a sweep without its deck beside the log fails" {
    set log [sweep_log x_long1_ladder_typ_200 [list c_ground=2f $sweep_right c_ground=4f $sweep_right seed=7 $sweep_right]]
    set deck [file join [file dirname $log] x_long1_ladder_typ_200.sp]
    file delete $deck
    expect_error "no deck $deck" { zu::sizing::report x_long1_ladder_typ_200 $log }
}

case "report: a sweep without its log fails" {
    set log [sweep_log x_long1_ladder_typ_200 {}]
    file delete $log
    expect_error "no ngspice log $log" { zu::sizing::report x_long1_ladder_typ_200 $log }
}

case "report: a sweep deck without a loop fails" {
    set log [sweep_log x_long1_ladder_typ_200 [list c_ground=2f $sweep_right] "zuphase sizing\n.tran 5p 1n\n.end\n"]
    expect_error "x_long1_ladder_typ_200.sp has no foreach loop" { zu::sizing::report x_long1_ladder_typ_200 $log }
}

case "report: the decks named as sweeps are exactly those with a loop in their control block" {
    foreach path [glob -directory [file join $root benches sizing] *.sp] {
        set file [open $path]
        set text [read $file]
        close $file
        set deck [file rootname [file tail $path]]
        expect_equal "$deck [zu::sizing::sweep $deck]" "$deck [expr {[llength [zu::sizing::sweep_values $text]] > 0}]"
    }
}

# LONG CHAINS

foreach deck {long1_typ_200 long2_slow_100 x_long1_typ_200 x_long2_slow_100} {
    case "report: the log of $deck without the measure steady fails" {
        expect_error "the log of a long chain has no measure steady" {
            report_deck $deck [report_margins 10 {least 0.4512}]
        }
    }
}

case "report: the decks that include a long chain are exactly those named as long chains" {
    foreach path [glob -directory [file join $root benches sizing] *.sp] {
        set file [open $path]
        set text [read $file]
        close $file
        set deck [file rootname [file tail $path]]
        expect_equal "$deck [zu::sizing::long_chain $deck]" "$deck [regexp -line {^\.include (long\d|class1_buf)\.inc$} $text]"
    }
}

# COMMAND LINE

set report_script [file join $root benches sizing report.tcl]

# The measures of a deck as ngspice would print them. The swings and levels are made up, and every param measure is worked out from them.
proc report_standin_log {inc} {
    set bits $zu::sizing::bits
    set lines [list "Circuit: zuphase sizing" "" "Measurements for Transient Analysis" ""]
    set values [dict create]
    foreach line [split $inc \n] {
        if {[regexp {^\.meas tran (\w+) find v\(\S+\) at=} $line -> name]} {
            if {[regexp {^swing(\d*)_(\d\d)$} $name -> stage bit]} {
                set stage [expr {$stage eq "" ? 1 : $stage}]
                set bit [scan $bit %d]
                set magnitude [expr {$stage == 0 ? 0.30 + 0.001 * $bit : 0.45 - 0.004 * $stage + 0.0003 * ((5 * $bit) % 12) + 0.0007 * ($stage % 2)}]
                set value [expr {[lindex $bits $bit] ? $magnitude : -$magnitude}]
            } elseif {[regexp {^(high|low)(\d+)_(\d\d)$} $name -> rail stage bit]} {
                set value [expr {($rail eq "high" ? 1.05 : 0.12) + 0.001 * $stage + 0.0001 * [scan $bit %d]}]
            } else {
                set value [expr {[string match *_t $name] ? 0.58 : 0.62}]
            }
        } elseif {[regexp {^\.meas tran (energy_\w+) integ } $line -> name]} {
            set value [dict get {energy_vdd 4.9513e-15 energy_vpc 3.4103e-15 energy_vbp 2.0e-18 energy_vbn -1.0e-18} $name]
        } elseif {[regexp {^\.meas tran (\w+) param='(.*)'$} $line -> name expression]} {
            regsub -all {\m([A-Za-z_]\w*)\M(?!\()} $expression {[dict get $values \1]} expression
            set value [expr [subst $expression]]
        } else {
            continue
        }
        dict set values $name $value
        lappend lines [format "%-20s=  %e" $name $value]
    }
    lappend lines "" "Total analysis time (seconds) = 11.2"
    return [join $lines \n]\n
}

proc report_command {args} {
    global report_script report_logs
    set status [catch {exec [info nameofexecutable] $report_script $report_logs {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "report.tcl did not run: $output"
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

proc report_standin {deck inc} {
    global report_logs
    file mkdir [file join $report_logs $deck]
    zu::sizing::write_file [file join $report_logs $deck ngspice.log] [report_standin_log $inc]
}

proc report_expected {} {
    global root
    set file [open [file join $root tests cases report_lines.txt]]
    set text [read $file]
    close $file
    return [string trimright $text \n]
}

case "report: the command line prints the stand-in logs of three decks as before" {
    report_standin chain_typ_200 [zu::sizing::chain_inc]
    report_standin long1_typ_200 [zu::sizing::long_inc 1]
    report_standin stack_p_slow_100 [zu::sizing::stack_inc p]
    expect_equal [report_command chain_typ_200.sp long1_typ_200.sp stack_p_slow_100.sp] [list 0 [report_expected]]
}

case "report: the command line reports a missing log and exits with 1" {
    report_standin chain_typ_200 [zu::sizing::chain_inc]
    set chain [join [lrange [split [report_expected] \n] 0 15] \n]
    set missing "absent_typ_200: no ngspice log [file join $report_logs absent_typ_200 ngspice.log]"
    expect_equal [report_command chain_typ_200.sp absent_typ_200.sp] [list 1 "$chain\n$missing"]
}

# GATE CHAINS

# Margins of a gate chain: two bits on every stage, and one bit for each vector on the cell's stage, all different.
# The measures leastN and least follow from the margins unless they are given among the overrides.
proc gate_measures {cell {changes {}} {overrides {}}} {
    set gate [zu::sizing::gate $cell]
    set stage [dict get $gate stage]
    set measures [dict create]
    for {set s 0} {$s <= $zu::sizing::gate_stages} {incr s} {
        if {$s == $stage} {
            set bit 2
            foreach vector [zu::sizing::every_vector [llength [dict get $gate inputs]]] {
                dict set measures [format margin%d_%02d_%s $s $bit $vector] [format %.4f [expr {0.46 + 0.001 * $bit}]]
                incr bit
            }
        } else {
            foreach bit {2 3} {
                dict set measures [format margin%d_%02d $s $bit] [format %.4f [expr {0.45 + 0.002 * $s + 0.0001 * $bit}]]
            }
        }
    }
    set measures [dict merge $measures $changes]
    set all {}
    for {set s 0} {$s <= $zu::sizing::gate_stages} {incr s} {
        set values {}
        dict for {name value} $measures {
            if {[string match margin${s}_* $name] && [string is double -strict $value]} {
                lappend values $value
            }
        }
        dict set measures least$s [tcl::mathfunc::min {*}$values]
        if {$s} {
            lappend all {*}$values
        }
    }
    dict set measures least [tcl::mathfunc::min {*}$all]
    return [dict merge $measures $overrides]
}

set gate_pmaj3 [join {
    "least 0.4522 V (stage 1, bit 02)"
    "    stage 1 zu_pbuf   0.4522 V (bit 02)"
    "    stage 2 zu_nbuf   0.4542 V (bit 02)"
    "    stage 3 zu_pmaj3  0.4620 V (bit 02)"
    "    stage 4 zu_nbuf   0.4582 V (bit 02)"
    "    vector ABC=000 0.4620 V (bit 02)"
    "    vector ABC=001 0.4630 V (bit 03)"
    "    vector ABC=010 0.4640 V (bit 04)"
    "    vector ABC=011 0.4650 V (bit 05)"
    "    vector ABC=100 0.4660 V (bit 06)"
    "    vector ABC=101 0.4670 V (bit 07)"
    "    vector ABC=110 0.4680 V (bit 08)"
    "    vector ABC=111 0.4690 V (bit 09)"
} \n]

case "report: a gate chain gives the least of every judged stage and of every vector of its cell" {
    expect_equal [report_deck x_pmaj3_fo2_slow_100 [gate_measures zu_pmaj3]] $gate_pmaj3
}

case "report: the decks of the new cells name their cell, and no other deck does" {
    expect_equal [zu::sizing::gate_deck x_nxor2_skew_vpc_typ_200] zu_nxor2
    expect_equal [zu::sizing::gate_deck pmaj3_fo1_typ_200] zu_pmaj3
    expect_equal [zu::sizing::gate_deck x_long1_skew_typ_200] ""
    expect_equal [zu::sizing::gate_deck x_nand2_fo1_typ_200] ""
}

case "report: the least margin of the cell's stage names its vector" {
    expect_equal [lindex [split [report_deck nxor2_fo1_typ_200 [gate_measures zu_nxor2 {margin2_04_10 0.4010}]] \n] 0] \
        "least 0.4010 V (stage 2, bit 04, vector AB=10)"
}

case "report: the least of a vector is found when it comes first and when it comes last" {
    foreach {first last} {0.4410 0.4490 0.4490 0.4410} {
        set measures [gate_measures zu_pmaj3 [list margin3_02_101 $first margin3_11_101 0.4700 margin3_15_101 $last]]
        set lines [split [report_deck pmaj3_fo1_typ_200 $measures] \n]
        expect_equal [lindex $lines 10] [expr {$first < $last ? "    vector ABC=101 0.4410 V (bit 02)" : "    vector ABC=101 0.4410 V (bit 15)"}]
    }
}

case "report: the least of a stage is found when it comes first and when it comes last" {
    foreach {first last} {0.4310 0.4390 0.4390 0.4310} {
        set lines [split [report_deck pmaj3_fo1_typ_200 [gate_measures zu_pmaj3 [list margin4_02 $first margin4_03 $last]]] \n]
        expect_equal [lindex $lines 4] [expr {$first < $last ? "    stage 4 zu_nbuf   0.4310 V (bit 02)" : "    stage 4 zu_nbuf   0.4310 V (bit 03)"}]
    }
}

case "report: a vector at the threshold is not marked and one 10 uV below it is" {
    set lines [split [report_deck nxor2_fo2_slow_100 [gate_measures zu_nxor2 {margin2_03_01 0.4000 margin2_05_11 0.39999}]] \n]
    expect_equal [lrange $lines 6 8] [list "    vector AB=01 0.4000 V (bit 03)" "    vector AB=10 0.4640 V (bit 04)" "    vector AB=11 0.4000 V (bit 05) below 0.40 V"]
}

case "report: a wrong bit of the cell is its vector's least and is marked" {
    set lines [split [report_deck nxor2_fo1_typ_200 [gate_measures zu_nxor2 {margin2_02_00 -0.1200}]] \n]
    expect_equal [lindex $lines 0] "least -0.1200 V (stage 2, bit 02, vector AB=00)"
    expect_equal [lindex $lines 5] "    vector AB=00 -0.1200 V (bit 02) below 0.40 V"
}

case "report: a gate chain without the margin of one vector fails" {
    expect_error "the log has no margin of zu_pmaj3 for the vector ABC=101" {
        report_deck pmaj3_fo1_typ_200 [dict remove [gate_measures zu_pmaj3] margin3_07_101]
    }
}

case "report: a margin of the cell's stage without a vector fails" {
    expect_error "margin margin3_12 of zu_pmaj3 does not end in a vector of its inputs ABC" {
        report_deck pmaj3_fo1_typ_200 [gate_measures zu_pmaj3 {margin3_12 0.47}]
    }
}

case "report: a margin whose vector is one input short fails" {
    expect_error "margin margin3_12_10 of zu_pmaj3 does not end in a vector of its inputs ABC" {
        report_deck pmaj3_fo1_typ_200 [gate_measures zu_pmaj3 {margin3_12_10 0.47}]
    }
}

case "report: a vector on a stage other than the cell's fails" {
    expect_error "margin margin4_12_101 carries a vector, but zu_pmaj3 sits at stage 3" {
        report_deck pmaj3_fo1_typ_200 [gate_measures zu_pmaj3 {margin4_12_101 0.47}]
    }
}

case "report: a garbled vector margin fails" {
    expect_error "measure margin2_03_01 has the value '0.4x', which is not a number" {
        report_deck nxor2_fo1_typ_200 [gate_measures zu_nxor2 {margin2_03_01 0.4x}]
    }
}

case "report: a stage whose least lies 11 uV from its measure fails, and 9 uV passes" {
    expect_error "the least margin of stage 2 is margin2_02 = 0.4542, not the measure least2 = 0.454189" {
        report_deck pmaj3_fo1_typ_200 [gate_measures zu_pmaj3 {} {least2 0.454189}]
    }
    expect_error "the least margin of stage 2 is margin2_02 = 0.4542, not the measure least2 = 0.454211" {
        report_deck pmaj3_fo1_typ_200 [gate_measures zu_pmaj3 {} {least2 0.454211}]
    }
    expect_equal [report_deck pmaj3_fo1_typ_200 [gate_measures zu_pmaj3 {} {least2 0.454191}]] $gate_pmaj3
}

case "report: a gate chain without the measure of one stage fails" {
    expect_error "the log has no measure least4" {
        report_deck pmaj3_fo1_typ_200 [dict remove [gate_measures zu_pmaj3] least4]
    }
}

case "report: a gate chain without the margins of one stage fails" {
    set measures [gate_measures zu_nxor2]
    expect_error "the log has no margin of stage 4" {
        report_deck nxor2_fo1_typ_200 [dict remove $measures margin4_02 margin4_03]
    }
}

case "report: a sweep of a gate chain gives every step's stages and vectors" {
    set deck "zuphase sizing sweep stand-in\n.control\nforeach skew 0 0.1f\n  alterparam c_skew_vpc = \$skew\n  reset\n  echo \"step c_skew_vpc=\$skew\"\n  run\nend\n.endc\n.end\n"
    set log [sweep_log x_nxor2_skew_vpc_typ_200 [list c_skew_vpc=0 [gate_measures zu_nxor2] \
        c_skew_vpc=0.1f [gate_measures zu_nxor2 {margin2_04_10 0.3990}]] $deck]
    set lines [split [zu::sizing::report x_nxor2_skew_vpc_typ_200 $log] \n]
    expect_equal [llength $lines] 18
    expect_equal [lindex $lines 0] "c_skew_vpc=0 least 0.4522 V (stage 1, bit 02)"
    expect_equal [lrange $lines 9 9] [list "c_skew_vpc=0.1f least 0.3990 V (stage 2, bit 04, vector AB=10)"]
    expect_equal [lindex $lines 16] "    vector AB=10 0.3990 V (bit 04) below 0.40 V"
}

case "report: an input deck reports both edges, and a failed edge fails" {
    expect_equal [zu::sizing::input_report {input_rise 2.946e-15 input_fall 2.930e-15}] "input 2.946 fF rising, 2.930 fF falling"
    expect_error "measure input_fall failed in ngspice" { zu::sizing::input_report {input_rise 2.946e-15 input_fall failed} }
    expect_error "the log has no measure input_rise" { zu::sizing::input_report {input_fall 2.930e-15} }
}
