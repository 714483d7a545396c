# Row template

import laygo2

# All lengths are integer nanometres.


def um(value):
    return int(round(value * 1000))


# sky130 GDS layers
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "boundary": (235, 4),
}

LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "nwell": (64, 5),
    "pwell": (64, 59),
}

PINS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "nwell": (64, 16),
    "pwell": (122, 16),
}

# row and site
ROW_HEIGHT = um(4.07)
SITE_WIDTH = um(0.48)
SITE_NAME = "utfold_hv"
MAX_CELL_WIDTH = um(27.0)

# routing tracks
MET1_PITCH = um(0.37)
MET1_OFFSET = um(0.185)
MET1_TRACKS = 11
MET1_USABLE = range(1, 10)
LI1_PITCH = um(0.48)
LI1_OFFSET = um(0.24)

# rails, centred on the cell edges
RAIL_MET1_HALF = um(0.24)
RAIL_LI1_HALF = um(0.085)

# gate columns
GATE_LENGTH = um(0.5)
EDGE_CONTACT = um(0.29)

# diffusion bands
N_BOTTOM = um(0.575)
N_TOP = um(1.33)
P_BOTTOM = um(2.27)
P_TOP = um(3.77)
MIN_FINGER = um(0.42)

# where fingers of unequal width share a diffusion, the step stands this far from the wider
# gate's poly edge: the shared contacts reach 0.315 um from that edge and need 0.04 um of
# enclosure (licon.5a), and the narrower gate's poly keeps 0.075 um from the step (poly.4)
STEP_WINDOW = (um(0.355), um(0.385))
STEP = um(0.37)

# poly contact rows in the channel
POLY_ROWS = (um(1.605), um(1.95))

# tap cell; its P+ tap straddles the VGND edge below the hvntm band
TAP_WIDTH = um(0.96)
TAP_PITCH = 58 * SITE_WIDTH
P_TAP = (um(0.205), um(-0.205), um(0.755), um(0.205))
N_TAP = (um(0.33), um(3.125), um(0.63), um(3.535))

# full-width bands; below VGND, hvi must reach past the P+ tap by its enclosure (diff/tap.22)
HVI_ENCLOSE = um(0.18)
NWELL = (um(1.80), um(4.37))
HVI = (P_TAP[1] - HVI_ENCLOSE, um(4.37))
HVNTM = (um(0.39), um(1.55))
NSDM = (N_BOTTOM - um(0.125), N_TOP + um(0.125))
PSDM = (P_BOTTOM - um(0.125), ROW_HEIGHT + um(0.19))

# drawing rules
CONTACT = um(0.17)
CONTACT_SPACE = um(0.17)
DIFF_ENCLOSE = um(0.04)
DIFF_ENCLOSE_END = um(0.06)
LI1_ENCLOSE_END = um(0.08)
LI1_WIDTH = um(0.17)
LI1_SPACE = um(0.17)
POLY_ENDCAP = um(0.13)
POLY_ENCLOSE = um(0.05)
NPC_ENCLOSE = um(0.1)
IMPLANT_ENCLOSE = um(0.125)
MCON = um(0.17)
MET1_WIDTH = um(0.14)
MET1_SPACE = um(0.14)
MET1_ENCLOSE_END = um(0.06)

# side strips held equal in every cell: bands that cross the strip, and the least distance
# from a side edge to any other shape
EDGE_STRIP = um(0.6)
EDGE_BANDS = {"nwell": NWELL, "hvi": HVI, "hvntm": HVNTM}
EDGE_RAILS = {"li1": RAIL_LI1_HALF, "met1": RAIL_MET1_HALF}
EDGE_KEEPOUT = {"diff": um(0.165), "tap": um(0.205), "poly": um(0.47), "li1": um(0.205)}

# nfet and pfet models
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MAX_FINGER = {NFET: N_TOP - N_BOTTOM, PFET: P_TOP - P_BOTTOM}


def placement_grid():
    """laygo2 placement grid of sites: one unit is a site in x and a row in y."""
    x = laygo2.OneDimGrid(name="site_x", scope=[0, SITE_WIDTH], elements=[0])
    y = laygo2.OneDimGrid(name="row_y", scope=[0, ROW_HEIGHT], elements=[0])
    return laygo2.PlacementGrid(name=SITE_NAME, vgrid=x, hgrid=y)


def routing_grids():
    """laygo2 grids of the li1 (vertical) and met1 (horizontal) tracks."""
    li1_x = laygo2.OneDimGrid(name="li1_x", scope=[0, LI1_PITCH], elements=[LI1_OFFSET])
    met1_y = laygo2.OneDimGrid(
        name="met1_y", scope=[0, ROW_HEIGHT],
        elements=[MET1_OFFSET + MET1_PITCH * index for index in range(MET1_TRACKS)])
    return li1_x, met1_y


def _routing_grid(name, xs, ys, layers, widths, via):
    """A laygo2 routing grid: vertical wires on xs, horizontal wires on ys, one via."""
    from laygo2.object.grid import CircularMapping, CircularMappingArray

    vertical, horizontal = layers
    vwidth, hwidth = widths
    x_grid = laygo2.OneDimGrid(name=f"{name}_x", scope=xs[0], elements=xs[1])
    y_grid = laygo2.OneDimGrid(name=f"{name}_y", scope=ys[0], elements=ys[1])
    count_x = len(xs[1])
    count_y = len(ys[1])
    template = laygo2.NativeInstanceTemplate(libname="utfold", cellname=via,
                                             bbox=[[-CONTACT // 2, -CONTACT // 2],
                                                   [CONTACT // 2, CONTACT // 2]])
    return laygo2.RoutingGrid(
        name=name, vgrid=x_grid, hgrid=y_grid,
        vwidth=CircularMapping([vwidth] * count_x), hwidth=CircularMapping([hwidth] * count_y),
        vextension=CircularMapping([vwidth // 2] * count_x),
        hextension=CircularMapping([hwidth // 2] * count_y),
        vlayer=CircularMapping([[vertical, "drawing"]] * count_x, dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]] * count_y, dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]] * count_x, dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]] * count_y, dtype=object),
        viamap=CircularMappingArray([[template] * count_y] * count_x, dtype=object),
        xcolor=CircularMapping([None] * count_x, dtype=object),
        ycolor=CircularMapping([None] * count_y, dtype=object),
        vextension0=CircularMapping([vwidth // 2] * count_x),
        hextension0=CircularMapping([hwidth // 2] * count_y))


PLACEMENT = placement_grid()
LI1_X, MET1_Y = routing_grids()

# element anchors: li1 tracks across, the row's origin up
TRACKS = laygo2.PlacementGrid(
    name="tracks", vgrid=laygo2.OneDimGrid(name="track_x", scope=[0, LI1_PITCH], elements=[LI1_OFFSET]),
    hgrid=laygo2.OneDimGrid(name="track_y", scope=[0, ROW_HEIGHT], elements=[0]))


def cell_width(columns):
    """Gate columns sit on every other li1 track, with a site to spare."""
    return int(PLACEMENT[2 * columns + 1, 0][0])


def gate_x(column):
    return int(LI1_X[2 * column + 1][0])


def slot_x(slot, columns):
    """Centre of the diffusion contact between gate columns slot - 1 and slot."""
    if slot == 0:
        return EDGE_CONTACT
    if slot == columns:
        return cell_width(columns) - EDGE_CONTACT
    return int(LI1_X[2 * slot][0])


def met1_track(index):
    return int(MET1_Y[index][0])


# li1 wires run vertically on the li1 tracks and jog on these heights: the usable met1
# tracks, where an mcon can land, and the poly contact rows
LI1_LEVELS = sorted({MET1_OFFSET + MET1_PITCH * index for index in MET1_USABLE} | set(POLY_ROWS))

# routing grids: poly contacts on the gate columns, li1, and met1 over mcon
POLY_GRID = _routing_grid("poly", ([0, 2 * LI1_PITCH], [LI1_OFFSET + LI1_PITCH]),
                          ([0, ROW_HEIGHT], list(POLY_ROWS)), ("poly", "li1"),
                          (GATE_LENGTH, LI1_WIDTH), "licon")
LI1_GRID = _routing_grid("li1", ([0, LI1_PITCH], [LI1_OFFSET]), ([0, ROW_HEIGHT], LI1_LEVELS),
                         ("li1", "li1"), (LI1_WIDTH, LI1_WIDTH), "mcon")
MET1_GRID = _routing_grid("met1", ([0, LI1_PITCH], [LI1_OFFSET]),
                          ([0, ROW_HEIGHT], [MET1_OFFSET + MET1_PITCH * index
                                             for index in range(MET1_TRACKS)]),
                          ("li1", "met1"), (LI1_WIDTH, MET1_WIDTH), "mcon")
