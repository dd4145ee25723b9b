import os
import stat

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from measure.waveform import WaveformError, thd_percent
from model import noise, spice
from model.bench import transistor_frequency
from model.blocks import read_blocks
from model.oscillator import (Elements, ModelError, describing_gain, ideal_loop, limiter_amplitude,
                              oscillation, sensor_admittance, small_signal, van_der_pol_peak,
                              van_der_pol_thd)

GM = 9.4e-6
C1 = 3.8e-12
C2 = 2.7e-12
CX = 3e-12
SLOPE = 1.2
UT = 0.02585
FREQUENCY = np.geomspace(10, 2e6, 267)


def ideal_elements(gm_a=GM, gm_b=GM, damping=GM, epsilon=0.06, c1=C1, c2=C2, cx=CX, g2=0.0):
    """A loop whose node admittance, with the sensor added back, is damping + jw c1."""
    omega = 2 * np.pi * FREQUENCY
    node = damping + 1j * omega * c1 - sensor_admittance(omega, cx)
    ones = np.ones_like(FREQUENCY, dtype=complex)
    return Elements(frequency=FREQUENCY, node=node, limiter=(1 + epsilon) * damping * ones,
                    follower=0 * ones, int_a=gm_a * ones, int_b=gm_b * ones,
                    n2=g2 + 1j * omega * c2, damping=damping)


def tanh_curve(gm, slope=SLOPE, span=0.3):
    swing = 2 * slope * UT
    voltage = np.linspace(-span, span, 3001)
    return voltage, gm * swing * np.tanh(voltage / swing)


# ideal loop

def test_ideal_loop_frequency():
    f0, _ = small_signal(ideal_elements(), CX)
    assert f0 == pytest.approx(GM / (2 * np.pi * np.sqrt(C1 * C2)), rel=1e-4)


def test_unequal_integrators_frequency():
    f0, _ = small_signal(ideal_elements(gm_a=2 * GM, gm_b=GM), CX)
    assert f0 == pytest.approx(np.sqrt(2) * GM / (2 * np.pi * np.sqrt(C1 * C2)), rel=1e-4)


def test_ideal_loop_quality_and_epsilon():
    elements = ideal_elements(epsilon=0.06)
    result = oscillation(elements, *tanh_curve(1.06 * GM), CX)
    f0, q = ideal_loop(GM, GM, C1, C2, g1=GM)
    assert result.f0 == pytest.approx(f0, rel=1e-4)
    assert result.quality == pytest.approx(q, rel=1e-3)
    assert result.quality == pytest.approx(np.sqrt(C1 / C2), rel=1e-3)
    assert result.epsilon == pytest.approx(0.06, rel=1e-6)


def test_inverted_integrator_has_no_oscillation():
    with pytest.raises(ModelError):
        small_signal(ideal_elements(gm_a=-GM), CX)


def test_loss_at_n2_lowers_epsilon():
    # conductance g2 at n2 costs about (g2 / gm) Q^2 of e
    g2 = 0.01 * GM
    _, lossless = small_signal(ideal_elements(), CX)
    _, lossy = small_signal(ideal_elements(g2=g2), CX)
    assert lossless - lossy == pytest.approx(0.01 * C1 / C2, rel=0.05)


# van der Pol

@pytest.mark.parametrize("epsilon", [0.01, 0.04])
def test_amplitude_of_tanh_limiter(epsilon):
    result = oscillation(ideal_elements(epsilon=epsilon), *tanh_curve((1 + epsilon) * GM), CX)
    expected = van_der_pol_peak(result.epsilon / (1 + epsilon), SLOPE, UT)
    assert result.peak == pytest.approx(expected, rel=0.03)
    assert result.peak == pytest.approx(4 * SLOPE * UT * np.sqrt(epsilon), rel=0.06)


def test_swing_beyond_curve_keeps_frequency():
    result = oscillation(ideal_elements(epsilon=0.5), *tanh_curve(1.5 * GM, span=0.05), CX)
    assert np.isnan(result.peak)
    assert result.no_peak
    assert result.f0 == pytest.approx(GM / (2 * np.pi * np.sqrt(C1 * C2)), rel=1e-4)


def test_describing_gain_of_linear_curve():
    voltage = np.linspace(-0.2, 0.2, 401)
    assert describing_gain(voltage, 5e-6 * voltage, 0.05) == pytest.approx(5e-6, rel=1e-6)


def test_amplitude_beyond_curve_fails():
    with pytest.raises(ModelError):
        limiter_amplitude(*tanh_curve(GM, span=0.05), 0.9)


def test_van_der_pol_thd_formula():
    assert van_der_pol_thd(0.08, 1.0) == pytest.approx(0.01)
    assert van_der_pol_thd(0.08, 2.0) == pytest.approx(0.005)


def test_van_der_pol_thd_against_its_equation():
    # x'' - e (1 - x^2) x' + x = 0 at Q = 1
    epsilon = 0.1
    solution = solve_ivp(lambda t, y: [y[1], epsilon * (1 - y[0] ** 2) * y[1] - y[0]],
                         (0, 400 * np.pi), [2.0, 0.0], max_step=0.02, rtol=1e-9, atol=1e-11)
    thd = thd_percent(solution.t, solution.y[0], periods=40)
    assert thd == pytest.approx(100 * van_der_pol_thd(epsilon, 1.0), rel=0.05)


# noise and counting

def test_quantization_of_known_periods():
    assert noise.quantization(16e6, fraction=0.5) == pytest.approx(0.5 / 16e6)
    assert noise.quantization(16e6, fraction=0.0) == 0
    assert noise.quantization(16e6) == pytest.approx(62.5e-9 / np.sqrt(6))


def test_quantization_by_counting_edges():
    rng = np.random.default_rng(7)
    clock = 16e6
    fraction = 0.3
    period = (1000 + fraction) / clock
    start = rng.uniform(0, 1 / clock, 20000)
    counts = np.floor((start + period) * clock) - np.floor(start * clock)
    error = counts / clock - period
    assert np.sqrt(np.mean(error ** 2)) == pytest.approx(noise.quantization(clock, fraction), rel=0.02)
    periods = (1000 + rng.uniform(0, 1, 20000)) / clock
    counts = np.floor((start + periods) * clock) - np.floor(start * clock)
    error = counts / clock - periods
    assert np.sqrt(np.mean(error ** 2)) == pytest.approx(noise.quantization(clock), rel=0.03)


def test_white_jitter_against_phase_walk():
    # phase of an oscillator kicked by white current through a sinusoidal impulse sensitivity
    rng = np.random.default_rng(3)
    f0, charge, density = 1e6, 1e-13, 1e-22
    steps_per_period, periods, runs = 64, 200, 2000
    step = 1 / (f0 * steps_per_period)
    time = np.arange(steps_per_period * periods) * step
    sensitivity = np.sin(2 * np.pi * f0 * time)
    phase = np.zeros(runs)
    for index in range(len(time)):
        current = rng.normal(0, np.sqrt(density / (2 * step)), runs)
        phase += sensitivity[index] * current * step / charge
    jitter = np.std(phase) / (2 * np.pi * f0)
    assert jitter == pytest.approx(noise.white_jitter(density, charge, f0, periods / f0), rel=0.06)


def test_frequency_noise_fit_and_allan_deviation():
    frequency = np.geomspace(1, 1e4, 21)
    flicker, white = noise.fit_frequency_noise(frequency, 3e-11 / frequency + 2e-15)
    assert flicker == pytest.approx(3e-11, rel=1e-6)
    assert white == pytest.approx(2e-15, rel=1e-6)
    assert noise.allan_deviation(3e-11, 0, 1e-3) == pytest.approx(np.sqrt(2 * np.log(2) * 3e-11))
    assert noise.allan_deviation(0, 2e-15, 1e-3) == pytest.approx(np.sqrt(1e-12))


def test_capacitance_noise_of_quantization_alone():
    # f0 going as Cx^-1/2 makes dT/dCx equal to T / (2 Cx)
    duration = 1e-3
    result = noise.capacitance_noise(duration, duration / (2 * CX), 0.0, 0.0)
    assert result == pytest.approx(2 * CX * 62.5e-9 / np.sqrt(6) / duration, rel=1e-9)


# transient

def sine(frequency, decay=0.0, periods=20, amplitude=0.03):
    time = np.linspace(0, periods / frequency, periods * 200)
    value = 0.35 + amplitude * np.exp(-decay * time * frequency) * np.sin(2 * np.pi * frequency * time)
    return time, value


def write_transient(path, time, value):
    np.savetxt(path, np.column_stack((time, value, time, value)))


def test_transient_frequency(tmp_path):
    write_transient(tmp_path / "transient.txt", *sine(461e3))
    frequency, swing = transistor_frequency(tmp_path / "transient.txt")
    assert frequency == pytest.approx(461e3, rel=1e-4)
    assert swing == pytest.approx(0.06, rel=0.01)


def test_dying_transient_gives_no_frequency(tmp_path):
    write_transient(tmp_path / "transient.txt", *sine(461e3, decay=0.02))
    with pytest.raises(WaveformError):
        transistor_frequency(tmp_path / "transient.txt")


# block runs

LOG = """op_sensor_v = 0.345
op_n2_v = 0.339
op_ref_lim_v = 0.345
op_ref_v = 0.344
tail_a_a = 3.9e-06
tail_b_a = 3.9e-06
trimmed_tail_a_a = 3.978e-06
trimmed_tail_b_a = 3.978e-06
"""


def write_table(path, scale_name, scale, columns):
    with open(path, "w") as out:
        out.write(" ".join([scale_name] + list(columns)) + "\n")
        np.savetxt(out, np.column_stack([scale] + list(columns.values())))


def parts(name, value):
    return {f"{name}_re": np.real(value), f"{name}_im": np.imag(value)}


def write_blocks(folder, elements, cx=CX, residue=0.125):
    omega = 2 * np.pi * FREQUENCY
    node_total = elements.node + sensor_admittance(omega, cx)
    trim = 1 + 0.02 * residue
    write_table(folder / "sensor_driven.txt", "frequency", FREQUENCY,
                {**parts("y11", node_total - elements.limiter), **parts("y21", elements.int_b)})
    write_table(folder / "ref_lim_driven.txt", "frequency", FREQUENCY, parts("y1l", elements.limiter))
    write_table(folder / "n2_driven.txt", "frequency", FREQUENCY,
                {**parts("y22", elements.n2), **parts("y12", -elements.int_a)})
    write_table(folder / "follower.txt", "frequency", FREQUENCY, parts("h", elements.follower))
    write_table(folder / "trimmed_sensor_driven.txt", "frequency", FREQUENCY, parts("y21", trim * elements.int_b))
    write_table(folder / "trimmed_n2_driven.txt", "frequency", FREQUENCY, parts("y12", -trim * elements.int_a))
    write_curve(folder, *tanh_curve(np.real(elements.limiter[0]), span=0.4))


def write_curve(folder, voltage, current):
    # the deck holds ref_lim, ramps it up by 0.4 V and then down to 0.4 V below, and the limiter's
    # output falls as ref_lim rises
    rise = np.linspace(0, 42e-6, 50)
    fall = np.linspace(43e-6, 202e-6, len(voltage))
    time = np.concatenate((rise, fall))
    sweep = np.concatenate((rise / 42e-6 * 0.4, -voltage))
    current = np.concatenate((np.interp(-rise / 42e-6 * 0.4, voltage, current), current)) + 1e-8
    write_table(folder / "limiter_curve.txt", "time", time, {"sweep": sweep, "i_sensor": current})


def test_blocks_read_back(tmp_path):
    elements = ideal_elements()
    write_blocks(tmp_path, elements)
    blocks = read_blocks(tmp_path, LOG, CX)
    f0, epsilon = small_signal(blocks.elements, CX)
    expected_f0, expected_epsilon = small_signal(elements, CX)
    assert f0 == pytest.approx(expected_f0, rel=1e-6)
    assert epsilon == pytest.approx(expected_epsilon, rel=1e-6)
    assert blocks.elements.damping == pytest.approx(GM, rel=1e-6)
    residue_a, residue_b = blocks.residue(f0)
    assert residue_a == pytest.approx(0.125, rel=0.01)
    assert residue_b == pytest.approx(0.125, rel=0.01)
    assert describing_gain(blocks.curve_voltage, blocks.curve_current, 1e-3) == pytest.approx(1.06 * GM, rel=1e-3)


@pytest.mark.parametrize("name", ["sensor_driven.txt", "limiter_curve.txt", "follower.txt"])
def test_missing_block_output_fails(tmp_path, name):
    write_blocks(tmp_path, ideal_elements())
    (tmp_path / name).unlink()
    with pytest.raises(spice.BlockRunError):
        read_blocks(tmp_path, LOG, CX)


def test_garbled_block_output_fails(tmp_path):
    write_blocks(tmp_path, ideal_elements())
    text = (tmp_path / "n2_driven.txt").read_text().splitlines()
    text[5] = text[5].rsplit(" ", 1)[0]
    (tmp_path / "n2_driven.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(spice.BlockRunError):
        read_blocks(tmp_path, LOG, CX)


def test_short_limiter_sweep_fails(tmp_path):
    write_blocks(tmp_path, ideal_elements())
    write_curve(tmp_path, *tanh_curve(GM, span=0.2))
    with pytest.raises(spice.BlockRunError):
        read_blocks(tmp_path, LOG, CX)


def test_wrong_columns_fail(tmp_path):
    write_blocks(tmp_path, ideal_elements())
    write_table(tmp_path / "follower.txt", "frequency", FREQUENCY, parts("y1l", ideal_elements().follower))
    with pytest.raises(spice.BlockRunError):
        read_blocks(tmp_path, LOG, CX)


def test_limiter_curve_of_wrong_sign_fails(tmp_path):
    write_blocks(tmp_path, ideal_elements())
    voltage, current = tanh_curve(GM, span=0.4)
    write_curve(tmp_path, voltage, -current)
    with pytest.raises(spice.BlockRunError):
        read_blocks(tmp_path, LOG, CX)


@pytest.mark.parametrize("line", ["tail_b_a = 3.9e-06", "op_n2_v = 0.339"])
def test_missing_log_figure_fails(tmp_path, line):
    write_blocks(tmp_path, ideal_elements())
    with pytest.raises(spice.BlockRunError):
        read_blocks(tmp_path, LOG.replace(line, ""), CX)


def test_nan_log_figure_fails(tmp_path):
    write_blocks(tmp_path, ideal_elements())
    with pytest.raises(spice.BlockRunError):
        read_blocks(tmp_path, LOG.replace("tail_a_a = 3.9e-06", "tail_a_a = nan"), CX)


def fake_ngspice(folder, monkeypatch, output, code=0, warning=""):
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\nprintf '%s\\n' '{warning}' >&2\nprintf '%s\\n' '{output}'\nexit {code}\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    deck = folder / "deck.sp"
    deck.write_text("title\n.end\n")
    return deck


def test_run_returns_log(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "f0 = 1")
    assert "f0 = 1" in spice.run(deck)


@pytest.mark.parametrize("output, code", [("Transient op started", 0), ("Error: no such vector", 0),
                                          ("doAnalyses: TRAN:  Timestep too small", 0), ("f0 = 1", 1)])
def test_failed_run_raises(tmp_path, monkeypatch, output, code):
    deck = fake_ngspice(tmp_path, monkeypatch, output, code)
    with pytest.raises(spice.BlockRunError):
        spice.run(deck)


def test_warnings_stay_out_of_the_figures(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "op_n2_v = 0.339", warning="Warning: singular matrix")
    assert spice.figures(spice.run(deck), ["op_n2_v"]) == {"op_n2_v": 0.339}


def test_voiding_warning_raises(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "f0 = 1", warning="doAnalyses: TRAN:  Timestep too small")
    with pytest.raises(spice.BlockRunError):
        spice.run(deck)
