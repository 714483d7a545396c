# Cells of the clock tests

[cell.tspc_dff]
kind = "logic"
pins = { CLK = "clock", D = "input", Q = "output" }
function = { Q = "D" }

[cell.fight]
kind = "logic"
pins = { A = "input", B = "input", Y = "output" }
function = { Y = "!A" }

[cell.clocked_fight]
kind = "logic"
pins = { CLK = "clock", D = "input", Y = "output" }
function = { Y = "D" }

[cell.chain]
kind = "logic"
pins = { A = "input", Y = "output" }
function = { Y = "A" }

[cell.tspc_idle]
kind = "logic"
pins = { CLK = "clock", D = "input", SE = "input", SI = "input", Q = "output" }
function = { Q = "D" }
