import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from ota_limiter import Wires, gate_contact, grid, mos_gate, mos_strip, ptap_ring  # noqa: E402

TOPVIA1 = (125, 0)


def mos(wires, device, x0, y0, l, strip_nets, gate_nets, sides):
    """Place one PCell, join its strips by net on Metal2 lines and its gates on Metal1 buses.

    Returns {net: (x1, x2, y)} for the strip lines and {(net, side): (x1, x2, y)} for the buses.
    """
    kit.place(wires.cell, device, x0, y0)
    h = kit.extent(device).height()
    nets = list(dict.fromkeys(strip_nets))
    if h >= 2:
        ys = [grid(y0 + h * (i + 1) / (len(nets) + 1)) for i in range(len(nets))]
    else:
        ys = [grid(y0 + 0.35), grid(y0 + h - 0.35)][:len(nets)]
    lines = {}
    for net, y in zip(nets, ys):
        xs = [grid(mos_strip(x0, l, k)) for k, n in enumerate(strip_nets) if n == net]
        for x in xs:
            wires.via(net, 1, 2, x, y)
        if len(xs) > 1:
            wires.line(net, 2, xs[0], y, xs[-1], y)
        lines[net] = (xs[0], xs[-1], y)
    buses = {}
    for f, (net, side) in enumerate(zip(gate_nets, sides)):
        x = grid(mos_gate(x0, l, f))
        gate_contact(wires, net, x, l, y0 + h if side > 0 else y0, side)
        buses.setdefault((net, side), []).append(x)
    for (net, side), xs in buses.items():
        y = grid(y0 + h + 0.5 if side > 0 else y0 - 0.5)
        if len(xs) > 1:
            wires.line(net, 1, xs[0], y, xs[-1], y)
        lines[(net, side)] = (xs[0], xs[-1], y)
    return lines


def jog(wires, net, x, y1, y2, lower=(2, 2)):
    """Metal3 vertical between two points, with vias down to the given metals at its ends."""
    for y, metal in zip((y1, y2), lower):
        if metal < 3:
            wires.via(net, metal, 3, x, y)
    wires.line(net, 3, x, y1, x, y2)


def stack(ly, wires, kind, x0, rows, gate, gate_x, links):
    """Series stack of PCells, one row each: rows = [(params, y0, strip_nets)], bottom first.

    links = [(x, net)] joins the lines of net in consecutive rows with a Metal3 vertical.
    Every gate is the gate net, contacted below its row and joined by a Metal3 vertical at gate_x.
    Returns the lines of every row.
    """
    result = []
    for params, y0, strip_nets in rows:
        device = kit.pcell(ly, kind, **params)
        l = float(params["l"][:-1])
        ng = int(params["ng"])
        result.append(mos(wires, device, x0, y0, l, strip_nets, [gate] * ng, [-1] * ng))
    buses = [lines[(gate, -1)][2] for lines in result]
    for y in buses:
        wires.via(gate, 1, 3, gate_x, y)
    wires.line(gate, 3, gate_x, buses[0], gate_x, buses[-1])
    for x, net in links:
        ys = [lines[net][2] for lines in result if net in lines]
        assert len(ys) == 2, (net, ys)
        jog(wires, net, x, ys[0], ys[1])
    return result


def top_plate_lead(wires, cell, net, x, y):
    """TopMetal1 from a MIM's top plate at height y down to a Metal5 island under it at x."""
    wires.box(net, 6, x - 1.0, y - 4.0, x + 1.0, y + 1.0)
    wires.box(net, 5, x - 0.5, y - 3.2, x + 0.5, y - 2.0)
    kit.box(cell, TOPVIA1, x - 0.21, y - 2.81, x + 0.21, y - 2.39)


def draw(ly):
    cell = ly.create_cell("follower")
    wires = Wires(cell)
    ports = {}
    # nmos mirrors in a ptap ring: xm3, xm5 side by side, then xm4, xm6, six long rows under the upper one
    pitch = 2.8
    rows_y = [grid(2.0 + pitch * k) for k in range(7)]
    ring_top = grid(rows_y[-1] + 6.0 + 1.78)
    ptap_ring(ly, wires, 0.0, 0.0, 221.0, ring_top)
    lift = grid(ring_top + 1.02)
    track = {"da": lift, "db": grid(lift + 0.7), "out": grid(lift + 1.4), "pd": grid(lift + 2.1)}
    drops = {net: [] for net in track}
    wide = {"w": "12u", "l": "10u", "ng": 8}
    narrow = {"w": "3u", "l": "10u", "ng": 2}
    for x0, name, gate, drain in ((2.5, "3", "da", "da"), (88.34, "5", "db", "db")):
        upper = "s" + name
        nets = ["vss"] + [f"m{name}{k}" for k in "bcdef"] + [upper]
        rows = [(wide, rows_y[k], [nets[k], nets[k + 1]] * 4 + [nets[k]]) for k in range(6)]
        rows.append(({"w": "48u", "l": "4u", "ng": 8}, rows_y[6], [upper, drain] * 4 + [upper]))
        links = [(x0 + 45, net) for net in nets[1:-1]] + [(x0 + 25, upper)]
        lines = stack(ly, wires, "nmos", x0, rows, gate, x0 + 15.72, links)
        jog(wires, gate, x0 + 15.72, lines[6][(gate, -1)][2], track[gate], lower=(3, 2))
        jog(wires, drain, x0 + 30, lines[6][drain][2], track[drain])
        drops[gate] += [x0 + 15.72, x0 + 30]
        jog(wires, "vss", x0 + 65, lines[0]["vss"][2], 0.39, lower=(2, 1))
    for x0, name, gate, drain in ((174.18, "4", "da", "out"), (197.74, "6", "db", "pd")):
        upper = "s" + name
        nets = ["vss"] + [f"m{name}{k}" for k in "bcdef"] + [upper]
        rows = [(narrow, rows_y[k], [nets[k], nets[k + 1], nets[k]]) for k in range(5)]
        rows.append((narrow, rows_y[5], [upper, nets[5], upper]))
        rows.append(({"w": "12u", "l": "4u", "ng": 2}, rows_y[6], [upper, drain, upper]))
        links = [(x0 + 10.53, net) for net in nets[1:-1]] + [(x0 + 3.0, upper)]
        lines = stack(ly, wires, "nmos", x0, rows, gate, x0 + 6.0, links)
        jog(wires, gate, x0 + 6.0, lines[6][(gate, -1)][2], track[gate], lower=(3, 2))
        jog(wires, drain, x0 + 4.53, lines[6][drain][2], track[drain])
        drops[gate].append(x0 + 6.0)
        drops[drain].append(x0 + 4.53)
        jog(wires, "vss", x0 + 18.0, lines[0]["vss"][2], 0.39, lower=(2, 1))

    # vdd well: input pair with a dummy at each end, then the pmos mirror stacks
    y0 = grid(lift + 3.8)
    long_y = [grid(y0 + 5.3 + 3.3 * k) for k in range(3)]
    tap_y = grid(long_y[-1] + 3.1)
    well = (2.4, 90.7)
    kit.box(cell, kit.NWELL, well[0], y0 - 0.8, well[1], tap_y + 1.3)
    kit.place(cell, kit.pcell(ly, "ntap1", w=f"{well[1] - well[0] - 1.2:.2f}u", l="1u"), well[0] + 0.6, tap_y)
    wires.box("vdd", 1, well[0] + 0.7, tap_y + 0.1, well[1] - 0.7, tap_y + 0.9)
    ports["vdd"] = wires.pad("vdd", well[0] + 2.0, tap_y + 0.5)
    wires.via("vdd", 1, 3, well[0] + 2.0, tap_y + 0.5)

    pair = kit.pcell(ly, "pmos", w="40u", l="4u", ng=8)
    px = 8.35
    fingers = "AABBBBAA"
    lines = mos(wires, pair, px, y0, 4,
                ["tail", "da", "tail", "db", "tail", "db", "tail", "da", "tail"],
                ["inp" if f == "A" else "out" for f in fingers],
                [1 if f == "A" else -1 for f in fingers])
    dummy = kit.pcell(ly, "pmos", w="5u", l="4u", ng=1)
    for x0 in (px - 0.67 - 4.68, px + 35.34 + 0.67):
        kit.place(cell, dummy, x0, y0)
        xg = mos_gate(x0, 4, 0)
        gate_contact(wires, "vdd", xg, 4, y0 + 5.0, 1)
        for k in (0, 1):
            wires.line("vdd", 1, mos_strip(x0, 4, k), y0 + 2.5, mos_strip(x0, 4, k), tap_y + 0.5, width=0.16)
        wires.line("vdd", 1, mos_strip(x0, 4, 0), y0 + 5.5, xg, y0 + 5.5)
    x = 2.5 + 15.72
    jog(wires, "da", x, lines["da"][2], track["da"])
    drops["da"].append(x)
    x = px + 13.5
    jog(wires, "db", x, lines["db"][2], track["db"])
    drops["db"].append(x)
    x = lines[("out", -1)][0] + 1.0
    jog(wires, "out", x, lines[("out", -1)][2], track["out"], lower=(1, 2))
    drops["out"].append(x)
    x, y = lines[("inp", 1)][0] + 1.0, lines[("inp", 1)][2]
    wires.via("inp", 1, 3, x, y)
    ports["inp"] = wires.pad("inp", x, y)
    x, y = px + 20.0, lines["tail"][2]
    wires.via("tail", 2, 3, x, y)
    ports["tail"] = wires.pad("tail", x, y)

    # pmos mirrors, self-cascoded: the wide device at the bottom, the long ones above it
    top = {"w": "16u", "l": "4u", "ng": 4}
    long = {"w": "2u", "l": "10u", "ng": 1}
    for x0, name, drain in ((52.0, "7", "pd"), (72.0, "8", "out")):
        upper, lower, middle = "s" + name, "m" + name + "b", "m" + name + "c"
        rows = [(top, y0, [upper, drain, upper, drain, upper]),
                (long, long_y[0], [upper, lower]),
                (long, long_y[1], [middle, lower]),
                (long, long_y[2], [middle, "vdd"])]
        lines = stack(ly, wires, "pmos", x0, rows, "pd", x0 + 5.34,
                      [(x0 + 0.15, upper), (x0 + 10.53, lower), (x0 + 0.15, middle)])
        wires.line("vdd", 1, x0 + 10.53, long_y[2] + 1.0, x0 + 10.53, tap_y + 0.5, width=0.16)
        jog(wires, "pd", x0 + 5.34, lines[0][("pd", -1)][2], track["pd"], lower=(3, 2))
        jog(wires, drain, x0 + 4.53, lines[0][drain][2], track[drain])
        drops["pd"].append(x0 + 5.34)
        drops[drain].append(x0 + 4.53)

    # load capacitors above the channel, to the right of the well
    cap = kit.pcell(ly, "cmim", must=kit.MIM, w="62u", l="62u")
    mim_y = grid(y0 + 4.0)
    for cx in (well[1] + 3.7, well[1] + 67.7):
        kit.place(cell, cap, cx, mim_y)
        lead = cx + 21.0
        top_plate_lead(wires, cell, "out", lead, mim_y)
        wires.via("out", 3, 5, lead, mim_y - 2.6)
        jog(wires, "out", lead, mim_y - 2.6, track["out"], lower=(3, 2))
        drops["out"].append(lead)
        ground = cx + 41.0
        wires.box("vss", 5, ground - 0.5, mim_y - 3.2, ground + 0.5, mim_y)
        wires.via("vss", 3, 5, ground, mim_y - 2.6)
        jog(wires, "vss", ground, mim_y - 2.6, ring_top - 0.39, lower=(3, 1))
    ports["out"] = wires.pad("out", well[1] + 24.7, mim_y - 2.6)
    ports["vss"] = wires.pad("vss", well[1] + 44.7, ring_top - 0.39)

    for net, xs in drops.items():
        for x in xs:
            wires.via(net, 2, 3, x, track[net])
        wires.line(net, 2, min(xs), track[net], max(xs), track[net])

    wires.check()
    return cell, ports, {}


if __name__ == "__main__":
    ly = kit.new_layout()
    kit.write_block(ly, *draw(ly), "build/layout/follower.gds")
