`timescale 1ns / 1ps
// run_gear: the gear on one-sided runs (review DR-28).
//
// Counts the decisions of the current run (decisions of one sign in a row, early_q). Once run_len of them
// have been taken, the next decision of the same sign takes the run gains; the first decision of the other
// sign takes the tracking gains again and starts a new run. run_len = 0: never. en = 0 (not tracking, a load
// or a freeze of the filter) clears the run.
// up_nxt / dn_nxt: the gear for the coming edge after this one, by the sign it follows (up: a late run,
// e = +1; dn: an early run, e = -1), for the gain registers (gain_run); on: the gear is armed (STATUS).
// The decision reaches them through an XNOR and a mux: the counter's compare is taken from registers.
module run_gear (
    input  logic       clk,
    input  logic       en,
    input  logic       early_q,
    input  logic [7:0] run_len,
    output logic       up_nxt,
    output logic       dn_nxt,
    output logic       on
);
  logic       last_q, same, go;
  logic [7:0] cnt_q, cnt_nxt, cnt_inc;
  logic       ge_inc, ge_one;

  assign cnt_inc = (cnt_q == 8'hFF) ? cnt_q : cnt_q + 8'd1;   // saturating
  assign ge_inc  = run_len != 8'd0 && cnt_inc >= run_len;     // registers only
  assign ge_one  = run_len == 8'd1;
  assign same    = early_q == last_q && cnt_q != 8'd0;
  assign cnt_nxt = !en ? 8'd0 : (same ? cnt_inc : 8'd1);
  assign go      = en && (same ? ge_inc : ge_one);
  assign up_nxt  = go && !early_q;
  assign dn_nxt  = go && early_q;

  always_ff @(posedge clk) begin
    cnt_q  <= cnt_nxt;
    last_q <= early_q;
    on     <= go;
  end
endmodule
