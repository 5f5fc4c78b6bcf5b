import random
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..characterise import function, libread
from ..nets import description, generate
from ..nets.description import NetError, Pin

BRANCHES = ("clock", "data")
EDGES = ("rise", "fall")
ENDPOINTS = {"clock": "cap", "data": "dat"}  # load instances at the end of each branch
ROOT = "root"


class RaceError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    branch: str
    instance: str
    cell: str
    input: str  # the pin on the path
    output: str
    net: str  # the net that the stage drives
    sense: str  # positive_unate or negative_unate, with the side inputs at their ties
    ties: tuple = ()  # ((side pin, 0 or 1), ...)


@dataclass
class Race:
    name: str
    seed: str
    load_cell: str
    load_pin: str
    load_output: str
    stages: list = field(default_factory=list)
    nets: list = field(default_factory=list)

    def branch(self, name):
        return [s for s in self.stages if s.branch == name]

    def net(self, name):
        found = [n for n in self.nets if n.name == name]
        if len(found) != 1:
            raise RaceError(f"race {self.name} has no net {name}")
        return found[0]

    def endpoint_edge(self, branch, root_edge):
        """The edge at a branch's endpoint pin that a root edge launches."""
        inverted = sum(s.sense == "negative_unate" for s in self.branch(branch)) % 2
        if root_edge not in EDGES:
            raise RaceError(f"no root edge {root_edge!r}")
        return root_edge if not inverted else ("fall" if root_edge == "rise" else "rise")

    def used_layers(self, branch=None):
        nets = [self.net(s.net) for s in self.stages if branch in (None, s.branch)]
        return sorted({layer for net in nets for layer in net.used_layers()}, key=lambda name: int(name[1:]))

    def cells(self):
        return sorted({s.cell for s in self.stages} | {self.load_cell})


# TOML
def _value(value):
    return description._value(value)


def dumps(race, note):
    out = [f"# {note}", f"name = {_value(race.name)}", f"seed = {_value(race.seed)}",
           f"load_cell = {_value(race.load_cell)}", f"load_pin = {_value(race.load_pin)}",
           f"load_output = {_value(race.load_output)}"]
    for stage in race.stages:
        out += ["", "[[stage]]"]
        for key in ("branch", "instance", "cell", "input", "output", "net", "sense"):
            out.append(f"{key} = {_value(getattr(stage, key))}")
        out.append("ties = {" + ", ".join(f"{pin} = {level}" for pin, level in stage.ties) + "}")
    for net in race.nets:
        out += ["", "[[net]]"] + description.lines(net, "net.")
    return "\n".join(out) + "\n"


def write(race, path, note):
    Path(path).write_text(dumps(race, note))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RaceError(f"missing race description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RaceError(f"{path}: {error}") from None
    try:
        race = Race(data["name"], data["seed"], data["load_cell"], data["load_pin"], data["load_output"])
        for entry in data["stage"]:
            if not isinstance(entry["ties"], dict):
                raise TypeError(f"the ties of stage {entry.get('instance')} are not a table")
            ties = tuple(sorted(entry["ties"].items()))
            if any(level not in (0, 1) or isinstance(level, bool) for _, level in ties):
                raise TypeError("a tie is not 0 or 1")
            race.stages.append(Stage(entry["branch"], entry["instance"], entry["cell"], entry["input"],
                                     entry["output"], entry["net"], entry["sense"], ties))
        race.nets = [description.from_table(entry) for entry in data["net"]]
    except (KeyError, TypeError) as error:
        raise RaceError(f"{path}: not a race description ({error})") from None
    try:
        check(race)
    except NetError as error:
        raise RaceError(f"{path}: {error}") from None
    return race


def check(race):
    """Each branch is a chain: every stage drives one net whose one sink is the next stage or the branch's load."""
    for net in race.nets:
        description.check(net, f"race {race.name} net {net.name}")
    names = [s.instance for s in race.stages] + list(ENDPOINTS.values())
    if len(set(names)) != len(names):
        raise RaceError(f"race {race.name}: an instance name is used twice")
    if sorted(s.net for s in race.stages) != sorted(n.name for n in race.nets):
        raise RaceError(f"race {race.name}: the stages do not drive exactly the race's nets")
    for branch in BRANCHES:
        stages = race.branch(branch)
        if not stages:
            raise RaceError(f"race {race.name} has no {branch} branch")
        for index, stage in enumerate(stages):
            if stage.sense not in ("positive_unate", "negative_unate"):
                raise RaceError(f"race {race.name}: {stage.instance} has sense {stage.sense!r}")
            net = race.net(stage.net)
            driver = net.driver
            if (driver.instance, driver.cell, driver.pin) != (stage.instance, stage.cell, stage.output):
                raise RaceError(f"race {race.name}: net {net.name} is not driven by {stage.instance}/{stage.output}")
            if len(net.sinks) != 1:
                raise RaceError(f"race {race.name}: net {net.name} has {len(net.sinks)} sinks, not one")
            sink = net.sinks[0]
            if index + 1 < len(stages):
                following = stages[index + 1]
                expected = (following.instance, following.cell, following.input)
            else:
                expected = (ENDPOINTS[branch], race.load_cell, race.load_pin)
            if (sink.instance, sink.cell, sink.pin) != expected:
                raise RaceError(f"race {race.name}: net {net.name} ends at {sink.instance}/{sink.pin}, "
                                f"not {expected[0]}/{expected[2]}")


# LIBERTY FIGURES
def cell_pins(library, cell_name):
    """Input pins in the Liberty's order, the one output pin and its function."""
    cell = libread.cell(library, cell_name)
    inputs = [p.args[0] for p in cell.find("pin") if p.attributes.get("direction") == "input"]
    outputs = [p for p in cell.find("pin") if p.attributes.get("direction") == "output"]
    if len(outputs) != 1 or not inputs:
        raise RaceError(f"cell {cell_name} needs inputs and one output to sit on a race branch")
    text = outputs[0].attributes.get("function")
    if text is None:
        raise RaceError(f"{cell_name}/{outputs[0].args[0]} has no function")
    return inputs, outputs[0].args[0], function.parse(text, tuple(inputs))


def path_driver(library, cell_name, pin):
    """The driver figures of a cell's output for the arcs from one input pin, every when group included."""
    cell = libread.cell(library, cell_name)
    _, output_name, _ = cell_pins(library, cell_name)
    output = libread.pin(cell, output_name)
    tables = []
    for timing in output.find("timing"):
        if timing.attributes.get("related_pin") != pin:
            continue
        for group in timing.groups:
            if group.kind in ("rise_transition", "fall_transition"):
                tables.append(libread.table(group))
    if not tables or "max_capacitance" not in output.attributes:
        raise RaceError(f"{cell_name}: no transition tables from {pin} or no max_capacitance")
    return generate.Driver(cell_name, pin, output_name, float(output.attributes["max_capacitance"]),
                           float(libread.pin(cell, pin).attributes["max_transition"]), tuple(tables))


def path_stage(library, branch, instance, cell_name, net_name, rng):
    """A stage of a cell on the path: its path pin and the tie of its other inputs, drawn."""
    inputs, output, logic = cell_pins(library, cell_name)
    pin = rng.choice(inputs)
    states = function.side_states(logic, pin)
    if not states:
        raise RaceError(f"{cell_name}: the output never follows {pin}")
    state = rng.choice(states)
    return Stage(branch, instance, cell_name, pin, output, net_name, state.sense,
                 tuple(sorted((name, int(level)) for name, level in state.values)))


# GENERATOR
def _net(kit, name, net_class, seed, stage, sink, sink_pin, settings, rng, directions):
    box = rng.choice(settings["boxes_um"])
    pair = rng.choice(settings["pairs"])
    places = [(generate._snap(rng.uniform(0, box)), generate._snap(rng.uniform(0, box))) for _ in range(2)]
    runs = generate.steiner(places[0], places[1:], rng)
    if not runs:
        return None, box, "both pins at one point"
    pins = [Pin(stage.instance, stage.cell, stage.output, "output", "p0", *places[0]),
            Pin(sink[0], sink[1], sink_pin, "input", "p1", *places[1])]
    return generate.build_net(kit, name, net_class, seed, box, pair, pins, runs, directions), box, None


def generate_race(kit, layer_spec, library, name, seed, settings):
    """Draw a race until every net of both branches stays inside its driver's tables, or give up after a count.

    Each net is bounded as the route stage bounds its nets, with the driver's input slew taken from the bound of
    the net before it (the root's ramp for the first stage of each branch). Returns the race or None, and the
    refused draws with their reasons.
    """
    rng = random.Random(f"{seed}:{name}")
    layer_rc, vias = kit.layer_rc()
    directions = kit.layer_directions()
    load_cell, load_pin = settings["load"]
    load_inputs, load_output, _ = cell_pins(library, load_cell)
    if load_pin not in load_inputs:
        raise RaceError(f"load {load_cell} has no input {load_pin}")
    refused = []
    for attempt in range(settings["race_draws"]):
        race = Race(name, f"{seed}:{name}", load_cell, load_pin, load_output)
        count = rng.randint(*settings["clock_stages"])
        cells = [settings["clock_root"]] + [rng.choice(settings["clock_cells"]) for _ in range(count)]
        race.stages += [path_stage(library, "clock", f"c{k}", cell, f"clk{k}", rng) for k, cell in enumerate(cells)]
        count = rng.randint(*settings["data_stages"])
        cells = [settings["launch"]] + [rng.choice(settings["data_gates"]) for _ in range(count)]
        race.stages += [path_stage(library, "data", f"d{k}", cell, f"dat{k}", rng) for k, cell in enumerate(cells)]
        why = None
        for branch in BRANCHES:
            stages = race.branch(branch)
            slew = settings["input_slew_ps"]
            for index, stage in enumerate(stages):
                if index + 1 < len(stages):
                    sink, sink_pin = (stages[index + 1].instance, stages[index + 1].cell), stages[index + 1].input
                else:
                    sink, sink_pin = (ENDPOINTS[branch], load_cell), load_pin
                drv = path_driver(library, stage.cell, stage.input)
                cap = generate.pin_capacitance(library, sink[1], sink_pin)
                least = generate.pin_capacitance_least(library, sink[1], sink_pin)
                limit = generate.sink_limit(library, sink[1], sink_pin)
                kept = None
                for draw in range(settings["draws"]):
                    net, box, problem = _net(kit, stage.net, branch, f"{seed}:{name}:{stage.net}", stage, sink,
                                             sink_pin, settings[branch], rng, directions)
                    if net is None:
                        refused.append((attempt, stage.net, draw, box, problem))
                        continue
                    found = generate.bounds(net, layer_spec, layer_rc, vias, drv, {"p1": cap}, {"p1": limit}, slew,
                                            {"p1": least})
                    if found.kept:
                        kept = net
                        slew = found.slew
                        break
                    refused.append((attempt, stage.net, draw, box,
                                    f"{stage.cell}: {found.light:.2f} to {found.capacitance:.2f} fF against "
                                    f"{found.light_limit} to {found.capacitance_limit} fF, {found.slew:.1f} ps "
                                    f"against {found.slew_limit} ps"))
                if kept is None:
                    why = f"no draw of {stage.net} stayed inside the tables of {stage.cell}"
                    break
                race.nets.append(kept)
            if why:
                break
        if why is None:
            check(race)
            return race, refused
    return None, refused
