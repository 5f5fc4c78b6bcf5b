import json
import re
from pathlib import Path

from .. import outputs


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
    state, and a slew to the nearest figure of the range, because the group with no when holds the slew of
    whichever state is slowest in delay there.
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
        "The worst arc is the `signoff` arcs item nearest its bound (5 % or 2 ps) for that cell-corner. Where a "
        "group covers several side states, signoff gives the range over them, and a delay is held against the "
        "slowest state and a slew against the nearest figure of the range. Runs are "
        "ngspice processes and analyses are the transient or operating-point analyses inside them. Seconds are the "
        "ngspice time of the cell-corner's own runs and the elapsed time from its first run to its last; "
        "cell-corners run side by side. The halving moves are the largest changes of a delay or slew, and of an "
        "internal energy, when the 5 ps row is rerun at half the maximum step (ff only); energy is not gated.",
        "",
        "| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | "
        "analyses | ngspice s | elapsed s | halving move ps | halving move fJ |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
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
    lines += ["", "| corner | kit median error |", "|---|---|"]
    for corner in sorted({key.split("/")[1] for key in summary["cells"]}):
        names = [name for name in figures if re.fullmatch(rf"kit_median_error_{corner}_\w+_pct", name)]
        if not names:
            raise ReportError(f"the signoff report has no kit median for {corner}")
        lines.append(f"| {corner} | {figures[names[0]]:.2f} % |")
    lines += [
        "",
        f"The stage asked for {summary['runs']} ngspice runs ({summary['ngspice_runs']} run, "
        f"{summary['cache_hits']} from the cache) and {summary['analyses']} analyses in "
        f"{summary['wall_seconds']:.0f} s, against the sample's budget in `spec/ci.toml`.",
    ]
    if summary["failures"]:
        lines += ["", "Cell-corners left out of the Liberty:", ""]
        lines += [f"- {key}: {why}" for key, why in summary["failures"].items()]
    Path(out_path).write_text("\n".join(lines) + "\n")
