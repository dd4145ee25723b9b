"""Datasheet plots from the files of a recorded sign-off run."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from measure.chain import STEADY_PERIODS, release_time
from measure.waveform import WaveformError, cycle_swings, read_wrdata, startup_cycles, steady_cycles
from model.bench import LOG2_PERIODS as SIGNOFF_LOG2_PERIODS
from model.bench import SENSOR, noise_figures
from model.noise import CLOCK_HZ
from model.oscillator import ModelError, oscillation
from model.records import COUNT_BITS, CORNERS, LOG2_PERIODS, load
from model.spice import BlockRunError
from scripts import results_table
from scripts.results_table import CONFIGS

DEFAULT_RUN = "build/signoff/sabcap/spec"
SENSORS = ["2p", "3p", "4p"]
STARTUP_RUN = ("typ", "3p")
CONVERSION = 1e-3
SIZE = (6.4, 4.0)
DPI = 100

STYLE = {
    "typ": {"color": "0.15", "marker": "o"},
    "slow_hot": {"color": "tab:red", "marker": "s"},
    "slow_cold": {"color": "tab:blue", "marker": "v"},
    "fast_hot": {"color": "tab:orange", "marker": "^"},
}
LIMIT = {"color": "tab:red", "linestyle": "--", "linewidth": 1.0}
STRETCH = {"color": "tab:green", "linestyle": ":", "linewidth": 1.2}

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
MISSING_LINE = re.compile(r"^chain: no ([A-Za-z_][A-Za-z0-9_]*): (.*)$")
PARAM_LINE = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SAMPLE = re.compile(r"^(.*) sample (\d+)$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class PlotError(RuntimeError):
    pass


# readers

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text} is not finite")
    return value


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise PlotError(f"{where}: '{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror or error}") from None


def chain_folder(run, corner, cx):
    folder = Path(run) / "chain" / f"{corner}_cx_{cx}"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no chain run at {corner} with {picofarads(cx):g} pF")
    return folder


def read_post_log(path):
    """Figures printed by the chain's post step, and the reason for each figure it did not give."""
    figures, missing = {}, {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}, line {index}"
        line = line.strip()
        if not line:
            continue
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), where)
            continue
        match = MISSING_LINE.match(line)
        if match:
            missing[match.group(1)] = match.group(2)
            continue
        if not line.startswith("chain: "):
            raise PlotError(f"{where}: unreadable line '{line}'")
    return figures, missing


def chain_value(run, corner, cx, name):
    path = chain_folder(run, corner, cx) / "post.log"
    figures, missing = read_post_log(path)
    if name in figures:
        return figures[name]
    if name in missing:
        raise PlotError(f"{path}: no {name}: {missing[name]}")
    raise PlotError(f"{path}: no {name}")


def read_values(run):
    """Judged values of values.csv by row, as (where, value) pairs in file order."""
    path = Path(run) / "values.csv"
    reader = csv.reader(read_text(path).splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise PlotError(f"{path}: header {header}, expected {VALUES_HEADER}")
    rows = {}
    for record in reader:
        where = f"{path}, line {reader.line_num}"
        if len(record) != len(VALUES_HEADER):
            raise PlotError(f"{where}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        rows.setdefault(record[0], []).append((record[1], number(record[2], where)))
    return rows


def samples(values, row):
    """Mismatch samples of one row, grouped by where they ran, as sorted sample numbers and values."""
    if row not in values:
        raise PlotError(f"values.csv has no {row} row")
    groups = {}
    for where, value in values[row]:
        match = SAMPLE.match(where)
        if not match:
            raise PlotError(f"values.csv: {row} at '{where}' names no sample")
        groups.setdefault(match.group(1), []).append((int(match.group(2)), value))
    return {group: tuple(np.array(column) for column in zip(*sorted(pairs)))
            for group, pairs in groups.items()}


def read_limits(paths=CONFIGS):
    try:
        return results_table.limits(paths)
    except OSError as error:
        raise PlotError(f"{error.filename}: {error.strerror or error}") from None
    except ValueError as error:
        raise PlotError(str(error)) from None


def limit(limits, name):
    if name not in limits:
        raise PlotError(f"no row named {name} in {' or '.join(CONFIGS)}")
    return limits[name]


def deck_parameters(path):
    """Parameters of a SPICE deck, the last definition of each one winning."""
    values = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        match = PARAM_LINE.match(line.strip())
        if match:
            values[match.group(1).lower()] = spice_number(match.group(2), f"{path}, line {index}")
    return values


# figure helpers

def figure(columns=1, sharey=False):
    fig = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(fig)
    return fig, fig.subplots(1, columns, sharey=sharey)


def finish(fig, label, path):
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    fig.text(0.995, 0.008, label, ha="right", va="bottom", fontsize=7, color="0.4")
    fig.savefig(path, dpi=DPI, metadata={"Software": "scripts/plots.py",
                                         "Description": f"Generated by scripts/plots.py from the {label}"})


def picofarads(cx):
    return 1e12 * spice_number(cx, "sensor")


def sensor_axis(axis):
    axis.set_xlabel("Cx (pF)")
    axis.set_xticks([picofarads(cx) for cx in SENSORS])
    axis.grid(True, color="0.9")


# plots

def plot_frequency(run, label, path, limits):
    curves = {corner: [chain_value(run, corner, cx, "frequency_khz") for cx in SENSORS] for corner in CORNERS}
    row = limit(limits, "frequency")

    fig, axis = figure()
    for corner, frequencies in curves.items():
        axis.plot([picofarads(cx) for cx in SENSORS], frequencies, label=corner, **STYLE[corner])
    corner, cx = row["corners"][0], row["at"]["cx"]
    axis.errorbar([picofarads(cx)], [0.5 * (row["min"] + row["max"])], yerr=[0.5 * (row["max"] - row["min"])],
                  fmt="none", ecolor=LIMIT["color"], elinewidth=1.0, capsize=6,
                  label=f"limit at {corner}, {picofarads(cx):g} pF")
    sensor_axis(axis)
    axis.set_ylabel("oscillation frequency (kHz)")
    axis.set_title("Frequency against sensor capacitance", fontsize=10)
    axis.legend(fontsize=8)
    finish(fig, label, path)


def plot_swing(run, label, path, limits):
    swing = {corner: [chain_value(run, corner, cx, "amplitude_mvpp") for cx in SENSORS] for corner in CORNERS}
    thd = {corner: [chain_value(run, corner, cx, "thd_pct") for cx in SENSORS] for corner in CORNERS}
    swing_row, thd_row = limit(limits, "amplitude"), limit(limits, "thd")
    sensors = [picofarads(cx) for cx in SENSORS]

    fig, (left, right) = figure(2)
    for corner in CORNERS:
        left.plot(sensors, swing[corner], label=corner, **STYLE[corner])
        right.plot(sensors, thd[corner], label=corner, **STYLE[corner])
    left.axhline(swing_row["min"], label="limits", **LIMIT)
    left.axhline(swing_row["max"], **LIMIT)
    right.axhline(thd_row["max"], label="limit", **LIMIT)

    left.set_ylim(0, 1.1 * swing_row["max"])
    left.set_ylabel("sensor-node swing (mVpp)")
    left.set_title("Amplitude", fontsize=10)
    right.set_ylim(0, 1.15 * thd_row["max"])
    right.set_ylabel("THD, harmonics 2 to 10 (%)")
    right.set_title("Distortion", fontsize=10)
    for axis in (left, right):
        sensor_axis(axis)
    left.legend(fontsize=8, loc="upper center", bbox_to_anchor=(0.5, 0.88), ncol=2)
    finish(fig, label, path)


def sample_label(group, count, expected):
    match = re.fullmatch(r"(\S+) cx=(\S+)", group)
    text = f"{match.group(1)}, {picofarads(match.group(2)):g} pF" if match else group
    return text if count == expected else f"{text} ({count} of {expected})"


def plot_epsilon(run, label, path, limits):
    values = read_values(run)
    dc_row = limit(limits, "epsilon")
    low_row, high_row = limit(limits, "dynamic_epsilon"), limit(limits, "dynamic_epsilon_high")
    dc = samples(values, "epsilon")
    dynamic = {**samples(values, "dynamic_epsilon"), **samples(values, "dynamic_epsilon_high")}
    for corner in dc_row["corners"]:
        if corner not in dc:
            raise PlotError(f"values.csv: no epsilon samples at {corner}")

    fig, (left, right) = figure(2, sharey=True)
    for group, (numbers, epsilon) in dc.items():
        left.plot(numbers, epsilon, linestyle="none", markersize=4, fillstyle="none",
                  label=sample_label(group, len(numbers), dc_row["samples"]),
                  **STYLE.get(group, {"color": "0.5", "marker": "x"}))
    left.axhline(dc_row["min"], label="limits", **LIMIT)
    left.axhline(dc_row["max"], **LIMIT)
    left.set_title("DC e, limiter over damping gm", fontsize=10)
    left.set_ylabel("e (%)")

    for row in (low_row, high_row):
        group = f"{row['corners'][0]} cx={row['at']['cx']}"
        if group not in dynamic:
            raise PlotError(f"values.csv: no {row['name']} samples at {group}")
        numbers, epsilon = dynamic[group]
        style = STYLE[row["corners"][0]]
        right.plot(numbers, epsilon, linestyle="none", markersize=4, fillstyle="none",
                   label=sample_label(group, len(numbers), row["samples"]), **style)
        bound, word = (row["min"], "at least") if "min" in row else (row["max"], "at most")
        right.axhline(bound, color=style["color"], linestyle="--", linewidth=1.0, label=f"{word} {bound:g}%")
    right.set_title("Dynamic e at f0", fontsize=10)

    top = 1.25 * max(dc_row["max"], high_row["max"])
    for axis in (left, right):
        axis.set_xlabel("mismatch sample")
        axis.set_ylim(0, top)
        axis.grid(True, color="0.9")
        axis.legend(fontsize=7, loc="upper left", ncol=2 if axis is left else 1)
    finish(fig, label, path)


def startup_trace(folder):
    """Sensor node, its envelope by period after the ties let go, and the start-up figures."""
    time, (sensor, _, _, _, _, tie) = read_wrdata(folder / "chain_analog.txt", 6)
    release = release_time(time, tie)
    edges, _ = steady_cycles(time, sensor, STEADY_PERIODS)
    period = (edges[-1] - edges[0]) / STEADY_PERIODS
    cycles = startup_cycles(time, sensor, STEADY_PERIODS)

    final = [sensor[(time >= start) & (time <= end)] for start, end in zip(edges[:-1], edges[1:])]
    final_high = np.mean([span.max() for span in final])
    final_low = np.mean([span.min() for span in final])

    centres, high, low = [], [], []
    for start in np.arange(release, time[-1] - period, period):
        span = sensor[(time >= start) & (time < start + period)]
        if len(span):
            centres.append(start + 0.5 * period)
            high.append(span.max())
            low.append(span.min())
    return {"time": time, "sensor": sensor, "release": release,
            "swing": cycle_swings(time, sensor, edges).mean(), "final_high": final_high, "final_low": final_low,
            "envelope": (np.array(centres), np.array(high), np.array(low)),
            "cycles": cycles, "settled": cycles * period}


def plot_startup(run, label, path, limits):
    corner, cx = STARTUP_RUN
    folder = chain_folder(run, corner, cx)
    trace = startup_trace(folder)
    printed = chain_value(run, corner, cx, "startup_cycles")
    if abs(trace["cycles"] - printed) > 1e-3 * printed:
        raise PlotError(f"{folder}: the waveform gives {trace['cycles']:.4g} start-up cycles against "
                        f"{printed:.6g} in post.log, so the two files are not of one run")
    deck = deck_parameters(folder / "run.sp")
    for name in ("ramp", "vdd"):
        if name not in deck:
            raise PlotError(f"{folder / 'run.sp'}: no .param {name}")
    row = limit(limits, "startup")

    us = 1e6
    time = trace["time"] * us
    centres, high, low = trace["envelope"]
    fig, axis = figure()
    axis.axvspan(0, deck["ramp"] * us, color="0.88", label=f"supply ramp to {deck['vdd']:g} V")
    axis.plot(time, trace["sensor"], color="tab:blue", linewidth=0.4, label="v(sensor)")
    axis.plot(centres * us, high, color="0.1", linewidth=1.0, label="envelope")
    axis.plot(centres * us, low, color="0.1", linewidth=1.0)
    for level in (trace["final_high"], trace["final_low"]):
        axis.axhline(level, color="0.4", linestyle=":", linewidth=1.0)
    axis.axvline(trace["release"] * us, color="tab:purple", linestyle="-.", linewidth=1.0,
                 label=f"start-up ties let go, {trace['release'] * us:.1f} us")
    axis.axvline(trace["settled"] * us, color="tab:green", linestyle="--", linewidth=1.0,
                 label=f"90% of final swing, {trace['cycles']:.1f} cycles")
    axis.text(time[-1], trace["final_high"], f"final {1e3 * trace['swing']:.1f} mVpp ",
              ha="right", va="bottom", fontsize=7, color="0.3")

    axis.set_xlim(0, time[-1])
    axis.set_ylim(0, 1.2 * trace["final_high"])
    axis.set_xlabel("time from the start of the supply ramp (us)")
    axis.set_ylabel("sensor node (V)")
    axis.set_title(f"Start-up at {corner} with {picofarads(cx):g} pF (limit {row['max']:g} cycles)", fontsize=10)
    axis.legend(fontsize=7, loc="lower right")
    finish(fig, label, path)


def noise_curve(folder):
    """Conversion time and capacitance noise of 2^k periods over the model records' range of k."""
    try:
        blocks = load(folder)
        result = oscillation(blocks.elements, blocks.curve_voltage, blocks.curve_current, SENSOR)
        points = {log2_periods: noise_figures(folder, blocks, result, SENSOR, log2_periods)
                  for log2_periods in LOG2_PERIODS}
    except (OSError, ValueError, BlockRunError, ModelError) as error:
        raise PlotError(f"{folder}: {error}") from None
    return {log2_periods: (1e-6 * figures["conversion_us"], figures["cap_noise_ff"])
            for log2_periods, figures in points.items()}


def plot_noise(run, label, path, limits):
    judged = dict(read_values(run).get("capacitance_noise", []))
    curves = {}
    for corner in CORNERS:
        folder = Path(run) / "model" / corner
        if not folder.is_dir():
            raise PlotError(f"{folder}: no model bench run at {corner}")
        points = noise_curve(folder)

        # the model code may have changed since the run, so its figure is held against the judged one
        if corner not in judged:
            raise PlotError(f"values.csv: no capacitance_noise at {corner}")
        figure_now = points[SIGNOFF_LOG2_PERIODS][1]
        if abs(figure_now - judged[corner]) > 1e-3 * judged[corner]:
            raise PlotError(f"{folder}: the model now gives {figure_now:.6g} fF at 2^{SIGNOFF_LOG2_PERIODS} "
                            f"periods against {judged[corner]:.6g} fF in values.csv")
        curves[corner] = np.array(sorted(points.values())).T
    row, stretch = limit(limits, "capacitance_noise"), limit(limits, "capacitance_noise_stretch")

    ms = 1e3
    fig, axis = figure()
    for corner, (duration, noise) in curves.items():
        axis.plot(duration * ms, noise, label=corner, markersize=4, **STYLE[corner])
    axis.axvline(CONVERSION * ms, color="0.5", linestyle="-", linewidth=0.8)
    axis.axhline(row["max"], label=f"limit {row['max']:g} fF at {CONVERSION * ms:g} ms", **LIMIT)
    axis.axhline(stretch["max"], label=f"stretch goal {stretch['max']:g} fF at {CONVERSION * ms:g} ms", **STRETCH)
    overflow_time = (1 << COUNT_BITS) / CLOCK_HZ
    axis.axvspan(overflow_time * ms, 10 * overflow_time * ms, color="0.9",
                 label=f"{COUNT_BITS}-bit count overflows")

    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlim(0.5 * min(curve[0].min() for curve in curves.values()) * ms, 2 * overflow_time * ms)
    axis.set_xlabel("conversion time (ms)")
    axis.set_ylabel("rms capacitance noise (fF)")
    axis.set_title(f"Capacitance noise at {1e12 * SENSOR:g} pF, from the model", fontsize=10)
    axis.grid(True, which="major", color="0.9")
    axis.legend(fontsize=7, loc="lower left")
    finish(fig, label, path)


PLOTS = {
    "frequency": plot_frequency,
    "swing_thd": plot_swing,
    "epsilon": plot_epsilon,
    "startup": plot_startup,
    "capacitance_noise": plot_noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=DEFAULT_RUN, help="the run's spec folder")
    parser.add_argument("--run", required=True, dest="label",
                        help="the run as the captions name it, written small on each figure")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS))
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    if not folder.is_dir():
        print(f"plots: {folder}: no such run folder", file=sys.stderr)
        return 1
    try:
        limits = read_limits()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # a failed plot writes nothing, so an earlier PNG of that name is left as it was
    failed = 0
    for name in arguments.only or PLOTS:
        path = Path(arguments.out) / f"{name}.png"
        try:
            PLOTS[name](folder, arguments.label, path, limits)
        except (PlotError, WaveformError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"plots: wrote {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
