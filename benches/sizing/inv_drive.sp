uf_inv_2 and uf_inv_4 folded drive

* take the supply from the corner
.param supply = {vdd}
.csparam supply = {supply}

* size the fingers
* Every pfet finger fills the P band. wn_2 and wn_4 are the nfet fingers of
* uf_inv_2 (two fingers) and uf_inv_4 (four fingers).
.param wp_finger = 1.50 wn_1 = 0.50 wn_2 = 0.50 wn_4 = 0.50
.param end_length = 0.305 shared_length = 0.23
.csparam width_n_2 = {wn_2}
.csparam width_n_4 = {wn_4}

* build one finger with the diffusion it owns
* A finger at the end of a run owns end_length of diffusion with two outer
* edges. A finger inside a run owns half of a shared slot (shared_length) and
* one outer edge, because the slot's other side is its neighbour's gate.
.subckt nfinger d g s b w=0.5 dl=0.305 sl=0.305
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
+ ad={w*dl} as={w*sl} pd={2*dl + (dl > 0.3 ? 2 : 1)*w} ps={2*sl + (sl > 0.3 ? 2 : 1)*w}
.ends
.subckt pfinger d g s b w=1.5 dl=0.305 sl=0.305
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
+ ad={w*dl} as={w*sl} pd={2*dl + (dl > 0.3 ? 2 : 1)*w} ps={2*sl + (sl > 0.3 ? 2 : 1)*w}
.ends

* build the inverters, supply at the ends of every run
* uf_inv_1: VGND A Y
* uf_inv_2: VGND A Y A VGND
* uf_inv_4: VGND A Y A VGND A Y A VGND
.subckt uf_inv_1 A Y VPWR VGND
XN Y A VGND VGND nfinger w={wn_1}
XP Y A VPWR VPWR pfinger w={wp_finger}
.ends
.subckt uf_inv_2 A Y VPWR VGND
XN1 Y A VGND VGND nfinger w={wn_2} dl={shared_length}
XN2 Y A VGND VGND nfinger w={wn_2} dl={shared_length}
XP1 Y A VPWR VPWR pfinger w={wp_finger} dl={shared_length}
XP2 Y A VPWR VPWR pfinger w={wp_finger} dl={shared_length}
.ends
.subckt uf_inv_4 A Y VPWR VGND
XN1 Y A VGND VGND nfinger w={wn_4} dl={shared_length}
XN2 Y A VGND VGND nfinger w={wn_4} dl={shared_length} sl={shared_length}
XN3 Y A VGND VGND nfinger w={wn_4} dl={shared_length} sl={shared_length}
XN4 Y A VGND VGND nfinger w={wn_4} dl={shared_length}
XP1 Y A VPWR VPWR pfinger w={wp_finger} dl={shared_length}
XP2 Y A VPWR VPWR pfinger w={wp_finger} dl={shared_length} sl={shared_length}
XP3 Y A VPWR VPWR pfinger w={wp_finger} dl={shared_length} sl={shared_length}
XP4 Y A VPWR VPWR pfinger w={wp_finger} dl={shared_length}
.ends

* drive every inverter from one 100 ps 20-80 ramp
Vpwr vpwr 0 {supply}
Vin a 0 pulse(0 {supply} 0.5n 166.7p 166.7p 4.5n 10n)

* load each with four copies of itself
Xinv1 a y1 vpwr 0 uf_inv_1
Xinv1_load1 y1 y1_load1 vpwr 0 uf_inv_1
Xinv1_load2 y1 y1_load2 vpwr 0 uf_inv_1
Xinv1_load3 y1 y1_load3 vpwr 0 uf_inv_1
Xinv1_load4 y1 y1_load4 vpwr 0 uf_inv_1
Xinv2 a y2 vpwr 0 uf_inv_2
Xinv2_load1 y2 y2_load1 vpwr 0 uf_inv_2
Xinv2_load2 y2 y2_load2 vpwr 0 uf_inv_2
Xinv2_load3 y2 y2_load3 vpwr 0 uf_inv_2
Xinv2_load4 y2 y2_load4 vpwr 0 uf_inv_2
Xinv4 a y4 vpwr 0 uf_inv_4
Xinv4_load1 y4 y4_load1 vpwr 0 uf_inv_4
Xinv4_load2 y4 y4_load2 vpwr 0 uf_inv_4
Xinv4_load3 y4 y4_load3 vpwr 0 uf_inv_4
Xinv4_load4 y4 y4_load4 vpwr 0 uf_inv_4

* load a second set with fixed capacitors for the drive
Xcap1 a c1 vpwr 0 uf_inv_1
Xcap2 a c2 vpwr 0 uf_inv_2
Xcap4 a c4 vpwr 0 uf_inv_4
Cload1 c1 0 20f
Cload2 c2 0 20f
Cload4 c4 0 20f

.control

* run on one thread
set num_threads=1
option noinit

* keep results in the const plot
* Vectors made before the first analysis belong to the const plot, so they
* outlive the destroy that follows every measurement.
let half = supply/2
let fall_1 = 0
let rise_1 = 0
let fall_2 = 0
let rise_2 = 0
let fall_4 = 0
let rise_4 = 0
let skew = 0
let rout_fall_1 = 0
let rout_rise_1 = 0
let rout_fall_2 = 0
let rout_rise_2 = 0
let rout_fall_4 = 0
let rout_rise_4 = 0
let ratio = 0
let step = 0
let wn_try = 0
let best_2 = 0
let best_4 = 0
let best_skew_2 = 1e6
let best_skew_4 = 1e6

* report the corner and widths
echo corner = $corner
echo supply_v = $&supply
echo temperature_c = $temp
echo inv2_wn_finger_um = $&width_n_2
echo inv4_wn_finger_um = $&width_n_4

* measure the fanout-of-four delays
tran 1p 10n
meas tran tphl_1 trig v(a) val=$&half rise=1 targ v(y1) val=$&half fall=1
meas tran tplh_1 trig v(a) val=$&half fall=1 targ v(y1) val=$&half rise=1
meas tran tphl_2 trig v(a) val=$&half rise=1 targ v(y2) val=$&half fall=1
meas tran tplh_2 trig v(a) val=$&half fall=1 targ v(y2) val=$&half rise=1
meas tran tphl_4 trig v(a) val=$&half rise=1 targ v(y4) val=$&half fall=1
meas tran tplh_4 trig v(a) val=$&half fall=1 targ v(y4) val=$&half rise=1
let fall_1 = tphl_1*1e12
let rise_1 = tplh_1*1e12
let fall_2 = tphl_2*1e12
let rise_2 = tplh_2*1e12
let fall_4 = tphl_4*1e12
let rise_4 = tplh_4*1e12

* take 20 fF delays before the capacitors grow
meas tran cap_fall_1 trig v(a) val=$&half rise=1 targ v(c1) val=$&half fall=1
meas tran cap_rise_1 trig v(a) val=$&half fall=1 targ v(c1) val=$&half rise=1
meas tran cap_fall_2 trig v(a) val=$&half rise=1 targ v(c2) val=$&half fall=1
meas tran cap_rise_2 trig v(a) val=$&half fall=1 targ v(c2) val=$&half rise=1
meas tran cap_fall_4 trig v(a) val=$&half rise=1 targ v(c4) val=$&half fall=1
meas tran cap_rise_4 trig v(a) val=$&half fall=1 targ v(c4) val=$&half rise=1
let rout_fall_1 = cap_fall_1
let rout_rise_1 = cap_rise_1
let rout_fall_2 = cap_fall_2
let rout_rise_2 = cap_rise_2
let rout_fall_4 = cap_fall_4
let rout_rise_4 = cap_rise_4
destroy all

* grow the capacitors to 60 fF and take the slope in kohm
alter cload1 = 60f
alter cload2 = 60f
alter cload4 = 60f
tran 1p 10n
meas tran cap_fall_1 trig v(a) val=$&half rise=1 targ v(c1) val=$&half fall=1
meas tran cap_rise_1 trig v(a) val=$&half fall=1 targ v(c1) val=$&half rise=1
meas tran cap_fall_2 trig v(a) val=$&half rise=1 targ v(c2) val=$&half fall=1
meas tran cap_rise_2 trig v(a) val=$&half fall=1 targ v(c2) val=$&half rise=1
meas tran cap_fall_4 trig v(a) val=$&half rise=1 targ v(c4) val=$&half fall=1
meas tran cap_rise_4 trig v(a) val=$&half fall=1 targ v(c4) val=$&half rise=1
let rout_fall_1 = (cap_fall_1 - rout_fall_1)/40e-15/1e3
let rout_rise_1 = (cap_rise_1 - rout_rise_1)/40e-15/1e3
let rout_fall_2 = (cap_fall_2 - rout_fall_2)/40e-15/1e3
let rout_rise_2 = (cap_rise_2 - rout_rise_2)/40e-15/1e3
let rout_fall_4 = (cap_fall_4 - rout_fall_4)/40e-15/1e3
let rout_rise_4 = (cap_rise_4 - rout_rise_4)/40e-15/1e3
destroy all
alter cload1 = 20f
alter cload2 = 20f
alter cload4 = 20f

* report the delays and drive against uf_inv_1
echo inv1_tphl_ps = $&fall_1
echo inv1_tplh_ps = $&rise_1
let skew = rise_1 - fall_1
echo inv1_skew_ps = $&skew
echo inv2_tphl_ps = $&fall_2
echo inv2_tplh_ps = $&rise_2
let skew = rise_2 - fall_2
echo inv2_skew_ps = $&skew
echo inv4_tphl_ps = $&fall_4
echo inv4_tplh_ps = $&rise_4
let skew = rise_4 - fall_4
echo inv4_skew_ps = $&skew
echo inv1_rout_fall_kohm = $&rout_fall_1
echo inv1_rout_rise_kohm = $&rout_rise_1
echo inv2_rout_fall_kohm = $&rout_fall_2
echo inv2_rout_rise_kohm = $&rout_rise_2
echo inv4_rout_fall_kohm = $&rout_fall_4
echo inv4_rout_rise_kohm = $&rout_rise_4
let ratio = rout_fall_1/rout_fall_2
echo inv2_drive_fall_x = $&ratio
let ratio = rout_rise_1/rout_rise_2
echo inv2_drive_rise_x = $&ratio
let ratio = rout_fall_1/rout_fall_4
echo inv4_drive_fall_x = $&ratio
let ratio = rout_rise_1/rout_rise_4
echo inv4_drive_rise_x = $&ratio

* step the nfet fingers at the typical corner only
* The pfet fingers stay full, and every nfet finger width from 0.42 to
* 0.75 um is tried against them on the 0.01 um grid.
strcmp not_tt $corner tt
if $not_tt = 0
  let step = 0
  while step < 34
    let wn_try = 0.42 + 0.01*step
    alterparam wn_2 = $&wn_try
    alterparam wn_4 = $&wn_try
    reset
    tran 1p 10n
    meas tran tphl_2 trig v(a) val=$&half rise=1 targ v(y2) val=$&half fall=1
    meas tran tplh_2 trig v(a) val=$&half fall=1 targ v(y2) val=$&half rise=1
    meas tran tphl_4 trig v(a) val=$&half rise=1 targ v(y4) val=$&half fall=1
    meas tran tplh_4 trig v(a) val=$&half fall=1 targ v(y4) val=$&half rise=1
    let fall_2 = tphl_2*1e12
    let rise_2 = tplh_2*1e12
    let fall_4 = tphl_4*1e12
    let rise_4 = tplh_4*1e12
    destroy all
    let skew = rise_2 - fall_2
    echo fine2 wn_finger_um = $&wn_try tphl_ps = $&fall_2 tplh_ps = $&rise_2 skew_ps = $&skew
    if abs(skew) < abs(best_skew_2)
      let best_skew_2 = skew
      let best_2 = wn_try
    end
    let skew = rise_4 - fall_4
    echo fine4 wn_finger_um = $&wn_try tphl_ps = $&fall_4 tplh_ps = $&rise_4 skew_ps = $&skew
    if abs(skew) < abs(best_skew_4)
      let best_skew_4 = skew
      let best_4 = wn_try
    end
    let step = step + 1
  end
  echo pick_inv2_wn_finger_um = $&best_2
  echo pick_inv2_skew_ps = $&best_skew_2
  echo pick_inv4_wn_finger_um = $&best_4
  echo pick_inv4_skew_ps = $&best_skew_4
end
.endc
.end
