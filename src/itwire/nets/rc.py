import math
from dataclasses import dataclass

from .description import NetError

SECTION_UM = 5.0
MIN_SECTIONS = 3
VIA = "via"
PIN_LAYER = "M1"


@dataclass(frozen=True)
class Resistor:
    start: str
    end: str
    kohm: float
    layer: str  # a metal layer, or via


@dataclass(frozen=True)
class Capacitor:
    node: str
    ff: float
    layer: str


@dataclass
class Network:
    net: object
    layers: dict  # node: its layer (pins on M1)
    resistors: list
    capacitors: list

    @property
    def root(self):
        return self.net.driver.node


def sections(length):
    return max(MIN_SECTIONS, math.ceil(length / SECTION_UM - 1e-9))


def build(net, factors, layer_rc, vias):
    """The RC network of a net at one corner: pi sections of each segment and via resistors.

    factors maps each layer to (R factor, C factor) and comes from corners.factors. A segment on a layer
    that the corner marks unused is an error.
    """
    layers = {p.node: PIN_LAYER for p in net.pins}
    layers.update({n.name: n.layer for n in net.nodes})
    resistors, capacitors = [], []
    for index, segment in enumerate(net.segments):
        if factors.get(segment.layer) is None:
            raise NetError(f"net {net.name}: a segment is on {segment.layer}, which the corner leaves out")
        r_factor, c_factor = factors[segment.layer]
        r_per_um, c_per_um = layer_rc[segment.layer]
        count = sections(segment.length)
        r_section = r_per_um * segment.length * r_factor / count
        c_half = c_per_um * segment.length * c_factor / count / 2
        points = [segment.start] + [f"{segment.start}_{index}_{k}" for k in range(1, count)] + [segment.end]
        for inner in points[1:-1]:
            layers[inner] = segment.layer
        for first, second in zip(points, points[1:]):
            resistors.append(Resistor(first, second, r_section, segment.layer))
            capacitors.append(Capacitor(first, c_half, segment.layer))
            capacitors.append(Capacitor(second, c_half, segment.layer))
    for via in net.vias:
        missing = [cut for cut in via.cuts if cut not in vias]
        if missing or not via.cuts:
            raise NetError(f"net {net.name}: no resistance for via cuts {missing or via.cuts}")
        resistors.append(Resistor(via.start, via.end, sum(vias[cut] for cut in via.cuts), VIA))
    return Network(net, layers, resistors, _merge(capacitors))


def _merge(capacitors):
    merged = {}
    for cap in capacitors:
        key = (cap.node, cap.layer)
        merged[key] = merged.get(key, 0.0) + cap.ff
    return [Capacitor(node, ff, layer) for (node, layer), ff in merged.items()]


def totals(resistors, capacitors):
    """Total R and C of each layer, vias apart."""
    found = {}
    for r in resistors:
        entry = found.setdefault(r.layer, [0.0, 0.0])
        entry[0] += r.kohm
    for c in capacitors:
        entry = found.setdefault(c.layer, [0.0, 0.0])
        entry[1] += c.ff
    return {layer: tuple(values) for layer, values in found.items()}
