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


# As ngspice 45 printed it for the pin check of AO22x2_ASAP7_75t_R at ss, B1 fall with A1 low, A2 and B2 high
SOURCE_STEPPED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""


def test_operating_point_completed_by_source_stepping_is_forgiven():
    found, ended = parse_output(SOURCE_STEPPED + GOOD, POINTS, VALUES)
    assert ended == 0 and set(found) == set(POINTS)


@pytest.mark.parametrize("text", [
    SOURCE_STEPPED.replace("Note: Source stepping completed\n", ""),
    SOURCE_STEPPED.replace("Note: Source stepping completed", "Warning: Source stepping failed"),
    SOURCE_STEPPED.replace("Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n", ""),
    SOURCE_STEPPED.replace("Note: Starting source stepping\n", "Warning: singular matrix:  check node n.y\n"
                                                               "Note: Starting source stepping\n"),
    "Warning: Dynamic gmin stepping failed\n",
], ids=["not completed", "source stepping failed", "no true gmin stepping", "another warning inside",
        "failure alone"])
def test_source_stepping_out_of_its_form_fails(text):
    with pytest.raises(RunError, match="gmin|failed|singular|source"):
        parse_output(text + GOOD, POINTS, VALUES)


# SETTLED STOPS
# As ngspice 45 printed them for INVx2_ASAP7_75t_R at tt, A fall, 7.5 ps: the tenth condition of the run
STOP = """10: condition met: stop  when v(y) > 0.6993
doAnalyses: pause requested

tran simulation interrupted
"""
# As ngspice 45 printed it for XOR2xp5_ASAP7_75t_R at ff, A rise with B low, after a gmin-stepped operating point
STOP_AFTER_GMIN = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
1 : condition met: stop  when v(y) > 0.76923
doAnalyses: Too many iterations without convergence

tran simulation interrupted
"""


def _stopped(stop, reached):
    return _point("1.44e-15", stop, reached) + _point("92.16e-15", "1.72375e-09", "1.72375e-09")


@pytest.mark.parametrize("lines", [STOP, STOP_AFTER_GMIN])
def test_settled_stop_is_forgiven(lines):
    found, ended = parse_output(lines + _stopped("7e-10", "2.1e-10"), POINTS, VALUES)
    assert ended == 0
    assert found["1.44e-15"]["t_reached"] == 2.1e-10


@pytest.mark.parametrize("lines, wrong", [
    (STOP.replace("pause requested", "Too many iterations without convergence"), "Too many iterations"),
    (STOP.replace("10: condition met", "10: condition unmet"), "pause requested"),
    (STOP.replace("tran simulation interrupted\n", ""), "pause requested"),
    (STOP.replace("doAnalyses: pause requested\n", ""), "interrupted"),
    (STOP.replace("\ntran simulation interrupted", "\nError: tran simulation interrupted"), "pause requested"),
    (STOP_AFTER_GMIN.replace("Note: Dynamic gmin stepping completed\n", ""), "Too many iterations"),
    (STOP_AFTER_GMIN.replace("completed\n", "completed\nWarning: singular matrix:  check node y\n"),
     "singular matrix"),
    ("doAnalyses: pause requested\ntran simulation interrupted\n", "pause requested"),
])
def test_stop_lines_out_of_their_form_fail(lines, wrong):
    with pytest.raises(RunError, match=wrong):
        parse_output(lines + _stopped("7e-10", "2.1e-10"), POINTS, VALUES)


# Design review R4-9: a step failure is forgiven only at the planned stop, printed apart from the last time point
STEP_AT = END_OF_RUN.replace("time = 1.72375e-09", "time = {time}")


def test_step_failure_where_a_run_stopped_short_of_its_plan_fails():
    text = _point("1.44e-15", "7e-10", "2.1e-10") + _point("92.16e-15", "1.72375e-09", "1.6e-09")
    with pytest.raises(RunError, match="reached its stop time"):
        parse_output(text + STEP_AT.format(time="2.1e-10"), POINTS, VALUES)


def test_step_failure_at_the_planned_stop_is_forgiven():
    text = _point("1.44e-15", "7e-10", "7e-10") + _point("92.16e-15", "1.72375e-09", "1.6e-09")
    assert parse_output(text + STEP_AT.format(time="7e-10"), POINTS, VALUES)[1] == 1


# Design review R4-10: the parser's version is the hash of its whole module
def test_parser_version_follows_every_line_of_the_module(tmp_path):
    import importlib.util
    import itwire.ngspice as module
    source = open(module.__file__).read()
    versions = []
    for text in (source, source.replace("STOP_MATCH = 1e-6", "STOP_MATCH = 2e-6"),
                 source + "\n# a comment at the end\n"):
        path = tmp_path / f"copy{len(versions)}.py"
        path.write_text(text)
        spec = importlib.util.spec_from_file_location(f"parser_copy{len(versions)}", path)
        copy = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(copy)
        versions.append(copy.PARSER_VERSION)
    assert versions[0] == module.PARSER_VERSION
    assert len(set(versions)) == 3
