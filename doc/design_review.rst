Design review
=============

The plan was reviewed once before any design work, against the requirements alone. Three reviews each hunted one
kind of failure across the whole plan: ordinary operation, limits and mode changes, and budgets. Their failing cases
were worked through with hand calculations and small schematic-level ngspice runs with the kit's cornerMOSlv models at
the plan's starting sizes. The plan was then fixed. Later work that changes the architecture gets the same review,
and its findings are added here.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - With D opposite to the stored value, a hit on a clock net shared by the transfer gates of n1 and n2 writes
       both nodes of the DICE latch. They then hold each other and Q is lost.
     - high
     - No net inside a cell may open more than one write path. Every transfer gate's nMOS has its own clock inverter
       (four in DICE, two in HiPeR), its pMOS takes the clock pin directly, and the hit benches hold D opposite to
       the stored value.
     - The HiPeR and HiPeR-CG families have the clock inverters ckb_a and ckb_b, and the DICE family ckb_1 to
       ckb_4, one for each write path. tests/test_circuits.py checks every device's terminals and that no internal
       net of the three latches gates the transfer gates of more than one storage net, and it plants a shared clock
       to show that the check sees one. Not built yet: the hit benches.
   * - DR-2
     - The planted "MP3 stronger than MN3" fault leaves Q held as long as the correct latch does, so no
       upset count can catch it.
     - high
     - The hit bench reports int1_lost, which the rows hiper_lat_int1_held, hipercg_lat_int1_held and
       hipercg_dff_int1_held hold to zero. Dominance is a reported figure and a loop constraint, never a build stop.
     - hits_hiper_lat and hits_hipercg_lat report int1_lost, and signoff's spec check holds it to zero at tt and ss in
       CI. The fault tests/faults/mp3_stronger_than_mn3.patch (MP3 at 1.20 um against MN3 at 0.30) is a ``[[fault]]``
       entry whose build regenerates the schematic and the layout. In its run of 2026-12-20 int1_lost was 2 at tt and
       at ss while upsets stayed 0, so it failed hiper_lat_int1_held and signoff's faults check passed.
   * - DR-3
     - ngspice starts two spinning OpenMP threads a process. In a pool of one run a core, runs take 3.8 times as
       long on 8 cores and 58 times as long on 2 as with one thread.
     - high
     - Every run folder gets a .spiceinit with ``set num_threads=1``.
     - The ngspice runner writes it into every run folder's .spiceinit, and tests/test_spice.py checks it.
   * - DR-4
     - The stage estimates scale to about 127 minutes on 2 cores, over the 60-minute limit of CI.
     - high
     - The budget is kept in core-minutes with a 2-core column. Every stage prints its time and run count, and
       batching and in-process searches must bring the 2-core total under 60 minutes.
     - Partly: .ci/run prints the time and run count of each stage. Not built yet: the characterisation and hit
       stages whose measured times close the budget.
   * - DR-5
     - Characterisation on the kit's grids needs about 920 runs a corner for a latch, twice the plan's count.
     - high
     - One deck holds several grid points, constraint grids may be a subset of the kit's, and searches run inside
       one ngspice process. The first characterisation sets the grids from measured counts.
     - Not built yet: the characteriser.
   * - DR-6
     - The 10 us held-clock window at the 5 ps step of a hit takes 12.5 minutes a run, and a coarse step loses the
       hit.
     - high
     - Two stages: 20 ns of hit at the fine step, then leakage from the end state (``.ic``) at a coarse step. One
       fine-step run over the whole window is kept as the cross-check.
     - Not built yet: the held-clock bench gated_hiper_lat.
   * - DR-7
     - The hand value of the energy cross-check (activity times C times vdd squared) is twice the simulated energy,
       so it would fail a correct bench.
     - medium
     - The hand value is half the changes a cycle times C times vdd squared, with the inverter's own capacitance
       added, compared within 10%.
     - Not built yet: the energy bench and its cross-check.
   * - DR-8
     - A size of MP3 that passes dominance at tt and ss takes int1a to 48% of vdd at sf.
     - medium
     - The dominance DC runs at tt, ss, ff, sf and fs, at 1.08, 1.2 and 1.32 V and at -40, 25 and 125 C, as the
       project's own check.
     - ``make ratios`` runs the dominance bench (gavrel/benches/dominance.py) on the schematics at all 45 points and
       writes doc/ratios.rst. In its run of 2026-12-20 int1a reached 29.6% of vdd at worst (sf, 1.08 V, 125 C) in
       both HiPeR latches. Its figure matches a deck of MP3 and MN3 alone (tests/test_benches.py). Not built yet:
       the bench that gates CI (pending row plan:bench:dominance).
   * - DR-9
     - The loop proof, its planted fault and the flip-flop's hits (about 440 runs a corner) had no cost in the
       budget.
     - medium
     - The exhaustive script reads the loop's cache of raw figures, and the proof and the recounted hit benches have
       their own budget lines.
     - Not built yet: the sizing loop, its proof and hits_hipercg_dff.
   * - DR-10
     - A random 25% activity gives 10 to 17 changes in 64 cycles, and the data energy is 37% low at one seed.
     - low
     - One committed sequence with exactly 16 changes, 8 rising and 8 falling.
     - Not built yet: the energy bench and its sequence.
   * - DR-11
     - An int2 hit simulated with a 1 ns maximum step shows an upset that a 5 ps step does not.
     - low
     - The hit benches keep the step at 5 ps or less from the hit to 2 ns after it.
     - gavrel/benches/hits.py sets breakpoints every 5 ps for 2 ns from the hit (tests/test_hits.py checks the
       deck's window source).
   * - DR-12
     - A hit that pulls the inner node of the pMOS pull-up stack down upsets ga_hiper_lat_1 at ss, although p+
       diffusion in the NWell collects holes and can only pull a node up.
     - medium
     - A net is hit in every direction that its diffusions allow (n+ toward VSS, p+ toward VDD), read from the
       devices on the net in the extracted netlist.
     - gavrel/benches/hits.py reads the kind of each device's drains and sources from the extracted netlist.
       tests/test_hits.py plants nets with only p+, only n+ and both kinds of diffusion.


Cases from the second review
----------------------------

A second review read the plan and the specification and raised five cases. Each that a simulation could show was
run at schematic level with the kit's cornerMOSlv models at the plan's starting sizes, 2 fF on Q and no parasitics.
The decks are in tests/cases/review and run with ``python3 tests/cases/review/run_cases.py``, outside CI. The
rules below are carried on signoff/pending until the part they govern is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SR-1
     - Write paths are ratioed fights, checked only at ss. In HiPeR-CG, TG1 and TG2 fight the C-element pull-up
       and I1 statically while int3 waits for both. The probe wrote both values at tt, ss, ff, sf and fs, 1.08,
       1.2 and 1.32 V, and -40, 25 and 125 C: 14 of 90 HiPeR-CG writes left int2 between 0.30 and 0.72 V at the
       end of a 1 ns phase and the latch kept the old value, all at 25 C or below, none at the sign-off corners.
       All 90 HiPeR writes finished (int2 at its level by 391 ps at worst, ss 1.08 V), because I1 is clocked
       off while transparent and the fight ends when int3 flips.
     - high
     - The write check runs both values on every write path at the dominance corners, and CI fails when a committed
       size set breaks it or dominance, except in fault builds. HiPeR-CG's sizes must pass it before they are
       committed.
     - ``make ratios`` runs the write check (gavrel/benches/write.py) on every size set's schematic at the 45
       points and writes doc/ratios.rst. At the paper's sizes it found the same 14 of 90 HiPeR-CG values unwritten.
       ga_hipercg_lat_1 has TG2 widened to W/L 2 and 6, and in the run of 2026-12-20 all 90 values of each of the
       three latches were written, the slowest in 554 ps. Its settle time matches an RC node against the hand value
       (tests/test_benches.py). The benches write_hiper_lat, write_hipercg_lat and write_dice_lat and
       dominance_hiper_lat and dominance_hipercg_lat run the same code on the extracted netlists in CI, at the
       tt, ff and fs models at signoff's tt corner and the ss and sf models at its ss corner, and the specification
       holds their failing points to zero. In the CI run of 2026-12-20 that added them, no point failed and the
       slowest write was 665 ps (ga_dice_lat_1, n1). Probe: write_fight.sp.
   * - SR-2
     - A hold time found by bisection on Q can sit where Q is right but qint floats (int2 = 0, int3 = 1, qint
       still high). The HiPeR probe swept D against the rising GATE_N: no such state at tt (1.2 V, 25 C) or ss
       (1.08 V, 125 C), but windows of 0.3 to 3.8 ps at 1.08 V and -40 C (tt, ss and sf), where Q gave way to
       100 nA within 12 ns.
     - high
     - A setup or hold trial passes only when qint, int1a, int1b, int2 and int3 settle to the levels of the intended
       state, as well as Q.
     - Not built yet: the characteriser (pending row plan:characteriser:hold_state). Probe: hold_float.sp, with
       planted_float.sp as the floating control.
   * - SR-3
     - The loop ranks points by the least critical charge, which mixes recovering glitches with upsets, and measures
       at tt only, so it can choose a point that one hit upsets.
     - high
     - A hardened point with upsets, int1_lost or (HiPeR-CG) undriven above zero at tt or ss is rejected with its
       reason before the Pareto set is formed.
     - Not built yet: the sizing loop (pending row plan:loop:reject_upsets).
   * - SR-4
     - A point leaves the Pareto set only if another beats it in all four figures. Points of equal finger counts
       have equal areas, so in a sweep of widths every point stays.
     - medium
     - A point leaves the set when another is no worse in all four figures and better in one. A test plants equal
       areas.
     - Not built yet: the sizing loop (pending row plan:loop:pareto_ties).
   * - SR-5
     - The budget's run counts are too low. With the review's counts and the plan's run times the total is 197
       core-minutes, about 103 minutes on 2 cores. With run times measured here (0.79 s a 6 ns latch transient,
       1.03 s a 20 ns hit run at 5 ps around the hit, both with two runs at once) it is 229 core-minutes, about
       119 minutes.
     - high
     - In CI every hit case is classified at q_max and only those that disturb Q at the least charge found so far
       are bisected. Full per-net searches move to a report target, and characterisation runs are cut to fit.
       Each stage prints its time and run count.
     - The hit benches classify every case at q_max and bisect only below the least charge so far, and
       ``make hits-report`` runs the full search. CI prints the hit benches' ngspice runs and core-seconds (.ci/run).
       Not built yet: the characteriser, so the rest of the budget stays on plan:budget:two_cores. Probe:
       timing_latch.sp and timing_hit.sp.


Layout routing
--------------

The plan routed cells in GatPoly and Metal1 with short vertical Metal2 straps. Drawing ga_hiper_lat_1 showed that
this channel cannot hold the HiPeR latch, and the routing was changed. LR-1 to LR-4 were found by the router and the
sign-off runs while the cell was drawn. The change then went to a reviewer who had no part in it and got only the
requirements, the plan and a description of the change. The reviewer put scratch families of HiPeR-CG, DICE and the
flip-flop through the generators, ran signoff's drawn checks on copies, and routed a small block of the cell with kit
logic through OpenROAD-flow-scripts on the ihp-sg13g2 platform. That found LR-5 to LR-8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LR-1
     - With Metal1 tracks and short Metal2 straps only, ga_hiper_lat_1 did not route in any of about fifteen column
       orders. The best order still has four nets across a cut between device groups, before pins, and the router
       left 5 to 30 resources shared after 150 to 400 passes.
     - high
     - Poly buses below the nMOS row and above the pMOS row join neighbouring gates of one net without a track.
       Metal2 straps may run the full height, and horizontal Metal2 jumpers are allowed at three times the cost
       of a track step. All Metal2 of other nets is an obstruction in the LEF.
     - ``make cells`` routes the cell (111 passes in the first attempt); signoff's drc, abutment, lvs and lef
       checks in CI;
       tests/test_layout.py (no resource shared after routing).
   * - LR-2
     - Six tracks of 0.16 um at a 0.34 um pitch fit between the contact rows, but a via widens its track to
       0.21 um and then blocks both neighbouring tracks over three positions. None of eight routing attempts
       finished.
     - medium
     - Five tracks as wide as a via landing (0.21 um), spread evenly. Five of the eight attempts
       now finish, in 58 to 174 passes.
     - ``make cells``; tests/test_layout.py (template track spacing).
   * - LR-3
     - A gate's end cap was not held as a routing resource, and once it was, the router dropped the hold when it
       ripped up the owning net. A ckb_b poly contact then reached into the end cap of MP2 and shorted ckb_b to
       GATE_N. The kit's DRC passed the cell, and LVS failed it.
     - high
     - End-cap zones and supply straps are held for their nets for the whole routing, apart from the routed nets'
       own use.
     - signoff's lvs check in CI; tests/test_layout.py::test_routes_share_no_resource, which failed on the earlier
       code.
   * - LR-4
     - Filling same-net gaps of exactly M1.b merged two parallel tracks of one net into a slab wider than 0.3 um,
       which then needs the 0.22 um space of M1.e from the next track.
     - medium
     - Only same-net gaps narrower than M1.b are filled.
     - signoff's drc check in CI.
   * - LR-5
     - Nothing kept other nets' Metal2 off the pin runs. Four straps crossed the GATE_N run with gaps of 0.30 um,
       where a Via1 landing needs 0.62 um, and OpenROAD's detailed router stopped with "No access point" for
       GATE_N on 6 of 8 instances in a small block, and for D on 2 more.
     - high
     - The Metal2 above each pin run is held for the pin's net, and that net's Metal2 is pin geometry in the LEF.
       The generator refuses a cell with a signal pin that fewer than two Metal2 tracks reach wherever it is placed.
     - Superseded by LC-2: pins are Metal1 only, and the access check now looks at other nets' Metal1 as well.
   * - LR-6
     - The rule table gave the block router's Metal2 pitch as 0.48 um, from the technology LEF. The flow's
       ihp-sg13g2 platform lays Metal2 tracks every 0.42 um, so a cell meets the tracks at seven offsets, and a pin
       that two 0.48 um tracks reach may be missed at one of them.
     - medium
     - The row holds the platform's 0.42 um, and the pin length and the access check use it. The access count is
       the least over every offset of the track grid, so it holds for every placement and flip.
     - tests/test_tech.py compares the row with the platform's track definition; tests/test_lef.py.
   * - LR-7
     - The size set said the input and clock inverters were smaller than sg13g2_inv_1 so that their gate contacts
       reach the middle tracks. On five wide tracks the cell routes with all four inverters at the widths of
       sg13g2_inv_1, so the reason was false.
     - low
     - All four inverters have the widths of sg13g2_inv_1 (0.74 and 1.12 um), the plan's starting sizes. The cell
       is 11.04 um wide.
     - cells/ga_hiper_lat_1.toml; tests/test_circuits.py.
   * - LR-8
     - The channel routes only column orders with at most five nets across a cut. HiPeR-CG routes int1a and int1b
       to I1 as well: hand-written orders put six nets across a cut and did not route, and an order searched for
       low density (five) routed in 19 passes and passed drc, lvs, abutment and lef. The best DICE order found has
       six nets across a cut and the flip-flop's ten, and neither routed. A finer Metal2 model with square via
       landings was tried and routed neither.
     - high
     - None yet. The column order becomes a search in the placer, gated on cut density before routing, and the
       template gets more routing capacity (a second routing direction on Metal2) before DICE and the flip-flop
       are drawn.
     - Superseded by the whole-cell router below. tests/test_router.py routes a hand-written placement with
       seven nets across its middle cut (tests/cases/routing/six_across.toml) in Metal1 alone. ga_hipercg_lat_1,
       ga_dice_lat_1 and ga_hipercg_dff_1 are still to be drawn on it.


Review of the layout change
---------------------------

The channel router was replaced by a router on a grid over the whole cell, as the plan's Placement and Routing
sections now describe. A reviewer with no part in the change read it against the requirements, the rule table and
the kit's cells, and timed the channel router. The plan was fixed as below before the grid router was written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LC-1
     - Widths move only the inner diffusion edge, so a 0.30 um finger has its one contact position on the outer
       contact line (y = 0.63 or 3.15). Tracks spread from the rails miss both lines, and a contact drawn off the
       grid takes two tracks over each such column.
     - high
     - The tracks are anchored on the two contact lines and spread between them at the least pitch that M1.a
       and M1.b allow: eight tracks, 0.36 um apart, from y = 0.63 to 3.15.
     - tests/test_layout.py (tracks on the contact lines, least pitch); signoff's drc and lvs checks in CI.
   * - LC-2
     - The access check looked only at other nets' Metal2. The flow's Via1 landing (0.29 x 0.21 um of Metal1)
       on a 0.16 um pin track with other nets on both neighbouring tracks is 0.175 um from them, under M1.b, so a
       pin that the check passes can be unreachable for the detailed router.
     - high
     - An access point counts only where the Via1 landing, read from the platform's technology LEF, fits on the
       pin clear of other nets' Metal1 (M1.b, M1.e beside lines wider than 0.3 um) and Metal2 (M2.b), at the worst
       of the seven offsets of the 0.42 um track grid. Pins are Metal1 only. The router holds each pin's run and
       the landing area along it, which takes the neighbouring tracks, as resources of the pin's net.
     - tests/test_lef.py (a landing at M1.b and 5 nm short, neighbours on either side in both orders, wide
       neighbours, Metal2 at M2.b and short of it, the worst offset); the access check in every build;
       ``make access`` in CI. The OpenROAD array passes a pin buried under the cell's own Metal1 obstruction
       (tests/cases/access/covered), a miss listed on signoff/pending as plan:access:covered_pin.
   * - LC-3
     - With both rows at their well limits (nMOS to y = 1.44, pMOS from 2.06) a gate contact needs 0.22 um from
       each, which leaves a window from 1.66 to 1.84 that no track of the old grid crossed.
     - medium (high for the loop)
     - The gate track at y = 1.71 lies in that window, and each row's widest finger is the least of its well
       limit and the gate track less Cnt.e and half a contact: 0.96 um (nMOS) and 1.24 um (pMOS). The size-set
       loader refuses a wider finger and names the device.
     - tests/test_layout.py (a finger at each row's limit is drawn, 5 nm wider is refused naming the device, the
       gate track clears both rows at their limits).
   * - LC-4
     - The channel router took 16 s for ga_hiper_lat_1 in its committed order, and a second order did not finish
       in over seven minutes, so a placement search in every build does not fit the budget.
     - high
     - The search is a report target (``make place``) that writes the chosen row orders beside the size set, with
       the command that wrote them. ``make cells`` and CI route only the committed order, under a limit on passes.
     - The cells stage of CI prints each cell's routing passes and route core-seconds: ga_hiper_lat_1 routed in
       13 passes and 2.0 core-seconds in a CI run of 2026-12-20 on two cores.
   * - LC-5
     - The routed block was the only place where the real router judged the cells' pins, and it comes after the
       flip-flop and Liberty.
     - medium
     - ``make access`` places every drawn cell in every flip and at every offset of the Metal2 tracks among
       sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dfrbpq_1, and routes it with OpenROAD's global and detailed router
       from the LEF files. CI fails on any pin-access message or violation.
     - The access stage of CI (1584 instances of the three cells, no violation and no pin-access error in the
       CI run of 2026-12-20); tests/test_array.py. The detailed router finds at least one access point a pin; two at every
       offset are counted by the project's own access check.

Building the grid router showed four more things, each fixed in the generator:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LC-6
     - With spacing judged on the square distance, a via landing two columns from another net's contact, or a
       pin's landing area beside the end of another net's run, counted as a conflict that the deck does not see.
       No order of ga_hiper_lat_1 routed.
     - high
     - Conflicts between resources are computed with the euclidian distance, as the kit's deck measures M1.b,
       M2.b, Gat.b, Cnt.b and V1.b.
     - tests/test_router.py (conflicts of Metal1 neighbours and of a via landing); signoff's drc check in CI.
   * - LC-7
     - A Via1 landing on a contact pad alone is under the least Metal1 area (M1.d), and growing it after routing
       can meet another net.
     - medium
     - The via's Metal1 landing is drawn 0.31 um long across the track, which covers M1.d and adds no conflict
       that the 0.21 um landing does not already have.
     - signoff's drc check in CI.
   * - LC-8
     - Same-net gaps were filled only below 0.17 um, and a via landing 0.175 um below its own net's contact pad
       left a notch that M1.b fails.
     - medium
     - Same-net gaps are closed by just under half the space rule, so every gap under the rule is filled and no
       gap at the rule is.
     - signoff's drc check in CI.
   * - LC-9
     - The family's column order puts int1a and int1b across each other under the common gates of MN4 and MP3
       and of MN3 and MP4, and the router did not finish that order in Metal1 and GatPoly.
     - medium
     - The family's column order pairs MN3 with MP3 and MN4 with MP4. The search works on column pairs, a move
       may exchange the nMOS or the pMOS devices of two columns, so the rows need not pair gate for gate, and the
       search routes its candidates, widening every diffusion break while one does not route. The kept candidate
       is improved by single moves judged on the routed result, and its breaks are narrowed again while it still
       routes.
     - ``make place``; the committed order of ga_hiper_lat_1; tests/test_search.py.


Drawing HiPeR-CG and DICE
-------------------------

The HiPeR-CG and DICE latches were drawn on the whole-cell generator with sizes checked by the write check and
dominance of ``make ratios``. The architecture is unchanged. Four things were found and are kept here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - HD-1
     - Two placement searches of the DICE latch with the clock inverters at the widths of sg13g2_inv_1, started
       from orders that put the loop's columns beside the transfer gates, routed none of their 14 candidates. An
       order that set each node's pull-up and pull-down beside its transfer gate shared every diffusion, but then
       every source and drain joins the two rows and walls off the tracks, and it did not route in 400 passes, nor
       with empty columns added inside its blocks.
     - high
     - The family's column order puts the loop in the middle, each column gated by one node, so no node joins the
       rows inside it, with the transfer gates on either side. The clock inverters take the loop's sizes (W/L 1 and
       2), since each drives one gate and their narrow diffusions leave gate contacts room between the rows. That
       order routed on 36 columns with 8 Via1.
     - ``make place``; the committed order of ga_dice_lat_1 and signoff's drawn checks in CI; the write check of
       ``make ratios`` on the new sizes (all 90 values, slowest 527 ps).
   * - HD-2
     - The search reached no order of the DICE latch in Metal1 and GatPoly alone. Its best had 2 Via1 on 45
       columns, a full-height Metal2 strap on ckb_4 that ended 0.27 um from the cell's top and bottom edges, about
       0.125 um from the power grid's Metal2 pads on the rails against M2.b's 0.21.
     - medium
     - Partly. The search that ranks by compacted width (RW-1) reached 2 Via1 again, now a strap on n2 from track 1
       to track 5 that ends 0.63 um from the bottom edge and 0.99 um from the top, 0.485 um clear of the pads. The
       Metal2 stays on signoff/pending (plan:metal2:ga_dice_lat_1).
     - tests/test_layout.py holds every cell's Metal2 nets to its pending row. The clearance to the pads follows
       from the strap's extent and the 0.145 um of the plan's Routing section, and no run checks it until the
       routed block exists.
   * - HD-3
     - The narrowing step removed one empty column at a time from the first run of the order and spent its twelve
       tries there, so it never reached the other runs.
     - low
     - The narrowing step was taken out when the search began to rank candidates by their compacted width, so
       empty columns are no longer removed at all (RW-1).
     - tests/test_search.py (the room tests).
   * - HD-4
     - Routing success is brittle. Of the 0-Via1 order of ga_hipercg_lat_1 on 41 columns, every order one empty
       column narrower failed in 120 passes and routed in 400 only with 2 to 10 Via1. The two new cells took 94 and
       70 passes (15.7 and 13.8 core-seconds in the CI run on two cores), over the budget's 10 a latch.
     - medium
     - Every route of the search and of the build is limited to 40 passes, and the committed orders converge in 13
       (ga_hiper_lat_1), 37 (ga_hipercg_lat_1) and 14 (ga_dice_lat_1). In two CI runs of 2026-12-20 on two cores
       their routing and compaction took 2.5 and 3.0, 9.5 and 11.7, and 4.9 and 6.8 core-seconds, so
       ga_hipercg_lat_1 is at the budget's 10 a latch and stays on signoff/pending (plan:budget:cell_route). Routing is no less brittle (RW-1), but an order that stops converging
       now fails ``make cells``.
     - tests/test_search.py (the room tests); tests/test_cli.py::test_order_that_does_not_converge_fails_in_one_line
       (the previous order of ga_hipercg_lat_1); the cells stage of CI, which prints each cell's passes and route
       and compaction core-seconds.

Routing with room and the width sweep
-------------------------------------

The placement search was changed as the plan's Placement section describes. Every route is limited to 40 passes,
a candidate that does not converge has its breaks widened, the candidates are ranked on Via1 and then on their
width after compaction, and the step that narrowed empty columns was taken out. A width sweep (``make sweep``)
routes each committed order at the widths that the sizing loop may reach and puts every variant through signoff's
drc and lvs. The plan's premise that room makes an order converge in a few passes did not hold for this router,
and the sweep found a fault in the compactor. The figures are from the ``make place`` runs of 2026-12-20 and from
``make sweep``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RW-1
     - Room does not make the grid router converge. Of the 14 candidates of each latch, one of ga_hiper_lat_1 (the
       family's order, after one widening), three of ga_hipercg_lat_1 (after two or three) and one of
       ga_dice_lat_1 (the family's order, after three) converged within 40 passes, every one with 4 to 12 Via1.
       In trials with scratch scripts on the previous committed orders, with Metal2 taken out of the grid, neither
       ga_hipercg_lat_1 nor ga_dice_lat_1 converged in 60 passes with no widening or one. Other settings of the
       negotiation (present-cost growth from 1.2 to 2.0, history steps from 0.3 to 5, a higher start or a lower cap
       of the present cost, a larger limit for the final reroutes) did not converge ga_hipercg_lat_1 at one
       widening either. Rerouting only the nets in conflict converged ga_hipercg_lat_1 at two widenings and
       ga_dice_lat_1 at one and two, in 27 to 44 passes and with no Via1, but they compacted to 19.68 and 23.52 um,
       and it no longer converged ga_hiper_lat_1. Where a widened order converges, its routes spread over the empty
       columns and compact wider.
     - medium
     - None in the router. The search ranks Via1 before width, so single moves first take the Via1 out and then
       narrow the cell, and a move may also change the room by one widening. ga_hiper_lat_1 keeps its order (12.48
       um, 13 passes), ga_hipercg_lat_1 gets a new one of 0 Via1 at 18.72 um in 37 passes, and ga_dice_lat_1 a
       new one of 2 Via1 at 17.28 um in 14 passes. The targets of 16.32 and 16.80 um and the DICE latch without
       Metal2 are missed and listed on signoff/pending (plan:width and plan:metal2 rows).
     - ``make place``; tests/test_search.py (the ranking in both orders, the room tests, a step that changes the
       room); the cells stage of CI.
   * - RW-2
     - Compaction drew pieces of one net at a corner closer than the space. In the sweep, ga_hipercg_lat_1 with every
       finger at 0.30 um had two poly pads of qint 0.135 um apart in x at 0.06 um vertical gap, and ga_dice_lat_1
       with MPL1 at three fingers had a notch of the same size inside one poly polygon. The kit's deck reported
       Gat.b on both. The compactor let pieces of one net close up in any direction, and the drawing's closing
       fills a gap beside a piece but not at a corner.
     - high
     - A pair of one net less than the space apart in y either keeps an overlap in x of the layer's least width
       or the space at its corner as the deck measures it, unless a piece on the same variable fills the corner.
       Each such pair on the critical path is joined where the constraints still solve and the cell gets narrower.
       The committed cells came out 0 to 0.48 um wider than under the old rule (ga_hipercg_lat_1 18.72 against
       18.24 um).
     - tests/test_compact.py (a corner at two routed offsets, a routed overlap, a filling line 0.175 and 0.18 um
       away, a corner joined where that narrows the cell and kept apart where it cannot be joined); ``make sweep``,
       where both variants are now clean in the kit's DRC.
   * - RW-3
     - At the widest finger of each row only the gate track lies between the rows, and a column whose nMOS and pMOS
       gates are of different nets needs two gate contacts there. ga_hiper_lat_1 and ga_hipercg_lat_1 with every
       finger at its widest do not route (``net int3 can't reach ('gate', 'p', 16)``).
     - medium
     - None yet. The sizing loop's grid must keep such points off, or the template must keep a second gate track
       where the order has split columns. Listed on signoff/pending (plan:sweep rows).
     - ``make sweep``.
   * - RW-4
     - Some variants of the committed orders do not converge within 40 passes: ga_hiper_lat_1 with MP2 at three
       fingers, and ga_dice_lat_1 with every finger at 0.30 um or at its widest.
     - medium
     - None yet. Listed on signoff/pending (plan:sweep rows) with the nets left in conflict. The sizing loop will
       meet the same at its grid points.
     - ``make sweep``.

Random fault draw
-----------------

At a review, eight copies of the project were each changed in one line of gavrel/ and judged by ``make unit``,
``make cells`` and signoff's drawn checks. Five were caught. The three that passed everything each changed a limit
or a count with no test at its edge, and each now has one that fails on the changed line.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FD-1
     - PIN_ACCESS in gavrel/layout/lef.py set from 2 to 1, so the build would take a signal pin that one Metal2
       track reaches.
     - medium
     - A test generates ga_hiper_lat_1 with pin runs one position short, which leaves D to one track at the worst
       offset, and expects the build to refuse it.
     - tests/test_layout.py::test_generated_pin_that_one_track_reaches_is_refused
   * - FD-2
     - The pad-to-next-gate term of the template's Gat.b check changed (poly_pad // 2 to poly_pad // 3). With the
       kit's rules the pad-to-pad term always binds, so the other term was never at its edge.
     - low
     - The check is a function of the pitch, the pad, the gate and the space. Tests take it at and one grid step
       past each term, and a table with a gate longer than the pad meets the pad-to-gate term through the
       template.
     - tests/test_template.py::test_poly_pad_to_the_next_gate and the three tests beside it
   * - FD-3
     - The runner counted two ngspice runs for one, so the run count that CI prints for the budget was unchecked.
     - low
     - A test runs two decks and expects the count to grow by two.
     - tests/test_spice.py::test_each_run_is_counted_once

A second draw of ten one-line changes over gavrel/ was judged the same way, with signoff's spec check added for
changes under gavrel/benches, gavrel/spice and gavrel/circuits. Two changes that could be observed passed
everything. Two more passed and change nothing that can be observed: the guard of ``critical_path`` in the compactor
(``>`` to ``>=``), reached only through a cycle that the solver refuses first, and the length of an error message's
excerpt in the access array. They have no row. Building the planted size set of FD-5 showed a third weakness, in the
write check itself (FD-6).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FD-4
     - ``half = vdd / 2`` changed to ``vdd / 1`` in the hit bench's bisection, which then stops at the first charge
       that moves Q at all (0 to 0.195 fC against the hand value of 13.2 fC). The hand check of the critical charge
       compared coulombs with ``pytest.approx(expected, rel=0.1)``, whose absolute tolerance of 1e-12 passes any
       charge under a picocoulomb.
     - high
     - The hand check compares in fC. Every comparison in tests/ of a charge, capacitance, time or energy is made in
       fC, fF, ps or fJ, or gives its absolute tolerance.
     - tests/test_hits.py::test_critical_charge_by_hand: 14.06 fC as committed, 0.195 fC with ``vdd / 1`` and
       21.09 fC with ``vdd / 4``, against 13.2 fC within 10%. Both changes fail it.
   * - FD-5
     - The ratios command's ``return 0 if all(...) else 1`` changed to ``return 1 if all(...) else 1``. No test ran
       the command and looked at its exit status.
     - medium
     - Two tests run the command at tt 1.2 V 25 C, one on ga_hiper_lat_1 (write check and dominance hold, exit 0)
       and one on a planted DICE size set whose transfer gates cannot write its loop
       (tests/cases/ratios/ga_dice_lat_weak.toml, exit 1).
     - tests/test_cli.py::test_ratios_of_a_size_set_that_holds and test_ratios_of_a_size_set_that_is_not_written.
       The changed line fails the first.
   * - FD-6
     - The write check counted a written net that already held its new level before D moved as written in 0 ps.
       On the planted DICE set the operating point put the loop in the state of D falling, so that value passed
       while D rising failed.
     - medium
     - Each written net must lie within the band of its old level when D starts to move, otherwise the value is
       not written.
     - tests/test_benches.py::test_judge_written_net_before_d_moves (a net one step inside and one step past the
       band, both values) and the planted set of FD-5, which now fails both values. In the ``make ratios`` run of
       2026-12-20 with the check, the three committed size sets still wrote all 90 values of each, and
       doc/ratios.rst did not change.


Review of compaction and the held-clock, spacing, dominance and write benches
-----------------------------------------------------------------------------

The plan was changed after the three latches were drawn on the whole-cell grid at 1.8 to 2.9 times the area of
sg13g2_dlhq_1. Routed cells are compacted in x, dominance and the write check become gates on the extracted
netlists, and the held-clock and double-hit benches were written out. One review of the changed plan against the
requirements found five faults, and the plan was fixed for each. Compaction, the order entries and the held-clock,
dominance, write and double-hit benches on the extracted netlists are built. CP-3 and CP-5 stay open until the other
benches and the loop that they concern exist.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CP-1
     - Compaction lets other nets into the Via1 landings beside a pin run. A wire on the next track is 0.20 um
       from a 0.16 um run, so no M1.b constraint joins them, but only 0.175 um from the block router's 0.21 um
       landing. Pin Q of ga_hiper_lat_1 as routed on the grid kept 2 Metal2 tracks, and the neighbouring wire moved
       0.16 um left would leave 1 while the cell stays clean in the kit's DRC.
     - high
     - Each pin run carries a landing band (its length, the landing's 0.21 um height, centred on the track) that
       the compactor takes as Metal1 of the pin's net, and the landing's Metal2 likewise. The run keeps two
       Metal2 pitches and the landing's length. The access check runs on the compacted cell in every build.
     - tests/test_compact.py::test_landing_band_keeps_the_next_track_clear and the planted pair without the band,
       the pin-run pair, tests/test_layout.py::test_generated_pin_that_one_track_reaches_is_refused, the access
       check of every build, and ``make access`` in CI.
   * - CP-2
     - The held-clock bench had cases only where int2 and int3 stay flipped with Q right, which a correct HiPeR-CG
       never gives, so ``undriven`` printed 0 from zero runs. A 20 ns watch is also shorter than the 72 to 102 ns
       that 100 nA takes to move an extracted ``qint`` by half of vdd.
     - high
     - Every q_max hit on int2 and int3 is always a case, the bench fails with no case, and the watch is at least
       three times C vdd / (2 i_test) from the extracted ``qint`` capacitance.
     - gated_hiper_lat and gated_hipercg_lat at tt and ss in CI. Each has the eight int2 and int3 hits, and
       ga_hiper_lat_1 two more (ckb_b up and i1p up). tests/test_gated.py::test_held_cases_none_fails,
       test_held_cases_always_int2_and_int3 and test_held_cases_follow_the_diffusions hold the case set, and
       test_watch_sense drives i_test into a toy latch's floating and resistor-held node at both stored values. The
       watch was 170 to 237 ns from 10.4 to 13.2 fF (HC-1 below). The plain-loop fault failed hipercg_lat_driven
       with 8 undriven cases of 12 at tt and at ss in signoff's faults check of the CI run of 2026-12-20.
   * - CP-3
     - The new benches did not fit the budget: every direction combination of a double hit gives about 52
       core-minutes, the float cross-check over 100 us about two core-hours, and a 45-point bench run at both
       corners counts its points twice.
     - high
     - Each net of a pair is hit only toward the rail opposite its stored level, a flip-flop pairs only the nets of
       the latch that holds, the cross-check is one case at ss ended at Q's first crossing, and the 45 points are
       split between the corners.
     - Open. The held-clock benches are measured: 16 to 19 runs and 122 to 145 core-seconds for ga_hiper_lat_1 at
       each corner, 6 runs and 104 to 106 core-seconds for ga_hipercg_lat_1, and 351 for the plain-loop fault at both
       corners, in the CI run of 2026-12-20. The cross-check is one run at ss. The double hits are 20 a HiPeR
       latch and 12 for DICE at each corner, 104 in all, in 12 ngspice runs and 196 core-seconds (``make
       spacing-report`` of 2026-12-20). The dominance and write benches split the 45 points between the corners,
       one run a model corner. The budget's recount stays on signoff/pending (plan:budget:two_cores).
   * - CP-4
     - A committed order listed every finger, so a grid point with MP4 of ga_hiper_lat_1 as 3 fingers instead of 2
       failed with "the order places the wrong number of fingers of MP4", and an odd change moves the nets of the
       device's outer diffusions.
     - medium
     - An entry names a device once and expands to its finger count, sources and drains alternating from the side
       written, and the entries at one index of the two rows form a group of columns as wide as the wider one. The
       loop's grid is to change a finger count only in steps of two.
     - tests/test_layout.py::test_four_fingers_of_mp4_widen_their_group (ga_hiper_lat_1 with MP4 at 4 fingers
       places, routes and compacts in the committed order), the expansion and grouping tests beside it, and
       test_previous_order_keeps_its_columns_in_groups, which holds the three previous per-column orders to their
       columns once grouped. ``make sweep`` routes each latch with one device two fingers more.
   * - CP-5
     - The loop accepted dominance and the write check on the schematic. ga_hipercg_lat_1 writes ``qint`` in 554 ps
       of its 1 ns phase there, and extraction adds 7.7 fF to a node of 7 to 10 fF.
     - high
     - The loop runs both benches on each point's extracted netlist, and the schematic run may only screen.
     - The dominance and write benches take ``--netlist``, ``--processes`` and ``--out``, and in CI run on the
       netlists that signoff extracts. tests/test_benches.py::test_dominance_on_schematic_and_extracted runs the
       dominance command on ga_hiper_lat_1's schematic and on its netlist from ``signoff extract``. Open: the
       sizing loop of Release 2, which is to call them on each point's extracted netlist.


The held-clock benches as built
-------------------------------

Building the held-clock benches on the extracted latches changed three details of the plan and one of the planted
fault. Each was found in a run and fixed before the benches went into CI. HC-5, found later, bounds the manual's
claims.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - HC-1
     - The extracted netlist's capacitors are the wiring alone, 5.3 fF on ``qint`` of ga_hiper_lat_1 and 6.9 fF of
       ga_hipercg_lat_1, against 10.5 and 13.2 fF with the devices. A watch from the capacitors would keep about
       half of its threefold margin.
     - medium
     - C is the imaginary part of ``qint``'s admittance at 1 GHz over 2 pi f, at the held operating point of each
       stored value, and the watch takes the larger. The bench prints it beside the capacitors' sum.
     - tests/test_gated.py::test_capacitance_by_hand (a toy node of 100 fF and the bench's 2 fF on Q read
       102.8 fF), and the bench's printed C and wiring at each corner.
   * - HC-2
     - With the leakage stage's 50 ns step, Q's crossing came up to one step early: 907 ns against 963 ns with a
       5 ns step at ss, which ran nine times as long. The cross-check would have read 6% against the one-stage run.
     - medium
     - Each case that crosses runs again from the same start to 1.2 times its coarse crossing in 1000 steps.
     - The cross-check at ss in CI (986.0 ns in one stage against 984.5 ns in two for ckb_b up, Q = 0),
       tests/test_gated.py::test_float_time_by_hand (a toy node of 100 fF discharged by 100 nA crossed at 621 ns
       against the 600 ns of C times half of vdd over the current, the 2 fF on Q and the devices making up the
       rest) and
       test_float_two_stages_against_one.
   * - HC-3
     - ngspice's ``stop when`` ends a run with "simulation interrupted", which the project's runner takes for an
       aborted run, so the one-stage cross-check cannot stop at Q's crossing.
     - low
     - The one-stage run goes to 1.25 times the two-stage time, and the bench fails when Q has not crossed by then
       or when the two differ by more than 10%.
     - The cross-check at ss in CI, and test_float_two_stages_against_one.
   * - HC-4
     - The plain-loop patch in HiPeR-CG's committed order does not route (no legal routing after 40 passes), so the
       fault's build would fail before its row is simulated.
     - low
     - The patch carries a row order of its own, written by ``make place`` on the patched family (14.88 um and
       2 Via1). It changes the loop's gates only, and no device.
     - signoff's faults check in CI, which builds the faulted copy with ``make views`` and simulates
       hipercg_lat_driven on it.
   * - HC-5
     - Off the sign-off corners the held-clock claims fail: cold ss 1.08 V leaves HiPeR-CG's ``qint`` floating;
       fast, hot corners shorten HiPeR's float.
     - medium
     - The manual states both failing cases.
     - None; benches bind at tt and ss.



The third fault draw and the poly join
--------------------------------------

A third draw of ten one-line changes over gavrel/ was judged as the second was. Two changes that can be observed
passed everything (FD-7 and FD-8). A third, ``< 0`` to ``< -1`` in the template's guard on the source and drain
length, has no row, because every length in that guard is a multiple of the 5 nm grid, so no rule table can tell
the two forms apart. Besides the draw, a grid of size points outside the committed size sets, each drawn in its
family's committed order, gave nine cells that route but fail the kit's DRC on Gat.a or Gat.b where poly pieces of
one net are joined (FD-9). A random grid of 96 more size points, run while FD-9 was mended, found compactions that
end in a positive cycle (FD-10).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FD-7
     - ``2 * contact_pad`` changed to ``3 * contact_pad`` in the template's guard on contact pads two columns apart
       (M1.b). With the kit's rules neither form raises, and the tests reached only three of the nine
       ``TemplateError`` guards.
     - medium
     - Every guard is tested with a planted rule table one grid step past its limit, which must fail with that
       guard's own message, and one exactly at its limit, which must build. The tables are edits of the committed
       table made in the test. The guard on fewer than two routing tracks cannot build at its limit, because with
       two tracks the only gate track lies on a contact line and the row guard then refuses the table. Its test
       calls ``spread`` at the limit and shows that the template is refused by the row guard.
     - tests/test_template.py. With ``3 * contact_pad`` the case ``test_table_at_a_limit_builds[contact-pads]``
       (M1.c1 0.265, pads 2 x 345 less M1.b 180 = 510, the pitch) fails. Each of the other guards was changed in a
       copy (``>`` to ``>=``, ``or`` to ``and``, a factor or a sign), and every change failed at least one test of
       the file or of tests/test_layout.py.
   * - FD-8
     - ``min(sides[1], sides[3])`` changed to ``min(sides[1], sides[2])`` in ``_enclosures`` of the compactor,
       which then takes the right margin for the top one. A contact can be tied to a shape that does not hold it
       vertically, and the committed cells do not show it.
     - medium
     - Tests plant a poly contact whose poly is 5 nm short of Cnt.d on one side and ample on the other three, for
       each side in turn, and one exactly at Cnt.d above and below. A short and an ample outer shape are given in
       both orders, and the Via1 end cap goes across below V1.c1 above.
     - tests/test_compact.py. With the change, test_enclosure_short_in_y_is_refused[top],
       test_enclosure_short_in_x_is_widened_to_cnt_d[right] and test_enclosure_passes_over_a_shape_short_in_y[True]
       fail.
   * - FD-9
     - Two poly pieces of one net that share less than Gat.a of y (0.035 um in the planted case, qint of
       ga_hiper_lat_1 at a size point, 12.96 um) were allowed to close up like any pair of one net, and the
       drawing's closing joined them with a piece as high as their shared range. The kit's deck found one Gat.a
       marker at (2.66, 2.837) um. The same join can be drawn on Metal1 and Metal2, and pieces that share no y
       but touch in y were left less than the space apart and not joined (Gat.b).
     - high
     - The compactor keeps such a pair as at a corner, either the space apart as the deck measures it or
       overlapping in x by the layer's least width, and a piece fills a corner only where it shares at least that
       width of y. The drawing refuses a join that would still be narrower than the width rule and names the net
       and its place. ga_hiper_lat_1 is unchanged, and ga_hipercg_lat_1 and ga_dice_lat_1 keep their widths with
       0.025 um more least width each.
     - tests/cases/poly_join and tests/test_layout.py::test_planted_poly_join_is_clean_in_the_kit_drc, which runs
       signoff's DRC on the planted size set (one Gat.a marker before the fix, none after). In tests/test_compact.py
       test_one_net_sharing_less_than_a_line_in_y_keeps_the_space (0, 35 and 125 nm shared),
       test_one_net_sharing_a_line_in_y_closes_up (130 nm), the overlapping pair and the corner fill, which fail on
       the compactor before the fix. In tests/test_layout.py the drawing's refusal at 35 and 125 nm and its join at
       130 nm. The grid of 96 size points of FD-10: the 50 that routed and compacted passed signoff's DRC and LVS.
   * - FD-10
     - Four of the 96 size points routed in their committed order but ended in a positive cycle in the compactor,
       between the fill of one corner and the space of another corner of the same net. The compactor had such
       cycles before FD-9 was mended.
     - medium
     - A corner pair whose space constraint closes a positive cycle is joined instead, up to eight pairs. That
       compacts the HiPeR-CG point. The three DICE points still end in a cycle after the join, between the joined
       Metal1 overlap and a poly order constraint.
     - tests/test_compact.py::test_a_corner_that_closes_a_positive_cycle_is_joined, the blocked cycle that no
       join opens, and the trial count at and one past two cycles. Open: one DICE point is planted
       (tests/cases/cycle) and listed on signoff/pending (plan:compact:cycle), and
       tests/test_layout.py::test_planted_cycle_compacts keeps the row in step with the case.
