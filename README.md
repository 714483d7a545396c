# utfold

utfold is a cell layout synthesiser for thick-oxide SKY130 rows. It reads a transistor netlist, folds wide devices, orders the gate columns so that neighbouring fingers share diffusion, places them on laygo2 grids, routes inside the cell on li1, and writes GDS, LEF, CDL and a Verilog model. Every cell sits on one 4.07 um row template of sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 devices at 3.3 V.

The library built with it today holds these cells.

| cell | function | width |
| --- | --- | --- |
| uf_inv_1, uf_inv_2, uf_inv_4 | inverter, Y = !A | 1.44, 2.40, 4.32 um |
| uf_buf_1, uf_buf_4 | buffer, Y = A (uf_buf_4 is also the clock-tree buffer) | 2.40, 5.28 um |
| uf_xor2_1 | pass-transistor XOR, Y = A ^ B | 4.32 um |
| uf_tspc_dffr_1 | TSPC D flip-flop, rising edge, asynchronous active-low reset | 12.00 um |
| uf_tspc_sdffr_1 | mux-D scan version of uf_tspc_dffr_1 (SE, SI) | 20.64 um |
| uf_tie_1 | tie-high (HI) and tie-low (LO) outputs | 2.40 um |
| uf_tap_1 | well and substrate tap for the tapless cells | 0.96 um |
| uf_fill_1, uf_fill_2, uf_fill_4, uf_fill_8 | fill | 0.48 to 3.84 um |

The Liberty files lib/utfold_tt.lib (tt, 3.3 V, 25 C) and lib/utfold_ss.lib (ss, 3.0 V, 100 C) time the cells above that have an output. The TSPC latch, the set, enable and scan-enable flops and the static scan flop are planned. Each cell, row or part that is not built yet is listed in signoff/pending with its reason.

The 17-bit Galois PRBS block in block/ (block/prbs17.v, written by block/lfsr.py) uses every row cell and is placed and routed by OpenROAD flow scripts on the project's platform in block/platform/utfold.

## Commands

You need two commands. Both set up a Python virtual environment in `.venv` on first use, with the pinned packages of requirements.lock.

| command | what it does |
| --- | --- |
| `make` | builds every cell into build/ (GDS, LEF, CDL, Verilog) |
| `make test` | builds, extracts and characterises the cells, places and routes the block, runs the unit tests and the whole `signoff run signoff/utfold.toml`, and then runs the tests that compare its figures with a hand calculation or a second simulation |

`make block` regenerates the PRBS netlist and places and routes it into build/block/. `make lib` extracts the cells with `signoff extract` and characterises them with ngspice into build/lib/. `make views` copies the built LEF, Verilog and Liberty over the committed views in lef/, verilog/ and lib/, which `signoff run` compares with a fresh build. The Verilog models take their specify delays from the committed Liberty, so run `make views` a second time after the Liberty changes.

`make unit` runs the unit tests alone, on the extracted cells in build/extracted and the routed block in build/block, and fails when a netlist there is missing or older than its GDS, or the block's GDS is older than a cell's. `make checks` runs only the tests marked `after_signoff`. These read build/signoff/utfold/report.json and the logs beside it, and fail when the report is missing or older than build/gds and build/extracted.

## Required tools

The command `signoff` is the project's sign-off. It must be on your PATH, together with the tools that it drives (Magic, Netgen, KLayout and ngspice) and the sky130A PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. While parts of the plan are open, the run ends SIGNOFF OPEN, and every item that is not met stands in signoff/pending with its reason.

## Python packages

pyproject.toml pins the direct dependencies: laygo2, gdstk, networkx, liberty-parser and pytest. laygo2 imports PyYAML and matplotlib without declaring them, and its GDS export needs gdspy, so those are pinned as well. Every package is served as named, so no substitute is used.

## Documents

| document | contents |
| --- | --- |
| doc/utfold.rst | how utfold builds a cell, and its inputs |
| doc/template.rst | every number of the row template |
| doc/cells.rst | cell topologies, sizes and how they were chosen |
| doc/design_review.rst | the findings of the design reviews and what covers each |
| doc/characterise.rst | how the Liberty files are made |
| doc/clock.rst | the clock costs, the clock bench and the planted clock-cost fault |
| doc/margins.rst | the hold, sharing, leakage and leaky benches of the TSPC flops, their results and the longest clock stop |
| doc/block.rst | the PRBS block, its platform and its results |
| doc/signoff.rst | what `signoff run` checks here and what is still open |
| doc/budget.rst | measured run times |
