#!/usr/bin/env python3
"""Schematic from a device table"""

import re
import sys
from collections import defaultdict
from pathlib import Path

Z1, Z2 = 0.34, 0.38
COLUMNS = 6
PITCH_X, PITCH_Y = 360, 260
SYMBOLS = {
    "nmos": ("sg13g2_pr/sg13_hv_nmos.sym", "sg13_hv_nmos", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pmos": ("sg13g2_pr/sg13_hv_pmos.sym", "sg13_hv_pmos", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    "rppd": ("sg13g2_pr/rppd.sym", "rppd", {"P": (0, -30), "M": (0, 30)}),
    "cmim": ("sg13g2_pr/cap_cmim.sym", "cap_cmim", {"P": (0, -30), "M": (0, 30)}),
    "wire": ("capa.sym", None, {"P": (0, -30), "M": (0, 30)}),
}
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"

# placed sheets: name pattern, first x, step, y, mirror, rail y of each pin (None: label at the pin)
TAIL, CASCODE = {"S": -120, "G": 55, "D": 100}, {"S": 100, "G": 255, "D": 300}
PAIR, LOAD = {"S": 300, "G": 455, "D": 500}, {"D": 500, "G": 655, "S": 720}
# high side upside down: PMOS loads under VDD, NMOS pair and tail above VSS
HIGH_LOAD, HIGH_PAIR = {"S": -120, "G": -55, "D": 100}, {"D": 100, "G": 255, "S": 300}
HIGH_CASCODE, HIGH_TAIL = {"D": 300, "G": 455, "S": 500}, {"D": 500, "G": 655, "S": 720}
PLACEMENTS = {
    "errnull_core": {
        "groups": [
            # first stage, A side left and B side mirrored right
            (r"M9[a-z]", -300, 200, 0, "", TAIL),
            (r"M9C[a-z]", -300, 200, 200, "", CASCODE),
            (r"M1[a-z]", -1900, 200, 400, "", PAIR),
            (r"M2[a-z]", 1900, -200, 400, "h", PAIR),
            (r"M3[a-z]", -1900, 200, 600, "", LOAD),
            (r"M4[a-z]", 1900, -200, 600, "h", LOAD),
            # clamp and its currents
            (r"MC", -100, 0, 600, "v", {"S": 500, "D": 655, "G": None}),
            (r"MIG", -2140, 0, 0, "", {"S": -120, "D": 655, "G": None}),
            (r"MIB", 2140, 0, 0, "h", {"S": -120, "D": 500, "G": None}),
            # second stage and the filter on A
            (r"M10", 2680, 0, 0, "", TAIL),
            (r"M6", 2540, 0, 200, "", {"S": 100, "G": None, "D": 500}),
            (r"M5", 2860, 0, 200, "h", {"S": 100, "G": 200, "D": 500}),
            (r"RF1", 3200, 0, -20, "", {"P": None, "M": 20}),
            (r"RF2", 3200, 0, 60, "", {"P": 20, "M": 200}),
            (r"CF", 3200, 0, 260, "", {"P": 200, "M": 720}),
            (r"M8", 2580, 0, 600, "h", {"D": 500, "G": 600, "S": 720}),
            (r"M7", 2820, 0, 600, "", {"D": 500, "G": 600, "S": 720}),
        ],
        "links": [("E", 2700, 500, 600)],
        "right": {"INP", "B", "D", "A"},
    },
    "errnull_hs_core": {
        "groups": [
            # first stage, A side left and B side mirrored right
            (r"M3[a-z]", -1900, 200, 0, "", HIGH_LOAD),
            (r"M4[a-z]", 1900, -200, 0, "h", HIGH_LOAD),
            (r"M1[a-z]", -1900, 200, 200, "", HIGH_PAIR),
            (r"M2[a-z]", 1900, -200, 200, "h", HIGH_PAIR),
            (r"M9C[a-z]", -300, 200, 400, "", HIGH_CASCODE),
            (r"M9[a-z]", -300, 200, 600, "", HIGH_TAIL),
            # clamp below G, its body stub clear of the G rail
            (r"MC", -100, 0, 40, "v", {"S": 100, "D": -55, "G": None}),
            (r"MIG", -2140, 0, 600, "", {"S": 720, "D": -55, "G": None}),
            (r"MIB", 2140, 0, 600, "h", {"S": 720, "D": 100, "G": None}),
            # second stage and the filter on A
            (r"M10[a-z]", 2600, 200, 600, "", HIGH_TAIL),
            (r"M6", 2540, 0, 400, "", {"S": 500, "G": None, "D": 100}),
            (r"M5", 2860, 0, 400, "h", {"S": 500, "G": 400, "D": 100}),
            (r"M8", 2580, 0, 0, "h", {"D": 100, "G": 0, "S": -120}),
            (r"M7", 2820, 0, 0, "", {"D": 100, "G": 0, "S": -120}),
            (r"RF1", 3200, 0, 140, "", {"P": None, "M": 180}),
            (r"RF2", 3200, 0, 220, "", {"P": 180, "M": 400}),
            (r"CF", 3800, 0, 330, "v", {"P": 400, "M": None}),
        ],
        "links": [("E", 2700, 0, 100)],
        "right": {"INP", "B", "D", "A"},
    },
    "errnull_network": {
        "groups": [
            # R1 units of both sides in one row, each R2 chain under it
            (r"R1P[AB][12]", -1900, 360, -450, "", {"P": None, "M": None}),
            (r"R1N[AB][12]", -400, 360, -450, "", {"P": None, "M": None}),
            (r"R2P\d+", -1900, 360, -150, "", {"P": None, "M": None}),
            (r"R2N\d+", -1900, 360, 150, "", {"P": None, "M": None}),
        ],
        "links": [],
        "right": set(),
    },
}
MIRRORS = {"": (1, 1, "0 0"), "h": (-1, 1, "0 1"), "v": (1, -1, "2 1")}


def microns(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if not match:
        raise SystemExit(f"size {text!r} is not in microns")
    return float(match[1])


def junctions(width, fingers):
    """Source and drain areas (m2) and perimeters (m), as the kit's model computes them."""
    finger = width / fingers
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    source = finger * (2 * Z1 + (fingers - 2) / 2 * Z2)
    drain = finger * Z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * Z1 + (fingers - 2) / 2 * Z2)
    drain_perimeter = (finger + Z2) * fingers
    return source, drain, source_perimeter, drain_perimeter


def attributes(kind, name, fields):
    if kind in ("nmos", "pmos"):
        width, length, fingers = microns(fields[4]), microns(fields[5]), int(fields[6])
        if not 0.3 <= width / fingers <= 10:
            raise SystemExit(f"{name}: finger width {width / fingers:g} um is outside the kit's 0.3 to 10 um")
        source, drain, source_perimeter, drain_perimeter = junctions(width, fingers)
        model = SYMBOLS[kind][1]
        return (f"name={name} l={fields[5]} w={fields[4]} ng={fingers} m=1 model={model} spiceprefix=X\n"
                f'format="{MOS_FORMAT}"\n'
                f"as={source:.4g}p ad={drain:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u")
    if kind == "rppd":
        return f"name={name} w={fields[3]} l={fields[4]} model=rppd body={fields[2]} spiceprefix=X b=0 m=1"
    if kind == "cmim":
        return f"name={name} model=cap_cmim w={fields[2]} l={fields[3]} spiceprefix=X m=1"
    return f"name={name} value={fields[2]} m=1"


def pins(kind, fields):
    if kind in ("nmos", "pmos"):
        return dict(zip("DGSB", fields[:4]))
    if kind == "wire":
        return {"P": fields[0], "M": fields[1]}
    return {"P": fields[0], "M": fields[1]}


def read(table):
    title, ports, devices = None, [], []
    for number, raw in enumerate(table.read_text().split("\n"), 1):
        text, _, reason = raw.partition(";")
        words = text.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "title:":
            title = " ".join(words[1:])
        elif words[0] == "ports:":
            ports = [word.split(":") for word in words[1:]]
        elif words[0] in SYMBOLS:
            devices.append((words[0], words[1], words[2:], reason.strip()))
        else:
            raise SystemExit(f"{table}:{number}: unknown line {raw!r}")
    if not title or not ports or not devices:
        raise SystemExit(f"{table}: needs title:, ports: and devices")
    return title, ports, devices


def header(title, ports, table, x, y):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{title}}} {x + 300} {y - 240} 0 0 0.6 0.6 {{}}")
    lines.append(f"T {{Typed out by scripts/xschem_sheet.py from {table.name}}} {x + 300} {y - 200} 0 0 0.3 0.3 {{}}")
    for index, (port, direction) in enumerate(ports):
        symbol = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}[direction]
        lines.append(f"C {{{symbol}}} {x} {y + index * 30} 0 0 {{name=p{index + 1} lab={port}}}")
    return lines


def grid_sheet(table, title, ports, devices):
    lines = header(title, ports, table, -300, 0)
    label = 0
    for index, (kind, name, fields, reason) in enumerate(devices):
        x, y = (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y
        symbol, _, places = SYMBOLS[kind]
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(kind, name, fields)}}}")
        for pin, net in pins(kind, fields).items():
            label += 1
            dx, dy = places[pin]
            flip = 1 if dx >= 0 and pin != "G" else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
        if reason:
            lines.append(f"T {{{reason}}} {x - 60} {y + 60} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def placed_sheet(table, title, ports, devices, plan):
    lines = header(title, ports, table, -2200, -800)
    wires, labels, names, rails = [], [], [], defaultdict(set)
    groups = defaultdict(list)
    spare = []

    # place each unit and run its pins to the rails
    for kind, name, fields, reason in devices:
        rule = next((rule for rule in plan["groups"] if re.fullmatch(rule[0], name)), None)
        if rule is None:
            spare.append((kind, name, fields, reason))
            continue
        pattern, first, step, y, mirror, pin_rails = rule
        x = first + step * len(groups[pattern])
        groups[pattern].append((name, reason))
        sx, sy, orientation = MIRRORS[mirror]
        lines.append(f"C {{{SYMBOLS[kind][0]}}} {x} {y} {orientation} {{{attributes(kind, name, fields)}}}")
        places = {pin: (x + sx * dx, y + sy * dy) for pin, (dx, dy) in SYMBOLS[kind][2].items()}
        nets = pins(kind, fields)
        for pin in pin_rails:
            px, py = places[pin]
            if pin_rails[pin] is None:
                labels.append((px, py, nets[pin], 1 if px > x else 0))
                continue
            if py != pin_rails[pin]:
                wires.append((px, py, px, pin_rails[pin]))
            rails[(nets[pin], pin_rails[pin])].add(px)
        if "B" not in nets:
            continue
        bx, by = places["B"]
        if nets["B"] == nets["S"]:
            wires.append((bx, by, *places["S"]))
        else:
            side = 1 if bx > x else -1
            wires += [(bx, by, bx + 10 * side, by), (bx + 10 * side, by, bx + 10 * side, by - 50),
                      (bx + 10 * side, by - 50, bx + 50 * side, by - 50)]
            labels.append((bx + 50 * side, by - 50, nets["B"], 1 if side > 0 else 0))
    for net, x, top, bottom in plan["links"]:
        wires.append((x, top, x, bottom))
        rails[(net, top)].add(x)
        rails[(net, bottom)].add(x)

    # refuse two nets on one line
    for (net, y), xs in rails.items():
        for (other, other_y), other_xs in rails.items():
            if other_y == y and other != net and min(xs) <= max(other_xs) and min(other_xs) <= max(xs):
                raise SystemExit(f"{table}: rails {net} and {other} overlap at y={y}")

    # join the rails, label those that leave and name the others once
    pieces = defaultdict(int)
    for net in [net for net, _ in rails] + [label[2] for label in labels]:
        pieces[net] += 1
    for net, *_ in plan["links"]:
        pieces[net] -= 1
    port_names = {port for port, _ in ports}
    for (net, y), xs in sorted(rails.items(), key=lambda item: (item[0][1], min(item[1]))):
        xs = sorted(xs)
        if net in port_names or pieces[net] > 1:
            end = xs[-1] + 60 if net in plan["right"] else xs[0] - 60
            labels.append((end, y, net, 1 if net in plan["right"] else 0))
            xs = sorted(xs + [end])
        elif net not in [name[2] for name in names]:
            names.append(((xs[0] + xs[1]) // 2 if len(xs) > 1 else xs[0], y, net))
        wires += [(left, y, right, y) for left, right in zip(xs, xs[1:])]

    # units no group claims, labelled on every pin
    for index, (kind, name, fields, reason) in enumerate(spare):
        x, y = -1900 + index * 200, 1000
        lines.append(f"C {{{SYMBOLS[kind][0]}}} {x} {y} 0 0 {{{attributes(kind, name, fields)}}}")
        for pin, net in pins(kind, fields).items():
            dx, dy = SYMBOLS[kind][2][pin]
            labels.append((x + dx, y + dy, net, 1 if dx >= 0 and pin != "G" else 0))
        if reason:
            lines.append(f"T {{{reason}}} {x - 60} {y + 60} 0 0 0.2 0.2 {{}}")

    # reasons of each group
    for index, units in enumerate(groups.values()):
        reasons = [reason for _, reason in units if reason]
        reasons = [reason for reason in dict.fromkeys(reasons)
                   if not any(other != reason and other.startswith(reason) for other in reasons)]
        span = units[0][0] if len(units) == 1 else f"{units[0][0]} to {units[-1][0]}"
        lines.append(f"T {{{span}: {'; '.join(reasons)}}} -1800 {-800 + index * 30} 0 0 0.25 0.25 {{}}")

    lines += [f"N {x1} {y1} {x2} {y2} {{}}" for x1, y1, x2, y2 in wires]
    lines += [f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index + 1} lab={net}}}"
              for index, (x, y, net, flip) in enumerate(labels)]
    lines += [f"C {{lab_wire.sym}} {x} {y} 0 0 {{name=n{index + 1} lab={net}}}" for index, (x, y, net) in enumerate(names)]
    return "\n".join(lines) + "\n"


def sheet(table):
    title, ports, devices = read(table)
    plan = PLACEMENTS.get(table.stem)
    if plan:
        return placed_sheet(table, title, ports, devices, plan)
    return grid_sheet(table, title, ports, devices)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: xschem_sheet.py TABLE SCHEMATIC")
    table, output = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"typing {table} into {output}")
    output.write_text(sheet(table))


if __name__ == "__main__":
    main()
