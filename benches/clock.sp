Clock-pin capacitance and clock energy per cycle of the TSPC flops
* Three copies of each flop, each on its own supply and clock source: D held at
* 0, D held at 1, and D toggling every cycle. Q is unloaded. The clock runs at
* 50 MHz with 0.1 ns edges and rises at 10 ns and every 20 ns after. The scan
* flop has SE and SI held low, so it captures D through its mux.

* reset until 5 ns, so every copy starts from Q = 0 with the clock low
Vreset reset_b 0 pwl(0 0 5n 0 5.1n {vdd})

* data held at 0
Vclk0 clk0 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr0 vpwr0 0 {vdd}
X0 clk0 0 reset_b 0 0 vpwr0 vpwr0 q0 uf_tspc_dffr_1

* data held at 1
Vclk1 clk1 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr1 vpwr1 0 {vdd}
Vd1 d1 0 {vdd}
X1 clk1 d1 reset_b 0 0 vpwr1 vpwr1 q1 uf_tspc_dffr_1

* data toggling, moved 5 ns into each low phase
Vclkt clkt 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwrt vpwrt 0 {vdd}
Vdt dt 0 pulse(0 {vdd} 5n 0.1n 0.1n 19.9n 40n)
Xt clkt dt reset_b 0 0 vpwrt vpwrt qt uf_tspc_dffr_1

* scan flop, data held at 0
Vclks0 clks0 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwrs0 vpwrs0 0 {vdd}
Xs0 clks0 0 reset_b 0 0 0 0 vpwrs0 vpwrs0 qs0 uf_tspc_sdffr_1

* scan flop, data held at 1
Vclks1 clks1 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwrs1 vpwrs1 0 {vdd}
Xs1 clks1 d1 reset_b 0 0 0 0 vpwrs1 vpwrs1 qs1 uf_tspc_sdffr_1

* scan flop, data toggling
Vclkst clkst 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwrst vpwrst 0 {vdd}
Xst clkst dt reset_b 0 0 0 0 vpwrst vpwrst qst uf_tspc_sdffr_1

.control
set num_threads=1

* Keep the step at 10 ps or less everywhere, because a larger step between
* the edges lets the trapezoidal rule ring in the source currents.
tran 1p 130n 0 10p

meas tran vdd_level find v(vpwr0) at=1n

* check the captured levels after four edges
meas tran q0_a find v(q0) at=108n
meas tran q0_b find v(q0) at=128n
meas tran q1_a find v(q1) at=108n
meas tran q1_b find v(q1) at=128n
meas tran qt_a find v(qt) at=108n
meas tran qt_b find v(qt) at=128n
let low = 0.1*vdd_level
let high = 0.9*vdd_level
let errors = (q0_a gt low) + (q0_b gt low) + (q1_a lt high) + (q1_b lt high) + (qt_a lt high) + (qt_b gt low)
echo "uf_tspc_dffr_1_clock_state_errors = $&errors"
meas tran qs0_a find v(qs0) at=108n
meas tran qs0_b find v(qs0) at=128n
meas tran qs1_a find v(qs1) at=108n
meas tran qs1_b find v(qs1) at=128n
meas tran qst_a find v(qst) at=108n
meas tran qst_b find v(qst) at=128n
let scan_errors = (qs0_a gt low) + (qs0_b gt low) + (qs1_a lt high) + (qs1_b lt high) + (qst_a lt high) + (qst_b gt low)
echo "uf_tspc_sdffr_1_clock_state_errors = $&scan_errors"

* measure two whole periods from just before the rise at 90 ns
* Charge into the clock pin over each rise and high phase gives the pin
* capacitance. The internal energy is what the supply and the ideal clock
* source deliver over the period, and the pin's C*VDD^2 is added apart.
foreach case 0 1 t s0 s1 st
  meas tran charge_a integ i(vclk$case) from=89.9n to=99.9n
  meas tran charge_b integ i(vclk$case) from=109.9n to=119.9n
  let power_supply = -v(vpwr$case)*i(vpwr$case)
  let power_clock = -v(clk$case)*i(vclk$case)
  meas tran energy_supply integ power_supply from=89.9n to=129.9n
  meas tran energy_clock integ power_clock from=89.9n to=129.9n
  let cap_$case = -(charge_a + charge_b)/2/vdd_level*1e15
  let internal_$case = (energy_supply + energy_clock)/2*1e12
  let pin_$case = cap_$case*vdd_level*vdd_level*1e-3
  let total_$case = internal_$case + pin_$case
end

* take the larger of the two held data levels
if total_1 gt total_0
  let internal_a0 = internal_1
  let pin_a0 = pin_1
else
  let internal_a0 = internal_0
  let pin_a0 = pin_0
end
if cap_1 gt cap_0
  let cap_a0 = cap_1
else
  let cap_a0 = cap_0
end
let energy_a0 = internal_a0 + pin_a0

* print the figures only from a cell that stored what it was given
if errors = 0
  echo "uf_tspc_dffr_1_cap_d0_ff = $&cap_0"
  echo "uf_tspc_dffr_1_cap_d1_ff = $&cap_1"
  echo "uf_tspc_dffr_1_cap_a0_ff = $&cap_a0"
  echo "uf_tspc_dffr_1_cap_a1_ff = $&cap_t"
  echo "uf_tspc_dffr_1_energy_d0_internal_pj = $&internal_0"
  echo "uf_tspc_dffr_1_energy_d1_internal_pj = $&internal_1"
  echo "uf_tspc_dffr_1_energy_a0_internal_pj = $&internal_a0"
  echo "uf_tspc_dffr_1_energy_a0_pin_pj = $&pin_a0"
  echo "uf_tspc_dffr_1_energy_a0_pj = $&energy_a0"
  echo "uf_tspc_dffr_1_energy_a1_internal_pj = $&internal_t"
  echo "uf_tspc_dffr_1_energy_a1_pin_pj = $&pin_t"
  echo "uf_tspc_dffr_1_energy_a1_pj = $&total_t"
end

* take the larger held level of the scan flop
if total_s1 gt total_s0
  let internal_sa0 = internal_s1
  let pin_sa0 = pin_s1
else
  let internal_sa0 = internal_s0
  let pin_sa0 = pin_s0
end
if cap_s1 gt cap_s0
  let cap_sa0 = cap_s1
else
  let cap_sa0 = cap_s0
end
let energy_sa0 = internal_sa0 + pin_sa0

* print the scan flop's figures
if scan_errors = 0
  echo "uf_tspc_sdffr_1_cap_d0_ff = $&cap_s0"
  echo "uf_tspc_sdffr_1_cap_d1_ff = $&cap_s1"
  echo "uf_tspc_sdffr_1_cap_a0_ff = $&cap_sa0"
  echo "uf_tspc_sdffr_1_cap_a1_ff = $&cap_st"
  echo "uf_tspc_sdffr_1_energy_d0_internal_pj = $&internal_s0"
  echo "uf_tspc_sdffr_1_energy_d1_internal_pj = $&internal_s1"
  echo "uf_tspc_sdffr_1_energy_a0_internal_pj = $&internal_sa0"
  echo "uf_tspc_sdffr_1_energy_a0_pin_pj = $&pin_sa0"
  echo "uf_tspc_sdffr_1_energy_a0_pj = $&energy_sa0"
  echo "uf_tspc_sdffr_1_energy_a1_internal_pj = $&internal_st"
  echo "uf_tspc_sdffr_1_energy_a1_pin_pj = $&pin_st"
  echo "uf_tspc_sdffr_1_energy_a1_pj = $&total_st"
end
.endc
.end
