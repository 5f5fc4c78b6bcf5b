import pytest

from itwire.characterise.measure import MeasureError, arc_point, leakage_power, pin_capacitance

VDD = 0.7
LOAD_FF = 2.0


def run_values(output_rises, delay=12e-12):
    t_out = 0.2e-9 + delay
    t_low, t_high = (t_out - 7e-12, t_out + 8e-12) if output_rises else (t_out + 8e-12, t_out - 7e-12)
    return {"t_stop": 1.0005e-9, "t_reached": 1.0005e-9, "t_end": 1e-9, "max_step": 0.5e-12, "delay": delay,
            "t_low": t_low, "t_high": t_high, "t_in_mid": 0.2e-9, "t_out_first": t_out, "t_out_last": t_out,
            "q_vdd": -10e-15, "v_initial": 0.0 if output_rises else VDD, "v_final": VDD if output_rises else 0.0,
            "v_last": VDD if output_rises else 0.0}


LEAK_START_PW = 1e6  # 1 uA at 0.7 V, so the leakage share is large enough to see
LEAK_END_PW = 2e6


def point(values, output_rises, start=LEAK_START_PW, end=LEAK_END_PW):
    return arc_point(values, VDD, LOAD_FF, output_rises, start, end)


# ARC POINTS
@pytest.mark.parametrize("output_rises", [True, False])
def test_delay_and_slew(output_rises):
    result = point(run_values(output_rises), output_rises)
    assert result.delay_ps == pytest.approx(12.0, rel=1e-12)
    assert result.slew_ps == pytest.approx(15.0, rel=1e-12)


# Supply 0.7 V x 10 fC = 7 fJ. Leakage 1 uW x 0.2 ns before the input's mid crossing and 2 uW x 0.8 ns
# after it = 1.8 fJ. Load 2 fF x 0.7 V x 0.7 V = 0.98 fJ, only when VDD charges it.
@pytest.mark.parametrize("output_rises, hand", [(True, 7.0 - 1.8 - 0.98), (False, 7.0 - 1.8)])
def test_internal_energy(output_rises, hand):
    assert point(run_values(output_rises), output_rises).energy_fj == pytest.approx(hand, rel=1e-9)


def test_leakage_is_split_at_input_mid_crossing():
    result = point(run_values(False), False, start=LEAK_END_PW, end=LEAK_START_PW)
    assert result.energy_fj == pytest.approx(7.0 - 0.4 - 0.8, rel=1e-9)


def test_load_share_follows_the_measured_swing():
    # 5 mV short of the rail is still settled, and the load takes 2 fF x 0.7 V x 0.695 V
    values = run_values(True)
    values["v_final"] = VDD - 0.005
    assert point(values, True).energy_fj == pytest.approx(7.0 - 1.8 - 2 * 0.7 * 0.695, rel=1e-9)


def test_unsettled_output_fails():
    values = run_values(True)
    values["v_final"] = 0.6
    with pytest.raises(MeasureError):
        point(values, True)


@pytest.mark.parametrize("output_rises", [True, False])
def test_slew_thresholds_in_wrong_order_fail(output_rises):
    values = run_values(output_rises)
    values["t_low"], values["t_high"] = values["t_high"], values["t_low"]
    with pytest.raises(MeasureError):
        point(values, output_rises)


# PIN CAPACITANCE
@pytest.mark.parametrize("q_in, start, end", [(-0.35e-15, 0.0, VDD), (0.35e-15, VDD, 0.0)])
def test_pin_capacitance_both_swings(q_in, start, end):
    assert pin_capacitance(q_in, start, end) == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("q_in, start, end", [(0.0, 0.0, VDD), (0.35e-15, 0.0, VDD), (-0.35e-15, VDD, 0.0)])
def test_pin_capacitance_without_charge_fails(q_in, start, end):
    with pytest.raises(MeasureError):
        pin_capacitance(q_in, start, end)


# LEAKAGE
def test_leakage_power():
    # 10 nA from VDD to VSS, and the input at VDD sinks 1 nA into the cell that also leaves through VSS
    power = leakage_power(11e-9, {"A": (VDD, -1e-9)}, VDD)
    assert power == pytest.approx((VDD * 10e-9 + VDD * 1e-9) * 1e12, rel=1e-12)


def test_leakage_power_given_out_fails():
    with pytest.raises(MeasureError):
        leakage_power(-1e-9, {"A": (0.0, 0.0)}, VDD)


# NEGATIVE DELAYS
@pytest.mark.parametrize("output_rises", [True, False])
def test_sound_negative_delay_stands(output_rises):
    # MAJIxp5_ASAP7_75t_SL at tt gave down to -11 ps at 320 ps input slew and light loads
    assert point(run_values(output_rises, delay=-4.1e-12), output_rises).delay_ps == pytest.approx(-4.1, rel=1e-9)


@pytest.mark.parametrize("gap, sound", [(0.9e-14, True), (1.1e-14, False)])
def test_second_output_crossing(gap, sound):
    values = run_values(False, delay=-4.1e-12)
    values["t_out_last"] += gap
    if sound:
        point(values, False)
    else:
        with pytest.raises(MeasureError, match="more than once"):
            point(values, False)


def test_output_crossing_elsewhere_than_its_edge_fails():
    # first and last agree, but the delay's own crossing is another one: the edge crossed back
    values = run_values(True, delay=-4.1e-12)
    values["t_out_first"] = values["t_out_last"] = values["t_in_mid"] + 30e-12
    with pytest.raises(MeasureError, match="against its edge"):
        point(values, True)


@pytest.mark.parametrize("output_rises", [True, False])
def test_mid_crossing_outside_its_slew_thresholds_fails(output_rises):
    values = run_values(output_rises, delay=-4.1e-12)
    values["t_low"] -= 20e-12
    values["t_high"] -= 20e-12
    with pytest.raises(MeasureError, match="out of order"):
        point(values, output_rises)


@pytest.mark.parametrize("output_rises", [True, False])
def test_output_off_its_start_rail_fails(output_rises):
    values = run_values(output_rises, delay=-4.1e-12)
    values["v_initial"] = 0.02 * VDD if output_rises else 0.98 * VDD
    with pytest.raises(MeasureError, match="does not start at its rail"):
        point(values, output_rises)


# SETTLED STOP
def stopped_early(output_rises, off_rail):
    """A run that a stop condition ended at 0.5 ns of a planned 1.0005 ns, its output off_rail volts from its rail."""
    values = run_values(output_rises)
    values["t_reached"], values["t_end"] = 0.5e-9, 0.4995e-9
    values["v_last"] = VDD - off_rail if output_rises else off_rail
    values["v_final"] = values["v_last"]
    return values


@pytest.mark.parametrize("output_rises", [True, False])
def test_early_stop_within_its_share_stands(output_rises):
    # 0.1 % of 0.7 V is 0.7 mV; 0.69 mV off the rail is inside it.
    assert point(stopped_early(output_rises, 0.69e-3), output_rises).delay_ps == pytest.approx(12.0)


@pytest.mark.parametrize("output_rises", [True, False])
def test_early_stop_past_its_share_fails(output_rises):
    # 0.71 mV is past 0.1 % (and its 1 uV print allowance), though well inside the 1 % end check.
    with pytest.raises(MeasureError, match="not within 0.1 % of its rail"):
        point(stopped_early(output_rises, 0.71e-3), output_rises)


def test_output_far_off_its_rail_at_the_planned_stop_still_stands():
    # A run that reached its planned stop is held only to the 1 % end check.
    values = run_values(True)
    values["v_last"] = values["v_final"] = VDD - 5e-3
    assert point(values, True).delay_ps == pytest.approx(12.0)


def test_last_point_past_the_planned_stop_fails():
    values = run_values(True)
    values["t_reached"] = 1.0006e-9
    with pytest.raises(MeasureError, match="outside its planned span"):
        point(values, True)


def test_missing_last_voltage_fails():
    values = run_values(True)
    del values["v_last"]
    with pytest.raises(MeasureError, match="no value for v_last"):
        point(values, True)
