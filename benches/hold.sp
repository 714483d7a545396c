Lowest clock frequency of the TSPC flops
* Each flop has its own clock at 50% duty and its own period, so both are
* searched in the same transient. RESET_B is low until 5 ns, and the clock
* first rises at 10 ns. The flops capture 1 1 0 0 1 0 on six rising edges.
* A moved input takes the other level 0.5 ns after the 50% point of each
* rising edge, which is past the hold time, and the next captured level
* 0.5 ns after each falling edge. A held input keeps the captured level until
* 0.5 ns after the falling edge. Q is read 1% of a period before every clock
* edge.

.param period_a = 1u period_b = 1u

* Each clock has its flop's slow edge from the sharing bench, the CLK
* max_transition over 0.6 (0 to 100%). No copies run with a 0.1 ns edge,
* because that edge gave a lower figure at every corner and the copies
* would double the run.
.param clk_edge_a = {0.95n/0.6}
.param clk_edge_b = {1.2n/0.6}
Vpwr vpwr 0 {vdd}
Vreset reset_b 0 pwl(0 0 5n 0 5.1n {vdd})
Vhigh high 0 {vdd}

* uf_tspc_dffr_1
Vclk_a clk_a 0 pulse(0 {vdd} 10n {clk_edge_a} {clk_edge_a} {period_a/2-clk_edge_a} {period_a})
Vmoved_a moved_a 0 pwl(0 {vdd}
+ {10.5n+clk_edge_a/2} {vdd} {10.6n+clk_edge_a/2} 0
+ {10.5n+clk_edge_a/2+0.5*period_a} 0 {10.6n+clk_edge_a/2+0.5*period_a} {vdd}
+ {10.5n+clk_edge_a/2+1.0*period_a} {vdd} {10.6n+clk_edge_a/2+1.0*period_a} 0
+ {10.5n+clk_edge_a/2+2.0*period_a} 0 {10.6n+clk_edge_a/2+2.0*period_a} {vdd}
+ {10.5n+clk_edge_a/2+2.5*period_a} {vdd} {10.6n+clk_edge_a/2+2.5*period_a} 0
+ {10.5n+clk_edge_a/2+3.0*period_a} 0 {10.6n+clk_edge_a/2+3.0*period_a} {vdd}
+ {10.5n+clk_edge_a/2+4.0*period_a} {vdd} {10.6n+clk_edge_a/2+4.0*period_a} 0
+ {10.5n+clk_edge_a/2+5.0*period_a} 0 {10.6n+clk_edge_a/2+5.0*period_a} {vdd})
Vheld_a held_a 0 pwl(0 {vdd}
+ {10.5n+clk_edge_a/2+1.5*period_a} {vdd} {10.6n+clk_edge_a/2+1.5*period_a} 0
+ {10.5n+clk_edge_a/2+3.5*period_a} 0 {10.6n+clk_edge_a/2+3.5*period_a} {vdd}
+ {10.5n+clk_edge_a/2+4.5*period_a} {vdd} {10.6n+clk_edge_a/2+4.5*period_a} 0)
Xa_moved clk_a moved_a reset_b 0 0 vpwr vpwr q_a_moved uf_tspc_dffr_1
Xa_held clk_a held_a reset_b 0 0 vpwr vpwr q_a_held uf_tspc_dffr_1

* uf_tspc_sdffr_1 through D and through SI
Vclk_b clk_b 0 pulse(0 {vdd} 10n {clk_edge_b} {clk_edge_b} {period_b/2-clk_edge_b} {period_b})
Vmoved_b moved_b 0 pwl(0 {vdd}
+ {10.5n+clk_edge_b/2} {vdd} {10.6n+clk_edge_b/2} 0
+ {10.5n+clk_edge_b/2+0.5*period_b} 0 {10.6n+clk_edge_b/2+0.5*period_b} {vdd}
+ {10.5n+clk_edge_b/2+1.0*period_b} {vdd} {10.6n+clk_edge_b/2+1.0*period_b} 0
+ {10.5n+clk_edge_b/2+2.0*period_b} 0 {10.6n+clk_edge_b/2+2.0*period_b} {vdd}
+ {10.5n+clk_edge_b/2+2.5*period_b} {vdd} {10.6n+clk_edge_b/2+2.5*period_b} 0
+ {10.5n+clk_edge_b/2+3.0*period_b} 0 {10.6n+clk_edge_b/2+3.0*period_b} {vdd}
+ {10.5n+clk_edge_b/2+4.0*period_b} {vdd} {10.6n+clk_edge_b/2+4.0*period_b} 0
+ {10.5n+clk_edge_b/2+5.0*period_b} 0 {10.6n+clk_edge_b/2+5.0*period_b} {vdd})
Vheld_b held_b 0 pwl(0 {vdd}
+ {10.5n+clk_edge_b/2+1.5*period_b} {vdd} {10.6n+clk_edge_b/2+1.5*period_b} 0
+ {10.5n+clk_edge_b/2+3.5*period_b} 0 {10.6n+clk_edge_b/2+3.5*period_b} {vdd}
+ {10.5n+clk_edge_b/2+4.5*period_b} {vdd} {10.6n+clk_edge_b/2+4.5*period_b} 0)
Xb_moved clk_b moved_b reset_b 0 0 0 0 vpwr vpwr q_b_moved uf_tspc_sdffr_1
Xb_held clk_b held_b reset_b 0 0 0 0 vpwr vpwr q_b_held uf_tspc_sdffr_1
Xb_scan clk_b 0 reset_b high moved_b 0 0 vpwr vpwr q_b_scan uf_tspc_sdffr_1

.control
set num_threads=1
let f_top = 1000
let f_bottom = 0.05
let steps = 10
compose expected values 1 1 0 0 1 0
compose gmins values 1e-15 1e-14
compose tags values 15 14

* search each gmin in turn
* A frequency passes when every Q holds its level to within 10% of the rail
* at the end of all twelve phases.
let g_index = 0
while g_index < 2
  let g = gmins[g_index]
  let tag = tags[g_index]
  let f_a = f_top
  let f_b = f_top
  let pass_a_top = 0
  let pass_b_top = 0
  let low_a = f_bottom
  let high_a = f_top
  let low_b = f_bottom
  let high_b = f_top
  let round = 0
  while round < steps + 2
    let period_a_now = 1e-3/f_a
    let period_b_now = 1e-3/f_b
    alterparam period_a = $&period_a_now
    alterparam period_b = $&period_b_now
    reset
    option gmin=$&g
    let longest = period_a_now
    if period_b_now gt longest
      let longest = period_b_now
    end
    let shortest = period_a_now
    if period_b_now lt shortest
      let shortest = period_b_now
    end
    let stop_time = 10n + 6.02*longest
    let max_step = shortest/40
    tran 1n $&stop_time 0 $&max_step
    meas tran vdd_level find v(vpwr) at=1n
    let low = 0.1*vdd_level
    let high = 0.9*vdd_level
    let errors_a = 0
    let errors_b = 0
    let k = 0
    while k < 6
      let want = expected[k]
      let end_high_a = 10.05n + (k + 0.49)*period_a_now
      let end_low_a = 10.05n + (k + 0.99)*period_a_now
      let end_high_b = 10.05n + (k + 0.49)*period_b_now
      let end_low_b = 10.05n + (k + 0.99)*period_b_now
      foreach node q_a_moved q_a_held
        meas tran level_high find v($node) at=$&end_high_a
        meas tran level_low find v($node) at=$&end_low_a
        let errors_a = errors_a + (want*(level_high lt high) + (1 - want)*(level_high gt low))
        let errors_a = errors_a + (want*(level_low lt high) + (1 - want)*(level_low gt low))
      end
      foreach node q_b_moved q_b_held q_b_scan
        meas tran level_high find v($node) at=$&end_high_b
        meas tran level_low find v($node) at=$&end_low_b
        let errors_b = errors_b + (want*(level_high lt high) + (1 - want)*(level_high gt low))
        let errors_b = errors_b + (want*(level_low lt high) + (1 - want)*(level_low gt low))
      end
      let k = k + 1
    end
    echo "search gmin $&g round $&round uf_tspc_dffr_1 $&f_a kHz errors $&errors_a uf_tspc_sdffr_1 $&f_b kHz errors $&errors_b"

    * round 0 tries the top, round 1 the bottom, then bisection in log frequency
    if round = 0
      let pass_a_top = (errors_a eq 0)
      let pass_b_top = (errors_b eq 0)
      let f_a = f_bottom
      let f_b = f_bottom
    else
      if round = 1
        if errors_a = 0
          let high_a = f_bottom
        end
        if errors_b = 0
          let high_b = f_bottom
        end
      else
        if errors_a = 0
          let high_a = f_a
        else
          let low_a = f_a
        end
        if errors_b = 0
          let high_b = f_b
        else
          let low_b = f_b
        end
      end
      let f_a = sqrt(low_a*high_a)
      let f_b = sqrt(low_b*high_b)
    end
    let round = round + 1
  end

  * report the lowest passing frequency, or the failure at the top
  if pass_a_top
    echo "raw__uf_tspc_dffr_1__run__fmin_khz__g$&tag = $&high_a"
  else
    echo "raw__uf_tspc_dffr_1__run__top_failed__g$&tag = 1"
  end
  if pass_b_top
    echo "raw__uf_tspc_sdffr_1__run__fmin_khz__g$&tag = $&high_b"
  else
    echo "raw__uf_tspc_sdffr_1__run__top_failed__g$&tag = 1"
  end
  let g_index = g_index + 1
end
.endc
.end
