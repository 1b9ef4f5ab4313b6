"""Pad agreement of the test mux in offset mode"""

import sys
from pathlib import Path

from errnull.tables import MeasureError, read_dc_log, read_summary, report

READINGS = ("pad_vos_uv", "amp_vos_uv")


def pad_error(folder):
    folder = Path(folder)

    # Refuse an operating point that ngspice found by a transient
    read_dc_log(folder / "run.log")

    # Take each reading once
    path = folder / "mux_readings.txt"
    print(f"errnull.mux: reading {path}", file=sys.stderr)
    entries = read_summary(path)
    names = [name for name, _ in entries]
    for name in READINGS:
        if names.count(name) != 1:
            raise MeasureError(f"{path}: {name} appears {names.count(name)} times, expected once")
    if len(entries) != len(READINGS):
        raise MeasureError(f"{path}: unexpected entries {', '.join(n for n in names if n not in READINGS)}")
    values = dict(entries)
    return {"pad_error_uv": abs(values["pad_vos_uv"] - values["amp_vos_uv"])}


if __name__ == "__main__":
    sys.exit(report("errnull.mux", pad_error))
