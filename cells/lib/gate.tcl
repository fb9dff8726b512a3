namespace eval zu::gate {
    variable axis 0.0
    variable sign 1
    variable edge 0.0
    variable roles {}
    variable sides {}
    variable bridged {}

    # Depths from the main row's inward diffusion edge toward the other row.
    # Y_F's upper piece runs under the input pins further than Y_T's, so the
    # upper level keeps pin_clearance from them to hold the difference of
    # their coupling small.
    variable pin_clearance 0.45
    variable pad_depth [expr {($zu::pad_near + $zu::pad_far) / 2.0}]
    variable upper_depth [expr {$zu::pad_far + $pin_clearance + $zu::via1_side}]
    variable lower_depth [expr {max($pad_depth + 2 * ($zu::via_end + $zu::rule::metal2_space) + $zu::rule::metal2_width, \
        $upper_depth + 2 * $zu::via1_side + $zu::rule::metal1_space)}]
    # The crossing's Metal2 keeps M2.b from a router's via on the output pins,
    # and lies as deep as that allows, away from the input pins and VPC.
    variable hop_rise [expr {$zu::via_end + $zu::rule::metal2_space + $zu::rule::metal2_width / 2.0}]
    variable hop_depth [expr {$lower_depth - $hop_rise}]
    variable other_depth [expr {$lower_depth + $pad_depth}]

    # The axis lies on a Metal2 track and is left free at the pins. The rails
    # of a pair use the inner tracks on either side, so a router can keep
    # twice M2.b between them.
    variable inner_track $zu::template::m2_pitch
    variable outer_track [expr {2 * $zu::template::m2_pitch}]

    # Levels of a branched tree's gate, from the main row inward. The first
    # keeps M1.b from the contact strips, and input levels keep a router's via
    # clear of their neighbours.
    variable first_level [expr {$zu::rule::metal1_space + $zu::rule::metal1_width / 2.0 \
        - ($zu::diff_beyond_contact - $zu::rule::metal1_contact_endcap)}]
    variable level_pitch [expr {$zu::via1_side + $zu::rule::metal1_space + $zu::rule::metal1_width / 2.0}]
    variable crossing_pitch [expr {2 * $zu::via1_side + $zu::rule::metal1_space}]
    variable levels {}
    variable runs {}

    # Half the upper level's Metal1 span in a branched tree, about the axis
    variable upper_reach [expr {$outer_track + $zu::template::m2_pitch}]
}

# MIRROR

proc zu::gate::image {x} {
    variable axis
    return [zu::template::snap [expr {2 * $axis - $x}]]
}

proc zu::gate::at {offset} {
    variable axis
    return [zu::template::snap [expr {$axis + $offset}]]
}

# A y that lies depth from the main row's inward edge, toward the other row
proc zu::gate::inward {depth} {
    variable edge
    variable sign
    return [zu::template::snap [expr {$edge - $sign * $depth}]]
}

proc zu::gate::box {layer x0 y0 x1 y1} {
    zu::rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

proc zu::gate::bar {x0 x1 y} {
    set half [expr {$zu::rule::metal1_width / 2.0}]
    box metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc zu::gate::column {x y0 y1} {
    zu::strip $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]
}

proc zu::gate::net_label {name x y} {
    zu::area $x $y $x $y
    magic::label $name FreeSans 0.1um 0 0 0 c metal1
}

proc zu::gate::role {name side} {
    variable roles
    return [dict get $roles $name $side]
}

# The parts of a role, fingers included, from the axis outward
proc zu::gate::parts {name side} {
    set found {}
    foreach device [role $name $side] {
        lappend found {*}[zu::parts_of $device]
    }
    return $found
}

proc zu::gate::across {side} {
    return [expr {$side eq "F" ? "T" : "F"}]
}

# The column of a placed part toward the axis, and the one away from it
proc zu::gate::near_x {side part} {
    return [zu::template::snap [zu::device $part [expr {$side eq "F" ? "right" : "left"}]]]
}

proc zu::gate::far_x {side part} {
    return [zu::template::snap [zu::device $part [expr {$side eq "F" ? "left" : "right"}]]]
}

# NETS

proc zu::gate::other_end {device net} {
    set drain [zu::net $device drain]
    set source [zu::net $device source]
    if {$net eq $drain} {
        return $source
    }
    if {$net eq $source} {
        return $drain
    }
    error "device $device does not reach $net"
}

# The net at which two neighbouring devices meet
proc zu::gate::shared {first second} {
    foreach net [list [zu::net $first drain] [zu::net $first source]] {
        if {$net in [list [zu::net $second drain] [zu::net $second source]]} {
            return $net
        }
    }
    error "devices $first and $second share no net"
}

# Row items of one device's parts from the axis outward. Each item carries
# the nets of its column toward the axis and of the one away from it, and
# the fingers alternate between the device's inner net and its other end.
proc zu::gate::run_items {name device inner {head bare}} {
    set outer [other_end $device $inner]
    set items {}
    set near $inner
    foreach part [zu::parts_of $device] {
        set far [expr {$near eq $inner ? $outer : $inner}]
        lappend items [list {*}[zu::item $part $head] $near $far $name]
        set near $far
    }
    return $items
}

# Row items of one side of the main row, from the axis outward: the tree,
# the switch, the pair, the load of the other side's rail and the source half
proc zu::gate::side_items {side} {
    if {[branched]} {
        set nets [column_nets $side]
        set items {}
        foreach part [parts tree $side] near [lrange $nets 0 end-1] far [lrange $nets 1 end] {
            lappend items [list {*}[zu::item $part bare [tree_cover $part]] $near $far tree]
        }
        set inner [lindex $nets end]
    } else {
        set tree [role tree $side]
        # The tree's columns lie under the input pins' tracks, where no Metal2
        # may join the pieces of its outer net.
        if {[llength [zu::parts_of $tree]] > 1} {
            error "tree $tree of $zu::cell: a buffer's tree is drawn as one finger, because its fingers' outer net could be joined only over the pin tracks"
        }
        set inner [shared $tree [role switch $side]]
        set items [run_items tree $tree [other_end $tree $inner] near]
    }
    set switch [role switch $side]
    set pair [role pair $side]
    set load [role load [across $side]]
    set cascode [role cascode $side]
    set source [role source $side]
    set middle [shared $cascode $source]
    if {![branched] && [llength [zu::parts_of $switch]] > 1} {
        lappend items |0
    }
    lappend items {*}[run_items switch $switch $inner]
    lappend items {*}[run_items pair $pair [shared $switch $pair]] |
    lappend items {*}[run_items load $load [zu::net $load drain]] |
    lappend items {*}[run_items cascode $cascode [other_end $cascode $middle] near]
    lappend items {*}[run_items source $source $middle near]
    return $items
}

# Items of the left half, whose columns face the other way
proc zu::gate::mirrored {items} {
    set out {}
    foreach item $items {
        if {[string index $item 0] ne "|"} {
            set item [lreplace $item 6 7 [lindex $item 7] [lindex $item 6]]
        }
        lappend out $item
    }
    return $out
}

# Row items of the left half, written from the axis outward, then laid out
# from the left edge: the left half reversed, then the right half.
proc zu::gate::row {left right} {
    set items [lreverse $left]
    foreach item $right {
        lappend items $item
    }
    return $items
}

# A break wherever two neighbours differ in width or meet on different
# nets. Where the devices on either side of a break meet on one net, the pair
# is kept for route_breaks.
proc zu::gate::joined {items} {
    variable bridged {}
    set out {}
    set last ""
    set before ""
    foreach item $items {
        if {[string index $item 0] eq "|"} {
            lappend out $item
            set before $last
            set last ""
            continue
        }
        if {$last ne ""} {
            set meet [expr {[lindex $last 7] eq [lindex $item 6]}]
            if {[lindex $last 2] != [lindex $item 2] || !$meet} {
                lappend out |
                if {$meet} {
                    lappend bridged [list [lindex $last 0] [lindex $item 0]]
                }
            }
        } elseif {$before ne "" && [lindex $item 6] ne "" && [lindex $before 7] eq [lindex $item 6]} {
            lappend bridged [list [lindex $before 0] [lindex $item 0]]
        }
        lappend out $item
        set last $item
        set before ""
    }
    return $out
}

# Half the span of a planned row from its first to its last contact column
proc zu::gate::span {items} {
    lassign [zu::chain_plan 0 $items] - columns
    return [list [lindex $columns 0] [lindex $columns end]]
}

# COLUMNS

# The placed columns of one side, each as {x net role part}, from the axis outward
proc zu::gate::columns {side} {
    variable sides
    set found {}
    foreach item [dict get $sides $side] {
        if {[string index $item 0] eq "|"} continue
        lassign $item part - - - - - near far name
        lappend found [list [near_x $side $part] $near $name $part] [list [far_x $side $part] $far $name $part]
    }
    return $found
}

# The x of one side's columns that carry net, in the given roles (all when
# none are given), from the axis outward
proc zu::gate::columns_of {side net {names {}}} {
    set xs {}
    foreach column [columns $side] {
        lassign $column x found name
        if {$found eq $net && (![llength $names] || $name in $names)} {
            lappend xs $x
        }
    }
    set xs [lsort -real -unique $xs]
    if {$side eq "F"} {
        set xs [lreverse $xs]
    }
    return $xs
}

# Columns among xs that are one piece of Metal1, by a shared column or by a
# bridge across a break, each group from the axis outward
proc zu::gate::pieces {side xs} {
    variable bridged
    set joins {}
    foreach pair $bridged {
        lassign $pair left right
        lappend joins [list [zu::template::snap [zu::device $left right]] [zu::template::snap [zu::device $right left]]]
    }
    set groups {}
    foreach x $xs {
        set group [list $x]
        set rest {}
        foreach other $groups {
            set touch 0
            foreach join $joins {
                lassign $join a b
                if {($a == $x && $b in $other) || ($b == $x && $a in $other)} {
                    set touch 1
                }
            }
            if {$touch} {
                set group [concat $other $group]
            } else {
                lappend rest $other
            }
        }
        set groups [linsert $rest end $group]
    }
    set ordered {}
    foreach group $groups {
        set group [lsort -real $group]
        lappend ordered [expr {$side eq "F" ? [lreverse $group] : $group}]
    }
    return [lsort -command [list zu::gate::axis_order $side] $ordered]
}

proc zu::gate::axis_order {side a b} {
    set a [lindex $a 0]
    set b [lindex $b 0]
    if {$a == $b} {
        return 0
    }
    return [expr {($a < $b) == ($side eq "T") ? -1 : 1}]
}

# A part of one side with a column at x
proc zu::gate::part_at {side x} {
    foreach column [columns $side] {
        lassign $column found - - part
        if {$found == $x} {
            return $part
        }
    }
    error "no column of the $side side at $x"
}

# The outermost of one side's xs
proc zu::gate::outermost {side xs} {
    return [expr {$side eq "F" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
}

# The narrowest strip that a via over the strips can land on: those of the
# row without the loads, and in a branched tree only those of its linked
# columns. Every via over the strips lies at its middle, which the other
# strips cover as well.
proc zu::gate::narrowest {} {
    variable links
    set names {switch pair cascode source}
    if {![branched]} {
        lappend names tree
    }
    set widths {}
    foreach side {F T} {
        foreach name $names {
            foreach part [parts $name $side] {
                lappend widths [zu::size $part w]
            }
        }
        if {![branched]} continue
        set tree [parts tree $side]
        foreach kind {strip source outputs} {
            if {![dict exists $links $kind]} continue
            foreach i [dict get $links $kind] {
                lappend widths [zu::size [lindex $tree [expr {max(0, $i - 1)}]] w]
            }
        }
    }
    return [tcl::mathfunc::min {*}$widths]
}

proc zu::gate::strip_via_level {} {
    variable edge
    variable sign
    return [zu::template::snap [expr {$edge + $sign * [narrowest] / 2.0}]]
}

# The inner limit of Metal1 beside the main row's rail (M1.e)
proc zu::gate::rail_limit {rail} {
    lassign [dict get $zu::template::rails $rail] y0 y1
    if {$zu::gate::sign > 0} {
        return [expr {$y0 - $zu::rule::metal1_wide_space}]
    }
    return [expr {$y1 + $zu::rule::metal1_wide_space}]
}

# Refuses Metal1 that reaches y past the rail's limit, for what
proc zu::gate::below_rail {rail y what} {
    set limit [rail_limit $rail]
    if {($y - $limit) * $zu::gate::sign > 1e-9} {
        error "$what reaches [format %.3f $y], past the [format %.3f $limit] um that M1.e leaves beside $rail in $zu::cell"
    }
}

# PLACE DEVICES

proc zu::gate::plan {} {
    variable main
    variable sides [dict create]
    set rows {}
    foreach side {F T} {
        set items [side_items $side]
        dict set sides $side [lsearch -all -inline -not $items |]
        lappend rows [expr {$side eq "F" ? [mirrored $items] : $items}]
    }
    # The innermost columns of a branched tree carry different nets, and the
    # break between them is widened until every via on a tree strip keeps
    # M2.b from the crossing's vias on the outer tracks.
    if {[branched]} {
        lset rows 1 [linsert [lindex $rows 1] 0 [axis_break [lindex $rows 1]]]
    } else {
        set rows [switch_break $rows]
    }
    set main [joined [row {*}$rows]]
}

# The pieces of a fingered switch's inner net are joined in Metal2 over the
# strips. In a buffer a router reaches the input pins through the main row on
# the pin tracks, so the break between the tree and such a switch is widened
# until the switch's first column keeps M2.b from a via on the outer track.
proc zu::gate::switch_break {rows} {
    variable outer_track
    set at [lsearch -exact [lindex $rows 1] |0]
    if {$at < 0} {
        return $rows
    }
    set clear [expr {$outer_track + 2 * $zu::via_half + $zu::rule::metal2_space}]
    set items [joined [lindex $rows 1]]
    lassign [zu::chain_plan 0 $items] gates
    set first [lindex $items 0]
    set axis [expr {[dict get $gates [lindex $first 0]] - [lindex $first 3] / 2.0 - $zu::contact_from_gate}]
    set switch [lindex $items [expr {[lsearch -exact $items |0] + 1}]]
    set column [expr {[dict get $gates [lindex $switch 0]] - [lindex $switch 3] / 2.0 - $zu::contact_from_gate}]
    set extra [expr {max(0.0, ceil(($clear - ($column - $axis)) / $zu::template::grid - 1e-6) * $zu::template::grid)}]
    set widened {}
    foreach half $rows {
        set at [lsearch -exact $half |0]
        lappend widened [lreplace $half $at $at [format "|%.3f" $extra]]
    }
    return $widened
}

proc zu::gate::axis_break {items} {
    variable links
    variable outer_track
    set clear [expr {$outer_track + 2 * $zu::via_half + $zu::rule::metal2_space}]
    lassign [zu::chain_plan 0 [joined $items]] gates
    set columns {}
    foreach item $items {
        if {[string index $item 0] eq "|" || [lindex $item 8] ni {"" tree}} continue
        lassign $item name - - l
        set gate [dict get $gates $name]
        if {![llength $columns]} {
            lappend columns [expr {$gate - $l / 2.0 - $zu::contact_from_gate}]
        }
        lappend columns [expr {$gate + $l / 2.0 + $zu::contact_from_gate}]
    }
    set half_gap [expr {$zu::rule::activ_space / 2.0}]
    set need $half_gap
    if {[dict exists $links outputs]} {
        variable inner_track
        set gate [dict get $gates [lindex [lindex $items 0] 0]]
        set need [expr {max($need, $inner_track + $zu::rule::metal1_width / 2.0 + $zu::rule::metal1_space + $zu::strip_half - $gate)}]
    }
    foreach kind {strip source} {
        if {![dict exists $links $kind]} continue
        foreach i [dict get $links $kind] {
            set need [expr {max($need, $clear - [lindex $columns $i])}]
        }
    }
    # A lower link passes the upper level beyond its Metal1.
    if {[dict exists $links lower]} {
        variable upper_reach
        set beyond [expr {$upper_reach + $zu::via_end + $zu::rule::metal1_space + $zu::strip_half}]
        foreach i [dict get $links lower] {
            set need [expr {max($need, $beyond - [lindex $columns $i])}]
        }
    }
    set extra [expr {max(0.0, ceil((2 * ($need - $half_gap)) / (2 * $zu::template::grid) - 1e-6) * 2 * $zu::template::grid)}]
    return [format "|%.3f" $extra]
}

# Sets the cell width to the fewest even number of sites that holds the main
# row, so that the axis lies on a Metal2 track.
proc zu::gate::fit {} {
    variable main
    variable axis
    lassign [span $main] first last
    set half [expr {($last - $first) / 2.0 + $zu::diff_end - $zu::contact_from_gate + $zu::edge_margin}]
    set sites [expr {int(ceil($half / ($zu::template::site / 2.0) - 1e-9))}]
    if {$sites % 2} {
        incr sites
    }
    set zu::width [zu::template::width_of $sites]
    set axis [expr {$zu::width / 2.0}]
}

proc zu::gate::place {items} {
    variable axis
    lassign [span $items] first last
    set start [zu::template::snap [expr {$axis - ($first + $last) / 2.0}]]
    return [zu::chain $start $items]
}

# Each diode sits in the other row under its side of the gate. Its innermost
# VPC column lies under the pair's outermost VPC column, so that one stub
# serves both, and its fingers run outward under the loads, where no output
# run crosses their VPC stubs.
proc zu::gate::place_diodes {} {
    foreach side {F T} {
        set x [outermost $side [columns_of $side VPC pair]]
        set parts [parts diode [across $side]]
        set items {}
        foreach part $parts {
            lappend items [zu::item $part near]
        }
        set index 0
        if {$side eq "F"} {
            set items [lreverse $items]
            set index [llength $parts]
        }
        zu::chain [zu::column_start $x $index [zu::size [lindex $parts 0] l]] $items
    }
}

# ROUTE SUPPLIES

proc zu::gate::rail_reach {rail} {
    lassign [dict get $zu::template::rails $rail] y0 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# Source and load columns on the rail's net run to the main row's rail.
proc zu::gate::route_supplies {rail} {
    set y [rail_reach $rail]
    foreach side {F T} {
        foreach column [columns $side] {
            lassign $column x net name part
            if {$net ne $rail || $name ni {source load}} continue
            lassign [zu::device $part strip] s0 s1
            column $x $s0 $y
            column $x $s1 $y
        }
    }
}

proc zu::gate::lone_length {} {
    return [zu::template::snap [expr {$zu::rule::metal1_area / (2 * $zu::strip_half) + $zu::template::grid}]]
}

# A lone contact column lengthened outward to meet M1.d
proc zu::gate::lengthen {x s0 s1} {
    set length [lone_length]
    if {$zu::gate::sign > 0} {
        column $x $s0 [expr {$s0 + $length}]
    } else {
        column $x [expr {$s1 - $length}] $s1
    }
}

# The y to which a near gate pad is stretched inward so that it meets M1.d
proc zu::gate::stretch {device} {
    lassign [zu::device $device pad] x0 y0 x1 y1
    set height [expr {$zu::rule::metal1_area / ($x1 - $x0)}]
    set height [expr {ceil($height / $zu::template::grid - 1e-6) * $zu::template::grid}]
    if {$zu::gate::sign > 0} {
        return [expr {min($y0, $y1 - $height)}]
    }
    return [expr {max($y1, $y0 + $height)}]
}

# The nets that a column of one side reaches on its own: the rails, VPC, the
# outputs and the tree's source, which the strap joins
proc zu::gate::routed_nets {side} {
    set cascode [role cascode $side]
    set middle [shared $cascode [role source $side]]
    return [list VDD VSS VPC Y_T Y_F [other_end $cascode $middle]]
}

# Source gates to the bias stripe, cascode gates to VPC, and the tree's
# source joined to both source halves outside the pin tracks
proc zu::gate::route_source {bias rail} {
    foreach side {F T} {
        # The inner net's Metal2 link covers every gate but the outermost, so
        # the source's gates are joined at their pads and the outermost alone
        # takes the bias.
        set sources [parts source $side]
        if {[llength $sources] % 2 == 0} {
            error "source [role source $side] of $zu::cell: a source is drawn as an odd number of fingers, got [llength $sources]"
        }
        set pads {}
        foreach part $sources {
            lappend pads {*}[lmap i {0 2} {lindex [zu::device $part pad] $i}]
        }
        lassign [zu::device [lindex $sources 0] pad] - y0 - y1
        zu::rect metal1 [tcl::mathfunc::min {*}$pads] $y0 [tcl::mathfunc::max {*}$pads] $y1
        set outer [lindex $sources end]
        zu::gate_to_stripe $outer $bias [stretch $outer]

        set first [lindex $sources 0]
        lassign [zu::device $first strip] s0 s1
        lengthen [near_x $side $first] $s0 $s1
    }

    source_strap $rail
}

# The cascode columns on the tree's source, up to the strap and onto its
# Metal2 run from x, with a via on each
proc zu::gate::cascode_run {side x strap} {
    set cascode [role cascode $side]
    set net [other_end $cascode [shared $cascode [role source $side]]]
    set xs [columns_of $side $net cascode]
    foreach part [parts cascode $side] {
        lassign [zu::device $part strip] c0 c1
        foreach column_x [list [near_x $side $part] [far_x $side $part]] {
            if {$column_x in $xs} {
                column $column_x [expr {$zu::gate::sign > 0 ? $c0 : $c1}] $strap
            }
        }
    }
    foreach column_x $xs {
        zu::via1 $column_x $strap h
    }
    zu::wire metal2 [list $x $strap [outermost $side $xs] $strap]
}

# A Metal1 strap across the axis joins the tree's source columns, so that no
# Metal2 lies on the pin tracks, nor under the crossing of the outputs, where
# Metal2 would couple Y_T alone to the source. It clears every strip under it
# (the tree's and the switch's, each at least as long as a lone column that
# route_breaks lengthens), and its vias keep M2.b from the vias over the
# strips.
proc zu::gate::source_strap {rail} {
    variable outer_track
    variable links
    set sign $zu::gate::sign
    set levels [list [expr {[strip_via_level] + $sign * (2 * $zu::via_end + $zu::rule::metal2_space)}]]
    foreach name {tree switch} {
        set lone [expr {$name eq "tree" && [branched] ? 0.0 : [lone_length]}]
        foreach part [parts $name F] {
            lassign [zu::device $part strip] s0 s1
            set end [expr {$sign > 0 ? max($s1, $s0 + $lone) : min($s0, $s1 - $lone)}]
            lappend levels [expr {$end + $sign * ($zu::rule::metal1_space + $zu::via1_side)}]
        }
    }
    set strap [zu::template::snap [expr {$sign > 0 ? [tcl::mathfunc::max {*}$levels] : [tcl::mathfunc::min {*}$levels]}]]
    below_rail $rail [expr {$strap + $sign * $zu::via1_side}] "the source strap over the tree and switch strips"

    if {[branched]} {
        set reach [drop_source $strap]
        if {[dict exists $links outer]} {
            set near [tcl::mathfunc::min {*}[lmap x [linked T [dict get $links outer]] {expr {abs($x - $zu::gate::axis)}}]]
            if {$near - $zu::strip_half < $reach + $zu::via_end + $zu::rule::metal1_space - 1e-9} {
                error "the tree's outer link {[dict get $links outer]} crosses the source strap in $zu::cell"
            }
        }
    } else {
        set tree [role tree F]
        set source [other_end $tree [shared $tree [role switch F]]]
        set reach $outer_track
        foreach side {F T} {
            foreach part [parts tree $side] {
                lassign [zu::device $part strip] s0 s1
                foreach x [list [near_x $side $part] [far_x $side $part]] {
                    if {$x in [columns_of $side $source tree]} {
                        column $x [expr {min($s0, $strap)}] [expr {max($s1, $strap)}]
                        set reach [expr {max($reach, abs($x - $zu::gate::axis))}]
                    }
                }
            }
        }
    }
    set left [at -$reach]
    set right [at $reach]
    bar [expr {$left - $zu::via_end}] [expr {$right + $zu::via_end}] $strap
    foreach side {F T} x [list $left $right] {
        zu::via1 $x $strap h
        cascode_run $side $x $strap
    }
}

proc zu::gate::stub {x y0 y1} {
    box metal2 [expr {$x - $zu::via_half}] [expr {min($y0, $y1) - $zu::via_end}] [expr {$x + $zu::via_half}] [expr {max($y0, $y1) + $zu::via_end}]
}

# Every VPC stub of one side (cascode gates, pair sources, diode sources) runs
# to the stripe. Stubs that lie closer than M2.b are joined there by Metal2,
# and a via2 is placed only where it keeps V2.b from the last one.
proc zu::gate::route_vpc {} {
    set stripe [dict get $zu::template::stripes VPC]
    foreach side {F T} {
        set stubs {}

        foreach cascode [parts cascode $side] {
            lassign [zu::device $cascode pad] x0 y0 x1 y1
            set reach [stretch $cascode]
            zu::rect metal1 $x0 [expr {min($y0, $reach)}] $x1 [expr {max($y1, $reach)}]
            set x [zu::device $cascode x]
            set y [expr {($y0 + $y1) / 2.0}]
            zu::via1 $x $y h
            lappend stubs [list $x $y]
        }

        set y [strip_via_level]
        foreach pair [parts pair $side] {
            lassign [zu::device $pair strip] s0 s1
            foreach x [list [near_x $side $pair] [far_x $side $pair]] {
                if {$x ni [columns_of $side VPC pair] || [list $x $y] in $stubs} continue
                zu::via1 $x $y
                lengthen $x $s0 $s1
                lappend stubs [list $x $y]
            }
        }

        # The other row's left half holds the T side's diode.
        set other [across $side]
        lassign [zu::device [lindex [parts diode $other] 0] strip] d0 d1
        set y [expr {($d0 + $d1) / 2.0}]
        set rail [expr {$zu::gate::sign > 0 ? [lindex [dict get $zu::template::rails VSS] 1] + $zu::rule::metal1_wide_space : [lindex [dict get $zu::template::rails VDD] 0] - $zu::rule::metal1_wide_space}]
        foreach x [lindex [diode_columns $other] 0] {
            zu::via1 $x $y h
            zu::island $x $rail [expr {$y + $zu::gate::sign * $zu::via1_side}]
            lappend stubs [list $x $y]
        }

        set apart [expr {2 * $zu::via_half + $zu::rule::metal2_space}]
        set groups {}
        set last ""
        foreach stub [lsort -real -index 0 $stubs] {
            set x [lindex $stub 0]
            if {$last ne "" && $x - $last < $apart} {
                lset groups end [concat [lindex $groups end] [list $stub]]
            } else {
                lappend groups [list $stub]
            }
            set last $x
        }
        foreach group $groups {
            if {[llength $group] == 1} {
                lassign [lindex $group 0] x y
                zu::stub2 $x $y $stripe
                zu::via2 $x $stripe
                continue
            }
            set xs {}
            foreach stub $group {
                lassign $stub x y
                stub $x $y $stripe
                lappend xs $x
            }
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            if {$high > $low} {
                zu::rect metal2 $low [expr {$stripe - $zu::via_end}] $high [expr {$stripe + $zu::via_end}]
            }
            set placed ""
            foreach x [lsort -real -unique $xs] {
                if {$placed eq "" || $x - $placed >= $apart} {
                    zu::via2 $x $stripe
                    set placed $x
                }
            }
        }
    }
}

# The contact columns of devices that share their diffusion, the first
# device's inner column and then each device's outer one
proc zu::gate::chain_columns {devices inner outer} {
    set columns [list [zu::device [lindex $devices 0] $inner]]
    foreach device $devices {
        lappend columns [zu::device $device $outer]
    }
    return $columns
}

# The columns of one side's diode from the axis outward. Its fingers
# alternate source and drain, the innermost column being a source (VPC).
proc zu::gate::diode_columns {side} {
    set columns [chain_columns [parts diode $side] [expr {$side eq "F" ? "left" : "right"}] [expr {$side eq "F" ? "right" : "left"}]]
    set sources {}
    set drains {}
    set i 0
    foreach x $columns {
        if {$i % 2} {
            lappend drains $x
        } else {
            lappend sources $x
        }
        incr i
    }
    return [list $sources $drains]
}

# Metal1 across the breaks between columns of one net, and Metal2 over the
# strips between the pieces of a net that no other step joins
proc zu::gate::route_breaks {} {
    variable bridged
    foreach pair $bridged {
        zu::bridge {*}$pair
    }

    set y [strip_via_level]
    set names [expr {[branched] ? {switch pair cascode source} : {tree switch pair cascode source}}]
    foreach side {F T} {
        set nets {}
        foreach column [columns $side] {
            lassign $column x net name
            if {$name in $names && $net ni [routed_nets $side] && $net ni $nets} {
                lappend nets $net
            }
        }
        foreach net $nets {
            set xs [columns_of $side $net $names]
            set pieces [pieces $side $xs]
            if {[llength $pieces] < 2} continue
            # One via on the outermost column of each piece keeps the link away from the axis.
            set vias [lmap piece $pieces {lindex $piece end}]
            foreach x $vias {
                zu::via1 $x $y h
            }
            zu::wire metal2 [list [tcl::mathfunc::min {*}$vias] $y [tcl::mathfunc::max {*}$vias] $y]
            foreach piece $pieces {
                if {[llength $piece] == 1} {
                    lassign [zu::device [part_at $side $piece] strip] s0 s1
                    lengthen $piece $s0 $s1
                }
            }
        }
    }
}

# Both halves of the source look alike to LVS, so their middle nets are named
# in the layout, on the lengthened column. The tree's nets are named too, so
# that an extraction without LVS (as of a faulty copy) still has the nets of
# the permutation. Each label lies on Metal1 that the step has drawn.
proc zu::gate::name_nets {} {
    foreach side {F T} net {ncasf ncast} {
        set first [lindex [parts source $side] 0]
        lassign [zu::device $first strip] s0 s1
        set y [expr {$zu::gate::sign > 0 ? $s0 + [lone_length] / 2.0 : $s1 - [lone_length] / 2.0}]
        net_label $net [near_x $side $first] [zu::template::snap $y]
    }

    if {[branched]} {
        set named {}
        foreach side {F T} {
            lassign [zu::device [lindex [parts tree $side] 0] strip] s0 s1
            foreach x [tree_columns $side] net [column_nets $side] {
                if {$net ni $named && $net ni {Y_T Y_F}} {
                    net_label $net $x [expr {($s0 + $s1) / 2.0}]
                    lappend named $net
                }
            }
        }
        return
    }
    foreach side {F T} net {nf nt} {
        set part [lindex [parts tree $side] 0]
        lassign [zu::device $part strip] s0 s1
        net_label $net [lindex [columns_of $side $net tree] 0] [expr {($s0 + $s1) / 2.0}]
    }
    set part [lindex [parts tree F] 0]
    lassign [zu::device $part strip] s0 s1
    net_label nsrc [near_x F $part] [expr {($s0 + $s1) / 2.0}]
}

# ROUTE OUTPUTS

# The bare gates of one side (switch, pair and the loads of the opposite
# rail) joined by a poly strap at the pad depth, with its contact between the
# pair's outermost column and the loads
proc zu::gate::strap {side} {
    variable pad_depth
    set pairs [parts pair $side]
    set far [far_x $side [lindex $pairs end]]
    set outward_step [expr {$side eq "F" ? -1 : 1}]
    # An even pair ends on an output column, whose drop the contact's column keeps M1.b from.
    set offset 0.40
    if {$far in [output_columns $side]} {
        set offset [expr {max($offset, 2 * $zu::strip_half + $zu::rule::metal1_space)}]
    }
    set contact [zu::template::snap [expr {$far + $outward_step * $offset}]]
    set y [inward $pad_depth]
    set half [expr {$zu::half_contact + $zu::rule::poly_contact_enclosure}]
    set devices [concat [parts switch $side] $pairs [parts load [across $side]]]
    set xs [list $contact]
    foreach device $devices {
        lappend xs [zu::device $device x]
    }
    box poly [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$y + $half}]
    foreach device $devices {
        set x [zu::device $device x]
        set l [zu::device $device l]
        lassign [zu::device $device diff] - d0 - d1
        set inner [expr {$zu::gate::sign > 0 ? $d0 : $d1}]
        box poly [expr {$x - $l / 2.0}] $inner [expr {$x + $l / 2.0}] $y
    }
    box polycont [expr {$contact - $zu::half_contact}] [expr {$y - $zu::half_contact}] \
        [expr {$contact + $zu::half_contact}] [expr {$y + $zu::half_contact}]
    box metal1 [expr {$contact - $zu::half_contact - $zu::rule::metal1_contact_endcap}] [expr {$y - $zu::half_contact}] \
        [expr {$contact + $zu::half_contact + $zu::rule::metal1_contact_endcap}] [expr {$y + $zu::half_contact}]
    return $contact
}

# The output columns of one side, one for each piece of the switch's and the
# pair's columns on the side's rail, from the axis outward
proc zu::gate::output_columns {side} {
    set switch [role switch $side]
    set net [shared $switch [role pair $side]]
    set xs {}
    foreach piece [pieces $side [columns_of $side $net {switch pair}]] {
        lappend xs [lindex $piece 0]
    }
    return $xs
}

# Y_T and Y_F exchange sides once, at the axis, on two Metal1 levels below
# the gate contacts: the upper one holds Y_F on the left and Y_T on the
# right, the lower one Y_T on the left and Y_F on the right, with the output
# pins on the inner tracks.
proc zu::gate::route_outputs {} {
    variable pad_depth
    variable upper_depth
    variable hop_depth
    variable lower_depth
    variable inner_track
    variable outer_track
    set pad [inward $pad_depth]
    set upper [inward $upper_depth]
    set hop [inward $hop_depth]
    set lower [inward $lower_depth]
    set half [expr {$zu::rule::metal1_width / 2.0}]

    # Output columns down to the upper level
    foreach side {F T} {
        set xs [output_columns $side]
        foreach x $xs {
            lassign [zu::device [part_at $side $x] strip] s0 s1
            column $x [expr {$zu::gate::sign > 0 ? $s1 : $s0}] [expr {$upper - $zu::gate::sign * $half}]
        }
        dict set columns $side $xs
    }

    # Gate straps, each to the lower level on its own side
    set contact_F [strap F]
    set contact_T [strap T]
    set below [expr {$lower - $zu::gate::sign * $half}]
    column $contact_F $pad $below
    column $contact_T $pad $below

    # Upper level: Y_F from its columns across the axis to the jog, Y_T from
    # the crossing's via to its columns
    set jog [at $inner_track]
    set via_x [at $outer_track]
    if {[branched]} {
        upper_runs $columns $jog $via_x $upper
    } else {
        bar [expr {[outermost F [dict get $columns F]] - $zu::strip_half}] [expr {$jog + $half}] $upper
        bar [expr {$via_x - $zu::via_end}] [expr {[outermost T [dict get $columns T]] + $zu::strip_half}] $upper
    }

    # Lower level: Y_T from its contact to the crossing's via on the inner
    # track, Y_F from the jog to its contact. In a branched tree the via lies
    # on the outer track, which leaves both inner tracks to the input bars
    # beyond the lower level.
    set landing [at -$inner_track]
    if {[branched]} {
        set landing [at -$outer_track]
    }
    # Each lower piece ends just past a via on its inner track, so neither
    # rail reaches the axis track.
    set gap_end [at [expr {$zu::via_end - $inner_track}]]
    bar $contact_F $gap_end $lower
    bar [image $gap_end] $contact_T $lower
    box metal1 [expr {$jog - $half}] $lower [expr {$jog + $half}] $upper

    # Crossing: Y_T in Metal2 from the lower level on the inner track, over
    # the jog, up to the upper level on the outer track
    zu::via1 $landing $lower h
    zu::via1 $via_x $upper h
    zu::wire metal2 [list $landing $lower $landing $hop $via_x $hop $via_x $upper]

    # The crossing's upper via lies next to the VPC stripe. A Metal2 stub on
    # Y_F at its image keeps the coupling of both rails to VPC alike. In a
    # branched tree Y_T's own Metal2 lies there.
    if {[branched]} {
        return [list $contact_F $contact_T $gap_end]
    }
    set mirror [image $via_x]
    set length [expr {ceil($zu::rule::metal2_area / (2 * $zu::via_end) / $zu::template::grid) * $zu::template::grid}]
    zu::via1 $mirror $upper h
    box metal2 [expr {$mirror + $zu::via_half}] [expr {$upper - $zu::via_end}] \
        [expr {$mirror + $zu::via_half - $length}] [expr {$upper + $zu::via_end}]

    return [list $contact_F $contact_T $gap_end]
}

# In a branched tree the switches lie far from the axis, and Metal1 runs of
# Y_F and Y_T on the two crossing levels would couple the rails along the
# whole tree. The upper level is therefore Metal1 only within a track of the
# crossing's vias and Metal2 from there out to the output columns.
proc zu::gate::upper_runs {columns jog via_x upper} {
    variable upper_reach
    set half [expr {$zu::rule::metal1_width / 2.0}]
    set left [at -$upper_reach]
    set right [at $upper_reach]
    set outer_F [outermost F [dict get $columns F]]
    set outer_T [outermost T [dict get $columns T]]
    bar [expr {$left - $zu::via_end}] [expr {$jog + $half}] $upper
    bar [expr {$via_x - $zu::via_end}] [expr {$right + $zu::via_end}] $upper
    foreach x [concat [list $left $right] [dict get $columns F] [dict get $columns T]] {
        zu::via1 $x $upper h
    }
    zu::wire metal2 [list $outer_F $upper $left $upper]
    zu::wire metal2 [list $right $upper $outer_T $upper]

    # The crossing's Metal2 lies beside VPC on Y_T alone, and the landing
    # takes the place of a stub on Y_F. Y_F's run is widened toward the lower
    # level instead, by the crossing's area spread over the run, which keeps
    # the coupling of both rails to VPC alike.
    set area [expr {(2 * ($via_x - $zu::gate::axis) + $zu::rule::metal2_width) * $zu::rule::metal2_width}]
    set length [expr {$left - $outer_F}]
    set widening [expr {ceil($area / $length / $zu::template::grid - 1e-6) * $zu::template::grid}]
    set edge [expr {$upper - $zu::gate::sign * $zu::rule::metal2_width / 2.0}]
    box metal2 $outer_F $edge $left [expr {$edge - $zu::gate::sign * $widening}]
}

# Diodes and loads join the lower level with their gates, and a diode's
# drain columns reach up to it as well.
proc zu::gate::route_other_row {lower_ends} {
    variable lower_depth
    set lower [inward $lower_depth]
    set half [expr {$zu::rule::metal1_width / 2.0}]

    foreach side {F T} {
        set reach {}
        lassign [zu::device [lindex [parts diode $side] 0] strip] s0 s1
        foreach x [lindex [diode_columns $side] 1] {
            column $x [expr {$zu::gate::sign > 0 ? $s1 : $s0}] [expr {$lower + $zu::gate::sign * $half}]
            lappend reach $x
        }
        foreach part [parts diode $side] {
            lappend reach [zu::device $part x]
        }
        dict set ends $side [expr {$side eq "F" ? [tcl::mathfunc::max {*}$reach] : [tcl::mathfunc::min {*}$reach]}]
    }

    # Lower level out to the diodes, over the load gates
    lassign $lower_ends contact_F contact_T gap_end
    set left_end [expr {min($contact_F, [dict get $ends T]) - $zu::strip_half}]
    set right_end [expr {max($contact_T, [dict get $ends F]) + $zu::strip_half}]
    bar $left_end $gap_end $lower
    bar [image $gap_end] $right_end $lower
    return [list $left_end $right_end]
}

# PINS

proc zu::gate::pins {lower_ends} {
    variable pad_depth
    variable lower_depth
    variable inner_track
    variable outer_track
    set half [expr {$zu::rule::metal1_width / 2.0}]
    set reach [expr {$inner_track - $zu::via_end}]
    set far [expr {$outer_track + $zu::via_end}]

    # Each input bar runs over every gate pad of its side's tree.
    foreach side {F T} net {A_T A_F} sign {-1 1} {
        if {[branched]} break
        set xs [list [at [expr {$sign * $reach}]] [at [expr {$sign * $far}]]]
        foreach part [parts tree $side] {
            lassign [zu::device $part pad] x0 y0 x1 y1
            lappend xs $x0 $x1
        }
        set inner [lindex $xs 0]
        set outer [expr {$sign < 0 ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
        box metal1 $inner $y0 $outer $y1
        zu::pin $net [expr {min($inner, $outer)}] $y0 [expr {max($inner, $outer)}] $y1
    }

    set lower [inward $lower_depth]
    lassign $lower_ends - - gap_end
    zu::pin Y_T [at -$far] [expr {$lower - $half}] $gap_end [expr {$lower + $half}] output
    zu::pin Y_F [image $gap_end] [expr {$lower - $half}] [at $far] [expr {$lower + $half}] output
}

# BRANCHED TREES

proc zu::gate::branched {} {
    return [expr {[llength [role tree F]] > 1}]
}

# Contact columns of one side's tree from the axis outward, the last one
# shared with the switch
proc zu::gate::tree_columns {side} {
    return [chain_columns [parts tree $side] [expr {$side eq "F" ? "right" : "left"}] [expr {$side eq "F" ? "left" : "right"}]]
}

# The part whose strip holds tree column index of one side
proc zu::gate::column_device {side index} {
    set devices [parts tree $side]
    return [lindex $devices [expr {max(0, $index - 1)}]]
}

# The schematic net of each tree column, in the order of tree_columns. The
# first column is the end of the first device that its fingers and the
# second device do not continue from.
proc zu::gate::column_nets {side} {
    set devices [role tree $side]
    lassign $devices first second
    set net [shared $first $second]
    if {[llength [zu::parts_of $first]] % 2} {
        set net [other_end $first $net]
    }
    set nets [list $net]
    foreach part [parts tree $side] {
        set net [other_end $part $net]
        lappend nets $net
    }
    set switch [role switch $side]
    if {$net ni [list [zu::net $switch drain] [zu::net $switch source]]} {
        error "the $side tree ends on $net, which the switch $switch does not reach"
    }
    return $nets
}

# The x of some tree columns of one side, which must carry one net
proc zu::gate::linked {side indices} {
    set columns [tree_columns $side]
    set nets [column_nets $side]
    set xs {}
    set net ""
    foreach i $indices {
        if {$i < 0 || $i >= [llength $columns]} {
            error "the $side tree has no column $i"
        }
        if {$net ne "" && [lindex $nets $i] ne $net} {
            error "tree columns {$indices} of side $side carry [lindex $nets $i] and $net"
        }
        set net [lindex $nets $i]
        lappend xs [lindex $columns $i]
    }
    return $xs
}

# levels: from the main row inward, "upper" and "lower" for the crossing of
# the outputs, then the input levels, each a list of input nets whose bars
# lie there. A number among them adds that many um before the next level.
proc zu::gate::set_levels {list} {
    variable levels $list
    variable first_level
    variable level_pitch
    variable crossing_pitch
    variable hop_rise
    variable pad_depth
    variable level_depth [dict create]
    if {[lrange $list 0 1] ne {upper lower}} {
        error "the levels of a branched tree begin with upper and lower, got '$list'"
    }
    # The diodes' gate heads lie at the lower level, a poly space beyond the
    # heads of the gate straps. Vias on the tree's strips keep M2.b from the
    # Metal2 of the upper level's vias.
    set depth [expr {max($first_level + $crossing_pitch, $pad_depth + 2 * $zu::head_half + $zu::rule::poly_space)}]
    variable links
    if {[dict exists $links strip] || [dict exists $links source]} {
        set w [narrowest]
        set depth [expr {max($depth, 2 * $zu::via_end + $zu::rule::metal2_space - $w / 2.0 + $crossing_pitch)}]
    }
    dict set level_depth upper [zu::template::snap [expr {$depth - $crossing_pitch}]]
    dict set level_depth lower [zu::template::snap $depth]
    foreach level [lrange $list 2 end] {
        if {[string is double -strict $level]} {
            set depth [expr {$depth + $level}]
            continue
        }
        set depth [expr {$depth + $level_pitch}]
        dict set level_depth $level [zu::template::snap $depth]
    }
    variable upper_depth [dict get $level_depth upper]
    variable lower_depth [dict get $level_depth lower]
    variable hop_depth [zu::template::snap [expr {$lower_depth - $hop_rise}]]
    variable other_depth [expr {$lower_depth + $pad_depth}]
}

# Poly from a bare tree gate inward to y
proc zu::gate::gate_poly {device y} {
    set x [zu::device $device x]
    set l [zu::device $device l]
    lassign [zu::device $device diff] - d0 - d1
    set inner [expr {$zu::gate::sign > 0 ? $d0 : $d1}]
    box poly [expr {$x - $l / 2.0}] $inner [expr {$x + $l / 2.0}] $y
}

# Poly from a bare tree gate inward to y, with a contact there
proc zu::gate::gate_contact {device y} {
    gate_poly $device $y
    poly_contact [zu::device $device x] $y
}

proc zu::gate::poly_contact {x y} {
    set head $zu::head_half
    box poly [expr {$x - $head}] [expr {$y - $head}] [expr {$x + $head}] [expr {$y + $head}]
    box polycont [expr {$x - $zu::half_contact}] [expr {$y - $zu::half_contact}] \
        [expr {$x + $zu::half_contact}] [expr {$y + $zu::half_contact}]
}

# Each input is a bar on its level over its gates' contacts, or a poly run
# (poly_run). A net whose gates lie on one side reaches the inner track
# there, and one with gates on both sides crosses the axis, and every bar
# covers the outer tracks.
proc zu::gate::tree_inputs {} {
    variable levels
    variable level_depth
    variable inner_track
    variable outer_track
    variable upper_reach
    set half [expr {$zu::rule::metal1_width / 2.0}]
    set reach [expr {$inner_track - $zu::via_end}]
    # The crossing's via blocks the outer track beside the lower level, so
    # every bar also covers the next track out.
    set far [expr {$outer_track + $zu::template::m2_pitch + $zu::via_end}]
    # A switch in the tree takes its gate from the upper level, where the
    # other side's rail runs. Its fingers are joined by poly there, with one
    # contact on the innermost, so that the level's Metal1 near the axis
    # reaches it and the other fingers' columns can pass the level.
    set y [inward [dict get $level_depth upper]]
    foreach side {F T} {
        foreach device [role tree $side] {
            if {[zu::net $device gate] ni {Y_T Y_F}} continue
            set xs {}
            foreach part [zu::parts_of $device] {
                gate_poly $part $y
                lappend xs [zu::device $part x]
            }
            set l [zu::size [lindex [zu::parts_of $device] 0] l]
            box poly [expr {[tcl::mathfunc::min {*}$xs] - $l / 2.0}] [expr {$y - $l / 2.0}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $l / 2.0}] [expr {$y + $l / 2.0}]
            set first [lindex [zu::parts_of $device] 0]
            set x [zu::device $first x]
            if {abs($x - $zu::gate::axis) + $zu::strip_half > $upper_reach + $zu::via_end + 1e-9} {
                error "the gate of $device lies beyond the Metal1 of the upper level in $zu::cell"
            }
            gate_contact $first $y
            box metal1 [expr {$x - $zu::strip_half}] [expr {$y - $half}] [expr {$x + $zu::strip_half}] [expr {$y + $half}]
        }
    }

    variable runs
    foreach level [lrange $levels 2 end] {
        if {[string is double -strict $level]} continue
        set y [inward [dict get $level_depth $level]]
        foreach net $level {
            if {$net in $runs} {
                poly_run $net [dict get $level_depth $level]
                continue
            }
            set xs {}
            foreach device [input_gates $net] {
                gate_contact $device $y
                lappend xs [zu::device $device x]
            }
            set low [expr {[tcl::mathfunc::min {*}$xs] - $zu::strip_half}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + $zu::strip_half}]
            if {$high < $zu::gate::axis} {
                set x0 [expr {min($low, [at -$far])}]
                set x1 [at -$reach]
            } elseif {$low > $zu::gate::axis} {
                set x0 [at $reach]
                set x1 [expr {max($high, [at $far])}]
            } else {
                set x0 [expr {min($low, [at -$far])}]
                set x1 [expr {max($high, [at $far])}]
            }
            set x0 [zu::template::snap $x0]
            set x1 [zu::template::snap $x1]
            box metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            zu::pin $net $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        }
    }
}

# The tree parts whose gate is the input net, on both sides
proc zu::gate::input_gates {net} {
    set found {}
    foreach side {F T} {
        foreach device [parts tree $side] {
            if {[zu::net $device gate] eq $net} {
                lappend found $device
            }
        }
    }
    if {![llength $found]} {
        error "no tree gate takes the input $net"
    }
    return $found
}

# The depth of the level of every input net
proc zu::gate::net_depths {} {
    variable levels
    variable level_depth
    set depths [dict create]
    foreach level [lrange $levels 2 end] {
        if {[string is double -strict $level]} continue
        foreach net $level {
            dict set depths $net [dict get $level_depth $level]
        }
    }
    return $depths
}

# The sides of the axis that hold gates of an input net, -1 for F and 1 for T
proc zu::gate::input_sides {net} {
    set signs {}
    foreach device [input_gates $net] {
        lappend signs [expr {[zu::device $device x] < $zu::gate::axis ? -1 : 1}]
    }
    return [lsort -integer -unique $signs]
}

# The poly of a run on each side, as {sign near far}: its distance from the
# axis from the inner edge of its contact's head out to its outermost gate
proc zu::gate::run_spans {net} {
    variable outer_track
    set spans {}
    foreach sign [input_sides $net] {
        set near [expr {$outer_track - $zu::head_half}]
        set far [expr {$outer_track + $zu::head_half}]
        foreach device [input_gates $net] {
            set offset [expr {$sign * ([zu::device $device x] - $zu::gate::axis)}]
            if {$offset < 0} continue
            set half [expr {[zu::size $device l] / 2.0}]
            set near [expr {min($near, $offset - $half)}]
            set far [expr {max($far, $offset + $half)}]
        }
        lappend spans [list $sign $near $far]
    }
    return $spans
}

# The depth of a poly run: its level's, or deeper by as much as it needs to
# keep a poly space from the heads of shallower inputs' gates and runs within
# its span. A deeper input's gate or run contact there is refused, because
# its poly would cross the run.
proc zu::gate::run_depth {net depth} {
    variable runs
    variable outer_track
    set width $zu::rule::gate_length
    set run $depth
    set heads {}
    dict for {other other_depth} [net_depths] {
        if {$other eq $net} continue
        foreach device [input_gates $other] {
            lappend heads [list "the gate of $device" [zu::device $device x] $other_depth]
        }
        if {$other in $runs} {
            foreach sign [input_sides $other] {
                lappend heads [list "the contact of the poly run of $other" [at [expr {$sign * $outer_track}]] $other_depth]
            }
        }
    }
    foreach span [run_spans $net] {
        lassign $span sign near far
        foreach head $heads {
            lassign $head name x other_depth
            set offset [expr {$sign * ($x - $zu::gate::axis)}]
            set reach [expr {$zu::head_half + $zu::rule::poly_space}]
            if {$offset + $reach <= $near + 1e-9 || $offset - $reach >= $far - 1e-9} continue
            if {$other_depth > $depth} {
                error "$name crosses the poly run of $net in $zu::cell"
            }
            set run [expr {max($run, $other_depth + $zu::head_half + $zu::rule::poly_space + $width / 2.0)}]
        }
    }
    return [zu::template::snap $run]
}

# An input named in -runs is Metal1 only over the tracks where a router
# reaches it (the inner track and the next one out, and the axis track where
# it crosses the axis) and runs on to its gates in poly, which couples far
# less than a Metal1 bar to the inputs on the levels beside it.
proc zu::gate::poly_run {net depth} {
    variable inner_track
    variable outer_track
    set half [expr {$zu::rule::metal1_width / 2.0}]
    set width $zu::rule::gate_length
    set signs [input_sides $net]

    # Pin bar
    set reach [expr {$outer_track + $zu::via_end}]
    if {[llength $signs] == 2} {
        set x0 [at -$reach]
    } else {
        set x0 [at [expr {$signs * ($inner_track - $zu::via_end)}]]
    }
    set x1 [at [expr {[lindex $signs end] * $reach}]]
    set y [inward $depth]
    bar $x0 $x1 $y
    zu::pin $net [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]

    # Poly from a contact under the outer track
    set run [run_depth $net $depth]
    set y_run [inward $run]
    foreach span [run_spans $net] {
        lassign $span sign - far
        set x [at [expr {$sign * $outer_track}]]
        poly_contact $x $y
        if {$run > $depth} {
            box poly [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] $y_run
        }
        box poly [at [expr {$sign * ($outer_track - $width / 2.0)}]] [expr {$y_run - $width / 2.0}] \
            [at [expr {$sign * $far}]] [expr {$y_run + $width / 2.0}]
    }
    foreach device [input_gates $net] {
        gate_poly $device [inward [expr {$run + $width / 2.0}]]
    }
}

# The end of a tree strip away from the other row, and the end toward it
proc zu::gate::strip_ends {device} {
    lassign [zu::device $device strip] s0 s1
    if {$zu::gate::sign > 0} {
        return [list $s1 $s0]
    }
    return [list $s0 $s1]
}

# The contact cover of a tree part. The contact columns of a branched tree
# are shortened about their middle as far as the source strap over them and
# its vias need to stay inside the rail's M1.e.
proc zu::gate::tree_cover {part} {
    variable rail
    variable edge
    set w [zu::size $part w]
    set reach [expr {abs([rail_limit $rail] - $edge) - $zu::rule::metal1_space - 2 * $zu::via1_side}]
    for {set cover 100} {$cover >= 50} {incr cover -1} {
        set inset [zu::template::snap [expr {$zu::diff_beyond_contact + ($w - 2 * $zu::diff_beyond_contact) * (100 - $cover) / 200.0}]]
        if {$w - $inset <= $reach + 1e-9} {
            return $cover
        }
    }
    error "tree device $part of width $w leaves no room for the source strap beside $rail in $zu::cell, even at half contact cover"
}

# The y of the tree's outer link, M1.b beyond every tree strip and the vias
# over them
proc zu::gate::outer_level {} {
    set out [expr {[strip_via_level] + $zu::gate::sign * $zu::via1_side}]
    foreach side {F T} {
        foreach part [parts tree $side] {
            set end [lindex [strip_ends $part] 0]
            if {($end - $out) * $zu::gate::sign > 0} {
                set out $end
            }
        }
    }
    return [zu::template::snap [expr {$out + $zu::gate::sign * ($zu::rule::metal1_space + $zu::rule::metal1_width / 2.0)}]]
}

# Metal1 over every tree column that no link lengthens, widened and stretched
# to the inward limit of the strips so that it meets M1.d
proc zu::gate::pad_columns {} {
    variable links
    set long {}
    foreach kind {outer column lower} {
        if {[dict exists $links $kind]} {
            lappend long {*}[dict get $links $kind]
        }
    }
    variable upper_depth
    set inner [inward [expr {$upper_depth - $zu::via1_side - $zu::rule::metal1_space}]]
    set lengths {}
    foreach part [parts tree F] {
        lappend lengths [zu::size $part l]
    }
    set pitch [expr {[tcl::mathfunc::min {*}$lengths] + 2 * $zu::contact_from_gate}]
    set widest [expr {floor(($pitch - $zu::rule::metal1_space) / 2.0 / $zu::template::grid) * $zu::template::grid}]
    foreach side {F T} {
        set i 0
        foreach x [tree_columns $side] {
            lassign [strip_ends [column_device $side $i]] out
            set height [expr {abs($out - $inner)}]
            set half [expr {max($zu::strip_half, ceil($zu::rule::metal1_area / $height / 2.0 / $zu::template::grid) * $zu::template::grid)}]
            # Neighbours a gate apart keep M1.b, so a short column is stretched outward instead.
            if {$half > $widest} {
                set half $widest
                set out [expr {$inner + $zu::gate::sign * ceil($zu::rule::metal1_area / (2 * $half) / $zu::template::grid) * $zu::template::grid}]
            }
            if {$i ni $long} {
                box metal1 [expr {$x - $half}] $inner [expr {$x + $half}] $out
            }
            incr i
        }
    }
}

# The source columns (links "source") join the strap by Metal2 from a via on
# their strips, and "column" links by Metal1 and a via at the strap. Returns
# the distance from the axis of the farthest of them, or of the outer track.
proc zu::gate::drop_source {strap} {
    variable links
    variable outer_track
    set reach $outer_track
    set y [strip_via_level]
    foreach side {F T} {
        if {[dict exists $links source]} {
            foreach x [linked $side [dict get $links source]] {
                zu::via1 $x $y h
                zu::wire metal2 [list $x $y $x $strap]
                set reach [expr {max($reach, abs($x - $zu::gate::axis))}]
            }
        }
        if {[dict exists $links column]} {
            foreach i [dict get $links column] x [linked $side [dict get $links column]] {
                lassign [strip_ends [column_device $side $i]] out
                column $x $out $strap
                zu::via1 $x $strap h
                set reach [expr {max($reach, abs($x - $zu::gate::axis))}]
            }
        }
    }
    return $reach
}

# The innermost tree columns are the outputs of switches: Y_T on the left
# joins the crossing's Metal2 hop, and Y_F on the right its Metal1 jog on
# the inner track.
proc zu::gate::join_outputs {index} {
    variable inner_track
    variable hop_depth
    variable upper_depth
    set half [expr {$zu::rule::metal1_width / 2.0}]
    set x [lindex [linked F $index] 0]
    set y [strip_via_level]
    zu::via1 $x $y h
    zu::wire metal2 [list $x $y $x [inward $hop_depth]]

    set jog [at $inner_track]
    lassign [strip_ends [lindex [parts tree T] 0]] - in
    box metal1 [expr {$jog - $half}] [inward $upper_depth] [expr {$jog + $half}] $in
    set x [lindex [linked T $index] 0]
    # The jog's foot fills the notch beside the column's pad up to the pads'
    # inward limit, and reaches over the strip only as far as M1.a needs.
    set pad_end [inward [expr {$upper_depth - $zu::via1_side - $zu::rule::metal1_space}]]
    set into [expr {max(0.0, $zu::rule::metal1_width - abs($pad_end - $in))}]
    box metal1 [expr {$jog - $half}] [expr {$in + $zu::gate::sign * $into}] [expr {$x + $zu::strip_half}] $pad_end
}

# Lower links: Metal1 from tree columns on the lower level's rail of their
# side (Y_T on the left, Y_F on the right) inward across the upper level,
# where it is Metal2, to the lower level
proc zu::gate::join_lower {indices} {
    variable lower_depth
    variable upper_reach
    set half [expr {$zu::rule::metal1_width / 2.0}]
    set lower [inward $lower_depth]
    foreach side {F T} net {Y_T Y_F} {
        set xs [linked $side $indices]
        if {[lindex [column_nets $side] [lindex $indices 0]] ne $net} {
            error "tree columns {$indices} of side $side do not carry $net, which the lower level holds there"
        }
        foreach i $indices x $xs {
            if {abs($x - $zu::gate::axis) - $zu::strip_half < $upper_reach + $zu::via_end + $zu::rule::metal1_space - 1e-9} {
                error "tree column $i of side $side lies under the Metal1 of the upper level"
            }
            lassign [strip_ends [column_device $side $i]] - in
            column $x $in [expr {$lower + $zu::gate::sign * $half}]
        }
    }
}

# Outer links: Metal1 beyond the strips. Strip links: Metal2 over the strips.
proc zu::gate::route_tree {links rail} {
    dict for {kind indices} $links {
        switch -- $kind {
            source - column {}
            outputs {
                join_outputs {*}$indices
            }
            outer {
                set y [outer_level]
                below_rail $rail [expr {$y + $zu::gate::sign * $zu::rule::metal1_width / 2.0}] "the tree's outer link"
                foreach side {F T} {
                    set xs [linked $side $indices]
                    foreach i $indices x $xs {
                        lassign [strip_ends [column_device $side $i]] out
                        column $x $out $y
                    }
                    bar [expr {[tcl::mathfunc::min {*}$xs] - $zu::strip_half}] [expr {[tcl::mathfunc::max {*}$xs] + $zu::strip_half}] $y
                }
            }
            lower {
                join_lower $indices
            }
            strip {
                foreach side {F T} {
                    set y [strip_via_level]
                    set xs [linked $side $indices]
                    foreach x $xs {
                        zu::via1 $x $y h
                    }
                    zu::wire metal2 [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y]
                }
            }
            default {
                error "unknown tree link '$kind'"
            }
        }
    }
}

# DRAW

# roles: dict of role -> {F device T device} for pair, switch, tree, cascode,
# source, diode and load, each device drawn as its fingers where zu::fingers
# split it. The main row's inward edge is the begin option of its type, and
# the other row's is set here from it. A tree of several devices a side lists
# them from the axis outward and needs -levels, and -links joins its columns
# by index: outer (Metal1 beyond the strips), strip (Metal2 over them), source
# and column (to the source strap by a Metal2 drop or a Metal1 column),
# outputs (the switches at the axis) and lower (Metal1 to the lower level).
# -runs names the inputs that reach their gates in poly beyond their pins.
proc zu::gate::draw {main_type roles_in bias rail_in args} {
    variable roles $roles_in
    variable rail $rail_in
    variable links {}
    variable runs {}
    variable sign
    variable edge
    variable other_depth
    set levels {}
    foreach {key value} $args {
        switch -- $key {
            -levels { set levels $value }
            -links { set links $value }
            -runs { set runs $value }
            default { error "zu::gate::draw: unknown option '$key'" }
        }
    }
    if {[branched]} {
        if {![llength $levels]} {
            error "a tree of more than one device a side needs -levels"
        }
        set_levels $levels
    }
    if {$main_type eq "pmos"} {
        set sign 1
        set edge [dict get $zu::rows p_bottom]
        dict set zu::rows n_top [inward $other_depth]
    } else {
        set sign -1
        set edge [dict get $zu::rows n_top]
        dict set zu::rows p_bottom [inward $other_depth]
    }

    plan
    fit
    place $zu::gate::main
    place_diodes

    route_supplies $rail
    route_source $bias $rail
    route_vpc
    route_breaks
    set ends [route_outputs]
    route_other_row $ends
    pins $ends
    if {[branched]} {
        route_tree $links $rail
        pad_columns
        tree_inputs
    }
    name_nets
}
