# ----------------------------------------------------------------------------
# template.py  double-height cell template and SG13G2 rule values
# ----------------------------------------------------------------------------
# All values are integer nanometres. The cell origin is its lower left corner.

SITE_WIDTH = 480
CELL_HEIGHT = 7560

# ----------------------------------------------------------------------------
# Rails, taps, wells and implants (y ranges; x spans the cell unless noted)
# ----------------------------------------------------------------------------

VSS_RAILS = ((-220, 220), (7340, 7780))
VDD_RAIL = (3560, 4000)
SUBSTRATE_TAPS = ((-150, 150), (7410, 7710))
SUBSTRATE_IMPLANTS = ((-180, 180), (7380, 7740))
WELL_TAP = (3630, 3930)
NWELL = (1750, 5810)
PMOS_IMPLANTS = ((1760, 3600), (3960, 5800))

IMPLANT_OVERHANG = 70
NWELL_OVERHANG = 240

# ----------------------------------------------------------------------------
# Gate bands
# ----------------------------------------------------------------------------

BANDS = {
    "nl": {"device": "nmos", "y": (480, 1440), "finger": 960},
    "pl": {"device": "pmos", "y": (2060, 3300), "finger": 1240},
    "pu": {"device": "pmos", "y": (4260, 5500), "finger": 1240},
    "nu": {"device": "nmos", "y": (6120, 7080), "finger": 960},
}

# ----------------------------------------------------------------------------
# Kit rules used while drawing
# ----------------------------------------------------------------------------
# Rule names are those of the SG13G2 Layout Rules, Rev. 0.4.

GATE_LENGTH          = 130       # Gat.a1, Gat.a2
MIN_WIDTH            = 150       # Act.a
WIDTH_GRID           = 10
DRAW_GRID            = 5
MAX_COORDINATE_UM    = 1000

CONT                 = 160       # Cnt.a
CONT_SPACE           = 180       # Cnt.b
CONT_ACTIV_ENCLOSURE = 70        # Cnt.c
CONT_GATE_SPACE      = 110       # Cnt.f
CONT_POLY_ENCLOSURE  = 70        # Cnt.d
POLY_ACTIV_SPACE     = 70        # Gat.d, also holds a contact pad off its gate
POLY_ENDCAP          = 180       # Gat.c
METAL1_ENDCAP        = 50        # M1.c1
METAL1_MIN_WIDTH     = 160       # M1.a
METAL1_SPACE         = 180       # M1.b
TAP_CONT_PITCH       = 480
TAP_CONT_OFFSET      = 240
ACTIV_SPACE          = 210       # Act.b
POLY_SPACE           = 180       # Gat.b
ACTIV_MIN_AREA       = 122000    # Act.d, nm2

# An island narrower than Cnt.a plus twice Cnt.c widens under each contact
# into a pad, on the side the recipe names.
PAD_SIDES = ("bottom", "top")

# crossing poly must stay this far from any Activ, so the well tap is cut around it
CROSSING_CLEARANCE = 70

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

PIN_MIN_HEIGHT = 260
PIN_MIN_LENGTH = 710
