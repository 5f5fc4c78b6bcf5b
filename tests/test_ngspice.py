"""The two ngspice messages that a sound run may print, and their neighbours that must still fail."""
import pytest

from itwire.ngspice import RunError, parse_output

POINTS = ("1.44e-15", "92.16e-15")
VALUES = ("t_stop", "t_reached", "delay")


def _point(label, stop, reached, delay="1.2e-11"):
    return f"point {label}\nt_stop = {stop}\nt_reached = {reached}\ndelay = {delay}\nend point\n"


GOOD = _point("1.44e-15", "2.35e-10", "2.35e-10") + _point("92.16e-15", "1.72375e-09", "1.72375e-09")
# As ngspice 45 printed it for BUFx2_ASAP7_75t_SL at tt, A fall, 92.16 fF (design review, issue of the SL run)
END_OF_RUN = """doAnalyses: TRAN:  Timestep too small; time = 1.72375e-09, timestep = 6.25e-25: trouble with node "xdut.n_m0_g"


tran simulation(s) aborted
Error: incomplete or empty netlist
       or no ".plot", ".print", or ".fourier" lines in batch mode;
no simulations run!
"""
# As ngspice 45 printed it for a pin-capacitance run of AO22x1_ASAP7_75t_SL at tt
GMIN = """Warning: singular matrix:  check node n.xdut.nm5#t

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_sound_run_parses_with_nothing_forgiven():
    found, ended = parse_output(GOOD, POINTS, VALUES)
    assert ended == 0
    assert found["92.16e-15"]["t_stop"] == 1.72375e-09


def test_step_failure_at_a_reached_stop_time_is_forgiven():
    found, ended = parse_output(GOOD + END_OF_RUN, POINTS, VALUES)
    assert ended == 1
    assert found["1.44e-15"]["delay"] == 1.2e-11


def test_step_failure_before_the_stop_time_fails():
    text = GOOD + END_OF_RUN.replace("time = 1.72375e-09", "time = 1.70000e-09")
    with pytest.raises(RunError, match="no point of the run had reached its stop time"):
        parse_output(text, POINTS, VALUES)


def test_step_failure_just_past_the_match_fails():
    # 2e-6 relative off the stop time, twice the match allowed
    text = GOOD + END_OF_RUN.replace("time = 1.72375e-09", "time = 1.72375344750e-09")
    with pytest.raises(RunError, match="reached its stop time"):
        parse_output(text, POINTS, VALUES)


def test_step_failure_where_the_point_stopped_short_fails():
    text = GOOD.replace("t_reached = 1.72375e-09", "t_reached = 1.6e-09") + END_OF_RUN
    with pytest.raises(RunError, match="reached its stop time"):
        parse_output(text, POINTS, VALUES)


def test_step_failure_in_a_deck_without_stop_values_fails():
    text = "point op\ndelay = 1e-11\nend point\n" + END_OF_RUN
    with pytest.raises(RunError, match="reached its stop time"):
        parse_output(text, ("op",), ("delay",))


def test_trailer_alone_fails():
    text = GOOD + END_OF_RUN.split("\n", 1)[1]
    with pytest.raises(RunError, match="aborted"):
        parse_output(text, POINTS, VALUES)


# As ngspice 45 printed it for a playback run of clock3 (BUFx2_ASAP7_75t_R at ff) in the reduce stage
GMIN_INSIDE = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xdrv.n_4_12
Note: Dynamic gmin stepping completed
"""


@pytest.mark.parametrize("text", [GMIN, GMIN_INSIDE], ids=["before the stepping", "inside the stepping"])
def test_singular_matrix_resolved_by_gmin_stepping_is_forgiven(text):
    found, ended = parse_output(text + GOOD, POINTS, VALUES)
    assert ended == 0 and set(found) == set(POINTS)


@pytest.mark.parametrize("text", [
    GMIN.replace("Note: Dynamic gmin stepping completed\n", ""),
    GMIN.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed"),
    GMIN.replace("Note: Starting dynamic gmin stepping\n", ""),
    "Warning: singular matrix:  check node n.xdut.nm5#t\n",
    GMIN_INSIDE.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed"),
    GMIN_INSIDE.replace("Note: Dynamic gmin stepping completed\n", ""),
    GMIN_INSIDE.replace("Warning: singular matrix:  check node xdrv.n_4_12\n",
                        "Warning: singular matrix:  check node xdrv.n_4_12\nWarning: source stepping failed\n"),
], ids=["stepping not completed", "stepping failed", "no stepping", "warning alone", "inside, stepping failed",
        "inside, stepping not completed", "another warning inside"])
def test_singular_matrix_not_resolved_fails(text):
    with pytest.raises(RunError, match="singular|gmin|failed"):
        parse_output(text + GOOD, POINTS, VALUES)
