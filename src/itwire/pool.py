import concurrent.futures
import contextlib
import functools
import hashlib
import json
import logging
import os
import shutil
import signal
import socket
import subprocess
import sys
import tempfile
import threading
import time
import uuid
from dataclasses import dataclass, field
from pathlib import Path

from .ngspice import PARSER_VERSION, RunError, parse_output
from .outputs import abandoned, claim, release


class Stopped(RunError):
    """A job refused or ended because the pool was stopped by an interrupt or a budget."""


class Interrupted(Exception):
    pass


class BudgetError(Exception):
    pass


class WriteError(Exception):
    """A run folder or cache entry that cannot be written, as in a read-only folder or on a full disk."""


class SchedulerError(Exception):
    """A --scheduler address that is malformed, unreachable or whose cluster failed a run."""


@dataclass
class Job:
    name: str
    deck: str
    spiceinit: str
    includes: tuple = ()  # files named in the deck, hashed into the key
    points: tuple = ()  # the labels that the deck must print results for
    values: tuple = ()  # the names that each point must print
    owner: str = ""  # whose ngspice seconds this run adds to


@dataclass
class Outcome:
    points: dict = None  # None when the run failed
    seconds: float = None  # ngspice's time, None when it hung
    error: str = None


@dataclass
class Counts:
    runs: int = 0
    analyses: int = 0
    hits: int = 0
    seconds: float = 0.0
    by_owner: dict = field(default_factory=dict)
    runs_by_owner: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    def add(self, runs=0, analyses=0, hits=0, seconds=0.0, owner=""):
        with self.lock:
            self.by_owner[owner] = self.by_owner.get(owner, 0.0) + seconds
            self.runs_by_owner[owner] = self.runs_by_owner.get(owner, 0) + runs
            self.runs += runs
            self.analyses += analyses
            self.hits += hits
            self.seconds += seconds


# POOL
CONNECT_SECONDS = 5  # to a scheduler at an address


def local_workers(scheduler):
    """Worker count of a 'local:N' scheduler, or None for the address of a running one."""
    if not scheduler.startswith("local:"):
        return None
    count = scheduler.removeprefix("local:")
    if not count.isdigit() or int(count) < 1:
        raise SchedulerError(f"--scheduler local:N needs a worker count N of at least 1, not {count!r}")
    return int(count)


def scheduler_fault(address):
    """Why no dask scheduler answers at address within CONNECT_SECONDS, or None when one does."""
    from distributed.comm import CommClosedError
    from distributed.comm.addressing import get_address_host_port

    try:
        get_address_host_port(address)
    except ValueError as error:
        return f"the address is malformed ({_one_line(error)})"

    outcome = {}

    def ask():
        import asyncio

        # distributed logs a garbled frame with a traceback, so records made on this thread are dropped and the
        # fault is reported in one line instead.
        ident = threading.get_ident()
        loggers = [logging.getLogger(f"distributed.{name}") for name in ("protocol.core", "comm.utils", "comm.tcp")]

        def quiet(record):
            return record.thread != ident

        for logger in loggers:
            logger.addFilter(quiet)
        try:
            outcome["reply"] = asyncio.run(asyncio.wait_for(_identity(address), CONNECT_SECONDS))
        except Exception as error:
            outcome["error"] = error
        finally:
            for logger in loggers:
                logger.removeFilter(quiet)

    # distributed bounds the TCP connect but waits for the handshake without limit, and it sizes its read buffer
    # from the peer's first 8 bytes, so the exchange runs under a deadline of our own. It runs on its own thread,
    # joined with a second of slack, because a slow DNS lookup holds up the end of asyncio.run past the deadline.
    thread = threading.Thread(target=ask, name="itwire-scheduler-probe", daemon=True)
    thread.start()
    thread.join(CONNECT_SECONDS + 1)
    error = outcome.get("error")
    if thread.is_alive() or isinstance(error, TimeoutError):
        return f"no dask scheduler answers within {CONNECT_SECONDS} s"
    if isinstance(error, CommClosedError):
        return "the connection was closed before a dask answer"
    if isinstance(error, OSError):
        return _one_line(error)
    if error is not None:
        return f"the answer is not dask's protocol ({_one_line(error)})"

    reply = outcome["reply"]
    kind = reply.get("type") if isinstance(reply, dict) else None
    if not isinstance(kind, str):
        return "the answer is not dask's protocol (no identity in the reply)"
    if kind != "Scheduler":
        return f"a dask {_one_line(kind)} answers there, not a scheduler"
    return None


async def _identity(address):
    from distributed.comm import connect

    # Nothing that the peer sends is unpickled until it has shown that it is a scheduler.
    comm = await connect(address, timeout=CONNECT_SECONDS, deserialize=False)
    try:
        await comm.write({"op": "identity", "reply": True})
        return await comm.read()
    finally:
        comm.abort()


def _one_line(error):
    text = " ".join(str(error).split()) or type(error).__name__
    return text if len(text) <= 160 else text[:157] + "..."


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    except OSError:
        raise RunError("ngspice is not on PATH") from None
    line = next((l for l in result.stdout.splitlines() if "ngspice-" in l), "")
    if not line:
        raise RunError("ngspice is not on PATH or prints no version")
    return line.strip(" *")


CALIBRATION = """itwire calibration RC ladder
V1 n0 0 PWL(0 0 1n 1)
{ladder}
.control
set num_threads=1
tran 1p 20n 0 1p
.endc
.end
"""


class Pool:
    client = cluster = None  # dask, with a scheduler

    def __init__(self, workers=None, cache=None, workdir=None, keep=False, limit=None, log=None, progress=None,
                 scheduler=None):
        if workers is not None and workers < 1:
            raise RunError(f"the job count must be at least 1, not {workers}")
        self.workers = workers or os.cpu_count() or 1
        self.cache = Path(cache) if cache else Path.home() / ".cache" / "itwire"
        if self.cache.exists() and not self.cache.is_dir():
            raise RunError(f"the cache {self.cache} is a file, not a folder")
        try:
            self.cache.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise RunError(f"cannot make the cache {self.cache}: {error.strerror}") from None
        self.workdir = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="itwire-runs-"))
        clear_abandoned(self.workdir)
        self.keep = keep
        self.limit = limit  # called with the job and analysis counts so far; raises BudgetError past them
        self.log = log or (lambda text: print(text, file=sys.stderr))
        self.progress = progress
        self.counts = Counts()
        self.jobs = 0
        self.analyses = 0
        self.stopped = None
        self.running = set()
        self.pending = set()  # dask futures
        self.lock = threading.Lock()
        try:
            if scheduler:
                self._connect(scheduler, workers)
            self.version = ngspice_version()
            self.guard = self._calibrate()
        except BaseException:
            self._disconnect()
            raise
        self.executor = concurrent.futures.ThreadPoolExecutor(max_workers=self.workers)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
            return False
        ended = self.abort("interrupted" if issubclass(kind, KeyboardInterrupt) else f"stopped: {error}")
        self.close()
        if issubclass(kind, KeyboardInterrupt):
            raise Interrupted(f"interrupted after {self.counts.runs} ngspice runs and {self.counts.hits} cache "
                              f"hits; {ended} running ngspice runs ended; the cache {self.cache} is kept, so a "
                              f"rerun continues from it") from None
        return False

    def _connect(self, scheduler, threads):
        # A client thread waits on each run that is out on the cluster, so the pool has one for each worker thread.
        # The threads of a cluster that has no workers yet cannot be counted, so the local cores stand in for them.
        import distributed

        count = local_workers(scheduler)
        fault = None if count else scheduler_fault(scheduler)
        if fault:
            raise SchedulerError(f"cannot reach the scheduler {scheduler}: {fault}")
        try:
            if count:
                with _interrupts_ignored():
                    self.cluster = distributed.LocalCluster(n_workers=count, threads_per_worker=threads or 1,
                                                            processes=True, dashboard_address=None,
                                                            silence_logs=logging.ERROR)
                self.client = distributed.Client(self.cluster, timeout=CONNECT_SECONDS)
                self.workers = count * (threads or 1)
            else:
                self.client = distributed.Client(scheduler, timeout=CONNECT_SECONDS)
                self.workers = threads or sum(self.client.nthreads().values()) or os.cpu_count() or 1
        except (OSError, ValueError, TypeError) as error:
            self._disconnect()
            raise SchedulerError(f"cannot reach the scheduler {scheduler}: {error}") from None

    def _disconnect(self):
        if self.client is not None:
            self.client.close()
        if self.cluster is not None:
            self.cluster.close()

    def _calibrate(self):
        # The hang guard scales with a fixed deck of 20,000 time points timed on this machine. It only catches a
        # hung ngspice: XOR2x2 at ss runs its 5 ps row (8 loads at a 0.5 ps maximum step) for 4 to 5 minutes.
        ladder = "\n".join(f"R{k} n{k} n{k + 1} 1k\nC{k} n{k + 1} 0 10f" for k in range(40))
        folder = self.workdir / "calibration"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(CALIBRATION.format(ladder=ladder))
        start = time.monotonic()
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=False,
                       env=_environment())
        return max(600.0, 3000.0 * (time.monotonic() - start))

    # KEYS
    def key(self, job):
        """Hash of what the run depends on, by content only, so the same deck hits from any folder.

        Each included file and each OSDI file loaded by .spiceinit is hashed, and its path in the deck is replaced
        by that hash. The ngspice version and the version of the output parser are part of the key too.
        """
        deck, spiceinit = job.deck, job.spiceinit
        files = list(job.includes)
        for line in spiceinit.splitlines():
            fields = line.split()
            if fields[:1] == ["osdi"] and len(fields) == 2:
                files.append(fields[1])
        # Longer paths go first so that no path is replaced inside a longer one. Contents are hashed in their own
        # order, because paths of equal length would otherwise come in the order of a set, which changes from run
        # to run.
        contents = []
        for path in sorted(set(map(str, files)), key=lambda path: (-len(path), path)):
            try:
                content = hashlib.sha256(Path(path).read_bytes()).hexdigest()
            except OSError as error:
                raise RunError(f"{job.name}: cannot read {path}: {error.strerror}") from None
            deck = deck.replace(path, f"<{content}>")
            spiceinit = spiceinit.replace(path, f"<{content}>")
            contents.append(content)
        digest = hashlib.sha256()
        for text in sorted(contents) + [deck, spiceinit, self.version, PARSER_VERSION]:
            digest.update(text.encode())
            digest.update(b"\0")
        return digest.hexdigest()

    # CACHE
    def _cache_file(self, key):
        return cache_file(self.cache, key)

    def _read_cache(self, key):
        path = self._cache_file(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            held, points = entry["key"], entry["points"]
            if not isinstance(points, dict):
                raise ValueError("points is not a table")
        except (OSError, ValueError, KeyError, TypeError) as error:
            self.log(f"itwire: cache entry {path} cannot be read ({error}); running it again")
            return None
        if held != key:
            raise RunError(f"cache entry {path} holds key {held}")
        return points

    # RUNS
    def _count(self, job):
        with self.lock:
            if self.stopped:
                raise Stopped(f"{job.name}: the pool was {self.stopped}")
            self.jobs += 1
            self.analyses += len(job.points)
            counts = {"runs": self.jobs, "analyses": self.analyses}
        if self.limit:
            try:
                self.limit(counts)
            except BudgetError as error:
                self.abort(f"stopped at the budget: {error}")
                raise

    def run(self, job):
        self._count(job)
        key = self.key(job)
        cached = self._read_cache(key)
        if cached is not None:
            self.counts.add(hits=1)
            if self.progress:
                self.progress.job(hit=True)
            return cached
        if self.client is None:
            outcome = execute(job, key, self.workdir, self.cache, self.guard, self.keep, watch=self)
        else:
            outcome = self._submit(job, key)
        if outcome.seconds is not None:
            self.counts.add(runs=1, analyses=len(job.points), seconds=outcome.seconds, owner=job.owner)
            if self.progress:
                self.progress.job(seconds=outcome.seconds)
        if outcome.error:
            raise RunError(outcome.error)
        return outcome.points

    def launch(self, job, folder, lock=None):
        # ngspice gets a session of its own, so a terminal's interrupt reaches only us and we end it.
        with self.lock:
            if self.stopped:
                raise Stopped(f"{job.name}: the pool was {self.stopped}")
            process = _ngspice(folder, lock)
            self.running.add(process)
        return process

    def landed(self, process):
        with self.lock:
            self.running.discard(process)

    def _submit(self, job, key):
        import distributed

        with self.lock:
            if self.stopped:
                raise Stopped(f"{job.name}: the pool was {self.stopped}")
            future = self.client.submit(execute, job, key, self.workdir.resolve(), self.cache.resolve(), self.guard,
                                        self.keep, version=self.version, pure=False)
            self.pending.add(future)
        try:
            outcome = future.result()
        except RunError:
            raise
        except (concurrent.futures.CancelledError, distributed.KilledWorker, OSError) as error:
            if self.stopped:
                raise Stopped(f"{job.name}: the pool was {self.stopped}") from None
            raise SchedulerError(f"{job.name}: the cluster failed the run: {error}") from None
        finally:
            with self.lock:
                self.pending.discard(future)
        if self.stopped:
            raise Stopped(f"{job.name}: the pool was {self.stopped}")
        return outcome

    def map(self, jobs):
        if self.progress:
            self.progress.add(len(jobs))
        futures = [self.executor.submit(self.run, job) for job in jobs]
        return [future.result() for future in futures]

    def abort(self, reason):
        """Refuse every further job and end the running ngspice processes; returns how many were ended."""
        with self.lock:
            self.stopped = self.stopped or reason
            running = list(self.running)
        for process in running:
            _end(process)

        # Runs that a dask worker has started are left to finish there, and the client drops their results.
        if self.client is not None:
            with self.lock:
                pending = list(self.pending)
            self.client.cancel(pending)
        return len(running)

    def close(self):
        # Folders of failed runs stay for their logs.
        self.executor.shutdown(wait=True, cancel_futures=self.stopped is not None)
        self._disconnect()
        if not self.keep:
            shutil.rmtree(self.workdir / "calibration", ignore_errors=True)


@contextlib.contextmanager
def _interrupts_ignored():
    # Worker processes start with SIGINT ignored, so that a terminal's Ctrl-C reaches only the client, which then
    # cancels the pending runs and closes the cluster. A Ctrl-C during the start itself, a second or two, is lost.
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)


# WORKER
def cache_file(cache, key):
    return Path(cache) / key[:2] / f"{key}.json"


def write_cache(cache, key, points, tail):
    path = cache_file(cache, key)
    temporary = None
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
        with os.fdopen(handle, "w") as out:
            json.dump({"key": key, "points": points, "log_tail": tail}, out)
        os.replace(temporary, path)
    except OSError as error:
        if temporary is not None:
            with contextlib.suppress(OSError):
                os.unlink(temporary)
        raise WriteError(f"cannot store a run in the cache {cache}: {error.strerror}") from None


def clear_abandoned(workdir):
    """Remove the run folders of runs that were killed with their pool.

    A run folder holds a lock file while its run lasts, and ngspice inherits the lock, so the folder of an
    ngspice that outlived its killed pool stays until that ngspice ends. Kept folders of failed runs have no
    lock file and stay for their logs.
    """
    try:
        folders = [path for path in Path(workdir).iterdir() if path.is_dir() and not path.is_symlink()]
    except OSError:
        return
    for folder in folders:
        if abandoned(folder) is not None:
            shutil.rmtree(folder, ignore_errors=True)


@functools.cache
def _worker_version():
    return ngspice_version()


def execute(job, key, workdir, cache, guard, keep, watch=None, version=None):
    """One ngspice run in a folder of its own, its values cached under its key; the same code in both pools.

    The thread pool passes itself as watch, so that abort can end the process. A dask worker has no watch and
    checks instead that its ngspice is the version that the key was made with.
    """
    if version and _worker_version() != version:
        raise RunError(f"{job.name}: the worker runs {_worker_version()}, not {version}")
    folder = Path(workdir) / f"{key[:16]}-{uuid.uuid4().hex[:8]}"
    lock = None
    try:
        try:
            folder.mkdir(parents=True)
            lock = claim(folder, f"{job.name}, pid {os.getpid()} on {socket.gethostname()}\n")
            (folder / "deck.sp").write_text(job.deck)
            (folder / ".spiceinit").write_text(job.spiceinit)
        except OSError as error:
            shutil.rmtree(folder, ignore_errors=True)
            raise WriteError(f"{job.name}: cannot write the run folder {folder}: {error.strerror}") from None
        start = time.monotonic()

        try:
            process = watch.launch(job, folder, lock) if watch else _ngspice(folder, lock)
        except BaseException:
            shutil.rmtree(folder, ignore_errors=True)
            raise
        try:
            stdout, stderr = process.communicate(timeout=guard)
        except subprocess.TimeoutExpired:
            _end(process)
            raise RunError(f"{job.name}: ngspice hung past {guard:.0f} s in {folder}") from None
        finally:
            if watch:
                watch.landed(process)
        if watch and watch.stopped:
            shutil.rmtree(folder, ignore_errors=True)
            raise Stopped(f"{job.name}: the pool was {watch.stopped}")
        seconds = time.monotonic() - start
        try:
            (folder / "ngspice.log").write_text(stdout + stderr)
        except OSError as error:
            raise WriteError(f"{job.name}: cannot write the run folder {folder}: {error.strerror}") from None

        try:
            points, ended = parse_output(stdout + "\n" + stderr, job.points, job.values)
        except RunError as error:
            if process.returncode != 0:
                return Outcome(None, seconds, f"{job.name}: ngspice exit {process.returncode} in {folder} ({error})")
            return Outcome(None, seconds, f"{job.name}: {error} (log in {folder})")
        # Exit status 1 stands only for transients that failed a rounding step past their reached stop time.
        if process.returncode != 0 and not (process.returncode == 1 and ended):
            return Outcome(None, seconds, f"{job.name}: ngspice exit {process.returncode} in {folder}")
        try:
            write_cache(cache, key, points, (stdout + stderr)[-2000:])
        finally:
            if not keep:
                shutil.rmtree(folder, ignore_errors=True)
        return Outcome(points, seconds)
    finally:
        # A folder kept for its log loses its lock file, so that it is not taken for one of a killed run.
        if lock is not None:
            release(folder, lock)


def _ngspice(folder, lock=None):
    # ngspice inherits the run folder's lock, so the folder stays owned while ngspice runs, also after a kill -9
    # of its pool.
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, env=_environment(), start_new_session=True,
                            pass_fds=() if lock is None else (lock,))


def _end(process):
    try:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait(timeout=5)
    except ProcessLookupError:
        return
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()


def _environment():
    environment = dict(os.environ)
    environment["OMP_NUM_THREADS"] = "1"
    return environment
