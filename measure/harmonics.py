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
CELLS = {"int_a": "sensor", "int_b": "n2", "damp": "sensor"}
LEVELS = ["vdd"] + [f"{cell}_{node}" for cell in CELLS
                    for node in ("tail_a", "tail_b", "da", "db", "mc", "mf")]
# each source pin with the node that drives it, and 1 for a transconductance flat to well
# above 2 f0 or 2 for a capacitive pin, whose linear current doubles at 2 f0
SOURCES = {("sensor", "int_a_out"): ("n2", 1), ("sensor", "damp_out"): ("sensor", 1),
           ("sensor", "lim_out"): ("sensor", 1), ("sensor", "lim_inp"): ("sensor", 2),
           ("sensor", "fol_inp"): ("sensor", 2), ("sensor", "int_b_inn"): ("sensor", 2),
           ("sensor", "damp_inn"): ("sensor", 2), ("sensor", "hold"): ("sensor", 2),
           ("n2", "int_b_out"): ("sensor", 1), ("n2", "int_a_inp"): ("n2", 2),
           ("n2", "fcmp_inp"): ("n2", 2), ("n2", "cmp_inp"): ("n2", 2), ("n2", "hold"): ("n2", 2)}


def phasors(time, value, edges, orders=ORDERS):
    """Harmonics of value over the whole periods between the edges, as complex peak amplitudes
    with phase taken at edges[0]."""
    periods = len(edges) - 1
    spectrum = harmonic_spectrum(time, value, edges)
    return {order: spectrum[order * periods] for order in orders}


def turned(components, phase):
    """Components with harmonic k turned by -k phase, so harmonics of different signals compare."""
    return {order: value * np.exp(-1j * order * phase) for order, value in components.items()}


def table(time, signals, edges, phase):
    return {name: turned(phasors(time, value, edges), phase) for name, value in signals.items()}


def sources(result):
    """Second-harmonic source of each pin: its current at 2 f0 less the part that its input's
    own second harmonic explains, and that source as a current into the sensor node.

    A current i into n2 reaches the sensor node as i Gm / (j 2 w C2), which is -i/2 times n2's
    fundamental over the sensor node's while int_a and int_b have the same Gm."""
    nodes = result["nodes"]
    to_sensor = {"sensor": 1.0, "n2": -0.5 * nodes["n2"][1] / nodes["sensor"][1]}
    rows = {}
    for (node, pin), (drive, scale) in SOURCES.items():
        current = result[node][pin]
        own = current[2] - scale * current[1] / nodes[drive][1] * nodes[drive][2]
        rows[(node, pin)] = (own, own * to_sensor[node])
    return rows


def shares(rows):
    """Each source's part of their sum at the sensor node, projected on that sum."""
    total = sum(equivalent for _, equivalent in rows.values())
    return total, {key: (equivalent * np.conj(total)).real / abs(total) ** 2
                   for key, (_, equivalent) in rows.items()}


def headroom(time, nodes, levels, edges):
    """Least room over the window in each ota_degen, in volts: the bank's tail sources (vdd less
    either tail), the input pair (each tail less its own nmos diode), and the output's self-cascode
    tops (out less mc on the nmos side, mf less out on the pmos side)."""
    inside = (time >= edges[0]) & (time <= edges[-1])
    level = {name: value[inside] for name, value in levels.items()}
    rows = {}
    for cell, output in CELLS.items():
        out = nodes[output][inside]
        tail_a, tail_b = level[f"{cell}_tail_a"], level[f"{cell}_tail_b"]
        rows[cell] = {
            "bank": min(np.min(level["vdd"] - tail_a), np.min(level["vdd"] - tail_b)),
            "pair": min(np.min(tail_a - level[f"{cell}_da"]), np.min(tail_b - level[f"{cell}_db"])),
            "nmos": np.min(out - level[f"{cell}_mc"]),
            "pmos": np.min(level[f"{cell}_mf"] - out),
        }
    return rows


def format_row(name, components, scale, unit):
    cells = [f"{name:12s}"]
    for order in ORDERS:
        value = components[order] * scale
        cells.append(f"{abs(value):10.4g} {unit} {np.degrees(np.angle(value)):7.1f} deg")
    return "  ".join(cells)


def analyse(folder):
    time, nodes = read_wrdata(folder / "harmonics_nodes.txt", len(NODES))
    sensor_time, sensor_pins = read_wrdata(folder / "harmonics_sensor.txt", len(SENSOR_PINS))
    n2_time, n2_pins = read_wrdata(folder / "harmonics_n2.txt", len(N2_PINS))
    levels_time, levels = read_wrdata(folder / "harmonics_levels.txt", len(LEVELS))
    for other in (sensor_time, n2_time, levels_time):
        if not np.array_equal(other, time):
            raise WaveformError("the bench's files are on different time scales")
    nodes = dict(zip(NODES, nodes))
    edges, _ = steady_cycles(time, nodes["sensor"], STEADY_PERIODS)
    phase = np.angle(phasors(time, nodes["sensor"], edges, (1,))[1])
    return {
        "f0": STEADY_PERIODS / (edges[-1] - edges[0]),
        "edges": edges,
        "nodes": table(time, {name: nodes[name] for name in NODES[:5]}, edges, phase),
        "sensor": table(time, dict(zip(SENSOR_PINS, sensor_pins)), edges, phase),
        "n2": table(time, dict(zip(N2_PINS, n2_pins)), edges, phase),
        "headroom": headroom(time, nodes, dict(zip(LEVELS, levels)), edges),
    }


def node_sum(rows, leave_out=()):
    return {order: sum(rows[name][order] for name in rows if name not in leave_out)
            for order in ORDERS}


def report(folder):
    result = analyse(folder)
    edges = result["edges"]
    lines = [f"window {1e6 * edges[0]:.2f} to {1e6 * edges[-1]:.2f} us, "
             f"f0 {1e-3 * result['f0']:.3f} kHz",
             "harmonics 1, 2, 3 as magnitude (peak) and phase against the sensor node's fundamental",
             "nodes"]
    for name, components in result["nodes"].items():
        lines.append(format_row(name, components, 1e3, "mV"))
    for title, key, leave_out in (("into the sensor node", "sensor", ()),
                                  ("into n2 (lim_inn into ref_lim)", "n2", ("lim_inn",))):
        lines.append(title)
        for name, components in result[key].items():
            lines.append(format_row(name, components, 1e9, "nA"))
        lines.append(format_row("sum", node_sum(result[key], leave_out), 1e9, "nA"))
    rows = sources(result)
    total, parts = shares(rows)
    lines.append("second-harmonic sources: own current, the same into the sensor node, "
                 "share of the sum")
    for (node, pin), (own, equivalent) in rows.items():
        label = f"{pin} ({node})"
        lines.append(f"{label:20s} {1e9 * abs(own):8.3f} nA {np.degrees(np.angle(own)):7.1f} deg"
                     f"  {1e9 * abs(equivalent):8.3f} nA {np.degrees(np.angle(equivalent)):7.1f} deg"
                     f"  {100 * parts[(node, pin)]:6.1f} %")
    lead = np.degrees(np.angle(total / result["nodes"]["sensor"][2]))
    lines.append(f"sum {1e9 * abs(total):.3f} nA, leading the sensor node's second harmonic by "
                 f"{lead:.1f} deg (90 for the tank alone at 2 f0)")
    lines.append("least room over the window: bank tail sources, input pair, "
                 "output nmos and pmos tops")
    for cell, room in result["headroom"].items():
        cells = "".join(f"  {name} {1e3 * value:6.1f} mV" for name, value in room.items())
        lines.append(f"{cell:12s}{cells}")

    sensor, n2 = result["nodes"]["sensor"], result["nodes"]["n2"]
    figures = {
        "sensor_hd2_pct": 100 * abs(sensor[2]) / abs(sensor[1]),
        "n2_hd2_pct": 100 * abs(n2[2]) / abs(n2[1]),
        "int_a_share_pct": 100 * parts[("sensor", "int_a_out")],
        "int_b_share_pct": 100 * parts[("n2", "int_b_out")],
        "damp_share_pct": 100 * parts[("sensor", "damp_out")],
        "limiter_share_pct": 100 * (parts[("sensor", "lim_out")] + parts[("sensor", "lim_inp")]),
        "comparator_share_pct": 100 * (parts[("n2", "cmp_inp")] + parts[("n2", "fcmp_inp")]),
        "int_b_nmos_room_mv": 1e3 * result["headroom"]["int_b"]["nmos"],
        "least_pair_room_mv": 1e3 * min(room["pair"] for room in result["headroom"].values()),
    }
    lines += [f"{name} = {value:.4g}" for name, value in figures.items()]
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
