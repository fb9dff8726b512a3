#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

# Decks named long* or x_long* are the long chains, which must measure steady.
proc zu::sizing::long_chain {deck} {
    return [regexp {^(x_)?long} $deck]
}

# Decks named x_longN_ladder, _skew, _mismatch or _pair run once for each step of a loop in their control block.
proc zu::sizing::sweep {deck} {
    return [regexp {^x_long\d_(ladder|skew|mismatch|pair)_} $deck]
}

# The first stage with a wrong bit and its earliest wrong bit, or nothing.
proc zu::sizing::first_wrong {margins} {
    set first {}
    dict for {name value} $margins {
        if {![regexp {^margin(\d+)_(\d\d)$} $name -> stage bit] || $value >= 0} {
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
    if {[long_chain $deck]} {
        set first [first_wrong $margins]
        lappend lines [expr {[llength $first] ? [format "    first wrong bit stage %d, bit %02d" {*}$first] : "    first wrong bit none"}]
    }
    if {!$detail} {
        return [join $lines \n]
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
