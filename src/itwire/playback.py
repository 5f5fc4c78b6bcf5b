import csv
import json
import statistics
from pathlib import Path

from . import corners, kits, outputs, reduce
from .characterise import decks, function, libread, measure
from .spec import SpecError, read_toml
from .nets import description, rc
from .pool import Job, Pool
from .progress import Progress

PI_BOUND_PCT = 5.0
PI_BOUND_PS = 2.0
T0_PS = 5.0
SETTLE_PS = 1500.0
STEP_PS = 0.01  # rise of the ideal step
PLAYBACK_TMAX_PS = 1.0


class PlaybackError(Exception):
    pass


def within(first, second):
    error = abs(first - second)
    return error <= PI_BOUND_PS or error <= PI_BOUND_PCT / 100 * abs(second)


def _layer_corners(used, spec):
    high = "".join("H" if layer in used else "-" for layer in spec.layers)
    low = "".join("L" if layer in used else "-" for layer in spec.layers)
    return [corners.NOMINAL, high, low]


def _sink_caps(library, net):
    return {p.node: float(libread.pin(libread.cell(library, p.cell), p.pin).attributes["capacitance"])
            for p in net.sinks}


# PI TABLE
def pi_rows(nets, spec, names, layer_rc, vias, loads):
    """One row a sink: the net's pi model and the sink's Elmore delay, at every layer corner."""
    rows = []
    for corner in names:
        factors = corners.factors(corner, spec)
        for net in nets:
            network = rc.build(net, factors, layer_rc, vias)
            m1, _, moments = reduce.moments(network.resistors, network.capacitors, network.root, loads[net.name])
            c_near, r_pi, c_far = reduce.pi_model(*moments)
            for sink in net.sinks:
                rows.append({"net": net.name, "corner": corner, "sink": f"{sink.instance}/{sink.pin}",
                             "elmore_ps": m1[sink.node], "c_near_ff": c_near, "r_kohm": r_pi, "c_far_ff": c_far,
                             "y1": moments[0], "y2": moments[1], "y3": moments[2]})
    return rows


def write_csv(path, rows, note):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})


# DECKS
def playback_job(kit, library, net, corner, layer_corner, load_kind, edge, rc_netlist, driver_netlist, pi, caps,
                 slew_ps):
    driver = net.driver
    ports = kit.cell_ports(driver.cell, None)
    inputs = [p for p in ports if p not in kit.SUPPLY_PINS and p != driver.pin]
    if len(inputs) != 1:
        raise PlaybackError(f"net {net.name}: driver {driver.cell} must have one input")
    mapping = {inputs[0]: "IN", driver.pin: "DRV"}
    nodes = [mapping.get(p, p) for p in ports]
    vdd = corner.vdd
    ramp = slew_ps / 0.8
    inverting = _inverting(library, driver.cell, inputs[0], driver.pin)
    out_rises = (edge == "rise") != inverting
    if load_kind == "tree":
        sinks = " ".join(f"S{k}" for k in range(len(net.sinks)))
        load = [f"XRC DRV {sinks} rc_{net.name}"]
        load += [f"CS{k} S{k} 0 {caps[p.node]:.6g}f" for k, p in enumerate(net.sinks)]
        include = f'.include "{rc_netlist}"'
    else:
        c_near, r_pi, c_far = pi
        load = [f"CNEAR DRV 0 {c_near:.6g}f", f"RPI DRV FAR {r_pi * 1e3:.6g}", f"CFAR FAR 0 {c_far:.6g}f"]
        include = ""
    tstop = T0_PS + ramp + SETTLE_PS
    fields = {
        "net": net.name, "load_kind": load_kind, "corner": corner.name, "layer_corner": layer_corner,
        "edge": edge, "models": kit.model_path(corner), "driver_netlist": driver_netlist, "rc_include": include,
        "temp": corner.temp, "vdd": vdd, "v_start": 0.0 if edge == "rise" else vdd,
        "v_end": vdd if edge == "rise" else 0.0, "t0": f"{T0_PS}p", "t1": f"{T0_PS + ramp:.6g}p",
        "v_out_start": 0.0 if out_rises else vdd, "driver_ports": " ".join(nodes), "driver": driver.cell,
        "load": "\n".join(load), "tstep": "1p", "tstop": f"{tstop:.6g}p", "tmax": f"{PLAYBACK_TMAX_PS}p",
        "v_mid": vdd * kit.DELAY_PCT / 100, "v_low": vdd * kit.SLEW_LOW_PCT / 100,
        "v_high": vdd * kit.SLEW_HIGH_PCT / 100, "in_dir": edge, "out_dir": "rise" if out_rises else "fall",
        "t_end": f"{tstop - 2 * PLAYBACK_TMAX_PS:.6g}p",
    }
    includes = [kit.model_path(corner), driver_netlist] + ([rc_netlist] if load_kind == "tree" else [])
    return Job(f"{net.name} {load_kind} {corner.name} {layer_corner} {edge}", decks.render("playback.sp", fields),
               kit.spiceinit(), tuple(includes), (edge,), ("delay", "t_low", "t_high", "v_final")), out_rises


def _inverting(library, cell, input_pin, output_pin):
    """True when the cell's output falls as its one input rises, from the Liberty function."""
    text = libread.pin(libread.cell(library, cell), output_pin).attributes.get("function")
    if text is None:
        raise PlaybackError(f"{cell}/{output_pin} has no function")
    logic = function.parse(text, (input_pin,))
    return logic({input_pin: True}) is False and logic({input_pin: False}) is True


def step_job(net, layer_corner, rc_netlist, caps, elmore_max):
    tmax = max(elmore_max / 1000, 1e-4)
    sinks = [f"S{k}" for k in range(len(net.sinks))]
    names = [f"d_{s.lower()}" for s in sinks]
    fields = {
        "net": net.name, "layer_corner": layer_corner, "rc_netlist": rc_netlist, "t0": f"{T0_PS}p",
        "t1": f"{T0_PS + STEP_PS:.6g}p", "sink_nodes": " ".join(sinks),
        "sink_loads": "\n".join(f"CL{k} S{k} 0 {caps[p.node]:.6g}f" for k, p in enumerate(net.sinks)),
        "tstep": f"{tmax:.6g}p", "tstop": f"{T0_PS + 20 * elmore_max + 1:.6g}p", "tmax": f"{tmax:.6g}p",
        "sink_measures": "\n".join(f"meas tran {n} when v({s})=0.5 rise=1" for n, s in zip(names, sinks)),
        "sink_names": " ".join(names),
    }
    return Job(f"{net.name} step {layer_corner}", decks.render("step.sp", fields), "set num_threads=1\n",
               (rc_netlist,), ("step",), tuple(["t_in"] + names)), tmax


# STAGE
def run(spec_path, nets_dir, extract_dir, out_dir, workers=None, cache=None, log=print, scheduler=None):
    spec = read_toml(spec_path)
    section = spec.get("reduce")
    if not isinstance(section, dict):
        raise SpecError(f"{spec_path}: no [reduce] table")
    for key in ("layers", "libraries", "corners", "input_slew_ps", "loads_from"):
        if key not in section:
            raise SpecError(f"{spec_path}: [reduce] has no {key}")
    if not section["corners"] or set(section["corners"]) - set(section["libraries"]):
        raise SpecError(f"{spec_path}: [reduce] corners must be a list of PVT corners with a Liberty each")
    if section["loads_from"] not in section["libraries"]:
        raise SpecError(f"{spec_path}: [reduce] loads_from names no Liberty of [reduce.libraries]")
    kit = kits.load(spec["characterise"]["kit"])
    for corner_name in section["corners"]:
        kit.corner(corner_name)
    layer_spec = corners.read_spec(section["layers"], kit)
    layer_rc, vias = kit.layer_rc()
    library_sets = sorted({outputs.require(path, "characterise", "itwire characterise")
                           for path in section["libraries"].values()})
    nets_set = outputs.require(nets_dir, "route", "itwire route")
    extract_set = outputs.require(extract_dir, "extract", "itwire extract", made_from=[nets_set])
    nets = [description.read(p) for p in sorted(Path(nets_dir).glob("*.toml"))]
    if not nets:
        raise PlaybackError(f"no net descriptions in {nets_dir}")
    libraries = {name: libread.read(path) for name, path in section["libraries"].items()}
    inputs = [section["layers"]] + kit.layer_inputs()
    with outputs.OutputSet(out_dir, "reduce", spec_path, ("reduce",), inputs,
                           [nets_set, extract_set] + library_sets) as output:
        summary = _reduce(spec_path, section, kit, layer_spec, layer_rc, vias, nets, libraries, extract_dir,
                          output, workers, cache, log, scheduler)
        output.commit(rows=summary["rows"])
    return summary


def _reduce(spec_path, section, kit, layer_spec, layer_rc, vias, nets, libraries, extract_dir, output, workers,
            cache, log, scheduler=None):
    out_dir = output.path
    used = sorted({layer for net in nets for layer in net.used_layers()}, key=lambda layer: int(layer[1:]))
    names = [corners.NOMINAL] + corners.names(used, layer_spec)
    base = libraries[section["loads_from"]]
    base_caps = {net.name: _sink_caps(base, net) for net in nets}
    note = f"itwire reduce of {spec_path}; sink loads from the {section['loads_from']} Liberty"
    rows = pi_rows(nets, layer_spec, names, layer_rc, vias, base_caps)
    write_csv(out_dir / "pi.csv", rows, note)

    checked = _layer_corners(used, layer_spec)
    rc_dir = Path(extract_dir) / "rc"
    netlists = {}
    for net in nets:
        path = output.work / f"{net.driver.cell}.sp"
        path.write_text(kit.cell_netlist(net.driver.cell))
        netlists[net.driver.cell] = path.resolve()
    jobs, keys = [], []
    for corner_name in section["corners"]:
        corner = kit.corner(corner_name)
        library = libraries[corner_name]
        for layer_corner in checked:
            rc_netlist = (rc_dir / f"{layer_corner}.sp").resolve()
            if not rc_netlist.is_file():
                raise PlaybackError(f"missing RC netlist {rc_netlist}; run itwire extract first")
            factors = corners.factors(layer_corner, layer_spec)
            for net in nets:
                caps = _sink_caps(library, net)
                network = rc.build(net, factors, layer_rc, vias)
                _, _, moments = reduce.moments(network.resistors, network.capacitors, network.root, caps)
                pi = reduce.pi_model(*moments)
                for edge in ("rise", "fall"):
                    for kind in ("tree", "pi"):
                        job, rises = playback_job(kit, library, net, corner, layer_corner, kind, edge, rc_netlist,
                                                  netlists[net.driver.cell], pi, caps, section["input_slew_ps"])
                        jobs.append(job)
                        keys.append((net.name, corner_name, layer_corner, edge, kind, rises))
    step_jobs, step_keys = [], []
    for layer_corner in checked:
        rc_netlist = (rc_dir / f"{layer_corner}.sp").resolve()
        for net in nets:
            delays = {r["sink"]: r["elmore_ps"] for r in rows if r["net"] == net.name and r["corner"] == layer_corner}
            job, tmax = step_job(net, layer_corner, rc_netlist, base_caps[net.name], max(delays.values()))
            step_jobs.append(job)
            step_keys.append((net, layer_corner, delays, tmax))
    with (Progress("reduce") as progress,
          Pool(workers=workers, cache=cache, workdir=output.work, progress=progress, scheduler=scheduler) as pool):
        results = pool.map(jobs + step_jobs)
        counts = {"runs": len(jobs) + len(step_jobs), "ngspice_runs": pool.counts.runs,
                  "cache_hits": pool.counts.hits}

    playback = {}
    for key, points in zip(keys, results[:len(jobs)]):
        name, corner_name, layer_corner, edge, kind, rises = key
        values = points[edge]
        vdd = kit.corner(corner_name).vdd
        if not measure.settled(values["v_final"], vdd, rises):
            raise PlaybackError(f"{name} {kind} {corner_name} {layer_corner} {edge}: output has not settled")
        playback[(name, corner_name, layer_corner, edge, kind)] = (values["delay"] * 1e12,
                                                                   abs(values["t_low"] - values["t_high"]) * 1e12)
    comparisons = []
    for (name, corner_name, layer_corner, edge, kind), (delay, slew) in playback.items():
        if kind != "pi":
            continue
        tree_delay, tree_slew = playback[(name, corner_name, layer_corner, edge, "tree")]
        comparisons.append({"net": name, "corner": corner_name, "layer_corner": layer_corner, "edge": edge,
                            "tree_delay_ps": tree_delay, "pi_delay_ps": delay, "tree_slew_ps": tree_slew,
                            "pi_slew_ps": slew, "delay_ok": within(delay, tree_delay),
                            "slew_ok": within(slew, tree_slew)})
    bounds = []
    for (net, layer_corner, delays, tmax), points in zip(step_keys, results[len(jobs):]):
        values = points["step"]
        for k, sink in enumerate(net.sinks):
            label = f"{sink.instance}/{sink.pin}"
            step = (values[f"d_s{k}"] - values["t_in"]) * 1e12
            bounds.append({"net": net.name, "layer_corner": layer_corner, "sink": label,
                           "elmore_ps": delays[label], "ngspice_ps": step, "bound_ok": step <= delays[label] + tmax})
    summary = {"note": note, "rows": len(rows), "corners": len(names), "playback": comparisons,
               "elmore": bounds, **counts}
    (out_dir / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    misses = [c for c in comparisons if not (c["delay_ok"] and c["slew_ok"])]
    broken = [b for b in bounds if not b["bound_ok"]]
    log(f"itwire reduce: {len(nets)} nets at {len(names)} layer corners in pi.csv; playback of "
        f"{len(comparisons)} pi models, {len(misses)} outside {PI_BOUND_PCT} % or {PI_BOUND_PS} ps; Elmore bound "
        f"at {len(bounds)} sinks, {len(broken)} broken")
    for miss in misses[:10]:
        log(f"  pi miss: {miss}")
    for bound in broken[:10]:
        log(f"  Elmore bound broken: {bound}")
    if misses or broken:
        raise PlaybackError(f"{len(misses)} pi playbacks missed and {len(broken)} Elmore bounds broke")
    return summary


def report(summary, out_path, command, commit):
    rows = summary["playback"]
    if not rows or not summary["elmore"]:
        raise PlaybackError("the summary holds no playback or no Elmore bound to report")
    lines = ["# Reduction", "",
             f"Made by `{command}` at commit {commit}. {summary['note']}.", "",
             "Each CI net's driver cell drives its full RC tree and then its O'Brien and Savarino pi model in "
             f"ngspice; the driver pin's delay and slew must agree to {PI_BOUND_PCT:g} % or {PI_BOUND_PS:g} ps. "
             "Errors are the pi model's against the full tree.", "",
             "| net | runs | delay worst ps | delay worst % | delay median % | slew worst ps | slew worst % | "
             "slew median % |", "|---|---|---|---|---|---|---|---|"]
    for name in sorted({r["net"] for r in rows}):
        mine = [r for r in rows if r["net"] == name]
        cells = []
        for what in ("delay", "slew"):
            errors = [abs(r[f"pi_{what}_ps"] - r[f"tree_{what}_ps"]) for r in mine]
            shares = [100 * e / r[f"tree_{what}_ps"] for e, r in zip(errors, mine)]
            cells += [f"{max(errors):.3f}", f"{max(shares):.2f}", f"{statistics.median(shares):.2f}"]
        lines.append(f"| {name} | {len(mine)} | " + " | ".join(cells) + " |")
    lines += ["", "Elmore delay against the 50 % delay of an ideal step in ngspice, at every sink. Elmore bounds the "
              "step delay of an RC tree, so the error is positive; it is reported and not gated.", "",
              "| net | sink | layer corner | Elmore ps | ngspice ps | error % |", "|---|---|---|---|---|---|"]
    for b in summary["elmore"]:
        share = 100 * (b["elmore_ps"] - b["ngspice_ps"]) / b["ngspice_ps"]
        lines.append(f"| {b['net']} | {b['sink']} | {b['layer_corner']} | {b['elmore_ps']:.3f} | "
                     f"{b['ngspice_ps']:.3f} | {share:.1f} |")
    Path(out_path).write_text("\n".join(lines) + "\n")
