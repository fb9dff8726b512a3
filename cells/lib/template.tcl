namespace eval zu::template {
    # ROW TEMPLATE (um, cell origin at the lower left)
    variable site 0.48
    variable height 3.78

    # A one-site cell alone fails pSD.k on its substrate tie (0.62 x 0.36 um).
    variable least_sites 2
    variable grid 0.005

    variable rails {
        VSS {-0.22 0.22}
        VDD {3.56 4.00}
    }

    # Each stripe sits on a Metal3 track of the 0.42 um pitch. At 0.20 um it
    # leaves the tracks beside it free, and meets M3.d in the narrowest cell.
    variable stripe_width 0.20
    variable stripes {
        VBN 0.84
        VPC 1.68
        VBP 2.94
    }

    # The Metal3 tracks beside VPC are obstructed in every LEF, because a
    # floating losing rail follows any route that couples it to the clock.
    variable keepout_tracks {1.26 2.10}

    # Same edges as the kit's cells, so wells merge with theirs in every flip.
    variable nwell {1.75 4.17}
    variable nwell_overhang 0.24

    # Kit pSD, added to the GDS after Magic
    variable psd_band {1.76 3.60}       ;# over the pMOS row
    variable psd_tie {-0.18 0.18}       ;# over the substrate tie
    variable psd_overhang 0.07          ;# past each cell edge

    # Diffusion of each type stays in its band, which keeps the implant edges fixed.
    # The nMOS band starts 0.30 um above the tie strip's pSD (pSD.j).
    variable pdiff_band {2.06 3.24}
    variable ndiff_band {0.48 1.44}

    # Every cell ties its wells under the rails as the kit's cells do, with one
    # contact a site at the kit's x, so the strips and contacts meet theirs.
    variable ptap_band {-0.15 0.15}
    variable ntap_band {3.63 3.93}
    variable tie_contact {0.16 0.32}

    # Layers by the names that Magic writes, contacts counted as the metal they land on
    variable material {
        metal1 {metal1 ndiffc pdiffc polycont ntapdiffcont ptapdiffcont nsubdiffcont psubdiffcont via1}
        metal2 {metal2 via1 via2}
        metal3 {metal3 via2 via3}
        nwell {nwell}
        pdiff {pdiff pdiffc pmos}
        ndiff {ndiff ndiffc nmos}
        ptap {ptapdiff ptapdiffcont psubdiff psubdiffcont}
        ntap {ntapdiff ntapdiffcont nsubdiff nsubdiffcont}
    }

    # Metal2 runs vertically on the site grid, as in the kit's technology LEF.
    variable m2_pitch 0.48
}

# GRID

proc zu::template::on_grid {value} {
    variable grid
    if {![string is double -strict $value]} {
        error "not a number: '$value'"
    }
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc zu::template::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc zu::template::width_of {sites} {
    variable site
    variable least_sites
    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell width must be a whole number of sites, got '$sites'"
    }
    if {$sites < $least_sites} {
        error "cell width of $sites sites is under the $least_sites-site minimum"
    }
    return [expr {$sites * $site}]
}

proc zu::template::stripe_span {name} {
    variable stripes
    variable stripe_width
    if {![dict exists $stripes $name]} {
        error "no stripe named '$name'"
    }
    set centre [dict get $stripes $name]
    return [list [expr {$centre - $stripe_width / 2.0}] [expr {$centre + $stripe_width / 2.0}]]
}

# MAGIC FILE READER

# Returns a dict layer -> list of {x0 y0 x1 y1} in um from the text of a .mag file.
# A file without a magscale line is in lambda, 0.01 um here.
proc zu::template::read_mag {text} {
    set shapes [dict create]
    set layer ""
    set scale 0.01
    set lineno 0
    set lines [split $text "\n"]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "line 1: not a Magic layout"
    }
    if {![regexp {^tech\s+(\S+)$} [string trim [lindex $lines 1]] -> tech]} {
        error "line 2: no tech line"
    }
    if {$tech ne "ihp-sg13g2"} {
        error "line 2: layout is for tech '$tech', not ihp-sg13g2"
    }
    foreach line $lines {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^magscale\s+(\d+)\s+(\d+)$} $line -> num den]} {
            if {$num == 0 || $den == 0} {
                error "line $lineno: bad magscale '$line'"
            }
            if {[llength [dict keys $shapes]]} {
                error "line $lineno: magscale after the first rect"
            }
            set scale [expr {0.01 * double($num) / double($den)}]
            continue
        }
        if {[string match "magscale*" $line]} {
            error "line $lineno: bad magscale '$line'"
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set layer $name
            continue
        }
        set word [lindex [split $line] 0]
        if {$word ni {magic tech magscale timestamp << rect rlabel flabel port string use}} {
            error "line $lineno: cannot read '$line'"
        }
        if {[string match "use *" $line]} {
            error "line $lineno: the layout has subcells, flatten it first"
        }
        if {[string match "rect *" $line]} {
            if {$layer eq ""} {
                error "line $lineno: rect outside a layer section"
            }
            set fields [lrange $line 1 end]
            if {[llength $fields] != 4} {
                error "line $lineno: rect needs four numbers: '$line'"
            }
            foreach field $fields {
                if {![string is integer -strict $field]} {
                    error "line $lineno: not an integer in '$line'"
                }
            }
            set box {}
            foreach field $fields {
                lappend box [expr {$field * $scale}]
            }
            dict lappend shapes $layer $box
            continue
        }
    }
    if {[lindex $lines end] ne "<< end >>" && [string trim [lindex $lines end-1]] ne "<< end >>"} {
        error "no '<< end >>' line: the layout is cut short"
    }
    return $shapes
}

# TEMPLATE CHECK

proc zu::template::gather {shapes kind} {
    variable material
    set boxes {}
    foreach layer [dict get $material $kind] {
        if {[dict exists $shapes $layer]} {
            lappend boxes {*}[dict get $shapes $layer]
        }
    }
    return $boxes
}

# Length of [x0,x1] covered by boxes that span all of [y0,y1].
proc zu::template::covered_strip {boxes x0 x1 y0 y1} {
    set intervals {}
    foreach box $boxes {
        lassign $box bx0 by0 bx1 by1
        if {$by0 <= $y0 + 1e-6 && $by1 >= $y1 - 1e-6} {
            set lo [expr {max($bx0, $x0)}]
            set hi [expr {min($bx1, $x1)}]
            if {$hi > $lo} {
                lappend intervals [list $lo $hi]
            }
        }
    }
    set total 0.0
    set reach $x0
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval lo hi
        if {$hi <= $reach} continue
        set total [expr {$total + $hi - max($lo, $reach)}]
        set reach $hi
    }
    return $total
}

# Shortest x coverage over every horizontal slab of [y0,y1], so a band counts as
# covered only where the union of boxes fills the whole rectangle.
proc zu::template::covered {boxes x0 x1 y0 y1} {
    set cuts [list $y0 $y1]
    foreach box $boxes {
        foreach y [list [lindex $box 1] [lindex $box 3]] {
            if {$y > $y0 + 1e-6 && $y < $y1 - 1e-6} {
                lappend cuts $y
            }
        }
    }
    set cuts [lsort -real -unique $cuts]
    set least [expr {$x1 - $x0}]
    foreach lo [lrange $cuts 0 end-1] hi [lrange $cuts 1 end] {
        if {$hi - $lo < 1e-6} continue
        set least [expr {min($least, [covered_strip $boxes $x0 $x1 $lo $hi])}]
    }
    return $least
}

proc zu::template::inside {box x0 y0 x1 y1} {
    lassign $box bx0 by0 bx1 by1
    set eps 1e-6
    return [expr {$bx0 >= $x0 - $eps && $by0 >= $y0 - $eps && $bx1 <= $x1 + $eps && $by1 <= $y1 + $eps}]
}

# Returns the list of faults, which is empty for a cell that keeps the template.
proc zu::template::check {shapes width {stripe_names {}}} {
    variable height
    variable site
    variable least_sites
    variable rails
    variable stripes
    variable nwell
    variable nwell_overhang
    variable pdiff_band
    variable ndiff_band
    variable ptap_band
    variable ntap_band
    set faults {}
    set eps 1e-6

    set sites [expr {$width / $site}]
    if {$width <= 0} {
        lappend faults "width $width is not positive"
    } elseif {abs($sites - round($sites)) > $eps} {
        lappend faults "width $width is not a whole number of sites"
    } elseif {round($sites) < $least_sites} {
        lappend faults "width $width is under the $least_sites-site minimum"
    }
    if {$stripe_names eq ""} {
        set stripe_names [dict keys $stripes]
    }

    # rails
    set metal1 [gather $shapes metal1]
    foreach {name span} $rails {
        lassign $span y0 y1
        set cover [covered $metal1 0 $width $y0 $y1]
        if {abs($cover - $width) > $eps} {
            lappend faults "$name rail does not cover y $y0 to $y1 across the cell"
        }
    }
    lassign [dict get $rails VSS] bottom -
    lassign [dict get $rails VDD] - top
    foreach box $metal1 {
        if {![inside $box 0 $bottom $width $top]} {
            lappend faults "Metal1 at {$box} lies outside the cell or beyond a rail"
        }
    }

    # stripes
    set metal3 [gather $shapes metal3]
    set spans {}
    foreach name $stripe_names {
        lassign [stripe_span $name] y0 y1
        lappend spans [list $y0 $y1]
        set cover [covered $metal3 0 $width $y0 $y1]
        if {abs($cover - $width) > $eps} {
            lappend faults "$name stripe does not cover y $y0 to $y1 across the cell"
        }
    }
    foreach box $metal3 {
        set ok 0
        foreach span $spans {
            lassign $span y0 y1
            if {[inside $box 0 $y0 $width $y1]} {
                set ok 1
            }
        }
        if {!$ok} {
            lappend faults "Metal3 at {$box} is not part of a stripe"
        }
    }

    # well
    lassign $nwell y0 y1
    set x0 [expr {-$nwell_overhang}]
    set x1 [expr {$width + $nwell_overhang}]
    set wells [gather $shapes nwell]
    set cover [covered $wells $x0 $x1 $y0 $y1]
    if {abs($cover - ($x1 - $x0)) > $eps} {
        lappend faults "NWell does not cover y $y0 to $y1 from x $x0 to $x1"
    }
    foreach box $wells {
        if {![inside $box $x0 $y0 $x1 $y1]} {
            lappend faults "NWell at {$box} lies outside its band"
        }
    }

    # tie strips
    foreach {kind band} [list ptap $ptap_band ntap $ntap_band] {
        lassign $band y0 y1
        set cover [covered [gather $shapes $kind] 0 $width $y0 $y1]
        if {abs($cover - $width) > $eps} {
            lappend faults "$kind strip does not cover y $y0 to $y1 across the cell"
        }
    }

    # diffusion bands
    foreach {kind band} [list pdiff $pdiff_band ndiff $ndiff_band ptap $ptap_band ntap $ntap_band] {
        lassign $band y0 y1
        foreach box [gather $shapes $kind] {
            if {![inside $box 0 $y0 $width $y1]} {
                lappend faults "$kind at {$box} lies outside y $y0 to $y1"
            }
        }
    }
    return $faults
}

# PIN TRACKS

# The two Metal2 tracks that a pin at x = centre crosses, the one under it
# (within 0.10 um) and its neighbour on the given side
proc zu::template::pin_tracks {centre side} {
    variable m2_pitch
    if {![string is double -strict $centre]} {
        error "pin centre must be a number, got '$centre'"
    }
    set nearest [expr {round($centre / $m2_pitch) * $m2_pitch}]
    if {abs($nearest - $centre) > 0.10 + 1e-9} {
        error "pin at x $centre is [format %.3f [expr {abs($nearest - $centre)}]] um from the nearest Metal2 track"
    }
    switch -- $side {
        right { return [list $nearest [expr {$nearest + $m2_pitch}]] }
        left { return [list [expr {$nearest - $m2_pitch}] $nearest] }
        default { error "side must be left or right, got '$side'" }
    }
}
