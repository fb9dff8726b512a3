# DEVICE ARGUMENTS

foreach {label arguments pattern} {
    "an unknown device type"      {MP1 fet 0.30 0.13}    "*type must be nmos or pmos*"
    "a width that is a word"      {MP1 pmos wide 0.13}   "*width must be a number*"
    "a width off the grid"        {MP1 pmos 0.302 0.13}  "*off the 0.005 um grid*"
    "a width just past the row"   {MN1 nmos 0.805 0.13}  "*exceeds the 0.80 um nMOS row*"
    "a pMOS width past the row"   {MP1 pmos 1.055 0.13}  "*exceeds the 1.05 um pMOS row*"
    "a length under the minimum"  {MP1 pmos 0.30 0.125}  "*below 0.13*"
    "a width under the minimum"   {MP1 pmos 0.145 0.13}  "*below 0.15*"
    "a name in lower case"        {mp1 pmos 0.30 0.13}   "*capitals and digits*"
} {
    case "generator: $label is refused" {
        expect_error $pattern { zu::device_spec {*}$arguments }
    }
}

case "generator: the widest rows are accepted" {
    zu::device_spec MN1 nmos 0.80 0.13
    zu::device_spec MP1 pmos 1.05 0.13
}

# CELL WIDTH

case "width: three sites are 1.44 um" {
    expect_near [zu::template::width_of 3] 1.44
}

case "width: one site is under the minimum" {
    expect_error "*under the 2-site minimum*" { zu::template::width_of 1 }
}

foreach bad {0 -1 1.5 two} {
    case "width: '$bad' sites is refused" {
        expect_error "*whole number of sites*" { zu::template::width_of $bad }
    }
}

case "width: a cell that just fits takes no extra site" {
    expect_near [zu::fit [expr {7.20 - 0.12}]] 7.20
}

case "width: a cell one grid step wider takes one more site" {
    expect_near [zu::fit [expr {7.20 - 0.12 + 0.005}]] 7.68
}

# MAGIC RUNS

proc run_generator {cell {source ""}} {
    global root
    set build [file join $root build tests generator]
    set command [list env CELL=$cell BUILD=$build]
    if {$source ne ""} {
        lappend command SOURCE=[file join $root $source]
    }
    lappend command magic -dnull -noconsole \
        -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        [file join $root cells lib make_cell.tcl] < /dev/null
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            error "magic did not run: $output"
        }
    }
    return [list $status $output]
}

proc expect_refused {result pattern} {
    lassign $result status output
    if {$status == 0} {
        error "the generator exited 0"
    }
    if {![string match $pattern $output]} {
        error "the generator's output does not match '$pattern'"
    }
}

case "magic: a cell with no generator fails with a clear error" {
    expect_refused [run_generator zu_missing] "*make_cell zu_missing: no generator*"
}

case "magic: a run without a cell name fails" {
    expect_refused [run_generator ""] "*set CELL to the cell name*"
}

case "magic: a garbled device width fails with a clear error" {
    expect_refused [run_generator zu_garbled tests/cases/garbled_width.tcl] "*width must be a number, got '0.3x'*"
}

case "magic: a cell off the template is refused" {
    expect_refused [run_generator zu_off_template tests/cases/off_template.tcl] "*breaks the row template*Metal3*"
}

case "magic: a bare cell on the template is written" {
    lassign [run_generator zu_on_template tests/cases/on_template.tcl] status output
    expect_equal $status 0
    foreach view {mag/zu_on_template.mag gds/zu_on_template.gds lef/zu_on_template.lef} {
        if {![file exists [file join $root build tests generator $view]]} {
            error "$view was not written"
        }
    }
}
