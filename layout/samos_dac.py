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

# Global lines: the drive groups nearest the array, then the supplies and references
PHASES = 4                            # drive groups, unit index mod 4
GROUP_LINES = ["SEL", "DRV", "DRVB"]
SUPPLIES = ["HELD", "VSS", "VDD", "VREFP", "VREFM", "VREFN"]
BUNDLE_X, BUNDLE_STEP, BUNDLE_WIDTH = -4.0, 1.2, 0.6
GROUP_STEP, GROUP_WIDTH = 0.7, 0.4


# ------------------------------------------------------------------------------
# Unit driver plan
# ------------------------------------------------------------------------------
# Every device of samos_dac_unit, named as in its netlist, with its total width,
# fingers (ng) and length. The rows, buses and straps of the driver are placed
# from these sizes and the kit cells' outlines, so a new size is one edit here.
#              cell     W um  ng  L um
DEVICES = {
    "midn": ("nmos",  32.0,  8, 0.13),
    "midd": ("nmos",   2.2,  2, 0.13),
    "dnl":  ("nmos",  15.0,  2, 0.13),
    "dnd":  ("nmos",  15.0,  2, 0.13),
    "ogs":  ("nmos",  12.0,  1, 0.13),
    "ogh":  ("nmos",  12.0,  1, 0.13),
    "ogl":  ("nmos",  12.0,  1, 0.13),
    "hibn": ("nmos",   0.5,  1, 0.13),
    "mgn":  ("nmos",   4.0,  1, 0.13),
    "uph":  ("pmos",  12.0,  4, 0.13),
    "upd":  ("pmos",  12.0,  4, 0.13),
    "midp": ("pmos",  26.4,  6, 0.13),
    "ops":  ("pmos",   8.0,  1, 0.13),
    "oph":  ("pmos",   1.0,  1, 0.13),
    "opl":  ("pmos",   1.0,  1, 0.13),
    "hibp": ("pmos",   1.0,  1, 0.13),
    "mgp":  ("pmos",   8.0,  1, 0.13),
}

# Metal3 tracks of the driver, x in um; VREF is left for the reference stacks,
# free of spines. BP runs between the opposite edges of MGP and MGN, away from SEL.
TRACK = {"DRVB": 0.3, "HI": 0.9, "DRV": 1.5, "LO": 2.1, "VREF": 2.7,
         "SEL": 3.3, "MGP": 3.9, "BP": 4.5, "MGN": 5.1, "HIB": 5.7}
LEVELS = [0.25, 0.75, 1.25]           # Metal2 bus heights above a device's lower edge
STRAP = 0.5                           # gate strap beyond the active edge
STRAP_GAP = 1.05                      # rows with a gate strap between them
VSS_GAP, VDD_GAP = 0.75, 1.0          # row edge to the rail centre
BAND_PITCH, BAND_WIDTH = 0.6, 0.3     # Metal4 group lines over the driver
TAP_X = 4.6                           # substrate and well taps


def band_nets():
    """Group lines in band order, each between two VSS shields."""
    nets = []
    for phase in range(PHASES):
        for line in GROUP_LINES:
            nets += ["VSS", f"{line}{phase}"]
    return nets + ["VSS"]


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
        self.straps = []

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

    def device(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.devices[key]

    def place(self, kind, params, x, y, trans=db.DTrans.R0):
        cell = self.device(kind, params)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(trans, db.DVector(x, y))))


# ------------------------------------------------------------------------------
# MOS helper
# ------------------------------------------------------------------------------
def outlines(layout, cell, name):
    """Boxes of the merged shapes of one drawing layer of a kit cell, in um."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()),
                  key=lambda box: box.left)


def kit_cell(sketch, name):
    """Active box and gate boxes of the kit cell of one device of DEVICES."""
    kind, width, fingers, length = DEVICES[name]
    cell = sketch.device(kind, {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)})
    return outlines(sketch.layout, cell, "Activ")[0], outlines(sketch.layout, cell, "GatPoly")


class Mos:
    """One transistor of DEVICES with vertical fingers; even strips are the source, odd ones the drain."""

    def __init__(self, sketch, name, x, y):
        kind, width, fingers, length = DEVICES[name]
        params = {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}
        cell = sketch.device(kind, params)
        active = outlines(sketch.layout, cell, "Activ")[0]
        self.sketch, self.name, self.x, self.y, self.fingers = sketch, name, x, y, fingers
        self.width, self.height = active.width(), active.height()
        self.strips = [x + box.center().x for box in outlines(sketch.layout, cell, "Metal1")]
        self.gates = [(x + box.left, x + box.right) for box in outlines(sketch.layout, cell, "GatPoly")]
        assert len(self.strips) == fingers + 1 and len(self.gates) == fingers, name
        assert 0.15 <= x and x + self.width <= DRIVER_WIDTH - 0.15, f"{name} leaves the driver"
        self.top = y + self.height            # also above any strip stretched to a bus
        sketch.place(kind, params, x, y)

    @classmethod
    def on_track(cls, sketch, name, track, y):
        """A device whose gates are centred on the track."""
        gates = kit_cell(sketch, name)[1]
        middle = (gates[0].left + gates[-1].right) / 2
        return cls(sketch, name, round(track - middle, 3), y)

    def strip(self, index):
        return self.strips[index]

    def gate(self, pad_x, top=False):
        """Poly strap across the fingers with one contact at pad_x; returns the contact centre."""
        s = self.sketch
        y = self.top + STRAP if top else self.y - STRAP
        edge = self.y + self.height + 0.18 if top else self.y - 0.18
        for gate_left, gate_right in self.gates:
            s.box("GatPoly", gate_left, edge, gate_right, y)
        left = min(self.gates[0][0], pad_x - 0.15)
        right = max(self.gates[-1][1], pad_x + 0.15)
        for other_left, other_right, other_y in s.straps:
            assert abs(other_y - y) > 0.9 or left > other_right + 0.2 or right < other_left - 0.2, \
                f"the gate strap of {self.name} runs into another"
        s.straps.append((left, right, y))
        s.box("GatPoly", left, y - 0.15, right, y + 0.15)
        s.centred("Cont", pad_x, y, 0.16, 0.16)
        s.centred("Metal1", pad_x, y, 0.29, 0.4)
        return pad_x, y

    def bus(self, strips, level, reach=()):
        """Metal2 bus at bus level 0, 1 or 2 over the given strips, stretched to reach.

        On a device too short for the level, the strips are stretched up to the bus.
        """
        s = self.sketch
        y = self.y + LEVELS[level]
        xs = [self.strip(index) for index in strips]
        for x in xs:
            if y + 0.25 > self.y + self.height:
                s.box("Metal1", x - 0.08, self.y + self.height / 2, x + 0.08, y + 0.145)
                self.top = max(self.top, y + 0.145)
            s.centred("Metal1", x, y, 0.21, 0.29)
            s.centred("Via1", x, y, 0.19, 0.19)
        span = xs + list(reach)
        left, right = min(span) - 0.145, max(span) + 0.145
        if right - left < 0.5:
            left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
        s.box("Metal2", left, y - 0.145, right, y + 0.145)
        return y

    def extend(self, index, y):
        """Metal1 strip stretched from the device to a rail at y."""
        x = self.strip(index)
        self.sketch.box("Metal1", x - 0.08, self.y + self.height / 2, x + 0.08, y)

    def sources(self):
        return list(range(0, self.fingers + 1, 2))

    def drains(self):
        return list(range(1, self.fingers + 1, 2))


# ------------------------------------------------------------------------------
# Unit driver
# ------------------------------------------------------------------------------
def driver(layout):
    """One samos_dac_unit, 6 um wide; returns the cell, its row-wide lines and its height."""
    logic = ("ogs", "ogh", "ogl", "hibn", "mgn", "ops", "oph", "opl", "hibp", "mgp")
    assert all(DEVICES[name][2] == 1 for name in logic), "the logic rows take single-finger devices"
    cell = layout.create_cell("samos_dac_driver")
    s = Sketch(layout, cell)
    lines = {}                        # local heights of the row-wide lines, rails and stripes
    spans = {}                        # y range of each Metal3 track

    def reach(net, *ys):
        low, high = spans.get(net, (min(ys), max(ys)))
        spans[net] = (min(low, *ys), max(high, *ys))

    def to_track(device, net, top=False):
        x, y = device.gate(TRACK[net], top)
        s.via(x, y, 1, 3)
        reach(net, y)

    def tap(net, y):
        s.centred("Via2", TRACK[net], y, 0.19, 0.19)
        reach(net, y)

    def to_line(net, y, track="VREF"):
        s.via(TRACK[track], y, 2, 4)
        lines.setdefault(net, []).append(y)

    # bottom-plate bar over the lower VSS rail
    # The bar's Via2 sits where the middle array track lands, so that it merges
    # with that track's own Via2 instead of crowding it.
    middle = DRIVER_WIDTH / 2
    s.box("Metal2", 0.3, 0.3, DRIVER_WIDTH - 0.3, 0.7)
    s.centred("Via2", middle, 0.5, 0.19, 0.19)
    s.box("Metal3", min(TRACK["BP"], middle) - 0.15, 0.25, max(TRACK["BP"], middle) + 0.15, 0.75)
    reach("BP", 0.5)
    s.place("ptap1", {"w": "0.78u", "l": "0.78u"}, TAP_X, 0.5 - 0.39)
    lines["VSS rail"] = [0.5]

    # mid NMOS
    y = 1.7
    midn = Mos.on_track(s, "midn", DRIVER_WIDTH / 2, y)
    to_track(midn, "MGN")
    to_line("VREFM", midn.bus(midn.sources(), 0, [TRACK["VREF"]]))
    tap("BP", midn.bus(midn.drains(), 1, [TRACK["BP"]]))

    # dummy NMOS
    y = midn.top + STRAP_GAP
    midd = Mos.on_track(s, "midd", DRIVER_WIDTH / 2, y)
    to_track(midd, "MGP")
    tap("BP", midd.bus(range(midd.fingers + 1), 0, [TRACK["BP"]]))

    # pull-down pair to VREFN
    y = midd.top + STRAP_GAP
    dnd = Mos(s, "dnd", 0.5, y)
    dnl = Mos(s, "dnl", round(dnd.x + dnd.width + 0.38, 3), y)
    to_track(dnd, "DRV")
    to_track(dnl, "LO")
    dnl.bus(dnl.sources(), 0, [dnd.strip(index) for index in dnd.drains()])
    dnd.bus(dnd.drains(), 0)
    tap("BP", dnl.bus(dnl.drains(), 1, [TRACK["BP"]]))
    to_line("VREFN", dnd.bus(dnd.sources(), 2, [TRACK["DRVB"]]), "DRVB")

    # mid gate pull-down, ogs in series with ogh and ogl in parallel
    y = max(dnd.top, dnl.top) + STRAP_GAP
    ogh = Mos.on_track(s, "ogh", TRACK["HI"], y)
    ogl = Mos.on_track(s, "ogl", TRACK["LO"], y)
    ogs = Mos.on_track(s, "ogs", TRACK["SEL"], y)
    to_track(ogh, "HI")
    to_track(ogl, "LO")
    to_track(ogs, "SEL")
    ogh.bus([1], 0, [ogl.strip(0), ogs.strip(0)])
    ogl.bus([0], 0)
    ogs.bus([0], 0)
    tap("MGN", ogs.bus([1], 1, [TRACK["MGN"]]))

    # VSS rail between the logic rows
    rail = max(ogh.top, ogl.top, ogs.top) + VSS_GAP
    ogh.extend(0, rail)
    ogl.extend(1, rail)
    s.place("ptap1", {"w": "0.78u", "l": "0.78u"}, TAP_X, rail - 0.39)
    lines["VSS rail"].append(rail)

    # code-bit and mid gate inverters, NMOS halves
    y = rail + VSS_GAP
    hibn = Mos.on_track(s, "hibn", TRACK["HI"], y)
    mgn = Mos.on_track(s, "mgn", TRACK["MGN"], y)
    hibn.extend(0, rail)
    mgn.extend(0, rail)
    tap("HIB", hibn.bus([1], 0, [TRACK["HIB"]]))
    tap("MGP", mgn.bus([1], 1, [TRACK["MGP"]]))
    to_track(hibn, "HI", top=True)
    to_track(mgn, "MGN", top=True)

    # group lines: every stub spans the whole band, so all groups load alike
    band = max(hibn.top, mgn.top) + STRAP + 0.75
    nets = band_nets()
    lines["band"] = [band + BAND_WIDTH / 2 + BAND_PITCH * index for index in range(len(nets))]
    band_top = band + BAND_WIDTH + BAND_PITCH * (len(nets) - 1)
    reach("DRV", band_top)
    reach("DRVB", band)
    reach("SEL", band, band_top)

    # pull-up pair to VREFP
    well = band_top + 0.6
    y = well + 1.0
    upd = Mos(s, "upd", 0.35, y)
    uph = Mos(s, "uph", round(DRIVER_WIDTH - 0.36 - kit_cell(s, "uph")[0].width(), 3), y)
    assert uph.x - (upd.x + upd.width) >= 0.3, "the up pair does not fit"
    to_track(upd, "DRVB")
    to_track(uph, "HIB")
    uph.bus(uph.sources(), 0, [upd.strip(index) for index in upd.drains()])
    upd.bus(upd.drains(), 0)
    tap("BP", uph.bus(uph.drains(), 1, [TRACK["BP"]]))
    to_line("VREFP", upd.bus(upd.sources(), 2, [TRACK["DRV"]]), "DRV")

    # mid PMOS
    y = max(upd.top, uph.top) + STRAP_GAP
    midp = Mos.on_track(s, "midp", TRACK["MGP"], y)
    to_track(midp, "MGP")
    tap("BP", midp.bus(midp.drains(), 0, [TRACK["BP"]]))
    to_line("VREFM", midp.bus(midp.sources(), 1, [TRACK["VREF"]]))

    # mid gate pull-up, ops beside oph and opl in series
    y = midp.top + STRAP_GAP
    oph = Mos.on_track(s, "oph", TRACK["HI"], y)
    opl = Mos.on_track(s, "opl", TRACK["LO"], y)
    ops = Mos.on_track(s, "ops", TRACK["SEL"], y)
    to_track(oph, "HI")
    to_track(opl, "LO")
    to_track(ops, "SEL")
    oph.bus([1], 0, [opl.strip(0)])
    opl.bus([0], 0)
    oph.bus([0], 1, [ops.strip(1), TRACK["MGN"]])
    tap("MGN", ops.bus([1], 1))
    pmos_top = max(oph.top, opl.top, ops.top)

    # VDD rail and well tap
    supply = pmos_top + VDD_GAP
    opl.extend(1, supply)
    ops.extend(0, supply)
    s.place("ntap1", {"w": "1u", "l": "1u"}, TAP_X, supply - 0.5)
    lines["VDD rail"] = [supply]

    # code-bit and mid gate inverters, PMOS halves
    y = supply + VDD_GAP
    hibp = Mos.on_track(s, "hibp", TRACK["HI"], y)
    mgp = Mos.on_track(s, "mgp", TRACK["MGN"], y)
    hibp.extend(0, supply)
    mgp.extend(0, supply)
    tap("HIB", hibp.bus([1], 0, [TRACK["HIB"]]))
    tap("MGP", mgp.bus([1], 1, [TRACK["MGP"]]))
    to_track(hibp, "HI", top=True)
    to_track(mgp, "MGN", top=True)
    height = max(hibp.top, mgp.top) + STRAP + 0.75

    # spines; MGP runs down near the end of MGN, so that BP between them couples
    # to both alike
    reach("HI", height - 0.4)
    reach("LO", height - 0.4)
    reach("MGP", spans["MGN"][0] + 1.4)
    for net, (low, high) in spans.items():
        s.box("Metal3", TRACK[net] - 0.15, low - 0.25, TRACK[net] + 0.15, high + 0.25)
    lines["edge"] = [lines["VSS rail"][1], spans["HIB"][1] + 0.25]
    lines["NWell"] = [well, height]
    lines["pSD"] = [upd.y - 0.3, pmos_top + 0.3]
    return cell, lines, height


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
    band = band_nets()
    strands = [BUNDLE_X - GROUP_STEP * index for index in range(len(band))]
    supply_x = strands[-1] - GROUP_STEP - BUNDLE_STEP
    bundle = {net: supply_x - BUNDLE_STEP * index for index, net in enumerate(SUPPLIES)}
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
    names = unit_names()
    for name, base, sign in (("A", height + CHANNEL, 1), ("B", -CHANNEL, -1)):
        trans = db.DTrans.R0 if sign > 0 else db.DTrans.M0
        line_y = {}
        for index, net in enumerate(band):
            y = base + sign * lines["band"][index]
            line_y[net] = y
            s.box("Metal4", strands[-1] - 0.3, y - BAND_WIDTH / 2, row_right, y + BAND_WIDTH / 2)
            s.centred("Via3", strands[index], y, 0.19, 0.19)
        for position in range(2 * COLUMNS):
            column, side = divmod(position, 2)
            x = (column + 1) * pitch + pitch / 4 + side * pitch / 2 - DRIVER_WIDTH / 2
            top.insert(db.DCellInstArray(dcell.cell_index(), db.DTrans(trans, db.DVector(x, base))))
            phase = names[name][position] % PHASES
            s.centred("Via3", x + TRACK["SEL"], line_y[f"SEL{phase}"], 0.19, 0.19)
            s.centred("Via3", x + TRACK["DRV"], line_y[f"DRV{phase}"], 0.19, 0.19)
            s.centred("Via3", x + TRACK["DRVB"], line_y[f"DRVB{phase}"], 0.19, 0.19)
        # The first driver's DRVB stub has no HIB track of a neighbour beside it,
        # so a VSS strip stands in for one and the group lines stay equal.
        x = pitch + pitch / 4 - DRIVER_WIDTH / 2 + TRACK["HIB"] - DRIVER_WIDTH
        y0, y1 = base + sign * lines["edge"][0], base + sign * lines["edge"][1]
        s.box("Metal3", x - 0.15, y0 - sign * 0.25, x + 0.15, y1)
        s.via(x, y0, 1, 3)
        for net, heights in lines.items():
            if net in ("band", "edge"):
                continue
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
                    if wire == "VSS":
                        for strand, strand_net in zip(strands, band):
                            if strand_net == "VSS":
                                s.via(strand, y, 1, 3)
                else:
                    s.box("Metal4", bundle[net] - 0.3, y - 0.19, row_right, y + 0.19)
                    s.centred("Via3", bundle[net], y, 0.19, 0.19)

    # global bundle on the left, each group line between VSS shields
    low, high = -CHANNEL - dheight, height + CHANNEL + dheight
    for net, x in bundle.items():
        s.box("Metal3", x - BUNDLE_WIDTH / 2, low, x + BUNDLE_WIDTH / 2, high)
        s.label("Metal3", net, x, low + 0.5)
    for net, x in zip(band, strands):
        s.box("Metal3", x - GROUP_WIDTH / 2, low, x + GROUP_WIDTH / 2, high)
        if net != "VSS":
            s.label("Metal3", net, x, low + 0.5)
    y = height / 2
    s.box("Metal4", bundle["VSS"] - 0.3, y - 0.5, -RING / 2 + 0.3, y + 0.5)
    s.centred("Via3", bundle["VSS"], y, 0.19, 0.19)
    s.centred("Via4", -RING / 2, y, 0.19, 0.19)

    # code inputs at the outer edge of each row
    for name, base, sign in (("A", height + CHANNEL, 1), ("B", -CHANNEL, -1)):
        for position in range(2 * COLUMNS):
            column, side = divmod(position, 2)
            x = (column + 1) * pitch + pitch / 4 + side * pitch / 2 - DRIVER_WIDTH / 2
            index = names[name][position]
            y = base + sign * (dheight - 0.3)
            s.label("Metal3", f"HI_{name}{index}", x + TRACK["HI"], y)
            s.label("Metal3", f"LO_{name}{index}", x + TRACK["LO"], y)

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
