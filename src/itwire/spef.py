import re
from pathlib import Path

from . import corners
from .nets import rc

# Internal nodes carry their layer in the index: the metal number times LAYER_BASE plus a serial.
LAYER_BASE = 100000


class SpefError(Exception):
    pass


def _index_names(network):
    """SPEF name of every node: instance:pin for pins, net:index for the others."""
    names = {}
    serial = 0
    for pin in network.net.pins:
        names[pin.node] = f"{pin.instance}:{pin.pin}"
    for node, layer in network.layers.items():
        if node in names:
            continue
        serial += 1
        names[node] = f"{network.net.name}:{int(layer[1:]) * LAYER_BASE + serial}"
    return names


def write(path, design, nets, corner, spec, layer_rc, vias, note):
    """One SPEF file (IEEE 1481) of every net of a design at one layer corner."""
    factors = corners.factors(corner, spec)
    out = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{note}"',
        '*VENDOR "itwire"',
        '*PROGRAM "itwire extract"',
        '*VERSION "0.1.0"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 KOHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// layer corner {corner}",
        "",
    ]
    for net in nets:
        network = rc.build(net, factors, layer_rc, vias)
        names = _index_names(network)
        total = sum(c.ff for c in network.capacitors)
        out.append(f"*D_NET {net.name} {total:.6g}")
        out.append("*CONN")
        for pin in net.pins:
            direction = "O" if pin.direction == "output" else "I"
            out.append(f"*I {pin.instance}:{pin.pin} {direction} *D {pin.cell}")
        out.append("*CAP")
        for number, cap in enumerate(network.capacitors, 1):
            out.append(f"{number} {names[cap.node]} {cap.ff:.6g}")
        out.append("*RES")
        for number, res in enumerate(network.resistors, 1):
            out.append(f"{number} {names[res.start]} {names[res.end]} {res.kohm:.6g}")
        out.append("*END")
        out.append("")
    Path(path).write_text("\n".join(out))


def node_layer(name, pins):
    """Layer of a SPEF node name: M1 for a pin, else from the index."""
    if name in pins:
        return rc.PIN_LAYER
    match = re.fullmatch(r"[^:]+:(\d+)", name)
    if not match:
        raise SpefError(f"node {name} is neither a pin nor net:index")
    return f"M{int(match.group(1)) // LAYER_BASE}"


def read(path):
    """Each net's resistors and capacitors, with layers, from a SPEF file that this module wrote."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"missing SPEF {path}")
    units = {}
    nets = {}
    net = section = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("//"):
            continue
        head = fields[0]
        try:
            if head in ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"):
                units[head] = (float(fields[1]), fields[2])
            elif head == "*D_NET":
                net = {"name": fields[1], "total": float(fields[2]), "pins": set(), "res": [], "cap": []}
                nets[fields[1]] = net
                section = None
            elif head in ("*CONN", "*CAP", "*RES"):
                section = head
            elif head == "*END":
                net = section = None
            elif head == "*I" and section == "*CONN":
                net["pins"].add(fields[1])
            elif section == "*CAP" and len(fields) == 3:
                net["cap"].append((fields[1], float(fields[2])))
            elif section == "*RES" and len(fields) == 4:
                net["res"].append((fields[1], fields[2], float(fields[3])))
            elif head.startswith("*") and net is None:
                continue
            else:
                raise ValueError(line)
        except (ValueError, IndexError, TypeError):
            raise SpefError(f"{path}:{number}: cannot read {line.strip()}") from None
    if units.get("*C_UNIT") != (1.0, "FF") or units.get("*R_UNIT") != (1.0, "KOHM"):
        raise SpefError(f"{path}: units are not 1 FF and 1 KOHM ({units})")
    found = {}
    for name, entry in nets.items():
        resistors, capacitors = [], []
        for start, end, kohm in entry["res"]:
            layers = {node_layer(start, entry["pins"]), node_layer(end, entry["pins"])}
            resistors.append(rc.Resistor(start, end, kohm, layers.pop() if len(layers) == 1 else rc.VIA))
        for node, ff in entry["cap"]:
            capacitors.append(rc.Capacitor(node, ff, node_layer(node, entry["pins"])))
        if abs(sum(c.ff for c in capacitors) - entry["total"]) > 1e-4 * max(1.0, entry["total"]):
            raise SpefError(f"{path}: *D_NET {name} total {entry['total']} is not the sum of its *CAP")
        found[name] = (resistors, capacitors)
    return found
