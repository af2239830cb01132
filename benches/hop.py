#!/usr/bin/env python3
"""Hop bench.

One band hop of drift tracking on the whole MDLL in transistors: row hop. `--stand-in` adds the decks with the
band line at the DAC's settling midpoint. Method and figures: Sasra verification, Hop bench.
"""

import concurrent.futures as cf
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402
import loop  # noqa: E402

TREF = loop.TREF
JOBS = 2                     # ngspice processes at once (one thread each)
STEP_PS = 1.0                # the hop decks' largest step (the loop bench's decks run at 2 ps; the hop figures were
                             # found at 1 ps, and no comparison at 2 ps has been made for them)
HOLD_CYCLES = 2              # realigned cycles at band k before the hop
AFTER_CYCLES = 5             # cycles measured after the hop cycle
PASS1_CYCLES = 2.25          # pass 1 as the loop bench's (its quarter more: the last edge is whole)
LOGIC_IN_PS = 50.0           # the loop deck's d_cosim hookup: 50 ps in the input bridge,
LOGIC_FLOP_PS = 10.0         # 10 ps in d_cosim (the routed logic's clock-to-output)
LINE_DELAY_PS = (60.0, 85.0) # the hop edge to the lines' midpoint must fall here (50 + 10 + half the edge, plus
                             # the input bridge's time-step jitter), or the deck's lines are not the logic's
LINE_EDGE_PS = 20.0          # the loop deck's output bridges' edges
SETTLE_TOL_CODES = 0.1       # the DAC's settling: vctl within 0.1 code (the dac bench's fast_settle_ns)
DAC_RUN_NS = 4.0             # the DAC alone after the step: the one-shot (0.64 to 1.42 ns) and the rest of the hop cycle
VCTL_LOAD = "2f"             # the ring's vctl gates in the DAC-alone deck (the ring measures 4.9 to 7.9 fF: pending hop_vctl_load)
BRACKET_TRIES = 3            # landing code: whole-code brackets tried before the bench gives up


def logic_round(code):
    """The DAC code of a cleared modulator at preload `code` (rtl/dsm2.sv: floor((x + 256) / 512) in LSB)."""
    lsb = int(round(code * 2 ** loop.FRAC_BITS))
    return (lsb + 2 ** (loop.FRAC_BITS - 1)) >> loop.FRAC_BITS


def static_delta_ps(freq, n):
    """Per-cycle error of a ring that runs at freq for a whole realigned cycle: its Nth edge less 4 ns."""
    return (n / freq - TREF) * 1e12


def step_lines(before, after, t_edge, band_shift=0.0, fast=True):
    """Voltage sources for the lines that the logic drives at a hop: each line in `after` that differs from
    `before` ramps in LINE_EDGE_PS from t_edge (band lines from t_edge + band_shift); the others hold. fast rises
    at t_edge and falls one reference cycle later (the registered hop is high for the hop cycle)."""
    edge = LINE_EDGE_PS * 1e-12
    lines = []
    for name in before:
        a, b = before[name], after[name]
        if a == b:
            lines.append(f"V{name} {name} 0 {{vdd*{a}}}")
        else:
            t0 = t_edge + (band_shift if name.startswith("b") else 0.0)
            lines.append(f"V{name} {name} 0 pwl(0 {{vdd*{a}}} {t0:.6e} {{vdd*{a}}} {t0 + edge:.6e} {{vdd*{b}}})")
    if fast:
        t1 = t_edge + TREF
        lines.append(f"Vfast fast 0 pwl(0 0 {t_edge:.6e} 0 {t_edge + edge:.6e} {{vdd}} {t1:.6e} {{vdd}} "
                     f"{t1 + edge:.6e} 0)")
    else:
        lines.append("Vfast fast 0 0")
    return lines


def changed(before, after):
    return sorted((k for k in before if before[k] != after[k]), key=lambda k: (k[0], int(k[1:])))


def logic_lines(before, after, t_arm, band_delay):
    """The hop's lines as the logic issues them, from the deck's own clock (refbuf's clk): two flops stand in
    for the logic's output registers. An arming line rises a quarter of a cycle before the hop edge, while
    the clock is low; at the hop edge one flop takes it and moves the DAC's and the band's lines for good, the
    other takes a one-cycle arm and gives `fast` for the hop cycle. The delays are the loop deck's d_cosim
    hookup (the routed logic's clock-to-output): 50 ps in the input bridge, 10 ps in the flop, 20 ps edges in
    the output bridge. band_delay > 0 delays the band line alone (the stand-in for hop_band_delay)."""
    edge = 10e-12
    band = "q_band" if band_delay > 0 else "q_step"
    lines = [
        f"Varm arm 0 pwl(0 0 {t_arm:.6e} 0 {t_arm + edge:.6e} {{vdd}})",
        f"Varm1 arm1 0 pwl(0 0 {t_arm:.6e} 0 {t_arm + edge:.6e} {{vdd}} {t_arm + TREF:.6e} {{vdd}} "
        f"{t_arm + TREF + edge:.6e} 0)",
        "ahop_in [clk arm arm1] [d_clk d_arm d_arm1] hop_adc",
        "ahop_step d_arm d_clk null null q_step nq_step hop_dff",
        "ahop_fast d_arm1 d_clk null null q_fast nq_fast hop_dff",
        *([f"ahop_band q_step q_band hop_delay",
           f".model hop_delay d_buffer(rise_delay={band_delay:.4e} fall_delay={band_delay:.4e})"]
          if band_delay > 0 else []),
        f"ahop_out [q_step {band} q_fast] [s_step s_band s_fast] hop_dac",
        f".model hop_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={LOGIC_IN_PS}e-12 "
        f"fall_delay={LOGIC_IN_PS}e-12)",
        f".model hop_dff d_dff(clk_delay={LOGIC_FLOP_PS}e-12 set_delay={LOGIC_FLOP_PS}e-12 "
        f"reset_delay={LOGIC_FLOP_PS}e-12 ic=0 rise_delay=1e-15 fall_delay=1e-15)",
        f".model hop_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={LINE_EDGE_PS}e-12 "
        f"t_fall={LINE_EDGE_PS}e-12)",
        *driven("fast", "B", "V={vdd}*v(s_fast)"),
    ]
    for name in before:
        a, b = before[name], after[name]
        if a == b:
            lines += driven(name, "V", f"{{vdd*{a}}}")
        else:
            s = "s_band" if name.startswith("b") else "s_step"
            lines += driven(name, "B", f"V={{vdd}}*({a}+({b - a})*v({s}))")
    return lines


def driven(name, kind, value):
    """A line through the logic's driver resistance, as the loop bench's decks and open-loop runs drive it."""
    return [f"{kind}{name} hb_{name} 0 {value}", f"Rh_{name} hb_{name} {name} {loop.LINE_R:g}"]


def hop_deck(name, phase, n, band, code, band_to, code_to, t_on, t_arm, band_delay, t_stop):
    """The whole MDLL from its operating point: realignment on at t_on, the hop at the first clock edge after
    t_arm."""
    before = {**loop.dac_levels(code), **loop.band_levels(band)}
    after = {**loop.dac_levels(code_to), **loop.band_levels(band_to)}
    moved_band = next(k for k in changed(before, after) if k.startswith("b"))
    edge = LINE_EDGE_PS * 1e-12
    return "\n".join([
        loop.common(phase, []),
        *driven("restart", "V", "0"),
        *[x for k in range(5) for x in driven(f"n{k}", "V", f"{{vdd*{(n >> k) & 1}}}")],
        *driven("rl_en", "V", f"pwl(0 0 {t_on:.6e} 0 {t_on + edge:.6e} {{vdd}})"),
        *logic_lines(before, after, t_arm, band_delay),
        loop.tran(t_stop),
        ".control", "run",
        f"wrdata {name}.dat v(xmdll.rop) v(xmdll.rp) v(clk) v(xmdll.vctl) v({moved_band}) v(fast)",
        ".endc",
    ])


def dac_deck(name, code, code_to, t_edge, t_stop):
    """Bias and DAC alone (the loop bench's bias_dac_op circuit) taking the hop's code step with fast."""
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "xbias vdd 0 ibd vfix bias",
        "xdac vdd 0 " + " ".join(f"t{i}" for i in range(31)) + " fast ibd vctl dac",
        f"Cvctl vctl 0 {VCTL_LOAD}",
        *step_lines(loop.dac_levels(code), loop.dac_levels(code_to), t_edge),
        ".options method=trap",
        f".tran {loop.STEP_PS}p {t_stop * 1e9:.4f}n 0 {loop.STEP_PS}p",
        ".control", "run", f"wrdata {name}.dat v(vctl)", ".endc",
    ])


def settling(t, v, t_mid_lines, v0, v1, tol_v):
    """Time from the lines' midpoint to vctl's first crossing of (v0 + v1) / 2, and to its last departure from
    within tol_v of v1 (inf if it does not settle in the record)."""
    half = (v0 + v1) / 2
    after = t > t_mid_lines
    cross = sr.crossings(t[after], v[after], half, rising=v1 > v0)
    if len(cross) == 0:
        return math.inf, math.inf
    out = np.nonzero(after & (np.abs(v - v1) > tol_v))[0]
    settle = math.inf if len(out) and out[-1] >= len(t) - 2 else (t[out[-1] + 1] if len(out) else t_mid_lines)
    return cross[0] - t_mid_lines, settle - t_mid_lines


def pool_map(fn, items):
    with cf.ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(fn, items))


def landing_code(n, band, guess, tried):
    """The code of `band` that runs at N * 250 MHz: interpolated between the whole codes around it (open-loop
    runs, cached in tried). Returns (code, {whole code: frequency}), or None where the band does not reach the
    frequency within the DAC's codes."""
    target = n / TREF
    low = int(np.clip(math.floor(guess), 0, 30))
    for _ in range(BRACKET_TRIES):
        for c in (low, low + 1):
            if (band, c) not in tried:
                tried[band, c] = loop.open_loop(f"hop_ol_b{band:02d}_c{c:02d}", c, band, n,
                                                loop.OPEN_LOOP_NS * 1e-9, [])
                sr.note(f"open loop: band {band:2d} code {c:2d}: {tried[band, c] / 1e9:.4f} GHz")
        f_low, f_high = tried[band, low], tried[band, low + 1]
        if f_high <= f_low:
            sr.fail(f"the ring's frequency does not rise from code {low} to {low + 1} in band {band}")
        code = low + (target - f_low) / (f_high - f_low)
        if low <= code <= low + 1:
            return code, {low: f_low, low + 1: f_high}
        if (code < low == 0) or (code > low + 1 == 31):
            return None                                     # beyond the DAC's codes 0..31 in this band
        low = int(np.clip(math.floor(code), 0, 30))
    sr.fail(f"no whole-code bracket of N * 250 MHz found in band {band} after {BRACKET_TRIES} tries")


def main():
    # --stand-in adds the two decks with the band line moved to the DAC's settling midpoint (not a row; the
    # sign-off runs without them, which halves the bench's cost)
    stand_in = "--stand-in" in sys.argv[1:]
    unknown = [a for a in sys.argv[1:] if a != "--stand-in"]
    if unknown:
        sr.fail(f"unknown arguments {unknown}: the hop bench takes only --stand-in")
    loop.STEP_PS = STEP_PS
    n, vdd = sr.ndiv(), sr.vdd()
    target = n / TREF
    loop.OPEN_LOOP_AT_ONCE = JOBS
    sr.note(f"largest step {loop.STEP_PS} ps; {JOBS} ngspice processes at once")

    # 1. Band k, its lock code and gain; the codes of bands k-1 and k+1 at the same frequency.
    band, code, pct = loop.find_operating_point(n, [])
    gain = pct / 100 * target                               # Hz a code at the lock code
    below = int(math.floor(code))                           # find_operating_point ran these two codes
    bands = {band: (code, {below: target + (below - code) * gain, below + 1: target + (below + 1 - code) * gain})}
    step_guess = math.log(loop.BAND_RATIO) / (pct / 100)    # codes a band (equal ratio steps)
    tried = {}
    near = [b for b in (band + 1, band - 1) if 0 <= b <= 15]
    guess = {band + 1: code - step_guess, band - 1: code + step_guess}
    bands.update(zip(near, pool_map(lambda b: landing_code(n, b, guess[b], tried), near)))

    def usable(b):
        return bands.get(b) is not None and loop.RAIL_CODES[0] <= logic_round(bands[b][0]) <= loop.RAIL_CODES[1]
    # Each direction hops from band k where its neighbour holds the frequency within the integrator's rails;
    # where it does not (the band plan's top or bottom at this corner), from the other neighbour into band k.
    hops = {}
    for d, step in (("up", 1), ("dn", -1)):
        pair = next(((a, a + step) for a in (band, band - step) if usable(a) and usable(a + step)), None)
        if pair is None:
            sr.fail(f"hop {d}: no pair of adjacent bands around band {band} holds {target / 1e9:.3f} GHz within "
                    "the integrator's rails")
        hops[d] = pair
    land = {}
    for d, (b_from, b_to) in hops.items():
        (c_from, br_from), (c_to, br_to) = bands[b_from], bands[b_to]
        hold, to = logic_round(c_from), logic_round(c_to)
        lo = min(br_to)
        land[d] = dict(band_from=b_from, lock=c_from, hold=hold, static_hold=static_delta_ps(br_from[hold], n),
                       band=b_to, code=c_to, to=to, frac=c_to - to, static=static_delta_ps(br_to[to], n),
                       code_ps=(br_to[lo + 1] - br_to[lo]) / target * TREF * 1e12)
    sr.note(f"band {band}: lock code {code:.3f} ({pct:.3f} % a code)")
    for d, x in land.items():
        sr.note(f"hop {d}: band {x['band_from']} at code {x['lock']:.3f} (the DAC holds {x['hold']}, static Delta "
                f"{x['static_hold']:+.2f} ps) to band {x['band']} at code {x['code']:.3f} (the DAC takes {x['to']}, "
                f"preload's fraction {x['frac']:+.3f} code, static Delta {x['static']:+.2f} ps), step "
                f"{abs(x['lock'] - x['code']):.3f} codes; {x['code_ps']:.1f} ps a code in band {x['band']}")

    # 2. Pass 1 for each starting band and holding code, realignment off: the ring's Nth edges and the clock's.
    half = vdd / 2
    t_pass1 = PASS1_CYCLES * TREF
    starts = sorted({(x["band_from"], x["hold"]) for x in land.values()})

    def pass1(start):
        b, c = start
        name = f"pass1_b{b:02d}_c{c:02d}"
        body = "\n".join([
            loop.common(0.0, []), loop.controls(c, b, n, rl_en=False), loop.tran(t_pass1),
            ".control", "run", f"wrdata {name}.dat v(xmdll.rop) v(xmdll.rp) v(xmdll.fb) v(clk)", ".endc",
        ])
        sr.run(name, body, f"pass 1: band {b} at code {c}, free-running")
        t, (rop, rp, fb, clk) = sr.wrdata(sr.folder() / f"{name}.dat", 4)
        ring_edges, ref_edges, fb_edges, clk_edges = (sr.crossings(t, v, half) for v in (rop, rp, fb, clk))
        fb_edges = fb_edges[fb_edges > loop.ALIGN_AFTER * TREF]
        if len(fb_edges) < 1 or len(ref_edges) < 2 or len(clk_edges) < 2:
            sr.fail(f"{name}: the divider, the reference or the logic's clock does not run")
        t_nth = ring_edges[ring_edges < fb_edges[0]][-1]
        shift = (ref_edges[-1] - (t_nth + loop.PHASE_ERROR_PS * 1e-12)) % TREF
        # After the advance the reference's edges (rp at the mux) fall near t_nth + PHASE_ERROR_PS + m TREF
        # (within some ps: the reference buffer's start moves with the phase), and the logic's clock keeps its
        # offset to rp. The hop is armed a quarter of a cycle before the clock edge that follows HOLD_CYCLES
        # realigned cycles; the deck's own clock edge then issues it.
        clk_off = ((clk_edges[-1] - ref_edges[-1]) + TREF / 2) % TREF - TREF / 2
        r_hop = t_nth + loop.PHASE_ERROR_PS * 1e-12 + HOLD_CYCLES * TREF
        timing = dict(phase=360.0 * shift / TREF, t_on=t_nth - 0.45 * TREF, t_arm=r_hop + clk_off - TREF / 4,
                      t_stop=r_hop + (AFTER_CYCLES + 1.25) * TREF)
        sr.note(f"{name}: Nth edge at {t_nth * 1e9:.4f} ns; reference advanced {shift * 1e12:.1f} ps; the logic's "
                f"clock rises {clk_off * 1e12:+.1f} ps from rp; the hop armed at {timing['t_arm'] * 1e9:.4f} ns; "
                f"deck to {timing['t_stop'] * 1e9:.2f} ns")
        return timing
    timings = dict(zip(starts, pool_map(pass1, starts)))

    # 3. The DAC alone: its settling midpoint for each direction's code step, and what is left a cycle later.
    step_v = {}
    dac = {}
    t_dac = 0.2e-9
    for d, x in land.items():
        v_hold = loop.bias_dac_op(x["hold"], [])["vctl"]
        v_to = loop.bias_dac_op(x["to"], [])["vctl"]
        step_v[d] = (v_hold - v_to) / (x["hold"] - x["to"])
        sr.run(f"dac_{d}", dac_deck(f"dac_{d}", x["hold"], x["to"], t_dac, t_dac + DAC_RUN_NS * 1e-9),
               f"DAC alone, hop {d}")
        td, (vctl,) = sr.wrdata(sr.folder() / f"dac_{d}.dat", 1)
        mid, settle = settling(td, vctl, t_dac + LINE_EDGE_PS * 0.5e-12, v_hold, v_to,
                               SETTLE_TOL_CODES * abs(step_v[d]))
        if not math.isfinite(mid):
            sr.fail(f"hop {d}: vctl of the DAC alone never crosses its step's midpoint")
        left = (vctl[-1] - v_to) / step_v[d]                # codes from its final value at the hop cycle's end
        dac[d] = (mid, left)
        sr.note(f"DAC alone, code {x['hold']} -> {x['to']}: vctl {v_hold * 1e3:.1f} -> {v_to * 1e3:.1f} mV; "
                f"midpoint {mid * 1e12:.0f} ps after the lines; within {SETTLE_TOL_CODES} code "
                + (f"{settle * 1e12:.0f} ps after them" if math.isfinite(settle) else "not within the hop cycle")
                + f"; {left:+.3f} code from its final value {DAC_RUN_NS:.0f} ns after the lines")

    # 4. The hop decks: as built (band line at the hop edge) first, then the stand-in with the band line at the
    # DAC's settling midpoint (the band line's delay, pending key hop_band_delay, is not built).
    decks = {d: (d, x, 0.0) for d, x in land.items()}
    if stand_in:
        decks.update({f"{d}_delayed": (d, x, dac[d][0]) for d, x in land.items()})

    def run(name):
        d, x, shift_band = decks[name]
        tm = timings[x["band_from"], x["hold"]]
        body = hop_deck(f"hop_{name}", tm["phase"], n, x["band_from"], x["hold"], x["band"], x["to"], tm["t_on"],
                        tm["t_arm"], shift_band, tm["t_stop"])
        label = "as built" if shift_band == 0 else (f"STAND-IN: band line delayed {shift_band * 1e12:.0f} ps to "
                                                    "the DAC's settling midpoint (hop_band_delay not built)")
        sr.run(f"hop_{name}", body, f"hop {d}, {label}")
        return name
    pool_map(run, list(decks))

    results = {}
    for name, (d, x, shift_band) in decks.items():
        t_on, t_arm = (timings[x["band_from"], x["hold"]][k] for k in ("t_on", "t_arm"))
        t, (rop, rp, clk, vctl, bline, fast) = sr.wrdata(sr.folder() / f"hop_{name}.dat", 6)
        ring_edges, ref_edges, clk_edges = (sr.crossings(t, v, half) for v in (rop, rp, clk))
        # The lines against the deck's own clock: the hop edge is the first clock edge after the arm; fast's
        # midpoint is the DAC's lines' (the same flop and bridge).
        hop_clk = clk_edges[clk_edges > t_arm]
        fast_up = sr.crossings(t, fast, half)
        b_mid = sr.crossings(t, bline, half, rising=bool(bline[-1] > bline[0]))
        if abs(fast[0]) > 1e-3 or abs(bline[0] - bline[-1]) < half or len(hop_clk) == 0 or len(fast_up) != 1 \
                or len(b_mid) != 1:
            sr.fail(f"deck {name}: the hop's lines did not start at their levels before the hop or did not move once")
        t_edge = fast_up[0] - LINE_EDGE_PS * 0.5e-12             # the lines' ramps start here
        lag_lines = (fast_up[0] - hop_clk[0]) * 1e12
        if not LINE_DELAY_PS[0] <= lag_lines <= LINE_DELAY_PS[1]:
            sr.fail(f"deck {name}: the lines moved {lag_lines:.1f} ps after the hop edge, not as the logic issues them")
        refs = ref_edges[ref_edges > t_on]
        delta = np.array([loop.nearest(ring_edges, r) - r for r in refs]) * 1e12
        # ring edges a reference period, each window moved on by half a ring period so that an Nth edge a little
        # after its reference edge (Delta > 0) counts in its own cycle
        half_period = TREF / n / 2
        counts = [int(np.sum((ring_edges > a + half_period) & (ring_edges <= b + half_period)))
                  for a, b in zip(refs[:-1], refs[1:])]
        k_hop = int(np.searchsorted(refs, t_edge))              # refs[k_hop]: the first edge after the lines move
        if k_hop < 2 or k_hop + AFTER_CYCLES >= len(refs):
            sr.fail(f"deck {name}: {len(refs)} reference edges after realignment; the hop cycle ends at edge {k_hop}")
        window = slice(k_hop, k_hop + AFTER_CYCLES + 1)
        err = delta - x["static"]
        hop_err = float(np.max(np.abs(err[window])))
        hold_off = float(np.mean(delta[1:k_hop])) - x["static_hold"]  # cycle 0 ends the first realignment's cycle
        # vctl's lag: its area above its settled value (the last cycle's mean) over the hop cycle, as Delta in
        # the landing band's ps a code (a ring faster than the landing code's runs its Nth edge early).
        last = (t > refs[-2]) & (t <= refs[-1])
        v_end = np.trapezoid(vctl[last], t[last]) / (t[last][-1] - t[last][0])
        cyc = (t > refs[k_hop - 1]) & (t <= refs[k_hop])
        area = np.trapezoid(vctl[cyc] - v_end, t[cyc]) / abs(step_v[d])   # code-seconds
        lag_ps = -area * x["code_ps"] / TREF
        v_pre = np.mean(vctl[(t > refs[k_hop - 2]) & (t <= refs[k_hop - 1])])
        mid, _ = settling(t, vctl, t_edge + LINE_EDGE_PS * 0.5e-12, v_pre, v_end, SETTLE_TOL_CODES * abs(step_v[d]))
        residue = (np.mean(vctl[cyc & (t > refs[k_hop] - 0.5e-9)]) - v_end) / abs(step_v[d])
        results[name] = dict(err=hop_err, hold=hold_off, lag=lag_ps, delta=delta, k=k_hop)
        sr.note(f"deck {name}: hop edge at {hop_clk[0] * 1e9:.4f} ns, {(hop_clk[0] - refs[k_hop - 1]) * 1e12:+.1f} ps "
                f"from the realignment; the DAC's lines and fast at mid-swing {lag_lines:.1f} ps after it, the band "
                f"line {(b_mid[0] - fast_up[0]) * 1e12:.0f} ps after those; ring edges a period {sorted(set(counts))}")
        sr.note(f"deck {name}: vctl's midpoint {mid * 1e12:.0f} ps after the lines (the ring's ripple on vctl "
                f"hides a 0.1-code settling here); residue in the hop cycle's last 0.5 ns "
                f"{residue:+.3f} code; lag area over the hop cycle {area / 1e-9:+.4f} code-ns, as Delta {lag_ps:+.2f} ps")
        for k, (raw, e) in enumerate(zip(delta, err)):
            if k == 0:
                continue
            tag = "hold" if k < k_hop else ("HOP" if k == k_hop else "after")
            sr.note(f"deck {name}: cycle {k - k_hop:+d} ({tag}): Delta {raw:+8.2f} ps, less the landing code's "
                    f"static {x['static']:+.2f}: {e:+8.2f} ps")
        if sorted(set(counts)) != [n]:
            sr.note(f"deck {name}: a reference period did not hold N = {n} ring edges: {counts}")

    sr.figure("hop_err_ps", max(results["up"]["err"], results["dn"]["err"]))
    for d in ("up", "dn"):
        r = results[d]
        sr.figure(f"hop_err_{d}_ps", r["err"])
        sr.figure(f"hop_cycle_{d}_ps", float(r["delta"][r["k"]]))          # raw Delta of the hop cycle
        if stand_in:
            sr.figure(f"hop_err_delayed_{d}_ps", results[f"{d}_delayed"]["err"])  # stand-in, not a row
        sr.figure(f"static_land_{d}_ps", land[d]["static"])
        sr.figure(f"land_code_{d}", land[d]["code"])
        sr.figure(f"preload_frac_{d}", land[d]["frac"])
        sr.figure(f"hold_offset_{d}_ps", r["hold"])
        sr.figure(f"vctl_lag_{d}_ps", r["lag"])
        sr.figure(f"dac_mid_{d}_ps", dac[d][0] * 1e12)
        sr.figure(f"dac_left_{d}_code", dac[d][1])
        sr.figure(f"from_band_{d}", land[d]["band_from"])
        sr.figure(f"hold_code_{d}", land[d]["hold"])
        sr.figure(f"static_hold_{d}_ps", land[d]["static_hold"])
    if stand_in:
        sr.figure("hop_err_delayed_ps", max(results["up_delayed"]["err"], results["dn_delayed"]["err"]))
    sr.figure("band", band)
    sr.figure("lock_code", code)
    sr.figure("pct_per_code", pct)


if __name__ == "__main__":
    main()
