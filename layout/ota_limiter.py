import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21}
WIDE = {1: (0.3, 0.22)}


def grid(value):
    return round(value / 0.005) * 0.005


class Wires:
    """Metal drawn by the script, kept by net so that shorts and spacing can be checked."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []
        self.cuts = []

    def box(self, net, metal, x1, y1, x2, y2):
        x1, x2 = sorted((grid(x1), grid(x2)))
        y1, y2 = sorted((grid(y1), grid(y2)))
        kit.box(self.cell, kit.METAL[metal], x1, y1, x2, y2)
        self.shapes.append((net, metal, x1, y1, x2, y2))

    def line(self, net, metal, x1, y1, x2, y2, width=0.3):
        half = width / 2
        if y1 == y2:
            self.box(net, metal, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        else:
            assert x1 == x2, (net, x1, y1, x2, y2)
            self.box(net, metal, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)

    def via(self, net, lower, upper, x, y):
        x, y = grid(x), grid(y)
        for metal in range(lower, upper):
            kit.box(self.cell, kit.VIA[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.cuts.append((metal, x, y))
        for metal in range(lower, upper + 1):
            self.box(net, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def pad(self, net, x, y):
        self.box(net, 3, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        return (3, grid(x), grid(y))

    def check(self):
        by_metal = {}
        for shape in self.shapes:
            by_metal.setdefault(shape[1], []).append(shape)
        problems = []
        for metal, shapes in by_metal.items():
            wide, wide_space = WIDE.get(metal, (0.39, 0.24))
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if a[0] == b[0]:
                        continue
                    dx = max(a[2] - b[4], b[2] - a[4])
                    dy = max(a[3] - b[5], b[3] - a[5])
                    space = SPACE.get(metal, 0.21)
                    if max(min(s[4] - s[2], s[5] - s[3]) for s in (a, b)) > wide + 1e-6 and min(dx, dy) < -1:
                        space = wide_space
                    if dx < space - 1e-6 and dy < space - 1e-6:
                        problems.append((metal, a, b))
        # shapes of one net must merge or keep their space, else they leave a notch
        groups = {}
        for net, metal, *corners in self.shapes:
            groups.setdefault((net, metal), kit.db.Region()).insert(
                kit.db.Box(*(round(value * 1000) for value in corners)))
        for (net, metal), region in groups.items():
            for pair in region.merged().space_check(round(SPACE.get(metal, 0.21) * 1000)).each():
                problems.append(("notch", net, metal, str(pair)))
        for i, (metal, x, y) in enumerate(self.cuts):
            for other, u, v in self.cuts[i + 1:]:
                if metal == other and (x, y) != (u, v) and abs(x - u) < 0.41 and abs(y - v) < 0.41:
                    problems.append(("via", metal, x, y, u, v))
        for problem in problems:
            print("conflict", problem)
        assert not problems


def mos_strip(x0, l, k):
    return x0 + 0.15 + k * (l + 0.38)


def mos_gate(x0, l, k):
    return x0 + 0.34 + l / 2 + k * (l + 0.38)


def gate_contact(wires, net, x, l, edge, direction):
    """Poly stub past the Activ edge with one contact, for a gate of length l centred on x."""
    far = edge + direction * 0.7
    kit.box(wires.cell, kit.GATPOLY, grid(x - l / 2), min(edge, far), grid(x + l / 2), max(edge, far))
    y = edge + direction * 0.5
    kit.box(wires.cell, kit.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    wires.box(net, 1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    return y


def ptap_ring(ly, wires, x1, y1, x2, y2, net="vss"):
    """Four ptap1 strips with abutted Activ inside the box, and a Metal1 frame over them."""
    width = 0.78
    across = kit.pcell(ly, "ptap1", w=f"{x2 - x1:.3f}u", l=f"{width}u")
    side = kit.pcell(ly, "ptap1", w=f"{width}u", l=f"{y2 - y1 - 2 * width:.3f}u")
    kit.place(wires.cell, across, x1, y1)
    kit.place(wires.cell, across, x1, y2 - width)
    kit.place(wires.cell, side, x1, y1 + width)
    kit.place(wires.cell, side, x2 - width, y1 + width)
    wires.box(net, 1, x1 + 0.14, y1 + 0.14, x2 - 0.14, y1 + 0.64)
    wires.box(net, 1, x1 + 0.14, y2 - 0.64, x2 - 0.14, y2 - 0.14)
    wires.box(net, 1, x1 + 0.14, y1 + 0.14, x1 + 0.64, y2 - 0.14)
    wires.box(net, 1, x2 - 0.64, y1 + 0.14, x2 - 0.14, y2 - 0.14)


def resistor_array(ly, wires, x0, y0, order, terminals, length, pitch=0.85):
    """Straight rppd segments side by side, chained in series per resistor.

    order lists the resistor of each segment from left to right (None for a dummy);
    terminals maps each resistor to the nets of its left and right ends, both at the bottom.
    Returns the bottom end point of every terminal stub, by net.
    """
    segment = kit.pcell(ly, "rppd", must=kit.POLYRES, w="0.5u", l=f"{length}u", b=0)
    top = y0 + length
    xs = [x0 + 0.25 + i * pitch for i in range(len(order))]
    for x in xs:
        kit.place(wires.cell, segment, x - 0.25, y0)

    # chain links, alternately over the top and under the bottom
    links = {"top": [], "bottom": []}
    ends = {}
    for name in dict.fromkeys(o for o in order if o is not None):
        index = [i for i, o in enumerate(order) if o == name]
        for n, (a, b) in enumerate(zip(index, index[1:])):
            links["top" if n % 2 == 0 else "bottom"].append((a, b, name))
        ends[name] = (index[0], index[-1])
    stubs = {}
    for side, chain in links.items():
        tracks = []
        for a, b, name in sorted(chain, key=lambda link: link[1] - link[0]):
            net = f"{name}_{a}"
            pad = top + 0.28 if side == "top" else y0 - 0.28
            sign = 1 if side == "top" else -1
            if b == a + 1:
                wires.line(net, 1, xs[a], pad, xs[b], pad)
                continue
            t = 0
            while any(t == tt and not (b < aa or a > bb) for tt, aa, bb in tracks):
                t += 1
            tracks.append((t, a, b))
            y = pad + sign * (0.72 + 0.7 * t)
            for i in (a, b):
                wires.line(net, 1, xs[i], pad, xs[i], y)
                wires.via(net, 1, 2, xs[i], y)
            wires.line(net, 2, xs[a], y, xs[b], y)

    # terminals and dummies
    bottom = y0 - 0.28
    for name, (a, b) in ends.items():
        for i, net in zip((a, b), terminals[name]):
            stubs.setdefault(net, []).append((xs[i], bottom))
    for i, name in enumerate(order):
        if name is None:
            wires.box(terminals[None], 1, xs[i] - 0.23, bottom, xs[i] + 0.23, top + 0.28)
            stubs.setdefault(terminals[None], []).append((xs[i], bottom))
    return stubs


def draw(ly):
    cell = ly.create_cell("ota_limiter")
    wires = Wires(cell)
    ports = {}
    nx, ny, pitch = 7.0, 12.0, 3.6

    # input pair in the tail well: 16 fingers ABBA finger by finger on shared sources,
    # with a separate dummy finger at each end tied to tail
    pair = kit.pcell(ly, "pmos", w="80u", l="1u", ng=16)
    dummy = kit.pcell(ly, "pmos", w="5u", l="1u", ng=1)
    tap = kit.pcell(ly, "ntap1", w="1u", l="5u")
    px = 1.7 + 1.68 + 0.67
    dummies = (1.7, px + 22.38 + 0.67)
    right_tap = dummies[1] + 1.68 + 0.7 + 0.5
    kit.place(cell, pair, px, 0)
    for x in dummies:
        kit.place(cell, dummy, x, 0)
    kit.place(cell, tap, 0, 0)
    kit.place(cell, tap, right_tap - 0.5, 0)
    kit.box(cell, kit.NWELL, -0.6, -0.6, right_tap + 1.1, 5.6)
    lines = {"tail": 0.9, "da": 2.5, "db": 4.1}
    wires.line("tail", 2, 0.5, lines["tail"], right_tap, lines["tail"])
    wires.line("da", 2, mos_strip(px, 1, 0), lines["da"], mos_strip(px, 1, 16), lines["da"])
    wires.line("db", 2, mos_strip(px, 1, 2), lines["db"], mos_strip(px, 1, 14), lines["db"])
    wires.via("tail", 1, 2, 0.5, lines["tail"])
    wires.via("tail", 1, 2, right_tap, lines["tail"])
    for k in range(17):
        net = "tail" if k % 2 else ("da" if k % 4 == 0 else "db")
        wires.via(net, 1, 2, mos_strip(px, 1, k), lines[net])
    for f in range(16):
        if f % 4 in (0, 3):
            gate_contact(wires, "inp", mos_gate(px, 1, f), 1, 5.0, 1)
        else:
            gate_contact(wires, "inn", mos_gate(px, 1, f), 1, 0.0, -1)
    wires.line("inp", 1, mos_gate(px, 1, 0), 5.5, mos_gate(px, 1, 15), 5.5)
    wires.line("inn", 1, mos_gate(px, 1, 1), -0.5, mos_gate(px, 1, 14), -0.5)
    for x in dummies:
        gate_contact(wires, "tail", mos_gate(x, 1, 0), 1, 5.0, 1)
        for k in (0, 1):
            wires.via("tail", 1, 2, mos_strip(x, 1, k), lines["tail"])
        wires.line("tail", 1, mos_strip(x, 1, 0), 5.0, mos_strip(x, 1, 0), 5.5, width=0.16)
        wires.line("tail", 1, mos_strip(x, 1, 0), 5.5, mos_gate(x, 1, 0), 5.5)
    wires.line("inp", 1, mos_gate(px, 1, 0), 5.5, mos_gate(px, 1, 0), 6.2)
    wires.via("inp", 1, 3, mos_gate(px, 1, 0), 6.2)
    ports["inp"] = wires.pad("inp", mos_gate(px, 1, 0), 6.2)
    wires.via("inn", 1, 3, mos_gate(px, 1, 1), -1.2)
    wires.line("inn", 1, mos_gate(px, 1, 1), -0.5, mos_gate(px, 1, 1), -1.2)
    ports["inn"] = wires.pad("inn", mos_gate(px, 1, 1), -1.2)
    wires.via("tail", 2, 3, 0.5, lines["tail"])
    ports["tail"] = wires.pad("tail", 0.5, lines["tail"])

    # lower channel: drains of the pair to the loads and mirrors
    track = {"da": 7.0, "db": 7.7, "out": 8.4, "dp": 9.1}
    below = {net: [] for net in track}
    below["da"].append(mos_strip(px, 1, 4) + 0.69)
    below["db"].append(mos_gate(nx + 3 * pitch, 2, 0))  # on the line of xn2's gate
    for net in ("da", "db"):
        x = below[net][0]
        wires.via(net, 2, 3, x, lines[net])
        wires.line(net, 3, x, lines[net], x, track[net])

    # nmos row in a ptap ring: dummy, xn3, xn1, xn2, xn4, dummy
    nmos = kit.pcell(ly, "nmos", w="2u", l="2u", ng=1)
    row = [None, ("out", "da", "sc"), ("da", "da", "sa"), ("db", "db", "sb"), ("dp", "db", "sd"), None]
    ptap_ring(ly, wires, nx - 1.9, 10.0, nx + 5 * pitch + 2.68 + 1.9, 15.58)
    sources = {}
    for i, terminals in enumerate(row):
        x0 = nx + i * pitch
        kit.place(cell, nmos, x0, ny)
        xs, xg, xd = mos_strip(x0, 2, 0), mos_gate(x0, 2, 0), mos_strip(x0, 2, 1)
        if terminals is None:
            gate_contact(wires, "vss", xg, 2, ny, -1)
            wires.line("vss", 1, xg, ny - 0.5, xg, 10.5)
            for x in (xs, xd):
                wires.line("vss", 1, x, ny + 1.0, x, 10.5, width=0.16)
            continue
        drain, gate, source = terminals
        gate_contact(wires, gate, xg, 2, ny, -1)
        wires.via(gate, 1, 3, xg, ny - 0.5)
        wires.line(gate, 3, xg, ny - 0.5, xg, track[gate])
        wires.via(drain, 1, 3, xd, ny + 1.0)
        wires.line(drain, 3, xd, ny + 1.0, xd, track[drain])
        wires.via(source, 1, 3, xs, ny + 1.0)
        sources[source] = xs
        for net, x in ((gate, xg), (drain, xd)):
            below[net].append(x)

    # pmos mirror in a vdd well: dummy, xp5, xp6, dummy
    pmos = kit.pcell(ly, "pmos", w="1u", l="2u", ng=1)
    wx = nx + 5 * pitch + 2.68 + 1.9 + 2.5
    well_tap = kit.pcell(ly, "ntap1", w=f"{3 * pitch + 2.68:.2f}u", l="1u")
    kit.place(cell, well_tap, wx, ny + 2.0)
    kit.box(cell, kit.NWELL, wx - 0.6, ny - 1.3, wx + 3 * pitch + 2.68 + 0.6, ny + 3.6)
    wires.box("vdd", 1, wx + 0.08, ny + 2.1, wx + 3 * pitch + 2.6, ny + 2.9)
    row = [None, ("dp", "dp", "pe"), ("out", "dp", "pf"), None]
    for i, terminals in enumerate(row):
        x0 = wx + i * pitch
        kit.place(cell, pmos, x0, ny)
        xs, xg, xd = mos_strip(x0, 2, 0), mos_gate(x0, 2, 0), mos_strip(x0, 2, 1)
        if terminals is None:
            gate_contact(wires, "vdd", xg, 2, ny, -1)
            wires.line("vdd", 1, xg, ny - 0.5, xg, ny - 0.9)
            for x in (xs, xd):
                wires.line("vdd", 1, x, ny + 0.5, x, ny + 2.5, width=0.16)
            wires.line("vdd", 1, xs, ny - 0.9, xd, ny - 0.9)
            wires.line("vdd", 1, xs if i == 0 else xd, ny - 0.9, xs if i == 0 else xd, ny + 0.5)
            continue
        drain, gate, source = terminals
        gate_contact(wires, gate, xg, 2, ny, -1)
        wires.via(gate, 1, 3, xg, ny - 0.5)
        wires.line(gate, 3, xg, ny - 0.5, xg, track[gate])
        wires.via(drain, 1, 3, xd, ny + 0.5)
        wires.line(drain, 3, xd, ny + 0.5, xd, track[drain])
        wires.via(source, 1, 3, xs, ny + 0.5)
        sources[source] = xs
        for net, x in ((gate, xg), (drain, xd)):
            below[net].append(x)
    for net, xs in below.items():
        for x in xs:
            wires.via(net, 2, 3, x, track[net])
        wires.line(net, 2, min(xs), track[net], max(xs), track[net])
    ports["out"] = wires.pad("out", below["out"][0], track["out"])

    # resistors: xr1 to xr4 interleaved, then xr5 with xr6, dummies at the ends of both groups
    group = "12344321" * 4
    order = [None] + [f"r{c}" for c in group] + [None] + [f"r{c}" for c in "5665" * 4] + [None]
    terminals = {None: "vss", "r1": ("sa", "vss"), "r2": ("sb", "vss"), "r3": ("sc", "vss"),
                 "r4": ("sd", "vss"), "r5": ("vdd", "pe"), "r6": ("vdd", "pf")}
    ay = 25.5
    stubs = resistor_array(ly, wires, 0.0, ay, order, terminals, 65.5)

    # upper channel: sources to their resistors, and the supplies
    upper = {"sa": 16.5, "sb": 17.2, "sc": 17.9, "sd": 18.6, "pe": 19.3, "pf": 20.0, "vdd": 20.7}
    vss_y, stub_y = ay - 3.1, ay - 3.8
    for x, y in stubs["vss"]:
        wires.line("vss", 1, x, y, x, vss_y)
        wires.via("vss", 1, 2, x, vss_y)
    xs = [x for x, _ in stubs["vss"]]
    wires.line("vss", 2, min(xs), vss_y, max(xs), vss_y)
    for net, y in upper.items():
        points = []
        for x, top in stubs[net]:
            wires.line(net, 1, x, top, x, stub_y)
            wires.via(net, 1, 3, x, stub_y)
            wires.line(net, 3, x, stub_y, x, y)
            points.append(x)
        if net in sources:
            wires.line(net, 3, sources[net], ny + (1.0 if net[0] == "s" else 0.5), sources[net], y)
            points.append(sources[net])
        if net == "vdd":
            x = wx + 0.5
            wires.via("vdd", 1, 3, x, ny + 2.5)
            wires.line("vdd", 3, x, ny + 2.5, x, y)
            points.append(x)
            ports["vdd"] = wires.pad("vdd", x, ny + 2.5)
        for x in points:
            wires.via(net, 2, 3, x, y)
        wires.line(net, 2, min(points), y, max(points), y)
    x = nx - 1.5
    wires.via("vss", 1, 3, x, 15.2)
    wires.via("vss", 2, 3, x, vss_y)
    wires.line("vss", 3, x, 15.2, x, vss_y)
    ports["vss"] = wires.pad("vss", x, 15.2)

    wires.check()
    return cell, ports, {"tail": (px + 5.0, 2.5)}


if __name__ == "__main__":
    ly = kit.new_layout()
    cell, ports, wells = draw(ly)
    for name, (metal, x, y) in ports.items():
        kit.label(cell, metal, name, x, y)
    for name, (x, y) in wells.items():
        cell.shapes(ly.layer(63, 0)).insert(kit.db.DText(name, kit.db.DTrans(kit.db.DVector(x, y))))
    kit.write(ly, "build/layout/ota_limiter.gds")
