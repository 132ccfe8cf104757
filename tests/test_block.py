# ----------------------------------------------------------------------------
# test_block.py  RTL generator of the routed block
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from exsumma import block

ROOT = Path(__file__).resolve().parents[1]


def test_every_cell_is_instantiated():
    cells = ["exs_fa_mirror_1", "exs_fa_tg_1"]
    text = block.verilog(cells)
    found = block.instances(text)
    assert sorted(set(found)) == sorted(cells)
    assert all(found.count(cell) == block.BITS for cell in cells)
    assert "co_mirror_1" in text and "s_tg_1" in text


def test_chain_is_rippled():
    text = block.verilog(["exs_fa_mirror_1"])
    for bit in range(block.BITS):
        assert re.search(rf"\.CO\(c_mirror_1\[{bit + 1}\]\).*\.CI\(c_mirror_1\[{bit}\]\)", text)


@pytest.mark.parametrize("cells, message", [
    (["exs_fa_nokit_1"], "not a full adder"),
    (["exs_fa_mirror_1", "exs_fa_mirror_1"], "listed twice"),
    ([], "no cell"),
])
def test_cell_list_refused(cells, message):
    with pytest.raises(block.BlockError, match=message):
        block.verilog(cells)


def test_command_line_writes_nothing_on_error(tmp_path, capsys):
    out = tmp_path / "exs_demo.v"
    assert block.main(["--out", str(out), "exs_fa_nokit_1"]) == 1
    assert not out.exists()
    assert "exs_fa_nokit_1" in capsys.readouterr().err


def test_rtl_is_read_by_yosys(tmp_path):
    (tmp_path / "exs_demo.v").write_text(block.verilog(["exs_fa_mirror_1"]))
    model = ROOT / "verilog" / "exs_fa_mirror_1.v"
    script = f"read_verilog {model} exs_demo.v; hierarchy -check -top exs_demo; stat"
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_report_needs_a_flow_run(tmp_path):
    with pytest.raises(block.BlockError, match="missing"):
        block.flow_figures(tmp_path)
