import math
from dataclasses import dataclass, fields

ARRIVAL_PCT = 10.0
SLACK_PCT = 10.0
JUDGED_PS = 2.0
CHANGE_PCT = 25.0
CHANGE_PS = 0.5
SAMPLE_PAIRS = 3


class GateError(Exception):
    pass


# RECORDS
@dataclass(frozen=True)
class Arrival:
    race: str
    layer_corner: str
    check: str
    branch: str
    edge: str
    sta_ps: float
    spice_ps: float


@dataclass(frozen=True)
class Slack:
    race: str
    layer_corner: str
    check: str
    edge: str
    sta_ps: float
    spice_ps: float
    longer_ps: float


@dataclass(frozen=True)
class Change:
    race: str
    check: str
    branch: str
    layer: str
    edge: str
    sta_ps: float
    spice_ps: float


@dataclass(frozen=True)
class SlackChange:
    race: str
    check: str
    edge: str
    layer: str
    sta_ps: float
    spice_data_ps: float
    spice_clock_ps: float


# FIGURES
def _checked(records, empty_ok):
    records = list(records)
    if not records and not empty_ok:
        raise GateError("the gate was given no records, and a gate with nothing to judge can't pass")
    for record in records:
        for field in fields(record):
            if not field.name.endswith("_ps"):
                continue
            value = getattr(record, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise GateError(f"{record}: {field.name} is {value!r}, not a finite number")
    return records


def _within(sta, spice, percent, floor=0.0):
    return abs(sta - spice) <= max(percent * abs(spice) / 100, floor)


def _slack_sign(check, branch):
    """+1 where a later arrival of the branch raises the check's slack, -1 where it lowers it."""
    signs = {("hold", "data"): 1, ("hold", "clock"): -1, ("setup", "data"): -1, ("setup", "clock"): 1}
    if check not in ("hold", "setup"):
        raise ValueError(f"unknown check {check!r}, not hold or setup")
    if branch not in ("data", "clock"):
        raise ValueError(f"unknown branch {branch!r}, not data or clock")
    return signs[check, branch]


# PATH GATES
def arrivals(records):
    failures = []
    for r in _checked(records, empty_ok=False):
        if not _within(r.sta_ps, r.spice_ps, ARRIVAL_PCT):
            failures.append(f"{r.race} at {r.layer_corner}, {r.check} {r.branch} {r.edge}: STA arrival "
                            f"{r.sta_ps:.3f} ps against ngspice {r.spice_ps:.3f} ps, over {ARRIVAL_PCT:g} %")
    return failures


def slacks(records):
    failures = []
    for r in _checked(records, empty_ok=False):
        if abs(r.sta_ps - r.spice_ps) > SLACK_PCT * abs(r.longer_ps) / 100:
            failures.append(f"{r.race} at {r.layer_corner}, {r.check} {r.edge}: STA slack {r.sta_ps:.3f} ps "
                            f"against ngspice {r.spice_ps:.3f} ps, over {SLACK_PCT:g} % of the longer "
                            f"branch ({r.longer_ps:.3f} ps)")
    return failures


# LAYER GATES
def judged(records):
    return [r for r in _checked(records, empty_ok=True) if abs(r.spice_ps) >= JUDGED_PS]


def changes(records):
    failures = []
    for r in judged(records):
        name = f"{r.race} {r.layer}, {r.check} {r.branch} {r.edge}"
        if r.sta_ps * r.spice_ps <= 0:
            failures.append(f"{name}: STA change {r.sta_ps:+.3f} ps against ngspice {r.spice_ps:+.3f} ps, "
                            f"not of the same sign")
        elif not _within(r.sta_ps, r.spice_ps, CHANGE_PCT, CHANGE_PS):
            failures.append(f"{name}: STA change {r.sta_ps:+.3f} ps against ngspice {r.spice_ps:+.3f} ps, "
                            f"over {CHANGE_PCT:g} % or {CHANGE_PS:g} ps")
    return failures


def slack_changes(records):
    """The STA slack change of each layer against ngspice's, within a share of both branches' changes.

    A slack change is the difference of two branch changes, so its error scales with the branches and not with
    their difference: the limit is 25 % of the sum of both branches' ngspice changes, or 0.5 ps.
    """
    failures = []
    for r in _checked(records, empty_ok=True):
        spice = _slack_sign(r.check, "data") * r.spice_data_ps + _slack_sign(r.check, "clock") * r.spice_clock_ps
        branches = abs(r.spice_data_ps) + abs(r.spice_clock_ps)
        limit = max(CHANGE_PCT * branches / 100, CHANGE_PS)
        if abs(r.sta_ps - spice) > limit:
            failures.append(f"{r.race} {r.layer}, {r.check} {r.edge}: STA slack change {r.sta_ps:+.3f} ps "
                            f"against ngspice {spice:+.3f} ps (data {r.spice_data_ps:+.3f} ps, clock "
                            f"{r.spice_clock_ps:+.3f} ps), over {limit:.3f} ps ({CHANGE_PCT:g} % of "
                            f"{branches:.3f} ps or {CHANGE_PS:g} ps)")
    return failures


# SAMPLE RULE
def sample(records):
    records = _checked(records, empty_ok=False)
    pairs = set()
    signs = set()
    for r in judged(records):
        pairs.add((r.race, r.branch, r.layer))
        signs.add("positive" if _slack_sign(r.check, r.branch) * r.spice_ps > 0 else "negative")

    if len(pairs) >= SAMPLE_PAIRS and len(signs) == 2:
        return []
    found = " and ".join(sorted(signs, reverse=True)) or "no"
    return [f"the sample holds {len(pairs)} judged race-branch-layer pairs with {found} slack effects, "
            f"and needs at least {SAMPLE_PAIRS} with both signs"]
