import numpy as np
import pytest

from measure.harmonics import (LEVELS, N2_PINS, NODES, SENSOR_PINS, analyse, main, report,
                               shares, sources)
from measure.waveform import WaveformError

F0 = 460e3
DELAY = 0.3e-6


def wave(time, terms, offset=0.0):
    """Sum of cosines a cos(k w (t - DELAY) + phase) for (k, a, phase) in terms."""
    angle = 2 * np.pi * F0 * (time - DELAY)
    return offset + sum(a * np.cos(k * angle + phase) for k, a, phase in terms)


def write(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


SENSOR = [(1, 0.035, 0.0), (2, 0.14e-3, -1.0)]


def bench_files(folder, int_b_out=((1, 2e-6, 0.0), (2, 30e-9, 0.5)), periods=40, points=200):
    time = np.arange(periods * points) / (points * F0)
    sensor = wave(time, SENSOR, 0.27)
    n2 = wave(time, [(1, 0.05, np.pi / 2)], 0.27)
    nodes = [sensor, n2] + [np.full_like(time, 0.27)] * (len(NODES) - 2)
    sensor_pins = [np.zeros_like(time) for _ in SENSOR_PINS]
    sensor_pins[SENSOR_PINS.index("int_a_out")] = wave(time, [(1, 1.5e-6, 1.0), (2, 4e-9, -2.0)])
    n2_pins = [np.zeros_like(time) for _ in N2_PINS]
    n2_pins[N2_PINS.index("int_b_out")] = wave(time, int_b_out)
    n2_pins[N2_PINS.index("c2")] = -wave(time, int_b_out)
    levels = {"vdd": np.full_like(time, 1.08)}
    for cell, out, room in (("int_a", sensor, 0.15), ("int_b", n2, 0.2), ("damp", sensor, 0.1)):
        levels.update({f"{cell}_tail_a": out + 0.45, f"{cell}_tail_b": np.full_like(time, 0.72),
                       f"{cell}_da": out + 0.3, f"{cell}_db": np.full_like(time, 0.62),
                       f"{cell}_mc": out - room, f"{cell}_mf": out + 0.6})
    levels["int_b_mc"] = n2 - 0.03 - 0.02 * np.cos(2 * np.pi * F0 * time)
    write(folder / "harmonics_nodes.txt", time, nodes)
    write(folder / "harmonics_sensor.txt", time, sensor_pins)
    write(folder / "harmonics_n2.txt", time, n2_pins)
    write(folder / "harmonics_levels.txt", time, [levels[name] for name in LEVELS])
    return time


def test_harmonics_take_magnitude_and_phase_against_the_sensor_fundamental(tmp_path):
    bench_files(tmp_path)
    result = analyse(tmp_path)
    assert result["f0"] == pytest.approx(F0, rel=1e-4)

    int_b = result["n2"]["int_b_out"]
    assert abs(int_b[1]) == pytest.approx(2e-6, rel=1e-3)
    assert abs(int_b[2]) == pytest.approx(30e-9, rel=1e-3)
    assert np.angle(int_b[2]) == pytest.approx(0.5, abs=1e-3)

    int_a = result["sensor"]["int_a_out"]
    assert abs(int_a[2]) == pytest.approx(4e-9, rel=1e-3)
    assert np.angle(int_a[1]) == pytest.approx(1.0, abs=1e-3)
    assert np.angle(int_a[2]) == pytest.approx(-2.0, abs=1e-3)

    sensor = result["nodes"]["sensor"]
    assert np.angle(sensor[1]) == pytest.approx(0.0, abs=1e-6)
    assert abs(sensor[2]) == pytest.approx(0.14e-3, rel=1e-3)
    assert np.angle(result["nodes"]["n2"][1]) == pytest.approx(np.pi / 2, abs=1e-3)


def test_a_sign_swap_shows_as_half_a_turn(tmp_path):
    bench_files(tmp_path, int_b_out=((1, -2e-6, 0.0), (2, -30e-9, 0.5)))
    int_b = analyse(tmp_path)["n2"]["int_b_out"]
    assert np.angle(int_b[2]) == pytest.approx(0.5 - np.pi, abs=1e-3)
    assert abs(np.angle(int_b[1])) == pytest.approx(np.pi, abs=1e-3)


def test_report_sums_the_currents_into_n2_and_prints_figures(tmp_path):
    bench_files(tmp_path)
    lines = report(tmp_path)
    total = [line for line in lines if line.startswith("sum") and "leading" not in line][-1]
    assert float(total.split()[1]) < 1e-6
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["sensor_hd2_pct"]) == pytest.approx(0.4, rel=1e-3)
    assert float(figures["n2_hd2_pct"]) < 1e-3
    parts = shares(sources(analyse(tmp_path)))[1]
    int_a, int_b = parts[("sensor", "int_a_out")], parts[("n2", "int_b_out")]
    assert float(figures["int_a_share_pct"]) == pytest.approx(100 * int_a, rel=1e-3)
    assert float(figures["int_b_share_pct"]) == pytest.approx(100 * int_b, rel=1e-3)
    assert float(figures["int_b_nmos_room_mv"]) == pytest.approx(10, abs=0.1)
    assert float(figures["least_pair_room_mv"]) == pytest.approx(100, abs=0.1)


def test_sources_take_out_the_input_s_own_second_harmonic(tmp_path):
    bench_files(tmp_path)
    rows = sources(analyse(tmp_path))
    own, equivalent = rows[("n2", "int_b_out")]
    expected = 30e-9 * np.exp(0.5j) - 2e-6 / 0.035 * 0.14e-3 * np.exp(-1.0j)
    assert abs(own - expected) < 1e-3 * abs(expected)
    referred = expected * 0.5 * 0.05 / 0.035 * np.exp(-0.5j * np.pi)
    assert abs(equivalent - referred) < 1e-3 * abs(expected)

    own, equivalent = rows[("sensor", "int_a_out")]
    expected = 4e-9 * np.exp(-2.0j)
    assert abs(own - expected) < 1e-3 * abs(expected)
    assert equivalent == own

    linear = [(order, -10e-6 * amplitude, phase) for order, amplitude, phase in SENSOR]
    bench_files(tmp_path, int_b_out=linear)
    result = analyse(tmp_path)
    assert abs(result["n2"]["int_b_out"][2]) == pytest.approx(1.4e-9, rel=1e-3)
    assert abs(sources(result)[("n2", "int_b_out")][0]) < 1e-3 * 1.4e-9


def test_shares_add_to_one_and_follow_the_sum(tmp_path):
    bench_files(tmp_path)
    rows = sources(analyse(tmp_path))
    total, parts = shares(rows)
    assert sum(parts.values()) == pytest.approx(1.0, abs=1e-9)
    assert abs(total - sum(equivalent for _, equivalent in rows.values())) < 1e-15
    assert parts[("sensor", "fol_inp")] == pytest.approx(0.0, abs=1e-6)


def test_room_is_the_least_over_the_window(tmp_path):
    bench_files(tmp_path)
    rows = analyse(tmp_path)["headroom"]
    assert rows["int_b"]["nmos"] == pytest.approx(0.01, abs=1e-4)
    assert rows["int_b"]["pmos"] == pytest.approx(0.6, abs=1e-9)
    assert rows["int_a"]["nmos"] == pytest.approx(0.15, abs=1e-9)
    assert rows["damp"]["nmos"] == pytest.approx(0.1, abs=1e-9)
    assert rows["int_a"]["pair"] == pytest.approx(0.1, abs=1e-9)
    assert rows["int_a"]["bank"] == pytest.approx(1.08 - 0.27 - 0.035 - 0.45, abs=1e-4)
    assert rows["int_b"]["bank"] == pytest.approx(1.08 - 0.27 - 0.05 - 0.45, abs=1e-4)


def test_missing_or_garbled_files_fail(tmp_path, monkeypatch, capsys):
    bench_files(tmp_path)
    (tmp_path / "harmonics_levels.txt").unlink()
    with pytest.raises(WaveformError):
        analyse(tmp_path)

    bench_files(tmp_path)
    lines = (tmp_path / "harmonics_n2.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[1], "nan", 1)
    (tmp_path / "harmonics_n2.txt").write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        analyse(tmp_path)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    assert "harmonics:" in capsys.readouterr().err


def test_files_on_different_time_scales_fail(tmp_path):
    time = bench_files(tmp_path)
    columns = np.loadtxt(tmp_path / "harmonics_sensor.txt")
    columns[:, 0::2] = columns[:, 0::2] + 1e-9
    np.savetxt(tmp_path / "harmonics_sensor.txt", columns)
    assert len(time) == len(columns)
    with pytest.raises(WaveformError):
        analyse(tmp_path)


def test_too_few_periods_fail(tmp_path):
    bench_files(tmp_path, periods=15)
    with pytest.raises(WaveformError):
        analyse(tmp_path)
