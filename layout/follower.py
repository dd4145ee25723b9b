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


def draw(ly):
    cell = ly.create_cell("follower")
    wires = Wires(cell)
    ports = {}
    track = {"da": 19.2, "db": 19.9, "out": 20.6, "pd": 21.3}
    drops = {net: [] for net in track}

    # nmos mirrors in a ptap ring: xm3, xm5 side by side, then xm4, xm6
    ring_top = 18.18
    ptap_ring(ly, wires, 0.0, 0.0, 221.0, ring_top)
    ya, yb, yc, yd = 10.4, 7.6, 4.8, 2.0
    wide = {"w": "12u", "l": "10u", "ng": 8}
    narrow = {"w": "3u", "l": "10u", "ng": 2}
    for x0, name, gate, drain in ((2.5, "3", "da", "da"), (88.34, "5", "db", "db")):
        upper, lower, middle = "s" + name, "m" + name + "b", "m" + name + "c"
        rows = [(wide, yd, ["vss", middle] * 4 + ["vss"]),
                (wide, yc, [middle, lower] * 4 + [middle]),
                (wide, yb, [lower, upper] * 4 + [lower]),
                ({"w": "96u", "l": "4u", "ng": 16}, ya, [upper, drain] * 8 + [upper])]
        lines = stack(ly, wires, "nmos", x0, rows, gate, x0 + 15.72,
                      [(x0 + 25, middle), (x0 + 35, lower), (x0 + 45, upper)])
        jog(wires, gate, x0 + 15.72, lines[3][(gate, -1)][2], track[gate], lower=(3, 2))
        jog(wires, drain, x0 + 55, lines[3][drain][2], track[drain])
        drops[gate] += [x0 + 15.72, x0 + 55]
        jog(wires, "vss", x0 + 65, lines[0]["vss"][2], 0.39, lower=(2, 1))
    for x0, name, gate, drain in ((174.18, "4", "da", "out"), (197.74, "6", "db", "pd")):
        upper, lower, middle = "s" + name, "m" + name + "b", "m" + name + "c"
        rows = [(narrow, yd, ["vss", middle, "vss"]),
                (narrow, yc, [middle, lower, middle]),
                (narrow, yb, [upper, lower, upper]),
                ({"w": "24u", "l": "4u", "ng": 4}, ya, [upper, drain, upper, drain, upper])]
        lines = stack(ly, wires, "nmos", x0, rows, gate, x0 + 13.0,
                      [(x0 + 10.53, middle), (x0 + 10.53, lower), (x0 + 3.0, upper)])
        jog(wires, gate, x0 + 13.0, lines[3][(gate, -1)][2], track[gate], lower=(3, 2))
        jog(wires, drain, x0 + 6.0, lines[3][drain][2], track[drain])
        drops[gate].append(x0 + 13.0)
        drops[drain].append(x0 + 6.0)
        jog(wires, "vss", x0 + 18.0, lines[0]["vss"][2], 0.39, lower=(2, 1))

    # vdd well: input pair with a dummy at each end, then the pmos mirror stacks
    y0, tap_y = 23.0, 35.0
    well = (2.4, 76.3)
    kit.box(cell, kit.NWELL, well[0], 22.2, well[1], 36.3)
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
    top = {"w": "8u", "l": "4u", "ng": 2}
    long = {"w": "1u", "l": "10u", "ng": 1}
    for x0, name, drain in ((52.0, "7", "pd"), (65.0, "8", "out")):
        upper, lower, middle = "s" + name, "m" + name + "b", "m" + name + "c"
        rows = [(top, y0, [upper, drain, upper]),
                (long, 28.3, [upper, lower]),
                (long, 30.6, [middle, lower]),
                (long, 32.9, [middle, "vdd"])]
        lines = stack(ly, wires, "pmos", x0, rows, "pd", x0 + 5.34,
                      [(x0 + 0.15, upper), (x0 + 10.53, lower), (x0 + 0.15, middle)])
        wires.line("vdd", 1, x0 + 10.53, 33.4, x0 + 10.53, tap_y + 0.5, width=0.16)
        jog(wires, "pd", x0 + 5.34, lines[0][("pd", -1)][2], track["pd"], lower=(3, 2))
        jog(wires, drain, x0 + 4.53, lines[0][drain][2], track[drain])
        drops["pd"].append(x0 + 5.34)
        drops[drain].append(x0 + 4.53)

    # load capacitors above the channel, to the right of the well
    cap = kit.pcell(ly, "cmim", must=kit.MIM, w="62u", l="62u")
    mim_y = 27.0
    for cx in (80.0, 144.0):
        kit.place(cell, cap, cx, mim_y)
        lead = cx + 21.0
        wires.box("out", 6, lead - 1.0, mim_y - 4.0, lead + 1.0, mim_y + 1.0)
        wires.box("out", 5, lead - 0.5, mim_y - 3.2, lead + 0.5, mim_y - 2.0)
        kit.box(cell, TOPVIA1, lead - 0.21, mim_y - 2.81, lead + 0.21, mim_y - 2.39)
        wires.via("out", 3, 5, lead, mim_y - 2.6)
        jog(wires, "out", lead, mim_y - 2.6, track["out"], lower=(3, 2))
        drops["out"].append(lead)
        ground = cx + 41.0
        wires.box("vss", 5, ground - 0.5, mim_y - 3.2, ground + 0.5, mim_y)
        wires.via("vss", 3, 5, ground, mim_y - 2.6)
        jog(wires, "vss", ground, mim_y - 2.6, ring_top - 0.39, lower=(3, 1))
    ports["out"] = wires.pad("out", 101.0, mim_y - 2.6)
    ports["vss"] = wires.pad("vss", 121.0, ring_top - 0.39)

    for net, xs in drops.items():
        for x in xs:
            wires.via(net, 2, 3, x, track[net])
        wires.line(net, 2, min(xs), track[net], max(xs), track[net])

    wires.check()
    return cell, ports, {}


if __name__ == "__main__":
    ly = kit.new_layout()
    cell, ports, wells = draw(ly)
    for name, (metal, x, y) in ports.items():
        kit.label(cell, metal, name, x, y)
    kit.write(ly, "build/layout/follower.gds")
