"""The generator of waveform.SHAPE: a kit gate's output edge into a capacitor, run in ngspice and normalised.

Not an input of the characterise stage: only the SHAPE that it wrote is. tests/test_waveform.py runs it again and
holds SHAPE to it.
"""
import subprocess
import tempfile
from pathlib import Path

import numpy

from . import decks

DRIVER = "INVx1"
FLAVOUR = "R"
CORNER = "tt"
INPUT_SLEW_PS = 20.0
LOAD_FF = 2.0
SHARES = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)


class EdgeError(Exception):
    pass


def crossing_times(times, shares, wanted):
    """The first time each wanted share is reached on a rising edge, interpolated between samples."""
    times, shares = numpy.asarray(times, float), numpy.asarray(shares, float)
    found = []
    for share in wanted:
        above = numpy.nonzero(shares >= share)[0]
        if not len(above) or above[0] == 0:
            raise EdgeError(f"the edge does not cross {share} of its swing after its start")
        i = above[0]
        found.append(times[i - 1] + (share - shares[i - 1]) * (times[i] - times[i - 1]) / (shares[i] - shares[i - 1]))
    return found


def normalise(times, shares):
    """(share, time after the 10 % point over the 10 to 90 % time) at SHARES, for a rising edge in share of swing."""
    crossed = dict(zip(SHARES, crossing_times(times, shares, SHARES)))
    span = crossed[0.9] - crossed[0.1]
    if span <= 0:
        raise EdgeError("the edge's 90 % point does not follow its 10 % point")
    return [(share, (crossed[share] - crossed[0.1]) / span) for share in SHARES]


def extended(measured):
    """The rows of SHAPE: the measured points, and the rails on the lines through the two points beside them."""
    (s1, t1), (s2, t2) = measured[0], measured[1]
    (s8, t8), (s9, t9) = measured[-2], measured[-1]
    start = t1 - (t2 - t1) * s1 / (s2 - s1)
    end = t9 + (t9 - t8) * (1.0 - s9) / (s9 - s8)
    return [(0.0, start), *measured, (1.0, end)]


def shape(folder=None):
    """Run the edge in ngspice, rising and falling; the mean of the two normalised edges, extended to the rails."""
    from ..kits import asap7
    corner = asap7.corner(CORNER)
    vdd = corner.vdd
    cell = asap7.cell_name(DRIVER, FLAVOUR)
    ports = " ".join({"A": "IN", "Y": "OUT"}.get(p, p) for p in asap7.cell_ports(cell))
    ramp = INPUT_SLEW_PS / 0.8  # a straight ramp whose 10 to 90 % time is INPUT_SLEW_PS
    found = []
    for edge, (start, end) in (("rise", (vdd, 0.0)), ("fall", (0.0, vdd))):  # the input falls for a rising output
        deck = decks.render("driver_edge.sp", {
            "cell": cell, "corner": CORNER, "edge": edge, "models": asap7.model_path(corner),
            "netlist": asap7.cell_netlist(cell), "temp": corner.temp, "vdd": vdd, "input_slew_ps": f"{INPUT_SLEW_PS:g}",
            "load_ff": f"{LOAD_FF:g}", "v_start": start, "v_end": end, "t0": "50p", "t1": f"{50 + ramp:.6g}p",
            "ports": ports})
        where = Path(folder or tempfile.mkdtemp()) / edge
        where.mkdir(parents=True, exist_ok=True)
        (where / "edge.sp").write_text(deck)
        (where / ".spiceinit").write_text(asap7.spiceinit())
        result = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=where, capture_output=True, text=True, timeout=300)
        if result.returncode or not (where / "edge.txt").is_file():
            raise EdgeError(f"ngspice failed on the driver edge ({edge}):\n{result.stdout[-2000:]}{result.stderr}")
        times, volts = numpy.loadtxt(where / "edge.txt", unpack=True)
        shares = volts / vdd if edge == "rise" else 1.0 - volts / vdd
        if abs(shares[-1] - 1.0) > 0.01:
            raise EdgeError(f"the driver edge ({edge}) ends at {shares[-1]:.3f} of its swing")
        found.append(normalise(times, shares))
    return extended([(share, (a + b) / 2) for (share, a), (_, b) in zip(*found)])


if __name__ == "__main__":
    for share, tau in shape():
        print(f"    ({share}, {tau:.3f}),")
