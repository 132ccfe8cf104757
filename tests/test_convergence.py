# ----------------------------------------------------------------------------
# test_convergence.py  delay change between a step and half of it
# ----------------------------------------------------------------------------

import math

import pytest

from exsumma import convergence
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
