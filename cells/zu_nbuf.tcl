# SIZES
# Device sizes come from the schematic, so a size is changed in the CDL alone.
# MDP1 and MDP2 are drawn as two fingers each, which LVS merges.
set sizes [zu::cdl::read_sizes [file join $root cells zu_nbuf.cdl] zu_nbuf]
set sizes [zu::cdl::fingers $sizes MDP1 2]
set sizes [zu::cdl::fingers $sizes MDP2 2]

proc item {name {head near} {cover 100}} {
    global sizes
    lassign [dict get $sizes $name] type w l
    return [list $name $type $w $l $head $cover]
}

zu::begin zu_nbuf -n_top 1.44 -p_bottom 2.36

# NMOS ROW
# VSS MN8 ncas MN7 nsrc MN5 nf | MN3 Y_F | MN1 VPC | MN2 Y_T | MN4 nt | MN6 nsrc
# The switch contacts stop short of the diffusion ends, which leaves the nsrc
# wire its wide-rail spacing (M1.e) from VSS.
# The row starts where the gate of MN5 meets a Metal2 track, and its last break
# is widened so that MN6 meets one too, for the input pins.
set row [list [item MN8] [item MN7] [item MN5] | [item MN3 near 90] | \
    [item MN1 far] | [item MN2] | [item MN4 near 90] | [item MN6]]
set start [zu::align_start 0.12 $row MN5]
set row [zu::align_break $start $row MN6]
set columns [zu::chain $start $row]
lassign $columns vss ncas nsrc nf nf2 yf yf2 vpc1 vpc2 yt yt2 nt nt2 nsrc2
set vpc [zu::template::snap [expr {($vpc1 + $vpc2) / 2.0}]]

# PMOS ROW
# VPC MDP2 Y_T MDP2 VPC MDP1 Y_F MDP1 VPC, centred on the pair source
set pitch [expr {[lindex [dict get $sizes MDP1A] 2] + 0.38}]
set diodes [zu::chain [zu::template::snap [expr {$vpc - 2 * $pitch - 0.15}]] \
    [list [item MDP2A] [item MDP2B] [item MDP1A] [item MDP1B]]]
lassign $diodes pvpc1 pyt pvpc pyf pvpc2
if {abs($pvpc - $vpc) > 1e-6} {
    error "diode source $pvpc is not over the pair source $vpc"
}

zu::fit [lindex [zu::device MN6 diff] 2]

lassign [zu::device MN7 strip] s0 s1
lassign [zu::device MN3 strip] tall0 -
lassign [zu::device MDP1A strip] p0 p1
lassign [zu::device MN3 pad] - pad0 - pad1
lassign [zu::device MN1 pad] - bot0 - bot1
lassign [zu::device MDP1A pad] - dpad0 - dpad1
set near [expr {($pad0 + $pad1) / 2.0}]
set far [expr {($bot0 + $bot1) / 2.0}]

# BREAKS IN THE DIFFUSION
foreach {left right} {MN5 MN3 MN3 MN1 MN1 MN2 MN2 MN4 MN4 MN6} {
    zu::bridge $left $right
}

# VSS
zu::strip $vss -0.04 $s1

# NCAS
zu::strip $ncas $bot0 $s1

# NSRC
set source_y [expr {$tall0 - 0.26}]
if {$source_y - 0.08 < 0.44} {
    error "nsrc wire at $source_y is too close to VSS"
}
zu::strip $nsrc [expr {$source_y - 0.08}] $s1
zu::strip $nsrc2 [expr {$source_y - 0.08}] $s1
zu::wire metal1 [list $nsrc $source_y $nsrc2 $source_y]

# Y_F
zu::strip $yf2 $s0 $pad1
zu::rect metal1 [expr {$yf2 - 0.13}] $pad0 [lindex [zu::device MN4 pad] 2] $pad1
zu::strip $pyf $pad0 $p1
zu::rect metal1 [lindex [zu::device MDP1A pad] 0] $dpad0 [lindex [zu::device MDP1B pad] 2] $dpad1

# Y_T
zu::strip $yt $bot0 $s1
zu::rect metal1 [expr {$yf2 - 0.145}] $bot0 [expr {$yt + 0.13}] $bot1
zu::via1 $yf2 $far h
set gate [zu::device MN3 x]
zu::wire metal2 [list $yf2 $far $gate $far $gate $near]
zu::via1 $gate $near h
lassign [zu::device MN3 pad] x0 - x1 -
zu::rect metal1 $x0 $pad0 $x1 $dpad1
zu::strip $pyt $dpad0 $p1
zu::rect metal1 $x0 $dpad0 [lindex [zu::device MDP2B pad] 2] $dpad1

# VPC
set vpc_down [expr {($s0 + $s1) / 2.0}]
set vpc_up [expr {($p0 + $p1) / 2.0}]
zu::via1 $vpc $vpc_down h
zu::via1 $pvpc $vpc_up
zu::wire metal2 [list $vpc $vpc_down $vpc $vpc_up]
zu::via2 $vpc [dict get $zu::template::stripes VPC]
set ring [expr {$p1 + 0.26}]
foreach x [list $pvpc1 $pvpc $pvpc2] {
    zu::strip $x $p0 [expr {$ring + 0.08}]
}
zu::wire metal1 [list $pvpc1 $ring $pvpc2 $ring]

# GATES ON STRIPES
foreach {device stripe} {MN7 VPC MN8 VBN} {
    lassign [zu::device $device pad] x0 y0 x1 -
    set gate [zu::device $device x]
    set y [dict get $zu::template::stripes $stripe]
    zu::rect metal1 $x0 $y0 $x1 1.95
    zu::via1 $gate $near h
    zu::stub2 $gate $near $y
    zu::via2 $gate $y
}

# PINS
# Each input pad is stretched along the row so that two Metal2 tracks reach it.
foreach {name device side} {A_T MN5 right A_F MN6 left} {
    lassign [zu::device $device pad] x0 y0 x1 y1
    zu::rect metal1 $x0 $y0 $x1 1.95
    zu::pin_bar $name $device $side
}
zu::pin Y_F [expr {$yf2 - 0.13}] $pad0 [lindex [zu::device MN4 pad] 2] $pad1 output
zu::pin Y_T [expr {$yf2 - 0.145}] $bot0 [expr {$yt + 0.13}] $bot1 output

zu::finish $outdir {A_T A_F Y_T Y_F}
