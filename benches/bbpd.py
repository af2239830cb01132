#!/usr/bin/env python3
"""Detector bench.

The detector's zero against the mux's zero, its hysteresis and window: rows bbpd_skew, bbpd_hysteresis,
bbpd_window. Method and figures: Sasra verification, Detector bench.
"""
import concurrent.futures as cf
import re
from pathlib import Path

import numpy as np

import spicerun as sr

TREF = 4e-9
SPAN = 5e-12          # the search bracket: dt in [-SPAN, +SPAN]
RESOLUTION = 0.04e-12  # stop when the bracket is this narrow
READ = 150e-12        # early is read this long after rp's edge
SETTLE = 100e-12      # the settling time of the interface (Sasra block interfaces, early)

# The ring leg: the ring block itself (Sasra architecture, section Blocks; review DR-16), driven as in the loop:
# its input pair from a multiplexer (an rmux instance, sel held on its ring leg, passing the ideal pulses), vctl
# and vfix at the ring's mid-band gate voltage, the band lines of the band that gives N x 250 MHz at mid-code,
# and its outputs loaded as in the loop (the mux under test's ring leg, the divider's clock input, the output
# buffer on op, the top level's wire). The pulses set when each edge starts; the ring's four stages and its band
# loads give the edge its shape at that N.
BAND = {12: 4, 18: 10}   # the band that holds N x 250 MHz near mid-code at typical


def band(n):
    """Band for N: 6.7 % a band, from band 8 at 3.87 GHz (the ring at mid-band, typical)."""
    return BAND.get(n, int(round(8 + np.log(n * 0.25 / 3.87) / np.log(1.067))))


def missing_cells():
    """.include lines for the blocks of the ring leg (ring, outbuf) that the netlist under test lacks.

    The sign-off configuration lists this bench's cells; where it does not list the ring or the output buffer,
    their netlists are read from the project's blocks (as built), and the bench says so."""
    text = open(sr.env("netlist")).read()
    lines = []
    for cell in ("ring", "outbuf"):
        if re.search(rf"(?im)^\.subckt\s+{cell}\b", text):
            continue
        path = Path("blocks") / f"{cell}.sp"
        if not path.is_file():
            sr.fail(f"the netlist under test has no {cell} and {path} is missing")
        sr.note(f"bbpd: the netlist under test has no {cell}; the deck includes the block's netlist {path}")
        lines.append(f'.include "{path.resolve()}"')
    return "\n".join(lines)


def body(n, start, period, stop, name, prior=None, cells=""):
    bands = "\n".join(f"Vt{k} t{k} 0 {{vdd*{int(k <= 15 - band(n))}}}" for k in range(1, 16))
    # the divider's preset (spicerun.DIVIDER_PRESET); the calibration run finds the edge that makes fb from it
    ic = sr.divider_preset("xdiv")
    if prior is not None:
        # the detector's previous decision, in its slave latch (s1 = not early, early its output) and in its
        # master latch and the delay stage between them (m1 = m3 = not early, m2 = early, y1 = not early): at
        # t = 0 the reference buffer's dp can be high, the latch clock cm then high and the slave transparent
        # to the master, which must hold the same decision, or the slave takes the master's operating point
        # within a few ps; the slave holds the decision from cm's fall after dp's first falling edge
        hi, lo = ("{vdd}", "0") if prior else ("0", "{vdd}")
        ic += f"\n.ic v(xbb.s1)={lo} v(early)={hi} v(xbb.m1)={lo} v(xbb.m2)={hi} v(xbb.m3)={lo} v(xbb.y1)={lo}"
    bits = "\n".join(f"Vn{b} n{b} 0 {{vdd}}" if (n >> b) & 1 else f"Vn{b} n{b} 0 0" for b in range(5))
    half = period / 2
    return f"""
.options method=trap rshunt=1e12
{cells}
Vdd vdd 0 {{vdd}}
* the reference: 250 MHz, 0.3 V peak; its phase puts the rising zero crossings at 2 ns, 6 ns, ...
Vx xin 0 sin(0 0.3 250e6 0 0 180)
Xrb vdd 0 xin rp rn dp clk refbuf
Cclk clk 0 {{5f*cscale}}
* the ring leg: ideal pulses (sa falls at start + i x period) through a multiplexer with sel held on its ring leg
* into the ring block, whose op (fp) then rises at start + i x period + the driver's delay
Vsa sa 0 pulse({{vdd}} 0 {start:.9e} 2p 2p {half - 2e-12:.9e} {period:.9e})
Vsb sb 0 pulse(0 {{vdd}} {start:.9e} 2p 2p {half - 2e-12:.9e} {period:.9e})
Xdrv vdd 0 0 0 vdd sa sb rip rin rmux
Vctl vctl 0 {{0.45*vdd/0.7}}
Vfix vfix 0 {{0.45*vdd/0.7}}
{bands}
Xring vdd 0 vctl vfix t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 rip rin fp fn ring
* the output buffer on the ring's op, into the clock spine's load (Sasra architecture, outbuf: 30 fF)
Xob vdd 0 fp out outbuf
Cspine out 0 {{30f*cscale}}
Cw8 rip 0 {{cw_mdll}}
Cw9 rin 0 {{cw_mdll}}
{bits}
Vrl rl_en 0 {{vdd}}
Xmux vdd 0 sel rp rn fp fn mop mon rmux
Cmp mop 0 {{1f*cscale}}
Cmn mon 0 {{1f*cscale}}
Xdiv vdd 0 fp fn n0 n1 n2 n3 n4 rl_en sel fb cnt rs divider
Vrs rs 0 0
Ccnt cnt 0 {{1f*cscale}}
Xbb vdd 0 dp fb early bbpd
Cearly early 0 {{1f*cscale}}
* the wiring between the blocks, as the loop's top level (mdll block) loads it
Cw1 rp 0 {{cw_mdll}}
Cw2 rn 0 {{cw_mdll}}
Cw3 dp 0 {{cw_mdll}}
Cw4 sel 0 {{cw_mdll}}
Cw5 fb 0 {{cw_mdll}}
Cw6 fp 0 {{cw_mdll}}
Cw7 fn 0 {{cw_mdll}}
{ic}
.tran 1p {stop:.9e}
.control
run
wrdata {name}.txt v(rp) v(fp) v(fb) v(early) v(sa) v(mop)
.endc
"""


def waves(name, vdd):
    t, (rp, fp, fb, early, sa, mop) = sr.wrdata(sr.folder() / f"{name}.txt", 6)
    half = 0.5 * vdd
    return dict(t=t, early=early, mop=sr.crossings(t, mop, half, True),
                rp=sr.crossings(t, rp, half, True), fp=sr.crossings(t, fp, half, True),
                fb=sr.crossings(t, fb, half, True), src=sr.crossings(t, sa, half, False))


def main():
    vdd = sr.vdd()
    n = sr.ndiv()
    period = TREF / n

    # 1. calibration: from its preset state the divider makes fb on some ring edge k (the preset's third edge,
    # k = 2, if the divider counts as its block says); find k, the driver's delay and rp's edges, and check
    # that the next fb edge comes N ring edges later, so that the edge the trials place is the divider's Nth.
    sr.divider_preset("xdiv")        # stops here if the divider under test lacks a net of the preset
    cells = missing_cells()
    stop = max(2.4e-9, (6 + n) * period + 0.3e-9)
    sr.run("cal", body(n, 0.2e-9, period, stop, "cal", cells=cells), f"bbpd calibration, N = {n}")
    w = waves("cal", vdd)
    if w["fb"].size < 2:
        sr.fail(f"the divider made {w['fb'].size} fb edges in the calibration run, not two")
    before = np.nonzero(w["fp"] < w["fb"][0])[0]
    if before.size == 0:
        sr.fail("no ring edge before the first fb edge")
    k = before[-1]                          # 0-based index of the ring edge that made fb
    k2 = np.nonzero(w["fp"] < w["fb"][1])[0][-1]
    if k2 - k != n:
        sr.fail(f"the divider's fb edges came on ring edges {k} and {k2} (0-based): {k2 - k} apart, not N = {n}")
    stage = np.median(w["fp"][:k + 1] - (0.2e-9 + period * np.arange(k + 1)))
    rp = w["rp"][w["rp"] > 1e-9]
    sr.note(f"bbpd: N = {n}; fb on ring edges {k} and {k2} (0-based) of the driver, "
            f"{(w['fb'][0] - w['fp'][k]) * 1e12:.2f} ps after its ring edge; driver delay {stage * 1e12:.2f} ps; "
            f"rp edges at {', '.join(f'{x * 1e9:.4f}' for x in rp[:4])} ns")

    # the reference edge of the trials: the first with room for k ring edges (and the margin) before it
    a = next((i for i, x in enumerate(rp) if x - SPAN - stage - k * period > 0.15e-9), None)
    if a is None:
        sr.fail("the calibration run is too short to place the trial's reference edge")
    ta = rp[a]

    def trial(prior, dt, tag):
        """Nth edge at ta + dt after a previous decision prior; returns (measured dt, early at +100 ps and at
        +READ, both as fractions of vdd, and the last vdd/2 crossing of early after rp's edge)."""
        start = ta + dt - stage - k * period
        name = f"run_{tag}"
        sr.run(name, body(n, start, period, ta + READ + 5e-12, name, prior, cells), f"bbpd trial {tag}")
        w = waves(name, vdd)
        rpa = w["rp"][np.argmin(np.abs(w["rp"] - ta))]
        near = w["fp"][np.argmin(np.abs(w["fp"] - (rpa + dt)))]
        if not np.any(np.abs(w["fb"] - near) < 0.1e-9):
            sr.fail(f"trial {tag}: no fb edge from the ring edge at {near * 1e9:.4f} ns")
        t, e = w["t"], w["early"]
        held = e[t <= rpa] / vdd
        if (held.min() < 0.5) if prior else (held.max() > 0.5):
            sr.fail(f"trial {tag}: early did not hold the preset decision ({'vdd' if prior else '0'}) up to rp's edge "
                    f"(between {held.min():.2f} and {held.max():.2f} of vdd)")
        flips = np.concatenate([sr.crossings(t, e, 0.5 * vdd, True), sr.crossings(t, e, 0.5 * vdd, False)])
        flips = flips[flips > rpa]
        settle = (flips.max() - rpa) if flips.size else 0.0
        # the mux's own delays: the reference edge (sel on the reference) and the ring's edge before the Nth
        # (sel on the ring), each to the mux's output op
        prev = w["fp"][w["fp"] < near - 0.5 * period]
        d_ref = w["mop"][w["mop"] > rpa][0] - rpa
        d_ring = w["mop"][w["mop"] > prev[-1]][0] - prev[-1] if prev.size else np.nan
        return (near - rpa, np.interp(rpa + SETTLE, t, e) / vdd, np.interp(rpa + READ, t, e) / vdd, settle,
                d_ref - d_ring)

    def search(prior, label):
        """Bisection on the target dt; returns (flip, bracket, settled at both ends, runs, settle time)."""
        lo, hi = -SPAN, SPAN
        rlo, rhi = trial(prior, lo, f"{label}_lo"), trial(prior, hi, f"{label}_hi")
        ends = max(rlo[3], rhi[3])   # settling of a clear decision that changes early (one end changes it)
        runs = 2
        if not (rlo[2] > 0.5 and rhi[2] < 0.5):
            sr.fail(f"{label}: early does not flip inside +-{SPAN * 1e12:.0f} ps "
                    f"(early {rlo[2]:.2f} at {rlo[0] * 1e12:.2f} ps, {rhi[2]:.2f} at {rhi[0] * 1e12:.2f} ps)")
        while hi - lo > RESOLUTION:
            mid = 0.5 * (lo + hi)
            r = trial(prior, mid, f"{label}_{runs}")
            runs += 1
            if r[2] > 0.5:
                lo, rlo = mid, r
            else:
                hi, rhi = mid, r
        flip = 0.5 * (rlo[0] + rhi[0])
        settled = rlo[2] > 0.9 and rhi[2] < 0.1
        sr.note(f"bbpd {label}: flip at {flip * 1e12:.4f} ps (measured dt {rlo[0] * 1e12:.4f} .. "
                f"{rhi[0] * 1e12:.4f} ps; early at +100 ps {rlo[1]:.3f} / {rhi[1]:.3f}, at +{READ * 1e12:.0f} ps {rlo[2]:.3f} / {rhi[2]:.3f} of vdd), {runs} runs")
        return flip, abs(rhi[0] - rlo[0]), settled, runs, ends, 0.5 * (rlo[4] + rhi[4])

    with cf.ThreadPoolExecutor(max_workers=2) as pool:
        after_early = pool.submit(search, True, "after_early")
        after_late = pool.submit(search, False, "after_late")
        fe, be, se, ne, te, ze = after_early.result()
        fl, bl, sl, nl, tl, zl = after_late.result()
    if not (se and sl):
        sr.fail(f"early has not settled {READ * 1e12:.0f} ps after the reference edge at the ends of the last bracket")
    sr.figure("bbpd_skew_ps", 0.5 * (fe + fl) * 1e12)
    sr.figure("bbpd_hyst_ps", abs(fl - fe) * 1e12)
    sr.figure("bbpd_window_ps", max(be, bl) * 1e12)
    sr.figure("bbpd_skew_out_ps", (0.5 * (fe + fl) - 0.5 * (ze + zl)) * 1e12)
    sr.figure("bbpd_settle_ps", max(te, tl) * 1e12)
    sr.figure("bbpd_steps", max(ne, nl))


if __name__ == "__main__":
    main()
