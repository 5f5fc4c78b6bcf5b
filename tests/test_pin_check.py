"""The pin-capacitance check: its deck against a hand calculation, and which rows it gates."""
import math
import types
from pathlib import Path

import pytest

from itwire import pool as jobpool
from itwire.characterise import cell as cellmodule
from itwire.characterise.cell import Cell, CellError, _pin_check
from itwire.characterise import measure
from itwire.characterise.function import every_state, parse, side_states
from itwire.kits import asap7

CASES = Path(__file__).parent / "cases"
FILES = {"CAP_PIN": CASES / "pin_check_cell.sp", "SWITCH_DRV": CASES / "pin_check_driver.sp"}


def ports(name, netlist=None):
    for line in Path(netlist or FILES[name]).read_text().splitlines():
        if line.split()[:2] == [".subckt", name]:
            return line.split()[2:]
    raise AssertionError(name)


KIT = types.SimpleNamespace(
    NAME="nokit", UNITS=asap7.UNITS, SUPPLY_PINS=("VDD", "VSS"), DELAY_PCT=50.0, SLEW_LOW_PCT=10.0,
    SLEW_HIGH_PCT=90.0, corner=asap7.corner, cell_ports=ports,
    cell_netlist=lambda name, netlist=None: Path(netlist or FILES[name]).read_text(),
    cell_name=lambda short, flavour: "SWITCH_DRV", flavour_of=lambda name: "R",
    model_path=lambda corner: CASES / "empty.lib", spiceinit=lambda: "set num_threads=1\n")


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pincheck")
    cell = Cell(KIT, "CAP_PIN", {"Y": "!A"}, "tt", folder, netlist=FILES["CAP_PIN"], load_range=(0.72, 46.08),
                area=1.0, pin_check=True)
    state = side_states(cell.functions["Y"], "A")[0]
    pool = jobpool.Pool(workers=2, cache=None, workdir=folder / "runs")
    jobs = [cell.pincheck_job("A", state, edge, timed_ff, 1.0, 2.0) for edge in ("rise", "fall")
            for timed_ff in (1.0, 2.0)]
    try:
        yield [points["check"] for points in pool.map(jobs)]
    finally:
        pool.close()


def test_driver_delay_into_the_pin_against_a_hand_calculation(checked):
    # The switch flips as its input crosses 50 %, then 10 kohm charges 1 fF: 10 ps x ln 2 = 6.93 ps.
    for values in checked:
        assert values["d_real"] * 1e12 == pytest.approx(10 * math.log(2), rel=0.01)


def test_liberty_value_twice_the_pin_doubles_the_driver_delay(checked):
    rise_same, rise_double, fall_same, fall_double = checked
    for same, double in ((rise_same, rise_double), (fall_same, fall_double)):
        assert same["d_cap"] == pytest.approx(same["d_real"], rel=1e-3)
        assert double["d_cap"] == pytest.approx(2 * double["d_real"], rel=0.01)


def test_half_swing_capacitance_of_a_plain_capacitor(tmp_path):
    # A 1 fF pin takes 0.35 fC up to its 50 % crossing at tt (0.70 V): 1 fF over half the swing, as over the whole.
    cell = Cell(KIT, "CAP_PIN", {"Y": "!A"}, "tt", tmp_path, netlist=FILES["CAP_PIN"], load_range=(0.72, 46.08),
                area=1.0)
    state = side_states(cell.functions["Y"], "A")[0]
    pool = jobpool.Pool(workers=2, cache=None, workdir=tmp_path / "runs")
    try:
        found = [points["pin"] for points in pool.map([cell.pincap_job("A", state, e) for e in ("rise", "fall")])]
    finally:
        pool.close()
    for values, (start, end) in zip(found, ((0.0, 0.7), (0.7, 0.0))):
        assert measure.pin_capacitance(values["q_half"], start, (start + end) / 2) == pytest.approx(1.0, rel=0.01)
        assert measure.pin_capacitance(values["q_in"], start, end) == pytest.approx(1.0, rel=0.01)


# GATING
def fake_cell():
    function = parse("A & B", ["A", "B"])
    states = every_state([function], "B")  # A low blocks B, A high passes it
    cell = types.SimpleNamespace(name="AND", corner=types.SimpleNamespace(name="tt"),
                                 pincheck_job=lambda pin, state, edge, timed, low, high: (pin, state.label, edge,
                                                                                          timed, low, high))
    return cell, states


def driver_ps(ff):
    """The fake driver's delay into a capacitor: 5 ps and 10 ps a fF, bent a little as INVx1's is."""
    return 5.0 + 10.0 * ff - 0.5 * ff**2


def run_with(real):
    """A runner that answers each job with the real pin's delay given for its (pin, state, edge), in ps."""
    def run(jobs):
        return [{"check": {"d_real": real[job[:3]] * 1e-12, "d_cap": driver_ps(job[3]) * 1e-12,
                           "d_low": driver_ps(job[4]) * 1e-12, "d_high": driver_ps(job[5]) * 1e-12}}
                for job in jobs]
    return run


def inputs_with(value, edge="rise"):
    return {"B": {f"{edge}_capacitance_range": (value, value)}}


def keyed(states, edge="rise"):
    return [("B", state, edge, passes) for state, passes in states]


def test_states_that_block_the_pin_are_checked_too():
    cell, states = fake_cell()
    assert [(state.label, passes) for state, passes in states] == [("A0", False), ("A1", True)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_every_state_is_gated(order):
    cell, states = fake_cell()
    states = [states[k] for k in order]
    keys = keyed(states)
    # the mean of 0.4 and 0.6 fF: 9.875 ps into the capacitor, within 10 % of both states
    good = {("B", states[0][0].label, "rise"): 9.2, ("B", states[1][0].label, "rise"): 10.4}
    rows, moves = _pin_check(cell, keys, [0.4, 0.6], inputs_with(0.5), run_with(good))
    assert [(row[2], row[3]) for row in rows] == [(state.label, passes) for state, passes in states]
    assert rows[1][-1] == pytest.approx(100 * (driver_ps(0.5) - good[("B", states[1][0].label, "rise")])
                                        / good[("B", states[1][0].label, "rise")], abs=1e-3)
    assert moves == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_mean_that_leaves_a_state_past_the_bound_moves(order):
    cell, states = fake_cell()
    states = [states[k] for k in order]
    keys = keyed(states)
    # 8.7 and 10.4 ps: into the mean (9.875 ps) the faster state is +13.5 %, so the value moves to where it is +9.5 %
    real = {("B", states[0][0].label, "rise"): 8.7, ("B", states[1][0].label, "rise"): 10.4}
    inputs = inputs_with(0.5)
    rows, moves = _pin_check(cell, keys, [0.35, 0.65], inputs, run_with(real))
    (pin, edge, mean, value), = moves
    assert (pin, edge, mean) == ("B", "rise", 0.5)
    assert driver_ps(value) == pytest.approx(8.7 * 1.095, rel=1e-4)
    assert inputs["B"]["rise_capacitance_range"] == (value, value)
    assert max(abs(row[-1]) for row in rows) == pytest.approx(9.5, abs=1e-2)


def test_states_too_far_apart_for_one_value_fail():
    cell, states = fake_cell()
    real = {("B", states[0][0].label, "rise"): 7.0, ("B", states[1][0].label, "rise"): 9.5}
    with pytest.raises(CellError, match="pin capacitance check over 10 %"):
        _pin_check(cell, keyed(states), [0.2, 0.7], inputs_with(0.45), run_with(real))


@pytest.mark.parametrize("share, fails", [(1.1 * 0.9999, False), (1.1 * 1.0001, True),
                                          (0.9 * 1.0001, False), (0.9 * 0.9999, True)])
def test_row_just_past_the_bound_fails(share, fails):
    # one state, so the value cannot move: the delay into it against the pin's, just inside and just past 10 %
    cell, states = fake_cell()
    keys = keyed(states[:1], "fall")
    real = {("B", states[0][0].label, "fall"): driver_ps(0.4) / share}
    run = run_with(real)
    if fails:
        with pytest.raises(CellError, match="pin capacitance check over 10 %"):
            _pin_check(cell, keys, [0.4], inputs_with(0.4, "fall"), run)
    else:
        assert len(_pin_check(cell, keys, [0.4], inputs_with(0.4, "fall"), run)[0]) == 1


def test_a_range_with_two_ends_is_refused():
    cell, states = fake_cell()
    with pytest.raises(CellError, match="times one value"):
        _pin_check(cell, keyed(states[:1], "fall"), [0.8], {"B": {"fall_capacitance_range": (0.7, 0.8)}},
                   run_with({("B", states[0][0].label, "fall"): 11.0}))


def test_non_positive_driver_delay_fails():
    cell, states = fake_cell()
    with pytest.raises(CellError, match="must be positive"):
        _pin_check(cell, keyed(states[:1], "fall"), [0.8], inputs_with(0.8, "fall"),
                   run_with({("B", states[0][0].label, "fall"): 0.0}))


def test_missing_delay_fails():
    cell, states = fake_cell()
    with pytest.raises(KeyError):
        _pin_check(cell, keyed(states[:1], "fall"), [0.8], inputs_with(0.8, "fall"), lambda jobs: [{"check": {}}])


# TIMED VALUE
@pytest.mark.parametrize("values", [[0.30, 0.50], [0.50, 0.30]])
def test_timed_capacitance_is_the_mean_over_states(values):
    assert measure.delay_capacitance(values) == pytest.approx((0.40, 0.40))


@pytest.mark.parametrize("values", [[], [0.3, float("nan")], [0.3, -0.1], [0.3, 0.0]])
def test_timed_capacitance_refuses_a_missing_or_garbled_state(values):
    with pytest.raises(measure.MeasureError):
        measure.delay_capacitance(values)


def test_bound_is_the_path_bound():
    assert cellmodule.PIN_CHECK_PCT == 10.0
