import os
import sys

import klayout.db as db

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = ["V1", "V2", "V3", "V4", "TV1"]
TEXT_TYPE = 25

# cut size, cut pitch, lower and upper metal enclosure, for each via level
CUT_RULES = {
    "V1": (0.19, 0.48, 0.05, 0.05),
    "V2": (0.19, 0.48, 0.05, 0.05),
    "V3": (0.19, 0.48, 0.05, 0.05),
    "V4": (0.19, 0.48, 0.05, 0.05),
    "TV1": (0.42, 0.84, 0.10, 0.42),
}
MIN_PAD = {"M1": 0.30, "M2": 0.40, "M3": 0.40, "M4": 0.40, "M5": 0.40, "TM1": 1.64}
WIDE_LINES = {"M1": (0.30, 0.22), "M2": (0.39, 0.24), "M3": (0.39, 0.24), "M4": (0.39, 0.24), "M5": (0.39, 0.24)}
SPACE = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "M5": 0.21, "TM1": 1.64}

OUTPUT = "build/gds"


def snap(value):
    return round(value / GRID) * GRID


def dbox(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def level(base, index):
    """Bottom and top of the Metal2 bar on strap level index under a device row at base."""
    top = base - 0.45 - 0.6 * index
    return top - 0.30, top


class Mos:
    """Terminal map of one strapped transistor: gate on Metal1, drain and source on Metal2."""

    def __init__(self, gate, drain, source, base, strips):
        self.gate = gate
        self.drain = drain
        self.source = source
        self.base = base
        self.strips = strips

    def __getitem__(self, terminal):
        return {"G": self.gate, "D": self.drain, "S": self.source}[terminal]


class Block:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.ports = {}
        self.nets = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    # SHAPES

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = dbox(x1, y1, x2, y2)
        self.cell.shapes(self.layer(layer)).insert(shape)
        if net is not None and layer in METALS:
            self.nets.setdefault((layer, net), []).append(shape)
        return shape

    def wire(self, layer, points, width, net=None):
        """Rectilinear wire through the points, with square ends half a width past the last points."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.name}: wire on {layer} is not rectilinear at {(x1, y1)} {(x2, y2)}")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half,
                     max(x1, x2) + half, max(y1, y2) + half, net)

    def via(self, x, y, low, high, net=None, columns=1, rows=1):
        """Via stack centred at (x, y) from metal low up to metal high, with a pad on every level."""
        first, last = METALS.index(low), METALS.index(high)
        extents = {}
        for step in range(first, last):
            cut = CUTS[step]
            size, pitch, below, above = CUT_RULES[cut]
            width = size + (columns - 1) * pitch
            height = size + (rows - 1) * pitch
            for column in range(columns):
                for row in range(rows):
                    cx = x - width / 2 + size / 2 + column * pitch
                    cy = y - height / 2 + size / 2 + row * pitch
                    self.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
            for metal, margin in ((METALS[step], below), (METALS[step + 1], above)):
                old = extents.get(metal, (0, 0))
                extents[metal] = (max(old[0], width + 2 * margin), max(old[1], height + 2 * margin))
        for metal, (width, height) in extents.items():
            width = max(width, MIN_PAD[metal])
            height = max(height, MIN_PAD[metal])
            self.box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def link(self, net, x, ends, width=0.3):
        """Metal3 riser at x joining terminals given as (metal, y), each reached by its own via stack."""
        for metal, y in ends:
            if metal in ("M1", "M2"):
                self.via(x, y, metal, "M3", net)
            elif metal == "M4":
                self.via(x, y, "M3", "M4", net)
        heights = [y for _, y in ends]
        self.wire("M3", [(x, min(heights)), (x, max(heights))], width, net)

    def track(self, net, y, x1, x2, width=0.3):
        self.wire("M4", [(x1, y), (x2, y)], width, net)

    def port(self, name, layer, x1, y1, x2, y2):
        self.ports[name] = (layer, self.box(layer, x1, y1, x2, y2, name))

    # KIT DEVICES

    def place(self, device, params, x, y, rotation=0):
        pcell = self.layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
        if pcell is None:
            raise RuntimeError(f"{self.name}: SG13_dev has no {device}")
        transform = db.DTrans(rotation, False, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), transform))
        return pcell, transform

    def shapes_of(self, pcell, transform, layer):
        boxes = []
        iterator = pcell.begin_shapes_rec(self.layer(layer))
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                boxes.append(shape.dbbox().transformed(iterator.dtrans()).transformed(transform))
            iterator.next()
        return boxes

    def mos(self, kind, x, y, w, l, ng, gate, drain, source, levels=(0, 1)):
        """Place a sg13_lv MOS with its Activ corner at (x, y), strap its gates into one Metal1 bar
        above the device and its drains and sources onto Metal2 bars below it, drains on the
        first of the two levels and sources on the second."""
        pcell, transform = self.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
        # the pmos PCell repeats its pin shapes on the drawing layers, so duplicates are dropped
        strips = sorted({(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                         for b in self.shapes_of(pcell, transform, "M1")})
        gates = sorted({(round(b.left, 3), round(b.top, 3), round(b.right, 3))
                        for b in self.shapes_of(pcell, transform, "GatPoly")})
        if len(strips) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{self.name}: {kind} w={w} l={l} ng={ng} drew {len(strips)} strips and {len(gates)} gates")

        # gate bar
        left, right, top = gates[0][0], gates[-1][2], gates[0][1]
        middle = (left + right) / 2
        half = max((right - left) / 2, 0.15)
        self.box("GatPoly", middle - half, top, middle + half, top + 0.30)
        contacts = max(1, int((2 * half - 0.14 + 0.20) / 0.36 + 1e-6))
        start = middle - (contacts * 0.36 - 0.20) / 2
        for index in range(contacts):
            cx = start + index * 0.36
            self.box("Cont", cx, top + 0.07, cx + 0.16, top + 0.23)
        reach = max(contacts * 0.36 - 0.20 + 0.10, 0.32) / 2
        gate_bar = self.box("M1", middle - reach, top, middle + reach, top + 0.30, gate)

        # drain and source bars
        base = strips[0][1]
        rails = {"D": level(base, levels[0]), "S": level(base, levels[1])}
        centres = {"D": [], "S": []}
        for index, (x1, y1, x2, y2) in enumerate(strips):
            terminal = "S" if index % 2 == 0 else "D"
            net = source if terminal == "S" else drain
            cx = (x1 + x2) / 2
            low, high = rails[terminal]
            self.box("M1", cx - 0.13, low, cx + 0.13, y1, net)
            self.box("M1", x1, y1, x2, y2, net)
            self.box("V1", cx - 0.095, (low + high) / 2 - 0.095, cx + 0.095, (low + high) / 2 + 0.095)
            centres[terminal].append(cx)
        bars = {}
        for terminal, net in (("D", drain), ("S", source)):
            low, high = rails[terminal]
            x1, x2 = min(centres[terminal]) - 0.3, max(centres[terminal]) + 0.3
            bars[terminal] = self.box("M2", x1, low, x2, high, net)
        return Mos(gate_bar, bars["D"], bars["S"], base, [(s[0] + s[2]) / 2 for s in strips])

    def tap(self, kind, x, y, width, length, net):
        """Substrate (ptap1) or n-well (ntap1) tie strip with its corner at (x, y)."""
        pcell, transform = self.place(kind, {"w": f"{width}u", "l": f"{length}u"}, x, y)
        for shape in self.shapes_of(pcell, transform, "M1"):
            self.nets.setdefault(("M1", net), []).append(shape)
        return pcell.dbbox().transformed(transform)

    # CHECKS

    def check_shorts(self):
        """Every pair of nets drawn here keeps the minimum space on every metal."""
        scale = 1 / self.layout.dbu
        problems = []
        for metal in METALS:
            regions = {}
            for (layer, net), boxes in self.nets.items():
                if layer == metal:
                    region = db.Region()
                    for shape in boxes:
                        region.insert(shape.to_itype(self.layout.dbu))
                    regions[net] = region.merged()
            names = sorted(regions)
            gap = int(round(SPACE[metal] * scale))
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    near = regions[first].separation_check(regions[second], gap)
                    touch = regions[first] & regions[second]
                    if not touch.is_empty() or not near.is_empty():
                        where = (touch.bbox() if not touch.is_empty() else near.bbox()).to_dtype(self.layout.dbu)
                        problems.append(f"{self.name}: {first} and {second} meet on {metal} at {where}")
        return problems


# MILLER NETWORK

def draw_miller(layout):
    block = Block(layout, "kalreg_miller")

    # Cc is two plates in parallel, since one MIM may cover at most 5625 um2 (MIM.g)
    side = 57.735
    gap = 2.0
    plate_x = 8.0
    plate_y = 4.0
    for index in range(2):
        block.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, plate_x + index * (side + gap), plate_y)
    right = plate_x + 2 * side + gap
    top = plate_y + side
    block.box("M5", plate_x - 0.6, plate_y - 0.6, right + 0.6, top + 0.6, "VOUT")
    block.box("TM1", plate_x + side - 2.0, plate_y + 20.0, plate_x + side + gap + 2.0, top - 20.0, "mid")

    # Rz, PG at its lower head
    # Its body is the substrate, not VOUT as in the schematic. LVS does not compare resistor bodies.
    rz_x, rz_y = 2.0, 12.0
    pcell, transform = block.place("rppd", {"w": "2u", "l": "6u"}, rz_x, rz_y)
    heads = sorted(block.shapes_of(pcell, transform, "M1"), key=lambda b: b.bottom)
    lower, upper = heads[0], heads[-1]
    block.nets.setdefault(("M1", "PG"), []).append(lower)
    block.nets.setdefault(("M1", "mid"), []).append(upper)

    # mid up to the upper plates, which LVS takes as the first terminal of cap_cmim
    cx = upper.center().x
    block.via(cx, upper.center().y, "M1", "M4", "mid")
    block.wire("M4", [(cx, upper.center().y), (cx, top - 8.0)], 1.0, "mid")
    block.via(cx, top - 8.0, "M4", "M5", "mid", columns=2, rows=2)
    block.box("M5", cx - 1.0, top - 9.0, cx + 1.0, top - 7.0, "mid")
    block.via(cx, top - 8.0, "M5", "TM1", "mid")
    block.box("TM1", cx - 0.82, top - 10.0, plate_x + 20.0, top - 6.0, "mid")

    # ports at the lower edge
    px = lower.center().x
    block.via(px, lower.center().y, "M1", "M3", "PG")
    block.wire("M3", [(px, lower.center().y), (px, 0.3)], 0.6, "PG")
    block.port("PG", "M3", px - 0.3, 0.0, px + 0.3, 0.6)
    vx = plate_x + side / 2
    block.via(vx, plate_y - 0.3, "M3", "M5", "VOUT", columns=4, rows=1)
    block.wire("M3", [(vx, plate_y - 0.3), (vx, 0.3)], 1.0, "VOUT")
    block.port("VOUT", "M3", vx - 0.5, 0.0, vx + 0.5, 0.6)
    return block


# ERROR AMPLIFIER

def middle(box):
    return box.center().x


def height(box):
    return box.center().y


def draw_ea(layout):
    block = Block(layout, "kalreg_ea")
    width, top = 62.0, 39.2
    gap = 1.0
    tracks = {"nd": 21.6, "OUT": 22.3, "vbnc": 23.0, "fb": 23.7}  # Metal4, over the quad and the ties

    def row(y, x, devices):
        placed = {}
        for name, kind, w, l, ng, gate, drain, source, levels in devices:
            placed[name] = block.mos(kind, x, y, w, l, ng, gate, drain, source, levels)
            x += ng * (l + 0.38) + 0.30 + gap  # Activ width of the PCell
        return placed

    # NMOS BIAS, TAILS AND PULL-DOWN
    n1 = row(3.5, 1.0, [
        ("XMT1", "nmos", 3, 1, 3, "IB", "sp", "VSS", (0, 1)),
        ("XMT2", "nmos", 3, 1, 3, "IB", "sn", "VSS", (0, 1)),
        ("XMB0", "nmos", 2, 1, 2, "IB", "IB", "VSS", (0, 1)),
        ("XMBP", "nmos", 1, 1, 1, "IB", "vbp", "VSS", (0, 1)),
        ("XMBC", "nmos", 1, 1, 1, "IB", "vbpc", "VSS", (0, 1)),
        ("XMNC", "nmos", 0.5, 4, 1, "vbnc", "vbnc", "VSS", (0, 1)),
        ("XMN1", "nmos", 2, 4, 1, "nd", "x1", "VSS", (2, 1)),
        ("XMNC1", "nmos", 2, 2, 1, "vbnc", "nd", "x1", (0, 2)),
        ("XMNC2", "nmos", 2, 2, 1, "vbnc", "OUT", "x2", (0, 2)),
        ("XMN2", "nmos", 2, 4, 1, "nd", "x2", "VSS", (2, 1)),
    ])

    # INPUT QUAD
    # Unit fingers in the order dummy, A, B, B, A, dummy, with A = XM1 and B = XM2. Each side
    # has its own Metal2 levels for drain and source, so its buses run the length of the quad.
    sides = {"XM1": ("INP", "fa", "sp", (0, 1)), "XM2": ("INN", "fb", "sn", (2, 3)), "DUM": ("VSS", "VSS", "VSS", (4, 4))}
    quad = row(9.6, 1.0, [(name, "nmos", 10, 2, 1, *sides[name[:3]])
                          for name in ("DUML", "XM1A", "XM2A", "XM2B", "XM1B", "DUMR")])

    # SOURCE DEGENERATION
    heads = {}
    for name, x, y in (("XRD1", 55.0, 12.0), ("XRD2", 53.5, 15.0)):
        pcell, transform = block.place("rppd", {"w": "0.5u", "l": "28u"}, x, y, rotation=1)
        heads[name] = sorted(block.shapes_of(pcell, transform, "M1"), key=lambda b: b.left)

    # PMOS MIRRORS AND CASCODE
    # Interdigitated units, each mirror's diode between its outputs.
    p1 = row(27.5, 1.0, [
        ("XMPU1", "pmos", 2, 2, 1, "fa", "up", "VDD", (1, 2)),
        ("XMDA1", "pmos", 2, 2, 1, "fa", "fa", "VDD", (0, 2)),
        ("XMPU2", "pmos", 2, 2, 1, "fa", "up", "VDD", (1, 2)),
        ("XMDA2", "pmos", 2, 2, 1, "fa", "fa", "VDD", (0, 2)),
        ("XMPU3", "pmos", 2, 2, 1, "fa", "up", "VDD", (1, 2)),
        ("XMCU", "pmos", 4, 1, 2, "vbpc", "OUT", "up", (0, 1)),  # two fingers keep the row height
        ("XMPC", "pmos", 1, 2, 1, "vbpc", "vbpc", "VDD", (1, 2)),
        ("XMEN", "pmos", 1, 0.3, 1, "EN", "OUT", "VDD", (0, 2)),
        ("XMLB1", "pmos", 2, 2, 1, "fb", "nd", "VDD", (1, 2)),
        ("XMDB1", "pmos", 2, 2, 1, "fb", "fb", "VDD", (0, 2)),
        ("XMLB2", "pmos", 2, 2, 1, "fb", "nd", "VDD", (1, 2)),
        ("XMDB2", "pmos", 2, 2, 1, "fb", "fb", "VDD", (0, 2)),
        ("XMLB3", "pmos", 2, 2, 1, "fb", "nd", "VDD", (1, 2)),
    ])

    # PMOS BLEEDS AND REFERENCES
    p2 = row(31.8, 1.0, [
        ("XMS1", "pmos", 5, 8, 5, "vbp", "fa", "VDD", (0, 1)),
        ("XMPB", "pmos", 2, 8, 2, "vbp", "vbp", "VDD", (0, 1)),
    ])
    p3 = row(35.1, 1.0, [
        ("XMS2", "pmos", 5, 8, 5, "vbp", "fb", "VDD", (0, 1)),
        ("XMPN", "pmos", 2, 8, 2, "vbp", "vbnc", "VDD", (0, 1)),
    ])

    # TIES AND WELL
    for kind, y, net in (("ptap1", 0.1, "VSS"), ("ptap1", 21.0, "VSS"), ("ntap1", 24.0, "VDD"), ("ntap1", 37.3, "VDD")):
        block.tap(kind, 0.3, y, width - 0.6, 1.0, net)
    block.box("NWell", 0.0, 23.2, width, 38.8)

    # ROW BUSES
    def bus(net, device, index, x1, x2):
        low, high = level(device.base, index)
        block.box("M2", x1, low, x2, high, net)

    bus("VSS", n1["XMT1"], 1, 0.2, n1["XMN2"].source.right)
    bus("x1", n1["XMN1"], 2, n1["XMN1"].drain.left, n1["XMNC1"].source.right)
    bus("x2", n1["XMN2"], 2, n1["XMNC2"].source.left, n1["XMN2"].drain.right)
    bus("vbnc", n1["XMNC"], 0, middle(n1["XMNC"].gate) - 0.3, n1["XMNC"].drain.right)
    bus("VSS", quad["DUML"], 4, 0.2, quad["DUMR"].drain.right)
    bus("sn", quad["XM2A"], 3, quad["XM2A"].source.left, middle(heads["XRD2"][0]) + 0.3)
    bus("fb", quad["XM2A"], 2, quad["XM2A"].drain.left, quad["XM2B"].drain.right)
    bus("sp", quad["XM1A"], 1, quad["XM1A"].source.left, middle(heads["XRD1"][0]) + 0.3)
    bus("fa", quad["XM1A"], 0, quad["XM1A"].drain.left, quad["XM1B"].drain.right)
    block.box("M2", 0.2, 24.2, p1["XMLB3"].source.right, level(p1["XMLB3"].base, 2)[1], "VDD")
    bus("up", p1["XMPU1"], 1, p1["XMPU1"].drain.left, p1["XMCU"].source.right)
    bus("fa", p1["XMDA1"], 0, p1["XMDA1"].drain.left, p1["XMDA2"].drain.right)
    bus("OUT", p1["XMCU"], 0, p1["XMCU"].drain.left, p1["XMEN"].drain.right)
    bus("vbpc", p1["XMPC"], 1, middle(p1["XMPC"].gate) - 0.3, p1["XMPC"].drain.right)
    bus("nd", p1["XMLB1"], 1, p1["XMLB1"].drain.left, p1["XMLB3"].drain.right)
    bus("fb", p1["XMDB1"], 0, p1["XMDB1"].drain.left, p1["XMDB2"].drain.right)
    bus("VDD", p2["XMS1"], 1, 0.2, p2["XMPB"].source.right)
    bus("vbp", p2["XMPB"], 0, p2["XMPB"].drain.left, p2["XMPB"].drain.right + 0.8)
    bus("VDD", p3["XMS2"], 1, 0.2, p3["XMPN"].source.right)

    # GATE LINES
    def gates(net, first, last):
        block.box("M1", first.gate.left, first.gate.bottom, last.gate.right, first.gate.top, net)

    gates("IB", n1["XMT1"], n1["XMBC"])
    block.box("M1", 0.0, n1["XMT1"].gate.bottom, n1["XMT1"].gate.right, n1["XMT1"].gate.top, "IB")
    gates("vbnc", n1["XMNC1"], n1["XMNC2"])
    gates("INN", quad["XM2A"], quad["XM2B"])
    gates("fa", p1["XMPU1"], p1["XMPU3"])
    gates("fb", p1["XMLB1"], p1["XMLB3"])
    gates("vbp", p2["XMS1"], p2["XMPB"])
    gates("vbp", p3["XMS2"], p3["XMPN"])

    # XMCU to XMPC gate, a step down on Metal1
    cu, pc = p1["XMCU"].gate, p1["XMPC"].gate
    block.wire("M1", [(cu.right - 0.15, height(cu)), (pc.left + 0.15, height(cu)), (pc.left + 0.15, height(pc))], 0.3, "vbpc")

    # dummies: gate to source on Metal1
    for name in ("DUML", "DUMR"):
        dummy = quad[name]
        block.box("M1", dummy.strips[0] - 0.08, dummy.gate.bottom - 0.28, dummy.gate.left + 0.1, dummy.gate.top, "VSS")

    # smid joins the far heads of the two halves
    far1, far2 = heads["XRD1"][1], heads["XRD2"][1]
    block.wire("M1", [(middle(far1), height(far1)), (middle(far1), height(far2)), (middle(far2), height(far2))], 0.3, "smid")

    # RISERS
    def at(device, terminal):
        return height(device[terminal])

    block.link("IB", middle(n1["XMB0"].drain), [("M2", at(n1["XMB0"], "D")), ("M1", at(n1["XMB0"], "G"))])
    block.link("sp", 5.0, [("M2", at(n1["XMT1"], "D")), ("M2", at(quad["XM1A"], "S"))])
    block.link("sp", middle(heads["XRD1"][0]), [("M2", at(quad["XM1A"], "S")), ("M1", height(heads["XRD1"][0]))])
    block.link("sn", 8.5, [("M2", at(n1["XMT2"], "D")), ("M2", at(quad["XM2A"], "S"))])
    block.link("sn", middle(heads["XRD2"][0]), [("M2", at(quad["XM2A"], "S")), ("M1", height(heads["XRD2"][0]))])
    fa_x = middle(quad["XM1A"].drain)
    block.link("fa", fa_x, [("M2", at(quad["XM1A"], "D")), ("M2", at(p1["XMDA1"], "D")), ("M1", at(p1["XMDA1"], "G"))])
    block.link("fa", 9.5, [("M1", at(p1["XMPU2"], "G")), ("M2", at(p2["XMS1"], "D"))])
    fb_x = middle(p1["XMDB1"].drain)
    block.link("fb", fb_x, [("M4", tracks["fb"]), ("M2", at(p1["XMDB1"], "D")), ("M1", at(p1["XMDB1"], "G")), ("M2", at(p3["XMS2"], "D"))])
    block.link("fb", middle(quad["XM2A"].drain), [("M2", at(quad["XM2A"], "D")), ("M4", tracks["fb"])])
    block.track("fb", tracks["fb"], middle(quad["XM2A"].drain), fb_x)
    vbpc_x = middle(n1["XMBC"].drain)
    block.link("vbpc", vbpc_x, [("M2", at(n1["XMBC"], "D")), ("M1", at(p1["XMCU"], "G"))])
    block.link("vbpc", middle(p1["XMPC"].gate) - 0.1, [("M2", at(p1["XMPC"], "D")), ("M1", at(p1["XMPC"], "G"))])
    vbp_x = middle(n1["XMBP"].drain)
    block.link("vbp", vbp_x, [("M2", at(n1["XMBP"], "D")), ("M1", at(p2["XMS1"], "G"))])
    block.link("vbp", (p2["XMS1"].gate.right + p2["XMPB"].gate.left) / 2, [("M1", at(p2["XMS1"], "G")), ("M1", at(p3["XMS2"], "G"))])
    block.link("vbp", p2["XMPB"].drain.right + 0.5, [("M2", at(p2["XMPB"], "D")), ("M1", at(p2["XMPB"], "G"))])

    # vbnc from XMNC to the cascode gates and XMPN
    cascodes = (n1["XMNC1"].gate.right + n1["XMNC2"].gate.left) / 2
    pn_x = middle(p3["XMPN"].drain)
    nc_x = middle(n1["XMNC"].gate) - 0.15
    block.link("vbnc", nc_x, [("M2", at(n1["XMNC"], "D")), ("M1", at(n1["XMNC"], "G")), ("M4", tracks["vbnc"])])
    block.link("vbnc", cascodes, [("M1", at(n1["XMNC1"], "G")), ("M4", tracks["vbnc"])])
    block.link("vbnc", pn_x, [("M4", tracks["vbnc"]), ("M2", at(p3["XMPN"], "D"))])
    block.track("vbnc", tracks["vbnc"], nc_x, pn_x)

    # nd from the XMLB outputs to the pull-down mirror
    nd_x = [middle(n1["XMN1"].gate) + 0.5, middle(n1["XMN2"].gate), middle(n1["XMNC1"].drain), middle(p1["XMLB3"].drain)]
    block.link("nd", nd_x[0], [("M1", at(n1["XMN1"], "G")), ("M4", tracks["nd"])])
    block.link("nd", nd_x[1], [("M1", at(n1["XMN2"], "G")), ("M4", tracks["nd"])])
    block.link("nd", nd_x[2], [("M2", at(n1["XMNC1"], "D")), ("M4", tracks["nd"])])
    block.link("nd", nd_x[3], [("M4", tracks["nd"]), ("M2", at(p1["XMLB3"], "D"))])
    block.track("nd", tracks["nd"], min(nd_x), max(nd_x))

    # OUT to the pull-down cascode and up to the port
    out_x = p1["XMCU"].strips[-1] + 0.1
    block.link("OUT", middle(n1["XMNC2"].drain), [("M2", at(n1["XMNC2"], "D")), ("M4", tracks["OUT"])])
    block.link("OUT", out_x, [("M4", tracks["OUT"]), ("M2", at(p1["XMEN"], "D"))])
    block.wire("M3", [(out_x, at(p1["XMEN"], "D")), (out_x, top - 0.3)], 0.3, "OUT")
    block.track("OUT", tracks["OUT"], out_x, middle(n1["XMNC2"].drain))
    block.port("OUT", "M3", out_x - 0.3, top - 0.6, out_x + 0.3, top)

    # INPUTS AND ENABLE TO THE LEFT EDGE
    inp = [middle(quad["XM1A"].gate), middle(quad["XM1B"].gate)]
    rail = at(quad["XM1A"], "G") + 0.8
    for x in inp:
        block.via(x, at(quad["XM1A"], "G"), "M1", "M2", "INP")
        block.wire("M2", [(x, at(quad["XM1A"], "G")), (x, rail)], 0.3, "INP")
    block.wire("M2", [(0.3, rail), (inp[1], rail)], 0.3, "INP")
    block.port("INP", "M2", 0.0, rail - 0.15, 0.6, rail + 0.15)
    inn_x = (quad["XM2A"].gate.right + quad["XM2B"].gate.left) / 2
    block.via(inn_x, at(quad["XM2A"], "G"), "M1", "M4", "INN")
    block.track("INN", at(quad["XM2A"], "G"), 0.3, inn_x)
    block.port("INN", "M4", 0.0, at(quad["XM2A"], "G") - 0.15, 0.6, at(quad["XM2A"], "G") + 0.15)
    en = p1["XMEN"].gate
    block.via(middle(en), height(en), "M1", "M4", "EN")
    block.track("EN", height(en), 0.3, middle(en))
    block.port("EN", "M4", 0.0, height(en) - 0.15, 0.6, height(en) + 0.15)
    ib = n1["XMT1"].gate
    block.port("IB", "M1", 0.0, ib.bottom, 0.6, ib.top)

    # SUPPLY STRAPS
    block.box("M4", 0.0, 0.0, width, 2.6, "VSS")
    block.box("M4", 0.0, top - 2.3, width, top, "VDD")
    for x in (3.0, 11.8, 15.0, 19.0, 23.0, 28.5, 47.0, 55.0, 60.0):
        block.via(x, 0.6, "M1", "M4", "VSS")
        block.via(x, 2.3, "M2", "M4", "VSS")
    block.link("VSS", 0.45, [("M2", 2.3), ("M2", at(quad["DUML"], "S")), ("M1", 21.5)])
    block.link("VSS", 61.5, [("M4", 2.3), ("M1", 21.5)])
    for x in (3.0, 11.0, 20.0, 30.0, 40.0, 50.0, 59.0):
        block.via(x, 24.5, "M1", "M2", "VDD")
        block.via(x, 37.8, "M1", "M4", "VDD")
    bleeds = [("M2", at(p2["XMS1"], "S")), ("M2", at(p3["XMS2"], "S")), ("M4", 37.8)]
    block.link("VDD", p1["XMPU1"].strips[0], [("M2", 25.0)] + bleeds)
    block.link("VDD", p2["XMPB"].strips[-1], bleeds)
    block.port("VSS", "M4", 0.0, 0.0, 1.0, 2.6)
    block.port("VDD", "M4", 0.0, top - 2.3, 1.0, top)
    return block


# OWN RULE CHECKS

def check_rules(layout, cell):
    """LU.b and the space beside wide lines, measured on the flattened cell."""
    scale = 1 / layout.dbu
    problems = []

    def region(name):
        number, datatype = LAYERS[name]
        return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()

    def where(shapes):
        return shapes.bbox().to_dtype(layout.dbu)

    # LU.b
    activ, well, implant = region("Activ"), region("NWell"), region("pSD")
    ties = (activ & implant) - well
    reach = int(round(20.0 * scale))
    far = (activ - well - implant) - ties.sized(reach, reach, 0)
    if not far.is_empty():
        problems.append(f"{cell.name}: N+ Activ more than 20 um from a substrate tie (LU.b) in {where(far)}")

    # wide lines
    for metal, (wide, space) in WIDE_LINES.items():
        shapes = region(metal)
        for threshold, gap, run in ((wide, space, 1.0), (10.0, 0.6, 10.0)):
            half = int(round(threshold * scale / 2)) + 1
            lines = shapes.sized(-half).sized(half) & shapes
            options = (False, db.Metrics.Euclidian, None, int(round(run * scale)) + 1)
            near = lines.space_check(int(round(gap * scale)), *options)
            near += lines.separation_check(shapes - lines, int(round(gap * scale)), *options)
            if not near.is_empty():
                problems.append(f"{cell.name}: {metal} closer than {gap} um to a line wider than {threshold} um "
                                f"over more than {run} um in {near.bbox().to_dtype(layout.dbu)}")
    return problems


# AUXILIARY LOOP

def draw_aux(layout):
    return Block(layout, "kalreg_aux")


# CORE

def draw_core(layout, ea, miller, aux):
    """The three blocks, the supply straps across the whole core and the PG and VOUT tracks
    between the amplifier row and the Miller network."""
    core = Block(layout, "kalreg_core")
    ea_box = ea.cell.dbbox()
    row_top = ea_box.top
    aux_x = ea_box.right + 2.0
    pg_y, vout_y = row_top + 0.7, row_top + 1.5
    miller_y = row_top + 2.4
    width = snap(max(miller.cell.dbbox().right, aux_x + aux.cell.dbbox().width()) + 0.5)

    def put(block, x, y):
        core.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(x, y)))
        return {name: (layer, shape.moved(x, y)) for name, (layer, shape) in block.ports.items()}

    ea_ports = put(ea, 0.0, 0.0)
    miller_ports = put(miller, 0.0, miller_y)
    put(aux, aux_x, 0.0)

    # supply straps
    core.box("M4", 0.0, 0.0, width, 2.6, "VSS")
    core.box("M4", 0.0, row_top - 2.3, width, row_top, "VDD")

    # PG from the amplifier output to Rz
    out = ea_ports["OUT"][1]
    pg = miller_ports["PG"][1]
    core.link("PG", out.center().x, [("M4", pg_y), ("M3", out.top)])
    core.link("PG", pg.center().x, [("M4", pg_y), ("M3", pg.bottom)])
    core.track("PG", pg_y, pg.center().x, width - 0.3, 0.4)

    # VOUT from the lower plates of Cc
    vout = miller_ports["VOUT"][1]
    core.link("VOUT", vout.center().x, [("M4", vout_y), ("M3", vout.bottom)], 0.6)
    core.track("VOUT", vout_y, vout.center().x, width - 0.3, 0.6)

    # PORTS
    left = {"EN": "EN", "VREF": "INN", "VFB": "INP", "IB_EA": "IB"}
    for name, pin in left.items():
        layer, shape = ea_ports[pin]
        core.port(name, layer, shape.left, shape.bottom, shape.right, shape.top)
    core.port("VSS", "M4", 0.0, 0.0, 1.0, 2.6)
    core.port("VDD", "M4", 0.0, row_top - 2.3, 1.0, row_top)
    core.port("PG", "M4", width - 0.6, pg_y - 0.2, width, pg_y + 0.2)
    core.port("VOUT", "M4", width - 0.6, vout_y - 0.3, width, vout_y + 0.3)
    core.box("M4", width - 2.0, 10.85, width, 11.15, "IB_AUX")
    core.port("IB_AUX", "M4", width - 0.6, 10.85, width, 11.15)
    return core


# OUTPUT

def write_block(block, folder):
    """The block alone, its ports labelled in its own top cell, for its own DRC and LVS."""
    target = db.Layout()
    target.dbu = block.layout.dbu
    cell = target.create_cell(block.name)
    cell.copy_tree(block.cell)
    label(target, cell, block.ports)
    target.write(os.path.join(folder, f"{block.name}.gds"))


def label(layout, cell, ports):
    """Port texts over the port shapes, which port() drew in the same cell."""
    for name, (layer, shape) in ports.items():
        number, _ = LAYERS[layer]
        text = db.DText(name, db.DTrans(shape.center().x, shape.center().y))
        cell.shapes(layout.layer(number, TEXT_TYPE)).insert(text)


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    for name in ("kalreg_core", "kalreg_ea", "kalreg_miller"):
        if os.path.exists(os.path.join(OUTPUT, f"{name}.gds")):
            os.remove(os.path.join(OUTPUT, f"{name}.gds"))
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001

    ea = draw_ea(layout)
    miller = draw_miller(layout)
    aux = draw_aux(layout)
    core = draw_core(layout, ea, miller, aux)
    problems = []
    for block in (ea, miller, aux, core):
        problems += block.check_shorts()
    problems += check_rules(layout, core.cell)
    for block in (ea, miller):
        write_block(block, OUTPUT)
    label(layout, core.cell, core.ports)
    layout.write(os.path.join(OUTPUT, "kalreg_core.gds"))
    for problem in problems:
        print(problem, file=sys.stderr)
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
