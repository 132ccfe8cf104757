# ----------------------------------------------------------------------------
# reference.py  binding rows of the kit reference benches
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

from exsumma import benches

CORNERS = ("tt", "ss")


class ReferenceError(Exception):
    pass


def binding_rows(limits):
    """The binding spec rows whose bench is a kit reference bench."""
    rows = []
    for row in limits.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if row.get("stretch") or not bench.endswith("_kit"):
            continue
        if "min" not in row and "max" not in row:
            raise ReferenceError(f"row {row['name']} has no bound")
        rows.append((row["name"], bench, figure, row.get("min"), row.get("max")))
    return rows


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
            rows = binding_rows(tomllib.load(handle))
        if not rows:
            raise ReferenceError(f"{options.limits}: no binding row of a kit bench")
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
