#!/usr/bin/env python3
"""Share of each device group in the spread of a bench figure, from mismatch drawn in one group at a time."""

import argparse
import concurrent.futures
import math
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

# the kit's cap_cmim takes mm_ok as a library parameter, not per instance, so capacitors keep their
# mismatch; it does not reach a DC figure
MISMATCH_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"}

# groups in the order of the table; together they hold every device with mismatch
GROUPS = [
    ("damp_nmos_bottoms", "damping NMOS self-cascode bottoms"),
    ("damp_pmos_bottoms", "damping PMOS self-cascode bottoms"),
    ("damp_pair_tops", "damping pair and self-cascode tops"),
    ("int_a", "int_a"),
    ("int_b", "int_b"),
    ("lim_pair", "limiter pair"),
    ("lim_nmos", "limiter NMOS mirrors"),
    ("lim_pmos", "limiter PMOS mirror"),
    ("follower", "ref_lim follower"),
    ("bank_lim", "bank units of the limiter tail"),
    ("bank_rest", "the other bank units"),
    ("bias_core", "bias beta-multiplier PMOS"),
    ("bias_mirror", "bias NMOS mirror"),
    ("bias_feed", "bias pbias feed"),
    ("bias_diodes", "bias pbias diode units"),
    ("rppd", "rppd (Rs, Rb and degeneration)"),
    ("startup", "bias start-up"),
    ("other", "reference and bench loads"),
]

CORE_CELLS = {"xdamp": "damp", "xint_a": "int_a", "xint_b": "int_b", "xlim": "lim", "xfol": "follower"}


class Device:
    def __init__(self, cell, name, nodes, model, params):
        self.cell, self.name, self.nodes, self.model, self.params = cell, name, nodes, model, params

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]


def parse_device(line, cell):
    """A device line as a Device, or None for anything that is not one of the kit's mismatch models."""
    text = line.split(";")[0].strip()
    if not text or text[0] not in "xX":
        return None
    tokens = text.split()
    plain = [token for token in tokens[1:] if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    if not plain or plain[-1] not in MISMATCH_MODELS:
        return None
    return Device(cell, tokens[0], plain[:-1], plain[-1], params)


def read_devices(lines, top="bench"):
    """(line index, Device) for each device, with the subcircuit it sits in."""
    devices = []
    cell = top
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = top
        else:
            device = parse_device(line, cell)
            if device:
                devices.append((index, device))
    return devices


def stacks(devices, rails):
    """Net groups joined by the channels of the given devices, rails left out."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        ends = [net for net in (device.nodes[0], device.nodes[2]) if net not in rails]
        for net in ends:
            find(net)
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])
    return find


def core_group(device):
    owner = None
    for net in device.nodes:
        for prefix, name in CORE_CELLS.items():
            if net.startswith(prefix + "_"):
                owner, cell = name, prefix
    if owner is None:
        return None
    pmos = device.model == "sg13_lv_pmos"
    if owner == "damp":
        if not pmos and any(re.fullmatch(cell + r"_s[a-d]", net) for net in device.nodes):
            return "damp_nmos_bottoms"
        if pmos and any(re.fullmatch(cell + r"_p[ef]", net) for net in device.nodes):
            return "damp_pmos_bottoms"
        return "damp_pair_tops"
    if owner == "lim":
        if not pmos:
            return "lim_nmos"
        return "lim_pair" if "t_lim" in device.nodes else "lim_pmos"
    return owner


def classify(devices):
    """Group of every device; a device that no rule places is an error."""
    groups = {}
    bias_nmos = [device for device in devices if device.cell == "bias" and device.model == "sg13_lv_nmos"]
    joined = stacks([device for device in bias_nmos if device.gate == "gn"], {"vss", "gn", "0"})
    bank = [device for device in devices if device.cell == "mirror_bank"]
    # the limiter's tail may be a series stack whose inner nets extract unnamed
    tail = stacks(bank, {"vdd", "pbias"})
    for device in devices:
        group = None
        if device.model == "rppd":
            group = "other" if device.cell in ("reference", "bench") else "rppd"
        elif device.cell == "mirror_bank":
            group = "bank_lim" if tail(device.drain) == tail("t_lim") else "bank_rest"
        elif device.cell == "bias":
            nets = set(device.nodes)
            if nets & {"sense", "s2"} or any(re.fullmatch(r"su\d+", net) for net in nets):
                group = "startup"
            elif device.model == "sg13_lv_pmos" and device.gate == "gp":
                group = "bias_core"
            elif device.model == "sg13_lv_pmos" and device.gate in ("pbias", "vdd"):
                # the diode row's dummy units are off, with their gates on vdd
                group = "bias_diodes"
            elif device.model == "sg13_lv_nmos" and device.gate == "gn":
                ends = [net for net in (device.nodes[0], device.nodes[2]) if net not in ("vss", "gn", "0")]
                reaches_pbias = "pbias" in ends or any(joined(net) == joined("pbias") for net in ends)
                group = "bias_feed" if reaches_pbias else "bias_mirror"
        elif device.cell == "core":
            group = core_group(device)
        elif device.cell in ("reference", "bench"):
            group = "other"
        if group is None:
            raise SystemExit(f"{device.cell}: no group for {device.name} {' '.join(device.nodes)} {device.model}")
        groups[(device.cell, device.name)] = group
    return groups


def switch_off(lines, devices, groups, keep):
    """Copy of the lines with mm_ok=0 on every device whose group is not in keep."""
    lines = list(lines)
    for index, device in devices:
        if groups[(device.cell, device.name)] in keep:
            continue
        text, _, comment = lines[index].partition(";")
        lines[index] = text.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "")
    return lines


def figure_of(output, figure):
    values = re.findall(rf"^{re.escape(figure)} = (\S+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        return None
    try:
        return float(values[0])
    except ValueError:
        return None


def sigma(values):
    if len(values) < 2:
        raise SystemExit(f"{len(values)} values: a spread needs two or more")
    return statistics.stdev(values)


def root_sum_square(sigmas):
    return math.sqrt(sum(value * value for value in sigmas))


class Run:
    """A sample folder of a signoff sim run, whose deck is rerun with other seeds and mm_ok switches."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.deck = (self.folder / "run.sp").read_text().splitlines()
        self.cells = (self.folder / "cells.spice").read_text().splitlines()
        init = [parent / "spice" / ".spiceinit" for parent in self.folder.parents]
        init = [path for path in init if path.is_file()]
        if not init:
            raise SystemExit(f"{self.folder}: no spice/.spiceinit in the run folder above it")
        self.init = init[0]
        if not any(re.match(r"\.option seed=\d+", line) for line in self.deck):
            raise SystemExit(f"{self.folder}/run.sp: no .option seed line")
        self.deck_devices = read_devices(self.deck)
        self.cell_devices = read_devices(self.cells)
        self.groups = classify([device for _, device in self.deck_devices + self.cell_devices])

    def prepare(self, out, keep):
        out.mkdir(parents=True, exist_ok=True)
        shutil.copy(self.init, out / ".spiceinit")
        cells = switch_off(self.cells, self.cell_devices, self.groups, keep)
        (out / "cells.spice").write_text("\n".join(cells) + "\n")
        return switch_off(self.deck, self.deck_devices, self.groups, keep)

    def simulate(self, out, deck, seed, figure):
        lines = [re.sub(r"^\.option seed=\d+", f".option seed={seed}", line) for line in deck]
        (out / f"run_{seed}.sp").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", f"run_{seed}.sp"], cwd=out, capture_output=True, text=True)
        (out / f"run_{seed}.log").write_text(result.stdout + result.stderr)
        return figure_of(result.stdout, figure) if result.returncode == 0 else None


def shares(run, out, names, samples, figure, jobs):
    """Figures of each named group (plus all and none) over the samples, by group."""
    cases = {name: {name} for name in names}
    cases["all"] = {name for name, _ in GROUPS}
    cases["none"] = set()
    work = []
    for case, keep in cases.items():
        deck = run.prepare(out / case, keep)
        for seed in range(1, (1 if case == "none" else samples) + 1):
            work.append((case, deck, seed))

    results = {case: {} for case in cases}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run.simulate, out / case, deck, seed, figure): (case, seed)
                   for case, deck, seed in work}
        for future in concurrent.futures.as_completed(futures):
            case, seed = futures[future]
            results[case][seed] = future.result()
    missing = [f"{case} sample {seed}" for case in results for seed, value in results[case].items() if value is None]
    if missing:
        raise SystemExit(f"no {figure} from: {', '.join(sorted(missing))} (logs in {out})")
    return {case: [values[seed] for seed in sorted(values)] for case, values in results.items()}


def table(results, names, counts):
    labels = dict(GROUPS)
    rows = [("group", "devices", "sigma", "mean")]
    for name in names:
        rows.append((labels[name], str(counts[name]), f"{sigma(results[name]):.3f}",
                     f"{statistics.mean(results[name]):.3f}"))
    rows.append(("root sum of squares", "", f"{root_sum_square([sigma(results[name]) for name in names]):.3f}", ""))
    rows.append(("all groups", "", f"{sigma(results['all']):.3f}", f"{statistics.mean(results['all']):.3f}"))
    rows.append(("no mismatch", "", "", f"{results['none'][0]:.3f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sample folder of a signoff sim run (run.sp and cells.spice)")
    parser.add_argument("--out", required=True, help="folder for the decks and logs")
    parser.add_argument("--samples", type=int, default=32)
    parser.add_argument("--figure", default="epsilon_pct")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--groups", help="comma-separated group names; default every group")
    args = parser.parse_args()

    run = Run(args.run)
    names = [name for name, _ in GROUPS]
    if args.groups:
        names = args.groups.split(",")
        unknown = set(names) - set(dict(GROUPS))
        if unknown:
            raise SystemExit(f"unknown groups: {', '.join(sorted(unknown))}")
    empty = [name for name in names if name not in run.groups.values()]
    if empty:
        raise SystemExit(f"no device in groups: {', '.join(empty)}")
    results = shares(run, Path(args.out), names, args.samples, args.figure, args.jobs)
    counts = {name: list(run.groups.values()).count(name) for name in names}
    text = table(results, names, counts)
    (Path(args.out) / "shares.txt").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    sys.exit(main())
