`timescale 1ns / 1fs
// RTL bench of the loop's sequencing logic: freq_count, band_search (with udiv), gain_norm,
// lock_detect, drift, seq through sasra_ctrl, and the d_cosim wrapper sasra_ctrl_cosim. Known answers on a
// synthetic ring model written here (bands in equal ratio RR, a gain per code with curvature), a behavioural loop
// (DAC pole, fast-settle, detector with jitter) for the sequence from reset to track, a hop and the losses.
// Each failed case prints one line on stderr ("FAIL name: ..."); figures go to stderr as "info:"; the only
// stdout line is the last: "failures = N". Icarus Verilog 13, -g2012; fixed seeds; lengths by cycle count.
module tb_ctrl;
  localparam real TREF = 4.0;  // ns

  logic [31:0] rng = 32'h1234_5678;   // this bench's fixed seed
  `include "tb_check.svh"
  function automatic real urand();  // (0, 1)
    return (real'(rnd() >> 8) + 0.5) / 16777216.0;
  endfunction
  function automatic real gauss();
    return $sqrt(-2.0 * $ln(urand())) * $cos(6.283185307179586 * urand());
  endfunction

  function automatic int ones(input logic [31:0] v);  // Icarus 13's $countones misreads expressions
    int c;
    c = 0;
    for (int i = 0; i < 32; i++) c += v[i];
    return c;
  endfunction

  // ---------------------------------------------------------------- clocks and the ring model
  logic clk = 0;
  always #2 clk = ~clk;  // rising edges at 2 + 4k ns
  real f_ring = 4.0;     // GHz, ring frequency
  logic cnt = 0;
  initial begin
    #0.123;
    forever #(2.0 / f_ring) cnt = ~cnt;  // cnt = ring / 4: half a period is 2 ring periods
  end

  // synthetic ring: f(b, c) = F0 * RR^b * (1 + KK (c - 16) + K2 (c - 16)^2) * scale
  real F0 = 2.0, RR = 1.07, KK = 0.008, K2 = -0.00005, scale = 1.0;
  function automatic real fmod(input int b, input real c);
    return scale * F0 * $pow(RR, b) * (1.0 + KK * (c - 16.0) + K2 * (c - 16.0) * (c - 16.0));
  endfunction
  // code c in band b with f(b, c) = f_t (bisection over -20..60)
  function automatic real code_for(input int b, input real f_t);
    real lo, hi, m;
    lo = -20.0; hi = 60.0;
    for (int i = 0; i < 60; i++) begin
      m = 0.5 * (lo + hi);
      if (fmod(b, m) < f_t) lo = m; else hi = m;
    end
    return 0.5 * (lo + hi);
  endfunction
  // local gain per code (fraction of frequency a code) at c
  function automatic real kloc(input real c);
    return (KK + 2.0 * K2 * (c - 16.0)) / (1.0 + KK * (c - 16.0) + K2 * (c - 16.0) * (c - 16.0));
  endfunction

  int mode = 0;  // who sets f_ring: 0 the bench, 1 band_search, 2 sasra_ctrl, 3 the wrapper

  // ---------------------------------------------------------------- 1. freq_count
  logic fc_rst = 1, fc_start = 0, fc_busy, fc_done;
  logic [15:0] fc_win = 32, fc_count;
  freq_count #(.CW(5), .NW(16)) u_fc (
      .clk(clk), .rst(fc_rst), .cnt(cnt), .start(fc_start), .win(fc_win), .busy(fc_busy),
      .done(fc_done), .count(fc_count));

  int gray_bad = 0, gray_edges = 0;
  logic [4:0] g_prev = 0;
  always @(posedge cnt) begin
    #0.01;
    if (!u_fc.rst_c && mode == 0) begin  // the cnt domain's own (registered) reset
      gray_edges++;
      if (ones(32'(u_fc.g_c ^ g_prev)) != 1 || u_fc.g_c != (u_fc.b_c ^ (u_fc.b_c >> 1))) begin
        gray_bad++;
        if (gray_bad <= 3) note($sformatf("Gray at %.3f ns: %b after %b", $realtime, u_fc.g_c, g_prev));
      end
    end
    g_prev = u_fc.g_c;
  end
  int dmax = 0, dmin = 99;
  always @(posedge clk) begin
    #0.01;
    if (!fc_rst && mode == 0 && u_fc.busy) begin
      if (u_fc.delta > dmax) dmax = u_fc.delta;
      if (u_fc.delta < dmin) dmin = u_fc.delta;
    end
  end

  task automatic fc_measure(input real fcnt, input int w, output int got);
    f_ring = 4.0 * fcnt;
    repeat (4) @(posedge clk);
    #0.5 fc_win = 16'(w); fc_start = 1;
    @(posedge clk);
    #0.5 fc_start = 0;
    @(posedge fc_done);
    #0.5 got = fc_count;
  endtask

  task automatic test_freq_count();
    real fs[5];
    int ws[3];
    int got, bad;
    real exp_c;
    mode = 0;
    fc_rst = 1; repeat (4) @(posedge clk); #0.5 fc_rst = 0;
    fs = '{0.75, 1.0, 1.1247, 1.6, 2.05};  // cnt in GHz; 2.05 = 8.2 GHz / 4 (second review, case 1)
    ws = '{32, 128, 256};
    foreach (fs[i]) begin
      dmax = 0; dmin = 99;
      foreach (ws[j]) begin
        fc_measure(fs[i], ws[j], got);
        exp_c = fs[i] * TREF * ws[j];
        check(got >= $floor(exp_c) - 1 && got <= $ceil(exp_c) + 1,
              $sformatf("freq_count cnt %.4f GHz, window %0d", fs[i], ws[j]),
              $sformatf("count %0d, expected %.2f +- 1", got, exp_c));
      end
      check(dmin >= $floor(fs[i] * TREF) - 1 && dmax <= $ceil(fs[i] * TREF) + 1,
            $sformatf("freq_count crossing, counts a reference cycle at %.4f GHz", fs[i]),
            $sformatf("%0d..%0d, expected %.2f +- 1", dmin, dmax, fs[i] * TREF));
    end
    check(gray_bad == 0 && gray_edges > 1000, "freq_count Gray register: one bit a cnt edge",
          $sformatf("%0d bad of %0d edges", gray_bad, gray_edges));
    note($sformatf("freq_count: %0d cnt edges checked, Gray register one bit an edge", gray_edges));
    // a window of 1 cycle and a start while busy restarts the window
    fc_measure(1.0, 1, got);
    check(got >= 3 && got <= 5, "freq_count one-cycle window", $sformatf("count %0d, expected 4 +- 1", got));
    fc_win = 256; fc_start = 1; @(posedge clk); #0.5 fc_start = 0;
    repeat (10) @(posedge clk);
    #0.5 fc_win = 32; fc_start = 1; @(posedge clk); #0.5 fc_start = 0;
    @(posedge fc_done); #0.5 got = fc_count;
    check(got >= 127 && got <= 129, "freq_count start while busy begins a new window",
          $sformatf("count %0d, expected 128 +- 1", got));
    bad = 0;
  endtask

  // ---------------------------------------------------------------- 2..4. band_search on the ring model
  logic bs_rst = 1, bs_abort = 0, bs_start = 0, bs_from_band = 1, bs_reach = 0, bs_reach_up = 0, bs_rout;
  logic [3:0] bs_band_in = 8;
  logic [4:0] bs_n = 16;
  logic bs_fcs, bs_fcbusy, bs_fcdone, bs_set, bs_busy, bs_done, bs_xv, bs_kbad, bs_stv, bs_upok, bs_dnok;
  logic [15:0] bs_fcwin, bs_fccount;
  logic [3:0] bs_band, bs_bfound;
  logic [4:0] bs_code, bs_cfound;
  logic [1:0] bs_phase;
  logic [17:0] bs_x;
  logic [13:0] bs_up, bs_dn;
  freq_count #(.CW(5), .NW(16)) u_fc2 (
      .clk(clk), .rst(bs_rst), .cnt(cnt), .start(bs_fcs), .win(bs_fcwin), .busy(bs_fcbusy),
      .done(bs_fcdone), .count(bs_fccount));
  band_search u_bs (
      .clk(clk), .rst(bs_rst), .abort(bs_abort), .start(bs_start), .from_band(bs_from_band),
      .reach(bs_reach), .reach_up(bs_reach_up), .band_in(bs_band_in), .n(bs_n), .lw_band(4'd5),
      .lw_fine(4'd7), .lw_step(4'd8), .settle(8'd16),
      .fc_start(bs_fcs), .fc_win(bs_fcwin), .fc_done(bs_fcdone), .fc_count(bs_fccount),
      .band(bs_band), .code(bs_code), .set(bs_set), .phase(bs_phase), .busy(bs_busy), .done(bs_done),
      .band_found(bs_bfound), .code_found(bs_cfound), .x_valid(bs_xv), .x_q8(bs_x), .k_bad(bs_kbad),
      .st_valid(bs_stv), .step_up(bs_up), .step_dn(bs_dn), .up_ok(bs_upok), .dn_ok(bs_dnok),
      .reach_out(bs_rout));
  always @(bs_band or bs_code or mode) if (mode == 1) f_ring = fmod(bs_band, bs_code);

  // one search on the model with the target sitting at band position `pos` at mid-code
  task automatic bs_case(input int n, input real pos);
    real ft, d, dbest, d2, f_found, err, x_true, kc, s_true, tol_x, c_true;
    int b_exp, b_alt, c_exp, cycles, clo, chi;
    string nm;
    nm = $sformatf("N = %0d, target at band %.2f, K %.2f %%, ratio %.3f", n, pos, 100.0 * KK, RR);
    ft = 0.25 * n;
    F0 = ft / $pow(RR, pos);
    scale = 1.0;
    mode = 1;
    bs_n = 5'(n);
    bs_rst = 1; repeat (3) @(posedge clk); #0.5 bs_rst = 0;
    bs_from_band = 1; bs_start = 1; @(posedge clk); #0.5 bs_start = 0;
    cycles = 0;
    while (!bs_done) begin @(posedge clk); cycles++; end
    #0.5;
    // case 4: the band whose mid-code frequency is nearest the target (either of two within a count)
    dbest = 1e9; b_exp = 0; b_alt = -1;
    for (int b = 0; b < 16; b++) begin
      d = $abs(fmod(b, 16.0) - ft);
      if (d < dbest) begin dbest = d; b_exp = b; end
    end
    for (int b = 0; b < 16; b++) begin
      d2 = $abs(fmod(b, 16.0) - ft);
      if (b != b_exp && d2 - dbest < 2.0 * ft / (n * 8.0)) b_alt = b;  // 2 counts of the 32-cycle window
    end
    check(bs_bfound == b_exp || bs_bfound == b_alt, {"band choice nearest at mid-code, ", nm},
          $sformatf("band %0d, expected %0d (or %0d)", bs_bfound, b_exp, b_alt));
    // fine search: the code nearest the target in the found band, within +-0.5 %
    c_true = code_for(bs_bfound, ft);
    f_found = fmod(bs_bfound, bs_cfound);
    err = 100.0 * (f_found / ft - 1.0);
    if (c_true > 1.5 && c_true < 29.5)
      check($abs(err) <= 0.5, {"fine search within 0.5 %, ", nm},
            $sformatf("code %0d: %.3f %% (exact code %.2f)", bs_cfound, err, c_true));
    // K: the secant of the widest pair of trial codes, to the count resolution
    wait (bs_xv);
    clo = u_bs.c_lo; chi = u_bs.c_hi;
    kc = (fmod(bs_bfound, chi) - fmod(bs_bfound, clo)) / (chi - clo) / ft;
    x_true = 1.0 / kc;
    tol_x = 2.5 / ((chi - clo) * kc * n * 32.0);  // 2.5 counts of the difference
    check($abs(bs_x / 256.0 / x_true - 1.0) <= tol_x, {"gain per code K from the fine counts, ", nm},
          $sformatf("1/K = %.2f codes, expected %.2f (+-%.1f %%), codes %0d..%0d", bs_x / 256.0, x_true,
                    100.0 * tol_x, clo, chi));
    note($sformatf("band_search %s: band %0d, code %0d (%.3f %%), K %.3f %% (model %.3f %%), %0d cycles",
                   nm, bs_bfound, bs_cfound, err, 25600.0 / bs_x, 100.0 * kc, cycles));
    // step table: the hop steps against the model's exact landing codes (DR-7: 0.3 code)
    @(posedge bs_stv); #0.5;
    if (bs_bfound < 15) begin
      s_true = 28.0 - code_for(bs_bfound + 1, fmod(bs_bfound, 28.0));
      check(bs_upok && $abs(bs_up / 512.0 - s_true) <= 0.3, {"step table, hop up, ", nm},
            $sformatf("%.3f codes, model %.3f", bs_up / 512.0, s_true));
      note($sformatf("band_search %s: step up %.3f codes (model %.3f)", nm, bs_up / 512.0, s_true));
    end else begin  // band 15: the up step of the hop 14 -> 15 (the pair next to it)
      s_true = 28.0 - code_for(15, fmod(14, 28.0));
      check(bs_upok && $abs(bs_up / 512.0 - s_true) <= 0.3, {"step table, band 15: hop up 14 -> 15, ", nm},
            $sformatf("%.3f codes, model %.3f", bs_up / 512.0, s_true));
      note($sformatf("band_search %s: step up 14 -> 15 %.3f codes (model %.3f)", nm, bs_up / 512.0, s_true));
    end
    if (bs_bfound > 0) begin
      s_true = code_for(bs_bfound - 1, fmod(bs_bfound, 3.0)) - 3.0;
      check(bs_dnok && $abs(bs_dn / 512.0 - s_true) <= 0.3, {"step table, hop down, ", nm},
            $sformatf("%.3f codes, model %.3f", bs_dn / 512.0, s_true));
      note($sformatf("band_search %s: step down %.3f codes (model %.3f)", nm, bs_dn / 512.0, s_true));
    end else begin  // band 0: the down step of the hop 1 -> 0 (the pair next to it)
      s_true = code_for(0, fmod(1, 3.0)) - 3.0;
      check(bs_dnok && $abs(bs_dn / 512.0 - s_true) <= 0.3, {"step table, band 0: hop down 1 -> 0, ", nm},
            $sformatf("%.3f codes, model %.3f", bs_dn / 512.0, s_true));
      note($sformatf("band_search %s: step down 1 -> 0 %.3f codes (model %.3f)", nm, bs_dn / 512.0, s_true));
    end
  endtask

  // one search from a loss in band 9 (reach = 1): the ring's target at band position pos at mid-code; the
  // reach count's rail up; expected: out (the target beyond band 9's rail: the band search), the found band
  // (or b_alt, where two bands' mid-codes lie within two counts of the target)
  task automatic reach_case(input real pos, input bit up, input bit out, input int b_exp, input int b_alt,
                            input string nm);
    string ph, ph_exp;
    int n_set, cyc_r;
    F0 = 4.0 / $pow(RR, pos); mode = 1; bs_n = 16;
    bs_rst = 1; repeat (3) @(posedge clk); #0.5 bs_rst = 0;
    bs_from_band = 0; bs_reach = 1; bs_reach_up = up; bs_band_in = 9; bs_start = 1;
    @(posedge clk); #0.1;
    check(bs_code == (up ? 30 : 1) && bs_band == 9 && bs_phase == 2,
          {"reach count at the rail in the present band, fine search's phase, ", nm},
          $sformatf("band %0d, code %0d, phase %0d", bs_band, bs_code, bs_phase));
    #0.4 bs_start = 0; bs_reach = 0;
    ph = "2"; n_set = 1; cyc_r = 0;
    while (!bs_done && cyc_r < 6000) begin
      @(posedge clk); #0.1 cyc_r++;
      if (bs_set) n_set++;
      if ($sformatf("%0d", bs_phase) != ph.substr(ph.len() - 1, ph.len() - 1))
        ph = {ph, $sformatf("%0d", bs_phase)};
    end
    ph_exp = "230";
    if (out) ph_exp = "21230";
    check(bs_rout == out && ph == ph_exp && (bs_bfound == b_exp || bs_bfound == b_alt),
          {"reach: ", out ? "the band search at once" : "the fine search as from step 3", ", ", nm},
          $sformatf("reach_out %0d, phases %s, band %0d (expected %0d), %0d trials, %0d cycles", bs_rout, ph,
                    bs_bfound, b_exp, n_set, cyc_r));
    note($sformatf("band_search reach, %s: reach_out %0d, phases %s, band %0d, %0d trials, %0d cycles", nm,
                   bs_rout, ph, bs_bfound, n_set, cyc_r));
    bs_from_band = 1;
  endtask

  // table scaled (a loss's search with a whole table): a search from step 3 in band 9 measures the steps; the
  // ring's gain per code then rises 10 % (K and its curvature) and the law moves 3 % faster (the target still
  // in band 9's reach); a loss's search in band 9 runs the reach count, the fine search and A and C only
  // (phases 2 3 0, 8 trials) and scales the table by the relative gains (A less C over A, over C): known answer
  // round(step * g_tab / g) as the logic truncates it, exact; within 0.3 code of the model's steps (DR-7)
  task automatic table_scaled();
    int u0, d0, s0, s1, a0, a1, c0, c1, n_set, cyc_r, up_exp, dn_exp;
    longint den, den_c;
    real s_up, s_dn;
    string ph;
    F0 = 4.0 / $pow(RR, 9.1); mode = 1; bs_n = 16;
    bs_rst = 1; repeat (3) @(posedge clk); #0.5 bs_rst = 0;
    bs_from_band = 0; bs_reach = 0; bs_band_in = 9; bs_start = 1; @(posedge clk); #0.5 bs_start = 0;
    @(posedge bs_stv); #0.5;
    u0 = bs_up; d0 = bs_dn; s0 = u_bs.n_a - u_bs.n_c; a0 = u_bs.n_a; c0 = u_bs.n_c;
    repeat (4) @(posedge clk);
    KK = 0.0088; K2 = -0.000055; F0 = F0 * 1.03;
    bs_reach = 1; bs_reach_up = 0; bs_start = 1; @(posedge clk); #0.1;
    #0.4 bs_start = 0; bs_reach = 0;
    ph = "2"; n_set = 1; cyc_r = 0;
    while (!bs_stv && cyc_r < 6000) begin
      @(posedge clk); #0.1 cyc_r++;
      if (bs_set) n_set++;
      if ($sformatf("%0d", bs_phase) != ph.substr(ph.len() - 1, ph.len() - 1))
        ph = {ph, $sformatf("%0d", bs_phase)};
    end
    s1 = u_bs.n_a - u_bs.n_c; a1 = u_bs.n_a; c1 = u_bs.n_c;
    den = (longint'(a0) * s1) >> 6;
    den_c = (longint'(c0) * s1) >> 6;
    up_exp = int'((((longint'(u0) * s0 * a1) >> 6) + den / 2) / den);
    dn_exp = int'((((longint'(d0) * s0 * c1) >> 6) + den_c / 2) / den_c);
    s_up = 28.0 - code_for(10, fmod(9, 28.0));
    s_dn = code_for(8, fmod(9, 3.0)) - 3.0;
    check(bs_stv && ph == "230" && n_set == 8 && bs_bfound == 9 && !bs_rout && bs_up == up_exp && bs_dn == dn_exp
          && bs_upok && bs_dnok,
          "table scaled: the reach count, the fine search, A and C only, the table scaled by the spans",
          $sformatf("phases %s, %0d trials, band %0d, reach_out %0d, steps %0d and %0d (expected %0d and %0d), spans %0d then %0d",
                    ph, n_set, bs_bfound, bs_rout, bs_up, bs_dn, up_exp, dn_exp, s0, s1));
    check($abs(bs_up / 512.0 - s_up) <= 0.3 && $abs(bs_dn / 512.0 - s_dn) <= 0.3,
          "table scaled: the steps within 0.3 code of the model's at the new gain (DR-7)",
          $sformatf("up %.3f (model %.3f), down %.3f (model %.3f) codes", bs_up / 512.0, s_up, bs_dn / 512.0,
                    s_dn));
    note($sformatf("band_search table scaled: steps up %.3f -> %.3f (model %.3f), down %.3f -> %.3f (model %.3f) codes, spans %0d -> %0d, %0d cycles to the table",
                   u0 / 512.0, bs_up / 512.0, s_up, d0 / 512.0, bs_dn / 512.0, s_dn, s0, s1, cyc_r));
    bs_from_band = 1;
    KK = 0.008; K2 = -0.00005;
  endtask

  task automatic test_band_search();
    int n0;
    bs_case(16, 7.3);
    bs_case(16, 7.6);    // case 4: above mid of band 7 by more than half a band: band 8
    bs_case(16, 7.45);
    bs_case(12, 0.2);
    bs_case(12, -0.4);   // below band 0's mid-code: band 0 (its own fifth trial)
    bs_case(18, 14.9);
    bs_case(18, 15.3);   // above band 15
    bs_case(14, 1.45);
    bs_case(17, 3.55);
    bs_case(13, 11.2);
    // the built ring's spread of gain per code (0.55 to 0.97 %) and band ratios 1.06 and 1.075
    KK = 0.0055; RR = 1.06; K2 = -0.00008;
    bs_case(16, 5.3);
    bs_case(12, 9.7);
    KK = 0.0097; RR = 1.075; K2 = -0.00003;
    bs_case(18, 2.4);
    bs_case(16, 12.65);
    KK = 0.008; RR = 1.07; K2 = -0.00005;
    // the fine search alone (from step 3, band given), and the trial changes fire `set`
    F0 = 4.0 / $pow(RR, 9.1); mode = 1; bs_n = 16;
    bs_rst = 1; repeat (3) @(posedge clk); #0.5 bs_rst = 0;
    bs_from_band = 0; bs_band_in = 9; bs_start = 1; @(posedge clk); #0.1;
    n0 = bs_set;
    #0.4 bs_start = 0;
    while (!bs_done) begin @(posedge clk); #0.1 if (bs_set) n0++; if (bs_phase == 1) n0 = 100; end
    check(bs_bfound == 9 && n0 == 9, "fine search from step 3 in band 9: 5 fine and 4 step trials",
          $sformatf("band %0d, %0d trials", bs_bfound, n0));
    // a loss's start: band 9's reach counted at one rail first (the band search's window), then the band
    // search where band 9 cannot hold the target, else the fine search in band 9
    reach_case(9.1, 0, 0, 9, 9, "target within band 9, lower rail");
    reach_case(9.1, 1, 0, 9, 9, "target within band 9, upper rail");
    reach_case(5.0, 0, 1, 5, 5, "target 4 bands below band 9, lower rail");
    reach_case(12.9, 1, 1, 13, 13, "target 4 bands above band 9, upper rail");
    table_scaled();
    // band 9's rails hold band positions 6.92 and 10.44 (codes 1 and 30 of the model); 2.5 codes either side
    reach_case(6.52, 0, 1, 7, 6, "target 2.5 codes below the lower rail");
    reach_case(10.66, 1, 1, 11, 11, "target 2.5 codes above the upper rail");
    reach_case(7.32, 0, 0, 9, 9, "target 2.5 codes above the lower rail");
    reach_case(10.22, 1, 0, 9, 9, "target 2.5 codes below the upper rail");
    // a ring that does not tune (no gain per code): k_bad, no K, the search still ends
    KK = 0.0; K2 = 0.0; F0 = 4.0 / $pow(RR, 9.1); mode = 1; bs_n = 16;
    bs_rst = 1; repeat (3) @(posedge clk); #0.5 bs_rst = 0;
    bs_from_band = 0; bs_band_in = 9; bs_start = 1; @(posedge clk); #0.5 bs_start = 0;
    n0 = 0;
    while (!bs_done && n0 < 5000) begin @(posedge clk); #0.1 n0++; end
    check(bs_done && bs_kbad && !bs_xv, "fine search on a ring with no gain: k_bad, no K, the search ends",
          $sformatf("done %0d after %0d cycles, k_bad %0d, x_valid %0d", bs_done, n0, bs_kbad, bs_xv));
    KK = 0.008; K2 = -0.00005;
    // abort: back to idle at once
    bs_from_band = 1; bs_start = 1; @(posedge clk); #0.5 bs_start = 0;
    repeat (40) @(posedge clk);
    #0.5 bs_abort = 1; @(posedge clk); #0.5 bs_abort = 0;
    @(posedge clk); #0.5;
    check(bs_phase == 0 && !bs_busy, "band_search abort", $sformatf("phase %0d, busy %0d", bs_phase, bs_busy));
    mode = 0;
  endtask

  // ---------------------------------------------------------------- the searches' divider
  logic ud_rst = 1, ud_start = 0, ud_mul = 0, ud_busy, ud_done;
  logic [5:0] ud_mb = 32;
  logic [31:0] ud_num = 0, ud_quo;
  logic [15:0] ud_den = 1;
  logic [47:0] ud_p;
  udiv #(.NW(32), .DW(16)) u_ud (.clk(clk), .rst(ud_rst), .start(ud_start), .mul(ud_mul), .mbits(ud_mb),
                                 .num(ud_num), .den(ud_den), .busy(ud_busy), .done(ud_done), .quo(ud_quo), .p(ud_p));
  task automatic test_udiv();
    int bad, cyc_n;
    longint unsigned q;
    ud_rst = 1; repeat (2) @(posedge clk); #0.5 ud_rst = 0;
    bad = 0;
    for (int k = 0; k < 300; k++) begin
      ud_num = k < 3 ? (k == 0 ? 32'hFFFF_FFFF : k == 1 ? 32'd0 : 32'd65535) : rnd() >> (rnd() % 24);
      ud_den = k < 3 ? (k == 0 ? 16'd1 : k == 1 ? 16'd7 : 16'hFFFF) : 16'(rnd() >> (16 + rnd() % 16));
      if (ud_den == 0) ud_den = 1;
      ud_start = 1; @(posedge clk); #0.5 ud_start = 0;
      cyc_n = 0;
      while (!ud_done && cyc_n < 100) begin @(posedge clk); #0.1 cyc_n++; end
      q = longint'(ud_num) / longint'(ud_den);
      if (ud_quo != 32'(q) || cyc_n != 32) begin
        bad++;
        if (bad <= 3) note($sformatf("udiv %0d / %0d = %0d, expected %0d, %0d cycles", ud_num, ud_den, ud_quo, q, cyc_n));
      end
    end
    check(bad == 0, "udiv: 300 divisions against integer division, 32 cycles each", $sformatf("%0d wrong", bad));
    ud_num = 12345; ud_den = 0;
    ud_start = 1; @(posedge clk); #0.5 ud_start = 0;
    @(posedge ud_done); #0.5;
    check(ud_quo == 32'hFFFF_FFFF, "udiv: a zero divisor saturates", $sformatf("quotient %h", ud_quo));
  endtask

  // the divider's products (the table scaling's), the quotient kept; run last, so that the other cases draw
  // the random numbers they drew before
  task automatic test_udiv_mul();
    int bad, cyc_n;
    ud_num = 12345; ud_den = 0;
    ud_start = 1; @(posedge clk); #0.5 ud_start = 0;
    @(posedge ud_done); #0.5;
    bad = 0;
    for (int k = 0; k < 300; k++) begin
      longint unsigned p;
      ud_mb  = k < 3 ? 6'd32 : k < 6 ? (k == 3 ? 6'd11 : k == 4 ? 6'd25 : 6'd1) : 6'(1 + rnd() % 32);
      ud_num = k < 3 ? (k == 0 ? 32'hFFFF_FFFF : k == 1 ? 32'd0 : 32'd1)
                     : 32'((64'(rnd()) >> (rnd() % 32)) & ((64'd1 << ud_mb) - 1));
      ud_den = k < 3 ? (k == 0 ? 16'hFFFF : k == 1 ? 16'hFFFF : 16'd0) : 16'(rnd() >> (16 + rnd() % 16));
      ud_mul = 1; ud_start = 1; @(posedge clk); #0.5 ud_start = 0; ud_mul = 0;
      cyc_n = 0;
      while (!ud_done && cyc_n < 100) begin @(posedge clk); #0.1 cyc_n++; end
      p = (longint'(ud_num) * longint'(ud_den)) << (32 - ud_mb);
      if (ud_p != 48'(p) || cyc_n != ud_mb || ud_quo != 32'hFFFF_FFFF) begin
        bad++;
        if (bad <= 3) note($sformatf("udiv product %0d * %0d (%0d bits) = %0d, expected %0d, %0d cycles, quotient %h",
                                     ud_num, ud_den, ud_mb, ud_p, p, cyc_n, ud_quo));
      end
    end
    check(bad == 0, "udiv: 300 products against integer multiplication, mbits cycles each, the quotient kept",
          $sformatf("%0d wrong", bad));
  endtask


  // ---------------------------------------------------------------- 5. gain_norm
  logic gn_xv = 0;
  logic [17:0] gn_x = 0;
  logic [7:0] gn_ai = 2, gn_bi = 14, gn_a, gn_b;
  gain_norm u_gn (.clk(clk), .x_valid(gn_xv), .x_q8(gn_x), .alpha_in(gn_ai), .beta_in(gn_bi),
                  .alpha(gn_a), .beta(gn_b));

  function automatic int gexp(input int g, input int x);  // the law, in integers: round(g K_REF X)
    longint p;
    int r;
    p = longint'(g) * 321 * x + (longint'(1) << 23);
    r = int'(p >>> 24);
    if (g == 0) return 0;
    if (r < 1) return 1;
    if (r > 255) return 255;
    return r;
  endfunction

  task automatic test_gain_norm();
    real ks[4];
    int bad, x;
    real kick_ref, kick, worst;
    // known answers at the built ring's gains per code (0.55, 0.843, 0.97 %) and the reference (0.49 %)
    ks = '{0.0055, 0.00843, 0.0097, 0.0049};
    worst = 0;
    foreach (ks[i]) begin
      x = int'($floor(256.0 / ks[i] + 0.5));
      gn_xv = 1; gn_x = 18'(x); gn_ai = 2; gn_bi = 14;
      @(posedge clk); #0.5;
      check(gn_a == gexp(2, x) && gn_b == gexp(14, x),
            $sformatf("gain_norm alpha 2, beta 14 at K = %.3f %%", 100 * ks[i]),
            $sformatf("alpha %0d, beta %0d; expected %0d, %0d", gn_a, gn_b, gexp(2, x), gexp(14, x)));
      // beta's kick in ps of per-cycle error (Tref * K * beta / 512) against the reference's
      kick_ref = 4000.0 * 0.0049 * 14 / 512.0;
      kick = 4000.0 * ks[i] * gn_b / 512.0;
      if ($abs(kick / kick_ref - 1.0) > worst) worst = $abs(kick / kick_ref - 1.0);
      check($abs(kick / kick_ref - 1.0) <= 0.5 / 14.0 * 2.0,
            $sformatf("gain_norm beta kick held in ps at K = %.3f %%", 100 * ks[i]),
            $sformatf("%.3f ps against %.3f ps", kick, kick_ref));
      note($sformatf("gain_norm K = %.3f %%: alpha %0d, beta %0d, beta kick %.3f ps (reference %.3f ps)",
                     100 * ks[i], gn_a, gn_b, kick, kick_ref));
    end
    // exhaustive over the gains at four X, random X
    bad = 0;
    for (int g = 0; g < 256; g++) begin
      x = (g % 4 == 0) ? 26000 : (g % 4 == 1) ? 30368 : (g % 4 == 2) ? 52245 : int'(rnd() % 262144);
      gn_ai = 8'(g); gn_bi = 8'(255 - g); gn_x = 18'(x);
      @(posedge clk); #0.5;
      if (gn_a != gexp(g, x) || gn_b != gexp(255 - g, x)) bad++;
    end
    check(bad == 0, "gain_norm law over every gain setting", $sformatf("%0d of 256 wrong", bad));
    // no measurement: unscaled
    gn_xv = 0; gn_ai = 16; gn_bi = 32; gn_x = 12345;
    @(posedge clk); #0.5;
    check(gn_a == 16 && gn_b == 32, "gain_norm passes the settings without a measured K",
          $sformatf("alpha %0d, beta %0d", gn_a, gn_b));
  endtask

  // ---------------------------------------------------------------- 6. lock_detect
  logic ld_rst = 1, ld_en = 0, ld_eq = 0, ld_rail = 0, ld_clr = 0, ld_lock, ld_loss, ld_sticky, ld_slow;
  logic [7:0] ld_cnt;
  lock_detect u_ld (
      .clk(clk), .rst(ld_rst), .en(ld_en), .early_q(ld_eq), .rail_loss(ld_rail), .lw_lock(4'd6),
      .lock_min(8'd16), .lw_loss(4'd8), .loss_min(8'd16), .clr_status(ld_clr), .lock(ld_lock),
      .loss(ld_loss), .loss_slow(ld_slow), .loss_sticky(ld_sticky), .loss_cnt(ld_cnt));

  task automatic ld_cycle(input bit e);
    #0.5 ld_eq = e;
    @(posedge clk);
  endtask

  task automatic test_lock_detect();
    int when, nloss;
    ld_rst = 1; repeat (2) @(posedge clk); #0.5 ld_rst = 0; ld_en = 1;
    // alternating decisions: lock at the end of the first 64-cycle window
    when = -1;
    for (int k = 0; k < 70; k++) begin ld_cycle(k % 2); #0.1 if (ld_lock && when < 0) when = k; end
    check(when == 63, "lock declared after one window of alternating decisions",
          $sformatf("lock at cycle %0d, expected 63", when));
    // a window with too few of one decision (12 early in 64) does not declare lock
    ld_en = 0; @(posedge clk); #0.5 ld_en = 1;
    for (int k = 0; k < 130; k++) ld_cycle(k % 16 < 3);
    #0.1 check(!ld_lock, "no lock on mostly one-sided decisions (12 of 64)", "lock declared");
    // exactly 16 of 64 locks
    ld_en = 0; @(posedge clk); #0.5 ld_en = 1;
    for (int k = 0; k < 64; k++) ld_cycle(k % 4 == 0);
    #0.1 check(ld_lock, "lock on 16 of 64 (the minimum)", "no lock");
    // one-sided decisions: loss at the end of the 256-cycle window; sticky and counted
    for (int k = 0; k < 192; k++) ld_cycle(k % 2);  // to the end of the present loss window
    nloss = 0; when = -1;
    for (int k = 0; k < 300; k++) begin
      ld_cycle(k < 5 ? 0 : 1);  // 5 late then early: fewer than 16 late in the window
      #0.1 if (ld_loss) begin nloss++; if (when < 0) when = k; end
    end
    check(when == 255 && nloss == 1, "loss on one-sided decisions over the 256-cycle window",
          $sformatf("loss at cycle %0d (%0d events), expected 255 (1)", when, nloss));
    check(!ld_lock && ld_sticky && ld_cnt == 1, "loss clears lock, sets the sticky bit, counts 1",
          $sformatf("lock %0d, sticky %0d, count %0d", ld_lock, ld_sticky, ld_cnt));
    check(!ld_slow, "loss on early decisions: loss_slow 0 (the ring fast)", $sformatf("loss_slow %0d", ld_slow));
    // relock (the windows restarted at the loss, 44 cycles ago), then the rail with no band left
    for (int k = 0; k < 84; k++) ld_cycle(k % 2);
    #0.1 check(ld_lock, "relock after a loss", "no lock");
    #0.5 ld_rail = 1; @(posedge clk); #0.5 ld_rail = 0;
    #0.1 check(!ld_lock && ld_cnt == 2 && ld_loss && ld_slow == !ld_eq, "loss on a rail with no band left",
               $sformatf("lock %0d, count %0d, loss_slow %0d with early %0d", ld_lock, ld_cnt, ld_slow, ld_eq));
    ld_clr = 1; @(posedge clk); #0.5 ld_clr = 0;
    check(!ld_sticky && ld_cnt == 2, "clr_status clears the sticky bit, keeps the count",
          $sformatf("sticky %0d, count %0d", ld_sticky, ld_cnt));
    // late decisions (6 early in the window): loss_slow 1
    nloss = 0;
    for (int k = 0; k < 600 && nloss == 0; k++) begin
      ld_cycle(k < 64 ? k % 2 : (k % 40 == 0));
      #0.1 if (ld_loss) nloss++;
    end
    check(nloss == 1 && ld_slow && ld_cnt == 3, "loss on late decisions: loss_slow 1 (the ring slow)",
          $sformatf("%0d losses, loss_slow %0d, count %0d", nloss, ld_slow, ld_cnt));
    // en low clears lock
    for (int k = 0; k < 64; k++) ld_cycle(k % 2);
    #0.5 ld_en = 0; @(posedge clk); #0.1;
    check(!ld_lock, "lock cleared when the detector is disabled", "lock held");
    ld_en = 0;
  endtask

  // ---------------------------------------------------------------- 7. drift alone (the hop's decision)
  logic dr_rst = 1, dr_en = 0, dr_ld = 0, dr_load, dr_frz, dr_hop, dr_ref, dr_upok, dr_dnok;
  logic [13:0] dr_i = 8192, dr_pre, dr_up, dr_dn;
  logic [3:0] dr_band = 7, dr_bn;
  drift u_dr (
      .clk(clk), .rst(dr_rst), .en(dr_en), .i_q(dr_i), .band(dr_band), .st_ld(dr_ld), .st_clr(1'b0),
      .st_up_in(14'd5120 + 14'd100), .st_dn_in(14'd5376), .up_ok_in(1'b1), .dn_ok_in(1'b1),
      .hop_load(dr_load), .hop_pre(dr_pre), .hop_freeze(dr_frz), .band_nxt(dr_bn), .hop(dr_hop),
      .refined(dr_ref), .step_up(dr_up), .step_dn(dr_dn), .up_ok(dr_upok), .dn_ok(dr_dnok));

  // a drift with a 3-cycle hop: the filter and the modulator frozen for the two cycles after the hop edge
  logic d3_load, d3_frz, d3_hop, d3_ref, d3_upok, d3_dnok;
  logic [13:0] d3_pre, d3_up, d3_dn;
  logic [3:0] d3_bn;
  drift #(.HOLD(3), .REFINE(16)) u_d3 (
      .clk(clk), .rst(dr_rst), .en(dr_en), .i_q(dr_i), .band(dr_band), .st_ld(dr_ld), .st_clr(1'b0),
      .st_up_in(14'd5120 + 14'd100), .st_dn_in(14'd5376), .up_ok_in(1'b1), .dn_ok_in(1'b1),
      .hop_load(d3_load), .hop_pre(d3_pre), .hop_freeze(d3_frz), .band_nxt(d3_bn), .hop(d3_hop),
      .refined(d3_ref), .step_up(d3_up), .step_dn(d3_dn), .up_ok(d3_upok), .dn_ok(d3_dnok));

  task automatic test_drift();
    int ok, seen;
    string fz;
    dr_rst = 1; repeat (2) @(posedge clk); #0.5 dr_rst = 0;
    dr_ld = 1; @(posedge clk); #0.5 dr_ld = 0; dr_en = 1;
    // in the threshold zone with a large preload fraction: no hop; (28.0 codes - 10.195) has fraction .805
    dr_i = 14'(28 * 512 + 0); #0.1;
    check(!dr_load, "drift waits while the preload's fraction is large", $sformatf("hop_load %0d", dr_load));
    // the fraction small: I - step = 14436 - 5220 = 9216 = 18.0 codes
    dr_i = 14'(28 * 512 + 100); #0.1;
    check(dr_load && dr_pre == 9216 && dr_bn == 8, "drift hops up on a small fraction",
          $sformatf("hop_load %0d, preload %0d, band_nxt %0d", dr_load, dr_pre, dr_bn));
    @(posedge clk); #0.1;
    check(dr_hop && !dr_load, "drift: hop high for the hop cycle, one decision only",
          $sformatf("hop %0d, hop_load %0d", dr_hop, dr_load));
    @(posedge clk); #0.1;
    check(!dr_hop, "drift: hop one cycle", "hop still high");
    // refinement after 256 cycles: the settled I is 9216 + 40 -> step_up falls by 40
    dr_i = 14'(9216 + 40);
    seen = 0;
    repeat (260) begin @(posedge clk); #0.1 if (dr_ref) seen++; end
    check(seen == 1 && dr_up == 5220 - 40, "drift refines the up step from the settled integrator",
          $sformatf("refined %0d times, step_up %0d, expected %0d", seen, dr_up, 5220 - 40));
    // within 1 code of the rail: hop whatever the fraction
    dr_band = 8;
    dr_i = 14'(29 * 512 + 300); #0.1;
    check(dr_load && dr_pre == 29 * 512 + 300 - (5220 - 40), "drift forced hop within 1 code of the rail",
          $sformatf("hop_load %0d, preload %0d", dr_load, dr_pre));
    @(posedge clk); #0.5 dr_i = 8192;  // landed mid-range
    repeat (257) @(posedge clk);
    // down: I < 3 codes, step_dn 5376 (10.5 codes): 1500 + 5376 = 6876 (fraction 220 LSB: wait)
    dr_i = 14'(1500); #0.1;
    check(!dr_load, "drift down waits on a large fraction", $sformatf("hop_load %0d", dr_load));
    dr_i = 14'(1280); #0.1;  // 1280 + 5376 = 6656 = 13.0 codes: fraction 0
    check(dr_load && dr_pre == 6656 && dr_bn == 7, "drift hops down on a small fraction",
          $sformatf("hop_load %0d, preload %0d, band_nxt %0d", dr_load, dr_pre, dr_bn));
    @(posedge clk); #0.5;
    // no band left: band 15 at the upper threshold, band 0 at the lower one
    repeat (257) @(posedge clk);
    dr_band = 15; dr_i = 14'(29 * 512 + 300); #0.1;
    ok = !dr_load;
    dr_band = 0; dr_i = 14'(600); #0.1;
    ok = ok && !dr_load;
    check(ok, "drift: no hop beyond band 15 or below band 0", "hop_load set");
    // disabled: no hop
    dr_band = 7; dr_i = 14'(29 * 512 + 300); dr_en = 0; #0.1;
    check(!dr_load, "drift: no hop when not tracking", "hop_load set");
    // HOLD = 3 (u_d3): the hop edge, then the filter and the modulator frozen two cycles; refined after
    dr_rst = 1; repeat (2) @(posedge clk); #0.5 dr_rst = 0;
    dr_ld = 1; @(posedge clk); #0.5 dr_ld = 0; dr_en = 1; dr_band = 7;
    dr_i = 14'(28 * 512 + 100); #0.1;
    fz = "";
    for (int j = 0; j < 5; j++) begin
      fz = {fz, $sformatf("%0d%0d", d3_load, d3_frz)};
      @(posedge clk); #0.1;
      if (j == 0) dr_i = 9216 + 40;
    end
    check(fz == "1001010000", "drift with HOLD = 3: the hop edge, then two frozen cycles",
          $sformatf("(hop_load, freeze) a cycle: %s", fz));
    repeat (16) @(posedge clk); #0.1;
    check(d3_up == 5220 - 40, "drift with HOLD = 3: refined after the hold and REFINE cycles",
          $sformatf("step_up %0d", d3_up));
    dr_en = 0;
  endtask

  // ---------------------------------------------------------------- 8. sasra_ctrl on a behavioural loop
  logic c_rst = 1, c_early = 0, c_preset = 0, c_clr = 0;
  logic [3:0] c_bpre = 8;
  logic [13:0] c_pre = 8192;
  logic [4:0] c_n = 16;
  logic [7:0] c_acq = 64, c_atrk = 2, c_btrk = 14, c_rlen = 16;
  logic [30:0] c_t;
  logic [15:1] c_bt;
  logic c_fast, c_rl, c_rs, c_hop, c_lock, c_sticky, c_eq, c_nbad, c_kbad, c_ron;
  logic [4:0] c_ndiv, c_code;
  logic [7:0] c_lcnt, c_a, c_b;
  logic [2:0] c_state;
  logic [3:0] c_band;
  logic [13:0] c_i, c_up, c_dn;
  logic [17:0] c_x;
  sasra_ctrl u_ctrl (
      .clk(clk), .rst(c_rst), .cnt(cnt), .early(c_early), .preset(c_preset), .band_pre(c_bpre),
      .preload(c_pre), .ndiv_in(c_n), .alpha_trk(c_atrk), .beta_trk(c_btrk), .alpha_acq(8'd16),
      .beta_acq(8'd32), .lw_band(4'd5), .lw_fine(4'd7), .lw_step(4'd8), .settle(8'd16),
      .rst_cyc(8'd50), .acq_cyc(c_acq), .run_len(c_rlen), .alpha_run(8'd16), .beta_run(8'd32),
      .lw_lock(4'd6), .lock_min(8'd16), .lw_loss(4'd8),
      .loss_min(8'd16), .clr_status(c_clr), .t(c_t), .bt(c_bt), .fast(c_fast), .rl_en(c_rl),
      .ndiv(c_ndiv), .restart(c_rs), .hop(c_hop), .lock(c_lock), .loss_sticky(c_sticky),
      .loss_cnt(c_lcnt), .state(c_state), .band(c_band), .i_q(c_i), .code(c_code), .early_q(c_eq),
      .n_bad(c_nbad), .k_bad(c_kbad), .run_on(c_ron), .alpha(c_a), .beta(c_b), .x_q8(c_x), .step_up(c_up),
      .step_dn(c_dn));

  // behavioural loop: the DAC's output v (codes) follows the thermometer count through one pole of
  // TAU_C cycles, jumps to it on the fast-settle one-shot; the band from the load lines; the detector
  // compares the ring's N periods with Tref, with JIT_PS rms of per-cycle jitter, every realigned cycle.
  real v_dac = 16.0, TAU_C = 3.0, JIT_PS = 1.5, drift_rel = 0.0, delta_ps = 0.0;
  bit det_stuck = 0;
  int cyc = 0;
  function automatic int band_of(input logic [15:1] b);
    return 15 - ones(32'(b));
  endfunction
  always @(posedge clk) begin
    cyc++;
    #0.2;
    if (mode == 2) begin
      if (c_fast) v_dac = ones(32'(c_t));
      else v_dac = v_dac + (ones(32'(c_t)) - v_dac) * (1.0 - $exp(-1.0 / TAU_C));
      scale = 1.0 + drift_rel;
      f_ring = fmod(band_of(c_bt), v_dac);
      delta_ps = 1000.0 * (c_ndiv / f_ring - TREF) + JIT_PS * gauss();
      if (det_stuck) c_early = 1;
      else if (c_rl) c_early = delta_ps < 0.0;
      else c_early = rnd() & 1;
    end
  end

  int st_seen[$], st_cyc[$];
  always @(posedge clk) begin
    #0.3;
    if (mode == 2 && (st_seen.size() == 0 || st_seen[$] != c_state)) begin
      st_seen.push_back(c_state);
      st_cyc.push_back(cyc);
    end
  end

  function automatic string st_list();
    string s;
    s = "";
    foreach (st_seen[i]) s = {s, $sformatf("%0d", st_seen[i])};
    return s;
  endfunction

  function automatic string pfx(input int n);  // the first n states seen
    string s;
    s = "";
    foreach (st_seen[i]) if (i < n) s = {s, $sformatf("%0d", st_seen[i])};
    return s;
  endfunction

  // one drift hop: the ring's frequency ramps at 4e-6 a cycle until the drift hops, then 300 cycles on
  real dnj = 0.0;  // per-cycle error without the jitter, ps
  always @(posedge clk) begin
    #0.25;
    if (mode == 2) dnj = 1000.0 * (c_ndiv / f_ring - TREF);
  end

  task automatic hop_run(input bit up);
    int k, hop_cyc, ok, i_b, p_exp, b0, st0;
    real s_mod, pk_hop, rms_pre, acc;
    string d;
    d = up ? "up" : "down";
    hop_cyc = -1; ok = 1; b0 = c_band; acc = 0.0; pk_hop = 0.0;
    st0 = up ? c_up : c_dn;
    for (k = 0; k < 60000 && hop_cyc < 0; k++) begin
      @(posedge clk);
      #0.1;
      drift_rel = drift_rel + (up ? -4.0e-6 : 4.0e-6);
      acc = 0.97 * acc + 0.03 * dnj * dnj;
      if (u_ctrl.hop_load) begin  // the cycle before the hop edge
        i_b = c_i;
        p_exp = up ? c_i - c_up : c_i + c_dn;
        rms_pre = $sqrt(acc);
        @(posedge clk); #0.1;
        hop_cyc = k;
        check(c_i == p_exp && u_ctrl.y_q == p_exp, {"hop ", d, ": integrator and y loaded with the preload (no beta)"},
              $sformatf("I %0d, y %0d, expected %0d", c_i, u_ctrl.y_q, p_exp));
        check(c_code == (p_exp + 256) / 512 && ones(32'(c_t)) == c_code,
              {"hop ", d, ": the DAC shows the rounded preload"},
              $sformatf("code %0d, lines %0d, expected %0d", c_code, ones(32'(c_t)), (p_exp + 256) / 512));
        check(u_ctrl.u_dsm.r1 == 0 && u_ctrl.u_dsm.r2 == 0, {"hop ", d, ": the modulator's residues cleared"},
              $sformatf("r1 %0d, r2 %0d", u_ctrl.u_dsm.r1, u_ctrl.u_dsm.r2));
        check(c_fast && c_hop && c_band == (up ? b0 + 1 : b0 - 1) && band_of(c_bt) == c_band,
              {"hop ", d, ": fast, hop and the band lines move at the hop edge"},
              $sformatf("fast %0d, hop %0d, band %0d (lines %0d) from %0d", c_fast, c_hop, c_band,
                        band_of(c_bt), b0));
        check((p_exp % 512) <= 64 || (p_exp % 512) >= 448 || (up ? i_b >= 29 * 512 : i_b < 2 * 512),
              {"hop ", d, ": taken where the preload's fraction is small"},
              $sformatf("preload %0d (fraction %0d LSB), I %0d", p_exp, p_exp % 512, i_b));
        for (int j = 0; j < 8; j++) begin
          #0.2 if ($abs(dnj) > pk_hop) pk_hop = $abs(dnj);
          if (j == 0) check(!u_ctrl.hop_load, {"hop ", d, ": one hop"}, "a second hop at once");
          @(posedge clk); #0.1;
          if (j == 0) check(!c_fast && !c_hop, {"hop ", d, ": fast one cycle"}, $sformatf("fast %0d", c_fast));
        end
        note($sformatf("ctrl: hop %s: per-cycle error (no jitter) %.2f ps rms before, %.2f ps peak over the 8 cycles from the hop edge (behavioural DAC and ring)",
                       d, rms_pre, pk_hop));
      end
      if (!c_lock) ok = 0;
    end
    check(hop_cyc > 0, {"hop ", d, ": the drift reaches the threshold and hops"}, "no hop in 60000 cycles");
    repeat (300) @(posedge clk);
    #0.4;
    s_mod = up ? 28.0 - code_for(b0 + 1, fmod(b0, 28.0)) : code_for(b0 - 1, fmod(b0, 3.0)) - 3.0;
    check(ok && c_lock && c_lcnt == 0, {"hop ", d, ": lock held through the drift and the hop"},
          $sformatf("lock %0d, losses %0d", c_lock, c_lcnt));
    check($abs((up ? c_up : c_dn) / 512.0 - s_mod) <= 0.3, {"hop ", d, ": the refined step within 0.3 code of the model"},
          $sformatf("%.3f codes, model %.3f", (up ? c_up : c_dn) / 512.0, s_mod));
    note($sformatf("ctrl: hop %s %0d -> %0d after %0d cycles of drift; step %.3f codes measured, %.3f refined (model %.3f)",
                   d, b0, c_band, hop_cyc, st0 / 512.0, (up ? c_up : c_dn) / 512.0, s_mod));
  endtask

  // relock from any band (issue 14): the ring's law multiplied by ratio while tracking; out: the present band
  // can no longer hold the target. Known answers: one loss; the reach count at the rail the decisions point
  // to; then the fine search in the present band (states 6 3 4 7 5 6) or the band search at once (6 3 2 3 4 7
  // 5 6), the step phase counting A and C only and scaling the table where the table's band is within 4
  // (else measuring; the table within 0.3 code of the model's steps: DR-7); lock in the
  // present band (in reach) or the band whose mid-code count is nearest the target (the band search's choice;
  // either of two within two counts), at the model's code, within 2,500 cycles (10 us) of the loss (as the
  // cold start's from reset); the time from the step is printed.
  bit rc_seen = 0;
  always @(posedge clk) if (mode == 2 && u_ctrl.u_bs.rc) rc_seen = 1;
  task automatic ring_step(input real ratio, input bit out, input bit scaled, input string nm);
    int lc0, t_lock, t_loss, b0, up_exp, b_exp, b_alt;
    real c_true, d, dbest;
    string st_exp, b;
    lc0 = c_lcnt; b0 = c_band; t_lock = -1; t_loss = -1; rc_seen = 0;
    up_exp = ratio < 1.0;  // a slower ring: late decisions, the upper rail
    st_seen.delete(); st_cyc.delete();
    @(posedge clk); #0.1 drift_rel = (1.0 + drift_rel) * ratio - 1.0;
    for (int k = 0; k < 6000 && t_lock < 0; k++) begin
      @(posedge clk); #0.4;
      if (c_lcnt > lc0 && t_loss < 0) t_loss = k;
      if (c_lock && c_lcnt > lc0) t_lock = k;
    end
    repeat (200) @(posedge clk);
    #0.4;
    st_exp = "634756";
    if (out) st_exp = "63234756";
    c_true = code_for(c_band, 4.0);
    b_exp = b0; b_alt = b0;
    if (out) begin  // the band search's choice on the model (fmod carries the step)
      dbest = 1e9;
      for (int j = 0; j < 16; j++) begin
        d = $abs(fmod(j, 16.0) - 4.0);
        if (d < dbest) begin dbest = d; b_exp = j; end
      end
      for (int j = 0; j < 16; j++)
        if (j != b_exp && $abs(fmod(j, 16.0) - 4.0) - dbest < 2.0 * 4.0 / 128.0) b_alt = j;
    end
    b = "";
    foreach (st_seen[i]) if (i > 0) b = {b, $sformatf(" %0d@%0d", st_seen[i], st_cyc[i] - st_cyc[0])};
    begin  // the step phase: A and C only where the table is scaled (about 560 cycles), else all four
      int d4;
      d4 = -1;
      foreach (st_seen[i]) if (st_seen[i] == 4 && i + 1 < st_seen.size()) d4 = st_cyc[i + 1] - st_cyc[i];
      check(scaled ? d4 > 0 && d4 < 700 : d4 > 1000,
            {"relock, ", nm, scaled ? ": the table scaled (A and C only)" : ": the steps measured (no table within reach)"},
            $sformatf("%0d cycles in state 4", d4));
    end
    check(c_lcnt == lc0 + 1 && st_list() == st_exp && rc_seen && u_ctrl.reach_out == out
          && u_ctrl.loss_slow == up_exp,
          {"relock, ", nm, out ? ": the reach count, then the band search at once" :
                                 ": the reach count, then the fine search in the present band"},
          $sformatf("losses %0d (expected %0d), states %s (expected %s), reach count %0d, reach_out %0d, loss_slow %0d",
                    c_lcnt - lc0, 1, st_list(), st_exp, rc_seen, u_ctrl.reach_out, u_ctrl.loss_slow));
    check(t_lock > 0 && t_lock - t_loss <= 2500 && c_lock && (c_band == b_exp || c_band == b_alt)
          && $abs(c_i / 512.0 - c_true) < 0.3,
          {"relock, ", nm, ": locked in the expected band at the model's code within 2,500 cycles of the loss"},
          $sformatf("lock %0d cycles after the loss, lock %0d, band %0d from %0d (expected %0d or %0d), I %.3f codes, model %.3f",
                    t_lock - t_loss, c_lock, c_band, b0, b_exp, b_alt, c_i / 512.0, c_true));
    begin
      real s_up, s_dn;
      s_up = 28.0 - code_for(c_band + 1, fmod(c_band, 28.0));
      s_dn = code_for(c_band - 1, fmod(c_band, 3.0)) - 3.0;
      check(u_ctrl.up_ok && u_ctrl.dn_ok && $abs(c_up / 512.0 - s_up) <= 0.3 && $abs(c_dn / 512.0 - s_dn) <= 0.3,
            {"relock, ", nm, ": the scaled table within 0.3 code of the model's steps"},
            $sformatf("up_ok %0d, dn_ok %0d, up %.3f (model %.3f), down %.3f (model %.3f) codes", u_ctrl.up_ok,
                      u_ctrl.dn_ok, c_up / 512.0, s_up, c_dn / 512.0, s_dn));
    end
    note($sformatf("ctrl: relock, %s: ring x %.4f, band %0d -> %0d, loss %0d cycles after the step, lock %0d after the loss (%.2f us from the step); state entries from the step:%s",
                   nm, ratio, b0, c_band, t_loss, t_lock - t_loss, t_lock * 0.004, b));
  endtask

  task automatic test_ctrl();
    int t0, t_lock, k, ok, rs_before, t_n;
    real ft, c_true;
    // a ring whose target sits at band 6.4 at mid-code (N = 16)
    ft = 4.0; F0 = ft / $pow(RR, 6.4); drift_rel = 0.0; scale = 1.0;
    mode = 2;
    c_n = 16; c_preset = 0; c_acq = 64;
    c_rst = 1;
    #0.1;
    check(c_code == 16 && c_bt == 15'h007F && c_rl == 0 && c_rs == 1 && c_ndiv == 16,
          "ctrl in reset: DAC mid-code, band 8, realignment off, restart, N on the outputs at once",
          $sformatf("code %0d, bt %b, rl_en %0d, restart %0d, ndiv %0d", c_code, c_bt, c_rl, c_rs, c_ndiv));
    repeat (4) @(posedge clk);
    st_seen.delete(); st_cyc.delete();
    #0.5 c_rst = 0; t0 = cyc;
    begin  // restart stays up with no gap as rst falls, for RESTART_CYC cycles of step 1; I at mid-code
      string rs;
      int ibad;
      rs = ""; ibad = 0;
      for (int j = 0; j < 6; j++) begin
        @(posedge clk); #0.4;
        rs = {rs, $sformatf("%0d", c_rs)};
        if (c_i != 8192 || c_code != 16) ibad++;
      end
      check(rs == "111000" && ibad == 0, "ctrl: step 1 restart with no gap as rst falls, DAC at mid-code",
            $sformatf("restart after each edge %s, %0d cycles off mid-code", rs, ibad));
    end
    t_lock = -1;
    for (k = 0; k < 4000 && t_lock < 0; k++) begin
      @(posedge clk); #0.4;
      if (c_lock) t_lock = cyc - t0;
    end
    check(t_lock > 0 && t_lock <= 2500, "ctrl: lock from reset within 2,500 reference cycles (10 us)",
          $sformatf("lock after %0d cycles", t_lock));
    note($sformatf("ctrl: lock after %0d reference cycles from reset (%.2f us), band %0d, I %.3f codes",
                   t_lock, t_lock * 0.004, c_band, c_i / 512.0));
    begin
      string b;
      b = "";
      foreach (st_seen[i]) if (i > 0) b = {b, $sformatf(" %0d@%0d", st_seen[i], st_cyc[i] - t0)};
      note($sformatf("ctrl: state entries (state@cycle from reset):%s, lock@%0d", b, t_lock));
    end
    repeat (200) @(posedge clk);
    #0.4;
    check(st_list() == "01234756", "ctrl: states 0 held in reset, 1 reset, 2 band, 3 fine, 4 step, 7 restart, 5 acquire, 6 track",
          $sformatf("states seen %s", st_list()));
    c_true = code_for(c_band, ft);
    check(c_band == 6 && $abs(c_i / 512.0 - c_true) < 0.25 && c_lock,
          "ctrl: locked in band 6 at the model's code",
          $sformatf("band %0d, I %.3f codes, model %.3f", c_band, c_i / 512.0, c_true));
    check(c_x != 0 && c_a == gexp(2, c_x) && c_b == gexp(14, c_x), "ctrl: tracking gains scaled by the measured K",
          $sformatf("alpha %0d, beta %0d at 1/K = %.1f codes", c_a, c_b, c_x / 256.0));
    note($sformatf("ctrl: K %.3f %% a code, tracking alpha %0d, beta %0d; steps up %.2f, down %.2f codes",
                   25600.0 / c_x, c_a, c_b, c_up / 512.0, c_dn / 512.0));
    // ---- drift: the ring slows (as with heat): the integrator climbs to the upper threshold and hops
    // up; then it speeds up (cooling) until the integrator falls to the lower threshold and hops down
    hop_run(1'b1);
    hop_run(1'b0);
    // ---- loss of lock: the detector stuck early; back to 3, then to 2 on the second failure
    st_seen.delete();
    det_stuck = 1;
    for (k = 0; k < 1200; k++) @(posedge clk);
    #0.4;
    check(c_sticky && c_lcnt >= 1 && pfx(2) == "63",
          "loss of lock (one-sided decisions) goes back to the fine search",
          $sformatf("sticky %0d, count %0d, states %s", c_sticky, c_lcnt, st_list()));
    for (k = 0; k < 3000 && c_lcnt < 2; k++) @(posedge clk);
    repeat (3) @(posedge clk);
    #0.4;
    check(c_lcnt == 2 && c_state == 2, "the second failure in a row goes back to the band search",
          $sformatf("count %0d, state %0d, states %s", c_lcnt, c_state, st_list()));
    det_stuck = 0;
    t_lock = -1;
    for (k = 0; k < 4000 && t_lock < 0; k++) begin @(posedge clk); #0.4 if (c_lock) t_lock = k; end
    check(t_lock > 0, "relock after the losses", "no lock in 4000 cycles");
    c_clr = 1; @(posedge clk); #0.5 c_clr = 0;
    check(!c_sticky && c_lcnt == 2, "clr_status clears the sticky loss bit", $sformatf("sticky %0d", c_sticky));
    // ---- relock from any band: in reach (8 % fast, about 10 codes), then out of reach (4 bands fast, then
    // back), each after the failure count has cleared
    repeat (4200) @(posedge clk);
    ring_step(1.08, 0, 1, "ring 8 % fast, within the present band's reach");
    repeat (4200) @(posedge clk);
    ring_step(RR * RR * RR * RR, 1, 0, "ring 4 bands fast, beyond the present band's lower rail (band 0, 5 bands away)");
    repeat (4200) @(posedge clk);
    ring_step(1.0 / (1.08 * RR * RR * RR * RR), 1, 0, "ring back (4 bands and 8 % slow), beyond the present band's upper rail (from band 0's table)");
    c_clr = 1; @(posedge clk); #0.5 c_clr = 0;
    // ---- case 5: a new N while locked clears lock; restart before the new N; band search; relock
    repeat (100) @(posedge clk);
    #0.5 c_n = 15;
    @(posedge clk); #0.4;   // the seq takes the new N at this edge; the pins move at the next two
    check(!c_rs && c_ndiv == 16, "case 5: the pins one edge after the new N", $sformatf("restart %0d", c_rs));
    @(posedge clk); #0.4;
    rs_before = c_rs;
    ok = c_ndiv == 16;
    @(posedge clk); #0.4;
    check(rs_before && ok && !c_lock, "case 5: restart rises before the new N reaches the divider, lock cleared",
          $sformatf("restart %0d with ndiv still 16: %0d, lock %0d", rs_before, ok, c_lock));
    check(c_ndiv == 15 && c_rs, "case 5: the new N loaded while the divider is held clear",
          $sformatf("ndiv %0d, restart %0d", c_ndiv, c_rs));
    st_seen.delete();
    t_lock = -1; t_n = cyc;
    for (k = 0; k < 4000 && t_lock < 0; k++) begin @(posedge clk); #0.4 if (c_lock) t_lock = cyc - t_n; end
    check(t_lock > 0 && t_lock <= 2500 && pfx(3) == "723",
          "case 5: band search and lock at N = 15",
          $sformatf("lock after %0d cycles, states %s", t_lock, st_list()));
    note($sformatf("ctrl: case 5: lock at N = 15 after %0d reference cycles from the new N", t_lock));
    c_true = code_for(c_band, 3.75);  // fmod carries the drift
    check($abs(c_i / 512.0 - c_true) < 0.3, "case 5: locked at the model's code for N = 15",
          $sformatf("band %0d, I %.3f codes, model %.3f", c_band, c_i / 512.0, c_true));
    // an illegal N is refused
    #0.5 c_n = 19;
    repeat (3) @(posedge clk); #0.4;
    check(c_nbad && c_ndiv == 15 && c_lock, "an illegal N (19) is refused and lock kept",
          $sformatf("n_bad %0d, ndiv %0d, lock %0d", c_nbad, c_ndiv, c_lock));
    c_n = 15;
    // ---- preset start (benches): acquire at once from the preset band and code
    c_rst = 1; c_preset = 1; c_bpre = 4'(c_band); c_pre = 14'(c_i); c_acq = 8;
    #0.1;
    check(c_rl == 0 && c_rs == 0 && c_code == (c_pre + 256) / 512 && band_of(c_bt) == c_bpre,
          "preset reset: realignment off (the ring free while held), no restart, preset code and band at once",
          $sformatf("rl_en %0d, restart %0d, code %0d, band %0d", c_rl, c_rs, c_code, band_of(c_bt)));
    repeat (3) @(posedge clk);
    #0.5 c_rst = 0;
    @(posedge clk); #0.4;
    check(c_state == 5 && c_rl == 1 && c_a == 16, "preset: acquire with the unscaled gear gains",
          $sformatf("state %0d, rl_en %0d, alpha %0d", c_state, c_rl, c_a));
    t_lock = -1;
    for (k = 0; k < 400 && t_lock < 0; k++) begin @(posedge clk); #0.4 if (c_lock) t_lock = k; end
    check(t_lock > 0 && t_lock <= 100 && c_state == 6, "preset: lock within 100 cycles, track",
          $sformatf("lock after %0d cycles, state %0d", t_lock, c_state));
    c_preset = 0;
    mode = 0;
  endtask

  // ---------------------------------------------------------------- 8b. the run gear (review DR-28)
  // run_len 16 (shorter than the register block's reset, 96, so that the cases are short and the limit-cycle
  // case stricter), alpha_run 16, beta_run 32 (unscaled in the preset start, as the tracking 2 and 14). Known
  // answers: in the locked behavioural loop's limit cycle the gear is never
  // armed; from a preset start (acq_cyc 0: tracking from the release) the first edge is the sequencer's hold
  // (tracking gains, no run counted), so 16 late decisions are counted at edges 2 to 17 and edges 1 to 17
  // step I by +2 (y = I + 14), edges 18 on by +16 (y = I + 32), the gear armed after edge 17; the first early
  // decision steps by -2 (y = I - 14) and disarms it; 16 early decisions later the gear steps by -16. Runs of
  // 15 never arm it; run_len 0 never.
  function automatic string steps_of(input int n, input int v);
    string r;
    r = "";
    for (int j = 0; j < n; j++) r = {r, $sformatf(" %0d", v)};
    return r;
  endfunction

  task automatic test_run_gear();
    int k, armed, run, run_max, e_prev, i0, ybad, lcnt0;
    string s, want;
    // the locked loop's limit cycle (sasra_ctrl locked at N = 15 by test_ctrl's preset start)
    mode = 2; armed = 0; run = 0; run_max = 0; e_prev = -1; lcnt0 = c_lcnt;
    for (k = 0; k < 4000; k++) begin
      @(posedge clk); #0.4;
      if (c_ron) armed++;
      run = (int'(c_eq) == e_prev) ? run + 1 : 1;
      e_prev = int'(c_eq);
      if (run > run_max) run_max = run;
    end
    check(c_lock && c_state == 6 && armed == 0 && c_lcnt == lcnt0,
          "run gear: never armed in the locked loop's limit cycle (4,000 cycles)",
          $sformatf("lock %0d, state %0d, armed %0d cycles, losses %0d, longest run %0d", c_lock, c_state,
                    armed, c_lcnt - lcnt0, run_max));
    note($sformatf("ctrl: run gear: the locked behavioural loop's longest one-sided run in 4,000 cycles: %0d",
                   run_max));
    mode = 0;
    // one-sided late decisions from a preset start
    c_rst = 1; c_preset = 1; c_bpre = 4'd8; c_pre = 14'd8192; c_acq = 0; c_early = 0;
    repeat (3) @(posedge clk);
    #0.5 c_rst = 0;
    s = ""; i0 = c_i; ybad = 0;
    for (k = 0; k < 24; k++) begin
      @(posedge clk); #0.4;
      s = {s, $sformatf(" %0d", int'(c_i) - i0)};
      if (int'(u_ctrl.y_q) - int'(c_i) != (k < 17 ? 14 : 32)) ybad++;
      i0 = c_i;
    end
    want = {steps_of(17, 2), steps_of(7, 16)};
    check(s == want && ybad == 0 && c_ron && c_a == 16 && c_b == 32,
          "run gear: engages after 16 one-sided decisions (alpha 2 to 16, beta 14 to 32)",
          $sformatf("steps of I:%s (want%s), %0d edges with y - I off, armed %0d, alpha %0d, beta %0d", s, want,
                    ybad, c_ron, c_a, c_b));
    // the first sign change
    c_early = 1;
    s = ""; ybad = 0;
    for (k = 0; k < 21; k++) begin
      @(posedge clk); #0.4;
      s = {s, $sformatf(" %0d", int'(c_i) - i0)};
      if (int'(u_ctrl.y_q) - int'(c_i) != (k < 16 ? -14 : -32)) ybad++;
      if (k == 0 && c_ron) ybad += 100;
      i0 = c_i;
    end
    want = {steps_of(16, -2), steps_of(5, -16)};
    check(s == want && ybad == 0,
          "run gear: releases at the first sign change, engages again 16 decisions into the new run",
          $sformatf("steps of I:%s (want%s), %0d edges with y - I off (100: armed after the change)", s, want,
                    ybad));
    // runs of 15: never armed
    armed = 0; ybad = 0;
    for (k = 0; k < 300; k++) begin
      c_early = (k / 15) % 2 == 1;  // late first: the early run before ends at k = 0
      @(posedge clk); #0.4;
      if (c_ron) armed++;
      if (k > 0 && int'(c_i) - i0 != (c_eq ? -2 : 2)) ybad++;
      i0 = c_i;
    end
    check(armed == 0 && ybad == 0, "run gear: runs of 15 decisions never arm it",
          $sformatf("armed %0d cycles, %0d steps not the tracking alpha", armed, ybad));
    // run_len 0: off
    c_rlen = 0; c_early = 0; armed = 0; ybad = 0;
    for (k = 0; k < 200; k++) begin
      @(posedge clk); #0.4;
      if (c_ron) armed++;
      if (k > 0 && int'(c_i) - i0 != 2) ybad++;
      i0 = c_i;
    end
    check(armed == 0 && ybad == 0, "run gear: run_len 0 is off (200 one-sided decisions at the tracking alpha)",
          $sformatf("armed %0d cycles, %0d steps not 2", armed, ybad));
    c_rlen = 16; c_preset = 0; c_acq = 64; c_early = 0;
    mode = 0;
  endtask


  // ---- the bottom band (doc/failures, model-ramp-bottom-band): N = 12 held at 0 C only in bands 0 to 2
  // (lock codes about 18.2, 11.5 and 5.0, as the model's fit at fast, N = 12), the model's settings
  // (tracking 3 and 24, the gear's 64 edges). The model bench's ramp start: the preset start in band 0 six
  // codes below its lock code (the bench's RAMP_FORCE_CODES), so that the loss detection fires and the
  // logic runs its fine search and step measurement in band 0; then the ring slows (heat) until the drift
  // hops up to band 1, and speeds up again (cooling) until it hops back down to band 0. Known answers: lock
  // held through both hops, no search, and each step within 0.3 code of the model's (DR-7). Before band 0
  // measured the down step of the hop 1 -> 0, band 1 had none after the hop up: the cooling walked the
  // integrator to the lower rail and lock was lost.
  // the ring's frequency ramps by rate a cycle until the drift hops (at most max_k cycles), then 600 cycles on;
  // hop_cyc is the hop's cycle (-1 if none), lost the cycles with the lock bit low
  task automatic drift_to_hop(input real rate, input int max_k, output int hop_cyc, output int lost);
    hop_cyc = -1; lost = 0;
    for (int k = 0; k < max_k && (hop_cyc < 0 || k < hop_cyc + 600); k++) begin
      @(posedge clk); #0.4;
      if (hop_cyc < 0) drift_rel = drift_rel + rate;
      if (c_hop && hop_cyc < 0) hop_cyc = k;
      if (!c_lock) lost++;
    end
  endtask

  task automatic bottom_band();
    int hop_cyc, lost, lcnt0;
    real c0, s_up, s_dn;
    KK = 0.0097; RR = 1.067; K2 = -0.00003;
    F0 = 3.0 / (1.0 + KK * 2.24 + K2 * 2.24 * 2.24);  // band 0 holds 3.0 GHz at 18.24 codes
    drift_rel = 0.0; scale = 1.0; det_stuck = 0;
    mode = 2;
    c0 = code_for(0, 3.0);
    c_n = 12; c_preset = 1; c_bpre = 0; c_pre = 14'($rtoi((c0 - 6.0) * 512.0)); c_acq = 64;
    c_atrk = 3; c_btrk = 24;
    c_rst = 1;
    repeat (4) @(posedge clk);
    st_seen.delete(); st_cyc.delete();
    #0.5 c_rst = 0;
    repeat (3000) @(posedge clk);
    #0.4;
    note($sformatf("ctrl: bottom band (N = 12, band 0 at %.2f codes): 3000 cycles after the preset start 6 codes below: lock %0d, band %0d, I %.3f codes, loss count %0d, up_ok %0d, dn_ok %0d, steps up %.3f, down %.3f codes, states %s",
                   c0, c_lock, c_band, c_i / 512.0, c_lcnt, u_ctrl.up_ok, u_ctrl.dn_ok, c_up / 512.0,
                   c_dn / 512.0, st_list()));
    begin
      string b;
      b = "";
      foreach (st_seen[i]) if (i > 0) b = {b, $sformatf(" %0d@%0d", st_seen[i], st_cyc[i] - st_cyc[0])};
      note($sformatf("ctrl: bottom band: state entries (state@cycle from release):%s", b));
    end
    check(c_lock && c_band == 0 && c_lcnt == 1 && u_ctrl.up_ok && pfx(6) == "056347",
          "bottom band: the forced loss, the fine search and step measurement in band 0, locked",
          $sformatf("lock %0d, band %0d, losses %0d, up_ok %0d, states %s", c_lock, c_band, c_lcnt,
                    u_ctrl.up_ok, st_list()));
    s_up = 28.0 - code_for(1, fmod(0, 28.0));
    check(u_ctrl.up_ok && $abs(c_up / 512.0 - s_up) <= 0.3, "bottom band: the measured up step 0 -> 1",
          $sformatf("%.3f codes, model %.3f", c_up / 512.0, s_up));
    // heat: up to band 1
    lcnt0 = c_lcnt; st_seen.delete(); st_cyc.delete();
    drift_to_hop(-2.0e-6, 80000, hop_cyc, lost);
    check(hop_cyc > 0 && c_band == 1 && lost == 0 && c_lcnt == lcnt0 && st_list() == "6",
          "bottom band: hop up 0 -> 1 with lock held",
          $sformatf("hop at cycle %0d, band %0d, %0d cycles unlocked, %0d losses, states %s", hop_cyc, c_band,
                    lost, c_lcnt - lcnt0, st_list()));
    note($sformatf("ctrl: bottom band: hop up after %0d cycles of heat, band %0d, I %.3f codes; up_ok %0d, dn_ok %0d, steps up %.3f, down %.3f codes",
                   hop_cyc, c_band, c_i / 512.0, u_ctrl.up_ok, u_ctrl.dn_ok, c_up / 512.0, c_dn / 512.0));
    // cooling: back down to band 0
    s_dn = code_for(0, fmod(1, 3.0)) - 3.0;
    check(u_ctrl.dn_ok && $abs(c_dn / 512.0 - s_dn) <= 0.3,
          "bottom band: in band 1 after the hop, a down step 1 -> 0 within 0.3 code of the model",
          $sformatf("dn_ok %0d, %.3f codes, model %.3f", u_ctrl.dn_ok, c_dn / 512.0, s_dn));
    drift_to_hop(2.0e-6, 120000, hop_cyc, lost);
    check(hop_cyc > 0 && c_band == 0 && lost == 0 && c_lcnt == lcnt0 && st_list() == "6",
          "bottom band: hop down 1 -> 0 with lock held",
          $sformatf("hop at cycle %0d, band %0d, %0d cycles unlocked, %0d losses, states %s", hop_cyc, c_band,
                    lost, c_lcnt - lcnt0, st_list()));
    note($sformatf("ctrl: bottom band: hop down after %0d cycles of cooling, band %0d, I %.3f codes, lock %0d",
                   hop_cyc, c_band, c_i / 512.0, c_lock));
    c_preset = 0; c_atrk = 2; c_btrk = 14; drift_rel = 0.0;
    KK = 0.008; RR = 1.07; K2 = -0.00005;
    mode = 0;
  endtask

  // ---------------------------------------------------------------- 9. the d_cosim wrapper's vector map
  logic w_clk = 0, w_early = 0, w_cnt = 0, w_rst = 1, w_pre = 1, w_clr = 0;
  logic [4:0] w_n = 16;
  logic [3:0] w_band = 5;
  logic [13:0] w_preload = 8392;
  logic [7:0] w_at = 2, w_bt = 14, w_aa = 16, w_ba = 32, w_acq = 4;
  logic [68:0] w_din;
  logic [92:0] w_dout;
  logic [20:0] w_d3;
  logic [23:0] w_d2, w_d1, w_d0;
  assign w_din = {w_acq, w_ba, w_aa, w_bt, w_at, w_preload, w_band, w_n, w_clr, w_pre, w_rst, w_cnt,
                  w_early, w_clk};
  sasra_ctrl_cosim u_cos (.din_hi(w_din[68:46]), .din_mid(w_din[45:23]), .din_lo(w_din[22:0]),
                          .dout_3(w_d3), .dout_2(w_d2), .dout_1(w_d1), .dout_0(w_d0));
  assign w_dout = {w_d3, w_d2, w_d1, w_d0};

  task automatic w_tick();
    #2 w_clk = 1;
    #2 w_clk = 0;
  endtask

  task automatic test_wrapper();
    int i0;
    // preset reset: the outputs at once
    #0.1;
    check(w_dout[72:68] == 16 && w_dout[30:0] == 31'h0000_FFFF && w_dout[45:31] == 15'b000_0011_1111_1111
          && w_dout[46] == 0 && w_dout[51:47] == 16 && w_dout[52] == 0 && w_dout[73] == 0,
          "wrapper preset reset: code, DAC lines, band lines, rl_en, ndiv, fast, restart",
          $sformatf("code %0d, bt %b, rl_en %0d, ndiv %0d, fast %0d, restart %0d", w_dout[72:68],
                    w_dout[45:31], w_dout[46], w_dout[51:47], w_dout[52], w_dout[73]));
    repeat (3) w_tick();
    check(w_dout[66:53] == 8392 && w_dout[87:85] == 0 && w_dout[91:88] == 5 && w_dout[92] == 0,
          "wrapper: I, state 0 in reset, band, n_bad",
          $sformatf("I %0d, state %0d, band %0d, n_bad %0d", w_dout[66:53], w_dout[87:85], w_dout[91:88],
                    w_dout[92]));
    w_rst = 0; w_early = 0;
    begin  // the gear's alpha 16 at acq_cyc = 4 edges (the first is the edge that sees rst low), then 2
      string steps;
      steps = "";
      i0 = w_dout[66:53];
      for (int k = 0; k < 8; k++) begin
        w_tick();
        steps = {steps, $sformatf(" %0d", int'(w_dout[66:53]) - i0)};
        i0 = w_dout[66:53];
        if (k == 0) check(w_dout[87:85] == 5, "wrapper: acquire after rst", $sformatf("state %0d", w_dout[87:85]));
      end
      check(steps == " 16 16 16 16 2 2 2 2" && w_dout[87:85] == 6,
            "wrapper: gear alpha 16 for acq_cyc = 4 edges, then track with alpha 2",
            $sformatf("steps of I:%s, state %0d", steps, w_dout[87:85]));
    end
    // alternating decisions: lock (bit 75) after the 64-cycle window
    for (int k = 0; k < 80; k++) begin w_early = k[0]; w_tick(); end
    check(w_dout[75] == 1 && w_dout[76] == 0 && w_dout[84:77] == 0, "wrapper: lock bit, no loss",
          $sformatf("lock %0d, loss %0d, count %0d", w_dout[75], w_dout[76], w_dout[84:77]));
    w_early = 1;
    for (int k = 0; k < 520; k++) w_tick();  // a whole 256-cycle loss window of one-sided decisions
    check(w_dout[75] == 0 && w_dout[76] == 1 && w_dout[84:77] == 1 && w_dout[87:85] == 3,
          "wrapper: loss bit, count and the fine search's state",
          $sformatf("lock %0d, loss %0d, count %0d, state %0d", w_dout[75], w_dout[76], w_dout[84:77],
                    w_dout[87:85]));
    w_n = 20; w_tick();
    check(w_dout[92] == 1, "wrapper: n_bad for N = 20", $sformatf("n_bad %0d", w_dout[92]));
  endtask

  initial begin
    test_freq_count();
    test_band_search();
    test_udiv();
    test_gain_norm();
    test_lock_detect();
    test_drift();
    test_ctrl();
    test_run_gear();
    bottom_band();
    test_wrapper();
    test_udiv_mul();
    note($sformatf("%0d cases, %0d failed", ncase, nfail));
    $display("failures = %0d", nfail);
    $finish(0);
  end
endmodule
