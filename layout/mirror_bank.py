import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import kit  # noqa: E402
from gen_mirror_bank import COLUMNS, ROWS, members, placement, terminals  # noqa: E402

# rows inside one unit pitch, relative to a unit's Activ corner: the tie row below the unit,
# the pbias strip over the channel, the gate contacts above it, then the output tracks
PITCH_X = 9.36
DRAIN_X = 8.91
SOURCE_X = 0.15
UNIT_LENGTH = 9.06
GATE_X = 4.53
PBIAS_Y = 0.75
GATE_Y = 1.87
TRACK_Y0 = 2.45
TRACK_PITCH = 0.8
TRACK_HALF = 0.12
TIE_HEIGHT = 1.0
TIE_GAP = 0.74
TIE_CLEAR = 0.25
SPINE_WIDTH = 0.9

# Neighbouring tracks alternate between Metal4 and Metal2, because two segments side by side
# on one metal couple about twenty times more than on metals two apart.
SEGMENT_METALS = (4, 2)
PAIR_TRACKS = 2

# Metal5 trunks, left to right, as (net, x from the left edge of unit column 0); the two
# tails of one pair are never neighbours. Every trunk keeps out of 3.97 to 5.09 um into a
# column, where its Metal3 pad on the lowest track would sit 0.18 um above a gate jog
TRUNK_METAL = 5
TRUNKS = [
    ("t_fol", 1.5), ("t_lim", 21.92), ("t_ref", 24.62), ("tb_d", 27.22), ("ta_b", 28.68), ("ta_a", 31.28),
    ("t_cmp", 33.98), ("tb_b", 36.58), ("tb_a", 38.04), ("ta_d", 40.64), ("pbias", 43.34),
    ("t_lim_1", 45.94), ("t_fcmp", 75.48),
]
# the ports sit on the trunks at the top edge; ranks inside a composite output have none
INNER = {"t_lim_1"}
TRUNK_HALF = 0.15
# ta_a's units sit in the middle rows only, so its trunk runs on below them as a dangling stub
# that brings its wiring capacitance up to that of the other five tails
TRUNK_STUB = {"ta_a": 12.0}
PAIRS = [("ta_a", "tb_a"), ("ta_b", "tb_b"), ("ta_d", "tb_d")]


def partner(net):
    for first, second in PAIRS:
        if net in (first, second):
            return second if net == first else first
    return None


def assign_tracks(segments):
    """Track index per net in one unit row, lowest free track first.

    Segments that overlap in x take different tracks. Wherever the two tails of one pair come
    within 8 um of each other in x, they are also kept more than PAIR_TRACKS tracks apart and
    off the same metal, because their coupling acts across the degeneration resistor.
    """
    tracks = {}
    for net, low, high in sorted(segments, key=lambda s: (s[1], s[2])):
        k = 0
        while True:
            clash = False
            for other, (index, other_low, other_high) in tracks.items():
                if index == k and other_low < high + 1.0 and low < other_high + 1.0:
                    clash = True
                if other == partner(net) and other_low < high + 8.0 and low < other_high + 8.0 and (
                    abs(index - k) <= PAIR_TRACKS or (index - k) % len(SEGMENT_METALS) == 0
                ):
                    clash = True
            if not clash:
                break
            k += 1
        tracks[net] = (k, low, high)
    return tracks


def unit_cell(ly):
    """One bank unit: two 1.5u/4u devices in series, sharing the contacted diffusion between them."""
    cell = ly.create_cell("bank_unit")
    half = kit.pcell(ly, "pmos", w="1.5u", l="4u", ng=1)
    kit.place(cell, half, 0, 0)
    kit.place(cell, half, 4.38, 0)
    return cell


def draw(ly):
    top = ly.create_cell("mirror_bank")
    unit = unit_cell(ly)
    grid = placement()
    m1, m2, m3 = kit.METAL[1], kit.METAL[2], kit.METAL[3]
    trunk = kit.METAL[TRUNK_METAL]
    trunk_x = {net: PITCH_X + x for net, x in TRUNKS}
    nets = {net for member, _ in members() for net in terminals(member)} - {"vdd"}
    assert sorted(trunk_x) == sorted(nets | {"pbias"})

    # one segment per net and row, from its drains and inner sources to its trunk
    rows = {}
    for row in range(ROWS):
        pins = {}
        for column in range(COLUMNS):
            owner = grid[(row, column)]
            if owner == "dummy":
                continue
            drain, source = terminals(owner)
            pins.setdefault(drain, []).append((column + 1) * PITCH_X + DRAIN_X)
            if source != "vdd":
                pins.setdefault(source, []).append((column + 1) * PITCH_X + SOURCE_X)
        segments = [(net, min(xs + [trunk_x[net]]), max(xs + [trunk_x[net]])) for net, xs in pins.items()]
        rows[row] = assign_tracks(segments)
    track_count = 1 + max(index for tracks in rows.values() for index, _, _ in tracks.values())
    track_y = [TRACK_Y0 + TRACK_PITCH * k for k in range(track_count)]
    tie_bottom = -TIE_GAP - TIE_HEIGHT
    pitch_y = round(track_y[-1] + 0.15 + TIE_CLEAR - tie_bottom, 3)

    # array with its dummy ring; generator row 0 is the top row
    def origin(row, column):
        return (column + 1) * PITCH_X, (ROWS + 1 - row) * pitch_y

    stacks = []
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            x, y = origin(row, column)
            owner = grid.get((row, column), "dummy")
            kit.place(top, unit, x, y)

            # both gates joined above the middle diffusion, then a Metal3 jog down to the pbias strip
            kit.box(top, kit.GATPOLY, x + 3.5, y + 1.68, x + 5.56, y + GATE_Y + 0.15)
            for offset in (-0.45, 0.45):
                kit.contact(top, x + GATE_X + offset, y + GATE_Y, poly=True)

            # source down to the tie row, or an inner rank's up to its own track; a dummy's drain
            # and gate go to the tie row too
            drain, source = terminals(owner)
            if source == "vdd":
                kit.box(top, m1, x + 0.07, y - TIE_GAP, x + 0.23, y + 1.5)
            else:
                index = rows[row][source][0]
                source_y = y + track_y[index]
                kit.box(top, m1, x + 0.02, y, x + 0.28, source_y + 0.15)
                stacks.append((x + SOURCE_X, source_y, SEGMENT_METALS[index % len(SEGMENT_METALS)]))
            if owner == "dummy":
                kit.box(top, m1, x + GATE_X - 0.6, y + GATE_Y - 0.15, x + DRAIN_X + 0.13, y + GATE_Y + 0.15)
                kit.box(top, m1, x + DRAIN_X - 0.13, y - TIE_GAP, x + DRAIN_X + 0.13, y + GATE_Y + 0.15)
                continue
            kit.box(top, m1, x + GATE_X - 0.6, y + GATE_Y - 0.15, x + GATE_X + 0.6, y + GATE_Y + 0.15)
            kit.cut(top, 1, x + GATE_X, y + GATE_Y)
            kit.box(top, m2, x + GATE_X - 0.2, y + GATE_Y - 0.2, x + GATE_X + 0.2, y + GATE_Y + 0.2)
            kit.cut(top, 2, x + GATE_X, y + GATE_Y)
            kit.box(top, m3, x + GATE_X - 0.15, y + PBIAS_Y - 0.15, x + GATE_X + 0.15, y + GATE_Y + 0.2)

            # drain up to its own track
            index = rows[row][drain][0]
            drain_y = y + track_y[index]
            kit.box(top, m1, x + DRAIN_X - 0.13, y, x + DRAIN_X + 0.13, drain_y + 0.15)
            stacks.append((x + DRAIN_X, drain_y, SEGMENT_METALS[index % len(SEGMENT_METALS)]))

    # a drain and the next unit's inner source on one track are 0.6 um apart, so their pads
    # are joined to keep the 0.21 um space
    for x, y, metal in stacks:
        kit.cut_stack(top, 1, metal, x, y)
    ordered = sorted(stacks, key=lambda stack: (stack[1], stack[0]))
    for (x1, y1, metal), (x2, y2, _) in zip(ordered, ordered[1:]):
        if abs(y2 - y1) < 1e-6 and x2 - x1 < 1.0:
            for pad in range(2, metal):
                kit.box(top, kit.METAL[pad], x1 - 0.2, y1 - 0.2, x2 + 0.2, y1 + 0.2)

    # pbias: one Metal3 strip per row over the channels, joined by the trunk
    pbias_x = trunk_x["pbias"]
    for row in range(ROWS):
        columns = [column for column in range(COLUMNS) if grid[(row, column)] != "dummy"]
        x, y = origin(row, columns[0])
        right = origin(row, columns[-1])[0] + GATE_X + 0.15
        kit.box(top, m3, x + GATE_X - 0.15, y + PBIAS_Y - 0.15, right, y + PBIAS_Y + 0.15)
        kit.cut_stack(top, 3, TRUNK_METAL, pbias_x, y + PBIAS_Y)

    # output segments with their trunk stacks
    for row, tracks in rows.items():
        row_y = origin(row, 0)[1]
        for net, (index, low, high) in tracks.items():
            y = row_y + track_y[index]
            metal = SEGMENT_METALS[index % len(SEGMENT_METALS)]
            # a pin right beside its trunk still gets the 0.144 um2 that Metal2 to Metal4 need
            spare = max(0.0, 0.6 - (high - low + 0.3)) / 2
            kit.box(top, kit.METAL[metal], low - 0.15 - spare, y - TRACK_HALF, high + 0.15 + spare, y + TRACK_HALF)
            kit.cut_stack(top, metal, TRUNK_METAL, trunk_x[net], y)

    # ntap rows below every unit row and above the top one
    left = 0.0
    right = (COLUMNS + 1) * PITCH_X + UNIT_LENGTH
    spine_left = left - 0.3 - SPINE_WIDTH
    spine_right = right + 0.3 + SPINE_WIDTH
    tie_length = round(spine_right - spine_left, 3)
    tie = kit.pcell(ly, "ntap1", w=f"{tie_length}u", l=f"{TIE_HEIGHT}u")
    tie_rows = [origin(row, 0)[1] + tie_bottom for row in range(ROWS, -3, -1)]
    for y in tie_rows:
        kit.place(top, tie, spine_left, y)
        kit.box(top, m1, spine_left, y, spine_right, y + TIE_HEIGHT)
    bottom, ceiling = tie_rows[0], tie_rows[-1] + TIE_HEIGHT
    kit.box(top, m1, spine_left, bottom, left - 0.3, ceiling)
    kit.box(top, m1, right + 0.3, bottom, spine_right, ceiling)
    kit.box(top, kit.NWELL, spine_left - 0.5, bottom - 0.5, spine_right + 0.5, ceiling + 0.5)

    # trunks from their lowest row up to the top edge, where the ports sit, or to their highest row
    ports = {}
    for net, x in trunk_x.items():
        if net == "pbias":
            levels = [origin(ROWS - 1, 0)[1] + PBIAS_Y]
        else:
            levels = [origin(row, 0)[1] + track_y[tracks[net][0]] for row, tracks in rows.items() if net in tracks]
        high_y = max(levels) + 0.2 if net in INNER else ceiling
        low_y = min(levels) - 0.2 - TRUNK_STUB.get(net, 0.0)
        kit.box(top, trunk, x - TRUNK_HALF, low_y, x + TRUNK_HALF, high_y)
        if net not in INNER:
            ports[net] = (TRUNK_METAL, x, ceiling - 0.2)
    ports["vdd"] = (1, spine_left + SPINE_WIDTH / 2, (bottom + ceiling) / 2)
    return top, ports, {}


if __name__ == "__main__":
    layout = kit.new_layout()
    kit.write_block(layout, *draw(layout), "build/layout/mirror_bank.gds")
