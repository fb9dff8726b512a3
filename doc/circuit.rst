Circuit
=======

The zuphase logic cells are SCAL-D gates as described in "A True
Single-Phase Energy-Recovery Multiplier", Section II.A, sized again for the
SG13G2 thin-oxide devices at 1.2 V. zu_pbuf is the P buffer and zu_nbuf the
N buffer. zu_nxor2 and zu_pmaj3 keep every part of the buffer of their type
and replace only the evaluation tree (Two-level trees).

Gate netlists
-------------

The P gate is our reading of "A True Single-Phase Energy-Recovery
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

The diodes carry an M prefix in the CDL (MDN1, MDP1) because CDL takes the
element type from the first letter, and a name starting with D is a junction
diode.

The current source is drawn as two halves, one on each side of the cell's
axis, because a single source cannot be placed on the axis of a mirrored
row. Each half has its own cascode node (ncasf on the F side, ncast on the T
side), and both feed the tree's common source nsrc, so the two halves act as
one source of twice the width of each.

Each output rail carries a MOS load with its gate on the rail and its drain,
source and bulk on a supply (Load type). Coupling inside the cell, from Y_T
to Y_F and from each rail to VPC, pulls a floating losing rail after the
winner, and capacitance to a quiet net dilutes that pull.

========  ===================================  ===================
Cell      Signal ports                         Supplies and biases
========  ===================================  ===================
zu_pbuf   A_T A_F Y_T Y_F                      VDD VSS VPC VBP VBN
zu_nbuf   A_T A_F Y_T Y_F                      VDD VSS VPC VBP VBN
zu_nxor2  A_T A_F B_T B_F Y_T Y_F              VDD VSS VPC VBP VBN
zu_pmaj3  A_T A_F B_T B_F C_T C_F Y_T Y_F      VDD VSS VPC VBP VBN
========  ===================================  ===================

The CDL lists the ports in this order. VBN has no connection inside a P cell
and VBP none inside an N cell.

Operation
---------

A P gate evaluates around the VPC trough and holds its value at the VPC
peak, where it is sampled. An N gate evaluates around the peak and is
sampled at the trough.

- Recovery. As VPC falls, the high rail of a P gate follows it through its
  cross-coupled device and then through its diode, and both rails end near
  one nMOS diode drop above the VPC trough. The N gate charges both rails to
  about VDD less one pMOS diode drop.
- Evaluation. Around its own trough (P) or peak (N) the cascodes conduct and
  the tree steers the source current into one branch. The switch on the
  other branch is gated by the rising output and closes.
- Sense. The cross-coupled pair then drives the winning rail with VPC while
  the losing rail stays near the precharge level, held there by its load.

The sizes balance two failures. With weak diodes the recovery is
incomplete, so the rails start the next evaluation apart in the direction of
the previous bit, the margin of a bit that differs from the previous one
falls from stage to stage, and a chain ends with wrong bits. With strong
diodes the rails are clamped one diode drop from VPC while the source
injects, and the evaluation leaves only a small difference. The loads slow
the recovery too, so the least margins of a chain lie at the bits that
follow a change of value.

Layout
------

``cells/lib/gate.tcl`` draws the whole gate for both cell types. The F side
lies left of the cell's vertical axis and the T side is its mirror image, so
only the nets of the permutation (T/F symmetry) change under the mirror.

- The main row holds the devices of the gate's own type. From the axis
  outward on each side lie the tree, whose common source nsrc is the column
  on the axis, the switch, the pair, the load of the other side's rail and
  the source half. A device wider than its row is drawn as fingers that
  share their diffusion (Device sizes). A break in the diffusion separates
  neighbours of different widths or nets, Metal1 bridges the breaks within
  one net, and loose pieces of an inner net are joined in Metal2 over their
  strips. Every output column reaches the upper crossing level, and every
  VPC and rail column is routed on its own.
- The other row holds only the diodes. Each diode's fingers run outward from
  a source column that lies under its side's pair source, so one Metal2 stub
  carries VPC to both.
- The source strap that joins the tree's common source to both source
  halves is Metal1. A Metal2 strap under the output crossing made C(Y_T,nsrc)
  exceed C(Y_F,nsrc) past the symmetry tolerance in scratch builds, which
  were not kept.
- The switch, the pair and the load of one side are gated by the same rail.
  Their gates are joined by one poly strap below the main row.
- Y_T and Y_F must exchange sides once, because each side's drain column is
  the other side's gate net. They cross at the axis between the gate
  contacts and the other row on two levels, Y_F by a Metal1 jog and Y_T by
  a Metal2 hop. The crossing is the only part of the cell that is not its
  own mirror image. In the buffers a short Metal2 stub on Y_F at the image
  of the hop's upper via, beside the VPC stripe, keeps the coupling of both
  rails to VPC alike.

The two-level cells use the same step with these differences:

- Each side's tree is one diffusion from a break at the axis out to its
  switch, in the order of the Euler path of its network. Each gate's poly
  runs inward across both crossing levels to a Metal1 input bar beyond them.
- In zu_nxor2 the innermost device of each side is the switch of that
  side's inner stack, in three fingers. Its drain is the other side's rail,
  so its inner column lands on the crossing of the outputs and its outer
  drain column reaches the lower crossing level.
- The upper crossing level is Metal1 only within one track of the
  crossing's vias and Metal2 from there out to the switch columns, because
  two levels side by side in Metal1 across the tree couple Y_T to Y_F.
  C(Y_T,Y_F) was 1.57 fF in zu_pmaj3 and 1.91 fF in zu_nxor2 with both
  levels in Metal1 (the cells of commit 2ffd670), against 0.77 fF and
  0.79 fF in the buffers, and 0.82 fF and 1.00 fF after the change (the
  cells of commit 8779dd2).
- A_T's bar of zu_nxor2 lies further in than the spacing of the other input
  levels would put it. This halved the capacitance between the rails of A,
  from 0.68 fF (2ffd670) to 0.34 fF (8779dd2).
- Every gate on one side of a tree takes a rail of one sense, so two input
  bars side by side couple the pairs in the sense that pulls one toward the
  other's value. A_F of zu_nxor2 and B of zu_pmaj3 therefore keep Metal1
  only where a router reaches them and run on to their gates in poly (the
  template note, Pins), and zu_pmaj3 puts C's level between A and B. In
  zu_nxor2 each rail of B rises in every P evaluation, and A_F alone lay
  beside B, so A_F took 0.62 fF of that kick against 0.09 fF for A_T (the
  cells of fcfa45a). On the cells of e61a315 A_T sees 0.19 fF and A_F
  0.22 fF to each rail of B. In zu_pmaj3 the worst coupling of one pair to
  another fell from 0.69 fF (B to C) to 0.38 fF, with 0.27 fF from A to C
  and 0.06 fF from A to B (the same cells).

The capacitances above are those of build/extracted/CELL.spice after
``make cells extract`` on each commit.

Every net of the permutation and the source's middle nets carry a label in
the layout, so that an extraction without LVS (as in the fault
nbuf_load_removed) still names them. The pins and their tracks follow the
template note (Pins).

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

Device sizes
------------

The sizes are written only in the CDL of each cell, and the generators and
sizing benches read them from there. The generators refuse a width outside
the range that their layout holds (``zu::width_range``). The kit's device
generator draws only widths on a 0.01 um step, and any other width stops at
the generator's bounding-box check. signoff checks the committed sizes on
every build. Both ends of every range were drawn in scratch builds of
commit 540eabb and passed DRC and LVS there, without the symmetry check.
The ranges of the two-level cells' trees after the input runs in poly
(commit 2561de9) and of their diodes at the present finger counts (commit
e61a315) were drawn and passed the same way.

The P cells, W as fingers times finger width where a device is drawn as
fingers (L in um):

==========================  ===========  ===========================  ===========================  =====
Part                        Devices      zu_pbuf W (um)               zu_pmaj3 W (um)              L
==========================  ===========  ===========================  ===========================  =====
pair                        MP1, MP2     0.75                         0.90                         0.13
diode (nMOS)                MDN1, MDN2   0.76 (2 x 0.38)              2.40 (3 x 0.80)              0.30;
                                                                                                   0.45 in
                                                                                                   zu_pmaj3
source                      MP8A, MP8B   0.75                         0.90                         0.50
cascode                     MP7A, MP7B   0.75                         0.90                         0.24
tree                        MP5, MP6;    0.51                         0.85                         0.13
                            ten in
                            zu_pmaj3
switch                      MP3, MP4     1.89 (3 x 0.63)              2.10 (3 x 0.70)              0.13
load                        MC1, MC2     1.20 (2 x 0.60)              1.20 (2 x 0.60)              0.50
==========================  ===========  ===========================  ===========================  =====

The N cells:

==========================  ===========  ===========================  ===========================  =====
Part                        Devices      zu_nbuf W (um)               zu_nxor2 W (um)              L
==========================  ===========  ===========================  ===========================  =====
pair                        MN1, MN2     0.45                         0.75                         0.21
diode (pMOS)                MDP1, MDP2   1.35 (3 x 0.45)              3.92 (4 x 0.98)              0.13
source                      MN8A, MN8B   0.45                         0.75                         0.50
cascode                     MN7A, MN7B   0.45                         0.75                         0.20
tree                        MN5, MN6;    0.30                         0.30                         0.13
                            eight in
                            zu_nxor2
switch                      MN3, MN4;    0.80 (2 x 0.40)              1.35 (3 x 0.45)              0.18
                            four in
                            zu_nxor2
load                        MC1, MC2     1.20 (2 x 0.60)              1.20 (2 x 0.60)              0.50
==========================  ===========  ===========================  ===========================  =====

The CDL holds each device at its whole width, and the generator draws it as
the fingers above (``zu::fingers``), which LVS merges. A finger count must
keep the diffusion that a device shares with its neighbours, so a source
takes only an odd number of fingers, and a buffer's tree is drawn as one
device because fingers there would reach the pin tracks. The ranges that
each layout holds are in the ``zu::width_range`` lines of its generator.
The kit's generator draws widths on a 0.01 um step, so the switch of zu_pbuf
is 1.89 um (three fingers of 0.63 um) and its diode 0.76 um. The tree of
zu_pmaj3 has shortened contacts (59% cover) so that the source strap clears
them.

The sizes of the cells before class 1 stand in this note at commit 6a519c3.

Load classes
------------

A routed block loads a gate far more than a neighbouring cell does, so every
logic cell is sized for a stated load class. It is judged on the long chain
(Testbenches) with the whole load of its class present at once, at both
rated corners. Every quantity of a class is a capacitance. The load inputs
are copies of the heaviest input of the library in the other phase, read
from the extracted netlists (for example B of zu_pmaj3 for an N output and A
of zu_nxor2 for a P output), because an input that gates devices on both
sides of a tree weighs more than a buffer input, and a count of inputs alone
would hide that.

.. list-table::
   :header-rows: 1

   * - Class
     - Cells
     - Load inputs
     - Route a rail, to quiet nets
     - Between the two rails
     - One-sided to VPC
     - One-sided to a rail of another pair of the same phase
   * - 1
     - every named cell (zu_pbuf to zu_nsum3)
     - two of the heaviest
     - 4 fF
     - 0.5 fF
     - 0.2 fF
     - 0.3 fF
   * - 2
     - drive 2 (zu_pbuf_2, zu_nbuf_2, zu_nxor2_2, zu_pmaj3_2)
     - four of the heaviest class-1 inputs
     - 12 fF
     - 1 fF
     - 0.4 fF
     - 0.6 fF

A rail of another pair of the same phase moves in the same evaluation as
the rail beside it, so a route beside it is not a quiet neighbour and has a
column of its own. The class-1 long-chain decks x_class1_buf_*,
x_class1_nxor2_* and x_class1_pmaj3_* in benches/sizing judge class 1
(Class-1 sizing).

A drive-2 cell has about twice the widths of its class-1 cell. Class 2 is a
target until the first drive-2 cells are sized on their long chain at both
rated corners, which confirm it or restate it with the run that set it. A
net heavier than class 2 is split between duplicate drivers. The route and
load of each class become max_capacitance in Liberty.

Class-1 sizing
--------------

The logic cells are sized for class 1 on the extracted netlists under the
whole class-1 load (Class-1 decks): x_class1_buf_typ_200 and
x_class1_buf_slow_100 for the buffers, x_class1_nxor2_* and
x_class1_pmaj3_* for the two-level cells between buffers, and the pipeline
x_class1_pipeline_* for the two-level cells chained to each other (Class-1
pipeline), each at both rated corners. Every figure below is a least
margin over every judged stage and bit or sampling point, printed by
``benches/sizing/run.sh`` with the deck names as arguments.

The widths were found on the extracted netlists with the widths scaled by
part (``SIZING_SCALE``, parasitics unchanged). The P cells need far more
drive than the N cells, because a P output is read by A of zu_nxor2, and
the trees of the N cells are kept at their width so that this input stays
light. The factors, run as

``SIZING_SCALE="zu_pbuf.all=2.5 zu_pbuf.tree=1.5 zu_pbuf.load=1.5
zu_nbuf.all=1.5 zu_nbuf.tree=1 zu_nbuf.load=1.5 zu_nxor2.all=2.5
zu_nxor2.tree=1 zu_nxor2.load=1.5 zu_pmaj3.all=3 zu_pmaj3.tree=2.5
zu_pmaj3.load=1.5" benches/sizing/run.sh x_class1_*_typ_200.sp
x_class1_*_slow_100.sp``

on commit ddb64c8 (the cells of 55eb7ce, with static levels on the load
cells' other inputs), gave 0.490 V and 0.469 V for the buffers, 0.451 V
and 0.433 V for zu_nxor2 and 0.467 V and 0.461 V for zu_pmaj3
(typ_1p20V_25C and slow_1p08V_125C). The load devices scaled by 1.5
instead of the cell's factor gave about the same margins in scratch runs,
which were not kept, so they take the smaller area. Drawn, the wiring that
the larger devices and their fingers bring cost 54 to 140 mV against the
study (the class decks of 15c0d0f on the cells of 540eabb, also with
static levels on the load cells' other inputs), mostly on the output rails
and on A of zu_nxor2.

Chained to each other, the two-level cells need more than their drive. The
source node of a P tree sits a switch threshold above the precharge level
of the output rails, about 1.05 V at typ_1p20V_25C in a scratch run on the
cells of fcfa45a, and the holding rail of an N output lies at 0.49 to
0.61 V at the sampling points of x_class1_buf_typ_200 (commit e61a315), so an
input whose holding rail sags turns its off device on and both branches
inject. The margin that such a cell passes on is smaller than the one it
reads, and a chain of them loses margin stage by stage. Two things hold the
chain:

- The input pairs are laid out so that a neighbouring input's moving rail
  does not pull a holding rail (Layout).
- The output diodes are strong, so that the recovery ends with both rails
  at the precharge level and no cell carries its previous bit into the
  evaluation. The diode of zu_pmaj3 has a channel of 0.45 um, because a
  short one keeps clamping the rails while the source injects.

In scratch runs of a ten-stage copy of the pipeline (not kept, figures as
directions only), the layout alone took the typ_1p20V_25C pipeline from
wrong bits (the cells of fcfa45a) to every bit right with 0.08 V left (the
cells of be1ce2e), and diodes widened in that netlist then to about 0.38 V
at both rated corners. More source current lowered it.

On the cells of e61a315 (``benches/sizing/run.sh`` on commit e61a315 at
typ_1p20V_25C and on commit 90fb116 at slow_1p08V_125C, whose slow decks
take the 10 ps step):

========================  ================  ==================  =====================
Deck                      typ 200 MHz (V)   slow 100 MHz (V)    Weakest
========================  ================  ==================  =====================
x_class1_pipeline_*       0.354             0.368               stage 12 (typ), 15 (slow)
x_class1_buf_*            0.316             0.354               P stage 7, bit 6
x_class1_nxor2_*          0.402             0.388               AB=10, bit 17
x_class1_pmaj3_*          0.454             0.451               ABC=101, bit 5 (typ)
========================  ================  ==================  =====================

Every deck keeps every bit right, and the pipeline gives no wrong value of
its 570 at either corner. Its zu_pmaj3 stages hold 0.354 V or more at
typ_1p20V_25C and 0.392 V or more at slow_1p08V_125C, and its zu_nxor2
stages 0.366 V and 0.368 V or more. At slow_1p08V_125C the least of
x_class1_pmaj3_slow_100 lies at the zu_nbuf of stage 2, and zu_pmaj3 holds
0.461 V there. In the buffer chain the P stages hold 0.316 V and the N
stages 0.356 V or more at typ_1p20V_25C (0.354 V and 0.369 V at
slow_1p08V_125C), so the buffers stay under 0.40 V once the load cells'
other inputs carry data.

The energy per gate and cycle of x_class1_buf_typ_200 is 23.174 fJ (VDD
12.777 fJ, VPC 10.398 fJ, the biases under 0.01 fJ) and of
x_class1_buf_slow_100 22.716 fJ. With a fan-out of one and 0.5 fF of route,
x_long1_typ_200 gives 0.500 V and 21.549 fJ on the same buffers (commit
15c0d0f).

Under the kit's mismatch models (x_class1_buf_mismatch_typ_200 on commit
15c0d0f, the cells of 540eabb, with static levels on the load cells' other
inputs, each seed run in its own ngspice process with the deck's loop cut
to that seed), every bit is right for all ten seeds. The least margin over
all stages lies between 0.260 V (seed 5) and 0.348 V (seed 3), and the
steady margin of stages 13 to 16 between 0.316 V and 0.406 V. These are a
spread and judge nothing.

=====  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Seed   1           2           3           4           5           6           7           8           9           10
=====  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Least  0.301       0.339       0.348       0.345       0.260       0.307       0.338       0.322       0.347       0.316
=====  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========

Area
~~~~

Each cell is one row high (3.78 um). Fingers cost most of the growth: every
extra finger adds a contact column, and a break where neighbours differ in
width.

========  =====================  =====================  ==================================
Cell      6a519c3                55eb7ce (pins)         540eabb (class 1)
========  =====================  =====================  ==================================
zu_pbuf   27 sites, 48.99 um2    26 sites, 47.17 um2    36 sites, 65.32 um2
zu_nbuf   27 sites, 48.99 um2    28 sites, 50.80 um2    34 sites, 61.69 um2
zu_nxor2  39 sites, 70.76 um2    40 sites, 72.58 um2    54 sites, 97.98 um2
zu_pmaj3  37 sites, 67.13 um2    38 sites, 68.95 um2    50 sites, 90.72 um2
========  =====================  =====================  ==================================

The input runs in poly and the wider diodes of e61a315 kept every width.
The pin rule (an even number of sites) moved each cell by one site. The
class-1 sizes cost 10 sites in zu_pbuf, 6 in zu_nbuf, 14 in zu_nxor2 and 12
in zu_pmaj3.

Input capacitance
~~~~~~~~~~~~~~~~~

Per rail, the heavier rail of each pair, read from build/extracted by
``tclsh benches/sizing/sizing.tcl inputs build/extracted``:

========  =====  ================  ================  ================
Cell      Input  6a519c3 (fF)      540eabb (fF)      e61a315 (fF)
========  =====  ================  ================  ================
zu_pbuf   A      0.936             1.290             1.290
zu_nbuf   A      0.865             0.912             0.912
zu_nxor2  A      3.374             4.249             4.069
zu_nxor2  B      2.390             2.890             2.599
zu_pmaj3  A      1.365             2.319             2.318
zu_pmaj3  B      2.657             4.616             4.181
zu_pmaj3  C      2.637             4.623             4.363
========  =====  ================  ================  ================

The input runs in poly (Layout) took the wiring of B off zu_pmaj3's Metal1
bars and of A_F off zu_nxor2's, and C is now the heaviest input of
zu_pmaj3 by 0.18 fF.

By charge over swing, x_input_nxor2_typ gives 3.694 fF for A_T of zu_nxor2
rising and 3.676 fF falling (``benches/sizing/run.sh x_input_nxor2_typ.sp``
on commit e61a315), 0.91 of the 4.069 fF read from the netlist, which takes
every gate at full inversion. On the cells of 6a519c3 the same deck gave
2.946 fF against 3.374 fF (0.87).

Symmetry of the final cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make symmetry`` on the cells of e61a315, worst difference of a
capacitance from its image:

========  ================================================  ====================  =========
Cell      Moving nets (fF)                                  Quiet nets (fF)       Balance
========  ================================================  ====================  =========
zu_pbuf   0.041, C(Y_T,A_F) 0.037 against 0.079             0.028, to VSS         none
zu_nbuf   0.042, C(Y_T,A_F) 0.036 against 0.078             0.058, to VSS         none
zu_nxor2  0.044, C(Y_T,nsrc) 0.347 against 0.390            0.088, to VSS         0.023 fF
zu_pmaj3  0.038, C(Y_T,nsrc) 0.168 against 0.206            0.086, to VSS         none
========  ================================================  ====================  =========

Load type
---------

The load type is chosen from its C-V curve. The losing rail of a gate holds
near the gate's precharge level, and the winning rail swings away from it.

- A P gate's rails precharge low, and its winner rises with VPC. A pMOS on
  VDD is in strong inversion at the low level and depleted near VDD, so it
  loads the holding rail fully and the rising rail little. An nMOS on VSS
  does the opposite.
- An N gate's rails precharge high, and its winner falls with VPC. An nMOS
  on VSS is in strong inversion at the high level and off near VSS, so it is
  the N gate's load.

The C-V bench (``benches/sizing/cv.sh``) takes one device of W 0.50 um and
L 0.48 um and reads its gate capacitance from an AC current at 1 MHz, with
the gate swept in 0.05 V steps. It gives the fraction of each device's
strong-inversion capacitance at the precharge levels of the schematic chain
(``precharge_p`` and ``precharge_n`` of chain_typ_200 and chain_slow_100 on
commit 52d8f12). The figures below came from ``benches/sizing/cv.sh`` on
commit 80dfe75, and the same command on commit 6a519c3 printed every one of
them again.

===============  =======  ==============  ==================  ==================
Corner           Rail     Holding level   nMOS on VSS         pMOS on VDD
===============  =======  ==============  ==================  ==================
typ_1p20V_25C    P        0.35 V          69.8 %              99.1 %
typ_1p20V_25C    N        0.79 V          96.0 %              73.4 %
slow_1p08V_125C  P        0.31 V          62.8 %              97.3 %
slow_1p08V_125C  N        0.71 V          94.5 %              66.2 %
===============  =======  ==============  ==================  ==================

The strong-inversion capacitance of the nMOS (3.257 fF at typ) lies 12%
under a hand calculation from the kit's oxide thickness (toxo 2.2404 nm
gives 15.41 fF/um2, so 3.70 fF), and that of the pMOS (2.992 fF) 29% under
its own (toxo 1.9704 nm, 4.21 fF).

The extracted buffers hold their rails higher. At the levels of
x_long1_typ_200 on the cells of commit 0cc49ce (``recovery_p_low`` 0.462 V
and ``recovery_n_high`` 0.695 V, printed again by a run on a clean
checkout), the table of ``cv_w100_typ`` (W 1.00 um, L 0.50 um, at typ,
interpolated between its 0.05 V steps) gives 97.9% for the pMOS on VDD
against 84.2% for the nMOS on VSS at the P level, and 94.1% for the nMOS
against 88.4% for the pMOS at the N level, so the order is the same.

We therefore use a pMOS on VDD in the P cells and an nMOS on VSS in the N
cells. Both lie in the cell's main row, where each needs room. The other
types would have fitted in the other row without widening the cell. On the
schematic long chain (long1), with both types at the size of the C-V bench
and so at equal gate area, the chosen types gave more margin and less
energy than the other types on commit 0cc49ce. The six decks were run again
on a clean checkout of 0cc49ce and printed the same figures::

    SIZING_JOBS=4 benches/sizing/run.sh long1_mc_none_typ_200.sp \
        long1_mc_planned_typ_200.sp long1_mc_swapped_typ_200.sp
    SIZING_JOBS=3 benches/sizing/run.sh long1_mc_none_slow_100.sp \
        long1_mc_planned_slow_100.sp long1_mc_swapped_slow_100.sp

==============================  =================  ==================  ===========  ============
Loads                           typ 200 MHz (V)    slow 100 MHz (V)    Energy typ   Energy slow
==============================  =================  ==================  ===========  ============
none                            wrong from         wrong from          10.103 fJ    10.288 fJ
                                stage 7, bit 10    stage 7, bit 10
nMOS in P, pMOS in N            0.480              0.440               12.596 fJ    12.905 fJ
pMOS in P, nMOS in N (chosen)   0.488              0.450               12.373 fJ    12.788 fJ
==============================  =================  ==================  ===========  ============

The margins are the steady ones and equal the least. The energy is per gate
and cycle (Testbenches).

T/F symmetry
------------

A difference between the T and F sides of a gate, in capacitance or in
device junctions, is an offset that a chain of gates accumulates until a bit
flips. Every logic cell is therefore drawn so that its extracted netlist is
invariant under a permutation of its nets that maps the T side onto the F
side. The permutation is the ``*.SYMMETRY`` line of the cell's CDL, and
every net that it does not name maps onto itself.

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
  held to the quiet tolerance, and every other one (to VPC, to another
  signal or to an internal net) to the moving tolerance.
- each transistor with an image of the same model, width and length, its
  terminals permuted (drain and source may be exchanged), matched one to
  one, whose junction areas and perimeters agree within 1%. A junction on
  the device's own bulk net is shorted and is not compared.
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

Setting the tolerances
~~~~~~~~~~~~~~~~~~~~~~

We allow a difference to cost about 10 mV of steady margin. That was a
quarter of the least spare margin above the threshold at a rated corner when
the tolerances were set (about 45 mV, x_long2_slow_100 on the cells of
commit ed461d0). The cost per fF came from the fan-out-one chain with
one-sided capacitance planted from every Y_T to VPC, then to VSS
(x_long1_skew_typ_200 on the cells of commit faaa9d2)::

    make cells extract
    SIZING_JOBS=3 benches/sizing/run.sh x_long1_mismatch_typ_200.sp \
        x_long1_skew_typ_200.sp x_long1_noload_typ_200.sp

The deck was run again alone on a clean checkout of faaa9d2
(``make cells extract``, then ``benches/sizing/run.sh
x_long1_skew_typ_200.sp``) and printed every figure of the table below.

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
224 mV per fF up to 0.2 fF and more beyond, and coupling to VSS 11 to 16 mV
per fF, so the moving tolerance is the first step to VPC. To VSS, 10 mV is
about 0.7 fF, and we hold quiet nets to the first step to VSS (2.2 mV)
because the cells met it with room to spare and a tighter bound catches a
layout change sooner.

The balance tolerance comes from the gate chain of zu_nxor2 with
one-sided capacitance planted from A_T to one net of its balance line at a
time (the skew decks under Testbenches, typ_1p20V_25C at 200 MHz, fan-out
one). The schematic decks ran on the CDL of commit ee09b09 and the
extracted ones on the cells that it holds, those of commit 2ffd670. The six
decks were run again on a clean checkout of ee09b09 and printed the same
margins::

    make cells extract
    benches/sizing/run.sh nxor2_skew_vpc_typ_200.sp \
        nxor2_skew_yt_typ_200.sp nxor2_skew_yf_typ_200.sp \
        x_nxor2_skew_vpc_typ_200.sp x_nxor2_skew_yt_typ_200.sp \
        x_nxor2_skew_yf_typ_200.sp

The cost of a step is the largest drop, from the step without planted
capacitance, of the least margin of any judged stage or any vector of the
cell (mV), with where it lies. The steps without planted capacitance give
0.495 V (schematic, stage 2) and 0.320 V (extracted, stage 3).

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

Every step kept every bit right. On the schematic netlists the planted
capacitance costs most in the zu_pbuf of stage 1, whose output rail A_T it
loads, at 134 mV per fF to VPC and 61 mV per fF to either output. On the
extracted cells the cost to VPC lies in the vectors of the cell (53 to
56 mV per fF up to 0.2 fF), and the cost to Y_F in the zu_pbuf of stage 3
(74 mV per fF), because a capacitance on Y_F alone also makes the output
pair unequal. About 10 mV of margin is therefore 0.07 fF on the schematic
and 0.13 fF on the extracted cells. The balance tolerance is set equal to
the moving one and costs at most 6.7 mV on either.

Two-level trees
---------------

zu_nxor2 and zu_pmaj3 keep every device of the buffer of their type and
replace only the tree. Both trees are dual-rail and complete: for every
input vector exactly one branch conducts, so the source current always has
one path. The tree devices of each cell share one size, because each side's
tree is one diffusion. The deepest series stack of both cells is five
devices from the supply to the output rail (source, cascode, two tree
devices, switch), one more than in the buffers.

zu_pmaj3 (P) has two networks from nsrc that share no node. The branch of
Y_T (node nt) conducts when AB + AC + BC is 1, as A in series with B or C,
in parallel with B in series with C. The branch of Y_F (node nf) is the same
network gated by the true rails. A literal of a P tree is a pMOS gated by
the false rail.

=========  ==================  ==========  =========  ==================
Device     d g s               Branch      Device     d g s
=========  ==================  ==========  =========  ==================
MPAF       xt A_F nsrc         Y_T (nt)    MPAT       xf A_T nsrc
MPBF2      nt B_F xt           Y_T         MPBT2      nf B_T xf
MPCF2      nt C_F xt           Y_T         MPCT2      nf C_T xf
MPBF1      yt B_F nsrc         Y_T         MPBT1      yf B_T nsrc
MPCF1      nt C_F yt           Y_T         MPCT1      nf C_T yf
=========  ==================  ==========  =========  ==================

The right-hand devices are the images of the left-hand ones and feed Y_F
(node nf).

zu_nxor2 (N) has four stacks of two devices, B nearest the source, and each
stack feeds its rail through its own switch. XOR is negated by negating one
input, so any permutation that exchanges Y_T and Y_F maps one input pair (A)
onto itself. With one switch on each rail, the tree's output nodes (or the B
rails) would have to cross the axis, and a crossing is the one place where a
layout cannot be its own mirror image. With a switch for each stack, the
inner stack of each side feeds the other side's rail through a switch at the
axis, whose drain and gate land on the crossing of the outputs that the
buffers already have.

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
and A = 0, B = 1 to Y_F through MN3B). A's devices lie at mirrored places on
both sides (common centroid), and a ``*.BALANCE`` line holds the two rails
of A to equal capacitance to Y_T, Y_F and VPC.

Testbenches
-----------

The decks are in benches/sizing and are run by ``benches/sizing/run.sh``
with the deck names as arguments, or every ``*.sp`` deck when none are
given. The ``x_*`` decks need ``make cells extract`` first. SIZING_JOBS sets
the number of runs at a time (4 by default), each with one ngspice thread in
its own folder build/sizing/DECK with the kit's .spiceinit. The figures are
printed by .meas in build/sizing/DECK/ngspice.log, and the script then
prints them with ``benches/sizing/report.tcl``. ``benches/sizing/cv.sh``
runs the C-V decks (``cv_*.cir``) in the same way.

The top decks (``DECK.sp``), ``bias.inc``, ``cv.inc`` and ``recovery.inc``
are written by hand, except the class-1 decks ``x_class1_*.sp``. The
generator ``benches/sizing/decks.tcl`` writes those and the other include
files, which are committed and say so in their first lines,
and build/sizing/zuphase_cells.spice, the four logic cells for ngspice taken
from their CDL with an X prefix on every device. The decks named ``x_*`` run
on the netlists that ``signoff extract`` writes from the layouts instead
(``run.sh`` stops and names a netlist that is missing), and the decks named
``x_*_noload_*`` on those netlists without their load devices (every
transistor with its gate on an output rail and its other terminals on one
supply), which ``run.sh`` removes with ``sizing.tcl unloaded``.

With ``SIZING_SCALE`` set, ``run.sh`` scales the widths of the extracted
cells before an ``x_*`` deck runs (``sizing.tcl scaled``), and keeps their
parasitics. A factor is written CELL.PART=K or p.PART=K and n.PART=K for
every cell of a phase, the most specific one winning, with PART one of
core (pair, switch and diode, the devices gated by an output rail), tree
(gated by an input), source (gated by a bias or VPC, the current source and
its cascode), load or all. Junction areas scale with the width, and each
perimeter grows by twice the added width.

A margin is the differential swing V(Y_T) - V(Y_F) at a sampling point,
with its sign turned so that the right value gives a positive number. It
must reach the specification's swing threshold of 0.40 V. Every chain is
driven by a zu_nbuf (stage 0, not judged) whose inputs are ideal full-rail
levels that change at the VPC troughs (50 ps edges), with the pattern
1 0 0 1 1 0 1 0 0 0 1 1 1 0. The first two bits flush the chain, so each
stage is judged at 12 sampling points. Stage s holds bit k (counted from 0)
at t = (k + 1 + s/2) T.

==================  ==========================================================
Bench               Circuit
==================  ==========================================================
chain.inc           four stages, each output driving the next stage and one
                    more buffer of the same type, ``c_wire`` on every judged
                    output rail and ``c_term`` on the outputs of the extra
                    buffers and after stage 4
long1.inc,          16 judged stages, P at odd and N at even stages, and a
long2.inc,          last zu_pbuf that is not judged. Every output drives the
long4.inc           next stage and no, one or three more buffers of the same
                    type, with ``c_ground`` to VSS and ``c_vpc`` to VPC on
                    every output rail
long1_skew.inc      long1 with ``c_skew_vpc`` from every Y_T to VPC and
                    ``c_skew_ground`` from every Y_T to VSS
long1_pair.inc      long1 with ``c_pair`` between the two rails of every
                    output
stack_p.inc,        a gate whose tree is three devices deep, as in a 3-input
stack_n.inc         sum cell
nxor2_fo1.inc,      four judged stages with zu_nxor2 at stage 2 or zu_pmaj3
nxor2_fo2.inc,      at stage 3 (Gate chains). Its output drives one or two
pmaj3_fo1.inc,      cells of the next stage and carries ``c_out``, and every
pmaj3_fo2.inc       other output carries ``c_ground`` and ``c_vpc``
nxor2_skew.inc      nxor2_fo1 with ``c_skew_y_t``, ``c_skew_y_f`` and
                    ``c_skew_vpc`` from A_T of zu_nxor2 to each net of its
                    ``*.BALANCE`` line
class1_buf.inc      16 judged stages as long1, every output carrying the
                    class-1 load (Class-1 decks)
class1_nxor2.inc,   the gate chains with the class-1 load on the output of
class1_pmaj3.inc    the cell under test only (Class-1 decks)
==================  ==========================================================

The schematic decks put ``c_ground`` 1.5 fF and ``c_vpc`` 0.4 fF on every
output rail. On the extracted cells each output rail carries the cell's own
wiring, so the ``x_*`` decks add only the route beyond the cell, 0.5 fF to
ground for a fan-out of one and 1.5 fF for a fan-out of two (``c_ground``,
and ``c_wire`` of the four-stage chain), with no ``c_vpc``. The
fan-out-four deck x_long4_route adds 30 um of Metal2 route, 13.9 fF a rail,
at the deck's ``c_route`` of 0.462 fF per um (Metal2 of minimum width
between two quiet neighbours at minimum pitch, as Magic extracts it with the
kit's tech).

Figures of a long chain:

- ``least`` is the least margin of all 16 judged stages and ``leastN`` that
  of stage N. ``steady`` is the least margin of stages 13 to 16. The first
  wrong bit is at the first stage whose margin at some bit is negative.
- ``energy_vdd``, ``energy_vpc``, ``energy_vbp`` and ``energy_vbn``
  integrate v times i of each supply over stages 13 to 16 (and their route
  to VPC), which draw their supplies through zero-volt sources, over 12
  periods from 10 T, divided by 4 gates and 12 periods. This is the E_cycle
  expression of "A True Single-Phase Energy-Recovery Multiplier",
  Section VII, with VPC as the ideal offset sinusoid VA (1 - cos wt), so
  energy returned to VPC counts negative.
- The levels ``level_p_*`` and ``level_n_*`` are the lowest and highest
  winning (high) and losing (low) rail of stages 13 to 16 at their sampling
  points.

The decks named ``*_ladder_*``, ``*_skew_*`` and ``*_mismatch_*`` run one
deck several times from a loop in their control block, and the report gives
each step's least and steady margin and first wrong bit (for a gate chain,
its stage and vector lines). The mismatch deck uses the kit's
``mos_tt_mismatch`` library and runs the fan-out-one chain once for each
seed from 1 to 10 (``setseed N``, then ``reset``, which draws every device
again). Its figures are read as a spread and judge nothing.

Class-1 decks
~~~~~~~~~~~~~

Every output of class1_buf.inc, the driver's and the last one included,
and the output of the cell under test in the class gate chains carry the
whole class-1 load at once:

- two load cells whose heaviest input reads the output, A of zu_nxor2 for
  a P output and C of zu_pmaj3 for an N output, with random data on their
  other inputs from the data sources below. In a block those inputs carry
  data, and a moving neighbour pulls the loaded rails through the
  coupling between input pairs inside the load cell;
- 4 fF from each rail to VSS, 0.5 fF between the two rails and 0.2 fF from
  Y_T to VPC;
- 0.3 fF from Y_T to Y_T of a stage two apart. The judged stages are
  coupled in disjoint pairs (1 with 3, 2 with 4, 5 with 7 and so on), so
  each true rail sees exactly one rail of its phase.

The next stage of the chain reads the output as well, so a judged output
carries one buffer input more than the class states. The class numbers
and the load cells are set once, in ``class1`` and ``class_loads`` of
``benches/sizing/sizing.tcl``. Before it runs a class deck, ``run.sh``
reads the input capacitance of every logic cell from build/extracted
(``sizing.tcl inputs``) and stops if a load cell's input is no longer the
heaviest of its phase.

The input capacitance of a rail is read from the extracted netlist as
every capacitor that touches the rail plus the gate area of each device
that it gates at 13.57 fF per um2, the strong-inversion capacitance of the
C-V bench. An input's figure is that of the heavier rail. The deck
x_input_nxor2_typ gives the same quantity for A_T of zu_nxor2 by charge
over swing, with A_T alone moving, and the unit tests hold the same
comparison on a made-up cell between 0.6 and 1.05 of the estimate, which
takes every gate at full inversion.

The buffer chain is driven by 2 flush bits, a de Bruijn sequence of order
4 written out with its wrap (19 bits, so every 4-bit history is judged),
and the pattern 1 0 0 1 1 0 1 0 0 0 1 1 1 0, 35 bits in all. The class
gate chains keep the rules of the gate chains below and give each input
every 4-bit history as well, then the same 14-bit pattern on input A and
the pattern turned by five bits more on each further input (33 vectors for
zu_nxor2 and 37 for zu_pmaj3). The generator refuses a pattern that misses
a history of any input.

The mismatch deck x_class1_buf_mismatch_typ_200 runs the class buffer
chain on the kit's ``mos_tt_mismatch`` library for seeds 1 to 10.

The class decks take a time step of at most a thousandth of the period,
5 ps at typ_1p20V_25C and 10 ps at slow_1p08V_125C. On the cells of
e61a315, x_class1_nxor2_slow_100 and x_class1_pmaj3_slow_100 gave the same
margins at 5 ps and at 10 ps within 50 uV (0.3877 V at AB=10, and 0.4612 V
at ABC=101), run on commits e61a315 (5 ps) and 90fb116 (10 ps).

A data source is ideal and dual-rail, with 2 kOhm in series with each
rail. A P source holds both rails at 0.45 V and lets the rail of its bit
follow VPC above that level, and an N source holds both at vdd - 0.45 V and
lets the other rail follow VPC below it, so each looks like the output of
a gate of its phase. Its bit changes at the trough (P) or the peak (N),
where both rails are equal. The bits of every source come from a
Park-Miller generator seeded by the name of its net, so they do not depend
on the order of the deck.

Class-1 pipeline
~~~~~~~~~~~~~~~~

The decks x_class1_pipeline_typ_200 and x_class1_pipeline_slow_100 judge
a PNPN pipeline of the two-level cells under class 1, as a block chains
them. Sixteen cells alternate, zu_pmaj3 at even stages and zu_nxor2 at odd
ones, and the chain enters B of each zu_pmaj3 and A of each zu_nxor2.
Stage 0 reads an N data source and is not judged. A zu_pmaj3 after
stage 15 is only its load.

- Every other input comes from a buffer of its own (zu_pbuf for B of
  zu_nxor2, zu_nbuf for A and C of zu_pmaj3) that reads random data, with
  4 fF from each rail to VSS and 0.5 fF between the rails.
- Every output carries the next stage and the class-1 load of the class
  decks above, data on the load cells' other inputs included, and each
  judged true rail couples 0.3 fF to a true rail two stages away.
- The chain input is 0 0 0 1 0 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 1 1 0 0 1
  0 1 1 0 0 0 1 0 1 1 1 0 1, which holds runs of eight zeros and seven
  ones.

The expected values come from the cells' Verilog models in Icarus on the
same netlist. The generator writes a Verilog bench from the deck's cell
instances and data sources (``class1_pipeline.v``), in which each source
shows its bit an eighth of a period clear of the VPC edges, runs it, and
signs each margin by the model's value. A P stage is sampled at the VPC
peak and an N stage at the trough. Stage s holds chain bit j at sampling
point j + 1 + ceil(s/2), and every stage from 1 to 15 is judged at chain
bits 2 to 39, 570 points in all. The generator stops at a judged point
where the models give x. The report gives the number of wrong values, the
first of them and the least margin of every stage.

Gate chains
~~~~~~~~~~~

A gate chain is numbered as chain.inc, with stage 0 an N driver that is not
judged, P at odd and N at even stages, and a last zu_pbuf after stage 4 that
is not judged. The cell under test sits at the stage of its type (zu_nxor2
at 2, zu_pmaj3 at 3). Input A comes down the chain of stages 0 to one before
the cell, and every other input down a chain of its own of the same depth
and cell types, from its own driver. Each input therefore comes from a cell
of the other type, and every input bit k reaches the cell at the same
period. The inputs are written as vectors in port order:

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
vector, marked when it lies below the threshold.

The schematic decks put ``c_out`` 1.5 fF (fan-out one) or 2.5 fF (fan-out
two) on the cell's output, and the ``x_*`` decks 0.5 fF or 1.5 fF. The skew
decks (``nxor2_skew_NET_typ_200`` and ``x_nxor2_skew_NET_typ_200``, NET one
of vpc, yt and yf) step one of the three planted capacitances through 0,
0.1, 0.2, 0.5 and 1 fF. A_T of zu_nxor2 is the output of stage 1, so the
planted capacitance also loads that zu_pbuf.

Cross-checks
~~~~~~~~~~~~

The swing figures are not simulated again by signoff, so the unit tests
(``tclsh tests/all.tcl``) compare them with a second reading of the
waveform. The case "sizing: the measured swing of stage 3 at bit 5 matches
the waveform within 5 mV" runs chain_typ_200 on the first six bits of the
pattern (the generator's short variant, in build/tests/sizing/short). It
takes the ``swing3_05`` measure from the log, and reads both rails of
stage 3 and VPC from a ``wrdata`` file of the same run at t = 7.5 T, a time
written into the test and not taken from the generator. The two swings must
agree within 5 mV, VPC must be at its peak there (stage 3 is a P gate), and
the swing must be negative because bit 5 is a 0. A gain of 2 in the
differential source, a sample on the wrong edge or a turned sense therefore
fails the case. The case "sizing: the swings of zu_nxor2 at bits 5 and 8
match the waveform within 5 mV, with the signs of A ^ B" does the same for
the cell's stage of the zu_nxor2 chain, at two bits of opposite value and
at the VPC trough.

The values that sign the pipeline's margins are checked against a second
model. The case "sizing: the Verilog models in Icarus give the values of a
Tcl model of the pipeline at every judged point" evaluates the committed
netlist's cells and data sources in Tcl, with its own timing (a P cell
reads its N inputs at the same sampling point, an N cell its P inputs at
the point before), and compares all 570 judged values with Icarus.

The energy integration is checked in ``tests/test_energy.tcl`` against the
analytic energy of an RC, of a capacitor on VPC that must net to zero, and
of resistors on the other supplies, within 1%.

Figures of the earlier sizes
----------------------------

The figures below describe the cells as sized before the load classes, and
a re-size supersedes them. Each block stands in this note as of commit
6a519c3, under the heading named.

- The margins of the extracted long chains and four-stage chains at both
  rated corners and at slow_1p08V_125C 200 MHz, per stage, and their
  sampled levels (x_long1, x_long2 and x_chain on the cells of commit
  efacb34) stand under Results, Extracted cells.
- The load window of the buffers (the route-load ladders x_long1_ladder,
  the fan-out-four decks x_long4_route and x_long4_typ_200, and the ladder
  of capacitance between the rails x_long1_pair_typ_200, on commits 2a3484b,
  b956d2e and 373c53b) stands under Results, Load window. The load classes
  replace that window.
- The margins of the fan-out-one chain under the kit's mismatch
  (x_long1_mismatch_typ_200 on commit faaa9d2) stand under Results,
  Mismatch.
- The energy per gate and cycle with and without the load devices, and the
  hand calculation of the load's loss to VPC (x_long1_typ_200 on commit
  0cc49ce, x_long1_noload_typ_200 on commit faaa9d2), stand under Results,
  Energy.
- The margins per vector and per stage of the gate chains of zu_nxor2 and
  zu_pmaj3, schematic and extracted (the nxor2_fo*, pmaj3_fo*, x_nxor2_fo*
  and x_pmaj3_fo* decks on the cells of commit 8779dd2), stand under
  Results, New cells.
- The worst differences that ``make symmetry`` printed for the cells of
  commits efacb34 and 8779dd2 stand under T/F symmetry.
- The directions that scratch runs on variants of the sizes and layouts
  gave, which were not kept, stand under Device sizes, Layout and Results,
  New cells.

Misses and caveats
------------------

- With data on the load cells' other inputs, five of the eight class-1
  decks stay under 0.40 V on the cells of e61a315, with every bit right
  (Class-1 sizing): the buffers at both corners (0.316 V and 0.354 V),
  zu_nxor2 at slow_1p08V_125C (0.388 V) and the pipeline at both corners
  (0.354 V and 0.368 V).
- The data sources of the class decks are ideal, so they do not sag when
  a neighbour couples to them as a gate's output would.
- The pipeline runs one chain pattern and one draw of random data on the
  other inputs, and no mismatch run was made of it.
- The mismatch spread and the cost of the drawn wiring against the study
  (Class-1 sizing) were measured with static levels on the load cells'
  other inputs and were not run again with data, so the coupling of a live
  neighbouring input is not in those figures.
- 200 MHz is a goal at slow_1p08V_125C, whose rating is 100 MHz, so
  x_chain_slow_200 and x_long1_slow_200 are run but judge nothing.
- Only typ_1p20V_25C and slow_1p08V_125C are rated. Slow transistors at
  1.08 V and 25 C give wrong bits at 100 MHz, even in a buffer chain with
  the next stage as its only load. x_long1_slow_100 run at 25 C on the
  cells of e61a315 (a scratch run that was not kept) gave its first wrong
  bit at stage 9, and at stage 7 without its 0.5 fF of route.
- Every run has ideal bias sources.
- The decks other than the class-1 decks model the route beyond a cell as
  capacitance to ground, with no coupling to VPC or between the rails,
  except where a skew or pair deck plants it.
- The stack decks and the schematic chain decks of the first study were not
  run again on these sizes.
- The planted decks that set the tolerances ran on the sizes of commits
  faaa9d2 and ee09b09 only, and the balance of A in zu_nxor2 at
  typ_1p20V_25C only.
- No check of ours bounds the coupling between input pairs of one phase
  inside a cell (the design review, row H2), and the class check of the
  extracted block is not built yet.
