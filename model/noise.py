"""Capacitance noise of one conversion: oscillator jitter from .noise densities, and counter quantization.

The jitter is an estimate. The white part takes the small-signal noise of the sensor node near f0
through a sinusoidal impulse sensitivity, and the flicker part takes the small-signal noise of the
integrator tail currents as frequency modulation through the residue of their gm.
"""

import numpy as np

CLOCK_HZ = 16e6
# mean square of a sinusoidal impulse sensitivity
ISF_MEAN_SQUARE = 0.5


def white_jitter(current_density, charge, f0, duration):
    """Rms time error over `duration` from white current noise (A^2/Hz, one-sided) on a node swinging `charge`."""
    omega = 2 * np.pi * f0
    return np.sqrt(current_density * ISF_MEAN_SQUARE * duration / 2) / (charge * omega)


def fit_frequency_noise(frequency, density):
    """h_-1 and h_0 of S_y(f) = h_-1/f + h_0, fitted in relative terms."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(density <= 0) or np.any(frequency <= 0):
        raise ValueError("a frequency-noise fit needs two or more positive points")
    basis = np.column_stack((1 / frequency, np.ones_like(frequency))) / density[:, None]
    (flicker, white), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    return max(flicker, 0.0), max(white, 0.0)


def allan_deviation(flicker, white, duration):
    """Fractional frequency deviation between successive conversions of `duration`."""
    return np.sqrt(2 * np.log(2) * flicker + white / (2 * duration))


def quantization(clock_hz=CLOCK_HZ, fraction=None):
    """Rms time error of a count that starts at a random clock phase.

    A conversion time of a whole number of clock periods plus `fraction` of one is counted short by
    `fraction` or long by 1 - `fraction`, so its error has a variance of fraction (1 - fraction)
    periods squared. Over every fraction that averages to 1/6 of a period squared.
    """
    if fraction is None:
        return 1 / (clock_hz * np.sqrt(6))
    if not 0 <= fraction < 1:
        raise ValueError(f"a fraction of a clock period of {fraction}")
    return np.sqrt(fraction * (1 - fraction)) / clock_hz


def capacitance_noise(duration, sensitivity, white_time, frequency_deviation, clock_hz=CLOCK_HZ):
    """Rms capacitance error of one conversion, with `sensitivity` the slope dT/dCx of the conversion time."""
    time_error = np.sqrt(white_time ** 2 + (frequency_deviation * duration) ** 2
                         + quantization(clock_hz) ** 2)
    return time_error / abs(sensitivity)
