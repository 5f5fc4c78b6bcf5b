import fnmatch
import re
from pathlib import Path

from . import kits, outputs, record
from .spec import read_toml

CHECKS = ("lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults")
ACCURACY = ("arcs", "reference")
KEY = re.compile(r"[^\s:]+:[^\s:]+(:\S+)?")
LEFT_OUT = re.compile(r"([^/]+)/([^/]+)/present")


class VerdictError(Exception):
    pass


def read_pending(path):
    """Rows of a pending file as (key, reason)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2 or not KEY.fullmatch(fields[0]):
            raise VerdictError(f"{path}:{number}: a row is a key, then its reason: {line.strip()!r}")
        rows.append((fields[0], fields[1].strip()))
    return rows


def left_out(spec_path):
    """Cell-corners that the spec's omit entries leave out of the Liberty, by kit name."""
    section = read_toml(spec_path).get("characterise", {})
    if not isinstance(section, dict) or "kit" not in section or "flavour" not in section:
        raise VerdictError(f"{spec_path}: [characterise] needs its kit and flavour")
    kit = kits.load(section["kit"])
    found = set()
    for entry in section.get("omit", []):
        if not isinstance(entry, dict) or set(entry) != {"cell", "corner", "reason"} or not entry["reason"]:
            raise VerdictError(f"{spec_path}: an omit entry needs a cell, a corner and a reason: {entry}")
        found.add((kit.cell_name(entry["cell"], section["flavour"]), entry["corner"]))
    return found


def judge(output, rows, omitted, name):
    """CI's verdict on a signoff run as (passed, why)."""
    lines = output.splitlines()
    words = lines[-1].split() if lines else []
    if words[:2] == ["SIGNOFF", "PASS"]:
        return True, "SIGNOFF PASS"
    if words[:2] != ["SIGNOFF", "OPEN"]:
        return False, f"signoff ended with {lines[-1].strip()!r}" if lines else "signoff printed nothing"

    for key, reason in rows:
        owner, check, item = (key.split(":", 2) + [""])[:3]
        if check not in CHECKS or not fnmatch.fnmatchcase(name, owner):
            continue
        if check in ACCURACY:
            return False, f"{key} is open, and {check} can't be left open"
        if reason.startswith("tool:"):
            continue
        present = LEFT_OUT.fullmatch(item) if check == "liberty" else None
        if not present:
            return False, f"{key} is open, and is neither a tool: row nor a cell-corner left out by the spec"
        if present.groups() not in omitted:
            return False, f"{key} leaves out {present[1]} at {present[2]}, which no omit entry of the spec names"
    return True, "SIGNOFF OPEN, with only tool: rows, omitted cell-corners and the project's own rows pending"


# RECORDED CENTRAL LIBRARY
STALE = "stale:central_"


def central_cells(spec_path):
    """The spec as a record names it, its flavour, its cells by kit name and its corners."""
    section = read_toml(spec_path).get("characterise", {})
    if not isinstance(section, dict) or not all(key in section for key in ("kit", "flavour", "cells", "corners")):
        raise VerdictError(f"{spec_path}: [characterise] needs its kit, flavour, cells and corners")
    for key in ("cells", "corners"):
        if not isinstance(section[key], list) or not section[key] or not all(isinstance(v, str) for v in section[key]):
            raise VerdictError(f"{spec_path}: [characterise] {key} must be a list of names")
    kit = kits.load(section["kit"])
    names = [kit.cell_name(short, section["flavour"]) for short in section["cells"]]
    return outputs.recorded(spec_path), section["flavour"], names, list(section["corners"])


def judge_recorded(runs, centrals, rows):
    """CI's verdict on the recorded sign-offs of the central library and their pending rows, as (passed, why)."""
    keys = {key for key, _ in rows}
    stale_keys = {STALE + run["flavour"] for run in runs}
    current = {}
    for run in runs:
        key, why = STALE + run["flavour"], record.staleness(run)
        if why and key not in keys:
            return False, f"the recorded sign-off of flavour {run['flavour']} is stale ({why}); add the row {key}"
        if not why and key in keys:
            return False, f"{key} is pending, but the recorded sign-off of flavour {run['flavour']} is current"
        if not why:
            current[run["flavour"]] = run
    for key in sorted(keys):
        if key.startswith("stale:") and key not in stale_keys:
            return False, f"{key} is pending, but the record holds no such sign-off"

    signed = total = 0
    for spec, flavour, names, corners in centrals:
        made_from = {run["spec"] for run in runs if run["flavour"] == flavour}
        if made_from - {spec}:
            return False, f"the recorded sign-off of flavour {flavour} is of {made_from.pop()}, not of {spec}"
        done = set(current[flavour]["signed_off"]) if flavour in current else set()
        for name in names:
            missing = [corner for corner in corners if f"{name}/{corner}" not in done]
            row = f"cell:{name}"
            if not missing and row in keys:
                return False, f"{name} is signed off at {', '.join(corners)} in a current record; remove the row {row}"
            if missing and row not in keys:
                return False, (f"{name} is not signed off at {', '.join(missing)} in a current record, and no row "
                               f"{row} is pending")
            signed += not missing
            total += 1
    return True, f"{signed} of {total} central cells signed off in a current record, the rest pending"
