uf_tie_1 output strength and cold start

* take the supply from the corner
.param supply = {vdd}
.csparam supply = {supply}

* size the devices
* Each source and drain runs 0.305 um from the gate edge to the diffusion end,
* as in a single gate column of the row template.
.param wn = 0.42 wp = 0.75 diff_length = 0.305
.csparam width_n = {wn}
.csparam width_p = {wp}

* build the cell with its junction areas
.subckt uf_tie_1 HI LO VPWR VGND
X0 LO HI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
+ ad={wn*diff_length} as={wn*diff_length} pd={2*(wn+diff_length)} ps={2*(wn+diff_length)}
X1 HI LO VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
+ ad={wp*diff_length} as={wp*diff_length} pd={2*(wp+diff_length)} ps={2*(wp+diff_length)}
.ends

* hold the supply for dc and ac, ramp it from 0 V in 100 ns for the transient
Vpwr vpwr 0 dc {supply} pwl(0 0 100n {supply})

* load the outputs, HI sinks current and LO sources it
Ihi hi 0 dc 0 ac 0
Ilo 0 lo dc 0 ac 0

* start the transient from 0 V on both outputs
Xtie hi lo vpwr 0 uf_tie_1
.ic v(hi)=0 v(lo)=0

.control

* run on one thread
set num_threads=1
option noinit

* keep results in the const plot
* Vectors made before the first analysis belong to the const plot, so they
* outlive the destroy that follows every measurement.
let hi_ohm = 0
let lo_ohm = 0
let hi_drop = 0
let lo_rise = 0
let hi_end = 0
let lo_end = 0
let lo_top = 0
let hi_ready = 0
let hi_level = 0.99*supply
let pair = 0
let wn_try = 0
let wp_try = 0

* list the recommended pair first, then the comparison pairs
compose wn_list values 0 0.42 0.75 1.00
compose wp_list values 0 0.42 0.75 1.50
let wn_list[0] = width_n
let wp_list[0] = width_p

* report the corner and widths
echo corner = $corner
echo supply_v = $&supply
echo temperature_c = $temp
echo tie_wn_um = $&width_n
echo tie_wp_um = $&width_p

* measure every pair
while pair < length(wn_list)
  let wn_try = wn_list[pair]
  let wp_try = wp_list[pair]
  alterparam wn = $&wn_try
  alterparam wp = $&wp_try
  reset

  * measure the small-signal output resistance at 1 kHz
  alter ihi acmag = 1
  alter ilo acmag = 0
  ac lin 1 1k 1k
  let hi_ohm = mag(v(hi))
  destroy all
  alter ihi acmag = 0
  alter ilo acmag = 1
  ac lin 1 1k 1k
  let lo_ohm = mag(v(lo))
  destroy all
  alter ilo acmag = 0

  * measure the level shift under a 10 uA load
  dc ihi 0 10u 10u
  let hi_drop = (v(hi)[0] - v(hi)[1])*1e3
  destroy all
  dc ilo 0 10u 10u
  let lo_rise = (v(lo)[1] - v(lo)[0])*1e3
  destroy all
  echo strength wn_um = $&wn_try wp_um = $&wp_try hi_r_ohm = $&hi_ohm lo_r_ohm = $&lo_ohm hi_drop_10ua_mv = $&hi_drop lo_rise_10ua_mv = $&lo_rise

  * start cold with every node at 0 V and the supply ramped over 100 ns
  tran 0.1n 1u uic
  meas tran hi_final find v(hi) at=1u
  meas tran lo_final find v(lo) at=1u
  meas tran lo_peak max v(lo)
  meas tran hi_settle when v(hi)=$&hi_level rise=1
  let hi_end = hi_final
  let lo_end = lo_final*1e3
  let lo_top = lo_peak*1e3
  let hi_ready = hi_settle*1e9
  destroy all
  echo start wn_um = $&wn_try wp_um = $&wp_try hi_final_v = $&hi_end lo_final_mv = $&lo_end lo_peak_mv = $&lo_top hi_99pct_ns = $&hi_ready

  * report the recommended pair by name
  if pair = 0
    echo tie_hi_r_ohm = $&hi_ohm
    echo tie_lo_r_ohm = $&lo_ohm
    echo tie_hi_drop_10ua_mv = $&hi_drop
    echo tie_lo_rise_10ua_mv = $&lo_rise
    echo tie_hi_final_v = $&hi_end
    echo tie_lo_final_mv = $&lo_end
    echo tie_lo_peak_mv = $&lo_top
    echo tie_hi_99pct_ns = $&hi_ready
  end

  let pair = pair + 1
end
.endc
.end
