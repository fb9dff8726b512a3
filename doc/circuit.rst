Circuit
=======

The zuphase buffers zu_pbuf and zu_nbuf are SCAL-D gates as described in
"A True Single-Phase Energy-Recovery Multiplier", Section II.A, re-sized for
SG13G2 thin-oxide devices at 1.2 V. Every other logic cell of the library
keeps the sense amplifier, diodes, current source and switches of these two
cells and replaces only the evaluation tree.

Gate netlists
-------------

The P gate is the plan's reading of "A True Single-Phase Energy-Recovery
Multiplier", Section II.A. The N gate is its dual. Every device changes
type, the current source hangs from VSS and is biased by VBN, the diodes are
pMOS, and the bulks follow the row wells (pMOS on VDD, nMOS on VSS). In the
N tree a literal A is an nMOS gated by A_T that pulls the branch of Y_F
(node nf), so the switch on that branch (MN3) is the one on Y_F and is gated
by Y_T.

======  ==================  =================  ====  ==================  =================  ====
Part    P device            d g s b            Type  N device            d g s b            Type
======  ==================  =================  ====  ==================  =================  ====
pair    MP1                 Y_F Y_T VPC VDD    pMOS  MN1                 Y_F Y_T VPC VSS    nMOS
pair    MP2                 Y_T Y_F VPC VDD    pMOS  MN2                 Y_T Y_F VPC VSS    nMOS
diode   MDN1                Y_F Y_F VPC VSS    nMOS  MDP1                Y_F Y_F VPC VDD    pMOS
diode   MDN2                Y_T Y_T VPC VSS    nMOS  MDP2                Y_T Y_T VPC VDD    pMOS
source  MP8                 ncas VBP VDD VDD   pMOS  MN8                 ncas VBN VSS VSS   nMOS
casc.   MP7                 nsrc VPC ncas VDD  pMOS  MN7                 nsrc VPC ncas VSS  nMOS
tree    MP5 (A, to Y_T)     nt A_F nsrc VDD    pMOS  MN5 (A, on Y_F)     nf A_T nsrc VSS    nMOS
tree    MP6 (not A, Y_F)    nf A_T nsrc VDD    pMOS  MN6 (not A, Y_T)    nt A_F nsrc VSS    nMOS
switch  MP3                 Y_T Y_F nt VDD     pMOS  MN3                 Y_F Y_T nf VSS     nMOS
switch  MP4                 Y_F Y_T nf VDD     pMOS  MN4                 Y_T Y_F nt VSS     nMOS
======  ==================  =================  ====  ==================  =================  ====

The plan names the P diodes DN1 and DN2, and we name the N diodes DP1 and
DP2. In the CDL they carry an M prefix (MDN1, MDP1) because CDL takes the
element type from the first letter, and a name starting with D is a junction
diode.

Both cells have the ports ``A_T A_F Y_T Y_F VDD VSS VPC VBP VBN`` in that
order. VBN has no connection inside zu_pbuf and VBP has none inside
zu_nbuf. The internal nets are ncas, nsrc, nt and nf.

Device sizes
------------

Every device is a single finger (ng=1). The sizes are written only in the
CDL of the two cells, and the sizing benches read them from there. The
layout generators set the limits of the search. The source, cascode and
first tree device of a cell share one diffusion and have one width, the
pairs, switches and diodes are equal in each cell, and the N diodes are
drawn as two fingers in the layout.

=========================  ==========  =====  ======  ======  =================
Devices                    Part        Type   W (um)  L (um)  Allowed W (um)
=========================  ==========  =====  ======  ======  =================
MP1, MP2                   pair        pMOS   0.30    0.13    0.30 to 0.52
MDN1, MDN2                 diode       nMOS   0.74    0.50    0.49 to 0.74
MP8                        source      pMOS   0.34    0.35    0.30 to 0.55
MP7                        cascode     pMOS   0.34    0.24    as MP8
MP5                        tree        pMOS   0.34    0.13    as MP8
MP6                        tree        pMOS   0.34    0.13    0.30 to 0.55
MP3, MP4                   switch      pMOS   1.00    0.13    1.00
MN1, MN2                   pair        nMOS   0.30    0.21    0.30 to 0.31
MDP1, MDP2                 diode       pMOS   1.40    0.13    0.74 to 1.40
MN8                        source      nMOS   0.30    0.26    0.30
MN7                        cascode     nMOS   0.30    0.20    as MN8
MN5                        tree        nMOS   0.30    0.13    as MN8
MN6                        tree        nMOS   0.30    0.13    0.30
MN3, MN4                   switch      nMOS   0.74    0.18    0.74
=========================  ==========  =====  ======  ======  =================

The generators refuse a width outside its allowed range
(``zu::width_range``). The ranges are those that the present layouts draw
cleanly, and they depend on each other. A wider pair brings its Y_F via
closer to the nsrc wire above the switch, so the switches are held at their
width and the pairs get what is left. We built every corner of each cell's
ranges (every group at its lower or upper end, 8 layouts of zu_pbuf and 4 of
zu_nbuf) with the generators of commit bebeac1, and each passed
``signoff run signoff/zuphase.toml --only drc,lvs``. The kit's device
generator draws only widths on a 0.01 um step (0.02 um for the diodes of
zu_nbuf, which are split into two fingers), and any other width stops at
the generator's bounding-box check with an error. The generators accept every
length from 0.13 um to 0.50 um, but only the committed lengths have been
drawn and checked.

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

The chain runs show the gate working as the plan reads it, so no change to
the netlist was needed:

- Recovery. As VPC falls, the high rail of a P gate follows it through its
  cross-coupled device and then through its diode, and both rails end near
  one nMOS diode drop. The N gate charges both rails to about VDD less one
  pMOS diode drop. The precharge levels are given under Results.
- Evaluation. Around its own trough (P) or peak (N) the cascode conducts and
  the tree steers the source current into one branch. The switch on the
  other branch is gated by the rising output and closes.
- Sense. The cross-coupled pair then drives the winning rail with VPC while
  the losing rail stays near the precharge level.

The sizes are a balance between two failures that the long chain shows.
With weak diodes the recovery is incomplete, so the rails of a gate start
the next evaluation up to 0.1 V apart in the direction of the previous bit.
After a change of bit this residual has to be overturned by the new input,
the margin of that bit falls from stage to stage, and the chain ends with
wrong bits. The earlier sizes (both diodes at L = 0.30 um, VBP at
vdd - 0.75 and VBN at 0.75) failed in this way on the long1 bench at
typ_1p20V_25C. With strong diodes the residual is gone, but the rails are
held one diode drop above (P) or below (N) VPC while the source still
injects, so the evaluation leaves only a small difference and the swing
decays towards zero along the chain.

We therefore size the two gates differently:

- The N diodes are as strong as the layout allows. This removes the
  residual of the N gate and raises its precharge level (``precharge_n``
  of chain_typ_200 in Results, against 0.69 V with the earlier sizes),
  which gives the N switches and the N sense pair more gate drive.
- With these diodes the margin rises as VBN is lowered towards 0.50 V. Below
  about 0.45 V the N source current is too small and the margin falls at
  both corners.
- The P diodes are as long as allowed, which keeps the P evaluation
  difference large. Shorter P diodes lowered the margin.
- The P switches stay at their widest so that the tree and not the switch
  sets the current split.

The route capacitance to VPC pulls the losing rail towards VPC during the
sense, and capacitance to ground reduces that pull. The swing therefore
grows with the load, and the lightest load is the hardest case.

The residual, the VBN limit and the figures of the earlier sizes in this
section come from runs that were not kept (the earlier sizes with an
earlier CDL and a coarser time step).

Testbenches
-----------

The decks are in benches/sizing and are run by ``benches/sizing/run.sh``
with the deck names as arguments (all thirteen decks when none are given,
which needs ``make extract`` first for the ``x_*`` decks). The top decks
(``DECK.sp``) and ``bias.inc`` are not generated. The script first
runs the generator ``benches/sizing/decks.tcl``, which writes:

- ``chain.inc``, ``long1.inc``, ``long2.inc``, ``stack_p.inc`` and
  ``stack_n.inc``, which are committed and must not be edited (their first
  line says so);
- build/sizing/zuphase_cells.spice, the two buffers for ngspice, taken from
  their CDL with an X prefix on every device because the kit's devices are
  subcircuits.

The benches therefore simulate exactly the CDL, and a size is changed in the
CDL alone. Each deck runs in its own folder build/sizing/DECK with the kit's
.spiceinit, one ngspice thread, and at most four runs at a time. The figures
are printed by .meas in build/sizing/DECK/ngspice.log. The script then
prints them with ``benches/sizing/report.tcl``, which also names the stage
and bit of the least margin and stops with an error if that margin differs
from the ``least`` measure, or if the least margin of the last four stages
of a long chain differs from the ``steady`` measure. Both checks allow
10 uV. The decks whose names begin with ``long`` or ``x_long`` are the long
chains, and their report also stops if the log has no ``steady`` measure.

The chain bench (``chain.inc``) is a PNPN chain of buffers with a fan-out of
two at every stage:

- The first stage is driven by a zu_nbuf (stage 0, not judged) whose inputs
  are ideal full-rail levels that change at the VPC troughs (50 ps edges).
- Every stage output drives the next chain stage and one more buffer of the
  same type. The outputs of these extra buffers and of the buffers after
  stage 4 carry 3 fF on each rail (two buffer inputs and wiring).
- Every judged output carries 1 fF of estimated wiring capacitance on each
  rail.
- The pattern is 1 0 0 1 1 0 1 0 0 0 1 1 1 0. The first two bits flush the
  chain, so each stage is judged at 12 sampling points. Stage s holds bit k
  (counted from 0) at t = (k + 1 + s/2) T.

A margin is the differential swing V(Y_T) - V(Y_F) at a sampling point,
with its sign turned so that the right value gives a positive number. The
figure ``least`` is the smallest margin of stages 1 to 4, so a negative
value means a wrong bit.

The long chain bench (``long1.inc``, ``long2.inc``) shows whether the swing
holds in steady state, as it must in a loop such as the 32-gate loop of the
block's LFSR:

- A zu_nbuf (stage 0, not judged) is driven by the ideal levels of the
  chain bench. It drives 16 judged stages, P at odd and N at even stages,
  and a last zu_pbuf that is not judged.
- In ``long1.inc`` every output drives only the next stage. In
  ``long2.inc`` it also drives one more buffer of the same type.
- Every output rail, including those of the extra and the last buffers,
  carries ``c_ground`` to VSS and ``c_vpc`` to VPC. This is the wiring of
  the rail in the layout and the route to its loads.
- The pattern and the flush are those of the chain bench, so every stage is
  judged at 12 sampling points after two flush cycles.

In the netlists that ``make cells extract`` writes on commit 52d8f12, each
output rail has 1.5 fF to 2.3 fF of wiring inside its cell. Of this,
0.50 fF to 0.55 fF couples to the other rail of the pair and 0.3 fF to
0.6 fF to VPC. The lightest real load is therefore the rail's own wiring,
one gate input and about 0.5 fF of route. We model it with the capacitors
of the table below on every rail, in addition to the gates.

======  ========  ============  ==========
Bench   Fan-out   ``c_ground``  ``c_vpc``
======  ========  ============  ==========
long1   1         1.5 fF        0.4 fF
long2   2         2.5 fF        0.4 fF
======  ========  ============  ==========

The figure ``steady`` is the least margin of stages 13 to 16, and ``least``
is the least of all 16 judged stages. The levels of a long chain are taken
over stages 13 to 16, with P over 13 and 15 and N over 14 and 16.

The stack bench (``stack_p.inc``, ``stack_n.inc``) holds a gate with the
deepest tree of the library, three devices in series on each branch as in a
3-input sum cell. The generator builds it from the buffer's CDL. Each tree
device becomes three series devices of its own size, the switch gates are
moved to the VSW source, and every other device is copied unchanged. All
three devices of a branch are gated by the same input rail, so the off
branch has three devices off, where a real sum tree has partly conducting
paths. The switch gates are held at ``v_switch``, which each stack deck
sets to the precharge level of chain_slow_100 (Results) rounded to 10 mV, so
the switches never help by closing. The gate has the real sense amplifier,
diodes and source of the buffer, is driven by buffers, and drives two
buffers and 1 fF of wiring.
The P stack is stage 1 after a zu_nbuf, and the N stack is stage 2 after a
zu_nbuf and a zu_pbuf.

The chain bench also measures the levels of both rails at every judged
sampling point of stages 1 to 4. The high rail is the one that should win
for the expected bit. The ``level_p_*`` figures are the lowest and highest
of these over the P stages (1 and 3), and ``level_n_*`` over the N stages
(2 and 4). The precharge levels are the mean of both rails of stage 1 at
t = 10 T (``precharge_p``) and of stage 2 at t = 10.5 T (``precharge_n``).

Results
-------

Every figure in this section comes from one run of the nine schematic
decks on commit 52d8f12::

    benches/sizing/run.sh chain_slow_100.sp chain_slow_200.sp chain_typ_200.sp \
        long1_slow_100.sp long1_typ_200.sp long2_slow_100.sp long2_typ_200.sp \
        stack_n_slow_100.sp stack_p_slow_100.sp

A figure is the measure of the same name in build/sizing/DECK/ngspice.log of
the deck named in its row or column, at the corner and frequency of the first
table, and the report script prints them all. The run took 5 min 41 s of wall
time on four runs at a time (14.8 CPU-minutes), of which long2_slow_100 alone
took 5.1 minutes.

The least margin is taken over the 12 judged sampling points of every judged
stage.

================  ===============  =========  =========  ===========  ================
Deck              Corner           Frequency  Least (V)  Steady (V)   Where (least)
================  ===============  =========  =========  ===========  ================
long1_typ_200     typ_1p20V_25C    200 MHz    0.356      0.356        stage 15, bit 10
long1_slow_100    slow_1p08V_125C  100 MHz    0.360      0.360        stage 16, bit 6
long2_typ_200     typ_1p20V_25C    200 MHz    0.414      0.414        stage 16, bit 5
long2_slow_100    slow_1p08V_125C  100 MHz    0.402      0.402        stage 16, bit 5
chain_typ_200     typ_1p20V_25C    200 MHz    0.403                   stage 2, bit 5
chain_slow_100    slow_1p08V_125C  100 MHz    0.393                   stage 2, bit 5
chain_slow_200    slow_1p08V_125C  200 MHz    0.333                   stage 3, bit 10
stack_p_slow_100  slow_1p08V_125C  100 MHz    0.524                   bit 7
stack_n_slow_100  slow_1p08V_125C  100 MHz    0.446                   bit 7
================  ===============  =========  =========  ===========  ================

Least margin of each stage of the long chains (``least0`` to ``least16``,
V). Stage 0 is the driver and is not judged.

=====  ====  ==============  ===============  ==============  ===============
Stage  Type  long1_typ_200   long1_slow_100   long2_typ_200   long2_slow_100
=====  ====  ==============  ===============  ==============  ===============
0      N     0.371           0.360            0.407           0.398
1      P     0.390           0.411            0.440           0.458
2      N     0.374           0.361            0.415           0.402
3      P     0.368           0.403            0.436           0.456
4      N     0.370           0.361            0.415           0.402
5      P     0.360           0.402            0.436           0.456
6      N     0.368           0.360            0.415           0.402
7      P     0.357           0.401            0.436           0.456
8      N     0.367           0.360            0.415           0.402
9      P     0.356           0.401            0.436           0.456
10     N     0.367           0.360            0.415           0.402
11     P     0.356           0.401            0.436           0.456
12     N     0.367           0.360            0.415           0.402
13     P     0.356           0.401            0.436           0.456
14     N     0.367           0.360            0.415           0.402
15     P     0.356           0.401            0.436           0.456
16     N     0.367           0.360            0.414           0.402
=====  ====  ==============  ===============  ==============  ===============

Every long chain settles within 1 mV by stage 9 and holds its margin to
stage 16, so the steady state is reached within the bench.

Least margin of each stage of the four-stage chain (``least0`` to
``least4``, V):

==============  =======  =======  =======  =======  ==================
Deck            1 (P)    2 (N)    3 (P)    4 (N)    0 (driver, N)
==============  =======  =======  =======  =======  ==================
chain_typ_200   0.447    0.403    0.440    0.404    0.397
chain_slow_100  0.464    0.393    0.461    0.393    0.390
chain_slow_200  0.346    0.347    0.333    0.347    0.345
==============  =======  =======  =======  =======  ==================

Every sampled bit has the right sign in all nine runs, because every least
margin is positive.

Sampled levels of the chain outputs, lowest to highest (``level_*``, V):

==============  ===============  ===============  ===============  ===============
Deck            P low            P high           N low            N high
==============  ===============  ===============  ===============  ===============
long1_typ_200   0.711 to 0.775   1.131 to 1.152   -0.030 to 0.000  0.337 to 0.398
long1_slow_100  0.578 to 0.638   1.039 to 1.041   -0.001 to 0.017  0.359 to 0.409
long2_typ_200   0.613 to 0.660   1.095 to 1.128   0.026 to 0.029   0.441 to 0.478
long2_slow_100  0.512 to 0.563   1.017 to 1.039   0.020 to 0.024   0.423 to 0.466
chain_typ_200   0.650 to 0.701   1.140 to 1.152   0.002 to 0.016   0.406 to 0.444
chain_slow_100  0.532 to 0.582   1.040 to 1.051   0.012 to 0.018   0.405 to 0.444
chain_slow_200  0.541 to 0.608   0.940 to 0.998   0.029 to 0.033   0.379 to 0.426
==============  ===============  ===============  ===============  ===============

Precharge levels (V):

==============  ===============  ===============
Deck            ``precharge_p``  ``precharge_n``
==============  ===============  ===============
chain_typ_200   0.347            0.789
chain_slow_100  0.306            0.709
chain_slow_200  0.327            0.688
==============  ===============  ===============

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
sample on the wrong edge or a turned sense therefore fails the case. On
commit 52d8f12, ``tclsh tests/all.tcl test_sizing.tcl`` took 21 s, nearly all
of it this ngspice run on one thread.

Extracted cells
---------------

The decks named ``x_*`` run the long chains on the netlists that
``signoff extract`` writes from the generated layouts. The cells then
carry their own wiring, so each output rail gets only the route beyond the
cell: 0.5 fF to ground for a fan-out of one and 1.5 fF for a fan-out of two,
and no added capacitance to VPC. The figures below come from one run on
commit 52d8f12, whose layouts equal those of 17eadd4::

    make cells extract
    benches/sizing/run.sh x_long1_typ_200.sp x_long1_slow_100.sp \
        x_long2_typ_200.sp x_long2_slow_100.sp

The four decks took 5 min 37 s of wall time (12.7 CPU-minutes). The steady
margin is the ``steady`` measure, and the first wrong bit is at the first
stage N whose ``leastN`` is negative.

================  ===============  ========  =============  ================
Deck              Corner           Fan-out   Steady (V)     First wrong bit
================  ===============  ========  =============  ================
x_long1_typ_200   typ_1p20V_25C    1         -0.415         stage 7
x_long1_slow_100  slow_1p08V_125C  1         0.171          none
x_long2_typ_200   typ_1p20V_25C    2         0.351          none
x_long2_slow_100  slow_1p08V_125C  2         0.358          none
================  ===============  ========  =============  ================

Every extracted chain misses the 0.40 V threshold, and with a fan-out of one
at typ_1p20V_25C the chain gives wrong bits from stage 7 on. The extraction
adds two couplings that the schematic benches do not model well, between
Y_T and Y_F of each cell and from each output to VPC (Testbenches). Most of
both lies between the gates of the pair and the switches and the contact
columns beside them, which any compact layout of this netlist has. Runs of
x_long1_typ_200 on edited copies of the netlist without these capacitors,
which were not kept, pointed to both couplings as the cause.

Misses and caveats
------------------

- With the extracted layouts the long chains miss the threshold at both
  corners, and a fan-out of one fails at typ_1p20V_25C (Extracted cells
  above). The sizes were chosen on schematic runs and must be chosen again
  with the cells' own parasitics in the loop.

- With a fan-out of one and the lightest real load, the steady-state margin
  misses the 0.40 V threshold at both rated corners, by 44 mV in
  long1_typ_200 and by 40 mV in long1_slow_100. Every bit still has the
  right sign. The limit at typ is the P gate, whose losing rail is pulled
  up (P low in the levels table), and at slow it is the N gate, whose
  winning rail falls (N high). A local search of size and bias inside the
  layout limits found nothing better for this load, in long1 runs with a
  coarser time step that were not kept, so a fan-out of one needs either
  more route capacitance to ground on the rail, a change of the circuit,
  or a lower threshold.
- With a fan-out of two and 1 fF more route, both corners pass in steady
  state (long2_typ_200 and long2_slow_100), the slow corner by 2 mV.
- The four-stage chain at slow_1p08V_125C and 100 MHz misses by 7 mV
  (chain_slow_100), because its N stages carry only 1 fF of wiring to
  ground.
- The slow corner at 200 MHz misses the 0.40 V threshold by 67 mV
  (chain_slow_200). 200 MHz is a goal at that corner, and its rating is
  100 MHz.
- The stack figures are for the simplified three-deep tree described above,
  with the switches never closing. They show that the series stack and the
  switch at its precharge-level gate still carry enough current at
  slow_1p08V_125C. They do not replace a run of the real sum cells.
- The schematic runs use the kit's pre-layout junction estimates. Every
  run has ideal bias sources, and only the typical and slow corners were
  run.
