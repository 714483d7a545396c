Characterisation
================

The Liberty files ``lib/utfold_tt.lib`` and ``lib/utfold_ss.lib`` are written
by utfold's characteriser. It simulates the extracted netlist of each cell in
ngspice with the kit's combined device models and measures delay, output
transition and internal energy over a grid of input slews and output loads,
the capacitance of every input, and the leakage in every input state. The
Verilog models in ``verilog/`` then take their specify delays from the tt
file. The characteriser handles logic and tie cells without a clock. It
refuses sequential cells until the TSPC flop part adds their constraint
tables.

You normally run it through the Makefile::

    make lib

This builds the cells, extracts the seven cells that have an output with
``signoff extract``, and writes ``build/lib/utfold_tt.lib`` and
``build/lib/utfold_ss.lib``. ``make views`` copies them over the committed
files in ``lib/``. While you work on a cell, you can call the command
directly for a few cells or one corner::

    python -m utfold characterise uf_inv_1 uf_xor2_1 --corner tt

Inputs
------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - input
     - file
     - used for
   * - extracted netlist
     - ``build/extracted/NAME.spice``, written by
       ``signoff extract signoff/utfold.toml NAME``
     - the circuit that is simulated; its ports must be the pins of
       ``library.toml`` plus VGND, VNB, VPB and VPWR
   * - cell entry
     - ``cells/library.toml``
     - the kind, the pins and the function of each output, from which the
       arcs, their senses and their ``when`` conditions follow
   * - LEF
     - ``lef/NAME.lef`` (``make lib`` reads ``build/lef``)
     - the area, from the ``SIZE`` line
   * - corners
     - the ``[[corner]]`` entries of ``signoff/utfold.limits.toml``
     - model section, VDD and temperature
   * - device models
     - ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
     - the section that the corner's process names

The netlist must be the one from ``signoff extract``, because signoff's arcs
check simulates that same netlist again and compares it with the Liberty.
A cell whose netlist is missing stops the run with a message that names the
file and the ``signoff extract`` command that writes it.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - model section
     - VDD
     - temperature
     - operating conditions
   * - tt
     - tt
     - 3.3 V
     - 25 C
     - ``tt_3p30v_25c``
   * - ss
     - ss
     - 3.0 V
     - 100 C
     - ``ss_3p00v_100c``

Grid and thresholds
-------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - item
     - value
   * - input slews, 20% to 80%
     - 0.02, 0.07, 0.25, 0.8 and 2.5 ns
   * - output loads
     - 1.5, 5, 15, 50 and 150 fF
   * - delay threshold
     - 50% of VDD on input and output
   * - transition thresholds
     - 20% and 80% of VDD
   * - input waveform
     - a straight ramp, so the full swing takes the slew divided by 0.6
   * - time step
     - 1 ps
   * - slew of the capacitance and stand-in runs
     - the middle slew of the grid (0.25 ns)
   * - ``max_capacitance``, ``default_max_transition``
     - the largest load and the largest slew of the grid

Each arc run holds the input low, ramps it up 0.2 ns into the run and down
again one window later. The window is the ramp plus 3 ns plus 0.1 ns for each
fF of load. The output must be within 1% of its rail at the end of each
window, or the run fails and names the arc, the edge, the slew and the load.

The files give time in ns, capacitance in pF, internal energy in pJ and
leakage power in nW.

What is measured
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Liberty entry
     - definition
   * - ``cell_rise``, ``cell_fall``
     - from 50% of the input to 50% of the output, at every slew and load
   * - ``rise_transition``, ``fall_transition``
     - from 20% to 80% of the output swing
   * - ``rise_power``, ``fall_power``
     - internal energy of each output edge, drawn from VPWR and VPB over the
       edge's window, less leakage and, on a rising output, less the part of
       the load's C times VDD squared that they give
   * - ``rise_capacitance``, ``fall_capacitance``
     - charge over swing, the charge that the input's source gives on a
       rising or a falling ramp divided by VDD, the largest over the side
       states; ``capacitance`` is the greater of the two
   * - ``leakage_power``
     - the power of every source, inputs included, at a DC operating point
       with gmin 1e-15, one group for each input state with its ``when``;
       ``cell_leakage_power`` is the mean of the states
   * - ``timing_sense``, ``when``
     - from the function; an arc is made for each side state in which the
       input moves the output, and a ``when`` is written where more than one
       side state does so (the four arcs of uf_xor2_1)
   * - ``area``
     - width times height from the LEF's ``SIZE``
   * - ``function``
     - from ``library.toml``, with each binary operation in parentheses

The leakage taken off the energy is the supply current at the end of the
window times the window's length. A rising output's load charge is counted as
the supplies' only where the input's source did not give it, which matters
for an input that drives the output through a pass device.

Leakage runs set gmin to 1e-15, because ngspice's default gmin across a
junction passes more current than an off thick-oxide device leaks (finding R3
of :doc:`design_review`). The option is set in the static deck, which also
measures the pin capacitance, and the arc decks keep the default. A leakage that
comes out no more than 1 fW below zero is the solver's rounding and is
written as 0, and anything lower fails the run. uf_tie_1 has no input, so its
entry holds only its leakage and the constant functions of HI and LO.

How ngspice is run
------------------

Each ngspice process loads the device models once and then steps through a
batch of points in a ``.control`` loop. Between points it changes the ramp
with ``alterparam`` and the load with ``alter``, and calls ``reset`` before
the next transient. An arc run covers all 25 slew and load points of one
table. A static run covers the pin capacitance of every input in every side
state, and then the leakage in every input state. The time therefore goes to
simulation rather than to loading models.

Work is queued by table, not by cell, so the largest cell does not set the
wall time. The queue holds one arc job for each input, output and side state
at each corner, one static job for each cell at each corner, and one
stand-in job at each corner. The seven cells make 34 jobs, 17 at each corner.
A pool of workers, as many as the processors that ``nproc`` reports unless
``--jobs`` sets the number, takes jobs from the queue. Each worker runs one
ngspice process at a time, and every deck sets ``num_threads=1``.

Each worker has its own run folder, ``build/characterise/workerN``, which is
emptied at the start of a run. The worker writes an empty ``.spiceinit`` there
first, so that a start-up file of your own can't change a run. Every table
leaves its deck and its ngspice log in that folder under the job's name (for
example ``tt_arc_uf_xor2_1_A_Y_B0.sp`` and ``.log``), and that is where to look
when a table fails. The command prints a line as each table finishes, with its
time and its worker.

Pass inputs and the XOR
-----------------------

Where an input drives an output through pass devices, a plain pin
capacitance leaves the output's load off the cell that drives the input, and
timing is optimistic (finding m2 of :doc:`design_review`). The characteriser
counts an input as a pass input when it reaches a transistor's source or
drain in the extracted netlist. For a cell with pass inputs, the runs that
measure pin capacitance put a stand-in for a flop's D pin on every output.
The stand-in is the gates of a 0.42/0.5 um nfet_g5v0d10v5 and pfet_g5v0d10v5
wired as an inverter, on a supply of its own so that its current stays out of
the cell's leakage. The stand-in job measures its capacitance at each corner
by charge over swing, and the Liberty file states it at the top and in the
cell (1.455 fF at tt and 1.419 fF at ss in the committed files). The arc
tables keep the grid's load capacitor alone.

uf_xor2_1 is the only cell with pass inputs, A and B. In the topology chosen
(the XOR section of :doc:`cells`), A and B drive only the inner xnor node
through pass devices, and an inverter drives Y. The stand-in stays in the
pending list as ``plan:xor-d-pin`` until the D pin of uf_tspc_dffr_1 replaces
it in the TSPC flop part.

Identical runs
--------------

Two runs with the same cells, corners and grid write byte-identical Liberty
files, whatever the number of workers (finding m3 of :doc:`design_review`).
The jobs are planned in a fixed order, and each result is filed under its
job's place in that order rather than in the order in which the workers
finish. Each table comes from its own ngspice process, which loads the models
afresh, so nothing carries over from one table to the next. Numbers are
written to six significant digits. The first line of
each file records the command with the cells, corners, slews and loads that
you gave. It leaves out ``--jobs`` and the folders, which do not change the
results. Make the committed files with ``make lib``, so that this line stays
the same from run to run.

Failures
--------

Any failure stops the whole run. The command prints one line that starts
``utfold: error:`` and exits with status 1. Once an ngspice run fails, the
workers take no further jobs, the error of the earliest failed job in the
planned order is printed, and no Liberty file is written. The checks on the
results (settling, charge and leakage, the last two rows below) are made
corner by corner as the files are written, so a file of an earlier corner may
already be in ``--out`` when one of them fails at a later corner.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - cause
     - the message names
   * - ngspice not on the PATH, ``PDK_ROOT`` not set, no model file
     - the missing tool, variable or file
   * - no extracted netlist, or ports that differ from ``library.toml``
     - the netlist, and the command or the two port lists
   * - ngspice ends with a non-zero status
     - the log and the status
   * - no log, an ngspice line starting with ``Error``, a result line that
       can't be read, a value that is not a number or not finite, a missing
       value, point or end line, a line that appears twice
     - the log and the line number
   * - an output not within 1% of its rail at the end of a window
     - the arc, the edge, the slew and the load
   * - an input that takes no charge, a leakage below -1 fW
     - the table and the state

Options
-------

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - option
     - default
     - meaning
   * - ``CELL ...``
     - every logic and tie cell whose GDS is in ``build/gds``
     - the cells to characterise; the command prints each cell that it leaves
       out, with the reason
   * - ``--corner NAME``
     - every corner of the limits file
     - a corner to run; repeat it for more than one
   * - ``--slews NS ...``
     - the grid above
     - input slews from 20% to 80%, in ns
   * - ``--loads PF ...``
     - the grid above
     - output loads, in pF
   * - ``--jobs N``
     - ``nproc``
     - the number of workers
   * - ``--out``
     - ``build/lib``
     - folder of the Liberty files
   * - ``--run-dir``
     - ``build/characterise``
     - folder of the workers' run folders
   * - ``--cells-dir``
     - ``cells``
     - folder of ``library.toml``
   * - ``--extracted``
     - ``build/extracted``
     - folder of the extracted netlists
   * - ``--lef-dir``
     - ``lef``
     - folder of the LEF views that give the area
   * - ``--gds-dir``
     - ``build/gds``
     - where the default cell list looks for built cells
   * - ``--limits``
     - ``signoff/utfold.limits.toml``
     - the file whose ``[[corner]]`` entries give the corners

Slews and loads are sorted, and repeated or non-positive values are refused.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - file
     - contents
   * - ``build/lib/utfold_CORNER.lib``
     - the library of one corner, with the definitions of its figures as
       comments at the top
   * - ``build/characterise/workerN/JOB.sp``, ``JOB.log``
     - the deck and the ngspice output of each table

Verilog models
--------------

``python -m utfold.verilog`` writes each cell's Verilog model with a specify
block whose delays come from a Liberty file::

    python -m utfold.verilog --liberty lib/utfold_tt.lib --out build/verilog

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - option
     - default
     - meaning
   * - ``CELL ...``
     - every cell with a timing arc in the Liberty file
     - the cells to write; naming a cell without one is an error
   * - ``--liberty``
     - ``lib/utfold_tt.lib``
     - the Liberty file that gives the delays
   * - ``--out``
     - ``build/verilog``
     - folder of the models
   * - ``--cells-dir``
     - ``cells``
     - folder of ``library.toml``, which gives the ports and functions

For each input and output, the delay is the centre entry of the
``cell_rise`` and ``cell_fall`` tables, which on the library grid is a slew
of 0.25 ns and a load of 15 fF. Where one input and output have several
timing groups (the side states of uf_xor2_1), the slowest rise and the
slowest fall are taken, each on its own. The delays are written in ns with
three decimals under a timescale of 1 ns / 1 ps, so the committed model of
uf_inv_1 holds ``(A => Y) = (0.223, 0.243);``. A Liberty file that is
missing, can't be read, or has a time unit other than ps, ns or us stops the
command with a message that names the file.

Cells without a timing arc (uf_tie_1, the tap and the fill cells) keep the
model that ``python -m utfold build`` writes. ``make cells`` runs the command
on the committed tt Liberty after every build, so after the Liberty changes
you must run ``make views`` a second time to bring the models in line.

Tests
-----

``tests/test_characterise_runs.py`` checks the characteriser against other
measurements. It characterises uf_inv_1 at tt on a reduced grid of 20 and
100 ps by 15.5 and 50 fF (15.5 fF is four uf_inv_1 inputs). The second
simulation, ``tests/cases/characterise/inv_second.sp``, measures the same
extracted cell by other means: a pulse source in place of the ramp, one
integral over a whole cycle for the energy, a constant 1 uA into a second
copy's input for the capacitance, and lone off devices, sized as the
extracted ones, for the leakage. The figures below were printed by a run of
the four characterisation test files on 2026-12-20 at commit 3f1fee5, in
which all 81 tests passed.

.. list-table::
   :header-rows: 1
   :widths: 30 20 15 20 15

   * - figure
     - point
     - Liberty
     - other measure
     - tolerance
   * - ``cell_fall``
     - 20 ps, 50 fF
     - 514.7 ps
     - 514.7 ps
     - 2%
   * - ``cell_rise``
     - 20 ps, 50 fF
     - 406.0 ps
     - 406.0 ps
     - 2%
   * - ``fall_transition``
     - 20 ps, 50 fF
     - 639.5 ps
     - 639.5 ps
     - 2%
   * - ``rise_transition``
     - 20 ps, 50 fF
     - 553.5 ps
     - 553.5 ps
     - 2%
   * - ``rise_capacitance``, ``fall_capacitance`` of A
     - 100 ps ramp
     - 3.867, 3.866 fF
     - 3.866 fF
     - 3%
   * - ``rise_power`` plus ``fall_power``
     - 20 ps, 50 fF
     - 31.98 fJ
     - 32.01 fJ
     - 5%
   * - leakage with A low, against a lone off nfet of 0.50/0.5 um
     - gmin 1e-15
     - 11.34 pW
     - 11.34 pW
     - 5%
   * - leakage with A high, against a lone off pfet of 1.50/0.5 um
     - gmin 1e-15
     - 0.0313 pW
     - 0.0314 pW
     - 5%
   * - ``cell_fall`` against the fanout-of-four figure
     - 100 ps, 15.5 fF
     - 207.6 ps
     - 172.6 ps
     - ratio 1.0 to 1.25
   * - ``cell_rise`` against the fanout-of-four figure
     - 100 ps, 15.5 fF
     - 174.4 ps
     - 168.0 ps
     - ratio 1.0 to 1.25

In the second deck the falling delay must exceed the rising one by more than
20% and the falling slew the rising one by more than 10%, well beyond the 2%
tolerance, so that a swapped edge fails the test. The same file
characterises uf_inv_1 twice, on 2 workers and on 1, and holds the two
Liberty files byte-identical.

``tests/test_characterise.py`` garbles real logs from
``tests/cases/characterise`` in each way of the log row of the failure table
and expects a message that names the log. It also runs the whole
characteriser on a stand-in ngspice that replays those logs, and expects a
missing, garbled or non-numeric log to fail with the log's name and to leave
no Liberty file. Further tests there cover the arcs and ``when`` conditions,
the order of the queue, the stand-in, the leakage floor, the settling check
and the gmin of each deck. ``tests/test_liberty.py`` and
``tests/test_verilog.py`` cover the writer, the choice of the centre entry
and of the slowest side state, and check that Icarus Verilog reads a model
with its specify block.

Every test named here belongs to the unit tests, which ``make test`` runs in
CI before ``signoff run``. The tests that extract or simulate need ngspice,
signoff and the PDK, and fail rather than skip where one is missing. The
second simulation covers uf_inv_1 at tt only. The other cells and the ss
corner are compared with fresh simulations in CI only by signoff's arcs
check, described in :doc:`signoff`, and in its run of 2026-12-19 that check
did not compare the leakage states of uf_xor2_1 that its DC operating point
loses.

The fanout-of-four comparison shows a known gap. For uf_inv_1 at 100 ps and
15.5 fF the Liberty delay is 20% (fall) and 4% (rise) above the figures of
``benches/sizing/inv_extracted.sp``, which drives four real uf_inv_1 and gave
172.6 ps falling and 168.0 ps rising in its run of 2026-12-19 (the Sizes
section of :doc:`cells`). The table's load is a capacitor of four pin
capacitances, each taken as charge over the whole swing, and that loads the
output more than four real gates do before it reaches 50%. Static timing is
therefore pessimistic at that point. The test holds both ratios between 1.0
and 1.25.
