# ----------------------------------------------------------------------------
# cell.toml  registry record cut off inside a string
# ----------------------------------------------------------------------------

function  = "full_adder"
tag       = "garbled_1
