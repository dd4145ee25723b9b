"""Shorten an extracted netlist for simulation: drop shorted dummies, join series resistor segments."""

import re
from collections import defaultdict

# the two contact ends that a joint between rppd segments adds, as rppd length: 2 rzspec / rsh
# from the kit's model (35 ohm um and 260 ohm per square), the same for every width
JOINT_LENGTH = 2 * 35e-6 / 260

# segments joined into one device; a long resistor keeps a ladder of sections, because the model
# puts half of a device's body capacitance at each end, and one device for all of Rs gave three
# times the lead of its distributed capacitance (8.7 mrad at fast_hot); four segments a section
# leave Rs in six sections, 6% over the distributed value
SECTION = 4


class NetlistError(Exception):
    pass


def split_subckt(text):
    """(head lines, ports, body lines, tail lines) of the one subcircuit in `text`."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s", line, re.I)]
    ends = [i for i, line in enumerate(lines) if re.match(r"\.ends\b", line, re.I)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("the netlist must hold exactly one .subckt with its .ends")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    start, end = starts[0], ends[0]
    return lines[:start + 1], lines[start].split()[2:], lines[start + 1:end], lines[end:]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def instance(fields):
    """(nets, model) of a subcircuit instance line: the fields before the first key=value."""
    positional = []
    for field in fields[1:]:
        if "=" in field:
            break
        positional.append(field)
    if len(positional) < 2:
        raise NetlistError(f"an instance needs nets and a model: {' '.join(fields)}")
    return positional[:-1], positional[-1]


def value(text):
    """A SPICE number with an SI suffix, such as 27.55u."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise NetlistError(f"unknown suffix in {text}")
    return float(match.group(1)) * scale[suffix]


def end_order(net):
    """Sort key of a chain's end: names the drawing gave first, then Magic's net_X_Y names."""
    return (net.startswith("net_"), net)


def simplify(text, resistor="rppd"):
    """The netlist with dummies dropped and series `resistor` segments joined into one device each.

    A dummy is a subcircuit instance whose terminals are all one net. Two segments are joined where
    their shared node is no port and touches nothing but the two segments and capacitors, up to
    SECTION segments a device; each capacitor on a joined node is split in halves between the
    device's two ends, and the device is longer by JOINT_LENGTH for each joint, which keeps the
    joints' contact resistance.
    """
    head, ports, body, tail = split_subckt(text)
    devices, capacitors, others = [], [], []
    for line in body:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0][0] in "xX":
            nets, model = instance(fields)
            if len(set(nets)) == 1:
                continue
            devices.append((fields, nets, model))
        elif fields[0][0] in "cC":
            capacitors.append(fields)
        else:
            others.append(fields)

    # which device terminals touch each net; other elements count as touching it too
    touches = defaultdict(list)
    for index, (_, nets, _) in enumerate(devices):
        for position, net in enumerate(nets, start=1):
            touches[net].append((index, position))
    for fields in others:
        for net in fields[1:]:
            touches[net].append((None, 0))

    def segment(index):
        _, nets, model = devices[index]
        return model == resistor and len(nets) == 3

    joints = set()
    for net, where in touches.items():
        if net in ports or len(where) != 2 or any(index is None for index, _ in where):
            continue
        (first, first_position), (second, second_position) = where
        if first == second or first_position > 2 or second_position > 2:
            continue
        if not (segment(first) and segment(second)):
            continue
        a, b = devices[first][0], devices[second][0]
        if a[3] != b[3] or parameters(a).get("w") != parameters(b).get("w"):
            continue
        joints.add(net)

    # walk each chain from an end that is no joint, then join it in sections of SECTION segments
    used, joined, moved = set(), [], {}
    for index, (fields, _, _) in enumerate(devices):
        if index in used:
            continue
        if not segment(index) or not ({fields[1], fields[2]} & joints):
            joined.append(fields)
            used.add(index)
            continue
        if fields[1] in joints and fields[2] in joints:
            continue
        nodes = [fields[2] if fields[1] in joints else fields[1]]
        chain, current = [], index
        while True:
            used.add(current)
            chain.append(current)
            part = devices[current][0]
            nodes.append(part[2] if part[1] == nodes[-1] else part[1])
            if nodes[-1] not in joints:
                break
            current = next(i for i, _ in touches[nodes[-1]] if i != current)
        # sections run from the end whose name sorts first, a drawn name before Magic's
        # net_X_Y, so that two drawings of one cell (int_a and int_b, one the mirror image of the
        # other) get the same sections whatever order Magic lists their segments in
        if end_order(nodes[-1]) < end_order(nodes[0]):
            chain.reverse()
            nodes.reverse()
        for first in range(0, len(chain), SECTION):
            section = chain[first:first + SECTION]
            start, end = nodes[first], nodes[first + len(section)]
            length = sum(value(parameters(devices[i][0])["l"]) for i in section)
            length += JOINT_LENGTH * (len(section) - 1)
            merged = list(devices[section[0]][0])
            merged[1], merged[2] = start, end
            merged = [f"l={length * 1e6:.6g}u" if field.startswith("l=") else field for field in merged]
            joined.append(merged)
            for joint in nodes[first + 1:first + len(section)]:
                moved[joint] = (start, end)
    if len(used) != len(devices):
        raise NetlistError("a ring of resistor segments with no end")

    lines = [" ".join(fields) for fields in joined] + [" ".join(fields) for fields in others]
    for fields in capacitors:
        if fields[1] not in moved and fields[2] not in moved:
            lines.append(" ".join(fields))
            continue
        ends = [moved.get(net, (net, net)) for net in fields[1:3]]
        half = value(fields[3]) / 2
        for suffix, side in (("a", 0), ("b", 1)):
            if ends[0][side] != ends[1][side]:
                lines.append(f"{fields[0]}{suffix} {ends[0][side]} {ends[1][side]} {half:.5g}")
    return "\n".join(head + lines + tail) + "\n"


def merge_fingers(text, models=("sg13_lv_nmos", "sg13_lv_pmos")):
    """The netlist with parallel fingers of one transistor joined into one device of ng fingers.

    Fingers are parallel where model, gate, bulk, length, width and the pair of source and drain
    nets agree. The joined device has the summed width and finger count, and the summed junction
    areas and perimeters of each side, taken from a reversed finger's other side. The kit's model
    uses given areas as they are, and draws mismatch from the whole width, as for a schematic
    device of ng fingers.
    """
    head, ports, body, tail = split_subckt(text)
    groups, lines = {}, []
    for line in body:
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            lines.append(line)
            continue
        nets, model = instance(fields)
        if model not in models:
            lines.append(line)
            continue
        if len(nets) != 4:
            raise NetlistError(f"a transistor needs four nets: {line}")
        settings = parameters(fields)
        if "w" not in settings or "l" not in settings:
            raise NetlistError(f"a transistor needs w and l: {line}")
        fingers = int(settings.get("ng", "1"))
        finger_width = value(settings["w"]) / fingers
        drain, gate, source, bulk = nets
        rest = tuple(sorted((key, field) for key, field in settings.items()
                            if key not in ("w", "ng", "ad", "as", "pd", "ps")))
        key = (model, gate, bulk, frozenset((drain, source)), round(finger_width * 1e12), rest)
        if key not in groups:
            groups[key] = []
            lines.append(key)
        groups[key].append((fields, drain, source, settings, fingers))

    def joined(members):
        first, drain, source, settings, _ = members[0]
        if len(members) == 1:
            return " ".join(first)
        totals = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        fingers = 0
        for _, own_drain, _, own, count in members:
            fingers += count
            totals["w"] += value(own["w"])
            same = own_drain == drain or drain == source
            for side, other in (("ad", "as"), ("pd", "ps")):
                totals[side] += value(own.get(side if same else other, "0"))
                totals[other] += value(own.get(other if same else side, "0"))
        keys = dict(settings, ng=str(fingers), **{name: f"{number:.6g}" for name, number in totals.items()})
        nets = [field for field in first[1:] if "=" not in field]
        return " ".join([first[0]] + nets + [f"{name}={keys[name]}" for name in keys])

    out = [joined(groups[line]) if isinstance(line, tuple) else line for line in lines]
    return "\n".join(head + out + tail) + "\n"
