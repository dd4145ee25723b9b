"""Add the n-well capacitance of each labelled well of a drawn block to its extracted netlist.

Magic extracts no well-to-substrate capacitance, so the layout scripts put a text on TEXT (63/0)
inside every n-well that is tied to a source, naming its net. Each such well gets
C = CJ * area + CJSW * perimeter, the zero-bias junction capacitance of the kit's n-well to
substrate diode (ddnwpsub, doutcaparea_mod), which is the upper end of its range over bias.
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from .gds import LayoutError, read_layout

CJ = 70.13e-18   # F/um2
CJSW = 471.3e-18  # F/um
NWELL = (31, 0)
TEXT = (63, 0)


class WellError(LayoutError):
    pass


def measure_wells(layout, cell):
    """{net: (area um2, perimeter um)} summed over the wells that hold that net's text."""
    wells = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL)))
    wells.merge()
    polygons = list(wells.each())
    dbu = layout.dbu
    names = {}
    # top-cell texts only, because the kit's PCells put texts of their own on 63/0
    for shape in cell.shapes(layout.layer(*TEXT)).each():
        if shape.is_text():
            net = shape.text_string
            point = shape.text_pos
            inside = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
            if not inside:
                raise WellError(f"text {net} at {point.to_dtype(dbu)} lies in no n-well")
            index = inside[0]
            if names.get(index, net) != net:
                raise WellError(f"one well is named both {names[index]} and {net}")
            names[index] = net
    if not names:
        raise WellError("no well text on 63/0")
    found = {}
    for index, net in names.items():
        area, perimeter = found.get(net, (0.0, 0.0))
        found[net] = (area + polygons[index].area() * dbu * dbu, perimeter + polygons[index].perimeter() * dbu)
    return found


def add_wells(netlist_text, wells, ground):
    """The netlist with one capacitor per well before its .ends line."""
    match = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", netlist_text, re.M | re.I)
    end = re.search(r"^\.ends\b.*$", netlist_text, re.M | re.I)
    if not match or not end:
        raise WellError("the netlist has no .subckt and .ends")
    nets = set(match.group(2).split())
    for line in netlist_text[match.end():end.start()].splitlines():
        fields = line.split()
        if fields and not line.startswith(("*", "+")):
            nets.update(field for field in fields[1:] if "=" not in field)
    missing = [net for net in list(wells) + [ground] if net not in nets]
    if missing:
        raise WellError(f"nets not in the netlist: {' '.join(missing)}")
    lines = ["* n-wells drawn in the layout, zero-bias junction capacitance"]
    for net, (area, perimeter) in sorted(wells.items()):
        farads = CJ * area + CJSW * perimeter
        lines.append(f"Cnw_{net} {net} {ground} {farads:.4e} ; {area:.1f} um2, {perimeter:.1f} um")
    return netlist_text[:end.start()] + "\n".join(lines) + "\n" + netlist_text[end.start():]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layout")
    parser.add_argument("top")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)
    try:
        layout, cell = read_layout(args.layout, args.top)
        wells = measure_wells(layout, cell)
        if not Path(args.netlist).is_file():
            raise WellError(f"{args.netlist}: no such netlist")
        text = add_wells(Path(args.netlist).read_text(), wells, args.ground)
    except LayoutError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    for net, (area, perimeter) in sorted(wells.items()):
        print(f"{net}: {area:.1f} um2, {perimeter:.1f} um, {(CJ * area + CJSW * perimeter) * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
