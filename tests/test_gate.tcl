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
    case "gate: $label gives an even number of sites with the axis on a track" {
        set zu::gate::main [lmap name $items {gate_item $name 0.34}]
        zu::gate::fit
        set sites [expr {round($zu::width / $zu::template::site)}]
        expect_equal [expr {$sites % 2}] 0
        expect_near $zu::gate::axis [expr {$zu::width / 2.0}]
        set tracks [expr {$zu::gate::axis / $zu::template::m2_pitch}]
        expect_near $tracks [expr {round($tracks)}]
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

# BRANCHED TREES

case "gate: a widened break is a break, and nothing is bridged across it" {
    set items [zu::gate::joined [list [gate_item MA 0.34] |0.730 [gate_item MB 0.76]]]
    expect_equal [lmap item $items {lindex $item 0}] {MA |0.730 MB}
    expect_equal $zu::gate::bridged {}
}

# Three tree devices a side and a switch. The F side's chain comes back to
# its first net (nx), and the T side's nets are all different.
proc with_tree {body} {
    set zu::cell zu_x
    set zu::nets [dict create \
        MA {nx A n1} MB {n2 B n1} MC {n2 C nx} MS1 {Y_F Y_T nx} \
        MD {m1 A mout} ME {m1 B m2} MF {msw C m2} MS2 {Y_T Y_F msw}]
    set zu::gate::roles [dict create tree {F {MA MB MC} T {MD ME MF}} switch {F MS1 T MS2}]
    set zu::devices [dict create]
    foreach name {MA MB MC} left {9.5 9.0 8.5} {
        dict set zu::devices $name [dict create left $left right [expr {$left + 0.5}]]
    }
    foreach name {MD ME MF} left {10.5 11.0 11.5} {
        dict set zu::devices $name [dict create left $left right [expr {$left + 0.5}]]
    }
    uplevel 1 $body
}

case "gate: the nets of the tree columns run from the axis out to the switch" {
    with_tree {
        expect_equal [zu::gate::column_nets F] {nx n1 n2 nx}
        expect_equal [zu::gate::column_nets T] {mout m1 m2 msw}
    }
}

case "gate: two neighbouring tree devices that share no net are refused" {
    with_tree {
        dict set zu::nets MB {n5 B n6}
        expect_error "tree devices MA and MB share no net" { zu::gate::column_nets F }
    }
}

case "gate: a tree that ends on a net the switch does not reach is refused" {
    with_tree {
        dict set zu::nets MC {n2 C n9}
        expect_error "the F tree ends on n9, which the switch MS1 does not reach" { zu::gate::column_nets F }
    }
}

case "gate: a tree device that does not continue the chain is refused" {
    with_tree {
        dict set zu::nets MC {n7 C n8}
        expect_error "device MC of the tree does not reach n2" { zu::gate::column_nets F }
        expect_error "device MA of the tree does not reach n2" { zu::gate::other_end MA n2 }
    }
}

case "gate: linked tree columns give their x from the axis outward on both sides" {
    with_tree {
        expect_equal [zu::gate::linked F {0 3}] {10.0 8.5}
        expect_equal [zu::gate::linked T {2}] {11.5}
    }
}

case "gate: linked tree columns that carry different nets are refused in either order" {
    with_tree {
        expect_error "tree columns {0 1} of side F carry n1 and nx" { zu::gate::linked F {0 1} }
        expect_error "tree columns {1 0} of side F carry nx and n1" { zu::gate::linked F {1 0} }
    }
}

case "gate: a linked tree column out of range is refused" {
    with_tree {
        expect_error "the T tree has no column -1" { zu::gate::linked T {-1} }
        expect_error "the T tree has no column 4" { zu::gate::linked T {0 4} }
    }
}

# LEVELS

# Runs body with a tree whose first F device has width w and with links,
# and with first_level restored afterwards.
proc with_levels {w links body} {
    set zu::cell zu_x
    set zu::sizes [dict create MA [list pmos $w 0.13]]
    set zu::gate::roles [dict create tree {F {MA MB} T {MC MD}}]
    set zu::gate::links $links
    set saved $zu::gate::first_level
    try {
        uplevel 1 $body
    } finally {
        set zu::gate::first_level $saved
    }
}

proc crossing_term {} {
    return [expr {$zu::gate::first_level + $zu::gate::crossing_pitch}]
}

proc head_term {} {
    return [expr {$zu::gate::pad_depth + 2 * $zu::head_half + $zu::rule::poly_space}]
}

proc via_term {w} {
    return [expr {2 * $zu::via_end + $zu::rule::metal2_space - $w / 2.0 + $zu::gate::crossing_pitch}]
}

# The width at which the via rule and the larger of the other two terms meet
proc via_width {} {
    return [zu::template::snap [expr {2 * ([via_term 0] - max([crossing_term], [head_term]))}]]
}

case "gate: levels that do not begin with upper and lower are refused" {
    with_levels 0.34 {} {
        expect_error "the levels of a branched tree begin with upper and lower, got 'lower upper A_T'" {
            zu::gate::set_levels {lower upper A_T}
        }
        expect_error "the levels of a branched tree begin with upper and lower, got 'upper'" {
            zu::gate::set_levels {upper}
        }
    }
}

case "gate: the levels lie from the deeper of the two depth terms, inputs a level pitch apart" {
    with_levels 0.34 {} {
        zu::gate::set_levels {upper lower {A_T A_F} B_T}
        set lower [expr {max([crossing_term], [head_term])}]
        set pitch $zu::gate::level_pitch
        expect_near [dict get $zu::gate::level_depth lower] $lower
        expect_near [dict get $zu::gate::level_depth upper] [expr {$lower - $zu::gate::crossing_pitch}]
        expect_near [dict get $zu::gate::level_depth {A_T A_F}] [expr {$lower + $pitch}]
        expect_near [dict get $zu::gate::level_depth B_T] [expr {$lower + 2 * $pitch}]
        expect_near $zu::gate::upper_depth [expr {$lower - $zu::gate::crossing_pitch}]
        expect_near $zu::gate::lower_depth $lower
        expect_near $zu::gate::hop_depth [zu::template::snap [expr {$lower - $zu::gate::hop_rise}]]
        expect_near $zu::gate::other_depth [expr {$lower + $zu::gate::pad_depth}]
    }
}

case "gate: a number among the levels adds that depth before the next level only" {
    with_levels 0.34 {} {
        zu::gate::set_levels {upper lower A_F 0.16 A_T B_T}
        set lower [expr {max([crossing_term], [head_term])}]
        set pitch $zu::gate::level_pitch
        expect_near [dict get $zu::gate::level_depth A_F] [expr {$lower + $pitch}]
        expect_near [dict get $zu::gate::level_depth A_T] [expr {$lower + 2 * $pitch + 0.16}]
        expect_near [dict get $zu::gate::level_depth B_T] [expr {$lower + 3 * $pitch + 0.16}]
        expect_equal [dict exists $zu::gate::level_depth 0.16] 0
    }
}

case "gate: a first level deeper than the gate heads sets the lower level" {
    with_levels 0.34 {} {
        # Ten grid steps past the heads' term, so the crossing term is the larger
        set zu::gate::first_level [expr {[head_term] - $zu::gate::crossing_pitch + 10 * $zu::template::grid}]
        zu::gate::set_levels {upper lower}
        expect_near $zu::gate::lower_depth [crossing_term]
        expect_near $zu::gate::upper_depth $zu::gate::first_level
    }
}

foreach kind {strip source} {
    case "gate: with a $kind link a tree one grid step narrower than the via width pushes the lower level deeper" {
        set w [expr {[via_width] - $zu::template::grid}]
        with_levels $w [list $kind {1}] {
            zu::gate::set_levels {upper lower}
            set base [expr {max([crossing_term], [head_term])}]
            expect_equal [expr {$zu::gate::lower_depth > $base + 1e-9}] 1
            expect_equal [expr {$zu::gate::lower_depth >= [via_term $w] - 1e-9}] 1
            expect_near $zu::gate::upper_depth [expr {$zu::gate::lower_depth - $zu::gate::crossing_pitch}]
        }
    }
}

case "gate: with a strip link a tree one grid step wider than the via width keeps the lower level" {
    with_levels [expr {[via_width] + $zu::template::grid}] {strip {1}} {
        zu::gate::set_levels {upper lower}
        expect_near $zu::gate::lower_depth [expr {max([crossing_term], [head_term])}]
    }
}

case "gate: without a strip or source link a narrow tree keeps the lower level" {
    with_levels [expr {[via_width] - $zu::template::grid}] {outer {0 4} column {3}} {
        zu::gate::set_levels {upper lower}
        expect_near $zu::gate::lower_depth [expr {max([crossing_term], [head_term])}]
    }
}

# AXIS BREAK

proc tree_items {l} {
    return [lmap name {MA MB MC} {list $name pmos 0.34 $l bare 100}]
}

# The distance from the axis of x in a half row planned from 0, after a
# break of Act.b plus extra at the axis
proc from_axis {extra x} {
    return [expr {$zu::rule::activ_space / 2.0 + $extra / 2.0 + $x}]
}

proc break_extra {items links} {
    set zu::gate::links $links
    set item [zu::gate::axis_break $items]
    expect_equal [string index $item 0] "|"
    return [string range $item 1 end]
}

case "gate: with no strip, source or outputs link the axis break adds nothing" {
    set zu::gate::links {}
    expect_equal [zu::gate::axis_break [tree_items 0.13]] "|0.000"
    set zu::gate::links {outer {0 3} column {1}}
    expect_equal [zu::gate::axis_break [tree_items 0.13]] "|0.000"
}

foreach links {{strip {1}} {source {3 1}}} {
    case "gate: links '$links' put tree column 1 just far enough from the axis to clear the outer track's via" {
        set items [tree_items 0.13]
        lassign [zu::chain_plan 0 $items] - columns
        set clear [expr {$zu::gate::outer_track + 2 * $zu::via_half + $zu::rule::metal2_space}]
        set extra [break_extra $items $links]
        # One even step less moves the column one grid step toward the axis.
        set less [expr {$extra - 2 * $zu::template::grid}]
        expect_equal [expr {[from_axis $extra [lindex $columns 1]] >= $clear - 1e-9}] 1
        expect_equal [expr {[from_axis $less [lindex $columns 1]] >= $clear - 1e-9}] 0
    }
}

case "gate: an outputs link puts the first tree gate just far enough from the axis to clear the inner track" {
    set items [tree_items 0.13]
    lassign [zu::chain_plan 0 $items] gates
    set clear [expr {$zu::gate::inner_track + $zu::rule::metal1_width / 2.0 + $zu::rule::metal1_space + $zu::strip_half}]
    set extra [break_extra $items {outputs {0}}]
    set less [expr {$extra - 2 * $zu::template::grid}]
    expect_equal [expr {[from_axis $extra [dict get $gates MA]] >= $clear - 1e-9}] 1
    expect_equal [expr {[from_axis $less [dict get $gates MA]] >= $clear - 1e-9}] 0
}

case "gate: the axis break is an even number of grid steps when the columns lie half a step off the grid" {
    # A gate length of an odd number of grid steps puts the columns half a step off.
    set items [tree_items 0.135]
    lassign [zu::chain_plan 0 $items] - columns
    set clear [expr {$zu::gate::outer_track + 2 * $zu::via_half + $zu::rule::metal2_space}]
    set extra [break_extra $items {strip {1}}]
    set steps [expr {round($extra / $zu::template::grid)}]
    expect_near $extra [expr {$steps * $zu::template::grid}]
    expect_equal [expr {$steps % 2}] 0
    expect_equal [expr {[from_axis $extra [lindex $columns 1]] >= $clear - 1e-9}] 1
    expect_equal [expr {[from_axis [expr {$extra - 2 * $zu::template::grid}] [lindex $columns 1]] >= $clear - 1e-9}] 0
}

# DRAW REFUSALS

# Every Magic command the library calls is a stub that records the call and
# fails, so a refusal that comes after the first one shows in magic_calls.
proc without_magic {body} {
    if {[namespace exists ::magic]} {
        error "a magic namespace exists already"
    }
    namespace eval ::magic {}
    set ::magic_calls {}
    foreach name {box cellname edit flatten gds gencell label lef load paint port property save select tech} {
        proc ::magic::$name args "lappend ::magic_calls $name; error {magic::$name called}"
    }
    try {
        uplevel 1 $body
    } finally {
        namespace delete ::magic
    }
}

case "gate: draw refuses an unknown option before any Magic command" {
    without_magic {
        set roles {tree {F MA T MB}}
        expect_error "zu::gate::draw: unknown option '-level'" {
            zu::gate::draw nmos $roles VBN VSS -level {upper lower}
        }
        expect_equal $::magic_calls {}
    }
}

case "gate: draw refuses a branched tree without -levels before any Magic command" {
    without_magic {
        set roles {tree {F {MA MB} T {MC MD}}}
        expect_error "a tree of more than one device a side needs -levels" {
            zu::gate::draw nmos $roles VBN VSS -links {outputs {0}}
        }
        expect_equal $::magic_calls {}
    }
}
