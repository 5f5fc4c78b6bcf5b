import concurrent.futures
import json
import time
from pathlib import Path

from .. import kits
from ..outputs import OutputSet
from ..pool import BudgetError, Pool, RunError
from ..progress import Progress
from ..spec import SpecError, read_toml
from . import liberty
from .cell import Cell, CellError, characterise
from .decks import DeckError
from .function import FunctionError
from .measure import MeasureError

NETLISTS = "netlists"  # in the set: each cell's netlist as characterised
FAILURES = (CellError, RunError, MeasureError, DeckError, FunctionError, kits.KitError)


def cell_functions(path):
    spec = read_toml(path)
    cells = spec.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise SpecError(f"{path}: no [cell.NAME] tables")
    return cells


def check_budget(counts, budget):
    """Counts of runs (cached or not) and analyses against the spec's fixed numbers."""
    over = []
    for name, used in (("characterise_runs", counts["runs"]), ("characterise_analyses", counts["analyses"])):
        if name not in budget:
            raise BudgetError(f"the budget has no {name}")
        if used > budget[name]:
            over.append(f"{name} {used} over {budget[name]}")
    if over:
        raise BudgetError("; ".join(over))


def read_sample(spec_path, cells_path):
    """The whole sample, checked before any run: kit, flavour, cells, corners, functions, omits and budget."""
    spec = read_toml(spec_path)
    section = spec.get("characterise")
    if not isinstance(section, dict):
        raise SpecError(f"{spec_path}: no [characterise] table")
    for key in ("kit", "flavour", "cells", "corners"):
        if key not in section:
            raise SpecError(f"{spec_path}: [characterise] has no {key}")
    for key in ("cells", "corners"):
        value = section[key]
        if not isinstance(value, list) or not value or not all(isinstance(v, str) for v in value):
            raise SpecError(f"{spec_path}: [characterise] {key} must be a list of one or more names")
        if len(set(value)) != len(value):
            raise SpecError(f"{spec_path}: [characterise] {key} names one twice")
    kit = kits.load(section["kit"])
    for corner_name in section["corners"]:
        kit.corner(corner_name)
    functions = cell_functions(cells_path)
    for short in section["cells"]:
        if short not in functions:
            raise SpecError(f"{cells_path}: no function for {short}")
    names = {short: kit.cell_name(short, section["flavour"]) for short in section["cells"]}
    from_kit = section.get("kit_first_load", {})
    if (not isinstance(from_kit, dict) or not set(from_kit) <= set(names)
            or not all(isinstance(why, str) and why.strip() for why in from_kit.values())):
        raise SpecError(f"{spec_path}: [characterise] kit_first_load must map sample cells to their reasons")
    if "pin_check" in section:
        raise SpecError(f"{spec_path}: [characterise] pin_check is not read: the pin check runs at every corner")
    omitted = {}
    for entry in section.get("omit", []):
        if (not isinstance(entry, dict) or set(entry) != {"cell", "corner", "reason"} or entry["cell"] not in names
                or entry["corner"] not in section["corners"]):
            raise SpecError(f"{spec_path}: an omit entry needs a sample cell, a sample corner and a reason: {entry}")
        omitted[(names[entry["cell"]], entry["corner"])] = entry["reason"]
    budget = spec.get("budget")
    if not isinstance(budget, dict):
        raise SpecError(f"{spec_path}: no [budget] table")
    try:
        check_budget({"runs": 0, "analyses": 0}, budget)
    except BudgetError as error:
        raise SpecError(f"{spec_path}: {error}") from None
    return kit, section, functions, names, omitted, budget


def run(spec_path, cells_path, out_dir, workers=None, cache=None, keep=False, log=print, command="itwire characterise",
        scheduler=None):
    """Characterise the sample of a spec and write one Liberty file for each PVT corner, as one set."""
    kit, section, functions, names, omitted, budget = read_sample(spec_path, cells_path)
    inputs = [cells_path] + kit.characterise_inputs(list(names.values()), section["flavour"], section["corners"])
    with OutputSet(out_dir, "characterise", spec_path, ("characterise", "budget"), inputs) as output:
        cells = {(name, corner_name): _cell(kit, name, functions[short], corner_name, output.work, True,
                                            short not in section.get("kit_first_load", {}))
                 for corner_name in section["corners"] for short, name in names.items()}
        summary, results, by_owner = _characterise(cells, output, workers, cache, keep, budget, log, command,
                                                   spec_path, scheduler)
        _write(kit, section, names, omitted, summary, results, by_owner, output, spec_path, cells)
        failed = [key for key in summary["failures"] if tuple(key.split("/")) not in omitted]
        if failed:
            raise CellError(f"{len(failed)} cell-corners failed: {', '.join(failed)} (summary in "
                            f"{output.failed / 'summary.json'})")
        output.commit(liberty=sorted(summary["liberty"]))
    summary["liberty"] = {corner: str(Path(out_dir) / name) for corner, name in summary["liberty"].items()}
    return summary


def _characterise(cells, output, workers, cache, keep, budget, log, command, spec_path, scheduler=None):
    start = time.monotonic()
    summary = {"command": command, "spec": str(spec_path), "cells": {}, "omitted": {}, "failures": {}}
    results = {}

    # The pool is left before the drivers, so an interrupt ends its runs before the drivers are waited for.
    with (Progress("characterise", len(cells)) as progress,
          concurrent.futures.ThreadPoolExecutor(max_workers=64) as drivers):
        log = progress.wrap(log)
        with Pool(workers=workers, cache=cache, workdir=output.work, keep=keep,
                  limit=lambda counts: check_budget(counts, budget), progress=progress,
                  scheduler=scheduler) as pool:
            tasks = {key: drivers.submit(_one, cell, pool) for key, cell in cells.items()}
            for task in tasks.values():
                task.add_done_callback(lambda _: progress.corner())
            for key, task in tasks.items():
                try:
                    results[key] = task.result()
                except FAILURES as error:
                    if pool.stopped:
                        raise BudgetError(pool.stopped) from None
                    summary["failures"]["/".join(key)] = str(error)
                    log(f"FAILED {'/'.join(key)}: {error}")
    summary["runs"] = pool.jobs
    summary["analyses"] = pool.analyses
    summary["ngspice_runs"] = pool.counts.runs
    summary["cache_hits"] = pool.counts.hits
    summary["ngspice_seconds"] = round(pool.counts.seconds, 1)
    summary["wall_seconds"] = round(time.monotonic() - start, 1)
    summary["workers"] = pool.workers
    return summary, results, pool.counts.by_owner


def _write(kit, section, names, omitted, summary, results, by_owner, output, spec_path, cells):
    """Liberty of every corner and summary.json, into the new set; omitted cell-corners stay out."""
    written = {}
    for corner_name in section["corners"]:
        corner = kit.corner(corner_name)
        chosen = []
        for name in names.values():
            key = (name, corner_name)
            if key not in results:
                continue
            result, seconds = results[key]
            stats = {**result.stats, "seconds": round(seconds, 2),
                     "ngspice_seconds": round(by_owner.get("/".join(key), 0.0), 2)}
            if key in omitted:
                summary["omitted"]["/".join(key)] = {"reason": omitted[key], **stats}
                continue
            chosen.append(result)
            summary["cells"]["/".join(key)] = stats
        if not chosen:
            continue
        name = f"{liberty.library_name(kit, section['flavour'], corner)}.lib"
        liberty.write(output.path / name, kit, section["flavour"], corner, chosen,
                      f"itwire characterise of {Path(spec_path).name}: ngspice runs on the kit's netlists")
        written[corner_name] = name
    summary["liberty"] = written
    _write_netlists(names, cells, output)
    (output.path / "summary.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")


def _write_netlists(names, cells, output):
    """Each cell's netlist as it was characterised, for signoff to simulate the same one (its netlist key)."""
    folder = output.path / NETLISTS
    folder.mkdir(exist_ok=True)
    for name in names.values():
        texts = {Path(cell.netlist).read_text() for (cell_name, _), cell in cells.items() if cell_name == name}
        if len(texts) != 1:
            raise CellError(f"{name}: its corners were characterised on {len(texts)} different netlists")
        (folder / f"{name}.sp").write_text(texts.pop())


def _cell(kit, name, functions, corner_name, work, pin_check=False, load_floor=True):
    return Cell(kit, name, functions, corner_name, work, pin_check=pin_check, load_floor=load_floor)


def _one(cell, pool):
    start = time.monotonic()
    result = characterise(cell, pool.map)
    return result, time.monotonic() - start
