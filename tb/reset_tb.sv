// Reset test of the sequencer with unknown and toggling inputs.

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD_NS = 200.0;
  localparam int  SEED      = 5;

  logic       clk;
  logic       rst_n;
  logic       slot;
  logic       comp;
  logic       holes;
  logic       reset, park, track, bypass, clamp, ovf;
  logic [6:0] pump;
  logic [2:0] code;

  int unknown_outputs;
  int samples;
  bit random_inputs = 1'b1;
  bit random_clock = 1'b1;
  int seed = SEED;
  logic [2:0] levels = 3'bx01;             // holes through each reset

  sequencer u_sequencer (
    .clk, .rst_n, .slot, .comp, .holes, .reset, .park, .track, .bypass, .clamp, .pump, .code, .ovf
  );

  function automatic logic any_level();
    case ($unsigned($random(seed)) % 3)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  task automatic sample(input string when);
    logic [15:0] outputs;
    int          count;

    outputs = {reset, park, track, bypass, clamp, pump, code, ovf};
    count = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
    samples++;
    unknown_outputs += count;
    if (count > 0)
      $display("FAIL %0.1f ns, %s: %0d unknown output bits, reset/park/track/bypass/clamp %b%b%b%b%b pump %b code %b ovf %b",
               $realtime, when, count, reset, park, track, bypass, clamp, pump, code, ovf);
  endtask

  // INPUT NOISE
  // Unknown, low and high in random turns every 25 ns
  always #25 begin
    if (random_clock) clk = any_level();
    if (random_inputs) begin
      slot = any_level();
      comp = any_level();
    end
  end

  // The polarity flop must stay cleared whatever holes is in reset. After the release holes
  // takes a logic level, as it must before the first slot.
  initial begin
    #10 rst_n = 1'b0;

    foreach (levels[i]) begin
      holes = levels[i];

      // In reset
      random_clock = 1'b1;
      random_inputs = 1'b1;
      rst_n = 1'b0;
      #40 sample($sformatf("rst_n asserted, holes %b, other inputs unknown", holes));
      repeat (20) #(PERIOD_NS) sample($sformatf("in reset, holes %b, inputs toggling", holes));

      // Clean clock and slot low, comp still toggling
      random_clock = 1'b0;
      random_inputs = 1'b0;
      slot = 1'b0;
      clk = 1'b0;
      fork : clean
        forever #(PERIOD_NS / 2.0) clk = !clk;
        forever #25 comp = any_level();
      join_none
      repeat (3)
        #(PERIOD_NS) sample($sformatf("in reset, holes %b, clock running, slot low", holes));
      if ($isunknown(holes)) holes = 1'b1;
      #30 rst_n = 1'b1;
      repeat (5) #(PERIOD_NS) sample($sformatf("after release, holes %b, slot low", holes));
      disable clean;
    end

    $display("samples: %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
