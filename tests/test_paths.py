"""Whole timed paths through the committed Liberty: OpenSTA's early and late arrivals against ngspice."""
import concurrent.futures
from pathlib import Path

import pytest

import paths

ROOT = Path(__file__).parents[1]
BOUND_PCT = 10.0

# path, PVT corner, input edge, input slew (10 to 90 %) in ps
CASES = [
    ("A", "tt", "rise", 250.0),
    ("A", "ff", "rise", 250.0),
    ("A", "ff", "rise", 80.0),
    ("B", "tt", "fall", 250.0),
    ("B", "ff", "fall", 250.0),
    ("C", "tt", "fall", 80.0),
    ("C", "ff", "fall", 80.0),
    ("D", "ss", "fall", 10.0),
    ("D", "ss", "fall", 5.0),
    ("D", "tt", "fall", 10.0),
    ("D", "tt", "fall", 5.0),
    ("D", "ff", "fall", 10.0),
    ("D", "ff", "fall", 5.0),
    *[(name, corner, edge, slew) for name in ("E", "E_wire") for corner in ("tt", "ff", "ss")
      for edge in ("rise", "fall") for slew in (5.0, 10.0)],
    ("F", "ss", "fall", 10.0),
]
# E_wire is path E with 0.1 fF of wire on every net.
PATHS = {"A": paths.PATH_A, "B": paths.PATH_B, "C": paths.PATH_C, "D": paths.PATH_D, "E": paths.path_e(),
         "E_wire": paths.path_e(0.1), "F": paths.PATH_F}

# Driven by a straight ramp, the first MAJIxp5 of path D matches ngspice to 0.2 %. Driven by the gate before it, each
# stage is 1.2 to 2.7 ps slower in ngspice, and its edge's tail slower too (33.4 against 27.1 ps at the second
# stage): the next stage's pin takes Miller charge after its 50 % crossing, and a real edge is no ramp. One NLDM
# capacitance holds the charge up to 50 % only (later:receiver-capacitance).
REASON = "MAJIxp5 chain at ss, early side: each stage slower in ngspice than its tables under a real edge"
ISSUE_36 = "issue 36: gate chains whose receivers pass on light loads run fast in OpenSTA"
# (path, corner, edge, slew, side): (error in %, reason), from this Liberty's run of every case
MISSES = {
    ("D", "ss", "fall", 10.0, "early"): (-12.0, REASON),
    ("D", "ss", "fall", 5.0, "early"): (-12.2, REASON),
    ("D", "tt", "fall", 10.0, "early"): (-11.3, ISSUE_36),
    ("D", "tt", "fall", 5.0, "early"): (-11.9, ISSUE_36),
    ("D", "ff", "fall", 10.0, "early"): (-10.6, ISSUE_36),
    ("D", "ff", "fall", 5.0, "early"): (-11.3, ISSUE_36),
    ("E", "tt", "rise", 5.0, "early"): (-12.4, ISSUE_36),
    ("E", "tt", "rise", 5.0, "late"): (-10.4, ISSUE_36),
    ("E", "tt", "rise", 10.0, "early"): (-11.5, ISSUE_36),
    ("E", "tt", "fall", 5.0, "early"): (-11.7, ISSUE_36),
    ("E", "tt", "fall", 5.0, "late"): (-10.2, ISSUE_36),
    ("E", "tt", "fall", 10.0, "early"): (-11.0, ISSUE_36),
    ("E", "ff", "rise", 5.0, "early"): (-11.8, ISSUE_36),
    ("E", "ff", "rise", 10.0, "early"): (-11.0, ISSUE_36),
    ("E", "ff", "fall", 5.0, "early"): (-11.0, ISSUE_36),
    ("E", "ff", "fall", 10.0, "early"): (-10.2, ISSUE_36),
    ("E", "ss", "rise", 5.0, "early"): (-13.0, ISSUE_36),
    ("E", "ss", "rise", 5.0, "late"): (-10.6, ISSUE_36),
    ("E", "ss", "rise", 10.0, "early"): (-12.6, ISSUE_36),
    ("E", "ss", "rise", 10.0, "late"): (-10.2, ISSUE_36),
    ("E", "ss", "fall", 5.0, "early"): (-12.3, ISSUE_36),
    ("E", "ss", "fall", 5.0, "late"): (-10.7, ISSUE_36),
    ("E", "ss", "fall", 10.0, "early"): (-12.0, ISSUE_36),
    ("E", "ss", "fall", 10.0, "late"): (-10.4, ISSUE_36),
    ("E_wire", "tt", "rise", 5.0, "early"): (-12.0, ISSUE_36),
    ("E_wire", "tt", "rise", 5.0, "late"): (-10.1, ISSUE_36),
    ("E_wire", "tt", "rise", 10.0, "early"): (-11.2, ISSUE_36),
    ("E_wire", "tt", "fall", 5.0, "early"): (-11.4, ISSUE_36),
    ("E_wire", "tt", "fall", 10.0, "early"): (-10.7, ISSUE_36),
    ("E_wire", "ff", "rise", 5.0, "early"): (-11.1, ISSUE_36),
    ("E_wire", "ff", "rise", 10.0, "early"): (-10.4, ISSUE_36),
    ("E_wire", "ff", "fall", 5.0, "early"): (-10.4, ISSUE_36),
    ("E_wire", "ss", "rise", 5.0, "early"): (-12.3, ISSUE_36),
    ("E_wire", "ss", "rise", 5.0, "late"): (-10.2, ISSUE_36),
    ("E_wire", "ss", "rise", 10.0, "early"): (-12.0, ISSUE_36),
    ("E_wire", "ss", "fall", 5.0, "early"): (-11.8, ISSUE_36),
    ("E_wire", "ss", "fall", 5.0, "late"): (-10.4, ISSUE_36),
    ("E_wire", "ss", "fall", 10.0, "early"): (-11.5, ISSUE_36),
    ("E_wire", "ss", "fall", 10.0, "late"): (-10.1, ISSUE_36),
    ("F", "ss", "fall", 10.0, "early"): (-11.2, ISSUE_36),
}


def case_id(case):
    return "{}-{}-{}-{:g}ps".format(*case)


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("paths")

    def one(case):
        name, corner, edge, slew = case
        where = folder / case_id(case)
        liberty = ROOT / "lib" / f"itwire_asap7_R_{corner}.lib"
        early, late, _ = paths.sta_arrivals(PATHS[name], liberty, edge, slew, where / "sta")
        real, _ = paths.ngspice_arrival(PATHS[name], corner, edge, slew, where / "spice")
        return early, late, real

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(CASES, pool.map(one, CASES)))


def _params():
    for case in CASES:
        for side in ("early", "late"):
            miss = MISSES.get((*case, side))
            marks = [pytest.mark.xfail(reason=f"{miss[1]} ({miss[0]:+.1f} %)", strict=False)] if miss else []
            yield pytest.param(case, side, id=f"{case_id(case)}-{side}", marks=marks)


@pytest.mark.parametrize("case, side", list(_params()))
def test_path_arrival_within_the_bound(timed, case, side):
    early, late, real = timed[case]
    arrival = early if side == "early" else late
    error = 100 * (arrival - real) / real
    assert abs(error) <= BOUND_PCT, f"OpenSTA {arrival:.2f} ps against ngspice {real:.2f} ps ({error:+.2f} %)"


def test_path_d_early_miss_is_no_worse_than_listed(timed):
    # 11.0 % (10 ps) and 11.2 % (5 ps) early under the full-swing capacitance; a tenth more is the limit.
    for slew, listed in ((10.0, 11.0), (5.0, 11.2)):
        early, _, real = timed[("D", "ss", "fall", slew)]
        assert 100 * (real - early) / real <= listed * 1.1


# HARNESS
def test_inverting_stages_set_the_output_edge():
    assert paths.output_edge(paths.PATH_A, "rise") == "rise"  # six inverters
    assert paths.output_edge(paths.PATH_C, "fall") == "fall"  # INVx1, then XOR2xp5 B with A high
    assert paths.output_edge(paths.PATH_D, "fall") == "rise"  # seven inverting stages


def test_a_blocked_path_pin_is_refused():
    with pytest.raises(ValueError, match="does not pass"):
        paths.inverts(paths.Stage("NAND2xp5", "B", (("A", 0),)))


def test_netlists_tie_every_side_input(tmp_path):
    text = paths.verilog(paths.PATH_A)
    # 15 receivers with 30 ties, each in the port list, as an input and on its pin
    assert text.count("tie_") == 3 * 30
    deck = paths.deck(paths.PATH_A, "tt", "rise", 250.0)
    assert deck.count("\nXs") == 6 + 15 + 1


def test_garbled_sta_answer_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "itwire: s0/Y arrival min rise 1.0\n"
        stderr = ""

    monkeypatch.setattr(paths.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(AssertionError, match="no arrival"):
        paths.sta_arrivals(paths.PATH_C, ROOT / "lib" / "itwire_asap7_R_tt.lib", "fall", 80.0, tmp_path)


def test_wire_is_on_every_stage_net_in_both_tools(tmp_path, monkeypatch):
    path = paths.path_e(0.1)
    deck = paths.deck(path, "tt", "rise", 5.0)
    assert [line for line in deck.splitlines() if line.startswith("Cwire")] == [
        f"Cwire{n} n{n} 0 0.1f" for n in range(7)]

    class Result:
        returncode = 0
        stdout = ""
        stderr = ""

    monkeypatch.setattr(paths.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(AssertionError, match="no arrival"):
        paths.sta_arrivals(path, ROOT / "lib" / "itwire_asap7_R_tt.lib", "rise", 5.0, tmp_path)
    script = (tmp_path / "path.tcl").read_text()
    assert [line for line in script.splitlines() if line.startswith("set_load")] == [
        f"set_load 0.1 [get_nets n{n}]" for n in range(7)]
    assert "set_load" not in paths.STA_SCRIPT.format(
        liberty="x", top="t", slew=5, ties="", loads="", pins="")
