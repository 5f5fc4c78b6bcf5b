import dataclasses
import json
import re
import types
from pathlib import Path

import pytest

from itwire import corners, kits, spef
from itwire.races import description as races, sta
from itwire.characterise import libread

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "hand_timed.lib"
NOTE = "written by tests/test_sta.py"
SETTINGS = sta.Settings(1000.0, 20.0, 5.0, 10.0)
WIRE_PS = 0.15  # per net of 2 um on M2, whose Elmore delay is near 0.1 ps

# Endpoint arrivals after each root edge from the constant arcs of hand_timed.lib, ps
HAND = {
    ("clock", "rise"): 11 + 21,  # BUFx2 rise, INVx1 fall
    ("clock", "fall"): 13 + 17,
    ("data", "rise"): 11 + 25 + 43,  # BUFx2, AO22x1 at A2 & B1 & !B2, XOR2xp5 at B
    ("data", "fall"): 13 + 27 + 41,
}


# HAND RACE
@pytest.fixture(scope="module")
def race():
    return races.read(CASES / "race_hand.toml")


@pytest.fixture(scope="module")
def timed(race, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    kit = kits.load("asap7")
    layer_rc, vias = kit.layer_rc()
    layer_spec = corners.read_spec(ROOT / "spec" / "asap7_layers.toml", kit)
    spef_path = folder / "nominal.spef"
    spef.write(spef_path, race.name, race.nets, corners.NOMINAL, layer_spec, layer_rc, vias, NOTE)
    library = libread.read(LIBRARY)
    pins = {cell: races.cell_pins(library, cell)[:2] for cell in race.cells()}
    reports = {}
    for method in sta.TIE_METHODS:
        verilog = folder / f"hand_{method}.v"
        verilog.write_text(sta.verilog(race, pins, method, NOTE))
        settings = dataclasses.replace(SETTINGS, tie_method=method)
        reports[method] = sta.run(race, [LIBRARY], verilog, spef_path, settings, folder, method)
    return types.SimpleNamespace(folder=folder, pins=pins, spef=spef_path, reports=reports)


@pytest.mark.parametrize("edge", races.EDGES)
def test_slacks_follow_the_definition(race, timed, edge):
    report = timed.reports["case"]
    period = SETTINGS.period_ps

    def arrival(branch, min_max):
        return sta.branch_arrival(race, report, branch, edge, min_max, period)

    hold = report["checks"][("hold", edge)]["slack"]
    setup = report["checks"][("setup", edge)]["slack"]

    # against the arrivals
    assert hold == pytest.approx(arrival("data", "min") - arrival("clock", "max") - SETTINGS.hold_ps, abs=0.01)
    assert setup == pytest.approx(arrival("clock", "min") + period - arrival("data", "max") - SETTINGS.setup_ps,
                                  abs=0.01)

    # hand sums
    for branch in races.BRANCHES:
        for min_max in ("min", "max"):
            wire = arrival(branch, min_max) - HAND[(branch, edge)]
            assert 0 < wire < WIRE_PS * len(race.branch(branch)), (branch, min_max)
    spread = WIRE_PS * max(len(race.branch(branch)) for branch in races.BRANCHES)
    assert hold == pytest.approx(HAND[("data", edge)] - HAND[("clock", edge)] - 5.0, abs=spread)
    assert setup == pytest.approx(HAND[("clock", edge)] + 1000.0 - HAND[("data", edge)] - 10.0, abs=spread)


def test_tied_side_inputs_pick_their_when_group(race, timed):
    pins = timed.reports["case"]["pins"]
    assert race.branch("data")[1].ties == (("A2", 1), ("B1", 1), ("B2", 0))

    # A2 & B1 & !B2 gives 25 and 27 ps, the default group 35 and 37 ps
    for min_max in ("min", "max"):
        for edge, delay in (("rise", 25.0), ("fall", 27.0)):
            key = f"arrival_{min_max}_{edge}"
            assert pins["d1/Y"][key] - pins["d1/A1"][key] == pytest.approx(delay, abs=0.01), key


def test_xor_slew_merge_of_opensta_3_1_0(timed):
    pins = timed.reports["case"]["pins"]
    before, after = pins["d2/A"], pins["d2/Y"]

    # delay of the B group only
    for min_max in ("min", "max"):
        assert after[f"arrival_{min_max}_fall"] - before[f"arrival_{min_max}_rise"] == pytest.approx(43.0, abs=0.01)
        assert after[f"arrival_{min_max}_rise"] - before[f"arrival_{min_max}_fall"] == pytest.approx(41.0, abs=0.01)

    # slews of the B group, and of the disabled !B group where larger
    # Upstream stopped this after 3.1.0 ("dcalc: no slew merge for constant disabled arcs").
    assert after["slew_min_rise"] == pytest.approx(18.0)
    assert after["slew_min_fall"] == pytest.approx(20.0)
    assert after["slew_max_rise"] == pytest.approx(30.0)
    assert after["slew_max_fall"] == pytest.approx(33.0)


def test_tie_methods_agree(timed):
    checks = {method: report["checks"] for method, report in timed.reports.items()}
    for key, check in checks["case"].items():
        for method in ("logic", "netlist"):
            assert checks[method][key]["slack"] == pytest.approx(check["slack"], abs=0.01), (method, key)


# FAILURES
def test_missing_spef(race, timed, tmp_path):
    with pytest.raises(sta.StaError, match="missing"):
        sta.run(race, [LIBRARY], timed.folder / "hand_case.v", tmp_path / "none.spef", SETTINGS, tmp_path)


def test_unknown_calculator(race, timed, tmp_path):
    settings = dataclasses.replace(SETTINGS, calculator="elmore")
    with pytest.raises(sta.StaError, match="unknown delay calculator"):
        sta.run(race, [LIBRARY], timed.folder / "hand_case.v", timed.spef, settings, tmp_path)


def test_unknown_tie_method(race, timed, tmp_path):
    with pytest.raises(sta.StaError, match="unknown tie method"):
        sta.verilog(race, timed.pins, "constant", NOTE)

    # the Tcl refuses it as well
    settings = dataclasses.replace(SETTINGS, tie_method="constant")
    with pytest.raises(sta.StaError, match="unknown tie method"):
        sta.run(race, [LIBRARY], timed.folder / "hand_case.v", timed.spef, settings, tmp_path)


def test_garbled_report(race, tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"pins": {"c0/A": ')
    with pytest.raises(sta.StaError, match="cannot read"):
        sta.read_report(race, path)


def test_report_missing_a_check(race, timed, tmp_path):
    data = json.loads((timed.folder / "case.json").read_text())
    sta.read_report(race, timed.folder / "case.json")
    data["checks"] = [c for c in data["checks"] if (c["role"].split()[-1], c["root_edge"]) != ("hold", "fall")]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(data))
    with pytest.raises(sta.StaError, match="no check for hold fall"):
        sta.read_report(race, path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "Warning 1234: hand_case.v line 3, a warning of any kind.\n", "Warning 1234"),
    (lambda text: text + "Found 1 unannotated drivers.\n d1/Y\n", "race net dat1"),
    (lambda text: text.replace("itwire: end of limit violations",
                               "dat/A 320.00 330.00 -10.00 (VIOLATED)\nitwire: end of limit violations"),
     "limit check"),
], ids=["warning", "unannotated", "limit"])
def test_log_fails_the_run(race, timed, change, message):
    log = timed.folder / "case.log"
    json_path = timed.folder / "case.json"
    text = log.read_text()
    sta.judge(race, text, 0, json_path, log)
    with pytest.raises(sta.StaError, match=message):
        sta.judge(race, change(text), 0, json_path, log)


def test_partly_annotated_net_fails(race, timed, tmp_path):
    lines = timed.spef.read_text().splitlines()
    dropped = [k for k, line in enumerate(lines) if line.startswith("*I d2:A ")]
    loads = [k for k, line in enumerate(lines) if line.split()[-2:-1] == ["d2:A"] and not line.startswith("*")]
    assert dropped and loads
    cut = tmp_path / "cut.spef"
    cut.write_text("\n".join(line for k, line in enumerate(lines) if k not in dropped + loads) + "\n")
    verilog = timed.folder / "hand_case.v"
    with pytest.raises(sta.StaError, match="not fully annotated"):
        sta.run(race, [LIBRARY], verilog, cut, SETTINGS, tmp_path, "cut")


# SDF
@pytest.fixture(scope="module")
def sdf(race, timed, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sdf")
    result = sta.retimed(race, [LIBRARY], timed.folder / "hand_case.v", timed.spef, SETTINGS, folder, "hand")
    return types.SimpleNamespace(folder=folder, path=folder / "hand.sdf", result=result)


def test_sdf_reproduces_the_spef_timing(timed, sdf):
    log = (sdf.folder / "hand_sdf.log").read_text()
    assert "itwire: sdf read" in log and not sta.WARNING.search(log)
    assert sdf.result["slack_difference_ps"] < 0.01
    for key, check in timed.reports["case"]["checks"].items():
        assert sdf.result["sdf"]["checks"][key]["slack"] == pytest.approx(check["slack"], abs=0.01), key

    text = sdf.path.read_text()
    assert "(IOPATH A1 Y " in text and "(INTERCONNECT d1/Y d2/A " in text


def test_missing_sdf(race, timed, tmp_path):
    with pytest.raises(sta.StaError, match="missing .*none.sdf"):
        sta.run(race, [LIBRARY], timed.folder / "hand_case.v", None, SETTINGS, tmp_path, sdf_in=tmp_path / "none.sdf")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "syntax error"),
    (lambda lines: [line.replace("IOPATH", "IOPAHT") for line in lines], "syntax error"),
    (lambda lines: [line for line in lines if "(INTERCONNECT d1/Y d2/A " not in line], "d1/Y -> d2/A is not annotated"),
], ids=["cut", "token", "arc"])
def test_garbled_sdf_fails(race, timed, sdf, tmp_path, change, message):
    garbled = tmp_path / "garbled.sdf"
    garbled.write_text("\n".join(change(sdf.path.read_text().splitlines())) + "\n")
    with pytest.raises(sta.StaError, match=message):
        sta.run(race, [LIBRARY], timed.folder / "hand_case.v", None, SETTINGS, tmp_path, sdf_in=garbled)


def test_slower_sdf_fails_the_comparison(race, timed, sdf, tmp_path):
    # first cell arc 1 ps slower on both edges
    text = sdf.path.read_text()
    line = next(line for line in text.splitlines() if "(IOPATH " in line)
    slower = tmp_path / "slower.sdf"
    slower.write_text(text.replace(line, re.sub(r"\d+\.\d+", lambda m: f"{float(m[0]) + 1:.6f}", line), 1))
    read_back = sta.run(race, [LIBRARY], timed.folder / "hand_case.v", None, SETTINGS, tmp_path, sdf_in=slower)
    with pytest.raises(sta.StaError, match=r"slack of the root's \w+ edge is .* ps from the SPEF and .* ps from"):
        sta.compare(race, timed.reports["case"], read_back)


# AWKWARD PATHS
@pytest.mark.parametrize("name", ["out dir ü", "out {x} $y [z] \"q\";w"])
def test_awkward_folder_times_as_a_plain_one(race, timed, tmp_path, name):
    folder = tmp_path / name
    folder.mkdir()
    library = folder / "hand ü.lib"
    library.write_text(LIBRARY.read_text())
    verilog = folder / "hand ü.v"
    verilog.write_text((timed.folder / "hand_case.v").read_text())
    spef_path = folder / "nominal ü.spef"
    spef_path.write_text(timed.spef.read_text())
    report = sta.run(race, [library], verilog, spef_path, SETTINGS, folder / "sta ü", "case")
    assert report["checks"] == timed.reports["case"]["checks"]

    # SDF written and read back there
    result = sta.retimed(race, [library], verilog, spef_path, SETTINGS, folder / "sdf ü", "hand")
    assert result["slack_difference_ps"] < 0.01
    assert (folder / "sdf ü" / "hand.sdf").is_file()
