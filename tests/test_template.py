# Template numbers

from utfold import template as t


def test_nine_met1_tracks_clear_of_rails():
    clear = []
    for index in range(t.MET1_TRACKS):
        y = t.met1_track(index)
        low = y - t.MET1_WIDTH // 2
        high = y + t.MET1_WIDTH // 2
        if (low - t.RAIL_MET1_HALF >= t.MET1_SPACE
                and t.ROW_HEIGHT - t.RAIL_MET1_HALF - high >= t.MET1_SPACE):
            clear.append(index)
    assert clear == list(t.MET1_USABLE)
    assert len(clear) == 9
    assert t.met1_track(t.MET1_TRACKS - 1) < t.ROW_HEIGHT


def test_wells_facing_across_vgnd():
    # nwells of flipped rows face each other across VGND (HV nwell spacing 2.0 um)
    assert t.NWELL[0] >= t.um(1.0)
    assert 2 * t.NWELL[0] >= t.um(2.0)
    assert t.NWELL[1] > t.ROW_HEIGHT
    assert t.HVI[0] <= 0 and t.HVI[1] >= t.NWELL[1]


def test_hvntm_band():
    # facing bands (hvntm.2), enclosure of the N band, and room around the P+ tap
    assert 2 * t.HVNTM[0] >= t.um(0.7)
    assert t.HVNTM[1] - t.HVNTM[0] >= t.um(0.7)
    assert t.N_BOTTOM - t.HVNTM[0] >= t.um(0.185)
    assert t.HVNTM[1] - t.N_TOP >= t.um(0.185)
    assert t.HVNTM[0] - t.P_TAP[3] >= t.um(0.185)
    assert t.HVNTM[1] < t.NWELL[0]


def test_p_tap_clear_of_facing_n_band():
    assert t.N_BOTTOM + t.P_TAP[3] >= t.um(0.37)
    assert -t.P_TAP[1] == t.P_TAP[3]


def test_band_heights():
    assert t.MAX_FINGER[t.NFET] == t.um(0.755)
    assert t.MAX_FINGER[t.PFET] == t.um(1.50)
    assert t.NWELL[0] - t.N_TOP >= t.um(0.34)
    assert t.P_BOTTOM - t.NWELL[0] >= t.um(0.33)


def test_poly_contact_rows():
    low, high = t.POLY_ROWS
    half = t.CONTACT // 2
    assert low - half - t.N_TOP >= t.um(0.19)
    assert t.P_BOTTOM - high - half >= t.um(0.235)
    assert high - low >= t.LI1_WIDTH + t.LI1_SPACE


def test_widest_cell():
    assert t.cell_width(27) <= t.MAX_CELL_WIDTH < t.cell_width(28)
    assert t.cell_width(27) <= t.TAP_PITCH - t.TAP_WIDTH


def test_laygo2_grids():
    assert list(t.PLACEMENT[3, 1]) == [3 * t.SITE_WIDTH, t.ROW_HEIGHT]
    assert t.LI1_X[2][0] == t.LI1_OFFSET + 2 * t.LI1_PITCH
    assert t.MET1_Y[12][0] == t.ROW_HEIGHT + t.MET1_OFFSET + t.MET1_PITCH
    assert t.gate_x(1) == t.um(1.68) and t.slot_x(1, 2) == t.um(1.20)
