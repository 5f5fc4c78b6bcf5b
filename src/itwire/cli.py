import argparse
import json
import os
import signal
import sys
import threading
from pathlib import Path

import tomllib

from . import flow, playback, record, verdict
from .characterise import libread, mapping, report, stage
from .spec import SpecError
from .corners import CornerError
from .kits import KitError
from .nets import stage as nets_stage
from .nets.description import NetError
from .races import gates, report as racereport, stage as racestage, sta
from .races.description import RaceError
from .search import report as searchreport, stage as searchstage
from .search.method import SearchError
from .outputs import SetError
from .pool import BudgetError, Interrupted, SchedulerError, WriteError, local_workers
from .reduce import ReduceError

CENTRAL = ["spec/central_R.toml", "spec/central_L.toml", "spec/central_SL.toml"]


SCHEDULER_HELP = "address of a dask scheduler to run ngspice on, or local:N for a cluster of N processes here"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="itwire", description="Layer-aware race timing on ASAP7")
    commands = parser.add_subparsers(dest="command", required=True)

    characterise = commands.add_parser("characterise", help="characterise cells in ngspice into Liberty")
    characterise.add_argument("--spec", default="spec/ci.toml", help="sample to characterise")
    characterise.add_argument("--cells", default="spec/cells.toml", help="logic functions of the cells")
    characterise.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    characterise.add_argument("--jobs", type=int, default=None,
                              help="ngspice runs at once (default: cores); with local:N, threads of each worker")
    characterise.add_argument("--cache", default=None, help="run cache (default: ~/.cache/itwire)")
    characterise.add_argument("--keep", action="store_true", help="keep every run folder")
    characterise.add_argument("--scheduler", default=None, help=SCHEDULER_HELP)

    route = commands.add_parser("route", help="draw the sample's layer-tagged nets")
    route.add_argument("--spec", default="spec/ci.toml")
    route.add_argument("--out", default="build/nets")

    extract = commands.add_parser("extract", help="write SPEF and RC netlists for every layer corner and check them")
    extract.add_argument("--spec", default="spec/ci.toml")
    extract.add_argument("--nets", default="build/nets")
    extract.add_argument("--out", default="build/extract")

    reduction = commands.add_parser("reduce", help="pi models and Elmore delays of every net, played back in ngspice")
    reduction.add_argument("--spec", default="spec/ci.toml")
    reduction.add_argument("--nets", default="build/nets")
    reduction.add_argument("--extract", default="build/extract")
    reduction.add_argument("--out", default="build/reduce")
    reduction.add_argument("--jobs", type=int, default=None)
    reduction.add_argument("--cache", default=None)
    reduction.add_argument("--report", default=None, help="also write this Markdown report")
    reduction.add_argument("--scheduler", default=None, help=SCHEDULER_HELP)

    race = commands.add_parser("race", help="time the sample's races in OpenSTA and ngspice and gate their slacks")
    race.add_argument("--spec", default="spec/ci.toml")
    race.add_argument("--out", default="build/races")
    race.add_argument("--jobs", type=int, default=None)
    race.add_argument("--cache", default=None)
    race.add_argument("--report", default=None, help="also write this Markdown report")
    race.add_argument("--scheduler", default=None, help=SCHEDULER_HELP)

    search_parser = commands.add_parser("search", help="each race's bounding layer corner by N+1 runs in OpenSTA "
                                                       "and ngspice, against every corner in ngspice")
    search_parser.add_argument("--spec", default="spec/ci.toml")
    search_parser.add_argument("--out", default="build/search")
    search_parser.add_argument("--jobs", type=int, default=None)
    search_parser.add_argument("--cache", default=None)
    search_parser.add_argument("--report", default=None, help="also write this Markdown report, with the "
                                                              "histograms of the paper's Figure 7 beside it")
    search_parser.add_argument("--scheduler", default=None, help=SCHEDULER_HELP)

    flow_parser = commands.add_parser("flow", help="every stage on a spec, each into its set under --out, then "
                                                   "signoff run and CI's verdict on it")
    flow_parser.add_argument("--spec", default="spec/ci.toml")
    flow_parser.add_argument("--out", default="build", help="folder of the sets; the spec's Liberty paths lie in it")
    flow_parser.add_argument("--jobs", type=int, default=None)
    flow_parser.add_argument("--cache", default=None)
    flow_parser.add_argument("--config", default="signoff/itwire.toml", help="the signoff configuration")
    flow_parser.add_argument("--pending", default="signoff/pending")

    mapping_parser = commands.add_parser("map", help="map a small design onto each Liberty with Yosys")
    mapping_parser.add_argument("--design", default="spec/map_design.v")
    mapping_parser.add_argument("--top", default="map_design")
    mapping_parser.add_argument("--out", default="build/map")
    mapping_parser.add_argument("liberty", nargs="+")

    cells_report = commands.add_parser("report", help="write the characterisation report from a run and its signoff")
    cells_report.add_argument("--summary", default="build/lib/summary.json")
    cells_report.add_argument("--signoff", default="build/signoff/itwire/report.json")
    cells_report.add_argument("--limits", default="signoff/itwire.limits.toml")
    cells_report.add_argument("--out", default="reports/first-cells.md")

    central = commands.add_parser("central-report", help="write the central library report from its run")
    central.add_argument("--flavours", nargs="+", default=["R", "L", "SL"])
    central.add_argument("--run", default="build/central/{flavour}", help="characterise set of each flavour")
    central.add_argument("--signoff", default="build/signoff/central_{flavour}/report.json")
    central.add_argument("--output", default="build/central-signoff-{flavour}.txt", help="printed signoff output")
    central.add_argument("--first", nargs="*", default=[], metavar="FLAVOUR=SUMMARY",
                         help="summary of an earlier run whose cache a flavour's set reused")
    central.add_argument("--first-commit", default=None, help="commit of that earlier run")
    central.add_argument("--times", default="build/central-times.txt", help="lines 'signoff FLAVOUR rc=N SECONDS s'")
    central.add_argument("--limits", default="signoff/itwire.limits.toml")
    central.add_argument("--out", default="reports/central-library.md")
    central.add_argument("--map", default=None, help="printed output of itwire map on each flavour's Liberty, "
                                                     "as a pattern with {flavour}")
    central.add_argument("--pin-csv", default=None, help="also write every pin-check figure to this CSV file")

    verdict_parser = commands.add_parser("verdict", help="pass or fail CI on a signoff run and the pending list")
    verdict_parser.add_argument("--signoff", default="build/signoff.txt", help="the printed output of signoff run")
    verdict_parser.add_argument("--pending", default="signoff/pending")
    verdict_parser.add_argument("--spec", default="spec/ci.toml", help="sample whose omit entries leave cells out")
    verdict_parser.add_argument("--name", default="itwire", help="name of the signoff configuration")
    verdict_parser.add_argument("--recorded", default=None, help="also judge this record of central sign-offs")
    verdict_parser.add_argument("--central", nargs="+", default=CENTRAL, help="specs of the central library")

    record_parser = commands.add_parser("record", help="write one flavour's central sign-off into the record")
    record_parser.add_argument("--flavour", required=True)
    record_parser.add_argument("--manifest", required=True, help="manifest.json of the characterise set")
    record_parser.add_argument("--signoff-output", required=True, help="the printed output of signoff run")
    record_parser.add_argument("--signoff-report", required=True, help="report.json of that run")
    record_parser.add_argument("--spec", required=True)
    record_parser.add_argument("--config", required=True, help="the signoff configuration")
    record_parser.add_argument("--out", default="reports/central-library.toml")

    same = commands.add_parser("same-cells", help="fail unless cells are the same, character for character, in two "
                                                  "Liberty files")
    same.add_argument("--cell", action="append", required=True, help="cell to compare (may be given again)")
    same.add_argument("first")
    same.add_argument("second")

    args = parser.parse_args(argv)
    if getattr(args, "jobs", None) is not None and args.jobs < 1:
        print(f"itwire {args.command}: --jobs must be at least 1, not {args.jobs}", file=sys.stderr)
        return 2
    if getattr(args, "scheduler", None):
        try:
            local_workers(args.scheduler)
        except SchedulerError as error:
            print(f"itwire {args.command}: {error}", file=sys.stderr)
            return 2
    command = "itwire " + " ".join(sys.argv[1:] if argv is None else argv)
    if args.command in STAGES:
        terminated = []
        previous = _terminate_as_interrupt(terminated)
        try:
            return STAGES[args.command](args, command)
        except SchedulerError as error:
            print(f"itwire {args.command}: {error}", file=sys.stderr)
            return 2
        except FAILURES as error:
            print(f"itwire {args.command}: {error}", file=sys.stderr)
            return 1
        except OSError as error:
            cause = f"{error.filename}: {error.strerror}" if error.filename else error.strerror or str(error)
            print(f"itwire {args.command}: {cause}", file=sys.stderr)
            return 1
        except Interrupted as error:
            print(f"itwire {args.command}: {_interrupted(str(error), terminated)}", file=sys.stderr)
            return 128 + (terminated[0] if terminated else signal.SIGINT)
        except KeyboardInterrupt:
            print(f"itwire {args.command}: {_interrupted('interrupted', terminated)}; {args.out} is kept as it was",
                  file=sys.stderr)
            return 128 + (terminated[0] if terminated else signal.SIGINT)
        finally:
            if previous is not None:
                signal.signal(signal.SIGTERM, previous)
    if args.command == "map":
        try:
            for path in args.liberty:
                counts = mapping.map_design(path, args.design, args.top, args.out)
                print(f"{path}: " + ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())))
        except (mapping.MappingError, libread.LibertyError) as error:
            print(f"itwire map: {error}", file=sys.stderr)
            return 1
    elif args.command == "report":
        try:
            with open(args.limits, "rb") as handle:
                limits = tomllib.load(handle)["limits"]
            summary = json.loads(open(args.summary).read())
            command = f"{summary['command']}, then signoff run signoff/itwire.toml, then itwire report"
            report.write(args.summary, args.signoff, args.out, command, limits)
        except (OSError, KeyError, tomllib.TOMLDecodeError, json.JSONDecodeError, report.ReportError) as error:
            print(f"itwire report: {error}", file=sys.stderr)
            return 1
    elif args.command == "central-report":
        try:
            with open(args.limits, "rb") as handle:
                limits = tomllib.load(handle)["limits"]
            times = _signoff_seconds(args.times)
            firsts = dict(entry.split("=", 1) for entry in args.first)
            runs = {}
            for flavour in args.flavours:
                folder = Path(args.run.format(flavour=flavour))
                if flavour not in times:
                    raise report.ReportError(f"{args.times} has no signoff time for {flavour}")
                runs[flavour] = {"summary": folder / "summary.json", "manifest": folder / "manifest.json",
                                 "report": args.signoff.format(flavour=flavour),
                                 "output": args.output.format(flavour=flavour), "signoff_seconds": times[flavour],
                                 "first": firsts.get(flavour),
                                 "map": args.map.format(flavour=flavour) if args.map else None}
            workers = [f"{json.loads(Path(run[key]).read_text())['workers']} ({flavour}, {name})"
                       for flavour, run in runs.items()
                       for key, name in (("first", "first run"), ("summary", "written set")) if run.get(key)]
            report.write_central(runs, args.out, limits, ", ".join(dict.fromkeys(workers)), os.cpu_count(),
                                 record.signoff_hash, args.first_commit, args.pin_csv)
        except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError, report.ReportError) as error:
            print(f"itwire central-report: {error}", file=sys.stderr)
            return 1
    elif args.command == "verdict":
        try:
            rows = verdict.read_pending(args.pending)
            passed, why = verdict.judge(open(args.signoff).read(), rows, verdict.left_out(args.spec), args.name)
            if passed and args.recorded:
                centrals = [verdict.central_cells(path) for path in args.central]
                passed, central = verdict.judge_recorded(record.read(args.recorded), centrals, rows)
                why = f"{why}; {central}" if passed else central
        except (OSError, UnicodeDecodeError, SpecError, KitError, verdict.VerdictError,
                record.RecordError) as error:
            passed, why = False, str(error)
        print(f"itwire verdict: {'pass' if passed else 'fail'}, {why}")
        return 0 if passed else 1
    elif args.command == "record":
        try:
            run = record.make_run(args.flavour, args.manifest, args.signoff_output, args.signoff_report, args.spec,
                                  args.config, command)
            record.write(args.out, run)
        except (OSError, UnicodeDecodeError, SpecError, KitError, record.RecordError) as error:
            print(f"itwire record: {error}", file=sys.stderr)
            return 2
        print(f"itwire record: flavour {args.flavour} in {args.out}, {len(run['signed_off'])} cell-corners signed "
              f"off, inputs {run['inputs_sha256'][:12]}")
    elif args.command == "same-cells":
        try:
            for name in args.cell:
                difference = _difference(name, args.first, args.second)
                if difference:
                    print(f"itwire same-cells: {difference}", file=sys.stderr)
                    return 1
        except libread.LibertyError as error:
            print(f"itwire same-cells: {error}", file=sys.stderr)
            return 1
        print(f"itwire same-cells: {', '.join(args.cell)} the same in {args.first} and {args.second}")
    return 0


# SIGNALS
def _terminate_as_interrupt(received):
    """Make SIGTERM stop a stage as one Ctrl-C does; returns the handler to put back, None off the main thread."""
    if threading.current_thread() is not threading.main_thread():
        return None
    previous = signal.getsignal(signal.SIGTERM)

    def interrupt(number, frame):
        # Further SIGTERMs are ignored, because one arriving during the clean-up would cut it short.
        signal.signal(signal.SIGTERM, signal.SIG_IGN)
        received.append(number)
        raise KeyboardInterrupt
    signal.signal(signal.SIGTERM, interrupt)
    return signal.SIG_DFL if previous is None else previous


def _interrupted(message, received):
    return message.replace("interrupted", "interrupted by SIGTERM", 1) if received else message


def _signoff_seconds(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["signoff"]:
            if len(fields) != 5 or not fields[2].startswith("rc=") or fields[4] != "s":
                raise report.ReportError(f"{path}: cannot read {line!r}")
            found[fields[1]] = float(fields[3])
    return found


def _difference(name, first, second):
    """The first line where a cell group differs between two files, or None."""
    first_text, first_line = libread.cell_text(first, name)
    second_text, second_line = libread.cell_text(second, name)
    if first_text == second_text:
        return None
    first_lines, second_lines = first_text.split("\n"), second_text.split("\n")
    k = next(k for k in range(max(len(first_lines), len(second_lines)))
             if first_lines[k:k + 1] != second_lines[k:k + 1])
    shown = [repr(lines[k]) if k < len(lines) else "the end of the cell" for lines in (first_lines, second_lines)]
    return (f"{name} differs at {first}:{first_line + k} and {second}:{second_line + k}: {shown[0]} against "
            f"{shown[1]}")


# STAGES
def _characterise(args, command):
    summary = stage.run(args.spec, args.cells, args.out, args.jobs, args.cache, args.keep, command=command,
                        scheduler=args.scheduler)
    keys = ("liberty", "runs", "ngspice_runs", "cache_hits", "analyses", "wall_seconds")
    print(json.dumps({k: summary[k] for k in keys}, indent=1))
    return 0


def _route(args, command):
    nets_stage.route(args.spec, args.out)
    return 0


def _extract(args, command):
    nets_stage.extract(args.spec, args.nets, args.out)
    return 0


def _reduce(args, command):
    summary = playback.run(args.spec, args.nets, args.extract, args.out, args.jobs, args.cache,
                           scheduler=args.scheduler)
    if args.report:
        playback.report(summary, args.report, command, report.commit())
    return 0


def _reported(stage_run, failure, writer, filled, args, command):
    """Run a stage and write its report, also from the summary of a failed run where that holds figures."""
    try:
        summary = stage_run(args.spec, args.out, args.jobs, args.cache, scheduler=args.scheduler)
    except failure as error:
        summary = json.loads((Path(args.out).parent / f"{Path(args.out).name}.failed" / "summary.json").read_text())
        if args.report and summary.get(filled):
            writer(summary, args.report, command, report.commit())
        raise error
    if args.report:
        writer(summary, args.report, command, report.commit())
    return 0


def _race(args, command):
    return _reported(racestage.run, racestage.GateFailure, racereport.write, "rows", args, command)


def _search(args, command):
    return _reported(searchstage.run, searchstage.SearchFailure, searchreport.write, "records", args, command)


def _flow(args, command):
    return flow.run(args.spec, args.out, args.jobs, args.cache, args.config, args.pending, main)


STAGES = {"flow": _flow, "characterise": _characterise, "route": _route, "extract": _extract, "reduce": _reduce, "race": _race,
          "search": _search}
FAILURES = (SpecError, BudgetError, WriteError, *stage.FAILURES, SetError, libread.LibertyError, CornerError,
            KitError, NetError, nets_stage.CheckError, playback.PlaybackError, ReduceError, report.ReportError,
            RaceError, sta.StaError, gates.GateError, racestage.GateFailure, racereport.ReportError, SearchError,
            searchstage.SearchFailure, searchreport.ReportError)


if __name__ == "__main__":
    sys.exit(main())
