# ----------------------------------------------------------------------------
# cell.toml  record of exs_fa_mirror_1 with a broken sweep table
# ----------------------------------------------------------------------------

function  = "full_adder"
tag       = "mirror_1"
carry_in  = "CI"
carry_out = "CO"
colour    = "#1f5fa8"

[sweep]
circuit = "mirror"
drive   = 1
confirm = [8, 9,
