import concurrent.futures
import json
import time
import tomllib
from pathlib import Path

from .. import kits
from ..pool import Pool, RunError
from . import liberty
from .cell import Cell, CellError, characterise
from .decks import DeckError
from .function import FunctionError
from .measure import MeasureError

FAILURES = (CellError, RunError, MeasureError, DeckError, FunctionError, kits.KitError)


class SpecError(Exception):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"missing spec {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def cell_functions(path):
    spec = read_toml(path)
    cells = spec.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise SpecError(f"{path}: no [cell.NAME] tables")
    return cells


class BudgetError(Exception):
    pass


def check_budget(counts, budget):
    """Counts of ngspice runs and analyses against the spec's fixed numbers."""
    over = []
    for name, used in (("characterise_runs", counts["runs"]), ("characterise_analyses", counts["analyses"])):
        if name not in budget:
            raise BudgetError(f"the budget has no {name}")
        if used > budget[name]:
            over.append(f"{name} {used} over {budget[name]}")
    if over:
        raise BudgetError("; ".join(over))


def run(spec_path, cells_path, out_dir, workers=None, cache=None, keep=False, log=print, command="itwire characterise"):
    """Characterise the sample of a spec and write one Liberty file for each PVT corner."""
    spec = read_toml(spec_path)
    section = spec.get("characterise")
    if not isinstance(section, dict):
        raise SpecError(f"{spec_path}: no [characterise] table")
    for key in ("kit", "flavour", "cells", "corners"):
        if key not in section:
            raise SpecError(f"{spec_path}: [characterise] has no {key}")
    kit = kits.load(section["kit"])
    functions = cell_functions(cells_path)
    for short in section["cells"]:
        if short not in functions:
            raise SpecError(f"{cells_path}: no function for {short}")
    names = {short: kit.cell_name(short, section["flavour"]) for short in section["cells"]}
    omitted = {}
    for entry in section.get("omit", []):
        if set(entry) != {"cell", "corner", "reason"} or entry["cell"] not in names:
            raise SpecError(f"{spec_path}: an omit entry needs a sample cell, a corner and a reason: {entry}")
        omitted[(names[entry["cell"]], entry["corner"])] = entry["reason"]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    work = out_dir / "work"
    pool = Pool(workers=workers, cache=cache, workdir=work, keep=keep)
    start = time.monotonic()
    summary = {"command": command, "spec": str(spec_path), "cells": {}, "omitted": {}, "failures": {}}
    results = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=64) as drivers:
            tasks = {(name, corner_name): drivers.submit(_one, kit, name, functions[short], corner_name, work, pool)
                     for corner_name in section["corners"] for short, name in names.items()}
            for key, task in tasks.items():
                try:
                    results[key] = task.result()
                except FAILURES as error:
                    summary["failures"]["/".join(key)] = str(error)
                    log(f"FAILED {'/'.join(key)}: {error}")
    finally:
        pool.close()

    # Omitted cell-corners are still characterised and counted, and left out of the Liberty.
    written = {}
    for corner_name in section["corners"]:
        corner = kit.corner(corner_name)
        cells = []
        for name in names.values():
            key = (name, corner_name)
            if key not in results:
                continue
            result, seconds = results[key]
            stats = {**result.stats, "seconds": round(seconds, 2),
                     "ngspice_seconds": round(pool.counts.by_owner.get("/".join(key), 0.0), 2)}
            if key in omitted:
                summary["omitted"]["/".join(key)] = {"reason": omitted[key], **stats}
                continue
            cells.append(result)
            summary["cells"]["/".join(key)] = stats
        if not cells:
            continue
        path = out_dir / f"{liberty.library_name(kit, section['flavour'], corner)}.lib"
        liberty.write(path, kit, section["flavour"], corner, cells,
                      f"itwire characterise of {Path(spec_path).name}: ngspice runs on the kit's netlists")
        written[corner_name] = str(path)
    summary["liberty"] = written
    summary["runs"] = sum(r.stats["jobs"] for r, _ in results.values())
    summary["analyses"] = sum(r.stats["analyses"] for r, _ in results.values())
    summary["ngspice_processes"] = pool.counts.runs
    summary["cache_hits"] = pool.counts.hits
    summary["ngspice_seconds"] = round(pool.counts.seconds, 1)
    summary["wall_seconds"] = round(time.monotonic() - start, 1)
    summary["workers"] = pool.workers
    (out_dir / "summary.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    failed = [key for key in summary["failures"] if tuple(key.split("/")) not in omitted]
    if failed:
        raise CellError(f"{len(failed)} cell-corners failed: {', '.join(failed)}")
    check_budget(summary, spec.get("budget", {}))
    return summary


def _one(kit, name, functions, corner_name, work, pool):
    start = time.monotonic()
    cell = Cell(kit, name, functions, corner_name, work)
    result = characterise(cell, pool.map)
    return result, time.monotonic() - start
