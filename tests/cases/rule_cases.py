import klayout.db as db

# Typed again from the PDK's layer table rather than taken from the script, so that a
# wrong number there shows up as a wrong figure here.
GDS = {
    "Activ": (1, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "TopMetal2": (134, 0),
}

SPACING_RULES = ["M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


def draw(path, boxes, child=None, extra_top=None):
    """Write boxes (layer name, x1, y1, x2, y2 in um) into cell TOP.

    child is a (boxes, (dx, dy)) pair drawn in cell CHILD and placed in TOP at that offset.
    extra_top names a second, empty top cell.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for name, *corners in boxes:
        top.shapes(layout.layer(*GDS[name])).insert(db.DBox(*corners))
    if child:
        child_boxes, offset = child
        cell = layout.create_cell("CHILD")
        for name, *corners in child_boxes:
            cell.shapes(layout.layer(*GDS[name])).insert(db.DBox(*corners))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*offset))))
    if extra_top:
        layout.create_cell(extra_top).shapes(layout.layer(*GDS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


# BACKGROUND
# Every case needs Activ, a substrate tie and Metal1. This corner holds a tie, an N+ area
# 1 um from it and a narrow Metal1 strap, at least 50 um from the shapes under test.

def background(tie=True, metal=True):
    boxes = [("Activ", -80, -80, -78, -78)]
    if tie:
        boxes += [("Activ", -76, -80, -74, -78), ("pSD", -76.5, -80.5, -73.5, -77.5)]
    if metal:
        boxes.append(("Metal1", -80, -77, -74, -76.8))
    return boxes


def tie(x1, y1, x2, y2):
    # pSD exactly over the tie, because pSD spilling onto an abutting N+ strip would make that part a tie too
    return [("Activ", x1, y1, x2, y2), ("pSD", x1, y1, x2, y2)]


# LU.B CASES
# Each returns the boxes and the expected worst distance (um) and violation count.

def tie_in_line(far):
    """N+ strip starting 2 um right of the tie and ending far um from it."""
    return tie(0, 0, 2, 2) + [("Activ", 4, 0, 2 + far, 2)] + background(), (far, 0 if far <= 20 else 1)


def tie_diagonal(scale):
    """Far corner of the N+ area at (12, 16) * scale from the tie's corner, 20 * scale away."""
    x, y = 1 + 12 * scale, 1 + 16 * scale
    return tie(0, 0, 1, 1) + [("Activ", 5, 5, x, y)] + background(), (20 * scale, 0 if scale <= 1 else 1)


def tie_both_ends(length):
    """Ties at both ends of an N+ strip, so that the worst point is in the middle of the strip."""
    boxes = tie(-2, 0, 0, 1) + tie(length, 0, length + 2, 1) + [("Activ", 0, 0, length, 1)]
    return boxes + background(), (length / 2, 0 if length <= 40 else 1)


def tie_and_wells():
    """A tie in a child cell, 19.9 um from the N+ area, with an N-well tap and P+ in NWell 60 um out.

    Neither of the far areas counts: the N-well tap is not N+ outside a well, and the P+ in
    NWell is not a substrate tie.
    """
    child = (tie(0, 0, 2, 2), (-10, 0))
    boxes = [("Activ", -6, 0, 11.9, 2), ("NWell", 60, 0, 70, 10), ("Activ", 62, 2, 64, 4),
             ("Activ", 66, 2, 68, 4), ("pSD", 65.9, 1.9, 68.1, 4.1)]
    return boxes + background(), (19.9, 0), child


def no_tie():
    """N+ and P+ in NWell, but no P+ outside a well."""
    boxes = [("Activ", 0, 0, 5, 2), ("NWell", 10, 0, 20, 10), ("Activ", 12, 2, 14, 4), ("pSD", 11.9, 1.9, 14.1, 4.1)]
    return boxes + background(tie=False)


# SPACING CASES
# A wide line along x from 0 to its length, and a neighbour above it at the given space
# whose parallel run starts at x = 0.

SPACING = {  # layer: (rule, width above, run above, limit, neighbour width, line length)
    "Metal1": ("M1.e", 0.30, 1.0, 0.22, 0.16, 10.0),
    "Metal2": ("M2.e", 0.39, 1.0, 0.24, 0.20, 10.0),
    "TopMetal2": ("TM2.bR", 5.0, 50.0, 5.0, 2.0, 100.0),
}


def pair(layer, width, space, run, neighbour, length):
    return [(layer, 0, 0, length, width), (layer, 0, width + space, run, width + space + neighbour)]


def spacing_case(layer, kind):
    """Boxes and expected {rule: (smallest space or None, violations)} for one layer."""
    rule, threshold, least_run, limit, neighbour, length = SPACING[layer]
    wide = threshold + 0.2 if layer != "TopMetal2" else threshold + 1
    run = least_run + 1 if layer != "TopMetal2" else least_run + 10
    if kind == "at_limit":
        return pair(layer, wide, limit, run, neighbour, length), {rule: (limit, 0)}
    if kind == "under_limit":
        return pair(layer, wide, limit - 0.001, run, neighbour, length), {rule: (limit - 0.001, 1)}
    if kind == "both_wide":
        # one gap between two wide lines, seen from both sides, is one violation
        return pair(layer, wide, limit - 0.001, run, wide, length), {rule: (limit - 0.001, 1)}
    if kind == "narrow":
        # exactly at the width threshold, which is not wider than it
        return pair(layer, threshold, limit - 0.04, run, neighbour, length), {rule: (None, 0)}
    if kind == "short_run":
        return pair(layer, wide, limit - 0.04, least_run, neighbour, length), {rule: (None, 0)}
    raise ValueError(kind)


def very_wide_case(layer, space):
    """A line 10.5 um wide and 30 um long beside a neighbour 1 um wide over a 12 um run.

    The first tier searches only up to twice its 0.22 or 0.24 um limit, so it finds nothing here.
    """
    tier = "M1" if layer == "Metal1" else "M2"
    boxes = pair(layer, 10.5, space, 12.0, 1.0, 30.0)
    return boxes, {f"{tier}.e": (None, 0), f"{tier}.f": (space, 0 if space >= 0.6 else 1)}


def very_wide_at_threshold(layer):
    """Exactly 10 um wide at 0.3 um, so only the first tier applies."""
    tier = "M1" if layer == "Metal1" else "M2"
    boxes = pair(layer, 10.0, 0.3, 12.0, 1.0, 30.0)
    return boxes, {f"{tier}.e": (0.3, 0), f"{tier}.f": (None, 0)}
