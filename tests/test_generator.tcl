# DEVICE ARGUMENTS

foreach {label arguments message} {
    "an unknown device type"        {MP1 fet 0.30 0.13}    "device MP1: type must be nmos or pmos, got 'fet'"
    "a width that is a word"        {MP1 pmos wide 0.13}   "device MP1 width must be a number, got 'wide'"
    "a width off the grid"          {MP1 pmos 0.302 0.13}  "device MP1 width 0.302 is off the 0.005 um grid"
    "an nMOS width past the row"    {MN1 nmos 0.805 0.13}  "device MN1 width 0.805 exceeds the 0.80 um nMOS row"
    "a pMOS width past the row"     {MP1 pmos 1.055 0.13}  "device MP1 width 1.055 exceeds the 1.05 um pMOS row"
    "a length under the minimum"    {MP1 pmos 0.30 0.125}  "device MP1 length 0.125 is below 0.13"
    "a length over the 0.50 um limit" {MP1 pmos 0.30 0.505} "device MP1 length 0.505 exceeds the 0.50 um limit"
    "a pMOS width under the minimum" {MP1 pmos 0.145 0.13} "device MP1 width 0.145 is below 0.15"
    "an nMOS width under the minimum" {MN1 nmos 0.145 0.13} "device MN1 width 0.145 is below 0.15"
    "a name in lower case"          {mp1 pmos 0.30 0.13}   "device name 'mp1' must be capitals and digits"
} {
    case "generator: $label is refused" {
        expect_error $message { zu::device_spec {*}$arguments }
    }
}

case "generator: the widest rows and the longest gate are accepted" {
    zu::device_spec MN1 nmos 0.80 0.50
    zu::device_spec MP1 pmos 1.05 0.50
}

case "generator: the narrowest devices are accepted" {
    zu::device_spec MN1 nmos 0.15 0.13
    zu::device_spec MP1 pmos 0.15 0.13
}

foreach {label cover} {"49 percent" 49 "101 percent" 101 "a word" full "a fraction" 80.5} {
    case "generator: a contact cover of $label is refused" {
        expect_error "device MP1: contact cover must be a whole percent from 50 to 100, got '$cover'" {
            zu::cover_spec MP1 $cover
        }
    }
}

case "generator: contact covers of 50 and 100 percent are accepted" {
    zu::cover_spec MP1 50
    zu::cover_spec MP1 100
}

# SCHEMATIC WIDTHS

proc with_sizes {sizes body} {
    set zu::cell zu_x
    set zu::sizes $sizes
    uplevel 1 $body
}

set range_sizes {MP1 {pmos 0.30 0.13} MP2 {pmos 0.55 0.13}}

case "widths: the ends of a range are accepted in both orders" {
    with_sizes $range_sizes { zu::width_range {MP1 MP2} 0.30 0.55 }
    with_sizes $range_sizes { zu::width_range {MP2 MP1} 0.30 0.55 }
}

foreach {label sizes} {
    "first"  {MP1 {pmos 0.295 0.13} MP2 {pmos 0.55 0.13}}
    "second" {MP1 {pmos 0.55 0.13} MP2 {pmos 0.295 0.13}}
} {
    case "widths: a width one grid step under its range is refused as the $label device" {
        set name [lindex [dict keys [dict filter $sizes script {key value} {expr {[lindex $value 1] == 0.295}}]] 0]
        with_sizes $sizes {
            expect_error "device $name width 0.295 is outside the 0.30 to 0.55 um that the layout of zu_x holds" {
                zu::width_range {MP1 MP2} 0.30 0.55
            }
        }
    }
}

case "widths: a width one grid step over its range is refused" {
    with_sizes {MP1 {pmos 0.30 0.13} MP2 {pmos 0.555 0.13}} {
        expect_error "device MP2 width 0.555 is outside the 0.30 to 0.55 um that the layout of zu_x holds" {
            zu::width_range {MP1 MP2} 0.30 0.55
        }
    }
}

case "widths: a range naming a device that the schematic lacks fails" {
    with_sizes $range_sizes {
        expect_error "device MP3 is not in the schematic of zu_x" { zu::width_range {MP1 MP3} 0.30 0.55 }
    }
}

case "widths: a device drawn as two fingers keeps its length and halves its width" {
    with_sizes {MDP1 {pmos 1.40 0.13}} {
        zu::fingers MDP1 2
        lassign [zu::item MDP1B] name type w l
        expect_equal [list $name $type $l] {MDP1B pmos 0.13}
        expect_near $w 0.70
        expect_equal [dict exists $zu::sizes MDP1] 0
    }
}

case "widths: fingers are the parts of their device and take its nets" {
    with_sizes {MP3 {pmos 1.89 0.13} MP1 {pmos 0.75 0.13}} {
        set zu::parents [dict create]
        set zu::nets [dict create MP3 {Y_T Y_F nt}]
        zu::fingers MP3 3
        expect_equal [zu::parts_of MP3] {MP3A MP3B MP3C}
        expect_equal [zu::parts_of MP1] MP1
        expect_equal [zu::net MP3C drain] Y_T
        expect_equal [zu::net MP3B source] nt
        expect_error "no device MP9 in the schematic of zu_x" { zu::parts_of MP9 }
    }
}

foreach {label count} {"one finger" 1 "nine fingers" 9 "a word" two} {
    case "widths: a device split into $label is refused" {
        with_sizes {MP3 {pmos 1.89 0.13}} {
            expect_error "MP3: a device is split into 2 to 8 fingers, got '$count'" { zu::fingers MP3 $count }
            expect_equal [dict exists $zu::sizes MP3] 1
        }
    }
}

case "widths: a finger width off the grid is refused" {
    with_sizes {MP3 {pmos 1.90 0.13}} {
        expect_error "MP3 of width 1.90 cannot be split into 3 fingers on the 0.005 um grid" { zu::fingers MP3 3 }
    }
}

# PAINT STEPS

# Magic's box and paint are replaced here by a recorder, so the steps run in tclsh.
namespace eval magic {
    variable painted {}
    variable box {}
    proc box {args} {
        variable box
        set box [lmap value $args {string map {um {}} $value}]
    }
    proc paint {layer} {
        variable painted
        variable box
        lappend painted [list $layer {*}$box]
    }
}

proc painted {body} {
    set magic::painted {}
    uplevel 1 $body
    return $magic::painted
}

proc with_strips {left right body} {
    set zu::devices [dict create \
        ML [dict create strip $left right 1.00] \
        MR [dict create strip $right left 1.60]]
    uplevel 1 $body
}

case "bridge: a short strip on the left sets the bridge height" {
    with_strips {2.20 2.60} {2.10 3.00} {
        expect_equal [painted { zu::bridge ML MR }] {{metal1 0.870 2.200 1.730 2.600}}
    }
}

case "bridge: a short strip on the right sets the bridge height" {
    with_strips {2.10 3.00} {2.20 2.60} {
        expect_equal [painted { zu::bridge ML MR }] {{metal1 0.870 2.200 1.730 2.600}}
    }
}

case "bridge: strips that do not meet are refused" {
    with_strips {2.10 2.40} {2.40 3.00} {
        expect_error "the strips of ML and MR do not meet" { zu::bridge ML MR }
    }
}

case "island: a tall column keeps the strip width" {
    expect_equal [painted { zu::island 1.00 2.00 2.50 }] {{metal1 0.870 2.000 1.130 2.500}}
}

case "island: a short column is widened to the Metal1 area" {
    expect_equal [painted { zu::island 1.00 2.00 2.20 }] {{metal1 0.775 2.000 1.225 2.200}}
}

case "island: a column just under the height of the strip's area is widened by one grid step" {
    expect_equal [painted { zu::island 1.00 2.00 2.34 }] {{metal1 0.865 2.000 1.135 2.340}}
}

case "island: the end points may come in either order" {
    expect_equal [painted { zu::island 1.00 2.20 2.00 }] {{metal1 0.775 2.000 1.225 2.200}}
}

# ROW COLUMNS

case "row: a column start puts contact column k at x" {
    foreach k {0 1 2} {
        set start [zu::column_start 3.00 $k 0.50]
        lassign [zu::chain_plan $start [list {MA pmos 0.30 0.50} {MB pmos 0.30 0.50}]] - columns
        expect_near [lindex $columns $k] 3.00
    }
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

case "magic: a syntax error in a generator names its file and line" {
    expect_refused [run_generator zu_syntax tests/cases/syntax_error.tcl] \
        "*make_cell zu_syntax: missing close-bracket\n    in file [file join $root tests cases syntax_error.tcl] line 3*"
}

case "magic: an error in a library step names the generator line that called it" {
    expect_refused [run_generator zu_bad_cover tests/cases/bad_cover.tcl] \
        "*got '40'\n*    in procedure zu::mos line *\n    in file [file join $root tests cases bad_cover.tcl] line 2*"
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

case "magic: a gate with a fingered pair, switch, cascode and source is written" {
    lassign [run_generator zu_fingered tests/cases/fingered_gate.tcl] status output
    if {$status != 0} {
        error "the generator exited $status: [lindex [split $output \n] end]"
    }
    foreach view {mag/zu_fingered.mag gds/zu_fingered.gds lef/zu_fingered.lef} {
        if {![file exists [file join $root build tests generator $view]]} {
            error "$view was not written"
        }
    }
}

case "magic: a gate cell is written an even number of sites wide" {
    lassign [run_generator zu_nbuf] status output
    expect_equal $status 0
    set handle [open [file join $root build tests generator lef zu_nbuf.lef]]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+(\S+)\s+BY} $text -> width]} {
        error "the LEF of zu_nbuf has no SIZE"
    }
    set sites [expr {$width / $zu::template::site}]
    expect_near $sites [expr {round($sites)}]
    expect_equal [expr {round($sites) % 2}] 0
}
