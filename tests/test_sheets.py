"""Schematics typed out from device tables"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import xschem_sheet  # noqa: E402

TABLES = sorted((ROOT / "xschem").glob("*.txt"))


@pytest.mark.parametrize("table", TABLES, ids=[table.stem for table in TABLES])
def test_committed_schematic_matches_its_table(table, tmp_path):
    print(f"retyping {table.name}")
    fresh = tmp_path / (table.stem + ".sch")
    subprocess.run([sys.executable, str(ROOT / "scripts/xschem_sheet.py"), str(table), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "xschem" / (table.stem + ".sch")).read_text()


def test_single_finger_junctions():
    source, drain, source_perimeter, drain_perimeter = xschem_sheet.junctions(10.0, 1)
    assert source == pytest.approx(3.4) and drain == pytest.approx(3.4)
    assert source_perimeter == pytest.approx(20.68) and drain_perimeter == pytest.approx(20.68)


def test_four_finger_junctions_put_the_drain_inside():
    source, drain, source_perimeter, drain_perimeter = xschem_sheet.junctions(40.0, 4)
    assert source == pytest.approx(10 * (2 * 0.34 + 0.38))
    assert drain == pytest.approx(10 * 0.38 * 2)
    assert drain < source
    assert drain_perimeter == pytest.approx((10 + 0.38) * 4)


def test_finger_outside_the_kit_range_is_refused(tmp_path):
    table = tmp_path / "bad.txt"
    table.write_text("title: bad\nports: A:io\nnmos M1 A A A A 24u 1u 2 ; 12 um fingers\n")
    with pytest.raises(SystemExit, match="finger width"):
        xschem_sheet.sheet(table)


def test_unknown_line_is_refused(tmp_path):
    table = tmp_path / "bad.txt"
    table.write_text("title: bad\nports: A:io\nbjt Q1 A A A\n")
    with pytest.raises(SystemExit, match="unknown line"):
        xschem_sheet.sheet(table)


def test_table_without_devices_is_refused(tmp_path):
    table = tmp_path / "empty.txt"
    table.write_text("title: empty\nports: A:io\n")
    with pytest.raises(SystemExit, match="needs title"):
        xschem_sheet.sheet(table)
