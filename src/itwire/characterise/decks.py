import re
import string
from pathlib import Path


class DeckError(Exception):
    pass


def decks_dir():
    folder = Path(__file__).resolve().parents[3] / "decks"
    if not folder.is_dir():
        raise DeckError(f"no deck templates at {folder}; install itwire from its checkout with pip install -e")
    return folder


def render(template, fields, folder=None):
    """Fill a deck template's {name} fields; every field must be given and every given name used."""
    path = Path(folder or decks_dir()) / template
    if not path.is_file():
        raise DeckError(f"missing deck template {path}")
    text = path.read_text()
    names = {name for _, name, _, _ in string.Formatter().parse(text) if name}
    missing = sorted(names - set(fields))
    if missing:
        raise DeckError(f"{path}: no value for field {', '.join(missing)}")
    unused = sorted(set(fields) - names)
    if unused:
        raise DeckError(f"{path}: template has no field {', '.join(unused)}")
    deck = text.format(**{name: str(value) for name, value in fields.items()})
    if not deck.split("\n", 1)[0].strip():
        raise DeckError(f"{path}: the deck has no title line")
    tran = [line for line in deck.splitlines() if re.match(r"\s*\.?tran\s", line, re.I)]
    for line in tran:
        if len(line.split()) < 5:
            raise DeckError(f"{path}: .tran without its maximum step: {line.strip()}")
    return deck


def spice_number(value, unit=""):
    return f"{value:.6g}{unit}"
