`timescale 1ns / 1ps
// lock_detect: lock and loss of lock (Sasra architecture, Operating sequence steps 5 and 7).
//
// A bang-bang loop in lock alternates its decisions; a loop off frequency gives one-sided decisions. Over
// back-to-back windows the detector counts the captured decisions that said early:
//   lock : a lock window of 2^lw_lock cycles in which both decisions came at least lock_min times
//          (lock is declared at the end of that window);
//   loss : a loss window of 2^lw_loss cycles in which one decision came fewer than loss_min times, or a
//          rail with no band left (rail_loss: the integrator on a rail, the decision pushing it further
//          and no band beyond). A loss while not locked is a failed acquisition and counts the same.
// Both windows start when en rises; en low clears lock and the windows. The loss bit is sticky (cleared by
// clr_status, the register block's write-one-to-clear) and the loss count saturates at 255; reset clears
// both. loss_slow, set with each loss: its decisions said late (the ring slow), most of the loss window's or
// the rail's.
module lock_detect (
    input  logic       clk,
    input  logic       rst,
    input  logic       en,         // acquire and track
    input  logic       early_q,    // captured decision
    input  logic       rail_loss,
    input  logic [3:0] lw_lock,    // 2..12
    input  logic [7:0] lock_min,
    input  logic [3:0] lw_loss,    // 2..12
    input  logic [7:0] loss_min,
    input  logic       clr_status,
    output logic       lock,
    output logic       loss,       // one-cycle pulse
    output logic       loss_slow,  // the last loss's decisions: 1 late (ring slow), 0 early
    output logic       loss_sticky,
    output logic [7:0] loss_cnt
);
  function automatic logic [12:0] wlen(input logic [3:0] lw);
    logic [3:0] l;
    l = lw < 4'd2 ? 4'd2 : (lw > 4'd12 ? 4'd12 : lw);
    return 13'd1 << l;
  endfunction

  logic [12:0] cl, el, cs, es;       // cycles and early decisions in the lock and loss windows
  logic [12:0] el_n, es_n, wl, ws, minor_l, minor_s;
  logic        end_l, end_s, lock_ok, loss_w;

  assign wl      = wlen(lw_lock);
  assign ws      = wlen(lw_loss);
  assign el_n    = el + 13'(early_q);
  assign es_n    = es + 13'(early_q);
  assign end_l   = cl == wl - 1'b1;
  assign end_s   = cs == ws - 1'b1;
  assign minor_l = el_n < wl - el_n ? el_n : wl - el_n;
  assign minor_s = es_n < ws - es_n ? es_n : ws - es_n;
  assign lock_ok = end_l && minor_l >= 13'(lock_min);
  assign loss_w  = end_s && minor_s < 13'(loss_min);

  always_ff @(posedge clk) begin
    if (rst) begin
      cl <= '0; el <= '0; cs <= '0; es <= '0;
      lock <= 1'b0; loss <= 1'b0; loss_slow <= 1'b0; loss_sticky <= 1'b0; loss_cnt <= '0;
    end else begin
      loss <= 1'b0;
      if (clr_status) loss_sticky <= 1'b0;
      if (!en) begin
        cl <= '0; el <= '0; cs <= '0; es <= '0;
        lock <= 1'b0;
      end else if (loss_w || rail_loss) begin
        cl <= '0; el <= '0; cs <= '0; es <= '0;
        lock <= 1'b0;
        loss <= 1'b1;
        loss_slow <= rail_loss ? !early_q : es_n < ws - es_n;
        loss_sticky <= 1'b1;
        if (loss_cnt != 8'hFF) loss_cnt <= loss_cnt + 1'b1;
      end else begin
        cl <= end_l ? '0 : cl + 1'b1;
        el <= end_l ? '0 : el_n;
        cs <= end_s ? '0 : cs + 1'b1;
        es <= end_s ? '0 : es_n;
        if (lock_ok) lock <= 1'b1;
      end
    end
  end
endmodule
