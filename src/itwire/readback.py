from . import corners
from .nets import rc

AGREE = 1e-4  # relative; SPEF values are written to six significant digits


def _share(first, second):
    return abs(first - second) / max(abs(first), abs(second), 1e-12)


def directions(nominal, found, corner, spec, where):
    """Each layer's total R and C against nominal: at H, C up and R down by the spec's factors; at L the reverse.

    nominal and found map a net to (resistors, capacitors). Vias stay nominal at every corner.
    """
    failures = []
    factors = corners.factors(corner, spec)
    if set(nominal) != set(found):
        return [f"{where}: nets {sorted(set(nominal) ^ set(found))} are not in both files"]
    for net in sorted(nominal):
        base = rc.totals(*nominal[net])
        here = rc.totals(*found[net])
        if set(base) != set(here):
            failures.append(f"{where}: net {net} has layers {sorted(here)} against {sorted(base)} at nominal")
            continue
        for layer, (r_nominal, c_nominal) in sorted(base.items()):
            r_found, c_found = here[layer]
            if layer == rc.VIA:
                if _share(r_found, r_nominal) > AGREE:
                    failures.append(f"{where}: net {net} via R {r_found:.6g} against {r_nominal:.6g} at nominal")
                continue
            if factors.get(layer) is None:
                failures.append(f"{where}: net {net} has wire on {layer}, which corner {corner} leaves out")
                continue
            letter = corners.state(corner, layer, spec)
            r_factor, c_factor = factors[layer]
            r_moves = r_found < r_nominal if letter == "H" else r_found > r_nominal
            c_moves = c_found > c_nominal if letter == "H" else c_found < c_nominal
            if not (r_moves and c_moves):
                failures.append(f"{where}: net {net} {layer} at {letter}: R {r_nominal:.6g} to {r_found:.6g}, "
                                f"C {c_nominal:.6g} to {c_found:.6g} kohm and fF; at H C must rise and R fall")
            elif _share(r_found, r_nominal * r_factor) > AGREE or _share(c_found, c_nominal * c_factor) > AGREE:
                failures.append(f"{where}: net {net} {layer} at {letter}: R and C moved by "
                                f"{r_found / r_nominal:.5f} and {c_found / c_nominal:.5f}, not by the spec's "
                                f"{r_factor} and {c_factor}")
    return failures


def agreement(first, second, where):
    """Two files of one design and corner hold the same R and C on every layer of every net."""
    failures = []
    if set(first) != set(second):
        return [f"{where}: nets {sorted(set(first) ^ set(second))} are not in both files"]
    for net in sorted(first):
        one, other = rc.totals(*first[net]), rc.totals(*second[net])
        for layer in sorted(set(one) | set(other)):
            if layer not in one or layer not in other:
                failures.append(f"{where}: net {net} has {layer} in one file only")
                continue
            for what, a, b in (("R", one[layer][0], other[layer][0]), ("C", one[layer][1], other[layer][1])):
                if _share(a, b) > AGREE:
                    failures.append(f"{where}: net {net} {layer} {what} {a:.6g} against {b:.6g}")
    return failures
