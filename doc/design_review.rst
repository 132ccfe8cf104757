=====================
Exsumma Design Review
=====================

1 Findings
==========

The design of the library was reviewed once before design work began, with concrete cases worked on the kit's
models, its DRC deck and OpenROAD, and the design was changed for every finding. The table below gives each
finding with its fix and the test or signoff check that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 26 27

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The two rows could not be wired together. exs_fa_mirror_1 needs CO_N from the carry stage in one row at
       the sum-stage gates in the other, and A, B and CI in both rows. The full-width VDD rail blocks Metal1, and
       poly laid over the full-width well-tap Activ forms a device (pSD.j in a probe).
     - high
     - Nets cross between the rows in GatPoly through a gap in the well tap, clear of Activ. A Metal2 strap
       under OBS is allowed only where no poly crossing serves, and every cell keeps a contacted well tap per
       two site columns (Exsumma Specification, section 2.4).
     - The layout generator refuses a crossing closer than 0.07 um to Activ, with crossing cases on both sides
       of the limit in tests/test_layout.py. The signoff drc and lvs items of exs_fa_mirror_1 judge the drawn
       layout, whose nets cross between the rows in GatPoly.
   * - R2
     - The first device bands broke the kit's rules at their edges. An NMOS at y = 0.30 gave Act.b (0.15
       against 0.21) and pSD.j, and a PMOS starting at y = 1.95 gave NW.c (0.20 against 0.31). NW.d and pSD.i
       failed as well.
     - high
     - Gate bands follow the ranges where the kit's own cells place their gates, each band has a widest
       finger, and wider devices are folded (Exsumma Specification, section 2.3).
     - The layout generator refuses a device outside its band and a finger over its cap. tests/test_layout.py
       holds a device at each band edge and 5 nm outside it, and a finger at each cap and 10 nm (one width
       step) over it. The signoff drc of exs_fa_mirror_1 judges the drawn bands.
   * - R3
     - Abutment with kit cells was never judged, because signoff adds kit neighbours only for the sites unithd
       and CoreSite and the cells use ExsDoubleSite.
     - medium
     - library.abuts names the kit cells to abut. With them named, a probe of the design review showed that
       signoff judges them. The review reported 15 junctions in 6 rows for that probe, all clean.
     - The signoff abutment check, with library.abuts in signoff/exsumma.toml naming sg13g2_inv_1,
       sg13g2_fill_1 and sg13g2_a21o_1. The project's own figure comes from its sign-off run, not from the
       review's probe. In the run of the Exsumma Specification (section 10) the check placed the four drawn
       cells beside themselves, each other and the three kit cells, and found no violation on 84 side-by-side
       junctions in 13 rows.
   * - R4
     - The locked pending list could not hold a real miss. A pending row under which nothing fails makes
       signoff run fail, so the rows of a cell not yet listed would have to be dropped and could never return.
     - high
     - Every Release 1 cell is listed in [library] from the first landing, so its rows stay live. Rows for
       later releases and for [[fault]] entries join the lock when that work is planned, and a bench with only
       stretch rows gets no pending row.
     - [library] in signoff/exsumma.toml lists all five Release 1 cells, so the rows of exs_fa_tg_1, which is not
       drawn, and the open rows of the alternating pair stay live on the pending list. The lock check of signoff
       holds the limits and the pending list to their locked copies.
   * - R5
     - exs_fa_tg_1 can miss the binding FO64 swing at ss. A transmission gate of 0.15 um devices reached 0.80 V
       (74% of VDD) into 64 sg13g2_inv_1 after 10 ns, and one of 0.30 um devices reached 92%.
     - medium
     - Sizing minimises PDP subject to every binding row at both corners, with FO64 at ss in the sweep.
     - Not covered yet. It comes with exs_fa_tg_1 and its sizing sweep, which includes FO64 at ss, and the cell
       is on the pending list until then.
   * - R6
     - A supply that feeds the DUT alone misses the energy that pass-transistor outputs draw through their
       inputs, which would favour the very cells that the full-adder review in SN Applied Sciences warns
       about.
     - medium
     - The last inverter of each input drive shares the DUT's measured supply, for every cell and for the kit
       reference.
     - Every bench puts the second inverter of each input drive on vdut, the supply of the cell under test, for
       every cell and for the kit reference alike (Exsumma Specification, section 8.1).
   * - R7
     - The chain benches broke the CI time budget. One deck with all four lengths and 22 vectors took 1,149 s
       at a 50 ps step, about 2.8 h at 5 ps, and wrote about 7 GB when it saved every node. A 1 ns step gave a
       32-bit delay 10% low.
     - high
     - One deck per chain length with 10 vectors of 20 ns, only carry and sum nodes saved, and the maximum step
       chosen by a convergence run (delay within 1% of a run at half the step). The klayout-pex ripple study
       runs at tt only, and the CI budget is restated from measured runs.
     - One chain deck per length, 11 vectors of 20 ns (the first sets the starting state), the carry and sum
       nodes and the vdut current saved, and a 20 ps step chosen by a convergence run (Exsumma Specification,
       sections 8.3 and 8.5). The CI wall time of each step is in the results of the specification (section 10.1).
   * - R8
     - Characterisation needed about twice its time budget, at about 6,400 runs of 1.2 to 1.9 s each.
     - high
     - Both edges of an arc come from one run, which gives about 3,000 runs or 10 min on 8 cores. A 2-core
       machine cannot meet the 60-minute CI, and this is stated as a known limit.
     - exsumma.characterise takes both edges of an arc from one run. The run count, run cost and wall time of
       each cell at each corner are in the results of the Exsumma Specification (section 10.1).
   * - R9
     - The speed goals were out of reach on the Fig. 2c bench. The best legal mirror adder gave 205 ps (tt) and
       337 ps (ss) against 251 ps and 396 ps for the kit reference, a ratio of 1.18 at the worst corner against
       a goal of 1.3. Doubled output inverters gave 0.88, because the buf_1 load of the bench leaves the extra
       drive nothing to act on.
     - medium
     - The goal for exs_fa_mirror_1 is 1.15. Drive is compared at FO64, where exs_fa_mirror_2 must be at least
       1.5 times as fast as the kit reference and 1.4 times as fast as exs_fa_mirror_1.
     - The goals are locked in the specification's limits (Exsumma Specification, section 5). In the sign-off run
       of section 10, signoff's goals check gave mirror_2_fo64_gain 1.78 and mirror_2_drive_gain 1.58, over their
       goals. It gave mirror_1_speedup 0.947 (the kit's slowest Fig. 2c delay over the cell's, both at ss), and
       the ratio at tt alone is 0.966. The sum stage was sized down for the ripple chain, and the goal stays on
       the pending list with these figures. The first drawn cell had reached 1.14, and the widest sum stage that
       the recipe draws reaches 1.148 at ss and 1.161 at tt (section 6.5).

The design review found the rest of what it checked sound. The rails, taps, NWell and pSD of the template match
the kit's rows, pdngen in OpenROAD 26Q2 places followpins on ExsDoubleSite rows, the Metal2 pitch is 0.42 um and
the kit reference adder covers 50.80 um2. The alternating chain has the right polarity. The pin-swap fault
(cin_n_swap) changes CO in four of the eight codes while S is unchanged, and the floating gate node of the
cut-carry fault (mirror_cut_carry) settles at 0.615 V at ss, so that fault shows as a logic failure and not as a
crash.

2 Findings of the second review
===============================

A second reading of the design raised the four findings below. None of the parts they concern was built at the
time, so each rule went into the Exsumma Specification (sections 7.1 and 8.6) and the part stayed on the pending
list. The hold groups of R12 are now built, and the tt Liberty of both mirror cells has one for each side state of
each arc (R41), which the signoff arcs check simulates again. R11 and R12 were simulated with the decks in benches/probes (``make probes``,
ngspice at tt, with the kit's schematic netlists for the drives and loads), and both held. The figures below are
from ``make probes`` on 2026-12-19, with cells/exs_fa_mirror_1 as of commit acf8c01. The CO_N-output core of R11 is
written by make from the exs_fa_mirror_1 CDL, less its CO inverter. R10 and R13 were not simulated, because they
need exs_fa_tg_1, which is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 32 25

   * - No.
     - Finding
     - Run and result
     - Rule
   * - R10
     - With A = 1 and B = 0, exs_fa_tg_1 passes CI to CO, so the inverter that drives CI also charges every gate
       on CO. A fixed pin capacitance in Liberty leaves that load out, and the error grows along a ripple of
       such cells.
     - Not simulated (exs_fa_tg_1 is not drawn).
     - A small max_capacitance on the outputs bounds the load passed back, and the flow enforces it (section
       7.1, as changed by R17).
   * - R11
     - In a cell whose carry output also gates its sum stage, CI to S waits for the carry output, so the S
       delay depends on the carry load, which a table indexed by the S load alone cannot show.
     - carry_load.sp, A = 1, B = 0, CI rising: CI to S fall 214.0 ps with CO_N driving one sg13g2_inv_1 and
       1,623.7 ps with 64. CO_N itself falls 70.9 ps and 1,022.2 ps after CI.
     - S tables that carry the carry output as their related output, at a single carry load (section 7.1, as
       changed by R16 and R21).
   * - R12
     - Tables of the slowest side state alone make hold analysis optimistic, because the same arc is faster in
       another side state.
     - side_states.sp, extracted exs_fa_mirror_1: S rises 109.1 ps after CI with A = B = 0, and 189.8 ps after
       CI with A = 1, B = 0. S falls 185.8 ps and 191.4 ps after CI in the same two states.
     - Timing groups for the fast side states, at tt (section 7.1, as changed by R18, R41 and R44).
   * - R13
     - Five copies of exs_fa_tg_1 on one input drive all pass their output loads back to it, so the FO4 copy
       sees the drive slowed by all 124 inverters.
     - Not simulated (exs_fa_tg_1 is not drawn).
     - Each copy has its own input drive (section 8.6).

3 Findings after the first cell
===============================

Two faults of the design showed only once exs_fa_mirror_1 was drawn and measured. The figures of the findings are
those of the design review. The project's own chain and kit runs came later, and the last column names those that
bear on each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - Finding and failing case
     - Fix
     - Covered by
   * - R14
     - The ratios of the design were estimated with the kit's SPICE netlists, which are pre-layout (the model's
       pre_layout estimate, no wiring), while the library's cells are extracted. The kit's 16-bit chain took
       2,115 ps pre-layout and 1,885 ps extracted, and its Fig. 2c worst arc 252 ps and 231 ps at tt, so every
       ratio was flattered by about 10%.
     - Kit cells are compared extracted. Under signoff run every kit cell of a bench is its extracted layout,
       and the project's own runs take kit cells from signoff extract.
     - signoff runs every bench on the extracted kit cells, and the project's own runs (the convergence runs and
       the tests) take the kit cells from signoff extract (Exsumma Specification, section 8.1). The sizing sweep
       compares schematic with schematic, every kit cell of its benches from the kit's SPICE netlists, and
       tests/test_sweep.py runs one sweep point against signoff sim --schematic on the same netlist (equal to the
       printed digit on 2026-12-20). Listed points of every sweep, the pick among them, were run again
       extracted against the extracted kit (Exsumma Specification, sections 6.5 and 6.6). The extracted runs of
       exs_fa_mirror_1 did not keep the schematic order of Fig. 2c PDP, which repeats the finding for the cell's
       own wiring.
   * - R15
     - The mirror adder was sized for one bit only. Against the extracted kit, the first exs_fa_mirror_1 was
       1.17 times faster on the Fig. 2c bench but 0.88 times as fast in a 16-bit chain at tt, because its
       minimum CO inverter drives the six CI gates of the next cell.
     - The sizing sweep covers the carry path and keeps only sizes that meet the 32-bit chain goal.
     - The sizing sweeps of exs_fa_mirror_1 in the Exsumma Specification, sections 6.4 and 6.5 (runs of
       2026-12-20), cover the carry path. An earlier grid took the carry stage and the CO inverter up to the widest
       that the recipe draws, and the present grid (cells/exs_fa_mirror_1/sweep.rst) takes the sum stage, which
       loads every carry, down to 0.15/0.20 um. No drawable point meets the 32-bit chain goal. The narrowest sum
       stage is the fastest in the chain, but on extracted layout it gives up mirror_1_pdp_gain, so the cell keeps
       its 0.30/0.40 um sum stage, the point of greatest chain speedup that keeps that goal. In the sign-off run of
       section 10 the 32-bit chain of exs_fa_mirror_1 took 3,877.4 ps at tt and 6,141.1 ps at ss against 3,635.7 ps
       and 5,811.2 ps for the kit's, ratios of 0.938 at tt and 0.946 at ss (0.86 at ss before the sweep). signoff's
       goals check gives chain32_mirror_1_speedup as 0.946, from the slowest delay of each side, against the goal
       of 1.1, so the goal stays on the pending list. The CI devices share the carry island and are not sized
       apart, and a 1.24 um carry PMOS, which the recipe cannot draw, reached only 0.99 on the schematic.

4 Findings on the changed design
================================

The changed design was reviewed once more, and the figures below are that review's simulations. The project has
not repeated them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - Finding and failing case
     - Fix
     - Covered by
   * - R16
     - S tables of exs_fa_con_n_1 and exs_fa_cin_n_1 taken with the carry at max_capacitance fail the signoff
       arcs check, which simulates again with the other output at the load of the table point. CI to S fall at
       tt, A = 1, B = 0, S at 23.4 fF: 414 ps with CO_N at 23.4 fF, 1,268 ps at 184 fF, 1,835 ps at 300 fF.
     - Three-dimensional S tables with ``related_output_pin`` and the index
       ``related_out_total_output_net_capacitance``, narrowed by R21 to a single point on that index.
     - Not covered yet. It comes with the Liberty of exs_fa_con_n_1 and exs_fa_cin_n_1, whose arcs stay on the
       pending list until then.
   * - R17
     - A transmission-gate input capacitance published at max_capacitance fails the signoff pin capacitance
       item, which measures with every output at the lightest load and allows a factor of 1.35.
     - Pin capacitance as signoff measures it, and the load passed back bounded by a small max_capacitance on
       the outputs, which the flow enforces.
     - Not covered yet. It comes with exs_fa_tg_1 and its Liberty.
   * - R18
     - The second timing group doubled characterisation. Several loads per run saved little (7 copies took 6.4
       times one copy), so CI came to about 66 minutes.
     - Fast side-state tables at tt only, with a coarser load axis, and the ripple study moved out of CI.
     - exsumma.characterise builds the hold groups at tt only, on three loads (Exsumma Specification, section
       7.2). The run count, run cost and wall time of each cell at each corner are in its results (section
       10.1).
   * - R19
     - The alternating pair misses its PDP goal as well. At 1.60 times the speed and 1.25 times the power of the
       kit, the PDP gain is 1.28 against 1.5.
     - The design question of the pair states both bounds: at least 1.8 times the speed of the kit reference
       at most 1.2 times its power.
     - The sizing sweep of the pair (cells/exs_fa_con_n_1/sweep.rst, run of 2026-12-20) judges every point
       against both goals at tt and ss, and its pick rule takes the greatest worst-corner speed among the
       points that meet chain32_alt_pdp_gain. Every point met the PDP gain on the schematic (1.54 to 2.60),
       and none reached the speed goal. tests/test_pair_sweep.py holds the rule with unequal figures in both
       orders and with a grid where no point meets the PDP gain. signoff judges both goals on the chain
       benches of the drawn pair in every CI run (Exsumma Specification, section 10).
   * - R20
     - The design said that the drives and loads of a bench stay the kit's SPICE cells, but under signoff run
       every kit cell in a bench is the extracted layout, and signoff sim --schematic makes every one
       pre-layout.
     - The bench definitions state what each mode simulates, and the project's own runs outside signoff run
       take kit cells from signoff extract.
     - The Exsumma Specification (section 8.1) states what each mode simulates. The probes of section 2 still
       use the kit's schematic netlists for drives and loads, and compare cases within one run only.

5 Findings on the plan for the pair, the ripple study and the datasheets
========================================================================

The plan for the alternating pair, the ripple study and the datasheets changed once the mirror cells had been
sized and measured, and the changed parts were reviewed again. The review counted the CI budget again and timed
one case with the OpenSTA of the project machine. The figures of the findings are that review's, and the project
has not repeated them. Each row names the part that covers it, or the part that will cover it where that part is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 26 27

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - OpenSTA reads a three-dimensional S table at a related-output load of zero. A test cell whose S delay was
       0.2 ns with 1 fF on the carry and 1.2 ns with 200 fF was timed at 0.195 ns with the carry at 1, 50 and
       200 fF. The fix of R16 would therefore leave the timer up to 4.4 times optimistic on the alternating
       pair.
     - high
     - Each S table of the pair holds a single point on the related-output index, with the carry at its
       max_capacitance in the slow tables and at its lightest load in the fast ones. This replaces the carry-load
       axis of R16. A test times one such arc in OpenSTA at two carry loads. If the pair is built as the split
       circuit (Exsumma architecture, section 4), S no longer depends on the carry load.
     - Not covered yet. It comes with the Liberty of exs_fa_con_n_1 and exs_fa_cin_n_1, whose S tables carry
       ``related_output_pin`` with one point on ``related_out_total_output_net_capacitance``, and with a test
       that times one such arc in OpenSTA at two carry loads. The arcs of both cells stay on the pending list
       until then. The sweep of the pair picked the core circuit, which keeps S on the carry node, so the
       single point is needed (Exsumma Specification, section 6.6).
   * - R22
     - The flow would buffer every hop of rca32_tg in the ripple study, because exs_fa_tg_1 has a small
       max_capacitance. The study's run without wiring compared klayout-pex netlists with those of signoff
       extract, whose delays differ by 3 to 6%.
     - high
     - dont_touch on every carry and sum net of the adder, set after the power grid is built, and a study
       report that fails on any cell between the registers other than the adder's own. The run without wiring
       uses klayout-pex netlists of the same cells.
     - Not covered yet. It comes with the ripple study, which runs outside CI (``make study``) and is not
       built. Its row release1:study:rca32_pex stays on the pending list until then.
   * - R23
     - Release 2 has eleven cells and 96 bench runs, not ten cells and 84 runs. At 100 s of characterisation a
       cell, its CI run comes to 63 to 65 minutes.
     - high
     - The budget is counted again. Characterisation is held to 100 s a full adder by ranking the side states
       on a subgrid, and the bench rows of Release 2 join the lock only after a measured Release 1 run shows a
       way under 55 minutes.
     - Partly covered. The side states are ranked on five grid points (Exsumma Specification, section 7.2), but
       both mirror cells keep all 12 of their states at both corners, because each state is the slowest on some
       edge of some arc there, so the ranking saves no run. A longer time step at heavy loads, runs that save
       only their probes and runs that share one ngspice process cut the cost of a run by 47% at tt and 60% at
       ss. In the CI run of section 10.1 a full adder took 165 s and 178 s over both corners, against the 100 s
       held, and the CI budget there projects Release 1 to 56.5 minutes, within the 60 minutes allowed, and
       Release 2 to 103 minutes, past them. The bench rows of Release 2 are not in the lock yet.
   * - R24
     - The datasheet generator refused every run in which a check of the cell had failed. A cell with a goal on
       the pending list, such as chain32_mirror_1_speedup of exs_fa_mirror_1 at 0.946 against 1.1, would never
       get a page, and make would fail.
     - high
     - Only a failure without a pending row is refused, and every pending row of the cell is printed on its
       page with its figure and limit.
     - Not covered yet. It comes with the datasheet generator exsumma.datasheet, which is not built. Its row
       release1:doc:datasheets stays on the pending list until then.
   * - R25
     - A page rebuilt after the cell was sized again would set the new Liberty beside bench figures of the old
       layout, and the rebuilt check would still pass.
     - medium
     - figures.json holds a digest of each cell's CDL, layout recipe and Liberty as the run used them, and the
       generator refuses a page whose digest differs from the committed views.
     - Not covered yet. It comes with exsumma.datasheet and its figures.json, which are not built. Its row
       release1:doc:datasheets stays on the pending list until then.

6 Findings of the pair's sizing sweep
=====================================

The sizing sweep of the alternating pair and the drawing of its cells found the points below. Each figure is from
the sweep of 2026-12-20 on the schematic (cells/exs_fa_con_n_1/sweep.rst) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 26 27

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - No circuit of the plan reaches chain32_alt_speedup. The split circuit with a 1.60/2.08 um carry stage
       gave 1.625 at tt and 1.628 at ss on the schematic, against the 1.76 of the plan's probe, and the copy
       circuit at the same carry stage 1.567. The chain delay of the bench includes the random vectors and the
       last sum, which the probe's propagate patterns leave out.
     - high
     - The goal stays on the pending list with its measured value. The pair is picked by the rule of the
       plan among the points that can be drawn.
     - The sweep table (section 1 and the figures at both corners), and the goals check of signoff in CI on
       the drawn pair (Exsumma Specification, section 10).
   * - R27
     - A narrow sum stage does not fit exs_fa_cin_n_1 into 10 sites. With padded contacts every contacted region
       needs a 0.57 um pitch, so the sum stage takes 3.77 um of the 4.59 um upper NMOS band and leaves no room
       for the B inverter. The cell takes 11 sites (39.9 um2) against its area goal of 38.1 um2, while
       exs_fa_con_n_1 stays at 10 sites. The narrow point at 0.96/1.24 um (point 8) would lift the worst-corner
       schematic speedup from 1.283 to 1.419.
     - medium
     - The sweep judges a point as not drawable where a cell of the pair exceeds its area goal, so the pick
       is the core circuit at 0.96/1.24 um with a 0.30/0.40 um sum stage. An 11-site exs_fa_cin_n_1 or a
       narrow sum stage in exs_fa_con_n_1 alone is left for a later sweep.
     - ``exsumma.sweep.pair_drawn`` with the sites of ``exsumma.mirror``; tests/test_mirror.py holds the 10
       and 11 sites of the narrow cells, and the sweep table marks points 6 to 9 not drawable with the reason.
   * - R28
     - The copy and split circuits need 30 to 36 devices, and the pair recipe, which extends the mirror
       recipe, does not draw them. They hold the fastest points of the sweep (worst-corner speedups of 1.33 to
       1.63 on the schematic).
     - medium
     - They are judged at every point and marked not drawable. A recipe for them is not written, and no
       drawing was tried within the 10 sites of the area goals.
     - The sweep table, where points 12 to 20 carry the recipe's reason.


7 Findings of the review of the pending rows and the code
==========================================================

A review of three landings read the pending list, the documents and the code against the project's rules and found
the rows, statements and code below. R29 to R32 belong to the plan's review of the tristate pair, whose parts are
not built yet, and join this table with them. R41 to R44 came from later checks. Each row below names the test that covers it, or the check of signoff
where signoff makes the check.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 26 27

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R33
     - The pending rows of the pair's uses items in exs_demo blamed signoff with a 'tool:' reason, but signoff
       is right: exs_demo has no instance of either cell, because the pair has no Liberty yet.
     - medium
     - Both rows are narrowings of the locked row exsumma:routed and give the true reason, with no 'tool:'
       prefix (Exsumma Specification, section 10).
     - signoff's routed check, which fails both items, and its lock check, which holds every row to the locked
       list. No test of the project repeats them.
   * - R34
     - README, specification, block report, recipes and records said things that were no longer true: the pair
       not drawn, the alternating chain's rows not judged, the loaded-carry rule for undrawn cells only, the block
       holding an adder of every chain, the pair's widths drawn ahead of its sweep and the pair signed off.
     - low
     - Each statement is corrected, and the block report names the adders it holds and the cells it leaves out
       for want of Liberty.
     - tests/test_block.py (test_report_names_the_adders_and_the_cells_left_out,
       test_report_refuses_a_characterised_cell_missing_from_the_block). The documents have no test.
   * - R35
     - exsumma.pair, exsumma.mirror and exsumma.sweep kept the two cell names of the pair with their ports and
       titles, so a second pair could not be added by its folders.
     - medium
     - The polarity comes from each cell's record, the ports and PININFO from its CDL through the registry, and
       the functions take cell records. The pair's recipes read their own records.
     - tests/test_pair_sweep.py (test_second_pair_plan_and_grid, test_second_pair_cdl_from_its_folders,
       test_second_pair_layout_from_its_folders and the refusals of a partner of the wrong polarity), with the
       drive-2 pair of tests/cases/pair_drive_2; tests/test_mirror.py
       (test_pair_cell_layout_takes_its_polarity_from_its_record).
   * - R36
     - Tests repeated checks that signoff makes or compared a generator with itself: the sign-off entries and
       the bench decks against the committed copies (signoff's rebuilt check), the entries' ports against the
       function that wrote them, and two round-trip tests of the sweep tables named for the round trip.
     - low
     - The two repeated tests are removed, the entries are compared with literal cells, ports and benches, and the
       round-trip tests are named for what they hold.
     - tests/test_registry.py (test_signoff_entries_follow_the_registry), tests/test_sweep.py
       (test_committed_table_text_follows_its_figures) and tests/test_pair_sweep.py
       (test_committed_pair_table_text_follows_its_figures).
   * - R37
     - exsumma.reference judged the kit rows on the figures of the post logs, although signoff's report carries
       them.
     - medium
     - Each kit row is judged on its figure in report.json, and a missing figure fails. The post logs give only
       the value at each corner, which the report does not hold (Exsumma Specification, section 5).
     - tests/test_reference.py (test_missing_kit_figure_fails_the_command, test_reference_rows_at_their_bounds,
       test_row_with_both_bounds, test_garbled_report_refused, test_post_log_never_stands_in_for_the_report and
       test_report_figure_is_the_worst_corner_of_the_same_run, against a report of a signoff run).
   * - R38
     - A sweep run read back from an earlier sweep was keyed on the deck and netlists only, so a changed
       .spiceinit or model file did not run it again, and no run recorded when it was made or on which cells.
     - medium
     - The key also covers the init text and every model file that the run loads, and each run records its date
       and the commit of its cells, which the sweep tables print (Exsumma Specification, section 6.4). Every
       figure of the specification names its run.
     - tests/test_sweep.py (test_key_follows_the_init_text, test_key_follows_the_model_files_read,
       test_missing_model_file_fails_the_run, test_run_records_its_date_and_commit_and_read_back_keeps_them,
       test_table_gives_the_dates_and_commits_of_its_runs).
   * - R39
     - The Verilog models carried only the unconditional path of each arc, so the COND entries that OpenSTA
       writes for the hold groups matched no path.
     - medium
     - Every ``when`` group of the tt Liberty adds a state-dependent path beside the default one (Exsumma
       Specification, section 7.3).
     - tests/test_verilog.py (test_model_conditions_are_those_of_the_sta_sdf against the SDF that OpenSTA writes,
       test_conditional_path_acts_without_sdf in Icarus). test_sdf_cond_delay_reaches_the_output is a known miss
       (strict xfail), because Icarus Verilog 13 drops every COND entry of an SDF.
   * - R40
     - A mutation run of exsumma/\*.py (19 of 23 mutants killed) left four weaknesses: the sweep's name lists
       were never tried with a bare string, an unreadable limits file crashed the sweep, the check that the CI
       devices match the carry stage was never tried with one polarity alone different, and the block report was
       never tried without --run.
     - low
     - A test for each. The sweep reads the limits through one reader that turns an unreadable or garbled file
       into a clear error.
     - tests/test_sweep.py (test_bare_name_in_place_of_a_list_refused, test_unreadable_limits_fail_the_rules,
       test_unreadable_limits_fail_the_command_line, test_ci_fingers_differing_in_one_polarity_refused_by_settings,
       test_ci_wider_in_one_polarity_not_drawn), tests/test_block.py (test_report_without_run_refused).
   * - R41
     - One hold group per arc left OpenSTA's least delay up to 155 ps above the fastest side state.
     - high
     - A hold group for each switching side state, with its own sense (section 7.1).
     - tests/test_holds.py (test_least_delay_is_the_earliest_edge).
   * - R42
     - A 10 ps step at light loads put output transitions up to 2 ps above a converged run.
     - low
     - The step starts at 2.5 ps, and halving it moves no entry over a tenth of the tolerance (section 7.2).
     - tests/test_characterise.py (test_light_load_entry_against_finer_steps).
   * - R43
     - The fan-out bench of exs_fa_cin_n_1 was called merely unwritten, though the cell as drawn fails its FO64
       swing row.
     - low
     - The pending row, specification section 5 and the README say so.
     - No test (bench unwritten).
   * - R44
     - Hold tables run with CO unloaded put OpenSTA's least delay into S up to 70 ps past the edge with CO
       loaded.
     - high
     - Each hold group takes the earlier end of the other output's load (section 7.1).
     - tests/test_holds.py (test_least_delay_is_the_earliest_edge).
