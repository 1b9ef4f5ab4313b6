"""Datasheet curve tests."""

import csv
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from errnull import curves
from errnull.tables import MeasureError

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = "* errnull_core, extracted by Magic\n.subckt errnull_core VDD VSS\n.ends\n"


def fake_run(out, bench, corner, seed=None, netlist=EXTRACTED, files=None):
    # signoff's layout: OUT/netlists, OUT/spec/BENCH/CORNER[_sample_SEED]
    name = corner if seed is None else f"{corner}_sample_{seed}"
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    library = "mos_tt_mismatch" if seed is not None else "mos_tt"
    (folder / "run.sp").write_text(f"* run at {corner}\n.lib cornerMOShv.lib {library}\n"
                                   f".option seed={seed or 1} reltol=1e-4\n")
    (out / "netlists").mkdir(exist_ok=True)
    if netlist:
        (out / "netlists" / "errnull_core.spice").write_text(netlist)
    for file, text in (files or {}).items():
        (folder / file).write_text(text)
    return folder


def load_script():
    spec = importlib.util.spec_from_file_location("datasheet_curves", ROOT / "scripts" / "datasheet_curves.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def script(tmp_path, monkeypatch):
    """The curves script, its run folders and pictures in tmp_path"""
    module = load_script()
    monkeypatch.setattr(module, "OUT", tmp_path)
    monkeypatch.setattr(module, "DOC", tmp_path)
    return module


# run folders

def test_samples_in_seed_order(tmp_path):
    for seed in (3, 1, 2, 10):
        fake_run(tmp_path, "offset", "tt", seed, files={"run.log": f"vos_uv = {seed * 100}\n"})
    fake_run(tmp_path, "offset", "tt", files={"run.log": "vos_uv = -5\n"})
    seeded = curves.samples(tmp_path, "offset", 4)
    assert [run.seed for run in seeded] == [1, 2, 3, 10]
    assert [curves.figure(run.folder / "run.log", "vos_uv") for run in seeded] == [100, 200, 300, 1000]
    assert curves.figure(curves.nominal(tmp_path, "offset", "tt").folder / "run.log", "vos_uv") == -5


def test_samples_wrong_count(tmp_path):
    for seed in (1, 2):
        fake_run(tmp_path, "cmrr", "tt", seed)
    with pytest.raises(MeasureError, match="2 distinct seeds of cmrr, 15 expected"):
        curves.samples(tmp_path, "cmrr", 15)


def test_samples_repeated_seed(tmp_path):
    for seed in (1, 2):
        folder = fake_run(tmp_path, "cmrr", "tt", seed)
    (folder / "run.sp").write_text(".lib x mos_tt_mismatch\n.option seed=1\n")
    with pytest.raises(MeasureError, match="1 distinct seeds"):
        curves.samples(tmp_path, "cmrr", 2)


def test_runs_missing(tmp_path):
    with pytest.raises(MeasureError, match="no runs of noise"):
        curves.runs(tmp_path, "noise")
    folder = fake_run(tmp_path, "noise", "tt")
    (folder / "run.sp").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        curves.runs(tmp_path, "noise")


def test_nominal_picks_the_corner(tmp_path):
    fake_run(tmp_path, "openloop", "tt")
    fake_run(tmp_path, "openloop", "ff_hot")
    assert curves.nominal(tmp_path, "openloop", "ff_hot").folder.name == "ff_hot"
    with pytest.raises(MeasureError, match="0 runs of openloop at ss_cold"):
        curves.nominal(tmp_path, "openloop", "ss_cold")


OUTPUT_EXTRACTED = "* errnull_output, extracted by Magic\n.subckt errnull_output VDD VSS\n.ends\n"


@pytest.mark.parametrize("files, kind", [
    ({"errnull_core.spice": EXTRACTED}, "extracted core"),
    ({"errnull_core.schematic.spice": "* errnull_core\n"}, "schematic"),
    ({"errnull_core.spice": EXTRACTED, "errnull_output.spice": OUTPUT_EXTRACTED}, "every leaf extracted"),
    ({"errnull_core.spice": EXTRACTED, "errnull_output.schematic.spice": "* errnull_output\n"}, "extracted core"),
    ({"errnull_core.schematic.spice": "* errnull_core\n", "errnull_output.spice": OUTPUT_EXTRACTED},
     "extracted errnull_output"),
], ids=["extracted", "schematic", "every_leaf", "core_only", "output_only"])
def test_netlist(tmp_path, files, kind):
    (tmp_path / "netlists").mkdir()
    for name, text in files.items():
        (tmp_path / "netlists" / name).write_text(text)
    assert curves.netlist(tmp_path) == kind


@pytest.mark.parametrize("text", [None, "* errnull_core\n.subckt errnull_core\n"], ids=["missing", "unmarked"])
def test_netlist_unknown(tmp_path, text):
    (tmp_path / "netlists").mkdir()
    if text:
        (tmp_path / "netlists" / "errnull_core.spice").write_text(text)
    with pytest.raises(MeasureError):
        curves.netlist(tmp_path)


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: no ground\nvos_uv = 1.5e+02\nvout = 1.2\nvos_uv = -3.0e+01\ngain_db = abc\n"
                   "Circuit: * offset\n")
    assert curves.printed(log) == {"vos_uv": -30.0, "vout": 1.2}
    with pytest.raises(MeasureError, match="no printed figure gain_db"):
        curves.figure(log, "gain_db")
    with pytest.raises(MeasureError, match="cannot read"):
        curves.figure(tmp_path / "post.log", "vos_uv")


# bench data

def test_channel_points(tmp_path, write_table, channel_wave):
    levels, offsets = [-0.1, 0.05, 0.0, -0.05, 0.1], [0, 2e-3, 0, 0, -4e-3]
    wave = channel_wave(levels, offsets, gain=10.0)
    path = write_table(tmp_path / "channel.dat", ["time", "out", "vsense", "vref"], np.column_stack(wave))
    vsense, out, vref = curves.channel_points(path)
    assert vsense == pytest.approx(levels, abs=1e-8)
    assert out - vref - 10 * vsense == pytest.approx(offsets, abs=1e-7)


def test_channel_points_missing_column(tmp_path, write_table, channel_wave):
    time, out, vsense, _ = channel_wave([-0.1, 0.0, 0.1], [0] * 3, gain=10)
    path = write_table(tmp_path / "channel.dat", ["time", "out", "vsense"], np.column_stack([time, out, vsense]))
    with pytest.raises(MeasureError, match="no column vref"):
        curves.channel_points(path)


def test_loop_gain(tmp_path, write_table, two_pole):
    frequency, loop, _, _ = two_pole()
    voltage = loop * 1.01 + 0.01
    current = loop * 101 + 100
    columns = [frequency, voltage.real, voltage.imag, current.real, current.imag]
    path = write_table(tmp_path / "openloop.dat", ["frequency", "voltage", "voltage", "current", "current"],
                       np.column_stack(columns))
    read_frequency, read_loop = curves.loop_gain(path)
    assert read_frequency == pytest.approx(frequency)
    assert np.allclose(read_loop, loop, rtol=1e-6)


def test_loop_gain_real_column(tmp_path, write_table):
    path = write_table(tmp_path / "openloop.dat", ["frequency", "voltage", "current", "current"],
                       [[1, 2, 3, 4], [2, 2, 3, 4]])
    with pytest.raises(MeasureError, match="column voltage is not complex"):
        curves.loop_gain(path)


def test_cmrr_levels(tmp_path, write_table):
    ratio = 10 ** (np.array([88.0, 101.0, 95.0]) / 20) * np.exp(2.5j)
    blocks = [[[100, value.real, value.imag]] for value in ratio]
    path = write_table(tmp_path / "cmrr.dat", ["frequency", "ratio", "ratio"], *blocks)
    assert curves.cmrr_levels(path) == pytest.approx([88, 101, 95], abs=1e-6)
    with pytest.raises(MeasureError, match="3 common-mode points, 4 expected"):
        curves.cmrr_levels(path, count=4)


def test_noise_density(tmp_path, write_table):
    frequency = np.logspace(0, 7, 71)
    density = 40e-9 * np.sqrt(1 + 1e3 / frequency)
    path = write_table(tmp_path / "noise.dat", ["frequency", "inoise_spectrum"], np.column_stack([frequency, density]))
    read_frequency, read_density = curves.noise_density(path)
    assert read_density[30] == pytest.approx(40e-9 * np.sqrt(2), rel=1e-7)


@pytest.mark.parametrize("text, message", [
    (" frequency inoise_spectrum\n 1 4e-8\n 10 0\n", "not positive"),
    (" frequency inoise_spectrum\n 10 4e-8\n 1 4e-8\n", "increasing"),
    (" frequency inoise_spectrum\n 1 4e-8\n 10 4e-8 5\n", "fields"),
    (" frequency onoise_spectrum\n 1 4e-8\n 10 4e-8\n", "no column inoise_spectrum"),
    ("", "empty"),
])
def test_noise_density_garbled(tmp_path, text, message):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        curves.noise_density(path)


def test_step_wave(tmp_path, write_table):
    time = np.linspace(0, 10e-6, 11)
    path = write_table(tmp_path / "step_model.dat", ["time", "v(out)"], np.column_stack([time, 1.2 + 0.1 * time]))
    read_time, out = curves.step_wave(path)
    assert out[-1] == pytest.approx(1.2 + 1e-6)
    path = write_table(tmp_path / "step_model.dat", ["time", "v(out)", "v(inp)"], np.column_stack([time, time, time]))
    with pytest.raises(MeasureError, match="3 columns"):
        curves.step_wave(path)


def test_configuration():
    assert curves.configuration("channel") == curves.CONFIG
    with pytest.raises(MeasureError, match="no bench nobench"):
        curves.configuration("nobench")


# whole script on fake runs

def test_script_plots_noise(script, tmp_path, write_table):
    frequency = np.logspace(0, 7, 71)
    density = 39.93e-9 * np.sqrt((1 + 1e3 / frequency) / 2)
    fake_run(tmp_path / "noise_curve_tt", "noise_curve", "tt", files={"run.log": "en_1k_nv = 3.9930e+01\n"})
    write_table(tmp_path / "noise_curve_tt/spec/noise_curve/tt/noise.dat", ["frequency", "inoise_spectrum"],
                np.column_stack([frequency, density]))

    assert script.main(["--plot-only", "noise"]) == 0
    assert (tmp_path / "noise.png").stat().st_size > 5000
    with open(tmp_path / "figures.csv", newline="") as file:
        rows = {row["figure"]: row for row in csv.DictReader(file)}
    assert float(rows["en_1k_nv"]["value"]) == pytest.approx(39.93, rel=1e-4)
    assert rows["en_1k_nv"]["netlist"] == "extracted core"
    assert float(rows["en_10hz_nv"]["value"]) == pytest.approx(39.93 * np.sqrt(50.5), rel=1e-3)


@pytest.mark.parametrize("text", [None, " frequency inoise_spectrum\n 1 4e-8\n 10 nan\n"], ids=["missing", "garbled"])
def test_script_fails_without_data(script, tmp_path, text, capsys):
    files = {"run.log": "en_1k_nv = 3.9930e+01\n"}
    if text is not None:
        files["noise.dat"] = text
    fake_run(tmp_path / "noise_curve_tt", "noise_curve", "tt", files=files)

    assert script.main(["--plot-only", "noise"]) == 1
    assert not (tmp_path / "noise.png").exists()
    assert "failed: doc/noise.png" in capsys.readouterr().out


def test_script_catches_a_misread_figure(script, tmp_path, write_table):
    # a density 2 times the printed one stops the plot
    frequency = np.logspace(0, 7, 71)
    fake_run(tmp_path / "noise_curve_tt", "noise_curve", "tt", files={"run.log": "en_1k_nv = 3.9930e+01\n"})
    write_table(tmp_path / "noise_curve_tt/spec/noise_curve/tt/noise.dat", ["frequency", "inoise_spectrum"],
                np.column_stack([frequency, np.full_like(frequency, 2 * 39.93e-9)]))
    assert script.main(["--plot-only", "noise"]) == 1
    assert not (tmp_path / "noise.png").exists()


# high side

HS_SCHEMATIC = "** sch_path: xschem/errnull_hs_core.sch\n.subckt errnull_hs_core VDD VSS\n.ends\n"
TWO_SWEEPS = [-0.1, -0.05, 0.0, 0.05, 0.1] * 2


def fake_high_run(out, bench, corner, files=None):
    folder = fake_run(out, bench, corner, netlist=None, files=files)
    (out / "netlists" / "errnull_hs_core.schematic.spice").write_text(HS_SCHEMATIC)
    return folder


def test_sweeps_split_at_each_fall():
    assert curves.sweeps(TWO_SWEEPS, 2) == [range(0, 5), range(5, 10)]
    assert curves.sweeps(TWO_SWEEPS[:5], 1) == [range(0, 5)]


@pytest.mark.parametrize("levels, count", [
    (TWO_SWEEPS[:5], 2),
    (TWO_SWEEPS, 1),
    ([-0.1, -0.05, 0.0, 0.05, 0.1, -0.1, 0.1], 2),
    ([0.1, 0.05, 0.0, -0.05, -0.1], 2),
], ids=["one_of_two", "two_of_one", "short_second", "falling"])
def test_sweeps_wrong_shape(levels, count):
    with pytest.raises(MeasureError, match="rising sweeps"):
        curves.sweeps(levels, count)


def test_netlist_of_the_high_side(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "errnull_hs_core.schematic.spice").write_text(HS_SCHEMATIC)
    (tmp_path / "netlists" / "errnull_network.schematic.spice").write_text("* errnull_network\n")
    assert curves.netlist(tmp_path, curves.HIGH) == "schematic"
    with pytest.raises(MeasureError, match="no netlist of errnull_core"):
        curves.netlist(tmp_path)


def test_netlist_high_side_ignores_the_low_core(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "errnull_core.spice").write_text(EXTRACTED)
    with pytest.raises(MeasureError, match="no netlist of errnull_hs_core"):
        curves.netlist(tmp_path, curves.HIGH)


def test_configuration_of_the_high_side():
    assert curves.configuration("channel", curves.HIGH) == "signoff/errnull_hs.toml"
    assert curves.configuration("model", curves.HIGH) == "signoff/errnull_hs.toml"
    with pytest.raises(MeasureError, match="errnull_hs.toml has no bench logic_sim"):
        curves.configuration("logic_sim", curves.HIGH)


def test_source_label_names_the_channel():
    assert curves.Source("cmrr", "tt", 15, "schematic", "errnull_hs").label() == \
        "errnull_hs, cmrr, tt, schematic, 15 seeds"
    assert curves.Source("noise", "tt", 0, "extracted core").label() == "noise, tt, extracted core"


def write_two_sweeps(tmp_path, write_table, channel_wave, offsets):
    wave = channel_wave(TWO_SWEEPS, offsets, gain=10.0)
    error = max(abs(value) for value in offsets) / 2 * 100
    folder = fake_high_run(tmp_path / "hs_channel_tt", "channel", "tt",
                           files={"post.log": f"error_pct_fs = {error:.6g}\ngain = 10\n"})
    write_table(folder / "channel.dat", ["time", "out", "vsense", "vref"], np.column_stack(wave))


# output errors of 2 mV on one sweep and 4 mV on the other, the larger in either
@pytest.mark.parametrize("offsets, low, high", [
    ([2e-3] * 5 + [4e-3] * 5, 0.1, 0.2),
    ([-4e-3] * 5 + [2e-3] * 5, 0.2, 0.1),
], ids=["worse_at_vdd", "worse_below"])
def test_script_plots_the_high_side_transfer(script, tmp_path, write_table, channel_wave, offsets, low, high):
    write_two_sweeps(tmp_path, write_table, channel_wave, offsets)

    assert script.main(["--side", "high", "--plot-only", "transfer"]) == 0
    assert (tmp_path / "hs_transfer.png").stat().st_size > 5000
    assert not (tmp_path / "transfer.png").exists()
    with open(tmp_path / "hs_figures.csv", newline="") as file:
        rows = {row["figure"]: row for row in csv.DictReader(file)}
    assert float(rows["error_pct_fs_rail_low"]["value"]) == pytest.approx(low, rel=1e-3)
    assert float(rows["error_pct_fs_rail_high"]["value"]) == pytest.approx(high, rel=1e-3)
    assert float(rows["error_pct_fs"]["value"]) == pytest.approx(max(low, high), rel=1e-3)
    assert float(rows["gain"]["value"]) == pytest.approx(10, rel=1e-4)
    assert rows["gain"]["netlist"] == "schematic"


def test_script_high_side_needs_two_sweeps(script, tmp_path, write_table, channel_wave, capsys):
    wave = channel_wave(TWO_SWEEPS[:5], [1e-3] * 5, gain=10.0)
    folder = fake_high_run(tmp_path / "hs_channel_tt", "channel", "tt", files={"post.log": "error_pct_fs = 0.05\n"})
    write_table(folder / "channel.dat", ["time", "out", "vsense", "vref"], np.column_stack(wave))

    assert script.main(["--side", "high", "--plot-only", "transfer"]) == 1
    assert not (tmp_path / "hs_transfer.png").exists()
    assert "1 rising sweeps" in capsys.readouterr().out


def test_script_high_side_cmrr(script, tmp_path, monkeypatch, write_table):
    # seed 2 is worst at VDD - 0.15 V, seed 1 at VDD - 0.5 V
    monkeypatch.setattr(script, "CMRR_SEEDS", 2)
    out = tmp_path / "hs_cmrr_tt"
    for seed, levels in ((1, [96.0, 104.0, 110.0]), (2, [108.0, 103.0, 88.0])):
        ratio = 10 ** (np.array(levels) / 20)
        folder = fake_run(out, "cmrr", "tt", seed, netlist=None, files={"post.log": f"cmrr_min_db = {min(levels)}\n"})
        write_table(folder / "cmrr.dat", ["frequency", "ratio", "ratio"], *[[[100, value, 0]] for value in ratio])
    (out / "netlists" / "errnull_hs_core.schematic.spice").write_text(HS_SCHEMATIC)

    assert script.main(["--side", "high", "--plot-only", "cmrr_spread"]) == 0
    with open(tmp_path / "hs_figures.csv", newline="") as file:
        rows = {row["figure"]: row for row in csv.DictReader(file)}
    assert float(rows["cmrr_lowest_db"]["value"]) == pytest.approx(88, abs=1e-6)
    assert float(rows["cmrr_median_db"]["value"]) == pytest.approx(92, abs=1e-6)
    assert float(rows["share_at_100_db"]["value"]) == 0
    assert rows["cmrr_lowest_db"]["samples"] == "2"


@pytest.mark.parametrize("side", [curves.LOW, curves.HIGH], ids=["low", "high"])
def test_leaves_are_the_configuration_cells(side):
    cells = [cell for data in curves.sections(side.config) for cell in data.get("library", {}).get("cells", [])]
    assert set(side.leaves) == set(cells)
    assert side.leaves[0].endswith("_core")
