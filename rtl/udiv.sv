`timescale 1ns / 1ps
// udiv: unsigned restoring divider and shift-and-add multiplier
// One quotient or multiplier bit a reference cycle (NW cycles a division). A zero divisor gives all ones
// (saturation); the caller adds half the divisor to the numerator for a rounded quotient. With mul, shift and
// add on the same registers: num (below 2^mbits) times den in mbits cycles, p = num * den << (NW - mbits).
module udiv #(
    parameter int NW = 32,  // numerator and quotient width
    parameter int DW = 16   // divisor width
) (
    input  logic             clk,
    input  logic             rst,
    input  logic             start,  // one-cycle pulse; num, den and mul sampled with it
    input  logic             mul,    // a product instead of a quotient
    input  logic [5:0]       mbits,  // with mul: num's width, the product's cycles (1..NW)
    input  logic [NW-1:0]    num,
    input  logic [DW-1:0]    den,
    output logic             busy,
    output logic             done,   // one-cycle pulse, quo (or p) valid from then until the next start
    output logic [NW-1:0]    quo,
    output logic [DW+NW-1:0] p
);
  localparam int CNTW = $clog2(NW + 1);
  logic [DW-1:0]   rem;
  logic [DW-1:0]   d;
  logic [NW-1:0]   q;
  logic [CNTW-1:0] n;
  logic            ml;
  logic [DW:0]     rem_sh, rem_sub, rem_add;
  assign rem_sh  = {rem, q[NW-1]};
  assign rem_sub = rem_sh - {1'b0, d};
  assign rem_add = {1'b0, rem} + (q[0] ? {1'b0, d} : '0);  // product: the high part plus d where q's bit is set
  assign p       = {rem, q};

  always_ff @(posedge clk) begin
    if (rst) begin
      busy <= 1'b0;
      done <= 1'b0;
      rem  <= '0;
      d    <= '0;
      q    <= '0;
      n    <= '0;
      ml   <= 1'b0;
      quo  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy <= 1'b1;
        rem  <= '0;
        d    <= den;
        q    <= num;
        n    <= mul ? CNTW'(mbits) : CNTW'(NW);
        ml   <= mul;
      end else if (busy) begin
        if (ml) begin
          rem <= rem_add[DW:1];
          q   <= {rem_add[0], q[NW-1:1]};
        end else if (!rem_sub[DW]) begin  // rem_sh >= d
          rem <= rem_sub[DW-1:0];
          q   <= {q[NW-2:0], 1'b1};
        end else begin
          rem <= rem_sh[DW-1:0];  // rem_sh < d here
          q   <= {q[NW-2:0], 1'b0};
        end
        n <= n - 1'b1;
        if (n == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
          if (!ml) quo <= (d == '0) ? '1 : {q[NW-2:0], !rem_sub[DW]};
        end
      end
    end
  end
endmodule
