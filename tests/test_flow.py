import json

import pytest

from measure.flow import FlowError, drc_violations, figures, main, read_figures, total_power_uw, worst

DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:clknet_4_12_0_clk net:VSS
\tbbox = (129.4600, 155.6750) - (129.4950, 155.9650) on Layer Metal1
violation type: Min Area
\tsrcs: net:_069_
\tbbox = (163.0950, 67.0550) - (163.3050, 67.3450) on Layer Metal1
"""


def write_run(folder, slow_setup=11.1, fast_hold=0.11, drc="", antenna_nets=0):
    (folder / "slow.txt").write_text(f"setup_slack_ns = {slow_setup}\nhold_slack_ns = 0.27\n")
    (folder / "fast.txt").write_text(f"setup_slack_ns = 11.9\nhold_slack_ns = {fast_hold}\n")
    (folder / "layout.txt").write_text(
        f"antenna_nets = {antenna_nets}\ncell_count = 567\ncell_area_um2 = 8680.0896\n"
        "core_area_um2 = 25681.0176\ndie_area_um2 = 38866.151025\n")
    (folder / "layout_drc.rpt").write_text(drc)
    (folder / "typ_power.json").write_text(json.dumps({"Total": {"total": 1.32e-4}}))


def test_figures_of_a_clean_run(tmp_path):
    write_run(tmp_path)
    values = figures(tmp_path)
    assert values["route_violations"] == "0"
    assert values["setup_slack_ns"] == "11.100"
    assert values["hold_slack_ns"] == "0.110"
    assert values["power_uw"] == "132.0"
    assert values["area_um2"] == "8680.1"
    assert values["cell_count"] == "567"


def test_violations_add_drc_markers_and_antenna_nets(tmp_path):
    write_run(tmp_path, drc=DRC_REPORT, antenna_nets=3)
    assert figures(tmp_path)["route_violations"] == "5"


@pytest.mark.parametrize("slow, fast, expected", [(-0.2, 0.3, -0.2), (0.3, -0.2, -0.2)])
def test_worst_takes_either_corner(slow, fast, expected):
    corners = {"slow": {"hold_slack_ns": slow}, "fast": {"hold_slack_ns": fast}}
    assert worst(corners, "hold_slack_ns") == expected


def test_worst_needs_every_corner():
    with pytest.raises(FlowError):
        worst({"slow": {"hold_slack_ns": 0.2}, "fast": {}}, "hold_slack_ns")


def test_read_figures(tmp_path):
    path = tmp_path / "slow.txt"
    path.write_text("setup_slack_ns = 11.110431\nhold_slack_ns = -0.05\n")
    assert read_figures(path) == {"setup_slack_ns": 11.110431, "hold_slack_ns": -0.05}


@pytest.mark.parametrize("text", ["", "setup_slack_ns = \n", "setup_slack_ns 1.0\n",
                                  "hold slack = 0.1\n", "setup_slack_ns = 1e+30\n",
                                  "setup_slack_ns = nan\n"])
def test_read_figures_refuses_garbled_or_infinite(tmp_path, text):
    path = tmp_path / "slow.txt"
    path.write_text(text)
    with pytest.raises(FlowError):
        read_figures(path)


def test_drc_violations(tmp_path):
    path = tmp_path / "drc.rpt"
    path.write_text(DRC_REPORT)
    assert drc_violations(path) == 2
    path.write_text("")
    assert drc_violations(path) == 0


@pytest.mark.parametrize("text", ["\tsrcs: net:a\n", "Error: check failed\n"])
def test_drc_violations_refuses_garbled(tmp_path, text):
    path = tmp_path / "drc.rpt"
    path.write_text(text)
    with pytest.raises(FlowError):
        drc_violations(path)


@pytest.mark.parametrize("text", ["", "{}", '{"Total": {"total": "-nan"}}', '{"Total": {"total": 0}}'])
def test_power_refuses_garbled(tmp_path, text):
    path = tmp_path / "typ_power.json"
    path.write_text(text)
    with pytest.raises(FlowError):
        total_power_uw(path)


@pytest.mark.parametrize("name", ["slow.txt", "fast.txt", "layout.txt", "layout_drc.rpt", "typ_power.json"])
def test_a_missing_report_fails_and_prints_no_figures(tmp_path, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert main(["flow", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out
