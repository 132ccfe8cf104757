# ----------------------------------------------------------------------------
# layout.py  exs_fa_cin_n_1 layout recipe
# ----------------------------------------------------------------------------

from exsumma.mirror import PairSizes, recipe

# widths in nm as (n, p), drawn ahead of the pair's sizing sweep; out is
# each of the A and B inverters
SIZES = PairSizes(carry=(960, 1240), sum=(300, 400), out=(480, 620))

RECIPE = recipe("exs_fa_cin_n_1", SIZES, "cin_n")
NAME, SITES = RECIPE["NAME"], RECIPE["SITES"]
ISLANDS, POLY, POLY_CONTACTS = RECIPE["ISLANDS"], RECIPE["POLY"], RECIPE["POLY_CONTACTS"]
METAL1, PINS = RECIPE["METAL1"], RECIPE["PINS"]
