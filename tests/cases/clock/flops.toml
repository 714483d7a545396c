# Library entries of flops that cells/library.toml does not list yet

[cell.uf_tspc_dffr_1]
kind = "logic"
pins = { CLK = "clock", D = "input", RESET_B = "input", Q = "output" }
function = { Q = "D" }
