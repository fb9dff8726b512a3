#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

proc report {log} {
    set measures [zu::sizing::read_log $log]
    set least [zu::sizing::measure $measures least]

    # Stage 0 of a chain is the driver, so its margins are left out.
    set margins [dict create]
    set stages [dict create]
    dict for {name value} $measures {
        if {[regexp {^margin((?:[1-9]\d*)?)_(\d\d)$} $name -> stage]} {
            dict set margins $name [zu::sizing::measure $measures $name]
            dict set stages $stage 1
        }
    }
    lassign [zu::sizing::least_margin $margins] name value
    if {abs($value - $least) > 1e-5} {
        error "the least margin $name = $value differs from the measure least = $least"
    }
    regexp {^margin(\d*)_(\d\d)$} $name -> stage bit
    set where [expr {$stage eq "" ? "bit $bit" : "stage $stage, bit $bit"}]
    set lines [list [format "least %.4f V (%s)" $least $where]]

    # The steady-state margin is checked against the margins of the last stages.
    if {[dict exists $measures steady]} {
        set steady [zu::sizing::measure $measures steady]
        set tail [lrange [lsort -integer [dict keys $stages]] end-[expr {$zu::sizing::steady - 1}] end]
        set last [dict filter $margins script {name value} {
            regexp {^margin(\d+)_} $name -> stage
            expr {$stage in $tail}
        }]
        lassign [zu::sizing::least_margin $last] name value
        if {abs($value - $steady) > 1e-5} {
            error "the least margin of stages [join $tail {, }] is $name = $value, not the measure steady = $steady"
        }
        regexp {^margin(\d+)_(\d\d)$} $name -> stage bit
        lappend lines [format "    steady %.4f V (stage %s, bit %s)" $steady $stage $bit]
    }

    foreach name [lsort -dictionary [dict keys $measures]] {
        if {[regexp {^(least\d+|precharge_[pn]|level_[pn]_\w+)$} $name]} {
            lappend lines [format "    %-18s %.4f" $name [zu::sizing::measure $measures $name]]
        }
    }
    return [join $lines \n]
}

set out [lindex $argv 0]
set status 0
foreach deck [lrange $argv 1 end] {
    set name [file rootname [file tail $deck]]
    if {[catch {report [file join $out $name ngspice.log]} text]} {
        puts "$name: $text"
        set status 1
    } else {
        puts [format "%-16s %s" $name $text]
    }
}
exit $status
