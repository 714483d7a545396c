Sign-off
========

The library is signed off by the machine's ``signoff`` command, configured
by ``signoff/utfold.toml`` (kind cells, kit sky130). That file includes the
locked ``signoff/utfold.limits.toml``, a copy of the specification's corners
and limits that ``signoff lock`` compares with the original. It names the
fourteen cells (uf_inv_1, uf_inv_2, uf_inv_4, uf_buf_1, uf_buf_4, uf_xor2_1,
uf_tie_1, uf_tspc_dffr_1, uf_tspc_sdffr_1, uf_tap_1 and uf_fill_1, _2, _4 and
_8) with their views, and uf_tap_1 as the tap of the tapless cells. Its two
``[[corner]]`` entries add ``lib/utfold_tt.lib`` and ``lib/utfold_ss.lib``.
Its ``[[rebuilt]]`` entries name the committed LEF, Verilog, Liberty and
``block/prbs17.v``, which must equal a fresh build, and ``[routed]`` names the
PRBS block that ``make block`` places and routes. It also holds the clock
bench, the project's recorded clock-pin rows and the four entries of the
planted clock-cost fault (see :doc:`clock`), and the hold, sharing, leakage
and leaky benches of the TSPC flops with the project's ``_gmin`` rows and the
two entries of the planted gmin fault (see :doc:`margins`). Run it from the project root
after ``make lib block``, which builds, extracts and characterises the cells
and routes the block into ``build/``::

    signoff run signoff/utfold.toml

``make signoff`` does both. Only a run that ends SIGNOFF PASS is signed off.
While parts of the plan are open the run ends SIGNOFF OPEN, and each open item
stands in ``signoff/pending`` with its reason. CI prints that list after every
run.

What the run covers
-------------------

The results are those of the ``signoff run`` of 2026-12-24 on a build of
commit 334d47c, on six cores (``taskset -c 2-7``), which ended SIGNOFF OPEN.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - check
     - what it judges here
     - result
   * - lock
     - the locked limits file against the shared copy
     - passes
   * - drc
     - every cell, placed between taps, in the KLayout deck and Magic's full
       rules
     - 14 of 14 cells pass
   * - abutment
     - every pair of row cells in every flip, and each cell above and below
       itself and others
     - passes; the 14 row cells give N(2N + 1) = 406 junctions, under CI's
       limit of 500, so CI lays all of them
   * - lvs
     - each layout against its schematic in ``cells/``, and its port order
       against the LEF
     - 28 of 28 items pass
   * - pex
     - the extracted netlist that the model checks simulate
     - 14 of 14 cells pass
   * - lef
     - size and pins of each LEF in ``lef/``, and that every piece of metal
       lies under a pin or an obstruction
     - 42 of 42 items pass
   * - original
     - no cell equals a kit cell
     - 9 of 9 cells pass; cells without devices are not compared
   * - logic
     - the extracted cells against the Verilog models and the Liberty
       functions at tt and ss, and a stated bench for each cell with no logic
     - 46 of 46 items pass; the tap and fill cells pass through the
       ``no_logic`` bench
   * - liberty
     - OpenSTA and Yosys read both Liberty files, whose pins, area,
       conditions and arcs agree with the other views, and each specify delay
       lies within its tables' range
     - 106 of 106 items pass
   * - arcs
     - delays, slews, constraints, pin capacitance, leakage and energy of the
       Liberty files against fresh ngspice runs on the extracted netlists
     - open, 271 of 276 items pass; the five others are listed below
   * - rebuilt
     - ``lef/``, ``verilog/``, ``lib/`` and ``block/prbs17.v`` against a
       fresh build
     - 32 of 32 files pass
   * - routed
     - the PRBS block uses every row cell as drawn, and its GDS passes DRC and
       LVS
     - 17 of 17 items pass
   * - spec
     - the locked rows of the specification and the project's own rows
     - open, 46 of 116 rows pass (see below)
   * - faults
     - each planted fault fails the row that it names
     - open, 4 of 6; the clock-cost fault is caught on uf_tspc_sdffr_1 and is
       a listed miss on uf_tspc_dffr_1 (see :doc:`clock`), and both entries
       of the gmin fault are caught (see :doc:`margins`)

The liberty and arcs checks judge the nine cells that have an output, at tt
and ss. :doc:`characterise` describes how the Liberty files are made and what
the characteriser's own tests compare. The five arcs items that fail stand
in ``signoff/pending``:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - item
     - reason
   * - the ss leakage of uf_tspc_dffr_1 and of uf_tspc_sdffr_1 in their
       clock-high states with D and RESET_B high
     - ``tool:``, signoff takes the state from a DC operating point, which a
       TSPC cell does not have in operation, and the characteriser from a
       settled transient
   * - the hold of a falling D of uf_tspc_dffr_1 at tt and ss
     - ``tool:``, signoff judges a hold point by push-out and glitch after
       the edge, and the table also needs Q to keep its level to the end of
       a 5 us phase (finding S1)
   * - the hold of a falling SE of uf_tspc_sdffr_1 at tt
     - listed miss, the table is taken with SE edges of 0.25 ns where
       signoff uses the edge of each grid point (finding U5)

Signoff printed "leakage was not compared in states that the DC operating
point loses: uf_xor2_1, uf_tspc_dffr_1, uf_tspc_sdffr_1", so those leakage
states were not compared by signoff. It also printed that minimum pulse widths
are not simulated, so the flops' pulse widths are held only by the
characteriser's own search.

The KLayout deck of the kit that ``signoff run`` applies has no rule for the
enclosure of diffusion and tap by hvi (diff/tap.22, 0.18 um), so its drc,
abutment and routed checks do not judge that rule.
``tests/test_hvi.py`` holds that rule on every cell between taps, on three
abutted rows and on the routed block, as :doc:`template` describes under
Thick-oxide marker.

The spec rows
-------------

The tap and fill cells have no logic to simulate, so each names the bench
``benches/no_logic.sp`` in its ``[[cell]]`` entry. The bench feeds every such
cell from its own VPWR source, on the extracted netlist, and the project's
rows ``tap_1_rails`` and ``fill_N_rails`` hold the current between the rails
under 1 pA at both corners. A short or a stray device between the rails would
show there. These five rows pass.

The rows of the built cells stand as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - row
     - limit
     - state
   * - ``xor2_1_area``, ``tspc_dffr_1_area``
     - 21.49, 62.52 um2
     - pass at the bounding box that signoff measures
   * - ``inv_1_area``
     - 5.861 um2
     - open, with a reason that starts with ``tool:``
   * - ``tspc_sdffr_1_area``
     - 78.14 um2
     - open, a listed miss (the output inverter of the TSPC core repair)
   * - clock-pin capacitance and energy of both flops at activity 0 and 1
     - 5 fF, 0.2 and 0.4 pJ
     - pass at tt and ss, but for the scan flop's energy at activity 1
       (0.473 pJ at tt), a listed miss
   * - the project's recorded clock-pin rows of both flops
     - recorded figure plus 2%
     - pass
   * - lowest frequency, leakage and stop time of both flops, and the
       leaky lowest frequency and stop time
     - 100 kHz, 200 pA, 5 us
     - pass at tt and ss, and at the worse of sf and fs
   * - droop of both flops, and its leaky version
     - 20%
     - pass, at most 15.8% at tt and ss and 19.4% at the worse of sf and fs
   * - the project's ``_gmin`` rows of every margin figure
     - 10%
     - pass

The stretch rows of area, clock-pin capacitance (2.5 fF) and energy (0.1 pJ)
are missed, and the run prints each miss. The area rows of inv_1 and of the
scan flop are open because the spec check measures the bounding box of every
drawn layer, which includes the rails, the nwell and the hvi band that the
template runs past the row edges (6.8472 um2 for uf_inv_1, 98.1432 um2 for
uf_tspc_sdffr_1). The lvs check of the same run reports the placement outline
(5.8608 and 84.0048 um2), and the scan flop's outline is over its row as
well. In their place ``tests/test_area.py`` holds the LEF
outline of every built cell with an area row to the limit of its row.

Every other row belongs to a cell or a bench that is not built yet, and each
group stands in ``signoff/pending`` with the part that will build it.
