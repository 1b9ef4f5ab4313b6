"""Decoder SPICE netlist"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "errnull_decoder.spice"
CHANNEL = ROOT / "spice" / "errnull_channel.spice"
SCRIPT = ROOT / "scripts" / "decoder_netlist.tcl"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def join_lines(text):
    # Join SPICE continuation lines.
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    ports = {}
    for line in join_lines(text):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return ports


def test_cells_wired_in_kit_order():
    kit = subcircuits(KIT_SPICE.read_text())
    lines = join_lines(NETLIST.read_text())
    instances = [line.split() for line in lines if line.startswith("X")]
    print(f"checking {len(instances)} cells against the kit's SPICE")
    assert len(instances) > 20
    for fields in instances:
        cell, nodes = fields[-1], fields[1:-1]
        assert cell in kit, f"{fields[0]} uses {cell}, which the kit's SPICE lacks"
        pins = kit[cell]
        assert len(nodes) == len(pins), f"{fields[0]} has {len(nodes)} nodes for {len(pins)} pins"
        assert nodes[pins.index("VDD")] == "VDDD"
        assert nodes[pins.index("VSS")] == "VSS"


def test_channel_instance_follows_the_writer():
    ports = subcircuits(NETLIST.read_text())["errnull_decoder"]
    print(f"decoder ports {' '.join(ports)}")
    assert sorted(ports) == sorted(["TCK", "TDI", "TLD", "RST_N", "TM_OFFSET", "TM_SHORT", "TM_ATEST", "TM_BIAS",
                                    "VDDD", "VSS"])
    instance = next(line.split() for line in join_lines(CHANNEL.read_text()) if line.startswith("Xdecoder "))
    assert instance[-1] == "errnull_decoder"
    assert instance[1:-1] == ports


def test_missing_netlist_fails(tmp_path):
    print("writing from a folder with no gate netlist")
    done = subprocess.run(["openroad", "-no_init", "-exit", str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert "missing file build/errnull_decoder.v" in done.stdout + done.stderr
    assert not (tmp_path / "build" / "errnull_decoder.spice").exists()
