uf_tspc_sdffr_1 late fall of SE against the rejected candidates
.include tspc_sdffr_cell.sp
.include tspc_sdffr_candidates_cell.sp
.csparam vdd = {vdd}

* clock in 0 from D at 10 ns, capture 1 from SI at 30 ns, then hold the clock high for 5 us
* The first capture leaves X high with SE low, which charges the stack node
* between the D-branch devices of the merged first stage.
Vpwr vpwr 0 {vdd}
Vrst reset_b 0 {vdd}
Vsi si 0 {vdd}
Vclk clk 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 5.03u {vdd} 5.0301u 0)

* SE rises in the low phase and falls 0.5, 2 and 8 ns after the capturing edge
Vse_a se_a 0 pwl(0 0 22n 0 22.1n {vdd} 30.5n {vdd} 30.6n 0)
Vse_b se_b 0 pwl(0 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
Vse_c se_c 0 pwl(0 0 22n 0 22.1n {vdd} 38n {vdd} 38.1n 0)
Xcell_a clk 0 reset_b se_a si 0 0 vpwr vpwr q_cell_a uf_tspc_sdffr_1
Xcell_b clk 0 reset_b se_b si 0 0 vpwr vpwr q_cell_b uf_tspc_sdffr_1
Xcell_c clk 0 reset_b se_c si 0 0 vpwr vpwr q_cell_c uf_tspc_sdffr_1
Xmerged_a clk 0 reset_b se_a si 0 0 vpwr vpwr q_merged_a sdffr_merged
Xmerged_b clk 0 reset_b se_b si 0 0 vpwr vpwr q_merged_b sdffr_merged
Xmerged_c clk 0 reset_b se_c si 0 0 vpwr vpwr q_merged_c sdffr_merged
Xtgate_a clk 0 reset_b se_a si 0 0 vpwr vpwr q_tgate_a sdffr_tgate
Xtgate_b clk 0 reset_b se_b si 0 0 vpwr vpwr q_tgate_b sdffr_tgate
Xtgate_c clk 0 reset_b se_c si 0 0 vpwr vpwr q_tgate_c sdffr_tgate
Cload_a q_cell_a 0 10f
Cload_b q_cell_b 0 10f
Cload_c q_cell_c 0 10f
Cmerged_a q_merged_a 0 10f
Cmerged_b q_merged_b 0 10f
Cmerged_c q_merged_c 0 10f
Ctgate_a q_tgate_a 0 10f
Ctgate_b q_tgate_b 0 10f
Ctgate_c q_tgate_c 0 10f

.control
set num_threads=1
echo corner = $corner
echo supply_v = $&vdd
echo temperature_c = $temp
tran 10p 5.04u 0 2n
let half = vdd/2
let errors = 0

* check X and Q of each copy over the 5 us high phase
meas tran x_peak max v(xcell_a.x) from=30.5n to=5.02u
meas tran q_low min v(q_cell_a) from=31n to=5.02u
meas tran q_end find v(q_cell_a) at=5.02u
let kept = q_low gt half
echo copy = cell_a x_peak_v = $&x_peak q_min_v = $&q_low q_end_v = $&q_end kept = $&kept

meas tran x_peak max v(xcell_b.x) from=30.5n to=5.02u
meas tran q_low min v(q_cell_b) from=31n to=5.02u
meas tran q_end find v(q_cell_b) at=5.02u
let kept = q_low gt half
echo copy = cell_b x_peak_v = $&x_peak q_min_v = $&q_low q_end_v = $&q_end kept = $&kept

meas tran x_peak max v(xcell_c.x) from=30.5n to=5.02u
meas tran q_low min v(q_cell_c) from=31n to=5.02u
meas tran q_end find v(q_cell_c) at=5.02u
let kept = q_low gt half
echo copy = cell_c x_peak_v = $&x_peak q_min_v = $&q_low q_end_v = $&q_end kept = $&kept

meas tran x_peak max v(xmerged_a.x) from=30.5n to=5.02u
meas tran q_low min v(q_merged_a) from=31n to=5.02u
meas tran q_end find v(q_merged_a) at=5.02u
let kept = q_low gt half
echo copy = merged_a x_peak_v = $&x_peak q_min_v = $&q_low q_end_v = $&q_end kept = $&kept

meas tran x_peak max v(xmerged_b.x) from=30.5n to=5.02u
meas tran q_low min v(q_merged_b) from=31n to=5.02u
meas tran q_end find v(q_merged_b) at=5.02u
let kept = q_low gt half
echo copy = merged_b x_peak_v = $&x_peak q_min_v = $&q_low q_end_v = $&q_end kept = $&kept

meas tran x_peak max v(xmerged_c.x) from=30.5n to=5.02u
meas tran q_low min v(q_merged_c) from=31n to=5.02u
meas tran q_end find v(q_merged_c) at=5.02u
let kept = q_low gt half
echo copy = merged_c x_peak_v = $&x_peak q_min_v = $&q_low q_end_v = $&q_end kept = $&kept

meas tran x_peak max v(xtgate_a.x) from=30.5n to=5.02u
meas tran q_low min v(q_tgate_a) from=31n to=5.02u
meas tran q_end find v(q_tgate_a) at=5.02u
let kept = q_low gt half
echo copy = tgate_a x_peak_v = $&x_peak q_min_v = $&q_low q_end_v = $&q_end kept = $&kept

meas tran x_peak max v(xtgate_b.x) from=30.5n to=5.02u
meas tran q_low min v(q_tgate_b) from=31n to=5.02u
meas tran q_end find v(q_tgate_b) at=5.02u
let kept = q_low gt half
echo copy = tgate_b x_peak_v = $&x_peak q_min_v = $&q_low q_end_v = $&q_end kept = $&kept

meas tran x_peak max v(xtgate_c.x) from=30.5n to=5.02u
meas tran q_low min v(q_tgate_c) from=31n to=5.02u
meas tran q_end find v(q_tgate_c) at=5.02u
let kept = q_low gt half
echo copy = tgate_c x_peak_v = $&x_peak q_min_v = $&q_low q_end_v = $&q_end kept = $&kept

* count losses of the cell under test
foreach copy cell_a cell_b cell_c
  meas tran q_low min v(q_$copy) from=31n to=5.02u
  let errors = errors + (q_low lt half)
end
echo late_se_errors = $&errors
.endc
.end
