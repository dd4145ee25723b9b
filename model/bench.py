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
    return (1 << log2_periods) / result.f0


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


def noise_figures(folder, blocks, result, cx=SENSOR, log2_periods=LOG2_PERIODS, clock_hz=noise.CLOCK_HZ):
    """Jitter and capacitance noise of one conversion of 2^log2_periods periods, from the noise deck's outputs."""
    folder = Path(folder)
    scale, white = spice.table(folder / "white.txt", ["inoise_spectrum", "onoise_spectrum"])
    if not scale[0] <= result.f0 <= scale[-1]:
        raise ModelError(f"the noise run spans {scale[0]:.4g} to {scale[-1]:.4g} Hz, without f0")
    current_density = np.interp(result.f0, scale, white["inoise_spectrum"]) ** 2
    scale, flicker = spice.table(folder / "flicker.txt", ["onoise_spectrum"])
    low = scale <= 10e3
    h_flicker, h_white = noise.fit_frequency_noise(scale[low], flicker["onoise_spectrum"][low] ** 2)

    duration = (1 << log2_periods) / result.f0
    charge = blocks.elements.node_capacitance(result.f0, cx) * result.peak
    white_time = noise.white_jitter(current_density, charge, result.f0, duration)
    deviation = noise.allan_deviation(h_flicker, h_white, duration)
    slope = time_slope(blocks, cx, log2_periods=log2_periods)
    return {
        "amplitude_mvpp": 2e3 * result.peak,
        "noise_current_pa_rthz": 1e12 * np.sqrt(current_density),
        "white_jitter_ns": 1e9 * white_time,
        "flicker_jitter_ns": 1e9 * deviation * duration,
        "quantization_ns": 1e9 * noise.quantization(clock_hz),
        "conversion_us": 1e6 * duration,
        "cap_noise_ff": 1e15 * noise.capacitance_noise(duration, slope, white_time, deviation, clock_hz),
    }


def run_model(folder, header, netlist, cx=SENSOR, log2_periods=LOG2_PERIODS, clock_hz=noise.CLOCK_HZ):
    folder = Path(folder)
    seconds = {}

    deck = spice.write_deck("blocks", folder, header, netlist)
    text = spice.run(deck)
    seconds["blocks"] = cpu_seconds(text)
    blocks = read_blocks(folder, text, cx)
    result = oscillation(blocks.elements, blocks.curve_voltage, blocks.curve_current, cx)

    deck = spice.write_deck("noise", folder, header, netlist,
                            fm=frequency_noise_expression(blocks, result.f0),
                            fstart=f"{0.9 * result.f0:.6g}", fstop=f"{1.1 * result.f0:.6g}")
    text = spice.run(deck)
    seconds["noise"] = cpu_seconds(text)

    deck = spice.write_deck("transient", folder, header, netlist, tstop=TRANSIENT_STOP)
    text = spice.run(deck)
    seconds["transient"] = cpu_seconds(text)
    measured, swing = transistor_frequency(folder / "transient.txt")

    residue_a, residue_b = blocks.residue(result.f0)
    values = {
        "f0_khz": 1e-3 * result.f0,
        "transistor_frequency_khz": 1e-3 * measured,
        "transistor_swing_mvpp": 1e3 * swing,
        "dynamic_epsilon_pct": 100 * result.epsilon,
        "quality": result.quality,
        "thd_pct": 100 * result.thd,
        "gm_a_us": 1e6 * abs(blocks.elements.at("int_a", result.f0)),
        "gm_b_us": 1e6 * abs(blocks.elements.at("int_b", result.f0)),
        "gm_lim_us": 1e6 * abs(blocks.elements.at("limiter", result.f0)),
        "g_damp_us": 1e6 * blocks.elements.damping,
        "g_n2_ns": 1e9 * np.real(blocks.elements.at("n2", result.f0)),
        "c_sensor_pf": 1e12 * blocks.elements.node_capacitance(result.f0, cx),
        "c_n2_pf": 1e12 * np.imag(blocks.elements.at("n2", result.f0)) / (2 * np.pi * result.f0),
        "residue_a": residue_a,
        "residue_b": residue_b,
        "frequency_error_pct": 100 * abs(result.f0 / measured - 1),
    }
    missing = {}
    if result.no_peak:
        for name in ("amplitude_mvpp", "white_jitter_ns", "cap_noise_ff"):
            missing[name] = result.no_peak
        return values, missing, seconds

    values.update(noise_figures(folder, blocks, result, cx, log2_periods, clock_hz))
    return values, missing, seconds


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        values, missing, seconds = run_model(folder, header, netlist)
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
    for name, reason in missing.items():
        print(f"model: no {name}: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
