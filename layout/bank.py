# ==============================================================================
# bank.py  Four-bit differential MIM capacitor bank of the tank
# ==============================================================================

import math

from core import db, um

# ---- device sizes (ip/bank.spice) --------------------------------------------
# bit: (cap side, switch w, switch ng, rppd w, rppd l)
BITS = [
    ("6.76u",  "30u",  2,  "0.5u", "26.5u"),
    ("9.56u",  "60u",  3,  "0.5u", "13.2u"),
    ("13.52u", "120u", 6,  "1u",   "12.95u"),
    ("19.11u", "240u", 12, "1u",   "6.35u"),
]
FIXED_CAP   = "12.6u"
SWITCH_L    = "0.13u"

# ---- kit nmos geometry at l = 0.13u (um) --------------------------------------
FINGER      = 20.0     # widest finger, drawn across the axis
PITCH       = 0.51     # gate pitch
STRIPE      = 0.15     # first source/drain stripe centre
GATE        = 0.405    # first gate centre
VIA_PITCH   = 0.41     # via_stack rows

# ---- floorplan (um, right half; the left half is its mirror) -----------------
EDGE        = FINGER / 2
SPINE_IN    = EDGE + 0.05  # switch-node spines, clear of the diffusion
SPINE_OUT   = EDGE + 0.95
TIE_X       = EDGE + 1.0   # inner substrate tie lane
TIE_W       = 1.0
RES_X       = EDGE + 2.8   # rppd lane
STACK_OUT   = EDGE + 5.5   # outer edge of the switch-node via stack
CAP_IN      = EDGE + 6.0   # inner edge of the capacitor column (Metal5)
STRAP_W     = 0.3          # Metal2 over the spine's half of each stripe
STRAP_START = 0.35
SLOT_GAP    = 1.5
RING_GAP    = 1.0
EXIT_WIDTH  = [1.0, 1.5, 3.0, 6.0]
STACK_COLS  = [2, 2, 3, 4]
TOP_PITCH   = 2.0      # TopVia2 stacks, pads overlapping
TIE_PITCH   = 0.34     # ptap1 contact pitch


def value(text):
    return float(text.rstrip("u"))


def tie_length(length):
    """Round a tie's length up so that its end contacts clear those of the tie it abuts."""
    return 0.5 + TIE_PITCH * math.ceil((length - 0.5) / TIE_PITCH)


def bbox(cell, drawing, layer):
    box = db.Region(cell.begin_shapes_rec(drawing.layer(layer))).bbox()
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


class Bank:
    def __init__(self, drawing):
        self.drawing = drawing
        self.top = drawing.layout.create_cell("bank")

    # ---- placement helpers ----------------------------------------------------
    def place(self, child, x, y, rotation=0):
        self.top.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, False, um(x), um(y))))

    def pair(self, child, x, y, rotation=0):
        """Place child at (x, y) and its mirror image about x = 0."""
        trans = db.Trans(rotation, False, um(x), um(y))
        self.top.insert(db.CellInstArray(child.cell_index(), trans))
        self.top.insert(db.CellInstArray(child.cell_index(), db.Trans(2, True, 0, 0) * trans))

    def rect(self, layer, x1, y1, x2, y2):
        self.drawing.rect(self.top, layer, x1, y1, x2, y2)

    def rects(self, layer, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.rect(layer, -x1, y1, -x2, y2)

    def top_vias(self, x1, y1, x2, y2, pair=True):
        """TopVia2 stacks filling a TopMetal1 area, each pad kept inside it."""
        stack = self.drawing.via_stack("TopMetal1", "TopMetal2", 1, 1)
        columns = int((x2 - x1 - 2.0) // TOP_PITCH) + 1
        rows = int((y2 - y1 - 2.0) // TOP_PITCH) + 1
        x0 = (x1 + x2) / 2 - (columns - 1) * TOP_PITCH / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * TOP_PITCH / 2
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * TOP_PITCH, y0 + row * TOP_PITCH
                (self.pair if pair else self.place)(stack, x, y)

    # ---- one bit --------------------------------------------------------------
    def bit(self, index, bottom):
        side, width, fingers, res_w, res_l = BITS[index]
        cap = self.drawing.device("cmim", w=side, l=side)
        switch = self.drawing.device("nmos", w=width, l=SWITCH_L, ng=str(fingers))
        resistor = self.drawing.device("rppd", w=res_w, l=res_l)
        cap_side, res_width, res_length = value(side), value(res_w), value(res_l)

        device_height = bbox(switch, self.drawing, "Activ")[2]
        res_height = res_length + 1.22
        height = max(device_height + 1.6, cap_side + 1.2, res_height + 0.4)
        middle = bottom + height / 2
        exit_width = EXIT_WIDTH[index]

        # switch across the axis
        start = middle - device_height / 2
        half = value(width) / fingers / 2
        self.place(switch, half, start, rotation=1)
        self.gate(index, fingers, half, start, device_height)
        self.straps(fingers, half, start, device_height)

        # switch-node exits
        self.rects("Metal2", SPINE_IN, middle - exit_width / 2, STACK_OUT, middle + exit_width / 2)
        columns = STACK_COLS[index]
        rows = max(1, int((exit_width - 0.1) // VIA_PITCH))
        stack = self.drawing.via_stack("Metal2", "Metal5", columns, rows)
        stack_half = bbox(stack, self.drawing, "Metal5")[2]
        self.pair(stack, STACK_OUT - stack_half, middle)
        self.rects("Metal5", STACK_OUT - 2 * stack_half, middle - exit_width / 2, CAP_IN + 0.3, middle + exit_width / 2)

        # capacitors, tankp left and tankn right
        self.pair(cap, CAP_IN + 0.6, middle - cap_side / 2)
        plate = bbox(cap, self.drawing, "TopMetal1")
        self.plates.append((CAP_IN + 0.6 + plate[0], middle - cap_side / 2 + plate[1],
                            CAP_IN + 0.6 + plate[2], middle - cap_side / 2 + plate[3]))

        # rppd to ground, switch-node end up
        origin = max(middle - res_length - 0.28, bottom + 0.61)
        self.pair(resistor, RES_X, origin)
        contact = origin + res_length + 0.28
        res_stack = self.drawing.via_stack("Metal1", "Metal2", 2 if res_width >= 1 else 1, 1)
        self.pair(res_stack, RES_X + res_width / 2, contact)
        self.rects("Metal2", RES_X + res_width / 2 - 0.15, min(contact, middle) - 0.1,
                   RES_X + res_width / 2 + 0.15, max(contact, middle) + 0.1)
        self.rects("Metal1", TIE_X + TIE_W / 2, origin - 0.43, RES_X + res_width / 2, origin - 0.13)

        return bottom + height

    def gate(self, index, fingers, half, start, device_height):
        """Each finger is contacted at both ends, which quarters its poly resistance."""
        contact = self.drawing.via_stack("GatPoly", "Metal1", 1, 1)
        for finger in range(fingers):
            self.pair(contact, half + 0.35, start + GATE + PITCH * finger)
        self.rects("GatPoly", half + 0.1, start + 0.255, half + 0.5, start + device_height - 0.255)
        self.rects("Metal1", half + 0.22, start - 0.75, half + 0.48, start + device_height - 0.25)
        self.rect("Metal1", -half - 0.48, start - 0.75, half + 0.48, start - 0.45)
        self.drawing.label(self.top, "Metal1", f"b{index}", 0, start - 0.6)

    def straps(self, fingers, half, start, device_height):
        """Odd stripes (drain, sa) to the left spine, even (source, sb) to the right."""
        reach = (STRAP_START, half - 0.3)
        columns = int((reach[1] - reach[0] - 0.19) // VIA_PITCH) + 1
        via = self.drawing.via_stack("Metal1", "Metal2", columns, 1)
        for stripe in range(fingers + 1):
            side = -1 if stripe % 2 else 1
            y = start + STRIPE + PITCH * stripe
            self.place(via, side * sum(reach) / 2, y)
            self.rect("Metal2", side * STRAP_START, y - STRAP_W / 2, side * SPINE_IN, y + STRAP_W / 2)

        # Each strap stays over its own stripe and the spines sit beyond the
        # diffusion, to keep the coupling between sa and sb low.
        self.rects("Metal2", SPINE_IN, start, SPINE_OUT, start + device_height)

    # ---- whole cell -----------------------------------------------------------
    def draw(self):
        self.plates = []
        bottom = 1.0 + RING_GAP
        first = bottom
        for index in range(len(BITS)):
            top = self.bit(index, bottom)
            bottom = top + SLOT_GAP
        stack_top = top

        # fixed capacitor on the axis, above the bits
        side = value(FIXED_CAP)
        fixed = self.drawing.device("cmim", w=FIXED_CAP, l=FIXED_CAP)
        fixed_bottom = stack_top + 2.0
        self.place(fixed, -side / 2, fixed_bottom + 0.6)
        plate = bbox(fixed, self.drawing, "TopMetal1")
        fixed_plate = (-side / 2 + plate[0], fixed_bottom + 0.6 + plate[1],
                       -side / 2 + plate[2], fixed_bottom + 0.6 + plate[3])
        fixed_top = fixed_bottom + side + 1.2

        # tank lines on TopMetal2
        line_in = max(plate[0] for plate in self.plates)
        line_out = min(plate[2] for plate in self.plates)
        self.rects("TopMetal2", line_in, self.plates[0][1], line_out, fixed_plate[3])
        for plate in self.plates:
            self.top_vias(line_in, plate[1], line_out, plate[3])

        # fixed capacitor: top plate to tankp, bottom plate to tankn
        bar_end = 2.0
        self.rect("TopMetal2", -line_out, fixed_plate[1], bar_end, fixed_plate[3])
        self.top_vias(fixed_plate[0], fixed_plate[1], bar_end, fixed_plate[3], pair=False)
        tie = self.drawing.via_stack("Metal5", "TopMetal2", 1, 1)
        tie_x = line_in + 1.0
        rows = int((side - 1.0) // TOP_PITCH) + 1
        y0 = fixed_bottom + 0.6 + side / 2 - (rows - 1) * TOP_PITCH / 2
        for row in range(rows):
            self.place(tie, tie_x, y0 + row * TOP_PITCH)
        self.rect("TopMetal1", tie_x - 0.95, y0 - 0.95, tie_x + 0.95, y0 + (rows - 1) * TOP_PITCH + 0.95)
        self.rect("Metal5", side / 2, fixed_bottom + 0.6, tie_x + 0.31, fixed_bottom + 0.6 + side)

        # substrate ties
        outer = max(CAP_IN + value(entry[0]) + 1.2 for entry in BITS) + RING_GAP
        ceiling = 1.0 + tie_length(fixed_top + RING_GAP - 1.0)
        self.ring(outer, ceiling)
        lane = self.drawing.device("ptap1", w=f"{TIE_W}u", l=f"{stack_top - 1.0:.2f}u")
        self.pair(lane, TIE_X, 1.0)
        self.rects("Metal1", TIE_X + 0.08, 0.5, TIE_X + TIE_W - 0.08, 1.5)

        # ports
        middle = (first + stack_top) / 2
        self.drawing.label(self.top, "TopMetal2", "tankp", -(line_in + line_out) / 2, middle)
        self.drawing.label(self.top, "TopMetal2", "tankn", (line_in + line_out) / 2, middle)
        self.drawing.label(self.top, "Metal1", "gnd", 0, 0.5)
        return self.top

    def ring(self, outer, ceiling):
        width = 2 * (outer + 1.0)
        across = self.drawing.device("ptap1", w=f"{width:.2f}u", l="1u")
        self.place(across, -width / 2, 0.0)
        self.place(across, -width / 2, ceiling)
        side = self.drawing.device("ptap1", w="1u", l=f"{ceiling - 1.0:.2f}u")
        self.pair(side, outer, 1.0)
        self.rects("Metal1", outer + 0.08, 0.1, outer + 0.92, 1.5)
        self.rects("Metal1", outer + 0.08, ceiling - 0.5, outer + 0.92, ceiling + 0.9)


def draw(drawing):
    return Bank(drawing).draw()
