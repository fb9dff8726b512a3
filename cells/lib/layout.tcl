source [file join [file dirname [info script]] rules.tcl]
source [file join [file dirname [info script]] template.tcl]
source [file join [file dirname [info script]] cdl.tcl]

namespace eval zu {
    variable library [file dirname [file normalize [info script]]]
    variable cell ""
    variable width 0
    variable rows {}
    variable devices {}
    variable pins {}
    variable sizes {}
    variable nets {}
    variable parents {}
    variable lef_class CORE
    variable counter 0

    # DEVICE LIMITS
    # The rows hold these widths with the gate heads of both sides, and the
    # circuit note allows no longer gate.
    variable widest_nmos 0.80
    variable widest_pmos 1.05
    variable longest_gate 0.50

    # Geometry of sg13g2::sg13_lv_*mos with nf 1, from the rules it draws by
    variable half_contact [expr {$rule::contact_size / 2.0}]
    variable diff_beyond_contact $rule::activ_contact_enclosure
    variable contact_from_gate [expr {$rule::contact_to_gate + $half_contact}]
    variable diff_end [expr {$contact_from_gate + $half_contact + $diff_beyond_contact}]
    variable poly_end $rule::gate_extension
    variable pad_near $rule::poly_contact_to_activ
    variable pad_far [expr {$pad_near + $rule::contact_size}]
    variable head_far [expr {$pad_far + $rule::poly_contact_enclosure}]
    variable head_half [expr {$half_contact + $rule::poly_contact_enclosure}]
    variable pad_inset [expr {$rule::poly_contact_enclosure - $rule::metal1_contact_endcap}]
    variable strip_half [expr {$half_contact + $rule::metal1_contact_endcap}]

    # Magic's via tile holds one cut and the Metal2 enclosure on every side.
    variable via_half [expr {$rule::via_size / 2.0 + $rule::metal2_via_enclosure}]
    variable via1_side [expr {$rule::via_size / 2.0 + $rule::metal1_via_enclosure}]
    variable via_end [expr {$rule::via_size / 2.0 + $rule::metal1_via_endcap}]

    # Diffusion keeps over half of Act.b from the cell edge, so abutted cells meet it.
    variable edge_margin 0.12

    # Bounding boxes from the generator may differ from ours by half a grid step.
    variable bbox_tolerance 0.003
}

# ARGUMENT CHECKS

proc zu::need_number {what value {min ""}} {
    if {![string is double -strict $value]} {
        error "$what must be a number, got '$value'"
    }
    if {![zu::template::on_grid $value]} {
        error "$what $value is off the 0.005 um grid"
    }
    if {$min ne "" && $value < $min} {
        error "$what $value is below $min"
    }
}

proc zu::device_spec {name type w l} {
    if {![regexp {^[A-Z][A-Z0-9]*$} $name]} {
        error "device name '$name' must be capitals and digits"
    }
    switch -- $type {
        nmos - pmos {}
        default { error "device $name: type must be nmos or pmos, got '$type'" }
    }
    need_number "device $name width" $w $zu::rule::activ_width
    need_number "device $name length" $l $zu::rule::gate_length
    if {$l > $zu::longest_gate + 1e-9} {
        error "device $name length $l exceeds the $zu::longest_gate um limit"
    }
    if {$type eq "nmos" && $w > $zu::widest_nmos + 1e-9} {
        error "device $name width $w exceeds the $zu::widest_nmos um nMOS row"
    }
    if {$type eq "pmos" && $w > $zu::widest_pmos + 1e-9} {
        error "device $name width $w exceeds the $zu::widest_pmos um pMOS row"
    }
}

proc zu::cover_spec {name cover} {
    if {![string is integer -strict $cover] || $cover < 50 || $cover > 100} {
        error "device $name: contact cover must be a whole percent from 50 to 100, got '$cover'"
    }
}

# PAINT

proc zu::um {value} {
    return [format %.3fum $value]
}

proc zu::area {x0 y0 x1 y1} {
    magic::box [um $x0] [um $y0] [um $x1] [um $y1]
}

proc zu::rect {layer x0 y0 x1 y1} {
    foreach v [list $x0 $y0 $x1 $y1] {
        if {![zu::template::on_grid $v]} {
            error "$layer rect {$x0 $y0 $x1 $y1} is off the 0.005 um grid"
        }
    }
    zu::area $x0 $y0 $x1 $y1
    magic::paint $layer
}

# A wire of the layer's minimum width along a Manhattan path
proc zu::wire {layer points {width ""}} {
    if {$width eq ""} {
        set width [set zu::rule::${layer}_width]
    }
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "$layer wire segment {$x0 $y0} to {$x1 $y1} is not Manhattan"
        }
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# Via1 with its Metal2 endcaps at the top and bottom. Metal1 takes its endcaps
# at the top and bottom too (v), or at the sides (h) on a gate pad.
proc zu::via1 {x y {metal1 v}} {
    variable via_half
    variable via1_side
    variable via_end
    switch -- $metal1 {
        v { set reach [list $via1_side $via_end] }
        h { set reach [list $via_end $via1_side] }
        default { error "via1 Metal1 enclosure must be v or h, got '$metal1'" }
    }
    lassign $reach dx dy
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $via_half}] [expr {$y - $via_end}] [expr {$x + $via_half}] [expr {$y + $via_end}]
    rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

proc zu::via2 {x y} {
    variable via_half
    variable via_end
    rect metal2 [expr {$x - $via_half}] [expr {$y - $via_end}] [expr {$x + $via_half}] [expr {$y + $via_end}]
    rect metal3 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
    rect via2 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# A Metal2 wire with via endcaps, lengthened at both ends where it is under M2.d.
proc zu::stub2 {x y0 y1} {
    variable via_half
    variable via_end
    set least [zu::template::snap [expr {$zu::rule::metal2_area / $zu::rule::metal2_width}]]
    set low [expr {min($y0, $y1) - $via_end}]
    set high [expr {max($y0, $y1) + $via_end}]
    set short [expr {$least - ($high - $low)}]
    if {$short > 0} {
        set half_step [expr {$zu::template::grid / 2.0}]
        set low [zu::template::snap [expr {$low - $short / 2.0 - $half_step}]]
        set high [zu::template::snap [expr {$high + $short / 2.0 + $half_step}]]
    }
    rect metal2 [expr {$x - $via_half}] $low [expr {$x + $via_half}] $high
}

# CELL

proc zu::begin {name args} {
    variable cell $name
    variable width 0
    variable rows [dict create n_top 1.14 p_bottom 2.06]
    variable lef_class CORE
    variable devices [dict create]
    variable pins [dict create]
    variable sizes [dict create]
    variable nets [dict create]
    variable parents [dict create]
    variable counter 0
    foreach {key value} $args {
        switch -- $key {
            -n_top { dict set rows n_top $value }
            -p_bottom { dict set rows p_bottom $value }
            -class { set lef_class $value }
            default { error "zu::begin: unknown option '$key'" }
        }
    }
    need_number "n_top" [dict get $rows n_top]
    need_number "p_bottom" [dict get $rows p_bottom]
    magic::cellname create ${name}_work
    magic::load ${name}_work
    magic::edit
}

# Sets the cell width to the fewest sites that hold x_right plus the end margin.
proc zu::fit {x_right {margin ""}} {
    variable width
    variable edge_margin
    if {$margin eq ""} {
        set margin $edge_margin
    }
    set site $zu::template::site
    set sites [expr {int(ceil(($x_right + $margin) / $site - 1e-9))}]
    set width [zu::template::width_of $sites]
    return $width
}

# Places one transistor with its gate centred at x and returns its geometry.
# Each row keeps the diffusion edge nearest the cell centre fixed, so gate heads
# line up. A head that is near puts the gate contact toward the cell centre.
proc zu::mos {name type w l x {head near} {cover 100}} {
    variable rows
    variable devices
    variable counter
    variable diff_end
    variable contact_from_gate
    variable poly_end
    variable head_far
    variable pad_near
    variable pad_far
    variable strip_half
    variable diff_beyond_contact
    variable head_half
    variable pad_inset
    variable bbox_tolerance
    device_spec $name $type $w $l
    need_number "device $name gate x" $x
    cover_spec $name $cover
    if {[dict exists $devices $name]} {
        error "device $name placed twice"
    }

    set half [expr {$l / 2.0}]
    set xl [expr {$x - $half - $diff_end}]
    set xr [expr {$x + $half + $diff_end}]
    if {$type eq "pmos"} {
        set y0 [dict get $rows p_bottom]
        set y1 [expr {$y0 + $w}]
        set inward bottom
    } else {
        set y1 [dict get $rows n_top]
        set y0 [expr {$y1 - $w}]
        set inward top
    }
    switch -- $head {
        near { set side $inward }
        far { set side [expr {$inward eq "top" ? "bottom" : "top"}] }
        bare { set side none }
        default { error "device $name: head must be near, far or bare, got '$head'" }
    }
    if {$side eq "none"} {
        set box_y0 [expr {$y0 - $poly_end}]
        set box_y1 [expr {$y1 + $poly_end}]
        set pad {}
        set options {topc 0 botc 0}
    } elseif {$side eq "top"} {
        set box_y0 [expr {$y0 - $poly_end}]
        set box_y1 [expr {$y1 + $head_far}]
        set pad [list [expr {$y1 + $pad_near}] [expr {$y1 + $pad_far}]]
        set options {topc 1 botc 0}
    } else {
        set box_y0 [expr {$y0 - $head_far}]
        set box_y1 [expr {$y1 + $poly_end}]
        set pad [list [expr {$y0 - $pad_far}] [expr {$y0 - $pad_near}]]
        set options {topc 0 botc 1}
    }

    incr counter
    set instance "d$counter"
    set want [list $xl $box_y0 $xr $box_y1]
    if {$type eq "pmos"} {
        # The pMOS generator draws its own NWell around the diffusion.
        set well $zu::rule::nwell_pactiv_enclosure
        set want [list [expr {$xl - $well}] [expr {min($box_y0, $y0 - $well)}] \
            [expr {$xr + $well}] [expr {max($box_y1, $y1 + $well)}]]
    }
    lassign $want bx by
    zu::area $bx $by $bx $by
    magic::gencell sg13g2::sg13_lv_$type $instance w $w l $l nf 1 {*}$options \
        viasrc 0 viadrn 0 viagate 0 doports 0 guard 0 diffcov $cover
    magic::select cell $instance
    set got [magic::box values]
    foreach g $got v $want {
        if {abs($g - $v) > $bbox_tolerance} {
            error "device $name: generator drew bbox {$got}, expected {$want}"
        }
    }
    magic::select clear

    set pad_half [expr {max($half, $head_half) - $pad_inset}]
    # The generator shortens the contact column about its centre by the cover.
    set inset [zu::template::snap [expr {$diff_beyond_contact + ($w - 2 * $diff_beyond_contact) * (100 - $cover) / 200.0}]]
    set geometry [dict create type $type w $w l $l x $x \
        diff [list $xl $y0 $xr $y1] \
        left [expr {$x - $half - $contact_from_gate}] \
        right [expr {$x + $half + $contact_from_gate}] \
        strip [list [expr {$y0 + $inset}] [expr {$y1 - $inset}]] \
        pad [expr {$pad eq "" ? {} : [list [expr {$x - $pad_half}] [lindex $pad 0] [expr {$x + $pad_half}] [lindex $pad 1]]}]]
    dict set devices $name $geometry
    return $geometry
}

# Plans a row of devices from left to right, starting with the diffusion edge
# at x0. Neighbours share the contact column between them, and a "|" between
# two devices breaks the diffusion by Act.b ("|0.1" by 0.1 um more).
# Returns a dict device -> gate x, and the contact columns in order.
proc zu::chain_plan {x0 items} {
    variable diff_end
    variable contact_from_gate
    set gates [dict create]
    set columns {}
    set edge $x0
    set previous ""
    set gap ""
    foreach item $items {
        if {[string index $item 0] eq "|"} {
            set extra [string range $item 1 end]
            if {$extra eq ""} { set extra 0 }
            need_number "break" $extra 0
            set gap [expr {$zu::rule::activ_space + $extra}]
            continue
        }
        lassign $item name type w l head cover
        if {$previous ne "" && $gap eq "" && ($w != $last_w || $type ne $last_type)} {
            error "devices $last_name and $name share a diffusion but differ in width or type"
        }
        set last_name $name
        set last_w $w
        set last_type $type
        set half [expr {$l / 2.0}]
        if {$previous eq ""} {
            set gate [expr {$edge + $half + $diff_end}]
        } elseif {$gap ne ""} {
            set gate [expr {$edge + $gap + $half + $diff_end}]
        } else {
            set gate [expr {$previous + $half + $contact_from_gate}]
        }
        set gate [zu::template::snap $gate]
        dict set gates $name $gate
        if {$previous eq "" || $gap ne ""} {
            lappend columns [expr {$gate - $half - $contact_from_gate}]
        }
        set previous [expr {$gate + $half + $contact_from_gate}]
        lappend columns $previous
        set edge [expr {$gate + $half + $diff_end}]
        set gap ""
    }
    return [list $gates $columns]
}

# The start of a row of devices of gate length l that share their diffusion,
# such that its contact column k (0 at the left end) lies at x.
proc zu::column_start {x k l} {
    variable contact_from_gate
    variable diff_end
    set pitch [expr {$l + 2 * $contact_from_gate}]
    return [zu::template::snap [expr {$x - $k * $pitch - ($diff_end - $contact_from_gate)}]]
}

# Places the planned row and returns its contact columns.
proc zu::chain {x0 items} {
    lassign [zu::chain_plan $x0 $items] gates columns
    foreach item $items {
        if {[string index $item 0] eq "|"} continue
        lassign $item name type w l head cover
        if {$head eq ""} { set head near }
        if {$cover eq ""} { set cover 100 }
        zu::mos $name $type $w $l [dict get $gates $name] $head $cover
    }
    return $columns
}

# Widens the last break before device so that its gate lands on a Metal2 track.
proc zu::align_break {x0 items device} {
    set pitch $zu::template::m2_pitch
    set index -1
    set position 0
    foreach item $items {
        if {[string index $item 0] eq "|"} {
            set index $position
        } elseif {[lindex $item 0] eq $device} {
            break
        }
        incr position
    }
    if {$index < 0} {
        error "no break before $device to widen"
    }
    set extra [string range [lindex $items $index] 1 end]
    if {$extra eq ""} { set extra 0 }
    lassign [zu::chain_plan $x0 $items] gates
    set gate [dict get $gates $device]
    set shift [expr {ceil(($gate - 1e-9) / $pitch) * $pitch - $gate}]
    lset items $index [format "|%.3f" [zu::template::snap [expr {$extra + $shift}]]]
    return $items
}

# The least start, from x_min on, that puts the gate of device on a Metal2 track.
proc zu::align_start {x_min items device} {
    set pitch $zu::template::m2_pitch
    lassign [zu::chain_plan $x_min $items] gates
    set gate [dict get $gates $device]
    set shift [expr {ceil(($gate - 1e-9) / $pitch) * $pitch - $gate}]
    return [zu::template::snap [expr {$x_min + $shift}]]
}

proc zu::device {name key} {
    variable devices
    if {![dict exists $devices $name]} {
        error "no device named $name"
    }
    return [dict get $devices $name $key]
}

# Metal1 over a contact column, stretched to cover y0..y1 as well.
proc zu::strip {x y0 y1} {
    variable strip_half
    rect metal1 [expr {$x - $strip_half}] [expr {min($y0, $y1)}] [expr {$x + $strip_half}] [expr {max($y0, $y1)}]
}

# Joins the facing contact columns of two devices across a break in the
# diffusion, over the height that both strips cover. Where that is under the
# Metal1 width, the bridge runs on along the longer strip.
proc zu::bridge {left_device right_device} {
    variable strip_half
    lassign [zu::device $left_device strip] a0 a1
    lassign [zu::device $right_device strip] b0 b1
    set y0 [expr {max($a0, $b0)}]
    set y1 [expr {min($a1, $b1)}]
    if {$y1 - $y0 <= 0} {
        error "the strips of $left_device and $right_device do not meet"
    }
    set least $zu::rule::metal1_width
    if {$y1 - $y0 < $least} {
        if {max($a1, $b1) - $y0 >= $least} {
            set y1 [expr {$y0 + $least}]
        } else {
            set y0 [expr {$y1 - $least}]
        }
    }
    rect metal1 [expr {[zu::device $left_device right] - $strip_half}] $y0 \
        [expr {[zu::device $right_device left] + $strip_half}] $y1
}

# Metal1 over a lone contact column, widened about x where it is under M1.d
proc zu::island {x y0 y1} {
    variable strip_half
    set grid $zu::template::grid
    set height [expr {abs($y1 - $y0)}]
    set half [expr {max($strip_half, $zu::rule::metal1_area / 2.0 / $height)}]
    set half [expr {ceil($half / $grid - 1e-6) * $grid}]
    rect metal1 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
    return $half
}

# Stretches a gate pad along its row into a Metal1 bar that crosses two Metal2
# tracks, the one under the pad and its neighbour on the given side.
proc zu::pin_bar {name device side} {
    lassign [zu::device $device pad] x0 y0 x1 y1
    set tracks [zu::template::pin_tracks [expr {($x0 + $x1) / 2.0}] $side]
    set left [zu::template::snap [expr {min($x0, [lindex $tracks 0] - $zu::via_end)}]]
    set right [zu::template::snap [expr {max($x1, [lindex $tracks 1] + $zu::via_end)}]]
    rect metal1 $left $y0 $right $y1
    zu::pin $name $left $y0 $right $y1
    return $tracks
}

proc zu::pin {name x0 y0 x1 y1 {class input}} {
    variable pins
    dict set pins $name [list metal1 $x0 $y0 $x1 $y1 $class]
}

# SHARED STEPS

# Reads the device sizes of a cell from its CDL, so a size is changed there alone.
proc zu::read_sizes {path cell} {
    variable sizes
    variable nets
    set text [zu::cdl::load $path]
    set sizes [zu::cdl::sizes $text $cell]
    set nets [zu::cdl::nets $text $cell]
    return $sizes
}

# The drain, gate or source net of a schematic device or of one of its fingers
proc zu::net {name terminal} {
    variable nets
    variable parents
    if {![dict exists $nets $name] && [dict exists $parents $name]} {
        set name [dict get $parents $name]
    }
    if {![dict exists $nets $name]} {
        error "device $name is not in the schematic of $zu::cell"
    }
    lassign [dict get $nets $name] drain gate source
    return [set $terminal]
}

proc zu::size {name key} {
    variable sizes
    if {![dict exists $sizes $name]} {
        error "device $name is not in the schematic of $zu::cell"
    }
    lassign [dict get $sizes $name] type w l
    return [dict get [dict create type $type w $w l $l] $key]
}

# Refuses a schematic width that the cell's layout does not hold.
proc zu::width_range {names low high} {
    foreach name $names {
        set w [zu::size $name w]
        if {$w < $low - 1e-9 || $w > $high + 1e-9} {
            error "device $name width $w is outside the $low to $high um that the layout of $zu::cell holds"
        }
    }
}

# Draws a device as parts of equal width (MDP1 2 gives MDP1A and MDP1B), which LVS merges.
proc zu::fingers {name parts} {
    variable sizes
    variable parents
    zu::size $name w
    set sizes [zu::cdl::fingers $sizes $name $parts]
    foreach letter [lrange $zu::cdl::finger_letters 0 [expr {$parts - 1}]] {
        dict set parents $name$letter $name
    }
}

# The parts that draw a schematic device: its fingers, or the device itself
proc zu::parts_of {name} {
    variable sizes
    variable parents
    if {[dict exists $sizes $name]} {
        return [list $name]
    }
    set found [dict keys [dict filter $parents value $name]]
    if {![llength $found]} {
        error "no device $name in the schematic of $zu::cell"
    }
    return [lsort $found]
}

# Row entry for zu::chain
proc zu::item {name {head near} {cover 100}} {
    return [list $name [zu::size $name type] [zu::size $name w] [zu::size $name l] $head $cover]
}

# The gate pad of device stretched along y to reach, then Via1, Metal2 and Via2
# up to the stripe. The stretch keeps the pad over M1.d.
proc zu::gate_to_stripe {device stripe reach} {
    lassign [zu::device $device pad] x0 y0 x1 y1
    set gate [zu::device $device x]
    set centre [expr {($y0 + $y1) / 2.0}]
    set y [dict get $zu::template::stripes $stripe]
    zu::rect metal1 $x0 [expr {min($y0, $reach)}] $x1 [expr {max($y1, $reach)}]
    zu::via1 $gate $centre h
    zu::stub2 $gate $centre $y
    zu::via2 $gate $y
}

# An input pin is its gate pad stretched along y to reach, and along the row
# into a bar over two Metal2 tracks.
proc zu::input_pin {name device side reach} {
    lassign [zu::device $device pad] x0 y0 x1 y1
    zu::rect metal1 $x0 [expr {min($y0, $reach)}] $x1 [expr {max($y1, $reach)}]
    return [zu::pin_bar $name $device $side]
}

# FINISH

proc zu::paint_template {} {
    variable width
    set w $width
    foreach {name span} $zu::template::rails {
        lassign $span y0 y1
        rect metal1 0 $y0 $w $y1
    }
    foreach name [dict keys $zu::template::stripes] {
        lassign [zu::template::stripe_span $name] y0 y1
        rect metal3 0 $y0 $w $y1
    }
    # The kit's tech file locks its obstruction types against painting by hand.
    magic::tech unlock obsm3
    set half [expr {$zu::template::stripe_width / 2.0}]
    foreach y $zu::template::keepout_tracks {
        rect obsm3 0 [expr {$y - $half}] $w [expr {$y + $half}]
    }
    lassign $zu::template::nwell y0 y1
    set o $zu::template::nwell_overhang
    rect nwell [expr {-$o}] $y0 [expr {$w + $o}] $y1

    lassign $zu::template::tie_contact c0 c1
    set sites [expr {round($w / $zu::template::site)}]
    foreach {diffusion contact band} [list psd psc $zu::template::ptap_band nsd nsc $zu::template::ntap_band] {
        lassign $band y0 y1
        rect $diffusion 0 $y0 $w $y1
        set middle [expr {($y0 + $y1) / 2.0}]
        for {set i 0} {$i < $sites} {incr i} {
            set x [expr {$i * $zu::template::site}]
            rect $contact [expr {$x + $c0}] [expr {$middle - $zu::half_contact}] [expr {$x + $c1}] [expr {$middle + $zu::half_contact}]
        }
    }
}

# Each port is set by name, because an area selection also catches the labels
# of other pins that lie inside a stripe's box.
proc zu::label_port {name layer x0 y0 x1 y1 index class use {shape ""}} {
    zu::area $x0 $y0 $x1 $y1
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
    magic::port $name make $index
    magic::port $name class $class
    magic::port $name use $use
    if {$shape ne ""} {
        magic::port $name shape $shape
    }
}

# The GDS steps need a python with the klayout module.
proc zu::python {} {
    if {[info exists ::env(PYTHON_EXE)]} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc zu::finish {outdir signals} {
    variable cell
    variable width
    variable pins
    variable lef_class
    if {$width <= 0} {
        error "cell $cell has no width: call zu::fit first"
    }

    zu::paint_template
    magic::select top cell
    magic::flatten $cell
    magic::load $cell
    magic::cellname delete ${cell}_work
    magic::select top cell

    set index 1
    foreach name $signals {
        if {![dict exists $pins $name]} {
            error "cell $cell has no pin shape for $name"
        }
        lassign [dict get $pins $name] layer x0 y0 x1 y1 class
        zu::label_port $name $layer $x0 $y0 $x1 $y1 $index $class signal
        incr index
    }
    set w $width
    lassign [dict get $zu::template::rails VDD] y0 y1
    zu::label_port VDD metal1 0 $y0 $w $y1 $index inout power abutment
    incr index
    lassign [dict get $zu::template::rails VSS] y0 y1
    zu::label_port VSS metal1 0 $y0 $w $y1 $index inout ground abutment
    incr index
    foreach {name use} {VPC clock VBP analog VBN analog} {
        lassign [zu::template::stripe_span $name] y0 y1
        zu::label_port $name metal3 0 $y0 $w $y1 $index input $use
        incr index
    }

    set h $zu::template::height
    magic::property FIXED_BBOX "0 0 $w $h"
    magic::property LEFclass $lef_class
    magic::property LEFsite CoreSite
    magic::property LEFsymmetry "X Y"

    file mkdir [file join $outdir mag] [file join $outdir gds] [file join $outdir lef]
    set magfile [file join $outdir mag $cell.mag]
    set here [pwd]
    cd [file join $outdir mag]
    magic::save $cell
    cd $here

    set handle [open $magfile]
    set text [read $handle]
    close $handle
    set faults [zu::template::check [zu::template::read_mag $text] $w]
    if {[llength $faults]} {
        error "cell $cell breaks the row template:\n  [join $faults "\n  "]"
    }

    set gds [file join $outdir gds $cell.gds]
    magic::gds write $gds

    # Magic draws pSD only around diffusion, so the kit's full band is added in the GDS.
    exec [zu::python] [file join $zu::library implant.py] $gds $cell $w \
        {*}$zu::template::psd_band {*}$zu::template::psd_tie $zu::template::psd_overhang
    zu::write_lef [file join $outdir lef $cell.lef] [info script]
}

# Magic writes NOWIREEXTENSIONATPIN, which OpenROAD warns is obsolete since LEF 5.6,
# so the line is dropped. The header names the generator.
proc zu::write_lef {path generator} {
    magic::lef write $path -nomaster
    set handle [open $path]
    set lines [split [read -nonewline $handle] \n]
    close $handle
    set lines [lsearch -all -inline -not -regexp $lines {^\s*NOWIREEXTENSIONATPIN\s}]

    set root [file dirname [file dirname $zu::library]]
    set generator [file normalize $generator]
    if {[string first $root/ $generator] == 0} {
        set generator [string range $generator [string length $root/] end]
    }
    set handle [open $path w]
    puts $handle "# Written by Magic's lef write from $generator (cells/lib/make_cell.tcl). Do not edit."
    puts $handle [join $lines \n]
    close $handle
}

source [file join [file dirname [info script]] gate.tcl]
