import json
import shutil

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
