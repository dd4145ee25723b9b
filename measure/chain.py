"""Figures of the chain bench, from the files its deck writes into SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from .vcd import counter_results, read_vcd
from .waveform import (WaveformError, amplitude_pp, cycle_swings, falling_crossings, hd2_percent,
                       read_wrdata, running_mean, startup_cycles, steady_cycles, thd_percent,
                       window_mean)

CLOCK_HZ = 16e6
LOG2_PERIODS = 3
STEADY_PERIODS = 20
SWING_FLOOR = 1e-3
TIE_THRESHOLD = 0.5
NAMES = ["startup_cycles", "amplitude_mvpp", "thd_pct", "hd2_pct", "frequency_khz", "idd_ua",
         "count_error_lsb", "ref_lim_lag_mv"]


def count_error(results, period, since):
    """Largest distance of a counter result from 2^k periods in clock counts."""
    expected = (1 << LOG2_PERIODS) * period * CLOCK_HZ
    steady = [count for when, count, overflow in results if when >= since and not overflow]
    if not steady:
        raise WaveformError("no counter result in steady oscillation")
    return max(abs(count - expected) for count in steady)


def settled(time, value, periods=STEADY_PERIODS, tolerance=0.02):
    """True when the swing of the last half of the window matches the first half."""
    edges, _ = steady_cycles(time, value, periods)
    swings = cycle_swings(time, value, edges)
    half = periods // 2
    early, late = swings[:half].mean(), swings[half:].mean()
    return abs(late - early) <= tolerance * late


def release_time(time, tie):
    """Time at which the start-up ties let go, from their common gate."""
    if not np.any(tie >= TIE_THRESHOLD):
        raise WaveformError("the start-up ties were never on")
    if tie[-1] >= TIE_THRESHOLD:
        raise WaveformError("the start-up ties are still on at the end of the run")
    return falling_crossings(time, tie, TIE_THRESHOLD)[-1]


def follower_lag(time, node, follower, start, period):
    """Largest distance, either sign, between the one-period means of node and follower after start."""
    return np.abs(running_mean(time, node - follower, start, time[-1], period)).max()


def figures(folder):
    """Figures that the run allows, and the reason for each one it does not."""
    time, (sensor, _, _, supply, ref_lim, tie) = read_wrdata(folder / "chain_analog.txt", 6)
    results = counter_results(read_vcd(folder / "chain_counter.vcd"))
    try:
        print(f"chain: the start-up ties let go at {1e6 * release_time(time, tie):.1f} us",
              file=sys.stderr)
    except WaveformError:
        pass  # the lag figure gives the reason
    return oscillator_figures(time, sensor, supply, ref_lim, tie, results)


def oscillator_figures(time, sensor, supply, ref_lim, tie, results):
    try:
        edges, _ = steady_cycles(time, sensor, STEADY_PERIODS)
        swing = cycle_swings(time, sensor, edges).mean()
    except WaveformError as error:
        return {}, {name: str(error) for name in NAMES}

    # a residue that no longer changes passes the settling test, so the swing is checked first
    if swing < SWING_FLOOR:
        reason = (f"the sensor node swings {1e3 * swing:.3g} mVpp, under the floor of "
                  f"{1e3 * SWING_FLOOR:g} mVpp, so the oscillator has not started")
        return ({"amplitude_mvpp": 1e3 * swing},
                {name: reason for name in NAMES if name != "amplitude_mvpp"})

    try:
        if not settled(time, sensor):
            raise WaveformError("the sensor-node swing is still changing at the end of the run")
        period = (edges[-1] - edges[0]) / STEADY_PERIODS
    except WaveformError as error:
        return {}, {name: str(error) for name in NAMES}

    values, missing = {}, {}
    measures = {
        "startup_cycles": lambda: startup_cycles(time, sensor, STEADY_PERIODS),
        "amplitude_mvpp": lambda: 1e3 * amplitude_pp(time, sensor, STEADY_PERIODS),
        "thd_pct": lambda: thd_percent(time, sensor, STEADY_PERIODS),
        "hd2_pct": lambda: hd2_percent(time, sensor, STEADY_PERIODS),
        "frequency_khz": lambda: 1e-3 / period,
        "idd_ua": lambda: 1e6 * abs(window_mean(time, supply, edges[0], edges[-1])),
        "count_error_lsb": lambda: count_error(results, period, edges[0]),
        "ref_lim_lag_mv": lambda: 1e3 * follower_lag(time, sensor, ref_lim,
                                                     release_time(time, tie), period),
    }
    for name in NAMES:
        try:
            values[name] = measures[name]()
        except WaveformError as error:
            missing[name] = str(error)
    return values, missing


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, missing = figures(folder)
    except WaveformError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, reason in missing.items():
        print(f"chain: no {name}: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
