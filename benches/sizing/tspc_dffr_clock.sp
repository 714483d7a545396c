uf_tspc_dffr_1 clock-pin charge and energy per cycle
.include tspc_dffr_cell.sp
.csparam vdd = {vdd}

* three copies, each with its own clock and supply source
* data held at 0, held at 1, and toggling every cycle (activity 1)
* Q is unloaded. Clock at 50 MHz with 0.1 ns edges, rising at 10 ns and every 20 ns after.
Vrst reset_b 0 {vdd}
Vd1 d1 0 {vdd}
Vdt dt 0 pulse(0 {vdd} 5n 0.1n 0.1n 19.9n 40n)
Vclk0 clk0 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vclk1 clk1 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vclkt clkt 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr0 vpwr0 0 {vdd}
Vpwr1 vpwr1 0 {vdd}
Vpwrt vpwrt 0 {vdd}
X0 clk0 0 reset_b 0 0 vpwr0 vpwr0 q0 uf_tspc_dffr_1
X1 clk1 d1 reset_b 0 0 vpwr1 vpwr1 q1 uf_tspc_dffr_1
Xt clkt dt reset_b 0 0 vpwrt vpwrt qt uf_tspc_dffr_1

* a 2 fF capacitor on a fourth clock source checks the charge measurement
Vclkc clkc 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Ccheck clkc 0 2f

.control
set num_threads=1
echo corner = $corner
* Keep the step at 10 ps or less everywhere. Larger steps between the edges
* let the trapezoidal rule ring in a source current, which put 9.8 fC on the
* 2 fF check capacitor instead of 6.6 fC.
tran 1p 150n 0 10p

* measure over two clock periods from 109.9 ns, after four edges have set every node
* The charge that the clock source delivers while the clock rises and stays
* high gives the pin capacitance. Internal energy is what the supply and the
* clock source deliver over the period, and the pin's C*VDD^2 is added apart.
foreach case 0 1 t
  meas tran charge_rise_a integ i(vclk$case) from=109.9n to=119.9n
  meas tran charge_rise_b integ i(vclk$case) from=129.9n to=139.9n
  let power_pwr = -v(vpwr$case)*i(vpwr$case)
  let power_clk = -v(clk$case)*i(vclk$case)
  meas tran energy_pwr integ power_pwr from=109.9n to=149.9n
  meas tran energy_clk integ power_clk from=109.9n to=149.9n
  let charge_fc = -(charge_rise_a + charge_rise_b)/2*1e15
  let cap_ff = charge_fc/vdd
  let internal_pj = (energy_pwr + energy_clk)/2*1e12
  let pin_pj = cap_ff*1e-15*vdd*vdd*1e12
  let total_pj = internal_pj + pin_pj
  echo data = $case clk_charge_fc = $&charge_fc clk_cap_ff = $&cap_ff energy_internal_pj = $&internal_pj energy_pin_pj = $&pin_pj energy_total_pj = $&total_pj
end

* check the measurement on the capacitor
meas tran charge_check integ i(vclkc) from=109.9n to=119.9n
let check_ff = -charge_check/vdd*1e15
echo clk_cap_check_2ff_ff = $&check_ff
.endc
.end
