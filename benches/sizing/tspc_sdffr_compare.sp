uf_tspc_sdffr_1 mux candidates, clock cost and timing
.include tspc_sdffr_cell.sp
.include tspc_sdffr_candidates_cell.sp
.param td = -2n
.csparam vdd = {vdd}

* clock cost: data held at 0, held at 1 and toggling, scan disabled
* Each copy has its own clock and supply source. Clock at 50 MHz with 0.1 ns edges.
Vrst reset_b 0 {vdd}
Vd1 d1 0 {vdd}
Vdt dt 0 pulse(0 {vdd} 5n 0.1n 0.1n 19.9n 40n)
Vclk_merged_0 clk_merged_0 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_merged_0 vpwr_merged_0 0 {vdd}
Xmerged_0 clk_merged_0 0 reset_b 0 0 0 0 vpwr_merged_0 vpwr_merged_0 q_merged_0 sdffr_merged
Vclk_merged_1 clk_merged_1 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_merged_1 vpwr_merged_1 0 {vdd}
Xmerged_1 clk_merged_1 d1 reset_b 0 0 0 0 vpwr_merged_1 vpwr_merged_1 q_merged_1 sdffr_merged
Vclk_merged_t clk_merged_t 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_merged_t vpwr_merged_t 0 {vdd}
Xmerged_t clk_merged_t dt reset_b 0 0 0 0 vpwr_merged_t vpwr_merged_t q_merged_t sdffr_merged
Vclk_tgate_0 clk_tgate_0 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_tgate_0 vpwr_tgate_0 0 {vdd}
Xtgate_0 clk_tgate_0 0 reset_b 0 0 0 0 vpwr_tgate_0 vpwr_tgate_0 q_tgate_0 sdffr_tgate
Vclk_tgate_1 clk_tgate_1 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_tgate_1 vpwr_tgate_1 0 {vdd}
Xtgate_1 clk_tgate_1 d1 reset_b 0 0 0 0 vpwr_tgate_1 vpwr_tgate_1 q_tgate_1 sdffr_tgate
Vclk_tgate_t clk_tgate_t 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_tgate_t vpwr_tgate_t 0 {vdd}
Xtgate_t clk_tgate_t dt reset_b 0 0 0 0 vpwr_tgate_t vpwr_tgate_t q_tgate_t sdffr_tgate
Vclk_gate_0 clk_gate_0 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_gate_0 vpwr_gate_0 0 {vdd}
Xgate_0 clk_gate_0 0 reset_b 0 0 0 0 vpwr_gate_0 vpwr_gate_0 q_gate_0 uf_tspc_sdffr_1
Vclk_gate_1 clk_gate_1 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_gate_1 vpwr_gate_1 0 {vdd}
Xgate_1 clk_gate_1 d1 reset_b 0 0 0 0 vpwr_gate_1 vpwr_gate_1 q_gate_1 uf_tspc_sdffr_1
Vclk_gate_t clk_gate_t 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vpwr_gate_t vpwr_gate_t 0 {vdd}
Xgate_t clk_gate_t dt reset_b 0 0 0 0 vpwr_gate_t vpwr_gate_t q_gate_t uf_tspc_sdffr_1

* clock-to-Q: clock in a level at 10 ns, capture at 30 ns, clock high until 40 ns
* Data edges have their 50% point at td from the capturing edge's 50% point,
* and the two runs put them 2 ns before and 2 ns after it.
Vtclk tclk 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
Vtpwr tpwr 0 {vdd}
Vse1 se1 0 {vdd}
Vsr s_r 0 pwl(0 0 {30n+td} 0 {30.1n+td} {vdd})
Vsf s_f 0 pwl(0 {vdd} {30n+td} {vdd} {30.1n+td} 0)
Vhf h_f 0 pwl(0 0 22n 0 22.1n {vdd} {30n+td} {vdd} {30.1n+td} 0)
Vhr h_r 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 {30n+td} 0 {30.1n+td} {vdd})
Xmerged_d_sr tclk s_r reset_b 0 0 0 0 tpwr tpwr q_merged_d_sr sdffr_merged
Cmerged_d_sr q_merged_d_sr 0 10f
Xmerged_d_sf tclk s_f reset_b 0 0 0 0 tpwr tpwr q_merged_d_sf sdffr_merged
Cmerged_d_sf q_merged_d_sf 0 10f
Xmerged_d_hf tclk h_f reset_b 0 0 0 0 tpwr tpwr q_merged_d_hf sdffr_merged
Cmerged_d_hf q_merged_d_hf 0 10f
Xmerged_d_hr tclk h_r reset_b 0 0 0 0 tpwr tpwr q_merged_d_hr sdffr_merged
Cmerged_d_hr q_merged_d_hr 0 10f
Xmerged_si_sr tclk 0 reset_b se1 s_r 0 0 tpwr tpwr q_merged_si_sr sdffr_merged
Cmerged_si_sr q_merged_si_sr 0 10f
Xmerged_si_sf tclk 0 reset_b se1 s_f 0 0 tpwr tpwr q_merged_si_sf sdffr_merged
Cmerged_si_sf q_merged_si_sf 0 10f
Xmerged_si_hf tclk 0 reset_b se1 h_f 0 0 tpwr tpwr q_merged_si_hf sdffr_merged
Cmerged_si_hf q_merged_si_hf 0 10f
Xmerged_si_hr tclk 0 reset_b se1 h_r 0 0 tpwr tpwr q_merged_si_hr sdffr_merged
Cmerged_si_hr q_merged_si_hr 0 10f
Xtgate_d_sr tclk s_r reset_b 0 0 0 0 tpwr tpwr q_tgate_d_sr sdffr_tgate
Ctgate_d_sr q_tgate_d_sr 0 10f
Xtgate_d_sf tclk s_f reset_b 0 0 0 0 tpwr tpwr q_tgate_d_sf sdffr_tgate
Ctgate_d_sf q_tgate_d_sf 0 10f
Xtgate_d_hf tclk h_f reset_b 0 0 0 0 tpwr tpwr q_tgate_d_hf sdffr_tgate
Ctgate_d_hf q_tgate_d_hf 0 10f
Xtgate_d_hr tclk h_r reset_b 0 0 0 0 tpwr tpwr q_tgate_d_hr sdffr_tgate
Ctgate_d_hr q_tgate_d_hr 0 10f
Xtgate_si_sr tclk 0 reset_b se1 s_r 0 0 tpwr tpwr q_tgate_si_sr sdffr_tgate
Ctgate_si_sr q_tgate_si_sr 0 10f
Xtgate_si_sf tclk 0 reset_b se1 s_f 0 0 tpwr tpwr q_tgate_si_sf sdffr_tgate
Ctgate_si_sf q_tgate_si_sf 0 10f
Xtgate_si_hf tclk 0 reset_b se1 h_f 0 0 tpwr tpwr q_tgate_si_hf sdffr_tgate
Ctgate_si_hf q_tgate_si_hf 0 10f
Xtgate_si_hr tclk 0 reset_b se1 h_r 0 0 tpwr tpwr q_tgate_si_hr sdffr_tgate
Ctgate_si_hr q_tgate_si_hr 0 10f
Xgate_d_sr tclk s_r reset_b 0 0 0 0 tpwr tpwr q_gate_d_sr uf_tspc_sdffr_1
Cgate_d_sr q_gate_d_sr 0 10f
Xgate_d_sf tclk s_f reset_b 0 0 0 0 tpwr tpwr q_gate_d_sf uf_tspc_sdffr_1
Cgate_d_sf q_gate_d_sf 0 10f
Xgate_d_hf tclk h_f reset_b 0 0 0 0 tpwr tpwr q_gate_d_hf uf_tspc_sdffr_1
Cgate_d_hf q_gate_d_hf 0 10f
Xgate_d_hr tclk h_r reset_b 0 0 0 0 tpwr tpwr q_gate_d_hr uf_tspc_sdffr_1
Cgate_d_hr q_gate_d_hr 0 10f
Xgate_si_sr tclk 0 reset_b se1 s_r 0 0 tpwr tpwr q_gate_si_sr uf_tspc_sdffr_1
Cgate_si_sr q_gate_si_sr 0 10f
Xgate_si_sf tclk 0 reset_b se1 s_f 0 0 tpwr tpwr q_gate_si_sf uf_tspc_sdffr_1
Cgate_si_sf q_gate_si_sf 0 10f
Xgate_si_hf tclk 0 reset_b se1 h_f 0 0 tpwr tpwr q_gate_si_hf uf_tspc_sdffr_1
Cgate_si_hf q_gate_si_hf 0 10f
Xgate_si_hr tclk 0 reset_b se1 h_r 0 0 tpwr tpwr q_gate_si_hr uf_tspc_sdffr_1
Cgate_si_hr q_gate_si_hr 0 10f

.control
set num_threads=1
echo corner = $corner
echo supply_v = $&vdd
echo temperature_c = $temp

* keep the sweep's results in the const plot, made before the first analysis
let half = vdd/2
let edge = 30.05e-9
let ref_merged_d_sr = -1
let ref_merged_d_sf = -1
let ref_merged_d_hf = -1
let ref_merged_d_hr = -1
let ref_merged_si_sr = -1
let ref_merged_si_sf = -1
let ref_merged_si_hf = -1
let ref_merged_si_hr = -1
let ref_tgate_d_sr = -1
let ref_tgate_d_sf = -1
let ref_tgate_d_hf = -1
let ref_tgate_d_hr = -1
let ref_tgate_si_sr = -1
let ref_tgate_si_sf = -1
let ref_tgate_si_hf = -1
let ref_tgate_si_hr = -1
let ref_gate_d_sr = -1
let ref_gate_d_sf = -1
let ref_gate_d_hf = -1
let ref_gate_d_hr = -1
let ref_gate_si_sr = -1
let ref_gate_si_sf = -1
let ref_gate_si_hf = -1
let ref_gate_si_hr = -1
let point = 0

* run the clock copies with the step at 10 ps or less
tran 1p 150n 0 10p

* measure charge and energy over two periods from 109.9 ns
foreach case merged_0 merged_1 merged_t tgate_0 tgate_1 tgate_t gate_0 gate_1 gate_t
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
  echo clock case = $case clk_cap_ff = $&cap_ff energy_internal_pj = $&internal_pj energy_total_pj = $&total_pj
end

* run the data edge far before and far after the capture
foreach t -2000 2000
  let td_now = $t * 1e-12
  alterparam td = $&td_now
  reset
  tran 5p 40n 0 20p
  let at_sr = -1
  meas tran at_sr when v(q_merged_d_sr)=$&half rise=1 from=$&edge
  meas tran end_sr find v(q_merged_d_sr) at=39.9n
  let delay_sr = (at_sr - edge)*1e12
  if at_sr lt 0
    let delay_sr = -1
  end
  let at_sf = -1
  meas tran at_sf when v(q_merged_d_sf)=$&half fall=1 from=$&edge
  meas tran end_sf find v(q_merged_d_sf) at=39.9n
  let delay_sf = (at_sf - edge)*1e12
  if at_sf lt 0
    let delay_sf = -1
  end
  let at_hf = -1
  meas tran at_hf when v(q_merged_d_hf)=$&half rise=1 from=$&edge
  meas tran end_hf find v(q_merged_d_hf) at=39.9n
  let delay_hf = (at_hf - edge)*1e12
  if at_hf lt 0
    let delay_hf = -1
  end
  let at_hr = -1
  meas tran at_hr when v(q_merged_d_hr)=$&half fall=1 from=$&edge
  meas tran end_hr find v(q_merged_d_hr) at=39.9n
  let delay_hr = (at_hr - edge)*1e12
  if at_hr lt 0
    let delay_hr = -1
  end
  if point eq 0
    let ref_merged_d_sr = delay_sr
    let ref_merged_d_sf = delay_sf
  end
  if point eq 1
    let ref_merged_d_hf = delay_hf
    let ref_merged_d_hr = delay_hr
  end
  echo point copy = merged_d td_ps = $t delays_ps = $&delay_sr $&delay_sf $&delay_hf $&delay_hr
  let at_sr = -1
  meas tran at_sr when v(q_merged_si_sr)=$&half rise=1 from=$&edge
  meas tran end_sr find v(q_merged_si_sr) at=39.9n
  let delay_sr = (at_sr - edge)*1e12
  if at_sr lt 0
    let delay_sr = -1
  end
  let at_sf = -1
  meas tran at_sf when v(q_merged_si_sf)=$&half fall=1 from=$&edge
  meas tran end_sf find v(q_merged_si_sf) at=39.9n
  let delay_sf = (at_sf - edge)*1e12
  if at_sf lt 0
    let delay_sf = -1
  end
  let at_hf = -1
  meas tran at_hf when v(q_merged_si_hf)=$&half rise=1 from=$&edge
  meas tran end_hf find v(q_merged_si_hf) at=39.9n
  let delay_hf = (at_hf - edge)*1e12
  if at_hf lt 0
    let delay_hf = -1
  end
  let at_hr = -1
  meas tran at_hr when v(q_merged_si_hr)=$&half fall=1 from=$&edge
  meas tran end_hr find v(q_merged_si_hr) at=39.9n
  let delay_hr = (at_hr - edge)*1e12
  if at_hr lt 0
    let delay_hr = -1
  end
  if point eq 0
    let ref_merged_si_sr = delay_sr
    let ref_merged_si_sf = delay_sf
  end
  if point eq 1
    let ref_merged_si_hf = delay_hf
    let ref_merged_si_hr = delay_hr
  end
  echo point copy = merged_si td_ps = $t delays_ps = $&delay_sr $&delay_sf $&delay_hf $&delay_hr
  let at_sr = -1
  meas tran at_sr when v(q_tgate_d_sr)=$&half rise=1 from=$&edge
  meas tran end_sr find v(q_tgate_d_sr) at=39.9n
  let delay_sr = (at_sr - edge)*1e12
  if at_sr lt 0
    let delay_sr = -1
  end
  let at_sf = -1
  meas tran at_sf when v(q_tgate_d_sf)=$&half fall=1 from=$&edge
  meas tran end_sf find v(q_tgate_d_sf) at=39.9n
  let delay_sf = (at_sf - edge)*1e12
  if at_sf lt 0
    let delay_sf = -1
  end
  let at_hf = -1
  meas tran at_hf when v(q_tgate_d_hf)=$&half rise=1 from=$&edge
  meas tran end_hf find v(q_tgate_d_hf) at=39.9n
  let delay_hf = (at_hf - edge)*1e12
  if at_hf lt 0
    let delay_hf = -1
  end
  let at_hr = -1
  meas tran at_hr when v(q_tgate_d_hr)=$&half fall=1 from=$&edge
  meas tran end_hr find v(q_tgate_d_hr) at=39.9n
  let delay_hr = (at_hr - edge)*1e12
  if at_hr lt 0
    let delay_hr = -1
  end
  if point eq 0
    let ref_tgate_d_sr = delay_sr
    let ref_tgate_d_sf = delay_sf
  end
  if point eq 1
    let ref_tgate_d_hf = delay_hf
    let ref_tgate_d_hr = delay_hr
  end
  echo point copy = tgate_d td_ps = $t delays_ps = $&delay_sr $&delay_sf $&delay_hf $&delay_hr
  let at_sr = -1
  meas tran at_sr when v(q_tgate_si_sr)=$&half rise=1 from=$&edge
  meas tran end_sr find v(q_tgate_si_sr) at=39.9n
  let delay_sr = (at_sr - edge)*1e12
  if at_sr lt 0
    let delay_sr = -1
  end
  let at_sf = -1
  meas tran at_sf when v(q_tgate_si_sf)=$&half fall=1 from=$&edge
  meas tran end_sf find v(q_tgate_si_sf) at=39.9n
  let delay_sf = (at_sf - edge)*1e12
  if at_sf lt 0
    let delay_sf = -1
  end
  let at_hf = -1
  meas tran at_hf when v(q_tgate_si_hf)=$&half rise=1 from=$&edge
  meas tran end_hf find v(q_tgate_si_hf) at=39.9n
  let delay_hf = (at_hf - edge)*1e12
  if at_hf lt 0
    let delay_hf = -1
  end
  let at_hr = -1
  meas tran at_hr when v(q_tgate_si_hr)=$&half fall=1 from=$&edge
  meas tran end_hr find v(q_tgate_si_hr) at=39.9n
  let delay_hr = (at_hr - edge)*1e12
  if at_hr lt 0
    let delay_hr = -1
  end
  if point eq 0
    let ref_tgate_si_sr = delay_sr
    let ref_tgate_si_sf = delay_sf
  end
  if point eq 1
    let ref_tgate_si_hf = delay_hf
    let ref_tgate_si_hr = delay_hr
  end
  echo point copy = tgate_si td_ps = $t delays_ps = $&delay_sr $&delay_sf $&delay_hf $&delay_hr
  let at_sr = -1
  meas tran at_sr when v(q_gate_d_sr)=$&half rise=1 from=$&edge
  meas tran end_sr find v(q_gate_d_sr) at=39.9n
  let delay_sr = (at_sr - edge)*1e12
  if at_sr lt 0
    let delay_sr = -1
  end
  let at_sf = -1
  meas tran at_sf when v(q_gate_d_sf)=$&half fall=1 from=$&edge
  meas tran end_sf find v(q_gate_d_sf) at=39.9n
  let delay_sf = (at_sf - edge)*1e12
  if at_sf lt 0
    let delay_sf = -1
  end
  let at_hf = -1
  meas tran at_hf when v(q_gate_d_hf)=$&half rise=1 from=$&edge
  meas tran end_hf find v(q_gate_d_hf) at=39.9n
  let delay_hf = (at_hf - edge)*1e12
  if at_hf lt 0
    let delay_hf = -1
  end
  let at_hr = -1
  meas tran at_hr when v(q_gate_d_hr)=$&half fall=1 from=$&edge
  meas tran end_hr find v(q_gate_d_hr) at=39.9n
  let delay_hr = (at_hr - edge)*1e12
  if at_hr lt 0
    let delay_hr = -1
  end
  if point eq 0
    let ref_gate_d_sr = delay_sr
    let ref_gate_d_sf = delay_sf
  end
  if point eq 1
    let ref_gate_d_hf = delay_hf
    let ref_gate_d_hr = delay_hr
  end
  echo point copy = gate_d td_ps = $t delays_ps = $&delay_sr $&delay_sf $&delay_hf $&delay_hr
  let at_sr = -1
  meas tran at_sr when v(q_gate_si_sr)=$&half rise=1 from=$&edge
  meas tran end_sr find v(q_gate_si_sr) at=39.9n
  let delay_sr = (at_sr - edge)*1e12
  if at_sr lt 0
    let delay_sr = -1
  end
  let at_sf = -1
  meas tran at_sf when v(q_gate_si_sf)=$&half fall=1 from=$&edge
  meas tran end_sf find v(q_gate_si_sf) at=39.9n
  let delay_sf = (at_sf - edge)*1e12
  if at_sf lt 0
    let delay_sf = -1
  end
  let at_hf = -1
  meas tran at_hf when v(q_gate_si_hf)=$&half rise=1 from=$&edge
  meas tran end_hf find v(q_gate_si_hf) at=39.9n
  let delay_hf = (at_hf - edge)*1e12
  if at_hf lt 0
    let delay_hf = -1
  end
  let at_hr = -1
  meas tran at_hr when v(q_gate_si_hr)=$&half fall=1 from=$&edge
  meas tran end_hr find v(q_gate_si_hr) at=39.9n
  let delay_hr = (at_hr - edge)*1e12
  if at_hr lt 0
    let delay_hr = -1
  end
  if point eq 0
    let ref_gate_si_sr = delay_sr
    let ref_gate_si_sf = delay_sf
  end
  if point eq 1
    let ref_gate_si_hf = delay_hf
    let ref_gate_si_hr = delay_hr
  end
  echo point copy = gate_si td_ps = $t delays_ps = $&delay_sr $&delay_sf $&delay_hf $&delay_hr
  let point = point + 1
end

* report each candidate's clock-to-Q
echo merged_d_clk_q_rise_ps = $&ref_merged_d_sr
echo merged_d_clk_q_fall_ps = $&ref_merged_d_sf
echo merged_si_clk_q_rise_ps = $&ref_merged_si_sr
echo merged_si_clk_q_fall_ps = $&ref_merged_si_sf
echo tgate_d_clk_q_rise_ps = $&ref_tgate_d_sr
echo tgate_d_clk_q_fall_ps = $&ref_tgate_d_sf
echo tgate_si_clk_q_rise_ps = $&ref_tgate_si_sr
echo tgate_si_clk_q_fall_ps = $&ref_tgate_si_sf
echo gate_d_clk_q_rise_ps = $&ref_gate_d_sr
echo gate_d_clk_q_fall_ps = $&ref_gate_d_sf
echo gate_si_clk_q_rise_ps = $&ref_gate_si_sr
echo gate_si_clk_q_fall_ps = $&ref_gate_si_sf
.endc
.end
