import math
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
AUXILIARY = "cells/kalreg_aux.spice"
LARGE_ERROR = "cells/kalreg_large_error.spice"
MILLER = "cells/kalreg_miller.spice"
CORE = "cells/kalreg_core.spice"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Drawn units and fingers per unit, where a device is not drawn as one PCell of its own ng
SPLIT = {
    "XM1": (2, 1), "XM2": (2, 1),
    "XMPU": (3, 1), "XMDA": (2, 1), "XMLA": (1, 1),
    "XMLB": (3, 1), "XMDB": (2, 1), "XMKDB": (1, 1), "XMKUB": (3, 1),
    "XMKDA": (3, 1),
    "XMLC": (2, 6),
    "XMCU": (1, 2),  # folded, to keep the row height
}

# Auxiliary loop devices folded to the height of their row
AUX_SPLIT = {
    "XMR6": (1, 2), "XMR9": (1, 2), "XMLP": (1, 10), "XMSW": (1, 16),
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
    """MOS, rppd and cap_cmim instances of a schematic, with their nodes and w, l and ng in um."""
    devices = {}
    with open(path) as deck:
        for line in deck:
            words = line.split(";")[0].split()
            if not words or not words[0].upper().startswith("X"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            if model not in MOS + ("rppd", "cap_cmim"):
                continue
            sizes = {}
            for word in words:
                if "=" in word:
                    key, value = word.split("=", 1)
                    if key in ("w", "l", "ng"):
                        sizes[key] = float(value.rstrip("u"))
            devices[words[0]] = {"model": model, "nodes": nodes, **sizes}
    return devices


def split_units(devices, split=SPLIT):
    """Drawn units of every MOS, named NAME_1, NAME_2 and so on where a device is split."""
    units = {}
    for name, device in devices.items():
        if device["model"] not in MOS:
            continue
        drain, gate, source, _ = device["nodes"]
        ng = int(device.get("ng", 1))
        count, fingers = split.get(name, (1, ng))
        if (count * fingers) % ng:
            raise RuntimeError(f"{name}: {count} units of {fingers} fingers do not make {ng} fingers")
        for index in range(count):
            unit = name if count == 1 else f"{name}_{index + 1}"
            units[unit] = {"kind": device["model"][-4:], "w": device["w"] / count, "l": device["l"], "ng": fingers,
                           "gate": gate, "drain": drain, "source": source}
    return units


def missing(block, units, drawn):
    left = sorted(set(units) - drawn)
    if left:
        raise RuntimeError(f"{block.name}: {', '.join(left)} of the schematic not drawn")


def above(rows, deepest):
    """Lowest base for a row whose straps reach level deepest, above the gate bars of rows."""
    ceiling = max(device.gate.top for placed in rows for device in placed.values())
    return snap(ceiling + 0.25 + 0.75 + 0.6 * deepest + 0.1)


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
        self.exits = {}  # more shapes of a port's net, for the level above
        self.nets = {}
        self.drawn_cuts = {}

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

    @staticmethod
    def cuts(x, y, low, high, columns=1, rows=1):
        """Cut boxes of a via stack, by cut layer."""
        first, last = METALS.index(low), METALS.index(high)
        boxes = []
        for step in range(first, last):
            cut = CUTS[step]
            size, pitch, _, _ = CUT_RULES[cut]
            width = size + (columns - 1) * pitch
            height = size + (rows - 1) * pitch
            for column in range(columns):
                for row in range(rows):
                    cx = x - width / 2 + size / 2 + column * pitch
                    cy = y - height / 2 + size / 2 + row * pitch
                    boxes.append((cut, dbox(cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)))
        return boxes

    def via(self, x, y, low, high, net=None, columns=1, rows=1):
        """Via stack centred at (x, y) from metal low up to metal high, with a pad on every level."""
        first, last = METALS.index(low), METALS.index(high)
        for cut, shape in self.cuts(x, y, low, high, columns, rows):
            self.cell.shapes(self.layer(cut)).insert(shape)
            self.drawn_cuts.setdefault(cut, []).append(shape)
        extents = {}
        for step in range(first, last):
            cut = CUTS[step]
            size, pitch, below, above = CUT_RULES[cut]
            width = size + (columns - 1) * pitch
            height = size + (rows - 1) * pitch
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

    def port(self, name, layer, x1, y1, x2, y2, net=None):
        self.ports[name] = (layer, self.box(layer, x1, y1, x2, y2, net or name))

    def free(self, layer, x, y, margin, net):
        """No shape of another net on layer within margin of the point."""
        probe = db.DBox(x - margin, y - margin, x + margin, y + margin)
        return not any(shape.overlaps(probe) for (metal, owner), shapes in self.nets.items()
                       if metal == layer and owner != net for shape in shapes)

    def clear(self, layer, box, net, space):
        """No shape of another net on layer closer than space to the box."""
        probe = box.enlarged(space - 0.001, space - 0.001)
        return not any(shape.overlaps(probe) for (metal, owner), shapes in self.nets.items()
                       if metal == layer and owner != net for shape in shapes)

    def riser(self, net, ends, width=0.4, prefer=None, window=None):
        """Metal3 riser through terminals, at the x nearest prefer where no other net is in the way.
        An end is (metal, box) for a Metal1 or Metal2 terminal, or (metal, y) for a Metal3 or Metal4
        height. Returns the x of the riser."""
        columns = max(1, int((width - 0.29) / 0.48 + 1e-6) + 1)
        pad = max(0.19 + (columns - 1) * 0.48 + 0.10, 0.40)
        span = max(width, pad)
        low, high = window or (-1e6, 1e6)
        heights = []
        for metal, where in ends:
            if isinstance(where, db.DBox):
                margin = span / 2 if metal == "M2" else 0.15
                low, high = max(low, where.left + margin), min(high, where.right - margin)
                heights.append(height(where))
            else:
                heights.append(where)
        if low > high + 1e-6:
            raise RuntimeError(f"{self.name}: the terminals of {net} share no column for a riser")
        bottom, top = min(heights), max(heights)
        centre = (low + high) / 2 if prefer is None else prefer
        # candidates on a fixed 50 nm grid, so risers of one net that meet on a track share their cuts
        first = math.ceil(low / 0.05 - 1e-6)
        grid = {snap(step * 0.05) for step in range(first, math.floor(high / 0.05 + 1e-6) + 1)}
        candidates = sorted(grid | {snap(low), snap(high)}, key=lambda x: (abs(x - centre), x))

        def apart(x, y, low, high):
            """The stack's cuts either repeat or keep their space from every cut already drawn."""
            for cut, shape in self.cuts(x, y, low, high, columns):
                probe = shape.enlarged(0.219, 0.219)
                if any(other.overlaps(probe) and other != shape for other in self.drawn_cuts.get(cut, [])):
                    return False
            return True

        def fits(x):
            if not self.clear("M3", dbox(x - span / 2, bottom - 0.2, x + span / 2, top + 0.2), net, 0.25):
                return False
            for (metal, _), y in zip(ends, heights):
                if metal in ("M1", "M2") and not apart(x, y, metal, "M3"):
                    return False
                if metal == "M4" and not apart(x, y, "M3", "M4"):
                    return False
            for (metal, _), y in zip(ends, heights):
                if metal in ("M1", "M2") and not self.clear("M2", dbox(x - pad / 2, y - 0.2, x + pad / 2, y + 0.2), net, 0.22):
                    return False
                if metal == "M1" and not self.clear("M1", dbox(x - 0.15, y - 0.15, x + 0.15, y + 0.15), net, 0.18):
                    return False
                if metal == "M4" and not self.clear("M4", dbox(x - pad / 2, y - 0.2, x + pad / 2, y + 0.2), net, 0.25):
                    return False
            return True

        x = next((x for x in candidates if low - 1e-6 <= x <= high + 1e-6 and fits(x)), None)
        if x is None:
            raise RuntimeError(f"{self.name}: no free column for {net} between {low:.2f} and {high:.2f} um, "
                               f"{bottom:.2f} to {top:.2f} um high")
        for (metal, _), y in zip(ends, heights):
            if metal in ("M1", "M2"):
                self.via(x, y, metal, "M3", net, columns=columns)
            elif metal == "M4":
                self.via(x, y, "M3", "M4", net, columns=columns)
        self.box("M3", x - span / 2, bottom - 0.2, x + span / 2, top + 0.2, net)
        return x

    def drop(self, net, y, x1, x2, low, high, rows=1, pitch=0.65):
        """Via stacks from low to high at every point of the row y between x1 and x2 where the
        levels between them are clear of other nets. Returns how many were placed."""
        between = METALS[METALS.index(low) + 1:METALS.index(high)]
        placed = 0
        x = x1
        while x <= x2 + 1e-6:
            reach = 0.2 + (rows - 1) * 0.24
            pad = dbox(x - 0.2, y - reach, x + 0.2, y + reach)
            cuts_apart = all(not other.overlaps(shape.enlarged(0.219, 0.219)) or other == shape
                             for cut, shape in self.cuts(x, y, low, high, rows=rows)
                             for other in self.drawn_cuts.get(cut, []))
            if cuts_apart and all(self.clear(metal, pad, net, 0.25) for metal in between + [high]):
                self.via(x, y, low, high, net, rows=rows)
                placed += rows
                x += pitch
            else:
                x += 0.05
        return placed

    def gates(self, net, *devices):
        """One Metal1 line at the height of the tallest gate bar, with a stub down to each lower one."""
        line_top = max(device.gate.top for device in devices)
        line = self.box("M1", devices[0].gate.left, line_top - 0.3, devices[-1].gate.right, line_top, net)
        for device in devices:
            if device.gate.top < line_top:
                x = middle(device.gate)
                self.box("M1", x - 0.15, device.gate.bottom, x + 0.15, line_top, net)
        return line

    def mim(self, side, x, y, top, bottom):
        """cap_cmim with its Metal5 plate corner at (x, y). Returns the Metal5 and TopMetal1 plates."""
        self.place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x + 0.6, y + 0.6)
        lower = self.box("M5", x, y, x + side + 1.2, y + side + 1.2, bottom)
        upper = dbox(x + 1.15, y + 1.15, x + side + 0.05, y + side + 0.05)
        self.nets.setdefault(("TM1", top), []).append(upper)
        return lower, upper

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

    def fingers(self, kind, x, y, w, l, ng):
        """Place a sg13_lv MOS with its Activ corner at (x, y). Returns its Metal1 strips as
        (left, bottom, right, top) and its gates as (left, top, right)."""
        pcell, transform = self.place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)
        # the pmos PCell repeats its pin shapes on the drawing layers, so duplicates are dropped
        strips = sorted({(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                         for b in self.shapes_of(pcell, transform, "M1")})
        gates = sorted({(round(b.left, 3), round(b.top, 3), round(b.right, 3))
                        for b in self.shapes_of(pcell, transform, "GatPoly")})
        if len(strips) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{self.name}: {kind} w={w} l={l} ng={ng} drew {len(strips)} strips and {len(gates)} gates")
        return strips, gates

    def gate_bar(self, strips, gates, net):
        """Poly bar across the gate ends with its contacts, under a Metal1 bar on net."""
        # Below 0.5 um the contact heads of the drain and source reach past the gate end, so the
        # bar is lifted on a poly stub to keep the Metal1 space.
        left, right, top = gates[0][0], gates[-1][2], gates[0][1]
        centre = (left + right) / 2
        half = max((right - left) / 2, 0.15)
        lift = max(0.0, snap(max(strip[3] for strip in strips) + 0.18 - top))
        if lift:
            self.box("GatPoly", left, top - 0.05, right, top + lift)
        top += lift
        self.box("GatPoly", centre - half, top, centre + half, top + 0.30)
        contacts = max(1, int((2 * half - 0.14 + 0.20) / 0.36 + 1e-6))
        start = centre - (contacts * 0.36 - 0.20) / 2
        for index in range(contacts):
            cx = start + index * 0.36
            self.box("Cont", cx, top + 0.07, cx + 0.16, top + 0.23)
        reach = max(contacts * 0.36 - 0.20 + 0.10, 0.32) / 2
        return self.box("M1", centre - reach, top, centre + reach, top + 0.30, net)

    def mos(self, kind, x, y, w, l, ng, gate, drain, source, levels=(0, 1)):
        """Place a sg13_lv MOS with its Activ corner at (x, y), strap its gates into one Metal1 bar
        above the device and its drains and sources onto Metal2 bars below it, drains on the
        first of the two levels and sources on the second."""
        strips, gates = self.fingers(kind, x, y, w, l, ng)
        gate_bar = self.gate_bar(strips, gates, gate)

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

    def power_mos(self, kind, x, y, w, l, ng, gate, drain, source, plate):
        """Place a sg13_lv MOS for a large current. Every strip is widened on Metal1 and covered by
        a Metal2 stripe along its length. The drain stripes run up past the gate bar into a Metal2
        plate, the source stripes down into another below the device, each plate as tall as plate."""
        strips, gates = self.fingers(kind, x, y, w, l, ng)
        gate_bar = self.gate_bar(strips, gates, gate)
        base, top = strips[0][1], strips[0][3]
        drain_low, source_high = gate_bar.top + 0.3, base - 0.35
        cuts = int((top - base - 0.29) / 0.48 + 1e-6) + 1
        centres = [(x1 + x2) / 2 for x1, _, x2, _ in strips]
        for index, cx in enumerate(centres):
            net = drain if index % 2 else source
            self.box("M1", cx - 0.15, base, cx + 0.15, top, net)
            first = (base + top) / 2 - (cuts - 1) * 0.24
            for cut in range(cuts):
                cy = first + cut * 0.48
                self.box("V1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
            if index % 2:
                self.box("M2", cx - 0.19, base, cx + 0.19, drain_low, net)
            else:
                self.box("M2", cx - 0.19, source_high, cx + 0.19, top, net)
        left, right = centres[0] - 0.19, centres[-1] + 0.19
        drain_plate = self.box("M2", left, drain_low, right, drain_low + plate, drain)
        source_plate = self.box("M2", left, source_high - plate, right, source_high, source)
        return Mos(gate_bar, drain_plate, source_plate, base, centres, top)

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

def draw_miller(layout, devices):
    block = Block(layout, "kalreg_miller")
    rz = devices["XRZ"]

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
    pcell, transform = block.place("rppd", {"w": f"{rz['w']:g}u", "l": f"{rz['l']:g}u"}, rz_x, rz_y)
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
    drawn = set()
    width = 67.0
    gap = 1.0

    def row(y, x, entries, limit=width - 0.6):
        placed = {}
        for name, levels in entries:
            unit = units[name]
            if x + width_of(unit) > limit:
                raise RuntimeError(f"kalreg_ea: {name} ends at {x + width_of(unit):.2f} um, past {limit:.2f} um")
            drawn.add(name)
            placed[name] = block.mos(unit["kind"], x, y, unit["w"], unit["l"], unit["ng"],
                                     unit["gate"], unit["drain"], unit["source"], levels)
            x += width_of(unit) + gap
        return placed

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
    # XMNA and XMKUA sit between the three XMKDA units. The stacked diode and the boost stack
    # each put their devices side by side, joined by Metal2 bars, in the order of the stack
    # from OUT down to the cap device XMPDC, whose source takes the VSS bar at the right edge.
    n3 = row(16.0, 24.0, [
        ("XMKDA_1", (0, 2)), ("XMNA", (1, 2)), ("XMKDA_2", (0, 2)), ("XMKUA", (1, 2)), ("XMKDA_3", (0, 2)),
        ("XMKDE", (1, 2)), ("XMKDD", (0, 1)), ("XMPDB", (1, 0)), ("XMPDS", (0, 1)), ("XMPDC", (1, 2)),
    ])

    # PMOS OUTPUT ROW
    # Devices on OUT and the pull-up boost, next to the OUT track. The boost stack runs from
    # its cap device XMPUC on VDD beside XMLP to XMPUB on OUT. XMRP is 5 um tall and stands
    # alone at the right end, where the mirror row above leaves room.
    replica_x = 57.5
    p0 = row(27.5, 1.0, [
        ("XMEN", (0, 2)), ("XMPC", (1, 2)), ("XMCU", (0, 1)), ("XMLP", (1, 2)),
        ("XMPUC", (1, 2)), ("XMPUS", (0, 1)), ("XMPUB", (1, 0)), ("XMKUD", (0, 1)), ("XMKUE", (1, 2)),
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

    # FOLD CLAMPS
    # XMCA and XMCB stand side by side over the gap between the fa and fb gate lines, each
    # clamp's source strip over the end of its own line. XMCS and the replica diode follow.
    clamp_x = snap(p1["XMLA"].gate.right - 0.5)
    clamps = row(above([p1], 1), clamp_x, [
        ("XMCA", (0, 1)), ("XMCB", (0, 1)), ("XMCS", (1, 0)), ("XMCR", (0, 1)),
    ])
    if clamps["XMCB"].strips[0] - 0.15 < p1["XMKDB"].gate.left:
        raise RuntimeError("kalreg_ea: the XMCB source is not over the fb gate line")

    # clamp bias sink, in the free corner left of the degeneration resistors
    drawn.add("XMCT")
    bias = units["XMCT"]
    sink = block.mos(bias["kind"], 23.4, 11.0, bias["w"], bias["l"], bias["ng"],
                     bias["gate"], bias["drain"], bias["source"], (0, 1))

    # PMOS BLEEDS, REFERENCES AND LIMITER CEILING
    p2 = row(above([clamps], 1), 1.0, [("XMS1", (0, 1)), ("XMPB", (0, 1))])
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
        return block.box("M2", x1, low, x2, high, net)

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
    comparator_vss = bus("VSS", n3["XMKDA_1"], 2, sink.source.left, width - 0.3)
    bus("kds", n3["XMKDE"], 1, n3["XMKDE"].drain.left, n3["XMKDD"].source.right)
    bus("kc", n3["XMPDB"], 0, n3["XMPDB"].source.left, n3["XMPDS"].drain.right)
    bus("kcs", n3["XMPDS"], 1, n3["XMPDS"].source.left, n3["XMPDC"].drain.right)
    block.box("M2", 0.2, 24.2, p0["XMKUE"].source.right, level(p0["XMEN"].base, 2)[1], "VDD")
    bus("OUT", p0["XMEN"], 0, p0["XMEN"].drain.left, p0["XMCU"].drain.right)
    bus("kps", p0["XMPUC"], 1, p0["XMPUC"].drain.left, p0["XMPUS"].source.right)
    bus("kp", p0["XMPUS"], 0, p0["XMPUS"].drain.left, p0["XMPUB"].source.right)
    bus("kus", p0["XMKUD"], 1, p0["XMKUD"].source.left, p0["XMKUE"].drain.right)
    rs_x = width - 1.5
    vlimn_x = middle(n3["XMPDC"].gate) - 0.15
    bus("vlimn", replica, 0, min(replica.drain.left, vlimn_x - 0.3), max(replica.drain.right, vlimn_x + 0.3))
    bus("rs", replica, 1, replica.source.left, rs_x + 0.3)
    bus("VDD", p1["XMPU_1"], 2, 0.2, p1["XMKUB_3"].source.right)
    bus("up", p1["XMPU_1"], 1, p1["XMPU_1"].drain.left, p1["XMPU_3"].drain.right)
    bus("fa", p1["XMDA_1"], 0, p1["XMDA_1"].drain.left, p1["XMDA_2"].drain.right)
    bus("nd", p1["XMLB_1"], 1, p1["XMLB_1"].drain.left, p1["XMLB_3"].drain.right)
    bus("fb", p1["XMDB_1"], 0, p1["XMDB_1"].drain.left, p1["XMDB_2"].drain.right)
    bus("ku", p1["XMKUB_1"], 0, p1["XMKUB_1"].drain.left, p1["XMKUB_3"].drain.right)
    clamp_vss = bus("VSS", clamps["XMCA"], 0, clamps["XMCA"].drain.left, clamps["XMCB"].drain.right)
    bus("cr", clamps["XMCS"], 0, clamps["XMCS"].source.left, clamps["XMCR"].drain.right)
    bus("VDD", clamps["XMCR"], 1, clamps["XMCR"].source.left, width - 0.3)
    sink_drain = bus("vcl", sink, 0, sink.drain.left - 1.6, sink.drain.right)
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
    gates("kd", n3["XMKDE"], n3["XMKDD"], n3["XMPDB"], n3["XMPDS"])
    diode(n3["XMKDD"], "kd")
    gates("vbpc", p0["XMPC"], p0["XMCU"])
    diode(p0["XMPC"], "vbpc")
    gates("vlimp", p0["XMLP"], p0["XMPUC"])
    gates("ku", p0["XMPUS"], p0["XMPUB"], p0["XMKUD"], p0["XMKUE"])
    diode(p0["XMKUD"], "ku")
    gates("fa", p1["XMPU_1"], p1["XMLA"])
    gates("fb", p1["XMKDB"], p1["XMKUB_3"])
    vcl_line = block.gates("vcl", clamps["XMCA"], clamps["XMCB"], clamps["XMCS"])
    diode(clamps["XMCS"], "vcl")
    replica_diode = clamps["XMCR"]
    for x in replica_diode.strips[1::2]:
        block.box("M1", x - 0.13, replica_diode.top, x + 0.13, replica_diode.gate.bottom + 0.1, "cr")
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
    ib_exit = (middle(a["XMB0"].drain), 3.3)
    block.link("IB", ib_exit[0], [("M2", at(a["XMB0"], "D")), ("M1", at(a["XMB0"], "G")), ("M4", ib_exit[1])])
    block.link("sp", a["XMT1"].strips[-1], [("M2", at(a["XMT1"], "D")), ("M2", at(quad["XM1_1"], "S"))])
    block.link("sp", sp_x, [("M2", at(quad["XM1_1"], "S")), ("M1", height(heads["XRD1"][-1]))])
    block.link("sn", quad["XM2_1"].strips[0], [("M2", at(a["XMT2"], "D")), ("M2", at(quad["XM2_1"], "S"))])
    block.link("sn", sn_x, [("M2", at(quad["XM2_1"], "S")), ("M1", height(heads["XRD2"][-1]))])
    vbp_x = a["XMBP"].strips[-1]
    block.link("vbp", vbp_x, [("M2", at(a["XMBP"], "D")), ("M1", at(p2["XMS1"], "G"))])
    vbp_column = (p2["XMS1"].gate.right + p2["XMPB"].gate.left) / 2
    block.link("vbp", vbp_column, [("M1", at(p2["XMS1"], "G")), ("M1", at(p3["XMS2"], "G")),
                                   ("M1", at(p4["XMLC_1"], "G")), ("M1", at(p5["XMLC_2"], "G"))])
    vbp_exit = (p2["XMPB"].drain.right + 0.5, at(p2["XMPB"], "D"))
    block.link("vbp", vbp_exit[0], [("M2", vbp_exit[1]), ("M1", at(p2["XMPB"], "G")), ("M4", vbp_exit[1])])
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
    nd_x = middle(a["XMN1"].gate) - 0.5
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
    cross("vlimn", vlimn_x, [("M1", at(n3["XMPDC"], "G")), ("M2", at(replica, "D"))])
    cross("vlimp", a["XMLM"].strips[-1], [("M2", at(a["XMLM"], "D"))])
    cross("vlimp", p0["XMLP"].strips[1], [("M2", at(p0["XMLP"], "D")), ("M1", at(p0["XMLP"], "G"))])
    block.link("rs", rs_x, [("M2", at(replica, "S")), ("M2", at(p4["XMLC_1"], "D")), ("M2", at(p5["XMLC_2"], "D"))])

    # RISERS: OUT
    # The port column stays over XMPUC, the one free column up through the mirror rows.
    out_x = p0["XMPUC"].strips[1]
    cross("OUT", a["XMNC2"].strips[-1], [("M2", at(a["XMNC2"], "D"))])
    cross("OUT", n3["XMPDB"].strips[-1], [("M2", at(n3["XMPDB"], "D"))])
    cross("OUT", middle(replica.gate), [("M1", at(replica, "G"))])
    cross("OUT", p0["XMCU"].strips[1], [("M2", at(p0["XMCU"], "D"))])
    cross("OUT", p0["XMPUB"].strips[1], [("M2", at(p0["XMPUB"], "D"))])
    cross("OUT", out_x, [])
    block.wire("M3", [(out_x, tracks["OUT"]), (out_x, top - 0.3)], 0.3, "OUT")
    block.port("OUT", "M3", out_x - 0.3, top - 0.6, out_x + 0.3, top)

    # RISERS: FOLD CLAMPS
    # fa and fb drop from the clamp sources to their gate lines on short Metal2 stubs, so the
    # fold nodes gain no Metal3. The sink below reaches VSS on the comparator row's bar.
    for net, clamp, line in (("fa", clamps["XMCA"], p1["XMLA"].gate), ("fb", clamps["XMCB"], p1["XMKDB"].gate)):
        x = clamp.strips[0]
        block.via(x, height(line), "M1", "M2", net)
        block.box("M2", x - 0.2, height(line), x + 0.2, clamp.source.top, net)
    block.riser("VSS", [("M2", sink.source), ("M2", comparator_vss), ("M2", clamp_vss)], prefer=middle(sink.source))
    block.riser("IB", [("M4", ib_exit[1]), ("M1", sink.gate)], prefer=middle(sink.gate))
    block.riser("vcl", [("M2", sink_drain), ("M1", vcl_line)], prefer=middle(clamps["XMCS"].gate))

    # EXITS TO THE LARGE-ERROR PATH
    # fb and na leave on their channel tracks and vbp beside XMPB, on Metal4 at the right
    # edge. IB leaves there too, under row a, beside the port at the left edge.
    ends["fb"].append(width - 0.15)
    ends["na"].append(width - 0.15)
    for net, xs in ends.items():
        block.track(net, tracks[net], min(xs), max(xs))
    block.track("vbp", vbp_exit[1], vbp_exit[0], width - 0.15)
    block.track("IB", ib_exit[1], ib_exit[0], width - 0.15)
    for name, net, y in (("FB", "fb", tracks["fb"]), ("NA", "na", tracks["na"]), ("VBP", "vbp", vbp_exit[1])):
        block.port(name, "M4", width - 0.6, y - 0.15, width, y + 0.15, net)
    block.exits["IB"] = ("M4", dbox(width - 0.6, ib_exit[1] - 0.15, width, ib_exit[1] + 0.15))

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
    block.link("VDD", right_x, rows_vdd[1:] + [("M2", at(clamps["XMCR"], "S")), ("M4", top - 0.6)])
    x = 2.5
    while x < width - 1.5:
        if block.free("M3", x, 1.8, 1.3, "VSS"):
            block.via(x, 0.6, "M1", "M4", "VSS")
            block.via(x, 2.3, "M2", "M4", "VSS")
        if x < p0["XMKUE"].source.right:
            block.via(x, 24.5, "M1", "M2", "VDD")
        if block.free("M3", x, top - 1.4, 0.6, "VDD"):
            block.via(x, top - 1.4, "M1", "M4", "VDD")
        x += 4.0
    block.port("VSS", "M4", 0.0, 0.0, 1.0, 2.6)
    block.port("VDD", "M4", 0.0, top - 2.3, 1.0, top)
    missing(block, units, drawn)
    return block


# AUXILIARY LOOP

def draw_aux(layout, devices, top):
    block = Block(layout, "kalreg_aux")
    units = split_units(devices, AUX_SPLIT)
    drawn = set()
    edge = 95.0  # right end of the device rows, the output return spine lies beyond it
    width = edge + 3.0
    limit = edge - 2.6  # the supply spines run along the right edge
    vss_x, vdd_x = edge - 0.5, edge - 1.6
    spine = (edge + 0.3, width - 0.3)

    def row(y, entries):
        placed = {}
        x = 1.0
        for entry in entries:
            name, levels = entry[:2]
            unit = units[name]
            if len(entry) > 2:
                if entry[2] < x - 1e-6:
                    raise RuntimeError(f"kalreg_aux: {name} at {entry[2]:.2f} um overlaps its left neighbour")
                x = entry[2]
            if x + width_of(unit) > limit:
                raise RuntimeError(f"kalreg_aux: {name} ends at {x + width_of(unit):.2f} um, past {limit:.2f} um")
            drawn.add(name)
            placed[name] = block.mos(unit["kind"], x, y, unit["w"], unit["l"], unit["ng"],
                                     unit["gate"], unit["drain"], unit["source"], levels)
            x += width_of(unit) + 1.0
        return placed

    def above(placed, deepest):
        ceiling = max(device.gate.top for device in placed.values())
        return snap(ceiling + 0.25 + 0.75 + 0.6 * deepest + 0.1)

    def bus(net, device, index, x1, x2):
        low, high = level(device.base, index)
        return block.box("M2", x1, low, x2, high, net)

    def right_to(end, name):
        """Start of a device that ends at end."""
        return end - width_of(units[name])

    # NMOS BIAS AND SENSE INPUT
    # The IB mirrors sit together, XMPP beside its reference XMB, and the common-gate input
    # XMCN beside its replica XMR5 at the same finger width.
    n1 = row(3.5, [
        ("XMB", (0, 1)), ("XMPP", (0, 1)), ("XMR0", (0, 1)), ("XMR7", (0, 1)), ("XMR6", (2, 1)),
        ("XMR5", (0, 2)), ("XMCN", (0, 2)), ("XMR3", (0, 1)), ("XMTN", (0, 1)),
    ])

    # PMOS REFERENCE AND PRE-SUPPLIES
    # XMPN beside its reference XMR1, the push tail and clamp in the row above.
    well_bottom = snap(max(d.gate.top for d in n1.values()) + 6.3)
    p1 = row(well_bottom + 3.2, [("XMR1", (0, 1)), ("XMPN", (0, 1)), ("XMR2", (0, 1))])
    p2 = row(above(p1, 1), [("XMR4", (0, 1)), ("XMTP", (0, 1)), ("XMLP", (0, 1))])

    # OUTPUT ROW POSITIONS
    # The output row is packed against the spines, and the PMOS row below takes its positions.
    out_names = ["XMCR", "XMCS", "XMLN", "XMI1N", "XMI2N", "XMDP", "XMXP", "XMGN1", "XMGN2", "XMKN2", "XMKN1", "XMSW"]
    out_at = {}
    x = limit - sum(width_of(units[name]) for name in out_names) - (len(out_names) - 1)
    for name in out_names:
        out_at[name] = x
        x += width_of(units[name]) + 1.0

    # PMOS MIRRORS AND OUTPUT MIRROR
    # The inverters stand under their NMOS halves and XMDN under XMDP, so the risers of a net
    # in the two rows share a column. XMKP stands under the switch, which it feeds, and XMHN
    # under the middle node of the sink stack.
    p3 = row(above(p2, 2), [
        ("XMR9", (2, 1), 42.0), ("XMR8", (0, 2)), ("XMCP", (0, 2)),
        ("XMI1P", (0, 1), out_at["XMI1N"]), ("XMI2P", (0, 1)),
        ("XMDN", (0, 1), out_at["XMDP"]), ("XMXN", (0, 1)),
        ("XMHN", (0, 1), 75.5),
        ("XMCC", (0, 1), right_to(limit, "XMKP") - 1.0 - width_of(units["XMGP"]) - 1.0 - width_of(units["XMCC"])),
        ("XMGP", (0, 1)), ("XMKP", (0, 1)),
    ])
    well_top = snap(max(d.gate.top for d in p3.values()) + 2.2)

    # OUTPUT ROW
    # The devices on PG are at the top, next to the PG track, with the comparator and the push
    # mirror output to their left.
    out_levels = {"XMGN1": (0, 2), "XMGN2": (2, 1), "XMKN1": (2, 0), "XMSW": (0, 2)}
    out = row(snap(well_top + 6.8), [(name, out_levels.get(name, (0, 1))) + ((out_at[name],) if index == 0 else ())
                                     for index, name in enumerate(out_names)])
    if max(d.gate.top for d in out.values()) > top - 3.0:
        raise RuntimeError("kalreg_aux: the output row runs into the VDD strap")

    # TIES AND WELL
    block.tap("ptap1", 0.3, 0.1, width - 0.6, 1.0, "VSS")
    ntap_low = block.tap("ntap1", 0.3, well_bottom + 0.5, width - 0.6, 1.0, "VDD")
    ntap_high = block.tap("ntap1", 0.3, well_top - 1.7, width - 0.6, 1.0, "VDD")
    ptap_high = block.tap("ptap1", 0.3, well_top + 1.2, width - 0.6, 1.0, "VSS")
    block.box("NWell", 0.0, well_bottom, width, well_top)

    # SUPPLY STRAPS
    block.box("M4", 0.0, 0.0, width, 2.6, "VSS")
    block.box("M4", 0.0, top - 2.3, width, top, "VDD")

    # ROW BUSES
    bus("VSS", n1["XMB"], 1, n1["XMB"].source.left, n1["XMTN"].source.right)
    vln = bus("vln", n1["XMR6"], 2, n1["XMR6"].drain.left, n1["XMR5"].source.right)
    sn = bus("sn", n1["XMCN"], 2, n1["XMCN"].source.left, n1["XMTN"].drain.right)
    p_vdd = [bus("VDD", first, 1, first.source.left, vdd_x + 0.4)
             for first in (p1["XMR1"], p2["XMR4"], p3["XMR9"])]
    vlp = bus("vlp", p3["XMR9"], 2, p3["XMR9"].drain.left, p3["XMR8"].source.right)
    out_vss = bus("VSS", out["XMCR"], 1, out["XMCR"].source.left, width - 0.1)
    cc = bus("cc", out["XMCR"], 0, out["XMCR"].drain.left, out["XMCS"].drain.right)
    bus("gnx", out["XMGN1"], 2, out["XMGN1"].source.left, out["XMGN2"].drain.right)
    midn = bus("midn", out["XMKN2"], 0, out["XMKN2"].drain.left, out["XMKN1"].source.right)
    pg = bus("PG", out["XMKN1"], 2, out["XMKN1"].drain.left, out["XMSW"].source.right)

    # OUTPUT SUPPLY BARS
    # XMKN2 and XMKP carry up to 1 mA for tens of ns, so their source bars take the free
    # level below them as well.
    sink = out["XMKN2"]
    sink_bar = block.box("M2", sink.source.left, level(sink.base, 2)[0], sink.source.right, level(sink.base, 1)[1], "VSS")
    push = p3["XMKP"]
    push_bar = block.box("M2", push.source.left, level(push.base, 2)[0], vdd_x + 0.4, level(push.base, 1)[1], "VDD")

    # GATE LINES
    ib_low = block.gates("IB", n1["XMB"], n1["XMPP"], n1["XMR0"], n1["XMR7"])
    vcgn = block.gates("vcgn", n1["XMR5"], n1["XMCN"])
    vtn = block.gates("vtn", n1["XMR3"], n1["XMTN"])
    vrp_low = block.gates("vrp", p1["XMR1"], p1["XMPN"], p1["XMR2"])
    vrp_high = block.gates("vrp", p2["XMR4"], p2["XMTP"], p2["XMLP"])
    vcgp = block.gates("vcgp", p3["XMR8"], p3["XMCP"])
    dn = block.gates("dn", p3["XMDN"], p3["XMXN"])
    gp = block.gates("gp", p3["XMCC"], p3["XMGP"], p3["XMKP"])
    ib_high = block.gates("IB", out["XMCS"], out["XMLN"])
    dp = block.gates("dp", out["XMDP"], out["XMXP"])
    gn = block.gates("gn", out["XMGN1"], out["XMGN2"], out["XMKN2"], out["XMKN1"])

    # TRACKS
    # Metal4, one height per net: bias lines under the lower plates, sense nodes under the
    # sense plates and the fast nodes between the PMOS mirrors and the output row. The bias
    # tracks stay clear of the sense plates, whose lower plates are the sense nodes.
    low_channel = snap(max(d.gate.top for d in n1.values()) + 0.6)
    high_channel = snap(max(d.gate.top for d in p3.values()) + 0.6)
    plate_floor = 22.6
    tracks = {
        "vcgn": low_channel, "IB": low_channel + 0.7, "vtn": low_channel + 1.4, "dn": low_channel + 2.1,
        "vcgp": low_channel + 3.5,
        "vrp": plate_floor - 1.7, "sn": plate_floor + 1.0, "sp": plate_floor + 1.7,
        "gp": high_channel, "gn": high_channel + 0.7, "dp": high_channel + 1.4, "cc": high_channel + 2.1,
        "cb": high_channel + 2.8, "gs": high_channel + 3.5,
    }
    supply_track = low_channel + 4.9  # VDD under the lower vcgp plate
    if supply_track + 0.5 > ntap_low.bottom:
        raise RuntimeError("kalreg_aux: the lower channel does not hold its tracks")
    spans = {net: [] for net in tracks}

    def reach(net, *terminals, width=0.4, prefer=None):
        ends = list(terminals) + [("M4", tracks[net])]
        spans[net].append(block.riser(net, ends, width, prefer))

    # SUPPLY SPINES
    block.riser("VSS", [("M4", 1.3), ("M1", ptap_high), ("M2", out_vss)], 0.8, window=(vss_x, vss_x))
    block.riser("VDD", [("M4", supply_track), ("M1", ntap_low)] + [("M2", bar) for bar in p_vdd]
                + [("M1", ntap_high), ("M4", top - 1.15)], 0.8, window=(vdd_x, vdd_x))

    # OUTPUT WIRING
    # PG, mo and midn take wide risers straight up, and PG leaves at the top edge.
    for x in (89.3, 91.1):
        block.riser("mo", [("M2", p3["XMKP"].drain), ("M2", out["XMSW"].drain)], 1.0, prefer=x)
    block.riser("midn", [("M2", p3["XMHN"].drain), ("M2", midn)], 0.6)
    pg_x = [block.riser("PG", [("M2", pg), ("M3", top - 0.5)], 1.0, prefer=x) for x in (80.0, 84.6)]
    block.box("M3", min(pg_x) - 0.5, top - 1.0, max(pg_x) + 0.5, top, "PG")
    block.port("PG", "M3", min(pg_x) - 0.5, top - 1.0, max(pg_x) + 0.5, top)
    block.riser("VDD", [("M1", out["XMCR"].gate), ("M4", top - 1.15)])

    def flag(device, net):
        """Gate bar of a one-finger device, drawn on to the left, so its riser clears the drain riser."""
        gate = device.gate
        return block.box("M1", gate.left - 0.75, gate.bottom, gate.right, gate.top, net)

    # RISERS: SWITCH AND COMPARATOR
    reach("gs", ("M1", out["XMSW"].gate))
    reach("gs", ("M2", out["XMI2N"].drain))
    reach("gs", ("M2", p3["XMI2P"].drain))
    reach("cb", ("M2", out["XMI1N"].drain))
    reach("cb", ("M1", flag(out["XMI2N"], "cb")), prefer=out["XMI2N"].gate.left - 0.45)
    reach("cb", ("M2", p3["XMI1P"].drain))
    reach("cb", ("M1", flag(p3["XMI2P"], "cb")), prefer=p3["XMI2P"].gate.left - 0.45)
    reach("cc", ("M2", cc))
    reach("cc", ("M1", flag(out["XMI1N"], "cc")), prefer=out["XMI1N"].gate.left - 0.45)
    reach("cc", ("M2", p3["XMCC"].drain))
    reach("cc", ("M1", flag(p3["XMI1P"], "cc")), prefer=p3["XMI1P"].gate.left - 0.45)

    # RISERS: MIRROR OUTPUTS
    reach("gn", ("M2", out["XMGN1"].drain), ("M1", gn))
    reach("gn", ("M2", out["XMLN"].drain))
    reach("gn", ("M2", p3["XMXN"].drain))
    reach("gn", ("M1", p3["XMHN"].gate))
    reach("gp", ("M2", p3["XMGP"].drain), ("M1", gp))
    reach("gp", ("M2", out["XMXP"].drain))
    reach("gp", ("M2", p2["XMLP"].drain))

    # RISERS: SENSE PATHS
    reach("dp", ("M2", out["XMDP"].drain), ("M1", dp))
    reach("dp", ("M2", p3["XMCP"].drain))
    reach("dp", ("M2", n1["XMPP"].drain))
    reach("dn", ("M2", p3["XMDN"].drain), ("M1", dn))
    reach("dn", ("M2", p1["XMPN"].drain))
    reach("dn", ("M2", n1["XMCN"].drain))
    reach("sn", ("M2", sn), ("M2", n1["XMTN"].drain))
    reach("sp", ("M2", p3["XMCP"].source))
    reach("sp", ("M2", p2["XMTP"].drain), prefer=middle(p3["XMCP"].source))

    # RISERS: BIAS
    reach("IB", ("M2", n1["XMB"].drain), ("M1", ib_low))
    reach("IB", ("M1", ib_high))
    reach("vrp", ("M2", p1["XMR1"].drain), ("M1", vrp_low))
    reach("vrp", ("M1", vrp_high))
    reach("vrp", ("M2", n1["XMR0"].drain))
    reach("vtn", ("M2", n1["XMR3"].drain), ("M1", vtn))
    reach("vtn", ("M2", p1["XMR2"].drain))
    reach("vcgn", ("M2", n1["XMR5"].drain), ("M1", vcgn))
    reach("vcgn", ("M2", p2["XMR4"].drain))
    reach("vcgp", ("M2", p3["XMR8"].drain), ("M1", vcgp))
    reach("vcgp", ("M2", n1["XMR7"].drain))
    block.riser("vln", [("M2", vln), ("M1", n1["XMR6"].gate)])
    block.riser("vlp", [("M2", vlp), ("M1", p3["XMR9"].gate)])

    # CAPACITORS
    # The decoupling plates lie over the devices, on the strap of their own supply where they
    # can. Each top plate reaches its track through a via stack in the gap beside it.
    def tap_plate(net, plate, x, y):
        block.via(x, y, "M4", "TM1", net)
        spans[net].append(x)
        x1 = min(x - 0.82, plate.right - 0.5) if x > plate.right else x - 0.82
        x2 = x + 0.82 if x > plate.right else max(x + 0.82, plate.left + 0.5)
        block.box("TM1", x1, y - 0.82, x2, y + 0.82, net)

    side = devices["XCDIB"]["w"]
    sense = devices["XCSN"]["w"]
    slots = [(devices[name]["nodes"][0], devices[name]["nodes"][1], index * (side + 4.2))
             for index, name in enumerate(("XCDIB", "XCDTN", "XCDCN"))]
    for net, plate_net, x in slots:
        lower, upper = block.mim(side, x, 0.0, net, plate_net)
        tap_plate(net, upper, lower.right + 1.5, tracks[net])
        for step in range(int((lower.width() - 1.6) / 4.0) + 1):
            block.via(lower.left + 0.8 + step * 4.0, 1.3, "M4", "M5", "VSS")
    vcgp_x = slots[-1][2] + side + 1.2 + 1.5
    lower, upper = block.mim(side, vcgp_x + 1.5, 0.0, *devices["XCDCP"]["nodes"][:2])
    tap_plate("vcgp", upper, vcgp_x, tracks["vcgp"])
    block.track("VDD", supply_track, lower.left + 0.5, vdd_x, 0.6)
    for step in range(int((lower.width() - 1.6) / 4.0) + 1):
        block.via(lower.left + 0.8 + step * 4.0, supply_track, "M4", "M5", "VDD")

    sense_y = plate_floor - 0.6
    plates = {}
    for name, x in (("XCSN", 0.0), ("XCSP", sense + 3.2)):
        net, plate_net = devices[name]["nodes"][:2]
        plates[plate_net] = block.mim(sense, x, sense_y, net, plate_net)
    for net, x in (("sn", plates["sn"][0].left + min(20.0, sense - 2.4)), ("sp", plates["sp"][0].left + 16.0)):
        block.via(x, tracks[net], "M4", "M5", net)
        spans[net].append(x)
    vout_x = plates["sn"][0].right + 1.0
    vout_y = plates["sn"][1].top - 1.6
    block.box("TM1", plates["sn"][1].right - 0.5, vout_y - 0.82, plates["sp"][1].left + 0.5, plates["sn"][1].top, "VOUT")
    block.via(vout_x, vout_y, "M5", "TM1", "VOUT")
    block.box("M5", vout_x - 0.31, vout_y, vout_x + 0.31, top, "VOUT")
    block.port("VOUT", "M5", vout_x - 0.31, top - 0.6, vout_x + 0.31, top)

    vrp_gap = plates["sp"][0].right + 1.5
    lower, upper = block.mim(side, vrp_gap + 1.5, top - 1.0 - side - 1.2, *devices["XCDRP"]["nodes"][:2])
    vrp_plate = lower
    # the via clears the lower plates only above them, so a riser takes it down to the track
    vrp_y = plate_floor + 0.3
    block.riser("vrp", [("M4", vrp_y), ("M4", tracks["vrp"])], window=(vrp_gap, vrp_gap))
    block.via(vrp_gap, vrp_y, "M4", "TM1", "vrp")
    spans["vrp"].append(vrp_gap)
    block.box("TM1", vrp_gap - 0.82, vrp_y - 0.82, vrp_gap + 0.82, upper.bottom + 1.64, "vrp")
    block.box("TM1", vrp_gap - 0.82, upper.bottom, upper.left + 0.5, upper.bottom + 1.64, "vrp")
    for step in range(int((lower.width() - 1.6) / 4.0) + 1):
        block.via(lower.left + 0.8 + step * 4.0, top - 1.5, "M4", "M5", "VDD")

    # TRACKS AND IB PORT
    spans["IB"].append(width - 0.3)
    for net, xs in spans.items():
        block.track(net, tracks[net], min(xs), max(xs))
    block.port("IB", "M4", width - 0.6, tracks["IB"] - 0.15, width, tracks["IB"] + 0.15)

    # OUTPUT RETURN PATHS
    # The sink stack returns to the VSS strap through a Metal4 strap over the output row and a
    # Metal5 spine beyond the row ends. The push mirror reaches the VDD strap through a Metal5
    # sheet over the switch. The Metal3 spines only hold the rows' standing currents.
    strap_low, strap_high = sink_bar.bottom, top - 3.0
    block.box("M4", sink.source.left, strap_low, spine[1], strap_high, "VSS")
    stacks = block.drop("VSS", sink_bar.center().y, sink.source.left + 0.25, sink.source.right - 0.25, "M2", "M4", rows=2)
    if stacks < 4:
        raise RuntimeError(f"kalreg_aux: only {stacks} via stacks reach the output VSS strap")
    block.via(vss_x, out_vss.center().y, "M3", "M4", "VSS", columns=2)
    block.box("M5", spine[0], 0.3, spine[1], strap_high, "VSS")
    spine_x = (spine[0] + spine[1]) / 2
    columns = int((spine[1] - spine[0] - 0.29) / 0.48) + 1
    block.via(spine_x, 1.3, "M4", "M5", "VSS", columns=columns, rows=4)
    block.via(spine_x, (strap_low + strap_high) / 2, "M4", "M5", "VSS", columns=columns, rows=4)

    sheet = (vrp_plate.right + 0.6, spine[0] - 0.6)
    block.box("M5", sheet[0], push_bar.bottom - 0.3, sheet[1], top - 0.3, "VDD")
    # the lower row of cuts repeats the spine's own
    block.via(vdd_x, sum(level(push.base, 1)) / 2 - 0.24, "M2", "M5", "VDD", columns=2, rows=2)
    block.via((sheet[0] + sheet[1]) / 2, top - 1.15, "M4", "M5", "VDD",
              columns=int((sheet[1] - sheet[0] - 0.29) / 0.48) + 1, rows=3)

    # STRAP VIAS
    # The lower row's sources and the substrate ties join the VSS strap wherever the risers
    # leave room.
    x = 1.5
    while x < width - 2.5:
        if block.clear("M3", dbox(x - 0.2, 0.4, x + 0.2, 2.5), "VSS", 0.25):
            block.via(x, 0.6, "M1", "M4", "VSS")
            block.via(x, 2.3, "M2", "M4", "VSS")
            block.box("M3", x - 0.2, 0.4, x + 0.2, 2.5, "VSS")
        x += 2.0

    block.port("VSS", "M4", 0.0, 0.0, 1.0, 2.6)
    block.port("VDD", "M4", 0.0, top - 2.3, 1.0, top)
    missing(block, units, drawn)
    return block


# LARGE-ERROR PATH

def draw_large_error(layout, devices):
    block = Block(layout, "kalreg_large_error")
    units = split_units(devices)
    drawn = set()
    width = 46.0
    gap = 1.0
    left_x, right_x = 0.45, width - 0.5

    def row(y, entries):
        """Devices left to right from x = 1, or from the x an entry gives."""
        placed = {}
        x = 1.0
        for name, levels, *start in entries:
            unit = units[name]
            if start:
                if start[0] < x - 1e-6:
                    raise RuntimeError(f"kalreg_large_error: {name} at {start[0]:.2f} um overlaps its left neighbour")
                x = start[0]
            if x + width_of(unit) > width - 0.6:
                raise RuntimeError(f"kalreg_large_error: {name} ends at {x + width_of(unit):.2f} um, past the edge")
            drawn.add(name)
            placed[name] = block.mos(unit["kind"], x, y, unit["w"], unit["l"], unit["ng"],
                                     unit["gate"], unit["drain"], unit["source"], levels)
            x += width_of(unit) + gap
        return placed

    def bus(net, device, index, x1, x2):
        low, high = level(device.base, index)
        return block.box("M2", x1, low, x2, high, net)

    # NMOS OUTPUT ROW
    # The replica mirrors and the loop devices 1 and 2 sit at the left. The translinear
    # devices 3 and 4, the discharge mirror and XMDO end at the right edge, next to the
    # VOUT and VSS columns of the core.
    discharge = devices["XMDO"]
    discharge_x = snap(width - 0.6 - width_of(units["XMDO"]))
    tail = ["XMTC2", "XMTC1", "XMTO2", "XMTO1", "XMDD"]
    tail_x = discharge_x - sum(width_of(units[name]) + gap for name in tail)
    n1 = row(3.5, [
        ("XMUR", (0, 1)), ("XMUA", (0, 1)), ("XMTA", (0, 1)), ("XMTB", (0, 2)), ("XMTF", (2, 1)),
        ("XMTC2", (0, 2), snap(tail_x)), ("XMTC1", (1, 0)), ("XMTO2", (0, 1)), ("XMTO1", (2, 0)), ("XMDD", (0, 1)),
    ])
    drawn.add("XMDO")
    sink = block.power_mos("nmos", discharge_x, 3.5, discharge["w"], discharge["l"], int(discharge["ng"]),
                           "dg", "VOUT", "VSS", 2.0)

    # NMOS COMPARISON AND SOFT-START ROW
    # XMSG stands under the tb riser of XMTC1, so its drain joins tb on that riser with one
    # via. The reset and the two inverter halves sit to its left, between the td risers, each
    # chained to the next on its own Metal2 level, and XMSR puts its drain on the lower level
    # for that.
    tb_x = snap(n1["XMTC1"].drain.center().x)
    guard_x = snap(tb_x - 0.66)
    n2 = row(above([n1], 1), [
        ("XMUK2", (0, 1)), ("XMTK3", (0, 1)),
        ("XMSI2", (0, 1), 14.39), ("XMSR", (2, 1), 16.2), ("XMSJ2", (0, 1), 18.4), ("XMSG", (0, 1), guard_x),
    ])
    if n2["XMSG"].drain.right > sink.drain.left - 1.0:
        raise RuntimeError("kalreg_large_error: the comparison row runs into the XMDO drain plate")

    # WELL EDGE
    n_top = max(device.gate.top for placed in (n1, n2) for device in placed.values())
    ptap_y = snap(n_top + 1.0)
    well_bottom = ptap_y + 2.2
    ntap_y = ptap_y + 3.0

    # PMOS OUTPUT ROW
    # XMUO1 stands over XMTO1, so one straight riser joins the two PG drains.
    output_x = snap(tail_x) + sum(width_of(units[name]) + gap for name in tail[:3])
    p1_names = ("XMUB", "XMUC", "XMUF", "XMDC2", "XMDC1", "XMUD2", "XMUD1")
    p1_x = snap(output_x - sum(width_of(units[name]) + gap for name in p1_names))
    p1 = row(snap(ntap_y + 4.1), [
        ("XMUB", (0, 2), p1_x), ("XMUC", (0, 1)), ("XMUF", (1, 2)), ("XMDC2", (0, 1)), ("XMDC1", (3, 0)),
        ("XMUD2", (0, 1)), ("XMUD1", (1, 0)), ("XMUO1", (1, 0)), ("XMUO2", (0, 2)), ("XMRR", (0, 2)),
    ])

    # PMOS COMPARISON AND REFERENCE ROW
    # XMTK1 is held at 9.44 um, clear of XMUK1, so the drain risers of XMTP and XMTR find
    # columns between the risers of the output rows below.
    # XMSJ1 stands under the drain of XMSC, so one riser joins hold at both.
    hold_x = snap(width - 4.5)
    p2 = row(above([p1], 1), [
        ("XMUK1", (0, 1)), ("XMTK1", (0, 1), 9.44), ("XMTP", (0, 1)), ("XMTR", (0, 1)),
        ("XMSI1", (0, 1), 36.0), ("XMSJ1", (0, 1), snap(hold_x - 0.84)),
    ])

    # SOFT-START CHARGER
    p3 = row(above([p2], 1), [("XMSC", (0, 1), snap(hold_x + 0.15 - width_of(units["XMSC"])))])
    top = snap(max(device.gate.top for device in p3.values()) + 2.4)

    # TIES AND WELL
    for kind, y, net in (("ptap1", 0.1, "VSS"), ("ptap1", ptap_y, "VSS"), ("ntap1", ntap_y, "VDD"),
                         ("ntap1", top - 1.9, "VDD")):
        block.tap(kind, 0.3, y, width - 0.6, 1.0, net)
    block.box("NWell", 0.0, well_bottom, width, top - 0.4)

    # ROW BUSES
    bus("VSS", n1["XMUR"], 1, 0.2, n1["XMTF"].source.right)
    bus("ts", n1["XMTB"], 2, n1["XMTB"].source.left, n1["XMTC2"].source.right)
    bus("tcx", n1["XMTC2"], 0, n1["XMTC2"].drain.left, n1["XMTC1"].source.right)
    bus("tox", n1["XMTO2"], 0, n1["XMTO2"].drain.left, n1["XMTO1"].source.right)
    bus("VSS", n1["XMTO2"], 1, n1["XMTO2"].source.left, sink.source.left + 0.2)
    bus("VSS", n2["XMUK2"], 1, 0.2, n2["XMSG"].source.right)
    run_n_bar = bus("run_n", n2["XMSI2"], 0, n2["XMSI2"].drain.left, middle(n2["XMSR"].gate) + 0.3)
    reset_bar = bus("hold", n2["XMSR"], 2, n2["XMSR"].drain.left, middle(n2["XMSJ2"].gate) + 0.3)
    ready_bar = bus("ready_n", n2["XMSJ2"], 0, n2["XMSJ2"].drain.left, n2["XMSG"].strips[0])
    tk_bar = bus("tb", n2["XMTK3"], 0, n2["XMTK3"].drain.left, n2["XMTK3"].strips[-1] + 0.3)
    bus("us", p1["XMUC"], 1, p1["XMUC"].source.left, p1["XMUD2"].source.right)
    bus("dgx", p1["XMDC2"], 0, p1["XMDC2"].drain.left, p1["XMDC1"].source.right)
    bus("ucx", p1["XMUD2"], 0, p1["XMUD2"].drain.left, p1["XMUD1"].source.right)
    bus("uox", p1["XMUO1"], 0, p1["XMUO1"].source.left, p1["XMUO2"].drain.right)
    bus("VDD", p1["XMUB"], 2, 0.2, width - 0.3)
    rr_gate = middle(p1["XMRR"].gate)
    pg_bar = bus("PG", p1["XMUO1"], 1, p1["XMUO1"].drain.left, rr_gate + 0.3)
    bus("VDD", p2["XMUK1"], 1, 0.2, width - 0.3)
    bus("VDD", p3["XMSC"], 1, 0.2, width - 0.3)
    inverter_bar = bus("run_n", p2["XMSI1"], 0, p2["XMSI1"].drain.left, p2["XMSI1"].drain.right + 0.9)
    ready_high = bus("ready_n", p2["XMSJ1"], 0, p2["XMSJ1"].drain.left, p2["XMSJ1"].drain.right + 0.9)
    rr_bar = bus("rr", p1["XMRR"], 0, p1["XMRR"].drain.left, p1["XMRR"].drain.right + 1.2)
    tp_bar = bus("rr", p2["XMTP"], 0, p2["XMTP"].strips[0] + 0.5, p2["XMTP"].drain.right)

    # GATE LINES
    def diode(device, net):
        """Drain strips to the gate bar on Metal1."""
        if len(device.strips) == 2:
            x = device.strips[-1]
            block.box("M1", x - 0.13, device.top, x + 0.13, device.gate.top, net)
            block.box("M1", device.gate.right - 0.05, device.gate.bottom, x + 0.13, device.gate.top, net)
            return
        for x in device.strips[1::2]:
            block.box("M1", x - 0.13, device.top, x + 0.13, device.gate.bottom + 0.1, net)

    rr_line = block.gates("rr", n1["XMUA"], n1["XMTA"], n1["XMTB"])
    diode(n1["XMTA"], "rr")
    block.gates("tb", n1["XMTC2"], n1["XMTC1"], n1["XMTO2"], n1["XMTO1"])
    diode(n1["XMTC1"], "tb")
    block.gates("dg", n1["XMDD"], sink)
    diode(n1["XMDD"], "dg")
    na_line = block.gates("NA", n2["XMUK2"], n2["XMTK3"])
    ua_line = block.gates("ua", p1["XMUB"], p1["XMUC"])
    diode(p1["XMUB"], "ua")
    block.gates("ub", p1["XMDC2"], p1["XMDC1"], p1["XMUD2"], p1["XMUD1"], p1["XMUO1"], p1["XMUO2"])
    diode(p1["XMUD1"], "ub")
    fb_line = block.gates("FB", p2["XMUK1"], p2["XMTK1"])
    vbp_line = block.gates("VBP", p2["XMTP"], p2["XMTR"])

    def flag(device, net, reach=0.75):
        """Gate bar of a one-finger device drawn on to the left, so its riser clears the drain riser."""
        gate = device.gate
        return block.box("M1", gate.left - reach, gate.bottom, gate.right, gate.top, net)

    guard_flag = flag(n2["XMSG"], "ready_n", 1.0)
    enable_flag = flag(p2["XMSI1"], "RUN")

    # SUPPLY STRAPS AND LINKS
    block.box("M4", 0.0, 0.0, width, 2.6, "VSS")
    block.box("M4", 0.0, top - 2.3, width, top, "VDD")
    n2_vss = sum(level(n2["XMUK2"].base, 1)) / 2
    block.link("VSS", left_x, [("M4", 1.3), ("M2", 2.3), ("M2", n2_vss), ("M1", ptap_y + 0.5)])
    vdd_rows = [("M2", sum(level(p1["XMUB"].base, 2)) / 2), ("M2", sum(level(p2["XMUK1"].base, 1)) / 2),
                ("M2", sum(level(p3["XMSC"].base, 1)) / 2)]
    for x in (left_x, right_x):
        block.link("VDD", x, [("M1", ntap_y + 0.5)] + vdd_rows + [("M4", top - 0.6)])

    # OUTPUT WIRING
    # XMDO's drain plate is doubled on Metal3 over its whole length and reaches the lower
    # edge through a wide riser at its left end. Its source plate drops into the VSS strap
    # beside the riser, with at least one cut per finger on every level.
    riser = 2.6
    vout_x = sink.drain.left + 0.1 + riser / 2
    block.via(sink.drain.center().x, sink.drain.center().y, "M2", "M3", "VOUT",
              columns=int((sink.drain.width() - 0.29) / 0.48) + 1, rows=int((sink.drain.height() - 0.29) / 0.48) + 1)
    block.box("M3", vout_x - riser / 2, 0.0, vout_x + riser / 2, sink.drain.top, "VOUT")
    block.port("VOUT", "M3", vout_x - riser / 2, 0.0, vout_x + riser / 2, 0.6)
    stacks = block.drop("VSS", 2.3, vout_x + riser / 2 + 0.6, sink.source.right - 0.25, "M2", "M4", rows=2)
    if stacks < discharge["ng"]:
        raise RuntimeError(f"kalreg_large_error: only {stacks} cuts join the XMDO source plate to the strap")
    pg_x = block.riser("PG", [("M3", 0.2), ("M2", n1["XMTO1"].drain), ("M2", p1["XMUO1"].drain)], 0.6)
    block.port("PG", "M3", pg_x - 0.3, 0.0, pg_x + 0.3, 0.6)
    block.riser("PG", [("M2", pg_bar), ("M1", p1["XMRR"].gate)], prefer=rr_gate)

    # TRACKS
    # Metal4 over the well edge, one height per net. The four inputs leave at the left edge.
    names = ["IB", "NA", "ud", "ua", "rr", "td", "tb", "dg", "ub", "FB", "VBP"]
    tracks = {net: snap(n_top + 0.6 + 0.7 * index) for index, net in enumerate(names)}
    spans = {net: [] for net in names}

    def reach(net, *terminals, width=0.4, prefer=None):
        spans[net].append(block.riser(net, list(terminals) + [("M4", tracks[net])], width, prefer))

    reach("dg", ("M2", n1["XMDD"].drain))
    reach("dg", ("M2", p1["XMDC1"].drain))
    reach("tb", ("M2", n1["XMTC1"].drain), ("M2", n2["XMSG"].drain), prefer=tb_x)
    reach("tb", ("M2", tk_bar), prefer=tk_bar.right)
    reach("tb", ("M2", p2["XMTK1"].drain))
    reach("ub", ("M2", p1["XMUD1"].drain))
    reach("ub", ("M2", n2["XMUK2"].drain))
    reach("ub", ("M2", p2["XMUK1"].drain))
    reach("rr", ("M2", rr_bar), prefer=rr_bar.right)
    reach("rr", ("M1", rr_line))
    reach("rr", ("M2", tp_bar), prefer=tp_bar.right)
    reach("td", ("M2", n1["XMTB"].drain))
    reach("td", ("M1", n1["XMTF"].gate))
    reach("td", ("M2", p2["XMTR"].drain))
    reach("ua", ("M2", n1["XMUA"].drain))
    reach("ua", ("M1", ua_line))
    reach("ud", ("M2", n1["XMUR"].drain))
    reach("ud", ("M2", p1["XMUC"].drain))
    reach("ud", ("M1", p1["XMUF"].gate))
    reach("IB", ("M1", n1["XMUR"].gate))
    reach("NA", ("M1", na_line))
    reach("FB", ("M1", fb_line))
    reach("VBP", ("M1", vbp_line), ("M1", p3["XMSC"].gate))

    # SOFT-START TRACKS
    # Metal4 over the comparison row, right of the ends of the IB, NA and ua tracks, whose
    # heights they share. RUN runs below them all to its port at the left edge.
    soft = {"RUN": snap(n_top - 0.1), "ready_n": tracks["IB"], "hold": tracks["NA"], "run_n": tracks["ua"]}
    soft_spans = {net: [] for net in soft}

    def soft_reach(net, *terminals, prefer=None):
        soft_spans[net].append(block.riser(net, list(terminals) + [("M4", soft[net])], 0.4, prefer))

    soft_reach("RUN", ("M1", n2["XMSI2"].gate))
    soft_reach("run_n", ("M2", run_n_bar), ("M1", n2["XMSR"].gate))
    soft_reach("hold", ("M2", reset_bar), ("M1", n2["XMSJ2"].gate))
    soft_reach("ready_n", ("M2", ready_bar), ("M1", guard_flag), prefer=ready_bar.right - 0.2)
    soft_reach("RUN", ("M1", enable_flag), prefer=enable_flag.left + 0.2)
    soft_reach("run_n", ("M2", inverter_bar), prefer=inverter_bar.right - 0.2)
    soft_reach("ready_n", ("M2", ready_high), prefer=ready_high.right - 0.2)
    hold_column = block.riser("hold", [("M2", p3["XMSC"].drain), ("M1", p2["XMSJ1"].gate), ("M4", soft["hold"])],
                              prefer=hold_x)
    soft_spans["hold"].append(hold_column)

    for net in ("IB", "NA", "FB", "VBP"):
        spans[net].append(0.3)
    soft_spans["RUN"].append(0.3)
    for net, xs in spans.items():
        block.track(net, tracks[net], min(xs), max(xs))
    for net, xs in soft_spans.items():
        block.track(net, soft[net], min(xs), max(xs))
    for net in ("IB", "NA", "FB", "VBP"):
        block.port(net, "M4", 0.0, tracks[net] - 0.15, 0.6, tracks[net] + 0.15)
    block.port("RUN", "M4", 0.0, soft["RUN"] - 0.15, 0.6, soft["RUN"] + 0.15)

    # TIMING CAPACITOR
    # The plate stands over the charger and above the block, clear of the tracks of the fast
    # nodes. Its right edge keeps the wide-line space to the core's VDD column on Metal5, and
    # a Metal5 leg down the left edge takes its lower plate to the VSS strap. The top plate
    # reaches hold through a TopMetal1 tab and a via stack on the XMSC drain.
    timing = devices["XCSH"]
    side = timing["w"]
    hold_y = height(p3["XMSC"].drain)
    plate_x, plate_y = 0.2, snap(hold_y - 2.2)
    lower, upper = block.mim(side, plate_x, plate_y, *timing["nodes"][:2])
    block.box("M5", plate_x, 0.0, plate_x + 1.5, plate_y + 1.0, "VSS")
    block.via(plate_x + 0.75, 1.3, "M4", "M5", "VSS", columns=2, rows=4)
    block.via(hold_column, hold_y, "M3", "TM1", "hold")
    block.box("TM1", upper.right - 0.5, hold_y - 0.82, hold_column + 0.82, hold_y + 0.82, "hold")

    # STRAP VIAS
    # Ties and the lower row's VSS bars join the strap wherever the risers leave room.
    vss_bars = [(0.2, n1["XMTF"].source.right), (n1["XMTO2"].source.left, sink.source.left)]
    x = 1.5
    while x < width - 1.0:
        stack = dbox(x - 0.2, 0.4, x + 0.2, 2.5)
        if block.clear("M3", stack, "VSS", 0.25):
            block.via(x, 0.6, "M1", "M4", "VSS")
            if any(low + 0.2 <= x <= high - 0.2 for low, high in vss_bars):
                block.via(x, 2.3, "M2", "M4", "VSS")
                block.box("M3", x - 0.2, 0.4, x + 0.2, 2.5, "VSS")
        if block.clear("M3", dbox(x - 0.2, top - 1.6, x + 0.2, top - 1.2), "VDD", 0.25):
            block.via(x, top - 1.4, "M1", "M4", "VDD")
        x += 2.0

    block.port("VSS", "M4", 0.0, 0.0, 1.0, 2.6)
    block.port("VDD", "M4", 0.0, top - 2.3, 1.0, top)
    block.exits["VDD"] = ("M4", dbox(0.0, top - 2.3, width, top))
    missing(block, units, drawn)
    return block


# CORE

def draw_core(layout, ea, miller, aux, large_error, lead):
    """The four blocks, the supply straps across the whole core and the PG and VOUT tracks
    between the lower row and the Miller network."""
    core = Block(layout, "kalreg_core")
    ea_box = ea.cell.dbbox()
    row_top = ea_box.top
    aux_x = ea_box.right + 2.0
    pg_y, vout_y = row_top + 0.9, row_top + 2.1
    miller_y = row_top + 3.0
    # the large-error path stands over the aux, right of the Miller network
    le_x = snap(miller.cell.dbbox().right + 1.1)
    le_y = snap(row_top + 3.2)
    width = snap(max(miller.cell.dbbox().right, aux_x + aux.cell.dbbox().right,
                     le_x + large_error.cell.dbbox().right) + 0.5)

    def put(block, x, y):
        core.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(x, y)))
        return {name: (layer, shape.moved(x, y)) for name, (layer, shape) in block.ports.items()}

    ea_ports = put(ea, 0.0, 0.0)
    miller_ports = put(miller, 0.0, miller_y)
    aux_ports = put(aux, aux_x, 0.0)
    le_ports = put(large_error, le_x, le_y)
    if le_y + large_error.cell.dbbox().top > miller_y + miller.cell.dbbox().top:
        raise RuntimeError("kalreg_core: the large-error path stands above the Miller network")

    # supply straps
    core.box("M4", 0.0, 0.0, width, 2.6, "VSS")
    core.box("M4", 0.0, row_top - 2.3, width, row_top, "VDD")

    # PG from the amplifier output to Rz
    out = ea_ports["OUT"][1]
    pg = miller_ports["PG"][1]
    core.link("PG", out.center().x, [("M4", pg_y), ("M3", out.top)])
    core.link("PG", pg.center().x, [("M4", pg_y), ("M3", pg.bottom)])
    core.track("PG", pg_y, pg.center().x, width - 0.5, 1.0)

    # PG from the auxiliary outputs, as wide as their risers
    tap = aux_ports["PG"][1]
    core.box("M3", tap.left, tap.bottom, tap.right, pg_y + 0.5, "PG")
    cuts = int((tap.width() - 0.4) / 0.48)
    core.via(tap.center().x, pg_y, "M3", "M4", "PG", columns=cuts, rows=2)

    # VOUT from the lower plates of Cc
    vout = miller_ports["VOUT"][1]
    core.link("VOUT", vout.center().x, [("M4", vout_y), ("M3", vout.bottom)], 0.6)
    core.track("VOUT", vout_y, vout.center().x, width - 0.3, 0.6)

    # VOUT from the sense capacitors
    sense = aux_ports["VOUT"][1]
    core.box("M5", sense.left, sense.bottom, sense.right, vout_y + 0.31, "VOUT")
    core.via(sense.center().x, vout_y, "M4", "M5", "VOUT")

    # LARGE-ERROR PATH
    # IB, FB, NA and VBP climb the gap between the amplifier and the aux on Metal3 and run
    # under the Miller network on Metal4 to the inputs of the large-error path.
    exits = {"IB": ea.exits["IB"][1], "fb": ea_ports["FB"][1], "na": ea_ports["NA"][1], "vbp": ea_ports["VBP"][1]}
    inputs = {"IB": "IB", "fb": "FB", "na": "NA", "vbp": "VBP"}
    for index, (net, start) in enumerate(exits.items()):
        x = snap(ea_box.right + 0.3 + 0.6 * index)
        end = le_ports[inputs[net]][1]
        y1, y2 = height(start), height(end)
        core.via(x, y1, "M3", "M4", net)
        core.via(x, y2, "M3", "M4", net)
        core.track(net, y1, start.right - 0.15, x)
        core.wire("M3", [(x, y1), (x, y2)], 0.3, net)
        core.track(net, y2, x, end.left + 0.15)

    # LEAD CAPACITOR
    # The plate lies over the amplifier's right edge at the height of NA, with its top plate
    # on NA through a via stack on NA's track, so NA gains only a short TopMetal1 tab. A
    # Metal5 leg takes the lower plate up to the VOUT track.
    side = lead["w"]
    na_y = height(ea_ports["NA"][1])
    na_x = snap(ea_box.right + 0.3)
    lower, upper = core.mim(side, snap(ea_box.right - 1.4 - side - 1.2), snap(na_y - (side + 1.2) / 2), *lead["nodes"][:2])
    core.via(na_x, na_y, "M4", "TM1", "na")
    core.box("TM1", upper.right - 0.5, na_y - 0.82, na_x, na_y + 0.82, "na")
    leg = lower.left + 0.8
    core.box("M5", leg - 0.5, lower.top - 0.5, leg + 0.5, vout_y + 0.31, "VOUT")
    core.via(leg, vout_y, "M4", "M5", "VOUT")

    # RUN rises from its port at the lower edge on Metal3, in the next column, which stands
    # just inside the aux's left edge, where the aux has no Metal3 but its VSS stack at the
    # edge, 0.45 um away.
    run_x = snap(ea_box.right + 0.3 + 0.6 * len(exits))
    run_end = le_ports["RUN"][1]
    core.via(run_x, height(run_end), "M3", "M4", "RUN")
    core.wire("M3", [(run_x, 0.15), (run_x, height(run_end))], 0.3, "RUN")
    core.track("RUN", height(run_end), run_x, run_end.left + 0.15)

    # PG straight down to its track
    # A pin over the aux's PG tap joins it on Metal3 and shares its cuts, because a second
    # array there would overlap them off their pitch.
    pg_pin = le_ports["PG"][1]
    if pg_pin.right <= tap.left or pg_pin.left >= tap.right:
        core.via(pg_pin.center().x, pg_y, "M3", "M4", "PG", rows=2)
    core.box("M3", pg_pin.left, pg_y - 0.4, pg_pin.right, pg_pin.top, "PG")

    # XMDO drain to VDIS
    # The drain carries up to a few mA and must stay apart from VOUT inside the core, so its
    # riser turns into a Metal3 strip under the VOUT track, as tall as the space between the
    # PG track and the block's VSS strap, and runs to its own port at the right edge.
    drain = le_ports["VOUT"][1]
    strip = (pg_y + 0.75, le_y - 0.25)
    core.box("M3", drain.left, strip[0], drain.right, drain.top, "VDIS")
    core.box("M3", drain.left, strip[0], width, strip[1], "VDIS")

    # Supplies of the large-error path on Metal5, VSS from the aux's return spine and VDD
    # from the aux's VDD sheet, both at the right edge.
    le_vdd = large_error.exits["VDD"][1].moved(le_x, le_y)
    vss_column = (aux_x + aux.cell.dbbox().right - 2.7, aux_x + aux.cell.dbbox().right - 0.3)
    vdd_column = (vss_column[0] - 3.1, vss_column[0] - 0.6)
    core.box("M5", vss_column[0], row_top - 6.0, vss_column[1], le_y + 2.6, "VSS")
    core.via(sum(vss_column) / 2, le_y + 1.3, "M4", "M5", "VSS", columns=4, rows=4)
    core.box("M5", vdd_column[0], row_top - 4.0, vdd_column[1], le_vdd.top, "VDD")
    core.via(sum(vdd_column) / 2, height(le_vdd), "M4", "M5", "VDD", columns=4, rows=3)

    # PORTS
    left = {"EN": "EN", "VREF": "INN", "VFB": "INP", "IB_EA": "IB"}
    for name, pin in left.items():
        layer, shape = ea_ports[pin]
        core.port(name, layer, shape.left, shape.bottom, shape.right, shape.top)
    core.port("VSS", "M4", 0.0, 0.0, 1.0, 2.6)
    core.port("VDD", "M4", 0.0, row_top - 2.3, 1.0, row_top)
    core.port("RUN", "M3", run_x - 0.15, 0.0, run_x + 0.15, 0.6)
    core.port("PG", "M4", width - 0.6, pg_y - 0.5, width, pg_y + 0.5)
    core.port("VOUT", "M4", width - 0.6, vout_y - 0.3, width, vout_y + 0.3)
    core.port("VDIS", "M3", width - 0.6, strip[0], width, strip[1])  # under the VOUT port
    ib = aux_ports["IB"][1]
    core.box("M4", ib.left, ib.bottom, width, ib.top, "IB_AUX")
    core.port("IB_AUX", "M4", width - 0.6, ib.bottom, width, ib.top)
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
    for name in ("kalreg_core", "kalreg_ea", "kalreg_miller", "kalreg_aux", "kalreg_large_error"):
        if os.path.exists(os.path.join(OUTPUT, f"{name}.gds")):
            os.remove(os.path.join(OUTPUT, f"{name}.gds"))
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001

    ea = draw_ea(layout, read_devices(AMPLIFIER))
    miller = draw_miller(layout, read_devices(MILLER))
    aux = draw_aux(layout, read_devices(AUXILIARY), ea.cell.dbbox().top)
    large_error = draw_large_error(layout, read_devices(LARGE_ERROR))
    core = draw_core(layout, ea, miller, aux, large_error, read_devices(CORE)["XCNA"])
    problems = []
    for block in (ea, miller, aux, large_error, core):
        problems += block.check_shorts()
    for block in (ea, miller, aux, large_error):
        write_block(block, OUTPUT)
    label(layout, core.cell, core.ports)
    layout.write(os.path.join(OUTPUT, "kalreg_core.gds"))
    for problem in problems:
        print(problem, file=sys.stderr)
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
