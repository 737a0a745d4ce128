Gavrel library manual
=====================

Gavrel is a library of soft-error hardened latches and flip-flops for IHP SG13G2. Its cells abut the kit's
sg13g2_stdcell cells, so they can be placed in the same rows. Every cell is built from one description, a
circuit family and a size set (``cells/<cell>.toml``). The schematic and the layout are both generated from the
family's device list, so the schematic is never derived from the layout. The devices are placed in a committed
order, routed on a grid over the whole cell, and the routed cell is compacted in x under constraints computed from a
table of the kit's design rules (``gavrel/tech/sg13g2_rules.csv``). The layout is drawn with klayout.db on a fixed
template, and the LEF is written from the drawn shapes. No PCell is used and no kit cell is read or copied.

All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um, with the bulk tied to VSS and VDD.


Cell template
-------------

Every size of the template is computed by ``gavrel/layout/template.py`` from the rule table. Each row of that table
holds the kit's rule name, its value and the deck rule that checks it. The values below are those of the template as
built for ihp-sg13g2. Coordinates are in um from the lower left corner of the cell.

Rows and wells
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - item
     - value
     - origin
   * - height
     - 3.78 um
     - the kit's CoreSite height
   * - site
     - 0.48 um
     - the kit's CoreSite width
   * - width
     - a multiple of the site
     - the least width of the compacted cell, rounded up to whole sites
   * - rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 (VDD), full width
     - the kit cells' VDD and VSS pins
   * - ties
     - Activ 0.30 um high, centred on each rail, full width, with a contact every 0.48 um from x = 0.24
     - the kit cells' ties, one contact a site
   * - tie implants
     - P+ under VSS (pSD from y = -0.18 to 0.18), N+ under VDD (Activ without pSD)
     - pSD.c1 (0.03 um)
   * - NWell
     - y = 1.75 to 4.17, and 0.24 um past each side edge, so that neighbours merge
     - bottom edge as the kit's cells; NW.e (0.24 um) around the N+ tie and at the sides
   * - pSD of the pMOS row
     - y = 1.75 to 3.60
     - bottom on the NWell edge; top at pSD.d1 (0.03 um) from the N+ tie
   * - nMOS row outer edge
     - y = 0.48
     - the tie's pSD edge (0.18) plus pSD.j (0.30 um)
   * - pMOS row outer edge
     - y = 3.30
     - the pSD top edge (3.60) less pSD.i (0.30 um)
   * - finger width
     - 0.30 um at least, at most 0.96 um (nMOS) and 1.24 um (pMOS)
     - Cnt.a plus twice Cnt.c; NW.d (0.31 um) below the NWell and NW.c (0.31 um) inside it, both of which
       also clear the gate track by 0.22 um
   * - source and drain contact rows
     - y = 0.63 (nMOS) and y = 3.15 (pMOS)
     - the outer edge and Cnt.c (0.07 um) plus half of Cnt.a
   * - gate pitch
     - 0.51 um, with a source or drain position every 0.255 um
     - Gat.a (0.13 um) plus twice Cnt.f (0.11 um) plus Cnt.a (0.16 um)
   * - edge margin
     - half of each layer's space from a side edge to its nearest shape (0.105 um for Activ, 0.09 um for GatPoly,
       Cont and Metal1), so that any two cells abut
     - Act.b, Gat.b, Cnt.b, M1.b, V1.b and M2.b, halved and rounded up to the grid

The outer edges of both device rows are fixed, and a wider finger moves only the inner edge toward the middle of the
cell. So a row order stays valid when the widths change within the row limits, which the size-set loader enforces:
it refuses a finger wider than its row allows and names the device.

Routing grid
~~~~~~~~~~~~

The router works on a grid over the whole cell between the rails. Horizontal Metal1 tracks are anchored on the two
contact lines of the narrowest finger and spread between them at the least pitch that M1.a and M1.b allow, so every
finger has a contact on a track. Columns stand at every source, drain and gate position, half the gate pitch apart.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - item
     - value
     - origin
   * - tracks
     - eight, at y = 0.63, 0.99, 1.35, 1.71, 2.07, 2.43, 2.79 and 3.15 (0.36 um apart)
     - the contact lines; M1.a plus M1.b (0.34 um) at least
   * - gate track
     - y = 1.71
     - the only track that lies 0.22 um from both rows at their widest (half of Cnt.a plus Cnt.e, and half the poly
       pad plus Gat.d)
   * - columns
     - every 0.255 um from the first source or drain position
     - half of the gate pitch
   * - Metal1
     - 0.16 um wires on every track and column, both ways, over the diffusion too
     - M1.a; Metal1 two columns apart keeps M1.b, one column apart does not
   * - contacts
     - a source or drain on every track that its diffusion covers with Cnt.c, a pad of 0.26 by 0.16 um; a gate on
       every track where a 0.30 um poly pad keeps Gat.d and its contact Cnt.e from all diffusion
     - Cnt.a, Cnt.c, M1.c1; Cnt.d, Gat.d, Cnt.e
   * - GatPoly
     - 0.13 um, vertical in the gate columns and horizontal only off the diffusion, on the tracks and on two buses
       outside the rows (y = 0.285 and 3.495)
     - Gat.a; Gat.d from the ties and the rows
   * - Metal2
     - 0.20 um, vertical only, a Via1 at the cost of a hundred contact steps
     - V1.a plus twice M2.c; a last resort
   * - signal pins
     - Metal1 only, with Metal1.pin and a Metal1.text label, on a run of track over five columns (1.18 um), which
       compaction may shorten to 1.13 um (two Metal2 pitches and the landing's length)
     - two Metal2 tracks of the flow's ihp-sg13g2 platform (0.42 um pitch) reach the pin at every offset

A source or drain is one terminal that joins every track its diffusion covers, so the router chooses where its
contact goes, and the drawing adds a contact wherever the net's own Metal1 crosses the same diffusion on another
track. Supply diffusions are strapped to their rail on the contact line, and the strap grows inward track by track
while the grid is free. A gate reaches its poly bus and the first track beyond its diffusion, and poly on the
tracks joins columns where it keeps off the diffusion.

Spacing is kept by conflicts between resources: two resources of different nets may not both be used where their
shapes come closer than the rule of their layer (M1.b, M2.b, Gat.b, Cnt.b, V1.b, and M1.e beside the rails). The
distance is euclidian, as the kit's deck measures it. The gates, the rails and the supply straps are held for their
nets for the whole routing. Routing is negotiated congestion: every net is routed by Dijkstra's search on costs
that grow with the nets near each resource and with its history of conflicts, for up to 40 passes, the same limit
as in the placement search. A net left in conflict fails the build with the nets named.

A pin's run holds the area of the block router's Via1 landing (0.29 x 0.21 um of Metal1 and 0.29 x 0.20 um of
Metal2, read from the platform's technology LEF) along its length, so that other nets keep M1.b and M2.b from
every landing. The landing reaches 0.175 um from the neighbouring tracks, which M1.b does not allow, so a pin run
takes both neighbouring tracks over its length. Every build then counts the access points of each signal pin on the
drawn cell: a Metal2 track counts where the landing, centred on the pin, keeps the space rules to every other net,
and each pin needs two at the worst of the seven offsets of the track grid against the 0.48 um sites. OpenROAD's
detailed router judges the same from the LEF in ``make access``.

Placement
~~~~~~~~~

Each row is an ordered list of fingers, one gate column each, and neighbours share a source or drain where their
nets allow. The two rows need not pair gate for gate: a column may hold gates of two nets or a gate in one row
only, and a diffusion break in one row is an empty column there. The row orders are data, committed beside the
size set as ``cells/<cell>.order.toml`` with the command that wrote them, and ``make cells`` routes only that
order. An entry names a device once, with the side of its source (``MN1:s``, source on the left) or drain
(``MN1:d``), or is ``-`` for an empty column. It stands for every finger of the device, and the fingers alternate
from the side written, so ``MP4:s`` with four fingers has the diffusions source, drain, source, drain, source from
left to right and keeps its outer nets when the count changes by two. The entries at one index of the two rows
form a group as wide as its wider entry, and the narrower row is padded with empty columns after its own fingers.

``make place`` writes the orders. It anneals the family's column pairs with seven fixed seeds and 20,000 moves
each. A move swaps or moves two columns, exchanges the nMOS or pMOS devices of two columns, or turns the side
that a device prefers, and every device is oriented for the fewest diffusion breaks. Candidates are scored on
width, the span of each net, the nets across each cut beyond the six tracks that the contact lines leave free,
split gate columns, contacts, nets that cross between the rows, and gates that a poly bus can join. Only
candidates within that density are kept.

The family's own column order and the best thirteen candidates are then routed in parallel with room. Every route in
the search is limited to 40 passes, and a candidate that does not converge within them has every diffusion break
widened by one column and is routed again, up to three times. Each routed candidate is sketched and its least width
is found as compaction finds it (the longest path, without the second pass). The candidates are ranked on the fewest
Via1, then the compacted width on whole sites, then the least width, then the fewest passes and the least wire cost.
The best is improved by single moves (a device turned, two neighbouring columns swapped or re-paired, or one
widening more or fewer) while a move ranks better, up to six steps. An order is never narrowed on the grid for its
own sake, because compaction takes the room of empty columns back and a narrower grid converges in more passes or
not at all. The committed order is routed within the same 40 passes by every build, so a change that makes it
converge later fails ``make cells``.

Compaction
~~~~~~~~~~

The routed cell is compacted in x before it is drawn. Every group of routed positions that must stay in one column
becomes a variable, every rule of the drawing becomes a difference constraint between two variables, and the least
solution, rounded up to whole sites, gives the cell's width. Wires along a track stretch and keep their order, so
the nets and the routed topology do not change. A second pass shortens the wires within that width. The constraint
kinds, the pin runs and the critical path of each cell are on the Compaction page (``doc/compaction.rst``).

Layers
~~~~~~

The layer numbers are read from the kit's layer map (sg13g2.lyp) by ``gavrel/tech/layers.py`` and are never typed
into a generator. The numbers read for ihp-sg13g2 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - layer
     - number
     - use
   * - Activ
     - 1/0
     - diffusion and ties; N+ is Activ without pSD
   * - GatPoly
     - 5/0
     - gates, poly pads, poly wires and buses
   * - Cont
     - 6/0
     - contacts to diffusion and poly
   * - pSD
     - 14/0
     - P+ implant of the pMOS row and the substrate tie
   * - NWell
     - 31/0
     - upper part of the cell
   * - Metal1
     - 8/0
     - rails, supply straps, contact pads, wires and pins
   * - Metal1.pin
     - 8/2
     - rails and signal pins
   * - Metal1.text
     - 8/25
     - pin and internal net labels
   * - Via1
     - 19/0
     - Metal1 to Metal2
   * - Metal2
     - 10/0
     - vertical wires, where Metal1 and GatPoly cannot finish a net
   * - prBoundary
     - 189/4
     - cell outline


ga_hiper_lat_1
--------------

ga_hiper_lat_1 is the HiPeR latch of the HiPeR paper, Section 2. It is transparent while GATE_N is low (Q = D),
latches on the rising edge of GATE_N and holds while GATE_N is high. GATE_N is the paper's CK. The core stores
``dn``, the inverted input, and the output inverter restores the polarity. Each of the two write paths has its own
clock inverter (``ckb_a`` for TG1 and ``ckb_b`` for TG2), so that a hit on one clock net cannot open both paths. GATE_N
drives the pMOS side of both transfer gates directly and reaches only gates inside the cell.

.. include:: tables/ga_hiper_lat_1.rst

The core sizes are the aspect ratios of the HiPeR paper, Section 3, at 0.30 um per unit of W/L, which is the least
Activ width that takes a contact. The 1.20 um devices are two fingers of 0.60 um. The four inverters have the widths of
sg13g2_inv_1 (0.74 um and 1.12 um).

Size
~~~~

The cell is 12.48 um by 3.78 um, which is 47.174 um2, 1.53 times the area of sg13g2_dlhq_1. It holds 26 devices
in 27 gate columns of the committed order, written by ``make place``, and is routed in Metal1 and GatPoly alone, with
no Metal2 and no Via1, in 13 passes. Routed on the grid it is 14.40 um wide, and compaction brings it to a least
width of 12.405 um, which rounds up to 26 sites. The critical path runs through 20 Cnt.f, 7 M1.b, 5 Gat.d, 2 Gat.b
and one Gat.b corner constraint, the two half spaces at the side edges and the pin run of Q. Most of its length is
contacted diffusion at the contacted gate pitch, and the rest is gate contacts and their pads between the
diffusions. The figures were printed by ``make cells`` in the working copy on 2026-12-20 (``ga_hiper_lat_1: 26
devices, 12.48 x 3.78 um = 47.174 um2, 14.40 um as routed and 12.405 um least, Metal2 0.000 um2, 0 Via1, routed in
13 passes``), and ``signoff run signoff/gavrel.toml`` gave the figure ga_hiper_lat_1.area_um2 of 47.174.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 12

   * - layout
     - width (um)
     - area (um2)
     - Metal2 (um2)
     - Via1
   * - ga_hiper_lat_1, whole-cell router, compacted
     - 12.48
     - 47.174
     - 0
     - 0
   * - ga_hiper_lat_1, whole-cell router (previous revision)
     - 14.40
     - 54.432
     - 0
     - 0
   * - ga_hiper_lat_1, channel router (earlier revision)
     - 11.04
     - 41.731
     - 7.1
     - 37
   * - sg13g2_dlhq_1 (the kit's latch, 18 devices)
     - 8.16
     - 30.845
     - 0
     - 0

The compacted cell holds 0.48 um of width a transistor, against 0.45 in sg13g2_dlhq_1, and it leaves every Metal2
track over the cell free for the block router. The stack nodes cp, cn, i1p and i1n lie in shared diffusion and have
no metal, so they carry no label. Every other internal net is labelled on Metal1.text. In ``make access`` every
signal pin is reached by OpenROAD's detailed router in every flip and at every offset of the Metal2 tracks.


ga_hipercg_lat_1
----------------

ga_hipercg_lat_1 is the HiPeR-CG latch of the HiPeR paper, Section 5, with the pins and phases of ga_hiper_lat_1.
It differs from the HiPeR latch in three places. MP7 and MN7, gated by int1a and int1b, make I1 a C-element of
int3, int1a and int1b, so int2 is driven and no longer follows a hit on int3. MP8 and MN8, gated by qint, make I2 a
C-element of int2 and qint, so int3 no longer follows a hit on int2. MN10, gated by GATE_N, cuts the pull-down of the
output C-element while the latch is transparent, so TG1 does not fight it. At the two sign-off corners, tt at
1.2 V and 25 C and ss at 1.08 V and 125 C, a single hit then never leaves ``qint`` floating while the latch holds.
With slow transistors at 1.08 V and 0 C or below, a q_max hit on int2 still leaves ``qint`` floating, and Q gives
way to the i_test of the held-clock benches: the hit drives int2 past its rail, and int1a or int1b is lost.

.. include:: tables/ga_hipercg_lat_1.rst

The core sizes are the aspect ratios of the HiPeR paper, Section 6, at 0.30 um per unit of W/L, except for TG2. While
the latch is transparent, TG2 writes int2 against I1's C-element, which is not clocked off as in the HiPeR latch, and
the fight ends only when int1a or int1b follows. At the paper's sizes the write check left 14 of its 90 values
unwritten, all at 25 C or below, as the second review found. MN2 is therefore two fingers of 0.30 um and MP2 two of
0.90 um (W/L 2 and 6).

Size
~~~~

The cell is 18.72 um by 3.78 um, which is 70.762 um2, 2.29 times the area of sg13g2_dlhq_1. It holds 29 devices in
43 gate columns of the committed order, written by ``make place``, and is routed in Metal1 and GatPoly alone, with
no Metal2 and no Via1, in 37 passes. Routed on the grid it is 22.56 um wide, and compaction brings it to a least
width of 18.285 um, 0.045 um over 38 sites, so it takes 39. ``make cells`` printed these figures in the CI run of
2026-12-21 (``ga_hipercg_lat_1: 29 devices, 18.72 x 3.78 um = 70.762 um2, 22.56 um as routed and 18.285 um least,
Metal2 0.000 um2, 0 Via1, routed in 37 passes``), and signoff's figure ga_hipercg_lat_1.area_um2 was 70.762.

Its extra connections (int1a and int1b to I1, qint to I2, GATE_N to MN10) crowd the same eight tracks. Of the 14
candidates of the placement search only three converged within 40 passes, each with 6 to 12 Via1, and single moves
took the Via1 out at the cost of width: the order before the last step held 2 Via1 at 17.76 um. The critical path
holds 19 Cnt.f, 11 Gat.b, 9 M1.b, 3 Gat.d and 3 corner Gat.b constraints, where gate contacts stand side by side on
the gate track.
The cell misses the target of 16.32 um (34 sites), which is listed on signoff/pending.

ga_dice_lat_1
-------------

ga_dice_lat_1 is the DICE latch, the HiPeR paper's reference [10], with the pins and phases of the other two. Four
nodes n1 to n4 form its loop. Node ni is pulled up by a pMOS gated by n(i-1) and pulled down by an nMOS gated by
n(i+1), counting modulo 4, so n1 = n3 and n2 = n4 = not n1 in a stable state, and a hit on one node is restored by the
other three. The input inverter gives ``dn`` and a second inverter ``dp``. Each node has its own transfer gate, from
``dn`` to n1 and n3 and from ``dp`` to n2 and n4, and each transfer gate's nMOS has its own clock inverter (``ckb_1``
to ``ckb_4``), so that a hit on one clock net writes one node only. The output inverter takes n1, so Q = D.

.. include:: tables/ga_dice_lat_1.rst

The loop has the aspect ratios of the HiPeR paper's I1 and I2 (nMOS 1, pMOS 2) at 0.30 um a unit. The transfer gates
are nMOS 0.60 um and pMOS 0.90 um. The clock inverters, each of which drives one gate, have the loop's sizes, so that
their narrow diffusions leave gate contacts room between the rows. The input, second and output inverters have the
widths of sg13g2_inv_1.

Size
~~~~

The cell is 17.28 um by 3.78 um, which is 65.318 um2, 2.12 times the area of sg13g2_dlhq_1. It holds 30 devices in
43 gate columns of the committed order, written by ``make place``, and is routed in 14 passes. Routed on the grid it
is 22.56 um wide, and compaction brings it to a least width of 17.225 um (36 sites). ``make cells`` printed these
figures in the CI run of 2026-12-21 (``ga_dice_lat_1: 30 devices, 17.28 x 3.78 um = 65.318 um2, 22.56 um as routed
and 17.225 um least, Metal2 0.432 um2, 2 Via1, routed in 14 passes``), and signoff's figure ga_dice_lat_1.area_um2
was 65.318. The critical path holds 23 Cnt.f, 9 Gat.b, 7 M1.b, 5 Gat.d and 3 corner Gat.b constraints. The cell
misses the target of 16.80 um (35 sites), which is listed on signoff/pending.

One storage node, n2, runs a Metal2 strap from the second track to the sixth with a Via1 at each end, which takes
one of the block router's vertical Metal2 tracks over the middle of the cell. The strap ends 0.63 um above the
bottom edge and 0.99 um below the top, so it keeps M2.b from the Metal2 pads that the power grid drops on the rails.
The loop stands in the middle of the cell, each column gated by one node, and its transfer gates stand on either
side. In that order no node joins the two rows inside the loop, while all four nodes, GATE_N and ``dn`` cross its
middle. Of the 14 candidates of the placement search only the family's order converged within 40 passes, with 4
Via1 after three widenings, and single moves brought it to 2 Via1. No order was found in Metal1 and GatPoly alone.
An order that set each node's pull-up and pull-down beside its transfer gate joined the rows at every source and
drain and did not route at all. The Metal2 is listed on signoff/pending.


Hits
----

A particle that strikes a diffusion leaves a current pulse on its net, modelled as the HiPeR paper's double
exponential (Eq. 1), ``i0 * (exp(-t/tau_collect) - exp(-t/tau_track))`` with ``i0 = q / (tau_collect - tau_track)``,
tau_collect 200 ps and tau_track 50 ps from the specification. An n+ diffusion collects electrons and pulls its net
toward VSS, and a p+ diffusion in the NWell collects holes and pulls it toward VDD, so each net is hit in every
direction that the devices on it in the extracted netlist allow. Every net but VDD, VSS and the input pins is hit,
Q included, with both stored values.

The bench writes the stored value while the latch is transparent, latches it at 1 ns, sets D to the opposite value at
1.5 ns, which is the worst case for every write path, and fires the hit at 2 ns. Q is watched for 20 ns after it, and
the time step is held to 5 ps for the first 2 ns by breakpoints. A case is an upset when Q is wrong at the end of
those 20 ns, and a glitch when Q crosses half of vdd and comes back. The no-upset rows are judged at that time only.
A hit that leaves ``qint`` floating with Q still right passes them, and the held-clock benches below test for it. Each case first runs at q_max (100 fC). The critical charge of a case
that disturbs Q is the least charge that takes Q across half of vdd, found by bisection to 2% or 0.2 fC. In CI a case is
searched only when it disturbs Q at the least charge found so far, so only the least critical charge of the cell is
exact there. ``make hits-report`` searches every case. For the HiPeR latches the bench also counts ``int1_lost``, the
int2 and int3 hits after which int1a ends above 30% of vdd (Q = 0) or int1b below 70% (Q = 1).

All cases of one stored value run in one ngspice process, and each search in one more. The benches are signoff's
hits_hiper_lat, hits_hipercg_lat, hits_dice_lat and hits_kit_dlhq (sg13g2_dlhq_1, held with GATE low), run at tt and
ss on the netlists that signoff extracts. Each prints its ngspice runs and core-seconds.

In the ``make hits-report`` run of 2026-12-21 on the layouts of the CI run of that day, no hit up to 100 fC upset a
Gavrel latch at tt or ss, and no int2 or int3 hit lost int1a or int1b. The least critical charges are those of a
glitch on Q that the latch recovers from. The kit's latch was upset by 9 of its cases at each corner. Before
compaction the same report gave ga_hiper_lat_1 28.1 fC at tt and 19.5 fC at ss, so compaction raised its least
charge by 0.4 fC at each corner, about the 2% to which the bisection resolves it. The new order of ga_dice_lat_1
lowered its least charges from 45.3 and 28.1 fC to 44.5 and 27.0 fC, and those of ga_hipercg_lat_1 stayed at 26.2
and 18.4 fC. Keeping the poly joins of the compactor at the width rule moved three charges of single cases by
0.8 fC and no least charge.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 16 34

   * - cell
     - upsets (tt, ss)
     - least charge, tt (fC)
     - least charge, ss (fC)
     - net of the least charge
   * - ga_hiper_lat_1
     - 0, 0
     - 28.5
     - 19.9
     - qint, the output inverter's input
   * - ga_hipercg_lat_1
     - 0, 0
     - 26.2
     - 18.4
     - qint
   * - ga_dice_lat_1
     - 0, 0
     - 44.5
     - 27.0
     - n1 at tt, and ckb_1, which opens the transfer gate of n1, at ss
   * - sg13g2_dlhq_1
     - 9, 9
     - 17.2
     - 11.9
     - its storage node (qint) and net9

Each case of each cell, with the critical charge at both corners, is in the generated table below.

.. include:: hits.rst

Held clock
~~~~~~~~~~

In the HiPeR latch a hit can flip the second loop (int2 and int3) while Q stays right. Both stacks of the output
C-element are then off, ``qint`` keeps its value on its own charge, and Q turns later on leakage alone (the HiPeR
paper, Section 4). HiPeR-CG's C-elements in I1 and I2 are meant to keep that loop from staying flipped. The
held-clock benches gated_hiper_lat and gated_hipercg_lat test both latches with the clock held at its latching
value, at tt and ss on the netlists that signoff extracts.

The cases are every q_max hit on int2 and on int3, in each direction that their diffusions allow and with both stored
values, and every other hit of the hit bench that leaves int2 and int3 flipped with Q right 20 ns after a q_max hit.
Each case starts with the hit bench's own run. Every net's voltage at its end starts the later runs (``.ic``), which
have no hit source.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - measurement
   * - ``undriven``
     - Cases in which Q crosses half of vdd while i_test (100 nA) is drawn from ``qint`` against its value. The watch
       is 3 C vdd / (2 i_test), rounded up to a whole ns, so a floating ``qint`` gives way in its first third. C is
       the capacitance on ``qint`` in the held state, wiring and devices, taken from the imaginary part of its
       admittance at 1 GHz in the extracted netlist. The bench fails if the watch would pass the 100 us window.
       hipercg_lat_driven holds ``undriven`` to zero.
   * - ``loop_qcrit_fc``
     - The least charge on any net that leaves int2 and int3 flipped with Q right, bisected to 2% or 0.2 fC as the
       hit bench does. A case is searched only when it flips the loop at the least charge so far. A cell in which no
       case flips the loop prints q_max.
   * - ``float_ns``
     - HiPeR only. The least time from the hit to Q's first crossing of half of vdd, with no i_test, over the cases
       that flip the loop. The leakage run goes to 100 us after the hit with a largest step of 50 ns, and each case
       that crosses runs again to 1.2 times its crossing in 1000 steps, because the coarse step puts the crossing up
       to one step early. A case still held at 100 us prints the window, and a cell in which no case floats prints
       the window too.

At ss, the case of the least float time also runs once in one stage, with the hit bench's fine step, to 1.25 times
its two-stage time. The bench fails when Q has not crossed by then or when the two times differ by more than 10%.

In the CI run of 2026-12-20 that added these benches, on the layouts in the orders of the compacted-width search,
HiPeR-CG's second loop never stayed flipped, so its only cases were the eight int2 and int3
hits and ``qint`` stayed driven in each. In HiPeR the int2 and int3 hits that flip the loop, and the hits of ckb_b up
and i1p up (the inner node of I1's pull-up stack), left ``qint`` floating, and Q gave way to i_test in every one of
those six cases. At ss Q then turned on leakage alone in about 1 us. The one-stage run of ckb_b up (Q = 0) at ss
crossed at 986.0 ns against 984.5 ns in two stages.

.. list-table::
   :header-rows: 1
   :widths: 18 7 8 10 22 17 18

   * - cell
     - corner
     - cases
     - undriven
     - loop_qcrit_fc
     - C on qint, watch
     - float_ns
   * - ga_hiper_lat_1
     - tt
     - 10
     - 6
     - 23.8 (int2 down, Q = 0)
     - 10.5 fF, 189 ns
     - 7709 (int2 down, Q = 0)
   * - ga_hiper_lat_1
     - ss
     - 10
     - 6
     - 16.7 (int2 down, Q = 0)
     - 10.4 fF, 170 ns
     - 984 (ckb_b up, Q = 0)
   * - ga_hipercg_lat_1
     - tt
     - 8
     - 0
     - 100, no case flips the loop
     - 13.2 fF, 237 ns
     - not measured
   * - ga_hipercg_lat_1
     - ss
     - 8
     - 0
     - 100, no case flips the loop
     - 13.1 fF, 212 ns
     - not measured

These figures hold at the two sign-off corners only. Leakage sets HiPeR's float time, so it falls steeply as leakage
grows and is far shorter at fast, hot corners. A HiPeR latch whose clock is held longer than its float time can
lose its value after a hit that flips its second loop.

The netlist's capacitors hold 5.3 fF of the capacitance on ``qint`` in ga_hiper_lat_1 and 6.9 fF in
ga_hipercg_lat_1, and the devices the rest. At tt, three of the six floating cases of ga_hiper_lat_1 still held Q at
100 us, and at ss one did. The benches took 16 and 19 ngspice runs (122 and 145 core-seconds) for ga_hiper_lat_1 at
tt and ss, and 6 runs (104 and 106 core-seconds) for ga_hipercg_lat_1. A ``signoff run --only spec`` in the working
copy gave the same figures.

The planted fault tests/faults/hipercg_plain_loop.patch rewires HiPeR-CG's second loop as the HiPeR latch's plain
cross-coupled inverters (I2 a plain inverter, I1 the HiPeR latch's clocked inverter), with a row order of its own from
``make place``. In the same CI run it had 12 cases at each corner, among them the hits on i2p and i2n of the now plain
I2, and 8 of them undriven, so it failed hipercg_lat_driven as it must. Its loop charge was 23.5 fC at tt and 16.3 fC
at ss, close to those of ga_hiper_lat_1.


Node pairs
~~~~~~~~~~

A hardened latch keeps its value after one hit because the value is stored on more than one node, and a particle
that reaches two of those nodes at once can still upset it. Whether one particle can reach both depends on how far
apart their diffusions are. The spacing benches spacing_hiper_lat, spacing_hipercg_lat and spacing_dice_lat measure
that distance on the layout that CI has just drawn, and hit both nets of each pair together.

The storage nets are the family's own list: qint, int2, int3, int1a and int1b in the HiPeR families, and n1 to n4 in
DICE. A net's diffusions are the parts of Activ outside GatPoly that klayout.db's netlist extraction joins to it
through Cont, Metal1, Via1 and Metal2, named by the drawing's Metal1 labels. The spacing of a pair is the least
edge-to-edge distance between the diffusions of its two nets, with the two shapes' places. The extracted SPICE
netlist gives the coupling capacitance of each pair and is not read for geometry.

Both nets of a pair are hit at once with q_max each, both stored values, each net toward the rail opposite its level
(the only direction that can move it), where a diffusion of that kind is on it. A pair is critical when Q is wrong
20 ns after the hit. ``least_critical_um`` is the spacing of the closest critical pair, or the cell's width where no
pair is critical, and ``critical_pairs`` counts them. All pairs of one stored value run in one ngspice process.

In the ``make spacing-report`` run of 2026-12-21 on the layouts of the CI run of that day, the same pairs were
critical at tt and at ss. In ga_hiper_lat_1 8 of its 10 pairs upset Q, and only int2 with int3 and int1a with int1b
held. The closest critical pair is qint and int2, 0.64 um apart in the nMOS row. In ga_hipercg_lat_1 the 4 pairs
that include qint and the 2 that pair int3 with int1a or int1b are critical, the closest again qint and int2, at
0.86 um. Every pair of DICE nodes upsets Q, n3 with n4 lies 0.46 um apart and n1 with n2 0.465 um. The 104 double
hits took 12 ngspice runs and 174 core-seconds.

.. include:: spacing.rst


Write and dominance
-------------------

Two measured constraints bind every size set. The input must write both values through every transfer gate within
one transparent phase of 1 ns, and in the HiPeR latches MN3 must dominate MP3 and MP4 must dominate MN4. Both run on
the schematics at the tt, ss, ff, sf and fs model corners, at 1.08, 1.2 and 1.32 V and at -40, 25 and 125 C, in
``make ratios``, which writes doc/ratios.rst. A value is written when each written net is within 10% of vdd of its
old level as D starts to move and of its new level as GATE_N rises, and Q and every storage net hold the new state
2 ns later. The command exits with 1 when any size set leaves a value unwritten or a level past its limit.
Dominance holds qint at 1 and forces int2 to 0, where int1a must stay below 30% of vdd (int1_share of the
specification), and the opposite for int1b, which must stay above 70%. DICE has no ratioed pair.

.. include:: ratios.rst

In CI the same two checks run on the netlists that signoff extracts, as the command benches dominance_hiper_lat,
dominance_hipercg_lat, write_hiper_lat, write_hipercg_lat and write_dice_lat. signoff runs a command bench at each of
its corners, so the 45 points are split between them: at tt the bench runs the tt, ff and fs models, and at ss the
ss and sf models, each over the three supplies and three temperatures. Each model corner is one ngspice run. The
rows hiper_lat_dominance, hipercg_lat_dominance and the three write rows hold ``failing_points`` to zero.
``margin_pct`` is the least distance of int1a or int1b from its limit in percent of vdd, and ``slowest_ps`` the
slowest write. The dominance deck checks that qint and int2 sit within 1 mV of their sources, so a source that does
not reach its net fails the bench. Both commands take ``--netlist``, ``--processes`` and ``--out``, so they run on any
netlist, such as each point of the sizing loop.

.. list-table::
   :header-rows: 1
   :widths: 20 14 33 33

   * - cell
     - failing points
     - least dominance margin, schematic and extracted
     - slowest write, schematic and extracted
   * - ga_hiper_lat_1
     - 0
     - 0.439% of vdd in both (int1a 29.6%, sf 1.08 V 125 C)
     - 355 ps and 482 ps (int2, D fall, ss 1.08 V 25 C)
   * - ga_hipercg_lat_1
     - 0
     - 0.439% of vdd in both (int1a 29.6%, sf 1.08 V 125 C)
     - 554 ps (D fall, ss 1.08 V -40 C) and 652 ps (D rise, ss 1.08 V -40 C), both qint
   * - ga_dice_lat_1
     - 0
     - no ratioed pair
     - 527 ps and 665 ps (n1, D fall, fs 1.08 V 25 C)

The schematic figures are those of doc/ratios.rst above. The extracted figures are from the CI run of 2026-12-20
that added the benches. Dominance is a DC fight between two devices, so the wiring that extraction adds leaves its
margin as it was to the printed 0.001% of vdd. The writes are slower by 98 to 138 ps, because the wiring loads the written nets, and the
slowest, ga_dice_lat_1's n1 at 665 ps, still leaves a third of the 1 ns phase. No size set had to change.


Width sweep
-----------

The sizing loop will route every point of its grid in the committed order, so each order is tried at the widths
that the loop may reach. ``make sweep`` draws four variants of each latch in its committed order: the size set,
every finger at its row's least width (0.30 um), every finger at its row's widest (the limits of the size-set
loader), and one device two fingers more (MP2 of the HiPeR latches and MPL1 of DICE, each a storage-loop pMOS
inside its row). Each variant is routed within the build's 40 passes, compacted and drawn, and then judged by
``signoff run --only drc,lvs`` on a configuration of its own (build/sweep/sweep.toml). A variant that fails is
listed on signoff/pending with its reason, and the command then exits with 1. The sweep is a report target and
CI does not run it.

.. include:: sweep.rst

Library
-------

Every drawn cell against the kit's latch. The figures of the Gavrel cells are from ``make cells`` and
``signoff run signoff/gavrel.toml`` in the CI run of 2026-12-21, in the orders that the placement search wrote when
it began to rank candidates by their compacted width, and those of sg13g2_dlhq_1 from the kit's LEF and netlist.

.. list-table::
   :header-rows: 1
   :widths: 24 10 12 14 14 14 12

   * - cell
     - devices
     - width (um)
     - area (um2)
     - area to sg13g2_dlhq_1
     - Metal2 (um2)
     - Via1
   * - ga_hiper_lat_1
     - 26
     - 12.48
     - 47.174
     - 1.53
     - 0
     - 0
   * - ga_hipercg_lat_1
     - 29
     - 18.72
     - 70.762
     - 2.29
     - 0
     - 0
   * - ga_dice_lat_1
     - 30
     - 17.28
     - 65.318
     - 2.12
     - 0.432
     - 2
   * - sg13g2_dlhq_1
     - 18
     - 8.16
     - 30.845
     - 1
     - 0
     - 0


Sign-off status
---------------

The CI run of 2026-12-21 on a clean clone of commit 1eafa06, which keeps the poly joins of the compactor at the
width rule, ended with this verdict::

   SIGNOFF OPEN gavrel (not signed off): 8 passed; open: routed, logic, liberty, arcs, spec; not applicable: lock, goals

The checks drc, abutment, lvs, pex, lef, original, rebuilt and faults pass on the compacted cells. A clean clone has
no lock to compare, and ``signoff run --only lock`` in the working copy passes. In the spec check 11 of the 16
binding rows pass at tt and ss: no upset in any of the three latches, no int1_lost in the two HiPeR latches, no
undriven case in ga_hipercg_lat_1, and no failing point of dominance or of the write check. The other 5 are the
flip-flop's, which is not drawn. The planted MP3 fault fails hiper_lat_int1_held, and the plain-loop fault fails
hipercg_lat_driven with 8 undriven cases of 12 at each corner, as they must. The library is not signed off. The open
checks fail on items that are listed, with their reasons, on ``signoff/pending``. These are the routed block, the
Verilog models, the Liberty files and their arcs, and the flip-flop's rows. In the same run ``make access`` routed
1402 instances (each cell in four flips at seven offsets, among kit cells) with no violation and no pin-access error.
The spacing benches report stretch rows only.
