"""Records of the model outside the sign-off: frequency and count against Cx, capacitance noise
against the conversion length, and the share of parts inside the amplitude and THD limits.

Each corner is read from a model bench run's own folder (SIGNOFF_DIR of `signoff sim ... model`).
"""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

from .bench import SENSOR, noise_figures
from .blocks import read_blocks
from .noise import CLOCK_HZ
from .oscillator import Elements, ModelError, oscillation

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_hot"]
SENSORS = [2e-12, 2.5e-12, 3e-12, 3.5e-12, 4e-12]
LOG2_PERIODS = range(5, 16)
COUNT_LOG2_PERIODS = 9
COUNT_BITS = 21
AMPLITUDE_LIMITS = (30.0, 200.0)
THD_LIMIT = 2.0
# sigma of the dynamic e over the 63 slow_cold samples with 4 pF that gave a figure, in points,
# as the README's Results and open rows give it for the dynamic bench of the larger follower mirrors
EPSILON_SIGMA = 1.13


def load(folder, cx=SENSOR):
    folder = Path(folder)
    return read_blocks(folder, (folder / "blocks.log").read_text(errors="replace"), cx)


def shifted(elements, frequency, shift):
    """Elements with the limiter's gm scaled so that the dynamic e moves by `shift` near `frequency`."""
    limiter = elements.at("limiter", frequency) * (1 - elements.at("follower", frequency))
    scale = 1 + shift * elements.damping / np.real(limiter)
    return Elements(frequency=elements.frequency, node=elements.node, limiter=scale * elements.limiter,
                    follower=elements.follower, int_a=elements.int_a, int_b=elements.int_b,
                    n2=elements.n2, damping=elements.damping)


def swing_and_thd(blocks, cx, shift):
    base = oscillation(blocks.elements, blocks.curve_voltage, blocks.curve_current, cx)
    result = oscillation(shifted(blocks.elements, base.f0, shift), blocks.curve_voltage,
                         blocks.curve_current, cx)
    return result.epsilon, 2e3 * result.peak, 100 * result.thd


def epsilon_window(blocks, cx):
    """Dynamic e at the amplitude floor and at the first of the THD limit and the amplitude ceiling."""
    nominal = oscillation(blocks.elements, blocks.curve_voltage, blocks.curve_current, cx).epsilon

    def amplitude_above(limit):
        return lambda shift: swing_and_thd(blocks, cx, shift)[1] - limit

    low = brentq(amplitude_above(AMPLITUDE_LIMITS[0]), 0.002 - nominal, 0.0, xtol=1e-5)
    high_thd = brentq(lambda shift: swing_and_thd(blocks, cx, shift)[2] - THD_LIMIT, 0.0, 0.4, xtol=1e-5)
    try:
        high_swing = brentq(amplitude_above(AMPLITUDE_LIMITS[1]), 0.0, high_thd, xtol=1e-5)
    except ValueError:
        high_swing = high_thd
    return nominal, nominal + low, nominal + min(high_thd, high_swing)


def frequency_table(corners):
    lines = ["Frequency and count", "-------------------", "",
             f"The count is that of 2^{COUNT_LOG2_PERIODS} periods of the {CLOCK_HZ / 1e6:g} MHz clock. "
             "Amplitude and THD are the model's, the THD with its correction to the chain at typical.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    heading = ["Corner", "Cx (pF)", "Frequency (kHz)", "Count", "Dynamic e (%)", "Amplitude (mVpp)", "THD (%)"]
    lines += table_row(heading)
    for corner, blocks in corners.items():
        for cx in SENSORS:
            try:
                result = oscillation(blocks.elements, blocks.curve_voltage, blocks.curve_current, cx)
                count = (1 << COUNT_LOG2_PERIODS) * CLOCK_HZ / result.f0
                swing = "none" if result.no_peak else f"{2e3 * result.peak:.1f}"
                row = [f"{1e-3 * result.f0:.1f}", f"{count:.0f}", f"{100 * result.epsilon:.2f}",
                       swing, f"{100 * result.thd:.2f}"]
            except ModelError as error:
                row = [f"failed: {error}", "", "", "", ""]
            lines += table_row([corner, f"{1e12 * cx:g}"] + row)
    return lines


def noise_table(corners, folders):
    lines = ["Capacitance noise against conversion length", "--------------------------------------------", "",
             f"At {1e12 * SENSOR:g} pF. The count of 2^k periods must fit {COUNT_BITS} bits, and a longer "
             "conversion overflows, which the table marks.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines += table_row(["k"] + [f"{corner} (fF)" for corner in corners])
    results = {corner: oscillation(blocks.elements, blocks.curve_voltage, blocks.curve_current, SENSOR)
               for corner, blocks in corners.items()}
    for log2_periods in LOG2_PERIODS:
        row = [str(log2_periods)]
        for corner, blocks in corners.items():
            result = results[corner]
            count = (1 << log2_periods) * CLOCK_HZ / result.f0
            try:
                figures = noise_figures(folders[corner], blocks, result, SENSOR, log2_periods)
                cell = f"{figures['cap_noise_ff']:.3g}"
            except (ModelError, ValueError) as error:
                cell = f"failed: {error}"
            if count >= 1 << COUNT_BITS:
                cell += " (overflow)"
            row.append(cell)
        lines += table_row(row)
    return lines


def share_table(corners):
    lines = ["Parts inside the amplitude and THD limits", "------------------------------------------", "",
             f"The dynamic e of a part is taken as normal about the model's nominal value, with the sigma of "
             f"{EPSILON_SIGMA} points that the dynamic bench measured over its slow_cold samples with 4 pF. "
             f"The window runs from the e that gives {AMPLITUDE_LIMITS[0]:g} mVpp to the first e that gives "
             f"{THD_LIMIT:g}% THD or {AMPLITUDE_LIMITS[1]:g} mVpp.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines += table_row(["Corner", "Cx (pF)", "Nominal e (%)", "Lowest e (%)", "Highest e (%)", "Inside (%)"])
    for corner, blocks in corners.items():
        for cx in (2e-12, 3e-12, 4e-12):
            try:
                nominal, low, high = epsilon_window(blocks, cx)
                sigma = EPSILON_SIGMA / 100
                inside = norm.cdf((high - nominal) / sigma) - norm.cdf((low - nominal) / sigma)
                row = [f"{100 * nominal:.2f}", f"{100 * low:.2f}", f"{100 * high:.2f}", f"{100 * inside:.2f}"]
            except (ModelError, ValueError) as error:
                row = [f"failed: {error}", "", "", ""]
            lines += table_row([corner, f"{1e12 * cx:g}"] + row)
    return lines


def table_row(cells):
    return [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the model bench's run folders, one under it for each corner")
    parser.add_argument("output")
    parser.add_argument("--command", default="", help="the command that made the runs, for the record")
    arguments = parser.parse_args()

    folders, corners, failures = {}, {}, []
    for corner in CORNERS:
        folder = Path(arguments.runs) / corner
        try:
            corners[corner] = load(folder)
            folders[corner] = folder
        except (OSError, ValueError) as error:
            failures.append(f"{corner}: {error}")

    lines = ["Model records", "=============", "",
             "These tables are written by ``make model-records`` from the model bench's block runs at each "
             "corner, and are kept out of the sign-off. The jitter is an estimate from small-signal .noise "
             "densities, as in the model bench.", ""]
    if arguments.command:
        lines += [f"Runs: ``{arguments.command}``.", ""]
    if failures:
        lines += ["Corners without block runs:", ""] + [f"- {failure}" for failure in failures] + [""]
    if corners:
        lines += frequency_table(corners) + [""] + noise_table(corners, folders) + [""] + share_table(corners)
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
