from dataclasses import dataclass


class MeasureError(Exception):
    pass


ARC_VALUES = ("t_stop", "t_reached", "t_end", "max_step", "delay", "t_low", "t_high", "t_in_mid", "t_out_first",
              "t_out_last", "q_vdd", "v_initial", "v_final", "v_last")
SETTLED_SHARE = 0.01  # of vdd, at the start and the end of the run
STOPPED_SHARE = 0.001  # of vdd: a run stops once its output is this near its rail after the edge
STOP_MATCH = 1e-6  # relative: the last time point against the planned stop, as ngspice prints them
PRINT_V = 1e-6  # ngspice prints a voltage to 7 digits, so a value at the stop level may read a rounding past it
SAME_TIME_S = 1e-14  # two crossing times printed by ngspice that stand for one crossing


@dataclass(frozen=True)
class ArcPoint:
    delay_ps: float
    slew_ps: float
    energy_fj: float


def arc_point(values, vdd, load_ff, output_rises, leak_start_pw, leak_end_pw):
    """Delay at 50 %, 10 to 90 % slew and internal energy of one arc run.

    The run stops once its output has settled within STOPPED_SHARE of its rail, or at its planned stop time. One
    that ended before its planned stop must end there; the energy and the end checks take t_end, just inside the
    last time point (or a maximum step before a planned stop). The slew is the output's own edge: the deck takes
    the far threshold's last crossing, so a coupling dip ahead of the edge is not part of it, and a dip that crosses
    50 % fails on the single crossing.

    Internal energy is the energy drawn from VDD less the leakage of the start state up to the input's 50 %
    crossing, less the leakage of the end state after it, and less what VDD put on the load where it charges
    it. The leakage figures are the operating-point ones of the two input states, because the current at the
    end of the run still holds the last of the output's settling. The load's share is VDD times its charge
    over the output's measured swing, so an output a few mV short of its rail costs nothing.
    """
    for name in ARC_VALUES:
        if name not in values:
            raise MeasureError(f"arc run has no value for {name}")
    if not settled(values["v_initial"], vdd, not output_rises):
        raise MeasureError(f"output at {values['v_initial']:.4g} V does not start at its rail")
    if not settled(values["v_final"], vdd, output_rises):
        raise MeasureError(f"output at {values['v_final']:.4g} V has not settled at the end of the run")
    stop, reached = values["t_stop"], values["t_reached"]
    if not 0 < reached <= stop * (1 + STOP_MATCH):
        raise MeasureError(f"the run's last time point {reached:.6g} s lies outside its planned span to {stop:.6g} s")
    if reached < stop * (1 - STOP_MATCH) and not settled(values["v_last"], vdd, output_rises,
                                                         STOPPED_SHARE + PRINT_V / vdd):
        raise MeasureError(f"the run ended at {reached:.6g} s of a planned {stop:.6g} s with its output at "
                           f"{values['v_last']:.6g} V, not within {STOPPED_SHARE * 100:g} % of its rail")
    t_end, t_mid = values["t_end"], values["t_in_mid"]
    if not 0 < t_mid < t_end:
        raise MeasureError("input mid crossing lies outside the run")
    # The delay may be negative: a fast cell under a slow input edge and a light load switches its output before
    # its input crosses 50 %. It stands where the output crossed 50 % once, in its own sense, inside the run, with
    # its 10, 50 and 90 % thresholds in order.
    delay = values["delay"]
    t_out = t_mid + delay
    first, last = values["t_out_first"], values["t_out_last"]
    if abs(first - last) > SAME_TIME_S:
        raise MeasureError(f"output crossed 50 % more than once ({first:.4g} s and {last:.4g} s)")
    if abs(first - t_out) > SAME_TIME_S:
        raise MeasureError(f"output crossed 50 % at {first:.4g} s against its edge at {t_out:.4g} s")
    if not 0 < t_out < t_end:
        raise MeasureError("output mid crossing lies outside the run")
    slew = abs(values["t_low"] - values["t_high"])
    before, after = (values["t_low"], values["t_high"]) if output_rises else (values["t_high"], values["t_low"])
    if not before < t_out < after:
        raise MeasureError("output crossed its thresholds out of order")
    supply = -values["q_vdd"] * vdd
    leak = (leak_start_pw * t_mid + leak_end_pw * (t_end - t_mid)) * 1e-12
    swing = values["v_final"] - values["v_initial"]
    load = load_ff * 1e-15 * vdd * swing if output_rises else 0.0
    energy = supply - leak - load
    return ArcPoint(delay * 1e12, slew * 1e12, energy * 1e15)


def settled(v_final, vdd, rises, share=SETTLED_SHARE):
    target = vdd if rises else 0.0
    return abs(v_final - target) <= share * vdd


def pin_capacitance(q_in, v_start, v_end):
    """Charge into the pin over its own swing, in fF. q_in is the integral of the source's current."""
    swing = v_end - v_start
    if swing == 0:
        raise MeasureError("pin capacitance needs a swing")
    capacitance = -q_in / swing * 1e15
    if capacitance <= 0:
        raise MeasureError(f"pin charge {q_in:.4g} C has the wrong sign for the swing")
    return capacitance


def delay_capacitance(half_swing_ff):
    """The capacitance that OpenSTA times a pin and edge with, in fF, as the (low, high) ends of its range.

    A driver's 50 % delay is set by the charge that the pin takes up to its own 50 % crossing, while the Miller
    charge of a receiver whose output switches comes mostly after it. Each side state's half-swing charge over half
    the swing gives that state's delay, and one value must serve every state, those that block the pin included, so
    both ends are the mean over the states.
    """
    values = list(half_swing_ff)
    if not values:
        raise MeasureError("a pin capacitance needs at least one side state")
    if not all(value > 0 and value == value for value in values):
        raise MeasureError(f"a half-swing capacitance is not a positive number: {values}")
    mean = sum(values) / len(values)
    return mean, mean


def leakage_power(i_vss, inputs, vdd):
    """Leakage in pW: the power of VDD and the input sources at the operating point.

    VDD's current is taken as the current that returns through VSS and the inputs. The kit's pin networks hold
    resistors of a few milliohms, and across them the solved VDD branch current carries a residual of tens of
    pA, while the VSS and input branches agree between solvers. Currents are ngspice branch currents, positive
    into the source's positive node; inputs maps a pin to (volts, current).
    """
    i_vdd = -(i_vss + sum(current for _, current in inputs.values()))
    power = -vdd * i_vdd - sum(volts * current for volts, current in inputs.values())
    if power <= 0:
        raise MeasureError(f"the cell gives out {-power * 1e12:.4g} pW at its operating point")
    return power * 1e12
