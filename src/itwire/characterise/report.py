import json
import re
from pathlib import Path

from .. import outputs, record
from .cell import PIN_CHECK_PCT, PIN_FIT_PCT


class ReportError(Exception):
    pass


def _load(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {what} {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def reference(kind, table, figures):
    """The ngspice figure that a table entry answers to.

    signoff gives the range over the side states that a group's when allows. A delay answers to the slowest
    state, and a slew to the nearest figure of the range, the group with no when holding the greatest.
    """
    if kind == "delay":
        return max(figures)
    if kind == "slew":
        return min(max(table, min(figures)), max(figures))
    raise ReportError(f"arc item of unknown kind {kind}")


def worst_arcs(signoff_report, bound_pct, bound_ps):
    """Per cell-corner, the arc item nearest its bound: (name, table ps, ngspice ps, error ps, error %)."""
    checks = signoff_report.get("checks", {})
    if "arcs" not in checks or "items" not in checks["arcs"]:
        raise ReportError("the signoff report has no arcs items")
    worst = {}
    for item in checks["arcs"]["items"]:
        if "table_ps" not in item:
            continue
        if not item.get("ngspice_ps"):
            raise ReportError(f"arc item {item.get('name')} has no ngspice figure")
        cell, corner, kind = item["name"].split("/")[:3]
        ngspice = reference(kind, item["table_ps"], item["ngspice_ps"])
        error = abs(item["table_ps"] - ngspice)
        share = error / max(bound_pct / 100 * abs(ngspice), bound_ps)
        key = (cell, corner)
        if key not in worst or share > worst[key][0]:
            worst[key] = (share, item["name"], item["table_ps"], ngspice, error, 100 * error / abs(ngspice))
    return worst


def commit():
    found = outputs.head_commit(short=True)
    if found is None:
        raise ReportError("cannot read the commit: not a git checkout")
    return found


ROW_HEAD = ["| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | "
            "analyses | ngspice s | elapsed s | halving move ps | halving move fJ |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]


ROW_NOTE = (
    "The worst arc is the `signoff` arcs item nearest its bound (5 % or 2 ps) for that cell-corner. Where a group "
    "covers several side states, signoff gives the range over them, and a delay is held against the slowest state "
    "and a slew against the nearest figure of the range. Runs are ngspice processes and analyses are the transient "
    "or operating-point analyses inside them. Seconds are the ngspice time of the cell-corner's own runs and the "
    "elapsed time from its first run to its last; cell-corners run side by side. The halving moves are the largest "
    "changes of a delay or slew, and of an internal energy, when the first load of every slew row and the whole 5 ps "
    "row are rerun at half of every step of the step rule (ff only); energy is not gated.")


PIN_HEAD = ["| cell | pin | edge | side state | passes the pin | timed fF | this state fF | INVx1 into pin ps | "
            "INVx1 into capacitor ps | error |",
            "|---|---|---|---|---|---|---|---|---|---|"]
PIN_NOTE = (
    "Pin capacitance check, by a second simulation: in one deck the kit's INVx1 of the flavour, under a 20 ps input "
    "ramp, drives the cell's real input (the cell's output under the 5.5 fF pin-capacitance load, its other inputs "
    "in one side state, whether or not it passes the pin) and beside it a capacitor of the value that OpenSTA times "
    "the pin and edge with, the ends of its capacitance range. The error is the capacitor's driver delay against "
    "the real pin's, and every row is gated at {bound:g} %. This state's figure is its charge up to the pin's 50 % "
    "crossing over half the swing, and the timed value is the mean of those figures over the states, moved where "
    "the mean left a state past the bound to the nearest value that holds every state within {fit:g} %.")


def pin_rows(summary):
    """One row a pin, edge and side state of every checked cell-corner."""
    lines = []
    for key, stats in summary["cells"].items():
        for pin, edge, state, passes, timed_ff, own_ff, real, cap, error in stats.get("pin_check", []):
            lines.append(f"| {key} | {pin} | {edge} | {state} | {'yes' if passes else 'no'} | {timed_ff:.4f} | "
                         f"{own_ff:.4f} | {real:.3f} | {cap:.3f} | {error:+.2f} % |")
    return lines


def moved_pins(summary):
    """Each pin and edge whose timed value moved off the mean of its states, as text."""
    return [f"{key} {pin} {edge} from {mean:.4g} to {value:.4g} fF" for key, stats in summary["cells"].items()
            for pin, edge, mean, value in stats.get("pin_moved", [])]


def cell_rows(summary, worst):
    """One table row a cell-corner of the written library: its worst arc, grid, runs and seconds."""
    lines = []
    for key, stats in summary["cells"].items():
        cell, corner = key.split("/")
        if (cell, corner) not in worst:
            raise ReportError(f"signoff judged no arc of {key}")
        _, item, table, ngspice, error, pct = worst[(cell, corner)]
        arc = re.sub(rf"^{re.escape(cell)}/{corner}/", "", item)
        grid = ", ".join(f"{name.split()[-1]} {s}x{l}" for name, (s, l) in stats["grid"].items())
        rounds = max(stats["rounds"].values())
        halving = max((moved for _, moved in stats["halving"]), default=None)
        energy = stats.get("halving_energy_fj")
        lines.append(
            f"| {cell} | {corner} | {arc} | {table:.2f} | {ngspice:.2f} | {error:.2f} ps ({pct:.2f} %) | {grid} | "
            f"{rounds} | {stats['jobs']} | {stats['analyses']} | {stats['ngspice_seconds']:.1f} | "
            f"{stats['seconds']:.1f} | {'-' if halving is None else f'{halving:.3f}'} | "
            f"{'-' if energy is None else f'{energy:.4f}'} |")
    return lines


def kit_median(figures, corner):
    names = [name for name in figures if re.fullmatch(rf"kit_median_error_{corner}_\w+_pct", name)]
    if not names:
        raise ReportError(f"the signoff report has no kit median for {corner}")
    return figures[names[0]]


def write(summary_path, signoff_path, out_path, command, limits):
    summary = _load(summary_path, "characterisation summary")
    signoff = _load(signoff_path, "signoff report")
    worst = worst_arcs(signoff, limits["arc_error_pct"], limits["arc_error_ps"])
    figures = signoff.get("figures", {})
    lines = [
        "# First cells",
        "",
        f"Made by `{command}` at commit {commit()}, on {summary['workers']} ngspice workers.",
        f"Signoff verdict: {signoff.get('verdict', 'none recorded')}.",
        "",
        ROW_NOTE,
        "",
    ] + ROW_HEAD
    lines += cell_rows(summary, worst)
    lines += ["", "| corner | kit median error |", "|---|---|"]
    for corner in sorted({key.split("/")[1] for key in summary["cells"]}):
        lines.append(f"| {corner} | {kit_median(figures, corner):.2f} % |")
    lines += [
        "",
        f"The stage asked for {summary['runs']} ngspice runs ({summary['ngspice_runs']} run, "
        f"{summary['cache_hits']} from the cache) and {summary['analyses']} analyses in "
        f"{summary['wall_seconds']:.0f} s, against the sample's budget in `spec/ci.toml`.",
    ]
    checked = pin_rows(summary)
    if checked:
        lines += ["", PIN_NOTE.format(bound=PIN_CHECK_PCT, fit=PIN_FIT_PCT), ""] + PIN_HEAD + checked
        moved = moved_pins(summary)
        lines += ["", "Timed values moved from the mean: " + "; ".join(moved) + "." if moved
                  else "No timed value moved from the mean."]
    if summary["failures"]:
        lines += ["", "Cell-corners left out of the Liberty:", ""]
        lines += [f"- {key}: {why}" for key, why in summary["failures"].items()]
    Path(out_path).write_text("\n".join(lines) + "\n")


# CENTRAL LIBRARY
def _without_paths(text):
    """A failure message without the run folders that it names, which lie on the machine of the run."""
    return re.sub(r" in /\S+", "", re.sub(r" \(log in [^)]*\)", "", text))


def verdict_line(path):
    try:
        return record.verdict_line(path)
    except record.RecordError as error:
        raise ReportError(str(error)) from None


# The first central run (commit 84e7373), as its report gave it: the figures that a later run is set beside.
FIRST_CENTRAL = {"commit": "84e7373", "cells": 20, "cell_corners": 180, "runs": 18055, "analyses": 119299,
                 "wall_seconds": 6655, "core_hours": 9.29, "cores": 8}


def pin_summary(summary, bound):
    """(rows, largest error %, rows over the bound) of a flavour's pin check."""
    rows = [row for stats in summary["cells"].values() for row in stats.get("pin_check", [])]
    over = [row for row in rows if abs(row[8]) > bound]
    return len(rows), max((abs(row[8]) for row in rows), default=None), len(over)


def write_pin_csv(runs, path):
    """Every pin-check figure of the central run, one line a pin, edge and side state."""
    lines = ["flavour,cell_corner,pin,edge,state,passes,timed_ff,state_ff,into_pin_ps,into_capacitor_ps,error_pct"]
    for flavour, run in runs.items():
        summary = _load(run["summary"], "characterisation summary")
        for key, stats in summary["cells"].items():
            for pin, edge, state, passes, timed_ff, own_ff, real, cap, error in stats.get("pin_check", []):
                lines.append(f"{flavour},{key},{pin},{edge},{state},{'yes' if passes else 'no'},{timed_ff},"
                             f"{own_ff},{real},{cap},{error}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_central(runs, out_path, limits, workers, cores, input_hash, first_commit=None, pin_csv=None):
    """The central library report: one section a flavour, from its summary, manifest and signoff run.

    runs holds, for each flavour, the paths of its characterise summary and manifest, its signoff report.json and
    the printed output of its signoff run, and the wall seconds of that signoff run. Where the written set came
    from a rerun on the cache of an earlier run, "first" names that run's summary: a cell-corner's ngspice
    seconds and elapsed time are then those of the run that made its ngspice runs, and the totals add both runs.
    """
    sections, totals = [], {"runs": 0, "ngspice_runs": 0, "analyses": 0, "wall": 0.0, "ngspice": 0.0, "signoff": 0.0}
    commits = []
    for flavour, run in runs.items():
        summary = _load(run["summary"], "characterisation summary")
        first = _load(run["first"], "first run's summary") if run.get("first") else None
        if first:
            made = {**first["cells"], **first.get("omitted", {})}
            summary = {**summary, "cells": {key: made.get(key, stats) if made.get(key, {}).get("grid") == stats["grid"]
                                            else stats for key, stats in summary["cells"].items()}}
        manifest = _load(run["manifest"], "manifest")
        signoff = _load(run["report"], "signoff report")
        verdict = verdict_line(run["output"])
        worst = worst_arcs(signoff, limits["arc_error_pct"], limits["arc_error_ps"])
        figures = signoff.get("figures", {})
        commits.append(f"{manifest['commit'][:7]} ({flavour})")
        stale = record.staleness({"inputs": record.signoff_inputs(manifest["inputs"]),
                                  "inputs_sha256": input_hash(manifest)})
        corners = sorted({key.split("/")[1] for key in summary["cells"]})
        medians = ", ".join(f"{corner} {kit_median(figures, corner):.2f} %" for corner in corners)
        command = re.sub(r"--cache \S+", "--cache CACHE", summary["command"])
        checked, worst_pin, over = pin_summary(summary, PIN_CHECK_PCT)
        pin_line = (f" Pin-capacitance check at every corner, in every side state: {checked} rows, the largest error "
                    f"{worst_pin:.2f} % (bound {PIN_CHECK_PCT:g} %), {over} rows over the bound."
                    if checked else " No pin-capacitance check ran.")
        mapped = (" `itwire map`: " + "; ".join(Path(run["map"]).read_text().split("\n")).strip("; ") + "."
                  if run.get("map") else "")
        sections += [
            f"## {flavour}",
            "",
            f"`{command}`, then `signoff run signoff/central_{flavour}.toml`: {verdict}. "
            f"Kit median error: {medians}. Characterisation-input hash: `{input_hash(manifest)}`"
            + (f", stale today because {stale}." if stale else ", the same as today's.")
            + (f" The set was made from the cache of the run at commit {first_commit}, which made its ngspice runs."
               if first else "") + pin_line + mapped,
            "",
        ] + ROW_HEAD + cell_rows(summary, worst)
        left = {**{key: _without_paths(why) for key, why in summary["failures"].items()},
                **{key: entry["reason"] for key, entry in summary["omitted"].items()}}
        if left:
            sections += ["", "Left out of the Liberty:", ""] + [f"- {key}: {why}" for key, why in left.items()]
        sections.append("")
        for name in ("runs", "ngspice_runs", "analyses"):
            totals[name] += summary[name]
        for counted in ([first] if first else []) + [summary]:
            totals["wall"] += counted["wall_seconds"]
            totals["ngspice"] += counted["ngspice_seconds"]
        totals["signoff"] += run["signoff_seconds"]
    cells = sorted({key.split("/")[0].rsplit("_ASAP7_", 1)[0] for run in runs.values()
                    for part in ("cells", "failures", "omitted")
                    for key in _load(run["summary"], "characterisation summary")[part]})
    if pin_csv:
        write_pin_csv(runs, pin_csv)
    first_run = FIRST_CENTRAL
    beside = [
        "| run | cells a flavour | wall s | cores | runs | analyses | ngspice core-hours |",
        "|---|---|---|---|---|---|---|",
        f"| first central run, commit {first_run['commit']} | {first_run['cells']} | {first_run['wall_seconds']} | "
        f"{first_run['cores']} | {first_run['runs']} | {first_run['analyses']} | {first_run['core_hours']:.2f} |",
        f"| this run, {', '.join(commits)} | {len(cells)} | {totals['wall']:.0f} | {cores} | {totals['runs']} | "
        f"{totals['analyses']} | {totals['ngspice'] / 3600:.2f} |",
    ]
    lines = [
        "# Central library",
        "",
        f"The {len(cells)} central cells in {', '.join(runs)}, characterised into the sets of commits "
        f"{', '.join(commits)} with {workers} ngspice workers on a machine with {cores} cores, then signed off by "
        "`signoff run` one flavour at a time. The Liberty files of this run are bulk results and are not committed; "
        "this report is written by `itwire central-report` from the run's summaries, manifests and signoff "
        "reports.",
        "",
        f"The written sets asked for {totals['runs']} runs ({totals['ngspice_runs']} from ngspice, the rest from the "
        f"cache) and {totals['analyses']} analyses. Characterisation took {totals['wall']:.0f} s of wall time over "
        f"every run of the flavours, with "
        f"{totals['ngspice'] / 3600:.2f} core-hours of ngspice time. The architecture's planning budget for the "
        "library was about 100,000 to 130,000 runs and 5 to 7 core-hours. The three signoff runs took "
        f"{totals['signoff']:.0f} s of wall time.",
        "",
        ROW_NOTE + " CACHE in a command is the run cache that every run of the library shared.",
        "",
    ] + beside + ["", "The first central run's figures are those of its report; it ran 20 cells a flavour under "
                  "the step rule and stop time before the resistor floor."] + (
        ["", f"Every pin-capacitance figure of the cell-corners written to the Liberty is in `{Path(pin_csv).name}` "
             "beside this report; a cell-corner left out by the check has its misses in the list of its "
             "flavour."] if pin_csv else []
    ) + [""] + sections
    Path(out_path).write_text("\n".join(lines))
