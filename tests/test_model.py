"""Model fit, step measurements and the Verilog-A model"""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np
import pytest

from errnull.model import (crossing, fit_loop, highest_level, loop_response, lowest_level, network_ratio,
                           settling_error_pct, settling_time, slew_rate)
from errnull.tables import MeasureError, read_summary, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
# the bench imports model_params from its own folder, as it does when run as a script
sys.path.insert(0, str(ROOT / "scripts"))
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts/model_bench.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)

TAU = 0.5e-6
EDGE = 5e-6
STOP = 25e-6


def first_order(initial, final, delay=0.0, points=20001):
    time = np.linspace(0, STOP, points)
    since = np.maximum(time - EDGE - delay, 0)
    return time, final + (initial - final) * np.exp(-since / TAU)


# settling

@pytest.mark.parametrize("initial, final", [(0.7, 1.7), (2.2, 0.7)], ids=["up", "down"])
def test_settling_first_order(initial, final):
    # 1 % of the step is reached ln(100) time constants after the edge
    time, out = first_order(initial, final)
    settled, start, end = settling_time(time, out, EDGE, STOP)
    assert settled == pytest.approx(TAU * np.log(100), rel=1e-4)
    assert (start, end) == pytest.approx((initial, final), abs=1e-9)


def test_settling_counts_from_the_edge():
    time, out = first_order(0.7, 1.7, delay=0.3e-6)
    assert settling_time(time, out, EDGE, STOP)[0] == pytest.approx(0.3e-6 + TAU * np.log(100), rel=1e-4)


def test_settling_takes_the_last_exit():
    # a 20 mV blip from 8 to 8.2 us, after the response entered the band at 7.3 us
    time, out = first_order(0.7, 1.7, points=40001)
    out[(time >= EDGE + 3e-6) & (time <= EDGE + 3.2e-6)] += 0.02
    assert settling_time(time, out, EDGE, STOP)[0] == pytest.approx(3.2e-6, abs=2 * (time[1] - time[0]))


def test_settling_tolerance_is_a_share_of_the_step():
    time, out = first_order(0.7, 1.7)
    assert settling_time(time, out, EDGE, STOP, tolerance=0.1)[0] == pytest.approx(TAU * np.log(10), rel=1e-4)


def test_settling_never_inside():
    time, out = first_order(0.7, 1.7)
    out = out + 0.05 * np.sin(2 * np.pi * 1e6 * time) * (time > EDGE)
    with pytest.raises(MeasureError, match="final hold"):
        settling_time(time, out, EDGE, STOP)


def test_settling_needs_the_hold():
    time, out = first_order(0.7, 1.7)
    with pytest.raises(MeasureError, match="does not hold"):
        settling_time(time, out, EDGE, STOP + 1e-6)


def test_settling_needs_a_step():
    time, out = first_order(1.2, 1.2)
    with pytest.raises(MeasureError, match="smaller than"):
        settling_time(time, out, EDGE, STOP)


@pytest.mark.parametrize("model, transistor, error", [(3.3e-6, 3.0e-6, 10.0), (2.7e-6, 3.0e-6, 10.0)],
                         ids=["slow", "fast"])
def test_settling_error(model, transistor, error):
    assert settling_error_pct(model, transistor) == pytest.approx(error)


def test_settling_error_zero_transistor():
    with pytest.raises(MeasureError, match="not positive"):
        settling_error_pct(1e-6, 0.0)


# slew

def trapezoid():
    # 1.5 V/us up from 2 us, 3 V/us down from 6 us, between 0.2 and 2.6 V
    time = np.linspace(0, 10e-6, 10001)
    out = np.interp(time, [0, 2e-6, 3.6e-6, 6e-6, 6.8e-6, 10e-6], [0.2, 0.2, 2.6, 2.6, 0.2, 0.2])
    return time, out


def test_slew_by_direction():
    time, out = trapezoid()
    assert slew_rate(time, out, 0.4, 0.9, 0, 6e-6, True) == pytest.approx(1.5e6, rel=1e-6)
    assert slew_rate(time, out, 0.4, 0.9, 6e-6, 10e-6, False) == pytest.approx(3e6, rel=1e-6)
    assert crossing(time, out, 1.4, 0, 10e-6, False) == pytest.approx(6.4e-6, rel=1e-6)


def test_slew_without_its_edge():
    time, out = trapezoid()
    with pytest.raises(MeasureError, match="no fall"):
        slew_rate(time, out, 0.4, 0.9, 0, 6e-6, False)
    with pytest.raises(MeasureError, match="no rise"):
        slew_rate(time, out, 1.7, 2.9, 0, 6e-6, True)


# loop fit

TRUE = {"a0": 3e5, "fp1": 9.0, "fpa": 6e5, "fza": 8e5, "fpb": 2e7, "fzb": 2.5e6, "fp2": 5e6, "q2": 0.6, "tz": -6e-9}


def test_fit_recovers_the_loop():
    frequency = np.logspace(-1, 8, 361)
    loop = loop_response(TRUE, frequency)
    parameters, figures = fit_loop(frequency, loop)
    assert figures["fit_error_db"] < 0.01 and figures["fit_error_deg"] < 0.1
    assert parameters["a0"] == pytest.approx(3e5, rel=1e-3)
    assert parameters["a0"] * parameters["fp1"] == pytest.approx(2.7e6, rel=1e-3)
    assert figures["model_ugb_mhz"] == pytest.approx(figures["loop_ugb_mhz"], rel=1e-3)
    assert figures["model_pm_deg"] == pytest.approx(figures["loop_pm_deg"], abs=0.1)

    # twice the gain moves the fit's a0 with it
    doubled, _ = fit_loop(frequency, 2 * loop)
    assert doubled["a0"] == pytest.approx(6e5, rel=1e-3)


def test_fit_misses_a_notch():
    frequency = np.logspace(-1, 8, 361)
    loop = loop_response(TRUE, frequency)
    notch = np.exp(-0.5 * (np.log10(frequency / 3e5) / 0.05) ** 2)
    with pytest.raises(MeasureError, match="misses"):
        fit_loop(frequency, loop * (1 - 0.5 * notch))


def test_fit_needs_the_roll_off():
    frequency = np.logspace(-1, 6, 281)
    with pytest.raises(MeasureError, match="stays above"):
        fit_loop(frequency, loop_response(TRUE, frequency))


# boost range and network

def test_highest_level():
    # 100 uA per volt below 2.2 V reaches 1 uA at 2.19 V
    level = np.linspace(0, 3.3, 331)
    current = np.maximum(2.2 - level, 0) * 100e-6
    assert highest_level(level, current, 1e-6) == pytest.approx(2.19, abs=1e-9)


def test_highest_level_takes_the_upper_region():
    # above 1 uA from 0 to 0.5 V and again from 1.5 to 2.0 V
    level = np.linspace(0, 3.3, 331)
    current = np.where((level <= 0.5) | ((level >= 1.5) & (level <= 2.0)), 5e-6, 0.0)
    assert highest_level(level, current, 1e-6) == pytest.approx(2.008, abs=1e-9)
    lower_only = np.where(level <= 0.5, 5e-6, 0.0)
    assert highest_level(level, lower_only, 1e-6) == pytest.approx(0.508)


def test_highest_level_not_reached():
    level = np.linspace(0, 3.3, 331)
    with pytest.raises(MeasureError, match="never reaches"):
        highest_level(level, np.zeros_like(level), 1e-6)
    with pytest.raises(MeasureError, match="top of the sweep"):
        highest_level(level, np.full_like(level, 1e-5), 1e-6)


def test_lowest_level():
    # 100 uA per volt above 1.4 V reaches 1 uA at 1.41 V
    level = np.linspace(0, 3.3, 331)
    current = np.maximum(level - 1.4, 0) * 100e-6
    assert lowest_level(level, current, 1e-6) == pytest.approx(1.41, abs=1e-9)
    assert highest_level(level, np.maximum(1.4 - level, 0) * 100e-6, 1e-6) == pytest.approx(1.39, abs=1e-9)


def test_lowest_level_takes_the_lower_region():
    # above 1 uA from 0.5 to 1.0 V and again from 2.0 V up
    level = np.linspace(0, 3.3, 331)
    current = np.where(((level >= 0.5) & (level <= 1.0)) | (level >= 2.0), 5e-6, 0.0)
    assert lowest_level(level, current, 1e-6) == pytest.approx(0.492, abs=1e-9)
    upper_only = np.where(level >= 2.0, 5e-6, 0.0)
    assert lowest_level(level, upper_only, 1e-6) == pytest.approx(1.992, abs=1e-9)


def test_lowest_level_not_reached():
    level = np.linspace(0, 3.3, 331)
    with pytest.raises(MeasureError, match="never reaches"):
        lowest_level(level, np.zeros_like(level), 1e-6)
    with pytest.raises(MeasureError, match="bottom of the sweep"):
        lowest_level(level, np.full_like(level, 1e-5), 1e-6)
    with pytest.raises(MeasureError, match="not increasing"):
        lowest_level(level[::-1], np.maximum(level - 1.4, 0), 1e-6)


def test_network_ratio():
    # 0.1 V and 1.2 V across 10 kOhm and 100 kOhm put the tap at 0.2 V
    assert network_ratio(0.1, 0.2, 1.2) == pytest.approx(10)
    assert network_ratio(0.0, 0.2, 2.2) == pytest.approx(10)
    with pytest.raises(MeasureError, match="not a gain network"):
        network_ratio(1.2, 0.2, 0.1)


# bench files

def step_files(folder, write_table, model_delay=0.0, transistor_delay=0.0):
    schedule, _, end = model_bench.step_schedule()
    time = np.linspace(0, end, 200001)
    for kind, delay in (("transistor", transistor_delay), ("model", model_delay)):
        # 100 mV up at each edge
        out = np.full_like(time, 0.7)
        for edge, _ in schedule.values():
            out += 0.1 * (1 - np.exp(-np.maximum(time - edge - delay, 0) / TAU))
        write_table(folder / f"step_{kind}.dat", ["time", "out"], np.column_stack([time, out]))
    return schedule


def test_bench_settling_figures(tmp_path, write_table):
    schedule = step_files(tmp_path, write_table, model_delay=0.46e-6)
    figures = model_bench.settling_figures(tmp_path, schedule)
    expected = TAU * np.log(100) * 1e6
    assert figures["t_settle_transistor_us"] == pytest.approx(expected, rel=1e-3)
    assert figures["t_settle_model_us"] == pytest.approx(expected + 0.46, rel=1e-3)
    assert figures["settling_error_pct"] == pytest.approx(0.46 / expected * 100, rel=1e-2)


def test_bench_missing_waveform(tmp_path, write_table):
    schedule = step_files(tmp_path, write_table)
    (tmp_path / "step_model.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.settling_figures(tmp_path, schedule)


def test_bench_garbled_waveform(tmp_path, write_table):
    schedule = step_files(tmp_path, write_table)
    path = tmp_path / "step_transistor.dat"
    path.write_text(path.read_text().replace("e-0", "x-0", 1))
    with pytest.raises(MeasureError, match="not a finite number"):
        model_bench.settling_figures(tmp_path, schedule)


@pytest.mark.parametrize("arguments", [[], ["--side", "low"], ["--side", "high"]], ids=["default", "low", "high"])
def test_bench_needs_its_corner(tmp_path, monkeypatch, arguments):
    for name in ("DIR", "CORNER", "VDD", "TEMP", "VDD_CORE", "HEADER", "NETLIST"):
        monkeypatch.delenv("SIGNOFF_" + name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_bench.main(arguments) == 1
    assert not (tmp_path / "model_params.json").exists()


def test_bench_refuses_an_unknown_side():
    with pytest.raises(SystemExit):
        model_bench.main(["--side", "middle"])


# each side's decks

PATHS = {"header": "header.spice", "netlist": "cells.spice", "root": "/root", "stdcells": "cells.spice",
         "output_schematic": "output_schematic.spice"}


def side_paths(cells):
    return {**PATHS, "amplifier": f"{cells}_amp", "channel": f"{cells}_channel", "output": f"{cells}_output",
            "bias": f"{cells}_bias"}


def deck_value(deck, pattern):
    match = re.search(pattern, deck, re.MULTILINE)
    assert match, pattern
    return match[1]


@pytest.mark.parametrize("side, vcm, sense_p, sense_n, driver_off, driver_on, device, sign",
                         [("low", 0.109, 0.1, 0.0, 0.0, 3.3, "nsg13_hv_nmos", "-"),
                          ("high", 3.0, 3.25, 3.15, 3.3, 0.0, "nsg13_hv_pmos", "")])
def test_block_deck_of_each_side(side, vcm, sense_p, sense_n, driver_off, driver_on, device, sign):
    cells = {"low": "errnull", "high": "errnull_hs"}[side]
    deck = model_bench.block_deck(side_paths(cells), 3.3, model_bench.SIDES[side])
    assert float(deck_value(deck, r"^\.param vcm=(\S+)")) == pytest.approx(vcm)
    assert float(deck_value(deck, r"^VSP sp 0 (\S+)$")) == pytest.approx(sense_p)
    assert float(deck_value(deck, r"^VSN sn 0 (\S+)$")) == pytest.approx(sense_n)
    assert float(deck_value(deck, r"^VD7 d7 0 (\S+)$")) == pytest.approx(driver_off)
    assert float(deck_value(deck, r"^VD8 d8 0 (\S+)$")) == pytest.approx(driver_on)
    assert f"@n.xpull.xm13.{device}[ids]" in deck
    assert f"let drive_current = {sign}i(vdrive)" in deck
    assert f"Xpull vdd 0 b7 d7 pull vbo {cells}_output_schematic" in deck
    assert f"Xamp1 vdd1 0 inp1 inn1 out1 ib1 imon1 {cells}_amp" in deck


@pytest.mark.parametrize("side, vdd, inp, out", [("low", 3.3, 0.1, 0.2), ("high", 3.3, 3.0, 1.2),
                                                 ("high", 3.0, 2.7, 1.2)])
def test_slew_deck_rests_and_aims(side, vdd, inp, out):
    # OUT = 8 INP - 7 VX: the input's corners rest OUT at 0.2 V and 2.5 V and aim it 1 V past either rail
    deck = model_bench.slew_deck(side_paths("errnull"), vdd, model_bench.SIDES[side])
    vx = float(deck_value(deck, r"^VX vx 0 (\S+)$"))
    source = re.search(r"^VIN in 0 pwl\(([^)]*)\)", deck, re.MULTILINE)[1].replace("+", " ")
    levels = [8 * float(value) - 7 * vx for value in source.split()[1::2]]
    assert levels == pytest.approx([0.2, 0.2, vdd + 1, vdd + 1, 2.5, 2.5, -1.0], abs=1e-4)

    # the side's input common mode: 0.1 V at 0.2 V on the low side, VDD - 0.3 V at 1.2 V on the high side
    assert 8 * inp - 7 * vx == pytest.approx(out, abs=1e-4)


def test_step_sources_of_each_side():
    _, shunt, _ = model_bench.step_schedule()
    low = Template(model_bench.SIDES["low"].shunt).substitute(shunt=shunt, rail="0")
    high = Template(model_bench.SIDES["high"].shunt).substitute(shunt=shunt, rail="3.15")
    # low side: the current flows into the shunt's top and to ground, SENSE_P on the top
    assert "ISHUNT 0 shunt pwl(" in low and "RSHUNT shunt 0 {rshunt}" in low
    assert "RTRACEP shunt sense_p 0.5" in low and "RTRACEN 0 sense_n 0.5" in low
    # high side: the rail at VDD - 0.15 V feeds the shunt, the current leaves from its load end
    assert "VRAIL rail 0 pwl(0 0 10u 3.15)" in high
    assert "RSHUNT rail load {rshunt}" in high and "ISHUNT load 0 pwl(" in high
    assert "RTRACEP rail sense_p 0.5" in high and "RTRACEN load sense_n 0.5" in high


def test_model_card_round_trip():
    card = model_bench.model_card({"a0": 422457.47, "tz": -8.1375e-09})
    assert card.splitlines() == ["+ a0=422457.47", "+ tz=-8.1375e-09"]


# the Verilog-A model in ngspice

@pytest.fixture
def compiled(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    result = subprocess.run(["openvaf", str(ROOT / "model/errnull_channel.va"), "-o",
                             str(tmp_path / "errnull_channel.osdi")], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


def simulate(folder, deck):
    shutil.copy(CASES / deck, folder / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_model_modes(compiled):
    simulate(compiled, "model_modes.sp")
    value = dict(read_summary(compiled / "modes.txt"))

    # normal: VREF + 10 Vsense, with 11 times the 1 mV offset
    assert value["normal_out"] == pytest.approx(1.2 + 0.5 + 0.011, abs=1e-4)

    # offset: the pads read the offset, OUT follows SENSE_P, which the network's 9.9 uA lifts 0.5 mV above the force
    assert value["offset_reading"] == pytest.approx(1e-3, abs=0.05e-3)
    assert value["offset_out"] == pytest.approx(0.109 + 50 * 1.091 / 110e3 + 1e-3, abs=0.1e-3)

    # CMRR: ATEST shows OUT at VREF plus 11 times the offset
    assert value["cmrr_atest"] == pytest.approx(1.211, abs=1e-3)

    # bias: 10 uA out of ATEST into the tester, quiescent supply and bias pin
    assert value["bias_current"] == pytest.approx(10e-6, rel=0.01)
    assert value["supply_current"] == pytest.approx(200e-6, rel=1e-3)
    assert value["ibias_voltage"] == pytest.approx(0.9, rel=1e-3)

    # output stage: M12 and the boost below VDD - 1.3 V, M12 alone above, less what the network takes from OUT
    assert value["source_low"] == pytest.approx(300e-6 - 1.0 / 110e3, rel=1e-3)
    assert value["source_high"] == pytest.approx(100e-6 - 2.5 / 110e3, rel=1e-3)
    assert value["sink"] == pytest.approx(1e-3 + 1.0 / 110e3, rel=1e-3)


SINK_BOOST = """\
* errnull_channel_model with its boost on the sink side, OUT held while the amplifier drives it to a rail

* The known answers below take these values, not the model's defaults, which are a fitted set
.model drive errnull_channel_model isource=1m iboost=200u boost_drop=1.3 boost_sink=1 isink=100u runit=10k
+ ratio_p=10 ratio_n=10
VDD vdd 0 3.3
VREF vref 0 1.2
IBIAS 0 ib 10u
VUP up 0 0.2
VDOWN down 0 -0.2

* sinking above and below boost_drop, and sourcing
VHOLD1 out1 0 2.0
Nboosted vdd 0 down 0 vref ib out1 atest1 0 0 0 0 drive
VHOLD2 out2 0 1.0
Nunboosted vdd 0 down 0 vref ib out2 atest2 0 0 0 0 drive
VHOLD3 out3 0 1.0
Nsourcing vdd 0 up 0 vref ib out3 atest3 0 0 0 0 drive

.control
pre_osdi errnull_channel.osdi
op
let sink_high = -i(vhold1)
let sink_low = -i(vhold2)
let source = i(vhold3)
print sink_high sink_low source > sink_boost.txt
.endc
.end
"""


def test_model_sink_boost(compiled):
    (compiled / "sink_boost.sp").write_text(SINK_BOOST)
    result = subprocess.run(["ngspice", "-b", "sink_boost.sp"], cwd=compiled, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    value = dict(read_summary(compiled / "sink_boost.txt"))

    # M12 and the boost above boost_drop above VSS, M12 alone below, and the driver without a boost,
    # each with what OUT feeds the network's 110 kOhm
    assert value["sink_high"] == pytest.approx(300e-6 + 2.0 / 110e3, rel=1e-3)
    assert value["sink_low"] == pytest.approx(100e-6 + 1.0 / 110e3, rel=1e-3)
    assert value["source"] == pytest.approx(1e-3 - 1.0 / 110e3, rel=1e-3)


def test_model_step_and_slew(compiled):
    simulate(compiled, "model_step.sp")
    table = read_table(compiled / "step.dat")
    time = table["time"]

    # single pole: 1 % settling of the gain-of-11 loop is ln(100) 11 / (2 pi GBW (1 + 11 / a0))
    tau = 11 / (2 * np.pi * 3e6 * (1 + 11 / 1e5))
    settled, initial, final = settling_time(time, table["single"], 2e-6, 12e-6)
    assert (initial, final) == pytest.approx((0.7, 1.7), abs=1e-3)
    assert settled == pytest.approx(tau * np.log(100), rel=0.01)

    # slew: 1 V/us up and 2 V/us down, as set
    assert slew_rate(time, table["slewing"], 0.5, 1.0, 2e-6, 12e-6, True) == pytest.approx(1e6, rel=0.01)
    assert slew_rate(time, table["slewing"], 2.0, 2.5, 12e-6, 22e-6, False) == pytest.approx(2e6, rel=0.01)
