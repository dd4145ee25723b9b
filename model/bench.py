"""The model bench: block runs at the corner, the model, and the transistor-level frequency it is judged by."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.waveform import WaveformError, cycle_swings, read_wrdata, steady_cycles

from . import noise, spice
from .blocks import read_blocks
from .oscillator import ModelError, oscillation

SENSOR = 3e-12
LOG2_PERIODS = 9
TRANSIENT_STOP = "40u"
TRANSIENT_PERIODS = 10
# a kicked oscillator whose swing falls by more than this over the measured periods has not started
DECAY_LIMIT = 0.95
SWING_FLOOR = 5e-3


def conversion_time(blocks, cx, log2_periods=LOG2_PERIODS):
    result = oscillation(blocks.elements, blocks.curve_voltage, blocks.curve_current, cx)
    return (1 << log2_periods) / result.frequency


def time_slope(blocks, cx, step=0.05e-12, log2_periods=LOG2_PERIODS):
    """dT/dCx of the conversion time from the model, by a central difference."""
    return (conversion_time(blocks, cx + step, log2_periods)
            - conversion_time(blocks, cx - step, log2_periods)) / (2 * step)


def frequency_noise_expression(blocks, f0):
    """Fractional change of f0 from the integrator tails: half the sum of each gm's, as f0 goes as sqrt(gm_a gm_b)."""
    residue_a, residue_b = blocks.residue(f0)
    return (f"0.5*({residue_a:.6g}*(i(vm_ta_a)+i(vm_tb_a))/{blocks.tail_a:.6g}"
            f"+{residue_b:.6g}*(i(vm_ta_b)+i(vm_tb_b))/{blocks.tail_b:.6g})")


def transistor_frequency(path, periods=TRANSIENT_PERIODS):
    """Frequency of the kicked oscillator over its last whole periods, if it holds its swing."""
    time, (sensor, _) = read_wrdata(path, 2)
    edges, _ = steady_cycles(time, sensor, periods)
    swings = cycle_swings(time, sensor, edges)
    if swings.mean() < SWING_FLOOR:
        raise WaveformError(f"the sensor node swings {1e3 * swings.mean():.3g} mVpp after the kick")
    if swings[-1] < DECAY_LIMIT * swings[0]:
        raise WaveformError(f"the swing falls from {1e3 * swings[0]:.3g} to {1e3 * swings[-1]:.3g} mVpp "
                            f"over {periods} periods, so the oscillation dies out")
    return periods / (edges[-1] - edges[0]), swings.mean()


def cpu_seconds(log_text):
    match = re.search(r"Total elapsed time \(seconds\) =\s*([0-9.]+)", log_text)
    return float(match.group(1)) if match else float("nan")


def run_model(folder, header, netlist, cx=SENSOR, log2_periods=LOG2_PERIODS, clock_hz=noise.CLOCK_HZ):
    folder = Path(folder)
    seconds = {}

    deck = spice.write_deck("blocks", folder, header, netlist)
    text = spice.run(deck)
    seconds["blocks"] = cpu_seconds(text)
    blocks = read_blocks(folder, text, cx)
    result = oscillation(blocks.elements, blocks.curve_voltage, blocks.curve_current, cx)

    deck = spice.write_deck("noise", folder, header, netlist,
                            fm=frequency_noise_expression(blocks, result.frequency),
                            fstart=f"{0.9 * result.frequency:.6g}", fstop=f"{1.1 * result.frequency:.6g}")
    text = spice.run(deck)
    seconds["noise"] = cpu_seconds(text)
    scale, white = spice.table(folder / "white.txt", ["inoise_spectrum", "onoise_spectrum"])
    current_density = np.interp(result.frequency, scale, white["inoise_spectrum"]) ** 2
    scale, flicker = spice.table(folder / "flicker.txt", ["onoise_spectrum"])
    low = scale <= 10e3
    h_flicker, h_white = noise.fit_frequency_noise(scale[low], flicker["onoise_spectrum"][low] ** 2)

    deck = spice.write_deck("transient", folder, header, netlist, tstop=TRANSIENT_STOP)
    text = spice.run(deck)
    seconds["transient"] = cpu_seconds(text)
    measured, swing = transistor_frequency(folder / "transient.txt")

    duration = (1 << log2_periods) / result.frequency
    charge = blocks.elements.node_capacitance(result.frequency, cx) * result.peak
    white_time = noise.white_jitter(current_density, charge, result.frequency, duration)
    deviation = noise.allan_deviation(h_flicker, h_white, duration)
    slope = time_slope(blocks, cx, log2_periods=log2_periods)
    capacitance = noise.capacitance_noise(duration, slope, white_time, deviation, clock_hz)
    residue_a, residue_b = blocks.residue(result.frequency)

    return {
        "f0_khz": 1e-3 * result.f0,
        "model_frequency_khz": 1e-3 * result.frequency,
        "transistor_frequency_khz": 1e-3 * measured,
        "transistor_swing_mvpp": 1e3 * swing,
        "dynamic_epsilon_pct": 100 * result.epsilon,
        "quality": result.quality,
        "amplitude_mvpp": 2e3 * result.peak,
        "thd_pct": 100 * result.thd,
        "gm_a_us": 1e6 * abs(blocks.elements.at("int_a", result.frequency)),
        "gm_b_us": 1e6 * abs(blocks.elements.at("int_b", result.frequency)),
        "gm_lim_us": 1e6 * abs(blocks.elements.at("limiter", result.frequency)),
        "g_damp_us": 1e6 * blocks.elements.damping,
        "g_n2_ns": 1e9 * np.real(blocks.elements.at("n2", result.frequency)),
        "c_sensor_pf": 1e12 * blocks.elements.node_capacitance(result.frequency, cx),
        "c_n2_pf": 1e12 * np.imag(blocks.elements.at("n2", result.frequency)) / (2 * np.pi * result.frequency),
        "residue_a": residue_a,
        "residue_b": residue_b,
        "noise_current_pa_rthz": 1e12 * np.sqrt(current_density),
        "white_jitter_ns": 1e9 * white_time,
        "flicker_jitter_ns": 1e9 * deviation * duration,
        "quantization_ns": 1e9 * noise.quantization(clock_hz),
        "conversion_us": 1e6 * duration,
        "cap_noise_ff": 1e15 * capacitance,
        "frequency_error_pct": 100 * abs(result.frequency / measured - 1),
    }, seconds


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        values, seconds = run_model(folder, header, netlist)
    except (spice.BlockRunError, ModelError, WaveformError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("model: jitter is an estimate from small-signal .noise densities (white through a sinusoidal "
          "impulse sensitivity, tail-current flicker through the residue of gm), not a transient noise run",
          file=sys.stderr)
    print("model: ngspice seconds " + ", ".join(f"{name} {value:.1f}" for name, value in seconds.items()),
          file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
