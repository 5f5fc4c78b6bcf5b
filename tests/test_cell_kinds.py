import itertools
import tomllib
from pathlib import Path

import pytest

from itwire.characterise.cell import ArcGroup, _add_timing
from itwire.characterise.function import parse, side_states
from itwire.characterise.measure import ArcPoint

CELLS = tomllib.loads((Path(__file__).parents[1] / "spec" / "cells.toml").read_text())["cell"]
SLEWS = [5.0, 20.0, 80.0]
LOADS = [1.0, 4.0, 16.0]
ARCS = [(cell, output, pin) for cell, outputs in sorted(CELLS.items()) for output, text in outputs.items()
        for pin in parse(text).inputs]


def delay(rank, count, slew, load):
    # each state is the slowest somewhere on the grid: rank k leads where the point's index sum is k, modulo count
    lead = (SLEWS.index(slew) + LOADS.index(load)) % count == rank
    return 10.0 + slew + load + (5.0 if lead else 0.0)


def filled(states, edge):
    group = ArcGroup("Y", "A", edge, states, SLEWS, LOADS)
    for rank, arc in enumerate(sorted(group.arcs, key=lambda a: a.state.label)):
        for slew in SLEWS:
            for load in LOADS:
                arc.points[(slew, load)] = ArcPoint(delay(rank, len(states), slew, load), 100.0 * rank + slew,
                                                    float(rank))
    return group


# WHEN STRINGS AGAINST THE FUNCTION
@pytest.mark.parametrize("cell, output, pin", ARCS)
def test_when_strings_make_the_output_follow_the_pin(cell, output, pin):
    function = parse(CELLS[cell][output])
    states = side_states(function, pin)
    assert states
    for state in states:
        condition = parse(state.when, function.inputs) if state.when else None
        for levels in itertools.product((False, True), repeat=len(function.inputs)):
            vector = dict(zip(function.inputs, levels))
            if condition is not None and not condition(vector):
                continue
            low, high = function({**vector, pin: False}), function({**vector, pin: True})
            assert low != high
            assert high == (state.sense == "positive_unate")


@pytest.mark.parametrize("cell, output, pin", ARCS)
def test_states_cover_every_sensitising_vector(cell, output, pin):
    function = parse(CELLS[cell][output])
    whens = [parse(s.when, function.inputs) if s.when else (lambda v: True) for s in side_states(function, pin)]
    for levels in itertools.product((False, True), repeat=len(function.inputs)):
        vector = dict(zip(function.inputs, levels))
        follows = function({**vector, pin: False}) != function({**vector, pin: True})
        assert sum(bool(w(vector)) for w in whens) == (1 if follows else 0)


# WORST OF THE STATES FOR EVERY CELL KIND
@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("cell, output, pin", ARCS)
def test_default_group_holds_the_worst_of_the_states(cell, output, pin, order):
    states = side_states(parse(CELLS[cell][output]), pin)
    if order == "reverse":
        states = states[::-1]
    group = filled(states, "rise")
    timings = []
    _add_timing(timings, group)
    default = [t for t in timings if t.when is None]
    if len({s.sense for s in states}) > 1:
        assert default == []
        assert len(timings) == len(states)
        return
    assert len(default) == 1
    by_label = {arc.state.label: arc for arc in group.arcs}
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            points = [arc.points[(slew, load)] for arc in by_label.values()]
            # the greatest slew and energy belong to the last state, the greatest delay to a rotating one
            assert default[0].tables["cell_rise"].values[i][j] == max(p.delay_ps for p in points)
            assert default[0].tables["rise_transition"].values[i][j] == max(p.slew_ps for p in points)
            assert default[0].power["rise_power"].values[i][j] == max(p.energy_fj for p in points)


def test_every_state_leads_somewhere_on_the_grid():
    for count in (2, 3):
        leaders = {max(range(count), key=lambda rank: delay(rank, count, s, l)) for s in SLEWS for l in LOADS}
        assert leaders == set(range(count))
