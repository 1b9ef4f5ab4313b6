"""Post script tests through a subprocess."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LOOP = ["frequency", "loop", "loop"]


def post(bench, folder, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    environment.update({"SIGNOFF_" + name.upper(): str(value) for name, value in settings.items()})
    return subprocess.run([sys.executable, "-m", "errnull.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines), result.stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# channel

def test_channel(tmp_path, write_table, channel_wave):
    wave = channel_wave([-0.1, -0.05, 0.0, 0.05, 0.1], [0, 0, 0, 0, -4e-3], gain=9.99)
    write_table(tmp_path / "channel.dat", ["time", "out", "vsense", "vref"], np.column_stack(wave))
    result = figures(post("channel", tmp_path))

    # -4 mV at +100 mV tilts the fit by 4e-3 * 0.1 / 0.025 = 0.016
    assert list(result) == ["error_pct_fs", "gain", "gain_error_pct"]
    assert result["gain"] == pytest.approx(9.974, rel=1e-5)
    assert result["gain_error_pct"] == pytest.approx(-0.26, abs=1e-3)
    assert result["error_pct_fs"] == pytest.approx(0.25, abs=1e-3)


def test_channel_missing_column(tmp_path, write_table, channel_wave):
    time, out, vsense, _ = channel_wave([-0.1, 0.0, 0.1], [0] * 3, gain=10)
    write_table(tmp_path / "channel.dat", ["time", "out", "vsense"], np.column_stack([time, out, vsense]))
    failed(post("channel", tmp_path), "no column vref")


def test_channel_too_few_plateaus(tmp_path, write_table, channel_wave):
    wave = channel_wave([-0.1, 0.1], [0] * 2, gain=10)
    write_table(tmp_path / "channel.dat", ["time", "out", "vsense", "vref"], np.column_stack(wave))
    failed(post("channel", tmp_path), "distinct vsense plateaus")


# openloop

def write_loops(folder, write_table, two_pole, skip=None):
    loops = {"openloop.dat": two_pole(), "openloop_offset.dat": two_pole(second=0.8e6),
             "clamp.dat": two_pole(dc_gain=3e3)}
    for name, (frequency, loop, _, _) in loops.items():
        if name != skip:
            write_table(folder / name, LOOP, np.column_stack([frequency, loop.real, loop.imag]))
    return {name: (ugb, pm) for name, (_, _, ugb, pm) in loops.items()}


def test_openloop(tmp_path, write_table, two_pole):
    known = write_loops(tmp_path, write_table, two_pole)
    result = figures(post("openloop", tmp_path))
    assert list(result) == ["gain_db", "ugb_mhz", "pm_deg", "pm_offset_mode_deg", "pm_clamp_deg"]
    assert result["gain_db"] == pytest.approx(80, abs=1e-3)
    assert result["ugb_mhz"] == pytest.approx(known["openloop.dat"][0] / 1e6, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(known["openloop.dat"][1], abs=0.05)
    assert result["pm_offset_mode_deg"] == pytest.approx(known["openloop_offset.dat"][1], abs=0.05)
    assert result["pm_clamp_deg"] == pytest.approx(known["clamp.dat"][1], abs=0.05)
    assert result["pm_offset_mode_deg"] < result["pm_deg"] < result["pm_clamp_deg"]


@pytest.mark.parametrize("skip", ["openloop.dat", "openloop_offset.dat", "clamp.dat"])
def test_openloop_missing_file(tmp_path, write_table, two_pole, skip):
    write_loops(tmp_path, write_table, two_pole, skip=skip)
    failed(post("openloop", tmp_path), skip)


def test_openloop_never_crosses(tmp_path, write_table, two_pole):
    write_loops(tmp_path, write_table, two_pole)
    frequency, loop, _, _ = two_pole(highest=1e4)
    write_table(tmp_path / "clamp.dat", LOOP, np.column_stack([frequency, loop.real, loop.imag]))
    failed(post("openloop", tmp_path), "stays above 1")


def test_openloop_real_loop_column(tmp_path, write_table, two_pole):
    write_loops(tmp_path, write_table, two_pole)
    frequency, loop, _, _ = two_pole()
    write_table(tmp_path / "openloop.dat", ["frequency", "loop"], np.column_stack([frequency, np.abs(loop)]))
    failed(post("openloop", tmp_path), "column loop is not complex")


# cmrr

def write_cmrr(path, write_table, decibels, frequency=100.0):
    # one block per common mode, as appendwrite leaves them
    ratio = 10 ** (np.array(decibels) / 20) * np.exp(-0.3j)
    blocks = [[[frequency, value.real, value.imag]] for value in ratio]
    write_table(path, ["frequency", "ratio", "ratio"], *blocks)


@pytest.mark.parametrize("decibels", [[86, 97, 104], [104, 97, 86]], ids=["lowest_first", "lowest_last"])
def test_cmrr(tmp_path, write_table, decibels):
    write_cmrr(tmp_path / "cmrr.dat", write_table, decibels)
    result = figures(post("cmrr", tmp_path, cmrr_bar_db=80, cmrr_stretch_db=90))
    assert result == pytest.approx({"cmrr_min_db": 86, "meets_bar": 1, "meets_stretch": 0}, abs=1e-4)


def test_cmrr_missing_bar(tmp_path, write_table):
    write_cmrr(tmp_path / "cmrr.dat", write_table, [90, 95])
    failed(post("cmrr", tmp_path, cmrr_stretch_db=90), "SIGNOFF_CMRR_BAR_DB is not set")


def test_cmrr_bar_not_a_number(tmp_path, write_table):
    write_cmrr(tmp_path / "cmrr.dat", write_table, [90, 95])
    failed(post("cmrr", tmp_path, cmrr_bar_db="80dB", cmrr_stretch_db=90), "not a finite number")


def test_cmrr_wrong_frequency(tmp_path, write_table):
    write_cmrr(tmp_path / "cmrr.dat", write_table, [90, 95], frequency=1e3)
    failed(post("cmrr", tmp_path, cmrr_bar_db=80, cmrr_stretch_db=90), "100 Hz")


# drift

@pytest.mark.parametrize("temperature", [[125, 27, -40], [-40, 27, 125]], ids=["hot_first", "cold_first"])
def test_drift(tmp_path, write_table, temperature):
    vos = [250e-6 + 0.4e-6 * (value - 27) for value in temperature]
    write_table(tmp_path / "drift.dat", ["temp-sweep", "vos"], np.column_stack([temperature, vos]))
    result = figures(post("drift", tmp_path, drift_stretch_uv_per_c=0.5))
    assert result == pytest.approx({"drift_uv_per_c": 0.4, "meets_stretch": 1}, abs=1e-6)


def test_drift_nan(tmp_path):
    (tmp_path / "drift.dat").write_text(" temp-sweep      vos            \n-4.0e+01  nan\n 1.25e+02  1.0e-04\n")
    failed(post("drift", tmp_path, drift_stretch_uv_per_c=0.5), "not a finite number")


# environment

def test_missing_run_folder():
    failed(post("drift", None, drift_stretch_uv_per_c=0.5), "SIGNOFF_DIR is not set")


def test_missing_table(tmp_path):
    failed(post("channel", tmp_path), "channel.dat: cannot read")


def test_empty_table(tmp_path):
    (tmp_path / "channel.dat").write_text("")
    failed(post("channel", tmp_path), "empty file")


def test_unknown_bench(tmp_path):
    failed(post("noise", tmp_path), "usage")
