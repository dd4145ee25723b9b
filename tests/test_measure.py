import numpy as np
import pytest

from measure.chain import count_error
from measure.vcd import counter_results, read_vcd
from measure.waveform import (WaveformError, amplitude_pp, frequency, read_wrdata,
                              rising_crossings, startup_cycles, thd_percent, hd2_percent,
                              window_mean)

CASES = "tests/cases"
F0 = 500e3


def sine(amplitude=0.05, harmonics=None, periods=60, points=200, offset=0.35, wave=np.sin):
    time = np.arange(periods * points) / (points * F0)
    value = offset + amplitude * wave(2 * np.pi * F0 * time)
    for order, share in (harmonics or {}).items():
        value += share * amplitude * wave(2 * np.pi * order * F0 * time)
    return time, value


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_frequency_and_swing_of_a_known_sine():
    time, value = sine(amplitude=0.05)
    assert frequency(time, value) == pytest.approx(F0, rel=1e-4)
    assert amplitude_pp(time, value) == pytest.approx(0.1, rel=2e-3)


def test_thd_counts_harmonics_two_to_ten_only():
    time, value = sine(harmonics={3: 0.02})
    assert thd_percent(time, value) == pytest.approx(2.0, rel=1e-3)
    time, value = sine(harmonics={2: 0.03, 10: 0.04})
    assert thd_percent(time, value) == pytest.approx(5.0, rel=1e-3)
    time, value = sine(harmonics={11: 0.05})
    assert thd_percent(time, value) < 0.01


def test_hd2_takes_the_second_harmonic_alone():
    time, value = sine(wave=np.cos, harmonics={2: 0.004, 3: 0.007})
    assert hd2_percent(time, value) == pytest.approx(0.4, rel=1e-3)
    time, value = sine(wave=np.cos, harmonics={2: 0.007, 3: 0.004})
    assert hd2_percent(time, value) == pytest.approx(0.7, rel=1e-3)
    time, value = sine(wave=np.cos, harmonics={3: 0.02, 4: 0.01})
    assert hd2_percent(time, value) < 1e-3


def test_hd2_of_a_garbled_or_flat_waveform_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.35\n1e-9 0.36\n2e-9 inf\n")
    with pytest.raises(WaveformError):
        read_wrdata(garbled, 1)
    time = np.linspace(0, 100e-6, 1000)
    with pytest.raises(WaveformError):
        hd2_percent(time, np.full_like(time, 0.35))
    time, value = sine(wave=np.cos, periods=10)
    with pytest.raises(WaveformError):
        hd2_percent(time, value)


def test_rising_crossings_take_the_rising_edge():
    time = np.linspace(0, 1, 11)
    value = np.array([0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 2], dtype=float)
    assert rising_crossings(time, value, 1.5) == pytest.approx([0.15, 0.75])


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-6, 101)
    assert window_mean(time, 2 * time, 2e-6, 6e-6) == pytest.approx(8e-6)


def test_startup_cycles_of_a_growing_sine():
    points = 200
    time = np.arange(300 * points) / (points * F0)
    cycles = time * F0
    envelope = np.minimum(1.0, 0.01 * np.exp(cycles / 10))
    value = 0.35 + 0.05 * envelope * np.sin(2 * np.pi * cycles)
    # 90% of the final swing is reached at 10 ln(90) = 45.0 cycles,
    # and the figure takes the end of that cycle
    assert startup_cycles(time, value) == pytest.approx(46.0, abs=1.0)


def test_wrdata_round_trip(tmp_path):
    time, value = sine()
    path = tmp_path / "wave.txt"
    write_wrdata(path, time, value, 2 * value)
    read_time, (first, second) = read_wrdata(path, 2)
    assert read_time == pytest.approx(time)
    assert second == pytest.approx(2 * first)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-9 nan\n2e-9 0.2\n")
    with pytest.raises(WaveformError):
        read_wrdata(garbled, 1)
    garbled.write_text("0 0.1\nthis is not a number\n")
    with pytest.raises(WaveformError):
        read_wrdata(garbled, 1)
    short = tmp_path / "short.txt"
    time, value = sine()
    write_wrdata(short, time, value)
    with pytest.raises(WaveformError):
        read_wrdata(short, 2)


def test_a_flat_waveform_has_no_frequency():
    time = np.linspace(0, 100e-6, 1000)
    with pytest.raises(WaveformError):
        frequency(time, np.full_like(time, 0.35))


def test_counter_results_from_a_known_vcd():
    results = counter_results(read_vcd(f"{CASES}/counter_two_results.vcd"), width=1)
    assert results == [(pytest.approx(1e-6), 0, 0), (pytest.approx(2e-6), 1, 0)]


def test_counter_reads_the_high_bits(tmp_path):
    changes = read_vcd(f"{CASES}/counter_two_results.vcd")
    for bit in range(21):
        changes.setdefault(f"c{bit}", [(0.0, 0)])
    results = counter_results(changes)
    assert [count for _, count, _ in results] == [256 + 2, 256 + 1]


def test_garbled_or_missing_vcd_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_vcd(tmp_path / "absent.vcd")
    text = open(f"{CASES}/counter_two_results.vcd").read()
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text(text.replace("1%", "q%"))
    with pytest.raises(WaveformError):
        read_vcd(garbled)
    garbled.write_text(text.replace("$timescale 1 ps $end", ""))
    with pytest.raises(WaveformError):
        read_vcd(garbled)


def test_an_unknown_count_bit_fails(tmp_path):
    text = open(f"{CASES}/counter_two_results.vcd").read()
    unknown = tmp_path / "unknown.vcd"
    unknown.write_text(text.replace("1%", "x%"))
    with pytest.raises(WaveformError):
        counter_results(read_vcd(unknown), width=9)


def test_count_error_takes_the_worst_in_either_order():
    period = 2e-6  # 8 periods are 256 counts at 16 MHz
    low_first = [(1e-3, 254, 0), (2e-3, 257, 0)]
    assert count_error(low_first, period, 0) == pytest.approx(2.0)
    assert count_error(low_first[::-1], period, 0) == pytest.approx(2.0)
    assert count_error([(1e-3, 255, 0), (2e-3, 258, 0)], period, 0) == pytest.approx(2.0)
    assert count_error([(1e-3, 258, 0), (2e-3, 255, 0)], period, 0) == pytest.approx(2.0)


def test_count_error_needs_a_steady_result():
    with pytest.raises(WaveformError):
        count_error([(1e-6, 256, 0)], 2e-6, since=1e-3)
    with pytest.raises(WaveformError):
        count_error([(2e-3, 256, 1)], 2e-6, since=1e-3)


def test_settled_tells_a_growing_swing_from_a_steady_one():
    from measure.chain import settled
    time, value = sine()
    assert settled(time, value)
    growing = 0.35 + (value - 0.35) * np.exp(time / 200e-6)
    assert not settled(time, growing)


def chain_inputs(swing, periods=200, decay=None, release=20e-6):
    """Sensor node, supply, ref_lim and tie gate of a chain run with a known swing."""
    time, value = sine(amplitude=swing / 2, periods=periods)
    if decay:
        value = 0.35 + (value - 0.35) * np.exp(-time / decay)
    supply = np.full_like(time, -30e-6)
    ref_lim = np.full_like(time, 0.35)
    tie = np.where(time < release, 1.08, 0.0)
    return time, value, supply, ref_lim, tie


def test_a_decaying_oscillation_gives_its_swing_alone():
    from measure.chain import oscillator_figures
    time, *vectors = chain_inputs(0.05, decay=20e-6)
    values, missing = oscillator_figures(time, *vectors, results=[])
    assert list(values) == ["amplitude_mvpp"]
    assert values["amplitude_mvpp"] < 1e-3
    for name in ("startup_cycles", "thd_pct", "hd2_pct", "frequency_khz"):
        assert "floor" in missing[name]


def test_swing_floor_sits_at_one_millivolt():
    from measure.chain import oscillator_figures
    time, *vectors = chain_inputs(0.95e-3)
    values, missing = oscillator_figures(time, *vectors, results=[])
    assert values["amplitude_mvpp"] == pytest.approx(0.95, rel=1e-2)
    assert {"startup_cycles", "thd_pct", "hd2_pct", "frequency_khz"} <= set(missing)

    time, *vectors = chain_inputs(1.05e-3)
    values, missing = oscillator_figures(time, *vectors, results=[])
    assert values["amplitude_mvpp"] == pytest.approx(1.05, rel=1e-2)
    assert values["frequency_khz"] == pytest.approx(500, rel=1e-3)
    assert values["thd_pct"] < 0.01
    assert values["hd2_pct"] < 0.01
    assert values["startup_cycles"] <= 2
    assert "count_error_lsb" in missing


def test_release_is_the_last_fall_of_the_tie_gate():
    from measure.chain import release_time
    time = np.linspace(0, 100e-6, 1001)
    tie = np.where(time < 30e-6, 1.2, 0.0)
    assert release_time(time, tie) == pytest.approx(30e-6, abs=0.1e-6)
    with pytest.raises(WaveformError):
        release_time(time, np.zeros_like(time))
    with pytest.raises(WaveformError):
        release_time(time, np.full_like(time, 1.2))


def test_follower_lag_takes_the_larger_of_either_sign():
    from measure.chain import follower_lag
    time, sensor = sine(periods=100)
    below = np.where(time < 100e-6, 3e-3, -5e-3)
    assert follower_lag(time, sensor, sensor - below, 10e-6, 2e-6) == pytest.approx(5e-3, rel=1e-3)
    assert follower_lag(time, sensor, sensor + below, 10e-6, 2e-6) == pytest.approx(5e-3, rel=1e-3)
    larger_first = np.where(time < 100e-6, -5e-3, 3e-3)
    assert follower_lag(time, sensor, sensor - larger_first, 10e-6, 2e-6) == pytest.approx(5e-3, rel=1e-3)
    # the ripple at f0 on the node averages out over whole periods
    assert follower_lag(time, sensor, np.full_like(time, 0.35), 0, 2e-6) < 1e-6


def test_follower_lag_starts_at_the_release():
    from measure.chain import follower_lag
    time, sensor = sine(periods=100)
    follower = np.where(time < 50e-6, sensor - 20e-3, sensor - 2e-3)
    assert follower_lag(time, sensor, follower, 50e-6, 2e-6) == pytest.approx(2e-3, rel=1e-3)
    assert follower_lag(time, sensor, follower, 40e-6, 2e-6) == pytest.approx(20e-3, rel=1e-3)


def test_chain_needs_the_follower_and_tie_columns(tmp_path):
    from measure.chain import figures
    time, sensor = sine()
    write_wrdata(tmp_path / "chain_analog.txt", time, sensor, sensor, sensor, sensor)
    (tmp_path / "chain_counter.vcd").write_text(open(f"{CASES}/counter_two_results.vcd").read())
    with pytest.raises(WaveformError):
        figures(tmp_path)
