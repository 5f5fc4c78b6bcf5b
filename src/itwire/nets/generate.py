import math
import random
from dataclasses import dataclass

from .. import corners
from ..characterise import grid, libread
from ..reduce import elmore
from . import rc
from .description import Net, NetError, Node, Pin, Segment, Via, check

WIRE_SLEW_PER_ELMORE = math.log(9.0)  # 10 to 90 % of a single pole, from the first moment
GRID_UM = 0.001


# LIBERTY FIGURES
@dataclass(frozen=True)
class Driver:
    cell: str
    input_pin: str
    output_pin: str
    max_capacitance: float
    max_transition: float  # of the input pin
    slews: tuple  # rise_transition and fall_transition tables of the output


def driver(library, name):
    cell = libread.cell(library, name)
    outputs = [p for p in cell.find("pin") if p.attributes.get("direction") == "output"]
    inputs = [p for p in cell.find("pin") if p.attributes.get("direction") == "input"]
    if len(outputs) != 1 or len(inputs) != 1:
        raise NetError(f"driver {name} must have one input and one output")
    output = outputs[0]
    tables = []
    for timing in output.find("timing"):
        for group in timing.groups:
            if group.kind in ("rise_transition", "fall_transition"):
                tables.append(libread.table(group))
    if not tables or "max_capacitance" not in output.attributes:
        raise NetError(f"driver {name} has no transition tables or max_capacitance")
    return Driver(name, inputs[0].args[0], output.args[0], float(output.attributes["max_capacitance"]),
                  float(inputs[0].attributes["max_transition"]), tuple(tables))


def pin_capacitance(library, cell_name, pin_name):
    """The pin's charge over its full swing, more than OpenSTA times it with, so it bounds the heaviest load."""
    return float(libread.pin(libread.cell(library, cell_name), pin_name).attributes["capacitance"])


def pin_capacitance_least(library, cell_name, pin_name):
    """The least capacitance that OpenSTA times the pin with: the low end of its ranges, which it takes first."""
    pin = libread.pin(libread.cell(library, cell_name), pin_name)
    ends = []
    for key in ("rise_capacitance_range", "fall_capacitance_range"):
        if key not in pin.complex:
            raise NetError(f"{cell_name}/{pin_name} has no {key}")
        ends += libread.numbers(pin.complex[key][0])
    return min(ends)


def sink_limit(library, cell_name, pin_name):
    return float(libread.pin(libread.cell(library, cell_name), pin_name).attributes["max_transition"])


def driver_slew(drv, input_slew, load):
    """Slowest output transition of the driver's tables at an input slew and load.

    A load outside the indexes is refused by the bounds, so it is read at the nearest end only to report the
    figure.
    """
    found = []
    for t in drv.slews:
        x = min(max(input_slew, t.index_1[0]), t.index_1[-1])
        y = min(max(load, t.index_2[0]), t.index_2[-1])
        found.append(grid.bilinear(t.index_1, t.index_2, t.values, x, y))
    return max(found)


# GEOMETRY
def _snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


def _nearest(runs, points, target):
    """The point of the tree nearest the target (Manhattan), the first one met on a tie."""
    best = None
    for first, second in runs:
        x = min(max(target[0], min(first[0], second[0])), max(first[0], second[0]))
        y = min(max(target[1], min(first[1], second[1])), max(first[1], second[1]))
        distance = abs(x - target[0]) + abs(y - target[1])
        if best is None or distance < best[0]:
            best = (distance, (x, y))
    for point in points:
        distance = abs(point[0] - target[0]) + abs(point[1] - target[1])
        if best is None or distance < best[0]:
            best = (distance, point)
    return best[1]


def _split(runs, point):
    for index, (first, second) in enumerate(runs):
        inside_x = min(first[0], second[0]) <= point[0] <= max(first[0], second[0])
        inside_y = min(first[1], second[1]) <= point[1] <= max(first[1], second[1])
        if inside_x and inside_y and point not in (first, second):
            runs[index:index + 1] = [(first, point), (point, second)]
            return


def steiner(driver_point, sink_points, rng):
    """Rectilinear Steiner tree: each sink in Prim order joins the nearest point of the tree by an L."""
    runs = []
    points = [driver_point]
    left = list(sink_points)
    while left:
        joints = [_nearest(runs, points, s) for s in left]
        distances = [abs(j[0] - s[0]) + abs(j[1] - s[1]) for j, s in zip(joints, left)]
        nearest = distances.index(min(distances))
        sink, joint = left.pop(nearest), joints[nearest]
        _split(runs, joint)
        corner = (sink[0], joint[1]) if rng.random() < 0.5 else (joint[0], sink[1])
        for first, second in ((joint, corner), (corner, sink)):
            if first != second:
                runs.append((first, second))
        points.append(sink)
    return runs


def layer_pair(layers, directions):
    horizontal = [name for name in layers if directions[name] == "horizontal"]
    vertical = [name for name in layers if directions[name] == "vertical"]
    if len(horizontal) != 1 or len(vertical) != 1:
        raise NetError(f"layer pair {layers} needs one horizontal and one vertical layer")
    return horizontal[0], vertical[0]


def _cuts(kit, lower, upper):
    low, high = int(lower[1:]), int(upper[1:])
    return tuple(kit.via_between(f"M{n}", f"M{n + 1}") for n in range(low, high))


def build_net(kit, name, net_class, seed, box, pair, pins, runs, directions):
    """Net description from the tree's runs: nodes on each layer, segments, vias at bends and pins."""
    horizontal, vertical = layer_pair(pair, directions)
    net = Net(name, net_class, seed, box, tuple(sorted(pair, key=lambda layer: int(layer[1:]))))
    net.pins = list(pins)
    node_names = {}

    def node(point, layer):
        key = (point, layer)
        if key not in node_names:
            node_names[key] = f"n{len(node_names) + 1}"
            net.nodes.append(Node(node_names[key], layer, point[0], point[1]))
        return node_names[key]

    for first, second in runs:
        layer = horizontal if first[1] == second[1] else vertical
        length = round(abs(first[0] - second[0]) + abs(first[1] - second[1]), 6)
        net.segments.append(Segment(layer, node(first, layer), node(second, layer), length))
    points = {point for point, _ in node_names}
    for point in sorted(points):
        if (point, horizontal) in node_names and (point, vertical) in node_names:
            low, high = sorted((horizontal, vertical), key=lambda layer: int(layer[1:]))
            net.vias.append(Via(node_names[(point, low)], node_names[(point, high)], _cuts(kit, low, high)))
    for pin in pins:
        point = (pin.x, pin.y)
        present = [layer for layer in (horizontal, vertical) if (point, layer) in node_names]
        if not present:
            raise NetError(f"net {name}: pin {pin.instance}/{pin.pin} touches no wire")
        layer = min(present, key=lambda l: int(l[1:]))
        net.vias.append(Via(pin.node, node_names[(point, layer)], _cuts(kit, rc.PIN_LAYER, layer)))
    check(net)
    return net


# BOUNDS
@dataclass(frozen=True)
class Bounds:
    capacitance: float  # fF, every layer at H, pins included
    capacitance_limit: float
    slew: float  # ps, farthest sink at ss, every layer at L
    slew_limit: float
    light: float  # fF, every layer at L, pins included
    light_limit: float  # the driver's first load index

    @property
    def kept(self):
        return (self.light_limit <= self.light and self.capacitance <= self.capacitance_limit
                and self.slew <= self.slew_limit)


def bounds(net, spec, layer_rc, vias, drv, sink_caps, sink_limits, input_slew, light_caps=None):
    """The net's load on its driver and its farthest sink's slew, against the driver's and sinks' tables.

    The load is taken with every layer at H against the last load index, and with every layer at L against the
    first, so that no layer corner reads the driver's tables outside them; the light load takes the sinks at
    light_caps, the least that OpenSTA times them with. The slew is bounded over every layer corner at once: the
    driver's table slew at the all-H load plus the wire's slew with each layer's R at r_high and C at c_high.
    """
    used = net.used_layers()
    high = corners.factors("".join("H" if l in used else "-" for l in spec.layers), spec)
    low = corners.factors("".join("L" if l in used else "-" for l in spec.layers), spec)
    light_caps = sink_caps if light_caps is None else light_caps
    c_high = sum(c.ff for c in rc.build(net, high, layer_rc, vias).capacitors) + sum(sink_caps[p.node]
                                                                                   for p in net.sinks)
    c_low = sum(c.ff for c in rc.build(net, low, layer_rc, vias).capacitors) + sum(light_caps[p.node]
                                                                                 for p in net.sinks)
    slowest = rc.build(net, corners.envelope(used, spec), layer_rc, vias)
    delays = elmore(slowest.resistors, slowest.capacitors, net.driver.node, sink_caps)
    wire = WIRE_SLEW_PER_ELMORE * max(delays[p.node] for p in net.sinks)
    slew = driver_slew(drv, input_slew, c_high) + wire
    return Bounds(c_high, drv.max_capacitance, slew, min(sink_limits[p.node] for p in net.sinks), c_low,
                  max(t.index_2[0] for t in drv.slews))


# GENERATOR
def generate(kit, spec, library, name, net_class, seed, settings):
    """Draw a net until one of its class's drivers keeps it inside its tables, or give up after a count.

    Returns the net, or None, and the list of refused draws with their reasons.
    """
    rng = random.Random(f"{seed}:{name}")
    layer_rc, vias = kit.layer_rc()
    directions = kit.layer_directions()
    refused = []
    for draw in range(settings["draws"]):
        box = rng.choice(settings["boxes_um"])
        pair = rng.choice(settings["pairs"])
        count = rng.randint(settings["sinks"][0], settings["sinks"][1])
        places = [(_snap(rng.uniform(0, box)), _snap(rng.uniform(0, box))) for _ in range(count + 1)]
        runs = steiner(places[0], places[1:], rng)
        if not runs:
            refused.append((draw, box, "all pins at one point"))
            continue
        sink_cell, sink_pin = settings["sink"]
        for drive in settings["drivers"]:
            drv = driver(library, drive)
            pins = [Pin(f"d_{name}", drive, drv.output_pin, "output", "p0", *places[0])]
            pins += [Pin(f"s_{name}_{k}", sink_cell, sink_pin, "input", f"p{k + 1}", *places[k + 1])
                     for k in range(count)]
            try:
                net = build_net(kit, name, net_class, f"{seed}:{name}", box, pair, pins, runs, directions)
            except NetError as error:
                refused.append((draw, box, str(error)))
                break
            caps = {p.node: pin_capacitance(library, p.cell, p.pin) for p in net.sinks}
            least = {p.node: pin_capacitance_least(library, p.cell, p.pin) for p in net.sinks}
            limits = {p.node: sink_limit(library, p.cell, p.pin) for p in net.sinks}
            found = bounds(net, spec, layer_rc, vias, drv, caps, limits, settings.get("input_slew_ps",
                                                                                    drv.max_transition), least)
            if found.kept:
                return net, refused
            refused.append((draw, box, f"{drive}: {found.light:.2f} to {found.capacitance:.2f} fF against "
                                       f"{found.light_limit} to {found.capacitance_limit} fF, {found.slew:.1f} ps "
                                       f"against {found.slew_limit} ps"))
    return None, refused
