# Cell functions and pin roles

[cell.uf_inv_1]
kind = "logic"
pins = { A = "input", Y = "output" }
function = { Y = "!A" }

[cell.uf_tie_1]
kind = "tie"
pins = { HI = "output", LO = "output" }
function = { HI = "1", LO = "0" }

[cell.uf_tap_1]
kind = "tap"

[cell.uf_fill_1]
kind = "fill"
sites = 1

[cell.uf_fill_2]
kind = "fill"
sites = 2

[cell.uf_fill_4]
kind = "fill"
sites = 4

[cell.uf_fill_8]
kind = "fill"
sites = 8

[cell.uf_xor2_1]
kind = "logic"
pins = { A = "input", B = "input", Y = "output" }
function = { Y = "A ^ B" }

[cell.uf_inv_2]
kind = "logic"
pins = { A = "input", Y = "output" }
function = { Y = "!A" }

[cell.uf_inv_4]
kind = "logic"
pins = { A = "input", Y = "output" }
function = { Y = "!A" }

[cell.uf_buf_1]
kind = "logic"
pins = { A = "input", Y = "output" }
function = { Y = "A" }

[cell.uf_buf_4]
kind = "logic"
pins = { A = "input", Y = "output" }
function = { Y = "A" }

[cell.uf_tspc_dffr_1]
kind = "logic"
pins = { CLK = "clock", D = "input", Q = "output" }
function = { Q = "IQ" }
ff = { state = "IQ", next_state = "D", clocked_on = "CLK", clear = "!RESET_B" }
dynamic = ["x", "y", "qn"]

[cell.uf_tspc_sdffr_1]
kind = "logic"
pins = { CLK = "clock", D = "input", RESET_B = "input", SE = "input", SI = "input", Q = "output" }
function = { Q = "IQ" }
ff = { state = "IQ", next_state = "(SE & SI) | (!SE & D)", clocked_on = "CLK", clear = "!RESET_B" }
dynamic = ["x", "y", "qn"]
