uf_tspc_sdffr_1 capture, scan, reset and clock-to-Q
.include tspc_sdffr_cell.sp
.csparam vdd = {vdd}

* clock at 50 MHz, rising at 10 ns and every 20 ns after
* The first edge clocks in a known level, because the cell has no DC state.
Vpwr vpwr 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)

* D, SE and SI change 6 ns before each rising edge
* edges at 10 to 50 ns capture D, 70 and 90 ns SI, 110 and 130 ns D again,
* 170 ns SI after a reset, and 230 ns SI and 250 ns D after a long reset
Vd d 0 pwl(0 {1*vdd} 24n {1*vdd} 24.1n {0*vdd} 44n {0*vdd} 44.1n {1*vdd} 64n {1*vdd} 64.1n {1*vdd} 84n {1*vdd} 84.1n {0*vdd} 104n {0*vdd} 104.1n {0*vdd} 124n {0*vdd} 124.1n {1*vdd} 144n {1*vdd} 144.1n {1*vdd} 164n {1*vdd} 164.1n {1*vdd} 184n {1*vdd} 184.1n {1*vdd} 204n {1*vdd} 204.1n {1*vdd} 224n {1*vdd} 224.1n {0*vdd} 244n {0*vdd} 244.1n {0*vdd})
Vse se 0 pwl(0 {0*vdd} 24n {0*vdd} 24.1n {0*vdd} 44n {0*vdd} 44.1n {0*vdd} 64n {0*vdd} 64.1n {1*vdd} 84n {1*vdd} 84.1n {1*vdd} 104n {1*vdd} 104.1n {0*vdd} 124n {0*vdd} 124.1n {0*vdd} 144n {0*vdd} 144.1n {0*vdd} 164n {0*vdd} 164.1n {1*vdd} 184n {1*vdd} 184.1n {1*vdd} 204n {1*vdd} 204.1n {1*vdd} 224n {1*vdd} 224.1n {1*vdd} 244n {1*vdd} 244.1n {0*vdd})
Vsi si 0 pwl(0 {0*vdd} 24n {0*vdd} 24.1n {1*vdd} 44n {1*vdd} 44.1n {0*vdd} 64n {0*vdd} 64.1n {0*vdd} 84n {0*vdd} 84.1n {1*vdd} 104n {1*vdd} 104.1n {1*vdd} 124n {1*vdd} 124.1n {0*vdd} 144n {0*vdd} 144.1n {0*vdd} 164n {0*vdd} 164.1n {1*vdd} 184n {1*vdd} 184.1n {1*vdd} 204n {1*vdd} 204.1n {1*vdd} 224n {1*vdd} 224.1n {1*vdd} 244n {1*vdd} 244.1n {1*vdd})

* the same inputs changed 4 ns after each rising edge, in the high phase
Vd_high d_high 0 pwl(0 {1*vdd} 14n {1*vdd} 14.1n {0*vdd} 34n {0*vdd} 34.1n {1*vdd} 54n {1*vdd} 54.1n {1*vdd} 74n {1*vdd} 74.1n {0*vdd} 94n {0*vdd} 94.1n {0*vdd} 114n {0*vdd} 114.1n {1*vdd} 134n {1*vdd} 134.1n {1*vdd} 154n {1*vdd} 154.1n {1*vdd} 174n {1*vdd} 174.1n {1*vdd} 194n {1*vdd} 194.1n {1*vdd} 214n {1*vdd} 214.1n {0*vdd} 234n {0*vdd} 234.1n {0*vdd})
Vse_high se_high 0 pwl(0 {0*vdd} 14n {0*vdd} 14.1n {0*vdd} 34n {0*vdd} 34.1n {0*vdd} 54n {0*vdd} 54.1n {1*vdd} 74n {1*vdd} 74.1n {1*vdd} 94n {1*vdd} 94.1n {0*vdd} 114n {0*vdd} 114.1n {0*vdd} 134n {0*vdd} 134.1n {0*vdd} 154n {0*vdd} 154.1n {1*vdd} 174n {1*vdd} 174.1n {1*vdd} 194n {1*vdd} 194.1n {1*vdd} 214n {1*vdd} 214.1n {1*vdd} 234n {1*vdd} 234.1n {0*vdd})
Vsi_high si_high 0 pwl(0 {0*vdd} 14n {0*vdd} 14.1n {1*vdd} 34n {1*vdd} 34.1n {0*vdd} 54n {0*vdd} 54.1n {0*vdd} 74n {0*vdd} 74.1n {1*vdd} 94n {1*vdd} 94.1n {1*vdd} 114n {1*vdd} 114.1n {0*vdd} 134n {0*vdd} 134.1n {0*vdd} 154n {0*vdd} 154.1n {1*vdd} 174n {1*vdd} 174.1n {1*vdd} 194n {1*vdd} 194.1n {1*vdd} 214n {1*vdd} 214.1n {1*vdd} 234n {1*vdd} 234.1n {1*vdd})

* reset: high phase 134 to 137 ns, low phase 163 to 166 ns, across two edges 183 to 224 ns
Vrst reset_b 0 pwl(0 {vdd}
+ 134n {vdd} 134.1n 0 137n 0 137.1n {vdd}
+ 163n {vdd} 163.1n 0 166n 0 166.1n {vdd}
+ 183n {vdd} 183.1n 0 224n 0 224.1n {vdd})

Xdut clk d reset_b se si 0 0 vpwr vpwr q uf_tspc_sdffr_1
Cload q 0 10f
Xhigh clk d_high reset_b se_high si_high 0 0 vpwr vpwr q_high uf_tspc_sdffr_1
Chigh q_high 0 10f

.control
set num_threads=1
echo corner = $corner
echo supply_v = $&vdd
echo temperature_c = $temp
tran 5p 260n 0 0.5n
let half = vdd/2
let low_limit = 0.1*vdd

* check Q at the end of each interval
compose sample_ns values 19 29 39 49 59 69 79 89 99 109 119 129 133 136 149 159 162 165 169 179 182 189 199 219 229 239 249 259
compose expected values 1 1 0 0 1 1 0 0 1 1 0 0 1 0 0 1 1 0 0 1 1 0 0 0 0 1 1 0
let errors = 0
let index = 0
while index < length(sample_ns)
  let at_time = sample_ns[index]*1e-9
  meas tran level find v(q) at=$&at_time
  meas tran level_high find v(q_high) at=$&at_time
  let bit = level gt half
  let bit_high = level_high gt half
  let wrong = (bit ne expected[index]) + (bit_high ne expected[index])
  let errors = errors + wrong
  let sample_time = sample_ns[index]
  let want = expected[index]
  echo sample t_ns = $&sample_time q_v = $&level q_high_v = $&level_high expected = $&want wrong = $&wrong
  let index = index + 1
end

* check that Q stays low after each release until the next edge
meas tran q_after_high_release_v max v(q) from=137.2n to=150.0n
meas tran q_after_low_release_v max v(q) from=166.2n to=170.0n
meas tran q_reset_held_v max v(q) from=184n to=230.0n
meas tran q_high_after_high_release_v max v(q_high) from=137.2n to=150.0n
meas tran q_high_after_low_release_v max v(q_high) from=166.2n to=170.0n
meas tran q_high_reset_held_v max v(q_high) from=184n to=230.0n
let errors = errors + (q_high_after_high_release_v gt low_limit)
let errors = errors + (q_high_after_low_release_v gt low_limit)
let errors = errors + (q_high_reset_held_v gt low_limit)
let errors = errors + (q_after_high_release_v gt low_limit)
let errors = errors + (q_after_low_release_v gt low_limit)
let errors = errors + (q_reset_held_v gt low_limit)
echo q_after_high_release_v = $&q_after_high_release_v
echo q_after_low_release_v = $&q_after_low_release_v
echo q_reset_held_v = $&q_reset_held_v
echo function_errors = $&errors

* measure clock-to-Q at 10 fF from D and from SI, and reset-to-Q
meas tran d_fall when v(q)=$&half fall=1 from=30n to=40n
meas tran d_rise when v(q)=$&half rise=1 from=50n to=60n
meas tran si_fall when v(q)=$&half fall=1 from=70n to=80n
meas tran si_rise when v(q)=$&half rise=1 from=90n to=100n
meas tran q_reset_high when v(q)=$&half fall=1 from=134n to=137n
meas tran q_reset_low when v(q)=$&half fall=1 from=163n to=166n
let clk_q_rise_ps = (d_rise - 50.05n)*1e12
let clk_q_fall_ps = (d_fall - 30.05n)*1e12
let clk_q_rise_scan_ps = (si_rise - 90.05n)*1e12
let clk_q_fall_scan_ps = (si_fall - 70.05n)*1e12
let reset_q_clk_high_ps = (q_reset_high - 134.05n)*1e12
let reset_q_clk_low_ps = (q_reset_low - 163.05n)*1e12
echo clk_q_rise_ps = $&clk_q_rise_ps
echo clk_q_fall_ps = $&clk_q_fall_ps
echo clk_q_rise_scan_ps = $&clk_q_rise_scan_ps
echo clk_q_fall_scan_ps = $&clk_q_fall_scan_ps
echo reset_q_clk_high_ps = $&reset_q_clk_high_ps
echo reset_q_clk_low_ps = $&reset_q_clk_low_ps
.endc
.end
