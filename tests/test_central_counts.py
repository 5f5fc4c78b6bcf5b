"""The central library's counts, computed from its specs, and the places that state them (design review R4-5)."""
import re
import tomllib
from pathlib import Path

from itwire.characterise.function import parse, side_states
from itwire.flow import CENTRAL

ROOT = Path(__file__).parents[1]


def read(path):
    return tomllib.loads((ROOT / path).read_text())


def counts():
    """(cells a flavour, cell-corners, arc tables a flavour and corner), each the same in every central spec."""
    functions = read("spec/cells.toml")["cell"]
    found = set()
    for path in CENTRAL:
        section = read(path)["characterise"]
        tables = 0
        for short in section["cells"]:
            for output, text in functions[short].items():
                function = parse(text)
                tables += sum(2 * len(side_states(parse(text, function.inputs), pin)) for pin in function.inputs)
        found.add((len(section["cells"]), len(section["cells"]) * len(section["corners"]) * len(CENTRAL), tables))
    assert len(found) == 1, found
    return found.pop()


def test_central_counts_as_the_architecture_states_them():
    cells, cell_corners, tables = counts()
    text = (ROOT / "doc" / "architecture.md").read_text()
    stated = re.search(r"That is (\d+) cells a flavour, (\d+) cells, and (\d+) cell-corners, with (\d+) arc tables", text)
    assert stated, "the architecture no longer states the central counts"
    assert tuple(int(n) for n in stated.groups()) == (cells, cells * len(CENTRAL), cell_corners, tables)
    assert (cells, cell_corners, tables) == (21, 189, 126)


def test_signoff_configurations_name_the_spec_cells():
    for path in CENTRAL:
        spec = read(path)["characterise"]
        flavour = spec["flavour"]
        config = read(f"signoff/central_{flavour}.toml")
        assert config["library"]["cells"] == [f"{short}_ASAP7_75t_{flavour}" for short in spec["cells"]]
        assert [corner["name"] for corner in config["corner"]] == spec["corners"]
