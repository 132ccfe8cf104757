# ----------------------------------------------------------------------------
# sweep.py  sizing sweep of the mirror adder on its schematic
# ----------------------------------------------------------------------------

import argparse
import itertools
import math
import os
import re
import shutil
import string
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, fields, replace
from pathlib import Path

from exsumma import benches, chain, figures, mirror
from exsumma.characterise import CORNERS, CharacteriseError, check_complete, ngspice, spiceinit
from exsumma.measure import MeasureError, read_wrdata

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff" / "exsumma.limits.toml"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LENGTH      = 130
WIDTH_STEP  = 10
LEAST_WIDTH = 150
COST_CORNER = "tt"
WRAP        = 110


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Widths in nm, each pair (n, p). The carry stage takes the CI devices and
# the CO inverter in one island, so they share its widths. Points that the
# mirror recipe cannot draw are run as well and shown, but never picked.
GRID_1 = {
    "carry":      ((720, 820), (720, 920), (720, 1240)),
    "ci_fingers": (1,),
    "co_fingers": (1,),
    "sum":        ((300, 400), (400, 520), (500, 640), (640, 740)),
    "s":          ((480, 620), (720, 920)),
    "s_fingers":  (1,),
}

# Drive 2 keeps the core of the drive-1 pick, folds both inverters into two
# fingers and sweeps the S inverter's finger width.
GRID_2 = {
    "s": ((480, 620), (720, 920), (960, 1240)),
}
FINGERS_2 = 2


@dataclass(frozen=True)
class Point:
    carry_n:    int
    carry_p:    int
    ci_n:       int
    ci_p:       int
    co_fingers: int
    sum_n:      int
    sum_p:      int
    s_n:        int
    s_p:        int
    s_fingers:  int

    def text(self):
        return " ".join(f"{field.name}={getattr(self, field.name)}" for field in fields(self))

    def ci_fingers(self):
        n, p = self.ci_n // self.carry_n, self.ci_p // self.carry_p
        return str(n) if n == p else f"{n}/{p}"


COMMITTED = Point(carry_n=720, carry_p=920, ci_n=720, ci_p=920, co_fingers=1,
                  sum_n=300, sum_p=400, s_n=480, s_p=620, s_fingers=1)


def read_point(text):
    values = dict(re.findall(r"(\w+)=(\d+)", text))
    names = [field.name for field in fields(Point)]
    if sorted(values) != sorted(names):
        raise SweepError(f"sizes {text!r} do not name exactly {', '.join(names)}")
    return Point(**{name: int(values[name]) for name in names})


def grid(drive, core=None):
    if drive == 1:
        points = []
        for carry, ci, co, sum_stage, s, s_fingers in itertools.product(*GRID_1.values()):
            points.append(Point(carry_n=carry[0], carry_p=carry[1], ci_n=ci * carry[0], ci_p=ci * carry[1],
                                co_fingers=co, sum_n=sum_stage[0], sum_p=sum_stage[1], s_n=s[0], s_p=s[1],
                                s_fingers=s_fingers))
        return points
    return [replace(core, co_fingers=FINGERS_2, s_fingers=FINGERS_2, s_n=s[0], s_p=s[1]) for s in GRID_2["s"]]


def drawn(point):
    """Why the mirror recipe cannot draw a point, or None where it can."""
    if point.ci_n != point.carry_n or point.ci_p != point.carry_p:
        return "CI devices wider than the carry stage"
    try:
        mirror.check(sizes(point))
    except mirror.SizeError as error:
        return str(error).split(":")[0]
    return None


def sizes(point):
    return mirror.Sizes(carry_n=point.carry_n, carry_p=point.carry_p, co_fingers=point.co_fingers,
                        sum_n=point.sum_n, sum_p=point.sum_p, s_n=point.s_n, s_p=point.s_p,
                        s_fingers=point.s_fingers)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

PORTS   = "CO S A B CI VDD VSS"
PININFO = "CO:O S:O A:I B:I CI:I VDD:B VSS:B"

# name, drain, gate, source and the width group of each device
SECTIONS = [
    ("carry stage, NMOS", [
        ("MN1",  "MID_N",    "B",    "VSS",      "carry"),
        ("MN2",  "CO_N",     "A",    "MID_N",    "carry"),
        ("MN3",  "CO_N",     "CI",   "CARRY_N",  "ci"),
        ("MN4",  "CARRY_N",  "A",    "VSS",      "carry"),
        ("MN5",  "CARRY_N",  "B",    "VSS",      "carry"),
    ]),
    ("carry stage, PMOS", [
        ("MP1",  "MID_P",    "B",    "VDD",      "carry"),
        ("MP2",  "CO_N",     "A",    "MID_P",    "carry"),
        ("MP3",  "CO_N",     "CI",   "CARRY_P",  "ci"),
        ("MP4",  "CARRY_P",  "A",    "VDD",      "carry"),
        ("MP5",  "CARRY_P",  "B",    "VDD",      "carry"),
    ]),
    ("sum stage, NMOS", [
        ("MN6",  "SUM_N",    "A",    "VSS",      "sum"),
        ("MN7",  "SUM_N",    "B",    "VSS",      "sum"),
        ("MN8",  "SUM_N",    "CI",   "VSS",      "sum"),
        ("MN9",  "S_N",      "CO_N", "SUM_N",    "sum"),
        ("MN10", "S_N",      "CI",   "STACK_N1", "sum"),
        ("MN11", "STACK_N1", "B",    "STACK_N2", "sum"),
        ("MN12", "STACK_N2", "A",    "VSS",      "sum"),
    ]),
    ("sum stage, PMOS", [
        ("MP6",  "SUM_P",    "A",    "VDD",      "sum"),
        ("MP7",  "SUM_P",    "B",    "VDD",      "sum"),
        ("MP8",  "SUM_P",    "CI",   "VDD",      "sum"),
        ("MP9",  "S_N",      "CO_N", "SUM_P",    "sum"),
        ("MP10", "S_N",      "CI",   "STACK_P1", "sum"),
        ("MP11", "STACK_P1", "B",    "STACK_P2", "sum"),
        ("MP12", "STACK_P2", "A",    "VDD",      "sum"),
    ]),
    ("output inverters", [
        ("MN13", "CO",       "CO_N", "VSS",      "co"),
        ("MP13", "CO",       "CO_N", "VDD",      "co"),
        ("MN14", "S",        "S_N",  "VSS",      "s"),
        ("MP14", "S",        "S_N",  "VDD",      "s"),
    ]),
]


def check_width(name, width):
    if not isinstance(width, int) or width < LEAST_WIDTH or width % WIDTH_STEP:
        raise SweepError(f"{name} = {width} nm: a width must be a whole multiple of {WIDTH_STEP} nm "
                         f"and at least {LEAST_WIDTH} nm")


def device_sizes(point):
    """Finger width and finger count of each width group, by polarity."""
    for field in fields(Point):
        size = getattr(point, field.name)
        if field.name.endswith("fingers"):
            if not isinstance(size, int) or not 1 <= size <= 26:
                raise SweepError(f"{field.name} = {size}: a finger count must be 1 to 26")
        else:
            check_width(field.name, size)
    sizes = {}
    for polarity in ("n", "p"):
        carry = getattr(point, f"carry_{polarity}")
        ci = getattr(point, f"ci_{polarity}")

        # the layout draws the CI devices in the carry island, as one or two
        # fingers of the carry width
        if ci not in (carry, 2 * carry):
            raise SweepError(f"ci_{polarity} = {ci} nm must be carry_{polarity} ({carry} nm) or twice it")
        sizes[polarity] = {
            "carry": (carry, 1),
            "ci":    (carry, ci // carry),
            "co":    (carry, point.co_fingers),
            "sum":   (getattr(point, f"sum_{polarity}"), 1),
            "s":     (getattr(point, f"s_{polarity}"), point.s_fingers),
        }
    return sizes


def cdl(cell, point):
    """CDL of the mirror adder at a point, with the nets and device names of
    the committed schematic; extra fingers take the suffixes B, C and on."""
    sizes = device_sizes(point)
    drive = re.search(r"_(\d+)$", cell)
    lines = [
        "* " + "-" * 76,
        f"* {cell}.cdl  mirror full adder{', drive ' + drive.group(1) if drive else ''}",
        "* " + "-" * 76,
        "",
        f".SUBCKT {cell} {PORTS}",
        f"*.PININFO {PININFO}",
    ]
    for title, devices in SECTIONS:
        lines += ["", f"* {title}"]
        for name, drain, gate, source, group in devices:
            polarity = name[1].lower()
            width, count = sizes[polarity][group]
            bulk, model = ("VSS", "sg13_lv_nmos") if polarity == "n" else ("VDD", "sg13_lv_pmos")
            for finger in range(count):
                label = name + ("" if finger == 0 else string.ascii_uppercase[finger])
                lines.append(f"{label:<6} {drain:<8} {gate:<4} {source:<8} {bulk:<4} {model} "
                             f"m=1 w={width:.2f}n l={LENGTH:.2f}n ng=1")
    lines += ["", ".ENDS"]
    return "\n".join(lines) + "\n"


def spice(cdl_text):
    """ngspice subcircuit of a CDL netlist. The devices become X lines, as in
    the kit's own SPICE netlists, with their parameters as written. No
    diffusion areas are added, so the model's pre-layout estimate applies."""
    lines = []
    for line in cdl_text.splitlines():
        words = line.split()
        if line.upper().startswith("*.PININFO"):
            continue
        if words and words[0][0] in "Mm":
            lines.append(" ".join(["X" + words[0]] + words[1:]))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Rule:
    name:   str
    figure: str
    least:  float = None
    most:   float = None
    ratio:  tuple = None

    def met(self, value):
        return (self.least is None or value >= self.least) and (self.most is None or value <= self.most)


@dataclass(frozen=True)
class Drive:
    cell:       str
    benches:    tuple
    references: tuple
    goals:      tuple
    cost:       str
    columns:    tuple
    kept:       tuple = ()


# figure columns of the table: header, figure and unit
DRIVES = {
    1: Drive(
        cell="exs_fa_mirror_1",
        benches=("fig2c_mirror_1", "chain32_mirror_1"),
        references=("fig2c_kit", "chain32_kit"),
        goals=("chain32_mirror_1_speedup",),
        kept=("mirror_1_pdp_gain",),
        cost="fig2c_mirror_1.pdp_aj",
        columns=(
            ("Delay (ps)",       "fig2c_mirror_1.delay_ps",   "ps"),
            ("Power (uW)",       "fig2c_mirror_1.power_uw",   "uW"),
            ("PDP (aJ)",         "fig2c_mirror_1.pdp_aj",     "aJ"),
            ("Swing (%)",        "fig2c_mirror_1.swing_pct",  "%"),
            ("Errors",           "fig2c_mirror_1.errors",     ""),
            ("Chain delay (ps)", "chain32_mirror_1.delay_ps", "ps"),
            ("Alive",            "chain32_mirror_1.alive",    ""),
            ("Speedup",          "chain32_mirror_1_speedup",  "ratio"),
            ("PDP gain",         "mirror_1_pdp_gain",         "ratio"),
        ),
    ),
    2: Drive(
        cell="exs_fa_mirror_2",
        benches=("fig2c_mirror_2", "fanout_mirror_2"),
        references=("fanout_kit",),
        goals=("mirror_2_fo64_gain", "mirror_2_drive_gain"),
        cost="fig2c_mirror_2.pdp_aj",
        columns=(
            ("Delay (ps)",       "fig2c_mirror_2.delay_ps",        "ps"),
            ("Power (uW)",       "fig2c_mirror_2.power_uw",        "uW"),
            ("PDP (aJ)",         "fig2c_mirror_2.pdp_aj",          "aJ"),
            ("Swing (%)",        "fig2c_mirror_2.swing_pct",       "%"),
            ("Errors",           "fig2c_mirror_2.errors",          ""),
            ("FO64 delay (ps)",  "fanout_mirror_2.delay_fo64_ps",  "ps"),
            ("FO swing (%)",     "fanout_mirror_2.swing_pct",      "%"),
            ("FO errors",        "fanout_mirror_2.errors",         ""),
            ("FO64 gain",        "mirror_2_fo64_gain",             "ratio"),
            ("Drive gain",       "mirror_2_drive_gain",            "ratio"),
        ),
    ),
}

# figures of the reference table, by kind of bench
REFERENCE_FIGURES = {
    "fig2c":  (("delay_ps", "ps"), ("power_uw", "uW"), ("pdp_aj", "aJ"), ("swing_pct", "%"), ("errors", "")),
    "fanout": (("delay_fo64_ps", "ps"), ("swing_pct", "%"), ("errors", "")),
    "chain":  (("delay_ps", "ps"), ("power_uw", "uW"), ("alive", "")),
}


def rules(limits, drive):
    """Binding rows of the point's benches and the drive's goals, from the
    limits file. A goal is a ratio of two spec rows' figures. The kept goals,
    which the drawn cell already meets, are judged with the binding rows."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{limits}: {error}") from None
    spec = {row["name"]: row for row in data.get("spec", [])}
    binding = []
    for row in data.get("spec", []):
        if row.get("stretch") or row["figure"].partition(".")[0] not in drive.benches:
            continue
        if "min" not in row and "max" not in row:
            raise SweepError(f"{limits}: row {row['name']} has no bound")
        binding.append(Rule(row["name"], row["figure"], row.get("min"), row.get("max")))
    goals = []
    for name in drive.goals + drive.kept:
        row = next((goal for goal in data.get("goal", []) if goal["figure"] == name), None)
        match = row and re.fullmatch(r"spec\.(\w+)\s*/\s*spec\.(\w+)", row.get("value", ""))
        if not match or match.group(1) not in spec or match.group(2) not in spec:
            raise SweepError(f"{limits}: no goal {name} as a ratio of two spec rows")
        ratio = (spec[match.group(1)]["figure"], spec[match.group(2)]["figure"])
        goals.append(Rule(name, name, row.get("min"), row.get("max"), ratio))
    kept = goals[len(drive.goals):]
    return binding + kept, goals[:len(drive.goals)]


# ----------------------------------------------------------------------------
# Pick
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Choice:
    index:    int
    binding:  tuple
    holds:    tuple
    fallback: bool


def value(point, corner, figure):
    found = point.get(corner, {}).get(figure)
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise SweepError(f"{figure} at {corner} is {found!r}, not a number")
    return found


def misses(point, rows):
    """(row, corner) pairs that a point does not meet."""
    return [(rule.name, corner) for rule in rows for corner in CORNERS
            if not rule.met(value(point, corner, rule.figure))]


def pick(points, binding, goals, cost, allowed=None):
    """The holding point of least cost at tt. Where no point holds, the one of
    greatest worst-corner first goal among those meeting the binding rows,
    the lesser cost breaking a tie. The first listed wins any further tie.
    A point that allowed marks False is judged but never picked."""
    allowed = tuple(allowed) if allowed is not None else (True,) * len(points)
    if len(allowed) != len(points):
        raise SweepError(f"{len(allowed)} drawing verdicts for {len(points)} points")
    meets = tuple(not misses(point, binding) for point in points)
    holds = tuple(meet and not misses(point, goals) for meet, point in zip(meets, points))
    candidates = [index for index in range(len(points)) if meets[index] and allowed[index]]
    if not candidates:
        raise SweepError("no point that can be drawn meets the binding rows "
                         + ", ".join(rule.name for rule in binding))
    holding = [index for index in candidates if holds[index]]
    if holding:
        index = min(holding, key=lambda index: value(points[index], COST_CORNER, cost))
        return Choice(index, meets, holds, False)
    lead = goals[0].figure
    index = min(candidates, key=lambda index: (-min(value(points[index], corner, lead) for corner in CORNERS),
                                               value(points[index], COST_CORNER, cost)))
    return Choice(index, meets, holds, True)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    label:   str
    bench:   str
    corner:  str
    netlist: Path = None

    def folder(self, work):
        return Path(work) / self.label / f"{self.bench}_{self.corner}"


def stop_time(name):
    kind, tag, bits = benches.parts(name)
    if kind == "chain":
        return benches.chain(tag, bits)["stop"]
    return (benches.fig2c if kind == "fig2c" else benches.fanout)(tag)["stop"]


def kit_netlist():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE
    if not path.is_file():
        raise SweepError(f"{path}: the kit's SPICE netlist of its standard cells is missing")
    return path


def bench_run(run, work, kit, init):
    """Figures of one bench run and its wall time. Every failure names the run."""
    _, tag, _ = benches.parts(run.bench)
    folder = run.folder(work)
    given = {cell: kit[cell] if isinstance(kit, dict) else kit for cell in benches.KIT_CELLS}
    if tag != "kit":
        given[benches.DESIGNS[tag]] = run.netlist
    started = time.monotonic()
    try:
        ngspice(folder, benches.standalone(run.bench, CORNERS[run.corner], work, given=given), init)
        found = measured(run.bench, folder, CORNERS[run.corner].vdd)
    except (CharacteriseError, MeasureError, ValueError, OSError) as error:
        message = str(error)
        raise SweepError(message if str(folder) in message else f"{folder}: {message}") from None
    (folder / "wave.txt").unlink()
    return found, time.monotonic() - started


def measured(name, folder, vdd):
    """Figures of a bench from the waveform that its run left in folder,
    which must reach the bench's stop time."""
    kind, _, bits = benches.parts(name)
    probes = chain.probes(bits) if kind == "chain" else figures.probes(kind)
    wave = read_wrdata(Path(folder) / "wave.txt", probes)
    check_complete(wave, stop_time(name), folder)
    if kind == "chain":
        return chain.chain_figures(wave, bits, vdd)
    return (figures.fig2c_figures if kind == "fig2c" else figures.fanout_figures)(wave, vdd)


def run_all(runs, work, kit, init, log=sys.stderr, jobs=None):
    """Every run on a pool of one worker per core; the first failure stops the sweep."""
    results, total = {}, len(runs)
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        futures = {pool.submit(bench_run, run, work, kit, init): run for run in runs}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
                print(f"sweep: {len(results)} of {total} runs done, {total - len(results)} left",
                      file=log, flush=True)
        except BaseException:
            for pending in futures:
                pending.cancel()
            print("sweep: a run failed; waiting for the runs under way", file=log, flush=True)
            raise
    return results


def longest_first(run):
    kind, _, bits = benches.parts(run.bench)
    return -stop_time(run.bench) * (bits or 1) * (len(benches.FANOUTS) if kind == "fanout" else 1)


# ----------------------------------------------------------------------------
# Figures of a point
# ----------------------------------------------------------------------------

def point_figures(drive, goals, label, references, results):
    """Figures of one point at each corner, by BENCH.FIGURE and goal name."""
    found = {}
    for corner in CORNERS:
        values = dict(references[corner])
        for bench in drive.benches:
            for key, reading in results[(label, bench, corner)].items():
                values[f"{bench}.{key}"] = reading
        for goal in goals:
            upper, lower = goal.ratio
            if upper not in values or lower not in values:
                raise SweepError(f"{label} at {corner}: goal {goal.name} needs {upper} and {lower}")
            values[goal.name] = values[upper] / values[lower] if values[lower] > 0 else math.nan
        found[corner] = values
    return found


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number(found, unit):
    if unit == "":
        return f"{found:g}"
    if unit == "%":
        return f"{found:.2f}"
    if unit == "ratio":
        return f"{found:.3f}"
    return f"{found:,.1f}"


def table(rows, header):
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def heading(lines, title):
    lines += [title, "=" * len(title), ""]


def paragraph(lines, text):
    lines += textwrap.wrap(text, width=WRAP) + [""]


def pair(n, p):
    return f"{n}/{p}"


def counted(count, one, many):
    return f"{count} {one if count == 1 else many}"


def describe(point, fingers=True):
    text = (f"carry {pair(point.carry_n, point.carry_p)} nm, CI fingers {point.ci_fingers()}, "
            f"sum {pair(point.sum_n, point.sum_p)} nm, S {pair(point.s_n, point.s_p)} nm")
    if fingers:
        text += f", CO fingers {point.co_fingers}, S fingers {point.s_fingers}"
    return text


@dataclass
class Outcome:
    drive:       int
    points:      list
    indices:     list
    grid_size:   int
    figures:     list
    references:  dict
    binding:     list
    goals:       list
    choice:      Choice
    runs:        dict
    seconds:     float
    core:        Point = None
    core_source: str = None
    jobs:        int = None


def document(outcome, extracted=False):
    """The sweep table, or with extracted the table of its confirmation.
    Without a choice, no point met the binding rows."""
    drive, choice, goals = DRIVES[outcome.drive], outcome.choice, outcome.goals
    lead = goals[0]
    title = f"{drive.cell} Sizing Sweep" + (", Extracted" if extracted else "")
    command = f"--drive {outcome.drive}" + (" --confirm" if extracted else "")
    lines = [f".. Written by exsumma.sweep (python -m exsumma.sweep {command}) from its ngspice",
             ".. runs; do not edit."]
    if choice:
        lines.append(f".. pick: {outcome.points[choice.index].text()}")
    lines += ["", "=" * len(title), title, "=" * len(title), ""]

    scope = ("every point" if len(outcome.indices) == outcome.grid_size
             else f"{len(outcome.indices)} of the {outcome.grid_size} points")
    swept, run = (("transistor sizes", "The Fig. 2c bench and the 32-bit chain were") if outcome.drive == 1
                  else ("output inverters", "The Fig. 2c and fan-out benches were"))
    rule = (f"A point holds when it meets the binding rows of these benches and the "
            f"{'goal' if len(goals) == 1 else 'goals'} {' and '.join(goal.name for goal in goals)} at both corners.")
    if extracted:
        paragraph(lines, f"{len(outcome.indices)} points of the sizing sweep of {drive.cell} were drawn by the mirror "
                         "recipe, extracted with signoff extract in a folder of their own, and run again with the kit "
                         f"cells that make extracts. {run} run at tt and ss. {rule} The pick is the holding point of "
                         "least Fig. 2c PDP at tt, by the rule of the sweep." + kept_text(outcome.binding))
    else:
        paragraph(lines, f"The {swept} of {drive.cell} were swept at fixed steps on its schematic netlist, with the "
                         f"kit cells of the benches taken from the kit's own SPICE netlists. {run} run at tt and ss "
                         f"for {scope} of the grid. {rule} The pick is the holding point of least Fig. 2c PDP at tt, "
                         "and it must be confirmed on the extracted layout." + kept_text(outcome.binding))

    heading(lines, "1 Pick")
    if choice is None:
        paragraph(lines, "No point meets every binding row, so nothing is picked.")
    elif not choice.fallback:
        cost = value(outcome.figures[choice.index], COST_CORNER, drive.cost)
        paragraph(lines, f"Point {outcome.indices[choice.index]} is picked. It has the least Fig. 2c PDP at tt "
                         f"({cost:,.1f} aJ) of the {counted(sum(choice.holds), 'point', 'points')} that hold.")
    else:
        worst = min(value(outcome.figures[choice.index], corner, lead.figure) for corner in CORNERS)
        meeting = sum(choice.binding)
        paragraph(lines, f"No point holds. {counted(meeting, 'point meets', 'points meet')} every binding row "
                         f"but {'misses' if meeting == 1 else 'miss'} the {'goal' if len(goals) == 1 else 'goals'}. "
                         f"Point {outcome.indices[choice.index]} is picked because it has the greatest "
                         f"worst-corner {lead.name} ({worst:.3f}), which is short of {lead.least:g}.")
    if choice:
        paragraph(lines, f"Its sizes are {describe(outcome.points[choice.index])}.")

    heading(lines, "2 Points")
    if outcome.drive == 1:
        paragraph(lines, "The sizes of each point are given below as n/p widths in nm, with the finger counts "
                         "of the CI devices and of the CO and S inverters.")
        header = ["Point", "Carry", "CI", "CO", "Sum", "S", "S fingers", "Holds", "Misses"]
        sizes = lambda point: [pair(point.carry_n, point.carry_p), point.ci_fingers(), str(point.co_fingers),
                               pair(point.sum_n, point.sum_p), pair(point.s_n, point.s_p), str(point.s_fingers)]
    else:
        core = outcome.core
        paragraph(lines, f"Every point keeps the core of the drive-1 pick in {outcome.core_source} "
                         f"({describe(core, fingers=False)}), and folds the CO and S inverters into "
                         f"{FINGERS_2} fingers each. The CO fingers take the carry widths. The finger count and the "
                         "n/p finger width in nm of the S inverter of each point are given below.")
        header = ["Point", "CO fingers", "S", "S fingers", "Holds", "Misses"]
        sizes = lambda point: [str(point.co_fingers), pair(point.s_n, point.s_p), str(point.s_fingers)]
    rows = []
    for position, point in enumerate(outcome.points):
        missed = misses(outcome.figures[position], outcome.binding + goals)
        verdict = "yes" if not missed else "no"
        if drawn(point):
            verdict += ", not drawable"
        if choice and position == choice.index:
            verdict += ", pick"
        corners = {}
        for name, corner in missed:
            corners.setdefault(name, []).append(corner)
        rows.append([str(outcome.indices[position])] + sizes(point) +
                    [verdict, ", ".join(f"{name} ({', '.join(where)})" for name, where in corners.items())])
    lines += table(rows, header) + [""]
    undrawn = sorted({drawn(point) for point in outcome.points if drawn(point)})
    if undrawn:
        paragraph(lines, "A point marked not drawable is judged but never picked, because the mirror recipe "
                         "cannot draw it in the cell's area (" + "; ".join(undrawn) + ").")

    section = 3
    for corner in CORNERS:
        heading(lines, f"{section} Figures at {corner}")
        paragraph(lines, f"The figures of each point at {corner} are given below.")
        rows = [[str(outcome.indices[position])] +
                [number(value(found, corner, figure), unit) for _, figure, unit in drive.columns]
                for position, found in enumerate(outcome.figures)]
        lines += table(rows, ["Point"] + [header for header, _, _ in drive.columns]) + [""]
        section += 1

    heading(lines, f"{section} Reference")
    paragraph(lines, "The figures of the reference benches, each run once at each corner, are given below.")
    rows = []
    for bench in sorted({key.partition(".")[0] for key in outcome.references[COST_CORNER]}):
        kind, _, _ = benches.parts(bench)
        for key, unit in REFERENCE_FIGURES[kind]:
            rows.append([bench, f"{key} ({unit})" if unit else key] +
                        [number(value(outcome.references, corner, f"{bench}.{key}"), unit) for corner in CORNERS])
    lines += table(rows, ["Bench", "Figure"] + list(CORNERS)) + [""]
    section += 1

    heading(lines, f"{section} Runs")
    total = sum(count for count, _ in outcome.runs.values())
    paragraph(lines, f"{total} ngspice runs were made on {outcome.jobs or os.cpu_count()} workers in "
                     f"{outcome.seconds:,.0f} s of wall time. The runs of each bench and the longest of them are "
                     "given below.")
    rows = [[bench, str(count), f"{longest:,.0f}"] for bench, (count, longest) in outcome.runs.items()]
    lines += table(rows, ["Bench", "Runs", "Longest run (s)"])
    return "\n".join(lines) + "\n"


def kept_text(binding):
    kept = [rule.name for rule in binding if rule.ratio]
    if not kept:
        return ""
    return (f" The {'goal' if len(kept) == 1 else 'goals'} {' and '.join(kept)}, which the drawn cell already "
            f"{'meets' if len(kept) == 1 else 'meet'}, {'is' if len(kept) == 1 else 'are'} judged with the "
            "binding rows, so that no pick gives it up.")


def read_core(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no drive-1 sweep table; run the drive-1 sweep first")
    match = re.search(r"^\.\. pick: (.+)$", path.read_text(), re.M)
    if not match:
        raise SweepError(f"{path}: no pick line")
    return read_point(match.group(1))



# ----------------------------------------------------------------------------
# Confirmation on extracted layout
# ----------------------------------------------------------------------------

CONFIG = """include = "{limits}"

[library]
cells     = ["{cell}"]
layout    = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}/{{cell}}.cdl"
lef       = ["lef/{{cell}}.lef"]
joined    = ["VSS"]
"""


def extracted_kit(netlists):
    found = {}
    for cell in benches.KIT_CELLS:
        path = (Path(netlists) / f"{cell}.spice").resolve()
        if not path.is_file():
            raise SweepError(f"{path}: no extracted kit cell; run make first")
        found[cell] = path
    return found


def extract(cell, point, folder, limits):
    """Draw a point with the mirror recipe in a folder of its own, and
    extract it there with signoff, as make does for the drawn cells."""
    from exsumma import layout

    reason = drawn(point)
    if reason:
        raise SweepError(f"{folder.name}: the mirror recipe cannot draw it ({reason})")
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "cells" / cell).mkdir(parents=True)
    (folder / "cells" / cell / f"{cell}.cdl").write_text(cdl(cell, point))
    (folder / "confirm.toml").write_text(CONFIG.format(limits=Path(limits).resolve(), cell=cell))
    try:
        layout.write_gds(layout.build(mirror.recipe(cell, sizes(point))), folder / "build" / "gds" / f"{cell}.gds")
    except layout.RecipeError as error:
        raise SweepError(f"{folder.name}: {error}") from None
    done = subprocess.run(["signoff", "extract", "confirm.toml", cell], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "extract.log").write_text(done.stdout)
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise SweepError(f"{folder}: signoff extract failed, see extract.log")
    return netlist.resolve()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def chosen(text, count):
    try:
        indices = [int(word) for word in text.split(",")]
    except ValueError:
        raise SweepError(f"--points {text!r}: give point numbers separated by commas") from None
    if len(set(indices)) != len(indices) or not all(0 <= index < count for index in indices):
        raise SweepError(f"--points {text!r}: each point once, from 0 to {count - 1}")
    return sorted(indices)


def written(path, cell, point):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice(cdl(cell, point)))
    return path.resolve()


def sweep(options):
    """Every point of the grid on the schematic, or with --confirm the listed
    points drawn, extracted and run again against the extracted kit cells.
    The pick follows the same rule in both."""
    started = time.monotonic()
    drive = DRIVES[options.drive]
    binding, goals = rules(options.limits, drive)
    core = read_core(options.core) if options.drive == 2 else None
    every = grid(options.drive, core)
    if options.confirm:
        indices = chosen(options.confirm, len(every))
        work, kit = Path(options.work) / "confirm", extracted_kit(options.netlists)
        netlist = lambda label, cell, point: extract(cell, point, work / label, options.limits)
    else:
        indices = chosen(options.points, len(every)) if options.points else list(range(len(every)))
        work, kit = Path(options.work), kit_netlist()
        netlist = lambda label, cell, point: written(work / label / f"{cell}.spice", cell, point)
    points = [every[index] for index in indices]
    init = spiceinit()

    # netlists, one folder per point
    runs = [Run("kit", bench, corner) for bench in drive.references for corner in CORNERS]
    if options.drive == 2:
        core_netlist = netlist("drive2_core", DRIVES[1].cell, core)
        runs += [Run("drive2_core", "fanout_mirror_1", corner, core_netlist) for corner in CORNERS]
    labels = []
    for index, point in zip(indices, points):
        label = f"drive{options.drive}_point{index:02d}"
        point_netlist = netlist(label, drive.cell, point)
        labels.append(label)
        runs += [Run(label, bench, corner, point_netlist) for bench in drive.benches for corner in CORNERS]
    runs.sort(key=longest_first)

    results = run_all(runs, work, kit, init, jobs=options.jobs)
    figures_by_run = {(run.label, run.bench, run.corner): found for run, (found, _) in results.items()}
    references = {corner: {f"{run.bench}.{key}": reading for run, (found, _) in results.items()
                           if run.label in ("kit", "drive2_core") and run.corner == corner
                           for key, reading in found.items()}
                  for corner in CORNERS}
    ratios = [rule for rule in binding + goals if rule.ratio]
    figures_of = [point_figures(drive, ratios, label, references, figures_by_run) for label in labels]

    counts = {}
    for run, (_, seconds) in sorted(results.items(), key=lambda item: item[0].bench):
        count, longest = counts.get(run.bench, (0, 0.0))
        counts[run.bench] = (count + 1, max(longest, seconds))
    outcome = Outcome(options.drive, points, indices, len(every), figures_of, references, binding, goals,
                      None, counts, 0.0, core, options.core, options.jobs)
    try:
        outcome.choice = pick(figures_of, binding, goals, drive.cost, [drawn(point) is None for point in points])
    except SweepError as error:
        outcome.seconds = time.monotonic() - started
        kept = work / f"drive{options.drive}_sweep.rst"
        kept.write_text(document(outcome, extracted=bool(options.confirm)))
        raise SweepError(f"{error}; the figures are in {kept}") from None
    outcome.seconds = time.monotonic() - started
    return outcome


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsumma.sweep")
    parser.add_argument("--drive", type=int, required=True, choices=sorted(DRIVES))
    parser.add_argument("--table", required=True, help="RST table to write")
    parser.add_argument("--core", help="drive-1 sweep table whose pick is the core of drive 2")
    parser.add_argument("--work", default="build/sweep")
    parser.add_argument("--points", help="point numbers to run, separated by commas (default: every point)")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    parser.add_argument("--confirm", help="point numbers to draw, extract and run again, separated by commas")
    parser.add_argument("--netlists", default="build/extracted", help="extracted kit cells, for --confirm")
    options = parser.parse_args(argv)
    if options.drive == 2 and not options.core:
        parser.error("--drive 2 needs --core, the drive-1 sweep table")

    try:
        outcome = sweep(options)
    except SweepError as error:
        print(f"exsumma.sweep: {error}", file=sys.stderr)
        return 1
    table_path = Path(options.table)
    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text(document(outcome, extracted=bool(options.confirm)))
    choice = outcome.choice
    verdict = "holds" if not choice.fallback else "misses the goals and is the best of those meeting the binding rows"
    print(f"sweep: the drive {options.drive} pick is point {outcome.indices[choice.index]}, which {verdict}; "
          f"see {table_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
