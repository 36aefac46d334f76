// Self-checking testbench of the sequencer on the real-number model of the channel.

`timescale 1ns / 1ps

module sequencer_tb;

  // SLOT TIMING
  localparam real PERIOD_NS     = 200.0;
  localparam real FIRST_SLOT_NS = 2050.0;
  localparam real TICK0_NS      = 150.0;   // slot rises 50 ns after a rising edge
  localparam real SLOT_HIGH_NS  = 6000.0;
  localparam real SLOT_LOW_NS   = 2000.0;  // shortest reset allowed
  localparam real CHECK_NS      = 20.0;    // outputs are checked this long after each rising edge
  localparam real LATE_PHASE    = 0.3;     // 60 ns into the clock period, in ticks
  localparam real TIMEOUT_NS    = 2.0e6;

  localparam int TICK_BYPASS_OFF = 4;
  localparam int TICK_SAMPLE     = 8;
  localparam int TICK_FIRST      = 9;      // earliest edge for a quantum
  localparam int TICK_LAST_FIRE  = 17;
  localparam int TICK_HOLD       = 28;
  localparam int TICK_READ       = 29;

  // CHARGES
  localparam real QUANTUM_PC = 0.4375;
  localparam real LOW_PC     = 0.27;       // charge of the first range

  logic       clk = 1'b1;
  logic       rst_n;
  logic       slot = 1'b0;
  logic [2:0] trim = 3'd4;
  logic       holes = 1'b0;
  logic       reset, park, track, bypass, clamp, comp, ovf;
  logic [6:0] pump;
  logic [2:0] code;
  real        pre, plate, s, out;

  sequencer u_sequencer (
    .clk, .rst_n, .slot, .comp, .holes, .reset, .park, .track, .bypass, .clamp, .pump, .code, .ovf
  );

  ludex_channel u_channel (
    .reset, .park, .track, .bypass, .clamp, .pump, .trim, .holes, .comp, .pre, .plate, .s, .out
  );

  // The clock keeps its phase while stopped, so a case may only stop and restart it while low.
  bit clock_run = 1'b1;

  always #(PERIOD_NS / 2.0) if (clock_run) clk = !clk;

  // CHECK COUNTS
  int    checks;
  int    failures;
  int    case_checks;
  int    case_failures;
  string case_name = "power-up";
  string pass_name = "";                   // polarity of the cases that run in both
  int    tick = -1;                        // slot tick as the bench counts it, -1 outside a slot

  task automatic check(input bit ok, input string what);
    checks++;
    case_checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("FAIL %0.1f ns, %s, tick %0d: %s", $realtime, case_name, tick, what);
    end
  endtask

  task automatic case_begin(input string name);
    if (pass_name == "") case_name = name;
    else case_name = $sformatf("%s, %s", name, pass_name);
    case_checks = 0;
    case_failures = 0;
  endtask


  function automatic int ones(input logic [6:0] value);
    int count = 0;
    foreach (value[i]) if (value[i] === 1'b1) count++;
    return count;
  endfunction

  function automatic logic [6:0] thermometer(input int count);
    return 7'((1 << count) - 1);
  endfunction

  function automatic string phases();
    return $sformatf("%b%b%b%b%b", reset, park, track, bypass, clamp);
  endfunction

  task automatic check_reset_values(input string when);
    check({reset, park, track, bypass, clamp} === 5'b11001 && pump === 7'd0 && code === 3'd0
          && ovf === 1'b0,
          $sformatf("%s: reset/park/track/bypass/clamp %s pump %b code %b ovf %b, expected 11001 0000000 000 0",
                    when, phases(), pump, code, ovf));
  endtask

  // COMPARATOR AS THE LOOP SEES IT
  // The sequencer decides on comp at the falling edge before each rising edge, and so does the
  // bench. Both sample in the same scheduling region, so a comp edge that lands exactly on a
  // falling edge is seen alike by both.
  logic comp_fall;
  real  comp_rose = -1.0;

  always @(negedge clk) comp_fall <= comp;
  always @(posedge comp) comp_rose = $realtime;

  // EDGE MONITOR
  int         quanta;                      // pump count after the last edge
  bit         added;                       // the last edge sent a quantum
  bit         stopped;                     // the last edge ended a burst
  logic [2:0] code_held;
  logic       ovf_held;
  bit         mode_loaded;                 // the polarity flop has loaded since reset
  logic       mode_want;                   // polarity it holds
  logic [6:0] idle;                        // pump with no quantum sent

  assign idle = {7{mode_want}};

  always @(posedge clk) begin : monitor
    logic slot_seen;
    logic rst_n_seen;
    logic comp_seen;
    logic holes_seen;
    int   count;
    int   step;
    bit   open;
    bit   bypass_want;
    logic [4:0] phases_want;
    string state;

    slot_seen = slot;
    rst_n_seen = rst_n;
    comp_seen = comp_fall;
    holes_seen = holes;
    #(CHECK_NS);

    if (rst_n_seen !== 1'b1) begin
      tick = -1;
      check_reset_values("edge in reset");
      quanta = 0;
      added = 0;
      stopped = 0;
      code_held = 3'd0;
      ovf_held = 1'b0;
      mode_loaded = 0;
      mode_want = 1'b0;

    // No slot may start before the polarity flop has loaded on an edge with slot low
    end else if (slot_seen !== 1'b1 || !mode_loaded) begin
      if (slot_seen !== 1'b1) begin
        mode_loaded = 1;
        mode_want = holes_seen;
      end
      tick = -1;
      state = slot_seen === 1'b1 ? "slot before the polarity loaded" : "slot low";
      check({reset, park, track, bypass, clamp} === 5'b11001,
            $sformatf("%s: reset/park/track/bypass/clamp %s, expected 11001", state, phases()));
      check(pump === idle, $sformatf("%s: pump %b, expected %b", state, pump, idle));
      check(code === code_held && ovf === ovf_held,
            $sformatf("%s: code %b ovf %b, expected held at %b %b", state, code, ovf, code_held,
                      ovf_held));
      quanta = 0;
      added = 0;
      stopped = 0;

    end else begin
      tick = tick < 0 ? 0 : tick + 1;
      count = ones(pump ^ idle);
      check(pump === (thermometer(count) ^ idle),
            $sformatf("pump %b is not a thermometer code from %b", pump, idle));

      // Pump steps
      step = tick == 0 ? 0 : count - quanta;
      // A burst goes on while comp stays high. A new one may start inside the window, but not
      // on the bypass edge right after a burst.
      open = quanta < 7 && (added || (tick >= TICK_FIRST && tick <= TICK_LAST_FIRE && !stopped));
      if (tick == 0)
        check(count == 0, $sformatf("pump %b at the start of the slot, expected %b", pump, idle));
      else if (step == 1) begin
        check(open, $sformatf("quantum %0d sent outside the allowed window", count));
        check(comp_seen === 1'b1, $sformatf("quantum %0d sent with comp low at the falling edge",
                                            count));
      end else if (step == 0)
        check(!(open && comp_seen === 1'b1 && quanta < 7),
              $sformatf("no quantum with comp high at the falling edge after %0d quanta", quanta));
      else
        check(0, $sformatf("pump went from %0d to %0d quanta in one edge", quanta, count));

      check(code === 3'(count), $sformatf("code %b with %0d quanta sent", code, count));

      // Overflow flag
      if (tick < TICK_HOLD)
        check(ovf === 1'b0, $sformatf("ovf %b before the second sample", ovf));
      else if (tick == TICK_HOLD)
        check(ovf === (comp_seen === 1'b1),
              $sformatf("ovf %b at the second sample with %0d quanta and comp %b", ovf, count,
                        comp_seen));
      else
        check(ovf === ovf_held, $sformatf("ovf moved from %b to %b after the second sample",
                                          ovf_held, ovf));

      // Phases
      // Bypass closes for one tick on the first edge after pumping ends, or on the edge of
      // the seventh quantum.
      bypass_want = (tick >= 1 && tick < TICK_BYPASS_OFF)
                    || (tick < TICK_HOLD && ((step == 0 && added && quanta < 7)
                                             || (step == 1 && count == 7)));
      phases_want = {1'b0, tick < 1, tick >= 1 && tick < TICK_HOLD, bypass_want, tick < TICK_SAMPLE};
      check({reset, park, track, bypass, clamp} === phases_want,
            $sformatf("reset/park/track/bypass/clamp %s, expected %b", phases(), phases_want));

      stopped = step == 0 && added && quanta < 7;
      quanta = count;
      added = step == 1;
      code_held = code;
      ovf_held = ovf;
    end
  end

  // ASYNCHRONOUS RESET
  // Checked 1 ns after rst_n falls. Every case asserts it at least 30 ns away from a clock edge.
  always @(negedge rst_n) begin
    #1;
    check_reset_values("1 ns after rst_n fell");
    quanta = 0;
    added = 0;
    stopped = 0;
    code_held = 3'd0;
    ovf_held = 1'b0;
    mode_loaded = 0;
    mode_want = 1'b0;
  end

  // EXPECTED RESULT
  // From the charge alone: the loop takes quanta off while the charge left on Cf is above the
  // firing charge of the trim code, at most seven, and ovf is set when the charge left is still
  // above it at the second sample. Leakage is counted up to that sample, and both the charge and
  // the leakage have the sign of the carriers that holes selects.
  real firing_pc;

  task automatic predict(input real charge_pc, output int code_want, output bit ovf_want,
                         output real left_pc);
    firing_pc = u_channel.polarity() * (u_channel.threshold[holes][trim] - u_channel.baseline())
                / u_channel.gain();
    left_pc = charge_pc + u_channel.LEAK_PA * 1.0e-9 * PERIOD_NS * (TICK_HOLD - 0.5);
    code_want = 0;
    while (code_want < 7 && left_pc > firing_pc) begin
      left_pc -= u_channel.quantum[code_want];
      code_want++;
    end
    ovf_want = left_pc > firing_pc;
  endtask

  // SLOT DRIVER
  real rise;
  real next_rise = FIRST_SLOT_NS;
  bit  held_known;
  int  held_code;
  bit  held_ovf;

  function automatic real tick_time(input real tick_number);
    return rise + TICK0_NS + PERIOD_NS * tick_number;
  endfunction

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  // Result of the last slot, still held at the end of its reset
  task automatic check_held();
    wait_until(next_rise);
    if (held_known)
      check(code === 3'(held_code) && ovf === held_ovf,
            $sformatf("code %b ovf %b at the end of the reset, expected held at %0d %0d", code,
                      ovf, held_code, held_ovf));
    held_known = 0;
  endtask

  task automatic open_slot();
    check_held();
    slot = 1'b1;
    rise = $realtime;
  endtask

  task automatic close_slot(input real high_ns);
    wait_until(rise + high_ns);
    slot = 1'b0;
    next_rise = rise + high_ns + SLOT_LOW_NS;
  endtask

  task automatic inject_at(input real tick_number, input real charge_pc);
    wait_until(tick_time(tick_number));
    u_channel.inject(charge_pc);
  endtask

  // Constant current from the sensor, as steps of 5 ns
  task automatic deliver(input real tick_number, input real charge_pc, input real duration_ns);
    int steps = int'(duration_ns / 5.0);
    wait_until(tick_time(tick_number));
    repeat (steps) begin
      u_channel.inject(charge_pc / steps);
      #5.0;
    end
  endtask

  task automatic slow_slot(input real charge_pc, input real duration_ns, input int code_want,
                           input bit ovf_want);
    open_slot();
    deliver(TICK_FIRST, charge_pc, duration_ns);
    read_result(code_want, ovf_want);
    close_slot(SLOT_HIGH_NS);
  endtask

  task automatic read_result(input int code_want, input bit ovf_want);
    wait_until(tick_time(TICK_READ) + 2 * CHECK_NS);
    check(code === 3'(code_want), $sformatf("code %b at the read, expected %0d", code, code_want));
    check(ovf === ovf_want, $sformatf("ovf %b at the read, expected %0d", ovf, ovf_want));
    check(pump === (thermometer(code_want) ^ idle),
          $sformatf("pump %b at the read, expected %0d quanta from %b", pump, code_want, idle));
    held_known = 1;
    held_code = code_want;
    held_ovf = ovf_want;
  endtask

  // One charge, and the result predicted from it
  task automatic charge_slot(input real charge_pc, input real tick_number);
    int  code_want;
    bit  ovf_want;
    real left_pc;

    predict(charge_pc, code_want, ovf_want, left_pc);
    open_slot();
    inject_at(tick_number, charge_pc);
    read_result(code_want, ovf_want);
    close_slot(SLOT_HIGH_NS);
  endtask

  // Late comparator edge
  // The edge is made by injecting late_pc at late_tick, so comp is still the model's own. A late
  // charge that is above threshold at the falling edge before the second sample sets ovf.
  task automatic late_slot(input real charge_pc, input real late_pc, input real late_tick,
                           input bit late_ovf);
    int  code_want;
    bit  ovf_want;
    real left_pc;

    predict(charge_pc, code_want, ovf_want, left_pc);
    open_slot();
    if (charge_pc > 0.0) inject_at(TICK_FIRST, charge_pc);
    inject_at(late_tick, late_pc);
    read_result(code_want, ovf_want || late_ovf);
    check(comp_rose > tick_time(late_tick) && comp === 1'b1,
          $sformatf("case set-up: comp did not rise after tick %.1f (last rise %0.1f ns)",
                    late_tick, comp_rose));
    close_slot(SLOT_HIGH_NS);
  endtask

  task automatic case_end();
    check_held();
    $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
  endtask

  // Polarity set with slot low, which then stays low for another reset time
  task automatic set_polarity(input logic value);
    wait_until(next_rise);
    holes = value;
    next_rise += SLOT_LOW_NS;
  endtask

  // CASES OF EITHER POLARITY
  task automatic polarity_cases();
    int  code_want;
    bit  ovf_want;
    real left_pc;
    real charges [$];
    real durations [$];

    pass_name = holes ? "holes" : "electrons";

    // One charge in each range, at the edge of tick 9 and 60 ns later
    case_begin("ranges");
    for (int phase = 0; phase < 2; phase++)
      for (int k = 0; k < 8; k++)
        charge_slot(LOW_PC + k * QUANTUM_PC, TICK_FIRST + phase * LATE_PHASE);
    case_end();

    // Over the range
    case_begin("overrange");
    charges = '{3.6, 5.0};
    foreach (charges[i]) begin
      predict(charges[i], code_want, ovf_want, left_pc);
      $display("%.4f pC: expected code %0d ovf %0d, %.4f pC left at the second sample against a firing charge of %.4f pC",
               charges[i], code_want, ovf_want, left_pc, firing_pc);
      charge_slot(charges[i], TICK_FIRST);
    end
    case_end();

    // Charge before the window opens
    // The comparator is high from tick 5, so the first quantum must wait for tick 9.
    case_begin("early_crossing");
    charge_slot(1.5825, 5.0);
    case_end();

    // Crossing just before the last falling edge that can send a first quantum
    case_begin("window_end");
    open_slot();
    predict(LOW_PC + 7 * QUANTUM_PC, code_want, ovf_want, left_pc);
    inject_at(TICK_LAST_FIRE - 1, LOW_PC + 7 * QUANTUM_PC);
    read_result(code_want, ovf_want);
    check(comp_rose > tick_time(TICK_LAST_FIRE - 1) && comp_rose < tick_time(TICK_LAST_FIRE - 0.5),
          $sformatf("case set-up: comp rose at %0.1f ns, not between ticks 16 and 16.5", comp_rose));
    close_slot(SLOT_HIGH_NS);
    case_end();

    // Crossings after tick 17 must not pump
    case_begin("late_first_quantum");
    late_slot(0.0, 1.2, TICK_LAST_FIRE + LATE_PHASE, 1'b1);
    late_slot(0.0, 3.6, 22.0, 1'b1);
    case_end();

    // Crossings after the second sample must change nothing
    case_begin("after_second_sample");
    late_slot(1.2, 2.0, TICK_HOLD + LATE_PHASE, 1'b0);
    late_slot(3.5, 1.0, TICK_HOLD + LATE_PHASE, 1'b0);
    case_end();

    // Charge delivered slower than one quantum a period
    // Each burst ends with comp low, and the charge still arriving must start a new one. The
    // last slot is still receiving charge after tick 17, so its residual is flagged.
    case_begin("slow_charge");
    charges = '{1.2, 2.05, 3.2};
    durations = '{1500.0, 900.0, 300.0};
    foreach (charges[i]) begin
      predict(charges[i], code_want, ovf_want, left_pc);
      slow_slot(charges[i], durations[i], code_want, ovf_want);
    end
    slow_slot(1.2, 2400.0, 1, 1'b1);
    case_end();

    // Comparator rising between the falling edge and the second sample
    // ovf takes the comparator as sampled on the falling edge, so this edge must not set it.
    case_begin("ovf_sampled");
    late_slot(LOW_PC, 0.3, TICK_HOLD - 0.4, 1'b0);
    late_slot(LOW_PC + 2 * QUANTUM_PC, 0.3, TICK_HOLD - 0.4, 1'b0);
    case_end();

    // Back-to-back slots, 2 us reset, large and small charges in turn
    case_begin("back_to_back");
    charges = '{5.0, 0.0, 3.6, LOW_PC, LOW_PC + 7 * QUANTUM_PC, 0.0, LOW_PC + 5 * QUANTUM_PC,
                LOW_PC + QUANTUM_PC};
    foreach (charges[i]) charge_slot(charges[i], TICK_FIRST + (i % 2) * LATE_PHASE);
    case_end();

    // Slot falls while the pump is running
    case_begin("slot_falls_in_pumping");
    open_slot();
    inject_at(TICK_FIRST, LOW_PC + 7 * QUANTUM_PC);
    wait_until(tick_time(12) + 50.0);
    check(added && quanta > 0 && quanta < 7,
          $sformatf("case set-up: %0d quanta sent and pumping %0d when the slot falls", quanta, added));
    held_known = 1;
    held_code = quanta;
    held_ovf = 0;
    close_slot($realtime - rise);
    charge_slot(LOW_PC + QUANTUM_PC, TICK_FIRST);
    charge_slot(3.6, TICK_FIRST);
    case_end();

    // Reset asserted while the pump is running, released with slot low
    case_begin("reset_in_slot");
    open_slot();
    inject_at(TICK_FIRST, LOW_PC + 7 * QUANTUM_PC);
    wait_until(tick_time(12) + 130.0);
    check(added && quanta > 0 && quanta < 7,
          $sformatf("case set-up: %0d quanta sent and pumping %0d when rst_n falls", quanta, added));
    rst_n = 1'b0;
    close_slot(SLOT_HIGH_NS);
    wait_until(tick_time(TICK_READ + 5.5) + 30.0);
    rst_n = 1'b1;
    held_known = 1;
    held_code = 0;
    held_ovf = 0;
    charge_slot(LOW_PC + 4 * QUANTUM_PC, TICK_FIRST);
    charge_slot(5.0, TICK_FIRST);
    case_end();
    pass_name = "";
  endtask

  initial begin : cases
    int  code_want;
    bit  ovf_want;
    real left_pc;
    real charges [$];

    #50 rst_n = 1'b0;
    #101 rst_n = 1'b1;

    polarity_cases();
    set_polarity(1'b1);
    polarity_cases();

    // The clock stops in reset, and rst_n and then slot rise before its first edge, so the
    // polarity flop has not loaded. That slot must not start, even with a charge above threshold
    // in it, and the slot after it must code right.
    case_begin("slot_before_first_edge");
    wait_until(next_rise + 60.0);
    clock_run = 1'b0;
    wait_until(next_rise + 200.0);
    rst_n = 1'b0;
    wait_until(next_rise + 1200.0);
    rst_n = 1'b1;
    wait_until(next_rise + 1400.0);
    open_slot();
    wait_until(rise + 60.0);
    clock_run = 1'b1;
    inject_at(TICK_FIRST, 0.6);
    wait_until(tick_time(TICK_READ) + 2 * CHECK_NS);
    check({reset, park, track, bypass, clamp} === 5'b11001 && pump === 7'd0 && code === 3'd0
          && ovf === 1'b0,
          $sformatf("slot that must not start: reset/park/track/bypass/clamp %s pump %b code %b ovf %b at the read",
                    phases(), pump, code, ovf));
    close_slot(SLOT_HIGH_NS);
    held_known = 1;
    held_code = 0;
    held_ovf = 0;
    charge_slot(0.6, TICK_FIRST);
    charge_slot(LOW_PC + 4 * QUANTUM_PC, TICK_FIRST + LATE_PHASE);
    case_end();

    // Polarity changed as a slot falls, just before the next one rises, and late in a slot, where
    // it must wait for the slot to fall
    case_begin("polarity_change");
    charges = '{LOW_PC + 2 * QUANTUM_PC, 1.5825, 3.6, 0.0, LOW_PC + 6 * QUANTUM_PC, LOW_PC};
    foreach (charges[i]) begin
      if (i == 0)
        set_polarity(!holes);
      else begin
        if (i % 2 == 0) wait_until(next_rise - 120.0);
        holes = !holes;
      end
      charge_slot(charges[i], TICK_FIRST + (i % 2) * LATE_PHASE);
    end
    predict(LOW_PC + 3 * QUANTUM_PC, code_want, ovf_want, left_pc);
    open_slot();
    inject_at(TICK_FIRST, LOW_PC + 3 * QUANTUM_PC);
    wait_until(tick_time(TICK_HOLD + 0.5));
    holes = !holes;
    read_result(code_want, ovf_want);
    close_slot(SLOT_HIGH_NS);
    charge_slot(LOW_PC + 3 * QUANTUM_PC, TICK_FIRST);
    case_end();

    $display("checks made: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIMEOUT_NS);
    $fatal(1, "time-out at %0.1f ns in case %s", $realtime, case_name);
  end

endmodule
