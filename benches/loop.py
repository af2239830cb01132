#!/usr/bin/env python3
"""Sasra loop bench: the whole MDLL in transistors, with the loop logic through d_cosim (Verilator).

The sign-off bench `loop` (rows loop_lock, realigned_cycle, power, model_match, loop_lock_typical). It runs at
one corner and one N (SIGNOFF_NDIV) and, like every bench of the project, measures only the blocks it is
given ($SIGNOFF_NETLIST at the corner of $SIGNOFF_HEADER): it reads no other bench's results.

1. Find the operating point, standing in for the start-up sequence's searches (Sasra architecture,
   Operating sequence, steps 2 and 3; the sequencer itself is not built yet): short open-loop runs of the
   whole deck, logic held in reset, realignment off, give the ring's frequency in band 8 at mid-code; the
   band plan's ratio then names the band nearest N * 250 MHz, and two codes of that band give the lock code
   by interpolation.
2. Preset: the integrator is loaded with the lock code plus an offset (a frequency error) and held; the ring
   runs free. The blocks with slow time constants start where they settle: the bias and the DAC (both RC poles
   at the preset's mean code) and the reference buffer's self-bias and replica bias (see start_state). A first
   run (pass 1, two reference cycles) finds when the ring's Nth edges fall; the reference's phase is then set
   so that its edge reaches the mux a set time away from one of them (a phase error).
3. Pass 2, the loop: the same start, then realignment on and the logic released with the acquisition gains
   for ACQ_CYCLES reference cycles and the tracking gains after; SETTLE_CYCLES cycles to settle, then
   HOLD_CYCLES held cycles in which lock, the realigned-cycle error and the power are measured.

Figures: locked (1 = yes), rl_err_noskew_ps, power_mw, and the operating point. The realigned-cycle row of the
specification includes the detector's 3-sigma offset from its mismatch runs, which this bench does not apply
yet, so its figure is printed under its own name and the row stays pending (signoff/pending).

`--behavioural` runs the same loop with the stand-ins of benches/behavioural/blocks.sp (the fast bench).
"""

import argparse
import concurrent.futures as cf
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TREF = 4e-9                  # 250 MHz reference
SETTLE_CYCLES = 16           # Sasra architecture, Run time: settle <= 20 cycles
HOLD_CYCLES = 40             # held-lock window of the realigned-cycle figure (review DR-10)
ACQ_CYCLES = 4               # acquisition gains for this many cycles after release, then tracking gains (the
                             # DAC's two poles delay the loop by about 9 to 13 cycles: a longer gear overshoots
                             # by alpha times that, which the tracking alpha then takes tens of cycles to undo)
PRESET_OFFSET_CODES = 0.25   # integrator preset above the found lock code: the ring starts fast
PHASE_ERROR_PS = 12.0        # the reference edge reaches the mux this long after the ring's Nth edge
MID_CODE = 15.5
BAND_RATIO = 1.067           # the band plan's step (Sasra architecture, Band plan)
RAIL_CODES = (1.0, 30.0)     # the integrator's rails (rtl/sasra_loop_cosim.sv: 512 and 15360 LSB)
PASS1_CYCLES = 2             # pass 1: the ring's Nth edges are found (every slow node starts settled)
ALIGN_AFTER = 1.0            # align to the first fb pulse after this many reference cycles
XIN_PEAK = 0.3               # the reference sine's peak (Sasra architecture, refbuf: 0.3 V peak)
# The reference buffer's nodes with slow time constants (blocks/refbuf.sp): the self-biased inverter's input
# behind the coupling capacitor (R*C near 100 ns) and the replica's bias divider (7 ns). Started at 0 (uic),
# the first walks the reference edge by hundreds of ps over the whole run (doc/failures).
REFBUF_SLOW_NODES = ("g1", "vbias")
OPEN_LOOP_NS = 3.0           # open-loop runs: power-up, then the ring's edges over the last 1.5 ns
LOCK_DELTA_PS = 9.75         # half a DAC code of per-cycle error (Sasra architecture, Budgets: 19.5 ps a code)
STEP_PS = 1.0                # largest time step (kit notes: ASAP7 needs 1 ps or less)
FRAC_BITS = 9                # integrator: 5 integer + 9 fraction bits


def controls(code, band, n, rl_en, t_on=None):
    """Sources for the mdll's logic-side inputs while the logic is not in the deck (open-loop runs)."""
    lines = [f"Vrl rl_en 0 {{vdd*{int(rl_en)}}}", "Vfast fast 0 0"]
    lines += [f"Vn{k} n{k} 0 {{vdd*{(n >> k) & 1}}}" for k in range(5)]
    lines += [f"Vt{i} t{i} 0 {{vdd*{int(code > i)}}}" for i in range(31)]
    lines += [f"Vb{k} b{k} 0 {{vdd*{int(k <= 15 - band)}}}" for k in range(1, 16)]
    return "\n".join(lines)


def mdll_instance():
    t = " ".join(f"t{i}" for i in range(31))
    b = " ".join(f"b{k}" for k in range(1, 16))
    return (f"xmdll vdd 0 xin clk early cnt out rl_en n0 n1 n2 n3 n4 fast\n+ {t}\n+ {b} mdll\n"
            "* the logic's inputs: its clock tree, the capture flop and the counter's first stage\n"
            "Cclk clk 0 2f\nCearly early 0 0.5f\nCcnt cnt 0 0.5f")


def common(phase_deg, extra_includes):
    return "\n".join([
        *[f'.include "{path}"' for path in extra_includes],
        f'.include "{ROOT / "blocks" / "mdll.sp"}"',
        "Vdd vdd 0 {vdd}",
        f"Vx xin 0 sin(0 {XIN_PEAK} 250meg 0 0 {phase_deg:.6f})",
        mdll_instance(),
        # Kick the ring from a defined state at power-up (every transient starts with uic: see start_state).
        # v(vdd) too: under uic a capacitor to vdd takes its first charge from the .ic values, with vdd at 0
        # unless it is named, and a 1 pF bias hold in the DAC then starts 0.7 V too high.
        f".ic v(vdd)={{vdd}} v(xin)={XIN_PEAK * math.sin(math.radians(phase_deg)):.6f} v(xmdll.rop)={{vdd}} v(xmdll.ron)=0",
        ".options method=trap",
    ])


def open_loop(name, code, band, n, t_stop, includes):
    """Frequency of the ring at a static code and band, realignment off (ring edges over the last 1.5 ns)."""
    body = "\n".join([
        common(0.0, includes), controls(code, band, n, rl_en=False), start_state(code, includes)[0],
        f".tran {STEP_PS}p {t_stop * 1e9:.4f}n 0 {STEP_PS}p uic",
        ".control", "run", f"wrdata {name}.dat v(xmdll.rop)", ".endc",
    ])
    sr.run(name, body, f"open-loop ring, code {code}, band {band}")
    t, (v,) = sr.wrdata(sr.folder() / f"{name}.dat", 1)
    edges = sr.crossings(t, v, sr.vdd() / 2)
    edges = edges[edges > t_stop - 1.5e-9]
    if len(edges) < 4:
        sr.fail(f"the ring does not oscillate in run {name} (code {code}, band {band})")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def find_operating_point(n, includes):
    """The band and the lock code at this corner. Band 8 at mid-code, and the band plan's equal ratio steps
    (Sasra architecture, Band plan: about 6.7 % a band), give the band whose mid-code frequency is nearest
    N * 250 MHz (the rule of the second review's case 4); two codes of that band give a first lock code by
    interpolation (a neighbour is tried if it falls outside the integrator's rails), and the two codes on
    either side of it give the lock code (the ring's gain per code bends over the fine range, so the wide
    interpolation alone can be a few tenths of a code off). Runs that do not depend on each other run two
    at a time (one thread a run)."""
    target = n / TREF
    tried = {}

    def freq(pairs):
        todo = [pair for pair in dict.fromkeys(pairs) if pair not in tried]
        with cf.ThreadPoolExecutor(max_workers=2) as pool:
            for (band, code), f in zip(todo, pool.map(
                    lambda pair: open_loop(f"ol_b{pair[0]:02d}_c{pair[1]:02d}", pair[1], pair[0], n,
                                           OPEN_LOOP_NS * 1e-9, includes), todo)):
                tried[band, code] = f
                sr.note(f"open loop: band {band:2d} code {code:2d}: {f / 1e9:.4f} GHz")
        return [tried[pair] for pair in pairs]

    (f_mid,) = freq([(8, int(MID_CODE))])
    band = int(np.clip(round(8 + math.log(target / f_mid) / math.log(BAND_RATIO)), 0, 15))
    low, high = 8, 23
    for _ in range(3):
        f_low, f_high = freq([(band, low), (band, high)])
        code = low + (target - f_low) * (high - low) / (f_high - f_low)
        if RAIL_CODES[0] + 2 <= code <= RAIL_CODES[1] - 2:
            break
        band = int(np.clip(band + (1 if code > MID_CODE else -1), 0, 15))
    below = int(np.clip(math.floor(code), RAIL_CODES[0], RAIL_CODES[1] - 1))
    f_below, f_above = freq([(band, below), (band, below + 1)])
    gain = f_above - f_below
    code = below + (target - f_below) / gain
    return band, code, gain / target * 100


def op_nodes(name, body_lines, prefixes, title):
    """Node voltages of an operating point, named as inside xmdll (prefixes: the instances to keep)."""
    body = "\n".join([*body_lines, ".control", "op", "print all", ".endc"])
    text = sr.run(name, body, title)
    pattern = "|".join(re.escape(p) for p in prefixes)
    found = {f"xmdll.{key}": float(value)
             for key, value in re.findall(rf"(?m)^\s*((?:{pattern})[\w.]*)\s*=\s*({sr.NUMBER})", text)}
    return found


_OPS = {}


def bias_dac_op(code, includes):
    """The bias cell and the DAC alone at a static code (with the deck's supply): every node's voltage.
    Kept for the bench's later runs (each code is solved once; the open-loop runs ask for distinct codes)."""
    if ("dac", code) in _OPS:
        return dict(_OPS["dac", code])
    found = op_nodes(f"bias_dac_op_c{code:02d}", [
        *[f'.include "{path}"' for path in includes],
        "Vdd vdd 0 {vdd}",
        "xbias vdd 0 ibd vfix bias",
        "xdac vdd 0 " + " ".join(f"t{i}" for i in range(31)) + " fast ibd vctl dac",
        "Cvctl vctl 0 2f",
        "Vfast fast 0 0",
        *[f"Vt{i} t{i} 0 {{vdd*{int(code > i)}}}" for i in range(31)],
    ], ("xdac.", "xbias.", "vctl", "vfix", "ibd"), f"bias and DAC at code {code}")
    if "xmdll.vctl" not in found:
        sr.fail(f"the operating point of the bias and the DAC at code {code} printed no vctl")
    _OPS["dac", code] = found
    return dict(found)


def refbuf_op(includes):
    """The reference buffer alone with its input at 0 V: its slow nodes' voltages (solved once, before the
    open-loop runs start two at a time)."""
    if "refbuf" not in _OPS:
        ref = op_nodes("refbuf_op", [
            *[f'.include "{path}"' for path in includes],
            "Vdd vdd 0 {vdd}", "Vx xin 0 0",
            "xrefbuf vdd 0 xin rp rn dp clk refbuf",
            "Crp rp 0 3f", "Crn rn 0 3f", "Cdp dp 0 3f", "Cclk clk 0 2f",
        ], ("xrefbuf.",), "the reference buffer, input at 0 V")
        missing = [node for node in REFBUF_SLOW_NODES if f"xmdll.xrefbuf.{node}" not in ref]
        if missing:
            sr.fail(f"the reference buffer's operating point printed no {', '.join(missing)}: it can't be preset")
        _OPS["refbuf"] = {f"xmdll.xrefbuf.{node}": ref[f"xmdll.xrefbuf.{node}"] for node in REFBUF_SLOW_NODES}
    return dict(_OPS["refbuf"])


def start_state(code, includes, mean=None, phase_deg=0.0):
    """Initial voltages for the nodes with slow time constants, where they settle. The whole deck can't be
    solved for an operating point: the ring sits at its balance and the divider's dynamic flops have no DC
    state, and ngspice's operating point fails on them. So every deck starts from a power-up (uic): the ring
    is kicked by .ic, the logic-side blocks settle within a nanosecond, and these start settled:
    - the bias cell and the DAC at the code the DAC shows (an operating point of those two blocks alone), or,
      where the integrator is preset between two codes, at its mean code `mean` (interpolated between the
      operating points of the codes on either side), so that the DAC's two RC poles start where the
      modulator's dither about that mean holds them, with no step at release;
    - the reference buffer's self-bias (its first inverter's input at the operating point's trip point, plus
      the sine's value at time 0 across the coupling capacitor) and its replica bias: from an operating point
      of the reference buffer alone with its input at 0 V (transistor blocks only: the behavioural stand-ins,
      given as includes, have no such nodes).
    Returns the .ic line and vctl."""
    found = bias_dac_op(code, includes)
    if mean is not None and abs(mean - code) > 1e-9:
        low, high = int(math.floor(mean)), int(math.floor(mean)) + 1
        ops = {c: (found if c == code else bias_dac_op(c, includes)) for c in (low, high)}
        frac = mean - low
        # Every node between the two operating points: the RC nodes are the slow ones; the one cell that
        # differs between the two codes settles at the reset code within picoseconds.
        found = {node: ops[low][node] + frac * (ops[high][node] - ops[low][node]) for node in ops[low] if node in ops[high]}
    if not includes:
        found.update(refbuf_op(includes))
        found["xmdll.xrefbuf.g1"] += XIN_PEAK * math.sin(math.radians(phase_deg))
    return ".ic " + " ".join(f"v({name})={value:.9g}" for name, value in sorted(found.items())), found["xmdll.vctl"]


def logic_block(lib, preload, band, n, t_on, t_acq_end):
    """The loop logic through d_cosim: one input and one output vector, most significant bit first."""
    def level(bit):
        return "hi" if bit else "lo"
    din = ["clk", "early", "rst", "acq", "rlin"]
    din += [level((band >> k) & 1) for k in range(4)]
    din += [level((n >> k) & 1) for k in range(5)]
    din += [level((preload >> k) & 1) for k in range(14)]
    dout = [f"t{i}" for i in range(31)] + [f"b{k}" for k in range(1, 16)] + ["rl_en"]
    dout += [f"n{k}" for k in range(5)] + ["fast"] + [f"i{k}" for k in range(14)] + ["earlyq"] + [f"c{k}" for k in range(5)]
    digital_in = [f"d_{name}{k}" for k, name in enumerate(din)]
    digital_out = [f"q_{name}" for name in dout]
    # Only the lines that the blocks take become analog; the integrator, the captured decision and the code
    # stay digital and are recorded by eprvcd (a bridge each would add breakpoints for nothing).
    driven = [name for name in dout if name[0] in "tbn" or name in ("rl_en", "fast")]
    msb_first = lambda names: " ".join(reversed(names))  # noqa: E731
    edge = 10e-12
    return "\n".join([
        "Vhi hi 0 {vdd}", "Vlo lo 0 0",
        # rst and acq rise in the first picosecond: the event wakes the logic at once, so that its reset
        # outputs (the preset code, band, N) reach the blocks within its bridge delay, not at the first
        # clock edge (until the first event d_cosim's outputs are 0: code 0 would pull the DAC's poles).
        f"Vrst rst 0 pwl(0 0 1p {{vdd}} {t_on:.5e} {{vdd}} {t_on + edge:.5e} 0)",
        f"Vacq acq 0 pwl(0 0 1p {{vdd}} {t_acq_end:.5e} {{vdd}} {t_acq_end + edge:.5e} 0)",
        f"Vrlin rlin 0 pwl(0 0 {t_on:.5e} 0 {t_on + edge:.5e} {{vdd}})",
        f"alg_in [{msb_first(din)}] [{msb_first(digital_in)}] lg_adc",
        f"alg [{msb_first(digital_in)}] [{msb_first(digital_out)}] lg_logic",
        f"alg_out [{msb_first([f'q_{name}' for name in driven])}] [{msb_first(driven)}] lg_dac",
        # Explicit delays (XSPICE's defaults are 1 ns): 50 ps in the input bridge and 10 ps in d_cosim stand for
        # the routed logic's clock-to-output; edges of 20 ps at its outputs.
        ".model lg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50e-12 fall_delay=50e-12)",
        ".model lg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)",
        f'.model lg_logic d_cosim(simulation="{lib}" delay=10e-12)',
    ])


def build(script_args, what):
    done = subprocess.run(script_args, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        sr.fail(f"{what} did not build: {(done.stderr or done.stdout).strip()[-400:]}")
    return done.stdout.strip().split("\n")[-1]


def behavioural_netlist(n):
    """The stand-ins of benches/behavioural/blocks.sp, with N written into the divider's count."""
    text = (ROOT / "benches/behavioural/blocks.sp").read_text().replace("@NDIV@", str(n))
    path = sr.folder() / "behavioural.sp"
    path.write_text(text)
    return [path]


def nearest(times, t):
    return times[np.argmin(np.abs(times - t))]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--behavioural", action="store_true", help="run with the behavioural stand-ins")
    args = parser.parse_args()
    n, vdd = sr.ndiv(), sr.vdd()
    includes = behavioural_netlist(n) if args.behavioural else []
    lib = build(["bash", "benches/cosim_build.sh", str(sr.folder() / "logic")], "the loop logic")

    if not includes:
        refbuf_op(includes)     # solved once here, before the open-loop runs start two at a time
    band, code, pct_per_code = find_operating_point(n, includes)
    sr.note(f"operating point: band {band}, lock code {code:.3f}, {pct_per_code:.3f} % a code")
    if not RAIL_CODES[0] <= code <= RAIL_CODES[1]:
        sr.fail(f"the lock code {code:.2f} lies outside the integrator's rails in the nearest band {band}")
    preload = int(round((code + PRESET_OFFSET_CODES) * 2 ** FRAC_BITS))
    mean = preload / 2 ** FRAC_BITS
    reset_code = int(np.floor(mean + 0.5))      # what the DAC shows while in reset (the logic's round)
    preset_ic, vctl0 = start_state(reset_code, includes, mean=mean)
    sr.note(f"preset: integrator {mean:.4f} codes, DAC {reset_code} in reset, its poles at {mean:.4f}, vctl {vctl0 * 1e3:.2f} mV")

    # Pass 1: logic held in reset at the preset, realignment off: when do the ring's Nth edges fall?
    t_pass1 = PASS1_CYCLES * TREF
    body = "\n".join([
        common(0.0, includes), preset_ic, logic_block(lib, preload, band, n, t_pass1, t_pass1),
        f".tran {STEP_PS}p {t_pass1 * 1e9:.4f}n 0 {STEP_PS}p uic",
        ".control", "run", "wrdata pass1.dat v(xmdll.rop) v(xmdll.rp) v(xmdll.fb)", ".endc",
    ])
    sr.run("pass1", body, "pass 1: preset, free-running")
    t, (rop, rp, fb) = sr.wrdata(sr.folder() / "pass1.dat", 3)
    half = vdd / 2
    ring_edges, ref_edges, fb_edges = (sr.crossings(t, v, half) for v in (rop, rp, fb))
    if len(ref_edges) < 2:
        sr.fail(f"pass 1 shows {len(ref_edges)} reference edges in {PASS1_CYCLES} cycles: the reference buffer does not run")
    # Every slow node starts settled, so the ring's period and the reference's phase hold from the first
    # nanoseconds: align to the first fb pulse after ALIGN_AFTER cycles.
    fb_edges = fb_edges[fb_edges > ALIGN_AFTER * TREF]
    if len(fb_edges) < 1:
        sr.fail(f"pass 1 shows no fb pulse after {ALIGN_AFTER} reference cycles: the divider does not run")
    t_nth = ring_edges[ring_edges < fb_edges[0]][-1]       # the ring's Nth edge that made this fb pulse
    period = float(np.mean(np.diff(ring_edges[ring_edges > 0.5 * TREF])))
    t_on = t_nth - 0.45 * TREF                               # realignment on, logic released, window closed
    wanted = t_nth + PHASE_ERROR_PS * 1e-12
    shift = (ref_edges[-1] - wanted) % TREF                  # advance the reference by this much
    phase = 360.0 * shift / TREF
    sr.note(f"pass 1: Nth edge at {t_nth * 1e9:.4f} ns, ring period {period * 1e12:.2f} ps; reference advanced {shift * 1e12:.1f} ps")
    # The same start with the reference advanced: the reference buffer's input starts at the sine's new value.
    preset_ic, _ = start_state(reset_code, includes, mean=mean, phase_deg=phase)

    # Pass 2: the loop.
    cycles = SETTLE_CYCLES + HOLD_CYCLES + 2
    t_stop = t_on + cycles * TREF
    body = "\n".join([
        common(phase, includes), preset_ic, logic_block(lib, preload, band, n, t_on, t_on + ACQ_CYCLES * TREF),
        f".tran {STEP_PS}p {t_stop * 1e9:.4f}n 0 {STEP_PS}p uic",
        ".control", "run",
        "wrdata loop.dat v(xmdll.rop) v(xmdll.rp) v(out) v(clk) i(Vdd) v(xmdll.vctl)",
        "eprvcd q_earlyq " + " ".join(f"q_i{k}" for k in range(14)) + " > loop.vcd",
        ".endc",
    ])
    sr.run("loop", body, "pass 2: the loop")
    t, (rop, rp, out, clk, idd, vctl) = sr.wrdata(sr.folder() / "loop.dat", 6)
    events = sr.vcd(sr.folder() / "loop.vcd")
    ring_edges, ref_edges, out_edges = (sr.crossings(t, v, half) for v in (rop, rp, out))
    clk_rise = sr.crossings(t, clk, half)
    clk_fall = sr.crossings(t, clk, half, rising=False)

    ref_edges = ref_edges[ref_edges > t_on]
    if len(ref_edges) < SETTLE_CYCLES + HOLD_CYCLES + 1:
        sr.fail(f"only {len(ref_edges)} reference edges after release")
    delta = np.array([nearest(ring_edges, r) - r for r in ref_edges]) * 1e12    # ring's Nth edge vs reference, ps

    def sample(node, times):
        """The digital node's value just before each of these times (from its recorded changes)."""
        when, value = events[node]
        index = np.searchsorted(when, times, side="right") - 1
        if np.any(index < 0) or np.any(value[index] < 0):
            sr.fail(f"the logic's {node} is unknown at a sampled time")
        return value[index]

    # The integrator and the captured decision, 1 ns after each rising clock edge.
    rises = clk_rise[clk_rise > t_on]
    word = sum(sample(f"q_i{k}", rises + 1e-9).astype(int) << k for k in range(14))
    integ = word / 2 ** FRAC_BITS
    decisions = sample("q_earlyq", rises + 1e-9).astype(int)

    hold = slice(SETTLE_CYCLES, SETTLE_CYCLES + HOLD_CYCLES)
    t_a, t_b = ref_edges[SETTLE_CYCLES], ref_edges[SETTLE_CYCLES + HOLD_CYCLES]
    counts = [int(np.sum((out_edges > a) & (out_edges <= b))) for a, b in zip(ref_edges[hold], ref_edges[SETTLE_CYCLES + 1:SETTLE_CYCLES + HOLD_CYCLES + 1])]
    held_integ = integ[(rises > t_a) & (rises <= t_b)]
    held_dec = decisions[(rises > t_a) & (rises <= t_b)]
    # Lock: over the held window every reference period holds exactly N output cycles, the ring's Nth edge
    # stays within half a DAC code's error of the reference (LOCK_DELTA_PS), the integrator moves less than
    # a code, and the decisions are not one-sided over the window (the limit cycle of a bang-bang loop with
    # the DAC's two poles runs tens of cycles, so a shorter window may be one-sided in lock).
    both_signs = 0 < held_dec.sum() < len(held_dec)
    in_band = bool(np.all(np.abs(delta[hold]) <= LOCK_DELTA_PS))
    steady = len(held_integ) > 0 and (held_integ.max() - held_integ.min()) <= 1.0
    locked = int(all(c == n for c in counts) and in_band and both_signs and steady)
    sr.note(f"held window: counts {sorted(set(counts))}, |delta| max {np.max(np.abs(delta[hold])):.2f} ps, "
            f"early decisions {held_dec.sum()} of {len(held_dec)}, integrator {held_integ.min():.3f}..{held_integ.max():.3f}")

    # Realigned-cycle error: the output period that ends at the first out edge half a period after each
    # reference edge (the cycle the reference edge started), against the mean period of the held window.
    held_out = out_edges[(out_edges > t_a) & (out_edges <= t_b)]
    mean_period = (held_out[-1] - held_out[0]) / (len(held_out) - 1)
    errors = []
    for r in ref_edges[hold]:
        later = out_edges[out_edges > r + period / 2]
        if len(later) and later[0] <= t_b:
            k = np.searchsorted(out_edges, later[0])
            errors.append(abs(out_edges[k] - out_edges[k - 1] - mean_period))
    rl_err = max(errors) * 1e12 if errors else float("nan")

    window = (t > t_a) & (t <= t_b)
    power = -np.trapezoid(idd[window], t[window]) / (t_b - t_a) * vdd * 1e3

    settled = next((k for k in range(len(delta)) if np.all(np.abs(delta[k:k + 10]) < LOCK_DELTA_PS)), -1)
    plot(t, vctl, ref_edges, delta, rises, integ, t_on, n, band)
    sr.figure("locked", locked)
    sr.figure("rl_err_noskew_ps", rl_err)
    sr.figure("power_mw", power)
    sr.figure("band", band)
    sr.figure("lock_code", code)
    sr.figure("pct_per_code", pct_per_code)
    sr.figure("settle_cycles", settled)
    sr.figure("delta_rms_ps", float(np.sqrt(np.mean(delta[hold] ** 2))))
    sr.figure("mean_period_ps", mean_period * 1e12)


def plot(t, vctl, ref_edges, delta, rises, integ, t_on, n, band):
    """The lock transient as a small PNG in the run folder (make lock copies it to doc/plots)."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sr.fail("matplotlib is missing: the lock transient can't be drawn (pip install matplotlib)")
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    cycles = (ref_edges - t_on) / TREF
    axes[0].plot(cycles, delta, ".-", ms=3)
    axes[0].set_ylabel("ring Nth edge\n- reference (ps)")
    axes[0].axvspan(SETTLE_CYCLES, SETTLE_CYCLES + HOLD_CYCLES, color="0.9")
    axes[1].step((rises - t_on) / TREF, integ, where="post")
    axes[1].set_ylabel("integrator\n(DAC codes)")
    keep = t > t_on
    axes[2].plot((t[keep] - t_on) / TREF, vctl[keep] * 1e3, lw=0.8)
    axes[2].set_ylabel("vctl (mV)")
    axes[2].set_xlabel("reference cycles after release (grey: held window)")
    fig.suptitle(f"Sasra loop at {sr.corner()}, N = {n}, band {band}", fontsize=10)
    fig.tight_layout()
    fig.savefig(sr.folder() / "lock_transient.png", dpi=80)


if __name__ == "__main__":
    main()
