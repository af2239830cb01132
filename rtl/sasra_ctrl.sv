`timescale 1ns / 1ps
// sasra_ctrl: the loop's logic (Sasra architecture, section Logic): seq, freq_count, band_search,
// gain_norm, pi_filter, dsm2, therm, early_capture, lock_detect and drift, in the 250 MHz reference
// domain except the counter's Gray register (cnt domain). The settings that the register block will
// hold (N, gains, windows, lock windows) are inputs until that block exists.
//
// Who drives the filter, the modulator and the band (the line values take effect at the coming edge):
//   rst                 load = 1, preload = the preset (preset = 1) or mid-code; band = band_pre or 8
//   1 reset, new N      load mid-code, band 8
//   2..4 searches       load the trial code, band = the trial band (fast on each trial)
//   entering acquire    load the found code, band = the found band (fast), restart
//   5 acquire           the filter with the gear's gains (scaled by gain_norm)
//   6 track             the filter with the tracking gains, or the run gear's once the decisions stay
//                       one-sided over run_len (run_gear, review DR-28); drift loads the hop's preload and
//                       moves the band
// Every line to the blocks (t, bt, fast, rl_en, ndiv, restart) is a register that changes just after the
// rising reference edge. While rst = 1 the DAC code (round(preload) or mid-code), the band lines, rl_en
// (0: the ring runs free while held, and realignment starts at the first edge after rst falls, as the
// loop wrapper sasra_loop_cosim does it) and ndiv (= ndiv_in) pass combinationally, so that a deck preset
// at time 0 starts from the preset's operating point.
module sasra_ctrl #(
    parameter int RAIL_LO     = 512,    // integrator rails, LSB (1.0 and 30.0 codes)
    parameter int RAIL_HI     = 15360,
    parameter int MID         = 16,     // mid-code
    parameter int THR_LO      = 3,      // hop thresholds, codes
    parameter int THR_HI      = 28,
    parameter int K_REF_Q16   = 321,    // reference gain per code (0.490 %)
    parameter int R_M1_Q16    = 4391,   // band ratio less one (6.7 %)
    parameter int FRAC_TOL    = 64,     // hop: largest preload fraction, LSB
    parameter int HOLD        = 1,      // hop: cycles of the hop
    parameter int REFINE      = 256,    // hop: cycles to the step's refinement
    parameter int RESTART_CYC = 2,      // cycles of restart
    parameter int OK_CYC      = 4096    // lock held this long clears the failure count
) (
    input  logic        clk,         // reference logic clock, 250 MHz
    input  logic        rst,         // synchronous reset, active high
    input  logic        cnt,         // ring / 4 from the divider
    input  logic        early,       // detector decision
    // bench start (preset = 1: acquire from band_pre and preload when rst falls)
    input  logic        preset,
    input  logic [3:0]  band_pre,
    input  logic [13:0] preload,
    // settings (the register block's, later)
    input  logic [4:0]  ndiv_in,     // N, 12..18
    input  logic [7:0]  alpha_trk,   // LSB of 2^-9 code at the reference gain per code
    input  logic [7:0]  beta_trk,
    input  logic [7:0]  alpha_acq,
    input  logic [7:0]  beta_acq,
    input  logic [3:0]  lw_band,     // log2 of the count windows, cycles
    input  logic [3:0]  lw_fine,
    input  logic [3:0]  lw_step,
    input  logic [7:0]  settle,      // cycles from a trial's change to its count
    input  logic [7:0]  rst_cyc,     // step 1 length
    input  logic [7:0]  acq_cyc,     // gear length
    input  logic [7:0]  run_len,     // run gear: one-sided decisions before the run gains (0: off)
    input  logic [7:0]  alpha_run,   // run gear's gains, LSB at the reference gain per code
    input  logic [7:0]  beta_run,
    input  logic [3:0]  lw_lock,     // lock window, log2 cycles
    input  logic [7:0]  lock_min,
    input  logic [3:0]  lw_loss,     // loss window, log2 cycles
    input  logic [7:0]  loss_min,
    input  logic        clr_status,  // clears the sticky loss bit
    // lines to the blocks
    output logic [30:0] t,           // DAC thermometer t0..t30
    output logic [15:1] bt,          // band loads t1..t15
    output logic        fast,        // DAC fast-settle trigger
    output logic        rl_en,       // realignment enable
    output logic [4:0]  ndiv,        // N to the divider
    output logic        restart,     // divider: hold clear, mux on the reference (no such input yet)
    output logic        hop,         // high for a hop cycle: the band line that moved is a hop's
    // status and observation
    output logic        lock,
    output logic        loss_sticky,
    output logic [7:0]  loss_cnt,
    output logic [2:0]  state,
    output logic [3:0]  band,
    output logic [13:0] i_q,
    output logic [4:0]  code,
    output logic        early_q,
    output logic        n_bad,
    output logic        k_bad,
    output logic        run_on,      // the run gear is armed
    output logic [7:0]  alpha,       // effective gains (the run's sign while the run gear is armed)
    output logic [7:0]  beta,
    output logic [17:0] x_q8,        // 1 / K, codes, Q8
    output logic [13:0] step_up,
    output logic [13:0] step_dn
);
  // ---- sequencer
  logic       bs_start, bs_from_band, bs_reach, bs_abort, bs_done, s_reset, s_search, s_load, rs_seq, rl_seq;
  logic       gear, track, lock_en, loss;
  logic [1:0] bs_phase, fails;
  logic [4:0] n_q;
  seq #(.RESTART_CYC(RESTART_CYC), .OK_CYC(OK_CYC)) u_seq (
      .clk(clk), .rst(rst), .preset(preset), .n_in(ndiv_in), .rst_cyc(rst_cyc), .acq_cyc(acq_cyc),
      .bs_start(bs_start), .bs_from_band(bs_from_band), .bs_reach(bs_reach), .bs_abort(bs_abort), .bs_done(bs_done),
      .bs_phase(bs_phase), .lock(lock), .loss(loss), .state(state), .s_reset(s_reset),
      .s_search(s_search), .s_load(s_load), .restart(rs_seq), .rl_en(rl_seq), .gear(gear),
      .track(track), .lock_en(lock_en), .n_q(n_q), .n_bad(n_bad), .fails(fails));

  // ---- counter and searches
  logic        fc_start, fc_busy, fc_done, bs_set, bs_busy, x_valid, st_valid, up_ok_m, dn_ok_m;
  logic        loss_slow, reach_out;
  logic [15:0] fc_win, fc_count;
  logic [3:0]  bs_band, band_found;
  logic [4:0]  bs_code, code_found;
  logic [13:0] st_up_m, st_dn_m;
  freq_count #(.CW(5), .NW(16)) u_fc (
      .clk(clk), .rst(rst), .cnt(cnt), .start(fc_start), .win(fc_win), .busy(fc_busy),
      .done(fc_done), .count(fc_count));
  band_search #(.MID(MID), .CODE_LO(RAIL_LO / 512), .CODE_HI(RAIL_HI / 512), .THR_LO(THR_LO),
                .THR_HI(THR_HI), .R_M1_Q16(R_M1_Q16)) u_bs (
      .clk(clk), .rst(rst), .abort(bs_abort), .start(bs_start), .from_band(bs_from_band),
      .reach(bs_reach), .reach_up(loss_slow), .band_in(band), .n(n_q), .lw_band(lw_band),
      .lw_fine(lw_fine), .lw_step(lw_step),
      .settle(settle), .fc_start(fc_start), .fc_win(fc_win), .fc_done(fc_done),
      .fc_count(fc_count), .band(bs_band), .code(bs_code), .set(bs_set), .phase(bs_phase),
      .busy(bs_busy), .done(bs_done), .band_found(band_found), .code_found(code_found),
      .x_valid(x_valid), .x_q8(x_q8), .k_bad(k_bad), .st_valid(st_valid), .step_up(st_up_m),
      .step_dn(st_dn_m), .up_ok(up_ok_m), .dn_ok(dn_ok_m), .reach_out(reach_out));

  // ---- gains (DR-13); the run gear (DR-28)
  logic [7:0] a_up, a_dn, b_up, b_dn, a_acq, b_acq;
  logic       run_en, run_up, run_dn, early_q_run;
  always_ff @(posedge clk) early_q_run <= early_q;  // the run's sign, for the read-back
  gain_norm #(.GW(8), .XW(18), .K_REF_Q16(K_REF_Q16)) u_gn_acq (
      .clk(clk), .x_valid(x_valid), .x_q8(x_q8), .alpha_in(alpha_acq), .beta_in(beta_acq),
      .alpha(a_acq), .beta(b_acq));
  run_gear u_run (
      .clk(clk), .en(run_en), .early_q(early_q), .run_len(run_len), .up_nxt(run_up), .dn_nxt(run_dn),
      .on(run_on));
  gain_run #(.GW(8), .XW(18), .K_REF_Q16(K_REF_Q16)) u_gn_trk (
      .clk(clk), .x_valid(x_valid), .x_q8(x_q8), .alpha_trk(alpha_trk), .beta_trk(beta_trk),
      .alpha_run(alpha_run), .beta_run(beta_run), .run_up(run_up), .run_dn(run_dn), .alpha_up(a_up),
      .alpha_dn(a_dn), .beta_up(b_up), .beta_dn(b_dn));
  logic [7:0] alpha_up, alpha_dn, beta_up, beta_dn;
  assign alpha_up = gear ? a_acq : a_up;
  assign alpha_dn = gear ? a_acq : a_dn;
  assign beta_up  = gear ? b_acq : b_up;
  assign beta_dn  = gear ? b_acq : b_dn;
  assign alpha    = gear ? a_acq : (run_on && early_q_run ? a_dn : a_up);
  assign beta     = gear ? b_acq : (run_on && early_q_run ? b_dn : b_up);

  // ---- drift and lock
  logic        hop_load, hop_freeze, refined;
  logic [13:0] hop_pre;
  logic [3:0]  band_hop;
  logic        up_ok, dn_ok, rail_loss;
  drift #(.THR_LO(THR_LO), .THR_HI(THR_HI), .RAIL_LO(RAIL_LO), .RAIL_HI(RAIL_HI),
          .FRAC_TOL(FRAC_TOL), .HOLD(HOLD), .REFINE(REFINE)) u_drift (
      .clk(clk), .rst(rst), .en(track), .i_q(i_q), .band(band), .st_ld(st_valid), .st_clr(bs_start),
      .st_up_in(st_up_m), .st_dn_in(st_dn_m), .up_ok_in(up_ok_m), .dn_ok_in(dn_ok_m),
      .hop_load(hop_load), .hop_pre(hop_pre), .hop_freeze(hop_freeze), .band_nxt(band_hop),
      .hop(hop), .refined(refined), .step_up(step_up), .step_dn(step_dn), .up_ok(up_ok),
      .dn_ok(dn_ok));

  early_capture u_cap (.clk(clk), .early(early), .early_q(early_q));

  assign rail_loss = (i_q == 14'(RAIL_HI) && band == 4'd15 && !early_q)
                  || (i_q == 14'(RAIL_LO) && band == 4'd0 && early_q);
  lock_detect u_lock (
      .clk(clk), .rst(rst), .en(lock_en), .early_q(early_q), .rail_loss(rail_loss),
      .lw_lock(lw_lock), .lock_min(lock_min), .lw_loss(lw_loss), .loss_min(loss_min),
      .clr_status(clr_status), .lock(lock), .loss(loss), .loss_slow(loss_slow), .loss_sticky(loss_sticky),
      .loss_cnt(loss_cnt));

  // ---- the filter's and modulator's owner
  logic        ld;
  logic [13:0] pre;
  logic [3:0]  band_nxt;
  always_comb begin
    ld = 1'b0;
    pre = hop_pre;
    band_nxt = band;
    if (rst) begin
      ld = 1'b1;
      pre = preset ? preload : 14'(MID * 512);
      band_nxt = preset ? band_pre : 4'd8;
    end else if (s_reset) begin
      ld = 1'b1;
      pre = 14'(MID * 512);
      band_nxt = 4'd8;
    end else if (s_search) begin
      ld = 1'b1;
      pre = {bs_code, 9'd0};
      band_nxt = bs_band;
    end else if (s_load) begin
      ld = 1'b1;
      pre = {code_found, 9'd0};
      band_nxt = band_found;
    end else if (track) begin
      ld = hop_load;
      band_nxt = band_hop;
    end
  end

  assign run_en = track && !ld && !hop_freeze;

  logic [13:0] y_q, y_nxt;
  pi_filter #(.GW(8), .RAIL_LO(RAIL_LO), .RAIL_HI(RAIL_HI)) u_pi (
      .clk(clk), .load(ld), .preload(pre), .freeze(hop_freeze), .early_q(early_q), .alpha_up(alpha_up),
      .alpha_dn(alpha_dn), .beta_up(beta_up), .beta_dn(beta_dn), .i_q(i_q), .y_q(y_q), .y_nxt(y_nxt));

  logic [4:0] code_q, code_nxt;
  dsm2 u_dsm (.clk(clk), .clr(ld), .freeze(hop_freeze), .x(y_nxt), .q(code_q), .q_nxt(code_nxt));

  logic [30:0] t_nxt, t_q;
  logic [15:1] bt_nxt, bt_q;
  therm u_therm (.code(code_nxt), .band(band_nxt), .t(t_nxt), .bt(bt_nxt));

  // ---- output registers
  logic fast_q, fast_nxt, rl_q, rs_q, s_load_q, s_reset_q;
  logic [4:0] ndiv_q;
  assign fast_nxt = (s_search && bs_set) || (s_load && !s_load_q) || (s_reset && !s_reset_q)
                  || hop_load;
  always_ff @(posedge clk) begin
    band      <= band_nxt;
    t_q       <= t_nxt;
    bt_q      <= bt_nxt;
    fast_q    <= !rst && fast_nxt;
    rl_q      <= rst ? 1'b0 : rl_seq;
    rs_q      <= rst ? !preset : rs_seq;
    ndiv_q    <= rst ? ndiv_in : n_q;
    s_load_q  <= s_load;
    s_reset_q <= rst || s_reset;
  end
  assign t       = rst ? t_nxt : t_q;
  assign bt      = rst ? bt_nxt : bt_q;
  assign rl_en   = rst ? 1'b0 : rl_q;
  assign ndiv    = rst ? ndiv_in : ndiv_q;
  assign restart = rst ? !preset : rs_q;
  assign fast    = !rst && fast_q;
  assign code    = rst ? code_nxt : code_q;

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = ^{y_q, fc_busy, bs_busy, refined, up_ok, dn_ok, fails, reach_out};
  /* verilator lint_on UNUSEDSIGNAL */
endmodule
