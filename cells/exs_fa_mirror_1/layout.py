# ----------------------------------------------------------------------------
# layout.py  exs_fa_mirror_1 layout recipe
# ----------------------------------------------------------------------------

from exsumma.mirror import Sizes, recipe

# widths in nm, the pick of the sizing sweep in sweep.rst
SIZES = Sizes(carry_n=720, carry_p=920, co_fingers=1,
              sum_n=300, sum_p=400,
              s_n=480, s_p=620, s_fingers=1)

RECIPE = recipe("exs_fa_mirror_1", SIZES)
NAME, SITES = RECIPE["NAME"], RECIPE["SITES"]
ISLANDS, POLY, POLY_CONTACTS = RECIPE["ISLANDS"], RECIPE["POLY"], RECIPE["POLY_CONTACTS"]
METAL1, PINS = RECIPE["METAL1"], RECIPE["PINS"]
