Design review
=============

The plan for utfold was checked against concrete failing cases before the
cells were designed, and again when it changed. The design review of the
architecture hunted failures in ordinary operation, in limits and mode
changes, and in budgets (R1 to R9 and m1 to m7), and every serious finding
was fixed in the plan. A second review, worked from a reading of the plan and
the specification, sent five more cases (S1 to S5). A review of the plan
change after the first cells sent T1 to T5, and a review of the repairs
before the core cells sent U1 to U5. This guide gives each finding with
the project's fix and the test, run or later part that covers it, so you can
see why a rule is there and what will catch you if you break it.

The work is built in parts, and a row that a later part covers names that
part. Until that part is built, the row stands in the pending list under the
key given here, and CI prints that list after every run.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - part
     - what it builds
   * - this part
     - the row template, device drawing and diffusion steps, uf_inv_1,
       uf_tap_1, uf_fill_1, uf_fill_2, uf_fill_4, uf_fill_8 and uf_tie_1,
       signed off by the drawn checks
   * - the ordering, folding and routing part
     - ordering, folding and routing in general, uf_xor2_1, the buffers and
       larger inverters, and characterisation of the combinational cells
   * - the TSPC flop part
     - uf_tspc_dffr_1 with the clock costs, sequential characterisation, the
       clock bench and the planted clock-cost fault
   * - the scan-flop and block part
     - uf_tspc_sdffr_1 and the PRBS block through the flow, with the block
       platform's own tap script
   * - the margin-bench part
     - the hold, sharing, leakage and leaky benches on every TSPC cell
   * - the CI budget repair
     - the thick-oxide model cut, one leaky run, cheaper searches, tests
       after the build, and the characteriser split by job kind
   * - the TSPC core repair
     - the qn race within the sharing limit and a CLK slew limit
   * - the two-dimensional constraint part
     - 3 by 3 constraint tables and an own check of clock-low leakage
   * - the clock-routing part
     - the clock priced in routing
   * - the core-cell part
     - the TSPC latch, the set, scan-set and enable flops, the scan-enable
       flop uf_tspc_sedffr_1, and the enable in the block
   * - the comparison part
     - the static scan flop uf_ms_sdffr_1 and the comparison study
   * - the next-release part
     - uf_tspc_sdffr_4 and uf_icg_1

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - With only inverters, buffers, XORs, ties and reset flops, the PRBS
       block computes nothing but XORs of its bits and constants. No enable
       can be built, and reset clears every flop to the all-zero state, in
       which the LFSR stays locked.
     - The seeded bit is stored inverted, with an inverter on its D and one
       on its Q, so reset gives 0...01. It stays inverted after the set flops
       exist, because no set flop has an enable (T1). The enable joins the
       block with uf_tspc_sedffr_1 (S5).
     - In the scan-flop and block part. ``block/lfsr.py`` writes
       ``block/prbs17.v`` with bit 0 stored inverted (an inverter on its D,
       its SI and its Q), and ``tests/test_block.py`` runs the Icarus
       testbench on the cells' Verilog models, uf_tspc_sdffr_1's own model
       included: the first 1,000 outputs after reset and the period of
       131,071 against the Python model in ``block/model.py``, a scan shift,
       the output register OUT_R one cycle late and cleared by reset, and a
       copy with an all-zero seed, which must fail. The block is placed and
       routed by ``block/flow.sh`` and passes signoff's routed check (the
       Results section of :doc:`block`). The enable and the seeded bit on uf_tspc_sedffr_1 wait
       for the core-cell part (``review:S5`` and ``review:T1``).
   * - R2
     - serious
     - hvntm drawn around each N+ diffusion leaves gaps narrower than
       hvntm.2 allows between abutted cells, across a uf_fill_1 and across
       the VGND edge. Magic redraws hvntm and passes, so only the KLayout
       deck fails, in abutment and in the routed block. nwell edges that
       differ between cells leave notches against nwell.2a in the same way.
     - nwell, hvi and hvntm are full-width bands at the template's heights in
       every cell, fill, tie and tap included. The hvntm band runs from
       0.39 um, above the P+ tap of uf_tap_1 on the VGND edge, and is never
       cut. An early template of this part cut the band over the whole tap,
       and ``signoff run signoff/utfold.toml --only abutment`` reported two
       hvntm.1 errors, the first in a uf_fill_1 between two uf_tap_1, where
       the cut left a 0.48 um neck against 0.7 um. Every built cell now draws
       the uncut band, and the tap section of :doc:`template` gives the
       reasoning.
     - Signoff's abutment check on every pair of the fourteen row cells,
       the two flops included, in every flip, signoff's drc check, and
       ``tests/test_edges.py``, which holds each cell's 0.6 um side strips to
       the template's. In the scan-flop and block part, signoff's routed
       check runs Magic's and KLayout's DRC on the routed block, and both
       found no violation in the run that the Results section of
       :doc:`block` gives.
   * - R3
     - serious
     - ngspice's default gmin across a junction is larger than the off
       current of a thick-oxide device, so a hold bench reads about a third
       of the real hold time, and a cross-check that takes its current from
       the same run agrees with the error.
     - gmin 1e-15 in margin benches and leakage runs. A margin bench fails if
       a figure moves more than 10% between gmin 1e-14 and 1e-15, and the
       hand calculation takes the lone device's off current from its own run.
     - In the ordering, folding and routing part, the characteriser's
       leakage runs set gmin to 1e-15 (``LEAKAGE_GMIN`` in
       ``utfold/characterise.py``) and its arc runs keep the default. In the
       TSPC flop part, the flop's leakage and pin runs use the same gmin.
       ``tests/test_characterise.py`` checks the gmin of each deck, and
       ``tests/test_characterise_runs.py`` holds the leakage of uf_inv_1 at
       tt within 5% of lone off devices at gmin 1e-15. In the margin-bench
       part, the hold, sharing and leakage decks run every case at gmin 1e-15
       and again at 1e-14, and ``utfold/margins.py`` leaves out any figure
       whose worst case moves by more than 10% between them
       (``tests/test_margins.py`` holds it at 10% and just past, both ways).
       The project's ``_gmin`` rows hold each move under 10%.
       ``tests/test_hold_time_check.py`` takes the lone nfet's off current
       from its own run. In the run that :doc:`margins` gives, no figure
       moved by more than 1%. The planted fault
       ``tests/faults/leakage_gmin.patch`` runs the leakage bench's first
       pass at gmin 1e-12, and the ``_gmin`` rows of uf_tspc_dffr_1's
       leakage and stop time must then fail.
   * - R4
     - serious
     - In uf_tspc_dffr_1 the series stacks pin the clocked columns, the wire
       term already counts the clock, and the clock's gate capacitance dwarfs
       its wiring. With both clock weights at zero the search can return the
       same layout, so the planted clock-cost fault need not raise the
       measured capacitance.
     - The clock is left out of the wire term, and only the clock terms
       choose the clocked pairing, folding, shared poly, pin stripe and
       track. Clean and patched figures are measured on every flop before the
       regression rows are set, and a flop with no rise beyond the corner
       spread is a listed miss.
     - In the TSPC flop part. ``utfold/order.py`` leaves the clock net out
       of the wire term and weighs the clock terms at 1,000 per fF and
       10,000 per pJ. The planted fault
       ``tests/faults/drop_clock_cost.patch`` sets both weights to zero, and
       four ``[[fault]]`` entries in ``signoff/utfold.toml`` expect it to fail
       the project's recorded clock-pin rows (the figure at tt plus 2%, at
       activity 0 and 1) of each flop. On uf_tspc_dffr_1 the patched layout
       raises the pin from 3.727 to 3.986 fF at tt against a corner spread of
       0.051 fF, and a scratch run of signoff's faults check caught the fault
       on both rows at both corners. On uf_tspc_sdffr_1 both weightings choose
       the same layout, so the fault is a listed miss there, pending as
       ``utfold:faults:drop_clock_cost_sdffr_*``. :doc:`clock` gives the
       figures and the runs.
   * - R5
     - serious
     - Five-by-five constraint tables with a 16-step bisection take about
       54,000 transients for two corners, about 40 minutes on 2 cores, over
       the characterisation budget.
     - One-dimensional constraint tables, about six interpolated samples a
       point started from the neighbouring result, work queued by table, and
       every budget measured on a 2-core run before the sequential cells are
       characterised.
     - In the TSPC flop part. Each constraint table has one value for each
       of the five clock slews, each point takes at most 20 search samples
       and starts from its neighbour's result, and the flop's 24 tables join
       the queue with the other 34. In the ``make views`` run of 2026-12-20
       that wrote the committed files, the 60 constraint points took 555
       search samples, 9.3 a point against the six of the estimate. The whole
       library with uf_tspc_dffr_1 took 638.6 s on 2 workers
       (``taskset -c 0,1``), inside the 15-minute budget, and 201.9 s on 8.
       The 5 us tail of S1 runs at a 10 ns step. In the scan-flop and block
       part, uf_tspc_sdffr_1 adds 24 tables at each corner, and on
       2026-12-20 it alone took 2,252.5 s on 2 workers on a loaded machine
       and 608.8 s on 8, so the library no longer fits the budget. The miss
       stands in the pending list as ``plan:budget:characterise``.
   * - R6
     - serious
     - The leakiest nfet_g5v0d10v5 is in the kit's sf section, where it leaks
       about 25 times more than at ss. A hold bench run only at tt and ss
       reports a lowest clock frequency far too low.
     - The margin benches run again at 3.6 V and 100 C in a command bench
       that sets its own corners, and the locked rows hold the figures there.
       S2 adds fs to sf, and the bench reports the worse of the two.
     - In the margin-bench part. The leaky bench runs the hold, sharing and
       leakage decks at sf and fs, 3.6 V, 100 C, and the locked leaky rows
       read the worse corner. At sf, the lone 0.42/0.5 um nfet leaks
       1066.6 pA, and the shortest stop time of uf_tspc_dffr_1 is 11.79 us
       against 236.5 us at ss (:doc:`margins`).
   * - R7
     - serious
     - When reset is released just after the edge, a passing case leaves Q at
       its reset level, so a push-out search has no delay to measure. It
       errors or settles on a mirrored recovery value, and signoff's arcs
       check fails the removal item.
     - Removal fails where Q leaves 10% of its reset level in the edge or the
       half period after it. Push-out stays for setup, hold and recovery.
     - In the TSPC flop part. The characteriser fails a removal sample where
       Q leaves 10% of its reset level in the clock edge or the 5 us after it
       (the longest half period), and judges only setup, hold and recovery
       by push-out (the Flops section of :doc:`characterise`). In signoff's
       run of 2026-12-20 the arcs check found uf_tspc_dffr_1 working at its
       removal and disturbed 30% short of it at both corners.
       ``tests/test_sequential.py`` runs a removal search on a copy whose
       reset reaches no gate and expects it to fail at the end of its range.
   * - R8
     - serious
     - Taps 14 um apart in every row leave less room for a cell than the
       static and TSPC scan flops need, so the block can't place every row
       cell.
     - Taps stand in columns 27.84 um apart that line up in every row, placed
       by the block platform's own script (T3). The widest row cell is capped
       at 27 um, with a build that fails beyond it, so the widest cell
       (26.40 um) fits the 26.88 um clear between two taps.
     - In this part, ``tests/test_width.py`` builds a test cell one column
       under the limit and expects a cell one column over it to fail with an
       error that names the cell. ``tests/test_taps.py`` runs the platform's
       tap script (``block/platform/utfold/tapcell.tcl``) in OpenROAD and
       holds its columns to 27.84 um and lined up in every row (T3). In the
       scan-flop and block part the block's flow places its taps with that
       script in three columns (45 uf_tap_1 over 15 rows in the run of
       2026-12-21), and the routed block passes signoff's routed check (the
       Results section of :doc:`block`).
   * - R9
     - serious
     - signoff lays at most 500 abutment junctions in CI, and N row cells give
       N(2N + 1), so a full library of 19 cells leaves 241 junctions that CI
       never lays.
     - Fixed side edges in the template, a unit test on every cell's 0.6 um
       side strips, and a stated count of the junctions that CI laid. Every
       junction is laid at a release.
     - The fourteen row cells built so far, the two flops included, give
       406 junctions, under the CI limit, so signoff's abutment check lays
       all of them in CI.
       ``tests/test_edges.py`` holds every cell's side strips to the
       template's, and :doc:`signoff` states the count.
   * - m1
     - minor
     - The met1 tracks nearest the rails are too close to them, so only 9 of
       the 11 tracks can carry wires.
     - The template and the density term count 9 tracks.
     - The template table and ``tests/test_template.py`` hold the 9 tracks.
       The density term of ``utfold/order.py`` adds 1,000 to the cost for
       each net over the 9 usable tracks at one column boundary, and the
       router places met1 on those 9 tracks only.
   * - m2
     - minor
     - In the pass-transistor XOR the inputs drive Y through pass devices, so
       a plain pin capacitance leaves Y's load off the driving flop and
       timing is optimistic.
     - A and B are characterised with a flop's D pin on Y, and the Liberty
       file says so.
     - In the ordering, folding and routing part, A and B of uf_xor2_1 are
       characterised with a stand-in D-pin load on Y (the gates of a
       0.42/0.5 um nfet and pfet, 1.455 fF at tt and 1.419 fF at ss), and
       both Liberty files say so. ``tests/test_characterise.py`` checks that
       only a cell with pass inputs gets the stand-in. The D pin of
       uf_tspc_dffr_1 is characterised in the TSPC flop part (2.737 fF at tt
       and 2.689 fF at ss), and uf_tspc_sdffr_1 in the scan-flop and block
       part, but neither has replaced the stand-in yet, which stays in the
       pending list as ``plan:xor-d-pin``. Note that in the XOR
       topology chosen (the XOR section of :doc:`cells`) the inputs drive
       only the inner xnor node through pass devices, and an inverter drives
       Y.
   * - m3
     - minor
     - Constraints quantised to a 1 ps step can move by a step between runs,
       beyond the 0.5 ps that the rebuilt check allows.
     - Interpolated failure points, and a test that two runs give the same
       Liberty file.
     - In the TSPC flop part, each constraint is interpolated between the
       last passing and failing samples and never quantised to a step, and
       ``tests/test_sequential.py`` characterises the setup table of D
       falling twice at once on 2 workers and holds the two results
       identical. For the combinational cells,
       ``tests/test_characterise_runs.py`` characterises uf_inv_1 twice, on 2
       workers and on 1, and holds the two Liberty files byte-identical. No
       test compares two whole Liberty files that hold the flop.
       :doc:`characterise` says what keeps two runs identical.
   * - m4
     - minor
     - With the nwell edge at its lowest, the N band holds only a narrow
       finger, so nearly every NMOS folds.
     - The template chooses and states both band heights.
     - In this part, the template table gives both bands and their largest
       fingers, and ``tests/test_template.py`` holds the finger limits.
   * - m5
     - minor
     - A deck that starts from a DC operating point leaves a TSPC cell's
       dynamic nodes at arbitrary levels.
     - Every run and bench clocks in a known level first, and clock-low
       leakage states come from a settled transient.
     - In the TSPC flop part, every characterisation sample of
       uf_tspc_dffr_1 first clocks in a known level, and every leakage state
       is the power averaged over the last 100 ns of a 20 us transient after
       the last edge. The clock bench starts each copy from a reset and four
       clock edges. signoff's arcs check takes a clock-low state's leakage
       from a DC operating point and fails
       ``uf_tspc_dffr_1/ss/leakage/!CLK&D&RESET_B`` (98.27 pW in the
       Liberty, 207.5 pW in signoff at gmin 1e-15), which stands in the
       pending list with a ``tool:`` reason. In the margin-bench part, every
       margin bench starts from a RESET_B pulse and clocks its data in, and
       the leakage bench pins each dynamic node only after the cell has
       clocked in around it.
   * - m6
     - minor
     - The clock energy per cycle includes the clock pin's C times VDD
       squared, which Liberty internal power and the kit's figures leave out.
     - The clock results give the internal energy and the pin's share apart,
       and comparisons use like with like.
     - In the TSPC flop part. :doc:`clock` gives the internal energy and the
       pin's C times VDD squared apart for every flop, corner and activity,
       and the clock bench prints them as separate figures. Liberty internal
       power leaves the pin's share out.
   * - m7
     - minor
     - A clock gate that stops a TSPC flop's clock for longer than its hold
       time loses the stored bit.
     - TSPC clocks are never stopped for longer than the stated hold time,
       and the clock gate drives static flops only.
     - The stop time is stated in the margin-bench part. :doc:`margins` gives
       the longest clock stop at each corner, from the leakage bench's
       stopped-clock transients. The clock gate waits for the next-release
       part.

Second review of the plan
-------------------------

S1 is covered by the TSPC flop part, and the taps of S4 by the scan-flop and
block part. The other cases concern parts that are not built yet, and each
stands in the pending list under its key until that part covers it. S1 to S3 were run here on a test flop, S4 is worked by
arithmetic and S5 by logic, in the subsections below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - id
     - failing case
     - fix
     - covered by
   * - S1
     - When D falls just before the edge, the first-stage node is left part
       way up. Q rises on time, so a 10% push-out test accepts the point,
       but the precharged node then drains and Q falls back in the same
       phase. The Liberty hold time comes out too short.
     - A setup, hold or recovery sample also fails if Q does not keep its
       captured level to the end of the longest allowed clock phase (5 us at
       100 kHz), and the stricter of the two points is recorded.
     - In the TSPC flop part. Every setup, hold and recovery sample runs a
       5 us tail with the clock high and fails if Q has left its captured
       level by 10% of VDD at its end, and the stricter point is recorded.
       ``test_level_lost_in_the_tail_fails_the_sample`` in
       ``tests/test_sequential.py`` feeds a sample canned results in which Q
       arrives exactly on the reference delay and is lost in the tail, and
       expects it to fail and to run its tail at a 10 ns step. The runs below
       show the case.
   * - S2
     - A hold bench that keeps D still after the capturing edge never floats
       the first-stage node, so the lowest frequency looks good while a flop
       whose D moves after the edge loses its bit.
     - The hold and leaky benches switch D both ways just after the hold time
       in every phase, for both stored levels, and also hold it steady. The
       leaky bench runs at sf and at fs, both at 3.6 V and 100 C, and reports
       the worse of the two, as the locked leaky rows ask.
     - In the margin-bench part. ``benches/hold.sp`` moves D 0.5 ns after
       every edge in one copy of each flop (and SI in a third copy of the
       scan flop), and holds it through the high phase in another, for
       stored 1 and 0. The leaky bench runs it at sf and fs. On the test flop
       the case was the worst state at fs only. On uf_tspc_dffr_1 the moved
       case is also the shortest stop at fs (36.0 us, against 1 ms or more
       with D held).
   * - S3
     - A node that drives a precharged stage has no inverter-like threshold.
       Timing its leak to mid-supply overstates the hold time and the clock
       stop time.
     - The allowed droop is the level at which the next stage's output starts
       to lose its value. Every hold time and published stop time comes from
       a stopped-clock transient that checks Q, as the time until Q leaves its
       stored level by 10% of VDD, for both clock levels, both stored levels
       and D held or moved. T4 narrows the hand check to nodes that drive a
       static stage.
     - In the margin-bench part. ``benches/leakage.sp`` takes every stop time
       from a stopped-clock transient that checks Q against its 10% band,
       and ``benches/hold.sp`` checks Q against the same band at the end of
       every phase.
   * - S4
     - Four scan bits fit neither one row of 26.40 um nor the 12.96 um clear
       across two rows of checkerboard taps.
     - uf_tspc_sdffr_4 is a double-height cell, at most 26.40 um wide, and
       taps stand in columns 27.84 um apart that line up in every row,
       placed by the block platform's own script (T3).
     - The taps are built in the scan-flop and block part: the block's flow
       places them in aligned columns 27.84 um apart, and the routed block
       passes signoff's routed check. The cell waits for the next-release
       part, ``review:S4``.
   * - S5
     - No planned flop had both scan and enable, and the library can't build
       the selection, so adding the enable breaks the scan chain or leaves
       bits that don't hold.
     - uf_tspc_sedffr_1, a TSPC flop with scan, enable and reset in which
       scan overrides enable (D = SE ? SI : EN ? D : Q), joins the core cells
       and carries the enable on every bit of the block.
     - Not built yet. The core-cell part, ``review:S5``.

Runs for S1 to S3
~~~~~~~~~~~~~~~~~

No library flop existed when S1 to S3 were run, so they were run on a
schematic-level rising-edge TSPC D flop written only for these runs. It has
the nine devices of the pipelined-adder thesis, section 4.1.1 (first stage X,
precharged second stage Y, third stage) and an output inverter, with
L = 0.5 um and W from 0.42 to 1.0 um, no wiring capacitance, and 5 fF on Q.
Its figures show the effect of each case and are not those of any library
cell. The decks are in ``tests/cases/review2/``. Each uses the kit's combined
models, one thread and a known level clocked in first, and takes about 15 s
here. Run each from the repository root with
``ngspice -b tests/cases/review2/NAME.spice``.

**S1** (``case1_hold_tt.spice`` and ``case1_hold_ss.spice``). The flop
captures a 1, D falls at steps around the clock edge, and the clock stays high
for 5 us. A data edge is accepted by push-out if Q rises within 10% of its
clock-to-Q delay, and kept if Q is still high at the end of the phase.

.. list-table::
   :header-rows: 1
   :widths: 25 15 30 30

   * - corner
     - clock to Q
     - earliest data fall accepted by push-out
     - earliest data fall after which Q is kept
   * - tt, 3.3 V, 25 C
     - 142 ps
     - 40 ps before the clock
     - 5 ps before the clock
   * - ss, 3.0 V, 100 C
     - 196 ps
     - 75 ps before the clock
     - 20 ps before the clock

Between the two points Q rose within 3% (tt) or 7% (ss) of its normal delay
and fell back later in the same phase. The first stage had risen to between
0.73 and 1.96 V (tt) when the clock reached VDD. A push-out test alone would
therefore write a hold time about 35 ps (tt) and 55 ps (ss) shorter than the
flop tolerates, to within the sweep step of 2 to 10 ps. Note that at tt a
data fall 10 ps before the clock lost Q 3.97 us after the edge, so the check
must run to the end of the longest phase, not a few nanoseconds. In the ss
deck the 5 us tail made a sample cost about 0.3 to 0.5 s, against about
0.07 s in a variant that stops 1 ns after the edge. Every sample carries the
tail, so its cost is held down by a coarse time step in the tail (see the
note after the T table).

**S2** (``case2_stopped_clock_sf.spice`` and
``case2_stopped_clock_fs.spice``, both at 3.6 V and 100 C). After a capture
the clock stops high or low. D is held, or moved 0.5 ns after the edge. The
table gives when Q lost its level, counted from the start of the run (the
clock stops at 30 or 40 ns), and the off current of a lone 0.42/0.5 um device
at gmin 1e-15.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - state
     - sf
     - fs
   * - clock stopped high, 1 stored, D held
     - 11.7 us
     - held 100 us
   * - clock stopped high, 1 stored, D falls after the edge
     - 13.5 us
     - 41.2 us
   * - clock stopped high, 0 stored, D held or rising after the edge
     - held 100 us
     - held 100 us
   * - clock stopped low, 1 stored
     - held 100 us
     - held 100 us
   * - clock stopped low, 0 stored
     - 8.0 us
     - held 100 us
   * - nfet_g5v0d10v5 off current
     - 1,062 pA
     - 17.3 pA
   * - pfet_g5v0d10v5 off current
     - 0.33 pA
     - 28.6 pA

Every loss time moved by less than 0.2% between gmin 1e-15 and 1e-14. At sf
the nfet leaks over 3,000 times more than the pfet, so a first-stage node
left floating low is held there by its own off nfet (it was at -3 mV when Q
was lost and at 0.1 mV after 100 us). The state of the case is not the worst
there. The flop first lost its bit with the clock stopped low (8.0 us) and,
with the clock stopped high, with D held (11.7 us), which is why the benches
also hold D steady. At fs the pfet leaks more than the nfet, the floating
node rises, and the state of the case is the only one that failed within
100 us.

On this flop the worse of the two corners is sf, where the shortest time
comes from a state that a bench with D held also drives, so the case would
not have moved its leaky figures. The order of the states depends on the
corner and on the devices around the node, though, and the reset, set, scan
and enable versions add devices to the first stage, so the rule is kept.

**S3** (``case3_precharged_threshold_sf.spice``, sf, 3.6 V, 100 C). The
second stage, third stage and output inverter are precharged, the clock
stops high, and X is held at a fixed level. Times are from the clock edge.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - X held at
     - Y drooped by 10%
     - Q lost
   * - 0 V
     - 2.0 us
     - 12.4 us
   * - 0.05 V
     - 1.07 us
     - 6.5 us
   * - 0.1 V
     - 0.57 us
     - 3.4 us
   * - 0.2 V
     - 0.16 us
     - 0.93 us
   * - 0.3 V
     - 44 ns
     - 255 ns
   * - 0.6 V
     - 1.3 ns
     - 8.1 ns
   * - 1.8 V
     - under 0.1 ns
     - 0.25 ns

For a 5 us phase the bit is lost once X sits above about 0.07 V, 25 times
below mid-supply. In the S2 run at fs the floating X had risen only to
0.25 V when Q was lost at 41.2 us, and reached 0.70 V at 100 us, never 0.9
or 1.8 V. A bench that timed X to mid-supply would report more than 100 us
for a node whose bit was lost at 41 us. At sf the floating X of this flop
doesn't rise, so the error stays hidden there, but the threshold error itself
is shown at sf. A node like X has almost no allowed droop at the leaky
corners, which is why T4 judges it by the stopped-clock transient alone.

S4 arithmetic
~~~~~~~~~~~~~

A row cell is 0.96 um per gate column plus 0.48 um wide, so the widest cell
under the 27 um limit has 27 columns and is 26.40 um wide. Taps 0.96 um wide
in columns 58 sites (27.84 um) apart leave 26.88 um, so that cell fits
between taps of one row. Areas divide by the row height of 4.07 um. The
figures that depend on the tap spacing were first worked for taps 28 um
apart and were worked again by hand for 27.84 um.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - item
     - value
   * - uf_tspc_sdffr_1 at its goal (42.98 um2) and its limit (78.14 um2)
     - 10.56 um and 19.20 um of row
   * - uf_tspc_sdffr_4 at its goal (171.9 um2) and its limit (312.6 um2), one
       row
     - 42.24 um and 76.81 um, both over 26.40 um
   * - four bits in one row of 26.40 um
     - 6.60 um (26.9 um2) a bit
   * - two rows, checkerboard taps 27.84 um apart, offset by 13.92 um
     - 12.96 um clear across both rows, 13 columns (12.96 um), 105.5 um2,
       under the goal
   * - two rows, taps in aligned columns 27.84 um apart
     - 26.40 um in each row, 214.9 um2, over the goal by 25% and 69% of the
       limit, 13.20 um of row a bit
   * - uf_tspc_sdffr_4 at its goal, double height
     - 21.12 um, so at most 21 columns (20.64 um, 168.0 um2)
   * - farthest point from a tap, aligned columns
     - 13.92 um from a tap's centre, 13.44 um from its edge, under signoff's
       15 um for sky130
   * - taps per row length
     - one per 27.84 um, the same as a checkerboard of that spacing

The cell therefore has to be double height with taps in aligned columns, and
at most 214.9 um2 rather than its locked limit. A double-height cell spans a
row and its flipped neighbour. The template already abuts a flipped row, with
nwells that merge across VPWR and bands that keep their spacing across VGND
(see :doc:`template`), so the cell is drawn as a row and its mirror with the
shared rail inside. The flow's ``tapcell`` places only a checkerboard (its
help on this machine lists no other arrangement), and on the test floorplan
of T3 it also put taps 13.44 um apart in the first and last rows, so the
block platform needs its own tap script. Whether the placer and signoff's
drc, abutment and lef checks accept a cell two rows high was not tried. The
next-release part must find out first and list a ``tool:`` row where signoff
can't judge it.

S5 logic
~~~~~~~~

The block is a Galois LFSR with P(x) = 1 + x^14 + x^17 whose scan chain
follows the shift order. Each bit must choose among the sources below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - bit
     - normal
     - scan
     - hold
   * - first bit
     - last bit
     - scan input
     - own Q
   * - x^14 bit
     - previous bit XOR last bit
     - previous bit
     - own Q
   * - the other 15 bits
     - previous bit
     - previous bit
     - own Q

The first and the x^14 bits need three sources, and every flop of the earlier
plan had only one 2:1 choice. The other 15 bits need one choice, but scan
must override the enable, so uf_tspc_edffr_1 would serve them only if its
enable were EN or SE. Inverters, buffers, XORs and ties compute only XORs of
their inputs and constants, and OR is not one of those, so that library
can't make it. uf_tspc_sedffr_1 makes all three choices inside the cell, so
the block uses it on every bit, and uf_tspc_edffr_1 goes with the set flops
in the output register outside the loop. Because the seeded bit stays
inverted (T1), its scan input needs an inverter as well, so that the chain
carries true data.

Review of the plan change after the first cells
-----------------------------------------------

This review took the requirements and the changed plan: the template as
built, the taps, the scan-enable flop and the new margin definitions. Its
figures come from its own short ngspice decks on a 19-transistor test flop
and from OpenROAD on a test floorplan of the utfold_hv site, and were not
repeated here. The review rated T2 minor.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered by
   * - T1
     - The plan put the seeded bit on a set flop once those exist, but no set
       flop has an enable. After reset (0...01), one cycle with EN and SE low
       holds the 16 enable flops at 0 and loads the seeded bit from
       b16 = 0, so the register is all zero and locks.
     - The seeded bit stays inverted on uf_tspc_sedffr_1, with an inverter on
       its D and on its Q. The set flops go in an output register outside the
       loop.
     - In part. The block of the scan-flop and block part stores bit 0
       inverted on uf_tspc_sdffr_1 and puts uf_tspc_dffr_1 in an output
       register outside the loop. The seeded bit on uf_tspc_sedffr_1 and the
       set flops wait for the core-cell part, ``review:T1``.
   * - T2
     - An nfet of 0.76 to 0.835 um can't fold, because one finger is over the
       0.755 um N band and two are under 0.42 um.
     - No change to the band, which matches the 0.75 um N diffusion of the
       kit's own cells. The build refuses such a width with a message, sizes
       are chosen around the gap, and the template table states it.
     - In this part. ``tests/test_netlist.py::test_fold_gap_fails`` folds a
       0.80 um nfet and expects the error "can't fold into fingers of 0.42 to
       0.755 um", and the N band row of the template table in
       :doc:`template` states the gap.
   * - T3
     - OpenROAD's ``tapcell -distance 14`` puts taps 13.44 um apart in the
       first and last rows (on a 10-row test floorplan, taps at 13.44, 26.88
       and 40.32 um), which leaves 12.48 um clear, too little for any flop.
     - The block platform places taps with its own script, in columns
       27.84 um apart in every row, the first and last included, lined up
       from row to row.
     - ``block/platform/utfold/tapcell.tcl``, run by the flow in place of
       ``tapcell``. ``tests/test_taps.py`` places it in OpenROAD on
       floorplans of three rows and more: every row, the first and last
       included, has its taps 27.84 um apart in the same columns, no site is
       more than 13.44 um from a tap's edge, a floorplan narrower than one
       spacing still gets a tap in every row, and a missing tap cell or site
       fails with a message. On the PRBS block the script placed three
       columns at 0.96, 28.80 and 56.64 um from the row start (the Results
       section of :doc:`block`).
   * - T4
     - A node that drives a precharged stage has an allowed droop of about
       zero at the leaky corners. At fs, 3.6 V, 100 C the precharged node of
       the test flop crosses mid-supply at 13 mV on its input, so the hand
       calculation gives 0.56 us per fF against 36.6 us from the
       stopped-clock transient.
     - Such a node is judged by the stopped-clock transient alone. The hand
       calculation is made on a node that drives a static stage, against that
       stage's switching threshold.
     - In the margin-bench part. x and y are judged by the stopped-clock
       transient alone. ``tests/test_hold_time_check.py`` makes the hand
       calculation on qn, which drives the output inverter, against that
       inverter's switching threshold from its own DC sweep.
   * - T5
     - A diffusion step 0.25 um from the wider gate leaves contacts of the
       shared slot, which reach 0.315 um from that gate, 0.065 um outside
       the narrower finger's diffusion, while licon.5a asks 0.04 um of
       enclosure.
     - The step stands 0.355 to 0.385 um from the wider gate's poly edge, and
       utfold draws it at 0.37 um.
     - In this part. ``utfold/template.py`` holds ``STEP`` and
       ``STEP_WINDOW``, ``utfold/place.py`` carries the wider finger's
       diffusion past the shared slot to the step, and ``check_steps`` in
       ``utfold/steps.py`` measures every step from the drawn diffusion, so
       the build refuses a cell whose step is outside the window.
       ``tests/test_steps.py`` places the two-stage test cell
       ``tests/cases/steps/buf_steps.spice`` in both column orders, holds
       its steps on both bands at 0.37 um, and moves a step to 0.355 and
       0.385 um (pass) and to 0.350 and 0.390 um (fail). The drc runs on
       that cell are in the diffusion-step section of :doc:`template`.

The drc runs behind T5 show where the window comes from. The old step midway
between the gates failed poly.7 and a step at 0.390 um failed poly.4, while a
step at 0.350 um passed both decks. utfold keeps the shared slot's contacts
inside the narrower finger, so no contact is left outside the diffusion by a
short step. The lower end of the window is therefore the plan's margin, and
no rule fires there on the cells that utfold draws. Note also that no library
cell has a diffusion step yet, so signoff's drc check in CI does not meet one.
The steps are held in CI only by ``tests/test_steps.py``.

The review also found that a 5 us tail after each constraint sample costs
0.12 s at a 10 ns time step and 9.3 s at 100 ps. The characteriser of the
TSPC flop part therefore uses a time step of at most 20 ps around each edge
and at most 10 ns in the tail, and ``tests/test_sequential.py`` checks the
20 ps grid and the 10 ns step of the tail.

Review of the repairs before the core cells
-------------------------------------------

This review took the plan as changed after the first flops were measured and
ran schematic transients of uf_tspc_dffr_1 at tt and at sf (3.6 V, 100 C)
with 10 fF on Q. The repairs are built in four parts before the core cells:
the CI budget repair, the TSPC core repair, the two-dimensional constraint
part and the clock-routing part.

.. list-table::
   :header-rows: 1
   :widths: 6 32 30 32

   * - id
     - failing case
     - fix
     - covered by
   * - U1
     - Widening stage 2's pull-down to fix the qn race grows the clock pin
       from 2.33 to 4.30 fF (XN3 and XN4 at 1.5 um) and still leaves a 21.0%
       dip at tt, while XN3 alone deepens it to 36.8%. An output inverter
       2.5 times as large gives 16.8% (tt) and 18.3% (sf) with the clock pin
       unchanged.
     - The fix is chosen by the clock-pin capacitance that it adds, then by
       area, with loading qn first and widening the clocked XN4 last. The
       clock rows are recorded again after it.
     - The TSPC core repair. ``benches/sizing/tspc_dffr_qn_race.sp``
       compared the fixes on the schematic at tt and sf, and the sharing
       bench of ``signoff sim`` compared the output inverter at 2.5, 3 and 4
       times its first width on the extracted cells (:doc:`cells`, The
       stage-3 race and the clock slew limit). Both flops take it at four
       times, with no clocked device widened, and their sharing rows are
       judged by every ``signoff run`` at tt, ss and the leaky corners. The
       larger inverter takes uf_tspc_sdffr_1 past its area row and its
       energy row at activity 1, and both stand in the pending list.
   * - U2
     - With model loading and the tail removed, about 95% of a constraint
       sample is its short transient, with 20 ps forced steps across every
       window of the table and the clock-in preamble, so characterisation
       still takes about 2,600 s on 2 cores.
     - Forced small steps stand only around the sample's own edges, one
       sample is profiled before the method changes, and budgets per cell
       are set before the core cells.
     - The CI budget repair. The profile of one setup sample and the search
       are in :doc:`characterise`, and the 2-core run times, per flop
       included, in :doc:`budget`. ``tests/test_sequential.py`` holds the
       edge grid (``test_grid_follows_the_sample_edges``), the tail rule and
       the 1% or 2 ps stop, and ``tests/test_liberty_change.py`` holds the
       committed Liberty to the files made before the change.
   * - U3
     - A search that starts from whichever neighbouring point or corner
       finished first depends on the number of workers and the load, and
       two schedules can end up to 2 ps apart against the 0.5 ps that
       [[rebuilt]] allows.
     - Each table is one job whose points run in a fixed order, each
       starting from the previous point of the same table.
     - The CI budget repair. ``test_runs_on_either_pool_are_identical`` in
       ``tests/test_sequential.py`` runs a setup and a hold table of
       uf_tspc_dffr_1 on 1 worker and in the opposite order on 2 workers
       and holds the results equal, and ``tests/test_characterise_runs.py``
       holds the Liberty of uf_inv_1 byte-identical on 1 and 2 workers.
       Every CI run rebuilds the library on the machine's cores and
       signoff's rebuilt check compares it with the committed files, which
       were made on 8 workers.
   * - U4
     - With the unit tests run before ``signoff run`` and no test allowed
       to rerun a bench, the hand checks of the sharing and leakage figures
       have no bench figure to compare, because signoff empties its output
       folder at the start of every run.
     - The hand-check tests run after ``signoff run`` in ``make test`` and
       read its report, failing on a missing report or one older than the
       build.
     - The CI budget repair. ``make test`` builds, extracts and
       characterises, runs the unit tests, runs ``signoff run``, and then
       the tests marked ``after_signoff``: ``tests/test_hold_time_check.py``,
       ``tests/test_sharing_check.py`` and ``tests/test_clock_bench.py``.
       ``tests/test_signoff_report.py`` holds the report reader to fail on a
       missing, stale or garbled report and on a missing figure.
   * - U5
     - A removal table one-dimensional in clock slew, with RESET_B released
       at the clock's slew, ignores the slew of the block's reset net: at a
       70 ps clock, a 250 ps release gave -26.56 ps and a 70 ps release
       -14.17 ps.
     - Setup, hold, recovery and removal tables are two-dimensional, 3 by 3
       in clock slew and the constrained pin's slew.
     - The two-dimensional constraint part. Until it is built, the finding
       stands in the pending list as ``review:U5``, and the scan flop's
       removal miss as ``utfold:arcs:uf_tspc_sdffr_1/*/removal/*``.

Faults found in the committed views
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 30 20

   * - id
     - failing case
     - fix
     - covered by
   * - V1
     - Liberty energy kept the input's gate charge on rising outputs and
       dropped XMP3's current entering A&B: uf_buf_1 15% over, uf_xor2_1 21%
       under a whole cycle at tt.
     - Take off only C VDD^2 and the entered state's leakage.
     - ``tests/test_energy_cycle.py``
   * - V2
     - The characterisation guide printed uf_tspc_dffr_1's specify block and
       leakage figures from before the resize.
     - Print the committed model's lines and the pending rows' figures.
     - No test; compared line by line on 2026-12-21.
   * - V3
     - hvi ended 0.145 um below the tap cell's P+ tap, under diff/tap.22
       (0.18 um), at every outer VGND edge of an array or block. signoff's
       deck has no such rule.
     - Start the hvi band 0.18 um below the tap.
     - ``tests/test_hvi.py``

Coverage in CI
--------------

R2, R8, R9, m1, m4, T2, T3 and T5 are covered by checks and unit tests that
run in CI, and so are R7, m6 and S1 from the TSPC flop part. ``make test``
runs the unit tests, characterises the library with both flops, places and
routes the block, and runs the whole ``signoff run``, with its arcs, bench,
faults and routed checks. The routed check gives R2 and R8 their block-level
side: the block uses every row cell as drawn, and Magic's and KLayout's DRC
and the LVS of the routed block are clean. The unit tests cover V1 and V3,
and V3's test runs on the cells in rows and on the routed block. R1, R3, R4, R5, m2, m3, m5 and T1
are covered in part. The block is built, routed and simulated on the cells'
own models, but its enable waits (R1 and T1). The characteriser's leakage
runs use gmin 1e-15, but the margin benches wait (R3). The faults check
applies the planted clock-cost fault to both flops, and on uf_tspc_dffr_1
it is a listed miss (R4). Every CI run characterises both flops with
one-dimensional tables and the bounded search. The 2-worker times were
measured outside CI with ``.ci/budget.sh``, and with the scan flop the library
took 1,161 s on 2 cores of the host of 2026-12-21 against 15 minutes, and
662 s on the faster host of 2026-12-24 (R5, U2), while the block took 81 and
38 s through the flow. The flops' D pins have not yet replaced the stand-in
load on uf_xor2_1, listed as ``plan:xor-d-pin`` (m2). Two runs are held
identical for two flop tables on 1 and 2 workers and for the Liberty of
uf_inv_1, not for a whole Liberty file with a flop (m3, U3). The characteriser clocks in a known
level and settles its leakage, but the margin benches wait, and signoff's DC
leakage of one clock-low state of each flop stands in the pending list (m5).
R6, m7, S2, S3, S5 and T4, and the double-height cell of S4, wait entirely
for the later parts named in the tables, and those of the later reviews
stand in the pending list under their keys.
