#!/usr/bin/env python3
"""Transistor loop bench.

The whole MDLL in transistors with the loop logic through d_cosim: rows loop_lock, realigned_cycle, power,
model_match and the project's loop_lock_typical, quiet_start, start_phase, step_dac_contrast. The method
(search, passes, decks, figures) is in Sasra verification, Loop bench. `--behavioural` runs the stand-ins of
the fast bench; `--step-ps` sets the largest time step; `--hold-only` runs the hold decks alone.
"""

import argparse
import concurrent.futures as cf
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402
import bbpd_mc  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import logic as logic_settings  # noqa: E402
from model import step as step_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TREF = 4e-9                  # 250 MHz reference
SETTLE_CYCLES = 8            # preset at its equilibrium, the DAC at its mean: the per-cycle error within 4 ps by edge 3
HOLD_CYCLES = 40             # held-lock window of the realigned-cycle figure (review DR-10: at least 40); it ends
                             # at cycle 48, where the logic's third lock window ends and its lock bit is read
ACQ_CYCLES = 0               # acquisition gear after release: none, the preset is the found lock code (step 2)
# The gains' register settings and the logic's scaling law stand in one place, model/logic.py (SETTINGS:
# tracking 3 and 24, gear 16 and 32 at the reference gain; scale_gain: rtl/gain_norm.sv's law), shared by the
# model (doc/failures, loop-gain-normalised-alpha-one).
# The logic's lock window (a setting that the register block will hold): both decisions at least LOCK_MIN
# times in 2^LW_LOCK back-to-back cycles from the release. The bench sets 16 cycles and 4 (the product's
# default is 64 and 16, the same share), so that the lock bit can rise within the settle and held windows
# that a run allows (windows end at cycles 16, 32 and 48, the held window's end, where the bit is read: with
# 40 held cycles after 16 the bit was read at cycle 56 and the last 8 were judged by no window, and at ss the -3 sigma
# deck's windows to cycle 48 were all one-sided enough to leave the bit low before the start's repairs of review
# DR-26: doc/failures, loop-lock-window-read; review DR-12, DR-17); the bit is read 1 ns after the logic's clock
# edge that closes the third window
# (hold_figures); the bench's own checks over the held cycles stand beside it.
LW_LOCK, LOCK_MIN = 4, 4
PHASE_ERROR_PS = 12.0        # the reference edge reaches the mux this long after the ring's Nth edge
MID_CODE = 15.5
BAND_RATIO = 1.067           # the band plan's step (Sasra architecture, Band plan)
RAIL_CODES = (1.0, 30.0)     # the integrator's rails (rtl/sasra_loop_cosim.sv: 512 and 15360 LSB)
PASS1_QUIET_CYCLES = 2.25    # pass 1's quiet start is read over this many cycles from time 0
PASS1_CYCLES = 3             # pass 1: the ring's Nth edges, the quiet start, and the loads' calibration (fb edges
                             # before and after the switch at 1.25 cycles)
ALIGN_AFTER = 1.0            # align to the first fb pulse after this many reference cycles
XIN_PEAK = 0.3               # the reference sine's peak (Sasra architecture, refbuf: 0.3 V peak)
HANDOVER_PS = 400.0          # the B-sources give the reset values until then, the bridges after (DR-11)
WAKE_PS = 200.0              # the logic's clock reaches it from then on (after its reset has)
OPEN_LOOP_NS = 2.5           # open-loop runs: the ring's edges over the last 1.5 ns
OPEN_LOOP_AT_ONCE = 1        # open-loop runs one at a time: one ngspice process a bench run (review DR-12)
LOCK_TOL_CODES = 0.5         # lock: every held cycle's per-cycle error within half a code (in ps from the gain)
STEADY_TOL_CODES = 0.125     # lock: the integrator's mean moves less than this between the held halves: a quarter
                             # of the lock tolerance; a loop still walking at alpha 2 LSB (0.004 code a cycle)
                             # needs 32 one-sided cycles of 40 to pass it, while the bang-bang limit cycle with
                             # the DAC's poles (about 10 cycles of delay) moves the halves' means 0.02 to 0.06 code
POWER_BLOCKS = ("refbuf", "bbpd", "rmux", "ring", "divider", "bias", "dac", "outbuf")  # blocks/mdll.sp's ammeters
QUIET_LIMIT_CODES = 0.05     # the project's row quiet_start (review DR-11)
STEP_PS = 2.0                # largest time step: 2 ps (review DR-12: within 0.3 ps of 1 ps at typical, 1.22 against
                             # 0.99 ps). 3 ps also held at typical (1.85 against 2.04 ps, --hold-only, 2026-12-21) but
                             # both ss hold decks stalled at 3 ps in CI's run of 8af5abd, which voids the run
                             # (doc/failures, loop-step-stall; signoff/pending, loop_step_3ps)
# The phase step (Sasra specification, Phase step; review DR-9, DR-19): after the -3 sigma deck's held window the
# logic's tracking gains become the gear's at a reference edge, then a step large against the gear's limit cycle
# (about +-5 ps) joins the detector's reference input, and the response runs through the slew and the turn-around.
GEAR_AT = SETTLE_CYCLES + HOLD_CYCLES + 1   # alpha_trk and beta_trk take the gear's values half a cycle before this edge
STEP_AT = GEAR_AT + 1        # the first reference edge after release whose decision sees the step
STEP_TARGET_PS = 32.0        # the step asked for (Sasra step study: the floor and the DR-9 contrast at every corner); the deck measures the step it made (ckg's edges against rp's)
STEP_CAL_F = 0.5e-15         # pass 1's calibration load of the skews (about 4.8 ps on gn or fbb at typical)
STEP_CAL2_F = 2e-15          # the step's first calibration load on cr (in the first landing pass); the second is sized
                             # from it, and the step's load found between the two (the delay bends at this size)
STEP_R = 100.0               # ohms between dp and the load once joined (small against dp's driver)
STEP_RAMP = 5e-12            # the join's ramp
STEP_FOLLOW_S = 1e-3         # siemens: the load's node follows dp until the join (a time constant of a few ps)
# Where the step's load joins, and where its delay is read: inside the detector, on the output of its copy of
# the divider's fb gate's first stage (gn, which drives only the gate's inverter to ckg), so that the detector's
# reference input alone moves (refbuf's dp is rp through 1 ohm, so a load there would move the mux's reference
# edge too: a step of the reference itself); read at ckg against rp. The behavioural detector's ck stage is ckr.
STEP_NODES = {"transistor": ("xmdll.xbbpd.cr", "xmdll.xbbpd.ckg"), "behavioural": ("xmdll.xbbpd.ckr", "xmdll.xbbpd.ckr")}
# The +3 sigma skew's load (a fraction of a fF on gn: ckg later, within the latch clock's margin). The step goes on
# cr, before gn and before hr, where the latch clock starts, so that the whole decision moves with it: a 36 ps
# step on gn alone came within 2 ps of the latch clock (about 38 ps after ckg) and the loop moved its lock point
# only about 10 ps (doc/failures, loop-step-on-gn-latch-clock).
SKEW_NODES = {"transistor": "xmdll.xbbpd.gn", "behavioural": "xmdll.xbbpd.ckr"}
LATCH_NODE = "xmdll.xbbpd.hr"   # falls as the reference rises (the inverter after cr): read inverted


def hr_rise(v):
    """The latch clock's start as a rising edge: hr falls when cr rises."""
    return sr.vdd() - np.asarray(v)
# The detector's 3-sigma offset is applied as a skew at the detector (Sasra specification, Realigned-cycle error):
# +3 sigma as a load on gn (the reference input later), -3 sigma as a load on the divider's fbb, the same
# stage in the fb path (the divider's fb gate, of which the detector's gate is a device-for-device copy), so
# that d comes later. Each load is sized from its calibration in pass 1 (ps a fF, linear over the fraction of a
# fF that 3 sigma needs) and present from the operating point on (a capacitor moves no operating point; the
# detector's delvtrand patterns, put into the loop's deck, left its operating point unsolved: doc/failures,
# loop-skew-delvtrand-op). The skew each hold deck carries is read back against the step deck's first cycles.
FB_LOAD_NODE = "xmdll.xdiv.fbb"
STEP_WINDOW = 95             # the response compared with the model's: the cycles from STEP_AT (the deck ends there)
FIRST_REALIGNED = 1          # the first reference edge after release comes with the logic's first clock, before its
                             # rl_en: the next is the first realigned one (each deck reads it from rl_en)
LANDING_PASSES = 2           # the start run again at the phase found, this many times (review DR-26)
LANDING_TOL_PS = 0.5         # the phase is moved while the phase error at the first realigned edge is farther than this
FRAC_HAND_PS = 100.0         # the DAC's held line goes to the logic this long after the first reference edge after
                             # release (the logic's clock leads it by about 30 ps, its outputs follow 80 ps later)
START_TOL_PS = 2.0           # the start's phase error at the first realigned edge within this of PHASE_ERROR_PS (DR-26)
# The DAC's nodes with slow time constants (blocks/dac.sp): the first pole's node, the pull-up's gate bias
# and the offset's gate; vctl (the second pole) is measured by its cycle mean.
SLOW_NODES = {"transistor": ("xdac.a", "xdac.pg", "xdac.vbo"), "behavioural": ("xdac.m",)}
MEAN_TOL_CODES = 0.02       # the held DAC's vctl within this many codes of the preset's mean level
FRAC_BITS = 9                # integrator: 5 integer + 9 fraction bits
LINE_R = 200.0               # ohms: the logic's output driver on each line it drives (a few fF of gates: under a ps)
# The divider's flop outputs held through the operating point at the levels that the free operating point
# gives at typical (the ring's clock high): a count state like any other, rewritten within 18 ring edges.
# The behavioural stand-in (extra includes) has no such nets.
DIVIDER_HELD = "".join(f" v(xmdll.xdiv.{net})={{vdd}}" for net in ("s0", "s1", "s2", "s3", "s4", "t1")) + " v(cnt)={vdd}"


def dac_levels(code):
    """The DAC's thermometer lines t0..t30 as 0/1 at a whole code (t_i high for i < code)."""
    return {f"t{i}": int(code > i) for i in range(31)}


def band_levels(band):
    """The band lines b1..b15 as 0/1 (doc/interfaces.md: b_k at vdd for k <= 15 - band)."""
    return {f"b{k}": int(k <= 15 - band) for k in range(1, 16)}


def controls(code, band, n, rl_en, t_on=None):
    """Sources for the mdll's logic-side inputs while the logic is not in the deck (open-loop runs)."""
    levels = {"rl_en": int(rl_en), "fast": 0, "restart": 0, **{f"n{k}": (n >> k) & 1 for k in range(5)},
              **dac_levels(code), **band_levels(band)}
    # each through the logic's driver resistance, as in the loop decks (logic_block)
    return "\n".join(f"V{name} hb_{name} 0 {{vdd*{level}}}\nRh_{name} hb_{name} {name} {LINE_R:g}"
                     for name, level in levels.items())


def mdll_instance():
    t = " ".join(f"t{i}" for i in range(31))
    b = " ".join(f"b{k}" for k in range(1, 16))
    return (f"xmdll vdd 0 xin clk early cnt out rl_en n0 n1 n2 n3 n4 fast restart\n+ {t}\n+ {b} mdll\n"
            "* the logic's inputs: its clock tree, the capture flop and the counter's first stage\n"
            "Cclk clk 0 2f\nCearly early 0 0.5f\nCcnt cnt 0 0.5f")


def common(phase_deg, extra_includes):
    """The deck's supply, reference and blocks. The ring's two outputs are held by .ic through the operating
    point in one phase of the ring's balance and released at time 0, which starts the ring (kit notes, ngspice:
    with .ic on many nodes the whole deck's operating point fails). The transistor divider's flop outputs are
    held too (DIVIDER_HELD): with the ring's clock held high their stage nodes have only leakage and bleeds,
    and between about 40 and 80 C the operating point failed (doc/failures, loop-start-divider-leakage)."""
    return "\n".join([
        *[f'.include "{path}"' for path in extra_includes],
        f'.include "{ROOT / "blocks" / "mdll.sp"}"',
        "Vdd vdd 0 {vdd}",
        # The reference: a sine of phase phase_deg at time 0. The operating point sees the sine's mean (0 V), as
        # the AC-coupled input has it in steady state; the value at time 0 then steps in within 1 ps through
        # the coupling capacitor, so the self-biased input starts at its trip point plus that value, where it
        # runs. (An operating point at the sine's value at time 0 charges the coupling capacitor with it and
        # walks the reference's edges by hundreds of ps over its 100 ns time constant: doc/failures,
        # loop-reference-start-offset.)
        f"Vx xin xs sin(0 {XIN_PEAK} 250meg 0 0 {phase_deg:.6f})",
        f"Vx0 xs 0 pwl(0 {-XIN_PEAK * math.sin(math.radians(phase_deg)):.6f} 1p 0)",
        mdll_instance(),
        ".ic v(xmdll.rop)={vdd} v(xmdll.ron)=0" + ("" if extra_includes else DIVIDER_HELD),
        ".options method=trap",
    ])


def tran(t_stop):
    """The transient from the operating point (no uic), trap, the largest step STEP_PS."""
    return f".tran {STEP_PS}p {t_stop * 1e9:.4f}n 0 {STEP_PS}p"


def open_loop(name, code, band, n, t_stop, includes):
    """Frequency of the ring at a static code and band, realignment off (ring edges over the last 1.5 ns)."""
    body = "\n".join([
        common(0.0, includes), controls(code, band, n, rl_en=False), tran(t_stop),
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
    """The band, the lock code and the gain per code at this corner. Band 8 at mid-code, and the band plan's
    equal ratio steps (Sasra architecture, Band plan: about 6.7 % a band), give the band whose mid-code
    frequency is nearest N * 250 MHz (the rule of the second review's case 4); two codes of that band give a
    first lock code by interpolation (a neighbour is tried if it falls outside the integrator's rails), and
    the two whole codes on either side of it give the lock code and the gain per code there (the ring's gain
    per code bends over the fine range, so the wide interpolation alone can be a few tenths of a code off).
    Runs that do not depend on each other run OPEN_LOOP_AT_ONCE at a time (one thread a run)."""
    target = n / TREF
    tried = {}

    def freq(pairs):
        todo = [pair for pair in dict.fromkeys(pairs) if pair not in tried]
        with cf.ThreadPoolExecutor(max_workers=OPEN_LOOP_AT_ONCE) as pool:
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
    if gain <= 0:
        sr.fail(f"the ring's frequency does not rise from code {below} to {below + 1} in band {band}")
    code = below + (target - f_below) / gain
    return band, code, gain / target * 100


def op_nodes(name, body_lines, prefixes, title):
    """Node voltages of an operating point (prefixes: the names to keep)."""
    body = "\n".join([*body_lines, ".control", "op", "print all", ".endc"])
    text = sr.run(name, body, title)
    pattern = "|".join(re.escape(p) for p in prefixes)
    return {key: float(value)
            for key, value in re.findall(rf"(?m)^\s*((?:{pattern})[\w.]*)\s*=\s*({sr.NUMBER})", text)}


def bias_dac_op(code, includes, inject=None, level=None):
    """The bias cell and the DAC alone at a static code (with the deck's supply): vctl and the DAC's slow
    nodes. inject = (node, amps) adds a small current into one node: the change it makes at vctl, over the
    change at the node, is that node's gain to vctl (quiet_start states every slow node's drift in codes)."""
    tag = f"bias_dac_op_c{code:02d}" + (f"_{inject[0].replace('.', '_')}" if inject else "")
    tag += f"_l{level:.6f}".replace(".", "p") if level is not None else ""
    lines = {i: f"{{vdd*{int(code > i)}}}" for i in range(31)}
    if level is not None:
        lines[code] = f"{{vdd*{level:.6f}}}"     # line t<code> part on: the DAC between code and code + 1
    found = op_nodes(tag, [
        *[f'.include "{path}"' for path in includes],
        "Vdd vdd 0 {vdd}",
        "xbias vdd 0 ibd vfix bias",
        "xdac vdd 0 " + " ".join(f"t{i}" for i in range(31)) + " fast ibd vctl dac",
        "Cvctl vctl 0 2f",
        "Vfast fast 0 0",
        *[f"Vt{i} t{i} 0 {lines[i]}" for i in range(31)],
        *([f"Iinj 0 {inject[0]} {inject[1]:.3e}"] if inject else []),
    ], ("xdac.", "vctl"), f"bias and DAC at code {code}")
    if "vctl" not in found:
        sr.fail(f"the operating point of the bias and the DAC at code {code} printed no vctl")
    return found


def code_scales(code, slow_nodes, includes):
    """Volts of vctl a code at this code, and each slow node's gain to vctl (codes a volt at the node)."""
    base, above = bias_dac_op(code, includes), bias_dac_op(code + 1, includes)
    step = above["vctl"] - base["vctl"]
    if step <= 0:
        sr.fail(f"the DAC's vctl does not rise from code {code} to {code + 1}")
    scales = {"vctl": 1.0 / step}
    for node in slow_nodes:
        if node not in base:
            sr.fail(f"the DAC has no node {node} (the bench's quiet start reads it)")
        moved = bias_dac_op(code, includes, inject=(node, 10e-9))
        if abs(moved[node] - base[node]) < 1e-7:
            sr.fail(f"a 10 nA probe current does not move the DAC's node {node}: its gain to vctl can't be read")
        scales[node] = abs((moved["vctl"] - base["vctl"]) / (moved[node] - base[node])) / step
    return step, scales


def mean_level(mean, includes, steps=12):
    """The DAC at a preset's mean while the logic is held (review DR-26): line t<c> (c the mean's whole part)
    at a share of vdd, found by bisection on the bias cell's and the DAC's operating point, that puts vctl at
    the mean's level between codes c and c + 1 (as the modulator's mean puts it once the logic runs). An
    operating point that breaks the bracket's order (a solution off the DAC's branch) is taken again a little
    higher; the bench stops if the share leaves vctl farther than MEAN_TOL_CODES from the level.
    Returns (c, share, vctl error in codes)."""
    c = int(np.clip(math.floor(mean), 0, 30))
    v_lo, v_hi = bias_dac_op(c, includes)["vctl"], bias_dac_op(c + 1, includes)["vctl"]
    target = v_lo + (mean - c) * (v_hi - v_lo)
    lo, hi, at_lo, at_hi = 0.0, 1.0, v_lo, v_hi
    for _ in range(steps):
        mid = (lo + hi) / 2
        v = bias_dac_op(c, includes, level=mid)["vctl"]
        if not at_lo <= v <= at_hi:
            mid += (hi - lo) / 64
            v = bias_dac_op(c, includes, level=mid)["vctl"]
            if not at_lo <= v <= at_hi:
                sr.fail(f"the DAC's vctl at line t{c}'s share {mid:.6f} lies outside the bracket's "
                        f"{at_lo * 1e3:.3f} .. {at_hi * 1e3:.3f} mV twice: no monotonic level to bisect")
        if v < target:
            lo, at_lo = mid, v
        else:
            hi, at_hi = mid, v
    share = (lo + hi) / 2
    err = (bias_dac_op(c, includes, level=share)["vctl"] - target) / (v_hi - v_lo)
    if abs(err) > MEAN_TOL_CODES:
        sr.fail(f"line t{c} at {share:.6f} vdd leaves vctl {err:+.4f} code from the preset's mean level "
                f"(at most {MEAN_TOL_CODES} code)")
    return c, share, float(err)


def quiet(t, traces, t_end, ring_edges, scales):
    """The largest drift over [0, t_end] of each node's mean over whole ring cycles, in codes (the node's
    gain to vctl over vctl's volts a code): {node: codes}."""
    edges = ring_edges[(ring_edges > 0) & (ring_edges <= t_end)]
    if len(edges) < 4:
        sr.fail(f"only {len(edges)} ring edges in the held reset: the quiet start can't be measured")
    drift = {}
    for node, v in traces.items():
        means = []
        for a, b in zip(edges[:-1], edges[1:]):
            keep = (t >= a) & (t <= b)
            means.append(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))
        drift[node] = (max(means) - min(means)) * scales[node]
    return drift


def reset_levels(code, band, n):
    """The logic's reset values of the lines it drives into the blocks (sasra_ctrl with preset = 1 while rst
    is high: the DAC at the rounded preload, the preset band, realignment off, N), as multiples of vdd."""
    levels = {**dac_levels(code), **band_levels(band)}
    levels.update({f"n{k}": (n >> k) & 1 for k in range(5)})
    levels.update({"rl_en": 0, "fast": 0, "restart": 0})
    return levels


def scaled_gains(pct_per_code, names=("alpha_trk", "beta_trk")):
    """The gains (tracking by default; the gear's with names alpha_acq, beta_acq) normalised by the gain per code that this bench measured, by the logic's own law
    (review DR-13). In the preset start the bench stands in for the fine search that measures K, so it hands
    the logic the scaled gains."""
    k = pct_per_code / 100
    return tuple(logic_settings.scale_gain(logic_settings.SETTINGS[name], k) for name in names)


def logic_block(lib, preload, band, n, t_on, gains, switch=None, frac=None):
    """The loop logic (sasra_ctrl through its d_cosim wrapper, preset start): one input and one output vector,
    most significant bit first. Every line it drives into the blocks passes a B-source that gives the reset
    value while `hand` is high (the operating point and the first HANDOVER_PS), then the bridge's output
    (review DR-11). The line that no block takes yet (hop) and the status stay digital and are
    recorded by eprvcd. restart reaches the divider (0 throughout the preset start).
    switch = (t, {'alpha_trk': a, 'beta_trk': b}): those inputs take the new values at t (the gear's, before the
    step). frac = (line, level, t_hand): the DAC line t<line> holds level (a share of vdd) from the operating point
    until t_hand, then takes the logic's output: the DAC at the preset's mean through the held reset (DR-26)."""
    def level(bit):
        return "hi" if bit else "lo"

    def bits(value, width):
        return [level((value >> k) & 1) for k in range(width)]
    # din: clk early cnt rst preset clr_status ndiv band_pre preload alpha_trk beta_trk alpha_acq beta_acq
    # acq_cyc (doc/interfaces.md, sasra_ctrl_cosim). cnt is held low: the preset start runs no search.
    din = ["clkl", "early", "lo", "rst", "hi", "lo"] + bits(n, 5) + bits(band, 4) + bits(preload, 14)
    switched = []

    def gain_bits(name):
        if not switch or name not in switch[1]:
            return bits(gains[name], 8)
        out = []
        for k, (a, b) in enumerate(zip(bits(gains[name], 8), bits(switch[1][name], 8))):
            if a == b:
                out.append(a)
            else:
                node = f"sw_{name}{k}"
                lo_hi = ("0", "{vdd}") if b == "hi" else ("{vdd}", "0")
                switched.append(f"V{node} {node} 0 pwl(0 {lo_hi[0]} {switch[0]:.5e} {lo_hi[0]} "
                                f"{switch[0] + 10e-12:.5e} {lo_hi[1]})")
                out.append(node)
        return out
    din += gain_bits("alpha_trk") + gain_bits("beta_trk") + bits(gains["alpha_acq"], 8)
    din += bits(gains["beta_acq"], 8) + bits(gains["acq_cyc"], 8)
    dout = [f"t{i}" for i in range(31)] + [f"b{k}" for k in range(1, 16)] + ["rl_en"]
    dout += [f"n{k}" for k in range(5)] + ["fast"] + [f"i{k}" for k in range(14)] + ["earlyq"]
    dout += [f"c{k}" for k in range(5)] + ["restart", "hop", "lock", "loss"] + [f"lc{k}" for k in range(8)]
    dout += [f"st{k}" for k in range(3)] + [f"bd{k}" for k in range(4)] + ["n_bad"]
    digital_in = [f"d_{name}{k}" for k, name in enumerate(din)]
    digital_out = [f"q_{name}" for name in dout]
    driven = [name for name in dout[:53] if name[0] in "tbn" or name in ("rl_en", "fast")] + ["restart"]
    reset = reset_levels(int(np.floor(preload / 2 ** FRAC_BITS + 0.5)), band, n)
    msb_first = lambda names: " ".join(reversed(names))  # noqa: E731
    edge = 10e-12
    t_hand = HANDOVER_PS * 1e-12
    held = {}
    if frac:
        line, share, t_frac = frac
        held[f"t{line}"] = share
        hand_lines = [f"Vhandf handf 0 pwl(0 1 {t_frac:.5e} 1 {t_frac + 2 * edge:.5e} 0)"]
    else:
        hand_lines = []

    def handover(name):
        """The line's source and its driver's resistance (LINE_R): a source straight on the blocks' gates
        stalled trap's step control at its branch (doc/failures, loop-step-stall)."""
        if name in held:
            src = f"Bh_{name} hb_{name} 0 V={{v(handf)*vdd*{held[name]:.6f}+(1-v(handf))*v(l_{name})}}"
        else:
            src = f"Bh_{name} hb_{name} 0 V={{v(hand)*vdd*{reset[name]}+(1-v(hand))*v(l_{name})}}"
        return f"{src}\nRh_{name} hb_{name} {name} {LINE_R:g}"
    return "\n".join([
        # The logic's constant inputs, and rst, rise in the first picosecond: from an operating point d_cosim
        # sees no event on a line that holds its level from time 0 and keeps its own 0 there, so a constant
        # high line must change after time 0 to reach the logic; the event also wakes the logic at once, so
        # that its reset outputs reach the bridges within their delays, long before the hand-over.
        "Vhi hi 0 pwl(0 0 1p {vdd})", "Vlo lo 0 0",
        f"Vrst rst 0 pwl(0 0 1p {{vdd}} {t_on:.5e} {{vdd}} {t_on + edge:.5e} 0)",
        f"Vhand hand 0 pwl(0 1 {t_hand:.5e} 1 {t_hand + 2 * edge:.5e} 0)", *hand_lines, *switched,
        # The logic's clock is held low until the logic has taken its reset (WAKE_PS): a clock edge that reaches
        # d_cosim before its first other event leaves some of its outputs wrong through the reset (doc/failures:
        # loop-dcosim-first-event); from then on clkl is clk itself.
        f"Vwake wake 0 pwl(0 0 {WAKE_PS:.1f}p 0 {WAKE_PS + 10:.1f}p 1)",
        "Bclkl clkl 0 V={v(clk)*v(wake)}",
        f"alg_in [{msb_first(din)}] [{msb_first(digital_in)}] lg_adc",
        f"alg [{msb_first(digital_in)}] [{msb_first(digital_out)}] lg_logic",
        f"alg_out [{msb_first([f'q_{name}' for name in driven])}] [{msb_first([f'l_{name}' for name in driven])}] lg_dac",
        *[handover(name) for name in driven],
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


def step_load(c_farads, t_switch, node, tag="step"):
    """The phase step at the detector's reference input (Sasra specification, Phase step): a capacitor c_farads
    joins the detector's node (STEP_NODES) at t_switch through STEP_R, which delays the detector's reference
    edge into its core and nothing else. Until t_switch the capacitor's node follows the detector's node
    through an ideal controlled source that takes no current from it, so that the switch moves no charge;
    t_switch falls at the reference sine's peak, a quarter period from its edges, where the node is still."""
    return "\n".join([
        f"Vg{tag} g{tag} 0 pwl(0 0 {t_switch:.5e} 0 {t_switch + STEP_RAMP:.5e} 1)",
        f"B{tag}follow c{tag} 0 I={{(v(c{tag})-v({node}))*(1-v(g{tag}))*{STEP_FOLLOW_S}}}",
        f"B{tag}join {node} c{tag} I={{(v({node})-v(c{tag}))*v(g{tag})/{STEP_R}}}",
        f"C{tag} c{tag} 0 {c_farads:.4e}",
    ])


def sine_edges(phase_deg, t_stop):
    """The reference sine's rising zero crossings (Vx: 0.3 sin(2 pi f t + phase))."""
    k = np.arange(0, int(t_stop / TREF) + 2)
    times = (k - phase_deg / 360.0) * TREF
    return times[(times > 0) & (times < t_stop)]


def edge_lags(t, sig, ref, span):
    """[(time, lag)]: each rising edge of sig against the last rising edge of ref within span before it, s."""
    rises, refs = sr.crossings(t, sig, sr.vdd() / 2), sr.crossings(t, ref, sr.vdd() / 2)
    out = []
    for r in rises:
        before = refs[(refs < r) & (refs > r - span)]
        if len(before):
            out.append((r, r - before[-1]))
    return out


def edge_shift(t, sense, ref, t_switch, span=TREF / 2, t_from=0.0, t_to=np.inf, what="the detector's reference edge"):
    """sense's rising edges against ref's before them (within span): (mean lag over [t_from, t_switch), mean lag
    over (t_switch + STEP_RAMP, t_to]), s. ref's own drift (the reference buffer's self-bias) drops out."""
    lag = edge_lags(t, sense, ref, span)
    pre = [d for r, d in lag if t_from <= r < t_switch]
    post = [d for r, d in lag if t_switch + STEP_RAMP < r <= t_to]
    if not pre or not post:
        sr.fail(f"{what} has {len(pre)} rising edges before and {len(post)} after the switch at "
                f"{t_switch * 1e9:.3f} ns: the shift can't be measured")
    return float(np.mean(pre)), float(np.mean(post))


def hold_deck(name, phase, lib, preload, band, n, t_on, gains, t_stop, probes, includes, extra="",
              sense="xmdll.dp", switch=None, frac=None, latch=None):
    """One loop deck from the common start: the logic released at t_on with gains (switch, frac: logic_block's);
    extra: deck lines (the step's or the skew's load); sense: the detector's reference node that is recorded.
    Returns the run's records."""
    body = "\n".join([
        common(phase, includes), logic_block(lib, preload, band, n, t_on, gains, switch, frac), extra, tran(t_stop),
        ".control", "run",
        f"wrdata {name}.dat v(xmdll.rop) v(xmdll.rp) v(out) v(clk) i(Vdd) v({sense}) v(xmdll.fb) v(rl_en) "
        + " ".join(probes) + " " + " ".join(f"i(v.xmdll.vp_{b})" for b in POWER_BLOCKS) + (f" v({latch})" if latch else ""),
        "eprvcd q_earlyq q_lock q_loss " + " ".join(f"q_i{k}" for k in range(14)) + " "
        + " ".join(f"q_st{k}" for k in range(3)) + f" > {name}.vcd",
        ".endc",
    ])
    sr.run(name, body, f"the loop: {name}")
    t, (rop, rp, out, clk, idd, sensed, fb, rl, *rest) = sr.wrdata(sr.folder() / f"{name}.dat",
                                                                   8 + len(probes) + len(POWER_BLOCKS) + bool(latch))
    slow = rest[:len(probes)]
    blocks = dict(zip(POWER_BLOCKS, rest[len(probes):len(probes) + len(POWER_BLOCKS)]))
    return {"t": t, "rop": rop, "rp": rp, "out": out, "clk": clk, "idd": idd, "sense": sensed, "fb": fb, "rl_en": rl,
            "slow": slow, "i_blocks": blocks, "latch": rest[-1] if latch else None,
            "events": sr.vcd(sr.folder() / f"{name}.vcd")}


def first_realigned(run, ref_edges):
    """The index of the first reference edge after release at which rl_en is high (the mux's swap enabled)."""
    high = np.interp(ref_edges - 50e-12, run["t"], run["rl_en"]) > sr.vdd() / 2
    if not high.any():
        sr.fail("rl_en never rises after the logic's release: no realigned edge")
    return int(np.argmax(high))


def per_cycle(run, t_on, cycles):
    """Per reference cycle after release: delta (ps: the ring's Nth edge less the reference edge at the mux),
    the integrator (codes) and the captured decision 1 ns after each rise of the logic's clock, and the edges."""
    half = sr.vdd() / 2
    t, events = run["t"], run["events"]
    ring_edges, ref_all, out_edges = (sr.crossings(t, run[k], half) for k in ("rop", "rp", "out"))
    ref_edges = ref_all[ref_all > t_on]
    if len(ref_edges) < cycles:
        sr.fail(f"only {len(ref_edges)} reference edges after release, {cycles} wanted")
    delta = np.array([nearest(ring_edges, r) - r for r in ref_edges]) * 1e12

    def sample(node, times):
        """The digital node's value just before each of these times (from its recorded changes)."""
        when, value = events[node]
        index = np.searchsorted(when, times, side="right") - 1
        if np.any(index < 0) or np.any(value[index] < 0):
            sr.fail(f"the logic's {node} is unknown at a sampled time")
        return value[index]

    clk_rise = sr.crossings(t, run["clk"], half)
    rises = clk_rise[clk_rise > t_on]
    word = sum(sample(f"q_i{k}", rises + 1e-9).astype(int) << k for k in range(14))
    return {"delta": delta, "integ": word / 2 ** FRAC_BITS, "early": sample("q_earlyq", rises + 1e-9).astype(int),
            "rises": rises, "ring_edges": ring_edges, "ref_edges": ref_edges, "ref_all": ref_all,
            "out_edges": out_edges, "sample": sample}


def hold_figures(label, run, t_on, n, code_ps, period):
    """Lock, the realigned-cycle error and the power over the held window of one hold deck (review DR-17: every
    part can fail on a real miss; tolerances in ps from the gain per code measured in this run)."""
    c = per_cycle(run, t_on, SETTLE_CYCLES + HOLD_CYCLES + 1)
    delta, ref_edges, out_edges, rises = c["delta"], c["ref_edges"], c["out_edges"], c["rises"]
    hold = slice(SETTLE_CYCLES, SETTLE_CYCLES + HOLD_CYCLES)
    t_a, t_b = ref_edges[SETTLE_CYCLES], ref_edges[SETTLE_CYCLES + HOLD_CYCLES]
    counts = [int(np.sum((out_edges > a) & (out_edges <= b)))
              for a, b in zip(ref_edges[hold], ref_edges[SETTLE_CYCLES + 1:SETTLE_CYCLES + HOLD_CYCLES + 1])]
    in_window = (rises > t_a) & (rises <= t_b)
    held_integ, held_dec = c["integ"][in_window], c["early"][in_window]
    # Lock: the logic's own lock bit is set at the window's end, the logic tracking (state 6); over the held
    # window every reference period holds exactly N output cycles; every cycle's error is within
    # LOCK_TOL_CODES of a code; the decisions are not one-sided (the limit cycle of a bang-bang loop with the
    # DAC's two poles runs tens of cycles, so a shorter window may be one-sided in lock); and the integrator's
    # mean over the window's second half is within STEADY_TOL_CODES of its mean over the first.
    lock_tol_ps = LOCK_TOL_CODES * code_ps
    halves = np.array_split(held_integ, 2)
    walk = abs(float(np.mean(halves[1]) - np.mean(halves[0]))) if len(held_integ) >= 2 else float("inf")
    # The lock bit and the state are read as every logic line is (per_cycle): 1 ns after the logic's clock edge,
    # here the last edge at or before the held window's last reference edge t_b, the edge that closes the lock
    # window ending with the held window. Read at t_b itself, the bit came 20 ps before the logic's output
    # delay had passed (the clock leads rp by 26 to 44 ps): doc/failures, loop-lock-window-read, third record.
    before = rises[rises <= t_b]
    t_read = before[-1] + 1e-9
    lock_bit = int(c["sample"]("q_lock", np.array([t_read]))[0])
    state = sum(int(c["sample"](f"q_st{k}", np.array([t_read]))[0]) << k for k in range(3))
    checks = {
        "lock_bit": lock_bit == 1 and state == 6,
        "counts": all(k == n for k in counts),
        "in_band": bool(np.all(np.abs(delta[hold]) <= lock_tol_ps)),
        "both_signs": bool(0 < held_dec.sum() < len(held_dec)),
        "steady": walk <= STEADY_TOL_CODES,
    }
    sr.note(f"{label}, held window: counts {sorted(set(counts))}, |delta| max {np.max(np.abs(delta[hold])):.2f} ps "
            f"(tolerance {lock_tol_ps:.2f} ps), early decisions {held_dec.sum()} of {len(held_dec)}, integrator "
            f"{held_integ.min():.3f}..{held_integ.max():.3f}, halves' means moved {walk:.4f} code; "
            + ", ".join(f"{k} {'yes' if v else 'NO'}" for k, v in checks.items()))
    # Realigned-cycle error: the output period that ends at the first out edge half a period after each
    # reference edge (the cycle the reference edge started), against the mean period of the held window.
    held_out = out_edges[(out_edges > t_a) & (out_edges <= t_b)]
    mean_period = (held_out[-1] - held_out[0]) / (len(held_out) - 1)
    errors = []
    for r in ref_edges[hold]:
        later = out_edges[out_edges > r + period / 2]
        if len(later) and later[0] <= t_b:
            k = np.searchsorted(out_edges, later[0])
            errors.append(out_edges[k] - out_edges[k - 1] - mean_period)
    if len(errors) < HOLD_CYCLES - 1:
        sr.fail(f"{label}: only {len(errors)} realigned cycles found in the held window of {HOLD_CYCLES}")
    errors = np.array(errors) * 1e12
    t, idd = run["t"], run["idd"]
    window = (t > t_a) & (t <= t_b)
    power = -np.trapezoid(idd[window], t[window]) / (t_b - t_a) * sr.vdd() * 1e3
    # each block's share, through its own supply ammeter in the mdll netlist (the current into the block)
    by_block = {b: np.trapezoid(i[window], t[window]) / (t_b - t_a) * sr.vdd() * 1e3 for b, i in run["i_blocks"].items()}
    sr.note(f"{label}: realigned cycles against the mean period: mean {errors.mean():+.3f} ps, "
            f"from {errors.min():+.3f} to {errors.max():+.3f} ps")
    settled = next((k for k in range(len(delta)) if np.all(np.abs(delta[k:k + 10]) < lock_tol_ps)), -1)
    return {"locked": int(all(checks.values())), "rl_err": float(np.max(np.abs(errors))),
            "rl_mean": float(errors.mean()), "power": power, "power_by_block": by_block, "lock_bit": lock_bit, "mean_period": mean_period,
            "settled": settled, "start_delta": float(delta[0]), "checks": checks,
            "delta_max": float(np.max(np.abs(delta[hold]))),
            "delta_rms": float(np.sqrt(np.mean(delta[hold] ** 2))), "cycles": c}


def main():
    global STEP_PS
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--behavioural", action="store_true", help="run with the behavioural stand-ins")
    parser.add_argument("--step-ps", type=float, default=STEP_PS, help="largest time step in ps (default %(default)s)")
    parser.add_argument("--hold-only", choices=("pos", "neg", "both"),
                        help="the step comparison (review DR-12) only: the search, pass 1 and this hold deck (both: "
                             "the two side by side) at --step-ps, no mismatch seeds and no step deck; needs --skew-ps")
    parser.add_argument("--skew-ps", type=float,
                        help="with --hold-only: the detector's 3-sigma offset in ps (a recorded bbpd_offset_3sigma_ps)")
    args = parser.parse_args()
    if not 0 < args.step_ps <= 3.0:
        sr.fail(f"a largest step of {args.step_ps} ps: the loop deck runs at 3 ps or less (kit notes: 5 ps aborts)")
    if (args.hold_only is None) != (args.skew_ps is None) or (args.skew_ps is not None and args.skew_ps <= 0):
        sr.fail("--hold-only and --skew-ps (a positive 3-sigma offset in ps) go together")
    if args.hold_only and args.behavioural:
        sr.fail("--hold-only compares the transistor decks: not with --behavioural")
    STEP_PS = args.step_ps
    n, vdd = sr.ndiv(), sr.vdd()
    includes = behavioural_netlist(n) if args.behavioural else []
    transistor = not includes
    slow_nodes = SLOW_NODES["transistor" if transistor else "behavioural"]
    lib = build(["bash", "benches/cosim_build.sh", "--top", "sasra_ctrl_cosim", "--param", f"LW_LOCK={LW_LOCK}",
                 "--param", f"LOCK_MIN={LOCK_MIN}", str(sr.folder() / "logic")], "the loop logic")
    # the step deck's logic: the run gear off (its run length 0), as model/step.py's; with it on, the model's
    # floor rises above 20 % at every corner. The other hold deck keeps the reset values
    lib_step = None if args.hold_only else build(
        ["bash", "benches/cosim_build.sh", "--top", "sasra_ctrl_cosim", "--param", f"LW_LOCK={LW_LOCK}",
         "--param", f"LOCK_MIN={LOCK_MIN}"]
        + [x for k, v in logic_settings.RUN_OFF.items() for x in ("--param", f"{k}={v}")]
        + [str(sr.folder() / "logic_step")], "the loop logic for the step deck")
    sr.note(f"largest step {STEP_PS} ps")
    # Up to three ngspice processes at once from here: the detector's mismatch seeds (two) beside the
    # operating-point search and pass 1; then the step deck beside the seeds; then the two hold decks beside it.
    pool = cf.ThreadPoolExecutor(max_workers=3)
    seeds_job = pool.submit(bbpd_mc.run_seeds) if transistor and not args.hold_only else None

    band, code, pct_per_code = find_operating_point(n, includes)
    code_ps = pct_per_code / 100 * TREF * 1e12              # per-cycle error of one code, ps (DR-13)
    sr.note(f"operating point: band {band}, lock code {code:.3f}, {pct_per_code:.3f} % a code ({code_ps:.1f} ps)")
    if not RAIL_CODES[0] <= code <= RAIL_CODES[1]:
        sr.fail(f"the lock code {code:.2f} lies outside the integrator's rails in the nearest band {band}")
    # The logic's gains in the preset start (no fine search measures K there, so the bench hands the logic its
    # settings scaled by the K it measured): tracking from the release; the step deck's alpha_trk and beta_trk
    # lines take the gear's values before the step.
    names = ("alpha_trk", "beta_trk", "alpha_acq", "beta_acq")
    gains = dict(zip(names, scaled_gains(pct_per_code, names)), acq_cyc=ACQ_CYCLES)
    gear = {"alpha_trk": gains["alpha_acq"], "beta_trk": gains["beta_acq"]}
    reset_code = int(np.floor(code + 0.5))
    step_v, scales = code_scales(reset_code, slow_nodes, includes)
    sr.note(f"lock code {code:.4f}, DAC {reset_code} nearest ({step_v * 1e3:.2f} mV a code at vctl); "
            "slow nodes' gain to vctl: " + ", ".join(f"{k} {v * step_v:.3g}" for k, v in scales.items())
            + f"; tracking gains alpha {gains['alpha_trk']}, beta {gains['beta_trk']} (scaled from "
            f"{logic_settings.SETTINGS['alpha_trk']}, {logic_settings.SETTINGS['beta_trk']}); the gear alpha "
            f"{gains['alpha_acq']}, beta {gains['beta_acq']} (from {logic_settings.SETTINGS['alpha_acq']}, "
            f"{logic_settings.SETTINGS['beta_acq']})")
    probes = ["v(xmdll.vctl)"] + [f"v(xmdll.{node})" for node in slow_nodes]
    names = ["vctl", *slow_nodes]
    load_node, sense_node = STEP_NODES["transistor" if transistor else "behavioural"]
    skew_node = SKEW_NODES["transistor" if transistor else "behavioural"]

    def preset_of(mean):
        """The integrator's preload (LSB) and the DAC's held line at a preset mean (codes)."""
        c, share, err = mean_level(mean, includes)
        sr.note(f"preset {mean:.4f} codes: DAC line t{c} held at {share:.4f} vdd through the reset "
                f"(vctl {err:+.4f} code from the mean's level)")
        return int(round(mean * 2 ** FRAC_BITS)), (c, share)
    preload0, held0 = preset_of(code)

    # Pass 1: logic held in reset at the lock code, the DAC at its mean, realignment off: when do the ring's Nth
    # edges fall? The step's and the skews' loads are calibrated here too (joined at the sine's peak after the
    # first cycle).
    t_pass1 = (PASS1_CYCLES + 0.25) * TREF                 # a quarter more: the edge at the end is whole
    t_cal = 1.25 * TREF
    body = "\n".join([
        common(0.0, includes), logic_block(lib, preload0, band, n, t_pass1, gains, frac=(*held0, t_pass1)),
        step_load(STEP_CAL_F, t_cal, skew_node), step_load(STEP_CAL_F, t_cal, FB_LOAD_NODE, "fbcal") if transistor else "",
        tran(t_pass1), ".control", "run",
        f"wrdata pass1.dat v(xmdll.rop) v(xmdll.rp) v(xmdll.fb) v({sense_node}) " + " ".join(probes), ".endc",
    ])
    sr.run("pass1", body, "pass 1: preset, logic in reset, free-running; the skews' loads calibrated")
    t, (rop, rp, fb, sensed, *slow) = sr.wrdata(sr.folder() / "pass1.dat", 4 + len(probes))
    half = vdd / 2
    ring_edges, ref_edges, fb_edges = (sr.crossings(t, v, half) for v in (rop, rp, fb))
    # pass 1's held reset is read over its first PASS1_QUIET_CYCLES, the span that the row was first measured on
    drift1 = quiet(t, dict(zip(names, slow)), PASS1_QUIET_CYCLES * TREF, ring_edges, scales)
    if len(ref_edges) < 2:
        sr.fail(f"pass 1 shows {len(ref_edges)} reference edges in {PASS1_CYCLES} cycles: the reference buffer does not run")
    pre, post = edge_shift(t, sensed, rp, t_cal)
    cal_ps = (post - pre) * 1e12
    if cal_ps <= 0.2:
        sr.fail(f"{STEP_CAL_F * 1e15:.1f} fF on {skew_node} delays the detector's reference edge by {cal_ps:.3f} ps: "
                "the skew's load can't be calibrated")
    sr.note(f"pass 1: {STEP_CAL_F * 1e15:.1f} fF on {skew_node} delays {sense_node}'s rising edge {cal_ps:.3f} ps "
            f"against rp's")
    fb_cal_ps = None
    if transistor:
        ring_period = float(np.mean(np.diff(ring_edges[ring_edges > 0.5 * TREF])))
        pre, post = edge_shift(t, fb, rop, t_cal, span=0.75 * ring_period, what="fb")
        fb_cal_ps = (post - pre) * 1e12
        if fb_cal_ps <= 0.2:
            sr.fail(f"{STEP_CAL_F * 1e15:.1f} fF on {FB_LOAD_NODE} delays fb by {fb_cal_ps:.3f} ps: the skew's load "
                    "can't be calibrated")
        sr.note(f"pass 1: {STEP_CAL_F * 1e15:.1f} fF on {FB_LOAD_NODE} delays fb's rising edge {fb_cal_ps:.3f} ps "
                "against the ring's edge before it")
    fb_edges = fb_edges[fb_edges > ALIGN_AFTER * TREF]
    if len(fb_edges) < 1:
        sr.fail(f"pass 1 shows no fb pulse after {ALIGN_AFTER} reference cycles: the divider does not run")
    t_nth = ring_edges[ring_edges < fb_edges[0]][-1]       # the ring's Nth edge that made this fb pulse
    period = float(np.mean(np.diff(ring_edges[ring_edges > 0.5 * TREF])))
    t_on = t_nth - 0.45 * TREF                               # realignment on, logic released, window closed
    wanted = t_nth + PHASE_ERROR_PS * 1e-12
    shift = (ref_edges[-1] - wanted) % TREF                  # advance the reference by this much
    phase = 360.0 * shift / TREF
    sr.note(f"pass 1: Nth edge at {t_nth * 1e9:.4f} ns, ring period {period * 1e12:.2f} ps; reference advanced "
            f"{shift * 1e12:.1f} ps; drift in reset (codes): " + ", ".join(f"{k} {v:.4f}" for k, v in drift1.items()))

    # Landing passes (review DR-26): the reference buffer's delay depends on the sine's starting phase, so the
    # start is run again at the phase found, to the first realigned edge (FIRST_REALIGNED after release; each
    # deck checks it), and the phase moved by what is left, until within LANDING_TOL_PS.
    def landing(tag, phase, c_cal):
        """A landing pass: the phase error at the first realigned edge, and the step's calibration: c_cal on
        the step's node from t_cal, the delay it adds to ckg's rising edge and to the latch clock's (hr)."""
        t_end = t_on + (FIRST_REALIGNED + 1.25) * TREF
        body = "\n".join([
            common(phase, includes), logic_block(lib, preload0, band, n, t_end, gains, frac=(*held0, t_end)),
            step_load(c_cal, t_cal, load_node), tran(t_end), ".control", "run",
            f"wrdata {tag}.dat v(xmdll.rop) v(xmdll.rp) v({sense_node}) v({LATCH_NODE if transistor else sense_node})",
            ".endc"])
        sr.run(tag, body, f"{tag}: the start at phase {phase:.4f} degrees, logic in reset; {c_cal * 1e15:.3f} fF on "
               f"{load_node}")
        tt, (rop2, rp2, ck2, hr2) = sr.wrdata(sr.folder() / f"{tag}.dat", 4)
        refs = sr.crossings(tt, rp2, half)
        refs = refs[refs > t_on]
        if len(refs) <= FIRST_REALIGNED:
            sr.fail(f"{tag} shows {len(refs)} reference edges after the release time: the start can't be measured")
        r = refs[FIRST_REALIGNED]
        delays = [np.subtract(*reversed(edge_shift(tt, v, rp2, t_cal, what=what))) * 1e12
                  for v, what in ((ck2, "the detector's reference edge"), (hr_rise(hr2) if transistor else hr2, "the latch clock's edge"))]
        return (nearest(sr.crossings(tt, rop2, half), r) - r) * 1e12, r, delays

    # Landing passes: the landing moves less than the phase does (about 0.9 ps a ps at typical): after two passes
    # the slope between them sizes the last move (a secant step). Both passes run, for the step's calibration:
    # STEP_CAL2_F on cr in the first, the load that a straight line through zero gives for the step in the
    # second, and the step's load from the line through the two.
    history, cals = [], []                                    # (the reference later, ps; delta there, ps); (F, ps)
    later_ps = 0.0
    c_cal = STEP_CAL2_F
    for attempt in range(LANDING_PASSES):
        delta_k, t_first, (d_ck, d_hr) = landing(f"pass{attempt + 2}", phase - 360.0 * later_ps * 1e-12 / TREF, c_cal)
        sr.note(f"pass {attempt + 2}: phase error at reference edge {FIRST_REALIGNED} after release {delta_k:+.3f} ps "
                f"(asked {-PHASE_ERROR_PS:+.1f}); {c_cal * 1e15:.3f} fF on {load_node} delays {sense_node} {d_ck:.3f} ps "
                f"and the latch clock {d_hr:.3f} ps")
        if d_ck <= 0.5:
            sr.fail(f"{c_cal * 1e15:.3f} fF on {load_node} delays the detector's reference edge by {d_ck:.3f} ps: the "
                    "step's load can't be calibrated")
        cals.append((c_cal, d_ck, d_hr))
        c_cal = c_cal * STEP_TARGET_PS / d_ck
        history.append((later_ps, delta_k))
        if abs(delta_k + PHASE_ERROR_PS) <= LANDING_TOL_PS:
            continue
        slope = -1.0                                          # delta falls a ps for each ps the reference is later
        if len(history) >= 2 and abs(history[-1][0] - history[-2][0]) > 0.1:
            slope = (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])
            if not -2.0 < slope < -0.3:
                sr.fail(f"the start's phase error moves {slope:.2f} ps for each ps the reference is later: the landing "
                        "can't be steered")
        later_ps += (-PHASE_ERROR_PS - delta_k) / slope
    phase -= 360.0 * later_ps * 1e-12 / TREF
    (c1, d1, _), (c2, d2, h2) = cals[0], cals[-1]
    c_step = c2 if abs(d2 - d1) < 0.1 else c1 + (STEP_TARGET_PS - d1) * (c2 - c1) / (d2 - d1)
    sr.note(f"landing: the reference {later_ps:+.3f} ps later than pass 1 put it; the step's load {c_step * 1e15:.3f} fF "
            f"on {load_node} ({d1:.2f} ps at {c1 * 1e15:.3f} fF, {d2:.2f} ps at {c2 * 1e15:.3f} fF; the latch clock "
            f"{h2:.2f} ps at the second)")

    def deck_phase(mean):
        """The phase for a deck preset at another mean: the ring's edges move by the code's difference times
        code_ps each reference cycle from time 0, and the reference with them."""
        moved_ps = (mean - code) * code_ps * t_first / TREF          # the Nth edge earlier by this much
        return phase + 360.0 * moved_ps * 1e-12 / TREF

    # The decks (each preset at its own closed-loop equilibrium: a detector skew s moves the lock point to a
    # per-cycle error of s, so the code by s / code_ps from the open-loop lock code; review DR-26, DR-28):
    # - transistors: hold_pos and hold_neg, the detector skewed by +3 and -3 sigma of its mismatch runs, side by
    #   side; the sign that adds to the error is the one whose figure is larger (Sasra specification,
    #   Realigned-cycle error); hold_neg goes on past its held window: the gear's gains at GEAR_AT, the step at
    #   STEP_AT, STEP_WINDOW cycles (review DR-19);
    # - behavioural blocks: one unskewed deck, with the step.
    hold_cycles = SETTLE_CYCLES + HOLD_CYCLES + 1
    step_cycles_run = STEP_AT + STEP_WINDOW + 1
    if transistor:
        fits_job = None if args.hold_only else pool.submit(step_model.fit_step, n, band, preload0)
        if args.hold_only:
            skew_ps, sigma, mc_mean, offsets = args.skew_ps, None, None, []
        else:
            mc_bench, offsets, mc_mean, sigma = seeds_job.result()
            skew_ps = 3 * sigma * 1e12
        plan = {"pos": (skew_node, STEP_CAL_F * skew_ps / cal_ps, +skew_ps),
                "neg": (FB_LOAD_NODE, STEP_CAL_F * skew_ps / fb_cal_ps, -skew_ps)}
        if args.hold_only:
            plan = {k: v for k, v in plan.items() if args.hold_only in (k, "both")}
    else:
        fits_job, sigma, skew_ps = None, None, 0.0
        plan = {"noskew": (None, 0.0, 0.0)}
    stepped = None if args.hold_only else ("neg" if transistor else "noskew")
    decks, setup = {}, {}
    for label, (node, farads, skew) in plan.items():
        mean = code - skew / code_ps
        preload, held = preset_of(mean)
        ph = deck_phase(mean)
        sine = sine_edges(ph, t_on + (step_cycles_run + 2) * TREF)
        k0 = int(np.searchsorted(sine, t_on))                # the sine's first rising crossing after release
        t_frac = sine[k0] + FRAC_HAND_PS * 1e-12              # the held line to the logic after its first edge
        extra = [f"Cskew {node} 0 {farads:.5e}"] if node else []
        switch, t_stop = None, t_on + hold_cycles * TREF + 0.25 * TREF
        if label == stepped:
            t_gear = sine[k0 + GEAR_AT - 1] + TREF / 4
            t_step = sine[k0 + STEP_AT - 1] + TREF / 4
            switch = (t_gear, gear)
            extra.append(step_load(c_step, t_step, load_node))
            t_stop = t_on + step_cycles_run * TREF + 0.25 * TREF
            setup["t_gear"], setup["t_step"] = t_gear, t_step
        setup[label] = dict(mean=mean, preload=preload, skew=skew)
        if node:
            sr.note(f"deck {label}: the detector skewed by {skew:+.3f} ps by {farads * 1e15:.4f} fF on {node}")
        sr.note(f"deck {label}: preset {mean:.4f} codes, reference phase {ph:.4f} degrees"
                + (", the gear's gains and the step after the held window, the run gear off" if label == stepped
                   else ""))
        decks[label] = pool.submit(hold_deck, f"hold_{label}", ph, lib_step if label == stepped else lib, preload,
                                   band, n, t_on, gains, t_stop,
                                   probes, includes, "\n".join(extra), sense_node, switch, (*held, t_frac),
                                   LATCH_NODE if label == stepped and transistor else None)

    runs = {label: job.result() for label, job in decks.items()}
    results = {}
    quiet_all = [max(drift1.values())]
    for label, run in runs.items():
        r = hold_figures(f"deck {label}", run, t_on, n, code_ps, period)
        results[label] = r
        c = r["cycles"]
        drift = quiet(run["t"], dict(zip(names, run["slow"])), t_on, c["ring_edges"], scales)
        quiet_all.append(max(drift.values()))
        k_rl = first_realigned(run, c["ref_edges"])
        r["k_rl"], r["start_delta"] = k_rl, float(c["delta"][k_rl])
        held = (c["rises"] > c["ref_edges"][SETTLE_CYCLES]) & (c["rises"] <= c["ref_edges"][SETTLE_CYCLES + HOLD_CYCLES])
        r["preset_offset"] = float(np.mean(c["integ"][held]) - setup[label]["preload"] / 2 ** FRAC_BITS)
        ref_walk = float(np.max(np.abs(np.diff(c["ref_all"]) - TREF))) * 1e12
        r["ref_walk"] = ref_walk
        sr.note(f"deck {label}: drift in reset (codes): " + ", ".join(f"{k} {v:.4f}" for k, v in drift.items())
                + f"; first realigned edge {k_rl}, phase error there {r['start_delta']:+.3f} ps (asked "
                f"{-PHASE_ERROR_PS:+.1f}); held integrator's mean {r['preset_offset']:+.4f} code from the preset; the "
                f"reference's periods depart at most {ref_walk:.2f} ps from 4 ns")
    # the skew each deck carried, against the other deck's unloaded node over the held window
    if transistor and len(runs) == 2:
        t_a = lambda run: per_cycle(run, t_on, hold_cycles)["ref_edges"][SETTLE_CYCLES + HOLD_CYCLES]  # noqa: E731
        lag = {lab: np.mean([d for rr, d in edge_lags(runs[lab]["t"], runs[lab]["sense"], runs[lab]["rp"], TREF / 2)
                             if t_on <= rr < t_a(runs[lab])]) for lab in runs}
        lag_fb = {lab: np.mean([d for rr, d in edge_lags(runs[lab]["t"], runs[lab]["fb"], runs[lab]["rop"], 0.75 * period)
                                if t_on <= rr < t_a(runs[lab])]) for lab in runs}
        results["pos"]["skew_ps"] = (lag["pos"] - lag["neg"]) * 1e12
        results["neg"]["skew_ps"] = -(lag_fb["neg"] - lag_fb["pos"]) * 1e12
        for label in runs:
            sr.note(f"deck {label}: the skew read back at the detector {results[label]['skew_ps']:+.3f} ps")

    # The step: the response per cycle after release, and the step as the detector's reference edge moved
    # against rp (rp's own drift drops out).
    step_out, step_meas = None, None
    if stepped:
        run = runs[stepped]
        sc = per_cycle(run, t_on, step_cycles_run)
        pre, post = edge_shift(run["t"], run["sense"], run["rp"], setup["t_step"], t_from=t_on)
        step_meas = (post - pre) * 1e12
        step_latch = None
        if run["latch"] is not None:
            pre, post = edge_shift(run["t"], hr_rise(run["latch"]), run["rp"], setup["t_step"], t_from=t_on,
                                   what="the latch clock's edge")
            step_latch = (post - pre) * 1e12
            sr.note(f"deck {stepped}: the latch clock ({LATCH_NODE}) moved {step_latch:+.3f} ps with the step")
        first = int(np.searchsorted(sc["ref_edges"], setup["t_step"]))
        if first != STEP_AT:
            sr.fail(f"the step's load joined before reference edge {first} after release, not {STEP_AT}")
        sr.note(f"deck {stepped}: {sense_node}'s rising edge moved {step_meas:+.3f} ps against rp's at "
                f"{setup['t_step'] * 1e9:.3f} ns, before reference edge {first} after release ({STEP_TARGET_PS:.1f} "
                "asked of the load sized linearly from pass 1)")
        transistor_step = {"delta_ps": sc["delta"][:step_cycles_run], "integ_codes": sc["integ"][:step_cycles_run],
                           "early": sc["early"][:step_cycles_run]}
        if min(len(v) for v in transistor_step.values()) < step_cycles_run:
            sr.fail(f"the step deck holds fewer than {step_cycles_run} cycles after release")
        sr.note("step deck, per cycle after release: delta (ps) " + " ".join(f"{d:+.2f}" for d in transistor_step["delta_ps"]))
        sr.note("step deck, per cycle after release: integrator (codes) "
                + " ".join(f"{v:.4f}" for v in transistor_step["integ_codes"]))
        sr.note("step deck, per cycle after release: early " + "".join(str(v) for v in transistor_step["early"]))
        (sr.folder() / "step_transistor.json").write_text(json.dumps(dict(
            {k: np.asarray(v).tolist() for k, v in transistor_step.items()}, n=n, band=band,
            preload=setup[stepped]["preload"], gains=gains, step_at=STEP_AT, gear_at=GEAR_AT, step_ps=step_meas,
            window=STEP_WINDOW, skew_ps=setup[stepped]["skew"], lock_code=code), indent=0))
        if transistor:
            # the model takes the same start, skew and step at this corner, fitted from its own block runs
            step_out = step_model.step_figures(
                transistor_step, n, band, setup[stepped]["preload"], dict(gains), STEP_AT, step_meas, STEP_WINDOW,
                gear_at=GEAR_AT, skew_ps=setup[stepped]["skew"], lock_code=code, lib=lib_step, fits=fits_job.result(),
                hold_from=SETTLE_CYCLES)
            sr.note(f"step: model against transistors {step_out['step_err_pct']:.2f} % (floor, the model against "
                    f"itself with another noise seed, {step_out['step_floor_pct']:.2f} %); the model against itself "
                    f"with its DAC step 1.3 and 0.7 times {step_out['step_err_dac13_pct']:.2f} and "
                    f"{step_out['step_err_dac07_pct']:.2f} %")
        else:
            sr.note("behavioural blocks: the step's model comparison is not made (the model's fits need the "
                    "transistor blocks)")
    pool.shutdown()

    worst = max(results, key=lambda label: results[label]["rl_err"])
    main_run = results[worst]
    if not args.hold_only:
        c = main_run["cycles"]
        plot(runs[worst]["t"], runs[worst]["slow"][0], c["ref_edges"], c["delta"], c["rises"], c["integ"], t_on, n, band)
    start_err = {label: abs(r["start_delta"] + PHASE_ERROR_PS) for label, r in results.items()}
    far = max(start_err, key=start_err.get)
    sr.figure("locked", int(all(r["locked"] for r in results.values())))
    if transistor:
        sr.figure("rl_err_ps", main_run["rl_err"])
        for label in results:
            sr.figure(f"rl_err_{label}_ps", results[label]["rl_err"])
            sr.figure(f"rl_mean_{label}_ps", results[label]["rl_mean"])
            if "skew_ps" in results[label]:
                sr.figure(f"skew_{label}_ps", results[label]["skew_ps"])
        if sigma is not None:
            sr.figure("bbpd_offset_sigma_ps", sigma * 1e12)
            sr.figure("bbpd_offset_3sigma_ps", 3 * sigma * 1e12)
            sr.figure("bbpd_offset_mean_ps", mc_mean * 1e12)
            sr.figure("seeds_run", len(offsets))
    else:
        sr.figure("rl_err_noskew_ps", main_run["rl_err"])
    sr.figure("power_mw", float(np.mean([r["power"] for r in results.values()])))
    for b in POWER_BLOCKS:
        sr.figure(f"power_{b}_mw", float(np.mean([r["power_by_block"][b] for r in results.values()])))
    sr.figure("quiet_start", max(quiet_all))
    sr.figure("lock_bit", min(r["lock_bit"] for r in results.values()))
    sr.figure("ref_walk_ps", max(r["ref_walk"] for r in results.values()))
    sr.figure("band", band)
    sr.figure("lock_code", code)
    sr.figure("pct_per_code", pct_per_code)
    sr.figure("code_ps", code_ps)
    sr.figure("settle_cycles", max(r["settled"] for r in results.values()))
    sr.figure("first_realigned", max(r["k_rl"] for r in results.values()))
    sr.figure("start_delta_ps", results[far]["start_delta"])   # the phase error at the first realigned edge
    sr.figure("start_err_ps", start_err[far])                  # its distance from the asked PHASE_ERROR_PS
    for label, r in results.items():
        sr.figure(f"preset_offset_{label}_codes", r["preset_offset"])
    sr.figure("delta_rms_ps", main_run["delta_rms"])
    sr.figure("mean_period_ps", main_run["mean_period"] * 1e12)
    if step_meas is not None:
        sr.figure("step_meas_ps", step_meas)
        sr.figure("step_linear_pct", 100 * (step_meas / STEP_TARGET_PS - 1))
        if step_latch is not None:
            sr.figure("step_latch_ps", step_latch)
    if step_out:
        for key in ("step_err_pct", "step_floor_pct", "step_err_dac_pct", "step_err_dac13_pct", "step_err_dac07_pct",
                    "step_gain_err_pct", "step_gain_dac13_pct", "step_gain_dac07_pct", "step_gain_transistor",
                    "step_gain_model", "model_lock_moved_codes", "model_hold_offset_codes", "decision_lag_transistor",
                    "decision_lag_model", "decision_share_transistor"):
            if key in step_out:
                sr.figure(key, step_out[key])
            else:
                sr.fail(f"the model's step comparison gave no figure {key}")
    sr.figure("step_ps", STEP_PS)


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
