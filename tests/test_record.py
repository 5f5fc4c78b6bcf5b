import json

import pytest

from itwire import cli, outputs, record
from itwire.record import RecordError

CELLS = ["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]
SPEC = '[characterise]\nkit = "asap7"\nflavour = "R"\ncells = ["INVx1", "BUFx2"]\ncorners = ["tt", "ss"]\n'
OMIT = '\n[[characterise.omit]]\ncell = "INVx1"\ncorner = "ss"\nreason = "the ss run does not settle"\n'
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
        self.write("spec/central_R.toml", SPEC + OMIT)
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

    def signoff(self, verdict, failed=(), check="liberty", pending="left out"):
        items = [{"name": f"{cell}/{corner}/delay/A", "status": "pass", "text": ""}
                 for cell in CELLS for corner in ("tt", "ss")]
        checks = {"arcs": {"status": "pass", "items": items}}
        if failed:
            missed = checks.setdefault(check, {"items": []})
            missed["status"] = "open" if verdict == "OPEN" else "fail"
            missed["items"] = missed["items"] + [{"name": name, "status": "fail", "text": ""} | (
                {"pending": pending} if pending else {}) for name in failed]
        not_run = ["goals"] if verdict == "PARTIAL" else []
        report = {"verdict": verdict, "not_run": not_run, "checks": checks,
                  "inputs": self.libraries("build/central/R/")}
        self.write("build/signoff/central_R/report.json", json.dumps(report))

        # the last line as signoff prints it
        parts = [f"{len(checks) - bool(failed)} passed"]
        parts += [f"{words}: {check}" for words, shown in (("failed", verdict == "FAIL"), ("open", verdict == "OPEN"))
                  if shown and failed]
        parts += [f"not run: {', '.join(not_run)}"] if not_run else []
        line = f"SIGNOFF {verdict} central_R{'' if verdict == 'PASS' else ' (not signed off)'}: {'; '.join(parts)}"
        self.write("build/central-signoff-R.txt", f"PASS  logic\n{line}\n")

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
def refused(checkout, capsys, why):
    """Record the run in place, and check that it is refused in one line with the record left as it was."""
    path = checkout.path("reports/central-library.toml")
    before = path.read_bytes() if path.exists() else None
    assert checkout.record() == 2
    error = capsys.readouterr().err
    assert why in error and error.count("\n") == 1
    assert (path.read_bytes() if path.exists() else None) == before


def test_open_run_signs_off_all_but_its_left_out_cell_corners(checkout):
    checkout.signoff("OPEN", ["INVx1_ASAP7_75t_R/ss/present"])
    assert recorded_run(checkout)["signed_off"] == ["INVx1_ASAP7_75t_R/tt", "BUFx2_ASAP7_75t_R/tt",
                                                    "BUFx2_ASAP7_75t_R/ss"]


@pytest.mark.parametrize("verdict, failed, check", [
    ("FAIL", ["BUFx2_ASAP7_75t_R/tt/delay/A"], "arcs"),
    ("FAIL", ["INVx1_ASAP7_75t_R/ss/present"], "liberty"),
    ("PARTIAL", [], "liberty"),
], ids=["FAIL with clean cells", "FAIL on a left-out cell-corner", "PARTIAL"])
def test_run_that_did_not_pass_is_refused(checkout, capsys, verdict, failed, check):
    recorded_run(checkout)
    checkout.signoff(verdict, failed, check)
    refused(checkout, capsys, f"ends with SIGNOFF {verdict}; only PASS, or OPEN on left-out cell-corners")
    assert checkout.verdict("")


@pytest.mark.parametrize("word, signed", [
    ("PASS", ["INVx1_ASAP7_75t_R/tt", "INVx1_ASAP7_75t_R/ss", "BUFx2_ASAP7_75t_R/tt", "BUFx2_ASAP7_75t_R/ss"]),
    ("OPEN", ["INVx1_ASAP7_75t_R/tt", "BUFx2_ASAP7_75t_R/tt", "BUFx2_ASAP7_75t_R/ss"]),
    ("FAIL", None),
    ("ERROR", None),
    ("PARTIAL", None),
])
def test_each_verdict_word(word, signed):
    failed = {"name": "INVx1_ASAP7_75t_R/ss/present", "status": "fail", "text": "", "pending": "left out"}
    checks = {"arcs": {"status": "pass", "items": [{"name": "BUFx2_ASAP7_75t_R/tt/delay/A", "status": "pass"}]}}
    if word != "PASS":
        checks["liberty"] = {"status": "open" if word == "OPEN" else "fail", "items": [failed]}
    line = f"SIGNOFF {word} central_R: 1 passed" + ("; open: liberty" if word == "OPEN" else "")
    report = {"verdict": word, "not_run": [], "checks": checks}
    arguments = (line, report, CELLS, ["tt", "ss"], {("INVx1_ASAP7_75t_R", "ss")})
    if signed:
        assert record.signed_off(*arguments) == signed
    else:
        with pytest.raises(RecordError, match=f"ended SIGNOFF {word}; only PASS, or OPEN"):
            record.signed_off(*arguments)


def test_fail_run_with_a_clean_cell_writes_no_record(checkout, capsys):
    checkout.signoff("FAIL", ["BUFx2_ASAP7_75t_R/tt/delay/A"], "arcs")
    refused(checkout, capsys, "ends with SIGNOFF FAIL")
    assert not checkout.path("reports/central-library.toml").exists()


def test_error_over_a_recorded_pass_keeps_the_pass(checkout, capsys):
    recorded_run(checkout)
    checkout.path("build/signoff/central_R/report.json").unlink()
    checkout.write("build/central-signoff-R.txt", "SIGNOFF ERROR central_R: signoff/central_R.toml: unknown key\n")
    refused(checkout, capsys, "ends with SIGNOFF ERROR")
    assert checkout.verdict("")
    assert "2 of 2 central cells signed off" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "PASS  logic\n", "PASS  logic\nSIGNOFF MAYBE central_R: 3 passed\n",
                                  "SIGNOFF\n", "\xff\n"],
                         ids=["empty", "no verdict line", "unknown verdict", "no verdict", "not text"])
def test_garbled_output_is_refused(checkout, capsys, text):
    recorded_run(checkout)
    checkout.path("build/central-signoff-R.txt").write_bytes(text.encode("latin-1"))
    refused(checkout, capsys, "central-signoff-R.txt")


@pytest.mark.parametrize("failed, check, pending", [
    (["BUFx2_ASAP7_75t_R/tt/present"], "liberty", "left out"),
    (["INVx1_ASAP7_75t_R/tt/present"], "liberty", "left out"),
    (["INVx1_ASAP7_75t_R/ss/present", "BUFx2_ASAP7_75t_R/ss/present"], "liberty", "left out"),
    (["INVx1_ASAP7_75t_R/ss/pins"], "liberty", "left out"),
    (["INVx1_ASAP7_75t_R/ss/present"], "arcs", "left out"),
    (["ss/opensta"], "liberty", "left out"),
    (["run"], "liberty", "left out"),
    (["INVx1_ASAP7_75t_R/ss/present"], "liberty", None),
], ids=["cell-corner without omit entry", "omitted cell at another corner", "one of two without omit entry",
        "other liberty item", "presence in another check", "corner", "no cell-corner", "not pending"])
def test_open_run_with_another_open_item_is_refused(checkout, capsys, failed, check, pending):
    recorded_run(checkout)
    checkout.signoff("OPEN", failed, check, pending)
    refused(checkout, capsys, "under SIGNOFF OPEN, and is no cell-corner left out by an omit entry of the spec")


@pytest.mark.parametrize("change, why", [
    (lambda text: text.replace("; open: liberty", "; open: arcs"), "names arcs open, and its report liberty"),
    (lambda text: text.replace("; open: liberty", ""), "names no check open, and its report liberty"),
    (lambda text: text.replace("SIGNOFF OPEN", "SIGNOFF PASS"), "its report says OPEN"),
], ids=["another check open", "no open check", "PASS printed"])
def test_output_that_its_report_disagrees_with_is_refused(checkout, capsys, change, why):
    recorded_run(checkout)
    checkout.signoff("OPEN", ["INVx1_ASAP7_75t_R/ss/present"])
    path = checkout.path("build/central-signoff-R.txt")
    path.write_text(change(path.read_text()))
    refused(checkout, capsys, why)


@pytest.mark.parametrize("change, why", [
    (lambda report: report.update(not_run=["goals"]), "did not run goals"),
    (lambda report: report["checks"]["liberty"].update(status="error"), "its check liberty is error"),
    (lambda report: report["checks"].pop("liberty"), "names liberty open, and its report none"),
    (lambda report: report.update(not_run="goals"), "not_run is no list of checks"),
], ids=["checks not run", "check in error", "no open check", "garbled not_run"])
def test_report_that_disagrees_with_its_output_is_refused(checkout, capsys, change, why):
    recorded_run(checkout)
    checkout.signoff("OPEN", ["INVx1_ASAP7_75t_R/ss/present"])
    path = checkout.path("build/signoff/central_R/report.json")
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))
    refused(checkout, capsys, why)


# RECORDED VERDICTS
def rewrite(checkout, **changes):
    path = checkout.path("reports/central-library.toml")
    runs = record.read(path)
    runs[0].update(changes)
    path.write_text(record.dumps(runs))


@pytest.mark.parametrize("line", [
    "SIGNOFF FAIL central_R (not signed off): 3 passed; failed: arcs",
    "SIGNOFF ERROR central_R: signoff/central_R.toml: unknown key",
    "SIGNOFF PARTIAL central_R (not signed off): 2 passed; not run: goals",
    "SIGNOFF OPEN central_R (not signed off): 3 passed; open: arcs",
    "SIGNOFF OPEN central_R (not signed off): 2 passed; open: arcs, liberty",
    "SIGNOFF OPEN central_R (not signed off): 3 passed",
    "",
], ids=["FAIL", "ERROR", "PARTIAL", "open arcs", "open arcs and liberty", "no open check", "empty"])
def test_recorded_run_of_another_verdict_fails(checkout, capsys, line):
    recorded_run(checkout)
    rewrite(checkout, verdict=line)
    assert not checkout.verdict("")
    assert "the recorded sign-off of flavour R ended" in capsys.readouterr().out
    checkout.write("decks/arc.sp", "* another deck\n")
    assert not checkout.verdict(STALE_ROW + CELL_ROWS)
    assert "the recorded sign-off of flavour R ended" in capsys.readouterr().out


@pytest.mark.parametrize("left, passed", [
    ("INVx1_ASAP7_75t_R/ss", True),
    ("INVx1_ASAP7_75t_R/tt", False),
    ("BUFx2_ASAP7_75t_R/ss", False),
], ids=["omitted", "omitted cell at another corner", "not omitted"])
def test_recorded_open_run_leaves_out_only_omitted_cell_corners(checkout, capsys, left, passed):
    recorded_run(checkout)
    open_line = "SIGNOFF OPEN central_R (not signed off): 3 passed; open: liberty"
    rewrite(checkout, verdict=open_line, signed_off=[key for key in record.read(
        checkout.path("reports/central-library.toml"))[0]["signed_off"] if key != left])
    row = f"cell:{left.split('/')[0]}    left out\n"
    assert checkout.verdict(row) == passed
    if not passed:
        assert f"leaves {left} out, and no omit entry of spec/central_R.toml names it" in capsys.readouterr().out


def test_stale_open_run_is_judged_by_its_verdict_line(checkout):
    recorded_run(checkout)
    rewrite(checkout, verdict="SIGNOFF OPEN central_R (not signed off): 3 passed; open: liberty",
            signed_off=["INVx1_ASAP7_75t_R/ss", "BUFx2_ASAP7_75t_R/ss"])
    checkout.write("decks/arc.sp", "* another deck\n")
    assert checkout.verdict(STALE_ROW + CELL_ROWS)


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
    checkout.signoff("OPEN", ["INVx1_ASAP7_75t_R/ss/present"])
    assert "INVx1_ASAP7_75t_R/ss" not in recorded_run(checkout)["signed_off"]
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
    (lambda checkout: checkout.write("spec/central_R.toml", SPEC + OMIT.replace("the ss run does not settle", "")),
     "an omit entry needs a cell, a corner and a reason"),
    (lambda checkout: checkout.write("spec/central_R.toml", SPEC.replace("asap7", "nokit") + OMIT), "no kit 'nokit'"),
], ids=["missing manifest", "garbled manifest", "manifest without inputs", "no verdict line", "report without checks",
        "another Liberty", "another run's output", "omit entry without reason", "unknown kit"])
def test_bad_run_is_not_recorded(checkout, capsys, change, why):
    change(checkout)
    assert checkout.record() == 2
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
