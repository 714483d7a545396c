Characterisation
================

The Liberty files ``lib/utfold_tt.lib`` and ``lib/utfold_ss.lib`` are written
by utfold's characteriser. It simulates the extracted netlist of each cell in
ngspice with the kit's combined device models and measures delay, output
transition and internal energy over a grid of input slews and output loads,
the capacitance of every input, and the leakage in every input state. The
Verilog models in ``verilog/`` then take their specify delays from the tt
file and their timing checks. The characteriser handles logic and tie cells
and rising-edge flops. For a flop it also finds setup, hold, recovery and
removal times and minimum pulse widths, as the Flops section below describes.

You normally run it through the Makefile::

    make lib

This builds the cells, extracts the nine cells that it characterises (the
seven combinational and tie cells, uf_tspc_dffr_1 and uf_tspc_sdffr_1) with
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
       arcs, their senses and their ``when`` conditions follow, and a flop's
       ``ff`` table
   * - LEF
     - ``lef/NAME.lef`` (``make lib`` reads ``build/lef``)
     - the area, from the ``SIZE`` line
   * - corners
     - the ``[[corner]]`` entries of ``signoff/utfold.limits.toml``
     - model section, VDD and temperature
   * - device models
     - ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
     - the section that the corner's process names, cut down to the two
       thick-oxide devices (see Device models)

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

Device models
-------------

Every deck that the project writes itself includes only what
``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5`` need
from the kit's combined library: the ``.param`` lines of the corner's
``.lib`` section, the ``continuous/parameters_*.spice`` and
``continuous/models_global.spice`` files that it includes, and the two
subcircuits from ``continuous/models_fet.spice``. ``utfold.models`` cuts them
from ``$PDK_ROOT`` at run time into ``build/models/g5v0d10v5_PROCESS.spice``,
and nothing cut from the kit is committed. The whole library takes about
10 s to load in every ngspice process and the cut about 0.1 to 0.4 s.
``tests/test_models.py`` runs one transient of the extracted uf_inv_1 at tt,
ss, sf and fs with each and holds the two waveforms equal to within a
relative 1e-9 (they come out identical). The files under
``libs.tech/ngspice`` are a different, binned model set and are not used.
Decks that ``signoff`` runs get their models from signoff.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - failure
     - message names
   * - ``PDK_ROOT`` not set, or a file of the cut missing
     - the variable or the file
   * - a corner that the combined library has no section for
     - the corner
   * - a device that ``models_fet.spice`` does not hold
     - the device

You can write a cut by hand with ``python3 -m utfold.models tt``, which prints
its path.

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

The entries of a cell without a clock are defined below. A flop's tables,
leakage included, are made differently, as the Flops section describes.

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
       edge's window, less the leakage of the input state that the edge
       enters over that window and, on a rising output, less the load's C
       times VDD squared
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

The leakage taken off a window's energy is the ``leakage_power`` of the
state that the window holds, times the window's length. A current that still
flows at the end of the window therefore stays in the edge's energy. A rise
and a fall of one arc, plus C times VDD squared and each state's leakage over
its window, add up to what VPWR and VPB give over the whole cycle.
uf_xor2_1 entering ``A&B`` is the case where this matters (its section in
:doc:`cells`).

The load's C times VDD squared is taken off whole, because every input of the
library's cells drives only gates and inner nodes, never an output. The
characteriser refuses a cell in which an input reaches an output through
transistor channels without crossing a supply (a transmission gate on the
output, for example), because the supply currents alone can't tell how much
of the load's charge that input gave.

Leakage runs set gmin to 1e-15, because ngspice's default gmin across a
junction passes more current than an off thick-oxide device leaks (finding R3
of :doc:`design_review`). The option is set in the static deck, which also
measures the pin capacitance, and the arc decks keep the default. A leakage that
comes out no more than 1 fW below zero is the solver's rounding and is
written as 0, and anything lower fails the run. uf_tie_1 has no input, so its
entry holds only its leakage and the constant functions of HI and LO.

How ngspice is run
------------------

Each ngspice process loads the device model cut once and then steps through a
batch of points in a ``.control`` loop. Between points it changes the ramp
with ``alterparam`` and the load with ``alter``, and calls ``reset`` before
the next transient. An arc run covers all 25 slew and load points of one
table. A static run covers the pin capacitance of every input in every side
state, and then the leakage in every input state. The time therefore goes to
simulation rather than to loading models.

Work is queued by table, not by cell, so the largest cell does not set the
wall time. The queue holds one arc job for each input, output and side state
at each corner, one static job for each cell at each corner, and one
stand-in job at each corner. A flop adds one job for each of its tables at
each corner (see Flops below), twelve for uf_tspc_dffr_1 and 24 for
uf_tspc_sdffr_1, and these are queued first because they take longest. The
nine cells of ``make lib`` make 106 jobs, 53 at each corner. A pool of
workers, as many as
the processors that ``nproc`` reports unless ``--jobs`` sets the number, takes
jobs from the queue. Each worker runs one ngspice process at a time, and every
deck sets ``num_threads=1``.

The characteriser is the package ``utfold/characterise``, split by the kind
of job.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - module
     - contents
   * - ``__init__``
     - the job pool, the flop sessions and the command
   * - ``targets``
     - cells, flops and the job plan
   * - ``runner``
     - the grid, deck headers, ngspice sessions in pipe mode, stimuli and
       the edge grids
   * - ``combinational``
     - arc and static decks of cells without a clock
   * - ``search``
     - the failure-point search and the tail rule
   * - ``sequential``
     - setup, hold, recovery, removal and clock to output
   * - ``pulses``
     - minimum pulse widths and RESET_B to output
   * - ``power``
     - flop pin capacitance, internal power and leakage
   * - ``library``
     - a flop's Liberty entry and its notes

The ngspice log reader, which ``utfold.clock`` also uses, is
``utfold/ngspice.py``, so drawing a cell does not import the characteriser.

Each worker has its own run folder, ``build/characterise/workerN``, which is
emptied at the start of a run. The worker writes an empty ``.spiceinit`` there
first, so that a start-up file of your own can't change a run. Every table
leaves its deck and its ngspice log in that folder under the job's name (for
example ``tt_arc_uf_xor2_1_A_Y_B0.sp`` and ``.log``), and a flop table also
leaves the commands that were sent to ngspice (``.commands``). That is where to
look when a table fails. The command prints a line as each table finishes,
with its time and its worker.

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
through pass devices, and an inverter drives Y. The D pin of uf_tspc_dffr_1
is now characterised (2.737 fF at tt and 2.689 fF at ss in the committed
files), but it has not yet taken the stand-in's place, which stays in the
pending list as ``plan:xor-d-pin``.

Flops
-----

A cell with a clock pin is characterised as a flop that stores on the rising
clock edge. Its entry in ``cells/library.toml`` must hold an ``ff`` table, and
the function of its output must be the state, so that Q follows the stored
bit:

.. code-block:: toml

   [cell.uf_tspc_dffr_1]
   kind = "logic"
   pins = { CLK = "clock", D = "input", RESET_B = "input", Q = "output" }
   function = { Q = "IQ" }
   ff = { state = "IQ", next_state = "D", clocked_on = "CLK", clear = "!RESET_B" }

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - key
     - what the characteriser takes from it
   * - ``state``
     - the name of the stored bit, which the output's function must be
   * - ``next_state``
     - the level stored at the clock edge, as an expression of the data pins.
       It must not read the clock, the clear or the state, and one data pin
       must move it in one sense only, so that a chosen level can be stored
       through that pin.
   * - ``clocked_on``
     - the clock pin, taken on its rising edge
   * - ``clear``
     - the asynchronous clear, one input pin or its complement (optional).
       ``!RESET_B`` clears while RESET_B is low.

Every other input must be a data pin that ``next_state`` reads. A ``preset``,
a falling clock edge, an output whose function is not the state or a
``next_state`` that reads the state stops the command with a message that
names the cell.

Tables
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Liberty entry
     - how it is found
   * - ``ff (IQ, IQN)``
     - ``next_state``, ``clocked_on`` and ``clear`` from the ``ff`` table
   * - CLK to Q, ``rising_edge``: ``cell_rise``, ``cell_fall``,
       ``rise_transition``, ``fall_transition``
     - the 5 by 5 grid of clock slew and load. Each point stores 0, captures
       1 and then captures 0, with D edges of 0.25 ns well before each clock
       edge.
   * - internal power of Q related to CLK
     - the energy of each capturing edge, less the supply current at the end
       of its window times the window's length and, on the rising output,
       less the load's C times VDD squared
   * - RESET_B to Q, ``clear``: ``cell_fall``, ``fall_transition``,
       ``fall_power``
     - the 5 by 5 grid of RESET_B slew and load, from a stored 1. Each point
       is the slowest of the four levels of CLK and D, and a note in the cell
       says so.
   * - ``setup_rising`` and ``hold_rising`` of D
     - ``rise_constraint`` for D rising and ``fall_constraint`` for D
       falling, one value for each of the five clock slews
       (``constraint_template_5`` on ``related_pin_transition``)
   * - ``recovery_rising`` and ``removal_rising`` of RESET_B
     - ``rise_constraint`` for the releasing edge, one value for each clock
       slew
   * - ``min_pulse_width_high`` and ``min_pulse_width_low`` of CLK,
       ``min_pulse_width_low`` of RESET_B
     - the shortest pulse, with edges of the smallest slew (0.02 ns), after
       which the flop still stores. A clock pulse must store both levels, and
       a RESET_B pulse must clear a stored 1 with the clock high and with it
       low. The greater case is written.
   * - internal power of CLK, ``when`` ``!D`` and ``D``
     - with D held at each level, the energy of the rising clock edge and the
       high phase (``rise_power``) and of the falling edge (``fall_power``),
       at each of the five slews (``pin_energy_template_5``), with 1.5 fF
       on Q
   * - internal power of D, ``when`` ``!CLK`` and ``CLK``
     - the energy of a rising and of a falling D edge in each clock phase, at
       each of the five slews
   * - ``capacitance`` of CLK, D and RESET_B
     - charge over swing at the middle slew, the greatest over the data
       levels (CLK), the clock phases (D) and the stored level in either
       clock phase (RESET_B)
   * - ``leakage_power``
     - every input state with its ``when`` (eight for uf_tspc_dffr_1), from a
       settled transient (see Leakage below). ``cell_leakage_power`` is the
       mean.

The constraint tables are taken with D and RESET_B edges of 0.25 ns (the
middle slew) and 15 fF on Q (the middle load), and the header of each Liberty
file states these conditions and the failure points below.

Several data pins
~~~~~~~~~~~~~~~~~

The scan flop uf_tspc_sdffr_1 stores ``(SE & SI) | (!SE & D)``, so its
``next_state`` reads three data pins. For each data pin the characteriser
lists the side states, the levels of the other data pins, in which that pin
moves ``next_state``. A pin that moves it in one sense only is taken in the
first such side state. A select pin moves it both ways, so it is taken in
the first side state of each sense, and the greater value at each clock slew
is written. A constraint carries a ``when`` where one term covers every side
state in which the pin moves ``next_state``, and none otherwise. A note in
the cell gives the side states.

.. list-table::
   :header-rows: 1
   :widths: 15 50 35

   * - pin
     - side state of setup and hold
     - ``when``
   * - D
     - SE and SI low
     - ``!SE``
   * - SI
     - SE high, D low
     - ``SE``
   * - SE
     - D low and SI high, and D high and SI low
     - none, the greater of the two

The first data pin that moves the state in one sense is the main pin (D of
the scan flop). The clock-to-Q, clear, pulse-width and recovery and removal
runs store each level through it, with the other data pins low, so the
scan flop's clock-to-Q table is taken with SE and SI low. The pin runs cover
every state:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Liberty entry
     - groups of uf_tspc_sdffr_1
   * - internal power of CLK
     - one for each of the 8 states of D, SE and SI, each with its ``when``
   * - internal power of D, SE and SI
     - one for each clock level and each state of the other two data pins,
       8 for each pin
   * - ``capacitance`` of D, SE and SI
     - the greatest over the clock phases and the states of the other data
       pins
   * - ``leakage_power``
     - 32 input states

Setup and hold of the scan flop take 16 jobs at each corner, 4 for D, 4 for
SI and 8 for SE. With recovery, removal, three pulse widths, clear,
clock-to-Q and the pin job, the cell has 24 jobs at each corner.

The characteriser refuses a ``next_state`` that it can't store a chosen
level through. Each form below stops the command with a message that names
the cell.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - ``next_state``
     - refused because
   * - ``(SE & SI) | (!SE & IQ)``
     - it reads the state, as an enable flop's would
   * - ``(SE & SI) | (!SE & D) | CLK``
     - it reads the clock
   * - ``(SE & SI) | (!SE & D) | !RESET_B``
     - it reads the clear
   * - ``D | (SI & !SI) | (SE & !SE)``
     - SE never moves it
   * - ``D ^ SE ^ SI``
     - no data pin moves it in one sense only
   * - ``D | SI``
     - the input SE is neither clock, data nor clear
   * - ``1``
     - it reads no data pin
   * - empty, unbalanced or naming a pin that the cell lacks
     - it can't be read

Failure points
~~~~~~~~~~~~~~

A constraint is the offset, between 50% points, of the D or RESET_B edge from
the clock edge at which a sample turns from passing to failing. A setup, hold
or recovery sample fails when either of the following holds, so the table
records the stricter of the two points:

* the clock-to-Q delay is more than 10% longer than the reference, which is
  the delay with the edge 4 ns away from the clock (before it for setup and
  recovery, after it for hold), taken again for each clock slew
* Q has left its captured level by more than 10% of VDD at the end of a 5 us
  phase, the longest that a 100 kHz clock allows, during which the clock stays
  high after the capturing edge

The second test is needed because a TSPC flop can pass the push-out test and
still lose its bit later in the same phase, when a first-stage node left part
way up drains the precharged node (finding S1 of :doc:`design_review`).

A removal sample releases RESET_B after the clock edge. It fails when Q leaves
10% of its reset level, rising above 10% of VDD, in the clock edge or the 5 us
after it. Removal can't be judged by push-out, because a passing sample leaves
Q at its reset level with no delay to measure (finding R7).

Search
~~~~~~

Each point of a constraint or pulse-width table is found by a search over the
offset. The search widens first, stepping from its start by a step that
doubles each time until one sample passes and one fails. It then narrows that
pair by false position on the push-out margin, or by halving where a sample
has no margin (Q lost in the tail, or never arriving), until the two are
within 1% of the larger of them or 2 ps, whichever is more. signoff checks a
constraint by working at it and being disturbed 30% short of it, so this
resolution is ample. The result is interpolated between the last pair, so it
is never rounded to a step. The first clock slew starts from a fixed guess
with a 100 ps step, and each later point starts from its neighbour's result
in the same table with a 20 ps step. A point may take at most 20 samples and
must lie within 4 ns of the clock edge on either side. A search that reaches
either limit, or whose pair is still not resolved after 20 samples, stops the
run with a message that names the table and its log. So does a reference
sample in which Q does not take and keep its level.

The samples of a search are short. Each transient stops one settling time
(3 ns plus 0.1 ns for each fF of load) after the sample's last edge, and its
pass or fail is judged there, on push-out and on the level of Q. The 5 us
tail runs once, at the closest passing sample of the finished search. The
tail can only turn a pass into a fail. If Q loses its level there, the
search goes on from that point with the tail on every sample, and so does
every later point of the same table. The reference sample of each clock slew
always runs with the tail. The search log marks each sample with
``tail=0`` or ``tail=1``.

Each sample sends its own ngspice commands, so where its search starts and
what it finds depend only on the samples before it in the same table, never
on the other tables or on the number of workers.

Stimulus and time steps
~~~~~~~~~~~~~~~~~~~~~~~

A TSPC cell has no DC state, so every sample first clocks in a known level,
the opposite of the one that it must capture. A recovery or removal sample
clocks in a 1 and then asserts RESET_B, so that the reset visibly clears it.
The clock-to-Q, clear and pin runs also start with a clock edge that stores a
chosen level.

Each flop table runs in one ngspice process in pipe mode (``ngspice -p``).
The characteriser sends one sample at a time and reads its result before it
sends the next, because each sample of a search depends on the ones before.
A sample sets the piecewise-linear sources with ``alter`` and runs a fresh
transient, and each search sample adds a line to the log with its offset, its
verdict and its margin. Each source is held to 100 points, because ngspice
drops a longer ``alter`` vector without a message.

Constraint and pulse samples run with a largest time step of 10 ns. Two
pulse sources in the deck, with corners every 20 ps, are moved by each sample
to its own measured edges: the capturing clock edge and the data, clock or
RESET_B edge that the search moves, from 0.1 ns before each ramp to 1.5 ns
after it, which covers Q's response. The step is therefore at most 20 ps
around the edges of that sample and nowhere else, and the clock-in edges
before it are taken at the simulator's own step. The coarse step keeps the
tail cheap. The review of the plan change in :doc:`design_review` found a
5 us tail to cost 0.12 s at a 10 ns step and 9.3 s at 100 ps. The clock-to-Q,
clear and pin runs have no tail and use a 20 ps largest step throughout. The
leakage runs keep one grid source with a breakpoint every 20 ps from 0.5 ns
before to 3 ns after each of their three edges.

One setup sample of uf_tspc_dffr_1 at tt (D rising, 70 ps clock slew) was
profiled before this method was chosen. Timed in one ngspice session on a
loaded 8-core machine:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - sample
     - time
   * - 5 us tail, 20 ps breakpoints across every window of the table
     - 1.04 s
   * - short transient, the same breakpoints
     - 0.87 s
   * - 5 us tail, breakpoints around the sample's own edges
     - 0.22 s
   * - short transient, breakpoints around the sample's own edges
     - 0.16 s
   * - short transient, no breakpoints
     - 0.03 s

The breakpoints across the table's windows, which cover the clock-in edges
and the whole 8 ns over which the data edge can move, took about 80% of the
sample and the tail about 16%. Loading the whole combined library took
another 10 to 12 s in every process.

Leakage
~~~~~~~

A TSPC flop whose clock is low has floating nodes, so a DC operating point
leaves them at arbitrary levels (finding m5). Every input state (8 of
uf_tspc_dffr_1, 32 of uf_tspc_sdffr_1) is therefore reached by a transient at
gmin 1e-15. The clock rises to store
D, falls again where the state has CLK low, and RESET_B falls where the state
asserts it. The run goes on for 20 us after the last edge, and the leakage is
the power of every source, inputs included, averaged over the last 100 ns.
The average over the 100 ns before must agree with it within 10% (or 1 pW),
and Q must still hold its level at the end, or the run fails. The settle is
20 us rather than 5 us because a floating node that the last edge drove past
a rail recovers over microseconds, and after 5 us the supply current still
moves by more than 10% in 100 ns.

A state can still come out below zero while that node returns charge to the
sources. Its value is written as measured, with a note in the cell.

signoff's arcs check takes a state's leakage from a DC operating point
instead, which a TSPC cell does not have in operation, because X floats while
the clock is high. In its run of 2026-12-21 on the files of commit da06b40
(``signoff run signoff/utfold.toml --only arcs,liberty``), two clock-high
states at ss failed it, and both stand in the pending list with a ``tool:``
reason:

.. list-table::
   :header-rows: 1
   :widths: 50 16 17 17

   * - item
     - Liberty
     - operating point
     - operating point at gmin 1e-15
   * - ``uf_tspc_dffr_1/ss/leakage/CLK&D&RESET_B``
     - 689.7 pW
     - 230.6 pW
     - 114.7 pW
   * - ``uf_tspc_sdffr_1/ss/leakage/CLK&D&RESET_B&!SE&!SI``
     - 930.5 pW
     - 535.5 pW
     - 356.3 pW

Comparison with a second simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from runs on the extracted uf_tspc_dffr_1 on
2026-12-20. The constraints set the characteriser's search against the
data-edge sweep of the setup and hold sizing deck (the Results of
uf_tspc_dffr_1 in :doc:`cells`), mostly in 10 ps steps, both with 100 ps
ramps and 10 fF on Q. The RESET_B pulse width was likewise set against a
sweep of the pulse. For these, the last column gives the nearest offsets or
widths at which the sweep failed and passed. The delays were checked against
the sizing function deck, run again with a 5 ps time step, and the clock-pin
capacitance against the charge of the clock bench (:doc:`clock`).

.. list-table::
   :header-rows: 1
   :widths: 34 10 20 36

   * - figure
     - corner
     - characteriser
     - second simulation
   * - setup, D rising
     - tt
     - 42.5 ps
     - fails at 30 ps, passes at 40 ps
   * - setup, D falling
     - tt
     - 345.8 ps
     - fails at 340 ps, passes at 350 ps
   * - hold, D rising
     - tt
     - 81.1 ps
     - fails at 70 ps, passes at 80 ps
   * - hold, D falling
     - tt
     - -136.3 ps
     - fails at -140 ps, passes at -130 ps
   * - setup, D rising
     - ss
     - 64.4 ps
     - fails at 50 ps, passes at 60 ps
   * - setup, D falling
     - ss
     - 514.3 ps
     - fails at 500 ps, passes at 600 ps
   * - hold, D rising
     - ss
     - 128.6 ps
     - fails at 120 ps, passes at 140 ps
   * - hold, D falling
     - ss
     - -175.4 ps
     - fails at -180 ps, passes at -170 ps
   * - CLK to Q, rising and falling
     - tt
     - 326.7, 415.8 ps
     - 327.1, 416.3 ps
   * - CLK to Q, rising and falling
     - ss
     - 473.9, 601.5 ps
     - 474.9, 603.1 ps
   * - RESET_B to Q
     - tt
     - 267.8 ps
     - 265.5 ps
   * - RESET_B to Q
     - ss
     - 358.9 ps
     - 353.0 ps (a different slowest state)
   * - CLK capacitance
     - tt
     - 3.74 fF
     - 3.73 fF with D low, 3.36 fF with D high
   * - RESET_B low pulse width
     - tt
     - 228.5 ps
     - fails at 225 ps, passes at 230 ps

Setup of D rising at both corners and hold of D rising at tt lie 1.1 to
4.4 ps beyond the sweep's passing point, on the pessimistic side. Every other
constraint lies inside the sweep's interval. The 2.5 ns clock-slew points,
removal, the CLK pulse widths and the D-pin energy have not been compared
with a second simulation.

The whole library with uf_tspc_dffr_1 (58 tables) took 638.6 s on 2 workers
(``taskset -c 0,1``) and 201.9 s on 8 workers (``make views``), both on
2026-12-20, against a budget of 15 minutes on 2 cores. In the 8-worker run,
which wrote the committed files, the 60 constraint points took 555 search
samples, 9.3 a point on average, besides one reference sample for each point
of setup, hold and recovery.

The scan flop in signoff
~~~~~~~~~~~~~~~~~~~~~~~~

uf_tspc_sdffr_1 was signed off on 2026-12-20 by a ``signoff run`` on a
scratch configuration with the same Liberty files as are committed. Its
liberty and logic checks passed. The arcs check failed seven items of the
scan flop, each a listed miss in the pending list:

.. list-table::
   :header-rows: 1
   :widths: 28 16 16 40

   * - item
     - Liberty
     - signoff
     - cause
   * - leakage at ss when ``!CLK&D&RESET_B&SE&SI``
     - 229.1 pW
     - 332.4 pW at gmin 1e-15
     - signoff takes a clock-low state from a DC operating point, as for
       uf_tspc_dffr_1 (a ``tool:`` entry)
   * - removal at tt, 70 ps
     - -26.56 ps
     - still fails at -15.88 ps
     - the table releases RESET_B with a fixed 0.25 ns edge, while signoff
       uses the clock's slew at the grid point
   * - removal at ss, 20 ps
     - -53.01 ps
     - still fails at -37.41 ps
     - as at tt
   * - rising clock-to-Q at tt, 800 ps, 1.5 fF
     - 334.4 ps
     - 360.5 ps
     - not traced
   * - rising clock-to-Q at tt, 2.5 ns, 1.5 fF
     - 124.2 ps
     - 170.6 ps
     - not traced
   * - rising clock-to-Q at ss, 250 ps, 1.5 fF
     - 413.6 ps
     - 439.9 ps
     - not traced
   * - rising clock-to-Q at ss, 2.5 ns, 1.5 fF
     - 478.5 ps
     - 541.2 ps
     - not traced

A probe of the removal with the RESET_B edge equal to the clock edge gave
-14.17 ps at tt and -20.61 ps at ss, in agreement with signoff. Changing the
definition would move the tables of uf_tspc_dffr_1 as well, and was not
done. The four clock-to-Q points lie at sharp bends of the rising table, and
there the table is 6 to 27% faster than signoff's ngspice. signoff simulates
them with SE and SI high, its slowest side state, while the table is taken
through D with SE and SI low. A probe of the characteriser through SI came
within 6 ps of its D figure, and the cause has not been traced.

The scan flop alone took 2,252.5 s on 2 workers, on a loaded machine, and
608.8 s on 8 workers, both on 2026-12-20. The library with it therefore no
longer fits the budget of 15 minutes on 2 cores, and the miss stands in the
pending list as ``plan:budget:characterise``.

Identical runs
--------------

Two runs with the same cells, corners and grid write byte-identical Liberty
files, whatever the number of workers (finding m3 of :doc:`design_review`).
The jobs are planned in a fixed order, and each result is filed under its
job's place in that order rather than in the order in which the workers
finish. Each table comes from its own ngspice process, which loads the models
afresh, so nothing carries over from one table to the next. A flop table
sends its samples in a fixed order, and its search has no random element.
Its constraints are interpolated rather than quantised to a sample step, which
could move by a step between runs. ``tests/test_sequential.py`` holds a setup
and a hold table of uf_tspc_dffr_1 identical when they run on 1 worker and on
2 workers in the opposite order, and ``tests/test_characterise_runs.py`` holds
the whole Liberty of uf_inv_1 byte-identical on 1 and 2 workers. No test
compares two whole files that hold a flop. Numbers are written to six significant digits. The first line of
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
results of combinational arcs and static runs (settling, charge and leakage)
and on the settling of a flop's leakage are made corner by corner as the
files are written, so a file of an earlier corner may already be in ``--out``
when one of them fails at a later corner.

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
       value, point or end line, a line that appears twice, output that ends
       before a flop sample
     - the log and the line number
   * - an output not within 1% of its rail at the end of a window
     - the arc or flop table, the edge or window, the slew and the load
   * - an input that takes no charge, or a leakage below -1 fW in a cell
       without a clock
     - the table and the state
   * - a clock pin without an ``ff`` table, or an ``ff`` table that the
       characteriser does not take (see Flops)
     - the cell and the key or expression
   * - a search with no pass and fail in 20 samples, one that reaches 4 ns
       from the clock edge, one not within 1% or 2 ps after 20 samples, a
       reference sample in which Q does not take and keep its level
     - the table, and the log for a search
   * - a flop's leakage that moves by more than 10% between the last two
       100 ns windows, or a Q that loses its level in the leakage run
     - the cell or table and the state
   * - a stimulus of more than 100 points on one pin, or edges that overlap
     - the pin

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
   * - ``build/characterise/workerN/JOB.commands``
     - the samples that were sent to ngspice for a flop table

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

A flop's model holds its state in a register written by an always block on
the clock and the clear, and its output follows the state. The specify block
adds the clock and clear paths and the timing checks, each from the centre of
its table (the 0.25 ns clock slew for a constraint). Where a check has groups
under several ``when`` conditions, the strictest is taken. The committed model
of uf_tspc_dffr_1 holds:

.. code-block:: verilog

   reg IQ;
   always @(posedge CLK or negedge RESET_B)
     if (~RESET_B) IQ <= 1'b0;
     else IQ <= D;
   assign Q = IQ;
   specify
     (posedge CLK => (Q +: D)) = (0.541, 0.527);
     (negedge RESET_B => (Q : 1'b0)) = 0.397;
     $setuphold(posedge CLK, posedge D, 0.034, 0.149);
     $setuphold(posedge CLK, negedge D, 0.299, -0.143);
     $recrem(posedge RESET_B, posedge CLK, 0.039, 0.040);
     $width(posedge CLK, 0.470);
     $width(negedge CLK, 0.148);
     $width(negedge RESET_B, 0.199);
   endspecify

The model of uf_tspc_sdffr_1 stores ``(SE & SI) | (~SE & D)`` and holds a
``$setuphold`` for each edge of D, SE and SI. Cells without a timing arc
(uf_tie_1, the tap and the fill cells) keep the model that ``python -m
utfold build`` writes. ``make cells`` runs the command on the committed tt
Liberty after every build, so after the Liberty changes you must run ``make
views`` a second time to bring the models in line.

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

``tests/test_energy_cycle.py`` holds the committed Liberty's energy of a
positive-unate arc and of an arc that enters the XOR's ``A&B`` to the supplies
over a whole cycle. Its decks in ``tests/cases/energy`` raise and lower one
input of the extracted cell, each level held for one arc window, and
integrate one source that feeds both VPWR and VPB. ``rise_power`` plus
``fall_power``, plus C times VDD squared and each state's ``leakage_power``
over its window, must be within 5% of that. Its run of 2026-12-21 on the
committed files printed these figures.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - arc
     - corner
     - point
     - supplies
     - Liberty
   * - uf_buf_1 A
     - tt
     - 0.25 ns, 15 fF
     - 263.5 fJ
     - 263.5 fJ
   * - uf_buf_1 A
     - ss
     - 0.25 ns, 15 fF
     - 214.4 fJ
     - 214.4 fJ
   * - uf_xor2_1 B when A
     - tt
     - 0.25 ns, 15 fF
     - 277.2 fJ
     - 277.2 fJ
   * - uf_xor2_1 B when A
     - ss
     - 0.25 ns, 15 fF
     - 225.8 fJ
     - 225.8 fJ
   * - uf_xor2_1 B when A
     - ss
     - 2.5 ns, 150 fF
     - 1,583.2 fJ
     - 1,583.2 fJ

The load's share at 15 fF is 163.4 fJ at tt and 135.0 fJ at ss, so an input
charge counted as the load's (about 38 fJ for uf_buf_1) or a current of the
edge taken off as leakage (about 58 fJ for uf_xor2_1 at tt) fails the test.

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

``tests/test_sequential.py`` covers the flop runs. Its ngspice tests run at
tt on the schematic of uf_tspc_dffr_1, with one clock slew of 100 ps and
15 fF on Q. One characterises the setup of D falling and holds it within 3 ps
of the interval found by ``tests/cases/characterise/dffr_setup_second.sp``, a
second deck that sweeps the data edge from 160 to 100 ps in 5 ps steps and
judges each point by push-out and by Q at the end of the 5 us phase. Another
runs the same table with every clock edge inverted and expects the run or the
comparison to fail. Two runs of that table at once on 2 workers must give
identical results, and a removal search on a copy whose reset reaches no gate
must fail at the end of its range. The tests without ngspice cover the search
(from either side, with and without a margin, its sample limit and its
range), the judgement of a sample, the known level clocked in first, the
20 ps grid, the leakage settling check, the limits of a stimulus, the reading
of the ``ff`` table, and the side states, ``when`` conditions and specify
checks of a flop with several data pins. One more ngspice test runs the
setup of D rising on the schematic of uf_tspc_sdffr_1 with the select
swapped in ``next_state``, and expects the run to fail because Q never takes
its level. In
``test_level_lost_in_the_tail_fails_the_sample`` Q arrives exactly on the
reference delay and is lost before the end of the phase, and the sample must
fail and run its tail at a 10 ns step. ``tests/test_liberty.py`` checks the
flop groups that the writer gives, and ``tests/test_verilog.py`` checks the
flop's model and specify block and simulates the model in Icarus Verilog. A
run of ``tests/test_sequential.py`` on 2026-12-20 at commit 0c6ce8b passed
all 60 tests in 59 s.

Every test named here belongs to the unit tests, which ``make test`` runs in
CI before ``signoff run``. The tests that extract or simulate need ngspice,
signoff and the PDK, and fail rather than skip where one is missing. In CI
the second simulations cover uf_inv_1 at tt, the energy of uf_buf_1 and
uf_xor2_1 at tt and ss, and the setup of D falling on the schematic of
uf_tspc_dffr_1 at tt. The comparisons of the Flops section were run outside
CI. The other cells and figures are compared with fresh simulations in CI
only by signoff's arcs check, described in :doc:`signoff`,
and in its run of 2026-12-19 that check did not compare the leakage states of
uf_xor2_1 that its DC operating point loses.

The fanout-of-four comparison shows a known gap. For uf_inv_1 at 100 ps and
15.5 fF the Liberty delay is 20% (fall) and 4% (rise) above the figures of
``benches/sizing/inv_extracted.sp``, which drives four real uf_inv_1 and gave
172.6 ps falling and 168.0 ps rising in its run of 2026-12-19 (the Sizes
section of :doc:`cells`). The table's load is a capacitor of four pin
capacitances, each taken as charge over the whole swing, and that loads the
output more than four real gates do before it reaches 50%. Static timing is
therefore pessimistic at that point. The test holds both ratios between 1.0
and 1.25.
