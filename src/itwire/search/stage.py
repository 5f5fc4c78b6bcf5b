import concurrent.futures
import csv
import functools
import json
import os
import time

from .. import corners, kits, outputs
from ..characterise import libread
from ..pool import BudgetError, Pool
from ..progress import Progress
from ..races import deck, sta
from ..races import stage as racestage
from ..races.description import EDGES, RaceError
from ..spec import SpecError, race_table, read_toml, search_table, table
from . import method
from .method import CHECKS, TOOLS

FIGURE_COLUMNS = ("race", "pvt", "check", "tool", "used_layers", "all_low_ps", "all_high_ps", "traditional_ps",
                  "bound_corner", "layer_aware_ps", "worst_corners", "exhaustive_ps", "guard_band_ps")


class SearchFailure(Exception):
    pass


# STAGE
def run(spec_path, out_dir, workers=None, cache=None, log=print, scheduler=None):
    started = time.monotonic()
    spec = read_toml(spec_path)
    kit_name = table(spec, spec_path, "characterise").get("kit")
    if not isinstance(kit_name, str):
        raise SpecError(f"{spec_path}: [characterise] has no kit")
    kit = kits.load(kit_name)
    section = race_table(spec_path, kit, sta.CALCULATORS, sta.TIE_METHODS)
    search = search_table(spec_path, section)
    layer_spec = corners.read_spec(section["layers"], kit)
    library_paths = {pvt: section["libraries"][pvt] for pvt in search["corners"]}
    sets = sorted({outputs.require(path, "characterise", "itwire characterise")
                   for path in list(library_paths.values()) + [section["bounds_liberty"]]})
    inputs = racestage.stage_inputs(section, kit, library_paths)
    with outputs.OutputSet(out_dir, "search", spec_path, ("characterise", "race", "search"), inputs,
                           sets) as output:
        summary = _search(spec_path, section, search, kit, layer_spec, library_paths, output, workers, cache, log,
                          scheduler)
        summary["wall_seconds"] = round(time.monotonic() - started, 1)
        summary["workers"] = workers or os.cpu_count()
        summary["cores"] = os.cpu_count()
        if any(summary["failures"].values()):
            summary = racestage.failed_paths(summary, output)
        (output.path / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
        failures = summary["failures"]
        for name, lines in failures.items():
            log(f"  {name}: {len(lines)} failures" + (f", the first: {lines[0]}" if lines else ""))
        log(f"  misses: {len(summary['misses'])}")
        for miss in summary["misses"]:
            log(f"    {miss_line(miss)}")
        if any(failures.values()):
            (output.path / "FAILED").write_text(
                "\n".join(f"{name}: {line}" for name, lines in failures.items() for line in lines) + "\n")
            raise SearchFailure("the search failed: " + ", ".join(n for n, lines in failures.items() if lines))
        output.commit(races=len(summary["races"]), misses=len(summary["misses"]))
    return summary


def _search(spec_path, section, search, kit, layer_spec, library_paths, output, workers, cache, log, scheduler):
    out = output.path
    layers = list(layer_spec.layers)
    bounds_library = libread.read(section["bounds_liberty"])
    note = f"written by itwire search from {spec_path}"
    race_list = racestage.draw(section, kit, layer_spec, bounds_library, out, note)
    failures = {"readback": [], "runs": [], "sta": [], "definition": [], "guard_band": [], "sdf": []}
    pvts = list(library_paths)
    sta_planned = sum(2 ** len(race.used_layers()) for race in race_list) * len(pvts)
    if sta_planned > search["budget_sta_runs"]:
        raise BudgetError(f"search OpenSTA runs {sta_planned} over the budget of {search['budget_sta_runs']}")

    # PARASITICS AND NETLISTS
    work = output.work
    layer_rc, vias = kit.layer_rc()
    pins = racestage.path_pins(race_list, bounds_library)
    plan = {}
    for race in race_list:
        used = race.used_layers()
        folder = work / race.name
        folder.mkdir(parents=True, exist_ok=True)
        verilog = folder / f"{race.name}_{section['tie_method']}.v"
        verilog.write_text(sta.verilog(race, pins, section["tie_method"], f"{race.name} {note}"))
        names = corners.every_corner(used, layers)
        failures["readback"] += racestage.write_parasitics(race, folder, [corners.NOMINAL] + names, layer_spec,
                                                           layer_rc, vias, note)
        plan[race.name] = {"race": race, "used": used, "corners": names, "folder": folder, "verilog": verilog,
                           "cells": deck.write_inputs(race, kit, folder),
                           "clock_used": race.used_layers("clock"), "data_used": race.used_layers("data")}

    # NGSPICE, EVERY CORNER
    builders, keys = [], []
    for entry in plan.values():
        for pvt in pvts:
            for corner in entry["corners"]:
                builders.append(functools.partial(
                    deck.job, entry["race"], kit, kit.corner(pvt), corner, (entry["folder"] / f"{corner}.sp").resolve(),
                    entry["cells"], section["input_slew_ps"], section["half_ps"][pvt], section["tmax_ps"],
                    section["settle_ps"][pvt]))
                keys.append((entry["race"].name, pvt, corner))

    def limit(counts):
        if counts["runs"] > search["budget_runs"]:
            raise BudgetError(f"search runs {counts['runs']} over the budget of {search['budget_runs']}")

    with (Progress("search") as progress,
          Pool(workers=workers, cache=cache, workdir=work, progress=progress, scheduler=scheduler,
               limit=limit) as pool):
        results, settings_used, reruns = racestage.run_settings(pool, builders, [k[:2] for k in keys], log,
                                                                keep_going=True)
        counts = {"runs": pool.jobs, "ngspice_runs": pool.counts.runs, "cache_hits": pool.counts.hits,
                  "ngspice_seconds": round(pool.counts.seconds, 1), "reruns": reruns,
                  "seconds_by_pvt": {pvt: round(sum(seconds for owner, seconds in pool.counts.by_owner.items()
                                                    if owner.endswith(f" {pvt}")), 1) for pvt in pvts},
                  "ngspice_runs_by_pvt": {pvt: sum(runs for owner, runs in pool.counts.runs_by_owner.items()
                                                   if owner.endswith(f" {pvt}")) for pvt in pvts},
                  "runs_by_pvt": {pvt: sum(1 for key in keys if key[1] == pvt) for pvt in pvts}}
    counts["settings"] = {str(k): settings_used.count(k) for k in sorted(set(settings_used) - {None})}
    broken = {group[1:]: why for group, why in
              racestage.failed_groups([("search",) + key for key in keys], results, reruns).items()}
    rows = []
    for key, points in zip(keys, results):
        if key[:2] in broken:
            continue
        race = plan[key[0]]["race"]
        try:
            rows += spice_rows(race, key[1], key[2], deck.arrivals(race, points["race"], kit.corner(key[1]).vdd),
                               section)
        except RaceError as error:
            broken.setdefault(key[:2], f"{key[0]} {key[1]} {key[2]}: {error}")
    failures["runs"] += [why for _, why in sorted(broken.items())]

    # OPENSTA, EVERY CORNER
    settings = sta.Settings(section["period_ps"], section["input_slew_ps"], section["hold_ps"], section["setup_ps"],
                            section["calculator"], section["tie_method"])
    jobs = {}
    for entry in plan.values():
        for pvt in pvts:
            for corner in entry["corners"]:
                jobs[(entry["race"].name, pvt, corner)] = (
                    entry["race"], [library_paths[pvt]], entry["verilog"], entry["folder"] / f"{corner}.spef",
                    settings, entry["folder"] / "sta", f"{pvt}_{corner}")
    reports = _sta(jobs, sta.run, workers, failures["sta"])
    for (name, pvt, corner), report in reports.items():
        found = sta_rows(plan[name]["race"], pvt, corner, report, section)
        failures["definition"] += definition_failures(found, section)
        rows += found
    sta_broken = {key[:2] for key in jobs if key not in reports}

    # METHOD
    method.write_slacks(out / "slacks.csv", rows)
    tables = method.read_slacks(out / "slacks.csv")
    margins = {key: section[key] for key in ("hold_ps", "setup_ps", "period_ps")}
    records, misses = [], []
    for entry in plan.values():
        for pvt in pvts:
            group = (entry["race"].name, pvt)
            if group in broken or group in sta_broken:
                continue
            for check in CHECKS:
                record = judge(entry, pvt, check, tables, layers, margins)
                records.append(record)
                misses += record.pop("misses")
                line = method.guard_failure(f"{group[0]} {pvt} {check}", record["ngspice"]["guard_band_ps"],
                                            record["ngspice"]["exhaustive_ps"])
                if line:
                    failures["guard_band"].append(line)
    write_figure(out / "figure7.csv", records)

    # SDF AT THE BOUNDING CORNERS
    sdf_jobs = {}
    for record in records:
        entry = plan[record["race"]]
        corner = record["sta"]["bound"]["corner"]
        key = (record["race"], record["pvt"], corner)
        if key not in sdf_jobs:
            sdf_jobs[key] = (entry["race"], [library_paths[record["pvt"]]], entry["verilog"],
                             entry["folder"] / f"{corner}.spef", settings, out / "sdf" / record["race"],
                             f"{record['pvt']}_{corner}")
    sdf = {}
    for key, result in _sta(sdf_jobs, sta.retimed, workers, failures["sdf"]).items():
        sdf[" ".join(key)] = result["slack_difference_ps"]
    counts["sta_runs"] = len(jobs) + 2 * len(sdf_jobs)

    return {"note": note, "spec": str(spec_path), "races": [r.name for r in race_list], "pvts": pvts,
            "layers": layers, "period_ps": section["period_ps"], "hold_ps": section["hold_ps"],
            "setup_ps": section["setup_ps"], "calculator": section["calculator"],
            "tie_method": section["tie_method"], "seed": section["seed"],
            "descriptions": {r.name: racestage.describe(r) for r in race_list}, "records": records,
            "misses": misses, "sdf": sdf, "failures": failures, **counts}


def _sta(jobs, call, workers, failures):
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as executor:
        futures = {executor.submit(call, *job): key for key, job in jobs.items()}
        for future, key in futures.items():
            try:
                found[key] = future.result()
            except sta.StaError as error:
                failures.append(f"{' '.join(key)}: {error}")
    return found


# SLACK ROWS
def spice_rows(race, pvt, corner, arrivals, section):
    rows = []
    for edge in EDGES:
        data = racestage.spice_branch(race, arrivals, "data", edge)
        clock = racestage.spice_branch(race, arrivals, "clock", edge)
        rows.append({"race": race.name, "pvt": pvt, "tool": "ngspice", "corner": corner, "edge": edge,
                     "hold_data_ps": data, "hold_clock_ps": clock, "hold_ps": data - clock - section["hold_ps"],
                     "setup_data_ps": data, "setup_clock_ps": clock,
                     "setup_ps": clock + section["period_ps"] - data - section["setup_ps"]})
    return rows


def sta_rows(race, pvt, corner, report, section):
    """OpenSTA's slacks with the arrivals each check uses: earliest data and latest clock for hold."""
    rows = []
    for edge in EDGES:
        def arrival(branch, min_max):
            return sta.branch_arrival(race, report, branch, edge, min_max, section["period_ps"])
        rows.append({"race": race.name, "pvt": pvt, "tool": "sta", "corner": corner, "edge": edge,
                     "hold_data_ps": arrival("data", "min"), "hold_clock_ps": arrival("clock", "max"),
                     "hold_ps": report["checks"][("hold", edge)]["slack"],
                     "setup_data_ps": arrival("data", "max"), "setup_clock_ps": arrival("clock", "min"),
                     "setup_ps": report["checks"][("setup", edge)]["slack"]})
    return rows


def definition_failures(rows, section):
    """OpenSTA rows whose slack is more than 0.01 ps off our definition from OpenSTA's own arrivals."""
    found = []
    for row in rows:
        ours = {"hold": row["hold_data_ps"] - row["hold_clock_ps"] - section["hold_ps"],
                "setup": row["setup_clock_ps"] + section["period_ps"] - row["setup_data_ps"] - section["setup_ps"]}
        for check in CHECKS:
            if abs(ours[check] - row[f"{check}_ps"]) > racestage.DEFINITION_PS:
                found.append(f"{row['race']} {row['pvt']} {row['corner']} {check} {row['edge']}: OpenSTA slack "
                             f"{row[f'{check}_ps']:.3f} ps against {ours[check]:.3f} ps from its own arrivals")
    return found


# JUDGING ONE RACE
def judge(entry, pvt, check, tables, layers, margins):
    """N+1 in both tools, the exhaustive sweep, the traditional corners and the guard band of one race and check.

    A search misses where its least bound over the root edges is not among the exhaustive ngspice worst.
    """
    race, used = entry["race"].name, entry["used"]
    where = f"{race} {pvt} {check}"
    record = {"race": race, "pvt": pvt, "check": check, "used": used, "clock_used": entry["clock_used"],
              "data_used": entry["data_used"], "corners": len(entry["corners"]), "misses": []}
    worst = {}
    for tool in TOOLS:
        slack_table = tables.get((race, pvt, tool))
        if slack_table is None:
            raise method.SearchError(f"{where}: the slack file holds no {tool} slacks")
        bounds = [method.n_plus_one(slack_table, check, edge, used, layers, f"{where} {tool}") for edge in EDGES]
        bound = method.least_bound(bounds)
        worst[tool] = method.exhaustive(slack_table, check, used, layers, f"{where} {tool}")
        record[tool] = {
            "bounds": [{"edge": b.edge, "corner": b.corner, "slack_ps": b.slack, "sensitivities": b.sensitivities}
                       for b in bounds],
            "bound": {"edge": bound.edge, "corner": bound.corner, "slack_ps": bound.slack},
            "runs": max(b.runs for b in bounds),
            "exhaustive_ps": worst[tool].slack, "worst": [list(pair) for pair in worst[tool].pairs],
            "all_low_ps": min(method.slack_at(slack_table, corners.all_low(used, layers), edge, check, where)
                              for edge in EDGES),
            "all_high_ps": min(method.slack_at(slack_table, corners.all_high(used, layers), edge, check, where)
                               for edge in EDGES),
            "traditional_ps": method.traditional(slack_table, check, used, layers, where),
            "guard_band_ps": method.guard_band(slack_table, check, used, layers, margins, f"{where} {tool}"),
        }
    reference = tables[(race, pvt, "ngspice")]
    for tool in TOOLS:
        bound = record[tool]["bound"]
        found = method.Bound(bound["edge"], {}, bound["corner"], bound["slack_ps"], 0)
        at = method.slack_at(reference, found.corner, found.edge, check, where)
        record[tool]["ngspice_at_bound_ps"] = at
        record[tool]["miss"] = method.is_miss(found, worst["ngspice"])
        record[tool]["own_miss"] = method.is_miss(found, worst[tool])
        if record[tool]["miss"]:
            record["misses"].append({"race": race, "pvt": pvt, "check": check, "search": tool,
                                     "corner": found.corner, "edge": found.edge, "slack_ps": found.slack,
                                     "ngspice_at_corner_ps": at, "worst": record["ngspice"]["worst"],
                                     "worst_ps": worst["ngspice"].slack, "gap_ps": at - worst["ngspice"].slack})
    return record


def miss_line(miss):
    worst = ", ".join(f"{corner} {edge}" for edge, corner in miss["worst"])
    return (f"{miss['race']} {miss['pvt']} {miss['check']}, {miss['search']} search: {miss['corner']} "
            f"{miss['edge']} at {miss['slack_ps']:.3f} ps ({miss['ngspice_at_corner_ps']:.3f} ps in ngspice), "
            f"exhaustive worst {worst} at {miss['worst_ps']:.3f} ps, gap {miss['gap_ps']:.3f} ps")


def figure_rows(records):
    """The slacks of the paper's Figure 7 for each race, PVT corner, check and tool, with the corners they come
    from; the exhaustive worst is ngspice's in both tools' rows."""
    found = []
    for record in records:
        for tool in TOOLS:
            figures = record[tool]
            found.append({
                "race": record["race"], "pvt": record["pvt"], "check": record["check"], "tool": tool,
                "used_layers": " ".join(record["used"]), "all_low_ps": figures["all_low_ps"],
                "all_high_ps": figures["all_high_ps"], "traditional_ps": figures["traditional_ps"],
                "bound_corner": f"{figures['bound']['corner']} {figures['bound']['edge']}",
                "layer_aware_ps": figures["bound"]["slack_ps"],
                "worst_corners": " ".join(f"{corner} {edge}" for edge, corner in record["ngspice"]["worst"]),
                "exhaustive_ps": record["ngspice"]["exhaustive_ps"], "guard_band_ps": figures["guard_band_ps"]})
    return found


def write_figure(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIGURE_COLUMNS)
        for row in figure_rows(records):
            writer.writerow([row[key] if isinstance(row[key], str) else f"{row[key]:.3f}" for key in FIGURE_COLUMNS])
