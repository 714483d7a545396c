uf_tspc_sdffr_1 stopped clock and lowest frequency
.include tspc_sdffr_cell.sp
.option gmin=1e-15
.param period = 10u
.csparam vdd = {vdd}

* clock in a level at 10 ns, capture at 30 ns, then stop the clock high or, after 40 ns, low
Vpwr vpwr 0 {vdd}
Vrst reset_b 0 {vdd}
Vse1 se1 0 {vdd}
Vclkh clkh 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
Vclkl clkl 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)

* store 1 and 0 from D or SI, with the input held or moved 0.5 ns after the last clock edge
Vd1 d1 0 pwl(0 0 22n 0 22.1n {vdd})
Vd1h d1h 0 pwl(0 0 22n 0 22.1n {vdd} 30.55n {vdd} 30.65n 0)
Vd1l d1l 0 pwl(0 0 22n 0 22.1n {vdd} 40.55n {vdd} 40.65n 0)
Vd0 d0 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
Vd0h d0h 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 30.55n 0 30.65n {vdd})
Vd0l d0l 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 40.55n 0 40.65n {vdd})

* store 1 from SI or 0 from D with D low and SI high, then move SE 0.5 ns
* after the last edge, so that the mux output changes while the clock is stopped
Vse1h se1h 0 pwl(0 0 22n 0 22.1n {vdd} 30.55n {vdd} 30.65n 0)
Vse1l se1l 0 pwl(0 0 22n 0 22.1n {vdd} 40.55n {vdd} 40.65n 0)
Vse0h se0h 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 30.55n 0 30.65n {vdd})
Vse0l se0l 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 40.55n 0 40.65n {vdd})
Xhigh1 clkh d1 reset_b 0 0 0 0 vpwr vpwr q_high1 uf_tspc_sdffr_1
Xhigh1_moved clkh d1h reset_b 0 0 0 0 vpwr vpwr q_high1_moved uf_tspc_sdffr_1
Xhigh0 clkh d0 reset_b 0 0 0 0 vpwr vpwr q_high0 uf_tspc_sdffr_1
Xhigh0_moved clkh d0h reset_b 0 0 0 0 vpwr vpwr q_high0_moved uf_tspc_sdffr_1
Xlow1 clkl d1 reset_b 0 0 0 0 vpwr vpwr q_low1 uf_tspc_sdffr_1
Xlow1_moved clkl d1l reset_b 0 0 0 0 vpwr vpwr q_low1_moved uf_tspc_sdffr_1
Xlow0 clkl d0 reset_b 0 0 0 0 vpwr vpwr q_low0 uf_tspc_sdffr_1
Xlow0_moved clkl d0l reset_b 0 0 0 0 vpwr vpwr q_low0_moved uf_tspc_sdffr_1
Xscan_high1_moved clkh 0 reset_b se1 d1h 0 0 vpwr vpwr q_scan_high1_moved uf_tspc_sdffr_1
Xscan_high0_moved clkh 0 reset_b se1 d0h 0 0 vpwr vpwr q_scan_high0_moved uf_tspc_sdffr_1
Xse_high1_moved clkh 0 reset_b se1h vpwr 0 0 vpwr vpwr q_se_high1_moved uf_tspc_sdffr_1
Xse_high0_moved clkh 0 reset_b se0h vpwr 0 0 vpwr vpwr q_se_high0_moved uf_tspc_sdffr_1
Xse_low1_moved clkl 0 reset_b se1l vpwr 0 0 vpwr vpwr q_se_low1_moved uf_tspc_sdffr_1
Xse_low0_moved clkl 0 reset_b se0l vpwr 0 0 vpwr vpwr q_se_low0_moved uf_tspc_sdffr_1

* running clock at 50% duty, first edge at 10 ns, capturing 1 1 0 0 1
* Data moves to the other level 0.5 ns after every rising edge and to the
* next captured level 0.5 ns after every falling edge, on D with SE low and
* on SI with SE high.
Vclkf clkf 0 pulse(0 {vdd} 10n 0.1n 0.1n {period/2-0.1n} {period})
Vdf df 0 pwl(0 {vdd}
+ {10.55n} {vdd} {10.65n} 0 {10.55n+period/2} 0 {10.65n+period/2} {vdd}
+ {10.55n+period} {vdd} {10.65n+period} 0 {10.55n+1.5*period} 0 {10.65n+1.5*period} 0
+ {10.55n+2*period} 0 {10.65n+2*period} {vdd} {10.55n+2.5*period} {vdd} {10.65n+2.5*period} 0
+ {10.55n+3*period} 0 {10.65n+3*period} {vdd} {10.55n+3.5*period} {vdd} {10.65n+3.5*period} {vdd}
+ {10.55n+4*period} {vdd} {10.65n+4*period} 0)
Xrun clkf df reset_b 0 0 0 0 vpwr vpwr q_run uf_tspc_sdffr_1
Xrun_scan clkf 0 reset_b se1 df 0 0 vpwr vpwr q_run_scan uf_tspc_sdffr_1

* lone off devices, for their off current
Xnoff vpwr 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xpoff 0 vpwr vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

.control
set num_threads=1
echo corner = $corner
echo supply_v = $&vdd
echo temperature_c = $temp
let half = vdd/2

* keep the sweep's results in the const plot, made before the first analysis
let fmin_khz = -1

* report the off current of each device type
op
let nfet_off_pa = @m.xnoff.msky130_fd_pr__nfet_g5v0d10v5[id]*1e12
let pfet_off_pa = @m.xpoff.msky130_fd_pr__pfet_g5v0d10v5[id]*1e12
echo nfet_off_0p42_pa = $&nfet_off_pa
echo pfet_off_0p42_pa = $&pfet_off_pa

* stop the clock at gmin 1e-15, then again at 1e-14
* Set gmin after the reset, because a reset restores the deck's own options.
* Each time counts from the last clock edge (30 ns high, 40 ns low), -1 if Q holds to 200 us.
foreach g 1e-15 1e-14
  reset
  option gmin=$g
  tran 20p 200u 0 20n
  echo gmin = $g
  let hold_us = 200
  let lost = -1
  meas tran lost when v(q_high1)=$&half fall=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 30.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = high1 lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_high1_moved)=$&half fall=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 30.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = high1_moved lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_high0)=$&half rise=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 30.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = high0 lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_high0_moved)=$&half rise=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 30.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = high0_moved lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_low1)=$&half fall=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 40.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = low1 lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_low1_moved)=$&half fall=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 40.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = low1_moved lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_low0)=$&half rise=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 40.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = low0 lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_low0_moved)=$&half rise=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 40.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = low0_moved lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_scan_high1_moved)=$&half fall=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 30.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = scan_high1_moved lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_scan_high0_moved)=$&half rise=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 30.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = scan_high0_moved lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_se_high1_moved)=$&half fall=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 30.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = se_high1_moved lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_se_high0_moved)=$&half rise=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 30.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = se_high0_moved lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_se_low1_moved)=$&half fall=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 40.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = se_low1_moved lost_us = $&lost_us

  let lost = -1
  meas tran lost when v(q_se_low0_moved)=$&half rise=1 from=45n
  let lost_us = -1
  if lost gt 0
    let lost_us = (lost - 40.05n)*1e6
    if lost_us lt hold_us
      let hold_us = lost_us
    end
  end
  echo stop = se_low0_moved lost_us = $&lost_us
  echo gmin = $g hold_us = $&hold_us
end

* run the clock at falling frequencies until Q loses a level at the end of a phase
* The lowest frequency tried is 20 kHz.
* Stored levels are 1 1 0 0 1. Q is sampled 2 ns before every clock edge.
foreach f 100 90 80 70 60 50 40 30 25 20
  let period_now = 1e-3/$f
  alterparam period = $&period_now
  reset
  option gmin=1e-15
  let stop_time = 10n + 4.5*period_now
  tran 20p $&stop_time 0 10n
  let period_now = 1e-3/$f
  compose expected values 1 1 0 0 1
  let errors = 0
  let k = 0
  while k < 5
    let end_high = 10.05n + k*period_now + period_now/2 - 2n
    meas tran q_high find v(q_run) at=$&end_high
    meas tran q_high_scan find v(q_run_scan) at=$&end_high
    let errors = errors + ((q_high gt half) ne expected[k]) + ((q_high_scan gt half) ne expected[k])
    if k < 4
      let end_low = 10.05n + (k + 1)*period_now - 2n
      meas tran q_low find v(q_run) at=$&end_low
      meas tran q_low_scan find v(q_run_scan) at=$&end_low
      let errors = errors + ((q_low gt half) ne expected[k]) + ((q_low_scan gt half) ne expected[k])
    end
    let k = k + 1
  end
  echo frequency_khz = $f errors = $&errors
  if errors gt 0
    break
  end
  let fmin_khz = $f
end
echo fmin_khz = $&fmin_khz
.endc
.end
