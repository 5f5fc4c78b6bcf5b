from pathlib import Path

import pytest

from itwire import corners
from itwire.corners import CornerError
from itwire.kits import KitError, asap7
from itwire.nets import generate, rc
from itwire.nets.description import Pin

SPEC = Path(__file__).parents[1] / "spec" / "asap7_layers.toml"
DISTINCT = Path(__file__).parent / "cases" / "layers_distinct.toml"
INVERTER = "INVx1_ASAP7_75t_R"

# 10 um of M2 from the platform's set_layer_rc
M2_10UM_KOHM = 0.462
M2_10UM_FF = 1.845


def line_number(lines, start, head=0):
    """1-based number of the first line from index head that starts with the given text."""
    return next(n for n in range(head, len(lines)) if lines[n].strip().startswith(start)) + 1


# KIT LAYER R AND C
def test_ten_um_of_m2_from_the_kit():
    layers, _ = asap7.layer_rc()
    r_per_um, c_per_um = layers["M2"]
    assert r_per_um * 10.0 == pytest.approx(M2_10UM_KOHM, rel=1e-3)
    assert c_per_um * 10.0 == pytest.approx(M2_10UM_FF, rel=1e-3)


def test_ten_um_of_m2_through_the_pi_sections():
    pins = [Pin("d", INVERTER, "Y", "output", "p0", 0.0, 0.0), Pin("s", INVERTER, "A", "input", "p1", 10.0, 0.0)]
    net = generate.build_net(asap7, "w", "data", "t", 10.0, ["M2", "M3"], pins, [((0.0, 0.0), (10.0, 0.0))],
                             asap7.layer_directions())
    layer_rc, vias = asap7.layer_rc()
    network = rc.build(net, corners.factors(corners.NOMINAL, corners.read_spec(SPEC)), layer_rc, vias)
    wire_r = [r.kohm for r in network.resistors if r.layer == "M2"]
    assert len(wire_r) == rc.sections(10.0)
    assert sum(wire_r) == pytest.approx(M2_10UM_KOHM, rel=1e-3)
    assert sum(c.ff for c in network.capacitors if c.layer == "M2") == pytest.approx(M2_10UM_FF, rel=1e-3)


@pytest.fixture
def set_rc(tmp_path):
    lines = asap7.set_rc_path().read_text().splitlines()

    def write(change):
        path = tmp_path / "setRC.tcl"
        path.write_text("\n".join(change(list(lines))) + "\n")
        return path
    return write


def test_kit_copy_with_m1_placeholder_reads(set_rc):
    path = set_rc(lambda lines: lines)
    layers, vias = asap7.layer_rc(path)
    assert "1e-10" in path.read_text()
    assert "M1" not in layers and list(layers) == asap7.routing_layers()
    assert vias["V1"] == pytest.approx(0.0172)


def test_small_routing_layer_capacitance_names_file_and_line(set_rc):
    def shrink(lines):
        number = line_number(lines, "set_layer_rc -layer M4")
        lines[number - 1] = "set_layer_rc -layer M4 -resistance 2.03083E-02 -capacitance 5E-03"
        return lines
    path = set_rc(shrink)
    number = line_number(path.read_text().splitlines(), "set_layer_rc -layer M4")
    with pytest.raises(KitError, match="M4") as raised:
        asap7.layer_rc(path)
    assert f"{path}:{number}:" in str(raised.value)


@pytest.mark.parametrize("garbled", [
    "set_layer_rc -layer M3 -resistance 3.6x3251E-02 -capacitance 1.53955E-01",
    "set_layer_rc -layer M3 -resistance 3.63251E-02",
    "set_layer_rc -layer M3 -capacitance 1.53955E-01 -resistance 3.63251E-02",
])
def test_garbled_set_layer_rc_names_its_line(set_rc, garbled):
    def garble(lines):
        lines[line_number(lines, "set_layer_rc -layer M3") - 1] = garbled
        return lines
    path = set_rc(garble)
    with pytest.raises(KitError) as raised:
        asap7.layer_rc(path)
    assert f"{path}:{line_number(path.read_text().splitlines(), garbled)}:" in str(raised.value)


def test_missing_routing_layer_fails(set_rc):
    path = set_rc(lambda lines: [line for line in lines if not line.startswith("set_layer_rc -layer M7")])
    with pytest.raises(KitError, match="routing layer M7"):
        asap7.layer_rc(path)


# LAYER SPEC
def test_committed_layer_spec_reads():
    spec = corners.read_spec(SPEC)
    assert spec.layers == ("M2", "M3", "M4", "M5", "M6", "M7")
    assert spec.factors["M5"] == {"c_low": 0.90, "c_high": 1.10, "r_low": 0.85, "r_high": 1.15}


def set_key(layer, key, value):
    lines = SPEC.read_text().splitlines()
    number = line_number(lines, key, line_number(lines, f"[layer.{layer}]"))
    lines[number - 1] = f"{key} = {value}"
    return lines, number


def c_low_over_one():
    return set_key("M3", "c_low", 1.02)


def r_high_under_one():
    return set_key("M6", "r_high", 0.98)


def no_m5():
    lines = SPEC.read_text().splitlines()
    header = line_number(lines, "[layer.M5]") - 1
    del lines[header:header + 6]
    return lines, len(lines)


def extra_m9():
    lines = SPEC.read_text().splitlines()
    lines += ["", "[layer.M9]", "c_low = 0.90", "c_high = 1.10", "r_low = 0.85", "r_high = 1.15"]
    return lines, len(lines) - 4


def no_r_low():
    lines = SPEC.read_text().splitlines()
    header = line_number(lines, "[layer.M4]")
    del lines[line_number(lines, "r_low", header) - 1]
    return lines, header


def wrong_kit():
    lines = SPEC.read_text().splitlines()
    number = line_number(lines, "kit =")
    lines[number - 1] = 'kit = "nokit"'
    return lines, number


@pytest.mark.parametrize("change", [c_low_over_one, r_high_under_one, no_m5, extra_m9, no_r_low, wrong_kit])
def test_bad_layer_spec_names_file_and_line(tmp_path, change):
    lines, number = change()
    path = tmp_path / "layers.toml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CornerError) as raised:
        corners.read_spec(path)
    assert f"{path}:{number}:" in str(raised.value)


def test_garbled_layer_spec_names_file_and_line(tmp_path):
    lines, number = set_key("M4", "c_high", "= 1.10")
    path = tmp_path / "layers.toml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CornerError) as raised:
        corners.read_spec(path)
    assert str(path) in str(raised.value) and f"line {number}," in str(raised.value)


def test_missing_layer_spec_fails(tmp_path):
    with pytest.raises(CornerError, match="missing layer spec"):
        corners.read_spec(tmp_path / "layers.toml")


def test_layer_spec_of_another_kit_fails_when_the_kit_is_given(tmp_path):
    lines, number = wrong_kit()
    path = tmp_path / "layers.toml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CornerError) as raised:
        corners.read_spec(path, asap7)
    assert f"{path}:{number}:" in str(raised.value)


# CORNER NAMES
@pytest.fixture(scope="module")
def distinct():
    return corners.read_spec(DISTINCT)


def test_corner_factors_layer_by_layer(distinct):
    found = corners.factors("HLLHHL", distinct)
    assert found == {
        "M2": (0.81, 1.11),  # H: r_low, c_high
        "M3": (1.22, 0.92),  # L: r_high, c_low
        "M4": (1.23, 0.93),
        "M5": (0.84, 1.14),
        "M6": (0.85, 1.15),
        "M7": (1.26, 0.96),
    }
    letters = [corners.state("HLLHHL", layer, distinct) for layer in distinct.layers]
    assert letters == list("HLLHHL")


def test_unused_layer_has_no_factors(distinct):
    found = corners.factors("H-L---", distinct)
    assert found["M2"] == (0.81, 1.11) and found["M4"] == (1.23, 0.93)
    assert [found[layer] for layer in ("M3", "M5", "M6", "M7")] == [None] * 4
    assert corners.state("H-L---", "M3", distinct) == "-"


def test_nominal_factors_are_one(distinct):
    assert corners.factors(corners.NOMINAL, distinct) == {layer: (1.0, 1.0) for layer in distinct.layers}


@pytest.mark.parametrize("name", ["HLLHH", "HLLHHLH", "", "HLLHHX", "hllhhl", "Nominal"])
def test_bad_corner_name_fails(distinct, name):
    with pytest.raises(CornerError):
        corners.factors(name, distinct)
    with pytest.raises(CornerError):
        corners.state(name, "M2", distinct)


def test_names_over_three_layers(distinct):
    found = corners.names(["M2", "M3", "M6"], distinct)
    assert len(found) == 8 and len(set(found)) == 8
    for name in found:
        assert name[2] == name[3] == name[5] == "-"
        assert set(name[0] + name[1] + name[4]) <= {"H", "L"}
        corners.factors(name, distinct)


def test_names_over_every_layer(distinct):
    found = corners.names(list(distinct.layers), distinct)
    assert len(found) == 64 and len(set(found)) == 64
    assert all(set(name) <= {"H", "L"} for name in found)


def test_names_of_a_layer_outside_the_spec_fail(distinct):
    with pytest.raises(CornerError, match="M9"):
        corners.names(["M2", "M9"], distinct)
