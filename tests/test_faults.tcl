set faults_folder [file join $here faults]
set faults_case [file join $here cases faults_offset.patch]

# READING PATCH
# Returns the files that patch checked. A clean dry run prints only its "checking file" lines,
# so every other line fails, with offset, fuzz and failed hunks named as such.
proc faults_read {status output} {
    set files {}
    set problems {}
    foreach line [split $output \n] {
        if {$line eq ""} continue
        if {[regexp {^checking file (.+)$} $line -> file]} {
            lappend files $file
        } elseif {[regexp {^Hunk #\d+ succeeded at \d+ with fuzz \d+} $line]} {
            lappend problems "fuzz: $line"
        } elseif {[regexp {^Hunk #\d+ succeeded at \d+ \(offset -?\d+ lines?\)\.$} $line]} {
            lappend problems "offset: $line"
        } elseif {[regexp {^Hunk #\d+ FAILED at \d+} $line]} {
            lappend problems "failed hunk: $line"
        } elseif {[regexp {^\d+ out of \d+ hunks? (FAILED|ignored)} $line]} {
            lappend problems "rejected hunks: $line"
        } else {
            lappend problems "unread line: $line"
        }
    }
    if {$status != 0} {
        lappend problems "exit status $status"
    }
    if {![llength $files] && ![llength $problems]} {
        lappend problems "patch checked no file"
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    return $files
}

# DRY RUN
# Standard input is empty so that a question of patch (a reversed patch, a missing file) takes
# its default answer at once.
proc faults_dry_run {tree patch} {
    if {[auto_execok patch] eq ""} {
        error "no patch command on the PATH"
    }
    set status 0
    if {[catch {exec patch -p1 --dry-run -d $tree -i $patch </dev/null 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error "cannot run patch: $output"
        }
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [faults_read $status $output]
}

proc faults_patches {folder} {
    set patches [lsort [glob -nocomplain -directory $folder *.patch]]
    if {![llength $patches]} {
        error "no fault patch in $folder"
    }
    return $patches
}

# A tree for tests/cases/faults_offset.patch, whose hunk expects VDD on line 3.
proc faults_tree {folder padding} {
    set lines [lrepeat $padding "# padding"]
    lappend lines rails VDD VPC VSS
    set handle [open [file join $folder rows.txt] w]
    puts $handle [join $lines \n]
    close $handle
}

# MADE-UP OUTPUTS

case "faults: a clean dry run passes" {
    expect_equal [faults_read 0 "checking file cells/zu_nxor2.tcl\nchecking file cells/zu_nxor2.cdl"] \
        {cells/zu_nxor2.tcl cells/zu_nxor2.cdl}
}

foreach {label status output message} {
    "an offset"
        0 "checking file cells/lib/layout.tcl\nHunk #1 succeeded at 611 (offset 15 lines)."
        "offset: Hunk #1 succeeded at 611 (offset 15 lines)."
    "an offset back"
        0 "checking file cells/lib/layout.tcl\nHunk #1 succeeded at 283 (offset -2 lines)."
        "offset: Hunk #1 succeeded at 283 (offset -2 lines)."
    "fuzz"
        0 "checking file cells/lib/layout.tcl\nHunk #1 succeeded at 611 with fuzz 2."
        "fuzz: Hunk #1 succeeded at 611 with fuzz 2."
    "fuzz at an offset"
        0 "checking file cells/lib/layout.tcl\nHunk #1 succeeded at 611 with fuzz 1 (offset 15 lines)."
        "fuzz: Hunk #1 succeeded at 611 with fuzz 1 (offset 15 lines)."
    "a failed hunk"
        1 "checking file cells/lib/layout.tcl\nHunk #1 FAILED at 596.\n1 out of 1 hunk FAILED"
        "failed hunk: Hunk #1 FAILED at 596.; rejected hunks: 1 out of 1 hunk FAILED; exit status 1"
    "a failed hunk alone"
        0 "checking file cells/lib/layout.tcl\n1 out of 1 hunk FAILED"
        "rejected hunks: 1 out of 1 hunk FAILED"
    "a reversed patch"
        1 "checking file cells/zu_nbuf.tcl\nReversed (or previously applied) patch detected!  Assume -R? \[n\] \nApply anyway? \[n\] \nSkipping patch.\n1 out of 1 hunk ignored"
        "unread line: Reversed (or previously applied) patch detected!  Assume -R? ?n? ; unread line: Apply anyway? ?n? ; unread line: Skipping patch.; rejected hunks: 1 out of 1 hunk ignored; exit status 1"
    "a line that cannot be read"
        0 "checking file cells/lib/layout.tcl\npatching file cells/lib/layout.tcl"
        "unread line: patching file cells/lib/layout.tcl"
    "a nonzero exit"
        2 "checking file cells/lib/layout.tcl"
        "exit status 2"
    "no output"
        0 ""
        "patch checked no file"
} {
    case "faults: a dry run with $label fails" {
        expect_error $message { faults_read $status $output }
    }
}

# REAL DRY RUNS

foreach {label padding message} {
    "at its lines passes"          1 ""
    "two lines lower fails"        3 "offset: Hunk #1 succeeded at 5 (offset 2 lines)."
} {
    case "faults: a patch applied to a tree $label" {
        set folder [exec mktemp -d]
        try {
            faults_tree $folder $padding
            if {$message eq ""} {
                expect_equal [faults_dry_run $folder $faults_case] rows.txt
            } else {
                expect_error $message { faults_dry_run $folder $faults_case }
            }
        } finally {
            file delete -force $folder
        }
    }
}

case "faults: a patch of a file that is not in the tree fails" {
    set folder [exec mktemp -d]
    try {
        expect_error "unread line: can't find file to patch at input line 3;*exit status 1" {
            faults_dry_run $folder $faults_case
        }
    } finally {
        file delete -force $folder
    }
}

case "faults: a missing patch command fails" {
    set folder [exec mktemp -d]
    set search $env(PATH)
    try {
        faults_tree $folder 1
        set env(PATH) $folder
        unset -nocomplain ::auto_execs(patch)
        expect_error "no patch command on the PATH" { faults_dry_run $folder $faults_case }
    } finally {
        set env(PATH) $search
        unset -nocomplain ::auto_execs(patch)
        file delete -force $folder
    }
}

case "faults: an empty folder of fault patches fails" {
    set folder [exec mktemp -d]
    try {
        expect_error "no fault patch in $folder" { faults_patches $folder }
    } finally {
        file delete -force $folder
    }
}

# PROJECT PATCHES

set faults_list {}
case "faults: tests/faults holds patches" {
    set faults_list [faults_patches $faults_folder]
}

foreach fault_patch $faults_list {
    case "faults: [file tail $fault_patch] applies to the project with no offset or fuzz" {
        faults_dry_run $root $fault_patch
    }
}
