uf_xor2_1 pass-device and inverter widths

* take the supply from the corner
.param supply = {vdd}
.csparam supply = {supply}

* size the devices
* wn_pass and wp_pass size the pass nfets and the series pfets of the XNOR
* node, wn and wp the output inverter. Each source and drain runs 0.305 um
* from the gate edge to the diffusion end, as in a single gate column.
.param wn_pass = 0.50 wp_pass = 1.00 wn = 0.755 wp = 1.00 diff_length = 0.305
.csparam width_n_pass = {wn_pass}
.csparam width_p_pass = {wp_pass}
.csparam width_n = {wn}
.csparam width_p = {wp}

* build the cell with its junction areas
.subckt uf_xor2_1 A B Y VPWR VGND
XMN1 xnor A B VGND sky130_fd_pr__nfet_g5v0d10v5 w={wn_pass} l=0.5
+ ad={wn_pass*diff_length} as={wn_pass*diff_length}
+ pd={2*(wn_pass+diff_length)} ps={2*(wn_pass+diff_length)}
XMN2 xnor B A VGND sky130_fd_pr__nfet_g5v0d10v5 w={wn_pass} l=0.5
+ ad={wn_pass*diff_length} as={wn_pass*diff_length}
+ pd={2*(wn_pass+diff_length)} ps={2*(wn_pass+diff_length)}
XMP1 p1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wp_pass} l=0.5
+ ad={wp_pass*diff_length} as={wp_pass*diff_length}
+ pd={2*(wp_pass+diff_length)} ps={2*(wp_pass+diff_length)}
XMP2 xnor B p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wp_pass} l=0.5
+ ad={wp_pass*diff_length} as={wp_pass*diff_length}
+ pd={2*(wp_pass+diff_length)} ps={2*(wp_pass+diff_length)}
XMN3 Y xnor VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
+ ad={wn*diff_length} as={wn*diff_length} pd={2*(wn+diff_length)} ps={2*(wn+diff_length)}
XMP3 Y xnor VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
+ ad={wp*diff_length} as={wp*diff_length} pd={2*(wp+diff_length)} ps={2*(wp+diff_length)}
.ends

* build uf_inv_1, the input driver and charge reference
.subckt uf_inv_1 A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
+ ad={0.5*diff_length} as={0.5*diff_length} pd={2*(0.5+diff_length)} ps={2*(0.5+diff_length)}
X1 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
+ ad={1.5*diff_length} as={1.5*diff_length} pd={2*(1.5+diff_length)} ps={2*(1.5+diff_length)}
.ends

* stand in for a flop's D pin
.subckt d_pin D VPWR VGND
X0 out D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X1 out D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends

* step the inputs through 00 10 11 01 00 01 11 10 00, 6 ns a state
* Every one of the eight single-input edges occurs once. A 0 to 100 % edge of
* 166.7 ps gives 100 ps from 20 % to 80 %.
Vpwr vpwr 0 {supply}
Va a 0 pwl(0 0 6n 0 6.1667n {supply} 18n {supply} 18.1667n 0
+ 36n 0 36.1667n {supply} 48n {supply} 48.1667n 0)
Vb b 0 pwl(0 0 12n 0 12.1667n {supply} 24n {supply} 24.1667n 0
+ 30n 0 30.1667n {supply} 42n {supply} 42.1667n 0)
Xdut a b y vpwr 0 uf_xor2_1
Xload y vpwr 0 d_pin

* drive a second copy through uf_inv_1 on each input
* The drivers' inputs are the complements of A and B, so the copy sees the
* same states and its delays include the load that A and B present. Its Y
* carries 5 fF besides the D pin for the route to the flop, which is not known
* before the block is routed.
Va_n a_n 0 pwl(0 {supply} 6n {supply} 6.1667n 0 18n 0 18.1667n {supply}
+ 36n {supply} 36.1667n 0 48n 0 48.1667n {supply})
Vb_n b_n 0 pwl(0 {supply} 12n {supply} 12.1667n 0 24n 0 24.1667n {supply}
+ 30n {supply} 30.1667n 0 42n 0 42.1667n {supply})
Xdrive_a a_n a_driven vpwr 0 uf_inv_1
Xdrive_b b_n b_driven vpwr 0 uf_inv_1
Xdriven a_driven b_driven y_driven vpwr 0 uf_xor2_1
Xdriven_load y_driven vpwr 0 d_pin
Croute y_driven 0 5f

* drive the reference inverter like A
Vref ref 0 pwl(0 0 6n 0 6.1667n {supply} 18n {supply} 18.1667n 0
+ 36n 0 36.1667n {supply} 48n {supply} 48.1667n 0)
Xref ref ref_y vpwr 0 uf_inv_1
Xref_load ref_y vpwr 0 d_pin

.control

* run on one thread
set num_threads=1
option noinit

* keep results in the const plot
* Vectors made before the first analysis belong to the const plot, so they
* outlive the destroy that follows every measurement.
let half = supply/2
let arc_a_rise_b0 = 0
let arc_b_rise_a1 = 0
let arc_a_fall_b1 = 0
let arc_b_fall_a0 = 0
let arc_b_rise_a0 = 0
let arc_a_rise_b1 = 0
let arc_b_fall_a1 = 0
let arc_a_fall_b0 = 0
let worst_rise = 0
let worst_fall = 0
let worst = 0
let path_rise = 0
let path_fall = 0
let path = 0
let y_low = 0
let y_high = 0
let xnor_high = 0
let cin_a = 0
let cin_b = 0
let cin_ref = 0
let point = -1
let last = 0
let wn_pass_try = 0
let wp_pass_try = 0
let wn_try = 0
let wp_try = 0
let best_path = 1e6
let best_worst = 0
let best_wn_pass = 0
let best_wp_pass = 0
let best_wn = 0
let best_wp = 0
compose wn_pass_list values 0.42 0.50 0.60 0.755
compose wp_pass_list values 0.60 0.80 1.00 1.25 1.50
compose wn_list values 0.42 0.50 0.60 0.755
compose wp_list values 0.42 0.60 0.80 1.00 1.25 1.50
let per_wn_pass = length(wp_pass_list)*length(wn_list)*length(wp_list)
let per_wp_pass = length(wn_list)*length(wp_list)
let per_wn = length(wp_list)

* report the corner and widths
echo corner = $corner
echo supply_v = $&supply
echo temperature_c = $temp
echo xor_wn_pass_um = $&width_n_pass
echo xor_wp_pass_um = $&width_p_pass
echo xor_wn_um = $&width_n
echo xor_wp_um = $&width_p

* measure the deck's own widths, then sweep at the typical corner only
strcmp not_tt $corner tt
if $not_tt = 0
  let last = length(wn_pass_list)*per_wn_pass
end
while point < last
  if point >= 0
    let wn_pass_try = wn_pass_list[floor(point/per_wn_pass)]
    let wp_pass_try = wp_pass_list[floor(point/per_wp_pass) % length(wp_pass_list)]
    let wn_try = wn_list[floor(point/per_wn) % length(wn_list)]
    let wp_try = wp_list[point % length(wp_list)]
    alterparam wn_pass = $&wn_pass_try
    alterparam wp_pass = $&wp_pass_try
    alterparam wn = $&wn_try
    alterparam wp = $&wp_try
    reset
  end

  * simulate the eight edges
  tran 10p 54n

  * measure the eight arcs from ideal inputs
  * Y rises on its 1st to 4th rising edges in sequence order, and falls likewise.
  meas tran a_rise_b0 trig v(a) val=$&half rise=1 targ v(y) val=$&half rise=1
  meas tran b_rise_a1 trig v(b) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran a_fall_b1 trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=2
  meas tran b_fall_a0 trig v(b) val=$&half fall=1 targ v(y) val=$&half fall=2
  meas tran b_rise_a0 trig v(b) val=$&half rise=2 targ v(y) val=$&half rise=3
  meas tran a_rise_b1 trig v(a) val=$&half rise=2 targ v(y) val=$&half fall=3
  meas tran b_fall_a1 trig v(b) val=$&half fall=2 targ v(y) val=$&half rise=4
  meas tran a_fall_b0 trig v(a) val=$&half fall=2 targ v(y) val=$&half fall=4
  let arc_a_rise_b0 = a_rise_b0*1e12
  let arc_b_rise_a1 = b_rise_a1*1e12
  let arc_a_fall_b1 = a_fall_b1*1e12
  let arc_b_fall_a0 = b_fall_a0*1e12
  let arc_b_rise_a0 = b_rise_a0*1e12
  let arc_a_rise_b1 = a_rise_b1*1e12
  let arc_b_fall_a1 = b_fall_a1*1e12
  let arc_a_fall_b0 = a_fall_b0*1e12
  let worst_rise = max(max(arc_a_rise_b0, arc_a_fall_b1), max(arc_b_rise_a0, arc_b_fall_a1))
  let worst_fall = max(max(arc_b_rise_a1, arc_b_fall_a0), max(arc_a_rise_b1, arc_a_fall_b0))
  let worst = max(worst_rise, worst_fall)

  * measure the same arcs through the input drivers
  meas tran path_1 trig v(a_n) val=$&half fall=1 targ v(y_driven) val=$&half rise=1
  meas tran path_2 trig v(b_n) val=$&half fall=1 targ v(y_driven) val=$&half fall=1
  meas tran path_3 trig v(a_n) val=$&half rise=1 targ v(y_driven) val=$&half rise=2
  meas tran path_4 trig v(b_n) val=$&half rise=1 targ v(y_driven) val=$&half fall=2
  meas tran path_5 trig v(b_n) val=$&half fall=2 targ v(y_driven) val=$&half rise=3
  meas tran path_6 trig v(a_n) val=$&half fall=2 targ v(y_driven) val=$&half fall=3
  meas tran path_7 trig v(b_n) val=$&half rise=2 targ v(y_driven) val=$&half rise=4
  meas tran path_8 trig v(a_n) val=$&half rise=2 targ v(y_driven) val=$&half fall=4
  let path_rise = 1e12*max(max(path_1, path_3), max(path_5, path_7))
  let path_fall = 1e12*max(max(path_2, path_4), max(path_6, path_8))
  let path = max(path_rise, path_fall)

  * read Y at the end of every state, as a share of the supply
  meas tran y00a find v(y) at=5.99n
  meas tran y10a find v(y) at=11.99n
  meas tran y11a find v(y) at=17.99n
  meas tran y01a find v(y) at=23.99n
  meas tran y00b find v(y) at=29.99n
  meas tran y01b find v(y) at=35.99n
  meas tran y11b find v(y) at=41.99n
  meas tran y10b find v(y) at=47.99n
  meas tran y00c find v(y) at=53.99n
  meas tran xnor11 find v(xdut.xnor) at=17.99n
  let y_low = 100*max(max(max(y00a, y11a), max(y00b, y11b)), y00c)/supply
  let y_high = 100*min(min(y10a, y01a), min(y01b, y10b))/supply
  let xnor_high = xnor11

  * take the input charge over 2 ns from each rising edge
  * A rises once with B low and once with B high, and B likewise.
  meas tran qa0 integ i(va) from=6n to=8n
  meas tran qa1 integ i(va) from=36n to=38n
  meas tran qb1 integ i(vb) from=12n to=14n
  meas tran qb0 integ i(vb) from=30n to=32n
  meas tran qref integ i(vref) from=6n to=8n
  let cin_a = -1e15*min(qa0, qa1)/supply
  let cin_b = -1e15*min(qb0, qb1)/supply
  let cin_ref = -1e15*qref/supply
  destroy all

  if point < 0
    echo xor_a_rise_b0_ps = $&arc_a_rise_b0
    echo xor_b_rise_a1_ps = $&arc_b_rise_a1
    echo xor_a_fall_b1_ps = $&arc_a_fall_b1
    echo xor_b_fall_a0_ps = $&arc_b_fall_a0
    echo xor_b_rise_a0_ps = $&arc_b_rise_a0
    echo xor_a_rise_b1_ps = $&arc_a_rise_b1
    echo xor_b_fall_a1_ps = $&arc_b_fall_a1
    echo xor_a_fall_b0_ps = $&arc_a_fall_b0
    echo xor_worst_rise_ps = $&worst_rise
    echo xor_worst_fall_ps = $&worst_fall
    echo xor_worst_ps = $&worst
    echo xor_path_rise_ps = $&path_rise
    echo xor_path_fall_ps = $&path_fall
    echo xor_path_ps = $&path
    echo xor_y_low_pct = $&y_low
    echo xor_y_high_pct = $&y_high
    echo xor_xnor_11_v = $&xnor_high
    echo xor_cin_a_ff = $&cin_a
    echo xor_cin_b_ff = $&cin_b
    echo inv1_cin_ff = $&cin_ref
  else
    echo sweep wn_pass_um = $&wn_pass_try wp_pass_um = $&wp_pass_try wn_um = $&wn_try wp_um = $&wp_try worst_ps = $&worst path_ps = $&path path_rise_ps = $&path_rise path_fall_ps = $&path_fall y_low_pct = $&y_low y_high_pct = $&y_high cin_a_ff = $&cin_a cin_b_ff = $&cin_b

    * keep the fastest driven path among the full-swing points
    if y_low < 10
      if y_high > 90
        if path < best_path
          let best_path = path
          let best_worst = worst
          let best_wn_pass = wn_pass_try
          let best_wp_pass = wp_pass_try
          let best_wn = wn_try
          let best_wp = wp_try
        end
      end
    end
  end
  let point = point + 1
end

* report the pick
if $not_tt = 0
  echo pick_xor_wn_pass_um = $&best_wn_pass
  echo pick_xor_wp_pass_um = $&best_wp_pass
  echo pick_xor_wn_um = $&best_wn
  echo pick_xor_wp_um = $&best_wp
  echo pick_xor_path_ps = $&best_path
  echo pick_xor_worst_ps = $&best_worst
end
.endc
.end
