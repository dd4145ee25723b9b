import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import kit  # noqa: E402
from gen_mirror_bank import COLUMNS, OUTPUTS, ROWS, placement  # noqa: E402

# unit pitch and the rows inside one pitch, relative to a unit's Activ corner
PITCH_X = 8.98
PITCH_Y = 11.65
GATE_Y = -0.37
TRACK_PITCH = 0.45
TRACK_Y = [0.53 + 2 * TRACK_PITCH * k for k in range(len(OUTPUTS))]
SHIELD_Y = [0.08 + 2 * TRACK_PITCH * k for k in range(len(OUTPUTS) + 1)]
DRAIN_TOP = TRACK_Y[-1] + 0.15
TIE_Y = DRAIN_TOP + 0.22
TIE_HEIGHT = 1.0
TRACK_HALF = 0.12

# trunks outside the vdd spines, pbias first, then the outputs
SPINE_WIDTH = 0.9
TRUNK_PITCH = 1.0
TRUNK_HALF = 0.15


def cut(cell, lower, x, y):
    # a bare via; the tracks and strips around it are its landings
    kit.box(cell, kit.VIA[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def draw(ly):
    top = ly.create_cell("mirror_bank")
    unit = kit.pcell(ly, "pmos", w="1.5u", l="8u", ng=1)
    grid = placement()
    nets = ["pbias"] + [name for name, _ in OUTPUTS]
    m1, m2, m3 = kit.METAL[1], kit.METAL[2], kit.METAL[3]

    # array with its dummy ring; generator row 0 is the top row
    def origin(row, column):
        return (column + 1) * PITCH_X, (ROWS - row) * PITCH_Y

    left = 0.0
    right = (COLUMNS + 1) * PITCH_X + 8.68
    active_rows = range(ROWS)
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            x, y = origin(row, column)
            owner = grid.get((row, column), "dummy")
            kit.place(top, unit, x, y)

            # gate contacts below the channel
            kit.box(top, kit.GATPOLY, x + 0.34, y - 0.52, x + 8.34, y - 0.18)
            for step in range(9):
                kit.contact(top, x + 0.74 + 0.9 * step, y + GATE_Y, poly=True)
            pad_left = x + 0.07 if owner == "dummy" else x + 0.59
            kit.box(top, m1, pad_left, y + GATE_Y - 0.15, x + 8.09, y + GATE_Y + 0.15)

            # source up to the tie row, drain up to its track or, on a dummy, to the tie row
            source_bottom = y + GATE_Y - 0.15 if owner == "dummy" else y
            kit.box(top, m1, x + 0.07, source_bottom, x + 0.23, y + TIE_Y + 0.1)
            drain_top = y + TIE_Y + 0.1 if owner == "dummy" else y + DRAIN_TOP
            kit.box(top, m1, x + 8.40, y, x + 8.66, drain_top)
            if owner != "dummy":
                cut(top, 1, x + 4.34, y + GATE_Y)
                cut(top, 1, x + 8.53, y + TRACK_Y[nets.index(owner) - 1])

    # ntap rows above every unit row and below the bottom one
    spine_left = left - 0.3 - SPINE_WIDTH
    spine_right = right + 0.3 + SPINE_WIDTH
    tie_length = round(spine_right - spine_left, 3)
    tie = kit.pcell(ly, "ntap1", w=f"{tie_length}u", l=f"{TIE_HEIGHT}u")
    tie_rows = [origin(ROWS, 0)[1] + TIE_Y - PITCH_Y]
    tie_rows += [origin(row, 0)[1] + TIE_Y for row in range(ROWS, -2, -1)]
    for tie_y in tie_rows:
        kit.place(top, tie, spine_left, tie_y)
        kit.box(top, m1, spine_left, tie_y, spine_right, tie_y + TIE_HEIGHT)
    bottom, ceiling = tie_rows[0], tie_rows[-1] + TIE_HEIGHT
    kit.box(top, m1, spine_left, bottom, left - 0.3, ceiling)
    kit.box(top, m1, right + 0.3, bottom, spine_right, ceiling)
    kit.box(top, kit.NWELL, spine_left - 0.5, bottom - 0.5, spine_right + 0.5, ceiling + 0.5)

    # trunks on both sides, joined by one Metal2 track per net and active row
    trunk_x = {}
    for index, net in enumerate(nets):
        offset = 0.8 + TRUNK_PITCH * index
        trunk_x[net] = (spine_left - offset, spine_right + offset)
    track_rows = [origin(row, 0)[1] for row in active_rows]
    trunk_bottom = min(track_rows) + GATE_Y - 0.5
    trunk_top = max(track_rows) + TRACK_Y[-1] + 0.5
    ports = {}
    for net in nets:
        for trunk in trunk_x[net]:
            kit.box(top, m3, trunk - TRUNK_HALF, trunk_bottom, trunk + TRUNK_HALF, trunk_top)
        ports[net] = (3, trunk_x[net][0], trunk_top - 0.2)
        west, east = trunk_x[net]
        for row_y in track_rows:
            track = row_y + (GATE_Y if net == "pbias" else TRACK_Y[nets.index(net) - 1])
            kit.box(top, m2, west - 0.15, track - TRACK_HALF, east + 0.15, track + TRACK_HALF)
            cut(top, 2, west, track)
            cut(top, 2, east, track)

    # vdd tracks between the output tracks, tied down to the spines
    spine_centres = (spine_left + SPINE_WIDTH / 2, spine_right - SPINE_WIDTH / 2)
    for row_y in track_rows:
        for shield in SHIELD_Y:
            y = row_y + shield
            kit.box(top, m2, spine_centres[0] - 0.15, y - TRACK_HALF, spine_centres[1] + 0.15, y + TRACK_HALF)
            for x in spine_centres:
                cut(top, 1, x, y)
    ports["vdd"] = (1, spine_left + SPINE_WIDTH / 2, (bottom + ceiling) / 2)
    return top, ports, {}


if __name__ == "__main__":
    layout = kit.new_layout()
    kit.write_block(layout, *draw(layout), "build/layout/mirror_bank.gds")
