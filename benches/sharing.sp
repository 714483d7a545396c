Charge-sharing droop of the TSPC flops

* supply and reset
* RESET_B is low until 5 ns with the clock low, so every copy starts with 0
* stored, and the first edge at 10 ns clocks in its data.
Vpwr vpwr 0 {vdd}
Vhigh high 0 {vdd}
Vreset reset_b 0 pwl(0 0 5n 0 5.1n {vdd})

* clocks at 50 MHz, each edge starting at 10 ns and every 10 ns after
* Each flop's slow edge (0 to 100%) is its CLK max_transition in
* library.toml (20 to 80%) over 0.6, so that the rows are checked at that
* limit. python3 -m utfold.margins slew finds the limits by changing
* clk_edge_a (uf_tspc_dffr_1) and clk_edge_b (uf_tspc_sdffr_1) alone, so
* every slow timing below follows them.
.param clk_edge_a = {0.95n/0.6}
.param clk_edge_b = {1.2n/0.6}
Vclk_fast clk_fast 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vclk_slow_a clk_slow_a 0 pulse(0 {vdd} 10n {clk_edge_a} {clk_edge_a} {10n-clk_edge_a} 20n)
Vclk_slow_b clk_slow_b 0 pulse(0 {vdd} 10n {clk_edge_b} {clk_edge_b} {10n-clk_edge_b} 20n)

* data toggling halfway through each low phase, 50% points
Vtoggle_fast toggle_fast 0 pulse(0 {vdd} 5n 0.1n 0.1n 19.9n 40n)
Vtoggle_slow_a toggle_slow_a 0 pulse(0 {vdd} {5n+clk_edge_a/2-0.05n} 0.1n 0.1n 19.9n 40n)
Vtoggle_slow_b toggle_slow_b 0 pulse(0 {vdd} {5n+clk_edge_b/2-0.05n} 0.1n 0.1n 19.9n 40n)

* data moved 0.5 ns after each clock edge, 50% to 50%
* moved0 falls after each rising edge and captures 1, and moved1 rises after
* each rising edge and captures 0.
Vmoved0_fast moved0_fast 0 pulse({vdd} 0 10.5n 0.1n 0.1n 9.9n 20n)
Vmoved1_fast moved1_fast 0 pulse(0 {vdd} 10.5n 0.1n 0.1n 9.9n 20n)
Vmoved0_slow_a moved0_slow_a 0 pulse({vdd} 0 {10.45n+clk_edge_a/2} 0.1n 0.1n 9.9n 20n)
Vmoved1_slow_a moved1_slow_a 0 pulse(0 {vdd} {10.45n+clk_edge_a/2} 0.1n 0.1n 9.9n 20n)
Vmoved0_slow_b moved0_slow_b 0 pulse({vdd} 0 {10.45n+clk_edge_b/2} 0.1n 0.1n 9.9n 20n)
Vmoved1_slow_b moved1_slow_b 0 pulse(0 {vdd} {10.45n+clk_edge_b/2} 0.1n 0.1n 9.9n 20n)

* SE moved 0.5 ns after each rising edge and back 8.5 ns after the edge starts
* SI is always the complement of D, so the mux output changes twice while
* the clock is high.
Vse_rise_fast se_rise_fast 0 pulse(0 {vdd} 10.5n 0.1n 0.1n 7.9n 20n)
Vse_fall_fast se_fall_fast 0 pulse({vdd} 0 10.5n 0.1n 0.1n 7.9n 20n)
Vse_rise_slow se_rise_slow 0 pulse(0 {vdd} {10.45n+clk_edge_b/2} 0.1n 0.1n {7.95n-clk_edge_b/2} 20n)
Vse_fall_slow se_fall_slow 0 pulse({vdd} 0 {10.45n+clk_edge_b/2} 0.1n 0.1n {7.95n-clk_edge_b/2} 20n)

* uf_tspc_dffr_1
Xa_held1_fast clk_fast high reset_b 0 0 vpwr vpwr qa_held1_fast uf_tspc_dffr_1
Xa_held0_fast clk_fast 0 reset_b 0 0 vpwr vpwr qa_held0_fast uf_tspc_dffr_1
Xa_toggle_fast clk_fast toggle_fast reset_b 0 0 vpwr vpwr qa_toggle_fast uf_tspc_dffr_1
Xa_moved0_fast clk_fast moved0_fast reset_b 0 0 vpwr vpwr qa_moved0_fast uf_tspc_dffr_1
Xa_moved1_fast clk_fast moved1_fast reset_b 0 0 vpwr vpwr qa_moved1_fast uf_tspc_dffr_1
Xa_held1_slow clk_slow_a high reset_b 0 0 vpwr vpwr qa_held1_slow uf_tspc_dffr_1
Xa_held0_slow clk_slow_a 0 reset_b 0 0 vpwr vpwr qa_held0_slow uf_tspc_dffr_1
Xa_toggle_slow clk_slow_a toggle_slow_a reset_b 0 0 vpwr vpwr qa_toggle_slow uf_tspc_dffr_1
Xa_moved0_slow clk_slow_a moved0_slow_a reset_b 0 0 vpwr vpwr qa_moved0_slow uf_tspc_dffr_1
Xa_moved1_slow clk_slow_a moved1_slow_a reset_b 0 0 vpwr vpwr qa_moved1_slow uf_tspc_dffr_1

* uf_tspc_sdffr_1 through D, SE low
Xb_held1_fast clk_fast high reset_b 0 0 0 0 vpwr vpwr qb_held1_fast uf_tspc_sdffr_1
Xb_held0_fast clk_fast 0 reset_b 0 0 0 0 vpwr vpwr qb_held0_fast uf_tspc_sdffr_1
Xb_toggle_fast clk_fast toggle_fast reset_b 0 0 0 0 vpwr vpwr qb_toggle_fast uf_tspc_sdffr_1
Xb_moved0_fast clk_fast moved0_fast reset_b 0 0 0 0 vpwr vpwr qb_moved0_fast uf_tspc_sdffr_1
Xb_moved1_fast clk_fast moved1_fast reset_b 0 0 0 0 vpwr vpwr qb_moved1_fast uf_tspc_sdffr_1
Xb_held1_slow clk_slow_b high reset_b 0 0 0 0 vpwr vpwr qb_held1_slow uf_tspc_sdffr_1
Xb_held0_slow clk_slow_b 0 reset_b 0 0 0 0 vpwr vpwr qb_held0_slow uf_tspc_sdffr_1
Xb_toggle_slow clk_slow_b toggle_slow_b reset_b 0 0 0 0 vpwr vpwr qb_toggle_slow uf_tspc_sdffr_1
Xb_moved0_slow clk_slow_b moved0_slow_b reset_b 0 0 0 0 vpwr vpwr qb_moved0_slow uf_tspc_sdffr_1
Xb_moved1_slow clk_slow_b moved1_slow_b reset_b 0 0 0 0 vpwr vpwr qb_moved1_slow uf_tspc_sdffr_1

* uf_tspc_sdffr_1 through SI, SE high and D low
Xb_si_held1_fast clk_fast 0 reset_b high high 0 0 vpwr vpwr qb_si_held1_fast uf_tspc_sdffr_1
Xb_si_held0_fast clk_fast 0 reset_b high 0 0 0 vpwr vpwr qb_si_held0_fast uf_tspc_sdffr_1
Xb_si_toggle_fast clk_fast 0 reset_b high toggle_fast 0 0 vpwr vpwr qb_si_toggle_fast uf_tspc_sdffr_1
Xb_si_moved0_fast clk_fast 0 reset_b high moved0_fast 0 0 vpwr vpwr qb_si_moved0_fast uf_tspc_sdffr_1
Xb_si_moved1_fast clk_fast 0 reset_b high moved1_fast 0 0 vpwr vpwr qb_si_moved1_fast uf_tspc_sdffr_1
Xb_si_held1_slow clk_slow_b 0 reset_b high high 0 0 vpwr vpwr qb_si_held1_slow uf_tspc_sdffr_1
Xb_si_held0_slow clk_slow_b 0 reset_b high 0 0 0 vpwr vpwr qb_si_held0_slow uf_tspc_sdffr_1
Xb_si_toggle_slow clk_slow_b 0 reset_b high toggle_slow_b 0 0 vpwr vpwr qb_si_toggle_slow uf_tspc_sdffr_1
Xb_si_moved0_slow clk_slow_b 0 reset_b high moved0_slow_b 0 0 vpwr vpwr qb_si_moved0_slow uf_tspc_sdffr_1
Xb_si_moved1_slow clk_slow_b 0 reset_b high moved1_slow_b 0 0 vpwr vpwr qb_si_moved1_slow uf_tspc_sdffr_1

* uf_tspc_sdffr_1 with SE moved
* se_rise_d1 and se_fall_d0 capture 1 and then turn the mux output to 0, so
* x floats low. se_rise_d0 and se_fall_d1 capture 0 and then turn it to 1,
* so y floats low, and x floats low again once SE returns.
Xb_se_rise_d1_fast clk_fast high reset_b se_rise_fast 0 0 0 vpwr vpwr qb_se_rise_d1_fast uf_tspc_sdffr_1
Xb_se_fall_d0_fast clk_fast 0 reset_b se_fall_fast high 0 0 vpwr vpwr qb_se_fall_d0_fast uf_tspc_sdffr_1
Xb_se_rise_d0_fast clk_fast 0 reset_b se_rise_fast high 0 0 vpwr vpwr qb_se_rise_d0_fast uf_tspc_sdffr_1
Xb_se_fall_d1_fast clk_fast high reset_b se_fall_fast 0 0 0 vpwr vpwr qb_se_fall_d1_fast uf_tspc_sdffr_1
Xb_se_rise_d1_slow clk_slow_b high reset_b se_rise_slow 0 0 0 vpwr vpwr qb_se_rise_d1_slow uf_tspc_sdffr_1
Xb_se_fall_d0_slow clk_slow_b 0 reset_b se_fall_slow high 0 0 vpwr vpwr qb_se_fall_d0_slow uf_tspc_sdffr_1
Xb_se_rise_d0_slow clk_slow_b 0 reset_b se_rise_slow high 0 0 vpwr vpwr qb_se_rise_d0_slow uf_tspc_sdffr_1
Xb_se_fall_d1_slow clk_slow_b high reset_b se_fall_slow 0 0 0 vpwr vpwr qb_se_fall_d1_slow uf_tspc_sdffr_1

* loads on Q
.param load = 10f
Cqa_held1_fast qa_held1_fast 0 {load}
Cqa_held0_fast qa_held0_fast 0 {load}
Cqa_toggle_fast qa_toggle_fast 0 {load}
Cqa_moved0_fast qa_moved0_fast 0 {load}
Cqa_moved1_fast qa_moved1_fast 0 {load}
Cqa_held1_slow qa_held1_slow 0 {load}
Cqa_held0_slow qa_held0_slow 0 {load}
Cqa_toggle_slow qa_toggle_slow 0 {load}
Cqa_moved0_slow qa_moved0_slow 0 {load}
Cqa_moved1_slow qa_moved1_slow 0 {load}
Cqb_held1_fast qb_held1_fast 0 {load}
Cqb_held0_fast qb_held0_fast 0 {load}
Cqb_toggle_fast qb_toggle_fast 0 {load}
Cqb_moved0_fast qb_moved0_fast 0 {load}
Cqb_moved1_fast qb_moved1_fast 0 {load}
Cqb_held1_slow qb_held1_slow 0 {load}
Cqb_held0_slow qb_held0_slow 0 {load}
Cqb_toggle_slow qb_toggle_slow 0 {load}
Cqb_moved0_slow qb_moved0_slow 0 {load}
Cqb_moved1_slow qb_moved1_slow 0 {load}
Cqb_si_held1_fast qb_si_held1_fast 0 {load}
Cqb_si_held0_fast qb_si_held0_fast 0 {load}
Cqb_si_toggle_fast qb_si_toggle_fast 0 {load}
Cqb_si_moved0_fast qb_si_moved0_fast 0 {load}
Cqb_si_moved1_fast qb_si_moved1_fast 0 {load}
Cqb_si_held1_slow qb_si_held1_slow 0 {load}
Cqb_si_held0_slow qb_si_held0_slow 0 {load}
Cqb_si_toggle_slow qb_si_toggle_slow 0 {load}
Cqb_si_moved0_slow qb_si_moved0_slow 0 {load}
Cqb_si_moved1_slow qb_si_moved1_slow 0 {load}
Cqb_se_rise_d1_fast qb_se_rise_d1_fast 0 {load}
Cqb_se_fall_d0_fast qb_se_fall_d0_fast 0 {load}
Cqb_se_rise_d0_fast qb_se_rise_d0_fast 0 {load}
Cqb_se_fall_d1_fast qb_se_fall_d1_fast 0 {load}
Cqb_se_rise_d1_slow qb_se_rise_d1_slow 0 {load}
Cqb_se_fall_d0_slow qb_se_fall_d0_slow 0 {load}
Cqb_se_rise_d0_slow qb_se_rise_d0_slow 0 {load}
Cqb_se_fall_d1_slow qb_se_fall_d1_slow 0 {load}

.control
set num_threads=1
compose gmins values 1e-15 1e-14
compose tags values 15 14

let g_index = 0
while g_index < 2
  let g = gmins[g_index]
  let tag = tags[g_index]
  reset
  option gmin=$&g

  * Keep the step at 20 ps or less. At tt a 10 ps step moved no droop by
  * more than 0.3 % of VDD.
  tran 1p 60n 0 20p
  meas tran vdd_level find v(vpwr) at=1n

  * check the stored levels after the edges at 10, 30 and 50 ns
  let low = 0.1*vdd_level
  let high = 0.9*vdd_level
  let errors_a = 0
  let errors_b = 0
  foreach edge fast slow
    foreach unit a_held1 a_moved0
      meas tran q_first find v(q{$unit}_{$edge}) at=29n
      meas tran q_second find v(q{$unit}_{$edge}) at=49n
      let errors_a = errors_a + (q_first lt high) + (q_second lt high)
    end
    foreach unit a_held0 a_moved1
      meas tran q_first find v(q{$unit}_{$edge}) at=29n
      meas tran q_second find v(q{$unit}_{$edge}) at=49n
      let errors_a = errors_a + (q_first gt low) + (q_second gt low)
    end
    meas tran q_first find v(qa_toggle_{$edge}) at=29n
    meas tran q_second find v(qa_toggle_{$edge}) at=49n
    meas tran q_third find v(qa_toggle_{$edge}) at=59n
    let errors_a = errors_a + (q_first lt high) + (q_second gt low) + (q_third lt high)

    foreach unit b_held1 b_si_held1 b_moved0 b_si_moved0 b_se_rise_d1 b_se_fall_d0
      meas tran q_first find v(q{$unit}_{$edge}) at=29n
      meas tran q_second find v(q{$unit}_{$edge}) at=49n
      let errors_b = errors_b + (q_first lt high) + (q_second lt high)
    end
    foreach unit b_held0 b_si_held0 b_moved1 b_si_moved1 b_se_rise_d0 b_se_fall_d1
      meas tran q_first find v(q{$unit}_{$edge}) at=29n
      meas tran q_second find v(q{$unit}_{$edge}) at=49n
      let errors_b = errors_b + (q_first gt low) + (q_second gt low)
    end
    foreach unit b_toggle b_si_toggle
      meas tran q_first find v(q{$unit}_{$edge}) at=29n
      meas tran q_second find v(q{$unit}_{$edge}) at=49n
      meas tran q_third find v(q{$unit}_{$edge}) at=59n
      let errors_b = errors_b + (q_first lt high) + (q_second gt low) + (q_third lt high)
    end
  end
  let errors = errors_a + errors_b
  echo "stored_level_errors = $&errors"
  echo "uf_tspc_dffr_1_stored_level_errors = $&errors_a"
  echo "uf_tspc_sdffr_1_stored_level_errors = $&errors_b"

  * record the starting levels of the inner stack nodes
  * y_down is high at the edge for y_high_toggle and y_high_moved0, because x
  * was high in part of the low phase before and XN3 charged y_down from the
  * precharged y, and low for y_high_held1, because x stayed low. Every x_high
  * case starts with y_down high, so y_down falls under XN3's gate together
  * with y. x_up is at VPWR for x_high, and near |Vtp| for x_low because XP2
  * pulled it down while x was low, so it swings up when D falls. x_down is
  * held at VGND by XN2. qn_down is at VGND for qn_capture0, held by XN6
  * through the precharge, and high at the start of qn_high, charged through
  * XN5 while 0 was stored.
  if g_index = 0
    meas tran start_y_down_held1 find v(xa_held1_fast.y_down) at=30n
    meas tran start_y_down_moved0 find v(xa_moved0_fast.y_down) at=30n
    meas tran start_y_down_toggle find v(xa_toggle_fast.y_down) at=50n
    meas tran start_y_down_held0 find v(xa_held0_fast.y_down) at=30n
    meas tran start_x_up_moved0 find v(xa_moved0_fast.x_up) at=30.5n
    meas tran start_qn_down_capture0 find v(xa_held0_fast.qn_down) at=30n
    meas tran start_qn_down_high find v(xa_held0_fast.qn_down) at=40n
    meas tran start_qn_si_toggle_fast find v(xb_si_toggle_fast.qn) at=25n
    meas tran start_qn_si_toggle_slow find v(xb_si_toggle_slow.qn) at=25n
  end

  * print the figures only of a flop whose copies all stored what they were given
  * Each droop is taken over the phase in which the node must hold, from the
  * start of the edge that opens it to the start of the edge that closes it,
  * as a share of the measured supply. The high phase after the edge at 30 ns
  * and the low phase after it are judged, except that the toggling copies
  * are judged at 50 ns for y_high (1 captured after a captured 0) and from
  * 20 ns for qn_low (1 stored while D falls halfway through the low phase).
  let half = vdd_level/2
  let e = 0
  foreach edge fast slow

    * find where each flop's moved data start, 0.45 ns after its clock's 50% point
    set clock_a = clk_fast
    set clock_b = clk_fast
    if e = 1
      set clock_a = clk_slow_a
      set clock_b = clk_slow_b
    end
    meas tran clock_mid_a when v($clock_a)=$&half rise=2
    meas tran clock_mid_b when v($clock_b)=$&half rise=2
    let move_end_a = clock_mid_a + 0.45e-9
    let move_end_b = clock_mid_b + 0.45e-9

    * D through both flops, then SI through the scan flop
    let k = 0
    foreach unit a_ b_ b_si_
      set cell = uf_tspc_sdffr_1
      set via = si_
      let stored = (errors_b eq 0)
      let move_end = move_end_b
      if k = 0
        set cell = uf_tspc_dffr_1
        let stored = (errors_a eq 0)
        let move_end = move_end_a
      end
      if k < 2
        set via = ""
      end
      if stored
        * x floating high
        meas tran level min v(x{$unit}held0_{$edge}.x) from=30n to=40n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__{$cell}__x_high_{$via}held0_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level min v(x{$unit}toggle_{$edge}.x) from=30n to=40n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__{$cell}__x_high_{$via}toggle_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level min v(x{$unit}moved1_{$edge}.x) from=30n to=$&move_end
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__{$cell}__x_high_{$via}moved1_{$edge}__droop_pct__g$&tag = $&pct"

        * x floating low
        meas tran level max v(x{$unit}moved0_{$edge}.x) from=30n to=40n
        let pct = level/vdd_level*100
        echo "raw__{$cell}__x_low_{$via}moved0_{$edge}__droop_pct__g$&tag = $&pct"

        * y floating high
        meas tran level min v(x{$unit}held1_{$edge}.y) from=30n to=40n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__{$cell}__y_high_{$via}held1_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level min v(x{$unit}toggle_{$edge}.y) from=50n to=60n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__{$cell}__y_high_{$via}toggle_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level min v(x{$unit}moved0_{$edge}.y) from=30n to=40n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__{$cell}__y_high_{$via}moved0_{$edge}__droop_pct__g$&tag = $&pct"

        * y floating low once x has fallen and turned XN3 off
        meas tran x_off when v(x{$unit}moved1_{$edge}.x)=$&low fall=1 td=$&move_end
        meas tran level max v(x{$unit}moved1_{$edge}.y) from=$&x_off to=40n
        let pct = level/vdd_level*100
        echo "raw__{$cell}__y_low_{$via}moved1_{$edge}__droop_pct__g$&tag = $&pct"

        * qn through a capture of 0
        * The dip includes the race of the second and third stages, and it
        * counts like every other excursion.
        meas tran level min v(x{$unit}held0_{$edge}.qn) from=30n to=40n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__{$cell}__qn_capture0_{$via}held0_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level min v(x{$unit}moved1_{$edge}.qn) from=30n to=40n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__{$cell}__qn_capture0_{$via}moved1_{$edge}__droop_pct__g$&tag = $&pct"

        * qn floating high in the low phase
        meas tran level min v(x{$unit}held0_{$edge}.qn) from=40n to=50n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__{$cell}__qn_high_{$via}held0_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level min v(x{$unit}toggle_{$edge}.qn) from=40n to=50n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__{$cell}__qn_high_{$via}toggle_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level min v(x{$unit}moved1_{$edge}.qn) from=40n to=50n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__{$cell}__qn_high_{$via}moved1_{$edge}__droop_pct__g$&tag = $&pct"

        * qn floating low in the low phase
        meas tran level max v(x{$unit}held1_{$edge}.qn) from=40n to=50n
        let pct = level/vdd_level*100
        echo "raw__{$cell}__qn_low_{$via}held1_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level max v(x{$unit}toggle_{$edge}.qn) from=20n to=30n
        let pct = level/vdd_level*100
        echo "raw__{$cell}__qn_low_{$via}toggle_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level max v(x{$unit}moved0_{$edge}.qn) from=40n to=50n
        let pct = level/vdd_level*100
        echo "raw__{$cell}__qn_low_{$via}moved0_{$edge}__droop_pct__g$&tag = $&pct"
      end
      let k = k + 1
    end

    if errors_b = 0
      * SE moved, capturing 1
      foreach stimulus se_rise_d1 se_fall_d0
        meas tran level max v(xb_{$stimulus}_{$edge}.x) from=30n to=40n
        let pct = level/vdd_level*100
        echo "raw__uf_tspc_sdffr_1__x_low_{$stimulus}_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level min v(xb_{$stimulus}_{$edge}.y) from=30n to=40n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__uf_tspc_sdffr_1__y_high_{$stimulus}_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level max v(xb_{$stimulus}_{$edge}.qn) from=40n to=50n
        let pct = level/vdd_level*100
        echo "raw__uf_tspc_sdffr_1__qn_low_{$stimulus}_{$edge}__droop_pct__g$&tag = $&pct"
      end

      * SE moved, capturing 0
      * x floats high until the mux output rises, and low after SE returns
      * at 38.5 ns.
      foreach stimulus se_rise_d0 se_fall_d1
        meas tran level min v(xb_{$stimulus}_{$edge}.x) from=30n to=$&move_end_b
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__uf_tspc_sdffr_1__x_high_{$stimulus}_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level max v(xb_{$stimulus}_{$edge}.x) from=35n to=40n
        let pct = level/vdd_level*100
        echo "raw__uf_tspc_sdffr_1__x_low_{$stimulus}_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran x_off when v(xb_{$stimulus}_{$edge}.x)=$&low fall=1 td=$&move_end_b
        meas tran level max v(xb_{$stimulus}_{$edge}.y) from=$&x_off to=40n
        let pct = level/vdd_level*100
        echo "raw__uf_tspc_sdffr_1__y_low_{$stimulus}_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level min v(xb_{$stimulus}_{$edge}.qn) from=30n to=40n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__uf_tspc_sdffr_1__qn_capture0_{$stimulus}_{$edge}__droop_pct__g$&tag = $&pct"
        meas tran level min v(xb_{$stimulus}_{$edge}.qn) from=40n to=50n
        let pct = (vdd_level - level)/vdd_level*100
        echo "raw__uf_tspc_sdffr_1__qn_high_{$stimulus}_{$edge}__droop_pct__g$&tag = $&pct"
      end
    end
    let e = e + 1
  end
  let g_index = g_index + 1
end
.endc
.end
