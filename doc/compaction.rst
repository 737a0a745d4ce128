Compaction
==========

A cell is routed on a grid whose columns stand half a contacted gate pitch apart (0.255 um), and the routed cell is
then compacted in x before it is drawn. On the grid every gate sits at the contacted pitch, vertical Metal1 stands
0.51 um apart where M1.a and M1.b allow 0.34, and empty columns kept for routing keep their full pitch. Compaction
takes that room back. The height is fixed by the template, so compaction is one-dimensional, and no y coordinate
changes.

The compactor is ``gavrel/layout/compact.py``. The drawing (``gavrel/layout/draw.py``) hands it a sketch of the
routed cell and draws the result.

Sketch
------

Every routed position that must stay in one column shares one x variable: the nodes of a vertical wire, a source or
drain with its contacts, a gate with its stubs and the poly nodes it reaches, the two ends of a via, and a gate
contact with its Metal1 node. A shape is a rectangle whose left and right edges each sit at a fixed offset from a
variable. Most shapes hang on one variable and keep their width. A wire along a track hangs on the variables of its
two ends and stretches, and so does a finger's diffusion, which reaches its neighbours' gates or ends half a
contact and Cnt.c past an end contact.

Wires within a column are merged into one run per net. The Metal1 pad of a contact is decided in the sketch. It is
left out where the run of its column reaches M1.c1 above and below the contact, turned upright (0.16 by 0.26 um)
where the routed Metal1 of every other net keeps M1.b from it, and drawn along the track (0.26 by 0.16 um)
otherwise. A pad along the track is 0.10 um wider than the column of its contact and lengthens the critical path
wherever it lies on it, and an upright pad does not.

Constraints
-----------

Each rule becomes a difference constraint between two variables, ``x[right] - x[left] >= distance``, computed from
the rule table and named by its rule. A compaction needs every rule below, and a table that lacks one is refused
with its name.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - kind
     - rules
     - between
   * - width
     - Act.a, Gat.a, M1.a, M2.a
     - the two edges of a stretching shape
   * - space on one layer
     - Act.b, Gat.b, Cnt.b, M1.b, V1.b, M2.b, and M1.e beside a line wider than M1.e.width
     - two shapes whose y ranges come within the space, in their routed order along x
   * - space between layers
     - Cnt.f, Cnt.e, Gat.d
     - a contact on diffusion and GatPoly, a contact on poly and Activ, GatPoly and an Activ it does not cross
   * - enclosure
     - Cnt.c, Cnt.d, M1.c and M1.c1, V1.c and V1.c1, M2.c and M2.c1
     - a contact or via and the shape around it as routed; the end-cap rule goes across where the shape holds
       less than it above and below
   * - diffusion past a gate
     - Act.c
     - a gate and each end of the diffusion it crosses, where the diffusion ends over the finger's whole width
   * - least area
     - M1.d, Gat.e, M2.d
     - the two ends of a piece that lies in one band of y and can stretch
   * - pin run
     - Metal2.pitch
     - the two ends of a signal pin's run, which holds two Metal2 tracks of the flow's platform at every offset
   * - cell edge
     - half of the space of each layer, rounded up to the grid
     - each side edge and every drawn shape

A y range comes within the space when the vertical gap is less than the rule, so a corner is kept by the rule's
orthogonal value, which is never less than the euclidian one that the kit's deck measures. Shapes of one net on
Metal1, GatPoly or Metal2 may close up and overlap, and their edges then keep only their order along the track
(marked "(order)" on the critical path). The drawing joins them afterwards. Two gates never close up, and neither do
two Metal1 pieces whose parallel run is longer than M1.e.run, because their join would be a wide line. GatPoly
past the diffusion (Gat.c) is a y rule that the template keeps, and the compactor refuses a gate that falls short of
it.

Two pieces of one net that stand one above the other, less than the space apart, are joined by the drawing only
where they overlap in x, because closing does not fill a gap at a corner. Two pieces side by side that share less
than the layer's least width of y are treated the same way, because the drawing would join them with a piece as low
as their shared range, which breaks the width rule (Gat.a, M1.a or M2.a). Such a pair is left alone where a piece on
the same variable as one of them shares at least the least width of y with the other and stands less than the space
from it. That gap is filled and closes the corner, so it is kept under the space ("(filled)"). Any other pair
either keeps an overlap in x of the layer's least width ("(joined)"), and the drawing fills the gap between them
with a line that wide, or keeps the space at its corner as the deck measures it ("(corner)"), the euclidian
distance, which with the vertical gap fixed gives the least gap in x. A pair that overlaps that much as routed is
joined. Every other pair starts apart. A pair whose corner constraint closes a positive cycle is joined first, up
to eight of them, and each pair on the critical path is then joined in turn, up to eight, where the constraints
still have a solution and the least width falls.

Two faults were mended this way. The width sweep found two poly pads of qint at 0.06 um vertical gap drawn
0.135 um apart in x, which the kit's deck reported as Gat.b. A grid of size points found poly pieces sharing
0.035 um of y drawn 0.15 um apart, joined by a piece 0.035 um high, which the deck reported as Gat.a. The
second is kept as a planted size set (tests/cases/poly_join), which signoff's DRC runs on in the unit tests.

The drawing refuses a join that would still be narrower than the layer's width rule, naming the net and its place,
so that such a cell fails at build time and not only in the kit's deck.

Each signal pin's run of track carries a landing band, the run's length and the platform's Via1 landing height
(0.21 um) centred on the track, as Metal1 of the pin's net (and the landing's Metal2 likewise). The band is not
drawn. It makes M1.b hold other nets' Metal1 clear of every place where the block router may land a via. A wire on
the next track is 0.20 um from the 0.16 um run but only 0.175 um from the landing, so without the band
compaction could slide such a wire under a landing and leave the pin one access point.

Solution
--------

The least positions are the longest paths from the left cell edge through the constraint graph, all on the 5 nm
grid. The right cell edge is rounded up to whole sites. A second pass, a linear programme solved by HiGHS through
scipy, then finds positions within that width that keep every constraint and make the total length of the wires
along the tracks and of the diffusions least. Its constraint matrix is a network matrix, so a vertex of it lies on
the grid. Wells, implants, taps and rails are drawn afterwards from the template over the final width, and the
pSD of the pMOS row reaches past both side edges by pSD.c1, or further where the diffusion nearest an edge needs
pSD.c.

Constraints with a positive cycle that no join of a corner pair opens have no solution, and the build fails with
the rules and shapes on the cycle. One size point of ga_dice_lat_1 in its committed order fails this way
(tests/cases/cycle), and it is listed on signoff/pending.

An input whose routed shapes already break a rule in a way that no move in x can mend (two nets overlapping, a
contact with no Metal1 around it, a gate that crosses no diffusion), a shape that is empty or anchored to no
variable, and a wire that runs from right to left are refused with the shape named. After the second pass every
constraint is checked again against the final positions.

The critical path is the chain of constraints that sets the least width. ``make cells`` prints, for each cell, the
width as routed, the least width and the width on whole sites, the rules on the critical path counted by name,
and the core-seconds of routing and of compaction.

Results
-------

The three latches, each in the committed order that the placement search wrote when it began to rank candidates
by their compacted width, as ``make cells`` printed them in the CI run of 2026-12-21 (commit 1eafa06). The least
width is the longest path before it is rounded up to whole sites. A rule marked "(corner)" or "(filled)" keeps two
pieces of one net at a corner apart or their corner filled.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 32

   * - cell
     - as routed (um)
     - least (um)
     - width (um)
     - area to sg13g2_dlhq_1
     - rules on the critical path
   * - ga_hiper_lat_1
     - 14.40
     - 12.405
     - 12.48
     - 1.53
     - Cnt.f 20, M1.b 7, Gat.d 5, Act.b/2 2, Gat.b 2, Metal2.pitch 1, Gat.b (corner) 1
   * - ga_hipercg_lat_1
     - 22.56
     - 18.285
     - 18.72
     - 2.29
     - Cnt.f 19, Gat.b 11, M1.b 9, Gat.b (corner) 3, Gat.d 3, Metal2.pitch 2, Act.b/2 1, Act.b 1, M1.b (order) 1,
       Gat.b/2 1
   * - ga_dice_lat_1
     - 22.56
     - 17.225
     - 17.28
     - 2.12
     - Cnt.f 23, Gat.b 9, M1.b 7, Gat.d 5, Gat.b (corner) 3, Act.b/2 2, Metal2.pitch 2, Gat.b (filled) 1,
       M1.b (order) 1

The critical path of ga_hiper_lat_1 starts at the left edge with the diffusion of MPOUT, runs along the pin run of
Q (Metal2.pitch), past its landing band to the Metal1 of int1a (M1.b), and then through the core. There it
alternates between contacted diffusion, where gate, contact and gate stand Cnt.f apart (0.255 um a step), and gate
contacts that sit between two diffusions (Gat.d from each) or beside each other on the gate track (Gat.b between
their 0.30 um poly pads). It ends at the input inverter MPIN and the right edge. The contacted diffusion alone
takes 5.1 um of the 12.405 um. The kit's latch holds 0.45 um of width a transistor, ga_hiper_lat_1 0.48,
ga_hipercg_lat_1 0.65 and ga_dice_lat_1 0.58, where the gate contacts of the two larger cells crowd the single
gate track. The corner rule costs ga_hiper_lat_1 0.075 um of least width and no site. Keeping pieces that share
less than a line of y as at a corner costs ga_hipercg_lat_1 and ga_dice_lat_1 0.025 um each and no site, and leaves
ga_hiper_lat_1 as it was. ga_hipercg_lat_1 is one site
wider than its previous order (18.24 um) was under the old rule. That order took 94 passes, more than the 40 now
allowed, so it was not drawn again under the new rule.
