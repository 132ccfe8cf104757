# ----------------------------------------------------------------------------
# test_benches.py  bench stimulus, figures and the chain verdict
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from exsumma import benches, chain, figures, reference, results
from exsumma.measure import MeasureError, Waveform, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
VDD = 1.2
MILLIVOLT = 1e-3
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_codes_count_then_every_one_input_step():
    sequence = benches.codes()
    assert sequence[:8] == [tuple(int(bit) for bit in f"{value:03b}") for value in range(8)]
    steps = [(before, after) for before, after in zip(sequence[7:], sequence[8:])]
    assert len(steps) == 24 and len(set(steps)) == 24
    assert all(sum(x != y for x, y in zip(before, after)) == 1 for before, after in steps)
    assert sequence[-1] == (1, 1, 1)


def test_chain_vectors_fixed():
    vectors = benches.chain_vectors(8)
    assert len(vectors) == 7 + benches.RANDOM_VECTORS
    assert vectors == benches.chain_vectors(8)
    assert vectors[1] == ([1] * 8, [0] * 8, 1)


@pytest.mark.parametrize("bits", [4, 32])
def test_chain_sums_add(bits):
    for a, b, carry in benches.chain_vectors(bits):
        carries, sums = benches.chain_sums((a, b, carry))
        total = sum((x + y) << bit for bit, (x, y) in enumerate(zip(a, b))) + carry
        assert sum(value << bit for bit, value in enumerate(sums)) + (carries[-1] << bits) == total


def test_unknown_bench():
    with pytest.raises(ValueError):
        benches.parts("chain5_mirror_1")
    with pytest.raises(ValueError):
        benches.parts("fig2c_nokit")


def netlist_shape(instances):
    """Cell type, output and inputs of each instance; and2 and xor2 inputs
    are unordered, as are A1 and A2 of a21o."""
    shape = set()
    for cell, pins in instances:
        if cell == "sg13g2_a21o_1":
            shape.add((cell, pins["X"], frozenset((pins["A1"], pins["A2"])), pins["B1"]))
        else:
            shape.add((cell, pins["X"], frozenset((pins["A"], pins["B"]))))
    return shape


def test_reference_is_the_yosys_mapping(tmp_path):
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    (tmp_path / "fa.v").write_text("module fa (input a, b, ci, output s, co);\n"
                                   "  assign {co, s} = a + b + ci;\nendmodule\n")
    script = f"read_verilog fa.v; synth -top fa; abc -liberty {lib}; opt_clean; write_verilog -noattr mapped.v"
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    # Yosys's nets, with b and ci exchanged and the inner nets named by their driver
    rename = {"a": "A", "b": "CI", "ci": "B", "s": "S", "co": "CO"}
    mapped = []
    for cell, body in re.findall(r"\b(sg13g2_\w+)\s+\w+\s*\((.*?)\);", (tmp_path / "mapped.v").read_text(), re.S):
        mapped.append((cell, dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))))
    for cell, pins in mapped:
        if pins["X"] not in rename:
            rename[pins["X"]] = {"sg13g2_and2_1": "g", "sg13g2_xor2_1": "p"}[cell]
    mapped = [(cell, {pin: rename[net] for pin, net in pins.items()}) for cell, pins in mapped]

    order = {"sg13g2_and2_1": ("X", "A", "B"), "sg13g2_xor2_1": ("X", "A", "B"),
             "sg13g2_a21o_1": ("X", "A1", "A2", "B1")}
    reference = []
    for line in benches.REFERENCE.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            cell = words[-1]
            reference.append((cell, dict(zip(order[cell], words[1:]))))
    assert netlist_shape(mapped) == netlist_shape(reference)


# ----------------------------------------------------------------------------
# Chain verdict
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("expected, level, dead", [
    (0, 0.1 * VDD - MILLIVOLT, False),
    (0, 0.1 * VDD + MILLIVOLT, True),
    (1, 0.9 * VDD + MILLIVOLT, False),
    (1, 0.9 * VDD - MILLIVOLT, True),
])
def test_node_near_rail_margin(expected, level, dead):
    found = chain.dead_nodes({"c1": [level]}, [{"c1": expected}], VDD)
    assert found == ([(0, "c1")] if dead else [])


def carry_wave(crossing, hold=1e-9):
    """c4 low in step 0 and rising through 50% at the given time in step 1."""
    time = [0.0, hold, crossing - 1e-12, crossing + 1e-12, 2 * hold + 2e-12]
    levels = [0.0, 0.0, 0.5 * VDD - 0.01, 0.5 * VDD + 0.01, VDD]
    return Waveform(time, {"c4": levels})


@pytest.mark.parametrize("crossing, late", [(2e-9 - 2e-12, False), (2e-9 + 1e-12, True)])
def test_last_carry_against_step_end(crossing, late):
    wave = carry_wave(crossing)
    expected = [{"c4": 0}, {"c4": 1}]
    found = chain.late_carry(wave, "c4", expected, 1e-9, 2e-9, VDD)
    assert found == ([1] if late else [])


@pytest.mark.parametrize("values, key", [
    ({"c1": 0.95, "c2": 0.97}, "c1"),
    ({"c2": 0.97, "c1": 0.95}, "c1"),
    ({"c1": 0.97, "c2": 0.95}, "c2"),
    ({"c1": 0.96, "c2": 0.96}, "c1"),
    ({"c2": 0.96, "c1": 0.96}, "c2"),
])
def test_least_swing(values, key):
    assert chain.least(values) == (key, values[key])


def test_stage_swing_by_hand():
    levels = {"c1": [0.05, 1.15, 0.02, 1.18]}
    expected = [{"c1": 0}, {"c1": 1}, {"c1": 0}, {"c1": 1}]
    swings = chain.stage_swings(levels, expected, ["c1"], VDD)
    assert swings["c1"] == pytest.approx((1.15 - 0.05) / VDD)


def test_node_that_never_switches():
    with pytest.raises(MeasureError):
        chain.stage_swings({"c1": [0.0, 0.0]}, [{"c1": 0}, {"c1": 0}], ["c1"], VDD)


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "garbled_row.txt"])
def test_chain_waveform_refused(name, capsys):
    status = chain.main(["chain4_mirror_1", "--wave", str(CASES / name), "--vdd", "1.2"])
    assert status == 1
    assert "exsumma.chain" in capsys.readouterr().err


def test_chain_refuses_other_bench(capsys):
    assert chain.main(["fig2c_mirror_1", "--wave", str(CASES / "garbled.txt"), "--vdd", "1.2"]) == 1


# ----------------------------------------------------------------------------
# Fig. 2c figures
# ----------------------------------------------------------------------------

def test_errors_and_swing_by_hand():
    levels = {"S": [0.02, 1.17, 0.7], "CO": [0.01, 0.03, 1.19]}
    expected = [{"S": 0, "CO": 0}, {"S": 1, "CO": 0}, {"S": 0, "CO": 1}]
    assert figures.count_errors(levels, expected, VDD) == 1
    assert figures.least_swing(levels, expected, VDD) == pytest.approx((1.17 - 0.7) / VDD)


def test_power_by_hand():
    # 1 mA for half of 10 ns at 1.2 V is 0.6 mW on average
    wave = Waveform([0.0, 5e-9, 5e-9, 10e-9], {"supply": [-1e-3, -1e-3, 0.0, 0.0]})
    assert figures.mean_power(wave, "supply", VDD, 10e-9) * 1e3 == pytest.approx(0.6)


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt"])
def test_figures_waveform_refused(name, capsys):
    assert figures.main(["fig2c_mirror_1", "--wave", str(CASES / name), "--vdd", "1.2"]) == 1


def test_worst_delay_by_hand():
    # A rises at 1 ns (50% at 1.05 ns); S falls 50 ps and CO rises 80 ps later
    sequence = [{"A": 0, "B": 1, "CI": 0}, {"A": 1, "B": 1, "CI": 0}]
    time = [0.0, 1.0e-9, 1.1e-9, 1.08e-9, 1.18e-9, 1.11e-9, 1.21e-9, 2e-9]
    order = sorted(range(len(time)), key=lambda index: time[index])
    time = [time[index] for index in order]
    signals = {
        "A": [0.0, 0.0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2],
        "S": [1.2, 1.2, 1.2, 0.0, 0.0, 0.0, 0.0, 0.0],
        "CO": [0.0, 0.0, 0.0, 0.0, 0.0, 1.2, 1.2, 1.2],
    }
    by_time = {0.0: (0, 1.2, 0), 1.0e-9: (0, 1.2, 0), 1.08e-9: (0.96, 1.2, 0), 1.1e-9: (1.2, 0.96, 0),
               1.11e-9: (1.2, 0.84, 0), 1.18e-9: (1.2, 0.24, 0.36), 1.21e-9: (1.2, 0, 0.72), 2e-9: (1.2, 0, 1.2)}
    signals = {name: [by_time[when][column] for when in time] for column, name in enumerate(("A", "S", "CO"))}
    wave = Waveform(time, signals)
    names = {name: name for name in ("A", "B", "CI")}
    delay, step, pin, output = figures.worst_delay(wave, sequence, 1e-9, 2e-9, VDD, names,
                                                   {"S": "S", "CO": "CO"})
    assert (step, pin, output) == (1, "A", "CO")
    s_half = 1.11e-9 + (0.84 - 0.6) / (0.84 - 0.24) * 0.07e-9
    co_half = 1.18e-9 + (0.6 - 0.36) / (0.72 - 0.36) * 0.03e-9
    assert delay == pytest.approx(co_half - 1.05e-9)
    assert co_half > s_half


# ----------------------------------------------------------------------------
# Against ngspice and a hand calculation
# ----------------------------------------------------------------------------

NETLISTS = ROOT / "build" / "extracted"


def run_deck(folder, text):
    from exsumma.characterise import ngspice, spiceinit
    return ngspice(folder, text, spiceinit())


def test_power_against_cv2f(tmp_path):
    inverter = NETLISTS / "sg13g2_inv_1.spice"
    assert inverter.is_file(), "run make first: it extracts the kit cells"
    load = 100e-15
    deck = "\n".join([
        "* inverter power against C V^2 f",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 25",
        f".include {inverter}",
        "vdut vdut 0 1.2",
        "vground vss 0 0",
        "vin in 0 PULSE(1.2 0 5n 20p 20p 4.98n 10n)",
        "x1 out in vdut vss sg13g2_inv_1",
        f"cload out 0 {load}",
        ".tran 10p 100n 0 10p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata wave.txt i(vdut)", "quit", ".endc",
        ".end",
    ]) + "\n"
    run_deck(tmp_path / "run", deck)
    wave = read_wrdata(tmp_path / "run" / "wave.txt", {"i(vdut)": "supply"})
    power = figures.mean_power(wave, "supply", VDD, 100e-9)

    # ten output rises in 100 ns; the output node's extracted wiring adds to the load
    wiring = sum(float(line.split()[3]) for line in inverter.read_text().splitlines()
                 if line.startswith("Cw") and "Y" in line.split()[1:3])
    expected = (load + wiring) * VDD ** 2 * 100e6
    assert power == pytest.approx(expected, rel=0.05)


def test_worst_delay_against_half_step(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    from exsumma.characterise import CORNERS
    corner = CORNERS["tt"]
    step = benches.STEP["fig2c"]
    deck = benches.standalone("fig2c_mirror_1", corner, NETLISTS)
    with ThreadPoolExecutor(max_workers=1) as pool:
        later = pool.submit(run_deck, tmp_path / "half", measured_deck("fig2c_mirror_1", corner, step / 2))
        run_deck(tmp_path / "bench", deck)
        wave = read_wrdata(tmp_path / "bench" / "wave.txt", figures.probes("fig2c"))
        sequence = figures.named_codes()
        delay, index, pin, output = figures.worst_delay(
            wave, sequence, benches.FIG2C_HOLD, len(sequence) * benches.FIG2C_HOLD, VDD,
            {name: name for name in benches.INPUTS}, {name: name for name in figures.OUTPUTS})
        log = later.result()

    # ngspice's own measure of every one-input arc, at half the step
    key = f"d{index}_{pin}_{output}".lower()
    match = re.search(rf"^{key}\s*=\s*(\S+)", log, re.M)
    assert match, log[-2000:]
    assert delay == pytest.approx(float(match.group(1)), rel=0.01)


def measured_deck(name, corner, step):
    """The bench at another step, with a .meas line for every one-input arc."""
    sequence = figures.named_codes()
    lines = []
    for index in range(1, len(sequence)):
        before, after = sequence[index - 1], sequence[index]
        changed = [pin for pin in benches.INPUTS if before[pin] != after[pin]]
        if len(changed) != 1:
            continue
        pin = changed[0]
        start = index * benches.FIG2C_HOLD
        for output in figures.OUTPUTS:
            old = benches.adder(figures.code_values(before))[output]
            new = benches.adder(figures.code_values(after))[output]
            if old == new:
                continue
            edge_in = "rise" if after[pin] else "fall"
            edge_out = "rise" if new else "fall"
            lines.append(f"meas tran d{index}_{pin}_{output} trig v({pin.lower()}) val=0.6 td={start:.4e} "
                         f"{edge_in}=1 targ v({output.lower()}) val=0.6 td={start:.4e} {edge_out}=1")
    text = benches.standalone(name, corner, NETLISTS, step)
    return text.replace("wrdata wave.txt", "\n".join(lines) + "\n* wrdata wave.txt")


# ----------------------------------------------------------------------------
# Kit reference rows
# ----------------------------------------------------------------------------

LIMITS = {"spec": [
    {"name": "fig2c_kit_errors", "figure": "fig2c_kit.errors", "max": 0},
    {"name": "fig2c_kit_swing", "figure": "fig2c_kit.swing_pct", "min": 90},
    {"name": "fig2c_kit_delay", "figure": "fig2c_kit.delay_ps", "max": 400, "stretch": True},
    {"name": "fig2c_mirror_1_errors", "figure": "fig2c_mirror_1.errors", "max": 0},
]}


def post_logs(folder, text):
    for corner in reference.CORNERS:
        log = folder / "fig2c_kit" / corner / "post.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)


def test_reference_rows_are_the_binding_kit_rows():
    rows = reference.binding_rows(LIMITS)
    assert [row[0] for row in rows] == ["fig2c_kit_errors", "fig2c_kit_swing"]


@pytest.mark.parametrize("errors, swing, holds", [
    (0, 90.0, [True, True]),
    (1, 90.0, [False, True]),
    (0, 89.99, [True, False]),
])
def test_reference_rows_at_their_bounds(tmp_path, errors, swing, holds):
    post_logs(tmp_path, f"errors = {errors}\nswing_pct = {swing}\ndelay_ps = 228.5\n")
    results = reference.judge(reference.binding_rows(LIMITS), tmp_path)
    assert [verdict for name, corner, value, verdict in results if corner == "tt"] == holds


@pytest.mark.parametrize("text, message", [
    (None, "no post log"),
    ("errors = none\n", "not a number"),
    ("swing_pct = 99\n", "printed no errors"),
])
def test_reference_logs_refused(tmp_path, text, message):
    if text is not None:
        post_logs(tmp_path, text)
    with pytest.raises(reference.ReferenceError, match=message):
        reference.judge(reference.binding_rows(LIMITS), tmp_path)


# ----------------------------------------------------------------------------
# Result tables
# ----------------------------------------------------------------------------

def ratio_logs(mirror, kit):
    logs = {}
    for name in benches.bench_names():
        for corner in reference.CORNERS:
            logs[(name, corner)] = {"delay_ps": 100.0, "pdp_aj": 1000.0}
    for corner, value in mirror.items():
        logs[("fig2c_mirror_1", corner)]["delay_ps"] = value
        logs[("fig2c_kit", corner)]["delay_ps"] = kit[corner]
    return logs


@pytest.mark.parametrize("mirror, corner", [
    ({"tt": 200.0, "ss": 320.0}, "ss"),
    ({"tt": 320.0, "ss": 200.0}, "tt"),
    ({"tt": 250.0, "ss": 250.0}, "tt"),
])
def test_ratio_at_the_slower_corner(mirror, corner):
    found = {goal: (where, ratio) for goal, where, ratio in results.ratios(ratio_logs(mirror, {"tt": 230.0, "ss": 360.0}))}
    kit = {"tt": 230.0, "ss": 360.0}[corner]
    assert found["mirror_1_speedup"] == (corner, pytest.approx(kit / mirror[corner]))


def test_results_need_every_log(tmp_path, capsys):
    assert results.main(["--spec", str(tmp_path), "--run", "a test run", "--out", str(tmp_path / "doc")]) == 1
    assert not (tmp_path / "doc").exists()
