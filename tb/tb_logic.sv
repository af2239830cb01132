`timescale 1ns / 1ps
// RTL bench of the loop logic: pi_filter, dsm2, therm, early_capture and the d_cosim wrapper
// sasra_loop_cosim. Known-answer cases, exhaustive decoders, the modulator's mean, noise shaping and
// range, and the capture latency. Each failed case prints one line on stderr; notes (the observed
// excursion) go to stderr too; the only stdout line is the last: "failures = N".
// Icarus Verilog 13, -g2012. Fixed seed (xorshift32), lengths by cycle count.
module tb_logic;
  localparam int LO = 512;    // rails of the filter, LSB (1.0 and 30.0 codes)
  localparam int HI = 15360;
  logic [31:0] rng = 32'h2545_F491;   // this bench's fixed seed
  `include "tb_check.svh"

  // ---------------------------------------------------------------- pi_filter alone
  logic pf_clk = 0, pf_load = 0, pf_frz = 0, pf_eq = 0;
  logic [13:0] pf_pre = 0;
  logic [7:0] pf_a = 2, pf_b = 14;
  logic [13:0] pf_i, pf_y, pf_yn;

  pi_filter #(.GW(8), .RAIL_LO(LO), .RAIL_HI(HI)) u_pf (
      .clk(pf_clk), .load(pf_load), .preload(pf_pre), .freeze(pf_frz), .early_q(pf_eq),
      .alpha_up(pf_a), .alpha_dn(pf_a), .beta_up(pf_b), .beta_dn(pf_b), .i_q(pf_i), .y_q(pf_y),
      .y_nxt(pf_yn));

  task pf_tick();
    #1 pf_clk = 1;
    #1 pf_clk = 0;
  endtask

  task automatic pf_load_val(input int v);
    pf_load = 1;
    pf_pre = 14'(v);
    pf_tick();
    pf_load = 0;
  endtask

  task automatic pf_expect(input string name, input int i_exp, input int y_exp);
    check(pf_i == i_exp && pf_y == y_exp, name,
          $sformatf("I = %0d, y = %0d; expected I = %0d, y = %0d", pf_i, pf_y, i_exp, y_exp));
  endtask

  function automatic int sat(input int v);
    return v < LO ? LO : (v > HI ? HI : v);
  endfunction

  task automatic test_pi_filter();
    int ri, ry, e, a, b, ok, n;
    // integrator step by alpha and proportional step by beta, both signs, both gain pairs
    pf_frz = 0;
    pf_a = 2; pf_b = 14;
    pf_load_val(5120);
    pf_expect("pi load 10.0", 5120, 5120);
    pf_eq = 0; pf_tick(); pf_expect("pi late step alpha=2 beta=14", 5122, 5136);
    pf_tick();            pf_expect("pi late second step", 5124, 5138);
    pf_eq = 1; pf_tick(); pf_expect("pi early step alpha=2 beta=14", 5122, 5108);
    pf_tick();            pf_expect("pi early second step", 5120, 5106);
    pf_a = 16; pf_b = 32;
    pf_load_val(5120);
    pf_eq = 0; pf_tick(); pf_expect("pi late step alpha=16 beta=32", 5136, 5168);
    pf_eq = 1; pf_tick(); pf_expect("pi early step alpha=16 beta=32", 5120, 5088);
    // saturation at the upper rail (I and y), then leaving it
    pf_load_val(15350);
    pf_eq = 0; pf_tick(); pf_expect("pi upper rail I and y", HI, HI);
    pf_tick();            pf_expect("pi upper rail holds", HI, HI);
    pf_eq = 1; pf_tick(); pf_expect("pi leaves upper rail", HI - 16, HI - 48);
    pf_a = 2; pf_b = 32;
    pf_load_val(15340);
    pf_eq = 0; pf_tick(); pf_expect("pi upper rail y only", 15342, HI);
    // saturation at the lower rail
    pf_a = 16; pf_b = 32;
    pf_load_val(520);
    pf_eq = 1; pf_tick(); pf_expect("pi lower rail I and y", LO, LO);
    pf_tick();            pf_expect("pi lower rail holds", LO, LO);
    pf_eq = 0; pf_tick(); pf_expect("pi leaves lower rail", LO + 16, LO + 48);
    pf_a = 2; pf_b = 32;
    pf_load_val(530);
    pf_eq = 1; pf_tick(); pf_expect("pi lower rail y only", 528, LO);
    // preload outside the rails is clamped
    pf_load_val(0);     pf_expect("pi preload 0 clamps", LO, LO);
    pf_load_val(16383); pf_expect("pi preload 16383 clamps", HI, HI);
    // freeze holds I and y whatever the decision; load wins over freeze
    pf_a = 2; pf_b = 14;
    pf_load_val(5000);
    pf_eq = 0; pf_tick(); pf_expect("pi step before freeze", 5002, 5016);
    pf_frz = 1;
    ok = 1;
    for (int k = 0; k < 6; k++) begin
      pf_eq = k[0];
      #0.5 if (pf_yn != 5016) ok = 0;
      pf_tick();
      if (pf_i != 5002 || pf_y != 5016) ok = 0;
    end
    check(ok == 1, "pi freeze holds I, y and y_nxt", $sformatf("I = %0d, y = %0d", pf_i, pf_y));
    pf_load = 1; pf_pre = 6000; pf_tick(); pf_load = 0;
    pf_expect("pi load wins over freeze", 6000, 6000);
    pf_frz = 0;
    pf_eq = 1; pf_tick(); pf_expect("pi step after freeze", 5998, 5984);
    // random run against the equations (random gains, decisions, loads and freezes)
    ri = pf_i; ry = pf_y; n = 0;
    for (int k = 0; k < 20000; k++) begin
      pf_a = 8'(rnd()); pf_b = 8'(rnd()); pf_eq = rnd() & 1;
      pf_load = (rnd() % 97) == 0; pf_frz = (rnd() % 13) == 0; pf_pre = 14'(rnd());
      a = pf_a; b = pf_b; e = pf_eq ? -1 : 1;
      if (pf_load) begin ri = sat(pf_pre); ry = ri; end
      else if (!pf_frz) begin ri = sat(ri + e * a); ry = sat(ri + e * b); end
      pf_tick();
      if (pf_i != ri || pf_y != ry) n++;
    end
    pf_load = 0; pf_frz = 0;
    check(n == 0, "pi random run against the equations", $sformatf("%0d of 20000 cycles differ", n));
  endtask

  // ---------------------------------------------------------------- dsm2 alone
  logic ds_clk = 0, ds_clr = 0, ds_frz = 0;
  logic [13:0] ds_x = 0;
  logic [4:0] ds_q, ds_qn;
  dsm2 u_ds (.clk(ds_clk), .clr(ds_clr), .freeze(ds_frz), .x(ds_x), .q(ds_q), .q_nxt(ds_qn));

  int qf_min = 99, qf_max = -99;     // unclamped quantiser output seen (within the rails)
  int ex_min = 99999, ex_max = -99999;  // 512 q - x seen, LSB (within the rails)
  int nqn = 0;                       // q_nxt differing from the q that followed

  task ds_tick();
    logic [4:0] qn;
    int qf;
    #0.5;
    qn = ds_qn;
    qf = u_ds.q_full;
    if (ds_x >= LO && ds_x <= HI) begin
      if (qf < qf_min) qf_min = qf;
      if (qf > qf_max) qf_max = qf;
    end
    #0.5 ds_clk = 1;
    #0.5;
    if (ds_q != qn) nqn++;
    #0.5 ds_clk = 0;
  endtask

  task automatic ds_clear(input int x);
    ds_clr = 1; ds_x = 14'(x); ds_tick(); ds_clr = 0;
  endtask

  // Runs len cycles (len = 4096) of input x (constant when xr = 0, else uniform in x..x+xr) from a
  // cleared state; returns the running sum S1 of (512 q - x) at the end, its largest magnitude, the
  // largest magnitude of the double sum S2 and, when dft is set, the low-to-high band power ratio of
  // (512 q - x) (0 when the error is identically zero).
  real cos_tab[4096];
  initial for (int n = 0; n < 4096; n++) cos_tab[n] = $cos(6.283185307179586 * n / 4096.0);

  task automatic ds_run(input int x, input int xr, input int len, input bit dft, output longint s1_end,
                        output longint s1_pk, output longint s2_pk, output real ratio);
    longint s1, s2;
    int err;
    real eb[];
    real plo, phi, re, im;
    eb = new[len];
    ds_clear(x);
    s1 = 0; s2 = 0; s1_pk = 0; s2_pk = 0;
    for (int n = 0; n < len; n++) begin
      ds_x = 14'(xr == 0 ? x : x + int'(rnd() % (xr + 1)));
      ds_tick();
      err = 512 * int'(ds_q) - int'(ds_x);
      if (err < ex_min) ex_min = err;
      if (err > ex_max) ex_max = err;
      eb[n] = err;
      s1 += err;
      s2 += s1;
      if ((s1 < 0 ? -s1 : s1) > s1_pk) s1_pk = s1 < 0 ? -s1 : s1;
      if ((s2 < 0 ? -s2 : s2) > s2_pk) s2_pk = s2 < 0 ? -s2 : s2;
    end
    s1_end = s1;
    // band powers by DFT: bins 1..16 (below fs/256) against 16 bins spread over fs/4..fs/2
    plo = 0; phi = 0;
    if (dft) begin
      for (int k = 1; k <= 16; k++) begin
        for (int h = 0; h < 2; h++) begin
          int bin;
          bin = h == 0 ? k : len / 4 + (k - 1) * (len / 64);
          re = 0; im = 0;
          for (int n = 0; n < len; n++) begin
            re += eb[n] * cos_tab[(bin * n) % len];
            im -= eb[n] * cos_tab[(bin * n + 3 * len / 4) % len];  // sin(w) = cos(w - pi/2)
          end
          if (h == 0) plo += re * re + im * im; else phi += re * re + im * im;
        end
      end
    end
    ratio = phi > 0 ? plo / phi : (plo > 0 ? 1.0e9 : 0.0);
  endtask

  task automatic test_dsm2();
    longint s1, s1pk, s2pk;
    real ratio, mean_err, worst;
    bit dft;
    int xs[$];
    int ok, q0, qf, n_out;
    string nm;
    // clear: residues zero, q = round(x)
    ds_clear(8192 + 100);
    check(ds_q == 16, "dsm clear rounds down", $sformatf("q = %0d for 16.195", ds_q));
    ds_clear(8192 + 300);
    check(ds_q == 17, "dsm clear rounds up", $sformatf("q = %0d for 16.586", ds_q));
    check(u_ds.r1 == 0 && u_ds.r2 == 0, "dsm clear zeroes the residues",
          $sformatf("r1 = %0d, r2 = %0d", u_ds.r1, u_ds.r2));
    // mean over 4096 cycles equals the input; first and double running sums bounded
    // (from a cleared state S1 = r[n-1] - r[n], |S1| <= 511 LSB, so |mean - x| <= 511/4096 LSB;
    //  S2 = -r[n], |S2| <= 256 LSB); noise shaped: low band power far below the high band
    xs = '{LO, LO + 1, LO + 77, LO + 300, 777, 1000, 2148, 5000, 7777, 8191, 8448, 12345, 15000,
           HI - 300, HI - 77, HI - 1, HI};
    worst = 0;
    foreach (xs[j]) begin
      dft = xs[j] == LO + 77 || xs[j] == 777 || xs[j] == 7777 || xs[j] == 12345 || xs[j] == HI - 77;
      ds_run(xs[j], 0, 4096, dft, s1, s1pk, s2pk, ratio);
      if (ratio > worst) worst = ratio;
      mean_err = real'(s1) / 4096.0;
      nm = $sformatf("x = %0d (%.4f codes)", xs[j], xs[j] / 512.0);
      check(s1 >= -511 && s1 <= 511, {"dsm mean ", nm},
            $sformatf("mean - x = %.4f LSB, tolerance 0.125 LSB", mean_err));
      check(s1pk <= 511, {"dsm running sum bounded ", nm}, $sformatf("max |S1| = %0d LSB", s1pk));
      check(s2pk <= 256, {"dsm double running sum bounded ", nm},
            $sformatf("max |S2| = %0d LSB", s2pk));
      if (dft)
        check(ratio < 1.0e-4, {"dsm noise shaping ", nm},
              $sformatf("low/high band power = %.3g", ratio));
    end
    note($sformatf("dsm shaping: low/high band power at most %.3g with constant inputs", worst));
    // the same bounds with a moving input (the filter's output moves every cycle)
    ds_run(4000, 1500, 4096, 1'b1, s1, s1pk, s2pk, ratio);
    check(s1pk <= 511 && s2pk <= 256, "dsm sums bounded, random input 7.8..10.7",
          $sformatf("max |S1| = %0d, max |S2| = %0d LSB", s1pk, s2pk));
    check(ratio < 1.0e-4, "dsm noise shaping, random input",
          $sformatf("low/high band power = %.3g", ratio));
    note($sformatf("dsm shaping: low/high band power %.3g with a random input", ratio));
    // range: every constant input between the rails, then random inputs, uniform and at the rails
    n_out = 0;
    for (int x = LO; x <= HI; x++) begin
      ds_clear(x);
      for (int k = 0; k < 16; k++) begin
        ds_tick();
        if (u_ds.q_full < 0 || u_ds.q_full > 31) n_out++;
      end
    end
    check(n_out == 0, "dsm range, every constant input between the rails",
          $sformatf("%0d cycles outside 0..31", n_out));
    n_out = 0;
    ds_clear(8192);
    for (int k = 0; k < 120000; k++) begin
      case (k % 3)
        0: ds_x = 14'(LO + rnd() % (HI - LO + 1));
        1: ds_x = 14'(LO + rnd() % 1024);
        default: ds_x = 14'(HI - rnd() % 1024);
      endcase
      if (k % 30000 < 10000) ds_x = 14'(LO + rnd() % 1024);        // long stretches at each rail
      else if (k % 30000 < 20000) ds_x = 14'(HI - rnd() % 1024);
      if (k % 7 == 0) ds_x = rnd() & 1 ? 14'(LO) : 14'(HI);        // and on them
      ds_tick();
      if (u_ds.q_full < 0 || u_ds.q_full > 31) n_out++;
    end
    check(n_out == 0, "dsm range, 120000 random inputs between the rails",
          $sformatf("%0d cycles outside 0..31", n_out));
    // the worst case: residues +255 then -256 (low side), -256 then +255 (high side), then the rail
    // (x = 511 is the lowest input that keeps q >= 0, x = 15361 the highest that keeps q <= 31)
    ds_clear(0); ds_x = 1279; ds_tick(); ds_x = 770; ds_tick();
    check(u_ds.r1 == -256 && u_ds.r2 == 255, "dsm worst-case prefix, low side",
          $sformatf("r1 = %0d, r2 = %0d", u_ds.r1, u_ds.r2));
    ds_x = 14'(LO); #0.5 qf = u_ds.q_full;
    check(qf == 0, "dsm worst case at the lower rail", $sformatf("q = %0d", qf));
    ds_x = 14'(LO - 1); #0.1 qf = u_ds.q_full;
    check(qf == 0, "dsm worst case at 511 (the widest lower rail)", $sformatf("q = %0d", qf));
    ds_x = 14'(LO - 2); #0.1 qf = u_ds.q_full;
    check(qf == -1, "dsm worst case at 510 leaves the range", $sformatf("q = %0d", qf));
    ds_clear(0); ds_x = 14592; ds_tick(); ds_x = 15103; ds_tick();
    check(u_ds.r1 == 255 && u_ds.r2 == -256, "dsm worst-case prefix, high side",
          $sformatf("r1 = %0d, r2 = %0d", u_ds.r1, u_ds.r2));
    ds_x = 14'(HI); #0.5 qf = u_ds.q_full;
    check(qf == 31, "dsm worst case at the upper rail", $sformatf("q = %0d", qf));
    ds_x = 14'(HI + 1); #0.1 qf = u_ds.q_full;
    check(qf == 31, "dsm worst case at 15361 (the widest upper rail)", $sformatf("q = %0d", qf));
    ds_x = 14'(HI + 2); #0.1 qf = u_ds.q_full;
    check(qf == 32, "dsm worst case at 15362 leaves the range", $sformatf("q = %0d", qf));
    // freeze holds the residues and the code whatever the input
    ds_clear(7777);
    for (int k = 0; k < 10; k++) ds_tick();
    ds_frz = 1;
    begin
      logic signed [8:0] r1h, r2h;
      r1h = u_ds.r1; r2h = u_ds.r2; q0 = ds_q; ok = 1;
      for (int k = 0; k < 8; k++) begin
        ds_x = 14'(LO + rnd() % (HI - LO + 1));
        ds_tick();
        if (ds_q != q0 || u_ds.r1 != r1h || u_ds.r2 != r2h) ok = 0;
      end
    end
    ds_frz = 0;
    check(ok == 1, "dsm freeze holds residues and code", $sformatf("q = %0d, held %0d", ds_q, q0));
    check(nqn == 0, "dsm q_nxt predicts q", $sformatf("%0d cycles differ", nqn));
    note($sformatf("dsm between the rails: code %0d..%0d, 512q - x %0d..%0d LSB (%.3f..%.3f codes)",
                   qf_min, qf_max, ex_min, ex_max, ex_min / 512.0, ex_max / 512.0));
  endtask

  // ---------------------------------------------------------------- therm
  logic [4:0] th_code;
  logic [3:0] th_band;
  logic [30:0] th_t;
  logic [15:1] th_bt;
  therm u_th (.code(th_code), .band(th_band), .t(th_t), .bt(th_bt));

  task automatic test_therm();
    int bad;
    logic [15:1] prev;
    bad = 0;
    for (int c = 0; c < 32; c++) begin
      th_code = 5'(c);
      #1;
      for (int i = 0; i < 31; i++) if (th_t[i] != (c > i)) bad++;
      if ($countones(th_t) != c) bad++;
    end
    check(bad == 0, "therm DAC decoder, all 32 codes", $sformatf("%0d wrong lines", bad));
    bad = 0;
    for (int b = 0; b < 16; b++) begin
      th_band = 4'(b);
      #1;
      for (int k = 1; k <= 15; k++) if (th_bt[k] != (k <= 15 - b)) bad++;
      if ($countones(th_bt) != 15 - b) bad++;
      if (b > 0 && $countones(th_bt ^ prev) != 1) bad++;
      prev = th_bt;
    end
    check(bad == 0, "therm band decoder, all 16 bands, one line a step", $sformatf("%0d wrong", bad));
  endtask

  // ---------------------------------------------------------------- the d_cosim wrapper
  // Reference clock 250 MHz: rising edges at 4k + 2 ns, falling edges at 4k ns.
  logic tc_clk = 0, tc_early = 0, tc_rst = 1, tc_acq = 0, tc_rl = 0, tc_run = 0;
  logic [3:0] tc_band = 0;
  logic [4:0] tc_ndiv = 12;
  logic [13:0] tc_pre = 8192;
  logic [72:0] dout;
  logic [24:0] d_hi;
  logic [23:0] d_mid, d_lo;
  initial begin  // runs only during test_wrapper, on a 4 ns grid
    wait (tc_run);
    forever #2 tc_clk = ~tc_clk;
  end

  sasra_loop_cosim u_top (
      .din({tc_pre, tc_ndiv, tc_band, tc_rl, tc_acq, tc_rst, tc_early, tc_clk}),
      .dout_hi(d_hi), .dout_mid(d_mid), .dout_lo(d_lo));
  assign dout = {d_hi, d_mid, d_lo};

  wire [30:0] o_t = dout[30:0];
  wire [15:1] o_bt = dout[45:31];
  wire o_rl = dout[46];
  wire [4:0] o_ndiv = dout[51:47];
  wire o_fast = dout[52];
  wire [13:0] o_i = dout[66:53];
  wire o_eq = dout[67];
  wire [4:0] o_code = dout[72:68];

  // wait for the next rising edge, then dt ns more
  task automatic after_rise(input real dt);
    @(posedge tc_clk);
    #(dt);
  endtask

  task automatic test_wrapper();
    int i0, i1, ok, bad, n_out;
    real tf;
    #(4.0 - ($realtime - 4.0 * $floor($realtime / 4.0)));  // to a 4 ns boundary
    tc_run = 1;
    // reset: the preload shows in I and, rounded, on the DAC; band, rl_en, ndiv registered through
    tc_rst = 1; tc_pre = 8192 + 200; tc_band = 5; tc_ndiv = 16; tc_rl = 1; tc_acq = 0;
    tc_early = 0;
    #0.1;  // before any rising edge: in reset the preset reaches the outputs at once
    check(o_code == 16 && o_t == 31'h0000_FFFF && o_bt == 15'b000_0011_1111_1111 && o_rl == 1 && o_ndiv == 16,
          "top reset: preset on the outputs before the first clock edge",
          $sformatf("code = %0d, bt = %b, rl_en = %0d, ndiv = %0d", o_code, o_bt, o_rl, o_ndiv));
    repeat (3) after_rise(0.1);
    check(o_i == 8392, "top reset loads the preload", $sformatf("I = %0d", o_i));
    check(o_code == 16 && o_t == 31'h0000_FFFF, "top reset: DAC at round(preload)",
          $sformatf("code = %0d, t = %h", o_code, o_t));
    check(o_bt == 15'b000_0011_1111_1111, "top band 5 lines t1..t10",
          $sformatf("bt[15:1] = %b", o_bt));
    check(o_rl == 1 && o_ndiv == 16 && o_fast == 0, "top rl_en, ndiv, fast",
          $sformatf("rl_en = %0d, ndiv = %0d, fast = %0d", o_rl, o_ndiv, o_fast));
    tc_pre = 100; after_rise(0.1);
    check(o_i == LO && o_code == 1, "top preload below the rail clamps",
          $sformatf("I = %0d, code = %0d", o_i, o_code));
    tc_pre = 16383; after_rise(0.1);
    check(o_i == HI && o_code == 30, "top preload above the rail clamps",
          $sformatf("I = %0d, code = %0d", o_i, o_code));
    tc_pre = 8192; tc_band = 15; tc_ndiv = 12; tc_rl = 0; after_rise(0.1);
    check(o_bt == 0 && o_rl == 0 && o_ndiv == 12, "top band 15, rl_en 0, ndiv 12",
          $sformatf("bt = %b, rl_en = %0d, ndiv = %0d", o_bt, o_rl, o_ndiv));
    tc_band = 0; after_rise(0.1);
    check(o_bt == 15'h7FFF, "top band 0 all lines", $sformatf("bt = %b", o_bt));
    // tracking gear: late -> I rises by 2 a cycle; early -> falls by 2
    tc_rst = 0;
    after_rise(0.1); i0 = o_i;
    check(i0 == 8194, "top first step after reset (late)", $sformatf("I = %0d", i0));
    ok = 1;
    for (int k = 1; k <= 5; k++) begin after_rise(0.1); if (o_i != i0 + 2 * k) ok = 0; end
    check(ok == 1, "top tracking alpha = 2, late", $sformatf("I = %0d after 5 cycles", o_i));
    i0 = o_i; tc_early = 1;
    after_rise(0.1);
    check(o_i == i0 - 2, "top tracking alpha = 2, early", $sformatf("I = %0d from %0d", o_i, i0));
    // acquisition gear
    tc_acq = 1; after_rise(0.1);
    check(o_i == i0 - 18, "top acquisition alpha = 16, early", $sformatf("I = %0d", o_i));
    tc_early = 0; i0 = o_i; after_rise(0.1);
    check(o_i == i0 + 16, "top acquisition alpha = 16, late", $sformatf("I = %0d", o_i));
    tc_acq = 0;
    repeat (2) after_rise(0.1);
    // capture latency: a pulse of early from 0.3 ns before a falling edge to 0.3 ns after it
    // reaches I at the next rising edge (2 ns after the falling edge), not before
    after_rise(0.1); i0 = o_i;         // now 0.1 ns after a rising edge; the falling edge is at +1.9
    #1.6 tc_early = 1;                 // 0.3 ns before the falling edge
    #0.6 tc_early = 0;                 // 0.3 ns after it
    check(o_eq == 1, "top early_q set after the falling edge", $sformatf("early_q = %0d", o_eq));
    #1.6;                              // 0.1 ns before the rising edge
    check(o_i == i0, "top capture: no effect before the rising edge", $sformatf("I = %0d from %0d", o_i, i0));
    #0.2;                              // 0.1 ns after it
    check(o_i == i0 - 2, "top capture: I falls at the rising edge after the falling edge",
          $sformatf("I = %0d from %0d", o_i, i0));
    after_rise(0.1);
    check(o_i == i0 && o_eq == 0, "top capture: one cycle only",
          $sformatf("I = %0d from %0d, early_q = %0d", o_i, i0, o_eq));
    // a pulse between a rising edge and the falling edge is not captured
    i0 = o_i;
    #0.2 tc_early = 1;
    #1.4 tc_early = 0;                 // falls 0.3 ns before the falling edge
    after_rise(0.1);
    check(o_i == i0 + 2 && o_eq == 0, "top capture: pulse before the falling edge ignored",
          $sformatf("I = %0d from %0d", o_i, i0));
    // the registered outputs change just after the rising edge: none moves at the falling edge
    begin
      logic [72:0] d0;
      #1.8 d0 = dout;                    // 0.1 ns before the falling edge
      #0.2;
      check(({d0[72:68], d0[66:0]} == {dout[72:68], dout[66:0]}), "top outputs hold at the falling edge",
            "a registered output changed at the falling edge");
    end
    // random run: decisions, gears and resets at random; range, rails and the decoded lines
    n_out = 0; bad = 0;
    for (int k = 0; k < 40000; k++) begin
      @(negedge tc_clk);
      #1;
      tc_early = (k % 5000 < 2500) ? (rnd() % 8 != 0) : (rnd() % 8 == 0);  // long one-sided stretches
      if (k % 1000 == 0) tc_acq = rnd() & 1;
      tc_rst = (k % 20011) < 3;
      tc_pre = 14'(rnd());
      after_rise(0.1);
      if (u_top.u_dsm.q_full < 0 || u_top.u_dsm.q_full > 31) n_out++;
      if (o_i < LO || o_i > HI) n_out++;
      if (o_t != 31'((64'd1 << o_code) - 1)) bad++;
    end
    tc_rst = 0;
    check(n_out == 0, "top random run: code in 0..31, I within the rails",
          $sformatf("%0d violations in 40000 cycles", n_out));
    check(bad == 0, "top random run: DAC lines decode the code", $sformatf("%0d cycles wrong", bad));
  endtask

  initial begin
    test_pi_filter();
    test_dsm2();
    test_therm();
    test_wrapper();
    note($sformatf("%0d cases, %0d failed", ncase, nfail));
    $display("failures = %0d", nfail);
    $finish(0);
  end
endmodule
