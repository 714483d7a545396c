Off current of a lone thick-oxide nfet
* The gate, source and body are at 0 V and the drain is at VDD. The corner's
* models, temperature and supply come from the header that the test composes.

Vdrain drain 0 {vdd}
Xoff drain 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

.control
set num_threads=1
option gmin=1e-15
op
let off_pa = -i(vdrain)*1e12
echo "nfet_off_pa = $&off_pa"
.endc
.end
