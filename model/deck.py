"""The phase-domain model of the Sasra loop as an ngspice deck (Sasra architecture, Model and budget).

Stepped at the reference rate (review DR-18): one breakpoint a reference cycle, no picosecond pulse.

  ring      d(tie)/dt = 1 - f(vctl, band, T)/(N fref) + w, never reset     (model/ring_phase.va, OpenVAF)
            tie: the ring's Nth edge less the reference edge, summed from time 0 (ps); w its frequency noise.
  realign   delta = tie(t) - tie(t - Tref), tie a cycle ago from a matched lossless line, for a cycle that
            began at a realigned edge (rl_en high after it, latched after the logic's lines move); else
            delta = tie - hold, hold being tie at the last realigned edge (it tracks the line's output while
            realigning, within TAU_HOLD), so that delta accumulates across cycles.
  restart   delta = 0 while the logic's restart line is high; hold tracks tie meanwhile, so the ring counts
            from the restart's end (the ring restarted from a reference edge).
  detector  early = [delta + n_det < offset], sampled on the reference edge, by a comparator whose input
            changes over the fitted window; n_det the detector's own noise. A phase step at the detector's
            reference input is a step of offset (a PWL source in place of the number).
  cnt       the divider's ring / 4 (XSPICE d_osc at f / 4) reaches the logic only in states 2 to 4 (its
            searches). The logic reads cnt only through freq_count's Gray register, sampled on reference edges;
            a count is the difference of two such samples, both taken `settle` (16) cycles or more after the
            search state began; the register moves only on cnt's edges: so each count is the one a divider
            running all along gives. Outside the searches the logic is not woken at 2 GHz.
  logic     the whole logic, sasra_ctrl, through d_cosim (model/logic.py); its DAC code and band lines, fast,
            rl_en and restart drive the blocks, hop marks a band hop's cycle.
  DAC       vo = law(code, T), the DAC block's 32 static levels at 0 C, the corner's temperature and 100 C,
            linear in T between them (review DR-20); code = the logic's code lines c[4:0] weighted 1 to 16
            (they agree with the thermometer lines at every instant: sasra_ctrl, therm); the two RC poles,
            fitted on the ring's own vctl load (DR-22), as R1 C1 and R2 C2 with a unity buffer between them;
            while the one-shot (fast, and not fast delayed by the fitted width) is high, p1 runs to vo plus an
            overshoot of the step and vctl to p1, with a time constant and overshoot by the step's direction
            that make the deck's DAC cross a hop step's midpoint and leave its residue 4 ns on as the DAC
            block did (hop_shape, DR-21).
  band      band = 15 - (band lines at 1), into the ring's law, at the logic's edge as the circuit's band
            lines (BAND_DELAY); plus a shift of the ring's law by whole bands where a deck asks one (a forced
            loss: the ring then runs as its band b + shift would).
  T         the junction temperature, a source in degrees C (1 V a degree): a ramp is a PWL.

Stepping: the reference edge is the one breakpoint of each cycle (a sawtooth's corner); the logic's clock
rises LOGIC_DELAY before it, so that its lines step TICK after the edge's time point, without a breakpoint
of their own (d_to_real, real_to_v; the first step after a breakpoint is backward Euler, which takes the new
level over it); the one-shot's line keeps a dac_bridge's breakpoints. The largest step is half a cycle
(doc/failures, model-cosim-ahead). Noise is one seeded draw a cycle, stepping at the edges. ngspice's
accepted time points (`rusage accept`, printed in each run's log) give the bench's points_per_cycle.

Figures come from the run's records: delta just before each reference edge (wrdata, interpolated onto one
point a cycle, SAMPLE_BEFORE ahead of each edge) and the logic's lines that the bench reads (eprvcd).
"""

TREF = 4e-9            # 250 MHz reference
SAMPLE_BEFORE = 1e-12  # delta is read this long before each reference edge
T0 = TREF + SAMPLE_BEFORE   # the first reference edge: the output grid k TREF sits SAMPLE_BEFORE ahead of edges
TICK = 1e-15           # the logic's lines follow the time point of their edge by this much
EDGE = 1e-12           # the detector's bridge and flop
LOGIC_DELAY = 10e-12   # the logic's clock to output (model/logic.py, as the transistor loop bench)
RL_LATCH = 10e-12      # rl_en is latched this long after the logic's lines move
TAU_HOLD = 0.2e-9      # hold's tracking time constant (restart lasts two cycles: e^-40)
TAU_FAST = 2e-12       # the one-shot's time constant without the DAC's measured steps (the old deck's 10 ohm)
TAU_VS = 0.5e-9        # vs (vctl before a one-shot) tracks vctl within this
RESIDUE_AFTER = 4e-9   # the DAC's step residue is read this long after the lines (model/fit.py)
BAND_DELAY = 0.0       # the band lines reach the ring at the logic's edge, as the circuit's (no band-line
                       # delay is built: review DR-15, DR-21); a delay here would follow the circuit's
MAX_STEP = 2e-9        # largest time step: at most half a cycle into an edge (doc/failures, model-cosim-ahead)
RECORD = ("err", "vctl", "ref", "bandv", "temp")   # the nodes wrdata records unless a deck names fewer
SEARCH_STATES = (2, 3, 4)   # the logic's states that count cnt (band search, fine search, step measurement)


def _sum(nodes):
    return " + ".join(f"v({n})" for n in nodes)


def _steps_pwl(level, steps):
    """PWL points of a level that steps by ps at each (time, ps) of steps (one pair, or a list of pairs)."""
    steps = [steps] if isinstance(steps[0], (int, float)) else sorted(steps)
    points = [(0.0, level)]
    for t, ps in steps:
        points += [(t, level), (t + 1e-12, level + ps)]
        level += ps
    return " ".join(f"{t:.12e} {v:.6g}" for t, v in points)   # 1 ps apart at 10 us and more: 12 digits


def _cycle_pwl(values, t_first):
    """PWL of one value a reference cycle: values[k] from edge k (t_first + k TREF) to edge k + 1, stepping at
    the edges themselves (a vertical step: the edge's own time point sees the value before it)."""
    points = [(0.0, 0.0), (t_first, 0.0)]
    for k, v in enumerate(values):
        t = t_first + k * TREF
        points += [(t, float(v)), (t + TREF, float(v))]
    return " ".join(f"{t:.9e} {v:.6g}" for t, v in points)


def _bridges(lines, suffix=""):
    """Digital lines d_<name><suffix> to analog levels a_<name>: d_to_real and real_to_v, whose output steps
    right after the event (no breakpoint; the edge's time point sees the old level)."""
    out = []
    for x in lines:
        name = x[2:]
        out += [f"Ard_{name} {x}{suffix} NULL q_{name} m_d2r", f"Arv_{name} q_{name} a_{name} m_r2v"]
    return out


def stand_in(lines_of, before, after=None, at=None):
    """Fixed lines in place of the logic (the tests, the model bench's DAC check): before and after are dicts of
    band, code, state, rl_en, restart, fast (numbers; state default 6, tracking), the lines stepping from before
    to after at time at; each line a source through an adc_bridge (1 ps)."""
    after = before if after is None else after

    def bits(v):
        out = {}
        for k, x in enumerate(lines_of["band"]):                  # band = 15 - (band lines at 1)
            out[x] = int(k < 15 - v["band"])
        out.update({x: (int(v["code"]) >> k) & 1 for k, x in enumerate(lines_of["code"])})
        out.update({x: (int(v.get("state", 6)) >> k) & 1 for k, x in enumerate(lines_of["state"])})
        out.update({lines_of[k]: int(v.get(k, d)) for k, d in (("rl_en", 1), ("restart", 0), ("fast", 0))})
        return out
    b0, b1 = bits(before), bits(after)
    text = ["* fixed lines in place of the logic", "Vs_hi s_hi 0 1", "Vs_lo s_lo 0 0",
            f".model s_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay={EDGE:.1e} fall_delay={EDGE:.1e})"]
    for x in b0:
        if b0[x] == b1[x]:
            text.append(f"As_{x} [{'s_hi' if b0[x] else 's_lo'}] [d_{x}] s_adc")
        else:
            text += [f"Vs_{x} s_{x} 0 pwl(0 {b0[x]} {at:.9e} {b0[x]} {at + 1e-15:.9e} {b1[x]})",
                     f"As_{x} [s_{x}] [d_{x}] s_adc"]
    return "\n".join(text)


def law_lines(d):
    """vo = the DAC's static law at the code, linear in the junction temperature between the laws measured at
    law_t (0 C, the corner's, 100 C; model/fit.py's dac_fit), held beyond them (review DR-20); the corner's
    law_v alone where the fit has no law_t."""
    temps, laws = ([0.0], [d["law_v"]]) if "law_t" not in d else (list(d["law_t"]), list(d["law_v_t"]))
    keep = sorted({float(t): k for k, t in reversed(list(enumerate(temps)))}.items())
    lines = [f"Bdac{i} vo{i} 0 V = pwl(v(code), " + ", ".join(f"{c}, {v:.7g}" for c, v in enumerate(laws[k])) + ")"
             for i, (_, k) in enumerate(keep)]
    if len(keep) == 1:
        return lines + ["Bdac vo 0 V = v(vo0)"]
    t = [x for x, _ in keep]
    tc = f"min(max(v(temp), {t[0]:g}), {t[-1]:g})"
    weights = [f"pwl({tc}, " + ", ".join(f"{x:g}, {int(j == i)}" for j, x in enumerate(t)) + ")" for i in range(len(t))]
    return lines + ["Bdac vo 0 V = " + " + ".join(f"v(vo{i}) * {w}" for i, w in enumerate(weights))]


def fast_lines(d):
    """The one-shot: while it is high, p1 runs to a target and vctl to p1 with the time constant tau, the target
    being vo plus over times the step (vo less vs, vctl held from the one-shot's start), tau and over by the
    step's direction (hop_shape: the measured midpoint lag and residue of the DAC block's code steps with fast,
    review DR-21); without those measurements tau = TAU_FAST and over = 0."""
    shape = hop_shape(d)
    c = d["c"]
    pick = "(v(vo) > v(vs) ? {up:.6g} : {dn:.6g})"
    tau = pick.format(up=c / shape[1][0], dn=c / shape[-1][0])
    over = pick.format(up=shape[1][1], dn=shape[-1][1])
    return [
        # vs: vctl, held while the one-shot is high
        f"Bvs 0 vs I = (1 - v(a_os)) * {1e-12 / TAU_VS:.6e} * (v(vctl) - v(vs))",
        "Cvs vs 0 1p",
        f"Btgt tgt 0 V = v(vo) + {over} * (v(vo) - v(vs))",
        f"Bos1 0 p1 I = v(a_os) * {tau} * (v(tgt) - v(p1))",
        f"Bos2 0 vctl I = v(a_os) * {tau} * (v(p1b) - v(vctl))",
    ]


def hop_shape(d):
    """{direction: (tau, over)} for vctl's falling (-1) and rising (+1) steps: the one-shot's time constant and
    overshoot with which the deck's own DAC (R1 C, R2 C, the one-shot of width oneshot_s from the lines' step)
    crosses the step's midpoint step_mid_s after the lines and sits step_residue_code past the landing level
    RESIDUE_AFTER after them, as the DAC block's runs measured (model/fit.py, dac_fit); (TAU_FAST, 0) for both
    without those measurements."""
    if "step_mid_s" not in d:
        return {1: (TAU_FAST, 0.0), -1: (TAU_FAST, 0.0)}
    out = {}
    for mid, res, direction, codes in zip(d["step_mid_s"], d["step_residue_code"], d["step_dir"], d["step_codes"]):
        out[int(direction)] = _shape_for(d, mid, res / abs(codes[1] - codes[0]))
    return out


def dac_step(d, tau, over, t_end=None, dt=0.5e-12):
    """The deck's DAC after a unit step of vo at time 0 with the one-shot (p1 and vctl from 0, vs held at 0):
    times and vctl, in closed form (p1 first order, vctl first order behind it, in each of the one-shot's two
    phases)."""
    import numpy as np
    t_end = RESIDUE_AFTER if t_end is None else t_end
    c, r1, r2, width = d["c"], d["r1"], d["r2"], min(d["oneshot_s"], t_end)
    t = np.arange(int(round(t_end / dt)) + 1) * dt

    def phase(tt, p0, v0, g1, g2, target):
        if abs(g2 - g1) < 1e-9 * g1:
            g2 = g1 * (1 + 1e-9)
        e1, e2 = np.exp(-g1 * tt), np.exp(-g2 * tt)
        return (target + (p0 - target) * e1,
                target + (v0 - target) * e2 + (p0 - target) * g2 / (g2 - g1) * (e1 - e2))
    g1_on, g2_on = 1 / (r1 * c) + 1 / tau, 1 / (r2 * c) + 1 / tau
    target_on = (1 / (r1 * c) + (1 + over) / tau) / g1_on
    on = t <= width
    out = np.empty_like(t)
    out[on] = phase(t[on], 0.0, 0.0, g1_on, g2_on, target_on)[1]
    p_w, v_w = phase(np.array([width]), 0.0, 0.0, g1_on, g2_on, target_on)
    out[~on] = phase(t[~on] - width, p_w[0], v_w[0], 1 / (r1 * c), 1 / (r2 * c), 1.0)[1]
    return t, out


def _shape_for(d, mid, residue):
    """(tau, over) with dac_step's midpoint crossing at mid and vctl at 1 + residue (steps) RESIDUE_AFTER after
    the step; a few rounds of bisection in each (the midpoint is mostly tau's, the residue mostly over's)."""
    import numpy as np

    def measure(tau, over):
        t, v = dac_step(d, tau, over)
        k = int(np.argmax(v >= 0.5))
        return (t[k - 1] + (0.5 - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]) if v[k] >= 0.5 else np.inf), v[-1] - 1
    tau, over = TAU_FAST, 0.0
    for _ in range(4):
        lo, hi = 1e-13, 2e-9
        for _ in range(30):
            tau = (lo * hi) ** 0.5
            lo, hi = (tau, hi) if measure(tau, over)[0] < mid else (lo, tau)
        lo, hi = -0.5, 0.5
        for _ in range(30):
            over = 0.5 * (lo + hi)
            lo, hi = (over, hi) if measure(tau, over)[1] < residue else (lo, over)
    return tau, over


def model_deck(fit, osdi, logic_lines, n, temp, cycles, ring_sigma_ps=0.0, det_sigma_ps=0.0, seed=1,
               lines_of=None, temp_pwl=None, record="model", max_step=MAX_STEP, observe=None,
               det_step=None, vectors=RECORD, delta0_ps=0.0, interp=True, ring_shift=None):
    """The whole model deck as text.

    fit: the corner's fit (model/fit.py's dict). osdi: the compiled ring_phase. logic_lines: model/logic.py's
    instance text, lines_of its MODEL_LINES. ring_sigma_ps: the ring's per-cycle random error (rms, ps) as white
    frequency noise, one seeded draw a reference cycle; det_sigma_ps: the detector's input noise (rms, ps), one
    seeded draw a reference cycle. temp_pwl: optional list of (time, degrees C) pairs in place of the constant
    temp. max_step: the largest time step. observe: the MODEL_LINES keys recorded by eprvcd (None: all of them).
    det_step: optional (time, ps): the detector's offset steps by ps at time (a phase step at the detector's
    reference input, positive = that input later: the loop then moves the ring's Nth edge later by as much,
    Sasra specification, Phase step), or a list of such pairs, each step added at its time (a jump and the
    jump back). ring_shift: optional (time, bands) or a list of such pairs: the ring's law steps by that many
    bands at time (positive: faster), as det_step steps the offset. vectors: the nodes that wrdata records, in this order (RECORD: all five). delta0_ps: delta at
    time 0 (it runs free until the first realigned edge). interp: the records on one point a cycle (else every
    time point)."""
    import numpy as np
    r = fit["ring"]
    d = fit["dac"]
    det = fit["detector"]
    if not 0 < d["oneshot_s"] < TREF - 2 * LOGIC_DELAY:
        raise ValueError(f"the one-shot's width {d['oneshot_s']:.3g} s is not within a reference cycle")
    # the logic's lines that the blocks take (model/logic.py, MODEL_LINES), as digital nodes d_<line>
    band_lines = [f"d_{x}" for x in lines_of["band"]]
    code_lines = [f"d_{x}" for x in lines_of["code"]]       # c0 (weight 1) .. c4 (weight 16)
    state_lines = [f"d_{x}" for x in lines_of["state"]]     # st0 .. st2
    rl_line, fast_line = f"d_{lines_of['rl_en']}", f"d_{lines_of['fast']}"
    rs_line = f"d_{lines_of['restart']}"
    keys = [k for k in lines_of if k not in ("dac", "band")] if observe is None else observe
    observe = [f"d_{x}" for k in keys for x in ([lines_of[k]] if isinstance(lines_of[k], str) else lines_of[k])]
    t_stop = T0 + cycles * TREF + 0.5e-9
    ftgt = n / TREF
    a_code = [f"a_{x[2:]}" for x in code_lines]
    a_band = [f"a_{x[2:]}" for x in band_lines]
    law = " ".join(f"{c} {v:.7g}" for c, v in enumerate(d["law_v"]))
    offset = f"{det['offset_ps']:.6g}" if det_step is None else "v(doff)"
    temp_src = (f"Vtemp temp 0 {temp:g}" if not temp_pwl else
                "Vtemp temp 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in temp_pwl) + ")")
    # seeded noise, one draw a cycle from the first edge: the ring's in ps a ns (its integral over a cycle has
    # rms ring_sigma_ps), the detector's in ps
    rng = np.random.default_rng(seed)
    n_draws = cycles + 2
    nz = (f"Vnz nz 0 pwl({_cycle_pwl(rng.normal(0, ring_sigma_ps / (TREF * 1e9), n_draws), T0)})"
          if ring_sigma_ps > 0 else "Vnz nz 0 0")
    dn = (f"Vdn dnz 0 pwl({_cycle_pwl(rng.normal(0, det_sigma_ps, n_draws), T0)})" if det_sigma_ps > 0
          else "Vdn dnz 0 0")
    # the searches' states (st0 .. st2) as one line: a table of the 8 states, state 0 first
    table = "".join("1" if s in SEARCH_STATES else "0" for s in range(8))
    lines = [
        f"* Sasra phase-domain model at {fit['corner']}, N = {n}, {temp:g} C",
        f'.control\npre_osdi {osdi}\n.endc',
        f".options method=trap seed={seed}",
        # ---- reference edges: one time point each (a sawtooth's corner), the logic's clock TICK after it
        f"Vref ref 0 pwl(0 0 {TREF:.6e} 1) td={T0 - TREF:.6e} r=0",
        "Rref ref 0 1k",
        "Vclk clk_on 0 1",
        "Am_clk clk_on d_clk m_clk",
        # rising LOGIC_DELAY before each edge, so that the logic's lines step TICK after the edge's time point
        (f".model m_clk d_osc(cntl_array=[0 1] freq_array=[{1 / TREF:.6e} {1 / TREF:.6e}] duty_cycle=0.5 "
         f"init_phase={360 * (0.5 - (T0 - LOGIC_DELAY) / TREF % 1.0):.9f} rise_delay={TICK:.1e} "
         f"fall_delay={TICK:.1e})"),
        # ---- ring: tie, the per-cycle time error summed from time 0
        "Nring vctl bandv temp nz tie fq m_ring",
        (f".model m_ring ring_phase ftgt={ftgt:.8e} vm={r['vm']:.6f} a0={r['a'][0]:.8e} a1={r['a'][1]:.8e} "
         f"a2={r['a'][2]:.8e} b0c={r['b'][0]:.8e} b1={r['b'][1]:.8e} b2={r['b'][2]:.8e} q={r['q_bow']:.6e} band0={r['band']} "
         f"rup={r['rup']:.8f} rdn={r['rdn']:.8f}"),
        temp_src,
        nz,
        *([] if BAND_DELAY <= 0 else
          [f"Am_bd_{x[2:]} {x} {x}_late m_band_delay" for x in band_lines]
          + [f".model m_band_delay d_buffer(rise_delay={BAND_DELAY:.4e} fall_delay={BAND_DELAY:.4e})"]),
        *_bridges(band_lines, "_late" if BAND_DELAY > 0 else ""),
        *([] if ring_shift is None else [f"Vrsh rshift 0 pwl({_steps_pwl(0.0, ring_shift)})"]),
        f"Bband bandv 0 V = 15 - ({_sum(a_band)})" + ("" if ring_shift is None else " + v(rshift)"),
        # ---- realignment: tie a reference cycle ago (a matched 1 ohm lossless line: its far end is half its input)
        "Etl tl_in 0 tie 0 1",
        "Rtl_s tl_in tl_a 1",
        f"Ttl tl_a 0 tl_b 0 z0=1 td={TREF:.6e}",
        "Rtl_l tl_b 0 1",
        # rl_en latched once the logic's outputs have settled after each edge; restart as it comes
        "Am_rld d_clk d_clk_rl m_rld",
        f".model m_rld d_buffer(rise_delay={LOGIC_DELAY + RL_LATCH:.3e} fall_delay={LOGIC_DELAY + RL_LATCH:.3e})",
        f"Am_rlq {rl_line} d_clk_rl d_zero d_zero d_rlq d_nrlq m_dff",
        *_bridges(["d_rlq", rs_line]),
        # hold: tie while restarting, tie a cycle ago while realigning, else held
        (f"Bhold 0 hold I = {1e-12 / TAU_HOLD:.6e} * (v(a_{rs_line[2:]}) * (v(tie) - v(hold)) + "
         f"(1 - v(a_{rs_line[2:]})) * v(a_rlq) * (2 * v(tl_b) - v(hold)))"),
        "Chold hold 0 1p",
        (f"Berr err 0 V = (1 - v(a_{rs_line[2:]})) * (v(a_rlq) * (v(tie) - 2 * v(tl_b)) + "
         "(1 - v(a_rlq)) * (v(tie) - v(hold)))"),
        # ---- the divider's cnt (ring / 4, an edge train at f / 4 of fq in GHz), to the logic only while it counts
        "Am_cnt fq d_cnt_ring m_cnt",
        (".model m_cnt d_osc(cntl_array=[0 20] freq_array=[1e3 5e9] duty_cycle=0.5 init_phase=0 "
         "rise_delay=1e-12 fall_delay=1e-12)"),
        f"Am_search [{' '.join(state_lines)}] d_search m_search",
        f'.model m_search d_lut(table_values="{table}" input_load=1e-12)',
        "Am_cntg [d_cnt_ring d_search] d_cnt m_and",
        ".model m_and d_and(rise_delay=1e-12 fall_delay=1e-12)",
        # ---- detector: comparator over the window, sampled on the reference edge
        dn,
        *([] if det_step is None else [f"Vdoff doff 0 pwl({_steps_pwl(det['offset_ps'], det_step)})"]),
        (f"Bcmp cmp 0 V = 0.5 * (1 - tanh((v(err) + v(dnz) - {offset}) / "
         f"{max(det['window_ps'], 1e-3) / 2:.6g}))"),
        "Am_cmp [cmp] [d_cmp] m_adc",
        "Am_ffc d_clk d_clk_ff m_ffc",
        f".model m_ffc d_buffer(rise_delay={LOGIC_DELAY + 2 * EDGE:.3e} fall_delay={LOGIC_DELAY + 2 * EDGE:.3e})",
        "Am_ff d_cmp d_clk_ff d_zero d_zero d_early d_nearly m_dff",
        # ---- DAC: static law, two poles, one-shot
        *_bridges(code_lines),
        "Bcode code 0 V = " + " + ".join(f"{2 ** k} * v({x})" for k, x in enumerate(a_code)),
        *law_lines(d),
        f"R1 vo p1 {d['r1']:.6g}",
        f"C1 p1 0 {d['c']:.6g}",
        "Ebuf p1b 0 p1 0 1",
        f"R2 p1b vctl {d['r2']:.6g}",
        f"C2 vctl 0 {d['c']:.6g}",
        *fast_lines(d),
        # the one-shot: fast and not fast delayed by its width
        f"Am_osd {fast_line} d_fast_late m_osd",
        f".model m_osd d_buffer(rise_delay={d['oneshot_s']:.6e} fall_delay={d['oneshot_s']:.6e})",
        f"Am_osn d_fast_late d_fast_nlate m_inv",
        ".model m_inv d_inverter(rise_delay=1e-15 fall_delay=1e-15)",
        f"Am_os [{fast_line} d_fast_nlate d_started] d_os m_and0",
        ".model m_and0 d_and(rise_delay=1e-15 fall_delay=1e-15)",
        # a dac_bridge: its breakpoints at the one-shot's ends start backward-Euler steps there (a switch
        # opening mid-step under trap carried the closed switch's current into the step: vctl 45 mV off)
        "Am_osa [d_os] [a_os] m_dac_os",
        ".model m_dac_os dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1e-12 t_fall=1e-12)",
        # ---- bridges and flops: every delay set (XSPICE's default is 1 ns)
        f".model m_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay={EDGE:.1e} fall_delay={EDGE:.1e})",
        ".model m_d2r d_to_real(zero=0 one=1 delay=1e-15)",
        ".model m_r2v real_to_v(gain=1 transition_time=1e-15)",
        (f".model m_dff d_dff(clk_delay={EDGE:.1e} set_delay={EDGE:.1e} reset_delay={EDGE:.1e} "
         f"rise_delay={EDGE:.1e} fall_delay={EDGE:.1e})"),
        "Vm_zero m_zero 0 0",
        # the logic's first evaluation shows fast for 1 ps: the one-shot starts with the first edge
        f"Vm_started m_started 0 pwl(0 0 {T0 / 2:.6e} 0 {T0 / 2 + EDGE:.6e} 1)",
        "Am_started [m_started] [d_started] m_adc",
        "Am_zero [m_zero] [d_zero] m_adc",
        logic_lines,
        # ---- start: delta at delta0 (hold at -delta0: .ic holds on a capacitor, not on the OSDI's own charge),
        # the DAC's poles at the preset's mean code
        f".ic v(tie)=0 v(hold)={-delta0_ps:.9g} v(p1)={fit['start_v']:.7g} v(p1b)={fit['start_v']:.7g} "
        f"v(vctl)={fit['start_v']:.7g}",
        # the output onto one point a reference cycle, SAMPLE_BEFORE ahead of each edge (T0's choice)
        ".options interp" if interp else "* every time point recorded",
        ".save " + " ".join(f"v({x})" for x in vectors),     # only what wrdata writes (the events are kept apart)
        ".control",
        f"tran {TREF:.3e} {t_stop:.6e} 0 {max_step:.3e} uic",
        "rusage accept rejected traniter",
        f"wrdata {record}.dat {' '.join(f'v({x})' for x in vectors)}",
        f"eprvcd {' '.join(observe)} > {record}.vcd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
