"""Measure two of the kit's layout rules on a drawn block: substrate-tie distance and wide-line space."""

import argparse
import sys

import klayout.db as db

from .gds import LayoutError, read_layout

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
TIE_DISTANCE = 20.0

# layer, width above which, run above which, least space (um)
WIDE_LINES = [("Metal1", 0.3, 1.0, 0.22)]
WIDE_LINES += [(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_LINES += [(name, 10.0, 10.0, 0.6) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_LINES += [("TopMetal2", 5.0, 50.0, 5.0)]


class RulesError(LayoutError):
    pass


def region(layout, cell, layer):
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    shapes.merge()
    return shapes


def tie_distance(layout, cell):
    """N+ active outside every n-well that lies more than 20 um from a substrate tie.

    Active outside pSD is N+. A tie is P+ active outside every n-well. The ties are grown
    with 45 degree corners, which is at most 8% short of a round growth along a diagonal.
    """
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    ntype = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    reach = ties.sized(round(TIE_DISTANCE / layout.dbu))
    return ntype - reach


def wide_line_space(layout, cell, layer, width, run, space):
    """Edge pairs closer than `space` beside parts of `layer` wider than `width`, over a run above `run`."""
    metal = region(layout, cell, layer)
    half = round(width / 2 / layout.dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    # unshielded, because the wide part's own edges lie on the metal's and would shield it
    return wide.separation_check(metal, round(space / layout.dbu), False, db.Region.Projection,
                                 None, round(run / layout.dbu) + 1, None, False)


def check(path, top):
    """[(rule, count, first place)] for every rule measured."""
    layout, cell = read_layout(path, top)
    if region(layout, cell, ACTIV).is_empty():
        raise RulesError(f"{path}: cell {top} holds no active area")
    results = []
    far = tie_distance(layout, cell)
    results.append(("LU.b N+ within 20 um of a substrate tie", far.count(), _place(far.bbox(), layout)))
    for name, width, run, space in WIDE_LINES:
        pairs = wide_line_space(layout, cell, METALS[name], width, run, space)
        rule = f"{name} {space} um beside lines wider than {width} um over runs above {run} um"
        results.append((rule, pairs.count(), _place(pairs.bbox(), layout)))
    return results


def _place(box, layout):
    if box.empty():
        return ""
    centre = box.center().to_dtype(layout.dbu)
    return f"{centre.x:.2f},{centre.y:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout")
    parser.add_argument("top")
    args = parser.parse_args(argv)
    try:
        results = check(args.layout, args.top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    failed = 0
    for rule, count, place in results:
        print(f"{args.top}: {rule}: {count}" + (f" (near {place} um)" if count else ""))
        failed += count
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
