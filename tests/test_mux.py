"""Offset-mode pad agreement through a subprocess"""

import re
import shutil
from pathlib import Path

import pytest

import postrun
from postrun import failed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def run(folder):
    return postrun.post("errnull.mux", folder)


def folder_with(tmp_path, log="mux_run.log", readings="mux_readings.txt"):
    if log:
        shutil.copy(CASES / log, tmp_path / "run.log")
    if readings:
        shutil.copy(CASES / readings, tmp_path / "mux_readings.txt")
    return tmp_path


def pad_error(result):
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"pad_error_uv = \S+\n", result.stdout), result.stdout
    return float(result.stdout.split(" = ")[1])


@pytest.mark.parametrize("readings, expected", [
    ("mux_readings.txt", 2.5),
    ("mux_readings_swapped.txt", 2.5),
    ("mux_readings_opposite.txt", 7.0),
])
def test_pad_error_is_the_distance_between_readings(tmp_path, readings, expected):
    print(f"reading {readings}")
    assert pad_error(run(folder_with(tmp_path, readings=readings))) == pytest.approx(expected, rel=1e-6)


def test_transient_operating_point_fails(tmp_path):
    print("log with a transient operating point")
    failed(run(folder_with(tmp_path, log="mux_run_fallback.log")), "Transient op started")


@pytest.mark.parametrize("readings, message", [
    ("mux_readings_garbled.txt", "is not 'name = number'"),
    ("mux_readings_one.txt", "amp_vos_uv appears 0 times"),
    (None, "cannot read"),
])
def test_bad_readings_fail(tmp_path, readings, message):
    print(f"readings {readings}")
    failed(run(folder_with(tmp_path, readings=readings)), message)


def test_missing_log_fails(tmp_path):
    print("no run.log")
    failed(run(folder_with(tmp_path, log=None)), "cannot read")


def test_missing_folder_setting_fails():
    print("SIGNOFF_DIR unset")
    failed(run(None), "SIGNOFF_DIR is not set")
