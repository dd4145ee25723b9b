import struct

import pytest

from scripts import plots
from scripts.plots import PlotError

POST_LOG = """chain: the start-up ties let go at 38.6 us
startup_cycles = 44.1486
amplitude_mvpp = 72.1738
thd_pct = 0.825163
frequency_khz = 458.972
"""

VALUES = """row,where,value,unit,netlist
epsilon,slow_hot sample 2,8.25669,%,schematic
epsilon,slow_hot sample 1,7.69521,%,schematic
epsilon,slow_cold sample 1,9.36,%,schematic
dynamic_epsilon,slow_cold cx=4p sample 7,3.57518,%,schematic
frequency,typ cx=3p,458.972,kHz,schematic
"""


def chain_run(run, corner="typ", cx="3p", text=POST_LOG):
    folder = run / "chain" / f"{corner}_cx_{cx}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    return run


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# readers

def test_post_log_known_answer(tmp_path):
    text = POST_LOG + "chain: no count_error_lsb: no counter result in steady oscillation\n"
    run = chain_run(tmp_path, text=text)
    assert plots.chain_value(run, "typ", "3p", "frequency_khz") == 458.972
    assert plots.chain_value(run, "typ", "3p", "amplitude_mvpp") == 72.1738
    with pytest.raises(PlotError, match="no count_error_lsb: no counter result"):
        plots.chain_value(run, "typ", "3p", "count_error_lsb")
    with pytest.raises(PlotError, match="no idd_ua"):
        plots.chain_value(run, "typ", "3p", "idd_ua")


def test_values_known_answer(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    values = plots.read_values(tmp_path)
    assert values["frequency"] == [("typ cx=3p", 458.972)]

    groups = plots.samples(values, "epsilon")
    numbers, epsilon = groups["slow_hot"]
    assert list(numbers) == [1, 2]
    assert list(epsilon) == [7.69521, 8.25669]
    assert list(groups["slow_cold"][1]) == [9.36]
    assert list(plots.samples(values, "dynamic_epsilon")["slow_cold cx=4p"][0]) == [7]
    assert plots.sample_label("slow_cold cx=4p", 63, 64) == "slow_cold, 4 pF (63 of 64)"

    with pytest.raises(PlotError, match="names no sample"):
        plots.samples(values, "frequency")
    with pytest.raises(PlotError, match="no thd row"):
        plots.samples(values, "thd")


def test_deck_parameters_take_the_last_definition(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\n.param cx=2p\n.param ramp=10u\n.param cx=3p\n.param vdd=1.2\n")
    parameters = plots.deck_parameters(deck)
    assert parameters["cx"] == pytest.approx(3e-12)
    assert parameters["ramp"] == pytest.approx(10e-6)
    assert parameters["vdd"] == 1.2
    deck.write_text(".param ramp=10x\n")
    with pytest.raises(PlotError, match="line 1: '10x' is not a SPICE number"):
        plots.deck_parameters(deck)


# failures

def test_missing_chain_run(tmp_path):
    chain_run(tmp_path)
    with pytest.raises(PlotError, match="no chain run at slow_cold with 4 pF"):
        plots.chain_value(tmp_path, "slow_cold", "4p", "frequency_khz")
    (tmp_path / "chain" / "typ_cx_3p" / "post.log").unlink()
    with pytest.raises(PlotError, match="post.log"):
        plots.chain_value(tmp_path, "typ", "3p", "frequency_khz")


def test_garbled_figure(tmp_path):
    run = chain_run(tmp_path, text=POST_LOG.replace("458.972", "45#.972"))
    with pytest.raises(PlotError, match="line 5: '45#.972' is not a number"):
        plots.chain_value(run, "typ", "3p", "frequency_khz")

    run = chain_run(tmp_path, corner="fast_hot", text=POST_LOG.replace("thd_pct = ", "thd_pct: "))
    with pytest.raises(PlotError, match="line 4: unreadable line"):
        plots.chain_value(run, "fast_hot", "3p", "frequency_khz")

    run = chain_run(tmp_path, corner="slow_hot", text=POST_LOG.replace("458.972", "nan"))
    with pytest.raises(PlotError, match="not finite"):
        plots.chain_value(run, "slow_hot", "3p", "frequency_khz")


@pytest.mark.parametrize("line, message", [
    ("epsilon,slow_hot sample 3,7.6x,%,schematic", "line 7: '7.6x' is not a number"),
    ("epsilon,slow_hot sample 3", "line 7: 2 fields"),
    ("epsilon,slow_hot sample 3,inf,%,schematic", "line 7: inf is not finite"),
])
def test_garbled_value(tmp_path, line, message):
    (tmp_path / "values.csv").write_text(VALUES + line + "\n")
    with pytest.raises(PlotError, match=message):
        plots.read_values(tmp_path)


def test_values_need_their_header(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.split("\n", 1)[1])
    with pytest.raises(PlotError, match="header"):
        plots.read_values(tmp_path)


def test_missing_run_folder_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main([str(tmp_path / "absent"), "--run", "test run", "--out", str(out)]) == 1
    assert "no such run folder" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_every_plot_fails_on_an_empty_run(tmp_path, capsys):
    run, out = tmp_path / "spec", tmp_path / "doc"
    run.mkdir()
    out.mkdir()
    assert plots.main([str(run), "--run", "test run", "--out", str(out)]) == 1
    errors = capsys.readouterr().err
    for name in plots.PLOTS:
        assert f"plots: {name}: " in errors
    assert not list(out.iterdir())


# a plot from a small run

def test_frequency_plot(tmp_path):
    run, out = tmp_path / "spec", tmp_path / "doc"
    out.mkdir()
    for corner in plots.CORNERS:
        for cx in plots.SENSORS:
            chain_run(run, corner, cx)
    assert plots.main([str(run), "--run", "test run", "--out", str(out), "--only", "frequency"]) == 0
    assert png_size(out / "frequency.png") == (640, 400)
