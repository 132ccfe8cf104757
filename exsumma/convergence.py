# ----------------------------------------------------------------------------
# convergence.py  bench and Liberty figures at two time steps
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal
from pathlib import Path

from exsumma import benches, registry, verilog
from exsumma.characterise import (CORNERS, HOLD_LOADS, LOADS, SLEWS, TOLERANCE_SECONDS, TOLERANCE_SHARE,
                                  CharacteriseError, ngspice, spiceinit, tolerance)
from exsumma.measure import MeasureError
from exsumma.sweep import measured

LIMIT = 0.01

# share of the table tolerance by which a Liberty entry may move when the
# time step is halved
TABLE_SHARE = 0.1
TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
GRID_SLEWS  = {Decimal(str(slew)) for slew in SLEWS}
GRID_LOADS  = {Decimal(str(load)) for load in LOADS + HOLD_LOADS}


def bench_run(name, corner, step, folder, netlists, init):
    """Figures of one bench run outside signoff, and its wall time."""
    started = time.monotonic()
    ngspice(folder, benches.standalone(name, corner, netlists, step), init)
    found = measured(name, folder, corner.vdd)
    (Path(folder) / "wave.txt").unlink()
    return found, time.monotonic() - started


def compare(coarse, fine):
    """Change of every delay figure from the run at half the step, and whether
    the worst change is within LIMIT."""
    names = sorted(name for name in coarse.keys() | fine.keys() if name.startswith("delay"))
    if not names:
        raise MeasureError("neither run gave a delay figure")
    changes = {}
    for name in names:
        if name not in coarse or name not in fine:
            run = "half the step" if name in coarse else "the step"
            raise MeasureError(f"{name} is missing from the run at {run}")
        values = coarse[name], fine[name]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
            raise MeasureError(f"{name} is {values[0]} at the step and {values[1]} at half of it, "
                               f"which is not a delay")
        changes[name] = abs(values[0] - values[1]) / values[1]
    return changes, max(changes.values()) <= LIMIT


def timing_tables(library):
    """Every delay and transition entry of a Liberty in s, keyed by cell,
    output pin, related pin, when, table and index values."""
    templates = verilog.templates_of(library)
    entries = {}
    for cell in library.children("cell"):
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                for kind in TABLE_KINDS:
                    for group in timing.children(kind):
                        table = verilog.planar(verilog.table_of(group, templates))
                        if len(table.indices) != 2:
                            raise group.error("table is not indexed by transition and load")
                        for slew, row in zip(table.indices[0], table.rows):
                            if len(row) != len(table.indices[1]):
                                raise group.error("a row does not fit index_2")
                            for load, value in zip(table.indices[1], row):
                                key = (cell.name, pin.name, timing.get("related_pin"), timing.get("when", ""), kind,
                                       slew, load)
                                if key in entries:
                                    raise group.error(f"{kind} at {slew} ns and {load} pF is given twice")
                                entries[key] = float(value) * 1e-9
    if not entries:
        raise MeasureError(f"{library.name}: the Liberty holds no delay or transition table")
    return entries


def table_changes(first, second):
    """Change of each entry that both sets of timing_tables hold at the same
    index values, as a share of the table tolerance at the second. The runs may
    add different points where a table bends sharply, but each table must be
    in both, and a point of the kit's grid in either must be in both."""
    tables = {key[:5] for key in first}
    if tables != {key[:5] for key in second}:
        only = sorted(tables ^ {key[:5] for key in second})[0]
        raise MeasureError(f"the table {' '.join(str(part) for part in only)} is in one Liberty only")
    for key in sorted(first.keys() ^ second.keys()):
        if key[5] in GRID_SLEWS and key[6] in GRID_LOADS:
            raise MeasureError(f"{' '.join(str(part) for part in key)} is a grid point of one Liberty only")
    return {key: abs(first[key] - second[key]) / tolerance(second[key]) for key in sorted(first.keys() & second.keys())}


def default_benches():
    """The Fig. 2c, fan-out and longest chain benches of the registry."""
    longest = f"chain{max(benches.CHAIN_LENGTHS)}"
    return [name for name in benches.bench_names() if benches.parts(name)[0] in ("fig2c", "fanout")
            or name.startswith(f"{longest}_")]


def compare_liberty(coarse_path, fine_path):
    """Print the largest change of a delay and of a transition entry between
    two Liberty files, and return whether every change is within TABLE_SHARE."""
    entries = []
    for path in (coarse_path, fine_path):
        try:
            entries.append(timing_tables(verilog.read_liberty(path)))
        except OSError as error:
            raise MeasureError(f"{path}: cannot read the Liberty ({error.strerror})") from None
        except ValueError as error:
            raise MeasureError(str(error)) from None
    changes = table_changes(*entries)
    print(f"{len(changes)} entries of {coarse_path} against {fine_path}, as a share of the tolerance "
          f"({TOLERANCE_SHARE:.0%} or {TOLERANCE_SECONDS * 1e12:g} ps) at the second, whose limit is {TABLE_SHARE:g}")
    for label, kinds in (("delay", ("cell_rise", "cell_fall")), ("transition", ("rise_transition", "fall_transition"))):
        keys = [key for key in changes if key[4] in kinds]
        if not keys:
            raise MeasureError(f"the two Liberty files share no {label} entry")
        worst = max(keys, key=lambda key: (changes[key], key))
        first, second = entries[0][worst], entries[1][worst]
        cell, output, related, when, kind, slew, load = worst
        place = f"{cell} {related} to {output}{f' when {when}' if when else ''} {kind} at {slew} ns, {load} pF"
        print(f"{label:<10} {changes[worst]:6.3f}  {first * 1e12:9.2f} ps against {second * 1e12:9.2f} ps, "
              f"{abs(first - second) * 1e12:.2f} ps ({100 * abs(first - second) / second:.2f}%), {place}")
    return max(changes.values()) <= TABLE_SHARE


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsumma.convergence")
    parser.add_argument("benches", nargs="*", help="benches to run (default: every Fig. 2c, fan-out and 32-bit chain)")
    parser.add_argument("--liberty", nargs=2, metavar=("AT_STEP", "AT_HALF"),
                        help="compare the tables of two Liberty files and run no bench")
    parser.add_argument("--step", type=float, help="maximum time step in ps (default: the bench's own)")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/convergence")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    options = parser.parse_args(argv)
    corner = CORNERS[options.corner]

    if options.liberty:
        if options.benches:
            parser.error("--liberty runs no bench")
        try:
            return 0 if compare_liberty(*options.liberty) else 1
        except MeasureError as error:
            print(f"exsumma.convergence: {error}", file=sys.stderr)
            return 1

    try:
        jobs = []
        for name in options.benches or default_benches():
            kind, _, _ = benches.parts(name)
            step = options.step if options.step is not None else benches.STEP[kind] * 1e12
            jobs += [(name, step), (name, step / 2)]
        init = spiceinit()
        with ThreadPoolExecutor(max_workers=min(len(jobs), options.jobs or os.cpu_count())) as pool:
            futures = [pool.submit(bench_run, name, corner, step * 1e-12,
                                   Path(options.work) / f"{name}_{step:g}ps", options.netlists, init)
                       for name, step in jobs]
            results = [future.result() for future in futures]
    except (CharacteriseError, MeasureError, ValueError, registry.RegistryError) as error:
        print(f"exsumma.convergence: {error}", file=sys.stderr)
        return 1

    failed = False
    print(f"{'bench':<20} {'figure':<16} {'step_ps':>8} {'value':>10} {'wall_s':>8} {'change':>8}")
    for index in range(0, len(jobs), 2):
        (name, step), (coarse, seconds) = jobs[index], results[index]
        (_, half), (fine, fine_seconds) = jobs[index + 1], results[index + 1]
        try:
            changes, within = compare(coarse, fine)
        except MeasureError as error:
            print(f"exsumma.convergence: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        failed |= not within
        for figure, change in changes.items():
            print(f"{name:<20} {figure:<16} {step:>8g} {coarse[figure]:>10.1f} {seconds:>8.0f}")
            print(f"{name:<20} {figure:<16} {half:>8g} {fine[figure]:>10.1f} {fine_seconds:>8.0f} {100 * change:>7.2f}%")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
