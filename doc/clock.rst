Clock costs
===========

A TSPC flop loads its clock on every edge, so utfold lays out each flop with
two clock costs beside area and wiring: the clock-pin capacitance and the
clock energy per cycle. Both are estimated for every candidate column order
and priced in the ordering cost, and both are measured on the extracted cell
by ``benches/clock.sp`` at every corner.

The clock-pin capacitance is the charge that the clock source delivers over a
rising edge and the high phase that follows, divided by VDD. It contains the
gate capacitance of every clocked finger, the clock's poly, li1 and met1 and
their contacts, and the Miller charge that the clocked gates couple from the
nodes they switch. It therefore depends on the data. The clock energy per
cycle is the energy that the supply and the clock source deliver over one
clock period with Q unloaded. It is the sum of two parts:

* the internal energy, which is what the supply and an ideal clock source
  deliver over the period (what Liberty's internal power counts)
* the pin's share, C times VDD squared, which is what a real clock driver
  draws from its own supply to charge and discharge the pin once

The two parts are always given apart, so that you compare like with like. A
figure that leaves the pin out, such as Liberty internal power, must be
compared with the internal part only.

Each figure is given at two data activities.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - activity
     - data pattern
   * - 0
     - D held at 0 and, in a second copy, held at 1. The larger figure is
       reported, and the energy parts are those of the copy with the larger
       total.
   * - 1
     - D toggling every cycle, so Q changes on every rising edge. Figures are
       the mean over the two cycles of the pattern.

Estimates
---------

utfold estimates both costs from per-unit capacitances in
``utfold/capacitance.toml``. They are fitted by ``python -m utfold.structures
fit`` to the netlists that ``signoff extract`` gives for 26 drawn test
structures (42 nets), swung rail to rail in ngspice at tt, 3.3 V and 25 C.
The gate values come from the schematic devices in the same run. A fit whose
worst residual exceeds 15% is refused, and the committed fit has a worst
residual of 11.9%.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - quantity
     - fF per unit
     - unit
   * - n_gate_um
     - 1.606
     - um of nfet_g5v0d10v5 gate width
   * - p_gate_um
     - 1.344
     - um of pfet_g5v0d10v5 gate width
   * - poly_um2
     - 0.394
     - um2 of poly over field
   * - poly_contacts
     - 0.091
     - poly licon with its li1 pad
   * - li1_um
     - 0.165
     - um of 0.17 um li1
   * - mcons
     - 0.034
     - mcon with its met1 pad
   * - met1_um
     - 0.194
     - um of 0.14 um met1
   * - n_contacted_um2, n_uncontacted_um2
     - 2.399, 2.298
     - um2 of N diffusion with and without contacts
   * - p_contacted_um2, p_uncontacted_um2
     - 2.237, 2.073
     - um2 of P diffusion with and without contacts

The clock-pin estimate adds up these quantities on the clock net. For a
candidate order, before routing, the poly contact of each gate column is
assumed on the channel row nearest its fingers, the li1 of each net is the
half perimeter of its terminals, and the pin gets one met1 pitch (0.37 um) of
li1 for its second landing. The tests also estimate the routed layout, from
its drawn shapes, with the li1 under contacts priced by the contact values.

The energy estimate starts from a switch-level pass over the schematic in
``utfold/clock.py``. Each node is 0, 1 or X, every device is a switch, and
the nodes settle in unit-delay steps. A node with no conducting path keeps
its level, and a fight gives X. Every node starts at 0, so a node that no
path ever reaches (an inner stack node between two devices that stay off)
never toggles. The pass runs four warm-up cycles and four
observed cycles, in which the clock falls, D takes its level for the cycle,
and the clock rises. D toggles or is held. Inputs ending in ``_B`` or ``_N``
(RESET_B here) and enables are held at 1, and other inputs at 0. The result is
the number of rises per cycle of every node. A rise that only a race between
steps makes counts as half a rise, because the last stage of a TSPC flop
swings only in part before its precharged input falls. The weight of one half
was set against the extracted uf_tspc_dffr_1, and ``utfold/clock.py`` records
how far no glitch and full glitches were off. A node left at X in the steady
state stops the estimate.

The internal energy estimate is the sum, over the nodes that toggle, of rises
per cycle times the node's estimated capacitance times VDD squared (3.3 V).
The pin's C times VDD squared is added to it.

Ordering and routing
--------------------

The clock terms of the ordering cost are the clock-pin capacitance in fF and
the clock energy per cycle in pJ, taken at the activity with the larger total
(pin included). Their weights in ``utfold/order.py`` are 1,000 per fF and
10,000 per pJ, against 100 per site of width and 1 per um of wire. The clock
net is left out of the wire term, so only the clock terms decide how the
clocked fingers are paired and where the clock's poly and li1 run.

The router routes the clock net first and the other nets by falling span.
Once the clock pin's li1 reaches two usable met1 tracks, those two landings
are kept clear of the cell's own met1, and no other pin may land on those
tracks.

The clock bench
---------------

``benches/clock.sp`` is a plain ngspice deck that ``signoff`` runs at every
corner on the extracted netlist. It instantiates three copies of
uf_tspc_dffr_1 and three of uf_tspc_sdffr_1, each with its own supply and
clock source. SE and SI of the scan flop are held low (tied to VGND), so it
captures D through its mux and the mux output follows D.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - value
   * - clock
     - 50 MHz, 0.1 ns edges, rising at 10 ns and every 20 ns after
   * - start
     - RESET_B low until 5 ns with the clock low, so every copy starts from
       Q = 0, and then four rising edges before the measurement
   * - data
     - held at 0, held at 1, and toggling 5 ns into each low phase
   * - output
     - unloaded
   * - window
     - two periods, 89.9 ns to 129.9 ns
   * - time step
     - at most 10 ps everywhere, because a larger step between the edges lets
       the trapezoidal rule ring in the source currents
   * - threads
     - one

The deck checks Q of each copy at 108 ns and 128 ns. It prints
``uf_tspc_dffr_1_clock_state_errors`` and ``uf_tspc_sdffr_1_clock_state_errors``
and prints the figures of a flop only when its count is 0, so a copy that
stored the wrong level fails every row of that flop as not measured. The
figures of uf_tspc_dffr_1 are listed below, and uf_tspc_sdffr_1 prints the
same set under its own name.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - figure
     - unit
     - meaning
   * - uf_tspc_dffr_1_cap_d0_ff, _cap_d1_ff
     - fF
     - clock-pin capacitance with D held at 0 and at 1
   * - uf_tspc_dffr_1_cap_a0_ff
     - fF
     - the larger of the two
   * - uf_tspc_dffr_1_cap_a1_ff
     - fF
     - clock-pin capacitance with D toggling
   * - uf_tspc_dffr_1_energy_d0_internal_pj, _energy_d1_internal_pj
     - pJ
     - internal energy per cycle with D held at 0 and at 1
   * - uf_tspc_dffr_1_energy_a0_internal_pj, _energy_a0_pin_pj
     - pJ
     - the two parts of the activity-0 energy
   * - uf_tspc_dffr_1_energy_a0_pj
     - pJ
     - clock energy per cycle at activity 0
   * - uf_tspc_dffr_1_energy_a1_internal_pj, _energy_a1_pin_pj
     - pJ
     - the two parts of the activity-1 energy
   * - uf_tspc_dffr_1_energy_a1_pj
     - pJ
     - clock energy per cycle at activity 1

To run the bench on a layout of your own, write a configuration that lists
both flops and uf_tap_1 as cells with their layout and schematic, the corners
of ``signoff/utfold.limits.toml`` and the bench, and run::

    signoff sim CONFIG clock

``tests/test_clock_bench.py`` runs after ``signoff run``. It reads the bench's
figures from the logs that the run keeps in build/signoff/utfold/spec/clock and
compares each kind of figure of each flop with a second source.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - figure
     - compared with
     - tolerance
   * - clock-pin capacitance, D held at 0 and at 1
     - ``measure_extracted`` in ``utfold/clock.py``, a separate deck on the
       same netlist at a 10 ns period
     - 3%, below the 7 to 10% between the two data levels
   * - clock-pin capacitance, activity 0
     - the estimate of ``utfold.clock`` from the routed layout
     - a factor of 1.5
   * - internal energy, D held at 0 and toggling
     - ``measure_extracted``
     - 10%
   * - internal energy, D held at 0 and toggling
     - rises per cycle from the switch-level pass times the node's
       capacitance times VDD squared, with each node's capacitance taken from
       the extracted netlist (its wiring capacitors plus the charge that its
       own devices take in a separate ngspice run)
     - a factor of 1.5
   * - internal energy, D held at 1
     - the switch-level pass, which finds no toggling node
     - under 10% of the data-0 figure
   * - pin's share
     - the capacitance of the clock node, found in the same way, times VDD
       squared
     - a factor of 1.5

Results for uf_tspc_dffr_1
--------------------------

The figures below compare the layout that utfold builds (clean) with the
layout built with both clock weights at zero (patched, see below). Both come
from commit 6a7327a with the working copy of ``cells/uf_tspc_dffr_1.spice``
in which XN3 is 0.42 um, built with ``python -m utfold build uf_tspc_dffr_1
uf_tap_1`` in two copies of the project, and run with ``signoff sim sim.toml
clock`` in each copy on 2026-12-20 at 00:16 UTC (signoff 1.6c). Energies are
per clock cycle.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - clean tt
     - patched tt
     - clean ss
     - patched ss
   * - width (um)
     - 9.12
     - 9.12
     - 9.12
     - 9.12
   * - clock pin, D held at 0 (fF)
     - 3.727
     - 3.986
     - 3.676
     - 3.933
   * - clock pin, D held at 1 (fF)
     - 3.355
     - 3.463
     - 3.303
     - 3.409
   * - clock pin, activity 0 (fF)
     - 3.727
     - 3.986
     - 3.676
     - 3.933
   * - clock pin, activity 1 (fF)
     - 3.597
     - 3.782
     - 3.542
     - 3.724
   * - internal energy, activity 0 (pJ)
     - 0.1009
     - 0.1014
     - 0.0840
     - 0.0845
   * - pin's C times VDD squared, activity 0 (pJ)
     - 0.0406
     - 0.0434
     - 0.0331
     - 0.0354
   * - clock energy, activity 0 (pJ)
     - 0.1415
     - 0.1448
     - 0.1170
     - 0.1199
   * - internal energy, activity 1 (pJ)
     - 0.1400
     - 0.1225
     - 0.1167
     - 0.1026
   * - pin's C times VDD squared, activity 1 (pJ)
     - 0.0392
     - 0.0412
     - 0.0319
     - 0.0335
   * - clock energy, activity 1 (pJ)
     - 0.1791
     - 0.1637
     - 0.1486
     - 0.1361

At activity 0 the larger energy is the one with D held at 0 in every run,
because with D at 1 the precharged node Y never discharges (0.0014 pJ at tt).
The clock-pin capacitance of the clean layout at activity 0 differs by
0.051 fF between tt and ss, and the patched layout adds 0.259 fF at tt and
0.257 fF at ss, so the clock cost lowers the pin by about five times the
spread between corners. At activity 1 the spread is 0.055 fF and the rise
0.185 fF at tt and 0.182 fF at ss.

Note that the clean layout draws more energy at activity 1 than the patched
one (0.1791 against 0.1637 pJ at tt). At the present weights a femtofarad of
pin capacitance costs about nine times as much as the energy it adds per
cycle, so the ordering gives up internal energy at activity 1 for a smaller
pin. The estimate shows the same trade.

Results for uf_tspc_sdffr_1
---------------------------

The scan flop was measured in the same way, with SE and SI held low. The
clean and patched layouts come from commit 90dfba3 with the uncommitted
working copy of 2026-12-20 at 01:14 UTC (changes to ``utfold/netlist.py``,
``utfold/characterise.py`` and ``cells/library.toml`` among others) and the
bench above. Each was built with ``python -m utfold build uf_tspc_dffr_1
uf_tspc_sdffr_1 uf_tap_1 --cells-dir scratch_cells --out build`` in its own
copy of the project, with the scan flop's library entry added to the copy's
``library.toml``, and run with ``signoff sim sim.toml clock`` in each copy on
2026-12-20 at 01:15 UTC (signoff 1.6c). The same runs gave every
uf_tspc_dffr_1 figure of the previous section to the digits shown there.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - clean tt
     - patched tt
     - clean ss
     - patched ss
   * - width (um)
     - 17.76
     - 17.76
     - 17.76
     - 17.76
   * - clock pin, D held at 0 (fF)
     - 3.459
     - 3.459
     - 3.409
     - 3.409
   * - clock pin, D held at 1 (fF)
     - 3.208
     - 3.208
     - 3.159
     - 3.159
   * - clock pin, activity 0 (fF)
     - 3.459
     - 3.459
     - 3.409
     - 3.409
   * - clock pin, activity 1 (fF)
     - 3.364
     - 3.364
     - 3.310
     - 3.310
   * - internal energy, activity 0 (pJ)
     - 0.1044
     - 0.1044
     - 0.0867
     - 0.0867
   * - pin's C times VDD squared, activity 0 (pJ)
     - 0.0377
     - 0.0377
     - 0.0307
     - 0.0307
   * - clock energy, activity 0 (pJ)
     - 0.1421
     - 0.1421
     - 0.1174
     - 0.1174
   * - internal energy, activity 1 (pJ)
     - 0.2408
     - 0.2408
     - 0.1999
     - 0.1999
   * - pin's C times VDD squared, activity 1 (pJ)
     - 0.0366
     - 0.0366
     - 0.0298
     - 0.0298
   * - clock energy, activity 1 (pJ)
     - 0.2775
     - 0.2775
     - 0.2297
     - 0.2297

The patched build writes the same GDS as the clean one, byte for byte, so
the two columns differ only in the last digit that the bench prints. The
clock-pin capacitance of the clean layout differs by 0.050 fF between tt and
ss at activity 0 and by 0.054 fF at activity 1, and the patched layout adds
nothing. The scan flop is therefore a listed miss of the planted fault.

The cause is in the ordering, not in the bench. Without the clock terms, the
cheapest of the 766 candidate orders is already the one with the smallest
clock-pin estimate (3.51 fF). The next order, 2.9 cost units behind, would
estimate 3.83 fF, but nothing moves the search onto it when the clock weights
are zero. These figures come from ``candidates`` in ``utfold/order.py`` run on
the clean copy at both sets of weights (2026-12-20, 01:18 UTC).

As for uf_tspc_dffr_1, with D held at 1 the precharged node Y never
discharges, so the activity-0 energy is the one with D held at 0. The mux
switches only when D changes, which puts the activity-1 internal energy at
0.2408 pJ against 0.1400 pJ for uf_tspc_dffr_1 at tt.

Planted fault
-------------

``tests/faults/drop_clock_cost.patch`` is a deliberate test bug. Applied with
``patch -p1`` to a copy of the project, it sets both clock weights of
``utfold/order.py`` to zero and leaves everything else as it is. The layout
must then be rebuilt, and the clock-pin rows at the recorded figure plus 2%
must fail. With rows of 3.801 fF (activity 0) and 3.669 fF (activity 1), a
``signoff run CONFIG --only spec,faults`` on a scratch configuration with
these two rows and one fault entry for each caught the fault on both rows at
both corners (2026-12-20, 00:19 UTC).

The fault is not caught on uf_tspc_sdffr_1. With rows of 3.528 fF
(activity 0) and 3.432 fF (activity 1), the recorded clean figures at tt
plus 2%, ``signoff run fault.toml --only spec,faults`` on a scratch
configuration with these two rows and one fault entry for each passed both
rows and failed both fault entries, because no item went from pass to fail
(2026-12-20, 01:17 UTC). The clock cost must be improved until the patched
scan flop rises by more than the spread between corners.

After the TSPC core repair
--------------------------

The TSPC core repair made the output inverter of both flops four times as
large (:doc:`cells`, The stage-3 race and the clock slew limit), so both
flops were ordered and routed afresh, and the tables above describe the
cells as first drawn. The clock-pin rows were recorded again from the
clock bench on the resized cells at tt, plus 2%.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure at tt
     - clock-aware
     - both weights at zero
     - row
   * - uf_tspc_dffr_1 clock pin, activity 0 (fF)
     - 4.004
     - 4.005
     - 4.084
   * - uf_tspc_dffr_1 clock pin, activity 1 (fF)
     - 3.814
     - 3.812
     - 3.890
   * - uf_tspc_sdffr_1 clock pin, activity 0 (fF)
     - 3.507
     - 3.783
     - 3.577
   * - uf_tspc_sdffr_1 clock pin, activity 1 (fF)
     - 3.409
     - 3.639
     - 3.477

The figures with both weights at zero come from the faults check of a
``signoff run --only faults`` on the resized cells on 2026-12-20. The
planted fault is now caught on the scan flop and missed on uf_tspc_dffr_1,
whose clock-blind layout measures within 0.002 fF of the clock-aware one.
The miss stands in signoff/pending as ``utfold:faults:drop_clock_cost_dffr_*``,
and the clock-routing part is to make the figure rise again.
