import pytest

from itwire.characterise.grid import GridError, bilinear, geometric, miss, refine

SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 3.0, 7.0]
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 5.0, 9.0],
         [6.0, 11.0, 13.0]]


# INTERPOLATION
@pytest.mark.parametrize("slew, load, hand", [
    (12.5, 2.5, 2.4375),  # first interval of both, u = 0.25, v = 0.75
    (35.0, 4.0, 10.125),  # last interval of both, u = 0.75, v = 0.25
    (40.0, 7.0, 13.0),
])
def test_bilinear_against_hand_figure(slew, load, hand):
    assert bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(hand, abs=1e-9)


@pytest.mark.parametrize("slew, load", [(9.0, 2.0), (41.0, 2.0), (15.0, 0.5), (15.0, 7.5)])
def test_bilinear_outside_index_fails(slew, load):
    with pytest.raises(GridError):
        bilinear(SLEWS, LOADS, TABLE, slew, load)


@pytest.mark.parametrize("values", [TABLE[:2], [TABLE[0], TABLE[1], TABLE[2][:2]]])
def test_bilinear_shape_mismatch_fails(values):
    with pytest.raises(GridError):
        bilinear(SLEWS, LOADS, values, 15.0, 2.0)


# MIDPOINT MISSES
@pytest.mark.parametrize("simulated, error, missed", [
    (100.0, 2.6, True),
    (100.0, 2.4, False),  # over 1 ps, under 2.5 %
    (10.0, 1.1, True),
    (10.0, 0.9, False),  # over 2.5 %, under 1 ps
])
def test_miss_needs_both_limits(simulated, error, missed):
    assert miss(simulated + error, simulated) is missed
    assert miss(simulated - error, simulated) is missed


# REFINEMENT
def test_refine_at_twelve_points_takes_worst_only():
    slews = [float(k) for k in range(12)]
    loads = [10.0 * k for k in range(12)]
    new_slews, new_loads = refine(slews, loads, [(2.0, 2, 3), (5.0, 7, 8)])
    assert new_slews == sorted(slews + [7.5])
    assert new_loads == sorted(loads + [85.0])


def test_refine_at_thirteen_points_adds_nothing():
    slews = [float(k) for k in range(13)]
    loads = [10.0 * k for k in range(13)]
    assert refine(slews, loads, [(5.0, 7, 8), (2.0, 2, 3)]) == (slews, loads)


def test_refine_caps_every_axis():
    slews = [float(k) for k in range(9)]
    loads = [10.0 * k for k in range(9)]
    failing = [(1.0 + i + j, i, j) for i in range(8) for j in range(8)]
    new_slews, new_loads = refine(slews, loads, failing)
    assert len(new_slews) == 13
    assert len(new_loads) == 13


def test_geometric_slew_index():
    assert geometric(5, 320, 7) == [5, 10, 20, 40, 80, 160, 320]
