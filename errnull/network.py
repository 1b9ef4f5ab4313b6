"""Network gain and zero-signal figures"""

import math
import sys

import numpy as np

from errnull.tables import MeasureError, read_dc_log, read_table, report

GAIN = 10
COLUMNS = ["vsense", "vcm", "v(out)", "v(netp)", "v(netn)", "v(vrefs)"]
STEADY_NETP_V = 1e-6
DIGITS = 9
RESOLUTION_V = 1e-8
ANALYSES = 2


def check_log(path):
    text = read_dc_log(path)
    finished = text.count("No. of Data Rows")
    if finished != ANALYSES:
        raise MeasureError(f"{path}: {finished} analyses finished, {ANALYSES} expected")


def load(path):
    table = read_table(path)
    for name in COLUMNS:
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def solve(table, where):
    """OUT of an ideal amplifier for each drive, from NETN at two forced OUT levels"""
    senses, modes = np.round(table["vsense"], DIGITS), np.round(table["vcm"], DIGITS)
    solved = []
    for sense, cm in sorted(set(zip(senses.tolist(), modes.tolist()))):
        rows = (senses == sense) & (modes == cm)
        out, netp, netn = table["v(out)"][rows], table["v(netp)"][rows], table["v(netn)"][rows]
        vref = table["v(vrefs)"][rows]
        label = f"{where}: vsense {sense:g} V, vcm {cm:g} V"

        # need two operating points with OUT apart
        if len(out) != 2 or out[0] == out[1]:
            raise MeasureError(f"{label}: {len(out)} rows, two at distinct OUT levels needed")

        # refuse a NETP that moves with OUT, as joined halves would make it
        if abs(netp[1] - netp[0]) > STEADY_NETP_V:
            raise MeasureError(f"{label}: NETP moves by {netp[1] - netp[0]:.3g} V with OUT")
        slope = (netn[1] - netn[0]) / (out[1] - out[0])
        if not 0 < slope < 1:
            raise MeasureError(f"{label}: NETN follows OUT by {slope:.4g}, not a divider")
        solved.append((sense, cm, out[0] + (netp[0] - netn[0]) / slope, vref[0]))
    return solved


def name_of(cm):
    text = f"{cm:g}".replace(".", "v")
    return text if "v" in text else text + "v"


def figures(gain_table, zero_table):
    differential = solve(gain_table, "gain")
    if len(differential) != 2 or differential[0][1] != differential[1][1]:
        raise MeasureError(f"gain: {len(differential)} drives, two sense voltages at one common mode needed")
    (sense_low, _, out_low, _), (sense_high, _, out_high, _) = differential
    gain = (out_high - out_low) / (sense_high - sense_low)

    zero = solve(zero_table, "zero")
    if len(zero) != 2 or any(sense != 0 for sense, *_ in zero):
        raise MeasureError(f"zero: {len(zero)} drives, two common modes at zero sense voltage needed")
    errors = {cm: out - vref for _, cm, out, vref in zero}
    (cm_low, error_low), (cm_high, error_high) = sorted(errors.items())

    result = {
        "gain": gain,
        "gain_error_pct": (gain / GAIN - 1) * 100,
        "gain_error_abs_pct": abs(gain / GAIN - 1) * 100,
        f"zero_error_{name_of(cm_low)}_mv": error_low * 1e3,
        f"zero_error_{name_of(cm_high)}_mv": error_high * 1e3,
    }

    # refer the zero-signal output's shift to the shunt
    shift = abs(error_high - error_low)
    if shift < RESOLUTION_V:
        raise MeasureError("zero: the output does not move with the common mode, CMRR undefined")
    result["channel_cmrr_db"] = 20 * math.log10(abs(gain) * (cm_high - cm_low) / shift)
    return result


def measure(folder):
    print(f"errnull.network: reading {folder}", file=sys.stderr)
    check_log(folder / "run.log")
    return figures(load(folder / "network_gain.dat"), load(folder / "network_zero.dat"))


if __name__ == "__main__":
    sys.exit(report("errnull.network", measure))
