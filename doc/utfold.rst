Building a cell
===============

You describe a cell with two files: its schematic, ``cells/NAME.spice``, and
its entry in ``cells/library.toml``. utfold turns them into a layout on the row
template of :doc:`template` and writes the views. Build one or more cells
with::

    python -m utfold build uf_inv_1 uf_tie_1

With no names it builds every cell of ``library.toml``. The views go to
``build/`` (``--out`` changes that).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - contents
   * - build/gds/NAME.gds
     - the layout
   * - build/lef/NAME.lef, build/lef/utfold_hv.lef
     - the abstract and the site
   * - build/cdl/NAME.cdl
     - the folded schematic, one device a finger
   * - build/verilog/NAME.v
     - the function, from ``library.toml``, and a flop's register

A cell that can't be built stops the command with one line that names the
cause, and nothing is written for any cell of that command.

Inputs
------

The schematic is a ``.subckt`` whose devices are ``X`` lines of
sky130_fd_pr__nfet_g5v0d10v5 (body VNB) or sky130_fd_pr__pfet_g5v0d10v5 (body
VPB). Every length must be 0.5 um, every finger at least 0.42 um wide, and a
cell holds at most 40 transistors. VGND and VPWR are always ports. The library
entry gives the kind and the role of every other port.

The reader takes the netlist forms that the PDK's cell library, Magic's
extraction and xschem with the PDK's symbols write. Numbers may carry the
SPICE scale suffixes (f, p, n, u, m, k, meg, g), and a bare number is in um,
as the PDK's scale makes it, so ``w=0.42`` and ``w=420000u`` are the same
width. Parameter names may be in either case and lines may continue with
``+``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - parameter
     - meaning
   * - w, l
     - total width and length; required
   * - nf
     - that many equal fingers of w/nf, which must come to whole nm
   * - m, mult
     - that many parallel devices; where both are given they must agree
   * - ad, as, pd, ps, nrd, nrs, sa, sb, sd
     - ignored, because utfold draws its own diffusion, so xschem's quoted
       expressions may stand here
   * - anything else
     - an error that names the parameter

A net that reaches only gates and is not a port would float, so it is refused
with an error that names it.

.. code-block:: toml

   [cell.uf_inv_1]
   kind = "logic"
   pins = { A = "input", Y = "output" }
   function = { Y = "!A" }

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - key
     - meaning
   * - kind
     - ``logic``, ``tie``, ``tap`` or ``fill``; tap and fill cells have no
       devices
   * - pins
     - each signal port with its role: ``input``, ``output`` or ``clock``
       (at most one clock)
   * - function
     - each output as an expression of the inputs with ``!``, ``&``, ``|``,
       ``^``, ``0`` and ``1``, for the Verilog model. A flop's output names
       its state.
   * - ff
     - a flop's register, as Liberty's ``ff`` group gives it: ``state`` (the
       name of the stored bit, which is not a pin), ``next_state`` (an
       expression of the inputs and the state), ``clocked_on`` (the clock
       pin) and ``clear`` (an input pin or its complement, optional). A
       ``preset`` is read in the same way.
   * - dynamic
     - the nets that hold charge with no static path, which the ordering
       keeps small (optional)
   * - sites
     - the width of a fill cell in sites

A flop's entry in ``cells/library.toml`` reads:

.. code-block:: toml

   [cell.uf_tspc_dffr_1]
   kind = "logic"
   pins = { CLK = "clock", D = "input", RESET_B = "input", Q = "output" }
   function = { Q = "IQ" }
   ff = { state = "IQ", next_state = "D", clocked_on = "CLK", clear = "!RESET_B" }
   dynamic = ["x", "y", "qn"]

Its Verilog model holds the state in a register that an always block on the
clock and the clear writes (``always @(posedge CLK or negedge RESET_B)``), and
assigns each output from the state.

Steps
-----

**Fold.** A device wider than its band becomes the fewest equal fingers that
fit (N band 0.755 um, P band 1.50 um), each at least 0.42 um.

**Order.** Each finger is an edge between its source and drain nets in the N
or P diffusion graph. A gate column holds one N and one P finger of the same
gate net, or one unpaired finger, and a gate net takes as many columns as its
larger band has fingers. utfold searches column orders in which neighbouring
fingers share a diffusion, which is an Euler trail through both graphs, and
puts an empty column wherever a band can't continue. Fingers keep the nets of
the schematic, so a series stack is never reordered. Two searches feed the
candidates, and both are bounded by counts:

* a depth-first search that tries sharing columns first and drops any order
  wider than the narrowest found (60,000 steps, 400 orders, shared among the
  first columns);
* 400 greedy passes that take the best next column each time, with ties broken
  by a random generator of fixed seed, and that start each diffusion run on a
  net of odd degree where there is one.

Every candidate gets one cost, the weighted sum of the terms below. The
cheapest is tried first, and equal costs fall to a fixed key of the order, so
every run picks the same layout.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - term
     - weight
     - what it counts
   * - width
     - 100
     - cell width in sites, breaks included
   * - density
     - 20
     - the most nets that cross one boundary between columns, plus 1,000 for
       each net over the 9 usable met1 tracks
   * - wire
     - 1
     - the column spread of every net but the supplies and the clock, in um
   * - dynamic
     - 5
     - diffusion areas of the nets listed as ``dynamic`` (a shared slot counts
       once)
   * - clock_cap
     - 1,000
     - the estimated clock-pin capacitance in fF, from ``utfold.clock``
       (see :doc:`clock`)
   * - clock_energy
     - 10,000
     - the estimated clock energy per cycle in pJ, the larger of activity 0
       and activity 1, from ``utfold.clock``

The least width is recorded as the floor: each gate net's columns plus one
break for each diffusion run beyond the first that a band needs (networkx
counts the odd nets of each graph).

**Place.** Columns take their x from the laygo2 grids of the template: gates
on the odd li1 tracks, contacts on the even ones, the two end contacts moved
0.05 um inwards. Fingers are drawn against the channel side of their band.
Where two fingers of unequal width share a diffusion, the wider one carries
its diffusion 0.37 um past its poly edge, and the build refuses any step
outside 0.355 to 0.385 um (see :doc:`template`). A diffusion contact is placed
only where its net leaves the slot: a net seen at one slot only, on no gate
and no port, is an inner stack node and stays uncontacted.

**Route.** VGND contacts of the N band and VPWR contacts of the P band run
straight to their rails on li1. Every other net is routed by a maze search on
a graph made from three laygo2 routing grids of the template:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - grid
     - what it holds
   * - poly
     - the poly contact of each gate column, on one of the two rows of the
       channel (1.605 and 1.95 um)
   * - li1
     - vertical wires on every li1 track, with horizontal jogs on the usable
       met1 heights and the poly contact rows
   * - met1
     - horizontal wires on the 9 usable tracks, reached from li1 by mcon

Each edge of the graph carries its shapes, and an edge is closed to a net once
a shape of another net comes within the layer's spacing (li1 0.17 um, met1
0.14 um, mcon 0.19 um), so a routed cell keeps its spacing by construction. A
met1 wire costs twice as much as li1 per um and each mcon as much as 8 um of
li1, so met1 is used only where li1 can't complete a net. An edge that would
leave an unrouted gate with no room for its poly contact is closed as well.
The clock net goes first and then the others by falling span, and the clock
pin's two met1 landing tracks are kept from every other pin. A net connects
terminal by terminal to the nearest part of what it has already reached. When
a net can't be completed it moves to the front and the cell is routed again,
up to 12 times, and after that the next candidate order is tried. If none of
the first 200 routes, the build fails and names the net. As soon as a signal
pin is routed, its li1 is grown until two usable met1 tracks can land on it,
and both landings are kept clear of the cell's own met1. Met1 inside the cell
is written to the LEF as an obstruction.

**Emit.** The layout is a list of elements (the row's bands and rails, taps,
fingers, gates and contact columns) and the li1, mcon and met1 wires. The laygo2 back end, used
by default, turns each element kind into a laygo2 ``UserDefinedTemplate``,
places its instances on the laygo2 placement grids of the template, and writes
the design with laygo2's gdspy export. That export writes laygo2's integer
coordinates as microns and drops text, so utfold scales the written cell by
1/1000 and adds the labels. The gdstk back end (``--backend gdstk``) draws the
same elements directly, and ``tests/test_backends.py`` holds the two equal on
every layer of every cell.

Limits of this release
----------------------

A supply on a gate, or VGND in the P band (VPWR in the N band), is reported as
unroutable. Two columns of one gate net are joined on li1, never by poly. A
cell without a clock pin has no clock terms.
