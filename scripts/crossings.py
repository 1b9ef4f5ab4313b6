"""errnull crossing runs"""

import argparse
import math
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = "doc/crossings.rst"
PARALLEL = 4


@dataclass(frozen=True)
class Side:
    name: str
    title: str
    config: str
    channel: str
    out: str
    power_up: tuple
    common_modes: dict
    extra: tuple = ()


CROSSING_CORNERS = ["ff_hot_lowvdd", "sf_cold", "sf_hot", "fs_cold", "fs_hot", "ff_wcs_hot_lowvdd",
                    "ss_wcs_hot_lowvdd", "ss_bcs_cold"]
POWER_UP_CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot"]

# The high side's inputs span VDD - 0.5 V to VDD - 0.15 V: 2.5 to 2.85 V at ss_cold, 3.1 to 3.45 V at ff_hot.
SIDES = {
    "low": Side("low", "Low-side channel", "crossings/errnull_crossings.toml", "signoff/errnull.toml",
                "build/crossings", ("channel_vdd_first", "channel_no_vddd"),
                {"ss_cold": ["0", "0.3"], "ff_hot": ["0", "0.3"]}),
    "high": Side("high", "High-side channel", "crossings/errnull_hs_crossings.toml", "signoff/errnull_hs.toml",
                 "build/crossings_hs", ("hs_channel_vdd_first", "hs_channel_no_vddd"),
                 {"ss_cold": ["2.5", "2.85"], "ff_hot": ["3.1", "3.45"]},
                 (("ss_cold", "headroom", "vcm=2.5"), ("ss_cold", "headroom", "vcm=2.85"),
                  ("ff_hot", "headroom", "vcm=3.1"), ("ff_hot", "headroom", "vcm=3.45"),
                  ("tt", "rail_first", ""), ("ss_cold", "rail_first", ""), ("ff_hot", "rail_first", ""),
                  ("tt_lowvdd", "pins", ""), ("tt", "pins", ""), ("tt_highvdd", "pins", ""), ("ss_cold", "pins", ""),
                  ("ff_hot", "pins", ""))),
}
CONFIG = SIDES["low"].config
HEADROOM = ["m1a", "m2a", "m3a", "m4a", "mc", "mig", "mib", "m9a", "m9ca", "m5", "m6", "m7", "m10a", "m11",
            "m12a"]

# Variants of a bench print the figures of the bench that they are made from.
BASE_BENCH = {"channel_vdd_first": "channel", "channel_no_vddd": "channel",
              "hs_channel_vdd_first": "channel", "hs_channel_no_vddd": "channel"}

FIGURES = {
    "openloop": ["gain_db", "pm_deg", "ugb_mhz", "pm_offset_mode_deg", "gm_db", "gm_offset_mode_db",
                 "pm_clamp_deg"],
    "offset": ["vos_abs_uv"],
    "channel": ["error_pct_fs"],
    "channel_vdd_first": ["error_pct_fs", "en_max_v", "en_b_drop_v"],
    "channel_no_vddd": ["error_pct_fs", "en_max_v", "en_b_drop_v"],
    "hs_channel_vdd_first": ["error_pct_fs", "en_max_v", "en_b_drop_v"],
    "hs_channel_no_vddd": ["error_pct_fs", "en_max_v", "en_b_drop_v"],
    "testmode": ["pad_error_uv"],
    "modes": ["cmrr_mode_error_mv", "imon_ua"],
    "headroom": [f"margin_{device}" for device in HEADROOM],
    "rail_first": ["vdd_reached", "sense_p_peak_ua", "sense_n_peak_ua", "sense_p_low_ua", "sense_n_low_ua",
                   "sense_p_on_ua", "sense_n_on_ua"],
    "pins": ["sense_p_min_ua", "sense_p_max_ua", "sense_n_min_ua", "sense_n_max_ua", "vref_sink_min_ua",
             "vref_sink_max_ua"],
}


class CrossingError(Exception):
    pass


@dataclass
class Limit:
    source: str
    low: float | None = None
    high: float | None = None
    strict: bool = False
    unit: str = ""

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is None and self.high is None:
            return "recorded"
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"{'above' if self.strict else 'at least'} {self.low:g}{unit}"
        return f"{'below' if self.strict else 'at most'} {self.high:g}{unit}"

    def holds(self, value):
        if value is None or not math.isfinite(value):
            return False
        if self.low is not None and (value <= self.low if self.strict else value < self.low):
            return False
        if self.high is not None and (value >= self.high if self.strict else value > self.high):
            return False
        return True


# Bars of the project's own, where the specification has no row for the figure. Both loops
# keep 6 dB of gain margin and the clamp loop 45 degrees. Every mode control must stay
# within 0.3 V of its normal-mode rail, below any sg13_hv threshold. Every device of the
# high-side amplifier keeps 0.1 V of VDS - VDSsat. The rail-first run breaks the
# sequencing rule on purpose, so its figures are recorded for the datasheet and judged by none.
PROJECT_LIMITS = {
    **{f"headroom.margin_{device}": Limit("saturation, the project's", low=0.1, unit="V") for device in HEADROOM},
    **{f"rail_first.{name}": Limit("rail before VDD, a record") for name in FIGURES["rail_first"]},
    **{f"pins.{name}": Limit("pin currents, a record") for name in FIGURES["pins"]},
    "openloop.gm_db": Limit("gain margin, the project's", low=6.0, unit="dB"),
    "openloop.gm_offset_mode_db": Limit("gain margin, the project's", low=6.0, unit="dB"),
    "openloop.pm_clamp_deg": Limit("clamp loop, the project's", low=45.0, unit="deg"),
    "channel.en_max_v": Limit("normal mode, the project's", high=0.3, unit="V"),
    "channel.en_b_drop_v": Limit("normal mode, the project's", high=0.3, unit="V"),
}


@dataclass
class Run:
    corner: str
    bench: str
    at: str = ""
    side: Side = SIDES["low"]
    figures: dict = field(default_factory=dict)
    results: list = field(default_factory=list)
    error: str = ""
    netlists: str = ""
    seconds: float = 0.0

    @property
    def label(self):
        suffix = "." + self.at.replace("=", "_").replace(",", "_") if self.at else ""
        return f"{self.corner}.{self.bench}{suffix}"

    def command(self):
        words = ["signoff", "sim", self.side.config, self.bench, "--corner", self.corner,
                 "--samples", "0", "-j", "1", "--out", f"{self.side.out}/{self.label}"]
        if self.at:
            words += ["--at", self.at]
        # device probes need the schematic's names
        if self.bench == "headroom":
            words.append("--schematic")
        return words

    def misses(self):
        return sum(1 for result in self.results if not result[3])


def crossing_runs(side):
    runs = [Run(corner, bench, side=side) for corner in CROSSING_CORNERS
            for bench in ("testmode", "modes", "channel", "openloop", "offset")]
    runs += [Run(corner, bench, side=side) for corner in POWER_UP_CORNERS for bench in side.power_up]
    runs += [Run(corner, bench, f"vcm={vcm}", side=side) for corner, levels in side.common_modes.items()
             for bench in ("openloop", "offset") for vcm in levels]
    runs += [Run(corner, bench, at, side=side) for corner, bench, at in side.extra]
    return runs


def load_config(path, root=ROOT):
    # follow the include chain
    specs, corners = [], []
    pending = [path]
    while pending:
        name = pending.pop(0)
        try:
            data = tomllib.loads((root / name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"{name}: {error}") from error
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        specs += data.get("spec", [])
        corners += data.get("corner", [])
    return specs, corners


def limit_for(figure, specs):
    bench, name = figure.split(".", 1)
    key = f"{BASE_BENCH.get(bench, bench)}.{name}"
    if key in PROJECT_LIMITS:
        return PROJECT_LIMITS[key]

    rows = [spec for spec in specs if spec.get("figure") == key and not spec.get("stretch")]
    if not rows:
        raise CrossingError(f"no limit for {figure}")
    lows = [row["min"] for row in rows if "min" in row]
    highs = [row["max"] for row in rows if "max" in row]
    return Limit(", ".join(row["name"] for row in rows),
                 low=max(lows) if lows else None, high=min(highs) if highs else None,
                 unit=rows[0].get("unit", ""))


def parse_figures(output, bench, corner):
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?P<at>(?: [^:]*)?): (?P<items>.*)$")
    lines = [match for match in map(pattern.match, output.splitlines())
             if match and "mismatch" not in match["at"]]
    if len(lines) != 1:
        raise CrossingError(f"{len(lines)} figure lines for {bench} at {corner}, expected 1")

    # signoff reports a simulator error on the figure line
    if lines[0]["items"].startswith("ngspice:"):
        raise CrossingError(f"the run stopped: {lines[0]['items'][len('ngspice:'):].strip()}")

    figures = {}
    for item in lines[0]["items"].split(", "):
        name, equals, text = item.partition("=")
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"unreadable figure '{item}'") from None
        if not equals or not name.strip() or not math.isfinite(value):
            raise CrossingError(f"unreadable figure '{item}'")
        figures[name.strip()] = value
    return figures


def judge(run, specs):
    # Figures that are expected but missing count as misses.
    run.results = []
    for name in FIGURES[run.bench]:
        limit = limit_for(f"{run.bench}.{name}", specs)
        value = run.figures.get(name)
        run.results.append((name, value, limit, limit.holds(value)))


def simulate(run, specs, total, counter):
    logs = ROOT / run.side.out / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    print(f"start {run.label}: {shlex.join(run.command())}", flush=True)
    start = time.monotonic()
    process = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    (logs / f"{run.label}.log").write_text(process.stdout + process.stderr)

    # judge the printed figures
    try:
        run.figures = parse_figures(process.stdout, run.bench, run.corner)
    except CrossingError as error:
        run.error = f"{error}; signoff sim exited {process.returncode}, log in {run.side.out}/logs/{run.label}.log"
    judge(run, specs)
    notes = re.search(r"Not a sign-off\. (.*?); runs in", process.stdout)
    run.netlists = notes[1] if notes else "not reported"

    counter.append(run)
    verdict = "pass" if run.misses() == 0 else f"{run.misses()} miss(es)"
    print(f"done  {run.label} [{len(counter)}/{total}] in {run.seconds:.0f} s: {verdict}", flush=True)
    return run


def check_netlists(side):
    data = tomllib.loads((ROOT / side.channel).read_text())
    pattern = data["library"]["schematic"]
    wanted = [pattern.format(cell=cell) for cell in data["library"]["cells"]] + ["build/errnull_decoder.spice"]
    wanted += [cell["extracted"] for cell in data.get("cell", []) if "extracted" in cell]
    missing = [name for name in wanted if not (ROOT / name).is_file()]
    if missing:
        raise CrossingError(f"missing {', '.join(missing)}; run 'make all' first")


def table(rows, header):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def corner_rows(corners, names):
    rows = []
    for corner in corners:
        if corner["name"] not in names:
            continue
        passives = corner.get("res", "typical")
        if corner.get("cap", "typical") != passives:
            passives += f" (cap {corner.get('cap', 'typical')})"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V",
                     f"{corner.get('params', {}).get('vdd_core', 0):g} V", f"{corner['temp']:g} C", passives])
    return rows


def figure_text(value):
    return "missing" if value is None else f"{value:.5g}"


INTRO = [
    ".. Generated by scripts/crossings.py from the runs below. Edit the script, not this file.",
    "",
    "Crossing runs",
    "=============",
    "",
    "The sign-off corners hold the supply and temperature ends together (ss at 3.0 V and -40 C, ff at "
    "3.6 V and 125 C). The specification's ranges also allow crossings of them, and each block's "
    "shortest bench runs once at every crossing before the corners count as closed. These runs stay "
    "outside CI. You start them from the project's root with ``make crossings`` (or "
    "``python3 scripts/crossings.py --side low`` and ``--side high``) after ``make all``, "
    "since every drawn leaf runs from its extraction. Each side's run rewrites its own part of this file and "
    "keeps the other's.",
    "",
    "Limits are the specification's rows of the same figure. Both loops must keep 6 dB of gain "
    "margin, the clamp loop 45 degrees of phase margin, and the mode controls must stay within 0.3 V "
    "of their normal-mode rail. These bars are the project's own.",
    "",
]

BENCHES = {
    "low": [
        "The amplifier (core, output stage and bias) is covered by ``openloop`` (gain, unity-gain "
        "bandwidth, the phase and gain margins of both loops and the clamp loop's phase margin) and by "
        "``offset`` (offset without mismatch). A transistor of the core that leaves saturation shows as "
        "lost gain, since the drawn core's devices can't be probed by name. The network, the decoder, the "
        "level shifters and the mux in normal mode are covered by ``channel``. The mux in its test modes is "
        "covered by ``testmode`` (offset mode) and ``modes`` (CMRR and bias modes), each run once at every "
        "crossing corner without mismatch (``--samples 0``), so their figures are those of the nominal die. "
        "The netlists line under each run names the blocks that ran from their schematics.",
        "",
        "Two variants of the channel bench check power-up. In ``channel_vdd_first``, VDDD ramps 20 us "
        "after VDD, and reset is released at 40 us. In ``channel_no_vddd``, VDDD stays at 0 V and the "
        "tester holds every access pin low. Both must give normal mode (every EN control low and every "
        "EN_B control at VDD from 10 us on) and OUT = VREF + 10 Vsense. The amplifier benches also run "
        "with the inputs at 0 V and at 0.3 V common mode (``--at vcm=...``) at ss_cold and ff_hot.",
        "",
    ],
    "high": [
        "The high-side channel runs the same benches from ``signoff/errnull_hs.toml``: ``openloop``, "
        "``offset``, ``channel`` with the rail at both ends of its range, and ``testmode`` and ``modes`` "
        "without mismatch. Its amplifier benches also run with the inputs at both ends of their range, "
        "VDD - 0.5 V and VDD - 0.15 V (``--at vcm=...``), at ss_cold and ff_hot, and ``headroom`` prints "
        "VDS - VDSsat of every device of the amplifier there from its schematic, against 0.1 V.",
        "",
        "Every other run simulates the extractions of all seven analog leaves. The drawn high-side leaves' own "
        "benches are these decks: errnull_hs_output and errnull_hs_bias run ``hs_openloop`` as ``openloop`` does "
        "here, errnull_hs_core runs the operating point of ``hs_offset`` with its servo, and errnull_hs_mux the "
        "offset-mode operating point that ``testmode`` reaches by its transient, so the crossings below are "
        "those blocks' crossings with every other leaf extracted too.",
        "",
        "``hs_channel_vdd_first`` and ``hs_channel_no_vddd`` are the power-up variants of the low side "
        "with the rail ramped beside VDD. ``rail_first`` breaks the datasheet's sequencing rule: the rail "
        "is live at VDD's final level from t = 0 while VDD is left to a regulator that starts at 50 us and "
        "can only "
        "source. It records how far the rail pulls VDD up through the mux's p+ drains in their n-well at "
        "VDD, and the sense pins' currents before and after power-up. It has no limit.",
        "",
        "``pins`` holds the channel in normal mode and records the current into each sense pin and into "
        "VREF from the chip, each the least and the largest of four states: the rail at VDD - 0.3 V and at "
        "VDD, the shunt voltage at -100 mV and +100 mV. It runs at tt with VDD at 3.0, 3.3 and 3.6 V and "
        "at ss_cold and ff_hot, for the datasheet, and has no limit.",
        "",
    ],
}

CORNERS_TEXT = ("The crossing corners are added to the sign-off configuration in ``{config}``. Every corner at "
                "3.0 V whose transistors are not typical takes the 1.2 V core supply at its low end as well, so "
                "that the level shifters see their weakest input. Fast transistors against slow passives are "
                "taken hot, and slow transistors against fast passives cold, both at 3.0 V, because the headroom "
                "of the input pair and of the output stage is least there. Slow transistors with slow passives "
                "are taken hot at 3.0 V too, because the pair's gm is least there and the outer Miller "
                "capacitor largest, so the unity-gain bandwidth is least.")


def side_text(side, runs, corners, minutes):
    used = {run.corner for run in runs}
    misses = sum(run.misses() for run in runs)
    lines = [
        f".. side {side.name}",
        "",
        side.title,
        "-" * len(side.title),
        "",
        f"The script runs {len(runs)} simulations for this side, {PARALLEL} at a time with one ngspice thread "
        f"each, and each in its own folder under ``{side.out}``. The last run took {minutes:.0f} minutes. It "
        "exits non-zero when any figure misses its limit or any run fails.",
        "",
        CORNERS_TEXT.format(config=side.config),
        "",
        *table(corner_rows(corners, used), ["Corner", "Process", "VDD", "VDDD", "Temperature", "Res and cap"]),
        *BENCHES[side.name],
        f"{misses} figure(s) missed." if misses else "Every figure met its limit.",
        "",
        *table([[run.corner, run.bench, run.at or "-", f"{run.seconds:.0f} s",
                 "pass" if run.misses() == 0 else f"**{run.misses()} miss(es)**"] for run in runs],
               ["Corner", "Bench", "Setting", "Time", "Result"]),
    ]

    for run in runs:
        title = f"{run.bench} at {run.corner}" + (f", {run.at}" if run.at else "")
        lines += [title, "~" * len(title), "", "::", "", "   " + shlex.join(run.command()), "",
                  f"Netlists: {run.netlists}.", ""]
        if run.error:
            lines += [f"The run failed and counts as a miss: {run.error}.", ""]
        rows = [[run.corner, run.bench, name, figure_text(value), f"{limit.text()} ({limit.source})",
                 "pass" if holds else "**miss**"] for name, value, limit, holds in run.results]
        lines += table(rows, ["Corner", "Bench", "Figure", "Value", "Limit", "Result"])
    return lines


def side_parts(text):
    """Each side's lines from an earlier file, by its marker"""
    parts, current = {}, None
    for line in text.splitlines():
        marker = re.fullmatch(r"\.\. side (\w+)", line)
        if marker:
            current = marker[1]
            parts[current] = []
        if current:
            parts[current].append(line)
    return parts


def write_doc(side, runs, corners, minutes):
    path = ROOT / DOC
    parts = side_parts(path.read_text()) if path.is_file() else {}
    parts[side.name] = side_text(side, runs, corners, minutes)
    lines = list(INTRO)
    for name in SIDES:
        if name in parts:
            lines += parts[name]
            if lines[-1] != "":
                lines.append("")
    path.write_text("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="crossing runs of one channel")
    parser.add_argument("--side", choices=sorted(SIDES), default="low")
    side = SIDES[parser.parse_args(arguments).side]
    try:
        check_netlists(side)
        specs, corners = load_config(side.config)
        runs = crossing_runs(side)
        for run in runs:
            for name in FIGURES[run.bench]:
                limit_for(f"{run.bench}.{name}", specs)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    # run, a few at a time
    print(f"crossings: {side.title}, {len(runs)} runs, {PARALLEL} at a time", flush=True)
    start = time.monotonic()
    finished = []
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        list(pool.map(lambda run: simulate(run, specs, len(runs), finished), runs))
    minutes = (time.monotonic() - start) / 60

    # report every miss
    write_doc(side, runs, corners, minutes)
    misses = [(run, result) for run in runs for result in run.results if not result[3]]
    for run, (name, value, limit, _) in misses:
        print(f"miss {run.label}: {name} = {figure_text(value)}, limit {limit.text()}")
    for run in runs:
        if run.error:
            print(f"failed {run.label}: {run.error}")
    failed = len(misses)
    print(f"crossings: {failed} miss(es) in {minutes:.1f} min, written to {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
