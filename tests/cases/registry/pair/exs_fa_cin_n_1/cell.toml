# ----------------------------------------------------------------------------
# cell.toml  registry record of a carry-in-inverted full adder
# ----------------------------------------------------------------------------

function  = "full_adder"
tag       = "cin_n_1"
carry_in  = "CI_N"
carry_out = "CO"
chain     = "alt"
colour    = "#d35400"
