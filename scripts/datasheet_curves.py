"""Datasheet curves"""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from errnull import curves, measure  # noqa: E402
from errnull.records import read_transfer  # noqa: E402
from errnull.tables import MeasureError, read_table  # noqa: E402

OUT = Path("build/curves")
DOC = Path("doc")
TRANSFER = Path("build/records/transfer/transfer.dat")
RUNS = [("channel", "tt"), ("openloop", "tt"), ("openloop", "ss_cold"), ("openloop", "ff_hot"),
        ("offset", "tt"), ("cmrr", "tt"), ("noise_curve", "tt"), ("model", "tt")]
PARALLEL = 2
LARGEST_PNG = 80_000
OFFSET_SEEDS = 30
CMRR_SEEDS = 15
CMRR_BAR_DB = 85
CMRR_STRETCH_DB = 100
NOISE_LIMIT_NV = 40
SPAN = 2.0
# The supplies ramp and the decoder resets during the first 20 us of the step run.
STEP_VIEW_S = 20e-6
GAIN = 10
# the channel whose curves are drawn, set by --side
SIDE = curves.LOW


def folder(bench, corner):
    return OUT / f"{SIDE.prefix}{bench}_{corner}"


def source(bench, corner, samples=0):
    return curves.Source(bench, corner, samples, curves.netlist(ROOT / folder(bench, corner), SIDE), SIDE.channel)


def picture(name):
    return f"{SIDE.prefix}{name}"


def channel_label():
    return f"{SIDE.channel}, " if SIDE.channel else ""


def agree(ours, printed, what, tolerance=1e-4):
    # The curves read the same files as the post scripts, so a mismatch means a misread column.
    if abs(ours - printed) > tolerance * max(abs(printed), 1e-12):
        raise MeasureError(f"{what}: {ours:.6g} from the data, {printed:.6g} printed by the bench")


def row(plot, name, value, unit, origin):
    return {"plot": plot, "figure": name, "value": f"{value:.6g}", "unit": unit, "bench": origin.bench,
            "corner": origin.corner, "samples": origin.samples, "netlist": origin.netlist}


def save(figure, name):
    name = picture(name)
    path = ROOT / DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise MeasureError(f"{path}: {size} bytes, over {LARGEST_PNG}")
    print(f"wrote {DOC / name} ({size // 1000} kB)", flush=True)


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6, 4), sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


# curves

def transfer():
    origin = source("channel", "tt")
    run = curves.nominal(ROOT / folder("channel", "tt"), "channel", "tt")
    data = run.folder / "channel.dat"
    vsense, out, vref = curves.channel_points(data)
    error = (out - (vref + GAIN * vsense)) / SPAN * 100
    figures = measure.channel_figures(*(curves.column(read_table(data), data, name)
                                        for name in ("time", "out", "vsense", "vref")))
    agree(figures["error_pct_fs"], curves.figure(run.folder / "post.log", "error_pct_fs"), "channel error")
    agree(np.max(np.abs(error)), figures["error_pct_fs"], "channel plateaus")
    rows = [row("transfer", "error_pct_fs", figures["error_pct_fs"], "%FS", origin),
            row("transfer", "gain", figures["gain"], "", origin)]

    # one sweep of the five levels at each rail level of the high side
    if SIDE.rails:
        sweeps = curves.sweeps(vsense, len(SIDE.rails))
        labels = [f"transistors, rail at {rail}" for rail in SIDE.rails]
        for indices, name in zip(sweeps, ("rail_low", "rail_high")):
            rows.append(row("transfer", f"error_pct_fs_{name}", np.max(np.abs(error[indices])), "%FS", origin))
    else:
        sweeps, labels = [range(len(vsense))], ["transistors, five levels"]

    figure, (top, bottom) = new_figure(2)
    for index, (indices, label) in enumerate(zip(sweeps, labels)):
        marker, color = "os"[index % 2], "C0" if index == 0 else "C2"
        fill = "full" if index == 0 else "none"
        top.plot(vsense[indices] * 1e3, out[indices], marker, color=color, fillstyle=fill, label=label)
        bottom.plot(vsense[indices] * 1e3, error[indices], marker, color=color, fillstyle=fill)

    # model's sweep, where make records has run; the records hold the low side's model only
    title = f"Transfer ({origin.label()})"
    if SIDE.rails:
        print("no model transfer for this side, transistor levels only", flush=True)
    elif (ROOT / TRANSFER).exists():
        sweep, model_out, model_vref = read_transfer(ROOT / TRANSFER)
        top.plot(sweep * 1e3, model_out, "-", color="C1", label="model, -110 to +110 mV")
        bottom.plot(sweep * 1e3, (model_out - (model_vref + GAIN * sweep)) / SPAN * 100, "-", color="C1")
        title = f"Transfer ({origin.label()}; model fitted at tt)"
        print(f"added the model's transfer from {TRANSFER}", flush=True)
    else:
        print(f"no model transfer in {TRANSFER}, transistor levels only", flush=True)

    top.set_ylabel("OUT (V)")
    top.legend(fontsize=8)
    top.set_title(title, fontsize=9)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_xlabel("shunt voltage (mV)")
    bottom.set_ylabel("error (%FS)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, "transfer.png")
    return rows


def openloop():
    rows = []
    figure, (top, bottom) = new_figure(2)
    netlists = set()
    for index, corner in enumerate(("tt", "ss_cold", "ff_hot")):
        origin = source("openloop", corner)
        netlists.add(origin.netlist)
        run = curves.nominal(ROOT / folder("openloop", corner), "openloop", corner)
        frequency, loop = curves.loop_gain(run.folder / "openloop.dat")
        figures = measure.loop_figures(frequency, loop)
        margin = measure.gain_margin_db(frequency, loop)
        agree(figures["pm_deg"], curves.figure(run.folder / "post.log", "pm_deg"), f"phase margin at {corner}")
        rows += [row("openloop", "gain_db", figures["gain_db"], "dB", origin),
                 row("openloop", "ugb_mhz", figures["ugb_hz"] / 1e6, "MHz", origin),
                 row("openloop", "pm_deg", figures["pm_deg"], "deg", origin),
                 row("openloop", "gm_db", margin, "dB", origin)]

        phase = np.degrees(np.unwrap(np.angle(loop)))
        label = f"{corner}: {figures['ugb_hz'] / 1e6:.2f} MHz, {figures['pm_deg']:.1f} deg"
        top.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=f"C{index}", label=label)
        bottom.semilogx(frequency, phase - 360 * np.round(phase[0] / 360), color=f"C{index}")

    top.axhline(0, color="grey", linewidth=0.5)
    bottom.axhline(-180, color="grey", linewidth=0.5)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=8)
    top.set_title(f"Unity-gain loop, 20 pF || 100 kOhm\n({channel_label()}openloop, tt, ss_cold, ff_hot, "
                  f"{', '.join(sorted(netlists))})", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    save(figure, "openloop.png")
    return rows


def offset_histogram():
    out = ROOT / folder("offset", "tt")
    origin = source("offset", "tt", OFFSET_SEEDS)
    seeded = curves.samples(out, "offset", OFFSET_SEEDS)
    offsets = np.array([curves.figure(run.folder / "run.log", "vos_uv") for run in seeded])
    sigma, mean = np.std(offsets, ddof=1), np.mean(offsets)
    agree(sigma, signoff_value(out, "offset_sigma"), "offset sigma")
    systematic = curves.figure(curves.nominal(out, "offset", "tt").folder / "run.log", "vos_uv")
    unmatched = replace(origin, samples=0)
    rows = [row("offset_histogram", "vos_sigma_uv", sigma, "uV", origin),
            row("offset_histogram", "vos_mean_uv", mean, "uV", origin),
            row("offset_histogram", "vos_largest_abs_uv", np.max(np.abs(offsets)), "uV", origin),
            row("offset_histogram", "vos_no_mismatch_uv", systematic, "uV", unmatched)]

    figure, (axis,) = new_figure()
    edges = np.arange(-1000, 1001, 100)
    if np.max(np.abs(offsets)) >= 1000:
        edges = np.linspace(-np.max(np.abs(offsets)) * 1.05, np.max(np.abs(offsets)) * 1.05, 21)
    axis.hist(offsets, bins=edges, color="C0", edgecolor="white")
    for position, style in ((mean, "-"), (mean - sigma, "--"), (mean + sigma, "--")):
        axis.axvline(position, color="C1", linestyle=style, linewidth=1)
    axis.text(0.02, 0.95, f"mean {mean:.1f} uV\nsigma {sigma:.1f} uV", transform=axis.transAxes, va="top", fontsize=8)
    axis.set_xlabel("input offset (uV)")
    axis.set_ylabel("seeds")
    axis.set_title(f"Input offset ({origin.label()})", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, "offset_histogram.png")
    return rows


def signoff_value(out, name):
    path = out / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            values = {entry["row"]: entry["value"] for entry in csv.DictReader(file)}
    except (OSError, KeyError, csv.Error) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if name not in values:
        raise MeasureError(f"{path}: no row {name}")
    return float(values[name])


def cmrr_spread():
    out = ROOT / folder("cmrr", "tt")
    origin = source("cmrr", "tt", CMRR_SEEDS)
    seeds, levels = [], []
    for run in curves.samples(out, "cmrr", CMRR_SEEDS):
        each = curves.cmrr_levels(run.folder / "cmrr.dat", len(SIDE.common_modes))
        agree(each.min(), curves.figure(run.folder / "post.log", "cmrr_min_db"), f"CMRR of seed {run.seed}")
        seeds.append(run.seed)
        levels.append(each)
    levels = np.array(levels)
    worst = levels.min(axis=1)
    rows = [row("cmrr_spread", "cmrr_median_db", np.median(worst), "dB", origin),
            row("cmrr_spread", "cmrr_lowest_db", worst.min(), "dB", origin),
            row("cmrr_spread", "share_at_85_db", np.mean(worst >= CMRR_BAR_DB), "", origin),
            row("cmrr_spread", "share_at_100_db", np.mean(worst >= CMRR_STRETCH_DB), "", origin)]

    figure, (axis,) = new_figure()
    for index, level in enumerate(SIDE.common_modes):
        axis.plot(seeds, levels[:, index], "o", markersize=4, color=f"C{index}", label=f"inputs at {level}")
    axis.axhline(CMRR_BAR_DB, color="C3", linewidth=1, label=f"{CMRR_BAR_DB} dB")
    axis.axhline(CMRR_STRETCH_DB, color="C3", linestyle="--", linewidth=1, label=f"{CMRR_STRETCH_DB} dB (stretch)")
    axis.axhline(np.median(worst), color="grey", linestyle=":", linewidth=1,
                 label=f"median of worst {np.median(worst):.1f} dB")
    axis.set_xlabel("seed")
    axis.set_ylabel("CMRR at 100 Hz (dB)")
    axis.set_xticks(seeds)
    axis.legend(fontsize=7, loc="center", ncol=2)
    axis.set_title(f"Amplifier CMRR ({origin.label()})", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, "cmrr_spread.png")
    return rows


def noise():
    origin = source("noise_curve", "tt")
    run = curves.nominal(ROOT / folder("noise_curve", "tt"), "noise_curve", "tt")
    frequency, density = curves.noise_density(run.folder / "noise.dat")
    density = density * 1e9
    at_1k = 10 ** np.interp(3, np.log10(frequency), np.log10(density))
    agree(at_1k, curves.figure(run.folder / "run.log", "en_1k_nv"), "noise at 1 kHz", tolerance=1e-3)
    rows = [row("noise", "en_1k_nv", at_1k, "nV/rtHz", origin),
            row("noise", "en_10hz_nv", 10 ** np.interp(1, np.log10(frequency), np.log10(density)), "nV/rtHz", origin),
            row("noise", "en_100khz_nv", 10 ** np.interp(5, np.log10(frequency), np.log10(density)), "nV/rtHz", origin)]

    figure, (axis,) = new_figure()
    axis.loglog(frequency, density, color="C0", label="channel, referred to the shunt")
    axis.plot([1e3], [at_1k], "o", color="C1", label=f"{at_1k:.1f} nV/rtHz at 1 kHz")
    axis.axhline(NOISE_LIMIT_NV, color="C3", linestyle="--", linewidth=1, label=f"{NOISE_LIMIT_NV} nV/rtHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(fontsize=8)
    axis.set_title(f"Input-referred noise, .noise ({origin.label()})", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    save(figure, "noise.png")
    return rows


def step():
    out = ROOT / folder("model", "tt")
    origin = source("model", "tt")
    run = curves.nominal(out, "model", "tt")
    transistor = curves.step_wave(run.folder / "step_transistor.dat")
    model = curves.step_wave(run.folder / "step_model.dat")
    logs = [run.folder / name for name in ("command.log", "run.log", "post.log") if (run.folder / name).exists()]
    printed = {name: value for path in logs for name, value in curves.printed(path).items()}
    if "settling_error_pct" not in printed:
        raise MeasureError(f"{run.folder}: no printed figure settling_error_pct")
    units = {"_pct": "%", "_us": "us"}
    settling = {name: value for name, value in printed.items() if "settl" in name}
    rows = []
    for name, value in settling.items():
        netlist = "model" if "_model_" in name or "_committed_" in name else origin.netlist
        if name.endswith("error_pct"):
            netlist = f"model against {origin.netlist}"
        rows.append(row("step", name, value, units.get(name[name.rfind("_"):], ""), replace(origin, netlist=netlist)))
    errors = [value for name, value in settling.items()
              if name.endswith("settling_error_pct") and not name.startswith("committed_")]

    figure, (axis,) = new_figure()
    for (time, out), style, label in ((transistor, "-", f"transistors ({origin.netlist})"),
                                      (model, "--", "Verilog-A model")):
        shown = time >= STEP_VIEW_S
        if not np.any(shown):
            raise MeasureError(f"{run.folder}: the step run ends before {STEP_VIEW_S * 1e6:g} us")
        axis.plot(time[shown] * 1e6, out[shown], style, label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    text = ", ".join(f"{value:.1f}" for value in errors)
    axis.legend(fontsize=8, title=f"1% settling error {text} %", title_fontsize=8)
    axis.set_title(f"Gain-of-10 step ({channel_label()}model, tt, {origin.netlist} and model)", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, "step.png")
    return rows


PLOTS = {"transfer": (transfer, ["channel"]), "openloop": (openloop, ["openloop"]),
         "offset_histogram": (offset_histogram, ["offset"]), "cmrr_spread": (cmrr_spread, ["cmrr"]),
         "noise": (noise, ["noise_curve"]), "step": (step, ["model"])}


# runs

def simulate_all(runs):
    failures = {}

    def one(bench, corner):
        try:
            curves.simulate(bench, corner, folder(bench, corner), side=SIDE)
        except MeasureError as error:
            print(f"failed: {error}", flush=True)
            failures[bench] = str(error)

    with ThreadPoolExecutor(PARALLEL) as pool:
        for future in [pool.submit(one, bench, corner) for bench, corner in runs]:
            future.result()
    return failures


def main(arguments):
    global SIDE
    parser = argparse.ArgumentParser(description="Run the benches behind the datasheet curves and plot them.")
    parser.add_argument("--side", choices=list(curves.SIDES), default="low", help="low-side or high-side channel")
    parser.add_argument("--plot-only", action="store_true", help="plot from the run folders already in build/curves")
    parser.add_argument("plots", nargs="*", help=f"these plots only, of {', '.join(PLOTS)}")
    options = parser.parse_args(arguments)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")
    chosen = options.plots or list(PLOTS)
    SIDE = curves.SIDES[options.side]
    print(f"datasheet curves: {options.side} side, {SIDE.config}", flush=True)

    # benches
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    failed = {}
    if not options.plot_only:
        needed = {bench for name in chosen for bench in PLOTS[name][1]}
        runs = [(bench, corner) for bench, corner in RUNS if bench in needed]
        failed = simulate_all(runs)

    # plots
    rows, misses = [], []
    for name in chosen:
        function, benches = PLOTS[name]
        reasons = [failed[bench] for bench in benches if bench in failed]
        try:
            if reasons:
                raise MeasureError(reasons[0])
            rows += function()
        except (MeasureError, OSError) as error:
            print(f"failed: doc/{picture(name + '.png')}: {error}", flush=True)
            misses.append(name)

    # figures quoted on the plots
    figures = OUT / f"{SIDE.prefix}figures.csv"
    with open(ROOT / figures, "w", newline="") as file:
        writer = csv.DictWriter(file, ["plot", "figure", "value", "unit", "bench", "corner", "samples", "netlist"])
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {figures} ({len(rows)} figures)")

    if misses:
        print(f"datasheet curves: {len(misses)} of {len(chosen)} not made: {', '.join(misses)}")
        return 1
    print(f"datasheet curves: all {len(chosen)} made")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
