Design review
=============

Rows P1 to P20 are the findings of the plan's review, recorded in "Design
review of the architecture" (P11 to P15 from its second part, on the built-in
load and symmetry, and P16 to P20 from its third part, on load classes and the
routed block). Rows C1, T1, T2 and R1 to R5 come from the later reviews of the
characterisation plan and of the template and the first cells, and rows G1
onward from the review of the gate as it was re-drawn with its load and
symmetry, and rows H1 to H5 from the review of zu_nxor2 and zu_pmaj3. Row H6
is a fault that the class-1 pipeline deck found, and row H7 a case outside the
rated corners. Each row is a fault that a review showed with a failing case,
what we changed, and the test or run that covers it. A row whose part is not
built yet names the part that will cover it, and its checks stand in
signoff/pending until then.

Review of the plan
------------------

The figures of the failing cases come from the hand calculations and small
runs of that review, and in P16 to P20 from the routed and sized probes that
its third part cites. The project keeps none of them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The Verilog models race at every phase boundary. A P model returns its
       outputs to (0,0) on the falling VPC edge by a continuous assignment,
       and the N model that reads them samples on the same edge, so a
       P-N-P-N chain of buffers gives x in Icarus.
     - high
     - Each model latches its inputs while its own evaluation phase is open
       and holds them in the other phase. Its outputs follow a phase register
       updated by a non-blocking assignment. No model relies on a specify
       delay.
     - ``tests/test_models.tcl`` in Icarus with specify off: a P-N-P-N chain
       of buffers and its dual, P-P and N-N pairs, which must give x, and
       the truth table and x rule of each central cell. Both chains fail
       with the fault patch ``models_outputs_follow_inputs.patch``, whose
       buffer outputs follow their input rails. The form that the finding
       describes (inputs sampled on the VPC edge, outputs returned to
       precharge by a continuous assignment of VPC) gave the right values
       in Icarus 13 on this bench, so that form is not caught there.
   * - P2
     - An XOR of SEED into the first LFSR stage never sets the state, because
       the update is linear and invertible, so the sequence depends on the
       power-up state.
     - high
     - The block has dual-rail SEED and RUN inputs. While RUN is 0 a maj3 with
       a zu_tie LO input forces the feedback to 0, so sixteen seed cycles
       replace the state. Benches judge only after stated flush cycles.
     - Not built yet. The block bench, and a test of the Tcl model seeded from
       two power-up states.
   * - P3
     - The slow corner cannot be rated at 200 MHz. The diode drop of about
       0.38 V at ss, 125 C leaves the sense pair a short window before the
       VPC peak.
     - high
     - Each corner has its own rated frequency in the locked limits: 200 MHz
       at typ_1p20V_25C and 100 MHz at slow_1p08V_125C.
     - The sizing study runs both corners at their rated frequency and the
       slow corner at 200 MHz as a goal (x_chain_slow_200 and
       x_long1_slow_200, which gave wrong bits on the cells of efacb34, in the
       circuit note of commit 6a519c3, Results). Later the cascade and fmax
       benches.
   * - P4
     - Output rails never reach 10% or 90% of the supply, so no slew can be
       measured at the usual thresholds.
     - high
     - Liberty thresholds are 40% and 60% for slews and 50% for delays, and
       the VPC transition is quoted on that basis (the characterisation note,
       Thresholds).
     - The characterisation note fixes the rule. Not built yet: signoff's
       liberty and arcs checks.
   * - P5
     - Scalar setup and hold by bisection for every pair, and a separate fmax
       bisection for each cell, overrun the CPU budget.
     - high
     - Characterisation has a count formula checked as a count, and fmax
       comes from one bench that holds all eight logic cells on a fixed
       frequency ladder.
     - Not built yet. The count test of the characteriser. The CI table of the
       README holds the measured stage times.
   * - P6
     - With one cascade for the four central cells, their fmax figures would
       all equal the weakest signal of the cascade.
     - medium
     - Each cell is judged on its own output pair, fed by driver cells that
       are not judged.
     - Not built yet. The fmax bench.
   * - P7
     - Liberty energy that includes VPC would differ from signoff's arcs check
       by a factor of about 3.8 for zu_pbuf.
     - medium
     - Liberty internal power is taken from VDD, VSS, VBP and VBN only.
       E_cycle, with VPC, belongs to the study.
     - The characterisation note fixes the rule. Not built yet: signoff's arcs
       check, and the study's hand calculation of E_cycle.
   * - P8
     - A one-site cell with a 0.20 um Metal3 stripe fails M3.d.
     - medium
     - Superseded by R2 and R3 below: no cell is narrower than two sites, so
       a 0.20 um stripe meets M3.d with 0.192 um2.
     - Unit test "template: a one-site cell is refused". signoff drc on
       zu_tap, the narrowest cell.
   * - P9
     - A fixed VBP loses control of the evaluation current at the slow
       corner, where the P stack has about 0.2 V of headroom.
     - medium
     - VBP is written relative to vdd and VBN relative to ground, in the
       configuration and in the sizing benches (the circuit note, Bias).
     - The stack benches of the sizing study, at the slow corner with the
       deepest tree (the circuit note, Testbenches). They were not run again
       on the present sizes.
   * - P10
     - The polynomial 1 + x + x^4 + x^7 + x^10 + x^16 is not primitive. The
       order of x is 32764, and the all-ones state is a fixed point.
     - low
     - The polynomial is kept as required and never called maximal-length.
       The block bench fails on a constant output.
     - Not built yet. The Tcl model test of the period from state 1.
   * - P11
     - Routes beside VPC undo the cell symmetry. The Metal3 tracks at y 1.26
       and 2.10 are free and 0.22 um from the VPC stripe (0.21 fF per um).
       One fF from Y_T to VPC on every stage dropped the steady margin of a
       schematic long chain from 0.426 V to 0.285 V.
     - high
     - Every cell obstructs both tracks (Metal3 OBS in the LEF, the kit's
       Metal3 no-fill layer in the GDS). The symmetry check holds each
       pair's coupling to VPC to 0.05 fF on every build. In the block, each
       net's one-sided coupling to VPC is held to its load class (row P18).
       Not built yet: the class check of the extracted block.
     - The LEF case "lef: CELL obstructs the Metal3 tracks beside VPC across
       its width" for every cell. ``make symmetry``. The deck
       x_long1_skew_typ_200, which plants the coupling and sets the
       tolerance (the circuit note, T/F symmetry). The class-1 long-chain
       decks, which plant class 1's one-sided coupling to VPC.
   * - P12
     - Heavy nets fail. With the load on every rail, 11 fF a rail gave
       0.378 V at typ_1p20V_25C and 18 fF gave 0.229 V in a schematic chain,
       while a fan-out of four with 30 um of route is about 10 fF and the
       LFSR feedback net about 18 fF.
     - high
     - Superseded by the load classes (the circuit note, Load classes).
       Every logic cell is judged on the long chain under the whole load of
       its class, nets of class 2 get drive-2 cells, and a heavier net is
       split between duplicate drivers. The route and load of each class
       become max_capacitance. The logic cells are re-sized for class 1.
       Open: five of the six class-1 decks stay under 0.40 V on the final
       cells (row G2), and the drive-2 cells and the block generator's
       split are not built yet.
     - The class-1 long-chain decks (row P18). The earlier window of the
       buffers (x_long4_route and x_long1_ladder at both corners) stands in
       the circuit note of commit 6a519c3, Results, Load window. Not built
       yet: the drive-2 decks (row P19) and OpenSTA's max_capacitance report
       on the block.
   * - P13
     - The planned capacitor types put the least capacitance on the holding
       rail. An nMOS on VSS in a P cell keeps only part of its
       strong-inversion capacitance at the P precharge level (70% at typ and
       63% at slow in the project's C-V bench), while the swapped types keep
       94% to 99%.
     - medium
     - The types are chosen from their C-V curves: a pMOS on VDD in a P cell
       and an nMOS on VSS in an N cell, in the main row of each cell.
     - ``benches/sizing/cv.sh``, the decks long1_mc_planned and
       long1_mc_swapped at both corners (the circuit note, Load type), and
       every extracted deck, which runs the chosen types.
   * - P14
     - "The same capacitance to every other net" fails every mirrored cell
       (Y_T lies beside nt, Y_F beside nf), and in zu_nxor2 and the sum
       cells some input pairs map onto themselves under any mirror.
     - medium
     - The rule is invariance under each cell's listed T/F permutation (the
       ``*.SYMMETRY`` line of its CDL), checked by ``cells/lib/symmetry.tcl``
       on every build. The A pair of zu_nxor2 is drawn common-centroid
       (row G4).
     - ``tests/test_symmetry.tcl`` and ``make symmetry``. The fault
       nbuf_load_removed. The skew decks of zu_nxor2, which plant the
       asymmetry on A_T (the circuit note, T/F symmetry).
   * - P15
     - Two-site cells leave one-site gaps that the placer fills with kit
       fillers, which have no Metal3, so VPC, VBP and VBN are cut and a
       segment floats.
     - medium
     - Not built yet. The block's fill list is zu_fill alone and detailed
       placement disallows one-site gaps.
     - Not built yet. signoff's routed check on the first block.
   * - P16
     - The block's pair rule cannot be met at the pins. The two rails of a
       pair lie on neighbouring Metal2 tracks (0.48 um pitch, 0.20 um wide,
       0.28 um apart), where a rule of twice the 0.21 um spacing forbids
       them, so the router must break the rule at every pin or take the
       rails out on distant tracks. The first routed probe measured such
       rails at 3:1 in length and 2:1 in coupling to VPC.
     - high
     - The two rails of a pair lie on Metal2 tracks two apart, symmetric
       about the cell axis, with the track between them free, so both leave
       in parallel under the rule. The logic cells are an even number of
       sites wide, and every pair lies on the tracks at axis - 0.48 and
       axis + 0.48 with the axis track free (the template note, Pins).
     - The LEF pin test in ``tests/test_lef.tcl``, which checks every pair's
       spacing (two tracks apart), its symmetry about the cell axis and the
       free track between the rails on every committed LEF. Not built yet:
       the routed block's class check (capacitance between the rails and
       the T/F difference to VPC).
   * - P17
     - ORFS repairs nets by itself. Its resize stage runs ``repair_design``
       after ``estimate_parasitics -placement``, and global route repeats
       it with the kit's buffers available, so once Liberty states
       max_capacitance every heavy net gets a static buffer on one rail. The
       load step of the block ran once, although splitting a net loads the
       net before it.
     - high
     - No resizer or buffering step sees a kit cell or a max_capacitance,
       and the flow fails if any stage changes the instance count or adds a
       master that is not ours. The load step repeats until no net changes,
       within a fixed number of passes, and fails if it does not settle.
       Not built yet: the block flow.
     - Not built yet. The block flow's test that a stage adding an instance
       or a master not ours fails the flow, and the load step's count of
       passes in the block log.
   * - P18
     - Loads were counted, not measured. Two inputs lie inside class 1, but
       an input that gates devices in both halves of a tree (A of zu_nxor2,
       the sum cells' inputs) weighs about twice a buffer input. The check
       also ignored a rail running beside a rail of another pair of the same
       phase, which moves in the same evaluation (about 0.5 fF for 10 um at
       the rule's spacing).
     - high
     - Each class states its load inputs as the heaviest input of the other
       phase, read from the extracted netlists, and has a column for
       one-sided coupling to a same-phase rail (the circuit note, Load
       classes). The block's class check measures every quantity in fF from
       extraction.
     - The class-1 long-chain decks (x_class1_buf_typ_200,
       x_class1_buf_slow_100, x_class1_nxor2_*, x_class1_pmaj3_*), whose
       load inputs are the heaviest input of the other phase read from the
       extracted netlists, with one-sided coupling to a same-phase rail (the
       circuit note, Class-1 sizing). Not built yet: the class check of the
       extracted block.
   * - P19
     - Class 2 was out of reach as written. The buffers of 6a519c3 with
       every width doubled give 0.372 V at typ_1p20V_25C with four loads and
       12 fF before any coupling, and class 1 itself already needs about
       those widths. The stated ceiling of 0.465 V contradicted the doubled
       probe's 0.505 V.
     - high
     - A drive-2 cell has about twice the widths of its class-1 cell. Class 2
       is a target until the first drive-2 cells are sized on the long chain
       at both rated corners, which confirm it or restate it with their run.
       The ceiling of 0.465 V holds for the widths of a5adde0 only.
     - Not built yet. The class-2 long-chain decks of the drive-2 cells at
       both rated corners.
   * - P20
     - Drive-2 cells had no place in the cell list, the order of work or the
       configuration, and drives chosen from one placement run could drop a
       drawn cell from the block (signoff's routed check needs every row
       cell) or call for one never drawn.
     - medium
     - zu_pbuf_2, zu_nbuf_2, zu_nxor2_2 and zu_pmaj3_2 are cells of the
       library, sized in their own step before the block. The netlist
       generator picks drives by rule from the netlist, so every drive-2
       cell appears in every run, and the load step after placement only
       splits or upgrades. Not built yet: the drive-2 cells, their entries
       in the sign-off configuration and the netlist generator.
     - Not built yet. signoff's routed check (every row cell used), and the
       netlist generator's test of the drive picked.

Review of the characterisation plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Scalar setup and hold cannot hold across the frequency range. A gate
       decides at a fixed phase of VPC, so a hold value taken at 200 MHz
       passes an input that changes after the edge at 100 MHz, before the
       gate has decided (the characterisation note, Tables, works the case).
     - high
     - Setup and hold are tables against the VPC transition at the three
       points of the delay tables. Each bisection starts from a state saved
       at that frequency, and one constraint is simulated again at each end
       of the range.
     - Not built yet. The rule is in the characterisation note, and the
       zuphase:arcs row of signoff/pending names it.

Review of the template and the first cells
------------------------------------------

The first cells changed the plan in four places: every cell is now tied
under its rails, the kit's pSD is added to the GDS, the stripes moved to
fixed tracks, and the buffers were sized. The template note gives the
numbers. Where a failing case below gives a measured figure, it comes from a
run on earlier layouts or sizes that was not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - Tapless logic cells cannot abut the kit's cells. sg13g2_fill_1 carries
       a pSD strip of 0.22 um2 that is legal only where its neighbours
       continue it (pSD.k), and tie contacts off the kit's grid make CntB
       faults against theirs. signoff's abutment check failed both.
     - high
     - Every cell carries the kit's tie strips under its rails, with one
       contact a site on the kit's grid. zu_tap keeps only the rails,
       stripes, wells and ties.
     - signoff's abutment check. Side by side, it places every pair of the
       listed row cells and three of the kit's cells in every flip. Above
       and below, a cell meets itself and a sample of the others. Unit tests
       that move each tie strip by one grid step.
   * - T2
     - Magic draws pSD only around diffusion, so the pSD islands of a cell
       made notches of 0.01 to 0.23 um against the kit's band and against
       each other (pSD.b, 38 places in the abutment array of a whole
       signoff run before the band was added).
     - high
     - A KLayout step adds the kit's pSD band (y 1.76 to 3.60) and tie pSD to
       the GDS after Magic, and refuses a cell whose own pSD lies outside
       them.
     - signoff abutment and drc.
   * - R1
     - The buffer sizes do not regenerate in a long chain. In a schematic
       chain at typ, 200 MHz, fan-out two and 1 fF a rail, the least swing of
       successive stages fell from 0.445 V to 0.315 V over 12 stages, and with
       fan-out one and 0.5 fF logic errors appeared from stage 6. The four
       stage chain of the first study hid this because its input levels came
       from an ideal source. The block's LFSR loop is 32 gates deep.
     - high
     - A long-chain bench (16 stages, fan-outs one, two and four, both
       corners) was added, and the gate was re-drawn with a load device on
       every output rail and a mirror-symmetric layout, and sized on its
       extracted netlist. On the cells of efacb34 both fan-outs met the
       threshold at both rated corners with every bit right. The cells are
       now judged under the whole load of class 1 (row P18).
     - Decks x_long1 and x_long2 at both rated corners (figures in the
       circuit note of commit 6a519c3, Results), and the class-1 long-chain
       decks. Later the cascade bench and the block bench.
   * - R2
     - A one-site cell alone fails pSD.k, because the pSD of its substrate tie
       is 0.62 x 0.36 um, and Magic grows that pSD by only 0.03 um.
     - medium
     - No cell is narrower than two sites, and the KLayout step adds the
       kit's tie pSD (y -0.18 to 0.18, 0.07 um past each edge).
     - Unit tests "template: a one-site cell is refused" and "width: one site
       is under the minimum". signoff drc on zu_tap.
   * - R3
     - A 0.30 um stripe blocks its own Metal3 track and both neighbours for a
       0.20 um wire (0.46 um between centres), which leaves one free track of
       nine in a row of flipped pairs.
     - medium
     - The stripes are 0.20 um wide on the 0.42 um Metal3 pitch. The block's
       track script must put Metal3 on the 0.42 um pitch from the core.
     - Unit tests that move each stripe by one grid step. Later the routed
       block and its track use.
   * - R4
     - LEF USE CLOCK or ANALOG does not make VPC, VBP and VBN special nets in
       OpenROAD, so the routers would wire them as signals.
     - medium
     - The block's PDN script connects them with add_global_connection
       -power, to straps of their own.
     - Not built yet. The routed block, checked for signal wiring or buffers
       on the three nets after PDN and after routing.
   * - R5
     - The ORFS platform's Metal2 tracks are on a 0.42 um pitch, which steps
       against the 0.48 um sites, so a 0.26 um gate pad meets two tracks in no
       placement.
     - low
     - Each input pin is a bar that crosses two Metal2 tracks of the kit's
       0.48 um pitch, and the block's track script uses that pitch.
     - Unit tests of the pin track choice. Later pin access in the routed
       block.

The reviews also checked these and found them sound: the tie strips and the
NWell against the kit's cells, flip symmetry of rails, strips and stripes,
the nMOS band against NWell and pSD (NW.d, pSD.j), the pMOS band (NW.c,
pSD.i), contact spacing across an abutment, the transition of the sinusoid
at the Liberty thresholds, and that tables of setup and hold against the VPC
transition follow from a fixed cutoff phase.

Review of the re-drawn gate
---------------------------

The gate with its load devices, its mirrored layout, the pin rule and the
symmetry check was given, as changes to the plan, with the requirements and
the plan to one reviewer who had no part in it. The reviewer built the
buffers from the netlist and sizes in ngspice with lumped parasitics (an
8-stage chain on a random pattern), extracted wires with the kit's Magic
rules, and placed a row with OpenROAD and the platform's track script. Those
runs are the reviewer's and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - Routing the two rails of a pair on neighbouring tracks, as the pin
       rule intends, couples them by 0.16 to 0.22 fF per um. In the
       reviewer's chain 0.5 fF between the rails left 0.335 V at typ and
       1 fF gave wrong bits, and the shortest route between the pins of two
       abutted 27-site cells is about 13 um.
     - high
     - Answered by the load classes and row P16. The two rails of a pair
       leave their pins two tracks apart, the block's routing rule gives
       every dual-rail net twice the minimum spacing, and the capacitance
       between the rails is a quantity of each class (the circuit note,
       Load classes). Open: the block's routing rule and class check are
       not built yet.
     - The class-1 long-chain decks, which plant class 1's capacitance
       between the rails, and the LEF pin test of row P16. The ladder
       x_long1_pair_typ_200 on 373c53b stands in the circuit note of commit
       6a519c3, Results, Load window. Not built yet: the routed block's
       class check.
   * - G2
     - The built-in load uses most of the load window at typ_1p20V_25C.
       With it, a fan-out of two and 2.3 fF of route left 0.377 V in the
       reviewer's chain, and a fan-out of four with 30 um of route gives
       wrong bits.
     - high
     - Superseded by the load classes (the circuit note, Load classes).
       Every logic cell is sized for class 1 with its whole load present,
       heavier nets get the drive-2 cells of class 2, and the route and load
       of each class become max_capacitance. The logic cells are re-sized
       for class 1 (the circuit note, Class-1 sizing). Open: with data on
       the load cells' other inputs, five of the eight class-1 decks keep
       every bit right but stay under 0.40 V (0.316 to 0.388 V), and the
       drive-2 cells are not drawn yet.
     - The class-1 long-chain decks (row P18). Not built yet: the drive-2
       decks (row P19). The earlier window (x_long1_ladder and
       x_long4_route at both corners, and x_long4_typ_200) stands in the
       circuit note of commit 6a519c3, Results, Load window.
   * - G3
     - The symmetry check can pass a harmful asymmetry and fail a harmless
       one. A same-phase coupling between the rails of two different pairs
       (1.66 fF from A_F to B_T a stage) took the reviewer's chain to
       0.184 V, and no per-cell check sees it. 0.3 fF from ncast to VPC
       costs nothing, because the source halves feed nsrc in parallel, yet
       it fails the 0.05 fF rule.
     - medium
     - The cell check stays strict on ncast and ncasf, which costs at most
       a false alarm. One-sided coupling to a rail of another pair of the
       same phase is now a quantity of each load class (row P18). Open: the
       class check of the extracted block, which measures it on every net,
       is not built yet, and no check covers such coupling inside a cell
       (row H2).
     - ``tests/test_symmetry.tcl``. The class-1 long-chain decks, which
       plant class 1's same-phase coupling. Not built yet: the class check
       of the extracted block.
   * - G4
     - zu_nxor2 cannot keep the buffers' pin rule and stay invariant under
       any T/F permutation. XOR is negated by negating one input, so one
       input pair maps onto itself, and bars on opposite sides of the axis
       break C(A_T,nf) against its image C(A_T,nt).
     - medium
     - A's devices of zu_nxor2 lie at mirrored places on both sides, and
       each rail of A is a bar that crosses the axis, the two one level
       apart, so both reach the two inner tracks. A ``*.BALANCE`` line holds
       the two rails to equal capacitance to Y_T, Y_F and VPC (the template
       note, Pins; the circuit note, T/F symmetry).
     - The symmetry check on zu_nxor2 (``make symmetry``) and its unit cases
       in ``tests/test_symmetry.tcl``; the LEF case "pins: zu_nxor2 has each
       pair of rails on neighbouring Metal2 tracks". A planted one-sided bar
       on the real cell was not run; the balance cases plant it on a small
       netlist of tests/cases.
   * - G5
     - The platform's track script puts Metal2 at a 0.42 um pitch, so the
       cell's axis is midway between two Metal2 tracks in no placement. In
       the reviewer's run the pins at axis +- 0.24 were off the tracks by
       0.06 to 0.18 um. The reviewer also found each output rail reachable
       on one inner track only, because the crossing's Metal2 blocks the
       outer one.
     - medium
     - The block's track script must use the kit's 0.48 um Metal2 pitch
       (as row R5 already requires). Open: a second track for each output
       rail. The LEF test counts Metal1 cover only and does not see Metal2
       of the cell that blocks a track, so it passes this case.
     - The LEF case "pins: CELL has each pair of rails on neighbouring Metal2
       tracks". Later a pin-access report of the routed block.

The reviewer also checked these and found them sound: the load type (the
chosen types gave 0.494 V and 0.460 V against 0.432 V and 0.424 V for the
planned types at the same size), the headroom of the split source (the P
cascode node at 0.95 V, injection ending before the sense pair turns on),
operation at 20 to 100 MHz, start-up with ramped supplies, the pair offset
of five sigma of the kit's mismatch, the device check on shared diffusion,
and that zu_pmaj3 and the sum cells have a mirror permutation. Its width
figure: zu_pbuf and zu_nbuf together are 25.92 um against 13.92 um of
sg13g2_dfrbp_1.

Review of zu_nxor2 and zu_pmaj3
-------------------------------

The two-level trees, their layout, the Verilog models and the settings of
signoff's logic check were given, as changes to the plan, with the
requirements and the plan to one reviewer who had no part in them. The
reviewer worked by hand and with small ngspice runs of the gates at guessed
sizes of the devices that the summary did not give, and with Icarus, so its
swing figures compare variants within one deck and are not the cells'.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The switches of zu_nxor2, one for each stack, double the switch gate
       area on each rail (two of W 0.54 um). Their gates lie on the winning
       rail while the losing branch falls, about 1.3 fF each at
       slow_1p08V_125C. The reviewer's gate gave 0.358 V with the split
       switches against 0.431 V with one switch a rail (slow, 100 MHz).
     - high
     - Kept for now. On the first layouts, switches of W 0.30 um raised the
       cell's stage at typ (0.387 V against 0.373 V) but not the least of
       its chain (0.315 V and 0.335 V against 0.320 V and 0.343 V, scratch
       runs that were not kept). On the cells of 8779dd2 the cell gives
       0.421 V at typ and 0.386 V at slow. The class-1 sizes give the
       switches 1.35 um in three fingers (the circuit note, Device sizes),
       and the input capacitance of every input is stated (the circuit
       note, Class-1 sizing). Open: under class 1 zu_nxor2 holds 0.402 V
       and 0.388 V between buffers and 0.366 V and 0.368 V in the pipeline,
       under 0.40 V at three of the four.
     - The x_nxor2_fo* decks (figures in the circuit note of commit
       6a519c3, Results, New cells), the class-1 decks x_class1_nxor2_*,
       and the pending row of fmax_nxor2_slow.
   * - H2
     - Coupling between input pairs of one phase is checked nowhere. The
       permutation maps C(A_F,B_T) onto C(A_F,B_F), so the symmetry check
       passes any coupling of A_F to B, and the balance line names only
       Y_T, Y_F and VPC. A one-sided 0.15 fF costs about 20 mV on A's driver.
     - medium
     - A_F of zu_nxor2 and B of zu_pmaj3 run to their gates in poly, and C
       lies between A and B, so A_T and A_F see 0.19 and 0.22 fF to each
       rail of B, and the worst coupling between pairs of zu_pmaj3 is
       0.38 fF on the cells of e61a315 (the circuit note, Layout). The load classes hold such
       coupling along a route in the block (row P18). Open: a check of
       coupling between pairs of one phase in the cell and in the block.
     - The class-1 pipeline decks (row H6). Not built yet: the check
       itself.
   * - H3
     - The logic check's VPC edge of 2.5 ns is a 200 MHz edge at the slow
       corner too, where the rating is 100 MHz, its step of 205.6 ns is no
       whole number of periods, and the key precharge reads as the phase of
       the outputs' precharge rather than the phase in which inputs move.
     - medium
     - No change. The check holds VPC flat for about 200 ns after each edge
       and judges settled levels, so its edge rates no frequency, and the
       swing at each rated frequency is judged by the chain decks and later
       by the cascade and fmax benches. precharge keeps signoff's meaning
       (inputs are monotonic while it is false), and the configuration's
       comment states the phase. A run with the phase inverted was not made.
     - signoff's logic items of the four cells at both corners; the fault
       nxor2_rails_exchanged_both, which logic catches.
   * - H4
     - With three input pairs and mirrored bars, every pair of zu_pmaj3
       uses the two tracks beside the axis. A router can run at most one or
       two pairs side by side from each edge, so the others end 0.96 to
       1.44 um apart, the case of the plan's routed probe.
     - medium
     - Open, with rows G1, G5 and P16: with the pins of a pair two tracks
       apart, the pairs' access is set with the first routed block.
     - The LEF case "pins: CELL has each pair of rails two tracks apart
       about its axis", which counts landing only. Later a routed probe of
       zu_pmaj3 and zu_nxor2 with the length and VPC coupling of each pair.
   * - H5
     - Read literally, "equal rails are x" hides x: a pair (0,x) latched as
       0 and (1,z) as 1 in the reviewer's model, and a model whose f is a
       wire outside the latch's event list latched stale values.
     - low
     - No change to the models: they read a pair as valid only when its
       rails differ as 0 and 1, and compute f inside the latch. The case
       below gives x for (0,x), (1,z), (x,1) and (z,z) on both buffers, and
       a copy of zu_pbuf reading a pair as valid whenever the rails are not
       identical (!==) fails it.
     - ``tests/test_models.tcl``, "models: a buffer reading one rail at x or
       z gives x, and a legal pair after it".

   * - H6
     - A 16-stage class-1 pipeline of zu_pmaj3 and zu_nxor2, with data on
       every other input, gave wrong bits: coupling between input pairs and
       weak output diodes.
     - high
     - Input pairs re-laid, diodes widened.
     - x_class1_pipeline_* decks.
   * - H7
     - At ss, 1.08 V, 25 C and 100 MHz a fan-out-one buffer chain gives
       wrong bits, so slow_1p08V_125C is not the worst case.
     - medium
     - Stated as unrated in the circuit note and README.
     - None. More corners are a later release.

The reviewer also checked these and found them sound: the completeness of
both trees over every vector, that the listed permutations map each netlist
onto itself, the DC headroom of the five-device stacks at slow (88% to 99%
of the four-device current), the leakage of the devices that are off, the
charge that the internal nodes share at the trough (within about 10 mV of
zu_pbuf in its runs), and the phase scheme of the models.

