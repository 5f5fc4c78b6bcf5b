import re

import pytest

from itwire import pool as jobpool
from itwire.characterise import cell as cellmodule, liberty
from itwire.characterise.cell import LOAD_FLOOR_FF, PIN_CAP_SLEW_PS, RAMP_PER_SLEW, Cell, CellError, characterise

VDD = 0.7  # tt
LOAD_RANGE = (0.72, 46.08)
RAMP_S = PIN_CAP_SLEW_PS * RAMP_PER_SLEW * 1e-12

# SWITCH_INV and SWITCH_INV_SMALL
RON = 1e3
ROFF = 1e12
C_INT = 3e-15
C_INT_SMALL = 0.3e-15
R_RAIL = 2e9
R_OUT = 10e9

# SWITCH_COUPLED and SWITCH_COUPLED_FAST
C_IN = 0.5e-15
C_M = 1e-15
R_DOWN = 2e3
R_DOWN_FAST = 10.0


def parallel(first, second):
    return first * second / (first + second)


def characterised(kit, netlist, name, folder, load_range=LOAD_RANGE):
    runner = jobpool.Pool(workers=2, cache=folder / "cache", workdir=folder / "runs")
    try:
        cell = Cell(kit, name, {"Y": "!A"}, "tt", folder, netlist=netlist, load_range=load_range, area=1.0)
        return cell, characterise(cell, runner.map)
    finally:
        runner.close()


@pytest.fixture(scope="module")
def inverter(switch_kit, cases, tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    return characterised(switch_kit, cases / "switch_inverter.sp", "SWITCH_INV", folder)


# The hand figures hold where Y follows its switches within the ramp: 2 kohm into 1 fF of coupling and HAND_LOAD_FF
# is a 3 ps time constant against the 50 ps ramp, where the project's own 5.5 fF would make it 13 ps. These cells
# are therefore measured under HAND_LOAD_FF in place of PIN_CAP_LOAD_FF.
HAND_LOAD_FF = 0.36


@pytest.fixture(scope="module")
def coupled(switch_kit, cases, tmp_path_factory):
    folder = tmp_path_factory.mktemp("coupled")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cellmodule, "PIN_CAP_LOAD_FF", HAND_LOAD_FF)
        return characterised(switch_kit, cases / "switch_coupled.sp", "SWITCH_COUPLED", folder)


def first_power(result, name):
    timings = [t for t in result.outputs["Y"]["timing"] if t.when is None and name in t.power]
    assert len(timings) == 1
    table = timings[0].power[name]
    assert (table.index_1[0], table.index_2[0]) == (5.0, LOAD_FLOOR_FF)
    return table.values[0][0]


# INTERNAL ENERGY
# The switches step their current, so the integral of i(VDD) over the run's time points misses a
# share of the switched charge that depends on the maximum step. The check is made at the first grid
# point, where the step is smallest, and C_INT is 3 fF to keep that share small against C_INT V^2.
def test_rising_output_energy_is_internal_cap_only(inverter):
    _, result = inverter
    assert first_power(result, "rise_power") == pytest.approx(C_INT * VDD**2 * 1e15, rel=0.03)


def test_falling_output_draws_no_energy(inverter):
    _, result = inverter
    assert first_power(result, "fall_power") == pytest.approx(0.0, abs=0.01 * C_INT * VDD**2 * 1e15)


def test_rising_output_energy_of_small_internal_cap(switch_kit, cases, tmp_path):
    _, result = characterised(switch_kit, cases / "switch_inverter_small.sp", "SWITCH_INV_SMALL", tmp_path)
    assert first_power(result, "rise_power") == pytest.approx(C_INT_SMALL * VDD**2 * 1e15, rel=0.03)


# LEAKAGE
def test_leakage_by_input_state_in_liberty(inverter, tmp_path):
    cell, result = inverter
    text = liberty.write(tmp_path / "switch.lib", cell.kit, "R", cell.corner, [result], "switch cells")
    found = {when: float(value) for when, value in
             re.findall(r'leakage_power \(\) \{\s*when : "([^"]*)";\s*value : (\S+);', text)}
    pull_up_on = VDD**2 / R_RAIL + VDD**2 / (RON + parallel(R_OUT, ROFF))
    pull_down_on = VDD**2 / R_RAIL + VDD**2 / (ROFF + parallel(R_OUT, RON))
    assert found["!A"] == pytest.approx(pull_up_on * 1e12, rel=0.01)
    assert found["A"] == pytest.approx(pull_down_on * 1e12, rel=0.01)


# PIN CAPACITANCE
def hand_capacitance(load_ff, pull_down):
    """Rise and fall capacitance of A in F.

    The pull-down holds Y off its rail by pull_down * C_M * dV/dt while A ramps, which takes
    C_M^2 * pull_down / ramp off both figures.
    """
    loss = C_M**2 * pull_down / RAMP_S
    rise = C_IN + 2 * C_M - loss
    fall = C_IN + C_M / 2 + parallel(C_M, load_ff * 1e-15) / 2 - loss
    return rise, fall


def test_rise_capacitance_sees_twice_the_coupling(coupled):
    cell, result = coupled
    rise, _ = hand_capacitance(HAND_LOAD_FF, R_DOWN)
    assert result.inputs["A"]["rise_capacitance"] == pytest.approx(rise * 1e15, rel=0.03)


def test_fall_capacitance_sees_floating_output(coupled):
    cell, result = coupled
    _, fall = hand_capacitance(HAND_LOAD_FF, R_DOWN)
    assert result.inputs["A"]["fall_capacitance"] == pytest.approx(fall * 1e15, rel=0.03)


def test_pin_capacitance_does_not_follow_the_grid(switch_kit, cases, tmp_path):
    # The same cell on a load index that starts four times higher: the pin runs' output load is PIN_CAP_LOAD_FF both
    # times, so the capacitances are the same to the last digit.
    found = []
    for number, load_range in enumerate([LOAD_RANGE, (4 * LOAD_RANGE[0], LOAD_RANGE[1])]):
        cell, result = characterised(switch_kit, cases / "switch_coupled.sp", "SWITCH_COUPLED",
                                     tmp_path / str(number), load_range)
        assert cell.loads[1] == load_range[0]
        found.append(result.inputs["A"])
    for key in ("rise_capacitance", "fall_capacitance"):
        assert found[0][key] == found[1][key]


def test_cell_named_for_the_kit_first_load_starts_there(switch_kit, cases, tmp_path):
    kept = Cell(switch_kit, "SWITCH_COUPLED", {"Y": "!A"}, "tt", tmp_path, netlist=cases / "switch_coupled.sp",
                load_range=LOAD_RANGE, area=1.0)
    from_kit = Cell(switch_kit, "SWITCH_COUPLED", {"Y": "!A"}, "tt", tmp_path, netlist=cases / "switch_coupled.sp",
                    load_range=LOAD_RANGE, area=1.0, load_floor=False)
    assert kept.loads[:2] == [LOAD_FLOOR_FF, LOAD_RANGE[0]]
    assert from_kit.loads[0] == LOAD_RANGE[0] and len(from_kit.loads) == 7


def hand_half_swing(resistance):
    """Charge of A up to its 50 % crossing over half the swing, in F, while Y is held at its rail through
    resistance: the coupling moves Y by resistance * C_M * dV/dt, which takes C_M^2 * resistance / ramp off."""
    return C_IN + C_M - C_M**2 * resistance / RAMP_S


@pytest.mark.xfail(strict=True, reason="the switches flip at the 50 % point where the half-swing charge ends: "
                                       "1.712 fF rising and 1.398 fF falling against 1.42 and 1.46 fF from the formula")
@pytest.mark.parametrize("edge, resistance", [("rise", 2 * 2e3), ("fall", R_DOWN)])
def test_timed_capacitance_is_the_half_swing_charge(coupled, edge, resistance):
    # Y follows only after A crosses mid swing, so up to 50 % the coupling counts once; the pull-up is two 2 kohm
    # switches in series
    _, result = coupled
    low, high = result.inputs["A"][f"{edge}_capacitance_range"]
    assert low == high == pytest.approx(hand_half_swing(resistance) * 1e15, rel=0.03)


def test_liberty_carries_the_timed_range(coupled, tmp_path):
    cell, result = coupled
    text = liberty.write(tmp_path / "coupled.lib", cell.kit, "R", cell.corner, [result], "switch cells")
    for edge in ("rise", "fall"):
        low, high = result.inputs["A"][f"{edge}_capacitance_range"]
        found = re.search(rf"{edge}_capacitance_range \((\S+), (\S+)\);", text)
        assert (float(found.group(1)), float(found.group(2))) == (pytest.approx(low, rel=1e-5),
                                                                    pytest.approx(high, rel=1e-5))


def test_rise_and_fall_capacitance_differ(coupled):
    _, result = coupled
    rise, fall = result.inputs["A"]["rise_capacitance"], result.inputs["A"]["fall_capacitance"]
    assert rise > 1.5 * fall
    assert result.inputs["A"]["capacitance"] == rise


@pytest.mark.xfail(strict=True, raises=CellError,
                   reason="the 10 ohm pull-down switches Y as A crosses 50 %, so the falling delay is a few fs "
                          "below zero and shrinks with load, and the rising-with-load check rejects the cell")
def test_pin_capacitance_with_fast_pull_down(switch_kit, cases, tmp_path):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cellmodule, "PIN_CAP_LOAD_FF", HAND_LOAD_FF)
        cell, result = characterised(switch_kit, cases / "switch_coupled_fast.sp", "SWITCH_COUPLED_FAST", tmp_path)
    rise, fall = hand_capacitance(HAND_LOAD_FF, R_DOWN_FAST)
    assert result.inputs["A"]["rise_capacitance"] == pytest.approx(rise * 1e15, rel=0.03)
    assert result.inputs["A"]["fall_capacitance"] == pytest.approx(fall * 1e15, rel=0.03)


# NO STOP IN A RUN'S LAST STEP
def test_no_stop_in_the_last_step_of_a_run(switch_kit, cases, tmp_path):
    # In this row the 17.28 fF run settles at its planned stop. A stop taken there would leave ngspice's pause
    # for the 34.56 fF run, which would end at its initial solution; the deck takes no stop in a run's last
    # maximum step, and every load gets its figures.
    cell = Cell(switch_kit, "SWITCH_COUPLED_FAST", {"Y": "!A"}, "tt", tmp_path / "cell",
                netlist=cases / "switch_coupled_fast.sp", load_range=LOAD_RANGE, area=1.0)
    group = next(g for g in cell.groups if g.output_edge == "rise")
    loads = [0.54, 1.08, 2.16, 4.32, 8.64, 17.28, 34.56]
    pool = jobpool.Pool(workers=1, cache=None, workdir=tmp_path / "runs")
    try:
        points, = pool.map([cell.arc_job(group, group.arcs[0], 120.0, loads)])
    finally:
        pool.close()
    assert len(points) == len(loads)
    assert all(values["delay"] > 0 for values in points.values())
