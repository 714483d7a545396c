Leakage of the dynamic nodes and stopped-clock hold time of the TSPC flops

* supply, reset and clocks
* The edge at 10 ns captures the other level and the edge at 30 ns the stored
* one. One clock then stays high, and the other falls at 40 ns and stays low.
Vpwr vpwr 0 {vdd}
Vreset reset_b 0 pwl(0 0 5n 0 5.1n {vdd})
Vhigh high 0 {vdd}
Vclk_high clk_high 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
Vclk_low clk_low 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)

* stored 1 and 0, held or moved 0.5 ns after the last edge
Vd1 d1 0 pwl(0 0 22n 0 22.1n {vdd})
Vd1_high_moved d1_high_moved 0 pwl(0 0 22n 0 22.1n {vdd} 30.55n {vdd} 30.65n 0)
Vd1_low_moved d1_low_moved 0 pwl(0 0 22n 0 22.1n {vdd} 40.55n {vdd} 40.65n 0)
Vd0 d0 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
Vd0_high_moved d0_high_moved 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 30.55n 0 30.65n {vdd})
Vd0_low_moved d0_low_moved 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 40.55n 0 40.65n {vdd})

* dynamic nodes pinned at their stored level from the start
* The rest of the cell clocks in around the ideal source, whose current after
* the clock stops is the leakage out of the node. A neighbour that moves
* couples current into the source, so none is left floating. With x low, y is
* pinned high as well, and with qn low, D falls after the last edge so that
* x_up is driven high rather than decaying through XP2.
Xuf_tspc_dffr_1__y_high clk_high d1 reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__y_high uf_tspc_dffr_1
Xuf_tspc_dffr_1__y_low clk_high d0_high_moved reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__y_low uf_tspc_dffr_1
Xuf_tspc_dffr_1__x_low clk_high d1_high_moved reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__x_low uf_tspc_dffr_1
Xuf_tspc_dffr_1__x_high clk_high d0 reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__x_high uf_tspc_dffr_1
Xuf_tspc_dffr_1__qn_high clk_low d0 reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__qn_high uf_tspc_dffr_1
Xuf_tspc_dffr_1__qn_low clk_low d1_low_moved reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__qn_low uf_tspc_dffr_1
Vpin__uf_tspc_dffr_1__y_high xuf_tspc_dffr_1__y_high.y 0 {vdd}
Vpin__uf_tspc_dffr_1__y_low xuf_tspc_dffr_1__y_low.y 0 0
Vpin__uf_tspc_dffr_1__x_low xuf_tspc_dffr_1__x_low.x 0 0
Vpin__uf_tspc_dffr_1__x_low_y xuf_tspc_dffr_1__x_low.y 0 {vdd}
Vpin__uf_tspc_dffr_1__x_high xuf_tspc_dffr_1__x_high.x 0 {vdd}
Vpin__uf_tspc_dffr_1__qn_high xuf_tspc_dffr_1__qn_high.qn 0 {vdd}
Vpin__uf_tspc_dffr_1__qn_low xuf_tspc_dffr_1__qn_low.qn 0 0

Xuf_tspc_sdffr_1__y_high clk_high d1 reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__y_high uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__y_low clk_high d0_high_moved reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__y_low uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__x_low clk_high d1_high_moved reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__x_low uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__x_high clk_high d0 reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__x_high uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__qn_high clk_low d0 reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__qn_high uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__qn_low clk_low d1_low_moved reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__qn_low uf_tspc_sdffr_1
Vpin__uf_tspc_sdffr_1__y_high xuf_tspc_sdffr_1__y_high.y 0 {vdd}
Vpin__uf_tspc_sdffr_1__y_low xuf_tspc_sdffr_1__y_low.y 0 0
Vpin__uf_tspc_sdffr_1__x_low xuf_tspc_sdffr_1__x_low.x 0 0
Vpin__uf_tspc_sdffr_1__x_low_y xuf_tspc_sdffr_1__x_low.y 0 {vdd}
Vpin__uf_tspc_sdffr_1__x_high xuf_tspc_sdffr_1__x_high.x 0 {vdd}
Vpin__uf_tspc_sdffr_1__qn_high xuf_tspc_sdffr_1__qn_high.qn 0 {vdd}
Vpin__uf_tspc_sdffr_1__qn_low xuf_tspc_sdffr_1__qn_low.qn 0 0

* stopped clock, Q left free
Xuf_tspc_dffr_1__clk_high_d1_held clk_high d1 reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__clk_high_d1_held uf_tspc_dffr_1
Xuf_tspc_dffr_1__clk_high_d1_moved clk_high d1_high_moved reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__clk_high_d1_moved uf_tspc_dffr_1
Xuf_tspc_dffr_1__clk_high_d0_held clk_high d0 reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__clk_high_d0_held uf_tspc_dffr_1
Xuf_tspc_dffr_1__clk_high_d0_moved clk_high d0_high_moved reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__clk_high_d0_moved uf_tspc_dffr_1
Xuf_tspc_dffr_1__clk_low_d1_held clk_low d1 reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__clk_low_d1_held uf_tspc_dffr_1
Xuf_tspc_dffr_1__clk_low_d1_moved clk_low d1_low_moved reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__clk_low_d1_moved uf_tspc_dffr_1
Xuf_tspc_dffr_1__clk_low_d0_held clk_low d0 reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__clk_low_d0_held uf_tspc_dffr_1
Xuf_tspc_dffr_1__clk_low_d0_moved clk_low d0_low_moved reset_b 0 0 vpwr vpwr uf_tspc_dffr_1__clk_low_d0_moved uf_tspc_dffr_1

Xuf_tspc_sdffr_1__clk_high_d1_held clk_high d1 reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__clk_high_d1_held uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__clk_high_d1_moved clk_high d1_high_moved reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__clk_high_d1_moved uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__clk_high_d0_held clk_high d0 reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__clk_high_d0_held uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__clk_high_d0_moved clk_high d0_high_moved reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__clk_high_d0_moved uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__clk_low_d1_held clk_low d1 reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__clk_low_d1_held uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__clk_low_d1_moved clk_low d1_low_moved reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__clk_low_d1_moved uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__clk_low_d0_held clk_low d0 reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__clk_low_d0_held uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__clk_low_d0_moved clk_low d0_low_moved reset_b 0 0 0 0 vpwr vpwr uf_tspc_sdffr_1__clk_low_d0_moved uf_tspc_sdffr_1

* scan flop through SI, moved cases only
* SE is high and D carries the complement, so a wrong selection shows in Q.
* The mux is static and drives the first stage in both phases, so SI reaches
* the dynamic nodes exactly as D does. A moved SI is the only case in which the
* mux output changes while a node floats, and a held SI gives the same mux
* output as the held D cases.
Xuf_tspc_sdffr_1__clk_high_si1_moved clk_high d0_high_moved reset_b high d1_high_moved 0 0 vpwr vpwr uf_tspc_sdffr_1__clk_high_si1_moved uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__clk_high_si0_moved clk_high d1_high_moved reset_b high d0_high_moved 0 0 vpwr vpwr uf_tspc_sdffr_1__clk_high_si0_moved uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__clk_low_si1_moved clk_low d0_low_moved reset_b high d1_low_moved 0 0 vpwr vpwr uf_tspc_sdffr_1__clk_low_si1_moved uf_tspc_sdffr_1
Xuf_tspc_sdffr_1__clk_low_si0_moved clk_low d1_low_moved reset_b high d0_low_moved 0 0 vpwr vpwr uf_tspc_sdffr_1__clk_low_si0_moved uf_tspc_sdffr_1

.control
set num_threads=1
compose gmins values 1e-15 1e-14
compose tags values 15 14

* stop times are counted from the 50% point of the last edge
* The 1 ms window is seven times the 142 us that the sizing deck gave at ss. A
* case that keeps its bit over the whole window prints the window, which is
* then only a lower bound.
let edge_high = 30.05n
let edge_low = 40.05n
let window = 1m
let finish = edge_low + window

* leakage cases and the time at which each is read
* A pass device charges its far node along a subthreshold tail (qn_down
* through XN5, for example), which couples up to 3 pA into a pinned node at
* 2 us and under 0.01 pA at 100 us (tt, 25 C), so the currents are read late.
let leak_high = edge_high + 100u
let leak_low = edge_low + 100u
compose leak_at values $&leak_high $&leak_high $&leak_high $&leak_high $&leak_low $&leak_low

* stored level and last edge of each stop case, in the order of the loop below
compose stored values 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 0 1 0
compose edge values $&edge_high $&edge_high $&edge_high $&edge_high $&edge_low $&edge_low $&edge_low $&edge_low
+ $&edge_high $&edge_high $&edge_high $&edge_high $&edge_low $&edge_low $&edge_low $&edge_low
+ $&edge_high $&edge_high $&edge_low $&edge_low

let g_index = 0
while g_index < 2
  let g = gmins[g_index]
  let tag = tags[g_index]
  reset
  option gmin=$&g

  * Integrate with Gear, because the trapezoidal rule leaves the clock edge
  * ringing in the currents of the pinned sources. A step of up to 250 ns
  * gives the stop times of 20 ns steps within 1.5% at sf.
  option method=gear
  tran 1n $&finish 0 250n
  meas tran vdd_level find v(vpwr) at=1n
  let high = 0.9*vdd_level
  let low = 0.1*vdd_level

  * read the pinned sources
  foreach flop uf_tspc_dffr_1 uf_tspc_sdffr_1
    let k = 0
    foreach case y_high y_low x_low x_high qn_high qn_low
      let read_at = leak_at[k]
      meas tran pin_current find i(vpin__{$flop}__{$case}) at=$&read_at
      let leak_pa = abs(pin_current)*1e12
      echo "raw__{$flop}__{$case}__leak_pa__g$&tag = $&leak_pa"
      let k = k + 1
    end
  end

  * find where each Q first leaves the 10% band of its rail
  * Q is checked from 5 ns after the last edge, when the capture has settled. A Q
  * that is already outside the band there has held for no time.
  let k = 0
  foreach node uf_tspc_dffr_1__clk_high_d1_held uf_tspc_dffr_1__clk_high_d1_moved uf_tspc_dffr_1__clk_high_d0_held uf_tspc_dffr_1__clk_high_d0_moved uf_tspc_dffr_1__clk_low_d1_held uf_tspc_dffr_1__clk_low_d1_moved uf_tspc_dffr_1__clk_low_d0_held uf_tspc_dffr_1__clk_low_d0_moved uf_tspc_sdffr_1__clk_high_d1_held uf_tspc_sdffr_1__clk_high_d1_moved uf_tspc_sdffr_1__clk_high_d0_held uf_tspc_sdffr_1__clk_high_d0_moved uf_tspc_sdffr_1__clk_low_d1_held uf_tspc_sdffr_1__clk_low_d1_moved uf_tspc_sdffr_1__clk_low_d0_held uf_tspc_sdffr_1__clk_low_d0_moved uf_tspc_sdffr_1__clk_high_si1_moved uf_tspc_sdffr_1__clk_high_si0_moved uf_tspc_sdffr_1__clk_low_si1_moved uf_tspc_sdffr_1__clk_low_si0_moved
    let last_edge = edge[k]
    let start = last_edge + 5n
    let until = last_edge + window
    meas tran q_start find v({$node}) at=$&start
    let hold_us = window*1e6
    if stored[k] = 1
      meas tran q_extreme min v({$node}) from=$&start to=$&until
      if q_start lt high
        let hold_us = 0
      else
        if q_extreme lt high
          meas tran lost when v({$node})=$&high fall=1 from=$&start
          let hold_us = (lost - last_edge)*1e6
        end
      end
    else
      meas tran q_extreme max v({$node}) from=$&start to=$&until
      if q_start gt low
        let hold_us = 0
      else
        if q_extreme gt low
          meas tran lost when v({$node})=$&low rise=1 from=$&start
          let hold_us = (lost - last_edge)*1e6
        end
      end
    end
    echo "raw__{$node}__hold_us__g$&tag = $&hold_us"
    let k = k + 1
  end
  let g_index = g_index + 1
end
.endc
.end
