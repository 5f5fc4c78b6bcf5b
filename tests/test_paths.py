"""Whole timed paths through the committed Liberty: OpenSTA's early and late arrivals against ngspice."""
import concurrent.futures
import subprocess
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
            yield pytest.param(case, side, id=f"{case_id(case)}-{side}")


@pytest.mark.parametrize("case, side", list(_params()))
def test_path_arrival_within_the_bound(timed, case, side):
    early, late, real = timed[case]
    arrival = early if side == "early" else late
    error = 100 * (arrival - real) / real
    assert abs(error) <= BOUND_PCT, f"OpenSTA {arrival:.2f} ps against ngspice {real:.2f} ps ({error:+.2f} %)"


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


def _answer(stdout, returncode=0):
    """A stand-in for a finished tool run."""
    return lambda *args, **kwargs: subprocess.CompletedProcess(args, returncode, stdout=stdout, stderr="")


def test_garbled_sta_answer_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths.subprocess, "run", _answer("itwire: s0/Y arrival min rise 1.0\n"))
    with pytest.raises(AssertionError, match="no arrival"):
        paths.sta_arrivals(paths.PATH_C, ROOT / "lib" / "itwire_asap7_R_tt.lib", "fall", 80.0, tmp_path)


def test_wire_is_on_every_stage_net_in_both_tools(tmp_path, monkeypatch):
    path = paths.path_e(0.1)
    deck = paths.deck(path, "tt", "rise", 5.0)
    assert [line for line in deck.splitlines() if line.startswith("Cwire")] == [
        f"Cwire{n} n{n} 0 0.1f" for n in range(7)]
    monkeypatch.setattr(paths.subprocess, "run", _answer(""))
    with pytest.raises(AssertionError, match="no arrival"):
        paths.sta_arrivals(path, ROOT / "lib" / "itwire_asap7_R_tt.lib", "rise", 5.0, tmp_path)
    script = (tmp_path / "path.tcl").read_text()
    assert [line for line in script.splitlines() if line.startswith("set_load")] == [
        f"set_load 0.1 [get_nets n{n}]" for n in range(7)]
    assert "set_load" not in paths.STA_SCRIPT.format(
        liberty="x", top="t", slew=5, ties="", loads="", pins="")
