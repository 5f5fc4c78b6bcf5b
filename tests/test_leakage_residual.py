import re
import subprocess

import pytest

from itwire.kits import asap7

# The leakage measure takes VDD's current from KCL because the solved VDD branch current of BUFx2 at tt
# with A low carries a residual across the kit's 1e-5 ohm pin-network resistors. These runs show the residual
# on the kit's own netlist, and that it goes under the resistor floor of the netlist as characterised (0.01 ohm)
# and with every resistor below 1 ohm raised to 1 ohm, while the VSS current stays.
DECK = """itwire leakage residual BUFx2 tt A low
.include "{models}"
.include "{netlist}"
.temp 25
.options klu vntol=1e-9
.nodeset v(Y)=0
VDD VDD 0 0.7
VSS VSS 0 0
VA A 0 0
XDUT VSS VDD A Y BUFx2_ASAP7_75t_R
.control
op
print vdd#branch vss#branch va#branch
.endc
.end
"""


def raise_small_resistors(text):
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "rR" and float(fields[3]) < 1.0:
            fields[3] = "1"
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def branch_currents(folder, netlist_text):
    folder.mkdir()
    (folder / "cell.sp").write_text(netlist_text)
    (folder / ".spiceinit").write_text(asap7.spiceinit())
    deck = DECK.format(models=asap7.model_path(asap7.corner("tt")), netlist=folder / "cell.sp")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=True)
    values = dict(re.findall(r"^(\w+)#branch = (\S+)$", result.stdout, re.M))
    assert set(values) == {"vdd", "vss", "va"}, result.stdout[-2000:]
    return {name: float(value) for name, value in values.items()}


def test_vdd_branch_residual_comes_from_sub_ohm_resistors(tmp_path, monkeypatch):
    floored = asap7.cell_netlist("BUFx2_ASAP7_75t_R")
    monkeypatch.setattr(asap7, "RESISTOR_FLOOR_OHM", 0.0)
    monkeypatch.setattr(asap7, "_NETLIST_CACHE", {})
    text = asap7.cell_netlist("BUFx2_ASAP7_75t_R")
    kit = branch_currents(tmp_path / "kit", text)
    at_floor = branch_currents(tmp_path / "floor", floored)
    raised = branch_currents(tmp_path / "raised", raise_small_resistors(text))

    assert abs(sum(kit.values())) > 10e-12
    assert abs(sum(at_floor.values())) < 1e-12
    assert abs(sum(raised.values())) < 1e-12
    assert kit["vss"] == pytest.approx(raised["vss"], rel=1e-3)
    assert kit["vss"] == pytest.approx(at_floor["vss"], rel=1e-3)
