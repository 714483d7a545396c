PRBS17 block
============

The block is the 17-bit Galois PRBS generator of the pipelined-adder thesis,
section 4.3.3, with the polynomial P(x) = 1 + x^14 + x^17. It is the
library's test vehicle: ``block/prbs17.v`` instantiates every row cell, and
the block is placed and routed by OpenROAD flow scripts on the project's own
platform, so that ``signoff run`` can check the cells in a real layout.

``block/prbs17.v`` is a structural netlist that ``block/lfsr.py`` writes::

    python block/lfsr.py --degree 17 --taps 14 --seed 0x00001 --module prbs17 --out block/prbs17.v

Its 17 flops are uf_tspc_sdffr_1 cells, which form a scan chain and share an
asynchronous active-low reset. Bit 0 is stored inverted (an inverter on its
D, its SI and its Q), so reset gives the state 0x00001 and not the all-zero
state in which the register locks. A uf_xor2_1 forms the feedback into bit
14, and a uf_buf_4 drives the clock. An output register on uf_tspc_dffr_1
takes bit 16 on the same clock and reset, so that the block also places the
reset flop.

.. list-table::
   :header-rows: 1
   :widths: 20 10 35 35

   * - cell
     - count
     - instances
     - use
   * - uf_tspc_sdffr_1
     - 17
     - ``bit0`` to ``bit16``
     - register and scan chain
   * - uf_tspc_dffr_1
     - 1
     - ``out_register``
     - output register of OUT_R
   * - uf_xor2_1
     - 1
     - ``tap14``
     - feedback into bit 14
   * - uf_inv_1
     - 4
     - ``load_inverter0``, ``scan_inverter0``, ``out_stage``,
       ``out_register_stage``
     - D and SI of the inverted bit 0, first stage of OUT and OUT_R
   * - uf_inv_2
     - 1
     - ``state_inverter0``
     - Q of the inverted bit 0
   * - uf_inv_4
     - 2
     - ``out_driver``, ``out_register_driver``
     - drivers of OUT and OUT_R
   * - uf_buf_1
     - 1
     - ``scan_out_buffer``
     - driver of SO
   * - uf_buf_4
     - 1
     - ``clock_buffer``
     - clock
   * - uf_tie_1
     - 1
     - ``tie``
     - none, both outputs open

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
   * - OUT_R
     - output
     - OUT registered by uf_tspc_dffr_1, one cycle late, driven by uf_inv_1
       and uf_inv_4. It is 0 from reset until the first rising clock edge
       after RESET_B rises.

No input needs a constant, so the tie cell drives nothing. It is placed so
that the block holds every row cell of the library, and the flow keeps it as
the Tie cell section below describes.

Testbench
---------

``block/simulate.py`` runs ``block/tb_prbs17.v`` in Icarus Verilog on the
netlist and the cells' Verilog models in ``verilog/``, with their specify
delays, and compares the outputs with the Python model in
``block/model.py``::

    python block/simulate.py block/prbs17.v --degree 17 --taps 14 --seed 1 --module prbs17

Every cell of the netlist, the scan flop included, has its own model in
``verilog/``, and a cell without one stops the run with a message that names
it.
The testbench drives the inputs and samples OUT and SO after the falling
clock edge. It prints a count for each of the checks below and ends with
PASS or FAIL.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - check
     - expected
   * - OUT after reset
     - the first 1,000 outputs of the model, and a period of 131,071
   * - SO in scan mode
     - 68 bits, the reset state followed by the scan pattern shifted in at SI
   * - OUT after scan
     - 68 outputs of the model, started from the state loaded by scan
   * - OUT_R over the same cycles
     - OUT one cycle late, and 0 until the first rising edge after RESET_B
       rises, over the 1,000 cycles after reset and the 68 after scan
   * - OUT_R on reset
     - 0 within 12 ns of RESET_B falling, before the next clock edge, from a
       stored 1

OUT_R is sampled a quarter period after the falling edge, halfway to the
rising edge, because only there does a flop on the falling edge differ from
the output register. ``tests/test_block.py`` runs the testbench on the
committed netlist and also on faulty copies, among them an output register
without reset and one on the falling edge, which must fail.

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
capacitance limit, and CTS adds its own buffers and dummy loads. In the run
under `Results`_, CTS added three uf_buf_4 and one uf_inv_1 as a dummy load,
and the repair after global routing put one uf_buf_4 on SE for a slew
violation.

The script also exports ``OMP_WAIT_POLICY=PASSIVE``. On a loaded machine the
OpenMP threads of global placement otherwise spin while they wait, and
placing the 15 cells of the stand-in took 43 s instead of 0.3 s.

Tie cell
~~~~~~~~

The tie cell drives nothing, so the flow's dead-logic pass in floorplan
would remove it. ``block/config.mk`` therefore runs two scripts around
floorplan:

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - script
     - flow variable
     - action
   * - ``block/keep_tie.tcl``
     - ``PRE_FLOORPLAN_TCL``
     - marks every uf_tie_1 don't-touch, so that it survives the dead-logic
       pass
   * - ``block/release_tie.tcl``
     - ``POST_FLOORPLAN_TCL``
     - clears the mark again after floorplan

The mark is cleared so that the power grid's global connections reach the
tie's supply pins. Before the release was added, the LVS of signoff's routed
check found the tie's supplies unconnected.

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

The figures below come from the run of 2026-12-21, in which
``block/flow.sh`` ran on 6 cores (``taskset -c 2-7``) at commit cf13e2c, with
the committed Liberty files. The area, cell counts and timing are those of
``build/block/report_tt.txt`` and ``report_ss.txt``, and the tap columns and
routing come from ``build/block/flow.log``. The flow's time on 2 cores is
given in :doc:`budget`. The run of 2026-12-24 at commit 334d47c, whose cells
differ only in their hvi band, printed the same area, timing and power.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - figure
     - value
   * - flow to the final GDS
     - 77 s on 6 cores
   * - die
     - 67.32 x 67.32 um (4,532.0 um2)
   * - core
     - 62.88 x 61.05 um (3,838.8 um2), 15 rows of 131 sites
   * - instances, taps and fill included
     - 288
   * - tap columns
     - three, at 2.88, 30.72 and 58.56 um from the row start, 45 uf_tap_1
       in 15 rows
   * - detailed routing
     - 0 violations
   * - antenna check after routing
     - 0 net and 0 pin violations

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - cell
     - count
     - note
   * - uf_tspc_sdffr_1
     - 17
     -
   * - uf_tspc_dffr_1
     - 1
     -
   * - uf_xor2_1
     - 1
     -
   * - uf_inv_1
     - 5
     - 4 from the netlist, 1 dummy load from CTS
   * - uf_inv_2
     - 1
     -
   * - uf_inv_4
     - 2
     -
   * - uf_buf_1
     - 1
     -
   * - uf_buf_4
     - 5
     - 1 from the netlist, 3 from CTS, 1 on SE from the repair after global
       routing
   * - uf_tie_1
     - 1
     -
   * - uf_tap_1
     - 45
     -
   * - uf_fill_1, uf_fill_2, uf_fill_4, uf_fill_8
     - 29, 49, 42, 89
     -

Timing and power are given at the 10 ns period of ``block/constraint.sdc``,
and the power with an activity of 0.1 on every input.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - tt
     - ss
   * - worst setup slack at 10 ns
     - 6.189 ns
     - 5.472 ns
   * - shortest period
     - 3.811 ns
     - 4.528 ns
   * - highest clock frequency
     - 262.4 MHz
     - 220.8 MHz
   * - power at 10 ns
     - 1,053.1 uW
     - 847.5 uW

At both corners the worst path runs from the clock of ``bit16`` through
``out_stage`` and ``out_driver`` to OUT, against the output delay of 2 ns,
and it also sets the shortest period. At tt the flop's clock arrives 0.80 ns
after CLK, through ``clock_buffer`` and two CTS buffers. The recovery of
RESET_B at ``bit15`` is the next path and keeps 1.65 ns (tt) and 2.38 ns (ss)
at the shortest period. In OpenSTA's power groups at tt the flops take
70.6% of the power, the clock tree 22.3% and the other cells 7.2%.

In the ``signoff run signoff/utfold.toml`` of 2026-12-24 on the build of
334d47c, the routed check printed "PASS routed 17 of 17 items passed". The
block uses every row cell as now drawn (14 cells), its LVS matches, and
neither Magic's DRC nor the kit's KLayout deck finds a violation. That deck
has no rule for hvi's enclosure of diffusion and tap, so ``tests/test_hvi.py``
checks the routed GDS for it and found no marker in the same build.

History of the stand-in
~~~~~~~~~~~~~~~~~~~~~~~

The platform and the flow were brought up before uf_tspc_sdffr_1 was built,
on a stand-in netlist of 15 cells and no flop, wired between the block's
ports. Its figures tested the flow, not the block. On 2026-12-20 it ran on
two cores (``taskset -c 0,1``, so ``nproc`` gave 2) with
``block/flow.sh build/standin/prbs17.v`` and took 59 s to the final GDS, on
patched copies of the Liberty files, because OpenSTA refused the power
templates of ``lib/`` until they read ``input_transition_time``.
