import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from itwire import cli, spef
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
