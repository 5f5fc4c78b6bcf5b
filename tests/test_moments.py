import dataclasses
from pathlib import Path

import pytest
from nodal import nodal_moments

from itwire import corners, reduce
from itwire.kits import asap7
from itwire.nets import description, generate, rc
from itwire.nets.description import NetError, Node, Pin, Segment
from itwire.nets.rc import Capacitor, Resistor
from itwire.reduce import ReduceError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "spec" / "asap7_layers.toml"
INVERTER = "INVx1_ASAP7_75t_R"
SINK_FF = 0.5


# UNIFORM LINE
LINE_KOHM = 1.7
LINE_FF = 3.1
LINE_LOAD_FF = 1.3
SECTIONS = 400

# N pi sections put every moment off the distributed line's by order 1/N^2. The largest share is C_near's,
# 2.5/N^2, so a tolerance of 4/N^2 (2.5e-5 at N = 400) holds all three pi elements.
LINE_REL = 4.0 / SECTIONS ** 2


def line_moments(kohm, ff, count, load=None):
    resistors = [Resistor(f"w{k}", f"w{k + 1}", kohm / count, "M2") for k in range(count)]
    capacitors = [Capacitor(f"w{k}", ff / count / 2, "M2") for k in range(count)]
    capacitors += [Capacitor(f"w{k + 1}", ff / count / 2, "M2") for k in range(count)]
    return reduce.moments(resistors, capacitors, "w0", {f"w{count}": load} if load else None)


def test_uniform_line_pi_against_closed_form():
    _, _, (y1, y2, y3) = line_moments(LINE_KOHM, LINE_FF, SECTIONS)

    # the pi nodes sum x - x^2/2 by the trapezoid rule, which is off by exactly 1/(12 N^2)
    assert y1 == pytest.approx(LINE_FF, rel=1e-12)
    assert y2 == pytest.approx(-LINE_KOHM * LINE_FF ** 2 / 3 * (1 - 1 / (4 * SECTIONS ** 2)), rel=1e-12)

    c_near, r_pi, c_far = reduce.pi_model(y1, y2, y3)
    assert c_near == pytest.approx(LINE_FF / 6, rel=LINE_REL)
    assert r_pi == pytest.approx(12 * LINE_KOHM / 25, rel=LINE_REL)
    assert c_far == pytest.approx(5 * LINE_FF / 6, rel=LINE_REL)


def test_uniform_line_with_far_load():
    total = LINE_FF + LINE_LOAD_FF
    _, _, (y1, y2, y3) = line_moments(LINE_KOHM, LINE_FF, SECTIONS, LINE_LOAD_FF)
    assert y1 == pytest.approx(total, rel=1e-12)
    wire = LINE_FF ** 2 / 3 * (1 - 1 / (4 * SECTIONS ** 2))
    assert y2 == pytest.approx(-LINE_KOHM * (wire + LINE_FF * LINE_LOAD_FF + LINE_LOAD_FF ** 2), rel=1e-12)

    c_near, r_pi, c_far = reduce.pi_model(y1, y2, y3)
    assert c_near + c_far == pytest.approx(total, rel=1e-12)
    assert abs(c_far / (5 * total / 6) - 1) > 100 * LINE_REL
    assert abs(r_pi / (12 * LINE_KOHM / 25) - 1) > 100 * LINE_REL


# BRANCHED TREE
# three branches from a, the one through e split in two
TREE = [Resistor("d", "a", 0.023, "via"),
        Resistor("a", "b", 0.81, "M2"), Resistor("b", "c", 0.37, "M2"),
        Resistor("a", "e", 1.53, "M3"), Resistor("e", "f", 0.092, "M3"), Resistor("e", "g", 0.64, "M3"),
        Resistor("g", "h", 0.0171, "via"),
        Resistor("a", "k", 2.26, "M4"), Resistor("k", "m", 0.45, "M4")]
TREE_C = [Capacitor("d", 0.07, "M2"), Capacitor("a", 0.19, "M2"), Capacitor("b", 0.44, "M2"),
          Capacitor("c", 0.16, "M2"), Capacitor("e", 0.87, "M3"), Capacitor("f", 0.11, "M3"),
          Capacitor("g", 0.35, "M3"), Capacitor("k", 1.21, "M4"), Capacitor("m", 0.29, "M4")]
TREE_LOADS = {"c": 0.55, "f": 1.02, "h": 0.61, "m": 0.83}


def test_branched_tree_moments_against_nodal_solve():
    m1, m2, y = reduce.moments(TREE, TREE_C, "d", TREE_LOADS)
    expected_m1, expected_m2, expected_y = nodal_moments(TREE, TREE_C, "d", TREE_LOADS)

    assert set(m1) == set(m2) == set(expected_m1) | {"d"}
    assert m1["d"] == m2["d"] == 0.0
    for node in expected_m1:
        assert m1[node] == pytest.approx(expected_m1[node], rel=1e-9), node
        assert m2[node] == pytest.approx(expected_m2[node], rel=1e-9), node
    for found, expected in zip(y, expected_y):
        assert found == pytest.approx(expected, rel=1e-9)

    # every branch must give its own figures
    assert len({round(value, 9) for value in expected_m1.values()}) == len(expected_m1)


# SMALL NETS
@pytest.fixture(scope="module")
def nominal():
    return corners.factors(corners.NOMINAL, corners.read_spec(SPEC))


def straight_net(length):
    pins = [Pin("d_s", INVERTER, "Y", "output", "p0", 0.0, 0.0),
            Pin("s_s_0", INVERTER, "A", "input", "p1", length, 0.0)]
    return generate.build_net(asap7, "s", "data", "t", 20.0, ["M2", "M3"], pins, [((0.0, 0.0), (length, 0.0))],
                              asap7.layer_directions())


def test_single_segment_net(nominal):
    layer_rc, vias = asap7.layer_rc()
    net = straight_net(20.0)
    assert len(net.segments) == 1
    network = rc.build(net, nominal, layer_rc, vias)
    loads = {"p1": SINK_FF}
    m1, _, moments = reduce.moments(network.resistors, network.capacitors, network.root, loads)
    c_near, r_pi, c_far = reduce.pi_model(*moments)

    wire_r = layer_rc["M2"][0] * 20.0
    wire_c = layer_rc["M2"][1] * 20.0
    assert c_near > 0 and r_pi > 0 and c_far > 0
    assert c_near + c_far == pytest.approx(wire_c + SINK_FF, rel=1e-12)

    hand = vias["V1"] * (wire_c + SINK_FF) + wire_r * (wire_c / 2 + SINK_FF) + vias["V1"] * SINK_FF
    assert m1["p1"] == pytest.approx(hand, rel=1e-12)
    assert reduce.elmore(network.resistors, network.capacitors, network.root, loads)["p1"] == \
        pytest.approx(hand, rel=1e-12)


def test_sink_nearer_than_one_section(nominal):
    layer_rc, vias = asap7.layer_rc()
    network = rc.build(straight_net(1.0), nominal, layer_rc, vias)
    assert len([r for r in network.resistors if r.layer == "M2"]) == rc.MIN_SECTIONS == 3

    wire_r, wire_c = layer_rc["M2"]
    sections = sum(wire_r / 3 * (wire_c * (3 - k) / 3 + wire_c / 6 + SINK_FF) for k in (1, 2, 3))
    hand = vias["V1"] * (wire_c + SINK_FF) + sections + vias["V1"] * SINK_FF
    m1, _, moments = reduce.moments(network.resistors, network.capacitors, network.root, {"p1": SINK_FF})
    assert m1["p1"] == pytest.approx(hand, rel=1e-12)
    assert sum(reduce.pi_model(*moments)[0::2]) == pytest.approx(wire_c + SINK_FF, rel=1e-12)


# FAULTS
def test_description_with_loop_fails():
    net = description.read(CASES / "net_branch.toml")
    with pytest.raises(NetError, match="closes a loop"):
        description.check(dataclasses.replace(net, segments=net.segments + [Segment("M2", "n1", "n3", 10.0)]))


def test_description_with_floating_node_fails():
    net = description.read(CASES / "net_branch.toml")
    with pytest.raises(NetError, match="floats"):
        description.check(dataclasses.replace(net, nodes=net.nodes + [Node("n9", "M2", 3.0, 3.0)]))


def test_resistor_loop_fails():
    with pytest.raises(ReduceError, match="loop"):
        reduce.moments(TREE + [Resistor("c", "h", 0.4, "M2")], TREE_C, "d", TREE_LOADS)


def test_unreachable_node_fails():
    with pytest.raises(ReduceError, match="do not reach the root"):
        reduce.moments(TREE + [Resistor("x", "y", 0.4, "M2")], TREE_C, "d", TREE_LOADS)


def test_net_without_resistors_fails():
    with pytest.raises(ReduceError, match="touches no resistor"):
        reduce.moments([], TREE_C, "d", TREE_LOADS)


def test_net_without_capacitance_fails():
    with pytest.raises(ReduceError, match="no capacitance"):
        reduce.moments(TREE, [], "d")


@pytest.mark.parametrize("y1, y2, y3", [(1.0, 0.0, 0.5), (1.0, 0.3, 0.5), (1.0, -0.4, 0.0), (1.0, -0.4, -0.5),
                                        (0.0, -0.4, 0.5)])
def test_pi_of_moments_outside_an_rc_tree_fails(y1, y2, y3):
    with pytest.raises(ReduceError, match="not those of an RC tree"):
        reduce.pi_model(y1, y2, y3)
