import pytest

from itwire.characterise.cell import CellError, CellResult, Table, Timing
from itwire.characterise.tables import check_rising

SLEWS = [5.0, 40.0]
LOADS = [0.72, 1.44, 2.88]
DELAY = [[12.1, 18.4, 30.2], [20.5, 26.9, 38.8]]
SLEW = [[9.3, 15.0, 27.6], [18.0, 22.4, 33.1]]


def result(delay=DELAY, slew=SLEW, when=None):
    tables = {"cell_fall": Table(SLEWS, LOADS, DELAY), "fall_transition": Table(SLEWS, LOADS, SLEW),
              "cell_rise": Table(SLEWS, LOADS, delay), "rise_transition": Table(SLEWS, LOADS, slew)}
    timing = Timing("A", "positive_unate", when, tables)
    outputs = {"Y": {"function": "A & B", "max_capacitance": LOADS[-1], "timing": [timing]}}
    return CellResult("AND2x2_ASAP7_75t_R", "tt", 0.087, {}, outputs, [], {})


def test_rising_tables_pass():
    check_rising(result())


def test_falling_row_fails_and_is_named():
    with pytest.raises(CellError) as error:
        check_rising(result(delay=[DELAY[0], [18.94, 30.78, 21.27]]))
    message = str(error.value)
    assert "AND2x2_ASAP7_75t_R/tt" in message
    assert "A->Y rise default group cell_rise at input slew 40 ps: 30.78 ps at 1.44 fF, then 21.27 ps at 2.88 fF" \
        in message
    assert "transition" not in message


def test_equal_pair_fails():
    with pytest.raises(CellError, match="14.2 ps at 0.72 fF, then 14.2 ps at 1.44 fF"):
        check_rising(result(delay=[[14.2, 14.2, 30.2], DELAY[1]]))


def test_only_slew_table_falls():
    with pytest.raises(CellError, match="A->Y rise when B rise_transition at input slew 5 ps") as error:
        check_rising(result(slew=[[9.3, 8.8, 27.6], SLEW[1]], when="B"))
    assert "cell_rise" not in str(error.value)


def test_fall_in_last_interval():
    with pytest.raises(CellError, match="33.1 ps at 1.44 fF, then 32.9 ps at 2.88 fF"):
        check_rising(result(delay=[DELAY[0], [20.5, 33.1, 32.9]]))
