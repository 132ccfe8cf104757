# ----------------------------------------------------------------------------
# test_mirror.py  mirror recipe over its width range
# ----------------------------------------------------------------------------

import itertools
from dataclasses import replace

import pytest

from exsumma import layout, mirror
from exsumma import template as T
from exsumma.mirror import LIMITS, SizeError, Sizes

FIRST = Sizes(carry_n=720, carry_p=920, co_fingers=1, sum_n=640, sum_p=740, s_n=720, s_p=920, s_fingers=1)

# sites by (CO fingers, S fingers)
SITES = {(1, 1): 10, (2, 1): 11, (1, 2): 11, (2, 2): 12}
PINS = {"A", "B", "CI", "CO", "S", "VDD", "VSS"}


def gates(drawing_recipe, band):
    return sum(len(island["gates"]) for island in drawing_recipe["ISLANDS"] if island["band"] == band)


def drawn_widths(drawing):
    """Heights of the drawn device islands by band, taps left out."""
    taps = set(T.SUBSTRATE_TAPS) | {T.WELL_TAP}
    widths = {band: [] for band in T.BANDS}
    for x0, y0, x1, y1 in drawing.shapes["Activ"]:
        if (y0, y1) in taps:
            continue
        band = next(name for name, spec in T.BANDS.items() if spec["y"][0] <= y0 < y1 <= spec["y"][1])
        widths[band].append(y1 - y0)
    return {band: sorted(values) for band, values in widths.items()}


def check_drawn(sizes):
    drawing = layout.build(mirror.recipe("exs_fa_probe", sizes))
    assert drawing.name == "exs_fa_probe"
    assert drawing.width == SITES[sizes.co_fingers, sizes.s_fingers] * 480
    assert drawn_widths(drawing) == {
        "nl": sorted([sizes.carry_n, sizes.s_n]),
        "pl": sorted([sizes.carry_p, sizes.s_p]),
        "pu": [sizes.sum_p],
        "nu": [sizes.sum_n],
    }
    assert {text for text, _, _ in drawing.labels} == PINS


# ----------------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(LIMITS))
@pytest.mark.parametrize("end", [0, 1])
def test_every_bound_draws(name, end):
    check_drawn(replace(FIRST, **{name: LIMITS[name][end]}))


@pytest.mark.parametrize("name", sorted(LIMITS))
@pytest.mark.parametrize("end, step", [(0, -10), (1, 10)])
def test_just_past_every_bound_refused(name, end, step):
    with pytest.raises(SizeError, match=name):
        mirror.recipe("exs_fa_probe", replace(FIRST, **{name: LIMITS[name][end] + step}))


# widths that failed DRC before the range was narrowed (M1.e and M1.b)
@pytest.mark.parametrize("name, width", [("carry_p", 970), ("sum_p", 790)])
def test_widths_that_failed_drc_refused(name, width):
    with pytest.raises(SizeError, match=f"{name} = {width} nm"):
        mirror.recipe("exs_fa_probe", replace(FIRST, **{name: width}))


@pytest.mark.parametrize("name", ["carry_p", "sum_n"])
def test_width_off_the_grid_refused(name):
    with pytest.raises(SizeError, match=name):
        mirror.recipe("exs_fa_probe", replace(FIRST, **{name: getattr(FIRST, name) + 5}))


@pytest.mark.parametrize("name", ["co_fingers", "s_fingers"])
@pytest.mark.parametrize("count", [0, 3])
def test_fingers_outside_one_or_two_refused(name, count):
    with pytest.raises(SizeError, match=name):
        mirror.recipe("exs_fa_probe", replace(FIRST, **{name: count}))


@pytest.mark.parametrize("co_fingers, s_fingers", list(itertools.product((1, 2), (1, 2))))
def test_corners_of_the_range_draw(co_fingers, s_fingers):
    for carry_p, sum_n, sum_p, s_n, s_p in itertools.product(
            LIMITS["carry_p"], LIMITS["sum_n"], LIMITS["sum_p"], LIMITS["s_n"], LIMITS["s_p"]):
        check_drawn(Sizes(720, carry_p, co_fingers, sum_n, sum_p, s_n, s_p, s_fingers))


# ----------------------------------------------------------------------------
# Folding and area
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("co_fingers, s_fingers, sites", [(1, 1, 10), (2, 1, 11), (1, 2, 11), (2, 2, 12)])
def test_sites(co_fingers, s_fingers, sites):
    sizes = replace(FIRST, co_fingers=co_fingers, s_fingers=s_fingers)
    assert mirror.sites(sizes) == sites
    assert layout.build(mirror.recipe("exs_fa_probe", sizes)).width == sites * 480


def test_folding_adds_one_gate_per_finger():
    single = mirror.recipe("exs_fa_probe", FIRST)
    folded = mirror.recipe("exs_fa_probe", replace(FIRST, co_fingers=2, s_fingers=2))
    for band in ("nl", "pl"):
        assert gates(folded, band) == gates(single, band) + 2
    for band in ("pu", "nu"):
        assert gates(folded, band) == gates(single, band)


def test_island_widths_follow_the_sizes():
    sizes = Sizes(720, 930, 1, 300, 400, 480, 1240, 1)
    widths = {(island["band"], island["gates"][0][1]): island["width"]
              for island in mirror.recipe("exs_fa_probe", sizes)["ISLANDS"]}
    assert widths == {("nl", "CO_N"): 0.72, ("pl", "CO_N"): 0.93, ("nl", "S_N"): 0.48, ("pl", "S_N"): 1.24,
                      ("pu", "CO_N"): 0.4, ("nu", "CO_N"): 0.3}
