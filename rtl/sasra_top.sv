`timescale 1ns / 1ps
// sasra_top: the product's logic (Sasra architecture, Logic): the register block regs on the simple bus and
// the loop logic sasra_ctrl, in the 250 MHz reference clock domain (the frequency counter's Gray register in
// the cnt domain). The settings come from the registers; the loop logic is held in reset while rst is high
// or CTRL.RUN is 0. The bench start (preset) is not a product input: preset = 0, so every start is the cold
// start (reset, band search, fine search, step measurement, acquire, track).
module sasra_top (
    input  logic        clk,       // reference logic clock, 250 MHz
    input  logic        rst,       // synchronous reset, active high (registers and loop logic)
    input  logic        cnt,       // ring / 4 from the divider
    input  logic        early,     // detector decision
    // simple bus
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    // lines to the blocks
    output logic [30:0] t,         // DAC thermometer t0..t30
    output logic [15:1] bt,        // band loads t1..t15
    output logic        fast,      // DAC fast-settle trigger
    output logic        rl_en,     // realignment enable
    output logic [4:0]  ndiv,      // N to the divider
    output logic        restart,   // divider: hold clear, mux on the reference
    // observation (the status registers carry the same)
    output logic        hop,
    output logic        lock,
    output logic        loss_sticky,
    output logic [7:0]  loss_cnt,
    output logic [2:0]  state,
    output logic [3:0]  band,
    output logic [13:0] i_q,
    output logic [4:0]  code,
    output logic        early_q,
    output logic        n_bad
);
  logic        run, clr_status, k_bad, run_on;
  logic [4:0]  ndiv_set;
  logic [7:0]  alpha_trk, beta_trk, alpha_acq, beta_acq, acq_cyc, settle, rst_cyc, lock_min, loss_min;
  logic [7:0]  run_len, alpha_run, beta_run;
  logic [3:0]  lw_band, lw_fine, lw_step, lw_lock, lw_loss;
  logic [7:0]  alpha, beta;
  logic [17:0] x_q8;
  logic [13:0] step_up, step_dn;

  regs u_regs (
      .clk(clk), .rst(rst), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
      .pwdata(pwdata), .prdata(prdata), .pready(pready), .run_o(run), .clr_status(clr_status),
      .ndiv(ndiv_set), .alpha_trk(alpha_trk), .beta_trk(beta_trk), .alpha_acq(alpha_acq),
      .beta_acq(beta_acq), .acq_cyc(acq_cyc), .lw_band(lw_band), .lw_fine(lw_fine), .lw_step(lw_step),
      .settle(settle), .rst_cyc(rst_cyc), .lw_lock(lw_lock), .lock_min(lock_min), .lw_loss(lw_loss),
      .loss_min(loss_min), .run_len(run_len), .alpha_run(alpha_run), .beta_run(beta_run), .lock(lock),
      .loss_sticky(loss_sticky), .loss_cnt(loss_cnt), .state(state),
      .band(band), .i_q(i_q), .code(code), .n_bad(n_bad), .k_bad(k_bad), .run_on(run_on), .alpha(alpha),
      .beta(beta), .x_q8(x_q8), .step_up(step_up), .step_dn(step_dn), .hop(hop));

  sasra_ctrl u_ctrl (
      .clk(clk), .rst(rst || !run), .cnt(cnt), .early(early), .preset(1'b0), .band_pre(4'd8),
      .preload(14'd8192), .ndiv_in(ndiv_set), .alpha_trk(alpha_trk), .beta_trk(beta_trk),
      .alpha_acq(alpha_acq), .beta_acq(beta_acq), .lw_band(lw_band), .lw_fine(lw_fine),
      .lw_step(lw_step), .settle(settle), .rst_cyc(rst_cyc), .acq_cyc(acq_cyc), .run_len(run_len),
      .alpha_run(alpha_run), .beta_run(beta_run), .lw_lock(lw_lock),
      .lock_min(lock_min), .lw_loss(lw_loss), .loss_min(loss_min), .clr_status(clr_status), .t(t),
      .bt(bt), .fast(fast), .rl_en(rl_en), .ndiv(ndiv), .restart(restart), .hop(hop), .lock(lock),
      .loss_sticky(loss_sticky), .loss_cnt(loss_cnt), .state(state), .band(band), .i_q(i_q),
      .code(code), .early_q(early_q), .n_bad(n_bad), .k_bad(k_bad), .run_on(run_on), .alpha(alpha), .beta(beta),
      .x_q8(x_q8), .step_up(step_up), .step_dn(step_dn));
endmodule
