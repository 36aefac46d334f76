// One-vector wrapper of the sequencer for ngspice d_cosim.

`timescale 1ns / 1ps

module sequencer_cosim (
  input  wire [3:0]  din,    // comp, slot, rst_n, clk
  output wire [15:0] dout    // ovf, code[2:0], pump[6:0], clamp, bypass, track, park, reset
);

  sequencer u_sequencer (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .slot   (din[2]),
    .comp   (din[3]),
    .reset  (dout[0]),
    .park   (dout[1]),
    .track  (dout[2]),
    .bypass (dout[3]),
    .clamp  (dout[4]),
    .pump   (dout[11:5]),
    .code   (dout[14:12]),
    .ovf    (dout[15])
  );

endmodule
