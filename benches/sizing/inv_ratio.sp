uf_inv_1 pfet to nfet width ratio

* take the supply from the corner
.param supply = {vdd}
.csparam supply = {supply}

* size the devices
* Each source and drain runs 0.305 um from the gate edge to the diffusion end,
* as in a single gate column of the row template.
.param wn = 0.50 wp = 1.50 diff_length = 0.305
.csparam width_n = {wn}
.csparam width_p = {wp}

* build the cell with its junction areas
.subckt uf_inv_1 A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
+ ad={wn*diff_length} as={wn*diff_length} pd={2*(wn+diff_length)} ps={2*(wn+diff_length)}
X1 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
+ ad={wp*diff_length} as={wp*diff_length} pd={2*(wp+diff_length)} ps={2*(wp+diff_length)}
.ends

* drive the input
* A 0 to 100 % edge of 166.7 ps gives 100 ps from 20 % to 80 %.
Vpwr vpwr 0 {supply}
Vin a 0 pulse(0 {supply} 0.5n 166.7p 166.7p 2.5n 6n)

* load the inverter with four copies of itself
Xdut a y vpwr 0 uf_inv_1
Xload1 y load1 vpwr 0 uf_inv_1
Xload2 y load2 vpwr 0 uf_inv_1
Xload3 y load3 vpwr 0 uf_inv_1
Xload4 y load4 vpwr 0 uf_inv_1

.control

* run on one thread
set num_threads=1
option noinit

* keep results in the const plot
* Vectors made before the first analysis belong to the const plot, so they
* outlive the destroy that follows every measurement.
let half = supply/2
let fall = 0
let rise = 0
let skew = 0
let skew_last = 0
let row = 0
let column = 0
let step = 0
let steps = 0
let wn_try = 0
let wp_try = 0
let wp_last = 0
let wp_balanced = 0
let wn_start = 0
let wp_start = 0
let wn_step = 0
let wp_step = 0
let best_wn = 0
let best_wp = 0
let best_fall = 0
let best_rise = 0
let best_skew = 1

* report the corner and widths
echo corner = $corner
echo supply_v = $&supply
echo temperature_c = $temp
echo inv_wn_um = $&width_n
echo inv_wp_um = $&width_p

* measure the switching threshold
dc vin 0 $&supply 1m
meas dc vm find v(a) when v(y)=v(a)
echo inv_vm_v = $&vm
destroy all

* measure the delays
tran 1p 6n
meas tran tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
let fall = tphl*1e12
let rise = tplh*1e12
let skew = rise - fall
echo inv_tphl_ps = $&fall
echo inv_tplh_ps = $&rise
echo inv_skew_ps = $&skew
destroy all

* sweep and pick at the typical corner only
strcmp not_tt $corner tt
if $not_tt = 0

  * sweep nfet 0.42 to 1.00 um by 0.02 against pfet 0.42 to 1.50 um by 0.06
  let row = 0
  while row < 30
    let wn_try = 0.42 + 0.02*row
    let column = 0
    while column < 19
      let wp_try = 0.42 + 0.06*column
      alterparam wn = $&wn_try
      alterparam wp = $&wp_try
      reset
      tran 1p 6n
      meas tran tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
      meas tran tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
      let fall = tphl*1e12
      let rise = tplh*1e12
      let skew = rise - fall
      destroy all
      echo sweep wn_um = $&wn_try wp_um = $&wp_try tphl_ps = $&fall tplh_ps = $&rise skew_ps = $&skew

      * interpolate the pfet width where the skew changes sign
      if column > 0 & skew_last > 0 & skew <= 0
        let wp_balanced = wp_last + (wp_try - wp_last)*skew_last/(skew_last - skew)
        echo balance wn_um = $&wn_try wp_um = $&wp_balanced
      end
      let skew_last = skew
      let wp_last = wp_try
      let column = column + 1
    end
    let row = row + 1
  end

  * choose the line for the fine pass
  * Keep the nfet at 1.00 um when a pfet within its band balances it,
  * otherwise hold the pfet at 1.50 um and step the nfet.
  alterparam wn = 1.00
  alterparam wp = 1.50
  reset
  tran 1p 6n
  meas tran tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  let skew = (tplh - tphl)*1e12
  destroy all
  if skew <= 0
    let wn_start = 1.00
    let wn_step = 0
    let wp_start = 0.42
    let wp_step = 0.01
    let steps = 109
    echo fine_line_wn_um = 1.00
  else
    let wn_start = 0.42
    let wn_step = 0.01
    let wp_start = 1.50
    let wp_step = 0
    let steps = 59
    echo fine_line_wp_um = 1.50
  end

  * step along that line on the 0.01 um grid
  let step = 0
  while step < steps
    let wn_try = wn_start + wn_step*step
    let wp_try = wp_start + wp_step*step
    alterparam wn = $&wn_try
    alterparam wp = $&wp_try
    reset
    tran 1p 6n
    meas tran tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
    meas tran tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
    let fall = tphl*1e12
    let rise = tplh*1e12
    let skew = rise - fall
    destroy all
    echo fine wn_um = $&wn_try wp_um = $&wp_try tphl_ps = $&fall tplh_ps = $&rise skew_ps = $&skew
    if abs(skew) < abs(best_skew) | step = 0
      let best_wn = wn_try
      let best_wp = wp_try
      let best_fall = fall
      let best_rise = rise
      let best_skew = skew
    end
    let step = step + 1
  end

  * report the best balanced pair
  echo pick_wn_um = $&best_wn
  echo pick_wp_um = $&best_wp
  echo pick_tphl_ps = $&best_fall
  echo pick_tplh_ps = $&best_rise
  echo pick_skew_ps = $&best_skew
end
.endc
.end
