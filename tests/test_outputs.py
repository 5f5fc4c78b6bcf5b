import errno
import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from itwire import outputs
from itwire.outputs import OutputSet, SetError

SPEC = '[characterise]\ncells = ["INVx1"]\n[route]\nseed = 11\n'


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A copy of the files that a characterise set records, so that a test may change one."""
    root = tmp_path / "checkout"
    for name in outputs.CODE["characterise"]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(outputs.ROOT / name, root / name)
    (root / "spec.toml").write_text(SPEC)
    monkeypatch.setattr(outputs, "ROOT", root)
    return root


def make_set(root, folder, text="library (a) { }\n"):
    with OutputSet(folder, "characterise", root / "spec.toml", ("characterise",)) as output:
        (output.path / "a.lib").write_text(text)
        output.commit()
    return folder / "a.lib"


def test_set_is_read_back(checkout, tmp_path):
    path = make_set(checkout, tmp_path / "lib")
    assert outputs.require(path, "characterise", "itwire characterise") == tmp_path / "lib" / "manifest.json"
    manifest = json.loads((tmp_path / "lib" / "manifest.json").read_text())
    assert manifest["inputs"]["decks/arc.sp"] == outputs.sha256_file(checkout / "decks" / "arc.sp")
    assert set(manifest["files"]) == {"a.lib"}


@pytest.mark.parametrize("change, why", [
    (lambda root, lib: lib.write_text(lib.read_text()[:5]), "a.lib changed"),
    (lambda root, lib: lib.unlink(), "a.lib of the set is missing"),
    (lambda root, lib: (root / "decks" / "arc.sp").write_text("* another deck\n"), "decks/arc.sp changed"),
    (lambda root, lib: (root / "spec.toml").write_text(SPEC.replace("INVx1", "INVx2")), r"\[characterise\] tables"),
    (lambda root, lib: (lib.parent / "manifest.json").unlink(), "no manifest.json"),
    (lambda root, lib: (lib.parent / "manifest.json").write_text("{"), "cannot be read"),
], ids=["truncated file", "missing file", "changed deck template", "changed spec", "no manifest",
        "garbled manifest"])
def test_changed_set_or_input_is_refused(checkout, tmp_path, change, why):
    path = make_set(checkout, tmp_path / "lib")
    change(checkout, path)
    with pytest.raises(SetError, match=why):
        outputs.require(path, "characterise", "itwire characterise")


def test_edit_outside_the_stage_tables_keeps_the_set(checkout, tmp_path):
    path = make_set(checkout, tmp_path / "lib")
    (checkout / "spec.toml").write_text(SPEC.replace("seed = 11", "seed = 12"))
    outputs.require(path, "characterise", "itwire characterise")


def test_set_of_another_stage_is_refused(checkout, tmp_path):
    path = make_set(checkout, tmp_path / "lib")
    with pytest.raises(SetError, match="made by itwire characterise, not itwire route"):
        outputs.require(path, "route", "itwire route")


def test_set_not_made_from_the_given_upstream_is_refused(checkout, tmp_path):
    first = make_set(checkout, tmp_path / "first")
    other = make_set(checkout, tmp_path / "other")
    with OutputSet(tmp_path / "next", "characterise", checkout / "spec.toml", ("characterise",),
                   upstream=[first.parent / "manifest.json"]) as output:
        output.commit()
    outputs.require(tmp_path / "next", "characterise", "x", made_from=[first.parent / "manifest.json"])
    with pytest.raises(SetError, match="was not made from"):
        outputs.require(tmp_path / "next", "characterise", "x", made_from=[other.parent / "manifest.json"])


def test_remade_upstream_is_refused(checkout, tmp_path):
    first = make_set(checkout, tmp_path / "first")
    with OutputSet(tmp_path / "next", "characterise", checkout / "spec.toml", ("characterise",),
                   upstream=[first.parent / "manifest.json"]) as output:
        output.commit()
    make_set(checkout, tmp_path / "first", "library (b) { }\n")
    with pytest.raises(SetError, match="first/manifest.json changed"):
        outputs.require(tmp_path / "next", "characterise", "x")


@pytest.mark.parametrize("missing", ["nets", "nets/n0.toml", "lib/more/a.lib"])
def test_missing_folder_or_file_is_named(checkout, tmp_path, missing):
    make_set(checkout, tmp_path / "lib")
    with pytest.raises(SetError) as caught:
        outputs.require(tmp_path / missing, "route", "itwire route")
    assert str(caught.value) == f"missing {tmp_path / missing}; run itwire route first"


def test_file_the_set_does_not_list_keeps_its_message(checkout, tmp_path):
    make_set(checkout, tmp_path / "lib")
    with pytest.raises(SetError, match="manifest.json does not list b.lib; run itwire characterise"):
        outputs.require(tmp_path / "lib" / "b.lib", "characterise", "itwire characterise")


def test_folder_without_a_manifest_keeps_its_message(tmp_path):
    (tmp_path / "nets").mkdir()
    with pytest.raises(SetError, match="nets has no manifest.json, so it is no complete output of itwire route"):
        outputs.require(tmp_path / "nets", "route", "itwire route")


# REPLACING A SET
def snapshot(folder):
    return {str(p.relative_to(folder)): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def test_interrupted_rerun_leaves_the_old_set_whole(checkout, tmp_path):
    make_set(checkout, tmp_path / "lib")
    (tmp_path / "lib" / "work" / "scratch").parent.mkdir()
    (tmp_path / "lib" / "work" / "scratch").write_text("run folder\n")
    before = snapshot(tmp_path / "lib")
    with pytest.raises(KeyboardInterrupt):
        with OutputSet(tmp_path / "lib", "characterise", checkout / "spec.toml", ("characterise",)) as output:
            (output.path / "a.lib").write_text("")
            raise KeyboardInterrupt
    assert snapshot(tmp_path / "lib") == before
    assert (tmp_path / "lib.failed" / "a.lib").read_text() == ""
    assert not list(tmp_path.glob(".lib.new-*"))


def test_new_set_replaces_the_old_whole_and_keeps_the_scratch(checkout, tmp_path):
    make_set(checkout, tmp_path / "lib")
    (tmp_path / "lib" / "old.lib").write_text("")
    (tmp_path / "lib" / "work").mkdir()
    with OutputSet(tmp_path / "lib", "characterise", checkout / "spec.toml", ("characterise",)) as output:
        (output.path / "b.lib").write_text("library (b) { }\n")
        output.commit()
    assert sorted(p.name for p in (tmp_path / "lib").iterdir()) == ["b.lib", "manifest.json", "work"]
    assert not list(tmp_path.glob(".lib.*"))


@pytest.mark.parametrize("held", ["notes.txt", "manifest.json"], ids=["no set", "set of another stage"])
def test_folder_that_is_not_this_stage_set_is_not_replaced(checkout, tmp_path, held):
    folder = tmp_path / "out"
    folder.mkdir()
    (folder / held).write_text('{"stage": "route"}')
    with pytest.raises(SetError, match="will not replace it"):
        OutputSet(folder, "characterise", checkout / "spec.toml", ("characterise",))
    assert [p.name for p in folder.iterdir()] == [held]


def test_out_that_is_a_file_fails(checkout, tmp_path):
    (tmp_path / "out").write_text("")
    with pytest.raises(SetError, match="is a file"):
        OutputSet(tmp_path / "out", "characterise", checkout / "spec.toml", ("characterise",))


# LEFTOVERS OF A KILLED RUN
KILLED = """
import os
import signal
import sys
from pathlib import Path

from itwire import outputs

outputs.ROOT = Path(sys.argv[1])
folder, when = Path(sys.argv[2]), sys.argv[3]
rename = os.rename


def die(*args):
    os.kill(os.getpid(), signal.SIGKILL)


def rename_then_die(source, target):
    rename(source, target)
    if Path(source) == folder:
        die()


if when == "before the swap":
    outputs._exchange = die
if when == "between the renames":
    outputs._exchange = lambda first, second: False
    outputs.os.rename = rename_then_die
output = outputs.OutputSet(folder, "characterise", outputs.ROOT / "spec.toml", ("characterise",))
(output.path / "a.lib").write_text("library (killed) { }\\n")
if when == "while writing":
    die()
output.commit()
"""


def kill_a_run(checkout, folder, when):
    result = subprocess.run([sys.executable, "-c", KILLED, str(checkout), str(folder), when], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == -signal.SIGKILL, result.stderr


def fake_leftover(folder, note=None, manifest=None):
    folder.mkdir()
    (folder / "a.lib").write_text("")
    if manifest:
        (folder / "manifest.json").write_text(json.dumps({"stage": manifest}))
    if note is not None:
        os.close(outputs.claim(folder, note))
    return folder


def next_run(checkout, folder):
    """Open a new set of the stage on the folder, as the next run would, and leave it unwritten."""
    output = OutputSet(folder, "characterise", checkout / "spec.toml", ("characterise",))
    output.__exit__(KeyboardInterrupt, KeyboardInterrupt(), None)
    return output


@pytest.mark.parametrize("when", ["while writing", "before the swap"])
def test_next_run_removes_what_a_killed_run_left(checkout, tmp_path, when):
    make_set(checkout, tmp_path / "lib")
    before = snapshot(tmp_path / "lib")
    kill_a_run(checkout, tmp_path / "lib", when)
    [left] = tmp_path.glob(".lib.new-*")
    assert (left / outputs.LOCK).is_file()
    assert (left / "manifest.json").is_file() == (when == "before the swap")
    next_run(checkout, tmp_path / "lib")
    assert not left.exists()
    assert snapshot(tmp_path / "lib") == before
    outputs.require(tmp_path / "lib" / "a.lib", "characterise", "itwire characterise")


def test_swap_killed_between_its_renames_puts_the_old_set_back(checkout, tmp_path):
    make_set(checkout, tmp_path / "lib")
    (tmp_path / "lib" / "work" / "netlists").mkdir(parents=True)
    before = snapshot(tmp_path / "lib")
    kill_a_run(checkout, tmp_path / "lib", "between the renames")
    assert not (tmp_path / "lib").exists()
    assert len(list(tmp_path.glob(".lib.old-*"))) == 1
    next_run(checkout, tmp_path / "lib")
    assert snapshot(tmp_path / "lib") == before
    assert (tmp_path / "lib" / "work" / "netlists").is_dir()
    assert not list(tmp_path.glob(".lib.old-*")) + list(tmp_path.glob(".lib.new-*"))


def test_folder_of_a_live_run_is_kept(checkout, tmp_path):
    make_set(checkout, tmp_path / "lib")
    with pytest.raises(KeyboardInterrupt):
        with OutputSet(tmp_path / "lib", "characterise", checkout / "spec.toml", ("characterise",)) as live:
            (live.path / "a.lib").write_text("")
            next_run(checkout, tmp_path / "lib")
            assert (live.path / "a.lib").is_file()
            raise KeyboardInterrupt


@pytest.mark.parametrize("note, manifest, removed", [
    ("itwire characterise pid 1 on host\n", None, True),
    ("itwire characterise pid 1 on host\n", "characterise", True),
    ("", None, True),
    (None, None, True),
    (None, "characterise", True),
    ("itwire route pid 1 on host\n", None, False),
    (None, "route", False),
], ids=["killed while writing", "killed holding a set", "killed as it locked", "no lock", "swapped-out set",
        "killed run of another stage", "set of another stage"])
def test_leftover_is_removed_only_for_its_own_stage(checkout, tmp_path, note, manifest, removed):
    left = fake_leftover(tmp_path / ".lib.new-0badcafe", note, manifest)
    next_run(checkout, tmp_path / "lib")
    assert left.exists() != removed


@pytest.mark.parametrize("age, removed", [(outputs.EMPTY_SECONDS - 5, False), (outputs.EMPTY_SECONDS + 1, True)])
def test_empty_new_folder_without_a_lock_is_given_time(checkout, tmp_path, age, removed):
    left = tmp_path / ".lib.new-0badcafe"
    left.mkdir()
    os.utime(left, (time.time() - age, time.time() - age))
    next_run(checkout, tmp_path / "lib")
    assert left.exists() != removed


def test_lock_left_in_the_set_by_a_killed_swap_is_removed(checkout, tmp_path):
    make_set(checkout, tmp_path / "lib")
    os.close(outputs.claim(tmp_path / "lib", "itwire characterise pid 1 on host\n"))
    next_run(checkout, tmp_path / "lib")
    assert not (tmp_path / "lib" / outputs.LOCK).exists()


def test_lock_is_no_part_of_a_set(checkout, tmp_path):
    make_set(checkout, tmp_path / "lib")
    make_set(checkout, tmp_path / "lib", "library (b) { }\n")
    assert sorted(p.name for p in (tmp_path / "lib").iterdir()) == ["a.lib", "manifest.json"]
    assert set(json.loads((tmp_path / "lib" / "manifest.json").read_text())["files"]) == {"a.lib"}
    next_run(checkout, tmp_path / "lib")
    assert not (tmp_path / "lib.failed" / outputs.LOCK).exists()


# FILE ERRORS
def test_parent_that_cannot_be_written_fails(checkout, tmp_path, monkeypatch):
    make_set(checkout, tmp_path / "lib")
    before = snapshot(tmp_path / "lib")
    real = os.mkdir

    def read_only(path, *args, **keywords):
        if Path(path).parent == tmp_path:
            raise OSError(errno.EROFS, os.strerror(errno.EROFS), str(path))
        return real(path, *args, **keywords)
    monkeypatch.setattr(os, "mkdir", read_only)
    with pytest.raises(SetError, match=f"cannot make a new set in {tmp_path}: Read-only file system"):
        OutputSet(tmp_path / "lib", "characterise", checkout / "spec.toml", ("characterise",))
    assert snapshot(tmp_path / "lib") == before
    assert not list(tmp_path.glob(".lib.new-*"))


@pytest.mark.parametrize("code, named, why", [
    (errno.EFBIG, None, "cannot write the new set of {lib}: File too large"),
    (errno.ENOSPC, "a.lib", "cannot write {failed}/a.lib: No space left on device"),
    (errno.ENOENT, "/nowhere/cells.toml", "/nowhere/cells.toml: No such file or directory"),
], ids=["file size limit", "full disk", "missing input"])
def test_file_error_inside_a_set_is_one_line(checkout, tmp_path, code, named, why):
    make_set(checkout, tmp_path / "lib")
    before = snapshot(tmp_path / "lib")
    expected = why.format(lib=tmp_path / "lib", failed=tmp_path / "lib.failed")
    with pytest.raises(SetError) as caught:
        with OutputSet(tmp_path / "lib", "characterise", checkout / "spec.toml", ("characterise",)) as output:
            name = str(output.path / named) if named == "a.lib" else named
            raise OSError(code, os.strerror(code), *([name] if name else []))
    assert str(caught.value) == f"{expected}; {tmp_path / 'lib'} is kept as it was"
    assert snapshot(tmp_path / "lib") == before
