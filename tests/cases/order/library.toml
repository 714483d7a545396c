# Textbook netlists for the ordering tests

[cell.nand2]
pins = { A = "input", B = "input", Y = "output" }
function = { Y = "!(A & B)" }

[cell.nor2]
pins = { A = "input", B = "input", Y = "output" }
function = { Y = "!(A | B)" }

[cell.aoi21]
pins = { A1 = "input", A2 = "input", B1 = "input", Y = "output" }
function = { Y = "!((A1 & A2) | B1)" }

[cell.oai22]
pins = { A1 = "input", A2 = "input", B1 = "input", B2 = "input", Y = "output" }
function = { Y = "!((A1 | A2) & (B1 | B2))" }

[cell.buf2]
pins = { A = "input", Y = "output" }
function = { Y = "A" }

[cell.inv3]
pins = { A = "input", B = "input", C = "input", X = "output", Y = "output", Z = "output" }
function = { X = "!A", Y = "!B", Z = "!C" }
