"""Elements, currents and the limiter's curve from the outputs of the blocks deck."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .oscillator import Elements, ModelError, sensor_admittance
from .spice import BlockRunError, figures, table

# the ramp of the limiter deck's sweep that runs from 0.4 to -0.4 V
SWEEP_FALL_START = 42.5e-6
OPERATING_POINT = ["op_sensor_v", "op_n2_v", "op_ref_lim_v", "op_ref_v", "tail_a_a", "tail_b_a",
                   "trimmed_tail_a_a", "trimmed_tail_b_a"]


@dataclass
class Blocks:
    elements: Elements
    trimmed: Elements
    curve_voltage: np.ndarray
    curve_current: np.ndarray
    tail_a: float
    tail_b: float
    trimmed_tail_a: float
    trimmed_tail_b: float
    operating_point: dict

    def residue(self, f0):
        """d ln gm / d ln I of int_a and int_b at f0, from the run with their tails raised."""
        result = []
        for name, tail, trimmed_tail in (("int_a", self.tail_a, self.trimmed_tail_a),
                                         ("int_b", self.tail_b, self.trimmed_tail_b)):
            gm = abs(self.elements.at(name, f0))
            trimmed_gm = abs(self.trimmed.at(name, f0))
            result.append(np.log(trimmed_gm / gm) / np.log(trimmed_tail / tail))
        return tuple(result)


def complex_column(columns, name):
    return columns[f"{name}_re"] + 1j * columns[f"{name}_im"]


def read_blocks(folder, log_text, cx):
    """Blocks measured with the sensor at `cx`, from the wrdata files in `folder` and the run's log."""
    folder = Path(folder)
    values = figures(log_text, OPERATING_POINT)
    if not (values["tail_a_a"] > 0 and values["tail_b_a"] > 0):
        raise BlockRunError(f"integrator tails of {values['tail_a_a']:.3g} and {values['tail_b_a']:.3g} A")

    def read(name, vectors):
        names = [f"{vector}_{part}" for vector in vectors for part in ("re", "im")]
        scale, columns = table(folder / f"{name}.txt", names)
        return scale, {vector: complex_column(columns, vector) for vector in vectors}

    frequency, sensor = read("sensor_driven", ["y11", "y21"])
    runs = {"ref_lim_driven": ["y1l"], "n2_driven": ["y22", "y12"], "follower": ["h"],
            "trimmed_sensor_driven": ["y21"], "trimmed_n2_driven": ["y12"]}
    measured = {"sensor_driven": sensor}
    for name, vectors in runs.items():
        scale, measured[name] = read(name, vectors)
        if not np.allclose(scale, frequency, rtol=1e-9):
            raise BlockRunError(f"{name}.txt: frequencies differ from sensor_driven.txt")

    omega = 2 * np.pi * frequency
    limiter = measured["ref_lim_driven"]["y1l"]
    node_total = sensor["y11"] + limiter
    try:
        elements = Elements(frequency=frequency,
                            node=node_total - sensor_admittance(omega, cx),
                            limiter=limiter,
                            follower=measured["follower"]["h"],
                            int_a=-measured["n2_driven"]["y12"],
                            int_b=sensor["y21"],
                            n2=measured["n2_driven"]["y22"],
                            damping=float(np.real(node_total[0])))
        trimmed = Elements(frequency=frequency, node=elements.node, limiter=limiter,
                           follower=elements.follower,
                           int_a=-measured["trimmed_n2_driven"]["y12"],
                           int_b=measured["trimmed_sensor_driven"]["y21"],
                           n2=elements.n2, damping=elements.damping)
    except ModelError as error:
        raise BlockRunError(str(error)) from error

    time, curve = table(folder / "limiter_curve.txt", ["sweep", "i_sensor"])
    falling = time >= SWEEP_FALL_START
    sweep, current = curve["sweep"][falling], curve["i_sensor"][falling]
    if len(sweep) < 100 or np.any(np.diff(sweep) >= 0) or sweep[0] < 0.39 or sweep[-1] > -0.39:
        raise BlockRunError("the limiter's sweep does not fall steadily from 0.4 to -0.4 V")
    # ref_lim is swept, so the limiter's differential input is the sweep's negative
    voltage = -sweep
    current = current - np.interp(0.0, voltage, current)
    slope = np.polyfit(voltage[np.abs(voltage) < 5e-3], current[np.abs(voltage) < 5e-3], 1)[0]
    if not 0.5 < slope / np.real(limiter[0]) < 2:
        raise BlockRunError(f"the limiter's curve rises {slope:.3g} S at its centre against "
                            f"{np.real(limiter[0]):.3g} S in the ac run")

    return Blocks(elements, trimmed, voltage, current, values["tail_a_a"], values["tail_b_a"],
                  values["trimmed_tail_a_a"], values["trimmed_tail_b_a"], values)
