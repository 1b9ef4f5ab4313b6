"""Post script tests through a subprocess."""


import numpy as np
import pytest

import postrun
from postrun import failed, figures

LOOP = ["frequency", "loop", "loop"]


def post(bench, folder, **settings):
    return postrun.post("errnull.post", folder, bench, **settings)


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

def injections(loop, frequency, source, load_capacitance):
    # voltage and current return ratios of a loop broken between a source and a capacitive load
    load = 110e3 / (1 + 1j * 2 * np.pi * frequency * 110e3 * load_capacitance)
    voltage = loop * (1 + source / load) + source / load
    current = loop * (1 + load / source) + load / source
    return voltage, current


def write_loops(folder, write_table, two_pole, skip=None):
    known = {}
    for name, second, source in (("openloop.dat", 1.5e6, 50.0), ("openloop_offset.dat", 0.8e6, 2e3)):
        frequency, loop, ugb, pm = two_pole(second=second)
        loop = loop / (1 + 1j * frequency / 30e6)
        voltage, current = injections(loop, frequency, source, 20e-12)
        known[name] = (loop, frequency)
        if name != skip:
            write_table(folder / name, ["frequency", "voltage", "voltage", "current", "current"],
                        np.column_stack([frequency, voltage.real, voltage.imag, current.real, current.imag]))
    frequency, loop, _, _ = two_pole(dc_gain=3e3)
    known["clamp.dat"] = (loop, frequency)
    if skip != "clamp.dat":
        write_table(folder / "clamp.dat", LOOP, np.column_stack([frequency, loop.real, loop.imag]))
    return known


def crossing(loop, frequency):
    # dense evaluation of |loop| = 1, independent of the measurement's interpolation
    dense = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), 400001)
    values = np.interp(np.log10(dense), np.log10(frequency), np.log10(np.abs(loop)))
    phase = np.interp(np.log10(dense), np.log10(frequency), np.unwrap(np.angle(loop)))
    index = np.flatnonzero(values <= 0)[0]
    return dense[index], 180 + np.degrees(phase[index])


def test_openloop(tmp_path, write_table, two_pole):
    known = write_loops(tmp_path, write_table, two_pole)
    result = figures(post("openloop", tmp_path))
    assert list(result) == ["gain_db", "ugb_mhz", "pm_deg", "gm_db", "pm_voltage_only_deg", "pm_offset_mode_deg",
                            "gm_offset_mode_db", "pm_offset_mode_voltage_only_deg", "pm_clamp_deg"]
    assert result["gain_db"] == pytest.approx(80, abs=1e-3)
    ugb, pm = crossing(*known["openloop.dat"])
    assert result["ugb_mhz"] == pytest.approx(ugb / 1e6, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(pm, abs=0.1)
    _, pm_offset = crossing(*known["openloop_offset.dat"])
    assert result["pm_offset_mode_deg"] == pytest.approx(pm_offset, abs=0.1)
    assert result["pm_clamp_deg"] == pytest.approx(crossing(*known["clamp.dat"])[1], abs=0.1)
    assert result["pm_offset_mode_deg"] < result["pm_deg"] < result["pm_clamp_deg"]

    # 2 kOhm of source beside the load moves the voltage-only reading; 50 Ohm barely does
    assert abs(result["pm_offset_mode_voltage_only_deg"] - result["pm_offset_mode_deg"]) > 1
    assert result["pm_voltage_only_deg"] == pytest.approx(result["pm_deg"], abs=0.5)
    assert 10 < result["gm_offset_mode_db"] < result["gm_db"]


@pytest.mark.parametrize("skip", ["openloop.dat", "openloop_offset.dat", "clamp.dat"])
def test_openloop_missing_file(tmp_path, write_table, two_pole, skip):
    write_loops(tmp_path, write_table, two_pole, skip=skip)
    failed(post("openloop", tmp_path), skip)


def test_openloop_never_crosses(tmp_path, write_table, two_pole):
    write_loops(tmp_path, write_table, two_pole)
    frequency, loop, _, _ = two_pole(highest=1e4)
    write_table(tmp_path / "clamp.dat", LOOP, np.column_stack([frequency, loop.real, loop.imag]))
    failed(post("openloop", tmp_path), "stays above 1")


def test_openloop_real_current_column(tmp_path, write_table, two_pole):
    write_loops(tmp_path, write_table, two_pole)
    frequency, loop, _, _ = two_pole()
    write_table(tmp_path / "openloop.dat", ["frequency", "voltage", "voltage", "current"],
                np.column_stack([frequency, loop.real, loop.imag, np.abs(loop)]))
    failed(post("openloop", tmp_path), "column current is not complex")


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

@pytest.mark.parametrize("temperature", [[125, 92, 59, 26, -7, -40], [-40, -7, 26, 59, 92, 125]], ids=["hot_first", "cold_first"])
def test_drift(tmp_path, write_table, temperature):
    vos = [250e-6 + 0.4e-6 * (value - 27) for value in temperature]
    write_table(tmp_path / "drift.dat", ["temp-sweep", "vos"], np.column_stack([temperature, vos]))
    result = figures(post("drift", tmp_path, drift_stretch_uv_per_c=0.5))
    assert result == pytest.approx({"drift_uv_per_c": 0.4, "meets_stretch": 1}, abs=1e-6)


def test_drift_nan(tmp_path):
    rows = "".join(f" {temperature:.2e}  1.0e-04\n" for temperature in (-7, 26, 59, 92, 125))
    (tmp_path / "drift.dat").write_text(" temp-sweep      vos            \n-4.0e+01  nan\n" + rows)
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
    failed(post("nosuch", tmp_path), "usage")


# noise

def write_summary(path, entries):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in entries))


# Channel gain 10: 300 nV at the output is 30 nV at the input.
SUMMARY = [
    ("frequency", 1e3),
    ("inoise_spectrum", 40e-9),
    ("onoise_n.xdut.xamp.xcore.xm1a.nsg13_hv_pmos", 200e-9),
    ("onoise_n.xdut.xamp.xcore.xm1a.nsg13_hv_pmos_flicker", 199e-9),
    ("onoise_n.xdut.xamp.xcore.xm1b.nsg13_hv_pmos", 200e-9),
    ("onoise_n.xdut.xnetwork.xr1p.nr1", 300e-9),
    ("onoise_n.xdut.xnetwork.xr1p.nr1_body thermal noise", 290e-9),
    ("onoise_n.xdut.xamp.xcore.xmig.nsg13_hv_pmos", 50e-9),
    ("onoise_rshunt", 10e-9),
    ("onoise_rshunt_thermal", 10e-9),
    ("onoise_spectrum", 400e-9),
]


def write_offset_noise(folder, write_table, level=20e-9):
    frequency = np.geomspace(0.1, 1e8, 181)
    write_table(folder / "noise_offset.dat", ["frequency", "onoise_spectrum"],
                np.column_stack([frequency, np.full(len(frequency), level)]))


@pytest.mark.parametrize("entries", [SUMMARY, SUMMARY[::-1]], ids=["as_written", "reversed"])
def test_noise_contributions(tmp_path, write_table, entries):
    write_summary(tmp_path / "noise_contrib.txt", entries)
    write_offset_noise(tmp_path, write_table)
    result = figures(post("noise", tmp_path))
    result = {name: value for name, value in result.items() if name.startswith("contribution")}

    # two pair units of 20 nV add in power to 28.28 nV
    assert list(result) == ["contribution1_xdut_xnetwork_xr1p_nv",
                            "contribution2_xdut_xamp_xcore_xm1_nv", "contribution3_xdut_xamp_xcore_xmig_nv",
                            "contribution4_rshunt_nv"]
    assert result["contribution1_xdut_xnetwork_xr1p_nv"] == pytest.approx(30.0, rel=1e-6)
    assert result["contribution2_xdut_xamp_xcore_xm1_nv"] == pytest.approx(28.284, rel=1e-4)
    assert result["contribution3_xdut_xamp_xcore_xmig_nv"] == pytest.approx(5.0, rel=1e-6)


def test_noise_without_input_noise(tmp_path):
    write_summary(tmp_path / "noise_contrib.txt", [entry for entry in SUMMARY if entry[0] != "inoise_spectrum"])
    failed(post("noise", tmp_path), "no inoise_spectrum")


def test_noise_garbled_line(tmp_path):
    write_summary(tmp_path / "noise_contrib.txt", SUMMARY)
    with open(tmp_path / "noise_contrib.txt", "a") as file:
        file.write("onoise_n.xdut.xm7 = 1.0e-0x\n")
    failed(post("noise", tmp_path), "is not 'name = number'")


def test_noise_missing_summary(tmp_path):
    failed(post("noise", tmp_path), "noise_contrib.txt: cannot read")


def test_noise_offset_readings(tmp_path, write_table):
    # 20 nV/rtHz of white noise averaged over 100 us: 20e-9/sqrt(2e-4) = 1.414 uV, the difference 2 uV
    write_summary(tmp_path / "noise_contrib.txt", SUMMARY)
    write_offset_noise(tmp_path, write_table)
    result = figures(post("noise", tmp_path))
    assert result["offset_reading_100us_uv"] == pytest.approx(1.414, rel=0.01)
    assert result["offset_difference_100us_uv"] == pytest.approx(2.0, rel=0.01)
    assert result["offset_difference_5us_uv"] == pytest.approx(2.0 * np.sqrt(20), rel=0.01)


def test_noise_without_offset_readings(tmp_path):
    write_summary(tmp_path / "noise_contrib.txt", SUMMARY)
    failed(post("noise", tmp_path), "noise_offset.dat")
