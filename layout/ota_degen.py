import itertools
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

SALBLOCK, EXTBLOCK, TOPVIA1 = (28, 0), (111, 0), (125, 0)
PITCH = 1.42
RS_SEGMENT = 27.76
RS_SEGMENTS = 24
DEGEN_SEGMENT = 27.7
TRACK = 0.7
WIRE = 0.3
# self-cascode bottoms and NMOS top (w, l), as in circuit/ota_degen.spice
NMOS_BOTTOM = (1.4, 1)
NMOS_TOP = (12, 0.8)
PMOS_BOTTOM = (1, 1)
# side of each of the two anti-parallel lead caps (um), the schematic's lead parameter
LEAD = 3.84


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def hwire(cell, metal, x1, x2, y, width=WIRE):
    half = width / 2
    kit.box(cell, kit.METAL[metal], min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vwire(cell, metal, x, y1, y2, width=WIRE):
    half = width / 2
    kit.box(cell, kit.METAL[metal], x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def pad(cell, x, y):
    kit.box(cell, kit.METAL[3], x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def boxes(cell, layer, shift):
    # the PCells draw some shapes twice
    found = {}
    for shape in cell.shapes(cell.layout().layer(*layer)).each():
        if shape.is_box():
            box = shape.dbox.moved(shift)
            found[(box.left, box.bottom, box.right, box.top)] = box
    return sorted(found.values(), key=lambda box: box.left)


class Mos:
    def __init__(self, cell, kind, width, length, x, y, ng=1):
        device = kit.pcell(cell.layout(), kind, w=f"{width:g}u", l=f"{length:g}u", ng=ng)
        kit.place(cell, device, x, y)
        shift = db.DVector(x, y)
        self.active = kit.extent(device).moved(shift)
        self.strips = [box.center().x for box in boxes(device, kit.METAL[1], shift)]
        self.gates = boxes(device, kit.GATPOLY, shift)

    def gate_contacts(self, cell, side):
        if side == "top":
            edge = self.active.top
            y, low, high = edge + 0.41, edge, edge + 0.6
        else:
            edge = self.active.bottom
            y, low, high = edge - 0.41, edge - 0.6, edge
        for gate in self.gates:
            x = gate.center().x
            kit.box(cell, kit.GATPOLY, gate.left, low, gate.right, high)
            if gate.width() < 0.3:
                # widen short gates only clear of the active edge (Gat.d)
                near, far = (edge + 0.15, high) if side == "top" else (low, edge - 0.15)
                kit.box(cell, kit.GATPOLY, x - 0.15, near, x + 0.15, far)
            kit.box(cell, kit.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        hwire(cell, 1, self.gates[0].center().x, self.gates[-1].center().x, y)
        return y

    def gate_x(self, index=0):
        return self.gates[index].center().x


def cascode(cell, kind, bottom, top, x, top_fingers=1):
    # upper device stacked on the lower one, its source strip in line with the lower drain strip;
    # a two-finger upper device has its drain in the middle and both sources strapped in the gap
    low = Mos(cell, kind, bottom[0], bottom[1], x, 0)
    high = Mos(cell, kind, top[0], top[1], snap(low.strips[-1] - 0.15), low.active.top + 0.6, ng=top_fingers)
    middle = low.strips[-1]
    kit.box(cell, kit.METAL[1], middle - 0.08, low.active.top, middle + 0.08, high.active.bottom)
    if top_fingers > 1:
        kit.box(cell, kit.METAL[1], high.strips[0] - 0.08, low.active.top + 0.2,
                high.strips[-1] + 0.08, low.active.top + 0.4)
        for x in high.strips[2::2]:
            kit.box(cell, kit.METAL[1], x - 0.08, low.active.top + 0.2, x + 0.08, high.active.bottom)
    low.bar = low.gate_contacts(cell, "bottom")
    high.bar = high.gate_contacts(cell, "top")
    return low, high


def diode(cell, device):
    x = device.strips[1]
    kit.box(cell, kit.METAL[1], x - 0.08, device.active.top - 0.1, x + 0.08, device.bar)


def gate_link(cell, x, low, high):
    kit.via(cell, 1, x, low.bar)
    kit.via(cell, 1, x, high.bar)
    vwire(cell, 2, x, low.bar, high.bar)


def ring(cell, left, bottom, right, top):
    # four ptap1 strips with abutting active and one Metal1 frame
    ly = cell.layout()
    height = snap(top - bottom - 2)
    for x, y, across, along in ((left, bottom, right - left, 1), (left, top - 1, right - left, 1),
                                (left, bottom + 1, 1, height), (right - 1, bottom + 1, 1, height)):
        kit.place(cell, kit.pcell(ly, "ptap1", w=f"{snap(across):g}u", l=f"{snap(along):g}u"), x, y)
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + 1), (left, top - 1, right, top),
                           (left, bottom, left + 1, top), (right - 1, bottom, right, top)):
        kit.box(cell, kit.METAL[1], x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)


def draw_resistors(ly, name, order, length):
    # series joins alternate top and bottom, starting on top; ends are (start, end) head centres
    cell = ly.create_cell(name)
    segment = kit.pcell(ly, "rppd", must=kit.POLYRES, w="1u", l=f"{length:g}u", b=0)
    xs = [snap(i * PITCH) for i in range(len(order))]
    for x in xs:
        kit.place(cell, segment, x, 0)

    # merged implant and blocks, since single segments at this pitch fail Sal.b and pSD.b
    right = xs[-1] + 1
    kit.box(cell, SALBLOCK, -0.2, 0, right + 0.2, length)
    kit.box(cell, EXTBLOCK, -0.2, 0, right + 0.2, length)
    kit.box(cell, EXTBLOCK, -0.18, -0.61, right + 0.18, length + 0.61)
    kit.box(cell, kit.PSD, -0.18, -0.61, right + 0.18, length + 0.61)

    head = {"bottom": -0.28, "top": length + 0.28}
    other = {"top": "bottom", "bottom": "top"}
    joins = {"top": [], "bottom": []}
    ends = {}
    for resistor in dict.fromkeys(order):
        positions = [i for i, r in enumerate(order) if r == resistor]
        if resistor == "dummy":
            for i in positions:
                kit.box(cell, kit.METAL[1], xs[i] + 0.35, head["bottom"], xs[i] + 0.65, head["top"])
            ends["dummy"] = [(xs[i] + 0.5, head["bottom"]) for i in positions]
            continue
        side = "top"
        for a, b in zip(positions, positions[1:]):
            joins[side].append((a, b))
            side = other[side]
        ends[resistor] = ((xs[positions[0]] + 0.5, head["bottom"]), (xs[positions[-1]] + 0.5, head[side]))

    # joins of neighbours on Metal1, nested ones on Metal2 tracks, the inner track nearest
    depth = {}
    for side, pairs in joins.items():
        sign = 1 if side == "top" else -1
        y = head[side]
        for a, b in sorted(pairs, key=lambda pair: pair[1] - pair[0]):
            if b == a + 1:
                kit.box(cell, kit.METAL[1], xs[a] + 0.02, y - 0.15, xs[b] + 0.98, y + 0.15)
                continue
            inner = [depth[(side, c, d)] for c, d in pairs if a < c < d < b and d != c + 1]
            assert all(not (a < c < b < d or c < a < d < b) for c, d in pairs), (name, a, b)
            level = 1 + max(inner, default=0)
            depth[(side, a, b)] = level
            track = y + sign * TRACK * level
            for i in (a, b):
                kit.via(cell, 1, xs[i] + 0.5, y)
                vwire(cell, 2, xs[i] + 0.5, y, track)
            hwire(cell, 2, xs[a] + 0.5, xs[b] + 0.5, track)
    levels = {side: max([v for (s, *_), v in depth.items() if s == side], default=0) for side in joins}
    return cell, ends, xs, levels


def draw_nmos(ly, name, bottom):
    # bottoms in one row (dummy n3 n1 n2 n4 dummy), each top above its bottom, ptap ring around
    cell = ly.create_cell(name)
    width = 0.68 + bottom[1]
    # a longer two-finger top reaches further right over the next column
    pitch = snap(width + 1.9 + 2 * max(0.0, NMOS_TOP[1] - 0.4))
    columns = {}
    for i, tag in enumerate(("n3", "n1", "n2", "n4")):
        columns[tag] = cascode(cell, "nmos", bottom, NMOS_TOP, (i + 1) * pitch, top_fingers=2)
    (n3b, n3t), (n1b, n1t), (n2b, n2t), (n4b, n4t) = (columns[t] for t in ("n3", "n1", "n2", "n4"))

    # gates and diodes
    hwire(cell, 1, n3b.gate_x(), n1b.gate_x(), n3b.bar)
    hwire(cell, 1, n2b.gate_x(), n4b.gate_x(), n2b.bar)
    hwire(cell, 1, n3t.gate_x(), n1t.strips[1], n3t.bar)
    hwire(cell, 1, n2t.gate_x(), n4t.gate_x(), n2t.bar)
    diode(cell, n1t)
    diode(cell, n2t)
    link_a, link_b = 2 * pitch - 0.6, 4 * pitch - 0.6
    gate_link(cell, link_a, n3b, n3t)
    gate_link(cell, link_b, n2b, n4t)

    # ring
    top_edge = n3t.bar + 1.2
    ring_bottom, ring_top = -2.6, snap(top_edge + 1)
    left, right = -2.0, snap(5 * pitch + width + 2)
    # each side grows by whole 0.34 um contact pitches from a size whose corner contacts clear
    # Cnt.b, because the strips centre their contacts and other lengths bring them too close
    right = snap(left + 20.58 + math.ceil((right - left - 20.58) / 0.34 - 1e-6) * 0.34)
    ring_top = snap(ring_bottom + 12.81 + math.ceil((ring_top - ring_bottom - 12.81) / 0.34 - 1e-6) * 0.34)

    # dummies tied to the ring
    for x in (0, 5 * pitch):
        dummy = Mos(cell, "nmos", bottom[0], bottom[1], x, 0)
        dummy.gate_contacts(cell, "bottom")
        kit.box(cell, kit.METAL[1], x + 0.07, ring_bottom + 0.9, x + width - 0.07, 0.1)
    ring(cell, left, ring_bottom, right, ring_top)

    # sources down out of the ring
    exits = {}
    exit_y = ring_bottom - 0.6
    for tag, net in (("n3", "sc"), ("n1", "sa"), ("n2", "sb"), ("n4", "sd")):
        low = columns[tag][0]
        x = low.strips[0]
        kit.via(cell, 1, x, low.active.center().y)
        vwire(cell, 2, x, low.active.center().y, exit_y)
        exits[net] = (x, exit_y)

    vss = (left + 0.5, ring_bottom + 0.5)
    kit.via_stack(cell, 1, 3, *vss)
    terminals = {
        "sources": exits,
        "da": (link_a, n3b.bar, n3t.bar),
        "db": (link_b, n2b.bar, n2t.bar),
        "out": (n3t.strips[1], n3t.active.center().y),
        "dp": (n4t.strips[1], n4t.active.center().y),
        "vss": vss,
    }
    return cell, terminals, db.DBox(left, exit_y - 0.15, right, ring_top)


def draw_pmos(ly, name, bottom):
    # p5 and p6 columns in one well on vdd, tie on the left
    cell = ly.create_cell(name)
    width = 0.68 + bottom[1]
    pitch = snap(width + 1.9)
    p5b, p5t = cascode(cell, "pmos", bottom, (3, 1), 0)
    p6b, p6t = cascode(cell, "pmos", bottom, (3, 1), pitch)
    hwire(cell, 1, p5b.gate_x(), p6b.gate_x(), p5b.bar)
    hwire(cell, 1, p5t.gate_x(), p6t.gate_x(), p5t.bar)
    diode(cell, p5t)
    link = pitch - 0.6
    gate_link(cell, link, p5b, p5t)

    exit_y = -1.6
    exits = {}
    for device, net in ((p5b, "pe"), (p6b, "pf")):
        x = device.strips[0]
        kit.via(cell, 1, x, device.active.center().y)
        vwire(cell, 2, x, device.active.center().y, exit_y)
        exits[net] = (x, exit_y)

    # one pSD over both columns closes the notches between them (pSD.b)
    kit.box(cell, kit.PSD, -0.18, -0.3, p6t.active.right + 0.18, p5t.active.top + 0.3)

    # tie and well
    tie_bottom, tie_top = -0.6, p5t.active.top
    kit.place(cell, kit.pcell(ly, "ntap1", w="1u", l=f"{snap(tie_top - tie_bottom):g}u"), -2.0, tie_bottom)
    vdd = (-1.5, tie_bottom + 0.3)
    kit.via_stack(cell, 1, 3, *vdd)
    right = p6t.active.right + 0.6
    kit.box(cell, kit.NWELL, -2.5, -1.0, right, p5t.bar + 0.6)

    terminals = {
        "sources": exits,
        "dp": (link, p5b.bar, p5t.bar),
        "out": (p6t.strips[-1], p6t.active.bottom + 0.3, p6t.active.top - 0.3),
        "vdd": vdd,
    }
    return cell, terminals, db.DBox(-2.5, exit_y - 0.15, right, p5t.bar + 0.6)


def end_dummies(cell, device, side):
    # a finger at each end, sharing the outer source strip; gate, source, drain and well all
    # sit on the well's source net, so LVS drops it. Their gates are contacted on the side
    # away from the device's own gate bar
    for x in (device.active.left - 0.63, device.active.right - 0.3):
        dummy = Mos(cell, "pmos", 6, 0.25, snap(x), 0)
        bar = dummy.gate_contacts(cell, side)
        if side == "top":
            low, high = dummy.active.top - 0.1, bar + 0.15
        else:
            low, high = bar - 0.15, dummy.active.bottom + 0.1
        kit.box(cell, kit.METAL[1], dummy.strips[0] - 0.08, low, dummy.strips[-1] + 0.08, high)


# Metal2 bars across the whole pair, from the bottom: da, tail_a, tail_b, db. Each bar crosses
# every strip of all four halves, so the A bars meet the same strips, wells and neighbours as
# the B bars, mirrored about the middle of the active (PAIR_AXIS); each side's gates, ties and
# gate line sit on its own side of that axis
PAIR_BARS = {"da": 1.2, "tail_a": 2.4, "tail_b": 3.6, "db": 4.8}
PAIR_AXIS = 3.0


def draw_pair(ly, name):
    # A B B A halves of 24u ng=4, each in a well of its own with a tie and end dummies;
    # the A side (inp, tail_a, da) below the axis, the B side (inn, tail_b, db) its mirror above
    cell = ly.create_cell(name)
    span, reach, gap = 2.82, 0.94, 1.8
    tags = ("a1", "b1", "b2", "a2")
    xs = {tag: snap(reach - 0.31 + i * (span + 2 * reach + gap)) for i, tag in enumerate(tags)}
    half = {tag: Mos(cell, "pmos", 24, 0.25, x, 0, ng=4) for tag, x in xs.items()}
    top = half["a1"].active.top

    def mirrored(y):
        return snap(2 * PAIR_AXIS - y)

    def side(tag):
        return "a" if tag[0] == "a" else "b"

    gate_side = {"a": "bottom", "b": "top"}
    other = {"bottom": "top", "top": "bottom"}
    bars = {tag: device.gate_contacts(cell, gate_side[side(tag)]) for tag, device in half.items()}
    for tag, device in half.items():
        end_dummies(cell, device, other[gate_side[side(tag)]])
    assert top == 6 and abs(bars["a1"] - mirrored(bars["b1"])) < 1e-6

    # bars: each strip meets its own side's source or drain bar
    left, right = half["a1"].strips[0], half["a2"].strips[-1]
    for net, y in PAIR_BARS.items():
        hwire(cell, 2, left, right, y)
    for tag, device in half.items():
        s = side(tag)
        for i, x in enumerate(device.strips):
            kit.via(cell, 1, x, PAIR_BARS["tail_" + s] if i % 2 == 0 else PAIR_BARS["d" + s])

    # wells, each tie 1 um inside its well so that no nBuLay faces another well (NBL.d); the A
    # ties below the pair, the B ties above it, each on Metal3 to its tail bar
    well_low, well_high, tie_a = -3.44, 6.31, -2.7
    for tag, device in half.items():
        x = xs[tag]
        a = side(tag) == "a"
        low, high = (well_low, well_high) if a else (mirrored(well_high), mirrored(well_low))
        kit.box(cell, kit.NWELL, x - reach, low, x + span + reach, high)
        tie_y = tie_a if a else mirrored(tie_a)
        tie = kit.pcell(ly, "ntap1", w=f"{snap(span + 2 * reach - 2):g}u", l="1u")
        kit.place(cell, tie, x - reach + 1, tie_y - 0.5)
        bar_y = PAIR_BARS["tail_" + side(tag)]
        kit.via_stack(cell, 1, 3, device.strips[2], tie_y)
        kit.via(cell, 2, device.strips[2], bar_y)
        vwire(cell, 3, device.strips[2], tie_y, bar_y)

    # gates: inp on a Metal2 line under the pair, inn on its mirror above, both across the pair
    line_y = {"a": -1.3, "b": mirrored(-1.3)}
    # both gate pads on the outer strip of a1, where no well lies over or under the other's
    pad_x = half["a1"].strips[0]
    for tag, device in half.items():
        s = side(tag)
        x = device.gate_x(1)
        kit.via(cell, 1, x, bars[tag])
        vwire(cell, 2, x, bars[tag], line_y[s])
    for s in "ab":
        hwire(cell, 2, pad_x, half["a2"].gate_x(1), line_y[s])
    inp, inn = (pad_x, line_y["a"]), (pad_x, line_y["b"])
    for point in (inp, inn):
        kit.via(cell, 2, *point)
        pad(cell, *point)

    # drains leave to the left on Metal3 over the first drain strip, tails to the right
    exit_x = half["a1"].strips[1]
    for net in ("da", "db"):
        kit.via(cell, 2, exit_x, PAIR_BARS[net])

    terminals = {
        "inp": inp, "inn": inn,
        "da": (exit_x, PAIR_BARS["da"]), "db": (exit_x, PAIR_BARS["db"]),
        "tail_a": (right, PAIR_BARS["tail_a"]), "tail_b": (right, PAIR_BARS["tail_b"]),
        "well_a": [(half[tag].strips[2], 3.0) for tag in ("a1", "a2")],
        "well_b": [(half[tag].strips[2], 3.0) for tag in ("b1", "b2")],
    }
    box = db.DBox(xs["a1"] - reach, well_low, xs["a2"] + span + reach, mirrored(well_low))
    return cell, terminals, box


def draw_leads(ly, name, side, x_a, x_b):
    """The lead capacitance as two cmim of side `side` in anti-parallel, one above the other and
    centred between the tail_a line at x_a and the tail_b line at x_b (Metal3, drawn by the
    caller), so that each tail carries one top and one bottom plate. The upper cap has its top
    plate on tail_a and the lower one on tail_b; the drawing turns into itself by half a turn
    about its centre, with the two tails exchanged. Each bottom plate has a Metal5 tab on the
    far tail's line, in the gap between the caps, and each top plate a TopMetal1 strap to a
    Metal5 island on the outer side, joined to its tail's line on Metal3."""
    cell = ly.create_cell(name)
    middle = snap((x_a + x_b) / 2)
    lower = 2.4
    upper = snap(lower + side + 2.5)
    corner = snap(middle - side / 2)
    mim = kit.pcell(ly, "cmim", must=kit.MIM, w=f"{side:g}u", l=f"{side:g}u")
    for y in (lower, upper):
        kit.place(cell, mim, corner, y)
    islands = {"tail_b": 0.5, "tail_a": snap(upper + side + 1.9)}
    tabs = {"tail_a": snap(lower + side + 1.1), "tail_b": snap(upper - 1.1)}
    line = {"tail_a": x_a, "tail_b": x_b}
    for net, y in islands.items():
        plate = upper if net == "tail_a" else lower
        kit.box(cell, kit.METAL[5], middle - 0.5, y - 0.5, middle + 0.5, y + 0.5)
        kit.box(cell, TOPVIA1, middle - 0.21, y - 0.21, middle + 0.21, y + 0.21)
        low, high = sorted((y - 0.82 if net == "tail_b" else y + 0.82, plate + side / 2))
        kit.box(cell, kit.METAL[6], middle - 0.82, low, middle + 0.82, high)
        kit.via_stack(cell, 3, 5, middle, y)
        hwire(cell, 3, middle, line[net], y)
    for net, y in tabs.items():
        x = line[net]
        kit.box(cell, kit.METAL[5], x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        kit.via_stack(cell, 3, 5, x, y)
    height = snap(islands["tail_a"] + 0.82)
    return cell, {"tail_a": [islands["tail_a"], tabs["tail_a"]], "tail_b": [islands["tail_b"], tabs["tail_b"]]}, height


def clear(nets):
    # no vertical of one net may run through the horizontal of another
    for i, (start, end, level) in enumerate(nets):
        low, high = sorted((start[0], end[0]))
        for j, (other_start, other_end, other_level) in enumerate(nets):
            for x, y in (other_start, other_end) if i != j else ():
                across = low - 0.5 < x < high + 0.5
                if across and min(y, other_level) - 0.5 < level < max(y, other_level) + 0.5:
                    return False
    return True


def staircase(cell, nets):
    for (x1, y1), (x2, y2), level in nets:
        vwire(cell, 2, x1, y1, level)
        hwire(cell, 2, x1, x2, level)
        vwire(cell, 2, x2, level, y2)


def draw(ly, name="ota_degen", nmos_bottom=NMOS_BOTTOM, pmos_bottom=PMOS_BOTTOM, lead=LEAD):
    top = ly.create_cell(name)

    # resistor arrays: r1 to r4 in groups of r3 r1 r2 r4, every other group mirrored
    group = ["r3", "r1", "r2", "r4"]
    low_order = ["dummy"] + sum((group if i % 2 == 0 else group[::-1] for i in range(7)), []) + ["dummy"]
    couple = ["r5", "r6"]
    high_order = ["dummy"] + sum((couple if i % 2 == 0 else couple[::-1] for i in range(7)), []) + ["dummy"]
    # rs as two serpentines of 12 that end side by side in the middle of the array, tail_a on the
    # left one and tail_b on the right one, their outer ends joined under the array
    half = RS_SEGMENTS // 2
    assert half % 2 == 0, "each half of rs must end at the bottom of the array"
    rs_order = ["dummy"] + ["rs1"] * half + ["rs2"] * half + ["dummy"]
    low, low_ends, low_xs, low_levels = draw_resistors(ly, name + "_r1to4", low_order, DEGEN_SEGMENT)
    high, high_ends, high_xs, high_levels = draw_resistors(ly, name + "_r5r6", high_order, DEGEN_SEGMENT)
    rs, rs_ends, rs_xs, rs_levels = draw_resistors(ly, name + "_rs", rs_order, RS_SEGMENT)
    assert rs_levels == {"top": 0, "bottom": 0}

    nmos, nmos_t, nmos_box = draw_nmos(ly, name + "_nmos", nmos_bottom)
    pmos, pmos_t, pmos_box = draw_pmos(ly, name + "_pmos", pmos_bottom)
    pair, pair_t, pair_box = draw_pair(ly, name + "_pair")

    # rows from the bottom: vss rail, r1 to r4 beside the lead caps, the nmos with the pmos above
    # it and the pair to their right, r5 r6 and rs, vdd rail; the two tail lines run straight
    # up on the right of the pair, through the lead caps, to the middle of rs
    rail = 1.0
    low_x, low_y = 1.0, snap(rail + 0.45 + 0.28 + TRACK * low_levels["bottom"] + 0.3)
    low_top = low_y + DEGEN_SEGMENT + 0.28 + TRACK * low_levels["top"]
    stair = [snap(low_top + TRACK * (k + 1)) for k in range(4)]
    band = stair[-1] + 0.6

    # the nmos and r1 to r4 are placed as mirror images (x to -x), so that n4 n2 n1 n3 run from
    # the left and the r4 r2 r1 r3 ends of r1 to r4 lie under the nmos in the same order: the
    # stair to them then stays under the nmos, clear of the pair's gate line and of the n2
    # drop from inp, which the stair under the pair coupled to sd (0.14 fF, 0.06 mrad of lead)
    low_w = low_xs[-1] + 1
    nmos_x = snap(1.5 + nmos_box.right)
    nmos_y = snap(band - nmos_box.bottom)
    nmos_top = nmos_y + nmos_box.top
    nmos_right = snap(nmos_x - nmos_box.left)
    # out leaves through the corridor between the nmos and the pair, 2.25 um clear of the wells
    corridor = 3.0
    pair_x = snap(nmos_right + corridor - pair_box.left)
    pair_y = snap(nmos_y + 2.0)
    # the tail lines 2 um right of the pair, or further if rs, centred on them, would reach r5 r6
    high_x = 1.0
    rs_x = snap(max(pair_x + pair_box.right + 2.0 - rs_ends["rs1"][1][0], high_x + high_xs[-1] + 1 + 1.5))
    line_x = {"tail_a": snap(rs_x + rs_ends["rs1"][1][0]), "tail_b": snap(rs_x + rs_ends["rs2"][0][0])}
    assert abs(line_x["tail_b"] - line_x["tail_a"] - PITCH) < 1e-6

    r5_x = high_x + high_ends["r5"][0][0]
    pmos_x = snap(max(1.5 - pmos_box.left, r5_x - pmos_t["sources"]["pe"][0]))
    out_level = snap(nmos_top + 0.75)
    dp_level = snap(out_level + 0.8)
    pmos_y = snap(dp_level + 0.75 + pmos_box.top)
    assert pmos_x + pmos_box.right + 1.5 < pair_x + pair_box.left
    middle_top = max(pmos_y - pmos_box.bottom, pair_y + pair_box.top)

    # channel under the top row: the r5 r6 bottom tracks, then pe and pf
    high_y = snap(middle_top + 0.6 + 0.28 + TRACK * (high_levels["bottom"] + 2))
    channel = [snap(high_y - 0.28 - TRACK * (high_levels["bottom"] + k + 1)) for k in range(2)]
    width = snap(max(rs_x + rs_xs[-1] + 1, pair_x + pair_box.right, line_x["tail_b"] + 2.5,
                     low_x + low_xs[-1] + 1) + 1.0)
    height = snap(high_y + DEGEN_SEGMENT + 0.28 + TRACK * 2 + 1.0 + rail)

    for block, x, y in ((high, high_x, high_y), (rs, rs_x, high_y), (pair, pair_x, pair_y)):
        kit.place(top, block, x, y)
    kit.place(top, low, low_x + low_w, low_y, rot=2, mirror=True)
    kit.place(top, nmos, nmos_x, nmos_y, rot=2, mirror=True)
    kit.place(top, pmos, pmos_x, pmos_y, mirror=True)
    low_origin, high_origin, rs_origin = (low_x + low_w, low_y, -1), (high_x, high_y), (rs_x, high_y)
    nmos_origin, pair_origin, pmos_origin = (nmos_x, nmos_y, -1), (pair_x, pair_y), (pmos_x, pmos_y)

    def at(origin, point, mirror=False):
        # origin (x, y) or (x, y, -1) for a block placed as its mirror image in x
        sign = origin[2] if len(origin) > 2 else 1
        return (snap(origin[0] + sign * point[0]), snap(origin[1] + (-point[1] if mirror else point[1])))

    # rails
    kit.box(top, kit.METAL[1], 0, 0, width, rail)
    kit.box(top, kit.METAL[1], 0, height - rail, width, height)

    # r1 to r4: vss ends and dummies down to the rail
    for point in [low_ends[tag][0] for tag in group] + low_ends["dummy"]:
        x, y = at(low_origin, point)
        vwire(top, 1, x, y, rail / 2)

    # sa to sd from the nmos sources down to the top ends of r1 to r4
    nets = []
    for tag, net in (("r3", "sc"), ("r1", "sa"), ("r2", "sb"), ("r4", "sd")):
        rx, ry = at(low_origin, low_ends[tag][1])
        kit.via(top, 1, rx, ry)
        nets.append((at(nmos_origin, nmos_t["sources"][net]), (rx, ry)))
    nets = next(placed for placed in ([(start, end, level) for (start, end), level in zip(nets, order)]
                                      for order in itertools.permutations(stair)) if clear(placed))
    staircase(top, nets)

    # nmos ring to the vss rail
    vx, vy = at(nmos_origin, nmos_t["vss"])
    vwire(top, 3, vx, vy, rail / 2)
    kit.via_stack(top, 1, 3, vx, rail / 2)

    # da and db from the pair into the nmos gate links
    for net in ("da", "db"):
        px, py = at(pair_origin, pair_t[net])
        lx, _ = at(nmos_origin, (nmos_t[net][0], 0))
        assert nmos_y + nmos_t[net][1] < py < nmos_y + nmos_t[net][2], net
        hwire(top, 3, lx, px, py)
        kit.via(top, 2, lx, py)

    # out and dp from the nmos drains up to the pmos: out on Metal3 at out_level, dp on Metal2 at
    # dp_level into the lower end of the pmos dp link; out also down to its pad in the corridor,
    # halfway between the pair's two gate lines
    nx, ny = at(nmos_origin, nmos_t["out"])
    px_out, *p_out = pmos_t["out"]
    out_x, out_y = snap(pmos_x + px_out), snap(pmos_y - (p_out[0] + p_out[1]) / 2)
    assert pmos_y - p_out[1] < out_y < pmos_y - p_out[0]
    out_pad = (snap(nmos_right + 0.75), snap(pair_y + PAIR_AXIS))
    kit.via(top, 1, nx, ny)
    vwire(top, 2, nx, ny, out_level)
    kit.via(top, 2, nx, out_level)
    hwire(top, 3, min(nx, out_x), out_pad[0], out_level)
    vwire(top, 3, out_x, out_level, out_y)
    kit.via_stack(top, 1, 3, out_x, out_y)
    kit.via(top, 2, out_pad[0], out_level)
    vwire(top, 2, out_pad[0], out_level, out_pad[1])
    kit.via(top, 2, *out_pad)
    pad(top, *out_pad)
    dx, dy = at(nmos_origin, nmos_t["dp"])
    link_x, *link = pmos_t["dp"]
    link_x, link_low = snap(pmos_x + link_x), snap(pmos_y - max(link))
    kit.via(top, 1, dx, dy)
    vwire(top, 2, dx, dy, dp_level)
    hwire(top, 2, dx, link_x, dp_level)
    vwire(top, 2, link_x, dp_level, link_low)

    # pe and pf up to r5 and r6
    nets = []
    for tag, net in (("r5", "pe"), ("r6", "pf")):
        rx, ry = at(high_origin, high_ends[tag][0])
        kit.via(top, 1, rx, ry)
        nets.append([at(pmos_origin, pmos_t["sources"][net], mirror=True), (rx, ry), None])
    for levels in ((channel[0], channel[1]), (channel[1], channel[0])):
        nets[0][2], nets[1][2] = levels
        if clear(nets):
            break
    assert clear(nets)
    staircase(top, nets)

    # r5 and r6 to the vdd rail, the pmos tie up on Metal3
    for tag in ("r5", "r6"):
        x, y = at(high_origin, high_ends[tag][1])
        vwire(top, 1, x, y, height - rail / 2)
    tx, ty = at(pmos_origin, pmos_t["vdd"], mirror=True)
    vwire(top, 3, tx, ty, height - rail / 2)
    kit.via_stack(top, 1, 3, tx, height - rail / 2)

    # top row dummies to vss along the top channel and the left edge
    dummy_track = snap(high_y + DEGEN_SEGMENT + 0.28 + TRACK * 2)
    dummy_x = []
    for origin, ends, length in ((high_origin, high_ends, DEGEN_SEGMENT), (rs_origin, rs_ends, RS_SEGMENT)):
        for point in ends["dummy"]:
            x, _ = at(origin, point)
            y = origin[1] + length + 0.28
            kit.via(top, 1, x, y)
            vwire(top, 2, x, y, dummy_track)
            dummy_x.append(x)
    edge_x = 0.45
    hwire(top, 2, edge_x, max(dummy_x), dummy_track)
    kit.via(top, 2, edge_x, dummy_track)
    vwire(top, 3, edge_x, dummy_track, rail / 2)
    kit.via_stack(top, 1, 3, edge_x, rail / 2)
    vss_pad = (edge_x, snap(rail + 1.0))
    pad(top, *vss_pad)

    # outer ends of rs1 and rs2 joined on Metal2 under the array
    joint = [at(rs_origin, rs_ends["rs1"][0]), at(rs_origin, rs_ends["rs2"][1])]
    joint_y = snap(joint[0][1] - TRACK)
    for x, y in joint:
        kit.via(top, 1, x, y)
        vwire(top, 2, x, y, joint_y)
    hwire(top, 2, joint[0][0], joint[1][0], joint_y)

    # the lead caps under the pair, between the tail lines; the tail pads under them
    leads, _, lead_height = draw_leads(ly, name + "_lead", lead, line_x["tail_a"], line_x["tail_b"])
    lead_y = snap(pair_y + pair_box.bottom - 1.5 - lead_height)
    kit.place(top, leads, 0, lead_y)
    pad_y = snap(lead_y - 1.0)
    assert pad_y - 0.45 > rail + 0.5 and lead_y > low_y
    heads = {"tail_a": at(rs_origin, rs_ends["rs1"][1]), "tail_b": at(rs_origin, rs_ends["rs2"][0])}
    tails = {}
    for net, x in line_x.items():
        head_x, head_y = heads[net]
        assert abs(head_x - x) < 1e-6
        # each tail bar runs on to the far line, so both bars have the same length
        bar_y = snap(pair_y + PAIR_BARS[net])
        hwire(top, 2, pair_x + pair_t[net][0], line_x["tail_b"], bar_y)
        kit.via(top, 2, x, bar_y)
        vwire(top, 3, x, pad_y, head_y)
        kit.via_stack(top, 1, 3, x, head_y)
        tails[net] = (x, pad_y)
        pad(top, *tails[net])

    vdd_pad = (snap(width / 2), snap(height - rail / 2))
    kit.via_stack(top, 1, 3, *vdd_pad)
    pad(top, *vdd_pad)

    ports = {
        "inp": (3, *at(pair_origin, pair_t["inp"])),
        "inn": (3, *at(pair_origin, pair_t["inn"])),
        "out": (3, *out_pad),
        "tail_a": (3, *tails["tail_a"]),
        "tail_b": (3, *tails["tail_b"]),
        "vdd": (3, *vdd_pad),
        "vss": (3, *vss_pad),
    }
    wells = {"tail_a": [at(pair_origin, point) for point in pair_t["well_a"]],
             "tail_b": [at(pair_origin, point) for point in pair_t["well_b"]]}
    return top, ports, wells


def write_cell(draw_function, name):
    ly = kit.new_layout()
    kit.write_block(ly, *draw_function(ly), f"build/layout/{name}.gds")


if __name__ == "__main__":
    write_cell(draw, "ota_degen")
