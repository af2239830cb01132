`timescale 1ns / 1ps
// drift: drift tracking by band hops (Sasra architecture, Operating sequence step 6; design review DR-6,
// DR-7, DR-15; second review of the plan, case 3).
//
// Hop up (to band k+1, faster) when the integrator I is within 2 codes of the upper rail (I >= THR_HI),
// hop down (to k-1) when within 2 codes of the lower rail (I < THR_LO). The preload p = I - step_up
// (or I + step_dn) is rounded onto the DAC for the hop cycle, so the hop waits for a cycle where p's
// fraction is small (within FRAC_TOL of a whole code); within 1 code of the rail it hops whatever the
// fraction. The decision is taken on I during a cycle and acts at the next rising reference edge, the
// hop edge, right after the realignment that the reference edge makes:
//   - hop_load: the filter loads I = y = p (no beta kick) and the modulator is cleared, so the DAC code is
//     round(p), with no modulator error, for the hop cycle; with HOLD > 1 the filter and the modulator
//     then stay frozen for HOLD - 1 more cycles (hop_freeze);
//   - band_nxt: the band moves by one at the same edge; `hop` (registered, high for the hop cycle)
//     drives the DAC's `fast` line, whose rising edge starts the DAC's own one-shot that bypasses both RC
//     resistors and ends the bypass by itself.
// Timing of the band line (DR-15): the logic issues the band line, the DAC code and `fast` at the same
// reference edge; the band line's driver in the ring's band interface carries a delay equal to the DAC's
// settling midpoint (a replica of the one-shot's timing, about half the one-shot), so that the band's
// step and vctl's lag cancel. That delay is analog and not in this RTL.
// Refinement: REFINE cycles after a hop, the settled integrator gives the true step:
//   up:   step_up <- step_up + (p - I)      down: step_dn <- step_dn + (I - p)
// Steps further out are the same number of codes (equal-ratio bands), so the refined step serves the
// next hop in either band.
module drift #(
    parameter int THR_LO   = 3,     // codes
    parameter int THR_HI   = 28,
    parameter int RAIL_LO  = 512,   // integrator rails, LSB
    parameter int RAIL_HI  = 15360,
    parameter int FRAC_TOL = 64,    // LSB (1/8 code)
    parameter int HOLD     = 1,     // cycles of the hop (1: the hop edge only)
    parameter int REFINE   = 256    // cycles from the hop to the refinement
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        en,         // track
    input  logic [13:0] i_q,        // integrator
    input  logic [3:0]  band,       // present band
    input  logic        st_ld,      // load the measured steps
    input  logic        st_clr,     // a search starts: no hop on the table until st_ld (values kept)
    input  logic [13:0] st_up_in,
    input  logic [13:0] st_dn_in,
    input  logic        up_ok_in,
    input  logic        dn_ok_in,
    output logic        hop_load,   // load the filter with hop_pre and clear the modulator at the coming edge
    output logic [13:0] hop_pre,
    output logic        hop_freeze,
    output logic [3:0]  band_nxt,   // band after the coming edge
    output logic        hop,        // high for the hop cycle (the DAC's fast line)
    output logic        refined,    // one-cycle pulse: a step was refined
    output logic [13:0] step_up,
    output logic [13:0] step_dn,
    output logic        up_ok,
    output logic        dn_ok
);
  localparam int SMAX = 29 * 512;
  typedef enum logic [1:0] {D_IDLE, D_HOLD, D_WAIT} st_t;
  st_t st;
  logic        dir_up;
  logic [13:0] p_q;
  logic [15:0] wcnt;

  logic signed [15:0] i_s, pu_s, pd_s;
  logic [13:0] p_up, p_dn;
  logic        frac_up, frac_dn, go_up, go_dn;

  localparam logic signed [15:0] LO = 16'(RAIL_LO);
  localparam logic signed [15:0] HI = 16'(RAIL_HI);
  localparam logic signed [16:0] SM = 17'(SMAX);
  function automatic logic [13:0] sat(input logic signed [15:0] v);
    if (v < LO) return 14'(RAIL_LO);
    else if (v > HI) return 14'(RAIL_HI);
    else return 14'(v);
  endfunction
  function automatic logic frac_small(input logic [8:0] f);  // the fraction of a preload
    return f <= 9'(FRAC_TOL) || f >= 9'(512 - FRAC_TOL);
  endfunction

  assign i_s     = $signed({2'b00, i_q});
  assign pu_s    = i_s - $signed({2'b00, step_up});
  assign pd_s    = i_s + $signed({2'b00, step_dn});
  assign p_up    = sat(pu_s);
  assign p_dn    = sat(pd_s);
  assign frac_up = frac_small(p_up[8:0]);
  assign frac_dn = frac_small(p_dn[8:0]);
  assign go_up   = en && st == D_IDLE && up_ok && band != 4'd15 && i_q >= 14'(THR_HI * 512)
                   && (frac_up || i_q >= 14'((THR_HI + 1) * 512));
  assign go_dn   = en && st == D_IDLE && dn_ok && band != 4'd0 && i_q < 14'(THR_LO * 512)
                   && (frac_dn || i_q < 14'((THR_LO - 1) * 512));
  assign hop_load   = go_up || go_dn;
  assign hop_pre    = go_up ? p_up : p_dn;
  assign band_nxt   = go_up ? band + 1'b1 : (go_dn ? band - 1'b1 : band);
  assign hop_freeze = st == D_HOLD;

  logic signed [15:0] corr;
  assign corr = dir_up ? $signed({2'b00, p_q}) - i_s : i_s - $signed({2'b00, p_q});

  function automatic logic [13:0] clamp_step(input logic [13:0] s, input logic signed [15:0] c);
    logic signed [16:0] v;
    v = $signed({3'b000, s}) + 17'(c);
    if (v < 0) return '0;
    else if (v > SM) return 14'(SMAX);
    else return 14'(v);
  endfunction

  always_ff @(posedge clk) begin
    if (rst) begin
      st <= D_IDLE; dir_up <= 1'b0; p_q <= '0; wcnt <= '0; hop <= 1'b0; refined <= 1'b0;
      step_up <= '0; step_dn <= '0; up_ok <= 1'b0; dn_ok <= 1'b0;
    end else begin
      hop <= hop_load;
      refined <= 1'b0;
      if (st_ld) begin
        step_up <= st_up_in;
        step_dn <= st_dn_in;
        up_ok   <= up_ok_in;
        dn_ok   <= dn_ok_in;
      end else if (st_clr) begin
        up_ok   <= 1'b0;
        dn_ok   <= 1'b0;
      end
      case (st)
        D_IDLE:
          if (hop_load) begin
            dir_up <= go_up;
            p_q    <= hop_pre;
            st     <= HOLD > 1 ? D_HOLD : D_WAIT;
            wcnt   <= HOLD > 1 ? 16'(HOLD - 2) : 16'(REFINE - 1);
          end
        D_HOLD:
          if (!en) st <= D_IDLE;
          else if (wcnt == 0) begin
            st   <= D_WAIT;
            wcnt <= 16'(REFINE - 1);
          end else wcnt <= wcnt - 1'b1;
        default:  // D_WAIT
          if (!en) st <= D_IDLE;
          else if (wcnt == 0) begin
            st <= D_IDLE;
            refined <= 1'b1;
            if (dir_up) step_up <= clamp_step(step_up, corr);
            else step_dn <= clamp_step(step_dn, corr);
          end else wcnt <= wcnt - 1'b1;
      endcase
    end
  end
endmodule
