"""Datasheet table tests"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return str(path)


def test_spread_takes_min_typical_max():
    values = datasheet_table.read_values(os.path.join(CASES, "datasheet_values.csv"))
    assert datasheet_table.spread(values["dc_gain"]) == (107.1, 112.5, 114.3)


def test_spread_in_both_orders(tmp_path):
    first = write(tmp_path, "dc_gain,tt,100,dB,x\ndc_gain,ff_hot,90,dB,x\ndc_gain,ss_cold,120,dB,x\n")
    assert datasheet_table.spread(datasheet_table.read_values(first)["dc_gain"]) == (90, 100, 120)
    second = write(tmp_path, "dc_gain,ss_cold,90,dB,x\ndc_gain,ff_hot,120,dB,x\ndc_gain,tt,100,dB,x\n")
    assert datasheet_table.spread(datasheet_table.read_values(second)["dc_gain"]) == (90, 100, 120)


def test_negative_value_keeps_its_sign(tmp_path):
    path = write(tmp_path, "logic_setup_slack,tt,-0.25,ns,x\n")
    assert datasheet_table.spread(datasheet_table.read_values(path)["logic_setup_slack"])[0] == -0.25


def test_table_names_row_and_run():
    values = datasheet_table.read_values(os.path.join(CASES, "datasheet_values.csv"))
    for entry in values.values():
        entry["run"] = "ci run"
    text = datasheet_table.table(values)
    assert "(dc_gain)" in text and "107.1" in text and "114.3" in text
    assert "327.8" in text and "ci run" in text


def test_garbled_value_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(os.path.join(CASES, "datasheet_values_garbled.csv"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(str(tmp_path / "absent.csv"))


def test_unknown_row_fails(tmp_path):
    values = datasheet_table.read_values(write(tmp_path, "new_row,tt,1,V,x\n"))
    values["new_row"]["run"] = "run"
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(values)


def test_command_exits_non_zero_on_bad_input(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts", "datasheet_table.py"), str(tmp_path / "out.rst"),
         os.path.join(CASES, "datasheet_values_garbled.csv"), "run"],
        capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert not (tmp_path / "out.rst").exists()


def test_seeds_give_median_and_extremes(tmp_path):
    path = write(tmp_path, "pad_agreement,tt sample 1,1.8,uV,x\npad_agreement,tt sample 2,3.9,uV,x\n"
                           "pad_agreement,tt sample 3,2.9,uV,x\npad_agreement,ff_hot sample 2,4.6,uV,x\n"
                           "pad_agreement,ss_cold sample 4,0.1,uV,x\n")
    assert datasheet_table.spread(datasheet_table.read_values(path)["pad_agreement"]) == (0.1, 2.9, 4.6)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write(tmp_path, "dc_gain,warm,100,dB,x\n"))


# high side

HIGH_CONFIG = "signoff/errnull_hs.toml"


def high_values():
    values = datasheet_table.read_values(os.path.join(CASES, "datasheet_values_hs.csv"))
    for entry in values.values():
        entry["run"] = "case run"
    return values


def test_high_side_rows_name_their_netlists_with_their_conditions():
    text = datasheet_table.table(high_values(), datasheet_table.SIDES["high"])
    sources = [line for line in text.splitlines() if "case run" in line]
    assert len(sources) == len(high_values())
    assert all("; every leaf extracted; case run" in line for line in sources)
    assert "100 Hz, inputs VDD - 0.5 to VDD - 0.15 V, 15 seeds" in text
    assert "both sense pins at VDD - 0.3 V and at VDD" in text
    assert "own leaves from schematics" not in text


def test_high_side_has_no_decoder_rows(tmp_path):
    values = datasheet_table.read_values(write(tmp_path, "logic_bench,tt,0,,x\n"))
    values["logic_bench"]["run"] = "run"
    with pytest.raises(datasheet_table.TableError, match="logic_bench"):
        datasheet_table.table(values, datasheet_table.SIDES["high"])


def test_limits_follow_the_include():
    limits = datasheet_table.read_limits(HIGH_CONFIG)
    assert limits["noise_1khz"] == {"min": None, "max": 40, "stretch": True}
    assert limits["offset_mode_cmrr_screen"]["max"] == 31.2
    assert limits["bias_mode_current"] == {"min": 9, "max": 11, "stretch": False}


def test_limits_of_several_configurations_merge():
    limits = datasheet_table.read_limits(HIGH_CONFIG, "signoff/errnull_hs_core.toml", "signoff/errnull_hs_mux.toml")
    assert limits["hs_core_offset_sigma"] == {"min": None, "max": 1500, "stretch": False}
    assert limits["hs_mux_pad_agreement"]["max"] == 50
    assert limits["offset_mode_cmrr_screen"]["max"] == 31.2


def test_high_side_block_rows_name_their_extraction(tmp_path):
    values = datasheet_table.read_values(write(tmp_path, "hs_core_offset_sigma,tt,301.5,uV,x\n"
                                                         "hs_output_phase_margin,ss_cold,71.6,deg,x\n"))
    for entry in values.values():
        entry["run"] = "case run"
    text = datasheet_table.table(values, datasheet_table.SIDES["high"])
    assert "tt; extracted core; case run" in text
    assert "ss_cold; extracted output stage; case run" in text


def test_missed_stretch_row_is_marked():
    text = datasheet_table.table(high_values(), datasheet_table.SIDES["high"], datasheet_table.read_limits(HIGH_CONFIG))
    marked = [line for line in text.splitlines() if "misses" in line]
    assert marked == ["   * - Input noise density (noise_1khz), misses the stretch limit of at most 40 nV/rtHz"]


@pytest.mark.parametrize("text, broken", [
    ("noise_1khz,tt,39,nV/rtHz,x\nnoise_1khz,ff_hot,41,nV/rtHz,x\n", "at most 40 nV/rtHz"),
    ("noise_1khz,tt,41,nV/rtHz,x\nnoise_1khz,ff_hot,39,nV/rtHz,x\n", "at most 40 nV/rtHz"),
    ("noise_1khz,tt,40,nV/rtHz,x\nnoise_1khz,ff_hot,-41,nV/rtHz,x\n", None),
    ("bias_mode_current,tt sample 1,10,uA,x\nbias_mode_current,tt sample 2,8.9,uA,x\n", "at least 9 uA"),
    ("bias_mode_current,tt sample 1,8.9,uA,x\nbias_mode_current,tt sample 2,10,uA,x\n", "at least 9 uA"),
    ("bias_mode_current,tt sample 1,11.2,uA,x\nbias_mode_current,tt sample 2,10,uA,x\n", "at most 11 uA"),
], ids=["max_last", "max_first", "at_limit", "min_last", "min_first", "above_band"])
def test_missed_in_either_order(tmp_path, text, broken):
    limits = datasheet_table.read_limits(HIGH_CONFIG)
    (row, entry), = datasheet_table.read_values(write(tmp_path, text)).items()
    assert datasheet_table.missed(entry, limits[row]) == broken


def test_row_without_a_limit_fails(tmp_path):
    values = datasheet_table.read_values(write(tmp_path, "core_offset_sigma,tt,400,uV,x\n"))
    values["core_offset_sigma"]["run"] = "run"
    with pytest.raises(datasheet_table.TableError, match="not in the limits"):
        datasheet_table.table(values, datasheet_table.ROWS, datasheet_table.read_limits(HIGH_CONFIG))


@pytest.mark.parametrize("text", [None, "[[spec]\nname = 'dc_gain'\n", "kind = 'models'\n", "[[spec]]\nmax = 3\n"],
                         ids=["missing", "garbled", "no_rows", "no_name"])
def test_bad_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_limits(str(path))


def test_command_types_the_high_side(tmp_path):
    out = tmp_path / "electrical_hs.rst"
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts", "datasheet_table.py"), "--side", "high", "--limits",
         HIGH_CONFIG, str(out), os.path.join(CASES, "datasheet_values_hs.csv"), "case run"],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "(noise_1khz), misses the stretch limit" in text
    assert "(dc_gain)" in text and "123.7" in text and "127.8" in text
    assert "; every leaf extracted; case run" in text


def test_command_fails_on_low_side_rows_as_high(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts", "datasheet_table.py"), "--side", "high", str(tmp_path / "out.rst"),
         write(tmp_path, "logic_route,tt,0,,x\n"), "run"],
        capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert not (tmp_path / "out.rst").exists()
