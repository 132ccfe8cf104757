# ----------------------------------------------------------------------------
# test_layout.py  generator limits and template checks
# ----------------------------------------------------------------------------

import copy
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from exsumma import layout
from exsumma import template as T
from exsumma.layout import RecipeError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BASE = CASES / "inverter_pair" / "layout.py"
MIRROR = ROOT / "cells" / "exs_fa_mirror_1" / "layout.py"
SPEC = ROOT / "doc" / "specification.rst"

BAND_NAMES = {"Lower NMOS": "nl", "Lower PMOS": "pl", "Upper PMOS": "pu", "Upper NMOS": "nu"}
TEMPLATE_SHAPES = (
    "Boundary", "VSS rail, lower", "VSS rail, upper", "VDD rail",
    "Substrate tap, lower", "Substrate tap, upper",
    "Substrate tap implant, lower", "Substrate tap implant, upper",
    "Well tap", "NWell", "PMOS implant, lower", "PMOS implant, upper",
)
SIGNAL_PINS = ("A", "B", "CI", "CO", "S")

# specification limits in nm
PIN_HEIGHT = 260
PIN_LENGTH = 710
CROSSING_CLEARANCE = 70
POLY_CONT_ACTIV_SPACE = 140


# ----------------------------------------------------------------------------
# Specification tables
# ----------------------------------------------------------------------------

def spec_table(first_heading):
    lines = SPEC.read_text().splitlines()
    borders = [number for number, line in enumerate(lines) if re.fullmatch(r"=+( +=+)+", line)]
    for first, second, third in zip(borders, borders[1:], borders[2:]):
        if second != first + 2 or lines[first + 1].split()[0] != first_heading:
            continue
        starts = [match.start() for match in re.finditer(r"=+", lines[first])]
        ends = starts[1:] + [None]
        heading = [lines[first + 1][start:end].strip() for start, end in zip(starts, ends)]
        return [dict(zip(heading, (line[start:end].strip() for start, end in zip(starts, ends))))
                for line in lines[second + 1:third] if line.strip()]
    raise LookupError(f"{SPEC.name} has no table headed {first_heading!r}")


def spec_nm(term, width):
    term = term.strip()
    if term.startswith("W"):
        return width + round(float(term[1:] or 0) * 1000)
    return round(float(term) * 1000)


def spec_span(text, width=None):
    low, high = text.split(" to ")
    return spec_nm(low, width), spec_nm(high, width)


def spec_layer(text):
    layer, datatype = text.split("/")
    return int(layer), int(datatype)


SHAPE_ROWS = {row["Shape"]: row for row in spec_table("Shape")}
BAND_ROWS = spec_table("Band")


# ----------------------------------------------------------------------------
# Recipes
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def loaded():
    return layout.load_recipe(BASE)


@pytest.fixture
def base(loaded):
    return copy.deepcopy(loaded)


def um(nm):
    return nm / 1000


def island_in(recipe, band):
    return next(island for island in recipe["ISLANDS"] if island["band"] == band)


def set_value(recipe, keys, value):
    target = recipe
    for key in keys[:-1]:
        target = target[key]
    target[keys[-1]] = value


def check(recipe, passes, match):
    if passes:
        return layout.build(recipe)
    with pytest.raises(RecipeError, match=match):
        layout.build(recipe)


def test_base_recipe_builds(base):
    drawing = layout.build(base)
    assert drawing.name == "inverter_pair"
    assert drawing.width == 4 * T.SITE_WIDTH
    assert len(drawing.shapes["Activ"]) == 3 + len(base["ISLANDS"])


# ----------------------------------------------------------------------------
# Recipe values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, nm", [(1000, 1000000), (-1000, -1000000), (0.005, 5), (0.1 + 0.2, 300)],
                         ids=["upper limit", "lower limit", "one grid step", "float noise"])
def test_coordinate_read(value, nm):
    assert layout.to_nm(value, "x") == nm


@pytest.mark.parametrize("value", [1000.005, -1000.005, 0.001, 0.0025, 0.3000001, math.nan, math.inf, True, "1"],
                         ids=["5 nm over", "5 nm under", "1 nm", "2.5 nm", "not exact", "nan", "inf", "bool",
                              "text"])
def test_coordinate_refused(value):
    with pytest.raises(RecipeError):
        layout.to_nm(value, "x")


@pytest.mark.parametrize("sites, match", [(1, "island in band nl: .* leaves the cell"), (0, "SITES must be"),
                                          (-4, "SITES must be"), (True, "SITES must be"),
                                          (4.0, "SITES must be")])
def test_site_count(base, sites, match):
    # no island fits one site, so one site passes the count and fails on the island
    base["SITES"] = sites
    with pytest.raises(RecipeError, match=match):
        layout.build(base)


# ----------------------------------------------------------------------------
# Gate bands and finger caps
# ----------------------------------------------------------------------------

def test_bands_match_specification():
    assert sorted(row["Band"] for row in BAND_ROWS) == sorted(BAND_NAMES)
    for row in BAND_ROWS:
        band = T.BANDS[BAND_NAMES[row["Band"]]]
        assert row["Device"] == band["device"]
        assert spec_span(row["y (um)"]) == band["y"]
        assert round(float(row["Widest finger (um)"]) * 1000) == band["finger"]


@pytest.mark.parametrize("band", list(T.BANDS))
@pytest.mark.parametrize("edge", ["lower", "upper"])
@pytest.mark.parametrize("shift, passes", [(0, True), (5, False)], ids=["at edge", "5 nm out"])
def test_band_edge(base, band, edge, shift, passes):
    low, high = T.BANDS[band]["y"]
    island = island_in(base, band)
    width = round(island["width"] * 1000)
    bottom = low - shift if edge == "lower" else high - width + shift
    island["bottom"] = um(bottom)
    check(base, passes, f"outside band {band}")


@pytest.mark.parametrize("band", list(T.BANDS))
@pytest.mark.parametrize("excess, passes", [(0, True), (10, False)], ids=["at cap", "10 nm over"])
def test_finger_cap(base, band, excess, passes):
    island = island_in(base, band)
    island["bottom"] = um(T.BANDS[band]["y"][0])
    island["width"] = um(T.BANDS[band]["finger"] + excess)
    check(base, passes, f"over the .* cap of band {band}")


# ----------------------------------------------------------------------------
# Islands
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("band", list(T.BANDS))
@pytest.mark.parametrize("width, passes", [(0.30, True), (0.29, False), (0.15, False)])
def test_island_holds_contact(base, band, width, passes):
    island_in(base, band)["width"] = width
    check(base, passes, rf"island \d in band {band}: Activ {width} um wide cannot hold a contact, "
                        r"which needs 0.3 um")


@pytest.mark.parametrize("width, match", [(0.14, "at least 0.15 um"), (0.305, "multiple of 0.01 um")])
def test_island_width_refused(base, width, match):
    island_in(base, "nl")["width"] = width
    with pytest.raises(RecipeError, match=match):
        layout.build(base)


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("extension, passes", [(0.555, True), (0.56, False)], ids=["at edge", "5 nm out"])
def test_island_in_cell(base, side, extension, passes):
    island_in(base, "nl")[side] = extension
    check(base, passes, r"island in band nl: Activ .* leaves the cell")


@pytest.mark.parametrize("gates", [[(1.47, "A"), (0.96, "A")], [(0.96, "A"), (0.96, "A")]],
                         ids=["right to left", "same x"])
def test_gate_order(base, gates):
    island_in(base, "nl").update(gates=gates, diffusion=["VSS", "Y", "VSS"])
    base["POLY"].append(("column", "A", 1.47, 0.30, 1.62))
    with pytest.raises(RecipeError, match="gates must be listed left to right"):
        layout.build(base)


@pytest.mark.parametrize("middle, pitch, passes, match", [
    ("Y", 0.51, True, None),
    ("Y", 0.505, False, "0.375 um wide, contacted needs 0.38 um"),
    (None, 0.31, True, None),
    (None, 0.305, False, "0.175 um wide, plain needs 0.18 um"),
], ids=["contacted 0.38", "contacted 0.375", "plain 0.18", "plain 0.175"])
def test_gate_gap(base, middle, pitch, passes, match):
    second = round(0.96 + pitch, 3)
    island_in(base, "nl").update(gates=[(0.96, "A"), (second, "A")], diffusion=["VSS", middle, "VSS"])
    base["POLY"].append(("column", "A", second, 0.30, 1.62))
    check(base, passes, match)


@pytest.mark.parametrize("diffusion, end", [([None, "Y"], 0), (["VSS", None], 1)])
def test_end_region_contacted(base, diffusion, end):
    island_in(base, "nl")["diffusion"] = diffusion
    with pytest.raises(RecipeError, match=f"end region {end} must be contacted"):
        layout.build(base)


@pytest.mark.parametrize("diffusion", [["VSS"], ["VSS", "Y", "VSS"]], ids=["one short", "one over"])
def test_region_count(base, diffusion):
    island_in(base, "nl")["diffusion"] = diffusion
    with pytest.raises(RecipeError, match="diffusion must list 2 regions for 1 gates"):
        layout.build(base)


# nl island Activ 0.72 to 1.44, so contacts may span 0.79 to 1.37
@pytest.mark.parametrize("span, passes", [
    ((0.79, 0.95), True), ((0.785, 0.945), False),
    ((1.21, 1.37), True), ((1.215, 1.375), False),
    ((1.00, 1.16), True), ((1.00, 1.155), False),
    ((1.16, 1.00), False),
], ids=["at bottom", "5 nm low", "at top", "5 nm high", "one contact", "5 nm short", "reversed"])
def test_contact_span(base, span, passes):
    island_in(base, "nl")["diffusion"] = [("VSS", *span), "Y"]
    check(base, passes, "region 0 contact span .* must lie within 0.79 to 1.37 and hold one contact")


# ----------------------------------------------------------------------------
# Narrow islands on pads
# ----------------------------------------------------------------------------

def narrow(recipe, band, pad, width=0.15):
    low = T.BANDS[band]["y"][0]
    island = island_in(recipe, band)
    island.update(bottom=um(low + 300), width=width, pad=pad)
    return island


@pytest.mark.parametrize("band", list(T.BANDS))
@pytest.mark.parametrize("pad", T.PAD_SIDES)
@pytest.mark.parametrize("width, passes, match", [
    (0.15, True, None), (0.14, False, "at least 0.15 um"),
    (0.29, True, None), (0.30, False, "Activ 0.3 um wide holds a contact, so it takes no pad"),
], ids=["0.15", "0.14", "0.29", "0.30"])
def test_narrow_width(base, band, pad, width, passes, match):
    narrow(base, band, pad, width)
    drawing = check(base, passes, match)
    if drawing:
        assert len(drawing.shapes["Activ"]) == 3 + len(base["ISLANDS"]) + 2


# nl island 0.78 to 0.93 with its gate at 0.96, so the end pads stop 0.07 short
# of the gate at 0.825 and 1.095
@pytest.mark.parametrize("pad, low, high", [("bottom", 630, 930), ("top", 780, 1080)])
def test_pad_shapes(base, pad, low, high):
    narrow(base, "nl", pad)
    drawing = layout.build(base)
    assert (525, 780, 1395, 930) in drawing.shapes["Activ"]
    column = (895, 300, 1025, 3480)
    assert column in drawing.shapes["GatPoly"]
    for left in (525, 1095):
        pad = (left, low, left + 300, high)
        assert pad in drawing.shapes["Activ"]
        assert (left + 70, low + 70, left + 230, high - 70) in drawing.shapes["Cont"]
        assert layout.box_distance(pad, column) == T.POLY_ACTIV_SPACE


@pytest.mark.parametrize("pitch, passes", [(0.57, True), (0.56, False)], ids=["pad 0.07 apart", "pad 0.065 apart"])
def test_pad_between_gates(base, pitch, passes):
    base["SITES"] = 5
    second = round(0.96 + pitch, 3)
    narrow(base, "nl", "bottom").update(gates=[(0.96, "A"), (second, "A")], diffusion=["VSS", "Y", "VSS"])
    base["POLY"].append(("column", "A", second, 0.30, 1.62))
    drawing = check(base, passes, r"island 0 in band nl: pad of region 1 is 0.065 um from the gate at 0.96, "
                                  r"less than 0.07 um")
    if drawing:
        assert (1095, 630, 1395, 930) in drawing.shapes["Activ"]


def test_plain_region_takes_no_pad(base):
    base["SITES"] = 5
    narrow(base, "nl", "bottom").update(gates=[(0.96, "A"), (1.27, "A")], diffusion=["VSS", None, "VSS"])
    base["POLY"].append(("column", "A", 1.27, 0.30, 1.62))
    drawing = layout.build(base)
    pads = [box for box in drawing.shapes["Activ"] if box[1] == 630]
    assert pads == [(525, 630, 825, 930), (1405, 630, 1705, 930)]


@pytest.mark.parametrize("side", ["left", "right"])
def test_negative_extension_beside_pad(base, side):
    narrow(base, "nl", "bottom")[side] = -0.005
    with pytest.raises(RecipeError, match=f"{side} extension -0.005 um is negative, which would bring the end pad "
                                          f"closer than 0.07 um to the gate"):
        layout.build(base)


@pytest.mark.parametrize("band", list(T.BANDS))
@pytest.mark.parametrize("pad", T.PAD_SIDES)
@pytest.mark.parametrize("shift, passes", [(0, True), (5, False)], ids=["at band edge", "5 nm out"])
def test_pad_in_band(base, band, pad, shift, passes):
    low, high = T.BANDS[band]["y"]
    bottom = low + 150 - shift if pad == "bottom" else high - 300 + shift
    narrow(base, band, pad)["bottom"] = um(bottom)
    check(base, passes, rf"pad of region 0 reaches .* outside band {band}")


# nl island 0.78 to 0.93: a bottom pad holds contacts from 0.55 up to 0.86,
# a top pad from 0.85 up to 1.37
@pytest.mark.parametrize("pad, span, passes", [
    ("bottom", (0.55, 0.71), True), ("bottom", (0.545, 0.705), False),
    ("bottom", (0.70, 0.86), True), ("bottom", (0.705, 0.865), False),
    ("top", (0.85, 1.01), True), ("top", (0.845, 1.005), False),
    ("top", (1.21, 1.37), True), ("top", (1.215, 1.375), False),
], ids=["bottom lowest", "bottom 5 nm low", "bottom highest", "bottom 5 nm high",
        "top lowest", "top 5 nm low", "top highest", "top 5 nm high"])
def test_pad_contact_span(base, pad, span, passes):
    narrow(base, "nl", pad)["diffusion"] = [("VSS", *span), "Y"]
    limits = "0.55 to 0.86" if pad == "bottom" else "0.85 to 1.37"
    drawing = check(base, passes, f"region 0 contact span .* must lie within {limits} and hold one contact")
    if drawing:
        low, high = (round(value * 1000) for value in span)
        reach = (min(low - 70, 780), 930) if pad == "bottom" else (780, max(high + 70, 930))
        assert (525, reach[0], 825, reach[1]) in drawing.shapes["Activ"]


# The narrow nl island runs 1.29 to 1.44 with its pads down to 1.14, and the
# added island 0.48 to 1.20 overlaps only the pads in y.
@pytest.mark.parametrize("order", ["added last", "added first"])
@pytest.mark.parametrize("gate, passes", [(2.01, True), (2.005, False)], ids=["0.21 apart", "0.205 apart"])
def test_pad_to_island(base, order, gate, passes):
    base["SITES"] = 6
    narrow(base, "nl", "bottom")["bottom"] = 1.29
    added = dict(band="nl", bottom=0.48, width=0.72, gates=[(gate, "C")], diffusion=["W", "X"])
    base["ISLANDS"].insert(len(base["ISLANDS"]) if order == "added last" else 0, added)
    base["POLY"].append(("column", "C", gate, 0.30, 1.38))
    check(base, passes, "islands in bands nl and nl are 0.205 um apart, less than 0.21 um")


# a box of net C below the right pad, which is 1.095 to 1.395 by 1.14 to 1.44
@pytest.mark.parametrize("top, passes", [(1.07, True), (1.075, False)], ids=["0.07 below", "0.065 below"])
def test_poly_to_pad(base, top, passes):
    narrow(base, "nl", "bottom")["bottom"] = 1.29
    base["POLY"].append(("box", "C", 1.21, 0.55, 1.40, top))
    check(base, passes, "GatPoly of net C at x = 1.21 to 1.4 is 0.065 um from Activ of band nl")


@pytest.mark.parametrize("pad", ["left", "", "Bottom", 1, True, ["bottom"]],
                         ids=["left", "empty", "capital", "number", "bool", "list"])
def test_pad_garbled(base, pad):
    narrow(base, "nl", pad)
    with pytest.raises(RecipeError, match="island 0 in band nl: pad .* must be one of 'bottom', 'top'"):
        layout.build(base)


def test_narrow_activ_rules(base):
    import klayout.db as db

    # two fingers at the least pad pitch, and one finger with both end pads
    base["SITES"] = 5
    narrow(base, "nl", "bottom").update(gates=[(0.96, "A"), (1.53, "A")], diffusion=["VSS", "Y", "VSS"])
    base["POLY"].append(("column", "A", 1.53, 0.30, 1.62))
    narrow(base, "pl", "top")
    drawing = layout.build(base)

    activ = db.Region()
    for box in drawing.shapes["Activ"]:
        activ.insert(db.Box(*box))
    activ.merge()
    assert activ.width_check(T.MIN_WIDTH).is_empty()
    assert activ.space_check(T.ACTIV_SPACE).is_empty()
    assert min(polygon.area() for polygon in activ.each()) >= T.ACTIV_MIN_AREA


# ----------------------------------------------------------------------------
# GatPoly
# ----------------------------------------------------------------------------

def replace_end(recipe, column, index, value):
    entry = list(recipe["POLY"][column])
    entry[index] = value
    recipe["POLY"][column] = tuple(entry)


# column 0 carries gate A through nl and pl, column 1 gate B through pu and nu
@pytest.mark.parametrize("column, index, value, passes", [
    (0, 3, 0.54, True), (0, 3, 0.545, False),
    (0, 4, 3.16, True), (0, 4, 3.155, False),
    (1, 3, 4.40, True), (1, 3, 4.405, False),
    (1, 4, 7.02, True), (1, 4, 7.015, False),
], ids=["below nl", "below nl 5 nm short", "above pl", "above pl 5 nm short",
        "below pu", "below pu 5 nm short", "above nu", "above nu 5 nm short"])
def test_poly_endcap(base, column, index, value, passes):
    replace_end(base, column, index, value)
    check(base, passes, "has no GatPoly column of its net reaching 0.18 um past the Activ")


@pytest.mark.parametrize("x", [0.955, 0.965], ids=["5 nm left", "5 nm right"])
def test_gate_column_off_gate(base, x):
    base["POLY"][0] = ("column", "A", x, 0.30, 3.48)
    with pytest.raises(RecipeError, match="gate A at x = 0.96 in band nl has no GatPoly column"):
        layout.build(base)


# a second piece of net A over the channel of gate A (0.895 to 1.025 by 0.72 to 1.44)
@pytest.mark.parametrize("box, passes", [
    ((0.895, 0.72, 1.025, 1.44), True),
    ((0.89, 0.72, 1.025, 1.44), False), ((0.895, 0.72, 1.03, 1.44), False),
    ((0.895, 0.725, 1.025, 1.44), False), ((0.895, 0.72, 1.025, 1.435), False),
], ids=["channel", "5 nm wide left", "5 nm wide right", "5 nm short below", "5 nm short above"])
def test_poly_over_gate(base, box, passes):
    base["POLY"].append(("box", "A", *box))
    check(base, passes, "GatPoly of net A .* crosses Activ of band nl outside a declared gate")


@pytest.mark.parametrize("column, index, value, passes", [
    (0, 3, 0.22, True), (0, 3, 0.215, False), (1, 4, 7.34, True), (1, 4, 7.345, False),
], ids=["lower tap 0.07", "lower tap 0.065", "upper tap 0.07", "upper tap 0.065"])
def test_poly_to_substrate_tap(base, column, index, value, passes):
    replace_end(base, column, index, value)
    check(base, passes, "GatPoly of net [AB] .* is 0.065 um from a tap, less than 0.07 um")


@pytest.mark.parametrize("entry, passes, match", [
    (("column", "C", 0.065, 1.55, 1.95), True, None),
    (("column", "C", 0.06, 1.55, 1.95), False, "leaves the cell"),
    (("column", "C", 1.855, 1.55, 1.95), True, None),
    (("column", "C", 1.86, 1.55, 1.95), False, "leaves the cell"),
    (("column", "C", 1.65, 0.00, 0.50), False, "from a tap"),
    (("column", "C", 1.65, -0.005, 0.50), False, "leaves the cell"),
    (("column", "C", 1.65, 7.00, 7.56), False, "from a tap"),
    (("column", "C", 1.65, 7.00, 7.565), False, "leaves the cell"),
], ids=["left edge", "5 nm left", "right edge", "5 nm right", "bottom edge", "5 nm below", "top edge",
        "5 nm above"])
def test_poly_in_cell(base, entry, passes, match):
    # the substrate taps keep GatPoly off the bottom and top edges before the outline can
    base["POLY"].append(entry)
    check(base, passes, match and f"GatPoly of net C .* {match}")


@pytest.mark.parametrize("shift, passes, pad", [
    (-0.81, True, (0, 1600, 1025, 1900)), (-0.815, False, None),
    (0.81, True, (895, 1600, 1920, 1900)), (0.815, False, None),
], ids=["left edge", "5 nm left", "right edge", "5 nm right"])
def test_poly_contact_pad_in_cell(base, shift, passes, pad):
    base["POLY_CONTACTS"][0] = ("A", 0.96, 1.75, shift)
    drawing = check(base, passes, "GatPoly of net A at x = .* leaves the cell")
    if drawing:
        assert pad in drawing.shapes["GatPoly"]


@pytest.mark.parametrize("entry, passes", [
    (("box", "C", 1.50, 1.55, 1.63, 1.95), True), (("box", "C", 1.50, 1.55, 1.625, 1.95), False),
    (("box", "C", 1.50, 1.70, 1.80, 1.83), True), (("box", "C", 1.50, 1.70, 1.80, 1.825), False),
    (("column", "C", 1.65, 1.70, 1.83), True), (("column", "C", 1.65, 1.70, 1.825), False),
], ids=["box 0.13 wide", "box 0.125 wide", "box 0.13 tall", "box 0.125 tall", "column 0.13 tall",
        "column 0.125 tall"])
def test_poly_size(base, entry, passes):
    base["POLY"].append(entry)
    check(base, passes, "GatPoly narrower than 0.13 um")


@pytest.mark.parametrize("entry", [
    ("column", "A", 0.96, 3.48, 0.30),
    ("box", "A", 1.025, 0.30, 0.895, 3.48),
    ("box", "A", 0.895, 3.48, 1.025, 0.30),
    ("box", "A", 1.025, 3.48, 0.895, 0.30),
], ids=["column downward", "box x reversed", "box y reversed", "box both reversed"])
def test_poly_corners_in_any_order(base, entry):
    base["POLY"][0] = entry
    drawing = layout.build(base)
    assert (895, 300, 1025, 3480) in drawing.shapes["GatPoly"]


# ----------------------------------------------------------------------------
# Poly contacts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("x, y, passes", [
    (1.50, 1.75, True), (1.495, 1.75, False), (1.75, 1.75, True), (1.755, 1.75, False),
    (1.625, 1.55, True), (1.625, 1.545, False), (1.625, 1.95, True), (1.625, 1.955, False),
], ids=["left edge", "5 nm left", "right edge", "5 nm right", "bottom edge", "5 nm below", "top edge",
        "5 nm above"])
def test_poly_contact_on_poly(base, x, y, passes):
    base["POLY"].append(("box", "C", 1.50, 1.55, 1.75, 1.95))
    base["POLY_CONTACTS"].append(("C", x, y))
    check(base, passes, "no GatPoly of net C under the contact")


# The pad reaches 0.07 um past its contact and is held 0.07 um from Activ, so
# the contact keeps the 0.14 um to Activ without a test of its own.
@pytest.mark.parametrize("y, passes, match", [
    (1.66, True, None), (1.655, False, "0.065 um from Activ of band nl"),
    (1.84, True, None), (1.845, False, "0.065 um from Activ of band pl"),
    (0.37, True, None), (0.365, False, "0.065 um from a tap"),
], ids=["above nl", "above nl 5 nm close", "below pl", "below pl 5 nm close", "above tap",
        "above tap 5 nm close"])
def test_poly_contact_to_activ(base, y, passes, match):
    base["POLY_CONTACTS"][0] = ("A", 0.96, y, -0.155)
    drawing = check(base, passes, match and f"GatPoly of net A .* {match}")
    if drawing:
        centre = round(y * 1000)
        cut = (725, centre - 80, 885, centre + 80)
        assert cut in drawing.shapes["Cont"]
        nearest = min(layout.box_distance(cut, box) for box in drawing.shapes["Activ"])
        assert nearest == POLY_CONT_ACTIV_SPACE


# The base contact of net A is centred at x = 0.805. A shift of 0.185 puts the
# added one 0.34 um to its right, which leaves 0.18 um between the cuts.
@pytest.mark.parametrize("order", ["added after", "added before"])
@pytest.mark.parametrize("shift, passes", [(0.185, True), (0.18, False)], ids=["0.18 apart", "0.175 apart"])
def test_poly_contact_spacing(base, order, shift, passes):
    added = ("A", 0.96, 1.75, shift)
    if order == "added after":
        base["POLY_CONTACTS"].append(added)
    else:
        base["POLY_CONTACTS"].insert(0, added)
    check(base, passes, r"poly contact of net A at .* is 0.175 um from another contact, less than 0.18 um")


# Through build() a poly contact cannot come nearer than 0.21 um to a diffusion
# or tap contact, because its pad is held off Activ, so these call the check directly.
@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
@pytest.mark.parametrize("gap, passes", [(180, True), (175, False)], ids=["0.18 apart", "0.175 apart"])
def test_poly_contact_to_other_contact(side, gap, passes):
    contacts = layout.read_poly_contacts([("A", 1.00, 1.50)], [((935, 1000, 1065, 2000), "A")])
    step = T.CONT + gap
    dx, dy = {"left": (-step, 0), "right": (step, 0), "below": (0, -step), "above": (0, step)}[side]
    far = (160, -80, 320, 80)
    near = (920 + dx, 1420 + dy, 1080 + dx, 1580 + dy)
    if passes:
        layout.check_poly_contacts(contacts, [far, near])
        return
    with pytest.raises(RecipeError, match=rf"poly contact of net A at \(1, 1.5\) is {um(gap)} um from another"):
        layout.check_poly_contacts(contacts, [far, near])


# ----------------------------------------------------------------------------
# Row crossings and well taps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("activ_side", ["left", "right"])
@pytest.mark.parametrize("gap, passes", [(CROSSING_CLEARANCE, True), (CROSSING_CLEARANCE - 5, False)],
                         ids=["at clearance", "5 nm closer"])
def test_row_crossing_clearance(base, activ_side, gap, passes):
    assert T.WELL_TAP == (3630, 3930)
    left, _, right, _ = layout.Island(0, island_in(base, "pl")).box
    half = T.GATE_LENGTH // 2
    x = right + gap + half if activ_side == "left" else left - gap - half
    base["POLY"].append(("column", "C", um(x), 2.00, 5.56))
    check(base, passes, rf"row crossing of net C .* {um(gap)} um from Activ of band pl")


@pytest.mark.parametrize("crossings, contacted", [((0.48,), 2), ((0.48, 1.68), 1)],
                         ids=["needed count", "one short"])
def test_well_tap_contacts(base, crossings, contacted):
    needed = (base["SITES"] + 1) // 2
    base["POLY"] += [("column", "C", x, 3.40, 4.16) for x in crossings]
    drawing = check(base, contacted >= needed, rf"only {contacted} contacted well taps .* needs {needed}")
    if drawing:
        centre = sum(T.WELL_TAP) // 2
        assert sum((y0 + y1) // 2 == centre for _, y0, _, y1 in drawing.shapes["Cont"]) == contacted


@pytest.mark.parametrize("edge", ["left", "right"])
@pytest.mark.parametrize("gap, passes", [(CROSSING_CLEARANCE, True), (CROSSING_CLEARANCE - 5, False)],
                         ids=["at clearance", "5 nm closer"])
def test_crossing_beside_cell_edge(base, edge, gap, passes):
    half = T.GATE_LENGTH // 2
    x = gap + half if edge == "left" else base["SITES"] * T.SITE_WIDTH - gap - half
    base["POLY"].append(("column", "C", um(x), 3.40, 4.16))
    check(base, passes, rf"GatPoly of net C .* is {um(gap)} um from the cell edge beside the well tap")


# well tap 3.63 to 3.93, so the edge rule holds GatPoly reaching into 3.56 to 4.00
@pytest.mark.parametrize("low, high, passes", [
    (3.20, 3.56, True), (3.20, 3.565, False), (4.00, 4.36, True), (3.995, 4.36, False),
], ids=["ends 0.07 below", "ends 0.065 below", "starts 0.07 above", "starts 0.065 above"])
def test_cell_edge_rule_band(base, low, high, passes):
    base["POLY"].append(("column", "C", 0.065, low, high))
    check(base, passes, "GatPoly of net C .* is 0 um from the cell edge beside the well tap")


# A well tap contact needs 0.07 um of Activ around it, so the clearance cut of a
# crossing at 0.435 ends at 0.57, exactly 0.15 left of the contact at 0.72.
@pytest.mark.parametrize("crossing, contacted", [(0.435, 3), (0.44, 2), (1.485, 3), (1.48, 2)],
                         ids=["left at enclosure", "left 5 nm in", "right at enclosure", "right 5 nm in"])
def test_well_tap_contact_enclosure(base, crossing, contacted):
    base["POLY"].append(("column", "C", crossing, 3.40, 4.16))
    drawing = layout.build(base)
    centre = sum(T.WELL_TAP) // 2
    assert sum((y0 + y1) // 2 == centre for _, y0, _, y1 in drawing.shapes["Cont"]) == contacted


# Crossings at 1.90 and 2.58 leave a piece 0.41 um wide between their
# clearances, the least that holds the Act.d area at the tap height.
@pytest.mark.parametrize("order", ["left first", "right first"])
@pytest.mark.parametrize("second, middle", [(2.58, [(2035, 2445)]), (2.575, [])],
                         ids=["0.41 piece", "0.405 piece"])
def test_well_tap_sliver(base, order, second, middle):
    base["SITES"] = 6
    crossings = [("column", "C", 1.90, 3.40, 4.16), ("column", "D", second, 3.40, 4.16)]
    if order == "right first":
        crossings.reverse()
    base["POLY"] += crossings
    drawing = layout.build(base)
    low, high = T.WELL_TAP
    pieces = sorted((x0, x1) for x0, y0, x1, y1 in drawing.shapes["Activ"] if (y0, y1) == (low, high))
    assert pieces == [(0, 1765)] + middle


# ----------------------------------------------------------------------------
# Metal1
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entry, passes", [
    (("box", "Q", 0.00, 3.00, 0.16, 3.30), True),
    (("box", "Q", -0.005, 3.00, 0.155, 3.30), False),
    (("box", "Q", 1.76, 3.00, 1.92, 3.30), True),
    (("box", "Q", 1.765, 3.00, 1.925, 3.30), False),
    (("box", "Q", 1.00, 0.00, 1.30, 0.16), True),
    (("box", "Q", 1.00, -0.005, 1.30, 0.155), False),
    (("box", "Q", 1.00, 7.40, 1.30, 7.56), True),
    (("box", "Q", 1.00, 7.405, 1.30, 7.565), False),
    (("box", "Q", 0.16, 3.30, 0.00, 3.00), True),
    (("box", "Q", 0.155, 3.30, -0.005, 3.00), False),
    (("path", "Q", 0.16, [(0.08, 3.00), (0.50, 3.00)]), True),
    (("path", "Q", 0.16, [(0.075, 3.00), (0.50, 3.00)]), False),
    (("path", "Q", 0.16, [(0.50, 3.00), (0.075, 3.00)]), False),
    (("path", "Q", 0.16, [(1.40, 3.00), (1.84, 3.00)]), True),
    (("path", "Q", 0.16, [(1.40, 3.00), (1.845, 3.00)]), False),
    (("path", "Q", 0.16, [(1.50, 0.08), (1.50, 0.50)]), True),
    (("path", "Q", 0.16, [(1.50, 0.50), (1.50, 0.075)]), False),
    (("path", "Q", 0.16, [(1.50, 7.00), (1.50, 7.48)]), True),
    (("path", "Q", 0.16, [(1.50, 7.00), (1.50, 7.485)]), False),
], ids=["box left edge", "box 5 nm left", "box right edge", "box 5 nm right", "box bottom edge",
        "box 5 nm below", "box top edge", "box 5 nm above", "box reversed at edge", "box reversed 5 nm left",
        "path left edge", "path 5 nm left", "path reversed 5 nm left", "path right edge", "path 5 nm right",
        "path bottom edge", "path 5 nm below", "path top edge", "path 5 nm above"])
def test_metal1_in_cell(base, entry, passes):
    base["METAL1"].append(entry)
    check(base, passes, "Metal1 of net Q .* leaves the cell")


@pytest.mark.parametrize("entry, passes", [
    (("box", "Q", 1.00, 3.00, 1.16, 3.50), True),
    (("box", "Q", 1.00, 3.00, 1.155, 3.50), False),
    (("box", "Q", 1.00, 3.00, 1.50, 3.16), True),
    (("box", "Q", 1.00, 3.00, 1.50, 3.155), False),
    (("box", "Q", 1.155, 3.50, 1.00, 3.00), False),
    (("box", "Q", 1.00, 3.00, 1.00, 3.50), False),
    (("path", "Q", 0.16, [(1.00, 3.00), (1.50, 3.00)]), True),
    (("path", "Q", 0.15, [(1.00, 3.00), (1.50, 3.00)]), False),
    (("path", "Q", 0, [(1.00, 3.00), (1.50, 3.00)]), False),
], ids=["box 0.16 wide", "box 0.155 wide", "box 0.16 tall", "box 0.155 tall", "box reversed 0.155 wide",
        "empty box", "path 0.16", "path 0.15", "path 0"])
def test_metal1_width(base, entry, passes):
    base["METAL1"].append(entry)
    check(base, passes, "METAL1 6: .* narrower than 0.16 um")


@pytest.mark.parametrize("entry", [(), [], None, 7], ids=["empty tuple", "empty list", "None", "number"])
def test_metal1_entry_not_a_tuple(base, entry):
    base["METAL1"].append(entry)
    with pytest.raises(RecipeError, match="METAL1 6: expected a tuple"):
        layout.build(base)


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("short_x, short_y, passes, match",
                         [(0, 0, True, None), (5, 0, False, "0.705 um long"), (0, 5, False, "0.255 um tall")],
                         ids=["minimum", "5 nm short", "5 nm low"])
def test_pin_size(base, short_x, short_y, passes, match):
    x0, y0 = 200, 1620
    base["PINS"]["A"] = (um(x0), um(y0), um(x0 + PIN_LENGTH - short_x), um(y0 + PIN_HEIGHT - short_y))
    check(base, passes, match)


PIN_PLACES = {"left": (0, 3000), "right": (1920 - PIN_LENGTH, 3000), "bottom": (1000, 0),
              "top": (1000, 7560 - PIN_HEIGHT)}
OUTWARD = {"left": (-5, 0), "right": (5, 0), "bottom": (0, -5), "top": (0, 5)}


@pytest.mark.parametrize("side", list(PIN_PLACES))
@pytest.mark.parametrize("passes", [True, False], ids=["at edge", "5 nm out"])
def test_pin_in_cell(base, side, passes):
    x0, y0 = PIN_PLACES[side]
    if not passes:
        x0, y0 = x0 + OUTWARD[side][0], y0 + OUTWARD[side][1]
    base["PINS"]["Q"] = (um(x0), um(y0), um(x0 + PIN_LENGTH), um(y0 + PIN_HEIGHT))
    check(base, passes, "pin of net Q .* leaves the cell")


@pytest.mark.parametrize("bar, passes", [
    ((0.91, 1.62, 0.20, 1.88), True),
    ((0.20, 1.88, 0.91, 1.62), True),
    ((0.91, 1.88, 0.20, 1.62), True),
    ((0.705, 1.88, -0.005, 1.62), False),
], ids=["x reversed", "y reversed", "both reversed", "reversed 5 nm left"])
def test_pin_corners_in_any_order(base, bar, passes):
    base["PINS"]["A"] = bar
    drawing = check(base, passes, "pin of net A .* leaves the cell")
    if drawing:
        assert (200, 1620, 910, 1880) in drawing.shapes["Metal1.pin"]


# pin A is 0.20 to 0.91 by 1.62 to 1.88
@pytest.mark.parametrize("order", ["A first", "Y first"])
@pytest.mark.parametrize("bar, passes", [
    ((1.09, 1.62, 1.80, 1.88), True),
    ((1.085, 1.62, 1.795, 1.88), False),
    ((0.91, 1.62, 1.62, 1.88), False),
    ((0.80, 1.62, 1.51, 1.88), False),
    ((0.20, 2.06, 0.91, 2.32), True),
    ((0.20, 2.055, 0.91, 2.315), False),
    ((1.04, 2.01, 1.75, 2.27), True),
    ((1.035, 2.005, 1.745, 2.265), False),
], ids=["0.18 beside", "0.175 beside", "touching", "overlapping", "0.18 above", "0.175 above",
        "0.184 corner to corner", "0.177 corner to corner"])
def test_pin_spacing(base, order, bar, passes):
    pins = base["PINS"]
    first, second = ("A", "Y") if order == "A first" else ("Y", "A")
    bars = {"A": pins["A"], "Y": bar}
    base["PINS"] = {first: bars[first], second: bars[second], "B": pins["B"], "Z": pins["Z"]}
    check(base, passes, rf"pins {first} and {second} are .* um apart, less than 0.18 um")


# ----------------------------------------------------------------------------
# Broken recipes
# ----------------------------------------------------------------------------

def test_syntax_error():
    with pytest.raises(RecipeError, match="SyntaxError"):
        layout.load_recipe(CASES / "syntax_error" / "layout.py")


def test_missing_recipe(tmp_path):
    with pytest.raises(RecipeError, match="no such recipe"):
        layout.load_recipe(tmp_path / "layout.py")


def test_missing_pins():
    with pytest.raises(RecipeError, match="missing PINS"):
        layout.load_recipe(CASES / "no_pins" / "layout.py")


def test_cli_refuses_syntax_error(tmp_path, capsys):
    recipe = CASES / "syntax_error" / "layout.py"
    assert layout.main(["--out", str(tmp_path), str(recipe)]) == 1
    assert "SyntaxError" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_cli_refuses_folder_without_recipe(tmp_path):
    folder = tmp_path / "exs_empty"
    folder.mkdir()
    out = tmp_path / "gds"
    result = subprocess.run([sys.executable, "-m", "exsumma.layout", "--out", str(out), str(MIRROR.parent),
                             str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert f"{folder}: cell folder has no layout.py" in result.stderr
    assert not out.exists()


def test_cli_refuses_same_cell_twice(tmp_path):
    result = subprocess.run([sys.executable, "-m", "exsumma.layout", "--out", str(tmp_path), str(MIRROR.parent),
                             str(MIRROR)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert f"cell exs_fa_mirror_1 is already drawn from {MIRROR.parent}" in result.stderr
    assert not list(tmp_path.iterdir())


def test_cli_builds_folders_and_files(tmp_path):
    # a separate process, because gdsfactory refuses a second cell of the same name
    result = subprocess.run([sys.executable, "-m", "exsumma.layout", "--out", str(tmp_path), str(MIRROR.parent),
                             str(BASE)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["exs_fa_mirror_1.gds", "inverter_pair.gds"]


@pytest.mark.parametrize("keys, value", [
    pytest.param(("ISLANDS", 0, "width"), "0.72", id="width as text"),
    pytest.param(("ISLANDS", 0, "gates"), "A", id="gates as text"),
    pytest.param(("ISLANDS", 0, "gates"), [(0.96,)], id="gate without net"),
    pytest.param(("SITES",), "4", id="sites as text"),
    pytest.param(("POLY",), ("column", "A", 0.96, 0.30, 3.48), id="poly not a list"),
    pytest.param(("PINS", "A"), (0.20, 1.62), id="pin with two values"),
    pytest.param(("ISLANDS", 0, "band"), ["nl"], id="band as list"),
    pytest.param(("ISLANDS", 0, 1), "nl", id="island key not text"),
    pytest.param(("METAL1", 2), ("path", "Y", 0.16, [(1.215, 1.00), (1.215,)]), id="path point without y"),
    pytest.param(("ISLANDS", 0, "bottom"), 1e306, id="huge bottom"),
    pytest.param(("NAME",), "../inverter_pair", id="name with a path"),
    pytest.param(("METAL1", 2), ("path", "Y", 0.16, [(1.215, 1.00)]), id="path with one point"),
    pytest.param(("METAL1", 2), ("path", "Y", 0.16, [(1.215, 1.00), (1.30, 2.60)]), id="diagonal path"),
    pytest.param(("POLY_CONTACTS", 0), ("A", 0.96), id="poly contact without y"),
    pytest.param(("POLY_CONTACTS", 0), ("A", 0.96, 1.75, -0.155, "x"), id="poly contact turned x"),
])
def test_garbled_value(base, keys, value):
    set_value(base, keys, value)
    with pytest.raises(RecipeError):
        layout.build(base)


# ----------------------------------------------------------------------------
# Recipe faults the generator refuses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("extension", [-0.005, -0.05])
def test_negative_island_extension(base, side, extension):
    island_in(base, "nl")[side] = extension
    with pytest.raises(RecipeError, match=f"{side} extension .* is negative"):
        layout.build(base)


def odd_gate_pitch(recipe):
    island_in(recipe, "nl").update(gates=[(0.96, "A"), (1.475, "A")], diffusion=["VSS", "Y", "VSS"])
    recipe["POLY"].append(("column", "A", 1.475, 0.30, 1.62))


def odd_path_width(recipe):
    recipe["METAL1"][2] = ("path", "Y", 0.165, [(1.215, 1.00), (1.215, 2.60)])


def test_base_shapes_on_grid(base):
    drawing = layout.build(base)
    off_grid = [box for boxes in drawing.shapes.values() for box in boxes
                if any(value % T.DRAW_GRID for value in box)]
    assert off_grid == []


@pytest.mark.parametrize("change", [odd_gate_pitch, odd_path_width], ids=["gates 0.515 apart", "path 0.165 wide"])
def test_off_grid_shape_refused(base, change):
    change(base)
    with pytest.raises(RecipeError, match="grid"):
        layout.build(base)


def pin_past_cell(recipe):
    recipe["PINS"]["Z"] = (1.40, 5.68, 2.11, 5.94)


def poly_past_cell(recipe):
    recipe["POLY"].append(("column", "C", 1.90, 1.60, 1.90))


@pytest.mark.parametrize("change", [pin_past_cell, poly_past_cell], ids=["pin", "GatPoly"])
def test_shape_outside_cell(base, change):
    change(base)
    with pytest.raises(RecipeError):
        layout.build(base)


@pytest.mark.parametrize("order", ["added last", "added first"])
@pytest.mark.parametrize("gate, passes", [(1.98, True), (1.975, False)], ids=["0.21 apart", "0.205 apart"])
def test_island_spacing(base, order, gate, passes):
    base["SITES"] = 6
    added = dict(band="nl", bottom=0.72, width=0.72, gates=[(gate, "C")], diffusion=["W", "X"])
    base["ISLANDS"].insert(len(base["ISLANDS"]) if order == "added last" else 0, added)
    base["POLY"].append(("column", "C", gate, 0.54, 1.62))
    check(base, passes, "islands in bands nl and nl")


@pytest.mark.parametrize("order", ["added last", "added first"])
@pytest.mark.parametrize("left, passes", [(1.205, True), (1.20, False)], ids=["0.18 apart", "0.175 apart"])
def test_poly_spacing_between_nets(base, order, left, passes):
    added = ("box", "C", left, 7.05, left + 0.13, 7.26)
    base["POLY"].insert(len(base["POLY"]) if order == "added last" else 0, added)
    check(base, passes, "GatPoly of nets [BC] and [BC] at .* is 0.175 um apart")


def test_overlapping_islands(base):
    base["SITES"] = 6
    base["ISLANDS"].append(dict(band="nl", bottom=0.72, width=0.72, gates=[(1.62, "C")], diffusion=["W", "X"]))
    base["POLY"].append(("column", "C", 1.62, 0.54, 1.62))
    with pytest.raises(RecipeError):
        layout.build(base)


# ----------------------------------------------------------------------------
# Template against the specification
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def mirror_gds(tmp_path_factory):
    import klayout.db as db

    drawing = layout.build(layout.load_recipe(MIRROR))
    path = layout.write_gds(drawing, tmp_path_factory.mktemp("gds") / f"{drawing.name}.gds")

    gds = db.Layout()
    gds.read(str(path))
    cell = gds.top_cell()
    cell.flatten(True)
    boxes, labels = {}, []
    for index in gds.layer_indexes():
        info = gds.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                labels.append(((info.layer, info.datatype), text.string,
                               round(text.x * 1000), round(text.y * 1000)))
            else:
                box = shape.dbbox()
                boxes.setdefault((info.layer, info.datatype), []).append(
                    tuple(round(value * 1000) for value in (box.left, box.bottom, box.right, box.top)))
    return dict(name=cell.name, width=drawing.width, boxes=boxes, labels=labels)


def row_box(row, width):
    x0, x1 = spec_span(row["x (um)"], width)
    y0, y1 = spec_span(row["y (um)"], width)
    return x0, y0, x1, y1


def test_shape_table_complete():
    assert set(TEMPLATE_SHAPES) <= set(SHAPE_ROWS)


@pytest.mark.parametrize("shape", sorted(SHAPE_ROWS))
def test_template_shape(mirror_gds, shape):
    row = SHAPE_ROWS[shape]
    width = mirror_gds["width"]
    x0, y0, x1, y1 = row_box(row, width)
    found = mirror_gds["boxes"].get(spec_layer(row["Layer"]), [])
    if shape != "Well tap":
        assert (x0, y0, x1, y1) in found
        return

    # well tap pieces between row crossings
    pieces = sorted(box for box in found if box[1] < y1 and box[3] > y0)
    assert pieces
    assert all(box[1] == y0 and box[3] == y1 and x0 <= box[0] < box[2] <= x1 for box in pieces)
    assert pieces[0][0] == x0 and max(box[2] for box in pieces) == x1


def test_cell_name(mirror_gds):
    assert mirror_gds["name"] == "exs_fa_mirror_1"


@pytest.mark.parametrize("rail", ["VSS rail, lower", "VSS rail, upper", "VDD rail"])
def test_rail_label(mirror_gds, rail):
    x0, y0, x1, y1 = row_box(SHAPE_ROWS[rail], mirror_gds["width"])
    net = rail.split()[0]
    assert any(layer == (8, 25) and text == net and x0 <= x <= x1 and y0 <= y <= y1
               for layer, text, x, y in mirror_gds["labels"])


@pytest.mark.parametrize("pin", SIGNAL_PINS)
def test_pin_label(mirror_gds, pin):
    pins = mirror_gds["boxes"][(8, 2)]
    assert any(layer == (8, 25) and text == pin
               and any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in pins)
               for layer, text, x, y in mirror_gds["labels"])


# ----------------------------------------------------------------------------
# Contact strip styles
# ----------------------------------------------------------------------------

def strip_at(drawing, x, low, high):
    return [box for box in drawing.shapes["Metal1"]
            if box[0] + box[2] == 2 * x and low <= box[1] and box[3] <= high]


@pytest.mark.parametrize("style, width, reach", [("v", 160, 50), ("h", 260, 0)])
def test_contact_strip_style(base, style, width, reach):
    island_in(base, "nl")["diffusion"] = [("VSS", 0.79, 0.95, style), "Y"]
    drawing = layout.build(base)
    strips = strip_at(drawing, 705, 720, 1440)
    assert len(strips) == 1
    x0, y0, x1, y1 = strips[0]
    assert (x1 - x0, y0, y1) == (width, 790 - reach, 950 + reach)


def test_unknown_strip_style(base):
    island_in(base, "nl")["diffusion"] = [("VSS", 0.79, 0.95, "x"), "Y"]
    with pytest.raises(RecipeError, match="style"):
        layout.build(base)


# ----------------------------------------------------------------------------
# Sign-off of a narrow cell
# ----------------------------------------------------------------------------

PROBE = CASES / "layout" / "narrow_probe"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def test_narrow_probe_signoff(tmp_path):
    missing = [tool for tool in ("magic", "signoff") if not shutil.which(tool)]
    assert not missing, f"this test runs {' and '.join(missing)}, which must be on PATH"

    # GDS from the generator, LEF as the Makefile writes it
    drawing = layout.build(layout.load_recipe(PROBE))
    gds = layout.write_gds(drawing, tmp_path / f"{drawing.name}.gds")
    lef = tmp_path / f"{drawing.name}.lef"
    env = dict(os.environ, CELL=drawing.name, GDS=str(gds), CDL=str(PROBE / f"{drawing.name}.cdl"), LEF=str(lef))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "lef/write_lef.tcl"],
                          cwd=ROOT, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and lef.is_file(), done.stdout + done.stderr

    # A report left by an earlier run must not stand in for this one.
    report = ROOT / "build" / "signoff" / drawing.name / "report.json"
    report.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "run", str(PROBE.relative_to(ROOT) / "signoff.toml"), "--only", "drc,lvs",
                           "-D", f"out={tmp_path}"], cwd=ROOT, capture_output=True, text=True, timeout=1200)
    assert done.returncode == 0, done.stdout + done.stderr
    assert report.is_file(), f"signoff wrote no {report}\n{done.stdout}"

    checks = json.loads(report.read_text())["checks"]
    for name in ("drc", "lvs"):
        assert name in checks, f"{report} has no {name} check"
        items = checks[name]["items"]
        assert checks[name]["status"] == "pass" and items, checks[name]
        assert all(item["status"] == "pass" for item in items), items
    assert any(item["text"].startswith("6 devices") for item in checks["lvs"]["items"]), checks["lvs"]["items"]
