# ----------------------------------------------------------------------------
# test_sweep.py  pick, runs and netlists of the sizing sweep
# ----------------------------------------------------------------------------

import os
import re
import runpy
import shutil
import subprocess
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from exsumma import reference
from exsumma import sweep as S
from exsumma.characterise import spiceinit

ROOT = Path(__file__).resolve().parents[1]
COMMITTED_CDL = ROOT / "cells" / "exs_fa_mirror_1" / "exs_fa_mirror_1.cdl"
FIG2C_HEADER = "time v(a) v(b) v(ci) v(s) v(co) i(vdut)"


def devices(text):
    """Name-independent devices of a CDL netlist: nodes, model and parameters."""
    found = Counter()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Mm":
            found[(tuple(words[1:5]), words[5], tuple(sorted(words[6:])))] += 1
    return found


def ports(text):
    return next(line.split()[1:] for line in text.splitlines() if line.upper().startswith(".SUBCKT"))


# ----------------------------------------------------------------------------
# Pick
# ----------------------------------------------------------------------------

def holding(pdp, changes=None):
    """Drive-1 figures of a point that meets every row, with changes by (corner, figure)."""
    point = {corner: {"fig2c_mirror_1.errors": 0, "fig2c_mirror_1.swing_pct": 99.0,
                      "chain32_mirror_1.alive": 1, "chain32_mirror_1_speedup": 1.2, "mirror_1_pdp_gain": 1.5,
                      "fig2c_mirror_1.pdp_aj": pdp}
             for corner in ("tt", "ss")}
    for (corner, figure), value in (changes or {}).items():
        point[corner][figure] = value
    return point


@pytest.fixture
def drive_1():
    binding, goals = S.rules(S.LIMITS, S.DRIVES[1])
    return lambda points: S.pick(points, binding, goals, S.DRIVES[1].cost)


def test_rows_from_the_limits():
    binding, goals = S.rules(S.LIMITS, S.DRIVES[1])
    assert {(rule.figure, rule.least, rule.most) for rule in binding} == {
        ("fig2c_mirror_1.errors", None, 0), ("fig2c_mirror_1.swing_pct", 90, None), ("chain32_mirror_1.alive", 1, None),
        ("mirror_1_pdp_gain", 1.3, None)}
    assert [(goal.name, goal.least, goal.ratio) for goal in goals] == [
        ("chain32_mirror_1_speedup", 1.1, ("chain32_kit.delay_ps", "chain32_mirror_1.delay_ps"))]
    binding, goals = S.rules(S.LIMITS, S.DRIVES[2])
    assert {rule.figure for rule in binding} == {"fig2c_mirror_2.errors", "fig2c_mirror_2.swing_pct",
                                                  "fanout_mirror_2.errors", "fanout_mirror_2.swing_pct"}
    assert [(goal.name, goal.least) for goal in goals] == [("mirror_2_fo64_gain", 1.5), ("mirror_2_drive_gain", 1.4)]


@pytest.mark.parametrize("pdps, picked", [((2100.0, 2000.0), 1), ((2000.0, 2100.0), 0)])
def test_least_pdp_in_both_orders(drive_1, pdps, picked):
    choice = drive_1([holding(pdp) for pdp in pdps])
    assert choice.index == picked and not choice.fallback


def test_bounds_themselves_hold(drive_1):
    edge = {(corner, figure): value for corner in ("tt", "ss")
            for figure, value in (("fig2c_mirror_1.swing_pct", 90.0), ("chain32_mirror_1_speedup", 1.1))}
    assert drive_1([holding(3000.0), holding(1000.0, edge)]).index == 1


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("figure, missed", [
    ("fig2c_mirror_1.swing_pct", 89.99),
    ("fig2c_mirror_1.errors", 1),
    ("chain32_mirror_1.alive", 0),
    ("chain32_mirror_1_speedup", 1.0999),
])
@pytest.mark.parametrize("first", [True, False])
def test_near_miss_never_wins(drive_1, corner, figure, missed, first):
    near = holding(1000.0, {(corner, figure): missed})
    points = [near, holding(3000.0)] if first else [holding(3000.0), near]
    choice = drive_1(points)
    assert points[choice.index] is not near
    assert not choice.fallback and choice.holds.count(True) == 1


@pytest.mark.parametrize("first", [True, False])
def test_fallback_takes_greatest_worst_corner_speedup(drive_1, first):
    # the better point has the lower tt speedup but the better worst corner
    better = holding(3000.0, {("tt", "chain32_mirror_1_speedup"): 0.95, ("ss", "chain32_mirror_1_speedup"): 0.9})
    worse = holding(1000.0, {("tt", "chain32_mirror_1_speedup"): 1.05, ("ss", "chain32_mirror_1_speedup"): 0.85})
    failed = holding(500.0, {("tt", "fig2c_mirror_1.errors"): 1, ("ss", "chain32_mirror_1_speedup"): 1.0})
    points = [better, worse, failed] if first else [failed, worse, better]
    choice = drive_1(points)
    assert points[choice.index] is better
    assert choice.fallback and not any(choice.holds)


@pytest.mark.parametrize("first", [True, False])
def test_fallback_tie_takes_least_pdp(drive_1, first):
    slow = {(corner, "chain32_mirror_1_speedup"): 0.9 for corner in ("tt", "ss")}
    cheap, dear = holding(1000.0, slow), holding(2000.0, slow)
    points = [cheap, dear] if first else [dear, cheap]
    assert points[drive_1(points).index] is cheap


def test_no_point_meets_binding_rows(drive_1):
    with pytest.raises(S.SweepError, match="no point that can be drawn meets the binding rows"):
        drive_1([holding(1000.0, {("ss", "chain32_mirror_1.alive"): 0}),
                 holding(900.0, {("tt", "fig2c_mirror_1.swing_pct"): 89.99})])


@pytest.mark.parametrize("garbled", [None, float("nan"), "12.0"])
def test_missing_or_garbled_figure(drive_1, garbled):
    point = holding(1000.0)
    if garbled is None:
        del point["ss"]["fig2c_mirror_1.errors"]
    else:
        point["ss"]["fig2c_mirror_1.errors"] = garbled
    with pytest.raises(S.SweepError, match="not a number"):
        drive_1([holding(2000.0), point])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, body):
    """A stand-in for ngspice on PATH, run in each run's folder."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def one_run(tmp_path):
    netlist = tmp_path / "exs_fa_mirror_1.spice"
    netlist.write_text(S.spice(S.cdl("exs_fa_mirror_1", S.COMMITTED)))
    kit = tmp_path / "kit.spice"
    kit.write_text("* kit cells\n")
    run = S.Run("drive1_point00", "fig2c_mirror_1", "tt", netlist)
    return lambda: S.bench_run(run, tmp_path / "work", kit, ""), run.folder(tmp_path / "work")


@pytest.mark.parametrize("body, message", [
    ("exit 0\n", "ngspice wrote no waveform"),
    (f"printf '{FIG2C_HEADER}\\n0 0 0 0 0 0 0\\n1e-9 0 0 0 0 0 0\\n' > wave.txt\n", "stopped at"),
    (f"printf '{FIG2C_HEADER}\\n0 0 0 0 0 0 0\\n1e-9 0 0 0 x 0 0\\n' > wave.txt\n", "not a row of numbers"),
    (f"printf '{FIG2C_HEADER}\\n0 0 0 0 0 0 0\\n1e-9 0 0 0' > wave.txt\n", "columns"),
    ("printf 'time v(a)\\n0 0\\n' > wave.txt\n", "header"),
    ("echo 'ngspice-45 done'\nexit 1\n", "ngspice failed"),
])
def test_bad_run_fails(tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    run, folder = one_run(tmp_path)
    with pytest.raises(S.SweepError, match=message) as failure:
        run()
    assert str(folder) in str(failure.value)


def test_failed_run_fails_the_sweep(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "exit 1\n")
    table = tmp_path / "sweep.rst"
    status = S.main(["--drive", "1", "--points", "0", "--table", str(table), "--work", str(tmp_path / "work")])
    assert status == 1
    assert not table.exists()
    error = capsys.readouterr().err
    assert re.search(r"exsumma.sweep: \S+/(kit|drive1_point00)/\w+_(tt|ss): ngspice failed", error)


# ----------------------------------------------------------------------------
# Netlists and grid
# ----------------------------------------------------------------------------

def test_cdl_at_committed_sizes():
    written, committed = S.cdl("exs_fa_mirror_1", S.COMMITTED), COMMITTED_CDL.read_text()
    assert devices(written) == devices(committed)
    assert ports(written) == ports(committed)
    assert sum(devices(committed).values()) == 28


def test_extra_fingers_are_parallel_devices():
    point = replace(S.COMMITTED, ci_n=1440, ci_p=1840, co_fingers=3, s_fingers=2)
    lines = {line.split()[0]: line.split()[1:] for line in S.cdl("exs_fa_mirror_2", point).splitlines()
             if line.startswith("M")}
    assert lines["MN3B"] == lines["MN3"] and lines["MP3B"] == lines["MP3"]
    assert lines["MN13"] == lines["MN13B"] == lines["MN13C"] and "MN13D" not in lines
    assert lines["MP14"] == lines["MP14B"] and "MP14C" not in lines
    assert "w=720.00n" in lines["MN3B"] and "w=920.00n" in lines["MP3B"]
    assert len(lines) == 28 + 2 + 4 + 2


@pytest.mark.parametrize("change, message", [
    ({"sum_n": 645}, "multiple of 10"),
    ({"sum_p": 140}, "at least 150"),
    ({"s_n": 140}, "at least 150"),
    ({"ci_n": 1080}, "twice"),
    ({"co_fingers": 0}, "finger count"),
])
def test_bad_sizes_refused(change, message):
    with pytest.raises(S.SweepError, match=message):
        S.cdl("exs_fa_mirror_1", replace(S.COMMITTED, **change))


def test_spice_of_cdl():
    text = S.spice(COMMITTED_CDL.read_text())
    assert "PININFO" not in text
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 28
    assert "XMN10 S_N CI STACK_N1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1" in lines
    assert not re.search(r"\b(ad|as|pd|ps)=", text)


def test_grid():
    points = S.grid(1)
    assert len(set(points)) == len(points)
    assert S.COMMITTED in points
    for point in points:
        S.cdl("exs_fa_mirror_1", point)
    assert any(S.drawn(point) is None for point in points)
    doubled = S.grid(2, S.COMMITTED)
    assert replace(S.COMMITTED, co_fingers=2, s_fingers=2) in doubled
    core = lambda point: (point.carry_n, point.carry_p, point.sum_n, point.sum_p)
    assert all(core(point) == core(S.COMMITTED) and point.co_fingers == point.s_fingers == 2 for point in doubled)
    assert all(S.drawn(point) is None for point in doubled)


def test_drawn_names_the_reason():
    assert S.drawn(S.COMMITTED) is None
    assert "carry_p" in S.drawn(replace(S.COMMITTED, carry_p=1240, ci_p=1240))
    assert "CI devices" in S.drawn(replace(S.COMMITTED, ci_n=1440, ci_p=1840))
    assert "sum_n" in S.drawn(replace(S.COMMITTED, sum_n=650))


@pytest.mark.parametrize("first", [True, False])
def test_undrawable_point_never_picked(drive_1, first):
    cheap, dear = holding(1000.0), holding(2000.0)
    points = [cheap, dear] if first else [dear, cheap]
    allowed = [point is dear for point in points]
    binding, goals = S.rules(S.LIMITS, S.DRIVES[1])
    choice = S.pick(points, binding, goals, S.DRIVES[1].cost, allowed)
    assert points[choice.index] is dear and not choice.fallback


def test_only_undrawable_points_meet_the_rows(drive_1):
    binding, goals = S.rules(S.LIMITS, S.DRIVES[1])
    points = [holding(1000.0), holding(900.0, {("tt", "fig2c_mirror_1.errors"): 1})]
    with pytest.raises(S.SweepError, match="no point that can be drawn"):
        S.pick(points, binding, goals, S.DRIVES[1].cost, [False, True])


def test_pick_line_read_back(tmp_path):
    figures = {corner: {figure: 1.0 for _, figure, _ in S.DRIVES[1].columns} for corner in ("tt", "ss")}
    references = {corner: {f"fig2c_kit.{key}": 1.0 for key, _ in S.REFERENCE_FIGURES["fig2c"]}
                  for corner in ("tt", "ss")}
    binding, goals = S.rules(S.LIMITS, S.DRIVES[1])
    point = S.grid(1)[5]
    outcome = S.Outcome(1, [point], [5], 48, [figures], references, binding, goals,
                        S.Choice(0, (True,), (False,), True), {"fig2c_mirror_1": (2, 6.0)}, 12.0)
    table = tmp_path / "sweep.rst"
    table.write_text(S.document(outcome))
    assert S.read_core(table) == point
    assert table.read_text().startswith(".. Written by exsumma.sweep")


# ----------------------------------------------------------------------------
# One point against signoff, which needs ngspice and signoff
# ----------------------------------------------------------------------------

@pytest.fixture
def ngspice_and_signoff():
    missing = [tool for tool in ("ngspice", "signoff") if not shutil.which(tool)]
    assert not missing, f"this test runs {' and '.join(missing)}, which must be on PATH"


def test_point_against_signoff_sim(tmp_path, ngspice_and_signoff):
    netlist = tmp_path / "exs_fa_mirror_1.spice"
    netlist.write_text(S.spice(S.cdl("exs_fa_mirror_1", S.COMMITTED)))
    run = S.Run("drive1_committed", "fig2c_mirror_1", "tt", netlist)
    ours, _ = S.bench_run(run, tmp_path, S.kit_netlist(), spiceinit())

    done = subprocess.run(["signoff", "sim", "signoff/exsumma.toml", "fig2c_mirror_1", "--schematic",
                           "--corner", "tt"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    folder = re.search(r"runs in (\S+?)\.?$", done.stdout, re.M)
    assert folder, done.stdout
    theirs = reference.printed(ROOT / folder.group(1) / "fig2c_mirror_1" / "tt" / "post.log")
    for key in ("delay_ps", "power_uw"):
        assert ours[key] == pytest.approx(theirs[key], rel=0.03), (key, ours[key], theirs[key])


@pytest.mark.parametrize("first", [True, False])
def test_kept_goal_missed_by_the_least_step_never_wins(first):
    binding, goals = S.rules(S.LIMITS, S.DRIVES[1])
    assert "mirror_1_pdp_gain" in [rule.name for rule in binding]
    slow = {(corner, "chain32_mirror_1_speedup"): 0.9 for corner in ("tt", "ss")}
    kept = {**slow, **{(corner, "mirror_1_pdp_gain"): 1.3 for corner in ("tt", "ss")}}
    fast = {**slow, ("tt", "chain32_mirror_1_speedup"): 1.0, ("ss", "chain32_mirror_1_speedup"): 1.0,
            ("ss", "mirror_1_pdp_gain"): 1.2999, ("tt", "mirror_1_pdp_gain"): 1.5}
    good, near = holding(2000.0, kept), holding(1000.0, fast)
    points = [good, near] if first else [near, good]
    choice = S.pick(points, binding, goals, S.DRIVES[1].cost)
    assert points[choice.index] is good and choice.fallback


# ----------------------------------------------------------------------------
# The drawn cells are the picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["exs_fa_mirror_1", "exs_fa_mirror_2"])
def test_drawn_cell_is_the_pick(cell):
    folder = ROOT / "cells" / cell
    picked = S.read_core(folder / "extracted.rst")
    assert S.drawn(picked) is None
    recipe = runpy.run_path(str(folder / "layout.py"))
    assert recipe["SIZES"] == S.sizes(picked)
    written, committed = S.cdl(cell, picked), (folder / f"{cell}.cdl").read_text()
    assert devices(written) == devices(committed)


# ----------------------------------------------------------------------------
# Confirmation on extracted layout, which needs make and signoff
# ----------------------------------------------------------------------------

def test_confirm_refuses_an_undrawable_point(tmp_path):
    point = replace(S.COMMITTED, carry_p=1240, ci_p=1240)
    with pytest.raises(S.SweepError, match="cannot draw"):
        S.extract("exs_fa_mirror_1", point, tmp_path / "point16", S.LIMITS)
    assert not (tmp_path / "point16").exists()


def test_confirm_needs_the_extracted_kit_cells(tmp_path):
    with pytest.raises(S.SweepError, match="no extracted kit cell"):
        S.extracted_kit(tmp_path)


def test_confirm_fails_when_extraction_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "signoff").write_text("#!/bin/sh\necho 'extraction refused' >&2\nexit 1\n")
    (fake / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(S.SweepError, match="signoff extract failed"):
        S.extract("exs_fa_mirror_1", S.COMMITTED, tmp_path / "point08", S.LIMITS)
    assert "extraction refused" in (tmp_path / "point08" / "extract.log").read_text()


def test_confirm_extracts_what_make_extracts(tmp_path, ngspice_and_signoff):
    made = ROOT / "build" / "extracted" / "exs_fa_mirror_1.spice"
    assert made.is_file(), "run make first"
    netlist = S.extract("exs_fa_mirror_1", S.COMMITTED, tmp_path / "point08", S.LIMITS)
    body = lambda path: [line for line in path.read_text().splitlines() if not line.startswith("*")]
    assert body(netlist) == body(made)


@pytest.mark.parametrize("confirm", [False, True])
def test_one_point_end_to_end(tmp_path, monkeypatch, confirm, ngspice_and_signoff):
    # the Fig. 2c bench alone keeps the run short; its goal is a ratio of two
    # Fig. 2c figures, as the chain goal is of two chain figures
    quick = replace(S.DRIVES[1], benches=("fig2c_mirror_1",), references=("fig2c_kit",),
                    goals=("mirror_1_speedup",), kept=(),
                    columns=tuple(column for column in S.DRIVES[1].columns if column[1].startswith("fig2c")))
    monkeypatch.setitem(S.DRIVES, 1, quick)
    index = S.grid(1).index(S.COMMITTED)
    table = tmp_path / "table.rst"
    argv = ["--drive", "1", "--table", str(table), "--work", str(tmp_path / "work"), "--jobs", "2"]
    argv += ["--confirm", str(index)] if confirm else ["--points", str(index)]
    assert S.main(argv) == 0
    assert S.read_core(table) == S.COMMITTED
    text = table.read_text()
    assert ("--confirm" in text) == confirm
    assert "fig2c_kit" in text and "Point" in text
