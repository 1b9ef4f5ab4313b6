"""Transfer and spectrum figures."""

import numpy as np
from scipy.interpolate import CubicSpline

from errnull.tables import MeasureError, read_table


def transfer_figures(vsense, out, vref, gain=10, span=2.0, fit_range=0.1, clip_pct_fs=1.0, tolerance=10e-6):
    """Gain error, INL and clip points of a swept transfer.

    The line is fitted to OUT - VREF over |vsense| <= fit_range. INL is in %FS of span over
    the same range. A clip point is the first swept vsense, walking out from zero, at which
    OUT leaves the line by more than clip_pct_fs, or None when it never does.
    """
    vsense, out, vref = (np.asarray(values, dtype=float) for values in (vsense, out, vref))
    if not vsense.shape == out.shape == vref.shape or vsense.ndim != 1:
        raise MeasureError("transfer: vsense, out and vref differ in length")
    if not np.all(np.isfinite(vsense) & np.isfinite(out) & np.isfinite(vref)):
        raise MeasureError("transfer: a value is not finite")
    if len(vsense) < 3 or np.any(np.diff(vsense) <= 0):
        raise MeasureError("transfer: vsense is not increasing")
    if vsense[0] > -fit_range + tolerance or vsense[-1] < fit_range - tolerance:
        raise MeasureError(f"transfer: the sweep {vsense[0]:.4g} V to {vsense[-1]:.4g} V does not cover"
                           f" +-{fit_range:g} V")

    # best-fit line over the input range
    inside = np.abs(vsense) <= fit_range + tolerance
    relative = out - vref
    slope, intercept = np.polyfit(vsense[inside], relative[inside], 1)
    deviation = (relative - (intercept + slope * vsense)) / span * 100
    worst = np.flatnonzero(inside)[np.argmax(np.abs(deviation[inside]))]

    # clip points, walking out from zero
    clips = {}
    for name, side in (("clip_high_v", vsense >= 0), ("clip_low_v", vsense <= 0)):
        indices = np.flatnonzero(side)
        indices = indices[np.argsort(np.abs(vsense[indices]))]
        beyond = indices[np.abs(deviation[indices]) > clip_pct_fs]
        clips[name] = float(vsense[beyond[0]]) if len(beyond) else None

    return {
        "gain": float(slope),
        "gain_error_pct": float((slope - gain) / gain * 100),
        "offset_v": float(intercept),
        "inl_pct_fs": float(abs(deviation[worst])),
        "inl_at_v": float(vsense[worst]),
        **clips,
    }


def coherent_record(time, values, frequency, cycles, points):
    """Evenly spaced samples over the last `cycles` periods of a transient, by cubic spline."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 4:
        raise MeasureError("record: time and values differ in length or hold under 4 points")
    if not np.all(np.isfinite(time) & np.isfinite(values)):
        raise MeasureError("record: a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("record: time is not increasing")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"record: {cycles} is not a whole number of cycles")

    # window at the end of the run
    length = cycles / frequency
    start = time[-1] - length
    if start < time[0]:
        raise MeasureError(f"record: the run lasts {time[-1] - time[0]:.4g} s, under {cycles} cycles")
    interval = length / points
    inside = (time >= start - interval) & (time <= time[-1])
    step = np.max(np.diff(time[inside]))
    if step > interval:
        raise MeasureError(f"record: a time step of {step:.3g} s exceeds the sample interval {interval:.3g} s")

    return CubicSpline(time, values)(start + interval * np.arange(points))


def spectrum_figures(samples, cycles, harmonics=10, purity=0.9):
    """THD and SFDR of a coherent record holding `cycles` periods of one tone.

    Rectangular window: in a coherent record every harmonic falls in one bin. Harmonics 2 to
    `harmonics` are folded about Nyquist. SFDR is the fundamental over the largest other bin.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if samples.ndim != 1 or count < 8 or not np.all(np.isfinite(samples)):
        raise MeasureError("spectrum: fewer than 8 samples, or a value is not finite")
    if int(cycles) != cycles or not 1 <= cycles < count / 2:
        raise MeasureError(f"spectrum: {cycles} cycles do not fit {count} samples")
    cycles = int(cycles)

    # one-sided amplitudes
    amplitude = np.abs(np.fft.rfft(samples)) / count * 2
    if count % 2 == 0:
        amplitude[-1] /= 2
    fundamental = amplitude[cycles]
    alternating = np.sum(amplitude[1:] ** 2)
    if not alternating > 0 or fundamental**2 < purity * alternating:
        raise MeasureError(f"spectrum: bin {cycles} holds {fundamental**2 / alternating if alternating else 0:.3g}"
                           f" of the power, not one coherent tone")

    # harmonics, folded
    bins = []
    for order in range(2, harmonics + 1):
        index = (order * cycles) % count
        index = min(index, count - index)
        if index not in (0, cycles):
            bins.append(index)
    harmonic = np.sqrt(np.sum(amplitude[bins] ** 2))

    # largest spur
    spurs = amplitude.copy()
    spurs[[0, cycles]] = 0
    spur = int(np.argmax(spurs))

    return {
        "amplitude": float(fundamental),
        "thd_db": float(20 * np.log10(harmonic / fundamental)) if harmonic > 0 else -np.inf,
        "sfdr_db": float(20 * np.log10(fundamental / spurs[spur])) if spurs[spur] > 0 else np.inf,
        "spur_bin": spur,
    }


def read_transfer(path):
    """Columns vsense, out and vref of a swept transfer."""
    return read_record(path, ["vsense", "out", "vref"], scale=None)


def read_record(path, names, scale="time"):
    """Real columns of a wrdata table, the scale first."""
    table = read_table(path)
    names = [scale, *names] if scale else list(names)
    for name in names:
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")
        if np.iscomplexobj(table[name]):
            raise MeasureError(f"{path}: column {name} is complex")
    return [table[name] for name in names]
