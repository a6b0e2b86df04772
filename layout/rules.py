import sys
from pathlib import Path

import klayout.db as db
import numpy as np

ACTIV, PSD, NWELL, CONT, GATPOLY = (1, 0), (14, 0), (31, 0), (6, 0), (5, 0)

# um: the LU.b limit, the window searched first for ties, the step along an N+ outline
TIE_REACH = 20.0
SEARCH = 25.0
STEP = 0.25

# name, layers, wide above, run above, least spacing
WIDE_RULES = [
    ("M1.e", [(8, 0)], 0.3, 1.0, 0.22),
    ("M1.f", [(8, 0)], 10.0, 10.0, 0.6),
    ("Mn.e", [(10, 0), (30, 0), (50, 0), (67, 0)], 0.39, 1.0, 0.24),
    ("Mn.f", [(10, 0), (30, 0), (50, 0), (67, 0)], 10.0, 10.0, 0.6),
    ("TM2.bR", [(134, 0)], 5.0, 50.0, 5.0),
]
NAMES = {(8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4", (67, 0): "Metal5", (134, 0): "TopMetal2"}


def read(path):
    if not path.is_file():
        raise SystemExit(f"rules.py: {path} does not exist; run make layout first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"rules.py: {path} is not a readable GDS: {str(error)[:200]}")
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise SystemExit(f"rules.py: {path} needs one top cell with shapes")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return found.merged()


def samples(polygon, unit):
    """Points along the outline of a polygon, every STEP, in database units."""
    points = []
    for edge in polygon.each_edge():
        start, end = np.array([edge.p1.x, edge.p1.y]), np.array([edge.p2.x, edge.p2.y])
        count = max(1, int(np.ceil(edge.length() * unit / STEP)))
        points += [start + (end - start) * k / count for k in range(count)]
    return np.array(points)


def segments(ties):
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for polygon in ties.each() for edge in polygon.each_edge()])


def distances(points, lines):
    """Distance from each point to the nearest of the segments."""
    a, b = lines[:, None, :2], lines[:, None, 2:]
    span = b - a
    length = np.maximum((span ** 2).sum(axis=2), 1e-12)
    share = np.clip(((points[None] - a) * span).sum(axis=2) / length, 0, 1)
    nearest = a + share[..., None] * span
    return np.sqrt(((points[None] - nearest) ** 2).sum(axis=2)).min(axis=0)


def tie_distance(layout, cell):
    """The largest distance from N+ diffusion outside NWell to a contacted substrate tie: (um, place).
    N+ and the ties are disjoint, so the distance to a tie's outline is the distance to the tie."""
    unit = layout.dbu
    activ, psd, nwell, cont = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL, CONT))
    nplus = activ - psd - nwell - region(layout, cell, GATPOLY)
    ties = ((activ & psd) - nwell).interacting(cont)
    worst, place = 0.0, None
    if nplus.is_empty():
        return worst, place
    if ties.is_empty():
        return float("inf"), next(nplus.each()).bbox().center().to_dtype(unit)
    reach = int(SEARCH / unit)
    for polygon in nplus.each():
        near = ties.interacting(db.Region(polygon.bbox().enlarged(reach, reach)))
        lines = segments(near if not near.is_empty() else ties)
        points = samples(polygon, unit)
        gaps = distances(points, lines) * unit
        if gaps.max() > worst:
            worst = gaps.max()
            place = db.DPoint(*(points[gaps.argmax()] * unit))
    return worst, place


def least_spacing(layout, cell, layer, wide, run, limit):
    """The smallest spacing between a line wider than wide and other metal over a run above run, searched to 3 x limit."""
    metal = region(layout, cell, layer)
    half = int(wide / 2 / layout.dbu)
    broad = metal.sized(-half).sized(half) & metal
    if broad.is_empty():
        return None
    # unshielded: the wide part coincides with its own line, which would shield every gap
    pairs = metal.separation_check(broad, int(3 * limit / layout.dbu), min_projection=int((run + 0.001) / layout.dbu), shielded=False)
    spacing = [pair.distance() * layout.dbu for pair in pairs.each() if pair.distance() > 0]
    return min(spacing, default=float("inf"))


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: rules.py LAYOUT.gds")
    layout, cell = read(Path(sys.argv[1]))
    broken = []

    worst, place = tie_distance(layout, cell)
    where = f" at ({place.x:.2f}, {place.y:.2f})" if place else ""
    print(f"LU.b    N+ outside NWell to a substrate tie: worst {worst:.2f} um{where}, rule at most {TIE_REACH:g} um")
    if worst > TIE_REACH:
        broken.append("LU.b")

    for name, layers, wide, run, limit in WIDE_RULES:
        for layer in layers:
            spacing = least_spacing(layout, cell, layer, wide, run, limit)
            if spacing is None:
                shown = f"no line wider than {wide:g} um"
            elif spacing == float("inf"):
                shown = f"nothing within {3 * limit:g} um of a line wider than {wide:g} um"
            else:
                shown = f"least {spacing:.3f} um beside lines wider than {wide:g} um"
            print(f"{name:7} {NAMES[layer]:9} {shown}, run above {run:g} um, rule at least {limit:g} um")
            if spacing is not None and spacing < limit:
                broken.append(f"{name} on {NAMES[layer]}")

    if broken:
        raise SystemExit(f"rules.py: broken: {', '.join(broken)}")


if __name__ == "__main__":
    main()
