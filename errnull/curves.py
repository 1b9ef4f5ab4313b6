"""Run folders for the datasheet curves."""

import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from errnull import measure
from errnull.tables import MeasureError, number, read_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/errnull.toml"
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.IGNORECASE | re.MULTILINE)


@dataclass
class Run:
    """One simulation in a run folder: a corner, or one seed of it."""
    folder: Path
    corner: str
    seed: int | None
    mismatch: bool


@dataclass
class Source:
    """Where a figure comes from."""
    bench: str
    corner: str
    samples: int
    netlist: str
    channel: str = ""

    def label(self):
        seeds = f", {self.samples} seeds" if self.samples else ""
        channel = f"{self.channel}, " if self.channel else ""
        return f"{channel}{self.bench}, {self.corner}, {self.netlist}{seeds}"


@dataclass(frozen=True)
class Side:
    """One channel: its configuration, its analog leaves (the core first) and its curves' names."""
    config: str
    leaves: tuple
    prefix: str
    channel: str
    common_modes: tuple
    rails: tuple


LOW = Side(CONFIG, ("errnull_core", "errnull_output", "errnull_bias", "errnull_network", "errnull_mux",
                    "errnull_lvlshift", "errnull_pulldown"),
           "", "", ("0 V", "0.15 V", "0.3 V"), ())
HIGH = Side("signoff/errnull_hs.toml", ("errnull_hs_core", "errnull_hs_output", "errnull_hs_bias", "errnull_network",
                                        "errnull_hs_mux", "errnull_lvlshift", "errnull_pulldown"),
            "hs_", "errnull_hs", ("VDD - 0.5 V", "VDD - 0.325 V", "VDD - 0.15 V"), ("VDD - 0.3 V", "VDD"))
SIDES = {"low": LOW, "high": HIGH}


# signoff runs

def configuration(bench, side=LOW):
    """The configuration of `side` that holds `bench`."""
    if bench not in benches(side.config):
        raise MeasureError(f"{side.config} has no bench {bench}")
    return side.config


def benches(path):
    return [bench["name"] for data in sections(path) for bench in data.get("bench", [])]


def sections(path):
    """A configuration and the files that it includes, parsed."""
    pending = [path]
    while pending:
        name = pending.pop(0)
        try:
            data = tomllib.loads((ROOT / name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"{name}: {error}") from None
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        yield data


def corner(name, path=CONFIG):
    """Supply, temperature and process of a corner of the configuration."""
    for data in sections(path):
        for entry in data.get("corner", []):
            if entry.get("name") == name:
                return entry
    raise MeasureError(f"{path}: no corner {name}")


def simulate(bench, corner, out, log=sys.stdout, side=LOW):
    """Run one bench at one corner, seeds one after another, into `out`."""
    command = ["signoff", "sim", configuration(bench, side), bench, "--corner", corner, "-j", "1", "--out", str(out)]
    print(f"running {' '.join(command)}", file=log, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise MeasureError(f"{bench} at {corner} exited {result.returncode}: {' / '.join(tail)}")
    print(f"finished {bench} at {corner}", file=log, flush=True)


# run folders

def runs(out, bench):
    """Every run of `bench` in a signoff folder, nominal first, then seeds in order."""
    base = Path(out) / "spec" / bench
    if not base.is_dir():
        raise MeasureError(f"{base}: no runs of {bench}")
    found = []
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        # a command bench has signoff's header in place of a deck
        deck = folder / "run.sp" if (folder / "run.sp").exists() else folder / "header.spice"
        try:
            text = deck.read_text()
        except OSError as error:
            raise MeasureError(f"{deck}: cannot read: {error}") from None
        seed = SEED.search(text)
        mismatch = "_mismatch" in text
        corner = folder.name.split("_sample_")[0]
        found.append(Run(folder, corner, int(seed.group(1)) if seed and mismatch else None, mismatch))
    if not found:
        raise MeasureError(f"{base}: no runs of {bench}")
    return sorted(found, key=lambda run: (run.mismatch, run.seed or 0))


def samples(out, bench, count):
    """The mismatch runs of `bench`, which must be `count` distinct seeds."""
    seeded = [run for run in runs(out, bench) if run.mismatch]
    seeds = {run.seed for run in seeded}
    if len(seeded) != count or len(seeds) != count or None in seeds:
        raise MeasureError(f"{out}: {len(seeds)} distinct seeds of {bench}, {count} expected")
    return seeded


def nominal(out, bench, corner):
    matches = [run for run in runs(out, bench) if not run.mismatch and run.corner == corner]
    if len(matches) != 1:
        raise MeasureError(f"{out}: {len(matches)} runs of {bench} at {corner} without mismatch, 1 expected")
    return matches[0]


def netlist(out, side=LOW):
    """Which analog leaves of `side` a signoff folder simulated from their extraction"""
    folder = Path(out) / "netlists"
    core = side.leaves[0]
    kinds = {}
    for leaf in side.leaves:
        extracted, schematic = folder / f"{leaf}.spice", folder / f"{leaf}.schematic.spice"
        if extracted.exists():
            try:
                head = extracted.read_text()[:200]
            except OSError as error:
                raise MeasureError(f"{extracted}: cannot read: {error}") from None
            if "extracted" not in head:
                raise MeasureError(f"{extracted}: does not say that it is extracted")
            kinds[leaf] = "extracted"
        elif schematic.exists():
            kinds[leaf] = "schematic"
    if core not in kinds:
        raise MeasureError(f"{folder}: no netlist of {core}")

    # name the drawn leaves that ran extracted
    extracted = [leaf for leaf in side.leaves if kinds.get(leaf) == "extracted"]
    if not extracted:
        return "schematic"
    if len(extracted) == len(kinds) and len(kinds) > 1:
        return "every leaf extracted"
    if extracted == [core]:
        return "extracted core"
    return "extracted " + ", ".join(extracted)


def printed(path):
    """Figures printed as 'name = number' in a log; a later value of a name replaces an earlier one."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            value = number(match.group(2))
            if value is not None and math.isfinite(value):
                values[match.group(1)] = value
    return values


def figure(path, name):
    values = printed(path)
    if name not in values:
        raise MeasureError(f"{path}: no printed figure {name}")
    return values[name]


def column(table, path, name, complex_values=False):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    if np.iscomplexobj(table[name]) != complex_values:
        raise MeasureError(f"{path}: column {name} is not {'complex' if complex_values else 'real'}")
    return table[name]


# bench data

def channel_points(path, settle=2e-6, tolerance=10e-6):
    """Settled vsense, OUT and VREF of each plateau of the channel bench."""
    table = read_table(path)
    time, out, vsense, vref = (column(table, path, name) for name in ("time", "out", "vsense", "vref"))
    levels = []
    for first, last in measure.plateaus(time, vsense, tolerance, settle / 10):
        stop = time[last]
        if stop - settle < time[first]:
            raise MeasureError(f"{path}: plateau at {vsense[first]:.4g} V is shorter than {settle:.3g} s")
        levels.append([measure.settled(time, values, stop - settle, stop) for values in (vsense, out, vref)])
    if len(levels) < 3:
        raise MeasureError(f"{path}: {len(levels)} plateaus, at least 3 needed")
    return np.array(levels).T


def sweeps(levels, count):
    """Index ranges of the rising runs of plateau levels, which must be `count`."""
    starts = [0] + [index for index in range(1, len(levels)) if levels[index] <= levels[index - 1]]
    bounds = list(zip(starts, starts[1:] + [len(levels)]))
    if len(bounds) != count or min(stop - start for start, stop in bounds) < 3:
        raise MeasureError(f"{len(bounds)} rising sweeps of at least 3 levels among {len(levels)} plateaus, "
                           f"{count} expected")
    return [range(start, stop) for start, stop in bounds]


def loop_gain(path):
    """Frequency and loop gain by double injection, from the openloop bench."""
    table = read_table(path)
    frequency = column(table, path, "frequency")
    voltage, current = (column(table, path, name, True) for name in ("voltage", "current"))
    return frequency, measure.middlebrook(voltage, current)


def cmrr_levels(path, count=3):
    """CMRR in dB at each input common mode of one seed."""
    table = read_table(path)
    ratio = column(table, path, "ratio", True)
    if len(ratio) != count:
        raise MeasureError(f"{path}: {len(ratio)} common-mode points, {count} expected")
    if not np.all(np.isfinite(ratio) & (ratio != 0)):
        raise MeasureError(f"{path}: zero or non-finite gain ratio")
    return 20 * np.log10(np.abs(ratio))


def noise_density(path):
    """Frequency and input-referred density of the channel, from the noise bench."""
    table = read_table(path)
    frequency, density = (column(table, path, name) for name in ("frequency", "inoise_spectrum"))
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies are not positive and increasing")
    if np.any(density <= 0):
        raise MeasureError(f"{path}: a density is not positive")
    return frequency, density


def step_wave(path):
    """Time and V(OUT) of one step of the model bench."""
    table = read_table(path)
    names = list(table)
    if len(names) != 2:
        raise MeasureError(f"{path}: {len(names)} columns, time and V(OUT) expected")
    time, out = (table[name] for name in names)
    if np.iscomplexobj(out) or len(time) < 3 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing, or V(OUT) is not real")
    return time, out

