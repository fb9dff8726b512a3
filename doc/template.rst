Row template
============

Every zuphase cell is built on the kit's CoreSite, so zuphase rows share the
floorplan of the ORFS platform and abut the kit's own cells in every flip. The
numbers below are fixed in ``cells/lib/template.tcl``, and the kit's layout
rules that the generators draw by are named once in ``cells/lib/rules.tcl``,
each after its rule (M1.e, Cnt.f). The generator library
paints the rails, stripes, well and tie strips itself, and refuses a cell whose
saved layout moves any of them (``zu::template::check``).

Coordinates are in um from the lower left corner of the cell. Flipped rows
share their rails, so a rail or strip centred on an edge is half in each row.

Numbers
-------

==============  ===============  =====================================================
Item            Layer            Value
==============  ===============  =====================================================
SITE                             CoreSite, 0.48 wide, at least two sites to a cell
Height                           3.78, nine Metal1 tracks of 0.42
VSS rail        Metal1           y -0.22 to 0.22, full width
VDD rail        Metal1           y 3.56 to 4.00, full width
VBN stripe      Metal3           y 0.74 to 0.94 (centre 0.84), full width
VPC stripe      Metal3           y 1.58 to 1.78 (centre 1.68), full width
VBP stripe      Metal3           y 2.84 to 3.04 (centre 2.94), full width
NWell           NWell            y 1.75 to 4.17, x -0.24 to W+0.24
pSD band        pSD              y 1.76 to 3.60, x -0.07 to W+0.07
Substrate tie   Activ            y -0.15 to 0.15, full width
Substrate tie   pSD              y -0.18 to 0.18, x -0.07 to W+0.07
NWell tie       Activ            y 3.63 to 3.93, full width
Tie contacts    Cont             0.16 square, x 0.16 to 0.32 in every site, centred on each tie
nMOS diffusion  Activ            y 0.48 to 1.44
pMOS diffusion  Activ            y 2.06 to 3.24
Metal2 tracks   Metal2           x = k * 0.48 (vertical), the kit's technology LEF pitch
==============  ===============  =====================================================

The stripe centres lie on the 0.42 um Metal3 pitch of the kit's technology
LEF. Each stripe is 0.20 um wide. A 0.30 um stripe would block its own track
and both neighbours for a 0.20 um wire (0.15 + 0.21 + 0.10 = 0.46 um between
centres), and at 0.20 um a stripe in the narrowest cell (two sites) still
meets the Metal3 minimum area of 0.144 um2 (M3.d) with 0.192 um2. Metal3 holds
nothing else in a cell, and the three stripes run unbroken through every
cell, zu_tap included.

No cell is narrower than two sites. A one-site cell alone fails pSD.k,
because the pSD of its substrate tie is 0.62 x 0.36 um, under 0.25 um2.

The NWell, the pSD band and both tie strips have the kit's y positions and
overhangs. Magic draws pSD only around diffusion, and only 0.03 um around a
tie, so ``cells/lib/implant.py`` adds the band and the tie's pSD to the GDS
after Magic has written it, and refuses a cell whose own pSD reaches outside
them. Without the band, the pSD
islands of a cell made notches against the kit's band (pSD.b) when the cells
abutted.

The nMOS band starts 0.30 um above the pSD of the substrate tie, which is
the least space from pSD to an nMOS gate (pSD.j). The pMOS band stays inside
the NWell by 0.31 um (NW.c) and below the NWell tie.

Ties
----

Every cell ties its NWell to VDD and the substrate to VSS under its own rails,
with the same strips and contact grid as the kit's cells. We first drew the
logic cells without ties and kept zu_tap as the only tie. That cannot abut the
kit's cells, because sg13g2_fill_1 has a pSD strip of 0.22 um2 that is legal
only where its neighbours continue it (pSD.k), and the contacts of a tie strip
must keep the kit's grid to stay clear of theirs (CntB.b). So no diffusion of
a zuphase cell lies more than the cell height from a tie of its well, and
LU.a and LU.b (20 um) hold in any row.

zu_tap is a two-site cell with nothing but the rails, stripes, wells and
ties. It is the row's explicit tie cell for the places where a floorplan
wants one, such as the ends of a row.

Pins
----

Signal pins are Metal1. The two rails of each input, and of the output, lie
on Metal2 tracks two apart, symmetric about the cell axis, with the track
between them free, so that a router can give both rails of a pair equal
length and equal neighbours. A routed chain with the rails of a pair at
opposite ends of the cell gave T and F routes 3:1 in length and 2:1 in
coupling to VPC, and any such difference is an offset that a chain of gates
accumulates. The two rails must not run side by side either, because
capacitance between them pulls the losing rail after the winner, and 0.5 fF
between the rails of every output cost 157 mV of margin on the buffers
before they were sized for class 1 (the circuit note of commit 6a519c3, Load
window). The block therefore gives every pair a routing
rule of twice the minimum spacing. On Metal2 that is twice 0.21 um, and
rails on neighbouring tracks are 0.28 um apart, so the rule would forbid
them at every pin ("Design review of the architecture", third part, row
16). Rails two tracks apart are 0.76 um apart and can leave the cell in
parallel.

A logic cell is an even number of sites wide, so its axis lies on a Metal2
track. Every pair uses the inner tracks at axis - 0.48 and axis + 0.48, one
rail on each side, and each rail is reached on at least one more track. The
axis track is free at the pair's level: no via of a net other than the
pair's own can land on it within the span of the pair's two vias and their
Metal2 (0.29 um long), and no Metal2 of the cell comes within M2.b of a wire
on it there. In the buffers:

- A_T is a Metal1 bar over the tracks at axis - 0.48 and axis - 0.96, and
  A_F its mirror image. The input bars lie at the depth of the gate
  contacts, and a router reaches them from the main row's side of the cell.
  The tree's gate pads end 0.125 um from the axis, so neither bar reaches
  the axis track.
- Y_T and Y_F cross at the axis between the gate contacts and the other row.
  The lower of their two levels holds Y_T on the left and Y_F on the right,
  each ending a via endcap past its inner track, and a router reaches them
  there from the other row's side.
- Y_F drops to the lower level on its inner track, and the crossing of Y_T
  runs in Metal2 from its inner track at the lower level to the upper level
  at axis + 0.96. Its hop over the axis keeps M2.b from a router's via at
  the lower level. At the lower level the crossing's upper via covers the
  outer track of Y_F, and the stub of Y_F at its image, which runs outward,
  covers the outer track of Y_T and the next one. Y_T is therefore reached
  on the tracks at axis - 0.48 and - 1.92, and Y_F on those at axis + 0.48,
  + 1.44 and + 1.92.

A cell with a two-level tree (zu_nxor2, zu_pmaj3) has more input pairs than
the inner tracks have depths between the main row and the crossing, so its
inputs lie beyond the crossing instead:

- From the main row inward come the upper and the lower crossing level, then
  one level for each input pair, 0.365 um apart. A router reaches every pin
  from the other row's side.
- A mirrored pair (B_T and B_F) is a bar on each side of the axis, as in the
  buffers, over the inner track and the two next ones.
- An input named in the ``-runs`` option of the gate step (A_F of zu_nxor2,
  B of zu_pmaj3) is Metal1 only over the inner track and the next one out,
  and over the axis track where it crosses the axis. It runs on to its
  gates in poly at its own level, because Metal1 bars of two inputs side by
  side along the tree coupled the pairs by up to 0.69 fF (zu_pmaj3 of
  fcfa45a). Poly under the level blocks no Metal2 track.
- A pair that the cell's permutation maps onto itself (A_T and A_F of
  zu_nxor2) has two bars that each cross the axis, one level apart. Each
  reaches the axis track and both inner tracks, so a router can take A_T out
  on one inner track and A_F on the other. The axis track is reached there
  by A's own bars alone.
- The crossing's Metal2 lands on the outer track at axis - 0.96, which
  leaves both inner tracks free beside the input levels. Y_T is reached at
  the lower level on the tracks at axis - 0.48 and - 0.96. The crossing's
  upper via and Y_T's Metal2 run out to its column cover the tracks on the
  right, so near the axis Y_F is reached on the track at axis + 0.48 alone,
  and further out beyond that run.
- Y_F's Metal2 run out to its own column is widened toward the lower level,
  so that it adds the area of the crossing's Metal2. Without it only Y_T
  would have Metal2 beside VPC at the crossing.

The unit tests in ``tests/test_lef.tcl`` check every logic cell's LEF for
this rule, with each rail of a pair reachable on at least two tracks.

Inner wiring is Metal1, and Metal2 where a net must cross another (the
output crossing, VPC, the tree's source and the bias straps). The LEF covers
that metal with the pin geometry of its net, or with OBS.

The Metal3 tracks beside the VPC stripe (y 1.26 and 2.10) are obstructed in
every cell, zu_tap included, because a floating losing rail follows any
route that couples it to the clock. "Design review of the architecture"
(second part, row 11) found 0.21 fF per um of route on such a track. Magic writes the obstruction as Metal3 OBS in the LEF
and as the kit's Metal3 no-fill layer (30/23) in the GDS, which also keeps
the fill generator off these tracks.

======  ==============  ==========  ==========================================
Pin     Layer           Direction   USE
======  ==============  ==========  ==========================================
VDD     Metal1 rail     inout       POWER, SHAPE ABUTMENT
VSS     Metal1 rail     inout       GROUND, SHAPE ABUTMENT
VPC     Metal3 stripe   input       CLOCK, because Liberty takes VPC as the clock pin
VBP     Metal3 stripe   input       ANALOG, a bias that carries only gate current
VBN     Metal3 stripe   input       ANALOG, as VBP
======  ==============  ==========  ==========================================

In the LEF every cell is CLASS CORE on CoreSite with SYMMETRY X Y, and zu_tap
is CORE WELLTAP. The generator sets the direction and use of each port on its
own label by name, because the box of a stripe also holds the labels of the
input pins in zu_nbuf. The committed LEF starts with a comment that names its
generator and carries no NOWIREEXTENSIONATPIN, which OpenROAD reports as
obsolete. The unit tests in ``tests/test_lef.tcl`` compare the pins of every
committed LEF with this table and with the PININFO line of the cell's CDL,
and load them in OpenROAD after the kit's LEF, where no warning may appear.

The LEF USE does not make a net special in OpenROAD. The block's PDN script
must connect VPC, VBP and VBN with ``add_global_connection -power`` to straps
of their own, never to the rails, so that neither router wires them as
signals. This is set up and checked with the first routed block.

The Metal2 tracks above are the kit's. The ORFS platform's own
``make_tracks`` puts Metal2 at a 0.42 um pitch, which steps against the
0.48 um sites, so the block's track script must use the kit's pitch for the
input bars to meet two tracks in every placement.

Port order
----------

The CDL lists the signal ports first, then VDD, VSS, VPC, VBP and VBN. A P cell
leaves VBN unconnected inside and an N cell leaves VBP unconnected, so every
stripe still runs through every cell.

Template check
--------------

``zu::template::check`` returns one fault for every item of a saved layout
that leaves the template, and an empty list for a cell that keeps it. The
unit tests in ``tests/test_template.tcl`` start from a three-site cell
(1.44 um) that holds exactly the template and passes. Cases about the width
draw the same template at their own width.

In the following cases one edge is placed one 5 nm grid step past its limit.
The same cell with that edge exactly at the limit must pass, and the planted
cell must return exactly one fault with its full text.

- Metal1 past either cell edge, below the VSS rail and above the VDD rail
- NWell past each of its four edges
- each tie strip below and above its band
- each tie strip one step short of a cell edge, one step thinner than its
  band, or split by a one-step gap, which must give only the fault that the
  strip does not cover its band
- pMOS diffusion above its band, nMOS diffusion below its band, and each of
  them past either cell edge

A width of zero and a width of minus two sites must each return exactly the
fault that the width is not positive.

The remaining cases only require a fault that matches a pattern naming the
item, beside any others. They move each rail, each stripe, each tie strip and
the NWell up and down by one step, cut the VSS rail one step short of the left
cell edge, place pMOS diffusion one step below its band and nMOS diffusion one
step above its band, and add Metal3 outside the stripes. A missing stripe, a
one-site cell and a width off the site grid are refused in the same way. A
two-site cell passes, and so does a cell whose VPC stripe is drawn in three
pieces.
