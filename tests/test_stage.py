import types

import pytest

from itwire.characterise import stage
from itwire.characterise.cell import CellError, CellResult
from itwire.characterise.stage import BudgetError, check_budget
from itwire.kits import asap7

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
class QuietPool:
    def __init__(self, workers=None, **_):
        self.workers = workers or 1
        self.counts = types.SimpleNamespace(runs=0, hits=0, seconds=0.0, by_owner={})

    def close(self):
        pass


def fake_one(failing):
    def one(kit, name, functions, corner_name, work, pool):
        if name in failing:
            raise CellError(f"{name}/{corner_name}: a measure did not trigger")
        result = CellResult(name, corner_name, 1.0,
                            {"A": {"rise_capacitance": 1.0, "fall_capacitance": 1.0, "capacitance": 1.0,
                                   "max_transition": 320.0}},
                            {"Y": {"function": "!A", "max_capacitance": 46.08, "timing": []}},
                            [("!A", 1.0), ("A", 2.0)], {"jobs": 3, "analyses": 7})
        return result, 0.5
    return one


@pytest.fixture
def sample(tmp_path, monkeypatch):
    kit = types.SimpleNamespace(NAME="nokit", UNITS=asap7.UNITS, DELAY_PCT=50.0, SLEW_LOW_PCT=10.0,
                                SLEW_HIGH_PCT=90.0, corner=asap7.corner,
                                cell_name=lambda short, flavour: f"{short}_{flavour}")
    monkeypatch.setattr(stage.kits, "load", lambda name: kit)
    monkeypatch.setattr(stage, "Pool", QuietPool)
    cells = tmp_path / "cells.toml"
    cells.write_text('[cell.INVa]\nY = "!A"\n[cell.INVb]\nY = "!A"\n')

    def write(omit=""):
        spec = tmp_path / "spec.toml"
        spec.write_text('[characterise]\nkit = "nokit"\nflavour = "R"\ncells = ["INVa", "INVb"]\ncorners = ["tt"]\n'
                        + omit + '[budget]\ncharacterise_runs = 6\ncharacterise_analyses = 14\n')
        return spec, cells, tmp_path / "out"
    return write


def test_omitted_cell_corner_is_left_out_of_the_liberty(sample, monkeypatch):
    monkeypatch.setattr(stage, "_one", fake_one(set()))
    spec, cells, out = sample('[[characterise.omit]]\ncell = "INVb"\ncorner = "tt"\nreason = "slew 6 % off"\n')
    summary = stage.run(spec, cells, out, log=lambda text: None)
    text = (out / "itwire_nokit_R_tt.lib").read_text()
    assert "cell (INVa_R)" in text and "INVb_R" not in text
    assert summary["omitted"]["INVb_R/tt"]["reason"] == "slew 6 % off"


def test_failed_cell_corner_fails_the_stage(sample, monkeypatch):
    monkeypatch.setattr(stage, "_one", fake_one({"INVb_R"}))
    spec, cells, out = sample()
    with pytest.raises(CellError, match="INVb_R/tt"):
        stage.run(spec, cells, out, log=lambda text: None)
    assert "INVb_R" not in (out / "itwire_nokit_R_tt.lib").read_text()


def test_failed_cell_corner_that_is_omitted_does_not_fail(sample, monkeypatch):
    monkeypatch.setattr(stage, "_one", fake_one({"INVb_R"}))
    spec, cells, out = sample('[[characterise.omit]]\ncell = "INVb"\ncorner = "tt"\nreason = "fails to run"\n')
    summary = stage.run(spec, cells, out, log=lambda text: None)
    assert summary["failures"] == {"INVb_R/tt": "INVb_R/tt: a measure did not trigger"}


def test_run_count_one_over_the_sample_budget_fails(sample, monkeypatch):
    monkeypatch.setattr(stage, "_one", fake_one(set()))
    spec, cells, out = sample()
    spec.write_text(spec.read_text().replace("characterise_runs = 6", "characterise_runs = 5"))
    with pytest.raises(BudgetError, match="characterise_runs 6 over 5"):
        stage.run(spec, cells, out, log=lambda text: None)


@pytest.mark.parametrize("text", ["", "[characterise]\nkit = \"nokit\"\n", "[characterise\n"])
def test_missing_or_garbled_spec_fails(tmp_path, text):
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    with pytest.raises(stage.SpecError):
        stage.run(spec, tmp_path / "cells.toml", tmp_path / "out")
