# ----------------------------------------------------------------------------
# layout.py  draw a double-height cell from its recipe
# ----------------------------------------------------------------------------

import argparse
import math
import runpy
import sys
from pathlib import Path

from exsumma import template as T

LAYERS = {
    "Activ":       "Activdrawing",
    "GatPoly":     "GatPolydrawing",
    "Cont":        "Contdrawing",
    "Metal1":      "Metal1drawing",
    "Metal1.pin":  "Metal1pin",
    "Metal1.text": "Metal1text",
    "pSD":         "pSDdrawing",
    "NWell":       "NWelldrawing",
    "prBoundary":  "prBoundaryboundary",
}

RAIL_NETS = ("VDD", "VSS")


class RecipeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Recipe values
# ----------------------------------------------------------------------------

def to_nm(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecipeError(f"{what}: {value!r} is not a number")
    if not math.isfinite(value) or abs(value) > T.MAX_COORDINATE_UM:
        raise RecipeError(f"{what}: {value!r} is not a coordinate within {T.MAX_COORDINATE_UM} um")
    exact = value * 1000
    result = round(exact)
    if abs(exact - result) > 1e-6 or result % T.DRAW_GRID:
        raise RecipeError(f"{what}: {value} um is off the {T.DRAW_GRID} nm grid")
    return result


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def net_name(value, what):
    if not isinstance(value, str) or not value or not value.replace("_", "").isalnum():
        raise RecipeError(f"{what}: {value!r} is not a net name")
    return value


def box_distance(a, b):
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def load_recipe(path):
    path = Path(path)
    if path.is_dir():
        folder, path = path, path / "layout.py"
        if not path.is_file():
            raise RecipeError(f"{folder}: cell folder has no layout.py")
    if not path.is_file():
        raise RecipeError(f"{path}: no such recipe")
    try:
        values = runpy.run_path(str(path))
    except Exception as error:
        raise RecipeError(f"{path}: cannot be read ({type(error).__name__}: {error})") from error
    recipe = {key: values[key] for key in ("SITES", "ISLANDS", "POLY", "POLY_CONTACTS", "METAL1", "PINS")
              if key in values}
    missing = {"SITES", "ISLANDS", "POLY", "PINS"} - set(recipe)
    if missing:
        raise RecipeError(f"{path}: missing {', '.join(sorted(missing))}")
    recipe.setdefault("POLY_CONTACTS", [])
    recipe.setdefault("METAL1", [])
    recipe["NAME"] = values.get("NAME", path.parent.name)
    return recipe


def cell_name(value):
    if not isinstance(value, str) or not value or not (value[0].isalpha() or value[0] == "_") \
            or not value.replace("_", "").isalnum() or not value.isascii():
        raise RecipeError(f"NAME: {value!r} is not a cell name")
    return value


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing:
    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.shapes = {layer: [] for layer in LAYERS}
        self.labels = []

    def add(self, layer, x0, y0, x1, y1):
        self.shapes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, text, x, y):
        self.labels.append((text, x, y))


class Island:
    def __init__(self, index, spec):
        what = f"island {index}"
        if not isinstance(spec, dict):
            raise RecipeError(f"{what}: expected a dict, got {type(spec).__name__}")
        unknown = set(spec) - {"band", "bottom", "width", "gates", "diffusion", "left", "right", "pad"}
        if unknown:
            raise RecipeError(f"{what}: unknown keys {', '.join(sorted(map(repr, unknown)))}")
        for key in ("band", "bottom", "width", "gates", "diffusion"):
            if key not in spec:
                raise RecipeError(f"{what}: missing {key}")

        self.band = spec["band"]
        if not isinstance(self.band, str) or self.band not in T.BANDS:
            raise RecipeError(f"{what}: unknown band {self.band!r} (one of {', '.join(T.BANDS)})")
        what = f"island {index} in band {self.band}"
        band = T.BANDS[self.band]
        self.device = band["device"]
        self.bottom = to_nm(spec["bottom"], f"{what}: bottom")
        self.width = to_nm(spec["width"], f"{what}: width")
        self.top = self.bottom + self.width

        if self.width < T.MIN_WIDTH or self.width % T.WIDTH_GRID:
            raise RecipeError(f"{what}: device width {um(self.width)} um must be a multiple of "
                              f"{um(T.WIDTH_GRID)} um and at least {um(T.MIN_WIDTH)} um")
        if self.width > band["finger"]:
            raise RecipeError(f"{what}: finger of {um(self.width)} um is over the {um(band['finger'])} um "
                              f"cap of band {self.band}; fold the device")
        low, high = band["y"]
        if self.bottom < low or self.top > high:
            raise RecipeError(f"{what}: Activ {um(self.bottom)} to {um(self.top)} lies outside band "
                              f"{self.band} ({um(low)} to {um(high)})")

        gates = spec["gates"]
        if not isinstance(gates, (list, tuple)) or not gates:
            raise RecipeError(f"{what}: gates must be a non-empty list of (x, net)")
        self.gates = []
        for number, gate in enumerate(gates):
            if not isinstance(gate, (list, tuple)) or len(gate) != 2:
                raise RecipeError(f"{what}: gate {number} must be (x, net)")
            self.gates.append((to_nm(gate[0], f"{what}: gate {number} x"),
                               net_name(gate[1], f"{what}: gate {number} net")))
        if any(b[0] <= a[0] for a, b in zip(self.gates, self.gates[1:])):
            raise RecipeError(f"{what}: gates must be listed left to right")

        diffusion = spec["diffusion"]
        if not isinstance(diffusion, (list, tuple)) or len(diffusion) != len(self.gates) + 1:
            raise RecipeError(f"{what}: diffusion must list {len(self.gates) + 1} regions "
                              f"for {len(self.gates)} gates")
        self.regions = [self.region(number, entry, what) for number, entry in enumerate(diffusion)]
        narrowest = T.CONT + 2 * T.CONT_ACTIV_ENCLOSURE
        self.pad = spec.get("pad")
        if self.pad is not None and (not isinstance(self.pad, str) or self.pad not in T.PAD_SIDES):
            raise RecipeError(f"{what}: pad {self.pad!r} must be one of {', '.join(map(repr, T.PAD_SIDES))}")
        if self.pad is not None and self.width >= narrowest:
            raise RecipeError(f"{what}: Activ {um(self.width)} um wide holds a contact, so it takes no pad")
        if self.pad is None and self.width < narrowest and any(net is not None for net, _, _ in self.regions):
            raise RecipeError(f"{what}: Activ {um(self.width)} um wide cannot hold a contact, "
                              f"which needs {um(narrowest)} um; give the island a pad")

        # A pad beside the gate keeps the Gat.d space to its GatPoly, so the
        # end contact sits further out than Cnt.f alone would put it.
        half = T.GATE_LENGTH // 2
        if self.pad is None:
            space, nearest = T.CONT_GATE_SPACE, "the end contact"
            end = space + T.CONT + T.CONT_ACTIV_ENCLOSURE
        else:
            space, nearest = T.POLY_ACTIV_SPACE, "the end pad"
            end = space + T.CONT + 2 * T.CONT_ACTIV_ENCLOSURE
        extension = {side: to_nm(spec.get(side, 0), f"{what}: {side}") for side in ("left", "right")}
        for side, value in extension.items():
            if value < 0:
                raise RecipeError(f"{what}: {side} extension {um(value)} um is negative, which would bring "
                                  f"{nearest} closer than {um(space)} um to the gate")
        self.left = self.gates[0][0] - half - end - extension["left"]
        self.right = self.gates[-1][0] + half + end + extension["right"]
        self.box = (self.left, self.bottom, self.right, self.top)

        for number, (before, after) in enumerate(zip(self.gates, self.gates[1:]), start=1):
            gap = after[0] - before[0] - T.GATE_LENGTH
            contacted = self.regions[number][0] is not None
            need = 2 * T.CONT_GATE_SPACE + T.CONT if contacted else T.POLY_SPACE
            if gap < need:
                raise RecipeError(f"{what}: region {number} between gates at {um(before[0])} and "
                                  f"{um(after[0])} is {um(gap)} um wide, "
                                  f"{'contacted' if contacted else 'plain'} needs {um(need)} um")
            if contacted and (after[0] - before[0]) % (2 * T.DRAW_GRID):
                raise RecipeError(f"{what}: gates at {um(before[0])} and {um(after[0])} centre the contact of "
                                  f"region {number} off the {T.DRAW_GRID} nm grid; move one by "
                                  f"{T.DRAW_GRID} nm")
        for number in (0, len(self.regions) - 1):
            if self.regions[number][0] is None:
                raise RecipeError(f"{what}: end region {number} must be contacted")

        self.pads = {}
        if self.pad is not None:
            for number, (net, _, _) in enumerate(self.regions):
                if net is not None:
                    self.pads[number] = self.pad_box(number, what, band)
        self.boxes = [self.box] + list(self.pads.values())

    def region(self, number, entry, what):
        if entry is None:
            return (None, None, "v")
        if isinstance(entry, str):
            return (net_name(entry, f"{what}: region {number}"), None, "v")
        if isinstance(entry, (list, tuple)) and len(entry) in (3, 4):
            net = net_name(entry[0], f"{what}: region {number}")
            low = to_nm(entry[1], f"{what}: region {number} contact span")
            high = to_nm(entry[2], f"{what}: region {number} contact span")
            style = entry[3] if len(entry) == 4 else "v"
            if style not in ("v", "h"):
                raise RecipeError(f"{what}: region {number} style must be 'v' or 'h'")
            return (net, (low, high), style)
        raise RecipeError(f"{what}: region {number} must be a net, (net, y0, y1[, style]) or None")

    def region_x(self, number):
        half = T.GATE_LENGTH // 2
        outer = T.CONT_ACTIV_ENCLOSURE + T.CONT // 2
        if number == 0:
            return self.left + outer
        if number == len(self.gates):
            return self.right - outer
        before, after = self.gates[number - 1][0], self.gates[number][0]
        return (before + half + after - half) // 2

    def pad_box(self, number, what, band):
        reach = T.CONT // 2 + T.CONT_ACTIV_ENCLOSURE
        x = self.region_x(number)
        rows = self.contacts(number, what)
        if self.pad == "bottom":
            pad = (x - reach, min(self.bottom, rows[0] - T.CONT_ACTIV_ENCLOSURE), x + reach, self.top)
        else:
            pad = (x - reach, self.bottom, x + reach, max(self.top, rows[-1] + T.CONT + T.CONT_ACTIV_ENCLOSURE))

        low, high = band["y"]
        if pad[1] < low or pad[3] > high:
            raise RecipeError(f"{what}: pad of region {number} reaches {um(pad[1])} to {um(pad[3])}, outside "
                              f"band {self.band} ({um(low)} to {um(high)})")

        # gates on both sides of the region
        half = T.GATE_LENGTH // 2
        for gate, _ in self.gates[max(number - 1, 0):number + 1]:
            distance = max(pad[0] - (gate + half), (gate - half) - pad[2])
            if distance < T.POLY_ACTIV_SPACE:
                raise RecipeError(f"{what}: pad of region {number} is {um(distance)} um from the gate at "
                                  f"{um(gate)}, less than {um(T.POLY_ACTIV_SPACE)} um")
        return pad

    def contacts(self, number, what):
        net, span, _ = self.regions[number]
        low, high = self.bottom + T.CONT_ACTIV_ENCLOSURE, self.top - T.CONT_ACTIV_ENCLOSURE

        # a pad reaches out on its own side, up to the band edge
        if self.pad is not None:
            band_low, band_high = T.BANDS[self.band]["y"]
            if self.pad == "bottom":
                low, default = band_low + T.CONT_ACTIV_ENCLOSURE, high - T.CONT
            else:
                high, default = band_high - T.CONT_ACTIV_ENCLOSURE, low
            if span is None:
                return [default]

        if span is not None:
            if span[0] < low or span[1] > high or span[1] - span[0] < T.CONT:
                raise RecipeError(f"{what}: region {number} contact span {um(span[0])} to {um(span[1])} "
                                  f"must lie within {um(low)} to {um(high)} and hold one contact")
            low, high = span
        count = (high - low - T.CONT) // (T.CONT + T.CONT_SPACE) + 1
        used = count * T.CONT + (count - 1) * T.CONT_SPACE
        start = low + (high - low - used) // 2
        start -= start % T.DRAW_GRID
        return [start + k * (T.CONT + T.CONT_SPACE) for k in range(count)]


def recipe_list(recipe, key):
    value = recipe[key]
    if not isinstance(value, (list, tuple)):
        raise RecipeError(f"{key} must be a list")
    return value


def build(recipe):
    name = cell_name(recipe.get("NAME"))
    sites = recipe["SITES"]
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise RecipeError(f"SITES must be a whole number of sites, got {sites!r}")
    width = sites * T.SITE_WIDTH
    drawing = Drawing(name, width)

    islands = [Island(number, spec) for number, spec in enumerate(recipe_list(recipe, "ISLANDS"))]
    for island in islands:
        if island.left < 0 or island.right > width:
            raise RecipeError(f"island in band {island.band}: Activ {um(island.left)} to {um(island.right)} "
                              f"leaves the cell (0 to {um(width)})")
    for number, island in enumerate(islands):
        for other in islands[number + 1:]:
            distance = min(box_distance(box, other_box) for box in island.boxes for other_box in other.boxes)
            if distance < T.ACTIV_SPACE:
                raise RecipeError(f"islands in bands {island.band} and {other.band} are {um(round(distance))} um "
                                  f"apart, less than {um(T.ACTIV_SPACE)} um")

    poly = read_poly(recipe_list(recipe, "POLY"))
    contacts = read_poly_contacts(recipe_list(recipe, "POLY_CONTACTS"), poly)
    all_poly = poly + [(pad, net) for pad, (net, _) in contacts]
    check_outline(all_poly, "GatPoly", width)
    check_poly_nets(all_poly)

    draw_template(drawing, sites)
    taps = draw_well_tap(drawing, sites, all_poly)
    check_poly(islands, all_poly, taps, width)

    for island in islands:
        drawing.add("Activ", *island.box)
        for pad in island.pads.values():
            drawing.add("Activ", *pad)
        what = f"island in band {island.band}"
        for number, (net, _, style) in enumerate(island.regions):
            if net is None:
                continue
            x = island.region_x(number)
            rows = island.contacts(number, what)
            for y in rows:
                drawing.add("Cont", x - T.CONT // 2, y, x + T.CONT // 2, y + T.CONT)
            cover_contacts(drawing, x, rows[0], rows[-1] + T.CONT, style == "h")

    # the Cont layer holds the tap and island contacts at this point
    check_poly_contacts(contacts, drawing.shapes["Cont"])

    for box, _ in poly:
        drawing.add("GatPoly", *box)
    for pad, (_, (x, y, horizontal)) in contacts:
        drawing.add("GatPoly", *pad)
        drawing.add("Cont", x - T.CONT // 2, y - T.CONT // 2, x + T.CONT // 2, y + T.CONT // 2)
        cover_contacts(drawing, x, y - T.CONT // 2, y + T.CONT // 2, horizontal)

    draw_metal1(drawing, recipe_list(recipe, "METAL1"))
    draw_pins(drawing, recipe["PINS"])
    return drawing


def cover_contacts(drawing, x, low, high, horizontal):
    # M1.c1 wants the 0.05 um endcap on two opposite sides: a horizontal cover
    # takes it left and right and ends flush with the contacts at top and bottom
    reach = T.CONT // 2 + T.METAL1_ENDCAP
    if horizontal:
        drawing.add("Metal1", x - reach, low, x + reach, high)
    else:
        drawing.add("Metal1", x - T.CONT // 2, low - T.METAL1_ENDCAP, x + T.CONT // 2, high + T.METAL1_ENDCAP)


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------

def draw_template(drawing, sites):
    width = drawing.width
    drawing.add("prBoundary", 0, 0, width, T.CELL_HEIGHT)

    for low, high in T.VSS_RAILS:
        drawing.add("Metal1", 0, low, width, high)
        drawing.add("Metal1.pin", 0, low, width, high)
        drawing.label("VSS", width // 2, (low + high) // 2)
    low, high = T.VDD_RAIL
    drawing.add("Metal1", 0, low, width, high)
    drawing.add("Metal1.pin", 0, low, width, high)
    drawing.label("VDD", width // 2, (low + high) // 2)

    for (low, high), (implant_low, implant_high) in zip(T.SUBSTRATE_TAPS, T.SUBSTRATE_IMPLANTS):
        drawing.add("Activ", 0, low, width, high)
        drawing.add("pSD", -T.IMPLANT_OVERHANG, implant_low, width + T.IMPLANT_OVERHANG, implant_high)
        centre = (low + high) // 2
        for site in range(sites):
            x = T.TAP_CONT_OFFSET + site * T.TAP_CONT_PITCH
            drawing.add("Cont", x - T.CONT // 2, centre - T.CONT // 2, x + T.CONT // 2, centre + T.CONT // 2)

    drawing.add("NWell", -T.NWELL_OVERHANG, T.NWELL[0], width + T.NWELL_OVERHANG, T.NWELL[1])
    for low, high in T.PMOS_IMPLANTS:
        drawing.add("pSD", -T.IMPLANT_OVERHANG, low, width + T.IMPLANT_OVERHANG, high)


def draw_well_tap(drawing, sites, poly):
    width = drawing.width
    low, high = T.WELL_TAP
    clearance = T.CROSSING_CLEARANCE
    cuts = sorted((box[0] - clearance, box[2] + clearance) for box, _ in poly
                  if box[1] < high + clearance and box[3] > low - clearance)

    pieces, start = [], 0
    for cut_low, cut_high in cuts:
        if cut_low > start:
            pieces.append((start, min(cut_low, width)))
        start = max(start, cut_high)
    if start < width:
        pieces.append((start, width))
    # A sliver between two close crossings is left out. At the 0.30 um tap height
    # the Act.d area needs a piece 0.41 um wide, which also covers Act.a.
    pieces = [(left, right) for left, right in pieces if (right - left) * (high - low) >= T.ACTIV_MIN_AREA]
    for left, right in pieces:
        drawing.add("Activ", left, low, right, high)

    centre = (low + high) // 2
    reach = T.CONT // 2 + T.CONT_ACTIV_ENCLOSURE
    contacted = 0
    for site in range(sites):
        x = T.TAP_CONT_OFFSET + site * T.TAP_CONT_PITCH
        if any(left <= x - reach and x + reach <= right for left, right in pieces):
            drawing.add("Cont", x - T.CONT // 2, centre - T.CONT // 2, x + T.CONT // 2, centre + T.CONT // 2)
            contacted += 1
    needed = (sites + 1) // 2
    if contacted < needed:
        raise RecipeError(f"only {contacted} contacted well taps remain between the row crossings; "
                          f"a {sites}-site cell needs {needed}")
    return [(left, low, right, high) for left, right in pieces]


# ----------------------------------------------------------------------------
# Poly
# ----------------------------------------------------------------------------

def read_poly(entries):
    poly = []
    for number, entry in enumerate(entries):
        what = f"POLY {number}"
        if not isinstance(entry, (list, tuple)) or not entry:
            raise RecipeError(f"{what}: expected a tuple")
        if entry[0] == "column" and len(entry) == 5:
            net = net_name(entry[1], what)
            x = to_nm(entry[2], f"{what}: x")
            y0, y1 = to_nm(entry[3], f"{what}: y0"), to_nm(entry[4], f"{what}: y1")
            box = (x - T.GATE_LENGTH // 2, min(y0, y1), x + T.GATE_LENGTH // 2, max(y0, y1))
        elif entry[0] == "box" and len(entry) == 6:
            net = net_name(entry[1], what)
            values = [to_nm(value, f"{what}: corner") for value in entry[2:]]
            box = (min(values[0], values[2]), min(values[1], values[3]),
                   max(values[0], values[2]), max(values[1], values[3]))
        else:
            raise RecipeError(f"{what}: expected ('column', net, x, y0, y1) or ('box', net, x0, y0, x1, y1)")
        if box[2] - box[0] < T.GATE_LENGTH or box[3] - box[1] < T.GATE_LENGTH:
            raise RecipeError(f"{what}: GatPoly narrower than {um(T.GATE_LENGTH)} um")
        poly.append((box, net))
    return poly


def read_poly_contacts(entries, poly):
    contacts = []
    for number, entry in enumerate(entries):
        what = f"POLY_CONTACTS {number}"
        if not isinstance(entry, (list, tuple)) or len(entry) not in (3, 4, 5):
            raise RecipeError(f"{what}: expected (net, x, y[, dx[, 'h']])")
        net = net_name(entry[0], what)
        x, y = to_nm(entry[1], f"{what}: x"), to_nm(entry[2], f"{what}: y")
        shift = to_nm(entry[3], f"{what}: dx") if len(entry) > 3 else 0
        horizontal = len(entry) > 4 and entry[4] == "h"
        if len(entry) > 4 and entry[4] not in ("h", "v"):
            raise RecipeError(f"{what}: orientation must be 'h' or 'v'")
        if not any(owner == net and box[0] <= x <= box[2] and box[1] <= y <= box[3] for box, owner in poly):
            raise RecipeError(f"{what}: no GatPoly of net {net} under the contact at ({um(x)}, {um(y)})")
        centre = x + shift
        reach = T.CONT // 2 + T.CONT_POLY_ENCLOSURE
        half = T.GATE_LENGTH // 2
        pad = (min(x - half, centre - reach), y - reach, max(x + half, centre + reach), y + reach)
        contacts.append((pad, (net, (centre, y, horizontal))))
    return contacts


def check_poly(islands, poly, taps, width):
    half = T.GATE_LENGTH // 2
    for island in islands:
        for x, net in island.gates:
            need = (x - half, island.bottom - T.POLY_ENDCAP, x + half, island.top + T.POLY_ENDCAP)
            if not any(owner == net and box[0] <= need[0] and box[2] >= need[2]
                       and box[1] <= need[1] and box[3] >= need[3] for box, owner in poly):
                raise RecipeError(f"gate {net} at x = {um(x)} in band {island.band} has no GatPoly column "
                                  f"of its net reaching {um(T.POLY_ENDCAP)} um past the Activ")

    well_low, well_high = T.WELL_TAP
    clearance = T.CROSSING_CLEARANCE
    substrate = [(0, low, width, high) for low, high in T.SUBSTRATE_TAPS]
    for box, net in poly:
        crossing = box[1] < well_high and box[3] > well_low

        # the well tap of the neighbour cell starts at the shared edge
        if box[1] < well_high + clearance and box[3] > well_low - clearance:
            edge = min(box[0], width - box[2])
            if edge < clearance:
                raise RecipeError(f"GatPoly of net {net} at x = {um(box[0])} to {um(box[2])} is {um(edge)} um "
                                  f"from the cell edge beside the well tap, less than {um(clearance)} um")

        for island in islands:
            if overlaps(box, island.box):
                gate = [x for x, owner in island.gates if owner == net and x - half <= box[0] < box[2] <= x + half]
                inside = island.bottom >= box[1] and island.top <= box[3]
                if not gate or not inside:
                    raise RecipeError(f"GatPoly of net {net} at x = {um(box[0])} to {um(box[2])} crosses Activ "
                                      f"of band {island.band} outside a declared gate")
                continue
            distance = min(box_distance(box, activ) for activ in island.boxes)
            if distance < T.POLY_ACTIV_SPACE:
                kind = "row crossing" if crossing else "GatPoly"
                raise RecipeError(f"{kind} of net {net} at x = {um(box[0])} to {um(box[2])} is "
                                  f"{um(round(distance))} um from Activ of band {island.band}, "
                                  f"less than {um(T.POLY_ACTIV_SPACE)} um")
        for tap in substrate + taps:
            distance = box_distance(box, tap)
            if distance < T.POLY_ACTIV_SPACE:
                raise RecipeError(f"GatPoly of net {net} at x = {um(box[0])} to {um(box[2])} is "
                                  f"{um(round(distance))} um from a tap, less than {um(T.POLY_ACTIV_SPACE)} um")


def check_outline(shapes, layer, width):
    for box, net in shapes:
        if box[0] < 0 or box[2] > width or box[1] < 0 or box[3] > T.CELL_HEIGHT:
            raise RecipeError(f"{layer} of net {net} at x = {um(box[0])} to {um(box[2])}, y = {um(box[1])} to "
                              f"{um(box[3])} leaves the cell (0 to {um(width)} by 0 to {um(T.CELL_HEIGHT)})")


def check_poly_nets(poly):
    for number, (box, net) in enumerate(poly):
        for other, other_net in poly[number + 1:]:
            if other_net == net:
                continue
            distance = box_distance(box, other)
            if distance < T.POLY_SPACE:
                raise RecipeError(f"GatPoly of nets {net} and {other_net} at x = {um(box[0])} and "
                                  f"{um(other[0])} is {um(round(distance))} um apart, less than "
                                  f"{um(T.POLY_SPACE)} um")


def check_poly_contacts(contacts, others):
    half = T.CONT // 2
    cuts = [((x - half, y - half, x + half, y + half), net, x, y) for _, (net, (x, y, _)) in contacts]
    for number, (cut, net, x, y) in enumerate(cuts):
        for other in [later[0] for later in cuts[number + 1:]] + list(others):
            distance = box_distance(cut, other)
            if distance < T.CONT_SPACE:
                raise RecipeError(f"poly contact of net {net} at ({um(x)}, {um(y)}) is {um(round(distance))} um "
                                  f"from another contact, less than {um(T.CONT_SPACE)} um")


# ----------------------------------------------------------------------------
# Metal1 and pins
# ----------------------------------------------------------------------------

def draw_metal1(drawing, entries):
    for number, entry in enumerate(entries):
        what = f"METAL1 {number}"
        if not isinstance(entry, (list, tuple)) or not entry:
            raise RecipeError(f"{what}: expected a tuple")
        if entry[0] == "box" and len(entry) == 6:
            net = net_name(entry[1], what)
            x0, y0, x1, y1 = [to_nm(value, f"{what}: corner") for value in entry[2:]]
            box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            if min(box[2] - box[0], box[3] - box[1]) < T.METAL1_MIN_WIDTH:
                raise RecipeError(f"{what}: Metal1 box {um(box[2] - box[0])} by {um(box[3] - box[1])} um is "
                                  f"narrower than {um(T.METAL1_MIN_WIDTH)} um")
            check_outline([(box, net)], "Metal1", drawing.width)
            drawing.add("Metal1", *box)
        elif entry[0] == "path" and len(entry) == 4:
            net = net_name(entry[1], what)
            wire = to_nm(entry[2], f"{what}: width")
            if wire < T.METAL1_MIN_WIDTH:
                raise RecipeError(f"{what}: width {um(wire)} um is narrower than {um(T.METAL1_MIN_WIDTH)} um")
            if wire % (2 * T.DRAW_GRID):
                raise RecipeError(f"{what}: width {um(wire)} um must be a positive multiple of "
                                  f"{um(2 * T.DRAW_GRID)} um, so that its edges stay on the grid")
            points = entry[3]
            if not isinstance(points, (list, tuple)) or len(points) < 2:
                raise RecipeError(f"{what}: a path needs two points or more")
            if any(not isinstance(point, (list, tuple)) or len(point) != 2 for point in points):
                raise RecipeError(f"{what}: every path point must be (x, y)")
            points = [(to_nm(p[0], f"{what}: x"), to_nm(p[1], f"{what}: y")) for p in points]
            half = wire // 2
            for (x0, y0), (x1, y1) in zip(points, points[1:]):
                if x0 != x1 and y0 != y1:
                    raise RecipeError(f"{what}: segment ({um(x0)}, {um(y0)}) to ({um(x1)}, {um(y1)}) "
                                      f"is not Manhattan")
                box = (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
                check_outline([(box, net)], "Metal1", drawing.width)
                drawing.add("Metal1", *box)
        else:
            raise RecipeError(f"{what}: expected ('box', net, x0, y0, x1, y1) or ('path', net, width, points)")


def draw_pins(drawing, pins):
    if not isinstance(pins, dict) or not pins:
        raise RecipeError("PINS must map each signal pin to its Metal1 bar (x0, y0, x1, y1)")
    bars = []
    for name, bar in pins.items():
        net_name(name, "PINS")
        if name in RAIL_NETS:
            raise RecipeError(f"pin {name}: rails are drawn by the template")
        if not isinstance(bar, (list, tuple)) or len(bar) != 4:
            raise RecipeError(f"pin {name}: expected (x0, y0, x1, y1)")
        x0, y0, x1, y1 = [to_nm(value, f"pin {name}") for value in bar]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if y1 - y0 < T.PIN_MIN_HEIGHT:
            raise RecipeError(f"pin {name} is {um(y1 - y0)} um tall, the template needs {um(T.PIN_MIN_HEIGHT)} um")
        if x1 - x0 < T.PIN_MIN_LENGTH:
            raise RecipeError(f"pin {name} is {um(x1 - x0)} um long, the template needs {um(T.PIN_MIN_LENGTH)} um")
        check_outline([((x0, y0, x1, y1), name)], "pin", drawing.width)
        for other, other_bar in bars:
            distance = box_distance((x0, y0, x1, y1), other_bar)
            if distance < T.METAL1_SPACE:
                raise RecipeError(f"pins {other} and {name} are {um(round(distance))} um apart, "
                                  f"less than {um(T.METAL1_SPACE)} um")
        bars.append((name, (x0, y0, x1, y1)))
        drawing.add("Metal1", x0, y0, x1, y1)
        drawing.add("Metal1.pin", x0, y0, x1, y1)
        drawing.label(name, (x0 + x1) // 2, (y0 + y1) // 2)


# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

def write_gds(drawing, path):
    import gdsfactory as gf
    from ihp import LAYER, PDK

    PDK.activate()
    component = gf.Component(drawing.name)
    for layer, boxes in drawing.shapes.items():
        spec = getattr(LAYER, LAYERS[layer])
        for x0, y0, x1, y1 in boxes:
            corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
            component.add_polygon([(x / 1000, y / 1000) for x, y in corners], layer=spec)
    for text, x, y in drawing.labels:
        component.add_label(text, position=(x / 1000, y / 1000), layer=LAYER.Metal1text)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    component.write_gds(str(path), with_metadata=False)

    # gdsfactory keeps every cell name for the life of the process, so the
    # cell is dropped once written, and the same name can be drawn again
    component.delete()
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsumma.layout", description="Draw cells from recipes.")
    parser.add_argument("--out", required=True, help="folder for CELL.gds")
    parser.add_argument("recipes", nargs="+", help="cells/CELL or cells/CELL/layout.py")
    options = parser.parse_args(argv)

    drawings, sources = [], {}
    for recipe_path in options.recipes:
        try:
            drawing = build(load_recipe(recipe_path))
            if drawing.name in sources:
                raise RecipeError(f"cell {drawing.name} is already drawn from {sources[drawing.name]}")
        except RecipeError as error:
            print(f"exsumma.layout: {recipe_path}: {error}", file=sys.stderr)
            return 1
        sources[drawing.name] = recipe_path
        drawings.append(drawing)
    for drawing in drawings:
        written = write_gds(drawing, Path(options.out) / f"{drawing.name}.gds")
        print(f"exsumma.layout: wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
