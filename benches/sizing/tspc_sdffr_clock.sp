uf_tspc_sdffr_1 clock-pin charge and energy per cycle
.include tspc_sdffr_cell.sp
.csparam vdd = {vdd}

* copies with D held at 0, held at 1 and toggling (SE low), SI held and
* toggling (SE high), and SE toggling with D at 0 and SI at 1
* Each has its own clock and supply source, and Q is unloaded.
* Clock at 50 MHz with 0.1 ns edges, rising at 10 ns and every 20 ns after.
Vrst reset_b 0 {vdd}
Vse1 se1 0 {vdd}
Vd1 d1 0 {vdd}
Vdt dt 0 pulse(0 {vdd} 5n 0.1n 0.1n 19.9n 40n)
Vclk_d0 clk_d0 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_d0 vpwr_d0 0 {vdd}
Xd0 clk_d0 0 reset_b 0 0 0 0 vpwr_d0 vpwr_d0 q_d0 uf_tspc_sdffr_1
Vclk_d1 clk_d1 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_d1 vpwr_d1 0 {vdd}
Xd1 clk_d1 d1 reset_b 0 0 0 0 vpwr_d1 vpwr_d1 q_d1 uf_tspc_sdffr_1
Vclk_dt clk_dt 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_dt vpwr_dt 0 {vdd}
Xdt clk_dt dt reset_b 0 0 0 0 vpwr_dt vpwr_dt q_dt uf_tspc_sdffr_1
Vclk_s0 clk_s0 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_s0 vpwr_s0 0 {vdd}
Xs0 clk_s0 0 reset_b se1 0 0 0 vpwr_s0 vpwr_s0 q_s0 uf_tspc_sdffr_1
Vclk_s1 clk_s1 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_s1 vpwr_s1 0 {vdd}
Xs1 clk_s1 0 reset_b se1 d1 0 0 vpwr_s1 vpwr_s1 q_s1 uf_tspc_sdffr_1
Vclk_st clk_st 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_st vpwr_st 0 {vdd}
Xst clk_st 0 reset_b se1 dt 0 0 vpwr_st vpwr_st q_st uf_tspc_sdffr_1
Vclk_set clk_set 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_set vpwr_set 0 {vdd}
Xset clk_set 0 reset_b dt d1 0 0 vpwr_set vpwr_set q_set uf_tspc_sdffr_1

* a 2 fF capacitor on its own clock source checks the charge measurement
Vclkc clkc 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Ccheck clkc 0 2f

.control
set num_threads=1
echo corner = $corner
echo supply_v = $&vdd
echo temperature_c = $temp
* Keep the step at 10 ps or less everywhere, as in the uf_tspc_dffr_1 deck,
* because larger steps let the trapezoidal rule ring in a source current.
tran 1p 150n 0 10p

* measure over two clock periods from 109.9 ns
foreach case d0 d1 dt s0 s1 st set
  meas tran charge_rise_a integ i(vclk_$case) from=109.9n to=119.9n
  meas tran charge_rise_b integ i(vclk_$case) from=129.9n to=139.9n
  let power_pwr = -v(vpwr_$case)*i(vpwr_$case)
  let power_clk = -v(clk_$case)*i(vclk_$case)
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
