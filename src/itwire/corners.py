import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kits

NOMINAL = "nominal"
KEYS = ("c_low", "c_high", "r_low", "r_high")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class LayerSpec:
    path: str
    layers: tuple  # routing layers from the lowest up
    factors: dict  # layer: {c_low, c_high, r_low, r_high}


def _line_of(lines, pattern, start=0):
    for number in range(start, len(lines)):
        if re.match(pattern, lines[number]):
            return number + 1
    return None


def read_spec(path, kit=None):
    """Read a layer spec and hold it against the kit's routing layers; errors name the file's line."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"missing layer spec {path}")
    text = path.read_text()
    lines = text.splitlines()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    if "kit" not in data:
        raise CornerError(f"{path}:1: no kit")
    line = _line_of(lines, r"\s*kit\s*=")
    try:
        kit = kit or kits.load(data["kit"])
    except kits.KitError as error:
        raise CornerError(f"{path}:{line}: {error}") from None
    if data["kit"] != kit.NAME:
        raise CornerError(f"{path}:{line}: the spec is for kit {data['kit']!r}, not {kit.NAME}")
    routing = kit.routing_layers()
    layers = data.get("layer", {})
    for name in layers:
        if name not in routing:
            line = _line_of(lines, rf"\s*\[layer\.{re.escape(name)}\]")
            raise CornerError(f"{path}:{line}: {name} is not a routing layer of {kit.NAME} ({', '.join(routing)})")
    factors = {}
    for name in routing:
        header = _line_of(lines, rf"\s*\[layer\.{re.escape(name)}\]")
        if name not in layers:
            raise CornerError(f"{path}:{len(lines)}: no [layer.{name}]")
        entry = layers[name]
        for key in entry:
            if key not in KEYS:
                line = _line_of(lines, rf"\s*{key}\s*=", header or 0)
                raise CornerError(f"{path}:{line}: unknown key {key}")
        for key in KEYS:
            if key not in entry:
                raise CornerError(f"{path}:{header}: [layer.{name}] has no {key}")
            value = entry[key]
            line = _line_of(lines, rf"\s*{key}\s*=", header or 0)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise CornerError(f"{path}:{line}: {name} {key} must be a positive number")
            if key.endswith("low") and not value < 1 or key.endswith("high") and not value > 1:
                side = "under" if key.endswith("low") else "over"
                raise CornerError(f"{path}:{line}: {name} {key} = {value} must be {side} 1")
        factors[name] = dict(entry)
    return LayerSpec(str(path), tuple(routing), factors)


# CORNER NAMES
def factors(name, spec):
    """Resistance and capacitance factors of each routing layer at a corner.

    A corner is one letter a routing layer from the lowest up: H (C high, R low), L (C low, R high), or - for
    a layer that the design does not use, which has no factors. 'nominal' sets every factor to 1.
    """
    if name == NOMINAL:
        return {layer: (1.0, 1.0) for layer in spec.layers}
    if not isinstance(name, str) or len(name) != len(spec.layers) or set(name) - set("HL-"):
        raise CornerError(f"corner {name!r} is not {len(spec.layers)} letters of H, L and - or {NOMINAL}")
    found = {}
    for layer, letter in zip(spec.layers, name):
        entry = spec.factors[layer]
        if letter == "H":
            found[layer] = (entry["r_low"], entry["c_high"])
        elif letter == "L":
            found[layer] = (entry["r_high"], entry["c_low"])
        else:
            found[layer] = None
    return found


def envelope(used, spec):
    """R at r_high and C at c_high on every used layer together: slower than any corner, for bounds."""
    return {layer: (spec.factors[layer]["r_high"], spec.factors[layer]["c_high"]) if layer in used else None
            for layer in spec.layers}


def state(name, layer, spec):
    """The letter of one layer in a corner name."""
    if name == NOMINAL:
        return NOMINAL
    factors(name, spec)
    return name[spec.layers.index(layer)]


def names(used, spec):
    """Every corner over the used layers, with - for the others, in a fixed order."""
    unknown = set(used) - set(spec.layers)
    if unknown:
        raise CornerError(f"layers {', '.join(sorted(unknown))} are not routing layers")
    return every_corner(used, spec.layers)


# CORNER NAMES OVER A LIST OF LAYERS
def name(states, layers):
    """A corner name over every layer of the list from a {layer: 'L' or 'H'} map, '-' for a layer not in it."""
    return "".join(states.get(layer, "-") for layer in layers)


def every_corner(used, layers):
    """Every corner of the used layers, in the order of the layer states with L before H."""
    used = [layer for layer in layers if layer in used]
    return [name(dict(zip(used, letters)), layers) for letters in itertools.product("LH", repeat=len(used))]


def all_low(used, layers):
    return name({layer: "L" for layer in used}, layers)


def all_high(used, layers):
    return name({layer: "H" for layer in used}, layers)


def alone(layer, used, layers):
    """One used layer at H over the others at L."""
    return name({other: "H" if other == layer else "L" for other in used}, layers)


def project(corner, branch_used, layers):
    """The part of a corner over a branch's own used layers."""
    return "".join(letter if layer in branch_used else "-" for letter, layer in zip(corner, layers))
