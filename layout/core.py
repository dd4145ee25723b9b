import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402

import follower  # noqa: E402
import kit  # noqa: E402
import ota_damp  # noqa: E402
import ota_degen  # noqa: E402
import ota_limiter  # noqa: E402
from ota_limiter import Wires, grid  # noqa: E402

GAP = 6.0
# ref runs between sensor and n2, because 14 fF between them lagged int_b and led int_a by 5 mrad
BUSES = ["vss", "sensor", "ref", "n2", "ref_lim", "vdd"]


def foreign(wires, cell, x, y, name, pads):
    """Enter the Metal4 and Metal5 of a placed cell into the checks, named by the pad they carry."""
    for metal in (4, 5):
        region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.METAL[metal]))).merged()
        for polygon in region.each():
            box = polygon.bbox().to_dtype(cell.layout().dbu).moved(db.DVector(x, y))
            net = next((n for n, (px, py) in pads.items() if box.contains(db.DPoint(px, py))), name)
            wires.shapes.append((net, metal, box.left, box.bottom, box.right, box.top))


def draw(ly):
    cell = ly.create_cell("core")
    wires = Wires(cell)
    ports, wells = {}, {}

    degen = ota_degen.draw(ly)
    damp = ota_damp.draw(ly)
    limiter = ota_limiter.draw(ly)
    buffer = follower.draw(ly)

    # row of the integrators with the damping cell between them, then the limiter
    row = [("int_a", degen, {"inp": "n2", "inn": "ref", "out": "sensor", "tail_a": "ta_a", "tail_b": "tb_a"}),
           ("damp", damp, {"inp": "ref", "inn": "sensor", "out": "sensor", "tail_a": "ta_d", "tail_b": "tb_d"}),
           ("int_b", degen, {"inp": "ref", "inn": "sensor", "out": "n2", "tail_a": "ta_b", "tail_b": "tb_b"}),
           ("xlim", limiter, {"inp": "sensor", "inn": "ref_lim", "out": "sensor", "tail": "t_lim"})]
    x = 0.0
    top_of_row = 0.0
    drops = []
    for name, (sub, sub_ports, sub_wells), nets in row:
        box = sub.dbbox()
        x0, y0 = grid(x - box.left), grid(-box.bottom)
        kit.place(cell, sub, x0, y0)
        nets = dict(nets, vdd="vdd", vss="vss")
        pads = {nets[p]: (x0 + px, y0 + py) for p, (_, px, py) in sub_ports.items()}
        foreign(wires, sub, x0, y0, name, pads)
        for port, (_, px, py) in sub_ports.items():
            drops.append((nets[port], grid(x0 + px), grid(y0 + py)))
        for well, points in sub_wells.items():
            wells[nets[well]] = [(grid(x0 + wx), grid(y0 + wy)) for wx, wy in points]
        x = x0 + box.right + GAP
        top_of_row = max(top_of_row, y0 + box.top)

    # channel of Metal5 buses above the row
    bus_y = {net: grid(top_of_row + 2.0 + 1.0 * i) for i, net in enumerate(BUSES)}
    second_row = grid(bus_y[BUSES[-1]] + 3.0)

    # follower above the channel, its loads on the far side, then C2; the follower is moved
    # sideways until none of its Metal4 lines runs into one from the row
    sub, sub_ports, _ = buffer
    box = sub.dbbox()
    nets = {"inp": "sensor", "out": "ref_lim", "tail": "t_fol", "vdd": "vdd", "vss": "vss"}
    rising = [(net, px, py, bus_y[net]) for net, px, py in drops if net in bus_y]
    for shift in (0.5 * k for k in range(40)):
        x0, y0 = grid(shift - box.left), grid(second_row - box.bottom)
        falling = [(nets[p], grid(x0 + px), bus_y[nets[p]], grid(y0 + py))
                   for p, (_, px, py) in sub_ports.items() if nets[p] in bus_y]
        if not any(a[0] != b[0] and abs(a[1] - b[1]) < 0.7 and a[2] < b[3] + 0.5 and b[2] < a[3] + 0.5
                   for a in rising for b in falling):
            break
    kit.place(cell, sub, x0, y0)
    pads = {nets[p]: (x0 + px, y0 + py) for p, (_, px, py) in sub_ports.items()}
    foreign(wires, sub, x0, y0, "xfol", pads)
    for port, (_, px, py) in sub_ports.items():
        drops.append((nets[port], grid(x0 + px), grid(y0 + py)))

    cap = kit.pcell(ly, "cmim", must=kit.MIM, w="40u", l="40u")
    cx, cy = grid(x0 + box.right + GAP), grid(second_row + 6.0)
    kit.place(cell, cap, cx, cy)
    lead = cx + 10.0
    follower.top_plate_lead(wires, cell, "n2", lead, cy)
    wires.via("n2", 4, 5, lead, cy - 2.6)
    ground = cx + 30.0
    wires.box("vss", 5, ground - 0.5, cy - 3.2, ground + 0.5, cy)
    wires.via("vss", 4, 5, ground, cy - 2.6)
    for net, px in (("n2", lead), ("vss", ground)):
        wires.line(net, 4, px, cy - 2.6, px, bus_y[net])
        wires.via(net, 4, 5, px, bus_y[net])
    reach = {"n2": [lead], "vss": [ground]}

    # each port pad to its bus on a Metal4 line; the tails end at core ports of their own
    for net, px, py in drops:
        if net not in bus_y:
            wires.box(net, 3, px - 0.4, py - 0.4, px + 0.4, py + 0.4)
            ports[net] = (3, px, py)
            continue
        wires.via(net, 3, 4, px, py)
        wires.line(net, 4, px, py, px, bus_y[net])
        wires.via(net, 4, 5, px, bus_y[net])
        reach.setdefault(net, []).append(px)
    for net, xs in reach.items():
        wires.line(net, 5, min(xs), bus_y[net], max(xs), bus_y[net])
        xs = sorted(xs)
        for left, right in zip(xs, xs[1:]):
            if right - left < 1.0:
                # close landings on one bus would leave a notch, so fill it
                for metal in (4, 5):
                    wires.box(net, metal, left - 0.2, bus_y[net] - 0.2, right + 0.2, bus_y[net] + 0.2)
        ports[net] = (5, min(xs), bus_y[net])

    wires.check()
    return cell, ports, wells


if __name__ == "__main__":
    ly = kit.new_layout()
    kit.write_block(ly, *draw(ly), "build/layout/core.gds")
