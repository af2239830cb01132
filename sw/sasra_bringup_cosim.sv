`timescale 1ns / 1ps
// sasra_bringup_cosim: the product's logic sasra_top (regs + sasra_ctrl) with the C bring-up code's bus
// master (bus_master, DPI) as one d_cosim instance for the model (bench bringup). One input vector and one
// output vector; vlnggen's shim takes ports of at most 32 bits, so dout (97 bits) is four ports declared
// from the top down: the instance's node lists run din[3] .. din[0] and dout[96] .. dout[0].
//
//   din  0 clk | 1 early | 2 cnt | 3 rst (the bus's reset: registers, loop logic and the C code's master)
//   dout 30:0 t0..t30 | 45:31 band t1..t15 | 46 rl_en | 51:47 ndiv | 52 fast | 66:53 I | 67 early_q
//        | 72:68 code | 73 restart | 74 hop | 75 lock | 76 loss (sticky) | 84:77 loss count
//        | 87:85 state | 91:88 band | 92 n_bad | 96:93 the C code's phase
// dout[92:0] is sasra_ctrl_cosim's map, so that the model takes either wrapper's lines by the same names.
module sasra_bringup_cosim (
    input  logic [3:0]  din,
    output logic [24:0] dout_3,    // dout[96:72]
    output logic [23:0] dout_2,    // dout[71:48]
    output logic [23:0] dout_1,    // dout[47:24]
    output logic [23:0] dout_0     // dout[23:0]
);
  logic clk, early, cnt, rst;
  assign {rst, cnt, early, clk} = din;

  logic        psel, penable, pwrite, pready;
  logic [5:0]  paddr;
  logic [15:0] pwdata, prdata;
  logic [3:0]  phase;
  bus_master u_master (
      .clk(clk), .rst(rst), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
      .pwdata(pwdata), .prdata(prdata), .pready(pready), .phase(phase));

  logic [30:0] t;
  logic [15:1] bt;
  logic        fast, rl_en, restart, hop, lock, loss_sticky, early_q, n_bad;
  logic [4:0]  ndiv, code;
  logic [7:0]  loss_cnt;
  logic [2:0]  state;
  logic [3:0]  band;
  logic [13:0] i_q;
  sasra_top u_top (
      .clk(clk), .rst(rst), .cnt(cnt), .early(early), .psel(psel), .penable(penable), .pwrite(pwrite),
      .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .t(t), .bt(bt), .fast(fast),
      .rl_en(rl_en), .ndiv(ndiv), .restart(restart), .hop(hop), .lock(lock), .loss_sticky(loss_sticky),
      .loss_cnt(loss_cnt), .state(state), .band(band), .i_q(i_q), .code(code), .early_q(early_q),
      .n_bad(n_bad));

  logic [96:0] dout;
  assign dout = {phase, n_bad, band, state, loss_cnt, loss_sticky, lock, hop, restart, code, early_q, i_q,
                 fast, ndiv, rl_en, bt, t};
  assign {dout_3, dout_2, dout_1, dout_0} = dout;
endmodule
