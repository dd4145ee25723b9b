import klayout.db as db

import kit
from mirror_bank import DRAIN_X, GATE_X, PITCH_X as UNIT_PITCH, UNIT_LENGTH, unit_cell

M1, M2, M3, M4 = (kit.METAL[n] for n in (1, 2, 3, 4))

# floorplan, bottom to top: resistors, two nmos rows in a ptap ring, diodes with the pull-up,
# beta-multiplier pmos
RES_PITCH = 1.36
RES_LENGTH = 25.93
NMOS_X, NMOS_Y = 12.0, 36.5
ROW_PITCH = 15.0
DIODE_X, CHAIN_Y = 20.0, 82.0
DIODE_Y = CHAIN_Y + 2.59
PMOS_X = 4.0
VDD_X, VSS_X = -4.0, 206.0
PBIAS_X, SENSE_X, GP_LEFT_X, GP_RIGHT_X = 50.3, 116.3, 12.15, 199.0

# 5 by 5 pmos array, xp1 in the centre
PMOS_GRID = 5
UNIT_W = 35.34
GAP = 3.8
PMOS_PITCH_X = UNIT_W + GAP
PMOS_PITCH_Y = 10.3
FINGER = 4.38

# the nmos stacks, four devices each: 1 and 2 in the upper row, 3 and 4 below them, each row
# mirrored about its centre so that every stack has its centroid at the middle of the two rows
NMOS_PITCH = 9.2
NMOS_COLUMNS = 8
STACKS = [("n1", "gp", "sn1"), ("n2", "gn", "sn2"), ("n3a", "pbias", "sn3a"), ("n3b", "pbias", "sn3b")]
LEVEL_PITCH = 0.45
UPPER_LEVELS = ["n1_1", "n2_1", "n3a_1", "n3b_1", "gp", "pbias", "sense"]
LOWER_LEVELS = ["n1_3", "n2_3", "n3a_3", "n3b_3", "sn1", "sn2", "sn3a", "sn3b"]
GP_RIGHT_LEVEL = 5.8

# degeneration resistors interleaved; the four leftover segments sit in the middle
DEGENERATION = {"A": "sn1", "B": "sn2", "C": "sn3a", "D": "sn3b"}
HALF = "ABCDDCBA" * 5
RES_ORDER = ["dummy"] + ["rb"] * 17 + ["dummy"] + list(HALF + "ABCD" + HALF) + ["dummy"]

# diodes: one row of bank units between end dummies
DIODE_ROWS = 1
DIODE_UNITS = 8
CHAIN_FINGERS = 2
DIODE_ROW_PITCH = 4.5
DIODE_GATE_Y = 1.87
TIE_GAP, TIE_HEIGHT = 0.74, 1.0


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
    bus_y = -4.65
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
    for order, letter in enumerate(DEGENERATION):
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
        pad_y = RES_LENGTH + 4.65
        up_to(first, pad_y)
        kit.cut(top, 1, centre[first], pad_y)
        kit.cut_stack(top, 2, 3, centre[first], pad_y)
        kit.box(top, M2, centre[first] - 0.2, pad_y - 0.2, centre[first] + 0.2, pad_y + 0.2)
        sn[DEGENERATION[letter]] = (centre[first], pad_y)

    hline(top, M1, -0.5, VSS_X + 0.25, bus_y, 0.25)
    kit.cut_stack(top, 1, 4, VSS_X, bus_y)
    return ends, sn, bus_y


def nmos_rows(top, ly, sn):
    unit = kit.pcell(ly, "nmos", w="8u", l="8u", ng=1)
    startup = kit.pcell(ly, "nmos", w="8u", l="8u", ng=2)
    xs1 = kit.pcell(ly, "nmos", w="0.5u", l="5u", ng=1)
    lower_y, upper_y = NMOS_Y, NMOS_Y + ROW_PITCH
    level = {net: lower_y + 8.5 + LEVEL_PITCH * k for k, net in enumerate(LOWER_LEVELS)}
    level.update({net: upper_y + 8.5 + LEVEL_PITCH * k for k, net in enumerate(UPPER_LEVELS)})
    ring_y = upper_y + 8.5 + LEVEL_PITCH * len(UPPER_LEVELS) + 0.6
    stack_x = NMOS_X + NMOS_PITCH * (NMOS_COLUMNS + 2) + 1.0
    xs1_x = stack_x + 17.06 + 1.5
    pins = {}

    def strip(x, y0, net, bottom=0.0):
        top_y = ring_y + 0.1 if net == "vss" else level[net] + 0.15
        kit.box(top, M1, x - 0.13, y0 + bottom, x + 0.13, top_y)
        if net != "vss":
            kit.cut(top, 1, x, level[net])
            pins.setdefault(net, []).append(x)

    def column_x(column):
        return NMOS_X + NMOS_PITCH * (column + 1)

    # every device with a short gate in the middle and its pad on gn; dummies at both row ends
    gate_vias = {lower_y: [], upper_y: []}
    for y0 in (lower_y, upper_y):
        for column in range(-1, NMOS_COLUMNS + 1):
            x = column_x(column)
            kit.place(top, unit, x, y0)
            short_gate(top, x, y0, x + 4.34)
            if column in (-1, NMOS_COLUMNS):
                kit.box(top, M1, x + 0.07, y0 - 0.52, x + 8.09, y0 - 0.22)
                strip(x + 0.15, y0, "vss", -0.52)
                strip(x + 8.53, y0, "vss")
                continue
            gn_pad = y0 == upper_y and column == 1
            kit.box(top, M1, x + (0.07 if gn_pad else 0.59), y0 - 0.52, x + 8.09, y0 - 0.22)
            gate_vias[y0].append(x + 4.34)

    for index, (name, drain, source) in enumerate(STACKS):
        first, second = column_x(index), column_x(NMOS_COLUMNS - 1 - index)
        # 1: drain on the left strip, 2 on its right; m1 runs between them in the upper band
        if drain == "gn":
            # xn2 is diode connected: its drain strip runs down into its own gate pad
            kit.box(top, M1, first + 0.02, upper_y - 0.52, first + 0.28, upper_y + 4.0)
        else:
            strip(first + 0.15, upper_y, drain)
        strip(first + 8.53, upper_y, f"{name}_1")
        strip(second + 0.15, upper_y, f"{name}_1")
        # m2 straight down from 2 to 3 on Metal1, past the upper gate pad
        kit.box(top, M1, second + 8.40, lower_y + 8.0, second + 8.66, upper_y)
        # 3 to 4 in the lower band, then 4's source to its resistor
        strip(second + 0.15, lower_y, f"{name}_3")
        strip(first + 8.53, lower_y, f"{name}_3")
        strip(first + 0.15, lower_y, source)

    # start-up beside the upper row: xs2 over xs2s as one two-finger device, then xs1
    y0 = upper_y
    kit.place(top, startup, stack_x, y0)
    for finger in (0, 8.38):
        short_gate(top, stack_x + finger, y0, stack_x + finger + 4.34)
        kit.box(top, M1, stack_x + finger + 0.59, y0 - 0.52, stack_x + finger + 8.09, y0 - 0.22)
        gate_vias[y0].append(stack_x + finger + 4.34)
    strip(stack_x + 0.15, y0, "sense")
    strip(stack_x + 16.91, y0, "vss")
    kit.place(top, xs1, xs1_x, y0)
    short_gate(top, xs1_x, y0, xs1_x + 2.84)
    kit.box(top, M1, xs1_x + 0.59, y0 - 0.52, xs1_x + 5.09, y0 - 0.22)
    kit.box(top, M1, xs1_x + 0.02, y0, xs1_x + 0.28, y0 + GP_RIGHT_LEVEL + 0.2)
    kit.cut(top, 1, xs1_x + 0.15, y0 + GP_RIGHT_LEVEL)
    hline(top, M2, xs1_x - 0.05, GP_RIGHT_X + 0.2, y0 + GP_RIGHT_LEVEL, 0.2)
    kit.cut(top, 2, GP_RIGHT_X, y0 + GP_RIGHT_LEVEL)
    strip(xs1_x + 5.53, y0, "vss")
    gate_y = y0 - 0.37
    kit.cut(top, 1, xs1_x + 2.84, gate_y)
    hline(top, M2, xs1_x + 2.6, xs1_x + 6.65, gate_y, 0.12)
    kit.cut(top, 2, xs1_x + 6.5, gate_y)
    kit.cut(top, 2, xs1_x + 6.5, level["sense"])
    vline(top, M3, xs1_x + 6.5, gate_y - 0.15, level["sense"] + 0.15, 0.2)
    pins["sense"] += [xs1_x + 6.5, SENSE_X]

    # gn along the gate contacts of each row, the rows joined at the left
    for y0, xs in gate_vias.items():
        for x in xs:
            kit.cut(top, 1, x, y0 - 0.37)
        hline(top, M2, GP_LEFT_X - 3.0, max(xs) + 0.15, y0 - 0.37, 0.12)
    gn_x = GP_LEFT_X - 2.8
    kit.cut(top, 2, gn_x, lower_y - 0.37)
    kit.cut(top, 2, gn_x, upper_y - 0.37)
    vline(top, M3, gn_x, lower_y - 0.57, upper_y - 0.17, 0.2)

    # one short run per net, sn from its resistor pad, gp and pbias out through Metal4
    for net, (x, y) in sn.items():
        kit.cut(top, 2, x, level[net])
        vline(top, M3, x, y - 0.2, level[net] + 0.2, 0.2)
        pins[net].append(x)
    pins["gp"].append(GP_LEFT_X)
    pins["pbias"].append(PBIAS_X)
    for net, xs in pins.items():
        hline(top, M2, min(xs) - 0.15, max(xs) + 0.15, level[net], 0.12)
    kit.cut_stack(top, 2, 4, GP_LEFT_X, level["gp"])
    kit.cut_stack(top, 2, 4, PBIAS_X, level["pbias"])

    # ptap ring, 1 um clear of the gate pads
    left, right = NMOS_X - 1.5, xs1_x + 8.5
    bottom = lower_y - 2.74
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
    return level, upper_y - 0.37, gn_x, GP_RIGHT_X


def diodes_and_pullup(top, ly):
    x0 = DIODE_X
    width = UNIT_PITCH * (DIODE_UNITS + 2) + 2.0
    unit = unit_cell(ly)
    chain = kit.pcell(ly, "pmos", w=f"{0.5 * CHAIN_FINGERS}u", l="10u", ng=CHAIN_FINGERS)
    tie = kit.pcell(ly, "ntap1", w=f"{width}u", l="1u")
    rows_y = [DIODE_Y + DIODE_ROW_PITCH * row for row in range(DIODE_ROWS)]
    ties = [CHAIN_Y + 0.85] + [y - TIE_GAP - TIE_HEIGHT for y in rows_y[1:]] + [rows_y[-1] + 2.95]
    for y in ties:
        kit.place(top, tie, x0, y)
        kit.box(top, M1, VDD_X - 0.25, y, x0 + width, y + 1.0)
        kit.cut_stack(top, 1, 4, VDD_X, y + 0.5)
    kit.box(top, kit.NWELL, x0 - 1.0, CHAIN_Y - 0.31, x0 + width + 1.0, ties[-1] + 2.0)

    # pull-up chain, vdd on the left finger and sense on the right one
    cx, cy = x0 + 3.0, CHAIN_Y
    kit.place(top, chain, cx, cy)
    end = 10.38 * CHAIN_FINGERS - 0.04
    for finger in range(CHAIN_FINGERS):
        left = cx + 0.34 + 10.38 * finger
        kit.box(top, kit.GATPOLY, left, cy - 0.5, left + 10.0, cy - 0.18)
    kit.box(top, kit.GATPOLY, cx + 0.34, cy - 0.9, cx + end, cy - 0.5)
    for step in range(int((end - 2.0) / 2.0) + 1):
        kit.contact(top, cx + 1.0 + 2.0 * step, cy - 0.7)
    kit.box(top, M1, cx + 0.34, cy - 0.85, cx + end, cy - 0.55)
    for step in range(int((end - 3.0) / 10.0) + 1):
        kit.cut(top, 1, cx + 2.0 + 10.0 * step, cy - 0.7)
    hline(top, M2, cx + 1.5, VSS_X + 0.25, cy - 0.7, 0.12)
    kit.cut_stack(top, 2, 4, VSS_X, cy - 0.7)
    for strip in range(1, CHAIN_FINGERS):
        kit.box(top, M1, cx + 0.02 + 10.38 * strip, cy, cx + 0.28 + 10.38 * strip, cy + 0.5)
    kit.box(top, M1, cx + 0.07, cy, cx + 0.23, ties[0] + 0.2)
    sense_x = cx + 10.38 * CHAIN_FINGERS + 0.15
    kit.box(top, M1, sense_x - 0.13, cy, sense_x + 0.13, cy + 0.5)
    kit.cut(top, 1, sense_x, cy + 0.25)
    hline(top, M2, sense_x - 0.15, SENSE_X + 0.2, cy + 0.25, 0.12)
    kit.cut_stack(top, 2, 4, SENSE_X, cy + 0.25)

    # diode units from vdd to pbias between two dummies
    pbias_y = DIODE_GATE_Y
    last = DIODE_UNITS + 1
    for row, y in enumerate(rows_y):
        for index in range(last + 1):
            x = x0 + 1.0 + UNIT_PITCH * index
            kit.place(top, unit, x, y)
            kit.box(top, kit.GATPOLY, x + 3.5, y + 1.68, x + 5.56, y + DIODE_GATE_Y + 0.15)
            for offset in (-0.45, 0.45):
                kit.contact(top, x + GATE_X + offset, y + DIODE_GATE_Y, poly=True)
            kit.box(top, M1, x + 0.07, y - TIE_GAP, x + 0.23, y + 1.5)
            if index in (0, last):
                kit.box(top, M1, x + GATE_X - 0.6, y + DIODE_GATE_Y - 0.15, x + DRAIN_X + 0.13,
                        y + DIODE_GATE_Y + 0.15)
                kit.box(top, M1, x + DRAIN_X - 0.13, y - TIE_GAP, x + DRAIN_X + 0.13, y + DIODE_GATE_Y + 0.15)
                continue
            kit.box(top, M1, x + GATE_X - 0.6, y + DIODE_GATE_Y - 0.15, x + GATE_X + 0.6, y + DIODE_GATE_Y + 0.15)
            kit.cut(top, 1, x + GATE_X, y + DIODE_GATE_Y)
            kit.box(top, M1, x + DRAIN_X - 0.13, y, x + DRAIN_X + 0.13, y + DIODE_GATE_Y + 0.15)
            kit.cut(top, 1, x + DRAIN_X, y + DIODE_GATE_Y)
        first, end = x0 + 1.0 + UNIT_PITCH, x0 + 1.0 + UNIT_PITCH * (last - 1)
        hline(top, M2, first, end + UNIT_LENGTH, y + pbias_y, 0.12)
        kit.cut_stack(top, 2, 4, PBIAS_X, y + pbias_y)
    return rows_y[-1] + pbias_y, CHAIN_Y + 0.25, ties[-1]


def pmos_array(top, ly, gp_x, gn_x, gate_y, pmos_y):
    unit = kit.pcell(ly, "pmos", w="40u", l="4u", ng=8)
    tie = kit.pcell(ly, "ntap1", w=f"{UNIT_W}u", l="1u")
    gaps = [PMOS_X + UNIT_W + PMOS_PITCH_X * g for g in range(PMOS_GRID - 1)]
    gn_xs = [g + 1.0 for g in gaps]
    sp2_x = [g + 2.8 for g in gaps]
    middle = PMOS_GRID // 2
    centre_x = PMOS_X + PMOS_PITCH_X * middle + UNIT_W / 2
    row_top = pmos_y + (PMOS_GRID - 1) * PMOS_PITCH_Y
    bus_y = row_top + 7.4

    for row in range(PMOS_GRID):
        uy = pmos_y + PMOS_PITCH_Y * row
        hline(top, M2, PMOS_X + 2.19, gp_x + 0.15, uy - 0.37, 0.12)
        kit.cut(top, 2, gp_x, uy - 0.37)
        for column in range(PMOS_GRID):
            ux = PMOS_X + PMOS_PITCH_X * column
            centre = row == middle and column == middle
            kit.place(top, unit, ux, uy)

            # one contact per finger on a small poly pad, joined in Metal1 and Metal2
            for finger in range(8):
                finger_x = ux + 0.34 + FINGER * finger + 2.0
                kit.box(top, kit.GATPOLY, finger_x - 0.3, uy - 0.52, finger_x + 0.3, uy - 0.18)
                kit.contact(top, finger_x, uy - 0.37, poly=True)
                kit.cut(top, 1, finger_x, uy - 0.37)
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
            edge_left, edge_right = centre or column == 0, centre or column == PMOS_GRID - 1
            reach_left = ux + 4.38 if edge_left else gn_xs[column - 1] - 0.25
            reach_right = ux + 30.96 if edge_right else gn_xs[column] + 0.25
            hline(top, M2, reach_left, reach_right, uy + 2.5, 0.15)
            reach_left = ux if edge_left else sp2_x[column - 1] - 0.25
            reach_right = ux + UNIT_W if edge_right else sp2_x[column] + 0.25
            hline(top, M2, reach_left, reach_right, uy + 5.9, 0.15)

            if not centre:
                for g in (column - 1, column):
                    if 0 <= g < PMOS_GRID - 1:
                        kit.cut(top, 2, gn_xs[g], uy + 2.5)
                        kit.cut(top, 2, sp2_x[g], uy + 5.9)

    # xp1: drain to the gate line, source up to the vdd bus
    cy = pmos_y + PMOS_PITCH_Y * middle
    for y in (cy - 0.37, cy + 2.5):
        kit.cut(top, 2, centre_x, y)
    vline(top, M3, centre_x, cy - 0.57, cy + 2.7, 0.2)
    kit.cut(top, 2, centre_x, cy + 5.9)
    vline(top, M3, centre_x, cy + 5.7, bus_y + 0.25, 0.2)
    kit.cut(top, 3, centre_x, bus_y)

    # trunks; the leftmost gn trunk alone goes down to the nmos gates, and the gp trunk down to xs1
    vline(top, M3, gp_x, NMOS_Y + ROW_PITCH + GP_RIGHT_LEVEL - 0.2, row_top - 0.17, 0.2)
    kit.cut(top, 2, gn_xs[0], gate_y)
    hline(top, M2, gn_x - 0.15, gn_xs[0] + 0.15, gate_y, 0.12)
    vline(top, M3, gn_xs[0], gate_y - 0.2, row_top + 2.7, 0.2)
    for x in gn_xs[1:]:
        vline(top, M3, x, pmos_y + 2.3, row_top + 2.7, 0.2)
    for x in sp2_x:
        vline(top, M3, x, pmos_y + 5.7, row_top + 6.1, 0.2)

    # wells: xp1 alone on vdd in a hole of the sp2 well, 1 um clear of its active on every side
    dbu = ly.dbu
    hole_x = PMOS_X + PMOS_PITCH_X * middle
    inner = db.DBox(hole_x - 1.0, cy - 1.0, hole_x + UNIT_W + 1.0, cy + 7.4)
    outer = db.DBox(PMOS_X - 1.0, pmos_y - 1.0, PMOS_X + PMOS_GRID * UNIT_W + (PMOS_GRID - 1) * GAP + 1.0,
                    row_top + 7.4)
    sp2 = db.Region(outer.to_itype(dbu)) - db.Region(inner.enlarged(1.8, 1.8).to_itype(dbu))
    top.shapes(ly.layer(*kit.NWELL)).insert(sp2)
    top.shapes(ly.layer(*kit.NWELL)).insert(inner)
    return (PMOS_X + UNIT_W / 2, pmos_y + 2.5), bus_y


def draw(ly):
    top = ly.create_cell("bias")
    ends, sn, bus_y = resistors(top, ly)
    level, gate_y, gn_x, gp_x = nmos_rows(top, ly, sn)
    pbias_y, sense_y, diode_top = diodes_and_pullup(top, ly)
    pmos_y = diode_top + 6.0
    sp2_point, top_bus = pmos_array(top, ly, gp_x, gn_x, gate_y, pmos_y)

    # rb's sp2 end straight up into the bottom left unit's source line
    x, y = ends["sp2"]
    vline(top, M3, x, y - 0.2, pmos_y + 6.1, 0.2)
    kit.cut(top, 2, x, pmos_y + 5.9)

    # gp from xn1 up to the bottom gate line
    vline(top, M4, GP_LEFT_X, level["gp"] - 0.25, pmos_y - 0.12, 0.25)
    kit.cut_stack(top, 2, 4, GP_LEFT_X, pmos_y - 0.37)

    # pbias and sense between the nmos rows and the diode rows
    vline(top, M4, PBIAS_X, level["pbias"] - 0.25, pbias_y + 0.25, 0.25)
    kit.cut_stack(top, 2, 4, SENSE_X, level["sense"])
    vline(top, M4, SENSE_X, level["sense"] - 0.25, sense_y + 0.25, 0.25)

    # rails
    vline(top, M4, VDD_X, ends["vdd"][1] - 0.25, top_bus + 0.25, 0.25)
    hline(top, M4, VDD_X - 0.25, PMOS_X + PMOS_PITCH_X * (PMOS_GRID // 2) + UNIT_W / 2 + 0.25, top_bus, 0.25)
    vline(top, M4, VSS_X, bus_y - 0.25, CHAIN_Y - 0.45, 0.25)

    ports = {
        "pbias": (4, PBIAS_X, (level["pbias"] + pbias_y) / 2),
        "vdd": (4, VDD_X, top_bus),
        "vss": (4, VSS_X, NMOS_Y),
    }
    return top, ports, {"sp2": [sp2_point]}


if __name__ == "__main__":
    layout = kit.new_layout()
    kit.write_block(layout, *draw(layout), "build/layout/bias.gds")
