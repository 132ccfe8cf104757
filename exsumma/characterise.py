# ----------------------------------------------------------------------------
# characterise.py  Liberty of extracted cells from ngspice runs
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from exsumma import liberty
from exsumma.logic import FunctionError, evaluate, read_model, states
from exsumma.measure import MeasureError, edge, integral, read_wrdata, settled

# ----------------------------------------------------------------------------
# Corners and grid
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    library: str
    hold:    bool
    settle:  float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25,  "exsumma_tt_1p20V_25C",  True,  1.0),
    "ss": Corner("ss", "mos_ss", 1.08, 125, "exsumma_ss_1p08V_125C", False, 1.8),
}

# the kit's 7 by 7 grid (ns, pF)
SLEWS      = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS      = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
HOLD_LOADS = (0.001, 0.0648, 0.3)

# load of the other output in the hold runs, none and max_capacitance
HOLD_OTHER_LOADS = (0.0, liberty.MAX_CAPACITANCE)

# side states are ranked on a subgrid
PROBE_SLEW = 0.3294
PROBE_LOAD = 0.0648
RANK_POINTS = ((SLEWS[0], LOADS[0]), (SLEWS[0], LOADS[-1]), (PROBE_SLEW, PROBE_LOAD),
               (SLEWS[-1], LOADS[0]), (SLEWS[-1], LOADS[-1]))
RANK_SHARE   = 0.05
RANK_SECONDS = 1e-12

# pin capacitance runs, every output at the lightest load
CAP_SLEW = 0.0966

# a straight ramp whose 20% to 80% part takes the slew
RAMP_SHARE = 0.6

# The output edges last about 20 ps at the lightest load and nanoseconds at
# the heaviest, so the maximum time step grows with the load from 2.5 ps.
MIN_STEP     = 2.5e-12
STEP_PER_CAP = 150e-12 / 1e-12
RAMP_START = 0.1e-9

# settling time after a ramp, scaled by the corner's factor
SETTLE_BASE    = 0.5e-9
SETTLE_PER_CAP = 40e-9 / 1e-12

# added points where linear interpolation misses a quadratic by more
BEND_SHARE   = 0.025
BEND_SECONDS = 1e-12
BEND_LIMIT   = 2

SUPPLY = "vsupply"
GROUND = "vground"
RAILS  = ("VDD", "VSS")

FATAL = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|could not find|"
                   r"unknown subckt|singular matrix|simulation interrupted", re.IGNORECASE | re.MULTILINE)


# table tolerance against a simulation, that of the arcs check: 5% of the
# simulated value, or 2 ps where that is more
TOLERANCE_SHARE   = 0.05
TOLERANCE_SECONDS = 2e-12


class CharacteriseError(Exception):
    pass


def tolerance(reference):
    """Allowed distance in s of a table entry from a simulated delay or transition."""
    return max(TOLERANCE_SHARE * abs(reference), TOLERANCE_SECONDS)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclass
class Cell:
    name:      str
    ports:     list
    inputs:    list
    outputs:   list
    functions: dict
    area:      float
    netlist:   Path

    def outputs_for(self, values):
        return {output: evaluate(self.functions[output], values) for output in self.outputs}


def subckt_ports(netlist, name):
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist; run signoff extract first")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacteriseError(f"{netlist}: no .subckt {name}")


def lef_area(lef, name):
    if not lef.is_file():
        raise CharacteriseError(f"{lef}: no LEF")
    text = lef.read_text()
    macro = re.search(rf"MACRO\s+{re.escape(name)}\b(.*?)END\s+{re.escape(name)}\b", text, re.S)
    size = macro and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1))
    if not size:
        raise CharacteriseError(f"{lef}: no SIZE for {name}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def read_cell(name, netlists, models, lefs):
    netlist = Path(netlists) / f"{name}.spice"
    ports = subckt_ports(netlist, name)
    try:
        module, inputs, outputs, functions = read_model(Path(models) / f"{name}.v")
    except FunctionError as error:
        raise CharacteriseError(str(error)) from None
    if module != name:
        raise CharacteriseError(f"the Verilog model of {name} is module {module}")
    signals = [port for port in ports if port not in RAILS]
    if sorted(signals) != sorted(inputs + outputs) or not all(rail in ports for rail in RAILS):
        raise CharacteriseError(f"{netlist}: ports {ports} are not the model's {inputs + outputs} and {list(RAILS)}")
    area = lef_area(Path(lefs) / f"{name}.lef", name)
    return Cell(name, ports, inputs, outputs, functions, area, netlist.resolve())


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_header(cell, corner, title):
    lines = [
        f"* {cell.name} {title}, {corner.name}",
        f".lib cornerMOSlv.lib {corner.process}",
        f".include {cell.netlist}",
        f".temp {corner.temp}",
        f"{SUPPLY} vdd 0 {corner.vdd}",
        f"{GROUND} vss 0 0",
    ]
    nodes = " ".join(port.lower() for port in cell.ports)
    return lines, f"xcell {nodes} {cell.name}"


@dataclass(frozen=True)
class ArcRun:
    pin:   str
    side:  tuple
    slew:  float
    loads: tuple

    @property
    def ramp(self):
        return self.slew * 1e-9 / RAMP_SHARE

    def values(self, level):
        return {self.pin: level, **dict(self.side)}

    def label(self, slews=None):
        side = " ".join(f"{name}={value}" for name, value in self.side)
        loads = " ".join(f"{name}={load:g}pF" for name, load in self.loads)
        slews = ", ".join(f"{slew:g}" for slew in slews or [self.slew])
        return f"{self.pin} ({side}) slew {slews} ns, {loads}"


def windows(run, corner):
    """Start of the rising ramp, start of the falling ramp and the end of the run."""
    heaviest = max(load for _, load in run.loads) * 1e-12
    wait = corner.settle * (SETTLE_BASE + SETTLE_PER_CAP * heaviest)
    rise = RAMP_START
    fall = rise + run.ramp + wait
    return rise, fall, fall + run.ramp + wait


def max_step(run, scale=1.0):
    """2.5 ps, or longer in proportion to the lightest load, times scale. An
    unloaded output is left out, because no table takes its edge."""
    lightest = min((load for _, load in run.loads if load > 0), default=0.0)
    return scale * max(MIN_STEP, STEP_PER_CAP * lightest * 1e-12)


def arc_deck(cell, corner, runs, step=None):
    """One deck for runs that share input, side state and loads. The ramp
    times are parameters, and each later run sets them with alterparam and
    starts again from reset, so that every run begins at its own operating
    point while ngspice and the models are loaded once."""
    first = runs[0]
    if any((run.pin, run.side, run.loads) != (first.pin, first.side, first.loads) for run in runs):
        raise CharacteriseError(f"{cell.name}: the runs of one deck must share input, side state and loads")
    lines, instance = deck_header(cell, corner, first.label([run.slew for run in runs]))
    vdd = corner.vdd

    def ramps(run):
        rise, fall, _ = windows(run, corner)
        return {"rise_start": rise, "rise_stop": rise + run.ramp, "fall_start": fall, "fall_stop": fall + run.ramp}

    lines.insert(1, ".param " + " ".join(f"{name}={value:.6e}" for name, value in ramps(first).items()))
    for name in cell.inputs:
        if name == first.pin:
            lines.append(f"v{name.lower()} {name.lower()} 0 PWL(0 0 {{rise_start}} 0 {{rise_stop}} {vdd} "
                         f"{{fall_start}} {vdd} {{fall_stop}} 0)")
        else:
            lines.append(f"v{name.lower()} {name.lower()} 0 {vdd if dict(first.side)[name] else 0}")
    for name, load in first.loads:
        if load > 0:
            lines.append(f"cload_{name.lower()} {name.lower()} 0 {load:g}p")
    lines.append(instance)
    probes = {f"v({name.lower()})": name for name in cell.inputs + cell.outputs}
    probes.update({f"i({SUPPLY})": "supply", f"i(v{first.pin.lower()})": "input"})

    # only the probes are kept, which saves a seventh of the run time
    lines += [f".save {' '.join(probes)}", ".control", "set wr_singlescale", "set wr_vecnames"]
    stops = []
    for index, run in enumerate(runs):
        stops.append(windows(run, corner)[2])
        if index:
            lines += [f"alterparam {name}={value:.6e}" for name, value in ramps(run).items()] + ["reset"]
        lines += [f"tran 1p {stops[-1]:.6e} 0 {step or max_step(run):.3e}",
                  f"wrdata wave_{index}.txt {' '.join(probes)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, stops


def leakage_deck(cell, corner, values):
    label = " ".join(f"{name}={value}" for name, value in values.items())
    lines, instance = deck_header(cell, corner, f"leakage {label}")
    for name in cell.inputs:
        lines.append(f"v{name.lower()} {name.lower()} 0 {corner.vdd if values[name] else 0}")
    lines += [instance, ".control", "op", f"print i({SUPPLY})", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise CharacteriseError(f"{kit}: the kit's ngspice init file is missing")
    return kit.read_text() + "\nset num_threads=1\n"


def ngspice(folder, deck, init):
    """Run one deck in its own folder and return the log."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    (folder / "run.log").write_text(done.stdout)
    fatal = FATAL.search(done.stdout)
    if done.returncode or fatal:
        reason = fatal.group(0).strip() if fatal else f"exit status {done.returncode}"
        raise CharacteriseError(f"{folder}: ngspice failed ({reason}), see run.log")
    return done.stdout


def check_complete(wave, stop, folder):
    if wave.time[-1] < stop * (1 - 1e-9):
        raise CharacteriseError(f"{folder}: the run stopped at {wave.time[-1]:.4g} s of {stop:.4g} s")


# ----------------------------------------------------------------------------
# Arc runs
# ----------------------------------------------------------------------------

@dataclass
class EdgeResult:
    outputs: dict = field(default_factory=dict)     # name: (rising, delay s, slew s)
    energy:  float = 0.0                            # J, internal
    charge:  float = 0.0                            # C, into the switching input


def measure_arc(wave, cell, corner, run, leakage):
    """Both edges of one run: output delays and slews, internal energy, input charge."""
    vdd = corner.vdd
    rise, fall, stop = windows(run, corner)
    spans = {1: (rise, fall), 0: (fall, min(stop, wave.time[-1]))}
    results = {}
    for level, (start, end) in spans.items():
        before = cell.outputs_for(run.values(1 - level))
        after = cell.outputs_for(run.values(level))
        for name, value in before.items():
            settled(wave, name, vdd, value, start)

        moment, _ = edge(wave, run.pin, vdd, bool(level), start, start + run.ramp)
        result = EdgeResult()
        for name in cell.outputs:
            settled(wave, name, vdd, after[name], end)
            if after[name] != before[name]:
                half, slew = edge(wave, name, vdd, bool(after[name]), start, end)
                result.outputs[name] = (bool(after[name]), half - moment, slew)

        # supply energy less leakage and the charge of rising loads
        loads = dict(run.loads)
        drawn = -vdd * integral(wave, "supply", start, end)
        static = 0.5 * (leakage[key(run.values(1 - level), cell)] + leakage[key(run.values(level), cell)])
        charged = sum(loads[name] * 1e-12 * vdd * vdd for name, (rising, _, _) in result.outputs.items() if rising)
        result.energy = drawn - static * (end - start) - charged
        result.charge = abs(integral(wave, "input", start, end))
        results[level] = result
    return results


def key(values, cell):
    return tuple(values[name] for name in cell.inputs)


def arc_job(cell, corner, runs, folder, init, leakage, step=None):
    """Both edges of every run of one deck."""
    deck, probes, stops = arc_deck(cell, corner, runs, step)
    ngspice(folder, deck, init)
    results = []
    for index, (run, stop) in enumerate(zip(runs, stops)):
        wave_path = Path(folder) / f"wave_{index}.txt"
        try:
            wave = read_wrdata(wave_path, probes)
            check_complete(wave, stop, folder)
            results.append(measure_arc(wave, cell, corner, run, leakage))
        except MeasureError as error:
            raise CharacteriseError(f"{folder}: {run.label()}: {error}") from None

        # a run's waveform is kept only when it failed, because signoff copies
        # the build folder for every fault
        wave_path.unlink()
    return results


def leakage_job(cell, corner, values, folder, init):
    log = ngspice(folder, leakage_deck(cell, corner, values), init)
    match = re.search(rf"^i\({SUPPLY}\)\s*=\s*(\S+)", log, re.M)
    if not match:
        raise CharacteriseError(f"{folder}: no supply current in the ngspice output")
    try:
        current = float(match.group(1))
    except ValueError:
        raise CharacteriseError(f"{folder}: supply current {match.group(1)!r} is not a number") from None
    return -current * corner.vdd


# ----------------------------------------------------------------------------
# Run pool
# ----------------------------------------------------------------------------

class Pool:
    def __init__(self, folder, jobs, init, log=sys.stderr):
        self.folder = Path(folder)
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.jobs = jobs
        self.init = init
        self.log = log
        self.count = 0
        self.runs = 0
        self.states = (0, 0)
        self.hold_excess = None

    def map(self, stage, function, items):
        """Run function(item, folder) for every item, one ngspice process per worker."""
        items = list(items)
        total = len(items)
        done = 0
        step = max(1, total // 10)
        with ThreadPoolExecutor(max_workers=self.jobs) as executor:
            futures = [executor.submit(function, item, self.folder / f"{stage}_{index:04d}")
                       for index, item in enumerate(items)]
            results = []
            try:
                for future in futures:
                    results.append(future.result())
                    done += 1
                    if done % step == 0 or done == total:
                        print(f"{self.folder.parent.name} {self.folder.name} {stage}: "
                              f"{done} runs done, {total - done} left", file=self.log, flush=True)
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
        self.count += total
        return results


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

def side_states(cell, pin):
    others = [name for name in cell.inputs if name != pin]
    return [tuple(state.items()) for state in states(others)]


def toggles(cell, pin, side, output):
    values = dict(side)
    low = cell.outputs_for({pin: 0, **values})[output]
    high = cell.outputs_for({pin: 1, **values})[output]
    return low != high, high > low


def slowest(delays):
    """Side state with the greatest delay; the first listed wins a tie."""
    if not delays:
        raise CharacteriseError("no side state to choose from")
    best = None
    for side, delay in delays:
        if best is None or delay > best[1]:
            best = (side, delay)
    return best[0]


def ranked(delays, share=RANK_SHARE, seconds=RANK_SECONDS):
    """Side states within share (or seconds) of the slowest at some ranking
    point. delays holds one list of (side, delay) for each edge of an arc at
    each ranking point. The states keep the order of their first listing."""
    kept = []
    for entries in delays:
        if not entries:
            raise CharacteriseError("no side state to rank")
        top = max(delay for _, delay in entries)
        for side, delay in entries:
            if top - delay <= max(share * abs(top), seconds) and side not in kept:
                kept.append(side)
    return kept


def output_edge(results, output, rising):
    """The edge of one output in a two-edge run, with the window it fell in."""
    found = [(level, result) for level, result in results.items()
             if output in result.outputs and result.outputs[output][0] == rising]
    if len(found) != 1:
        raise CharacteriseError(f"{output} {'rises' if rising else 'falls'} {len(found)} times in one run")
    return found[0]


# ----------------------------------------------------------------------------
# Sharp bends
# ----------------------------------------------------------------------------

def bends(axis, values, share=BEND_SHARE, seconds=BEND_SECONDS, limit=BEND_LIMIT):
    """Midpoints of axis intervals where a quadratic through three neighbours
    leaves the straight line by more than share and seconds. values is one
    list per curve along the axis. The limit keeps the worst intervals."""
    misses = {}
    for curve in values:
        for index in range(len(axis) - 1):
            middle = 0.5 * (axis[index] + axis[index + 1])
            straight = 0.5 * (curve[index] + curve[index + 1])
            for first in (index - 1, index):
                if first < 0 or first + 2 >= len(axis):
                    continue
                triple = range(first, first + 3)
                curved = quadratic([axis[i] for i in triple], [curve[i] for i in triple], middle)
                miss = abs(curved - straight)
                if miss > max(share * abs(straight), seconds):
                    misses[index] = max(misses.get(index, 0.0), miss / max(abs(straight), seconds))
    chosen = sorted(sorted(misses, key=lambda index: (-misses[index], index))[:limit])
    return [round(0.5 * (axis[index] + axis[index + 1]), 6) for index in chosen]


def quadratic(xs, ys, x):
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        term = yi
        for j, xj in enumerate(xs):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


# ----------------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------------

def characterise_cell(cell, corner, pool, step_scale=1.0):
    """Tables of one cell at one corner. A step_scale other than 1 multiplies
    every run's maximum time step, for convergence runs only."""
    init = pool.init

    # leakage per input state
    vectors = states(cell.inputs)
    powers = pool.map("leakage", lambda values, folder: leakage_job(cell, corner, values, folder, init), vectors)
    pool.runs += len(vectors)
    leakage = {key(values, cell): power for values, power in zip(vectors, powers)}

    # Runs that share input, side state and loads go into one deck, in order
    # of slew, and the longest decks start first.
    def arcs(stage, runs):
        decks = {}
        for index, run in enumerate(runs):
            decks.setdefault((run.pin, run.side, run.loads), []).append(index)
        decks = sorted((sorted(indices, key=lambda index: runs[index].slew) for indices in decks.values()),
                       key=lambda indices: -sum(windows(runs[index], corner)[2] for index in indices))
        done = pool.map(stage, lambda indices, folder: arc_job(cell, corner, [runs[index] for index in indices],
                                                              folder, init, leakage,
                                                              max_step(runs[indices[0]], step_scale)), decks)
        results = [None] * len(runs)
        for indices, batch in zip(decks, done):
            for index, result in zip(indices, batch):
                results[index] = result
        pool.runs += len(runs)
        return results

    def loads(value, output=None, other=None):
        return tuple((name, value if output in (None, name) else other) for name in cell.outputs)

    grid = {}

    def fill(stage, points):
        runs = [ArcRun(pin, side, slew, loads(load)) for (pin, side), slew, load in points]
        for ((state, slew, load), results) in zip(points, arcs(stage, runs)):
            grid[(state, slew, load)] = results

    # every state at the capacitance point, which is also a table point, and
    # every state that switches an output on the ranking subgrid
    every = [(pin, side) for pin in cell.inputs for side in side_states(cell, pin)]
    switching = [(pin, side) for pin, side in every
                 if any(toggles(cell, pin, side, output)[0] for output in cell.outputs)]
    fill("rank", list(dict.fromkeys([(state, CAP_SLEW, LOADS[0]) for state in every] +
                                    [(state, slew, load) for state in switching for slew, load in RANK_POINTS])))

    # pin capacitance, every output at the lightest load
    cap_runs = [ArcRun(pin, side, CAP_SLEW, loads(LOADS[0])) for pin, side in every]
    capacitance = pin_capacitance(cap_runs, [grid[(state, CAP_SLEW, LOADS[0])] for state in every], corner.vdd)

    # Only the states within RANK_SHARE of the slowest at some ranking point
    # are tabulated, and each table point takes the slowest of them there.
    # One ranking point was not enough: the S rise of exs_fa_mirror_1 at
    # 1.263 ns and 0.0234 pF came from a state that was faster at the centre.
    arcs_of, edges_of = {}, {pin: [] for pin in cell.inputs}
    for pin in cell.inputs:
        for output in cell.outputs:
            sides = [side for side in side_states(cell, pin) if toggles(cell, pin, side, output)[0]]
            if not sides:
                continue
            for rising in (True, False):
                for slew, load in RANK_POINTS:
                    edges_of[pin].append([(side, timing(grid[((pin, side), slew, load)], output, rising)[0])
                                          for side in sides])
            senses = {toggles(cell, pin, side, output)[1] for side in sides}
            arcs_of[(pin, output)] = {
                "sense": "non_unate" if len(senses) > 1 else ("positive_unate" if True in senses else "negative_unate"),
                "sides": sides,
                "holds": list(sides),
            }
    kept = {pin: ranked(edges) for pin, edges in edges_of.items() if edges}
    for (pin, _), arc in arcs_of.items():
        arc["sides"] = [side for side in arc["sides"] if side in kept[pin]]

    tabulated = sorted((pin, side) for pin, sides in kept.items() for side in sides)
    pool.states = (len(tabulated), len(switching))
    fill("tables", [(state, slew, load) for state in tabulated for slew in SLEWS for load in LOADS
                    if (state, slew, load) not in grid])

    # added points, shared by every state of an input so that its tables
    # keep one pair of axes
    axes, added = {}, []
    for pin in cell.inputs:
        states_of_pin = [state for state in tabulated if state[0] == pin]
        if not states_of_pin:
            continue
        curves_by_load, curves_by_slew = [], []
        for state in states_of_pin:
            for output in cell.outputs:
                for rising in (True, False):
                    try:
                        table = [[timing(grid[(state, slew, load)], output, rising) for load in LOADS]
                                 for slew in SLEWS]
                    except CharacteriseError:
                        continue
                    for column in (0, 1):
                        curves_by_load += [[point[column] for point in row] for row in table]
                        curves_by_slew += [[row[index][column] for row in table] for index in range(len(LOADS))]
        axes[pin] = (sorted(list(SLEWS) + bends(SLEWS, curves_by_slew)),
                     sorted(list(LOADS) + bends(LOADS, curves_by_load)))
        added += [(state, slew, load) for state in states_of_pin for slew in axes[pin][0] for load in axes[pin][1]
                  if (state, slew, load) not in grid]
    if added:
        fill("bends", added)

    # every side state that switches the output, for hold, with the other
    # output unloaded and at its max_capacitance: each group keeps the end
    # whose edges come earlier, so that the least delay over an arc's hold
    # groups is that of the fastest state and the earlier end at every point
    hold, related = {}, {}
    if corner.hold:
        points = [((pin, output), side, slew, load) for (pin, output), arc in arcs_of.items()
                  for side in arc["holds"] for slew in SLEWS for load in HOLD_LOADS]
        both = {}
        for other in HOLD_OTHER_LOADS:
            runs = [ArcRun(pin, side, slew, loads(load, output, other)) for (pin, output), side, slew, load in points]
            for ((arc, side, slew, load), results) in zip(points, arcs("hold", runs)):
                both[(arc, side, other, slew, load)] = results
        ends = {(arc, side): earlier_end(both, arc, side, arc[1]) for arc, entry in arcs_of.items()
                for side in entry["holds"]}
        pool.hold_excess = max((excess for _, excess in ends.values()), default=None)
        hold = {(arc, side, slew, load): both[(arc, side, ends[(arc, side)][0], slew, load)]
                for arc, side, slew, load in points}
        related = {key: end for key, (end, _) in ends.items() if end > 0}

    return build_tables(cell, corner, arcs_of, axes, grid, hold, capacitance, leakage, vectors, related)


def slowest_at(grid, pin, sides, slew, load, output, rising):
    """Results of the side state whose output edge is slowest at one table
    point; the first listed wins a tie."""
    delays = [(side, timing(grid[((pin, side), slew, load)], output, rising)[0]) for side in sides]
    return grid[((pin, slowest(delays)), slew, load)]


def earlier_end(hold, arc, side, output):
    """Load of the other output at which a hold group is tabulated, and how
    far its delays lie above those of the other end at worst, as a share of
    the table tolerance over every point and edge. The end that lies least
    above the other is taken, and the first end wins a tie."""
    def worst(end, against):
        return max((timing(hold[(arc, side, end, slew, load)], output, rising)[0] -
                    timing(hold[(arc, side, against, slew, load)], output, rising)[0]) /
                   tolerance(timing(hold[(arc, side, against, slew, load)], output, rising)[0])
                   for slew in SLEWS for load in HOLD_LOADS for rising in (True, False))
    first, second = HOLD_OTHER_LOADS
    ends = [(worst(first, second), first), (worst(second, first), second)]
    excess, end = min(ends, key=lambda found: found[0])
    return end, excess


def related_output(cell, output):
    """The one other output, which a table at its max_capacitance names."""
    others = [name for name in cell.outputs if name != output]
    if len(others) != 1:
        raise CharacteriseError(f"{cell.name}: a hold table of {output} can name one related output, "
                                f"and the cell has {len(others)} others")
    return others[0]


def pin_capacitance(runs, results, vdd):
    """Rise and fall charge over swing of each run, listed by input pin."""
    capacitance = {}
    for run, edges in zip(runs, results):
        capacitance.setdefault(run.pin, []).append((edges[1].charge / vdd, edges[0].charge / vdd))
    return capacitance


def timing(results, output, rising):
    level, result = output_edge(results, output, rising)
    _, delay, slew = result.outputs[output]
    return delay, slew


def energy(results, output, rising):
    """Internal energy of the edge, shared equally by the outputs that switch in it."""
    level, result = output_edge(results, output, rising)
    return result.energy / len(result.outputs)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def build_tables(cell, corner, arcs_of, axes, grid, hold, capacitance, leakage, vectors, related=None):
    """Liberty view of a cell. related gives the other output's load of each
    hold group, (arc, side), that was run with it loaded."""
    related = related or {}
    ns, pj = 1e9, 1e12
    pins = []
    for output in cell.outputs:
        groups, powers = [], []
        for pin in cell.inputs:
            arc = arcs_of.get((pin, output))
            if not arc:
                continue
            tables = {}
            slews, caps = axes[pin]
            for rising, delay_name, slew_name, power_name in ((True, "cell_rise", "rise_transition", "rise_power"),
                                                              (False, "cell_fall", "fall_transition", "fall_power")):
                points = [[slowest_at(grid, pin, arc["sides"], slew, load, output, rising) for load in caps]
                          for slew in slews]
                tables[delay_name] = liberty.Table(slews, caps, [[timing(p, output, rising)[0] * ns for p in row] for row in points])
                tables[slew_name] = liberty.Table(slews, caps, [[timing(p, output, rising)[1] * ns for p in row] for row in points])
                tables[power_name] = liberty.Table(slews, caps, [[energy(p, output, rising) * pj for p in row] for row in points])
            groups.append(liberty.Timing(pin, arc["sense"], None, {name: tables[name] for name in
                                         ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}))
            powers.append(liberty.Power(pin, {name: tables[name] for name in ("rise_power", "fall_power")}))
            for side in arc["holds"] if hold else ():
                rising_with_pin = toggles(cell, pin, side, output)[1]
                other = related.get(((pin, output), side))
                hold_tables = {}
                for rising, delay_name, slew_name in ((True, "cell_rise", "rise_transition"),
                                                      (False, "cell_fall", "fall_transition")):
                    points = [[hold[((pin, output), side, slew, load)] for load in HOLD_LOADS] for slew in SLEWS]
                    for name, column in ((delay_name, 0), (slew_name, 1)):
                        hold_tables[name] = liberty.Table(SLEWS, HOLD_LOADS,
                                                          [[timing(p, output, rising)[column] * ns for p in row]
                                                           for row in points], other)
                groups.append(liberty.Timing(pin, "positive_unate" if rising_with_pin else "negative_unate",
                                             dict(side), hold_tables,
                                             related_output(cell, output) if other else None))
        pins.append(liberty.OutputPin(output, liberty.function(cell.functions[output]), groups, powers))

    inputs = []
    for pin in cell.inputs:
        rises = [rise * pj for rise, _ in capacitance[pin]]
        falls = [fall * pj for _, fall in capacitance[pin]]
        inputs.append(liberty.InputPin(pin, rises, falls))

    states_ = [(values, leakage[key(values, cell)] * pj) for values in vectors]
    return liberty.CellView(cell.name, cell.area, inputs, pins, states_)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsumma.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--models", default="verilog")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--report", help="run count and wall time per cell")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="multiply every maximum time step, for convergence runs (default: 1)")
    options = parser.parse_args(argv)
    corner = CORNERS[options.corner]
    if not options.step_scale > 0:
        parser.error("--step-scale must be above 0")

    try:
        if len(set(options.cells)) != len(options.cells):
            raise CharacteriseError("a cell is given twice")
        cells = [read_cell(name, options.netlists, options.models, options.lef) for name in options.cells]
        init = spiceinit()
        views, rows = [], []
        for cell in cells:
            pool = Pool(Path(options.work) / corner.name / cell.name, options.jobs, init)
            started = time.monotonic()
            views.append(characterise_cell(cell, corner, pool, options.step_scale))
            rows.append((cell.name, pool.count, pool.runs, time.monotonic() - started, pool.states,
                         pool.hold_excess))
        text = liberty.library(corner, views)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if options.report:
        lines = [f"{'cell':<20} {'corner':<6} {'processes':>9} {'runs':>6} {'wall_s':>8} {'jobs':>5} {'run_s':>6} "
                 f"{'states':>7}"]
        lines += [f"{name:<20} {corner.name:<6} {count:>9} {runs:>6} {seconds:>8.1f} {options.jobs:>5} "
                  f"{seconds * options.jobs / runs:>6.2f} {f'{kept}/{ranked}':>7}"
                  for name, count, runs, seconds, (kept, ranked), _ in rows]
        Path(options.report).write_text("\n".join(lines) + "\n")
    for name, count, runs, seconds, (kept, ranked), excess in rows:
        holds = "" if excess is None else (f", each hold group at most {excess:.3f} of the table tolerance past "
                                           f"the other end of the other output's load")
        print(f"characterise {corner.name} {name}: {runs} runs in {count} ngspice processes, {seconds:.1f} s on "
              f"{options.jobs} workers, {kept} of {ranked} side states tabulated{holds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
