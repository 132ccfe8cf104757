# ----------------------------------------------------------------------------
# mirror.py  mirror full adder recipe from its device widths
# ----------------------------------------------------------------------------
# Lower row: the carry stage with the CO inverter in one island, and the S
# inverter in a second island. Upper row: the sum stage. CO_N, B, A and CI
# cross between the rows in GatPoly, and S_N crosses down to the S inverter.
# A folded CO inverter adds one CO_N finger at the left of the carry island
# and moves everything else right by one gate pitch. A folded S inverter adds
# one S_N finger at the right of its island.

from dataclasses import dataclass

from exsumma import template as T

PITCH = 510           # contacted gate pitch
END = 405             # gate centre to the end of its island
EDGE = 105            # least Activ margin to the cell edge, half of Act.b
STRAP = (230, 360)    # GatPoly straps under the lower NMOS island

# lower row
NMOS_TOP = 1440
PMOS_BOTTOM = 2060
CHANNEL = 1750        # CO_N route and the CI contact, between the islands
CARRY_N_STRAP = 1290
CARRY_P_STRAP = 2210
PIN_LOW = (1620, 1880)
CO_PIN = (2060, 2320)
A_CONTACT = 3210

# upper row
SUM_PMOS_BOTTOM = 4490
SUM_NMOS_TOP = 6760
SUM_N_STRAP_HIGHEST = 6270
SUM_P_STRAP_LOWEST = 5030
B_CONTACT = 5520
B_PIN = (5390, 5650)
S_N_ROUTE = 5910
S_N_CONTACT = 5800
CI_STRAP = (4000, 4130)
A_STRAP = (7120, 7250)
UPPER_POLY_TOP = 6940

# widths each recipe can draw (nm), with the reason for each bound
LIMITS = {
    "carry_n": (720, 720),    # CARRY_N strap over the VSS contacts; B strap under the island
    "carry_p": (720, 930),    # CO pin below the VDD contact; A contact above the island
    "sum_n":   (300, 640),    # CI poly end under the A strap above
    "sum_p":   (300, 740),    # SUM_P and S_N contacts under the B pin
    "s_n":     (300, 960),
    "s_p":     (300, 1240),
}
FINGERS = (1, 2)


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Sizes:
    carry_n:    int
    carry_p:    int
    co_fingers: int
    sum_n:      int
    sum_p:      int
    s_n:        int
    s_p:        int
    s_fingers:  int


def um(value):
    return value / 1000


def check(sizes):
    for name, (low, high) in LIMITS.items():
        value = getattr(sizes, name)
        if not isinstance(value, int) or value % T.WIDTH_GRID or not low <= value <= high:
            raise SizeError(f"{name} = {value} nm: the mirror recipe draws {low} to {high} nm "
                            f"in steps of {T.WIDTH_GRID} nm")
    for name in ("co_fingers", "s_fingers"):
        if getattr(sizes, name) not in FINGERS:
            raise SizeError(f"{name} = {getattr(sizes, name)}: the mirror recipe folds into 1 or 2 fingers")


def columns(sizes):
    """x of the CO_N crossing, of the S inverter gates, and the right end of
    the S inverter island."""
    shift = PITCH * (sizes.co_fingers - 1)
    s_gates = [4200 + shift + PITCH * finger for finger in range(sizes.s_fingers)]
    return shift, s_gates, s_gates[-1] + END


def sites(sizes):
    check(sizes)
    _, _, right = columns(sizes)
    return -(-(right + EDGE) // T.SITE_WIDTH)


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

TITLE   = "mirror full adder"
PORTS   = "CO S A B CI VDD VSS"
PININFO = "CO:O S:O A:I B:I CI:I VDD:B VSS:B"

# name, drain, gate, source and width group of each device
SECTIONS = [
    ("carry stage, NMOS", [
        ("MN1",  "MID_N",    "B",    "VSS",      "carry"),
        ("MN2",  "CO_N",     "A",    "MID_N",    "carry"),
        ("MN3",  "CO_N",     "CI",   "CARRY_N",  "ci"),
        ("MN4",  "CARRY_N",  "A",    "VSS",      "carry"),
        ("MN5",  "CARRY_N",  "B",    "VSS",      "carry"),
    ]),
    ("carry stage, PMOS", [
        ("MP1",  "MID_P",    "B",    "VDD",      "carry"),
        ("MP2",  "CO_N",     "A",    "MID_P",    "carry"),
        ("MP3",  "CO_N",     "CI",   "CARRY_P",  "ci"),
        ("MP4",  "CARRY_P",  "A",    "VDD",      "carry"),
        ("MP5",  "CARRY_P",  "B",    "VDD",      "carry"),
    ]),
    ("sum stage, NMOS", [
        ("MN6",  "SUM_N",    "A",    "VSS",      "sum"),
        ("MN7",  "SUM_N",    "B",    "VSS",      "sum"),
        ("MN8",  "SUM_N",    "CI",   "VSS",      "sum"),
        ("MN9",  "S_N",      "CO_N", "SUM_N",    "sum"),
        ("MN10", "S_N",      "CI",   "STACK_N1", "sum"),
        ("MN11", "STACK_N1", "B",    "STACK_N2", "sum"),
        ("MN12", "STACK_N2", "A",    "VSS",      "sum"),
    ]),
    ("sum stage, PMOS", [
        ("MP6",  "SUM_P",    "A",    "VDD",      "sum"),
        ("MP7",  "SUM_P",    "B",    "VDD",      "sum"),
        ("MP8",  "SUM_P",    "CI",   "VDD",      "sum"),
        ("MP9",  "S_N",      "CO_N", "SUM_P",    "sum"),
        ("MP10", "S_N",      "CI",   "STACK_P1", "sum"),
        ("MP11", "STACK_P1", "B",    "STACK_P2", "sum"),
        ("MP12", "STACK_P2", "A",    "VDD",      "sum"),
    ]),
    ("output inverters", [
        ("MN13", "CO",       "CO_N", "VSS",      "co"),
        ("MP13", "CO",       "CO_N", "VDD",      "co"),
        ("MN14", "S",        "S_N",  "VSS",      "s"),
        ("MP14", "S",        "S_N",  "VDD",      "s"),
    ]),
]


# ----------------------------------------------------------------------------
# Recipe
# ----------------------------------------------------------------------------

def recipe(name, sizes):
    check(sizes)
    shift, s_gates, _ = columns(sizes)
    x = lambda value: um(value + shift)

    carry_bottom = NMOS_TOP - sizes.carry_n
    carry_top = PMOS_BOTTOM + sizes.carry_p
    s_bottom = NMOS_TOP - sizes.s_n
    s_top = PMOS_BOTTOM + sizes.s_p
    sum_top = SUM_PMOS_BOTTOM + sizes.sum_p
    sum_bottom = SUM_NMOS_TOP - sizes.sum_n
    a_contact = A_CONTACT

    near_vss = lambda bottom: (um(bottom + 70), um(bottom + 230))
    near_vdd = lambda top: (um(top - 230), um(top - 70))

    # carry island with the CO inverter
    co_gates = [(0.60 + um(PITCH) * finger, "CO_N") for finger in range(sizes.co_fingers)]
    carry_gates = co_gates + [(x(1110), "B"), (x(1620), "A"), (x(2130), "CI"), (x(2640), "A"), (x(3150), "B")]
    vss, vdd = ("VSS", *near_vss(carry_bottom)), ("VDD", *near_vdd(carry_top))
    co_n = ["CO"] if sizes.co_fingers == 1 else [vss, "CO"]
    co_p = ["CO"] if sizes.co_fingers == 1 else [vdd, "CO"]
    carry_n_contacts = ("CARRY_N", um(NMOS_TOP - 230), um(NMOS_TOP - 70))
    carry_p_contacts = ("CARRY_P", um(PMOS_BOTTOM + 70), um(PMOS_BOTTOM + 230))
    co_n_top = min(2630, carry_top - 70)

    # S inverter island
    s_gate_list = [(um(gate), "S_N") for gate in s_gates]
    s_vss, s_vdd = ("VSS", *near_vss(s_bottom)), ("VDD", *near_vdd(s_top))
    s_n_regions = [s_vss, "S"] + ([s_vss] if sizes.s_fingers == 2 else [])
    s_p_regions = [s_vdd, "S"] + ([s_vdd] if sizes.s_fingers == 2 else [])

    # sum stage
    sum_gates = [(x(600), "CO_N"), (x(1110), "B"), (x(1620), "A"), (x(2130), "CI"),
                 (x(2640), "A"), (x(3150), "B"), (x(3660), "CI")]
    sum_vdd = ("VDD", um(SUM_PMOS_BOTTOM + 70), um(SUM_PMOS_BOTTOM + 230))
    sum_p_near = near_vdd(sum_top)
    sum_vss = ("VSS", *near_vdd(SUM_NMOS_TOP), "h")
    sum_n_near = near_vss(sum_bottom)

    islands = [
        dict(band="nl", bottom=um(carry_bottom), width=um(sizes.carry_n), gates=carry_gates,
             diffusion=co_n + [vss, None, "CO_N", carry_n_contacts, vss, carry_n_contacts]),
        dict(band="pl", bottom=um(PMOS_BOTTOM), width=um(sizes.carry_p), gates=carry_gates,
             diffusion=co_p + [vdd, None, ("CO_N", um(PMOS_BOTTOM + 70), um(co_n_top)),
                               carry_p_contacts, vdd, carry_p_contacts]),
        dict(band="nl", bottom=um(s_bottom), width=um(sizes.s_n), gates=s_gate_list, diffusion=s_n_regions),
        dict(band="pl", bottom=um(PMOS_BOTTOM), width=um(sizes.s_p), gates=s_gate_list, diffusion=s_p_regions),
        dict(band="pu", bottom=um(SUM_PMOS_BOTTOM), width=um(sizes.sum_p), gates=sum_gates,
             diffusion=[("S_N", *sum_p_near), ("SUM_P", *sum_p_near), sum_vdd, ("SUM_P", *sum_p_near),
                        sum_vdd, None, None, ("S_N", *sum_p_near)]),
        dict(band="nu", bottom=um(sum_bottom), width=um(sizes.sum_n), gates=sum_gates,
             diffusion=[("S_N", *sum_n_near), ("SUM_N", *sum_n_near, "h"), sum_vss, ("SUM_N", *sum_n_near, "h"),
                        sum_vss, None, None, ("S_N", *sum_n_near)]),
    ]

    # GatPoly
    lower_end = um(carry_bottom - 180)
    carry_poly_top = um(carry_top + 180)
    s_crossing = s_gates[0]
    s_low = um(s_bottom - 180) if sizes.s_fingers == 1 else um(STRAP[0])
    poly = [
        ("column", "CO_N", x(600), lower_end if sizes.co_fingers == 1 else um(STRAP[0]), um(UPPER_POLY_TOP)),
        ("column", "B",    x(1110), um(STRAP[0]), um(UPPER_POLY_TOP)),
        ("column", "A",    x(1620), lower_end, um(A_STRAP[1])),
        ("column", "CI",   x(2130), lower_end, um(UPPER_POLY_TOP)),
        ("column", "S_N",  um(s_crossing), s_low, um(S_N_CONTACT + 150)),

        ("column", "A",    x(2640), lower_end, um(a_contact + 150)),
        ("column", "B",    x(3150), um(STRAP[0]), carry_poly_top),
        ("box",    "B",    x(1045), um(STRAP[0]), x(3215), um(STRAP[1])),

        ("column", "A",    x(2640), um(SUM_PMOS_BOTTOM - 180), um(A_STRAP[1])),
        ("column", "B",    x(3150), um(SUM_PMOS_BOTTOM - 180), um(UPPER_POLY_TOP)),
        ("column", "CI",   x(3660), um(CI_STRAP[0]), um(UPPER_POLY_TOP)),
        ("box",    "A",    x(1555), um(A_STRAP[0]), x(2705), um(A_STRAP[1])),
        ("box",    "CI",   x(2065), um(CI_STRAP[0]), x(3725), um(CI_STRAP[1])),
    ]
    if sizes.co_fingers == 2:
        poly += [("column", "CO_N", 0.60, um(STRAP[0]), carry_poly_top),
                 ("box", "CO_N", 0.535, um(STRAP[0]), x(665), um(STRAP[1]))]
    if sizes.s_fingers == 2:
        poly += [("column", "S_N", um(s_gates[1]), um(STRAP[0]), um(s_top + 180)),
                 ("box", "S_N", um(s_crossing - 65), um(STRAP[0]), um(s_gates[1] + 65), um(STRAP[1]))]

    poly_contacts = [
        ("CO_N", x(600), um(CHANNEL), 0.105),
        ("CI",   x(2130), um(CHANNEL), 0.105),
        ("A",    x(1620), um(a_contact)),
        ("A",    x(2640), um(a_contact), -0.105),
        ("B",    x(1110), um(B_CONTACT)),
        ("B",    x(3150), um(B_CONTACT)),
        ("S_N",  um(s_crossing), um(S_N_CONTACT)),
    ]

    # Metal1
    rails = lambda net, column, low, high: ("box", net, um(column - 80), um(low), um(column + 80), um(high))
    co_column = 345 if sizes.co_fingers == 1 else 855
    s_column = s_gates[0] + 255
    metal = [
        # lower rails
        rails("VSS", 855 + shift, 0, carry_bottom + 180),
        rails("VSS", 2895 + shift, 0, carry_bottom + 180),
        rails("VDD", 855 + shift, carry_top - 180, 3780),
        rails("VDD", 2895 + shift, carry_top - 180, 3780),
        rails("VSS", s_gates[0] - 255, 0, s_bottom + 180),
        rails("VDD", s_gates[0] - 255, s_top - 180, 3780),

        # carry stage and inverters
        ("path", "CARRY_N", 0.16, [(x(2385), um(CARRY_N_STRAP)), (x(3405), um(CARRY_N_STRAP))]),
        ("path", "CARRY_P", 0.16, [(x(2385), um(CARRY_P_STRAP)), (x(3405), um(CARRY_P_STRAP))]),
        ("path", "CO_N",    0.16, [(x(1875), um(carry_bottom + 150)), (x(1875), um(co_n_top - 80))]),
        ("path", "CO_N",    0.16, [(x(1875), um(CHANNEL)), (x(705), um(CHANNEL))]),
        ("path", "CO",      0.16, [(um(co_column), um(carry_bottom + 150)), (um(co_column), um(carry_top - 290))]),
        ("path", "S",       0.16, [(um(s_column), um(s_bottom + 150)), (um(s_column), um(s_top - 290))]),

        # upper rails
        rails("VDD", 1365 + shift, 3780, SUM_PMOS_BOTTOM + 170),
        rails("VDD", 2385 + shift, 3780, SUM_PMOS_BOTTOM + 170),
        rails("VSS", 1365 + shift, SUM_NMOS_TOP - 160, 7560),
        rails("VSS", 2385 + shift, SUM_NMOS_TOP - 160, 7560),
    ]
    if sizes.co_fingers == 2:
        metal += [rails("VSS", 345, 0, carry_bottom + 180), rails("VDD", 345, carry_top - 180, 3780)]
    if sizes.s_fingers == 2:
        metal += [rails("VSS", s_gates[1] + 255, 0, s_bottom + 180),
                  rails("VDD", s_gates[1] + 255, s_top - 180, 3780)]

    # sum stage
    sum_p_contact = sum_top - 150
    sum_p_strap = max(sum_p_contact, SUM_P_STRAP_LOWEST)
    sum_n_contact = sum_bottom + 150
    sum_n_strap = min(sum_n_contact, SUM_N_STRAP_HIGHEST)
    metal += [
        ("path", "SUM_P", 0.16, [(x(855), um(sum_p_contact)), (x(855), um(sum_p_strap)),
                                 (x(1875), um(sum_p_strap)), (x(1875), um(sum_p_contact))]),
        ("path", "SUM_N", 0.16, [(x(855), um(sum_n_contact)), (x(855), um(sum_n_strap)),
                                 (x(1875), um(sum_n_strap)), (x(1875), um(sum_n_contact))]),
        ("path", "S_N",   0.16, [(x(345), um(sum_p_contact)), (x(345), um(sum_n_contact))]),
        ("path", "S_N",   0.16, [(x(3915), um(sum_p_contact)), (x(3915), um(sum_n_contact))]),
        ("path", "S_N",   0.16, [(x(345), um(S_N_ROUTE)), (um(s_crossing), um(S_N_ROUTE))]),
        ("box",  "S_N",   um(s_crossing - 365), 5.67, um(s_crossing + 80), 5.99),
        ("path", "B",     0.16, [(x(1110), um(B_CONTACT)), (x(3150), um(B_CONTACT))]),
    ]

    # pins
    co_pin = (co_column - 80, CO_PIN[0], co_column + 630, CO_PIN[1])
    s_pin = (s_column - 630, PIN_LOW[0], s_column + 80, PIN_LOW[1])
    if sizes.s_fingers == 2:
        s_pin = (s_column - 355, PIN_LOW[0], s_column + 355, PIN_LOW[1])
    pins = {
        "CO": tuple(map(um, co_pin)),
        "CI": (x(2155), um(PIN_LOW[0]), x(2865), um(PIN_LOW[1])),
        "S":  tuple(map(um, s_pin)),
        "A":  (x(1540), um(a_contact - 130), x(2615), um(a_contact + 130)),
        "B":  (x(1030), um(B_PIN[0]), x(3230), um(B_PIN[1])),
    }
    if sizes.co_fingers == 2:
        pins["CO"] = tuple(map(um, (co_column - 355, CO_PIN[0], co_column + 355, CO_PIN[1])))

    for number, entry in enumerate(metal):
        if entry[0] == "path":
            points = [point for index, point in enumerate(entry[3]) if index == 0 or point != entry[3][index - 1]]
            metal[number] = entry[:3] + (points,)

    return {
        "NAME": name,
        "SITES": sites(sizes),
        "ISLANDS": islands,
        "POLY": poly,
        "POLY_CONTACTS": poly_contacts,
        "METAL1": metal,
        "PINS": pins,
    }
