"""Fits of the phase-domain model at one corner, from fresh runs of the blocks (Sasra architecture, Model and
budget). Every deck includes the sign-off header and netlist of the bench's corner (benches/spicerun.py), so each
figure is that of the blocks as committed, at that corner; nothing is read from another bench.

The smallest decks that give each figure:
  dac       the DAC and the bias cell: 32 operating points (the static law, one a code), an .ac of the RC path
            (its two poles, fitted as the dac bench does) and a 3 ns transient of one edge on fast (the one-shot's
            width, on its internal node os).
  ring      the ring, the realignment mux (passing the ring) and the bias cell, vctl from an ideal source at
            the DAC's levels: band 8 at mid-code at 0 and 100 C names the lock band b0 (nearest N fref at the
            corner's temperature); then at 0 and 100 C, band b0 at three codes (the gain per code and its bend)
            and bands b0 - 1 and b0 + 1 at mid-code (the band steps); band b0 at mid-code at 50 C (the bow of
            the temperature law) and, at a corner between 0 and 100 C, at its own temperature (a check); band
            b0 at mid-code with vfix 5 mV either side of the bias cell's level (vfix's sensitivity). Each case runs SETTLE + COUNT cycles, as
            the ring bench does, at a 1 ps step.
  detector  the detector cell alone, ck and d from ideal edges of a ring stage's rise time, its catchers
            cleared and its latches holding a prior decision (early or late) from the operating point; a
            bisection over d's time finds the flip point after each prior decision, against ck's time after
            the detector's copies of the mux's and the divider's fb path (node ckg). offset = the mean of the
            two flip points (the core's own), hysteresis their gap, window = the last bracket (early settled at
            both its ends 150 ps after ck's edge, or the window is at least that). The skew of those copies
            against the real mux and divider (review DR-2) needs the divider and the mux in the deck: it is
            the bbpd bench's figure, and not in this fit.
"""

import concurrent.futures as cf
import math
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun as sr  # noqa: E402

TREF = 4e-9
CELLS = 31
FIT_CODES = (4, 16, 27)     # the lock band's three codes (inside the integrator's rails 1..30)
MID = 16
SETTLE = 3                  # ring cycles dropped after the start (as the ring bench)
COUNT = 8                   # ring cycles counted for the mean period
STEP = 1e-12                # ASAP7 needs 1 ps or less
BAND_RATIO = 1.067          # the band plan's step, only to pick the lock band from band 8
DAC_LOAD = "2f"             # the ring's vctl gates (as the dac bench)


# ---------------------------------------------------------------------------------------------- DAC
def _dac_circuit(vdd, thermo, fast):
    ports = " ".join(f"t{i}" for i in range(CELLS))
    return "\n".join([f"vsb vddb 0 {vdd}", f"vsd vddd 0 {vdd}", *thermo, fast,
                      "xb vddb 0 ib vfix bias", f"xd vddd 0 {ports} fast ib vctl dac", f"cload vctl 0 {DAC_LOAD}"])


def dac_fit(vdd):
    """The DAC's static law (vctl at codes 0..31), its two poles (Hz) and the one-shot's width (s)."""
    thermo = [f"vt{i} t{i} 0 0" for i in range(CELLS)]
    steps = []
    for code in range(32):
        if code:
            steps.append(f"alter vt{code - 1} dc = {vdd}")
        steps += ["op", f"let v_{code} = v(vctl)", f"print v_{code}", f"let vf_{code} = v(vfix)", f"print vf_{code}"]
    text = sr.run("fit_dac_static", "\n".join([_dac_circuit(vdd, thermo, "vf fast 0 0"), ".control", *steps, ".endc"]),
                  "model fit: the DAC's static law")
    m = sr.measures(text)
    law = np.array([m[f"v_{c}"] for c in range(32)])
    vfix = np.array([m[f"vf_{c}"] for c in range(32)])
    if np.any(np.diff(law) <= 0):
        sr.fail("the DAC's static law is not monotonic: the model can't be fitted")

    # the RC path's poles: vctl over the amplifier's output, 1/H - 1 = a s + b s^2 below 100 MHz (as the dac bench)
    thermo = [f"vt{i} t{i} 0 {vdd if i < MID else 0}" for i in range(CELLS)]
    sr.run("fit_dac_ac", "\n".join([_dac_circuit(vdd, thermo, "vf fast 0 0"), "iac 0 ib dc 0 ac 10n", ".control",
                                   "ac dec 40 100k 1g", "wrdata fit_dac_ac.txt v(vctl) v(xd.vo)", ".endc"]),
           "model fit: the DAC's RC path (.ac)")
    d = np.loadtxt(sr.folder() / "fit_dac_ac.txt", ndmin=2)
    f = d[:, 0]
    h = (d[:, 1] + 1j * d[:, 2]) / (d[:, 4] + 1j * d[:, 5])
    s = 2j * np.pi * f
    use = f <= 100e6
    y = 1 / h[use] - 1
    a = np.vstack([s[use], s[use] ** 2]).T
    coef, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([y.real, y.imag]), rcond=None)
    roots = np.roots([coef[1], coef[0], 1])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)):
        sr.fail(f"the DAC's RC path fits complex poles ({roots}): the two-pole model does not hold")
    poles = np.sort(np.abs(roots.real)) / (2 * np.pi)

    # the one-shot: one rising edge on fast at 0.5 ns; its width on the DAC's node os (above vdd/2)
    sr.run("fit_dac_oneshot", "\n".join([
        _dac_circuit(vdd, thermo, f"vf fast 0 pwl(0 0 0.5n 0 0.52n {vdd})"),
        ".options method=trap", ".control", "tran 1p 3n 0 1p", "wrdata fit_dac_os.txt v(xd.os)", ".endc"]),
        "model fit: the DAC's one-shot")
    t, (os_,) = sr.wrdata(sr.folder() / "fit_dac_os.txt", 1)
    up, down = sr.crossings(t, os_, vdd / 2, True), sr.crossings(t, os_, vdd / 2, False)
    if len(up) < 1 or len(down[down > up[0]]) < 1:
        sr.fail("the DAC's one-shot made no whole pulse within 2.5 ns of fast's edge")
    width = down[down > up[0]][0] - up[0]
    sr.note(f"fit dac: {law[0] * 1e3:.2f} .. {law[-1] * 1e3:.2f} mV, step {(law[-1] - law[0]) / 31 * 1e3:.3f} mV, "
            f"poles {poles[0] / 1e6:.2f} and {poles[1] / 1e6:.2f} MHz, one-shot {width * 1e9:.3f} ns")
    return dict(law_v=law.tolist(), vfix=float(np.mean(vfix)), poles_hz=poles.tolist(), oneshot_s=float(width),
                step_v=float((law[-1] - law[0]) / 31))


# ---------------------------------------------------------------------------------------------- ring
def band_levels(band, vdd):
    """t_k at vdd for k <= 15 - band (Sasra block interfaces: band 15 has no load)."""
    return {k: (vdd if k <= 15 - band else 0.0) for k in range(1, 16)}


def ring_circuit(vdd, band, vctl, vfix=None, extra=""):
    """The ring closed through the mux (passing the ring), as the ring bench wires it; vctl from a source;
    vfix from the bias cell (live) or from a source at vfix."""
    tports = " ".join(f"t{k}" for k in range(1, 16))
    tsrc = "\n".join(f"Vt{k} t{k} 0 {v}" for k, v in band_levels(band, vdd).items())
    bias = ("Vibd ibd 0 0.3\nXbias vdd 0 ibd vfix bias" if vfix is None else f"Vfix vfix 0 {vfix:.6f}")
    return f"""
.options method=trap abstol=1e-10
Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
{tsrc}
Vctl vctl 0 {vctl:.6f}
Vsel sel 0 0
Vrp rp 0 0
Vrn rn 0 {vdd}
{bias}
Xring vddr 0 vctl vfix {tports} ip in op on ring
Xmux vdd 0 sel rp rn op on ip in rmux
* the divider's ckp and the output buffer's input on op, the divider's ckn on on: 1 fF each (as the ring bench)
Cdivp op 0 1f
Cbuf op 0 1f
Cdivn on 0 1f
.ic v(ip)={vdd} v(in)=0 v(op)=0 v(on)={vdd}
{extra}
"""


def _ring_runs(name, cases, vdd, title):
    """As _ring_once; a case short of cycles runs again in a second deck with a third of its guess."""
    found = _ring_once(name, cases, vdd, title)
    again = [k for k, f in enumerate(found) if f is None]
    if again:
        redo = [cases[k][:4] + (cases[k][4] / 3,) for k in again]
        for k, f in zip(again, _ring_once(name + "_again", redo, vdd, title + " (again, longer)")):
            if f is None:
                sr.fail(f"{name} case {k} (band {cases[k][0]}, {cases[k][2]:g} C): too few ring cycles at a third "
                        "of the guess (the ring does not oscillate)")
            found[k] = f
    return found


SIMULATED = [0.0]           # ns of ring transient simulated so far (the bench's rate figure)
_SIMULATED_LOCK = threading.Lock()


def _ring_once(name, cases, vdd, title):
    """cases: list of (band, vctl, temp, vfix or None, guess Hz). One deck, one tran a case (option temp before
    each); returns the frequency of each case (rising crossings of op - on, SETTLE dropped, COUNT counted)."""
    b0, v0, _, vf0, _ = cases[0]
    lines = [ring_circuit(vdd, b0, v0, vf0), ".control"]
    for k, (band, vctl, temp, vfix, guess) in enumerate(cases):
        if k:
            lines += [f"alter Vt{j} dc = {v}" for j, v in band_levels(band, vdd).items()]
            lines += [f"alter Vctl dc = {vctl:.6f}"]
            if vfix is not None:
                lines += [f"alter Vfix dc = {vfix:.6f}"]
        stop = (SETTLE + COUNT + 2) / guess + 20e-12
        with _SIMULATED_LOCK:
            SIMULATED[0] += stop * 1e9
        lines += [f"option temp = {temp:g}", f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}",
                  f"wrdata {name}_{k}.txt v(op) v(on)", "destroy all"]
    lines.append(".endc")
    sr.run(name, "\n".join(lines), title)
    out = []
    for k, case in enumerate(cases):
        t, (vp, vn) = sr.wrdata(sr.folder() / f"{name}_{k}.txt", 2)
        up = sr.crossings(t, vp - vn, 0.0, True)
        if up.size < SETTLE + COUNT + 1:
            out.append(None)
            continue
        edges = up[SETTLE:SETTLE + COUNT + 1]
        out.append(COUNT / (edges[-1] - edges[0]))
    return out


def ring_fit(vdd, n, temp, dac, vfix_probe=True):
    """The ring's law around the lock band at 0 and 100 C (and vfix's sensitivity at the corner's temperature)."""
    law = np.array(dac["law_v"])
    target = n / TREF
    simulated0 = SIMULATED[0]
    # a frequency a little below band 8 at mid-code, at 100 C and the corner's process (a case that comes out
    # slower than its guess is run again, longer)
    g8 = {"ss": 2.5e9, "tt": 3.2e9, "ff": 3.6e9}.get(sr.env("process", "tt"), 2.5e9)
    temps = (0.0, 100.0)
    f8 = dict(zip(temps, [None, None]))
    with cf.ThreadPoolExecutor(2) as pool:
        jobs = {tc: pool.submit(_ring_runs, f"fit_ring_b8_{tc:g}c", [(8, law[MID], tc, None, g8)], vdd,
                                f"model fit: ring band 8 at mid-code, {tc:g} C") for tc in temps}
        for tc in temps:
            f8[tc] = jobs[tc].result()[0]
    f8_t = f8[0.0] + (f8[100.0] - f8[0.0]) * temp / 100
    b0 = int(np.clip(round(8 + math.log(target / f8_t) / math.log(BAND_RATIO)), 1, 14))
    sr.note(f"fit ring: band 8 at code {MID}: {f8[0.0] / 1e9:.4f} GHz at 0 C, {f8[100.0] / 1e9:.4f} GHz at 100 C; "
            f"lock band {b0} for {target / 1e9:.3f} GHz")

    # at each temperature: b0 at FIT_CODES, b0 - 1 and b0 + 1 at mid-code; at the corner's temperature also vfix +-
    g = 0.85 * min(f8.values()) * BAND_RATIO ** (b0 - 8)    # below code 4 of band b0 at either temperature
    runs = {}
    with cf.ThreadPoolExecutor(2) as pool:
        jobs = {}
        for tc in temps:
            cases = [(b0, law[c], tc, None, g) for c in FIT_CODES] + \
                    [(b0 - 1, law[MID], tc, None, g / BAND_RATIO), (b0 + 1, law[MID], tc, None, g)]
            jobs[tc] = pool.submit(_ring_runs, f"fit_ring_{tc:g}c", cases, vdd, f"model fit: ring at {tc:g} C")
        for tc in temps:
            runs[tc] = jobs[tc].result()
    vm = float(law[MID])
    x = np.array([law[c] for c in FIT_CODES]) - vm
    coef = {}
    for tc in temps:
        fc = np.array(runs[tc][:3])
        c2, c1, c0 = np.polyfit(x, fc, 2)
        coef[tc] = (c0, c1, c2)
        sr.note(f"fit ring {tc:g} C: band {b0} at codes {FIT_CODES}: " + ", ".join(f"{v / 1e9:.4f}" for v in fc)
                + f" GHz; band {b0 - 1}: {runs[tc][3] / 1e9:.4f}, band {b0 + 1}: {runs[tc][4] / 1e9:.4f} GHz at code {MID}")
    f_mid = {tc: runs[tc][1] for tc in temps}
    rup = float(np.mean([runs[tc][4] / f_mid[tc] for tc in temps]))
    rdn = float(np.mean([f_mid[tc] / runs[tc][3] for tc in temps]))
    fit = dict(band=b0, vm=vm, a=list(coef[0.0]), b=list(coef[100.0]), rup=rup, rdn=rdn,
               f_band_codes={f"{tc:g}": runs[tc] for tc in temps})
    # the gain per code at the corner's temperature, at mid-code: relative frequency a code
    c0 = coef[0.0][0] + (coef[100.0][0] - coef[0.0][0]) * temp / 100
    c1 = coef[0.0][1] + (coef[100.0][1] - coef[0.0][1]) * temp / 100
    fit["kv_per_v"] = c1 / c0                       # (1/f) df/dvctl at mid-code
    fit["k_per_code"] = c1 / c0 * dac["step_v"]     # relative frequency a code
    fit["f_mid"] = c0
    # the temperature law's bow: band b0 at mid-code at 50 C (bias cell live, as in the fits) against the line
    # between the 0 and 100 C fits gives q in f(v, T) = line(v, T) (1 + q T (100 - T) / 2500); a corner
    # between 0 and 100 C also runs at its own temperature, a check of that law
    cases = [(b0, vm, 50.0, None, g)]
    between = 0 < temp < 100
    if between:
        cases.append((b0, vm, temp, None, g))
    dv = 0.005
    with cf.ThreadPoolExecutor(2) as pool:
        job_t = pool.submit(_ring_runs, "fit_ring_temp", cases, vdd,
                            "model fit: ring at 50 C (and at the corner's temperature)")
        job_v = (pool.submit(_ring_runs, "fit_ring_vfix", [(b0, vm, temp, dac["vfix"] + s * dv, g) for s in (-1, 1)],
                             vdd, "model fit: ring's vfix sensitivity") if vfix_probe else None)
        found = job_t.result()
        fm, fp = job_v.result() if job_v else (None, None)
    line50 = 0.5 * (coef[0.0][0] + coef[100.0][0])
    fit["q_bow"] = found[0] / line50 - 1
    sr.note(f"fit ring: band {b0} at code {MID} at 50 C: {found[0] / 1e9:.4f} GHz run, {line50 / 1e9:.4f} GHz on the "
            f"line between 0 and 100 C: bow {fit['q_bow'] * 100:+.3f} %")
    bow = 1 + fit["q_bow"] * temp * (100 - temp) / 2500
    if between:
        fit["temp_law_err_pct"] = (c0 * bow / found[1] - 1) * 100
        sr.note(f"fit ring: band {b0} at code {MID} at {temp:g} C: {found[1] / 1e9:.4f} GHz run, "
                f"{c0 * bow / 1e9:.4f} GHz by the temperature law")
    fit["f_mid"] = c0 * bow
    if vfix_probe:
        fit["kfix_per_v"] = (fp - fm) / (2 * dv) / (c0 * bow)
        sr.note(f"fit ring: vfix {dac['vfix'] * 1e3:.1f} mV +-5 mV: {fm / 1e9:.4f} / {fp / 1e9:.4f} GHz")
    fit["simulated_ns"] = SIMULATED[0] - simulated0
    return fit


def lock_code(fit, dac, n, temp):
    """The code (fractional, on the DAC's static law) at which the lock band runs at N fref at temp."""
    law = np.array(dac["law_v"])
    target = n / TREF
    codes = np.linspace(0, 31, 3101)
    v = np.interp(codes, np.arange(32), law) - fit["vm"]
    f0 = fit["a"][0] + fit["a"][1] * v + fit["a"][2] * v * v
    f1 = fit["b"][0] + fit["b"][1] * v + fit["b"][2] * v * v
    f = (f0 + (f1 - f0) * temp / 100) * (1 + fit["q_bow"] * temp * (100 - temp) / 2500)
    if not (f[0] <= target <= f[-1]):
        return None
    return float(np.interp(target, f, codes))


# ---------------------------------------------------------------------------------------------- detector
READ = 150e-12             # early is read this long after ck's edge (as the bbpd bench)
SPAN = 5e-12               # the search bracket about the core's zero
RESOLUTION = 0.08e-12
EDGE = 15e-12              # 0-100 % edge of the ideal ck and d: about a ring stage's (ring, 17 and 28 ps 10-90)
T_CK = 0.1e-9              # ck's rising edge (50 %)


def _det_body(vdd, dt, prior_early, name):
    """bbpd alone: ck rises at T_CK, d at T_CK + dt. The operating point holds the catchers cleared (their
    precharged nodes at vdd) and the latches at the prior decision (as the bbpd bench presets them)."""
    hi, lo = ("{vdd}", "0") if prior_early else ("0", "{vdd}")
    td = T_CK + dt
    return f"""
.options method=trap
Vdd vdd 0 {vdd}
Vck ck 0 pwl(0 0 {T_CK - EDGE / 2:.6e} 0 {T_CK + EDGE / 2:.6e} {vdd})
Vd d 0 pwl(0 0 {td - EDGE / 2:.6e} 0 {td + EDGE / 2:.6e} {vdd})
Xbb vdd 0 ck d early bbpd
* the capture flop's input and the wires to the detector, as the loop's top level loads them
Cearly early 0 {{1f*cscale}}
Cwck ck 0 {{cw_mdll}}
Cwd d 0 {{cw_mdll}}
.ic v(xbb.cnb)={{vdd}} v(xbb.tnb)={{vdd}} v(xbb.s1)={lo} v(early)={hi} v(xbb.m1)={lo} v(xbb.m2)={hi} v(xbb.m3)={lo} v(xbb.y1)={lo}
.control
tran 1p {T_CK + max(dt, 0) + READ + 5e-12:.6e} 0 1p
wrdata {name}.txt v(early) v(xbb.ckg)
.endc
"""


def detector_fit(vdd):
    """The detector's core alone: offset (ps: the time of d's edge less that of ck after its copies of the mux's
    and the divider's paths, ckg, at which early flips; early below it), window and hysteresis (ps)."""
    def trial(prior, dt, tag):
        name = f"fit_det_{tag}"
        sr.run(name, _det_body(vdd, dt, prior, name), f"model fit: detector trial {tag}")
        t, (e, ckg) = sr.wrdata(sr.folder() / f"{name}.txt", 2)
        held = e[t <= T_CK] / vdd
        if (held.min() < 0.5) if prior else (held.max() > 0.5):
            sr.fail(f"detector trial {tag}: early did not hold the preset decision up to ck's edge")
        up = sr.crossings(t, ckg, vdd / 2, True)
        if len(up) < 1:
            sr.fail(f"detector trial {tag}: ck did not pass the detector's copies of the mux and the gate")
        return np.interp(T_CK + max(dt, 0) + READ, t, e) / vdd, up[0] - T_CK

    _, delay = trial(False, 60e-12, "cal")
    sr.note(f"fit detector: ck reaches the core {delay * 1e12:.2f} ps after its edge (the copies of the fb path)")

    def search(prior, label):
        lo, hi = delay - SPAN, delay + SPAN
        elo, ehi = trial(prior, lo, f"{label}_lo")[0], trial(prior, hi, f"{label}_hi")[0]
        if not (elo > 0.5 > ehi):
            sr.fail(f"detector {label}: early does not flip within +-{SPAN * 1e12:.0f} ps of ckg ({elo:.2f}, {ehi:.2f} of vdd)")
        k = 0
        while hi - lo > RESOLUTION:
            mid = 0.5 * (lo + hi)
            e = trial(prior, mid, f"{label}_{k}")[0]
            k += 1
            if e > 0.5:
                lo, elo = mid, e
            else:
                hi, ehi = mid, e
        return 0.5 * (lo + hi) - delay, hi - lo, elo > 0.9 and ehi < 0.1

    with cf.ThreadPoolExecutor(2) as pool:
        a, b = pool.submit(search, True, "after_early"), pool.submit(search, False, "after_late")
        fe, we, se = a.result()
        fl, wl, sl = b.result()
    window = max(we, wl)
    if not (se and sl):
        sr.note("fit detector: early had not settled at an end of the last bracket: the window is at least that bracket")
    sr.note(f"fit detector: flip at {fe * 1e12:+.3f} ps after an early decision, {fl * 1e12:+.3f} ps after a late one "
            f"(d against ckg); window {window * 1e12:.3f} ps")
    return dict(offset_ps=0.5 * (fe + fl) * 1e12, hyst_ps=abs(fe - fl) * 1e12, window_ps=window * 1e12,
                settled=bool(se and sl), ck_delay_ps=delay * 1e12)
