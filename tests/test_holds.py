# ----------------------------------------------------------------------------
# test_holds.py  OpenSTA's least delay of the tt Liberty against ngspice
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from exsumma import characterise as C
from exsumma import holds as H
from exsumma import registry

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "holds"
LIB_TT = ROOT / "lib" / "exsumma_tt_1p20V_25C.lib"
NETLISTS = ROOT / "build" / "extracted"
ADDER = (["A", "B", "CI"], ["CO", "S"])
LIGHT = (("CO", 0.001), ("S", 0.001))


def row(sta_ps, spice_ps, earliest_ps=None, other=None):
    earliest_ps = spice_ps if earliest_ps is None else earliest_ps
    return H.Row("exs_test", 0.0186, 0.001, other, "A", True, "S", True, sta_ps * 1e-12, spice_ps * 1e-12,
                 (("B", 0),), earliest_ps * 1e-12)


# ----------------------------------------------------------------------------
# Tolerance: 5% of the simulated delay, or 2 ps where that is more
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sta_ps, spice_ps, passes", [
    (104.99, 100.0, True), (105.01, 100.0, False),      # 5% above
    (95.01, 100.0, True), (94.99, 100.0, False),        # 5% below
    (21.99, 20.0, True), (22.01, 20.0, False),          # 2 ps above, where 5% is 1 ps
    (18.01, 20.0, True), (17.99, 20.0, False),          # 2 ps below
])
def test_tolerance_just_past_each_limit(sta_ps, spice_ps, passes):
    assert row(sta_ps, spice_ps).passes is passes


# the earliest edge over the other output's loads lies before the fastest
# state at these loads: the lower bound follows the earliest
@pytest.mark.parametrize("sta_ps, spice_ps, earliest_ps, passes", [
    (95.01, 110.0, 100.0, True), (94.99, 110.0, 100.0, False),     # 5% below the earliest
    (104.0, 110.0, 100.0, True),                                   # between the two
    (115.49, 110.0, 100.0, True), (115.51, 110.0, 100.0, False),   # 5% above these loads
    (18.01, 25.0, 20.0, True), (17.99, 25.0, 20.0, False),         # 2 ps below the earliest
])
def test_tolerance_about_the_earliest_edge(sta_ps, spice_ps, earliest_ps, passes):
    assert row(sta_ps, spice_ps, earliest_ps).passes is passes


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_earliest_over_the_other_loads_in_any_order(order):
    found = [row(100.0, 120.0, other=None), row(100.0, 90.0, other=0.0648), row(100.0, 95.0, other=0.3)]
    other = replace(row(100.0, 80.0, other=0.3), output="CO")
    rows = H.with_earliest([found[index] for index in order] + [other])
    assert [result.earliest for result in rows] == [pytest.approx(90e-12)] * 3 + [pytest.approx(80e-12)]
    assert [result.spice for result in rows[:3]] == [found[index].spice for index in order]


def test_excess_by_hand():
    # 168.2 ps against 116.7 ps is 51.5 ps over, with 5.835 ps allowed
    found = row(168.2, 116.7)
    assert found.excess == pytest.approx(51.5e-12)
    assert found.allowed == pytest.approx(5.835e-12)
    assert not found.passes


# ----------------------------------------------------------------------------
# Fastest side state for each pair of edges
# ----------------------------------------------------------------------------

def edges(s_rise_delay, s_fall_delay):
    """A run whose input rise gives an S rise, and its fall an S fall."""
    return {1: C.EdgeResult(outputs={"S": (True, s_rise_delay, 10e-12)}),
            0: C.EdgeResult(outputs={"S": (False, s_fall_delay, 10e-12)})}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_fastest_state_in_either_order(order):
    # B=0 is faster on the rise, B=1 on the fall
    runs = [C.ArcRun("A", (("B", 0),), 0.0186, (("S", 0.001),)), C.ArcRun("A", (("B", 1),), 0.0186, (("S", 0.001),))]
    results = [edges(100e-12, 150e-12), edges(120e-12, 130e-12)]
    runs, results = [runs[index] for index in order], [results[index] for index in order]
    least = H.fastest_edges(runs, results, ("S",))
    assert least[("A", True, "S", True)] == (pytest.approx(100e-12), (("B", 0),))
    assert least[("A", False, "S", False)] == (pytest.approx(130e-12), (("B", 1),))
    assert set(least) == {("A", True, "S", True), ("A", False, "S", False)}


def test_fastest_state_tie_takes_the_first():
    runs = [C.ArcRun("A", (("B", 1),), 0.0186, ()), C.ArcRun("A", (("B", 0),), 0.0186, ())]
    least = H.fastest_edges(runs, [edges(100e-12, 100e-12), edges(100e-12, 100e-12)], ("S",))
    assert least[("A", True, "S", True)][1] == (("B", 1),)


def test_fastest_state_leaves_out_other_outputs():
    run = C.ArcRun("A", (("B", 0),), 0.0186, ())
    both = {1: C.EdgeResult(outputs={"S": (True, 100e-12, 10e-12), "CO": (True, 90e-12, 10e-12)})}
    assert set(H.fastest_edges([run], [both], ("S",))) == {("A", True, "S", True)}
    assert set(H.fastest_edges([run], [both], ("CO", "S"))) == {("A", True, "S", True), ("A", True, "CO", True)}


# ----------------------------------------------------------------------------
# Loads of each point
# ----------------------------------------------------------------------------

def test_settings_every_output_at_the_load():
    assert H.settings(["CO", "S"], 0.001, None) == [(LIGHT, ("CO", "S"))]


def test_settings_each_output_in_turn():
    assert H.settings(["CO", "S"], 0.001, 0.3) == [((("CO", 0.001), ("S", 0.3)), ("CO",)),
                                                  ((("CO", 0.3), ("S", 0.001)), ("S",))]


def test_sta_script_loads_each_port():
    script = H.sta_script("x.lib", "exs_test", ["A"], (("CO", 0.3), ("S", 0.001)), ("S",), 2.5074)
    assert "set_load 0.3 [get_ports CO]" in script
    assert "set_load 0.001 [get_ports S]" in script
    assert "-rise_to [get_ports S]" in script
    assert "_to [get_ports CO]" not in script


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def test_compare_rows_by_pair():
    pair = ("A", True, "S", True)
    rows = H.compare("exs_test", 0.0186, 0.001, None, {pair: 110e-12}, {pair: (100e-12, (("B", 0),))})
    assert [(found.pin, found.output, found.sta, found.spice, found.side) for found in rows] == \
           [("A", "S", 110e-12, 100e-12, (("B", 0),))]
    assert not rows[0].passes


@pytest.mark.parametrize("missing", ["sta", "spice"])
def test_compare_pair_on_one_side_only_fails(missing):
    both, extra = ("A", True, "S", True), ("A", True, "S", False)
    sta = {both: 100e-12, extra: 100e-12}
    spice = {both: (100e-12, ()), extra: (100e-12, ())}
    if missing == "sta":
        del sta[extra]
    else:
        del spice[extra]
    with pytest.raises(H.HoldError, match="A rise to S fall"):
        H.compare("exs_test", 0.0186, 0.001, None, sta, spice)


# ----------------------------------------------------------------------------
# OpenSTA's report
# ----------------------------------------------------------------------------

def test_report_read():
    found = H.parse_report((CASES / "sta_mirror_1.txt").read_text(), *ADDER)
    assert found[("A", True, "CO", True)] == pytest.approx(76.443e-12)
    assert found[("A", False, "CO", False)] == pytest.approx(93.460e-12)
    # the carry is positive unate, so its inverting pairs have no path
    assert ("A", True, "CO", False) not in found
    assert len(found) == 18


def sections(text):
    return re.split(r"(?m)^(?=== )", text)


@pytest.mark.parametrize("garble, message", [
    (lambda parts: parts[:1] + parts[2:], "were not reported"),
    (lambda parts: parts + parts[1:2], "given twice"),
    (lambda parts: [parts[0], parts[1].replace("data arrival time", "data arrival")] + parts[2:],
     "0 data arrival times"),
    (lambda parts: [parts[0], parts[1].replace("^ CO (out)", "v CO (out)")] + parts[2:], "other edges"),
    (lambda parts: [parts[0], parts[1].replace("^ A (in)", "^ B (in)")] + parts[2:], "does not show port A"),
    (lambda parts: [parts[0], parts[1].replace("== A rise CO rise", "== A up CO rise")] + parts[2:],
     "unexpected section"),
    (lambda parts: [parts[0], parts[1].replace("0.076443   data", "0.07x443   data")] + parts[2:],
     "0 data arrival times"),
])
def test_report_garbled_fails(garble, message):
    parts = sections((CASES / "sta_mirror_1.txt").read_text())
    assert parts[1].startswith("== A rise CO rise")
    with pytest.raises(H.HoldError, match=message):
        H.parse_report("".join(garble(parts)), *ADDER)


def test_report_empty_fails():
    with pytest.raises(H.HoldError, match="were not reported"):
        H.parse_report("", *ADDER)


def test_sta_missing_fails(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(H.HoldError, match="sta is not on PATH"):
        H.sta_least(LIB_TT, "exs_fa_mirror_1", ADDER[0], LIGHT, ADDER[1], 0.0186, tmp_path / "sta")


def test_sta_warning_fails(tmp_path):
    with pytest.raises(H.HoldError, match="sta failed or warned"):
        H.sta_least(tmp_path / "nokit.lib", "exs_fa_mirror_1", ADDER[0], LIGHT, ADDER[1], 0.0186,
                    tmp_path / "sta")


def test_point_read():
    assert H.point("0.0186,0.001") == (0.0186, 0.001)


@pytest.mark.parametrize("text", ["0.0186", "0.0186,0.001,0.3", "0.0186,", "0.0186,heavy"])
def test_point_garbled(text):
    with pytest.raises(Exception, match="is not SLEW,LOAD"):
        H.point(text)


def test_missing_liberty_fails(tmp_path, capsys):
    assert H.main(["--lib", str(tmp_path / "none.lib"), "exs_fa_mirror_1"]) == 1
    assert "no Liberty" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# One fastest-state delay against a deck measured by ngspice itself
# ----------------------------------------------------------------------------

def meas_deck(netlist, slew_ns, s_load_pf, co_load_pf, a, ci):
    """B rises with A and CI at the given levels, and S rises."""
    ramp = slew_ns / 0.6
    return "\n".join([
        "* second simulation of one fastest-state delay",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {netlist}",
        ".temp 25",
        "vsupply vdd 0 1.2",
        "vground vss 0 0",
        f"va a 0 {1.2 * a}",
        f"vci ci 0 {1.2 * ci}",
        f"vb b 0 PWL(0 0 0.1n 0 {0.1 + ramp:.6f}n 1.2)",
        f"cco co 0 {co_load_pf}p",
        f"cs s 0 {s_load_pf}p",
        "xcell co s a b ci vdd vss exs_fa_mirror_1",
        f".tran 1p {0.1 + 3 * ramp + 1:.3f}n 0 2.5p",
        ".control",
        "run",
        "meas tran rise trig v(b) val=0.6 rise=1 targ v(s) val=0.6 rise=1",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("slew, loads", [(0.0186, LIGHT), (2.5074, (("CO", 0.3), ("S", 0.001)))])
def test_fastest_state_against_meas(tmp_path, slew, loads):
    netlist = NETLISTS / "exs_fa_mirror_1.spice"
    assert netlist.is_file(), "run make first: the extracted netlists are built by it"
    cell = C.read_cell("exs_fa_mirror_1", NETLISTS, ROOT / "verilog", ROOT / "lef")
    pool = C.Pool(tmp_path / "pool", os.cpu_count(), C.spiceinit())
    least = H.spice_least(cell, slew, loads, ("S",), pool, H.leakage_of(cell, pool))
    delay, side = least[("B", True, "S", True)]
    side = dict(side)

    (tmp_path / ".spiceinit").write_text(C.spiceinit())
    (tmp_path / "deck.sp").write_text(meas_deck(netlist, slew, dict(loads)["S"], dict(loads)["CO"], side["A"],
                                                side["CI"]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    match = re.search(r"^rise\s*=\s*(\S+)", done.stdout, re.M)
    assert match, done.stdout + done.stderr
    assert delay == pytest.approx(float(match.group(1)), rel=0.01)


# ----------------------------------------------------------------------------
# Every characterised cell at the lightest load, fastest and slowest input
# ----------------------------------------------------------------------------

def characterised():
    return sorted(name for name, record in registry.load().items() if record.liberty)


@pytest.mark.parametrize("name", characterised())
def test_least_delay_is_the_earliest_edge(tmp_path, name):
    assert (NETLISTS / f"{name}.spice").is_file(), "run make first: the extracted netlists are built by it"
    rows = H.check(LIB_TT, [name], H.POINTS, NETLISTS, ROOT / "verilog", ROOT / "lef", tmp_path, os.cpu_count())
    assert {found.other for found in rows} == set(H.OTHER_LOADS)
    misses = [found.text() for found in rows if not found.passes]
    assert not misses, "\n".join(misses)
