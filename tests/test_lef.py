# ----------------------------------------------------------------------------
# test_lef.py  LEF writer against its schematic pin list
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from exsumma import layout

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "lef" / "write_lef.tcl"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    drawing = layout.build(layout.load_recipe(CASES / "inverter_pair" / "layout.py"))
    return layout.write_gds(drawing, tmp_path_factory.mktemp("gds") / f"{drawing.name}.gds")


def write_lef(gds, cdl, out):
    env = dict(os.environ, CELL="inverter_pair", GDS=str(gds), CDL=str(cdl), LEF=str(out))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(SCRIPT)],
                          env=env, cwd=out.parent, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=120)


def pin_fields(text):
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1", text, re.M | re.S):
        direction = re.search(r"DIRECTION (\w+)", body)
        use = re.search(r"USE (\w+)", body)
        pins[name] = (direction and direction.group(1), use and use.group(1))
    return pins


# ----------------------------------------------------------------------------
# Pin directions and uses
# ----------------------------------------------------------------------------

def test_pins_get_direction_and_use(pair_gds, tmp_path):
    out = tmp_path / "inverter_pair.lef"
    result = write_lef(pair_gds, CASES / "write_lef" / "inverter_pair.cdl", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert pin_fields(text) == {
        "A": ("INPUT", "SIGNAL"), "B": ("INPUT", "SIGNAL"),
        "Y": ("OUTPUT", "SIGNAL"), "Z": ("OUTPUT", "SIGNAL"),
        "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
    }
    assert re.search(r"SITE ExsDoubleSite ;", text)
    assert re.search(r"SYMMETRY X Y ;", text)


# ----------------------------------------------------------------------------
# Schematics that must stop the LEF
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("long_direction", r"PININFO field 'Y:OUT' .* is not PIN:I, PIN:O or PIN:B"),
    ("pin_not_drawn", r"PININFO pin C has no labelled port"),
    ("port_not_listed", r"port Z is not in the schematic's PININFO"),
    ("no_pininfo", r"no \*\.PININFO line"),
])
def test_schematic_refused(pair_gds, tmp_path, case, message):
    out = tmp_path / "inverter_pair.lef"
    result = write_lef(pair_gds, CASES / "write_lef" / f"{case}.cdl", out)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert not out.exists()
