"""wrdata table reader tests."""

import re

import numpy as np
import pytest

from errnull.tables import MeasureError, read_table

NGSPICE_AC = """\
 frequency       loop            loop           
 1.00000000e+03  9.99960523e-01 -6.28293727e-03 
 3.16227766e+03  9.99605372e-01 -1.98613356e-02 
 1.00000000e+04  9.96067682e-01 -6.25847783e-02 
"""

NGSPICE_DC = """\
 temp-sweep      vos             v(out)         
 1.25000000e+02  4.76644423e-01  4.76644423e-01 
-4.00000000e+01  5.17330574e-01  5.17330574e-01 
"""


def test_real_columns(tmp_path, write_table):
    path = write_table(tmp_path / "channel.dat", ["time", "out", "vsense", "vref"],
                       [[0.0, 1.2, -0.1, 1.2], [1e-9, 1.25, -0.05, 1.2]])
    table = read_table(path)
    assert list(table) == ["time", "out", "vsense", "vref"]
    assert not np.iscomplexobj(table["out"])
    assert table["out"] == pytest.approx([1.2, 1.25])
    assert table["vsense"] == pytest.approx([-0.1, -0.05])


def test_ngspice_complex_pair(tmp_path):
    path = tmp_path / "openloop.dat"
    path.write_text(NGSPICE_AC)
    table = read_table(path)
    assert list(table) == ["frequency", "loop"]
    assert table["frequency"] == pytest.approx([1e3, 3.16227766e3, 1e4])
    assert table["loop"][2] == pytest.approx(0.996067682 - 0.0625847783j)


def test_ngspice_temperature_sweep(tmp_path):
    path = tmp_path / "drift.dat"
    path.write_text(NGSPICE_DC)
    table = read_table(path)
    assert table["temp-sweep"] == pytest.approx([125, -40])
    assert table["v(out)"] == pytest.approx([0.476644423, 0.517330574])


def test_appended_blocks(tmp_path, write_table):
    names = ["frequency", "ratio", "ratio"]
    path = write_table(tmp_path / "cmrr.dat", names, [[100, 1e4, -2e3]], [[100, -3e4, 5e2]], [[100, 7e3, 0]])
    table = read_table(path)
    assert table["ratio"] == pytest.approx([1e4 - 2e3j, -3e4 + 5e2j, 7e3])


HEADER = " time            out            \n"

GARBLED = {
    "empty": ("", "empty file"),
    "blank_lines": ("\n  \n", "empty file"),
    "header_only": (HEADER, "no data rows"),
    "text_field": (HEADER + " 0.0  1.0\n 1e-9  1.0x\n", "'1.0x' is not a finite number"),
    "nan": (HEADER + " 0.0  1.0\n 1e-9  nan\n", "'nan' is not a finite number"),
    "negative_nan": (HEADER + " 0.0  -nan\n", "'-nan' is not a finite number"),
    "inf": (HEADER + " 0.0  inf\n", "'inf' is not a finite number"),
    "overflow": (HEADER + " 0.0  1e999\n", "'1e999' is not a finite number"),
    "short_row": (HEADER + " 0.0  1.0\n 1e-9\n", "1 fields"),
    "long_row": (HEADER + " 0.0  1.0  2.0\n", "3 fields"),
    "no_header": (" 0.0  1.0\n", "data before the header"),
    "header_differs": (HEADER + " 0.0  1.0\n time    vout\n 1e-9  1.0\n", "differs"),
    "empty_block": (HEADER + HEADER + " 0.0  1.0\n", "no data rows in block 1"),
    "split_name": (" loop    frequency    loop\n 1.0  2.0  3.0\n", "appears twice"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_fails(tmp_path, case):
    text, message = GARBLED[case]
    path = tmp_path / "table.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(message)):
        read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "missing.dat")
