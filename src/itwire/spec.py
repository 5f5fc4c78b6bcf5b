import tomllib
from pathlib import Path

from .kits import KitError


class SpecError(Exception):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"missing spec {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def table(spec, spec_path, name):
    section = spec.get(name)
    if not isinstance(section, dict):
        raise SpecError(f"{spec_path}: no [{name}] table")
    return section


def _keys(section, where, keys):
    unknown, missing = set(section) - set(keys), set(keys) - set(section)
    if unknown or missing:
        raise SpecError(f"{where} " + "; ".join(
            part for part in (f"unknown {', '.join(sorted(unknown))}" if unknown else "",
                              f"no {', '.join(sorted(missing))}" if missing else "") if part))


# VALUES
def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _whole(where, key, value, least):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise SpecError(f"{where} {key} must be a whole number of at least {least}, not {value!r}")


def _positive(where, key, value, zero=False):
    if not _is_number(value) or value < 0 or (value == 0 and not zero):
        bound = "at least 0" if zero else "above 0"
        raise SpecError(f"{where} {key} must be a number {bound}, not {value!r}")


def _names(where, key, value):
    if not isinstance(value, list) or not value or not all(isinstance(v, str) and v for v in value):
        raise SpecError(f"{where} {key} must be a list of one or more names, not {value!r}")
    if len(set(value)) != len(value):
        raise SpecError(f"{where} {key} names one twice")


def _span(where, key, value):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(v, int) and not isinstance(v, bool) for v in value)
            or not 1 <= value[0] <= value[1]):
        raise SpecError(f"{where} {key} must be [least, most] with 1 <= least <= most, not {value!r}")


def _pvt(kit, where, name):
    try:
        kit.corner(name)
    except KitError as error:
        raise SpecError(f"{where} {error}") from None


def _per_corner(where, key, value, names, kit):
    if not isinstance(value, dict):
        raise SpecError(f"{where} [race.{key}] must be a table of PVT corners")
    for name in value:
        _pvt(kit, where, name)
    for name in names:
        if name not in value:
            raise SpecError(f"{where} [race.{key}] has no entry for {name}")
    return value


# RACE
RACE_KEYS = ("seed", "count", "layers", "bounds_liberty", "libraries", "corners", "first_race_corners", "draws",
             "race_draws",
             "input_slew_ps", "period_ps", "hold_ps", "setup_ps", "half_ps", "settle_ps", "tmax_ps", "calculator",
             "tie_method", "clock_root", "clock_cells", "clock_stages", "launch", "data_gates", "data_stages",
             "load", "clock", "data", "halving", "budget_runs")
CLASS_KEYS = ("pairs", "boxes_um")
DATA_LAYERS = ("M2", "M3", "M4", "M5")


def race_table(spec_path, kit, calculators, tie_methods):
    """The [race] table, every key checked for type and range before the first run."""
    section = table(read_toml(spec_path), spec_path, "race")
    where = f"{spec_path}: [race]"
    _keys(section, where, RACE_KEYS)
    if not isinstance(section["seed"], int) or isinstance(section["seed"], bool):
        raise SpecError(f"{where} seed must be a whole number, not {section['seed']!r}")
    for key in ("count", "draws", "race_draws", "budget_runs"):
        _whole(where, key, section[key], 1)
    for key in ("input_slew_ps", "period_ps", "tmax_ps"):
        _positive(where, key, section[key])
    for key in ("hold_ps", "setup_ps"):
        _positive(where, key, section[key], zero=True)
    for key in ("layers", "bounds_liberty"):
        if not isinstance(section[key], str) or not section[key]:
            raise SpecError(f"{where} {key} must be a path")
    _names(where, "corners", section["corners"])
    for key in ("halving", "first_race_corners"):
        if not isinstance(section[key], list) or not all(isinstance(v, str) for v in section[key]):
            raise SpecError(f"{where} {key} must be a list of PVT corners")
    if set(section["first_race_corners"]) & set(section["corners"]):
        raise SpecError(f"{where} first_race_corners names a corner that every race is timed at already")
    pvts = list(dict.fromkeys(section["corners"] + section["first_race_corners"] + section["halving"]))
    for name in pvts:
        _pvt(kit, where, name)
    for key in ("half_ps", "settle_ps"):
        for name, value in _per_corner(where, key, section[key], pvts, kit).items():
            _positive(f"{spec_path}: [race.{key}]", name, value)
    for name, path in _per_corner(where, "libraries", section["libraries"], pvts, kit).items():
        if not isinstance(path, str) or not path:
            raise SpecError(f"{spec_path}: [race.libraries] {name} must be a path")
    for corner, settle in section["settle_ps"].items():
        if settle <= section["input_slew_ps"]:
            raise SpecError(f"{spec_path}: [race.settle_ps] {corner} must be longer than the root's ramp")
    if section["calculator"] not in calculators:
        raise SpecError(f"{where} calculator must be one of {', '.join(calculators)}")
    if section["tie_method"] not in tie_methods:
        raise SpecError(f"{where} tie_method must be one of {', '.join(tie_methods)}")
    for key in ("clock_root", "launch"):
        if not isinstance(section[key], str) or not section[key]:
            raise SpecError(f"{where} {key} must be a cell name")
    for key in ("clock_cells", "data_gates"):
        _names(where, key, section[key])
    for key in ("clock_stages", "data_stages"):
        _span(where, key, section[key])
    load = section["load"]
    if not isinstance(load, list) or len(load) != 2 or not all(isinstance(v, str) and v for v in load):
        raise SpecError(f"{where} load must be [cell, pin]")
    for branch, allowed in (("clock", kit.clock_layers()), ("data", DATA_LAYERS)):
        settings = section[branch]
        if not isinstance(settings, dict):
            raise SpecError(f"{spec_path}: [race.{branch}] must be a table")
        _keys(settings, f"{spec_path}: [race.{branch}]", CLASS_KEYS)
        pairs = settings["pairs"]
        if not isinstance(pairs, list) or not pairs:
            raise SpecError(f"{spec_path}: [race.{branch}] pairs must be a list of layer pairs")
        for pair in pairs:
            if not isinstance(pair, list) or len(pair) != 2 or set(pair) - set(allowed):
                raise SpecError(f"{spec_path}: {branch} layer pair {pair} is outside {', '.join(allowed)}")
        boxes = settings["boxes_um"]
        if not isinstance(boxes, list) or not boxes:
            raise SpecError(f"{spec_path}: [race.{branch}] boxes_um must be a list of lengths")
        for box in boxes:
            _positive(f"{spec_path}: [race.{branch}]", "boxes_um", box)
    return section


# SEARCH
SEARCH_KEYS = ("corners", "budget_runs", "budget_sta_runs")


def search_table(spec_path, race):
    """The [search] table: the PVT corners to search (a subset of the race table's libraries) and the budgets."""
    section = table(read_toml(spec_path), spec_path, "search")
    where = f"{spec_path}: [search]"
    _keys(section, where, SEARCH_KEYS)
    _names(where, "corners", section["corners"])
    for name in section["corners"]:
        if name not in race["libraries"] or name not in race["half_ps"] or name not in race["settle_ps"]:
            raise SpecError(f"{where} corner {name} needs its Liberty, half_ps and settle_ps in [race]")
    for key in ("budget_runs", "budget_sta_runs"):
        _whole(where, key, section[key], 1)
    return section
