#!/usr/bin/env python3
"""Schematic from a device table"""

import re
import sys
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


def sheet(table):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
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

    lines.append(f"T {{{title}}} 0 -240 0 0 0.6 0.6 {{}}")
    lines.append(f"T {{Typed out by scripts/xschem_sheet.py from {table.name}}} 0 -200 0 0 0.3 0.3 {{}}")
    for index, (port, direction) in enumerate(ports):
        symbol = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}[direction]
        lines.append(f"C {{{symbol}}} -300 {index * 30} 0 0 {{name=p{index + 1} lab={port}}}")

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


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: xschem_sheet.py TABLE SCHEMATIC")
    table, output = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"typing {table} into {output}")
    output.write_text(sheet(table))


if __name__ == "__main__":
    main()
