"""Test tables and waveforms."""

import numpy as np
import pytest


@pytest.fixture
def write_table():
    # Same layout as ngspice wrdata with wr_singlescale and wr_vecnames.
    def write(path, names, *blocks):
        with open(path, "w") as file:
            for rows in blocks:
                file.write("".join(f" {name:<15}" for name in names) + "\n")
                for row in rows:
                    file.write("".join(f"{value: .8e} " for value in row) + "\n")
        return path
    return write


@pytest.fixture
def channel_wave():
    def wave(levels, offsets, gain, hold=20e-6, startup=10e-6, edge=1e-6, extra_times=()):
        # corners
        corners, values, shifts = [0.0, startup + hold], [levels[0]] * 2, [offsets[0]] * 2
        for level, offset in zip(levels[1:], offsets[1:]):
            corners += [corners[-1] + edge, corners[-1] + edge + hold]
            values += [level, level]
            shifts += [offset, offset]

        # uneven steps, fine after each corner
        steps = np.linspace(0, 1, 201) ** 2
        time = np.concatenate([start + (stop - start) * steps for start, stop in zip(corners, corners[1:])])
        time = np.unique(np.concatenate([time, extra_times]))

        # output with ringing after each edge
        vref = np.full_like(time, 1.2)
        vsense = np.interp(time, corners, values)
        delay = time[:, None] - np.array(corners[2::2])
        ringing = 0.05 * np.sum(np.exp(-np.maximum(delay, 0) / 0.3e-6) * (delay >= 0), axis=1)
        out = vref + gain * vsense + np.interp(time, corners, shifts) + ringing
        return time, out, vsense, vref
    return wave


@pytest.fixture
def two_pole():
    def loop(dc_gain=1e4, first=100.0, second=1.5e6, lowest=1.0, highest=1e9):
        frequency = np.logspace(np.log10(lowest), np.log10(highest), 401)
        s = 1j * frequency
        table = dc_gain / ((1 + s / first) * (1 + s / second))

        # |loop| = 1 solved as a quadratic in f squared
        a = 1 / (first * second) ** 2
        b = 1 / first**2 + 1 / second**2
        c = 1 - dc_gain**2
        ugb = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
        pm = 180 - np.degrees(np.arctan(ugb / first) + np.arctan(ugb / second))
        return frequency, table, ugb, pm
    return loop
