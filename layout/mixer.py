# ==============================================================================
# mixer.py  Layout of the Gilbert mixer
# ==============================================================================

from core import Mirror, db, um

# ---- device sizes (ip/mixer.spice) ----------------------------------------------
VI_NX           = 4          # XQvip XQvin
QUAD_NX         = 2          # XQsw1 to XQsw4
RF_SIDE         = 18.2       # XCinp XCinn, um
LO_SIDE         = 14.1       # XClop XClon, um
DAMP_SIDE       = 10.0       # XCdp XCdn, um
BASE_FEED       = (1.0, 7.5)     # XRbp XRbn, w and l in um
LO_FEED         = (1.0, 7.5)     # XRlop XRlon
LO_TERM         = (4.0, 1.27)    # XRlot
COLLECTOR_FEED  = (6.0, 0.89)    # XRcp XRcn
DAMP_RES        = (2.0, 2.8)     # XRd

# ---- floorplan, p side at negative x, um -----------------------------------------
AXIS_GAP        = 0.74       # between device rings either side of the axis
VI_Y            = 0.0
QUAD_LOW_Y      = 8.0        # lower quad row, collectors up
QUAD_HIGH_Y     = 16.0       # upper quad row, flipped, collectors down
STRAP           = (-9.1, -6.6)   # quad_p strap, V-I collector to quad emitters
BRIDGE          = (0.1, 1.35)    # col_p step across the axis
COLLECTOR_X     = -10.6      # XRcp, turned so its heads stand upright
COLLECTOR_Y     = 10.0
LO_RIGHT        = -15.22     # XClop bottom plate, inner edge
LO_VIA_X        = -14.6
RF_RIGHT        = -12.9      # XCinp bottom plate, inner edge and lower edge
RF_BOTTOM       = -18.2
RF_VIA_X        = -12.5
BASE_FEED_X     = -3.4       # XRbp, left edge
BASE_FEED_Y     = -11.8
TERM_Y          = 20.6       # XRlot, lower edge
TERM_VIA_X      = 3.2
LOP_TRACK       = (21.6, 23.6)
LOP_DROP        = (-18.5, -16.5)
LO_FEED_X       = -24.0
LO_FEED_Y       = 21.0
DAMP_BOTTOM     = 26.0       # XCdp bottom plate, lower edge
DAMP_RES_Y      = 28.0
VLO_BAR         = (38.3, 38.8)
RING            = 2.0
RING_GAP        = 1.0

# ---- npn13G2 pins, from the first emitter ----------------------------------------
PITCH           = 1.85
ROW_LEFT        = -0.925
EMITTER_ROW     = (-0.785, 0.77)
COLLECTOR       = (1.02, 1.46)
BASE            = (-1.26, -1.02)
RING_X          = (-3.15, 3.15)
RING_Y          = (-3.13, 3.58)

# ---- kit geometry ------------------------------------------------------------------
PLATE_MARGIN    = 0.6        # cap_cmim bottom plate beyond the MIM
PLATE_INSET     = 0.12       # cap_cmim top plate inside the MIM
CONTACT_END     = 0.28       # rppd head, body end to contact centre
STACK_PAD       = 0.82       # TopMetal1 half width of a 2 x 2 via stack
M2_SPACE        = 0.25


def microns(value):
    return f"{value:g}u"


def row_right(fingers):
    return -ROW_LEFT + PITCH * (fingers - 1)


def draw(drawing):
    top = drawing.layout.create_cell("mixer")
    half = Mirror(drawing, top)
    rect, one = half.rect, half.one

    # ---- devices -------------------------------------------------------------
    vi = drawing.device("npn13G2", Nx=VI_NX)
    switch = drawing.device("npn13G2", Nx=QUAD_NX)
    rf_cap = drawing.device("cmim", w=microns(RF_SIDE), l=microns(RF_SIDE))
    lo_cap = drawing.device("cmim", w=microns(LO_SIDE), l=microns(LO_SIDE))
    damp_cap = drawing.device("cmim", w=microns(DAMP_SIDE), l=microns(DAMP_SIDE))
    base_feed = drawing.device("rppd", w=microns(BASE_FEED[0]), l=microns(BASE_FEED[1]))
    lo_feed = drawing.device("rppd", w=microns(LO_FEED[0]), l=microns(LO_FEED[1]))
    lo_term = drawing.device("rppd", w=microns(LO_TERM[0]), l=microns(LO_TERM[1]))
    collector_feed = drawing.device("rppd", w=microns(COLLECTOR_FEED[0]), l=microns(COLLECTOR_FEED[1]))
    damp_res = drawing.device("rppd", w=microns(DAMP_RES[0]), l=microns(DAMP_RES[1]))

    vi_collector_vias = drawing.via_stack("Metal1", "Metal2", columns=4 * VI_NX, rows=1)
    quad_collector_vias = drawing.via_stack("Metal1", "Metal2", columns=4 * QUAD_NX, rows=1)
    m2_m3 = drawing.via_stack("Metal2", "Metal3", columns=4 * QUAD_NX, rows=3)
    head_m3 = drawing.via_stack("Metal1", "Metal3", columns=1, rows=5)
    m1_m2 = drawing.via_stack("Metal1", "Metal2", columns=2, rows=1)
    m1_m5 = drawing.via_stack("Metal1", "Metal5")
    m1_tm1 = drawing.via_stack("Metal1", "TopMetal1")
    m1_tm2 = drawing.via_stack("Metal1", "TopMetal2")
    tm1_tm2 = drawing.via_stack("TopMetal1", "TopMetal2", columns=1, rows=1)

    # ---- V-I pair ---------------------------------------------------------------
    vi_x = -AXIS_GAP / 2 - (RING_X[1] + PITCH * (VI_NX - 1))
    vi_left = vi_x + ROW_LEFT
    vi_right = vi_x + row_right(VI_NX)
    vi_middle = (vi_left + vi_right) / 2
    half.place(vi, vi_x, VI_Y)

    # emitters widened over the base strip for 2.5 mA
    rect("Metal2", vi_left, VI_Y - 2.8, vi_right, VI_Y + EMITTER_ROW[1])
    half.label("Metal2", ("degp", "degn"), vi_middle, VI_Y - 2.0)

    # collectors up to the quad straps
    half.place(vi_collector_vias, vi_middle, VI_Y + sum(COLLECTOR) / 2)
    rect("Metal2", vi_left, VI_Y + COLLECTOR[0], vi_right, VI_Y + 3.0)

    # ---- switching quad -----------------------------------------------------------
    # Rows are mirror pairs: XQsw1 (upper) and XQsw2 (lower) on the p side,
    # XQsw4 and XQsw3 opposite, so the collectors meet in the middle channel
    # crosswise and each base row is one LO net.
    quad_x = -AXIS_GAP / 2 - (RING_X[1] + PITCH * (QUAD_NX - 1))
    quad_left = quad_x + ROW_LEFT
    quad_right = quad_x + row_right(QUAD_NX)
    quad_middle = (quad_left + quad_right) / 2
    low, high = QUAD_LOW_Y, QUAD_HIGH_Y
    half.place(switch, quad_x, low)
    half.place(switch, quad_x, high, mirror=True)

    # emitters to the strap from the V-I collector
    rect("Metal2", STRAP[0], VI_Y + COLLECTOR[0], STRAP[1], high - EMITTER_ROW[0])
    rect("Metal2", STRAP[1] - 0.1, low + EMITTER_ROW[0], quad_left, low + EMITTER_ROW[1])
    rect("Metal2", STRAP[1] - 0.1, high - EMITTER_ROW[1], quad_left, high - EMITTER_ROW[0])

    # collector strips in the channel
    strip_low = (low + COLLECTOR[0], low + COLLECTOR[0] + 1.3)
    strip_high = (high - COLLECTOR[0] - 1.3, high - COLLECTOR[0])
    half.place(quad_collector_vias, quad_middle, low + sum(COLLECTOR) / 2)
    half.place(quad_collector_vias, quad_middle, high - sum(COLLECTOR) / 2)
    rect("Metal2", quad_left, strip_low[0], quad_right, strip_low[1])
    rect("Metal2", quad_left, strip_high[0], quad_right, strip_high[1])

    # col_p steps down across the axis on Metal2, col_n up on Metal3
    one("Metal2", quad_right, strip_high[0], BRIDGE[1], strip_high[1])
    one("Metal2", BRIDGE[0], strip_low[0], BRIDGE[1], strip_high[1])
    one("Metal2", BRIDGE[0], strip_low[0], -quad_right, strip_low[1])
    one("Metal3", -BRIDGE[1], strip_high[0], -quad_left, strip_high[1])
    one("Metal3", -BRIDGE[1], strip_low[0], -BRIDGE[0], strip_high[1])
    one("Metal3", quad_left, strip_low[0], -BRIDGE[0], strip_low[1])
    half.place(m2_m3, quad_middle, sum(strip_high) / 2)
    drawing.place(top, m2_m3, quad_middle, sum(strip_low) / 2)

    # collector exits to the feeds
    exit_low = strip_high[1] - 2.4
    rect("Metal3", COLLECTOR_X, strip_high[0], quad_right, strip_high[1])
    rect("Metal3", COLLECTOR_X, exit_low, STRAP[1], strip_high[1])

    # base rows, lob_p above and lob_n below
    lob_p = (high - BASE[1], high - BASE[1] + 0.48)
    lob_n = (low + BASE[1] - 0.48, low + BASE[1])
    one("Metal1", LO_VIA_X - 0.35, lob_p[0], 0.05 - quad_left, lob_p[1])
    one("Metal1", quad_left - 0.05, lob_n[0], -LO_VIA_X + 0.35, lob_n[1])

    # ---- collector feeds ---------------------------------------------------------------
    feed_height = COLLECTOR_FEED[0]
    half.place(collector_feed, COLLECTOR_X, COLLECTOR_Y, rotation=1)
    inner_head = COLLECTOR_X + CONTACT_END
    outer_head = COLLECTOR_X - COLLECTOR_FEED[1] - CONTACT_END
    half.place(head_m3, inner_head, (exit_low + strip_high[1]) / 2)

    if_via_y = COLLECTOR_Y + feed_height / 2
    half.place(m1_tm1, outer_head, if_via_y)

    # ---- IF damper ----------------------------------------------------------------------
    damp_plate_left = outer_head - STACK_PAD
    damp_x = damp_plate_left - PLATE_INSET
    damp_y = DAMP_BOTTOM + PLATE_MARGIN
    half.place(damp_cap, damp_x, damp_y)
    rect("TopMetal1", outer_head - STACK_PAD, if_via_y - STACK_PAD, outer_head + STACK_PAD,
         damp_y + PLATE_INSET + 1.0)
    half.label("TopMetal1", ("ifp", "ifn"), outer_head, if_via_y + 4.0)

    # midpoint across the axis and through XRd to gnd
    damp_inner = damp_x + DAMP_SIDE + PLATE_MARGIN
    res_bottom = DAMP_RES_Y - CONTACT_END
    one("Metal5", damp_inner - 0.2, DAMP_BOTTOM, -damp_inner + 0.2, res_bottom + 0.31)
    half.single(damp_res, -DAMP_RES[0] / 2, DAMP_RES_Y)
    half.single(m1_m5, 0, res_bottom)

    # ---- LO coupling and termination ------------------------------------------------
    lo_x = LO_RIGHT - PLATE_MARGIN - LO_SIDE
    lo_y = (low + high) / 2 - LO_SIDE / 2
    half.place(lo_cap, lo_x, lo_y)
    lo_top = lo_y + LO_SIDE + PLATE_MARGIN
    half.label("TopMetal1", ("lop", "lon"), lo_x + LO_SIDE / 2, lo_y + LO_SIDE / 2)

    # bottom plates to the base rows
    lob_p_y = sum(lob_p) / 2
    lob_n_y = sum(lob_n) / 2
    half.single(m1_m5, LO_VIA_X, lob_p_y)
    half.single(m1_m5, -LO_VIA_X, lob_n_y)
    one("Metal5", LO_RIGHT - 0.2, lob_p_y - 0.31, LO_VIA_X + 0.35, lob_p_y + 0.31)
    one("Metal5", -LO_RIGHT + 0.2, lob_n_y - 0.31, -LO_VIA_X - 0.35, lob_n_y + 0.31)

    # termination across the axis, fed on TopMetal2
    term_x = LO_TERM[1] / 2
    half.single(lo_term, term_x, TERM_Y, rotation=1)
    term_head = term_x + CONTACT_END
    term_middle = TERM_Y + LO_TERM[0] / 2
    rect("Metal1", -term_head - 0.15, term_middle - 1.0, -TERM_VIA_X - 0.35, term_middle + 1.0)
    half.place(m1_tm2, -TERM_VIA_X, term_middle)
    rect("TopMetal2", LOP_DROP[0], LOP_TRACK[0], -TERM_VIA_X, LOP_TRACK[1])
    plate_top = lo_y + LO_SIDE - PLATE_INSET
    rect("TopMetal2", LOP_DROP[0], plate_top - 4.2, LOP_DROP[1], LOP_TRACK[1])
    for drop in (plate_top - 1.15, plate_top - 3.15):
        half.place(tm1_tm2, sum(LOP_DROP) / 2, drop)

    # quad base feeds from vlo
    feed_x = LO_FEED_X + LO_FEED[0] / 2
    feed_bottom = LO_FEED_Y - CONTACT_END
    feed_top = LO_FEED_Y + LO_FEED[1] + CONTACT_END
    half.place(lo_feed, LO_FEED_X, LO_FEED_Y)
    half.place(m1_m5, feed_x, feed_bottom - 0.1)
    rect("Metal5", feed_x - 0.35, lo_top - 0.2, feed_x + 0.35, feed_bottom + 0.21)
    rect("Metal1", LO_FEED_X + 0.02, feed_top, LO_FEED_X + LO_FEED[0] - 0.02, sum(VLO_BAR) / 2)
    half.place(m1_m2, feed_x, sum(VLO_BAR) / 2)
    one("Metal2", feed_x - 0.35, VLO_BAR[0], -feed_x + 0.35, VLO_BAR[1])
    drawing.label(top, "Metal2", "vlo", 0, sum(VLO_BAR) / 2)

    # ---- RF coupling and V-I bias ----------------------------------------------------
    rf_x = RF_RIGHT - PLATE_MARGIN - RF_SIDE
    rf_y = RF_BOTTOM + PLATE_MARGIN
    half.place(rf_cap, rf_x, rf_y)
    half.label("TopMetal1", ("inp", "inn"), rf_x + RF_SIDE / 2, rf_y + RF_SIDE / 2)

    base_y = VI_Y + sum(BASE) / 2
    half.place(m1_m5, RF_VIA_X, base_y - 0.1)
    rect("Metal5", RF_RIGHT - 0.2, base_y - 0.41, RF_VIA_X + 0.35, base_y + 0.21)
    rect("Metal1", RF_VIA_X - 0.35, VI_Y + BASE[0] - 0.19, vi_left + 0.2, VI_Y + BASE[1])

    base_feed_top = BASE_FEED_Y + BASE_FEED[1] + CONTACT_END
    half.place(base_feed, BASE_FEED_X, BASE_FEED_Y)
    rect("Metal1", BASE_FEED_X + 0.2, base_feed_top, vi_right + 0.05, VI_Y + BASE[1])
    vbm_y = BASE_FEED_Y - CONTACT_END
    one("Metal1", BASE_FEED_X + 0.02, vbm_y - 0.15, -BASE_FEED_X - 0.02, vbm_y + 0.15)
    drawing.label(top, "Metal1", "vbm", 0, vbm_y)

    # ---- substrate ties and gnd -----------------------------------------------------
    left = rf_x - PLATE_MARGIN - RING_GAP - RING
    bottom = RF_BOTTOM - RING_GAP - RING
    upper = VLO_BAR[1] + RING_GAP
    rect("Metal1", left, bottom, left + RING, upper + RING)
    one("Metal1", left, bottom, -left, bottom + RING)
    one("Metal1", left, upper, -left, upper + RING)

    side_tie = drawing.device("ptap1", w="1u", l=microns(round(upper - bottom - 2 * RING - 1.0, 2)))
    cross_tie = drawing.device("ptap1", w="1u", l=microns(round(-2 * left - 2.0, 2)))
    half.place(side_tie, left + 0.5, bottom + RING + 0.5)
    half.single(cross_tie, -left - 1.0, bottom + 0.5, rotation=1)
    half.single(cross_tie, -left - 1.0, upper + 0.5, rotation=1)

    # XRd to the upper side of the ring
    damp_top = DAMP_RES_Y + DAMP_RES[1] + CONTACT_END
    one("Metal1", -DAMP_RES[0] / 2 + 0.02, damp_top, DAMP_RES[0] / 2 - 0.02, upper + 0.5)
    drawing.label(top, "Metal1", "gnd", 0, bottom + 1.0)

    return top
