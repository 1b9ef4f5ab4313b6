"""Schematics typed out from device tables and drawn by hand"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import xschem_sheet  # noqa: E402

TABLES = sorted((ROOT / "xschem").glob("*.txt"))

# hand-drawn sheets: ports, transistors, fixed parts and compensation parts.
# Compensation sizes are left free, as they are tuned on the sheet itself.
MOS_OUTPUT = {
    "XM11": "OUT D VSS VSS sg13_hv_nmos w=380u l=0.5u ng=38",
    "XM12a": "OUT VBO VDD VDD sg13_hv_pmos w=90u l=2u ng=9",
    "XM12b": "OUT VBO VDD VDD sg13_hv_pmos w=90u l=2u ng=9",
    "XMPF": "F VBO VDD VDD sg13_hv_pmos w=1u l=2u ng=1",
    "XMS": "F D VSS VSS sg13_hv_nmos w=6u l=0.5u ng=1",
    "XM13": "VDD F OUT VSS sg13_hv_nmos w=4u l=1u ng=1",
}
MOS_BIAS = {
    "XMN0": "IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1",
    "XMN1": "VBT1 IBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1",
    "XMN2": "VBT2 IBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1",
    "XMN3": "VBI IBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1",
    "XMN4": "VBO IBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1",
    "XMP1": "VBT1 VBT1 VDD VDD sg13_hv_pmos w=10u l=2u ng=1",
    "XMP2": "VBT2 VBT2 VDD VDD sg13_hv_pmos w=2u l=4u ng=1",
    "XMP3a": "VBI VBI VDD VDD sg13_hv_pmos w=4u l=20u ng=1",
    "XMP3b": "VBI VBI VDD VDD sg13_hv_pmos w=4u l=20u ng=1",
    "XMP4": "VBO VBO VDD VDD sg13_hv_pmos w=10u l=2u ng=1",
    "XMPCa": "VBC VBI VDD VDD sg13_hv_pmos w=4u l=20u ng=1",
    "XMPCb": "VBC VBI VDD VDD sg13_hv_pmos w=4u l=20u ng=1",
    "XMCRa": "VBC VBC CS VSS sg13_hv_nmos w=5u l=1u ng=1",
    "XMCRb": "VBC VBC CS VSS sg13_hv_nmos w=5u l=1u ng=1",
    "XMIM": "IMON VBT1 VDD VDD sg13_hv_pmos w=10u l=2u ng=1",
}
STRING = ["CS", "R1", "R2", "R3", "R4", "R5", "R6", "R7", "VSS"]
MOS_HIGH_OUTPUT = {
    "XM11": "OUT D VDD VDD sg13_hv_pmos w=640u l=0.5u ng=64",
    "XM12a": "OUT VBO VSS VSS sg13_hv_nmos w=80u l=2u ng=8",
    "XM12b": "OUT VBO VSS VSS sg13_hv_nmos w=80u l=2u ng=8",
    "XMNF": "F VBO VSS VSS sg13_hv_nmos w=1u l=2u ng=1",
    "XMS": "F D VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2",
    "XM13": "VSS F OUT VDD sg13_hv_pmos w=8u l=1u ng=1",
}
MOS_HIGH_BIAS = {
    "XMN0": "IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1",
    "XMN1": "VBP IBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1",
    "XMP1": "VBP VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1",
    "XMIM": "IMON VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1",
    "XMP2": "VBT1 VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1",
    "XMNT": "VBT1 VBT1 VSS VSS sg13_hv_nmos w=5u l=4u ng=1",
    "XMP3": "VBT2 VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1",
    "XMNC": "VBT2 VBT2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1",
    "XMP4": "VBI VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1",
    "XMN3a": "VBI VBI VSS VSS sg13_hv_nmos w=4u l=20u ng=1",
    "XMN3b": "VBI VBI VSS VSS sg13_hv_nmos w=4u l=20u ng=1",
    "XMP5": "VBO VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1",
    "XMN4": "VBO VBO VSS VSS sg13_hv_nmos w=10u l=2u ng=1",
    "XMCRa": "VBC VBC CS VDD sg13_hv_pmos w=40u l=1u ng=4",
    "XMCRb": "VBC VBC CS VDD sg13_hv_pmos w=40u l=1u ng=4",
    "XMNCa": "VBC VBI VSS VSS sg13_hv_nmos w=4u l=20u ng=1",
    "XMNCb": "VBC VBI VSS VSS sg13_hv_nmos w=4u l=20u ng=1",
}
HIGH_STRING = ["VDD", "R1", "R2", "R3", "R4", "R5", "R6", "R7", "CS"]
MOS_LEVEL_SHIFTER = {
    "XM1": "MIDDLE VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1",
    "XM2": "X VSS MIDDLE VDD sg13_hv_pmos w=0.3u l=10u ng=1",
    "XM3": "X IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1",
    "XM4": "XN X VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1",
    "XM5": "XN X VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1",
    "XM6": "EN_B XN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1",
    "XM7": "EN_B XN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1",
    "XM8": "EN EN_B VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1",
    "XM9": "EN EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1",
}
PULLDOWN = ["PIN", "TAP1", "TAP2", "TAP3", "TAP4", "VSS"]
HAND_SHEETS = {
    "errnull_output": (
        "VDD VSS B D OUT VBO",
        MOS_OUTPUT,
        {},
        {"XCc2": "OUT D cap_cmim", **{f"XCc1{unit}": "OUT N1 cap_cmim" for unit in "abcd"}, "XRc1": "N1 B VSS rppd"},
    ),
    "errnull_bias": (
        "VDD VSS IBIAS VBT1 VBT2 VBC VBI VBO IMON",
        MOS_BIAS,
        {
            **{f"XRC{index + 1}": f"{STRING[index]} {STRING[index + 1]} VSS rppd w=2u l=43.2u" for index in range(8)},
        },
        {},
    ),
    "errnull_hs_output": (
        "VDD VSS B D OUT VBO",
        MOS_HIGH_OUTPUT,
        {},
        {"XCc2": "D OUT cap_cmim", **{f"XCc1{unit}": "N1 OUT cap_cmim" for unit in "abcd"}, "XRc1": "N1 B VSS rppd"},
    ),
    "errnull_hs_bias": (
        "VDD VSS IBIAS VBT1 VBT2 VBC VBI VBO IMON",
        MOS_HIGH_BIAS,
        {
            **{f"XRC{index + 1}": f"{HIGH_STRING[index]} {HIGH_STRING[index + 1]} VSS rppd w=2u l=43.2u"
               for index in range(8)},
        },
        {},
    ),
    "errnull_lvlshift": (
        "VDD VSS IN EN EN_B",
        MOS_LEVEL_SHIFTER,
        {},
        {},
    ),
    "errnull_pulldown": (
        "PIN VSS",
        {},
        {
            **{f"XR{index + 1}": f"{PULLDOWN[index]} {PULLDOWN[index + 1]} VSS rppd w=0.5u l=78.5u m=1 b=0"
               for index in range(5)},
        },
        {},
    ),
}


def netlist(sheet, folder):
    """Netlist a sheet with xschem the way the Makefile does."""
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    (folder / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(folder),
                    "--tcl", "set undo_type memory; set top_is_subckt 1", str(sheet)],
                   check=True, env={**os.environ, "HOME": str(folder)})
    return (folder / (sheet.stem + ".spice")).read_text()


@pytest.mark.parametrize("table", TABLES, ids=[table.stem for table in TABLES])
def test_committed_schematic_matches_its_table(table, tmp_path):
    print(f"retyping {table.name}")
    fresh = tmp_path / (table.stem + ".sch")
    subprocess.run([sys.executable, str(ROOT / "scripts/xschem_sheet.py"), str(table), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "xschem" / (table.stem + ".sch")).read_text()


@pytest.mark.parametrize("cell", sorted(HAND_SHEETS))
def test_hand_drawn_sheet_netlists_to_its_devices(cell, tmp_path):
    print(f"netlisting {cell}.sch")
    ports, transistors, fixed, compensation = HAND_SHEETS[cell]
    lines = netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path).splitlines()
    assert f".subckt {cell} {ports}" in lines
    devices = {line.split()[0]: line.split()[1:] for line in lines if line[:1] in "XC"}
    assert sorted(devices) == sorted([*transistors, *fixed, *compensation])

    for name, expected in transistors.items():
        print(f"checking {name}")
        words = devices[name]
        assert " ".join(words[:8]) == expected and words[8] == "m=1"
        fingers = int(expected.split("ng=")[1])
        width = xschem_sheet.microns(expected.split("w=")[1].split()[0])
        junctions = dict(word.split("=") for word in words[9:])
        source, drain, source_perimeter, drain_perimeter = xschem_sheet.junctions(width, fingers)
        assert junctions == {"as": f"{source:.4g}p", "ad": f"{drain:.4g}p",
                             "ps": f"{source_perimeter:.4g}u", "pd": f"{drain_perimeter:.4g}u"}
    for name, expected in fixed.items():
        assert " ".join(devices[name][:len(expected.split())]) == expected
    for name, expected in compensation.items():
        assert " ".join(devices[name][:len(expected.split())]) == expected


def expected_words(kind, fields):
    """Netlist words of a table line after the device name."""
    if kind in ("nmos", "pmos"):
        return [*fields[:4], xschem_sheet.SYMBOLS[kind][1], f"w={fields[4]}", f"l={fields[5]}", f"ng={fields[6]}"]
    if kind == "rppd":
        return [*fields[:3], "rppd", f"w={fields[3]}", f"l={fields[4]}"]
    return [*fields[:2], "cap_cmim", f"w={fields[2]}", f"l={fields[3]}"]


PLACED = [table for table in TABLES if table.stem in xschem_sheet.PLACEMENTS]


@pytest.mark.parametrize("table", PLACED, ids=[table.stem for table in PLACED])
def test_placed_sheet_netlists_to_its_table(table, tmp_path):
    print(f"netlisting {table.stem}.sch")
    _, ports, devices = xschem_sheet.read(table)
    lines = netlist(ROOT / "xschem" / f"{table.stem}.sch", tmp_path).splitlines()
    assert f".subckt {table.stem} {' '.join(port for port, _ in ports)}" in lines
    netlisted = {line.split()[0]: line.split()[1:] for line in lines if line[:1] in "XC"}
    assert sorted(netlisted) == sorted(f"X{name}" for _, name, _, _ in devices)
    for kind, name, fields, _ in devices:
        expected = expected_words(kind, fields)
        assert netlisted[f"X{name}"][:len(expected)] == expected, name


def test_high_side_core_is_placed():
    assert "errnull_hs_core" in [table.stem for table in PLACED]


def test_placed_sheet_takes_wire_lines(tmp_path):
    table = tmp_path / "errnull_core.txt"
    table.write_text((ROOT / "xschem/errnull_core.txt").read_text() + "wire Cw1 A VSS 40f ; array drain\n")
    print("typing the core with a wire line")
    text = xschem_sheet.sheet(table)
    assert "{name=Cw1 value=40f m=1}" in text
    assert "Typed out by scripts/xschem_sheet.py from errnull_core.txt" in text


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
