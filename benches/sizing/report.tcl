#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

# Decks named long*, x_long* or x_class1_buf_* are the long chains, which must measure steady.
proc zu::sizing::long_chain {deck} {
    return [regexp {^(x_)?(long|class1_buf_)} $deck]
}

# Decks named after a new cell (nxor2_fo1_typ_200, x_nxor2_skew_typ_200, x_class1_nxor2_typ_200) run its
# gate chain, and give the cell or nothing.
proc zu::sizing::gate_deck {deck} {
    variable gates
    foreach cell [dict keys $gates] {
        set name [string range $cell 3 end]
        if {[regexp "^(x_)?(${name}_(fo\\d|skew)|class1_$name)_" $deck]} {
            return $cell
        }
    }
    return ""
}

# Decks named x_class1_pipeline_* run the pipeline of zu_pmaj3 and zu_nxor2, judged on the Verilog models.
proc zu::sizing::pipeline_deck {deck} {
    return [regexp {^x_class1_pipeline_} $deck]
}

# Decks named x_longN_ladder, _skew, _mismatch or _pair, x_class1_buf_mismatch, and the skew decks of a gate chain, run once for each
# step of a loop in their control block.
proc zu::sizing::sweep {deck} {
    return [expr {[regexp {^x_(long\d|class1_buf)_(ladder|skew|mismatch|pair)_} $deck] || ([gate_deck $deck] ne "" && [regexp {_skew_} $deck])}]
}

# The first stage with a wrong bit and its earliest wrong bit, or nothing.
proc zu::sizing::first_wrong {margins} {
    set first {}
    dict for {name value} $margins {
        if {![regexp {^margin(\d+)_(\d\d)(?:_[01]+)?$} $name -> stage bit] || $value >= 0} {
            continue
        }
        set here [list $stage [scan $bit %d]]
        if {![llength $first] || [lindex $here 0] < [lindex $first 0]
                || ([lindex $here 0] == [lindex $first 0] && [lindex $here 1] < [lindex $first 1])} {
            set first $here
        }
    }
    return $first
}

proc zu::sizing::report {deck log} {
    if {[sweep $deck]} {
        return [report_sweep $deck $log]
    }
    return [report_measures $deck [read_log $log]]
}

# With detail 0 only the least, steady and first wrong bit are given.
proc zu::sizing::report_measures {deck measures {detail 1}} {
    variable steady
    set least [measure $measures least]
    set cell [gate_deck $deck]

    # Stage 0 of a chain is the driver, so its margins are left out.
    # The margins of a stack deck carry no stage number and are all judged.
    set margins [dict create]
    set stages [dict create]
    dict for {name value} $measures {
        if {[regexp {^margin((?:[1-9]\d*)?)_(\d\d)(?:_[01]+)?$} $name -> stage]} {
            dict set margins $name [measure $measures $name]
            dict set stages $stage 1
        }
    }
    lassign [least_margin $margins] name value
    if {abs($value - $least) > 1e-5} {
        error "the least margin $name = $value differs from the measure least = $least"
    }
    regexp {^margin(\d*)_(\d\d)(?:_([01]+))?$} $name -> stage bit vector
    set where [expr {$stage eq "" ? "bit $bit" : "stage $stage, bit $bit"}]
    if {[pipeline_deck $deck]} {
        set where "stage $stage, sampling point $bit"
    }
    if {$vector ne ""} {
        append where ", vector [join [dict get [gate $cell] inputs] {}]=$vector"
    }
    set lines [list [format "least %.4f V (%s)" $least $where]]

    # The steady-state margin is checked against the margins of the last stages.
    if {[long_chain $deck] && ![dict exists $measures steady]} {
        error "the log of a long chain has no measure steady"
    }
    if {[dict exists $measures steady]} {
        set steady_margin [measure $measures steady]
        set tail [lrange [lsort -integer [dict keys $stages]] end-[expr {$steady - 1}] end]
        set last [dict filter $margins script {name value} {
            regexp {^margin(\d+)_} $name -> stage
            expr {$stage in $tail}
        }]
        lassign [least_margin $last] name value
        if {abs($value - $steady_margin) > 1e-5} {
            error "the least margin of stages [join $tail {, }] is $name = $value, not the measure steady = $steady_margin"
        }
        regexp {^margin(\d+)_(\d\d)$} $name -> stage bit
        lappend lines [format "    steady %.4f V (stage %s, bit %s)" $steady_margin $stage $bit]
    }
    if {[long_chain $deck]} {
        set first [first_wrong $margins]
        lappend lines [expr {[llength $first] ? [format "    first wrong bit stage %d, bit %02d" {*}$first] : "    first wrong bit none"}]
    }
    if {$cell ne ""} {
        lappend lines {*}[gate_lines $cell $measures $margins]
    }
    if {[pipeline_deck $deck]} {
        lappend lines {*}[pipeline_lines $measures $margins]
    }
    if {!$detail} {
        return [join $lines \n]
    }

    foreach name [lsort -dictionary [dict keys $measures]] {
        if {$cell ne "" && [regexp {^least\d+$} $name]} {
            continue
        }
        if {[regexp {^(least\d+|precharge_[pn]|level_[pn]_\w+|recovery_[pn]_\w+)$} $name]} {
            lappend lines [format "    %-18s %.4f" $name [measure $measures $name]]
        }
    }
    return [join $lines \n]
}

# GATE CHAINS

# The least margin of one stage and its bit, which must agree with the deck's own leastN.
proc zu::sizing::stage_least {measures margins stage} {
    set own [dict filter $margins script {name value} {regexp "^margin${stage}_" $name}]
    if {![dict size $own]} {
        error "the log has no margin of stage $stage"
    }
    lassign [least_margin $own] name value
    set measured [measure $measures least$stage]
    if {abs($value - $measured) > 1e-5} {
        error "the least margin of stage $stage is $name = $value, not the measure least$stage = $measured"
    }
    regexp {^margin\d+_(\d\d)} $name -> bit
    return [list $value $bit]
}

# The least margin of every judged stage of a gate chain, which must agree with the deck's own leastN,
# and of every input vector of its cell, marked when it lies below the threshold.
proc zu::sizing::gate_lines {cell measures margins} {
    variable gate_stages
    variable threshold
    set gate [gate $cell]
    set stage [dict get $gate stage]
    set inputs [join [dict get $gate inputs] ""]
    set cells [gate_cells $cell]

    set lines {}
    set vectors [dict create]
    dict for {name value} $margins {
        regexp {^margin(\d+)_(\d\d)(?:_([01]+))?$} $name -> s bit vector
        if {$s != $stage && $vector ne ""} {
            error "margin $name carries a vector, but $cell sits at stage $stage"
        }
        if {$s == $stage && [string length $vector] != [string length $inputs]} {
            error "margin $name of $cell does not end in a vector of its inputs $inputs"
        }
        if {$vector ne ""} {
            dict set vectors $vector $name $value
        }
    }

    for {set s 1} {$s <= $gate_stages} {incr s} {
        lassign [stage_least $measures $margins $s] value bit
        lappend lines [format "    stage %d %-9s %.4f V (bit %s)" $s [lindex $cells $s] $value $bit]
    }

    foreach vector [every_vector [string length $inputs]] {
        if {![dict exists $vectors $vector]} {
            error "the log has no margin of $cell for the vector $inputs=$vector"
        }
        lassign [least_margin [dict get $vectors $vector]] name value
        regexp {^margin\d+_(\d\d)} $name -> bit
        set mark [expr {$value < $threshold ? [format " below %.2f V" $threshold] : ""}]
        lappend lines [format "    vector %s=%s %.4f V (bit %s)%s" $inputs $vector $value $bit $mark]
    }
    return $lines
}

# PIPELINE

# The wrong values against the Verilog models and the first of them, and the least margin of every
# judged stage, which must agree with the deck's own leastN.
proc zu::sizing::pipeline_lines {measures margins} {
    variable pipeline
    set wrong 0
    dict for {name value} $margins {
        if {$value < 0} {
            incr wrong
        }
    }
    set first [first_wrong $margins]
    set lines [list [format "    wrong values %d of %d" $wrong [dict size $margins]]]
    lappend lines [expr {[llength $first] ? [format "    first wrong value stage %d, sampling point %02d" {*}$first] : "    first wrong value none"}]
    for {set s 1} {$s < [dict get $pipeline stages]} {incr s} {
        lassign [stage_least $measures $margins $s] value k
        lappend lines [format "    stage %-2d %-9s %7.4f V (sampling point %s)" $s [pipeline_cell $s] $value $k]
    }
    return $lines
}

# Energy per gate and cycle in fJ, which every long chain measures over its steady-state stages.
proc zu::sizing::energy_line {measures} {
    foreach node {vdd vpc vbp vbn} {
        set $node [expr {[measure $measures energy_$node] * 1e15}]
    }
    set bias [expr {$vbp + $vbn}]
    return [format "    energy %.3f fJ per gate and cycle: VDD %.3f, VPC %.3f, VBP and VBN %.3f" \
        [expr {$vdd + $vpc + $bias}] $vdd $vpc $bias]
}

# An input deck (x_input_nxor2_typ) gives the capacitance of one input rail by charge over swing.
proc zu::sizing::input_deck {deck} {
    return [regexp {^x_input_} $deck]
}

proc zu::sizing::input_report {measures} {
    set rise [expr {[measure $measures input_rise] * 1e15}]
    set fall [expr {[measure $measures input_fall] * 1e15}]
    return [format "input %.3f fF rising, %.3f fF falling" $rise $fall]
}

proc zu::sizing::deck_report {deck log} {
    if {[input_deck $deck]} {
        return [input_report [read_log $log]]
    }
    set text [report $deck $log]
    if {[long_chain $deck] && ![sweep $deck]} {
        append text \n[energy_line [read_log $log]]
    }
    return $text
}

# SWEEPS

# The values of every foreach loop in a deck, in the order in which they run.
proc zu::sizing::sweep_values {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*foreach\s+\w+\s+(.*\S)\s*$} $line -> list]} {
            lappend values {*}$list
        }
    }
    return $values
}

# The log of a sweep as a dictionary of each step's label (name=value) and its part of the log.
proc zu::sizing::sweep_steps {text} {
    set steps [dict create]
    set label ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^step (\w+=\S+)$} $line -> next]} {
            if {[dict exists $steps $next]} {
                error "step $next appears twice in the log"
            }
            set label $next
            dict set steps $label ""
        } elseif {$label ne ""} {
            dict append steps $label $line\n
        } elseif {[dict size [read_measures $line]]} {
            error "line $number of the log holds a measure before the first step"
        }
    }
    return $steps
}

proc zu::sizing::report_sweep {deck log} {
    set path [file join [file dirname $log] $deck.sp]
    foreach {file what} [list $path deck $log "ngspice log"] {
        if {![file exists $file]} {
            error "no $what $file"
        }
    }
    set handle [open $path]
    set values [sweep_values [read $handle]]
    close $handle
    if {![llength $values]} {
        error "$deck.sp has no foreach loop"
    }
    set handle [open $log]
    set steps [sweep_steps [read $handle]]
    close $handle

    set found {}
    foreach label [dict keys $steps] {
        lappend found [lindex [split $label =] 1]
    }
    if {$found ne $values} {
        error "the log has the steps {$found}, but the deck runs {$values}"
    }
    set lines {}
    dict for {label text} $steps {
        if {[catch {report_measures $deck [read_measures $text] 0} figures]} {
            error "step $label: $figures"
        }
        lappend lines "$label $figures"
    }
    return [join $lines \n]
}

# COMMAND LINE
# The tests source this file for its procedures, so the decks are reported only when it is run as a script.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [lindex $argv 0]
    set status 0
    foreach deck [lrange $argv 1 end] {
        set name [file rootname [file tail $deck]]
        if {[catch {zu::sizing::deck_report $name [file join $out $name ngspice.log]} text]} {
            puts "$name: $text"
            set status 1
        } else {
            puts [format "%-16s %s" $name $text]
        }
    }
    exit $status
}
