"""Model record measurement tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from errnull.records import coherent_record, read_record, read_transfer, spectrum_figures, transfer_figures
from errnull.tables import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SWEEP = np.round(np.arange(-110, 111) * 1e-3, 6)
VREF = np.full_like(SWEEP, 1.2)


# transfer

@pytest.mark.parametrize("gain, error", [(10.05, 0.5), (9.95, -0.5)], ids=["high", "low"])
def test_transfer_gain_error(gain, error):
    out = VREF + 3e-3 + gain * SWEEP
    figures = transfer_figures(SWEEP, out, VREF)
    print(f"gain {figures['gain']:.6f}, error {figures['gain_error_pct']:.4f} %")
    assert figures["gain"] == pytest.approx(gain, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(error, abs=1e-7)
    assert figures["offset_v"] == pytest.approx(3e-3, abs=1e-12)
    assert figures["inl_pct_fs"] == pytest.approx(0, abs=1e-9)
    assert figures["clip_high_v"] is None and figures["clip_low_v"] is None


def test_transfer_reads_against_vref():
    # VREF moving with the output is not gain: only OUT - VREF counts.
    vref = 1.2 + 0.01 * SWEEP
    figures = transfer_figures(SWEEP, vref + 10 * SWEEP, vref)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_transfer_bow():
    # A bow b x^2 (x = vsense / 100 mV) leaves the slope alone and lifts the line by b mean(x^2),
    # 0.33667 b over 201 points, so the ends sit 0.66333 b above the line.
    bow = 6e-3
    out = VREF + 10 * SWEEP + bow * (SWEEP / 0.1) ** 2
    figures = transfer_figures(SWEEP, out, VREF)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_v"] == pytest.approx(bow * 101 / 300, rel=1e-9)
    assert figures["inl_pct_fs"] == pytest.approx(0.66333 * bow / 2 * 100, rel=1e-4)
    assert abs(figures["inl_at_v"]) == pytest.approx(0.1)


@pytest.mark.parametrize("spikes, worst", [
    ({0.05: 5e-3, -0.03: -3e-3}, 0.05),
    ({0.05: 3e-3, -0.03: -5e-3}, -0.03),
], ids=["worst_positive", "worst_negative"])
def test_transfer_inl_worst(spikes, worst):
    # A 5 mV spike on one of 201 points stays 4.96 mV off the refitted line, 0.248 %FS.
    out = VREF + 10 * SWEEP
    for level, size in spikes.items():
        out[np.argmin(np.abs(SWEEP - level))] += size
    figures = transfer_figures(SWEEP, out, VREF)
    assert figures["inl_pct_fs"] == pytest.approx(0.248, abs=0.002)
    assert figures["inl_at_v"] == pytest.approx(worst)


def test_transfer_outside_fit_range_ignored_for_inl():
    out = VREF + 10 * SWEEP
    out[SWEEP > 0.1005] += 0.015
    figures = transfer_figures(SWEEP, out, VREF)
    assert figures["inl_pct_fs"] == pytest.approx(0, abs=1e-9)
    assert figures["clip_high_v"] is None


@pytest.mark.parametrize("high, low, clips", [
    (1.055, -1.035, (0.108, -0.106)),
    (1.035, -1.055, (0.106, -0.108)),
], ids=["high_later", "low_later"])
def test_transfer_clip_points(high, low, clips):
    # OUT leaves the line by more than 20 mV once 10 |vsense| passes the rail by 20 mV.
    out = VREF + np.clip(10 * SWEEP, low, high)
    figures = transfer_figures(SWEEP, out, VREF)
    assert (figures["clip_high_v"], figures["clip_low_v"]) == pytest.approx(clips, abs=1e-9)


def test_transfer_clip_is_first_from_zero():
    # a 25 mV glitch at +40 mV comes before the rail at +108 mV
    out = VREF + np.clip(10 * SWEEP, -2, 1.055)
    out[np.argmin(np.abs(SWEEP - 0.04))] += 0.025
    assert transfer_figures(SWEEP, out, VREF)["clip_high_v"] == pytest.approx(0.04)


@pytest.mark.parametrize("case", ["short", "lengths", "nan", "decreasing"])
def test_transfer_bad_input(case):
    vsense, out, vref = SWEEP.copy(), VREF + 10 * SWEEP, VREF.copy()
    if case == "short":
        inside = np.abs(vsense) <= 0.05
        vsense, out, vref = vsense[inside], out[inside], vref[inside]
    elif case == "lengths":
        out = out[:-1]
    elif case == "nan":
        out[50] = np.nan
    else:
        vsense, out, vref = vsense[::-1], out[::-1], vref[::-1]
    with pytest.raises(MeasureError):
        transfer_figures(vsense, out, vref)


# spectrum

COUNT = 4096


def tone(cycles, levels, offset=1.2, count=COUNT):
    # levels: bin multiple of the fundamental (or ("bin", n)) to amplitude, with uneven phases
    phase = 2 * np.pi * np.arange(count) / count
    samples = np.full(count, offset)
    for index, (where, amplitude) in enumerate(levels.items()):
        frequency = where[1] if isinstance(where, tuple) else where * cycles
        samples += amplitude * np.cos(frequency * phase + 0.7 * index + 0.3)
    return samples


def test_spectrum_harmonics():
    # -60 dB and -70 dB: THD 10 log10(1e-6 + 1e-7)
    figures = spectrum_figures(tone(7, {1: 1.0, 2: 1e-3, 3: 10**-3.5}), 7)
    print(f"THD {figures['thd_db']:.3f} dB, SFDR {figures['sfdr_db']:.3f} dB")
    assert figures["amplitude"] == pytest.approx(1.0, rel=1e-9)
    assert figures["thd_db"] == pytest.approx(10 * np.log10(1.1e-6), abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(60, abs=1e-6)
    assert figures["spur_bin"] == 14


@pytest.mark.parametrize("spur, sfdr, worst", [(1e-3, 53.979, 100), (0.25e-3, 60, 14)],
                         ids=["spur_larger", "harmonic_larger"])
def test_spectrum_spur_is_not_harmonic(spur, sfdr, worst):
    figures = spectrum_figures(tone(7, {1: 0.5, 2: 0.5e-3, ("bin", 100): spur}), 7)
    assert figures["amplitude"] == pytest.approx(0.5, rel=1e-9)
    assert figures["thd_db"] == pytest.approx(-60, abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(sfdr, abs=1e-3)
    assert figures["spur_bin"] == worst


def test_spectrum_folds_harmonics():
    # the 6th harmonic of bin 401 lands on bin 4096 - 2406 = 1690
    figures = spectrum_figures(tone(401, {1: 1.0, ("bin", 1690): 1e-3}), 401)
    assert figures["thd_db"] == pytest.approx(-60, abs=1e-6)


def test_spectrum_harmonic_beyond_count_ignored():
    figures = spectrum_figures(tone(7, {1: 1.0, 11: 1e-3, 3: 1e-4}), 7)
    assert figures["thd_db"] == pytest.approx(-80, abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(60, abs=1e-6)


def test_spectrum_not_coherent():
    samples = 1.2 + np.sin(2 * np.pi * 7.5 * np.arange(COUNT) / COUNT)
    with pytest.raises(MeasureError, match="not one coherent tone"):
        spectrum_figures(samples, 7)


@pytest.mark.parametrize("samples, cycles", [
    (np.full(COUNT, 1.2), 7),
    (np.array([0.0, 1.0, 0.0, -1.0]), 1),
    (tone(7, {1: 1.0}), 7.5),
    (tone(7, {1: 1.0}), COUNT // 2),
    (np.where(np.arange(COUNT) == 9, np.nan, tone(7, {1: 1.0})), 7),
], ids=["flat", "too_few", "fractional", "nyquist", "nan"])
def test_spectrum_bad_input(samples, cycles):
    with pytest.raises(MeasureError):
        spectrum_figures(samples, cycles)


# coherent record

def uneven_sine(stop=8e-3, step=0.5e-6, frequency=1e3):
    steps = step * (0.55 + 0.45 * np.cos(np.arange(int(stop / step * 2.5)) * 0.37))
    time = np.concatenate([[0], np.cumsum(steps)])
    time = np.append(time[time < stop], stop)
    return time, 1.2 + 0.9 * np.sin(2 * np.pi * frequency * time) + 1e-3 * np.sin(4 * np.pi * frequency * time)


def test_record_resamples_uneven_steps():
    time, values = uneven_sine()
    samples = coherent_record(time, values, 1e3, 7, COUNT)
    exact = np.linspace(1e-3, 8e-3, COUNT, endpoint=False)
    expected = 1.2 + 0.9 * np.sin(2e3 * np.pi * exact) + 1e-3 * np.sin(4e3 * np.pi * exact)
    assert np.max(np.abs(samples - expected)) < 1e-9
    figures = spectrum_figures(samples, 7)
    assert figures["amplitude"] == pytest.approx(0.9, rel=1e-8)
    assert figures["thd_db"] == pytest.approx(20 * np.log10(1e-3 / 0.9), abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("short", "under 7 cycles"),
    ("coarse", "exceeds the sample interval"),
    ("fractional", "whole number"),
    ("backwards", "not increasing"),
])
def test_record_bad_input(case, message):
    time, values = uneven_sine()
    cycles = 7
    if case == "short":
        time, values = time[time >= 2e-3], values[time >= 2e-3]
    elif case == "coarse":
        time, values = uneven_sine(step=4e-6)
    elif case == "fractional":
        cycles = 6.5
    else:
        time[100] = time[99]
    with pytest.raises(MeasureError, match=message):
        coherent_record(time, values, 1e3, cycles, COUNT)


# files

def test_read_transfer(tmp_path, write_table):
    path = write_table(tmp_path / "transfer.dat", ["i-sweep", "vsense", "out", "vref"],
                       np.column_stack([SWEEP * 100, SWEEP, VREF + 10 * SWEEP, VREF]))
    vsense, out, vref = read_transfer(path)
    assert transfer_figures(vsense, out, vref)["gain"] == pytest.approx(10, rel=1e-7)


def test_read_transfer_missing_column(tmp_path, write_table):
    path = write_table(tmp_path / "transfer.dat", ["i-sweep", "vsense", "out"],
                       np.column_stack([SWEEP * 100, SWEEP, VREF + 10 * SWEEP]))
    with pytest.raises(MeasureError, match="no column vref"):
        read_transfer(path)


def test_read_record_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_record(tmp_path / "spectrum.dat", ["out"])


def test_read_record_garbled(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text(" time out\n 0.0 1.2\n 1e-6 1.2x\n")
    with pytest.raises(MeasureError, match="not a finite number"):
        read_record(path, ["out"])


# script

def load_script(monkeypatch, tmp_path):
    spec = importlib.util.spec_from_file_location("model_records", ROOT / "scripts" / "model_records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "OUT", tmp_path / "records")
    monkeypatch.setattr(module, "DOC", tmp_path / "model_records.rst")
    monkeypatch.setattr(module, "PNG", tmp_path / "spectrum.png")
    return module


def fake_model_run(out, text):
    folder = out / "model_tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.lib cornerMOShv.lib mos_tt\n.option seed=1\n")
    (folder / "model_params.json").write_text(text)


@pytest.mark.parametrize("text, message", [
    ('{"corner": "tt", "parameters": {"a0": 4e5, "fp1": 5.5}}', None),
    ('{"corner": "tt", "parameters": {"a0": 4e5, "gain": 10}}', "gain is not a parameter"),
    ('{"corner": "tt", "parameters": {"a0": "4e5"}}', "not a finite number"),
    ('{"corner": "ff_hot", "parameters": {"a0": 4e5}}', "fitted at ff_hot"),
    ('{"corner": "tt", "parameters": {}}', "no table of parameters"),
    ('{"corner": "tt", "parameters": {"a0": 4e5', "cannot read"),
], ids=["good", "unknown", "text", "corner", "empty", "garbled"])
def test_script_reads_parameters(monkeypatch, tmp_path, text, message):
    script = load_script(monkeypatch, tmp_path)
    fake_model_run(tmp_path / "records", text)
    if message is None:
        parameters, _ = script.model_parameters(reuse=True)
        assert parameters == {"a0": 4e5, "fp1": 5.5}
    else:
        with pytest.raises(MeasureError, match=message):
            script.model_parameters(reuse=True)


def test_script_records_a_failure(monkeypatch, tmp_path):
    script = load_script(monkeypatch, tmp_path)
    monkeypatch.setattr(script, "VA", tmp_path / "missing.va")
    assert script.main(["--reuse"]) == 1
    text = (tmp_path / "model_records.rst").read_text()
    assert text.startswith(".. Generated by scripts/model_records.py")
    assert text.count("This record failed") == 2
    assert "missing.va does not exist" in text
