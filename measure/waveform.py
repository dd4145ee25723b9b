"""Waveform figures of the oscillator: frequency, swing, distortion, start-up."""

import numpy as np
from scipy.interpolate import CubicSpline


class WaveformError(ValueError):
    pass


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file with `count` vectors, as (time, [values])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 3:
        raise WaveformError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, "
                            f"expected {2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    for column in range(2, 2 * count, 2):
        if not np.array_equal(data[:, column], time):
            raise WaveformError(f"{path}: vectors on different time scales")
    return time, [data[:, 2 * index + 1] for index in range(count)]


def rising_crossings(time, value, level):
    """Times at which value rises through level, interpolated between points."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def steady_cycles(time, value, periods):
    """Start and end of the last `periods` whole cycles, crossing the window's mid level."""
    tail = value[time >= time[-1] - 0.2 * (time[-1] - time[0])]
    level = 0.5 * (tail.max() + tail.min())
    edges = rising_crossings(time, value, level)
    if len(edges) < periods + 1:
        raise WaveformError(f"{len(edges)} rising crossings, {periods + 1} needed: no steady oscillation")
    return edges[-periods - 1:], level


def frequency(time, value, periods=20):
    edges, _ = steady_cycles(time, value, periods)
    return periods / (edges[-1] - edges[0])


def window_mean(time, value, start, end):
    """Mean over [start, end] by the trapezoidal rule on the simulator's own points."""
    grid = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (end - start)


def running_mean(time, value, start, end, width):
    """Means over windows of `width`, one starting every width/8 from start up to end - width."""
    if end - start < width:
        raise WaveformError(f"a span of {end - start:.3g} s holds no window of {width:.3g} s")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    starts = np.arange(start, end - width, width / 8)
    return (np.interp(starts + width, time, integral) - np.interp(starts, time, integral)) / width


def falling_crossings(time, value, level):
    """Times at which value falls through level, interpolated between points."""
    return rising_crossings(time, -value, -level)


def cycle_swings(time, value, edges):
    """Peak-to-peak value of each cycle between successive edges."""
    swings = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= end)
        if not np.any(inside):
            raise WaveformError("a cycle with no simulated points")
        swings.append(value[inside].max() - value[inside].min())
    return np.array(swings)


def amplitude_pp(time, value, periods=20):
    edges, _ = steady_cycles(time, value, periods)
    return cycle_swings(time, value, edges).mean()


def harmonic_spectrum(time, value, edges, points_per_period=256):
    """Complex Fourier amplitudes over the whole periods between edges[0] and edges[-1].

    Entry k * periods is harmonic k, scaled so that its magnitude is the peak of that harmonic.
    """
    periods = len(edges) - 1
    samples = periods * points_per_period
    grid = np.linspace(edges[0], edges[-1], samples, endpoint=False)
    # a cubic spline, because linear interpolation on the simulator's own
    # points attenuates the tenth harmonic by a few percent
    first = max(np.searchsorted(time, edges[0]) - 1, 0)
    last = min(np.searchsorted(time, edges[-1]) + 1, len(time))
    spline = CubicSpline(time[first:last], value[first:last])
    return 2.0 * np.fft.rfft(spline(grid)) / samples


def thd_percent(time, value, periods=20, harmonics=range(2, 11), points_per_period=256):
    """Distortion over whole periods: rms of the harmonics over the fundamental."""
    edges, _ = steady_cycles(time, value, periods)
    spectrum = np.abs(harmonic_spectrum(time, value, edges, points_per_period))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise WaveformError("no fundamental")
    power = sum(spectrum[harmonic * periods] ** 2 for harmonic in harmonics)
    return 100.0 * np.sqrt(power) / fundamental


def hd2_percent(time, value, periods=20):
    """Second harmonic over the fundamental, over the same periods as thd_percent."""
    return thd_percent(time, value, periods, harmonics=[2])


def startup_cycles(time, value, periods=20, fraction=0.9, start=0.0):
    """Cycles from `start` until every later cycle swings at least `fraction` of the final swing."""
    final_edges, level = steady_cycles(time, value, periods)
    final_period = (final_edges[-1] - final_edges[0]) / periods
    final_swing = cycle_swings(time, value, final_edges).mean()

    edges = rising_crossings(time, value, level)
    swings = cycle_swings(time, value, edges)
    durations = np.diff(edges)
    good = (swings >= fraction * final_swing) & (durations < 1.5 * final_period)
    bad = np.nonzero(~good)[0]
    first_good = bad[-1] + 1 if len(bad) else 0
    if first_good >= len(good):
        raise WaveformError("the last cycle does not hold the final swing")
    settled_at = edges[first_good + 1]
    return (settled_at - start) / final_period
