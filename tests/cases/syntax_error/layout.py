# ----------------------------------------------------------------------------
# layout.py  recipe with a Python syntax error
# ----------------------------------------------------------------------------

SITES = 4

ISLANDS = [
    dict(band="nl", bottom=0.72, width=0.72, gates=[(0.96, "A")], diffusion=["VSS", "Y"],
]

POLY = []
PINS = {}
