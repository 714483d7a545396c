uf_tie_1 output shift under load on the extracted netlist
* A second simulation of the 10 uA figures that tie_strength.sp reports, on
* the netlist that signoff extract writes. Run it at tt after make extract.
.include ../../build/extracted/uf_tie_1.spice
.csparam vdd = {vdd}

Vpwr vpwr 0 {vdd}
Xdut hi lo 0 0 vpwr vpwr uf_tie_1

* HI sinks 10 uA to ground, LO sources 10 uA from the supply
Ihi hi 0 10u
Ilo vpwr lo 10u

* Start the operating point with HI high, because the two loads also hold the
* cross-coupled pair in its other state (HI near 1.1 V, LO near 1.9 V).
.nodeset v(hi)={vdd} v(lo)=0

.control
set num_threads=1
echo corner = $corner
op
let hi_drop = (vdd - v(hi)) * 1000
let lo_rise = v(lo) * 1000
echo "tie_extracted_hi_drop_10ua_mv = $&hi_drop"
echo "tie_extracted_lo_rise_10ua_mv = $&lo_rise"
.endc
.end
