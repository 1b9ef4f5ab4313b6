"""Model fit and step figures."""

import itertools

import numpy as np
from scipy.optimize import least_squares

from errnull.measure import loop_figures, settled
from errnull.tables import MeasureError

# loop fit: dominant pole, two pole-zero doublets, a pole pair and a zero
FIT_NAMES = ("a0", "fp1", "fpa", "fza", "fpb", "fzb", "fp2", "q2", "tz")
FIT_FLOOR_DB = -15.0
FIT_WEIGHT = 3.0
FIT_LIMIT_DB = 1.0
FIT_LIMIT_DEG = 5.0


def crossing(time, values, level, start, stop, rising):
    """First time in [start, stop] at which values cross level in the given direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if len(inside) < 2:
        raise MeasureError(f"crossing: fewer than 2 samples between {start:.4g} s and {stop:.4g} s")
    t, v = time[inside], values[inside]
    distance = v - level if rising else level - v
    found = np.flatnonzero((distance[:-1] < 0) & (distance[1:] >= 0))
    if len(found) == 0:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"crossing: no {sense} through {level:.4g} V between {start:.4g} s and {stop:.4g} s")
    i = found[0]
    return float(t[i] + (t[i + 1] - t[i]) * -distance[i] / (distance[i + 1] - distance[i]))


def slew_rate(time, out, low, high, start, stop, rising):
    """Slew in V/s between two levels of one edge, positive in both directions."""
    if not high > low:
        raise MeasureError(f"slew: window {low:.4g} V to {high:.4g} V is empty")
    first, last = (low, high) if rising else (high, low)
    begin = crossing(time, out, first, start, stop, rising)
    end = crossing(time, out, last, begin, stop, rising)
    if not end > begin:
        raise MeasureError(f"slew: the edge takes no time between {low:.4g} V and {high:.4g} V")
    return (high - low) / (end - begin)


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], which the simulator's uneven steps don't bias."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"mean: fewer than 2 samples between {start:.4g} s and {stop:.4g} s")
    return float(settled(time, values, start, stop))


def settling_time(time, out, edge, stop, hold=1e-6, tolerance=0.01, smallest=1e-3):
    """Time from the input edge's start to the last sample outside tolerance of the final step.

    The initial value is the mean over `hold` before the edge, the final value the mean over `hold`
    before `stop`. Returns (settling time, initial, final).
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if len(time) != len(out) or len(time) < 3:
        raise MeasureError("settling: time and output differ in length or are too short")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("settling: time is not increasing")
    # allow for the rounding of the simulator's last time point
    if not (time[0] <= edge - hold and stop <= time[-1] * (1 + 1e-9) and stop - hold > edge):
        raise MeasureError(f"settling: the run from {time[0]:.4g} s to {time[-1]:.4g} s does not hold the step"
                           f" at {edge:.4g} s to {stop:.4g} s")
    initial = window_mean(time, out, edge - hold, edge)
    final = window_mean(time, out, stop - hold, stop)
    step = final - initial
    if abs(step) < smallest:
        raise MeasureError(f"settling: the step of {step * 1e3:.4g} mV is smaller than {smallest * 1e3:.4g} mV")

    inside = np.flatnonzero((time >= edge) & (time <= stop))
    outside = np.flatnonzero(np.abs(out[inside] - final) > tolerance * abs(step))
    if len(outside) == 0:
        return 0.0, initial, final
    last = inside[outside[-1]]
    if last + 1 > inside[-1] or time[last + 1] > stop - hold:
        raise MeasureError(f"settling: still outside {tolerance:.0%} at {time[last]:.4g} s, within the final hold")

    # interpolate into the band between the last sample outside and the next one
    band = final + np.sign(out[last] - final) * tolerance * abs(step)
    fraction = (out[last] - band) / (out[last] - out[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - edge), initial, final


def settling_error_pct(model, transistor):
    if not transistor > 0:
        raise MeasureError(f"settling: transistor settling time {transistor:.4g} s is not positive")
    return 100 * abs(model - transistor) / transistor


def loop_response(parameters, frequency):
    """Open-loop gain of the model's amplifier: a0, fp1, fpa, fza, fpb, fzb, fp2, q2, tz."""
    p = parameters
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w2 = 2 * np.pi * p["fp2"]
    dominant = p["a0"] / (1 + s / (2 * np.pi * p["fp1"]))
    doublets = ((1 + s / (2 * np.pi * p["fza"])) / (1 + s / (2 * np.pi * p["fpa"]))
                * (1 + s / (2 * np.pi * p["fzb"])) / (1 + s / (2 * np.pi * p["fpb"])))
    pair = (1 + s * p["tz"]) / (1 + s / (w2 * p["q2"]) + (s / w2) ** 2)
    return dominant * doublets * pair


def unpack(x):
    values = dict(zip(FIT_NAMES[:-1], np.exp(x[:-1])))
    values["tz"] = x[-1] * 1e-9
    return values


def fit_loop(frequency, loop):
    """Fit loop_response to a measured loop gain down to FIT_FLOOR_DB; returns parameters and fit errors."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    measured = loop_figures(frequency, loop)
    magnitude = 20 * np.log10(np.abs(loop))
    below = np.flatnonzero(magnitude < FIT_FLOOR_DB)
    if len(below) == 0:
        raise MeasureError(f"fit: |loop| stays above {FIT_FLOOR_DB:g} dB up to {frequency[-1]:.4g} Hz")
    band = slice(0, below[0] + 1)
    f, target = frequency[band], loop[band]
    if len(f) < 2 * len(FIT_NAMES):
        raise MeasureError(f"fit: {len(f)} points down to {FIT_FLOOR_DB:g} dB, too few for {len(FIT_NAMES)} parameters")

    # weight the decades that set the settling
    weight = np.where(f > measured["ugb_hz"] / 300, FIT_WEIGHT, 1.0)

    def residual(x):
        error = np.log(loop_response(unpack(x), f) / target) * weight
        return np.concatenate([error.real, error.imag])

    # starts: single-pole estimate of a0 and fp1, grid over the higher singularities
    a0 = float(np.abs(target[0]))
    gbw = measured["ugb_hz"]
    fp1 = gbw / a0
    lower = np.append(np.log([1.0, 1e-2, 1e3, 1e3, 1e3, 1e3, 1e3, 0.1]), -1e3)
    upper = np.append(np.log([1e9, 1e7, 1e10, 1e10, 1e10, 1e10, 1e10, 10.0]), 1e3)
    best = None
    for doublet_a, doublet_b, pair, zero in itertools.product((0.03, 0.1, 0.3), (3.0, 10.0), (1.0, 2.0), (0.0, -5.0)):
        start = np.log([a0, fp1, doublet_a * gbw, 1.3 * doublet_a * gbw, doublet_b * gbw, 0.1 * doublet_b * gbw,
                        pair * gbw, 0.7])
        start = np.clip(np.append(start, zero), lower + 1e-9, upper - 1e-9)
        solution = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
        if best is None or solution.cost < best.cost:
            best = solution
    parameters = unpack(best.x)

    # fit quality over the fitted band
    fitted = loop_response(parameters, f)
    error_db = float(np.max(np.abs(20 * np.log10(np.abs(fitted / target)))))
    error_deg = float(np.max(np.abs(np.degrees(np.angle(fitted / target)))))
    if not (error_db <= FIT_LIMIT_DB and error_deg <= FIT_LIMIT_DEG):
        raise MeasureError(f"fit: the loop fit misses by {error_db:.3g} dB and {error_deg:.3g} deg"
                           f" (at most {FIT_LIMIT_DB:g} dB and {FIT_LIMIT_DEG:g} deg)")
    model = loop_figures(frequency, loop_response(parameters, frequency))
    return parameters, {
        "loop_a0_db": measured["gain_db"],
        "loop_ugb_mhz": measured["ugb_hz"] / 1e6,
        "loop_pm_deg": measured["pm_deg"],
        "model_a0_db": float(20 * np.log10(parameters["a0"])),
        "model_ugb_mhz": model["ugb_hz"] / 1e6,
        "model_pm_deg": model["pm_deg"],
        "fit_error_db": error_db,
        "fit_error_deg": error_deg,
        "fit_top_mhz": float(f[-1] / 1e6),
    }


def highest_level(level, current, threshold):
    """Highest level at which current still reaches threshold, interpolated on the way up."""
    return last_level(level, current, threshold, True)


def lowest_level(level, current, threshold):
    """Lowest level at which current still reaches threshold, interpolated on the way down."""
    return last_level(level, current, threshold, False)


def last_level(level, current, threshold, top):
    """Last level toward the top, or else the bottom, of a sweep at which current still reaches threshold."""
    level = np.asarray(level, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(level) < 2 or np.any(np.diff(level) <= 0):
        raise MeasureError("boost: the sweep is not increasing")
    above = np.flatnonzero(current >= threshold)
    if len(above) == 0:
        raise MeasureError(f"boost: the current never reaches {threshold:.3g} A")
    last = above[-1] if top else above[0]
    beyond = last + 1 if top else last - 1
    if not 0 <= beyond < len(level):
        end = "top" if top else "bottom"
        raise MeasureError(f"boost: the current is still {current[last]:.3g} A at the {end} of the sweep")
    fraction = (current[last] - threshold) / (current[last] - current[beyond])
    return float(level[last] + fraction * (level[beyond] - level[last]))


def network_ratio(source, tap, far):
    """R2/R1 of one side of the network from its DC node voltages: source -R1- tap -R2- far."""
    if abs(tap - source) < 1e-9:
        raise MeasureError("network: no voltage across R1")
    ratio = (far - tap) / (tap - source)
    if not 1 < ratio < 100:
        raise MeasureError(f"network: ratio {ratio:.4g} is not a gain network's")
    return float(ratio)
