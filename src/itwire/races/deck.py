from dataclasses import dataclass
from pathlib import Path

from ..characterise import decks, measure
from ..nets import spice
from ..pool import Job
from .description import ENDPOINTS, ROOT, RaceError

POWER_PS = 10.0  # supply ramp from 0 V

# Solver settings, tried in this order on the same race until one runs clean. Under ngspice's default current
# tolerance (1 pA), 19 of 25 runs that had stopped with a time step too small in the quiet time after the falling
# edge stopped again; at 1e-10 A all 25 ran, and no arrival of 16 clean decks moved by more than 0.008 ps.
SETTINGS = ("abstol=1e-10", "method=gear maxord=2 reltol=2e-3", "method=gear maxord=2", "reltol=2e-3")
SAME_TIME_S = measure.SAME_TIME_S


@dataclass(frozen=True)
class Node:
    pin: str  # instance/pin, as OpenSTA names it
    node: str  # the deck's node
    branch: str
    rises_first: bool  # the node's edge after the root's rising edge


def nodes(race):
    """Every stage pin on the path and both endpoints, in the order of sta.observed_pins, with the deck's nodes."""
    found = []
    for branch, endpoint in ENDPOINTS.items():
        previous, rises = ROOT, True
        for stage in race.branch(branch):
            found.append(Node(f"{stage.instance}/{stage.input}", previous, branch, rises))
            rises = rises if stage.sense == "positive_unate" else not rises
            found.append(Node(f"{stage.instance}/{stage.output}", spice._node(race.net(stage.net), "p0"), branch,
                              rises))
            previous = spice._node(race.net(stage.net), "p1")
        found.append(Node(f"{endpoint}/{race.load_pin}", previous, branch, rises))
    return found


def _connect(kit, cell, where, nodes):
    """A cell's ports in its netlist's order, each from nodes or a supply, or an error naming the instance."""
    found = []
    for port in kit.cell_ports(cell):
        if port in kit.SUPPLY_PINS:
            found.append(port)
        elif port in nodes:
            found.append(nodes[port])
        else:
            raise RaceError(f"{where}: port {port} of {cell} is neither on the path nor tied")
    return " ".join(found)


def instances(race, kit):
    """Cell and RC instances of the race; side inputs go to the rails of their ties."""
    lines = []
    for branch, endpoint in ENDPOINTS.items():
        previous = ROOT
        for stage in race.branch(branch):
            net = race.net(stage.net)
            ports = {pin: "VDD" if level else "VSS" for pin, level in stage.ties}
            ports.update({stage.input: previous, stage.output: spice._node(net, "p0")})
            lines.append(f"X{stage.instance} {_connect(kit, stage.cell, stage.instance, ports)} {stage.cell}")
            lines.append(f"XRC_{net.name} {spice._node(net, 'p0')} {spice._node(net, 'p1')} rc_{net.name}")
            previous = spice._node(net, "p1")
        ports = {race.load_pin: previous, race.load_output: f"{endpoint}_y"}
        lines.append(f"X{endpoint} {_connect(kit, race.load_cell, endpoint, ports)} {race.load_cell}")
    return lines


def cells_netlist(race, kit):
    return "\n".join(kit.cell_netlist(cell) for cell in race.cells())


def values(race):
    names = []
    for index, _ in enumerate(nodes(race)):
        names += [f"n{index}_first", f"n{index}_c1", f"n{index}_c2", f"n{index}_last", f"n{index}_vh",
                  f"n{index}_v0", f"n{index}_vm", f"n{index}_ve", f"n{index}_lo1", f"n{index}_hi1", f"n{index}_lo2",
                  f"n{index}_hi2"]
    return names


def job(race, kit, corner, layer_corner, rc_netlist, cells_path, input_slew_ps, half_ps, tmax_ps, settle_ps,
        setting=0):
    """The ngspice run of a race at one PVT and layer corner, both root edges in one transient.

    The root rises settle_ps after power-up. Every path node is read at half that time and just before the edge,
    and both must be at its rail, so the settle time of the PVT corner holds a margin of two.
    """
    vdd = corner.vdd
    ramp = input_slew_ps / ((kit.SLEW_HIGH_PCT - kit.SLEW_LOW_PCT) / 100)
    t_rise = settle_ps
    t_fall = t_rise + half_ps
    tstop = t_fall + half_ps
    v_mid, v_low, v_high = (vdd * pct / 100 for pct in (kit.DELAY_PCT, kit.SLEW_LOW_PCT, kit.SLEW_HIGH_PCT))
    td = f"td={t_rise * 1e-12:.6g}"  # after power-up, where a node that settles high crossed 50 % too
    lines = []
    for index, node in enumerate(nodes(race)):
        first = "rise" if node.rises_first else "fall"
        second = "fall" if node.rises_first else "rise"
        name = f"n{index}"
        lines += [f"meas tran {name}_first when v({node.node})={v_mid:.6g} {first}=1 {td}",
                  f"meas tran {name}_c1 when v({node.node})={v_mid:.6g} cross=1 {td}",
                  f"meas tran {name}_c2 when v({node.node})={v_mid:.6g} cross=2 {td}",
                  f"meas tran {name}_last when v({node.node})={v_mid:.6g} cross=LAST",
                  f"meas tran {name}_vh find v({node.node}) at={t_rise / 2 * 1e-12:.6g}",
                  f"meas tran {name}_v0 find v({node.node}) at={(t_rise - tmax_ps) * 1e-12:.6g}",
                  f"meas tran {name}_vm find v({node.node}) at={(t_fall - tmax_ps) * 1e-12:.6g}",
                  f"meas tran {name}_ve find v({node.node}) at={(tstop - 2 * tmax_ps) * 1e-12:.6g}",
                  f"meas tran {name}_lo1 when v({node.node})={v_low:.6g} {first}=1 {td}",
                  f"meas tran {name}_hi1 when v({node.node})={v_high:.6g} {first}=1 {td}",
                  f"meas tran {name}_lo2 when v({node.node})={v_low:.6g} {second}=1 {td}",
                  f"meas tran {name}_hi2 when v({node.node})={v_high:.6g} {second}=1 {td}"]
    fields = {
        "race": race.name, "corner": corner.name, "layer_corner": layer_corner, "models": kit.model_path(corner),
        "cells": cells_path, "rc": rc_netlist, "temp": corner.temp, "vdd": vdd,
        "options": SETTINGS[setting], "t_power": f"{POWER_PS:.6g}p", "t_rise_start": f"{t_rise:.6g}p", "t_rise_end": f"{t_rise + ramp:.6g}p",
        "t_fall_start": f"{t_fall:.6g}p", "t_fall_end": f"{t_fall + ramp:.6g}p",
        "instances": "\n".join(instances(race, kit)), "tstep": f"{tmax_ps:.6g}p", "tstop": f"{tstop:.6g}p",
        "tstop_s": f"{tstop * 1e-12:.6g}", "tmax": f"{tmax_ps:.6g}p", "v_mid": f"{v_mid:.6g}", "td": td,
        "measures": "\n".join(lines), "values": " ".join(values(race)),
    }
    label = f" solver setting {setting}" if setting else ""
    return Job(f"{race.name} {corner.name} {layer_corner} tmax {tmax_ps:g} ps{label}", decks.render("race.sp", fields),
               kit.spiceinit(), (kit.model_path(corner), cells_path, rc_netlist), ("race",),
               ("t_stop", "t_reached", "t_root_rise", "t_root_fall") + tuple(values(race)),
               owner=f"{race.name} {corner.name}")


def arrivals(race, values, vdd):
    """Each observed pin's arrival and slew after each root edge, in ps, from one race run.

    Every node must start at its rail, cross 50 % exactly twice (once in its own sense after each root edge, the
    first before the falling root edge) and be back at its rail at the end.
    """
    found = {}
    t_root = {"rise": values["t_root_rise"], "fall": values["t_root_fall"]}
    for index, node in enumerate(nodes(race)):
        get = {key.removeprefix(f"n{index}_"): values[key] for key in values if key.startswith(f"n{index}_")}
        where = f"{race.name} {node.pin}"
        start_high = not node.rises_first
        if not measure.settled(get["vh"], vdd, start_high):
            raise RaceError(f"{where}: at {get['vh']:.4g} V at half the settle time, not at its rail; the PVT "
                            f"corner's settle time has no margin")
        if not measure.settled(get["v0"], vdd, start_high):
            raise RaceError(f"{where}: at {get['v0']:.4g} V before the rising root edge, not at its rail")
        if not measure.settled(get["vm"], vdd, not start_high):
            raise RaceError(f"{where}: at {get['vm']:.4g} V before the falling root edge; the deck is too short")
        if not measure.settled(get["ve"], vdd, start_high):
            raise RaceError(f"{where}: at {get['ve']:.4g} V at the end of the run; the deck is too short")
        if abs(get["first"] - get["c1"]) > SAME_TIME_S:
            raise RaceError(f"{where}: crossed 50 % against its sense first")
        if abs(get["c2"] - get["last"]) > SAME_TIME_S:
            raise RaceError(f"{where}: crossed 50 % more than twice")
        if not get["c1"] < t_root["fall"] <= get["c2"]:
            raise RaceError(f"{where}: its crossings do not fall one after each root edge")
        found[node.pin] = {
            "rise": {"arrival_ps": (get["c1"] - t_root["rise"]) * 1e12,
                     "slew_ps": abs(get["hi1"] - get["lo1"]) * 1e12,
                     "edge": "rise" if node.rises_first else "fall"},
            "fall": {"arrival_ps": (get["c2"] - t_root["fall"]) * 1e12,
                     "slew_ps": abs(get["hi2"] - get["lo2"]) * 1e12,
                     "edge": "fall" if node.rises_first else "rise"},
        }
    return found


def write_inputs(race, kit, folder):
    """The race's cell netlist, written once into its folder."""
    path = Path(folder) / f"{race.name}_cells.sp"
    path.write_text(cells_netlist(race, kit))
    return path.resolve()

