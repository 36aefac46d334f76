// Real-number model of the Ludex analog channel: preamplifier, pump, discriminator, sampler and follower.

`timescale 1ns / 1ps

module ludex_channel #(
  // PREAMPLIFIER
  parameter real CF_PF          = 1.0,     // feedback capacitor
  parameter real CIN_PF         = 22.0,    // detector, M1 gate, pump and wiring at in
  parameter real A0             = 5000.0,  // open-loop gain
  parameter real TAU_PRE_NS     = 20.0,    // small-signal settling of pre
  parameter real SLEW_UP_V_US   = 40.0,
  parameter real SLEW_DOWN_V_US = 10.0,
  parameter real PRE_LOW_V      = 0.05,    // output range of pre
  parameter real PRE_HIGH_V     = 1.05,
  parameter real VBASE_V        = 0.31,    // pre once the preset is released
  parameter real VREF_V         = 0.30,    // vbase reference, where park holds the plate
  parameter real VBASE_HOLES_V  = 0.84,    // the same two in hole mode
  parameter real VREF_HOLES_V   = 0.85,
  parameter real LEAK_PA        = 100.0,   // detector leakage
  parameter real LOAD_RATIO     = 0.0,     // closed-loop output resistance over R

  // PUMP
  parameter real Q0_PC = 0.4375,
  parameter real Q1_PC = 0.4375,
  parameter real Q2_PC = 0.4375,
  parameter real Q3_PC = 0.4375,
  parameter real Q4_PC = 0.4375,
  parameter real Q5_PC = 0.4375,
  parameter real Q6_PC = 0.4375,

  // DISCRIMINATOR
  parameter real VTH0_V = 0.760,           // pre at which comp rises, for each trim code
  parameter real VTH1_V = 0.771,
  parameter real VTH2_V = 0.782,
  parameter real VTH3_V = 0.793,
  parameter real VTH4_V = 0.804,
  parameter real VTH5_V = 0.815,
  parameter real VTH6_V = 0.826,
  parameter real VTH7_V = 0.837,
  parameter real VTH0_HOLES_V = 0.390,     // pre at which comp rises in hole mode, pre falling
  parameter real VTH1_HOLES_V = 0.379,
  parameter real VTH2_HOLES_V = 0.368,
  parameter real VTH3_HOLES_V = 0.357,
  parameter real VTH4_HOLES_V = 0.346,
  parameter real VTH5_HOLES_V = 0.335,
  parameter real VTH6_HOLES_V = 0.324,
  parameter real VTH7_HOLES_V = 0.313,
  parameter real DISC_DELAY_NS = 20.0,

  // SAMPLER
  parameter real TAU_RC_NS     = 250.0,    // R with Cc and Cg in series
  parameter real TAU_BYPASS_NS = 12.0,
  parameter real TAU_PARK_NS   = 10.0,
  parameter real DIVIDER       = 0.5,      // Cc / (Cc + Cg)
  parameter real VCLAMP_V      = 0.0,      // s while clamped
  parameter real VCLAMP_HOLES_V = 0.28,
  parameter real S_PEDESTAL_V  = 0.0,      // move of s as the clamp opens
  parameter real HOLD_SHARE    = 0.0,      // move of held s for a move of out, through the follower's gate

  // FOLLOWER
  parameter real OUT0_V        = 0.45,     // out = OUT0 + OUT_GAIN s + OUT_CURVE s^2
  parameter real OUT_GAIN      = 0.95,
  parameter real OUT_CURVE     = 0.0,
  parameter real TAU_OUT_NS    = 400.0,   // small steps
  parameter real SLEW_OUT_V_US = 0.22,     // rising edge, source current into the load
  parameter real GATE_FEED     = 0.0,      // move of out for a fast move of s

  parameter real STEP_NS = 5.0       // time step of the node equations
) (
  input  logic       reset,
  input  logic       park,
  input  logic       track,
  input  logic       bypass,
  input  logic       clamp,
  input  logic [6:0] pump,
  input  logic [2:0] trim,
  input  logic       holes,
  output logic       comp,
  output real        pre,
  output real        plate,
  output real        s,
  output real        out
);

  real quantum [0:6];
  real threshold [0:1][0:7];               // [holes][trim]
  real charge;                             // signal charge held on Cf, electrons counted positive
  real plate_at_clamp;
  real held_share;                         // charge shared onto s by out since the second sample
  real s_last;
  real out_last;
  logic [6:0] pump_last;
  logic above;

  // Share of the distance to its target that each node covers in one step
  real alpha_pre, alpha_park, alpha_bypass, alpha_track, alpha_clamped, alpha_out;

  initial begin
    quantum[0] = Q0_PC;  quantum[1] = Q1_PC;  quantum[2] = Q2_PC;  quantum[3] = Q3_PC;
    quantum[4] = Q4_PC;  quantum[5] = Q5_PC;  quantum[6] = Q6_PC;
    threshold[0][0] = VTH0_V;  threshold[0][1] = VTH1_V;  threshold[0][2] = VTH2_V;
    threshold[0][3] = VTH3_V;  threshold[0][4] = VTH4_V;  threshold[0][5] = VTH5_V;
    threshold[0][6] = VTH6_V;  threshold[0][7] = VTH7_V;
    threshold[1][0] = VTH0_HOLES_V;  threshold[1][1] = VTH1_HOLES_V;
    threshold[1][2] = VTH2_HOLES_V;  threshold[1][3] = VTH3_HOLES_V;
    threshold[1][4] = VTH4_HOLES_V;  threshold[1][5] = VTH5_HOLES_V;
    threshold[1][6] = VTH6_HOLES_V;  threshold[1][7] = VTH7_HOLES_V;
    alpha_pre     = 1.0 - $exp(-STEP_NS / TAU_PRE_NS);
    alpha_park    = 1.0 - $exp(-STEP_NS / TAU_PARK_NS);
    alpha_bypass  = 1.0 - $exp(-STEP_NS / TAU_BYPASS_NS);
    alpha_track   = 1.0 - $exp(-STEP_NS / TAU_RC_NS);
    alpha_clamped = 1.0 - $exp(-STEP_NS * (1.0 - DIVIDER) / TAU_RC_NS);
    alpha_out     = 1.0 - $exp(-STEP_NS / TAU_OUT_NS);
    charge = 0.0;
    pre = VBASE_V;
    plate = VREF_V;
    plate_at_clamp = VREF_V;
    held_share = 0.0;
    s_last = 0.0;
    out_last = OUT0_V;
    s = 0.0;
    out = OUT0_V;
    pump_last = '0;
    above = 1'b0;
    comp = 1'b0;
  end

  // Charge from the sensor, in pC, positive for either carrier
  task automatic inject(input real charge_pc);
    charge = charge + polarity() * charge_pc;
  endtask

  // POLARITY
  function automatic real polarity();
    return holes ? -1.0 : 1.0;
  endfunction

  function automatic real baseline();
    return holes ? VBASE_HOLES_V : VBASE_V;
  endfunction

  function automatic real park_level();
    return holes ? VREF_HOLES_V : VREF_V;
  endfunction

  function automatic real clamp_level();
    return holes ? VCLAMP_HOLES_V : VCLAMP_V;
  endfunction

  function automatic real approach(input real value, input real target, input real alpha);
    return value + (target - value) * alpha;
  endfunction

  function automatic real limit(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // Closed-loop gain of the integrator with a finite open-loop gain, in V/pC.
  function automatic real gain();
    return 1.0 / (CF_PF + (CF_PF + CIN_PF) / A0);
  endfunction

  always #(STEP_NS) begin : step
    real target;
    real move;

    // PUMP
    // A rising drive takes one electron quantum off the integrator and a falling one gives it
    // back, so a falling drive is what takes a hole quantum off.
    for (int k = 0; k < 7; k++) begin
      if (pump[k] && !pump_last[k]) charge = charge - quantum[k];
      if (!pump[k] && pump_last[k]) charge = charge + quantum[k];
    end
    pump_last = pump;

    // PREAMPLIFIER
    // While the plate tracks through R, the current into Cc pulls pre toward the plate across
    // the loop's output resistance.
    if (reset) begin
      charge = 0.0;
      pre = approach(pre, baseline(), alpha_pre);
    end else begin
      charge = charge + polarity() * LEAK_PA * STEP_NS * 1.0e-9;
      target = baseline() + charge * gain();
      if (track && !bypass && !park) target = (target + LOAD_RATIO * plate) / (1.0 + LOAD_RATIO);
      move = approach(pre, target, alpha_pre) - pre;
      move = limit(move, -SLEW_DOWN_V_US * STEP_NS * 1.0e-3, SLEW_UP_V_US * STEP_NS * 1.0e-3);
      pre = limit(pre + move, PRE_LOW_V, PRE_HIGH_V);
    end

    // DISCRIMINATOR
    above = holes ? pre < threshold[1][trim] : pre > threshold[0][trim];

    // SAMPLER
    if (park)
      plate = approach(plate, park_level(), alpha_park);
    else if (bypass)
      plate = approach(plate, pre, alpha_bypass);
    else if (track)
      plate = approach(plate, pre, clamp ? alpha_clamped : alpha_track);

    // With track open, s is held on Cg alone, so out still rising pulls it up through the
    // follower's gate capacitance.
    if (clamp) begin
      plate_at_clamp = plate;
      held_share = 0.0;
      s = clamp_level();
    end else begin
      if (!track) held_share = held_share + HOLD_SHARE * (out - out_last);
      s = clamp_level() + S_PEDESTAL_V + DIVIDER * (plate - plate_at_clamp) + held_share;
    end

    // FOLLOWER
    // Rising, the follower turns off gradually as out lags: dout/dt = S (1 - exp(-lag / (S tau))),
    // which is lag / tau for small steps and the source current's slew S for large ones.
    out_last = out;
    out = out + GATE_FEED * (s - s_last);
    s_last = s;
    target = OUT0_V + OUT_GAIN * s + OUT_CURVE * s * s;
    if (target > out) begin
      move = SLEW_OUT_V_US * 1.0e-3 * STEP_NS
             * (1.0 - $exp(-(target - out) / (SLEW_OUT_V_US * 1.0e-3 * TAU_OUT_NS)));
      out = out + (move < target - out ? move : target - out);
    end else begin
      out = approach(out, target, alpha_out);
    end
  end

  always @(above) comp <= #(DISC_DELAY_NS) above;

endmodule
