`timescale 1ns / 1ps
// udiv: unsigned restoring divider, one quotient bit a reference cycle (NW cycles a division). The
// searches use it a few times a sequence (the gain per code, the two hop-step remainders), so a
// sequential divider is the smallest. A zero divisor gives all ones (saturation). The caller adds half
// the divisor to the numerator for a rounded quotient.
module udiv #(
    parameter int NW = 32,  // numerator and quotient width
    parameter int DW = 16   // divisor width
) (
    input  logic          clk,
    input  logic          rst,
    input  logic          start,  // one-cycle pulse; num and den sampled with it
    input  logic [NW-1:0] num,
    input  logic [DW-1:0] den,
    output logic          busy,
    output logic          done,   // one-cycle pulse, quo valid from then until the next start
    output logic [NW-1:0] quo
);
  localparam int CNTW = $clog2(NW + 1);
  logic [DW-1:0]   rem;
  logic [DW-1:0]   d;
  logic [NW-1:0]   q;
  logic [CNTW-1:0] n;
  logic [DW:0]     rem_sh, rem_sub;
  assign rem_sh  = {rem, q[NW-1]};
  assign rem_sub = rem_sh - {1'b0, d};

  always_ff @(posedge clk) begin
    if (rst) begin
      busy <= 1'b0;
      done <= 1'b0;
      rem  <= '0;
      d    <= '0;
      q    <= '0;
      n    <= '0;
      quo  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy <= 1'b1;
        rem  <= '0;
        d    <= den;
        q    <= num;
        n    <= CNTW'(NW);
      end else if (busy) begin
        if (!rem_sub[DW]) begin  // rem_sh >= d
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
          quo  <= (d == '0) ? '1 : {q[NW-2:0], !rem_sub[DW]};
        end
      end
    end
  end
endmodule
