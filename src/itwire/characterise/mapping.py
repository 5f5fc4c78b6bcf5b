import itertools
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ..tcl import tcl_word
from . import function, libread


class MappingError(Exception):
    pass


def script():
    path = Path(__file__).resolve().parents[3] / "tcl" / "yosys_map.tcl"
    if not path.is_file():
        raise MappingError(f"missing {path}")
    return path


# TCL WORDS


# TWO-INPUT GATE
def and_like(cell_function):
    """True for a function of two inputs that is AND up to inversion of its inputs and output.

    Those are the functions true on exactly one or exactly three of the four input states.
    """
    if len(cell_function.inputs) != 2:
        return False
    states = itertools.product((False, True), repeat=2)
    ones = sum(cell_function(dict(zip(cell_function.inputs, levels))) for levels in states)
    return ones in (1, 3)


def two_input_gates(library, liberty):
    """Cells of the library that ABC can take as its two-input AND gate."""
    gates = []
    for cell in library.find("cell"):
        if cell.attributes.get("dont_use") == "true":
            continue
        pins = cell.find("pin")
        inputs = [p.args[0] for p in pins if p.attributes.get("direction") == "input"]
        outputs = [p for p in pins if p.attributes.get("direction") == "output"]
        if len(inputs) != 2 or len(outputs) != 1 or "function" not in outputs[0].attributes:
            continue
        try:
            cell_function = function.parse(outputs[0].attributes["function"], inputs)
        except function.FunctionError as error:
            raise MappingError(f"{liberty}: cell {cell.args[0]}: {error}") from None
        if and_like(cell_function):
            gates.append(cell.args[0])
    return gates


def instances(netlist):
    """Cell type of every instance in a netlist that Yosys wrote."""
    text = Path(netlist).read_text()
    body = text[text.index(");") + 2:] if ");" in text else text
    found = re.findall(r"^\s*(\\?[A-Za-z_$][\w$]*)\s+(\\?[\w$.\[\]]+)\s*\(", body, re.M)
    return [cell for cell, _ in found if cell not in ("module", "assign")]


def map_design(liberty, design, top, out_dir):
    """Map the design onto the Liberty with Yosys and ABC; every instance must be one of the library's cells."""
    library = libread.read(liberty)
    cells = {group.args[0] for group in library.find("cell")}
    if not two_input_gates(library, liberty):
        raise MappingError(f"{liberty} has no two-input AND-like gate (of the NAND2, NOR2, AND2 or OR2 kind), "
                           "which ABC needs to map a design")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = (out_dir / f"{Path(liberty).stem}.v").resolve()
    log = (out_dir / f"{Path(liberty).stem}.log").resolve()
    netlist.unlink(missing_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    # ABC hangs where TERM is unset or dumb and TMPDIR is long.
    environment.setdefault("TERM", "xterm")

    # Yosys hands the Liberty's path on to ABC through sh and ABC's own command line, which break on quotes,
    # globs and backquotes, so ABC reads a copy under a plain name. The wrapper holds the script's text and is
    # named from its own folder, because Yosys also reads the name of a -c script or a sourced file as Latin-1.
    try:
        with tempfile.TemporaryDirectory(prefix="itwire-map-", dir="/tmp") as scratch:
            scratch = Path(scratch)
            shutil.copyfile(liberty, scratch / "library.lib")
            settings = {"liberty": Path(liberty).resolve(), "abc_liberty": scratch / "library.lib",
                        "design": Path(design).resolve(), "top": top, "netlist": netlist}
            wrapper = "".join(f"set {name} {tcl_word(value)}\n" for name, value in settings.items())
            (scratch / "map.tcl").write_text(wrapper + script().read_text())
            try:
                result = subprocess.run(["yosys", "-q", "-l", str(log), "-c", "map.tcl"], cwd=scratch,
                                        capture_output=True, text=True, env=environment)
            except OSError:
                raise MappingError("yosys is not on PATH") from None
    except OSError as error:
        raise MappingError(f"cannot prepare the yosys run of {liberty}: {error.filename}: {error.strerror}") from None
    if result.returncode != 0:
        raise MappingError(f"yosys failed on {liberty} (log {log}): {result.stderr.strip()[-500:]}")
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no netlist for {liberty}")
    return check_netlist(netlist, cells, liberty)


def check_netlist(netlist, cells, liberty):
    """Count of each cell in the netlist; a netlist with no cell or with a cell not in cells fails."""
    used = instances(netlist)
    if not used:
        raise MappingError(f"the netlist mapped onto {liberty} has no cell")
    foreign = sorted(set(used) - cells)
    if foreign:
        raise MappingError(f"the netlist mapped onto {liberty} holds cells that are not the library's: {foreign}")
    counts = {}
    for cell in used:
        counts[cell] = counts.get(cell, 0) + 1
    return counts
