# TEMPLATE CHECK

# A cell of three sites that holds exactly the template and one device of each type.
proc template_cell {{width 1.44}} {
    set shapes [dict create]
    foreach {name span} $zu::template::rails {
        lassign $span y0 y1
        dict lappend shapes metal1 [list 0 $y0 $width $y1]
    }
    foreach name {VBN VPC VBP} {
        lassign [zu::template::stripe_span $name] y0 y1
        dict lappend shapes metal3 [list 0 $y0 $width $y1]
    }
    lassign $zu::template::nwell y0 y1
    set overhang $zu::template::nwell_overhang
    dict lappend shapes nwell [list -$overhang $y0 [expr {$width + $overhang}] $y1]
    dict lappend shapes psubdiff [list 0 -0.15 $width 0.15]
    dict lappend shapes nsubdiff [list 0 3.63 $width 3.93]
    dict lappend shapes pdiff [list 0.12 2.06 [expr {$width - 0.12}] 2.36]
    dict lappend shapes ndiff [list 0.12 0.70 [expr {$width - 0.12}] 1.14]
    return $shapes
}

# Replaces the first box of a layer with the same box moved by dx, dy.
proc moved {shapes layer index dx dy} {
    set boxes [dict get $shapes $layer]
    lassign [lindex $boxes $index] x0 y0 x1 y1
    lset boxes $index [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    dict set shapes $layer $boxes
    return $shapes
}

proc refused {shapes pattern {width 1.44}} {
    set faults [zu::template::check $shapes $width]
    if {![llength $faults]} {
        error "a cell off the template was accepted"
    }
    if {[lsearch -glob $faults $pattern] < 0} {
        error "faults {$faults} do not name '$pattern'"
    }
}

set step $zu::template::grid

case "template: a cell exactly on the template passes" {
    expect_equal [zu::template::check [template_cell] 1.44] {}
}

case "template: a cell split into pieces that tile the template passes" {
    set shapes [template_cell]
    lassign [zu::template::stripe_span VPC] y0 y1
    set mid [expr {($y0 + $y1) / 2.0}]
    set stripes [dict get $shapes metal3]
    lset stripes 1 [list 0 $y0 1.44 $mid]
    lappend stripes [list 0 $mid 0.70 $y1] [list 0.70 $mid 1.44 $y1]
    dict set shapes metal3 $stripes
    dict lappend shapes via2 [list 0.60 1.60 0.80 1.76]
    expect_equal [zu::template::check $shapes 1.44] {}
}

foreach {layer index name} {metal1 0 VSS metal1 1 VDD metal3 0 VBN metal3 1 VPC metal3 2 VBP} {
    foreach {direction dy} [list up $step down -$step] {
        case "template: $name moved $direction by one grid step is refused" {
            refused [moved [template_cell] $layer $index 0 $dy] "$name *"
        }
    }
}

foreach {layer name} {psubdiff ptap nsubdiff ntap} {
    foreach {direction dy} [list up $step down -$step] {
        case "template: $name strip moved $direction by one grid step is refused" {
            refused [moved [template_cell] $layer 0 0 $dy] "$name *"
        }
    }
}

foreach {direction dy} [list up $step down -$step] {
    case "template: NWell moved $direction by one grid step is refused" {
        refused [moved [template_cell] nwell 0 0 $dy] "NWell *"
    }
}

case "template: a rail short of the cell edge by one grid step is refused" {
    set shapes [template_cell]
    set rails [dict get $shapes metal1]
    lset rails 0 [list $step -0.22 1.44 0.22]
    dict set shapes metal1 $rails
    refused $shapes "VSS rail *"
}

case "template: a one-site cell is refused" {
    refused [template_cell 0.48] "width * minimum" 0.48
}

case "template: a two-site cell is accepted" {
    expect_equal [zu::template::check [template_cell 0.96] 0.96] {}
}

case "template: a width off the site grid is refused" {
    refused [template_cell 1.445] "width *" 1.445
}

case "template: pMOS diffusion one grid step below its band is refused" {
    refused [moved [template_cell] pdiff 0 0 -$step] "pdiff *"
}

case "template: nMOS diffusion one grid step above its band is refused" {
    set shapes [template_cell]
    dict set shapes ndiff [list [list 0.12 0.70 1.32 [expr {1.44 + $step}]]]
    refused $shapes "ndiff *"
}

case "template: Metal3 outside the stripes is refused" {
    set shapes [template_cell]
    dict lappend shapes metal3 {0.2 2.30 0.6 2.50}
    refused $shapes "Metal3 *"
}

case "template: a missing stripe is refused" {
    set shapes [template_cell]
    dict set shapes metal3 [lrange [dict get $shapes metal3] 0 1]
    refused $shapes "VBP stripe *"
}

# TEMPLATE LIMITS

proc replaced {shapes layer index box} {
    set boxes [dict get $shapes $layer]
    lset boxes $index $box
    dict set shapes $layer $boxes
    return $shapes
}

# The cell at a limit passes, and the cell one grid step past it has exactly the one fault.
proc limit {at past fault {width 1.44}} {
    expect_equal [zu::template::check $at $width] {}
    expect_equal [zu::template::check $past $width] [list $fault]
}

foreach {where index box} {
    "left of the cell"   0 {-0.005 -0.22 1.44 0.22}
    "right of the cell"  0 {0 -0.22 1.445 0.22}
    "below the VSS rail" 0 {0 -0.225 1.44 0.22}
    "above the VDD rail" 1 {0 3.56 1.44 4.005}
} {
    case "template: Metal1 one grid step $where is refused" {
        set cell [template_cell]
        limit $cell [replaced $cell metal1 $index $box] "Metal1 at {$box} lies outside the cell or beyond a rail"
    }
}

foreach {where box} {
    "past its left overhang"  {-0.245 1.75 1.68 4.17}
    "past its right overhang" {-0.24 1.75 1.685 4.17}
    "below its band"          {-0.24 1.745 1.68 4.17}
    "above its band"          {-0.24 1.75 1.68 4.175}
} {
    case "template: NWell one grid step $where is refused" {
        set cell [template_cell]
        limit $cell [replaced $cell nwell 0 $box] "NWell at {$box} lies outside its band"
    }
}

# tie strip cover
foreach {kind layer where at past} {
    ptap psubdiff "one grid step short of the left edge"
        {{0 -0.15 1.44 0.15}} {{0.005 -0.15 1.44 0.15}}
    ptap psubdiff "with a gap of one grid step"
        {{0 -0.15 0.72 0.15} {0.72 -0.15 1.44 0.15}} {{0 -0.15 0.72 0.15} {0.725 -0.15 1.44 0.15}}
    ptap psubdiff "one grid step thinner than its band"
        {{0 -0.15 1.44 0.15}} {{0 -0.145 1.44 0.15}}
    ntap nsubdiff "one grid step short of the right edge"
        {{0 3.63 1.44 3.93}} {{0 3.63 1.435 3.93}}
    ntap nsubdiff "with a gap of one grid step"
        {{0 3.63 0.72 3.93} {0.72 3.63 1.44 3.93}} {{0 3.63 0.72 3.93} {0.725 3.63 1.44 3.93}}
    ntap nsubdiff "one grid step thinner than its band"
        {{0 3.63 1.44 3.93}} {{0 3.63 1.44 3.925}}
} {
    case "template: $kind strip $where is refused" {
        set cell [template_cell]
        set band [dict get {ptap {-0.15 to 0.15} ntap {3.63 to 3.93}} $kind]
        limit [dict replace $cell $layer $at] [dict replace $cell $layer $past] \
            "$kind strip does not cover y $band across the cell"
    }
}

# tie strip band
foreach {kind layer where box band} {
    ptap psubdiff below {0 -0.155 1.44 0.15} {-0.15 to 0.15}
    ptap psubdiff above {0 -0.15 1.44 0.155} {-0.15 to 0.15}
    ntap nsubdiff below {0 3.625 1.44 3.93}  {3.63 to 3.93}
    ntap nsubdiff above {0 3.63 1.44 3.935}  {3.63 to 3.93}
} {
    case "template: $kind strip one grid step $where its band is refused" {
        set cell [template_cell]
        limit $cell [replaced $cell $layer 0 $box] "$kind at {$box} lies outside y $band"
    }
}

# diffusion band
foreach {name kind where at past band} {
    pMOS pdiff "above its band"      {0.12 2.06 1.32 3.24} {0.12 2.06 1.32 3.245} {2.06 to 3.24}
    nMOS ndiff "below its band"      {0.12 0.48 1.32 1.14} {0.12 0.475 1.32 1.14} {0.48 to 1.44}
    pMOS pdiff "left of the cell"    {0 2.06 1.32 2.36}    {-0.005 2.06 1.32 2.36} {2.06 to 3.24}
    pMOS pdiff "right of the cell"   {0.12 2.06 1.44 2.36} {0.12 2.06 1.445 2.36} {2.06 to 3.24}
    nMOS ndiff "left of the cell"    {0 0.70 1.32 1.14}    {-0.005 0.70 1.32 1.14} {0.48 to 1.44}
    nMOS ndiff "right of the cell"   {0.12 0.70 1.44 1.14} {0.12 0.70 1.445 1.14} {0.48 to 1.44}
} {
    case "template: $name diffusion one grid step $where is refused" {
        set cell [template_cell]
        limit [replaced $cell $kind 0 $at] [replaced $cell $kind 0 $past] "$kind at {$past} lies outside y $band"
    }
}

# width
foreach {name width} {zero 0 "minus two sites" -0.96} {
    case "template: a width of $name is refused" {
        expect_equal [zu::template::check [template_cell $width] $width] [list "width $width is not positive"]
    }
}

# COVERAGE

case "coverage: a gap in the lowest slab gives the least cover" {
    set boxes {{0 0 0.4 0.1} {0.5 0 1 0.1} {0 0.1 1 0.3}}
    expect_near [zu::template::covered $boxes 0 1 0 0.3] 0.9
}

case "coverage: a gap in the highest slab gives the least cover" {
    set boxes {{0 0 1 0.2} {0 0.2 0.4 0.3} {0.5 0.2 1 0.3}}
    expect_near [zu::template::covered $boxes 0 1 0 0.3] 0.9
}

case "coverage: overlapping pieces are counted once" {
    set boxes {{0 0 0.6 0.3} {0.4 0 1 0.3}}
    expect_near [zu::template::covered $boxes 0 1 0 0.3] 1.0
}

# MAGIC FILE READER

set good_mag "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 1\n<< metal1 >>\nrect 0 -44 96 44\n<< labels >>\nrlabel metal1 0 0 0 0 0 VSS\nport 1 nsew\n<< end >>\n"

case "reader: rects come back in um under magscale 1 2" {
    set shapes [zu::template::read_mag $good_mag]
    lassign [lindex [dict get $shapes metal1] 0] x0 y0 x1 y1
    expect_near $x1 0.48
    expect_near $y0 -0.22
}

case "reader: a file without magscale is in lambda of 0.01 um" {
    set text "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 -22 48 22\n<< end >>\n"
    lassign [lindex [dict get [zu::template::read_mag $text] metal1] 0] x0 y0 x1 y1
    expect_near $x1 0.48
}

case "reader: a file that is not a Magic layout fails" {
    expect_error "*not a Magic layout*" { zu::template::read_mag "GDSII\n" }
}

case "reader: a layout of another kit fails" {
    expect_error "*nokit*" { zu::template::read_mag "magic\ntech nokit\n<< end >>\n" }
}

case "reader: a file cut short fails" {
    expect_error "*cut short*" { zu::template::read_mag "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 10 10\n" }
}

case "reader: a rect with three numbers fails" {
    expect_error "*four numbers*" { zu::template::read_mag "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 10\n<< end >>\n" }
}

case "reader: a rect with a word in it fails" {
    expect_error "*not an integer*" { zu::template::read_mag "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 ten 10\n<< end >>\n" }
}

case "reader: an unknown line fails" {
    expect_error "*cannot read*" { zu::template::read_mag "magic\ntech ihp-sg13g2\nboundary 0 0 1 1\n<< end >>\n" }
}

case "reader: a layout with subcells fails" {
    expect_error "*subcells*" { zu::template::read_mag "magic\ntech ihp-sg13g2\nuse sg13_lv_nmos d1\n<< end >>\n" }
}

case "reader: a magscale after the first rect fails" {
    expect_error "*magscale after*" { zu::template::read_mag "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 10 10\nmagscale 1 2\n<< end >>\n" }
}

# PIN TRACKS

proc expect_tracks {got want} {
    foreach g $got w $want {
        expect_near $g $w
    }
}

case "pin tracks: a pad on a track takes its neighbour to the right" {
    expect_tracks [zu::template::pin_tracks 1.915 right] {1.92 2.40}
}

case "pin tracks: a pad on a track takes its neighbour to the left" {
    expect_tracks [zu::template::pin_tracks 1.915 left] {1.44 1.92}
}

case "pin tracks: a pad 0.10 um off a track counts as on it" {
    expect_tracks [zu::template::pin_tracks 2.02 right] {1.92 2.40}
    expect_tracks [zu::template::pin_tracks 1.82 left] {1.44 1.92}
}

case "pin tracks: a pad 0.105 um off a track is refused" {
    expect_error "*0.105 um from the nearest Metal2 track*" { zu::template::pin_tracks 2.025 left }
}

case "pin tracks: a pad 0.105 um short of a track is refused" {
    expect_error "*0.105 um from the nearest Metal2 track*" { zu::template::pin_tracks 1.815 right }
}

case "pin tracks: a side that is neither left nor right fails" {
    expect_error "*left or right*" { zu::template::pin_tracks 1.92 up }
}

case "pin tracks: a centre that is not a number fails" {
    expect_error "*must be a number*" { zu::template::pin_tracks abc left }
}
