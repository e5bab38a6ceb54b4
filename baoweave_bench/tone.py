"""Amplitude and phase of one tone from an ngspice wrdata table."""

import math

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made, which must fail its bench."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no header starting with 'time'")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} does not have {len(header)} columns of data")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no signal {name!r} in the table (has {', '.join(sorted(table))})")
    return table[name]


def tone(time, signal, frequency, start, periods):
    """Complex amplitude of a cosine at frequency over a whole number of periods from start.

    The result is A exp(j theta) for signal = A cos(2 pi f t + theta). Integration is trapezoidal
    on the simulator's own time points, so uneven steps need no resampling.
    """
    if frequency <= 0 or periods < 1:
        raise MeasureError("the tone needs a positive frequency and at least one period")
    stop = start + periods / frequency
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"the data ({time[0]:.4g} to {time[-1]:.4g} s) does not cover "
                           f"the window {start:.4g} to {stop:.4g} s")

    # window with exact end points
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    if grid.size < 8 * periods:
        raise MeasureError("too few time points in the window for the tone")

    rotor = np.exp(-2j * math.pi * frequency * grid)
    return 2.0 * np.trapezoid(values * rotor, grid) / (stop - start)


def amplitude(time, signal, frequency, start, periods):
    return abs(tone(time, signal, frequency, start, periods))


def phase_deg(value):
    return math.degrees(np.angle(value))


def wrap_deg(angle):
    """Angle folded into -180 to 180 degrees."""
    return (angle + 180.0) % 360.0 - 180.0


def lo_free_tone(time, signal, frequency, start, periods, lo_period, step=1e-12):
    """tone() of the signal after a centred moving average over one LO period.

    The average has zeros at every LO harmonic, so a window that holds no whole number of LO
    periods still keeps the mixer's switching spikes out of the IF bin. The tone is divided by
    the average's own gain at frequency, sin(x)/x with x = pi f T.
    """
    half = lo_period / 2
    if time[0] > start - half or time[-1] < start + periods / frequency + half:
        raise MeasureError("the data does not cover the window and half an LO period each side")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    grid = np.arange(start, start + periods / frequency + step / 2, step)
    averaged = (np.interp(grid + half, time, integral) - np.interp(grid - half, time, integral))
    averaged /= lo_period
    x = math.pi * frequency * lo_period
    return tone(grid, averaged, frequency, start, periods) / (math.sin(x) / x)
