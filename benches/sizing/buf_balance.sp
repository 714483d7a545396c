uf_buf_1 and uf_buf_4 first stages

* take the supply from the corner
.param supply = {vdd}
.csparam supply = {supply}

* size the stages
* The output stages are uf_inv_1 and uf_inv_4. wp_first_1 is the first-stage
* pfet of uf_buf_1 over a 0.42 um nfet, wn_first_4 the first-stage nfet of
* uf_buf_4 under a 1.50 um pfet.
.param wn_first_1 = 0.42 wp_first_1 = 1.30 wn_first_4 = 0.55 wp_first_4 = 1.50
.param wn_out_1 = 0.50 wp_out_1 = 1.50 wn_out_4 = 0.50 wp_out_4 = 1.50
.param end_length = 0.305 shared_length = 0.23
.csparam width_p_first_1 = {wp_first_1}
.csparam width_n_first_4 = {wn_first_4}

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

* build the buffers, with the stages sharing their supply slot
* uf_buf_1: X A VGND X Y
* uf_buf_4: X A VGND X Y X VGND X Y X VGND
.subckt uf_buf_1 A Y VPWR VGND
XN1 X A VGND VGND nfinger w={wn_first_1} sl={shared_length}
XP1 X A VPWR VPWR pfinger w={wp_first_1} sl={shared_length}
XN2 Y X VGND VGND nfinger w={wn_out_1} sl={shared_length}
XP2 Y X VPWR VPWR pfinger w={wp_out_1} sl={shared_length}
.ends
.subckt uf_buf_4 A Y VPWR VGND
XN1 X A VGND VGND nfinger w={wn_first_4} sl={shared_length}
XP1 X A VPWR VPWR pfinger w={wp_first_4} sl={shared_length}
XN2 Y X VGND VGND nfinger w={wn_out_4} dl={shared_length} sl={shared_length}
XN3 Y X VGND VGND nfinger w={wn_out_4} dl={shared_length} sl={shared_length}
XN4 Y X VGND VGND nfinger w={wn_out_4} dl={shared_length} sl={shared_length}
XN5 Y X VGND VGND nfinger w={wn_out_4} dl={shared_length}
XP2 Y X VPWR VPWR pfinger w={wp_out_4} dl={shared_length} sl={shared_length}
XP3 Y X VPWR VPWR pfinger w={wp_out_4} dl={shared_length} sl={shared_length}
XP4 Y X VPWR VPWR pfinger w={wp_out_4} dl={shared_length} sl={shared_length}
XP5 Y X VPWR VPWR pfinger w={wp_out_4} dl={shared_length}
.ends

* build the load inverters
.subckt uf_inv_1 A Y VPWR VGND
XN Y A VGND VGND nfinger w={wn_out_1}
XP Y A VPWR VPWR pfinger w={wp_out_1}
.ends
.subckt uf_inv_4 A Y VPWR VGND
XN1 Y A VGND VGND nfinger w={wn_out_4} dl={shared_length}
XN2 Y A VGND VGND nfinger w={wn_out_4} dl={shared_length} sl={shared_length}
XN3 Y A VGND VGND nfinger w={wn_out_4} dl={shared_length} sl={shared_length}
XN4 Y A VGND VGND nfinger w={wn_out_4} dl={shared_length}
XP1 Y A VPWR VPWR pfinger w={wp_out_4} dl={shared_length}
XP2 Y A VPWR VPWR pfinger w={wp_out_4} dl={shared_length} sl={shared_length}
XP3 Y A VPWR VPWR pfinger w={wp_out_4} dl={shared_length} sl={shared_length}
XP4 Y A VPWR VPWR pfinger w={wp_out_4} dl={shared_length}
.ends

* drive both buffers from one 100 ps 20-80 ramp
Vpwr vpwr 0 {supply}
Vin a 0 pulse(0 {supply} 0.5n 166.7p 166.7p 4.5n 10n)

* load each output stage with four copies of itself
Xbuf1 a y1 vpwr 0 uf_buf_1
Xbuf1_load1 y1 y1_load1 vpwr 0 uf_inv_1
Xbuf1_load2 y1 y1_load2 vpwr 0 uf_inv_1
Xbuf1_load3 y1 y1_load3 vpwr 0 uf_inv_1
Xbuf1_load4 y1 y1_load4 vpwr 0 uf_inv_1
Xbuf4 a y4 vpwr 0 uf_buf_4
Xbuf4_load1 y4 y4_load1 vpwr 0 uf_inv_4
Xbuf4_load2 y4 y4_load2 vpwr 0 uf_inv_4
Xbuf4_load3 y4 y4_load3 vpwr 0 uf_inv_4
Xbuf4_load4 y4 y4_load4 vpwr 0 uf_inv_4

.control

* run on one thread
set num_threads=1
option noinit

* keep results in the const plot
* Vectors made before the first analysis belong to the const plot, so they
* outlive the destroy that follows every measurement.
let half = supply/2
let rise_1 = 0
let fall_1 = 0
let rise_4 = 0
let fall_4 = 0
let skew = 0
let step = 0
let width_try = 0
let width_four = 0
let first_fall = 0
let first_rise = 0
let best_1 = 0
let best_4 = 0
let best_skew_1 = 1e6
let best_skew_4 = 1e6

* report the corner and widths
echo corner = $corner
echo supply_v = $&supply
echo temperature_c = $temp
echo buf1_wp_first_um = $&width_p_first_1
echo buf4_wn_first_um = $&width_n_first_4

* measure the delays, Y follows A
tran 1p 10n
meas tran tplh_1 trig v(a) val=$&half rise=1 targ v(y1) val=$&half rise=1
meas tran tphl_1 trig v(a) val=$&half fall=1 targ v(y1) val=$&half fall=1
meas tran tplh_4 trig v(a) val=$&half rise=1 targ v(y4) val=$&half rise=1
meas tran tphl_4 trig v(a) val=$&half fall=1 targ v(y4) val=$&half fall=1
meas tran first_4_fall trig v(a) val=$&half rise=1 targ v(xbuf4.x) val=$&half fall=1
meas tran first_4_rise trig v(a) val=$&half fall=1 targ v(xbuf4.x) val=$&half rise=1
let rise_1 = tplh_1*1e12
let fall_1 = tphl_1*1e12
let rise_4 = tplh_4*1e12
let fall_4 = tphl_4*1e12
let first_fall = first_4_fall*1e12
let first_rise = first_4_rise*1e12
destroy all
echo buf1_tplh_ps = $&rise_1
echo buf1_tphl_ps = $&fall_1
let skew = rise_1 - fall_1
echo buf1_skew_ps = $&skew
echo buf4_tplh_ps = $&rise_4
echo buf4_tphl_ps = $&fall_4
let skew = rise_4 - fall_4
echo buf4_skew_ps = $&skew
echo buf4_first_tphl_ps = $&first_fall
echo buf4_first_tplh_ps = $&first_rise

* step the first stages at the typical corner only
* uf_buf_1 tries its first-stage pfet from 0.42 to 1.50 um by 0.02, and
* uf_buf_4 its first-stage nfet from 0.42 to 0.75 um by 0.01.
strcmp not_tt $corner tt
if $not_tt = 0
  let step = 0
  while step < 55
    let width_try = 0.42 + 0.02*step
    alterparam wp_first_1 = $&width_try
    if step < 34
      let width_four = 0.42 + 0.01*step
      alterparam wn_first_4 = $&width_four
    end
    reset
    tran 1p 10n
    meas tran tplh_1 trig v(a) val=$&half rise=1 targ v(y1) val=$&half rise=1
    meas tran tphl_1 trig v(a) val=$&half fall=1 targ v(y1) val=$&half fall=1
    meas tran tplh_4 trig v(a) val=$&half rise=1 targ v(y4) val=$&half rise=1
    meas tran tphl_4 trig v(a) val=$&half fall=1 targ v(y4) val=$&half fall=1
    let rise_1 = tplh_1*1e12
    let fall_1 = tphl_1*1e12
    let rise_4 = tplh_4*1e12
    let fall_4 = tphl_4*1e12
    destroy all
    let skew = rise_1 - fall_1
    echo fine1 wp_first_um = $&width_try tplh_ps = $&rise_1 tphl_ps = $&fall_1 skew_ps = $&skew
    if abs(skew) < abs(best_skew_1)
      let best_skew_1 = skew
      let best_1 = width_try
    end
    if step < 34
      let skew = rise_4 - fall_4
      echo fine4 wn_first_um = $&width_four tplh_ps = $&rise_4 tphl_ps = $&fall_4 skew_ps = $&skew
      if abs(skew) < abs(best_skew_4)
        let best_skew_4 = skew
        let best_4 = width_four
      end
    end
    let step = step + 1
  end
  echo pick_buf1_wp_first_um = $&best_1
  echo pick_buf1_skew_ps = $&best_skew_1
  echo pick_buf4_wn_first_um = $&best_4
  echo pick_buf4_skew_ps = $&best_skew_4
end
.endc
.end
