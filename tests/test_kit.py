import pytest

from itwire import kits
from itwire.kits import KitError, asap7

INVERTER = "INVx1_ASAP7_75t_R"


# ENVIRONMENT
def test_missing_pdk_root_names_the_variable(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        asap7.cell_netlist(INVERTER)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        kits.load("nokit")


# NETLIST
def test_cell_missing_from_netlist_is_named():
    with pytest.raises(KitError, match="NOCELLx1_ASAP7_75t_R"):
        asap7.cell_netlist("NOCELLx1_ASAP7_75t_R")


@pytest.mark.parametrize("case, line", [("garbled_resistor.sp", 9), ("stray_element.sp", 3)])
def test_bad_netlist_line_names_file_and_line(cases, case, line):
    path = cases / case
    with pytest.raises(KitError) as raised:
        asap7.cell_netlist("GOOD_INV", path)
    assert f"{path}:{line}:" in str(raised.value)


def test_inverter_devices_are_fixed_up():
    text = asap7.cell_netlist(INVERTER)
    devices = [line.split() for line in text.splitlines()
               if len(line.split()) > 5 and line.split()[5] in ("nmos_rvt", "pmos_rvt")]
    assert len(devices) == 2
    assert not any(line[:1] in ("M", "m") for line in text.splitlines())
    for fields in devices:
        assert fields[0].startswith("NM")
        assert not any(field.upper().startswith("W=") for field in fields)
        assert "nfin=3" in fields


def test_inverter_ports():
    assert asap7.cell_ports(INVERTER) == ["VSS", "VDD", "A", "Y"]


# LEF
def test_inverter_area_from_lef():
    assert asap7.cell_area(INVERTER) == pytest.approx(0.162 * 0.27, abs=1e-9)


# RESISTOR FLOOR
def test_resistors_below_the_floor_are_raised(cases):
    lines = asap7.cell_netlist("FLOOR_INV", cases / "floor_resistors.sp").splitlines()
    values = {line.split()[0]: line.split()[3] for line in lines if line.startswith("R")}
    # 1e-5 ohm, 0.00999 ohm and 5 milliohm are raised; 0.0308642 ohm, the floor itself, 15 milliohm and 2 kohm stay
    assert values == {"R0": "0.01", "R1": "0.0308642", "R2": "0.01", "R3": "0.01", "R4": "0.01", "R5": "15m",
                      "R6": "2k"}


def test_kit_netlist_has_no_resistor_below_the_floor():
    text = asap7.cell_netlist("BUFx2_ASAP7_75t_R")
    values = [asap7.value(line.split()[3]) for line in text.splitlines() if line[:1] in ("R", "r")]
    assert min(values) == asap7.RESISTOR_FLOOR_OHM
    assert "0.0308642" in text


@pytest.mark.parametrize("text", ["1e-5x", "ohm", ""])
def test_garbled_value_fails(text):
    with pytest.raises(KitError, match="not a SPICE number"):
        asap7.value(text)
