# ----------------------------------------------------------------------------
# results.py  bench result tables and swing plots for doc/
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
import textwrap
import tomllib
from io import StringIO
from pathlib import Path

from exsumma import benches, registry
from exsumma.reference import CORNERS, ReferenceError, goal_ratio, printed
from exsumma.registry import KIT_TAG

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "exsumma.limits.toml"

# figures of each kind of bench, in table order, with their units
FIGURES = {
    "fig2c":  [("delay_ps", "ps"), ("power_uw", "uW"), ("pdp_aj", "aJ"), ("swing_pct", "%"), ("errors", "")],
    "fanout": [(f"delay_fo{count}_ps", "ps") for count in benches.FANOUTS] + [("swing_pct", "%"), ("errors", "")],
    "chain":  [("delay_ps", "ps"), ("power_uw", "uW"), ("pdp_fj", "fJ"), ("swing_pct", "%"), ("alive", "")],
}

# the kit reference has no cell folder, so its colour is kept here
KIT_COLOUR = "#b03a2e"


class ResultsError(ReferenceError):
    pass


# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------

def run_seconds(spec, name, corner):
    """Wall time of one bench run, from signoff writing its deck to the post log."""
    folder = Path(spec) / name / corner
    deck, log = folder / "run.sp", folder / "post.log"
    if not deck.is_file() or not log.is_file():
        raise ResultsError(f"{folder}: no deck or post log")
    return log.stat().st_mtime - deck.stat().st_mtime


def read_logs(spec, names):
    return {(name, corner): printed(Path(spec) / name / corner / "post.log") for name in names for corner in CORNERS}


def figure(logs, name, corner, key):
    if key not in logs[(name, corner)]:
        raise ResultsError(f"{name} at {corner} printed no {key}")
    return logs[(name, corner)][key]


def number(value, unit):
    if unit == "":
        return f"{value:g}"
    if unit == "%":
        return f"{value:.2f}"
    return f"{value:,.2f}"


# ----------------------------------------------------------------------------
# Goals
# ----------------------------------------------------------------------------

def read_report(path):
    """Figures and goal verdicts of a signoff run's report.json."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no report; run signoff first")
    try:
        report = json.loads(path.read_text())
        figures, items = report["figures"], report["checks"]["goals"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"{path}: no figures or goals section ({error})") from None
    if not isinstance(figures, dict) or not isinstance(items, list):
        raise ResultsError(f"{path}: the figures or goals section is not a table")
    verdicts = {}
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
            raise ResultsError(f"{path}: a goal item has no name or status")
        verdicts[item["name"].split("/")[0]] = item
    return figures, verdicts


def goal_rows(limits):
    """Each goal of the limits by its figure name: (bound text, ratio of two
    spec rows or None)."""
    found = {}
    for goal in limits.get("goal", []):
        bound = " and ".join(f"at {word} {goal[key]:g}" for key, word in (("min", "least"), ("max", "most"))
                             if key in goal)
        found[goal["figure"]] = (bound or "none", goal_ratio(goal, limits))
    return found


def corner_ratio(logs, ratio, corner):
    """A goal's ratio at one corner, from the figures that the benches printed there."""
    (upper_bench, upper_key), (lower_bench, lower_key) = (part.split(".", 1) for part in ratio)
    lower = figure(logs, lower_bench, corner, lower_key)
    if lower == 0:
        raise ResultsError(f"{lower_bench} at {corner} printed {lower_key} = 0")
    return figure(logs, upper_bench, corner, upper_key) / lower


def goals(cells, limits, figures, verdicts, logs):
    """(goal, bound, signoff's value, verdict, ratio at each corner) of each
    registry cell's area and listed goals."""
    known = goal_rows(limits)
    rows = []
    for cell in cells.values():
        for name in [f"{cell.name}.area_um2", *cell.goals]:
            if name not in known:
                raise ResultsError(f"{cell.name}: {name} is not a goal of the limits")
            if name not in figures or name not in verdicts:
                raise ResultsError(f"the report has no figure or verdict of {name}")
            value = figures[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ResultsError(f"the report gives {name} as {value!r}")
            bound, ratio = known[name]
            item = verdicts[name]
            verdict = "met" if item["status"] == "pass" else "pending" if "pending" in item else item["status"]
            corners = {corner: corner_ratio(logs, ratio, corner) for corner in CORNERS} if ratio else {}
            rows.append((name, bound, value, verdict, corners))
    return rows


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def table(rows, header):
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def heading(lines, number_of, title):
    text = f"{number_of} {title}"
    lines += [text, "=" * len(text), ""]


def least_swing(series):
    """Least settled carry swing of a plot, with its chain and corner."""
    tag, _, corner, values = min(series, key=lambda each: min(each[3]))
    return min(values), tag, corner


def document(names, logs, run, seconds, goal_table, cores, plotted):
    lines = [
        ".. Generated by exsumma.results from the report and the post logs of one signoff run; do not edit.",
        "",
        "=====================",
        "Exsumma Bench Results",
        "=====================",
        "",
    ]
    lines += textwrap.wrap(f"The figures below come from {run}. Each bench figure is the one that the bench's post "
                           "script printed at the corner, on the extracted netlists of every cell, the kit's included.",
                           110) + [""]
    number_of = 1
    for kind, title in (("fig2c", "Fig. 2c bench"), ("fanout", "Fan-out bench"), ("chain", "Ripple chains")):
        heading(lines, number_of, title)
        chosen = [name for name in names if benches.parts(name)[0] == kind]
        if kind == "chain":
            chosen.sort(key=lambda name: (benches.parts(name)[2], names.index(name)))
        lines += [f"The figures of the {title if kind != 'chain' else 'ripple chains'} at tt and ss are given below.",
                  ""]
        rows = []
        for name in chosen:
            for key, unit in FIGURES[kind]:
                rows.append([name, f"{key} ({unit})" if unit else key,
                             number(figure(logs, name, "tt", key), unit), number(figure(logs, name, "ss", key), unit)])
        lines += table(rows, ["Bench", "Figure", "tt", "ss"]) + [""]
        number_of += 1

    heading(lines, number_of, "Goals")
    lines += textwrap.wrap(
        "The goals of the cells are given below with the value and verdict of signoff's goals check, quoted from the "
        "report of the run. signoff computes a ratio goal from the worst figure of each side over both corners. The "
        "ratio of the same two figures at each corner, from sections 1 to 3, is given beside it. A goal that is not "
        "met stands on the pending list.", 110) + [""]
    rows = []
    for name, bound, value, verdict, corners in goal_table:
        rows.append([name, bound, f"{value:.5g}", verdict] + [f"{corners[corner]:.3f}" if corners else "" for corner in CORNERS])
    lines += table(rows, ["Goal", "Bound", "Value", "Verdict", "Ratio at tt", "Ratio at ss"]) + [""]
    number_of += 1

    heading(lines, number_of, "Run times")
    lines += textwrap.wrap("The wall time of each bench run is given below, from signoff writing the deck to the end "
                           f"of the post script, with signoff running several decks side by side on the {cores} "
                           "cores of the machine.", 110) + [""]
    rows = [[name, f"{seconds[(name, 'tt')]:.0f}", f"{seconds[(name, 'ss')]:.0f}"] for name in names]
    lines += table(rows, ["Bench", "tt (s)", "ss (s)"]) + [""]
    number_of += 1

    heading(lines, number_of, "Carry swing")
    lines += ["The settled swing of each carry of the chains is plotted below, one plot for each chain length, with",
              "tt drawn solid and ss dashed.", ""]
    for bits in benches.CHAIN_LENGTHS:
        value, tag, corner = least_swing(plotted[bits])
        lines += [f".. figure:: plots/chain{bits}_swing.svg", "",
                  f"   Carry swing against stage, {bits}-bit chains. The least swing plotted is {value:.2f}% "
                  f"({tag} at {corner}).", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def swing_series(cells, names, logs, bits):
    """(chain tag, colour, corner, swing of each carry stage) of every chain of one length."""
    colours = {cell.chain: cell.colour for cell in reversed(cells.values()) if cell.adder}
    colours[KIT_TAG] = KIT_COLOUR
    series = []
    for name in names:
        kind, tag, length = benches.parts(name, cells)
        if kind != "chain" or length != bits:
            continue
        for corner in CORNERS:
            values = [figure(logs, name, corner, f"swing_c{stage}_pct") for stage in range(1, bits + 1)]
            series.append((tag, colours[tag], corner, values))
    if not series:
        raise ResultsError(f"no {bits}-bit chain to plot")
    return series


def swing_plot(series, bits, run):
    from matplotlib import style
    from matplotlib.figure import Figure

    # built-in style with fixed ids and text kept as text, so that a plot of
    # the same run is written again unchanged on any machine
    with style.context(["default", {"svg.hashsalt": "exsumma", "svg.fonttype": "none"}]):
        figure_of = Figure(figsize=(6.4, 3.8))
        axes = figure_of.subplots()
        stages = list(range(1, bits + 1))
        for tag, colour, corner, values in series:
            axes.plot(stages, values, color=colour, linestyle="-" if corner == "tt" else "--", marker=".",
                      linewidth=1.2, label=f"{tag} {corner}", clip_on=False)
        axes.set_xlim(1, bits)
        axes.set_ylim(0, 100)
        axes.set_xlabel("carry stage")
        axes.set_ylabel("settled swing (% of VDD)")
        axes.set_title(f"Carry swing, {bits}-bit chains", fontsize=10)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc="lower left", ncol=2)
        figure_of.text(0.01, 0.01, "\n".join(textwrap.wrap(f"From {run}.", 120)), fontsize=5.5, va="bottom")
        figure_of.subplots_adjust(bottom=0.2)

        # no date in the file, and the figure is drawn by the SVG canvas alone,
        # without pyplot or a change of the process's backend
        text = StringIO()
        figure_of.savefig(text, format="svg", metadata={"Date": None, "Creator": "exsumma.results"})
    return text.getvalue()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsumma.results")
    parser.add_argument("--spec", default="build/signoff/exsumma/spec", help="signoff's bench folder")
    parser.add_argument("--report", default="build/signoff/exsumma/report.json", help="signoff's report of the run")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--cells", default=str(registry.CELLS), help="folder of the cell folders")
    parser.add_argument("--run", required=True, help="the run, as the document names it")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(argv)
    try:
        cells = registry.load(options.cells)
        names = benches.bench_names(cells)
        logs = read_logs(options.spec, names)
        seconds = {(name, corner): run_seconds(options.spec, name, corner) for name in names for corner in CORNERS}
        figures, verdicts = read_report(options.report)
        limits = tomllib.loads(Path(options.limits).read_text())
        goal_table = goals(cells, limits, figures, verdicts, logs)
        plotted = {bits: swing_series(cells, names, logs, bits) for bits in benches.CHAIN_LENGTHS}
        text = document(names, logs, options.run, seconds, goal_table, os.cpu_count(), plotted)
        plots = {bits: swing_plot(series, bits, options.run) for bits, series in plotted.items()}
    except (ReferenceError, ValueError, OSError, tomllib.TOMLDecodeError, registry.RegistryError) as error:
        print(f"exsumma.results: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    (out / "plots").mkdir(parents=True, exist_ok=True)
    (out / "bench_results.rst").write_text(text + "\n")
    for bits, svg in plots.items():
        (out / "plots" / f"chain{bits}_swing.svg").write_text(svg)
    return 0


if __name__ == "__main__":
    sys.exit(main())
