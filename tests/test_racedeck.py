import concurrent.futures
import functools
import types
from pathlib import Path

import pytest

from itwire.races import deck as racedeck, description as races, stage as racestage
from itwire.kits import asap7
from itwire.ngspice import RunError, parse_output
from itwire.pool import Stopped
from itwire.races.description import RaceError

CASES = Path(__file__).parent / "cases"
RACE = races.read(CASES / "race_ci.toml")
VDD = asap7.corner("tt").vdd
T_ROOT_RISE = 310e-12
T_ROOT_FALL = 810e-12

# Arrival and 10-90 % slew after the rising and after the falling root edge, ps. The clock branch inverts at c1.
TIMES = {
    "c0/A": (0.0, 25.0, 0.0, 25.0, "rise"),
    "c0/Y": (15.0, 12.0, 17.0, 14.0, "rise"),
    "c1/A": (18.0, 16.0, 21.0, 18.0, "rise"),
    "c1/Y": (30.0, 11.0, 27.0, 13.0, "fall"),
    "cap/A": (34.0, 15.0, 31.0, 17.0, "fall"),
    "d0/A": (0.0, 25.0, 0.0, 25.0, "rise"),
    "d0/Y": (14.0, 12.0, 16.0, 14.0, "rise"),
    "d1/A1": (22.0, 19.0, 25.0, 21.0, "rise"),
    "d1/Y": (45.0, 20.0, 52.0, 24.0, "rise"),
    "dat/A": (50.0, 23.0, 58.0, 26.0, "rise"),
}


def clean_values():
    """What a clean run of the case race prints: every node at its rail, crossing once after each root edge."""
    figures = {}
    for index, node in enumerate(racedeck.nodes(RACE)):
        rise, rise_slew, fall, fall_slew, _ = TIMES[node.pin]
        c1, c2 = T_ROOT_RISE + rise * 1e-12, T_ROOT_FALL + fall * 1e-12
        start, end = (0.0, VDD) if node.rises_first else (VDD, 0.0)
        sign = 1 if node.rises_first else -1
        figures[f"n{index}"] = {
            "first": c1, "c1": c1, "c2": c2, "last": c2, "vh": start, "v0": start, "vm": end, "ve": start,
            "lo1": c1 - sign * rise_slew * 0.5e-12, "hi1": c1 + sign * rise_slew * 0.5e-12,
            "lo2": c2 + sign * fall_slew * 0.5e-12, "hi2": c2 - sign * fall_slew * 0.5e-12}
    values = {"t_stop": 1.31e-9, "t_reached": 1.31e-9, "t_root_rise": T_ROOT_RISE, "t_root_fall": T_ROOT_FALL}
    for name in racedeck.values(RACE):
        node, key = name.split("_", 1)
        values[name] = figures[node][key]
    return values


# ARRIVALS
def test_clean_run_gives_the_arrivals():
    assert [node.pin for node in racedeck.nodes(RACE)] == list(TIMES)
    found = racedeck.arrivals(RACE, clean_values(), VDD)
    assert set(found) == set(TIMES)
    for pin, (rise, rise_slew, fall, fall_slew, edge) in TIMES.items():
        assert found[pin]["rise"]["arrival_ps"] == pytest.approx(rise, abs=1e-6), pin
        assert found[pin]["rise"]["slew_ps"] == pytest.approx(rise_slew, abs=1e-6), pin
        assert found[pin]["fall"]["arrival_ps"] == pytest.approx(fall, abs=1e-6), pin
        assert found[pin]["fall"]["slew_ps"] == pytest.approx(fall_slew, abs=1e-6), pin
        assert found[pin]["rise"]["edge"] == edge
        assert found[pin]["fall"]["edge"] == ("fall" if edge == "rise" else "rise")


# node 3 is c1/Y, which falls after the rising root edge
@pytest.mark.parametrize("key, value, message", [
    ("last", lambda values: values["n3_c2"] + 40e-12, "c1/Y: crossed 50 % more than twice"),
    ("first", lambda values: values["n3_c2"], "c1/Y: crossed 50 % against its sense first"),
    ("v0", lambda values: VDD / 2, "c1/Y: at 0.35 V before the rising root edge"),
    ("vh", lambda values: VDD * 0.98, "c1/Y: at 0.686 V at half the settle time"),
    ("vh", lambda values: VDD * 0.9899, "c1/Y: at 0.6929 V at half the settle time"),
    ("ve", lambda values: VDD / 2, "c1/Y: at 0.35 V at the end of the run"),
], ids=["three crossings", "against its sense", "off its rail at the start", "unsettled at half the settle time",
        "just past 1 % at half the settle time", "off its rail at the end"])
def test_faulty_run_fails(key, value, message):
    values = clean_values()
    values[f"n3_{key}"] = value(values)
    with pytest.raises(RaceError, match=message):
        racedeck.arrivals(RACE, values, VDD)


LOG = """Circuit: itwire race race0 at tt nominal
meas tran n3_c1 when v(x)=0.35 cross=1 td=3e-10 failed!
point race
t_root_rise = 3.1e-10
end point
"""


def test_measure_that_does_not_cross_fails():
    assert parse_output(LOG.replace(LOG.splitlines()[1] + "\n", ""), ("race",), ("t_root_rise",))
    with pytest.raises(RunError, match="line 2: meas tran n3_c1 .* failed!"):
        parse_output(LOG, ("race",), ("t_root_rise",))


# SOLVER SETTINGS
GROUPS = [("race", "A", "tt")] * 3 + [("race", "B", "tt")] * 2
RUNS = ["A0", "A1", "A2", "B0", "B1"]


class ScriptedPool:
    """Runs jobs in threads and fails the runs that the script names, with the setting that they fail under."""
    progress = None

    def __init__(self, fails, error=RunError):
        self.fails = fails
        self.error = error
        self.ran = []
        self.built = []
        self.executor = concurrent.futures.ThreadPoolExecutor(max_workers=2)

    def build(self, run, setting=0):
        self.built.append((run, setting))
        return types.SimpleNamespace(name=f"{run} setting {setting}", run=run, setting=setting)

    def run(self, job):
        self.ran.append((job.run, job.setting))
        if (job.run, job.setting) in self.fails or (job.run, None) in self.fails:
            raise self.error("scripted failure")
        return {"race": {"setting": job.setting}}


def settled(pool, keep_going=False):
    lines = []
    builders = [functools.partial(pool.build, run) for run in RUNS]
    try:
        return racestage.run_settings(pool, builders, GROUPS, lines.append, keep_going), lines
    finally:
        pool.executor.shutdown()


def test_failed_run_sends_its_group_to_the_next_setting():
    pool = ScriptedPool({("A1", 0)})
    (results, used, failed), lines = settled(pool)
    assert used == [1, 1, 1, 0, 0]
    assert [result["race"]["setting"] for result in results] == used
    assert sorted(pool.ran) == [("A0", 0), ("A0", 1), ("A1", 0), ("A1", 1), ("A2", 0), ("A2", 1), ("B0", 0),
                                ("B1", 0)]
    assert failed == ["A1 setting 0: scripted failure"]
    assert len(lines) == 1 and "A1 setting 0" in lines[0]


def test_group_failing_every_setting_fails():
    with pytest.raises(RunError, match=r"race A tt failed under every solver setting \(4\)"):
        settled(ScriptedPool({("A1", None)}))


def test_group_failing_every_setting_kept_going():
    (results, used, failed), _ = settled(ScriptedPool({("A1", None)}), keep_going=True)
    assert results[:3] == [None] * 3 and used[:3] == [None] * 3
    assert [result["race"]["setting"] for result in results[3:]] == used[3:] == [0, 0]
    assert len(failed) == len(racedeck.SETTINGS)


def test_stopped_pool_stops_at_once():
    pool = ScriptedPool({("A0", 0)}, error=Stopped)
    with pytest.raises(Stopped, match="scripted failure"):
        settled(pool)
    assert all(setting == 0 for _, setting in pool.built)


def test_failed_group_is_named_and_the_others_kept():
    keys = [("race", "race0", "tt", "--LL--", 2.0), ("race", "race0", "ss", "--LL--", 2.0),
            ("race", "race1", "ss", "--LL--", 2.0)]
    reruns = ["race0 ss --LL-- tmax 2 ps solver setting 3: ngspice stopped at 2.1e-09 s with a step too small"]
    broken = racestage.failed_groups(keys, [{"race": {}}, None, {"race": {}}], reruns)
    assert list(broken) == [("race", "race0", "ss")]
    assert broken[("race", "race0", "ss")] == (f"race0 ss: failed under every solver setting "
                                               f"({len(racedeck.SETTINGS)}); the last: {reruns[0]}")
