uf_tspc_dffr_1 setup and hold by a data-edge sweep
.include tspc_dffr_cell.sp
.param td = -2n
.csparam vdd = {vdd}

* clock in a level at 10 ns, capture at 30 ns, then hold the clock high for 5 us
* The long high phase checks that Q keeps the captured level to the end of
* the longest allowed phase, not only that it arrives in time.
Vpwr vpwr 0 {vdd}
Vrst reset_b 0 {vdd}
Vclk clk 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 5.03u {vdd} 5.0301u 0)

* data edges, each with its 50% point at td from the capturing edge's 50% point
* The setup copies must capture the new level and the hold copies must keep the old one.
Vsr d_sr 0 pwl(0 0 {30n+td} 0 {30.1n+td} {vdd})
Vsf d_sf 0 pwl(0 {vdd} {30n+td} {vdd} {30.1n+td} 0)
Vhf d_hf 0 pwl(0 0 22n 0 22.1n {vdd} {30n+td} {vdd} {30.1n+td} 0)
Vhr d_hr 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 {30n+td} 0 {30.1n+td} {vdd})
Xsr clk d_sr reset_b 0 0 vpwr vpwr q_sr uf_tspc_dffr_1
Xsf clk d_sf reset_b 0 0 vpwr vpwr q_sf uf_tspc_dffr_1
Xhf clk d_hf reset_b 0 0 vpwr vpwr q_hf uf_tspc_dffr_1
Xhr clk d_hr reset_b 0 0 vpwr vpwr q_hr uf_tspc_dffr_1
Csr q_sr 0 10f
Csf q_sf 0 10f
Chf q_hf 0 10f
Chr q_hr 0 10f

.control
set num_threads=1
echo corner = $corner
let half = vdd/2
let edge = 30.05e-9

* reference delays come from the two far points, which run first
let point = 0
let ref_sr = -1
let ref_sf = -1
let ref_hf = -1
let ref_hr = -1
let open_sr = 1
let open_sf = 1
let last_hf = 0
let last_hr = 0
let setup_rise_ps = -1
let setup_fall_ps = -1
let hold_fall_ps = -1
let hold_rise_ps = -1

* run each data edge
foreach t -2000 2000 -600 -500 -400 -350 -300 -280 -260 -240 -220 -200 -190 -180 -170 -160 -150 -140 -130 -120 -110 -100 -90 -80 -70 -60 -50 -40 -30 -20 -10 0 10 20 30 40 50 60 70 80 90 100 120 140 160 200 250 300 400
  let td_now = $t * 1e-12
  alterparam td = $&td_now
  reset
  tran 10p 5.04u 0 2n

  * measure each delay and the level at the end of the phase
  let rise_sr = -1
  let fall_sf = -1
  let rise_hf = -1
  let fall_hr = -1
  meas tran rise_sr when v(q_sr)=$&half rise=1 from=$&edge
  meas tran fall_sf when v(q_sf)=$&half fall=1 from=$&edge
  meas tran rise_hf when v(q_hf)=$&half rise=1 from=$&edge
  meas tran fall_hr when v(q_hr)=$&half fall=1 from=$&edge
  meas tran end_sr find v(q_sr) at=5.02u
  meas tran end_sf find v(q_sf) at=5.02u
  meas tran end_hf find v(q_hf) at=5.02u
  meas tran end_hr find v(q_hr) at=5.02u
  let delay_sr = (rise_sr - edge)*1e12
  let delay_sf = (fall_sf - edge)*1e12
  let delay_hf = (rise_hf - edge)*1e12
  let delay_hr = (fall_hr - edge)*1e12
  if rise_sr lt 0
    let delay_sr = -1
  end
  if fall_sf lt 0
    let delay_sf = -1
  end
  if rise_hf lt 0
    let delay_hf = -1
  end
  if fall_hr lt 0
    let delay_hr = -1
  end
  if point eq 0
    let ref_sr = delay_sr
    let ref_sf = delay_sf
  end
  if point eq 1
    let ref_hf = delay_hf
    let ref_hr = delay_hr
  end

  * pass: in time within a 10% push-out, and kept to the end of the phase
  let pass_sr = (delay_sr gt 0) and (delay_sr le 1.1*ref_sr) and (end_sr gt half)
  let pass_sf = (delay_sf gt 0) and (delay_sf le 1.1*ref_sf) and (end_sf lt half)
  let pass_hf = (delay_hf gt 0) and (delay_hf le 1.1*ref_hf) and (end_hf gt half)
  let pass_hr = (delay_hr gt 0) and (delay_hr le 1.1*ref_hr) and (end_hr lt half)
  echo point td_ps = $t setup_rise_q_ps = $&delay_sr setup_fall_q_ps = $&delay_sf hold_fall_q_ps = $&delay_hf hold_rise_q_ps = $&delay_hr pass = $&pass_sr $&pass_sf $&pass_hf $&pass_hr

  * keep the latest setup point before the first failure, and the start of the last passing hold run
  if point gt 1
    let open_sr = open_sr and pass_sr
    let open_sf = open_sf and pass_sf
    if open_sr
      let setup_rise_ps = -1*td_now*1e12
    end
    if open_sf
      let setup_fall_ps = -1*td_now*1e12
    end
    if pass_hf and not last_hf
      let hold_fall_ps = td_now*1e12
    end
    if pass_hr and not last_hr
      let hold_rise_ps = td_now*1e12
    end
    let last_hf = pass_hf
    let last_hr = pass_hr
  end
  let point = point + 1
end

* report the constraints and their reference delays
echo reference_clk_q_rise_ps = $&ref_sr
echo reference_clk_q_fall_ps = $&ref_sf
echo setup_rise_ps = $&setup_rise_ps
echo setup_fall_ps = $&setup_fall_ps
echo hold_fall_ps = $&hold_fall_ps
echo hold_rise_ps = $&hold_rise_ps
.endc
.end
