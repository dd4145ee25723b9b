"""Results of the co-simulated counter, read from ngspice's eprvcd output."""

import re

from .waveform import WaveformError

SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """Value changes as {name: [(time_s, bit), ...]} for one-bit wires; x and z are None."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveformError(f"{path}: {error}") from error
    scale = re.search(r"\$timescale\s*(\d+)\s*(\w+)\s*\$end", text)
    if not scale or scale.group(2) not in SCALES:
        raise WaveformError(f"{path}: no timescale")
    unit = int(scale.group(1)) * SCALES[scale.group(2)]
    names = dict(re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names or "$enddefinitions" not in text:
        raise WaveformError(f"{path}: no definitions")
    changes = {name: [] for name in names.values()}
    now = 0.0
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    for token in body.split():
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            now = int(token[1:]) * unit
        elif token[0] in "01" and token[1:] in names:
            changes[names[token[1:]]].append((now, int(token[0])))
        elif token[0] in "xXzZ" and token[1:] in names:
            changes[names[token[1:]]].append((now, None))
        else:
            raise WaveformError(f"{path}: cannot read '{token}'")
    return changes


def level_at(changes, time):
    """Level of a wire just after every change at `time`."""
    level = None
    for when, bit in changes:
        if when > time:
            break
        level = bit
    if level is None:
        raise WaveformError(f"a wire with no known value at {time:.9g} s")
    return level


def counter_results(changes, width=21):
    """(time, count, overflow) at each rising edge of valid."""
    for name in ["valid", "overflow"] + [f"c{bit}" for bit in range(width)]:
        if name not in changes:
            raise WaveformError(f"no wire {name}")
    results = []
    previous = 0
    for when, bit in changes["valid"]:
        if bit and not previous:
            count = sum(level_at(changes[f"c{index}"], when) << index for index in range(width))
            results.append((when, count, level_at(changes["overflow"], when)))
        previous = bit
    return results
