"""Figure extraction tests."""

import numpy as np
import pytest

from errnull.measure import channel_figures, cmrr_figures, drift_figures, loop_figures
from errnull.tables import MeasureError

# channel

# With the offset on the 0 V plateau the fitted slope stays at the true gain, 10.02:
# 0.2 % gain error, 2 mV (0.1 % of 2 V) at +-100 mV and 6 mV (0.3 %) on the offset plateau.
ORDERS = {
    "worst_first": ([0.0, -0.1, -0.05, 0.05, 0.1], [6e-3, 0, 0, 0, 0]),
    "worst_last": ([-0.1, -0.05, 0.05, 0.1, 0.0], [0, 0, 0, 0, 6e-3]),
}


@pytest.mark.parametrize("order", ORDERS)
def test_channel_gain_error_and_offset(channel_wave, order):
    levels, offsets = ORDERS[order]
    figures = channel_figures(*channel_wave(levels, offsets, gain=10.02))
    assert figures["gain"] == pytest.approx(10.02, rel=1e-7)
    assert figures["gain_error_pct"] == pytest.approx(0.2, abs=1e-5)
    assert figures["error_pct_fs"] == pytest.approx(0.3, abs=1e-5)


def test_channel_mean_is_time_weighted(channel_wave):
    # A 0 to 4 mV ramp over the settle window of the 0 V plateau (31 to 51 us) averages 2 mV, or 0.1 %;
    # the samples crowd its first half, so a plain sample mean would give about 0.05 %.
    time, out, vsense, vref = channel_wave([-0.1, 0.0, 0.1], [0, 0, 0], gain=10, extra_times=np.linspace(49e-6, 50e-6, 1001))
    ramp = (time >= 49e-6) & (time < 51.5e-6)
    out[ramp] += 4e-3 * (time[ramp] - 49e-6) / 2e-6
    figures = channel_figures(time, out, vsense, vref)
    assert figures["error_pct_fs"] == pytest.approx(0.1, abs=1e-4)
    assert figures["gain"] == pytest.approx(10, rel=1e-6)


def test_channel_too_few_plateaus(channel_wave):
    with pytest.raises(MeasureError, match="2 distinct"):
        channel_figures(*channel_wave([-0.1, 0.1, -0.1, 0.1], [0] * 4, gain=10))


def test_channel_short_plateau(channel_wave):
    with pytest.raises(MeasureError, match="shorter than the settle time"):
        channel_figures(*channel_wave([-0.1, -0.05, 0.0, 0.05, 0.1], [0] * 5, gain=10, hold=1.5e-6))


def test_channel_time_not_increasing(channel_wave):
    time, out, vsense, vref = channel_wave([-0.1, 0.0, 0.1], [0] * 3, gain=10)
    time[5] = time[4]
    with pytest.raises(MeasureError, match="not increasing"):
        channel_figures(time, out, vsense, vref)


# loop

def test_loop_two_pole(two_pole):
    frequency, loop, ugb, pm = two_pole()
    figures = loop_figures(frequency, loop)
    assert 55 < pm < 65
    assert figures["gain_db"] == pytest.approx(20 * np.log10(1e4 / np.hypot(1, 1 / 100)), abs=1e-9)
    assert figures["ugb_hz"] == pytest.approx(ugb, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.05)


def test_loop_unwrapped_past_minus_180():
    # Three poles at 1 kHz, dc gain 100: |loop| = 1 where (1 + x^2)^1.5 = 100.
    frequency = np.logspace(0, 7, 351)
    loop = 100 / (1 + 1j * frequency / 1e3) ** 3
    x = np.sqrt(100 ** (2 / 3) - 1)
    figures = loop_figures(frequency, loop)
    assert figures["ugb_hz"] == pytest.approx(1e3 * x, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.05)
    assert figures["pm_deg"] < -50


def test_loop_first_crossing_interpolated():
    # Falls through 0 dB halfway from 10 to 100 Hz, then rises and falls again.
    frequency = [1, 10, 100, 1e3, 1e4]
    magnitude_db = np.array([40, 20, -20, 20, -40])
    phase_deg = np.array([-10, -50, -130, -170, -250])
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    figures = loop_figures(frequency, loop)
    assert figures["ugb_hz"] == pytest.approx(10**1.5, rel=1e-9)
    assert figures["pm_deg"] == pytest.approx(90, abs=1e-9)
    assert figures["gain_db"] == pytest.approx(40, abs=1e-9)


def test_loop_never_crosses(two_pole):
    frequency, loop, _, _ = two_pole(highest=1e4)
    with pytest.raises(MeasureError, match="stays above 1"):
        loop_figures(frequency, loop)


def test_loop_starts_below_one(two_pole):
    frequency, loop, _, _ = two_pole(lowest=1e8)
    with pytest.raises(MeasureError, match="starts at"):
        loop_figures(frequency, loop)


def test_loop_frequencies_not_increasing(two_pole):
    frequency, loop, _, _ = two_pole()
    with pytest.raises(MeasureError, match="increasing"):
        loop_figures(frequency[::-1], loop[::-1])


def test_loop_wrong_feedback_sign(two_pole):
    frequency, loop, _, _ = two_pole()
    with pytest.raises(MeasureError, match="feedback sign"):
        loop_figures(frequency, -loop)


# cmrr

def ratios(decibels):
    # A phase past 90 degrees makes the real part negative.
    return 10 ** (np.array(decibels) / 20) * np.exp(2.5j)


@pytest.mark.parametrize("decibels", [[88, 95, 101], [101, 95, 88], [95, 88, 101]], ids=["lowest_first", "lowest_last", "lowest_middle"])
def test_cmrr_minimum(decibels):
    figures = cmrr_figures(ratios(decibels), bar_db=80, stretch_db=90)
    assert figures == pytest.approx({"cmrr_min_db": 88, "meets_bar": 1.0, "meets_stretch": 0.0})


def test_cmrr_bars():
    assert cmrr_figures(ratios([92, 96]), 80, 90)["meets_stretch"] == 1.0
    assert cmrr_figures(ratios([92, 79.9]), 80, 90)["meets_bar"] == 0.0


def test_cmrr_empty():
    with pytest.raises(MeasureError, match="no common-mode"):
        cmrr_figures([], 80, 90)


# drift

def offsets(temperature):
    # -0.25 uV/C between the ends, with a 5 uV bump at 27 C that the end points do not see.
    temperature = np.array(temperature, dtype=float)
    return 1e-3 - 0.25e-6 * (temperature - 27) + 5e-6 * (temperature == 27)


@pytest.mark.parametrize("temperature", [[125, 27, -40], [-40, 27, 125], [27, 125, -40]], ids=["hot_first", "cold_first", "mixed"])
def test_drift_ends(temperature):
    figures = drift_figures(temperature, offsets(temperature), bar_uv_per_c=0.3)
    assert figures == pytest.approx({"drift_uv_per_c": 0.25, "meets_stretch": 1.0})
    assert drift_figures(temperature, offsets(temperature), 0.2)["meets_stretch"] == 0.0


@pytest.mark.parametrize("temperature", [[27], [27, 27], [-40, 27, 27]], ids=["one", "equal", "repeated"])
def test_drift_bad_sweep(temperature):
    with pytest.raises(MeasureError):
        drift_figures(temperature, offsets(temperature), 0.3)
