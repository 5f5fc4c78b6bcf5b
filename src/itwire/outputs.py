import contextlib
import ctypes
import errno
import fcntl
import hashlib
import json
import os
import shutil
import socket
import subprocess
import time
import tomllib
import uuid
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MANIFEST = "manifest.json"
WORK = "work"  # scratch of the live set: run folders and netlists, never part of the set
LOCK = ".lock"  # held by the process that writes a new set or a run folder
EMPTY_SECONDS = 60  # age at which an empty new folder without a lock counts as left behind
WRITE_ERRORS = {errno.EROFS, errno.EACCES, errno.EPERM, errno.ENOSPC, errno.EFBIG, errno.EDQUOT}

# Inputs of each stage in the checkout, besides the spec and the files it names
CODE = {
    "characterise": ["decks/arc.sp", "decks/pincap.sp", "decks/pincheck.sp", "decks/leakage.sp", "src/itwire/pool.py",
                     "src/itwire/ngspice.py", "src/itwire/characterise/cell.py", "src/itwire/characterise/decks.py",
                     "src/itwire/characterise/function.py", "src/itwire/characterise/grid.py",
                     "src/itwire/characterise/liberty.py", "src/itwire/characterise/measure.py",
                     "src/itwire/characterise/stage.py", "src/itwire/characterise/tables.py",
                     "src/itwire/characterise/waveform.py", "src/itwire/kits/__init__.py", "src/itwire/kits/asap7.py"],
    "route": ["src/itwire/nets/generate.py", "src/itwire/nets/description.py", "src/itwire/nets/rc.py",
              "src/itwire/nets/stage.py", "src/itwire/corners.py", "src/itwire/reduce.py",
              "src/itwire/characterise/grid.py", "src/itwire/characterise/libread.py",
              "src/itwire/kits/__init__.py", "src/itwire/kits/asap7.py"],
    "extract": ["src/itwire/spef.py", "src/itwire/readback.py", "src/itwire/nets/spice.py",
                "src/itwire/nets/verilog.py", "src/itwire/nets/rc.py", "src/itwire/nets/description.py",
                "src/itwire/nets/stage.py", "src/itwire/corners.py", "src/itwire/characterise/libread.py",
                "src/itwire/kits/__init__.py", "src/itwire/kits/asap7.py", "src/itwire/tcl.py", "tcl/read_spef.tcl"],
    "reduce": ["src/itwire/playback.py", "src/itwire/reduce.py", "src/itwire/pool.py", "src/itwire/ngspice.py",
               "decks/playback.sp", "decks/step.sp", "src/itwire/characterise/decks.py", "src/itwire/characterise/function.py",
               "src/itwire/characterise/libread.py", "src/itwire/characterise/measure.py",
               "src/itwire/nets/rc.py", "src/itwire/nets/description.py", "src/itwire/corners.py",
               "src/itwire/kits/__init__.py", "src/itwire/kits/asap7.py"],
    "race": ["src/itwire/races/description.py", "src/itwire/races/deck.py", "src/itwire/races/stage.py",
             "src/itwire/races/sta.py", "src/itwire/races/gates.py", "src/itwire/spec.py", "src/itwire/pool.py",
             "src/itwire/ngspice.py", "src/itwire/spef.py", "src/itwire/readback.py", "src/itwire/tcl.py",
             "decks/race.sp", "tcl/race.tcl",
             "src/itwire/nets/generate.py", "src/itwire/nets/spice.py", "src/itwire/nets/rc.py",
             "src/itwire/nets/description.py", "src/itwire/corners.py", "src/itwire/reduce.py",
             "src/itwire/characterise/decks.py",
             "src/itwire/characterise/function.py", "src/itwire/characterise/libread.py",
             "src/itwire/characterise/measure.py", "src/itwire/kits/__init__.py", "src/itwire/kits/asap7.py"],
}
CODE["search"] = CODE["race"] + ["src/itwire/search/method.py", "src/itwire/search/stage.py"]


class SetError(Exception):
    pass


# HASHES
def sha256_file(path):
    digest = hashlib.sha256()
    try:
        with open(path, "rb") as handle:
            for block in iter(lambda: handle.read(1 << 20), b""):
                digest.update(block)
    except OSError as error:
        raise SetError(f"cannot read {path}: {error.strerror}") from None
    return digest.hexdigest()


def _roots():
    roots = [("", ROOT)]
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if os.environ.get(name):
            roots.append((f"${name}/", Path(os.environ[name]).resolve()))
    return roots


def recorded(path):
    """A path as a manifest holds it: relative to the checkout, $PDK_ROOT or $FLOW_HOME where it lies there."""
    path = Path(path).resolve()
    for prefix, root in _roots():
        if path.is_relative_to(root):
            return prefix + str(path.relative_to(root))
    return str(path)


def located(text):
    for prefix, root in _roots():
        if prefix and text.startswith(prefix):
            return root / text[len(prefix):]
    path = Path(text)
    return path if path.is_absolute() else ROOT / path


def spec_hash(spec_path, sections):
    """Hash of the spec tables that a stage reads, so that an edit elsewhere in the file keeps its sets."""
    try:
        spec = tomllib.loads(Path(spec_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SetError(f"cannot read spec {spec_path}: {error}") from None
    chosen = {name: spec.get(name) for name in sections}
    return hashlib.sha256(json.dumps(chosen, sort_keys=True).encode()).hexdigest()


def input_hashes(stage, files=()):
    if stage not in CODE:
        raise SetError(f"no stage {stage!r}")
    paths = [ROOT / name for name in CODE[stage]] + [Path(f) for f in files]
    return {recorded(path): sha256_file(path) for path in paths}


def head_commit(short=False):
    """The checkout's commit, marked when tracked files differ from it; None outside a git checkout."""
    try:
        head = subprocess.run(["git", "rev-parse"] + (["--short"] if short else []) + ["HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


# OWNERSHIP
def claim(folder, note):
    """Create and lock the folder's lock file, writing the note into it; the open descriptor is returned.

    An flock is dropped by the kernel when its last descriptor closes, also when the holder is killed with
    SIGKILL, so a lock that can be taken marks a folder whose writer has gone. A pid file cannot tell this,
    because pids are reused and a child that outlives its parent would not be named.
    """
    handle = os.open(Path(folder) / LOCK, os.O_RDWR | os.O_CREAT | os.O_TRUNC, 0o644)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX)
        os.write(handle, note.encode())
    except BaseException:
        os.close(handle)
        raise
    return handle


def release(folder, handle):
    with contextlib.suppress(OSError):
        (Path(folder) / LOCK).unlink()
    os.close(handle)


def abandoned(folder):
    """The note in a folder's lock file when no live process holds it; None when one does or there is none."""
    try:
        handle = os.open(Path(folder) / LOCK, os.O_RDWR)
    except OSError:
        return None
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        return os.read(handle, 512).decode(errors="replace")
    except OSError:
        return None
    finally:
        os.close(handle)


# WRITING A SET
_RENAME_EXCHANGE = 2


def _exchange(first, second):
    """Swap two folders in one step (renameat2); False where the file system cannot."""
    try:
        libc = ctypes.CDLL(None, use_errno=True)
        call = libc.renameat2
    except (OSError, AttributeError):
        return False
    call.argtypes = [ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_char_p, ctypes.c_uint]
    at_cwd = -100
    if call(at_cwd, os.fsencode(first), at_cwd, os.fsencode(second), _RENAME_EXCHANGE) == 0:
        return True
    return False


class OutputSet:
    """A stage's output folder, written aside and moved into place whole.

    Files go into a new folder beside the final one. commit() writes the manifest last and swaps the new folder
    for the old in one rename, so readers see the old set or the new one and never a mix. Any failure leaves
    the old set as it was and moves the new files to NAME.failed for their logs. The new folder holds a lock
    for as long as this process writes it, and what a killed run of the same stage left beside the final
    folder is removed before the new folder is made.
    """

    lock = None
    old = None  # the old set while a swap without renameat2 is under way
    committed = False

    def __init__(self, out_dir, stage, spec_path, sections, inputs=(), upstream=()):
        self.final = Path(out_dir).resolve()
        self.stage = stage
        try:
            self.final.parent.mkdir(parents=True, exist_ok=True)
        except FileExistsError as error:
            raise SetError(f"{error.filename} is a file, not a folder, so {out_dir} cannot be made in it") from None
        except OSError as error:
            raise SetError(f"cannot make {error.filename or self.final.parent}: {error.strerror}") from None
        if self.final.exists() and not self.final.is_dir():
            raise SetError(f"{out_dir} is a file, not a folder")
        if self.final.is_dir() and set(os.listdir(self.final)) - {WORK}:
            made_by = _stage_of(self.final / MANIFEST)
            if made_by != stage:
                held = "no itwire output set" if made_by is None else f"the set of itwire {made_by}"
                raise SetError(f"{out_dir} holds {held}, so itwire {stage} will not replace it; choose another folder")
        self.token = uuid.uuid4().hex[:8]
        self.path = self.final.parent / f".{self.final.name}.new-{self.token}"
        self.failed = self.final.parent / f"{self.final.name}.failed"
        hashes = input_hashes(stage, inputs)
        before = {recorded(m): sha256_file(m) for m in upstream}
        everything = json.dumps(sorted(hashes.items()) + sorted(before.items()))
        self.manifest = {
            "stage": stage,
            "spec": {"path": recorded(spec_path), "sections": list(sections),
                     "sha256": spec_hash(spec_path, sections)},
            "inputs": hashes,
            "upstream": before,
            "inputs_sha256": hashlib.sha256(everything.encode()).hexdigest(),
        }
        self._clear_leftovers()
        try:
            self.path.mkdir()
            self.lock = claim(self.path, f"itwire {stage} pid {os.getpid()} on {socket.gethostname()}\n")
        except BaseException as error:
            shutil.rmtree(self.path, ignore_errors=True)
            if isinstance(error, OSError):
                raise SetError(f"cannot make a new set in {self.final.parent}: {error.strerror}") from None
            raise

    @property
    def work(self):
        folder = self.final / WORK
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        try:
            if kind is not None and not self.committed:
                self._set_aside()
        finally:
            if self.lock is not None:
                os.close(self.lock)
                self.lock = None
        if kind is not None and issubclass(kind, OSError):
            raise SetError(self._cannot(error)) from None
        return False

    def _set_aside(self):
        # A commit cut short puts the old set back first, and then the live set's scratch.
        with contextlib.suppress(OSError):
            if self.old is not None and self.old.is_dir() and not self.final.exists():
                os.rename(self.old, self.final)
            if (self.path / WORK).is_dir() and self.final.is_dir() and not (self.final / WORK).exists():
                os.rename(self.path / WORK, self.final / WORK)
        if not self.path.is_dir():
            return
        shutil.rmtree(self.failed, ignore_errors=True)
        try:
            os.rename(self.path, self.failed)
        except OSError:
            return  # the next run of the stage removes it
        with contextlib.suppress(OSError):
            (self.failed / LOCK).unlink()

    def _cannot(self, error):
        """One line for a file error inside the set: the file or folder, the cause, and the set that is kept."""
        name = str(error.filename) if error.filename else f"the new set of {self.final}"
        if name.startswith(str(self.path)):
            name = str(self.failed) + name[len(str(self.path)):]
        kept = f"{self.final} is kept as it was" if not self.committed else f"{self.final} was written"
        if error.errno in WRITE_ERRORS:
            return f"cannot write {name}: {error.strerror}; {kept}"
        return f"{name}: {error.strerror}; {kept}"

    def _clear_leftovers(self):
        """Remove what killed runs of this stage left beside the final folder, never a folder a live run holds."""
        parent, name = self.final.parent, self.final.name
        try:
            entries = os.listdir(parent)
        except OSError:
            return

        # New folders
        for entry in entries:
            folder = parent / entry
            if not entry.startswith(f".{name}.new-") or folder.is_symlink() or not folder.is_dir():
                continue
            if not self._left_behind(folder):
                continue
            old = parent / f".{name}.old-{entry.removeprefix(f'.{name}.new-')}"
            with contextlib.suppress(OSError):
                if old.is_dir() and not self.final.exists():
                    os.rename(old, self.final)
                if (folder / WORK).is_dir() and self.final.is_dir() and not (self.final / WORK).exists():
                    os.rename(folder / WORK, self.final / WORK)
            shutil.rmtree(folder, ignore_errors=True)

        # Old sets of a swap without renameat2; while the new folder of the same run is there, that run owns them
        for entry in entries:
            folder = parent / entry
            token = entry.removeprefix(f".{name}.old-")
            if token == entry or folder.is_symlink() or not folder.is_dir():
                continue
            if (parent / f".{name}.new-{token}").exists():
                continue
            made_by = _stage_of(folder / MANIFEST)
            with contextlib.suppress(OSError):
                if made_by == self.stage and not self.final.exists():
                    os.rename(folder, self.final)
                elif made_by in (self.stage, None):
                    shutil.rmtree(folder)

        # A lock left in the final folder by a run killed just after its swap
        if abandoned(self.final) is not None:
            with contextlib.suppress(OSError):
                (self.final / LOCK).unlink()

    def _left_behind(self, folder):
        note = abandoned(folder)
        if note is not None:
            fields = note.split()
            return len(fields) < 2 or fields[:2] == ["itwire", self.stage]
        if (folder / LOCK).exists():
            return False

        # No lock: an old set swapped out, a folder cut short while it was removed, or one from an older itwire
        made_by = _stage_of(folder / MANIFEST)
        if made_by is not None:
            return made_by == self.stage
        try:
            if any(folder.iterdir()):
                return True
            # A live run makes its folder a moment before it locks it, so an empty folder is given time.
            return time.time() - folder.stat().st_mtime > EMPTY_SECONDS
        except OSError:
            return False

    def commit(self, **record):
        files = sorted(p for p in self.path.rglob("*") if p.is_file() and p != self.path / LOCK)
        manifest = {**self.manifest, "commit": head_commit() or "unknown: not a git checkout", **record,
                    "files": {str(p.relative_to(self.path)): sha256_file(p) for p in files}}
        temporary = self.path / f"{MANIFEST}.tmp"
        temporary.write_text(json.dumps(manifest, indent=1) + "\n")
        os.replace(temporary, self.path / MANIFEST)

        # The live set's scratch moves into the new folder before the swap, so that the old set holds nothing
        # still needed once it is swapped out and another run may remove it.
        if (self.final / WORK).is_dir() and not (self.path / WORK).exists():
            os.rename(self.final / WORK, self.path / WORK)
        old = None
        if not self.final.exists():
            os.rename(self.path, self.final)
        elif _exchange(self.path, self.final):
            old = self.path
        else:
            self.old = old = self.final.parent / f".{self.final.name}.old-{self.token}"
            os.rename(self.final, old)
            os.rename(self.path, self.final)
        self.committed = True
        with contextlib.suppress(OSError):
            (self.final / LOCK).unlink()
        if old is not None:
            shutil.rmtree(old, ignore_errors=True)
        shutil.rmtree(self.failed, ignore_errors=True)
        return manifest


def _stage_of(manifest_path):
    try:
        return json.loads(manifest_path.read_text())["stage"]
    except (OSError, ValueError, KeyError, TypeError):
        return None


# READING A SET
def require(path, stage, rerun, made_from=()):
    """Check the set that holds a file the next stage reads; return its manifest file.

    The set must hold a manifest of the given stage that lists the file with its hash, every file it lists must
    be unchanged, and so must the spec tables, inputs and upstream manifests that it records. made_from names
    manifests that must be among its upstream ones.
    """
    path = Path(path).resolve()
    folder = path if path.is_dir() else path.parent
    manifest_path = folder / MANIFEST
    if not path.exists() and not manifest_path.is_file():
        raise SetError(f"missing {path}; run {rerun} first")
    if not manifest_path.is_file():
        raise SetError(f"{folder} has no {MANIFEST}, so it is no complete output of itwire {stage}; run {rerun}")
    try:
        manifest = json.loads(manifest_path.read_text())
        spec = manifest["spec"]
        listed, inputs, upstream = manifest["files"], manifest["inputs"], manifest["upstream"]
        made_by = manifest["stage"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SetError(f"{manifest_path} cannot be read ({error}); run {rerun}") from None
    if made_by != stage:
        raise SetError(f"{folder} was made by itwire {made_by}, not itwire {stage}")
    for other in made_from:
        if recorded(other) not in upstream:
            raise SetError(f"{folder} was not made from {Path(other).parent}; run {rerun}")
    if not path.is_dir() and path.name not in listed:
        raise SetError(f"{manifest_path} does not list {path.name}; run {rerun}")
    for name, digest in listed.items():
        if not (folder / name).is_file():
            raise SetError(f"{folder / name} of the set is missing; run {rerun}")
        if sha256_file(folder / name) != digest:
            raise SetError(f"{folder / name} changed after its set was made; run {rerun}")
    if spec_hash(located(spec["path"]), spec["sections"]) != spec["sha256"]:
        raise SetError(f"the [{'], ['.join(spec['sections'])}] tables of {spec['path']} changed after {folder} "
                       f"was made; run {rerun}")
    for name, digest in list(inputs.items()) + list(upstream.items()):
        if sha256_file(located(name)) != digest:
            raise SetError(f"{name} changed after {folder} was made; run {rerun}")
    return manifest_path
