import fnmatch
import re
from pathlib import Path

from . import kits, outputs, record
from .record import LEFT_OUT, left_out
from .spec import read_toml

CHECKS = ("lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults")
ACCURACY = ("arcs", "reference")
KEY = re.compile(r"[^\s:]+:[^\s:]+(:\S+)?")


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
    """The spec as a record names it, its flavour, its cells by kit name, its corners and its left-out cell-corners."""
    section = read_toml(spec_path).get("characterise", {})
    if not isinstance(section, dict) or not all(key in section for key in ("kit", "flavour", "cells", "corners")):
        raise VerdictError(f"{spec_path}: [characterise] needs its kit, flavour, cells and corners")
    for key in ("cells", "corners"):
        if not isinstance(section[key], list) or not section[key] or not all(isinstance(v, str) for v in section[key]):
            raise VerdictError(f"{spec_path}: [characterise] {key} must be a list of names")
    kit = kits.load(section["kit"])
    names = [kit.cell_name(short, section["flavour"]) for short in section["cells"]]
    return outputs.recorded(spec_path), section["flavour"], names, list(section["corners"]), left_out(spec_path)


def judge_recorded(runs, centrals, rows):
    """CI's verdict on the recorded sign-offs of the central library and their pending rows, as (passed, why)."""
    keys = {key for key, _ in rows}
    for run in runs:
        words, opened = run["verdict"].split()[:2], record.open_checks(run["verdict"])
        if not (words == ["SIGNOFF", "PASS"] and not opened or words == ["SIGNOFF", "OPEN"] and opened == ["liberty"]):
            return False, (f"the recorded sign-off of flavour {run['flavour']} ended {run['verdict']!r}, and only "
                           f"SIGNOFF PASS, or OPEN on liberty alone, counts; sign the flavour off and record it again")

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
    for spec, flavour, names, corners, omitted in centrals:
        made_from = {run["spec"] for run in runs if run["flavour"] == flavour}
        if made_from - {spec}:
            return False, f"the recorded sign-off of flavour {flavour} is of {made_from.pop()}, not of {spec}"
        done = set(current[flavour]["signed_off"]) if flavour in current else set()

        # Only a current run is held to today's omit entries. A stale run signs off nothing, and the spec is no input
        # of its hash, so an entry may have gone since the run was judged.
        unsigned = [f"{name}/{corner}" for name in names for corner in corners
                    if flavour in current and f"{name}/{corner}" not in done and (name, corner) not in omitted]
        if unsigned:
            return False, (f"the recorded sign-off of flavour {flavour} leaves {unsigned[0]} out, and no omit entry of "
                           f"{spec} names it, so the run counts for no cell")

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
