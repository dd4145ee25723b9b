import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import kit  # noqa: E402
from gen_mirror_bank import COLUMNS, ROWS, members, placement, terminals  # noqa: E402

# rows inside one unit pitch, relative to a unit's Activ corner: the tie row below the unit,
# the pbias strip over the channel, the gate contacts above it, then the output tracks
PITCH_X = 8.98
DRAIN_X = 8.53
SOURCE_X = 0.15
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
# tails of one pair are never neighbours
TRUNK_METAL = 5
TRUNKS = [
    ("t_fol", 6.5), ("t_ref", 32.1), ("ta_a", 35.7), ("ta_d", 39.3), ("tb_b", 42.9), ("t_lim_1", 46.5),
    ("t_lim_2", 50.1), ("pbias", 53.7), ("t_lim_3", 57.3), ("t_lim", 60.9), ("ta_b", 64.5),
    ("tb_d", 68.1), ("tb_a", 71.7), ("t_cmp", 75.3), ("t_fcmp", 100.1),
]
# the ports sit on the trunks at the top edge; ranks inside a composite output have none
INNER = {"t_lim_1", "t_lim_2", "t_lim_3"}
TRUNK_HALF = 0.15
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


def draw(ly):
    top = ly.create_cell("mirror_bank")
    unit = kit.pcell(ly, "pmos", w="1.5u", l="8u", ng=1)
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

    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            x, y = origin(row, column)
            owner = grid.get((row, column), "dummy")
            kit.place(top, unit, x, y)

            # gate contacts above the channel, joined to the pbias strip by a Metal3 jog
            kit.box(top, kit.GATPOLY, x + 4.04, y + 1.68, x + 5.54, y + GATE_Y + 0.15)
            for step in (4, 5):
                kit.contact(top, x + 0.74 + 0.9 * step, y + GATE_Y, poly=True)

            # source down to the tie row, or an inner rank's up to its own track; a dummy's drain
            # and gate go to the tie row too
            drain, source = terminals(owner)
            if source == "vdd":
                kit.box(top, m1, x + 0.07, y - TIE_GAP, x + 0.23, y + 1.5)
            else:
                index = rows[row][source][0]
                source_y = y + track_y[index]
                kit.box(top, m1, x + 0.02, y, x + 0.28, source_y + 0.15)
                kit.cut_stack(top, 1, SEGMENT_METALS[index % len(SEGMENT_METALS)], x + SOURCE_X, source_y)
            if owner == "dummy":
                kit.box(top, m1, x + 4.04, y + GATE_Y - 0.15, x + 8.66, y + GATE_Y + 0.15)
                kit.box(top, m1, x + 8.40, y - TIE_GAP, x + 8.66, y + GATE_Y + 0.15)
                continue
            kit.box(top, m1, x + 4.04, y + GATE_Y - 0.15, x + 5.54, y + GATE_Y + 0.15)
            kit.cut(top, 1, x + 4.79, y + GATE_Y)
            kit.box(top, m2, x + 4.59, y + GATE_Y - 0.2, x + 4.99, y + GATE_Y + 0.2)
            kit.cut(top, 2, x + 4.79, y + GATE_Y)
            kit.box(top, m3, x + 4.64, y + PBIAS_Y - 0.15, x + 4.94, y + GATE_Y + 0.2)

            # drain up to its own track
            index = rows[row][drain][0]
            drain_y = y + track_y[index]
            kit.box(top, m1, x + 8.40, y, x + 8.66, drain_y + 0.15)
            kit.cut_stack(top, 1, SEGMENT_METALS[index % len(SEGMENT_METALS)], x + DRAIN_X, drain_y)

    # pbias: one Metal3 strip per row over the channels, joined by the trunk
    pbias_x = trunk_x["pbias"]
    for row in range(ROWS):
        columns = [column for column in range(COLUMNS) if grid[(row, column)] != "dummy"]
        x, y = origin(row, columns[0])
        right = origin(row, columns[-1])[0] + 4.94
        kit.box(top, m3, x + 4.64, y + PBIAS_Y - 0.15, right, y + PBIAS_Y + 0.15)
        kit.cut_stack(top, 3, TRUNK_METAL, pbias_x, y + PBIAS_Y)

    # output segments with their trunk stacks
    for row, tracks in rows.items():
        row_y = origin(row, 0)[1]
        for net, (index, low, high) in tracks.items():
            y = row_y + track_y[index]
            metal = SEGMENT_METALS[index % len(SEGMENT_METALS)]
            kit.box(top, kit.METAL[metal], low - 0.15, y - TRACK_HALF, high + 0.15, y + TRACK_HALF)
            kit.cut_stack(top, metal, TRUNK_METAL, trunk_x[net], y)

    # ntap rows below every unit row and above the top one
    left = 0.0
    right = (COLUMNS + 1) * PITCH_X + 8.68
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
        kit.box(top, trunk, x - TRUNK_HALF, min(levels) - 0.2, x + TRUNK_HALF, high_y)
        if net not in INNER:
            ports[net] = (TRUNK_METAL, x, ceiling - 0.2)
    ports["vdd"] = (1, spine_left + SPINE_WIDTH / 2, (bottom + ceiling) / 2)
    return top, ports, {}


if __name__ == "__main__":
    layout = kit.new_layout()
    kit.write_block(layout, *draw(layout), "build/layout/mirror_bank.gds")
