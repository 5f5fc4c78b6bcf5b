"""Timed paths of kit cells with their side inputs tied, in OpenSTA from a Liberty file and in ngspice."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from itwire import ngspice
from itwire.characterise.function import parse
from itwire.kits import asap7
from itwire.spec import read_toml

ROOT = Path(__file__).parents[1]
CELLS = read_toml(ROOT / "spec" / "cells.toml")["cell"]
FLAVOUR = "R"
START_PS = 200.0  # the input edge starts after the operating point
TMAX_PS = 0.5


@dataclass(frozen=True)
class Receiver:
    cell: str
    pin: str
    ties: tuple = ()  # (pin, level)


@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str
    ties: tuple = ()
    loads: tuple = ()  # receivers beside the next stage's pin


@dataclass
class TimedPath:
    name: str
    stages: list
    ends: tuple = (Receiver("INVx1", "A"),)  # what the last stage drives
    wire_ff: float = 0.0  # a lumped wire capacitance on every stage's output net


def _output(cell):
    (pin, text), = CELLS[cell].items()
    return pin, text


def _inputs(cell):
    return [p for p in asap7.cell_ports(asap7.cell_name(cell, FLAVOUR)) if p not in (_output(cell)[0], "VDD", "VSS")]


def inverts(stage):
    """True when the stage's output falls as its path pin rises, in its tied state."""
    pin, text = _output(stage.cell)
    function = parse(text, _inputs(stage.cell))
    vector = dict(stage.ties)
    low, high = function({**vector, stage.pin: False}), function({**vector, stage.pin: True})
    if low == high:
        raise ValueError(f"{stage.cell} {stage.pin} does not pass under {stage.ties}")
    return high < low


def output_edge(path, input_edge):
    edge = input_edge
    for stage in path.stages:
        if inverts(stage):
            edge = "fall" if edge == "rise" else "rise"
    return edge


# NETLIST
def _instances(path):
    """(instance, cell, {port: net}) of every stage and receiver; ties are named tie_<instance>_<pin>."""
    found = []
    previous = "in"
    for number, stage in enumerate(path.stages):
        name = f"s{number}"
        out = f"n{number}"
        ports = {stage.pin: previous, _output(stage.cell)[0]: out}
        ports.update({pin: f"tie_{name}_{pin}" for pin, _ in stage.ties})
        found.append((name, stage.cell, ports, dict(stage.ties)))
        receivers = stage.loads if number < len(path.stages) - 1 else path.ends
        for index, receiver in enumerate(receivers):
            load = f"{name}_l{index}"
            ports = {receiver.pin: out, _output(receiver.cell)[0]: f"{load}_y"}
            ports.update({pin: f"tie_{load}_{pin}" for pin, _ in receiver.ties})
            found.append((load, receiver.cell, ports, dict(receiver.ties)))
        previous = out
    return found


def verilog(path):
    instances = _instances(path)
    ties = [net for _, _, ports, _ in instances for net in ports.values() if net.startswith("tie_")]
    lines = [f"module {path.name} ({', '.join(['in'] + ties)});", "  input in;"]
    lines += [f"  input {net};" for net in ties]
    nets = sorted({net for _, _, ports, _ in instances for net in ports.values()} - set(ties) - {"in"})
    lines += [f"  wire {net};" for net in nets]
    for name, cell, ports, _ in instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in ports.items())
        lines.append(f"  {asap7.cell_name(cell, FLAVOUR)} {name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def deck(path, corner_name, input_edge, slew_ps):
    corner = asap7.corner(corner_name)
    vdd = corner.vdd
    ramp = slew_ps / 0.8
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    lines = [f"itwire timed path {path.name} at {corner_name}, input {input_edge} {slew_ps} ps",
             f".include \"{asap7.model_path(corner)}\""]
    cells = sorted({cell for _, cell, _, _ in _instances(path)})
    lines += [asap7.cell_netlist(asap7.cell_name(cell, FLAVOUR)) for cell in cells]
    lines += [f".temp {corner.temp}", ".options klu", f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
              f"VIN in 0 PWL(0 {start} {START_PS}p {start} {START_PS + ramp:.6g}p {end})"]
    for name, cell, ports, ties in _instances(path):
        full = asap7.cell_name(cell, FLAVOUR)
        nodes = []
        for port in asap7.cell_ports(full):
            if port in ("VDD", "VSS"):
                nodes.append(port)
            elif port in ties:
                nodes.append("VDD" if ties[port] else "VSS")
            else:
                nodes.append(ports[port])
        lines.append(f"X{name} {' '.join(nodes)} {full}")
    if path.wire_ff:
        lines += [f"Cwire{number} n{number} 0 {path.wire_ff}f" for number in range(len(path.stages))]
    last = f"n{len(path.stages) - 1}"
    tstop = START_PS + ramp + 800
    lines += [".control", "set num_threads=1", f"tran {TMAX_PS}p {tstop:.6g}p 0 {TMAX_PS}p"]
    edge = input_edge
    for number, stage in enumerate(path.stages):
        edge = ("fall" if edge == "rise" else "rise") if inverts(stage) else edge
        first, second = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
        lines += [f"meas tran a{number} trig v(in) val={vdd / 2} {input_edge}=1 targ v(n{number}) val={vdd / 2} "
                  f"{edge}=1",
                  f"meas tran s{number} trig v(n{number}) val={vdd * first} {edge}=1 targ v(n{number}) "
                  f"val={vdd * second} {edge}=1"]
    names = " ".join(f"a{n} s{n}" for n in range(len(path.stages)))
    lines += [f"meas tran v_end find v({last}) at={(tstop - 1) * 1e-12:.6g}",
              "echo \"point path\"", f"print {names} v_end", "echo \"end point\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice_arrival(path, corner_name, input_edge, slew_ps, folder):
    """ngspice's arrival at the last stage's output, input 50 % to output 50 %, in ps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.sp").write_text(deck(path, corner_name, input_edge, slew_ps))
    (folder / ".spiceinit").write_text(asap7.spiceinit())
    result = subprocess.run(["ngspice", "-b", "path.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode:
        raise AssertionError(f"{path.name}: ngspice exit {result.returncode}")
    names = [f"{kind}{n}" for n in range(len(path.stages)) for kind in "as"]
    points, _ = ngspice.parse_output(result.stdout + result.stderr, ("path",), names + ["v_end"])
    values = points["path"]
    vdd = asap7.corner(corner_name).vdd
    settled = values["v_end"] < 0.01 * vdd if output_edge(path, input_edge) == "fall" else values["v_end"] > 0.99 * vdd
    if not settled:
        raise AssertionError(f"{path.name}: the output ends at {values['v_end']:.4g} V")
    stages = [(values[f"a{n}"] * 1e12, values[f"s{n}"] * 1e12) for n in range(len(path.stages))]
    return stages[-1][0], stages


STA_SCRIPT = """read_liberty {liberty}
read_verilog path.v
link_design {top}
create_clock -name virtual -period 10000
set_input_delay 0 -clock virtual [get_ports in]
set_input_transition {slew} [get_ports in]
{ties}
{loads}
# Arrivals are read only after a report has timed the design; OpenSTA 3.1.0 crashes on the property before that.
report_check_types -max_slew -max_capacitance -violators
foreach name {{{pins}}} {{
  set pin [get_pins $name]
  foreach what {{arrival slew}} {{
    foreach min_max {{min max}} {{
      foreach edge {{rise fall}} {{
        puts "itwire: $name $what $min_max $edge [get_property $pin ${{what}}_${{min_max}}_${{edge}}]"
      }}
    }}
  }}
}}
"""


def sta_arrivals(path, liberty, input_edge, slew_ps, folder):
    """OpenSTA's early and late arrivals at the last stage's output, in ps, under set_case_analysis.

    Also returns each stage output's (early arrival, late arrival, early slew, late slew) in its own edge.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(verilog(path))
    ties = [f"set_case_analysis {level} [get_ports {net}]" for _, _, ports, levels in _instances(path)
            for pin, net in ports.items() if net.startswith("tie_") for level in [int(levels[pin])]]
    pins = [f"s{n}/{_output(stage.cell)[0]}" for n, stage in enumerate(path.stages)]
    # set_load on a net is its wire capacitance, in the Liberty's unit (fF)
    loads = [f"set_load {path.wire_ff:g} [get_nets n{n}]" for n in range(len(path.stages)) if path.wire_ff]
    script = STA_SCRIPT.format(liberty=Path(liberty).resolve(), top=path.name, slew=slew_ps, ties="\n".join(ties),
                               loads="\n".join(loads), pins=" ".join(pins))
    (folder / "path.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "path.tcl"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    text = result.stdout + result.stderr
    if result.returncode or re.search(r"^(Warning|Error)", text, re.M):
        raise AssertionError(f"{path.name}: OpenSTA said\n{text}")
    found = {}
    for name, what, min_max, edge, value in re.findall(r"^itwire: (\S+) (arrival|slew) (min|max) (rise|fall) (\S+)$",
                                                        text, re.M):
        found[(name, what, min_max, edge)] = float(value)
    stages = []
    edge = input_edge
    for pin, stage in zip(pins, path.stages):
        edge = ("fall" if edge == "rise" else "rise") if inverts(stage) else edge
        try:
            stages.append(tuple(found[(pin, what, min_max, edge)] for what in ("arrival", "slew")
                                for min_max in ("min", "max")))
        except KeyError:
            raise AssertionError(f"{path.name}: no arrival at {pin} in\n{text}") from None
        if any(abs(value) > 1e20 for value in stages[-1]):
            raise AssertionError(f"{path.name}: no arrival at {pin} in\n{text}")
    return stages[-1][0], stages[-1][1], stages


# THE PATHS OF ISSUE 31
def _receivers(cell, pin, ties, count=3):
    return tuple(Receiver(cell, pin, tuple(ties.items())) for _ in range(count))


PATH_A = TimedPath("path_a", [
    Stage("INVx1", "A", loads=_receivers("AO22x1", "B2", {"A1": 1, "A2": 0, "B1": 0})),
    Stage("INVx1", "A", loads=_receivers("NAND2xp5", "B", {"A": 0})),
    Stage("INVx1", "A", loads=_receivers("XOR2xp5", "B", {"A": 0})),
    Stage("INVx1", "A", loads=_receivers("MAJIxp5", "A", {"B": 0, "C": 0})),
    Stage("INVx1", "A", loads=_receivers("AO22x1", "A2", {"A1": 0, "B1": 1, "B2": 0})),
    Stage("INVx1", "A"),
])
PATH_B = TimedPath("path_b", [Stage("INVx1", "A")] + [Stage("XOR2xp5", "B", (("A", 1),)) for _ in range(5)]
               + [Stage("INVx1", "A")])
PATH_C = TimedPath("path_c", [Stage("INVx1", "A"), Stage("XOR2xp5", "B", (("A", 1),))],
               ends=(Receiver("INVx1", "A"), Receiver("INVx1", "A")))
PATH_D = TimedPath("path_d", [Stage("INVx1", "A")] + [Stage("MAJIxp5", "A", (("B", 1), ("C", 0))) for _ in range(5)]
               + [Stage("INVx1", "A")])


# THE PATHS OF ISSUE 36: receivers that pass their input on light loads
def path_e(wire_ff=0.0):
    return TimedPath("path_e", [Stage("INVx1", "A")] + [Stage("NAND2xp5", "B", (("A", 1),)) for _ in range(5)]
                     + [Stage("INVx1", "A")], wire_ff=wire_ff)


_EXTRA = (Receiver("INVx1", "A"),)
PATH_F = TimedPath("path_f", [
    Stage("INVx1", "A", loads=_EXTRA),
    Stage("BUFx2", "A", loads=_EXTRA),
    Stage("AO22x1", "A1", (("A2", 1), ("B1", 0), ("B2", 0)), loads=_EXTRA),
    Stage("XOR2xp5", "A", (("B", 0),), loads=_EXTRA),
    Stage("MAJIxp5", "B", (("C", 1), ("A", 0)), loads=_EXTRA),
    Stage("NAND2xp5", "A", (("B", 1),), loads=_EXTRA),
    Stage("INVx2", "A"),
], ends=(Receiver("INVx1", "A"), Receiver("INVx1", "A")), wire_ff=0.2)


def main():
    import argparse
    import tempfile
    parser = argparse.ArgumentParser()
    parser.add_argument("liberty_dir")
    parser.add_argument("--detail", action="store_true")
    parser.add_argument("cases", nargs="+")  # PATH:corner:edge:slew
    args = parser.parse_args()
    paths = {"A": PATH_A, "B": PATH_B, "C": PATH_C, "D": PATH_D, "E": path_e(), "E_wire": path_e(0.1), "F": PATH_F}
    for case in args.cases:
        name, corner, edge, slew = case.split(":")
        folder = Path(tempfile.mkdtemp())
        liberty = Path(args.liberty_dir) / f"itwire_asap7_R_{corner}.lib"
        early, late, sta_stages = sta_arrivals(paths[name], liberty, edge, float(slew), folder / "sta")
        real, spice_stages = ngspice_arrival(paths[name], corner, edge, float(slew), folder / "spice")
        if args.detail:
            for number, (timed, simulated) in enumerate(zip(sta_stages, spice_stages)):
                print(f"  s{number}: arrival {timed[0]:.2f} {timed[1]:.2f} / {simulated[0]:.2f}  "
                      f"slew {timed[2]:.2f} {timed[3]:.2f} / {simulated[1]:.2f}")
        print(f"{case}: sta {early:.2f} {late:.2f} ngspice {real:.2f} error {100 * (early - real) / real:+.1f} "
              f"{100 * (late - real) / real:+.1f} %", flush=True)


if __name__ == "__main__":
    main()
