Circuit
=======

The zuphase buffers zu_pbuf and zu_nbuf are SCAL-D gates as described in
"A True Single-Phase Energy-Recovery Multiplier", Section II.A, re-sized for
SG13G2 thin-oxide devices at 1.2 V and sized on their extracted layouts.
Every other logic cell of the library keeps the sense amplifier, diodes,
current source, switches and load devices of these two cells and replaces
only the evaluation tree (zu_nxor2 and zu_pmaj3, Two-level trees).

Gate netlists
-------------

The P gate is the plan's reading of "A True Single-Phase Energy-Recovery
Multiplier", Section II.A. The N gate is its dual. Every device changes
type, the current source hangs from VSS and is biased by VBN, the diodes are
pMOS, and the bulks follow the row wells (pMOS on VDD, nMOS on VSS). In the
N tree a literal A is an nMOS gated by A_T that pulls the branch of Y_F
(node nf), so the switch on that branch (MN3) is the one on Y_F and is gated
by Y_T.

======  ==================  ==================  ====  ==================  ==================  ====
Part    P device            d g s b             Type  N device            d g s b             Type
======  ==================  ==================  ====  ==================  ==================  ====
pair    MP1                 Y_F Y_T VPC VDD     pMOS  MN1                 Y_F Y_T VPC VSS     nMOS
pair    MP2                 Y_T Y_F VPC VDD     pMOS  MN2                 Y_T Y_F VPC VSS     nMOS
diode   MDN1                Y_F Y_F VPC VSS     nMOS  MDP1                Y_F Y_F VPC VDD     pMOS
diode   MDN2                Y_T Y_T VPC VSS     nMOS  MDP2                Y_T Y_T VPC VDD     pMOS
source  MP8A                ncasf VBP VDD VDD   pMOS  MN8A                ncasf VBN VSS VSS   nMOS
source  MP8B                ncast VBP VDD VDD   pMOS  MN8B                ncast VBN VSS VSS   nMOS
casc.   MP7A                nsrc VPC ncasf VDD  pMOS  MN7A                nsrc VPC ncasf VSS  nMOS
casc.   MP7B                nsrc VPC ncast VDD  pMOS  MN7B                nsrc VPC ncast VSS  nMOS
tree    MP5 (A, to Y_T)     nt A_F nsrc VDD     pMOS  MN5 (A, on Y_F)     nf A_T nsrc VSS     nMOS
tree    MP6 (not A, Y_F)    nf A_T nsrc VDD     pMOS  MN6 (not A, Y_T)    nt A_F nsrc VSS     nMOS
switch  MP3                 Y_T Y_F nt VDD      pMOS  MN3                 Y_F Y_T nf VSS      nMOS
switch  MP4                 Y_F Y_T nf VDD      pMOS  MN4                 Y_T Y_F nt VSS      nMOS
load    MC1                 VDD Y_F VDD VDD     pMOS  MC1                 VSS Y_F VSS VSS     nMOS
load    MC2                 VDD Y_T VDD VDD     pMOS  MC2                 VSS Y_T VSS VSS     nMOS
======  ==================  ==================  ====  ==================  ==================  ====

The plan names the P diodes DN1 and DN2, and we name the N diodes DP1 and
DP2. In the CDL they carry an M prefix (MDN1, MDP1) because CDL takes the
element type from the first letter, and a name starting with D is a junction
diode.

The current source is drawn as two halves, one on each side of the cell's
axis, because a single source cannot be placed on the axis of a mirrored
row. Each half has its own cascode node (ncasf on the F side, ncast on the T
side), and both feed the tree's common source nsrc, so the pair of halves is
one source of twice the width of each.

Both cells have the ports ``A_T A_F Y_T Y_F VDD VSS VPC VBP VBN`` in that
order. VBN has no connection inside zu_pbuf and VBP has none inside
zu_nbuf.

Load devices
------------

Each output rail carries a MOS load with its gate on the rail and its drain,
source and bulk on a supply. Coupling inside the cell (Y_T to Y_F, each rail
to VPC) pulls a floating losing rail after the winner, and capacitance to a
quiet net dilutes that pull. Without the loads the extracted chain gives
wrong bits (Results).

The type is chosen from its C-V curve. The losing rail of a gate holds near
the gate's precharge level, and the winning rail swings away from it:

- A P gate's rails precharge low, and its winner rises with VPC. A pMOS on
  VDD is in strong inversion at the low level and depleted near VDD, so it
  loads the holding rail fully and the rising rail little. An nMOS on VSS
  does the opposite.
- An N gate's rails precharge high, and its winner falls with VPC. An nMOS
  on VSS is in strong inversion at the high level and off near VSS, so it is
  the N gate's load.

The C-V bench (``benches/sizing/cv.sh``, one device of W 0.50 um and
L 0.48 um, gate capacitance from an AC current at 1 MHz with the gate swept
in 0.05 V steps) gives the fraction of each device's strong-inversion
capacitance at the precharge levels of the schematic chain (``precharge_p``
and ``precharge_n`` of chain_typ_200 and chain_slow_100 on commit 52d8f12):

===============  =======  ==============  ==================  ==================
Corner           Rail     Holding level   nMOS on VSS         pMOS on VDD
===============  =======  ==============  ==================  ==================
typ_1p20V_25C    P        0.35 V          69.8 %              99.1 %
typ_1p20V_25C    N        0.79 V          96.0 %              73.4 %
slow_1p08V_125C  P        0.31 V          62.8 %              97.3 %
slow_1p08V_125C  N        0.71 V          94.5 %              66.2 %
===============  =======  ==============  ==================  ==================

The figures come from ``benches/sizing/cv.sh`` on commit 80dfe75. The
strong-inversion capacitance of the nMOS (3.257 fF at typ) lies 12% under a
hand calculation from the kit's oxide thickness (toxo of 2.2404 nm gives
15.41 fF/um2, so 3.70 fF), and the pMOS (2.992 fF) 29% under its own (toxo
1.9704 nm, 4.21 fF). A run at L 2.48 um, which was not kept, gave the same
shortfall per area, so it lies in the pMOS model and not in the bench.

The extracted buffers hold their rails higher (``recovery_p_low`` 0.462 V and
``recovery_n_high`` 0.695 V in x_long1_typ_200, Results). There the table of
``cv_w100_typ`` (W 1.00 um, L 0.50 um, at typ) gives 97.9% for the pMOS on
VDD against 84.2% for the nMOS on VSS at the P level, and 94.1% for the nMOS
against 88.4% for the pMOS at the N level, so the order is the same.

We therefore use the C-V-correct types: a pMOS on VDD in zu_pbuf and an nMOS
on VSS in zu_nbuf, W 0.80 um and L 0.50 um. Both lie in the cell's main row,
where each needs room (Layout). The planned types would have fitted in the
other row without widening the cell. On the schematic long chain at equal
gate area, the chosen types give more margin and less energy than the
planned ones (Results, Load type).

T/F symmetry
------------

A difference between the T and F sides of a gate, in capacitance or in
device junctions, is an offset that a chain of gates accumulates until a bit
flips. Every logic cell is therefore drawn so that its extracted netlist is
invariant under a permutation of its nets that maps the T side onto the F
side. The permutation is the ``*.SYMMETRY`` line of the cell's CDL, and every
net that it does not name maps onto itself.

========  =========================================================================
Cell      Permutation
========  =========================================================================
zu_pbuf   Y_T:Y_F A_T:A_F nt:nf ncast:ncasf
zu_nbuf   Y_T:Y_F A_T:A_F nt:nf ncast:ncasf
zu_nxor2  Y_T:Y_F B_T:B_F nto:nfo nti:nfi nbt1:nbf1 nbt2:nbf2 ncast:ncasf
zu_pmaj3  Y_T:Y_F A_T:A_F B_T:B_F C_T:C_F nt:nf xt:xf yt:yf ncast:ncasf
========  =========================================================================

``make symmetry`` runs ``cells/lib/symmetry.tcl`` on build/extracted/CELL.spice
of every logic cell after extraction, and a cell outside the tolerance stops
``make`` and ``make test``. The check compares:

- each capacitance C(a,b) with its image C(p(a),p(b)), a missing image
  counting as zero. A capacitance to a quiet net (VDD, VSS, VBP or VBN) is
  held to the quiet tolerance, every other one (to VPC, to another signal or
  to an internal net) to the moving tolerance;
- each transistor with an image of the same model, width and length, its
  terminals permuted (drain and source may be exchanged), matched one to one,
  whose junction areas and perimeters agree within 1%. A junction on the
  device's own bulk net is shorted and is not compared;
- for a pair that the permutation maps onto itself (a ``*.BALANCE`` line,
  A_T:A_F of zu_nxor2), the capacitance of its two rails to each net that
  the line names (Y_T, Y_F and VPC) against each other.

======================  ==========  ==============================================
Tolerance               Value       Makefile variable
======================  ==========  ==============================================
moving nets             0.05 fF     SYMMETRY_TOLERANCE
quiet nets              0.20 fF     SYMMETRY_QUIET_TOLERANCE
balanced pair           0.05 fF     BALANCE_TOLERANCE
======================  ==========  ==============================================

The tolerances come from the long chain with the asymmetry planted
(x_long1_skew_typ_200, Results, Planted asymmetry). We allow a difference
to cost about 10 mV of the steady margin, a quarter of the least spare
margin above the threshold at a rated corner (about 45 mV, in x_long2_slow_100). A
one-sided 0.05 fF to VPC on every stage cost 10.3 mV. To VSS, 10 mV is
about 0.7 fF, and we hold quiet nets to 0.20 fF (2.2 mV) because the present
cells meet it with room to spare and a tighter bound catches a layout
change sooner.

On the cells of commit efacb34 every pair lies inside both tolerances. The
worst differences, as ``make symmetry`` prints them, are:

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair
     - Worst to moving nets
     - Worst to quiet nets
   * - zu_pbuf
     - Y_T:Y_F
     - 0.029 fF, C(Y_T,A_F) against C(Y_F,A_T)
     - 0.028 fF, C(Y_T,VSS) against C(Y_F,VSS)
   * - zu_pbuf
     - A_T:A_F
     - 0.029 fF, C(A_T,Y_F) against C(A_F,Y_T)
     - 0.001 fF
   * - zu_nbuf
     - Y_T:Y_F
     - 0.029 fF, C(Y_T,A_F) against C(Y_F,A_T)
     - 0.035 fF, C(Y_T,VSS) against C(Y_F,VSS)
   * - zu_nbuf
     - A_T:A_F
     - 0.029 fF, C(A_T,Y_F) against C(A_F,Y_T)
     - 0.001 fF

The rest of the differences (nt:nf and ncast:ncasf) are 0.002 fF or less.

On the cells of commit 8779dd2 the two-level cells lie inside all three
tolerances. zu_nxor2 lies at the moving tolerance itself (``make symmetry``
prints 0.050 fF, C(Y_T,VPC) 0.453 fF against C(Y_F,VPC) 0.404 fF), because
the crossing's Metal2 of Y_T lies under the VPC stripe and its branched
layout leaves no room for Y_F's stub. Its worst quiet difference is 0.071 fF
(C(Y_T,VSS)), and the balance of A is 0.015 fF (C(A_T,Y_F) against
C(A_F,Y_F)). zu_pmaj3 gives 0.043 fF (C(Y_T,VPC) against C(Y_F,VPC)) and
0.084 fF (C(Y_T,VSS)), and every input pair lies within 0.021 fF.
Both remaining differences come from the one place where the layout cannot
be a mirror image, the crossing of the two output rails (Layout).

Layout
------

``cells/lib/gate.tcl`` draws the whole gate for both cell types. The F side
lies left of the cell's vertical axis and the T side is its mirror image,
so only the nets of the permutation change under the mirror.

- The main row holds the devices of the gate's own type. From the axis
  outward on each side lie the tree (whose common source nsrc is the column
  on the axis), the switch, the pair, the load of the other side's rail, and
  the source half. A break in the diffusion separates parts of different
  widths, and Metal1 bridges the breaks within one net.
- The other row holds only the diodes. Each diode's source column lies under
  its side's pair source, so one Metal2 stub carries VPC to both.
- The switch, the pair and the load of one side are gated by the same rail.
  Their gates are bare and joined by one poly strap below the main row, with
  its contact beyond the pair's VPC column.
- Y_T and Y_F must exchange sides once, because each side's drain column is
  the other side's gate net. They cross at the axis between the gate
  contacts and the other row, on two Metal1 levels: Y_F by a Metal1 jog on
  the track at axis + 0.24, Y_T by a Metal2 hop from the track at
  axis - 0.24 to the one at axis + 0.72. The crossing is the only part of the
  cell that is not its own mirror image. A short Metal2 stub on Y_F at the
  image of the hop's upper via, which lies beside the VPC stripe, keeps the
  coupling of both rails to VPC alike.
- The upper crossing level keeps 0.45 um from the input pins, so that the
  longer run of Y_F under them couples little more than Y_T's.
- The cell is an odd number of sites wide, so the axis lies midway between
  two Metal2 tracks, and both pairs of pins lie on those two tracks (the
  template note, Pins).

The two-level cells use the same step with these differences:

- Each side's tree is one diffusion from a break at the axis out to its
  switch, in the order of the Euler path of its network, and its gates have
  no contact in the main row. Each gate's poly runs inward, across both
  crossing levels, to a Metal1 input bar on its pair's level beyond the
  lower crossing level (the template note, Pins).
- Tree nets that appear on more than one column are joined by Metal1 beyond
  the strips (xt and xf of zu_pmaj3) or by Metal2 over them (nt and nf of
  zu_pmaj3). nsrc joins the strap by Metal2 from a via on its strip in
  zu_pmaj3 and by a Metal1 column in zu_nxor2. The axis break of zu_pmaj3
  is widened until every via on a strip keeps M2.b from the crossing's
  Metal2, which adds 0.73 um.
- In zu_nxor2 the innermost device of each side is the switch of that
  side's inner stack. Its drain is the other side's rail, so Y_T on the left
  joins the crossing's Metal2 and Y_F on the right the Metal1 jog, and its
  gate contact lies on the upper level, which carries the other rail.
- The crossing's Metal2 lands on the outer track at axis - 0.72, so both
  inner tracks stay free beside the input levels, and there is no stub on
  Y_F. The upper level is Metal1 within one track of the crossing's vias and
  Metal2 from there out to the switch columns, because the two crossing
  levels would otherwise run side by side in Metal1 across the tree (New
  cells).
- The lower level lies 0.70 um from the main row, where the diodes' gate
  heads keep a poly space from the gate straps, and each input level follows
  0.365 um further in. A_T's level of zu_nxor2 lies another 0.16 um in,
  which halves the capacitance between the rails of A.

zu_nxor2 is 39 sites (18.72 um) and zu_pmaj3 37 sites (17.76 um) wide.

Every net of the permutation and the source's middle nets carry a label in
the layout, so that an extraction without LVS (as in the fault
nbuf_load_removed) still names them.

Both buffers are 27 sites (12.96 um) wide, against 17 and 18 sites of the
earlier asymmetric layouts. The width comes from the mirrored source halves,
the loads in the main row and four breaks on each side, where the tree, the
switch and the pair have different widths. A tree as wide as the switch, or
a switch as narrow as the pair, would each save two sites, but both gave
wrong bits on the extracted long chain, in scratch runs on earlier states of
the sizes that were not kept.

Device sizes
------------

The sizes are written only in the CDL of the two cells, and the sizing
benches read them from there. The generators refuse a width outside the
range that their layout holds (``zu::width_range``). The kit's device
generator draws only widths on a 0.01 um step, and any other width stops at
the generator's bounding-box check.

=========================  ==========  =====  ======  ======  =================
Devices                    Part        Type   W (um)  L (um)  Allowed W (um)
=========================  ==========  =====  ======  ======  =================
MP1, MP2                   pair        pMOS   0.30    0.13    0.30 to 0.76
MDN1, MDN2                 diode       nMOS   0.30    0.30    0.30
MP8A, MP8B                 source      pMOS   0.30    0.50    0.30 to 0.60
MP7A, MP7B                 cascode     pMOS   0.30    0.24    0.30 to 0.60
MP5, MP6                   tree        pMOS   0.34    0.13    0.30 to 0.76
MP3, MP4                   switch      pMOS   0.76    0.13    0.30 to 0.76
MC1, MC2                   load        pMOS   0.80    0.50    0.30 to 0.80
MN1, MN2                   pair        nMOS   0.30    0.21    0.30 to 0.54
MDP1, MDP2                 diode       pMOS   0.90    0.13    0.60 to 0.90
MN8A, MN8B                 source      nMOS   0.30    0.50    0.30 to 0.60
MN7A, MN7B                 cascode     nMOS   0.30    0.20    0.30 to 0.60
MN5, MN6                   tree        nMOS   0.30    0.13    0.30 to 0.80
MN3, MN4                   switch      nMOS   0.54    0.18    0.30 to 0.54
MC1, MC2                   load        nMOS   0.80    0.50    0.30 to 0.80
=========================  ==========  =====  ======  ======  =================

zu_nxor2 and zu_pmaj3 take every other device from the buffer of their type
and differ in these:

=========================  ==========  =====  ======  ======  =================
Devices                    Part        Type   W (um)  L (um)  Allowed W (um)
=========================  ==========  =====  ======  ======  =================
MPAT ... MPCF2 (ten)       tree        pMOS   0.34    0.13    0.34 to 0.37
MP3, MP4                   switch      pMOS   0.70    0.13    0.30 to 0.70
MNAF1 ... MNAT2 (eight)    tree        nMOS   0.30    0.13    0.30 to 0.54
MN3A, MN3B, MN4A, MN4B     switch      nMOS   0.54    0.18    0.30 to 0.54
=========================  ==========  =====  ======  ======  =================

The tree of zu_pmaj3 must be at least 0.34 um wide so that the vias on its
strips keep M2.b from the upper crossing level, and at most 0.37 um so that
its outer link clears the source strap below the VDD rail.

The N diodes are drawn as two fingers each. Only the committed sizes have
been drawn and checked in DRC and LVS; the ranges are those of the
generators' width checks.

The sizes were chosen on the extracted long chains (x_long1 and x_long2 at
both rated corners) in scratch runs on variants of the CDL, which were not
kept, so this paragraph gives their direction and no figures. The pair keeps
its small size of the schematic study, because its gate capacitance couples
the losing rail to VPC through the winner's channel, and a pair of W 0.60 um
and L 0.26 um gave wrong bits. The P diodes are longer than in the schematic
study (L 0.30 um against 0.20 um), which raised the margin with a fan-out of
two at typ_1p20V_25C above the threshold, while L 0.13 um gave wrong bits.
Halving the loads gave wrong bits too, and doubling them cost margin.

Bias
----

=====  ============  ===================  ===================
Pin    Expression    typ_1p20V_25C        slow_1p08V_125C
=====  ============  ===================  ===================
VBP    vdd - 0.70    0.50 V               0.38 V
VBN    0.50          0.50 V               0.50 V
=====  ============  ===================  ===================

The sizing benches read the values from ``bias.inc`` and signoff from the
``bias`` key of signoff/zuphase.toml, so the two must agree.

Operation in simulation
-----------------------

- Recovery. As VPC falls, the high rail of a P gate follows it through its
  cross-coupled device and then through its diode, and both rails end near
  one nMOS diode drop above the VPC trough. The N gate charges both rails
  to about VDD less one pMOS diode drop.
- Evaluation. Around its own trough (P) or peak (N) the cascodes conduct and
  the tree steers the source current into one branch. The switch on the
  other branch is gated by the rising output and closes.
- Sense. The cross-coupled pair then drives the winning rail with VPC while
  the losing rail stays near the precharge level, held there by its load.

The sizes balance two failures. With weak diodes the recovery is incomplete,
so the rails start the next evaluation apart in the direction of the
previous bit, the margin of a bit that differs from the previous one falls
from stage to stage, and the chain ends with wrong bits. With strong diodes
the rails are clamped one diode drop from VPC while the source injects, and
the evaluation leaves only a small difference. The loads slow the recovery
too, so the margins of the transition bits (bits 10 and 13 of the pattern)
are the least ones in every extracted run.

Two-level trees
---------------

zu_nxor2 and zu_pmaj3 keep every device of the buffer of their type and
replace only the tree. Both trees are dual-rail and complete: for every
input vector exactly one branch conducts, so the source current always has
one path. The tree devices of each cell share one size, because each side's
tree is one diffusion.

zu_pmaj3 (P) has two networks from nsrc that share no node. The branch of
Y_T (node nt) conducts when AB + AC + BC is 1, as A in series with B or C,
in parallel with B in series with C. The branch of Y_F (node nf) is the same
network gated by the true rails. A literal of a P tree is a pMOS gated by the
false rail.

=========  ==================  ==========  =========  ==================
Device     d g s               Branch      Device     d g s
=========  ==================  ==========  =========  ==================
MPAF       xt A_F nsrc         Y_T (nt)    MPAT       xf A_T nsrc
MPBF2      nt B_F xt           Y_T         MPBT2      nf B_T xf
MPCF2      nt C_F xt           Y_T         MPCT2      nf C_T xf
MPBF1      yt B_F nsrc         Y_T         MPBT1      yf B_T nsrc
MPCF1      nt C_F yt           Y_T         MPCT1      nf C_T yf
=========  ==================  ==========  =========  ==================

zu_nxor2 (N) has four stacks of two devices, B nearest the source, and each
stack feeds its rail through its own switch. XOR is negated by negating one
input, so any permutation that exchanges Y_T and Y_F maps one input pair (A)
onto itself. With one switch on each rail, the tree's output nodes (or the B
rails) then have to cross the axis, and a crossing of nt and nf measured
0.20 fF between C(nf,nsrc) and C(nt,nsrc) in a scratch layout that was not
kept. With a switch for each stack, the inner stack of each side feeds the
other side's rail through a switch at the axis, whose drain and gate land on
the crossing of the outputs that the buffers already have.

=========  ===================  =================  =========  ===================
Device     d g s                Conducts for       Device     d g s
=========  ===================  =================  =========  ===================
MNBF2      nbf2 B_F nsrc        A = 1, B = 0       MNBT2      nbt2 B_T nsrc
MNAT1      nfo A_T nbf2         (Y_F, Y = 1)       MNAT2      nto A_T nbt2
MN3A       Y_F Y_T nfo                             MN4B       Y_T Y_F nto
MNBF1      nbf1 B_F nsrc        A = 0, B = 0       MNBT1      nbt1 B_T nsrc
MNAF1      nti A_F nbf1         (Y_T, Y = 0)       MNAF2      nfi A_F nbt1
MN4A       Y_T Y_F nti                             MN3B       Y_F Y_T nfi
=========  ===================  =================  =========  ===================

The right-hand devices are the images of the left-hand ones, and they
conduct for the vectors with B exchanged (A = 1, B = 1 to Y_T through MN4B,
and A = 0, B = 1 to Y_F through MN3B).

The deepest series stack of both cells is five devices from the supply to
the output rail (source, cascode, two tree devices, switch), one more than
in the buffers.

Each cell's permutation and, for zu_nxor2, its self-mapped pair are in its
CDL and in the table under T/F symmetry. A's devices lie at mirrored places
on both sides of zu_nxor2 (common centroid), and a ``*.BALANCE`` line holds
the two rails of A to equal capacitance to Y_T, Y_F and VPC.

Testbenches
-----------

The decks are in benches/sizing and are run by ``benches/sizing/run.sh``
with the deck names as arguments (every ``*.sp`` deck when none are given,
which needs ``make extract`` first for the ``x_*`` decks). SIZING_JOBS sets
the number of runs at a time (4 by default), each with one ngspice thread in
its own folder build/sizing/DECK with the kit's .spiceinit. The figures are
printed by .meas in build/sizing/DECK/ngspice.log, and the script then
prints them with ``benches/sizing/report.tcl``.

The top decks (``DECK.sp``), ``bias.inc``, ``cv.inc`` and ``recovery.inc``
are written by hand. The generator ``benches/sizing/decks.tcl`` writes the
other include files, which are committed and say so in their first line,
and build/sizing/zuphase_cells.spice, the four logic cells for ngspice taken
from their CDL with an X prefix on every device. The decks named ``x_*`` run
on the netlists that ``signoff extract`` writes from the layouts of all four
instead (``run.sh`` stops and names a netlist that is missing), and
the decks named ``x_*_noload_*`` on those netlists without their load devices
(every transistor with its gate on an output rail and its other terminals on
one supply), which ``run.sh`` removes with ``sizing.tcl unloaded``.

A margin is the differential swing V(Y_T) - V(Y_F) at a sampling point,
with its sign turned so that the right value gives a positive number.
Every chain is driven by a zu_nbuf (stage 0, not judged) whose inputs are
ideal full-rail levels that change at the VPC troughs (50 ps edges), with
the pattern 1 0 0 1 1 0 1 0 0 0 1 1 1 0. The first two bits flush the
chain, so each stage is judged at 12 sampling points. Stage s holds bit k
(counted from 0) at t = (k + 1 + s/2) T.

==================  ==========================================================
Bench               Circuit
==================  ==========================================================
chain.inc           four stages, each output driving the next stage and one
                    more buffer of the same type; ``c_wire`` on every judged
                    output rail and ``c_term`` on the outputs of the extra
                    buffers and after stage 4
long1.inc,          16 judged stages, P at odd and N at even stages, and a
long2.inc,          last zu_pbuf that is not judged; every output drives the
long4.inc           next stage and no, one or three more buffers of the same
                    type; ``c_ground`` to VSS and ``c_vpc`` to VPC on every
                    output rail
long1_skew.inc      long1 with ``c_skew_vpc`` from every Y_T to VPC and
                    ``c_skew_ground`` from every Y_T to VSS
stack_p.inc,        a gate whose tree is three devices deep, as in a 3-input
stack_n.inc         sum cell (the study of the first cells)
nxor2_fo1.inc,      four judged stages with zu_nxor2 at stage 2 or zu_pmaj3
nxor2_fo2.inc,      at stage 3 (Gate chains); its output drives one or two
pmaj3_fo1.inc,      cells of the next stage and carries ``c_out``, every
pmaj3_fo2.inc       other output ``c_ground`` and ``c_vpc``
nxor2_skew.inc      nxor2_fo1 with ``c_skew_y_t``, ``c_skew_y_f`` and
                    ``c_skew_vpc`` from A_T of zu_nxor2 to each net of its
                    ``*.BALANCE`` line
==================  ==========================================================

On the extracted cells, each output rail carries the cell's own wiring, so
the decks add only the route beyond the cell: 0.5 fF to ground for a fan-out
of one and 1.5 fF for a fan-out of two (``c_ground``, and ``c_wire`` of the
four-stage chain, which has a fan-out of two). A fan-out of four adds 30 um
of Metal2 route at 0.462 fF per um, 13.9 fF a rail. The figure comes from
Magic's extraction with the kit's tech of a minimum-width Metal2 wire
between two neighbours at minimum pitch (0.41 um), counted as ground:
0.007 fF per um to the substrate and 0.228 fF per um to each neighbour, with
the wire drawn 100 um and 200 um long to remove its ends. The wire alone has
0.073 fF per um, at the 0.48 um track pitch 0.336 fF per um, and Metal3 at
minimum pitch 0.448 fF per um. These layouts were drawn for the measurement
and were not kept.

Figures of a long chain:

- ``least`` is the least margin of all 16 judged stages and ``leastN`` that
  of stage N; ``steady`` is the least margin of stages 13 to 16. The first
  wrong bit is at the first stage whose margin at some bit is negative.
- ``energy_vdd``, ``energy_vpc``, ``energy_vbp`` and ``energy_vbn`` integrate
  v times i of each supply over stages 13 to 16 (and their route to VPC),
  which draw their supplies through zero-volt sources, over 12 periods from
  10 T, divided by 4 gates and 12 periods. This is the paper's E_cycle
  expression ("A True Single-Phase Energy-Recovery Multiplier", Section VII)
  with VPC as the ideal offset sinusoid VA (1 - cos wt), so energy returned
  to VPC counts negative.
- The levels ``level_p_*`` and ``level_n_*`` are the lowest and highest
  winning (high) and losing (low) rail of stages 13 to 16 at their sampling
  points.

The decks named ``*_ladder_*``, ``*_skew_*`` and ``*_mismatch_*`` run one
deck several times from a loop in their control block, and the report gives
each step's least, steady and first wrong bit (for a gate chain, its stage
and vector lines). The unit tests of
``tests/test_energy.tcl`` check the energy integration against the analytic
energy of an RC, of a capacitor on VPC that must net to zero, and of
resistors on the other supplies, within 1%.

Gate chains
~~~~~~~~~~~

A gate chain is numbered as chain.inc, with stage 0 an N driver that is not
judged, P at odd and N at even stages, and a last zu_pbuf after stage 4
that is not judged. The cell under test sits at the stage of its type
(zu_nxor2 at 2, zu_pmaj3 at 3). Input A comes down the chain of stages 0 to
one before the cell, and every other input down a chain of its own of the
same depth and cell types, from its own driver. Each input therefore comes
from a cell of the other type, and every input bit k reaches the cell at the
same period. The inputs are written as vectors in port order:

========  =====================  ===============================================================
Cell      Flush                  Judged vectors
========  =====================  ===============================================================
zu_nxor2  11 10                  00 01 00 10 00 00 11 01 11 10 10 01 01 10 11 11 00
zu_pmaj3  011 110                000 001 000 010 011 001 101 100 110 010 100 111 011 111 101
                                 110 000
========  =====================  ===============================================================

The judged vectors of zu_nxor2 follow every vector with every vector, and
those of zu_pmaj3 follow every output value with every vector, so each
vector is judged at least twice, once after each output value. The
generator refuses a pattern that misses a pair, and a pair counts only when
both of its bits are judged. The margins of the cell's stage carry the
vector of their bit (``margin3_06_011``), and the report gives the least
margin of every judged stage (checked against ``leastN``) and of every
vector, marked when it lies below 0.40 V.

The schematic decks put ``c_ground`` 1.5 fF and ``c_vpc`` 0.4 fF on every
output rail, as long1 does, and ``c_out`` 1.5 fF (fan-out one) or 2.5 fF
(fan-out two) on the cell's output. The ``x_*`` decks put 0.5 fF on every
output and 0.5 fF or 1.5 fF on the cell's output, with no ``c_vpc``.

The skew decks (``nxor2_skew_NET_typ_200`` and ``x_nxor2_skew_NET_typ_200``,
NET one of vpc, yt and yf) step one of the three capacitances through 0,
0.1, 0.2, 0.5 and 1 fF. A_T of zu_nxor2 is the output of stage 1, so the
planted capacitance also loads that zu_pbuf.

Results
-------

Extracted cells
~~~~~~~~~~~~~~~

The decks of this part ran on the final cells of commit efacb34::

    make cells extract
    SIZING_JOBS=6 benches/sizing/run.sh x_long1_typ_200.sp x_long1_slow_100.sp \
        x_long2_typ_200.sp x_long2_slow_100.sp x_chain_typ_200.sp \
        x_chain_slow_100.sp x_chain_slow_200.sp x_long1_slow_200.sp

The eight decks took 7 min 56 s of wall time at six runs at a time, on a
machine that other runs shared.

================  ===============  =========  =======  =========  ==========  ================
Deck              Corner           Frequency  Fan-out  Least (V)  Steady (V)  First wrong bit
================  ===============  =========  =======  =========  ==========  ================
x_long1_typ_200   typ_1p20V_25C    200 MHz    1        0.498      0.498       none
x_long1_slow_100  slow_1p08V_125C  100 MHz    1        0.456      0.456       none
x_long2_typ_200   typ_1p20V_25C    200 MHz    2        0.451      0.451       none
x_long2_slow_100  slow_1p08V_125C  100 MHz    2        0.446      0.446       none
x_chain_typ_200   typ_1p20V_25C    200 MHz    2        0.455                  none
x_chain_slow_100  slow_1p08V_125C  100 MHz    2        0.449                  none
x_chain_slow_200  slow_1p08V_125C  200 MHz    2        -0.345                 stage 3, bit 10
x_long1_slow_200  slow_1p08V_125C  200 MHz    1        -0.593     -0.593      stage 3, bit 10
================  ===============  =========  =======  =========  ==========  ================

Both long chains and the four-stage chain meet the 0.40 V threshold with
every bit right at both rated corners. Every least margin lies at bit 10 or
13, the first bit after a change of value. The slow corner at 200 MHz, a
goal and not a rating, gives wrong bits from stage 3 in both chains.

Least margin of each stage (``least0`` to ``least16``, V). Stage 0 is the
driver and is not judged.

=====  ====  ===============  ================  ===============  ================  ================
Stage  Type  x_long1_typ_200  x_long1_slow_100  x_long2_typ_200  x_long2_slow_100  x_long1_slow_200
=====  ====  ===============  ================  ===============  ================  ================
0      N     0.517            0.472             0.519            0.473             0.397
1      P     0.516            0.485             0.470            0.462             0.151
2      N     0.508            0.460             0.513            0.465             0.211
3      P     0.501            0.472             0.453            0.448             -0.029
4      N     0.505            0.457             0.511            0.463             -0.234
5      P     0.499            0.469             0.451            0.446             -0.461
6      N     0.505            0.456             0.511            0.462             -0.485
7      P     0.498            0.469             0.451            0.446             -0.491
8      N     0.505            0.456             0.511            0.462             -0.478
9      P     0.498            0.469             0.451            0.446             -0.501
10     N     0.505            0.456             0.511            0.462             -0.486
11     P     0.498            0.469             0.451            0.446             -0.514
12     N     0.505            0.456             0.511            0.462             -0.495
13     P     0.498            0.469             0.451            0.446             -0.570
14     N     0.505            0.456             0.511            0.462             -0.543
15     P     0.498            0.469             0.451            0.446             -0.592
16     N     0.504            0.456             0.510            0.462             -0.551
=====  ====  ===============  ================  ===============  ================  ================

Every long chain at a rated corner settles within 1 mV by stage 7 and holds
its margin to stage 16.

Least margin of each stage of the four-stage chain (``least0`` to
``least4``, V):

================  =======  =======  =======  =======  ==================
Deck              1 (P)    2 (N)    3 (P)    4 (N)    0 (driver, N)
================  =======  =======  =======  =======  ==================
x_chain_typ_200   0.471    0.514    0.455    0.512    0.520
x_chain_slow_100  0.463    0.465    0.449    0.463    0.474
x_chain_slow_200  0.104    0.127    -0.086   -0.345   0.368
================  =======  =======  =======  =======  ==================

Sampled levels of stages 13 to 16 of the fan-out-one chain (``level_*``, V):

================  ===============  ===============  ===============  ===============
Deck              P low            P high           N low            N high
================  ===============  ===============  ===============  ===============
x_long1_typ_200   0.538 to 0.622   1.119 to 1.166   0.014 to 0.020   0.524 to 0.589
x_long1_slow_100  0.476 to 0.564   1.031 to 1.055   0.011 to 0.019   0.474 to 0.541
================  ===============  ===============  ===============  ===============

The studies below (load window, planted asymmetry, mismatch, energy and load
type) ran on the cells of commit ed461d0. They differ from the final cells
only at the ends of the two lower crossing pieces, which moved by 25 nm on
Metal1 next to the axis so that a router's via fits on the inner track. On
ed461d0, x_long1_typ_200 gave 0.497 V and x_long2_slow_100 0.445 V, and the
symmetry figures of the two differ by at most 0.003 fF.

Load window
~~~~~~~~~~~

The fan-out-four decks (commit 2a3484b) and the ladders of route load
(``c_ground`` on every rail of the fan-out-one chain; typ_1p20V_25C on
2a3484b, slow_1p08V_125C on b956d2e) were run as::

    SIZING_JOBS=4 benches/sizing/run.sh x_long4_route_typ_200.sp \
        x_long4_route_slow_100.sp x_long1_ladder_typ_200.sp x_long1_ladder_slow_100.sp

Steady margin of the ladders in V, with every bit right unless a first wrong
bit is named:

=========  ================  ================
c_ground   x_long1_ladder    x_long1_ladder
           _typ_200          _slow_100
=========  ================  ================
0.5 fF     0.497             0.455
2 fF       0.490
4 fF       0.450
6 fF       0.396             0.411
8 fF       0.339
10 fF      0.285             0.307
12 fF      0.233
14 fF      0.172             0.205
18 fF      wrong from        wrong from
           stage 4, bit 10   stage 6, bit 10
=========  ================  ================

The row of 0.5 fF is x_long1 (Extracted cells). The slow ladder starts at
6 fF, because the lighter loads pass at the rated corners. With a fan-out of
four and 30 um of Metal2 route (13.9 fF a rail), both corners give wrong
bits: from stage 5 at typ_1p20V_25C (least -0.631 V) and from stage 9 at
slow_1p08V_125C (least -0.574 V). The four decks took 41 min of wall time
on a machine loaded with other runs.

The window of the buffers is therefore narrow. Beyond its own wiring and
loads, a rail holds 0.40 V at both rated corners with up to 4 fF of route
capacitance to quiet nets at a fan-out of one. At typ_1p20V_25C the limit
lies near 5.8 fF (between the steps of 4 and 6 fF), and at
slow_1p08V_125C above 6 fF. This is the figure that max_capacitance will
carry. 4 fF is about 9 um of Metal2 between quiet neighbours at minimum
pitch, or 55 um of lone Metal2.

The fan-out is limited too. x_long4_typ_200 (commit 373c53b), the
fan-out-four chain with no route, gives a steady margin of 0.323 V with
every bit right, so a fan-out of four misses the threshold at
typ_1p20V_25C even without route, while a fan-out of two with 1.5 fF passes
(x_long2_typ_200, 0.450 V).

Capacitance between the two rails of a pair is worse than capacitance to
ground. x_long1_pair_typ_200 (commit 373c53b) adds ``c_pair`` between the
rails of every output of the fan-out-one chain, as a route on adjacent
tracks would:

==========  ==============================================
c_pair      Result at typ_1p20V_25C, 200 MHz
==========  ==============================================
0 fF        0.497 V steady (x_long1_typ_200)
0.5 fF      0.340 V steady, every bit right
1 fF        wrong bits from stage 7
2 fF        wrong bits from stage 3
3 fF        wrong bits from stage 2
==========  ==============================================

Both decks were run as::

    SIZING_JOBS=2 benches/sizing/run.sh x_long1_pair_typ_200.sp x_long4_typ_200.sp

0.5 fF is about 2 um of two Metal2 rails on adjacent tracks at minimum
pitch, so the two rails of a pair must not be routed side by side (the
design review, row G1).

Planted asymmetry
~~~~~~~~~~~~~~~~~

x_long1_skew_typ_200 (commit faaa9d2) adds one-sided capacitance from every
Y_T of the fan-out-one chain to VPC, then to VSS::

    SIZING_JOBS=3 benches/sizing/run.sh x_long1_mismatch_typ_200.sp \
        x_long1_skew_typ_200.sp x_long1_noload_typ_200.sp

==================  ==============  ===============
Planted             Steady (V)      Cost (mV)
==================  ==============  ===============
nothing             0.4968
0.05 fF to VPC      0.4865          10.3
0.1 fF to VPC       0.4757          21.1
0.2 fF to VPC       0.4519          44.8
0.5 fF to VPC       0.3485          148.3
0.2 fF to VSS       0.4945          2.2
0.5 fF to VSS       0.4899          6.8
1 fF to VSS         0.4812          15.6
==================  ==============  ===============

Every step kept every bit right. One-sided coupling to VPC costs 206 to
224 mV per fF up to 0.2 fF and more beyond, and to VSS 11 to 16 mV per fF.
The design review of the plan found about 140 mV per fF to VPC on a
schematic chain. The tolerances of the symmetry check follow from this table
(T/F symmetry).

Mismatch
~~~~~~~~

x_long1_mismatch_typ_200 (commit faaa9d2, same run) uses the kit's
``mos_tt_mismatch`` library, which draws the threshold, mobility, width and
length of every device with agauss, and runs the fan-out-one chain once for
each seed from 1 to 10 (``setseed N``, then ``reset``, which draws every
device again).

=====  =========  ================  ==========
Seed   Least (V)  Where (least)     Steady (V)
=====  =========  ================  ==========
1      0.414      stage 5, bit 13   0.462
2      0.436      stage 13, bit 13  0.436
3      0.432      stage 3, bit 13   0.450
4      0.392      stage 1, bit 13   0.439
5      0.473      stage 13, bit 10  0.473
6      0.368      stage 7, bit 13   0.447
7      0.456      stage 14, bit 10  0.456
8      0.246      stage 11, bit 10  0.439
9      0.346      stage 5, bit 13   0.414
10     0.433      stage 7, bit 10   0.473
=====  =========  ================  ==========

Every bit of every sample is right, and every steady margin is above
0.40 V. Because each stage draws its own offsets, the least over all 16
stages is the figure to read: it falls under 0.40 V in four samples of ten,
to 0.246 V at the worst. This is a figure and not a gate.

Energy
~~~~~~

The energy per gate and cycle of the fan-out-one chain at typ_1p20V_25C,
with and without the load devices (x_long1_typ_200 on 0cc49ce, which also
measures the swing and recovery of stages 13 and 14, and
x_long1_noload_typ_200 on faaa9d2):

==========================  =========  =========  =========
Deck                        VDD (fJ)   VPC (fJ)   Total (fJ)
==========================  =========  =========  =========
x_long1_noload_typ_200      4.953      5.214      10.166
x_long1_typ_200             5.843      6.623      12.466
difference                  0.890      1.409      2.300
==========================  =========  =========  =========

VBP and VBN carry less than 0.001 fJ. Without its loads the chain gives
wrong bits from stage 5 (least -0.357 V), so the two decks do not switch
alike, and the figure without the load is for comparison only.

The load's own loss shows in VPC. The winning rail charges the load from
VPC as it swings, and returns that charge through its diode, which drops
the recovery voltage. So the added VPC energy per gate is about the load's
charge over the swing times that drop. From x_long1_typ_200 the P winner
swings from 0.462 V (``recovery_p_low``) to 1.168 V
(``recovery_p_high``) with a mean drop of 0.556 V (``recovery_p_drop``), and
the N winner from 0.695 V to 0.012 V with 0.586 V. The charge of one load
device (W 0.80, L 0.50) is 0.8 times the integral of the C-V curve of the
W 1.00, L 0.50 device of ``cv_w100_typ`` (``benches/sizing/cv.sh``) over that
swing, by the trapezoid rule on its 0.05 V steps: 2.257 fC for the pMOS on
VDD and 2.279 fC for the nMOS on VSS. The loss is then
2.257 fC x 0.556 V = 1.255 fJ for a P gate and 2.279 fC x 0.586 V =
1.335 fJ for an N gate, 1.295 fJ per gate on average, against 1.409 fJ
measured from VPC (ratio 0.92). A factor of 2 or a sign error would show
plainly. The added VDD energy (0.890 fJ) is not in this calculation. The
loaded rails resolve more slowly, so the source injects for longer before
the switches close.

Load type
~~~~~~~~~

The schematic long chain (long1, c_ground 1.5 fF and c_vpc 0.4 fF a rail)
was run with the load devices of both options at equal gate area (W 0.50,
L 0.48), and without them, on commit 0cc49ce::

    SIZING_JOBS=4 benches/sizing/run.sh long1_mc_none_typ_200.sp \
        long1_mc_planned_typ_200.sp long1_mc_swapped_typ_200.sp
    SIZING_JOBS=3 benches/sizing/run.sh long1_mc_none_slow_100.sp \
        long1_mc_planned_slow_100.sp long1_mc_swapped_slow_100.sp

==============================  =================  ==================  ===========  ============
Loads                           typ 200 MHz (V)    slow 100 MHz (V)    Energy typ   Energy slow
==============================  =================  ==================  ===========  ============
none                            wrong from         wrong from          10.103 fJ    10.288 fJ
                                stage 7, bit 10    stage 7, bit 10
planned (nMOS in P, pMOS in N)  0.480              0.440               12.596 fJ    12.905 fJ
chosen (pMOS in P, nMOS in N)   0.488              0.450               12.373 fJ    12.788 fJ
==============================  =================  ==================  ===========  ============

The margins are the steady ones and equal the least. At equal area the
chosen types give 8 mV more margin at typ_1p20V_25C and 10 mV at
slow_1p08V_125C, for less energy.

New cells
~~~~~~~~~

The gate chains are the decks of commit ee09b09 (9404e97 changes no deck).
The schematic ones ran on its CDL. The ``x_*`` ones ran twice, first on the
cells that it holds from commit 2ffd670 and then on the cells of commit
8779dd2, whose layouts were changed after the first run::

    SIZING_JOBS=3 benches/sizing/run.sh nxor2_fo1_typ_200.sp nxor2_fo1_slow_100.sp \
        nxor2_fo2_typ_200.sp nxor2_fo2_slow_100.sp pmaj3_fo1_typ_200.sp \
        pmaj3_fo1_slow_100.sp pmaj3_fo2_typ_200.sp pmaj3_fo2_slow_100.sp
    make cells extract
    SIZING_JOBS=6 benches/sizing/run.sh x_nxor2_fo1_typ_200.sp x_nxor2_fo1_slow_100.sp \
        x_nxor2_fo2_typ_200.sp x_nxor2_fo2_slow_100.sp x_pmaj3_fo1_typ_200.sp \
        x_pmaj3_fo1_slow_100.sp x_pmaj3_fo2_typ_200.sp x_pmaj3_fo2_slow_100.sp

The eight schematic decks took 6 min 20 s of wall time, three runs at a
time, and the eight ``x_*`` decks 4 min 32 s with six. The four zu_nxor2
decks ran once more, four at a time, on the cells of 8779dd2, because that
commit changed zu_nxor2 alone. Every bit of every deck is right.

On the first layouts both cells missed the threshold everywhere, the
cell's stage giving 0.230 V to 0.373 V. C(Y_T,Y_F) was 1.57 fF in zu_pmaj3
and 1.91 fF in zu_nxor2 against 0.77 fF and 0.79 fF in the buffers, and
C(A_T,A_F) of zu_nxor2 was 0.68 fF. Scratch netlists with these two
capacitances set back to the buffers' values reached the threshold at
fan-out one. The crossing levels of Y_T and Y_F had run side by side in
Metal1 across the whole tree, so the upper level now runs in Metal2 beyond
one track of the crossing (Layout), and A_T's bar of zu_nxor2 lies 0.16 um
further from A_F's. On the cells of 8779dd2 C(Y_T,Y_F) is 0.82 fF (zu_pmaj3)
and 1.00 fF (zu_nxor2), and C(A_T,A_F) is 0.34 fF.

Least margin of each vector of the cell under test on the extracted cells
of 8779dd2, in V, with the bit where it lies:

========  =======  ============  ============  ============  ============
Cell      Vector   typ, FO 1     typ, FO 2     slow, FO 1    slow, FO 2
========  =======  ============  ============  ============  ============
zu_nxor2  AB=00    0.453 (04)    0.448 (04)    0.411 (04)    0.410 (04)
zu_nxor2  AB=01    0.451 (03)    0.443 (03)    0.410 (03)    0.407 (03)
zu_nxor2  AB=10    0.430 (05)    0.421 (05)    0.389 (05)    0.386 (05)
zu_nxor2  AB=11    0.431 (10)    0.425 (10)    0.389 (10)    0.388 (10)
zu_pmaj3  ABC=000  0.500 (18)    0.446 (18)    0.470 (18)    0.444 (18)
zu_pmaj3  ABC=001  0.403 (07)    0.334 (07)    0.406 (07)    0.354 (07)
zu_pmaj3  ABC=010  0.416 (11)    0.343 (11)    0.413 (11)    0.359 (11)
zu_pmaj3  ABC=011  0.383 (06)    0.296 (06)    0.386 (06)    0.314 (06)
zu_pmaj3  ABC=100  0.434 (09)    0.362 (09)    0.421 (09)    0.370 (09)
zu_pmaj3  ABC=101  0.422 (08)    0.350 (08)    0.417 (08)    0.364 (08)
zu_pmaj3  ABC=110  0.392 (10)    0.321 (10)    0.397 (10)    0.342 (10)
zu_pmaj3  ABC=111  0.503 (13)    0.458 (13)    0.473 (13)    0.450 (13)
========  =======  ============  ============  ============  ============

Least margin of each stage on the extracted cells of 8779dd2 (V):

========  =====  ========  =========  =========  ==========  ==========
Chain     Stage  Cell      typ, FO 1  typ, FO 2  slow, FO 1  slow, FO 2
========  =====  ========  =========  =========  ==========  ==========
zu_nxor2  1      zu_pbuf   0.393      0.394      0.403       0.404
zu_nxor2  2      zu_nxor2  0.430      0.421      0.389       0.386
zu_nxor2  3      zu_pbuf   0.407      0.434      0.408       0.425
zu_nxor2  4      zu_nbuf   0.487      0.492      0.436       0.442
zu_pmaj3  1      zu_pbuf   0.510      0.510      0.481       0.481
zu_pmaj3  2      zu_nbuf   0.499      0.500      0.453       0.453
zu_pmaj3  3      zu_pmaj3  0.383      0.296      0.386       0.314
zu_pmaj3  4      zu_nbuf   0.480      0.480      0.430       0.433
========  =====  ========  =========  =========  ==========  ==========

zu_nxor2 meets the threshold at typ_1p20V_25C with both fan-outs and misses
it at slow_1p08V_125C by 14 mV at worst. zu_pmaj3 misses it at both corners,
by up to 104 mV with a fan-out of two, so both stay on the pending list with
these figures. The zu_pbuf that drives A of zu_nxor2 misses it by 7 mV at
typ, while the same buffer gives 0.510 V in the chain of zu_pmaj3. It sees
C(A_T,A_F) and the coupling of A_F to B (Misses and caveats). The least
vectors of zu_pmaj3 are those in which one series path of the tree conducts
and the other network's A device charges its internal node (ABC=011 at bit
6, after 010), and 000 and 111, where both paths conduct, have the most
margin.

On the schematic netlists every margin is at least 0.452 V. The least of
the cell's stage is 0.495 V, 0.501 V, 0.452 V and 0.459 V for zu_nxor2 (typ
fan-out one and two, slow fan-out one and two), and 0.535 V, 0.488 V,
0.494 V and 0.474 V for zu_pmaj3, in both cells at the vectors that are
least on the extracted cells (AB=10 or 01, ABC=011).

The tree and switch sizes of both CDLs were kept. Scratch runs on variants
of the CDL, on the first layouts, which were not kept, gave this direction.
On the schematic netlists a narrower switch of zu_nxor2 gave more margin
and a wider tree of zu_pmaj3 made little difference, while a narrower
switch of zu_pmaj3 cost margin. On the extracted cells a wider tree and a
narrower switch of zu_pmaj3 both cost margin, and neither a narrower switch
nor a wider tree of zu_nxor2 raised the least margin of its chain. The
variants were not run again on the cells of 8779dd2.

Balance of A in zu_nxor2
~~~~~~~~~~~~~~~~~~~~~~~~

The skew decks plant one-sided capacitance from A_T of zu_nxor2 to one net
of its balance line at a time. The cost of a step is the largest drop, from
the step without planted capacitance, of the least margin of any judged
stage or any vector of the cell (mV, typ_1p20V_25C at 200 MHz, fan-out
one), with where it lies:

==========  ============  =================  ==================  =================
Planted     Netlist       To VPC             To Y_T              To Y_F
==========  ============  =================  ==================  =================
0.1 fF      schematic     13.4 (stage 1)     6.1 (stage 1)       6.1 (stage 1)
0.2 fF      schematic     26.7 (stage 1)     12.2 (stage 1)      12.2 (stage 1)
0.5 fF      schematic     66.7 (stage 1)     30.2 (stage 1)      30.2 (stage 1)
1 fF        schematic     135.2 (stage 1)    59.2 (stage 1)      62.2 (stage 1)
0.1 fF      extracted     5.3 (AB=01)        2.5 (AB=10)         7.4 (stage 3)
0.2 fF      extracted     11.2 (AB=01)       5.0 (AB=01)         14.8 (stage 3)
0.5 fF      extracted     33.1 (AB=01)       13.7 (AB=01)        37.4 (stage 3)
1 fF        extracted     93.1 (stage 1)     31.5 (AB=01)        75.9 (stage 3)
==========  ============  =================  ==================  =================

The reference steps give 0.495 V (schematic, stage 2) and 0.320 V
(extracted, stage 3). Every step kept every bit right. On the schematic
netlists the planted capacitance costs most in the zu_pbuf of stage 1,
whose output rail A_T it loads, at 134 mV per fF to VPC and 61 mV per fF to
either output. On the extracted cells the cost to VPC lies in the vectors
of the cell (53 to 56 mV per fF up to 0.2 fF), and the cost to Y_F in the
zu_pbuf of stage 3 (74 mV per fF), because a capacitance on Y_F alone also
makes the output pair unequal. About 10 mV of margin, as for the buffers,
is therefore 0.07 fF on the schematic and 0.13 fF on the extracted cells. A
balance tolerance of 0.05 fF, the moving-net tolerance of the symmetry
check, costs at most 6.7 mV on either. The extracted figures come from
the first layouts of 2ffd670 and were not run again on the cells of
8779dd2.

Cross-check of the swing
------------------------

The swing figures are not simulated again by signoff, so the unit tests
(``tclsh tests/all.tcl``) compare one of them with a second reading. The
case "sizing: the measured swing of stage 3 at bit 5 matches the waveform
within 5 mV" runs chain_typ_200 on the first six bits of the pattern (the
generator's short variant, in build/tests/sizing/short). It takes the
``swing3_05`` measure from the log, and reads both rails of stage 3 and VPC
from a ``wrdata`` file of the same run at t = 7.5 T, a time written into the
test and not taken from the generator. The two swings must agree within
5 mV, VPC must be at its peak there (stage 3 is a P gate), and the swing must
be negative because bit 5 is a 0. A gain of 2 in the differential source, a
sample on the wrong edge or a turned sense therefore fails the case.

Misses and caveats
------------------

- The slow corner at 200 MHz gives wrong bits in both extracted chains.
  200 MHz is a goal at that corner, and its rating is 100 MHz.
- Only the typical and slow corners were run, every run has ideal bias
  sources, and the decks model the route beyond a cell as capacitance to
  ground with no coupling to VPC or to the other rail.
- The stack decks and the schematic chain decks of the first study were not
  run again on these sizes.
- The sizes were chosen in scratch runs that were not kept; only the runs
  named in Results were kept.
- zu_nxor2 misses the 0.40 V threshold at slow_1p08V_125C and zu_pmaj3 at
  both rated corners on their extracted layouts, with every bit right (New
  cells). The balance of A in zu_nxor2 was run at typ_1p20V_25C only.
- A_F of zu_nxor2 couples 0.375 fF to each rail of B and A_T 0.094 fF,
  because A_F's bar lies next to B's. The permutation maps C(A_F,B_T) onto
  C(A_F,B_F), so the symmetry check passes it, and the balance line holds A
  against Y_T, Y_F and VPC only. Input pairs of zu_pmaj3 couple on one side
  to the neighbouring pair (C(B_F,C_F) 0.60 fF against C(B_F,C_T) near 0).
  No check of ours bounds coupling between input pairs of one phase yet.
