import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from itwire import cli
from itwire import pool as jobpool

from test_pool import divider_job

ROOT = Path(__file__).parents[1]
LIBERTY = """library (sample) {{
  time_unit : "1ps";
  cell (INVa) {{
    area : 1;
    pin (A) {{
      direction : input;
      capacitance : {capacitance};
    }}
  }}
  cell (INVb) {{
    area : 2;
  }}
}}
"""


# ADDRESSES
@pytest.mark.parametrize("address", ["local:0", "local:-1", "local:x", "local:"])
@pytest.mark.parametrize("command", ["characterise", "reduce"])
def test_bad_local_worker_count_is_one_line(capsys, tmp_path, command, address):
    assert cli.main([command, "--scheduler", address, "--out", str(tmp_path / "out")]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and "local:N" in lines[0]
    assert not list(tmp_path.iterdir())


def test_scheduler_with_no_jobs_is_one_line(capsys, tmp_path):
    assert cli.main(["characterise", "--scheduler", "local:1", "--jobs", "0", "--out", str(tmp_path / "out")]) == 2
    assert capsys.readouterr().err.splitlines() == ["itwire characterise: --jobs must be at least 1, not 0"]


def test_address_with_nothing_listening_fails_promptly(capsys, tmp_path):
    start = time.monotonic()
    assert cli.main(["characterise", "--spec", str(ROOT / "spec" / "ci_dask.toml"), "--cells",
                     str(ROOT / "spec" / "cells.toml"), "--scheduler", "tcp://127.0.0.1:1", "--out",
                     str(tmp_path / "lib"), "--cache", str(tmp_path / "cache")]) == 2
    assert time.monotonic() - start < jobpool.CONNECT_SECONDS + 10
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("itwire characterise: cannot reach the scheduler tcp://127.0.0.1:1")


# LOCAL CLUSTER
def test_local_cluster_gives_the_thread_pool_results(tmp_path):
    jobs = [divider_job(r2=f"{k}k") for k in (1, 2, 3, 4, 5, 6)]
    with jobpool.Pool(workers=2, cache=tmp_path / "threads", workdir=tmp_path / "thread-runs") as pool:
        expected = pool.map(jobs)

    # Kept run folders show that every job had a folder of its own.
    cluster = jobpool.Pool(workers=2, cache=tmp_path / "dask", workdir=tmp_path / "dask-runs", keep=True,
                           scheduler="local:1")
    try:
        assert cluster.workers == 2
        assert sum(cluster.client.nthreads().values()) == 2
        assert cluster.map(jobs) == expected
        assert (cluster.counts.runs, cluster.counts.hits) == (len(jobs), 0)
        folders = [path for path in (tmp_path / "dask-runs").iterdir() if path.name != "calibration"]
        assert sorted((path / "deck.sp").read_text() for path in folders) == sorted(job.deck for job in jobs)
        for job in jobs:
            entries = [json.loads(jobpool.cache_file(tmp_path / cache, cluster.key(job)).read_text())
                       for cache in ("threads", "dask")]
            assert entries[0]["points"] == entries[1]["points"]

        assert cluster.map(jobs) == expected
        assert cluster.counts.hits == len(jobs)

        # Stopped: the futures still pending are cancelled and no further job is taken.
        more = [cluster.executor.submit(cluster.run, divider_job(r2=f"{k}.5k")) for k in range(1, 9)]
        cluster.abort("interrupted")
        for future in more:
            try:
                assert future.result(timeout=30)["op"]["v_out"] > 0
            except jobpool.Stopped:
                pass
        with pytest.raises(jobpool.Stopped):
            cluster.run(divider_job(r2="7k"))
    finally:
        cluster.close()
    assert cluster.client.status == "closed"


# SAME CELLS
def same_cells(tmp_path, first, second, *cells):
    paths = []
    for name, text in (("first.lib", first), ("second.lib", second)):
        if isinstance(text, bytes):
            (tmp_path / name).write_bytes(text)
        elif text is not None:
            (tmp_path / name).write_text(text)
        paths.append(str(tmp_path / name))
    return cli.main(["same-cells", *[f"--cell={cell}" for cell in cells], *paths])


def test_same_cell_groups_pass(capsys, tmp_path):
    other = LIBERTY.format(capacitance="0.5").replace("area : 2;", "area : 3;")
    assert same_cells(tmp_path, LIBERTY.format(capacitance="0.5"), other, "INVa") == 0
    assert "INVa the same" in capsys.readouterr().out


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_one_character_differs(capsys, tmp_path, order):
    texts = [LIBERTY.format(capacitance="0.5"), LIBERTY.format(capacitance="0.6")][::order]
    assert same_cells(tmp_path, *texts, "INVb", "INVa") == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"itwire same-cells: INVa differs at {tmp_path / 'first.lib'}:7 and ")
    assert "'      capacitance : 0.5;'" in lines[0] and "'      capacitance : 0.6;'" in lines[0]


@pytest.mark.parametrize("first, second, why", [
    (LIBERTY.format(capacitance="0.5"), LIBERTY.format(capacitance="0.5").replace("INVa", "INVc"), "has no cell INVa"),
    (LIBERTY.format(capacitance="0.5"), None, "missing Liberty"),
    (LIBERTY.format(capacitance="0.5"), LIBERTY.format(capacitance="0.5")[:60], "ends early"),
    (LIBERTY.format(capacitance="0.5"), LIBERTY.format(capacitance="0.5").replace(";", "", 1).replace(":", "", 1),
     "second.lib:2"),
    (LIBERTY.format(capacitance="0.5"), b"\xff\xfe\x00library", "not a text file"),
], ids=["missing cell", "missing file", "truncated", "garbled", "binary"])
def test_unreadable_cell_fails(capsys, tmp_path, first, second, why):
    assert same_cells(tmp_path, first, second, "INVa") == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and why in lines[0]


def default_interrupt():
    # A shell that starts a job in the background has it ignore SIGINT, and Python then leaves it ignored.
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def test_one_interrupt_stops_the_cluster(tmp_path):
    cache = tmp_path / "cache"
    process = subprocess.Popen([sys.executable, "-m", "itwire.cli", "characterise", "--spec",
                                str(ROOT / "spec" / "ci_dask.toml"), "--cells", str(ROOT / "spec" / "cells.toml"),
                                "--out", str(tmp_path / "lib"), "--cache", str(cache), "--scheduler", "local:1",
                                "--jobs", "2"],
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=default_interrupt, start_new_session=True)
    for _ in range(1200):
        if len(list(cache.rglob("*.json"))) >= 3 or process.poll() is not None:
            break
        time.sleep(0.05)

    # The whole group is sent SIGINT, as a terminal's Ctrl-C would be.
    os.killpg(process.pid, signal.SIGINT)
    stdout, stderr = process.communicate(timeout=60)
    assert process.returncode == 130, stderr
    assert len(stderr.strip().splitlines()) == 1 and "interrupted after" in stderr, stderr
    assert not (tmp_path / "lib" / "manifest.json").exists()
    for _ in range(100):
        try:
            os.killpg(process.pid, 0)
        except ProcessLookupError:
            break
        time.sleep(0.05)
    else:
        raise AssertionError("processes of the cluster outlived the interrupt")
