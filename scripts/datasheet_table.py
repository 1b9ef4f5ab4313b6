"""Datasheet electrical table"""

import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ("ss_cold", "tt", "ff_hot")

# row: parameter, conditions, source
ROWS = {
    "channel_typical": ("Channel error", "Vsense -100 to +100 mV, share of the 2 V span", "every leaf extracted"),
    "channel_corners": ("Channel error, every corner", "as above", "every leaf extracted"),
    "offset_sigma": ("Input offset, sigma", "30 fixed seeds", "every leaf extracted"),
    "systematic_offset": ("Input offset, no mismatch", "magnitude", "every leaf extracted"),
    "dc_gain": ("Open-loop DC gain", "OUT at 1.2 V, ADC load", "every leaf extracted"),
    "unity_gain_bandwidth": ("Unity-gain bandwidth", "20 pF and 100 kOhm", "every leaf extracted"),
    "phase_margin": ("Phase margin", "unity gain, 20 pF and 100 kOhm", "every leaf extracted"),
    "offset_mode_phase_margin": ("Phase margin, offset mode", "OUT at 0.109 V, tester on the pads", "every leaf extracted"),
    "cmrr_median": ("Share of seeds with CMRR of 85 dB or more", "100 Hz, inputs 0 to 0.3 V, 15 seeds",
                    "every leaf extracted"),
    "cmrr_median_stretch": ("Share of seeds with CMRR of 100 dB or more", "as above", "every leaf extracted"),
    "pad_agreement": ("Offset-mode pad error", "against the amplifier's own offset, 5 seeds", "every leaf extracted"),
    "offset_mode_cmrr_screen": ("Offset-mode reading shift", "SENSE_P 0.109 V to 0.3 V, 5 seeds",
                                "every leaf extracted"),
    "cmrr_mode_readout": ("CMRR-mode ATEST against VREF", "both sense pins at 0 V, 5 seeds",
                          "every leaf extracted"),
    "bias_mode_current": ("Bias-mode monitor current", "ATEST held at 1.0 V, 5 seeds", "every leaf extracted"),
    "quiescent_current": ("Quiescent current", "I(VDD) + I(VDDD), Vsense = 0", "every leaf extracted"),
    "noise_1khz": ("Input noise density", "1 kHz, at the sense pins, from .noise", "every leaf extracted"),
    "offset_drift_stretch": ("Share of seeds with drift of 5 uV/C or less", "-40 C to 125 C, box method, "
                             "15 seeds", "every leaf extracted"),
    "model_settling": ("Model against transistors", "1% settling of a gain-of-10 step", "model and transistors"),
    "logic_bench": ("Decoder bench failures", "Icarus and ngspice with the model", "RTL and model"),
    "logic_reset": ("Unknown outputs after reset", "Icarus", "RTL"),
    "logic_setup_slack": ("Decoder setup slack", "slow and fast corners, 5% derate", "routed gates"),
    "logic_hold_slack": ("Decoder hold slack", "slow and fast corners, 5% derate", "routed gates"),
    "logic_route": ("Decoder routing violations", "after detailed routing", "routed gates"),
    "core_offset_sigma": ("Input offset sigma, drawn core alone", "30 fixed seeds", "extracted core"),
    "network_gain_error": ("Network gain error, magnitude", "network alone, 30 fixed seeds", "extracted network"),
    "output_phase_margin": ("Phase margin, drawn output stage", "unity gain, 20 pF and 100 kOhm",
                            "extracted output stage"),
    "bias_dc_gain": ("Open-loop DC gain, drawn bias block", "OUT at 1.2 V, ADC load", "extracted bias block"),
    "mux_pad_agreement": ("Offset-mode pad error, drawn mux", "operating point, 5 seeds", "extracted mux"),
    "lvlshift_levels": ("Level-shifter distance from the rails", "both states, VDD 3.0 V and 3.6 V",
                        "extracted level shifter"),
    "pulldown_open_pin": ("Open tester pin", "supply ramp, pads to VSS and VDD", "extracted pull-down"),
}


# high-side rows: parameter, conditions
HIGH_SOURCE = "every leaf extracted"
HIGH_ROWS = {
    "channel_typical": ("Channel error", "Vsense -100 to +100 mV, rail at VDD - 0.3 V and at VDD, share of the 2 V "
                        "span"),
    "channel_corners": ("Channel error, every corner", "as above"),
    "offset_sigma": ("Input offset, sigma", "inputs at VDD - 0.3 V, 30 fixed seeds"),
    "systematic_offset": ("Input offset, no mismatch", "inputs at VDD - 0.3 V, magnitude"),
    "dc_gain": ("Open-loop DC gain", "inputs at VDD - 0.3 V, OUT at 1.2 V, ADC load"),
    "unity_gain_bandwidth": ("Unity-gain bandwidth", "20 pF and 100 kOhm"),
    "phase_margin": ("Phase margin", "unity gain, 20 pF and 100 kOhm"),
    "offset_mode_phase_margin": ("Phase margin, offset mode", "SENSE_P forced at VDD - (VDD + 0.3)/11, tester on "
                                 "the pads"),
    "cmrr_median": ("Share of seeds with CMRR of 85 dB or more", "100 Hz, inputs VDD - 0.5 to VDD - 0.15 V, "
                    "15 seeds"),
    "cmrr_median_stretch": ("Share of seeds with CMRR of 100 dB or more", "as above"),
    "pad_agreement": ("Offset-mode pad error", "SENSE_P at VDD - (VDD + 0.3)/11, against the amplifier's own "
                      "offset, 5 seeds"),
    "offset_mode_cmrr_screen": ("Offset-mode reading shift", "SENSE_P VDD - 0.5 V to VDD - 0.15 V, 5 seeds"),
    "cmrr_mode_readout": ("CMRR-mode ATEST against VREF", "both sense pins at VDD - 0.3 V and at VDD, the larger, "
                          "5 seeds"),
    "bias_mode_current": ("Bias-mode monitor current", "ATEST held at 1.0 V, 5 seeds"),
    "quiescent_current": ("Quiescent current", "I(VDD) + I(VDDD), Vsense = 0, rail at VDD - 0.15 V"),
    "noise_1khz": ("Input noise density", "1 kHz, at the sense pins, rail at VDD - 0.15 V, from .noise"),
    "offset_drift_stretch": ("Share of seeds with drift of 5 uV/C or less", "inputs at VDD - 0.3 V, -40 C to "
                             "125 C, box method, 15 seeds"),
    "model_settling": ("Model against transistors", "1% settling of a gain-of-10 step, rail at VDD - 0.15 V"),
}
HIGH_BLOCK_ROWS = {
    "hs_core_offset_sigma": ("Input offset sigma, drawn core alone", "inputs at VDD - 0.3 V, 30 fixed seeds",
                             "extracted core"),
    "hs_output_phase_margin": ("Phase margin, drawn output stage", "unity gain, 20 pF and 100 kOhm",
                               "extracted output stage"),
    "hs_bias_dc_gain": ("Open-loop DC gain, drawn bias block", "inputs at VDD - 0.3 V, OUT at 1.2 V, ADC load",
                        "extracted bias block"),
    "hs_mux_pad_agreement": ("Offset-mode pad error, drawn mux", "operating point, SENSE_P at VDD - (VDD + 0.3)/11, "
                             "5 seeds", "extracted mux"),
}
SIDES = {"low": ROWS, "high": {**{row: (parameter, conditions, HIGH_SOURCE)
                                  for row, (parameter, conditions) in HIGH_ROWS.items()}, **HIGH_BLOCK_ROWS}}


class TableError(Exception):
    pass


def read_values(path):
    try:
        handle = open(path, newline="", encoding="utf-8")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected header {header}")
        values = {}
        for number, record in enumerate(reader, start=2):
            if len(record) != 5:
                raise TableError(f"{path}:{number}: expected 5 fields, got {len(record)}")
            row, where, value, unit, netlist = record
            corner = re.split(r"[ ,]", where.strip())[0]
            if corner not in CORNERS:
                raise TableError(f"{path}:{number}: unknown corner in '{where}'")
            try:
                number_value = float(value)
            except ValueError as error:
                raise TableError(f"{path}:{number}: value '{value}' is not a number") from error
            values.setdefault(row, {"unit": unit, "where": {}, "netlist": netlist})
            values[row]["where"].setdefault(corner, []).append((number_value, where.strip()))
    if not values:
        raise TableError(f"{path}: no rows")
    return values


def read_limits(*paths):
    """Limits and the stretch mark of each row of signoff configurations and the files that they include."""
    limits = {}
    pending = list(paths)
    while pending:
        name = pending.pop(0)
        try:
            with open(ROOT / name, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {name}: {error}") from error
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        for spec in data.get("spec", []):
            if "name" not in spec:
                raise TableError(f"{name}: a [[spec]] without a name")
            limits[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"),
                                    "stretch": bool(spec.get("stretch", False))}
    if not limits:
        raise TableError(f"{', '.join(paths)}: no [[spec]] rows")
    return limits


def missed(entry, limit):
    """The limit that a row's values break, written out, or None."""
    numbers = [value for items in entry["where"].values() for value, _ in items]
    unit = f" {entry['unit']}" if entry["unit"] else ""
    if limit["max"] is not None and max(numbers) > limit["max"]:
        return f"at most {limit['max']:g}{unit}"
    if limit["min"] is not None and min(numbers) < limit["min"]:
        return f"at least {limit['min']:g}{unit}"
    return None


def spread(entry):
    numbers = [value for items in entry["where"].values() for value, _ in items]
    typical = [value for value, _ in entry["where"].get("tt", [])]
    return min(numbers), (statistics.median(typical) if typical else None), max(numbers)


def format_number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    return f"{value:.3g}"


def table(values, rows=ROWS, limits=None):
    unknown = sorted(set(values) - set(rows))
    if unknown:
        raise TableError(f"rows without a datasheet entry: {', '.join(unknown)}")
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 26 9 9 9 8 17",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Corners and source",
    ]
    for row in rows:
        if row not in values:
            continue
        parameter, conditions, source = rows[row]
        entry = values[row]
        name = f"{parameter} ({row})"

        # a row outside its limit says so in the table itself
        if limits is not None:
            if row not in limits:
                raise TableError(f"row {row} is not in the limits")
            broken = missed(entry, limits[row])
            if broken:
                kind = "stretch limit" if limits[row]["stretch"] else "limit"
                name += f", misses the {kind} of {broken}"
        low, typical, high = spread(entry)
        corners = ", ".join(corner for corner in CORNERS if corner in entry["where"])
        if low == high:
            low = high = None
            typical = spread(entry)[0]
        lines += [
            f"   * - {name}",
            f"     - {conditions}",
            f"     - {format_number(low)}",
            f"     - {format_number(typical)}",
            f"     - {format_number(high)}",
            f"     - {entry['unit']}",
            f"     - {corners}; {source}; {entry['run']}",
        ]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_table.py", description="Type out the electrical table.")
    parser.add_argument("--side", choices=list(SIDES), default="low", help="low-side or high-side channel's rows")
    parser.add_argument("--limits", metavar="CONFIG.toml", action="append",
                        help="signoff configuration whose limits mark a row that is not met; may be repeated")
    parser.add_argument("out", metavar="OUT.rst")
    parser.add_argument("pairs", nargs="+", metavar="VALUES.csv RUN")
    options = parser.parse_args(argv[1:])
    if len(options.pairs) % 2:
        print("usage: datasheet_table.py [--side low|high] [--limits CONFIG.toml ...] OUT.rst VALUES.csv RUN "
              "[VALUES.csv RUN ...]", file=sys.stderr)
        return 2
    out = options.out
    merged = {}
    try:
        limits = read_limits(*options.limits) if options.limits else None
        for path, run in zip(options.pairs[::2], options.pairs[1::2]):
            print(f"datasheet_table: reading {path}", flush=True)
            for row, entry in read_values(path).items():
                entry["run"] = run
                merged[row] = entry
        body = table(merged, SIDES[options.side], limits)

        # rows that no run gave are left out of the table
        absent = [row for row in SIDES[options.side] if row not in merged]
        if absent:
            print(f"datasheet_table: no values, left out: {', '.join(absent)}", flush=True)
    except TableError as error:
        print(f"datasheet_table: error: {error}", file=sys.stderr)
        return 1
    with open(out, "w", encoding="utf-8") as handle:
        handle.write(".. generated by scripts/datasheet_table.py from signoff's spec/values.csv\n\n")
        handle.write(body)
    print(f"datasheet_table: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
