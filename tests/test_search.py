import json
import types
from pathlib import Path

import pytest

from itwire import corners
from itwire.search import method
from itwire.search import report as searchreport
from itwire.search import stage as searchstage
from itwire.search.method import SearchError

LAYERS = ["M2", "M3", "M4", "M5", "M6", "M7"]
MARGINS = {"hold_ps": 5.0, "setup_ps": 10.0, "period_ps": 1000.0}


def corner(letters, used):
    """A corner name from the letters of the used layers in order, e.g. corner("LH", ["M4", "M5"]) is --LH--."""
    return corners.name(dict(zip(used, letters)), LAYERS)


def table(slacks, used, check="hold"):
    """A slack table from {letters: slack} or {letters: {edge: slack}}; arrivals are made up to fit the slack."""
    found = {}
    for letters, value in slacks.items():
        edges = value if isinstance(value, dict) else {edge: value for edge in method.EDGES}
        found[corner(letters, used)] = {
            edge: {name: (100.0, 100.0 - slack - 5.0, slack) for name in method.CHECKS}
            for edge, slack in edges.items()}
    return found


# CORNER NAMES
def test_every_corner_of_the_used_layers_only():
    names = corners.every_corner(["M5", "M2", "M7"], LAYERS)
    assert len(names) == 8 and len(set(names)) == 8
    assert names[0] == "L--L-L" and names[-1] == "H--H-H"
    assert all(name[1] == name[2] == name[4] == "-" for name in names)


def test_projection_onto_a_branch():
    assert corners.project("HLLH-H", ["M2", "M5"], LAYERS) == "H--H--"


# N+1 SEARCH
def test_each_layer_state_from_its_sign():
    used = ["M4", "M5", "M6"]
    slacks = table({"LLL": 10.0, "HLL": 8.0, "LHL": 12.0, "LLH": 10.0, "HLH": 7.5}, used)
    bound = method.n_plus_one(slacks, "hold", "rise", used, LAYERS)
    assert bound.sensitivities == {"M4": -2.0, "M5": 2.0, "M6": 0.0}
    assert bound.corner == corner("HLL", used)  # negative to H, positive and zero to L
    assert bound.slack == 8.0 and bound.runs == 4


@pytest.mark.parametrize("first,second", [(-3.0, -1.0), (-1.0, -3.0)])
def test_unequal_sensitivities_in_both_orders(first, second):
    used = ["M2", "M7"]
    slacks = table({"LL": 20.0, "HL": 20.0 + first, "LH": 20.0 + second, "HH": 16.0}, used)
    bound = method.n_plus_one(slacks, "setup", "fall", used, LAYERS)
    assert bound.corner == corner("HH", used) and bound.slack == 16.0
    assert bound.runs == 4  # all-L, two alone, and the bounding corner


def test_a_missing_sensitivity_run_fails():
    used = ["M4", "M5"]
    slacks = table({"LL": 10.0, "HL": 9.0}, used)
    with pytest.raises(SearchError, match="no hold slack at --LH-- after the root's rise edge"):
        method.n_plus_one(slacks, "hold", "rise", used, LAYERS, "race0 tt")


# EXHAUSTIVE SWEEP AND TIES
@pytest.mark.parametrize("reverse", [False, True])
def test_exact_tie_of_two_worst_corners_in_both_orders(reverse):
    used = ["M4", "M5"]
    slacks = {"LL": 10.0, "HL": 7.0, "LH": 7.0, "HH": 8.0}
    items = list(slacks.items())
    slacks = table(dict(reversed(items) if reverse else items), used)
    worst = method.exhaustive(slacks, "hold", used, LAYERS)
    assert worst.slack == 7.0 and worst.runs == 4
    assert set(worst.pairs) == {(edge, corner(c, used)) for edge in method.EDGES for c in ("HL", "LH")}
    bound = method.n_plus_one(slacks, "hold", "rise", used, LAYERS)
    assert bound.corner == corner("HH", used)  # both alone fall by 3 ps, together only by 2 ps
    assert method.is_miss(bound, worst)
    tied = method.Bound("fall", {}, corner("LH", used), 7.0, 4)
    assert not method.is_miss(tied, worst)


def test_a_missing_corner_of_the_sweep_fails():
    used = ["M4", "M5"]
    slacks = table({"LL": 10.0, "HL": 7.0, "LH": 7.0}, used)
    with pytest.raises(SearchError, match="no hold slack at --HH--"):
        method.exhaustive(slacks, "hold", used, LAYERS)


def test_a_corner_outside_the_used_layers_fails():
    used = ["M4", "M5"]
    slacks = table({"LL": 10.0, "HL": 7.0, "LH": 7.0, "HH": 8.0}, used)
    slacks["L-LL--"] = slacks["--LL--"]
    with pytest.raises(SearchError, match="outside the used layers"):
        method.exhaustive(slacks, "hold", used, LAYERS)


# BOTH ROOT EDGES (design review R3-4)
def test_each_root_edge_searched_alone():
    used = ["M4", "M5"]
    slacks = table({"LL": {"rise": 10.0, "fall": 11.0}, "HL": {"rise": 14.0, "fall": 9.0},
                    "LH": {"rise": 7.0, "fall": 12.0}, "HH": {"rise": 11.0, "fall": 10.0}}, used)
    bounds = [method.n_plus_one(slacks, "hold", edge, used, LAYERS) for edge in method.EDGES]
    bound = method.least_bound(bounds)
    worst = method.exhaustive(slacks, "hold", used, LAYERS)
    assert (bound.edge, bound.corner, bound.slack) == ("rise", corner("LH", used), 7.0)
    assert worst.pairs == (("rise", corner("LH", used)),) and worst.slack == 7.0
    assert not method.is_miss(bound, worst)

    # the least of both edges, searched as one slack, picks HH at 10 ps
    folded = {name: {"rise": {"hold": (0.0, 0.0, min(edges[e]["hold"][2] for e in method.EDGES))}}
              for name, edges in slacks.items()}
    assert method.n_plus_one(folded, "hold", "rise", used, LAYERS).corner == corner("HH", used)


# INTERACTION BETWEEN LAYERS
def record_entry(used):
    names = corners.every_corner(used, LAYERS)
    return {"race": types.SimpleNamespace(name="race9"), "used": used, "corners": names,
            "clock_used": used[1:], "data_used": used[:1]}


def test_interaction_is_listed_as_a_miss():
    used = ["M3", "M6"]
    slacks = table({"LL": 10.0, "HL": 9.0, "LH": 9.5, "HH": 9.8}, used)
    tables = {("race9", "tt", "ngspice"): slacks, ("race9", "tt", "sta"): slacks}
    record = searchstage.judge(record_entry(used), "tt", "hold", tables, LAYERS, MARGINS)
    assert record["ngspice"]["bound"]["corner"] == corner("HH", used)
    assert [(m["search"], m["corner"], m["gap_ps"]) for m in record["misses"]] == [
        ("ngspice", corner("HH", used), pytest.approx(0.8)), ("sta", corner("HH", used), pytest.approx(0.8))]
    assert "gap 0.800 ps" in searchstage.miss_line(record["misses"][0])
    assert record["ngspice"]["runs"] == 4 and record["corners"] == 4


def test_a_search_on_sta_judged_against_ngspice():
    used = ["M3", "M6"]
    spice = table({"LL": 10.0, "HL": 9.0, "LH": 11.0, "HH": 10.0}, used)
    sta = table({"LL": 10.0, "HL": 11.0, "LH": 9.0, "HH": 10.0}, used)
    tables = {("race9", "tt", "ngspice"): spice, ("race9", "tt", "sta"): sta}
    record = searchstage.judge(record_entry(used), "tt", "hold", tables, LAYERS, MARGINS)
    assert not record["ngspice"]["miss"]
    assert record["sta"]["miss"] and not record["sta"]["own_miss"]
    assert record["sta"]["ngspice_at_bound_ps"] == 11.0
    assert [m["search"] for m in record["misses"]] == ["sta"]


# GUARD BAND (design review DR7)
def arrivals(data, clock, used, check="hold"):
    """A slack table from {letters: arrival} of each branch; the data branch owns the first used layer."""
    found = {}
    for letters in ("LL", "HL", "LH", "HH"):
        d, c = data[letters[0]], clock[letters[1]]
        slacks = {"hold": d - c - MARGINS["hold_ps"],
                  "setup": c + MARGINS["period_ps"] - d - MARGINS["setup_ps"]}
        found[corner(letters, used)] = {edge: {name: (d, c, slacks[name]) for name in method.CHECKS}
                                        for edge in method.EDGES}
    return found


def test_guard_band_with_a_clock_net_slower_at_low():
    # a BUFx8 clock net of 400 um on M6 is wire-dominated, so it is slower at L (R high) than at H
    used = ["M2", "M6"]
    slacks = arrivals({"L": 150.0, "H": 160.7}, {"L": 186.5, "H": 177.2}, used)
    worst = method.exhaustive(slacks, "hold", used, LAYERS)
    guard = method.guard_band(slacks, "hold", used, LAYERS, MARGINS)
    assert worst.slack == pytest.approx(-41.5) and worst.pairs[0][1] == corner("LL", used)
    assert guard == pytest.approx(150.0 - 186.5 - 5.0)
    assert guard <= worst.slack
    naive = slacks[corner("LL", used)]["rise"]["hold"][0] - slacks[corner("HH", used)]["rise"]["hold"][1] - 5.0
    assert naive == pytest.approx(-32.2) and naive > worst.slack  # all-L data against all-H clock

    setup = method.guard_band(slacks, "setup", used, LAYERS, MARGINS)
    assert setup == pytest.approx(177.2 + 1000.0 - 160.7 - 10.0)
    assert setup <= method.exhaustive(slacks, "setup", used, LAYERS).slack


@pytest.mark.parametrize("over,fails", [(0.0, False), (1e-9, True)])
def test_guard_band_just_over_the_worst_fails(over, fails):
    found = method.guard_failure("race0 tt hold", -41.5 + over, -41.5)
    assert (found is not None) == fails


def test_traditional_is_the_least_of_both_extremes():
    used = ["M4", "M5"]
    slacks = table({"LL": {"rise": 10.0, "fall": 12.0}, "HL": 3.0, "LH": 4.0,
                    "HH": {"rise": 13.0, "fall": 11.0}}, used)
    assert method.traditional(slacks, "hold", used, LAYERS) == 10.0


# SLACK FILE
def rows(slacks, used):
    found = []
    for name, edges in slacks.items():
        for edge, checks in edges.items():
            row = {"race": "race0", "pvt": "tt", "tool": "ngspice", "corner": name, "edge": edge}
            for check, (data, clock, slack) in checks.items():
                row.update({f"{check}_data_ps": data, f"{check}_clock_ps": clock, f"{check}_ps": slack})
            found.append(row)
    return found


def test_slack_file_round_trip(tmp_path):
    used = ["M4", "M5"]
    slacks = table({"LL": 10.1, "HL": 7.3, "LH": 7.3, "HH": 8.7}, used)
    method.write_slacks(tmp_path / "slacks.csv", rows(slacks, used))
    assert method.read_slacks(tmp_path / "slacks.csv") == {("race0", "tt", "ngspice"): slacks}


def test_a_missing_corner_in_the_file_fails(tmp_path):
    used = ["M4", "M5"]
    slacks = table({"LL": 10.1, "HL": 7.3, "LH": 7.3, "HH": 8.7}, used)
    method.write_slacks(tmp_path / "slacks.csv", [r for r in rows(slacks, used) if r["corner"] != "--HL--"])
    read = method.read_slacks(tmp_path / "slacks.csv")[("race0", "tt", "ngspice")]
    with pytest.raises(SearchError, match="no hold slack at --HL--"):
        method.exhaustive(read, "hold", used, LAYERS)


@pytest.mark.parametrize("change,message", [
    (lambda text: text.replace("7.3", "7.3x", 1), "not a number"),
    (lambda text: text.replace(",fall,", ",fall,", 1).rsplit("\n", 2)[0] + "\nrace0,tt\n", "2 fields"),
    (lambda text: text.replace("7.3", "nan", 1), "not a finite number"),
    (lambda text: text.replace(",ngspice,", ",spectre,", 1), "unknown tool"),
    (lambda text: text.replace("--LH--", "--LX--", 1), "no layer corner"),
    (lambda text: text + text.splitlines()[1] + "\n", "given twice"),
    (lambda text: text.split("\n", 1)[1], "first line must name the columns"),
    (lambda text: "", "first line must name the columns"),
])
def test_a_garbled_slack_file_fails(tmp_path, change, message):
    used = ["M4", "M5"]
    slacks = table({"LL": 10.1, "HL": 7.3, "LH": 7.3, "HH": 8.7}, used)
    path = tmp_path / "slacks.csv"
    method.write_slacks(path, rows(slacks, used))
    path.write_text(change(path.read_text()))
    with pytest.raises(SearchError, match=message):
        method.read_slacks(path)


def test_a_missing_slack_file_fails(tmp_path):
    with pytest.raises(SearchError, match="missing slack file"):
        method.read_slacks(tmp_path / "slacks.csv")


# SLACK ROWS
def test_slack_rows_from_arrivals_by_hand():
    race = types.SimpleNamespace(name="race0", load_pin="A")
    arrivals = {"dat/A": {"rise": {"arrival_ps": 80.0}, "fall": {"arrival_ps": 83.0}},
                "cap/A": {"rise": {"arrival_ps": 100.0}, "fall": {"arrival_ps": 96.5}}}
    rows = searchstage.spice_rows(race, "tt", "--LL--", arrivals, {**MARGINS})
    rise, fall = rows
    assert (rise["edge"], rise["hold_ps"], rise["setup_ps"]) == ("rise", 80.0 - 100.0 - 5.0, 100.0 + 1000.0 - 80.0 - 10.0)
    assert (fall["edge"], fall["hold_ps"], fall["setup_ps"]) == ("fall", 83.0 - 96.5 - 5.0, 96.5 + 1000.0 - 83.0 - 10.0)
    assert rise["hold_data_ps"] == 80.0 and rise["hold_clock_ps"] == 100.0


# CI SAMPLE BY COUNT
@pytest.fixture(scope="module")
def planned(tmp_path_factory):
    """The CI search up to its ngspice runs, on the committed Liberty samples: the pool's limit and its groups."""
    from itwire import corners
    from itwire.kits import asap7
    from itwire.races import sta
    from itwire.races import stage as racestage
    from itwire.spec import race_table, search_table
    from test_races import Planned, ci_spec, held_pool, held_runs

    folder = tmp_path_factory.mktemp("search")
    spec_path = ci_spec(folder)
    section = race_table(spec_path, asap7, sta.CALCULATORS, sta.TIE_METHODS)
    search = search_table(spec_path, section)
    found = {}
    output = types.SimpleNamespace(path=folder / "out", work=folder / "work")
    output.path.mkdir()
    libraries = {name: section["libraries"][name] for name in search["corners"]}
    layer_spec = corners.read_spec(section["layers"], asap7)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(searchstage, "Pool", held_pool(found))
        patch.setattr(racestage, "run_settings", held_runs(found))
        with pytest.raises(Planned):
            searchstage._search(spec_path, section, search, asap7, layer_spec, libraries, output, 1, None,
                                lambda text: None, None)
    found["search"] = search

    def sta_budget(budget):
        held = types.SimpleNamespace(path=folder / f"out{budget}", work=folder / f"work{budget}")
        held.path.mkdir()
        searchstage._search(spec_path, section, {**search, "budget_sta_runs": budget}, asap7, layer_spec,
                            libraries, held, 1, None, lambda text: None, None)

    found["sta_budget"] = sta_budget
    return found


def test_ci_search_fits_its_budgets(planned):
    search = planned["search"]
    runs = len(planned["groups"])
    assert runs == 144  # 16 + 64 + 64 corners of the three CI races at tt
    assert runs <= search["budget_runs"] and runs <= search["budget_sta_runs"]
    planned["limit"]({"runs": search["budget_runs"]})
    with pytest.raises(searchstage.BudgetError, match="search runs 301 over the budget of 300"):
        planned["limit"]({"runs": search["budget_runs"] + 1})


def test_one_sta_run_past_the_budget_stops_before_the_runs(planned):
    with pytest.raises(searchstage.BudgetError, match="search OpenSTA runs 144 over the budget of 143"):
        planned["sta_budget"](143)


@pytest.mark.parametrize("off,fails", [(0.0099, False), (0.0101, True), (-0.0101, True)])
def test_opensta_slack_held_to_the_definition(off, fails):
    row = {"race": "race0", "pvt": "tt", "corner": "--LL--", "edge": "fall", "hold_data_ps": 80.0,
           "hold_clock_ps": 100.0, "hold_ps": 80.0 - 100.0 - 5.0 + off, "setup_data_ps": 82.0,
           "setup_clock_ps": 98.0, "setup_ps": 98.0 + 1000.0 - 82.0 - 10.0}
    found = searchstage.definition_failures([row], MARGINS)
    assert len(found) == fails
    assert not fails or "race0 tt --LL-- hold fall" in found[0]


# THE CI RUN
CI_SUMMARY = Path(__file__).parents[1] / "build" / "search" / "summary.json"  # written by itwire search in .ci/run


def test_ci_search_summary(tmp_path):
    assert CI_SUMMARY.is_file(), f"no search summary at {CI_SUMMARY}; run itwire search on spec/ci.toml first"
    summary = json.loads(CI_SUMMARY.read_text())
    searchreport.write(summary, tmp_path / "search.md", "itwire search --spec spec/ci.toml", "0000000")
    text = (tmp_path / "search.md").read_text()
    for heading in ("## Runs", "## Misses", "## Slacks of the three methods", "## SDF", "## Failures"):
        assert heading in text
    rows = (tmp_path / "search-figure7.csv").read_text().splitlines()
    assert len(rows) == 1 + 2 * len(summary["records"]) and (tmp_path / "search-figure7.png").stat().st_size
    for record in summary["records"]:
        spice = record["ngspice"]
        assert spice["bound"]["slack_ps"] >= spice["exhaustive_ps"]
        assert spice["guard_band_ps"] <= spice["exhaustive_ps"] <= spice["traditional_ps"]
        assert spice["miss"] == (spice["bound"]["slack_ps"] > spice["exhaustive_ps"])
    assert all(miss["gap_ps"] > 0 for miss in summary["misses"])
