uf_tspc_dffr_1 qn dip against the fix of the stage-3 race
.include tspc_dffr_cell_sized.sp
.csparam vdd = {vdd}

* two clocks at 50 MHz, rising at 10 ns and every 20 ns after, with 0.1 ns and 1 ns edges
* D is held at 0, so every rising edge captures a 0 after a stored 0, with y precharged high.
Vpwr vpwr 0 {vdd}
Vrst reset_b 0 {vdd}
Vfast clk_fast 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vslow clk_slow 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
Xfast clk_fast 0 reset_b 0 0 vpwr vpwr q_fast uf_tspc_dffr_1
Xslow clk_slow 0 reset_b 0 0 vpwr vpwr q_slow uf_tspc_dffr_1
Cq1 q_fast 0 10f
Cq2 q_slow 0 10f

.control
set num_threads=1
echo corner = $corner

* output inverter 1, 2, 2.5, 3 and 4 times the original 1.5/0.755 um, then stage 2's pull-down
* at 1.5 um (XN3 and XN4, and XN4 alone) with the original output inverter
compose names values 1 2 3 4 5 6 7
compose wp7s values 1.5 3.0 3.75 4.5 6.0 1.5 1.5
compose wn7s values 0.755 1.51 1.89 2.265 3.02 0.755 0.755
compose wn3s values 0.42 0.42 0.42 0.42 0.42 1.5 0.42
compose wn4s values 0.42 0.42 0.42 0.42 0.42 1.5 1.5
let index = 0
while index < length(names)
  let wp7 = wp7s[index]
  let wn7 = wn7s[index]
  let wn3 = wn3s[index]
  let wn4 = wn4s[index]
  alterparam wp7 = $&wp7
  alterparam wn7 = $&wn7
  alterparam wn3 = $&wn3
  alterparam wn4 = $&wn4
  reset
  tran 5p 70n 0 20p

  * judge the high phase from 50 ns, which follows a capture of 0 at 30 ns
  meas tran qn_fast min v(xfast.qn) from=50n to=60n
  meas tran qn_slow min v(xslow.qn) from=50n to=60n
  meas tran x_fast min v(xfast.x) from=50n to=60n
  let qn_dip_fast_pct = (vdd - qn_fast)/vdd*100
  let qn_dip_slow_pct = (vdd - qn_slow)/vdd*100
  let x_droop_fast_pct = (vdd - x_fast)/vdd*100
  echo variant $&index: XP7 $&wp7 um, XN7 $&wn7 um, XN3 $&wn3 um, XN4 $&wn4 um
  echo qn_dip_fast_pct_$&index = $&qn_dip_fast_pct
  echo qn_dip_slow_pct_$&index = $&qn_dip_slow_pct
  echo x_droop_fast_pct_$&index = $&x_droop_fast_pct
  destroy all
  let index = index + 1
end
.endc
.end
