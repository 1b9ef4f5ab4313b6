"""Network spread table"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import network_spread  # noqa: E402
from network_spread import SpreadError  # noqa: E402


def write_runs(folder, gains, corners=network_spread.CORNERS):
    for corner in corners:
        for seed, gain in enumerate(gains, 1):
            run = folder / f"{corner}_sample_{seed}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(
                f"errnull.network: reading {run}\ngain = 10\ngain_error_pct = {gain}\ngain_error_abs_pct = {abs(gain)}\n"
                f"zero_error_0v_mv = {-1.0 - gain}\nzero_error_0v3_mv = -0.8\nchannel_cmrr_db = 90\n")


@pytest.mark.parametrize("gains", [[0.3, -0.1, 0.05], [0.05, -0.1, 0.3]])
def test_spread_takes_least_median_and_greatest(tmp_path, gains):
    write_runs(tmp_path, gains)
    values = network_spread.read_runs(tmp_path)
    text = network_spread.table(values, "a test")
    row = text.split("   * - Gain error")[2].splitlines()
    assert row[2:7] == ["     - tt", "     - 3", "     - -0.1", "     - 0.05", "     - 0.3"]


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path, [0.1], corners=("tt", "ff_hot"))
    with pytest.raises(SpreadError, match="no seeds at ss_cold"):
        network_spread.read_runs(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, [0.1])
    log = tmp_path / "tt_sample_1" / "post.log"
    log.write_text(log.read_text().replace("channel_cmrr_db = 90\n", ""))
    with pytest.raises(SpreadError, match="no channel_cmrr_db"):
        network_spread.read_runs(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, [0.1])
    log = tmp_path / "ff_hot_sample_1" / "post.log"
    log.write_text(log.read_text().replace("channel_cmrr_db = 90", "channel_cmrr_db = 9O"))
    with pytest.raises(SpreadError, match="has no number"):
        network_spread.read_runs(tmp_path)


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/network_spread.py"), str(tmp_path / "absent"),
                             "a test", str(tmp_path / "out.rst")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no run folder" in result.stderr
