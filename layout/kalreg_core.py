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
SPACE = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "M5": 0.21, "TM1": 1.64}

OUTPUT = "build/gds"
AMPLIFIER = "cells/kalreg_ea.spice"  # sizes and nets of every drawn device

# Drawn units and fingers per unit, where a device is not drawn as one PCell of its own ng
SPLIT = {
    "XM1": (2, 1), "XM2": (2, 1),
    "XMPU": (3, 1), "XMDA": (2, 1), "XMLA": (1, 1),
    "XMLB": (3, 1), "XMDB": (2, 1), "XMKDB": (1, 1), "XMKUB": (3, 1),
    "XMKDA": (3, 1),
    "XMLC": (2, 6),
    "XMCU": (1, 2),  # folded, to keep the row height
}


def snap(value):
    return round(value / GRID) * GRID


def dbox(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def level(base, index):
    """Bottom and top of the Metal2 bar on strap level index under a device row at base."""
    top = base - 0.45 - 0.6 * index
    return top - 0.30, top


def middle(box):
    return box.center().x


def height(box):
    return box.center().y


# DEVICE TABLE

def read_devices(path):
    """MOS and rppd instances of a schematic, with their nodes and w, l and ng in um."""
    devices = {}
    with open(path) as deck:
        for line in deck:
            words = line.split(";")[0].split()
            if not words or not words[0].upper().startswith("X"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            if model not in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd"):
                continue
            sizes = {}
            for word in words:
                if "=" in word:
                    key, value = word.split("=", 1)
                    if key in ("w", "l", "ng"):
                        sizes[key] = float(value.rstrip("u"))
            devices[words[0]] = {"model": model, "nodes": nodes, **sizes}
    return devices


def split_units(devices):
    """Drawn units of every MOS, named NAME_1, NAME_2 and so on where a device is split."""
    units = {}
    for name, device in devices.items():
        if device["model"] == "rppd":
            continue
        drain, gate, source, _ = device["nodes"]
        ng = int(device.get("ng", 1))
        count, fingers = SPLIT.get(name, (1, ng))
        if (count * fingers) % ng:
            raise RuntimeError(f"{name}: {count} units of {fingers} fingers do not make {ng} fingers")
        for index in range(count):
            unit = name if count == 1 else f"{name}_{index + 1}"
            units[unit] = {"kind": device["model"][-4:], "w": device["w"] / count, "l": device["l"], "ng": fingers,
                           "gate": gate, "drain": drain, "source": source}
    return units


def width_of(unit):
    """Activ width of the kit's MOS PCell."""
    return unit["ng"] * (unit["l"] + 0.38) + 0.30


class Mos:
    """Terminal map of one strapped transistor: gate on Metal1, drain and source on Metal2."""

    def __init__(self, gate, drain, source, base, strips, top):
        self.gate = gate
        self.drain = drain
        self.source = source
        self.base = base
        self.strips = strips
        self.top = top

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
        heights = sorted(y for _, y in ends)
        self.wire("M3", [(x, heights[0]), (x, heights[-1])], width, net)

        # pads closer than a pad and a space are merged, since the riser between them leaves a notch
        for low, high in zip(heights, heights[1:]):
            if high - low < MIN_PAD["M3"] + SPACE["M3"]:
                self.box("M3", x - MIN_PAD["M3"] / 2, low, x + MIN_PAD["M3"] / 2, high, net)

    def track(self, net, y, x1, x2, width=0.3):
        self.wire("M4", [(min(x1, x2), y), (max(x1, x2), y)], width, net)

    def port(self, name, layer, x1, y1, x2, y2):
        self.ports[name] = (layer, self.box(layer, x1, y1, x2, y2, name))

    def free(self, layer, x, y, margin, net):
        """No shape of another net on layer within margin of the point."""
        probe = db.DBox(x - margin, y - margin, x + margin, y + margin)
        return not any(shape.overlaps(probe) for (metal, owner), shapes in self.nets.items()
                       if metal == layer and owner != net for shape in shapes)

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
        pcell, transform = self.place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)
        # the pmos PCell repeats its pin shapes on the drawing layers, so duplicates are dropped
        strips = sorted({(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                         for b in self.shapes_of(pcell, transform, "M1")})
        gates = sorted({(round(b.left, 3), round(b.top, 3), round(b.right, 3))
                        for b in self.shapes_of(pcell, transform, "GatPoly")})
        if len(strips) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{self.name}: {kind} w={w} l={l} ng={ng} drew {len(strips)} strips and {len(gates)} gates")

        # gate bar
        left, right, top = gates[0][0], gates[-1][2], gates[0][1]
        centre = (left + right) / 2
        half = max((right - left) / 2, 0.15)
        self.box("GatPoly", centre - half, top, centre + half, top + 0.30)
        contacts = max(1, int((2 * half - 0.14 + 0.20) / 0.36 + 1e-6))
        start = centre - (contacts * 0.36 - 0.20) / 2
        for index in range(contacts):
            cx = start + index * 0.36
            self.box("Cont", cx, top + 0.07, cx + 0.16, top + 0.23)
        reach = max(contacts * 0.36 - 0.20 + 0.10, 0.32) / 2
        gate_bar = self.box("M1", centre - reach, top, centre + reach, top + 0.30, gate)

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
        return Mos(gate_bar, bars["D"], bars["S"], base, [(s[0] + s[2]) / 2 for s in strips], strips[0][3])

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
    rz_x, rz_y = 3.2, 12.0
    pcell, transform = block.place("rppd", {"w": "2u", "l": "6u"}, rz_x, rz_y)
    heads = sorted(block.shapes_of(pcell, transform, "M1"), key=lambda b: b.bottom)
    lower, upper = heads[0], heads[-1]
    block.nets.setdefault(("M1", "PG"), []).append(lower)
    block.nets.setdefault(("M1", "mid"), []).append(upper)

    # Rz body on VOUT
    # The resistor sits in its own n-well with an ntap on VOUT, so VOUT is its third terminal as
    # in the schematic.
    tie = block.tap("ntap1", 0.8, rz_y - 0.5, 1.0, 7.0, "VOUT")
    block.box("NWell", 0.3, rz_y - 1.2, rz_x + 2.0 + 1.0, rz_y + 7.2)
    tie_y = rz_y + 3.0
    block.via(tie.center().x, tie_y, "M1", "M5", "VOUT", rows=2)
    block.box("M5", tie.center().x - 0.5, tie_y - 1.0, plate_x, tie_y + 1.0, "VOUT")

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

def draw_ea(layout, devices):
    block = Block(layout, "kalreg_ea")
    units = split_units(devices)
    units["DUML"] = units["DUMR"] = {**units["XM1_1"], "gate": "VSS", "drain": "VSS", "source": "VSS"}
    width = 62.0
    gap = 1.0

    def row(y, x, entries, limit=width - 0.6):
        placed = {}
        for name, levels in entries:
            unit = units[name]
            if x + width_of(unit) > limit:
                raise RuntimeError(f"kalreg_ea: {name} ends at {x + width_of(unit):.2f} um, past {limit:.2f} um")
            placed[name] = block.mos(unit["kind"], x, y, unit["w"], unit["l"], unit["ng"],
                                     unit["gate"], unit["drain"], unit["source"], levels)
            x += width_of(unit) + gap
        return placed

    def above(rows, deepest):
        """Lowest base for a row whose straps reach level deepest, above the gate bars of rows."""
        ceiling = max(device.gate.top for placed in rows for device in placed.values())
        return snap(ceiling + 0.25 + 0.75 + 0.6 * deepest + 0.1)

    # NMOS BIAS, TAILS, LIMITER MIRROR AND PULL-DOWN
    a = row(3.5, 1.0, [
        ("XMT1", (0, 1)), ("XMT2", (0, 1)), ("XMB0", (0, 1)), ("XMBP", (0, 1)), ("XMBC", (0, 1)),
        ("XMLS", (0, 1)), ("XMLD", (0, 1)), ("XMLM", (0, 1)),
        ("XMNC", (0, 1)), ("XMN1", (2, 1)), ("XMNC1", (0, 2)), ("XMNC2", (0, 2)), ("XMN2", (2, 1)),
    ])

    # INPUT QUAD
    # Unit fingers in the order dummy, A, B, B, A, dummy, with A = XM1 and B = XM2. Each side
    # has its own Metal2 levels for drain and source, so its buses run the length of the quad.
    sides = {"XM1": (0, 1), "XM2": (2, 3), "DUM": (4, 4)}
    quad = row(9.6, 1.0, [(name, sides[name[:3]]) for name in ("DUML", "XM1_1", "XM2_1", "XM2_2", "XM1_2", "DUMR")])

    # SOURCE DEGENERATION
    # sp and sn reach the heads at the right end, smid joins the heads at the left end.
    heads = {}
    for name, x, y in (("XRD1", 59.5, 10.4), ("XRD2", 58.0, 12.4)):
        device = devices[name]
        pcell, transform = block.place("rppd", {"w": f"{device['w']:g}u", "l": f"{device['l']:g}u"}, x, y, rotation=1)
        heads[name] = sorted(block.shapes_of(pcell, transform, "M1"), key=lambda b: b.left)

    # CLASS-AB COMPARATOR AND PULL-DOWN BOOST
    # XMNA and XMKUA sit between the three XMKDA units. The boost pair XMPDB and XMPDC is at
    # the top of the NMOS half, next to the OUT track.
    n3 = row(16.0, 26.5, [
        ("XMKDA_1", (0, 2)), ("XMNA", (1, 2)), ("XMKDA_2", (0, 2)), ("XMKUA", (1, 2)), ("XMKDA_3", (0, 2)),
        ("XMKDD", (0, 2)), ("XMPDB", (1, 2)), ("XMPDC", (0, 1)),
    ])

    # PMOS OUTPUT ROW
    # Devices on OUT and the pull-up boost, next to the OUT track. XMRP is 5 um tall and stands
    # alone at the right end, where the mirror row above leaves room.
    replica_x = 57.5
    p0 = row(27.5, 1.0, [
        ("XMEN", (0, 2)), ("XMPC", (1, 2)), ("XMCU", (0, 1)), ("XMLP", (1, 2)),
        ("XMPUC", (0, 1)), ("XMPUB", (1, 2)), ("XMKUD", (0, 2)),
    ], limit=replica_x - gap)
    replica = row(27.5, replica_x, [("XMRP", (0, 1))], limit=width - 2.0)["XMRP"]

    # PMOS MIRRORS
    # Interdigitated units, each mirror's diode between its outputs. The comparator copies XMLA
    # and XMKDB sit side by side where the two mirrors meet.
    p1 = row(above([p0], 2), 1.0, [
        ("XMPU_1", (1, 2)), ("XMDA_1", (0, 2)), ("XMPU_2", (1, 2)), ("XMDA_2", (0, 2)), ("XMPU_3", (1, 2)),
        ("XMLA", (0, 2)), ("XMKDB", (0, 2)),
        ("XMLB_1", (1, 2)), ("XMDB_1", (0, 2)), ("XMLB_2", (1, 2)), ("XMDB_2", (0, 2)), ("XMLB_3", (1, 2)),
        ("XMKUB_1", (0, 2)), ("XMKUB_2", (0, 2)), ("XMKUB_3", (0, 2)),
    ])

    # PMOS BLEEDS, REFERENCES AND LIMITER CEILING
    p2 = row(above([p1], 1), 1.0, [("XMS1", (0, 1)), ("XMPB", (0, 1))])
    p3 = row(above([p2], 1), 1.0, [("XMS2", (0, 1)), ("XMPN", (0, 1))])
    p4 = row(above([p3], 1), 1.0, [("XMLC_1", (0, 1))])
    p5 = row(above([p4], 1), 1.0, [("XMLC_2", (0, 1))])
    top = snap(p5["XMLC_2"].base + 4.1)

    # TIES AND WELL
    for kind, y, net in (("ptap1", 0.1, "VSS"), ("ptap1", 21.0, "VSS"), ("ntap1", 24.0, "VDD"),
                         ("ntap1", top - 1.9, "VDD")):
        block.tap(kind, 0.3, y, width - 0.6, 1.0, net)
    block.box("NWell", 0.0, 23.2, width, top - 0.4)

    # ROW BUSES
    def bus(net, device, index, x1, x2):
        low, high = level(device.base, index)
        block.box("M2", x1, low, x2, high, net)

    left_x, right_x = 0.45, width - 0.5
    bus("VSS", a["XMT1"], 1, 0.2, a["XMN2"].source.right)
    bus("vlimn", a["XMLS"], 0, a["XMLS"].drain.left, a["XMLD"].drain.right)
    bus("x1", a["XMN1"], 2, a["XMN1"].drain.left, a["XMNC1"].source.right)
    bus("x2", a["XMN2"], 2, a["XMNC2"].source.left, a["XMN2"].drain.right)
    bus("vbnc", a["XMNC"], 0, middle(a["XMNC"].gate) - 0.3, a["XMNC"].drain.right)
    bus("VSS", quad["DUML"], 4, 0.2, quad["DUMR"].drain.right)
    sp_x, sn_x = middle(heads["XRD1"][-1]), middle(heads["XRD2"][-1])
    bus("sn", quad["XM2_1"], 3, quad["XM2_1"].source.left, sn_x + 0.3)
    bus("fb", quad["XM2_1"], 2, quad["XM2_1"].drain.left, quad["XM2_2"].drain.right)
    bus("sp", quad["XM1_1"], 1, quad["XM1_1"].source.left, sp_x + 0.3)
    bus("fa", quad["XM1_1"], 0, quad["XM1_1"].drain.left, quad["XM1_2"].drain.right)
    bus("kd", n3["XMKDA_1"], 0, n3["XMKDA_1"].drain.left, n3["XMKDD"].drain.right)
    bus("VSS", n3["XMKDA_1"], 2, n3["XMKDA_1"].source.left, width - 0.3)
    bus("kc", n3["XMPDB"], 1, n3["XMPDB"].drain.left, n3["XMPDC"].source.right)
    block.box("M2", 0.2, 24.2, p0["XMKUD"].source.right, level(p0["XMEN"].base, 2)[1], "VDD")
    bus("OUT", p0["XMEN"], 0, p0["XMEN"].drain.left, p0["XMPUC"].drain.right)
    bus("kp", p0["XMPUC"], 1, p0["XMPUC"].source.left, p0["XMPUB"].drain.right)
    rs_x = width - 1.5
    bus("vlimn", replica, 0, middle(n3["XMPDC"].gate) - 0.45, replica.drain.right)
    bus("rs", replica, 1, replica.source.left, rs_x + 0.3)
    bus("VDD", p1["XMPU_1"], 2, 0.2, p1["XMKUB_3"].source.right)
    bus("up", p1["XMPU_1"], 1, p1["XMPU_1"].drain.left, p1["XMPU_3"].drain.right)
    bus("fa", p1["XMDA_1"], 0, p1["XMDA_1"].drain.left, p1["XMDA_2"].drain.right)
    bus("nd", p1["XMLB_1"], 1, p1["XMLB_1"].drain.left, p1["XMLB_3"].drain.right)
    bus("fb", p1["XMDB_1"], 0, p1["XMDB_1"].drain.left, p1["XMDB_2"].drain.right)
    bus("ku", p1["XMKUB_1"], 0, p1["XMKUB_1"].drain.left, p1["XMKUB_3"].drain.right)
    for placed in (p2, p3, p4, p5):
        first = next(iter(placed.values()))
        bus("VDD", first, 1, 0.2, width - 0.3)
    bus("vbp", p2["XMPB"], 0, p2["XMPB"].drain.left, p2["XMPB"].drain.right + 0.8)
    for placed in (p4, p5):
        device = next(iter(placed.values()))
        bus("rs", device, 0, device.drain.left, rs_x + 0.3)

    # GATE LINES
    def gates(net, *devices):
        """One Metal1 line at the height of the tallest gate bar, with a stub down to each lower one."""
        line_top = max(device.gate.top for device in devices)
        block.box("M1", devices[0].gate.left, line_top - 0.3, devices[-1].gate.right, line_top, net)
        for device in devices:
            if device.gate.top < line_top:
                x = middle(device.gate)
                block.box("M1", x - 0.15, device.gate.bottom, x + 0.15, line_top, net)

    def diode(device, net):
        """Drain to gate on Metal1, for a one-finger device whose drain is its right strip."""
        x = device.strips[-1]
        block.box("M1", x - 0.13, device.top, x + 0.13, device.gate.top, net)
        block.box("M1", device.gate.right - 0.05, device.gate.bottom, x + 0.13, device.gate.top, net)

    gates("IB", a["XMT1"], a["XMT2"], a["XMB0"], a["XMBP"], a["XMBC"], a["XMLS"])
    block.box("M1", 0.0, a["XMT1"].gate.bottom, a["XMT1"].gate.right, a["XMT1"].gate.top, "IB")
    gates("vlimn", a["XMLD"], a["XMLM"])
    diode(a["XMLD"], "vlimn")
    gates("vbnc", a["XMNC1"], a["XMNC2"])
    gates("INN", quad["XM2_1"], quad["XM2_2"])
    gates("na", n3["XMKDA_1"], n3["XMNA"], n3["XMKDA_2"], n3["XMKUA"], n3["XMKDA_3"])
    diode(n3["XMNA"], "na")
    gates("kd", n3["XMKDD"], n3["XMPDB"])
    diode(n3["XMKDD"], "kd")
    gates("vbpc", p0["XMPC"], p0["XMCU"])
    diode(p0["XMPC"], "vbpc")
    gates("vlimp", p0["XMLP"], p0["XMPUC"])
    gates("ku", p0["XMPUB"], p0["XMKUD"])
    diode(p0["XMKUD"], "ku")
    gates("fa", p1["XMPU_1"], p1["XMLA"])
    gates("fb", p1["XMKDB"], p1["XMKUB_3"])
    gates("vbp", p2["XMS1"], p2["XMPB"])
    gates("vbp", p3["XMS2"], p3["XMPN"])

    # dummies: gate to source on Metal1
    for name in ("DUML", "DUMR"):
        dummy = quad[name]
        block.box("M1", dummy.strips[0] - 0.08, dummy.gate.bottom - 0.28, dummy.gate.left + 0.1, dummy.gate.top, "VSS")

    # smid joins the left heads of the two halves, clear of the bodies
    far1, far2 = heads["XRD1"][0], heads["XRD2"][0]
    block.wire("M1", [(middle(far1), height(far1)), (middle(far2), height(far1)), (middle(far2), height(far2))], 0.3, "smid")

    # CHANNEL TRACKS
    # Metal4 between the NMOS and PMOS halves, one per net that crosses.
    names = ["fb", "nd", "OUT", "vbnc", "vlimn", "vlimp", "vbpc", "na", "kd", "ku"]
    tracks = {net: 21.6 + 0.7 * index for index, net in enumerate(names)}
    ends = {net: [] for net in names}

    def at(device, terminal):
        return height(device[terminal])

    def cross(net, x, terminals):
        """Riser at x from terminals on one side to the net's channel track."""
        block.link(net, x, [("M4", tracks[net])] + terminals)
        ends[net].append(x)

    # RISERS: BIAS AND TAILS
    block.link("IB", middle(a["XMB0"].drain), [("M2", at(a["XMB0"], "D")), ("M1", at(a["XMB0"], "G"))])
    block.link("sp", a["XMT1"].strips[-1], [("M2", at(a["XMT1"], "D")), ("M2", at(quad["XM1_1"], "S"))])
    block.link("sp", sp_x, [("M2", at(quad["XM1_1"], "S")), ("M1", height(heads["XRD1"][-1]))])
    block.link("sn", quad["XM2_1"].strips[0], [("M2", at(a["XMT2"], "D")), ("M2", at(quad["XM2_1"], "S"))])
    block.link("sn", sn_x, [("M2", at(quad["XM2_1"], "S")), ("M1", height(heads["XRD2"][-1]))])
    vbp_x = a["XMBP"].strips[-1]
    block.link("vbp", vbp_x, [("M2", at(a["XMBP"], "D")), ("M1", at(p2["XMS1"], "G"))])
    vbp_column = (p2["XMS1"].gate.right + p2["XMPB"].gate.left) / 2
    block.link("vbp", vbp_column, [("M1", at(p2["XMS1"], "G")), ("M1", at(p3["XMS2"], "G")),
                                   ("M1", at(p4["XMLC_1"], "G")), ("M1", at(p5["XMLC_2"], "G"))])
    block.link("vbp", p2["XMPB"].drain.right + 0.5, [("M2", at(p2["XMPB"], "D")), ("M1", at(p2["XMPB"], "G"))])
    cross("vbpc", a["XMBC"].strips[-1], [("M2", at(a["XMBC"], "D"))])
    cross("vbpc", p0["XMPC"].strips[-1], [("M2", at(p0["XMPC"], "D")), ("M1", at(p0["XMPC"], "G"))])

    # RISERS: FOLD NODES
    block.link("fa", quad["XM1_1"].strips[-1], [("M2", at(quad["XM1_1"], "D")), ("M2", at(p1["XMDA_1"], "D")),
                                                ("M1", at(p1["XMDA_1"], "G"))])
    block.link("fa", middle(p1["XMPU_2"].gate), [("M1", at(p1["XMPU_2"], "G")), ("M2", at(p2["XMS1"], "D"))])
    cross("fb", quad["XM2_1"].strips[-1], [("M2", at(quad["XM2_1"], "D"))])
    cross("fb", p1["XMDB_1"].strips[-1], [("M2", at(p1["XMDB_1"], "D")), ("M1", at(p1["XMDB_1"], "G")),
                                           ("M2", at(p3["XMS2"], "D"))])

    # RISERS: OUTPUT MIRRORS
    block.link("up", p0["XMCU"].strips[-1], [("M2", at(p0["XMCU"], "S")), ("M2", at(p1["XMPU_3"], "D"))])
    nd_x = middle(a["XMN1"].gate) + 0.5
    block.link("nd", nd_x, [("M1", at(a["XMN1"], "G")), ("M4", tracks["nd"]), ("M2", at(p1["XMLB_1"], "D"))])
    ends["nd"].append(nd_x)
    cross("nd", a["XMNC1"].strips[-1], [("M2", at(a["XMNC1"], "D"))])
    cross("nd", middle(a["XMN2"].gate), [("M1", at(a["XMN2"], "G"))])
    cross("vbnc", middle(a["XMNC"].gate) - 0.15, [("M2", at(a["XMNC"], "D")), ("M1", at(a["XMNC"], "G"))])
    cross("vbnc", (a["XMNC1"].gate.right + a["XMNC2"].gate.left) / 2, [("M1", at(a["XMNC1"], "G"))])
    cross("vbnc", middle(p3["XMPN"].drain), [("M2", at(p3["XMPN"], "D"))])

    # RISERS: CLASS-AB COMPARATOR
    cross("na", p1["XMLA"].strips[-1], [("M2", at(p1["XMLA"], "D"))])
    cross("na", n3["XMKDA_1"].gate.left + 0.2, [("M1", at(n3["XMKDA_1"], "G"))])
    cross("kd", p1["XMKDB"].strips[-1], [("M2", at(p1["XMKDB"], "D"))])
    cross("kd", n3["XMKDA_2"].strips[-1], [("M2", at(n3["XMKDA_2"], "D"))])
    cross("ku", n3["XMKUA"].strips[-1], [("M2", at(n3["XMKUA"], "D"))])
    cross("ku", p0["XMKUD"].strips[-1], [("M2", at(p0["XMKUD"], "D")), ("M1", at(p0["XMKUD"], "G"))])
    cross("ku", p1["XMKUB_1"].strips[-1], [("M2", at(p1["XMKUB_1"], "D"))])

    # RISERS: LIMITER
    cross("vlimn", a["XMLS"].strips[-1], [("M2", at(a["XMLS"], "D"))])
    cross("vlimn", middle(n3["XMPDC"].gate) - 0.15, [("M1", at(n3["XMPDC"], "G")), ("M2", at(replica, "D"))])
    cross("vlimp", a["XMLM"].strips[-1], [("M2", at(a["XMLM"], "D"))])
    cross("vlimp", p0["XMLP"].strips[1], [("M2", at(p0["XMLP"], "D")), ("M1", at(p0["XMLP"], "G"))])
    block.link("rs", rs_x, [("M2", at(replica, "S")), ("M2", at(p4["XMLC_1"], "D")), ("M2", at(p5["XMLC_2"], "D"))])

    # RISERS: OUT
    out_x = p0["XMPUC"].strips[1]
    cross("OUT", a["XMNC2"].strips[-1], [("M2", at(a["XMNC2"], "D"))])
    cross("OUT", n3["XMPDC"].strips[-1], [("M2", at(n3["XMPDC"], "D"))])
    cross("OUT", middle(replica.gate), [("M1", at(replica, "G"))])
    cross("OUT", out_x, [("M2", at(p0["XMPUC"], "D"))])
    block.wire("M3", [(out_x, at(p0["XMPUC"], "D")), (out_x, top - 0.3)], 0.3, "OUT")
    block.port("OUT", "M3", out_x - 0.3, top - 0.6, out_x + 0.3, top)

    for net, xs in ends.items():
        block.track(net, tracks[net], min(xs), max(xs))

    # INPUTS AND ENABLE TO THE LEFT EDGE
    inp = [middle(quad["XM1_1"].gate), middle(quad["XM1_2"].gate)]
    rail = at(quad["XM1_1"], "G") + 0.8
    for x in inp:
        block.via(x, at(quad["XM1_1"], "G"), "M1", "M2", "INP")
        block.wire("M2", [(x, at(quad["XM1_1"], "G")), (x, rail)], 0.3, "INP")
    block.wire("M2", [(0.3, rail), (inp[1], rail)], 0.3, "INP")
    block.port("INP", "M2", 0.0, rail - 0.15, 0.6, rail + 0.15)
    inn_x = (quad["XM2_1"].gate.right + quad["XM2_2"].gate.left) / 2
    block.via(inn_x, at(quad["XM2_1"], "G"), "M1", "M4", "INN")
    block.track("INN", at(quad["XM2_1"], "G"), 0.3, inn_x)
    block.port("INN", "M4", 0.0, at(quad["XM2_1"], "G") - 0.15, 0.6, at(quad["XM2_1"], "G") + 0.15)
    en = p0["XMEN"].gate
    block.via(middle(en), height(en), "M1", "M4", "EN")
    block.track("EN", height(en), 0.3, middle(en))
    block.port("EN", "M4", 0.0, height(en) - 0.15, 0.6, height(en) + 0.15)
    ib = a["XMT1"].gate
    block.port("IB", "M1", 0.0, ib.bottom, 0.6, ib.top)

    # SUPPLY STRAPS
    # Strap vias go wherever the risers leave room.
    block.box("M4", 0.0, 0.0, width, 2.6, "VSS")
    block.box("M4", 0.0, top - 2.3, width, top, "VDD")
    block.link("VSS", left_x, [("M2", 2.3), ("M2", at(quad["DUML"], "S")), ("M1", 21.5)])
    block.link("VSS", right_x, [("M4", 2.3), ("M2", level(n3["XMKDA_1"].base, 2)[1] - 0.15), ("M1", 21.5)])
    rows_vdd = [("M2", at(p1["XMPU_1"], "S"))] + [("M2", at(next(iter(placed.values())), "S")) for placed in (p2, p3, p4, p5)]
    block.link("VDD", left_x, [("M2", 25.0)] + rows_vdd + [("M4", top - 0.6)])
    block.link("VDD", right_x, rows_vdd[1:] + [("M4", top - 0.6)])
    x = 2.5
    while x < width - 1.5:
        if block.free("M3", x, 1.8, 1.3, "VSS"):
            block.via(x, 0.6, "M1", "M4", "VSS")
            block.via(x, 2.3, "M2", "M4", "VSS")
        if x < p0["XMKUD"].source.right:
            block.via(x, 24.5, "M1", "M2", "VDD")
        if block.free("M3", x, top - 1.4, 0.6, "VDD"):
            block.via(x, top - 1.4, "M1", "M4", "VDD")
        x += 4.0
    block.port("VSS", "M4", 0.0, 0.0, 1.0, 2.6)
    block.port("VDD", "M4", 0.0, top - 2.3, 1.0, top)
    return block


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

    ea = draw_ea(layout, read_devices(AMPLIFIER))
    miller = draw_miller(layout)
    aux = draw_aux(layout)
    core = draw_core(layout, ea, miller, aux)
    problems = []
    for block in (ea, miller, aux, core):
        problems += block.check_shorts()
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
