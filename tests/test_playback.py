import math
from pathlib import Path

import pytest

from itwire import corners, playback, reduce
from itwire.characterise import libread, measure
from itwire.kits import asap7
from itwire.nets import description, rc, spice
from itwire.nets.description import Net, Pin
from itwire.pool import Job, Pool

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "spec" / "asap7_layers.toml"
LIB_TT = ROOT / "lib" / "itwire_asap7_R_tt.lib"
INVERTER = "INVx1_ASAP7_75t_R"
SLEW_PS = 40.0
SINK_FF = 0.5


# GATE
@pytest.mark.parametrize("pi, tree, inside", [
    (105.1, 100.0, False), (94.9, 100.0, False), (104.9, 100.0, True), (95.1, 100.0, True),
    (12.1, 10.0, False), (7.9, 10.0, False), (11.9, 10.0, True), (8.1, 10.0, True),
])
def test_gate_limits(pi, tree, inside):
    assert playback.within(pi, tree) is inside


@pytest.mark.parametrize("first, second, inside", [
    (105.1, 100.0, False), (100.0, 105.1, True),  # 5 % of 105.1 is 5.255 ps
    (94.9, 100.0, False), (100.0, 94.9, False),
    (12.1, 10.0, False), (10.0, 12.1, False),
    (11.9, 10.0, True), (10.0, 11.9, True),
])
def test_gate_takes_the_second_figure_as_reference(first, second, inside):
    # The 5 % limit is a share of the second figure and the 2 ps limit is symmetric, so the tree delay must
    # go second.
    assert playback.within(first, second) is inside


# NGSPICE
@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("playback")
    pool = Pool(workers=1, cache=folder / "cache", workdir=folder / "runs")
    yield pool
    pool.close()


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    path = tmp_path_factory.mktemp("driver") / f"{INVERTER}.sp"
    path.write_text(asap7.cell_netlist(INVERTER))
    return path


def pi_job(pi, inverter, edge="rise"):
    net = description.read(CASES / "net_bend.toml")
    return playback.playback_job(asap7, libread.read(LIB_TT), net, asap7.corner("tt"), corners.NOMINAL, "pi", edge,
                                 None, inverter, pi, {}, SLEW_PS)


def lumped(job, ff):
    """The same deck with its pi load swapped for one capacitor on the driver pin."""
    lines = [line for line in job.deck.splitlines() if not line.startswith(("CNEAR", "RPI", "CFAR"))]
    lines.insert(lines.index(next(line for line in lines if line.startswith("XDRV"))) + 1, f"CLOAD DRV 0 {ff}f")
    return Job(f"{job.name} lumped", "\n".join(lines) + "\n", job.spiceinit, job.includes, job.points, job.values)


def test_pi_playback_against_lumped_load(runner, inverter):
    pi = (1.0, 0.5, 2.0)
    job, _ = pi_job(pi, inverter)
    for line in ("CNEAR DRV 0 1f", "RPI DRV FAR 500", "CFAR FAR 0 2f"):
        assert line in job.deck.splitlines()

    tiny, _ = pi_job((1.0, 1e-4, 2.0), inverter)
    delay = runner.run(job)["rise"]["delay"]
    shorted = runner.run(tiny)["rise"]["delay"]
    whole = runner.run(lumped(job, 3.0))["rise"]["delay"]

    # At 0.5 kohm the pi is about 2 % faster than the lumped load here, and doubling R about doubles that,
    # so the limit is set at 3 %.
    assert shorted == pytest.approx(whole, rel=1e-3)
    assert 0.97 * whole < delay < whole


def test_rising_input_of_inverter_times_falling_output(runner, inverter):
    job, rises = pi_job((1.0, 0.5, 2.0), inverter, "rise")
    assert rises is False
    assert "targ v(DRV) val=0.35 fall=1" in job.deck
    values = runner.run(job)["rise"]
    assert measure.settled(values["v_final"], asap7.corner("tt").vdd, False)
    assert values["t_high"] < values["t_low"]


# ELMORE BOUND
def test_step_delay_within_elmore_bound(tmp_path, runner):
    net = description.read(CASES / "net_branch.toml")
    spec = corners.read_spec(SPEC)
    layer_rc, vias = asap7.layer_rc()
    netlist = tmp_path / "nominal.sp"
    spice.write(netlist, [net], corners.NOMINAL, spec, layer_rc, vias, "test")
    caps = {p.node: SINK_FF for p in net.sinks}
    network = rc.build(net, corners.factors(corners.NOMINAL, spec), layer_rc, vias)
    delays = reduce.elmore(network.resistors, network.capacitors, network.root, caps)
    elmore = [delays[p.node] for p in net.sinks]

    job, _ = playback.step_job(net, corners.NOMINAL, netlist.resolve(), caps, max(elmore))
    values = runner.run(job)["step"]
    for k, bound in enumerate(elmore):
        step = (values[f"d_s{k}"] - values["t_in"]) * 1e12
        assert bound / 3 <= step <= bound, k


def test_step_delay_of_one_pi_section(tmp_path, runner):
    # 1 kohm with 2 fF at each end, driven by the ideal step at its near end
    kohm, half_ff = 1.0, 2.0
    netlist = tmp_path / "pi.sp"
    netlist.write_text("* one pi section\n.subckt rc_pi pi_p0 pi_p1\nR_M2_1 pi_p0 pi_p1 1000\n"
                       "C_M2_1 pi_p0 0 2e-15\nC_M2_2 pi_p1 0 2e-15\n.ends\n")
    net = Net("pi", "data", "t", 10.0, ("M2", "M3"),
              pins=[Pin("d_pi", INVERTER, "Y", "output", "p0", 0.0, 0.0),
                    Pin("s_pi_0", INVERTER, "A", "input", "p1", 1.0, 0.0)])
    elmore = kohm * (half_ff + SINK_FF)

    job, _ = playback.step_job(net, corners.NOMINAL, netlist.resolve(), {"p1": SINK_FF}, elmore)
    values = runner.run(job)["step"]
    assert (values["d_s0"] - values["t_in"]) * 1e12 == pytest.approx(math.log(2) * elmore, rel=0.01)


# REPORT
def comparison(net, tree_delay, pi_delay, tree_slew, pi_slew):
    return {"net": net, "corner": "tt", "layer_corner": corners.NOMINAL, "edge": "rise",
            "tree_delay_ps": tree_delay, "pi_delay_ps": pi_delay, "tree_slew_ps": tree_slew, "pi_slew_ps": pi_slew,
            "delay_ok": True, "slew_ok": True}


ELMORE_ROW = {"net": "up", "layer_corner": "nominal", "sink": "s/A", "elmore_ps": 3.0, "ngspice_ps": 2.0,
              "bound_ok": True}


def summary(rows, elmore=(ELMORE_ROW,)):
    return {"note": "test", "rows": len(rows), "corners": 1, "playback": rows, "elmore": list(elmore),
            "runs": 2 * len(rows)}


def table(path):
    """Cells of each net's row in the playback table."""
    found = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("net", "---"):
            found[cells[0]] = cells[1:]
    return found


def test_report_worst_and_median_per_net(tmp_path):
    # worst ps and worst % fall on different rows, and a pi below its tree counts by its size
    figures = [(200.0, 206.0, 50.0, 49.0), (20.0, 19.0, 30.0, 32.4), (100.0, 101.0, 40.0, 40.4)]
    rows = [comparison("up", *f) for f in figures] + [comparison("down", *f) for f in reversed(figures)]
    path = tmp_path / "reduce.md"
    playback.report(summary(rows), path, "itwire reduce", "0000000")

    expected = ["3", "6.000", "5.00", "3.00", "2.400", "8.00", "2.00"]
    assert table(path) == {"up": expected, "down": expected}


def test_report_without_playback_fails(tmp_path):
    path = tmp_path / "reduce.md"
    with pytest.raises(playback.PlaybackError):
        playback.report(summary([]), path, "itwire reduce", "0000000")


def test_report_without_elmore_bounds_fails(tmp_path):
    rows = [comparison("up", 100.0, 101.0, 40.0, 40.4)]
    with pytest.raises(playback.PlaybackError):
        playback.report(summary(rows, elmore=()), tmp_path / "reduce.md", "itwire reduce", "0000000")
