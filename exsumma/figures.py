# ----------------------------------------------------------------------------
# figures.py  Fig. 2c and fan-out figures from a bench waveform
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from exsumma import benches
from exsumma.measure import DELAY_THRESHOLD, MeasureError, crossings, integral, read_wrdata

OUTPUTS = ("S", "CO")


# ----------------------------------------------------------------------------
# Steps of a code sequence
# ----------------------------------------------------------------------------

def step_ends(count, hold, stop):
    """Sampling time at the end of each step, just before the next source edge."""
    return [min((index + 1) * hold, stop) for index in range(count)]


def settled_levels(wave, nodes, ends):
    return {node: [wave.at(node, when) for when in ends] for node in nodes}


def count_errors(levels, expected, vdd):
    """Steps in which any node is on the wrong side of half the supply."""
    wrong = 0
    for index in range(len(expected)):
        if any((levels[node][index] > DELAY_THRESHOLD * vdd) != bool(expected[index][node]) for node in levels):
            wrong += 1
    return wrong


def least_swing(levels, expected, vdd):
    """Least (lowest high less highest low) over the nodes, as a share of vdd."""
    swings = []
    for node, values in levels.items():
        highs = [value for value, code in zip(values, expected) if code[node]]
        lows = [value for value, code in zip(values, expected) if not code[node]]
        if not highs or not lows:
            raise MeasureError(f"{node} is never both high and low in the sequence")
        swings.append((min(highs) - max(lows)) / vdd)
    return min(swings)


def worst_delay(wave, sequence, hold, stop, vdd, inputs, outputs):
    """Worst 50% to 50% delay over every one-input step that switches an
    output, with its step, input and output. inputs and outputs map the code's
    names to the waveform's nodes."""
    worst = None
    level = DELAY_THRESHOLD * vdd
    for index in range(1, len(sequence)):
        before, after = sequence[index - 1], sequence[index]
        changed = [name for name in inputs if before[name] != after[name]]
        if len(changed) != 1:
            continue
        start, end = index * hold, min((index + 1) * hold, stop)
        pin = changed[0]
        found = crossings(wave, inputs[pin], level, bool(after[pin]), start, end)
        if not found:
            raise MeasureError(f"{inputs[pin]} does not switch in step {index}")
        moment = found[-1]
        for name, node in outputs.items():
            if benches.adder(code_values(before))[name] == benches.adder(code_values(after))[name]:
                continue
            rising = bool(benches.adder(code_values(after))[name])
            edges = crossings(wave, node, level, rising, start, end)
            if not edges:
                raise MeasureError(f"{node} does not {'rise' if rising else 'fall'} in step {index}")
            delay = edges[-1] - moment
            if worst is None or delay > worst[0]:
                worst = (delay, index, pin, name)
    if worst is None:
        raise MeasureError("no one-input step switches an output")
    return worst


def code_values(code):
    return tuple(code[name] for name in benches.INPUTS)


def mean_power(wave, node, vdd, stop):
    """Mean power drawn through a supply source over the run."""
    return -vdd * integral(wave, node, 0.0, stop) / stop


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def named_codes():
    return [dict(zip(benches.INPUTS, code)) for code in benches.codes()]


def expected_outputs(sequence, suffix=""):
    return [{f"{name}{suffix}": value for name, value in benches.adder(code_values(code)).items()} for code in sequence]


def fig2c_figures(wave, vdd):
    sequence = named_codes()
    hold, stop = benches.FIG2C_HOLD, len(sequence) * benches.FIG2C_HOLD
    ends = step_ends(len(sequence), hold, stop)
    levels = settled_levels(wave, OUTPUTS, ends)
    expected = expected_outputs(sequence)
    figures = {"errors": count_errors(levels, expected, vdd),
               "swing_pct": 100 * least_swing(levels, expected, vdd)}
    delay, _, _, _ = worst_delay(wave, sequence, hold, stop, vdd, {name: name for name in benches.INPUTS},
                                 {name: name for name in OUTPUTS})
    power = mean_power(wave, "supply", vdd, stop)
    figures.update(delay_ps=delay * 1e12, power_uw=power * 1e6, pdp_aj=delay * 1e12 * power * 1e6)
    return figures


def fanout_figures(wave, vdd):
    sequence = named_codes()
    hold, stop = benches.FANOUT_HOLD, len(sequence) * benches.FANOUT_HOLD
    ends = step_ends(len(sequence), hold, stop)
    figures, errors, swings = {}, 0, []
    for count in benches.FANOUTS:
        nodes = {name: f"{name}{count}" for name in OUTPUTS}
        levels = settled_levels(wave, nodes.values(), ends)
        expected = expected_outputs(sequence, str(count))
        errors += count_errors(levels, expected, vdd)
        swings.append(least_swing(levels, expected, vdd))
        delay, _, _, _ = worst_delay(wave, sequence, hold, stop, vdd,
                                     {name: f"{name}{count}" for name in benches.INPUTS}, nodes)
        figures[f"delay_fo{count}_ps"] = delay * 1e12
    figures.update(errors=errors, swing_pct=100 * min(swings))
    return figures


def probes(kind):
    if kind == "fig2c":
        names = list(benches.INPUTS) + list(OUTPUTS)
        found = {f"v({name.lower()})": name for name in names}
        found["i(vdut)"] = "supply"
        return found
    found = {}
    for count in benches.FANOUTS:
        for name in list(benches.INPUTS) + list(OUTPUTS):
            found[f"v({name.lower()}{count})"] = f"{name}{count}"
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def post_script(module, argv, kinds, compute):
    """Command line of a post script: compute(kind, tag, bits, wave path, vdd)
    gives the figures of the bench's waveform, which are printed."""
    parser = argparse.ArgumentParser(prog=f"python -m exsumma.{module}")
    parser.add_argument("bench")
    parser.add_argument("--wave", help="waveform file (default: wave.txt in SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default: SIGNOFF_VDD)")
    options = parser.parse_args(argv)
    try:
        kind, tag, bits = benches.parts(options.bench)
        if kind not in kinds:
            raise MeasureError(f"{options.bench} is not a {' or '.join(kinds)} bench")
        wave_path = Path(options.wave or Path(os.environ.get("SIGNOFF_DIR", ".")) / "wave.txt")
        vdd = options.vdd if options.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        figures = compute(kind, tag, bits, wave_path, vdd)
    except (MeasureError, ValueError, KeyError) as error:
        print(f"exsumma.{module}: {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # a signoff run's waveform goes once it is read, because signoff copies
    # the build folder for every fault
    if options.wave is None:
        wave_path.unlink()
    return 0


def main(argv=None):
    def compute(kind, tag, bits, wave_path, vdd):
        wave = read_wrdata(wave_path, probes(kind))
        return (fig2c_figures if kind == "fig2c" else fanout_figures)(wave, vdd)

    return post_script("figures", argv, ("fig2c", "fanout"), compute)


if __name__ == "__main__":
    sys.exit(main())
