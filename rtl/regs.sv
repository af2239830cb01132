`timescale 1ns / 1ps
// regs: Sasra's register block on the simple bus (Sasra architecture, Logic; the register map is the
// datasheet's, generated from the one machine-readable map with the C header). The 250 MHz reference clock
// domain, synchronous reset (rst, active high).
//
// Bus: psel, penable, pwrite, paddr[5:0] (word address: one 16-bit register an address), pwdata[15:0],
// prdata[15:0], pready. A transfer is a setup cycle (psel, !penable) and an access cycle (psel, penable);
// pready is high in every access cycle (no wait states). A write takes effect at the rising edge that ends
// its access cycle; prdata is the addressed register while psel is high (0 otherwise, and 0 for an
// unmapped address), so it is never unknown after reset.
//
// Writes: a value outside the register's range [LO_x, HI_x] is refused (the register keeps its value,
// the sticky bit refused is set, refused_addr holds the address, nothing else changes); so is a write to a
// read-only or unmapped address. CTRL.CLR_STATUS = 1 clears the sticky bits (loss through clr_status, a
// one-cycle pulse into lock_detect; refused here). CTRL.RUN = 0 holds the loop logic in reset (run_o low),
// the reset value, so that software configures the loop before it starts.
// An accepted change of N reaches the logic's ndiv_in at once: sasra_ctrl's sequencer then clears lock,
// holds the divider clear and restarts at the band search (second review of the plan, case 5).
//
// Counters: searches started (the sequencer's state entering 2 or 3 from outside a search: 1, 5, 6 or 7)
// and band hops (rises of hop), 16 bits, saturating, cleared while the loop logic is held in reset.
module regs (
    input  logic        clk,
    input  logic        rst,
    // simple bus
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    // settings to the loop logic (sasra_ctrl)
    output logic        run_o,       // 0: the loop logic held in reset
    output logic        clr_status,  // one-cycle pulse
    output logic [4:0]  ndiv,
    output logic [7:0]  alpha_trk,
    output logic [7:0]  beta_trk,
    output logic [7:0]  alpha_acq,
    output logic [7:0]  beta_acq,
    output logic [7:0]  acq_cyc,
    output logic [3:0]  lw_band,
    output logic [3:0]  lw_fine,
    output logic [3:0]  lw_step,
    output logic [7:0]  settle,
    output logic [7:0]  rst_cyc,
    output logic [3:0]  lw_lock,
    output logic [7:0]  lock_min,
    output logic [3:0]  lw_loss,
    output logic [7:0]  loss_min,
    output logic [7:0]  run_len,
    output logic [7:0]  alpha_run,
    output logic [7:0]  beta_run,
    // status from the loop logic
    input  logic        lock,
    input  logic        loss_sticky,
    input  logic [7:0]  loss_cnt,
    input  logic [2:0]  state,
    input  logic [3:0]  band,
    input  logic [13:0] i_q,
    input  logic [4:0]  code,
    input  logic        n_bad,
    input  logic        k_bad,
    input  logic        run_on,      // the run gear is armed
    input  logic [7:0]  alpha,       // effective gains
    input  logic [7:0]  beta,
    input  logic [17:0] x_q8,
    input  logic [13:0] step_up,
    input  logic [13:0] step_dn,
    input  logic        hop
);
  // ---- the map (sw/regs.toml): address A_, reset R_, range LO_..HI_ of each register
  localparam logic [5:0]  A_ID           = 6'h00;
  localparam logic [15:0] V_ID           = 16'h5A52;
  localparam logic [5:0]  A_CTRL         = 6'h01;
  localparam logic [15:0] R_CTRL         = 16'd0;
  localparam logic [15:0] LO_CTRL        = 16'd0;
  localparam logic [15:0] HI_CTRL        = 16'd3;
  localparam logic [5:0]  A_NDIV         = 6'h02;
  localparam logic [15:0] R_NDIV         = 16'd16;
  localparam logic [15:0] LO_NDIV        = 16'd12;   // N = 12..18 (3.0 to 4.5 GHz)
  localparam logic [15:0] HI_NDIV        = 16'd18;
  localparam logic [5:0]  A_ALPHA_TRK    = 6'h03;
  localparam logic [15:0] R_ALPHA_TRK    = 16'd3;    // the model's and the loop bench's tracking gains
  localparam logic [15:0] LO_ALPHA_TRK   = 16'd1;    // zero: no loop
  localparam logic [15:0] HI_ALPHA_TRK   = 16'd64;   // 1/8 code a decision: 2.4 ps a cycle at K_REF
  localparam logic [5:0]  A_BETA_TRK     = 6'h04;
  localparam logic [15:0] R_BETA_TRK     = 16'd24;
  localparam logic [15:0] LO_BETA_TRK    = 16'd1;
  localparam logic [15:0] HI_BETA_TRK    = 16'd64;
  localparam logic [5:0]  A_ALPHA_ACQ    = 6'h05;
  localparam logic [15:0] R_ALPHA_ACQ    = 16'd16;   // the gear (Sasra architecture, Budgets)
  localparam logic [15:0] LO_ALPHA_ACQ   = 16'd1;
  localparam logic [15:0] HI_ALPHA_ACQ   = 16'd64;
  localparam logic [5:0]  A_BETA_ACQ     = 6'h06;
  localparam logic [15:0] R_BETA_ACQ     = 16'd32;
  localparam logic [15:0] LO_BETA_ACQ    = 16'd1;
  localparam logic [15:0] HI_BETA_ACQ    = 16'd64;
  localparam logic [5:0]  A_ACQ_CYC      = 6'h07;
  localparam logic [15:0] R_ACQ_CYC      = 16'd64;
  localparam logic [15:0] LO_ACQ_CYC     = 16'd0;
  localparam logic [15:0] HI_ACQ_CYC     = 16'd255;
  localparam logic [5:0]  A_LW_BAND      = 6'h08;
  localparam logic [15:0] R_LW_BAND      = 16'd5;    // 32 cycles
  localparam logic [15:0] LO_LW_BAND     = 16'd2;    // the windows the logic handles: 2^2 .. 2^12
  localparam logic [15:0] HI_LW_BAND     = 16'd12;
  localparam logic [5:0]  A_LW_FINE      = 6'h09;
  localparam logic [15:0] R_LW_FINE      = 16'd7;    // 128 cycles
  localparam logic [15:0] LO_LW_FINE     = 16'd2;
  localparam logic [15:0] HI_LW_FINE     = 16'd12;
  localparam logic [5:0]  A_LW_STEP      = 6'h0A;
  localparam logic [15:0] R_LW_STEP      = 16'd8;    // 256 cycles
  localparam logic [15:0] LO_LW_STEP     = 16'd2;
  localparam logic [15:0] HI_LW_STEP     = 16'd12;
  localparam logic [5:0]  A_SETTLE       = 6'h0B;
  localparam logic [15:0] R_SETTLE       = 16'd16;
  localparam logic [15:0] LO_SETTLE      = 16'd0;
  localparam logic [15:0] HI_SETTLE      = 16'd255;
  localparam logic [5:0]  A_RST_CYC      = 6'h0C;
  localparam logic [15:0] R_RST_CYC      = 16'd50;
  localparam logic [15:0] LO_RST_CYC     = 16'd2;    // the restart's RESTART_CYC
  localparam logic [15:0] HI_RST_CYC     = 16'd255;
  localparam logic [5:0]  A_LW_LOCK      = 6'h0D;
  localparam logic [15:0] R_LW_LOCK      = 16'd6;    // 64 cycles, both decisions at least 16 times
  localparam logic [15:0] LO_LW_LOCK     = 16'd2;
  localparam logic [15:0] HI_LW_LOCK     = 16'd12;
  localparam logic [5:0]  A_LOCK_MIN     = 6'h0E;
  localparam logic [15:0] R_LOCK_MIN     = 16'd16;
  localparam logic [15:0] LO_LOCK_MIN    = 16'd1;
  localparam logic [15:0] HI_LOCK_MIN    = 16'd255;
  localparam logic [5:0]  A_LW_LOSS      = 6'h0F;
  localparam logic [15:0] R_LW_LOSS      = 16'd8;    // 256 cycles, one decision fewer than 16 times
  localparam logic [15:0] LO_LW_LOSS     = 16'd2;
  localparam logic [15:0] HI_LW_LOSS     = 16'd12;
  localparam logic [5:0]  A_LOSS_MIN     = 6'h10;
  localparam logic [15:0] R_LOSS_MIN     = 16'd16;
  localparam logic [15:0] LO_LOSS_MIN    = 16'd1;
  localparam logic [15:0] HI_LOSS_MIN    = 16'd255;
  localparam logic [5:0]  A_RUN_LEN      = 6'h11;
  localparam logic [15:0] R_RUN_LEN      = 16'd96;   // the run gear (review DR-28); 0: off
  localparam logic [15:0] LO_RUN_LEN     = 16'd0;
  localparam logic [15:0] HI_RUN_LEN     = 16'd255;
  localparam logic [5:0]  A_ALPHA_RUN    = 6'h12;
  localparam logic [15:0] R_ALPHA_RUN    = 16'd16;
  localparam logic [15:0] LO_ALPHA_RUN   = 16'd1;
  localparam logic [15:0] HI_ALPHA_RUN   = 16'd64;
  localparam logic [5:0]  A_BETA_RUN     = 6'h13;
  localparam logic [15:0] R_BETA_RUN     = 16'd32;
  localparam logic [15:0] LO_BETA_RUN    = 16'd1;
  localparam logic [15:0] HI_BETA_RUN    = 16'd64;
  localparam logic [5:0]  A_STATUS       = 6'h20;
  localparam logic [5:0]  A_LOSS_CNT     = 6'h21;
  localparam logic [5:0]  A_INTEG        = 6'h22;
  localparam logic [5:0]  A_CODE         = 6'h23;
  localparam logic [5:0]  A_ALPHA_EFF    = 6'h24;
  localparam logic [5:0]  A_BETA_EFF     = 6'h25;
  localparam logic [5:0]  A_STEP_UP      = 6'h26;
  localparam logic [5:0]  A_STEP_DN      = 6'h27;
  localparam logic [5:0]  A_SEARCH_CNT   = 6'h28;
  localparam logic [5:0]  A_HOP_CNT      = 6'h29;
  localparam logic [5:0]  A_KINV         = 6'h2A;
  localparam logic [5:0]  A_REFUSED_ADDR = 6'h2B;

  function automatic logic inr(input logic [15:0] v, input logic [15:0] lo, input logic [15:0] hi);
    return v >= lo && v <= hi;
  endfunction

  // ---- writes
  logic        wr, ok;
  logic        refused, search_in, hop_q;
  logic [5:0]  refused_addr;
  logic [2:0]  state_q;
  logic [15:0] search_cnt, hop_cnt;

  assign pready = psel && penable;
  assign wr     = psel && penable && pwrite;

  always_comb begin  // the written value within its register's range (read-only and unmapped: never)
    case (paddr)
      A_CTRL:      ok = inr(pwdata, LO_CTRL, HI_CTRL);
      A_NDIV:      ok = inr(pwdata, LO_NDIV, HI_NDIV);
      A_ALPHA_TRK: ok = inr(pwdata, LO_ALPHA_TRK, HI_ALPHA_TRK);
      A_BETA_TRK:  ok = inr(pwdata, LO_BETA_TRK, HI_BETA_TRK);
      A_ALPHA_ACQ: ok = inr(pwdata, LO_ALPHA_ACQ, HI_ALPHA_ACQ);
      A_BETA_ACQ:  ok = inr(pwdata, LO_BETA_ACQ, HI_BETA_ACQ);
      A_ACQ_CYC:   ok = inr(pwdata, LO_ACQ_CYC, HI_ACQ_CYC);
      A_LW_BAND:   ok = inr(pwdata, LO_LW_BAND, HI_LW_BAND);
      A_LW_FINE:   ok = inr(pwdata, LO_LW_FINE, HI_LW_FINE);
      A_LW_STEP:   ok = inr(pwdata, LO_LW_STEP, HI_LW_STEP);
      A_SETTLE:    ok = inr(pwdata, LO_SETTLE, HI_SETTLE);
      A_RST_CYC:   ok = inr(pwdata, LO_RST_CYC, HI_RST_CYC);
      A_LW_LOCK:   ok = inr(pwdata, LO_LW_LOCK, HI_LW_LOCK);
      A_LOCK_MIN:  ok = inr(pwdata, LO_LOCK_MIN, HI_LOCK_MIN);
      A_LW_LOSS:   ok = inr(pwdata, LO_LW_LOSS, HI_LW_LOSS);
      A_LOSS_MIN:  ok = inr(pwdata, LO_LOSS_MIN, HI_LOSS_MIN);
      A_RUN_LEN:   ok = inr(pwdata, LO_RUN_LEN, HI_RUN_LEN);
      A_ALPHA_RUN: ok = inr(pwdata, LO_ALPHA_RUN, HI_ALPHA_RUN);
      A_BETA_RUN:  ok = inr(pwdata, LO_BETA_RUN, HI_BETA_RUN);
      default:     ok = 1'b0;
    endcase
  end

  always_ff @(posedge clk) begin
    if (rst) begin
      run_o        <= R_CTRL[0];
      clr_status   <= 1'b0;
      ndiv         <= R_NDIV[4:0];
      alpha_trk    <= R_ALPHA_TRK[7:0];
      beta_trk     <= R_BETA_TRK[7:0];
      alpha_acq    <= R_ALPHA_ACQ[7:0];
      beta_acq     <= R_BETA_ACQ[7:0];
      acq_cyc      <= R_ACQ_CYC[7:0];
      lw_band      <= R_LW_BAND[3:0];
      lw_fine      <= R_LW_FINE[3:0];
      lw_step      <= R_LW_STEP[3:0];
      settle       <= R_SETTLE[7:0];
      rst_cyc      <= R_RST_CYC[7:0];
      lw_lock      <= R_LW_LOCK[3:0];
      lock_min     <= R_LOCK_MIN[7:0];
      lw_loss      <= R_LW_LOSS[3:0];
      loss_min     <= R_LOSS_MIN[7:0];
      run_len      <= R_RUN_LEN[7:0];
      alpha_run    <= R_ALPHA_RUN[7:0];
      beta_run     <= R_BETA_RUN[7:0];
      refused      <= 1'b0;
      refused_addr <= '0;
    end else begin
      clr_status <= wr && ok && paddr == A_CTRL && pwdata[1];
      if (wr && ok && paddr == A_CTRL && pwdata[1]) refused <= 1'b0;
      if (wr && !ok) begin
        refused      <= 1'b1;
        refused_addr <= paddr;
      end
      if (wr && ok) begin
        case (paddr)
          A_CTRL:      run_o     <= pwdata[0];
          A_NDIV:      ndiv      <= pwdata[4:0];
          A_ALPHA_TRK: alpha_trk <= pwdata[7:0];
          A_BETA_TRK:  beta_trk  <= pwdata[7:0];
          A_ALPHA_ACQ: alpha_acq <= pwdata[7:0];
          A_BETA_ACQ:  beta_acq  <= pwdata[7:0];
          A_ACQ_CYC:   acq_cyc   <= pwdata[7:0];
          A_LW_BAND:   lw_band   <= pwdata[3:0];
          A_LW_FINE:   lw_fine   <= pwdata[3:0];
          A_LW_STEP:   lw_step   <= pwdata[3:0];
          A_SETTLE:    settle    <= pwdata[7:0];
          A_RST_CYC:   rst_cyc   <= pwdata[7:0];
          A_LW_LOCK:   lw_lock   <= pwdata[3:0];
          A_LOCK_MIN:  lock_min  <= pwdata[7:0];
          A_LW_LOSS:   lw_loss   <= pwdata[3:0];
          A_LOSS_MIN:  loss_min  <= pwdata[7:0];
          A_RUN_LEN:   run_len   <= pwdata[7:0];
          A_ALPHA_RUN: alpha_run <= pwdata[7:0];
          A_BETA_RUN:  beta_run  <= pwdata[7:0];
          default: ;
        endcase
      end
    end
  end

  // ---- counters (cleared while the loop logic is held in reset)
  assign search_in = (state == 3'd2 || state == 3'd3)
                  && !(state_q == 3'd2 || state_q == 3'd3 || state_q == 3'd4);
  always_ff @(posedge clk) begin
    if (rst || !run_o) begin
      state_q    <= 3'd0;
      hop_q      <= 1'b0;
      search_cnt <= '0;
      hop_cnt    <= '0;
    end else begin
      state_q <= state;
      hop_q   <= hop;
      if (search_in && search_cnt != 16'hFFFF) search_cnt <= search_cnt + 1'b1;
      if (hop && !hop_q && hop_cnt != 16'hFFFF) hop_cnt <= hop_cnt + 1'b1;
    end
  end

  // ---- reads
  logic [15:0] rd, kinv;
  assign kinv = x_q8[17:2];
  always_comb begin
    case (paddr)
      A_ID:           rd = V_ID;
      A_CTRL:         rd = {15'd0, run_o};
      A_NDIV:         rd = {11'd0, ndiv};
      A_ALPHA_TRK:    rd = {8'd0, alpha_trk};
      A_BETA_TRK:     rd = {8'd0, beta_trk};
      A_ALPHA_ACQ:    rd = {8'd0, alpha_acq};
      A_BETA_ACQ:     rd = {8'd0, beta_acq};
      A_ACQ_CYC:      rd = {8'd0, acq_cyc};
      A_LW_BAND:      rd = {12'd0, lw_band};
      A_LW_FINE:      rd = {12'd0, lw_fine};
      A_LW_STEP:      rd = {12'd0, lw_step};
      A_SETTLE:       rd = {8'd0, settle};
      A_RST_CYC:      rd = {8'd0, rst_cyc};
      A_LW_LOCK:      rd = {12'd0, lw_lock};
      A_LOCK_MIN:     rd = {8'd0, lock_min};
      A_LW_LOSS:      rd = {12'd0, lw_loss};
      A_LOSS_MIN:     rd = {8'd0, loss_min};
      A_RUN_LEN:      rd = {8'd0, run_len};
      A_ALPHA_RUN:    rd = {8'd0, alpha_run};
      A_BETA_RUN:     rd = {8'd0, beta_run};
      A_STATUS:       rd = {band, 1'b0, state, 1'b0, run_on, run_o, k_bad, n_bad, refused, loss_sticky, lock};
      A_LOSS_CNT:     rd = {8'd0, loss_cnt};
      A_INTEG:        rd = {2'd0, i_q};
      A_CODE:         rd = {11'd0, code};
      A_ALPHA_EFF:    rd = {8'd0, alpha};
      A_BETA_EFF:     rd = {8'd0, beta};
      A_STEP_UP:      rd = {2'd0, step_up};
      A_STEP_DN:      rd = {2'd0, step_dn};
      A_SEARCH_CNT:   rd = search_cnt;
      A_HOP_CNT:      rd = hop_cnt;
      A_KINV:         rd = kinv;
      A_REFUSED_ADDR: rd = {10'd0, refused_addr};
      default:        rd = 16'd0;
    endcase
  end
  assign prdata = psel ? rd : 16'd0;

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = ^{x_q8[1:0]};
  /* verilator lint_on UNUSEDSIGNAL */
endmodule
