# ----------------------------------------------------------------------------
# holds.py  least delays of the tt Liberty against ngspice
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from exsumma import characterise as C
from exsumma import registry

# table points (ns, pF) where the check runs, on the hold tables' grid
POINTS = ((0.0186, 0.001), (2.5074, 0.001))

# load of the other output while one output carries the point's load: the
# same load, then heavier ones up to its max_capacitance
OTHER_LOADS = (None, 0.0648, 0.3)

STA_TIMEOUT = 300


class HoldError(Exception):
    pass


def edge_name(rising):
    return "rise" if rising else "fall"


@dataclass(frozen=True)
class Row:
    cell:       str
    slew:       float       # ns
    load:       float       # pF, on the output under test
    other:      object      # pF on every other output, or None where it carries the load too
    pin:        str
    pin_rising: bool
    output:     str
    rising:     bool
    sta:        float       # s
    spice:      float       # s, fastest side state at these loads
    side:       tuple
    earliest:   float       # s, least spice over the other output's loads

    @property
    def excess(self):
        return self.sta - self.spice

    @property
    def allowed(self):
        return C.tolerance(self.spice)

    @property
    def passes(self):
        """Never later than the tolerance past the fastest state at these
        loads, nor earlier than the tolerance before the earliest edge."""
        return self.excess <= self.allowed and self.earliest - self.sta <= C.tolerance(self.earliest)

    def text(self):
        side = " ".join(f"{name}={value}" for name, value in self.side)
        other = "same" if self.other is None else f"{self.other:g}"
        return (f"{self.cell:<18} {self.slew:>7g} {self.load:>6g} {other:>6}  {self.pin:>2} "
                f"{edge_name(self.pin_rising)} to {self.output:>2} {edge_name(self.rising)}  "
                f"{self.sta * 1e12:8.1f} {self.spice * 1e12:8.1f} {self.earliest * 1e12:8.1f} "
                f"{side:<9} {self.excess * 1e12:7.1f}  {'pass' if self.passes else 'MISS'}")


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

NO_PATH = "No paths found."
ARRIVAL = re.compile(r"^\s*(-?[\d.]+)\s+data arrival time\s*$", re.M)
PORT_LINE = r"^\s*-?[\d.]+\s+-?[\d.]+\s+([\^v])\s+{name}\s+\({kind}\)\s*$"


def sta_script(library, cell, inputs, loads, compared, slew):
    """Tcl that reports the least arrival of every pair of edges into the
    compared outputs, each after a marker line. loads gives every output's."""
    lines = [f"read_liberty {{{library}}}",
             "read_verilog one_cell.v",
             "link_design one_cell",
             f"set_input_transition {slew:g} [all_inputs]"]
    lines += [f"set_load {load:g} [get_ports {output}]" for output, load in loads]
    for pin in inputs:
        for output in compared:
            for pin_rising in (True, False):
                for rising in (True, False):
                    lines += [f'puts "== {pin} {edge_name(pin_rising)} {output} {edge_name(rising)}"',
                              f"report_checks -path_delay min -unconstrained -digits 6 "
                              f"-{edge_name(pin_rising)}_from [get_ports {pin}] "
                              f"-{edge_name(rising)}_to [get_ports {output}]"]
    return "\n".join(lines) + "\n"


def one_cell(cell, inputs, outputs):
    ports = ", ".join(inputs + outputs)
    connections = ", ".join(f".{name}({name})" for name in inputs + outputs)
    return "\n".join([f"module one_cell ({ports});",
                      f"  input {', '.join(inputs)};",
                      f"  output {', '.join(outputs)};",
                      f"  {cell} u0 ({connections});",
                      "endmodule"]) + "\n"


def parse_report(text, inputs, outputs):
    """Least arrival in s of every pair of edges that has a path; a pair
    without a path is left out. Every section must be there and be read."""
    sections = re.split(r"^== (.*)$", text, flags=re.M)
    found, seen = {}, set()
    for title, body in zip(sections[1::2], sections[2::2]):
        words = title.split()
        if (len(words) != 4 or words[0] not in inputs or words[2] not in outputs
                or words[1] not in ("rise", "fall") or words[3] not in ("rise", "fall")):
            raise HoldError(f"OpenSTA: unexpected section {title!r}")
        pair = (words[0], words[1] == "rise", words[2], words[3] == "rise")
        if pair in seen:
            raise HoldError(f"OpenSTA: section {title!r} is given twice")
        seen.add(pair)
        if body.strip() == NO_PATH:
            continue
        arrival = ARRIVAL.findall(body)
        if len(arrival) != 1:
            raise HoldError(f"OpenSTA: section {title!r} holds {len(arrival)} data arrival times")
        marks = {}
        for name, kind in ((words[0], "in"), (words[2], "out")):
            mark = re.findall(PORT_LINE.format(name=re.escape(name), kind=kind), body, re.M)
            if len(mark) != 1:
                raise HoldError(f"OpenSTA: section {title!r} does not show port {name} once")
            marks[kind] = mark[0] == "^"
        if (marks["in"], marks["out"]) != (pair[1], pair[3]):
            raise HoldError(f"OpenSTA: section {title!r} reports other edges")
        found[pair] = float(arrival[0]) * 1e-9
    expected = {(pin, pin_rising, output, rising) for pin in inputs for output in outputs
                for pin_rising in (True, False) for rising in (True, False)}
    if seen != expected:
        raise HoldError(f"OpenSTA: {len(expected - seen)} pairs of edges were not reported")
    return found


def sta_least(library, cell, inputs, loads, compared, slew, folder):
    """Least arrival of every pair of edges into the compared outputs, with
    loads ((output, pF), ...) on every output of the cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "one_cell.v").write_text(one_cell(cell, inputs, [output for output, _ in loads]))
    (folder / "least.tcl").write_text(sta_script(Path(library).resolve(), cell, inputs, loads, compared, slew))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "least.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=STA_TIMEOUT)
    except FileNotFoundError:
        raise HoldError("sta is not on PATH") from None
    except OSError as error:
        raise HoldError(f"cannot run sta ({error.strerror})") from None
    except subprocess.TimeoutExpired:
        raise HoldError(f"sta took over {STA_TIMEOUT} s") from None
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^(Error|Warning)", done.stdout + done.stderr, re.M):
        raise HoldError(f"{folder}: sta failed or warned, see sta.log")
    return parse_report(done.stdout, inputs, compared)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def fastest_edges(runs, results, compared):
    """Least delay in s and its side state for every pair of edges into the
    compared outputs that some run shows; the first listed state wins a tie."""
    least = {}
    for run, edges in zip(runs, results):
        for level, result in edges.items():
            for output, (rising, delay, _) in result.outputs.items():
                if output not in compared:
                    continue
                pair = (run.pin, bool(level), output, rising)
                if pair not in least or delay < least[pair][0]:
                    least[pair] = (delay, run.side)
    return least


def leakage_of(cell, pool):
    """Leakage of every input state, which the characteriser's measurement
    takes for the energy; the energy is not compared here."""
    vectors = C.states(cell.inputs)
    powers = pool.map("leakage", lambda values, folder: C.leakage_job(cell, C.CORNERS["tt"], values, folder,
                                                                      pool.init), vectors)
    return {C.key(values, cell): power for values, power in zip(vectors, powers)}


def spice_least(cell, slew, loads, compared, pool, leakage):
    """Every side state of every input that switches a compared output, at
    one slew, with loads ((output, pF), ...) on every output."""
    corner = C.CORNERS["tt"]
    runs = [C.ArcRun(pin, side, slew, tuple(loads)) for pin in cell.inputs for side in C.side_states(cell, pin)
            if any(C.toggles(cell, pin, side, output)[0] for output in compared)]
    done = pool.map("edges",
                    lambda run, folder: C.arc_job(cell, corner, [run], folder, pool.init, leakage)[0], runs)
    return fastest_edges(runs, done, compared)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(cell, slew, load, other, sta, spice):
    """One row for every pair of edges; a pair that only one side has fails."""
    if set(sta) != set(spice):
        only = sorted(set(sta) ^ set(spice))
        where = ["OpenSTA" if pair in sta else "ngspice" for pair in only]
        text = ", ".join(f"{pin} {edge_name(pin_rising)} to {output} {edge_name(rising)} ({side} only)"
                         for (pin, pin_rising, output, rising), side in zip(only, where))
        raise HoldError(f"{cell} at {slew:g} ns, {load:g} pF: {text}")
    return [Row(cell, slew, load, other, *pair, sta[pair], *spice[pair], spice[pair][0]) for pair in sorted(spice)]


def with_earliest(rows):
    """Rows with the least ngspice delay of their pair of edges over the
    other output's loads at the same point."""
    def pair(row):
        return row.cell, row.slew, row.load, row.pin, row.pin_rising, row.output, row.rising

    least = {}
    for row in rows:
        least[pair(row)] = min(least.get(pair(row), row.spice), row.spice)
    return [replace(row, earliest=least[pair(row)]) for row in rows]


def settings(outputs, load, other):
    """(loads of every output, outputs compared) at one point: every output
    at the load, or each output in turn at the load with the others at other."""
    if other is None:
        return [(tuple((name, load) for name in outputs), tuple(outputs))]
    return [(tuple((name, load if name == output else other) for name in outputs), (output,))
            for output in outputs]


def check(library, names, points, netlists, models, lefs, work, jobs):
    rows = []
    init = C.spiceinit()
    for name in names:
        try:
            cell = C.read_cell(name, netlists, models, lefs)
        except C.CharacteriseError as error:
            raise HoldError(str(error)) from None
        try:
            leakage = leakage_of(cell, C.Pool(Path(work) / name / "leakage", jobs, init))
            for slew, load in points:
                found = []
                for other in OTHER_LOADS:
                    for loads, compared in settings(cell.outputs, load, other):
                        folder = Path(work) / name / "_".join([f"{slew:g}"] + [f"{output}{value:g}"
                                                                               for output, value in loads])
                        sta = sta_least(library, name, cell.inputs, loads, compared, slew, folder / "sta")
                        spice = spice_least(cell, slew, loads, compared, C.Pool(folder / "ngspice", jobs, init),
                                            leakage)
                        found += compare(name, slew, load, other, sta, spice)
                rows += with_earliest(found)
        except C.CharacteriseError as error:
            raise HoldError(str(error)) from None
    return rows


def point(text):
    try:
        slew, load = (float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not SLEW,LOAD in ns and pF") from None
    return slew, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsumma.holds",
                                     description="OpenSTA's least delay through each characterised cell against "
                                                 "the fastest side state in ngspice, at tt.")
    parser.add_argument("--lib", default="lib/exsumma_tt_1p20V_25C.lib", help="Liberty of the typical corner")
    parser.add_argument("--point", type=point, action="append", help="SLEW,LOAD in ns and pF; may repeat")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--models", default="verilog")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--work", default="build/holds")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("cells", nargs="*", help="cells to check; every cell with Liberty when none is named")
    options = parser.parse_args(argv)

    try:
        if not Path(options.lib).is_file():
            raise HoldError(f"{options.lib}: no Liberty")
        names = options.cells or sorted(name for name, record in registry.load().items() if record.liberty)
        rows = check(options.lib, names, options.point or POINTS, options.netlists, options.models, options.lef,
                     options.work, options.jobs)
    except (HoldError, registry.RegistryError) as error:
        print(f"holds: {error}", file=sys.stderr)
        return 1

    print(f"{'cell':<18} {'slew':>7} {'load':>6} {'other':>6}  edges               sta_ps spice_ps earliest "
          f"side      excess  verdict")
    for row in rows:
        print(row.text())
    misses = [row for row in rows if not row.passes]
    print(f"holds: {len(rows) - len(misses)} of {len(rows)} pairs of edges at most {C.TOLERANCE_SHARE:.0%} or "
          f"{C.TOLERANCE_SECONDS * 1e12:g} ps past the fastest side state at their loads, and as little before "
          f"the earliest over the other output's loads")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
