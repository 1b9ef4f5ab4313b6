"""Bench figures for signoff."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from errnull import measure
from errnull.tables import MeasureError, number, read_summary, read_table

CMRR_HZ = 100.0
READING_WINDOWS_US = (5, 100, 200)


def setting(name):
    key = "SIGNOFF_" + name.upper()
    value = os.environ.get(key, "").strip()
    if not value:
        raise MeasureError(f"{key} is not set")
    return value


def parameter(name):
    text = setting(name)
    value = number(text)
    if value is None or not math.isfinite(value):
        raise MeasureError(f"SIGNOFF_{name.upper()} = '{text}' is not a finite number")
    return value


def read(file, names, complex_names=()):
    path = Path(setting("dir")) / file
    print(f"errnull.post: reading {path}", file=sys.stderr)
    table = read_table(path)
    for name in names:
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")
        if np.iscomplexobj(table[name]) != (name in complex_names):
            kind = "complex" if name in complex_names else "real"
            raise MeasureError(f"{path}: column {name} is not {kind}")
    return [table[name] for name in names]


def channel():
    return measure.channel_figures(*read("channel.dat", ["time", "out", "vsense", "vref"]))


def openloop():
    figures = {}
    for file, suffix in (("openloop.dat", ""), ("openloop_offset.dat", "_offset_mode")):
        frequency, voltage, current = read(file, ["frequency", "voltage", "current"], ["voltage", "current"])
        loop = measure.middlebrook(voltage, current)
        true = measure.loop_figures(frequency, loop)
        single = measure.loop_figures(frequency, voltage)
        if not suffix:
            figures["gain_db"] = true["gain_db"]
            figures["ugb_mhz"] = true["ugb_hz"] / 1e6
        figures[f"pm{suffix}_deg"] = true["pm_deg"]
        figures[f"gm{suffix}_db"] = measure.gain_margin_db(frequency, loop)
        figures[f"pm{suffix}_voltage_only_deg"] = single["pm_deg"]
    clamp = measure.loop_figures(*read("clamp.dat", ["frequency", "loop"], ["loop"]))
    figures["pm_clamp_deg"] = clamp["pm_deg"]
    return figures


def cmrr():
    frequency, ratio = read("cmrr.dat", ["frequency", "ratio"], ["ratio"])
    if not np.allclose(frequency, CMRR_HZ, rtol=1e-6, atol=0):
        raise MeasureError(f"cmrr.dat: frequency is not {CMRR_HZ:g} Hz on every row")
    return measure.cmrr_figures(ratio, parameter("cmrr_bar_db"), parameter("cmrr_stretch_db"))


def drift():
    temperature, vos = read("drift.dat", ["temp-sweep", "vos"])
    return measure.drift_figures(temperature, vos, parameter("drift_stretch_uv_per_c"))


def noise():
    path = Path(setting("dir")) / "noise_contrib.txt"
    print(f"errnull.post: reading {path}", file=sys.stderr)
    figures = {}
    for rank, (device, density) in enumerate(measure.noise_contributions(read_summary(path)), 1):
        label = re.sub(r"\W", "_", device)
        figures[f"contribution{rank}_{label}_nv"] = density

    # offset-mode readings for each averaging time, the second reading one window after the first
    frequency, density = read("noise_offset.dat", ["frequency", "onoise_spectrum"])
    for window in READING_WINDOWS_US:
        single, difference = measure.reading_noise(frequency, density, window * 1e-6, 2 * window * 1e-6)
        figures[f"offset_reading_{window:g}us_uv"] = single * 1e6
        figures[f"offset_difference_{window:g}us_uv"] = difference * 1e6
    return figures


BENCHES = {"channel": channel, "openloop": openloop, "cmrr": cmrr, "drift": drift, "noise": noise}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m errnull.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = arguments[0]
    try:
        figures = BENCHES[bench]()
    except MeasureError as error:
        print(f"errnull.post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
