import errno
import json
import os
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from itwire import cli, spef
from itwire.outputs import abandoned
from itwire.pool import Pool, RunError

ROOT = Path(__file__).parents[1]


def snapshot(folder):
    return {str(p.relative_to(folder)): p.read_bytes() for p in sorted(Path(folder).rglob("*"))
            if p.is_file() and "work" not in p.relative_to(folder).parts}


def one_line(capsys, *names):
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1, error
    for name in names:
        assert str(name) in error, error
    return error


@pytest.fixture
def ci_spec(tmp_path, library_set):
    """spec/ci.toml with its layer spec and Liberty files at absolute paths, the Liberty from the test set."""
    def write(**replace):
        text = (ROOT / "spec" / "ci.toml").read_text()
        text = text.replace('"spec/asap7_layers.toml"', f'"{ROOT / "spec" / "asap7_layers.toml"}"')
        text = text.replace('"build/lib/', f'"{library_set}/')
        for old, new in replace.items():
            assert old in text
            text = text.replace(old, new)
        path = tmp_path / "ci.toml"
        path.write_text(text)
        return path
    return write


@pytest.fixture
def nets(tmp_path, ci_spec):
    spec = ci_spec()
    assert cli.main(["route", "--spec", str(spec), "--out", str(tmp_path / "nets")]) == 0
    return spec, tmp_path / "nets"


# MISSING AND BAD INPUTS
@pytest.mark.parametrize("jobs", ["0", "-1"])
@pytest.mark.parametrize("command", ["characterise", "reduce"])
def test_job_count_under_one_is_one_line(capsys, tmp_path, command, jobs):
    assert cli.main([command, "--jobs", jobs, "--out", str(tmp_path / "out")]) == 2
    one_line(capsys, "--jobs must be at least 1")
    assert not (tmp_path / "out").exists()


SAMPLE = '[characterise]\nkit = "asap7"\nflavour = "R"\ncells = {cells}\ncorners = ["tt"]\n' \
         '[budget]\ncharacterise_runs = 100\ncharacterise_analyses = 1000\n'


def characterise(tmp_path, cells='["INVx1"]', *extra):
    spec = tmp_path / "sample.toml"
    spec.write_text(SAMPLE.format(cells=cells))
    return cli.main(["characterise", "--spec", str(spec), "--out", str(tmp_path / "lib"), *extra])


def test_empty_sample_is_an_error(capsys, tmp_path):
    assert characterise(tmp_path, "[]") == 1
    one_line(capsys, "sample.toml", "cells must be a list of one or more")


def test_cache_that_is_a_file_is_one_line(capsys, tmp_path):
    (tmp_path / "cache").write_text("")
    assert characterise(tmp_path, '["INVx1"]', "--cache", str(tmp_path / "cache")) == 1
    one_line(capsys, tmp_path / "cache", "is a file")


def test_missing_ngspice_is_one_line(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert characterise(tmp_path, '["INVx1"]', "--cache", str(tmp_path / "cache")) == 1
    one_line(capsys, "ngspice is not on PATH")


def stage_arguments(command, spec, tmp_path):
    arguments = [command, "--spec", str(spec), "--out", str(tmp_path / command)]
    return arguments + ([] if command == "route" else ["--nets", str(tmp_path / "nets")])


@pytest.mark.parametrize("command", ["route", "extract", "reduce"])
def test_missing_liberty_is_one_line(capsys, tmp_path, ci_spec, library_set, nets, command):
    spec = ci_spec(**{f'"{library_set}/': f'"{tmp_path}/missing/'})
    capsys.readouterr()
    assert cli.main(stage_arguments(command, spec, tmp_path)) == 1
    one_line(capsys, f"missing {tmp_path}/missing", "run itwire characterise first")


@pytest.mark.parametrize("command", ["route", "extract", "reduce"])
def test_truncated_liberty_is_one_line(capsys, tmp_path, ci_spec, library_set, nets, command):
    copy = tmp_path / "lib"
    shutil.copytree(library_set, copy)
    for liberty in copy.glob("*.lib"):
        liberty.write_text(liberty.read_text()[:5000])
    spec = ci_spec(**{f'"{library_set}/': f'"{copy}/'})
    capsys.readouterr()
    assert cli.main(stage_arguments(command, spec, tmp_path)) == 1
    one_line(capsys, copy, ".lib changed after its set was made")


@pytest.mark.parametrize("old, new, message", [
    ('corners = ["tt"]\nbudget_runs = 300', 'corners = ["nokit"]\nbudget_runs = 300',
     "corner nokit needs its Liberty, half_ps and settle_ps in [race]"),
    ("budget_sta_runs = 160", "budget_sta_runs = 143", "search OpenSTA runs 144 over the budget of 143"),
    ("budget_sta_runs = 160", "budget_sta_runs = 0", "budget_sta_runs must be a whole number of at least 1"),
])
def test_bad_search_spec_is_one_line(capsys, tmp_path, ci_spec, old, new, message):
    spec = ci_spec(**{old: new})
    assert cli.main(["search", "--spec", str(spec), "--out", str(tmp_path / "search")]) == 1
    one_line(capsys, message)
    assert not (tmp_path / "search").exists()


def test_search_with_a_missing_liberty_is_one_line(capsys, tmp_path, ci_spec, library_set):
    spec = ci_spec(**{f'"{library_set}/': f'"{tmp_path}/missing/'})
    assert cli.main(["search", "--spec", str(spec), "--out", str(tmp_path / "search")]) == 1
    one_line(capsys, f"missing {tmp_path}/missing", "run itwire characterise first")


# A FAILED OR INTERRUPTED RERUN KEEPS THE LAST GOOD SET
def test_route_rerun_with_a_bad_spec_keeps_the_nets(capsys, nets):
    spec, folder = nets
    before = snapshot(folder)
    assert len([name for name in before if name.endswith(".toml")]) == 8
    spec.write_text(spec.read_text().replace('pairs = [["M4", "M5"], ["M6", "M7"]]', 'pairs = [["M2", "M3"]]'))
    assert cli.main(["route", "--spec", str(spec), "--out", str(folder)]) == 1
    one_line(capsys, "clock layer pair")
    assert snapshot(folder) == before


def test_interrupted_extract_leaves_the_old_set_whole(capsys, tmp_path, nets, monkeypatch):
    spec, folder = nets
    out = tmp_path / "extract"
    assert cli.main(["extract", "--spec", str(spec), "--nets", str(folder), "--out", str(out)]) == 0
    before = snapshot(out)
    assert len(before) > 100
    written = []
    real = spef.write

    def write_then_stop(*args):
        written.append(args[0])
        if len(written) == 20:
            raise KeyboardInterrupt
        return real(*args)
    monkeypatch.setattr(spef, "write", write_then_stop)
    capsys.readouterr()
    assert cli.main(["extract", "--spec", str(spec), "--nets", str(folder), "--out", str(out)]) == 130
    one_line(capsys, "interrupted", out)
    assert snapshot(out) == before


def test_extract_of_rerouted_nets_needs_them(capsys, tmp_path, nets):
    spec, folder = nets
    out = tmp_path / "extract"
    assert cli.main(["extract", "--spec", str(spec), "--nets", str(folder), "--out", str(out)]) == 0
    spec.write_text(spec.read_text().replace("seed = 11\n", "seed = 12\n"))
    assert cli.main(["route", "--spec", str(spec), "--out", str(folder)]) == 0
    capsys.readouterr()
    assert cli.main(["reduce", "--spec", str(spec), "--nets", str(folder), "--extract", str(out),
                     "--out", str(tmp_path / "reduce")]) == 1
    one_line(capsys, "changed after", "run itwire extract")


# ONE INTERRUPT
FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi
grep -q "itwire calibration" "$2" && exit 0
echo $$ >> {pids}
exec sleep 120
"""


def default_interrupt():
    # A shell that starts a job in the background has it ignore SIGINT, and Python then leaves it ignored.
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def test_one_interrupt_stops_characterise(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    pids = tmp_path / "pids"
    (fake / "ngspice").write_text(FAKE_NGSPICE.format(pids=pids))
    (fake / "ngspice").chmod(0o755)
    spec = tmp_path / "sample.toml"
    spec.write_text(SAMPLE.format(cells='["INVx1"]'))
    environment = {**os.environ, "PATH": f"{fake}:{os.environ['PATH']}"}
    process = subprocess.Popen([sys.executable, "-m", "itwire.cli", "characterise", "--spec", str(spec), "--out",
                                str(tmp_path / "lib"), "--cache", str(tmp_path / "cache"), "--jobs", "2"],
                               env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=default_interrupt)
    for _ in range(1200):
        if pids.exists() and len(pids.read_text().split()) == 2:
            break
        time.sleep(0.05)
    running = [int(pid) for pid in pids.read_text().split()]
    process.send_signal(signal.SIGINT)
    stdout, stderr = process.communicate(timeout=60)
    assert process.returncode == 130
    assert len(stderr.strip().splitlines()) == 1 and "interrupted" in stderr and "Traceback" not in stderr, stderr
    assert "2 running ngspice runs ended" in stderr
    for pid in running:
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)
    assert not (tmp_path / "lib" / "manifest.json").exists()
    assert not list((tmp_path / "cache").rglob("*.json"))


def test_failed_reduce_leaves_no_new_files(capsys, tmp_path, nets, monkeypatch):
    spec, folder = nets
    extract = tmp_path / "extract"
    assert cli.main(["extract", "--spec", str(spec), "--nets", str(folder), "--out", str(extract)]) == 0
    out = tmp_path / "reduce"
    out.mkdir()

    def fail(pool, jobs):
        raise RunError("a playback run failed")
    monkeypatch.setattr(Pool, "map", fail)
    capsys.readouterr()
    assert cli.main(["reduce", "--spec", str(spec), "--nets", str(folder), "--extract", str(extract),
                     "--out", str(out), "--cache", str(tmp_path / "cache")]) == 1
    one_line(capsys, "a playback run failed")
    assert snapshot(out) == {}
    assert (tmp_path / "reduce.failed" / "pi.csv").is_file()


def test_printed_summary_gives_ngspice_runs_and_cache_hits_apart(capsys, monkeypatch):
    summary = {"liberty": {"tt": "lib/a.lib"}, "runs": 63, "ngspice_runs": 0, "cache_hits": 63, "analyses": 383,
               "wall_seconds": 0.5}
    monkeypatch.setattr(cli.stage, "run", lambda *args, **keywords: summary)
    assert cli.main(["characterise"]) == 0
    assert json.loads(capsys.readouterr().out) == summary


# SIGTERM, KILLED RUNS AND WRITE ERRORS
FAILING_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi
grep -q "itwire calibration" "$2" && exit 0
exit 1
"""


def fake_ngspice(folder, text, pids=None):
    folder.mkdir()
    (folder / "ngspice").write_text(text.format(pids=pids))
    (folder / "ngspice").chmod(0o755)
    return {**os.environ, "PATH": f"{folder}:{os.environ['PATH']}"}


def start_characterise(tmp_path, environment):
    spec = tmp_path / "sample.toml"
    spec.write_text(SAMPLE.format(cells='["INVx1"]'))
    return subprocess.Popen([sys.executable, "-m", "itwire.cli", "characterise", "--spec", str(spec), "--out",
                             str(tmp_path / "lib"), "--cache", str(tmp_path / "cache"), "--jobs", "2"],
                            env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def two_running(pids):
    for _ in range(1200):
        if pids.exists() and len(pids.read_text().split()) == 2:
            return [int(pid) for pid in pids.read_text().split()]
        time.sleep(0.05)
    raise AssertionError(f"no two ngspice runs started in 60 s ({pids})")


def good_set(tmp_path, library_set):
    shutil.copytree(library_set, tmp_path / "lib")
    return snapshot(tmp_path / "lib")


def test_sigterm_stops_characterise_as_one_interrupt(tmp_path, library_set):
    before = good_set(tmp_path, library_set)
    pids = tmp_path / "pids"
    process = start_characterise(tmp_path, fake_ngspice(tmp_path / "bin", FAKE_NGSPICE, pids))
    running = two_running(pids)
    process.send_signal(signal.SIGTERM)
    stdout, stderr = process.communicate(timeout=60)
    assert process.returncode == 128 + signal.SIGTERM
    assert len(stderr.strip().splitlines()) == 1 and "Traceback" not in stderr, stderr
    assert "interrupted by SIGTERM" in stderr and "2 running ngspice runs ended" in stderr, stderr
    for pid in running:
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)
    assert snapshot(tmp_path / "lib") == before
    assert not list(tmp_path.glob(".lib.new-*"))
    assert not (tmp_path / "lib.failed" / "manifest.json").exists()
    assert not list((tmp_path / "cache").rglob("*.json"))


def test_second_sigterm_during_the_clean_up_is_ignored(capsys, tmp_path, monkeypatch):
    def stage(args, command):
        try:
            os.kill(os.getpid(), signal.SIGTERM)
            time.sleep(5)
        except KeyboardInterrupt:
            os.kill(os.getpid(), signal.SIGTERM)
            time.sleep(0.2)
            raise
        raise AssertionError("SIGTERM raised no KeyboardInterrupt")
    monkeypatch.setitem(cli.STAGES, "route", stage)
    before = signal.getsignal(signal.SIGTERM)
    assert cli.main(["route", "--out", str(tmp_path / "nets")]) == 128 + signal.SIGTERM
    one_line(capsys, f"interrupted by SIGTERM; {tmp_path / 'nets'} is kept as it was")
    assert signal.getsignal(signal.SIGTERM) == before


def rerun_failing(tmp_path, environment):
    stdout, stderr = start_characterise(tmp_path, environment).communicate(timeout=120)
    assert len(stderr.strip().splitlines()) == 1 and "cell-corners failed" in stderr, stderr


def test_next_characterise_clears_what_a_killed_one_left(tmp_path, library_set):
    before = good_set(tmp_path, library_set)
    pids = tmp_path / "pids"
    process = start_characterise(tmp_path, fake_ngspice(tmp_path / "bin", FAKE_NGSPICE, pids))
    orphans = two_running(pids)
    process.kill()
    process.communicate(timeout=60)
    [left] = tmp_path.glob(".lib.new-*")
    killed = [path for path in (tmp_path / "lib" / "work").iterdir() if (path / "deck.sp").is_file()
              and path.name != "calibration"]
    assert len(killed) == 2 and all((path / ".lock").is_file() for path in killed)

    # The orphaned ngspice runs hold their run folders until they end.
    failing = fake_ngspice(tmp_path / "failing", FAILING_NGSPICE)
    rerun_failing(tmp_path, failing)
    assert not left.exists() and not list(tmp_path.glob(".lib.new-*"))
    assert all(path.is_dir() for path in killed)
    assert snapshot(tmp_path / "lib") == before

    for pid in orphans:
        os.kill(pid, signal.SIGKILL)
    for _ in range(200):
        if all(abandoned(path) is not None for path in killed):
            break
        time.sleep(0.05)
    rerun_failing(tmp_path, failing)
    assert not any(path.exists() for path in killed)
    assert not [path for path in (tmp_path / "lib" / "work").rglob(".lock")]
    assert snapshot(tmp_path / "lib") == before


def read_only(monkeypatch, folder):
    """Folders made under the given one fail as on a read-only file system, because permissions do not stop root."""
    real = os.mkdir

    def refuse(path, *args, **keywords):
        if Path(path).is_relative_to(folder) and Path(path) != folder:
            raise OSError(errno.EROFS, os.strerror(errno.EROFS), str(path))
        return real(path, *args, **keywords)
    monkeypatch.setattr(os, "mkdir", refuse)


def test_read_only_out_parent_is_one_line(capsys, tmp_path, nets, monkeypatch):
    spec, folder = nets
    before = snapshot(folder)
    read_only(monkeypatch, tmp_path)
    capsys.readouterr()
    assert cli.main(["route", "--spec", str(spec), "--out", str(folder)]) == 1
    one_line(capsys, f"cannot make a new set in {tmp_path}: Read-only file system")
    assert snapshot(folder) == before


def test_out_under_a_file_is_one_line(capsys, tmp_path, ci_spec):
    (tmp_path / "plain").write_text("")
    assert cli.main(["route", "--spec", str(ci_spec()), "--out", str(tmp_path / "plain" / "nets")]) == 1
    one_line(capsys, f"{tmp_path / 'plain'} is a file, not a folder")


def test_read_only_cache_is_one_line(capsys, tmp_path, library_set, monkeypatch):
    before = good_set(tmp_path, library_set)
    (tmp_path / "cache").mkdir()
    read_only(monkeypatch, tmp_path / "cache")
    assert characterise(tmp_path, '["INVx1"]', "--cache", str(tmp_path / "cache"), "--jobs", "1") == 1
    one_line(capsys, f"cannot store a run in the cache {tmp_path / 'cache'}: Read-only file system")
    assert snapshot(tmp_path / "lib") == before


def small_files(limit):
    def preexec():
        resource.setrlimit(resource.RLIMIT_FSIZE, (limit, limit))
    return preexec


def test_full_disk_is_one_line(tmp_path, nets):
    spec, folder = nets
    before = snapshot(folder)
    smallest = min(len(text) for name, text in before.items() if name.endswith(".toml"))
    result = subprocess.run([sys.executable, "-m", "itwire.cli", "route", "--spec", str(spec), "--out", str(folder)],
                            capture_output=True, text=True, timeout=120, preexec_fn=small_files(smallest // 2))
    assert result.returncode == 1
    assert result.stderr.strip() == f"itwire route: cannot write the new set of {folder}: File too large; {folder} " \
                                    "is kept as it was", result.stderr
    assert snapshot(folder) == before
    assert not list(tmp_path.glob(".nets.new-*"))


# MISSING EARLIER SETS
@pytest.mark.parametrize("command", ["extract", "reduce"])
def test_missing_nets_folder_is_named(capsys, tmp_path, ci_spec, command):
    spec = ci_spec()
    assert cli.main(stage_arguments(command, spec, tmp_path)) == 1
    error = one_line(capsys, f"missing {tmp_path / 'nets'}; run itwire route first")
    assert "manifest" not in error
    assert not (tmp_path / command).exists()


def test_missing_extract_folder_is_named(capsys, tmp_path, nets):
    spec, folder = nets
    capsys.readouterr()
    assert cli.main(["reduce", "--spec", str(spec), "--nets", str(folder), "--extract", str(tmp_path / "extract"),
                     "--out", str(tmp_path / "reduce")]) == 1
    error = one_line(capsys, f"missing {tmp_path / 'extract'}; run itwire extract first")
    assert "manifest" not in error
    assert not (tmp_path / "reduce").exists()


# AWKWARD FOLDER NAMES
# Every stage writes into a folder whose name holds a space, a non-ASCII letter, braces, $ and [, and reads its
# Liberty from one. The CI spec is cut to one net of each class, one race and the tt corner, and each stage runs
# with a cold cache of its own, so every ngspice run is made there.
AWKWARD = "out dir ü {x} $y [z]"
CUTS = {
    'count = 4\npairs = [["M2"': 'count = 1\npairs = [["M2"',
    'count = 4\npairs = [["M4", "M5"], ["M6"': 'count = 1\npairs = [["M4", "M5"], ["M6"',
    'corners = ["tt", "ff", "ss"]\ninput_slew_ps': 'corners = ["tt"]\ninput_slew_ps',
    "count = 3\n": "count = 1\n",
    'halving = ["ff", "ss"]': "halving = []",
    "budget_runs = 60": "budget_runs = 20",
    "budget_runs = 300": "budget_runs = 40",
    "budget_sta_runs = 160": "budget_sta_runs = 40",
}
STEPS = {"route": ["route"], "extract": ["route", "extract"], "reduce": ["route", "extract", "reduce"],
         "race": ["race"], "search": ["search"]}


@pytest.fixture
def awkward(tmp_path, ci_spec, library_set):
    folder = tmp_path / AWKWARD
    shutil.copytree(library_set, folder / "lib ü")
    spec = ci_spec(**{f'"{library_set}/': f'"{folder / "lib ü"}/', **CUTS})
    return folder, spec


def awkward_arguments(command, spec, folder):
    arguments = [command, "--spec", str(spec), "--out", str(folder / f"{command} ü")]
    if command in ("extract", "reduce"):
        arguments += ["--nets", str(folder / "route ü")]
    if command == "reduce":
        arguments += ["--extract", str(folder / "extract ü")]
    if command in ("reduce", "race", "search"):
        arguments += ["--cache", str(folder / "cache ü"), "--jobs", "1"]
    return arguments


def test_characterise_into_an_awkward_folder(capsys, tmp_path):
    folder = tmp_path / AWKWARD
    folder.mkdir()
    spec = folder / "sample ü.toml"
    spec.write_text(SAMPLE.format(cells='["INVx1"]'))
    assert cli.main(["characterise", "--spec", str(spec), "--out", str(folder / "lib ü"), "--cache",
                     str(folder / "cache ü"), "--jobs", "1"]) == 0, capsys.readouterr().err
    summary = json.loads(capsys.readouterr().out)
    assert summary["ngspice_runs"] > 0 and summary["cache_hits"] == 0
    assert (folder / "lib ü" / "itwire_asap7_R_tt.lib").is_file()
    assert (folder / "lib ü" / "manifest.json").is_file()


@pytest.mark.parametrize("command", list(STEPS))
def test_stage_into_an_awkward_folder(capsys, awkward, command):
    folder, spec = awkward
    for step in STEPS[command]:
        assert cli.main(awkward_arguments(step, spec, folder)) == 0, capsys.readouterr().err
    out = folder / f"{command} ü"
    assert (out / "manifest.json").is_file()
    if command == "extract":
        assert f"itwire: read {len(list((out / 'spef').glob('*.spef')))} files" in (out / "opensta.log").read_text()
    if command in ("reduce", "race", "search"):
        assert json.loads((out / "summary.json").read_text())["ngspice_runs"] > 0


def test_map_into_an_awkward_folder(capsys, tmp_path):
    folder = tmp_path / AWKWARD
    folder.mkdir()
    libraries = [Path(shutil.copy(path, folder)) for path in sorted((ROOT / "lib").glob("*.lib"))]
    design = folder / "design ü.v"
    design.write_text((ROOT / "spec" / "map_design.v").read_text())
    assert cli.main(["map", "--design", str(design), "--out", str(folder / "map ü"),
                     *map(str, libraries)]) == 0, capsys.readouterr().err
    assert len(capsys.readouterr().out.splitlines()) == len(libraries)
    for library in libraries:
        assert (folder / "map ü" / f"{library.stem}.v").is_file()
