import math
import types

import pytest

from itwire.characterise import grid
from itwire.characterise.cell import ArcGroup, _add_timing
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


# SLOWEST STATE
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
def test_slowest_points_take_greater_delay(states):
    chosen = filled_group(states).slowest_points()
    for (slew, load), point in chosen.items():
        state = slower_state(slew, load)
        assert point.delay_ps == delay_of(state, slew, load)
        assert point.slew_ps == (100.0 if state is LOW else 200.0) + slew


@pytest.mark.parametrize("states", [[LOW, HIGH], [HIGH, LOW]])
def test_default_tables_follow_slowest_state(states):
    timings = []
    _add_timing(timings, filled_group(states))
    default = [t for t in timings if t.when is None]
    assert len(default) == 1
    assert sorted(t.when for t in timings if t.when) == ["!B", "B"]
    tables, power = default[0].tables, default[0].power
    for i, slew in enumerate(SMALL_SLEWS):
        for j, load in enumerate(SMALL_LOADS):
            state = slower_state(slew, load)
            tag = 100.0 if state is LOW else 200.0
            assert tables["cell_rise"].values[i][j] == delay_of(state, slew, load)
            assert tables["rise_transition"].values[i][j] == tag + slew
            assert power["rise_power"].values[i][j] == tag / 100.0


def test_conditional_tables_keep_their_own_state():
    timings = []
    _add_timing(timings, filled_group([LOW, HIGH]))
    by_when = {t.when: t for t in timings}
    assert by_when["!B"].tables["cell_rise"].values[0][0] == delay_of(LOW, SMALL_SLEWS[0], SMALL_LOADS[0])
    assert by_when["B"].tables["cell_rise"].values[0][0] == delay_of(HIGH, SMALL_SLEWS[0], SMALL_LOADS[0])
    assert by_when["B"].power["rise_power"].values[0][0] == 2.0
