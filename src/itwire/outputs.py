import ctypes
import hashlib
import json
import os
import shutil
import subprocess
import tomllib
import uuid
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MANIFEST = "manifest.json"
WORK = "work"  # scratch of the live set: run folders and netlists, never part of the set

# Inputs of each stage in the checkout, besides the spec and the files it names
CODE = {
    "characterise": ["decks/arc.sp", "decks/pincap.sp", "decks/leakage.sp", "src/itwire/pool.py",
                     "src/itwire/ngspice.py", "src/itwire/characterise/cell.py", "src/itwire/characterise/decks.py",
                     "src/itwire/characterise/function.py", "src/itwire/characterise/grid.py",
                     "src/itwire/characterise/liberty.py", "src/itwire/characterise/measure.py",
                     "src/itwire/characterise/stage.py", "src/itwire/characterise/tables.py",
                     "src/itwire/kits/__init__.py", "src/itwire/kits/asap7.py"],
    "route": ["src/itwire/nets/generate.py", "src/itwire/nets/description.py", "src/itwire/nets/rc.py",
              "src/itwire/nets/stage.py", "src/itwire/corners.py", "src/itwire/reduce.py",
              "src/itwire/characterise/grid.py", "src/itwire/characterise/libread.py",
              "src/itwire/kits/__init__.py", "src/itwire/kits/asap7.py"],
    "extract": ["src/itwire/spef.py", "src/itwire/readback.py", "src/itwire/nets/spice.py",
                "src/itwire/nets/verilog.py", "src/itwire/nets/rc.py", "src/itwire/nets/description.py",
                "src/itwire/nets/stage.py", "src/itwire/corners.py", "src/itwire/characterise/libread.py",
                "src/itwire/kits/__init__.py", "src/itwire/kits/asap7.py", "tcl/read_spef.tcl"],
    "reduce": ["src/itwire/playback.py", "src/itwire/reduce.py", "src/itwire/pool.py", "src/itwire/ngspice.py",
               "decks/playback.sp", "decks/step.sp", "src/itwire/characterise/decks.py", "src/itwire/characterise/function.py",
               "src/itwire/characterise/libread.py", "src/itwire/characterise/measure.py",
               "src/itwire/nets/rc.py", "src/itwire/nets/description.py", "src/itwire/corners.py",
               "src/itwire/kits/__init__.py", "src/itwire/kits/asap7.py"],
    "race": ["src/itwire/races/description.py", "src/itwire/races/deck.py", "src/itwire/races/stage.py",
             "src/itwire/races/sta.py", "src/itwire/races/gates.py", "src/itwire/spec.py", "src/itwire/pool.py",
             "src/itwire/ngspice.py", "src/itwire/spef.py", "src/itwire/readback.py", "decks/race.sp", "tcl/race.tcl",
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
    the old set as it was and moves the new files to NAME.failed for their logs.
    """

    def __init__(self, out_dir, stage, spec_path, sections, inputs=(), upstream=()):
        self.final = Path(out_dir).resolve()
        self.stage = stage
        self.final.parent.mkdir(parents=True, exist_ok=True)
        if self.final.exists() and not self.final.is_dir():
            raise SetError(f"{out_dir} is a file, not a folder")
        if self.final.is_dir() and set(os.listdir(self.final)) - {WORK}:
            made_by = _stage_of(self.final / MANIFEST)
            if made_by != stage:
                held = "no itwire output set" if made_by is None else f"the set of itwire {made_by}"
                raise SetError(f"{out_dir} holds {held}, so itwire {stage} will not replace it; choose another folder")
        self.path = self.final.parent / f".{self.final.name}.new-{uuid.uuid4().hex[:8]}"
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
        self.path.mkdir()

    @property
    def work(self):
        folder = self.final / WORK
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is not None and self.path.exists():
            shutil.rmtree(self.failed, ignore_errors=True)
            os.rename(self.path, self.failed)
        return False

    def commit(self, **record):
        files = sorted(p for p in self.path.rglob("*") if p.is_file())
        manifest = {**self.manifest, "commit": head_commit() or "unknown: not a git checkout", **record,
                    "files": {str(p.relative_to(self.path)): sha256_file(p) for p in files}}
        temporary = self.path / f"{MANIFEST}.tmp"
        temporary.write_text(json.dumps(manifest, indent=1) + "\n")
        os.replace(temporary, self.path / MANIFEST)

        # The live set keeps its scratch folder across the swap.
        if not self.final.exists():
            os.rename(self.path, self.final)
        else:
            if _exchange(self.path, self.final):
                old = self.path
            else:
                old = self.final.parent / f".{self.final.name}.old-{uuid.uuid4().hex[:8]}"
                os.rename(self.final, old)
                os.rename(self.path, self.final)
            if (old / WORK).is_dir() and not (self.final / WORK).exists():
                os.rename(old / WORK, self.final / WORK)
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
    if not folder.is_dir():
        raise SetError(f"missing {folder}; run {rerun} first")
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
