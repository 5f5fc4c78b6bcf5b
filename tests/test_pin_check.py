"""The pin-capacitance check: its deck against a hand calculation, and which rows it gates."""
import math
import types
from pathlib import Path

import pytest

from itwire import pool as jobpool
from itwire.characterise import cell as cellmodule
from itwire.characterise.cell import Cell, CellError, _pin_check
from itwire.characterise.function import parse, side_states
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
    jobs = [cell.pincheck_job("A", state, edge, liberty_ff) for edge in ("rise", "fall") for liberty_ff in (1.0, 2.0)]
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


# GATING
def fake_cell():
    function = parse("A ^ B", ["A", "B"])
    states = side_states(function, "B")
    cell = types.SimpleNamespace(name="XOR", corner=types.SimpleNamespace(name="tt"),
                                 pincheck_job=lambda pin, state, edge, liberty_ff: (pin, state.label, edge))
    return cell, states


def run_with(delays):
    """A runner that answers each job with the driver delays given for its (pin, state, edge), in ps."""
    def run(jobs):
        return [{"check": {"d_real": delays[job][0] * 1e-12, "d_cap": delays[job][1] * 1e-12}} for job in jobs]
    return run


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_only_the_state_of_the_liberty_value_is_gated(order):
    cell, states = fake_cell()
    first, second = (states[k] for k in order)
    keys = [("B", first, "rise"), ("B", second, "rise")]
    measured = [0.95, 0.70]  # the first listed state holds the Liberty value
    inputs = {"B": {"rise_capacitance": 0.95}}
    delays = {("B", first.label, "rise"): (11.5, 12.0), ("B", second.label, "rise"): (11.0, 12.4)}
    rows = _pin_check(cell, keys, measured, inputs, run_with(delays))
    assert [(row[2], row[3]) for row in rows] == [(first.label, True), (second.label, False)]
    assert rows[1][-1] == pytest.approx(100 * (12.4 - 11.0) / 11.0, abs=1e-3)


@pytest.mark.parametrize("cap, fails", [(11.0 * 1.1 * 0.9999, False), (11.0 * 1.1 * 1.0001, True),
                                        (11.0 * 0.9 * 1.0001, False), (11.0 * 0.9 * 0.9999, True)])
def test_gated_row_just_past_the_bound_fails(cap, fails):
    cell, states = fake_cell()
    keys = [("B", states[0], "fall")]
    delays = {("B", states[0].label, "fall"): (11.0, cap)}
    run = run_with(delays)
    if fails:
        with pytest.raises(CellError, match="pin capacitance check over 10 %"):
            _pin_check(cell, keys, [0.8], {"B": {"fall_capacitance": 0.8}}, run)
    else:
        assert _pin_check(cell, keys, [0.8], {"B": {"fall_capacitance": 0.8}}, run)[0][3] is True


def test_non_positive_driver_delay_fails():
    cell, states = fake_cell()
    keys = [("B", states[0], "fall")]
    with pytest.raises(CellError, match="must be positive"):
        _pin_check(cell, keys, [0.8], {"B": {"fall_capacitance": 0.8}},
                   run_with({("B", states[0].label, "fall"): (0.0, 1.0)}))


def test_missing_delay_fails():
    cell, states = fake_cell()
    keys = [("B", states[0], "fall")]
    with pytest.raises(KeyError):
        _pin_check(cell, keys, [0.8], {"B": {"fall_capacitance": 0.8}}, lambda jobs: [{"check": {}}])


def test_bound_is_the_path_bound():
    assert cellmodule.PIN_CHECK_PCT == 10.0
