import pytest

from itwire import cli
from itwire.verdict import VerdictError, judge, left_out, read_pending

OPEN = "PASS  logic        7 of 7 items passed, 40 s\nSIGNOFF OPEN itwire (not signed off): 8 passed; open: liberty\n"
PROJECT = "stage:race    the race stage is not built yet\ncell:INVx3_ASAP7_75t_R    not characterised yet\n"
LEFT_OUT = "itwire:liberty:INVx1_ASAP7_75t_R/ss/present    the ss run does not settle at the last load\n"
SPEC = '[characterise]\nkit = "asap7"\nflavour = "R"\ncells = ["INVx1"]\ncorners = ["tt", "ss"]\n'
OMIT = '\n[[characterise.omit]]\ncell = "INVx1"\ncorner = "ss"\nreason = "the ss run does not settle"\n'


@pytest.fixture
def files(tmp_path):
    def write(pending, spec=SPEC + OMIT):
        (tmp_path / "pending").write_text(pending)
        (tmp_path / "ci.toml").write_text(spec)
        return read_pending(tmp_path / "pending"), left_out(tmp_path / "ci.toml")
    return write


def test_pass(files):
    assert judge("SIGNOFF PASS itwire: 9 passed\n", *files(PROJECT), "itwire")[0]


def test_open_with_tool_row(files):
    row = "itwire:liberty:INVx1_ASAP7_75t_R/tt/pins    tool: OpenSTA warns on a pin it reads\n"
    rows, omitted = files(PROJECT + row)
    assert judge(OPEN, rows, omitted, "itwire")[0]


def test_open_with_omitted_cell(files):
    assert judge(OPEN, *files(PROJECT + LEFT_OUT), "itwire")[0]


def test_left_out_cell_without_omit_entry_fails(files):
    passed, why = judge(OPEN, *files(PROJECT + LEFT_OUT, SPEC), "itwire")
    assert not passed and "no omit entry" in why


@pytest.mark.parametrize("row", ["itwire:arcs:INVx1_ASAP7_75t_R/tt/A->Y/cell_rise    tool: ngspice differs here",
                                 "itwire:arcs:INVx1_ASAP7_75t_R/tt/A->Y/cell_rise    3.1 ps (6 %) off",
                                 "itwire:reference:tt    tool: the kit's table is read wrong",
                                 "itwire:reference:tt    the median is 31 % against the kit"])
def test_open_accuracy_row_fails(files, row):
    assert not judge(OPEN, *files(PROJECT + row + "\n"), "itwire")[0]


def test_open_other_signoff_row_fails(files):
    rows, omitted = files(PROJECT + "itwire:liberty:INVx1_ASAP7_75t_R/tt/pins    a pin is missing its capacitance\n")
    assert not judge(OPEN, rows, omitted, "itwire")[0]


def test_open_with_project_rows_only(files):
    assert judge(OPEN, *files("# not built yet\n\n" + PROJECT), "itwire")[0]


@pytest.mark.parametrize("last", ["SIGNOFF FAIL itwire (not signed off): 7 passed; failed: arcs",
                                  "SIGNOFF ERROR", "SIGNOFF PARTIAL itwire (not signed off): 2 passed", ""])
def test_other_endings_fail(files, last):
    assert not judge("PASS  logic\n" + last, *files(PROJECT), "itwire")[0]


def test_empty_or_missing_output_fails(files, tmp_path, capsys):
    assert not judge("", *files(PROJECT), "itwire")[0]
    arguments = ["verdict", "--pending", str(tmp_path / "pending"), "--spec", str(tmp_path / "ci.toml")]
    assert cli.main(arguments + ["--signoff", str(tmp_path / "missing.txt")]) == 1
    assert "missing.txt" in capsys.readouterr().out


@pytest.mark.parametrize("row", ["itwire:arcs", "<<<<<<< HEAD", "    continued reason of the row above"])
def test_garbled_row_fails(files, row):
    with pytest.raises(VerdictError):
        files(PROJECT + row + "\n")
