# ------------------------------------------------------------------------------
# samos_dac.py  drawn capacitor array and unit drivers
# ------------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# ------------------------------------------------------------------------------
# Array plan
# ------------------------------------------------------------------------------
UNIT = 9.6                            # side of the unit capacitor in um, also --unit
DRIVER_WIDTH = 6.0
COLUMNS, ROWS = 8, 6                  # active units; one ring of dummies around them
GROUPS = "ABC"                        # C is the feedback capacitor CF
PAIR_ORDER = [0, 4, 2, 6, 1, 5, 3, 7]  # column of each point-symmetric pair, in unit order
TRACK_STEP = 1.5
TRACK_WIDTH = 0.4
TAP_HEIGHT = 1.5                      # bottom-plate tap above the unit's lower edge
# Magic's rule MIM.i keeps Via4 0.81 um away from a MIM, which the KLayout deck
# does not check, so each tap sits in the gap beside its unit.
TAP_OFFSET = 0.905
RING = 2.0                            # dummy tie ring of Metal5
CHANNEL = 4.5                         # array edge to the driver row
GLOBALS = ["HELD", "VSS", "VDD", "VREFP", "VREFM", "VREFN", "SEL", "SELB", "DRV", "DRVB"]
BUNDLE_X, BUNDLE_STEP, BUNDLE_WIDTH = -4.0, 1.2, 0.6


def group_of(row, column):
    """Groups in rows 0 to 2 run diagonally; rows 3 to 5 mirror them through the centre."""
    if row >= ROWS // 2:
        return group_of(ROWS - 1 - row, COLUMNS - 1 - column)
    return GROUPS[(column + row) % 3]


class Sketch:
    """Rectangles, vias and kit devices drawn into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.devices = {}

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def centred(self, name, x, y, width, height):
        self.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, name, text, x, y):
        pin = self.layout.layer(LAYERS[name][0], 2)
        self.cell.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.cell.shapes(pin).insert(db.DText(text, db.DTrans(x, y)))

    def via(self, x, y, lower, upper, pads=True):
        """Stacked cuts from metal lower to metal upper (1 to 5), with a pad on each metal between."""
        for level in range(lower, upper):
            self.centred(CUTS[level - 1], x, y, 0.19, 0.19)
            if pads and level > lower:
                self.centred(METALS[level - 1], x, y, 0.3, 0.5)

    def place(self, kind, params, x, y, trans=db.DTrans.R0):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(kind, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(self.devices[key].cell_index(), db.DTrans(trans, db.DVector(x, y))))


# ------------------------------------------------------------------------------
# MOS helper
# ------------------------------------------------------------------------------
class Mos:
    """One kit transistor with vertical fingers; even strips are the source, odd ones the drain."""

    def __init__(self, sketch, kind, width, fingers, x, y):
        self.sketch, self.x, self.y, self.fingers = sketch, x, y, fingers
        self.height = round(width / fingers, 3)
        sketch.place(kind, {"w": f"{width}u", "l": "0.13u", "ng": str(fingers)}, x, y)

    def strip(self, index):
        return self.x + 0.15 + 0.51 * index

    def finger(self, index):
        return self.x + 0.405 + 0.51 * index

    def gate(self, pad_x, top=False):
        """Poly strap across the fingers with one contact at pad_x; returns the contact centre."""
        s = self.sketch
        y = self.y + self.height + 0.5 if top else self.y - 0.5
        edge = self.y + self.height + 0.18 if top else self.y - 0.18
        for index in range(self.fingers):
            s.box("GatPoly", self.finger(index) - 0.065, edge, self.finger(index) + 0.065, y)
        left = min(self.finger(0) - 0.065, pad_x - 0.15)
        right = max(self.finger(self.fingers - 1) + 0.065, pad_x + 0.15)
        s.box("GatPoly", left, y - 0.15, right, y + 0.15)
        s.centred("Cont", pad_x, y, 0.16, 0.16)
        s.centred("Metal1", pad_x, y, 0.29, 0.4)
        return pad_x, y

    def bus(self, strips, level_y, reach=()):
        """Metal2 bus at level_y (above the active's bottom) over the given strips, stretched to reach."""
        s = self.sketch
        y = self.y + level_y
        xs = [self.strip(index) for index in strips]
        for x in xs:
            s.centred("Metal1", x, y, 0.21, 0.29)
            s.centred("Via1", x, y, 0.19, 0.19)
        span = xs + list(reach)
        s.box("Metal2", min(span) - 0.145, y - 0.145, max(span) + 0.145, y + 0.145)
        return y

    def sources(self):
        return list(range(0, self.fingers + 1, 2))

    def drains(self):
        return list(range(1, self.fingers + 1, 2))


# ------------------------------------------------------------------------------
# Unit driver
# ------------------------------------------------------------------------------
# Local columns of the vertical Metal3 spines
HI_X, LO_X, BP_X, HIB_X, LOB_X = 0.6, 1.2, 3.0, 4.2, 5.4


def driver(layout):
    """One samos_dac_unit, 6 um wide; returns the cell and the heights of its row-wide lines."""
    cell = layout.create_cell("samos_dac_driver")
    s = Sketch(layout, cell)
    lines = {}                        # (net, y) of Metal4 lines, Metal1 rails and stripes

    def spine(x, y0, y1):
        s.box("Metal3", x - 0.15, y0, x + 0.15, y1)

    def to_line(net, x, y, lower=2):
        s.via(x, y, lower, 4)
        lines.setdefault(net, []).append(y)

    # bottom-plate bar, where the array track lands
    s.box("Metal2", 0.3, 0.3, 5.7, 0.7)
    s.centred("Via2", BP_X, 0.5, 0.19, 0.19)
    top = {}

    # mid-reference NMOS
    y1 = 1.7
    midn = Mos(s, "nmos", 48, 8, 0.81, y1)
    x, y = midn.gate(1.9)
    to_line("SELB", x, y, lower=1)
    to_line("VREFM", 2.4, midn.bus(midn.sources(), 0.6, [2.4]))
    midn.bus(midn.drains(), 5.4, [BP_X])
    s.centred("Via2", BP_X, y1 + 5.4, 0.19, 0.19)

    # dummy NMOS and the hold pair
    y2 = y1 + 7.6
    midd = Mos(s, "nmos", 16, 4, 0.3, y2)
    x, y = midd.gate(1.9)
    to_line("SEL", x, y, lower=1)
    hn1 = Mos(s, "nmos", 2, 1, HIB_X - 0.405, y2)
    hn2 = Mos(s, "nmos", 2, 1, LOB_X - 0.405, y2)
    for device, x_spine in ((hn1, HIB_X), (hn2, LOB_X)):
        x, y = device.gate(x_spine)
        s.via(x, y, 1, 3, pads=False)
        s.centred("Metal2", x, y, 0.3, 0.5)
        top.setdefault(x_spine, y - 0.19)
    hn1.bus([0], 0.3, [hn2.strip(1)])
    hn2.bus([1], 0.3)
    y = hn1.bus([1], 1.0, [midd.strip(0)])
    midd.bus(range(5), 1.0)
    midd.bus(range(5), 3.3, [BP_X])
    s.centred("Via2", BP_X, y, 0.19, 0.19)
    s.centred("Via2", BP_X, y2 + 3.3, 0.19, 0.19)
    to_line("VREFM", 4.8, hn2.bus([0], 1.7, [4.8]))

    # pull-down pair to VREFN
    y3 = y2 + 5.6
    dnl = Mos(s, "nmos", 8, 2, 1.5, y3)
    dnd = Mos(s, "nmos", 8, 2, 3.6, y3)
    x, y = dnl.gate(LO_X)
    s.via(x, y, 1, 3, pads=False)
    s.centred("Metal2", x, y, 0.3, 0.5)
    top[LO_X] = y - 0.19
    x, y = dnd.gate(3.6)
    to_line("DRV", x, y, lower=1)
    dnl.bus([0, 2], 0.4, [dnd.strip(1)])
    dnd.bus([1], 0.4)
    y = dnl.bus([1], 1.2, [BP_X])
    s.centred("Via2", BP_X, y, 0.19, 0.19)
    to_line("VREFN", 3.6, dnd.bus([0, 2], 2.0, [3.6]))

    # code-bit inverters, NMOS halves, on each side of the VSS rail
    y4 = y3 + 5.0
    rail = y4 + 1.2
    y5 = rail + 0.7
    hibn = Mos(s, "nmos", 0.5, 1, HI_X - 0.405, y4)
    lobn = Mos(s, "nmos", 0.5, 1, LO_X - 0.405, y5)
    x, y = hibn.gate(HI_X)
    s.via(x, y, 1, 3, pads=False)
    s.centred("Metal2", x, y, 0.3, 0.5)
    top[HI_X] = y - 0.19
    x, y = lobn.gate(LO_X, top=True)
    s.via(x, y, 1, 3, pads=False)
    s.centred("Metal2", x, y, 0.3, 0.5)
    s.box("Metal1", hibn.strip(0) - 0.08, y4 + 0.5, hibn.strip(0) + 0.08, rail)
    s.box("Metal1", lobn.strip(0) - 0.08, rail, lobn.strip(0) + 0.08, y5)
    y = hibn.bus([1], 0.25, [HIB_X])
    s.centred("Via2", HIB_X, y, 0.19, 0.19)
    y = lobn.bus([1], 0.25, [LOB_X])
    s.centred("Via2", LOB_X, y, 0.19, 0.19)
    s.place("ptap1", {"w": "0.78u", "l": "0.78u"}, 2.3, rail - 0.39)
    lines["VSS rail"] = [rail]

    # pull-up pair to VREFP
    well = y5 + 1.6
    yp1 = well + 1.2
    uph = Mos(s, "pmos", 12, 4, 0.35, yp1)
    upd = Mos(s, "pmos", 12, 4, 3.3, yp1)
    x, y = uph.gate(2.2, top=True)
    s.via(x, y, 1, 2)
    s.box("Metal2", x - 0.145, y - 0.145, HIB_X + 0.145, y + 0.145)
    s.centred("Via2", HIB_X, y, 0.19, 0.19)
    x, y = upd.gate(3.6)
    to_line("DRVB", x, y, lower=1)
    uph.bus(uph.sources(), 0.4, [upd.strip(3)])
    upd.bus(upd.drains(), 0.4)
    y = uph.bus(uph.drains(), 1.2, [BP_X])
    s.centred("Via2", BP_X, y, 0.19, 0.19)
    to_line("VREFP", 4.8, upd.bus(upd.sources(), 2.0, [4.8]))

    # mid-reference PMOS and the hold pair
    yp2 = yp1 + 4.8
    hp1 = Mos(s, "pmos", 2, 1, HI_X - 0.405, yp2)
    hp2 = Mos(s, "pmos", 2, 1, 1.6, yp2)
    midp = Mos(s, "pmos", 8, 2, 3.3, yp2)
    for device, x_spine in ((hp1, HI_X), (hp2, LO_X)):
        x, y = device.gate(x_spine)
        s.via(x, y, 1, 3, pads=False)
        s.centred("Metal2", x, y, 0.3, 0.5)
    x, y = midp.gate(3.6)
    to_line("SEL", x, y, lower=1)
    hp1.bus([0], 0.3, [hp2.strip(1)])
    hp2.bus([1], 0.3)
    y = hp1.bus([1], 1.0, [midp.strip(1)])
    midp.bus([1], 1.0)
    s.centred("Via2", BP_X, y, 0.19, 0.19)
    hp2.bus([0], 1.7, [midp.strip(2)])
    to_line("VREFM", 2.4, midp.bus([0, 2], 1.7, [2.4]))
    bp_top = y + 0.25

    # code-bit inverters, PMOS halves, on each side of the VDD rail
    yp3 = yp2 + 5.0
    supply = yp3 + 1.7
    yq = supply + 0.7
    hibp = Mos(s, "pmos", 1, 1, HI_X - 0.405, yp3)
    lobp = Mos(s, "pmos", 1, 1, LO_X - 0.405, yq)
    x, y = hibp.gate(HI_X)
    s.via(x, y, 1, 3, pads=False)
    s.centred("Metal2", x, y, 0.3, 0.5)
    x, y = lobp.gate(LO_X, top=True)
    s.via(x, y, 1, 3, pads=False)
    s.centred("Metal2", x, y, 0.3, 0.5)
    s.box("Metal1", hibp.strip(0) - 0.08, yp3 + 1.0, hibp.strip(0) + 0.08, supply)
    s.box("Metal1", lobp.strip(0) - 0.08, supply, lobp.strip(0) + 0.08, yq)
    y = hibp.bus([1], 0.5, [HIB_X])
    s.centred("Via2", HIB_X, y, 0.19, 0.19)
    hib_top = y + 0.25
    y = lobp.bus([1], 0.5, [LOB_X])
    s.centred("Via2", LOB_X, y, 0.19, 0.19)
    lob_top = y + 0.25
    s.place("ntap1", {"w": "1u", "l": "1u"}, 2.3, supply - 0.5)
    lines["VDD rail"] = [supply]
    height = yq + 2.5

    # spines
    spine(BP_X, 0.3, bp_top)
    spine(HIB_X, top[HIB_X], hib_top)
    spine(LOB_X, top[LOB_X], lob_top)
    spine(HI_X, top[HI_X], height)
    spine(LO_X, top[LO_X], height)
    lines["NWell"] = [well, height]
    lines["pSD"] = [yp1 - 0.3, yp2 + 4.3]
    return cell, lines, height


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------
def build(unit, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("samos_dac")
    s = Sketch(layout, top)
    pitch = max(unit + 2.4, 2 * DRIVER_WIDTH)
    margin = (pitch - unit) / 2
    width, height = (COLUMNS + 2) * pitch, (ROWS + 2) * pitch
    cap = {"w": f"{unit}u", "l": f"{unit}u"}
    dcell, lines, dheight = driver(layout)
    bundle = {net: BUNDLE_X - BUNDLE_STEP * index for index, net in enumerate(GLOBALS)}
    held = {}

    # units and dummies
    for row in range(ROWS + 2):
        for column in range(COLUMNS + 2):
            x, y = column * pitch + margin, row * pitch + margin
            s.place("cmim", cap, x, y)
            active = 0 < row <= ROWS and 0 < column <= COLUMNS
            if active:
                s.centred("TopVia2", x + unit / 2, y + unit / 2, 0.9, 0.9)
                continue
            # dummy: both plates to the ring
            centre_x, centre_y = x + unit / 2, y + unit / 2
            if row in (0, ROWS + 1):
                outward = -1 if row == 0 else 1
                edge = y - 0.6 if row == 0 else y + unit + 0.6
                ring = -RING / 2 if row == 0 else height + RING / 2
                s.box("Metal5", centre_x - 1.5, edge, centre_x + 1.5, ring)
                s.box("TopMetal1", centre_x - 0.82, y + unit / 2, centre_x + 0.82, ring + outward * 0.63)
                s.centred("TopVia1", centre_x, ring, 0.42, 0.42)
            else:
                edge = x - 0.6 if column == 0 else x + unit + 0.6
                ring = -RING / 2 if column == 0 else width + RING / 2
                outward = -1 if column == 0 else 1
                s.box("Metal5", edge, centre_y - 1.5, ring, centre_y + 1.5)
                s.box("TopMetal1", x + unit / 2, centre_y - 0.82, ring + outward * 0.63, centre_y + 0.82)
                s.centred("TopVia1", ring, centre_y, 0.42, 0.42)

    # bottom-plate tracks: one per unit, each spanning the whole array; every tap has
    # the same Metal4 stub, which reaches under its unit past the farthest track
    stub = pitch / 4 + TRACK_STEP + 0.3 - margin + TAP_OFFSET
    for row in range(ROWS):
        for column in range(COLUMNS):
            group = group_of(row, column)
            side = row // 3
            x_col = (column + 1) * pitch
            x = x_col + pitch / 4 + side * pitch / 2 + TRACK_STEP * (row % 3 - 1)
            x_mim, y_mim = x_col + margin, (row + 1) * pitch + margin
            y = y_mim + TAP_HEIGHT
            if side:
                pad = x_mim + unit + TAP_OFFSET
                s.box("Metal5", x_mim + unit + 0.59, y - 0.2, pad + 0.2, y + 0.2)
                s.box("Metal4", pad - stub, y - 0.2, pad + 0.2, y + 0.2)
            else:
                pad = x_mim - TAP_OFFSET
                s.box("Metal5", pad - 0.2, y - 0.2, x_mim - 0.59, y + 0.2)
                s.box("Metal4", pad - 0.2, y - 0.2, pad + stub, y + 0.2)
            s.centred("Via4", pad, y, 0.19, 0.19)
            s.centred("Via3", x, y, 0.19, 0.19)
            if group == "A":
                y0, y1 = -RING, height + CHANNEL + 0.7
            elif group == "B":
                y0, y1 = -CHANNEL - 0.7, height + RING
            elif side:
                y0, y1 = -RING, height + RING + 1.6
                s.centred("Via2", x, height + RING + 1.3, 0.19, 0.19)
                held["top"] = held.get("top", []) + [x]
            else:
                y0, y1 = -RING - 1.6, height + RING
                s.centred("Via2", x, -RING - 1.3, 0.19, 0.19)
                held["bottom"] = held.get("bottom", []) + [x]
            s.box("Metal3", x - TRACK_WIDTH / 2, y0, x + TRACK_WIDTH / 2, y1)
            if group in "AB":
                s.centred("Via2", x, y1 - 0.2 if group == "A" else y0 + 0.2, 0.19, 0.19)

    # Metal4 shields under the open rows between the bottom plates, tied to the ring
    gaps = [(0, margin - 0.6)] + [(row * pitch + margin + unit + 0.6, (row + 1) * pitch + margin - 0.6)
                                  for row in range(ROWS + 1)] + [(height - margin + 0.6, height)]
    for low, high in gaps:
        s.box("Metal4", -RING / 2 - 0.3, low - 0.25, width + RING / 2 + 0.3, high + 0.25)
        for x in (-RING / 2, width + RING / 2):
            s.centred("Via4", x, (low + high) / 2, 0.19, 0.19)

    # dummy ring, widened on the right to shield the SUM spine
    s.box("Metal5", -RING, -RING, width + RING, 0)
    s.box("Metal5", -RING, height, width + RING, height + RING)
    s.box("Metal5", -RING, 0, 0, height)
    s.box("Metal5", width, -RING, width + 7.0, height + RING)

    # SUM on TopMetal2: one line per active row and a spine on the right
    for row in range(1, ROWS + 1):
        y = row * pitch + pitch / 2
        s.box("TopMetal2", -RING, y - 1.5, width + 6.0, y + 1.5)
    s.box("TopMetal2", width + 3.0, pitch + pitch / 2 - 1.5, width + 6.0, ROWS * pitch + pitch / 2 + 1.5)
    s.label("TopMetal2", "SUM", width + 4.5, height / 2)

    # HELD buses in the channels
    for name, y in (("top", height + RING + 1.3), ("bottom", -RING - 1.3)):
        s.box("Metal2", bundle["HELD"] - 0.3, y - 0.3, max(held[name]) + 0.3, y + 0.3)
        s.centred("Via2", bundle["HELD"], y, 0.19, 0.19)

    # driver rows: A above the array, B below it mirrored
    row_right = (COLUMNS + 1) * pitch
    for base, sign in ((height + CHANNEL, 1), (-CHANNEL, -1)):
        trans = db.DTrans.R0 if sign > 0 else db.DTrans.M0
        for position in range(2 * COLUMNS):
            column, side = divmod(position, 2)
            x = (column + 1) * pitch + pitch / 4 + side * pitch / 2 - DRIVER_WIDTH / 2
            top.insert(db.DCellInstArray(dcell.cell_index(), db.DTrans(trans, db.DVector(x, base))))
        for net, heights in lines.items():
            if net in ("NWell", "pSD"):
                y0, y1 = base + sign * heights[0], base + sign * heights[1]
                s.box(net, pitch - 1.0, y0, (COLUMNS + 1) * pitch + 1.0, y1)
                continue
            for y_local in heights:
                y = base + sign * y_local
                if net.endswith("rail"):
                    wire = net.split()[0]
                    s.box("Metal1", bundle[wire] - 0.3, y - 0.2, row_right, y + 0.2)
                    s.via(bundle[wire], y, 1, 3)
                else:
                    s.box("Metal4", bundle[net] - 0.3, y - 0.19, row_right, y + 0.19)
                    s.centred("Via3", bundle[net], y, 0.19, 0.19)

    # global bundle on the left
    low, high = -CHANNEL - dheight, height + CHANNEL + dheight
    for net, x in bundle.items():
        s.box("Metal3", x - BUNDLE_WIDTH / 2, low, x + BUNDLE_WIDTH / 2, high)
        s.label("Metal3", net, x, low + 0.5)
    y = height / 2
    s.box("Metal4", bundle["VSS"] - 0.3, y - 0.5, -RING / 2 + 0.3, y + 0.5)
    s.centred("Via3", bundle["VSS"], y, 0.19, 0.19)
    s.centred("Via4", -RING / 2, y, 0.19, 0.19)

    # code inputs at the outer edge of each row
    names = unit_names()
    for name, base, sign in (("A", height + CHANNEL, 1), ("B", -CHANNEL, -1)):
        for position in range(2 * COLUMNS):
            column, side = divmod(position, 2)
            x = (column + 1) * pitch + pitch / 4 + side * pitch / 2 - DRIVER_WIDTH / 2
            index = names[name][position]
            y = base + sign * (dheight - 0.3)
            s.label("Metal3", f"HI_{name}{index}", x + HI_X, y)
            s.label("Metal3", f"LO_{name}{index}", x + LO_X, y)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return width, height


def unit_names():
    """Unit index of each driver position; units 2j and 2j+1 sit point-symmetric."""
    names = {}
    for group in "AB":
        order = {}
        for pair, column in enumerate(PAIR_ORDER):
            row = next(r for r in range(3) if group_of(r, column) == group)
            order[2 * column + 0] = 2 * pair
            mirror = COLUMNS - 1 - column
            assert group_of(ROWS - 1 - row, mirror) == group
            order[2 * mirror + 1] = 2 * pair + 1
        names[group] = [order[position] for position in range(2 * COLUMNS)]
    return names


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--unit", type=float, default=UNIT, help="side of the unit capacitor in um")
    parser.add_argument("--out", default="build/layout/samos_dac.gds")
    arguments = parser.parse_args()
    print("samos_dac %.1f x %.1f um array" % build(arguments.unit, arguments.out))
