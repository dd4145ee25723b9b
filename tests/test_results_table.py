import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

SPECS = {"amplitude": {"figure": "chain.amplitude_mvpp", "unit": "mVpp", "min": 30, "max": 200},
         "epsilon": {"figure": "conductance.epsilon_pct", "unit": "%", "min": 3, "max": 12}}


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_and_highest_in_either_order(tmp_path, order):
    lines = ["amplitude,slow_cold cx=4p,49.5,mVpp,schematic", "amplitude,typ cx=3p,72.2,mVpp,schematic",
             "amplitude,fast_hot cx=2p,94.3,mVpp,schematic"][::order]
    table = results_table.readme_table(SPECS, results_table.read_values(write(tmp_path, lines)))
    assert "| amplitude | 49.5 (slow_cold cx=4p) | 94.3 (fast_hot cx=2p) | mVpp | 30 to 200 | 3 |" in table


def test_datasheet_typical_and_mean_of_samples(tmp_path):
    lines = ["amplitude,slow_cold cx=4p,49.5,mVpp,schematic", "amplitude,typ cx=3p,72.2,mVpp,schematic",
             "epsilon,slow_cold sample 1,6,%,schematic", "epsilon,slow_cold sample 2,10,%,schematic"]
    table = results_table.datasheet_table(SPECS, results_table.read_values(write(tmp_path, lines)), "test run")
    assert "   * - amplitude\n     - 49.5\n     - 72.2\n     - 72.2\n" in table
    assert "   * - epsilon\n     - 6\n     - 8 (mean)\n     - 10\n" in table


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.read_values(write(tmp_path, ["amplitude,typ cx=3p,7x.2,mVpp,schematic"]))


def test_empty_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.read_values(write(tmp_path, []))
