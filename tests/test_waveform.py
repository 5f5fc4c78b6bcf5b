"""The driver waveform: its shape against its generator's ngspice run, its scaling in the arc deck and in Liberty."""
import math
import subprocess
from pathlib import Path

import numpy
import pytest

from itwire.characterise import driver_edge, libread, waveform

ROOT = Path(__file__).parents[1]
VDD = 0.7


def _points(text):
    pairs = text.split()
    times = numpy.array([float(t.rstrip("p")) for t in pairs[0::2]])
    volts = numpy.array([float(v) for v in pairs[1::2]])
    return times, volts


def _time_at(times, volts, level):
    """The time a monotonic PWL edge crosses level."""
    if volts[-1] < volts[0]:
        volts, level = -volts, -level
    return float(numpy.interp(level, volts, times))


# THE SHAPE
def test_shape_is_its_generator_run_again(tmp_path):
    # SHAPE is rounded to 0.001 of the slew; the run again must give it to that rounding.
    made = driver_edge.shape(tmp_path)
    assert [share for share, _ in made] == [share for share, _ in waveform.SHAPE]
    for (share, tau), (_, held) in zip(made, waveform.SHAPE):
        assert tau == pytest.approx(held, abs=0.0006), share


def test_shape_leaves_its_rail_fast_and_ends_in_a_tail():
    # Against a straight ramp (0.5 at half the swing): the gate's edge is there sooner and ends later.
    taus = dict(waveform.SHAPE)
    assert taus[0.1] == 0.0 and taus[0.9] == 1.0
    assert 0.35 < taus[0.5] < 0.45
    assert taus[1.0] - taus[0.9] > 2 * (taus[0.1] - taus[0.0])
    assert all(b[1] > a[1] for a, b in zip(waveform.SHAPE, waveform.SHAPE[1:]))


# THE DECK'S EDGE
@pytest.mark.parametrize("slew", [5.0, 17.0, 320.0])
def test_rising_edge_spans_the_slew_between_its_thresholds(slew):
    times, volts = _points(waveform.pwl(slew, 5.0, 0.0, VDD))
    assert (times[0], volts[0]) == (5.0, 0.0) and volts[-1] == pytest.approx(VDD)
    assert _time_at(times, volts, 0.9 * VDD) - _time_at(times, volts, 0.1 * VDD) == pytest.approx(slew, rel=1e-5)
    # the 50 % point, worked out from SHAPE: 5 ps + slew x (0.422 + 0.211)
    assert _time_at(times, volts, 0.5 * VDD) == pytest.approx(5.0 + slew * 0.633, rel=1e-5)
    assert times[-1] - times[0] == pytest.approx(waveform.duration(slew), rel=1e-5)


def test_falling_edge_is_the_rising_one_mirrored():
    times, volts = _points(waveform.pwl(20.0, 5.0, VDD, 0.0))
    assert (volts[0], volts[-1]) == (pytest.approx(VDD), pytest.approx(0.0))
    assert _time_at(times, volts, 0.1 * VDD) - _time_at(times, volts, 0.9 * VDD) == pytest.approx(20.0, rel=1e-5)
    assert _time_at(times, volts, 0.5 * VDD) == pytest.approx(5.0 + 20.0 * 0.633, rel=1e-5)


def test_arc_deck_drives_the_pin_with_the_waveform(switch_kit, cases, tmp_path):
    from itwire.characterise.cell import T0_PS, Cell
    cell = Cell(switch_kit, "FAKE_FALL", {"Y": "!A"}, "tt", tmp_path / "cell", netlist=cases / "fake_edges.sp",
                load_range=(0.72, 46.08), area=1.0)
    group = next(g for g in cell.groups if g.output_edge == "fall")
    job = cell.arc_job(group, group.arcs[0], 40.0, [0.36, 0.72])
    line = next(line for line in job.deck.splitlines() if line.startswith("VIN "))
    vdd = cell.corner.vdd
    assert line == f"VIN A 0 PWL(0 0.0 {waveform.pwl(40.0, T0_PS, 0.0, vdd)})"
    assert f"stop when time > {T0_PS + waveform.duration(40.0):.6g}p" in job.deck


# THE LIBERTY GROUP
def _hold_waveform_group(library):
    """The library's one default normalized_driver_waveform spans each row's slew between the slew thresholds."""
    groups = library.find("normalized_driver_waveform")
    assert len(groups) == 1 and "driver_waveform_name" not in groups[0].attributes
    table = libread.table(groups[0])
    assert table.index_1 == [5.0, 320.0] and len(table.values) == 2
    for slew, times in zip(table.index_1, table.values):
        assert numpy.interp(0.9, table.index_2, times) - numpy.interp(0.1, table.index_2, times) == pytest.approx(
            slew, rel=1e-5)
        assert numpy.interp(0.5, table.index_2, times) == pytest.approx(slew * 0.633, rel=1e-4)
        assert times[0] == 0.0


def test_written_liberty_carries_the_waveform(tmp_path):
    from itwire.characterise import liberty
    from itwire.kits import asap7
    liberty.write(tmp_path / "empty.lib", asap7, "R", asap7.corner("tt"), [], "no cells")
    _hold_waveform_group(libread.read(tmp_path / "empty.lib"))


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_committed_liberty_carries_the_waveform(corner):
    _hold_waveform_group(libread.read(ROOT / "lib" / f"itwire_asap7_R_{corner}.lib"))


# THE GENERATOR'S MEASUREMENT
def test_straight_ramp_normalises_to_itself():
    times = numpy.linspace(0.0, 1.0, 1001)
    shape = driver_edge.extended(driver_edge.normalise(times, times))
    for share, tau in shape:
        assert tau == pytest.approx((share - 0.1) / 0.8, abs=1e-9)


def test_exponential_edge_normalises_to_its_closed_form():
    # 1 - exp(-t) reaches share s at -ln(1 - s); its 50 % point lies (ln 2 - ln(1/0.9)) / (ln 10 - ln(1/0.9))
    # = 0.26750 of its 10 to 90 % time after the 10 % point.
    times = numpy.linspace(0.0, 12.0, 120001)
    shape = dict(driver_edge.normalise(times, 1.0 - numpy.exp(-times)))
    assert shape[0.5] == pytest.approx((math.log(2) - math.log(1 / 0.9)) / (math.log(10) - math.log(1 / 0.9)),
                                       abs=1e-6)


def test_edge_that_never_reaches_the_top_share_fails():
    times = numpy.linspace(0.0, 1.0, 101)
    with pytest.raises(driver_edge.EdgeError, match="does not cross 0.98"):
        driver_edge.normalise(times, 0.97 * times)


def test_edge_that_starts_above_the_first_share_fails():
    times = numpy.linspace(0.0, 1.0, 101)
    with pytest.raises(driver_edge.EdgeError, match="does not cross 0.02"):
        driver_edge.normalise(times, 0.05 + 0.95 * times)


@pytest.mark.parametrize("end, fails", [(0.9895, True), (0.9905, False)])
def test_edge_that_ends_off_its_rail_fails(tmp_path, monkeypatch, end, fails):
    # The generator refuses an edge that ends more than 1 % of the swing off its rail; a fake ngspice writes one.
    from itwire.kits import asap7
    vdd = asap7.corner(driver_edge.CORNER).vdd

    def fake_run(command, cwd, **kwargs):
        rising = "output rise" in (Path(cwd) / "edge.sp").read_text()
        times = numpy.linspace(0.0, 4e-10, 4001)
        shares = end * numpy.clip(times / 3e-10, 0.0, 1.0)
        volts = shares * vdd if rising else (1.0 - shares) * vdd
        numpy.savetxt(Path(cwd) / "edge.txt", numpy.column_stack([times, volts]))
        return subprocess.CompletedProcess(command, 0, stdout="", stderr="")

    monkeypatch.setattr(driver_edge.subprocess, "run", fake_run)
    if fails:
        with pytest.raises(driver_edge.EdgeError, match="ends at 0.990 of its swing"):
            driver_edge.shape(tmp_path)
    else:
        assert len(driver_edge.shape(tmp_path)) == len(waveform.SHAPE)


def test_failed_ngspice_run_fails_the_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(driver_edge.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 1, stdout="error", stderr=""))
    with pytest.raises(driver_edge.EdgeError, match="ngspice failed"):
        driver_edge.shape(tmp_path)
