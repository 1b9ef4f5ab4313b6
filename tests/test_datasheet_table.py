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
