"""Reading ngspice's batch output: the values that a deck prints, and which lines fail a run."""
import hashlib
import re
from pathlib import Path


class RunError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"error|failed|fatal|abort|interrupted|singular|timestep too small|no such vector|out of interval|doAnalyses|not a valid|ignored!", re.I)

# An operating point whose Newton solve met a singular matrix at an internal node (seen as 'check node
# n.xdut.nm5#t' and 'xdrv.n_4_12') and which ngspice's own dynamic gmin stepping then solved. The warnings may come
# just before the stepping starts or inside it; the stepping ends at the normal gmin, so the solution is the
# circuit's own. Only singular-matrix warnings may stand between the start and the completion.
SINGULAR = re.compile(r"^Warning: singular matrix:\s+check node \S+$")
GMIN_START = re.compile(r"^Note: Starting dynamic gmin stepping$")
GMIN_DONE = re.compile(r"^Note: Dynamic gmin stepping completed$")

# An operating point that neither gmin stepping could solve and ngspice's source stepping then completed (seen in
# the pin check of AO22x2_ASAP7_75t_R at ss). Source stepping ends at the full supplies, so the solution is the
# circuit's own. The six lines are forgiven only whole and in this order, blank lines aside.
SOURCE_STEPPED = tuple(re.compile(pattern) for pattern in (
    r"^Note: Starting dynamic gmin stepping$", r"^Warning: Dynamic gmin stepping failed$",
    r"^Note: Starting true gmin stepping$", r"^Warning: True gmin stepping failed$",
    r"^Note: Starting source stepping$", r"^Note: Source stepping completed$"))

# A transient that had reached its stop time and then reported a step too small at that time. The deck prints
# t_stop and t_reached (the last time point) for each point, and the line is forgiven only where its time is a
# point's stop time and that point reached it, so every measured value lies inside the run. The lines after it are
# ngspice's own account of the aborted analysis at the end of a batch run.
END_OF_RUN = re.compile(rf"^doAnalyses: TRAN:\s+Timestep too small; time = ({NUMBER}), timestep = ({NUMBER}): "
                        r"trouble with node \S+$")
END_OF_RUN_TRAILER = (re.compile(r"^tran simulation\(s\) aborted$"),
                      re.compile(r"^Error: incomplete or empty netlist$"),
                      re.compile(r'^or no "\.plot", "\.print", or "\.fourier" lines in batch mode;$'),
                      re.compile(r"^no simulations run!$"))
STOP_MATCH = 1e-6  # relative: the failing time and the last time point against the stop time, as ngspice prints them

# A transient that a deck's 'stop when' paused once its output had settled. ngspice names the condition, then
# reports the pause in two lines, blank lines aside, and these three are forgiven only in that order. Where the
# transient's operating point came from a completed dynamic gmin stepping (its note the line before the condition),
# ngspice repeats that stepping's stale message in place of the pause request, and only there is it forgiven.
STOP_MET = re.compile(r"^\d+\s*: condition met: stop\s+when \S.*$")
STOP_PAUSE = re.compile(r"^doAnalyses: pause requested$")
STOP_STALE = re.compile(r"^doAnalyses: Too many iterations without convergence$")
STOP_END = re.compile(r"^tran simulation interrupted$")


def _forgiven_gmin(lines):
    """Indexes of singular-matrix warnings that dynamic gmin stepping resolved, with their two notes."""
    forgiven = set()
    text = [(k, line.strip()) for k, line in enumerate(lines) if line.strip()]
    for n, (start, line) in enumerate(text):
        if not GMIN_START.match(line):
            continue
        before = n
        while before > 0 and SINGULAR.match(text[before - 1][1]):
            before -= 1
        after = n + 1
        while after < len(text) and SINGULAR.match(text[after][1]):
            after += 1
        if after < len(text) and GMIN_DONE.match(text[after][1]) and (before < n or after > n + 1):
            forgiven.update(k for k, _ in text[before:after + 1])
    return forgiven


def _forgiven_source_stepping(lines):
    """Indexes of the lines of every operating point that source stepping completed after gmin stepping failed."""
    text = [(k, line.strip()) for k, line in enumerate(lines) if line.strip()]
    forgiven = set()
    for n in range(len(text) - len(SOURCE_STEPPED) + 1):
        run = text[n:n + len(SOURCE_STEPPED)]
        if all(pattern.match(line) for pattern, (_, line) in zip(SOURCE_STEPPED, run)):
            forgiven.update(k for k, _ in run)
    return forgiven


def _end_of_run(lines):
    """Times of end-of-run step failures and the indexes of their lines and of the batch trailer."""
    times, indexes = [], set()
    for k, line in enumerate(lines):
        match = END_OF_RUN.match(line.strip())
        if match:
            times.append(float(match.group(1)))
            indexes.add(k)
    if times:
        for k, line in enumerate(lines):
            if any(pattern.match(line.strip()) for pattern in END_OF_RUN_TRAILER):
                indexes.add(k)
    return times, indexes


def _settled_stops(lines):
    """Indexes of the lines of every pause at a met stop condition."""
    text = [(k, line.strip()) for k, line in enumerate(lines) if line.strip()]
    forgiven = set()
    for n, (k, line) in enumerate(text):
        if not STOP_MET.match(line) or n + 2 >= len(text):
            continue
        (pause, pause_line), (end, end_line) = text[n + 1], text[n + 2]
        after_gmin = n > 0 and GMIN_DONE.match(text[n - 1][1])
        if (STOP_PAUSE.match(pause_line) or after_gmin and STOP_STALE.match(pause_line)) and STOP_END.match(end_line):
            forgiven.update((k, pause, end))
    return forgiven


def parse_output(text, points, values):
    """Values printed between 'point LABEL' and 'end point'; every point and value must be there.

    Returns the values and how many end-of-run step failures were forgiven: the caller accepts ngspice's exit
    status 1 only when that count is not zero.
    """
    lines = text.splitlines()
    forgiven = _forgiven_gmin(lines) | _forgiven_source_stepping(lines) | _settled_stops(lines)
    end_times, end_lines = _end_of_run(lines)
    forgiven |= end_lines
    found = {}
    current = None
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if number - 1 not in forgiven and FAILURE.search(stripped):
            raise RunError(f"ngspice output line {number}: {stripped}")
        if stripped.startswith("point "):
            if current is not None:
                raise RunError(f"ngspice output line {number}: point {current} has no end")
            current = stripped.split(None, 1)[1]
            if current in found:
                raise RunError(f"point {current} printed twice")
            found[current] = {}
        elif stripped == "end point":
            if current is None:
                raise RunError(f"ngspice output line {number}: end with no point")
            current = None
        elif current is not None:
            match = VALUE_LINE.match(stripped)
            if not match:
                raise RunError(f"ngspice output line {number}: cannot read {stripped!r}")
            found[current][match.group(1).lower()] = float(match.group(2))
    if current is not None:
        raise RunError(f"point {current} has no end")
    for point in points:
        if point not in found:
            raise RunError(f"no result for point {point}")
        missing = [name for name in values if name.lower() not in found[point]]
        if missing:
            raise RunError(f"point {point}: no value for {', '.join(missing)}")
    for time in end_times:
        if not any(_reached(found[point], time) for point in points):
            raise RunError(f"ngspice stopped at {time:.6g} s with a step too small, and no point of the run had "
                           f"reached its stop time there")
    return {point: {name: found[point][name.lower()] for name in values} for point in points}, len(end_times)


def _reached(point, time):
    if "t_stop" not in point or "t_reached" not in point:
        return False
    stop, reached = point["t_stop"], point["t_reached"]
    return stop > 0 and abs(time - stop) <= STOP_MATCH * stop and abs(reached - stop) <= STOP_MATCH * stop


# A cached entry holds parsed values, so the parser is part of its key: the whole of this module, so that a changed
# rule of what ngspice may print misses every old entry.
PARSER_VERSION = hashlib.sha256(Path(__file__).read_bytes()).hexdigest()[:16]
