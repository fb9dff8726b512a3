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

Every device is a single finger (ng=1).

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
  one nMOS diode drop (0.35 V at typ, 0.31 V at slow, the ``precharge_p``
  figure). The N gate charges both rails to about VDD less one pMOS diode
  drop (0.69 V at typ, 0.64 V at slow, ``precharge_n``).
- Evaluation. Around its own trough (P) or peak (N) the cascode conducts and
  the tree steers the source current into one branch. The switch on the
  other branch is gated by the rising output and closes.
- Sense. The cross-coupled pair then drives the winning rail with VPC while
  the losing rail stays near the precharge level.

The swing is limited by two effects that sizing has to work against. The
losing rail is coupled towards VPC through the gate of the conducting
cross-coupled device, and the tree device that should be off is not fully
off, because the high rail of an N output has fallen to between 0.39 and
0.53 V by the trough at typ. We therefore keep the pair at minimum size, use long and wide diodes
(L = 0.30 um) so that the precharge level is lower and better defined, and
make the switches wide so that the tree and not the switch sets the current
split. Added wiring capacitance raises the swing because it reduces the
coupling, so the 1 fF estimate below is the pessimistic side.

At typ_1p20V_25C and 200 MHz the sampled levels are 0.64 to 0.67 V (low) and
1.11 to 1.14 V (high) for P outputs, and -0.04 to 0.03 V (low) and 0.39 to
0.53 V (high) for N outputs. They were read from the waveforms of
chain_typ_200, with a ``wrdata`` added to the deck.

Testbenches
-----------

The decks are in benches/sizing and are run by ``benches/sizing/run.sh``
with the deck names as arguments (all decks when none are given). The script
writes the cell netlist for ngspice from cells/zu_pbuf.cdl and
cells/zu_nbuf.cdl, so the benches simulate exactly the CDL. Each deck runs in
its own folder build/sizing/DECK with the kit's .spiceinit, one ngspice
thread, and at most four runs at a time. The figures are printed by .meas
in build/sizing/DECK/ngspice.log.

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
  at t = (k + 1 + s/2) T.

A margin is the differential swing V(Y_T) - V(Y_F) at a sampling point,
with its sign turned so that the right value gives a positive number. The
figure ``least`` is the smallest margin of stages 1 to 4, so a negative
value means a wrong bit.

The stack bench (``stack_p.inc``, ``stack_n.inc``) holds a gate with the
deepest tree of the library, three devices in series on each branch as in a
3-input sum cell. All three devices of a branch are gated by the same input
rail, so the off branch has three devices off, where a real sum tree has
partly conducting paths. The switch gates are held at the precharge level
measured by chain_slow_100 (0.31 V for P, 0.64 V for N), so the switches never
help by closing. The gate has the real sense amplifier, diodes and source of
the buffer, is driven by buffers, and drives two buffers and 1 fF of wiring.
The P stack is stage 1 after a zu_nbuf, and the N stack is stage 2 after a
zu_nbuf and a zu_pbuf.

Results
-------

All figures are the least margin over the 12 judged sampling points.

================  ===============  =========  =========
Deck              Corner           Frequency  Least (V)
================  ===============  =========  =========
chain_typ_200     typ_1p20V_25C    200 MHz    0.407
chain_slow_100    slow_1p08V_125C  100 MHz    0.428
chain_slow_200    slow_1p08V_125C  200 MHz    0.294
stack_p_slow_100  slow_1p08V_125C  100 MHz    0.545
stack_n_slow_100  slow_1p08V_125C  100 MHz    0.449
================  ===============  =========  =========

Each row was made by ``benches/sizing/run.sh DECK.sp`` with the deck named
in the row (``benches/sizing/run.sh`` alone runs all five), and its figure
is the ``least`` line of build/sizing/DECK/ngspice.log.

Least margin of each chain stage (V):

==============  =======  =======  =======  =======  ==================
Deck            1 (P)    2 (N)    3 (P)    4 (N)    0 (driver, N)
==============  =======  =======  =======  =======  ==================
chain_typ_200   0.447    0.428    0.410    0.407    0.452
chain_slow_100  0.456    0.430    0.448    0.428    0.437
chain_slow_200  0.330    0.320    0.294    0.294    0.368
==============  =======  =======  =======  =======  ==================

Every sampled bit has the right sign in all five runs.

Misses and caveats
------------------

- The slow corner at 200 MHz misses the 0.40 V threshold by 0.11 V (0.294 V).
  200 MHz is a goal at that corner, and its rating is 100 MHz.
- At typ_1p20V_25C and 200 MHz the chain passes with only 7 mV of margin.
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
