"""The resistor floor against the kit's own netlist, by a second simulation (design review R4-1)."""
import pytest

from itwire import pool as jobpool
from itwire.characterise import measure
from itwire.characterise.cell import Cell, _load_label
from itwire.kits import asap7

SLEW_PS = 20.0
LOAD_FF = 1.44


def one_point(folder, monkeypatch, floor):
    """BUFx2 R at tt, A rising, at one grid point, with every resistor below floor raised to it."""
    monkeypatch.setattr(asap7, "RESISTOR_FLOOR_OHM", floor)
    monkeypatch.setattr(asap7, "_NETLIST_CACHE", {})
    cell = Cell(asap7, "BUFx2_ASAP7_75t_R", {"Y": "A"}, "tt", folder)
    group = next(g for g in cell.groups if g.output_edge == "rise")
    pool = jobpool.Pool(workers=1, cache=None, workdir=folder / "runs")
    try:
        points = pool.map([cell.arc_job(group, group.arcs[0], SLEW_PS, [LOAD_FF])])[0]
    finally:
        pool.close()
    text = cell.netlist.read_text()
    return measure.arc_point(points[_load_label(LOAD_FF)], cell.corner.vdd, LOAD_FF, True, 0.0, 0.0), text


def test_floor_moves_a_healthy_cell_by_under_a_ten_thousandth(tmp_path, monkeypatch):
    floored, floored_text = one_point(tmp_path / "floored", monkeypatch, 0.01)
    raw, raw_text = one_point(tmp_path / "raw", monkeypatch, 0.0)
    assert " 1e-05" in raw_text and " 1e-05" not in floored_text
    for name in ("delay_ps", "slew_ps"):
        assert getattr(floored, name) == pytest.approx(getattr(raw, name), rel=1e-4)
    # The floor reaches the run: under the driver waveform the delay and slew agree to ngspice's printed digits,
    # and the energy moves in its twelfth.
    assert (floored.delay_ps, floored.slew_ps, floored.energy_fj) != (raw.delay_ps, raw.slew_ps, raw.energy_fj)
