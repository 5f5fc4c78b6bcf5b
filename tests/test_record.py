import json

import pytest

from itwire import cli, outputs, record
from itwire.record import RecordError

CELLS = ["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]
SPEC = '[characterise]\nkit = "asap7"\nflavour = "R"\ncells = ["INVx1", "BUFx2"]\ncorners = ["tt", "ss"]\n'
CONFIG = ('[[corner]]\nname = "tt"\nlib = ["build/central/R/tt.lib"]\n\n[[corner]]\nname = "ss"\n'
          'lib = ["build/central/R/ss.lib"]\n\n[library]\ncells = ["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]\n')
INPUTS = ["decks/arc.sp", "src/itwire/ngspice.py", "src/itwire/pool.py", "src/itwire/characterise/stage.py",
          "$PDK_ROOT/asap7/models/tt.pm"]
CELL_ROWS = "".join(f"cell:{cell}    not signed off\n" for cell in CELLS)
STALE_ROW = "stale:central_R    the deck templates changed after the recorded run\n"


class Checkout:
    """A small checkout with a characterise set of the central spec, its signoff run and a record of them."""

    def __init__(self, root, kit):
        self.root, self.kit = root, kit
        for name in INPUTS:
            self.write(name, f"* {name}\n")
        self.write("spec/central_R.toml", SPEC)
        self.write("signoff/central_R.toml", CONFIG)
        self.write("spec/ci.toml", SPEC)
        self.write("build/signoff.txt", "PASS  logic  4 of 4 items passed\nSIGNOFF PASS itwire: 8 passed\n")
        for corner in ("tt", "ss"):
            self.write(f"build/central/R/{corner}.lib", f"library (itwire_asap7_R_{corner}) {{ }}\n")
        self.manifest()
        self.signoff("PASS")

    def path(self, name):
        if name.startswith("$PDK_ROOT/"):
            return self.kit / name.removeprefix("$PDK_ROOT/")
        return self.root / name

    def write(self, name, text):
        self.path(name).parent.mkdir(parents=True, exist_ok=True)
        self.path(name).write_text(text)

    def libraries(self, prefix):
        return {f"{prefix}{corner}.lib": outputs.sha256_file(self.path(f"build/central/R/{corner}.lib"))
                for corner in ("tt", "ss")}

    def manifest(self, order=INPUTS, **changes):
        manifest = {"stage": "characterise", "spec": {"path": "spec/central_R.toml", "sections": ["characterise"]},
                    "inputs": {name: outputs.sha256_file(self.path(name)) for name in order},
                    "upstream": {}, "commit": "84e7373", "files": self.libraries(""), **changes}
        self.write("build/central/R/manifest.json", json.dumps(manifest))

    def signoff(self, verdict, failed=()):
        items = [{"name": f"{cell}/{corner}/delay/A", "status": "pass", "text": ""}
                 for cell in CELLS for corner in ("tt", "ss")]
        items += [{"name": name, "status": "fail", "text": "", "pending": "left out"} for name in failed]
        report = {"verdict": verdict, "not_run": [], "checks": {"arcs": {"status": "pass", "items": items}},
                  "inputs": self.libraries("build/central/R/")}
        self.write("build/signoff/central_R/report.json", json.dumps(report))
        self.write("build/central-signoff-R.txt", f"PASS  logic\nSIGNOFF {verdict} central_R: 3 passed\n")

    def record(self):
        arguments = ["record", "--flavour", "R", "--manifest", "build/central/R/manifest.json",
                     "--signoff-output", "build/central-signoff-R.txt",
                     "--signoff-report", "build/signoff/central_R/report.json",
                     "--spec", "spec/central_R.toml", "--config", "signoff/central_R.toml",
                     "--out", "reports/central-library.toml"]
        return cli.main([str(self.path(word)) if "/" in word else word for word in arguments])

    def verdict(self, pending, central="spec/central_R.toml"):
        self.write("signoff/pending", pending)
        arguments = ["verdict", "--signoff", "build/signoff.txt", "--pending", "signoff/pending",
                     "--spec", "spec/ci.toml", "--recorded", "reports/central-library.toml", "--central", central]
        return cli.main([str(self.path(word)) if "/" in word else word for word in arguments]) == 0


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    monkeypatch.setattr(outputs, "ROOT", tmp_path / "checkout")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return Checkout(tmp_path / "checkout", tmp_path / "pdk")


def recorded_run(checkout):
    assert checkout.record() == 0
    runs = record.read(checkout.path("reports/central-library.toml"))
    assert len(runs) == 1
    return runs[0]


# SIGN-OFF HASH
def test_unchanged_inputs_pass(checkout, capsys):
    run = recorded_run(checkout)
    assert record.staleness(run) is None
    assert run["signed_off"] == [f"{cell}/{corner}" for cell in CELLS for corner in ("tt", "ss")]
    assert checkout.verdict("")
    assert "2 of 2 central cells signed off" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["decks/arc.sp", "src/itwire/ngspice.py", "$PDK_ROOT/asap7/models/tt.pm"],
                         ids=["deck template", "measurement code", "kit model"])
def test_changed_input_makes_the_record_stale(checkout, capsys, name):
    recorded_run(checkout)
    text = checkout.path(name).read_bytes()
    checkout.path(name).write_bytes(text[:-1] + b"\r")
    assert not checkout.verdict(CELL_ROWS)
    assert f"stale ({name} changed); add the row stale:central_R" in capsys.readouterr().out
    assert checkout.verdict(STALE_ROW + CELL_ROWS)


def test_stale_record_needs_its_cell_rows(checkout, capsys):
    recorded_run(checkout)
    checkout.write("decks/arc.sp", "* another deck\n")
    assert not checkout.verdict(STALE_ROW)
    assert "INVx1_ASAP7_75t_R is not signed off at tt, ss" in capsys.readouterr().out


@pytest.mark.parametrize("order", [INPUTS, INPUTS[::-1]], ids=["sorted", "reversed"])
def test_first_changed_path_is_named(checkout, order):
    checkout.manifest(order)
    run = recorded_run(checkout)
    checkout.write("src/itwire/ngspice.py", "* changed\n")
    checkout.write("decks/arc.sp", "* changed\n")
    assert record.staleness(run) == "decks/arc.sp changed"


def test_stale_row_on_a_current_record_fails(checkout, capsys):
    recorded_run(checkout)
    assert not checkout.verdict(STALE_ROW)
    assert "stale:central_R is pending, but the recorded sign-off of flavour R is current" in capsys.readouterr().out


def test_stale_row_without_a_record_fails(checkout, capsys):
    recorded_run(checkout)
    assert not checkout.verdict("stale:central_SL    the deck templates changed\n")
    assert "the record holds no such sign-off" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["src/itwire/pool.py", "src/itwire/characterise/stage.py"])
def test_job_control_keeps_the_record_current(checkout, name):
    run = recorded_run(checkout)
    assert name not in run["inputs"]
    checkout.write(name, "* another schedule\n")
    assert record.staleness(run) is None
    assert checkout.verdict("")


def test_missing_input_is_stale_and_named(checkout, capsys):
    recorded_run(checkout)
    checkout.path("$PDK_ROOT/asap7/models/tt.pm").unlink()
    assert not checkout.verdict(CELL_ROWS)
    assert "$PDK_ROOT/asap7/models/tt.pm cannot be read today" in capsys.readouterr().out
    assert checkout.verdict(STALE_ROW + CELL_ROWS)


# SIGNED-OFF CELLS
@pytest.mark.parametrize("failed, signed", [
    (["INVx1_ASAP7_75t_R/ss/present"], ["INVx1_ASAP7_75t_R/tt", "BUFx2_ASAP7_75t_R/tt", "BUFx2_ASAP7_75t_R/ss"]),
    (["ss/opensta"], ["INVx1_ASAP7_75t_R/tt", "BUFx2_ASAP7_75t_R/tt"]),
    (["run"], []),
], ids=["cell-corner", "corner", "no cell-corner"])
def test_open_run_signs_off_what_no_failed_item_names(checkout, failed, signed):
    checkout.signoff("OPEN", failed)
    assert recorded_run(checkout)["signed_off"] == signed


@pytest.mark.parametrize("verdict, failed, signed", [
    ("FAIL", ["BUFx2_ASAP7_75t_R/tt/delay/A"],
     ["INVx1_ASAP7_75t_R/tt", "INVx1_ASAP7_75t_R/ss", "BUFx2_ASAP7_75t_R/ss"]),
    ("PARTIAL", [], []),
])
def test_run_that_did_not_pass(checkout, verdict, failed, signed):
    checkout.signoff(verdict, failed)
    assert recorded_run(checkout)["signed_off"] == signed


def test_cell_rows_follow_the_signed_off_cells(checkout, capsys):
    checkout.signoff("OPEN", ["INVx1_ASAP7_75t_R/ss/present"])
    recorded_run(checkout)
    assert checkout.verdict("cell:INVx1_ASAP7_75t_R    left out at ss\n")
    assert not checkout.verdict("")
    assert "INVx1_ASAP7_75t_R is not signed off at ss" in capsys.readouterr().out
    assert not checkout.verdict(CELL_ROWS)
    assert "BUFx2_ASAP7_75t_R is signed off at tt, ss in a current record" in capsys.readouterr().out


# RECORD FILE
def test_record_replaces_the_run_of_its_flavour(checkout):
    recorded_run(checkout)
    checkout.signoff("OPEN", ["run"])
    assert recorded_run(checkout)["signed_off"] == []
    text = checkout.path("reports/central-library.toml").read_text()
    assert text.startswith("# Generated by itwire record")


@pytest.mark.parametrize("change", [
    lambda text: None,
    lambda text: "[[run",
    lambda text: text.split("[run.inputs]")[0],
    lambda text: text.replace('"decks/arc.sp" = "', '"decks/arc.sp" = "0'),
], ids=["missing", "garbled", "no inputs", "inputs not of their hash"])
def test_unreadable_record_fails(checkout, capsys, change):
    recorded_run(checkout)
    path = checkout.path("reports/central-library.toml")
    text = change(path.read_text())
    path.unlink() if text is None else path.write_text(text)
    assert not checkout.verdict("")
    assert "central-library.toml" in capsys.readouterr().out


@pytest.mark.parametrize("change, why", [
    (lambda checkout: checkout.path("build/central/R/manifest.json").unlink(), "cannot read manifest"),
    (lambda checkout: checkout.write("build/central/R/manifest.json", '{"stage": "characterise", '), "is no manifest"),
    (lambda checkout: checkout.manifest(inputs={}), "lacks its inputs"),
    (lambda checkout: checkout.write("build/central-signoff-R.txt", "PASS  logic\n"), "verdict line"),
    (lambda checkout: checkout.write("build/signoff/central_R/report.json", '{"verdict": "PASS"}'), "no checks"),
    (lambda checkout: checkout.write("build/central/R/tt.lib", "library (b) { }\n") or checkout.manifest(),
     "is not the one that"),
    (lambda checkout: checkout.write("build/central-signoff-R.txt", "SIGNOFF OPEN central_R\n"),
     "its report says PASS"),
], ids=["missing manifest", "garbled manifest", "manifest without inputs", "no verdict line", "report without checks",
        "another Liberty", "another run's output"])
def test_bad_run_is_not_recorded(checkout, capsys, change, why):
    change(checkout)
    assert checkout.record() == 1
    error = capsys.readouterr().err
    assert why in error and error.count("\n") == 1
    assert not checkout.path("reports/central-library.toml").exists()


def test_hash_is_over_sorted_path_lines():
    table = {"b.sp": "2", "a.sp": "1"}
    assert record.inputs_hash(table) == record.inputs_hash(dict(reversed(table.items())))
    assert record.inputs_hash(table) != record.inputs_hash({"a.sp": "1", "b.sp": "3"})
    with pytest.raises(RecordError, match="missing record"):
        record.read("nowhere.toml")


def test_record_of_another_spec_fails(checkout, capsys):
    recorded_run(checkout)
    checkout.path("spec/central_R.toml").rename(checkout.path("spec/other_R.toml"))
    assert not checkout.verdict("", "spec/other_R.toml")
    assert "is of spec/central_R.toml, not of spec/other_R.toml" in capsys.readouterr().out
