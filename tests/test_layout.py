# ----------------------------------------------------------------------------
# test_layout.py  generator limits and template checks
# ----------------------------------------------------------------------------

import copy
import re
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
])
def test_garbled_value(base, keys, value):
    set_value(base, keys, value)
    with pytest.raises(RecipeError):
        layout.build(base)


# ----------------------------------------------------------------------------
# Recipe faults the generator refuses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["left", "right"])
def test_negative_island_extension(base, side):
    island_in(base, "nl")[side] = -0.05
    with pytest.raises(RecipeError):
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


@pytest.mark.parametrize("gate, passes", [(1.98, True), (1.975, False)], ids=["0.21 apart", "0.205 apart"])
def test_island_spacing(base, gate, passes):
    base["SITES"] = 6
    base["ISLANDS"].append(dict(band="nl", bottom=0.72, width=0.72, gates=[(gate, "C")], diffusion=["W", "X"]))
    base["POLY"].append(("column", "C", gate, 0.54, 1.62))
    check(base, passes, "islands in bands nl and nl")


@pytest.mark.parametrize("left, passes", [(1.205, True), (1.20, False)], ids=["0.18 apart", "0.175 apart"])
def test_poly_spacing_between_nets(base, left, passes):
    base["POLY"].append(("box", "C", left, 7.05, left + 0.13, 7.26))
    check(base, passes, "GatPoly of nets B and C")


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
