"""Datasheet electrical table"""

import csv
import re
import statistics
import sys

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


def table(values):
    unknown = sorted(set(values) - set(ROWS))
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
    for row in ROWS:
        if row not in values:
            continue
        parameter, conditions, source = ROWS[row]
        entry = values[row]
        low, typical, high = spread(entry)
        corners = ", ".join(corner for corner in CORNERS if corner in entry["where"])
        if low == high:
            low = high = None
            typical = spread(entry)[0]
        lines += [
            f"   * - {parameter} ({row})",
            f"     - {conditions}",
            f"     - {format_number(low)}",
            f"     - {format_number(typical)}",
            f"     - {format_number(high)}",
            f"     - {entry['unit']}",
            f"     - {corners}; {source}; {entry['run']}",
        ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 4 or len(argv) % 2:
        print("usage: datasheet_table.py OUT.rst VALUES.csv RUN [VALUES.csv RUN ...]", file=sys.stderr)
        return 2
    out = argv[1]
    merged = {}
    try:
        for path, run in zip(argv[2::2], argv[3::2]):
            print(f"datasheet_table: reading {path}", flush=True)
            for row, entry in read_values(path).items():
                entry["run"] = run
                merged[row] = entry
        body = table(merged)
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
