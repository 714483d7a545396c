# Two-stage buffer whose stages differ in width on both bands

[cell.buf_steps]
kind = "logic"
pins = { A = "input", Y = "output" }
function = { Y = "A" }
