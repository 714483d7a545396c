uf_inv_1 fanout-of-four delay on the extracted netlist
* A second simulation of the delays that inv_ratio.sp reports, on the netlist
* that signoff extract writes. Run it at tt after make extract.
.include ../../build/extracted/uf_inv_1.spice
.csparam vdd = {vdd}

* supply and a 100 ps 20-80 input ramp
Vpwr vpwr 0 {vdd}
Vin a 0 pulse(0 {vdd} 0.5n 166.7p 166.7p 2.5n 6n)

* driver and its four loads
Xdut a 0 0 vpwr vpwr y uf_inv_1
Xload1 y 0 0 vpwr vpwr out1 uf_inv_1
Xload2 y 0 0 vpwr vpwr out2 uf_inv_1
Xload3 y 0 0 vpwr vpwr out3 uf_inv_1
Xload4 y 0 0 vpwr vpwr out4 uf_inv_1

.control
set num_threads=1
echo corner = $corner
let half = vdd/2
tran 1p 6n
meas tran tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
let fall_ps = tphl * 1e12
let rise_ps = tplh * 1e12
echo "inv_extracted_tphl_ps = $&fall_ps"
echo "inv_extracted_tplh_ps = $&rise_ps"
.endc
.end
