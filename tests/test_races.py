import dataclasses
import re
import tomllib
import types
from pathlib import Path

import pytest

from itwire import corners
from itwire.races import deck as racedeck, description as races, stage as racestage
from itwire import pool as jobpool
from itwire.characterise import libread
from itwire.spec import SpecError
from itwire.kits import asap7
from itwire.nets import generate
from itwire.nets.description import Pin, Via
from itwire.races.description import Race, RaceError, Stage

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
CI = ROOT / "spec" / "ci.toml"
LAYERS = ROOT / "spec" / "asap7_layers.toml"
LIB_SS = ROOT / "lib" / "itwire_asap7_R_ss.lib"
CASE = CASES / "race_ci.toml"
SETTING_KEYS = ("clock_root", "clock_cells", "clock_stages", "launch", "data_gates", "data_stages", "load", "draws",
                "race_draws", "input_slew_ps", "clock", "data")


def race_settings(section):
    return {key: section[key] for key in SETTING_KEYS}


def ci_spec(tmp_path, edits=()):
    """The [characterise] and [race] tables of the CI spec, reading the committed Liberty samples."""
    text = CI.read_text()
    text = text[text.index("[characterise]"):text.index("[budget]")] + text[text.index("[race]"):]
    text = text.replace('"build/lib/', f'"{ROOT}/lib/').replace('"spec/asap7_layers.toml"', f'"{LAYERS}"')
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "ci.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def section():
    return tomllib.loads(CI.read_text())["race"]


@pytest.fixture(scope="module")
def layer_spec():
    return corners.read_spec(LAYERS)


@pytest.fixture(scope="module")
def library():
    return libread.read(LIB_SS)


@pytest.fixture(scope="module")
def ci_races(section, layer_spec, library):
    found = []
    for index in range(section["count"]):
        race, _ = races.generate_race(asap7, layer_spec, library, f"race{index}", section["seed"],
                                      race_settings(section))
        assert race is not None
        found.append(race)
    return found


# DESCRIPTION FILES
def test_generated_races_round_trip(tmp_path, ci_races):
    for race in ci_races:
        path = tmp_path / f"{race.name}.toml"
        races.write(race, path, "round trip")
        again = races.read(path)
        assert again.stages == race.stages and again.nets == race.nets
        assert races.dumps(again, "round trip") == path.read_text()


def test_missing_race_fails(tmp_path):
    with pytest.raises(RaceError, match="missing race description"):
        races.read(tmp_path / "absent.toml")


def test_garbled_race_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(CASE.read_text().replace("[[stage]]", "[[stage]", 1))
    with pytest.raises(RaceError, match="garbled.toml"):
        races.read(path)


def driven_by_another(race):
    net = race.net("clk1")
    net.pins = [dataclasses.replace(pin, instance="c0") if pin.direction == "output" else pin for pin in net.pins]
    return race


def with_two_sinks(race):
    net = race.net("dat1")
    sink = net.sinks[0]
    via = next(v for v in net.vias if v.start == sink.node)
    net.pins.append(Pin("extra", sink.cell, sink.pin, "input", "p2", sink.x, sink.y))
    net.vias.append(Via("p2", via.end, via.cuts))
    return race


@pytest.mark.parametrize("fault, message", [(driven_by_another, "clk1 is not driven by c1/Y"),
                                            (with_two_sinks, "dat1 has 2 sinks, not one")])
def test_faulty_race_fails(tmp_path, fault, message):
    path = tmp_path / "faulty.toml"
    races.write(fault(races.read(CASE)), path, "faulty")
    with pytest.raises(RaceError, match=message):
        races.read(path)


def test_ties_that_are_not_a_table_fail(tmp_path):
    path = tmp_path / "ties.toml"
    path.write_text(CASE.read_text().replace("ties = {A2 = 1, B1 = 0, B2 = 1}", 'ties = "A2"'))
    with pytest.raises(RaceError, match="not a race description"):
        races.read(path)


# ENDPOINT EDGES
def chain(inverting):
    stages = [Stage("clock", f"c{k}", "BUFx2_ASAP7_75t_R", "A", "Y", f"clk{k}",
                    "negative_unate" if k < inverting else "positive_unate") for k in range(3)]
    return Race("edges", "0:edges", "INVx1_ASAP7_75t_R", "A", "Y", stages=stages)


@pytest.mark.parametrize("inverting, root_edge, edge", [(1, "rise", "fall"), (1, "fall", "rise"),
                                                        (2, "rise", "rise"), (2, "fall", "fall")])
def test_endpoint_edge(inverting, root_edge, edge):
    assert chain(inverting).endpoint_edge("clock", root_edge) == edge


def test_unknown_root_edge_fails():
    with pytest.raises(RaceError, match="no root edge 'high'"):
        chain(1).endpoint_edge("clock", "high")


# GENERATOR
def test_same_seed_gives_the_same_race(section, layer_spec, library):
    first = races.generate_race(asap7, layer_spec, library, "race0", section["seed"], race_settings(section))
    second = races.generate_race(asap7, layer_spec, library, "race0", section["seed"], race_settings(section))
    assert first == second
    assert races.dumps(first[0], "same") == races.dumps(second[0], "same")


def test_other_name_gives_another_race(ci_races):
    first, second = ci_races[:2]
    assert second.seed != first.seed
    assert [net.pins for net in first.nets] != [net.pins for net in second.nets]


def test_kept_nets_stay_inside_the_tables(section, layer_spec, library, ci_races):
    # each stage's input slew is the bound of the net before it, the root's ramp for the first stage
    layer_rc, vias = asap7.layer_rc()
    for race in ci_races:
        for branch in races.BRANCHES:
            slew = section["input_slew_ps"]
            for stage in race.branch(branch):
                net = race.net(stage.net)
                sink, = net.sinks
                found = generate.bounds(net, layer_spec, layer_rc, vias,
                                        races.path_driver(library, stage.cell, stage.input),
                                        {sink.node: generate.pin_capacitance(library, sink.cell, sink.pin)},
                                        {sink.node: generate.sink_limit(library, sink.cell, sink.pin)}, slew)
                assert found.kept, (race.name, net.name, found)
                slew = found.slew


# TABLE LIMITS
REASON = re.compile(r"to (?P<load>[\d.]+) fF against [\d.]+ to (?P<limit>[\d.]+) fF")


def test_boxes_past_every_driver_are_refused(section, layer_spec, library):
    settings = race_settings(section) | {"draws": 3, "race_draws": 2,
                                         "clock": section["clock"] | {"boxes_um": [2000.0]},
                                         "data": section["data"] | {"boxes_um": [2000.0]}}
    race, refused = races.generate_race(asap7, layer_spec, library, "race0", section["seed"], settings)
    assert race is None
    assert len(refused) == 6
    root = races.path_driver(library, section["clock_root"], "A")
    for attempt, net, draw, box, why in refused:
        found = REASON.search(why)
        assert (net, box) == ("clk0", 2000.0) and found, why
        assert float(found["limit"]) == root.max_capacitance
        assert float(found["load"]) > root.max_capacitance, why


@pytest.mark.parametrize("limit, share, kept", [("capacitance", 1.01, False), ("capacitance", 0.99, True),
                                                ("slew", 1.01, False), ("slew", 0.99, True)])
def test_one_percent_past_a_table_limit(layer_spec, library, limit, share, kept):
    # clk0 of the case, its driver's limit moved to 1 % either side of the net's bound
    race = races.read(CASE)
    net = race.net("clk0")
    sink, = net.sinks
    driver = races.path_driver(library, "BUFx2_ASAP7_75t_R", "A")
    caps = {sink.node: generate.pin_capacitance(library, sink.cell, sink.pin)}
    layer_rc, vias = asap7.layer_rc()

    def bound(driver, slew_limit):
        return generate.bounds(net, layer_spec, layer_rc, vias, driver, caps, {sink.node: slew_limit}, 20.0)

    found = bound(driver, generate.sink_limit(library, sink.cell, sink.pin))
    assert found.kept and found.capacitance_limit == driver.max_capacitance
    if limit == "capacitance":
        again = bound(dataclasses.replace(driver, max_capacitance=found.capacitance / share), found.slew_limit)
    else:
        again = bound(driver, found.slew / share)
    assert again.kept is kept


# LAYER CORNERS
USED = ["M4", "M5", "M6", "M7"]


def test_layer_corners_of_the_upper_layers(layer_spec):
    assert racestage.layer_corners(USED, layer_spec) == ["nominal", "--LLLL", "--HHHH", "--HLLL", "--LHLL",
                                                         "--LLHL", "--LLLH"]
    assert corners.all_low(USED, layer_spec.layers) == "--LLLL"
    assert [corners.alone(layer, USED, layer_spec.layers) for layer in USED] == ["--HLLL", "--LHLL", "--LLHL", "--LLLH"]
    for name in racestage.layer_corners(USED, layer_spec):
        corners.factors(name, layer_spec)


def test_one_used_layer_has_no_duplicate_corner(layer_spec):
    assert racestage.layer_corners(["M4"], layer_spec) == ["nominal", "--L---", "--H---"]


# RACE SPEC
def test_ci_race_spec_reads(tmp_path):
    section, budget = racestage.read_spec(ci_spec(tmp_path), asap7)
    assert budget == 60 and section["corners"] == ["tt"]


@pytest.mark.parametrize("old, new, message", [
    ("budget_runs = 60\n", 'budget_runs = 60\ncolour = "red"\n', "unknown colour"),
    ("budget_runs = 60\n", "", "no budget_runs"),
    ('pairs = [["M4", "M5"], ["M6", "M7"]]', 'pairs = [["M2", "M3"], ["M6", "M7"]]',
     r"clock layer pair \['M2', 'M3'\] is outside M4, M5, M6, M7"),
    (f'\nss = "{ROOT}/lib/itwire_asap7_R_ss.lib"', "", r"\[race.libraries\] has no entry for ss"),
    ("ss = 1500.0\n\n# Time", "\n# Time", r"\[race.half_ps\] has no entry for ss"),
    ("ss = 1500.0\n\n[race.clock]", "\n[race.clock]", r"\[race.settle_ps\] has no entry for ss"),
    ("count = 3", "count = 0", "count must be a whole number of at least 1, not 0"),
    ("count = 3", "count = -2", "count must be a whole number of at least 1, not -2"),
    ("count = 3", 'count = "3"', "count must be a whole number of at least 1, not '3'"),
    ("seed = 3", 'seed = "x"', "seed must be a whole number"),
    ("clock_stages = [1, 2]", "clock_stages = [1]", r"clock_stages must be \[least, most\]"),
    ("clock_stages = [1, 2]", "clock_stages = [0, 2]", r"clock_stages must be \[least, most\]"),
    ("tmax_ps = 2.0", "tmax_ps = 0.0", "tmax_ps must be a number above 0, not 0.0"),
    ("tmax_ps = 2.0", "tmax_ps = -1.0", "tmax_ps must be a number above 0"),
    ("input_slew_ps = 20.0", "input_slew_ps = 0.0", "input_slew_ps must be a number above 0"),
    ("period_ps = 1000.0", "period_ps = -100.0", "period_ps must be a number above 0"),
    ("hold_ps = 5.0", "hold_ps = -0.1", "hold_ps must be a number at least 0"),
    ("tt = 1000.0\nff = 500.0", "tt = 0.0\nff = 500.0", r"\[race.half_ps\] tt must be a number above 0"),
    ("tt = 1000.0\nff = 700.0", "tt = 20.0\nff = 700.0", r"\[race.settle_ps\] tt must be longer than the root's ramp"),
    ("boxes_um = [50.0, 100.0, 200.0]", "boxes_um = [-20.0]", r"\[race.clock\] boxes_um must be a number above 0"),
    ("budget_runs = 60", "budget_runs = 0", "budget_runs must be a whole number of at least 1"),
    ('tie_method = "case"', 'tie_method = "glue"', "tie_method must be one of"),
    ('first_race_corners = ["ss"]', 'first_race_corners = ["tt"]', "first_race_corners names a corner that every"),
    ('first_race_corners = ["ss"]', 'first_race_corners = "ss"', "first_race_corners must be a list of PVT corners"),
    ('tt = "', 'nokit = "', "nokit"),
], ids=["unknown key", "missing key", "clock pair", "no Liberty", "no half_ps", "no settle_ps", "count 0",
        "count negative", "count text", "seed text", "one stage bound", "zero stages", "tmax 0", "tmax negative",
        "input slew 0", "period negative", "hold negative", "half 0", "settle inside the ramp", "box negative",
        "budget 0", "tie method", "first race at a common corner", "first race corners not a list",
        "unknown PVT corner"])
def test_faulty_race_spec_fails(tmp_path, old, new, message):
    with pytest.raises(SpecError, match=message):
        racestage.read_spec(ci_spec(tmp_path, [(old, new)]), asap7)


# RUN BUDGET
class Planned(Exception):
    pass


def held_runs(found):
    """A stand-in for run_settings that keeps the groups of the runs in found and stops the stage there."""
    def held(pool, builders, groups, log, keep_going=False):
        found["groups"] = groups
        raise Planned

    return held


def held_pool(found):
    """A stand-in for the pool that keeps the limit it is given in found and runs nothing."""
    class HeldPool:
        def __init__(self, **options):
            found["limit"] = options["limit"]

        def __enter__(self):
            return self

        def __exit__(self, *error):
            return False

    return HeldPool


@pytest.fixture(scope="module")
def planned(tmp_path_factory):
    """The CI race stage up to its runs: the pool's limit and the groups of the runs that it would make."""
    folder = tmp_path_factory.mktemp("race")
    spec_path = ci_spec(folder)
    section, budget = racestage.read_spec(spec_path, asap7)
    found = {}
    output = types.SimpleNamespace(path=folder / "out", work=folder / "work")
    output.path.mkdir()
    libraries = {name: section["libraries"][name] for name in set(section["corners"]) | set(section["halving"])}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(racestage, "Pool", held_pool(found))
        patch.setattr(racestage, "run_settings", held_runs(found))
        with pytest.raises(Planned):
            racestage._race(spec_path, section, budget, asap7, corners.read_spec(section["layers"], asap7),
                            libraries, output, 1, folder / "cache", lambda text: None, None)
    return found, budget


def test_first_run_past_the_budget_stops_the_pool(tmp_path, planned):
    # every run is a cache hit, which counts against the budget as an ngspice run does
    found, budget = planned
    pool = jobpool.Pool(workers=1, cache=tmp_path / "cache", workdir=tmp_path / "runs", limit=found["limit"])
    job = jobpool.Job("held race", "itwire held race\n.end\n", "set num_threads=1\n", (), ("race",), ("t_stop",))
    jobpool.write_cache(pool.cache, pool.key(job), {"race": {"t_stop": 1e-9}}, "")
    for _ in range(budget):
        assert pool.run(job) == {"race": {"t_stop": 1e-9}}
    with pytest.raises(jobpool.BudgetError, match=f"race runs {budget + 1} over the budget of {budget}"):
        pool.run(job)
    assert pool.stopped and pool.counts.hits == budget and pool.counts.runs == 0
    with pytest.raises(jobpool.Stopped):
        pool.run(job)
    pool.close()


def test_ci_races_fit_the_budget(section, layer_spec, ci_races, planned):
    found, budget = planned
    runs = sum(len(racestage.layer_corners(race.used_layers(), layer_spec)) for race in ci_races)
    runs = runs * len(section["corners"]) + 2 * len(section["halving"])
    runs += len(racestage.layer_corners(ci_races[0].used_layers(), layer_spec)) * len(section["first_race_corners"])
    assert section["first_race_corners"] == ["ss"]  # one full race at ss in CI
    assert len(found["groups"]) == runs
    assert runs <= budget, f"the CI races make {runs} ngspice runs, over the budget of {budget}"


def test_rc_netlists_do_not_name_the_spec(tmp_path, ci_races, layer_spec):
    # the RC netlists are hashed into every run's cache key, so a renamed spec must write the same files
    race = ci_races[0]
    layer_rc, vias = asap7.layer_rc()
    names = [corners.NOMINAL, corners.all_low(race.used_layers(), layer_spec.layers)]
    written = {}
    for spec_name in ("ci.toml", "renamed.toml"):
        folder = tmp_path / spec_name
        folder.mkdir()
        assert racestage.write_parasitics(race, folder, names, layer_spec, layer_rc, vias,
                                          f"written by itwire race from spec/{spec_name}") == []
        written[spec_name] = {name: (folder / f"{name}.sp").read_text() for name in names}
    assert written["ci.toml"] == written["renamed.toml"]

    # and the runs of both hit one cache entry
    pool = jobpool.Pool(workers=1, cache=tmp_path / "cache", workdir=tmp_path / "runs")
    keys = set()
    for spec_name in ("ci.toml", "renamed.toml"):
        folder = tmp_path / spec_name
        cells = racedeck.write_inputs(race, asap7, folder)
        job = racedeck.job(race, asap7, asap7.corner("tt"), names[1], (folder / f"{names[1]}.sp").resolve(), cells,
                           20.0, 1000.0, 2.0, 1000.0)
        keys.add(pool.key(job))
    pool.close()
    assert len(keys) == 1


def test_failed_summary_names_logs_where_they_go(tmp_path):
    output = types.SimpleNamespace(path=tmp_path / ".races.new-1234abcd", failed=tmp_path / "races.failed")
    summary = {"failures": {"sta": [f"race0 tt: log {output.path}/race0/sta/tt.log"]}, "rows": []}
    found = racestage.failed_paths(summary, output)
    assert found["failures"]["sta"] == [f"race0 tt: log {output.failed}/race0/sta/tt.log"]
