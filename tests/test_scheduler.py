import asyncio
import json
import os
import queue
import random
import re
import signal
import socket
import struct
import subprocess
import sys
import threading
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


# PEERS THAT ARE NOT SCHEDULERS
PEER_SECONDS = 30  # longest that a test peer or command is waited for
HTTP_REPLY = b"HTTP/1.1 400 Bad Request\r\nContent-Length: 0\r\nConnection: close\r\n\r\n"
HUGE_FRAME = struct.pack("<Q", 2 ** 62)
GARBLED_FRAME = struct.pack("<QQQ", 16, 1, 8) + b"\xc1" * 8  # 0xc1 is never valid msgpack
STALLED_FRAME = struct.pack("<Q", 64) + bytes(8)
PEERS = [
    pytest.param(HTTP_REPLY, "the answer is not dask's protocol", id="http"),
    pytest.param(HUGE_FRAME, "the answer is not dask's protocol", id="huge frame"),
    pytest.param(random.Random(7).randbytes(512), "the answer is not dask's protocol", id="random bytes"),
    pytest.param(GARBLED_FRAME, "the answer is not dask's protocol (FormatError)", id="garbled frame"),
    pytest.param(STALLED_FRAME, f"no dask scheduler answers within {jobpool.CONNECT_SECONDS} s", id="stalled frame"),
    pytest.param(None, f"no dask scheduler answers within {jobpool.CONNECT_SECONDS} s", id="silent"),
    pytest.param(b"", "the connection was closed before a dask answer", id="hang up"),
]


class Peer:
    """Loopback TCP server that accepts and then answers with the given bytes, nothing (None) or a hang-up (b"")."""

    def __init__(self, reply):
        self.reply = reply
        self.listener = socket.create_server(("127.0.0.1", 0))
        self.listener.settimeout(0.1)
        self.address = f"tcp://127.0.0.1:{self.listener.getsockname()[1]}"
        self.held = []  # seconds that the client kept each connection open
        self.stop = threading.Event()
        self.thread = threading.Thread(target=self.serve, name="test-peer", daemon=True)

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, *error):
        self.stop.set()
        self.thread.join(PEER_SECONDS)
        self.listener.close()
        assert not self.thread.is_alive()

    def serve(self):
        deadline = time.monotonic() + PEER_SECONDS
        for _ in range(PEER_SECONDS * 10):
            if self.stop.is_set() or time.monotonic() > deadline:
                return
            try:
                connection = self.listener.accept()[0]
            except socket.timeout:
                continue
            with connection:
                self.hold(connection, deadline)

    def hold(self, connection, deadline):
        start = time.monotonic()
        if self.reply == b"":
            self.held.append(0.0)
            return
        connection.settimeout(0.1)
        answered = self.reply is None
        for _ in range(PEER_SECONDS * 10):
            if self.stop.is_set() or time.monotonic() > deadline:
                break
            try:
                if not connection.recv(65536):
                    break
                if not answered:
                    connection.sendall(self.reply)
                    answered = True
            except socket.timeout:
                continue
            except OSError:
                break
        self.held.append(time.monotonic() - start)


def group_ended(process):
    for _ in range(100):
        try:
            os.killpg(process.pid, 0)
        except ProcessLookupError:
            return True
        time.sleep(0.05)
    return False


@pytest.mark.parametrize("reply, cause", PEERS)
def test_peer_that_is_not_dask_fails_promptly(tmp_path, reply, cause):
    with Peer(reply) as peer:
        start = time.monotonic()
        process = subprocess.Popen([sys.executable, "-m", "itwire.cli", "characterise", "--spec",
                                    str(ROOT / "spec" / "ci_dask.toml"), "--cells", str(ROOT / "spec" / "cells.toml"),
                                    "--scheduler", peer.address, "--out", str(tmp_path / "lib"), "--cache",
                                    str(tmp_path / "cache")],
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
        try:
            stdout, stderr = process.communicate(timeout=PEER_SECONDS)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            raise AssertionError(f"itwire characterise still ran {PEER_SECONDS} s after it was started")
        seconds = time.monotonic() - start

    assert process.returncode == 2, stderr
    lines = stderr.splitlines()
    assert len(lines) == 1 and "Traceback" not in stderr, stderr
    assert lines[0].startswith(f"itwire characterise: cannot reach the scheduler {peer.address}: {cause}"), stderr
    assert seconds < jobpool.CONNECT_SECONDS + 10
    assert peer.held and max(peer.held) < jobpool.CONNECT_SECONDS + 1
    assert group_ended(process), "processes of itwire characterise outlived it"


@pytest.mark.parametrize("reply, cause", PEERS)
def test_peer_that_is_not_dask_leaves_no_thread(tmp_path, reply, cause):
    outcome = queue.Queue()

    def connect(address):
        try:
            outcome.put(jobpool.Pool(workers=1, cache=tmp_path / "cache", workdir=tmp_path / "runs",
                                     scheduler=address))
        except Exception as error:
            outcome.put(error)

    # The pool is made on a thread of its own, so that a hang fails the test instead of holding it.
    before = set(threading.enumerate())
    with Peer(reply) as peer:
        thread = threading.Thread(target=connect, args=(peer.address,), name="test-connect", daemon=True)
        thread.start()
        thread.join(jobpool.CONNECT_SECONDS + 1)
        assert not thread.is_alive(), f"no answer from the pool {jobpool.CONNECT_SECONDS + 1} s after it was started"
    error = outcome.get_nowait()
    assert isinstance(error, jobpool.SchedulerError), error
    assert re.fullmatch(f"cannot reach the scheduler {re.escape(peer.address)}: {re.escape(cause)}.*", str(error))

    for _ in range(40):
        left = [thread for thread in threading.enumerate() if thread not in before]
        if not left:
            break
        time.sleep(0.05)
    assert not left, f"threads left running: {[thread.name for thread in left]}"


async def serve_until(server, stop, ready):
    await server.listen("tcp://127.0.0.1:0")
    ready.put(server.address)
    for _ in range(PEER_SECONDS * 10):
        if stop.is_set():
            break
        await asyncio.sleep(0.1)
    await server.close()


def test_dask_server_that_is_not_a_scheduler_is_one_line(capsys, tmp_path):
    from distributed.core import Server

    stop = threading.Event()
    ready = queue.Queue()
    thread = threading.Thread(target=lambda: asyncio.run(serve_until(Server({}), stop, ready)), daemon=True)
    thread.start()
    try:
        address = ready.get(timeout=PEER_SECONDS)
        assert cli.main(["characterise", "--spec", str(ROOT / "spec" / "ci_dask.toml"), "--cells",
                         str(ROOT / "spec" / "cells.toml"), "--scheduler", address, "--out", str(tmp_path / "lib"),
                         "--cache", str(tmp_path / "cache")]) == 2
    finally:
        stop.set()
        thread.join(PEER_SECONDS)
    assert capsys.readouterr().err.splitlines() == [
        f"itwire characterise: cannot reach the scheduler {address}: a dask Server answers there, not a scheduler"]


def test_scheduler_that_answers_has_no_fault():
    import distributed

    with distributed.LocalCluster(n_workers=0, processes=False, protocol="tcp", host="127.0.0.1",
                                  dashboard_address=None) as cluster:
        assert cluster.scheduler_address.startswith("tcp://127.0.0.1:")
        assert jobpool.scheduler_fault(cluster.scheduler_address) is None


@pytest.mark.parametrize("address", ["tcp://127.0.0.1:x", "udp://127.0.0.1:8786", "127.0.0.1", "tcp://"])
def test_malformed_address_is_one_line(capsys, tmp_path, address):
    assert cli.main(["characterise", "--spec", str(ROOT / "spec" / "ci_dask.toml"), "--cells",
                     str(ROOT / "spec" / "cells.toml"), "--scheduler", address, "--out", str(tmp_path / "lib"),
                     "--cache", str(tmp_path / "cache")]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"itwire characterise: cannot reach the scheduler {address}: the address is malformed")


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
    (LIBERTY.format(capacitance="0.5"), LIBERTY.format(capacitance="0.5").replace("INVa", "INVc"),
     "second.lib: library"),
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
