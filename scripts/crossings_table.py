#!/usr/bin/env python3
"""Write the Runs table of doc/crossings.rst from the sign-off tables of the crossing runs."""

import argparse
import pathlib
import tomllib

CROSSINGS = ["ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
RUNS = {"dc": "conductance, trip and bias", "ac": "phase and stability", "chain": "chain"}
NOMINAL = {"conductance": ("epsilon", "epsilon_pct", "%"), "trip": ("comparator_trip", "trip_distance_mv", "mV")}

# rows whose own conditions a crossing does not meet, so their status there means nothing
OUT_OF_CONTEXT = {
    "frequency": "none, the row holds at typ with 3 pF only",
    "supply_current": "none, the row holds at 1.2 V and 27 C only",
    "thd_typical": "none, the stretch goal holds at typ only",
    "epsilon": "none, nominal only, the row holds over 64 samples at the slow corners",
    "comparator_trip": "none, nominal only, the row holds over 64 samples at slow_cold",
}


def row_names(config):
    """Row names and benches by their about text and unit, from the configuration and its includes."""
    names = {}
    path = pathlib.Path(config)
    while path:
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            names[spec["about"], spec.get("unit", "")] = (spec["name"], spec["figure"].split(".")[0])
        path = pathlib.Path(data["include"]) if "include" in data else None
    return names


def table_rows(path):
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"{path}: not a sign-off table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{path}: unreadable line {line!r}")
        yield cells


def nominal_figure(log, figure):
    """The figure that a run without mismatch printed, which the sign-off table leaves out."""
    values = [line.split("=", 1)[1].strip() for line in log.read_text().splitlines()
              if line.startswith(f"{figure} = ")]
    if len(values) != 1:
        raise SystemExit(f"{log}: {len(values)} values of {figure}")
    return values[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="bench/crossings.toml")
    parser.add_argument("--runs", default="build/crossings")
    parser.add_argument("--date", required=True)
    args = parser.parse_args()
    names = row_names(args.config)

    out = []
    for crossing in CROSSINGS:
        for run, benches in RUNS.items():
            table = pathlib.Path(args.runs, crossing, run, "spec", "table.md")
            if not table.exists():
                out.append((benches, crossing, "no run", "not run", "run it"))
                continue
            for about, limit, worst, unit, where, least, greatest, status in table_rows(table):
                if (about, unit) not in names:
                    raise SystemExit(f"{table}: no row with the text {about!r} in {unit}")
                name, bench = names[about, unit]
                result = f"{worst} {unit} at {where} ({least} to {greatest}), {status}"
                if name in OUT_OF_CONTEXT:
                    action = OUT_OF_CONTEXT[name]
                elif status.startswith("met"):
                    action = "none"
                else:
                    action = "listed in signoff/pending"
                out.append((bench, crossing, f"{name}, {limit}, {args.date}", result, action))
            if run == "dc":
                for bench, (name, figure, unit) in NOMINAL.items():
                    log = pathlib.Path(args.runs, crossing, run, "spec", bench, crossing, "run.log")
                    value = nominal_figure(log, figure)
                    out.append((bench, crossing, f"{name} ({figure}), {args.date}",
                                f"{value} {unit}, nominal", OUT_OF_CONTEXT[name]))

    print(".. list-table::\n   :header-rows: 1\n   :widths: 15 12 25 33 15\n")
    print("   * - Bench\n     - Crossing\n     - Figure\n     - Result\n     - Action")
    for cells in out:
        print("   * - " + "\n     - ".join(cells))


if __name__ == "__main__":
    main()
