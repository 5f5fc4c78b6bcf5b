"""The arc deck itself, run in ngspice on fixed PWL output waveforms (tests/cases/fake_edges.sp).

Each fake cell's output falls whatever its load, so the deck's measurements, its step rule and its settled stop can
be held to figures worked from the waveform.
"""
import pytest

from itwire import pool as jobpool
from itwire.characterise import measure, waveform
from itwire.characterise.cell import (FIRST_LOAD_STEP_PS, Cell, CellError, _load_label, check_steps, max_step_ps)

LOADS = [0.36, 0.72, 1.44]
T0_PS = 5.0


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arcdeck")
    pool = jobpool.Pool(workers=2, cache=None, workdir=folder / "runs")
    yield folder, pool
    pool.close()


def run_row(runner, switch_kit, cases, name, slew_ps, halving=False):
    folder, pool = runner
    cell = Cell(switch_kit, name, {"Y": "!A"}, "tt", folder / name, netlist=cases / "fake_edges.sp",
                load_range=(0.72, 46.08), area=1.0)
    group = next(g for g in cell.groups if g.output_edge == "fall")
    arc = group.arcs[0]
    job = cell.arc_job(group, arc, slew_ps, LOADS, halving)
    return cell, job, pool.map([job])[0]


def input_mid_ps(slew_ps):
    """The driver waveform's 50 % point: 0.422 + 0.211 of the slew after its start."""
    return T0_PS + slew_ps * (dict(waveform.SHAPE)[0.5] - waveform.SHAPE[0][1])


# OWN-EDGE SLEW (design review, XOR2x1 R at ss)
@pytest.mark.parametrize("name", ["FAKE_FALL", "FAKE_DIP"])
def test_slew_is_that_of_the_edge(runner, switch_kit, cases, name):
    _, _, points = run_row(runner, switch_kit, cases, name, 20.0)
    for load in LOADS:
        values = points[_load_label(load)]
        found = measure.arc_point(values, 0.7, load, False, 0.0, 0.0)
        # 90 % at 82 ps and 10 % at 98 ps; a first crossing of 90 % would take the dip's at 46.7 ps (51.3 ps).
        assert found.slew_ps == pytest.approx(16.0, abs=0.01)
        assert found.delay_ps == pytest.approx(90.0 - input_mid_ps(20.0), abs=0.01)


def test_dip_across_half_the_swing_fails(runner, switch_kit, cases):
    _, _, points = run_row(runner, switch_kit, cases, "FAKE_DEEP_DIP", 20.0)
    with pytest.raises(measure.MeasureError, match="crossed 50 % more than once"):
        measure.arc_point(points[_load_label(LOADS[0])], 0.7, LOADS[0], False, 0.0, 0.0)


# STEP RULE (design review R4-6 to R4-8)
def printed_steps(points):
    return [points[_load_label(load)]["max_step"] * 1e12 for load in LOADS]


def test_output_slower_than_input_keeps_the_input_step(runner, switch_kit, cases):
    # 5 ps input: input step 0.5 ps; the 16 ps output would allow 0.8 ps, so every load keeps 0.5 ps.
    _, _, points = run_row(runner, switch_kit, cases, "FAKE_FALL", 5.0)
    assert printed_steps(points) == pytest.approx([0.5, 0.5, 0.5])
    check_steps(points, LOADS, 5.0, False, "FAKE_FALL")


def test_output_faster_than_input_sets_the_step(runner, switch_kit, cases):
    # 320 ps input: input step 2 ps; the first load takes 0.5 ps and the later ones 16 ps / 20 = 0.8 ps.
    _, _, points = run_row(runner, switch_kit, cases, "FAKE_FALL", 320.0)
    assert max_step_ps(320.0) == 2.0
    assert printed_steps(points) == pytest.approx([FIRST_LOAD_STEP_PS, 0.8, 0.8], rel=1e-5)
    check_steps(points, LOADS, 320.0, False, "FAKE_FALL")


def test_halving_halves_every_step(runner, switch_kit, cases):
    _, _, points = run_row(runner, switch_kit, cases, "FAKE_FALL", 320.0, halving=True)
    assert printed_steps(points) == pytest.approx([0.25, 0.4, 0.4], rel=1e-5)
    check_steps(points, LOADS, 320.0, True, "FAKE_FALL")


@pytest.mark.parametrize("load, step, wrong", [
    (0, 0.51e-12, "0.51 ps"),     # a first load past its 0.5 ps
    (1, 0.81e-12, "0.81 ps"),     # a later load past the output's share
    (1, 0.79e-12, "0.79 ps"),     # a later load under the rule: the deck did not take the rule's step
    (1, 2e-12, "2 ps"),           # the input-slew step alone
])
def test_step_off_the_rule_fails(runner, switch_kit, cases, load, step, wrong):
    _, _, points = run_row(runner, switch_kit, cases, "FAKE_FALL", 320.0)
    points = {label: dict(values) for label, values in points.items()}
    points[_load_label(LOADS[load])]["max_step"] = step
    with pytest.raises(CellError, match=f"maximum step of {wrong}"):
        check_steps(points, LOADS, 320.0, False, "FAKE_FALL")


def test_loads_out_of_order_fail(runner, switch_kit, cases):
    folder, _ = runner
    cell = Cell(switch_kit, "FAKE_FALL", {"Y": "!A"}, "tt", folder / "order", netlist=cases / "fake_edges.sp",
                load_range=(0.72, 46.08), area=1.0)
    group = cell.groups[0]
    with pytest.raises(CellError, match="must rise"):
        cell.arc_job(group, group.arcs[0], 20.0, [0.72, 0.36])


# SETTLED STOP (design review R4-9)
def test_run_stops_once_settled(runner, switch_kit, cases):
    _, _, points = run_row(runner, switch_kit, cases, "FAKE_FALL", 20.0)
    for load in LOADS:
        values = points[_load_label(load)]
        # 0.1 % of 0.7 V is reached at 99.9 ps; the planned stop lies past 250 ps.
        assert values["t_reached"] == pytest.approx(99.9e-12, abs=1e-12)
        assert values["t_stop"] > 250e-12
        assert values["t_end"] < values["t_reached"]
        assert abs(values["v_last"]) <= 0.7e-3


def test_run_that_never_settles_reaches_its_planned_stop(runner, switch_kit, cases):
    _, _, points = run_row(runner, switch_kit, cases, "FAKE_SHORT", 20.0)
    for load in LOADS:
        values = points[_load_label(load)]
        assert values["t_reached"] == pytest.approx(values["t_stop"], rel=1e-6)
        assert values["v_last"] == pytest.approx(0.002, abs=1e-6)
        measure.arc_point(values, 0.7, load, False, 0.0, 0.0)
