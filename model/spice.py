"""Block runs of the model: decks written from model/decks, run in ngspice, and their outputs read back."""

import re
import subprocess
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent / "decks"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# a log line that voids a run even when ngspice exits with 0
VOIDING = ("transient op started", "simulation interrupted", "doanalyses:", "error:", "timestep too small")


class BlockRunError(RuntimeError):
    pass


def write_deck(name, folder, header, netlist, **values):
    text = (DECKS / f"{name}.sp").read_text()
    replacements = {"HEADER": header, "NETLIST": netlist, "PLANT": DECKS / "plant.sp"}
    replacements.update({key.upper(): value for key, value in values.items()})
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.split("\n", 1)[1]:
        leftover = re.findall(r"@[A-Z_]+@", text)
        if leftover:
            raise BlockRunError(f"{name}: no value for {', '.join(sorted(set(leftover)))}")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


def run(deck, timeout=900):
    """Runs one deck in batch mode in its own folder and returns what it printed.

    ngspice's warnings go to a log of their own, because on a shared log they can land in the
    middle of a printed figure.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    warnings = deck.with_suffix(".err")
    with open(log, "w") as out, open(warnings, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=err, timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BlockRunError(f"{deck.name}: ngspice exited with {result.returncode} (see {log} and {warnings})")
    for path in (log, warnings):
        for line in path.read_text(errors="replace").lower().splitlines():
            if line.startswith(VOIDING) or any(word in line for word in VOIDING[:2]):
                raise BlockRunError(f"{deck.name}: {line.strip()} (see {path})")
    return text


def figures(text, names):
    """Values printed as `name = number`, every one of `names` required."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise BlockRunError(f"no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def table(path, names):
    """Columns of a wrdata file written with a single scale and vector names."""
    path = Path(path)
    try:
        with open(path) as source:
            heading = source.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockRunError(f"{path.name}: {error}") from error
    if heading[1:] != list(names) or data.shape[1] != len(names) + 1 or data.shape[0] < 2:
        raise BlockRunError(f"{path.name}: columns {heading}, expected a scale and {list(names)}")
    if not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path.name}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BlockRunError(f"{path.name}: its scale does not rise")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}
