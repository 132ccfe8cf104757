# ----------------------------------------------------------------------------
# test_figures.py  Fig. 2c swing and worst delay
# ----------------------------------------------------------------------------

import pytest

from exsumma import figures
from exsumma.measure import MeasureError, Waveform

VDD = 1.2
NS = 1e-9

# A rises from 1.0 to 1.1 ns (50% at 1.05 ns) with B = 1 and CI = 0, so S falls and CO rises
SEQUENCE = [{"A": 0, "B": 1, "CI": 0}, {"A": 1, "B": 1, "CI": 0}]
TIME = [0.0, 1.0, 1.1, 1.2, 1.3, 1.4, 2.0]
INPUTS = {name: name for name in ("A", "B", "CI")}


def ramp(start, rising):
    """Full swing over the 0.1 ns from start, which crosses 50% 0.05 ns in."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return [low if when <= start else high for when in TIME]


def adder_wave(s_fall, co_rise):
    """Waveform of the step, with None for an output that stays put."""
    signals = {
        "A": ramp(1.0, True),
        "S": ramp(s_fall, False) if s_fall is not None else [VDD] * len(TIME),
        "CO": ramp(co_rise, True) if co_rise is not None else [0.0] * len(TIME),
    }
    return Waveform([when * NS for when in TIME], signals)


def worst(wave, outputs):
    return figures.worst_delay(wave, SEQUENCE, NS, 2 * NS, VDD, INPUTS, {name: name for name in outputs})


# ----------------------------------------------------------------------------
# Worst delay
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("outputs", [("S", "CO"), ("CO", "S")])
@pytest.mark.parametrize("s_fall, co_rise, late, delay", [(1.1, 1.2, "CO", 0.2), (1.3, 1.2, "S", 0.3)])
def test_worst_delay_picks_the_later_output(outputs, s_fall, co_rise, late, delay):
    found, step, pin, output = worst(adder_wave(s_fall, co_rise), outputs)
    assert (step, pin, output) == (1, "A", late)
    assert found == pytest.approx(delay * NS)


@pytest.mark.parametrize("outputs", [("S", "CO"), ("CO", "S")])
@pytest.mark.parametrize("s_fall, co_rise, message", [
    (None, 1.2, "S does not fall in step 1"),
    (1.1, None, "CO does not rise in step 1"),
])
def test_output_that_does_not_switch(outputs, s_fall, co_rise, message):
    with pytest.raises(MeasureError, match=message):
        worst(adder_wave(s_fall, co_rise), outputs)


def test_output_stopping_short_of_half():
    wave = adder_wave(1.1, 1.2)
    wave.signals["CO"] = [min(value, 0.5 * VDD - 0.001) for value in wave.signals["CO"]]
    with pytest.raises(MeasureError, match="CO does not rise in step 1"):
        worst(wave, ("S", "CO"))


# ----------------------------------------------------------------------------
# Least swing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("S", "CO"), ("CO", "S")])
def test_least_swing_in_either_order(order):
    values = {"S": [0.05, 1.10], "CO": [0.02, 1.18]}
    levels = {node: values[node] for node in order}
    expected = [{"S": 0, "CO": 0}, {"S": 1, "CO": 1}]
    assert figures.least_swing(levels, expected, VDD) == pytest.approx((1.10 - 0.05) / VDD)


@pytest.mark.parametrize("codes", [(0, 0), (1, 1)], ids=["never high", "never low"])
@pytest.mark.parametrize("order", [("S", "CO"), ("CO", "S")])
def test_node_that_is_never_both_high_and_low(codes, order):
    levels = {"S": [0.05, 1.10], "CO": [0.02, 0.03]}
    levels = {node: levels[node] for node in order}
    expected = [{"S": 0, "CO": codes[0]}, {"S": 1, "CO": codes[1]}]
    with pytest.raises(MeasureError, match="CO is never both high and low"):
        figures.least_swing(levels, expected, VDD)
