import re
from pathlib import Path

from .. import corners
from . import rc


class SpiceError(Exception):
    pass


def _node(net, name):
    return f"{net.name}_{name}"


def write(path, nets, corner, spec, layer_rc, vias, note):
    """An ngspice subcircuit of each net's RC tree at one layer corner; ports are the pins, driver first.

    Element names carry the layer (R_M2_..., C_M2_..., R_via_...), values are in ohm and F.
    """
    factors = corners.factors(corner, spec)
    out = [f"* {note}", f"* layer corner {corner}"]
    for net in nets:
        network = rc.build(net, factors, layer_rc, vias)
        ports = [_node(net, p.node) for p in [net.driver] + net.sinks]
        out.append(f".subckt rc_{net.name} {' '.join(ports)}")
        for number, res in enumerate(network.resistors, 1):
            out.append(f"R_{res.layer}_{number} {_node(net, res.start)} {_node(net, res.end)} {res.kohm * 1e3:.9g}")
        for number, cap in enumerate(network.capacitors, 1):
            out.append(f"C_{cap.layer}_{number} {_node(net, cap.node)} 0 {cap.ff * 1e-15:.9g}")
        out.append(".ends")
    Path(path).write_text("\n".join(out) + "\n")


def read(path):
    """Each subcircuit's resistors and capacitors, layers from the element names, in kohm and fF."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing RC netlist {path}")
    found = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        try:
            if fields[0] == ".subckt":
                current = fields[1].removeprefix("rc_")
                found[current] = ([], [])
            elif fields[0] == ".ends":
                current = None
            elif current is not None and len(fields) == 4:
                match = re.fullmatch(r"([RC])_(M\d+|via)_\d+", fields[0])
                if not match:
                    raise ValueError
                value = float(fields[3])
                if match.group(1) == "R":
                    found[current][0].append(rc.Resistor(fields[1], fields[2], value / 1e3, match.group(2)))
                else:
                    if fields[2] != "0":
                        raise ValueError
                    found[current][1].append(rc.Capacitor(fields[1], value * 1e15, match.group(2)))
            else:
                raise ValueError
        except ValueError:
            raise SpiceError(f"{path}:{number}: cannot read {line.strip()}") from None
    return found
