# ==============================================================================
# lna.py  Layout of the differential cascode LNA
# ==============================================================================

from core import Mirror

# ---- device sizes ------------------------------------------------------------
NPN_NX          = 4          # Xq1p Xq1n Xq2p Xq2n
BLOCK_SIDE      = 26.0       # Xblkp Xblkn, um
EMITTER_SIDE    = 13.0       # Xinep Xinen, um
CAL_SIDE        = 3.4        # Xcalp Xcaln, um
BYPASS_SIDE     = 32.0       # Xbyp, um
FEED_W          = 1.0        # Xrbp Xrbn, um
FEED_L          = 5.6
MUTE_W          = 120.0      # Xmute, um
MUTE_L          = 0.13
MUTE_NG         = 12
GATE_FEED_W     = 0.5        # Xrmg, um
GATE_FEED_L     = 9.6

# ---- floorplan, p side at negative x, um --------------------------------------
Q_CENTER_X      = -10.0      # emitter row centre of Q1p and Q2p
Q1_Y            = 0.0
Q2_Y            = 7.45
BLOCK_RIGHT     = -8.5       # Xblkp bottom plate, inner and top edges
BLOCK_TOP       = -9.8
EMITTER_RIGHT   = -17.4      # Xinep bottom plate, inner and lower edges
EMITTER_BOTTOM  = -2.0
CAL_X           = -17.0      # Xcalp MIM, lower left corner
CAL_Y           = -8.5
FEED_X          = -2.5       # Xrbp centre
BASE_X          = -10.5      # base strap down to the DC block, inside its top plate
BYPASS_BOTTOM   = 13.9       # Xbyp bottom plate, lower edge
MUTE_TOP        = -8.5
MUTE_BUS        = (1.1, 1.7) # beyond the finger ends
MUTE_TIE        = 3.1
PAD_VIA_Y       = -6.0
RING            = 2.0
RING_GAP        = 1.0

# ---- npn13G2 pins, from the first emitter --------------------------------------
PITCH           = 1.85
ROW_LEFT        = -0.925
ROW_RIGHT       = 0.925 + PITCH * (NPN_NX - 1)
BASE_RIGHT      = 0.975 + PITCH * (NPN_NX - 1)
EMITTER_ROW     = (-0.785, 0.77)
COLLECTOR       = (1.02, 1.46)
BASE            = (-1.26, -1.02)

# ---- kit geometry --------------------------------------------------------------
PLATE_MARGIN    = 0.6        # cap_cmim bottom plate beyond the MIM
TOP_INSET       = 0.4        # cap_cmim top plate inside the MIM, at most
SMALL_INSET     = 0.44       # top plate inset of the calibration cap
FINGER_PITCH    = 0.51       # nmos, l = 0.13 um
GATE_OVERHANG   = 0.18
CONTACT_END     = 0.28       # rppd head, body end to contact centre
VIA_PITCH       = 0.41
STRAP_W         = 0.3        # Metal2 strap over a stripe


def microns(value):
    return f"{value:g}u"


def draw(drawing):
    top = drawing.layout.create_cell("lna")
    half = Mirror(drawing, top)

    def rect(layer, x1, y1, x2, y2):
        drawing.rect(top, layer, x1, y1, x2, y2)

    # ---- devices -------------------------------------------------------------
    npn = drawing.device("npn13G2", Nx=NPN_NX)
    block = drawing.device("cmim", w=microns(BLOCK_SIDE), l=microns(BLOCK_SIDE))
    emitter_cap = drawing.device("cmim", w=microns(EMITTER_SIDE), l=microns(EMITTER_SIDE))
    cal = drawing.device("cmim", w=microns(CAL_SIDE), l=microns(CAL_SIDE))
    bypass = drawing.device("cmim", w=microns(BYPASS_SIDE), l=microns(BYPASS_SIDE))
    feed = drawing.device("rppd", w=microns(FEED_W), l=microns(FEED_L))
    gate_feed = drawing.device("rppd", w=microns(GATE_FEED_W), l=microns(GATE_FEED_L))
    mute = drawing.device("nmos", w=microns(MUTE_W), l=microns(MUTE_L), ng=MUTE_NG)

    collector_vias = drawing.via_stack("Metal1", "Metal2", columns=4 * NPN_NX, rows=1)
    m1_tm1 = drawing.via_stack("Metal1", "TopMetal1")
    m1_m5 = drawing.via_stack("Metal1", "Metal5")
    m2_m5 = drawing.via_stack("Metal2", "Metal5", columns=4, rows=4)
    m5_tm1 = drawing.device("via_stack", b_layer="Metal5", t_layer="TopMetal1",
                            vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
    poly_m1 = drawing.via_stack("GatPoly", "Metal1", columns=1, rows=1)

    # ---- input pair and cascode ----------------------------------------------
    q_origin = Q_CENTER_X - PITCH * (NPN_NX - 1) / 2
    row_left = q_origin + ROW_LEFT
    row_right = q_origin + ROW_RIGHT
    half.place(npn, q_origin, Q1_Y)
    half.place(npn, q_origin, Q2_Y)

    # Q1 collector to Q2 emitter
    half.place(collector_vias, Q_CENTER_X, Q1_Y + sum(COLLECTOR) / 2)
    half.rect("Metal2", row_left, Q1_Y + COLLECTOR[0], row_right, Q2_Y + EMITTER_ROW[0] + 0.1)

    # tank taps
    out_y = Q2_Y + sum(COLLECTOR) / 2
    half.place(collector_vias, Q_CENTER_X, out_y)
    half.rect("Metal2", row_left, out_y - 0.16, row_right, out_y + 1.5)
    half.label("Metal2", ("outp", "outn"), Q_CENTER_X, out_y + 1.0)

    # ---- cascode bases and bypass --------------------------------------------
    cas_y = Q2_Y + BASE[0]
    cas_via_y = BYPASS_BOTTOM - 1.3
    half.rect("Metal1", q_origin + BASE_RIGHT - 0.1, cas_y, 0, Q2_Y + BASE[1])
    rect("Metal1", -0.5, cas_y, 0.5, cas_via_y)
    drawing.place(top, m1_tm1, 0, cas_via_y)
    drawing.label(top, "Metal1", "vcas", 0, cas_y + 1.0)

    bypass_x = -BYPASS_SIDE / 2
    bypass_y = BYPASS_BOTTOM + PLATE_MARGIN
    bypass_top = bypass_y + BYPASS_SIDE + PLATE_MARGIN
    drawing.place(top, bypass, bypass_x, bypass_y)
    rect("TopMetal1", -0.82, cas_via_y - 0.82, 0.82, bypass_y + TOP_INSET + 1.0)

    # ---- emitters and input-to-emitter caps -----------------------------------
    # The emitter row is widened over the base strip so that 2.5 mA leaves it
    # through more than 2.5 um of Metal2.
    emitter_x = EMITTER_RIGHT - PLATE_MARGIN - EMITTER_SIDE
    emitter_y = EMITTER_BOTTOM + PLATE_MARGIN
    half.place(emitter_cap, emitter_x, emitter_y)
    half.rect("Metal2", row_left - 0.3, Q1_Y + EMITTER_ROW[0], row_left + 0.1, Q1_Y + EMITTER_ROW[1])
    half.rect("Metal2", row_left - 0.3, Q1_Y - 1.8, row_right, Q1_Y + EMITTER_ROW[0] + 0.1)
    half.rect("Metal2", EMITTER_RIGHT + 0.2, Q1_Y - 1.25, row_left - 0.3, Q1_Y + 1.25)

    degeneration_via_x = EMITTER_RIGHT + 1.2
    half.rect("Metal5", EMITTER_RIGHT - 0.1, Q1_Y - 0.9, degeneration_via_x + 0.9, Q1_Y + 0.9)
    half.place(m2_m5, degeneration_via_x, Q1_Y)
    half.label("Metal2", ("degp", "degn"), EMITTER_RIGHT + 0.6, Q1_Y - 0.9)

    # ---- DC block and pad node ------------------------------------------------
    block_x = BLOCK_RIGHT - PLATE_MARGIN - BLOCK_SIDE
    block_y = BLOCK_TOP - PLATE_MARGIN - BLOCK_SIDE
    half.place(block, block_x, block_y)

    pad_x = emitter_x + EMITTER_SIDE / 2
    half.rect("Metal5", pad_x - 0.73, BLOCK_TOP - 0.2, pad_x + 0.73, PAD_VIA_Y)
    half.place(m5_tm1, pad_x, PAD_VIA_Y)
    half.rect("TopMetal1", pad_x - 1.05, PAD_VIA_Y, pad_x + 1.05, emitter_y + TOP_INSET + 1.0)
    half.label("TopMetal1", ("inp", "inn"), pad_x, PAD_VIA_Y + 2.0)

    # ---- base node -------------------------------------------------------------
    base_via_y = Q1_Y - 2.4
    block_plate_top = BLOCK_TOP - PLATE_MARGIN - TOP_INSET
    half.place(m1_tm1, BASE_X, base_via_y)
    half.rect("Metal1", BASE_X - 0.35, base_via_y, BASE_X + 0.35, Q1_Y + BASE[1])
    half.rect("TopMetal1", BASE_X - 0.82, block_plate_top - 1.0, BASE_X + 0.82, base_via_y)

    half.place(cal, CAL_X, CAL_Y)
    half.rect("TopMetal1", CAL_X + SMALL_INSET, CAL_Y + SMALL_INSET, Q_CENTER_X,
              CAL_Y + CAL_SIDE - SMALL_INSET)
    half.rect("Metal5", CAL_X - 2.5, CAL_Y + 1.0, CAL_X - PLATE_MARGIN + 0.1, CAL_Y + 2.4)
    half.label("Metal5", ("calp", "caln"), CAL_X - 2.0, CAL_Y + 1.7)

    # ---- base feed ---------------------------------------------------------------
    feed_top = Q1_Y + sum(BASE) / 2 + 0.03
    feed_y = feed_top - FEED_L - CONTACT_END
    vbl_y = feed_y - CONTACT_END
    feed_left = FEED_X - FEED_W / 2
    half.place(feed, feed_left, feed_y)
    half.rect("Metal1", q_origin + BASE_RIGHT - 0.1, feed_top - 0.15, feed_left + FEED_W - 0.02,
              feed_top + 0.15)
    rect("Metal1", feed_left + 0.02, vbl_y - 0.15, -feed_left - 0.02, vbl_y + 0.15)
    drawing.label(top, "Metal1", "vbl", 0, vbl_y)

    # ---- antenna mute ------------------------------------------------------------
    # One device across the axis, fingers horizontal. Its stripes alternate
    # between the pads, so inn takes one stripe more than inp.
    finger_w = MUTE_W / MUTE_NG
    bus = (finger_w / 2 + MUTE_BUS[0], finger_w / 2 + MUTE_BUS[1])
    mute_bottom = MUTE_TOP - (MUTE_NG * FINGER_PITCH + 0.3)
    drawing.place(top, mute, finger_w / 2, mute_bottom, rotation=1)

    # Each stripe gets Metal2 over its bus's half only. Over the whole stripe,
    # the straps of neighbouring stripes added 28 fF across the port.
    reach = (0.35, finger_w / 2 - 0.3)
    columns = int((reach[1] - reach[0] - 0.19) // VIA_PITCH) + 1
    stripe_vias = drawing.via_stack("Metal1", "Metal2", columns=columns, rows=1)
    for index in range(MUTE_NG + 1):
        stripe_y = mute_bottom + 0.07 + FINGER_PITCH * index
        side = -1 if index % 2 else 1
        rect("Metal1", side * finger_w / 2, stripe_y, side * bus[0], stripe_y + 0.16)
        drawing.place(top, stripe_vias, side * sum(reach) / 2, stripe_y + 0.08)
        rect("Metal2", side * reach[0], stripe_y + 0.08 - STRAP_W / 2,
             side * bus[1], stripe_y + 0.08 + STRAP_W / 2)
    half.rect("Metal1", -bus[1], mute_bottom, -bus[0], MUTE_TOP)
    half.rect("Metal2", -bus[1], mute_bottom, -bus[0], MUTE_TOP)

    mute_via_y = MUTE_TOP - 1.5
    half.place(m1_m5, -sum(bus) / 2, mute_via_y)
    half.rect("Metal5", BLOCK_RIGHT - 0.2, mute_via_y - 0.4, -bus[0] + 0.1, mute_via_y + 0.4)

    # gate straps and feed
    strap = (finger_w / 2 + GATE_OVERHANG, finger_w / 2 + GATE_OVERHANG + 0.3)
    last_finger = mute_bottom + 0.34 + FINGER_PITCH * (MUTE_NG - 1) + MUTE_L
    gate_y = mute_bottom - 0.35
    half.rect("GatPoly", -strap[1], gate_y - 0.15, -strap[0], last_finger)
    half.place(poly_m1, -sum(strap) / 2, gate_y)
    rect("Metal1", -strap[1] + 0.02, gate_y - 0.08, strap[1] - 0.02, gate_y + 0.08)

    gate_feed_top = gate_y - 0.9
    gate_feed_y = gate_feed_top - GATE_FEED_L - 0.43
    drawing.place(top, gate_feed, -GATE_FEED_W / 2, gate_feed_y)
    rect("Metal1", -GATE_FEED_W / 2 + 0.02, gate_feed_top - 0.3, GATE_FEED_W / 2 - 0.02, gate_y + 0.08)
    drawing.label(top, "Metal1", "mute", 0, gate_feed_y - CONTACT_END)

    # ---- substrate ties and gnd -------------------------------------------------
    left = min(emitter_x, block_x) - PLATE_MARGIN - RING_GAP - RING
    bottom = block_y - PLATE_MARGIN - RING_GAP - RING
    upper = bypass_top + RING_GAP
    half.rect("Metal1", left, bottom, left + RING, upper + RING)
    rect("Metal1", left, bottom, -left, bottom + RING)
    rect("Metal1", left, upper, -left, upper + RING + 0.4)

    side_tie = drawing.device("ptap1", w="1u", l=microns(upper - bottom - 2 * RING - 1.0))
    cross_tie = drawing.device("ptap1", w="1u", l=microns(-2 * left - 2.0))
    half.place(side_tie, left + 0.5, bottom + RING + 0.5)
    drawing.place(top, cross_tie, -left - 1.0, bottom + 0.5, rotation=1)
    drawing.place(top, cross_tie, -left - 1.0, upper + 1.4, rotation=1)

    # ties beside the mute switch
    mute_tie = drawing.device("ptap1", w="1u", l=microns(MUTE_TOP - mute_bottom))
    tie_x = -(finger_w / 2 + MUTE_TIE)
    half.place(mute_tie, tie_x - 1.0, mute_bottom)
    half.rect("Metal1", tie_x - 0.92, bottom + 1.0, tie_x - 0.08, mute_bottom + 0.5)

    # bypass bottom plate to the ring
    rect("Metal5", bypass_x + 2.0, bypass_top - 0.2, -bypass_x - 2.0, upper + 0.8)
    for index in range(4):
        half.place(m1_m5, -2.0 - 3.5 * index, upper + 0.4)
    drawing.label(top, "Metal1", "gnd", 0, bottom + 1.0)

    return top
