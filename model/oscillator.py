"""Frequency, dynamic e, swing and distortion of the two-integrator loop from its small-signal elements.

Admittances are taken into a node with every other node held, so that the sensor node sees

    Y(w) = Y_node + Y_x - gm_l (1 - H) + gm_a gm_b / Y_22

with Y_node the damping cell, the output conductances and the node capacitance, Y_x the sensor
(Rx in series with Cx), gm_l the limiter against ref_lim, H the transfer from the sensor node to
ref_lim, gm_a and gm_b the integrators and Y_22 the admittance of n2.
"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

RX = 500.0
# THD of the transistor runs over the van der Pol term e/(8Q): the chain's 0.86% at typical with
# 3 pF against 0.907% from this model's e and Q at the same corner
THD_CORRECTION = 0.948


class ModelError(ValueError):
    pass


def sensor_admittance(omega, cx, rx=RX):
    return 1.0 / (rx + 1.0 / (1j * omega * cx))


@dataclass
class Elements:
    """Complex small-signal elements against frequency in Hz, with the damping conductance at DC."""

    frequency: np.ndarray
    node: np.ndarray
    limiter: np.ndarray
    follower: np.ndarray
    int_a: np.ndarray
    int_b: np.ndarray
    n2: np.ndarray
    damping: float

    def __post_init__(self):
        self._splines = {}
        for name in ("node", "limiter", "follower", "int_a", "int_b", "n2"):
            values = np.asarray(getattr(self, name), dtype=complex)
            if values.shape != np.shape(self.frequency):
                raise ModelError(f"{name}: {values.shape[0] if values.ndim else 0} points against "
                                 f"{len(self.frequency)} frequencies")
            self._splines[name] = CubicSpline(self.frequency, values)
        if not self.damping > 0:
            raise ModelError(f"damping conductance of {self.damping} S")

    def at(self, name, frequency):
        if np.any(np.asarray(frequency) < self.frequency[0]) or np.any(np.asarray(frequency) > self.frequency[-1]):
            raise ModelError(f"{name} asked at {frequency} Hz, outside the measured span")
        return self._splines[name](frequency)

    def admittance(self, frequency, cx):
        omega = 2 * np.pi * frequency
        return (self.at("node", frequency) + sensor_admittance(omega, cx)
                - self.at("limiter", frequency) * (1 - self.at("follower", frequency))
                + self.at("int_a", frequency) * self.at("int_b", frequency) / self.at("n2", frequency))

    def node_capacitance(self, frequency, cx):
        """Capacitance of the sensor node, the damping cell's small reactive part included."""
        omega = 2 * np.pi * frequency
        return np.imag(self.at("node", frequency) + sensor_admittance(omega, cx)) / omega


def zero_crossing(function, low, high, points=400):
    """First frequency in [low, high] where function rises through zero."""
    grid = np.geomspace(low, high, points)
    values = np.array([function(f) for f in grid])
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if not len(rising):
        raise ModelError(f"no rising zero crossing from {low:.4g} to {high:.4g} Hz")
    index = rising[0]
    return brentq(function, grid[index], grid[index + 1], xtol=1e-6)


def small_signal(elements, cx, low=None, high=None):
    """Frequency where the imaginary part of the sensor-node admittance is zero, and the dynamic e there."""
    low = elements.frequency[0] if low is None else low
    high = elements.frequency[-1] if high is None else high
    f0 = zero_crossing(lambda f: np.imag(elements.admittance(f, cx)), max(low, 1e3), high)
    epsilon = -np.real(elements.admittance(f0, cx)) / elements.damping
    return f0, epsilon


def quality(elements, f0, cx):
    return 2 * np.pi * f0 * elements.node_capacitance(f0, cx) / elements.damping


def describing_gain(curve_voltage, curve_current, amplitude, points=512):
    """Fundamental of the curve's current for a cosine of `amplitude`, over the amplitude."""
    theta = np.linspace(0, 2 * np.pi, points, endpoint=False)
    drive = amplitude * np.cos(theta)
    if drive.max() > curve_voltage[-1] or drive.min() < curve_voltage[0]:
        raise ModelError(f"an amplitude of {amplitude:.4g} V runs off the limiter's curve")
    current = np.interp(drive, curve_voltage, curve_current)
    return 2 * np.mean(current * np.cos(theta)) / amplitude


def compression(curve_voltage, curve_current, amplitude, small=1e-4):
    """Fall of the limiter's describing gain at `amplitude` against its small-signal gain."""
    return 1 - (describing_gain(curve_voltage, curve_current, amplitude)
                / describing_gain(curve_voltage, curve_current, small))


def limiter_amplitude(curve_voltage, curve_current, fall):
    """Peak differential input at which the limiter's describing gain has fallen by `fall`."""
    if not 0 < fall < 1:
        raise ModelError(f"the limiter must give up a share of {fall:.4g} of its gm, which no swing does")
    top = 0.95 * min(-curve_voltage[0], curve_voltage[-1])
    if compression(curve_voltage, curve_current, top) < fall:
        raise ModelError(f"the limiter's curve ends at {top:.3g} V before its gm falls by {fall:.3g}")
    return brentq(lambda a: compression(curve_voltage, curve_current, a) - fall, 1e-4, top, xtol=1e-7)


@dataclass
class Oscillation:
    f0: float
    epsilon: float
    quality: float
    peak: float
    thd: float
    no_peak: str = ""


def oscillation(elements, curve_voltage, curve_current, cx):
    """Small-signal f0 and e, and the swing at which the limiter has given up e.

    The frequency is taken as the small-signal f0. Compressing the limiter's whole complex gm moves
    it up by 0.3 to 0.5% at the corners, where the transistor-level oscillation stays within 0.2% of f0,
    so the reactive part of the limiter's admittance is taken not to compress.
    """
    f0, epsilon = small_signal(elements, cx)
    if epsilon <= 0:
        raise ModelError(f"dynamic e of {100 * epsilon:.3g}%: the loop does not oscillate")
    q = quality(elements, f0, cx)
    limiter = elements.at("limiter", f0) * (1 - elements.at("follower", f0))
    fall = epsilon * elements.damping / np.real(limiter)

    # a swing beyond the limiter's curve leaves the frequency, which does not need it
    try:
        peak = limiter_amplitude(curve_voltage, curve_current, fall) / abs(1 - elements.at("follower", f0))
        reason = ""
    except ModelError as error:
        peak, reason = float("nan"), str(error)
    thd = THD_CORRECTION * van_der_pol_thd(epsilon, q)
    return Oscillation(f0, epsilon, q, peak, thd, reason)


def van_der_pol_peak(epsilon, slope_factor, thermal_voltage):
    return 4 * slope_factor * thermal_voltage * np.sqrt(epsilon)


def van_der_pol_thd(epsilon, q):
    """Third harmonic over the fundamental, e/(8Q), the leading term of the series."""
    return epsilon / (8 * q)


def ideal_loop(gm_a, gm_b, c1, c2, g1=0.0, g2=0.0):
    """f0 and Q of a two-integrator loop with conductances g1 and g2 across its capacitors."""
    f0 = np.sqrt(gm_a * gm_b / (c1 * c2) + g1 * g2 / (c1 * c2)) / (2 * np.pi)
    damping = g1 / c1 + g2 / c2
    q = 2 * np.pi * f0 / damping
    return f0, q
