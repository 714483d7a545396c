Row template
============

Every utfold cell is drawn on one row template of thick-oxide devices,
sky130_fd_pr__nfet_g5v0d10v5 in a band above the VGND rail and
sky130_fd_pr__pfet_g5v0d10v5 in a band below the VPWR rail. Gate columns
stand 0.96 um apart, on every other li1 track, and a diffusion contact sits
on the track between two gates. The numbers are set once in
``utfold/template.py``, and every cell, fill and tap included, uses them.
Heights are measured from the VGND edge of the cell and widths from its left
edge.

The rules behind the numbers come from the PDK's Magic technology file
(``sky130A.tech``, its ``drc`` section) and its KLayout deck
(``sky130A_mr.drc``). ``signoff run`` applies both decks to every cell and to
every pair of cells in every flip.

Template table
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - item
     - value
     - reason
   * - row height
     - 4.07 um
     - 
   * - site
     - utfold_hv, 0.48 x 4.07 um, SYMMETRY Y
     - cells are SYMMETRY X Y
   * - cell width
     - 0.96 um x columns + 0.48 um
     - one column per gate, with a site to spare
   * - widest row cell
     - 27 um (27 columns, 26.40 um)
     - a build wider than this fails and names the cell
   * - met1 tracks
     - horizontal, pitch 0.37 um, offset 0.185 um, 11 per row
     - 
   * - usable met1 tracks
     - 9, at 0.555 to 3.515 um
     - the tracks at 0.185 and 3.885 um lie under the rails
   * - li1 and met2 tracks
     - vertical, pitch 0.48 um, offset 0.24 um
     - 
   * - VGND and VPWR rails
     - met1 0.48 um and li1 0.17 um wide, centred on the cell edge
     - mcon every 0.48 um, from 0.24 um
   * - gate
     - poly length 0.5 um, finger width at least 0.42 um, centres at
       0.72 um + 0.96 um x column
     - 
   * - diffusion contacts
     - inner ones on the li1 tracks between gates, end ones 0.29 um from the
       cell edge
     - diffusion then stops 0.165 um from the edge
   * - N band
     - 0.575 to 1.33 um, largest nfet finger 0.755 um
     - fingers are drawn against the channel edge. An nfet from 0.76 to
       0.835 um has no legal fold (one finger is too wide, two are under
       0.42 um), so the build refuses it with a message
   * - P band
     - 2.27 to 3.77 um, largest pfet finger 1.50 um
     - fingers are drawn against the channel edge
   * - diffusion step
     - 0.37 um from the wider gate's poly edge, legal from 0.355 to 0.385 um
     - see `Diffusion steps`_
   * - poly contact rows
     - 1.605 and 1.95 um
     - 0.19 um from N diffusion, 0.235 um from P diffusion, far enough apart
       for two li1 wires
   * - nwell
     - full width, 1.80 to 4.37 um
     - nwells of flipped rows facing across VGND are 3.6 um apart (nwell.8
       asks 2.0 um), and merge across VPWR
   * - hvi
     - full width, -0.385 to 4.37 um
     - covers the cell outline and the nwell, and encloses the tap cell's P+
       tap below VGND by 0.18 um (diff/tap.22)
   * - hvntm
     - full width, 0.39 to 1.55 um, in every cell
     - encloses the N band by 0.185 um or more, bands facing across VGND are
       0.78 um apart (hvntm.2 asks 0.7 um)
   * - nsdm
     - full width, 0.45 to 1.455 um
     - 
   * - psdm
     - full width, 2.145 to 4.26 um
     - 
   * - side edges
     - diffusion 0.165 um, tap 0.205 um, poly 0.47 um and li1 0.205 um from
       each side edge at least
     - nwell, hvi and hvntm cross both 0.6 um side strips whole
   * - pins
     - li1, each covering two usable met1 tracks with room for an mcon
     - 
   * - tap cell
     - uf_tap_1, 0.96 um wide
     - P+ tap 0.55 x 0.41 um centred on the VGND edge, N+ tap 0.30 x 0.41 um
       at 3.125 to 3.535 um
   * - tap columns
     - 58 sites (27.84 um) apart, lined up in every row
     - see `The tap cell`_

The tap cell
------------

The cells are tapless. Their bodies are the ports VNB and VPB, and uf_tap_1
ties the substrate to VGND and the nwell to VPWR. In the block, taps stand in
columns 58 sites (27.84 um) apart that line up from row to row in every row,
the first and last rows included. No diffusion is then more than 13.44 um
from a tap in its own row, and 26.88 um stays clear between two taps, so the
widest row cell (26.40 um) fits. The block platform places the taps with its
own script, which is not built yet and comes with the PRBS block.

OpenROAD's ``tapcell -distance 14`` is not used. It places a checkerboard,
and on a 10-row test floorplan it put taps 13.44 um apart in the first and
last rows, which leaves 12.48 um clear there, too little for any flop.

The P+ tap straddles the VGND edge, under the li1 rail, which covers its
contact. The hvntm band of every cell starts 0.39 um above the VGND edge, so
the tap keeps 0.185 um from it, and it keeps 0.37 um from the N band of the
flipped row below. Because the tap sits outside the band, the band is never
cut, and the tap cell carries it like any other cell.

The band is kept whole because a cut over the tap fails in abutment. A cut
across the whole 0.96 um tap leaves a 0.48 um wide neck of hvntm in a
uf_fill_1 placed between two taps, which signoff's abutment check builds and
which fails hvntm.1 (width 0.7 um). A cut narrower than the tap leaves
slivers of hvntm in the tap itself, and a tap wide enough for 0.7 um on each
side of the cut (2.4 um) leaves only 25.44 um between taps, too little for a
26.40 um cell. The abutment run that showed the neck is given in
:doc:`design_review`, finding R2.

Diffusion steps
---------------

Where neighbouring fingers of unequal width share a diffusion, the wider
finger's diffusion is carried past the shared contact slot and steps down to
the narrower finger 0.37 um from the wider gate's poly edge. A step is legal
from 0.355 to 0.385 um, for these reasons:

* poly.7 asks 0.25 um of diffusion beyond the wider gate.
* The contacts of the shared slot reach 0.315 um from the wider gate and
  need 0.04 um of diffusion enclosure (licon.5a).
* poly.4 keeps the step 0.075 um from the narrower gate's poly, whose edge
  stands 0.46 um from the wider gate's.

utfold measures every step from the drawn diffusion, and the build refuses a
cell whose step falls outside the window. ``tests/test_steps.py`` holds the
steps of the two-stage test cell ``tests/cases/steps/buf_steps.spice`` at
0.37 um on both bands and in both column orders, and moves a step to each
end of the window and just past it.

The window was tried on 2026-12-19 with ``signoff run --only drc`` on
buf_steps placed beside uf_tap_1, with the step moved to each distance
below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - step from the wider gate's poly edge
     - drc check
   * - 0.23 um (the earlier step, midway between the gates)
     - fails Magic's poly.7 on both bands (3 markers on P, 2 on N)
   * - 0.350 um
     - passes
   * - 0.355 um
     - passes
   * - 0.385 um
     - passes
   * - 0.390 um
     - fails Magic's poly.4 (4 markers)

Note that 0.350 um passed as well. utfold keeps the shared slot's contacts
inside the narrower finger, so a short step leaves no contact outside the
diffusion and licon.5a does not fire on the cells that utfold draws. The
lower end of the window is the plan's margin, not a rule that these runs
reach.

Side strips
-----------

Every cell keeps the distances of the table from its side edges, so any two
cells abut cleanly in any flip. ``utfold.edges`` checks each built cell's two
0.6 um side strips against the template: the nwell, hvi and hvntm bands must
cross each strip whole at the template's heights, the li1 and met1 rails must
run through, and diffusion, tap, poly and li1 must keep the stated distance
from the edge. ``tests/test_edges.py`` runs it on every cell.

Thick-oxide marker
------------------

Every diffusion and tap of the library must lie inside hvi (75/20) with
0.18 um to spare (diff/tap.22). Within a row the bands of neighbouring cells
merge, so the rule binds at the outer edges of an array. The tap cell's P+
tap reaches 0.205 um below VGND, and the band therefore starts at -0.385 um.
Above VPWR the band runs 0.30 um past the edge, where no tap lies.

The kit's KLayout deck that ``signoff run`` applies has no rule for this
enclosure, so ``utfold.hvi`` tests it in KLayout with the rule's own numbers
(``utfold/hvi.drc``). It also reports any diffusion or tap outside hvi.
``tests/test_hvi.py`` runs it on every cell between taps in one row, on three
abutted rows (mirrored, upright, mirrored), whose junctions and outer edges
are both a VGND and a VPWR edge, and on the routed PRBS block. On
2026-12-24 the kit's other KLayout deck, run by hand with its front-end
rules switched on, agreed with ``utfold.hvi``. On the two row arrays with
the band starting at -0.35 um it found 14 and 2 markers of hvdifftap.22 and
nothing else, and on the arrays and the routed block of commit 334d47c it
found no marker of any rule.

At the side edges the band stops at the outline, and diffusion keeps only
0.165 um from it, so a cell with diffusion must not end a row with nothing
beside it. Begin and end every row with uf_tap_1 or a fill cell, which have
no diffusion near their sides. The same test checks each cell with nothing
beside it, where the tap and fill cells pass and the nine others fail, as a
listed expected failure. The block platform places no end cell yet, which
``signoff/pending`` lists as ``plan:row-ends``.
