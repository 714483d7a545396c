uf_tspc_sdffr_1 setup and hold of D, SI and SE by an edge sweep
.include tspc_sdffr_cell.sp
.param td = -2n
.csparam vdd = {vdd}

* clock in a level at 10 ns, capture at 30 ns, then hold the clock high for 5 us
* The long high phase checks that Q keeps the captured level to the end of
* the longest allowed phase, not only that it arrives in time.
Vpwr vpwr 0 {vdd}
Vrst reset_b 0 {vdd}
Vse1 se1 0 {vdd}
Vd1 d1 0 {vdd}
Vclk clk 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 5.03u {vdd} 5.0301u 0)

* edges with their 50% point at td from the capturing edge's 50% point
* A setup copy must capture the level after the edge and a hold copy the
* level before it. D copies run with SE low and SI low, SI copies with SE
* high and D low. SE copies hold D and SI at opposite levels and move SE.
Vsr s_r 0 pwl(0 0 {30n+td} 0 {30.1n+td} {vdd})
Vsf s_f 0 pwl(0 {vdd} {30n+td} {vdd} {30.1n+td} 0)
Vhf h_f 0 pwl(0 0 22n 0 22.1n {vdd} {30n+td} {vdd} {30.1n+td} 0)
Vhr h_r 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 {30n+td} 0 {30.1n+td} {vdd})
Xd_sr clk s_r reset_b 0 0 0 0 vpwr vpwr q_d_sr uf_tspc_sdffr_1
Cd_sr q_d_sr 0 10f
Xd_sf clk s_f reset_b 0 0 0 0 vpwr vpwr q_d_sf uf_tspc_sdffr_1
Cd_sf q_d_sf 0 10f
Xd_hf clk h_f reset_b 0 0 0 0 vpwr vpwr q_d_hf uf_tspc_sdffr_1
Cd_hf q_d_hf 0 10f
Xd_hr clk h_r reset_b 0 0 0 0 vpwr vpwr q_d_hr uf_tspc_sdffr_1
Cd_hr q_d_hr 0 10f
Xsi_sr clk 0 reset_b se1 s_r 0 0 vpwr vpwr q_si_sr uf_tspc_sdffr_1
Csi_sr q_si_sr 0 10f
Xsi_sf clk 0 reset_b se1 s_f 0 0 vpwr vpwr q_si_sf uf_tspc_sdffr_1
Csi_sf q_si_sf 0 10f
Xsi_hf clk 0 reset_b se1 h_f 0 0 vpwr vpwr q_si_hf uf_tspc_sdffr_1
Csi_hf q_si_hf 0 10f
Xsi_hr clk 0 reset_b se1 h_r 0 0 vpwr vpwr q_si_hr uf_tspc_sdffr_1
Csi_hr q_si_hr 0 10f
Xse_d0_sr clk 0 reset_b s_r d1 0 0 vpwr vpwr q_se_d0_sr uf_tspc_sdffr_1
Cse_d0_sr q_se_d0_sr 0 10f
Xse_d0_sf clk 0 reset_b s_f d1 0 0 vpwr vpwr q_se_d0_sf uf_tspc_sdffr_1
Cse_d0_sf q_se_d0_sf 0 10f
Xse_d0_hr clk 0 reset_b h_r d1 0 0 vpwr vpwr q_se_d0_hr uf_tspc_sdffr_1
Cse_d0_hr q_se_d0_hr 0 10f
Xse_d0_hf clk 0 reset_b h_f d1 0 0 vpwr vpwr q_se_d0_hf uf_tspc_sdffr_1
Cse_d0_hf q_se_d0_hf 0 10f
Xse_d1_sr clk d1 reset_b s_r 0 0 0 vpwr vpwr q_se_d1_sr uf_tspc_sdffr_1
Cse_d1_sr q_se_d1_sr 0 10f
Xse_d1_sf clk d1 reset_b s_f 0 0 0 vpwr vpwr q_se_d1_sf uf_tspc_sdffr_1
Cse_d1_sf q_se_d1_sf 0 10f
Xse_d1_hr clk d1 reset_b h_r 0 0 0 vpwr vpwr q_se_d1_hr uf_tspc_sdffr_1
Cse_d1_hr q_se_d1_hr 0 10f
Xse_d1_hf clk d1 reset_b h_f 0 0 0 vpwr vpwr q_se_d1_hf uf_tspc_sdffr_1
Cse_d1_hf q_se_d1_hf 0 10f

.control
set num_threads=1
echo corner = $corner
echo supply_v = $&vdd
echo temperature_c = $temp
let half = vdd/2
let edge = 30.05e-9

* reference delays come from the two far points, which run first
let ref_d_sr = -1
let open_d_sr = 1
let last_d_sr = 0
let limit_d_sr = -999
let ref_d_sf = -1
let open_d_sf = 1
let last_d_sf = 0
let limit_d_sf = -999
let ref_d_hf = -1
let open_d_hf = 1
let last_d_hf = 0
let limit_d_hf = -999
let ref_d_hr = -1
let open_d_hr = 1
let last_d_hr = 0
let limit_d_hr = -999
let ref_si_sr = -1
let open_si_sr = 1
let last_si_sr = 0
let limit_si_sr = -999
let ref_si_sf = -1
let open_si_sf = 1
let last_si_sf = 0
let limit_si_sf = -999
let ref_si_hf = -1
let open_si_hf = 1
let last_si_hf = 0
let limit_si_hf = -999
let ref_si_hr = -1
let open_si_hr = 1
let last_si_hr = 0
let limit_si_hr = -999
let ref_se_d0_sr = -1
let open_se_d0_sr = 1
let last_se_d0_sr = 0
let limit_se_d0_sr = -999
let ref_se_d0_sf = -1
let open_se_d0_sf = 1
let last_se_d0_sf = 0
let limit_se_d0_sf = -999
let ref_se_d0_hr = -1
let open_se_d0_hr = 1
let last_se_d0_hr = 0
let limit_se_d0_hr = -999
let ref_se_d0_hf = -1
let open_se_d0_hf = 1
let last_se_d0_hf = 0
let limit_se_d0_hf = -999
let ref_se_d1_sr = -1
let open_se_d1_sr = 1
let last_se_d1_sr = 0
let limit_se_d1_sr = -999
let ref_se_d1_sf = -1
let open_se_d1_sf = 1
let last_se_d1_sf = 0
let limit_se_d1_sf = -999
let ref_se_d1_hr = -1
let open_se_d1_hr = 1
let last_se_d1_hr = 0
let limit_se_d1_hr = -999
let ref_se_d1_hf = -1
let open_se_d1_hf = 1
let last_se_d1_hf = 0
let limit_se_d1_hf = -999
let point = 0

* run each edge
foreach t -2000 2000 -1000 -800 -700 -600 -500 -450 -400 -350 -300 -250 -200 -150 -100 -50 0 50 100 150 200 300
  let td_now = $t * 1e-12
  alterparam td = $&td_now
  reset
  tran 10p 5.04u 0 2n
  let passes = 0
  let crossing = -1
  meas tran crossing when v(q_d_sr)=$&half rise=1 from=$&edge
  meas tran level find v(q_d_sr) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 0
    let ref_d_sr = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_d_sr) and (level gt half)
  echo point copy = d_sr td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    let open_d_sr = open_d_sr and pass
    if open_d_sr
      let limit_d_sr = -1*td_now*1e12
    end
  end
  let crossing = -1
  meas tran crossing when v(q_d_sf)=$&half fall=1 from=$&edge
  meas tran level find v(q_d_sf) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 0
    let ref_d_sf = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_d_sf) and (level lt half)
  echo point copy = d_sf td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    let open_d_sf = open_d_sf and pass
    if open_d_sf
      let limit_d_sf = -1*td_now*1e12
    end
  end
  let crossing = -1
  meas tran crossing when v(q_d_hf)=$&half rise=1 from=$&edge
  meas tran level find v(q_d_hf) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 1
    let ref_d_hf = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_d_hf) and (level gt half)
  echo point copy = d_hf td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    if pass and not last_d_hf
      let limit_d_hf = td_now*1e12
    end
    let last_d_hf = pass
  end
  let crossing = -1
  meas tran crossing when v(q_d_hr)=$&half fall=1 from=$&edge
  meas tran level find v(q_d_hr) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 1
    let ref_d_hr = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_d_hr) and (level lt half)
  echo point copy = d_hr td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    if pass and not last_d_hr
      let limit_d_hr = td_now*1e12
    end
    let last_d_hr = pass
  end
  let crossing = -1
  meas tran crossing when v(q_si_sr)=$&half rise=1 from=$&edge
  meas tran level find v(q_si_sr) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 0
    let ref_si_sr = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_si_sr) and (level gt half)
  echo point copy = si_sr td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    let open_si_sr = open_si_sr and pass
    if open_si_sr
      let limit_si_sr = -1*td_now*1e12
    end
  end
  let crossing = -1
  meas tran crossing when v(q_si_sf)=$&half fall=1 from=$&edge
  meas tran level find v(q_si_sf) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 0
    let ref_si_sf = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_si_sf) and (level lt half)
  echo point copy = si_sf td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    let open_si_sf = open_si_sf and pass
    if open_si_sf
      let limit_si_sf = -1*td_now*1e12
    end
  end
  let crossing = -1
  meas tran crossing when v(q_si_hf)=$&half rise=1 from=$&edge
  meas tran level find v(q_si_hf) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 1
    let ref_si_hf = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_si_hf) and (level gt half)
  echo point copy = si_hf td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    if pass and not last_si_hf
      let limit_si_hf = td_now*1e12
    end
    let last_si_hf = pass
  end
  let crossing = -1
  meas tran crossing when v(q_si_hr)=$&half fall=1 from=$&edge
  meas tran level find v(q_si_hr) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 1
    let ref_si_hr = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_si_hr) and (level lt half)
  echo point copy = si_hr td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    if pass and not last_si_hr
      let limit_si_hr = td_now*1e12
    end
    let last_si_hr = pass
  end
  let crossing = -1
  meas tran crossing when v(q_se_d0_sr)=$&half rise=1 from=$&edge
  meas tran level find v(q_se_d0_sr) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 0
    let ref_se_d0_sr = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_se_d0_sr) and (level gt half)
  echo point copy = se_d0_sr td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    let open_se_d0_sr = open_se_d0_sr and pass
    if open_se_d0_sr
      let limit_se_d0_sr = -1*td_now*1e12
    end
  end
  let crossing = -1
  meas tran crossing when v(q_se_d0_sf)=$&half fall=1 from=$&edge
  meas tran level find v(q_se_d0_sf) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 0
    let ref_se_d0_sf = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_se_d0_sf) and (level lt half)
  echo point copy = se_d0_sf td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    let open_se_d0_sf = open_se_d0_sf and pass
    if open_se_d0_sf
      let limit_se_d0_sf = -1*td_now*1e12
    end
  end
  let crossing = -1
  meas tran crossing when v(q_se_d0_hr)=$&half fall=1 from=$&edge
  meas tran level find v(q_se_d0_hr) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 1
    let ref_se_d0_hr = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_se_d0_hr) and (level lt half)
  echo point copy = se_d0_hr td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    if pass and not last_se_d0_hr
      let limit_se_d0_hr = td_now*1e12
    end
    let last_se_d0_hr = pass
  end
  let crossing = -1
  meas tran crossing when v(q_se_d0_hf)=$&half rise=1 from=$&edge
  meas tran level find v(q_se_d0_hf) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 1
    let ref_se_d0_hf = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_se_d0_hf) and (level gt half)
  echo point copy = se_d0_hf td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    if pass and not last_se_d0_hf
      let limit_se_d0_hf = td_now*1e12
    end
    let last_se_d0_hf = pass
  end
  let crossing = -1
  meas tran crossing when v(q_se_d1_sr)=$&half fall=1 from=$&edge
  meas tran level find v(q_se_d1_sr) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 0
    let ref_se_d1_sr = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_se_d1_sr) and (level lt half)
  echo point copy = se_d1_sr td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    let open_se_d1_sr = open_se_d1_sr and pass
    if open_se_d1_sr
      let limit_se_d1_sr = -1*td_now*1e12
    end
  end
  let crossing = -1
  meas tran crossing when v(q_se_d1_sf)=$&half rise=1 from=$&edge
  meas tran level find v(q_se_d1_sf) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 0
    let ref_se_d1_sf = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_se_d1_sf) and (level gt half)
  echo point copy = se_d1_sf td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    let open_se_d1_sf = open_se_d1_sf and pass
    if open_se_d1_sf
      let limit_se_d1_sf = -1*td_now*1e12
    end
  end
  let crossing = -1
  meas tran crossing when v(q_se_d1_hr)=$&half rise=1 from=$&edge
  meas tran level find v(q_se_d1_hr) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 1
    let ref_se_d1_hr = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_se_d1_hr) and (level gt half)
  echo point copy = se_d1_hr td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    if pass and not last_se_d1_hr
      let limit_se_d1_hr = td_now*1e12
    end
    let last_se_d1_hr = pass
  end
  let crossing = -1
  meas tran crossing when v(q_se_d1_hf)=$&half fall=1 from=$&edge
  meas tran level find v(q_se_d1_hf) at=5.02u
  let delay = (crossing - edge)*1e12
  if crossing lt 0
    let delay = -1
  end
  if point eq 1
    let ref_se_d1_hf = delay
  end
  let pass = (delay gt 0) and (delay le 1.1*ref_se_d1_hf) and (level lt half)
  echo point copy = se_d1_hf td_ps = $t q_ps = $&delay pass = $&pass
  if point gt 1
    if pass and not last_se_d1_hf
      let limit_se_d1_hf = td_now*1e12
    end
    let last_se_d1_hf = pass
  end
  let point = point + 1
end

* report the constraints, setup for s copies and hold for h copies
echo setup_d_sr_ps = $&limit_d_sr reference_q_ps = $&ref_d_sr
echo setup_d_sf_ps = $&limit_d_sf reference_q_ps = $&ref_d_sf
echo hold_d_hf_ps = $&limit_d_hf reference_q_ps = $&ref_d_hf
echo hold_d_hr_ps = $&limit_d_hr reference_q_ps = $&ref_d_hr
echo setup_si_sr_ps = $&limit_si_sr reference_q_ps = $&ref_si_sr
echo setup_si_sf_ps = $&limit_si_sf reference_q_ps = $&ref_si_sf
echo hold_si_hf_ps = $&limit_si_hf reference_q_ps = $&ref_si_hf
echo hold_si_hr_ps = $&limit_si_hr reference_q_ps = $&ref_si_hr
echo setup_se_d0_sr_ps = $&limit_se_d0_sr reference_q_ps = $&ref_se_d0_sr
echo setup_se_d0_sf_ps = $&limit_se_d0_sf reference_q_ps = $&ref_se_d0_sf
echo hold_se_d0_hr_ps = $&limit_se_d0_hr reference_q_ps = $&ref_se_d0_hr
echo hold_se_d0_hf_ps = $&limit_se_d0_hf reference_q_ps = $&ref_se_d0_hf
echo setup_se_d1_sr_ps = $&limit_se_d1_sr reference_q_ps = $&ref_se_d1_sr
echo setup_se_d1_sf_ps = $&limit_se_d1_sf reference_q_ps = $&ref_se_d1_sf
echo hold_se_d1_hr_ps = $&limit_se_d1_hr reference_q_ps = $&ref_se_d1_hr
echo hold_se_d1_hf_ps = $&limit_se_d1_hf reference_q_ps = $&ref_se_d1_hf
.endc
.end
