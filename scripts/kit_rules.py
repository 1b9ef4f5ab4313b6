"""Kit rules LU.b and wide-metal spacing, cuts wholly inside their conductors, and matched pairs under MIM and
TopMetal"""

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# conductors in stacking order, with the cut between each and the next
CONDUCTORS = [("GatPoly", (5, 0)), ("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)),
              ("Metal4", (50, 0)), ("Metal5", (67, 0)), ("TopMetal1", (126, 0)), ("TopMetal2", (134, 0))]
CUTS = [("Cont", (6, 0)), ("Via1", (19, 0)), ("Via2", (29, 0)), ("Via3", (49, 0)), ("Via4", (66, 0)),
        ("TopVia1", (125, 0)), ("TopVia2", (133, 0))]
GATPOLY = (5, 0)
CONT = (6, 0)
# the kit's enclosure rule of a cut in a conductor, where it has one
ENCLOSURE = {("Via1", "Metal1"): "V1.c", ("Via2", "Metal2"): "V2.c", ("Via3", "Metal3"): "V3.c",
             ("Via4", "Metal4"): "V4.c", ("TopVia1", "Metal5"): "TV1.c", ("TopVia1", "TopMetal1"): "TV1.d",
             ("TopVia2", "TopMetal1"): "TV2.c", ("TopVia2", "TopMetal2"): "TV2.d"}
COVERS = {"MIM": (36, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
PAIR_TOLERANCE = 0.005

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


def enclosure(layout, top):
    """Each cut wholly inside the conductors above and below it; the kit's enclosure checks measure only
    the edges of a cut that lie inside its conductor"""
    dbu = layout.dbu
    conductors = {name: region(layout, top, layer) for name, layer in CONDUCTORS}
    conductors["Activ or GatPoly"] = region(layout, top, ACTIV) + conductors["GatPoly"]
    names = ["Activ or GatPoly"] + [name for name, _ in CONDUCTORS[1:]]
    violations = 0
    for (cut_name, cut_layer), lower, upper in zip(CUTS, names, names[1:]):
        index = layout.find_layer(*cut_layer)
        cuts = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        for conductor in (lower, upper):
            rule = ENCLOSURE.get((cut_name, conductor), f"{cut_name} in {conductor}")
            outside = cuts.not_inside(conductors[conductor])
            parts = sorted(((area(db.Region(polygon) - conductors[conductor], dbu), polygon)
                            for polygon in outside.each()), key=lambda part: -part[0])
            worst = f", largest part outside {parts[0][0]:.4f} um2" if parts else ""
            verdict = "pass" if not parts else f"{len(parts)} violation(s)"
            print(f"{rule}: {cuts.count()} {cut_name} cut(s), {len(parts)} not wholly inside {conductor}{worst}: "
                  f"{verdict}")
            for uncovered, polygon in parts[:LISTED]:
                print(f"  {rule} violation: {cut_name} {uncovered:.4f} um2 outside {conductor}, "
                      f"box at {place(polygon.bbox(), dbu)}")
            violations += len(parts)
    return violations


class Nets:
    """Nets of the flattened layout, named by the port labels on each metal's pin layer"""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        level = {}
        for name, (number, datatype) in CONDUCTORS:
            level[name] = self.l2n.make_layer(layout.layer(number, datatype), name)
            if name != "GatPoly":
                labels = self.l2n.make_text_layer(layout.layer(number, 2), name + "_label")
                self.l2n.connect(level[name], labels)
        activ = self.l2n.make_layer(layout.layer(*ACTIV), "Activ")
        poly = level["GatPoly"]
        self.gate = activ & poly
        self.diffusion = activ - poly
        self.l2n.register(self.diffusion, "diffusion")
        names = [name for name, _ in CONDUCTORS]
        for (lower, upper), (_, cut) in zip(zip(names, names[1:]), CUTS):
            via = self.l2n.make_layer(layout.layer(*cut), f"cut{cut[0]}")
            self.l2n.connect(level[lower], via)
            self.l2n.connect(via, level[upper])
            if cut == CONT:
                self.l2n.connect(self.diffusion, via)
        for region in level.values():
            self.l2n.connect(region)
        self.l2n.connect(self.diffusion)
        self.poly = poly
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().top_circuit()

    def net(self, name):
        net = self.circuit.net_by_name(name) if self.circuit else None
        if net is None:
            raise LayoutError(f"no net labelled {name}")
        return net

    def shapes(self, net, region):
        return self.l2n.shapes_of_net(net, region, True)

    def gates_of(self, name):
        return self.gate & self.shapes(self.net(name), self.poly)

    def gates_beside(self, name):
        return self.gate.interacting(self.shapes(self.net(name), self.diffusion))

    def mirror(self, name):
        """Pairs of gates on one net, split by whether they touch the named net's diffusion"""
        beside = self.gates_beside(name)
        pairs = []
        for net in self.circuit.each_net():
            gates = self.gate & self.shapes(net, self.poly)
            near, far = gates & beside, gates - beside
            if not near.is_empty() and not far.is_empty():
                pairs.append((f"gate net {net.expanded_name()}, not beside {name}", far,
                              f"gate net {net.expanded_name()}, beside {name}", near))
        if not pairs:
            raise LayoutError(f"no gate net drives both {name} and another drain")
        return pairs

    def pairs(self, spec):
        kind, _, names = spec.partition(":")
        sides = names.split(",")
        if kind == "mirror" and len(sides) == 1 and sides[0]:
            return self.mirror(sides[0])
        if kind in ("gates", "drains") and len(sides) == 2 and all(sides):
            pick = self.gates_of if kind == "gates" else self.gates_beside
            return [(f"{kind[:-1]} {sides[0]}", pick(sides[0]), f"{kind[:-1]} {sides[1]}", pick(sides[1]))]
        raise LayoutError(f"pair '{spec}' is not gates:A,B, drains:A,B or mirror:NET")


def area(region, dbu):
    return region.area() * dbu * dbu


def matched_pairs(layout, top, specs):
    dbu = layout.dbu
    covers = {name: region(layout, top, layer) for name, layer in COVERS.items()}
    nets = Nets(layout, top)
    violations = 0
    for spec in specs:
        for first_name, first, second_name, second in nets.pairs(spec):
            gate_first, gate_second = area(first, dbu), area(second, dbu)
            print(f"pair {spec}: {first_name} {gate_first:.2f} um2 of gate, {second_name} {gate_second:.2f} um2")
            if gate_first == 0 or gate_second == 0:
                raise LayoutError(f"pair {spec}: a side has no gate")
            allowed = PAIR_TOLERANCE * min(gate_first, gate_second)
            for cover, shapes in covers.items():
                under_first, under_second = area(first & shapes, dbu), area(second & shapes, dbu)
                unequal = abs(under_first - under_second) > allowed
                verdict = f"violation, limit {allowed:.2f} um2 apart" if unequal else "pass"
                print(f"pair {spec} under {cover}: {under_first:.2f} against {under_second:.2f} um2: {verdict}")
                violations += unequal
    return violations


def main(arguments):
    specs = []
    while len(arguments) > 2 and arguments[0] == "--pair":
        specs.append(arguments[1])
        arguments = arguments[2:]
    if len(arguments) != 1 or arguments[0].startswith("--"):
        print("usage: kit_rules.py [--pair gates:A,B|drains:A,B|mirror:NET ...] LAYOUT.gds", file=sys.stderr)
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
    violations += enclosure(layout, top)

    # compare matched pairs under MIM and TopMetal
    try:
        violations += matched_pairs(layout, top, specs)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    print(f"kit_rules: {violations} violation(s)")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
