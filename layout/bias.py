import klayout.db as db

import kit

M1, M2, M3, M4 = (kit.METAL[n] for n in (1, 2, 3, 4))

# floorplan, bottom to top: resistors, nmos ring, diodes with the pull-up, beta-multiplier pmos
RES_PITCH = 1.36
RES_LENGTH = 27.55
NMOS_X, NMOS_Y = 12.0, 34.5
DIODE_X, CHAIN_Y = 20.0, 46.0
DIODE_Y = CHAIN_Y + 2.6
PMOS_X, PMOS_Y = 8.0, DIODE_Y + 7.0
VDD_X, VSS_X, BUS_Y = -4.0, 137.0, 84.5
PBIAS_X, SENSE_X = 41.5, 107.5

# 3 by 3 pmos array, xp1 in the centre
UNIT_W = 35.34
GAP = 3.8
PMOS_PITCH_X = UNIT_W + GAP
PMOS_PITCH_Y = 10.3
FINGER = 4.38

NMOS_PITCH = 9.2
NMOS_ROW = [
    ("dummy", "vss", "vss"), ("n1", "gp", "n1"), ("n2", "gn", "n2"), ("n3a", "pbias", "n3a"),
    ("n3b", "pbias", "n3b"), ("n3bs", "n3b", "sn3b"), ("n3as", "n3a", "sn3a"), ("n2s", "n2", "sn2"),
    ("n1s", "n1", "sn1"), ("dummy", "vss", "vss"),
]
# Metal2 runs above the nmos channels, one level per net and only as long as its pins are apart;
# gp, gn and pbias keep off this band
NMOS_LEVELS = {
    "sn1": 4.9, "sense": 4.9, "sn2": 5.35, "sn3a": 5.8, "sn3b": 6.25, "n1": 6.7, "n2": 7.15, "n3a": 7.6,
}
PBIAS_LEVEL = 8.2
GP_RIGHT_LEVEL = 5.8
GP_LEFT_X = 24.0

# degeneration resistors interleaved; the four leftover segments sit in the middle
DEGENERATION = {"A": "sn1", "B": "sn2", "C": "sn3a", "D": "sn3b"}
HALF = "ABCDDCBA" * 5
RES_ORDER = ["dummy"] + ["rb"] * 11 + ["dummy"] + list(HALF + "CABD" + HALF) + ["dummy"]


def hline(cell, layer, x1, x2, y, half):
    kit.box(cell, layer, min(x1, x2), y - half, max(x1, x2), y + half)


def vline(cell, layer, x, y1, y2, half):
    kit.box(cell, layer, x - half, min(y1, y2), x + half, max(y1, y2))


def gate_contacts(cell, x, y, width, pad_left, pad_right):
    # poly below the channel, contacts every 0.9 um, one Metal1 pad
    kit.box(cell, kit.GATPOLY, x + 0.34, y - 0.52, x + width - 0.34, y - 0.18)
    step = 0
    while x + 0.74 + 0.9 * step + 0.15 <= x + width - 0.34 - 0.07:
        kit.contact(cell, x + 0.74 + 0.9 * step, y - 0.37, poly=True)
        step += 1
    kit.box(cell, M1, pad_left, y - 0.52, pad_right, y - 0.22)


def short_gate(cell, x, y, centre):
    # two contacts on a short poly bar, which keeps the gate's poly over the field small
    kit.box(cell, kit.GATPOLY, centre - 0.75, y - 0.52, centre + 0.75, y - 0.18)
    for offset in (-0.45, 0.45):
        kit.contact(cell, centre + offset, y - 0.37, poly=True)


def resistors(top, ly):
    segment = kit.pcell(ly, "rppd", must=kit.POLYRES, w="1u", l=f"{RES_LENGTH}u", b=0)
    bottom_head, top_head = -0.28, RES_LENGTH + 0.28
    bus_y = -3.15
    centre = [RES_PITCH * index + 0.5 for index in range(len(RES_ORDER))]
    for index in range(len(RES_ORDER)):
        kit.place(top, segment, RES_PITCH * index, 0)

    def down_to(index, y):
        kit.box(top, M1, centre[index] - 0.15, y - 0.15, centre[index] + 0.15, -0.13)

    def up_to(index, y):
        kit.box(top, M1, centre[index] - 0.15, RES_LENGTH + 0.13, centre[index] + 0.15, y + 0.15)

    # dummies shorted over Metal2 and tied to vss
    for index, name in enumerate(RES_ORDER):
        if name == "dummy":
            for y in (bottom_head, top_head):
                kit.cut(top, 1, centre[index], y)
            vline(top, M2, centre[index], -0.43, RES_LENGTH + 0.43, 0.2)
            down_to(index, bus_y)

    # rb as a serpentine joined on the heads, sp2 at the top end so that it rises straight to the array
    rb = [index for index, name in enumerate(RES_ORDER) if name == "rb"]
    for k in range(len(rb) - 1):
        left, right = RES_PITCH * rb[k], RES_PITCH * rb[k + 1]
        if k % 2 == 0:
            kit.box(top, M1, left + 0.02, RES_LENGTH + 0.13, right + 0.98, RES_LENGTH + 0.43)
        else:
            kit.box(top, M1, left + 0.02, -0.43, right + 0.98, -0.13)
    ends = {"vdd": (centre[rb[0]], bottom_head), "sp2": (centre[rb[-1]], top_head)}
    x, y = ends["vdd"]
    kit.cut_stack(top, 1, 4, x, y)
    hline(top, M4, VDD_X - 0.25, x + 0.25, y, 0.25)
    x, y = ends["sp2"]
    kit.cut_stack(top, 1, 3, x, y)

    # degeneration jumpers on one Metal2 track per resistor and end
    sn = {}
    for order, letter in enumerate("ABCD"):
        chain = [index for index, name in enumerate(RES_ORDER) if name == letter]
        low, high = -1.0 - 0.5 * order, RES_LENGTH + 1.0 + 0.5 * order
        for k in range(len(chain) - 1):
            a, b = chain[k], chain[k + 1]
            y = low if k % 2 == 0 else high
            for index in (a, b):
                (down_to if y < 0 else up_to)(index, y)
                kit.cut(top, 1, centre[index], y)
            hline(top, M2, centre[a] - 0.15, centre[b] + 0.15, y, 0.12)
        down_to(chain[-1], bus_y)
        first = chain[0]
        pad_y = RES_LENGTH + 3.15
        up_to(first, pad_y)
        kit.cut(top, 1, centre[first], pad_y)
        kit.cut_stack(top, 2, 3, centre[first], pad_y)
        kit.box(top, M2, centre[first] - 0.2, pad_y - 0.2, centre[first] + 0.2, pad_y + 0.2)
        sn[DEGENERATION[letter]] = (centre[first], pad_y)

    hline(top, M1, -0.5, VSS_X + 0.25, bus_y, 0.25)
    kit.cut_stack(top, 1, 4, VSS_X, bus_y)
    return ends, sn, bus_y


def nmos_row(top, ly, sn):
    unit = kit.pcell(ly, "nmos", w="4u", l="8u", ng=1)
    startup = kit.pcell(ly, "nmos", w="16u", l="8u", ng=2)
    xs1 = kit.pcell(ly, "nmos", w="0.5u", l="5u", ng=1)
    x0, y0 = NMOS_X, NMOS_Y
    level = {net: y0 + offset for net, offset in NMOS_LEVELS.items()}
    gate_y = y0 - 0.37
    ring_y = y0 + 8.8
    stack_x = x0 + NMOS_PITCH * len(NMOS_ROW) + 1.0
    xs1_x = stack_x + 17.06 + 1.5
    pins = {}

    def strip(x, net, bottom=0.0):
        top_y = ring_y + 0.1 if net == "vss" else level[net] + 0.15
        kit.box(top, M1, x - 0.13, y0 + bottom, x + 0.13, top_y)
        if net != "vss":
            kit.cut(top, 1, x, level[net])
            pins.setdefault(net, []).append(x)

    # matched stacks with a dummy at each end
    gate_vias = []
    for index, (name, left, right) in enumerate(NMOS_ROW):
        x = x0 + NMOS_PITCH * index
        kit.place(top, unit, x, y0)
        short_gate(top, x, y0, x + 4.34)
        if name == "dummy":
            kit.box(top, M1, x + 0.07, y0 - 0.52, x + 8.09, y0 - 0.22)
            strip(x + 0.15, "vss", -0.52)
            strip(x + 8.53, "vss")
            continue
        kit.box(top, M1, x + (0.07 if left == "gn" else 0.59), y0 - 0.52, x + 8.09, y0 - 0.22)
        gate_vias.append(x + 4.34)
        if left == "gn":
            # xn2 is diode connected: its drain strip runs down into its own gate pad
            kit.box(top, M1, x + 0.02, y0 - 0.52, x + 0.28, y0 + 4.0)
        elif left == "gp":
            # down below the channel and over to the gp riser, clear of the sn risers
            kit.box(top, M1, x + 0.02, y0 - 1.2, x + 0.28, y0 + 4.0)
            kit.cut(top, 1, x + 0.15, y0 - 1.0)
            hline(top, M2, x - 0.05, GP_LEFT_X + 0.2, y0 - 1.0, 0.2)
            kit.cut_stack(top, 2, 4, GP_LEFT_X, y0 - 1.0)
        elif left == "pbias":
            kit.box(top, M1, x + 0.02, y0, x + 0.28, y0 + PBIAS_LEVEL + 0.2)
            kit.cut_stack(top, 1, 4, x + 0.15, y0 + PBIAS_LEVEL)
        elif left == "n3b":
            # n3b joins the neighbouring strips of xn3b and xn3bs in Metal1 just above the channel
            kit.box(top, M1, x - 0.8, y0 + 4.2, x + 0.28, y0 + 4.5)
            kit.box(top, M1, x + 0.02, y0, x + 0.28, y0 + 4.5)
        else:
            strip(x + 0.15, left)
        if right == "n3b":
            kit.box(top, M1, x + 8.40, y0, x + 8.66, y0 + 4.5)
        else:
            strip(x + 8.53, right)

    # start-up: xs2 over xs2s as one two-finger device, then xs1
    kit.place(top, startup, stack_x, y0)
    for finger in (0, 8.38):
        short_gate(top, stack_x + finger, y0, stack_x + finger + 4.34)
        kit.box(top, M1, stack_x + finger + 0.59, y0 - 0.52, stack_x + finger + 8.09, y0 - 0.22)
        gate_vias.append(stack_x + finger + 4.34)
    strip(stack_x + 0.15, "sense")
    strip(stack_x + 16.91, "vss")
    kit.place(top, xs1, xs1_x, y0)
    short_gate(top, xs1_x, y0, xs1_x + 2.84)
    kit.box(top, M1, xs1_x + 0.59, y0 - 0.52, xs1_x + 5.09, y0 - 0.22)
    kit.box(top, M1, xs1_x + 0.02, y0, xs1_x + 0.28, y0 + GP_RIGHT_LEVEL + 0.2)
    kit.cut(top, 1, xs1_x + 0.15, y0 + GP_RIGHT_LEVEL)
    kit.box(top, M2, xs1_x - 0.05, y0 + GP_RIGHT_LEVEL - 0.2, xs1_x + 0.35, y0 + GP_RIGHT_LEVEL + 0.2)
    kit.cut(top, 2, xs1_x + 0.15, y0 + GP_RIGHT_LEVEL)
    strip(xs1_x + 5.53, "vss")
    kit.cut(top, 1, xs1_x + 2.84, gate_y)
    hline(top, M2, xs1_x + 2.6, xs1_x + 6.65, gate_y, 0.12)
    kit.cut(top, 2, xs1_x + 6.5, gate_y)
    kit.cut(top, 2, xs1_x + 6.5, level["sense"])
    vline(top, M3, xs1_x + 6.5, gate_y - 0.15, level["sense"] + 0.15, 0.2)
    pins["sense"] += [xs1_x + 6.5, SENSE_X]

    # gn along the gate contacts
    for x in gate_vias:
        kit.cut(top, 1, x, gate_y)
    hline(top, M2, gate_vias[0] - 0.15, gate_vias[-1] + 0.15, gate_y, 0.12)

    # one short run per net, sn from its resistor pad
    for net, (x, y) in sn.items():
        kit.cut(top, 2, x, level[net])
        vline(top, M3, x, y - 0.2, level[net] + 0.2, 0.2)
        pins[net].append(x)
    for net, xs in pins.items():
        hline(top, M2, min(xs) - 0.15, max(xs) + 0.15, level[net], 0.12)

    # pbias from xn3a to xn3b
    drains = [x0 + NMOS_PITCH * index + 0.15
              for index, (_, left, _) in enumerate(NMOS_ROW) if left == "pbias"]
    hline(top, M4, min(drains) - 0.25, max(drains) + 0.25, y0 + PBIAS_LEVEL, 0.25)

    # ptap ring, 1 um clear of the gate pads
    left, right = x0 - 1.5, xs1_x + 8.5
    bottom = y0 - 2.74
    length = round(right - left, 3)
    height = round(ring_y - (bottom + 1.0) - 0.8, 3)
    strip_h = kit.pcell(ly, "ptap1", w=f"{length}u", l="1u")
    strip_v = kit.pcell(ly, "ptap1", w=f"{height}u", l="1u")
    for y in (bottom, ring_y):
        kit.place(top, strip_h, left, y)
        kit.box(top, M1, left, y, right, y + 1.0)
    for x in (left, right - 1.0):
        kit.place(top, strip_v, x + 1.0, bottom + 1.4, rot=1)
        kit.box(top, M1, x, bottom + 1.0, x + 1.0, ring_y)
    kit.box(top, M1, right, ring_y, VSS_X + 0.25, ring_y + 1.0)
    kit.cut_stack(top, 1, 4, VSS_X, ring_y + 0.5)
    return level, gate_y, xs1_x + 0.15


def diodes_and_pullup(top, ly):
    x0 = DIODE_X
    width = 91.5
    unit = kit.pcell(ly, "pmos", w="1.5u", l="8u", ng=1)
    chain = kit.pcell(ly, "pmos", w="4u", l="10u", ng=8)
    tie = kit.pcell(ly, "ntap1", w=f"{width}u", l="1u")
    ties = [CHAIN_Y + 0.85, DIODE_Y + 1.85]
    for y in ties:
        kit.place(top, tie, x0, y)
        kit.box(top, M1, VDD_X - 0.25, y, x0 + width, y + 1.0)
        kit.cut_stack(top, 1, 4, VDD_X, y + 0.5)
    kit.box(top, kit.NWELL, x0 - 1.0, CHAIN_Y - 0.31, x0 + width + 1.0, ties[1] + 2.0)

    # pull-up chain, vdd on the left finger and sense on the right one
    cx, cy = x0 + 3.0, CHAIN_Y
    kit.place(top, chain, cx, cy)
    for finger in range(8):
        left = cx + 0.34 + 10.38 * finger
        kit.box(top, kit.GATPOLY, left, cy - 0.5, left + 10.0, cy - 0.18)
    kit.box(top, kit.GATPOLY, cx + 0.34, cy - 0.9, cx + 83.0, cy - 0.5)
    for step in range(41):
        kit.contact(top, cx + 1.0 + 2.0 * step, cy - 0.7)
    kit.box(top, M1, cx + 0.34, cy - 0.85, cx + 83.0, cy - 0.55)
    for step in range(9):
        kit.cut(top, 1, cx + 2.0 + 10.0 * step, cy - 0.7)
    hline(top, M2, cx + 1.5, VSS_X + 0.25, cy - 0.7, 0.12)
    kit.cut_stack(top, 2, 4, VSS_X, cy - 0.7)
    for strip in range(1, 8):
        kit.box(top, M1, cx + 0.02 + 10.38 * strip, cy, cx + 0.28 + 10.38 * strip, cy + 0.5)
    kit.box(top, M1, cx + 0.07, cy, cx + 0.23, ties[0] + 0.2)
    sense_x = cx + 83.19
    kit.box(top, M1, sense_x - 0.13, cy, sense_x + 0.13, cy + 0.5)
    kit.cut(top, 1, sense_x, cy + 0.25)
    hline(top, M2, sense_x - 0.15, SENSE_X + 0.2, cy + 0.25, 0.12)
    kit.cut_stack(top, 2, 4, SENSE_X, cy + 0.25)

    # eight diodes between two dummies; pbias runs over their channels, where it sees its own gates
    pbias_y = DIODE_Y + 0.75
    active = []
    for index in range(10):
        x = x0 + 1.0 + 8.98 * index
        kit.place(top, unit, x, DIODE_Y)
        kit.box(top, M1, x + 0.07, DIODE_Y - 0.52 if index in (0, 9) else DIODE_Y, x + 0.23, ties[1] + 0.1)
        if index in (0, 9):
            gate_contacts(top, x, DIODE_Y, 8.68, x + 0.07, x + 8.09)
            kit.box(top, M1, x + 8.40, DIODE_Y, x + 8.66, ties[1] + 0.1)
            continue
        short_gate(top, x, DIODE_Y, x + 6.89)
        kit.box(top, M1, x + 6.29, DIODE_Y - 0.52, x + 8.66, DIODE_Y - 0.22)
        kit.box(top, M1, x + 8.40, DIODE_Y - 0.52, x + 8.66, DIODE_Y + 1.5)
        kit.cut(top, 1, x + 8.53, pbias_y)
        active.append(x + 8.53)
    hline(top, M2, active[0] - 0.15, active[-1] + 0.15, pbias_y, 0.12)
    kit.cut_stack(top, 2, 4, PBIAS_X, pbias_y)
    return pbias_y, CHAIN_Y + 0.25


def pmos_array(top, ly, gp_x, gate_y):
    unit = kit.pcell(ly, "pmos", w="40u", l="4u", ng=8)
    tie = kit.pcell(ly, "ntap1", w=f"{UNIT_W}u", l="1u")
    gaps = [PMOS_X + UNIT_W + PMOS_PITCH_X * g for g in range(2)]
    gn_x = [g + 1.0 for g in gaps]
    sp2_x = [g + 2.8 for g in gaps]
    centre_x = PMOS_X + PMOS_PITCH_X + UNIT_W / 2

    for row in range(3):
        uy = PMOS_Y + PMOS_PITCH_Y * row
        hline(top, M2, PMOS_X + 2.19, gp_x + 0.15, uy - 0.37, 0.12)
        kit.cut(top, 2, gp_x, uy - 0.37)
        for column in range(3):
            ux = PMOS_X + PMOS_PITCH_X * column
            centre = row == 1 and column == 1
            kit.place(top, unit, ux, uy)

            # one contact per finger on a small poly pad, joined in Metal1 and Metal2
            for finger in range(8):
                middle = ux + 0.34 + FINGER * finger + 2.0
                kit.box(top, kit.GATPOLY, middle - 0.3, uy - 0.52, middle + 0.3, uy - 0.18)
                kit.contact(top, middle, uy - 0.37, poly=True)
                kit.cut(top, 1, middle, uy - 0.37)
            kit.box(top, M1, ux + 2.19, uy - 0.52, ux + 33.15, uy - 0.22)

            # sources up to the tie, drains to their Metal2 piece
            kit.place(top, tie, ux, uy + 5.4)
            kit.box(top, M1, ux, uy + 5.4, ux + UNIT_W, uy + 6.4)
            for strip in range(9):
                x = ux + 0.15 + FINGER * strip
                if strip % 2 == 0:
                    kit.box(top, M1, x - 0.08, uy, x + 0.08, uy + 5.6)
                else:
                    kit.box(top, M1, x - 0.13, uy, x + 0.13, uy + 5.0)
                    kit.cut(top, 1, x, uy + 2.5)
                if strip < 8:
                    kit.cut(top, 1, x + FINGER / 2, uy + 5.9)
            reach_left = ux + 4.38 if centre or column == 0 else gn_x[column - 1] - 0.25
            reach_right = ux + 30.96 if centre or column == 2 else gn_x[column] + 0.25
            hline(top, M2, reach_left, reach_right, uy + 2.5, 0.15)
            reach_left = ux if centre or column == 0 else sp2_x[column - 1] - 0.25
            reach_right = ux + UNIT_W if centre or column == 2 else sp2_x[column] + 0.25
            hline(top, M2, reach_left, reach_right, uy + 5.9, 0.15)

            if not centre:
                for g in (column - 1, column):
                    if 0 <= g < 2:
                        kit.cut(top, 2, gn_x[g], uy + 2.5)
                        kit.cut(top, 2, sp2_x[g], uy + 5.9)

    # xp1: drain to the gate line, source up to the vdd bus
    cy = PMOS_Y + PMOS_PITCH_Y
    for y in (cy - 0.37, cy + 2.5):
        kit.cut(top, 2, centre_x, y)
    vline(top, M3, centre_x, cy - 0.57, cy + 2.7, 0.2)
    kit.cut(top, 2, centre_x, cy + 5.9)
    vline(top, M3, centre_x, cy + 5.7, BUS_Y + 0.25, 0.2)
    kit.cut(top, 3, centre_x, BUS_Y)

    # trunks; the left gn trunk alone goes down to the nmos gates, and the gp trunk down to xs1
    row_top = PMOS_Y + 2 * PMOS_PITCH_Y
    vline(top, M3, gp_x, NMOS_Y + GP_RIGHT_LEVEL - 0.2, row_top - 0.17, 0.2)
    kit.cut(top, 2, gn_x[0], gate_y)
    vline(top, M3, gn_x[0], gate_y - 0.2, row_top + 2.7, 0.2)
    vline(top, M3, gn_x[1], PMOS_Y + 2.3, row_top + 2.7, 0.2)
    for x in sp2_x:
        vline(top, M3, x, PMOS_Y + 5.7, row_top + 6.1, 0.2)

    # wells: xp1 alone on vdd in a hole of the sp2 well, 1 um clear of its active on every side
    dbu = ly.dbu
    inner = db.DBox(PMOS_X + PMOS_PITCH_X - 1.0, cy - 1.0, PMOS_X + PMOS_PITCH_X + UNIT_W + 1.0, cy + 7.4)
    outer = db.DBox(PMOS_X - 1.0, PMOS_Y - 1.0, PMOS_X + 3 * UNIT_W + 2 * GAP + 1.0, row_top + 7.4)
    sp2 = db.Region(outer.to_itype(dbu)) - db.Region(inner.enlarged(1.8, 1.8).to_itype(dbu))
    top.shapes(ly.layer(*kit.NWELL)).insert(sp2)
    top.shapes(ly.layer(*kit.NWELL)).insert(inner)
    return (PMOS_X + UNIT_W / 2, PMOS_Y + 2.5)


def draw(ly):
    top = ly.create_cell("bias")
    ends, sn, bus_y = resistors(top, ly)
    level, gate_y, gp_x = nmos_row(top, ly, sn)
    pbias_y, sense_y = diodes_and_pullup(top, ly)
    sp2_point = pmos_array(top, ly, gp_x, gate_y)

    # rb's sp2 end straight up into the bottom left unit's source line
    x, y = ends["sp2"]
    vline(top, M3, x, y - 0.2, PMOS_Y + 6.1, 0.2)
    kit.cut(top, 2, x, PMOS_Y + 5.9)

    # gp from xn1 up to the bottom gate line
    vline(top, M4, GP_LEFT_X, NMOS_Y - 1.25, PMOS_Y - 0.12, 0.25)
    kit.cut_stack(top, 2, 4, GP_LEFT_X, PMOS_Y - 0.37)

    # pbias and sense between the nmos row and the diode row
    vline(top, M4, PBIAS_X, NMOS_Y + PBIAS_LEVEL - 0.25, pbias_y + 0.25, 0.25)
    kit.cut_stack(top, 2, 4, SENSE_X, level["sense"])
    vline(top, M4, SENSE_X, level["sense"] - 0.25, sense_y + 0.25, 0.25)

    # rails
    vline(top, M4, VDD_X, ends["vdd"][1] - 0.25, BUS_Y + 0.25, 0.25)
    hline(top, M4, VDD_X - 0.25, PMOS_X + PMOS_PITCH_X + UNIT_W / 2 + 0.25, BUS_Y, 0.25)
    vline(top, M4, VSS_X, bus_y - 0.25, CHAIN_Y - 0.45, 0.25)

    ports = {
        "pbias": (4, PBIAS_X, (NMOS_Y + PBIAS_LEVEL + pbias_y) / 2),
        "vdd": (4, VDD_X, BUS_Y),
        "vss": (4, VSS_X, NMOS_Y),
    }
    return top, ports, {"sp2": [sp2_point]}


if __name__ == "__main__":
    layout = kit.new_layout()
    kit.write_block(layout, *draw(layout), "build/layout/bias.gds")
