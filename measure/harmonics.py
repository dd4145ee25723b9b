"""Harmonics of each cell's current into the sensor node and n2, from the harmonics bench."""

import os
import sys
from pathlib import Path

import numpy as np

from .waveform import WaveformError, harmonic_spectrum, read_wrdata, steady_cycles

STEADY_PERIODS = 20
ORDERS = (1, 2, 3)
NODES = ["sensor", "n2", "ref_lim", "t_lim", "ref", "tie"]
SENSOR_PINS = ["int_b_inn", "int_a_out", "damp_inn", "damp_out", "lim_inp", "lim_out",
               "fol_inp", "hold", "cx"]
N2_PINS = ["int_b_out", "int_a_inp", "c2", "fcmp_inp", "cmp_inp", "hold", "lim_inn"]


def phasors(time, value, edges, orders=ORDERS):
    """Harmonics of value over the whole periods between the edges, each turned so that
    the sensor node's fundamental has zero phase at edges[0]."""
    periods = len(edges) - 1
    spectrum = harmonic_spectrum(time, value, edges)
    return {order: spectrum[order * periods] for order in orders}


def reference_phase(time, sensor, edges):
    return np.angle(phasors(time, sensor, edges, (1,))[1])


def turned(components, phase):
    """Components with harmonic k turned by -k phase, so harmonics of different signals compare."""
    return {order: value * np.exp(-1j * order * phase) for order, value in components.items()}


def table(time, signals, edges, phase):
    rows = {}
    for name, value in signals.items():
        rows[name] = turned(phasors(time, value, edges), phase)
    return rows


def format_row(name, components, scale, unit):
    cells = [f"{name:12s}"]
    for order in ORDERS:
        value = components[order] * scale
        cells.append(f"{abs(value):10.4g} {unit} {np.degrees(np.angle(value)):7.1f} deg")
    return "  ".join(cells)


def report(folder):
    time, nodes = read_wrdata(folder / "harmonics_nodes.txt", len(NODES))
    _, sensor_pins = read_wrdata(folder / "harmonics_sensor.txt", len(SENSOR_PINS))
    _, n2_pins = read_wrdata(folder / "harmonics_n2.txt", len(N2_PINS))
    nodes = dict(zip(NODES, nodes))
    edges, _ = steady_cycles(time, nodes["sensor"], STEADY_PERIODS)
    phase = reference_phase(time, nodes["sensor"], edges)

    lines = [f"window {1e6 * edges[0]:.2f} to {1e6 * edges[-1]:.2f} us, "
             f"f0 {1e-3 * STEADY_PERIODS / (edges[-1] - edges[0]):.3f} kHz",
             "harmonics 1, 2, 3 as magnitude (peak) and phase against the sensor node's fundamental"]
    for title, signals, scale, unit in (
            ("nodes", {name: nodes[name] for name in NODES[:5]}, 1e3, "mV"),
            ("into the sensor node", dict(zip(SENSOR_PINS, sensor_pins)), 1e9, "nA"),
            ("into n2 (lim_inn into ref_lim)", dict(zip(N2_PINS, n2_pins)), 1e9, "nA")):
        lines.append(title)
        rows = table(time, signals, edges, phase)
        for name, components in rows.items():
            lines.append(format_row(name, components, scale, unit))
        if unit == "nA":
            total = {order: sum(rows[name][order] for name in rows if name != "lim_inn")
                     for order in ORDERS}
            lines.append(format_row("sum", total, scale, unit))
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = report(folder)
    except WaveformError as error:
        print(f"harmonics: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
