"""Network figures from its DC deck"""

import math
import shutil
from pathlib import Path

import pytest

import postrun
from postrun import failed, figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
NAMES = ["v-sweep", "vsense", "vcm", "v(out)", "v(netp)", "v(netn)", "v(vrefs)"]
GAIN_DRIVES = [(-0.1, 0.0), (0.1, 0.0)]
ZERO_DRIVES = [(0.0, 0.0), (0.0, 0.3)]
LEVELS = (1.0, 1.4)


def rows(drives, r1p=10e3, r2p=100e3, r1n=10e3, r2n=100e3, rvref=0.0, vref=1.2, netp_drift=0.0):
    # Ideal resistors, VREF through rvref, OUT forced at each level
    table = []
    for sense, cm in drives:
        for step, out in enumerate(LEVELS):
            netp = ((cm + sense) * (r2p + rvref) + vref * r1p) / (r1p + r2p + rvref) + step * netp_drift
            netn = (cm * r2n + out * r1n) / (r1n + r2n)
            table.append([out, sense, cm, out, netp, netn, vref])
    return table


def expected(r1p=10e3, r2p=100e3, r1n=10e3, r2n=100e3, rvref=0.0, vref=1.2):
    def out(sense, cm):
        netp = ((cm + sense) * (r2p + rvref) + vref * r1p) / (r1p + r2p + rvref)
        return netp + (netp - cm) * r2n / r1n
    gain = (out(0.1, 0) - out(-0.1, 0)) / 0.2
    low, high = out(0, 0) - vref, out(0, 0.3) - vref
    return {"gain": gain, "gain_error_pct": (gain / 10 - 1) * 100,
            "gain_error_abs_pct": abs(gain / 10 - 1) * 100,
            "zero_error_0v_mv": low * 1e3, "zero_error_0v3_mv": high * 1e3,
            "channel_cmrr_db": 20 * math.log10(gain * 0.3 / abs(high - low))}


def folder(path, write_table, gain_rows, zero_rows, log="network_run.log"):
    write_table(path / "network_gain.dat", NAMES, gain_rows)
    write_table(path / "network_zero.dat", NAMES, zero_rows)
    if log:
        shutil.copy(CASES / log, path / "run.log")
    return path


def post(path):
    return postrun.post("errnull.network", path)


# known answers

@pytest.mark.parametrize("r2n", [100.4e3, 99.6e3], ids=["high", "low"])
def test_gain_error_of_a_ratio_off_by_0_4_pct(tmp_path, write_table, r2n):
    print(f"N side R2 of {r2n:g} Ohm")
    path = folder(tmp_path, write_table, rows(GAIN_DRIVES, r2n=r2n), rows(ZERO_DRIVES, r2n=r2n))
    result = figures(post(path))
    answer = expected(r2n=r2n)

    # 11.04 * 100/110 = 10.036: the N ratio alone moves the gain by 0.36 %
    assert abs(answer["gain_error_pct"]) == pytest.approx(0.3636, abs=1e-3)
    assert math.copysign(1, result["gain_error_pct"]) == math.copysign(1, r2n - 100e3)
    for name, value in answer.items():
        assert result[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name


def test_vref_resistance_gives_the_small_gain_error(tmp_path, write_table):
    print("matched network, 100 Ohm VREF source")
    path = folder(tmp_path, write_table, rows(GAIN_DRIVES, rvref=100), rows(ZERO_DRIVES, rvref=100))
    result = figures(post(path))

    # the 100 Ohm lengthens R2 on the P side only: 11 * 100.1/110.1 = 10.0009
    assert result["gain_error_abs_pct"] == pytest.approx(0.00908, abs=1e-5)
    assert result["zero_error_0v_mv"] == pytest.approx(expected(rvref=100)["zero_error_0v_mv"], rel=1e-4)
    assert result["zero_error_0v_mv"] < 0


def test_row_order_does_not_matter(tmp_path, write_table):
    print("rows reversed, high common mode first")
    gain_rows, zero_rows = rows(GAIN_DRIVES, r1p=10.02e3), rows(ZERO_DRIVES, r1p=10.02e3)
    forward = figures(post(folder(tmp_path, write_table, gain_rows, zero_rows)))
    backward = figures(post(folder(tmp_path, write_table, gain_rows[::-1], zero_rows[::-1])))
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward["zero_error_0v_mv"] != pytest.approx(forward["zero_error_0v3_mv"], rel=1e-3)


# bad input

def test_transient_fallback_voids_the_run(tmp_path, write_table):
    path = folder(tmp_path, write_table, rows(GAIN_DRIVES), rows(ZERO_DRIVES, rvref=100),
                  log="network_transient_op.log")
    failed(post(path), "fell back to a transient")


def test_missing_log(tmp_path, write_table):
    path = folder(tmp_path, write_table, rows(GAIN_DRIVES), rows(ZERO_DRIVES, rvref=100), log=None)
    failed(post(path), "cannot read")


def test_missing_table(tmp_path, write_table):
    path = folder(tmp_path, write_table, rows(GAIN_DRIVES), rows(ZERO_DRIVES, rvref=100))
    (path / "network_zero.dat").unlink()
    failed(post(path), "network_zero.dat")


def test_garbled_number(tmp_path, write_table):
    path = folder(tmp_path, write_table, rows(GAIN_DRIVES), rows(ZERO_DRIVES, rvref=100))
    text = (path / "network_gain.dat").read_text().replace("1.00000000e+00", "1.0000x000e+00", 1)
    (path / "network_gain.dat").write_text(text)
    failed(post(path), "not a finite number")


def test_missing_column(tmp_path, write_table):
    path = folder(tmp_path, write_table, rows(GAIN_DRIVES), rows(ZERO_DRIVES, rvref=100))
    write_table(path / "network_gain.dat", NAMES[:-1], [row[:-1] for row in rows(GAIN_DRIVES)])
    failed(post(path), "no column v(vrefs)")


def test_one_out_level_is_refused(tmp_path, write_table):
    path = folder(tmp_path, write_table, rows(GAIN_DRIVES)[::2], rows(ZERO_DRIVES, rvref=100))
    failed(post(path), "two at distinct OUT levels needed")


def test_netp_that_follows_out_is_refused(tmp_path, write_table):
    path = folder(tmp_path, write_table, rows(GAIN_DRIVES, netp_drift=1e-3), rows(ZERO_DRIVES, rvref=100))
    failed(post(path), "NETP moves")


def test_common_mode_that_never_moves_the_output_is_refused(tmp_path, write_table):
    path = folder(tmp_path, write_table, rows(GAIN_DRIVES), rows(ZERO_DRIVES))
    failed(post(path), "CMRR undefined")
