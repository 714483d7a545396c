Margins of the TSPC cells
=========================

A TSPC flop has no keeper. Between clock edges three of its nodes float and
hold their level on their own capacitance, so leakage sets how slowly you
may clock the cell and how long its clock may stop, and charge sharing and
coupling at the edges set how close a node comes to losing its level. This
guide gives the benches that measure these margins on uf_tspc_dffr_1 and
uf_tspc_sdffr_1, how to run them, and their results.

Dynamic nodes
-------------

Both flops share the same three stages (:doc:`cells`), and the scan flop's
mux in front of them is static.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - node
     - floats
     - leaks through
   * - x
     - in the high phase, low when D falls after the edge, high when D stays 0
     - XP2 and XP3 when low, XN1 when high
   * - y
     - in the high phase, high with 1 stored, low with 0 stored once D rises
     - XN3 when high, XP4 when low
   * - qn
     - in the low phase, high with 0 stored and low with 1 stored
     - XN5 when high, XP5 and XP6 when low

y drives a precharged stage, so it has no switching threshold to be judged
against, and x feeds y. Both are judged only by what Q does. qn drives the
static output inverter.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - bench
     - source
     - figure for each flop
   * - hold
     - ``benches/hold.sp``
     - ``<cell>_fmin_khz``, the lowest clock frequency at 50% duty at which Q
       holds its data to the end of every phase
   * - sharing
     - ``benches/sharing.sp``
     - ``<cell>_droop_pct``, the largest excursion of a dynamic node from the
       level it must keep, as a share of VDD
   * - leakage
     - ``benches/leakage.sp``
     - ``<cell>_leak_pa``, the largest leakage out of a dynamic node, and
       ``<cell>_hold_us``, the longest time that the clock may stop
   * - leaky
     - ``python3 -m utfold.margins leaky``
     - the three decks again at sf and fs, 3.6 V, 100 C, and the worse corner
       of each figure

``signoff run`` runs the three decks at tt (3.3 V, 25 C) and ss (3.0 V,
100 C) on the extracted cells. The leaky command sets its own corners,
because a third corner in the configuration would also ask for Liberty
there. Note that signoff still starts it once in the run folder of each of
its two corners, so it runs twice and prints the same figures twice. The kit's sf nfet_g5v0d10v5 leaks 27 times more than at ss,
and fs is the worst corner for a node that leaks up through a pfet.

Every bench starts with RESET_B low until 5 ns and clocks its data in from
the edge at 10 ns, because a TSPC cell has no DC state. Every case runs at
gmin 1e-15 and then again at 1e-14. The decks print one raw line per case
and gmin, and ``utfold/margins.py`` takes the worst case of each figure and
prints how far it moves between the two gmins. A figure that moves by more
than 10% is left out, and the project's row of the same name with ``_gmin``
added (for example ``tspc_dffr_1_leakage_gmin``) holds every move under
10%.

The planted fault ``tests/faults/leakage_gmin.patch`` runs the leakage
bench's first pass at gmin 1e-12. At tt the leakage of uf_tspc_dffr_1 then
moves by 47.5% between the passes, and its stop time falls from 1 ms or more
to 253.7 us (a run of the patched deck with ``utfold.margins`` on 8 cores),
so both figures are left out and their ``_gmin`` rows fail. The same CI
run caught both entries of the fault.

Q has lost its bit when it leaves the 10% band of its rail (below 90% of VDD
with 1 stored, above 10% with 0 stored). That is where the next stage starts
to lose its value, and it is a little earlier than Q crossing mid-supply.

Lowest frequency
~~~~~~~~~~~~~~~~

Each flop has its own clock, so both are searched in the same transient.
Each clock has its flop's slow edge (see `Largest clock slew`_), and the
data moves below are timed from the 50% point of that edge. A 0.1 ns edge
gave a lower figure for both flops at every corner, so the bench has no
copies with a fast edge. The copies capture 1 1 0 0 1 0 on six rising
edges, and Q is read 1% of a period before every edge.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - copy
     - data
   * - moved
     - D takes the other level 0.5 ns after each rising edge and the next
       captured level 0.5 ns after each falling edge, so it moves both ways
       in both phases for both stored levels
   * - held
     - D keeps the captured level through the high phase and takes the next
       one 0.5 ns after the falling edge
   * - scan (uf_tspc_sdffr_1)
     - SE high, SI moved as D is in the moved copy

The 0.5 ns is past every hold time of the two flops in their Liberty files
(at most 0.17 ns at tt and 0.20 ns at ss). The search runs 12 transients at each gmin: 1 MHz,
which must pass, 0.05 kHz, and then 10 halvings of the interval in log
frequency, which leaves it about 1% wide. The figure is the lowest frequency
that passed. A flop that fails at 1 MHz prints no figure.

Droop
~~~~~

The sharing bench runs 38 copies at 50 MHz, so that leakage adds nothing,
with a 0.1 ns clock edge and each flop's slow edge, and 10 fF on Q. D is
held at 0 or 1, toggles halfway through the low phase, or moves 0.5 ns after
the 50% point of each edge, and the scan flop repeats each case
through SI and with SE moved. The copies put the stack's inner nodes (x_up,
y_down and qn_down) at each level that the data can leave them at, and the
deck prints those levels. Every excursion counts, whether it comes from
charge sharing, coupling or a race.

Leakage and stop time
~~~~~~~~~~~~~~~~~~~~~

For the leakage, one copy of the flop for each node and level holds the node
at its stored level with an ideal source, and the rest of the cell clocks in
around it. The source's current 100 us after the clock stops is the leakage
out of the node. A neighbour left floating would couple current into the
source, so where one drifts it is pinned too.

For the stop time, the clock stops high after a capture, or low 10 ns later.
Each flop is stopped with 1 and 0 stored, with D held and with D moved
0.5 ns after the last edge, and the scan flop also through SI. The time runs
from the 50% point of the last edge until Q leaves its band. A case that
holds for the whole 1 ms window reports 1000 us, which is then a lower
bound.

Running the benches
-------------------

To run one deck at one corner while you work, use signoff's simulation
command, which leaves each run's deck and log under
build/signoff/utfold.sim.BENCH::

    signoff sim signoff/utfold.toml hold --corner ss

To run the leaky corners on netlists that you have extracted (``make
extract`` leaves them in build/extracted), put both flops in one file::

    cat build/extracted/uf_tspc_dffr_1.spice build/extracted/uf_tspc_sdffr_1.spice > build/flops.spice
    python3 -m utfold.margins leaky --netlist build/flops.spice --folder build/leaky

It runs the six decks in parallel, one ngspice thread each, and prints the
figures of each corner followed by the worse of the two.

Results
-------

Every figure below comes from ``signoff run --only arcs,spec`` on the cells
with the output inverter four times as large and the slow clock edges at
each flop's CLK max_transition (0.95 and 1.2 ns), run on 2026-12-20 on
8 cores before the merge of the TSPC core repair, on the extracted cells.
The sf and fs columns come from the same run's leaky command. The figures of
the cells as first drawn are in :doc:`cells` (The stage-3 race and the clock
slew limit).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 20

   * - figure
     - tt
     - ss
     - sf
     - fs
     - limit
     - row
   * - uf_tspc_dffr_1 lowest frequency (kHz)
     - 0.167
     - 2.215
     - 45.28
     - 19.15
     - 100
     - met
   * - uf_tspc_sdffr_1 lowest frequency (kHz)
     - 0.176
     - 2.303
     - 47.07
     - 15.78
     - 100
     - met
   * - uf_tspc_dffr_1 droop (% of VDD)
     - 15.76
     - 14.42
     - 19.27
     - 16.16
     - 20
     - met
   * - uf_tspc_sdffr_1 droop (% of VDD)
     - 14.81
     - 12.95
     - 19.42
     - 15.70
     - 20
     - met
   * - uf_tspc_dffr_1 leakage (pA)
     - 3.58
     - 39.42
     - 1066.9
     - 57.22
     - 200
     - met at tt and ss
   * - uf_tspc_sdffr_1 leakage (pA)
     - 3.58
     - 39.42
     - 1066.9
     - 57.22
     - 200
     - met at tt and ss
   * - uf_tspc_dffr_1 stop time (us)
     - 1000 or more
     - 241.2
     - 11.49
     - 28.00
     - 5 at least
     - met
   * - uf_tspc_sdffr_1 stop time (us)
     - 1000 or more
     - 229.0
     - 10.97
     - 37.32
     - 5 at least
     - met

The locked rows hold the leakage at tt and ss only, and the leaky rows read
the lowest frequency, the droop and the stop time at the worse of sf and fs.
The leakage at sf is printed but has no row. No figure moved by more than
0.98% between gmin 1e-15 and 1e-14.

The lowest frequency and the stop time agree. At sf, a phase at the lowest
frequency of uf_tspc_dffr_1 (45.28 kHz) lasts 11.04 us, against its shortest
stop of 11.49 us (clock high, 1 stored, y leaking through XN3).

Longest clock stop
~~~~~~~~~~~~~~~~~~

A TSPC clock must never stop, at either level, for longer than the time
below. Gate the clock of a TSPC flop only if your gate brings it back within
this time, and use a static flop behind a clock gate that can hold the clock
longer.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - corner
     - uf_tspc_dffr_1
     - uf_tspc_sdffr_1
     - case that sets it
   * - tt, 3.3 V, 25 C
     - 1 ms or more
     - 1 ms or more
     - no case lost its bit in the 1 ms window
   * - ss, 3.0 V, 100 C
     - 241.2 us
     - 229.0 us
     - clock high, 1 stored (y leaks through XN3)
   * - sf, 3.6 V, 100 C
     - 11.49 us
     - 10.97 us
     - clock high, 1 stored, D held
   * - fs, 3.6 V, 100 C
     - 28.00 us
     - 37.32 us
     - clock high, 1 stored, D moved (x floats low and leaks up)

Droop of qn at a capture of 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst excursion of both flops is qn's dip at a rising edge that captures
0 after a stored 0. y is still high from its precharge when XN5 turns on, so
qn shares its charge with qn_down and then discharges through XN5 and XN6
until y has fallen. It is the race between the second and third stages, and
it recovers through XP5 within the same high phase. With the output inverter
at one finger it reached 29.9% to 33.0% of VDD and missed the droop rows at
every corner. With the inverter four times as large it is at most 19.42%
(sf), and a slower clock edge lengthens it, which is what sets each flop's
CLK max_transition.

Largest clock slew
------------------

With a slow clock edge the clocked pfet and nfet of a TSPC stage conduct
together, so each flop carries a max_transition on its CLK pin. It is the
largest clock slew (20% to 80%) at which the flop still stores both levels
and meets its sharing and lowest-frequency rows at tt, ss, sf and fs. It is
set in cells/library.toml, which the characteriser reads to stop the flop's
clock tables there.

The sharing and hold benches give each flop a slow clock of its own. The
edge of that clock (0 to 100%) is the parameter ``clk_edge_a`` for
uf_tspc_dffr_1 and ``clk_edge_b`` for uf_tspc_sdffr_1, which is the slew
divided by 0.6, and every slow data move is timed from the 50% point of the
edge. A moved D therefore switches while a slow edge is still rising, so the
moved copies also test the hold time at that slew. ``signoff run`` runs both
decks with each parameter at its flop's limit.

The finder, ``python3 -m utfold.margins slew``, changes those two parameters
and nothing else. One trial runs both decks at the four corners, each flop
at its own slew, with at most four ngspice processes at a time. A flop
passes a trial when, at every corner, all of its copies store the right
levels (the sharing bench's count of wrong levels for that flop, and the
hold bench's search at 1 MHz), no figure moves by more than 10% between the
gmins, and the worst corner of its sharing and lowest-frequency figures
meets the locked rows ``NAME_sharing`` and ``NAME_fmin``. Their limits are
read from signoff/utfold.limits.toml.

Each flop's bracket starts at 0.25 ns to 4 ns and is halved in log slew on a
0.05 ns grid, so the result is the largest passing slew rounded down to
0.05 ns. An end of the range is tried only when a bracket reaches it. Once
one flop's limit is found, that flop runs at its limit until the other's is
found. The command stops with a message when a run fails, when a log lacks
a figure or a count, when a flop fails at 0.25 ns, and when 12 trials leave
a bracket open.

Running the finder
~~~~~~~~~~~~~~~~~~

Run it from the project's root once ``make extract`` has written both
flops::

    python3 -m utfold.margins slew

It joins build/extracted/uf_tspc_dffr_1.spice and uf_tspc_sdffr_1.spice into
build/slew/cells.spice, and each trial runs in its own folder under
build/slew. ``--netlist`` takes one file that holds both flops instead, and
``--low`` and ``--high`` narrow the range in ns. The command prints each
corner's figures and each flop's verdict as it goes, and then one line for
each flop, for example::

    uf_tspc_dffr_1_clk_max_transition_ns = 0.95

Limits found
~~~~~~~~~~~~

The limits below come from one run of the finder over the whole range, on
the flops extracted after the output inverter was widened (XP7 6.0 um, XN7
3.02 um). It took 6 trials and 39 minutes, with four ngspice processes at a
time on six cores.

.. list-table::
   :header-rows: 1
   :widths: 20 10 20 20 30

   * - flop
     - CLK max_transition
     - passed at
     - failed at
     - set by
   * - uf_tspc_dffr_1
     - 0.95 ns
     - 0.5, 0.7, 0.85, 0.9, 0.95 ns
     - 1 ns
     - droop of qn at a capture of 0 at sf, 19.27% at 0.95 ns and 20.03% at
       1 ns
   * - uf_tspc_sdffr_1
     - 1.2 ns
     - 1, 1.2 ns
     - 1.25, 1.3, 1.4, 2 ns
     - droop of qn at a capture of 0 at sf, 19.42% at 1.2 ns and 20.19% at
       1.25 ns

Both limits are set by the race of the second and third stages, whose dip on
qn deepens as the clock edge slows, and always by the copy whose D rises
just after the edge (``qn_capture0_moved1_slow``). Every copy stored its
levels in every trial, up to 2 ns. The lowest frequency stayed under 48 kHz
at every slew and corner, against the row's 100 kHz, and no figure moved by
more than 0.98% between the gmins.

The decks were then run once more as committed, with each flop at its own
limit, at the four corners. Both flops passed, with a worst droop of 19.27%
(uf_tspc_dffr_1) and 19.42% (uf_tspc_sdffr_1), both at sf. The finder never
ran that pair of slews together. The other flop's clock moves the time steps
of the shared transient, which moved a lowest frequency by up to 1%.

The Liberty files in lib/ were made before these limits were set. Their
clock tables still reach 2.5 ns until the library is characterised again.

Hand checks
-----------

Two tests compare a bench figure with a hand calculation, each tight enough
to catch a factor of two. The figures below are the ones that both tests
printed when run with ``pytest -s`` on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - test
     - calculation
     - result
   * - ``tests/test_hold_time_check.py``
     - qn of uf_tspc_dffr_1 with 0 stored and the clock stopped low, at sf.
       C on qn (7.22 fF from the extracted wiring, the gate oxide of XP7 and
       XN7 and the junctions on qn, with the kit's parameters) times the droop
       from VDD to the output inverter's threshold (2.034 V, from its own DC
       sweep), over the lone 0.42/0.5 um nfet's 1066.6 pA from its own run
     - 13.77 us by hand against 18.49 us in the bench, ratio 1.34, held
       between 0.8 and 1.6
   * - ``tests/test_sharing_check.py``
     - qn of uf_tspc_sdffr_1 floating low while SI falls in the low phase, at
       tt. The step is the wiring capacitance from the nets that move (x,
       mux_b and mux, 0.81 fF) over the total on qn (8.41 fF), times VDD
     - 9.61% by hand against 8.20% in the bench, ratio 0.85, held between
       0.7 and 1.3

The hold time reads a third over the hand figure, because XN5's off current
falls with its drain voltage (1.07 nA at 3.6 V and 0.57 nA at 1.8 V). The
hand calculation is made on qn because it drives a static stage. y and x are
left to the stopped-clock transient.

The divider check is made on a coupling step, not on the qn dip, because the
dip is mostly the race. A divider through XN3's gate capacitance onto x was
tried first and gave 2 to 4 times the bench's figure, because x is also
moved by XP2 as the clock rises and by XN3's channel.
