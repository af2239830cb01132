#!/usr/bin/env python3
"""Ring bench.

The ring's band plan at codes 2 and 29 in every band: rows range_low, range_high, band_overlap. Method and
figures: Sasra verification, Ring bench.
"""
import csv

import numpy as np

import spicerun as sr

CODES = (2, 29)          # the integrator's rails less the modulator's excursion (Sasra architecture, Budgets)
SETTLE = 3               # cycles dropped: the start kicks vfix up about 1.2 mV, which decays in about 0.6 ns
COUNT = 4                # cycles counted for the mean period; even: at 2 ps single periods alternate by 0.05 %
MARGIN = 1.5             # periods of stop time past the last counted edge (the first comes at half a period)
TSTEP = 2e-12            # 64 steps a cycle or more; the ring's frequency within 0.1 % of that at 1 ps


def band_levels(band, vdd):
    """t_k at vdd for k <= 15 - band (interfaces: band 15 has no load)."""
    return {k: (vdd if k <= 15 - band else 0.0) for k in range(1, 16)}


def dac_body(vdd):
    """The DAC and the bias cell alone, solved at each held code: vctl_<code> = level."""
    dports = " ".join(f"d{i}" for i in range(31))
    dsrc = "\n".join(f"Vd{i} d{i} 0 0" for i in range(31))
    steps = []
    for code in CODES:
        steps += [f"alter Vd{i} dc = {vdd if i < code else 0.0}" for i in range(31)]
        steps += ["op", f"let vctl_{code} = v(vctl)", f"let vfix_{code} = v(vfix)",
                  f"let ibd_{code} = v(ibd)", f"print vctl_{code} vfix_{code} ibd_{code}", "destroy all"]
    control = "\n".join(steps)
    return f"""
Vdd vdd 0 {vdd}
{dsrc}
Vfast fast 0 0
Xbias vdd 0 ibd vfix bias
Xdac vdd 0 {dports} fast ibd vctl dac
.control
{control}
.endc
"""


def body(cases, vdd, vctl, vibd, tag):
    """One deck: ring + rmux + bias, vctl at the DAC's level, and a .control block running each case."""
    tports = " ".join(f"t{k}" for k in range(1, 16))
    band0, code0 = cases[0][0], cases[0][1]
    tsrc = "\n".join(f"Vt{k} t{k} 0 {v}" for k, v in band_levels(band0, vdd).items())
    runs = []
    for n, (band, code, tstop) in enumerate(cases):
        lines = [f"* case {n}: band {band}, code {code}"]
        if n:
            lines += [f"alter Vt{k} dc = {v}" for k, v in band_levels(band, vdd).items()]
            lines += [f"alter Vctl dc = {vctl[code]:.6f}"]
        lines += [f"tran {TSTEP:.3g} {tstop:.6e} 0 {TSTEP:.3g}",
                  f"wrdata {tag}_{n}.txt v(op) v(on) i(Vring) v(vctl) v(vfix)",
                  "destroy all"]
        runs.append("\n".join(lines))
    control = "\n".join(runs)
    return f"""
* abstol 0.1 nA (default 1 pA): the mux's disabled reference leg has nearly floating inner nodes, and at 1 pA
* a case (tt, 0 C, band 1) stopped with a timestep too small on rn's source; the ring's currents are ~100 uA
.options method=trap abstol=1e-10
Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
{tsrc}
* the DAC's output at the held code (its operating point, solved in the first deck)
Vctl vctl 0 {vctl[code0]:.6f}
Vsel sel 0 0
Vrp rp 0 0
Vrn rn 0 {vdd}
* the bias cell's current for the DAC goes into a source at the DAC's input level (from the first deck)
Vibd ibd 0 {vibd:.6f}
Xbias vdd 0 ibd vfix bias
Xring vddr 0 vctl vfix {tports} ip in op on ring
Xmux vdd 0 sel rp rn op on ip in rmux
* the divider's ckp and the output buffer's input on op, the divider's ckn on on: 1 fF each
Cdivp op 0 1f
Cbuf op 0 1f
Cdivn on 0 1f
* one phase of the loop, released at the start: the operating point holds it, so the bias starts settled
.ic v(ip)={vdd} v(in)=0 v(op)=0 v(on)={vdd}
.control
{control}
.endc
"""


def measure(path, vdd, label):
    """Mean period, ring power, vctl and vfix of one case; None when it made too few cycles."""
    t, (vp, vn, iring, vctl, vfix) = sr.wrdata(path, 5)
    up = sr.crossings(t, vp - vn, 0.0, True)
    if up.size < SETTLE + COUNT + 1:
        sr.note(f"{label}: {up.size} rising crossings of op - on, {SETTLE + COUNT + 1} needed")
        return None
    edges = up[SETTLE:SETTLE + COUNT + 1]
    period = (edges[-1] - edges[0]) / COUNT
    half = COUNT // 2
    first = (edges[half] - edges[0]) / half
    second = (edges[-1] - edges[half]) / (COUNT - half)
    if abs(first / second - 1) > 2e-3:
        sr.note(f"{label}: period still moving, {first * 1e12:.3f} then {second * 1e12:.3f} ps")
    return dict(f=1.0 / period, p=-vdd * mean(t, iring, edges[0], edges[-1]),
                vctl=mean(t, vctl, edges[0], edges[-1]), vfix=mean(t, vfix, edges[0], edges[-1]))


def mean(t, y, start, end):
    """The mean of y from start to end, both ends interpolated (a step of 2 ps is 0.3 % of four cycles)."""
    inside = (t > start) & (t < end)
    tt = np.concatenate(([start], t[inside], [end]))
    yy = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return np.trapezoid(yy, tt) / (end - start)


def tstop(period):
    """Simulated time for SETTLE + COUNT cycles and MARGIN more, at a period no shorter than the case's."""
    return (SETTLE + COUNT + MARGIN) * period + 20e-12


def guess(band, code):
    """A frequency a little below the ring's at (band, code): the band plan's nominal law (6.5 GHz at band 15,
    code 29; equal steps of 7 %; fine span 18 %) times a slow guess of the corner's speed, less 15 %."""
    speed = {"ss": 0.72, "tt": 1.0, "ff": 1.15}.get(sr.env("process", "tt"), 0.72)
    speed *= 1 - 0.0012 * max(0.0, float(sr.env("temp")) - 25)
    law = 6.5e9 * 1.07 ** -(15 - band) / (1.0 if code == CODES[1] else 1.18)
    return 0.85 * speed * law


def run_deck(name, cases, vdd, vctl, vibd):
    """Run one deck; return the measured cases, None for a case with too few cycles."""
    sr.run(name, body(cases, vdd, vctl, vibd, name), f"ring bench: {len(cases)} cases of band and code")
    return [measure(sr.folder() / f"{name}_{n}.txt", vdd, f"{name} case {n} (band {b}, code {c})")
            for n, (b, c, _) in enumerate(cases)]


def main():
    vdd = sr.vdd()
    temp = float(sr.env("temp"))
    found = {}

    levels = sr.measures(sr.run("ring_dac", dac_body(vdd), "ring bench: the DAC's vctl at the held codes"))
    vctl = {}
    for code in CODES:
        for name in (f"vctl_{code}", f"ibd_{code}"):
            if name not in levels:
                sr.fail(f"the DAC deck printed no {name}")
        vctl[code] = levels[f"vctl_{code}"]
    vibd = levels[f"ibd_{CODES[0]}"]
    sr.note("DAC: " + ", ".join(f"vctl {vctl[c]:.4f} V at code {c}" for c in CODES)
            + f", vfix {levels.get('vfix_' + str(CODES[0]), float('nan')):.4f} V")

    # bands from 0 up: each case's stop is counted in periods of the same code one band down (the slower band)
    for b in range(16):
        cases = [(b, c, tstop(1.0 / guess(b, c) if b == 0 else 1.0 / found[(b - 1, c)]["f"])) for c in CODES]
        name = f"ring_band{b:02d}"
        for (_, c, ts), m in zip(cases, run_deck(name, cases, vdd, vctl, vibd)):
            if m is None:
                # short of cycles: once more, three times as long (none oscillating by then fails)
                m = run_deck(f"{name}_code{c}_again", [(b, c, 3 * ts)], vdd, vctl, vibd)[0]
                if m is None:
                    sr.fail(f"band {b}, code {c}: too few cycles in {3 * ts * 1e9:.2f} ns (the ring did not "
                            "oscillate, or runs below a third of its lower band's frequency or of the guess)")
            found[(b, c)] = m

    lo = np.array([found[(b, CODES[0])]["f"] for b in range(16)])
    hi = np.array([found[(b, CODES[1])]["f"] for b in range(16)])
    overlaps = (hi[:-1] - lo[1:]) / lo[1:] * 100
    steps = (lo[1:] / lo[:-1] - 1) * 100
    spans = (hi / lo - 1) * 100
    for b in range(16):
        sr.note(f"band {b:2d}: {lo[b] / 1e9:.4f} .. {hi[b] / 1e9:.4f} GHz, span {spans[b]:.2f} %"
                + (f", overlap with band {b + 1} {overlaps[b]:.2f} %" if b < 15 else ""))

    path = sr.folder() / f"ring_bands_{sr.corner()}_{temp:g}c.csv"
    with open(path, "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(["corner", "temp_c", "band", "f_code2_ghz", "f_code29_ghz", "p_code2_mw", "p_code29_mw",
                    "vctl_code2_v", "vctl_code29_v", "vfix_v"])
        for b in range(16):
            m2, m29 = found[(b, CODES[0])], found[(b, CODES[1])]
            w.writerow([sr.corner(), f"{temp:g}", b, f"{m2['f'] / 1e9:.5f}", f"{m29['f'] / 1e9:.5f}",
                        f"{m2['p'] * 1e3:.5f}", f"{m29['p'] * 1e3:.5f}", f"{m2['vctl']:.5f}",
                        f"{m29['vctl']:.5f}", f"{m2['vfix']:.5f}"])
    sr.note(f"ring bands written to {path}")

    sr.figure("f_lo_ghz", lo[0] / 1e9)
    sr.figure("f_hi_ghz", hi[15] / 1e9)
    sr.figure("overlap_pct", overlaps.min())
    sr.figure("step_max_pct", steps.max())
    sr.figure("span_min_pct", spans.min())
    sr.figure("span_max_pct", spans.max())

    # power at 4 GHz: the band whose held range has 4 GHz nearest its middle (in log frequency)
    inside = [b for b in range(16) if lo[b] <= 4e9 <= hi[b]]
    if inside:
        b = min(inside, key=lambda k: abs(np.log(4e9 / np.sqrt(lo[k] * hi[k]))))
        m2, m29 = found[(b, CODES[0])], found[(b, CODES[1])]
        x = (4e9 - m2["f"]) / (m29["f"] - m2["f"])
        sr.note(f"4 GHz lies in band {b}, {100 * x:.0f} % of the way from code {CODES[0]} to code {CODES[1]}")
        sr.figure("power_4g_mw", (m2["p"] + x * (m29["p"] - m2["p"])) * 1e3)
    else:
        sr.note("4 GHz is held by no band: power_4g_mw not made")


if __name__ == "__main__":
    main()
