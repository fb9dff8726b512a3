# LEF READER

# Returns a dict pin -> {direction use} from the text of a one-macro LEF.
proc lef_pins {text} {
    set pins [dict create]
    set pin ""
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            PIN {
                if {$pin ne ""} {
                    error "line $lineno: PIN [lindex $words 1] inside PIN $pin"
                }
                set pin [lindex $words 1]
                dict set pins $pin [list "" ""]
            }
            DIRECTION - USE {
                if {$pin eq ""} continue
                if {[llength $words] != 2} {
                    error "line $lineno: cannot read '[string trim $line]'"
                }
                set index [expr {[lindex $words 0] eq "DIRECTION" ? 0 : 1}]
                dict set pins $pin [lreplace [dict get $pins $pin] $index $index [lindex $words 1]]
            }
            END {
                if {$pin ne "" && [lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    if {$pin ne ""} {
        error "PIN $pin has no END"
    }
    if {![dict size $pins]} {
        error "no PIN in the LEF"
    }
    return $pins
}

# Pins of the rails and stripes, as the template note gives them
set supply_pins {VDD {INOUT POWER} VSS {INOUT GROUND} VPC {INPUT CLOCK} VBP {INPUT ANALOG} VBN {INPUT ANALOG}}

# Expected pins of a cell, its signal ports from the CDL's PININFO and the rails and stripes
proc expected_pins {cell} {
    global root supply_pins
    set handle [open [file join $root cells $cell.cdl]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\*\.PININFO\s+(.*)$} $text -> info]} {
        error "cells/$cell.cdl has no PININFO line"
    }
    set pins [dict create]
    foreach entry $info {
        lassign [split $entry :] name kind
        if {[dict exists $supply_pins $name]} continue
        set direction [dict get {I INPUT O OUTPUT B INOUT} $kind]
        dict set pins $name [list $direction SIGNAL]
    }
    return [dict merge $pins $supply_pins]
}

proc read_text {path} {
    if {![file readable $path]} {
        error "no LEF $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

case "lef reader: direction and use come back per pin" {
    set text "MACRO zu_x\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n  END A\n  PIN VPC\n    DIRECTION INPUT ;\n    USE CLOCK ;\n  END VPC\nEND zu_x\n"
    expect_equal [lef_pins $text] {A {INPUT SIGNAL} VPC {INPUT CLOCK}}
}

case "lef reader: a pin without direction or use comes back empty" {
    expect_equal [lef_pins "PIN VPC\n  PORT\n  END\nEND VPC\n"] {VPC {{} {}}}
}

case "lef reader: a pin without END fails" {
    expect_error "PIN A has no END" { lef_pins "PIN A\n  DIRECTION INPUT ;\n" }
}

case "lef reader: a garbled USE line fails" {
    expect_error "line 2: cannot read 'USE SIGNAL CLOCK ;'" { lef_pins "PIN A\n  USE SIGNAL CLOCK ;\nEND A\n" }
}

case "lef reader: a LEF with no pin fails" {
    expect_error "no PIN in the LEF" { lef_pins "MACRO zu_x\nEND zu_x\n" }
}

# Returns a dict pin -> list of rectangles {x0 y0 x1 y1} of its ports on one
# layer. The rectangles of the OBS section come under the name OBS.
proc lef_shapes {text layer_name} {
    set shapes [dict create]
    set pin ""
    set layer ""
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            PIN { set pin [lindex $words 1]; dict set shapes $pin {} }
            OBS { set pin OBS; dict set shapes OBS {} }
            LAYER { set layer [lindex $words 1] }
            RECT {
                if {$pin eq "" || $layer ne $layer_name} continue
                set box [lrange $words 1 end]
                if {[llength $box] != 4 || [lsearch -not -regexp $box {^-?[0-9.]+$}] >= 0} {
                    error "line $lineno: cannot read '[string trim $line]'"
                }
                dict lappend shapes $pin $box
            }
            END {
                if {$pin ne "" && ([lindex $words 1] eq $pin || ($pin eq "OBS" && [llength $words] == 1))} {
                    set pin ""
                    set layer ""
                }
            }
        }
    }
    return $shapes
}

proc lef_metal1 {text} {
    return [lef_shapes $text Metal1]
}

# Euclidean distance between two rectangles, zero where they touch or overlap
proc box_distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
    return [expr {hypot($dx, $dy)}]
}

# Whether a box (or a line) lies inside the union of the rectangles, tested on the 5 nm grid
proc covered {box boxes} {
    lassign $box x0 y0 x1 y1
    set step 0.005
    for {set x $x0} {$x <= $x1 + 1e-9} {set x [expr {$x + $step}]} {
        for {set y $y0} {$y <= $y1 + 1e-9} {set y [expr {$y + $step}]} {
            set inside 0
            foreach other $boxes {
                lassign $other a0 b0 a1 b1
                if {$x >= $a0 - 1e-9 && $x <= $a1 + 1e-9 && $y >= $b0 - 1e-9 && $y <= $b1 + 1e-9} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# The places {k y} where a router's via lands on a pin: on a Metal2 track
# (x = k * pitch), along the middle of one of the pin's rectangles of at least
# the Metal1 width, where the width of the via cut lies on the pin's Metal1,
# the via's Metal2 (0.20 by 0.29 um) keeps M2.b (0.21 um) from every Metal2 of
# other nets, and its Metal1 keeps M1.b from every Metal1 of other nets.
proc pin_access {boxes {blocking {}} {metal1 {}}} {
    set pitch 0.48
    set half [expr {0.19 / 2.0}]
    set places {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$y1 - $y0 < 0.16 - 1e-6} continue
        set y [expr {($y0 + $y1) / 2.0}]
        set left [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
        set right [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
        for {set k [expr {int(ceil(($left + $half) / $pitch - 1e-6))}]} {$k * $pitch + $half <= $right + 1e-6} {incr k} {
            set x [expr {$k * $pitch}]
            if {$x + $half < $x0 - 1e-6 || $x - $half > $x1 + 1e-6} continue
            set cut [list [expr {$x - $half}] $y [expr {$x + $half}] $y]
            if {![covered $cut $boxes]} continue
            set pad [list [expr {$x - 0.10}] [expr {$y - 0.145}] [expr {$x + 0.10}] [expr {$y + 0.145}]]
            set free 1
            foreach other $blocking {
                if {[box_distance $pad $other] < 0.21 - 1e-6} {
                    set free 0
                    break
                }
            }
            # The via's Metal1, with its endcaps along or across the track, keeps M1.b (0.18 um) from other nets.
            set clear 0
            foreach {dx dy} {0.105 0.145 0.145 0.105} {
                set enclosure [list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
                set ok 1
                foreach other $metal1 {
                    if {[box_distance $enclosure $other] < 0.18 - 1e-6} {
                        set ok 0
                        break
                    }
                }
                if {$ok} {
                    set clear 1
                    break
                }
            }
            if {$free && $clear} {
                lappend places [list $k $y]
            }
        }
    }
    return $places
}

# The tracks of pin_access, each once
proc pin_tracks {boxes {blocking {}} {metal1 {}}} {
    return [lsort -integer -unique [lmap place [pin_access $boxes $blocking $metal1] {lindex $place 0}]]
}

# The shapes of every net but one, and of OBS, on the layer of the dict
proc metal2_of_others {shapes net} {
    set boxes {}
    dict for {name list} $shapes {
        if {$name ne $net} {
            lappend boxes {*}$list
        }
    }
    return $boxes
}

# The cell width from the SIZE line of a LEF
proc lef_width {text} {
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set words [regexp -all -inline {[^\s;]+} $line]
        if {[lindex $words 0] ne "SIZE"} continue
        lassign $words - width by height
        if {[llength $words] != 4 || $by ne "BY" || ![string is double -strict $width] || ![string is double -strict $height]} {
            error "line $lineno: cannot read '[string trim $line]'"
        }
        return $width
    }
    error "no SIZE in the LEF"
}

# The Metal2 track under the cell axis
proc axis_track {width} {
    set k [expr {$width / 2.0 / 0.48}]
    if {abs($k - round($k)) > 1e-6} {
        error "the axis at x [format %.3f [expr {$width / 2.0}]] lies on no Metal2 track"
    }
    return [expr {round($k)}]
}

# The reason why the axis track is not free between y0 and y1, or "": a via
# of a net other than the pair's lands there with its Metal2 in that span,
# or Metal2 of the cell comes within M2.b of a wire on the track.
proc axis_blocked {axis y0 y1 pair access metal2} {
    set x [expr {$axis * 0.48}]
    dict for {net places} $access {
        if {$net in $pair} continue
        foreach place $places {
            lassign $place k y
            if {$k == $axis && $y + 0.145 > $y0 + 1e-6 && $y - 0.145 < $y1 - 1e-6} {
                return "is reached by $net at y [format %.3f $y]"
            }
        }
    }
    set wire [list [expr {$x - 0.10}] $y0 [expr {$x + 0.10}] $y1]
    dict for {net boxes} $metal2 {
        foreach box $boxes {
            if {[box_distance $wire $box] < 0.21 - 1e-6} {
                return "is blocked by Metal2 {$box}"
            }
        }
    }
    return ""
}

# The pin rule of a pair: T is reached on the track beside the axis track on
# one side and F on the other, and the axis track between them is free at
# the pair's level, which spans both vias with their Metal2. Returns the
# tracks of T and F.
proc pair_apart {lef true false} {
    set axis [axis_track [lef_width $lef]]
    set metal1 [lef_metal1 $lef]
    set metal2 [lef_shapes $lef Metal2]
    set access [dict create]
    dict for {net boxes} $metal1 {
        if {$net eq "OBS" || ![llength $boxes]} continue
        dict set access $net [pin_access $boxes [metal2_of_others $metal2 $net] [metal2_of_others $metal1 $net]]
    }
    foreach name [list $true $false] {
        if {![dict exists $access $name]} {
            error "pin $name has no Metal1 in the LEF"
        }
    }
    set reasons {}
    foreach {track_true track_false} [list [expr {$axis - 1}] [expr {$axis + 1}] [expr {$axis + 1}] [expr {$axis - 1}]] {
        foreach place_true [dict get $access $true] {
            lassign $place_true k y_true
            if {$k != $track_true} continue
            foreach place_false [dict get $access $false] {
                lassign $place_false k y_false
                if {$k != $track_false} continue
                set y0 [expr {min($y_true, $y_false) - 0.145}]
                set y1 [expr {max($y_true, $y_false) + 0.145}]
                set reason [axis_blocked $axis $y0 $y1 [list $true $false] $access $metal2]
                if {$reason eq ""} {
                    return [list $track_true $track_false]
                }
                lappend reasons $reason
            }
        }
    }
    if {[llength $reasons]} {
        error "the axis track $axis between $true and $false [lindex $reasons 0]"
    }
    set tracks {}
    foreach name [list $true $false] {
        lappend tracks [lsort -integer -unique [lmap place [dict get $access $name] {lindex $place 0}]]
    }
    error "$true on tracks {[lindex $tracks 0]} and $false on tracks {[lindex $tracks 1]} are not two apart about the axis track $axis"
}

case "pins: a bar over tracks 1 and 2 is reached on both, a short one on track 3 alone" {
    set text "PIN A\n PORT\n LAYER Metal1 ;\n RECT 0.38 1.0 1.06 1.16 ;\n END\nEND A\nPIN B\n PORT\n LAYER Metal1 ;\n RECT 1.34 1.0 1.55 1.16 ;\n END\nEND B"
    set shapes [lef_metal1 $text]
    expect_equal [pin_tracks [dict get $shapes A]] {1 2}
    expect_equal [pin_tracks [dict get $shapes B]] {3}
    expect_equal [pin_access [dict get $shapes B]] {{3 1.08}}
}

case "pins: a cut that leaves the rectangle by one grid step reaches no track" {
    set text "PIN A\n PORT\n LAYER Metal1 ;\n RECT 0.390 1.0 0.575 1.16 ;\n END\nEND A"
    expect_equal [pin_tracks [dict get [lef_metal1 $text] A]] {}
    set text "PIN A\n PORT\n LAYER Metal1 ;\n RECT 0.385 1.0 0.575 1.16 ;\n END\nEND A"
    expect_equal [pin_tracks [dict get [lef_metal1 $text] A]] {1}
}

case "pins: a track whose via would come 0.20 um from another net's Metal2 is not reached, 0.21 um is" {
    set bar {{0.38 1.0 1.06 1.16}}
    expect_equal [pin_tracks $bar {{1.26 0.9 1.46 1.3}}] {1}
    expect_equal [pin_tracks $bar {{1.27 0.9 1.47 1.3}}] {1 2}
    expect_equal [pin_tracks $bar {{0.1 1.425 0.4 1.6}}] {2}
    expect_equal [pin_tracks $bar {{0.1 1.435 0.4 1.6}}] {1 2}
}

case "pins: a track whose via Metal1 would come 0.17 um from another net's Metal1 is not reached, 0.18 um is" {
    set bar {{0.38 1.0 1.06 1.16}}
    expect_equal [pin_tracks $bar {} {{1.235 0.9 1.5 1.3}}] {1}
    expect_equal [pin_tracks $bar {} {{1.245 0.9 1.5 1.3}}] {1 2}
    expect_equal [pin_tracks $bar {} {{0.3 1.355 0.6 1.6}}] {2}
    expect_equal [pin_tracks $bar {} {{0.3 1.365 0.6 1.6}}] {1 2}
}

case "pins: the Metal2 of other nets and of OBS blocks, the pin's own does not" {
    set text "PIN A\n PORT\n LAYER Metal2 ;\n RECT 0.38 0.9 0.58 1.3 ;\n END\nEND A\nPIN B\n PORT\n LAYER Metal2 ;\n RECT 2.0 0.9 2.2 1.3 ;\n END\nEND B\nOBS\n LAYER Metal2 ;\n RECT 3.0 0.9 3.2 1.3 ;\nEND"
    set shapes [lef_shapes $text Metal2]
    expect_equal [lsort [metal2_of_others $shapes A]] [lsort {{2.0 0.9 2.2 1.3} {3.0 0.9 3.2 1.3}}]
    expect_equal [dict get $shapes OBS] {{3.0 0.9 3.2 1.3}}
}

case "pins: a garbled rectangle fails" {
    expect_error "line 4: cannot read 'RECT 0.38 1.0 x 1.16 ;'" {
        lef_metal1 "PIN A\n PORT\n LAYER Metal1 ;\n RECT 0.38 1.0 x 1.16 ;\n END\nEND A"
    }
}

# PAIR RULE
# An eight-site cell (axis on track 4) with one Metal1 rectangle a pin, and
# Metal2 obstructions. A_T's bar over tracks 2 and 3 and A_F's over 5 and 6
# keep the pair rule.

proc pair_lef {width pins {obstructions {}}} {
    set text "MACRO zu_x\n  SIZE $width BY 3.780 ;\n"
    foreach {name box} $pins {
        append text "  PIN $name\n    PORT\n      LAYER Metal1 ;\n        RECT $box ;\n    END\n  END $name\n"
    }
    if {[llength $obstructions]} {
        append text "  OBS\n    LAYER Metal2 ;\n"
        foreach box $obstructions {
            append text "      RECT $box ;\n"
        }
        append text "  END\n"
    }
    return "${text}END zu_x\n"
}

set pair_true {0.815 1.0 1.585 1.16}
set pair_false {2.255 1.0 3.025 1.16}

case "pairs: rails on the tracks beside the axis track pass" {
    set lef [pair_lef 3.84 [list A_T $pair_true A_F $pair_false]]
    expect_equal [pin_tracks [dict get [lef_metal1 $lef] A_T]] {2 3}
    expect_equal [pin_tracks [dict get [lef_metal1 $lef] A_F]] {5 6}
    expect_equal [pair_apart $lef A_T A_F] {3 5}
    expect_equal [pair_apart $lef A_F A_T] {5 3}
}

case "pairs: rails on neighbouring tracks fail" {
    set lef [pair_lef 3.84 [list A_T $pair_true A_F {1.775 1.0 2.065 1.16}]]
    expect_error "A_T on tracks {2 3} and A_F on tracks {4} are not two apart about the axis track 4" {
        pair_apart $lef A_T A_F
    }
}

case "pairs: a rail that also reaches the axis track passes on the tracks beside it" {
    set lef [pair_lef 3.84 [list A_T {1.295 1.0 2.065 1.16} A_F $pair_false]]
    expect_equal [pin_tracks [dict get [lef_metal1 $lef] A_T]] {3 4}
    expect_equal [pair_apart $lef A_T A_F] {3 5}
}

case "pairs: rails two tracks apart about a track that is not the axis fail" {
    set lef [pair_lef 4.80 [list A_T $pair_true A_F $pair_false]]
    expect_error "A_T on tracks {2 3} and A_F on tracks {5 6} are not two apart about the axis track 5" {
        pair_apart $lef A_T A_F
    }
}

case "pairs: rails three tracks apart fail" {
    set lef [pair_lef 3.84 [list A_T $pair_true A_F {2.735 1.0 3.505 1.16}]]
    expect_error "A_T on tracks {2 3} and A_F on tracks {6 7} are not two apart about the axis track 4" {
        pair_apart $lef A_T A_F
    }
}

case "pairs: another pin that reaches the axis track at the pair's level fails" {
    set lef [pair_lef 3.84 [list A_T $pair_true A_F $pair_false B_T {1.775 1.0 2.065 1.16}]]
    expect_equal [pin_tracks [dict get [lef_metal1 $lef] B_T]] {4}
    expect_error "the axis track 4 between A_T and A_F is reached by B_T at y 1.080" {
        pair_apart $lef A_T A_F
    }
}

case "pairs: another pin on the axis track one via length past the pair's level passes" {
    set lef [pair_lef 3.84 [list A_T $pair_true A_F $pair_false B_T {1.775 1.29 2.065 1.45}]]
    expect_equal [pair_apart $lef A_T A_F] {3 5}
    set lef [pair_lef 3.84 [list A_T $pair_true A_F $pair_false B_T {1.775 1.285 2.065 1.445}]]
    expect_error "the axis track 4 between A_T and A_F is reached by B_T at y 1.365" {
        pair_apart $lef A_T A_F
    }
}

case "pairs: Metal2 within M2.b of the axis track at the pair's level fails" {
    set lef [pair_lef 3.84 [list A_T $pair_true A_F $pair_false] {{1.85 0.5 2.05 0.735}}]
    expect_error "the axis track 4 between A_T and A_F is blocked by Metal2 {1.85 0.5 2.05 0.735}" {
        pair_apart $lef A_T A_F
    }
    set lef [pair_lef 3.84 [list A_T $pair_true A_F $pair_false] {{1.85 0.5 2.05 0.725}}]
    expect_equal [pair_apart $lef A_T A_F] {3 5}
}

case "pairs: a cell an odd number of sites wide has no axis track" {
    set lef [pair_lef 3.36 [list A_T $pair_true A_F $pair_false]]
    expect_error "the axis at x 1.680 lies on no Metal2 track" { pair_apart $lef A_T A_F }
}

case "pairs: a garbled or missing SIZE fails" {
    set lef [string map {"SIZE 3.84 BY" "SIZE 3.84x BY"} [pair_lef 3.84 [list A_T $pair_true A_F $pair_false]]]
    expect_error "line 2: cannot read 'SIZE 3.84x BY 3.780 ;'" { pair_apart $lef A_T A_F }
    set lef [string map {"SIZE 3.84 BY 3.780 ;" ""} [pair_lef 3.84 [list A_T $pair_true A_F $pair_false]]]
    expect_error "no SIZE in the LEF" { pair_apart $lef A_T A_F }
}

case "pairs: a garbled rectangle of another pin fails" {
    set lef [pair_lef 3.84 [list A_T $pair_true A_F $pair_false B_T {1.775 1.0 x 1.16}]]
    expect_error "line 18: cannot read 'RECT 1.775 1.0 x 1.16 ;'" { pair_apart $lef A_T A_F }
}

# COMMITTED AND BUILT ABSTRACTS
# signoff's rebuilt check holds lef/ equal to build/lef, so the committed views
# stand for the built ones here. The bare cell comes from the generator test.

set lef_cells {}
foreach path [lsort [glob -nocomplain -directory [file join $root lef] *.lef]] {
    lappend lef_cells [file rootname [file tail $path]]
}

case "lef: every cell of the Makefile has a committed LEF" {
    set handle [open [file join $root Makefile]]
    set makefile [read $handle]
    close $handle
    if {![regexp -line {^CELLS\s*:=\s*(.*)$} $makefile -> cells]} {
        error "the Makefile has no CELLS line"
    }
    expect_equal [lsort $lef_cells] [lsort $cells]
}

foreach cell $lef_cells {
    case "lef: $cell has the direction and use of every pin" {
        set pins [lef_pins [read_text [file join $root lef $cell.lef]]]
        set want [expected_pins $cell]
        expect_equal [lsort [dict keys $pins]] [lsort [dict keys $want]]
        dict for {name value} $want {
            if {[dict get $pins $name] ne $value} {
                error "pin $name is '[dict get $pins $name]', expected '$value'"
            }
        }
    }

    case "lef: $cell names its generator and has no NOWIREEXTENSIONATPIN" {
        set text [read_text [file join $root lef $cell.lef]]
        expect_equal [lindex [split $text \n] 0] "# Written by Magic's lef write from cells/$cell.tcl (cells/lib/make_cell.tcl). Do not edit."
        expect_equal [regexp {NOWIREEXTENSIONATPIN} $text] 0
    }
}

# The two rails of each signal pair keep the pair rule, each reachable from
# at least two tracks, as the template note states. The pairs are those of
# the *.SYMMETRY and *.BALANCE lines of the CDL whose nets are both ports,
# and they must cover every signal pair of the port list.

source [file join $root cells lib symmetry.tcl]

proc cdl_ports {cdl cell} {
    if {![regexp -line -nocase "^\\.SUBCKT\\s+$cell\\s+(.*)\$" $cdl -> ports]} {
        error "the CDL of $cell has no .SUBCKT line"
    }
    return [regexp -all -inline {\S+} $ports]
}

# The ports ending in _T with a matching _F, each as {T F}
proc signal_pairs {cdl cell} {
    set ports [cdl_ports $cdl $cell]
    set pairs {}
    foreach port $ports {
        if {[regexp {^(.+)_T$} $port -> stem] && "${stem}_F" in $ports} {
            lappend pairs [list $port ${stem}_F]
        }
    }
    return $pairs
}

# The pairs of the *.SYMMETRY and *.BALANCE lines whose two nets are ports
proc named_pin_pairs {cdl cell} {
    set ports [cdl_ports $cdl $cell]
    set pairs {}
    if {[regexp -line -nocase {^\*\.SYMMETRY\s} $cdl]} {
        lappend pairs {*}[zu::symmetry::read_permutation $cdl $cell]
    }
    foreach entry [zu::symmetry::read_balance $cdl $cell] {
        lappend pairs [dict get $entry pair]
    }
    set result {}
    foreach pair $pairs {
        lassign $pair true false
        if {$true in $ports && $false in $ports} {
            lappend result $pair
        }
    }
    return $result
}

# Fails unless every signal pair of the CDL is named and its rails keep the
# pair rule in the LEF. Returns the number of pairs checked.
proc check_pin_pairs {cdl lef cell} {
    set shapes [lef_metal1 $lef]
    set metal2 [lef_shapes $lef Metal2]
    set want [signal_pairs $cdl $cell]
    set named [named_pin_pairs $cdl $cell]
    set left_out {}
    foreach pair $want {
        if {$pair ni $named} {
            lappend left_out [join $pair :]
        }
    }
    if {[llength $left_out]} {
        error "the signal pairs [join $left_out {, }] of $cell are on no *.SYMMETRY or *.BALANCE line"
    }
    set pairs 0
    foreach pair $named {
        lassign $pair true false
        foreach name $pair {
            if {![dict exists $shapes $name]} {
                error "pin $name of $cell has no Metal1 in the LEF"
            }
        }
        incr pairs
        set reach_true [pin_tracks [dict get $shapes $true] [metal2_of_others $metal2 $true] [metal2_of_others $shapes $true]]
        set reach_false [pin_tracks [dict get $shapes $false] [metal2_of_others $metal2 $false] [metal2_of_others $shapes $false]]
        foreach name [list $true $false] reach [list $reach_true $reach_false] {
            if {[llength $reach] < 2} {
                error "$name is reached on tracks {$reach}, fewer than two"
            }
        }
        pair_apart $lef $true $false
    }
    expect_equal $pairs [llength $want]
    return $pairs
}

foreach cell $lef_cells {
    set cdl [read_text [file join $root cells $cell.cdl]]
    if {![llength [signal_pairs $cdl $cell]]} continue
    case "pins: $cell has each pair of rails two tracks apart about its axis" {
        check_pin_pairs $cdl [read_text [file join $root lef $cell.lef]] $cell
    }
}

case "pins: the signal pairs of every CDL are named on its *.SYMMETRY and *.BALANCE lines" {
    foreach path [lsort [glob [file join $root cells *.cdl]]] {
        set cell [file rootname [file tail $path]]
        set cdl [read_text $path]
        expect_equal [lsort [named_pin_pairs $cdl $cell]] [lsort [signal_pairs $cdl $cell]]
    }
}

case "pins: zu_nxor2 takes its A pair from the *.BALANCE line and zu_pmaj3 all four from the *.SYMMETRY line" {
    set cdl [read_text [file join $root cells zu_nxor2.cdl]]
    expect_equal [signal_pairs $cdl zu_nxor2] {{A_T A_F} {B_T B_F} {Y_T Y_F}}
    expect_equal [named_pin_pairs $cdl zu_nxor2] {{Y_T Y_F} {B_T B_F} {A_T A_F}}
    set cdl [read_text [file join $root cells zu_pmaj3.cdl]]
    expect_equal [signal_pairs $cdl zu_pmaj3] {{A_T A_F} {B_T B_F} {C_T C_F} {Y_T Y_F}}
    expect_equal [named_pin_pairs $cdl zu_pmaj3] {{Y_T Y_F} {A_T A_F} {B_T B_F} {C_T C_F}}
}

case "pins: the buffers' ports give one input and one output pair, and zu_tap none" {
    expect_equal [signal_pairs [read_text [file join $root cells zu_pbuf.cdl]] zu_pbuf] {{A_T A_F} {Y_T Y_F}}
    expect_equal [signal_pairs [read_text [file join $root cells zu_tap.cdl]] zu_tap] {}
    expect_equal [signal_pairs ".SUBCKT zu_x A_T B_F Y_T Y_F Z_F VDD\n" zu_x] {{Y_T Y_F}}
}

# zu_pbuf's LEF stands for a cell whose CDL leaves a pair out or names it on a *.BALANCE line.
set pbuf_symmetry "*.SYMMETRY Y_T:Y_F A_T:A_F nt:nf ncast:ncasf"
foreach {label changes message} [list \
    "a pair left off the *.SYMMETRY line fails" \
        [list $pbuf_symmetry "*.SYMMETRY Y_T:Y_F nt:nf ncast:ncasf"] \
        "the signal pairs A_T:A_F of zu_pbuf are on no *.SYMMETRY or *.BALANCE line" \
    "a CDL without a *.SYMMETRY line fails with every pair left out" \
        [list "$pbuf_symmetry\n" ""] \
        "the signal pairs A_T:A_F, Y_T:Y_F of zu_pbuf are on no *.SYMMETRY or *.BALANCE line" \
    "a pair named on a *.BALANCE line is checked" \
        [list $pbuf_symmetry "*.SYMMETRY Y_T:Y_F nt:nf ncast:ncasf\n*.BALANCE A_T:A_F Y_T Y_F VPC"] \
        "" \
    "a pin of a *.BALANCE pair that the LEF lacks fails" \
        [list "zu_pbuf A_T A_F" "zu_pbuf A_T A_F B_T B_F" $pbuf_symmetry "$pbuf_symmetry\n*.BALANCE B_T:B_F VPC"] \
        "pin B_T of zu_pbuf has no Metal1 in the LEF" \
] {
    case "pins: $label" {
        set cdl [read_text [file join $root cells zu_pbuf.cdl]]
        foreach {old new} $changes {
            if {[string first $old $cdl] < 0} {
                error "cells/zu_pbuf.cdl has no '$old'"
            }
            set cdl [string map [list $old $new] $cdl]
        }
        set lef [read_text [file join $root lef zu_pbuf.lef]]
        set status [catch {check_pin_pairs $cdl $lef zu_pbuf} got]
        expect_equal [list $status $got] [expr {$message eq "" ? {0 2} : [list 1 $message]}]
    }
}

# Metal3 rectangles of a LEF's OBS section
proc lef_obs_metal3 {text} {
    set boxes {}
    set inside 0
    set layer ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            OBS { set inside 1 }
            LAYER { set layer [lindex $words 1] }
            RECT { if {$inside && $layer eq "Metal3"} { lappend boxes [lrange $words 1 end] } }
            END { if {$inside && [llength $words] == 1} { set inside 0 } }
        }
    }
    return $boxes
}

source [file join $root cells lib template.tcl]

foreach cell $lef_cells {
    case "lef: $cell obstructs the Metal3 tracks beside VPC across its width" {
        set text [read_text [file join $root lef $cell.lef]]
        regexp {SIZE\s+(\S+)\s+BY} $text -> width
        set half [expr {$zu::template::stripe_width / 2.0}]
        set want {}
        foreach y $zu::template::keepout_tracks {
            lappend want [format "%.3f %.3f %.3f %.3f" 0 [expr {$y - $half}] $width [expr {$y + $half}]]
        }
        set got [lmap box [lef_obs_metal3 $text] {format "%.3f %.3f %.3f %.3f" {*}$box}]
        expect_equal [lsort $got] [lsort $want]
    }
}

case "lef: the bare cell built by the generator has the rails and stripes" {
    set path [file join $root build tests generator lef zu_on_template.lef]
    expect_equal [lef_pins [read_text $path]] $supply_pins
}

# OPENROAD

# Reads the kit's technology and cell LEF (for CoreSite), then ours, and prints each pin's type.
proc openroad_pins {lefs} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
    set script [file join $::root build tests lef read.tcl]
    file mkdir [file dirname $script]
    set handle [open $script w]
    puts $handle "read_lef [file join $kit sg13g2_tech.lef]"
    puts $handle "read_lef [file join $kit sg13g2_stdcell.lef]"
    puts $handle "puts ZUPHASE_LEF"
    foreach lef $lefs {
        puts $handle "read_lef $lef"
    }
    puts $handle {foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        if {![string match zu_* [$master getName]]} continue
        foreach term [$master getMTerms] {
            puts "PIN [$master getName] [$term getName] [$term getIoType] [$term getSigType]"
        }
    }
}}
    close $handle
    if {[catch {exec openroad -no_init -exit $script 2>@1} output]} {
        error "openroad failed: $output"
    }
    return $output
}

case "openroad: the committed LEF loads with no warning and VPC as a clock" {
    set lefs [lmap cell $lef_cells {file join $root lef $cell.lef}]
    set output [openroad_pins $lefs]
    set after [string range $output [string first ZUPHASE_LEF $output] end]
    if {[string first ZUPHASE_LEF $output] < 0} {
        error "openroad did not read the kit's LEF: $output"
    }
    set warnings [regexp -all -inline -line {^.*(?:WARNING|ERROR).*$} $after]
    if {[llength $warnings]} {
        error "openroad warns on our LEF: [join $warnings { | }]"
    }
    set seen 0
    foreach cell $lef_cells {
        dict for {name value} [expected_pins $cell] {
            lassign $value direction use
            if {![regexp -line "^PIN $cell $name $direction $use\$" $after]} {
                error "openroad does not give $cell $name as $direction $use"
            }
            incr seen
        }
    }
    if {$seen == 0} {
        error "no pin was compared"
    }
}
