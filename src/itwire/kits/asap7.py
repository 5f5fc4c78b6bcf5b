import gzip
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import KitError

NAME = "asap7"
FLAVOURS = {"R": "rvt", "L": "lvt", "SL": "slvt"}
LIBERTY_FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
SUPPLY_PINS = ("VDD", "VSS")


# UNITS AND THRESHOLDS
@dataclass(frozen=True)
class Units:
    time: str = "1ps"
    capacitance: tuple = (1, "ff")
    resistance: str = "1kohm"
    voltage: str = "1V"
    current: str = "1mA"
    leakage_power: str = "1pW"
    time_s: float = 1e-12
    capacitance_f: float = 1e-15
    energy_j: float = 1e-15  # internal energy in fJ (V times fF)
    leakage_w: float = 1e-12


UNITS = Units()
DELAY_PCT = 50.0
SLEW_LOW_PCT = 10.0
SLEW_HIGH_PCT = 90.0


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", 0.70, 25.0),
    "ff": Corner("ff", "ff", 0.77, 0.0),
    "ss": Corner("ss", "ss", 0.63, 100.0),
}


# PATHS
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("asap7: $PDK_ROOT is not set")
    path = Path(root) / "asap7"
    if not path.is_dir():
        raise KitError(f"asap7: no kit at {path} ($PDK_ROOT)")
    return path


def flow_platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise KitError("asap7: $FLOW_HOME is not set")
    path = Path(home) / "platforms" / "asap7"
    if not path.is_dir():
        raise KitError(f"asap7: no platform at {path} ($FLOW_HOME)")
    return path


def netlist_path(flavour):
    if flavour not in FLAVOURS:
        raise KitError(f"asap7: unknown flavour {flavour!r}")
    path = pdk_root() / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"
    if not path.is_file():
        raise KitError(f"asap7: missing netlist {path}")
    return path


def model_path(corner):
    path = pdk_root() / "models" / "ngspice" / f"7nm_{corner.process.upper()}.pm"
    if not path.is_file():
        raise KitError(f"asap7: missing model file {path}")
    return path


def osdi_path():
    path = pdk_root() / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise KitError(f"asap7: missing OSDI model {path}")
    return path


def spiceinit():
    return f"osdi {osdi_path()}\nset num_threads=1\n"


def cell_name(short, flavour):
    if flavour not in FLAVOURS:
        raise KitError(f"asap7: unknown flavour {flavour!r}")
    return f"{short}_ASAP7_75t_{flavour}"


def flavour_of(cell):
    match = re.fullmatch(r"\w+_ASAP7_75t_(R|L|SL)", cell)
    if not match:
        raise KitError(f"asap7: {cell!r} is not an ASAP7 7.5-track cell name")
    return match.group(1)


def corner(name):
    if name not in CORNERS:
        raise KitError(f"asap7: unknown PVT corner {name!r}")
    return CORNERS[name]


# NETLIST
ELEMENT = re.compile(r"^[rRcCmMxX]\S*\s")
# The cell netlists hold resistors of 1e-5 ohm (251 in each flavour's file). Their 1e5 S leaves rounding noise of
# about 1.5e-11 A in solved branch currents, ten times ngspice's tolerance on a leakage-sized current, so an
# operating point converged or not by rounding luck. Every resistor below the floor is raised to it.
RESISTOR_FLOOR_OHM = 0.01
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def _logical_lines(path):
    # Continuation lines are joined before parsing, so '$' annotations on them go too.
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.rstrip("\n")
            if text.startswith("+"):
                if not lines:
                    raise KitError(f"{path}:{number}: continuation with no line before it")
                first, joined = lines[-1]
                lines[-1] = (first, joined + " " + text[1:])
            else:
                lines.append((number, text))
    return lines


def _strip_annotation(text):
    return re.sub(r"\s\$.*$", "", text).rstrip()


def _fix_device(text):
    fields = text.split()
    fields[0] = "N" + fields[0]
    return " ".join(f for f in fields if not f.upper().startswith("W="))


def _subcircuits(path):
    blocks = {}
    current = None
    for number, text in _logical_lines(path):
        stripped = _strip_annotation(text)
        if not stripped or stripped.startswith("*"):
            continue
        head = stripped.split()[0].lower()
        if head == ".subckt":
            if current is not None:
                raise KitError(f"{path}:{number}: .subckt inside {current[0]}")
            name = stripped.split()[1]
            current = (name, number, [stripped])
        elif head == ".ends":
            if current is None:
                raise KitError(f"{path}:{number}: .ends with no .subckt")
            name, first, body = current
            body.append(".ends")
            blocks[name] = (first, body)
            current = None
        elif current is None:
            raise KitError(f"{path}:{number}: line outside any .subckt: {text.strip()}")
        elif ELEMENT.match(stripped + " "):
            current[2].append(_check_element(path, number, stripped))
        else:
            raise KitError(f"{path}:{number}: cannot read netlist line: {text.strip()}")
    if current is not None:
        raise KitError(f"{path}: .subckt {current[0]} has no .ends")
    return blocks


def _check_element(path, number, text):
    fields = text.split()
    kind = fields[0][0].upper()
    if kind in "RC":
        if len(fields) != 4 or not _is_value(fields[3]):
            raise KitError(f"{path}:{number}: cannot read netlist line: {text}")
        if kind == "R" and value(fields[3]) < RESISTOR_FLOOR_OHM:
            return " ".join(fields[:3] + [f"{RESISTOR_FLOOR_OHM:g}"])
        return text
    if kind == "M":
        params = [f for f in fields[6:]]
        if len(fields) < 7 or any("=" not in p for p in params):
            raise KitError(f"{path}:{number}: cannot read netlist line: {text}")
        return _fix_device(text)
    if len(fields) < 2:
        raise KitError(f"{path}:{number}: cannot read netlist line: {text}")
    return text


VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|f|p|n|u|m|k|g)?", re.I)


def _is_value(text):
    return VALUE.fullmatch(text) is not None


def value(text):
    """A SPICE number with its scale letter, as a float."""
    match = VALUE.fullmatch(text)
    if not match:
        raise KitError(f"asap7: {text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


_NETLIST_CACHE = {}


def cell_netlist(cell, path=None):
    """Subcircuit text of one cell and its PM_ subcircuits, devices fixed up for OSDI."""
    path = Path(path) if path else netlist_path(flavour_of(cell))
    key = (str(path), path.stat().st_mtime_ns)
    if key not in _NETLIST_CACHE:
        _NETLIST_CACHE[key] = _subcircuits(path)
    blocks = _NETLIST_CACHE[key]
    if cell not in blocks:
        raise KitError(f"{path}: no cell {cell}")
    parts = []
    for name, (_, body) in blocks.items():
        if name.startswith(f"PM_{cell}%"):
            parts.append("\n".join(body))
    parts.append("\n".join(blocks[cell][1]))
    return "\n\n".join(parts) + "\n"


def cell_ports(cell, path=None):
    text = cell_netlist(cell, path)
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            return fields[2:]
    raise KitError(f"asap7: no port line for {cell}")


# LEF AND KIT LIBERTY
def lef_path(flavour):
    path = flow_platform() / "lef" / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef"
    if not path.is_file():
        raise KitError(f"asap7: missing LEF {path}")
    return path


def cell_area(cell):
    """Area in um2 from the SIZE of the cell's LEF macro."""
    path = lef_path(flavour_of(cell))
    inside = False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if fields[:2] == ["MACRO", cell]:
                inside = True
            elif inside and fields[:1] == ["SIZE"]:
                if len(fields) != 5 or fields[2] != "BY":
                    raise KitError(f"{path}:{number}: cannot read SIZE line")
                return round(float(fields[1]) * float(fields[3]), 6)
            elif inside and fields[:1] == ["END"] and fields[1:2] == [cell]:
                break
    raise KitError(f"{path}: no SIZE for {cell}")


def kit_liberty(cell, corner_name):
    """The kit's shipped NLDM Liberty that holds the cell at a corner, read where it lies."""
    flavour = LIBERTY_FLAVOURS[flavour_of(cell)]
    process = corner(corner_name).process.upper()
    folder = flow_platform() / "lib" / "NLDM"
    for path in sorted(folder.glob(f"asap7sc7p5t_*_{flavour}_{process}_nldm_2*.lib*")):
        if _liberty_text(path).find(f"cell ({cell})") >= 0:
            return path
    raise KitError(f"asap7: no kit Liberty holds {cell} at {corner_name}")


_LIBERTY_TEXT = {}


def _liberty_text(path):
    if path not in _LIBERTY_TEXT:
        opener = gzip.open if path.suffix == ".gz" else open
        with opener(path, "rt") as handle:
            _LIBERTY_TEXT[path] = handle.read()
    return _LIBERTY_TEXT[path]


def load_range(cell, corner_name):
    """First and last load index of the kit's delay template for this cell, in fF."""
    path = kit_liberty(cell, corner_name)
    text = _liberty_text(path)
    start = text.find(f"cell ({cell})")
    match = re.compile(r'cell_(?:rise|fall)\s*\(\s*\w+\s*\)\s*\{\s*index_1\s*\("[^"]*"\);\s*index_2\s*\("([^"]*)"\)').search(text, start)
    if not match:
        raise KitError(f"{path}: no delay table for {cell}")
    values = [float(v) for v in match.group(1).split(",")]
    return values[0], values[-1]


def characterise_inputs(cells, flavour, corner_names):
    """Every kit file that characterising these cells reads, each checked to be there."""
    files = {netlist_path(flavour), osdi_path(), lef_path(flavour)}
    for corner_name in corner_names:
        files.add(model_path(corner(corner_name)))
        files |= {kit_liberty(cell, corner_name) for cell in cells}
    return sorted(files)


# ROUTING LAYERS
# set_layer_rc takes the platform Liberty's units: kohm and fF, per um of wire and per via cut.
LAYER_R_UNIT = "kohm/um"
LAYER_C_UNIT = "fF/um"
VIA_R_UNIT = "kohm"
MIN_LAYER_C = 0.01  # fF/um; the platform sets M1 to 1e-10 as a placeholder


def _platform_setting(name):
    path = flow_platform() / "config.mk"
    if not path.is_file():
        raise KitError(f"asap7: missing platform config {path}")
    for line in path.read_text().splitlines():
        match = re.match(rf"\s*export\s+{name}\s*\??=\s*(\S+)\s*$", line)
        if match:
            return match.group(1)
    raise KitError(f"{path}: no setting {name}")


def routing_layers():
    first, last = _platform_setting("MIN_ROUTING_LAYER"), _platform_setting("MAX_ROUTING_LAYER")
    numbers = [int(re.fullmatch(r"M(\d+)", name).group(1)) for name in (first, last)]
    return [f"M{n}" for n in range(numbers[0], numbers[1] + 1)]


def clock_layers():
    first = int(re.fullmatch(r"M(\d+)", _platform_setting("MIN_CLK_ROUTING_LAYER")).group(1))
    return [name for name in routing_layers() if int(name[1:]) >= first]


def set_rc_path():
    path = flow_platform() / "setRC.tcl"
    if not path.is_file():
        raise KitError(f"asap7: missing {path}")
    return path


def layer_rc(path=None):
    """R in kohm/um and C in fF/um of every routing layer, and R in kohm of every via cut."""
    path = Path(path) if path else set_rc_path()
    layers, vias = {}, {}
    pattern = re.compile(r"set_layer_rc\s+-(layer|via)\s+(\S+)\s+-resistance\s+(\S+)(?:\s+-capacitance\s+(\S+))?\s*$")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text.startswith("set_layer_rc"):
            continue
        match = pattern.match(text)
        try:
            values = [float(v) for v in match.groups()[2:] if v is not None] if match else None
        except ValueError:
            values = None
        if not values or (match.group(1) == "layer") != (len(values) == 2):
            raise KitError(f"{path}:{number}: cannot read {text}")
        if match.group(1) == "layer":
            layers[match.group(2)] = (values[0], values[1], number)
        else:
            vias[match.group(2)] = values[0]
    found = {}
    for name in routing_layers():
        if name not in layers:
            raise KitError(f"{path}: no set_layer_rc for routing layer {name}")
        resistance, capacitance, number = layers[name]
        if capacitance < MIN_LAYER_C:
            raise KitError(f"{path}:{number}: routing layer {name} has {capacitance} {LAYER_C_UNIT}, "
                           f"under {MIN_LAYER_C}")
        found[name] = (resistance, capacitance)
    return found, vias


def via_between(lower, upper):
    """Name of the via cut from a metal layer to the one above it."""
    return f"V{int(lower[1:])}"


def tech_lef_path():
    path = flow_platform() / "lef" / "asap7_tech_1x_201209.lef"
    if not path.is_file():
        raise KitError(f"asap7: missing technology LEF {path}")
    return path


def layer_directions():
    directions = {}
    layer = None
    for line in tech_lef_path().read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["LAYER"] and len(fields) == 2:
            layer = fields[1]
        elif fields[:1] == ["DIRECTION"] and layer:
            directions[layer] = fields[1].lower()
    missing = [name for name in routing_layers() if name not in directions]
    if missing:
        raise KitError(f"{tech_lef_path()}: no DIRECTION for {', '.join(missing)}")
    return {name: directions[name] for name in routing_layers()}


def layer_inputs():
    """The platform files that layer R and C, routing layers and directions come from."""
    return [set_rc_path(), tech_lef_path(), flow_platform() / "config.mk"]
