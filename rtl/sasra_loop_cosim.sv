`timescale 1ns / 1ps
// sasra_loop_cosim: the loop's logic as one d_cosim instance for ngspice (Sasra block interfaces,
// section The logic through d_cosim): early_capture -> pi_filter -> dsm2 -> therm.
//
// d_cosim (built by `ngspice vlnggen`, Verilator) takes one input vector; its output shim handles
// ports of at most 32 bits, so the 73-bit output vector dout is carried by three ports declared from
// the top down. d_cosim lists each port from its most significant bit, so the instance's node lists
// run din[27] .. din[0] and dout[72] .. dout[0], exactly as one 73-bit vector would.
//
//   din  0 clk | 1 early | 2 rst | 3 acq | 4 rl_en | 8:5 band | 13:9 ndiv | 27:14 preload
//   dout 30:0 t0..t30 | 45:31 band t1..t15 | 46 rl_en | 51:47 ndiv | 52 fast | 66:53 I | 67 early_q
//        | 72:68 code
//
// early is captured on the falling edge of clk; the filter and the modulator update on the rising
// edge and every output except early_q is a register that changes just after it. While rst = 1 the
// integrator and y hold the (clamped) preload, the modulator's residues are cleared, and the DAC code
// round(preload), the band lines, rl_en and ndiv pass to the outputs combinationally, so that they hold
// from time 0; otherwise rl_en, ndiv and the band lines are registered copies of their inputs.
module sasra_loop_cosim #(
    parameter int ALPHA_TRK = 2,     // tracking gains, LSB of 2^-9 code
    parameter int BETA_TRK  = 14,
    parameter int ALPHA_ACQ = 16,    // acquisition (gear) gains
    parameter int BETA_ACQ  = 32,
    parameter int RUN_LEN   = 96,    // run gear (register block's reset values), unscaled; 0: off
    parameter int ALPHA_RUN = 16,
    parameter int BETA_RUN  = 32,
    parameter int RAIL_LO   = 512,   // integrator and y rails, LSB (1.0 and 30.0 codes)
    parameter int RAIL_HI   = 15360
) (
    input  logic [27:0] din,
    output logic [24:0] dout_hi,   // dout[72:48]
    output logic [23:0] dout_mid,  // dout[47:24]
    output logic [23:0] dout_lo    // dout[23:0]
);
  logic        clk, early, rst, acq, rl_en;
  logic [3:0]  band;
  logic [4:0]  ndiv;
  logic [13:0] preload;
  assign {preload, ndiv, band, rl_en, acq, rst, early, clk} = din;

  logic        early_q;
  logic [13:0] i_q, y_q, y_nxt;
  logic [4:0]  code, code_nxt;
  logic [30:0] t_nxt, t_q;
  logic [15:1] bt_nxt, bt_q;
  logic        rl_en_q;
  logic [4:0]  ndiv_q;
  logic [7:0]  a_up, a_dn, b_up, b_dn, alpha_up, alpha_dn, beta_up, beta_dn;
  logic        run_up, run_dn;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        run_on;
  /* verilator lint_on UNUSEDSIGNAL */

  run_gear u_run (
      .clk    (clk),
      .en     (!rst && !acq),
      .early_q(early_q),
      .run_len(8'(RUN_LEN)),
      .up_nxt (run_up),
      .dn_nxt (run_dn),
      .on     (run_on)
  );
  always_ff @(posedge clk) begin  // the gains registered by sign (as gain_run)
    a_up <= run_up ? 8'(ALPHA_RUN) : 8'(ALPHA_TRK);
    a_dn <= run_dn ? 8'(ALPHA_RUN) : 8'(ALPHA_TRK);
    b_up <= run_up ? 8'(BETA_RUN) : 8'(BETA_TRK);
    b_dn <= run_dn ? 8'(BETA_RUN) : 8'(BETA_TRK);
  end
  assign alpha_up = acq ? 8'(ALPHA_ACQ) : a_up;
  assign alpha_dn = acq ? 8'(ALPHA_ACQ) : a_dn;
  assign beta_up  = acq ? 8'(BETA_ACQ) : b_up;
  assign beta_dn  = acq ? 8'(BETA_ACQ) : b_dn;

  early_capture u_cap (
      .clk    (clk),
      .early  (early),
      .early_q(early_q)
  );

  pi_filter #(
      .GW     (8),
      .RAIL_LO(RAIL_LO),
      .RAIL_HI(RAIL_HI)
  ) u_pi (
      .clk    (clk),
      .load   (rst),
      .preload(preload),
      .freeze (1'b0),
      .early_q(early_q),
      .alpha_up(alpha_up),
      .alpha_dn(alpha_dn),
      .beta_up(beta_up),
      .beta_dn(beta_dn),
      .i_q    (i_q),
      .y_q    (y_q),
      .y_nxt  (y_nxt)
  );

  dsm2 u_dsm (
      .clk   (clk),
      .clr   (rst),
      .freeze(1'b0),
      .x     (y_nxt),
      .q     (code),
      .q_nxt (code_nxt)
  );

  therm u_therm (
      .code(code_nxt),
      .band(band),
      .t   (t_nxt),
      .bt  (bt_nxt)
  );

  always_ff @(posedge clk) begin
    t_q     <= t_nxt;
    bt_q    <= bt_nxt;
    rl_en_q <= rl_en;
    ndiv_q  <= ndiv;
  end

  // While rst is high the DAC code (round(preload)), the band lines, rl_en and ndiv reach the outputs
  // at once, not one clock later: a deck preset at time 0 then starts from the preset's operating point
  // (the DAC's RC poles settle for tens of cycles from any other code).
  logic [30:0] t_out;
  logic [15:1] bt_out;
  logic        rl_en_out;
  logic [4:0]  ndiv_out, code_out;
  assign t_out     = rst ? t_nxt : t_q;
  assign bt_out    = rst ? bt_nxt : bt_q;
  assign rl_en_out = rst ? rl_en : rl_en_q;
  assign ndiv_out  = rst ? ndiv : ndiv_q;
  assign code_out  = rst ? code_nxt : code;

  logic [72:0] dout;
  assign dout = {code_out, early_q, i_q, 1'b0, ndiv_out, rl_en_out, bt_out, t_out};
  assign {dout_hi, dout_mid, dout_lo} = dout;

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_y;
  assign unused_y = ^y_q;  // y is observed through the code only
  /* verilator lint_on UNUSEDSIGNAL */
endmodule
