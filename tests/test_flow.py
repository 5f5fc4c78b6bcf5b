import os
from pathlib import Path

import pytest

from itwire import cli, flow

ROOT = Path(__file__).parents[1]


def fake_signoff(tmp_path, monkeypatch, last="SIGNOFF PASS itwire: 9 passed", status=0):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text(f"#!/bin/sh\necho \"PASS  logic\"\necho \"{last}\"\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


def recording(fail_at=None, status=1):
    calls = []

    def main(command):
        calls.append(command)
        return status if command[0] == fail_at else 0
    return calls, main


def test_every_step_in_order(tmp_path, monkeypatch):
    # the sets go to a folder of the test's own, which the spec does not name
    fake_signoff(tmp_path, monkeypatch)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(flow, "check_out", lambda *names: None)
    out = tmp_path / "build"
    (out / "lib").mkdir(parents=True)
    (out / "lib" / "itwire_asap7_R_tt.lib").write_text("")
    calls, main = recording()
    assert flow.run("spec/ci.toml", str(out), 2, "cache", "signoff/itwire.toml", "signoff/pending", main,
                    log=lambda text: None) == 0
    assert [call[0] for call in calls] == ["characterise", "map", "route", "extract", "reduce", "race", "search",
                                           "verdict"]
    assert calls[0] == ["characterise", "--spec", "spec/ci.toml", "--out", f"{out}/lib", "--jobs", "2", "--cache",
                        "cache"]
    assert calls[1] == ["map", "--out", f"{out}/map", f"{out}/lib/itwire_asap7_R_tt.lib"]
    assert calls[3][calls[3].index("--nets") + 1] == f"{out}/nets"
    assert calls[-1][calls[-1].index("--signoff") + 1] == f"{out}/signoff.txt"
    assert (out / "signoff.txt").read_text().endswith("SIGNOFF PASS itwire: 9 passed\n")


@pytest.mark.parametrize("step", ["characterise", "route", "race", "search"])
def test_first_failing_step_ends_the_flow(tmp_path, monkeypatch, capsys, step):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(flow, "check_out", lambda *names: None)
    calls, main = recording(fail_at=step)
    assert flow.run("spec/ci.toml", str(tmp_path), None, None, "signoff/itwire.toml", "signoff/pending", main,
                    log=lambda text: None) == 1
    assert calls[-1][0] == step
    error = capsys.readouterr().err.strip()
    assert error == f"itwire flow: {step} failed with exit status 1; the steps after it did not run"


def test_interrupted_step_ends_the_flow_quietly(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(flow, "check_out", lambda *names: None)
    calls, main = recording(fail_at="reduce", status=130)
    assert flow.run("spec/ci.toml", str(tmp_path), None, None, "signoff/itwire.toml", "signoff/pending", main,
                    log=lambda text: None) == 130
    assert calls[-1][0] == "reduce" and not capsys.readouterr().err


def test_failed_signoff_ends_the_flow(tmp_path, monkeypatch, capsys):
    fake_signoff(tmp_path, monkeypatch, "SIGNOFF FAIL itwire: 1 failed", 1)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(flow, "check_out", lambda *names: None)
    calls, main = recording()
    assert flow.run("spec/ci.toml", str(tmp_path / "build"), None, None, "signoff/itwire.toml",
                    "signoff/pending", main, log=lambda text: None) == 1
    assert calls[-1][0] == "search"
    assert "signoff failed with exit status 1" in capsys.readouterr().err


def test_out_that_the_spec_does_not_name_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["flow", "--out", str(tmp_path / "elsewhere")]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert "spec/ci.toml: [route] liberty reads build/lib/itwire_asap7_R_ss.lib" in error
    assert not (tmp_path / "elsewhere").exists()


def test_configuration_that_reads_another_liberty_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    config = tmp_path / "other.toml"
    config.write_text('[[corner]]\nname = "tt"\nlib = ["lib/itwire_asap7_R_tt.lib"]\n')
    assert cli.main(["flow", "--config", str(config)]) == 1
    assert "[[corner]] tt reads lib/itwire_asap7_R_tt.lib" in capsys.readouterr().err
