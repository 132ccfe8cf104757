# ----------------------------------------------------------------------------
# cell.toml  registry record of a carry-out-inverted full adder
# ----------------------------------------------------------------------------

function  = "full_adder"
tag       = "con_n_1"
carry_in  = "CI"
carry_out = "CO_N"
chain     = "alt"
colour    = "#8e44ad"
