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
CELLS = ("errnull_lvlshift", "errnull_pulldown")
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TYPICAL_LIBS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                ("cornerCAP.lib", "cap_typ"), ("cornerDIO.lib", "dio_tt"))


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
    """Put the header, cell netlists and start-up file for ngspice into the run folder."""
    pdk = Path(os.environ["PDK_ROOT"]) / KIT
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    given_header = os.environ.get("SIGNOFF_HEADER")
    given_cells = os.environ.get("SIGNOFF_NETLIST")
    if given_header and given_cells:
        for given, local in ((given_header, header), (given_cells, cells)):
            if Path(given).resolve() != local.resolve():
                shutil.copyfile(given, local)
    else:
        # typical corner, as signoff's header gives it
        lines = ["* tt"]
        lines += [f".lib {pdk}/libs.tech/ngspice/models/{name} {section}" for name, section in TYPICAL_LIBS]
        lines += [".option seed=1 reltol=1e-4 method=gear", ".temp 27", ".param vdd=3.3", ".param vdd_core=1.2"]
        header.write_text("\n".join(lines) + "\n")
        netlists = [ROOT / "build" / f"{cell}.spice" for cell in CELLS]
        for path in netlists:
            if not path.is_file():
                raise SimulationError(f"missing cell netlist {path}; run make netlists")
        cells.write_text("".join(path.read_text() for path in netlists))

    # start-up file with the kit's and the model's compiled Verilog-A
    osdi = [pdk / "libs.tech/ngspice/osdi" / name for name in KIT_OSDI] + [model]
    for path in osdi:
        if not path.is_file():
            raise SimulationError(f"missing compiled model {path}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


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
    output = run(["ngspice", "-b", "errnull_decoder_modes.sp"], folder, "modes.log")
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
