import subprocess
import sys
from pathlib import Path

from .spec import SpecError, read_toml

SETS = {"characterise": "lib", "map": "map", "route": "nets", "extract": "extract", "reduce": "reduce",
        "race": "races", "search": "search"}
INTERRUPTED = (130, 143)  # the stage has said so in its own line
CENTRAL = ["spec/central_R.toml", "spec/central_L.toml", "spec/central_SL.toml"]


class FlowError(Exception):
    pass


def read_liberties(spec_path):
    """Every Liberty path that the spec's later stages read, with the table that names it."""
    spec = read_toml(spec_path)
    found = []
    for name, key in (("route", "liberty"), ("extract", "liberty"), ("race", "bounds_liberty")):
        table = spec.get(name, {})
        if isinstance(table, dict) and isinstance(table.get(key), str):
            found.append((f"[{name}] {key}", table[key]))
    for name in ("reduce", "race"):
        table = spec.get(name, {})
        libraries = table.get("libraries", {}) if isinstance(table, dict) else {}
        if isinstance(libraries, dict):
            found += [(f"[{name}.libraries] {corner}", path) for corner, path in libraries.items()
                      if isinstance(path, str)]
    return found


def check_out(spec_path, config_path, out):
    """The later stages and the sign-off read the Liberty where the spec and the configuration name it, so that
    must be the flow's own set."""
    library_set = (Path(out) / SETS["characterise"]).resolve()
    named = [(f"{spec_path}: {where}", path) for where, path in read_liberties(spec_path)]
    for corner in read_toml(config_path).get("corner", []):
        if isinstance(corner, dict) and isinstance(corner.get("lib"), list):
            named += [(f"{config_path}: [[corner]] {corner.get('name')}", path) for path in corner["lib"]]
    if not named:
        raise SpecError(f"{spec_path} and {config_path} name no Liberty file")
    for where, path in named:
        if Path(path).resolve().parent != library_set:
            raise SpecError(f"{where} reads {path}, not a Liberty of {library_set}, which itwire flow writes; give "
                            f"--out the folder that they name")


def steps(spec, out, jobs, cache, config, pending):
    """The command of each step: every stage into its set under out, then the sign-off and its verdict."""
    out = Path(out)
    pool = [*(["--jobs", str(jobs)] if jobs else []), *(["--cache", str(cache)] if cache else [])]
    return [
        ("characterise", ["characterise", "--spec", spec, "--out", str(out / "lib"), *pool]),
        ("map", ["map", "--out", str(out / "map")]),
        ("route", ["route", "--spec", spec, "--out", str(out / "nets")]),
        ("extract", ["extract", "--spec", spec, "--nets", str(out / "nets"), "--out", str(out / "extract")]),
        ("reduce", ["reduce", "--spec", spec, "--nets", str(out / "nets"), "--extract", str(out / "extract"),
                    "--out", str(out / "reduce"), "--report", str(out / "reduction.md"), *pool]),
        ("race", ["race", "--spec", spec, "--out", str(out / "races"), "--report", str(out / "races.md"), *pool]),
        ("search", ["search", "--spec", spec, "--out", str(out / "search"), "--report", str(out / "search.md"),
                    *pool]),
        ("signoff", ["signoff", "run", config]),
        ("verdict", ["verdict", "--signoff", str(out / "signoff.txt"), "--pending", pending, "--spec", spec,
                     "--name", Path(config).stem, "--recorded", "reports/central-library.toml",
                     "--central", *CENTRAL]),
    ]


def run(spec, out, jobs, cache, config, pending, main, log=print):
    """Each step in turn; the first that fails ends the flow with its exit status. main runs an itwire command."""
    check_out(spec, config, out)
    for name, command in steps(spec, out, jobs, cache, config, pending):
        log(f"itwire flow: {name}")
        if name == "map":
            command += [str(path) for path in sorted((Path(out) / SETS["characterise"]).glob("*.lib"))]
        if name == "signoff":
            status = signoff(command, Path(out) / "signoff.txt")
        else:
            status = main(command)
        if status in INTERRUPTED:
            return status
        if status:
            print(f"itwire flow: {name} failed with exit status {status}; the steps after it did not run",
                  file=sys.stderr)
            return status
    return 0


def signoff(command, output):
    """signoff run, printed as it goes and kept for the verdict."""
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError:
        print("itwire flow: signoff is not on PATH", file=sys.stderr)
        return 1
    lines = []
    for line in process.stdout:
        print(line, end="")
        lines.append(line)
    status = process.wait()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("".join(lines))
    return status
