`timescale 1ns / 1ps
// band_search: steps 2 to 4 of the start-up sequence (Sasra architecture, Operating sequence; second review
// of the plan, cases 3 and 4; design review DR-7, DR-8, DR-13). Realignment is off throughout; each trial
// sets a band and an integer DAC code (the caller loads the integrator with it, clears the modulator and
// fires the DAC's fast-settle on `set`), waits `settle` cycles, then counts cnt over a window.
//
// Targets: a ring at N * fref gives cnt = N * fref / 4, so a window of 2^lw cycles counts N * 2^(lw - 2).
//  2. Band search (window 2^lw_band): binary search of the 4-bit band at mid-code (16): trials 8, 8 +- 4,
//     +- 2, +- 1 (a count under the target means the ring is slow: a faster, higher band next). Every
//     trial's count is kept and the band whose count is nearest the target wins (case 4), not the last
//     one that was not too fast. The four trials bracket the target between two measured bands except
//     below band 1: then band 0 gets a fifth trial.
//  3. Fine search (window 2^lw_fine) in that band: binary search of the integrator's integer part, trials
//     16, +- 8, +- 4, +- 2, +- 1 (kept within 1..30), the code nearest the target wins: within half a code,
//     +-0.5 % for K <= 1 % a code (DR-8). Gain per code K from the widest pair of trial codes (at least 8
//     codes apart), given as its inverse X = dc * target / dn in codes, Q8 (gain_norm scales the gains).
//  4. Step measurement (window 2^lw_step; case 3): band k at its hop thresholds THR_HI and THR_LO, then
//     band k+1 at the predicted landing code L_hi = THR_HI - S0 and band k-1 at L_lo = THR_LO + S0, with
//     S0 = (R - 1) * X the step of the geometric load law (equal ratio R between bands). The remainder is
//     scaled by band k's own gain over the fine range, Ks = (n(k,THR_HI) - n(k,THR_LO)) / (THR_HI - THR_LO):
//       step_up = (THR_HI - L_hi) - (n(k,THR_HI) - n(k+1,L_hi)) / Ks     (hop k -> k+1 at the upper threshold)
//       step_dn = (L_lo - THR_LO) + (n(k,THR_LO) - n(k-1,L_lo)) / Ks     (hop k -> k-1 at the lower threshold)
//     in integrator LSB (2^-9 code), so the gain scales only the small remainder. An end band measures
//     the pair next to it instead of the one it does not have, so that the step table is whole after the
//     first hop away from it (drift never hops beyond band 0 or 15), in four counts as every band:
//       band 0:  A (0, THR_HI), D (0, L_lo), B (1, L_hi), E (1, THR_LO); step_dn is the hop 1 -> 0:
//                step_dn = (L_lo - THR_LO) + (n(1,THR_LO) - n(0,L_lo)) / Ks
//       band 15: C (15, THR_LO), B (15, L_hi), E (14, THR_HI), D (14, L_lo); step_up is the hop 14 -> 15:
//                step_up = (THR_HI - L_hi) - (n(14,THR_HI) - n(15,L_hi)) / Ks
//     As in the other bands, each remainder is scaled by the gain of the band the hop leaves, here between
//     that band's two counts, which bracket the landing code: step_up of band 0 by band 0's (THR_HI, L_lo),
//     step_dn of band 0 by band 1's (L_hi, THR_LO); step_up of band 15 by band 14's (THR_HI, L_lo), step_dn
//     of band 15 by band 15's (L_hi, THR_LO).
//  Reach (a loss's start, from step 3 with reach = 1; window 2^lw_band): band_in counted at the rail that the
//     lost decisions point to (reach_up: the upper rail, for a slow ring), before the fine search. A count
//     beyond the target there (under it at the upper rail, over it at the lower) means band_in cannot hold
//     N * fref: the band search at once; else the fine search as from step 3. The phase shows the fine search.
//  Table scaled (a loss's search, reach = 1, with a whole table from this block, measured or scaled in bands
//     1..14, and band k within SCALE_BANDS of the table's band): after the fine search only A (k, THR_HI) and
//     C (k, THR_LO), and the last table scaled by the load law, a step in codes being (R - 1) over the
//     relative gain per code: step = step_tab * g_tab / g, g = (n_a - n_c) / n_a for the up step, / n_c for
//     the down step (g_tab from the table's own A and C), not by the fine search's local X (doc/failures,
//     relock-table-scaled-by-x). On the ring's measured bands the scaled steps stay within about 0.27 code
//     over 4 bands (DR-7). Elsewhere, or where the counts do not rise, the steps are measured as from step 3.
// `done` pulses when the counts are over (band_found and code_found valid); the two step divisions finish
// about 70 cycles later (st_valid), while the caller already acquires; a scaled table's three products a step
// (in the divider) add about 100 cycles.
module band_search #(
    parameter int MID      = 16,    // mid-code of the band search and first fine trial
    parameter int CODE_LO  = 1,     // integrator rails, codes
    parameter int CODE_HI  = 30,
    parameter int THR_LO   = 3,     // hop thresholds, codes (within 2 codes of a rail)
    parameter int THR_HI   = 28,
    parameter int R_M1_Q16 = 4391,  // band ratio less one, 2^-16 (6.7 %)
    parameter int SCALE_BANDS = 4   // table scaled within this many bands of its own, else measured
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        abort,      // back to idle at once (a change of N)
    input  logic        start,      // one-cycle pulse
    input  logic        from_band,  // 1: from step 2; 0: from step 3 in band_in
    input  logic        reach,      // with from_band 0: band_in's reach counted first (a loss)
    input  logic        reach_up,   // the reach count's rail: 1 the upper, 0 the lower
    input  logic [3:0]  band_in,
    input  logic [4:0]  n,          // divide ratio N
    input  logic [3:0]  lw_band,    // log2 windows, 2..12
    input  logic [3:0]  lw_fine,
    input  logic [3:0]  lw_step,
    input  logic [7:0]  settle,     // cycles between a trial's change and its count
    // frequency counter
    output logic        fc_start,
    output logic [15:0] fc_win,
    input  logic        fc_done,
    input  logic [15:0] fc_count,
    // the trial to the loop's lines
    output logic [3:0]  band,       // trial band
    output logic [4:0]  code,       // trial DAC code
    output logic        set,        // the trial reaches the lines at the coming edge: fire fast-settle
    output logic [1:0]  phase,      // 0 idle, 1 band search, 2 fine search, 3 step measurement
    output logic        busy,
    output logic        done,
    output logic [3:0]  band_found,
    output logic [4:0]  code_found,
    output logic        x_valid,    // a K was measured (not after k_bad)
    output logic [17:0] x_q8,       // 1 / K in codes, Q8 (saturated after k_bad)
    output logic        k_bad,      // the fine search's counts did not rise with the code
    output logic        st_valid,   // one-cycle pulse: step_up, step_dn, up_ok, dn_ok valid
    output logic [13:0] step_up,    // LSB of 2^-9 code
    output logic [13:0] step_dn,
    output logic        up_ok,
    output logic        dn_ok,
    output logic        reach_out   // the last reach count found the target beyond band_in's rail
);
  localparam logic [1:0] PH_IDLE = 2'd0, PH_BAND = 2'd1, PH_FINE = 2'd2, PH_STEP = 2'd3;
  typedef enum logic [2:0] {S_IDLE, S_SET, S_WAIT, S_CNT, S_EVAL} st_t;
  typedef enum logic [1:0] {DJ_IDLE, DJ_X, DJ_UP, DJ_DN} dj_t;

  st_t st, st_n;
  dj_t dj, dj_n;
  logic [1:0]  ph, ph_n;
  logic [2:0]  idx, idx_n;
  logic [3:0]  tb, tb_n, best_b, best_b_n, kb, kb_n;
  logic [4:0]  tc, tc_n, best_c, best_c_n, c_lo, c_lo_n, c_hi, c_hi_n, lh, lh_n, ll, ll_n;
  logic [7:0]  wcnt, wcnt_n;
  logic [15:0] nl, nl_n, best_d, best_d_n, n_lo, n_lo_n, n_hi, n_hi_n;
  logic [15:0] n_a, n_a_n, n_b, n_b_n, n_c, n_c_n, n_d, n_d_n, n_e, n_e_n;
  logic        rc, rc_n, rc_up, rc_up_n, rc_out, rc_out_n;  // reach count, its rail, its finding
  logic        ru, ru_n, g_ok, g_ok_n;                      // table scaled; g_tab valid
  logic [10:0] gs, gs_n, gl, gl_n, glc, glc_n;              // g_tab: n_a - n_c over n_a (up), n_c (down)
  logic [3:0]  gb, gb_n;                                    // the table's band
  logic        done_n, x_valid_n, k_bad_n, st_valid_n, up_ok_n, dn_ok_n;
  logic [17:0] x_q8_n;
  logic [13:0] step_up_n, step_dn_n;

  // divider
  logic        dv_start, dv_mul, dv_busy, dv_done;
  logic [5:0]  dv_mbits;
  logic [31:0] dv_num, dv_quo;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [47:0] dv_p;  // a product, of which the slices below are read
  /* verilator lint_on UNUSEDSIGNAL */
  logic [15:0] dv_den;
  logic [18:0] dv_q19;  // a remainder's quotient (< 2^19 for any count)
  logic [17:0] dv_sat;  // X, saturated
  assign dv_q19 = dv_quo[31:19] != '0 ? 19'h7FFFF : dv_quo[18:0];
  assign dv_sat = dv_quo[31:18] != '0 ? 18'h3FFFF : dv_quo[17:0];
  udiv #(.NW(32), .DW(16)) u_div (
      .clk(clk), .rst(rst), .start(dv_start), .mul(dv_mul), .mbits(dv_mbits), .num(dv_num), .den(dv_den),
      .busy(dv_busy), .done(dv_done), .quo(dv_quo), .p(dv_p));

  function automatic logic [15:0] tgt(input logic [4:0] nn, input logic [3:0] lw);
    logic [3:0] l;
    l = lw < 4'd2 ? 4'd2 : (lw > 4'd12 ? 4'd12 : lw);
    return 16'(nn) << (l - 4'd2);
  endfunction
  function automatic logic [15:0] win(input logic [3:0] lw);
    logic [3:0] l;
    l = lw < 4'd2 ? 4'd2 : (lw > 4'd12 ? 4'd12 : lw);
    return 16'd1 << l;
  endfunction
  function automatic logic [15:0] absdiff(input logic [15:0] a, input logic [15:0] b);
    return a > b ? a - b : b - a;
  endfunction
  function automatic logic [4:0] clampc(input int v);
    if (v < CODE_LO) return 5'(CODE_LO);
    else if (v > CODE_HI) return 5'(CODE_HI);
    else return 5'(v);
  endfunction
  function automatic logic [13:0] clamps(input logic signed [19:0] v);
    if (v < 0) return '0;
    else if (v > 20'sd14848) return 14'd14848;  // 29 codes
    else return 14'(v);
  endfunction

  // current targets and windows
  logic [15:0] t_cur, w_cur;
  always_comb begin
    case (rc ? PH_BAND : ph)
      PH_BAND: begin t_cur = tgt(n, lw_band); w_cur = win(lw_band); end
      PH_FINE: begin t_cur = tgt(n, lw_fine); w_cur = win(lw_fine); end
      default: begin t_cur = tgt(n, lw_step); w_cur = win(lw_step); end
    endcase
  end
  assign fc_win = w_cur;

  // the load law's step S0 = (R - 1) * X, rounded to codes, and the landing codes
  logic [35:0] s0_q9;
  logic [4:0]  s0_c;
  assign s0_q9 = (36'(R_M1_Q16) * 36'(x_q8)) >> 15;
  assign s0_c  = s0_q9 > 36'(31 * 512 - 256) ? 5'd31 : 5'((s0_q9 + 36'd256) >> 9);

  // the remainders' operands: the gain of the band a hop leaves, span / spc (counts over codes); bands
  // 1..14: band k's (THR_HI, THR_LO) for both; band 0: (0, THR_HI), (0, L_lo) up and (1, L_hi), (1, THR_LO)
  // down; band 15: (14, THR_HI), (14, L_lo) up and (15, L_hi), (15, THR_LO) down
  logic signed [16:0] span_us, span_ds, d_up, d_dn;
  logic signed [6:0]  spc_us, spc_ds;
  logic [15:0] span_up, span_dn, m_up, m_dn;
  logic [4:0]  spc_up, spc_dn;
  always_comb begin
    if (kb == 4'd15) begin
      span_us = $signed({1'b0, n_e}) - $signed({1'b0, n_d});
      spc_us  = 7'(THR_HI) - $signed({2'b00, ll});
      span_ds = $signed({1'b0, n_b}) - $signed({1'b0, n_c});
      spc_ds  = $signed({2'b00, lh}) - 7'(THR_LO);
    end else if (kb == 4'd0) begin
      span_us = $signed({1'b0, n_a}) - $signed({1'b0, n_d});
      spc_us  = 7'(THR_HI) - $signed({2'b00, ll});
      span_ds = $signed({1'b0, n_b}) - $signed({1'b0, n_e});
      spc_ds  = $signed({2'b00, lh}) - 7'(THR_LO);
    end else begin
      span_us = $signed({1'b0, n_a}) - $signed({1'b0, n_c});
      spc_us  = 7'(THR_HI - THR_LO);
      span_ds = span_us;
      spc_ds  = spc_us;
    end
  end
  assign span_up = span_us > 0 ? span_us[15:0] : 16'd0;
  assign span_dn = span_ds > 0 ? span_ds[15:0] : 16'd0;
  assign spc_up  = spc_us > 0 ? spc_us[4:0] : 5'd0;
  assign spc_dn  = spc_ds > 0 ? spc_ds[4:0] : 5'd0;
  // the count of the band a hop leaves at its threshold, less the landing band's count: band k's own, or at
  // an end band trial E's
  assign d_up   = $signed({1'b0, kb == 4'd15 ? n_e : n_a}) - $signed({1'b0, n_b});
  assign d_dn   = $signed({1'b0, kb == 4'd0 ? n_e : n_c}) - $signed({1'b0, n_d});
  assign m_up   = d_up < 0 ? 16'(-d_up) : d_up[15:0];
  assign m_dn   = d_dn < 0 ? 16'(-d_dn) : d_dn[15:0];
  // table scaled: band k's span over the thresholds (A less C); the up step by the gain at A, the down step by
  // the gain at C: step * gs * n / (g_n * sp_ac), both sides shifted 6 bits (counts from 256 to 2047: the
  // divisor within 16 bits and not zero). The products in the divider, one after another: the divisor
  // g_n * sp_ac, then step * gs, then that times n (about 50 cycles a step before its division)
  logic [10:0] sp_ac;
  logic        near;  // the fine search's band within SCALE_BANDS of the table's
  assign near  = (tb > gb ? tb - gb : gb - tb) <= 4'(SCALE_BANDS);
  assign sp_ac = 11'(n_a - n_c);
  logic [1:0]  mj, mj_n;              // the product in hand: 1 the divisor, 2 step * gs, 3 times n
  logic [15:0] g_den, g_den_n;        // the divisor, (g_n * sp_ac) >> 6
  logic [10:0] na11, nc11;
  logic [15:0] mu_den;
  logic [24:0] mu_sg;
  logic [29:0] mu_num;
  assign na11   = n_a[10:0];
  assign nc11   = n_c[10:0];
  assign mu_den = dv_p[42:27];  // products of 11-bit multipliers sit 21 bits up, of 25-bit ones 7 bits up
  assign mu_sg  = dv_p[45:21];
  assign mu_num = dv_p[42:13];

  // fine search: the lowest and highest trial codes after this evaluation
  logic [4:0]  c_lo_e, c_hi_e;
  logic [15:0] n_lo_e, n_hi_e, dn_e;
  logic [31:0] x_num;
  always_comb begin
    c_lo_e = c_lo; n_lo_e = n_lo; c_hi_e = c_hi; n_hi_e = n_hi;
    if (idx == 0 || tc < c_lo) begin c_lo_e = tc; n_lo_e = nl; end
    if (idx == 0 || tc > c_hi) begin c_hi_e = tc; n_hi_e = nl; end
    dn_e  = n_hi_e > n_lo_e ? n_hi_e - n_lo_e : 16'd0;
    x_num = 32'(tgt(n, lw_fine)) * 32'(c_hi_e - c_lo_e) * 32'd256 + 32'(dn_e >> 1);
  end

  logic [15:0] d_cur;
  logic        better;
  assign d_cur  = absdiff(nl, t_cur);
  assign better = (idx == 0) || (d_cur < best_d);

  always_comb begin
    st_n = st; ph_n = ph; idx_n = idx; tb_n = tb; tc_n = tc; wcnt_n = wcnt; nl_n = nl;
    best_b_n = best_b; best_c_n = best_c; best_d_n = best_d; kb_n = kb;
    c_lo_n = c_lo; c_hi_n = c_hi; n_lo_n = n_lo; n_hi_n = n_hi; lh_n = lh; ll_n = ll;
    n_a_n = n_a; n_b_n = n_b; n_c_n = n_c; n_d_n = n_d; n_e_n = n_e;
    done_n = 1'b0; fc_start = 1'b0; x_valid_n = x_valid; x_q8_n = x_q8; k_bad_n = k_bad;
    st_valid_n = 1'b0; step_up_n = step_up; step_dn_n = step_dn; up_ok_n = up_ok; dn_ok_n = dn_ok;
    dj_n = dj; dv_start = 1'b0; dv_num = '0; dv_den = '0; rc_n = rc; rc_up_n = rc_up; rc_out_n = rc_out;
    ru_n = ru; g_ok_n = g_ok; gs_n = gs; gl_n = gl; glc_n = glc; gb_n = gb;
    mj_n = mj; g_den_n = g_den; dv_mul = 1'b0; dv_mbits = 6'd32;

    case (st)
      S_IDLE:
        if (start) begin
          ph_n     = from_band ? PH_BAND : PH_FINE;
          tb_n     = from_band ? 4'd8 : band_in;
          rc_n     = !from_band && reach;
          rc_up_n  = reach_up;
          rc_out_n = 1'b0;
          ru_n     = !from_band && reach && up_ok && dn_ok && g_ok;
          tc_n     = !from_band && reach ? (reach_up ? 5'(CODE_HI) : 5'(CODE_LO)) : 5'(MID);
          idx_n    = '0;
          st_n     = S_SET;
        end
      S_SET: begin
        wcnt_n = settle;
        st_n   = S_WAIT;
      end
      S_WAIT:
        if (wcnt == 0) begin
          fc_start = 1'b1;
          st_n = S_CNT;
        end else wcnt_n = wcnt - 1'b1;
      S_CNT:
        if (fc_done) begin
          nl_n = fc_count;
          st_n = S_EVAL;
        end
      default: begin  // S_EVAL
        st_n = S_SET;
        if (rc) begin  // reach: the band search where band_in cannot hold the target, else the fine search
          rc_n     = 1'b0;
          rc_out_n = rc_up ? nl < t_cur : nl > t_cur;
          ph_n     = rc_out_n ? PH_BAND : PH_FINE;
          tb_n     = rc_out_n ? 4'd8 : tb;
          tc_n     = 5'(MID);
          idx_n    = '0;
        end else case (ph)
          PH_BAND: begin
            if (better) begin best_b_n = tb; best_d_n = d_cur; end
            if (idx < 3) begin
              tb_n  = nl < t_cur ? tb + (4'd4 >> idx) : tb - (4'd4 >> idx);
              idx_n = idx + 1'b1;
            end else if (idx == 3 && tb == 4'd1 && nl > t_cur) begin
              tb_n  = 4'd0;  // below band 1: band 0 gets its own trial
              idx_n = 3'd4;
            end else begin
              ph_n  = PH_FINE;
              tb_n  = better ? tb : best_b;
              tc_n  = 5'(MID);
              idx_n = '0;
            end
          end
          PH_FINE: begin
            if (better) begin best_c_n = tc; best_d_n = d_cur; end
            c_lo_n = c_lo_e; n_lo_n = n_lo_e; c_hi_n = c_hi_e; n_hi_n = n_hi_e;
            if (idx < 4) begin
              tc_n  = nl < t_cur ? clampc(int'(tc) + (8 >> idx)) : clampc(int'(tc) - (8 >> idx));
              idx_n = idx + 1'b1;
            end else begin
              // X = 1 / K, in the divider while band k counts at its upper threshold
              dv_start  = 1'b1;
              dv_num    = x_num;
              dv_den    = dn_e;
              dj_n      = DJ_X;
              x_valid_n = 1'b0;
              k_bad_n   = dn_e == 0;
              kb_n      = tb;
              ph_n      = PH_STEP;
              ru_n      = ru && dn_e != 0 && near;
              if (ru && dn_e != 0 && near) begin  // table scaled: A then C in band k
                tc_n    = 5'(THR_HI);
                idx_n   = 3'd0;
              end else begin
                tc_n    = tb == 4'd15 ? 5'(THR_LO) : 5'(THR_HI);  // band 15 starts with C, the others A
                idx_n   = tb == 4'd15 ? 3'd1 : 3'd0;
              end
            end
          end
          default: begin  // PH_STEP: idx names the trial counted: A (k, THR_HI), C (k, THR_LO), B (k+1, L_hi),
                          // D (k-1, L_lo), E (an end band's); bands 1..14: A C B D, 0: A D B E, 15: C B E D
            case (idx)
              3'd0: begin  // A
                n_a_n = nl;
                if (kb != 4'd0 || ru) begin
                  tc_n = 5'(THR_LO); idx_n = 3'd1;
                end else if (dj == DJ_X) st_n = S_EVAL;  // S0 not known yet: wait for the division
                else begin  // band 0: D in band 0 itself
                  lh_n = clampc(THR_HI - int'(s0_c));
                  ll_n = clampc(THR_LO + int'(s0_c));
                  tc_n = clampc(THR_LO + int'(s0_c)); idx_n = 3'd3;
                end
              end
              3'd1: begin  // C
                n_c_n = nl;
                if (dj == DJ_X) st_n = S_EVAL;  // S0 not known yet: wait for the division
                else if (ru && n_a > nl && nl >= 16'd256 && n_a < 16'd2048) st_n = S_IDLE;  // table scaled: over
                else begin  // B in band k+1 (band 15: itself)
                  ru_n  = 1'b0;
                  lh_n  = clampc(THR_HI - int'(s0_c));
                  ll_n  = clampc(THR_LO + int'(s0_c));
                  tb_n  = kb == 4'd15 ? kb : kb + 1'b1;
                  tc_n  = clampc(THR_HI - int'(s0_c));
                  idx_n = 3'd2;
                end
              end
              3'd2: begin  // B
                n_b_n = nl;
                if (kb == 4'd15) begin        // E: band 14 at the upper threshold
                  tb_n = 4'd14; tc_n = 5'(THR_HI); idx_n = 3'd4;
                end else if (kb == 4'd0) begin  // E: band 1 at the lower threshold
                  tb_n = 4'd1; tc_n = 5'(THR_LO); idx_n = 3'd4;
                end else begin                // D: band k-1 at L_lo
                  tb_n = kb - 1'b1; tc_n = ll; idx_n = 3'd3;
                end
              end
              3'd3: begin  // D
                n_d_n = nl;
                if (kb == 4'd0) begin  // B: band 1 at L_hi
                  tb_n = 4'd1; tc_n = lh; idx_n = 3'd2;
                end else st_n = S_IDLE;
              end
              default: begin  // E
                n_e_n = nl;
                if (kb == 4'd15) begin  // D: band 14 at L_lo
                  tb_n = 4'd14; tc_n = ll; idx_n = 3'd3;
                end else st_n = S_IDLE;
              end
            endcase
            if (st_n == S_IDLE) begin  // counts over: report, then the two divisions
              ph_n    = PH_IDLE;
              done_n  = 1'b1;
              up_ok_n = 1'b0;
              dn_ok_n = 1'b0;
              dj_n    = DJ_UP;
              // the divider starts next cycle (the last count is registered first)
            end
          end
        endcase
      end
    endcase

    // divider jobs
    case (dj)
      DJ_X:
        if (dv_done) begin
          x_q8_n    = dv_sat;
          x_valid_n = !k_bad;  // no K from counts that did not rise: the gains stay unscaled
          dj_n      = DJ_IDLE;
        end
      DJ_UP:
        if (ru && mj != 2'd0) ;  // table scaled: the products in hand (below)
        else if (!dv_busy && !dv_done && st == S_IDLE && !done) begin
          if (ru) begin
            dv_start = 1'b1; dv_mul = 1'b1; dv_mbits = 6'd11; dv_num = 32'(gl); dv_den = 16'(sp_ac); mj_n = 2'd1;
          end else begin
            dv_start = 1'b1;
            dv_num   = 32'(m_up) * 32'(spc_up) * 32'd512 + 32'(span_up >> 1);
            dv_den   = span_up;
          end
        end else if (dv_done) begin
          step_up_n = ru ? clamps($signed(20'(dv_q19)))
                         : clamps(20'sd512 * 20'(THR_HI - int'(lh))
                                  - (d_up < 0 ? -$signed(20'(dv_q19)) : $signed(20'(dv_q19))));
          dj_n = DJ_DN;
        end
      DJ_DN:
        if (ru && mj != 2'd0) ;
        else if (!dv_busy && !dv_done && st == S_IDLE && !done) begin
          if (ru) begin
            dv_start = 1'b1; dv_mul = 1'b1; dv_mbits = 6'd11; dv_num = 32'(glc); dv_den = 16'(sp_ac); mj_n = 2'd1;
          end else begin
            dv_start = 1'b1;
            dv_num   = 32'(m_dn) * 32'(spc_dn) * 32'd512 + 32'(span_dn >> 1);
            dv_den   = span_dn;
          end
        end else if (dv_done) begin
          step_dn_n = ru ? clamps($signed(20'(dv_q19)))
                         : clamps(20'sd512 * 20'(int'(ll) - THR_LO)
                                  + (d_dn < 0 ? -$signed(20'(dv_q19)) : $signed(20'(dv_q19))));
          dj_n = DJ_IDLE; up_ok_n = 1'b1; dn_ok_n = 1'b1; st_valid_n = 1'b1;
          // g_tab: band k's A and C, counted in every search that ends here but an end band's measurement
          gs_n   = sp_ac;
          gl_n   = n_a[10:0];
          glc_n  = n_c[10:0];
          gb_n   = kb;
          g_ok_n = (ru || (kb != 4'd0 && kb != 4'd15)) && n_a > n_c && n_c >= 16'd256 && n_a < 16'd2048;
          ru_n   = 1'b0;
        end
      default: ;
    endcase

    // table scaled: the next product, then the division
    if ((dj == DJ_UP || dj == DJ_DN) && ru && mj != 2'd0 && dv_done) begin
      dv_start = 1'b1;
      case (mj)
        2'd1: begin  // the divisor; then step * gs
          g_den_n = mu_den;
          dv_mul  = 1'b1;
          dv_mbits = 6'd11;
          dv_num  = 32'(gs);
          dv_den  = 16'(dj == DJ_UP ? step_up : step_dn);
          mj_n    = 2'd2;
        end
        2'd2: begin  // times n
          dv_mul  = 1'b1;
          dv_mbits = 6'd25;
          dv_num  = 32'(mu_sg);
          dv_den  = 16'(dj == DJ_UP ? na11 : nc11);
          mj_n    = 2'd3;
        end
        default: begin  // the division, rounded
          dv_num  = {2'b00, mu_num} + 32'(g_den >> 1);
          dv_den  = g_den;
          mj_n    = 2'd0;
        end
      endcase
    end

    if (abort) begin
      st_n = S_IDLE; ph_n = PH_IDLE; dj_n = DJ_IDLE; done_n = 1'b0; st_valid_n = 1'b0; rc_n = 1'b0;
      ru_n = 1'b0; mj_n = 2'd0;
    end
  end

  always_ff @(posedge clk) begin
    if (rst) begin
      st <= S_IDLE; ph <= PH_IDLE; dj <= DJ_IDLE; idx <= '0; tb <= 4'd8; tc <= 5'(MID); wcnt <= '0;
      nl <= '0; best_b <= '0; best_c <= '0; best_d <= '0; kb <= '0; c_lo <= '0; c_hi <= '0;
      n_lo <= '0; n_hi <= '0; lh <= '0; ll <= '0; n_a <= '0; n_b <= '0; n_c <= '0; n_d <= '0; n_e <= '0;
      done <= 1'b0; x_valid <= 1'b0; x_q8 <= '0; k_bad <= 1'b0; st_valid <= 1'b0;
      step_up <= '0; step_dn <= '0; up_ok <= 1'b0; dn_ok <= 1'b0; rc <= 1'b0; rc_up <= 1'b0;
      rc_out <= 1'b0; ru <= 1'b0; g_ok <= 1'b0; gs <= '0; gl <= '0; glc <= '0; gb <= '0;
      mj <= '0; g_den <= '0;
    end else begin
      st <= st_n; ph <= ph_n; dj <= dj_n; idx <= idx_n; tb <= tb_n; tc <= tc_n; wcnt <= wcnt_n;
      nl <= nl_n; best_b <= best_b_n; best_c <= best_c_n; best_d <= best_d_n; kb <= kb_n;
      c_lo <= c_lo_n; c_hi <= c_hi_n; n_lo <= n_lo_n; n_hi <= n_hi_n; lh <= lh_n; ll <= ll_n;
      n_a <= n_a_n; n_b <= n_b_n; n_c <= n_c_n; n_d <= n_d_n; n_e <= n_e_n;
      done <= done_n; x_valid <= x_valid_n; x_q8 <= x_q8_n; k_bad <= k_bad_n; st_valid <= st_valid_n;
      step_up <= step_up_n; step_dn <= step_dn_n; up_ok <= up_ok_n; dn_ok <= dn_ok_n; rc <= rc_n;
      rc_up <= rc_up_n; rc_out <= rc_out_n; ru <= ru_n; g_ok <= g_ok_n; gs <= gs_n; gl <= gl_n;
      glc <= glc_n; gb <= gb_n; mj <= mj_n; g_den <= g_den_n;
    end
  end

  assign band       = tb;
  assign code       = tc;
  assign set        = st == S_SET;
  assign phase      = ph;
  assign busy       = st != S_IDLE || dj != DJ_IDLE;
  assign band_found = kb;
  assign code_found = best_c;
  assign reach_out  = rc_out;
endmodule
