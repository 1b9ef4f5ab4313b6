"""Mode-frame sources of the testmode and modes decks"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import frame_pwl  # noqa: E402


def sources(text):
    block = text[text.index("Vtck tck_drive"):text.index("Vrst rst_drive")]
    return re.sub(r"\s+\+?\s*", " ", block).strip()


@pytest.mark.parametrize("deck, frames", [
    ("benches/modes.sp", "20:cmrr 42:bias"),
    ("benches/hs_modes.sp", "20:cmrr 54:bias"),
    ("benches/testmode.sp", "20:offset"),
    ("benches/hs_testmode.sp", "20:offset"),
])
def test_decks_hold_the_typed_out_sources(deck, frames):
    typed = subprocess.run([sys.executable, str(ROOT / "scripts/frame_pwl.py"), *frames.split()],
                           capture_output=True, text=True, check=True).stdout
    assert sources(typed + "Vrst rst_drive") == sources((ROOT / deck).read_text())


def test_data_follows_the_key_and_code():
    # bias 10010111: high for bit 1, bit 4 and bits 6 to 8
    assert frame_pwl.data([(20.0, "bias")]) == frame_pwl.level([(20, 21), (23, 24), (25, 28)])


def test_unknown_mode_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts/frame_pwl.py"), "20:trim"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "unknown mode" in result.stderr
