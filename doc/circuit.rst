Circuit
=======

The zuphase buffers zu_pbuf and zu_nbuf are SCAL-D gates as described in
"A True Single-Phase Energy-Recovery Multiplier", Section II.A, re-sized for
SG13G2 thin-oxide devices at 1.2 V. Every other logic cell of the library
keeps the sense amplifier, diodes, current source and switches of these two
cells and replaces only the evaluation tree.

Gate netlists
-------------

The P gate is the reading of Section II.A in the architecture note. The N
gate is its dual. Every device changes type, the current source hangs from
VSS and is biased by VBN, the diodes are pMOS, and the bulks follow the row
wells (pMOS on VDD, nMOS on VSS). In the N tree a literal A is an nMOS gated
by A_T that pulls the branch of Y_F (node nf), so the switch on that branch
(MN3) is the one on Y_F and is gated by Y_T.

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

The diodes are named DN1, DN2, DP1 and DP2 in the architecture note. In
the CDL they carry an M prefix (MDN1, MDP1) because CDL takes the element
type from the first letter, and a name starting with D is a junction diode.

Both cells have the ports ``A_T A_F Y_T Y_F VDD VSS VPC VBP VBN`` in that
order. VBN has no connection inside zu_pbuf and VBP has none inside
zu_nbuf. The internal nets are ncas, nsrc, nt and nf.

Device sizes
------------

Every device is a single finger (ng=1). The sizes are written only in the
CDL of the two cells, and the sizing benches read them from there.

=========================  ==========  =====  ======  ======
Devices                    Part        Type   W (um)  L (um)
=========================  ==========  =====  ======  ======
MP1, MP2                   pair        pMOS   0.30    0.13
MDN1, MDN2                 diode       nMOS   0.74    0.30
MP8                        source      pMOS   0.30    0.50
MP7                        cascode     pMOS   0.30    0.13
MP5, MP6                   tree        pMOS   0.30    0.13
MP3, MP4                   switch      pMOS   1.00    0.13
MN1, MN2                   pair        nMOS   0.30    0.13
MDP1, MDP2                 diode       pMOS   1.00    0.30
MN8                        source      nMOS   0.30    0.50
MN7                        cascode     nMOS   0.30    0.13
MN5, MN6                   tree        nMOS   0.30    0.13
MN3, MN4                   switch      nMOS   0.74    0.13
=========================  ==========  =====  ======  ======

Bias
----

=====  ============  ===================  ===================
Pin    Expression    typ_1p20V_25C        slow_1p08V_125C
=====  ============  ===================  ===================
VBP    vdd - 0.75    0.45 V               0.33 V
VBN    0.75          0.75 V               0.75 V
=====  ============  ===================  ===================

The values are set once in the testbench include ``bias.inc``.

Operation in simulation
-----------------------

The chain runs below show the gate working as the architecture note reads
it, so no change to the netlist was needed:

- Recovery. As VPC falls, the high rail of a P gate follows it through its
  cross-coupled device and then through its diode, and both rails end near
  one nMOS diode drop. The N gate charges both rails to about VDD less one
  pMOS diode drop. The precharge levels are given under Results.
- Evaluation. Around its own trough (P) or peak (N) the cascode conducts and
  the tree steers the source current into one branch. The switch on the
  other branch is gated by the rising output and closes.
- Sense. The cross-coupled pair then drives the winning rail with VPC while
  the losing rail stays near the precharge level.

The swing is limited by two effects that sizing has to work against. The
losing rail is coupled towards VPC through the gate of the conducting
cross-coupled device, and the tree device that should be off is not fully
off, because the high rail of an N output has fallen well below its
precharge level by the trough (the N high level under Results). We
therefore keep the pair at minimum size, use long and wide diodes
(L = 0.30 um) so that the precharge level is lower and better defined, and
make the switches wide so that the tree and not the switch sets the current
split. Added wiring capacitance raises the swing because it reduces the
coupling, so the 1 fF estimate below is the pessimistic side.

Testbenches
-----------

The decks are in benches/sizing and are run by ``benches/sizing/run.sh``
with the deck names as arguments (all decks when none are given). The top
decks (``DECK.sp``) and ``bias.inc`` are written by hand. The script first
runs the generator ``benches/sizing/decks.tcl``, which writes:

- ``chain.inc``, ``stack_p.inc`` and ``stack_n.inc``, which are committed and
  must not be edited (their first line says so);
- build/sizing/zuphase_cells.spice, the two buffers for ngspice, taken from
  their CDL with an X prefix on every device because the kit's devices are
  subcircuits.

The benches therefore simulate exactly the CDL, and a size is changed in the
CDL alone. Each deck runs in its own folder build/sizing/DECK with the kit's
.spiceinit, one ngspice thread, and at most four runs at a time. The figures
are printed by .meas in build/sizing/DECK/ngspice.log. The script then
prints them with ``benches/sizing/report.tcl``, which also names the stage
and bit of the least margin and stops with an error if that margin differs
from the ``least`` measure.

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

The stack bench (``stack_p.inc``, ``stack_n.inc``) holds a gate with the
deepest tree of the library, three devices in series on each branch as in a
3-input sum cell. The generator builds it from the buffer's CDL. Each tree
device becomes three series devices of its own size, the switch gates are
moved to the VSW source, and every other device is copied unchanged. All
three devices of a branch are gated by the same input rail, so the off
branch has three devices off, where a real sum tree has partly conducting
paths. The switch gates are held at the precharge level
measured by chain_slow_100 (0.31 V for P, 0.64 V for N), so the switches never
help by closing. The gate has the real sense amplifier, diodes and source of
the buffer, is driven by buffers, and drives two buffers and 1 fF of wiring.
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

Every figure in this section was made by ``benches/sizing/run.sh DECK.sp``
with the deck named in its row (``benches/sizing/run.sh`` alone runs all
five), at the corner and frequency of the first table, and is the measure of
the same name in build/sizing/DECK/ngspice.log. The report script prints
them all.

The least margin is taken over the 12 judged sampling points of every judged
stage.

================  ===============  =========  =========  ===============
Deck              Corner           Frequency  Least (V)  Where
================  ===============  =========  =========  ===============
chain_typ_200     typ_1p20V_25C    200 MHz    0.407      stage 4, bit 10
chain_slow_100    slow_1p08V_125C  100 MHz    0.428      stage 4, bit 5
chain_slow_200    slow_1p08V_125C  200 MHz    0.294      stage 3, bit 10
stack_p_slow_100  slow_1p08V_125C  100 MHz    0.545      bit 7
stack_n_slow_100  slow_1p08V_125C  100 MHz    0.449      bit 6
================  ===============  =========  =========  ===============

Least margin of each chain stage (``least0`` to ``least4``, V):

==============  =======  =======  =======  =======  ==================
Deck            1 (P)    2 (N)    3 (P)    4 (N)    0 (driver, N)
==============  =======  =======  =======  =======  ==================
chain_typ_200   0.447    0.428    0.410    0.407    0.452
chain_slow_100  0.456    0.430    0.448    0.428    0.437
chain_slow_200  0.330    0.320    0.294    0.294    0.368
==============  =======  =======  =======  =======  ==================

Every sampled bit has the right sign in all five runs, because every least
margin is positive.

Sampled levels of the chain outputs, lowest to highest (``level_*``, V):

==============  ===============  ===============  ===============  ===============
Deck            P low            P high           N low            N high
==============  ===============  ===============  ===============  ===============
chain_typ_200   0.638 to 0.694   1.100 to 1.137   -0.042 to 0.001  0.367 to 0.482
chain_slow_100  0.536 to 0.575   1.020 to 1.041   -0.005 to 0.020  0.424 to 0.504
chain_slow_200  0.538 to 0.601   0.894 to 0.969   0.008 to 0.068   0.362 to 0.465
==============  ===============  ===============  ===============  ===============

Precharge levels (V):

==============  ===============  ===============
Deck            ``precharge_p``  ``precharge_n``
==============  ===============  ===============
chain_typ_200   0.352            0.688
chain_slow_100  0.307            0.637
chain_slow_200  0.328            0.623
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
sample on the wrong edge or a turned sense therefore fails the case. The run
takes about 11 s of ngspice on one thread.

Misses and caveats
------------------

- The slow corner at 200 MHz misses the 0.40 V threshold by 0.11 V (0.294 V
  in chain_slow_200). 200 MHz is a goal at that corner, and its rating is
  100 MHz.
- At typ_1p20V_25C and 200 MHz the chain passes with only 7 mV of margin
  (chain_typ_200).
  The swing falls from stage 1 to stage 4 and levels out near 0.41 V, so a
  longer chain at typ is expected to stay close to the threshold and not to
  gain margin. Any extracted parasitic that couples an output to VPC will
  reduce it further.
- The stack figures are for the simplified three-deep tree described above,
  with the switches never closing. They show that the series stack and the
  switch at its precharge-level gate still carry enough current at
  slow_1p08V_125C. They do not replace a run of the real sum cells.
- The runs are schematic-level with the kit's pre-layout junction
  estimates. Only the typical and slow corners were run.
