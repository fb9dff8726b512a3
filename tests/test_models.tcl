# ICARUS RUNS

set models_cells {zu_pbuf zu_nbuf zu_nxor2 zu_pmaj3}
set models_build [file join $root build tests models]
set models_pattern 10110010
set models_runs [dict create]

# Output with stderr of one tool; a tool that is missing or exits nonzero fails.
proc models_exec {tool args} {
    if {[catch {exec $tool {*}$args 2>@1} output options]} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {POSIX ENOENT}} {
            error "$tool is not on PATH"
        }
        regsub {\n?child process exited abnormally$} $output "" output
        error "$tool failed: $output"
    }
    return $output
}

# Compiles a testbench of tests/cases with the four models of one folder, specify off.
# A warning fails too, because it can hide a port bound to the wrong net.
proc models_compile {bench verilog build} {
    global root models_cells
    file mkdir $build
    set sources [list [file join $root tests cases $bench.v]]
    foreach cell $models_cells {
        lappend sources [file join $verilog $cell.v]
    }
    set program [file join $build $bench.vvp]
    file delete $program
    set output [models_exec iverilog -g2012 -gno-specify -Wall -I [file join $root tests cases] -s $bench -o $program {*}$sources]
    if {$output ne ""} {
        error "iverilog warned: $output"
    }
    return $program
}

# One run of a bench on the committed models, made once and shared by the cases.
proc models_run {bench args} {
    global root models_build models_runs
    set key [list $bench {*}$args]
    if {![dict exists $models_runs $key]} {
        set status [catch {
            models_exec vvp -n [models_compile $bench [file join $root verilog] $models_build] {*}$args
        } result]
        dict set models_runs $key [list $status $result]
    }
    lassign [dict get $models_runs $key] status result
    if {$status} {
        error $result
    }
    return $result
}

# Every line must match the format, and the last must be "done".
proc models_lines {output format} {
    set lines [split [string trimright $output \n] \n]
    if {![llength $lines]} {
        error "the simulation printed nothing"
    }
    set rows {}
    foreach line [lrange $lines 0 end-1] {
        set fields [regexp -inline $format $line]
        if {![llength $fields]} {
            error "unparsed simulation line '$line'"
        }
        lappend rows [lrange $fields 1 end]
    }
    set last [lindex $lines end]
    if {$last eq "done"} {
        return $rows
    }
    if {[regexp $format $last]} {
        error "the simulation stopped before its 'done' line, last line '$last'"
    }
    error "unparsed simulation line '$last'"
}

# CHAIN BENCH

# Samples of the chain bench as a dictionary of "NET TIME" to the pair Y_T Y_F.
proc models_chain_samples {output} {
    set samples [dict create]
    foreach row [models_lines $output {^(\d+) (\w+) ([01xz]{2})$}] {
        lassign $row time net pair
        dict set samples "$net $time" $pair
    }
    return $samples
}

proc models_pair {bit} {
    return [dict get {0 01 1 10 x xx} $bit]
}

proc models_precharge {cell} {
    return [dict get {zu_pbuf 00 zu_pmaj3 00 zu_nbuf 11 zu_nxor2 11} $cell]
}

# P outputs are valid at the VPC peaks (20 k + 10 ns), N outputs at the troughs (20 k ns).
proc models_valid {cell time} {
    set peak [expr {$time % 20 == 10}]
    return [expr {$peak == ([models_precharge $cell] eq "00")}]
}

# Compares one sample, counting it and keeping the first difference.
proc models_compare {samples net cell time want} {
    upvar checked checked wrong wrong first first
    if {![dict exists $samples "$net $time"]} {
        error "no sample of $net at $time ns"
    }
    incr checked
    set got [dict get $samples "$net $time"]
    if {$got ne $want} {
        incr wrong
        if {$first eq ""} {
            set first "at $time ns $net ($cell) gave $got, expected $want"
        }
    }
}

proc models_verdict {name checked wrong first} {
    if {$checked == 0} {
        error "$name: no sample was compared"
    }
    if {$wrong} {
        error "$name: $wrong of $checked samples wrong, first $first"
    }
}

# Bit k of the pattern enters the chain at offset + 20 k ns. Stage s holds it at
# offset + 20 k + 10 (s + 1) ns and its precharge level at the samples between.
proc models_check_chain {samples chain offset cells} {
    global models_pattern
    set count [string length $models_pattern]
    set checked 0
    set wrong 0
    set first ""
    set stop [expr {$offset + 20 * ($count - 1) + 50}]
    for {set time 0} {$time <= $stop} {incr time 10} {
        for {set stage 1} {$stage <= 4} {incr stage} {
            set cell [lindex $cells [expr {$stage - 1}]]
            set start [expr {$offset + 10 * ($stage + 1)}]
            set end [expr {$start + 20 * ($count - 1)}]
            if {$time < $start || $time > $end} {
                continue
            }
            if {($time - $start) % 20 == 0} {
                set want [models_pair [string index $models_pattern [expr {($time - $start) / 20}]]]
            } else {
                set want [models_precharge $cell]
            }
            models_compare $samples $chain$stage $cell $time $want
        }
    }
    models_verdict $chain $checked $wrong $first
}

# A gate that reads a gate of its own phase sees only the precharge level of its driver.
proc models_check_same_phase {samples net cell start} {
    global models_pattern
    set checked 0
    set wrong 0
    set first ""
    set stop [expr {20 * [string length $models_pattern] + 40}]
    for {set time $start} {$time <= $stop} {incr time 10} {
        if {($time - $start) % 20 == 0} {
            models_compare $samples $net $cell $time xx
        } else {
            models_compare $samples $net $cell $time [models_precharge $cell]
        }
    }
    models_verdict $net $checked $wrong $first
}

set models_pnpn {zu_pbuf zu_nbuf zu_pbuf zu_nbuf}
set models_npnp {zu_nbuf zu_pbuf zu_nbuf zu_pbuf}

case "models: P-N-P-N buffer chain, each stage half a period after the one before" {
    set samples [models_chain_samples [models_run models_chain +pattern=$models_pattern]]
    models_check_chain $samples pnpn 10 $models_pnpn
}

case "models: N-P-N-P buffer chain, each stage half a period after the one before" {
    set samples [models_chain_samples [models_run models_chain +pattern=$models_pattern]]
    models_check_chain $samples npnp 0 $models_npnp
}

case "models: zu_pbuf reading zu_pbuf gives x" {
    set samples [models_chain_samples [models_run models_chain +pattern=$models_pattern]]
    models_check_same_phase $samples pp zu_pbuf 30
}

case "models: zu_nbuf reading zu_nbuf gives x" {
    set samples [models_chain_samples [models_run models_chain +pattern=$models_pattern]]
    models_check_same_phase $samples nn zu_nbuf 20
}

# The patch makes each buffer's outputs a continuous assignment of its input rails,
# so a stage follows its driver's return to precharge on the same VPC edge.
case "models: both chains fail when the buffers' outputs follow their input rails (fault patch)" {
    set folder [exec mktemp -d]
    try {
        file copy [file join $root verilog] [file join $folder verilog]
        models_exec patch -s -p1 -d $folder -i [file join $here faults models_outputs_follow_inputs.patch]
        set program [models_compile models_chain [file join $folder verilog] $folder]
        set samples [models_chain_samples [models_exec vvp -n $program +pattern=$models_pattern]]
        expect_error "pnpn: 24 of 60 samples wrong, first at 40 ns pnpn2 (zu_nbuf) gave xx, expected 10" {
            models_check_chain $samples pnpn 10 $models_pnpn
        }
        expect_error "npnp: 24 of 60 samples wrong, first at 30 ns npnp2 (zu_pbuf) gave xx, expected 10" {
            models_check_chain $samples npnp 0 $models_npnp
        }
    } finally {
        file delete -force $folder
    }
}

# CELL BENCH

# Values of each cell for every input in 0, 1 and x (equal rails), inputs in port order.
set models_tables {
    zu_pbuf  {0 0  1 1  x x}
    zu_nbuf  {0 0  1 1  x x}
    zu_nxor2 {
        00 0  01 1  0x x
        10 1  11 0  1x x
        x0 x  x1 x  xx x
    }
    zu_pmaj3 {
        000 0  001 0  00x 0  010 0  011 1  01x x  0x0 0  0x1 x  0xx x
        100 0  101 1  10x x  110 1  111 1  11x 1  1x0 x  1x1 1  1xx x
        x00 0  x01 x  x0x x  x10 x  x11 1  x1x x  xx0 x  xx1 x  xxx x
    }
}

# The rail states of an input row, an x taking both equal-rail states (00 and 11).
proc models_rails {inputs} {
    set states {""}
    foreach bit [split $inputs ""] {
        set forms [dict get {0 01 1 10 x {00 11}} $bit]
        set states [concat {*}[lmap state $states {lmap form $forms {string cat $state $form}}]]
    }
    return $states
}

# Lines of the cell bench: TIME CELL RAILS PAIR, from 20 ns on, where every cell has read a vector.
proc models_cell_lines {} {
    set rows {}
    foreach row [models_lines [models_run models_cells] {^(\d+) (zu_\w+) ([01xz]+) ([01xz]{2})$}] {
        if {[lindex $row 0] >= 20} {
            lappend rows $row
        }
    }
    return $rows
}

# Outputs at each cell's sampling points, as CELL to RAILS to a list of pairs.
proc models_cell_samples {} {
    set valid [dict create]
    foreach row [models_cell_lines] {
        lassign $row time cell rails pair
        if {[models_valid $cell $time]} {
            dict lappend valid $cell $rails $pair
        }
    }
    return $valid
}

# Every rail state of the rows is sampled, and every sample of it gives the row's value.
proc models_check_rows {cell with_x} {
    global models_tables
    set valid [models_cell_samples]
    set faults {}
    set checked 0
    foreach {inputs value} [dict get $models_tables $cell] {
        if {[string match *x* $inputs] != $with_x} {
            continue
        }
        set names [lrange {A B C} 0 [expr {[string length $inputs] - 1}]]
        set row [join [lmap name $names bit [split $inputs ""] {string cat $name = $bit}]]
        foreach rails [models_rails $inputs] {
            if {![dict exists $valid $cell $rails]} {
                lappend faults "$row (rails $rails) was not simulated"
                continue
            }
            foreach pair [lsort -unique [dict get $valid $cell $rails]] {
                incr checked
                if {$pair ne [models_pair $value]} {
                    lappend faults "$row (rails $rails) gave $pair, expected [models_pair $value]"
                }
            }
        }
    }
    if {$checked == 0} {
        error "$cell: no row was compared"
    }
    if {[llength $faults]} {
        error "$cell: [join $faults {; }]"
    }
}

foreach cell $models_cells {
    case "models: $cell follows its truth table" {
        models_check_rows $cell 0
    }

    case "models: $cell gives x only where an input at x can change the output" {
        models_check_rows $cell 1
    }
}

case "models: every cell holds its precharge level while the other phase is valid" {
    set faults {}
    set checked 0
    foreach row [models_cell_lines] {
        lassign $row time cell rails pair
        if {![models_valid $cell $time]} {
            incr checked
            if {$pair ne [models_precharge $cell]} {
                lappend faults "$cell at $time ns gave $pair"
            }
        }
    }
    expect_equal $checked 256
    expect_equal $faults {}
}

# FAILED RUNS

case "models: a missing iverilog fails" {
    set path $env(PATH)
    set env(PATH) [file join $models_build no_tools]
    try {
        expect_error "iverilog is not on PATH" {
            models_compile models_chain [file join $root verilog] $models_build
        }
    } finally {
        set env(PATH) $path
    }
}

case "models: a testbench that does not compile fails" {
    set bench [file join $root tests cases models_syntax_error.v]
    expect_error "iverilog failed: $bench:4: syntax error\n$bench:1: error: Syntax error in variable list." {
        models_compile models_syntax_error [file join $root verilog] $models_build
    }
}

case "models: the chain bench run without a pattern fails" {
    expect_error "unparsed simulation line 'no +pattern'" {
        models_chain_samples [models_run models_chain]
    }
}

case "models: a simulation that prints nothing fails" {
    expect_error "the simulation printed nothing" { models_chain_samples "" }
}

case "models: a garbled pair fails" {
    expect_error "unparsed simulation line '40 pnpn2 0'" {
        models_chain_samples "30 pnpn1 10\n40 pnpn2 0\ndone\n"
    }
}

case "models: a simulation that stops before its last line fails" {
    expect_error "the simulation stopped before its 'done' line, last line '40 pnpn2 01'" {
        models_chain_samples "30 pnpn1 10\n40 pnpn2 01\n"
    }
}

case "models: a chain with a missing sample fails" {
    set samples [models_chain_samples [models_run models_chain +pattern=$models_pattern]]
    expect_error "no sample of pnpn3 at 50 ns" {
        models_check_chain [dict remove $samples "pnpn3 50"] pnpn 10 $models_pnpn
    }
}

# HALF-X PAIRS
# A pair with one rail at x or z is no legal pair, whatever the other rail says.
case "models: a buffer reading one rail at x or z gives x, and a legal pair after it" {
    set lines [split [string trim [models_run models_half_x]] \n]
    expect_equal $lines {{0x pbuf xx} {0x nbuf xx} {1z pbuf xx} {1z nbuf xx} {x1 pbuf xx} {x1 nbuf xx} {zz pbuf xx} {zz nbuf xx} {10 pbuf 10} {10 nbuf 10} done}
}
