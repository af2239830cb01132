`timescale 1ns / 1ps
// freq_count: the frequency counter of the searches (Sasra architecture, Operating sequence steps 2 to 4;
// second review of the plan, case 1).
//
// cnt domain (cnt = ring / 4, up to 8.2 GHz / 4 = 2.05 GHz at any corner): a CW-bit binary counter and its
// Gray copy, both registered; nothing else runs on cnt. The Gray register moves one bit a cnt edge, so a
// reference-domain sample taken while it moves reads the old or the new value, never a mix (the flow
// constrains the skew among its CW bits to less than one cnt period, 488 ps).
// Reference domain (250 MHz): a two-flop synchroniser a bit, Gray to binary, and the difference from the
// previous sample modulo 2^CW accumulated over the caller's window. One reference period holds at most
// 8.2 counts, so CW = 5 (32) cannot alias. A count is (f_ring / 4) * win * Tref, within +-1.
//
//   start : one-cycle pulse; the count covers the `win` reference cycles after it (the synchroniser's
//           two cycles of latency shift both ends of the window alike)
//   done  : one-cycle pulse with `count` valid; count holds until the next start
// rst, registered once, clears the cnt-domain counter asynchronously; its release needs no synchroniser
// because only differences are used and no window is open at reset.
module freq_count #(
    parameter int CW = 5,   // Gray counter width, cnt domain
    parameter int NW = 16   // count and window width
) (
    input  logic          clk,    // reference clock
    input  logic          rst,    // synchronous in clk, asynchronous clear in cnt
    input  logic          cnt,    // ring / 4 from the divider
    input  logic          start,
    input  logic [NW-1:0] win,    // window in reference cycles, >= 1
    output logic          busy,
    output logic          done,
    output logic [NW-1:0] count
);
  // ---- cnt domain: the Gray counter only, cleared by a registered copy of rst (no glitch)
  logic rst_c;
  always_ff @(posedge clk) rst_c <= rst;
  logic [CW-1:0] b_c, g_c, b_inc;
  assign b_inc = b_c + 1'b1;
  always_ff @(posedge cnt or posedge rst_c) begin
    if (rst_c) begin
      b_c <= '0;
      g_c <= '0;
    end else begin
      b_c <= b_inc;
      g_c <= b_inc ^ (b_inc >> 1);
    end
  end

  // ---- reference domain
  logic [CW-1:0] g_s1, g_s2, b_s, b_prev, delta;
  always_ff @(posedge clk) begin  // synchroniser: the Gray code crosses as it is
    g_s1 <= g_c;
    g_s2 <= g_s1;
  end
  always_comb begin
    for (int i = 0; i < CW; i++) b_s[i] = ^(g_s2 >> i);
  end
  assign delta = b_s - b_prev;  // counts since the previous reference edge, modulo 2^CW

  logic [NW-1:0] acc, left;
  always_ff @(posedge clk) begin
    b_prev <= b_s;
    if (rst) begin
      busy  <= 1'b0;
      done  <= 1'b0;
      count <= '0;
      acc   <= '0;
      left  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy <= 1'b1;
        acc  <= '0;
        left <= win;
      end else if (busy) begin
        acc  <= acc + NW'(delta);
        left <= left - 1'b1;
        if (left <= 1) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          count <= acc + NW'(delta);
        end
      end
    end
  end
endmodule
