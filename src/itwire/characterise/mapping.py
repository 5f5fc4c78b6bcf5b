import os
import re
import subprocess
from pathlib import Path

from . import libread


class MappingError(Exception):
    pass


def script():
    path = Path(__file__).resolve().parents[3] / "tcl" / "yosys_map.tcl"
    if not path.is_file():
        raise MappingError(f"missing {path}")
    return path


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
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{Path(liberty).stem}.v"
    log = out_dir / f"{Path(liberty).stem}.log"
    environment = dict(os.environ, ITWIRE_LIBERTY=str(Path(liberty).resolve()), ITWIRE_TOP=top,
                       ITWIRE_DESIGN=str(Path(design).resolve()), ITWIRE_NETLIST=str(netlist.resolve()),
                       TMPDIR="/tmp")
    # ABC hangs where TERM is unset or dumb and TMPDIR is long.
    environment.setdefault("TERM", "xterm")
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-c", str(script())], capture_output=True, text=True,
                            env=environment)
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
