# Drawn pump core kindle_pump

import argparse
import math
import pathlib

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "lvtn": (125, 44),
    "hvntm": (125, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Cuts: size, space, and the enclosure kept inside the shape they are placed in
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}

# Pump capacitor unit, sky130_fd_pr__cap_mim_m3_1 w=80 l=100
CAP_W, CAP_L = 80.0, 100.0
CAP_BOTTOM_MARGIN = 0.2
CAP_VIA_PITCH, CAP_STRIP_PITCH = 5.0, 10.0
CAP_TAB_X = 2.0

# Native diodes: (units of 100 um, channel length) for each stage, as in the schematic
DIODE_FINGER_W, DIODE_FINGERS = 10.0, 10
STAGES = {
    1: (3, 4.0), 2: (5, 2.0), 3: (6, 2.0), 4: (1, 0.9), 5: (1, 0.9), 6: (4, 0.9), 7: (6, 0.9),
    8: (7, 0.9), 9: (7, 0.9), 10: (7, 0.9), 11: (7, 0.9), 12: (7, 0.9), 13: (10, 0.9),
}

# Decoupling under each capacitor: nfet_01v8_lvt MOS capacitors of l = 4 um, 1000 um a capacitor
DECAP_FINGER_W, DECAP_L = 10.0, 4.0
DECAP_ROWS = (17, 17, 17, 17, 17, 15)

# Plate drivers of one phase, as in the schematic: device, type, w, l, nf, drain, gate, source, body
# Each line pairs the NMOS drawn left of the routing tracks with the PMOS drawn right of them.
PHASE_DRIVER = [
    (("input_n", "nfet_01v8_lvt", 4, 0.5, 1, "phb", "ph", "VSS", "VSS"), ("input_p", "pfet_01v8_lvt", 4, 0.5, 1, "phb", "ph", "VIN", "VIN")),
    (("shift_na", "nfet_01v8_lvt", 12, 0.5, 2, "shb", "ph", "VSS", "VSS"), ("shift_pa", "pfet_01v8_lvt", 0.42, 0.35, 1, "shb", "sh", "sga", "VB")),
    (("shift_nb", "nfet_01v8_lvt", 12, 0.5, 2, "sh", "phb", "VSS", "VSS"), ("shift_pb", "pfet_01v8_lvt", 0.42, 0.35, 1, "sh", "shb", "sgb", "VB")),
    (None, ("shift_ga", "pfet_01v8_lvt", 0.42, 0.35, 1, "sga", "ph", "VB", "VB")),
    (None, ("shift_gb", "pfet_01v8_lvt", 0.42, 0.35, 1, "sgb", "phb", "VB", "VB")),
    (("pre1_n", "nfet_01v8_lvt", 1, 0.15, 1, "pre1", "sh", "VSS", "VSS"), ("pre1_p", "pfet_01v8_lvt", 1.5, 0.5, 1, "pre1", "sh", "VB", "VB")),
    (("pre2_n", "nfet_01v8_lvt", 4, 0.15, 1, "pre2", "pre1", "VSS", "VSS"), ("pre2_p", "pfet_01v8_lvt", 4, 0.35, 1, "pre2", "pre1", "VB", "VB")),
    (("gate_n", "nfet_01v8_lvt", 8, 0.15, 2, "gate", "pre2", "VSS", "VSS"), ("gate_p", "pfet_01v8_lvt", 30, 0.5, 6, "gate", "pre2", "VB", "VB")),
    (("bgate_n", "nfet_01v8_lvt", 2, 0.15, 1, "bgate", "pre2", "VSS", "VSS"), ("bgate_p", "pfet_01v8_lvt", 6, 0.5, 1, "bgate", "pre2", "VB", "VB")),
    (("plate_n", "nfet_01v8_lvt", 40, 0.15, 8, "plate", "gate", "VSS", "VSS"), ("plate_p", "pfet_01v8_lvt", 600, 0.35, 120, "plate", "gate", "VIN", "VIN")),
]

# Left-side nets come first and right-side sources last, so no strap crosses another side's track
PHASE_TRACKS = ["VSS", "ph", "phb", "sh", "shb", "pre1", "pre2", "gate", "bgate", "plate", "sga", "sgb", "VIN", "VB"]

# Drivers of the boosted plates, beside the upper stages
BOOSTED_DRIVER = [
    (("bplate_n", "nfet_01v8_lvt", 30, 0.15, 6, "bplate", "bgate", "VSS", "VSS"), ("bplate_p", "pfet_01v8_lvt", 90, 0.5, 18, "bplate", "bgate", "VB", "VB")),
]
BOOSTED_TRACKS = ["VSS", "bgate", "bplate", "VB"]
ROW_FINGERS = 30

# Capacitors from this column on swing on VB
BOOSTED_FROM = 4

# Finger geometry shared by every device
CONTACT_GATE = 0.06
HALF_COLUMN = 0.085 + CONTACT_GATE
GATE_GAP, SOURCE_GAP, TAP_GAP = 0.82, 1.29, 1.13

# Routing widths
TRACK_WIDTH, TRACK_PITCH = 0.8, 1.6
LINE = 1.0
RING = 0.8
RAIL = 2.0
TRACK = 2.0
BUS = 5.0


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    """A cell with helpers for rectangles and cut arrays."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.placed = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            number, kind = LAYERS[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def cuts(self, layer, x0, y0, x1, y1, pitch=None):
        """Fill a region with as many cuts as fit, centred."""
        size, space = CUTS[layer]
        pitch = pitch or size + space
        count_x = int((x1 - x0 - size) / pitch + 1e-6) + 1
        count_y = int((y1 - y0 - size) / pitch + 1e-6) + 1
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for {layer} in {x1 - x0:.3f} x {y1 - y0:.3f}")
        start_x = snap((x0 + x1 - (count_x - 1) * pitch - size) / 2)
        start_y = snap((y0 + y1 - (count_y - 1) * pitch - size) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x, y = snap(start_x + i * pitch), snap(start_y + j * pitch)
                if not self.crowded(layer, x, y, size, space):
                    self.box(layer, x, y, x + size, y + size)

    def crowded(self, layer, x, y, size, space):
        """Whether a cut here would sit too near one already placed; two straps that meet share cuts."""
        placed = self.placed.setdefault(layer, set())
        reach = size + space - 1e-6
        if any(abs(x - other_x) < reach and abs(y - other_y) < reach for other_x, other_y in placed):
            return True
        placed.add((x, y))
        return False

    def place(self, other, x, y, mirror=False):
        self.cell.add(gdstk.Reference(other.cell, (snap(x), snap(y)), x_reflection=mirror))

    def label(self, layer, text, x, y, x0, y0, x1, y1):
        number, kind = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))
        number, kind = PINS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=kind))


def finger_width(length, fingers):
    return 2 * HALF_COLUMN + fingers * (length + 2 * HALF_COLUMN)


def column_centres(length, fingers):
    pitch = length + 2 * HALF_COLUMN
    return [HALF_COLUMN + i * pitch for i in range(fingers + 1)]


def draw_fingers(sheet, x, y, width, length, fingers, flipped, reach):
    """Diffusion, gates and contacted source/drain columns of one device row.

    The diffusion spans y to y + width. reach maps a column index to how far its metal1 runs past
    the diffusion on the lower side and on the upper side of the unflipped row.
    """
    centres = column_centres(length, fingers)
    total = finger_width(length, fingers)
    sheet.box("diff", x, y, x + total, y + width)

    # Draw the gates, overhanging the diffusion into both gaps
    for i in range(fingers):
        left = x + centres[i] + HALF_COLUMN
        sheet.box("poly", left, y - 0.15, left + length, y + width + 0.15)

    # Contact every source and drain column
    for i, centre in enumerate(centres):
        cx = x + centre
        licon_margin, mcon_margin = min(0.155, (width - 0.17) / 2), min(0.2, (width - 0.17) / 2)
        sheet.box("li", cx - 0.085, y - 0.02, cx + 0.085, y + width + 0.02)
        sheet.cuts("licon", cx - 0.085, y + licon_margin, cx + 0.085, y + width - licon_margin, pitch=0.34)
        sheet.cuts("mcon", cx - 0.085, y + mcon_margin, cx + 0.085, y + width - mcon_margin, pitch=0.36)
        below, above = reach(i)
        if flipped:
            below, above = above, below
        sheet.box("met1", cx - 0.115, y - below, cx + 0.115, y + width + above)


def draw_gate_gap(sheet, x, y, length, fingers):
    """A gate bar across the fingers in the gap above y, with its contacts to metal1."""
    centres = column_centres(length, fingers)
    left, right = x + centres[0] + HALF_COLUMN, x + centres[-1] - HALF_COLUMN
    if right - left < 0.6:
        middle = (left + right) / 2
        left, right = middle - 0.3, middle + 0.3
    sheet.box("poly", left, y + 0.10, right, y + GATE_GAP - 0.10)
    sheet.box("npc", left - 0.1, y + 0.225, right + 0.1, y + 0.595)
    sheet.cuts("licon", left + 0.1, y + 0.325, right - 0.1, y + 0.495, pitch=0.34)
    sheet.box("li", left + 0.02, y + 0.325, right - 0.02, y + 0.495)
    sheet.cuts("mcon", left + 0.1, y + 0.325, right - 0.1, y + 0.495, pitch=0.36)


def draw_tap_gap(sheet, x0, x1, y, implant="psdm"):
    """A substrate or well tap stripe in the gap above y, contacted to metal1."""
    sheet.box("tap", x0, y + 0.3, x1, y + 0.83)
    sheet.box(implant, x0 - 0.125, y + 0.175, x1 + 0.125, y + 0.955)
    sheet.cuts("licon", x0 + 0.1, y + 0.48, x1 - 0.1, y + 0.65, pitch=0.34)
    sheet.box("li", x0, y + 0.48, x1, y + 0.65)
    sheet.cuts("mcon", x0 + 0.2, y + 0.48, x1 - 0.2, y + 0.65, pitch=0.36)


def draw_source_tap(sheet, x0, x1, y):
    """A substrate tap stripe under a source strap, tied to the ring through local interconnect.

    The stripe keeps every native drain within the latch-up distance of a tap. Its local
    interconnect runs under the source strap without a contact to it.
    """
    sheet.box("tap", x0, y + 0.38, x1, y + 0.91)
    sheet.box("psdm", x0 - 0.125, y + 0.255, x1 + 0.125, y + 1.035)
    sheet.cuts("licon", x0 + 0.2, y + 0.56, x1 - 0.2, y + 0.73, pitch=0.51)
    sheet.box("li", x0, y + 0.56, x1, y + 0.73)


def draw_ring(sheet, x0, y0, x1, y1):
    """A contacted p-tap ring whose inner edge is the given box."""
    sides = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
             (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
    for left, bottom, right, top in sides:
        sheet.box("tap", left, bottom, right, top)
        sheet.box("li", left, bottom, right, top)
        sheet.box("met1", left, bottom, right, top)
    for left, bottom, right, top in sides[:2]:
        sheet.cuts("licon", left + 0.2, bottom + 0.2, right - 0.2, top - 0.2, pitch=0.51)
        sheet.cuts("mcon", left + 0.2, bottom + 0.2, right - 0.2, top - 0.2, pitch=0.51)
    for left, bottom, right, top in sides[2:]:
        sheet.cuts("licon", left + 0.2, bottom + 0.6, right - 0.2, top - 0.6, pitch=0.51)
        sheet.cuts("mcon", left + 0.2, bottom + 0.6, right - 0.2, top - 0.6, pitch=0.51)
    sheet.box("psdm", x0 - RING - 0.125, y0 - RING - 0.125, x1 + RING + 0.125, y0 + 0.125)
    sheet.box("psdm", x0 - RING - 0.125, y1 - 0.125, x1 + RING + 0.125, y1 + RING + 0.125)
    sheet.box("psdm", x0 - RING - 0.125, y0, x0 + 0.125, y1)
    sheet.box("psdm", x1 - 0.125, y0, x1 + RING + 0.125, y1)


def strap(sheet, x0, x1, y, gap, line_x=None):
    """A metal1 strap in a gap, with vias to the metal2 line that starts at line_x."""
    sheet.box("met1", x0, y + 0.14, x1, y + gap - 0.14)
    if line_x is not None:
        sheet.cuts("via1", line_x + 0.1, y + 0.14 + 0.06, line_x + LINE - 0.1, y + gap - 0.14 - 0.06)


def gap_heights(rows, first, second):
    """Heights of the gaps below, between and above rows that alternate in orientation."""
    return [first if g % 2 == 0 else second for g in range(rows + 1)]


class Stack:
    """The diodes of one stage, in rows of units that share their straps, in a p-tap ring.

    Anode straps (gates and drains) lie in the odd gaps and cathode straps (sources) in the even
    gaps. The metal2 lines run beside the units: the anode line on anode_side, the cathode line on
    the other side.
    """

    def __init__(self, stage, anode_side, left_margin=0.0):
        units, length = STAGES[stage]
        columns = 2 if units > 7 else 1
        rows = math.ceil(units / columns)
        self.sheet = sheet = Sheet(f"stage{stage}")
        unit_w = finger_width(length, DIODE_FINGERS)
        core_w = columns * unit_w + (columns - 1) * 1.0
        gaps = gap_heights(rows, SOURCE_GAP, GATE_GAP)
        left_line = -1.0 - LINE - left_margin
        right_line = core_w + 1.0
        strap_x0, strap_x1 = left_line - 0.1, right_line + LINE + 0.1
        anode_line, cathode_line = (left_line, right_line) if anode_side == "left" else (right_line, left_line)

        # Reach of each column's metal1: drains (even) up into the anode gap, sources into the cathode gap
        def reach(i):
            return (0.0, 0.16) if i % 2 == 0 else (0.16, 0.0)

        # Draw the unit rows, every other one flipped so that neighbours share a strap
        y, placed = 0.0, 0
        for row in range(rows):
            gap = gaps[row]
            if row % 2 == 0:
                strap(sheet, strap_x0, strap_x1, y, gap, cathode_line)
                draw_source_tap(sheet, strap_x0 - 1.0, strap_x1 + 1.0, y)
            else:
                strap(sheet, strap_x0, strap_x1, y, gap, anode_line)
                for column in range(columns):
                    draw_gate_gap(sheet, column * (unit_w + 1.0), y, length, DIODE_FINGERS)
            y += gap
            for column in range(columns):
                if placed < units:
                    x = column * (unit_w + 1.0)
                    draw_fingers(sheet, x, y, DIODE_FINGER_W, length, DIODE_FINGERS, row % 2 == 1, reach)
                    sheet.box("nsdm", x - 0.125, y - 0.125, x + unit_w + 0.125, y + DIODE_FINGER_W + 0.125)
                    sheet.box("lvtn", x + HALF_COLUMN - 0.18, y - 0.18, x + unit_w - HALF_COLUMN + 0.18, y + DIODE_FINGER_W + 0.18)
                    placed += 1
            y += DIODE_FINGER_W
        top_gap = gaps[rows]
        if rows % 2 == 1:
            strap(sheet, strap_x0, strap_x1, y, top_gap, anode_line)
            for column in range(columns):
                draw_gate_gap(sheet, column * (unit_w + 1.0), y, length, DIODE_FINGERS)
        else:
            strap(sheet, strap_x0, strap_x1, y, top_gap, cathode_line)
            draw_source_tap(sheet, strap_x0 - 1.0, strap_x1 + 1.0, y)
        top = y + top_gap

        # Run the metal2 lines the full height of the ring
        self.ring = (strap_x0 - 1.0, -1.0, strap_x1 + 1.0, top + 1.0)
        x0, y0, x1, y1 = self.ring
        draw_ring(sheet, x0, y0, x1, y1)
        for line in (left_line, right_line):
            sheet.box("met2", line, y0 - RING, line + LINE, y1 + RING)
        outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
        sheet.box("hvi", outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
        sheet.box("hvntm", outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
        self.outline = (outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
        self.anode_line, self.cathode_line = anode_line, cathode_line
        self.left_line, self.right_line = left_line, right_line
        self.bottom, self.top = outer[1], outer[3]


class Decap:
    """MOS capacitors from VIN to VSS, in rows that alternate in orientation and share straps."""

    def __init__(self):
        self.sheet = sheet = Sheet("decap")
        widest = finger_width(DECAP_L, max(DECAP_ROWS))
        gaps = gap_heights(len(DECAP_ROWS), TAP_GAP, GATE_GAP)
        vin_line, vss_line = -1.0 - LINE, widest + 1.0
        x0, x1 = vin_line - 0.1, vss_line + LINE + 0.1

        # Every column is VSS, so all reach down into the tap gap
        def reach(i):
            return (0.14, 0.0)

        y = 0.0
        for row, fingers in enumerate(DECAP_ROWS):
            gap = gaps[row]
            row_w = finger_width(DECAP_L, fingers)
            if row % 2 == 0:
                strap(sheet, x0, x1, y, gap, vss_line)
                draw_tap_gap(sheet, 0.0, widest, y)
            else:
                strap(sheet, x0, x1, y, gap, vin_line)
                draw_gate_gap(sheet, 0.0, y, DECAP_L, max(fingers, DECAP_ROWS[row - 1]))
            y += gap
            draw_fingers(sheet, 0.0, y, DECAP_FINGER_W, DECAP_L, fingers, row % 2 == 1, reach)
            sheet.box("nsdm", -0.125, y - 0.125, row_w + 0.125, y + DECAP_FINGER_W + 0.125)
            sheet.box("lvtn", HALF_COLUMN - 0.18, y - 0.18, row_w - HALF_COLUMN + 0.18, y + DECAP_FINGER_W + 0.18)
            y += DECAP_FINGER_W
        last = len(DECAP_ROWS)
        if last % 2 == 0:
            strap(sheet, x0, x1, y, gaps[last], vss_line)
            draw_tap_gap(sheet, 0.0, widest, y)
        else:
            strap(sheet, x0, x1, y, gaps[last], vin_line)
            draw_gate_gap(sheet, 0.0, y, DECAP_L, DECAP_ROWS[-1])
        self.height = y + gaps[last]
        for line in (vin_line, vss_line):
            sheet.box("met2", line, 0.0, line + LINE, self.height)
        self.width = x1 - x0
        self.left = x0
        self.vin_line, self.vss_line = vin_line, vss_line


KINDS = {
    "nfet_01v8_lvt": ("n", True), "nfet_01v8": ("n", False),
    "pfet_01v8_lvt": ("p", True), "pfet_01v8": ("p", False),
}
DEVICE_SPACE, WELL_SPACE = 0.6, 2.6


class Driver:
    """Driver devices in rows beside a set of vertical metal3 tracks, one track a net.

    NMOS lie left of the tracks and PMOS right of them, with the gate gaps of each pair level, so
    that a strap from either side reaches its own track without crossing the other side's. Supply
    tracks run down to the rails in the channel and the output track up into its phase bus.
    """

    def __init__(self, name, pairs, tracks, rails, bus_y, line_y):
        self.sheet = sheet = Sheet(name)
        self.track_x = {net: i * TRACK_PITCH for i, net in enumerate(tracks)}
        span = (len(tracks) - 1) * TRACK_PITCH + TRACK_WIDTH
        left_edge, right_edge = -1.5, span + 1.5
        self.pads = {net: [] for net in tracks}

        # Draw the pairs upward from the channel, leaving room between wells of different supplies
        y, last_body, wells = 1.0, None, []
        for left, right in pairs:
            body = right[8]
            if last_body is not None and body != last_body:
                y += WELL_SPACE - DEVICE_SPACE
            last_body = body
            placed = [(device, edge) for device, edge in ((left, left_edge), (right, right_edge)) if device]
            first = max(self.row_height(device) for device, _ in placed)
            top = 0.0
            for device, edge in placed:
                row_y = y + first - self.row_height(device)
                for count in self.rows(device):
                    row_y = self.device_row(device, count, edge, row_y)
                    top = max(top, row_y)
                    row_y += DEVICE_SPACE
            if KINDS[right[1]][0] == "p":
                wells.append((y, top))
            y = top + DEVICE_SPACE

        # One well width for the whole column, so that the wells of a supply merge without notches
        widest = max(self.width(pair[1]) for pair in pairs)
        for bottom, top in wells:
            sheet.box("nwell", right_edge - 0.4, bottom - 0.35, right_edge + widest + 0.4, top + 0.35)

        # Run each track over its pads, supplies down to their rails, the outputs up to the buses
        for net, x in self.track_x.items():
            low = min(self.pads[net]) - 0.5
            high = max(self.pads[net]) + 0.5
            if net in rails:
                rail = rails[net]
                low = rail[0]
                sheet.box("met2", x, rail[0] + 0.1, x + TRACK_WIDTH, rail[1] - 0.1)
                sheet.cuts("via1", x + 0.1, rail[0] + 0.2, x + 0.35, rail[1] - 0.2)
                sheet.cuts("via2", x + 0.45, rail[0] + 0.2, x + 0.7, rail[1] - 0.2)
            if net in ("plate", "bplate"):
                high = bus_y[1]
            if net == "bgate":
                high = bus_y[0] - 1.0
                sheet.box("met2", x, high - 0.6, x + TRACK_WIDTH, line_y[1])
                sheet.cuts("via2", x + 0.2, high - 0.5, x + 0.6, high - 0.1)
            sheet.box("met3", x, low, x + TRACK_WIDTH, high)
        self.height = y
        self.left = left_edge - max(self.width(pair[0]) for pair in pairs if pair[0]) - 1.0
        self.right = right_edge + max(self.width(pair[1]) for pair in pairs) + 1.0

    @staticmethod
    def rows(device):
        fingers = device[4]
        return [min(ROW_FINGERS, fingers - start) for start in range(0, fingers, ROW_FINGERS)]

    @staticmethod
    def row_height(device):
        return device[2] / device[4] + GATE_GAP + TAP_GAP

    @staticmethod
    def width(device):
        return finger_width(device[3], min(device[4], ROW_FINGERS))

    def connect(self, layer, net, x0, x1, y0, y1):
        """A strap from a device to its net's track, with the vias down from metal3."""
        x = self.track_x[net]
        self.pads[net] += [y0, y1]
        if layer == "met1":
            self.sheet.box("met1", min(x0, x), y0, max(x1, x + 0.4), y1)
            self.sheet.box("met2", x, y0, x + TRACK_WIDTH, y1)
            self.sheet.cuts("via1", x + 0.05, y0 + 0.06, x + 0.35, y1 - 0.06)
            self.sheet.cuts("via2", x + 0.45, y0 + 0.04, x + 0.7, y1 - 0.04)
        else:
            self.sheet.box("met2", min(x0, x), y0, max(x1, x + TRACK_WIDTH), y1)
            self.sheet.cuts("via2", x + 0.2, y0 + 0.04, x + 0.6, y1 - 0.04)

    def device_row(self, device, count, edge, y):
        """One row of count fingers of a device above y, against edge; returns the row's top."""
        name, kind, total, length, fingers, drain, gate, source, body = device
        polarity, low_threshold = KINDS[kind]
        finger = total / fingers
        width = finger_width(length, count)
        x = edge - width if polarity == "n" else edge
        sheet = self.sheet
        diff_y = y + TAP_GAP

        # Sources reach down into the tap gap, drains meet a metal2 strap across the diffusion
        draw_fingers(sheet, x, diff_y, finger, length, count, False, lambda i: (0.14, 0.0) if i % 2 == 0 else (0.0, 0.0))
        if body == source:
            draw_tap_gap(sheet, x, x + width, y, "psdm" if polarity == "n" else "nsdm")
        draw_gate_gap(sheet, x, diff_y + finger, length, count)
        middle = diff_y + finger / 2
        drains = [x + centre for i, centre in enumerate(column_centres(length, count)) if i % 2 == 1]
        for centre in drains:
            sheet.box("met1", centre - 0.16, middle - 0.16, centre + 0.16, middle + 0.16)
            sheet.cuts("via1", centre - 0.16, middle - 0.16, centre + 0.16, middle + 0.16)

        # Straps to the tracks
        self.connect("met1", source, x, x + width, y + 0.14, y + TAP_GAP - 0.14)
        self.connect("met2", drain, drains[0] - 0.16, drains[-1] + 0.16, middle - 0.16, middle + 0.16)
        self.connect("met1", gate, x, x + width, diff_y + finger + 0.14, diff_y + finger + GATE_GAP - 0.14)

        # Implants and wells
        implant = "nsdm" if polarity == "n" else "psdm"
        sheet.box(implant, x - 0.125, diff_y - 0.125, x + width + 0.125, diff_y + finger + 0.125)
        if low_threshold:
            sheet.box("lvtn", x + HALF_COLUMN - 0.18, diff_y - 0.18, x + width - HALF_COLUMN + 0.18, diff_y + finger + 0.18)
        return diff_y + finger + GATE_GAP


class Capacitor:
    """One pump capacitor: capm over its metal3 bottom plate, contacted by metal4 strips on via3 rows.

    The strips cover a tenth of the capm rather than all of it. Magic counts metal4 over capm as
    coupling to the bottom plate, about 0.67 pF for a full cover, although the capm shields it.
    """

    def __init__(self):
        self.sheet = sheet = Sheet("pump_cap")
        sheet.box("capm", 0, 0, CAP_W, CAP_L)
        margin = CAP_BOTTOM_MARGIN
        sheet.box("met3", -margin, -margin, CAP_W + margin, CAP_L + margin)

        # Draw the via3 rows with their strips, and the spine that joins them at the tab
        for row in range(int(CAP_L / CAP_STRIP_PITCH)):
            y = (row + 0.5) * CAP_STRIP_PITCH
            sheet.box("met4", 0.2, y - 0.5, CAP_W - 0.2, y + 0.5)
            for column in range(int(CAP_W / CAP_VIA_PITCH)):
                x = (column + 0.5) * CAP_VIA_PITCH
                sheet.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        sheet.box("met4", CAP_TAB_X, 0.2, CAP_TAB_X + 4.0, CAP_L - 0.2)


def draw(path):
    top = Sheet("kindle_pump")
    capacitor, decap = Capacitor(), Decap()
    library = gdstk.Library("kindle_pump", unit=1e-6, precision=1e-9)

    # Size the stacks; in each column the upper row holds the odd stage and the lower row the even one
    columns = []
    for column in range(1, 8):
        upper_stage, lower_stage = 2 * column - 1, 2 * column
        lower = Stack(lower_stage, "right") if lower_stage in STAGES else None
        upper = Stack(upper_stage, "left")
        if lower is not None:
            shortfall = (upper.right_line - upper.left_line) - (lower.right_line - lower.left_line) - 4.0
            if shortfall < 0:
                upper = Stack(upper_stage, "left", left_margin=-shortfall)
        columns.append((upper, lower))

    # Rows and routing channel, upper row above y = 0; the lower half mirrors the upper about the channel's middle
    channel = 11.0
    upper_y = CAP_BOTTOM_MARGIN
    lower_y = -channel - CAP_BOTTOM_MARGIN - CAP_L
    vss_upper = (-RAIL, 0.0)
    vb_upper = (-4.0, -2.5)
    upper_track = (-4.0, -4.0 + TRACK)
    vin_rail = (-6.5, -6.5 + RAIL)
    lower_track = (-8.5, -8.5 + TRACK)
    vb_lower = (-8.5, -7.0)
    vss_lower = (-channel, -channel + RAIL)
    bus_upper = (upper_y + CAP_L + 2.0, upper_y + CAP_L + 2.0 + BUS)
    bus_lower = (lower_y - 2.0 - BUS, lower_y - 2.0)
    line_upper = (bus_upper[1] + 1.3, bus_upper[1] + 2.3)

    def mirrored(span):
        return tuple(sorted(-channel - value for value in span))

    # Drivers, drawn for the upper row and mirrored for the lower
    rails = {"VSS": vss_upper, "VB": vb_upper, "VIN": vin_rail}
    phase = Driver("phase_driver", PHASE_DRIVER, PHASE_TRACKS, rails, bus_upper, line_upper)
    boosted = Driver("boosted_driver", BOOSTED_DRIVER, BOOSTED_TRACKS, rails, bus_upper, line_upper)

    # Place the columns left to right
    x = 0.0
    placed = []
    for index, (upper, lower) in enumerate(columns):
        stacks = [upper] + ([lower] if lower else [])
        right = max(stack.outline[2] - stack.right_line for stack in stacks)
        left = max(stack.right_line - stack.outline[0] for stack in stacks)
        line_r = x + left
        top.place(upper.sheet, line_r - upper.right_line, -upper.bottom + vss_upper[0] - 0.0 + RAIL - RING)
        entry = {"upper": upper, "lower": lower, "line_r": line_r,
                 "upper_dx": line_r - upper.right_line}
        if lower:
            top.place(lower.sheet, line_r - lower.right_line, -channel - lower.top + RING)
            entry["lower_dx"] = line_r - lower.right_line
        x = line_r + right + 1.5
        if index < 6:
            entry["cap_x"] = x + CAP_BOTTOM_MARGIN
            x += CAP_W + 2 * CAP_BOTTOM_MARGIN + 1.5
        placed.append(entry)
    phase_x = -1.5 - phase.right
    boosted_x = x + 1.5 - boosted.left
    for driver, dx in ((phase, phase_x), (boosted, boosted_x)):
        top.place(driver.sheet, dx, 0.0)
        top.place(driver.sheet, dx, -channel, mirror=True)
    start, width = phase_x + phase.left, boosted_x + boosted.right

    # Capacitors, their decoupling, straps to the phase buses and tabs into the channel
    for index, entry in enumerate(placed[:6]):
        cx = entry["cap_x"]
        for row, cy in (("upper", upper_y), ("lower", lower_y)):
            top.place(capacitor.sheet, cx, cy)
            dx = cx + (CAP_W - decap.width) / 2 - decap.left
            if row == "upper":
                dy = cy + 2.0
                top.place(decap.sheet, dx, dy)
                top.box("met2", dx + decap.vss_line, vss_upper[0], dx + decap.vss_line + LINE, dy + 1.0)
                top.box("met2", dx + decap.vin_line, vin_rail[0], dx + decap.vin_line + LINE, dy + 1.0)
                top.cuts("via1", dx + decap.vss_line + 0.1, vss_upper[0] + 0.2, dx + decap.vss_line + LINE - 0.1, vss_upper[1] - 0.2)
                top.cuts("via1", dx + decap.vin_line + 0.1, vin_rail[0] + 0.2, dx + decap.vin_line + LINE - 0.1, vin_rail[1] - 0.2)
                top.box("met3", cx + 10, cy + CAP_L, cx + CAP_W - 10, cy + CAP_L + 2.0)
                tab_y0, tab_y1 = upper_track[0], cy + 1.0
            else:
                dy = cy + CAP_L - 2.0 - decap.height
                top.place(decap.sheet, dx, dy)
                top.box("met2", dx + decap.vss_line, dy + decap.height - 1.0, dx + decap.vss_line + LINE, vss_lower[1])
                top.box("met2", dx + decap.vin_line, dy + decap.height - 1.0, dx + decap.vin_line + LINE, vin_rail[1])
                top.cuts("via1", dx + decap.vss_line + 0.1, vss_lower[0] + 0.2, dx + decap.vss_line + LINE - 0.1, vss_lower[1] - 0.2)
                top.cuts("via1", dx + decap.vin_line + 0.1, vin_rail[0] + 0.2, dx + decap.vin_line + LINE - 0.1, vin_rail[1] - 0.2)
                top.box("met3", cx + 10, cy - 2.0, cx + CAP_W - 10, cy)
                tab_y0, tab_y1 = cy + CAP_L - 1.0, lower_track[1]
            tab_x0 = cx + CAP_TAB_X
            top.box("met4", tab_x0, tab_y0, tab_x0 + 4.0, tab_y1)
            track = upper_track if row == "upper" else lower_track
            top.cuts("via3", tab_x0 + 0.3, track[0] + 0.3, tab_x0 + 3.7, track[1] - 0.3)

    # Phase buses: the lower four stages of each row from the phase driver, the upper two from the boosted one
    plate_x = phase_x + phase.track_x["plate"]
    bplate_x = boosted_x + boosted.track_x["bplate"] + TRACK_WIDTH
    split = placed[BOOSTED_FROM]["cap_x"] - 5.0
    bgate = (phase_x + phase.track_x["bgate"], boosted_x + boosted.track_x["bgate"] + TRACK_WIDTH)
    for bus, line in ((bus_upper, line_upper), (bus_lower, mirrored(line_upper))):
        top.box("met3", plate_x, bus[0], split - 2.5, bus[1])
        top.box("met3", split + 2.5, bus[0], bplate_x, bus[1])
        top.box("met2", bgate[0], line[0], bgate[1], line[1])

    # Supply rails along the channel, the two VSS rails and the two VB rails joined under every capacitor
    for rail in (vss_upper, vb_upper, vin_rail, vb_lower, vss_lower):
        top.box("met1", start, rail[0], width, rail[1])
    for entry in placed[:6]:
        for jx, pair in ((entry["cap_x"] + CAP_W / 2, (vss_lower, vss_upper)), (entry["cap_x"] + CAP_W / 2 + 3.0, (vb_lower, vb_upper))):
            top.box("met2", jx, pair[0][0], jx + LINE, pair[1][1])
            for rail in pair:
                top.cuts("via1", jx + 0.1, rail[0] + 0.2, jx + LINE - 0.1, rail[1] - 0.2)

    # Stage nodes through the channel
    def via_stack(x, track, upto="met3"):
        top.cuts("via2", x + 0.2, track[0] + 0.3, x + LINE - 0.2, track[1] - 0.3)

    for index, entry in enumerate(placed):
        upper, lower, line_r = entry["upper"], entry["lower"], entry["line_r"]
        upper_left = entry["upper_dx"] + upper.left_line
        if lower:
            # Odd node: the shared right line, down through the channel, with a stub to the upper capacitor
            top.box("met2", line_r, vss_lower[0], line_r + LINE, vss_upper[1])
            if index < 6:
                top.box("met3", line_r - 0.5, upper_track[0], entry["cap_x"] + 6.0, upper_track[1])
                via_stack(line_r, upper_track)
        if index == 0:
            # First diode's anode line onto the VIN rail
            top.box("met2", upper_left, vin_rail[0], upper_left + LINE, vss_upper[1])
            top.cuts("via1", upper_left + 0.1, vin_rail[0] + 0.2, upper_left + LINE - 0.1, vin_rail[1] - 0.2)
        else:
            # Even node: from the previous lower stack's cathode line to this upper stack's anode line
            previous = placed[index - 1]
            lower_left = previous["lower_dx"] + previous["lower"].left_line
            top.box("met2", upper_left, lower_track[0], upper_left + LINE, vss_upper[1])
            top.box("met2", lower_left, vss_lower[0], lower_left + LINE, lower_track[1])
            top.box("met3", lower_left - 0.5, lower_track[0], upper_left + LINE + 0.5, lower_track[1])
            via_stack(upper_left, lower_track)
            via_stack(lower_left, lower_track)

    # Port labels
    for name, rail in (("VIN", vin_rail), ("VSS", vss_upper), ("VB", vb_upper)):
        top.label("met1", name, start + 1.0, sum(rail) / 2, start, rail[0], start + 2.0, rail[1])
    ph_x = phase_x + phase.track_x["ph"]
    ph_y = min(phase.pads["ph"])
    for name, y in (("PH1", ph_y), ("PH2", -channel - ph_y)):
        top.label("met3", name, ph_x + TRACK_WIDTH / 2, y, ph_x, y - 0.5, ph_x + TRACK_WIDTH, y + 0.5)
    last = placed[-1]
    vout_x = last["upper_dx"] + last["upper"].right_line
    top.label("met2", "VOUT", vout_x + LINE / 2, 5.0, vout_x, 4.0, vout_x + LINE, 6.0)

    for sheet in [top, capacitor.sheet, decap.sheet, phase.sheet, boosted.sheet] + [s.sheet for pair in columns for s in pair if s]:
        library.add(sheet.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/kindle_pump.gds")
    args = parser.parse_args()
    path = pathlib.Path(args.out)
    print(f"drawing kindle_pump into {path}")
    draw(path)
    print("done")


if __name__ == "__main__":
    main()
