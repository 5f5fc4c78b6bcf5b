import shutil
import types
from pathlib import Path

import pytest

from itwire import outputs
from itwire.kits import asap7

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def subcircuit_ports(name, netlist):
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise AssertionError(f"{netlist} has no .subckt {name}")


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def switch_kit():
    """Stand-in for the kit module that serves the switch cells under tests/cases."""
    return types.SimpleNamespace(
        NAME="nokit",
        UNITS=asap7.UNITS,
        SUPPLY_PINS=("VDD", "VSS"),
        DELAY_PCT=50.0,
        SLEW_LOW_PCT=10.0,
        SLEW_HIGH_PCT=90.0,
        corner=asap7.corner,
        cell_ports=subcircuit_ports,
        cell_netlist=lambda name, netlist: Path(netlist).read_text(),
        model_path=lambda corner: CASES / "empty.lib",
        spiceinit=lambda: "set num_threads=1\n",
    )


@pytest.fixture(scope="session")
def library_set(tmp_path_factory):
    """The committed Liberty samples as a characterise set, so that later stages accept them."""
    folder = tmp_path_factory.mktemp("sets") / "lib"
    with outputs.OutputSet(folder, "characterise", ROOT / "spec" / "ci.toml", ("characterise", "budget"),
                           [ROOT / "spec" / "cells.toml"]) as output:
        for path in sorted((ROOT / "lib").glob("*.lib")):
            shutil.copy(path, output.path)
        output.commit(note="the committed Liberty samples")
    return folder
