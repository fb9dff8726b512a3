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
    set zu::parents [dict create]
    set zu::devices [dict create]
    set zu::gate::roles [dict create diode [dict create F MDN1 T MDN2]]
    set x 10.0
    foreach part $parts {
        dict set zu::sizes $part {nmos 0.30 0.13}
        if {$part ni {MDN1 MDN2}} {
            dict set zu::parents $part [string range $part 0 end-1]
        }
        dict set zu::devices $part [dict create left $x right [expr {$x + 0.51}]]
        set x [expr {$x + 0.51}]
    }
    uplevel 1 $body
}

case "gate: a single diode on the F side has its source next to the axis and its drain outside" {
    with_diode {MDN1} {
        expect_equal [zu::gate::diode_columns F] {10.0 10.51}
    }
}

case "gate: two fingers on the F side have a drain between two sources" {
    with_diode {MDN1A MDN1B} {
        lassign [zu::gate::diode_columns F] sources drains
        expect_equal $sources {10.0 11.02}
        expect_equal $drains {10.51}
    }
}

case "gate: on the T side the columns run from the right edge outward" {
    with_diode {MDN2} {
        expect_equal [zu::gate::diode_columns T] {10.51 10.0}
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
    set zu::sizes [dict create]
    set zu::parents [dict create]
    foreach name [dict keys $zu::nets] {
        dict set zu::sizes $name {nmos 0.30 0.13}
    }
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
        expect_error "devices MA and MB share no net" { zu::gate::column_nets F }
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
        expect_error "device MC does not reach n2" { zu::gate::column_nets F }
        expect_error "device MA does not reach n2" { zu::gate::other_end MA n2 }
    }
}

case "gate: a tree device of three fingers alternates its nets and the chain goes on from its outer net" {
    with_tree {
        zu::fingers MA 3
        expect_equal [zu::gate::column_nets F] {nx n1 nx n1 n2 nx}
    }
}

case "gate: a tree device of two fingers comes back to the net that the next device continues from" {
    with_tree {
        zu::fingers MA 2
        expect_equal [zu::gate::column_nets F] {n1 nx n1 n2 nx}
    }
}

case "gate: a tree device whose two fingers leave the chain where the next device does not go on is refused" {
    with_tree {
        zu::fingers MB 2
        expect_error "device MC does not reach n1" { zu::gate::column_nets F }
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
    set zu::parents [dict create]
    set zu::sizes [dict create MA [list pmos $w 0.13]]
    foreach name {MB MC MD MS1 MS2 MP1 MP2 MK1 MK2 MQ1 MQ2} {
        dict set zu::sizes $name {pmos 0.80 0.13}
    }
    set zu::gate::roles [dict create tree {F {MA MB} T {MC MD}} switch {F MS1 T MS2} pair {F MP1 T MP2} \
        cascode {F MK1 T MK2} source {F MQ1 T MQ2}]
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

# POLY RUNS

# The tree of with_tree about an axis at 10.25, its gates 0.5, 1.0 and 1.5
# from the axis, and the inputs A, B and C on levels one pitch apart
proc with_runs {runs body} {
    with_tree {
        set zu::gate::axis 10.25
        foreach name {MA MB MC MD ME MF} x {9.75 9.25 8.75 10.75 11.25 11.75} {
            dict set zu::devices $name x $x
        }
        set zu::gate::levels {upper lower A B C}
        set zu::gate::level_depth [dict create upper 0.31 lower 0.70 A 1.065 B 1.43 C 1.795]
        set zu::gate::runs $runs
        try {
            uplevel 1 $body
        } finally {
            set zu::gate::runs {}
        }
    }
}

proc head_clear {} {
    return [expr {$zu::head_half + $zu::rule::poly_space + $zu::rule::gate_length / 2.0}]
}

case "gate: a poly run lies a poly space past the gate heads of the level before it within its span" {
    with_runs {C} {
        expect_near [zu::gate::run_depth C 1.795] [expr {1.43 + [head_clear]}]
    }
}

case "gate: a poly run with no head of the level before it within its span keeps its level" {
    with_runs {C} {
        dict set zu::devices MB x 7.5
        dict set zu::devices ME x 13.0
        expect_near [zu::gate::run_depth C 1.795] 1.795
    }
}

case "gate: a deeper input's gate within a poly run's span is refused" {
    with_runs {B} {
        dict set zu::devices MB x 8.5
        dict set zu::devices MC x 9.0
        expect_error "the gate of MC crosses the poly run of B in zu_x" { zu::gate::run_depth B 1.43 }
    }
}

case "gate: a deeper poly run's contact within a poly run's span is refused, and a shallower one sets the depth" {
    with_runs {B C} {
        expect_error "the contact of the poly run of C crosses the poly run of B in zu_x" { zu::gate::run_depth B 1.43 }
        expect_near [zu::gate::run_depth C 1.795] [expr {1.43 + [head_clear]}]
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

case "gate: a lower link puts its tree column just far enough from the axis to pass the upper level's Metal1" {
    set items [tree_items 0.13]
    lassign [zu::chain_plan 0 $items] - columns
    set clear [expr {$zu::gate::upper_reach + $zu::via_end + $zu::rule::metal1_space + $zu::strip_half}]
    set extra [break_extra $items {lower {2}}]
    set less [expr {$extra - 2 * $zu::template::grid}]
    expect_equal [expr {[from_axis $extra [lindex $columns 2]] >= $clear - 1e-9}] 1
    expect_equal [expr {[from_axis $less [lindex $columns 2]] >= $clear - 1e-9}] 0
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

# FINGERED ROLES

# The schematic, fingers and roles of zu_pbuf as its generator sets them, with
# the fingers of extra devices as well
proc with_pbuf {extra body} {
    global root
    set zu::cell zu_pbuf
    set zu::parents [dict create]
    zu::read_sizes [file join $root cells zu_pbuf.cdl] zu_pbuf
    foreach {name count} [concat {MP3 3 MP4 3 MDN1 2 MDN2 2 MC1 2 MC2 2} $extra] {
        zu::fingers $name $count
    }
    set zu::gate::roles {
        pair {F MP1 T MP2}
        switch {F MP4 T MP3}
        tree {F MP6 T MP5}
        cascode {F MP7A T MP7B}
        source {F MP8A T MP8B}
        diode {F MDN1 T MDN2}
        load {F MC1 T MC2}
    }
    set zu::gate::links {}
    uplevel 1 $body
}

proc item_nets {items} {
    return [lmap item $items {expr {[string index $item 0] eq "|" ? $item : [lrange $item 6 7]}}]
}

case "gate: three fingers of a switch alternate its inner net and its drain, and end on the drain" {
    with_pbuf {} {
        set items [zu::gate::run_items switch MP3 nt]
        expect_equal [lmap item $items {lindex $item 0}] {MP3A MP3B MP3C}
        expect_equal [item_nets $items] {{nt Y_T} {Y_T nt} {nt Y_T}}
        expect_equal [lsort -unique [lmap item $items {lindex $item 8}]] switch
    }
}

case "gate: two fingers of a pair end on its inner net" {
    with_pbuf {MP1 2} {
        expect_equal [item_nets [zu::gate::run_items pair MP1 Y_F]] {{Y_F VPC} {VPC Y_F}}
    }
}

case "gate: a side of a buffer runs from the tree's source out to the supply, with a break before a fingered switch" {
    with_pbuf {} {
        expect_equal [item_nets [zu::gate::side_items T]] {{nsrc nt} |0 {nt Y_T} {Y_T nt} {nt Y_T} {Y_T VPC} | {VDD VDD} {VDD VDD} | {nsrc ncast} {ncast VDD}}
    }
}

case "gate: the left half's items face the other way" {
    expect_equal [item_nets [zu::gate::mirrored [list {MA pmos 0.30 0.13 bare 100 a b tree} |]]] {{b a} |}
}

case "gate: neighbours of one width that meet on different nets are broken and not bridged" {
    set items [zu::gate::joined [list {MA pmos 0.40 0.18 bare 100 nt Y} {MB pmos 0.40 0.18 bare 100 Y nt} {MC pmos 0.45 0.21 bare 100 Y VPC}]]
    expect_equal [lmap item $items {lindex $item 0}] {MA MB | MC}
    expect_equal $zu::gate::bridged {}
}

case "gate: devices that meet on one net across a break of the row are bridged" {
    zu::gate::joined [list {MA pmos 0.30 0.13 near 100 nsrc nt} |0.400 {MB pmos 0.63 0.13 bare 100 nt Y}]
    expect_equal $zu::gate::bridged {{MA MB}}
}

case "gate: a buffer's fingered switch starts with its first column clear of the outer track's via" {
    with_pbuf {} {
        zu::gate::plan
        lassign [zu::chain_plan 0 $zu::gate::main] gates
        set axis [expr {([dict get $gates MP6] + [dict get $gates MP5]) / 2.0}]
        set first [expr {[dict get $gates MP3A] - 0.13 / 2.0 - $zu::contact_from_gate}]
        set clear [expr {$zu::gate::outer_track + 2 * $zu::via_half + $zu::rule::metal2_space}]
        expect_equal [expr {$first - $axis >= $clear - 1e-9}] 1
        expect_equal [expr {$first - $axis < $clear + $zu::template::grid - 1e-9}] 1
        expect_equal [lsearch -all -inline -index 0 $zu::gate::bridged MP5] {{MP5 MP3A}}
    }
}

case "gate: a buffer's switch of one finger keeps its break of Act.b" {
    with_pbuf {} {
        dict set zu::sizes MP3 [list pmos 0.63 0.13]
        dict set zu::sizes MP4 [list pmos 0.63 0.13]
        foreach letter {A B C} {
            dict unset zu::sizes MP3$letter
            dict unset zu::sizes MP4$letter
            dict unset zu::parents MP3$letter
            dict unset zu::parents MP4$letter
        }
        zu::gate::plan
        expect_equal [lsearch -all -inline -glob $zu::gate::main |*] {| | | | | | | |}
    }
}

case "gate: pieces of a net are the columns that a shared column or a bridge joins" {
    set zu::gate::bridged {{MA MB}}
    set zu::devices [dict create MA [dict create left 1.0 right 1.51] MB [dict create left 2.02 right 2.53]]
    expect_equal [zu::gate::pieces T {1.51 2.02 3.04}] {{1.51 2.02} 3.04}
    expect_equal [zu::gate::pieces F {3.04 2.02 1.51}] {3.04 {2.02 1.51}}
}

case "gate: the nets that a column reaches on its own are the rails, VPC, the outputs and the tree's source" {
    with_pbuf {} {
        expect_equal [zu::gate::routed_nets F] {VDD VSS VPC Y_T Y_F nsrc}
    }
}

# FINGER REFUSALS

case "gate: a buffer's tree drawn as fingers is refused" {
    with_pbuf {MP6 3} {
        expect_error "tree MP6 of zu_pbuf: a buffer's tree is drawn as one finger, *" { zu::gate::side_items F }
    }
}

case "gate: a source of an even number of fingers is refused before anything is drawn" {
    without_magic {
        with_pbuf {MP8A 2} {
            expect_error "source MP8A of zu_pbuf: a source is drawn as an odd number of fingers, got 2" {
                zu::gate::route_source VBP VDD
            }
            expect_equal $::magic_calls {}
        }
    }
}

case "gate: a finger wider than its layout holds is refused" {
    with_pbuf {} {
        expect_error "device MP3A width 0.63 is outside the 0.30 to 0.62 um that the layout of zu_pbuf holds" {
            zu::width_range {MP3A MP3B MP3C} 0.30 0.62
        }
    }
}

proc with_edge {main_type edge body} {
    set zu::gate::sign [expr {$main_type eq "pmos" ? 1 : -1}]
    set zu::gate::edge $edge
    set zu::gate::rail [expr {$main_type eq "pmos" ? "VDD" : "VSS"}]
    uplevel 1 $body
}

case "gate: Metal1 past the rail's M1.e limit is refused and Metal1 at it passes" {
    with_edge pmos 2.315 {
        set zu::cell zu_x
        zu::gate::below_rail VDD 3.34 "the strap"
        expect_error "the strap reaches 3.345, past the 3.340 um that M1.e leaves beside VDD in zu_x" {
            zu::gate::below_rail VDD 3.345 "the strap"
        }
    }
    with_edge nmos 1.30 {
        zu::gate::below_rail VSS 0.44 "the strap"
        expect_error "the strap reaches 0.435, past the 0.440 um that M1.e leaves beside VSS in zu_x" {
            zu::gate::below_rail VSS 0.435 "the strap"
        }
    }
}

case "gate: a branched tree keeps full contact cover where the strap clears its strips" {
    with_edge nmos 1.30 {
        set zu::sizes [dict create MA {nmos 0.30 0.13}]
        expect_equal [zu::gate::tree_cover MA] 100
    }
}

case "gate: a tall branched tree takes the largest contact cover whose strips leave room for the strap" {
    with_edge pmos 2.315 {
        set zu::sizes [dict create MA {pmos 0.85 0.13}]
        set cover [zu::gate::tree_cover MA]
        set reach [expr {[zu::gate::rail_limit VDD] - 2.315 - $zu::rule::metal1_space - 2 * $zu::via1_side}]
        foreach c [list $cover [expr {$cover + 1}]] fits {1 0} {
            set inset [zu::template::snap [expr {0.07 + (0.85 - 0.14) * (100 - $c) / 200.0}]]
            expect_equal [expr {0.85 - $inset <= $reach + 1e-9}] $fits
        }
    }
}

case "gate: a branched tree too tall even at half contact cover is refused" {
    with_edge pmos 2.315 {
        set zu::cell zu_x
        set zu::sizes [dict create MA {pmos 0.92 0.13}]
        expect_error "tree device MA of width 0.92 leaves no room for the source strap beside VDD in zu_x, even at half contact cover" {
            zu::gate::tree_cover MA
        }
    }
}

case "gate: a lower link on a column of another net, or under the upper level's Metal1, is refused" {
    with_tree {
        dict set zu::nets MD {m1 A Y_F}
        dict set zu::nets MA {Y_T A n1}
        dict set zu::nets MC {n2 C Y_T}
        dict set zu::nets MS1 {Y_F Y_T Y_T}
        set zu::gate::axis 10.25
        expect_error "tree columns {1} of side F do not carry Y_T, which the lower level holds there" { zu::gate::join_lower {1} }
        expect_error "tree column 0 of side F lies under the Metal1 of the upper level" { zu::gate::join_lower {0} }
    }
}

