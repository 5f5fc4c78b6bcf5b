import pytest
from nodal import nodal_moments

from itwire.nets.rc import Capacitor, Resistor
from itwire.reduce import ReduceError, elmore


def uniform_line(kohm, ff, count):
    """A wire of total R and C from node w0 to w{count} in pi sections."""
    resistors = [Resistor(f"w{k}", f"w{k + 1}", kohm / count, "M2") for k in range(count)]
    capacitors = [Capacitor(f"w{k}", ff / count / 2, "M2") for k in range(count)]
    capacitors += [Capacitor(f"w{k + 1}", ff / count / 2, "M2") for k in range(count)]
    return resistors, capacitors


@pytest.mark.parametrize("count", [1, 3, 7])
def test_uniform_line_with_load(count):
    kohm, ff, load = 1.3, 2.9, 0.55
    resistors, capacitors = uniform_line(kohm, ff, count)
    delay = elmore(resistors, capacitors, "w0", {f"w{count}": load})
    assert delay[f"w{count}"] == pytest.approx(kohm * ff / 2 + kohm * load, rel=1e-12)


# BRANCHED TREE
TREE = [Resistor("d", "a", 0.11, "via"), Resistor("a", "b", 0.73, "M2"), Resistor("b", "c", 0.29, "M2"),
        Resistor("a", "e", 1.37, "M3"), Resistor("e", "f", 0.05, "M3"), Resistor("e", "g", 0.61, "M3"),
        Resistor("g", "h", 0.017, "via")]
TREE_C = [Capacitor("a", 0.21, "M2"), Capacitor("b", 0.47, "M2"), Capacitor("c", 0.13, "M2"),
          Capacitor("e", 0.83, "M3"), Capacitor("f", 0.09, "M3"), Capacitor("g", 0.38, "M3")]
TREE_LOADS = {"c": 0.55, "f": 1.02, "h": 0.61}


def test_branched_tree_against_nodal_solve():
    delay = elmore(TREE, TREE_C, "d", TREE_LOADS)
    expected = nodal_moments(TREE, TREE_C, "d", TREE_LOADS)[0]
    assert set(delay) == set(expected) | {"d"} and delay["d"] == 0.0
    for node, value in expected.items():
        assert delay[node] == pytest.approx(value, rel=1e-9), node
    assert len({round(value, 9) for value in expected.values()}) == len(expected)


def test_loop_fails():
    with pytest.raises(ReduceError, match="loop"):
        elmore(TREE + [Resistor("c", "f", 0.4, "M2")], TREE_C, "d", TREE_LOADS)


def test_floating_node_fails():
    with pytest.raises(ReduceError, match="do not reach the root"):
        elmore(TREE + [Resistor("x", "y", 0.4, "M2")], TREE_C, "d", TREE_LOADS)
