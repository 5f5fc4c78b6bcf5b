import dataclasses
import math
import re
import tomllib
from pathlib import Path

import pytest

from itwire import corners
from itwire.characterise import libread
from itwire.kits import asap7
from itwire.nets import description, generate, stage
from itwire.nets.description import NetError, Node, Pin, Segment

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "spec" / "asap7_layers.toml"
CI = ROOT / "spec" / "ci.toml"
LIB_SS = ROOT / "lib" / "itwire_asap7_R_ss.lib"
INVERTER = "INVx1_ASAP7_75t_R"

# set_layer_rc of the platform, kohm/um, fF/um and kohm
M2_R = 4.62311e-02
M2_C = 1.84542e-01
V1_R = 1.72e-02


# ROUTE OUTPUT
@pytest.fixture
def route_spec(tmp_path, library_set):
    def write(seed):
        text = CI.read_text()
        for old, new in (('layers = "spec/asap7_layers.toml"', f'layers = "{SPEC}"'),
                         ('liberty = "build/lib/itwire_asap7_R_ss.lib"',
                          f'liberty = "{library_set / LIB_SS.name}"'),
                         ("seed = 11\n", f"seed = {seed}\n")):
            assert old in text
            text = text.replace(old, new)
        path = tmp_path / f"ci_{seed}.toml"
        path.write_text(text)
        return path
    return write


def test_same_seed_gives_the_same_bytes(tmp_path, route_spec):
    spec = route_spec(11)
    stage.route(spec, tmp_path / "first", log=lambda text: None)
    stage.route(spec, tmp_path / "second", log=lambda text: None)
    first = sorted(path.name for path in (tmp_path / "first").iterdir())
    assert first == sorted(path.name for path in (tmp_path / "second").iterdir())
    assert "data0.toml" in first and "clock3.toml" in first and "refused.txt" in first
    for name in first:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes(), name


def test_other_seed_gives_other_nets(tmp_path, route_spec):
    written = stage.route(route_spec(11), tmp_path / "first", log=lambda text: None)
    stage.route(route_spec(12), tmp_path / "second", log=lambda text: None)
    for path in map(Path, written):
        other = tmp_path / "second" / path.name
        assert description.read(path).pins != description.read(other).pins, path.name


# GENERATED GEOMETRY
@pytest.fixture(scope="module")
def generated():
    route = tomllib.loads(CI.read_text())["route"]
    spec = corners.read_spec(SPEC)
    library = libread.read(LIB_SS)
    nets = []
    for net_class in stage.CLASSES:
        settings = {**route[net_class], "draws": route["draws"]}
        for index in range(settings["count"]):
            net, _ = generate.generate(asap7, spec, library, f"{net_class}{index}", net_class, route["seed"],
                                       settings)
            assert net is not None
            nets.append(net)
    return nets


def test_segments_lie_in_the_box_on_the_right_layer(generated):
    directions = asap7.layer_directions()
    for net in generated:
        horizontal, vertical = generate.layer_pair(net.layers, directions)
        nodes = {node.name: node for node in net.nodes}
        for node in net.nodes:
            assert 0.0 <= node.x <= net.box_um and 0.0 <= node.y <= net.box_um
        for segment in net.segments:
            start, end = nodes[segment.start], nodes[segment.end]
            span = abs(start.x - end.x) + abs(start.y - end.y)
            assert segment.length == pytest.approx(span, abs=1e-6)
            assert segment.length <= 2 * net.box_um
            assert start.layer == end.layer == segment.layer
            if start.y == end.y:
                assert segment.layer == horizontal, (net.name, segment)
            elif start.x == end.x:
                assert segment.layer == vertical, (net.name, segment)
            else:
                pytest.fail(f"{net.name}: segment {segment} is not straight")


# DESCRIPTION FILES
@pytest.mark.parametrize("case", ["net_bend.toml", "net_branch.toml"])
def test_case_description_round_trips(tmp_path, case):
    net = description.read(CASES / case)
    path = tmp_path / case
    description.write(net, path, "round trip")
    assert description.read(path) == net


def test_generated_description_round_trips(tmp_path, generated):
    for net in generated:
        path = tmp_path / f"{net.name}.toml"
        path.write_text(description.dumps(net, "round trip"))
        again = description.read(path)
        assert again == net
        assert description.dumps(again, "round trip") == path.read_text()


def with_loop(net):
    return dataclasses.replace(net, segments=net.segments + [Segment("M2", "n1", "n3", 10.0)])


def with_floating_node(net):
    return dataclasses.replace(net, nodes=net.nodes + [Node("n9", "M2", 3.0, 3.0)])


def with_unknown_node(net):
    first = dataclasses.replace(net.segments[0], end="n99")
    return dataclasses.replace(net, segments=[first] + net.segments[1:])


def without_pins(net):
    return dataclasses.replace(net, pins=[])


def without_sinks(net):
    sinks = {pin.node for pin in net.sinks}
    return dataclasses.replace(net, pins=[net.driver],
                               vias=[via for via in net.vias if via.start not in sinks])


@pytest.mark.parametrize("fault, message", [(with_loop, "closes a loop"), (with_floating_node, "floats"),
                                            (with_unknown_node, "unknown node n99"), (without_pins, "no pins"),
                                            (without_sinks, "no sink")])
def test_faulty_description_fails(tmp_path, fault, message):
    net = fault(description.read(CASES / "net_branch.toml"))
    path = tmp_path / "faulty.toml"
    description.write(net, path, "faulty")
    with pytest.raises(NetError, match=message):
        description.read(path)


def test_garbled_description_fails():
    with pytest.raises(NetError, match="net_garbled.toml"):
        description.read(CASES / "net_garbled.toml")


# DRIVER BOUNDS
WIRE_UM = 20.0
DRIVER_SLEW_PS = 40.0
GENEROUS = 1000.0


@pytest.fixture(scope="module")
def probe():
    """One 20 um M2 segment from a driver pin to one INVx1 sink, and the sink's ss pin capacitance."""
    library = libread.read(LIB_SS)
    pins = [Pin("d_p", INVERTER, "Y", "output", "p0", 0.0, 0.0),
            Pin("s_p_0", INVERTER, "A", "input", "p1", WIRE_UM, 0.0)]
    net = generate.build_net(asap7, "p", "data", "t", WIRE_UM, ["M2", "M3"], pins, [((0.0, 0.0), (WIRE_UM, 0.0))],
                             asap7.layer_directions())
    return net, {"p1": generate.pin_capacitance(library, INVERTER, "A")}


def flat_driver(max_capacitance):
    table = libread.Table([1.0, 1000.0], [0.1, 1000.0], [[DRIVER_SLEW_PS] * 2] * 2)
    return generate.Driver("FLAT", "A", "Y", max_capacitance, 320.0, (table, table))


def bounds_of(probe, max_capacitance=GENEROUS, slew_limit=GENEROUS):
    net, caps = probe
    layer_rc, vias = asap7.layer_rc()
    return generate.bounds(net, corners.read_spec(SPEC), layer_rc, vias, flat_driver(max_capacitance), caps,
                           {"p1": slew_limit}, 50.0)


def test_all_high_capacitance_against_hand_figure(probe):
    found = bounds_of(probe)
    assert found.kept
    assert found.capacitance == pytest.approx(M2_C * 1.10 * WIRE_UM + probe[1]["p1"], rel=1e-3)


def test_wire_slew_against_hand_elmore(probe):
    # the bound takes every layer's R at r_high and C at c_high together
    pin = probe[1]["p1"]
    wire_r = M2_R * 1.15 * WIRE_UM
    wire_c = M2_C * 1.10 * WIRE_UM
    elmore = V1_R * (wire_c + pin) + wire_r * (wire_c / 2 + pin) + V1_R * pin
    assert bounds_of(probe).slew - DRIVER_SLEW_PS == pytest.approx(math.log(9.0) * elmore, rel=1e-3)


@pytest.mark.parametrize("share, kept", [(1.01, False), (0.99, True)])
def test_capacitance_limit(probe, share, kept):
    capacitance = bounds_of(probe).capacitance
    assert bounds_of(probe, max_capacitance=capacitance / share).kept is kept


@pytest.mark.parametrize("share, kept", [(0.99, False), (1.01, True)])
def test_sink_slew_limit(probe, share, kept):
    slew = bounds_of(probe).slew
    assert bounds_of(probe, slew_limit=slew * share).kept is kept


def test_sink_slew_is_bounded_at_both_extremes(probe):
    net, caps = probe
    pin = caps["p1"]

    # driver slew rises 20 ps per fF of load
    table = libread.Table([1.0, 1000.0], [0.1, 1000.0], [[12.0, 20010.0], [12.0, 20010.0]])
    drv = generate.Driver("RAMP", "A", "Y", GENEROUS, 320.0, (table,))
    layer_rc, vias = asap7.layer_rc()
    spec = corners.read_spec(SPEC)

    def hand(r_factor, c_factor):
        wire_c = M2_C * c_factor * WIRE_UM
        wire_r = M2_R * r_factor * WIRE_UM
        elmore = V1_R * (wire_c + pin) + wire_r * (wire_c / 2 + pin) + V1_R * pin
        return 10.0 + 20.0 * (wire_c + pin) + math.log(9.0) * elmore

    at_high, at_low = hand(0.85, 1.10), hand(1.15, 0.90)
    bound = generate.bounds(net, spec, layer_rc, vias, drv, caps, {"p1": GENEROUS}, 50.0).slew
    assert bound >= max(at_high, at_low)
    limit = (at_low + at_high) / 2
    assert not generate.bounds(net, spec, layer_rc, vias, drv, caps, {"p1": limit}, 50.0).kept


@pytest.mark.parametrize("share, kept", [(0.99, False), (1.01, True)])
def test_first_load_index(probe, share, kept):
    # the all-L load, pins included, 1 % above and below the driver's first load index
    net, caps = probe
    layer_rc, vias = asap7.layer_rc()
    spec = corners.read_spec(SPEC)
    light = caps["p1"] + M2_C * 0.90 * WIRE_UM
    first = light / share
    table = libread.Table([1.0, 1000.0], [first, 1000.0], [[DRIVER_SLEW_PS] * 2] * 2)
    drv = generate.Driver("FLAT", "A", "Y", GENEROUS, 320.0, (table, table))
    found = generate.bounds(net, spec, layer_rc, vias, drv, caps, {"p1": GENEROUS}, 50.0)
    assert found.light == pytest.approx(light, rel=1e-3)
    assert found.kept is kept


@pytest.mark.parametrize("share, kept", [(0.99, False), (1.01, True)])
def test_first_load_index_takes_the_least_timed_pin(probe, share, kept):
    # the sink at the low end of its capacitance range, the least OpenSTA times it with, 1 % either side
    net, caps = probe
    layer_rc, vias = asap7.layer_rc()
    spec = corners.read_spec(SPEC)
    least = {"p1": generate.pin_capacitance_least(libread.read(LIB_SS), INVERTER, "A")}
    assert least["p1"] < caps["p1"]
    light = least["p1"] + M2_C * 0.90 * WIRE_UM
    table = libread.Table([1.0, 1000.0], [light / share, 1000.0], [[DRIVER_SLEW_PS] * 2] * 2)
    drv = generate.Driver("FLAT", "A", "Y", GENEROUS, 320.0, (table, table))
    found = generate.bounds(net, spec, layer_rc, vias, drv, caps, {"p1": GENEROUS}, 50.0, least)
    assert found.light == pytest.approx(light, rel=1e-3)
    assert found.kept is kept


def test_pin_without_a_capacitance_range_is_refused(tmp_path):
    text = LIB_SS.read_text()
    start = text.index("cell (INVx1_ASAP7_75t_R)")
    garbled = text[:start] + re.sub(r"\s*rise_capacitance_range \([^)]*\);", "", text[start:], count=1)
    (tmp_path / "garbled.lib").write_text(garbled)
    with pytest.raises(generate.NetError, match="rise_capacitance_range"):
        generate.pin_capacitance_least(libread.read(tmp_path / "garbled.lib"), INVERTER, "A")


@pytest.mark.parametrize("rise, fall", [(0.31, 0.29), (0.29, 0.31)])
def test_least_timed_pin_takes_the_lower_edge_in_either_order(rise, fall):
    text = ("library (l) {\n cell (C) {\n  pin (A) {\n   direction : input;\n   capacitance : 0.5;\n"
            f"   rise_capacitance_range ({rise}, 0.4);\n   fall_capacitance_range ({fall}, 0.4);\n  }}\n }}\n}}\n")
    assert generate.pin_capacitance_least(libread.parse(text), "C", "A") == 0.29
