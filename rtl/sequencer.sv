// Slot sequencer and zero-balance pump loop of the Ludex channel.

`timescale 1ns / 1ps

module sequencer #(
  parameter int TICK_BYPASS_OFF = 4,   // RC filter joins the Cc plate
  parameter int TICK_SAMPLE     = 8,   // clamp opens: first CDS sample, pump armed
  parameter int TICK_LAST_FIRE  = 17,  // last rising edge that may send the first quantum
  parameter int TICK_HOLD       = 28   // track opens: second CDS sample, code valid
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       slot,
  input  logic       comp,
  input  logic       holes,            // hole collection, static
  output logic       reset,            // preamplifier preset
  output logic       park,
  output logic       track,
  output logic       bypass,
  output logic       clamp,
  output logic [6:0] pump,             // thermometer, one bit per quantum, inverted for holes
  output logic [2:0] code,
  output logic       ovf
);

  localparam int TICK_BITS = 5;
  localparam logic [TICK_BITS-1:0] TICK_MAX = '1;

  logic                 active;
  logic [TICK_BITS-1:0] tick;
  logic                 comp_sampled;
  logic                 pumping;
  logic                 resting;             // bypass tick after a burst
  logic                 done;
  logic [6:0]           quanta;              // thermometer of the quanta sent
  logic                 hole_mode;
  logic                 mode_loaded;

  // POLARITY
  // The pump plates follow this flop and never the pin, so that they stay known while holes is
  // unknown in reset. It loads only with slot low, and no slot starts before it has loaded once
  // after reset, because plates still at the electron level would pump charge of the signal's
  // own sign in hole mode.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hole_mode   <= 1'b0;
      mode_loaded <= 1'b0;
    end else if (!slot) begin
      hole_mode   <= holes;
      mode_loaded <= 1'b1;
    end

  assign pump = quanta ^ {7{hole_mode}};

  // COMPARATOR SAMPLE
  // Taken on the falling edge, so a marginal decision has half a period to resolve.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) comp_sampled <= 1'b0;
    else        comp_sampled <= comp;

  // NEXT STATE
  logic                 active_next;
  logic [TICK_BITS-1:0] tick_next;
  logic                 start;
  logic                 armed;
  logic                 fire;
  logic                 last;
  logic                 stop;
  logic                 window_closed;

  assign active_next = slot && mode_loaded;
  assign start       = active_next && !active;
  assign tick_next   = !active_next || start ? '0 : (tick == TICK_MAX ? tick : tick + 1'b1);

  // A burst may only start inside the window. A late crossing would change the code after the
  // first CDS sample has been committed to a different residual. After each burst the pump
  // waits out the bypass tick and is then armed again, so that charge still arriving is pumped.
  assign armed = active && !done && !pumping && !resting
              && tick >= TICK_BITS'(TICK_SAMPLE) && tick < TICK_BITS'(TICK_LAST_FIRE);
  assign fire  = active && !done && (armed || pumping) && comp_sampled && code != 3'd7;
  assign last  = fire && code == 3'd6;
  assign stop  = active && pumping && !fire;
  assign window_closed = active && !pumping && tick >= TICK_BITS'(TICK_LAST_FIRE - 1);

  // SLOT STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      active  <= 1'b0;
      tick    <= '0;
      code    <= 3'd0;
      quanta  <= 7'd0;
      ovf     <= 1'b0;
      pumping <= 1'b0;
      resting <= 1'b0;
      done    <= 1'b0;
    end else begin
      active <= active_next;
      tick   <= tick_next;
      if (!active_next || start) begin
        quanta  <= 7'd0;
        pumping <= 1'b0;
        resting <= 1'b0;
        done    <= 1'b0;
        if (start) begin
          code <= 3'd0;
          ovf  <= 1'b0;
        end
      end else begin
        // The seventh quantum ends the pumping on its own edge, so the bypass tick starts
        // there rather than one edge later.
        resting <= 1'b0;
        if (fire) begin
          code    <= code + 3'd1;
          quanta  <= {quanta[5:0], 1'b1};
          pumping <= !last;
          done    <= last;
        end else if (stop) begin
          pumping <= 1'b0;
          resting <= 1'b1;
        end else if (window_closed) begin
          done <= 1'b1;
        end

        // Any charge still above threshold at the second sample is flagged, whatever the
        // code, so that a residual out of range is never silent.
        if (tick == TICK_BITS'(TICK_HOLD - 1))
          ovf <= comp_sampled;
      end
    end

  // PHASE OUTPUTS
  // Registered from the next tick, so the switch drives never glitch on a counter carry.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset  <= 1'b1;
      park   <= 1'b1;
      clamp  <= 1'b1;
      track  <= 1'b0;
      bypass <= 1'b0;
    end else begin
      reset  <= !active_next;
      park   <= !active_next || tick_next < TICK_BITS'(1);
      clamp  <= !active_next || tick_next < TICK_BITS'(TICK_SAMPLE);
      track  <= active_next && tick_next >= TICK_BITS'(1) && tick_next < TICK_BITS'(TICK_HOLD);
      bypass <= active_next && tick_next < TICK_BITS'(TICK_HOLD)
                && ((tick_next >= TICK_BITS'(1) && tick_next < TICK_BITS'(TICK_BYPASS_OFF))
                    || (active_next && !start && (stop || last)));
    end

endmodule
