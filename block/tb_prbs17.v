// PRBS testbench
`timescale 1ns / 1ps

`ifndef DUT
`define DUT prbs17
`endif

module tb_prbs17;
  parameter WIDTH = 17;
  parameter PERIOD = 131071;
  parameter COUNT = 1000;
  parameter SCAN = 64;
  parameter AFTER = 64;
  parameter HALF = 50;
  parameter SHOWN = 64;
  localparam LIMIT = PERIOD + WIDTH > COUNT ? PERIOD + WIDTH : COUNT;

  reg clk = 0;
  reg reset_b = 0;
  reg se = 0;
  reg si = 0;
  wire out;
  wire so;
  wire out_r;
  reg out_r_low;

  reg expected_out [0:COUNT - 1];
  reg scan_in [0:SCAN - 1];
  reg expected_so [0:SCAN - 1];
  reg expected_after [0:AFTER - 1];
  reg expected_registered [0:COUNT - 1];
  reg expected_registered_after [0:AFTER - 1];
  reg registered [0:COUNT - 1];
  reg registered_after [0:AFTER - 1];

  reg [WIDTH - 1:0] window;
  reg [WIDTH - 1:0] first_window;
  reg shown [0:SHOWN - 1];
  integer errors = 0;
  integer section_errors;
  integer index;
  integer period;

  `DUT dut (.CLK(clk), .RESET_B(reset_b), .SE(se), .SI(si), .OUT(out), .SO(so), .OUT_R(out_r));

  // Drive inputs and sample outputs just after the falling edge, half a period from either edge.
  // Sample OUT_R again halfway to the rising edge, because only there does a flop that takes the
  // falling edge differ from the output register.
  task cycle;
    begin
      #(HALF / 2) out_r_low = out_r;
      #(HALF - HALF / 2) clk = 1;
      #HALF clk = 0;
    end
  endtask

  // reset with the clock running, released in the low phase
  task apply_reset;
    begin
      reset_b = 0;
      repeat (2) cycle;
      #(HALF / 2) reset_b = 1;
      #(HALF / 2);
    end
  endtask

  task mismatch(input [8 * 16 - 1:0] what, input integer at, input got, input want);
    begin
      if (section_errors < 5)
        $display("FAIL %0s bit %0d: got %b, model %b", what, at, got, want);
      section_errors = section_errors + 1;
      errors = errors + 1;
    end
  endtask

  initial begin
    $readmemb("outputs.mem", expected_out);
    $readmemb("scan_in.mem", scan_in);
    $readmemb("scan_out.mem", expected_so);
    $readmemb("after_scan.mem", expected_after);
    $readmemb("registered.mem", expected_registered);
    $readmemb("registered_after_scan.mem", expected_registered_after);

    // outputs and period after reset
    apply_reset;
    section_errors = 0;
    period = 0;
    for (index = 0; index < LIMIT && (period == 0 || index < COUNT); index = index + 1) begin
      if (index < SHOWN) shown[index] = out;
      if (index < COUNT && out !== expected_out[index]) mismatch("OUT", index, out, expected_out[index]);
      window = (window << 1) | out;
      if (index == WIDTH - 1) first_window = window;
      else if (index >= WIDTH && period == 0 && window === first_window) period = index - WIDTH + 1;
      cycle;
      if (index < COUNT) registered[index] = out_r_low;
    end
    $write("first outputs: ");
    for (index = 0; index < SHOWN && index < COUNT; index = index + 1) $write("%b", shown[index]);
    $write("\n");
    $display("outputs checked against the model: %0d, mismatches %0d", COUNT, section_errors);
    if (period == 0) begin
      $display("FAIL no repeat of the first %0d outputs within %0d cycles", WIDTH, LIMIT);
      errors = errors + 1;
    end else if (period != PERIOD) begin
      $display("FAIL period: %0d, model %0d", period, PERIOD);
      errors = errors + 1;
    end else
      $display("period: %0d, model %0d", period, PERIOD);

    // output register over the same cycles
    section_errors = 0;
    for (index = 0; index < COUNT; index = index + 1)
      if (registered[index] !== expected_registered[index])
        mismatch("OUT_R", index, registered[index], expected_registered[index]);
    $display("registered outputs checked against the model one cycle late: %0d, mismatches %0d",
             COUNT, section_errors);

    // scan pattern through the chain
    apply_reset;
    section_errors = 0;
    se = 1;
    for (index = 0; index < SCAN; index = index + 1) begin
      si = scan_in[index];
      if (so !== expected_so[index]) mismatch("SO", index, so, expected_so[index]);
      cycle;
    end
    $display("scan bits checked at SO: %0d, mismatches %0d", SCAN, section_errors);

    // run on from the state loaded by scan
    section_errors = 0;
    se = 0;
    for (index = 0; index < AFTER; index = index + 1) begin
      if (out !== expected_after[index]) mismatch("OUT after scan", index, out, expected_after[index]);
      cycle;
      registered_after[index] = out_r_low;
    end
    $display("outputs checked after scan: %0d, mismatches %0d", AFTER, section_errors);
    section_errors = 0;
    for (index = 0; index < AFTER; index = index + 1)
      if (registered_after[index] !== expected_registered_after[index])
        mismatch("OUT_R after scan", index, registered_after[index],
                 expected_registered_after[index]);
    $display("registered outputs checked after scan: %0d, mismatches %0d", AFTER, section_errors);

    // Clear the output register while it holds 1 and before any clock edge. The clock runs
    // during apply_reset and the top bit resets to 0, so a flop without reset would pass there.
    for (index = 0; index < AFTER && out_r !== 1'b1; index = index + 1) cycle;
    if (out_r !== 1'b1) begin
      $display("FAIL OUT_R stayed low for %0d cycles, so its reset could not be checked", AFTER);
      errors = errors + 1;
    end else begin
      reset_b = 0;
      #(HALF / 4);
      if (out_r !== 1'b0) begin
        $display("FAIL OUT_R: got %b %0d ns after RESET_B fell, want 0 before the next clock edge",
                 out_r, HALF / 4);
        errors = errors + 1;
      end else
        $display("OUT_R cleared by RESET_B before the next clock edge");
    end

    if (errors) begin
      $display("FAIL %0d mismatches", errors);
      $fatal(1);
    end
    $display("PASS");
    $finish(0);
  end
endmodule
