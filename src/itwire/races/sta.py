import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..tcl import tcl_list, tcl_word
from .description import EDGES, ENDPOINTS, ROOT

TIE_METHODS = ("case", "logic", "netlist")
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima")
WARNING = re.compile(r"warning|error", re.I)  # OpenSTA prefixes both with the word
STA_SECONDS = 300  # a hung OpenSTA only; one race reads in well under a second


class StaError(Exception):
    pass


def script_path():
    path = Path(__file__).resolve().parents[3] / "tcl" / "race.tcl"
    if not path.is_file():
        raise StaError(f"missing {path}; install itwire from its checkout with pip install -e")
    return path


# VERILOG
def tie_port(stage, pin):
    return f"tie_{stage.instance}_{pin}"


def verilog(race, pins, tie_method, note):
    """Structural Verilog of a race; pins maps each cell to its input pins and output pin.

    Side inputs go to ports of their own for case analysis or logic constants, or to 1'b0 and 1'b1.
    """
    if tie_method not in TIE_METHODS:
        raise StaError(f"unknown tie method {tie_method!r} (one of {', '.join(TIE_METHODS)})")
    ties = [tie_port(s, pin) for s in race.stages for pin, _ in s.ties] if tie_method != "netlist" else []
    outputs = [f"{instance}_y" for instance in ENDPOINTS.values()]
    out = [f"// {note}", f"module {race.name} ({', '.join([ROOT] + ties + outputs)});"]
    out += [f"  input {name};" for name in [ROOT] + ties]
    out += [f"  output {name};" for name in outputs]
    out += [f"  wire {net.name};" for net in race.nets]
    for branch, endpoint in ENDPOINTS.items():
        previous = ROOT
        for stage in race.branch(branch):
            inputs, output = pins[stage.cell]
            if stage.input not in inputs or stage.output != output:
                raise StaError(f"{stage.instance}: {stage.cell} has no input {stage.input} or output {stage.output}")
            ties = dict(stage.ties)
            if sorted(ties) != sorted(p for p in inputs if p != stage.input):
                raise StaError(f"{stage.instance}: the ties {ties} do not cover the side inputs of {stage.cell}")
            connections = []
            for pin in inputs:
                if pin == stage.input:
                    connections.append(f".{pin}({previous})")
                elif tie_method == "netlist":
                    connections.append(f".{pin}(1'b{ties[pin]})")
                else:
                    connections.append(f".{pin}({tie_port(stage, pin)})")
            connections.append(f".{output}({stage.net})")
            out.append(f"  {stage.cell} {stage.instance} ({', '.join(connections)});")
            previous = stage.net
        inputs, output = pins[race.load_cell]
        if inputs != [race.load_pin]:
            raise StaError(f"load {race.load_cell} must have the one input {race.load_pin}")
        out.append(f"  {race.load_cell} {endpoint} (.{race.load_pin}({previous}), .{output}({endpoint}_y));")
    out.append("endmodule")
    return "\n".join(out) + "\n"


def branch_pins(race, branch):
    pins = []
    for stage in race.branch(branch):
        pins += [f"{stage.instance}/{stage.input}", f"{stage.instance}/{stage.output}"]
    return pins + [f"{ENDPOINTS[branch]}/{race.load_pin}"]


def observed_pins(race):
    """Every stage pin on the path and both endpoints, in path order."""
    return [pin for branch in ENDPOINTS for pin in branch_pins(race, branch)]


# RUN
@dataclass(frozen=True)
class Settings:
    period_ps: float
    input_slew_ps: float
    hold_ps: float
    setup_ps: float
    calculator: str = "dmp_ceff_elmore"
    tie_method: str = "case"


def run(race, libraries, verilog_path, spef_path, settings, folder, name="sta", foreign=False, sdf_out=None,
        sdf_in=None):
    """OpenSTA on one race at one layer corner; returns the pins' arrivals and slews and the checks, in ps.

    Any OpenSTA warning or error, a race net left unannotated, a max slew or max capacitance violation, or a
    report that is missing or cannot be read fails the run. With foreign libraries (the kit's own), a warning
    that OpenSTA gives on reading one of them is kept in the result under 'library_warnings' instead.
    With sdf_in the race is timed from that SDF instead of the SPEF, and a race arc that the SDF does not
    annotate fails the run. With sdf_out the run also writes its delays as SDF.
    """
    if settings.calculator not in CALCULATORS:
        raise StaError(f"unknown delay calculator {settings.calculator!r} (one of {', '.join(CALCULATORS)})")
    annotation = spef_path if sdf_in is None else sdf_in
    for path in list(libraries) + [verilog_path, annotation]:
        if path is None or not Path(path).is_file():
            raise StaError(f"{race.name}: missing {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    checks = [race.endpoint_edge(branch, edge) for edge in EDGES for branch in ("clock", "data")]
    ties = [] if settings.tie_method == "netlist" else [
        word for s in race.stages for pin, level in s.ties for word in (f"tie_{s.instance}_{pin}", level)]
    json_path = folder / f"{name}.json"
    wrapper = folder / f"{name}.tcl"
    sdf_out = Path(sdf_out).resolve() if sdf_out is not None else None

    # Each value is one escaped Tcl word, because a path may hold spaces, braces, $, [ and non-ASCII letters.
    values = {
        "libraries": [Path(p).resolve() for p in libraries], "verilog": Path(verilog_path).resolve(),
        "top": race.name, "spef": Path(spef_path).resolve() if sdf_in is None else "",
        "sdf": Path(sdf_in).resolve() if sdf_in is not None else "", "sdf_out": sdf_out or "",
        "calculator": settings.calculator, "period": settings.period_ps, "input_slew": settings.input_slew_ps,
        "hold": settings.hold_ps, "setup": settings.setup_ps, "checks": checks, "ties": ties,
        "tie_method": settings.tie_method, "pins": observed_pins(race), "json": json_path.name,
    }
    lines = [f"set {key} [list {tcl_list(value)}]" if isinstance(value, list) else f"set {key} {tcl_word(value)}"
             for key, value in values.items()]
    wrapper.write_text("\n".join(lines + [f"source {tcl_word(script_path())}"]) + "\n")
    json_path.unlink(missing_ok=True)
    if sdf_out is not None:
        sdf_out.unlink(missing_ok=True)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", wrapper.name], cwd=folder,
                                capture_output=True, text=True, timeout=STA_SECONDS)
    except OSError:
        raise StaError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"{race.name}: OpenSTA ran past {STA_SECONDS} s ({wrapper})") from None
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    kept = [str(Path(p).resolve()) for p in libraries] if foreign else []
    return judge(race, text, result.returncode, json_path, folder / f"{name}.log", kept,
                 "sdf" if sdf_in is not None else "spef", sdf_out is not None)


def judge(race, text, returncode, json_path, log_path, kept=(), source="spef", sdf_written=False):
    warnings = [line.strip() for line in text.splitlines() if WARNING.search(line)]
    library_warnings = [line for line in warnings
                        if line.startswith("Warning") and any(f" {path} line " in line for path in kept)]
    failures = [f"OpenSTA: {line}" for line in warnings if line not in library_warnings]
    if returncode != 0:
        failures.append(f"OpenSTA exit {returncode}")
    markers = [f"itwire: {source} read", "itwire: limit violations", "itwire: end of limit violations",
               "itwire: json written"] + (["itwire: sdf written"] if sdf_written else [])
    for marker in markers:
        if marker not in text:
            failures.append(f"OpenSTA did not reach '{marker}'")
    failures += unannotated(race, text)
    failures += unannotated_arcs(race, text)
    failures += violations(text)
    if failures:
        raise StaError(f"{race.name}: {failures[0]} (and {len(failures) - 1} more; log {log_path})")
    report = read_report(race, json_path)
    report["library_warnings"] = library_warnings
    return report


def unannotated(race, text):
    """Race nets that OpenSTA lists as unannotated or partly annotated, by their driver pins."""
    drivers = {f"{s.instance}/{s.output}": s.net for s in race.stages}
    failures, listing = [], False
    for line in text.splitlines():
        if re.match(r"Found \d+ (partially )?unannotated drivers", line):
            listing = True
        elif listing and line.startswith("  "):
            continue
        elif listing and line.startswith(" "):
            pin = line.strip()
            if pin in drivers:
                failures.append(f"OpenSTA: race net {drivers[pin]} (driver {pin}) is not fully annotated")
        else:
            listing = False
    return failures


def unannotated_arcs(race, text):
    """Race arcs, cell or net, that OpenSTA lists as not annotated from the SDF."""
    arcs = set()
    for branch in ENDPOINTS:
        path = [ROOT] + branch_pins(race, branch)
        arcs.update(zip(path, path[1:]))
    failures, listing = [], False
    for line in text.splitlines():
        if line.startswith("Unannotated Arcs"):
            listing = True
        elif listing and line.startswith(" ") and "->" in line:
            start, end = line.split("->")
            if (start.split()[-1], end.split()[0]) in arcs:
                failures.append(f"OpenSTA: race arc {' '.join(line.split())} is not annotated from the SDF")
        else:
            listing = False
    return failures


def violations(text):
    inside, found = False, []
    for line in text.splitlines():
        if line.startswith("itwire: limit violations"):
            inside = True
        elif line.startswith("itwire: end of limit violations"):
            inside = False
        elif inside and line.strip():
            found.append(f"OpenSTA limit check: {line.strip()}")
    return found


def read_report(race, json_path):
    path = Path(json_path)
    if not path.is_file():
        raise StaError(f"{race.name}: OpenSTA wrote no report {path}")
    try:
        data = json.loads(path.read_text())
        pins, checks = data["pins"], data["checks"]
        for pin in observed_pins(race):
            values = pins[pin]
            for key in ("arrival", "slew"):
                for min_max in ("max", "min"):
                    for edge in EDGES:
                        figure = values[f"{key}_{min_max}_{edge}"]
                        if not isinstance(figure, (int, float)) or not math.isfinite(figure):
                            raise ValueError(f"{pin} {key}_{min_max}_{edge} is {figure!r}")
        found = {}
        for check in checks:
            role = {"hold": "hold", "setup": "setup"}[check["role"].split()[-1]]
            root = next(e for e in EDGES if race.endpoint_edge("data", e) == check["data_edge"])
            if check["root_edge"] != root:
                raise ValueError(f"the {role} check of the data pin's {check['data_edge']} edge is clocked by the "
                                 f"root's {check['root_edge']} edge, not its {root} edge")
            if (role, root) in found:
                raise ValueError(f"two {role} checks for the root's {root} edge")
            found[(role, root)] = {k: float(check[k]) for k in ("slack", "data_arrival", "data_required",
                                                                 "clock_delay", "margin")}
    except (OSError, ValueError, KeyError, TypeError, StopIteration) as error:
        raise StaError(f"{race.name}: cannot read the OpenSTA report {path}: {error}") from None
    missing = [f"{role} {edge}" for role in ("hold", "setup") for edge in EDGES if (role, edge) not in found]
    if missing:
        raise StaError(f"{race.name}: the OpenSTA report {path} has no check for {', '.join(missing)}")
    return {"pins": pins, "checks": found}


def branch_arrival(race, report, branch, root_edge, min_max, period_ps):
    """A branch's endpoint arrival after one root edge; the falling root edge comes half a period in."""
    pin = f"{ENDPOINTS[branch]}/{race.load_pin}"
    edge = race.endpoint_edge(branch, root_edge)
    arrival = report["pins"][pin][f"arrival_{min_max}_{edge}"]
    return arrival if root_edge == "rise" else arrival - period_ps / 2


# SDF READ-BACK
def retimed(race, libraries, verilog_path, spef_path, settings, folder, name="sta", limit_ps=0.01, foreign=False):
    """Times the race from the SPEF, then again from the SDF that the first run writes, and compares the slacks."""
    sdf_path = Path(folder) / f"{name}.sdf"
    timed = run(race, libraries, verilog_path, spef_path, settings, folder, name, foreign, sdf_out=sdf_path)
    read_back = run(race, libraries, verilog_path, None, settings, folder, f"{name}_sdf", foreign, sdf_in=sdf_path)
    return compare(race, timed, read_back, limit_ps)


def compare(race, timed, read_back, limit_ps=0.01):
    """Both reports and the largest slack difference over the checks; beyond limit_ps on any check fails."""
    differences = {key: abs(read_back["checks"][key]["slack"] - check["slack"])
                   for key, check in timed["checks"].items()}
    worst = max(differences, key=differences.get)
    if differences[worst] > limit_ps:
        role, edge = worst
        raise StaError(f"{race.name}: the {role} slack of the root's {edge} edge is "
                       f"{timed['checks'][worst]['slack']:.4f} ps from the SPEF and "
                       f"{read_back['checks'][worst]['slack']:.4f} ps from its SDF, "
                       f"{differences[worst]:.4f} ps apart (limit {limit_ps} ps)")
    return {"spef": timed, "sdf": read_back, "slack_difference_ps": differences[worst]}
