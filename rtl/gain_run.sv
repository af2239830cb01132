`timescale 1ns / 1ps
// gain_run: the tracking loop's gain registers, one pair a sign (review DR-13, DR-28).
//
// The tracking settings and the run gear's settings, normalised as gain_norm does (g * K_REF * X, rounded,
// clamped to 1 .. 2^GW - 1; unscaled while x_valid = 0), registered by the sign of the decision they serve:
// alpha_up / beta_up for a late decision (e = +1), alpha_dn / beta_dn for an early one. run_up / run_dn (from
// run_gear) pick the run gains for that sign at the coming edge. The registers follow the settings one cycle
// later, as gain_norm's, and drive the filter with no logic between.
module gain_run #(
    parameter int GW        = 8,
    parameter int XW        = 18,
    parameter int K_REF_Q16 = 321
) (
    input  logic          clk,
    input  logic          x_valid,
    input  logic [XW-1:0] x_q8,
    input  logic [GW-1:0] alpha_trk,
    input  logic [GW-1:0] beta_trk,
    input  logic [GW-1:0] alpha_run,
    input  logic [GW-1:0] beta_run,
    input  logic          run_up,
    input  logic          run_dn,
    output logic [GW-1:0] alpha_up,
    output logic [GW-1:0] alpha_dn,
    output logic [GW-1:0] beta_up,
    output logic [GW-1:0] beta_dn
);
  localparam int PW = GW + 10 + XW;

  function automatic logic [GW-1:0] scale(input logic [GW-1:0] g, input logic [XW-1:0] x);  // as gain_norm
    logic [PW-1:0] p;
    logic [PW-1:0] r;
    p = PW'(g) * PW'(K_REF_Q16) * PW'(x) + (PW'(1) << 23);
    r = p >> 24;
    if (g == '0) return '0;
    else if (r == '0) return GW'(1);
    else if (r > PW'((1 << GW) - 1)) return '1;
    else return GW'(r);
  endfunction

  logic [GW-1:0] a_trk, b_trk, a_run, b_run;
  assign a_trk = x_valid ? scale(alpha_trk, x_q8) : alpha_trk;
  assign b_trk = x_valid ? scale(beta_trk, x_q8) : beta_trk;
  assign a_run = x_valid ? scale(alpha_run, x_q8) : alpha_run;
  assign b_run = x_valid ? scale(beta_run, x_q8) : beta_run;

  always_ff @(posedge clk) begin
    alpha_up <= run_up ? a_run : a_trk;
    alpha_dn <= run_dn ? a_run : a_trk;
    beta_up  <= run_up ? b_run : b_trk;
    beta_dn  <= run_dn ? b_run : b_trk;
  end
endmodule
