// One-vector wrapper of the sequencer for ngspice d_cosim.

`timescale 1ns / 1ps

// d_cosim holds every output low until the logic runs, so the phases that must be asserted at
// the operating point (reset, park, clamp) leave here inverted and the netlist inverts them back.
module sequencer_cosim (
  input  wire [4:0]  din,    // holes, comp, slot, rst_n, clk
  output wire [15:0] dout    // ovf, code[2:0], pump[6:0], clamp_n, bypass, track, park_n, reset_n
);

  wire reset;
  wire park;
  wire clamp;

  assign dout[0] = ~reset;
  assign dout[1] = ~park;
  assign dout[4] = ~clamp;

  sequencer u_sequencer (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .slot   (din[2]),
    .comp   (din[3]),
    .holes  (din[4]),
    .reset  (reset),
    .park   (park),
    .track  (dout[2]),
    .bypass (dout[3]),
    .clamp  (clamp),
    .pump   (dout[11:5]),
    .code   (dout[14:12]),
    .ovf    (dout[15])
  );

endmodule
