`timescale 1ns / 1ps
// gain_norm: gain normalisation of the loop filter (Sasra design review, DR-13; architecture, Operating
// sequence step 3).
//
// Reference gain per code: K_REF = 321 / 65536 = 0.490 % of frequency a code (the plan's DAC step, 19.5 ps
// of per-cycle error a code at 4 GHz), the gain for which the register settings alpha and beta are given
// (about 2 and 14 LSB of 2^-9 code at the plan's 1.5 MHz bandwidth).
// Scaling law: a setting g becomes g * K_REF / K, with K the measured gain per code. One LSB of the
// integrator moves the ring by K / 512 of its frequency, that is Tref * K / 512 of per-cycle error, so the
// integral kick (alpha * K) and the proportional kick (beta * K) hold in ps, and with them the loop's
// bandwidth, whatever the corner and the band. The fine search gives K as its inverse,
//   X = 1 / K = (codes spanned) * (target count) / (count difference), in codes, Q8,
// so g' = round(g * K_REF * X) = (g * K_REF_Q16 * X_Q8 + 2^23) >> 24, clamped to 1 .. 2^GW - 1 (a
// non-zero setting never becomes 0). The integrator's LSB limits the resolution: alpha = 2 at K = 0.97 %
// gives 1 (1.01 exact). Without a measurement (x_valid = 0, the bench's preset start) the settings pass
// unscaled.
module gain_norm #(
    parameter int GW        = 8,    // gain width
    parameter int XW        = 18,   // X width, Q8 (X up to 1024 codes: K down to 0.1 %)
    parameter int K_REF_Q16 = 321   // reference gain per code, 2^-16 of frequency a code
) (
    input  logic          clk,
    input  logic          x_valid,
    input  logic [XW-1:0] x_q8,
    input  logic [GW-1:0] alpha_in,
    input  logic [GW-1:0] beta_in,
    output logic [GW-1:0] alpha,    // registered: follows the inputs one cycle later
    output logic [GW-1:0] beta
);
  localparam int PW = GW + 10 + XW;  // K_REF_Q16 < 2^10

  function automatic logic [GW-1:0] scale(input logic [GW-1:0] g, input logic [XW-1:0] x);
    logic [PW-1:0] p;
    logic [PW-1:0] r;
    p = PW'(g) * PW'(K_REF_Q16) * PW'(x) + (PW'(1) << 23);
    r = p >> 24;
    if (g == '0) return '0;
    else if (r == '0) return GW'(1);
    else if (r > PW'((1 << GW) - 1)) return '1;
    else return GW'(r);
  endfunction

  always_ff @(posedge clk) begin
    alpha <= x_valid ? scale(alpha_in, x_q8) : alpha_in;
    beta  <= x_valid ? scale(beta_in, x_q8) : beta_in;
  end
endmodule
