"""Figures of the counter's OpenROAD flow, from the reports that flow/run.sh leaves in its run folder."""

import json
import math
import sys
from pathlib import Path

TIMING_CORNERS = ["slow", "fast"]
# the typical liberty, 1.2 V and 25 C
POWER_CORNER = "typ"
# anything larger is OpenSTA's infinite slack of a design with no checked path
LARGEST = 1e6


class FlowError(Exception):
    pass


def read_figures(path):
    """The 'name = number' lines of one of the flow's figure files."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name, equals, value = line.partition(" = ")
        try:
            if not equals or not name.isidentifier():
                raise ValueError
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"{path}:{number}: unreadable line {line!r}") from None
        if not math.isfinite(figures[name]) or abs(figures[name]) > LARGEST:
            raise FlowError(f"{path}:{number}: {name} is {value}, so nothing was checked")
    if not figures:
        raise FlowError(f"{path} holds no figures")
    return figures


def worst(corners, name):
    """Smallest value of name over the corners' figures; every corner must give it."""
    missing = [corner for corner, figures in corners.items() if name not in figures]
    if missing or not corners:
        raise FlowError(f"no {name} at {', '.join(missing) or 'any corner'}")
    return min(figures[name] for figures in corners.values())


def drc_violations(path):
    """Violations in a report of OpenROAD's detailed-route checker; an empty report is clean."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif not line.strip():
            continue
        elif not (count and line.startswith("\t")):
            raise FlowError(f"{path}:{number}: unreadable line {line!r}")
    return count


def total_power_uw(path):
    """Total power of a report_power -format json report, in microwatts."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        watts = float(json.loads(path.read_text())["Total"]["total"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: no total power ({error})") from None
    if not math.isfinite(watts) or watts <= 0:
        raise FlowError(f"{path}: total power is {watts}")
    return 1e6 * watts


def figures(folder):
    folder = Path(folder)
    corners = {corner: read_figures(folder / f"{corner}.txt") for corner in TIMING_CORNERS}
    layout = read_figures(folder / "layout.txt")
    for name in ["antenna_nets", "cell_count", "cell_area_um2", "core_area_um2", "die_area_um2"]:
        if name not in layout:
            raise FlowError(f"{folder / 'layout.txt'} gives no {name}")

    # detailed-route checker markers of the filled, routed design, and nets over the antenna ratio
    violations = drc_violations(folder / "layout_drc.rpt") + int(layout["antenna_nets"])

    return {
        "route_violations": f"{violations:d}",
        "setup_slack_ns": f"{worst(corners, 'setup_slack_ns'):.3f}",
        "hold_slack_ns": f"{worst(corners, 'hold_slack_ns'):.3f}",
        **{f"{kind}_slack_{corner}_ns": f"{values[f'{kind}_slack_ns']:.3f}"
           for corner, values in corners.items() for kind in ["setup", "hold"]},
        "power_uw": f"{total_power_uw(folder / f'{POWER_CORNER}_power.json'):.1f}",
        "area_um2": f"{layout['cell_area_um2']:.1f}",
        "core_area_um2": f"{layout['core_area_um2']:.1f}",
        "die_area_um2": f"{layout['die_area_um2']:.1f}",
        "cell_count": f"{int(layout['cell_count']):d}",
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.flow RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
