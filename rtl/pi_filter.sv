`timescale 1ns / 1ps
// pi_filter: proportional-integral filter of the bang-bang loop (Sasra architecture, section Logic).
//
//   e[n] = +1 when the captured decision says late (early_q = 0), -1 when early (early_q = 1)
//   I[n] = sat(I[n-1] + alpha*e[n])          the integrator, 14 bits unsigned, 5 integer + 9 fraction
//   y[n] = sat(I[n]   + beta *e[n])          the modulator's input: Y/E = beta + alpha/(1 - z^-1)
//
// One DAC code is 512 LSB; alpha and beta are in LSB (2^-9 of a code), inputs so that registers or a
// gear can set them, one pair a sign of e (_up for e = +1, _dn for e = -1: the run gear's, rtl/run_gear). sat() clamps to RAIL_LO..RAIL_HI, the widest range in which dsm2's output
// stays in 0..31 with no clamp of its own (see dsm2). The preload is clamped the same way.
//   load   : I and y take sat(preload) at the rising edge (reset, fine search, band hop)
//   freeze : I and y hold (load wins over freeze)
// y_nxt is the value that y takes at the coming edge; dsm2 samples it at that same edge, so a decision
// captured on a falling edge reaches the DAC code at the next rising edge.
module pi_filter #(
    parameter int GW      = 8,      // gain width, alpha and beta in 0..2^GW-1 LSB
    parameter int RAIL_LO = 512,    // lower rail, LSB (1.0 code)
    parameter int RAIL_HI = 15360   // upper rail, LSB (30.0 codes)
) (
    input  logic          clk,
    input  logic          load,
    input  logic [13:0]   preload,
    input  logic          freeze,
    input  logic          early_q,
    input  logic [GW-1:0] alpha_up,  // late, e = +1
    input  logic [GW-1:0] alpha_dn,  // early, e = -1
    input  logic [GW-1:0] beta_up,
    input  logic [GW-1:0] beta_dn,
    output logic [13:0]   i_q,      // integrator I
    output logic [13:0]   y_q,      // filter output y
    output logic [13:0]   y_nxt     // y after the coming rising edge
);
  localparam logic signed [15:0] LO = 16'(RAIL_LO);
  localparam logic signed [15:0] HI = 16'(RAIL_HI);

  function automatic logic [13:0] sat(input logic signed [15:0] v);
    if (v < LO) return 14'(LO);
    else if (v > HI) return 14'(HI);
    else return 14'(v);
  endfunction

  logic signed [15:0] i_s, au_s, ad_s, bu_s, bd_s;
  logic [13:0] i_nxt;

  always_comb begin
    i_s = $signed({2'b00, i_q});
    au_s = $signed(16'(alpha_up));
    ad_s = $signed(16'(alpha_dn));
    bu_s = $signed(16'(beta_up));
    bd_s = $signed(16'(beta_dn));
    if (load) begin
      i_nxt = sat($signed({2'b00, preload}));
      y_nxt = i_nxt;
    end else if (freeze) begin
      i_nxt = i_q;
      y_nxt = y_q;
    end else if (early_q) begin  // early: ring fast, e = -1
      i_nxt = sat(i_s - ad_s);
      y_nxt = sat($signed({2'b00, i_nxt}) - bd_s);
    end else begin  // late: ring slow, e = +1
      i_nxt = sat(i_s + au_s);
      y_nxt = sat($signed({2'b00, i_nxt}) + bu_s);
    end
  end

  always_ff @(posedge clk) begin
    i_q <= i_nxt;
    y_q <= y_nxt;
  end
endmodule
