"""Figures of the chain bench, from the files its deck writes into SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from .vcd import counter_results, read_vcd
from .waveform import (WaveformError, amplitude_pp, frequency, read_wrdata, startup_cycles,
                       steady_cycles, thd_percent, window_mean)

CLOCK_HZ = 16e6
LOG2_PERIODS = 3
STEADY_PERIODS = 20


def count_error(results, period, since):
    """Largest distance of a counter result from 2^k periods in clock counts."""
    expected = (1 << LOG2_PERIODS) * period * CLOCK_HZ
    steady = [count for when, count, overflow in results if when >= since and not overflow]
    if not steady:
        raise WaveformError("no counter result in steady oscillation")
    return max(abs(count - expected) for count in steady)


def figures(folder):
    time, (sensor, n2, out, supply) = read_wrdata(folder / "chain_analog.txt", 4)
    edges, _ = steady_cycles(time, sensor, STEADY_PERIODS)
    results = counter_results(read_vcd(folder / "chain_counter.vcd"))
    period = 1.0 / frequency(time, sensor, STEADY_PERIODS)
    return {
        "startup_cycles": startup_cycles(time, sensor, STEADY_PERIODS),
        "amplitude_mvpp": 1e3 * amplitude_pp(time, sensor, STEADY_PERIODS),
        "thd_pct": thd_percent(time, sensor, STEADY_PERIODS),
        "frequency_khz": 1e-3 / period,
        "idd_ua": 1e6 * abs(window_mean(time, supply, edges[0], edges[-1])),
        "count_error_lsb": count_error(results, period, edges[0]),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder)
    except WaveformError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
