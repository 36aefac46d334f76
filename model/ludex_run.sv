// Slots of the Ludex channel model under the sequencer, with the channel benches' timing.

`timescale 1ns / 1ps

module ludex_run;

  localparam real PERIOD_NS     = 200.0;
  localparam real SLOT_NS       = 8000.0;
  localparam real SLOT_HIGH_NS  = 6000.0;
  localparam real FIRST_SLOT_NS = 2050.0;
  localparam real INJECT_NS     = 1950.0;  // tick 9 after the slot rises
  localparam real READ_NS       = 5950.0;  // one tick after the second sample
  localparam real AVERAGE_NS    = 100.0;

  logic       clk = 1'b1;                // rises at 0 ns, as the benches' clock
  logic       rst_n = 1'b0;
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

`ifdef LUDEX_PARAMS
  `include `LUDEX_PARAMS
`endif

  always #(PERIOD_NS / 2.0) clk = !clk;

  // COMPARATOR
  // Time of the first rising edge of comp after the charge starts, -1 if there is none.
  real injected = 0.0;
  real rise = -1.0;

  always @(posedge comp)
    if (rise < 0.0 && injected > 0.0) rise = $realtime - injected;

  // SLOTS
  // Each line of the charge file is one slot: a step of charge in pC at tick 9 plus a delay in
  // ns, then a ramp of further charge in pC at a rate in pC/ns (0 0 for none).
  initial begin : slots
    string path;
    int    file;
    int    count;
    int    index;
    real   charge;
    real   delay;
    real   ramp;
    real   rate;
    real   sum;
    real   start;
    real   offset;

    if (!$value$plusargs("charges=%s", path)) $fatal(1, "no +charges=FILE");
    if ($value$plusargs("trim=%d", index)) trim = index[2:0];
    if ($value$plusargs("holes=%d", index)) holes = index[0];

    // A mismatch sample of the trim record moves every threshold by one offset.
    if ($value$plusargs("threshold_offset_mv=%f", offset)) begin
      #1;
      for (int polarity = 0; polarity < 2; polarity++)
        for (int k = 0; k < 8; k++)
          u_channel.threshold[polarity][k] = u_channel.threshold[polarity][k] + offset * 1.0e-3;
    end
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    #151 rst_n = 1'b1;
    index = 0;
    while ($fscanf(file, "%f %f %f %f\n", charge, delay, ramp, rate) == 4) begin
      start = FIRST_SLOT_NS + SLOT_NS * index;
      #(start - $realtime) slot = 1'b1;
      fork
        #(SLOT_HIGH_NS) slot = 1'b0;
      join_none
      #(INJECT_NS + delay) u_channel.inject(charge);
      injected = $realtime;
      rise = -1.0;
      if (ramp > 0.0 && rate > 0.0)
        fork
          ramp_charge(ramp, rate);
        join_none
      #(READ_NS - AVERAGE_NS - INJECT_NS - delay);

      sum = 0.0;
      count = 0;
      repeat (40) begin
        #5 sum = sum + out;
        count++;
      end
      $display("slot %0d charge %.6f code %0d ovf %0d out %.7f rise %.3f", index, charge, code,
               ovf, sum / count, rise);
      index++;
    end
    $fclose(file);
    $finish;
  end

  // A ramp is delivered in steps of 1 ns.
  task automatic ramp_charge(input real total, input real rate);
    real left = total;
    while (left > 0.0) begin
      #1 u_channel.inject(left < rate ? left : rate);
      left = left - rate;
    end
  endtask

endmodule
