"""The group without when of a committed Liberty, between its grid points, against ngspice's slowest state."""
from pathlib import Path

import pytest

from itwire import pool as jobpool
from itwire.characterise import grid, libread, measure
from itwire.characterise.cell import Cell
from itwire.kits import asap7
from itwire.spec import read_toml

ROOT = Path(__file__).parents[1]
CELL = "MAJIxp5_ASAP7_75t_R"
SLEW_PS = 320.0
LOAD_FF = 0.5868  # between the grid points 0.36 and 0.72 fF, where the states !A & B and A & !B tie in delay


def group_table(library, cell, pin, related, kind):
    found = []
    for timing in libread.pin(libread.cell(library, cell), pin).find("timing"):
        if timing.attributes.get("related_pin", "").strip('"') == related and "when" not in timing.attributes:
            found += timing.find(kind)
    if len(found) != 1:
        raise AssertionError(f"{cell} {related}->{pin}: {len(found)} {kind} tables without when")
    return libread.table(found[0])


@pytest.fixture(scope="module")
def states(tmp_path_factory):
    """ngspice's (delay, slew) of each side state of C rising to Y falling at ss, at SLEW_PS and LOAD_FF."""
    folder = tmp_path_factory.mktemp("slowest")
    functions = read_toml(ROOT / "spec" / "cells.toml")["cell"]["MAJIxp5"]
    cell = Cell(asap7, CELL, functions, "ss", folder)
    group = next(g for g in cell.groups if g.pin == "C" and g.output_edge == "fall")
    pool = jobpool.Pool(workers=2, cache=None, workdir=folder / "runs")
    try:
        results = pool.map([cell.arc_job(group, arc, SLEW_PS, [LOAD_FF]) for arc in group.arcs])
    finally:
        pool.close()
    found = {}
    for arc, points in zip(group.arcs, results):
        values = next(iter(points.values()))
        point = measure.arc_point(values, cell.corner.vdd, LOAD_FF, False, 0.0, 0.0)
        found[arc.state.when] = (point.delay_ps, point.slew_ps)
    return found


def test_fall_slew_between_grid_points_is_the_greatest_of_the_states(states):
    # The group without when holds the greatest slew of the states at each point, whichever state is slowest in
    # delay (they tie here within a fraction of a picosecond).
    assert set(states) == {"B & !A", "!B & A"}
    greatest = max(states, key=lambda when: states[when][1])
    simulated = states[greatest][1]
    library = libread.read(ROOT / "lib" / "itwire_asap7_R_ss.lib")
    table = group_table(library, CELL, "Y", "C", "fall_transition")
    interpolated = grid.bilinear(table.index_1, table.index_2, table.values, SLEW_PS, LOAD_FF)
    assert not grid.miss(interpolated, simulated, grid.BOUND_PCT, grid.BOUND_PS), (
        f"{interpolated:.3f} ps against {simulated:.3f} ps of {greatest}")


def test_fall_delay_between_grid_points_is_the_slowest_states(states):
    slowest = max(states, key=lambda when: states[when][0])
    library = libread.read(ROOT / "lib" / "itwire_asap7_R_ss.lib")
    table = group_table(library, CELL, "Y", "C", "cell_fall")
    interpolated = grid.bilinear(table.index_1, table.index_2, table.values, SLEW_PS, LOAD_FF)
    assert not grid.miss(interpolated, states[slowest][0], grid.BOUND_PCT, grid.BOUND_PS), (
        f"{interpolated:.3f} ps against {states[slowest][0]:.3f} ps of {slowest}")
