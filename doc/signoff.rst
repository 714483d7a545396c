Sign-off
========

The library is signed off by the machine's ``signoff`` command, configured
by ``signoff/utfold.toml`` (kind cells, kit sky130). That file includes the
locked ``signoff/utfold.limits.toml``, a copy of the specification's corners
and limits that ``signoff lock`` compares with the original. It names the
twelve cells (uf_inv_1, uf_inv_2, uf_inv_4, uf_buf_1, uf_buf_4, uf_xor2_1,
uf_tie_1, uf_tap_1 and uf_fill_1, _2, _4 and _8) with their views, and
uf_tap_1 as the tap of the tapless cells. Its two ``[[corner]]`` entries add
``lib/utfold_tt.lib`` and ``lib/utfold_ss.lib``, and its ``[[rebuilt]]``
entries name the committed LEF, Verilog and Liberty files that must equal a
fresh build. Run it from the project root after ``make lib``, which builds,
extracts and characterises the cells into ``build/``::

    signoff run signoff/utfold.toml

``make signoff`` does both. Only a run that ends SIGNOFF PASS is signed off.
While parts of the plan are open the run ends SIGNOFF OPEN, and each open item
stands in ``signoff/pending`` with its reason. CI prints that list after every
run.

What the run covers
-------------------

The results are those of the CI run of 2026-12-20 at commit 3f1fee5
(``bash .ci/run`` on a fresh clone, two cores), whose ``signoff run`` ended
SIGNOFF OPEN.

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
     - 12 of 12 cells pass
   * - abutment
     - every pair of row cells in every flip, and each cell above and below
       itself and others
     - passes; the 12 row cells give N(2N + 1) = 300 junctions, under CI's
       limit of 500, so CI lays all of them
   * - lvs
     - each layout against its schematic in ``cells/``, and its port order
       against the LEF
     - 24 of 24 items pass
   * - pex
     - the extracted netlist that the model checks simulate
     - 12 of 12 cells pass
   * - lef
     - size and pins of each LEF in ``lef/``, and that every piece of metal
       lies under a pin or an obstruction
     - 36 of 36 items pass
   * - original
     - no cell equals a kit cell
     - 7 of 7 cells pass; cells without devices are not compared
   * - logic
     - the extracted cells against the Verilog models and the Liberty
       functions at tt and ss, and a stated bench for each cell with no logic
     - 38 of 38 items pass; the tap and fill cells pass through the
       ``no_logic`` bench
   * - liberty
     - OpenSTA and Yosys read both Liberty files, whose pins, area,
       conditions and arcs agree with the other views, and each specify delay
       lies within its tables' range
     - 84 of 84 items pass
   * - arcs
     - delays, slews, pin capacitance, leakage and energy of the Liberty
       files against fresh ngspice runs on the extracted netlists
     - 169 of 169 items pass; uf_tie_1 has no arc to simulate, and some
       leakage states of uf_xor2_1 were not compared (see below)
   * - rebuilt
     - ``lef/``, ``verilog/`` and ``lib/`` against a fresh build
     - 27 of 27 files pass
   * - routed
     - a placed and routed block that uses every row cell
     - open, no block is built yet
   * - spec
     - the locked rows of the specification
     - open, 6 of 98 rows pass (see below)

The liberty and arcs checks judge the seven cells that have an output, at tt
and ss. :doc:`characterise` describes how the Liberty files are made and what
the characteriser's own tests compare. In this run signoff printed "leakage
was not compared in states that the DC operating point loses: uf_xor2_1", so
the leakage of uf_xor2_1 in those states was not compared by signoff. No test
of the project compares the XOR's leakage either.

The spec rows
-------------

The tap and fill cells have no logic to simulate, so each names the bench
``benches/no_logic.sp`` in its ``[[cell]]`` entry. The bench feeds every such
cell from its own VPWR source, on the extracted netlist, and the project's
rows ``tap_1_rails`` and ``fill_N_rails`` hold the current between the rails
under 1 pA at both corners. A short or a stray device between the rails would
show there. These five rows pass.

Two rows of the locked specification belong to built cells.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - row
     - limit
     - state
   * - ``xor2_1_area``
     - 21.49 um2
     - passes at 20.39 um2, the bounding box that signoff measures
       (the LEF outline of uf_xor2_1 is 17.58 um2)
   * - ``inv_1_area``
     - 5.861 um2
     - open, with a reason that starts with ``tool:``

The stretch row ``xor2_1_area_goal`` (15.63 um2) is missed, and the run prints
the miss. The XOR section of :doc:`cells` explains why the cell needs four
gate columns where the goal would need three.

``inv_1_area`` is open because the spec check measures the bounding box of
every drawn layer, which includes the rails and the nwell that the template
centres on and extends past the row edges (6.7968 um2). The lvs check of the
same run reports ``uf_inv_1.area_um2`` as 5.8608 um2, the placement outline.
In its place ``tests/test_area.py`` holds the LEF outline of uf_inv_1 and of
uf_xor2_1 to the limits of their rows.

Every other row belongs to a cell or a bench that is not built yet, and each
group stands in ``signoff/pending`` with the part that will build it.
