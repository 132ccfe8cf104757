# ----------------------------------------------------------------------------
# reference.py  kit reference rows of the bench figures
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

from exsumma import benches
from exsumma.registry import KIT_TAG

CORNERS = ("tt", "ss")


class ReferenceError(Exception):
    pass


def reference_rows(limits):
    """The kit reference rows that the library's cells are held to: each kit
    row whose figure is binding for a library cell on the same bench. The
    specification marks every kit row stretch, because signoff refuses a
    binding row on a bench that holds only kit cells."""
    rows = limits.get("spec", [])
    binding = set()
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        kind, _, tag = bench.partition("_")
        if tag != KIT_TAG and not row.get("stretch"):
            binding.add((kind, figure))
    found = []
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        kind, _, tag = bench.partition("_")
        if tag != KIT_TAG or (kind, figure) not in binding:
            continue
        if "min" not in row and "max" not in row:
            raise ReferenceError(f"row {row['name']} has no bound")
        found.append((row["name"], bench, figure, row.get("min"), row.get("max")))
    return found


def goal_ratio(goal, limits):
    """Figures (BENCH.FIGURE) over and under the line of a goal that is a
    ratio of two spec rows, or None for a goal with no formula."""
    if "value" not in goal:
        return None
    spec = {row["name"]: row["figure"] for row in limits.get("spec", [])}
    match = re.fullmatch(r"\s*spec\.(\w+)\s*/\s*spec\.(\w+)\s*", str(goal["value"]))
    if not match or match.group(1) not in spec or match.group(2) not in spec:
        raise ReferenceError(f"goal {goal.get('figure')}: {goal['value']!r} is not a ratio of two spec rows")
    return spec[match.group(1)], spec[match.group(2)]


def printed(log):
    """Figures that a post script printed, by name."""
    if not log.is_file():
        raise ReferenceError(f"{log}: no post log; signoff did not run this bench")
    values = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ReferenceError(f"{log}: {line.strip()!r} is not a number") from None
    return values


def judge(rows, spec_folder):
    """(row, corner, value, verdict) for every row at every corner."""
    results = []
    for name, bench, figure, low, high in rows:
        benches.parts(bench)
        for corner in CORNERS:
            values = printed(Path(spec_folder) / bench / corner / "post.log")
            if figure not in values:
                raise ReferenceError(f"{bench} at {corner} printed no {figure}")
            value = values[figure]
            holds = (low is None or value >= low) and (high is None or value <= high)
            results.append((name, corner, value, holds))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsumma.reference")
    parser.add_argument("--limits", default="signoff/exsumma.limits.toml")
    parser.add_argument("--spec", default="build/signoff/exsumma/spec", help="signoff's bench folder")
    options = parser.parse_args(argv)
    try:
        with open(options.limits, "rb") as handle:
            rows = reference_rows(tomllib.load(handle))
        if not rows:
            raise ReferenceError(f"{options.limits}: no kit row is binding for a library cell")
        results = judge(rows, options.spec)
    except (OSError, tomllib.TOMLDecodeError, ReferenceError, ValueError, KeyError) as error:
        print(f"exsumma.reference: {error}", file=sys.stderr)
        return 1
    for name, corner, value, holds in results:
        print(f"{'pass' if holds else 'FAIL'} {name} {corner}: {value:g}")
    failed = sum(not holds for *_, holds in results)
    print(f"kit reference rows: {len(results) - failed} of {len(results)} hold")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
