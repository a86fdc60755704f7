// BOUND real-number model

`timescale 1ns / 1ps

// Power-on detector
// POR_OK rises above VRISE and falls below VFALL. The defaults are the detector's thresholds at tt (por bench,
// slow ramp up and 0.36 V/ms fall).
module bound_por_model #(
  parameter real VRISE = 0.877,
  parameter real VFALL = 0.765
) (
  input  real  vddc,
  output logic por_ok
);

  initial por_ok = 1'b0;

  always @(vddc) begin
    if (!por_ok && vddc > VRISE)
      por_ok = 1'b1;
    else if (por_ok && vddc < VFALL)
      por_ok = 1'b0;
  end

endmodule

// Reference and BIAS_OK
// BIAS_OK rises TSTART after BIAS_EN with VDDC above VMIN, and falls at once when either goes away.
module bound_bias_model #(
  parameter real TSTART = 20e3,
  parameter real VMIN = 0.7
) (
  input  real  vddc,
  input  logic bias_en,
  output logic bias_ok
);

  logic  powered;
  realtime started;

  initial begin
    bias_ok = 1'b0;
    powered = 1'b0;
    started = 0.0;
  end

  // Track the start of the current start-up
  always @(vddc or bias_en) begin
    if (bias_en === 1'b1 && vddc > VMIN) begin
      if (!powered) begin
        powered = 1'b1;
        started = $realtime;
      end
    end else begin
      powered = 1'b0;
      bias_ok = 1'b0;
    end
  end

  // Raise BIAS_OK once the start-up has run its course
  always @(powered) begin
    if (powered) begin
      fork : wait_start
        begin
          #(TSTART);
          if (powered && $realtime - started >= TSTART) bias_ok = 1'b1;
        end
        @(negedge powered) disable wait_start;
      join
    end
  end

endmodule
