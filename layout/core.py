import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402

import follower  # noqa: E402
import kit  # noqa: E402
import ota_degen  # noqa: E402
import ota_limiter  # noqa: E402
from ota_limiter import Wires, grid  # noqa: E402

GAP = 6.0
C2_SIDE = 36.0
# Two channels of Metal5 buses, so that n2 never runs beside the sensor net or a net on its side
# (ref_lim), nor crosses one: n2 is only in the lower channel, under the row, with C2 below it;
# sensor, ref_lim and vdd only in the upper one, with the follower above it. Each list runs
# outwards from the row. ref and vss are in both, joined at the left end of the row; ref sits
# next to n2, where a coupling to it moves int_a and the damping cell alike, and away from sensor,
# where it moves int_b's inp. 1.79 fF between n2 and sensor led int_a and lagged int_b by about
# 0.7 mrad each, and 7.4 fF between the n2 and ref_lim buses led int_a by 0.14 mrad.
UPPER = ["ref", "vss", "sensor", "vdd", "ref_lim"]
LOWER = ["vss", "ref", "n2"]
PITCH = 1.0
# the integrators are one cell, int_b placed as int_a's mirror image beside it, and the damping
# cell the same cell again; the ota cell's gate pads face the channel of the net they carry:
# inp under the pair goes down and inn above it goes up, out goes to its net's channel
OTAS = {"int_a", "int_b", "damp"}
OTA_DOWN = {"inp", "vss"}


def foreign(wires, cell, trans, name, pads):
    """Enter the Metal4 and Metal5 of a placed cell into the checks, named by the pad they carry."""
    for metal in (4, 5):
        region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.METAL[metal]))).merged()
        for polygon in region.each():
            box = polygon.bbox().to_dtype(cell.layout().dbu).transformed(trans)
            net = next((n for n, (px, py) in pads.items() if box.contains(db.DPoint(px, py))), name)
            wires.shapes.append((net, metal, box.left, box.bottom, box.right, box.top))


def draw(ly):
    cell = ly.create_cell("core")
    wires = Wires(cell)
    ports, wells = {}, {}

    degen = ota_degen.draw(ly)
    limiter = ota_limiter.draw(ly)
    buffer = follower.draw(ly)

    # row: int_a, int_b as its mirror image, the damping cell as int_a, then the limiter
    row = [("int_a", degen, False, {"inp": "n2", "inn": "ref", "out": "sensor", "tail_a": "ta_a", "tail_b": "tb_a"}),
           ("int_b", degen, True, {"inp": "ref", "inn": "sensor", "out": "n2", "tail_a": "ta_b", "tail_b": "tb_b"}),
           ("damp", degen, False, {"inp": "ref", "inn": "sensor", "out": "sensor", "tail_a": "ta_d", "tail_b": "tb_d"}),
           ("xlim", limiter, False, {"inp": "sensor", "inn": "ref_lim", "out": "sensor", "tail": "t_lim"})]
    x = 0.0
    top_of_row = 0.0
    drops = []
    for name, (sub, sub_ports, sub_wells), mirror, nets in row:
        box = sub.dbbox()
        if mirror:
            trans = db.DTrans(2, True, db.DVector(grid(x + box.right), grid(-box.bottom)))
        else:
            trans = db.DTrans(0, False, db.DVector(grid(x - box.left), grid(-box.bottom)))
        cell.insert(db.DCellInstArray(sub.cell_index(), trans))
        nets = dict(nets, vdd="vdd", vss="vss")
        placed = {port: trans * db.DPoint(px, py) for port, (_, px, py) in sub_ports.items()}
        pads = {nets[p]: (point.x, point.y) for p, point in placed.items()}
        foreign(wires, sub, trans, name, pads)
        for port, point in placed.items():
            net = nets[port]
            down = name in OTAS and (port in OTA_DOWN or (port == "out" and net == "n2"))
            drops.append((net, grid(point.x), grid(point.y), "lower" if down else "upper"))
        for well, points in sub_wells.items():
            wells[nets[well]] = [(grid(p.x), grid(p.y)) for p in (trans * db.DPoint(wx, wy) for wx, wy in points)]
        placed_box = box.transformed(trans)
        x = placed_box.right + GAP
        top_of_row = max(top_of_row, placed_box.top)
    right_of_row = x - GAP

    # channels of Metal5 buses above and under the row
    bus_y = {"upper": {net: grid(top_of_row + 2.0 + PITCH * i) for i, net in enumerate(UPPER)},
             "lower": {net: grid(-2.0 - PITCH * i) for i, net in enumerate(LOWER)}}
    second_row = grid(bus_y["upper"][UPPER[-1]] + 3.0)

    # ref and vss join their two buses on Metal4 lines at the left end of the row
    links = {"ref": grid(-2.0), "vss": grid(-3.0)}
    reach = {"upper": {}, "lower": {}}
    for net, lx in links.items():
        wires.line(net, 4, lx, bus_y["lower"][net], lx, bus_y["upper"][net])
        for channel in reach:
            wires.via(net, 4, 5, lx, bus_y[channel][net])
            reach[channel].setdefault(net, []).append(lx)

    # follower above the upper channel, moved sideways until none of its Metal4 lines runs into
    # one from the row
    sub, sub_ports, _ = buffer
    box = sub.dbbox()
    nets = {"inp": "sensor", "out": "ref_lim", "tail": "t_fol", "vdd": "vdd", "vss": "vss"}
    upper_y = bus_y["upper"]
    rising = [(net, px, py, upper_y[net]) for net, px, py, channel in drops if channel == "upper" and net in upper_y]
    rising += [(net, lx, bus_y["lower"][net], upper_y[net]) for net, lx in links.items()]
    for shift in (0.5 * k for k in range(80)):
        x0, y0 = grid(shift - box.left), grid(second_row - box.bottom)
        falling = [(nets[p], grid(x0 + px), upper_y[nets[p]], grid(y0 + py))
                   for p, (_, px, py) in sub_ports.items() if nets[p] in upper_y]
        if not any(a[0] != b[0] and abs(a[1] - b[1]) < 0.7 and a[2] < b[3] + 0.5 and b[2] < a[3] + 0.5
                   for a in rising for b in falling):
            break
    kit.place(cell, sub, x0, y0)
    pads = {nets[p]: (x0 + px, y0 + py) for p, (_, px, py) in sub_ports.items()}
    foreign(wires, sub, db.DTrans(db.DVector(x0, y0)), "xfol", pads)
    for port, (_, px, py) in sub_ports.items():
        drops.append((nets[port], grid(x0 + px), grid(y0 + py), "upper"))

    # C2 under the lower channel, below int_a and int_b, its top plate lead up to the n2 bus and
    # its bottom plate up to the vss bus
    n2_drops = [px for net, px, _, channel in drops if net == "n2"]
    cap = kit.pcell(ly, "cmim", must=kit.MIM, w=f"{C2_SIDE}u", l=f"{C2_SIDE}u")
    cap_top = grid(bus_y["lower"][LOWER[-1]] - 4.0)
    cx = grid((min(n2_drops) + max(n2_drops)) / 2 - C2_SIDE / 2)
    kit.place(cell, cap, cx, cap_top - C2_SIDE)
    lead = grid(cx + 10.0)
    # TopMetal1 from the top plate up to a Metal5 island above it (follower.top_plate_lead turned over)
    wires.box("n2", 6, lead - 1.0, cap_top - 1.0, lead + 1.0, cap_top + 4.0)
    wires.box("n2", 5, lead - 0.5, cap_top + 2.0, lead + 0.5, cap_top + 3.2)
    kit.box(cell, follower.TOPVIA1, lead - 0.21, cap_top + 2.39, lead + 0.21, cap_top + 2.81)
    wires.via("n2", 4, 5, lead, cap_top + 2.6)
    ground = grid(cx + C2_SIDE - 10.0)
    wires.box("vss", 5, ground - 0.5, cap_top, ground + 0.5, cap_top + 3.2)
    wires.via("vss", 4, 5, ground, cap_top + 2.6)
    for net, px in (("n2", lead), ("vss", ground)):
        wires.line(net, 4, px, cap_top + 2.6, px, bus_y["lower"][net])
        wires.via(net, 4, 5, px, bus_y["lower"][net])
        reach["lower"].setdefault(net, []).append(px)

    # each port pad to its bus on a Metal4 line; the tails end at core ports of their own
    for net, px, py, channel in drops:
        if net not in bus_y[channel]:
            wires.box(net, 3, px - 0.4, py - 0.4, px + 0.4, py + 0.4)
            ports[net] = (3, px, py)
            continue
        wires.via(net, 3, 4, px, py)
        wires.line(net, 4, px, py, px, bus_y[channel][net])
        wires.via(net, 4, 5, px, bus_y[channel][net])
        reach[channel].setdefault(net, []).append(px)
    for channel, nets in reach.items():
        for net, xs in nets.items():
            y = bus_y[channel][net]
            wires.line(net, 5, min(xs), y, max(xs), y)
            xs = sorted(xs)
            for left, right in zip(xs, xs[1:]):
                if right - left < 1.0:
                    # close landings on one bus would leave a notch, so fill it
                    for metal in (4, 5):
                        wires.box(net, metal, left - 0.2, y - 0.2, right + 0.2, y + 0.2)
            if net not in ports or channel == "upper":
                ports[net] = (5, min(xs), y)
    assert right_of_row > 0

    wires.check()
    return cell, ports, wells


if __name__ == "__main__":
    ly = kit.new_layout()
    kit.write_block(ly, *draw(ly), "build/layout/core.gds")
