import concurrent.futures
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
import uuid
from dataclasses import dataclass, field
from pathlib import Path


class RunError(Exception):
    pass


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
class Counts:
    runs: int = 0
    analyses: int = 0
    hits: int = 0
    seconds: float = 0.0
    by_owner: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    def add(self, runs=0, analyses=0, hits=0, seconds=0.0, owner=""):
        with self.lock:
            self.by_owner[owner] = self.by_owner.get(owner, 0.0) + seconds
            self.runs += runs
            self.analyses += analyses
            self.hits += hits
            self.seconds += seconds


# NGSPICE OUTPUT
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"error|failed|fatal|abort|singular|timestep too small|no such vector|out of interval|doAnalyses|not a valid|ignored!", re.I)


def parse_output(text, points, values):
    """Values printed between 'point LABEL' and 'end point'; every point and value must be there."""
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if FAILURE.search(stripped):
            raise RunError(f"ngspice output line {number}: {stripped}")
        if stripped.startswith("point "):
            if current is not None:
                raise RunError(f"ngspice output line {number}: point {current} has no end")
            current = stripped.split(None, 1)[1]
            if current in found:
                raise RunError(f"point {current} printed twice")
            found[current] = {}
        elif stripped == "end point":
            if current is None:
                raise RunError(f"ngspice output line {number}: end with no point")
            current = None
        elif current is not None:
            match = VALUE_LINE.match(stripped)
            if not match:
                raise RunError(f"ngspice output line {number}: cannot read {stripped!r}")
            found[current][match.group(1).lower()] = float(match.group(2))
    if current is not None:
        raise RunError(f"point {current} has no end")
    for point in points:
        if point not in found:
            raise RunError(f"no result for point {point}")
        missing = [name for name in values if name.lower() not in found[point]]
        if missing:
            raise RunError(f"point {point}: no value for {', '.join(missing)}")
        found[point] = {name: found[point][name.lower()] for name in values}
    return found


# POOL
def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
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
    def __init__(self, workers=None, cache=None, workdir=None, keep=False):
        self.workers = workers or os.cpu_count() or 1
        self.cache = Path(cache) if cache else Path.home() / ".cache" / "itwire"
        self.workdir = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="itwire-runs-"))
        self.keep = keep
        self.counts = Counts()
        self.version = ngspice_version()
        self.guard = self._calibrate()
        self.executor = concurrent.futures.ThreadPoolExecutor(max_workers=self.workers)

    def _calibrate(self):
        # The hang guard scales with a fixed deck of 20,000 time points timed on this machine.
        ladder = "\n".join(f"R{k} n{k} n{k + 1} 1k\nC{k} n{k + 1} 0 10f" for k in range(40))
        folder = self.workdir / "calibration"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(CALIBRATION.format(ladder=ladder))
        start = time.monotonic()
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=False,
                       env=_environment())
        return max(60.0, 600.0 * (time.monotonic() - start))

    def key(self, job):
        digest = hashlib.sha256()
        digest.update(job.deck.encode())
        digest.update(job.spiceinit.encode())
        for path in job.includes:
            digest.update(Path(path).read_bytes())
        digest.update(self.version.encode())
        return digest.hexdigest()

    def _cache_file(self, key):
        return self.cache / key[:2] / f"{key}.json"

    def _read_cache(self, key):
        path = self._cache_file(key)
        if not path.is_file():
            return None
        entry = json.loads(path.read_text())
        if entry.get("key") != key:
            raise RunError(f"cache entry {path} holds key {entry.get('key')}")
        return entry["points"]

    def _write_cache(self, key, points, tail):
        path = self._cache_file(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
        with os.fdopen(handle, "w") as out:
            json.dump({"key": key, "points": points, "log_tail": tail}, out)
        os.replace(temporary, path)

    def run(self, job):
        key = self.key(job)
        cached = self._read_cache(key)
        if cached is not None:
            self.counts.add(hits=1)
            return cached
        folder = self.workdir / f"{key[:16]}-{uuid.uuid4().hex[:8]}"
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(job.deck)
        (folder / ".spiceinit").write_text(job.spiceinit)
        start = time.monotonic()
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=self.guard, env=_environment())
        except subprocess.TimeoutExpired:
            raise RunError(f"{job.name}: ngspice hung past {self.guard:.0f} s in {folder}")
        elapsed = time.monotonic() - start
        self.counts.add(runs=1, analyses=len(job.points), seconds=elapsed, owner=job.owner)
        (folder / "ngspice.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RunError(f"{job.name}: ngspice exit {result.returncode} in {folder}")
        try:
            points = parse_output(result.stdout + "\n" + result.stderr, job.points, job.values)
        except RunError as error:
            raise RunError(f"{job.name}: {error} (log in {folder})") from None
        self._write_cache(key, points, (result.stdout + result.stderr)[-2000:])
        if not self.keep:
            shutil.rmtree(folder, ignore_errors=True)
        return points

    def map(self, jobs):
        futures = [self.executor.submit(self.run, job) for job in jobs]
        return [future.result() for future in futures]

    def close(self):
        # Folders of failed runs stay for their logs.
        self.executor.shutdown(wait=True)
        if not self.keep:
            shutil.rmtree(self.workdir / "calibration", ignore_errors=True)


def _environment():
    environment = dict(os.environ)
    environment["OMP_NUM_THREADS"] = "1"
    return environment
