# ----------------------------------------------------------------------------
# cell.toml  registry record of a half adder
# ----------------------------------------------------------------------------

function = "half_adder"
tag      = "ha_1"
benches  = ["fig2c"]
colour   = "#7f8c8d"
