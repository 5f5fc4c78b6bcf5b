import concurrent.futures
import dataclasses
import functools
import json
import os
from pathlib import Path

from .. import corners, kits, outputs, readback, spef
from . import deck, description, gates, sta
from ..characterise import libread
from ..spec import SpecError, race_table, read_toml
from ..nets import spice
from ..ngspice import RunError
from ..pool import BudgetError, Pool, Stopped
from ..progress import Progress
from .description import BRANCHES, EDGES, RaceError

HALVING_PS = 0.1
HALVING_PCT = 0.5
DEFINITION_PS = 0.01  # STA's slack against our definition from STA's own arrivals
CHECKS = ("hold", "setup")


class GateFailure(Exception):
    pass


# SPEC
def read_spec(spec_path, kit):
    section = race_table(spec_path, kit, sta.CALCULATORS, sta.TIE_METHODS)
    return section, section["budget_runs"]


def race_corners(race, race_list, section):
    """The PVT corners a race is timed at: every race at corners, the first also at first_race_corners."""
    return section["corners"] + (section["first_race_corners"] if race is race_list[0] else [])


def layer_corners(used, layer_spec):
    """Nominal, every used layer at L, every used layer at H, and each used layer alone at H over the rest at L."""
    layers = layer_spec.layers
    found = [corners.NOMINAL, corners.all_low(used, layers), corners.all_high(used, layers)]
    found += [corners.alone(layer, used, layers) for layer in used if corners.alone(layer, used, layers) not in found]
    return found


# DESCRIPTIONS AND PARASITICS
def draw(section, kit, layer_spec, bounds_library, out, note):
    """The races of the [race] table as descriptions under out/races, read back; refused draws in refused.txt."""
    settings = {key: section[key] for key in ("clock_root", "clock_cells", "clock_stages", "launch", "data_gates",
                                              "data_stages", "load", "draws", "race_draws", "input_slew_ps")}
    settings["clock"], settings["data"] = section["clock"], section["data"]
    race_list, refused_lines = [], []
    (out / "races").mkdir()
    for index in range(section["count"]):
        name = f"race{index}"
        race, refused = description.generate_race(kit, layer_spec, bounds_library, name, section["seed"], settings)
        refused_lines += [f"{name} attempt {a} net {n} draw {d} box {b} um: {why}" for a, n, d, b, why in refused]
        if race is None:
            (out / "refused.txt").write_text("".join(line + "\n" for line in refused_lines))
            raise RaceError(f"no draw of {name} kept every net inside its driver's tables")
        description.write(race, out / "races" / f"{name}.toml", f"race description {note}, seed {race.seed}")
        race_list.append(description.read(out / "races" / f"{name}.toml"))
    (out / "refused.txt").write_text("".join(line + "\n" for line in refused_lines))
    return race_list


def path_pins(race_list, library):
    pins = {}
    for race in race_list:
        for cell in race.cells():
            inputs, output_pin, _ = description.cell_pins(library, cell)
            pins[cell] = (inputs, output_pin)
    return pins


def write_parasitics(race, folder, names, layer_spec, layer_rc, vias, note):
    """SPEF and RC netlist of each layer corner, nominal first, read back and held against each other and nominal."""
    if names[0] != corners.NOMINAL:
        raise RaceError(f"{race.name}: the parasitics need nominal first, to hold the other corners against it")
    read, failures = {}, []
    for corner in names:
        spef.write(folder / f"{corner}.spef", race.name, race.nets, corner, layer_spec, layer_rc, vias, note)
        spice.write(folder / f"{corner}.sp", race.nets, corner, layer_spec, layer_rc, vias, rc_note(race))
        read[corner] = (spef.read(folder / f"{corner}.spef"), spice.read(folder / f"{corner}.sp"))
        failures += readback.agreement(*read[corner], f"{race.name} {corner}: SPEF and RC netlist")
    for corner in names[1:]:
        for index, what in ((0, "SPEF"), (1, "RC netlist")):
            failures += readback.directions(read[corners.NOMINAL][index], read[corner][index], corner, layer_spec,
                                            f"{race.name} {corner} {what}")
    return failures


def stage_inputs(section, kit, library_paths):
    """The files a race set is made from besides the code: the layer spec, the platform's layer files and the
    kit's netlists and models of the race cells."""
    cells = sorted({section["clock_root"], section["launch"], section["load"][0], *section["clock_cells"],
                    *section["data_gates"]})
    flavours = sorted({kit.flavour_of(cell) for cell in cells})
    return [section["layers"]] + kit.layer_inputs() + [
        path for flavour in flavours for path in kit.characterise_inputs(
            [c for c in cells if kit.flavour_of(c) == flavour], flavour, sorted(library_paths))]


# STAGE
def run(spec_path, out_dir, workers=None, cache=None, log=print, scheduler=None):
    spec = read_toml(spec_path)
    kit = kits.load(spec["characterise"]["kit"])
    section, budget = read_spec(spec_path, kit)
    layer_spec = corners.read_spec(section["layers"], kit)
    library_paths = {name: section["libraries"][name] for name in sorted(
        set(section["corners"]) | set(section["first_race_corners"]) | set(section["halving"]))}
    sets = sorted({outputs.require(path, "characterise", "itwire characterise")
                   for path in list(library_paths.values()) + [section["bounds_liberty"]]})
    inputs = stage_inputs(section, kit, library_paths)
    with outputs.OutputSet(out_dir, "race", spec_path, ("race",), inputs, sets) as output:
        summary = _race(spec_path, section, budget, kit, layer_spec, library_paths, output, workers, cache, log,
                        scheduler)
        if any(summary["failures"].values()):
            summary = failed_paths(summary, output)
        (output.path / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
        failures = summary["failures"]
        for name, lines in failures.items():
            log(f"  {name}: {len(lines)} failures" + (f", the first: {lines[0]}" if lines else ""))
        if any(failures.values()):
            (output.path / "FAILED").write_text(
                "\n".join(f"{name}: {line}" for name, lines in failures.items() for line in lines) + "\n")
            raise GateFailure("the race gates failed: " + ", ".join(n for n, lines in failures.items() if lines))
        output.commit(races=len(summary["races"]))
    return summary


def _race(spec_path, section, budget, kit, layer_spec, library_paths, output, workers, cache, log, scheduler):
    out = output.path
    bounds_library = libread.read(section["bounds_liberty"])
    note = f"written by itwire race from {spec_path}"
    race_list = draw(section, kit, layer_spec, bounds_library, out, note)

    # PARASITICS, NETLISTS AND DECKS
    layer_rc, vias = kit.layer_rc()
    pins = path_pins(race_list, bounds_library)
    failures = {"readback": [], "runs": [], "sta": [], "definition": [], "halving": []}
    plan = {}
    for race in race_list:
        used = race.used_layers()
        folder = out / race.name
        folder.mkdir()
        for method in sta.TIE_METHODS:
            (folder / f"{race.name}_{method}.v").write_text(sta.verilog(race, pins, method, f"{race.name} {note}"))
        cells_path = deck.write_inputs(race, kit, folder)
        names = layer_corners(used, layer_spec)
        failures["readback"] += write_parasitics(race, folder, names, layer_spec, layer_rc, vias, note)
        plan[race.name] = {"used": used, "corners": names, "cells": cells_path, "folder": folder}

    builders, keys = [], []
    for race in race_list:
        entry = plan[race.name]
        for pvt in race_corners(race, race_list, section):
            for corner in entry["corners"]:
                builders.append(functools.partial(
                    deck.job, race, kit, kit.corner(pvt), corner, (entry["folder"] / f"{corner}.sp").resolve(),
                    entry["cells"], section["input_slew_ps"], section["half_ps"][pvt], section["tmax_ps"],
                    section["settle_ps"][pvt]))
                keys.append(("race", race.name, pvt, corner, section["tmax_ps"]))
    halving_race = race_list[0]
    for pvt in section["halving"]:
        for tmax in (section["tmax_ps"], section["tmax_ps"] / 2):
            entry = plan[halving_race.name]
            builders.append(functools.partial(
                deck.job, halving_race, kit, kit.corner(pvt), corners.NOMINAL,
                (entry["folder"] / f"{corners.NOMINAL}.sp").resolve(), entry["cells"], section["input_slew_ps"],
                section["half_ps"][pvt], tmax, section["settle_ps"][pvt]))
            keys.append(("halving", halving_race.name, pvt, corners.NOMINAL, tmax))

    def limit(counts):
        if counts["runs"] > budget:
            raise BudgetError(f"race runs {counts['runs']} over the budget of {budget}")

    with (Progress("race") as progress,
          Pool(workers=workers, cache=cache, workdir=output.work, progress=progress, scheduler=scheduler,
               limit=limit) as pool):
        results, settings_used, reruns = run_settings(pool, builders, [k[:3] for k in keys], log, keep_going=True)
        counts = {"runs": pool.jobs, "ngspice_runs": pool.counts.runs, "cache_hits": pool.counts.hits,
                  "ngspice_seconds": round(pool.counts.seconds, 1), "reruns": reruns}

    # A group that failed is listed, and the figures of the others are kept.
    broken = failed_groups(keys, results, reruns)
    spice_arrivals = {}
    for key, points in zip(keys, results):
        kind, name, pvt, corner, tmax = key
        if key[:3] in broken:
            continue
        race = next(r for r in race_list if r.name == name)
        try:
            spice_arrivals[key] = deck.arrivals(race, points["race"], kit.corner(pvt).vdd)
        except RaceError as error:
            broken.setdefault(key[:3], f"{pvt} {corner} tmax {tmax:g} ps: {error}")
    failures["runs"] = [why for _, why in sorted(broken.items())]

    # HALVING
    halving = []
    for pvt in section["halving"]:
        if ("halving", halving_race.name, pvt) in broken:
            continue
        coarse = spice_arrivals[("halving", halving_race.name, pvt, corners.NOMINAL, section["tmax_ps"])]
        fine = spice_arrivals[("halving", halving_race.name, pvt, corners.NOMINAL, section["tmax_ps"] / 2)]
        worst = (0.0, None, None, None)
        for pin in coarse:
            for edge in EDGES:
                first, second = coarse[pin][edge]["arrival_ps"], fine[pin][edge]["arrival_ps"]
                moved = abs(first - second)
                if moved > worst[0]:
                    worst = (moved, pin, edge, second)
                if moved > HALVING_PS and moved > HALVING_PCT / 100 * abs(second):
                    failures["halving"].append(f"{halving_race.name} {pvt} {pin} {edge}: {first:.3f} ps at "
                                               f"{section['tmax_ps']} ps maximum step, {second:.3f} ps at half")
        halving.append({"race": halving_race.name, "corner": pvt, "tmax_ps": section["tmax_ps"],
                        "worst_move_ps": worst[0], "pin": worst[1], "edge": worst[2], "arrival_ps": worst[3]})

    # STA
    sta_jobs = []
    for race in race_list:
        entry = plan[race.name]
        for pvt in race_corners(race, race_list, section):
            if ("race", race.name, pvt) in broken:
                continue
            kit_files = sorted({str(kit.kit_liberty(cell, pvt)) for cell in race.cells()})
            for corner in entry["corners"]:
                variants = [("ours", section["calculator"], section["tie_method"])]
                variants += [("ours", c, section["tie_method"]) for c in sta.CALCULATORS if c != section["calculator"]]
                variants += [("ours", section["calculator"], m) for m in sta.TIE_METHODS if m != section["tie_method"]]
                variants += [("kit", section["calculator"], section["tie_method"])]
                for library, calculator, method in variants:
                    files = [library_paths[pvt]] if library == "ours" else kit_files
                    settings_sta = sta.Settings(section["period_ps"], section["input_slew_ps"], section["hold_ps"],
                                                section["setup_ps"], calculator, method)
                    sta_jobs.append(((race.name, pvt, corner, library, calculator, method), race, files,
                                     entry["folder"] / f"{race.name}_{method}.v", entry["folder"] / f"{corner}.spef",
                                     settings_sta, entry["folder"] / "sta",
                                     f"{pvt}_{corner}_{library}_{calculator}_{method}", library == "kit"))
    reports = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as executor:
        futures = {executor.submit(sta.run, *job[1:]): job[0] for job in sta_jobs}
        for future, key in futures.items():
            try:
                reports[key] = future.result()
            except sta.StaError as error:
                failures["sta"].append(f"{' '.join(key)}: {error}")
                broken.setdefault(("race",) + key[:2], f"{key[0]} {key[1]}: OpenSTA failed")

    # RESULTS
    rows = []
    for race in race_list:
        entry = plan[race.name]
        for pvt in race_corners(race, race_list, section):
            if ("race", race.name, pvt) in broken:
                continue
            for corner in entry["corners"]:
                spice_run = spice_arrivals[("race", race.name, pvt, corner, section["tmax_ps"])]
                row = {"race": race.name, "corner": pvt, "layer_corner": corner, "spice": spice_run, "sta": {}}
                for key, report in reports.items():
                    if key[:3] == (race.name, pvt, corner):
                        row["sta"][" ".join(key[3:])] = report
                rows.append(row)
    chosen = f"ours {section['calculator']} {section['tie_method']}"
    figures = [figures_of(race_by(race_list, row["race"]), row, chosen, section) for row in rows]
    failures["definition"] += [f for row in figures for f in row.pop("definition")]
    timed = [(race, pvt) for race in race_list for pvt in race_corners(race, race_list, section)
             if ("race", race.name, pvt) not in broken]
    if figures:
        gate_failures, records = judge(timed, figures, plan, layer_spec, section)
        failures.update(gate_failures)
    else:
        # nothing was timed, and the runs and sta rows say why
        records = {"changes": [], "slack_changes": [], "judged": 0}
    counts["settings"] = {str(k): settings_used.count(k) for k in sorted(set(settings_used) - {None})}
    summary = {"note": note, "races": [r.name for r in race_list], "chosen": chosen, "rows": figures,
               "period_ps": section["period_ps"], "hold_ps": section["hold_ps"], "setup_ps": section["setup_ps"],
               "layers": list(layer_spec.layers),
               "library_warnings": sorted({line for report in reports.values()
                                           for line in report.get("library_warnings", [])}),
               "halving": halving, "failures": failures,
               "descriptions": {r.name: describe(r) for r in race_list}, **records, **counts}
    return summary


def failed_groups(keys, results, reruns):
    """{(kind, race, PVT corner): why} for every group of runs that failed under every solver setting."""
    broken = {}
    for key, points in zip(keys, results):
        if points is None:
            last = [line for line in reruns if line.startswith(f"{key[1]} {key[2]} ")]
            broken.setdefault(key[:3], f"{key[1]} {key[2]}: failed under every solver setting "
                                       f"({len(deck.SETTINGS)})" + (f"; the last: {last[-1]}" if last else ""))
    return broken


def run_settings(pool, builders, groups, log, keep_going=False):
    """Each group of race runs made under the first solver setting with which ngspice runs all of them clean.

    A group is the runs of one race at one PVT corner, whose layer corners are compared with each other, so they
    share one setting. A run that fails (an ngspice error, a step too small, a measure that did not trigger) sends
    its group to the next setting, and a group that fails under every setting stops the stage. Returns the
    results, the setting of each run, and the failed runs with their errors. With keep_going, a group that failed
    under every setting keeps None for its results instead of stopping the stage.
    """
    results = [None] * len(builders)
    used = [None] * len(builders)
    failed = []
    members = {}
    for index, group in enumerate(groups):
        members.setdefault(group, []).append(index)
    waiting = list(members)
    for setting in range(len(deck.SETTINGS)):
        if not waiting:
            break
        indexes = [index for group in waiting for index in members[group]]
        jobs = {index: builders[index](setting=setting) for index in indexes}
        if pool.progress:
            pool.progress.add(len(jobs))
        futures = {index: pool.executor.submit(pool.run, job) for index, job in jobs.items()}
        broken = set()
        for index, future in futures.items():
            try:
                results[index] = future.result()
                used[index] = setting
            except Stopped:
                raise
            except RunError as error:
                text = str(error)
                failed.append(text if text.startswith(jobs[index].name) else f"{jobs[index].name}: {text}")
                broken.add(groups[index])
        waiting = [group for group in waiting if group in broken]
    for line in failed:
        log(f"itwire race: the group of this run goes to the next solver setting: {line}")
    for group in waiting:
        for index in members[group]:
            results[index] = used[index] = None
    if waiting and not keep_going:
        raise RunError(f"the race runs of {', '.join(' '.join(g) for g in waiting)} failed under every solver "
                       f"setting ({len(deck.SETTINGS)})")
    return results, used, failed


def failed_paths(summary, output):
    """The summary of a failed set with the paths of its logs where they will be: the set moves to OUT.failed."""
    return json.loads(json.dumps(summary).replace(str(output.path), str(output.failed)))


def rc_note(race):
    """The RC netlist's comment; it names nothing but the race, so the cache key of its runs follows the nets only."""
    return f"RC netlist of race {race.name}, seed {race.seed}"


def race_by(race_list, name):
    return next(r for r in race_list if r.name == name)


def describe(race):
    return {"clock": [f"{s.cell} {s.input}" + "".join(f" {p}={v}" for p, v in s.ties) for s in race.branch("clock")],
            "data": [f"{s.cell} {s.input}" + "".join(f" {p}={v}" for p, v in s.ties) for s in race.branch("data")],
            "nets": {n.name: {"layers": n.used_layers(),
                              "length_um": round(sum(s.length for s in n.segments), 3)} for n in race.nets},
            "used": race.used_layers()}


def spice_branch(race, spice_run, branch, edge):
    pin = f"{description.ENDPOINTS[branch]}/{race.load_pin}"
    return spice_run[pin][edge]["arrival_ps"]


def figures_of(race, row, chosen, section):
    """Arrivals and slacks of one race at one corner, in both tools, for every STA variant."""
    spice_run = row["spice"]
    found = {"race": row["race"], "corner": row["corner"], "layer_corner": row["layer_corner"], "spice": {},
             "sta": {}, "definition": [], "pins": {}}
    for edge in EDGES:
        data = spice_branch(race, spice_run, "data", edge)
        clock = spice_branch(race, spice_run, "clock", edge)
        found["spice"][edge] = {"data": data, "clock": clock,
                                "hold": data - clock - section["hold_ps"],
                                "setup": clock + section["period_ps"] - data - section["setup_ps"]}
    for variant, report in row["sta"].items():
        entry = {}
        for edge in EDGES:
            arrival = {(branch, min_max): sta.branch_arrival(race, report, branch, edge, min_max, section["period_ps"])
                       for branch in BRANCHES for min_max in ("min", "max")}
            hold, setup = report["checks"][("hold", edge)], report["checks"][("setup", edge)]
            entry[edge] = {"hold_data": arrival[("data", "min")], "hold_clock": arrival[("clock", "max")],
                           "setup_data": arrival[("data", "max")], "setup_clock": arrival[("clock", "min")],
                           "hold": hold["slack"], "setup": setup["slack"]}
            ours = {"hold": arrival[("data", "min")] - arrival[("clock", "max")] - section["hold_ps"],
                    "setup": arrival[("clock", "min")] + section["period_ps"] - arrival[("data", "max")]
                    - section["setup_ps"]}
            for check in CHECKS:
                if abs(ours[check] - entry[edge][check]) > DEFINITION_PS and variant == chosen:
                    found["definition"].append(
                        f"{row['race']} {row['corner']} {row['layer_corner']} {check} {edge}: OpenSTA slack "
                        f"{entry[edge][check]:.3f} ps against {ours[check]:.3f} ps from its own arrivals")
        found["sta"][variant] = entry
    # stage by stage, for the report
    chosen_report = row["sta"][chosen]
    for pin, edges in spice_run.items():
        found["pins"][pin] = {}
        for edge in EDGES:
            pin_edge = edges[edge]["edge"]
            shift = 0.0 if edge == "rise" else section["period_ps"] / 2
            found["pins"][pin][edge] = {
                "spice_arrival": edges[edge]["arrival_ps"], "spice_slew": edges[edge]["slew_ps"],
                "sta_arrival_max": chosen_report["pins"][pin][f"arrival_max_{pin_edge}"] - shift,
                "sta_arrival_min": chosen_report["pins"][pin][f"arrival_min_{pin_edge}"] - shift,
                "sta_slew_max": chosen_report["pins"][pin][f"slew_max_{pin_edge}"],
                "sta_slew_min": chosen_report["pins"][pin][f"slew_min_{pin_edge}"]}
    return found


def judge(timed, figures, plan, layer_spec, section):
    """The accuracy gates on the chosen STA variant of our Liberty at every layer corner run; timed holds the
    (race, PVT corner) pairs whose runs all ran."""
    chosen = f"ours {section['calculator']} {section['tie_method']}"
    arrivals, slacks, changes, slack_changes = [], [], [], []
    by_key = {(f["race"], f["corner"], f["layer_corner"]): f for f in figures}
    for f in figures:
        ours = f["sta"][chosen]
        for edge in EDGES:
            spice_edge = f["spice"][edge]
            longer = max(spice_edge["data"], spice_edge["clock"])
            for check in CHECKS:
                for branch in BRANCHES:
                    arrivals.append(gates.Arrival(f["race"], f"{f['corner']} {f['layer_corner']}", check, branch, edge,
                                                  ours[edge][f"{check}_{branch}"], spice_edge[branch]))
                slacks.append(gates.Slack(f["race"], f"{f['corner']} {f['layer_corner']}", check, edge,
                                          ours[edge][check], spice_edge[check], longer))
    for race, pvt in timed:
        used = plan[race.name]["used"]
        base = by_key[(race.name, pvt, corners.all_low(used, layer_spec.layers))]
        for layer in used:
            high = by_key[(race.name, pvt, corners.alone(layer, used, layer_spec.layers))]
            for edge in EDGES:
                for check in CHECKS:
                    for branch in BRANCHES:
                        key = f"{check}_{branch}"
                        changes.append(gates.Change(
                            f"{race.name} {pvt}", check, branch, layer, edge,
                            high["sta"][chosen][edge][key] - base["sta"][chosen][edge][key],
                            high["spice"][edge][branch] - base["spice"][edge][branch]))
                    slack_changes.append(gates.SlackChange(
                        f"{race.name} {pvt}", check, edge, layer,
                        high["sta"][chosen][edge][check] - base["sta"][chosen][edge][check],
                        high["spice"][edge]["data"] - base["spice"][edge]["data"],
                        high["spice"][edge]["clock"] - base["spice"][edge]["clock"]))
    failures = {"arrival": gates.arrivals(arrivals), "slack": gates.slacks(slacks), "change": gates.changes(changes),
                "slack_change": gates.slack_changes(slack_changes), "sample": gates.sample(changes)}
    records = {"changes": [dataclasses.asdict(c) for c in changes],
               "slack_changes": [dataclasses.asdict(c) for c in slack_changes],
               "judged": len(gates.judged(changes))}
    return failures, records
