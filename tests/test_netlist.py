import pytest

from measure import netlist

CHAIN = """* extracted
.subckt block a b g vss
X1 a j1 vss rppd l=10u w=1u b=0
X2 j1 j2 vss rppd l=10u w=1u b=0
X3 j2 b vss rppd l=10u w=1u b=0
X4 b g vss vss sg13_lv_nmos w=1u l=1u
Cw1 j1 vss 2e-15
Cw2 j2 g 4e-15
Cw3 a vss 1e-15
.ends block
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def caps(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            key = tuple(sorted(fields[1:3]))
            found[key] = found.get(key, 0) + float(fields[3])
    return found


def test_three_segments_become_one_with_their_joint_contacts():
    out = netlist.simplify(CHAIN)
    resistors = [d for d in devices(out) if "rppd" in d]
    assert len(resistors) == 1
    assert {resistors[0][1], resistors[0][2]} == {"a", "b"}
    length = float(resistors[0][5][2:-1]) * 1e-6
    assert length == pytest.approx(30e-6 + 2 * netlist.JOINT_LENGTH, rel=1e-5)
    assert netlist.JOINT_LENGTH == pytest.approx(0.269e-6, rel=1e-2)


def test_joint_capacitance_splits_between_the_ends():
    found = caps(netlist.simplify(CHAIN))
    assert found[("a", "vss")] == pytest.approx(1e-15 + 1e-15)
    assert found[("b", "vss")] == pytest.approx(1e-15)
    assert found[("a", "g")] == pytest.approx(2e-15)
    assert found[("b", "g")] == pytest.approx(2e-15)
    assert sum(found.values()) == pytest.approx(7e-15)


def test_segments_in_the_other_order_give_the_same_device():
    lines = CHAIN.splitlines()
    reordered = "\n".join(lines[:2] + [lines[4], lines[3], lines[2]] + lines[5:]) + "\n"
    first = [d for d in devices(netlist.simplify(CHAIN)) if "rppd" in d][0]
    second = [d for d in devices(netlist.simplify(reordered)) if "rppd" in d][0]
    assert {first[1], first[2]} == {second[1], second[2]}
    assert first[5] == second[5]


def test_port_joint_and_transistor_node_stay():
    text = CHAIN.replace(".subckt block a b g vss", ".subckt block a b g vss j1")
    text = text.replace("X4 b g vss vss", "X4 j2 g vss vss")
    resistors = [d for d in devices(netlist.simplify(text)) if "rppd" in d]
    assert len(resistors) == 3


def test_segments_of_other_widths_stay_apart():
    text = CHAIN.replace("X2 j1 j2 vss rppd l=10u w=1u", "X2 j1 j2 vss rppd l=10u w=0.5u")
    assert len([d for d in devices(netlist.simplify(text)) if "rppd" in d]) == 3


def test_shorted_dummies_are_dropped():
    text = CHAIN.replace("X4 b g vss vss", "X9 vss vss vss rppd l=10u w=1u b=0\nX4 b g vss vss")
    text = text.replace("Cw1", "X8 vdd vdd vdd vdd sg13_lv_pmos w=1u l=1u\nCw1")
    out = devices(netlist.simplify(text))
    assert not any(d[0] in ("X8", "X9") for d in out)
    assert any(d[0] == "X4" for d in out)


@pytest.mark.parametrize("text", [
    "X1 a b vss rppd l=1u w=1u b=0\n",
    CHAIN + CHAIN,
    CHAIN.replace("X3 j2 b vss", "X3 j2 b\n+ vss"),
    CHAIN.replace("l=10u w=1u b=0\nX3", "l=ten w=1u b=0\nX3"),
])
def test_garbled_netlists_fail(text):
    with pytest.raises(netlist.NetlistError):
        netlist.simplify(text)


def test_long_chain_keeps_sections_of_four_segments():
    lines = [".subckt block a b vss"]
    for k in range(10):
        left = "a" if k == 0 else f"j{k}"
        right = "b" if k == 9 else f"j{k + 1}"
        lines.append(f"X{k} {left} {right} vss rppd l=10u w=1u b=0")
    lines.append(".ends block")
    out = devices(netlist.simplify("\n".join(lines) + "\n"))
    lengths = sorted(round(float(d[5][2:-1]), 3) for d in out)
    joint = netlist.JOINT_LENGTH * 1e6
    assert lengths == sorted(round(n * 10 + (n - 1) * joint, 3) for n in (4, 4, 2))
    ends = {d[1] for d in out} | {d[2] for d in out}
    assert ends == {"a", "b", "j4", "j8"}


def test_a_chain_gets_the_same_sections_whichever_end_is_listed_first():
    # a cell and its mirror image: Magic lists the same seven segments from either end
    lines = [f"X{k} {'x1_s' if k == 0 else f'net_{k}_1'} {'vss' if k == 6 else f'net_{k + 1}_1'} vss rppd l=10u w=1u b=0"
             for k in range(7)]
    for order in (lines, lines[::-1]):
        text = "\n".join([".subckt block x1_s vss"] + order + ["Cw1 net_4_1 vss 2e-15", ".ends block"]) + "\n"
        out = devices(netlist.simplify(text))
        joint = netlist.JOINT_LENGTH * 1e6
        assert sorted(round(float(d[5][2:-1]), 3) for d in out) == [round(30 + 2 * joint, 3), round(40 + 3 * joint, 3)]
        # four segments from vss, whose name sorts before x1_s, then three to x1_s
        assert {(d[1], d[2]) for d in out} == {("vss", "net_3_1"), ("net_3_1", "x1_s")}
        assert caps(netlist.simplify(text)) == pytest.approx({("net_3_1", "vss"): 1e-15})


def test_an_instance_with_no_parameters_is_read_and_one_with_no_model_fails():
    plain = CHAIN.replace("X4 b g vss vss sg13_lv_nmos w=1u l=1u", "X4 b g vss vss inverter")
    assert ["X4", "b", "g", "vss", "vss", "inverter"] in devices(netlist.simplify(plain))
    with pytest.raises(netlist.NetlistError):
        netlist.simplify(CHAIN.replace("X4 b g vss vss sg13_lv_nmos w=1u l=1u", "X4 w=1u"))


def test_a_comment_naming_a_joint_does_not_stop_the_join():
    commented = CHAIN.replace("Cw3 a vss 1e-15", "* j1 j2 are joints\nCw3 a vss 1e-15")
    assert len([d for d in devices(netlist.simplify(commented)) if "rppd" in d]) == 1


FINGERS = """* extracted
.subckt pair d g s vss
X1 d g s vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0
X2 s g d vss sg13_lv_nmos ad=5p pd=12u as=7p ps=16u w=2u l=1u pre_layout=0
X3 d g2 s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
Cw1 d vss 1e-15
.ends pair
"""


def settings(fields):
    return {key: netlist.value(number) for key, number in netlist.parameters(fields).items()}


def test_parallel_fingers_become_one_device_with_each_side_summed():
    out = devices(netlist.merge_fingers(FINGERS))
    merged = [d for d in out if d[0] == "X1"][0]
    assert merged[1:5] == ["d", "g", "s", "vss"]
    found = settings(merged)
    assert found["w"] == pytest.approx(4e-6)
    assert found["ng"] == 2
    assert found["l"] == pytest.approx(1e-6)
    # the reversed finger's source side is on d
    assert found["ad"] == pytest.approx(1e-12 + 7e-12)
    assert found["as"] == pytest.approx(3e-12 + 5e-12)
    assert found["pd"] == pytest.approx(4e-6 + 16e-6)
    assert found["ps"] == pytest.approx(8e-6 + 12e-6)
    assert not any(d[0] == "X2" for d in out)
    assert "Cw1 d vss 1e-15" in netlist.merge_fingers(FINGERS)


def test_fingers_in_the_other_order_give_the_same_sides():
    lines = FINGERS.splitlines()
    reordered = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    merged = [d for d in devices(netlist.merge_fingers(reordered)) if d[0] == "X2"][0]
    assert merged[1:5] == ["s", "g", "d", "vss"]
    found = settings(merged)
    assert found["ad"] == pytest.approx(3e-12 + 5e-12)
    assert found["as"] == pytest.approx(1e-12 + 7e-12)


def test_other_gates_and_lengths_stay_apart():
    out = devices(netlist.merge_fingers(FINGERS))
    assert sorted(d[0] for d in out) == ["X1", "X3", "X4"]
    assert "ng" not in netlist.parameters([d for d in out if d[0] == "X3"][0])


def test_fingers_of_other_widths_stay_apart():
    text = FINGERS.replace("as=7p ps=16u w=2u", "as=7p ps=16u w=1u")
    assert len(devices(netlist.merge_fingers(text))) == 4


@pytest.mark.parametrize("text", [
    FINGERS.replace("X4 d g s vss", "X4 d g s"),
    FINGERS.replace("w=2u l=2u", "l=2u"),
    FINGERS.replace("w=2u l=2u", "w=two l=2u"),
    FINGERS + FINGERS,
])
def test_garbled_transistors_fail(text):
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers(text)
