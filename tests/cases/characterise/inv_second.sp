uf_inv_1 second simulation for the characteriser tests
* Measures by other means what utfold.characterise reports for uf_inv_1 at
* tt, 3.3 V, 25 C: a pulse source in place of the PWL ramp and one integral
* over a whole cycle for the energy (slew 20 ps, load 50 fF), a constant
* current into a second copy's input for its capacitance, and lone off
* devices, sized as the extracted ones, for the leakage. The test copies the
* extracted uf_inv_1.spice and the tt model cut (python3 -m utfold.models tt)
* beside this deck.
.include g5v0d10v5_tt.spice
.include uf_inv_1.spice
.temp 25

Vpwr vpwr 0 3.3

* 20 ps from 20% to 80% is a 33.33 ps edge; rise at 1 ns, fall at 11 ns
Vin a 0 pulse(0 3.3 1n 33.333p 33.333p 9.96667n 40n)
Xdut a 0 0 vpwr vpwr y uf_inv_1
Cload y 0 50f

* 1 uA into the input of a second copy on its own supply, whose output is
* free; 1 Gohm keeps the input defined at the operating point and takes
* 0.3% at most
Vcap capvpwr 0 3.3
Xcap b 0 0 capvpwr capvpwr ycap uf_inv_1
Ib 0 b pwl(0 0 1n 0 1.001n 1u)
Rb b 0 1g

* off devices as drawn: nfet with the output high, pfet with it low
Vnd nd 0 3.3
Xn nd 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.1525 pd=1.61 as=0.1525 ps=1.61 w=0.5 l=0.5
Vpd pd 0 0
Vps ps 0 3.3
Xp pd ps ps ps sky130_fd_pr__pfet_g5v0d10v5 ad=0.4575 pd=3.61 as=0.4575 ps=3.61 w=1.5 l=0.5

.control
set num_threads=1
tran 1p 21n
meas tran tphl trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
meas tran tplh trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1
meas tran tf trig v(y) val=2.64 fall=1 targ v(y) val=0.66 fall=1
meas tran tr trig v(y) val=0.66 rise=1 targ v(y) val=2.64 rise=1
meas tran charge integ i(vpwr) from=1n to=21n
meas tran rest find i(vpwr) at=21n
meas tran full trig at=1.001n targ v(b) val=3.3 rise=1
let energy_fj = (-3.3 * charge + 3.3 * rest * 20e-9 - 50e-15 * 3.3 * 3.3) * 1e15
let cap_ff = (1e-6 * full - 3.3 / 2 / 1e9 * full) / 3.3 * 1e15
let delay_fall_ps = tphl * 1e12
let delay_rise_ps = tplh * 1e12
let slew_fall_ps = tf * 1e12
let slew_rise_ps = tr * 1e12
print delay_fall_ps delay_rise_ps slew_fall_ps slew_rise_ps energy_fj cap_ff
option gmin=1e-15
op
let leak_low_pw = 3.3 * -i(vnd) * 1e12
let leak_high_pw = 3.3 * -i(vps) * 1e12
print leak_low_pw leak_high_pw
.endc
.end
