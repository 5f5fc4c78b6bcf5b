import json
import os
import re
import subprocess
from pathlib import Path

from .. import corners, kits, outputs, readback, spef
from ..characterise import libread
from ..tcl import tcl_list, tcl_word
from ..spec import SpecError, read_toml
from . import description, generate, spice, verilog
from .description import NetError

CLASSES = ("data", "clock")
CLASS_KEYS = {"count", "pairs", "boxes_um", "sinks", "drivers", "sink"}


class CheckError(Exception):
    pass


def _section(spec, path, name):
    section = spec.get(name)
    if not isinstance(section, dict):
        raise SpecError(f"{path}: no [{name}] table")
    return section


def _class_settings(route, path, kit, net_class):
    settings = route.get(net_class)
    if not isinstance(settings, dict) or set(settings) - CLASS_KEYS - {"input_slew_ps"} or CLASS_KEYS - set(settings):
        raise SpecError(f"{path}: [route.{net_class}] needs exactly {', '.join(sorted(CLASS_KEYS))} "
                        f"and may set input_slew_ps")
    allowed = kit.clock_layers() if net_class == "clock" else route["data_layers"]
    for pair in settings["pairs"]:
        if len(pair) != 2 or set(pair) - set(allowed):
            raise SpecError(f"{path}: {net_class} layer pair {pair} is outside {', '.join(allowed)}")
    return {**settings, "draws": route["draws"]}


# ROUTE
def route(spec_path, out_dir, log=print):
    """Draw the sample's nets and write one description each, as one set; refused draws go to refused.txt."""
    spec = read_toml(spec_path)
    section = _section(spec, spec_path, "route")
    for key in ("seed", "layers", "liberty", "draws", "data_layers"):
        if key not in section:
            raise SpecError(f"{spec_path}: [route] has no {key}")
    kit = kits.load(_section(spec, spec_path, "characterise")["kit"])
    layer_spec = corners.read_spec(section["layers"], kit)
    settings = {net_class: _class_settings(section, spec_path, kit, net_class) for net_class in CLASSES}
    library_set = outputs.require(section["liberty"], "characterise", "itwire characterise")
    library = libread.read(section["liberty"])
    for net_class, chosen in settings.items():
        for cell_name in chosen["drivers"]:
            libread.cell(library, cell_name)
        libread.pin(libread.cell(library, chosen["sink"][0]), chosen["sink"][1])

    inputs = [section["layers"]] + kit.layer_inputs()
    with outputs.OutputSet(out_dir, "route", spec_path, ("route",), inputs, [library_set]) as output:
        written, refused_lines, missing = [], [], []
        for net_class in CLASSES:
            for index in range(settings[net_class]["count"]):
                name = f"{net_class}{index}"
                net, refused = generate.generate(kit, layer_spec, library, name, net_class, section["seed"],
                                                 settings[net_class])
                refused_lines += [f"{name} draw {draw} box {box} um: {why}" for draw, box, why in refused]
                if net is None:
                    missing.append(name)
                    continue
                description.write(net, output.path / f"{name}.toml",
                                  f"net description written by itwire route from {spec_path}, seed {net.seed}")
                written.append(str(Path(out_dir) / f"{name}.toml"))
        (output.path / "refused.txt").write_text("".join(line + "\n" for line in refused_lines))
        log(f"itwire route: {len(written)} nets, {len(refused_lines)} draws refused (refused.txt)")
        if missing:
            raise NetError(f"no draw of {', '.join(missing)} stayed inside its driver's tables in "
                           f"{section['draws']} draws (refused draws in {output.failed / 'refused.txt'})")
        output.commit(nets=len(written))
    return written


# EXTRACT
def extract(spec_path, nets_dir, out_dir, log=print):
    """SPEF and ngspice RC netlists at every layer corner and nominal, their read-back checks, and OpenSTA."""
    spec = read_toml(spec_path)
    section = _section(spec, spec_path, "extract")
    for key in ("design", "layers", "liberty"):
        if key not in section:
            raise SpecError(f"{spec_path}: [extract] has no {key}")
    kit = kits.load(_section(spec, spec_path, "characterise")["kit"])
    layer_spec = corners.read_spec(section["layers"], kit)
    layer_rc, vias = kit.layer_rc()
    library_set = outputs.require(section["liberty"], "characterise", "itwire characterise")
    nets_set = outputs.require(nets_dir, "route", "itwire route")
    paths = sorted(Path(nets_dir).glob("*.toml"))
    if not paths:
        raise NetError(f"no net descriptions in {nets_dir}")
    nets = [description.read(path) for path in paths]
    used = sorted({layer for net in nets for layer in net.used_layers()}, key=lambda layer: int(layer[1:]))
    inputs = [section["layers"]] + kit.layer_inputs()
    with outputs.OutputSet(out_dir, "extract", spec_path, ("extract",), inputs, [nets_set, library_set]) as output:
        summary = _extract(section, kit, layer_spec, layer_rc, vias, nets, used, spec_path, output.path, log)
        output.commit(corners=summary["corners"])
    return summary


def _extract(section, kit, layer_spec, layer_rc, vias, nets, used, spec_path, out_dir, log):
    names = corners.names(used, layer_spec)
    for folder in ("spef", "rc"):
        (out_dir / folder).mkdir()
    note = f"itwire extract of {spec_path}"
    design = section["design"]
    checks = {"agreement": [], "direction": [], "opensta": []}
    read = {}
    for corner in [corners.NOMINAL] + names:
        spef_path = out_dir / "spef" / f"{corner}.spef"
        rc_path = out_dir / "rc" / f"{corner}.sp"
        spef.write(spef_path, design, nets, corner, layer_spec, layer_rc, vias, note)
        spice.write(rc_path, nets, corner, layer_spec, layer_rc, vias, note)
        read[corner] = (spef.read(spef_path), spice.read(rc_path))
        checks["agreement"] += readback.agreement(read[corner][0], read[corner][1],
                                                  f"{corner}: SPEF and RC netlist")
    for corner in names:
        for index, what in ((0, "SPEF"), (1, "RC netlist")):
            checks["direction"] += readback.directions(read[corners.NOMINAL][index], read[corner][index], corner,
                                                       layer_spec, f"{corner} {what}")
    library = libread.read(section["liberty"])
    cells = {}
    for net in nets:
        for pin in net.pins:
            cells[pin.cell] = _pins_of(library, pin.cell)
    verilog_path = out_dir / f"{design}.v"
    verilog.write(verilog_path, design, nets, cells, note)
    boundary = {f"in_{net.name}" for net in nets}
    boundary |= {f"{sink.instance}/{cells[sink.cell][1]}" for net in nets for sink in net.sinks}
    sta_lines = read_in_opensta(section["liberty"], verilog_path, design, sorted((out_dir / "spef").glob("*.spef")),
                                out_dir / "opensta.log", boundary)
    checks["opensta"] += sta_lines
    summary = {"nets": len(nets), "used_layers": used, "corners": len(names), "spef_files": len(names) + 1,
               "rc_files": len(names) + 1, "failures": checks}
    (out_dir / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    log(f"itwire extract: {len(nets)} nets on {', '.join(used)}, {len(names)} layer corners and nominal, "
        f"{len(names) + 1} SPEF files")
    failed = {name: lines for name, lines in checks.items() if lines}
    for name, lines in failed.items():
        log(f"  {name} check: {len(lines)} failures, the first: {lines[0]}")
    if failed:
        raise CheckError(f"the {', '.join(failed)} check failed")
    return summary


def _pins_of(library, cell_name):
    cell = libread.cell(library, cell_name)
    inputs = [p.args[0] for p in cell.find("pin") if p.attributes.get("direction") == "input"]
    outputs = [p.args[0] for p in cell.find("pin") if p.attributes.get("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise NetError(f"cell {cell_name} needs one input and one output to join the design")
    return inputs[0], outputs[0]


WARNING = re.compile(r"warning|error", re.I)  # OpenSTA prefixes both with the word


def read_in_opensta(liberty, verilog_path, design, spefs, log_path, boundary):
    """OpenSTA reads every SPEF; any warning or error, and any unannotated net, is a failure."""
    script = Path(__file__).resolve().parents[3] / "tcl" / "read_spef.tcl"
    if not script.is_file():
        raise CheckError(f"missing {script}")
    # The script names the set's own files relative to it, so it still runs after the set is moved into place.
    wrapper = Path(log_path).with_suffix(".tcl")
    folder = wrapper.parent.resolve()
    files = [os.path.relpath(Path(s).resolve(), folder) for s in spefs]
    wrapper.write_text(f"set liberty {tcl_word(Path(liberty).resolve())}\n"
                       f"set verilog {tcl_word(os.path.relpath(Path(verilog_path).resolve(), folder))}\n"
                       f"set top {tcl_word(design)}\nset spefs [list {tcl_list(files)}]\n"
                       f"source {tcl_word(script)}\n")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", wrapper.name], cwd=folder,
                                capture_output=True, text=True)
    except OSError:
        raise CheckError("sta (OpenSTA) is not on PATH") from None
    text = result.stdout + result.stderr
    Path(log_path).write_text(text)
    failures = [f"OpenSTA: {line.strip()}" for line in text.splitlines() if WARNING.search(line)]
    if result.returncode != 0:
        failures.append(f"OpenSTA exit {result.returncode} (log {log_path})")
    if f"itwire: read {len(spefs)} files" not in text:
        failures.append(f"OpenSTA did not read all {len(spefs)} SPEF files (log {log_path})")
    # Only the boundary nets (top inputs and the sinks' outputs) may stay unannotated.
    listing = False
    for line in text.splitlines():
        if re.match(r"Found \d+ unannotated drivers", line):
            listing = True
        elif listing and line.startswith(" "):
            name = line.strip()
            if name not in boundary:
                failures.append(f"OpenSTA: driver {name} of a sample net is unannotated")
        else:
            listing = False
    return failures
