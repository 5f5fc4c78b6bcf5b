import dataclasses
from pathlib import Path

import pytest

from itwire import corners, readback, spef
from itwire.kits import asap7
from itwire.nets import description, rc, spice, stage, verilog
from itwire.spef import SpefError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "spec" / "asap7_layers.toml"
LIB_TT = ROOT / "lib" / "itwire_asap7_R_tt.lib"
DESIGN = "two_nets"
CORNER = "HL----"  # M2 at H, M3 at L
INVERTER = "INVx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """SPEF and RC netlist of the two case nets at nominal and at CORNER, with what was read back."""
    folder = tmp_path_factory.mktemp("extract")
    nets = [description.read(CASES / "net_bend.toml"), description.read(CASES / "net_branch.toml")]
    spec = corners.read_spec(SPEC)
    layer_rc, vias = asap7.layer_rc()
    files, read = {}, {}
    for corner in (corners.NOMINAL, CORNER):
        files[corner] = (folder / f"{corner}.spef", folder / f"{corner}.sp")
        spef.write(files[corner][0], DESIGN, nets, corner, spec, layer_rc, vias, "test")
        spice.write(files[corner][1], nets, corner, spec, layer_rc, vias, "test")
        read[corner] = (spef.read(files[corner][0]), spice.read(files[corner][1]))
    return {"folder": folder, "nets": nets, "spec": spec, "files": files, "read": read}


def scaled(data, layer, r=1.0, c=1.0):
    """A copy of read-back data with one layer's R and C multiplied."""
    found = {}
    for net, (resistors, capacitors) in data.items():
        found[net] = ([dataclasses.replace(x, kohm=x.kohm * r) if x.layer == layer else x for x in resistors],
                      [dataclasses.replace(x, ff=x.ff * c) if x.layer == layer else x for x in capacitors])
    return found


# READ-BACK
def test_read_back_agrees_and_moves_the_right_way(written):
    read, spec = written["read"], written["spec"]
    assert set(read[CORNER][0]) == {"a", "b"}
    for corner in (corners.NOMINAL, CORNER):
        assert readback.agreement(*read[corner], corner) == []
    for index in (0, 1):
        assert readback.directions(read[corners.NOMINAL][index], read[CORNER][index], CORNER, spec, "test") == []


def test_read_back_holds_every_layer(written):
    for data in written["read"][CORNER]:
        for resistors, capacitors in data.values():
            assert set(rc.totals(resistors, capacitors)) == {"M2", "M3", rc.VIA}


@pytest.mark.parametrize("layer, r, c", [
    ("M2", 1.15 / 0.85, 1.0),  # R rises at H
    ("M2", 1.0, 0.90 / 1.10),  # C falls at H
    ("M3", 0.85 / 1.15, 1.0),  # R falls at L
    ("M3", 1.0, 1.10 / 0.90),  # C rises at L
    (rc.VIA, 1.01, 1.0),
])
@pytest.mark.parametrize("index", [0, 1])
def test_wrong_move_fails_direction_check(written, layer, r, c, index):
    read = written["read"]
    moved = scaled(read[CORNER][index], layer, r, c)
    failures = readback.directions(read[corners.NOMINAL][index], moved, CORNER, written["spec"], "test")
    assert failures and all(layer in line for line in failures)


@pytest.mark.parametrize("share, fails", [(1.01, True), (1.00001, False)])
def test_resistance_difference_between_files(written, share, fails):
    spef_data, rc_data = written["read"][CORNER]
    failures = readback.agreement(spef_data, scaled(rc_data, "M2", r=share), "test")
    assert bool(failures) is fails
    assert all("M2 R" in line for line in failures)


@pytest.mark.parametrize("old, new", [("*C_UNIT 1 FF", "*C_UNIT 1 PF"), ("*R_UNIT 1 KOHM", "*R_UNIT 1 OHM")])
def test_spef_in_other_units_fails(tmp_path, written, old, new):
    path = tmp_path / "units.spef"
    text = written["files"][CORNER][0].read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(SpefError, match="units"):
        spef.read(path)


def garble_resistor(path):
    """Drop the value of the last resistor of the first net; returns the line number."""
    lines = path.read_text().splitlines()
    number = lines.index("*END") - 1
    lines[number] = lines[number].rsplit(" ", 1)[0]
    return "\n".join(lines) + "\n", number + 1


def test_garbled_spef_line_is_named(tmp_path, written):
    text, number = garble_resistor(written["files"][CORNER][0])
    path = tmp_path / "garbled.spef"
    path.write_text(text)
    with pytest.raises(SpefError) as raised:
        spef.read(path)
    assert f"{path}:{number}:" in str(raised.value)


# OPENSTA
@pytest.fixture(scope="module")
def design(written):
    folder, nets = written["folder"], written["nets"]
    path = folder / f"{DESIGN}.v"
    verilog.write(path, DESIGN, nets, {INVERTER: ("A", "Y")}, "test")
    boundary = {f"in_{net.name}" for net in nets} | {f"{sink.instance}/Y" for net in nets for sink in net.sinks}
    return path, boundary


def opensta(folder, design, spefs, name):
    verilog_path, boundary = design
    return stage.read_in_opensta(LIB_TT, verilog_path, DESIGN, spefs, folder / f"{name}.log", boundary)


def test_opensta_reads_both_corners(tmp_path, written, design):
    spefs = [written["files"][corner][0] for corner in (corners.NOMINAL, CORNER)]
    assert opensta(tmp_path, design, spefs, "clean") == []
    assert "itwire: read 2 files" in (tmp_path / "clean.log").read_text()


def test_opensta_flags_garbled_spef(tmp_path, written, design):
    path = tmp_path / "garbled.spef"
    path.write_text(garble_resistor(written["files"][CORNER][0])[0])
    failures = opensta(tmp_path, design, [path], "garbled")
    assert any(line.startswith("OpenSTA: Error") and "garbled.spef" in line for line in failures)


def test_opensta_flags_unknown_pin(tmp_path, written, design):
    path = tmp_path / "pin.spef"
    text = written["files"][CORNER][0].read_text()
    assert "s_a_0:A" in text
    path.write_text(text.replace("s_a_0:A", "s_a_0:Z"))
    failures = opensta(tmp_path, design, [path], "pin")
    assert any("s_a_0:Z" in line for line in failures)


def test_opensta_flags_missing_spef(tmp_path, design):
    failures = opensta(tmp_path, design, [tmp_path / "missing.spef"], "missing")
    assert any(line.startswith("OpenSTA: Error") and "missing.spef" in line for line in failures)
