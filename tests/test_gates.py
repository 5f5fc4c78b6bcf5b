import math

import pytest

from itwire.races import gates
from itwire.races.gates import Arrival, Change, GateError, Slack, SlackChange

ORDERS = [False, True]


def ordered(records, reverse):
    return list(reversed(records)) if reverse else list(records)


def arrival(sta, spice=200.0, branch="data"):
    return Arrival("race1", "HLLHHL", "hold", branch, "rise", sta, spice)


def change(sta, spice, branch="data", layer="M4", check="hold", edge="rise", race="race1"):
    return Change(race, check, branch, layer, edge, sta, spice)


# PATH GATES
@pytest.mark.parametrize("sta, passes", [(220.0, True), (180.0, True), (220.02, False), (179.98, False)])
def test_arrival_limit(sta, passes):
    assert (gates.arrivals([arrival(sta)]) == []) is passes


def test_arrival_failure_names_the_endpoint():
    failure, = gates.arrivals([arrival(200.0, branch="clock"), arrival(220.02)])
    assert all(word in failure for word in ("race1", "HLLHHL", "hold", "data", "rise", "220.020", "200.000"))


@pytest.mark.parametrize("sta, passes", [(50.0, True), (10.0, True), (50.02, False), (9.98, False)])
def test_slack_limit(sta, passes):
    assert (gates.slacks([Slack("race1", "LLLLLL", "setup", "fall", sta, 30.0, 200.0)]) == []) is passes


# BRANCH CHANGES
@pytest.mark.parametrize("sta, passes", [(5.0, True), (3.0, True), (5.004, False), (2.996, False)])
def test_change_limit(sta, passes):
    assert (gates.changes([change(sta, 4.0)]) == []) is passes


@pytest.mark.parametrize("sta, passes", [(2.5, True), (1.5, True), (2.51, False), (1.49, False)])
def test_change_floor(sta, passes):
    assert (gates.changes([change(sta, 2.0)]) == []) is passes


def test_change_under_two_ps_not_judged():
    small, large = change(-5.0, 1.99), change(-5.0, 2.0, layer="M5")
    assert gates.judged([small, large]) == [large]
    failure, = gates.changes([small, large])
    assert "M5" in failure


@pytest.mark.parametrize("sta", [8.0, 2.0, -4.0, 0.0])
@pytest.mark.parametrize("reverse", ORDERS)
def test_change_off_by_factor_or_sign_fails(sta, reverse):
    records = [change(4.1, 4.0, layer="M3"), change(sta, 4.0, layer="M5")]
    failure, = gates.changes(ordered(records, reverse))
    assert "M5" in failure and f"{sta:+.3f}" in failure and "+4.000" in failure


def test_negative_change_of_same_sign_passes():
    assert gates.changes([change(-3.5, -4.0, branch="clock")]) == []


# SLACK CHANGES
# data +6 and clock +2 give the hold slack +4 ps, held to 25 % of 8 ps
@pytest.mark.parametrize("sta, passes", [(6.0, True), (2.0, True), (6.004, False), (1.996, False)])
def test_slack_change_limit(sta, passes):
    assert (gates.slack_changes([SlackChange("race1", "hold", "rise", "M4", sta, 6.0, 2.0)]) == []) is passes


# data +0.8 and clock +0.4 give +0.4 ps, where 25 % of 1.2 ps is under the 0.5 ps floor
@pytest.mark.parametrize("sta, passes", [(0.9, True), (-0.1, True), (0.91, False), (-0.11, False)])
def test_slack_change_floor(sta, passes):
    assert (gates.slack_changes([SlackChange("race1", "hold", "rise", "M4", sta, 0.8, 0.4)]) == []) is passes


@pytest.mark.parametrize("reverse", ORDERS)
def test_slack_change_factor_of_two(reverse):
    # data +6 and clock +2: +8 and +2 ps are a factor of 2 over and under the +4 ps of ngspice
    for sta in (8.0, 2.0 - 0.01):
        layers = [SlackChange("race1", "hold", "rise", "M4", 4.0, 6.0, 2.0),
                  SlackChange("race1", "hold", "rise", "M5", sta, 6.0, 2.0)]
        failure, = gates.slack_changes(ordered(layers, reverse))
        assert "M5" in failure and "+4.000" in failure


def test_setup_slack_change_sign():
    # clock +3 ps and data +1 ps give the setup slack +2 ps
    assert gates.slack_changes([SlackChange("race1", "setup", "fall", "M5", 2.0, 1.0, 3.0)]) == []
    failure, = gates.slack_changes([SlackChange("race1", "setup", "fall", "M5", -2.0, 1.0, 3.0)])
    assert "-2.000" in failure and "+2.000" in failure


def test_unknown_check_raises():
    with pytest.raises(ValueError):
        gates.slack_changes([SlackChange("race1", "recovery", "rise", "M4", 1.0, 1.0, 0.0)])


# SHARED LAYER OF DESIGN REVIEW R3-1
# On M4 the data branch moves +12.1 ps and the clock branch +9.7 ps in ngspice, so the hold slack moves +2.4 ps and
# its limit is 25 % of 21.8 ps. A clock change 7.7 % low passes both gates; one 30 % low fails the branch gate,
# while its slack change still lies inside the slack limit.
@pytest.mark.parametrize("reverse", ORDERS)
def test_shared_layer_small_clock_error(reverse):
    branches = [change(12.1, 12.1), change(8.953, 9.7, branch="clock")]
    assert gates.changes(ordered(branches, reverse)) == []

    layers = [SlackChange("race1", "hold", "rise", "M4", 12.1 - 8.953, 12.1, 9.7),
              SlackChange("race1", "hold", "rise", "M5", -3.0, 0.0, 3.0)]
    assert gates.slack_changes(ordered(layers, reverse)) == []


@pytest.mark.parametrize("reverse", ORDERS)
def test_shared_layer_large_clock_error(reverse):
    branches = [change(12.1, 12.1), change(6.79, 9.7, branch="clock")]
    failure, = gates.changes(ordered(branches, reverse))
    assert "clock" in failure and "+6.790" in failure and "+9.700" in failure
    assert gates.slack_changes([SlackChange("race1", "hold", "rise", "M4", 12.1 - 6.79, 12.1, 9.7)]) == []


# SAMPLE RULE
def test_sample_two_pairs_fail():
    records = [change(5.0, 5.0, layer="M2"), change(-4.0, -4.0, layer="M3")]
    failure, = gates.sample(records)
    assert "2 judged" in failure and "positive and negative" in failure


def test_sample_positive_only_fails():
    # a clock that arrives earlier raises the hold slack too
    records = [change(5.0, 5.0, layer="M2"), change(3.0, 3.0, layer="M3"),
               change(-4.0, -4.0, branch="clock", layer="M6")]
    failure, = gates.sample(records)
    assert "3 judged" in failure and "positive slack" in failure


def test_sample_both_signs_pass():
    records = [change(5.0, 5.0, layer="M2"), change(3.0, 3.0, layer="M3", check="setup"),
               change(-4.0, -4.0, branch="clock", layer="M6"), change(9.0, 1.0, layer="M5")]
    assert gates.sample(records) == []


def test_sample_pair_counts_once_over_edges():
    records = [change(5.0, 5.0, layer="M2"), change(-3.0, -3.0, layer="M2", edge="fall"),
               change(4.0, 4.0, branch="clock", layer="M4"), change(4.0, 4.0, branch="clock", layer="M4", edge="fall")]
    failure, = gates.sample(records)
    assert "2 judged" in failure


# BAD INPUT
def test_nan_raises():
    with pytest.raises(GateError):
        gates.arrivals([arrival(220.0), arrival(math.nan)])


def test_none_raises():
    with pytest.raises(GateError):
        gates.changes([change(4.0, 4.0), change(None, 4.0)])


def test_infinite_raises():
    with pytest.raises(GateError):
        gates.slacks([Slack("race1", "LLLLLL", "hold", "rise", 10.0, 10.0, math.inf)])


@pytest.mark.parametrize("gate", [gates.arrivals, gates.slacks, gates.sample])
def test_empty_raises(gate):
    with pytest.raises(GateError):
        gate([])


def test_empty_layer_gates_pass():
    assert gates.changes([]) == [] and gates.slack_changes([]) == []
