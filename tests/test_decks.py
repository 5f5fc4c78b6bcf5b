import pytest

from itwire.characterise.decks import DeckError, render

TEMPLATE = """itwire deck {cell}
VDD VDD 0 {vdd}
.control
tran 1p 100p 0 {tmax}
.endc
.end
"""


def write(folder, text):
    (folder / "deck.sp").write_text(text)
    return folder


def test_complete_fields_render(tmp_path):
    deck = render("deck.sp", {"cell": "INV", "vdd": 0.7, "tmax": "1p"}, folder=write(tmp_path, TEMPLATE))
    assert "tran 1p 100p 0 1p" in deck


def test_missing_field_fails(tmp_path):
    with pytest.raises(DeckError, match="tmax"):
        render("deck.sp", {"cell": "INV", "vdd": 0.7}, folder=write(tmp_path, TEMPLATE))


def test_unused_field_fails(tmp_path):
    with pytest.raises(DeckError, match="corner"):
        render("deck.sp", {"cell": "INV", "vdd": 0.7, "tmax": "1p", "corner": "tt"},
               folder=write(tmp_path, TEMPLATE))


@pytest.mark.parametrize("text", [
    TEMPLATE.replace("tran 1p 100p 0 {tmax}", "tran 1p 100p"),
    TEMPLATE.replace("tran 1p 100p 0 {tmax}", "tran 1p 100p 0"),
    "itwire deck {cell}\nVDD VDD 0 {vdd}\n.tran 1p 100p\n.end\n",
], ids=["tran", "tran with start", "netlist .tran"])
def test_tran_without_maximum_step_fails(tmp_path, text):
    with pytest.raises(DeckError, match="maximum step"):
        render("deck.sp", {"cell": "INV", "vdd": 0.7}, folder=write(tmp_path, text))
