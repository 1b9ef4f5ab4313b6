"""Kit rules LU.b and wide-metal spacing"""

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256
BISECTION_UM = 0.01
LISTED = 20

# rule, layer, width above, run above, least space (um)
SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
SPACING += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
SPACING += [(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)]
SPACING += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]


class LayoutError(Exception):
    pass


def load(path):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {error}") from None

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        raise LayoutError(f"{path}: {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), expected 1")
    if tops[0].bbox().empty():
        raise LayoutError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def place(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


def circle(radius):
    # Vertices on the radius, so the reach is never more than the radius.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def reached(nplus, ties, radius):
    return (nplus - ties.minkowski_sum(circle(radius))).is_empty()


def latchup(layout, top):
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = round(TIE_REACH_UM / dbu)
    print(f"LU.b: {nplus.count()} N+ area(s) outside NWell, {ties.count()} substrate tie(s)")
    if nplus.is_empty():
        print("LU.b: no N+ area outside NWell: pass")
        return 0

    # farthest N+ point from a tie, by bisection on the reach
    if ties.is_empty():
        worst = "no tie"
    else:
        span = nplus.bbox() + ties.bbox()
        low, high = 0, round(math.hypot(span.width(), span.height())) + 1
        while high - low > BISECTION_UM / dbu:
            middle = (low + high) // 2
            low, high = (low, middle) if reached(nplus, ties, middle) else (middle, high)
        worst = f"{high * dbu:.2f} um from a tie"

    far = nplus - ties.minkowski_sum(circle(reach)) if not ties.is_empty() else nplus
    verdict = "pass" if far.is_empty() else f"{far.count()} violation(s)"
    print(f"LU.b: farthest N+ point {worst} (limit {TIE_REACH_UM:g} um): {verdict}")
    for polygon in list(far.each())[:LISTED]:
        print(f"  LU.b violation: N+ beyond {TIE_REACH_UM:g} um of a tie, box at {place(polygon.bbox(), dbu)}")
    return far.count()


def spacing(layout, top, rule, layer, width_um, run_um, space_um):
    dbu = layout.dbu
    metal = region(layout, top, METALS[layer])
    half = round(width_um / dbu) // 2
    wide = metal.sized(-half).sized(half) & metal
    label = f"{rule}: {layer} wider than {width_um:g} um, run above {run_um:g} um"
    print(f"{label}: {metal.count()} shape(s), {wide.count()} wide part(s)")
    if wide.is_empty():
        print(f"{rule}: no wide part: pass")
        return 0

    # neighbours within twice the space, closest first
    space = round(space_um / dbu)
    pairs = metal.separation_check(wide, 2 * space, False, db.Metrics.Projection, None,
                                   round(run_um / dbu) + 1, None)
    distances = sorted((pair.distance(), pair) for pair in pairs.each())
    violations = [pair for distance, pair in distances if distance < space]
    worst = f"closest space {distances[0][0] * dbu:.3f} um" if distances else f"no neighbour within {2 * space_um:g} um"
    verdict = "pass" if not violations else f"{len(violations)} violation(s)"
    print(f"{rule}: {worst} (limit {space_um:g} um): {verdict}")
    for pair in violations[:LISTED]:
        print(f"  {rule} violation: space {pair.distance() * dbu:.3f} um at {place(pair.bbox(), dbu)}")
    return len(violations)


def main(arguments):
    if len(arguments) != 1:
        print("usage: kit_rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        layout, top = load(arguments[0])
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    # measure each rule
    print(f"kit_rules: {arguments[0]}, top cell {top.name}, flattened")
    violations = latchup(layout, top)
    for rule in SPACING:
        violations += spacing(layout, top, *rule)

    print(f"kit_rules: {violations} violation(s)")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
