uf_tspc_sdffr_1 droop of the dynamic nodes
.include tspc_sdffr_cell.sp
.csparam vdd = {vdd}

* two clocks at 50 MHz, rising at 10 ns and every 20 ns after
* The fast clock has 0.1 ns edges, and the slow one 1 ns edges with 50% points 0.45 ns later.
Vpwr vpwr 0 {vdd}
Vrst reset_b 0 {vdd}
Vse1 se1 0 {vdd}
Vd1 d1 0 {vdd}
Vfast clk_fast 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vslow clk_slow 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)

* data held, toggling every cycle, and moved 0.5 ns after each rising edge
* A moved input is 1 in each low phase and 0 for the high phase, which
* floats the first-stage node X low.
Vtoggle toggle 0 pulse(0 {vdd} 5n 0.1n 0.1n 19.9n 40n)
Vmove_fast move_fast 0 pulse({vdd} 0 10.5n 0.1n 0.1n 9.9n 20n)
Vmove_slow move_slow 0 pulse({vdd} 0 10.95n 0.1n 0.1n 9.9n 20n)

* SE moved 0.5 ns after each rising edge with D and SI at opposite levels
* Each copy captures 1 and then SE turns the mux output to 0 while X floats
* low, which is the late change that lost Q in the merged first stage. SE
* returns 8.5 ns after the edge, still in the high phase.
Vse_rise_fast se_rise_fast 0 pulse(0 {vdd} 10.5n 0.1n 0.1n 7.9n 20n)
Vse_rise_slow se_rise_slow 0 pulse(0 {vdd} 10.95n 0.1n 0.1n 7.45n 20n)
Vse_fall_fast se_fall_fast 0 pulse({vdd} 0 10.5n 0.1n 0.1n 7.9n 20n)
Vse_fall_slow se_fall_slow 0 pulse({vdd} 0 10.95n 0.1n 0.1n 7.45n 20n)
Xhold1_fast clk_fast d1 reset_b 0 0 0 0 vpwr vpwr q_hold1_fast uf_tspc_sdffr_1
Chold1_fast q_hold1_fast 0 10f
Xhold0_fast clk_fast 0 reset_b 0 0 0 0 vpwr vpwr q_hold0_fast uf_tspc_sdffr_1
Chold0_fast q_hold0_fast 0 10f
Xtoggle_fast clk_fast toggle reset_b 0 0 0 0 vpwr vpwr q_toggle_fast uf_tspc_sdffr_1
Ctoggle_fast q_toggle_fast 0 10f
Xmove_fast clk_fast move_fast reset_b 0 0 0 0 vpwr vpwr q_move_fast uf_tspc_sdffr_1
Cmove_fast q_move_fast 0 10f
Xscan_hold0_fast clk_fast 0 reset_b se1 0 0 0 vpwr vpwr q_scan_hold0_fast uf_tspc_sdffr_1
Cscan_hold0_fast q_scan_hold0_fast 0 10f
Xscan_move_fast clk_fast 0 reset_b se1 move_fast 0 0 vpwr vpwr q_scan_move_fast uf_tspc_sdffr_1
Cscan_move_fast q_scan_move_fast 0 10f
Xse_rise_fast clk_fast d1 reset_b se_rise_fast 0 0 0 vpwr vpwr q_se_rise_fast uf_tspc_sdffr_1
Cse_rise_fast q_se_rise_fast 0 10f
Xse_fall_fast clk_fast 0 reset_b se_fall_fast d1 0 0 vpwr vpwr q_se_fall_fast uf_tspc_sdffr_1
Cse_fall_fast q_se_fall_fast 0 10f
Xhold1_slow clk_slow d1 reset_b 0 0 0 0 vpwr vpwr q_hold1_slow uf_tspc_sdffr_1
Chold1_slow q_hold1_slow 0 10f
Xhold0_slow clk_slow 0 reset_b 0 0 0 0 vpwr vpwr q_hold0_slow uf_tspc_sdffr_1
Chold0_slow q_hold0_slow 0 10f
Xtoggle_slow clk_slow toggle reset_b 0 0 0 0 vpwr vpwr q_toggle_slow uf_tspc_sdffr_1
Ctoggle_slow q_toggle_slow 0 10f
Xmove_slow clk_slow move_slow reset_b 0 0 0 0 vpwr vpwr q_move_slow uf_tspc_sdffr_1
Cmove_slow q_move_slow 0 10f
Xscan_hold0_slow clk_slow 0 reset_b se1 0 0 0 vpwr vpwr q_scan_hold0_slow uf_tspc_sdffr_1
Cscan_hold0_slow q_scan_hold0_slow 0 10f
Xscan_move_slow clk_slow 0 reset_b se1 move_slow 0 0 vpwr vpwr q_scan_move_slow uf_tspc_sdffr_1
Cscan_move_slow q_scan_move_slow 0 10f
Xse_rise_slow clk_slow d1 reset_b se_rise_slow 0 0 0 vpwr vpwr q_se_rise_slow uf_tspc_sdffr_1
Cse_rise_slow q_se_rise_slow 0 10f
Xse_fall_slow clk_slow 0 reset_b se_fall_slow d1 0 0 vpwr vpwr q_se_fall_slow uf_tspc_sdffr_1
Cse_fall_slow q_se_fall_slow 0 10f

.control
set num_threads=1
echo corner = $corner
echo supply_v = $&vdd
echo temperature_c = $temp
tran 5p 70n 0 20p
let vdd_v = vdd

* judge the high phase from 50 ns, after a capture at 50 ns
* fast clock edges
meas tran y_hold1 min v(xhold1_fast.y) from=50n to=60n
meas tran y_toggle min v(xtoggle_fast.y) from=50n to=60n
meas tran y_move min v(xmove_fast.y) from=50n to=60n
meas tran y_scan_move min v(xscan_move_fast.y) from=50n to=60n
meas tran x_move max v(xmove_fast.x) from=51n to=60n
meas tran x_scan_move max v(xscan_move_fast.x) from=51n to=60n
meas tran x_hold0 min v(xhold0_fast.x) from=50n to=60n
meas tran x_scan_hold0 min v(xscan_hold0_fast.x) from=50n to=60n
meas tran x_se_rise max v(xse_rise_fast.x) from=51n to=60n
meas tran x_se_fall max v(xse_fall_fast.x) from=51n to=60n
meas tran q_se_min min v(q_se_rise_fast) from=55n to=70n
meas tran q_se_fall_min min v(q_se_fall_fast) from=55n to=70n
meas tran qn_min min v(xhold0_fast.qn) from=50n to=60n
meas tran q_bump max v(q_hold0_fast) from=50n to=60n
meas tran qn_low_max max v(xhold1_fast.qn) from=60n to=70n
compose y_levels values $&y_hold1 $&y_toggle $&y_move $&y_scan_move
compose x_low_levels values $&x_move $&x_scan_move
let y_droop_pct = (vdd_v - vecmin(y_levels))/vdd_v*100
let x_rise_pct = vecmax(x_low_levels)/vdd_v*100
let x_droop_hold_pct = (vdd_v - min(x_hold0, x_scan_hold0))/vdd_v*100
let x_rise_se_rise_pct = x_se_rise/vdd_v*100
let x_rise_se_fall_pct = x_se_fall/vdd_v*100
let q_se_min_v = min(q_se_min, q_se_fall_min)
let qn_dip_pct = (vdd_v - qn_min)/vdd_v*100
let q_bump_mv = q_bump*1000
let qn_low_rise_pct = qn_low_max/vdd_v*100
echo clock_edge = fast y_droop_pct = $&y_droop_pct x_rise_pct = $&x_rise_pct qn_dip_pct = $&qn_dip_pct q_bump_mv = $&q_bump_mv qn_low_rise_pct = $&qn_low_rise_pct
echo clock_edge = fast x_droop_hold_pct = $&x_droop_hold_pct x_rise_se_rise_pct = $&x_rise_se_rise_pct x_rise_se_fall_pct = $&x_rise_se_fall_pct q_se_min_v = $&q_se_min_v

* slow clock edges
meas tran y_hold1 min v(xhold1_slow.y) from=50n to=60n
meas tran y_toggle min v(xtoggle_slow.y) from=50n to=60n
meas tran y_move min v(xmove_slow.y) from=50n to=60n
meas tran y_scan_move min v(xscan_move_slow.y) from=50n to=60n
meas tran x_move max v(xmove_slow.x) from=51n to=60n
meas tran x_scan_move max v(xscan_move_slow.x) from=51n to=60n
meas tran x_hold0 min v(xhold0_slow.x) from=50n to=60n
meas tran x_scan_hold0 min v(xscan_hold0_slow.x) from=50n to=60n
meas tran x_se_rise max v(xse_rise_slow.x) from=51n to=60n
meas tran x_se_fall max v(xse_fall_slow.x) from=51n to=60n
meas tran q_se_min min v(q_se_rise_slow) from=55n to=70n
meas tran q_se_fall_min min v(q_se_fall_slow) from=55n to=70n
meas tran qn_min min v(xhold0_slow.qn) from=50n to=60n
meas tran q_bump max v(q_hold0_slow) from=50n to=60n
meas tran qn_low_max max v(xhold1_slow.qn) from=60n to=70n
compose y_levels values $&y_hold1 $&y_toggle $&y_move $&y_scan_move
compose x_low_levels values $&x_move $&x_scan_move
let y_droop_pct = (vdd_v - vecmin(y_levels))/vdd_v*100
let x_rise_pct = vecmax(x_low_levels)/vdd_v*100
let x_droop_hold_pct = (vdd_v - min(x_hold0, x_scan_hold0))/vdd_v*100
let x_rise_se_rise_pct = x_se_rise/vdd_v*100
let x_rise_se_fall_pct = x_se_fall/vdd_v*100
let q_se_min_v = min(q_se_min, q_se_fall_min)
let qn_dip_pct = (vdd_v - qn_min)/vdd_v*100
let q_bump_mv = q_bump*1000
let qn_low_rise_pct = qn_low_max/vdd_v*100
echo clock_edge = slow y_droop_pct = $&y_droop_pct x_rise_pct = $&x_rise_pct qn_dip_pct = $&qn_dip_pct q_bump_mv = $&q_bump_mv qn_low_rise_pct = $&qn_low_rise_pct
echo clock_edge = slow x_droop_hold_pct = $&x_droop_hold_pct x_rise_se_rise_pct = $&x_rise_se_rise_pct x_rise_se_fall_pct = $&x_rise_se_fall_pct q_se_min_v = $&q_se_min_v
.endc
.end
