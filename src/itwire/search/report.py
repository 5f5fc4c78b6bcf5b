import statistics
from pathlib import Path

from .method import CHECKS, TOOLS
from .stage import figure_rows, write_figure

HISTOGRAMS = (("traditional_ps", "traditional (all-L and all-H)"), ("layer_aware_ps", "layer-aware (N+1 bound)"),
              ("guard_band_ps", "guard-banded"))
BIN_PS = 5.0


class ReportError(Exception):
    pass


def write(summary, out, command, commit):
    """The search report in Markdown, with the Figure 7 slacks as CSV and their hold histograms as PNG beside it."""
    out = Path(out)
    records = summary.get("records")
    if not records:
        raise ReportError("the search summary holds no race records")
    figure_csv = out.with_name(f"{out.stem}-figure7.csv")
    figure_png = out.with_name(f"{out.stem}-figure7.png")
    write_figure(figure_csv, records)
    rows = figure_rows(records)
    draw(rows, summary["pvts"], figure_png)
    out.write_text("\n".join(lines(summary, command, commit, figure_csv.name, figure_png.name)) + "\n")


def draw(rows, pvts, path):
    """Hold slack histograms of the three methods in OpenSTA, one panel a PVT corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(len(pvts), 1, figsize=(6.4, 2.2 * len(pvts)), squeeze=False)
    for axis, pvt in zip(axes[:, 0], pvts):
        chosen = [row for row in rows if row["pvt"] == pvt and row["check"] == "hold" and row["tool"] == "sta"]
        values = [row[key] for row in chosen for key, _ in HISTOGRAMS]
        if not values:
            raise ReportError(f"no hold slacks at {pvt} to draw")
        low = BIN_PS * (min(values) // BIN_PS)
        high = BIN_PS * (max(values) // BIN_PS + 1)
        bins = [low + BIN_PS * k for k in range(int(round((high - low) / BIN_PS)) + 1)]
        for key, label in HISTOGRAMS:
            axis.hist([row[key] for row in chosen], bins=bins, histtype="step", linewidth=1.4, label=label)
        axis.axvline(0.0, color="black", linewidth=0.6)
        axis.set_title(f"hold slack at {pvt}, OpenSTA, {len(chosen)} races", fontsize=9)
        axis.set_ylabel("races", fontsize=8)
        axis.tick_params(labelsize=8)
    axes[-1, 0].set_xlabel("slack (ps)", fontsize=8)
    axes[0, 0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


# MARKDOWN
def _ps(value):
    return f"{value:.3f}"


def lines(summary, command, commit, figure_csv, figure_png):
    records = summary["records"]
    misses = summary["misses"]
    races = summary["races"]
    failures = summary["failures"]
    failed = [line for lines_ in failures.values() for line in lines_]
    hours = summary["ngspice_seconds"] / 3600
    out = [
        "# Layer corner search", "",
        f"Made by `{command}` at commit {commit}. The summary was {summary['note']}, seed {summary['seed']}. "
        f"It ran on {summary['cores']} cores with {summary['workers']} workers in {summary['wall_seconds']:.0f} s of "
        f"wall time. We searched {len(races)} races at the PVT corners {', '.join(summary['pvts'])}. For each race, "
        f"check and PVT corner, the N+1 search ran on OpenSTA slacks and on ngspice slacks, and ngspice timed every "
        f"corner of the race's used layers. OpenSTA timed every corner too, with `{summary['calculator']}` and side "
        f"inputs tied by `{summary['tie_method']}`.", "",
        "A corner gives H or L for each routing layer from M2 up, with - for a layer that the race does not use. "
        "A search misses where its bounding corner, taken on the root edge with the least slack, is not among the "
        "exhaustive ngspice worst, whose exactly equal slacks are all worst. The gap is ngspice's slack at the "
        "search's corner less the exhaustive worst. Misses are results of the method and fail nothing.", "",
        "## Runs", "",
        "| item | count |", "|---|---|",
        f"| races searched | {len(races)} |",
        f"| race, check and PVT records | {len(records)} |",
        f"| corners timed in ngspice (2^U per race and PVT corner) | {sum(summary['runs_by_pvt'].values())} |",
        f"| corners read by N+1 (U+2 per race, check and PVT corner, in each tool) | "
        f"{sum(record['ngspice']['runs'] for record in records)} |",
        f"| ngspice runs, reruns under later solver settings included | {summary['runs']} |",
        f"| ngspice processes / cache hits | {summary['ngspice_runs']} / {summary['cache_hits']} |",
        f"| runs made again under a later solver setting | {len(summary['reruns'])} |",
        f"| ngspice time | {summary['ngspice_seconds']:.0f} s ({hours:.2f} core-hours) |",
        f"| OpenSTA runs | {summary['sta_runs']} |", "",
    ]
    out += ["Per PVT corner, from the runs that missed the cache (reruns under later solver settings included):",
            "", "| PVT | corners timed | ngspice runs | ngspice s | s per run |", "|---|---|---|---|---|"]
    for pvt in summary["pvts"]:
        runs, seconds = summary["ngspice_runs_by_pvt"][pvt], summary["seconds_by_pvt"][pvt]
        each = f"{seconds / runs:.2f}" if runs else "no run missed the cache"
        out.append(f"| {pvt} | {summary['runs_by_pvt'][pvt]} | {runs} | {seconds:.0f} | {each} |")
    out.append("")

    # MISSES
    out += ["## Misses", ""]
    counts = {(tool, check): sum(1 for r in records if r["check"] == check and r[tool]["miss"])
              for tool in TOOLS for check in CHECKS}
    own = {(tool, check): sum(1 for r in records if r["check"] == check and r[tool]["own_miss"])
           for tool in TOOLS for check in CHECKS}
    out += ["| search on | check | records | misses against ngspice | misses against its own sweep |",
            "|---|---|---|---|---|"]
    for tool in TOOLS:
        for check in CHECKS:
            total = sum(1 for r in records if r["check"] == check)
            out.append(f"| {tool} | {check} | {total} | {counts[(tool, check)]} | {own[(tool, check)]} |")
    out.append("")
    if misses:
        out += ["| race | PVT | check | search on | its corner | its slack | ngspice there | exhaustive worst | "
                "worst slack | gap |", "|---|---|---|---|---|---|---|---|---|---|"]
        for miss in misses:
            worst = ", ".join(f"{corner} {edge}" for edge, corner in miss["worst"])
            out.append(f"| {miss['race']} | {miss['pvt']} | {miss['check']} | {miss['search']} | "
                       f"{miss['corner']} {miss['edge']} | {_ps(miss['slack_ps'])} | "
                       f"{_ps(miss['ngspice_at_corner_ps'])} | {worst} | {_ps(miss['worst_ps'])} | "
                       f"{_ps(miss['gap_ps'])} |")
    else:
        out.append("No search missed.")
    out.append("")

    # SLACKS
    out += ["## Slacks of the three methods", "",
            f"`{figure_csv}` holds, for every race, PVT corner, check and tool, the slack at all-L and at all-H "
            "and the traditional slack (the least of both), the layer-aware slack (the N+1 bound) with its corner "
            "and edge, the exhaustive ngspice worst with its corners, and the guard-banded slack (each branch alone "
            "over its own used layers, latest clock against earliest data for hold). "
            f"`{figure_png}` draws the OpenSTA hold slacks of the first three as the paper's Figure 7.", "",
            f"![hold slack histograms]({figure_png})", "",
            "Medians over the races, in ps, each against the exhaustive ngspice worst of the same race (positive is "
            "optimistic):", "",
            "| PVT | check | tool | traditional | layer-aware | guard-banded | traditional optimistic | "
            "guard band over worst |", "|---|---|---|---|---|---|---|---|"]
    for pvt in summary["pvts"]:
        for check in CHECKS:
            chosen = [r for r in records if r["pvt"] == pvt and r["check"] == check]
            if not chosen:
                continue
            for tool in TOOLS:
                def median(key):
                    return statistics.median((r[tool][key] if key != "bound" else r[tool]["bound"]["slack_ps"])
                                             - r["ngspice"]["exhaustive_ps"] for r in chosen)
                optimistic = sum(1 for r in chosen if r[tool]["traditional_ps"] > r["ngspice"]["exhaustive_ps"])
                over = sum(1 for r in chosen if r[tool]["guard_band_ps"] > r["ngspice"]["exhaustive_ps"])
                out.append(f"| {pvt} | {check} | {tool} | {median('traditional_ps'):+.3f} | {median('bound'):+.3f} | "
                           f"{median('guard_band_ps'):+.3f} | {optimistic} of {len(chosen)} | "
                           f"{over} of {len(chosen)} |")
    out.append("")

    # SDF
    sdf = summary["sdf"]
    out += ["## SDF", ""]
    if sdf:
        out.append(f"OpenSTA wrote the SDF of each race at its OpenSTA bounding corner for hold and for setup "
                   f"({len(sdf)} race, PVT and layer corners), read it back with `read_sdf` with no warning, and "
                   f"timed the race again from it. The largest slack difference was "
                   f"{max(sdf.values()):.4f} ps.")
    else:
        out.append("No SDF was written.")
    out.append("")

    # FAILURES
    out += ["## Failures", ""]
    if failed:
        out += [f"- {name}: {line}" for name, lines_ in failures.items() for line in lines_]
    else:
        out.append("Nothing failed: every run, read-back, OpenSTA run, guard band and SDF read-back passed.")
    out.append("")
    return out
