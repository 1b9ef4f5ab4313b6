"""Kit-rule script"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CASES = ROOT / "tests/cases/kit_rules_cases.py"
SCRIPT = ROOT / "scripts/kit_rules.py"


def draw(name, folder):
    # Draw with the script's own interpreter, so a missing klayout module fails here.
    path = folder / f"{name}.gds"
    subprocess.run([PYTHON_EXE, str(CASES), name, str(path)], check=True)
    return path


def check(path, *options):
    result = subprocess.run([PYTHON_EXE, str(SCRIPT), *options, str(path)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figure(output, rule, pattern):
    match = re.search(rf"^{re.escape(rule)}: {pattern}", output, re.MULTILINE)
    assert match, f"no {rule} figure in the output"
    return float(match[1])


def farthest(output):
    return figure(output, "LU.b", r"farthest N\+ point ([\d.]+) um")


def closest(output, rule):
    return figure(output, rule, r"closest space ([\d.]+) um")


# latch-up

def test_tie_at_19_um_passes(tmp_path):
    result = check(draw("lu_pass", tmp_path))
    assert result.returncode == 0
    assert farthest(result.stdout) == pytest.approx(19.0, abs=0.05)


def test_tie_at_21_um_fails(tmp_path):
    result = check(draw("lu_fail", tmp_path))
    assert result.returncode == 1
    assert farthest(result.stdout) == pytest.approx(21.0, abs=0.05)
    assert "LU.b violation" in result.stdout


@pytest.mark.parametrize("name", ["lu_worst", "lu_worst_reversed"])
def test_farthest_n_plus_area_is_taken(tmp_path, name):
    result = check(draw(name, tmp_path))
    assert result.returncode == 0
    assert farthest(result.stdout) == pytest.approx(19.0, abs=0.05)


def test_n_plus_without_any_tie_fails(tmp_path):
    result = check(draw("lu_no_tie", tmp_path))
    assert result.returncode == 1
    assert "LU.b violation" in result.stdout


# wide-metal spacing

@pytest.mark.parametrize("name, rule, space, code", [
    ("m1_pass", "M1.e", 0.23, 0),
    ("m1_fail", "M1.e", 0.21, 1),
    ("m2_pass", "M2.e", 0.25, 0),
    ("m2_fail", "M2.e", 0.23, 1),
    ("m2_wide_pass", "M2.f", 0.61, 0),
    ("m2_wide_fail", "M2.f", 0.59, 1),
    ("tm2_pass", "TM2.bR", 5.1, 0),
    ("tm2_fail", "TM2.bR", 4.9, 1),
])
def test_space_beside_wide_line(tmp_path, name, rule, space, code):
    result = check(draw(name, tmp_path))
    assert result.returncode == code
    assert closest(result.stdout, rule) == pytest.approx(space, abs=0.001)
    assert (f"{rule} violation" in result.stdout) == bool(code)


def test_run_under_1_um_passes(tmp_path):
    result = check(draw("m1_short_run", tmp_path))
    assert result.returncode == 0
    assert "M1.e: no neighbour" in result.stdout


@pytest.mark.parametrize("name", ["m1_worst", "m1_worst_reversed"])
def test_closest_neighbour_is_taken(tmp_path, name):
    result = check(draw(name, tmp_path))
    assert result.returncode == 1
    assert closest(result.stdout, "M1.e") == pytest.approx(0.21, abs=0.001)
    assert result.stdout.count("M1.e violation") == 1


# cuts wholly inside their conductors

def outside(output, rule):
    return figure(output, rule, r"\d+ \w+ cut\(s\), \d+ not wholly inside \w+, largest part outside ([\d.]+) um2")


def test_top_via_inside_top_metal_passes(tmp_path):
    result = check(draw("tv1_inside", tmp_path))
    assert result.returncode == 0
    assert "TV1.d: 1 TopVia1 cut(s), 0 not wholly inside TopMetal1: pass" in result.stdout
    assert "TV1.c: 1 TopVia1 cut(s), 0 not wholly inside Metal5: pass" in result.stdout


def test_top_via_half_outside_top_metal_fails(tmp_path):
    result = check(draw("tv1_half_out", tmp_path))
    assert result.returncode == 1
    assert outside(result.stdout, "TV1.d") == pytest.approx(0.42 * 0.21, abs=1e-4)
    assert result.stdout.count("TV1.d violation") == 1


@pytest.mark.parametrize("name", ["tv1_worst", "tv1_worst_reversed"])
def test_largest_part_outside_is_taken(tmp_path, name):
    result = check(draw(name, tmp_path))
    assert result.returncode == 1
    assert outside(result.stdout, "TV1.d") == pytest.approx(0.42 * 0.21, abs=1e-4)
    assert result.stdout.count("TV1.d violation") == 2
    assert "kit_rules: 2 violation(s)" in result.stdout


def test_via_wholly_beside_its_upper_metal_fails(tmp_path):
    result = check(draw("via1_beside_metal2", tmp_path))
    assert result.returncode == 1
    assert outside(result.stdout, "Via1 in Metal2") == pytest.approx(0.19 * 0.19, abs=1e-4)
    assert "V1.c: 1 Via1 cut(s), 0 not wholly inside Metal1: pass" in result.stdout


# matched pairs under MIM and TopMetal

def covers(output, cover):
    match = re.search(rf"^pair gates:INN,INP under {cover}: ([\d.]+) against ([\d.]+) um2", output, re.MULTILINE)
    assert match, f"no {cover} figure in the output"
    return float(match[1]), float(match[2])


def test_pair_under_one_plate_passes(tmp_path):
    result = check(draw("mim_pass", tmp_path), "--pair", "gates:INN,INP")
    assert result.returncode == 0
    assert covers(result.stdout, "MIM") == pytest.approx((8.0, 8.0))


@pytest.mark.parametrize("name, areas", [("mim_fail", (8.0, 4.0)), ("mim_fail_reversed", (4.0, 8.0))])
def test_pair_half_under_a_plate_fails(tmp_path, name, areas):
    result = check(draw(name, tmp_path), "--pair", "gates:INN,INP")
    assert result.returncode == 1
    assert covers(result.stdout, "MIM") == pytest.approx(areas)
    assert "under MIM" in result.stdout and "violation" in result.stdout


def test_pair_under_top_metal_fails(tmp_path):
    result = check(draw("topmetal_fail", tmp_path), "--pair", "gates:INN,INP")
    assert result.returncode == 1
    assert covers(result.stdout, "TopMetal1") == pytest.approx((0.0, 2.0))
    assert covers(result.stdout, "MIM") == (0.0, 0.0)


def test_pair_gate_area_is_measured(tmp_path):
    result = check(draw("uncovered_pair", tmp_path), "--pair", "gates:INN,INP")
    assert result.returncode == 0
    assert "gate INN 8.00 um2 of gate, gate INP 8.00 um2" in result.stdout


def test_pair_with_unlabelled_net_fails(tmp_path):
    result = check(draw("mim_pass", tmp_path), "--pair", "gates:INN,OUT")
    assert result.returncode == 2
    assert "no net labelled OUT" in result.stderr


def test_pair_of_unknown_kind_fails(tmp_path):
    result = check(draw("mim_pass", tmp_path), "--pair", "sources:INN,INP")
    assert result.returncode == 2
    assert "is not gates" in result.stderr


# unusable input

def test_missing_file_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n")
    result = check(path)
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_empty_layout_fails(tmp_path):
    result = check(draw("empty", tmp_path))
    assert result.returncode == 2
    assert "empty" in result.stderr
