import csv
import math
from dataclasses import dataclass
from pathlib import Path

from ..corners import all_high, all_low, alone, every_corner, name

CHECKS = ("hold", "setup")
EDGES = ("rise", "fall")
TOOLS = ("ngspice", "sta")
COLUMNS = ("race", "pvt", "tool", "corner", "edge", "hold_data_ps", "hold_clock_ps", "hold_ps", "setup_data_ps",
           "setup_clock_ps", "setup_ps")


class SearchError(Exception):
    pass


# SLACK FILE
def write_slacks(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[key] if not key.endswith("_ps") else repr(float(row[key])) for key in COLUMNS])


def read_slacks(path):
    """{(race, pvt, tool): {corner: {edge: {check: (data, clock, slack)}}}} from a slack file.

    A missing file or header, a short or long line, an unknown tool, edge or corner letter, a figure that is no
    finite number and a line given twice all fail, naming the line.
    """
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"missing slack file {path}")
    found = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise SearchError(f"{path}: the first line must name the columns {', '.join(COLUMNS)}")
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if len(fields) != len(COLUMNS):
            raise SearchError(f"{where}: {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        if row["tool"] not in TOOLS or row["edge"] not in EDGES:
            raise SearchError(f"{where}: unknown tool {row['tool']!r} or edge {row['edge']!r}")
        if not row["corner"] or set(row["corner"]) - set("LH-"):
            raise SearchError(f"{where}: {row['corner']!r} is no layer corner")
        figures = {}
        for key in COLUMNS[5:]:
            try:
                figures[key] = float(row[key])
            except ValueError:
                raise SearchError(f"{where}: {key} is {row[key]!r}, not a number") from None
            if not math.isfinite(figures[key]):
                raise SearchError(f"{where}: {key} is {row[key]!r}, not a finite number")
        edges = found.setdefault((row["race"], row["pvt"], row["tool"]), {}).setdefault(row["corner"], {})
        if row["edge"] in edges:
            raise SearchError(f"{where}: {row['race']} {row['pvt']} {row['tool']} {row['corner']} {row['edge']} "
                              f"is given twice")
        edges[row["edge"]] = {check: (figures[f"{check}_data_ps"], figures[f"{check}_clock_ps"],
                                      figures[f"{check}_ps"]) for check in CHECKS}
    return found


def slack_at(table, corner, edge, check, where):
    try:
        return table[corner][edge][check][2]
    except KeyError:
        raise SearchError(f"{where}: no {check} slack at {corner} after the root's {edge} edge") from None


# N+1 SEARCH
@dataclass(frozen=True)
class Bound:
    edge: str
    sensitivities: dict  # layer: slack change from all-L to that layer alone at H, ps
    corner: str
    slack: float
    runs: int  # distinct corners read: all-L, each layer alone and the bounding corner


def n_plus_one(table, check, edge, used, layers, where=""):
    """The bounding corner of one check and root edge: a layer goes to H where its slack change is negative."""
    base_corner = all_low(used, layers)
    base = slack_at(table, base_corner, edge, check, where)
    sensitivities = {}
    for layer in (layer for layer in layers if layer in used):
        sensitivities[layer] = slack_at(table, alone(layer, used, layers), edge, check, where) - base
    corner = name({layer: "H" if change < 0 else "L" for layer, change in sensitivities.items()}, layers)
    runs = len({base_corner, corner, *(alone(layer, used, layers) for layer in sensitivities)})
    return Bound(edge, sensitivities, corner, slack_at(table, corner, edge, check, where), runs)


def least_bound(bounds):
    """The least slack over the root edges, with its edge's corner; the first edge wins an exact tie."""
    return min(bounds, key=lambda bound: bound.slack)


# EXHAUSTIVE SWEEP
@dataclass(frozen=True)
class Worst:
    slack: float
    pairs: tuple  # every (edge, corner) whose slack is exactly the least
    runs: int


def exhaustive(table, check, used, layers, where=""):
    """The least slack over every corner of the used layers and both root edges; exact ties are all worst."""
    names = every_corner(used, layers)
    stray = sorted(set(table) - set(names))
    if stray:
        raise SearchError(f"{where}: the slacks hold corners outside the used layers ({', '.join(stray[:3])})")
    slacks = {(edge, corner): slack_at(table, corner, edge, check, where) for edge in EDGES for corner in names}
    least = min(slacks.values())
    return Worst(least, tuple(sorted(pair for pair, slack in slacks.items() if slack == least)), len(names))


def is_miss(bound, worst):
    return (bound.edge, bound.corner) not in worst.pairs


# GUARD BAND
def guard_band(table, check, used, layers, margins, where=""):
    """Each branch alone over its own corners: for hold the latest clock against the earliest data, for setup the
    reverse; the least over the root edges.

    A branch's arrival does not depend on the other branch's layers, so every corner of the sweep is a corner of
    each branch alone. margins holds hold_ps, setup_ps and period_ps.
    """
    found = []
    names = every_corner(used, layers)
    for edge in EDGES:
        data = [_arrival(table, corner, edge, check, 0, where) for corner in names]
        clock = [_arrival(table, corner, edge, check, 1, where) for corner in names]
        if check == "hold":
            found.append(min(data) - max(clock) - margins["hold_ps"])
        elif check == "setup":
            found.append(min(clock) + margins["period_ps"] - max(data) - margins["setup_ps"])
        else:
            raise SearchError(f"{where}: unknown check {check!r}")
    return min(found)


def guard_failure(where, guard, worst):
    """The line that fails a race whose guard-banded slack is over its exhaustive worst slack, or None."""
    if guard > worst:
        return f"{where}: guard-banded slack {guard:.6f} ps over the exhaustive worst {worst:.6f} ps"
    return None


def _arrival(table, corner, edge, check, index, where):
    try:
        return table[corner][edge][check][index]
    except KeyError:
        raise SearchError(f"{where}: no {check} arrivals at {corner} after the root's {edge} edge") from None


def traditional(table, check, used, layers, where=""):
    """The least slack at all-L and all-H over both root edges."""
    return min(slack_at(table, corner, edge, check, where)
               for corner in (all_low(used, layers), all_high(used, layers)) for edge in EDGES)
