`timescale 1ns / 1ps
// dsm2: second-order delta-sigma modulator, error-feedback form, from the filter's 5.9 value to the
// DAC's 5-bit code (Sasra architecture, section Logic).
//
//   v[n] = x[n] + 2 r[n-1] - r[n-2]                      (x in LSB, 512 LSB a code)
//   q[n] = floor((v[n] + 256) / 512)                     (round to the nearest code)
//   r[n] = v[n] - 512 q[n],  -256 <= r <= 255            (the quantiser's residue)
//   =>  512 q[n] = x[n] - (1 - z^-1)^2 r[n]              (noise transfer (1 - z^-1)^2)
//
// Bounds that hold for any input sequence: 2 r[n-1] - r[n-2] lies in -767..766, so q stays in
// 0..31 as long as 511 <= x <= 15361, and 512 q - x lies within +-1022 LSB (+-2 codes). The filter's
// rails (1.0 and 30.0 codes) sit inside that, so no clamp is needed. From a cleared state the
// running sum of (512 q - x) is r[n-1] - r[n] (within +-511) and its double running sum is -r[n]
// (within -255..256): the mean equals the input and the error is shaped to second order.
//   clr    : residues cleared; q takes round(x) (the preload shows on the DAC during reset)
//   freeze : residues and q hold
// q_nxt is the code that q takes at the coming edge, for a user that registers a decoded copy.
module dsm2 (
    input  logic        clk,
    input  logic        clr,
    input  logic        freeze,
    input  logic [13:0] x,      // 5 integer + 9 fraction bits
    output logic [4:0]  q,      // code 0..31, changes just after the rising edge
    output logic [4:0]  q_nxt   // q after the coming rising edge
);
  logic signed [8:0]  r1, r2;   // r[n-1], r[n-2]
  logic signed [16:0] v, vr;    // v and v + 256
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [7:0]  q_full;   // unclamped quantiser output (a bench watches its range)
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [8:0]  r;

  assign v      = clr ? $signed({3'b000, x}) : $signed({3'b000, x}) + 17'(2 * r1) - 17'(r2);
  assign vr     = v + 17'sd256;
  assign q_full = 8'(vr >>> 9);
  assign r      = $signed({~vr[8], vr[7:0]});  // (vr mod 512) - 256
  assign q_nxt  = (freeze && !clr) ? q : q_full[4:0];

  always_ff @(posedge clk) begin
    if (clr) begin
      r1 <= '0;
      r2 <= '0;
      q  <= q_full[4:0];
    end else if (!freeze) begin
      r1 <= r;
      r2 <= r1;
      q  <= q_full[4:0];
    end
  end
endmodule
