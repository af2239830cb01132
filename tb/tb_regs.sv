`timescale 1ns / 1fs
// RTL bench of the register block through the product's top, sasra_top (regs + sasra_ctrl), on the same
// kind of behavioural loop as tb_ctrl (a ring in equal-ratio bands with a gain per code, one DAC pole with
// the fast-settle, a detector with jitter on every realigned cycle). The bus is driven as the simple bus's
// master does it: a setup cycle, then an access cycle. Known answers come from the register map
// (tb/regs_map.svh, generated from the map with the C header), not from the RTL:
//   0. reset (review DR-24): every output of sasra_top known from the second rising clock edge in reset (one
//      whole cycle: early_q has no reset and takes early on the falling edge), through the reset and the
//      held loop after it, and on every cycle of the whole bench;
//   1. every register reads its reset value (the map's), prdata never unknown, pready in the access cycle;
//   2. every read-write register: the ends of its range accepted, one past each end refused (the value
//      kept, STATUS.REFUSED and REFUSED_ADDR set), writes to read-only and unmapped addresses refused;
//   3. from reset to lock through the bus (CTRL.RUN);
//   4. refused N and gains while locked: the registers, the loop's N, lock and state unchanged;
//   5. review case 5: an accepted N while locked clears lock, holds the divider clear (restart) before the
//      new N reaches the divider, restarts at the band search and relocks at the new N;
//   5b. a drift hop (the ring slowed until the integrator reaches the upper threshold): HOP_CNT counts it,
//      lock held, no search;
//   6. fuzz (fixed seed): random legal and illegal writes and random reads while locked; refused values
//      flagged and kept, accepted ones read back, no unknown prdata, no lock lost for the legal writes that
//      keep N. The legal writes keep N and CTRL.RUN = 1 and leave the loss window's two settings alone
//      (LW_LOSS, LOSS_MIN: they decide what a loss is); their illegal values are among the illegal writes.
// Each failed case prints one line on stderr ("FAIL name: ..."); the only stdout line is the last,
// "failures = N". Icarus Verilog 13, -g2012; fixed seed; lengths by cycle count.
module tb_regs;
  localparam real TREF = 4.0;  // ns

  logic [31:0] rng = 32'h0BAD_5EED;   // this bench's fixed seed
  `include "tb_check.svh"
  `include "regs_map.svh"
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

  // ---------------------------------------------------------------- clocks and the behavioural loop
  logic clk = 0;
  always #2 clk = ~clk;  // rising edges at 2 + 4k ns
  real f_ring = 4.0;     // GHz
  logic cnt = 0;
  initial begin
    #0.123;
    forever #(2.0 / f_ring) cnt = ~cnt;  // cnt = ring / 4
  end
  // f(b, c) = F0 RR^b (1 + KK (c - 16) + K2 (c - 16)^2)
  real F0 = 4.0 / $pow(1.07, 6.4), RR = 1.07, KK = 0.008, K2 = -0.00005, scale = 1.0;
  function automatic real fmod(input int b, input real c);
    return scale * F0 * $pow(RR, b) * (1.0 + KK * (c - 16.0) + K2 * (c - 16.0) * (c - 16.0));
  endfunction

  logic rst = 1, early = 0;
  logic psel = 0, penable = 0, pwrite = 0;
  logic [5:0] paddr = 0;
  logic [15:0] pwdata = 0;
  logic [15:0] prdata;
  logic pready;
  logic [30:0] t;
  logic [15:1] bt;
  logic fast, rl_en, restart, hop, lock, loss_sticky, early_q, n_bad;
  logic [4:0] ndiv, code;
  logic [7:0] loss_cnt;
  logic [2:0] state;
  logic [3:0] band;
  logic [13:0] i_q;
  sasra_top u_top (
      .clk(clk), .rst(rst), .cnt(cnt), .early(early), .psel(psel), .penable(penable), .pwrite(pwrite),
      .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .t(t), .bt(bt), .fast(fast),
      .rl_en(rl_en), .ndiv(ndiv), .restart(restart), .hop(hop), .lock(lock), .loss_sticky(loss_sticky),
      .loss_cnt(loss_cnt), .state(state), .band(band), .i_q(i_q), .code(code), .early_q(early_q),
      .n_bad(n_bad));

  real v_dac = 16.0, TAU_C = 3.0, JIT_PS = 1.5, delta_ps = 0.0;
  int cyc = 0;
  function automatic int band_of(input logic [15:1] b);
    return 15 - ones(32'(b));
  endfunction
  always @(posedge clk) begin
    cyc++;
    #0.2;
    if (fast) v_dac = ones(32'(t));
    else v_dac = v_dac + (ones(32'(t)) - v_dac) * (1.0 - $exp(-1.0 / TAU_C));
    f_ring = fmod(band_of(bt), v_dac);
    delta_ps = 1000.0 * (ndiv / f_ring - TREF) + JIT_PS * gauss();
    if (rl_en) early = delta_ps < 0.0;
    else early = rnd() & 1;
  end

  // the loop's lock line and state, watched every cycle
  int unlocked = 0;     // cycles with lock low while watching
  bit watch = 0;
  int st_seen[$];
  always @(posedge clk) begin
    #0.3;
    if (watch && !lock) unlocked++;
    if (st_seen.size() == 0 || st_seen[$] != state) st_seen.push_back(state);
  end
  function automatic string st_list();
    string s;
    s = "";
    foreach (st_seen[i]) s = {s, $sformatf("%0d", st_seen[i])};
    return s;
  endfunction

  // ---------------------------------------------------------------- the bus master
  int xreads = 0, noready = 0, nreads = 0;
  task automatic bus_write(input logic [5:0] a, input logic [15:0] d);
    #0.5 psel = 1; penable = 0; pwrite = 1; paddr = a; pwdata = d;
    @(posedge clk);
    #0.5 penable = 1;
    #0.1 if (pready !== 1'b1) noready++;
    @(posedge clk);
    #0.5 psel = 0; penable = 0; pwrite = 0;
  endtask
  task automatic bus_read(input logic [5:0] a, output logic [15:0] d);
    #0.5 psel = 1; penable = 0; pwrite = 0; paddr = a;
    @(posedge clk);
    #0.5 penable = 1;
    #0.1 if (pready !== 1'b1) noready++;
    d = prdata;
    nreads++;
    if ((^prdata) === 1'bx) begin
      xreads++;
      if (xreads <= 3) note($sformatf("prdata unknown at address 0x%02h: %b", a, prdata));
    end
    @(posedge clk);
    #0.5 psel = 0; penable = 0;
  endtask
  function automatic int field(input logic [15:0] v, input int lsb, input int w);
    return (v >> lsb) & ((1 << w) - 1);
  endfunction
  task automatic status(output logic [15:0] s);
    bus_read(M_STATUS, s);
  endtask
  task automatic clear_status();  // CTRL.CLR_STATUS with CTRL.RUN as it is (read, then write)
    logic [15:0] c;
    bus_read(M_CTRL, c);
    bus_write(M_CTRL, c | 16'(1 << M_CTRL_CLR_STATUS_LSB));
  endtask

  // the index of a read-write register in the map's lists (-1: none)
  function automatic int rw_index(input int a);
    for (int i = 0; i < M_NRW; i++) if (m_rw_addr(i) == a) return i;
    return -1;
  endfunction
  // a read-write register's expected read-back of an accepted value (CTRL reads RUN only)
  function automatic int readback(input int a, input int v);
    return a == M_CTRL ? (v & (1 << M_CTRL_RUN_LSB)) : v;
  endfunction

  // ---------------------------------------------------------------- 0. reset: every output known
  // every output of sasra_top, prdata as it stands between accesses too
  function automatic bit outputs_known();
    return (^{prdata, pready, t, bt, fast, rl_en, ndiv, restart, hop, lock, loss_sticky, loss_cnt, state, band,
              i_q, code, early_q, n_bad}) !== 1'bx;
  endfunction
  int xout = 0;    // clock cycles with an unknown output bit, from the second rising edge in reset on
  bit xwatch = 0;
  always @(posedge clk) begin
    #0.3;
    if (xwatch && !outputs_known()) begin
      xout++;
      if (xout <= 3)
        note($sformatf("unknown output at %0t: t %b bt %b fast %b rl_en %b ndiv %b restart %b hop %b lock %b loss %b loss_cnt %b state %b band %b i_q %b code %b early_q %b n_bad %b prdata %b pready %b",
                       $time, t, bt, fast, rl_en, ndiv, restart, hop, lock, loss_sticky, loss_cnt, state, band, i_q, code,
                       early_q, n_bad, prdata, pready));
    end
  end
  task automatic test_reset_outputs();
    rst = 1;
    repeat (2) @(posedge clk);
    xwatch = 1;            // this edge on: the first rising edge set every register with a reset, the falling early_q
    repeat (2) @(posedge clk);
    #0.5 rst = 0;
    repeat (20) @(posedge clk);  // the loop held (CTRL.RUN 0 after reset)
    #0.4;
    check(xout == 0, "regs: reset: every output of sasra_top known from the second clock edge in reset and 20 cycles after",
          $sformatf("%0d cycles with an unknown output bit", xout));
  endtask

  // ---------------------------------------------------------------- 1, 2. resets and ranges
  task automatic test_resets_ranges();
    logic [15:0] d, s, ra;
    int bad, i, v;
    bit ok;
    rst = 1; repeat (3) @(posedge clk); #0.5 rst = 0;
    bad = 0;
    for (i = 0; i < M_NRW; i++) begin
      bus_read(6'(m_rw_addr(i)), d);
      if (d !== 16'(m_rw_reset(i))) begin
        bad++;
        note($sformatf("register 0x%02h reads %0d after reset, the map's reset is %0d", m_rw_addr(i), d, m_rw_reset(i)));
      end
    end
    check(bad == 0, "regs: every read-write register reads the map's reset value", $sformatf("%0d differ", bad));
    bus_read(M_ID, d);
    check(d === 16'(M_ID_VALUE), "regs: ID", $sformatf("0x%04h, the map's 0x%04h", d, M_ID_VALUE));
    status(s);
    check(field(s, M_STATUS_LOCK_LSB, 1) == 0 && field(s, M_STATUS_LOSS_LSB, 1) == 0
          && field(s, M_STATUS_REFUSED_LSB, 1) == 0 && field(s, M_STATUS_RUN_LSB, 1) == 0
          && field(s, M_STATUS_STATE_LSB, M_STATUS_STATE_W) == 0 && state == 0 && restart,
          "regs: after reset the loop is held (RUN 0, state 0, divider held clear), no lock, no sticky bits",
          $sformatf("status 0x%04h, state %0d, restart %0d", s, state, restart));
    bad = 0;
    for (i = 0; i < M_NRO; i++) begin  // every read-only register reads a known value in reset
      bus_read(6'(m_ro_addr(i)), d);
      if ((^d) === 1'bx) bad++;
    end
    check(bad == 0, "regs: every read-only register known after reset", $sformatf("%0d unknown", bad));
    // ranges: the ends accepted, one past each end refused and the value kept
    bad = 0;
    for (i = 0; i < M_NRW; i++) begin
      int a;
      a = m_rw_addr(i);
      if (a == M_CTRL) continue;  // RUN would start the loop: CTRL's range is tried below
      for (int e = 0; e < 4; e++) begin
        v = e == 0 ? m_rw_min(i) : e == 1 ? m_rw_max(i) : e == 2 ? m_rw_min(i) - 1 : m_rw_max(i) + 1;
        if (v < 0) continue;
        clear_status();
        bus_write(6'(a), 16'(v));
        bus_read(6'(a), d);
        status(s);
        if (e < 2) ok = d == 16'(v) && field(s, M_STATUS_REFUSED_LSB, 1) == 0;
        else begin
          bus_read(M_REFUSED_ADDR, d);  // the kept value is the last accepted: the max (e = 1)
          ok = field(s, M_STATUS_REFUSED_LSB, 1) == 1 && d == 16'(a);
          bus_read(6'(a), d);
          ok = ok && d == 16'(m_rw_max(i));
        end
        if (!ok) begin
          bad++;
          note($sformatf("register 0x%02h, write %0d: reads %0d, status 0x%04h", a, v, d, s));
        end
      end
      bus_write(6'(a), 16'(m_rw_reset(i)));  // back to the reset value
    end
    check(bad == 0, "regs: each register's range ends accepted, one past each end refused and the value kept",
          $sformatf("%0d cases wrong", bad));
    // CTRL above its range, read-only and unmapped addresses: refused, nothing changed
    clear_status();
    bus_write(M_CTRL, 16'd4);
    status(s);
    bus_read(M_CTRL, d);
    check(field(s, M_STATUS_REFUSED_LSB, 1) == 1 && d == 0 && state == 0, "regs: CTRL = 4 refused, the loop still held",
          $sformatf("status 0x%04h, CTRL %0d, state %0d", s, d, state));
    bad = 0;
    for (i = 0; i < 64; i++) begin
      if (rw_index(i) >= 0) continue;
      clear_status();
      bus_read(6'(i), d);
      bus_write(6'(i), ~d);
      status(s);
      bus_read(M_REFUSED_ADDR, ra);
      ok = field(s, M_STATUS_REFUSED_LSB, 1) == 1 && ra == 16'(i);
      bus_read(6'(i), s);
      if (!ok || (i == M_ID && s != d)) bad++;
    end
    check(bad == 0, "regs: writes to read-only and unmapped addresses refused", $sformatf("%0d not refused", bad));
    clear_status();
    status(s);
    check(field(s, M_STATUS_REFUSED_LSB, 1) == 0, "regs: CLR_STATUS clears REFUSED", $sformatf("status 0x%04h", s));
    check(noready == 0, "regs: pready in every access cycle", $sformatf("%0d access cycles without pready", noready));
  endtask

  // ---------------------------------------------------------------- 3. reset to lock through the bus
  task automatic run_to_lock(input string nm, input int max_polls, output int polls);
    logic [15:0] s;
    polls = 0;
    do begin
      status(s);
      polls++;
    end while (field(s, M_STATUS_LOCK_LSB, 1) == 0 && polls < max_polls);
    check(field(s, M_STATUS_LOCK_LSB, 1) == 1 && lock, {"regs: ", nm, ": STATUS.LOCK read, the lock line agrees"},
          $sformatf("after %0d polls: status 0x%04h, lock line %0d, state %0d", polls, s, lock, state));
  endtask

  task automatic test_start();
    logic [15:0] s, d;
    int polls;
    st_seen.delete();
    bus_write(M_CTRL, 16'(1 << M_CTRL_RUN_LSB));
    run_to_lock("start from reset", 1500, polls);
    note($sformatf("regs: locked from CTRL.RUN after %0d status polls (2 cycles a poll), states %s, band %0d",
                   polls, st_list(), band));
    check(st_list() == "01234756", "regs: the start goes 0 held, 1 reset, 2 band, 3 fine, 4 step, 7 restart, 5 acquire, 6 track",
          $sformatf("states %s", st_list()));
    status(s);
    check(field(s, M_STATUS_STATE_LSB, M_STATUS_STATE_W) == state && field(s, M_STATUS_BAND_LSB, M_STATUS_BAND_W) == band
          && field(s, M_STATUS_RUN_LSB, 1) == 1, "regs: STATUS carries the state, the band and RUN",
          $sformatf("status 0x%04h, state %0d, band %0d", s, state, band));
    bus_read(M_SEARCH_CNT, d);
    check(d == 1, "regs: one search started", $sformatf("SEARCH_CNT %0d", d));
    bus_read(M_ALPHA_EFF, d);
    check(d == u_top.u_ctrl.alpha && d != 0, "regs: ALPHA_EFF is the logic's gain in use",
          $sformatf("ALPHA_EFF %0d, logic %0d", d, u_top.u_ctrl.alpha));
    bus_read(M_KINV, d);
    check(d == u_top.u_ctrl.x_q8[17:2] && d != 0, "regs: KINV is the fine search's 1/K",
          $sformatf("KINV %0d, logic %0d", d, u_top.u_ctrl.x_q8 >> 2));
  endtask

  // ---------------------------------------------------------------- 4. refused N and gains while locked
  task automatic test_refused_locked();
    logic [15:0] s, d, bad_v[12];
    logic [5:0] bad_a[12];
    int nbad, st0, n0, a0, lc0, i;
    bad_a = '{M_NDIV, M_NDIV, M_NDIV, M_NDIV, M_NDIV, M_ALPHA_TRK, M_ALPHA_TRK, M_BETA_TRK, M_BETA_TRK,
              M_ALPHA_ACQ, M_BETA_ACQ, M_BETA_TRK};
    bad_v = '{16'd19, 16'd11, 16'd0, 16'd31, 16'h0110, 16'd0, 16'd65, 16'd0, 16'd255, 16'd0, 16'd200, 16'h1018};
    nbad = 0;
    watch = 1; unlocked = 0;
    st0 = state; n0 = ndiv; a0 = u_top.u_ctrl.alpha; lc0 = loss_cnt;
    for (int k = 0; k < 12; k++) begin
      int prev;
      bus_read(bad_a[k], d);
      prev = d;
      clear_status();
      bus_write(bad_a[k], bad_v[k]);
      status(s);
      bus_read(bad_a[k], d);
      if (field(s, M_STATUS_REFUSED_LSB, 1) != 1 || d != prev || !lock || state != st0 || ndiv != n0
          || restart) begin
        nbad++;
        note($sformatf("refused write 0x%02h <- %0d: status 0x%04h, reads %0d (was %0d), lock %0d, state %0d, ndiv %0d",
                       bad_a[k], bad_v[k], s, d, prev, lock, state, ndiv));
      end
    end
    repeat (300) @(posedge clk);  // a whole loss window after the last refused write
    #0.4;
    check(nbad == 0 && unlocked == 0 && loss_cnt == lc0 && u_top.u_ctrl.alpha == a0,
          "regs: N 19, 11, 0, 31, 0x110 and gains 0, 65, 200, 255 refused while locked: flagged, values, N, lock and state kept",
          $sformatf("%0d writes wrong, %0d cycles unlocked, losses %0d, alpha %0d (was %0d)", nbad, unlocked,
                    loss_cnt - lc0, u_top.u_ctrl.alpha, a0));
    watch = 0;
    clear_status();
  endtask

  // ---------------------------------------------------------------- 5. case 5 through the bus
  task automatic test_case5();
    logic [15:0] s, d;
    int polls, rs_early, k, n_at_rs;
    bit held;
    string seen, sl;
    // the write's access cycle ends at the edge that loads NDIV; the sequencer sees the new N one edge later
    st_seen.delete();
    #0.5 psel = 1; penable = 0; pwrite = 1; paddr = M_NDIV; pwdata = 16'd15;
    @(posedge clk);
    #0.5 penable = 1;
    @(posedge clk);
    #0.5 psel = 0; penable = 0; pwrite = 0;
    rs_early = 0; n_at_rs = -1; seen = ""; held = 0;
    for (k = 0; k < 6; k++) begin  // restart before ndiv moves, with ndiv still 16; lock falls
      #0.1 seen = {seen, $sformatf(" %0d/%0d/%0d", restart, ndiv, lock)};
      if (restart && ndiv == 16 && n_at_rs < 0) n_at_rs = k;
      if (ndiv == 15 && !restart) rs_early = 1;
      if (ndiv == 15 && restart && !lock) held = 1;
      @(posedge clk); #0.3;
    end
    check(n_at_rs >= 0 && rs_early == 0 && held,
          "regs: case 5: the new N: restart rises before N reaches the divider, the divider held clear, lock cleared",
          $sformatf("(restart/ndiv/lock) after each edge:%s", seen));
    run_to_lock("case 5, relock at N = 15", 1500, polls);
    sl = st_list();
    check(sl.substr(0, 1) == "72" || sl.substr(0, 2) == "672",
          "regs: case 5: the ring restart, then the band search",
          $sformatf("states %s", st_list()));
    bus_read(M_NDIV, d);
    check(d == 15 && ndiv == 15, "regs: case 5: NDIV reads 15", $sformatf("NDIV %0d, divider %0d", d, ndiv));
    bus_read(M_SEARCH_CNT, d);
    check(d == 2, "regs: case 5: the second search counted", $sformatf("SEARCH_CNT %0d", d));
    status(s);
    note($sformatf("regs: case 5: relocked at N = 15 after %0d polls, states %s, status 0x%04h", polls, st_list(), s));
    // an accepted write of the same N changes nothing
    st_seen.delete();
    watch = 1; unlocked = 0;
    bus_write(M_NDIV, 16'd15);
    repeat (20) @(posedge clk);
    #0.4;
    check(unlocked == 0 && !restart && st_list() == "6", "regs: NDIV written with the present N: no restart, lock kept",
          $sformatf("%0d cycles unlocked, restart %0d, states %s", unlocked, restart, st_list()));
    watch = 0;
  endtask

  // ---------------------------------------------------------------- 5b. a hop, counted
  task automatic test_hop();
    logic [15:0] d, s0, s1;
    int k, hops, b0;
    bus_read(M_SEARCH_CNT, s0);
    b0 = band;
    watch = 1; unlocked = 0; hops = 0;
    st_seen.delete();
    for (k = 0; k < 60000 && hops == 0; k++) begin  // the ring slows (as with heat) until a hop
      @(posedge clk); #0.4;
      scale = scale - 4.0e-6;
      if (hop) hops++;
    end
    repeat (300) @(posedge clk);
    #0.4;
    bus_read(M_HOP_CNT, d);
    bus_read(M_SEARCH_CNT, s1);
    check(hops == 1 && d == 1 && band == b0 + 1 && unlocked == 0 && s1 == s0 && st_list() == "6",
          "regs: a drift hop up: HOP_CNT 1, lock held, no search counted",
          $sformatf("hop line high %0d cycles, HOP_CNT %0d, band %0d from %0d, %0d cycles unlocked, searches %0d to %0d, states %s",
                    hops, d, band, b0, unlocked, s0, s1, st_list()));
    note($sformatf("regs: hop up %0d -> %0d after %0d cycles of drift, HOP_CNT %0d", b0, band, k, d));
    watch = 0;
  endtask

  // ---------------------------------------------------------------- 6. fuzz
  task automatic test_fuzz();
    int shadow[64];
    int nwr = 0, nill = 0, nleg = 0, bad_leg = 0, bad_ill = 0, bad_end = 0, a, v, i, lc0, st0, x0;
    logic [15:0] d, s;
    for (i = 0; i < M_NRW; i++) begin
      bus_read(6'(m_rw_addr(i)), d);
      shadow[m_rw_addr(i)] = d;
    end
    lc0 = loss_cnt; st0 = state;
    watch = 1; unlocked = 0; x0 = xreads;
    st_seen.delete();
    for (int k = 0; k < 600; k++) begin
      int r;
      r = rnd() % 8;
      if (r < 3) begin  // a legal write that keeps N and RUN and leaves the loss window alone
        do i = rnd() % M_NRW; while (m_rw_addr(i) == M_LW_LOSS || m_rw_addr(i) == M_LOSS_MIN);
        a = m_rw_addr(i);
        if (a == M_NDIV) v = shadow[M_NDIV];
        else if (a == M_CTRL) v = 1 + 2 * (rnd() & 1);
        else v = m_rw_min(i) + rnd() % (m_rw_max(i) - m_rw_min(i) + 1);
        bus_write(6'(a), 16'(v));
        bus_read(6'(a), d);
        status(s);
        nleg++;
        shadow[a] = readback(a, v);
        if (d != 16'(shadow[a]) || field(s, M_STATUS_REFUSED_LSB, 1) != 0) begin
          bad_leg++;
          if (bad_leg <= 3) note($sformatf("fuzz: legal write 0x%02h <- %0d: reads %0d, status 0x%04h", a, v, d, s));
        end
      end else if (r < 6) begin  // an illegal write: a value outside the range, or a read-only or unmapped address
        if (r == 5) begin
          do a = rnd() % 64; while (rw_index(a) >= 0);
          v = rnd() & 16'hFFFF;
        end else begin
          i = rnd() % M_NRW;
          a = m_rw_addr(i);
          if (m_rw_min(i) > 0 && (rnd() & 1)) v = rnd() % m_rw_min(i);
          else v = m_rw_max(i) + 1 + rnd() % (16'hFFFF - m_rw_max(i));
        end
        bus_write(6'(a), 16'(v));
        status(s);
        bus_read(M_REFUSED_ADDR, d);
        nill++;
        if (field(s, M_STATUS_REFUSED_LSB, 1) != 1 || d != 16'(a)) begin
          bad_ill++;
          if (bad_ill <= 3) note($sformatf("fuzz: illegal write 0x%02h <- %0d not flagged: status 0x%04h", a, v, s));
        end
        if (rw_index(a) >= 0) begin
          bus_read(6'(a), d);
          if (d != 16'(shadow[a])) begin
            bad_ill++;
            if (bad_ill <= 3) note($sformatf("fuzz: illegal write 0x%02h <- %0d changed it to %0d", a, v, d));
          end
        end
        clear_status();
      end else begin  // a read of any address
        bus_read(6'(rnd() % 64), d);
      end
      nwr++;
    end
    for (i = 0; i < M_NRW; i++) begin  // at the end every register holds its last accepted value
      bus_read(6'(m_rw_addr(i)), d);
      if (d != 16'(shadow[m_rw_addr(i)])) bad_end++;
    end
    repeat (300) @(posedge clk);
    #0.4;
    check(bad_ill == 0, "regs: fuzz: every illegal write refused, flagged and its register kept",
          $sformatf("%0d of %0d wrong", bad_ill, nill));
    check(bad_leg == 0 && bad_end == 0, "regs: fuzz: every legal write accepted and read back",
          $sformatf("%0d of %0d wrong, %0d registers off the shadow at the end", bad_leg, nleg, bad_end));
    check(xreads == x0, "regs: fuzz: no unknown bit on prdata", $sformatf("%0d reads with an unknown bit", xreads - x0));
    check(unlocked == 0 && loss_cnt == lc0 && st_list() == "6",
          "regs: fuzz: no lock lost for the legal writes that keep N",
          $sformatf("%0d cycles unlocked, %0d losses, states %s", unlocked, loss_cnt - lc0, st_list()));
    note($sformatf("regs: fuzz: %0d transfers, %0d legal writes, %0d illegal writes, seed 0x0BAD5EED", nwr, nleg, nill));
    watch = 0;
  endtask

  initial begin
    test_reset_outputs();
    test_resets_ranges();
    test_start();
    test_refused_locked();
    test_case5();
    test_hop();
    test_fuzz();
    check(xout == 0, "regs: no unknown output bit of sasra_top on any cycle, whole bench",
          $sformatf("%0d cycles with an unknown output bit", xout));
    check(xreads == 0 && noready == 0, "regs: no unknown prdata and pready in every access cycle, whole bench",
          $sformatf("%0d unknown reads of %0d, %0d access cycles without pready", xreads, nreads, noready));
    note($sformatf("%0d cases, %0d failed", ncase, nfail));
    $display("failures = %0d", nfail);
    $finish(0);
  end
endmodule
