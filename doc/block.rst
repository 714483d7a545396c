PRBS17 block
============

The block is the 17-bit Galois PRBS generator of the pipelined-adder thesis,
section 4.3.3, with the polynomial P(x) = 1 + x^14 + x^17. It is the
library's test vehicle: ``block/prbs17.v`` instantiates every row cell, and
the block is placed and routed by OpenROAD flow scripts on the project's own
platform, so that ``signoff run`` can check the cells in a real layout.

``block/prbs17.v`` is a structural netlist that ``block/lfsr.py`` writes. Its
17 flops are uf_tspc_sdffr_1 cells, which form a scan chain and share an
asynchronous active-low reset. Bit 0 is stored inverted (an inverter on its D
and on its Q), so reset gives the state 0x00001 and not the all-zero state in
which the register locks. A uf_xor2_1 forms the feedback into bit 14, a
uf_buf_4 drives the clock tree, and uf_tie_1 is placed although no input
needs a constant yet.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - port
     - direction
     - function
   * - CLK
     - input
     - clock, rising edge
   * - RESET_B
     - input
     - asynchronous reset to 0x00001, active low
   * - SE
     - input
     - scan enable, which makes every bit load its scan input
   * - SI
     - input
     - scan data into bit 0
   * - OUT
     - output
     - bit 16, driven by uf_inv_1 and uf_inv_4
   * - SO
     - output
     - scan data out of bit 16, driven by uf_buf_1

uf_tspc_sdffr_1 has no LEF, GDS or Liberty yet, so ``block/prbs17.v`` can't
go through the flow today. The platform and the flow were brought up on a
stand-in netlist, described under `Results`_.

Platform
--------

The platform lives in ``block/platform/utfold``. It holds only the project's
own files. ``block/flow.sh`` assembles the complete platform in
``build/block/platform/utfold`` on every run, and points the flow at it with
``PLATFORM_DIR``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - file
     - contents
   * - ``config.mk``
     - cells, corners, fill, tie and clock-tree cells, site, layers and the
       names of the scripts below
   * - ``make_tracks.tcl``
     - routing tracks
   * - ``pdn.tcl``
     - power grid
   * - ``tapcell.tcl``
     - tap columns, run by the flow in place of OpenROAD's ``tapcell``
   * - ``fastroute.tcl``
     - global routing layers
   * - ``report.tcl``
     - area, cell count, setup slack, highest clock frequency and power at
       one corner

These files are copied in at run time and never committed:

* the technology LEF of the PDK,
  ``sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef``
* ``setRC.tcl``, ``rcx_patterns.rules`` and the KLayout files
  ``sky130hd.lyt`` and ``sky130hd.lyp`` (renamed ``utfold.lyt`` and
  ``utfold.lyp``) from the flow's sky130hd platform, for the layer RC values,
  the extraction rules and the GDS layer map
* one merged LEF of ``lef/utfold_hv.lef`` and every ``lef/uf_*.lef``, so that
  a new cell joins the platform as soon as its LEF is committed
* ``lib/utfold_tt.lib`` and ``lib/utfold_ss.lib``
* ``build/gds/CELL.gds`` of every cell with a LEF, which ``make`` writes

The flow times the block at both corners (``CORNERS = ss tt``). It fills
gaps with uf_fill_8, uf_fill_4, uf_fill_2 and uf_fill_1, builds the clock
tree from uf_buf_4, and takes uf_tie_1 for constants and uf_buf_1 as the
smallest buffer.

Tracks
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - layer
     - direction
     - pitch
     - offset
   * - li1
     - vertical
     - 0.48 um
     - 0.24 um
   * - met1
     - horizontal
     - 0.37 um
     - 0.185 um
   * - met2
     - vertical
     - 0.48 um
     - 0.24 um
   * - met3
     - horizontal
     - 0.74 um
     - 0.185 um
   * - met4
     - vertical
     - 0.96 um
     - 0.24 um
   * - met5
     - horizontal
     - 3.33 um
     - 1.665 um

Offsets are measured from the die origin. The floorplan snaps the core to
whole rows (4.07 um, 11 met1 pitches) and whole sites (0.48 um), so every
row sees the template's met1 tracks and li1 stripes. The upper layers run on
multiples of the same pitches. Signals are routed on met1 to met4, so the
router reaches the li1 pins through mcon only.

Power grid
~~~~~~~~~~

VPWR and VGND follow the row rails on met1, 0.48 um wide. Straps of 1.6 um
on met4 connect the rails. The straps of each net stand 13.92 um apart, and
those of the two nets alternate, so a strap crosses the rows every 6.96 um
from 2.4 um inside the core. The block's supply pins are on the met4 straps.
Every cell's VPB pin is connected to VPWR and its VNB pin to VGND, and the
taps tie the wells to them in the layout.

Taps
~~~~

The cells are tapless. ``tapcell.tcl`` places uf_tap_1 (0.96 um wide) in
columns 58 sites (27.84 um) apart, which line up in every row, the first and
last rows included. Between two taps 26.88 um stays clear, so the widest row
cell (26.40 um) fits, and no point of a row is more than 13.44 um from a
tap.

The script centres the fewest columns that reach both ends of the rows.
Rows up to 58 sites wide get one column. A floorplan of 58n + 1 sites can't
be tapped this way, because n columns leave 13.92 um at one end and n + 1
columns need one site more, so the script stops and names the nearest widths
that work. It also stops with a message when the tap cell is not loaded or
no row uses the site utfold_hv. The taps are placed LOCKED in the row's own
orientation and named ``TAP_<row>_<column>``.

OpenROAD's ``tapcell -distance 14`` is not used. It places a checkerboard
with taps 13.44 um apart in the first and last rows, which leaves 12.48 um
clear there, too little for any flop.

``tests/test_taps.py`` runs the script in OpenROAD on floorplans of the
utfold_hv site from three to ten rows, 10 to 141.12 um wide. It checks that
every row has its taps in the same columns 27.84 um apart, in the row's
orientation, and that no point of any row is more than 13.44 um from a tap.
It also runs the refused cases above.

Running the flow
----------------

Build the cells first, because the flow needs their GDS, and then run the
flow from the project root::

    make
    block/flow.sh

``block/flow.sh`` takes the netlist as an optional argument (by default
``block/prbs17.v``). The netlist must be structural, with the top module
prbs17 and the ports above. Synthesis only copies it
(``SYNTH_NETLIST_FILES``), and ``block/constraint.sdc`` constrains it. To run
the block on Liberty files from another folder, such as the ones that
``make lib`` writes into ``build/lib``, set ``LIBERTY_DIR``::

    LIBERTY_DIR=build/lib block/flow.sh

The script empties ``build/block``, assembles the platform, runs the flow to
the final GDS with ``NUM_CORES`` set to ``nproc`` and the seed ``OR_SEED``
fixed at 1, and leaves these files:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - file
     - contents
   * - ``build/block/6_final.odb``
     - the routed database, which ``signoff run`` reads
   * - ``build/block/6_final.gds``
     - the merged GDS, which ``signoff run`` reads
   * - ``build/block/6_final.v``, ``.def``, ``.sdc``, ``.spef``
     - netlist, DEF, constraints and extracted parasitics
   * - ``build/block/report_tt.txt``, ``report_ss.txt``
     - the figures of ``report.tcl`` at each corner
   * - ``build/block/flow.log``
     - the flow's log (each stage's own log is under ``build/block/flow``)

The flow keeps the netlist's cells as written. Timing-driven global
placement is off, because it starts by removing buffers, and ports are not
buffered. The resizer can still add buffers where a net breaks a slew or
capacitance limit, and CTS can clone an inverter in the clock's path.

The script also exports ``OMP_WAIT_POLICY=PASSIVE``. On a loaded machine the
OpenMP threads of global placement otherwise spin while they wait, and
placing the 15 cells of the stand-in took 43 s instead of 0.3 s.

Timing and power
~~~~~~~~~~~~~~~~

``report.tcl`` loads the routed block with the extracted parasitics and one
corner's Liberty. It reports the worst setup slack and the power at the
period of ``block/constraint.sdc`` (10 ns, 0.1 ns uncertainty, port delays of
2 ns). The highest clock frequency comes from the shortest period at which
setup still holds, found by bisection to 1 ps with the port delays unchanged.
Power is computed by OpenSTA with an activity of 0.1 on every input. The
parasitics are the flow's nominal extraction at both corners.

Sign-off
--------

The routed check of ``signoff run`` reads the block through the
``[routed]`` table of the configuration::

    [routed]
    odb = "build/block/6_final.odb"
    gds = "build/block/6_final.gds"

It checks that the block uses every row cell of ``[library]`` as now drawn,
and runs Magic's and KLayout's DRC and an LVS of the flattened GDS against
the database's netlist over the cells' schematics. The flow's GDS carries
the block's pins on the pin datatype only (for example 69/16). The routed
check draws the DEF's pin shapes onto the metal itself, so the GDS is used
as the flow writes it. The block's timing, antennas and density are not
judged there.

Results
-------

The stand-in netlist has 15 cells and no flop: uf_tie_1, five uf_xor2_1,
two uf_inv_1, two uf_inv_2, one uf_inv_4, two uf_buf_1 and two uf_buf_4,
wired between the block's ports. CLK drives a uf_buf_4 whose output enters a
uf_xor2_1, so the stand-in's worst path runs from the falling edge of CLK to
SO. Its figures test the flow, not the block.

The stand-in was run on 2026-12-20 on two cores (``taskset -c 0,1``, so
``nproc`` gave 2) with ``block/flow.sh build/standin/prbs17.v``. The Liberty
files of that run were copies of ``lib/utfold_tt.lib`` and
``lib/utfold_ss.lib`` in which the power template's ``variable_1`` reads
``input_transition_time`` in place of ``input_net_transition``, passed with
``LIBERTY_DIR``. With the committed files, OpenROAD crashes in ``report_power``
at the end of the floorplan stage (OpenSTA says "unsupported table axes" for
the power tables), and CTS stops on the same error.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - figure
     - value
     - run
   * - die
     - 26.86 x 26.86 um
     - stand-in, 2 cores
   * - core
     - 22.08 x 20.35 um (5 rows)
     - stand-in, 2 cores
   * - cell area, taps included
     - 229 um2, 51% of the core
     - stand-in, 2 cores
   * - instances
     - 15 logic, 5 uf_tap_1, 27 fill (3, 9, 7 and 8 of uf_fill_1, _2, _4
       and _8)
     - stand-in, 2 cores
   * - tap columns
     - one, 10.56 um from the row start
     - stand-in, 2 cores
   * - detailed routing
     - 0 violations
     - stand-in, 2 cores
   * - highest clock frequency, tt
     - 159.5 MHz (6.269 ns)
     - stand-in, ``report_tt.txt``
   * - highest clock frequency, ss
     - 140.6 MHz (7.115 ns)
     - stand-in, ``report_ss.txt``
   * - power at 10 ns, tt
     - 176.3 uW
     - stand-in, ``report_tt.txt``
   * - power at 10 ns, ss
     - 143.1 uW
     - stand-in, ``report_ss.txt``
   * - flow to the final GDS
     - 59 s (budget 5 minutes)
     - stand-in, 2 cores
   * - ``signoff run --only routed``
     - PASS, 15 of 15 items: every row cell used as drawn, LVS 64 devices
       match, no Magic or KLayout DRC violation
     - stand-in, on the 2-core run's database and GDS

The same netlist run on eight cores gave the same database at every stage
(the flow's log prints a hash of each), in 36 s.
