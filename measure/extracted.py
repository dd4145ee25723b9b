"""The netlist of a drawn block for simulation: Magic's extraction with its drawn n-wells added.

Magic extracts no well-to-substrate capacitance, so the layout scripts put a text on TEXT (63/0)
inside every n-well that is tied to a source, naming its net. Each such well gets
C = CJ * area + CJSW * perimeter, the zero-bias junction capacitance of the kit's n-well to
substrate diode (ddnwpsub, doutcaparea_mod), which is the upper end of its range over bias.

Nodes with no DC path (resistor bodies, a substrate with no tie) come tied to ground through
1e15 ohm, which made a chain transient ten times slower than through 1e11 or 1e12 ohm. They are
tied through 1e11 ohm, a thousand times the impedance of a body's 3 fF at f0, and an untied
substrate, which is the chip's ground, goes to ground.

Series rppd segments are joined into one device each and shorted dummies dropped, because the
op of one mismatch sample failed with the segments (sample 58 of the dynamic bench at slow_cold).

With --fingers, the parallel fingers of each transistor become one device of ng fingers, as in
the schematic, which keeps a transient's device evaluation at the schematic's. The core keeps
one device a finger, so that its mismatch draws stay those of the recorded runs.
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from .gds import LayoutError, read_layout
from .netlist import NetlistError, merge_fingers, simplify

CJ = 70.13e-18   # F/um2
CJSW = 471.3e-18  # F/um
NWELL = (31, 0)
TEXT = (63, 0)
FLOATING_TIE = 1e11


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


def tie_floating(netlist_text):
    """The netlist with its floating-node ties at FLOATING_TIE and an untied substrate grounded."""
    lines = []
    for line in netlist_text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Rfloat") and len(fields) == 4 and fields[2] == "0":
            if fields[1] == "untied_substrate":
                continue
            line = f"{fields[0]} {fields[1]} 0 {FLOATING_TIE:g}"
        elif "untied_substrate" in fields:
            line = " ".join("0" if field == "untied_substrate" else field for field in fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Magic's extraction")
    parser.add_argument("output")
    parser.add_argument("--layout", help="GDS whose well texts name the wells to add")
    parser.add_argument("--top", help="the block's cell in the GDS")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--fingers", action="store_true", help="join parallel fingers into one device each")
    args = parser.parse_args(argv)
    try:
        if not Path(args.netlist).is_file():
            raise WellError(f"{args.netlist}: no such netlist")
        text = simplify(tie_floating(Path(args.netlist).read_text()))
        if args.fingers:
            text = merge_fingers(text)
        wells = {}
        if args.layout:
            wells = measure_wells(*read_layout(args.layout, args.top))
            text = add_wells(text, wells, args.ground)
        elif args.top:
            raise WellError("--top needs --layout")
    except (LayoutError, NetlistError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    for net, (area, perimeter) in sorted(wells.items()):
        print(f"{net}: {area:.1f} um2, {perimeter:.1f} um, {(CJ * area + CJSW * perimeter) * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
