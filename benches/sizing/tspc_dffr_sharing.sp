uf_tspc_dffr_1 droop of the dynamic nodes
.include tspc_dffr_cell.sp
.csparam vdd = {vdd}

* two clocks at 50 MHz, rising at 10 ns and every 20 ns after
* The fast clock has 0.1 ns edges, and the slow one 1 ns edges with 50% points 0.45 ns later.
Vpwr vpwr 0 {vdd}
Vrst reset_b 0 {vdd}
Vfast clk_fast 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vslow clk_slow 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)

* data held at 1, held at 0, and toggling every cycle
* The last data source is 1 in each low phase and falls 0.5 ns after each
* rising edge, which floats the first-stage node low for the high phase.
Vd1 d1 0 {vdd}
Vtoggle toggle 0 pulse(0 {vdd} 5n 0.1n 0.1n 19.9n 40n)
Vmove_fast move_fast 0 pulse({vdd} 0 10.5n 0.1n 0.1n 9.9n 20n)
Vmove_slow move_slow 0 pulse({vdd} 0 10.95n 0.1n 0.1n 9.9n 20n)
Xhold1_fast clk_fast d1 reset_b 0 0 vpwr vpwr q_hold1_fast uf_tspc_dffr_1
Xhold0_fast clk_fast 0 reset_b 0 0 vpwr vpwr q_hold0_fast uf_tspc_dffr_1
Xtoggle_fast clk_fast toggle reset_b 0 0 vpwr vpwr q_toggle_fast uf_tspc_dffr_1
Xmove_fast clk_fast move_fast reset_b 0 0 vpwr vpwr q_move_fast uf_tspc_dffr_1
Xhold1_slow clk_slow d1 reset_b 0 0 vpwr vpwr q_hold1_slow uf_tspc_dffr_1
Xhold0_slow clk_slow 0 reset_b 0 0 vpwr vpwr q_hold0_slow uf_tspc_dffr_1
Xtoggle_slow clk_slow toggle reset_b 0 0 vpwr vpwr q_toggle_slow uf_tspc_dffr_1
Xmove_slow clk_slow move_slow reset_b 0 0 vpwr vpwr q_move_slow uf_tspc_dffr_1
Cq1 q_hold1_fast 0 10f
Cq2 q_hold0_fast 0 10f
Cq3 q_toggle_fast 0 10f
Cq4 q_move_fast 0 10f
Cq5 q_hold1_slow 0 10f
Cq6 q_hold0_slow 0 10f
Cq7 q_toggle_slow 0 10f
Cq8 q_move_slow 0 10f

.control
set num_threads=1
echo corner = $corner
tran 5p 70n 0 20p

* judge the high phase from 50 ns, which follows a capture of 0 at 30 ns
* fast clock edges
meas tran y_hold1 min v(xhold1_fast.y) from=50n to=60n
meas tran y_toggle min v(xtoggle_fast.y) from=50n to=60n
meas tran y_move min v(xmove_fast.y) from=50n to=60n
meas tran x_low_max max v(xmove_fast.x) from=51n to=60n
meas tran x_high_min min v(xhold0_fast.x) from=50n to=60n
meas tran qn_min min v(xhold0_fast.qn) from=50n to=60n
meas tran q_bump max v(q_hold0_fast) from=50n to=60n
meas tran qn_low_max max v(xhold1_fast.qn) from=60n to=70n
compose y_levels values $&y_hold1 $&y_toggle $&y_move
let y_droop_pct = (vdd - vecmin(y_levels))/vdd*100
let x_rise_pct = x_low_max/vdd*100
let x_droop_pct = (vdd - x_high_min)/vdd*100
let qn_dip_pct = (vdd - qn_min)/vdd*100
let q_bump_mv = q_bump*1000
let qn_low_rise_pct = qn_low_max/vdd*100
echo clock_edge = fast y_droop_pct = $&y_droop_pct y_hold1_v = $&y_hold1 y_toggle_v = $&y_toggle y_move_v = $&y_move
echo clock_edge = fast x_droop_pct = $&x_droop_pct x_rise_pct = $&x_rise_pct qn_dip_pct = $&qn_dip_pct q_bump_mv = $&q_bump_mv qn_low_rise_pct = $&qn_low_rise_pct

* slow clock edges
meas tran y_hold1 min v(xhold1_slow.y) from=50n to=60n
meas tran y_toggle min v(xtoggle_slow.y) from=50n to=60n
meas tran y_move min v(xmove_slow.y) from=50n to=60n
meas tran x_low_max max v(xmove_slow.x) from=51n to=60n
meas tran x_high_min min v(xhold0_slow.x) from=50n to=60n
meas tran qn_min min v(xhold0_slow.qn) from=50n to=60n
meas tran q_bump max v(q_hold0_slow) from=50n to=60n
meas tran qn_low_max max v(xhold1_slow.qn) from=60n to=70n
compose y_levels values $&y_hold1 $&y_toggle $&y_move
let y_droop_pct = (vdd - vecmin(y_levels))/vdd*100
let x_rise_pct = x_low_max/vdd*100
let x_droop_pct = (vdd - x_high_min)/vdd*100
let qn_dip_pct = (vdd - qn_min)/vdd*100
let q_bump_mv = q_bump*1000
let qn_low_rise_pct = qn_low_max/vdd*100
echo clock_edge = slow y_droop_pct = $&y_droop_pct y_hold1_v = $&y_hold1 y_toggle_v = $&y_toggle y_move_v = $&y_move
echo clock_edge = slow x_droop_pct = $&x_droop_pct x_rise_pct = $&x_rise_pct qn_dip_pct = $&qn_dip_pct q_bump_mv = $&q_bump_mv qn_low_rise_pct = $&qn_low_rise_pct
.endc
.end
