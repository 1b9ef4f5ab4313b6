"""Model records"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from errnull import curves  # noqa: E402
from errnull.records import (coherent_record, read_record, read_transfer, spectrum_figures,  # noqa: E402
                             transfer_figures)
from errnull.tables import MeasureError  # noqa: E402

OUT = Path("build/records")
VA = Path("model/errnull_channel.va")
OSDI = Path("build/errnull_channel.osdi")
MODULE = "errnull_channel_model"
DOC = Path("doc/model_records.rst")
PNG = Path("doc/spectrum.png")
CORNER = "tt"
RSHUNT = 10e-3
SWEEP_A = (-11.0, 11.0, 0.1)
SINE_HZ = 1e3
SINE_A = 10.0
CYCLES = 7
POINTS = 4096
LEAD_S = 1e-3
STEP_S = 0.25e-6
HARMONICS = 10
RELTOL = 1e-6
CHECK_RELTOL = 1e-4
AGREEMENT_DB = 3.0
SPAN = 2.0
TIMEOUT_S = 600
LARGEST_PNG = 80_000

DECK = """\
* model {title}

.include {root}/benches/loads.spice
.model channel {module}
{parameters}
.option reltol={reltol}
.temp {temp}

* supply, reference current and VREF
VDD vdd 0 {vdd}
IBIAS 0 ib 10u
VREFS vrefs 0 1.2
RVREF vrefs vref 100

* shunt through its traces
ISHUNT 0 shunt {drive}
RSHUNT shunt 0 {rshunt}
RTRACEP shunt sense_p 0.5
RTRACEN 0 sense_n 0.5

* mode pins low for normal mode, ADC and tester pad on the outputs
Nchannel vdd 0 sense_p sense_n vref ib out atest 0 0 0 0 channel
Xadc out 0 errnull_adc
CATEST atest 0 2p

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
let vsense = v(shunt)
let out = v(out)
let vref = v(vrefs)
wrdata {data} vsense out vref
.endc
.end
"""


class Record:
    def __init__(self, name, title):
        self.name = name
        self.title = title
        self.figures = []
        self.error = None

    def add(self, label, text):
        self.figures.append((label, text))


# model and its parameters

def check_model():
    source, target = ROOT / VA, ROOT / OSDI
    if not source.exists():
        raise MeasureError(f"{VA} does not exist")
    if not target.exists() or target.stat().st_mtime < source.stat().st_mtime:
        raise MeasureError(f"{OSDI} is missing or older than {VA} (make model builds it)")
    print(f"using {OSDI}", flush=True)


def declared_parameters():
    text = (ROOT / VA).read_text()
    return set(re.findall(r"^\s*parameter\s+real\s+(\w+)", text, re.MULTILINE))


def model_parameters(reuse):
    out = OUT / f"model_{CORNER}"
    if not reuse:
        curves.simulate("model", CORNER, out)
    run = curves.nominal(ROOT / out, "model", CORNER)
    path = run.folder / "model_params.json"
    try:
        fit = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    parameters = fit.get("parameters") if isinstance(fit, dict) else None
    if not isinstance(parameters, dict) or not parameters:
        raise MeasureError(f"{path}: no table of parameters")
    if fit.get("corner") != CORNER:
        raise MeasureError(f"{path}: fitted at {fit.get('corner')}, not {CORNER}")

    # every entry must be a number that the module declares
    known = declared_parameters()
    for name, value in parameters.items():
        if name not in known:
            raise MeasureError(f"{path}: {name} is not a parameter of {MODULE}")
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise MeasureError(f"{path}: {name} = {value!r} is not a finite number")
    source = os.path.relpath(path, ROOT)
    print(f"read {len(parameters)} parameters from {source}", flush=True)
    return parameters, source


# decks

def run_deck(name, title, drive, analysis, parameters, data, reltol=RELTOL):
    folder = ROOT / OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / data).unlink(missing_ok=True)
    settings = curves.corner(CORNER)
    lines = "\n".join(f"+ {key}={value:.9g}" for key, value in sorted(parameters.items()))
    deck = DECK.format(title=title, root=ROOT, module=MODULE, parameters=lines, temp=settings["temp"],
                       vdd=settings["vdd"], drive=drive, rshunt=RSHUNT, osdi=ROOT / OSDI,
                       analysis=analysis, data=data, reltol=f"{reltol:g}")
    (folder / "run.sp").write_text(deck)

    print(f"running {OUT / name / 'run.sp'}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran over {TIMEOUT_S} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{name}: ngspice exited {result.returncode}: {' / '.join(errors[:2])}")
    return folder / data


def transfer(parameters, record):
    start, stop, step = SWEEP_A
    path = run_deck("transfer", f"transfer: shunt from {start * RSHUNT * 1e3:g} mV to {stop * RSHUNT * 1e3:g} mV",
                    "dc 0", f"dc ISHUNT {start:g} {stop:g} {step:g}", parameters, "transfer.dat")
    vsense, out, vref = read_transfer(path)
    if len(vsense) != round((stop - start) / step) + 1:
        raise MeasureError(f"{path}: {len(vsense)} points, {round((stop - start) / step) + 1} swept")
    figures = transfer_figures(vsense, out, vref, span=SPAN)

    def clip(value):
        return "none within the sweep" if value is None else f"{value * 1e3:+.0f} mV"

    record.add("Gain (best fit over +-100 mV)", f"{figures['gain']:.5f}")
    record.add("Gain error against 10", f"{figures['gain_error_pct']:+.4f} %")
    record.add("Output offset of the fitted line at 0 mV", f"{figures['offset_v'] * 1e3:+.3f} mV")
    record.add("Integral nonlinearity over +-100 mV",
               f"{figures['inl_pct_fs']:.2g} %FS at {figures['inl_at_v'] * 1e3:+.0f} mV")
    record.add("Clip point, positive end (1 %FS off the line)", clip(figures["clip_high_v"]))
    record.add("Clip point, negative end (1 %FS off the line)", clip(figures["clip_low_v"]))
    print(f"transfer: gain error {figures['gain_error_pct']:+.4f} %, INL {figures['inl_pct_fs']:.2g} %FS,"
          f" clips {clip(figures['clip_low_v'])} and {clip(figures['clip_high_v'])}", flush=True)


def sine_record(parameters, name, reltol):
    stop = LEAD_S + CYCLES / SINE_HZ
    path = run_deck(name, f"spectrum: {SINE_HZ:g} Hz sine of +-{SINE_A * RSHUNT * 1e3:g} mV at the shunt",
                    f"dc 0 sin(0 {SINE_A:g} {SINE_HZ:g})", f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
                    parameters, "spectrum.dat", reltol)
    time, vsense, out = read_record(path, ["vsense", "out"])
    return (coherent_record(time, out, SINE_HZ, CYCLES, POINTS),
            coherent_record(time, vsense, SINE_HZ, CYCLES, POINTS))


def spectrum(parameters, record):
    output, floor = sine_record(parameters, "spectrum", RELTOL)
    figures = spectrum_figures(output, CYCLES, HARMONICS)
    reference = spectrum_figures(floor, CYCLES, HARMONICS)
    rate = POINTS * SINE_HZ / CYCLES

    # The same record at a looser tolerance shows whether the distortion is the solver's.
    check = spectrum_figures(sine_record(parameters, "spectrum_check", CHECK_RELTOL)[0], CYCLES, HARMONICS)
    if abs(check["thd_db"] - figures["thd_db"]) > AGREEMENT_DB:
        raise MeasureError(f"THD is {figures['thd_db']:.1f} dB at reltol {RELTOL:g} and {check['thd_db']:.1f} dB"
                           f" at {CHECK_RELTOL:g}, so it is set by the solver, not by the model")

    record.add("Sample rate of the record", f"{rate / 1e3:.2f} kS/s")
    record.add("Output amplitude", f"{figures['amplitude']:.5f} V")
    record.add(f"THD, harmonics 2 to {HARMONICS}", f"{figures['thd_db']:.1f} dB")
    spur_khz = figures["spur_bin"] * SINE_HZ / CYCLES / 1e3
    record.add("SFDR", f"{figures['sfdr_db']:.1f} dB, largest spur at {spur_khz:.3g} kHz")
    record.add("THD of the shunt voltage itself (floor of the method)", f"{reference['thd_db']:.1f} dB")
    record.add(f"THD at reltol {short(CHECK_RELTOL)} (solver check)", f"{check['thd_db']:.1f} dB")
    print(f"spectrum: THD {figures['thd_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB,"
          f" floor {reference['thd_db']:.1f} dB", flush=True)
    plot_spectrum(output, floor)


def plot_spectrum(output, floor):
    frequency = np.fft.rfftfreq(POINTS, CYCLES / SINE_HZ / POINTS)
    figure, axis = plt.subplots(figsize=(6, 4))
    for samples, style, label in ((output, "-", "OUT"), (floor, ":", "shunt voltage (floor of the method)")):
        amplitude = np.abs(np.fft.rfft(samples)) / POINTS * 2
        relative = 20 * np.log10(np.maximum(amplitude / amplitude[CYCLES], 1e-20))
        axis.plot(frequency[1:] / 1e3, relative[1:], style, linewidth=0.8, label=label)
    axis.set_xscale("log")
    axis.set_ylim(bottom=-220, top=10)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("amplitude (dBc)")
    axis.legend(fontsize=8)
    axis.set_title(f"Output spectrum, {SINE_HZ / 1e3:g} kHz sine of +-100 mV (model, {CORNER}, {CYCLES} cycles,"
                   f" {POINTS} points)", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(ROOT / PNG, dpi=100)
    plt.close(figure)
    size = (ROOT / PNG).stat().st_size
    if size > LARGEST_PNG:
        raise MeasureError(f"{PNG}: {size} bytes, over {LARGEST_PNG}")
    print(f"wrote {PNG} ({size // 1000} kB)", flush=True)


# document

def short(value):
    return f"{value:g}".replace("e-0", "e-")


def table(rows, headings):
    widths = [max(len(text) for text in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(headings, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def write_document(records, parameters, source):
    settings = curves.corner(CORNER)
    lines = [
        f".. Generated by scripts/model_records.py (make records) from the model bench's run at {CORNER}"
        f" ({source}). Do not edit.",
        "",
        "Model records",
        "=============",
        "",
        "The records below are too long for CI, so they run on the Verilog-A model of the channel"
        f" ({MODULE}) rather than on the transistors. The model takes the parameters that the model bench"
        f" fitted to the transistors at {CORNER} ({settings['vdd']:g} V, {settings['temp']:g} C). Each record is a"
        " plain ngspice deck with the loads of the channel bench: the shunt of 10 mOhm reaches SENSE_P and"
        " SENSE_N through 0.5 Ohm traces, VREF (1.2 V) has 100 Ohm of source resistance, and OUT drives"
        " 20 pF in parallel with 100 kOhm. The mode pins are low, so the channel is in normal mode.",
        "",
        "You run the records with ``make records``, which reruns the model bench at tt, rewrites this page and"
        " ``doc/spectrum.png``, and exits non-zero when a record fails. Every figure on this page comes from"
        " the model.",
        "",
        "Note that the model describes the loop's gain and poles, the slew rates, the swing and the network"
        " ratios. It has no term for the weak nonlinearity of the transistors inside the swing, so the INL and"
        " THD below show the linearity of the model with its loads, not a prediction for the transistors.",
        "",
    ]
    for record in records:
        lines += [record.title, "-" * len(record.title), ""]
        if record.error:
            lines += [f"This record failed: {record.error}", ""]
            continue
        lines += [table(record.figures, ["Figure", "Value"]), ""]
        if record.name == "transfer":
            lines += ["The shunt current is swept from -11 A to +11 A in steps of 0.1 A, which moves the shunt"
                      " voltage from -110 mV to +110 mV in 1 mV steps. The line is fitted to OUT - VREF over"
                      " +-100 mV, and the nonlinearity is given as a share of the 2 V output span. A clip point"
                      " is the first step, counted out from 0 mV, at which OUT leaves the line by more than"
                      " 1 %FS (20 mV). The offset is read against the VREF source, so it holds the drop of the"
                      " network's current across the 100 Ohm of VREF.", ""]
        if record.name == "spectrum":
            lines += [f"The shunt current is a {SINE_A:g} A sine at {SINE_HZ / 1e3:g} kHz, so the shunt voltage"
                      f" swings +-{SINE_A * RSHUNT * 1e3:g} mV. The transient runs at reltol {short(RELTOL)} with a"
                      " largest step"
                      f" of {STEP_S * 1e6:g} us. Its last {CYCLES / SINE_HZ * 1e3:g} ms are resampled by cubic spline"
                      f" onto {POINTS} even points, which hold exactly {CYCLES} cycles, so every harmonic falls into"
                      f" one bin and no window is needed. THD sums harmonics 2 to {HARMONICS}. The shunt voltage goes"
                      " through the same resampling and FFT, and its THD is the floor of the method. The record is"
                      f" repeated at reltol {short(CHECK_RELTOL)}, and it fails when the two THD figures differ by more"
                      f" than {AGREEMENT_DB:g} dB, because the distortion would then be the solver's.", "",
                      ".. image:: spectrum.png", "   :alt: output spectrum of the model", ""]

    if parameters:
        lines += ["Model parameters", "----------------", "",
                  f"These are the parameters of {MODULE} as the model bench fitted them at {CORNER}.", "",
                  table([(name, f"{value:.6g}") for name, value in sorted(parameters.items())],
                        ["Parameter", "Value"]), ""]
    (ROOT / DOC).write_text("\n".join(lines))
    print(f"wrote {DOC}", flush=True)


def main(arguments):
    parser = argparse.ArgumentParser(description="Long records of the channel on its Verilog-A model.")
    parser.add_argument("--reuse", action="store_true",
                        help="take the parameters from the model run already in build/records")
    options = parser.parse_args(arguments)

    # model
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    records = [Record("transfer", "Transfer from -110 mV to +110 mV"), Record("spectrum", "Spectrum of a 1 kHz sine")]
    try:
        check_model()
        parameters, source = model_parameters(options.reuse)
    except MeasureError as error:
        print(f"failed: the model: {error}", flush=True)
        for record in records:
            record.error = f"the model could not be prepared ({error})."
        write_document(records, {}, "no run")
        return 1

    # records
    for record, function in zip(records, (transfer, spectrum)):
        try:
            function(parameters, record)
        except (MeasureError, OSError) as error:
            print(f"failed: {record.name}: {error}", flush=True)
            record.error = f"{error}."
    write_document(records, parameters, source)

    misses = [record.name for record in records if record.error]
    if misses:
        print(f"model records: {len(misses)} of {len(records)} failed: {', '.join(misses)}")
        return 1
    print(f"model records: all {len(records)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
