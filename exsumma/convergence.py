# ----------------------------------------------------------------------------
# convergence.py  bench delays at a time step and at half of it
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from exsumma import benches, registry
from exsumma.characterise import CORNERS, CharacteriseError, ngspice, spiceinit
from exsumma.measure import MeasureError
from exsumma.sweep import measured

LIMIT = 0.01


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


def default_benches():
    """The Fig. 2c, fan-out and longest chain benches of the registry."""
    longest = f"chain{max(benches.CHAIN_LENGTHS)}"
    return [name for name in benches.bench_names() if benches.parts(name)[0] in ("fig2c", "fanout")
            or name.startswith(f"{longest}_")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsumma.convergence")
    parser.add_argument("benches", nargs="*", help="benches to run (default: every Fig. 2c, fan-out and 32-bit chain)")
    parser.add_argument("--step", type=float, help="maximum time step in ps (default: the bench's own)")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/convergence")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    options = parser.parse_args(argv)
    corner = CORNERS[options.corner]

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
