# ----------------------------------------------------------------------------
# test_characterise.py  measurement, side states and runs of the characteriser
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from exsumma import characterise as C
from exsumma import liberty as L
from exsumma import logic
from exsumma.measure import MeasureError, Waveform, crossings, edge, integral, read_wrdata, settled
from exsumma.verilog import (INPUT_TRANSITION, OUTPUT_LOAD, LibertyError, default_arcs, delay_table, planar,
                             read_liberty, read_table, templates_of)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
VDD = 1.2


def ramp(levels, step=1e-10):
    """Piecewise-linear waveform through the given levels, one step apart."""
    time = [index * step for index in range(len(levels))]
    return Waveform(time, {"y": list(levels)})


# ----------------------------------------------------------------------------
# Crossings and slews
# ----------------------------------------------------------------------------

def test_crossing_interpolated():
    wave = ramp([0.0, 1.2])
    assert crossings(wave, "y", 0.6, True, 0, 1e-10) == [pytest.approx(0.5e-10)]
    assert crossings(wave, "y", 0.3, True, 0, 1e-10) == [pytest.approx(0.25e-10)]


@pytest.mark.parametrize("peak, found", [(0.601, 1), (0.599, 0)])
def test_crossing_just_past_half(peak, found):
    wave = ramp([0.0, peak, 0.0])
    assert len(crossings(wave, "y", 0.6, True, 0, 2e-10)) == found


def test_crossing_direction():
    wave = ramp([1.2, 0.0])
    assert crossings(wave, "y", 0.6, True, 0, 1e-10) == []
    assert len(crossings(wave, "y", 0.6, False, 0, 1e-10)) == 1


def test_rise_slew_by_hand():
    # 0 to 1.2 V over 100 ps: 20% at 20 ps, 50% at 50 ps, 80% at 80 ps
    half, slew = edge(ramp([0.0, 1.2, 1.2]), "y", VDD, True, 0, 2e-10)
    assert half == pytest.approx(50e-12)
    assert slew == pytest.approx(60e-12)


def test_fall_slew_by_hand():
    # 1.2 V to 0 over 200 ps: 80% at 40 ps, 20% at 160 ps
    wave = Waveform([0, 2e-10, 3e-10], {"y": [1.2, 0.0, 0.0]})
    half, slew = edge(wave, "y", VDD, False, 0, 3e-10)
    assert half == pytest.approx(100e-12)
    assert slew == pytest.approx(120e-12)


@pytest.mark.parametrize("levels, rising, passes, threshold", [
    ((0.0, 0.81 * VDD, 0.81 * VDD), True, True, "80%"),
    ((0.0, 0.79 * VDD, 0.79 * VDD), True, False, "80%"),
    ((0.19 * VDD, VDD, VDD), True, True, "20%"),
    ((0.21 * VDD, VDD, VDD), True, False, "20%"),
    ((VDD, 0.19 * VDD, 0.19 * VDD), False, True, "20%"),
    ((VDD, 0.21 * VDD, 0.21 * VDD), False, False, "20%"),
    ((0.81 * VDD, 0.0, 0.0), False, True, "80%"),
    ((0.79 * VDD, 0.0, 0.0), False, False, "80%"),
])
def test_slew_just_past_threshold(levels, rising, passes, threshold):
    wave = ramp(levels)
    if passes:
        edge(wave, "y", VDD, rising, 0, 2e-10)
    else:
        with pytest.raises(MeasureError, match=threshold):
            edge(wave, "y", VDD, rising, 0, 2e-10)


def test_last_edge_after_glitch():
    # a runt to 0.7 V, back to 0.1 V, then the real edge from 200 ps to 300 ps
    wave = ramp([0.0, 0.7, 0.1, 1.2, 1.2])
    half, slew = edge(wave, "y", VDD, True, 0, 4e-10)
    assert half == pytest.approx(2e-10 + 0.5 / 1.1 * 1e-10)
    assert slew == pytest.approx(0.72 / 1.1 * 1e-10)


@pytest.mark.parametrize("value, passes", [(0.0199 * VDD, True), (0.02 * VDD, True), (0.0201 * VDD, False)])
def test_settled_just_past_margin(value, passes):
    wave = ramp([value, value])
    if passes:
        settled(wave, "y", VDD, 0, 0.5e-10)
    else:
        with pytest.raises(MeasureError, match="not within"):
            settled(wave, "y", VDD, 0, 0.5e-10)


def test_integral_by_hand():
    # triangle of 1 mA peak over 100 ps holds 50 fC
    wave = ramp([0.0, 1e-3, 0.0], step=0.5e-10)
    assert integral(wave, "y", 0, 1e-10) * 1e15 == pytest.approx(50)
    assert integral(wave, "y", 0.25e-10, 0.75e-10) * 1e15 == pytest.approx(37.5)
    negative = ramp([0.0, -1e-3, 0.0], step=0.5e-10)
    assert integral(negative, "y", 0, 1e-10) * 1e15 == pytest.approx(-50)


def test_integral_of_no_span():
    with pytest.raises(MeasureError, match="outside"):
        integral(ramp([0.0, 1.0]), "y", 0.5e-10, 0.5e-10)


def test_crossing_on_a_sample():
    assert crossings(ramp([0.0, 0.6, 0.6, 1.2]), "y", 0.6, True, 0, 3e-10) == [pytest.approx(1e-10)]
    assert crossings(ramp([0.0, 0.6, 1.2]), "y", 0.6, True, 0, 2e-10) == [pytest.approx(1e-10)]
    assert crossings(ramp([1.2, 0.6, 0.0]), "y", 0.6, False, 0, 2e-10) == [pytest.approx(1e-10)]


def test_crossing_at_span_ends():
    # a crossing exactly at either end of the span belongs to it
    assert crossings(ramp([0.0, 1.2]), "y", 0.6, True, 0.5e-10, 1e-10) == [pytest.approx(0.5e-10)]
    assert crossings(ramp([0.0, 1.2]), "y", 0.6, True, 0, 0.5e-10) == [pytest.approx(0.5e-10)]
    assert crossings(ramp([0.0, 0.6, 1.2]), "y", 0.6, True, 1e-10, 2e-10) == [pytest.approx(1e-10)]
    assert crossings(ramp([0.0, 1.2]), "y", 0.6, True, 0.6e-10, 1e-10) == []


def test_slew_ends_at_first_upper_crossing():
    # ringing back below 80% after the edge must not stretch the slew
    half, slew = edge(ramp([0.0, 1.2, 0.9, 1.2]), "y", VDD, True, 0, 3e-10)
    assert half == pytest.approx(50e-12)
    assert slew == pytest.approx(60e-12)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

PROBES = {"v(a)": "A", "v(y)": "Y"}


def test_wrdata_read():
    wave = read_wrdata(CASES / "wave_good.txt", PROBES)
    assert wave.time == [0, 1e-10, 2e-10]
    assert wave["Y"] == [1.2, 1.2, 0.0]


def test_wrdata_repeated_time_and_upper_case():
    wave = read_wrdata(CASES / "wave_repeated_time.txt", PROBES)
    assert wave.time == [0, 1e-10, 1e-10, 2e-10]
    assert wave["Y"][2] == 1.1


@pytest.mark.parametrize("name, message", [
    ("wave_text.txt", "wave_text.txt:3: '.*nan.ind.' is not a row of numbers"),
    ("wave_short_row.txt", "wave_short_row.txt:3: 2 columns where 3"),
    ("wave_header.txt", "header"),
    ("wave_backwards.txt", "wave_backwards.txt:4: time runs backwards"),
    ("wave_empty.txt", "empty"),
    ("wave_missing.txt", "no waveform"),
    ("wave_extra_column.txt", "wave_extra_column.txt:3: 4 columns where 3"),
    ("wave_infinite.txt", "wave_infinite.txt:3: a value is not finite"),
    ("wave_one_row.txt", "fewer than two"),
    ("wave_blank_line.txt", "wave_blank_line.txt:3: 0 columns where 3"),
    ("wave_cut_row.txt", "wave_cut_row.txt:4: 2 columns where 3"),
    ("wave_cut_number.txt", "wave_cut_number.txt:4: the last row is cut short"),
])
def test_wrdata_garbled(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, PROBES)


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

LOW, HIGH = (("B", 0),), (("B", 1),)


@pytest.mark.parametrize("delays, expected", [
    ([(LOW, 1.0), (HIGH, 2.0)], HIGH),
    ([(HIGH, 2.0), (LOW, 1.0)], HIGH),
    ([(LOW, 2.0), (HIGH, 1.0)], LOW),
    ([(LOW, 1.0), (HIGH, 1.0)], LOW),
    ([(HIGH, 1.0), (LOW, 1.0)], HIGH),
])
def test_slowest(delays, expected):
    assert C.slowest(delays) == expected


def test_no_side_state():
    with pytest.raises(C.CharacteriseError):
        C.slowest([])


def adder():
    functions = {"S": logic.parse("A ^ B ^ CI"), "CO": logic.parse("(A & B) | (A & CI) | (B & CI)")}
    return C.Cell("exs_fa_test", ["CO", "S", "A", "B", "CI", "VDD", "VSS"], ["A", "B", "CI"], ["CO", "S"],
                  functions, 1.0, Path("none.spice"))


def test_toggles():
    cell = adder()
    assert C.toggles(cell, "A", (("B", 1), ("CI", 0)), "CO") == (True, True)
    assert C.toggles(cell, "A", (("B", 1), ("CI", 1)), "CO")[0] is False
    assert C.toggles(cell, "A", (("B", 1), ("CI", 0)), "S") == (True, False)


# ----------------------------------------------------------------------------
# Sharp bends
# ----------------------------------------------------------------------------

AXIS = [0.0, 1.0, 2.0, 3.0]


def test_straight_table_has_no_bend():
    assert C.bends(AXIS, [[1e-10, 2e-10, 3e-10, 4e-10]]) == []


@pytest.mark.parametrize("share, added", [(0.026, True), (0.024, False)])
def test_bend_just_past_limit(share, added):
    # y = 1 + k x^2 through x = 0, 1, 2 leaves the chord at 0.5 by k/4, where
    # the chord is at 1 + k/2, so k/4 = share (1 + k/2) sets the ratio
    k = share / (0.25 - share / 2)
    curve = [(1.0 + k * x * x) * 1e-10 for x in AXIS[:3]]
    assert C.bends(AXIS[:3], [curve], limit=1) == ([0.5] if added else [])


@pytest.mark.parametrize("reverse", [False, True])
def test_bend_limit_keeps_the_worst(reverse):
    # a mild bend at 1 and a sharp one at 5, whose worst interval is 4 to 5
    axis = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    curve = [value * 1e-9 for value in (1.0, 1.3, 1.0, 1.0, 1.0, 1.0, 3.0)]
    if reverse:
        every = sorted(6.0 - x for x in C.bends(axis, [curve[::-1]], limit=7))
        worst = [6.0 - x for x in C.bends(axis, [curve[::-1]], limit=1)]
    else:
        every = C.bends(axis, [curve], limit=7)
        worst = C.bends(axis, [curve], limit=1)
    assert every == [0.5, 1.5, 2.5, 4.5, 5.5]
    assert worst == [4.5]


@pytest.mark.parametrize("share, expected", [(0.5, []), (0.49, [0.5, 1.5])])
def test_bend_at_exactly_the_limit(share, expected):
    # the quadratic through 0, 1, 0 leaves both chords by exactly half
    assert C.bends([0.0, 1.0, 2.0], [[0.0, 1.0, 0.0]], share=share) == expected


def test_bend_tie_takes_the_first():
    assert C.bends(AXIS, [[0.0, 1e-9, 0.0, 1e-9]], limit=1) == [0.5]


def test_bends_limited_by_count():
    curve = [0.0, 1e-9, 0.0, 1e-9]
    assert len(C.bends(AXIS, [curve], limit=2)) == 2
    assert len(C.bends(AXIS, [curve], limit=1)) == 1


# ----------------------------------------------------------------------------
# Functions and tables
# ----------------------------------------------------------------------------

def test_function_precedence():
    tree = logic.parse("A & B ^ C")
    assert logic.liberty(tree) == "(A&B)^C"
    assert logic.evaluate(logic.parse("~A | B"), {"A": 1, "B": 0}) == 0


@pytest.mark.parametrize("text", ["A &", "(A | B", "A B", "A $ B", ""])
def test_function_garbled(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


@pytest.mark.parametrize("rises", [[0.002, 0.004], [0.004, 0.002]])
def test_capacitance_range_in_either_order(rises):
    pin = L.InputPin("A", rises, [0.003, 0.003])
    view = L.CellView("exs_test", 1.0, [pin], [], [({"A": 0}, 1.0), ({"A": 1}, 3.0)])
    text = L.library(C.CORNERS["tt"], [view])
    assert "rise_capacitance_range (0.002, 0.004);" in text
    assert "rise_capacitance : 0.003;" in text
    assert "cell_leakage_power : 2;" in text
    assert 'when : "!A";' in text


@pytest.mark.parametrize("name, message", [
    ("exs_fa_no_assign.v", "no assign"),
    ("exs_fa_stray_input.v", "not inputs"),
    ("exs_fa_missing.v", "no such"),
])
def test_model_refused(name, message):
    with pytest.raises(logic.FunctionError, match=message):
        logic.read_model(CASES / name)


def test_model_of_the_adder():
    name, inputs, outputs, functions = logic.read_model(ROOT / "verilog" / "exs_fa_mirror_1.v")
    assert (name, inputs, outputs) == ("exs_fa_mirror_1", ["A", "B", "CI"], ["CO", "S"])
    for values in logic.states(inputs):
        total = sum(values.values())
        assert logic.evaluate(functions["S"], values) == total % 2
        assert logic.evaluate(functions["CO"], values) == (total >= 2)


def test_function_binds_like_verilog():
    assert logic.evaluate(logic.parse("A | B ^ C"), {"A": 1, "B": 1, "C": 1}) == 1
    assert logic.evaluate(logic.parse("~A & B"), {"A": 0, "B": 0}) == 0


def liberty_text(timing=(), falls=(0.001, 0.003)):
    pin = L.InputPin("A", [0.002, 0.002], list(falls))
    table = L.Table([0.1], [0.01, 0.02], [[1.0, 2.0]])
    groups = [L.Timing("A", "negative_unate", when, {"cell_rise": table}) for when in timing]
    output = L.OutputPin("Y", "!A", groups, [])
    view = L.CellView("exs_test", 1.0, [pin], [output],
                      [({"A": 0, "B": 1}, 1.0), ({"A": 1, "B": 0}, 3.0)])
    return L.library(C.CORNERS["tt"], [view])


def test_liberty_input_pin():
    text = liberty_text()
    assert "fall_capacitance : 0.002;" in text
    assert "fall_capacitance_range (0.001, 0.003);" in text
    assert "\n      capacitance : 0.002;" in text


def test_liberty_leakage_states():
    text = liberty_text()
    assert 'value : 1;\n      when : "!A&B";' in text
    assert 'value : 3;\n      when : "A&!B";' in text


def test_liberty_when_and_sdf_cond():
    text = liberty_text(timing=[None, {"B": 0, "C": 1}])
    assert text.count("sdf_cond") == 1
    assert 'sdf_cond : "(B == 1\'b0) && (C == 1\'b1)";' in text
    assert 'when : "!B&C";' in text


def test_liberty_table_rows():
    lines = liberty_text(timing=[None]).splitlines()
    row = next(index for index, line in enumerate(lines) if line.strip().startswith('"1, 2"'))
    assert lines[row].endswith('"1, 2" \\')
    assert lines[row + 1].strip() == ");"


def test_table_shape():
    with pytest.raises(ValueError):
        L.Table([0.1, 0.2], [0.01], [[1.0]])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_missing_netlist(tmp_path):
    out = tmp_path / "out.lib"
    status = C.main(["--corner", "tt", "--out", str(out), "--netlists", str(tmp_path), "--lef", "lef",
                     "exs_fa_mirror_1"])
    assert status == 1
    assert not out.exists()


def test_cell_twice(tmp_path):
    out = tmp_path / "out.lib"
    assert C.main(["--corner", "tt", "--out", str(out), "exs_fa_mirror_1", "exs_fa_mirror_1"]) == 1
    assert not out.exists()


def test_aborted_run(tmp_path, capsys):
    out = tmp_path / "out.lib"
    status = C.main(["--corner", "tt", "--out", str(out), "--netlists", str(CASES / "aborting"),
                     "--lef", str(ROOT / "lef"), "--models", str(ROOT / "verilog"),
                     "--work", str(tmp_path / "work"), "--jobs", "2", "exs_fa_mirror_1"])
    assert status == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not out.exists()


def test_leakage_without_current(tmp_path, monkeypatch):
    monkeypatch.setattr(C, "ngspice", lambda folder, deck, init: "no current printed\n")
    cell = adder()
    with pytest.raises(C.CharacteriseError, match="no supply current"):
        C.leakage_job(cell, C.CORNERS["tt"], {"A": 0, "B": 0, "CI": 0}, tmp_path, "")


def ngspice_writing(case):
    """A stand-in for ngspice that leaves a waveform case in the run folder."""
    def run(folder, deck, init):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "wave_0.txt").write_text((CASES / case).read_text())
        return ""

    return run


def test_garbled_waveform_gives_no_table(tmp_path, monkeypatch):
    monkeypatch.setattr(C, "ngspice", ngspice_writing("wave_text.txt"))
    cell = adder()
    run = C.ArcRun("A", (("B", 1), ("CI", 0)), 0.0186, (("CO", 0.001), ("S", 0.001)))
    with pytest.raises(C.CharacteriseError, match="header"):
        C.arc_job(cell, C.CORNERS["tt"], [run], tmp_path / "run", "", {})


def test_ramp_and_windows():
    run = C.ArcRun("A", (), 0.3, (("CO", 0.001), ("S", 0.3)))
    assert run.ramp == pytest.approx(0.5e-9)
    rise, fall, stop = C.windows(run, C.CORNERS["tt"])
    assert (rise, fall, stop) == pytest.approx((0.1e-9, 13.1e-9, 26.1e-9))
    rise, fall, stop = C.windows(run, C.CORNERS["ss"])
    assert stop == pytest.approx(0.1e-9 + 2 * (0.5e-9 + 1.8 * 12.5e-9))


class Done:
    def __init__(self, returncode, stdout):
        self.returncode = returncode
        self.stdout = stdout


@pytest.mark.parametrize("returncode, log, fails", [
    (0, "ngspice-45 done\n", False),
    (0, "doAnalyses: TRAN:  Timestep too small\n", True),
    (1, "ngspice-45 done\n", True),
    (0, "  ERROR: x\n", True),
])
def test_ngspice_failures(tmp_path, monkeypatch, returncode, log, fails):
    monkeypatch.setattr(C.subprocess, "run", lambda *args, **options: Done(returncode, log))
    if fails:
        with pytest.raises(C.CharacteriseError, match="ngspice failed"):
            C.ngspice(tmp_path / "run", "* deck\n", "")
    else:
        assert C.ngspice(tmp_path / "run", "* deck\n", "") == log


# a run must reach stop * (1 - 1e-9), which leaves 1e-18 s of a 1 ns run
@pytest.mark.parametrize("end, passes", [
    (1e-9, True), (1e-9 + 1e-12, True), (1e-9 - 0.5e-18, True), (1e-9 - 2e-18, False), (0.9e-9, False),
], ids=["at stop", "past stop", "within tolerance", "short of tolerance", "cut short"])
def test_incomplete_run(end, passes):
    stop = 1e-9
    wave = Waveform([0, end], {})
    if passes:
        C.check_complete(wave, stop, "run")
        return
    with pytest.raises(C.CharacteriseError, match="run: the run stopped at"):
        C.check_complete(wave, stop, "run")


def test_short_waveform_gives_no_table(tmp_path, monkeypatch):
    monkeypatch.setattr(C, "ngspice", ngspice_writing("wave_short.txt"))
    run = C.ArcRun("A", (("B", 1), ("CI", 0)), 0.0186, (("CO", 0.001), ("S", 0.001)))
    with pytest.raises(C.CharacteriseError, match="stopped at"):
        C.arc_job(adder(), C.CORNERS["tt"], [run], tmp_path / "run", "", {})


def test_leakage_sign(tmp_path, monkeypatch):
    monkeypatch.setattr(C, "ngspice", lambda folder, deck, init: "i(vsupply) = -1.000000e-09\n")
    power = C.leakage_job(adder(), C.CORNERS["tt"], {"A": 0, "B": 0, "CI": 0}, tmp_path, "")
    assert power == pytest.approx(1.2e-9)


def two_edge_wave(run, corner, supply, peak):
    """A, CO and S of the adder with B = 1 and CI = 0, both edges at the ramp's middle."""
    rise, fall, stop = C.windows(run, corner)
    ramp_time = run.ramp
    time = [0, rise, rise + ramp_time / 2, rise + ramp_time, fall, fall + ramp_time / 2, fall + ramp_time, stop]
    up = [0, 0, VDD / 2, VDD, VDD, VDD / 2, 0, 0]
    return Waveform(time, {
        "A": up, "B": [VDD] * 8, "CI": [0] * 8, "CO": up, "S": [VDD - value for value in up],
        "supply": [-supply] * 8, "input": [0, 0, peak, 0, 0, -peak, 0, 0],
    })


def test_energy_and_charge_by_hand():
    corner = C.CORNERS["tt"]
    cell = adder()
    run = C.ArcRun("A", (("B", 1), ("CI", 0)), 0.3, (("CO", 0.01), ("S", 0.02)))
    supply, peak = 1e-4, 2e-3
    wave = two_edge_wave(run, corner, supply, peak)
    leakage = {C.key(values, cell): 0.0 for values in logic.states(cell.inputs)}
    leakage[(0, 1, 0)], leakage[(1, 1, 0)] = 1e-6, 3e-6

    results = C.measure_arc(wave, cell, corner, run, leakage)
    rise, fall, stop = C.windows(run, corner)
    first, second = fall - rise, stop - fall
    assert results[1].energy * 1e15 == pytest.approx((VDD * supply * first - 2e-6 * first - 0.01e-12 * VDD ** 2) * 1e15)
    assert results[0].energy * 1e15 == pytest.approx((VDD * supply * second - 2e-6 * second - 0.02e-12 * VDD ** 2) * 1e15)
    assert results[1].charge * 1e15 == pytest.approx(peak * run.ramp / 2 * 1e15)
    assert results[0].charge * 1e15 == pytest.approx(peak * run.ramp / 2 * 1e15)
    assert results[1].outputs == {"CO": (True, pytest.approx(0), pytest.approx(0.6 * run.ramp)),
                                  "S": (False, pytest.approx(0), pytest.approx(0.6 * run.ramp))}


def test_output_switching_twice():
    both = {level: C.EdgeResult(outputs={"CO": (True, 1e-10, 1e-10)}) for level in (0, 1)}
    with pytest.raises(C.CharacteriseError, match="rises 2 times"):
        C.output_edge(both, "CO", True)


def test_pin_capacitance_windows():
    runs = [C.ArcRun("A", (), 0.1, ())]
    results = [{1: C.EdgeResult(charge=2.4e-15), 0: C.EdgeResult(charge=0.0)}]
    assert C.pin_capacitance(runs, results, VDD) == {"A": [(pytest.approx(2e-15), 0.0)]}


def test_table_units_by_hand():
    # an inverter, one grid point: 100 ps fall and 120 ps rise, 1 fJ and 2 fJ
    cell = C.Cell("exs_test_inv", ["Y", "A", "VDD", "VSS"], ["A"], ["Y"], {"Y": logic.parse("~A")}, 1.0,
                  Path("none.spice"))
    state = ("A", ())
    grid = {(state, 0.1, 0.01): {
        1: C.EdgeResult(outputs={"Y": (False, 100e-12, 50e-12)}, energy=1e-15),
        0: C.EdgeResult(outputs={"Y": (True, 120e-12, 60e-12)}, energy=2e-15),
    }}
    arcs = {("A", "Y"): {"sense": "negative_unate", "sides": [()], "holds": [()]}}
    view = C.build_tables(cell, C.CORNERS["ss"], arcs, {"A": ([0.1], [0.01])}, grid, {},
                          {"A": [(1e-15, 3e-15)]}, {(0,): 1e-9, (1,): 3e-9}, logic.states(["A"]))
    group = view.outputs[0].timing[0]
    assert group.tables["cell_fall"].values == [[pytest.approx(0.1)]]
    assert group.tables["cell_rise"].values == [[pytest.approx(0.12)]]
    assert group.tables["fall_transition"].values == [[pytest.approx(0.05)]]
    assert group.tables["rise_transition"].values == [[pytest.approx(0.06)]]
    power = view.outputs[0].power[0]
    assert power.tables["fall_power"].values == [[pytest.approx(0.001)]]
    assert power.tables["rise_power"].values == [[pytest.approx(0.002)]]
    assert view.inputs[0].rises == [pytest.approx(0.001)] and view.inputs[0].falls == [pytest.approx(0.003)]
    assert [power for _, power in view.leakage] == [pytest.approx(1000), pytest.approx(3000)]


def xor_view(corner, order=(0, 1)):
    """Y = A ^ B: with B=0 an A rise gives a Y rise of 100 ps, with B=1 a Y fall of 90 ps."""
    cell = C.Cell("exs_test_xor", ["Y", "A", "B", "VDD", "VSS"], ["A", "B"], ["Y"], {"Y": logic.parse("A ^ B")},
                  1.0, Path("none.spice"))
    low, high = (("B", 0),), (("B", 1),)
    results = {low: edge_pair(150e-12, 100e-12, positive=True), high: edge_pair(90e-12, 130e-12)}
    sides = [(low, high)[index] for index in order]
    grid = {(("A", side), 0.1, 0.01): results[side] for side in sides}
    hold = {(("A", "Y"), side, slew, load): results[side] for side in sides
            for slew in C.SLEWS for load in C.HOLD_LOADS} if corner.hold else {}
    arcs = {("A", "Y"): {"sense": "non_unate", "sides": sides, "holds": sides}}
    return C.build_tables(cell, corner, arcs, {"A": ([0.1], [0.01])}, grid, hold,
                          {"A": [(1e-15, 1e-15)], "B": [(1e-15, 1e-15)]},
                          {(a, b): 1e-9 for a in (0, 1) for b in (0, 1)}, logic.states(["A", "B"]))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_hold_group_for_each_side_state_with_its_sense(order):
    groups = xor_view(C.CORNERS["tt"], order).outputs[0].timing
    assert (groups[0].when, groups[0].sense) == (None, "non_unate")
    assert groups[0].tables["cell_rise"].values == [[pytest.approx(0.13)]]
    by_state = {tuple(group.when.items()): group for group in groups[1:]}
    assert len(groups) == 3 and set(by_state) == {(("B", 0),), (("B", 1),)}

    # A rise gives Y rise only through B=0, A fall gives Y rise only through B=1
    positive, negative = by_state[(("B", 0),)], by_state[(("B", 1),)]
    assert positive.sense == "positive_unate" and negative.sense == "negative_unate"
    shape = (len(C.SLEWS), len(C.HOLD_LOADS))
    for group, rise, fall in ((positive, 0.1, 0.15), (negative, 0.13, 0.09)):
        assert group.tables["cell_rise"].values == [[pytest.approx(rise)] * shape[1]] * shape[0]
        assert group.tables["cell_fall"].values == [[pytest.approx(fall)] * shape[1]] * shape[0]
        assert list(group.tables["cell_rise"].loads) == list(C.HOLD_LOADS)


# ----------------------------------------------------------------------------
# Hold tables at the earlier end of the other output's load
# ----------------------------------------------------------------------------

def hold_runs(delays):
    """Hold runs of A to Y in state B=0, with the Y rise delay of each end
    of the other output's load given at one point and 100 ps elsewhere."""
    hold = {}
    for other in C.HOLD_OTHER_LOADS:
        for slew in C.SLEWS:
            for load in C.HOLD_LOADS:
                rise = delays[other] if (slew, load) == (C.SLEWS[0], C.HOLD_LOADS[0]) else 100e-12
                hold[(("A", "Y"), (("B", 0),), other, slew, load)] = edge_pair(150e-12, rise, positive=True)
    return hold


@pytest.mark.parametrize("unloaded, loaded, end", [
    (100e-12, 90e-12, C.HOLD_OTHER_LOADS[1]),       # loaded end earlier
    (90e-12, 100e-12, C.HOLD_OTHER_LOADS[0]),       # unloaded end earlier
    (100e-12, 100e-12, C.HOLD_OTHER_LOADS[0]),      # a tie takes the first end
])
def test_hold_group_takes_the_earlier_end(unloaded, loaded, end):
    unloaded_end, loaded_end = C.HOLD_OTHER_LOADS
    hold = hold_runs({unloaded_end: unloaded, loaded_end: loaded})
    assert C.earlier_end(hold, ("A", "Y"), (("B", 0),), "Y") == (end, pytest.approx(0.0))


def test_hold_group_end_by_least_excess():
    # the loaded end is 1 ps later at every other point, a fifth of the
    # tolerance at 100 ps, and 30 ps earlier at the first one, six times it
    unloaded_end, loaded_end = C.HOLD_OTHER_LOADS
    hold = hold_runs({unloaded_end: 130e-12, loaded_end: 100e-12})
    for key in hold:
        if key[2] == loaded_end and key[3:] != (C.SLEWS[0], C.HOLD_LOADS[0]):
            hold[key] = edge_pair(150e-12, 101e-12, positive=True)
    assert C.earlier_end(hold, ("A", "Y"), (("B", 0),), "Y") == (loaded_end, pytest.approx(0.2))

    # 40 ps later elsewhere, eight times the tolerance
    for key in hold:
        if key[2] == loaded_end and key[3:] != (C.SLEWS[0], C.HOLD_LOADS[0]):
            hold[key] = edge_pair(150e-12, 140e-12, positive=True)
    assert C.earlier_end(hold, ("A", "Y"), (("B", 0),), "Y") == (unloaded_end, pytest.approx(6.0))


def two_output_cell():
    return C.Cell("exs_test_two", ["Y", "Z", "A", "B", "VDD", "VSS"], ["A", "B"], ["Y", "Z"],
                  {"Y": logic.parse("A ^ B"), "Z": logic.parse("A & B")}, 1.0, Path("none.spice"))


def test_related_output_is_the_other_one():
    assert C.related_output(two_output_cell(), "Y") == "Z"
    with pytest.raises(C.CharacteriseError, match="can name one related output, and the cell has 0 others"):
        C.related_output(C.Cell("exs_test_one", ["Y", "A", "VDD", "VSS"], ["A"], ["Y"], {"Y": logic.parse("A")},
                                1.0, Path("none.spice")), "Y")


@pytest.mark.parametrize("loaded", [True, False])
def test_hold_group_at_the_loaded_end_names_the_other_output(loaded):
    cell = two_output_cell()
    side = (("B", 0),)
    hold = {(("A", "Y"), side, slew, load): edge_pair(150e-12, 90e-12, positive=True)
            for slew in C.SLEWS for load in C.HOLD_LOADS}
    related = {(("A", "Y"), side): C.HOLD_OTHER_LOADS[1]} if loaded else {}
    grid = {(("A", side), 0.1, 0.01): edge_pair(150e-12, 100e-12, positive=True)}
    arcs = {("A", "Y"): {"sense": "positive_unate", "sides": [side], "holds": [side]}}
    view = C.build_tables(cell, C.CORNERS["tt"], arcs, {"A": ([0.1], [0.01])}, grid, hold,
                          {"A": [(1e-15, 1e-15)], "B": [(1e-15, 1e-15)]},
                          {(a, b): 1e-9 for a in (0, 1) for b in (0, 1)}, logic.states(["A", "B"]), related)
    group = view.outputs[0].timing[1]
    rise = group.tables["cell_rise"]
    assert rise.values[0][0] == pytest.approx(0.09)
    if loaded:
        assert group.related_output == "Z" and rise.related == pytest.approx(0.3)
    else:
        assert group.related_output is None and rise.related is None


def related_liberty():
    table = L.Table([0.1, 0.2], [0.01, 0.02], [[1.0, 2.0], [3.0, 4.0]], 0.3)
    plain = L.Table([0.1, 0.2], [0.01, 0.02], [[5.0, 6.0], [7.0, 8.0]])
    groups = [L.Timing("A", "positive_unate", None, {"cell_rise": plain}),
              L.Timing("A", "positive_unate", {"B": 0}, {"cell_rise": table}, "Z")]
    view = L.CellView("exs_test_two", 1.0, [L.InputPin("A", [0.002], [0.002])],
                      [L.OutputPin("Y", "A", groups, [])], [({"A": 0}, 1.0)])
    return L.library(C.CORNERS["tt"], [view])


def test_liberty_related_output_table():
    text = related_liberty()
    assert text.count('related_output_pin : "Z";') == 1
    assert "variable_3 : related_out_total_output_net_capacitance;" in text
    assert 'index_3 ("0.3");' in text
    assert "cell_rise (delay_template_2x2x1)" in text and "cell_rise (delay_template_2x2)" in text
    # one row of index_3 for each pair of index_1 and index_2
    assert re.search(r'index_3 \("0.3"\);\s*values \( \\\s*"1", \\\s*"2", \\\s*"3", \\\s*"4" \\\s*\);', text)


def test_related_output_table_reads_as_two_indices(tmp_path):
    path = tmp_path / "related.lib"
    path.write_text(related_liberty())
    library = read_liberty(path)
    timing = library.child("cell", "exs_test_two").child("pin", "Y").children("timing")[1]
    group = timing.children("cell_rise")[0]
    table = read_table(group, library)
    assert [len(points) for points in table.indices] == [2, 2, 1]
    assert table.rows == ((Decimal(1),), (Decimal(2),), (Decimal(3),), (Decimal(4),))
    flat = planar(table)
    assert flat.variables == ("input_net_transition", "total_output_net_capacitance")
    assert flat.rows == ((Decimal(1), Decimal(2)), (Decimal(3), Decimal(4)))


def test_table_with_two_related_loads_fails(tmp_path):
    text = related_liberty().replace('index_3 ("0.3");', 'index_3 ("0.1, 0.3");')
    text = text.replace('"1", \\', '"1, 1", \\').replace('"2", \\', '"2, 2", \\')
    text = text.replace('"3", \\', '"3, 3", \\').replace('"4" \\', '"4, 4" \\')
    path = tmp_path / "related.lib"
    path.write_text(text)
    library = read_liberty(path)
    group = library.child("cell", "exs_test_two").child("pin", "Y").children("timing")[1].children("cell_rise")[0]
    assert len(planar(read_table(group, library)).indices) == 3
    with pytest.raises(LibertyError, match="table must have two indices, it has 3"):
        delay_table(group, templates_of(library))


def test_no_hold_group_at_the_slow_corner():
    groups = xor_view(C.CORNERS["ss"]).outputs[0].timing
    assert [group.when for group in groups] == [None]


def test_energy_shared_by_switching_outputs():
    both = {1: C.EdgeResult(outputs={"CO": (True, 1e-10, 1e-10), "S": (False, 1e-10, 1e-10)}, energy=4e-15),
            0: C.EdgeResult(outputs={"CO": (False, 1e-10, 1e-10)}, energy=3e-15)}
    assert C.energy(both, "CO", True) == pytest.approx(2e-15)
    assert C.energy(both, "CO", False) == pytest.approx(3e-15)


def test_output_stuck(tmp_path):
    # S of the adder must fall when A rises with B = 1, CI = 0; here it stays high
    cell = adder()
    run = C.ArcRun("A", (("B", 1), ("CI", 0)), 0.0186, (("CO", 0.001), ("S", 0.001)))
    rise, fall, stop = C.windows(run, C.CORNERS["tt"])
    time = [0, rise, rise + run.ramp, fall, fall + run.ramp, stop]
    wave = Waveform(time, {
        "A": [0, 0, VDD, VDD, 0, 0], "B": [VDD] * 6, "CI": [0] * 6,
        "CO": [0, 0, VDD, VDD, 0, 0], "S": [VDD] * 6, "supply": [0] * 6, "input": [0] * 6,
    })
    leakage = {C.key(values, cell): 0.0 for values in logic.states(cell.inputs)}
    with pytest.raises(MeasureError, match="S is"):
        C.measure_arc(wave, cell, C.CORNERS["tt"], run, leakage)


# ----------------------------------------------------------------------------
# One table entry against a second simulation
# ----------------------------------------------------------------------------

LIB_TT = ROOT / "build" / "lib" / "exsumma_tt_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "exs_fa_mirror_1.spice"


def meas_deck(side, slew, load, step):
    """The same stimulus as the characteriser, measured by ngspice itself."""
    ramp_time = slew / 0.6
    sources = [f"vci ci 0 PWL(0 0 0.1n 0 {0.1 + ramp_time:.6f}n 1.2)"]
    sources += [f"v{name.lower()} {name.lower()} 0 {1.2 * value}" for name, value in side]
    return "\n".join([
        "* second simulation of one table entry",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {NETLIST}",
        ".temp 25",
        "vsupply vdd 0 1.2",
        "vground vss 0 0",
        *sources,
        f"cco co 0 {load}p",
        f"cs s 0 {load}p",
        "xcell co s a b ci vdd vss exs_fa_mirror_1",
        f".tran 1p 5n 0 {step}",
        ".control",
        "run",
        "meas tran rise trig v(ci) val=0.6 rise=1 targ v(co) val=0.6 rise=1",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


# the specify block's entry, and one at the heaviest load, where the
# characteriser's time step is longest
@pytest.mark.parametrize("slew, load", [(INPUT_TRANSITION, OUTPUT_LOAD), (Decimal("0.0966"), Decimal("0.3"))])
def test_table_entry_against_half_step(tmp_path, slew, load):
    assert LIB_TT.is_file() and NETLIST.is_file(), "run make first: the tt Liberty and the netlist are built by it"
    library = read_liberty(LIB_TT)
    arcs = default_arcs(library, library.child("cell", "exs_fa_mirror_1"))
    arc = next(arc for arc in arcs if (arc.source, arc.sink) == ("CI", "CO"))
    rise = read_table(arc.timing.children("cell_rise")[0], library)
    table = float(rise.rows[rise.indices[0].index(slew)][rise.indices[1].index(load)])
    slew, load = float(slew), float(load)

    # the table must hold the slower of the two side states that pass CI to CO
    delays = []
    for side in ((("A", 1), ("B", 0)), (("A", 0), ("B", 1))):
        folder = tmp_path / "_".join(f"{name}{value}" for name, value in side)
        folder.mkdir()
        (folder / ".spiceinit").write_text(C.spiceinit())
        step = C.max_step(C.ArcRun("CI", side, slew, (("CO", load), ("S", load)))) / 2
        (folder / "deck.sp").write_text(meas_deck(side, slew, load, f"{step:.3e}"))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
        match = re.search(r"^rise\s*=\s*(\S+)", done.stdout, re.M)
        assert match, done.stdout + done.stderr
        delays.append(float(match.group(1)) * 1e9)

    assert table == pytest.approx(max(delays), rel=0.01)



# ----------------------------------------------------------------------------
# Time step at the lightest load
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reference, value, passes", [
    (100e-12, 104.99e-12, True), (100e-12, 105.01e-12, False), (100e-12, 94.99e-12, False),
    (20e-12, 21.99e-12, True), (20e-12, 22.01e-12, False), (20e-12, 17.99e-12, False),
])
def test_tolerance_just_past_each_limit(reference, value, passes):
    assert (abs(value - reference) <= C.tolerance(reference)) is passes


LIGHT_CELL  = "exs_fa_mirror_2"
LIGHT_SIDES = ((("A", 0), ("B", 1)), (("A", 1), ("B", 0)))
LIGHT_POINT = (Decimal("0.0186"), Decimal("0.001"))     # ns, pF


def light_load_entries(folder, scale):
    """CI to CO rise and fall of the slowest side state at the light point, each as (delay, transition) in s,
    with the characteriser's step divided by scale."""
    cell = C.read_cell(LIGHT_CELL, ROOT / "build" / "extracted", ROOT / "verilog", ROOT / "lef")
    leakage = {C.key(values, cell): 0.0 for values in logic.states(cell.inputs)}
    results = {}
    for index, side in enumerate(LIGHT_SIDES):
        slew, load = (float(value) for value in LIGHT_POINT)
        run = C.ArcRun("CI", side, slew, (("CO", load), ("S", load)))
        results[side] = C.arc_job(cell, C.CORNERS["tt"], [run], folder / f"{scale}_{index}", C.spiceinit(),
                                  leakage, C.max_step(run) / scale)[0]
    entries = {}
    for rising in (True, False):
        slowest = C.slowest([(side, C.timing(results[side], "CO", rising)[0]) for side in LIGHT_SIDES])
        entries[rising] = C.timing(results[slowest], "CO", rising)
    return entries


def test_light_load_entry_against_finer_steps(tmp_path):
    lib = ROOT / "lib" / "exsumma_tt_1p20V_25C.lib"
    assert (ROOT / "build" / "extracted" / f"{LIGHT_CELL}.spice").is_file(), "run make first"
    library = read_liberty(lib)
    arc = next(arc for arc in default_arcs(library, library.child("cell", LIGHT_CELL))
               if (arc.source, arc.sink) == ("CI", "CO"))
    runs = {scale: light_load_entries(tmp_path, scale) for scale in (1, 2, 4)}

    misses = []
    for rising, names in ((True, ("cell_rise", "rise_transition")), (False, ("cell_fall", "fall_transition"))):
        for column, name in enumerate(names):
            table = read_table(arc.timing.children(name)[0], library)
            entry = float(table.rows[table.indices[0].index(LIGHT_POINT[0])][table.indices[1].index(LIGHT_POINT[1])]) * 1e-9
            at_step, half, quarter = (runs[scale][rising][column] for scale in (1, 2, 4))

            # the table holds the run at the characteriser's step, which lies
            # within the table tolerance of a run at a quarter of it, and
            # halving the step moves it by a tenth of that at most
            assert entry == pytest.approx(at_step, abs=0.005e-12), name
            if abs(entry - quarter) > C.tolerance(quarter):
                misses.append(f"{name}: {entry * 1e12:.2f} ps against {quarter * 1e12:.2f} ps at a quarter step")
            if abs(at_step - half) > C.tolerance(half) / 10:
                misses.append(f"{name}: {at_step * 1e12:.2f} ps against {half * 1e12:.2f} ps at half the step")
    assert not misses, "; ".join(misses)


# ----------------------------------------------------------------------------
# Slowest side state at each table point
# ----------------------------------------------------------------------------

def edge_pair(fall, rise, positive=False):
    """Y falls on the input rise, or rises where positive."""
    falling, rising = (False, fall, 10e-12), (True, rise, 20e-12)
    first, second = (rising, falling) if positive else (falling, rising)
    return {1: C.EdgeResult(outputs={"Y": first}, energy=1e-15),
            0: C.EdgeResult(outputs={"Y": second}, energy=2e-15)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_taken_at_each_point(order):
    # state B=0 is slower at the first load, state B=1 at the second
    sides = [(("B", 0),), (("B", 1),)]
    sides = [sides[index] for index in order]
    grid = {
        (("A", (("B", 0),)), 0.1, 0.01): edge_pair(100e-12, 130e-12),
        (("A", (("B", 1),)), 0.1, 0.01): edge_pair(90e-12, 120e-12),
        (("A", (("B", 0),)), 0.1, 0.02): edge_pair(150e-12, 170e-12),
        (("A", (("B", 1),)), 0.1, 0.02): edge_pair(160e-12, 180e-12),
    }
    assert C.slowest_at(grid, "A", sides, 0.1, 0.01, "Y", False) is grid[(("A", (("B", 0),)), 0.1, 0.01)]
    assert C.slowest_at(grid, "A", sides, 0.1, 0.01, "Y", True) is grid[(("A", (("B", 0),)), 0.1, 0.01)]
    assert C.slowest_at(grid, "A", sides, 0.1, 0.02, "Y", False) is grid[(("A", (("B", 1),)), 0.1, 0.02)]
    assert C.slowest_at(grid, "A", sides, 0.1, 0.02, "Y", True) is grid[(("A", (("B", 1),)), 0.1, 0.02)]


def test_tables_take_the_slowest_state_per_point():
    cell = C.Cell("exs_test_nand", ["Y", "A", "B", "VDD", "VSS"], ["A", "B"], ["Y"], {"Y": logic.parse("~(A & B)")},
                  1.0, Path("none.spice"))
    slow, fast = (("B", 1),), (("B", 0),)
    grid = {
        (("A", slow), 0.1, 0.01): edge_pair(100e-12, 130e-12),
        (("A", fast), 0.1, 0.01): edge_pair(90e-12, 140e-12),
        (("A", slow), 0.1, 0.02): edge_pair(150e-12, 170e-12),
        (("A", fast), 0.1, 0.02): edge_pair(160e-12, 160e-12),
    }
    arcs = {("A", "Y"): {"sense": "negative_unate", "sides": [fast, slow], "holds": [fast, slow]}}
    view = C.build_tables(cell, C.CORNERS["ss"], arcs, {"A": ([0.1], [0.01, 0.02])}, grid, {},
                          {"A": [(1e-15, 1e-15)], "B": [(1e-15, 1e-15)]}, {(a, b): 1e-9 for a in (0, 1) for b in (0, 1)},
                          logic.states(["A", "B"]))
    tables = view.outputs[0].timing[0].tables
    assert tables["cell_fall"].values == [[pytest.approx(0.1), pytest.approx(0.16)]]
    assert tables["cell_rise"].values == [[pytest.approx(0.14), pytest.approx(0.17)]]


def test_slowest_at_a_missing_point_fails():
    grid = {(("A", ()), 0.1, 0.01): edge_pair(100e-12, 130e-12)}
    with pytest.raises(KeyError):
        C.slowest_at(grid, "A", [()], 0.1, 0.02, "Y", True)
