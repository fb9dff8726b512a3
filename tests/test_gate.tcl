# HEADS

case "gate: a head other than near, far or bare is refused before Magic is called" {
    set zu::rows [dict create n_top 1.14 p_bottom 2.06]
    set zu::devices [dict create]
    expect_error "device MP3: head must be near, far or bare, got 'top'" { zu::mos MP3 pmos 0.76 0.13 1.00 top }
}

# ROW PLAN

proc gate_item {name w} {
    return [list $name pmos $w 0.13 bare 100]
}

case "gate: neighbours of one width share their diffusion, and a change of width is a bridged break" {
    set items [zu::gate::joined [list [gate_item MA 0.34] [gate_item MB 0.34] [gate_item MC 0.76] | [gate_item MD 0.80]]]
    expect_equal [lmap item $items {lindex $item 0}] {MA MB | MC | MD}
    expect_equal $zu::gate::bridged {{MB MC}}
}

case "gate: a break that the row already has is not bridged" {
    zu::gate::joined [list [gate_item MA 0.34] | [gate_item MB 0.76]]
    expect_equal $zu::gate::bridged {}
}

case "gate: the row is the left half reversed, then the right half" {
    expect_equal [zu::gate::row {A B C} {D E F}] {C B A D E F}
}

# WIDTH

foreach {label items} {
    "a row of three devices"    {MA MB MC}
    "a row of four devices"     {MA MB MC MD}
} {
    case "gate: $label gives an odd number of sites with the axis midway between two tracks" {
        set zu::gate::main [lmap name $items {gate_item $name 0.34}]
        zu::gate::fit
        set sites [expr {round($zu::width / $zu::template::site)}]
        expect_equal [expr {$sites % 2}] 1
        expect_near $zu::gate::axis [expr {$zu::width / 2.0}]
        set offset [expr {fmod($zu::gate::axis, $zu::template::m2_pitch)}]
        expect_near $offset [expr {$zu::template::m2_pitch / 2.0}]
    }
}

case "gate: the width holds the row with the end margin and no site more" {
    set zu::gate::main [lmap name {MA MB MC MD} {gate_item $name 0.34}]
    lassign [zu::gate::span $zu::gate::main] first last
    set half [expr {($last - $first) / 2.0 + $zu::diff_end - $zu::contact_from_gate + $zu::edge_margin}]
    zu::gate::fit
    expect_equal [expr {$zu::width / 2.0 >= $half - 1e-9}] 1
    expect_equal [expr {$zu::width / 2.0 - $zu::template::site < $half}] 1
}

# DIODE COLUMNS

proc with_diode {parts body} {
    set zu::sizes [dict create]
    set zu::devices [dict create]
    set zu::gate::roles [dict create diode [dict create F MDN1 T MDN2]]
    set x 10.0
    foreach part $parts {
        dict set zu::sizes $part {nmos 0.30 0.13}
        dict set zu::devices $part [dict create left $x right [expr {$x + 0.51}]]
        set x [expr {$x + 0.51}]
    }
    uplevel 1 $body
}

case "gate: a single diode on the F side has its drain next to the axis and its source outside" {
    with_diode {MDN1} {
        expect_equal [zu::gate::diode_columns F] {10.51 10.0}
    }
}

case "gate: two fingers on the F side have the source between two drains" {
    with_diode {MDN1A MDN1B} {
        lassign [zu::gate::diode_columns F] sources drains
        expect_equal $sources {10.51}
        expect_equal $drains {10.0 11.02}
    }
}

case "gate: on the T side the columns run from the right edge outward" {
    with_diode {MDN2} {
        expect_equal [zu::gate::diode_columns T] {10.0 10.51}
    }
}

case "gate: a role with no device in the schematic fails" {
    with_diode {MDN1} {
        set zu::cell zu_x
        expect_error "no device MDN2 in the schematic of zu_x" { zu::gate::parts diode T }
    }
}
