"""Fingers of an extraction joined into the schematic's devices"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_extraction  # noqa: E402
from merge_extraction import MergeError, merge, value  # noqa: E402

EXTRACTED = (CASES / "merge_extracted.spice").read_text()
SCHEMATIC = (CASES / "merge_schematic.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_join_with_their_junctions():
    text, fingers, joined, dummies = merge(EXTRACTED, SCHEMATIC)
    assert (fingers, joined, dummies) == (6, 3, 1)
    result = devices(text)
    nets, params = result["XM1"]
    assert nets == ["a", "INN", "s", "VSS"]
    assert value(params["w"]) == pytest.approx(8e-6)
    assert params["ng"] == "2"

    # X0 drains on a and X1 is turned round, so a holds 1p + 8p and s holds 2p + 4p
    assert value(params["ad"]) == pytest.approx(9e-12)
    assert value(params["as"]) == pytest.approx(6e-12)
    assert value(params["pd"]) == pytest.approx(90e-6)
    assert value(params["ps"]) == pytest.approx(60e-6)
    nets, params = result["XM2"]
    assert nets == ["B", "INP", "s", "VSS"]
    assert value(params["ad"]) == pytest.approx(2e-12)
    assert value(params["as"]) == pytest.approx(4e-12)


def test_narrow_fingers_make_a_wider_device():
    nets, params = devices(merge(EXTRACTED, SCHEMATIC)[0])["XMT"]
    assert nets == ["s", "VSS", "VSS", "VSS"]
    assert value(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    assert value(params["ad"]) == pytest.approx(2e-12)


def test_dummy_dropped_and_the_rest_kept():
    text = merge(EXTRACTED, SCHEMATIC)[0]
    assert "VSS VSS VSS VSS" not in text
    for line in ("X7 a VDD cap_cmim l=10u w=10u", "C0 a VSS 1.5f", "C1 B VSS 1.25f", ".ends pair"):
        assert line in text
    assert text.splitlines()[1] == ".subckt pair VDD VSS INP INN A B"


def test_a_missing_finger_fails():
    text = EXTRACTED.replace("X2 B INP s VSS", "* X2 B INP s VSS")
    with pytest.raises(MergeError, match="1 extracted fingers like X3, 2 in the schematic's XM2"):
        merge(text, SCHEMATIC)


def test_a_device_the_schematic_lacks_fails():
    text = EXTRACTED.replace(".ends pair", "X9 a INP s VSS sg13_hv_nmos w=4u l=1u\n.ends pair")
    with pytest.raises(MergeError, match="like X9 match no schematic device"):
        merge(text, SCHEMATIC)


def test_a_schematic_device_without_fingers_fails():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X5", "X6")))
    with pytest.raises(MergeError, match="XMT has no extracted finger"):
        merge(text, SCHEMATIC)


def test_unequal_fingers_fail():
    text = EXTRACTED.replace("as=1p ps=10u w=2u l=20u pre_layout=0\nX6", "as=1p ps=10u w=3u l=20u pre_layout=0\nX6")
    with pytest.raises(MergeError, match="unequal width"):
        merge(text, SCHEMATIC)


@pytest.mark.parametrize("text, message", [("w=u4", "unreadable number 'u4'"), ("ad=1p w=", "unreadable number ''"),
                                           ("w=4u junk", "unreadable parameter 'junk'")],
                         ids=["number", "empty", "no_equals"])
def test_garbled_parameters_fail(text, message):
    garbled = EXTRACTED.replace("w=4u l=1u pre_layout=0\nX1", f"{text} l=1u pre_layout=0\nX1")
    assert garbled != EXTRACTED
    with pytest.raises(MergeError, match=message):
        merge(garbled, SCHEMATIC)


def test_no_subcircuit_fails():
    with pytest.raises(MergeError, match="no .subckt"):
        merge("X0 a b c d sg13_hv_nmos w=1u l=1u\n", SCHEMATIC)


def test_command_writes_and_fails(tmp_path):
    out = tmp_path / "joined.spice"
    run = [sys.executable, str(ROOT / "scripts/merge_extraction.py")]
    result = subprocess.run(run + [str(CASES / "merge_extracted.spice"), str(CASES / "merge_schematic.spice"),
                                   str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "6 fingers into 3 devices, 1 dummies left out" in result.stdout
    assert "XM1 a INN s VSS" in out.read_text()
    result = subprocess.run(run + [str(tmp_path / "absent.spice"), str(CASES / "merge_schematic.spice"),
                                   str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "error" in result.stderr
    assert not (tmp_path / "none.spice").exists()


def test_module_reads_suffixes():
    assert merge_extraction.value("1.5f") == pytest.approx(1.5e-15)
    assert merge_extraction.value("2meg") == pytest.approx(2e6)
    assert merge_extraction.value("3.4e-12") == pytest.approx(3.4e-12)
