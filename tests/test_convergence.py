# ----------------------------------------------------------------------------
# test_convergence.py  delay and table changes at half the step
# ----------------------------------------------------------------------------

import math
import re
from decimal import Decimal
from pathlib import Path

import pytest

from exsumma import characterise, convergence, liberty, verilog
from exsumma.measure import MeasureError


# ----------------------------------------------------------------------------
# Change and verdict
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("coarse, within", [
    (100.0, True), (100.99, True), (101.0, True), (101.01, False), (99.01, True), (98.99, False),
], ids=["same", "0.99% above", "1% above", "1.01% above", "0.99% below", "1.01% below"])
def test_change_against_the_limit(coarse, within):
    changes, passed = convergence.compare({"delay_ps": coarse}, {"delay_ps": 100.0})
    assert changes == {"delay_ps": pytest.approx(abs(coarse - 100.0) / 100.0)}
    assert passed is within


@pytest.mark.parametrize("first, second, within", [
    (100.5, 101.5, False), (101.5, 100.5, False), (100.5, 100.9, True), (100.9, 100.5, True),
])
def test_worst_change_decides(first, second, within):
    coarse = {"delay_fo4_ps": first, "delay_fo8_ps": second, "errors": 0}
    fine = {"delay_fo4_ps": 100.0, "delay_fo8_ps": 100.0, "errors": 0}
    changes, passed = convergence.compare(coarse, fine)
    assert sorted(changes) == ["delay_fo4_ps", "delay_fo8_ps"]
    assert passed is within


@pytest.mark.parametrize("coarse, fine, message", [
    ({"delay_ps": 100.0, "delay_fo4_ps": 50.0}, {"delay_ps": 100.0}, "delay_fo4_ps is missing from the run at half"),
    ({"delay_ps": 100.0}, {"delay_ps": 100.0, "delay_fo4_ps": 50.0}, "delay_fo4_ps is missing from the run at the step"),
    ({"power_uw": 1.0}, {"power_uw": 1.0}, "neither run gave a delay figure"),
    ({}, {}, "neither run gave a delay figure"),
])
def test_missing_figure_fails(coarse, fine, message):
    with pytest.raises(MeasureError, match=message):
        convergence.compare(coarse, fine)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, None, "100"])
@pytest.mark.parametrize("run", ["coarse", "fine"])
def test_figure_that_is_not_a_delay_fails(value, run):
    figures = {"coarse": {"delay_ps": 100.0}, "fine": {"delay_ps": 100.0}}
    figures[run]["delay_ps"] = value
    with pytest.raises(MeasureError, match="which is not a delay"):
        convergence.compare(figures["coarse"], figures["fine"])


# ----------------------------------------------------------------------------
# Command line, with the bench runs replaced
# ----------------------------------------------------------------------------

def fake_runs(monkeypatch, coarse, fine):
    def bench_run(name, corner, step, folder, netlists, init):
        return (coarse if step > 7.5e-12 else fine), 1.0

    monkeypatch.setattr(convergence, "spiceinit", lambda: "")
    monkeypatch.setattr(convergence, "bench_run", bench_run)


@pytest.mark.parametrize("coarse, status", [
    ({"delay_ps": 100.9}, 0), ({"delay_ps": 101.1}, 1), ({"power_uw": 1.0}, 1),
], ids=["within", "over", "missing"])
def test_main_verdict(tmp_path, monkeypatch, capsys, coarse, status):
    fake_runs(monkeypatch, coarse, {"delay_ps": 100.0})
    argv = ["fig2c_mirror_1", "--step", "10", "--corner", "tt", "--netlists", str(tmp_path),
            "--work", str(tmp_path / "work")]
    assert convergence.main(argv) == status
    output = capsys.readouterr()
    if "delay_ps" in coarse:
        assert "fig2c_mirror_1" in output.out and "delay_ps" in output.out
    else:
        assert "exsumma.convergence: fig2c_mirror_1: delay_ps is missing" in output.err


def test_main_fails_on_any_bench(tmp_path, monkeypatch):
    runs = {"fig2c_mirror_1": {"delay_ps": 100.0}, "fig2c_kit": {"power_uw": 1.0}}

    def bench_run(name, corner, step, folder, netlists, init):
        return runs[name], 1.0

    monkeypatch.setattr(convergence, "spiceinit", lambda: "")
    monkeypatch.setattr(convergence, "bench_run", bench_run)
    assert convergence.main(["fig2c_kit", "fig2c_mirror_1", "--work", str(tmp_path)]) == 1
    assert convergence.main(["fig2c_mirror_1", "fig2c_kit", "--work", str(tmp_path)]) == 1
    assert convergence.main(["fig2c_mirror_1", "--work", str(tmp_path)]) == 0


def test_default_benches_follow_the_registry():
    assert convergence.default_benches() == [
        "chain32_alt", "fig2c_mirror_1", "fanout_mirror_1", "chain32_mirror_1", "fig2c_mirror_2", "fanout_mirror_2",
        "chain32_mirror_2", "fig2c_kit", "fanout_kit", "chain32_kit"]


# ----------------------------------------------------------------------------
# Liberty tables at a step and at half of it
# ----------------------------------------------------------------------------

TABLES = Path(__file__).resolve().parent / "cases" / "convergence" / "tables.lib"

# cell_rise from A of exs_test_xor, default group, first row: 100 ps and 200 ps
RISE_ROW = '"0.1, 0.2", \\'


def table_changes(coarse, fine):
    return convergence.table_changes(convergence.timing_tables(coarse), convergence.timing_tables(fine))


def library(tmp_path, name, old=None, new=None):
    text = TABLES.read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return verilog.read_liberty(path)


# a tenth of the tolerance is 0.5 ps at 100 ps (5%) and 0.2 ps at 20 ps (2 ps)
@pytest.mark.parametrize("row, share", [
    ('"0.10049, 0.2", \\', 0.098), ('"0.10051, 0.2", \\', 0.102),
    ('"0.09951, 0.2", \\', 0.098), ('"0.09949, 0.2", \\', 0.102),
])
def test_table_change_just_past_a_tenth_of_the_tolerance(tmp_path, row, share):
    changes = table_changes(library(tmp_path, "coarse.lib", RISE_ROW, row), library(tmp_path, "fine.lib"))
    key = ("exs_test_xor", "Y", "A", "", "cell_rise", Decimal("0.0186"), Decimal("0.001"))
    assert changes[key] == pytest.approx(share)
    assert (max(changes.values()) <= convergence.TABLE_SHARE) is (share < 0.1)


@pytest.mark.parametrize("value, share", [("0.0202", 0.1), ("0.02021", 0.105)])
def test_transition_change_by_the_two_picoseconds(tmp_path, value, share):
    # a 20 ps transition, where 5% is 1 ps and the tolerance 2 ps
    coarse = library(tmp_path, "coarse.lib", '"0.02, 0.06", \\', f'"{value}, 0.06", \\')
    changes = table_changes(coarse, library(tmp_path, "fine.lib"))
    key = ("exs_test_xor", "Y", "A", "", "rise_transition", Decimal("0.0186"), Decimal("0.001"))
    assert changes[key] == pytest.approx(share)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_table_change_in_either_file(tmp_path, order, capsys):
    # 1 ps off in the when group and 2 ps off in the default group, in either file
    moved = TABLES.read_text().replace('"0.08, 0.3, 1.2", \\', '"0.081, 0.3, 1.2", \\')
    moved = moved.replace(RISE_ROW, '"0.102, 0.2", \\')
    (tmp_path / "moved.lib").write_text(moved)
    paths = [TABLES, tmp_path / "moved.lib"]
    assert convergence.compare_liberty(*(paths[index] for index in order)) is False
    delay = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("delay"))
    assert "2.00 ps" in delay and delay.endswith("exs_test_xor A to Y cell_rise at 0.0186 ns, 0.001 pF")


@pytest.mark.parametrize("which", [0, 1])
def test_table_in_one_file_only_fails(tmp_path, which):
    # the when group's fall_transition is renamed away in one of the two
    files = [library(tmp_path, "a.lib"), library(tmp_path, "b.lib", "fall_transition (delay_template_2x3)",
                                                 "fall_power (delay_template_2x3)")]
    files = files[::-1] if which else files
    with pytest.raises(MeasureError, match="fall_transition is in one Liberty only"):
        table_changes(*files)


def test_added_point_in_one_file_is_passed_over(tmp_path):
    # a bend point at 0.0576 ns in one file only; the grid points are compared
    added = TABLES.read_text().replace(
        'cell_rise (delay_template_2x2) {\n          index_1 ("0.0186, 0.0966");\n          index_2 ("0.001, 0.0234");\n'
        '          values ( \\\n            "0.1, 0.2", \\\n            "0.11, 0.21" \\',
        'cell_rise (delay_template_2x2) {\n          index_1 ("0.0186, 0.0576, 0.0966");\n'
        '          index_2 ("0.001, 0.0234");\n          values ( \\\n            "0.1, 0.2", \\\n'
        '            "0.105, 0.205", \\\n            "0.11, 0.21" \\')
    assert added != TABLES.read_text()
    (tmp_path / "added.lib").write_text(added)
    changes = table_changes(verilog.read_liberty(tmp_path / "added.lib"), library(tmp_path, "plain.lib"))
    assert len(changes) == 40 and max(changes.values()) == 0


def test_grid_point_in_one_file_only_fails(tmp_path):
    # the default cell_rise loses the load 0.0234 pF in one file
    lost = TABLES.read_text().replace(
        'cell_rise (delay_template_2x2) {\n          index_1 ("0.0186, 0.0966");\n          index_2 ("0.001, 0.0234");\n'
        '          values ( \\\n            "0.1, 0.2", \\\n            "0.11, 0.21" \\',
        'cell_rise (delay_template_2x2) {\n          index_1 ("0.0186, 0.0966");\n          index_2 ("0.001, 0.039");\n'
        '          values ( \\\n            "0.1, 0.25", \\\n            "0.11, 0.26" \\')
    assert lost != TABLES.read_text()
    (tmp_path / "lost.lib").write_text(lost)
    with pytest.raises(MeasureError, match="is a grid point of one Liberty only"):
        table_changes(verilog.read_liberty(tmp_path / "lost.lib"), library(tmp_path, "plain.lib"))


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the Liberty"),
    ("library (exs_test_empty) {\n}\n", "holds no delay or transition table"),
    ("library (exs_test_broken) {\n  cell (x) {\n", ""),
])
def test_missing_or_garbled_liberty_fails(tmp_path, capsys, text, message):
    path = tmp_path / "other.lib"
    if text is not None:
        path.write_text(text)
    assert convergence.main(["--liberty", str(TABLES), str(path)]) == 1
    assert message in capsys.readouterr().err


def test_liberty_comparison_runs_no_bench(capsys):
    with pytest.raises(SystemExit):
        convergence.main(["--liberty", str(TABLES), str(TABLES), "fig2c_kit"])
    assert "--liberty runs no bench" in capsys.readouterr().err


def test_liberty_without_transitions_fails(tmp_path, capsys):
    text = re.sub(r"\n *(rise|fall)_transition \(delay_template_2x[23]\) \{.*?\);\n *\}", "", TABLES.read_text(),
                  flags=re.S)
    assert "transition" not in text.split("cell (")[1]
    path = tmp_path / "delays.lib"
    path.write_text(text)
    assert convergence.main(["--liberty", str(path), str(path)]) == 1
    assert "share no transition entry" in capsys.readouterr().err


def test_related_output_table_read_by_load(tmp_path):
    table = liberty.Table([0.1, 0.2], [0.01, 0.02], [[1.0, 2.0], [3.0, 4.0]], 0.3)
    group = liberty.Timing("A", "positive_unate", {"B": 0}, {"cell_rise": table}, "Z")
    view = liberty.CellView("exs_test_two", 1.0, [liberty.InputPin("A", [0.002], [0.002])],
                            [liberty.OutputPin("Y", "A", [group], [])], [({"A": 0}, 1.0)])
    path = tmp_path / "related.lib"
    path.write_text(liberty.library(characterise.CORNERS["tt"], [view]))
    entries = convergence.timing_tables(verilog.read_liberty(path))
    values = {("0.1", "0.01"): 1.0, ("0.1", "0.02"): 2.0, ("0.2", "0.01"): 3.0, ("0.2", "0.02"): 4.0}
    assert entries == {("exs_test_two", "Y", "A", "!B", "cell_rise", Decimal(slew), Decimal(load)):
                       pytest.approx(value * 1e-9) for (slew, load), value in values.items()}
