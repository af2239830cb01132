`timescale 1ns / 1ps
// sasra_ctrl_cosim: the whole loop logic (sasra_ctrl) as one d_cosim instance for ngspice (Sasra block
// interfaces, section The logic through d_cosim). One input vector and one output vector; vlnggen's shim
// takes ports of at most 32 bits, so din (69 bits) is three ports and dout (93 bits) four, declared from
// the top down: the instance's node lists run din[68] .. din[0] and dout[92] .. dout[0], as one vector.
//
//   din  0 clk | 1 early | 2 cnt | 3 rst | 4 preset | 5 clr_status | 10:6 ndiv | 14:11 band_pre
//        | 28:15 preload | 36:29 alpha_trk | 44:37 beta_trk | 52:45 alpha_acq | 60:53 beta_acq
//        | 68:61 acq_cyc
//   dout 30:0 t0..t30 | 45:31 band t1..t15 | 46 rl_en | 51:47 ndiv | 52 fast | 66:53 I | 67 early_q
//        | 72:68 code | 73 restart | 74 hop | 75 lock | 76 loss (sticky) | 84:77 loss count
//        | 87:85 state | 91:88 band | 92 n_bad
// dout[72:0] is the loop wrapper sasra_loop_cosim's map. The count windows, the settle, the reset length,
// the lock windows and the run gear are parameters here (the register block's reset values by default).
module sasra_ctrl_cosim #(
    parameter int LW_BAND  = 5,    // 32-cycle band counts
    parameter int LW_FINE  = 7,    // 128-cycle fine counts
    parameter int LW_STEP  = 8,    // 256-cycle step counts
    parameter int SETTLE   = 16,
    parameter int RST_CYC  = 50,
    parameter int LW_LOCK  = 6,    // lock: both decisions at least 16 times in 64 cycles
    parameter int LOCK_MIN = 16,
    parameter int LW_LOSS  = 8,    // loss: one decision fewer than 16 times in 256 cycles
    parameter int LOSS_MIN = 16,
    parameter int RUN_LEN   = 96,  // run gear: 96 one-sided decisions (0: off)
    parameter int ALPHA_RUN = 16,  // its gains, at the reference gain per code
    parameter int BETA_RUN  = 32
) (
    input  logic [22:0] din_hi,    // din[68:46]
    input  logic [22:0] din_mid,   // din[45:23]
    input  logic [22:0] din_lo,    // din[22:0]
    output logic [20:0] dout_3,    // dout[92:72]
    output logic [23:0] dout_2,    // dout[71:48]
    output logic [23:0] dout_1,    // dout[47:24]
    output logic [23:0] dout_0     // dout[23:0]
);
  logic [68:0] din;
  assign din = {din_hi, din_mid, din_lo};
  logic        clk, early, cnt, rst, preset, clr_status;
  logic [4:0]  ndiv_in;
  logic [3:0]  band_pre;
  logic [13:0] preload;
  logic [7:0]  alpha_trk, beta_trk, alpha_acq, beta_acq, acq_cyc;
  assign {acq_cyc, beta_acq, alpha_acq, beta_trk, alpha_trk, preload, band_pre, ndiv_in, clr_status,
          preset, rst, cnt, early, clk} = din;

  logic [30:0] t;
  logic [15:1] bt;
  logic        fast, rl_en, restart, hop, lock, loss_sticky, early_q, n_bad;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        run_on;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0]  ndiv, code;
  logic [7:0]  loss_cnt;
  logic [2:0]  state;
  logic [3:0]  band;
  logic [13:0] i_q;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        k_bad;
  logic [7:0]  alpha, beta;
  logic [17:0] x_q8;
  logic [13:0] step_up, step_dn;
  /* verilator lint_on UNUSEDSIGNAL */

  sasra_ctrl u_ctrl (
      .clk(clk), .rst(rst), .cnt(cnt), .early(early), .preset(preset), .band_pre(band_pre),
      .preload(preload), .ndiv_in(ndiv_in), .alpha_trk(alpha_trk), .beta_trk(beta_trk),
      .alpha_acq(alpha_acq), .beta_acq(beta_acq), .lw_band(4'(LW_BAND)), .lw_fine(4'(LW_FINE)),
      .lw_step(4'(LW_STEP)), .settle(8'(SETTLE)), .rst_cyc(8'(RST_CYC)), .acq_cyc(acq_cyc),
      .run_len(8'(RUN_LEN)), .alpha_run(8'(ALPHA_RUN)), .beta_run(8'(BETA_RUN)), .lw_lock(4'(LW_LOCK)), .lock_min(8'(LOCK_MIN)), .lw_loss(4'(LW_LOSS)), .loss_min(8'(LOSS_MIN)),
      .clr_status(clr_status), .t(t), .bt(bt), .fast(fast), .rl_en(rl_en), .ndiv(ndiv),
      .restart(restart), .hop(hop), .lock(lock), .loss_sticky(loss_sticky), .loss_cnt(loss_cnt),
      .state(state), .band(band), .i_q(i_q), .code(code), .early_q(early_q), .n_bad(n_bad),
      .run_on(run_on), .k_bad(k_bad), .alpha(alpha), .beta(beta), .x_q8(x_q8), .step_up(step_up), .step_dn(step_dn));

  logic [92:0] dout;
  assign dout = {n_bad, band, state, loss_cnt, loss_sticky, lock, hop, restart, code, early_q, i_q, fast,
                 ndiv, rl_en, bt, t};
  assign {dout_3, dout_2, dout_1, dout_0} = dout;
endmodule
