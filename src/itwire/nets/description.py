import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class NetError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    instance: str
    cell: str
    pin: str
    direction: str  # output for the driver, input for a sink
    node: str
    x: float
    y: float


@dataclass(frozen=True)
class Node:
    name: str
    layer: str
    x: float
    y: float


@dataclass(frozen=True)
class Segment:
    layer: str
    start: str
    end: str
    length: float  # um


@dataclass(frozen=True)
class Via:
    start: str
    end: str
    cuts: tuple  # via cut names from the lower end up


@dataclass
class Net:
    name: str
    net_class: str
    seed: str
    box_um: float
    layers: tuple
    pins: list = field(default_factory=list)
    nodes: list = field(default_factory=list)
    segments: list = field(default_factory=list)
    vias: list = field(default_factory=list)

    @property
    def driver(self):
        drivers = [p for p in self.pins if p.direction == "output"]
        if len(drivers) != 1:
            raise NetError(f"net {self.name} has {len(drivers)} drivers")
        return drivers[0]

    @property
    def sinks(self):
        return [p for p in self.pins if p.direction == "input"]

    def used_layers(self):
        return sorted({s.layer for s in self.segments}, key=lambda name: int(name[1:]))


# TOML
def _value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float):
        return repr(round(value, 6))
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(v) for v in value) + "]"
    return str(value)


ITEMS = (("pin", "pins", ("instance", "cell", "pin", "direction", "node", "x", "y")),
         ("node", "nodes", ("name", "layer", "x", "y")),
         ("segment", "segments", ("layer", "start", "end", "length")),
         ("via", "vias", ("start", "end", "cuts")))


def lines(net, prefix=""):
    """The TOML lines of a net; with a prefix ('net.') its items are tables of an array of nets."""
    out = [f"name = {_value(net.name)}", f"class = {_value(net.net_class)}", f"seed = {_value(net.seed)}",
           f"box_um = {_value(float(net.box_um))}", f"layers = {_value(net.layers)}"]
    for title, attribute, keys in ITEMS:
        for item in getattr(net, attribute):
            out += ["", f"[[{prefix}{title}]]"] + [f"{key} = {_value(getattr(item, key))}" for key in keys]
    return out


def from_table(data):
    """A net from its parsed TOML table; a missing or wrong key raises KeyError or TypeError."""
    net = Net(data["name"], data["class"], data["seed"], data["box_um"], tuple(data["layers"]))
    net.pins = [Pin(**entry) for entry in data.get("pin", [])]
    net.nodes = [Node(**entry) for entry in data.get("node", [])]
    net.segments = [Segment(**entry) for entry in data.get("segment", [])]
    net.vias = [Via(entry["start"], entry["end"], tuple(entry["cuts"])) for entry in data.get("via", [])]
    return net


def dumps(net, note):
    return "\n".join([f"# {note}"] + lines(net)) + "\n"


def write(net, path, note):
    Path(path).write_text(dumps(net, note))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetError(f"missing net description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise NetError(f"{path}: {error}") from None
    try:
        net = from_table(data)
    except (KeyError, TypeError) as error:
        raise NetError(f"{path}: not a net description ({error})") from None
    check(net, path)
    return net


def check(net, where=None):
    """A net is one tree: every element joins known nodes, nothing floats and nothing closes a loop."""
    where = where or net.name
    names = [p.node for p in net.pins] + [n.name for n in net.nodes]
    if len(set(names)) != len(names):
        raise NetError(f"{where}: a node name is used twice")
    if not net.pins:
        raise NetError(f"{where}: the net has no pins")
    net.driver
    if not net.sinks:
        raise NetError(f"{where}: the net has no sink")
    parent = {name: name for name in names}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for element in list(net.segments) + list(net.vias):
        for end in (element.start, element.end):
            if end not in parent:
                raise NetError(f"{where}: element {element} names an unknown node {end}")
        if isinstance(element, Segment) and not (element.length > 0 and math.isfinite(element.length)):
            raise NetError(f"{where}: segment {element.start}-{element.end} has length {element.length}")
        if isinstance(element, Segment) and element.layer not in net.layers:
            raise NetError(f"{where}: segment on {element.layer}, outside the net's layers {net.layers}")
        first, second = root(element.start), root(element.end)
        if first == second:
            raise NetError(f"{where}: element {element.start}-{element.end} closes a loop")
        parent[first] = second
    groups = {root(name) for name in names}
    if len(groups) != 1:
        raise NetError(f"{where}: the net is in {len(groups)} pieces, so a node floats")
    for name in names:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise NetError(f"{where}: node name {name!r} is not a plain identifier")
