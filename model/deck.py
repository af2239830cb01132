"""The phase-domain model of the Sasra loop as an ngspice deck (Sasra architecture, Model and budget).

One reference cycle, one realignment: the deck is stepped by the reference clock, and every element stands
for one term of the loop's equations.

  ring      d(delta)/dt = 1 - f(vctl, band, T)/(N fref) + w        (model/ring_phase.va, OpenVAF)
            delta is the ring's Nth edge less the reference edge, in ps; w the ring's frequency noise.
  realign   a switch across delta's node closes for RL_PULSE just after each reference edge, while the
            logic's rl_en is on: delta restarts from 0 (full realignment).
  detector  early = [delta + n_det < offset], sampled on the reference edge (before the reset), by a
            comparator whose input changes over the fitted window; n_det the detector's own noise. A phase
            step at the detector's reference input is a step of offset (a PWL source in place of the number).
  restart   while the logic's restart line is high the same switch holds delta at 0: the divider holds its
            count clear and the ring, stopped at its Nth edge, starts again from the reference edge after
            restart falls (the ring restarted from a reference edge).
  cnt       the divider's ring / 4 for the logic's frequency counter: an edge train (XSPICE d_osc) at f / 4,
            f the ring's frequency from ring_phase's node fq; it makes events only, no analog time points.
  logic     the whole logic, sasra_ctrl, through d_cosim (model/logic.py): sequencer, counter, searches,
            PI filter, modulator, decoders, lock detection and drift; its DAC code and band lines, fast,
            rl_en and restart drive the blocks below, hop marks a band hop's cycle.
  DAC       vo = law(code), the 32 static levels of the DAC block (one .op a code), code = the number of
            the DAC's thermometer lines at 1, taken as the logic's code lines c[4:0] weighted 1 to 16: the
            logic registers both from the same value on the same edge (sasra_ctrl, therm), so they agree at
            every instant, and as the bridges ramp all lines alike the sum is the same ramp; five bridges in
            place of 31 (each bridge's output is a matrix row that costs at every iteration);
            then the two RC poles as R1 C1 and R2 C2 with a unity buffer between them, so that each pole is
            the fitted one; the one-shot (XSPICE oneshot, the fitted width) closes a switch across each
            resistor after a rising edge of fast.
  band      band = 15 - (band lines at 1), into the ring's law, as the lines change at the logic's edge (the
            band drivers' delay to the DAC's settling midpoint, review DR-15, is not built, so none here).
  T         the junction temperature, a source in degrees C (1 V a degree): a ramp is a PWL.

Figures come from the run's records: delta just before each reference edge (wrdata; the output is
interpolated onto a grid of one point a reference cycle, SAMPLE_BEFORE ahead of each edge, so that a long
run keeps one row a cycle, and only the recorded nodes are kept) and the logic's lines that the bench reads
(eprvcd).
"""

TREF = 4e-9            # 250 MHz reference
SAMPLE_BEFORE = 1e-12  # delta is read this long before each reference edge
T0 = TREF + SAMPLE_BEFORE   # the first reference edge: the output grid k TREF sits SAMPLE_BEFORE ahead of edges
RL_DELAY = 20e-12      # the reset pulse starts this long after the reference edge (the detector has sampled)
RL_PULSE = 100e-12     # and lasts this long (1 ohm on 1 pF: delta is 0 within a few ps)
MAX_STEP = 50e-12      # largest time step: 80 points a reference cycle (with the edges' own points, about 160)
RECORD = ("err", "vctl", "ref", "bandv", "temp")   # the nodes wrdata records unless a deck names fewer


def _sum(nodes):
    return " + ".join(f"v({n})" for n in nodes)


def _steps_pwl(level, steps):
    """PWL points of a level that steps by ps at each (time, ps) of steps (one pair, or a list of pairs)."""
    steps = [steps] if isinstance(steps[0], (int, float)) else sorted(steps)
    points = [(0.0, level)]
    for t, ps in steps:
        points += [(t, level), (t + 1e-12, level + ps)]
        level += ps
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def model_deck(fit, osdi, logic_lines, n, temp, cycles, ring_sigma_ps=0.0, det_sigma_ps=0.0, seed=1,
               lines_of=None, temp_pwl=None, record="model", max_step=MAX_STEP, observe=None,
               det_step=None, vectors=RECORD):
    """The whole model deck as text.

    fit: the corner's fit (model/fit.py's dict). osdi: the compiled ring_phase. logic_lines: model/logic.py's
    instance text, lines_of its MODEL_LINES. ring_sigma_ps: the ring's per-cycle random error (rms, ps) as white frequency noise;
    det_sigma_ps: the detector's input noise (rms, ps), one draw a reference cycle. temp_pwl: optional list of
    (time, degrees C) pairs in place of the constant temp. max_step: the largest time step. observe: the
    MODEL_LINES keys recorded by eprvcd (None: all of them). det_step: optional (time, ps): the detector's
    offset steps by ps at time (a phase step at the detector's reference input, positive = that input later:
    the loop then moves the ring's Nth edge later by as much, Sasra specification, Phase step), or a list of
    such pairs, each step added at its time (a jump and the jump back). vectors: the nodes that wrdata records,
    in this order (RECORD: all five)."""
    r = fit["ring"]
    d = fit["dac"]
    det = fit["detector"]
    # the logic's lines that the blocks take (model/logic.py, MODEL_LINES), as digital nodes d_<line>
    band_lines = [f"d_{x}" for x in lines_of["band"]]
    code_lines = [f"d_{x}" for x in lines_of["code"]]       # c0 (weight 1) .. c4 (weight 16)
    rl_line, fast_line = f"d_{lines_of['rl_en']}", f"d_{lines_of['fast']}"
    rs_line = f"d_{lines_of['restart']}"
    keys = [k for k in lines_of if k not in ("dac", "band")] if observe is None else observe
    observe = [f"d_{x}" for k in keys for x in ([lines_of[k]] if isinstance(lines_of[k], str) else lines_of[k])]
    t_stop = T0 + cycles * TREF + 0.5e-9
    ftgt = n / TREF
    # white frequency noise as a PWL of one value a step TS: over Tref its integral has rms sigma when the
    # per-step value (ps a ns) has rms sigma / sqrt(Tref * TS) (TS and Tref in ns)
    ts = 0.5e-9
    nz_sigma = ring_sigma_ps / ((TREF * 1e9) * (ts * 1e9)) ** 0.5
    a_code = [f"a_{x[2:]}" for x in code_lines]
    a_band = [f"a_{x[2:]}" for x in band_lines]
    law = " ".join(f"{c} {v:.7g}" for c, v in enumerate(d["law_v"]))
    offset = f"{det['offset_ps']:.6g}" if det_step is None else "v(doff)"
    temp_src = (f"Vtemp temp 0 {temp:g}" if not temp_pwl else
                "Vtemp temp 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in temp_pwl) + ")")
    lines = [
        f"* Sasra phase-domain model at {fit['corner']}, N = {n}, {temp:g} C",
        f'.control\npre_osdi {osdi}\n.endc',
        f".options method=trap seed={seed}",
        # ---- reference clock and realignment
        f"Vref ref 0 pulse(0 1 {T0:.6e} 1e-12 1e-12 {TREF / 2 - 1e-12:.6e} {TREF:.6e})",
        f"Vrlp rlp 0 pulse(0 1 {T0 + RL_DELAY:.6e} 1e-12 1e-12 {RL_PULSE:.6e} {TREF:.6e})",
        "Am_ref [ref] [d_clk] m_adc",
        f"Am_rl [{rl_line} {rs_line}] [a_rl_en a_restart] m_dac",
        # realignment after each reference edge while rl_en is on; held at 0 while restart is on
        "Brl rlg 0 V = max(v(rlp) * v(a_rl_en), v(a_restart))",
        "Srl err 0 rlg 0 m_rlsw",
        ".model m_rlsw sw(vt=0.5 vh=0.01 ron=1 roff=1e15)",
        # ---- ring: per-cycle time error
        "Nring vctl bandv temp nz err fq m_ring",
        # the divider's cnt = ring / 4: an edge train at f / 4 (fq in GHz)
        "Am_cnt fq d_cnt m_cnt",
        (".model m_cnt d_osc(cntl_array=[0 20] freq_array=[1e3 5e9] duty_cycle=0.5 init_phase=0 "
         "rise_delay=1e-12 fall_delay=1e-12)"),
        (f".model m_ring ring_phase ftgt={ftgt:.8e} vm={r['vm']:.6f} a0={r['a'][0]:.8e} a1={r['a'][1]:.8e} "
         f"a2={r['a'][2]:.8e} b0c={r['b'][0]:.8e} b1={r['b'][1]:.8e} b2={r['b'][2]:.8e} q={r['q_bow']:.6e} band0={r['band']} "
         f"rup={r['rup']:.8f} rdn={r['rdn']:.8f}"),
        temp_src,
        (f"Vnz nz 0 dc 0 trrandom(2 {ts:.3e} 0 {nz_sigma:.6g} 0)" if ring_sigma_ps > 0 else "Vnz nz 0 0"),
        f"Am_band [{' '.join(band_lines)}] [{' '.join(a_band)}] m_dac",
        f"Bband bandv 0 V = 15 - ({_sum(a_band)})",
        # ---- detector: comparator over the window, sampled on the reference edge
        (f"Vdn dnz 0 dc 0 trrandom(2 {TREF:.3e} {T0 + TREF / 2:.4e} {det_sigma_ps:.6g} 0)" if det_sigma_ps > 0
         else "Vdn dnz 0 0"),
        *([] if det_step is None else [f"Vdoff doff 0 pwl({_steps_pwl(det['offset_ps'], det_step)})"]),
        (f"Bcmp cmp 0 V = 0.5 * (1 - tanh((v(err) + v(dnz) - {offset}) / "
         f"{max(det['window_ps'], 1e-3) / 2:.6g}))"),
        "Am_cmp [cmp] [d_cmp] m_adc",
        "Am_ff d_cmp d_clk d_zero d_zero d_early d_nearly m_dff",
        # ---- DAC: static law, two poles, one-shot
        f"Am_dac [{' '.join(code_lines)}] [{' '.join(a_code)}] m_dac",
        "Bcode code 0 V = " + " + ".join(f"{2 ** k} * v({x})" for k, x in enumerate(a_code)),
        f"Bdac vo 0 V = pwl(v(code), {law.replace(' ', ', ')})",
        f"R1 vo p1 {d['r1']:.6g}",
        f"C1 p1 0 {d['c']:.6g}",
        "Ebuf p1b 0 p1 0 1",
        f"R2 p1b vctl {d['r2']:.6g}",
        f"C2 vctl 0 {d['c']:.6g}",
        "S1 vo p1 os 0 m_fastsw",
        "S2 p1b vctl os 0 m_fastsw",
        ".model m_fastsw sw(vt=0.5 vh=0.01 ron=10 roff=1e15)",
        f"Am_fast [{fast_line}] [a_fast] m_dac",
        "Vcntl cntl_os 0 0",
        "Vclr clr_os 0 0",
        "Am_os a_fast cntl_os clr_os os m_os",
        (f".model m_os oneshot(cntl_array=[0 1] pw_array=[{d['oneshot_s']:.4e} {d['oneshot_s']:.4e}] clk_trig=0.5 "
         "out_low=0 out_high=1 rise_time=1e-12 fall_time=1e-12 rise_delay=1e-12 fall_delay=1e-12)"),
        # ---- bridges and flop: every delay set (XSPICE's default is 1 ns)
        ".model m_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)",
        ".model m_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)",
        ".model m_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
        "Vm_zero m_zero 0 0",
        "Am_zero [m_zero] [d_zero] m_adc",
        logic_lines,
        # ---- start: delta at 0, the DAC's poles at the preset's mean code
        f".ic v(err)=0 v(p1)={fit['start_v']:.7g} v(p1b)={fit['start_v']:.7g} v(vctl)={fit['start_v']:.7g}",
        # the output onto one point a reference cycle, SAMPLE_BEFORE ahead of each edge (T0's choice)
        ".options interp",
        ".save " + " ".join(f"v({x})" for x in vectors),     # only what wrdata writes (the events are kept apart)
        ".control",
        f"tran {TREF:.3e} {t_stop:.6e} 0 {max_step:.3e} uic",
        f"wrdata {record}.dat {' '.join(f'v({x})' for x in vectors)}",
        f"eprvcd {' '.join(observe)} > {record}.vcd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
