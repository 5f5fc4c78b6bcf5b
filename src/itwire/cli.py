import argparse
import json
import sys

from .characterise import stage


def main(argv=None):
    parser = argparse.ArgumentParser(prog="itwire", description="Layer-aware race timing on ASAP7")
    commands = parser.add_subparsers(dest="command", required=True)

    characterise = commands.add_parser("characterise", help="characterise cells in ngspice into Liberty")
    characterise.add_argument("--spec", default="spec/ci.toml", help="sample to characterise")
    characterise.add_argument("--cells", default="spec/cells.toml", help="logic functions of the cells")
    characterise.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    characterise.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: cores)")
    characterise.add_argument("--cache", default=None, help="run cache (default: ~/.cache/itwire)")
    characterise.add_argument("--keep", action="store_true", help="keep every run folder")

    args = parser.parse_args(argv)
    if args.command == "characterise":
        try:
            summary = stage.run(args.spec, args.cells, args.out, args.jobs, args.cache, args.keep)
        except (stage.SpecError, stage.BudgetError, *stage.FAILURES) as error:
            print(f"itwire characterise: {error}", file=sys.stderr)
            return 1
        print(json.dumps({k: summary[k] for k in ("liberty", "runs", "analyses", "wall_seconds")}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
