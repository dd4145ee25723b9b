import klayout.db as db
import pytest

from measure import rules

METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(tmp_path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / "block.gds"
    layout.write(str(path))
    return path



def tie(x):
    return [(rules.ACTIV, (x, 0, x + 1, 1)), (rules.PSD, (x - 0.2, -0.2, x + 1.2, 1.2))]


def count_of(path, prefix):
    return sum(count for rule, count, _ in rules.check(path, "block") if rule.startswith(prefix))


@pytest.mark.parametrize("tie_at, far", [(18.5, 0), (21.0, 1)])
def test_n_plus_beyond_20_um_of_a_tie(tmp_path, tie_at, far):
    path = write(tmp_path, [(rules.ACTIV, (-1, 0, 0, 1))] + tie(tie_at))
    assert count_of(path, "LU.b") == far


def test_n_plus_inside_a_well_needs_no_substrate_tie(tmp_path):
    path = write(tmp_path, [(rules.ACTIV, (-1, 0, 0, 1)), (rules.NWELL, (-2, -1, 1, 2))] + tie(40))
    assert count_of(path, "LU.b") == 0


def test_part_of_a_long_n_plus_strip_out_of_reach(tmp_path):
    # the strip's near end is within reach, its far end 40 um away is not
    path = write(tmp_path, [(rules.ACTIV, (-40, 0, 0, 1))] + tie(2))
    assert count_of(path, "LU.b") == 1


@pytest.mark.parametrize("layer, name, gap, run, bad", [
    (METAL1, "Metal1 0.22", 0.20, 5.0, 1),
    (METAL1, "Metal1 0.22", 0.22, 5.0, 0),
    (METAL1, "Metal1 0.22", 0.20, 0.8, 0),
    (METAL2, "Metal2 0.24", 0.22, 5.0, 1),
    (METAL2, "Metal2 0.24", 0.24, 5.0, 0),
])
def test_space_beside_a_wide_line(tmp_path, layer, name, gap, run, bad):
    # a 0.5 um line with a 0.2 um neighbour that runs beside it for `run` um
    shapes = [(layer, (0, 0, 5, 0.5)), (layer, (0, 0.5 + gap, run, 0.7 + gap))] + tie(0)
    assert count_of(write(tmp_path, shapes), name) == bad


def test_narrow_lines_are_left_to_the_plain_space_rule(tmp_path):
    shapes = [(METAL1, (0, 0, 5, 0.3)), (METAL1, (0, 0.5, 5, 0.8))] + tie(0)
    assert count_of(write(tmp_path, shapes), "Metal1 0.22") == 0


def test_neighbour_on_either_side_is_seen(tmp_path):
    above = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.7, 5, 0.9))]
    below = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, -0.4, 5, -0.2))]
    assert count_of(write(tmp_path, above + tie(0)), "Metal1 0.22") == 1
    assert count_of(write(tmp_path, below + tie(0)), "Metal1 0.22") == 1


@pytest.mark.parametrize("gap, bad", [(0.5, 1), (0.6, 0)])
def test_space_beside_a_line_wider_than_10_um(tmp_path, gap, bad):
    shapes = [(METAL3, (0, 0, 12, 12)), (METAL3, (12 + gap, 0, 12.5 + gap, 12))] + tie(0)
    assert count_of(write(tmp_path, shapes), "Metal3 0.6") == bad


@pytest.mark.parametrize("gap, bad", [(4.0, 1), (5.0, 0)])
def test_space_beside_a_wide_top_metal2_line(tmp_path, gap, bad):
    shapes = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (6 + gap, 0, 8 + gap, 60))] + tie(0)
    assert count_of(write(tmp_path, shapes), "TopMetal2") == bad


def test_clean_block_exits_zero_and_a_violation_one(tmp_path):
    clean = write(tmp_path, [(rules.ACTIV, (-1, 0, 0, 1))] + tie(5))
    assert rules.main([str(clean), "block"]) == 0
    far = write(tmp_path, [(rules.ACTIV, (-1, 0, 0, 1))] + tie(30))
    assert rules.main([str(far), "block"]) == 1


def test_missing_or_unreadable_layout_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds"), "block"]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    assert rules.main([str(garbled), "block"]) == 2


def test_missing_cell_or_empty_cell_fails(tmp_path):
    path = write(tmp_path, [(METAL1, (0, 0, 1, 1))])
    assert rules.main([str(path), "other"]) == 2
    assert rules.main([str(path), "block"]) == 2
