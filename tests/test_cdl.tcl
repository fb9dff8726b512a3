# SCHEMATIC SIZES

set buffer_cdl {.SUBCKT zu_x A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.5u ng=1
.ENDS
.SUBCKT zu_other A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
}

case "cdl: sizes of the named subcircuit come back in um" {
    set sizes [zu::cdl::sizes $buffer_cdl zu_x]
    lassign [dict get $sizes MN1] type w l
    expect_equal $type nmos
    expect_near $w 0.74
    expect_near $l 0.13
    lassign [dict get $sizes MP1] type w l
    expect_equal $type pmos
    expect_near $w 1.00
    expect_near $l 0.50
}

case "cdl: another subcircuit of the same name prefix is not read" {
    lassign [dict get [zu::cdl::sizes $buffer_cdl zu_other] MN1] - w
    expect_near $w 0.30
}

case "cdl: the committed buffers read back with their class-1 sizes" {
    lassign [dict get [zu::cdl::read_sizes [file join $root cells zu_pbuf.cdl] zu_pbuf] MP3] type w l
    expect_equal $type pmos
    expect_near $w 1.89
}

foreach {label text pattern} {
    "a missing subcircuit"     ".SUBCKT zu_y A\n.ENDS\n"                                            "*no subcircuit zu_x*"
    "a subcircuit with no device" ".SUBCKT zu_x A\n.ENDS\n"                                         "*has no transistors*"
    "a device of another model" ".SUBCKT zu_x A\nMN1 A A A A nfet w=1u l=1u\n.ENDS\n"               "*not sg13_lv_nmos or sg13_lv_pmos*"
    "a device with three nodes" ".SUBCKT zu_x A\nMN1 A A A sg13_lv_nmos w=1u l=1u\n.ENDS\n"         "*fewer than six fields*"
    "a device without a length" ".SUBCKT zu_x A\nMN1 A A A A sg13_lv_nmos w=1u m=1\n.ENDS\n"         "*has no l*"
    "a size that is a word"    ".SUBCKT zu_x A\nMN1 A A A A sg13_lv_nmos w=wide l=1u\n.ENDS\n"       "*not a number*"
    "a multiplier of two"      ".SUBCKT zu_x A\nMN1 A A A A sg13_lv_nmos m=2 w=1u l=1u\n.ENDS\n"     "*m=2*"
    "two fingers"              ".SUBCKT zu_x A\nMN1 A A A A sg13_lv_nmos ng=2 w=1u l=1u\n.ENDS\n"    "*ng=2*"
    "a device named twice"     ".SUBCKT zu_x A\nMN1 A A A A sg13_lv_nmos w=1u l=1u\nMN1 A A A A sg13_lv_nmos w=1u l=1u\n.ENDS\n" "*appears twice*"
    "a resistor in the cell"   ".SUBCKT zu_x A\nR1 A A 1k\n.ENDS\n"                                 "*only transistors*"
    "a garbled parameter"      ".SUBCKT zu_x A\nMN1 A A A A sg13_lv_nmos w=1u l=1u =3\n.ENDS\n"     "*cannot read*"
} {
    case "cdl: $label fails" {
        expect_error $pattern { zu::cdl::sizes $text zu_x }
    }
}

foreach {label size message} {
    "a size without a unit"  130.00  "size '130.00' has no unit: write it in u or n"
    "a size in metres"       0.13m   "size '0.13m' has the unit 'm': write it in u or n"
    "a size with a word unit" 130nm  "size '130nm' has the unit 'nm': write it in u or n"
    "a size of two numbers"  1.0.3u  "size '1.0.3u' is not a number"
} {
    case "cdl: $label fails" {
        expect_error $message { zu::cdl::sizes ".SUBCKT zu_x A\nMN1 A A A A sg13_lv_nmos w=1u l=$size\n.ENDS\n" zu_x }
    }
}

case "cdl: sizes in u and n give the same width" {
    set text ".SUBCKT zu_x A\nMN1 A A A A sg13_lv_nmos w=0.74u l=130n\nMN2 A A A A sg13_lv_nmos w=740n l=0.13u\n.ENDS\n"
    set sizes [zu::cdl::sizes $text zu_x]
    expect_equal [dict get $sizes MN1] [dict get $sizes MN2]
}

case "cdl: a missing file fails" {
    expect_error "*no CDL file*" { zu::cdl::read_sizes [file join $root cells zu_missing.cdl] zu_missing }
}

case "cdl: a device split in two keeps its length and halves its width" {
    set sizes [zu::cdl::fingers [zu::cdl::sizes $buffer_cdl zu_x] MP1 2]
    expect_equal [dict exists $sizes MP1] 0
    lassign [dict get $sizes MP1B] type w l
    expect_near $w 0.50
    expect_near $l 0.50
}

case "cdl: a split into fewer than two or more than eight parts fails" {
    set sizes [dict create MP1 {pmos 1.00 0.13}]
    expect_error "MP1: a device is split into 2 to 8 fingers, got '1'" { zu::cdl::fingers $sizes MP1 1 }
    expect_error "MP1: a device is split into 2 to 8 fingers, got '9'" { zu::cdl::fingers $sizes MP1 9 }
}

case "cdl: a split off the grid fails" {
    set sizes [dict create MP1 {pmos 1.005 0.13}]
    expect_error "*0.005 um grid*" { zu::cdl::fingers $sizes MP1 2 }
}

# ROW PLANNING

set plan_row [list {MA pmos 0.30 0.13} {MB pmos 0.30 0.13} | {MC pmos 1.00 0.13}]

case "row: shared neighbours are one contact pitch apart" {
    lassign [zu::chain_plan 0.12 $plan_row] gates columns
    expect_near [dict get $gates MA] 0.525
    expect_near [dict get $gates MB] 1.035
    expect_equal [llength $columns] 5
}

case "row: a break adds 0.21 um of clear diffusion" {
    lassign [zu::chain_plan 0.12 $plan_row] gates
    expect_near [expr {[dict get $gates MC] - [dict get $gates MB]}] 1.02
}

case "row: neighbours of unequal width cannot share a diffusion" {
    expect_error "*differ in width*" { zu::chain_plan 0.12 [list {MA pmos 0.30 0.13} {MC pmos 1.00 0.13}] }
}

case "row: the start is moved until the gate meets a track" {
    set start [zu::align_start 0.12 $plan_row MB]
    lassign [zu::chain_plan $start $plan_row] gates
    expect_near [dict get $gates MB] 1.44
    expect_near $start 0.525
}

case "row: a gate already on a track keeps its start" {
    expect_near [zu::align_start 0.525 $plan_row MB] 0.525
}

case "row: the break before a device is widened until its gate meets a track" {
    set row [zu::align_break 0.12 $plan_row MC]
    lassign [zu::chain_plan 0.12 $row] gates
    expect_near [dict get $gates MC] 2.40
    expect_equal [lindex $row 2] "|0.345"
}

case "row: a device with no break before it cannot be aligned by one" {
    expect_error "*no break before MB*" { zu::align_break 0.12 $plan_row MB }
}
