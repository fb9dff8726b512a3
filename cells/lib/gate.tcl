namespace eval zu::gate {
    variable axis 0.0
    variable sign 1
    variable edge 0.0
    variable roles {}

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

# The devices of a role, fingers included, from the axis outward
proc zu::gate::parts {name side} {
    set device [role $name $side]
    set found {}
    foreach letter {"" A B C D} {
        if {[dict exists $zu::sizes $device$letter]} {
            lappend found $device$letter
        }
    }
    if {![llength $found]} {
        error "no device $device in the schematic of $zu::cell"
    }
    return $found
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

# A break wherever two neighbours that share a net differ in width. The
# pairs of devices across such breaks are kept for route_breaks.
proc zu::gate::joined {items} {
    variable bridged {}
    set out {}
    set last ""
    foreach item $items {
        if {[string index $item 0] eq "|"} {
            lappend out $item
            set last ""
            continue
        }
        set w [lindex $item 2]
        if {$last ne "" && [lindex $last 2] != $w} {
            lappend out |
            lappend bridged [list [lindex $last 0] [lindex $item 0]]
        }
        lappend out $item
        set last $item
    }
    return $out
}

# Half the span of a planned row from its first to its last contact column
proc zu::gate::span {items} {
    lassign [zu::chain_plan 0 $items] - columns
    return [list [lindex $columns 0] [lindex $columns end]]
}

# PLACE DEVICES

proc zu::gate::plan {} {
    variable main
    set rows {}
    set head [expr {[branched] ? "bare" : "near"}]
    foreach side {F T} load {T F} {
        set items {}
        foreach device [role tree $side] {
            lappend items [zu::item $device $head]
        }
        lappend items [zu::item [role switch $side] bare] [zu::item [role pair $side] bare] |
        foreach part [parts load $load] {
            lappend items [zu::item $part bare]
        }
        lappend items | [zu::item [role cascode $side] near] [zu::item [role source $side] near]
        lappend rows $items
    }
    # The innermost columns of a branched tree carry different nets, and the
    # break between them is widened until every via on a tree strip keeps
    # M2.b from the crossing's vias on the outer tracks.
    if {[branched]} {
        lset rows 1 [linsert [lindex $rows 1] 0 [axis_break [lindex $rows 1]]]
    }
    set main [joined [row {*}$rows]]
}

proc zu::gate::axis_break {items} {
    variable links
    variable outer_track
    set clear [expr {$outer_track + 2 * $zu::via_half + $zu::rule::metal2_space}]
    lassign [zu::chain_plan 0 [joined $items]] gates columns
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

# Each diode sits in the other row under its side of the gate, with its
# outermost VPC column under the pair's VPC column, so that one stub serves
# both.
proc zu::gate::place_diodes {} {
    foreach side {F T} across {T F} {
        set pair [role pair $side]
        set x [expr {$side eq "F" ? [zu::device $pair left] : [zu::device $pair right]}]
        set parts [parts diode $across]
        set count [llength $parts]
        set outermost [expr {$count % 2 ? $count : $count - 1}]
        set items {}
        foreach part $parts {
            lappend items [zu::item $part near]
        }
        if {$side eq "F"} {
            set items [lreverse $items]
            set index [expr {$count - $outermost}]
        } else {
            set index $outermost
        }
        zu::chain [zu::column_start $x $index [zu::size [lindex $parts 0] l]] $items
    }
}

# ROUTE SUPPLIES

proc zu::gate::rail_reach {rail} {
    lassign [dict get $zu::template::rails $rail] y0 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# Source and load columns to the main row's rail
proc zu::gate::route_supplies {rail} {
    set y [rail_reach $rail]
    foreach side {F T} {
        set device [role source $side]
        lassign [zu::device $device strip] s0 s1
        set x [expr {$side eq "F" ? [zu::device $device left] : [zu::device $device right]}]
        column $x $s0 $y
    }

    foreach side {F T} {
        foreach part [parts load $side] {
            lassign [zu::device $part strip] s0 s1
            foreach x [list [zu::device $part left] [zu::device $part right]] {
                column $x $s0 $y
                column $x $s1 $y
            }
        }
    }
}

# A lone contact column lengthened outward to meet M1.d
proc zu::gate::lengthen {x s0 s1} {
    set length [zu::template::snap [expr {$zu::rule::metal1_area / (2 * $zu::strip_half) + $zu::template::grid}]]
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

# Source gates to the bias stripe, cascode gates to VPC, and the tree's
# source joined to both source halves outside the pin tracks
proc zu::gate::route_source {bias} {
    variable outer_track
    foreach side {F T} {
        zu::gate_to_stripe [role source $side] $bias [stretch [role source $side]]

        set source [role source $side]
        set x [expr {$side eq "F" ? [zu::device $source right] : [zu::device $source left]}]
        lassign [zu::device $source strip] s0 s1
        lengthen $x $s0 $s1
        # Both halves of the source look alike to LVS, so their middle nets are named here.
        net_label [expr {$side eq "F" ? "ncasf" : "ncast"}] $x [expr {($s0 + $s1) / 2.0}]
    }

    # The strap clears the switch columns beside the outer tracks, and a tree's
    # outer link.
    lassign [zu::device [role switch F] strip] w0 w1
    set top [expr {$zu::gate::sign > 0 ? $w1 : $w0}]
    set strap [zu::template::snap [expr {$top + $zu::gate::sign * ($zu::rule::metal1_space + $zu::via1_side)}]]
    if {[branched] && [dict exists $zu::gate::links outer]} {
        set beyond [zu::template::snap [expr {[outer_level] + $zu::gate::sign * ($zu::rule::metal1_width / 2.0 \
            + $zu::rule::metal1_space + $zu::via1_side)}]]
        if {($beyond - $strap) * $zu::gate::sign > 0} {
            set strap $beyond
        }
    }
    if {[branched]} {
        set reach [drop_source $strap]
    } else {
        set tree [role tree F]
        lassign [zu::device $tree strip] s0 s1
        column [zu::device $tree right] [expr {min($s0, $strap)}] [expr {max($s1, $strap)}]
        set reach $outer_track
    }
    set left [at -$reach]
    set right [at $reach]
    bar [expr {$left - $zu::via_end}] [expr {$right + $zu::via_end}] $strap
    foreach side {F T} x [list $left $right] {
        set cascode [role cascode $side]
        set column_x [expr {$side eq "F" ? [zu::device $cascode right] : [zu::device $cascode left]}]
        lassign [zu::device $cascode strip] c0 c1
        column $column_x $c0 $strap
        zu::via1 $x $strap h
        zu::via1 $column_x $strap h
        zu::wire metal2 [list $x $strap $column_x $strap]
    }
}

proc zu::gate::stub {x y0 y1} {
    box metal2 [expr {$x - $zu::via_half}] [expr {min($y0, $y1) - $zu::via_end}] [expr {$x + $zu::via_half}] [expr {max($y0, $y1) + $zu::via_end}]
}

# Every VPC stub of one side (cascode gate, pair source, diode sources) runs
# to the stripe. Stubs that lie closer than M2.b are joined there by Metal2,
# and a via2 is placed only where it keeps V2.b from the last one.
proc zu::gate::route_vpc {} {
    set stripe [dict get $zu::template::stripes VPC]
    foreach side {F T} {
        set stubs {}

        set cascode [role cascode $side]
        lassign [zu::device $cascode pad] x0 y0 x1 y1
        set reach [stretch $cascode]
        zu::rect metal1 $x0 [expr {min($y0, $reach)}] $x1 [expr {max($y1, $reach)}]
        set x [zu::device $cascode x]
        set y [expr {($y0 + $y1) / 2.0}]
        zu::via1 $x $y h
        lappend stubs [list $x $y]

        set device [role pair $side]
        set x [expr {$side eq "F" ? [zu::device $device left] : [zu::device $device right]}]
        lassign [zu::device $device strip] s0 s1
        set y [expr {($s0 + $s1) / 2.0}]
        zu::via1 $x $y
        lengthen $x $s0 $s1
        lappend stubs [list $x $y]

        # The other row's left half holds the T side's diode.
        set across [expr {$side eq "F" ? "T" : "F"}]
        lassign [zu::device [lindex [parts diode $across] 0] strip] d0 d1
        set y [expr {($d0 + $d1) / 2.0}]
        set rail [expr {$zu::gate::sign > 0 ? [lindex [dict get $zu::template::rails VSS] 1] + $zu::rule::metal1_wide_space : [lindex [dict get $zu::template::rails VDD] 0] - $zu::rule::metal1_wide_space}]
        foreach x [lindex [diode_columns $across] 0] {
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
# alternate drain and source, the innermost column being a drain (Y).
proc zu::gate::diode_columns {side} {
    set columns [chain_columns [parts diode $side] [expr {$side eq "F" ? "left" : "right"}] [expr {$side eq "F" ? "right" : "left"}]]
    set sources {}
    set drains {}
    set i 0
    foreach x $columns {
        if {$i % 2} {
            lappend sources $x
        } else {
            lappend drains $x
        }
        incr i
    }
    return [list $sources $drains]
}

# Metal1 across the breaks that only a difference of width made
proc zu::gate::route_breaks {} {
    variable bridged
    foreach pair $bridged {
        zu::bridge {*}$pair
    }

    # The tree's nets are named in the layout too, so that an extraction
    # without LVS (as of a faulty copy) still has the nets of the permutation.
    if {[branched]} {
        set named {}
        foreach side {F T} {
            lassign [zu::device [lindex [role tree $side] 0] strip] s0 s1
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
        set tree [role tree $side]
        set x [expr {$side eq "F" ? [zu::device $tree left] : [zu::device $tree right]}]
        lassign [zu::device $tree strip] s0 s1
        net_label $net $x [expr {($s0 + $s1) / 2.0}]
    }
    set tree [role tree F]
    lassign [zu::device $tree strip] s0 s1
    net_label nsrc [zu::device $tree right] [expr {($s0 + $s1) / 2.0}]
}

# ROUTE OUTPUTS

# The bare gates of one side (switch, pair and the loads of the opposite
# rail) joined by a poly strap at the pad depth, with its contact between the
# pair's VPC column and the loads
proc zu::gate::strap {side} {
    variable pad_depth
    set switch [role switch $side]
    set pair [role pair $side]
    set far_x [expr {$side eq "F" ? [zu::device $pair left] : [zu::device $pair right]}]
    set outward_step [expr {$side eq "F" ? -1 : 1}]
    set contact [zu::template::snap [expr {$far_x + $outward_step * 0.40}]]
    set y [inward $pad_depth]
    set half [expr {$zu::half_contact + $zu::rule::poly_contact_enclosure}]
    set devices [concat [list $switch $pair] [parts load [expr {$side eq "F" ? "T" : "F"}]]]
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
        set switch [role switch $side]
        set x [expr {$side eq "F" ? [zu::device $switch left] : [zu::device $switch right]}]
        lassign [zu::device $switch strip] s0 s1
        column $x [expr {$zu::gate::sign > 0 ? $s1 : $s0}] [expr {$upper - $zu::gate::sign * $half}]
        dict set columns $side $x
    }

    # Gate straps, each to the lower level on its own side
    set contact_F [strap F]
    set contact_T [strap T]
    set below [expr {$lower - $zu::gate::sign * $half}]
    column $contact_F $pad $below
    column $contact_T $pad $below

    # Upper level: Y_F from its column across the axis to the jog, Y_T from
    # the crossing's via to its column
    set jog [at $inner_track]
    set via_x [at $outer_track]
    if {[branched]} {
        upper_runs $columns $jog $via_x $upper
    } else {
        bar [expr {[dict get $columns F] - $zu::strip_half}] [expr {$jog + $half}] $upper
        bar [expr {$via_x - $zu::via_end}] [expr {[dict get $columns T] + $zu::strip_half}] $upper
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
# crossing's vias and Metal2 from there out to the switch columns.
proc zu::gate::upper_runs {columns jog via_x upper} {
    set half [expr {$zu::rule::metal1_width / 2.0}]
    set reach [zu::template::snap [expr {$via_x - $zu::gate::axis + $zu::template::m2_pitch}]]
    set left [at -$reach]
    set right [at $reach]
    bar [expr {$left - $zu::via_end}] [expr {$jog + $half}] $upper
    bar [expr {$via_x - $zu::via_end}] [expr {$right + $zu::via_end}] $upper
    foreach x [list $left $right [dict get $columns F] [dict get $columns T]] {
        zu::via1 $x $upper h
    }
    zu::wire metal2 [list [dict get $columns F] $upper $left $upper]
    zu::wire metal2 [list $right $upper [dict get $columns T] $upper]

    # The crossing's Metal2 lies beside VPC on Y_T alone, and the landing
    # takes the place of a stub on Y_F. Y_F's run is widened toward the lower
    # level instead, by the crossing's area spread over the run, which keeps
    # the coupling of both rails to VPC alike.
    set area [expr {(2 * ($via_x - $zu::gate::axis) + $zu::rule::metal2_width) * $zu::rule::metal2_width}]
    set length [expr {$left - [dict get $columns F]}]
    set widening [expr {ceil($area / $length / $zu::template::grid - 1e-6) * $zu::template::grid}]
    set edge [expr {$upper - $zu::gate::sign * $zu::rule::metal2_width / 2.0}]
    box metal2 [dict get $columns F] $edge $left [expr {$edge - $zu::gate::sign * $widening}]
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

    foreach side {F T} net {A_T A_F} sign {-1 1} {
        if {[branched]} break
        lassign [zu::device [role tree $side] pad] x0 y0 x1 y1
        set inner [at [expr {$sign * $reach}]]
        set outer [at [expr {$sign * $far}]]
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
    return [chain_columns [role tree $side] [expr {$side eq "F" ? "right" : "left"}] [expr {$side eq "F" ? "left" : "right"}]]
}

# The device whose strip holds tree column index of one side
proc zu::gate::column_device {side index} {
    set devices [role tree $side]
    return [lindex $devices [expr {max(0, $index - 1)}]]
}

proc zu::gate::other_end {device net} {
    set drain [zu::net $device drain]
    set source [zu::net $device source]
    if {$net eq $drain} {
        return $source
    }
    if {$net eq $source} {
        return $drain
    }
    error "device $device of the tree does not reach $net"
}

# The schematic net of each tree column, in the order of tree_columns
proc zu::gate::column_nets {side} {
    set devices [role tree $side]
    lassign $devices first second
    set shared {}
    foreach net [list [zu::net $first drain] [zu::net $first source]] {
        if {$net in [list [zu::net $second drain] [zu::net $second source]]} {
            set shared $net
        }
    }
    if {$shared eq ""} {
        error "tree devices $first and $second share no net"
    }
    set net [other_end $first $shared]
    set nets [list $net]
    foreach device $devices {
        set net [other_end $device $net]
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
        set w [zu::size [lindex [role tree F] 0] w]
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

# Poly from a bare tree gate inward to y, with a contact there
proc zu::gate::gate_contact {device y} {
    set x [zu::device $device x]
    set l [zu::device $device l]
    lassign [zu::device $device diff] - d0 - d1
    set inner [expr {$zu::gate::sign > 0 ? $d0 : $d1}]
    set head $zu::head_half
    box poly [expr {$x - $l / 2.0}] $inner [expr {$x + $l / 2.0}] $y
    box poly [expr {$x - $head}] [expr {$y - $head}] [expr {$x + $head}] [expr {$y + $head}]
    box polycont [expr {$x - $zu::half_contact}] [expr {$y - $zu::half_contact}] \
        [expr {$x + $zu::half_contact}] [expr {$y + $zu::half_contact}]
}

# Each input is a bar on its level over its gates' contacts. A net whose gates
# lie on one side reaches the inner track there, and one with gates on both
# sides crosses the axis, and every bar covers the outer tracks.
proc zu::gate::tree_inputs {} {
    variable levels
    variable level_depth
    variable inner_track
    variable outer_track
    set half [expr {$zu::rule::metal1_width / 2.0}]
    set reach [expr {$inner_track - $zu::via_end}]
    # The crossing's via blocks the outer track beside the lower level, so
    # every bar also covers the next track out.
    set far [expr {$outer_track + $zu::template::m2_pitch + $zu::via_end}]
    # A switch in the tree takes its gate from the upper level, where the
    # other side's rail runs.
    set y [inward [dict get $level_depth upper]]
    foreach side {F T} {
        foreach device [role tree $side] {
            if {[zu::net $device gate] in {Y_T Y_F}} {
                gate_contact $device $y
                set x [zu::device $device x]
                box metal1 [expr {$x - $zu::strip_half}] [expr {$y - $half}] [expr {$x + $zu::strip_half}] [expr {$y + $half}]
            }
        }
    }

    foreach level [lrange $levels 2 end] {
        if {[string is double -strict $level]} continue
        set y [inward [dict get $level_depth $level]]
        foreach net $level {
            set xs {}
            foreach side {F T} {
                foreach device [role tree $side] {
                    if {[zu::net $device gate] eq $net} {
                        gate_contact $device $y
                        lappend xs [zu::device $device x]
                    }
                }
            }
            if {![llength $xs]} {
                error "no tree gate takes the input $net"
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

# The end of a tree strip away from the other row, and the end toward it
proc zu::gate::strip_ends {device} {
    lassign [zu::device $device strip] s0 s1
    if {$zu::gate::sign > 0} {
        return [list $s1 $s0]
    }
    return [list $s0 $s1]
}

# The y of a via in the middle of a tree strip
proc zu::gate::strip_via_level {} {
    lassign [zu::device [lindex [role tree F] 0] strip] s0 s1
    return [zu::template::snap [expr {($s0 + $s1) / 2.0}]]
}

# The y of the tree's outer link, M1.b beyond the strips and their vias
proc zu::gate::outer_level {} {
    lassign [strip_ends [lindex [role tree F] 0]] out
    set via [expr {[strip_via_level] + $zu::gate::sign * $zu::via1_side}]
    if {($via - $out) * $zu::gate::sign > 0} {
        set out $via
    }
    return [zu::template::snap [expr {$out + $zu::gate::sign * ($zu::rule::metal1_space + $zu::rule::metal1_width / 2.0)}]]
}

# Metal1 over every tree column that no link lengthens, widened and stretched
# to the inward limit of the strips so that it meets M1.d
proc zu::gate::pad_columns {} {
    variable links
    set long {}
    foreach kind {outer column} {
        if {[dict exists $links $kind]} {
            lappend long {*}[dict get $links $kind]
        }
    }
    variable upper_depth
    set inner [inward [expr {$upper_depth - $zu::via1_side - $zu::rule::metal1_space}]]
    set pitch [expr {[zu::size [lindex [role tree F] 1] l] + 2 * $zu::contact_from_gate}]
    set widest [expr {floor(($pitch - $zu::rule::metal1_space) / 2.0 / $zu::template::grid) * $zu::template::grid}]
    foreach side {F T} {
        set i 0
        foreach x [tree_columns $side] {
            lassign [strip_ends [column_device $side $i]] out
            set height [expr {abs($out - $inner)}]
            set half [expr {ceil($zu::rule::metal1_area / $height / 2.0 / $zu::template::grid) * $zu::template::grid}]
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
# their strips. Returns the distance from the axis of the strap's vias.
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
    lassign [strip_ends [lindex [role tree T] 0]] - in
    box metal1 [expr {$jog - $half}] [inward $upper_depth] [expr {$jog + $half}] $in
    set x [lindex [linked T $index] 0]
    box metal1 [expr {$jog - $half}] [expr {$in - $zu::gate::sign * $zu::strip_half}] $x $in
}

# Outer links: Metal1 beyond the strips. Strip links: Metal2 over the strips.
proc zu::gate::route_tree {links} {
    dict for {kind indices} $links {
        switch -- $kind {
            source - column {}
            outputs {
                join_outputs {*}$indices
            }
            outer {
                foreach side {F T} {
                    set y [outer_level]
                    set xs [linked $side $indices]
                    foreach i $indices x $xs {
                        lassign [strip_ends [column_device $side $i]] out
                        column $x $out $y
                    }
                    bar [expr {[tcl::mathfunc::min {*}$xs] - $zu::strip_half}] [expr {[tcl::mathfunc::max {*}$xs] + $zu::strip_half}] $y
                }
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
# source, diode and load. The main row's inward edge is the begin option of
# its type, and the other row's is set here from it. A tree of several
# devices a side lists them from the axis outward and needs -levels, and
# -links joins its columns by index: outer (Metal1 beyond the strips), strip
# (Metal2 over them), source and column (to the source strap by a Metal2
# drop or a Metal1 column) and outputs (the switches at the axis).
proc zu::gate::draw {main_type roles_in bias rail args} {
    variable roles $roles_in
    variable links {}
    variable sign
    variable edge
    variable other_depth
    set levels {}
    foreach {key value} $args {
        switch -- $key {
            -levels { set levels $value }
            -links { set links $value }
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
    route_source $bias
    route_vpc
    route_breaks
    set ends [route_outputs]
    route_other_row $ends
    pins $ends
    if {[branched]} {
        route_tree $links
        pad_columns
        tree_inputs
    }
}
