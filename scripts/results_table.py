"""Print the results table of the README from a sign-off run's values.csv and the limits."""

import csv
import sys
import tomllib
from pathlib import Path

CONFIGS = ["signoff/sabcap.limits.toml", "signoff/sabcap.toml"]


def limits():
    rows = {}
    for path in CONFIGS:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def main(values_csv):
    specs = limits()
    found = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], []).append(record)
    if not found:
        sys.exit(f"{values_csv}: no values")

    print("| row | lowest | highest | unit | limit | runs |")
    print("|---|---|---|---|---|---|")
    for name, spec in specs.items():
        records = found.get(name)
        if not records:
            continue
        values = [float(record["value"]) for record in records]
        low = min(zip(values, (r["where"] for r in records)))
        high = max(zip(values, (r["where"] for r in records)))
        label = name + (" (stretch)" if spec.get("stretch") else "")
        print(f"| {label} | {low[0]:.4g} ({low[1]}) | {high[0]:.4g} ({high[1]}) | {records[0]['unit']} "
              f"| {limit_text(spec)} | {len(values)} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sabcap/spec/values.csv")
