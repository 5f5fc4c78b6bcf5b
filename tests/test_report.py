import json

import pytest

from itwire.characterise import report


def item(name, table, ngspice):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": [ngspice]}


def signoff(items):
    return {"checks": {"arcs": {"items": items}}, "figures": {}}


# WORST ARC PICK
@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_is_nearest_its_bound_in_either_order(order):
    items = [
        item("INV/tt/delay/A-Y/rise", 100.0, 103.0),  # 3 ps against a 5.15 ps bound
        item("INV/tt/delay/A-Y/fall", 10.0, 11.5),  # 1.5 ps against a 2 ps floor
    ][::order]
    worst = report.worst_arcs(signoff(items), 5, 2)
    share, name, table, ngspice, error, pct = worst[("INV", "tt")]
    assert name == "INV/tt/delay/A-Y/fall"
    assert share == pytest.approx(0.75)
    assert error == pytest.approx(1.5)
    assert pct == pytest.approx(100 * 1.5 / 11.5)


def test_delay_answers_to_the_slowest_state():
    items = [{"name": "AO22/tt/delay/B1-Y/fall", "table_ps": 62.95, "ngspice_ps": [54.83, 62.86]}]
    worst = report.worst_arcs(signoff(items), 5, 2)[("AO22", "tt")]
    assert worst[3] == 62.86
    assert worst[4] == pytest.approx(0.09)


@pytest.mark.parametrize("table, expected", [(38.16, 38.01), (36.0, 36.0), (34.0, 35.0)])
def test_slew_answers_to_the_nearest_figure_of_the_range(table, expected):
    items = [{"name": "MAJ/ss/slew/B-Y/rise", "table_ps": table, "ngspice_ps": [35.0, 38.01]}]
    assert report.worst_arcs(signoff(items), 5, 2)[("MAJ", "ss")][3] == expected


def test_arc_of_unknown_kind_fails():
    with pytest.raises(report.ReportError, match="unknown kind"):
        report.worst_arcs(signoff([{"name": "INV/tt/power/A-Y/rise", "table_ps": 1.0, "ngspice_ps": [1.0]}]), 5, 2)


# BAD INPUTS
def test_report_without_arcs_fails():
    with pytest.raises(report.ReportError, match="arcs"):
        report.worst_arcs({"checks": {}}, 5, 2)


def test_arc_without_ngspice_figure_fails():
    with pytest.raises(report.ReportError, match="no ngspice figure"):
        report.worst_arcs(signoff([{"name": "INV/tt/delay/A-Y/rise", "table_ps": 1.0, "ngspice_ps": []}]), 5, 2)


def test_missing_or_garbled_files_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(report.ReportError, match="missing"):
        report.write(tmp_path / "none.json", garbled, tmp_path / "out.md", "itwire", {})
    with pytest.raises(report.ReportError):
        report.write(garbled, garbled, tmp_path / "out.md", "itwire", {})


def test_cell_corner_that_signoff_did_not_judge_fails(tmp_path):
    summary = {"workers": 2, "runs": 1, "ngspice_runs": 1, "cache_hits": 0, "analyses": 1, "wall_seconds": 1.0,
               "failures": {},
               "cells": {"BUF/tt": {"grid": {}, "rounds": {"A->Y rise": 0}, "halving": [], "jobs": 1,
                                    "analyses": 1, "ngspice_seconds": 1.0, "seconds": 1.0}}}
    (tmp_path / "summary.json").write_text(json.dumps(summary))
    (tmp_path / "signoff.json").write_text(json.dumps(signoff([item("INV/tt/delay/A-Y/rise", 1, 1)])))
    with pytest.raises(report.ReportError, match="judged no arc of BUF/tt"):
        report.write(tmp_path / "summary.json", tmp_path / "signoff.json", tmp_path / "out.md", "itwire",
                     {"arc_error_pct": 5, "arc_error_ps": 2})


# CENTRAL REPORT
def central_run(tmp_path, flavour, verdict="SIGNOFF PASS", ngspice_seconds=3600.0):
    folder = tmp_path / flavour
    folder.mkdir()
    stats = {"grid": {"A->Y rise": [7, 8]}, "rounds": {"A->Y rise": 1}, "halving": [], "jobs": 60,
             "analyses": 400, "ngspice_seconds": 20.0, "seconds": 30.0}
    summary = {"command": f"itwire characterise --spec spec/central_{flavour}.toml", "workers": 7, "runs": 100,
               "ngspice_runs": 90, "cache_hits": 10, "analyses": 700, "wall_seconds": 600.0,
               "ngspice_seconds": ngspice_seconds, "failures": {}, "omitted": {},
               "cells": {f"INV_{flavour}/tt": stats}}
    (folder / "summary.json").write_text(json.dumps(summary))
    (folder / "manifest.json").write_text(json.dumps({"commit": "abc1234", "inputs": {}}))
    report_json = signoff([item(f"INV_{flavour}/tt/delay/A-Y/rise", 20.0, 20.4)])
    report_json["figures"] = {"kit_median_error_tt_delay_pct": 2.5}
    (folder / "report.json").write_text(json.dumps(report_json))
    (folder / "output.txt").write_text(f"arcs ...\n{verdict}\n")
    return {"summary": folder / "summary.json", "manifest": folder / "manifest.json", "report": folder / "report.json",
            "output": folder / "output.txt", "signoff_seconds": 300.0}


def test_central_report_totals_against_hand_sums(tmp_path):
    runs = {"R": central_run(tmp_path, "R"), "SL": central_run(tmp_path, "SL", "SIGNOFF FAIL", 1800.0)}
    out = tmp_path / "central.md"
    report.write_central(runs, out, {"arc_error_pct": 5, "arc_error_ps": 2}, "7", 8, lambda manifest: "h" * 8)
    text = out.read_text()
    # 100 + 100 runs, 700 + 700 analyses, 600 + 600 s, (3600 + 1800) / 3600 core-hours, 300 + 300 s of signoff
    assert "asked for 200 runs (180 from ngspice, the rest from the cache) and 1400 analyses" in text
    assert "took 1200 s of wall time" in text
    assert "1.50 core-hours" in text and "took 600 s" in text
    assert "SIGNOFF FAIL" in text and "tt 2.50 %" in text
    assert "| INV_SL | tt | delay/A-Y/rise | 20.00 | 20.40 | 0.40 ps (1.96 %) |" in text


def test_central_report_without_a_verdict_fails(tmp_path):
    runs = {"R": central_run(tmp_path, "R")}
    runs["R"]["output"].write_text("arcs ...\nthe run stopped\n")
    with pytest.raises(report.ReportError, match="does not end with a SIGNOFF verdict line"):
        report.write_central(runs, tmp_path / "central.md", {"arc_error_pct": 5, "arc_error_ps": 2}, "7", 8,
                             lambda manifest: "h")


def test_central_report_takes_seconds_from_the_run_that_made_them(tmp_path):
    run = central_run(tmp_path, "R", ngspice_seconds=0.0)
    first = json.loads(run["summary"].read_text())
    first["cells"]["INV_R/tt"]["ngspice_seconds"] = 50.0
    first["ngspice_seconds"] = 7200.0
    (tmp_path / "first.json").write_text(json.dumps(first))
    rerun = json.loads(run["summary"].read_text())
    rerun["cells"]["INV_R/tt"]["ngspice_seconds"] = 0.0
    run["summary"].write_text(json.dumps(rerun))
    run["first"] = tmp_path / "first.json"
    out = tmp_path / "central.md"
    report.write_central({"R": run}, out, {"arc_error_pct": 5, "arc_error_ps": 2}, "7", 8, lambda manifest: "h")
    text = out.read_text()
    # the first run's 50 s for the row; 7200 + 0 s of ngspice and 600 + 600 s of wall over both runs
    assert "| 60 | 400 | 50.0 | 30.0 |" in text
    assert "2.00 core-hours" in text and "took 1200 s of wall time" in text


# PIN CAPACITANCE CHECK
def test_pin_rows_give_every_figure_and_whether_the_state_passes():
    from itwire.characterise.report import pin_rows
    summary = {"cells": {"XOR2xp5_R/tt": {"pin_check": [
        ["B", "rise", "A0", True, 0.953419, 0.953419, 11.504, 12.3993, 7.782],
        ["B", "rise", "A1", False, 0.953419, 0.70624, 11.0119, 12.3993, 12.599]]},
        "INVx1_R/ff": {"grid": {}}}}
    assert pin_rows(summary) == [
        "| XOR2xp5_R/tt | B | rise | A0 | yes | 0.9534 | 0.9534 | 11.504 | 12.399 | +7.78 % |",
        "| XOR2xp5_R/tt | B | rise | A1 | no | 0.9534 | 0.7062 | 11.012 | 12.399 | +12.60 % |"]


def test_garbled_pin_row_fails():
    from itwire.characterise.report import pin_rows
    with pytest.raises(ValueError):
        pin_rows({"cells": {"XOR2xp5_R/tt": {"pin_check": [["B", "rise", "A0", True, 0.95]]}}})


# CENTRAL REPORT: FIRST RUN, PIN CHECK AND MAPPING
def test_central_report_sets_the_run_beside_the_first_and_counts_the_pin_check(tmp_path):
    runs = {"R": central_run(tmp_path, "R")}
    summary = json.loads(runs["R"]["summary"].read_text())
    summary["cells"]["INV_R/tt"]["pin_check"] = [
        ["A", "rise", "none", True, 0.5, 0.5, 10.0, 10.9, 9.0],
        ["A", "fall", "B0", True, 0.5, 0.5, 10.0, 9.2, -8.0],
        ["A", "fall", "B1", False, 0.5, 0.4, 10.0, 11.2, 12.0],
        ["A", "rise", "B1", False, 0.5, 0.45, 10.0, 10.5, 5.0]]
    runs["R"]["summary"].write_text(json.dumps(summary))
    (tmp_path / "map-R.txt").write_text("lib: 1 INV_R\n")
    runs["R"]["map"] = tmp_path / "map-R.txt"
    out, csv = tmp_path / "central.md", tmp_path / "pins.csv"
    report.write_central(runs, out, {"arc_error_pct": 5, "arc_error_ps": 2}, "7", 8, lambda manifest: "h", None, csv)
    text = out.read_text()
    assert "| first central run, commit 84e7373 | 20 | 6655 | 8 | 18055 | 119299 | 9.29 |" in text
    assert "| this run, abc1234 (R) | 1 | 600 | 8 | 100 | 700 | 1.00 |" in text
    # 4 rows, the largest error 12 % in size, one past 10 %; a smaller error of either sign does not decide
    assert "every side state: 4 rows, the largest error 12.00 % (bound 10 %), 1 rows over the bound." in text
    assert "`itwire map`: lib: 1 INV_R." in text
    lines = csv.read_text().splitlines()
    assert len(lines) == 5 and lines[3] == "R,INV_R/tt,A,fall,B1,no,0.5,0.4,10.0,11.2,12.0"


@pytest.mark.parametrize("errors, largest", [((9.0, -12.0), 12.0), ((-12.0, 9.0), 12.0), ((10.0, -10.01), 10.01)])
def test_pin_summary_takes_the_largest_error_in_size_in_either_order(errors, largest):
    rows = [["A", "rise", "none", True, 0.5, 0.5, 10.0, 10.0 + e / 10, e] for e in errors]
    checked, worst, over = report.pin_summary({"cells": {"INV_R/tt": {"pin_check": rows}}}, 10.0)
    assert (checked, worst, over) == (2, largest, 1)


def test_central_report_with_a_missing_map_output_fails(tmp_path):
    runs = {"R": central_run(tmp_path, "R")}
    runs["R"]["map"] = tmp_path / "no-map.txt"
    with pytest.raises(OSError):
        report.write_central(runs, tmp_path / "central.md", {"arc_error_pct": 5, "arc_error_ps": 2}, "7", 8,
                             lambda manifest: "h")


def test_moved_pins_name_the_mean_and_the_timed_value():
    from itwire.characterise.report import moved_pins
    summary = {"cells": {"AO22x2_R/ff": {"pin_moved": [["B1", "rise", 0.4555, 0.4391]]}, "INV_R/ff": {}}}
    assert moved_pins(summary) == ["AO22x2_R/ff B1 rise from 0.4555 to 0.4391 fF"]
