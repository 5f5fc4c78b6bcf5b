import math
import types

import pytest

from itwire.characterise import grid
from itwire.characterise.cell import ArcGroup, CellError, _add_timing
from itwire.characterise.measure import ArcPoint

SLEWS = grid.geometric(5, 320, 7)
LOADS = grid.geometric(0.72, 46.08, 7)


def fake_state(label="none", values=(), when="", sense="negative_unate"):
    return types.SimpleNamespace(sense=sense, values=values, label=label, when=when)


def fill(group, delay):
    for arc, (slew, load) in group.needed():
        arc.points[(slew, load)] = ArcPoint(delay(slew, load), 2.0 + 0.8 * slew + 3.0 * load, 1.0)


def refine_to_end(group, delay):
    """Fill and step until the group is final; the axis lengths seen before every step."""
    sizes = []
    for _ in range(10):
        fill(group, delay)
        sizes.append((len(group.slews), len(group.loads)))
        if group.step():
            return sizes
    raise AssertionError("refinement did not end in 10 steps")


# REFINEMENT
def test_bilinear_arc_is_final_at_round_zero():
    group = ArcGroup("Y", "A", "rise", [fake_state()], SLEWS, LOADS)
    fill(group, lambda s, l: 3.0 + 0.4 * s + 2.5 * l + 0.05 * s * l)
    assert group.step()
    assert group.rounds == 0
    assert group.misses == []


def test_cliff_arc_stops_after_three_rounds():
    group = ArcGroup("Y", "A", "rise", [fake_state()], SLEWS, LOADS)
    sizes = refine_to_end(group, lambda s, l: 10.0 + 2.0 * l + (500.0 if s > 33.3 else 0.0))
    assert group.rounds == 3
    assert len(sizes) == 4
    assert group.misses
    assert max(max(size) for size in sizes) <= grid.MAX_POINTS
    assert len(group.slews) == 10


def test_oscillating_arc_stops_at_point_cap():
    group = ArcGroup("Y", "A", "rise", [fake_state()], SLEWS, LOADS)
    sizes = refine_to_end(group, lambda s, l: 1000.0 * math.sin(s * l))
    assert group.rounds <= grid.ROUNDS
    assert group.misses
    assert max(max(size) for size in sizes) <= grid.MAX_POINTS
    assert (len(group.slews), len(group.loads)) == (grid.MAX_POINTS, grid.MAX_POINTS)


# WORST OF THE STATES
LOW = fake_state("B0", (("B", False),), "!B", "positive_unate")
HIGH = fake_state("B1", (("B", True),), "B", "positive_unate")
SMALL_SLEWS = [5.0, 10.0, 20.0]
SMALL_LOADS = [1.5, 3.0, 6.0]


def delay_of(state, slew, load):
    # The two states cross, so neither is the slower everywhere
    return 10.0 + slew + load if state is LOW else 10.0 + 2.0 * slew


def filled_group(states):
    group = ArcGroup("Y", "A", "rise", states, SMALL_SLEWS, SMALL_LOADS)
    for arc in group.arcs:
        tag = 100.0 if arc.state is LOW else 200.0
        for slew in SMALL_SLEWS:
            for load in SMALL_LOADS:
                arc.points[(slew, load)] = ArcPoint(delay_of(arc.state, slew, load), tag + slew, tag / 100.0)
    return group


def slower_state(slew, load):
    return LOW if delay_of(LOW, slew, load) > delay_of(HIGH, slew, load) else HIGH


def test_states_cross_on_the_grid():
    chosen = {slower_state(s, l).label for s in SMALL_SLEWS for l in SMALL_LOADS}
    assert chosen == {"B0", "B1"}


@pytest.mark.parametrize("states", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_takes_each_greatest_value_on_its_own(states):
    group = filled_group(states)
    for slew in SMALL_SLEWS:
        for load in SMALL_LOADS:
            worst = group.worst((slew, load))
            # the states cross in delay, while HIGH holds the greater slew and energy everywhere
            assert worst.delay_ps == max(delay_of(LOW, slew, load), delay_of(HIGH, slew, load))
            assert worst.slew_ps == 200.0 + slew
            assert worst.energy_fj == 2.0


@pytest.mark.parametrize("states", [[LOW, HIGH], [HIGH, LOW]])
def test_default_tables_hold_the_worst_of_the_states(states):
    timings = []
    _add_timing(timings, filled_group(states))
    default = [t for t in timings if t.when is None]
    assert len(default) == 1
    assert sorted(t.when for t in timings if t.when) == ["!B", "B"]
    tables, power = default[0].tables, default[0].power
    for i, slew in enumerate(SMALL_SLEWS):
        for j, load in enumerate(SMALL_LOADS):
            assert tables["cell_rise"].values[i][j] == max(delay_of(LOW, slew, load), delay_of(HIGH, slew, load))
            assert tables["rise_transition"].values[i][j] == 200.0 + slew
            assert power["rise_power"].values[i][j] == 2.0


def test_conditional_tables_keep_their_own_state():
    timings = []
    _add_timing(timings, filled_group([LOW, HIGH]))
    by_when = {t.when: t for t in timings}
    assert by_when["!B"].tables["cell_rise"].values[0][0] == delay_of(LOW, SMALL_SLEWS[0], SMALL_LOADS[0])
    assert by_when["B"].tables["cell_rise"].values[0][0] == delay_of(HIGH, SMALL_SLEWS[0], SMALL_LOADS[0])
    assert by_when["B"].power["rise_power"].values[0][0] == 2.0


# WORST TABLE BETWEEN GRID POINTS
def two_state_group(states, low_state, high_state):
    """A group on loads 0.36 and 0.72 fF whose states give (delay, slew) as functions of the load."""
    group = ArcGroup("Y", "C", "fall", states, [5.0, 320.0], [0.36, 0.72])
    for arc, (slew, load) in group.needed():
        delay, edge = (low_state if arc.state is LOW else high_state)(load)
        arc.points[(slew, load)] = ArcPoint(delay + 0.01 * slew, edge, 1.0)
    return group


def tied_low(load):
    return 56.6 + 25.0 * (load - 0.36), 61.0 + 24.0 * (load - 0.36)


def tied_high(load):
    return 56.3 + 26.0 * (load - 0.36), 55.0 + 24.0 * (load - 0.36)


@pytest.mark.parametrize("states", [[LOW, HIGH], [HIGH, LOW]])
def test_states_tied_in_delay_give_a_worst_slew_of_one_state(states):
    # MAJIxp5 C at ss: the delays tie within 0.3 ps and cross between 0.36 and 0.72 fF, the slews lie 6 ps apart
    group = two_state_group(states, tied_low, tied_high)
    assert group.composed()
    assert group.check() == []
    assert group.worst((162.5, 0.54)).slew_ps == pytest.approx(tied_low(0.54)[1])


@pytest.mark.parametrize("states", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_table_is_held_between_its_points(states):
    # the slews cross, so the worst slew has a kink between the grid points that interpolation misses by 15 ps
    group = two_state_group(states, lambda load: (50.0 + 25.0 * load, 80.0 - 30.0 * (load - 0.36) / 0.36),
                            lambda load: (50.0 + 26.0 * load, 50.0 + 30.0 * (load - 0.36) / 0.36))
    found = [what for _, _, _, what, _ in group.check()]
    assert found and all(what.startswith("worst slew_ps") for what in found)
    assert not group.step()  # refined where the worst table missed
    assert 0.54 in group.loads


def test_states_of_two_senses_have_no_worst_table():
    positive = fake_state("A0", (("A", False),), "!A", "positive_unate")
    negative = fake_state("A1", (("A", True),), "A", "negative_unate")
    assert not ArcGroup("Y", "B", "fall", [positive, negative], SLEWS, LOADS).composed()


def test_final_misses_past_the_arc_bound_are_kept():
    group = ArcGroup("Y", "A", "rise", [fake_state()], SLEWS, LOADS)
    refine_to_end(group, lambda s, l: 10.0 + 2.0 * l + (500.0 if s > 33.3 else 0.0))
    assert group.over and set(group.over) <= set(group.misses)


@pytest.mark.parametrize("error, past", [(2.01, True), (1.99, False)])
def test_arc_bound_floor(error, past):
    # 100 ps: 5 % is 5 ps, so the 2 ps floor does not decide; 30 ps: 5 % is 1.5 ps, so it does
    assert not grid.miss(100.0 + error, 100.0, grid.BOUND_PCT, grid.BOUND_PS)
    assert grid.miss(30.0 + error, 30.0, grid.BOUND_PCT, grid.BOUND_PS) is past


@pytest.mark.parametrize("share, past", [(1.0501, True), (1.0499, False)])
def test_arc_bound_share(share, past):
    assert grid.miss(100.0 * share, 100.0, grid.BOUND_PCT, grid.BOUND_PS) is past


@pytest.mark.parametrize("missing", ["nan", "absent"])
def test_worst_of_a_state_without_a_value_fails(missing):
    group = filled_group([LOW, HIGH])
    point = (SMALL_SLEWS[0], SMALL_LOADS[0])
    if missing == "nan":
        group.arcs[1].points[point] = ArcPoint(math.nan, 1.0, 1.0)
        with pytest.raises(CellError, match="no value"):
            group.worst(point)
    else:
        del group.arcs[1].points[point]
        with pytest.raises(KeyError):
            group.worst(point)
