# ----------------------------------------------------------------------------
# cell.toml  short sweep record of exs_fa_mirror_1
# ----------------------------------------------------------------------------

function  = "full_adder"
tag       = "mirror_1"
carry_in  = "CI"
carry_out = "CO"
chain     = "mirror_1"
benches   = ["fig2c"]
goals     = ["mirror_1_speedup"]
colour    = "#1f5fa8"

# ----------------------------------------------------------------------------
# Sizing sweep
# ----------------------------------------------------------------------------

# The Fig. 2c bench alone keeps a run short. Its goal is a ratio of two
# Fig. 2c figures, as the chain goal is of two chain figures. The grid and its
# numbering are those of the full record, and point 8 is the drawn cell.
[sweep]
circuit    = "mirror"
drive      = 1
benches    = ["fig2c_mirror_1"]
references = ["fig2c_kit"]
goals      = ["mirror_1_speedup"]
cost       = "fig2c_mirror_1.pdp_aj"
confirm    = [8]
columns    = [
    ["Delay (ps)", "fig2c_mirror_1.delay_ps",  "ps"],
    ["Power (uW)", "fig2c_mirror_1.power_uw",  "uW"],
    ["PDP (aJ)",   "fig2c_mirror_1.pdp_aj",    "aJ"],
    ["Swing (%)",  "fig2c_mirror_1.swing_pct", "%"],
    ["Errors",     "fig2c_mirror_1.errors",    ""],
    ["Speedup",    "mirror_1_speedup",         "ratio"],
]

[sweep.grid]
carry      = [[720, 820], [720, 920], [720, 1240]]
ci_fingers = [1]
co_fingers = [1]
sum        = [[300, 400], [400, 520], [500, 640], [640, 740]]
s          = [[480, 620], [720, 920]]
s_fingers  = [1]
