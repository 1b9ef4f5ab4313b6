"""Channel, loop, CMRR and drift figures."""

import re

import numpy as np
from scipy.integrate import trapezoid

from errnull.tables import MeasureError


def channel_figures(time, out, vsense, vref, gain=10, span=2.0, settle=2e-6, tolerance=10e-6):
    time, out, vsense, vref = (np.asarray(values, dtype=float) for values in (time, out, vsense, vref))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("channel: time is not increasing")

    # settled plateaus
    levels, outputs, references = [], [], []
    for first, last in plateaus(time, vsense, tolerance, settle / 10):
        stop = time[last]
        start = stop - settle
        if start < time[first]:
            raise MeasureError(
                f"channel: plateau at vsense = {vsense[first]:.6g} V lasts {stop - time[first]:.3g} s,"
                f" shorter than the settle time {settle:.3g} s")
        levels.append(settled(time, vsense, start, stop))
        outputs.append(settled(time, out, start, stop))
        references.append(settled(time, vref, start, stop))
    levels, outputs, references = np.array(levels), np.array(outputs), np.array(references)
    distinct = len(levels) - np.count_nonzero(np.diff(np.sort(levels)) <= tolerance)
    if distinct < 3:
        raise MeasureError(f"channel: {distinct} distinct vsense plateaus, at least 3 needed")

    # figures
    gain_fit = np.polyfit(levels, outputs, 1)[0]
    error = np.abs(outputs - (references + gain * levels)) / span * 100
    return {
        "error_pct_fs": float(error.max()),
        "gain": float(gain_fit),
        "gain_error_pct": float((gain_fit - gain) / gain * 100),
    }


def plateaus(time, vsense, tolerance, shortest):
    # Runs shorter than `shortest` are pieces of an edge, not plateaus.
    found = []
    first = 0
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(vsense[index] - vsense[first]) > tolerance:
            if time[index - 1] - time[first] >= shortest:
                found.append((first, index - 1))
            first = index
    return found


def settled(time, values, start, stop):
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    return trapezoid(np.interp(window, time, values), window) / (stop - start)


def loop_figures(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop: frequencies are not positive and increasing")
    if not np.all(np.isfinite(loop) & (loop != 0)):
        raise MeasureError("loop: zero or non-finite loop gain")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 0:
        raise MeasureError(f"loop: |loop| starts at {magnitude[0]:.3g} dB, not above 1")
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop: phase starts at {phase[0]:.1f} deg, not near 0 (feedback sign)")

    # first fall through 1
    below = np.flatnonzero(magnitude <= 0)
    if len(below) == 0:
        raise MeasureError(f"loop: |loop| stays above 1 up to {frequency[-1]:.3g} Hz")
    upper = below[0]
    lower = upper - 1
    fraction = magnitude[lower] / (magnitude[lower] - magnitude[upper])
    log_frequency = np.log10(frequency[lower]) + fraction * np.log10(frequency[upper] / frequency[lower])
    phase_ugb = phase[lower] + fraction * (phase[upper] - phase[lower])
    return {
        "gain_db": float(magnitude[0]),
        "ugb_hz": float(10**log_frequency),
        "pm_deg": float(180 + phase_ugb),
    }


def cmrr_figures(ratio, bar_db, stretch_db):
    ratio = np.asarray(ratio, dtype=complex)
    if ratio.size == 0:
        raise MeasureError("cmrr: no common-mode points")
    if not np.all(np.isfinite(ratio) & (ratio != 0)):
        raise MeasureError("cmrr: zero or non-finite gain ratio")
    cmrr_min_db = float(np.min(20 * np.log10(np.abs(ratio))))
    return {
        "cmrr_min_db": cmrr_min_db,
        "meets_bar": float(cmrr_min_db >= bar_db),
        "meets_stretch": float(cmrr_min_db >= stretch_db),
    }


def drift_figures(temperature, vos, bar_uv_per_c, fewest=5):
    temperature = np.asarray(temperature, dtype=float)
    vos = np.asarray(vos, dtype=float)
    if len(temperature) < fewest:
        raise MeasureError(f"drift: {len(temperature)} temperature points, at least {fewest} needed")
    if len(np.unique(temperature)) < len(temperature):
        raise MeasureError("drift: a temperature appears twice")
    if not np.all(np.isfinite(vos)):
        raise MeasureError("drift: an offset is not finite")

    # box method: the whole offset span over the whole temperature span
    span = temperature.max() - temperature.min()
    drift = (vos.max() - vos.min()) / span * 1e6
    return {
        "drift_uv_per_c": float(drift),
        "meets_stretch": float(drift <= bar_uv_per_c),
    }


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from a voltage and a current injection at one node."""
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    if voltage_ratio.shape != current_ratio.shape:
        raise MeasureError("middlebrook: the two injections have different lengths")
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def gain_margin_db(frequency, loop):
    """Margin below 1 of |loop| at the first frequency where its phase falls through -180 deg."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase = phase - 360 * np.round(phase[0] / 360)
    crossed = np.flatnonzero((phase[:-1] > -180) & (phase[1:] <= -180))
    if len(crossed) == 0:
        raise MeasureError(f"loop: the phase stays above -180 deg up to {frequency[-1]:.3g} Hz")
    lower = crossed[0]
    fraction = (phase[lower] + 180) / (phase[lower] - phase[lower + 1])
    return float(-(magnitude[lower] + fraction * (magnitude[lower + 1] - magnitude[lower])))


UNIT = re.compile(r"(xm\d+c?)[a-h]$")


def noise_contributions(entries, count=5):
    """Largest input-referred noise densities, device by device, from ngspice's noise summary.

    Units of one array (xm1a to xm1h) are summed in power and named by their array.
    """
    values = dict(entries)
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise MeasureError(f"noise: no {name} in the summary")
    if not values["inoise_spectrum"] > 0:
        raise MeasureError("noise: input noise is not positive")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]

    # device totals, not their parts
    names = {name[len("onoise_"):] for name in values if name.startswith("onoise_")} - {"spectrum"}
    totals = [name for name in names
              if not any(name[:index] in names for index, char in enumerate(name) if char == "_")]
    if not totals:
        raise MeasureError("noise: no device contributions in the summary")

    power = {}
    for name in totals:
        path = name.split(".")
        device = ".".join(path[1:-1]) if len(path) > 2 else path[-1]
        parts = device.split(".")
        parts[-1] = UNIT.sub(r"\1", parts[-1])
        key = ".".join(parts)
        power[key] = power.get(key, 0.0) + (values["onoise_" + name] / gain) ** 2

    # name breaks ties, so equal units rank the same in every run
    ranked = sorted(power.items(), key=lambda item: (-item[1], item[0]))[:count]
    return [(device, float(np.sqrt(value) * 1e9)) for device, value in ranked]


def reading_noise(frequency, density, window, spacing, grid_points=200000, envelope_from=5.0):
    """Rms noise of one reading averaged over `window`, and of the difference of two such readings
    whose starts lie `spacing` apart, from a one-sided output density in V/rtHz.

    An average over T passes noise with |sinc(pi f T)|^2; the difference of two averages adds
    4 sin^2(pi f spacing). Past f T = envelope_from both factors are replaced by their means, because
    a logarithmic grid can't follow their ripple.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasureError("reading noise: frequency and density must be two equal vectors of 2 or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("reading noise: a frequency or density is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("reading noise: frequency is not positive and increasing")
    if np.any(density < 0):
        raise MeasureError("reading noise: a density is negative")
    if not (window > 0 and spacing >= window):
        raise MeasureError(f"reading noise: window {window:g} s and spacing {spacing:g} s do not fit")

    # log-log interpolation of the power density onto a fine grid
    grid = np.geomspace(frequency[0], frequency[-1], grid_points)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))

    # averaging and differencing weights
    x = grid * window
    near = x < envelope_from
    average = np.where(near, np.sinc(x) ** 2, 1 / (2 * (np.pi * x) ** 2))
    difference = np.where(near, 4 * np.sin(np.pi * grid * spacing) ** 2, 2.0)
    return (float(np.sqrt(trapezoid(power * average, grid))),
            float(np.sqrt(trapezoid(power * average * difference, grid))))
