"""Figure extraction tests."""

import numpy as np
import pytest

from errnull.measure import (channel_figures, cmrr_figures, drift_figures, gain_margin_db, loop_figures, middlebrook,
                             reading_noise)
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


def three_equal_poles(gain, pole=1e6):
    frequency = np.logspace(2, 9, 2801)
    return frequency, gain / (1 + 1j * frequency / pole) ** 3


@pytest.mark.parametrize("gain, margin", [(4.0, 6.0206), (2.0, 12.0412)], ids=["gain_4", "gain_2"])
def test_gain_margin_three_equal_poles(gain, margin):
    # the phase reaches -180 deg at sqrt(3) times the pole, where |loop| = gain / 8
    frequency, loop = three_equal_poles(gain)
    assert gain_margin_db(frequency, loop) == pytest.approx(margin, abs=0.01)


def test_gain_margin_never_reaches_180(two_pole):
    frequency, loop, _, _ = two_pole()
    with pytest.raises(MeasureError, match="stays above -180"):
        gain_margin_db(frequency, loop)


@pytest.mark.parametrize("source, load", [(200.0, 110e3), (110e3, 200.0)], ids=["stiff_source", "stiff_load"])
def test_middlebrook_recovers_the_loop(two_pole, source, load):
    frequency, loop, _, _ = two_pole()
    load = load / (1 + 1j * frequency / 1e6)
    voltage = loop * (1 + source / load) + source / load
    current = loop * (1 + load / source) + load / source
    assert np.allclose(middlebrook(voltage, current), loop, rtol=1e-9)
    assert not np.allclose(voltage, loop, rtol=1e-3)


def test_middlebrook_lengths_differ():
    with pytest.raises(MeasureError, match="different lengths"):
        middlebrook(np.ones(3), np.ones(4))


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

SWEEP = [-40, -7, 26, 59, 92, 125]


def bowed(temperature):
    # 8 uV of bow between equal ends: the end points read no drift at all.
    temperature = np.array(temperature, dtype=float)
    return 1e-3 + 8e-6 * (1 - ((temperature - 42.5) / 82.5) ** 2)


@pytest.mark.parametrize("order", [SWEEP, SWEEP[::-1], [26, 125, -40, 92, -7, 59]], ids=["cold_first", "hot_first", "mixed"])
def test_drift_box_sees_a_bow(order):
    vos = bowed(order)
    assert vos[np.argmax(order)] == pytest.approx(vos[np.argmin(order)], abs=1e-12)

    # the sweep's highest points, 26 C and 59 C, sit 7.68 uV above the ends
    figures = drift_figures(order, vos, bar_uv_per_c=0.1)
    assert figures == pytest.approx({"drift_uv_per_c": 7.68 / 165, "meets_stretch": 1.0})


@pytest.mark.parametrize("slope", [0.25e-6, -0.25e-6], ids=["rising", "falling"])
def test_drift_straight_line(slope):
    vos = 1e-3 + slope * (np.array(SWEEP) - 27)
    assert drift_figures(SWEEP, vos, 0.3) == pytest.approx({"drift_uv_per_c": 0.25, "meets_stretch": 1.0})
    assert drift_figures(SWEEP, vos, 0.2)["meets_stretch"] == 0.0


@pytest.mark.parametrize("temperature", [[-40, 27, 125], [-40, 0, 27, 27, 125], [-40, 0, 27, 27, 80, 125]], ids=["three", "repeated_short", "repeated"])
def test_drift_bad_sweep(temperature):
    with pytest.raises(MeasureError):
        drift_figures(temperature, bowed(temperature), 0.3)


def test_drift_not_finite():
    vos = bowed(SWEEP)
    vos[2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        drift_figures(SWEEP, vos, 0.3)


# offset-mode reading noise

def white(level=10e-9, low=0.01, high=1e9, points=400):
    frequency = np.geomspace(low, high, points)
    return frequency, np.full(points, level)


@pytest.mark.parametrize("window", [5e-6, 100e-6])
def test_reading_noise_of_white_noise(window):
    # One average over T of a one-sided density S has variance S^2/(2T); two apart, twice that.
    single, difference = reading_noise(*white(), window, 2 * window)
    assert single == pytest.approx(10e-9 / np.sqrt(2 * window), rel=0.01)
    assert difference == pytest.approx(10e-9 / np.sqrt(window), rel=0.01)


def test_reading_noise_falls_with_a_longer_window():
    short, _ = reading_noise(*white(), 5e-6, 10e-6)
    long, _ = reading_noise(*white(), 20e-6, 40e-6)
    assert short / long == pytest.approx(2.0, rel=0.01)


def test_reading_difference_rejects_slow_noise():
    # A density rising as 1/f below 1 kHz adds to one reading but hardly to the difference.
    frequency, density = white()
    flicker = density * np.sqrt(np.maximum(1e3 / frequency, 1))
    single_white, difference_white = reading_noise(frequency, density, 100e-6, 200e-6)
    single_flicker, difference_flicker = reading_noise(frequency, flicker, 100e-6, 200e-6)
    assert single_flicker > 1.5 * single_white
    assert difference_flicker < 1.2 * difference_white


@pytest.mark.parametrize("frequency, density, window, spacing, message", [
    ([1.0], [1e-9], 1e-6, 2e-6, "equal vectors"),
    ([1.0, 10.0], [1e-9], 1e-6, 2e-6, "equal vectors"),
    ([10.0, 1.0], [1e-9, 1e-9], 1e-6, 2e-6, "increasing"),
    ([1.0, 10.0], [1e-9, float("nan")], 1e-6, 2e-6, "not finite"),
    ([1.0, 10.0], [1e-9, -1e-9], 1e-6, 2e-6, "negative"),
    ([1.0, 10.0], [1e-9, 1e-9], 2e-6, 1e-6, "do not fit"),
])
def test_reading_noise_refuses_bad_input(frequency, density, window, spacing, message):
    with pytest.raises(MeasureError, match=message):
        reading_noise(frequency, density, window, spacing)
