zu::begin zu_nbuf -n_top 1.44 -p_bottom 2.36
zu::read_sizes [file join $root cells zu_nbuf.cdl] zu_nbuf

# WIDTHS THE LAYOUT HOLDS
# The source, cascode and first tree device share one diffusion, so zu::chain
# also refuses them unless their widths are equal.
zu::width_range {MN1 MN2} 0.30 0.31
zu::width_range {MDP1 MDP2} 0.74 1.40
zu::width_range {MN8 MN7 MN5 MN6} 0.30 0.30
zu::width_range {MN3 MN4} 0.74 0.74
zu::fingers MDP1 2
zu::fingers MDP2 2

# NMOS ROW
# VSS MN8 ncas MN7 nsrc MN5 nf | MN3 Y_F | MN1 VPC | MN2 Y_T | MN4 nt | MN6 nsrc
# The switch contacts stop short of the diffusion ends, which leaves the nsrc
# wire its wide-rail spacing (M1.e) from VSS.
# The row starts where the gate of MN5 meets a Metal2 track, and its last break
# is widened so that MN6 meets one too, for the input pins.
set row [list [zu::item MN8] [zu::item MN7] [zu::item MN5] | [zu::item MN3 near 90] | \
    [zu::item MN1 far] | [zu::item MN2] | [zu::item MN4 near 90] | [zu::item MN6]]
set start [zu::align_start $zu::edge_margin $row MN5]
set row [zu::align_break $start $row MN6]
set columns [zu::chain $start $row]
lassign $columns vss ncas nsrc nf nf2 yf yf2 vpc1 vpc2 yt yt2 nt nt2 nsrc2
set vpc [zu::template::snap [expr {($vpc1 + $vpc2) / 2.0}]]

# PMOS ROW
# VPC MDP2 Y_T MDP2 VPC MDP1 Y_F MDP1 VPC, centred on the pair source
set diodes [zu::chain [zu::column_start $vpc 2 [zu::size MDP1A l]] \
    [list [zu::item MDP2A] [zu::item MDP2B] [zu::item MDP1A] [zu::item MDP1B]]]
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
set half_wire [expr {$zu::rule::metal1_width / 2.0}]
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
set source_y [expr {$tall0 - $zu::rule::metal1_space - $half_wire}]
set limit [expr {[lindex [dict get $zu::template::rails VSS] 1] + $zu::rule::metal1_wide_space}]
if {$source_y - $half_wire < $limit - 1e-9} {
    error "nsrc wire at $source_y is too close to VSS"
}
zu::strip $nsrc [expr {$source_y - $half_wire}] $s1
zu::strip $nsrc2 [expr {$source_y - $half_wire}] $s1
zu::wire metal1 [list $nsrc $source_y $nsrc2 $source_y]

# Y_F
zu::strip $yf2 $s0 $pad1
zu::rect metal1 [expr {$yf2 - $zu::strip_half}] $pad0 [lindex [zu::device MN4 pad] 2] $pad1
zu::strip $pyf $pad0 $p1
zu::rect metal1 [lindex [zu::device MDP1A pad] 0] $dpad0 [lindex [zu::device MDP1B pad] 2] $dpad1

# Y_T
zu::strip $yt $bot0 $s1
zu::rect metal1 [expr {$yf2 - $zu::via_end}] $bot0 [expr {$yt + $zu::strip_half}] $bot1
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
set ring [expr {$p1 + $zu::rule::metal1_space + $half_wire}]
foreach x [list $pvpc1 $pvpc $pvpc2] {
    zu::strip $x $p0 [expr {$ring + $half_wire}]
}
zu::wire metal1 [list $pvpc1 $ring $pvpc2 $ring]

# GATES ON STRIPES
zu::gate_to_stripe MN7 VPC 1.95
zu::gate_to_stripe MN8 VBN 1.95

# PINS
zu::input_pin A_T MN5 right 1.95
zu::input_pin A_F MN6 left 1.95
zu::pin Y_F [expr {$yf2 - $zu::strip_half}] $pad0 [lindex [zu::device MN4 pad] 2] $pad1 output
zu::pin Y_T [expr {$yf2 - $zu::via_end}] $bot0 [expr {$yt + $zu::strip_half}] $bot1 output

zu::finish $outdir {A_T A_F Y_T Y_F}
