// BOUND control logic testbench

`timescale 1ns / 1ps

module bound_ctrl_tb;

  localparam real STEP = 1000.0;
  localparam real VTOP = 1.8;
  localparam real VSTEP = 0.01;

  real vddc = 0.0;
  logic en = 1'b0;
  logic [1:0] trim = 2'b00;
  logic from_model = 1'b0;
  logic por_forced = 1'b0;
  logic bias_forced = 1'b0;
  logic por_model, bias_model;
  logic por_ok, bias_ok;
  logic comp_en, bias_en, pgood;
  logic [2:0] trim_t;

  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  int por_rises, por_falls, bias_rises, comp_rises;
  logic por_last, bias_last, comp_last;

  // Power-on detector and reference
  bound_por_model por (.vddc(vddc), .por_ok(por_model));
  bound_bias_model bias (.vddc(vddc), .bias_en(bias_en), .bias_ok(bias_model));

  assign por_ok  = from_model ? por_model : por_forced;
  assign bias_ok = from_model ? bias_model : bias_forced;

  bound_ctrl dut (
    .EN(en), .POR_OK(por_ok), .BIAS_OK(bias_ok), .TRIM(trim),
    .COMP_EN(comp_en), .BIAS_EN(bias_en), .PGOOD(pgood), .TRIM_T(trim_t)
  );

  // Compare every output with the logic's equations
  task automatic check(input string phase);
    logic [5:0] expected, seen;
    expected = {en & por_ok & bias_ok, en & por_ok, por_ok, trim[1] & ~trim[0], trim[1] & trim[0], trim[0]};
    seen = {comp_en, bias_en, pgood, trim_t};
    checks++;
    if ($isunknown(seen)) begin
      unknowns++;
      $display("UNKNOWN %s at %t, VDDC %.2f V: EN %b POR_OK %b BIAS_OK %b TRIM %b gives COMP_EN %b BIAS_EN %b PGOOD %b TRIM_T %b",
               phase, $time, vddc, en, por_ok, bias_ok, trim, comp_en, bias_en, pgood, trim_t);
    end else if (seen !== expected) begin
      failures++;
      $display("FAIL %s at %t, VDDC %.2f V: EN %b POR_OK %b BIAS_OK %b TRIM %b gives COMP_EN %b BIAS_EN %b PGOOD %b TRIM_T %b, expected %b %b %b %b",
               phase, $time, vddc, en, por_ok, bias_ok, trim, comp_en, bias_en, pgood, trim_t,
               expected[5], expected[4], expected[3], expected[2:0]);
    end
  endtask

  // Count edges of the power-on sequence
  task automatic track();
    if (por_ok === 1'b1 && por_last === 1'b0) por_rises++;
    if (por_ok === 1'b0 && por_last === 1'b1) por_falls++;
    if (bias_ok === 1'b1 && bias_last === 1'b0) bias_rises++;
    if (comp_en === 1'b1 && comp_last === 1'b0) comp_rises++;
    por_last = por_ok;
    bias_last = bias_ok;
    comp_last = comp_en;
  endtask

  task automatic settle(input string phase, input int steps);
    repeat (steps) begin
      #(STEP);
      check(phase);
      track();
    end
  endtask

  task automatic ramp(input string phase, input real target);
    while ((target > vddc + VSTEP / 2) || (target < vddc - VSTEP / 2)) begin
      vddc = (target > vddc) ? vddc + VSTEP : vddc - VSTEP;
      settle(phase, 1);
    end
  endtask

  // Wait for the reference's start-up, then hold
  // The wait is bounded by a count of steps (5 ms), so that a reference that never starts ends as a failed cycle.
  task automatic await_bias(input string phase);
    int steps = 0;
    while (bias_ok !== 1'b1 && steps < 5000) begin
      settle(phase, 1);
      steps++;
    end
    settle(phase, 20);
  endtask

  // Demand one full power-on cycle of the models
  task automatic expect_edges(input string phase, input int por_edges, input int bias_edges, input int comp_edges);
    if (por_rises != por_edges || por_falls != por_edges || bias_rises != bias_edges || comp_rises != comp_edges) begin
      failures++;
      $display("FAIL %s: POR_OK rose %0d and fell %0d times, BIAS_OK rose %0d and COMP_EN %0d times, expected %0d, %0d and %0d",
               phase, por_rises, por_falls, bias_rises, comp_rises, por_edges, bias_edges, comp_edges);
    end
  endtask

  task automatic start_sequence();
    por_rises = 0;
    por_falls = 0;
    bias_rises = 0;
    comp_rises = 0;
    por_last = por_ok;
    bias_last = bias_ok;
    comp_last = comp_en;
  endtask

  initial begin
    string phase;

    $timeformat(-6, 0, " us", 0);

    // Drive every input combination
    from_model = 1'b0;
    for (int code = 0; code < 32; code++) begin
      {en, por_forced, bias_forced, trim} = code[4:0];
      settle("truth table", 1);
    end
    $display("logic: truth table, 32 input combinations, %0d failures", failures + unknowns);

    // Ramp VDDC up and down through the models at every trim code
    from_model = 1'b1;
    en = 1'b1;
    for (int code = 0; code < 4; code++) begin
      trim = code[1:0];
      $sformat(phase, "power-on cycle, TRIM %b", trim);
      settle(phase, 5);
      start_sequence();
      ramp(phase, VTOP);
      await_bias(phase);
      ramp(phase, 0.0);
      settle(phase, 5);
      expect_edges(phase, 1, 1, 1);
    end
    $display("logic: four power-on cycles with EN high, %0d failures", failures + unknowns);

    // Hold EN low through a power-on cycle
    en = 1'b0;
    trim = 2'b11;
    start_sequence();
    ramp("power-on cycle, EN low", VTOP);
    settle("power-on cycle, EN low", 200);
    ramp("power-on cycle, EN low", 0.0);
    settle("power-on cycle, EN low", 5);
    expect_edges("power-on cycle, EN low", 1, 0, 0);

    // Drop and raise EN with VDDC up
    start_sequence();
    ramp("EN toggle", VTOP);
    en = 1'b1;
    await_bias("EN toggle");
    en = 1'b0;
    settle("EN toggle", 10);
    en = 1'b1;
    await_bias("EN toggle");
    ramp("EN toggle", 0.0);
    settle("EN toggle", 5);
    expect_edges("EN toggle", 1, 2, 2);
    $display("logic: EN low and EN toggled at full VDDC, %0d failures", failures + unknowns);

    $display("logic: %0d checks, %0d mismatches, %0d unknown outputs", checks, failures, unknowns);
    $display("failures = %0d", failures + unknowns);
    $finish;
  end

endmodule
