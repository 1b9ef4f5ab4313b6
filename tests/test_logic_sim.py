"""Decoder logic simulations"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches" / "logic"
SCRIPT = ROOT / "scripts" / "logic_sim.py"

specification = importlib.util.spec_from_file_location("logic_sim", SCRIPT)
logic_sim = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_sim)

MODES_LOG = """\
MODES run done
CHECK normal_out_error_mv -1.7 -20 20
CHECK bias_current_ua 12.5 9 11
LEVEL vdd 3.3
LEVEL offset OFF 3.29 1
LEVEL offset BIAS 0.01 0
LEVEL bias BIAS 1.2 1
MODES checks done
"""


def test_bench_failures_counted():
    output = "FAIL code 01, loaded: ...\nFAIL code 10, loaded: ...\nRESULT checks 40 failures 2\n"
    print("reading a bench log with two failures")
    assert logic_sim.read_bench(output, "rtl") == 2


def test_bench_without_result_fails():
    with pytest.raises(logic_sim.SimulationError, match="no result line"):
        logic_sim.read_bench("FAIL code 01\n", "rtl")


def test_bench_count_disagreeing_fails():
    with pytest.raises(logic_sim.SimulationError, match="counts 0 failures and prints 1"):
        logic_sim.read_bench("FAIL code 01\nRESULT checks 40 failures 0\n", "rtl")


def test_reset_unknowns_counted():
    output = "UNKNOWN step: ... = xxxx at 1.0 ns\nRESULT samples 900 unknowns 1\n"
    assert logic_sim.read_reset(output, "rtl") == 1


def test_reset_without_samples_or_result_fails():
    with pytest.raises(logic_sim.SimulationError, match="no samples"):
        logic_sim.read_reset("RESULT samples 0 unknowns 0\n", "rtl")
    with pytest.raises(logic_sim.SimulationError, match="no result line"):
        logic_sim.read_reset("reset test: start\n", "rtl")


def test_mode_failures_named():
    print("reading a mode log with a current out of range and a shifter low")
    failed = logic_sim.read_modes(MODES_LOG)
    assert failed == ["bias_current_ua", "bias_BIAS"]


def test_mode_log_without_end_fails():
    with pytest.raises(logic_sim.SimulationError, match="no result lines"):
        logic_sim.read_modes(MODES_LOG.replace("MODES checks done\n", ""))


def test_mode_log_with_garbled_value_fails():
    # A failed measure leaves ngspice's variable name in the echo.
    garbled = MODES_LOG.replace("CHECK bias_current_ua 12.5", "CHECK bias_current_ua $&bias_current_ua")
    with pytest.raises(logic_sim.SimulationError, match="not a number"):
        logic_sim.read_modes(garbled)


def test_swapped_codes_caught(tmp_path):
    print("running the bench on a decoder with CMRR and bias swapped")
    output = logic_sim.compile_and_run([BENCHES / "errnull_decoder_bench.sv", CASES / "logic_decoder_codes_swapped.sv"],
                                       "errnull_decoder_bench", tmp_path, "bench")
    assert logic_sim.read_bench(output, "case") > 0
    assert "FAIL code 10" in output


def test_missing_reset_caught(tmp_path):
    print("running the reset test on a decoder whose outputs have no reset")
    output = logic_sim.compile_and_run([BENCHES / "errnull_decoder_reset.sv", CASES / "logic_decoder_no_reset.sv"],
                                       "errnull_decoder_reset", tmp_path, "reset")
    assert logic_sim.read_reset(output, "case") > 0


def test_design_passes(tmp_path):
    print("running the bench and the reset test on the design")
    rtl = ROOT / "rtl" / "errnull_decoder.sv"
    bench = logic_sim.compile_and_run([BENCHES / "errnull_decoder_bench.sv", rtl], "errnull_decoder_bench",
                                      tmp_path, "bench")
    reset = logic_sim.compile_and_run([BENCHES / "errnull_decoder_reset.sv", rtl], "errnull_decoder_reset",
                                      tmp_path, "reset")
    assert logic_sim.read_bench(bench, "rtl") == 0
    assert logic_sim.read_reset(reset, "rtl") == 0


def test_missing_tool_fails(tmp_path):
    print("running with no tools on the path")
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert "missing tool" in done.stderr
    assert "failures =" not in done.stdout
