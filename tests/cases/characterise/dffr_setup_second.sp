uf_tspc_dffr_1 setup of a falling D by a sweep of the data edge, tt
.include g5v0d10v5_tt.spice
.include uf_tspc_dffr_1.spice
.temp 25
.param su = 4n

* 100 ps clock and data slews (20 to 80%), so 166.7 ps ramps, and 15 fF on Q
* The first edge stores 1, D falls su before the capturing edge at 20 ns, and the clock then
* stays high for 5 us so that Q must also keep the captured 0 to the end of the phase.
vpwr vpwr 0 3.3
vrst reset_b 0 3.3
vclk clk 0 pwl(0 0 0.91667n 0 1.08333n 3.3 4.91667n 3.3 5.08333n 0 19.91667n 0 20.08333n 3.3)
vd d 0 pwl(0 3.3 {20n - su - 83.333p} 3.3 {20n - su + 83.333p} 0)
xdut clk d reset_b 0 0 vpwr vpwr q uf_tspc_dffr_1
cload q 0 15f

.control
set num_threads=1
let half = 3.3 / 2
let end = 20n + 5u
let reference = 0

* reference delay with the data edge 4 ns early
alterparam su = 4n
reset
tran 1p 5.0201u 0 1n
meas tran arrive when v(q)=$&half fall=1 from=19.91667n
let reference = arrive - 20n
echo reference_ps = $&reference

* sweep the data edge, each point judged by the push-out and the level at the end
foreach setup 160 155 150 145 140 135 130 125 120 115 110 105 100
  let su_now = $setup * 1e-12
  alterparam su = $&su_now
  reset
  tran 1p 5.0201u 0 1n
  let arrive = 0
  meas tran arrive when v(q)=$&half fall=1 from=19.91667n
  meas tran last find v(q) at=$&end
  let delay = arrive - 20n
  let pass = (arrive gt 0) and (delay le 1.1 * reference) and (last lt 0.33)
  echo point setup_ps = $setup pass = $&pass
end
.endc
.end
