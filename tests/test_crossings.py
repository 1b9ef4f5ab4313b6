"""Crossing-run figures and limits"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts/crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

OUTPUT = """\
openloop ss_cold vcm=0.0 mismatch: gain_db=99.1..101.2(sigma 0.4)
openloop ss_cold vcm=0.0: vsd_pair=0.70049, gain_db=105.59, pm_deg=-81.43
row dc_gain, met on the schematic: 105.59 dB (at least 90) at ss_cold vcm=0.0
"""


# printed figures

def test_figures_are_read_from_the_nominal_line():
    figures = crossings.parse_figures(OUTPUT, "openloop", "ss_cold")
    assert figures == {"vsd_pair": 0.70049, "gain_db": 105.59, "pm_deg": -81.43}


def test_figures_of_another_corner_are_not_read():
    with pytest.raises(crossings.CrossingError, match="0 figure lines"):
        crossings.parse_figures(OUTPUT, "openloop", "ss_bcs_cold")


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError, match="unreadable"):
        crossings.parse_figures("offset tt: vos_abs_uv=12..4", "offset", "tt")


def test_stopped_run_is_named_as_such():
    output = ('modes fs_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.35038e-05, '
              'timestep = 1.25e-19: trouble with node "tck", tran simulation(s) aborted\n')
    with pytest.raises(crossings.CrossingError, match="the run stopped: doAnalyses: TRAN:  Timestep too small"):
        crossings.parse_figures(output, "modes", "fs_cold")


def test_two_figure_lines_fail():
    with pytest.raises(crossings.CrossingError, match="2 figure lines"):
        crossings.parse_figures("offset tt: vos_abs_uv=1\noffset tt: vos_abs_uv=2\n", "offset", "tt")


# limits

@pytest.mark.parametrize("limit, value, holds", [
    (crossings.Limit("row", low=90), 90.0, True),
    (crossings.Limit("row", low=90), 89.9, False),
    (crossings.Limit("row", high=1.0), 1.01, False),
    (crossings.Limit("row", high=1.0), -0.5, True),
    (crossings.Limit("row", low=0.0, strict=True), 0.0, False),
    (crossings.Limit("row", low=0.0, strict=True), 0.001, True),
    (crossings.Limit("row", low=0.0, strict=True), -0.001, False),
    (crossings.Limit("row", low=9, high=11), 8.9, False),
    (crossings.Limit("row", low=9, high=11), 11.1, False),
    (crossings.Limit("row", low=9, high=11), 10.0, True),
    (crossings.Limit("row", high=1.0), math.nan, False),
    (crossings.Limit("row", high=1.0), None, False),
])
def test_limit(limit, value, holds):
    assert limit.holds(value) == holds


def test_limits_come_from_the_specification_rows():
    specs, _ = crossings.load_config(crossings.CONFIG)
    assert crossings.limit_for("openloop.gain_db", specs).low == 90
    assert crossings.limit_for("offset.vos_abs_uv", specs).high == 200
    assert crossings.limit_for("channel_no_vddd.error_pct_fs", specs).high == 1.0
    assert crossings.limit_for("openloop.gm_db", specs).low == 6.0


def test_figure_without_a_row_fails():
    specs, _ = crossings.load_config(crossings.CONFIG)
    with pytest.raises(crossings.CrossingError, match="no limit"):
        crossings.limit_for("openloop.vsd_pair", specs)


@pytest.mark.parametrize("order", [1, -1])
def test_tighter_row_is_taken(order):
    rows = [{"name": "loose", "figure": "offset.vos_abs_uv", "max": 300},
            {"name": "tight", "figure": "offset.vos_abs_uv", "max": 200},
            {"name": "stretch", "figure": "offset.vos_abs_uv", "max": 5, "stretch": True}]
    assert crossings.limit_for("offset.vos_abs_uv", rows[::order]).high == 200


def test_missing_figure_is_a_miss():
    specs, _ = crossings.load_config(crossings.CONFIG)
    run = crossings.Run("sf_cold", "offset")
    crossings.judge(run, specs)
    assert run.misses() == 1
    assert run.results[0][1] is None


# high side

def test_high_side_limits_come_from_its_rows():
    specs, _ = crossings.load_config(crossings.SIDES["high"].config)
    assert crossings.limit_for("openloop.gain_db", specs).low == 90
    assert crossings.limit_for("hs_channel_no_vddd.error_pct_fs", specs).high == 1.0
    assert crossings.limit_for("headroom.margin_m3a", specs).low == 0.1


@pytest.mark.parametrize("value, holds", [(0.0, True), (2.45, True), (math.nan, False), (None, False)])
def test_record_holds_any_finite_value(value, holds):
    specs, _ = crossings.load_config(crossings.SIDES["high"].config)
    limit = crossings.limit_for("rail_first.vdd_reached", specs)
    assert limit.text() == "recorded"
    assert limit.holds(value) == holds


def test_high_side_runs_take_its_configuration():
    runs = crossings.crossing_runs(crossings.SIDES["high"])
    assert {run.command()[2] for run in runs} == {"crossings/errnull_hs_crossings.toml"}
    headroom = [run for run in runs if run.bench == "headroom"]
    assert {run.at for run in headroom} == {"vcm=2.5", "vcm=2.85", "vcm=3.1", "vcm=3.45"}
    assert all("--schematic" in run.command() for run in headroom)
    assert not any("--schematic" in run.command() for run in runs if run.bench != "headroom")


def test_one_side_keeps_the_other(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "doc").mkdir()
    (tmp_path / crossings.DOC).write_text("old intro\n.. side low\n\nLow part kept\n\n.. side high\n\nold high\n")
    run = crossings.Run("tt", "offset", side=crossings.SIDES["high"])
    crossings.judge(run, [{"name": "systematic_offset", "figure": "offset.vos_abs_uv", "max": 200}])
    crossings.write_doc(crossings.SIDES["high"], [run], [], 1.0)
    text = (tmp_path / crossings.DOC).read_text()
    assert "Low part kept" in text
    assert "old high" not in text and "old intro" not in text
    assert text.index(".. side low") < text.index(".. side high")
    assert "High-side channel" in text


# netlists the runs need

def test_missing_joined_netlist_stops_the_runs(tmp_path, monkeypatch):
    (tmp_path / "build").mkdir()
    for name in ("build/leaf.spice", "build/errnull_decoder.spice"):
        (tmp_path / name).write_text("* netlist\n")
    (tmp_path / "channel.toml").write_text('[library]\ncells = ["leaf"]\nschematic = "build/{cell}.spice"\n\n'
                                           '[[cell]]\nname = "leaf"\nextracted = "build/merged/leaf.spice"\n')
    side = crossings.Side("low", "Low", "config.toml", "channel.toml", "build/out", (), {})
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with pytest.raises(crossings.CrossingError, match="missing build/merged/leaf.spice; run 'make all' first"):
        crossings.check_netlists(side)
    (tmp_path / "build/merged").mkdir()
    (tmp_path / "build/merged/leaf.spice").write_text("* joined\n")
    crossings.check_netlists(side)
