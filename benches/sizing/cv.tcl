#!/usr/bin/env tclsh
namespace eval zu::cv {}

# The lines "cv_vdd V", "cv VG CN CP", "cv_p_level VG CN CP" and "cv_n_level VG CN CP" that cv.inc prints.
proc zu::cv::parse {text} {
    set data [dict create sweep {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key ni {cv cv_vdd cv_p_level cv_n_level}} {
            continue
        }
        set values [lrange $words 1 end]
        set count [expr {$key eq "cv_vdd" ? 1 : 3}]
        if {[llength $values] != $count} {
            error "line $number '$line' has [llength $values] values, expected $count"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "line $number holds '$value', which is not a number"
            }
        }
        if {$key ne "cv_vdd"} {
            foreach value [lrange $values 1 2] {
                if {$value <= 0} {
                    error "line $number holds the capacitance $value, which is not positive"
                }
            }
        }
        if {$key eq "cv"} {
            dict lappend data sweep $values
        } elseif {[dict exists $data $key]} {
            error "line $number repeats $key"
        } else {
            dict set data $key $values
        }
    }

    foreach key {cv_vdd cv_p_level cv_n_level} {
        if {![dict exists $data $key]} {
            error "the log has no line $key"
        }
    }
    set sweep [dict get $data sweep]
    if {[llength $sweep] < 2} {
        error "the log has fewer than two sweep points"
    }
    set vdd [dict get $data cv_vdd]
    set first [lindex $sweep 0 0]
    set last [lindex $sweep end 0]
    if {abs($first) > 1e-9 || abs($last - $vdd) > 1e-9} {
        error "the sweep runs from $first V to $last V, not from 0 to vdd = $vdd V"
    }
    return $data
}

proc zu::cv::read_log {path} {
    if {![file exists $path]} {
        error "no ngspice log $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return [parse $text]
}

# Strong inversion is the nMOS at VG = vdd and the pMOS at VG = 0, where each has the whole supply across its oxide.
proc zu::cv::summary {data} {
    set sweep [dict get $data sweep]
    set vdd [dict get $data cv_vdd]
    set strong_n [lindex $sweep end 1]
    set strong_p [lindex $sweep 0 2]
    set lines [list [format "strong inversion: nMOS %.3f fF at VG %.2f V, pMOS %.3f fF at VG 0 V" \
        [expr {$strong_n * 1e15}] $vdd [expr {$strong_p * 1e15}]]]
    foreach key {cv_p_level cv_n_level} label {P N} {
        lassign [dict get $data $key] level n p
        lappend lines [format "    %s level %.2f V: nMOS %.3f fF (%.1f %%), pMOS %.3f fF (%.1f %%)" $label $level \
            [expr {$n * 1e15}] [expr {100 * $n / $strong_n}] [expr {$p * 1e15}] [expr {100 * $p / $strong_p}]]
    }
    lappend lines "    VG (V)  nMOS (fF)  pMOS (fF)"
    foreach point $sweep {
        lassign $point vg n p
        lappend lines [format "    %5.2f   %7.3f    %7.3f" $vg [expr {$n * 1e15}] [expr {$p * 1e15}]]
    }
    return [join $lines \n]
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [lindex $argv 0]
    set status 0
    foreach deck [lrange $argv 1 end] {
        set name [file rootname [file tail $deck]]
        if {[catch {zu::cv::summary [zu::cv::read_log [file join $out $name ngspice.log]]} text]} {
            puts "$name: $text"
            set status 1
        } else {
            puts "$name $text"
        }
    }
    exit $status
}
