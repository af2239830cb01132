`timescale 1ns / 1ps
// early_capture: the detector's decision, captured in one flop on the falling edge of the reference
// clock (Sasra design review, DR-5). The detector settles `early` within about 100 ps of the rising
// reference edge and holds it for a whole period, so the falling edge samples it with about 2 ns of
// margin on either side, and the filter sees it at the next rising edge (half a period later).
module early_capture (
    input  logic clk,     // reference logic clock, 250 MHz
    input  logic early,   // from bbpd: 1 = the ring's Nth edge came first (ring fast, code must fall)
    output logic early_q  // captured decision, changes just after the falling edge of clk
);
  always_ff @(negedge clk) early_q <= early;
endmodule
