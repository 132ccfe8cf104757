# ----------------------------------------------------------------------------
# measure.py  delays, slews and energy from ngspice waveforms
# ----------------------------------------------------------------------------

import io
import re
from bisect import bisect_left, bisect_right
from pathlib import Path

import numpy

DELAY_THRESHOLD = 0.5
SLEW_LOW        = 0.2
SLEW_HIGH       = 0.8
SETTLED         = 0.02

# numpy's wording of the row faults it finds. Its row numbers count data rows,
# from 0 for a bad number but from 1 for a change of column count.
NOT_A_NUMBER  = re.compile(r"could not convert string .* at row (\d+), column \d+")
COLUMN_CHANGE = re.compile(r"number of columns changed from (\d+) to (\d+) at row (\d+)")
BLANK_LINE    = re.compile(rb"\n[ \t\r\f\v]*\n|\n[ \t\r\f\v]+\Z")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

class Waveform:
    def __init__(self, time, signals):
        self.time = time
        self.signals = signals

    def __getitem__(self, name):
        if name not in self.signals:
            raise MeasureError(f"the waveform holds no {name}")
        return self.signals[name]

    def at(self, name, when):
        """Value at a time, linear between samples."""
        time, values = self.time, self[name]
        if not time[0] <= when <= time[-1]:
            raise MeasureError(f"{name} at {when:.4g} s is outside the run")
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= when:
                low = middle
            else:
                high = middle
        if time[high] == time[low]:
            return values[high]
        share = (when - time[low]) / (time[high] - time[low])
        return values[low] + share * (values[high] - values[low])


def read_wrdata(path, probes):
    """Read the ngspice 'wrdata' output of one run (single scale, with vector
    names). probes maps each written vector to the name it is kept under."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no waveform")
    content = path.read_bytes()
    if not content:
        raise MeasureError(f"{path}: the waveform is empty")
    first, _, body = content.partition(b"\n")
    header = first.decode(errors="replace").split()
    names = list(probes.values())
    expected = ["time"] + [probe.lower() for probe in probes]
    if [word.lower() for word in header] != expected:
        raise MeasureError(f"{path}: header {header} is not {expected}")
    if not body:
        raise MeasureError(f"{path}: fewer than two time points")

    # numpy skips blank lines, which would shift the rows it names
    blank = BLANK_LINE.search(content)
    if blank:
        number = content.count(b"\n", 0, blank.start()) + 2
        raise MeasureError(f"{path}:{number}: 0 columns where {len(expected)} were written")

    data = numeric_rows(path, body, len(expected))
    if not content.endswith(b"\n"):
        raise MeasureError(f"{path}:{len(data) + 1}: the last row is cut short, with no line end")

    # first faulty row, where a value that is not finite outranks a backward step
    broken = numpy.flatnonzero(~numpy.isfinite(data).all(axis=1))
    backwards = numpy.flatnonzero(numpy.diff(data[:, 0]) < 0) + 1
    if len(broken) and (not len(backwards) or broken[0] <= backwards[0]):
        raise MeasureError(f"{path}:{broken[0] + 2}: a value is not finite")
    if len(backwards):
        raise MeasureError(f"{path}:{backwards[0] + 2}: time runs backwards")
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    # plain lists, which the crossing and integral loops step through far
    # faster than numpy scalars
    time, *columns = data.T.tolist()
    return Waveform(time, dict(zip(names, columns)))


def numeric_rows(path, body, width):
    """Rows of a waveform below its header as a numpy array, every row of
    the given width. A fault names the file line that numpy points at."""
    try:
        data = numpy.loadtxt(io.BytesIO(body), comments=None, ndmin=2)
    except ValueError as error:
        rows = body.decode(errors="replace").split("\n")
        bad = NOT_A_NUMBER.search(str(error))
        if bad:
            row = int(bad.group(1))
            found = len(rows[row].split())
            if found != width:
                raise MeasureError(f"{path}:{row + 2}: {found} columns where {width} were written") from None
            raise MeasureError(f"{path}:{row + 2}: {rows[row].strip()!r} is not a row of numbers") from None
        change = COLUMN_CHANGE.search(str(error))
        if change:
            before, after, row = (int(group) for group in change.groups())
            found, row = (after, row + 1) if before == width else (before, 2)
            raise MeasureError(f"{path}:{row}: {found} columns where {width} were written") from None
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != width:
        raise MeasureError(f"{path}:2: {data.shape[1]} columns where {width} were written")
    return data


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(wave, name, level, rising, start, stop):
    """Times at which a signal passes a level in one direction, within a span."""
    time, values = wave.time, wave[name]
    found = []
    first = max(1, bisect_left(time, start))
    last = min(len(time), bisect_right(time, stop) + 1)
    for index in range(first, last):
        if time[index] < start or time[index - 1] > stop:
            continue
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            when = time[index - 1] + share * (time[index] - time[index - 1])
            if start <= when <= stop:
                found.append(when)
    return found


def edge(wave, name, vdd, rising, start, stop):
    """50% time and 20-80% slew of the last edge of a signal within a span."""
    direction = "rise" if rising else "fall"
    middle = crossings(wave, name, DELAY_THRESHOLD * vdd, rising, start, stop)
    if not middle:
        raise MeasureError(f"{name} has no {direction} through {DELAY_THRESHOLD:.0%} of {vdd} V")
    half = middle[-1]

    first, last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    before = crossings(wave, name, first * vdd, rising, start, half)
    after = crossings(wave, name, last * vdd, rising, half, stop)
    if not before:
        raise MeasureError(f"{name} does not {direction} through {first:.0%} before its {DELAY_THRESHOLD:.0%} point")
    if not after:
        raise MeasureError(f"{name} does not {direction} through {last:.0%} after its {DELAY_THRESHOLD:.0%} point")
    return half, after[0] - before[-1]


def settled(wave, name, vdd, level, when):
    """Refuse a signal that is not within SETTLED of its rail at a time."""
    value = wave.at(name, when)
    rail = vdd if level else 0.0
    if abs(value - rail) > SETTLED * vdd:
        raise MeasureError(f"{name} is {value:.4g} V at {when * 1e9:.4g} ns, not within "
                           f"{SETTLED:.0%} of {rail:g} V")


# ----------------------------------------------------------------------------
# Charge and energy
# ----------------------------------------------------------------------------

def integral(wave, name, start, stop):
    """Trapezoidal integral of a signal over a span."""
    if not wave.time[0] <= start < stop <= wave.time[-1]:
        raise MeasureError(f"span {start:.4g} s to {stop:.4g} s is outside the run")
    time, values = wave.time, wave[name]
    points = [(start, wave.at(name, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, wave.at(name, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
