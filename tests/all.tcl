set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root cells lib layout.tcl]

set passed 0
set failed 0
set missed {}

# Known misses run and are reported, but do not fail the run.
set known_misses {
}

proc case {name body} {
    global passed failed missed known_misses
    if {[catch {uplevel 1 $body} message]} {
        if {$name in $known_misses} {
            lappend missed $name
            puts "MISS $name: $message"
        } else {
            incr failed
            puts "FAIL $name: $message"
        }
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc expect_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error, expected one matching '$pattern'"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc expect_equal {got want} {
    if {$got ne $want} {
        error "got '$got', expected '$want'"
    }
}

proc expect_near {got want {tolerance 1e-6}} {
    if {abs($got - $want) > $tolerance} {
        error "got $got, expected $want"
    }
}

# Test files named on the command line run alone, for quick work on one part.
set files [lsort [glob -directory $here test_*.tcl]]
if {[llength $argv]} {
    set files {}
    foreach name $argv {
        lappend files [file join $here [file tail $name]]
    }
}
foreach file $files {
    source $file
}

foreach name $known_misses {
    if {$name ni $missed} {
        incr failed
        puts "FAIL $name: listed as a known miss but it passed or did not run"
    }
}
if {[llength $missed]} {
    puts "known misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
