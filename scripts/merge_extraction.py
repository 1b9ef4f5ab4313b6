"""Extracted leaf with each unit's fingers joined into its schematic device"""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")
MOS = re.compile(r"^sg13_(?:hv|lv)_[np]mos$")


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MergeError(f"unreadable number '{text}'")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def spice(number):
    return f"{number:.6g}"


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)

    @property
    def fingers(self):
        return round(value(self.params.get("ng", "1")))

    @property
    def width(self):
        return value(self.params["w"])

    def key(self):
        """Model, gate, bulk, the channel's two ends and L"""
        drain, gate, source, bulk = (net.lower() for net in self.nets)
        return (self.model, gate, bulk, frozenset((drain, source)), round(value(self.params["l"]) * 1e9, 3))


def parse(text, origin):
    """Subcircuit header, MOS devices and every other line of one subcircuit"""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    header, devices, lines = None, [], []
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if header:
                raise MergeError(f"{origin}: more than one subcircuit")
            header = line
            continue
        if words[0][0] in "Xx" and len(words) >= 6 and MOS.match(words[5]):
            params = {}
            for word in words[6:]:
                name, equals, text_value = word.partition("=")
                if not equals:
                    raise MergeError(f"{origin}: unreadable parameter '{word}' of {words[0]}")
                params[name.lower()] = text_value
            for needed in ("w", "l"):
                if needed not in params:
                    raise MergeError(f"{origin}: {words[0]} has no {needed}")
            devices.append(Device(words[0], words[1:5], words[5], params))
            continue
        if header:
            lines.append(line)
    if not header:
        raise MergeError(f"{origin}: no .subckt")
    return header, devices, lines


def merge(extracted_text, schematic_text):
    header, fingers, other = parse(extracted_text, "extracted netlist")
    _, units, _ = parse(schematic_text, "schematic")
    cell = header.split()[1]

    # drop dummies whose four terminals share one net
    dummies = [finger for finger in fingers if len({net.lower() for net in finger.nets}) == 1]
    active = [finger for finger in fingers if finger not in dummies]

    # group the fingers and the schematic's units alike
    by_key = defaultdict(list)
    for finger in active:
        if finger.fingers != 1:
            raise MergeError(f"{cell}: {finger.name} is an extracted device of {finger.fingers} fingers")
        by_key[finger.key()].append(finger)
    wanted = defaultdict(list)
    for unit in units:
        wanted[unit.key()].append(unit)
    for key in by_key.keys() - wanted.keys():
        raise MergeError(f"{cell}: {len(by_key[key])} extracted device(s) like {by_key[key][0].name} match no "
                         "schematic device")
    for key in wanted.keys() - by_key.keys():
        raise MergeError(f"{cell}: schematic device {wanted[key][0].name} has no extracted finger")

    # join each group's fingers into its units, with the junctions shared in proportion
    names = {net.lower(): net for finger in fingers for net in finger.nets}
    merged = []
    for key, group in by_key.items():
        width = group[0].width
        if any(abs(finger.width - width) > 1e-12 for finger in group):
            raise MergeError(f"{cell}: fingers of unequal width like {group[0].name}")
        counts = [unit.width / width for unit in wanted[key]]
        if any(abs(count - round(count)) > 1e-6 for count in counts):
            raise MergeError(f"{cell}: {', '.join(unit.name for unit in wanted[key])} can't be made of "
                             f"{spice(width * 1e6)} um fingers like {group[0].name}")
        counts = [round(count) for count in counts]
        count = sum(counts)
        if len(group) != count:
            raise MergeError(f"{cell}: {len(group)} extracted fingers like {group[0].name}, "
                             f"{count} in the schematic's {', '.join(unit.name for unit in wanted[key])}")
        area, perimeter = defaultdict(float), defaultdict(float)
        for finger in group:
            drain, _, source, _ = (net.lower() for net in finger.nets)
            area[drain] += value(finger.params.get("ad", "0"))
            perimeter[drain] += value(finger.params.get("pd", "0"))
            area[source] += value(finger.params.get("as", "0"))
            perimeter[source] += value(finger.params.get("ps", "0"))
        for unit, fingers_of_unit in zip(wanted[key], counts):
            share = fingers_of_unit / count
            drain, gate, source, bulk = (names[net.lower()] for net in unit.nets)
            merged.append(
                f"{unit.name} {drain} {gate} {source} {bulk} {unit.model} w={spice(width * fingers_of_unit)} "
                f"l={group[0].params['l']} ng={fingers_of_unit} ad={spice(area[drain.lower()] * share)} "
                f"pd={spice(perimeter[drain.lower()] * share)} as={spice(area[source.lower()] * share)} "
                f"ps={spice(perimeter[source.lower()] * share)} pre_layout=0")
    lines = [f"* {cell}, extracted by Magic, fingers joined by scripts/merge_extraction.py: "
             f"{len(active)} fingers into {len(merged)} devices, {len(dummies)} shorted dummies left out",
             header, *merged, *other]
    return "\n".join(lines) + "\n", len(active), len(merged), len(dummies)


def main(arguments):
    parser = argparse.ArgumentParser(description="Join an extraction's fingers into its schematic devices.")
    parser.add_argument("extracted", help="Magic's netlist from signoff extract")
    parser.add_argument("schematic", help="the leaf's schematic netlist")
    parser.add_argument("out", help="the netlist to write")
    options = parser.parse_args(arguments)
    try:
        texts = [Path(path).read_text() for path in (options.extracted, options.schematic)]
        text, fingers, devices, dummies = merge(*texts)
    except (OSError, MergeError) as error:
        print(f"merge_extraction: error: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    print(f"merge_extraction: {options.out}: {fingers} fingers into {devices} devices, {dummies} dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
