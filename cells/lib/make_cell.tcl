if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "make_cell: set CELL to the cell name"
    exit 2
}
set cell $env(CELL)
set root [file normalize [file join [file dirname [info script]] .. ..]]
set source [file join $root cells $cell.tcl]
if {[info exists env(SOURCE)]} {
    set source [file normalize $env(SOURCE)]
}
set outdir [file join $root build]
if {[info exists env(BUILD)]} {
    set outdir [file normalize $env(BUILD)]
}

# Files and procedures of an error trace with their lines, innermost first
proc places {trace} {
    set places {}
    foreach {- kind name line} [regexp -all -inline {\((file|procedure) "([^"]+)" line (\d+)\)} $trace] {
        lappend places "$kind $name line $line"
    }
    return $places
}

if {[catch {
    if {![file exists $source]} {
        error "no generator $source"
    }
    source [file join $root cells lib layout.tcl]
    source $source
} message]} {
    puts stderr "make_cell $cell: $message"
    foreach place [places $::errorInfo] {
        puts stderr "    in $place"
    }
    if {[info exists env(ZU_DEBUG)]} { puts stderr $::errorInfo }
    exit 1
}
quit -noprompt
