import argparse
import math
import sys

import klayout.db as db

LAYERS = {  # GDS layer and datatype, as in the PDK's KLayout layer table
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0  # LU.b, um

WIDE_SPACING = [  # rule, layer, width above, parallel run above, smallest space (um)
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *[(f"M{n}.{tier}", f"Metal{n}", width, run, space) for n in range(2, 6)
      for tier, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

REQUIRED = ("Activ", "Metal1")

# The tie distance is measured on a grid ten times finer than the layout's, so the
# polygon standing in for the circle and the grid snap together stay below 1 nm.
FINE = 10


class CheckError(Exception):
    pass


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}")

    if name:
        top = layout.cell(name)
        if top is None:
            raise CheckError(f"{path} has no cell {name}")
        return layout, top

    tops = layout.top_cells()
    if len(tops) != 1:
        names = sorted(cell.name for cell in tops)
        names = ", ".join(names[:6]) + (", ..." if len(names) > 6 else "") or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), choose one with --cell")
    return layout, tops[0]


def shapes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    # Vertices lie outside the circle so that the polygon covers it, one grid step to spare.
    count = min(4096, max(64, math.ceil(math.pi * math.sqrt(radius / 2))))
    reach = radius / math.cos(math.pi / count) + 1
    return db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / count)),
                                round(reach * math.sin(2 * math.pi * k / count))) for k in range(count)])


def tie_reach(layout, top):
    layer = {name: shapes(layout, top, name) for name in ("Activ", "nSD.block", "pSD", "NWell", "PWell.block", "DigiSub")}

    # DERIVED LAYERS
    digisub_edge = layer["DigiSub"] - layer["DigiSub"].sized(-1)
    pwell = db.Region(top.bbox()) - layer["NWell"] - layer["PWell.block"] - digisub_edge
    n_active = (layer["Activ"] - layer["pSD"] - layer["nSD.block"]) & pwell
    ties = layer["Activ"] & layer["pSD"] & pwell
    if ties.is_empty():
        raise CheckError("no substrate tie (Activ inside pSD, outside NWell) in the layout")

    label = "N+ outside NWell to a substrate tie"
    if n_active.is_empty():
        return f"LU.b   {label}: no N+ area, violations 0, pass", True

    fine = db.ICplxTrans(FINE)
    n_active, ties = n_active.transformed(fine), ties.transformed(fine)
    unit = layout.dbu / FINE

    def beyond(area, distance):
        # Plain sizing by the reach over root 2 stays inside the circle's reach, also at cut
        # corners, and clears most of the area cheaply. Only the ties near what is left take
        # the costly sum with the circle.
        area = area - ties.sized(math.floor(distance / math.sqrt(2)))
        if area.is_empty():
            return area
        near = ties.interacting(area.sized(distance + 1))
        return area - near.minkowski_sum(circle(distance))

    # VIOLATIONS AT THE LIMIT
    outside = beyond(n_active, round(TIE_REACH / unit))
    violations = n_active.overlapping(outside).count()

    # WORST DISTANCE
    # Bisect on the reach. Whatever is left beyond a reach is all that can be left beyond a longer one.
    both = (n_active + ties).bbox()
    low, high = 0, math.ceil(math.hypot(both.width(), both.height()))
    remaining = n_active
    while high - low > 1:
        middle = (low + high) // 2
        left = beyond(remaining, middle)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left

    status = "pass" if violations == 0 else "FAIL"
    return (f"LU.b   {label}: worst {high * unit:.3f} um, limit {TIE_REACH:.3f} um, "
            f"violations {violations}, {status}"), violations == 0


def wide_spacing(layout, top, rule, name, width, run, space):
    metal = shapes(layout, top, name)
    label = f"{rule:6} {name} beside width > {width:g} um, run > {run:g} um"
    if metal.is_empty():
        return f"{label}: no shapes on {name}, not judged", True

    def units(value):
        return round(value / layout.dbu)

    # Opening by half the width keeps only what is strictly wider than the width.
    wide = metal.sized(-units(width / 2)).sized(units(width / 2))
    if wide.is_empty():
        return f"{label}: no line wider than {width:g} um, violations 0, pass", True

    # SPACE CHECK
    # Search twice the limit so that a passing space is still reported with its value.
    # Shielding stays off: with it, two wide lines facing each other are never measured,
    # because each wide edge lies on its own metal edge.
    search = 2 * space
    pairs = metal.separation_check(wide, units(search), False, db.Metrics.Euclidian, None, units(run) + 1, None,
                                   shielded=False)
    errors = pairs.with_distance(0, units(space), False)
    violations = errors.polygons().merged().count()

    status = "pass" if violations == 0 else "FAIL"
    if pairs.is_empty():
        figure = f"no space under {search:.3f} um"
    else:
        figure = f"smallest {min(pair.distance() for pair in pairs.each()) * layout.dbu:.3f} um"
    return f"{label}: {figure}, limit {space:.3f} um, violations {violations}, {status}", violations == 0


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spacing rules of the PDK on the flattened top cell of a GDS.",
        epilog="Exit status: 0 when every rule passes, 1 on any violation, 2 when the check cannot run "
               "(unreadable file, missing cell, no Activ, no Metal1 or no substrate tie). "
               "A metal above Metal1 without shapes is printed as not judged and does not fail.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, needed when the file holds more than one")
    options = parser.parse_args(arguments)

    try:
        layout, top = load(options.gds, options.cell)
        for name in REQUIRED:
            if layout.find_layer(*LAYERS[name]) is None or shapes(layout, top, name).is_empty():
                raise CheckError(f"{name} ({'/'.join(map(str, LAYERS[name]))}) has no shapes in {top.name}")
        results = [tie_reach(layout, top)]
        results += [wide_spacing(layout, top, *rule) for rule in WIDE_SPACING]
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for line, _ in results:
        print(line)
    return 0 if all(passed for _, passed in results) else 1


if __name__ == "__main__":
    sys.exit(main())
