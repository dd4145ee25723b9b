import os
import sys

import klayout.db as db

KL = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [KL + "/python", KL + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
MIM, POLYRES, TEXT = (36, 0), (128, 0), (63, 0)


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def pcell(ly, name, must=ACTIV, **params):
    # a failed PCell still returns a partial cell, so check for a layer it must draw
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    assert not db.Region(cell.begin_shapes_rec(ly.layer(*must))).is_empty(), (name, params)
    return cell


def extent(cell, layer=ACTIV):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).bbox().to_dtype(cell.layout().dbu)


def place(parent, child, x, y, rot=0, mirror=False):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rot, mirror, db.DVector(x, y))))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def label(cell, metal, name, x, y):
    # datatype 25 names the net and datatype 2 makes it a port for Magic
    layer, _ = METAL[metal]
    for datatype in (25, 2):
        cell.shapes(cell.layout().layer(layer, datatype)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def via(cell, lower, x, y):
    """One cut from metal `lower` to lower + 1, centred on (x, y), with landings on both metals."""
    box(cell, VIA[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (lower, lower + 1):
        box(cell, METAL[metal], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def cut(cell, lower, x, y):
    """A bare cut from metal `lower` to lower + 1; the wires around it are its landings."""
    box(cell, VIA[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def cut_stack(cell, lower, upper, x, y):
    """Bare cuts from metal `lower` up to `upper`, with pads on the metals in between."""
    for metal in range(lower, upper):
        cut(cell, metal, x, y)
        if metal > lower:
            box(cell, METAL[metal], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via_stack(cell, lower, upper, x, y):
    for metal in range(lower, upper):
        via(cell, metal, x, y)


def contact(cell, x, y, poly=False):
    """One contact centred on (x, y) to Metal1, on poly or on active."""
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if poly:
        box(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, METAL[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def write(ly, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    ly.write(path, options)


def write_block(ly, cell, ports, wells, path):
    """Label the ports on metal, name each source-tied well on TEXT for the well measure, and write."""
    for name, (metal, x, y) in ports.items():
        label(cell, metal, name, x, y)
    for net, points in wells.items():
        for x, y in points:
            cell.shapes(ly.layer(*TEXT)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    write(ly, path)
