import klayout.db as db
import pytest

from measure import extracted as wells

NETLIST = """* test
.subckt block tail vdd vss
X0 d g tail tail sg13_lv_pmos w=2u l=1u
.ends block
"""


def layout_with(tmp_path, boxes, texts):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*wells.NWELL)).insert(db.DBox(x1, y1, x2, y2))
    for name, x, y in texts:
        top.shapes(layout.layer(*wells.TEXT)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    path = tmp_path / "block.gds"
    layout.write(str(path))
    return path


def run(tmp_path, boxes, texts, netlist=NETLIST):
    gds = layout_with(tmp_path, boxes, texts)
    source = tmp_path / "block.spice"
    source.write_text(netlist)
    output = tmp_path / "out.spice"
    code = wells.main([str(source), str(output), "--layout", str(gds), "--top", "block"])
    return code, output


def test_square_well_gives_area_and_edge_terms(tmp_path):
    code, output = run(tmp_path, [(0, 0, 10, 10)], [("tail", 5, 5)])
    assert code == 0
    line = next(l for l in output.read_text().splitlines() if l.startswith("Cnw_tail"))
    farads = float(line.split()[3])
    # 100 um2 at 0.07013 fF/um2 and 40 um at 0.4713 fF/um
    assert farads == pytest.approx(25.865e-15, rel=1e-4)
    assert line.split()[1:3] == ["tail", "vss"]


def test_capacitor_sits_inside_the_subcircuit(tmp_path):
    code, output = run(tmp_path, [(0, 0, 10, 10)], [("tail", 5, 5)])
    lines = output.read_text().splitlines()
    assert lines.index(next(l for l in lines if l.startswith("Cnw_"))) < lines.index(".ends block")


def test_two_wells_of_one_net_add_up(tmp_path):
    code, output = run(tmp_path, [(0, 0, 10, 10), (20, 0, 25, 4)], [("tail", 5, 5), ("tail", 22, 2)])
    assert code == 0
    measured = wells.measure_wells(*wells.read_layout(tmp_path / "block.gds", "block"))
    assert measured["tail"] == pytest.approx((120.0, 58.0))


def test_unlabelled_well_is_left_out(tmp_path):
    measured = wells.measure_wells(*wells.read_layout(
        layout_with(tmp_path, [(0, 0, 10, 10), (20, 0, 30, 30)], [("tail", 5, 5)]), "block"))
    assert measured == {"tail": pytest.approx((100.0, 40.0))}


def test_text_outside_every_well_fails(tmp_path):
    code, _ = run(tmp_path, [(0, 0, 10, 10)], [("tail", 15, 5)])
    assert code == 1


def test_one_well_with_two_names_fails(tmp_path):
    code, _ = run(tmp_path, [(0, 0, 10, 10)], [("tail", 5, 5), ("vdd", 6, 6)])
    assert code == 1


def test_no_well_text_fails(tmp_path):
    code, _ = run(tmp_path, [(0, 0, 10, 10)], [])
    assert code == 1


def test_net_missing_from_the_netlist_fails(tmp_path):
    code, output = run(tmp_path, [(0, 0, 10, 10)], [("tail_b", 5, 5)])
    assert code == 1
    assert not output.exists()


def test_garbled_netlist_fails(tmp_path):
    code, _ = run(tmp_path, [(0, 0, 10, 10)], [("tail", 5, 5)], netlist="X0 a b c\n")
    assert code == 1


def test_missing_layout_or_cell_fails(tmp_path):
    source = tmp_path / "block.spice"
    source.write_text(NETLIST)
    out = str(tmp_path / "o")
    assert wells.main([str(source), out, "--layout", str(tmp_path / "none.gds"), "--top", "block"]) == 1
    gds = layout_with(tmp_path, [(0, 0, 10, 10)], [("tail", 5, 5)])
    assert wells.main([str(source), out, "--layout", str(gds), "--top", "other"]) == 1
    assert wells.main([str(tmp_path / "none.spice"), out, "--layout", str(gds), "--top", "block"]) == 1


def test_texts_inside_placed_cells_are_ignored(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    device = layout.create_cell("pmos")
    device.shapes(layout.layer(*wells.TEXT)).insert(db.DText("well", db.DTrans(db.DVector(1, 1))))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(0, 0))))
    top.shapes(layout.layer(*wells.NWELL)).insert(db.DBox(0, 0, 10, 10))
    top.shapes(layout.layer(*wells.TEXT)).insert(db.DText("tail", db.DTrans(db.DVector(5, 5))))
    path = tmp_path / "block.gds"
    layout.write(str(path))
    assert wells.measure_wells(*wells.read_layout(path, "block")) == {"tail": pytest.approx((100.0, 40.0))}


FLOATING = """.subckt block a b vss
X0 a body vss rppd l=10u w=1u b=0
Cw0 body vss 3e-15
Cw1 a untied_substrate 2e-15
Rfloat0 body 0 1e15
Rfloat1 untied_substrate 0 1e15
.ends block
"""


def test_floating_nodes_tied_through_100_gohm_and_substrate_grounded(tmp_path):
    source = tmp_path / "block.spice"
    source.write_text(FLOATING)
    output = tmp_path / "out.spice"
    assert wells.main([str(source), str(output)]) == 0
    lines = output.read_text().splitlines()
    assert "Rfloat0 body 0 1e+11" in lines
    assert "Cw1 a 0 2e-15" in lines
    assert not any("untied_substrate" in line for line in lines)
    assert "Cw0 body vss 3e-15" in lines


def test_netlist_without_layout_keeps_its_devices(tmp_path):
    source = tmp_path / "block.spice"
    source.write_text(NETLIST)
    output = tmp_path / "out.spice"
    assert wells.main([str(source), str(output)]) == 0
    assert output.read_text() == NETLIST


def test_fingers_are_joined_only_when_asked(tmp_path):
    source = tmp_path / "block.spice"
    source.write_text(NETLIST.replace("X0 d g tail tail sg13_lv_pmos w=2u l=1u",
                                      "X0 d g tail tail sg13_lv_pmos w=2u l=1u\nX1 tail g d tail sg13_lv_pmos w=2u l=1u"))
    output = tmp_path / "out.spice"
    assert wells.main([str(source), str(output)]) == 0
    assert len([line for line in output.read_text().splitlines() if line.startswith("X")]) == 2
    assert wells.main([str(source), str(output), "--fingers"]) == 0
    devices = [line for line in output.read_text().splitlines() if line.startswith("X")]
    assert len(devices) == 1
    assert "w=4e-06" in devices[0].split() and "ng=2" in devices[0].split()
