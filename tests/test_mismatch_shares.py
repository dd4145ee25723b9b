import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mismatch_shares  # noqa: E402

CELLS = """\
.subckt bias pbias vdd vss
X0 gn gp sp2 sp2 sg13_lv_pmos w=5u l=4u
X1 net_1 gn pbias vss sg13_lv_nmos w=4u l=8u
X2 net_2 gn net_1 vss sg13_lv_nmos w=4u l=8u
X3 n2 gn gn vss sg13_lv_nmos w=4u l=8u
X4 pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=8u
X5 gp sense vss vss sg13_lv_nmos w=0.5u l=5u
X6 su3 vss su4 vdd sg13_lv_pmos w=0.5u l=10u
X7 net_2 vss vss rppd l=111u w=1u b=0
X8 vdd vdd net_3 vdd sg13_lv_pmos w=1.5u l=4u
.ends bias
.subckt mirror_bank pbias t_lim ta_d vdd
X0 t_lim pbias net_9 vdd sg13_lv_pmos w=1.5u l=8u
X1 ta_d pbias vdd vdd sg13_lv_pmos w=1.5u l=8u
X2 net_9 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u
.ends mirror_bank
.subckt core sensor ref ta_d t_lim vdd vss
X0 xdamp_ma xdamp_da xdamp_sa vss sg13_lv_nmos w=4u l=2u
X1 xdamp_me xdamp_dp xdamp_pe vdd sg13_lv_pmos w=1u l=1u
X2 ta_d ref xdamp_da ta_d sg13_lv_pmos w=6u l=0.25u
X3 sensor xlim_da xlim_sc vss sg13_lv_nmos w=2u l=2u
X4 xlim_da sensor t_lim t_lim sg13_lv_pmos w=5u l=1u
X5 sensor xlim_dp xlim_pf vdd sg13_lv_pmos w=1u l=2u
X6 xint_a_mc xint_a_da xint_a_sc vss sg13_lv_nmos w=1u l=0.5u
X7 ref_lim vss cap_cmim l=62u w=62u
.ends core
"""

EXPECTED = {
    ("bias", "X0"): "bias_core", ("bias", "X1"): "bias_feed", ("bias", "X2"): "bias_feed",
    ("bias", "X3"): "bias_mirror", ("bias", "X4"): "bias_diodes", ("bias", "X5"): "startup",
    ("bias", "X6"): "startup", ("bias", "X7"): "rppd", ("bias", "X8"): "bias_diodes",
    ("mirror_bank", "X0"): "bank_lim", ("mirror_bank", "X1"): "bank_rest", ("mirror_bank", "X2"): "bank_lim",
    ("core", "X0"): "damp_nmos_bottoms", ("core", "X1"): "damp_pmos_bottoms", ("core", "X2"): "damp_pair_tops",
    ("core", "X3"): "lim_nmos", ("core", "X4"): "lim_pair", ("core", "X5"): "lim_pmos", ("core", "X6"): "int_a",
}


def devices(text=CELLS):
    return mismatch_shares.read_devices(text.splitlines())


def test_every_device_in_its_group():
    groups = mismatch_shares.classify([device for _, device in devices()])
    assert groups == EXPECTED


def test_capacitor_is_no_device():
    assert ("core", "X7") not in {(device.cell, device.name) for _, device in devices()}


def test_unplaced_device_fails():
    text = CELLS.replace("X6 xint_a_mc xint_a_da xint_a_sc", "X6 mc da sc")
    with pytest.raises(SystemExit, match="no group for X6"):
        mismatch_shares.classify([device for _, device in devices(text)])


def test_switch_off_outside_the_group_only():
    lines = CELLS.splitlines() + ["xload t_cmp t_cmp 0 0 sg13_lv_nmos w=1u l=2u ; bench load"]
    found = mismatch_shares.read_devices(lines)
    groups = mismatch_shares.classify([device for _, device in found])
    out = mismatch_shares.switch_off(lines, found, groups, {"bank_lim"})
    assert out[lines.index("X0 t_lim pbias net_9 vdd sg13_lv_pmos w=1.5u l=8u")].endswith("l=8u")
    assert out[lines.index("X1 ta_d pbias vdd vdd sg13_lv_pmos w=1.5u l=8u")].endswith("mm_ok=0")
    assert out[-1] == "xload t_cmp t_cmp 0 0 sg13_lv_nmos w=1u l=2u mm_ok=0 ; bench load"
    assert sum(line.endswith("mm_ok=0") for line in out) == len(EXPECTED) - 2
    assert not any("cap_cmim" in line and "mm_ok" in line for line in out)


def test_figure_read_once_or_not_at_all():
    assert mismatch_shares.figure_of("g_lim_us = 9.6\nepsilon_pct = 9.33479\n", "epsilon_pct") == 9.33479
    assert mismatch_shares.figure_of("g_lim_us = 9.6\n", "epsilon_pct") is None
    assert mismatch_shares.figure_of("epsilon_pct = 9.x\n", "epsilon_pct") is None
    assert mismatch_shares.figure_of("epsilon_pct = 1\nepsilon_pct = 2\n", "epsilon_pct") is None


def test_sigma_and_root_sum_square():
    assert mismatch_shares.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert mismatch_shares.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(SystemExit):
        mismatch_shares.sigma([1.0])


def write_run(tmp_path, init=True):
    folder = tmp_path / "run" / "spec" / "conductance" / "slow_cold_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("title\n.option seed=1 reltol=1e-4\n.include cells.spice\n.end\n")
    (folder / "cells.spice").write_text(CELLS)
    if init:
        (tmp_path / "run" / "spice").mkdir()
        (tmp_path / "run" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def test_table_from_fake_runs(tmp_path, monkeypatch):
    spread = {"bank_lim": [8.0, 10.0], "bias_core": [9.0, 9.0], "all": [7.0, 11.0]}

    def simulate(self, out, deck, seed, figure):
        assert ".option seed=1 reltol=1e-4" in deck
        return 9.0 if out.name == "none" else spread[out.name][seed - 1]

    monkeypatch.setattr(mismatch_shares.Run, "simulate", simulate)
    run = mismatch_shares.Run(write_run(tmp_path))
    results = mismatch_shares.shares(run, tmp_path / "out", ["bank_lim", "bias_core"], 2, "epsilon_pct", 1)
    text = mismatch_shares.table(results, ["bank_lim", "bias_core"], {"bank_lim": 2, "bias_core": 1})
    assert "bank units of the limiter tail  2        1.414  9.000" in text
    assert "root sum of squares" in text and "all groups" in text and "2.828" in text
    cells = (tmp_path / "out" / "bank_lim" / "cells.spice").read_text().splitlines()
    assert "X0 t_lim pbias net_9 vdd sg13_lv_pmos w=1.5u l=8u" in cells


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch_shares.Run, "simulate", lambda self, out, deck, seed, figure: None if seed == 2 else 9.0)
    run = mismatch_shares.Run(write_run(tmp_path))
    with pytest.raises(SystemExit, match="bank_lim sample 2"):
        mismatch_shares.shares(run, tmp_path / "out", ["bank_lim"], 2, "epsilon_pct", 1)


def test_run_without_spiceinit_fails(tmp_path):
    with pytest.raises(SystemExit, match="spiceinit"):
        mismatch_shares.Run(write_run(tmp_path, init=False))
