zu::begin zu_pbuf -n_top 1.22 -p_bottom 2.14
zu::read_sizes [file join $root cells zu_pbuf.cdl] zu_pbuf

# WIDTHS THE LAYOUT HOLDS
# The source, cascode and first tree device share one diffusion, so zu::chain
# also refuses them unless their widths are equal.
zu::width_range {MP1 MP2} 0.30 0.52
zu::width_range {MDN1 MDN2} 0.49 0.74
zu::width_range {MP8 MP7 MP5 MP6} 0.30 0.55
zu::width_range {MP3 MP4} 1.00 1.00

# PMOS ROW
# VDD MP8 ncas MP7 nsrc MP5 nt | MP3 Y_T | MP2 VPC | MP1 Y_F | MP4 nf | MP6 nsrc
# The pair source is broken in two so that its Metal1 meets the minimum area.
# The switch contacts stop short of the diffusion ends, which leaves the nsrc
# wire its wide-rail spacing (M1.e) from VDD.
# The row starts where the gate of MP5 meets a Metal2 track, and its last break
# is widened so that MP6 meets one too, for the input pins.
set row [list [zu::item MP8] [zu::item MP7] [zu::item MP5] | [zu::item MP3 near 80] | \
    [zu::item MP2 far] | [zu::item MP1] | [zu::item MP4 near 80] | [zu::item MP6]]
set start [zu::align_start $zu::edge_margin $row MP5]
set row [zu::align_break $start $row MP6]
set columns [zu::chain $start $row]
lassign $columns vdd ncas nsrc nt nt2 yt yt2 vpc1 vpc2 yf yf2 nf nf2 nsrc2
set vpc [zu::template::snap [expr {($vpc1 + $vpc2) / 2.0}]]

# NMOS ROW
# Y_F MDN1 VPC MDN2 Y_T, with VPC under the source of the pair
set diodes [zu::chain [zu::column_start $vpc 1 [zu::size MDN1 l]] \
    [list [zu::item MDN1] [zu::item MDN2]]]
lassign $diodes nyf nvpc nyt
if {abs($nvpc - $vpc) > 1e-6} {
    error "diode source $nvpc is not under the pair source $vpc"
}

zu::fit [lindex [zu::device MP6 diff] 2]

lassign [zu::device MP7 strip] s0 s1
lassign [zu::device MP2 strip] q0 q1
lassign [zu::device MP3 strip] - tall1
lassign [zu::device MDN1 strip] n0 n1
lassign [zu::device MP3 pad] - pad0 - pad1
lassign [zu::device MP2 pad] - top0 - top1
lassign [zu::device MDN1 pad] - dpad0 - dpad1
set near [expr {($pad0 + $pad1) / 2.0}]
set half_wire [expr {$zu::rule::metal1_width / 2.0}]
set far [expr {($top0 + $top1) / 2.0}]

# BREAKS IN THE DIFFUSION
foreach {left right} {MP5 MP3 MP3 MP2 MP2 MP1 MP1 MP4 MP4 MP6} {
    zu::bridge $left $right
}

# VDD
zu::strip $vdd $s0 3.60

# NCAS
zu::strip $ncas $s0 [expr {$far + $half_wire}]

# NSRC
set source_y [expr {$tall1 + $zu::rule::metal1_space + $half_wire}]
set limit [expr {[lindex [dict get $zu::template::rails VDD] 0] - $zu::rule::metal1_wide_space}]
if {$source_y + $half_wire > $limit + 1e-9} {
    error "nsrc wire at $source_y is too close to VDD"
}
zu::strip $nsrc $s0 [expr {$source_y + $half_wire}]
zu::strip $nsrc2 $s0 [expr {$source_y + $half_wire}]
zu::wire metal1 [list $nsrc $source_y $nsrc2 $source_y]

# Y_T
zu::strip $yt2 $pad0 $q1
zu::rect metal1 [expr {$yt2 - $zu::strip_half}] $pad0 [lindex [zu::device MP4 pad] 2] $pad1
zu::strip $nyt $n0 $pad1
zu::rect metal1 [lindex [zu::device MDN2 pad] 0] $dpad0 [expr {$nyt + $zu::strip_half}] $dpad1

# Y_F
zu::strip $yf $s0 $top1
zu::rect metal1 [expr {$yt2 - $zu::via_end}] $top0 [expr {$yf + $zu::strip_half}] $top1
zu::via1 $yt2 $far h
set gate [zu::device MP3 x]
zu::wire metal2 [list $yt2 $far $gate $far $gate $near]
zu::via1 $gate $near h
lassign [zu::device MP3 pad] x0 - x1 -
zu::rect metal1 $x0 $dpad0 $x1 $pad1
zu::strip $nyf $n0 $dpad1
zu::rect metal1 $x0 $dpad0 [lindex [zu::device MDN1 pad] 2] $dpad1

# VPC
set vpc_up [expr {($q0 + $q1) / 2.0}]
set vpc_down [expr {($n0 + $n1) / 2.0}]
zu::strip $nvpc $n0 $n1
zu::via1 $vpc $vpc_up h
zu::via1 $nvpc $vpc_down
zu::wire metal2 [list $vpc $vpc_up $vpc $vpc_down]
zu::via2 $vpc [dict get $zu::template::stripes VPC]

# GATES ON STRIPES
zu::gate_to_stripe MP7 VPC 1.50
zu::gate_to_stripe MP8 VBP 1.50

# PINS
zu::input_pin A_F MP5 right 1.50
zu::input_pin A_T MP6 left 1.50
zu::pin Y_T [expr {$yt2 - $zu::strip_half}] $pad0 [lindex [zu::device MP4 pad] 2] $pad1 output
zu::pin Y_F [expr {$yt2 - $zu::via_end}] $top0 [expr {$yf + $zu::strip_half}] $top1 output

zu::finish $outdir {A_T A_F Y_T Y_F}
