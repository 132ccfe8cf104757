# ----------------------------------------------------------------------------
# chain.py  swing verdict and figures of a ripple chain
# ----------------------------------------------------------------------------

import sys

from exsumma import benches, registry
from exsumma.figures import mean_power, post_script, step_ends
from exsumma.measure import DELAY_THRESHOLD, MeasureError, crossings, read_wrdata

RAIL_MARGIN = 0.1


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

def node_names(bits):
    carries = [f"c{bit}" for bit in range(bits + 1)]
    sums = [f"s{bit}" for bit in range(bits)]
    return carries, sums


def expected_levels(vectors, inverted=None):
    """Expected level of every carry and sum node in each step. inverted
    marks the carry nodes that carry the inverted carry."""
    steps = []
    for vector in vectors:
        carries, sums = benches.chain_sums(vector)
        flips = inverted or [False] * len(carries)
        if len(flips) != len(carries):
            raise MeasureError(f"{len(flips)} carry polarities for {len(carries)} carry nodes")
        levels = {f"c{bit}": value ^ flip for bit, (value, flip) in enumerate(zip(carries, flips))}
        levels.update({f"s{bit}": value for bit, value in enumerate(sums)})
        steps.append(levels)
    return steps


def dead_nodes(levels, expected, vdd):
    """(step, node) pairs that do not lie within RAIL_MARGIN of their rail."""
    dead = []
    for index, step in enumerate(expected):
        for node, value in step.items():
            rail = vdd if value else 0.0
            if abs(levels[node][index] - rail) > RAIL_MARGIN * vdd:
                dead.append((index, node))
    return dead


def late_carry(wave, node, expected, hold, stop, vdd):
    """Steps in which the last carry should switch but does not cross 50% in time."""
    late = []
    for index in range(1, len(expected)):
        if expected[index][node] == expected[index - 1][node]:
            continue
        start, end = index * hold, min((index + 1) * hold, stop)
        if not crossings(wave, node, DELAY_THRESHOLD * vdd, bool(expected[index][node]), start, end):
            late.append(index)
    return late


def stage_swings(levels, expected, nodes, vdd):
    """(lowest high less highest low) / vdd of each node."""
    swings = {}
    for node in nodes:
        highs = [levels[node][index] for index, step in enumerate(expected) if step[node]]
        lows = [levels[node][index] for index, step in enumerate(expected) if not step[node]]
        if not highs or not lows:
            raise MeasureError(f"{node} is never both high and low in the vectors")
        swings[node] = (min(highs) - max(lows)) / vdd
    return swings


def least(values):
    """Least value of a mapping and its key; the first listed wins a tie."""
    if not values:
        raise MeasureError("no node to judge")
    key = None
    for name, value in values.items():
        if key is None or value < values[key]:
            key = name
    return key, values[key]


def carry_delay(wave, expected, nodes, hold, stop, vdd):
    """Worst time from a carry-in edge to the last 50% crossing of any node."""
    worst = None
    level = DELAY_THRESHOLD * vdd
    for index in range(1, len(expected)):
        if expected[index]["c0"] == expected[index - 1]["c0"]:
            continue
        start, end = index * hold, min((index + 1) * hold, stop)
        edges = crossings(wave, "c0", level, bool(expected[index]["c0"]), start, end)
        if not edges:
            raise MeasureError(f"c0 does not switch in step {index}")
        latest = []
        for node in nodes:
            found = crossings(wave, node, level, True, start, end) + crossings(wave, node, level, False, start, end)
            if node != "c0" and found:
                latest.append(max(found))
        if latest:
            delay = max(latest) - edges[-1]
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasureError("no carry-in edge switches a node")
    return worst


def chain_figures(wave, bits, vdd, inverted=None):
    vectors = benches.chain_vectors(bits)
    hold, stop = benches.CHAIN_HOLD, len(vectors) * benches.CHAIN_HOLD
    carries, sums = node_names(bits)
    ends = step_ends(len(vectors), hold, stop)
    levels = {node: [wave.at(node, when) for when in ends] for node in carries + sums}
    expected = expected_levels(vectors, inverted)

    dead = dead_nodes(levels, expected, vdd)
    late = late_carry(wave, carries[-1], expected, hold, stop, vdd)
    swings = stage_swings(levels, expected, carries[1:], vdd)
    _, swing = least(swings)
    delay = carry_delay(wave, expected, carries + sums, hold, stop, vdd)
    power = mean_power(wave, "supply", vdd, stop)

    figures = {
        "alive": int(not dead and not late),
        "swing_pct": 100 * swing,
        "delay_ps": delay * 1e12,
        "power_uw": power * 1e6,
        "pdp_fj": delay * 1e12 * power * 1e6 * 1e-3,
        "dead_nodes": len(dead),
        "late_carries": len(late),
    }
    for bit in range(1, bits + 1):
        figures[f"swing_c{bit}_pct"] = 100 * swings[f"c{bit}"]
    return figures


def probes(bits):
    carries, sums = node_names(bits)
    found = {f"v({node})": node for node in carries + sums}
    found["i(vdut)"] = "supply"
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def carry_polarity(tag, bits, cells=None):
    """Inverted flag of each carry node of a chain bench, none for the kit."""
    if tag == benches.KIT_TAG:
        return [False] * (bits + 1)
    try:
        return registry.polarity(registry.load() if cells is None else cells, tag, bits)
    except registry.RegistryError as error:
        raise MeasureError(str(error)) from None


def main(argv=None):
    def compute(kind, tag, bits, wave_path, vdd):
        inverted = carry_polarity(tag, bits)
        return chain_figures(read_wrdata(wave_path, probes(bits)), bits, vdd, inverted)

    return post_script("chain", argv, ("chain",), compute)


if __name__ == "__main__":
    sys.exit(main())
