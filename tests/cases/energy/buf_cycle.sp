uf_buf_1 whole-cycle supply energy, second simulation
* A rises and falls once, each level held for one arc window of the
* characteriser (the ramp plus 3 ns plus 0.1 ns per fF of load), and the
* charge of one source that feeds both VPWR and VPB is integrated over the
* whole cycle. The test writes corner.spice (model cut, .temp, vdd, slew and
* load) and copies the extracted uf_buf_1.spice beside this deck.
.include corner.spice
.include uf_buf_1.spice

.param ramp={slew / 0.6}
.param window={ramp + 3n + 0.1n * load / 1f}
.csparam window={window}

Vsupply vpwr 0 {vdd}
Vin a 0 pulse(0 {vdd} 1n {ramp} {ramp} {window - ramp} {2 * window})
Xdut a 0 0 vpwr vpwr y uf_buf_1
Cload y 0 {load}

.control
set num_threads=1
let stop = 1n + 2 * window
tran 1p $&stop
meas tran charge integ i(vsupply) from=1n to=$&stop
meas tran high find v(y) at=$&window
meas tran low find v(y) at=$&stop
let window_ns = window * 1e9
print window_ns charge high low
.endc
.end
