# ----------------------------------------------------------------------------
# test_ranking.py  side-state ranking and run steps of the characteriser
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from exsumma import characterise as C
from test_characterise import adder

X = (("B", 0), ("CI", 0))
Y = (("B", 1), ("CI", 1))
Z = (("B", 0), ("CI", 1))
W = (("B", 1), ("CI", 0))


# ----------------------------------------------------------------------------
# Ranking rule
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_changes_between_ranking_points(order):
    # X is slowest at the first point, Y at the second
    first = [(X, 120e-12), (Y, 100e-12)]
    second = [(X, 300e-12), (Y, 400e-12)]
    points = [first, second]
    points = [points[index] for index in order]
    assert sorted(C.ranked(points)) == sorted([X, Y])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("other, kept", [(95.1e-12, True), (94.9e-12, False)])
def test_share_just_past_limit(order, other, kept):
    entries = [(X, 100e-12), (Y, other)]
    entries = [entries[index] for index in order]
    assert (Y in C.ranked([entries])) is kept
    assert X in C.ranked([entries])


@pytest.mark.parametrize("other, kept", [(9.05e-12, True), (8.95e-12, False)])
def test_seconds_just_past_limit(other, kept):
    # 5% of 10 ps is less than the 1 ps floor
    assert (Y in C.ranked([[(X, 10e-12), (Y, other)]])) is kept


def test_negative_delay_ranked_by_size():
    # a slow input ramp can put the output's 50% point before the input's
    assert C.ranked([[(X, -20e-12), (Y, -40e-12)]]) == [X]


def test_ranked_keeps_listing_order():
    assert C.ranked([[(Y, 1e-10), (X, 1e-10)], [(X, 1e-10), (Z, 2e-10)]]) == [Y, X, Z]


def test_no_state_to_rank():
    with pytest.raises(C.CharacteriseError, match="no side state"):
        C.ranked([[(X, 1e-10)], []])


# ----------------------------------------------------------------------------
# Whole cell with a made-up delay per state
# ----------------------------------------------------------------------------

class Pool:
    def __init__(self):
        self.init = ""
        self.count = 0
        self.runs = 0
        self.stages = {}

    def map(self, stage, function, items):
        items = list(items)
        self.count += len(items)
        self.stages[stage] = self.stages.get(stage, 0) + len(items)
        return [function(item, Path("unused")) for item in items]


def linear(run):
    """Share of the way from the grid's first corner to its last."""
    return 0.5 * (run.slew / C.SLEWS[-1] + dict(run.loads)["S"] / C.LOADS[-1])


def crossing(run, output, rising):
    # X is slowest near the first corner, Y near the last, W for CO
    share = linear(run)
    offsets = {X: 20 * (1 - share), Y: 20 * share, Z: -30, W: -30}
    if output == "CO":
        offsets = {X: -30, Y: -30, Z: -30, W: 0}
    return offsets


def bump(run, output, rising):
    # Z is slowest only around 1.263 ns and 0.0234 pF, between ranking points
    offsets = crossing(run, output, rising)
    if output == "S" and run.pin == "A":
        load = dict(run.loads)["S"]
        offsets[Z] = 40 * math.exp(-((run.slew - 1.263) / 0.2) ** 2 - ((load - 0.0234) / 0.01) ** 2) - 15
    return offsets


def delay(run, output, rising, offsets):
    base = 100 + 1000 * dict(run.loads)[output] + 50 * run.slew + (5 if rising else 0)
    side = tuple(sorted(run.side))
    return (base + offsets(run, output, rising).get(side, -30)) * 1e-12


def fake_runs(monkeypatch, offsets):
    def arc_job(cell, corner, runs, folder, init, leakage, step=None):
        return [edges(cell, run) for run in runs]

    def edges(cell, run):
        results = {}
        for level in (1, 0):
            before = cell.outputs_for(run.values(1 - level))
            after = cell.outputs_for(run.values(level))
            result = C.EdgeResult(charge=1e-15)
            for output in cell.outputs:
                if after[output] != before[output]:
                    rising = bool(after[output])
                    result.outputs[output] = (rising, delay(run, output, rising, offsets), 50e-12)
            results[level] = result
        return results

    monkeypatch.setattr(C, "arc_job", arc_job)
    monkeypatch.setattr(C, "leakage_job", lambda cell, corner, values, folder, init: 1e-9)


def table_misses(view, offsets):
    """Table points below the slowest state that switches the output there."""
    misses = []
    for pin in view.outputs:
        for group in pin.timing:
            if group.when:
                continue
            for name, rising in (("cell_rise", True), ("cell_fall", False)):
                table = group.tables[name]
                for slew, row in zip(table.slews, table.values):
                    for load, value in zip(table.loads, row):
                        run = C.ArcRun(group.pin, (), slew, (("CO", load), ("S", load)))
                        slowest = []
                        for side in C.side_states(adder(), group.pin):
                            switches, _ = C.toggles(adder(), group.pin, side, pin.name)
                            if switches:
                                sided = C.ArcRun(group.pin, side, slew, run.loads)
                                slowest.append(delay(sided, pin.name, rising, offsets))
                        if value < max(slowest) * 1e9 - 1e-9:
                            misses.append((group.pin, pin.name, name, slew, load))
    return misses


def test_crossing_states_both_tabulated(monkeypatch):
    fake_runs(monkeypatch, crossing)
    pool = Pool()
    view = C.characterise_cell(adder(), C.CORNERS["ss"], pool)
    assert table_misses(view, crossing) == []

    # A drops Z, which is 50 ps down on S and 30 ps down on CO; B and CI tie
    assert pool.states == (11, 12)

    # the capacitance point and the ranking points are table points too, and
    # one deck holds the slews of a state and load
    assert pool.stages == {"leakage": 8, "rank": 12 * 3, "tables": 11 * 7}
    assert pool.runs == 8 + 12 * 6 + 11 * (49 - 6)


@pytest.mark.xfail(strict=True, reason="a state that is slowest only between ranking points, and more than "
                                       "5% down at every one of them, is not tabulated")
def test_state_slowest_only_between_ranking_points(monkeypatch):
    fake_runs(monkeypatch, bump)
    view = C.characterise_cell(adder(), C.CORNERS["ss"], Pool())
    assert table_misses(view, bump) == []


# ----------------------------------------------------------------------------
# Time step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("load, step", [
    (0.001, 2.5e-12), (0.0166, 2.5e-12), (0.0168, 2.52e-12), (0.0234, 3.51e-12), (0.3, 45e-12),
])
def test_step_grows_with_the_lightest_load(load, step):
    run = C.ArcRun("A", X, 0.1, (("CO", load), ("S", load)))
    assert C.max_step(run) == pytest.approx(step)
    assert C.max_step(run, 0.5) == pytest.approx(step / 2)

    # a heavier or unloaded other output leaves the step as it is
    for other in (0.3, 0.0):
        for loads in ((("CO", load), ("S", other)), (("CO", other), ("S", load))):
            assert C.max_step(C.ArcRun("A", X, 0.1, loads)) == pytest.approx(step)


def test_step_scale_reaches_every_deck(monkeypatch):
    fake_runs(monkeypatch, crossing)
    steps = []
    faked = C.arc_job

    def arc_job(cell, corner, runs, folder, init, leakage, step=None):
        steps.append((runs[0], step))
        return faked(cell, corner, runs, folder, init, leakage, step)

    monkeypatch.setattr(C, "arc_job", arc_job)
    C.characterise_cell(adder(), C.CORNERS["tt"], Pool(), 0.25)
    assert steps and all(step == pytest.approx(C.max_step(run) / 4) for run, step in steps)


@pytest.mark.parametrize("scale", ["0", "-0.5", "half"])
def test_step_scale_garbled_fails(scale, capsys):
    with pytest.raises(SystemExit):
        C.main(["exs_fa_mirror_1", "--corner", "tt", "--out", "none.lib", "--step-scale", scale])
    assert "step-scale" in capsys.readouterr().err


def test_step_written_into_the_deck():
    cell = adder()
    run = C.ArcRun("A", X, 0.1, (("CO", 0.3), ("S", 0.3)))
    deck, _, stops = C.arc_deck(cell, C.CORNERS["tt"], [run])
    assert f"tran 1p {stops[0]:.6e} 0 4.500e-11" in deck
    deck, _, _ = C.arc_deck(cell, C.CORNERS["tt"], [run], 5e-12)
    assert " 0 5.000e-12\n" in deck


# ----------------------------------------------------------------------------
# Runs sharing one deck
# ----------------------------------------------------------------------------

def test_later_runs_set_their_ramps_and_reset():
    corner = C.CORNERS["tt"]
    runs = [C.ArcRun("A", X, slew, (("CO", 0.001), ("S", 0.001))) for slew in (0.0186, 2.5074)]
    deck, _, stops = C.arc_deck(adder(), corner, runs)
    lines = deck.splitlines()
    rise, fall, stop = C.windows(runs[1], corner)
    assert f"alterparam rise_stop={rise + runs[1].ramp:.6e}" in lines
    assert f"alterparam fall_start={fall:.6e}" in lines
    assert lines.index("reset") < lines.index(f"tran 1p {stop:.6e} 0 2.500e-12") < lines.index(
        "wrdata wave_1.txt v(a) v(b) v(ci) v(co) v(s) i(vsupply) i(va)")
    assert stops == [C.windows(run, corner)[2] for run in runs]
    assert lines[1] == f".param rise_start={rise:.6e} rise_stop={rise + runs[0].ramp:.6e} " \
                       f"fall_start={C.windows(runs[0], corner)[1]:.6e} " \
                       f"fall_stop={C.windows(runs[0], corner)[1] + runs[0].ramp:.6e}"


def test_runs_of_one_deck_share_state_and_loads():
    runs = [C.ArcRun("A", X, 0.1, (("CO", 0.001), ("S", 0.001))), C.ArcRun("A", Y, 0.1, (("CO", 0.001), ("S", 0.001)))]
    with pytest.raises(C.CharacteriseError, match="share input, side state and loads"):
        C.arc_deck(adder(), C.CORNERS["tt"], runs)


def test_missing_waveform_of_a_later_run(tmp_path, monkeypatch):
    def ngspice(folder, deck, init):
        # the first run's waveform only, as if the second tran had not run
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "wave_0.txt").write_text("time v(a)\n0 0\n1 1\n")
        return ""

    monkeypatch.setattr(C, "ngspice", ngspice)
    monkeypatch.setattr(C, "arc_deck", lambda cell, corner, runs, step: ("", {"v(a)": "A"}, [1.0, 1.0]))
    monkeypatch.setattr(C, "measure_arc", lambda wave, cell, corner, run, leakage: {})
    runs = [C.ArcRun("A", X, slew, (("CO", 0.001), ("S", 0.001))) for slew in (0.0186, 2.5074)]
    with pytest.raises(C.CharacteriseError, match=r"slew 2.5074 ns.*wave_1.txt: ngspice wrote no waveform"):
        C.arc_job(adder(), C.CORNERS["tt"], runs, tmp_path / "run", "", {})


# ----------------------------------------------------------------------------
# Run report
# ----------------------------------------------------------------------------

def test_run_report_by_hand(tmp_path, monkeypatch):
    def characterise_cell(cell, corner, pool, step_scale=1.0):
        pool.count, pool.runs, pool.states = 234, 870, (12, 12)
        return cell

    clock = iter([100.0, 181.7])
    monkeypatch.setattr(C, "read_cell", lambda name, netlists, models, lef: adder())
    monkeypatch.setattr(C, "spiceinit", lambda: "")
    monkeypatch.setattr(C, "characterise_cell", characterise_cell)
    monkeypatch.setattr(C.liberty, "library", lambda corner, views: "library\n")
    monkeypatch.setattr(C.time, "monotonic", lambda: next(clock))
    report = tmp_path / "tt.runs"
    assert C.main(["exs_fa_test", "--corner", "tt", "--out", str(tmp_path / "tt.lib"), "--report", str(report),
                   "--work", str(tmp_path / "work"), "--jobs", "8"]) == 0

    # 81.7 s on 8 workers over 870 runs is 0.75 s a run
    header, row = report.read_text().splitlines()
    assert header.split() == ["cell", "corner", "processes", "runs", "wall_s", "jobs", "run_s", "states"]
    assert row.split() == ["exs_fa_test", "tt", "234", "870", "81.7", "8", "0.75", "12/12"]


@pytest.mark.parametrize("corner, excess, text", [
    ("tt", 0.0421, "12 of 12 side states tabulated, each hold group at most 0.042 of the table tolerance past "
                   "the other end of the other output's load"),
    ("ss", None, "12 of 12 side states tabulated\n"),
])
def test_hold_excess_printed(tmp_path, monkeypatch, capsys, corner, excess, text):
    def characterise_cell(cell, corner, pool, step_scale=1.0):
        pool.count, pool.runs, pool.states, pool.hold_excess = 234, 870, (12, 12), excess
        return cell

    monkeypatch.setattr(C, "read_cell", lambda name, netlists, models, lef: adder())
    monkeypatch.setattr(C, "spiceinit", lambda: "")
    monkeypatch.setattr(C, "characterise_cell", characterise_cell)
    monkeypatch.setattr(C.liberty, "library", lambda corner, views: "library\n")
    assert C.main(["exs_fa_test", "--corner", corner, "--out", str(tmp_path / "out.lib"),
                   "--work", str(tmp_path / "work"), "--jobs", "8"]) == 0
    assert text in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Hold groups at the earlier end of the other output's load
# ----------------------------------------------------------------------------

def miller(run, output, rising):
    # a loaded CO makes S 10 ps earlier where CO switches too; S load moves CO by nothing
    offsets = crossing(run, output, rising)
    if output == "S" and dict(run.loads)["CO"] == C.HOLD_OTHER_LOADS[1] and dict(run.loads)["S"] < 0.3:
        values = run.values(1)
        if len({dict(run.side).get(name, values.get(name)) for name in ("A", "B", "CI") if name != run.pin}) == 2:
            offsets = {side: offset - 10 for side, offset in offsets.items()}
            offsets.setdefault(tuple(sorted(run.side)), -40)
    return offsets


def test_hold_groups_take_the_loaded_end_through_characterise(monkeypatch):
    fake_runs(monkeypatch, miller)
    pool = Pool()
    view = C.characterise_cell(adder(), C.CORNERS["tt"], pool)
    named = {}
    for pin in view.outputs:
        for group in pin.timing:
            if group.when:
                named[(pin.name, group.pin, tuple(sorted(group.when.items())))] = group.related_output
    # S takes CO at 0.3 pF where the other two inputs differ, so CO switches too
    loaded = {key for key, related in named.items() if related}
    assert loaded and all(key[0] == "S" and len({value for _, value in key[2]}) == 2 for key in loaded)
    assert all(named[key] == "CO" for key in loaded)
    assert len(loaded) == 6 and len(named) == 18
    assert pool.hold_excess == pytest.approx(0.0)
