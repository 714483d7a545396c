# Cells for the build error tests

[cell.good_inv]
kind = "logic"
pins = { A = "input", Y = "output" }

[cell.three_nodes]
kind = "logic"
pins = { A = "input", Y = "output" }

[cell.no_ends]
kind = "logic"
pins = { A = "input", Y = "output" }

[cell.nokit_model]
kind = "logic"
pins = { A = "input", Y = "output" }

[cell.missing_port]
kind = "logic"
pins = { A = "input", B = "input", Y = "output" }

[cell.undriven_gate]
kind = "logic"
pins = { A = "input", Y = "output" }

[cell.pband_vgnd]
kind = "logic"
pins = { A = "input", Y = "output" }

[cell.w41]
kind = "logic"
pins = { A = "input", Y = "output" }
