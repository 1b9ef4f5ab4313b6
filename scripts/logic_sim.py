#!/usr/bin/env python3
"""Decoder logic simulations"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "errnull_decoder.sv"
GATES = ROOT / "build" / "errnull_decoder.v"
MODEL = ROOT / "build" / "errnull_channel.osdi"
KIT = "ihp-sg13g2"
MODEL_OFFSETS_MV = (0.8, -0.8)

sys.path.insert(0, str(ROOT))
from errnull.kit import KitError, spiceinit  # noqa: E402


class SimulationError(Exception):
    pass


def log(message):
    print(f"logic_sim: {message}", flush=True)


def require_tools(*tools):
    for tool in tools:
        if not shutil.which(tool):
            raise SimulationError(f"missing tool {tool}")


def run(command, folder, log_name):
    """Run one tool in the run folder, keep its log and return its output."""
    log(" ".join(str(part) for part in command))
    done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / log_name).write_text(output)
    if done.returncode != 0:
        print(output, flush=True)
        raise SimulationError(f"{command[0]} stopped with exit code {done.returncode}, see {folder / log_name}")
    return output


def read_bench(output, view):
    """Return the failures of the self-checking bench, each printed by name."""
    result = re.search(r"^RESULT checks (\d+) failures (\d+)$", output, re.MULTILINE)
    if not result:
        raise SimulationError(f"the {view} bench printed no result line")
    failures = re.findall(r"^FAIL .*$", output, re.MULTILINE)
    if len(failures) != int(result[2]):
        raise SimulationError(f"the {view} bench counts {result[2]} failures and prints {len(failures)}")
    for failure in failures:
        print(f"{view} bench {failure}", flush=True)
    log(f"{view} bench: {result[1]} checks, {result[2]} failures")
    return int(result[2])


def read_reset(output, view):
    """Return the count of unknown or floating output samples after the first reset."""
    result = re.search(r"^RESULT samples (\d+) unknowns (\d+)$", output, re.MULTILINE)
    if not result:
        raise SimulationError(f"the {view} reset test printed no result line")
    if int(result[1]) == 0:
        raise SimulationError(f"the {view} reset test took no samples")
    for line in re.findall(r"^UNKNOWN .*$", output, re.MULTILINE):
        print(f"{view} reset {line}", flush=True)
    log(f"{view} reset test: {result[1]} samples, {result[2]} unknown")
    return int(result[2])


def read_modes(output):
    """Return the failed mode checks by name from the ngspice log."""
    if not re.search(r"^MODES checks done", output, re.MULTILINE):
        raise SimulationError("the mode deck printed no result lines")
    failed = []
    checks = re.findall(r"^CHECK (\S+) (\S+) (\S+) (\S+)$", output, re.MULTILINE)
    levels = re.findall(r"^LEVEL (\S+) (\S+) (\S+) ([01])$", output, re.MULTILINE)
    supply = re.search(r"^LEVEL vdd (\S+)$", output, re.MULTILINE)
    if not checks or not levels or not supply:
        raise SimulationError("the mode deck printed no checks or no shifter levels")
    try:
        vdd = float(supply[1])
        for name, value, least, most in checks:
            value, least, most = float(value), float(least), float(most)
            verdict = "pass" if least <= value <= most else "FAIL"
            print(f"modes {verdict} {name} = {value:.4g}, from {least:g} to {most:g}", flush=True)
            if verdict != "pass":
                failed.append(name)
        for mode, pin, value, expected in levels:
            share = float(value) / vdd
            good = share > 0.9 if expected == "1" else share < 0.1
            state = "high" if expected == "1" else "low"
            if not good:
                print(f"modes FAIL {mode} {pin} should be {state}, at {share:.2f} VDD", flush=True)
                failed.append(f"{mode}_{pin}")
    except ValueError as error:
        raise SimulationError(f"the mode deck printed a value that is not a number: {error}") from None
    log(f"mode deck: {len(checks)} checks, {len(levels)} shifter levels, {len(failed)} failures")
    return failed


def compile_and_run(sources, top, folder, name, extra=()):
    vvp = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *extra, "-s", top, "-o", vvp, *sources], folder, f"{name}.compile.log")
    return run(["vvp", "-n", vvp], folder, f"{name}.log")


def kit_cell_sources():
    """Return the kit's cell Verilog, which the gate netlist needs."""
    folder = Path(os.environ["PDK_ROOT"]) / KIT / "libs.ref/sg13g2_stdcell/verilog"
    sources = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in sources:
        if not path.is_file():
            raise SimulationError(f"missing kit file {path}")
    return sources


def write_spice_inputs(folder, model):
    """Put signoff's header and cell netlists and the kit's start-up file into the run folder."""
    for name, local in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        given = os.environ.get(name, "").strip()
        if not given or not Path(given).is_file():
            raise SimulationError(f"{name} names no file; run the bench through signoff (make logic)")
        if Path(given).resolve() != (folder / local).resolve():
            shutil.copyfile(given, folder / local)
    try:
        spiceinit(folder, osdi=[model])
    except KitError as error:
        raise SimulationError(str(error)) from None


def main():
    parser = argparse.ArgumentParser(description="Decoder bench, reset test and mode check")
    parser.add_argument("--model", type=Path, default=MODEL, help="compiled channel model")
    arguments = parser.parse_args()

    require_tools("iverilog", "vvp", "ngspice")
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")
    for path in (RTL, GATES):
        if not path.is_file():
            raise SimulationError(f"missing {path}; run make decoder")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = (Path(signoff_dir) / "logic" if signoff_dir else ROOT / "build" / "logic").resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    log(f"running in {folder}")

    # self-checking bench on the RTL and on the gates
    bench = BENCHES / "errnull_decoder_bench.sv"
    gates = [GATES, *kit_cell_sources()]
    failures = read_bench(compile_and_run([bench, RTL], "errnull_decoder_bench", folder, "bench_rtl"), "rtl")
    failures += read_bench(compile_and_run([bench, *gates], "errnull_decoder_bench", folder, "bench_gates",
                                           ["-gno-specify"]), "gates")

    # reset test on the RTL and on the gates
    reset = BENCHES / "errnull_decoder_reset.sv"
    unknowns = read_reset(compile_and_run([reset, RTL], "errnull_decoder_reset", folder, "reset_rtl"), "rtl")
    unknowns += read_reset(compile_and_run([reset, *gates], "errnull_decoder_reset", folder, "reset_gates",
                                           ["-gno-specify"]), "gates")

    # mode check in ngspice with the RTL under d_cosim
    wrapper = BENCHES / "errnull_decoder_cosim.sv"
    run(["iverilog", "-g2012", "-s", "errnull_decoder_cosim", "-o", "errnull_decoder_cosim.vvp", wrapper, RTL],
        folder, "cosim.compile.log")
    for name in ("errnull_decoder_modes.sp", "errnull_decoder_tester.vec"):
        shutil.copyfile(BENCHES / name, folder / name)
    write_spice_inputs(folder, arguments.model.resolve())

    # once for each sign of the model's offset, which the offset-mode reading must return
    for offset_mv in MODEL_OFFSETS_MV:
        (folder / "model_offset.spice").write_text(
            f".param model_vos={offset_mv / 1e3:g}\n.csparam model_vos_mv={offset_mv:g}\n")
        log(f"mode deck with a model offset of {offset_mv:+g} mV")
        output = run(["ngspice", "-b", "errnull_decoder_modes.sp"], folder, f"modes_{offset_mv:+g}mv.log")
        if re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", output, re.MULTILINE):
            print(output, flush=True)
            raise SimulationError("ngspice reported an error in the mode deck")
        failures += len(read_modes(output))

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"logic_sim: error: {error}", file=sys.stderr)
        sys.exit(1)
