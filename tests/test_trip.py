"""The trip bench's own measurement, run by ngspice on stand-in circuits with known trip points."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "bench" / "trip.sp"


def bench_parts():
    text = DECK.read_text()
    sources = [line for line in text.splitlines()
               if re.match(r"(\.param|\.csparam|\.option|\.tran|vshift)\s", line)]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return sources, control


def run(tmp_path, up, down, cref_offset=0.0):
    """Figures of the bench's control code on an ideal comparator that rises at up and falls at down.

    The stand-in takes its direction from the slope of the shift, which the bench's ramps set.
    """
    sources, control = bench_parts()
    deck = "\n".join([
        "trip measurement on an ideal comparator",
        "vvdd vdd 0 1.2",
        "vn2 n2 0 0.4",
        "vsensor sensor 0 0.5",
        f"vcref cref n2 {cref_offset}",
        "vlim ref_lim sensor 0",
        *sources,
        "bslope slope 0 v = ddt(v(inp) - v(n2))",
        f"bout out 0 v = 0.6 + 0.6*tanh((v(inp) - v(n2) - (v(slope) > 0 ? {up} : {down}))/1e-4)",
        control,
        ".end",
    ]) + "\n"
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("up, down, distance", [(3e-3, -5e-3, 5.0), (5e-3, -3e-3, 5.0), (7e-3, -2e-3, 7.0)])
def test_known_trip_points(tmp_path, up, down, distance):
    code, figures = run(tmp_path, up, down)
    assert code == 0
    assert figures["trip_distance_mv"] == pytest.approx(distance, abs=0.15)
    assert figures["hysteresis_mv"] == pytest.approx(1e3 * (up - down), abs=0.15)


def test_no_switch_within_the_sweep_fails(tmp_path):
    code, figures = run(tmp_path, 50e-3, -5e-3)
    assert code != 0 and "trip_distance_mv" not in figures


def test_follower_off_its_input_fails(tmp_path):
    code, figures = run(tmp_path, 3e-3, -5e-3, cref_offset=6e-3)
    assert code != 0 and "trip_distance_mv" not in figures


def test_a_fall_alone_fails(tmp_path):
    code, figures = run(tmp_path, 50e-3, 3e-3)
    assert code != 0 and "trip_distance_mv" not in figures
