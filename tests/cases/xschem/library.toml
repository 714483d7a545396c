# Inverter drawn in xschem with the kit's symbols

[cell.inverter]
kind = "logic"
pins = { A = "input", Y = "output" }
function = { Y = "!A" }
