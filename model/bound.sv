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

  logic powered;

  initial begin
    bias_ok = 1'b0;
    powered = 1'b0;
  end

  // Track whether the reference can run
  always @(vddc or bias_en) begin
    if (bias_en === 1'b1 && vddc > VMIN) begin
      powered = 1'b1;
    end else begin
      powered = 1'b0;
      bias_ok = 1'b0;
    end
  end

  // Raise BIAS_OK once a start-up has run its course
  // A start-up that loses its supply or its enable is abandoned, and the next one starts afresh.
  always @(posedge powered) begin
    fork : wait_start
      begin
        #(TSTART);
        bias_ok = powered;
      end
      @(negedge powered) disable wait_start;
    join
  end

endmodule

// Device equations
// A channel is EKV's interpolation between weak and strong inversion, with no body effect, so that one expression
// covers a switch that is on, a gate at VSS that conducts as a MOS diode, and the PMOS pair's subthreshold tails.
package bound_devices;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;

  function automatic real thermal_voltage(input real celsius);
    return BOLTZMANN * (celsius + 273.15) / CHARGE;
  endfunction

  function automatic real softplus(input real u);
    if (u > 40.0) return u;
    if (u < -40.0) return $exp(u);
    return $ln(1.0 + $exp(u));
  endfunction

  function automatic real logistic(input real u);
    if (u > 40.0) return 1.0;
    if (u < -40.0) return $exp(u);
    return 1.0 / (1.0 + $exp(-u));
  endfunction

  // Channel charge term of one terminal and its slope
  function automatic real inversion(input real overdrive, input real vth, input real slope);
    real level;
    level = softplus((overdrive - vth) / (2.0 * slope));
    return level * level;
  endfunction

  function automatic real inversion_slope(input real overdrive, input real vth, input real slope);
    real u;
    u = (overdrive - vth) / (2.0 * slope);
    return softplus(u) * logistic(u) / slope;
  endfunction

  // Junction, continued as a straight line above 60 thermal voltages so that a search cannot overflow
  function automatic real junction(input real v, input real saturation, input real thermal);
    real x;
    x = v / thermal;
    if (x > 60.0) return saturation * ($exp(60.0) * (1.0 + x - 60.0) - 1.0);
    return saturation * ($exp(x) - 1.0);
  endfunction

  function automatic real junction_slope(input real v, input real saturation, input real thermal);
    real x;
    x = v / thermal;
    if (x > 60.0) x = 60.0;
    return saturation * $exp(x) / thermal;
  endfunction

endpackage

// Active diode
// The top reads `on` for the switch's gate and calls `update` once a step.
module bound_comparator_model #(
  parameter real VON = -0.005,
  parameter real TON = 3e-6,
  parameter real VOFF = 0.0,
  parameter real TOFF = 5e-6,
  parameter real OFFSET = 0.0,
  parameter real TRIM_STEP = 0.004,
  parameter real TMIN = 150e-6,
  parameter real IREVERSE = 250e-6,
  parameter real DRAIN_HIGH = 0.5
) ();

  logic on = 1'b0;
  logic free = 1'b0;
  logic reversed = 1'b0;
  logic falling = 1'b0;
  real  since_on = 0.0;
  real  asked_on = -1.0;
  real  asked_off = -1.0;
  int   turn_ons = 0;

  // Move the threshold by the trim code
  // Both legs act on the comparator's input, so a code moves the turn-on threshold with the turn-off threshold.
  function automatic real trim_shift(input logic [1:0] code);
    case (code)
      2'b01: return -TRIM_STEP;
      2'b10: return TRIM_STEP;
      2'b11: return -2.0 * TRIM_STEP;
      default: return 0.0;
    endcase
  endfunction

  // Advance one step
  // drain is the switch's drain against VSS, current the current from drain to VSS through the channel.
  task automatic update(input real now, input real step, input real drain, input real current,
                        input logic enable, input logic hold, input logic [1:0] code, input real vddc);
    real shift;
    shift = trim_shift(code) + OFFSET;
    falling = 1'b0;

    // Rearm once the drain is pulled high outside a hold-off
    if (!enable || (drain > DRAIN_HIGH * vddc && !hold && !on)) free = 1'b1;

    if (!enable) begin
      falling = on;
      on = 1'b0;
      asked_on = -1.0;
      asked_off = -1.0;
      return;
    end

    if (!on) begin
      // Turn on a delay after the drain falls below the threshold
      if (free && !hold && drain < VON + shift) begin
        if (asked_on < 0.0) asked_on = now;
        if (now - asked_on >= TON - 0.5 * step) begin
          on = 1'b1;
          free = 1'b0;
          reversed = 1'b0;
          since_on = now;
          asked_on = -1.0;
          turn_ons++;
        end
      end else begin
        asked_on = -1.0;
      end
    end else begin
      // Open at once on a high drain, which needs no bias
      if (drain > DRAIN_HIGH * vddc) begin
        on = 1'b0;
        falling = 1'b1;
        asked_off = -1.0;
        return;
      end

      // End the minimum on-time early on a reverse current
      if (current > IREVERSE) reversed = 1'b1;

      // Turn off a delay after the drain rises above the threshold
      if ((now - since_on >= TMIN || reversed) && drain > VOFF + shift) begin
        if (asked_off < 0.0) asked_off = now;
        if (now - asked_off >= TOFF - 0.5 * step) begin
          on = 1'b0;
          falling = 1'b1;
          asked_off = -1.0;
        end
      end else begin
        asked_off = -1.0;
      end
    end
  endtask

endmodule

// Rectifier, control and storage
module bound_model #(
  // Source
  parameter real VPK = 1.8,
  parameter real FREQUENCY = 200.0,
  parameter real RSOURCE = 2e3,
  parameter real RCOIL = 0.63,
  parameter real LCOIL = 5e-3,

  // Storage and load
  // VHELD at or above zero holds VSTORE there, otherwise VSTORE starts at VSTART on CSTORE into RLOAD
  parameter real CSTORE = 100e-9,
  parameter real VHELD = 1.5,
  parameter real VSTART = 0.0,
  parameter real RLOAD = 0.0,

  // Power stage, resistances at their gate drive
  parameter real RON_N = 300.0,
  parameter real DRIVE_N = 1.5,
  parameter real VTH_N = 0.45,
  parameter real RON_P = 100.0,
  parameter real DRIVE_P = 1.5,
  parameter real VTH_P = 0.45,
  parameter real SLOPE = 1.3,
  parameter real IS_BODY_N = 1e-16,
  parameter real IS_BODY_P = 1e-16,
  parameter real GLEAK = 1e-9,
  parameter real TEMPERATURE = 25.0,

  // Comparators
  parameter real VON1 = -0.005,
  parameter real TON1 = 3e-6,
  parameter real VOFF1 = 0.0,
  parameter real TOFF1 = 5e-6,
  parameter real VON2 = -0.005,
  parameter real TON2 = 3e-6,
  parameter real VOFF2 = 0.0,
  parameter real TOFF2 = 5e-6,
  parameter real OFFSET = 0.0,
  parameter real TRIM_STEP = 0.004,
  parameter real TMIN = 150e-6,
  parameter real IREVERSE = 250e-6,
  parameter real THOLD = 300e-6,

  // Control
  parameter real IQ_ON = 100e-9,
  parameter real IQ_OFF = 2e-9,
  parameter real VRISE = 0.877,
  parameter real VFALL = 0.765,
  parameter real TSTART = 30e-6,
  parameter real VMIN_BIAS = 0.7,
  parameter bit  EN = 1'b1,
  parameter int  TRIM = 0,

  // Run
  // A step of 1 us places each conduction edge within half a step. The edges follow the comparators' delays of
  // 5 us to 8 us, and the coil's current changes by at most 1.1 uA in a step at 1.8 V peak, so an edge that moves
  // by half a step moves little charge. At tt, 1.8 V peak into 1.5 V, the efficiency moved by 0.0003 points and
  // the delivered power by 0.006 uW between steps of 0.25 us and 2 us.
  parameter real STEP = 1e-6,
  parameter real STOP = 7.5e-3,
  parameter real WINDOW_START = 2.5e-3,
  parameter real WINDOW_END = 7.5e-3,
  parameter real TRACE_STEP = 0.0
);

  import bound_devices::*;

  // Control
  real  vddc;
  logic por_ok, bias_ok, comp_en, bias_en, pgood;
  logic [2:0] trim_legs;
  logic enable = EN;
  logic [1:0] trim_code = TRIM[1:0];

  bound_por_model #(.VRISE(VRISE), .VFALL(VFALL)) por (.vddc(vddc), .por_ok(por_ok));
  bound_bias_model #(.TSTART(TSTART * 1e9), .VMIN(VMIN_BIAS)) bias (.vddc(vddc), .bias_en(bias_en), .bias_ok(bias_ok));
  bound_ctrl ctrl (
    .EN(enable), .POR_OK(por_ok), .BIAS_OK(bias_ok), .TRIM(trim_code),
    .COMP_EN(comp_en), .BIAS_EN(bias_en), .PGOOD(pgood), .TRIM_T(trim_legs)
  );

  bound_comparator_model #(.VON(VON1), .TON(TON1), .VOFF(VOFF1), .TOFF(TOFF1), .OFFSET(OFFSET),
    .TRIM_STEP(TRIM_STEP), .TMIN(TMIN), .IREVERSE(IREVERSE)) comparator1 ();
  bound_comparator_model #(.VON(VON2), .TON(TON2), .VOFF(VOFF2), .TOFF(TOFF2), .OFFSET(OFFSET),
    .TRIM_STEP(TRIM_STEP), .TMIN(TMIN), .IREVERSE(IREVERSE)) comparator2 ();

  // Bridge state
  real thermal, slope_v, gain_n, gain_p;
  real vstore, inp, inn, coil, gate1, gate2;
  real hold_until;

  // Current out of one bridge node into its PMOS, its switch and their junctions
  // The PMOS's gate is the other node, and the switch's gate is its comparator's.
  function automatic real node_current(input real v, input real other, input real gate);
    return gain_p * (inversion(v - other, VTH_P, slope_v) - inversion(vstore - other, VTH_P, slope_v))
         + gain_n * (inversion(gate, VTH_N, slope_v) - inversion(gate - v, VTH_N, slope_v))
         + junction(v - vstore, IS_BODY_P, thermal)
         - junction(-v, IS_BODY_N, thermal)
         + GLEAK * v;
  endfunction

  function automatic real node_slope(input real v, input real other, input real gate);
    return gain_p * inversion_slope(v - other, VTH_P, slope_v)
         + gain_n * inversion_slope(gate - v, VTH_N, slope_v)
         + junction_slope(v - vstore, IS_BODY_P, thermal)
         + junction_slope(-v, IS_BODY_N, thermal)
         + GLEAK;
  endfunction

  function automatic real gate_slope(input real v, input real other);
    return -gain_p * (inversion_slope(v - other, VTH_P, slope_v) - inversion_slope(vstore - other, VTH_P, slope_v));
  endfunction

  // Solve one step of the coil loop
  // Backward Euler on the coil, so that the 2.5 us of L over R is stable at any step, and Newton's method on both
  // node voltages together, since each is the other PMOS's gate. The search starts from the last step and moves
  // each node by at most 0.1 V an iteration, so that the cross-coupled pair stays in the state that it had, as
  // its gate charge keeps it, where both states would solve the loop.
  task automatic settle_bridge(input real source);
    real resistance, drive, current, residual_p, residual_n, p_p, p_n, n_p, n_n, determinant, step_p, step_n;
    resistance = RSOURCE + RCOIL + LCOIL / STEP;
    drive = source + LCOIL / STEP * coil;
    for (int iteration = 0; iteration < 200; iteration++) begin
      current = (drive - inp + inn) / resistance;
      residual_p = node_current(inp, inn, gate1) - current;
      residual_n = node_current(inn, inp, gate2) + current;
      p_p = node_slope(inp, inn, gate1) + 1.0 / resistance;
      p_n = gate_slope(inp, inn) - 1.0 / resistance;
      n_p = gate_slope(inn, inp) - 1.0 / resistance;
      n_n = node_slope(inn, inp, gate2) + 1.0 / resistance;
      determinant = p_p * n_n - p_n * n_p;
      step_p = -(n_n * residual_p - p_n * residual_n) / determinant;
      step_n = -(p_p * residual_n - n_p * residual_p) / determinant;
      if (step_p > 0.1) step_p = 0.1;
      if (step_p < -0.1) step_p = -0.1;
      if (step_n > 0.1) step_n = 0.1;
      if (step_n < -0.1) step_n = -0.1;
      inp = inp + step_p;
      inn = inn + step_n;
      if ((step_p > 0.0 ? step_p : -step_p) < 1e-9 && (step_n > 0.0 ? step_n : -step_n) < 1e-9) begin
        coil = (drive - inp + inn) / resistance;
        return;
      end
    end
    $fatal(1, "model: bridge did not converge at %g s", $realtime * 1e-9);
  endtask

  // Currents into VSTORE and through each switch
  function automatic real pmos_current(input real v, input real other);
    return gain_p * (inversion(v - other, VTH_P, slope_v) - inversion(vstore - other, VTH_P, slope_v))
         + junction(v - vstore, IS_BODY_P, thermal);
  endfunction

  function automatic real switch_current(input real v, input real gate);
    return gain_n * (inversion(gate, VTH_N, slope_v) - inversion(gate - v, VTH_N, slope_v));
  endfunction

  // Run
  real now, source, into_store, control, load, delivered, power_in, energy_in, energy_out;
  real next_trace, first_on, pgood_at, window_ons1, window_ons2;
  int  trace, ons1_start, ons2_start;
  string trace_name;

  initial begin
    thermal = thermal_voltage(TEMPERATURE);
    slope_v = SLOPE * thermal;
    gain_n = 1.0 / (RON_N * inversion_slope(DRIVE_N, VTH_N, slope_v));
    gain_p = 1.0 / (RON_P * inversion_slope(DRIVE_P, VTH_P, slope_v));
    vstore = VHELD >= 0.0 ? VHELD : VSTART;
    vddc = vstore;
    inp = 0.5 * vstore;
    inn = 0.5 * vstore;
    coil = 0.0;
    gate1 = 0.0;
    gate2 = 0.0;
    hold_until = -1.0;
    energy_in = 0.0;
    energy_out = 0.0;
    first_on = -1.0;
    pgood_at = -1.0;
    ons1_start = 0;
    ons2_start = 0;
    trace = 0;
    next_trace = 0.0;
    if (TRACE_STEP > 0.0) begin
      if (!$value$plusargs("trace=%s", trace_name)) trace_name = "model_trace.csv";
      trace = $fopen(trace_name, "w");
      if (trace == 0) $fatal(1, "model: cannot write %s", trace_name);
      $fdisplay(trace, "time_s,vstore_v,pgood,comp_en,turn_ons");
      next_trace = TRACE_STEP;
    end
    $display("model: %.3g V peak, step %.3g us, to %.4g ms", VPK, STEP * 1e6, STOP * 1e3);
    #1;
    if (trace != 0) $fdisplay(trace, "%.6f,%.4f,%0d,%0d,%0d", 0.0, vstore, pgood, comp_en, 0);

    for (now = 0.0; now < STOP - 0.5 * STEP; ) begin
      now = now + STEP;
      source = VPK * $sin(2.0 * 3.14159265358979 * FREQUENCY * now);

      // Solve the bridge with the gates of the last step
      settle_bridge(source);

      // Charge the storage
      into_store = pmos_current(inp, inn) + pmos_current(inn, inp);
      control = bias_en ? IQ_ON : (vstore > 0.0 ? IQ_OFF : 0.0);
      load = RLOAD > 0.0 ? vstore / RLOAD : 0.0;
      delivered = into_store - control;
      if (VHELD < 0.0) begin
        vstore = vstore + STEP * (delivered - load) / CSTORE;
        if (vstore < 0.0) vstore = 0.0;
      end
      vddc = vstore;
      #(STEP * 1e9 / 4);

      // Sum the window's energies
      power_in = (inp - inn) * coil;
      if (now > WINDOW_START + 0.5 * STEP && now <= WINDOW_END + 0.5 * STEP) begin
        energy_in = energy_in + power_in * STEP;
        energy_out = energy_out + vstore * delivered * STEP;
      end
      if (now <= WINDOW_START + 0.5 * STEP) begin
        ons1_start = comparator1.turn_ons;
        ons2_start = comparator2.turn_ons;
      end

      // Advance the comparators and the shared hold-off
      comparator1.update(now, STEP, inp, switch_current(inp, gate1), comp_en, now < hold_until, trim_code,
                         vddc);
      comparator2.update(now, STEP, inn, switch_current(inn, gate2), comp_en, now < hold_until, trim_code,
                         vddc);
      if (comparator1.falling || comparator2.falling) hold_until = now + THOLD;
      gate1 = comparator1.on ? vddc : 0.0;
      gate2 = comparator2.on ? vddc : 0.0;
      if (first_on < 0.0 && (comparator1.on || comparator2.on)) first_on = now;
      if (pgood_at < 0.0 && pgood) pgood_at = now;

      // Write the trace
      if (trace != 0 && now >= next_trace - 0.5 * STEP) begin
        $fdisplay(trace, "%.6f,%.4f,%0d,%0d,%0d", now, vstore, pgood, comp_en,
                  comparator1.turn_ons + comparator2.turn_ons);
        next_trace = next_trace + TRACE_STEP;
      end
      #(STEP * 1e9 * 3 / 4);
    end

    // Report
    if (trace != 0) $fclose(trace);
    $display("model: %0d turn-ons of MN1, %0d of MN2", comparator1.turn_ons, comparator2.turn_ons);
    if (WINDOW_END <= STOP) begin
      window_ons1 = (comparator1.turn_ons - ons1_start) * 1.0;
      window_ons2 = (comparator2.turn_ons - ons2_start) * 1.0;
      $display("pin_uw = %.6g", energy_in / (WINDOW_END - WINDOW_START) * 1e6);
      $display("pout_uw = %.6g", energy_out / (WINDOW_END - WINDOW_START) * 1e6);
      if (energy_in > 0.0) $display("eta_pct = %.6g", 100.0 * energy_out / energy_in);
      $display("ons1 = %0d", comparator1.turn_ons - ons1_start);
      $display("ons2 = %0d", comparator2.turn_ons - ons2_start);
    end
    $display("vstore_end_v = %.6g", vstore);
    if (pgood_at >= 0.0) $display("t_pgood_ms = %.6g", pgood_at * 1e3);
    if (first_on >= 0.0) $display("t_first_on_ms = %.6g", first_on * 1e3);
    $finish;
  end

endmodule
