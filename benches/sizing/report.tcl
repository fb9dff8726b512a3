#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

# Decks named long* or x_long* are the long chains, which must measure steady.
proc zu::sizing::long_chain {deck} {
    return [regexp {^(x_)?long} $deck]
}

proc zu::sizing::report {deck log} {
    variable steady
    set measures [read_log $log]
    set least [measure $measures least]

    # Stage 0 of a chain is the driver, so its margins are left out.
    # The margins of a stack deck carry no stage number and are all judged.
    set margins [dict create]
    set stages [dict create]
    dict for {name value} $measures {
        if {[regexp {^margin((?:[1-9]\d*)?)_(\d\d)$} $name -> stage]} {
            dict set margins $name [measure $measures $name]
            dict set stages $stage 1
        }
    }
    lassign [least_margin $margins] name value
    if {abs($value - $least) > 1e-5} {
        error "the least margin $name = $value differs from the measure least = $least"
    }
    regexp {^margin(\d*)_(\d\d)$} $name -> stage bit
    set where [expr {$stage eq "" ? "bit $bit" : "stage $stage, bit $bit"}]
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

    foreach name [lsort -dictionary [dict keys $measures]] {
        if {[regexp {^(least\d+|precharge_[pn]|level_[pn]_\w+|recovery_[pn]_\w+)$} $name]} {
            lappend lines [format "    %-18s %.4f" $name [measure $measures $name]]
        }
    }
    return [join $lines \n]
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

proc zu::sizing::deck_report {deck log} {
    set text [report $deck $log]
    if {[long_chain $deck]} {
        append text \n[energy_line [read_log $log]]
    }
    return $text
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
