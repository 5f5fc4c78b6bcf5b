import errno
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from itwire import pool as jobpool

from itwire.outputs import LOCK, claim
from itwire.pool import RunError, parse_output

POINTS = ("0.72e-15", "1.44e-15")
VALUES = ("delay", "q_vdd")
GOOD = """Circuit: itwire arc test
point 0.72e-15
delay = 1.250000e-12
q_vdd = -6.78957e-16
end point
point 1.44e-15
delay = 2.5e-12
q_vdd = -1.2e-15
end point
"""


def test_good_output_parses():
    found, ended = parse_output(GOOD, POINTS, VALUES)
    assert ended == 0
    assert found == {"0.72e-15": {"delay": 1.25e-12, "q_vdd": -6.78957e-16},
                     "1.44e-15": {"delay": 2.5e-12, "q_vdd": -1.2e-15}}


@pytest.mark.parametrize("text, why", [
    (GOOD.split("point 1.44e-15")[0], "no result for point 1.44e-15"),
    (GOOD.replace("q_vdd = -1.2e-15\n", ""), "no value for q_vdd"),
    (GOOD.replace("end point\npoint 1.44e-15", "point 1.44e-15"), "has no end"),
    (GOOD.rsplit("end point", 1)[0], "has no end"),
    (GOOD.replace("delay = 2.5e-12", "delay 2.5e-12"), "cannot read"),
    (GOOD.replace("Circuit: itwire arc test", "Error: no such vector v(y)"), "Error"),
    (GOOD + "meas tran t_low failed!\n", "failed"),
], ids=["missing point", "missing value", "point inside point", "no end", "garbled value", "error line",
        "failed measure"])
def test_bad_output_fails(text, why):
    with pytest.raises(RunError, match=why):
        parse_output(text, POINTS, VALUES)


# CACHE
DIVIDER = """itwire divider
V1 in 0 1
R1 in out 1k
R2 out 0 {r2}
.control
op
let v_out = v(out)
echo "point op"
print v_out
echo "end point"
.endc
.end
"""


def divider_job(r2="3k"):
    return jobpool.Job("divider", DIVIDER.format(r2=r2), "set num_threads=1\n", (), ("op",), ("v_out",))


@pytest.fixture
def runner(tmp_path):
    pool = jobpool.Pool(workers=1, cache=tmp_path / "cache", workdir=tmp_path / "runs")
    yield pool
    pool.close()


def test_second_run_is_a_cache_hit(runner):
    first = runner.run(divider_job())
    second = runner.run(divider_job())
    assert first == second == {"op": {"v_out": pytest.approx(0.75)}}
    assert (runner.counts.runs, runner.counts.hits) == (1, 1)


def test_cache_entry_under_another_key_fails(runner):
    job = divider_job()
    runner.run(job)
    path = runner._cache_file(runner.key(job))
    entry = json.loads(path.read_text())
    entry["key"] = "0" * 64
    path.write_text(json.dumps(entry))
    with pytest.raises(jobpool.RunError, match="holds key"):
        runner.run(job)


def test_failed_run_is_not_cached(runner):
    job = divider_job(r2="3k\nR3 out")
    with pytest.raises(jobpool.RunError):
        runner.run(job)
    assert not runner._cache_file(runner.key(job)).exists()


def test_truncated_cache_entry_is_named_and_run_again(tmp_path):
    said = []
    pool = jobpool.Pool(workers=1, cache=tmp_path / "cache", workdir=tmp_path / "runs", log=said.append)
    job = divider_job()
    pool.run(job)
    path = pool._cache_file(pool.key(job))
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert pool.run(job) == {"op": {"v_out": pytest.approx(0.75)}}
    assert (pool.counts.runs, pool.counts.hits) == (2, 0)
    assert len(said) == 1 and str(path) in said[0]
    assert json.loads(path.read_text())["key"] == pool.key(job)
    pool.close()


@pytest.mark.parametrize("text", ['{"key": "0"}', "[]", ""], ids=["no points", "not a table", "empty"])
def test_unreadable_cache_entry_is_not_used(runner, text):
    job = divider_job()
    path = runner._cache_file(runner.key(job))
    path.parent.mkdir(parents=True)
    path.write_text(text)
    assert runner.run(job) == {"op": {"v_out": pytest.approx(0.75)}}
    assert runner.counts.runs == 1


# KEYS
INCLUDING = DIVIDER.replace("itwire divider\n", 'itwire divider with an include\n.include "{path}"\n').replace(
    "R2 out 0 {r2}", "X2 out 0 lower")


def including_job(folder, r2="3k"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "lower.sp"
    path.write_text(f".subckt lower a b\nR2 a b {r2}\n.ends\n")
    return jobpool.Job("divider", INCLUDING.format(path=path), "set num_threads=1\n", (path,), ("op",), ("v_out",))


def test_same_deck_from_another_folder_hits(runner, tmp_path):
    runner.run(including_job(tmp_path / "first"))
    assert runner.run(including_job(tmp_path / "second")) == {"op": {"v_out": pytest.approx(0.75)}}
    assert (runner.counts.runs, runner.counts.hits) == (1, 1)


def test_changed_include_misses(runner, tmp_path):
    runner.run(including_job(tmp_path / "first"))
    assert runner.run(including_job(tmp_path / "second", r2="1k")) == {"op": {"v_out": pytest.approx(0.5)}}
    assert runner.counts.runs == 2


def test_changed_parser_version_misses(runner, monkeypatch):
    runner.run(divider_job())
    monkeypatch.setattr(jobpool, "PARSER_VERSION", "another")
    runner.run(divider_job())
    assert (runner.counts.runs, runner.counts.hits) == (2, 0)


def test_osdi_file_named_by_spiceinit_is_in_the_key(runner, tmp_path):
    model = tmp_path / "model.osdi"
    model.write_bytes(b"first")
    job = jobpool.Job("divider", DIVIDER.format(r2="3k"), f"osdi {model}\nset num_threads=1\n", (), ("op",),
                      ("v_out",))
    first = runner.key(job)
    model.write_bytes(b"second")
    assert runner.key(job) != first
    moved = tmp_path / "elsewhere" / "model.osdi"
    moved.parent.mkdir()
    moved.write_bytes(b"second")
    assert runner.key(jobpool.Job("divider", job.deck, f"osdi {moved}\nset num_threads=1\n")) == runner.key(job)


def test_missing_include_fails(runner, tmp_path):
    job = including_job(tmp_path / "first")
    job.includes[0].unlink()
    with pytest.raises(RunError, match="lower.sp"):
        runner.run(job)


# POOL SET-UP
def test_cache_that_is_a_file_fails(tmp_path):
    (tmp_path / "cache").write_text("")
    with pytest.raises(RunError, match=f"{tmp_path / 'cache'} is a file"):
        jobpool.Pool(workers=1, cache=tmp_path / "cache", workdir=tmp_path / "runs")


@pytest.mark.parametrize("workers", [0, -1])
def test_job_count_under_one_fails(tmp_path, workers):
    with pytest.raises(RunError, match="at least 1"):
        jobpool.Pool(workers=workers, cache=tmp_path / "cache", workdir=tmp_path / "runs")


def test_missing_ngspice_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        jobpool.Pool(workers=1, cache=tmp_path / "cache", workdir=tmp_path / "runs")


# BUDGET AND ABORT
def test_first_run_past_the_budget_stops_the_pool(tmp_path):
    def limit(counts):
        if counts["runs"] > 2:
            raise jobpool.BudgetError(f"runs {counts['runs']} over 2")
    pool = jobpool.Pool(workers=1, cache=tmp_path / "cache", workdir=tmp_path / "runs", limit=limit)
    jobs = [divider_job(r2=f"{k}k") for k in (1, 2, 3, 4)]
    with pytest.raises(jobpool.BudgetError, match="runs 3 over 2"):
        pool.map(jobs)
    assert pool.counts.runs == 2 and pool.stopped
    with pytest.raises(jobpool.Stopped):
        pool.run(divider_job(r2="5k"))
    pool.close()


def test_abort_ends_running_ngspice(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    pids = tmp_path / "pids"
    (fake / "ngspice").write_text(f"""#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi
grep -q "itwire calibration" "$2" && exit 0
echo $$ >> {pids}
exec sleep 120
""")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    pool = jobpool.Pool(workers=2, cache=tmp_path / "cache", workdir=tmp_path / "runs")
    futures = [pool.executor.submit(pool.run, divider_job(r2=f"{k}k")) for k in (1, 2, 3)]
    for _ in range(600):
        if pids.exists() and len(pids.read_text().split()) == 2:
            break
        time.sleep(0.05)
    running = [int(pid) for pid in pids.read_text().split()]
    assert pool.abort("interrupted") == 2
    pool.close()
    for future in futures:
        assert future.cancelled() or isinstance(future.exception(), jobpool.Stopped)
    for pid in running:
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)
    assert not list((tmp_path / "cache").rglob("*.json"))


KEY_OF_TWO_INCLUDES = """
from pathlib import Path
from itwire import pool as jobpool
pool = jobpool.Pool.__new__(jobpool.Pool)
pool.version = "ngspice-45"
names = [Path("first/aa.sp"), Path("other/bb.sp")]
deck = "title\\n" + "".join(f'.include "{name}"\\n' for name in names)
print(pool.key(jobpool.Job("two includes", deck, "set num_threads=1\\n", tuple(names))))
"""


def test_key_of_equal_length_paths_is_the_same_in_every_process(tmp_path):
    # Under these two hash seeds a set holds the two paths in opposite orders; the paths are relative to the
    # run's folder, so that their strings and the set's order are fixed.
    for name, text in (("first/aa.sp", "a\n"), ("other/bb.sp", "b\n")):
        (tmp_path / name).parent.mkdir()
        (tmp_path / name).write_text(text)
    source = str(Path(jobpool.__file__).parents[1])
    keys = {subprocess.run([sys.executable, "-c", KEY_OF_TWO_INCLUDES], cwd=tmp_path, capture_output=True, text=True,
                           check=True, env={**os.environ, "PYTHONHASHSEED": seed, "PYTHONPATH": source}).stdout
            for seed in ("0", "1")}
    assert len(keys) == 1 and len(keys.pop().strip()) == 64


# RUN FOLDERS OF KILLED RUNS
def test_pool_removes_only_the_run_folders_of_killed_runs(tmp_path):
    runs = tmp_path / "runs"
    for name in ("killed", "running", "failed", "netlists"):
        (runs / name).mkdir(parents=True)
        (runs / name / "deck.sp").write_text("")
    os.close(claim(runs / "killed", "killed run\n"))
    held = claim(runs / "running", "live run\n")
    try:
        jobpool.Pool(workers=1, cache=tmp_path / "cache", workdir=runs).close()
        assert sorted(path.name for path in runs.iterdir()) == ["failed", "netlists", "running"]
    finally:
        os.close(held)


def test_failed_run_keeps_its_folder_without_a_lock(tmp_path):
    pool = jobpool.Pool(workers=1, cache=tmp_path / "cache", workdir=tmp_path / "runs")
    with pytest.raises(RunError):
        pool.run(divider_job(r2="3k\nR3 out"))
    pool.run(divider_job())
    pool.close()
    [kept] = [path for path in (tmp_path / "runs").iterdir() if path.name != "calibration"]
    assert (kept / "ngspice.log").is_file() and not (kept / LOCK).exists()
    jobpool.Pool(workers=1, cache=tmp_path / "cache", workdir=tmp_path / "runs").close()
    assert kept.is_dir()


# WRITE ERRORS
def failing_writes(monkeypatch, folder, code):
    """Every folder made under the given one fails with the error code, as on a read-only file system."""
    real = os.mkdir

    def refuse(path, *args, **keywords):
        if Path(path).is_relative_to(folder) and Path(path) != folder:
            raise OSError(code, os.strerror(code), str(path))
        return real(path, *args, **keywords)
    monkeypatch.setattr(os, "mkdir", refuse)


def test_cache_that_cannot_store_a_run_fails(runner, tmp_path, monkeypatch):
    failing_writes(monkeypatch, tmp_path / "cache", errno.EROFS)
    with pytest.raises(jobpool.WriteError, match=f"cannot store a run in the cache {tmp_path / 'cache'}: "
                                                  "Read-only file system"):
        runner.run(divider_job())
    assert [path.name for path in (tmp_path / "runs").iterdir()] == ["calibration"]


def test_full_disk_under_the_cache_leaves_no_part_entry(runner, tmp_path, monkeypatch):
    def full(*args, **keywords):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))
    monkeypatch.setattr(jobpool.json, "dump", full)
    with pytest.raises(jobpool.WriteError, match="No space left on device"):
        runner.run(divider_job())
    assert not [path for path in (tmp_path / "cache").rglob("*") if path.is_file()]


def test_run_folder_that_cannot_be_made_fails(runner, tmp_path, monkeypatch):
    failing_writes(monkeypatch, tmp_path / "runs", errno.EROFS)
    with pytest.raises(jobpool.WriteError, match=f"cannot write the run folder {tmp_path / 'runs'}/"):
        runner.run(divider_job())
