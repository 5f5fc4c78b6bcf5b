import json
from pathlib import Path

import pytest

from itwire.races import report as racereport

CHOSEN = "ours dmp_ceff_elmore case"
KIT = "kit dmp_ceff_elmore case"
HOLD, SETUP, PERIOD = 5.0, 10.0, 1000.0
ROOT = Path(__file__).parents[1]
CI_SUMMARY = ROOT / "build" / "races" / "summary.json"  # written by itwire race in .ci/run before the tests


def spice(data, clock):
    return {"data": data, "clock": clock, "hold": data - clock - HOLD, "setup": clock + PERIOD - data - SETUP}


def sta(data, clock):
    return {"hold_data": data, "hold_clock": clock, "setup_data": data, "setup_clock": clock,
            "hold": data - clock - HOLD, "setup": clock + PERIOD - data - SETUP}


def row(corner, spice_edges, sta_edges):
    return {"race": "race0", "corner": "tt", "layer_corner": corner,
            "spice": {edge: spice(*pair) for edge, pair in spice_edges.items()},
            "sta": {CHOSEN: {edge: sta(*pair) for edge, pair in sta_edges.items()},
                    KIT: {edge: sta(*pair) for edge, pair in spice_edges.items()}},
            "pins": {}}


def change(check, branch, edge, sta_ps, spice_ps):
    return {"race": "race0 tt", "check": check, "branch": branch, "layer": "M4", "edge": edge, "sta_ps": sta_ps,
            "spice_ps": spice_ps}


def slack_change(check, edge, sta_ps, data_ps, clock_ps):
    return {"race": "race0 tt", "check": check, "edge": edge, "layer": "M4", "sta_ps": sta_ps,
            "spice_data_ps": data_ps, "spice_clock_ps": clock_ps}


@pytest.fixture
def summary():
    """One race on M4 alone, at L and at H.

    At L the STA data arrival after the rising edge is 108 ps against 100 ps in ngspice (+8 %). From L to H the
    hold slack rises by 3 ps in ngspice (data +4, clock +1) and by 5.25 ps in STA (data +7.25, clock +2), an
    error of +2.25 ps. Every figure after the falling edge agrees.
    """
    rows = [row("L", {"rise": (100.0, 80.0), "fall": (90.0, 70.0)}, {"rise": (108.0, 80.0), "fall": (90.0, 70.0)}),
            row("H", {"rise": (104.0, 81.0), "fall": (92.0, 71.0)}, {"rise": (115.25, 82.0), "fall": (92.0, 71.0)})]
    changes = [change(check, "data", "rise", 7.25, 4.0) for check in ("hold", "setup")]
    changes += [change(check, "clock", "rise", 2.0, 1.0) for check in ("hold", "setup")]
    changes += [change(check, branch, "fall", step, step) for check in ("hold", "setup")
                for branch, step in (("data", 2.0), ("clock", 1.0))]
    slack_changes = [slack_change("hold", "rise", 5.25, 4.0, 1.0), slack_change("setup", "rise", -5.25, 4.0, 1.0),
                     slack_change("hold", "fall", 1.0, 2.0, 1.0), slack_change("setup", "fall", -1.0, 2.0, 1.0)]
    failure = ("race0 tt M4, hold rise: STA slack change +5.250 ps against ngspice +3.000 ps (data +4.000 ps, "
               "clock +1.000 ps), over 25 % or 0.5 ps")
    return {"note": "written by itwire race from a test", "races": ["race0"], "chosen": CHOSEN, "rows": rows,
            "halving": [{"race": "race0", "corner": "ss", "tmax_ps": 1.0, "worst_move_ps": 0.02}],
            "failures": {"arrival": [], "slack": [], "change": [], "slack_change": [failure], "sample": []},
            "descriptions": {"race0": {"clock": ["BUFx2_ASAP7_75t_R A"],
                                       "data": ["BUFx2_ASAP7_75t_R A", "AO22x1_ASAP7_75t_R A1 A2=1 B1=0 B2=1"],
                                       "nets": {"clk0": {"layers": ["M4"], "length_um": 20.0},
                                                "dat0": {"layers": ["M4"], "length_um": 10.0}},
                                       "used": ["M4"]}},
            "changes": changes, "slack_changes": slack_changes, "judged": 4, "runs": 6, "ngspice_runs": 6,
            "cache_hits": 0, "ngspice_seconds": 3.0, "settings": {"0": 6}, "reruns": []}


def written(summary, tmp_path):
    path = tmp_path / "races.md"
    racereport.write(summary, path, "itwire race --report races.md", "0000000")
    return path.read_text()


def test_errors_match_the_hand_figures(summary, tmp_path):
    text = written(summary, tmp_path)
    assert "| race0 | tt | L | rise | 100.000 | 108.000 | +8.00 | 80.000 | 80.000 | +0.00 |" in text
    assert "| race0 | tt | M4 | rise | +4.000 | +7.250 | +1.000 | +2.000 | +3.000 | +5.250 | +2.250 | data |" in text
    # data 8 % and 10.817 %, clock 1.235 %, each twice, over 16 arrivals
    assert f"| `{CHOSEN}` (chosen) | 2.51 | 10.82 | 2.250 |" in text
    assert f"| `{KIT}` | 0.00 | 0.00 | 0.000 |" in text


def test_failing_gate_line_is_given(summary, tmp_path):
    text = written(summary, tmp_path)
    assert f"- slack_change: {summary['failures']['slack_change'][0]}" in text
    assert "| 4 slack changes | 1 failure |" in text


@pytest.mark.parametrize("rows", [None, []])
def test_summary_without_rows_fails(summary, tmp_path, rows):
    if rows is None:
        del summary["rows"]
    else:
        summary["rows"] = rows
    with pytest.raises(racereport.ReportError):
        written(summary, tmp_path)


def test_ci_summary(tmp_path):
    assert CI_SUMMARY.is_file(), f"no race summary at {CI_SUMMARY}; run itwire race on spec/ci.toml first"
    summary = json.loads(CI_SUMMARY.read_text())
    text = written(summary, tmp_path)
    for heading in ("## Races", "## Gates", "## Arrivals and slacks", "## Layer sensitivities",
                    "## Delay calculators and tie methods", "## Slew at tied gates", "## Halving and runs"):
        assert heading in text

    # the slack changes recomputed from the rows agree with the gate's own records
    worst = max(abs(r["sta_ps"] - (r["spice_data_ps"] - r["spice_clock_ps"]))
                for r in summary["slack_changes"] if r["check"] == "hold")
    assert f"| `{summary['chosen']}` (chosen) | " in text
    chosen_line = next(line for line in text.splitlines() if line.startswith(f"| `{summary['chosen']}` (chosen)"))
    assert chosen_line.endswith(f"| {worst:.3f} |")
