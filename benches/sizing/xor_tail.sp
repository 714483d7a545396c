uf_xor2_1 supply current after A&B is entered, on the extracted netlist
* A is held high and B rises at 1 ns along a 0.25 ns (20-80) edge into 15 fF,
* the centre of the Liberty grid. xnor then creeps up through the pass nfets
* from a threshold below VPWR, and XMP3 conducts until it is near VPWR. The
* supply current is read at the end of the characteriser's window for this
* point (ramp + 3 ns + 1.5 ns), averaged late in the state, and integrated
* from the window's end to 1 ms. Run it after make extract.
.include ../../build/extracted/uf_xor2_1.spice
.option gmin=1e-15

* the late current is a few nA, so the default tolerances let it wander by 20%
.option reltol=1e-5 abstol=1e-15
.csparam vdd = {vdd}

Vsupply vpwr 0 {vdd}
Va a 0 {vdd}
Vb b 0 pwl(0 0 1n 0 1.41667n {vdd})
Xdut a b 0 0 vpwr vpwr y uf_xor2_1
Cload y 0 15f

.control
set num_threads=1
echo corner = $corner
tran 1p 1.001m 0 100n
let power = -vdd * i(vsupply)
meas tran window_end find i(vsupply) at=5.91667n
meas tran early avg power from=18u to=20u
meas tran late avg power from=0.9m to=1m
meas tran beyond integ power from=5.91667n to=1m
meas tran xnor_window find v(xdut.xnor) at=5.91667n
meas tran xnor_late find v(xdut.xnor) at=1m
let end_ua = -window_end * 1e6
let early_nw = early * 1e9
let late_nw = late * 1e9
let beyond_fj = beyond * 1e15
echo "xor_tail_window_end_ua = $&end_ua"
echo "xor_tail_18_20us_nw = $&early_nw"
echo "xor_tail_0p9_1ms_nw = $&late_nw"
echo "xor_tail_to_1ms_fj = $&beyond_fj"
echo "xor_tail_xnor_window_v = $&xnor_window"
echo "xor_tail_xnor_1ms_v = $&xnor_late"
destroy all

* the operating point that the Liberty's leakage of A&B comes from
alter vb dc = vdd
op
let dc_nw = -vdd * i(vsupply) * 1e9
echo "xor_tail_dc_nw = $&dc_nw"
.endc
.end
