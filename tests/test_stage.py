import concurrent.futures
import sys
import threading
import types
from pathlib import Path

import pytest

from itwire import pool as jobpool
from itwire.characterise import stage
from itwire.characterise.function import FunctionError
from itwire.kits import KitError
from itwire.characterise.cell import CellError, CellResult
from itwire.characterise.stage import BudgetError, check_budget
from itwire.kits import asap7

from test_progress import Terminal

BUDGET = {"characterise_runs": 700, "characterise_analyses": 4200}


def test_counts_at_limit_pass():
    check_budget({"runs": 700, "analyses": 4200}, BUDGET)


@pytest.mark.parametrize("counts", [{"runs": 701, "analyses": 4200}, {"runs": 700, "analyses": 4201}])
def test_one_over_fails(counts):
    with pytest.raises(BudgetError):
        check_budget(counts, BUDGET)


@pytest.mark.parametrize("key", sorted(BUDGET))
def test_budget_without_key_fails(key):
    budget = {name: value for name, value in BUDGET.items() if name != key}
    with pytest.raises(BudgetError, match=key):
        check_budget({"runs": 1, "analyses": 1}, budget)


# OMITTED AND FAILED CELL-CORNERS
class QuietPool(jobpool.Pool):
    """The pool's counting and budget without ngspice."""

    def __init__(self, workers=None, limit=None, **_):
        self.workers = workers or 1
        self.limit = limit
        self.counts = jobpool.Counts()
        self.jobs = self.analyses = 0
        self.stopped = None
        self.running = set()
        self.lock = threading.Lock()
        self.keep = True
        self.workdir = Path("unused")
        self.executor = concurrent.futures.ThreadPoolExecutor(max_workers=1)


def fake_one(failing):
    def one(cell, pool):
        for points in (("a", "b"), ("c", "d"), ("e", "f", "g")):
            pool._count(jobpool.Job("fake", "", "", points=points))
        if cell.name in failing:
            raise CellError(f"{cell.name}/{cell.corner}: a measure did not trigger")
        result = CellResult(cell.name, cell.corner, 1.0,
                            {"A": {"rise_capacitance": 1.0, "fall_capacitance": 1.0, "capacitance": 1.0,
                                   "rise_capacitance_range": (0.8, 0.8), "fall_capacitance_range": (0.8, 0.8),
                                   "max_transition": 320.0}},
                            {"Y": {"function": "!A", "max_capacitance": 46.08, "timing": []}},
                            [("!A", 1.0), ("A", 2.0)], {"jobs": 3, "analyses": 7})
        return result, 0.5
    return one


REAL_CELL = stage._cell
SPEC = ('[characterise]\nkit = "nokit"\nflavour = "R"\ncells = ["INVa", "INVb"]\ncorners = ["tt"]\n{omit}'
        '[budget]\ncharacterise_runs = 6\ncharacterise_analyses = 14\n')


@pytest.fixture
def sample(tmp_path, monkeypatch):
    kit = types.SimpleNamespace(NAME="nokit", UNITS=asap7.UNITS, DELAY_PCT=50.0, SLEW_LOW_PCT=10.0,
                                SLEW_HIGH_PCT=90.0, corner=asap7.corner,
                                cell_name=lambda short, flavour: f"{short}_{flavour}",
                                characterise_inputs=lambda cells, flavour, corners: [])
    monkeypatch.setattr(stage.kits, "load", lambda name: kit)
    monkeypatch.setattr(stage, "Pool", QuietPool)
    netlists = tmp_path / "netlists"
    netlists.mkdir()

    def fake_cell(kit, name, functions, corner, work, pin_check, load_floor):
        netlist = netlists / f"{name}.sp"
        netlist.write_text(f".subckt {name} A Y VDD VSS\n.ends\n")
        return types.SimpleNamespace(name=name, corner=corner, netlist=netlist, pin_check=pin_check,
                                     load_floor=load_floor)
    monkeypatch.setattr(stage, "_cell", fake_cell)
    cells = tmp_path / "cells.toml"
    cells.write_text('[cell.INVa]\nY = "!A"\n[cell.INVb]\nY = "!A"\n')

    def write(omit="", text=None):
        spec = tmp_path / "spec.toml"
        spec.write_text(SPEC.format(omit=omit) if text is None else text)
        return spec, cells, tmp_path / "out"
    return write


def test_omitted_cell_corner_is_left_out_of_the_liberty(sample, monkeypatch):
    monkeypatch.setattr(stage, "_one", fake_one(set()))
    spec, cells, out = sample('[[characterise.omit]]\ncell = "INVb"\ncorner = "tt"\nreason = "slew 6 % off"\n')
    summary = stage.run(spec, cells, out, log=lambda text: None)
    text = (out / "itwire_nokit_R_tt.lib").read_text()
    assert "cell (INVa_R)" in text and "INVb_R" not in text
    assert summary["omitted"]["INVb_R/tt"]["reason"] == "slew 6 % off"
    assert (summary["runs"], summary["analyses"]) == (6, 14)


def test_failed_cell_corner_fails_the_stage(sample, monkeypatch):
    monkeypatch.setattr(stage, "_one", fake_one({"INVb_R"}))
    spec, cells, out = sample()
    with pytest.raises(CellError, match="INVb_R/tt"):
        stage.run(spec, cells, out, log=lambda text: None)
    assert not (out / "itwire_nokit_R_tt.lib").exists()
    assert "INVb_R/tt" in (out.parent / "out.failed" / "summary.json").read_text()


def test_failed_stage_closes_its_bar_on_standard_error(sample, monkeypatch, capsys):
    terminal = Terminal()
    monkeypatch.setattr(sys, "stderr", terminal)
    monkeypatch.setattr(stage, "_one", fake_one({"INVb_R"}))
    spec, cells, out = sample()
    with pytest.raises(CellError):
        stage.run(spec, cells, out, log=print)
    assert "2/2 cell-corners" in terminal.getvalue().split("\r")[-1] and terminal.getvalue().endswith("\n")
    assert capsys.readouterr().out == "FAILED INVb_R/tt: INVb_R/tt: a measure did not trigger\n"


def test_failed_cell_corner_that_is_omitted_does_not_fail(sample, monkeypatch):
    monkeypatch.setattr(stage, "_one", fake_one({"INVb_R"}))
    spec, cells, out = sample('[[characterise.omit]]\ncell = "INVb"\ncorner = "tt"\nreason = "fails to run"\n')
    summary = stage.run(spec, cells, out, log=lambda text: None)
    assert summary["failures"] == {"INVb_R/tt": "INVb_R/tt: a measure did not trigger"}


def test_run_count_one_over_the_sample_budget_stops_the_stage(sample, monkeypatch):
    monkeypatch.setattr(stage, "_one", fake_one(set()))
    spec, cells, out = sample()
    stage.run(spec, cells, out, log=lambda text: None)
    before = {path.name: path.read_bytes() for path in out.iterdir() if path.is_file()}
    spec.write_text(spec.read_text().replace("characterise_runs = 6", "characterise_runs = 5"))
    with pytest.raises(BudgetError, match="characterise_runs 6 over 5"):
        stage.run(spec, cells, out, log=lambda text: None)
    assert {path.name: path.read_bytes() for path in out.iterdir() if path.is_file()} == before


# A FAILED RUN KEEPS THE LAST GOOD SET
def test_failed_rerun_leaves_the_good_liberty(sample, monkeypatch):
    monkeypatch.setattr(stage, "_one", fake_one(set()))
    spec, cells, out = sample()
    stage.run(spec, cells, out, log=lambda text: None)
    before = {path.name: path.read_bytes() for path in out.iterdir() if path.is_file()}
    assert {"itwire_nokit_R_tt.lib", "summary.json", "manifest.json"} <= set(before)
    monkeypatch.setattr(stage, "_one", fake_one({"INVb_R"}))
    with pytest.raises(CellError):
        stage.run(spec, cells, out, log=lambda text: None)
    assert {path.name: path.read_bytes() for path in out.iterdir() if path.is_file()} == before


BAD_SPECS = {
    "garbled function": None,
    "no budget": SPEC.format(omit="").split("[budget]")[0],
    "budget without analyses": SPEC.format(omit="").replace("characterise_analyses = 14\n", ""),
    "unknown corner": SPEC.format(omit="").replace('corners = ["tt"]', 'corners = ["tt", "zz"]'),
    "no cells": SPEC.format(omit="").replace('cells = ["INVa", "INVb"]', "cells = []"),
    "no corners": SPEC.format(omit="").replace('corners = ["tt"]', "corners = []"),
    "cell twice": SPEC.format(omit="").replace('["INVa", "INVb"]', '["INVa", "INVa"]'),
    "unknown cell": SPEC.format(omit="").replace('"INVb"]', '"INVc"]'),
    "omit of another corner": SPEC.format(omit='[[characterise.omit]]\ncell = "INVb"\ncorner = "ss"\n'
                                               'reason = "slew 6 % off"\n'),
    "pin check limited to corners": SPEC.format(omit="").replace('corners = ["tt"]',
                                                                 'corners = ["tt"]\npin_check = ["tt"]'),
    "kit first load of another cell": SPEC.format(omit="").replace(
        'corners = ["tt"]', 'corners = ["tt"]\nkit_first_load = {INVc = "slew falls with load"}'),
    "kit first load without a reason": SPEC.format(omit="").replace(
        'corners = ["tt"]', 'corners = ["tt"]\nkit_first_load = {INVa = " "}'),
    "kit first load as a list": SPEC.format(omit="").replace('corners = ["tt"]', 'corners = ["tt"]\nkit_first_load = ["INVa"]'),
}


@pytest.mark.parametrize("case", sorted(BAD_SPECS))
def test_bad_spec_fails_before_any_run_and_keeps_the_set(sample, monkeypatch, case):
    monkeypatch.setattr(stage, "_one", fake_one(set()))
    spec, cells, out = sample()
    stage.run(spec, cells, out, log=lambda text: None)
    before = {path.name: path.read_bytes() for path in out.iterdir() if path.is_file()}
    if case == "garbled function":
        monkeypatch.setattr(stage, "_cell", REAL_CELL)
        cells.write_text('[cell.INVa]\nY = "!(A &"\n[cell.INVb]\nY = "!A"\n')
    else:
        spec.write_text(BAD_SPECS[case])

    def no_run(cell, pool):
        raise AssertionError("a run started")
    monkeypatch.setattr(stage, "_one", no_run)
    with pytest.raises((stage.SpecError, KitError, FunctionError)):
        stage.run(spec, cells, out, log=lambda text: None)
    assert {path.name: path.read_bytes() for path in out.iterdir() if path.is_file()} == before


@pytest.mark.parametrize("text", ["", "[characterise]\nkit = \"nokit\"\n", "[characterise\n"])
def test_missing_or_garbled_spec_fails(tmp_path, text):
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    with pytest.raises(stage.SpecError):
        stage.run(spec, tmp_path / "cells.toml", tmp_path / "out")


# NETLISTS AND THE PIN CHECK
def test_netlists_as_characterised_are_in_the_set(sample, monkeypatch):
    monkeypatch.setattr(stage, "_one", fake_one(set()))
    spec, cells, out = sample()
    stage.run(spec, cells, out, log=lambda text: None)
    manifest = (out / "manifest.json").read_text()
    for name in ("INVa_R", "INVb_R"):
        assert (out / "netlists" / f"{name}.sp").read_text() == f".subckt {name} A Y VDD VSS\n.ends\n"
        assert f'"netlists/{name}.sp"' in manifest


def test_pin_check_runs_at_every_corner(sample, monkeypatch):
    checked = {}

    def one(cell, pool):
        checked[(cell.name, cell.corner)] = cell.pin_check
        return fake_one(set())(cell, pool)
    monkeypatch.setattr(stage, "_one", one)
    text = SPEC.format(omit="").replace('corners = ["tt"]', 'corners = ["tt", "ss"]')
    spec, cells, out = sample(text=text.replace("runs = 6", "runs = 12").replace("analyses = 14", "analyses = 28"))
    stage.run(spec, cells, out, log=lambda text: None)
    assert checked == {("INVa_R", "tt"): True, ("INVb_R", "tt"): True, ("INVa_R", "ss"): True,
                       ("INVb_R", "ss"): True}


def test_kit_first_load_names_the_cells_that_start_at_the_kit_index(sample, monkeypatch):
    made = {}

    def one(cell, pool):
        made[cell.name] = cell.load_floor
        return fake_one(set())(cell, pool)
    monkeypatch.setattr(stage, "_one", one)
    spec, cells, out = sample(text=SPEC.format(omit="").replace(
        'corners = ["tt"]', 'corners = ["tt"]\nkit_first_load = {INVb = "fall transition drops with load"}'))
    stage.run(spec, cells, out, log=lambda text: None)
    assert made == {"INVa_R": True, "INVb_R": False}
