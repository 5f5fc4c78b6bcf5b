import re
import statistics
from pathlib import Path

from . import gates
from ..corners import NOMINAL
from .deck import SETTINGS
from .description import EDGES
from .stage import DEFINITION_PS, HALVING_PCT, HALVING_PS

NEEDED = ("note", "chosen", "rows", "changes", "slack_changes", "judged", "failures", "halving", "descriptions",
          "runs", "ngspice_runs", "cache_hits", "ngspice_seconds", "settings", "reruns")
ENDPOINT_KEYS = (("hold_data", "data"), ("setup_data", "data"), ("hold_clock", "clock"), ("setup_clock", "clock"))
RULES = {
    "readback": "SPEF and RC netlist agree at every layer corner, and each corner moves R and C from nominal by the "
                "layer spec's factors",
    "runs": "every ngspice run of a race and PVT corner runs clean under one solver setting, and every path node "
            "settles, crosses once after each root edge and is back at its rail",
    "sta": "every OpenSTA run finishes without a warning or error",
    "definition": f"OpenSTA's hold and setup slack within {DEFINITION_PS:g} ps of the slack from its own arrivals",
    "halving": f"no pin arrival moves more than {HALVING_PS:g} ps and {HALVING_PCT:g} % when the maximum time step "
               f"is halved",
    "arrival": f"endpoint arrival within {gates.ARRIVAL_PCT:g} % of ngspice",
    "slack": f"slack within {gates.SLACK_PCT:g} % of the longer branch's ngspice arrival",
    "change": f"branch change of the same sign as ngspice and within {gates.CHANGE_PCT:g} % or "
              f"{gates.CHANGE_PS:g} ps, where ngspice moves {gates.JUDGED_PS:g} ps or more",
    "slack_change": f"slack change within {gates.CHANGE_PCT:g} % of both branches' ngspice changes, or "
                    f"{gates.CHANGE_PS:g} ps",
    "sample": f"at least {gates.SAMPLE_PAIRS} judged race-branch-layer pairs, with slack effects of both signs",
}


class ReportError(Exception):
    pass


def write(summary, out_path, command, commit):
    missing = [key for key in NEEDED if key not in summary]
    if missing:
        raise ReportError(f"the race summary has no {', '.join(missing)}")
    if not summary["rows"]:
        raise ReportError("the race summary holds no rows to report")
    try:
        lines = (_opening(summary, command, commit) + _races(summary) + _gates(summary) + _arrivals(summary)
                 + _sensitivities(summary) + _variants(summary) + _slews(summary) + _runs(summary))
    except KeyError as error:
        raise ReportError(f"the race summary has no {error} where the report needs it") from None
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text("\n".join(lines) + "\n")


# FORMATS
def _table(header, rows):
    return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            + ["| " + " | ".join(row) + " |" for row in rows] + [""])


def _error_pct(sta, spice):
    if spice == 0:
        raise ReportError("an ngspice arrival of 0 ps leaves the error in % undefined")
    return 100 * (sta - spice) / spice


def _failures(count):
    return "passed" if not count else f"{count} failure" if count == 1 else f"{count} failures"


def _split(race_pvt):
    race, pvt = race_pvt.rsplit(" ", 1)
    return race, pvt


def _stage(text):
    cell, pin, *ties = text.split()
    return f"{cell} {pin}" + (f" ({' '.join(ties)})" if ties else "")


# SECTIONS
def _opening(summary, command, commit):
    rows = summary["rows"]
    pvts = sorted({row["corner"] for row in rows})
    failed = [name for name, lines in summary["failures"].items() if lines]
    outcome = (f"{len(failed)} of {len(summary['failures'])} gates failed ({', '.join(failed)})." if failed
               else "Every gate passed.")
    note = summary["note"]
    return ["# Race timing", "",
            f"Made by `{command}` at commit {commit}. The summary was {note}. We timed "
            f"{len(summary['descriptions'])} races of a clock branch against a data branch at the PVT "
            f"corner{'s' if len(pvts) > 1 else ''} {', '.join(pvts)}, in {len(rows)} combinations of race, PVT "
            "corner and layer corner, each in ngspice and in OpenSTA. ngspice is the "
            f"reference, and every error is STA minus ngspice. The gates judge the STA variant `{summary['chosen']}` "
            f"(Liberty, delay calculator, tie method). {outcome}", ""]


def _races(summary):
    rows = []
    for name, race in summary["descriptions"].items():
        nets = ", ".join(f"{net} {' '.join(entry['layers'])} {entry['length_um']:.3f} um"
                         for net, entry in race["nets"].items())
        rows.append([name, ", ".join(_stage(s) for s in race["clock"]), ", ".join(_stage(s) for s in race["data"]),
                     " ".join(race["used"]), nets])
    return (["## Races", "",
             "Each stage is given as cell and input pin, with the side inputs of a data gate tied as shown in "
             "parentheses. A layer corner gives H or L for each routing layer from the lowest up, with - for a "
             "layer the race does not use.", ""]
            + _table(["race", "clock branch", "data branch", "used layers", "nets"], rows))


def _gates(summary):
    rows = summary["rows"]
    edges_checks = len(EDGES) * 2
    pairs = {(c["race"], c["branch"], c["layer"]) for c in summary["changes"] if abs(c["spice_ps"]) >= gates.JUDGED_PS}
    counts = {"readback": f"{len({(row['race'], row['layer_corner']) for row in rows})} layer corners",
              "runs": f"{summary['runs']} runs",
              "sta": f"{sum(len(row['sta']) for row in rows)} runs",
              "definition": f"{len(rows) * edges_checks} slacks",
              "halving": f"{len(summary['halving'])} corners",
              "arrival": f"{len(rows) * edges_checks * 2} arrivals",
              "slack": f"{len(rows) * edges_checks} slacks",
              "change": f"{summary['judged']} of {len(summary['changes'])} changes",
              "slack_change": f"{len(summary['slack_changes'])} slack changes",
              "sample": f"{len(pairs)} pairs"}
    table, failures = [], []
    for name, lines in summary["failures"].items():
        result = _failures(len(lines))
        table.append([name, RULES.get(name, ""), counts.get(name, ""), result])
        failures += [f"- {name}: {line}" for line in lines]
    return (["## Gates", "",
             "The path gates judge every endpoint of the chosen variant at every layer corner. The layer gates "
             "compare each used layer alone at H with every used layer at L, per race and PVT corner, check, branch "
             "and root edge.", ""]
            + _table(["gate", "holds", "judged", "result"], table)
            + (["Failures, as the gates gave them:", ""] + failures + [""] if failures else ["No gate failed.", ""]))


def _arrivals(summary):
    chosen = summary["chosen"]
    table = []
    for row in summary["rows"]:
        for edge in EDGES:
            spice, sta = row["spice"][edge], row["sta"][chosen][edge]
            cells = [row["race"], row["corner"], row["layer_corner"], edge]
            for branch in ("data", "clock"):
                found = sta[f"hold_{branch}"]
                cells += [f"{spice[branch]:.3f}", f"{found:.3f}", f"{_error_pct(found, spice[branch]):+.2f}"]
            for check in ("hold", "setup"):
                cells += [f"{spice[check]:.3f}", f"{sta[check]:.3f}", f"{sta[check] - spice[check]:+.3f}"]
            table.append(cells)
    header = ["race", "PVT", "layers", "edge", "data ngspice", "data STA", "error %", "clock ngspice", "clock STA",
              "error %", "hold ngspice", "hold STA", "error ps", "setup ngspice", "setup STA", "error ps"]
    return (["## Arrivals and slacks", "",
             f"Endpoint arrivals and slacks of `{chosen}` after each root edge, in ps. The STA arrivals are the ones "
             "the hold check uses (earliest data, latest clock). Hold slack is data minus clock minus the hold "
             "margin, and setup slack is clock plus the period minus data minus the setup margin.", ""]
            + _table(header, table))


def _sensitivities(summary):
    branches = {}
    for record in summary["changes"]:
        if record["check"] == "hold":
            branches[(record["race"], record["layer"], record["edge"], record["branch"])] = record
    table = []
    for record in summary["slack_changes"]:
        if record["check"] != "hold":
            continue
        race, pvt = _split(record["race"])
        data = branches[(record["race"], record["layer"], record["edge"], "data")]
        clock = branches[(record["race"], record["layer"], record["edge"], "clock")]
        spice = record["spice_data_ps"] - record["spice_clock_ps"]
        judged = [b["branch"] for b in (data, clock) if abs(b["spice_ps"]) >= gates.JUDGED_PS]
        table.append([race, pvt, record["layer"], record["edge"], f"{data['spice_ps']:+.3f}",
                      f"{data['sta_ps']:+.3f}", f"{clock['spice_ps']:+.3f}", f"{clock['sta_ps']:+.3f}",
                      f"{spice:+.3f}", f"{record['sta_ps']:+.3f}", f"{record['sta_ps'] - spice:+.3f}",
                      ", ".join(judged)])
    header = ["race", "PVT", "layer", "edge", "data ngspice", "data STA", "clock ngspice", "clock STA",
              "hold slack ngspice", "hold slack STA", "error ps", "judged"]
    return (["## Layer sensitivities", "",
             f"Changes in ps when one used layer goes from L to H with the other used layers at L, for the hold "
             f"check of `{summary['chosen']}`. The last column names each branch whose ngspice change is "
             f"{gates.JUDGED_PS:g} ps or more, which the branch-change gate judges. The setup changes carry the same "
             "ngspice figures with the slack sign reversed, so they are left out here.", ""]
            + _table(header, table))


def _variant_figures(rows, variant):
    """Mean and largest absolute endpoint arrival error in %, and the largest absolute slack-change error in ps."""
    errors = [abs(_error_pct(row["sta"][variant][edge][key], row["spice"][edge][branch]))
              for row in rows for edge in EDGES for key, branch in ENDPOINT_KEYS]
    by_key = {(row["race"], row["corner"], row["layer_corner"]): row for row in rows}
    slack_errors = []
    for row in rows:
        if row["layer_corner"].count("H") != 1:
            continue
        base_name = row["layer_corner"].replace("H", "L")
        base = by_key.get((row["race"], row["corner"], base_name))
        if base is None:
            raise ReportError(f"{row['race']} {row['corner']} has {row['layer_corner']} but no {base_name}")
        for edge in EDGES:
            sta = row["sta"][variant][edge]["hold"] - base["sta"][variant][edge]["hold"]
            spice = row["spice"][edge]["hold"] - base["spice"][edge]["hold"]
            slack_errors.append(abs(sta - spice))
    largest_slack = f"{max(slack_errors):.3f}" if slack_errors else "none"
    return [f"{statistics.mean(errors):.2f}", f"{max(errors):.2f}", largest_slack]


def _variants(summary):
    rows, chosen = summary["rows"], summary["chosen"]
    figures = {v: [f"`{v}`" + (" (chosen)" if v == chosen else "")] + _variant_figures(rows, v)
               for v in rows[0]["sta"]}
    header = ["variant", "mean arrival error %", "largest arrival error %", "largest slack-change error ps"]
    ours = [line for v, line in figures.items() if v.startswith("ours ")]
    kit = [line for v, line in figures.items() if v.startswith("kit ")]
    lines = ["## Delay calculators and tie methods", "",
             "Each STA variant of our Liberty over every row above. Arrival errors are absolute, over the four "
             "endpoint arrivals of both checks and both root edges. Slack changes are recomputed for each variant "
             "from the rows, as each layer-alone-H corner against the corner with that layer at L, for the hold "
             f"check and both root edges. The stage judged `{chosen}`.", ""]
    lines += _table(header, ours)
    if kit:
        lines += ["The kit's shipped Liberty beside ours, with the same figures:", ""]
        lines += _table(header, [figures[chosen]] + kit)
    else:
        lines += ["The summary holds no STA variant with the kit's Liberty.", ""]
    return lines


def _slews(summary):
    chosen = summary["chosen"]
    table = []
    for row in summary["rows"]:
        if row["layer_corner"] != NOMINAL:
            continue
        stages = summary["descriptions"][row["race"]]["data"]
        for index, text in enumerate(stages[1:], start=1):
            cell, pin, *ties = text.split()
            if not ties:
                continue
            outputs = [name for name in row["pins"] if name.startswith(f"d{index}/") and name != f"d{index}/{pin}"]
            if len(outputs) != 1:
                raise ReportError(f"{row['race']}: no single output pin of d{index} among the summary's pins")
            for edge in EDGES:
                found = row["pins"][outputs[0]][edge]
                spice = found["spice_slew"]
                table.append([row["race"], row["corner"], outputs[0], cell, edge, f"{spice:.3f}",
                              f"{found['sta_slew_max']:.3f}", f"{found['sta_slew_min']:.3f}",
                              f"{_error_pct(found['sta_slew_max'], spice):+.2f}",
                              f"{_error_pct(found['sta_slew_min'], spice):+.2f}"])
    lines = ["## Slew at tied gates", "",
             "OpenSTA 3.1.0 merges the output slew of a pin over every when group of the arc, disabled ones "
             "included, into its min and max slews. The table gives ngspice's slew at the output of each data gate with "
             f"tied side inputs against the max and min slew of `{chosen}`, at the nominal layer corner, in ps. The "
             "edge is the root edge.", ""]
    if not table:
        return lines + ["No data gate with tied side inputs has a row at the nominal layer corner.", ""]
    header = ["race", "PVT", "pin", "cell", "edge", "ngspice", "STA max", "STA min", "max error %", "min error %"]
    return lines + _table(header, table)


def _runs(summary):
    halving = []
    for entry in summary["halving"]:
        prefix = f"{entry['race']} {entry['corner']} "
        failed = sum(line.startswith(prefix) for line in summary["failures"].get("halving", []))
        halving.append([entry["race"], entry["corner"], f"{entry['tmax_ps']:.3f}", f"{entry['worst_move_ps']:.3f}",
                        _failures(failed)])
    settings = []
    for index, count in summary["settings"].items():
        options = SETTINGS[int(index)] if int(index) < len(SETTINGS) else "unknown"
        settings.append([index, f"`{options}`" if options else "ngspice defaults", str(count)])
    kept = sum(summary["settings"].values())
    reruns = summary["reruns"]
    lines = ["## Halving and runs", ""]
    if halving:
        lines += ["Each halving run repeats a race at its nominal layer corner with the maximum time step halved. The "
                  f"largest move of any pin arrival is held to {HALVING_PS:g} ps or {HALVING_PCT:g} % of the arrival.",
                  ""]
        lines += _table(["race", "PVT", "maximum step ps", "largest move ps", "result"], halving)
    else:
        lines += ["The summary holds no halving runs.", ""]
    lines += [f"The stage made {summary['runs']} ngspice jobs, of which {summary['cache_hits']} were cache hits and "
              f"{summary['ngspice_runs']} ran ngspice for {summary['ngspice_seconds']:g} s in all. The results "
              f"above come from {kept} of them."]
    if summary["runs"] > kept:
        lines[-1] += (f" The other {summary['runs'] - kept} were set aside, because a run of their group (one race "
                      "at one PVT corner) failed and the whole group was run again under the next solver setting. "
                      "A group keeps one setting, so its layer corners compare like with like.")
    lines += [""]
    lines += _table(["solver setting", "options", "runs kept"], settings)
    if reruns:
        # Run folders are named by their key alone, so the machine's path is left out.
        shown = [re.sub(r" in \S*/(\w+-\w+) \(", r" in run folder \1 (", r) for r in reruns]
        lines += [f"The {len(reruns)} failed runs that sent their group on:", ""] + [f"- {r}" for r in shown] + [""]
    else:
        lines += ["No run failed.", ""]
    return lines
