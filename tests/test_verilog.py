# ----------------------------------------------------------------------------
# test_verilog.py  specify blocks from the Liberty
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from exsumma import verilog
from exsumma.verilog import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "verilog"
CELLS = CASES / "cells.lib"
MIRROR = ROOT / "verilog" / "exs_fa_mirror_1.v"

HEADER = ("// written by exsumma.verilog from the tt Liberty exs_test_typ_1p20V_25C "
          "at 0.0966 ns input transition and 0.0234 pF load")


def run(tmp_path, *models, lib=CELLS):
    out = tmp_path / "out"
    code = verilog.main(["--lib", str(lib), "--out", str(out), *map(str, models)])
    return code, out


def specify(text):
    block = re.search(r"^  specify\n(.*?)^  endspecify\n", text, re.M | re.S)
    assert block, text
    return [line.strip() for line in block.group(1).splitlines()]


def paths(text):
    return specify(text)[1:]


# ----------------------------------------------------------------------------
# Table point
# ----------------------------------------------------------------------------

def test_point_is_picked_by_value(tmp_path):
    code, out = run(tmp_path, CASES / "exs_test_near.v")
    assert code == 0
    # A: row 4 of 5 (0.1 beats 0.09), column 2 of 3 (0.022 beats 0.03)
    # B: row 2 of 3 (0.095 beats 0.11), column 4 of 5 (0.025 beats 0.02)
    assert paths((out / "exs_test_near.v").read_text()) == [
        "(A => Y) = (0.142, 0.242);",
        "(B => Y) = (0.124, 0.224);",
    ]


def test_tie_takes_smaller_point(tmp_path):
    code, out = run(tmp_path, CASES / "exs_test_tie.v")
    assert code == 0
    assert paths((out / "exs_test_tie.v").read_text()) == ["(A => Y) = (0.122, 0.222);"]


def test_nearest_on_exact_decimal_tie():
    points = verilog.numbers("0.0186, 0.0866, 0.1066, 0.174")
    assert verilog.nearest(points, verilog.INPUT_TRANSITION) == 1
    assert verilog.nearest(points[::-1], verilog.INPUT_TRANSITION) == 2


def test_table_takes_missing_indices_from_template():
    library = verilog.read_liberty(CELLS)
    near = library.child("cell", "exs_test_near").child("pin", "Y").children("timing")[0]
    table = verilog.read_table(near.children("cell_rise")[0], library)
    assert [len(points) for points in table.indices] == [5, 3]
    assert table.rows[3][1] == Decimal("0.142")

    when = library.child("cell", "exs_test_when").child("pin", "Y").children("timing")[3]
    table = verilog.read_table(when.children("cell_fall")[0], library)
    assert table.variables == ("input_net_transition", "total_output_net_capacitance")
    assert table.indices == ((Decimal("0.0186"), Decimal("0.0966")), (Decimal("0.001"), Decimal("0.0234")))


def test_when_groups_give_conditional_paths(tmp_path):
    code, out = run(tmp_path, CASES / "exs_test_when.v")
    assert code == 0
    text = (out / "exs_test_when.v").read_text()
    assert specify(text)[0] == HEADER
    assert paths(text) == [
        "(A => Y) = (0.122, 0.222);",
        "if (B == 1'b1) (A => Y) = (0.922, 0.822);",
        "if (B == 1'b0) (A => Y) = (0.022, 0.062);",
        "(B => Y) = (0.322, 0.422);",
    ]


# ----------------------------------------------------------------------------
# Conditional paths
# ----------------------------------------------------------------------------

CONDITIONS = CASES / "conditions.lib"
COND_MODEL = CASES / "exs_test_cond.v"
COND_SLOW  = "cell (exs_test_cond) > pin (Y) > timing () #2"


def test_conditional_paths_take_their_own_tables(tmp_path):
    code, out = run(tmp_path, COND_MODEL, lib=CONDITIONS)
    assert code == 0
    # A: halfway between the loads of row 2, and a template with load first
    # B: halfway in both indices, at the point of the default table
    assert paths((out / COND_MODEL.name).read_text()) == [
        "(A => Y) = (0.122, 0.222);",
        "if (B == 1'b1 && C == 1'b0) (A => Y) = (0.350, 0.650);",
        "if (B == 1'b0 && C == 1'b1) (A => Y) = (0.470, 0.670);",
        "(B => Y) = (0.322, 0.422);",
        "if (A == 1'b1 && C == 1'b1) (B => Y) = (0.725, 0.525);",
        "(C => Y) = (0.522, 0.622);",
    ]


@pytest.mark.parametrize("when, condition", [
    ("B&!CI",     "B == 1'b1 && CI == 1'b0"),
    ("B * CI'",   "B == 1'b1 && CI == 1'b0"),
    ("A B",       "A == 1'b1 && B == 1'b1"),
    ("!(A|B)",    "A == 1'b0 && B == 1'b0"),
    ("(A+B)'",    "A == 1'b0 && B == 1'b0"),
    ("!(A&B)|C",  "A == 1'b0 || B == 1'b0 || C == 1'b1"),
    ("A|B&C",     "A == 1'b1 || B == 1'b1 && C == 1'b1"),
    ("A^B&C",     "A == 1'b1 ^ B == 1'b1 && C == 1'b1"),
    ("!(A^B)",    "A == 1'b0 ^ B == 1'b1"),
    ("!!A",       "A == 1'b1"),
    ("((A))",     "A == 1'b1"),
    ("A&1",       "A == 1'b1 && 1'b1"),
])
def test_condition_spelling(when, condition):
    tree = verilog.literals(verilog.parse_condition(when))
    assert verilog.verilog_condition(tree) == condition
    assert verilog.verilog_condition(tree, sdf=True).replace("(", "").replace(")", "") == condition


@pytest.mark.parametrize("when", ["(A|B)&C", "(A&B)^C", "!(A|B)^C"])
def test_condition_that_needs_parentheses_fails(when):
    with pytest.raises(verilog.ConditionError, match="needs parentheses"):
        verilog.verilog_condition(verilog.literals(verilog.parse_condition(when)))


@pytest.mark.parametrize("when, message", [
    ("B&",     "ends before its last operand"),
    ("B&&!C",  "expected a pin, 0, 1, ! or ( at column 3, found '&'"),
    ("B&(!C",  "parenthesis at column 3 is not closed"),
    ("B)&!C",  "unexpected ')' at column 2"),
    ("B&#C",   "cannot read '#' at column 3"),
    ("B&!12",  "cannot read '1' at column 4"),
    ("",       "is empty"),
    ("B&!D",   "names D, which is not an input of the cell"),
    ("B&!Y",   "names Y, which is not an input of the cell"),
    ("(B|C)&A", "needs parentheses in Verilog, and Yosys reads a path condition with parentheses only "
                "under read_verilog -specify"),
])
def test_garbled_when_fails(tmp_path, capsys, when, message):
    text = variant(CONDITIONS, 'when : "B&!C";', f'when : "{when}";')
    with pytest.raises(LibertyError) as error:
        verilog.annotate(COND_MODEL.read_text(), verilog.parse_liberty(text, CONDITIONS))
    assert error.value.message == f'{COND_SLOW}: when "{when}" {message}'

    lib = tmp_path / "conditions.lib"
    lib.write_text(text)
    code, out = run(tmp_path, COND_MODEL, lib=lib)
    assert code != 0
    assert f'when "{when}" {message}' in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("sdf_cond, passes", [
    ("(B == 1'b1) && (C == 1'b0)", True),
    ("(B==1'b1)&&(C==1'b0)", True),
    ("(B == 1'b1) && (C == 1'b1)", False),
    ("(C == 1'b0) && (B == 1'b1)", False),
    ("B == 1'b1 && C == 1'b0", False),
])
def test_sdf_cond_must_spell_the_when(sdf_cond, passes):
    text = variant(CONDITIONS, "sdf_cond : \"(B == 1'b1) && (C == 1'b0)\";", f'sdf_cond : "{sdf_cond}";')
    library = verilog.parse_liberty(text, CONDITIONS)
    if passes:
        assert "if (B == 1'b1 && C == 1'b0) (A => Y)" in verilog.annotate(COND_MODEL.read_text(), library)
        return
    with pytest.raises(LibertyError) as error:
        verilog.annotate(COND_MODEL.read_text(), library)
    assert error.value.message == (f'{COND_SLOW}: sdf_cond "{sdf_cond}" is not when "B&!C", '
                                   "which reads \"(B == 1'b1) && (C == 1'b0)\"")


def test_second_group_of_one_condition_fails():
    text = variant(CONDITIONS, 'when : "B\'*C";', 'when : "B*!C";')
    text = text.replace("sdf_cond : \"(B == 1'b0) && (C == 1'b1)\";", "sdf_cond : \"(B == 1'b1) && (C == 1'b0)\";")
    with pytest.raises(LibertyError, match=r"timing \(\) #3: second timing group from A to Y when B\*!C, "
                                           r"the first is timing \(\) #2"):
        verilog.annotate(COND_MODEL.read_text(), verilog.parse_liberty(text, CONDITIONS))


def test_when_group_without_default_fails():
    text = variant(CONDITIONS, "related_pin : \"A\";\n        sdf_cond : \"(B == 1'b1)",
                   "related_pin : \"D\";\n        sdf_cond : \"(B == 1'b1)")
    with pytest.raises(LibertyError, match="timing group from D to Y with when has no default timing group"):
        verilog.annotate(COND_MODEL.read_text(), verilog.parse_liberty(text, CONDITIONS))


# The load of the default point is 0.0234 pF, on the edge of index_2 or just
# past it.
@pytest.mark.parametrize("index, rise", [
    ('"0.0234, 0.0458, 0.0906"', "0.300"),
    ('"0.001, 0.0158, 0.0234"', "0.500"),
    ('"0.0235, 0.0458, 0.0906"', None),
    ('"0.001, 0.0158, 0.0233"', None),
], ids=["first point", "last point", "below the first", "past the last"])
def test_point_outside_the_when_table(index, rise):
    text = variant(CONDITIONS, 'index_2 ("0.001, 0.0458, 0.0906");', f"index_2 ({index});")
    library = verilog.parse_liberty(text, CONDITIONS)
    if rise is not None:
        assert f"if (B == 1'b1 && C == 1'b0) (A => Y) = ({rise}," in verilog.annotate(COND_MODEL.read_text(), library)
        return
    with pytest.raises(LibertyError, match=r"cell_rise \(TIMING_DELAY_3x3\): total_output_net_capacitance 0.0234 "
                                           r"lies outside index_2, which runs from"):
        verilog.annotate(COND_MODEL.read_text(), library)


def test_bracket():
    points = verilog.numbers("0.1, 0.2, 0.4")
    assert verilog.bracket(points, Decimal("0.1")) == [(0, 1)]
    assert verilog.bracket(points, Decimal("0.4")) == [(2, 1)]
    assert verilog.bracket(points, Decimal("0.3")) == [(1, Decimal("0.5")), (2, Decimal("0.5"))]
    assert verilog.bracket(points, Decimal("0.099")) is None
    assert verilog.bracket(points, Decimal("0.401")) is None


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

def test_mirror_model_is_annotated_in_liberty_order(tmp_path):
    code, out = run(tmp_path, MIRROR)
    assert code == 0
    text = (out / MIRROR.name).read_text()
    assert paths(text) == [
        "(A => CO) = (0.101, 0.201);",
        "(B => CO) = (0.102, 0.202);",
        "(CI => CO) = (0.103, 0.203);",
        "(A => S) = (0.104, 0.204);",
        "(B => S) = (0.105, 0.205);",
        "(CI => S) = (0.106, 0.206);",
    ]
    assert re.search(r"endspecify\nendmodule\n`endcelldefine\n$", text)


def test_output_is_idempotent(tmp_path):
    code, first = run(tmp_path / "first", CASES / "exs_test_when.v", MIRROR)
    assert code == 0
    code, second = run(tmp_path / "second", first / "exs_test_when.v", first / MIRROR.name)
    assert code == 0
    for name in ("exs_test_when.v", MIRROR.name):
        assert (second / name).read_text() == (first / name).read_text()


def test_stale_block_is_replaced(tmp_path):
    code, out = run(tmp_path, CASES / "exs_test_stale.v", CASES / "exs_test_when.v")
    assert code == 0
    stale = (out / "exs_test_stale.v").read_text().splitlines()
    fresh = (out / "exs_test_when.v").read_text().splitlines()
    assert stale[2:] == fresh[2:]
    assert "0.500" not in "\n".join(stale)


def test_blank_lines_and_line_ends_are_kept():
    library = verilog.read_liberty(CELLS)
    text = (CASES / "exs_test_tie.v").read_text()
    spaced = text.replace("endmodule", "\nendmodule")
    assert verilog.annotate(spaced, library) == verilog.annotate(text, library)

    crlf = verilog.annotate(text.replace("\n", "\r\n"), library)
    assert crlf == verilog.annotate(text, library).replace("\n", "\r\n")


def test_module_run_as_script(tmp_path):
    result = subprocess.run([sys.executable, "-m", "exsumma.verilog", "--lib", str(CELLS),
                             "--out", str(tmp_path), str(CASES / "exs_test_tie.v")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "exs_test_tie.v").is_file()


# ----------------------------------------------------------------------------
# Failures write nothing
# ----------------------------------------------------------------------------

# Syntax errors carry the line at which liberty-parser stops. Its tree holds
# no line numbers, so a table error names the path of its group instead.
TIE_FALL = "cell (exs_test_tie) > pin (Y) > timing () > cell_fall (TIMING_DELAY_2x2)"


@pytest.mark.parametrize("name, line, message", [
    ("garbled_brace.lib", 29, "unexpected end of the file, the braces do not pair up"),
    ("liberty_truncated.lib", 29, "unexpected end of the file, the braces do not pair up"),
    ("garbled_rows.lib", None, f"{TIE_FALL}: values has 2 rows, index_1 has 3 points"),
    ("garbled_columns.lib", None, f"{TIE_FALL}: values row 2 has length 1, index_2 has 2 points"),
    ("garbled_line.lib", 39, "expected '(' or ':', found '\"input\"'"),
])
def test_garbled_liberty_fails(tmp_path, capsys, name, line, message):
    with pytest.raises(LibertyError) as error:
        verilog.read_liberty(CASES / name)
    assert isinstance(error.value, ValueError)
    assert error.value.line == line
    assert error.value.message == message

    code, out = run(tmp_path, CASES / "exs_test_tie.v", lib=CASES / name)
    assert code != 0
    place = f"{name}:{line}" if line else name
    assert f"{place}: {message}" in capsys.readouterr().err
    assert not out.exists()


# The parser notices a stray word or brace only at the next statement, or at
# the end of the file.
@pytest.mark.parametrize("old, new, line, message", [
    ("  delay_model : table_lookup;", "  delay_model : table_lookup; junk", 10,
     "expected '(' or ':', found 'time_unit'"),
    ("  delay_model : table_lookup;", "  delay_model : table_lookup; {", 10,
     "expected '(' or ':', found 'time_unit'"),
    ('    index_2 ("0.001, 0.0234");\n  }', '    index_2 ("0.001, 0.0234");\n  }\n  }', 332,
     "unexpected end of the file, the braces do not pair up"),
    ("library (exs_test_typ_1p20V_25C) {", "library (exs_test_typ_1p20V_25C) {{", 9,
     "expected '(' or ':', found 'delay_model'"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,pf;", 11, "expected ',', found ';'"),
], ids=["stray word", "stray open brace", "stray close brace", "doubled open brace", "unclosed parenthesis"])
def test_stray_token(old, new, line, message):
    with pytest.raises(LibertyError) as error:
        verilog.parse_liberty(variant(CELLS, old, new), CELLS)
    assert error.value.line == line
    assert error.value.message == message


@pytest.mark.parametrize("extra, message", [
    ("\nslew_derate_from_library : 1;\n", "statement outside the library group"),
    ("\nlibrary (exs_test_other) {\n}\n", "file must hold exactly one library group"),
], ids=["attribute", "second library"])
def test_text_after_library(extra, message):
    with pytest.raises(LibertyError, match=message):
        verilog.parse_liberty(CELLS.read_text() + extra, CELLS)


def test_empty_liberty():
    with pytest.raises(LibertyError, match="unexpected end of the file"):
        verilog.parse_liberty("/* no library */\n", "empty.lib")


@pytest.mark.parametrize("model, message", [
    ("exs_test_absent.v", "module exs_test_absent is not a cell of the Liberty"),
    ("exs_test_no_default.v", "has no timing group without when for related_pin B"),
    ("exs_test_no_fall.v", "has no cell_fall"),
    ("exs_test_no_endmodule.v", "has no endmodule"),
])
def test_bad_model_fails(tmp_path, capsys, model, message):
    code, out = run(tmp_path, CASES / "exs_test_when.v", CASES / model)
    assert code != 0
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_liberty_fails(tmp_path, capsys):
    code, out = run(tmp_path, CASES / "exs_test_tie.v", lib=CASES / "absent.lib")
    assert code != 0
    assert "absent.lib: cannot read the Liberty" in capsys.readouterr().err
    assert not out.exists()


def test_missing_out_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as error:
        verilog.main(["--lib", str(CELLS), str(CASES / "exs_test_tie.v")])
    assert error.value.code != 0
    assert not list(tmp_path.iterdir())


# ----------------------------------------------------------------------------
# Units, timescale and index order
# ----------------------------------------------------------------------------

def variant(path, old, new):
    """Text of a committed case with one line changed."""
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path.name}"
    return text.replace(old, new, 1)


@pytest.mark.parametrize("unit, passes", [
    ('"1ns"', True), ('"1 ns"', True), ('"1ps"', False), ('"10ns"', False), ('"1us"', False),
])
def test_time_unit(unit, passes):
    library = verilog.parse_liberty(variant(CELLS, 'time_unit : "1ns";', f"time_unit : {unit};"), CELLS)
    if passes:
        verilog.check_units(library)
        return
    with pytest.raises(LibertyError, match="time_unit is .*, the delays are written in ns"):
        verilog.check_units(library)


@pytest.mark.parametrize("unit, passes", [
    ("1,pf", True), ("1.0,pf", True), ("1,PF", True), ("1,ff", False), ("10,pf", False), ("1000,ff", False),
    ("0.1,pf", False), ("1", False), ("one,pf", False),
])
def test_capacitive_load_unit(unit, passes):
    text = variant(CELLS, "capacitive_load_unit (1,pf);", f"capacitive_load_unit ({unit});")
    library = verilog.parse_liberty(text, CELLS)
    if passes:
        verilog.check_units(library)
        return
    with pytest.raises(LibertyError, match="capacitive_load_unit is .*, the load is given in pF"):
        verilog.check_units(library)


def test_missing_capacitive_load_unit(tmp_path):
    library = verilog.parse_liberty(variant(CELLS, "capacitive_load_unit (1,pf);", ""), CELLS)
    with pytest.raises(LibertyError, match="no capacitive_load_unit"):
        verilog.check_units(library)


def test_wrong_unit_fails_the_run(tmp_path, capsys):
    lib = tmp_path / "cells.lib"
    lib.write_text(variant(CELLS, 'time_unit : "1ns";', 'time_unit : "1ps";'))
    code, out = run(tmp_path, CASES / "exs_test_tie.v", lib=lib)
    assert code != 0
    assert "time_unit is 1ps" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("scale, message", [
    ("`timescale 1ns / 1ps", None),
    ("`timescale 1ns/100fs", None),
    ("`timescale 10ns / 1ps", "`timescale unit is 10ns"),
    ("`timescale 1ps / 1ps", "`timescale unit is 1ps"),
    ("`timescale 100ps / 1ps", "`timescale unit is 100ps"),
    ("`timescale 1ns / 10ps", "`timescale precision 10ps is coarser than the 1 ps"),
    ("`timescale 1ns / 1ns", "`timescale precision 1ns is coarser than the 1 ps"),
    ("", "no `timescale before the module"),
])
def test_timescale(scale, message):
    library = verilog.read_liberty(CELLS)
    text = variant(CASES / "exs_test_tie.v", "`timescale 1ns / 1ps", scale)
    if message is None:
        assert paths(verilog.annotate(text, library)) == ["(A => Y) = (0.122, 0.222);"]
        return
    with pytest.raises(verilog.ModelError, match=re.escape(message)):
        verilog.annotate(text, library)


# The first index_1 and index_2 are of cell_rise from A in exs_test_near. The
# template's index_1 is read by the tables of exs_test_when that give no index
# of their own, so the error names the template.
NEAR_RISE = "cell (exs_test_near) > pin (Y) > timing () #1 > cell_rise (TIMING_DELAY_2x2)"
TEMPLATE  = "lu_table_template (TIMING_DELAY_2x2)"


@pytest.mark.parametrize("old, new, where", [
    ('"0.0186, 0.05, 0.09, 0.1, 0.3294"', '"0.0186, 0.05, 0.09, 0.09, 0.3294"', NEAR_RISE),
    ('"0.0186, 0.05, 0.09, 0.1, 0.3294"', '"0.0186, 0.05, 0.1, 0.09, 0.3294"', NEAR_RISE),
    ('"0.001, 0.022, 0.03"', '"0.001, 0.022, 0.022"', NEAR_RISE),
    ('"0.001, 0.022, 0.03"', '"0.001, 0.03, 0.022"', NEAR_RISE),
    ('    index_1 ("0.0186, 0.0966");\n    index_2', '    index_1 ("0.0966, 0.0966");\n    index_2', TEMPLATE),
    ('    index_1 ("0.0186, 0.0966");\n    index_2', '    index_1 ("0.0966, 0.0186");\n    index_2', TEMPLATE),
], ids=["index_1 equal", "index_1 swapped", "index_2 equal", "index_2 swapped", "template equal",
        "template swapped"])
def test_index_order(old, new, where):
    text = CELLS.read_text()
    assert verilog.parse_liberty(text, CELLS).name == "exs_test_typ_1p20V_25C"
    with pytest.raises(LibertyError, match=r"index_\d does not increase") as error:
        verilog.parse_liberty(variant(CELLS, old, new), CELLS)
    assert error.value.line is None
    assert error.value.message.startswith(f"{where}: ")


def test_string_not_closed():
    with pytest.raises(LibertyError, match="string is not closed on its line") as error:
        verilog.parse_liberty(variant(CELLS, 'time_unit : "1ns";', 'time_unit : "1ns;'), CELLS)
    assert error.value.line == 10


@pytest.mark.xfail(strict=True, reason="liberty-parser 0.0.29 reads an attribute that lacks its semicolon")
def test_attribute_without_semicolon():
    with pytest.raises(LibertyError):
        verilog.parse_liberty(variant(CELLS, 'time_unit : "1ns";', 'time_unit : "1ns"'), CELLS)


# ----------------------------------------------------------------------------
# OpenSTA and Icarus Verilog
# ----------------------------------------------------------------------------

LIB_TT    = ROOT / "lib" / "exsumma_tt_1p20V_25C.lib"
BENCH     = CASES / "bench_sdf.v"
SLOW_COND = CASES / "slow_cond.sdf"
MEASURED  = re.compile(r"A (rise|fall) B=([01]) CI=([01]) CO (\d+\.\d{3}|none)")

# slow_cond.sdf is laid out as write_sdf of OpenSTA writes it, with the delays
# of A to CO set by hand unlike those of the model
SDF_SLOW    = {"rise": Decimal("0.777"), "fall": Decimal("0.787")}
SDF_DEFAULT = {"rise": Decimal("0.156"), "fall": Decimal("0.167")}


def sdf_paths(text):
    """{(input, output, condition): (rise, fall)} of an SDF, the condition without parentheses."""
    found = {}
    pattern = (r"(?:\(COND\s+([^\n]*?)\s*)?\(IOPATH\s+(\w+)\s+(\w+)\s+"
               r"\(([\d.]+)::([\d.]+)\)\s+\(([\d.]+)::([\d.]+)\)\)")
    for condition, source, sink, *delays in re.findall(pattern, text):
        assert delays[0] == delays[1] and delays[2] == delays[3], delays
        key = (source, sink, " ".join(re.sub(r"[()]", "", condition).split()))
        assert key not in found, key
        found[key] = (Decimal(delays[0]), Decimal(delays[2]))
    assert len(found) == text.count("(IOPATH"), text
    return found


def without_conditions(folder):
    """The committed mirror model with its state-dependent paths taken out."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / MIRROR.name
    lines = MIRROR.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.lstrip().startswith("if (")))
    return path


def model_paths(text):
    found = {}
    for line in paths(text):
        match = re.fullmatch(r"(?:if \((.*)\) )?\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", line)
        assert match, line
        condition, source, sink, rise, fall = match.groups()
        found[source, sink, condition or ""] = (Decimal(rise), Decimal(fall))
    return found


def test_model_conditions_are_those_of_the_sta_sdf(tmp_path):
    sdf = tmp_path / "one_adder.sdf"
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "write_sdf.tcl")],
                          capture_output=True, text=True, timeout=300,
                          env={**os.environ, "LIBERTY": str(LIB_TT), "NETLIST": str(CASES / "one_adder.v"),
                               "TRANSITION": str(verilog.INPUT_TRANSITION), "LOAD": str(verilog.OUTPUT_LOAD),
                               "SDF": str(sdf)})
    assert done.returncode == 0, done.stdout + done.stderr
    written = sdf_paths(sdf.read_text())
    model = model_paths(MIRROR.read_text())
    # one path for each side state that switches the output: four of S and
    # two of CO for each of the three inputs
    assert len([key for key in written if key[2]]) == 3 * (4 + 2)
    assert written.keys() == model.keys()
    assert written.keys() != model_paths(without_conditions(tmp_path / "no_if").read_text()).keys()

    # OpenSTA rounds the same delay in binary floating point
    for key, delays in written.items():
        for sdf_delay, model_delay in zip(delays, model[key]):
            assert abs(sdf_delay - model_delay) <= Decimal("0.001"), key


def simulate(folder, model, sdf=None):
    """Delays from A to CO by edge and side state in an Icarus run of bench_sdf.v."""
    folder.mkdir()
    defines = []
    if sdf is not None:
        (folder / sdf.name).write_text(sdf.read_text())
        defines = [f'-DSDF="{sdf.name}"']

    # OpenSTA writes each delay as (min::max), so the run selects max
    # because the typical value is empty.
    built = subprocess.run(["iverilog", "-g2012", "-gspecify", "-Tmax", *defines, "-o", "bench.vvp",
                            str(BENCH), str(model)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr
    done = subprocess.run(["vvp", "-n", "bench.vvp", "-sdf-warn"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "ERROR" not in done.stdout, done.stdout

    delays = {}
    for line in done.stdout.splitlines():
        if line.startswith("A "):
            match = MEASURED.fullmatch(line)
            assert match, line
            edge, b, ci, delay = match.groups()
            delays[edge, f"B={b} CI={ci}"] = None if delay == "none" else Decimal(delay)
    assert len(delays) == 4, done.stdout
    return delays, done.stdout


def test_conditional_path_acts_without_sdf(tmp_path):
    model = model_paths(MIRROR.read_text())
    conditional = model["A", "CO", "B == 1'b1 && CI == 1'b0"]
    other = model["A", "CO", "B == 1'b0 && CI == 1'b1"]
    default = model["A", "CO", ""]
    assert conditional[0] < default[0] and conditional[1] < default[1]
    assert other != conditional and other[0] < default[0] and other[1] < default[1]

    # Icarus takes the least delay of the paths that are enabled.
    delays, _ = simulate(tmp_path / "model", MIRROR)
    assert (delays["rise", "B=1 CI=0"], delays["fall", "B=1 CI=0"]) == conditional
    assert (delays["rise", "B=0 CI=1"], delays["fall", "B=0 CI=1"]) == other

    delays, _ = simulate(tmp_path / "no_if", without_conditions(tmp_path / "no_if_model"))
    assert (delays["rise", "B=1 CI=0"], delays["fall", "B=1 CI=0"]) == default


@pytest.mark.xfail(strict=True, reason="Icarus Verilog 13 reads an SDF COND entry and drops it with the warning "
                                       "'COND not supported', whatever paths the model holds")
def test_sdf_cond_delay_reaches_the_output(tmp_path):
    delays, _ = simulate(tmp_path / "model", MIRROR, SLOW_COND)
    assert delays["rise", "B=1 CI=0"] == SDF_SLOW["rise"]
    assert delays["fall", "B=1 CI=0"] == SDF_SLOW["fall"]


def test_sdf_default_delay_in_another_state(tmp_path):
    delays, output = simulate(tmp_path / "model", MIRROR, SLOW_COND)
    assert delays["rise", "B=0 CI=1"] == SDF_DEFAULT["rise"]
    assert delays["fall", "B=0 CI=1"] == SDF_DEFAULT["fall"]

    # the cause of the expected failure above
    assert output.count("COND not supported") == 6


def test_sdf_cond_delay_is_missed_without_the_conditional_path(tmp_path):
    delays, _ = simulate(tmp_path / "no_if", without_conditions(tmp_path / "no_if_model"), SLOW_COND)
    assert delays["rise", "B=1 CI=0"] != SDF_SLOW["rise"]
    assert delays["fall", "B=1 CI=0"] != SDF_SLOW["fall"]
    assert delays["rise", "B=1 CI=0"] == SDF_DEFAULT["rise"]
