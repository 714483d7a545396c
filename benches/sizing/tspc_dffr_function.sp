uf_tspc_dffr_1 capture, reset and clock-to-Q
.include tspc_dffr_cell.sp
.csparam vdd = {vdd}

* clock at 50 MHz, rising at 10 ns and every 20 ns after
* The first edge clocks in a known level, because the cell has no DC state.
Vpwr vpwr 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)

* data: 1, 0 from 44 ns, 1 from 84 ns, 0 from 204 ns
Vd d 0 pwl(0 {vdd} 44n {vdd} 44.1n 0 84n 0 84.1n {vdd} 204n {vdd} 204.1n 0)

* reset: high phase 94 to 97 ns, low phase 123 to 126 ns, across two edges 143 to 184 ns
Vrst reset_b 0 pwl(0 {vdd}
+ 94n {vdd} 94.1n 0 97n 0 97.1n {vdd}
+ 123n {vdd} 123.1n 0 126n 0 126.1n {vdd}
+ 143n {vdd} 143.1n 0 184n 0 184.1n {vdd})

Xdut clk d reset_b 0 0 vpwr vpwr q uf_tspc_dffr_1
Cload q 0 10f

.control
set num_threads=1
echo corner = $corner
echo supply_v = $&vdd
echo temperature_c = $temp
tran 5p 220n 0 0.5n
let half = vdd/2
let low_limit = 0.1*vdd

* check Q at the end of each interval
compose sample_ns values 19 29 49 59 89 93 96 109 119 125 129 139 149 159 179 189 199 219
compose expected values 1 1 1 0 0 1 0 0 1 0 0 1 0 0 0 0 1 0
let errors = 0
let index = 0
while index < length(sample_ns)
  let at_time = sample_ns[index]*1e-9
  meas tran level find v(q) at=$&at_time
  let bit = level gt half
  let wrong = bit ne expected[index]
  let errors = errors + wrong
  let sample_time = sample_ns[index]
  let want = expected[index]
  echo sample t_ns = $&sample_time q_v = $&level expected = $&want wrong = $&wrong
  let index = index + 1
end

* check that Q stays low after each release until the next edge
meas tran q_after_high_release_v max v(q) from=97.2n to=110.0n
meas tran q_after_low_release_v max v(q) from=126.2n to=130.0n
meas tran q_reset_held_v max v(q) from=144n to=190.0n
let errors = errors + (q_after_high_release_v gt low_limit)
let errors = errors + (q_after_low_release_v gt low_limit)
let errors = errors + (q_reset_held_v gt low_limit)
echo q_after_high_release_v = $&q_after_high_release_v
echo q_after_low_release_v = $&q_after_low_release_v
echo q_reset_held_v = $&q_reset_held_v
echo function_errors = $&errors

* measure clock-to-Q at 10 fF and reset-to-Q
meas tran q_fall when v(q)=$&half fall=1 from=50n to=60n
meas tran q_rise when v(q)=$&half rise=1 from=90n to=93n
meas tran q_reset_high when v(q)=$&half fall=1 from=94n to=97n
meas tran q_reset_low when v(q)=$&half fall=1 from=123n to=126n
let clk_q_fall_ps = (q_fall - 50.05n)*1e12
let clk_q_rise_ps = (q_rise - 90.05n)*1e12
let reset_q_clk_high_ps = (q_reset_high - 94.05n)*1e12
let reset_q_clk_low_ps = (q_reset_low - 123.05n)*1e12
echo clk_q_rise_ps = $&clk_q_rise_ps
echo clk_q_fall_ps = $&clk_q_fall_ps
echo reset_q_clk_high_ps = $&reset_q_clk_high_ps
echo reset_q_clk_low_ps = $&reset_q_clk_low_ps
.endc
.end
