import itertools
import os
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import pool as jobpool
from . import decks, grid, measure, tables, waveform
from .measure import ArcPoint
from .function import every_state, parse, side_states

SLEW_FIRST_PS = 5.0
SLEW_LAST_PS = 320.0
START_POINTS = 7
PIN_CAP_SLEW_PS = 40.0
PIN_CAP_VALUES = ("t_stop", "t_reached", "q_in", "q_half")
# The output load under which pin capacitance is measured. It does not follow the table grid: the Miller charge
# of an output that switches inside the input ramp falls as the output is loaded, so a pin capacitance taken at
# the first load index moved with that index (INVx2 at ss, 1.015 fF at 1.44 fF and 1.084 fF at 0.36 fF). 5.5 fF
# is the median wire capacitance of the search population's nets at nominal (559 nets, spec/population.toml).
PIN_CAP_LOAD_FF = 5.5
# The pin-capacitance check: the kit's INVx1 of the same flavour drives the real pin (its cell's output under
# PIN_CAP_LOAD_FF, its other inputs in one side state) and, beside it in the same deck, a capacitor of the value that
# OpenSTA times with. The two drivers' delays must agree within the path bound in every side state.
PIN_CHECK_DRIVER = "INVx1"
PIN_CHECK_SLEW_PS = 20.0
PIN_CHECK_PCT = 10.0
PIN_CHECK_VALUES = ("t_stop", "t_reached", "d_real", "d_cap", "d_low", "d_high", "s_real", "s_cap")
# Where the mean of a pin's side states leaves one of them past PIN_CHECK_PCT, the timed value moves to the nearest
# value that holds every state within PIN_FIT_PCT, on a quadratic through the driver's delays into the least, the
# mean and the largest state value. That quadratic followed INVx1's delay into 0.3 to 0.6 fF to 0.16 % (ss, rise),
# and half a percent under the bound keeps the second simulation of the moved value inside it.
PIN_FIT_PCT = 9.5
# The first load index of every output: the kit's first index of its xp5 cells, below one INVx1 pin (about 0.6 fF),
# the lightest load that the route and race stages hand a driver. A cell whose kit span starts higher gets it as
# an extra point below its own span, so no stage reads a table below its first load index. A spec's
# kit_first_load names the cells that start at the kit's own first index instead, where a slew row falls with load
# below it; the route and race stages refuse a lighter load for them.
LOAD_FLOOR_FF = 0.36
SETTLE_BASE_PS = 200.0
SETTLE_AT_LAST_LOAD_PS = 1500.0
SETTLE_TRIES = 3
RAMP_PER_SLEW = 1.0 / 0.8  # a straight ramp whose 10 to 90 % time is the slew
T0_PS = 5.0
HALVING_PS = 0.1
HALVING_PCT = 0.5
# The first load of every job has no previous load and the fastest output of its row, so its step is at most
# FIRST_LOAD_STEP_PS (measured within 0.06 ps of a fine step at 10 to 40 ps). Every later load takes the smaller of
# the input-slew step and the previous load's output slew over OUTPUT_STEP_SHARE; never the output's alone, which
# stopped runs with a time step too small inside the input ramp.
FIRST_LOAD_STEP_PS = 0.5
OUTPUT_STEP_SHARE = 20.0


def max_step_ps(slew_ps):
    """The input-slew step: a tenth of the input slew, from 0.2 to 2 ps.

    A fifth was too coarse for XOR2xp5 at ff: halving it moved the slew at 5 ps and 0.36 fF by 0.101 ps.
    """
    return min(2.0, max(0.2, slew_ps / 10.0))


def first_step_ps(slew_ps):
    return min(FIRST_LOAD_STEP_PS, max_step_ps(slew_ps))


class CellError(Exception):
    pass


# RESULTS
@dataclass
class Table:
    index_1: list
    index_2: list
    values: list


@dataclass
class Timing:
    related_pin: str
    sense: str
    when: str = None
    tables: dict = field(default_factory=dict)  # cell_rise, rise_transition, cell_fall, fall_transition
    power: dict = field(default_factory=dict)  # rise_power, fall_power


@dataclass
class CellResult:
    name: str
    corner: str
    area: float
    inputs: dict  # pin: {rise_capacitance, fall_capacitance, their _range, capacitance, max_transition}
    outputs: dict  # pin: {function, max_capacitance, timing: [Timing]}
    leakage: list  # (when, pW)
    stats: dict


# ARC TABLES
@dataclass
class StateArc:
    state: object
    input_edge: str
    points: dict = field(default_factory=dict)  # (slew, load): ArcPoint


class ArcGroup:
    """One output edge from one input pin, over all its side states, on one shared grid."""

    def __init__(self, output, pin, output_edge, states, slews, loads):
        self.output = output
        self.pin = pin
        self.output_edge = output_edge
        self.arcs = []
        for state in states:
            rises_with_input = state.sense == "positive_unate"
            input_edge = output_edge if rises_with_input else ("fall" if output_edge == "rise" else "rise")
            self.arcs.append(StateArc(state, input_edge))
        self.slews = list(slews)
        self.loads = list(loads)
        self.rounds = 0
        self.misses = []
        self.over = []

    def needed(self):
        wanted = set(itertools.product(self.slews, self.loads))
        wanted |= set(itertools.product(grid.midpoints(self.slews), grid.midpoints(self.loads)))
        return [(arc, point) for arc in self.arcs for point in sorted(wanted) if point not in arc.points]

    def check(self):
        """Midpoints that bilinear interpolation misses, as (error in ps, i, j, what, past the arc bound).

        Each state's table is held against that state's run, and the worst table of a group without when against
        the worst of the states' runs at the midpoint.
        """
        mid_slews, mid_loads = grid.midpoints(self.slews), grid.midpoints(self.loads)
        tables = [(arc.state.label, arc.points) for arc in self.arcs]
        if self.composed():
            points = [*itertools.product(self.slews, self.loads), *itertools.product(mid_slews, mid_loads)]
            tables.append(("worst", {point: self.worst(point) for point in points}))
        failing = []
        for label, points in tables:
            for name in ("delay_ps", "slew_ps"):
                values = [[getattr(points[(s, l)], name) for l in self.loads] for s in self.slews]
                for i, s in enumerate(mid_slews):
                    for j, l in enumerate(mid_loads):
                        simulated = getattr(points[(s, l)], name)
                        interpolated = grid.bilinear(self.slews, self.loads, values, s, l)
                        if grid.miss(interpolated, simulated):
                            failing.append((abs(interpolated - simulated), i, j,
                                            f"{label} {name} at {s} ps {l} fF: "
                                            f"{interpolated:.3f} against {simulated:.3f}",
                                            grid.miss(interpolated, simulated, grid.BOUND_PCT, grid.BOUND_PS)))
        return failing

    def composed(self):
        """True when the group has a worst table: several states, one sense."""
        return len(self.arcs) > 1 and len({arc.state.sense for arc in self.arcs}) == 1

    def step(self):
        """Refine once after the needed points are in; True when the grid is final.

        A final grid keeps its misses, and those past the arc bound in over.
        """
        failing = self.check()
        self.misses = [what for _, _, _, what, _ in failing]
        self.over = [what for _, _, _, what, over in failing if over]
        if not failing or self.rounds >= grid.ROUNDS:
            return True
        slews, loads = grid.refine(self.slews, self.loads, [(e, i, j) for e, i, j, _, _ in failing])
        if (slews, loads) == (self.slews, self.loads):
            return True
        self.slews, self.loads = slews, loads
        self.rounds += 1
        return False

    def table(self, arc, name):
        return Table(list(self.slews), list(self.loads),
                     [[getattr(arc.points[(s, l)], name) for l in self.loads] for s in self.slews])

    def worst(self, point):
        """The greatest delay, slew and energy over the states at one point, each on its own.

        The state that is slowest in delay does not hold the greatest slew everywhere: where two states tie in delay
        within a fraction of a picosecond and lie picoseconds apart in slew, the slowest state flips between grid
        points, and a table of its slews steps between the states and gives a slew between them that neither has.
        """
        candidates = [arc.points[point] for arc in self.arcs]
        names = ("delay_ps", "slew_ps", "energy_fj")
        if any(getattr(c, name) != getattr(c, name) for c in candidates for name in names):
            raise CellError(f"{self.pin}->{self.output} {self.output_edge}: a state has no value at {point}")
        return ArcPoint(*(max(getattr(c, name) for c in candidates) for name in names))


# CELL
class Cell:
    def __init__(self, kit, name, functions, corner_name, workdir, netlist=None, load_range=None, area=None,
                 pin_check=False, load_floor=True):
        self.kit = kit
        self.name = name
        self.corner = kit.corner(corner_name)
        self.functions = {pin: parse(text) for pin, text in functions.items()}
        self.ports = kit.cell_ports(name, netlist)
        self.outputs = list(functions)
        self.inputs = [p for p in self.ports if p not in self.outputs and p not in kit.SUPPLY_PINS]
        for pin, function in self.functions.items():
            if pin not in self.ports:
                raise CellError(f"{name}: output {pin} is not a port of the netlist")
            unknown = set(function.inputs) - set(self.inputs)
            if unknown:
                raise CellError(f"{name}: function of {pin} names {', '.join(sorted(unknown))}, not inputs")
        self.functions = {pin: parse(text, self.inputs) for pin, text in functions.items()}
        folder = Path(workdir).resolve() / "netlists"
        folder.mkdir(parents=True, exist_ok=True)
        self.netlist = folder / f"{name}.sp"
        self.netlist.write_text(kit.cell_netlist(name, netlist))
        self.models = kit.model_path(self.corner)
        self.spiceinit = kit.spiceinit()
        first_load, last_load = load_range or kit.load_range(name, corner_name)
        self.slews = grid.geometric(SLEW_FIRST_PS, SLEW_LAST_PS, START_POINTS)
        self.loads = grid.geometric(first_load, last_load, START_POINTS)
        if load_floor and first_load > LOAD_FLOOR_FF:
            self.loads.insert(0, LOAD_FLOOR_FF)
        self.area = area if area is not None else kit.cell_area(name)
        self.groups = []
        for output, function in self.functions.items():
            for pin in self.inputs:
                states = side_states(function, pin)
                if not states:
                    continue
                for edge in ("rise", "fall"):
                    self.groups.append(ArcGroup(output, pin, edge, states, self.slews, self.loads))
        self.pin_check = pin_check  # run the pin-capacitance check at this corner
        self.leakage = {}  # pW by input vector, filled before any arc runs
        self.halving = []
        self.halving_energy = []  # reported, not gated

    # DECK FIELDS
    def _common(self, title_fields):
        fields = {
            "cell": self.name,
            "corner": self.corner.name,
            "models": self.models,
            "netlist": self.netlist,
            "temp": self.corner.temp,
            "vdd": self.corner.vdd,
            "ports": " ".join(self.ports),
        }
        fields.update(title_fields)
        return fields

    def _level(self, high):
        return self.corner.vdd if high else 0.0

    def _side_sources(self, state):
        return "\n".join(f"VSIDE_{name} {name} 0 {self._level(level)}" for name, level in state.values)

    def _nodesets(self, state, pin, edge):
        """Outputs start at their logic level; the DC solution of some cells fails without it."""
        vector = dict(state.values)
        vector[pin] = edge == "fall"
        return "\n".join(f".nodeset v({o})={self._level(f(vector))}" for o, f in self.functions.items())

    def _ramp(self, slew_ps, edge):
        ramp = slew_ps * RAMP_PER_SLEW
        start, end = (0.0, self.corner.vdd) if edge == "rise" else (self.corner.vdd, 0.0)
        return {"t0": f"{T0_PS}p", "t1": f"{T0_PS + ramp:.6g}p", "v_start": start, "v_end": end}

    def _edge(self, slew_ps, edge):
        """The driver waveform at slew_ps, from T0_PS."""
        start, end = (0.0, self.corner.vdd) if edge == "rise" else (self.corner.vdd, 0.0)
        return {"v_start": start, "edge_pwl": waveform.pwl(slew_ps, T0_PS, start, end),
                "t1": f"{T0_PS + waveform.duration(slew_ps):.6g}p"}

    def arc_job(self, group, arc, slew_ps, loads, halving=False, settle=1.0):
        """One row of loads at one input slew; loads run lightest first, each sizing the next one's step.

        halving divides every step of the rule by two: the input-slew step, the first load's step, and the share of
        the previous load's output slew.
        """
        if list(loads) != sorted(set(loads)):
            raise CellError(f"{self.name}: the loads of an arc run must rise: {loads}")
        factor = 0.5 if halving else 1.0
        rises = group.output_edge == "rise"
        vdd = self.corner.vdd
        fields = self._common({"pin": group.pin, "edge": arc.input_edge, "state": arc.state.label,
                               "slew_ps": slew_ps})
        fields.update(self._edge(slew_ps, arc.input_edge))
        fields.update({
            "side_sources": self._side_sources(arc.state),
            "nodesets": self._nodesets(arc.state, group.pin, arc.input_edge),
            "output": group.output,
            "points": " ".join(_load_label(l) for l in loads),
            "settle_base": f"{settle * (SETTLE_BASE_PS + 2 * waveform.duration(slew_ps)) * 1e-12:.6g}",
            "settle_per_ff": f"{settle * SETTLE_AT_LAST_LOAD_PS / self.loads[-1] * 1e-12:.6g}",
            "tmax_s": f"{max_step_ps(slew_ps) * factor * 1e-12:.6g}",
            "first_step_s": f"{first_step_ps(slew_ps) * factor * 1e-12:.6g}",
            "output_share": f"{OUTPUT_STEP_SHARE / factor:g}",
            "settled_pct": f"{measure.STOPPED_SHARE * 100:g}",
            "settled_test": (f"> {vdd * (1 - measure.STOPPED_SHARE):.6g} when v({group.output}) < "
                             f"{vdd * (1 + measure.STOPPED_SHARE):.6g}" if rises
                             else f"< {vdd * measure.STOPPED_SHARE:.6g} when v({group.output}) > "
                             f"{-vdd * measure.STOPPED_SHARE:.6g}"),
            "v_mid": vdd * self.kit.DELAY_PCT / 100,
            "v_low": vdd * self.kit.SLEW_LOW_PCT / 100,
            "v_high": vdd * self.kit.SLEW_HIGH_PCT / 100,
            "low_cross": "LAST" if rises else "1",
            "high_cross": "1" if rises else "LAST",
            "in_dir": arc.input_edge,
            "out_dir": group.output_edge,
        })
        deck = decks.render("arc.sp", fields)
        return jobpool.Job(f"{self.name}/{self.corner.name} {group.pin}->{group.output} {group.output_edge} "
                           f"{arc.state.label} {slew_ps} ps" + (" halved" if halving else ""), deck, self.spiceinit,
                           (self.models, self.netlist), tuple(_load_label(l) for l in loads), measure.ARC_VALUES)

    def pincap_job(self, pin, state, edge):
        fields = self._common({"pin": pin, "edge": edge, "state": state.label})
        fields.update(self._ramp(PIN_CAP_SLEW_PS, edge))
        ramp = PIN_CAP_SLEW_PS * RAMP_PER_SLEW
        fields.update({
            "side_sources": self._side_sources(state),
            "nodesets": self._nodesets(state, pin, edge),
            "loads": "\n".join(f"CLOAD_{o} {o} 0 {PIN_CAP_LOAD_FF}f" for o in self.outputs),
            "t_half": f"{T0_PS + ramp / 2:.6g}p",
            "tstep": "1p",
            "tstop": f"{T0_PS + ramp + SETTLE_BASE_PS:.6g}p",
            "tstop_s": f"{(T0_PS + ramp + SETTLE_BASE_PS) * 1e-12:.6g}",
            "tmax": f"{max_step_ps(PIN_CAP_SLEW_PS):.6g}p",
        })
        deck = decks.render("pincap.sp", fields)
        return jobpool.Job(f"{self.name}/{self.corner.name} {pin} capacitance {edge} {state.label}", deck,
                           self.spiceinit, (self.models, self.netlist), ("pin",), PIN_CAP_VALUES)

    def pincheck_job(self, pin, state, edge, timed_ff, low_ff, high_ff):
        """The kit's INVx1 driving the real pin and, in the same deck, capacitors of the timed value and of the
        least and the largest value of the pin's side states."""
        driver = self.kit.cell_name(PIN_CHECK_DRIVER, self.kit.flavour_of(self.name))
        driver_ports = self.kit.cell_ports(driver)
        if set(driver_ports) != {"A", "Y", *self.kit.SUPPLY_PINS}:
            raise CellError(f"{driver}: the pin check's driver must have ports A, Y and the supplies")
        driver_netlist = Path(self.netlist).parent / "drivers" / f"{driver}.sp"
        if driver != self.name:
            _write_once(driver_netlist, self.kit.cell_netlist(driver))
        includes = [self.netlist] + ([driver_netlist] if driver != self.name else [])
        fields = self._common({"pin": pin, "edge": edge, "state": state.label})
        driver_edge = "fall" if edge == "rise" else "rise"
        fields.update(self._ramp(PIN_CHECK_SLEW_PS, driver_edge))
        ramp = PIN_CHECK_SLEW_PS * RAMP_PER_SLEW
        tstop = T0_PS + ramp + SETTLE_BASE_PS
        vdd = self.corner.vdd
        low, high = vdd * self.kit.SLEW_LOW_PCT / 100, vdd * self.kit.SLEW_HIGH_PCT / 100
        fields.pop("netlist")
        fields.update({
            "includes": "\n".join(f'.include "{path}"' for path in includes),
            "side_sources": self._side_sources(state),
            "nodesets": self._nodesets(state, pin, edge),
            "driver": driver,
            "real_ports": " ".join({"A": "DRV", "Y": pin}.get(p, p) for p in driver_ports),
            "cap_ports": " ".join({"A": "DRV", "Y": "PIN_CAP"}.get(p, p) for p in driver_ports),
            "low_ports": " ".join({"A": "DRV", "Y": "PIN_LOW"}.get(p, p) for p in driver_ports),
            "high_ports": " ".join({"A": "DRV", "Y": "PIN_HIGH"}.get(p, p) for p in driver_ports),
            "loads": "\n".join(f"CLOAD_{o} {o} 0 {PIN_CAP_LOAD_FF}f" for o in self.outputs),
            "timed_ff": f"{timed_ff:.6g}",
            "low_ff": f"{low_ff:.6g}",
            "high_ff": f"{high_ff:.6g}",
            "tmax": f"{FIRST_LOAD_STEP_PS:g}p",
            "tstop": f"{tstop:.6g}p",
            "tstop_s": f"{tstop * 1e-12:.6g}",
            "v_mid": vdd * self.kit.DELAY_PCT / 100,
            "v_first": low if edge == "rise" else high,
            "v_second": high if edge == "rise" else low,
            "drv_dir": driver_edge,
            "v_from": 0.0 if edge == "rise" else vdd,
        })
        deck = decks.render("pincheck.sp", fields)
        return jobpool.Job(f"{self.name}/{self.corner.name} {pin} capacitance check {edge} {state.label}", deck,
                           self.spiceinit, (self.models, *includes), ("check",), PIN_CHECK_VALUES)

    def arc_leakage(self, pin, arc):
        """Leakage of the input states before and after an arc's input edge."""
        start = {**dict(arc.state.values), pin: arc.input_edge == "fall"}
        end = {**start, pin: arc.input_edge == "rise"}
        return self.leakage[_vector_key(start)], self.leakage[_vector_key(end)]

    def leakage_vectors(self):
        return [dict(zip(self.inputs, levels)) for levels in itertools.product((False, True), repeat=len(self.inputs))]

    def leakage_job(self):
        sources = "\n".join(f".param v_{pin}=0\nVLEAK_{pin} {pin} 0 {{v_{pin}}}" for pin in self.inputs)
        nodesets = "\n".join(f".param n_{o}=0\n.nodeset v({o})={{n_{o}}}" for o in self.outputs)
        blocks = []
        for number, vector in enumerate(self.leakage_vectors()):
            lines = [f"alterparam v_{pin}={self._level(level)}" for pin, level in vector.items()]
            lines += [f"alterparam n_{o}={self._level(f(vector))}" for o, f in self.functions.items()]
            lines += ["reset", "op", "let i_vss = vss#branch"]
            lines += [f"let i_{pin} = vleak_{pin}#branch" for pin in self.inputs]
            lines += [f"echo \"point state{number}\"", "print " + " ".join(self.leakage_values()), "echo \"end point\""]
            blocks.append("\n".join(lines))
        fields = self._common({"input_sources": sources, "nodesets": nodesets, "states": "\n".join(blocks)})
        deck = decks.render("leakage.sp", fields)
        labels = tuple(f"state{n}" for n in range(len(self.leakage_vectors())))
        return jobpool.Job(f"{self.name}/{self.corner.name} leakage", deck, self.spiceinit,
                           (self.models, self.netlist), labels, self.leakage_values())

    def leakage_values(self):
        return ("i_vss",) + tuple(f"i_{pin}" for pin in self.inputs)


def _write_once(path, text):
    """Write a file that several cells' threads share, whole, so a deck that includes it never reads a part."""
    if path.is_file() and path.read_text() == text:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def _load_label(load_ff):
    return f"{load_ff:.6g}e-15"


def _vector_key(vector):
    return tuple(sorted((pin, bool(level)) for pin, level in vector.items()))


def _when(vector):
    return " & ".join(pin if level else f"!{pin}" for pin, level in vector.items())


# CHARACTERISATION
def characterise(cell, runner):
    """Every table, capacitance and leakage of one cell at one corner. Raises on any failed run."""
    stats = {"analyses": 0, "jobs": 0}

    def run(jobs):
        for job in jobs:
            job.owner = f"{cell.name}/{cell.corner.name}"
        stats["jobs"] += len(jobs)
        stats["analyses"] += sum(len(job.points) for job in jobs)
        return runner(jobs)

    # leakage and pin capacitance, in every side state of each input
    leak_job = cell.leakage_job()
    pincap_keys = []
    pincap_jobs = []
    for pin in cell.inputs:
        for state, passes in every_state(cell.functions.values(), pin):
            for edge in ("rise", "fall"):
                pincap_keys.append((pin, state, edge, passes))
                pincap_jobs.append(cell.pincap_job(pin, state, edge))
    results = run([leak_job] + pincap_jobs)
    leak_points, pincap_points = results[0], results[1:]
    vdd = cell.corner.vdd
    leakage = []
    for number, vector in enumerate(cell.leakage_vectors()):
        values = leak_points[f"state{number}"]
        inputs_now = {pin: (cell._level(level), values[f"i_{pin}"]) for pin, level in vector.items()}
        power = measure.leakage_power(values["i_vss"], inputs_now, vdd)
        leakage.append((_when(vector), power))
        cell.leakage[_vector_key(vector)] = power
    ramp = {"rise": (0.0, vdd), "fall": (vdd, 0.0)}
    measured = []
    for (pin, _, edge, _), points in zip(pincap_keys, pincap_points):
        start, end = ramp[edge]
        measured.append((measure.pin_capacitance(points["pin"]["q_in"], start, end),
                         measure.pin_capacitance(points["pin"]["q_half"], start, (start + end) / 2)))
    inputs = {pin: {} for pin in cell.inputs}
    for pin in cell.inputs:
        for edge in ("rise", "fall"):
            found = [(value, passes) for (name, _, side, passes), value in zip(pincap_keys, measured)
                     if (name, side) == (pin, edge)]
            passing = [full for (full, _), passes in found if passes]
            if not passing:
                raise CellError(f"{cell.name}/{cell.corner.name}: no side state passes {pin}")
            inputs[pin][f"{edge}_capacitance"] = max(passing)
            inputs[pin][f"{edge}_capacitance_range"] = measure.delay_capacitance([half for (_, half), _ in found])
    if cell.pin_check:
        stats["pin_check"], stats["pin_moved"] = _pin_check(cell, pincap_keys, [half for _, half in measured],
                                                            inputs, run)

    # arcs, refined in rounds
    active = list(cell.groups)
    while active:
        wanted = []
        for group in active:
            by_arc_slew = {}
            for arc, (slew, load) in group.needed():
                by_arc_slew.setdefault((id(arc), slew), (group, arc, slew, []))[3].append(load)
            wanted += list(by_arc_slew.values())
        _run_arcs(cell, wanted, run)
        active = [group for group in active if not group.step()]
    over = [f"{g.pin}->{g.output} {g.output_edge} {what}" for g in cell.groups for what in g.over]
    if over:
        raise CellError(f"{cell.name}/{cell.corner.name}: interpolation misses a simulated midpoint by more than "
                        f"{grid.BOUND_PCT:g} % and {grid.BOUND_PS:g} ps after {grid.ROUNDS} rounds: " + "; ".join(over))

    # halving test at ff: the first load of every slew row, and the whole first row
    if cell.corner.name == "ff":
        _halving(cell, run)

    outputs = {}
    for output, function in cell.functions.items():
        outputs[output] = {"function": function.text, "max_capacitance": cell.loads[-1], "timing": []}
    for group in cell.groups:
        _add_timing(outputs[group.output]["timing"], group)
    for pin in cell.inputs:
        inputs[pin]["capacitance"] = max(inputs[pin]["rise_capacitance"], inputs[pin]["fall_capacitance"])
        inputs[pin]["max_transition"] = max(g.slews[-1] for g in cell.groups if g.pin == pin)
    for output in outputs:
        outputs[output]["max_capacitance"] = min(g.loads[-1] for g in cell.groups if g.output == output)
    stats["grid"] = {f"{g.pin}->{g.output} {g.output_edge}": (len(g.slews), len(g.loads)) for g in cell.groups}
    stats["rounds"] = {f"{g.pin}->{g.output} {g.output_edge}": g.rounds for g in cell.groups}
    stats["midpoint_misses"] = [m for g in cell.groups for m in g.misses]
    stats["halving"] = cell.halving
    stats["halving_energy_fj"] = max(cell.halving_energy, default=None)
    result = CellResult(cell.name, cell.corner.name, cell.area, inputs, outputs, leakage, stats)
    tables.check_rising(result)
    return result


def _run_arcs(cell, wanted, run, halving=False):
    """Simulate (group, arc, slew, loads) rows; an unsettled output reruns with longer settling.

    Halved rows are returned and kept out of the tables.
    """
    pending = [(group, arc, slew, loads, 1.0) for group, arc, slew, loads in wanted]
    found = {}
    for _ in range(SETTLE_TRIES):
        if not pending:
            break
        jobs = [cell.arc_job(g, a, s, loads, halving, settle) for g, a, s, loads, settle in pending]
        results = run(jobs)
        retry = []
        for (group, arc, slew, loads, settle), points in zip(pending, results):
            check_steps(points, loads, slew, halving, f"{cell.name}/{cell.corner.name} {group.pin}->{group.output}")
            late = []
            for load in loads:
                values = points[_load_label(load)]
                rises = group.output_edge == "rise"
                if not measure.settled(values["v_final"], cell.corner.vdd, rises):
                    late.append(load)
                    continue
                found[(id(arc), slew, load)] = measure.arc_point(values, cell.corner.vdd, load, rises,
                                                                 *cell.arc_leakage(group.pin, arc))
                if not halving:
                    arc.points[(slew, load)] = found[(id(arc), slew, load)]
            if late:
                retry.append((group, arc, slew, late, settle * 2))
        pending = retry
    if pending:
        group, arc, slew, loads, _ = pending[0]
        raise CellError(f"{cell.name}/{cell.corner.name} {group.pin}->{group.output}: output not settled "
                        f"at {slew} ps, {loads[0]} fF after {SETTLE_TRIES} runs")
    return found


STEP_MATCH = 1e-5  # relative: the step that the deck printed against the rule, both rounded to 7 digits


def _pin_check(cell, keys, measured, inputs, run):
    """Each pin, side state and edge: INVx1's delay into the real pin against its delay into the timed value.

    OpenSTA times early and late paths with the ends of the capacitance range, and one value serves every side state
    of the pin, the states that block it included, so every row is gated. The value is the mean of the states'
    half-swing figures (measured), unless that leaves a state past PIN_CHECK_PCT; it then moves as PIN_FIT_PCT says,
    both ends of the range with it, and is simulated again. Rows are (pin, edge, state, whether the state passes the
    pin, the timed fF, this state's half-swing fF, delay into the pin ps, delay into the capacitor ps, error %); a row
    over PIN_CHECK_PCT fails the cell-corner, after every row is in. Returns the rows and the moves as (pin, edge,
    mean fF, timed fF).
    """
    groups = {}
    for key, value in zip(keys, measured):
        groups.setdefault((key[0], key[2]), []).append((key, value))
    timed = {}
    for pin, edge in groups:
        low, high = inputs[pin][f"{edge}_capacitance_range"]
        if low != high:
            raise CellError(f"{cell.name}/{cell.corner.name} {pin} {edge}: the pin check times one value, and the "
                            f"range runs from {low:.4g} to {high:.4g} fF")
        timed[(pin, edge)] = float(f"{high:.6g}")

    def check(chosen):
        jobs = [cell.pincheck_job(key[0], key[1], key[2], timed[(key[0], key[2])],
                                  min(v for _, v in groups[(key[0], key[2])]),
                                  max(v for _, v in groups[(key[0], key[2])]))
                for pin_edge in chosen for key, _ in groups[pin_edge]]
        found = iter(run(jobs))
        return {pin_edge: [(key, value, next(found)["check"]) for key, value in groups[pin_edge]]
                for pin_edge in chosen}

    results = check(list(groups))
    moves = []
    for (pin, edge), rows in results.items():
        if all(abs(_check_error(cell, key, values)) <= PIN_CHECK_PCT for key, _, values in rows):
            continue
        mean = timed[(pin, edge)]
        value = _moved_value(cell, pin, edge, mean, rows)
        if value is not None:
            timed[(pin, edge)] = float(f"{value:.6g}")
            moves.append((pin, edge, mean, timed[(pin, edge)]))
    results.update(check([(pin, edge) for pin, edge, _, _ in moves]))
    for pin, edge, _, value in moves:
        inputs[pin][f"{edge}_capacitance_range"] = (value, value)

    table, misses = [], []
    for (pin, edge), rows in results.items():
        for (_, state, _, passes), value, values in rows:
            error = _check_error(cell, (pin, state, edge, passes), values)
            real, cap = values["d_real"] * 1e12, values["d_cap"] * 1e12
            table.append((pin, edge, state.label, passes, timed[(pin, edge)], round(value, 6), round(real, 4),
                          round(cap, 4), round(error, 3)))
            if abs(error) > PIN_CHECK_PCT:
                misses.append(f"{pin} {edge} {state.label}: {cap:.3f} ps into {timed[(pin, edge)]:.4g} fF against "
                              f"{real:.3f} ps into the pin ({error:+.2f} %)")
    if misses:
        raise CellError(f"{cell.name}/{cell.corner.name} pin capacitance check over {PIN_CHECK_PCT:g} %: "
                        + "; ".join(misses))
    return table, moves


def _check_error(cell, key, values):
    """The driver's delay into the timed value against its delay into the pin, in %."""
    pin, state, edge, _ = key
    real, cap = values["d_real"] * 1e12, values["d_cap"] * 1e12
    if real <= 0 or cap <= 0:
        raise CellError(f"{cell.name}/{cell.corner.name} {pin} {edge} {state.label}: the pin check's driver "
                        f"delays {real:.4g} and {cap:.4g} ps must be positive")
    return 100 * (cap - real) / real


def _moved_value(cell, pin, edge, mean, rows):
    """The value nearest the mean that holds every state within PIN_FIT_PCT, or None where none does."""
    values = rows[0][2]
    halves = [value for _, value, _ in rows]
    points = sorted({(min(halves), values["d_low"]), (mean, values["d_cap"]), (max(halves), values["d_high"])})
    if len({c for c, _ in points}) < 2:
        return None
    fit = numpy.polyfit([c for c, _ in points], [d * 1e12 for _, d in points], len(points) - 1)
    delays = [values["d_real"] * 1e12 for _, _, values in rows]
    least, most = max(delays) * (1 - PIN_FIT_PCT / 100), min(delays) * (1 + PIN_FIT_PCT / 100)
    if least > most:
        return None
    target = min(max(numpy.polyval(fit, mean), least), most)
    low, high = points[0][0] / 2, points[-1][0] * 2
    if not numpy.polyval(fit, low) <= target <= numpy.polyval(fit, high):
        raise CellError(f"{cell.name}/{cell.corner.name} {pin} {edge}: the driver's delay {target:.3f} ps lies "
                        f"outside its fit over {low:.4g} to {high:.4g} fF")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if numpy.polyval(fit, middle) < target else (low, middle)
    return (low + high) / 2


def check_steps(points, loads, slew_ps, halving, where):
    """Each load's maximum step, as its deck printed it, must be the rule's.

    The first load takes the first-load step; every later one the smaller of the input-slew step and the previous
    load's output slew over OUTPUT_STEP_SHARE. Halving divides all three by two.
    """
    factor = 0.5 if halving else 1.0
    previous = None
    for load in loads:
        values = points[_load_label(load)]
        if previous is None:
            rule = first_step_ps(slew_ps) * factor
        else:
            rule = min(max_step_ps(slew_ps), previous / OUTPUT_STEP_SHARE) * factor
        used = values["max_step"] * 1e12
        if abs(used - rule) > STEP_MATCH * rule:
            raise CellError(f"{where}: the run at {slew_ps} ps, {load} fF took a maximum step of {used:.6g} ps "
                            f"where the rule gives {rule:.6g} ps")
        previous = abs(values["t_high"] - values["t_low"]) * 1e12


def _halving(cell, run):
    """Every slew row's first load, and the whole first row, again at half of every step of the rule."""
    wanted = []
    for group in cell.groups:
        for slew in group.slews:
            loads = list(group.loads) if slew == group.slews[0] else group.loads[:1]
            wanted += [(group, arc, slew, loads) for arc in group.arcs]
    found = _run_arcs(cell, wanted, run, halving=True)
    for group, arc, slew, loads in wanted:
        for load in loads:
            base, half = arc.points[(slew, load)], found[(id(arc), slew, load)]
            cell.halving_energy.append(abs(half.energy_fj - base.energy_fj))
            for name in ("delay_ps", "slew_ps"):
                moved = abs(getattr(half, name) - getattr(base, name))
                limit = max(HALVING_PS, HALVING_PCT / 100 * abs(getattr(base, name)))
                cell.halving.append((f"{group.pin}->{group.output} {group.output_edge} {arc.state.label} "
                                     f"{name} {slew} ps {load} fF", moved))
                if moved > limit:
                    raise CellError(f"{cell.name}/ff halving test: {name} moved {moved:.3f} ps at "
                                    f"{slew} ps, {load} fF when every step was halved")


def _add_timing(timings, group):
    delay = "cell_rise" if group.output_edge == "rise" else "cell_fall"
    slew = "rise_transition" if group.output_edge == "rise" else "fall_transition"
    power = "rise_power" if group.output_edge == "rise" else "fall_power"

    def entry(sense, when):
        for timing in timings:
            if (timing.related_pin, timing.sense, timing.when) == (group.pin, sense, when):
                return timing
        timing = Timing(group.pin, sense, when)
        timings.append(timing)
        return timing

    senses = {arc.state.sense for arc in group.arcs}
    conditional = len(group.arcs) > 1 or group.arcs[0].state.values
    if conditional:
        for arc in group.arcs:
            timing = entry(arc.state.sense, arc.state.when)
            timing.tables[delay] = group.table(arc, "delay_ps")
            timing.tables[slew] = group.table(arc, "slew_ps")
            timing.power[power] = group.table(arc, "energy_fj")
    if len(senses) == 1:
        timing = entry(senses.pop(), None)
        for name, key in ((delay, "delay_ps"), (slew, "slew_ps"), (power, "energy_fj")):
            table = Table(list(group.slews), list(group.loads),
                          [[getattr(group.worst((s, l)), key) for l in group.loads] for s in group.slews])
            (timing.power if name == power else timing.tables)[name] = table
