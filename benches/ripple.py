#!/usr/bin/env python3
"""ripple bench: period jitter for 20 mV of 1 MHz supply ripple (Sasra specification, stretch row supply_ripple),
from the ring and the bias cell on transistors, with the loop's suppression from the model's loop gain.

A command bench with the ring, the realignment mux, the DAC, the bias cell and the detector (the model check's
detector fit) in `cell`: every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so each figure is that of the
blocks at the bench's corner; nothing is read from another bench. N = 16 (4 GHz) unless the row sets ndiv. The ripple is read the stricter way: 20 mV peak
(40 mV peak to peak) on the one supply of the ring, the mux, the bias cell, the DAC and the logic's lines (the
band lines and the DAC's thermometer lines are high at vdd).

1. The operating point: the model's own fits (model/fit.py, as the model bench runs them): the DAC's static law
   and poles, the ring's lock band b0 for N fref at the corner's temperature and its gain per code, and the lock
   code c* (fractional) on the DAC's law.

2. The ring's supply sensitivity, quasi-static. The ring closed through the mux (passing the ring) as the model's
   fit wires it (model/fit.py, ring_circuit), band b0, run from its operating point for SETTLE + COUNT cycles at a
   1 ps step; its mean period T(v) over the COUNT cycles at v = vdd + dv, dv = -20, -10, 0, +10, +20 mV. At each v
   the DAC and the bias cell are solved at codes floor(c*) and floor(c*) + 1 (.op) and vctl is interpolated to
   c*; the bias cell runs live in the ring deck (vfix), its DAC current into a source at the DAC's input level at
   that v. Three sets of decks split the paths by which the supply reaches the period:
     total       vctl at its level at v, vfix live: T_tot(dv)
     vctl held   vctl at its level at vdd, vfix live: T_fix(dv)         (the ring's own and vfix's)
     both held   vctl and vfix at their levels at vdd: T_own(dv)        (the ring's and the mux's own)
   Slopes (central differences at +-20 mV): g_x = (T_x(+20) - T_x(-20)) / 40 mV in s/V, and the paths
     g_own,  g_vfix = g_fix - g_own,  g_vctl = g_tot - g_fix.
   Linearity: the slope at +-10 mV against that at +-20 mV (lin_err_pct). A ripple of 1 MHz is 4,000 ring
   cycles a period: the ring itself follows it quasi-statically, which is exact to the order of
   (f_ripple / f_ring), 2.5e-4.
   The control lines are filtered: an .ac of the DAC and the bias cell at the lock code with the supply's source
   (and the thermometer lines) at 1 V gives H_c(f) = vctl / vdd and H_f(f) = vfix / vdd; the quasi-static paths
   are scaled by their transfer at the ripple's frequency against its low-frequency value:
     g(f_r) = g_own + g_vfix H_f(f_r) / H_f(f_lo) + g_vctl H_c(f_r) / H_c(f_lo)      (complex; f_lo = 1 kHz)
   Figures: sens_pct_per_100mv = -100 g_tot / T(0) x 0.1 V (frequency's relative change a 100 mV, as the
   design review states it), sens_ps_per_mv = g_tot x 1e-3 (period, quasi-static), sens_1mhz_ps_per_mv =
   |g(f_r)| x 1e-3.

3. Open loop (the model's realignment, as budget.py treats a frequency-modulating source). A supply v(t) =
   A sin(2 pi f_r t) modulates the ring's relative period by e(t) = (|g(f_r)| / T0) A sin(...), T0 = Tref / N.
   With full realignment the ring's error accumulates over the N ring cycles of reference cycle k:
     Delta_k = integral over the cycle of e(t) dt,   peak  Delta_open = (|g(f_r)| / T0) A Tref sinc(f_r Tref)
   (sinc(x) = sin(pi x)/(pi x), budget.py's gate). Each free ring cycle of reference cycle k lasts T0 +
   Delta_k / N, and the realigned cycle, which ends on the reference edge, T0 - (N - 1) Delta_k / N: the
   realigned cycle takes the accumulated error and is the largest deviation of any output cycle:
     pj_open_ps = (N - 1) / N x Delta_open                    (ol_mod_ps = Delta_open, the per-cycle error)

4. The loop's suppression (model/budget.py): per-cycle error under the loop is Delta / (1 + L(f)) (budget.py:
   a frequency-modulating source reaches delta through the cycle's gate and 1 / (1 + L)), with
   L(z) = K_bb z^-1 D(z) P(z) from budget.loop_gain: alpha and beta the tracking settings normalised by the
   fitted gain per code (logic.scaled_gains, as the model bench), the fitted DAC poles, and the bang-bang gain
   K_bb = sqrt(2/pi) / sigma, sigma the detector's rms input, found self-consistently by budget.evaluate from
   the ring's, vctl's, vfix's and the modulator's noise (model/noise.py; the model bench's own first budget;
   the model bench's final bandwidth uses the rms of its noisy model run instead, which needs the logic's build
   and the model runs and is not run here).
     supp_lin = |1 / (1 + L(f_r))| at that K_bb                  (suppression, linear, noise only)
   The ripple adds to the detector's input a sinusoid of amplitude a = Delta_open x |1 / (1 + L)| that may be
   larger than sigma: the detector then saturates, and its gain for the ripple is the describing function of a
   sign detector for a sinusoid a in Gaussian noise sigma:
     N(a) = (2 / (pi a)) x integral_0^pi erf(a sin(theta) / (sigma sqrt 2)) sin(theta) d(theta)
   (sqrt(2/pi) / sigma for a << sigma, 4 / (pi a) for a >> sigma). The loop's suppression of the ripple is
   found with L at K = N(a), a = Delta_open x |1 / (1 + L(f_r; N(a)))| (fixed point, damped iteration):
     supp = |1 / (1 + L(f_r; N(a)))|,                   pj_ps = (N - 1) / N x Delta_open x supp
   pj_ps is the row's figure: the largest period deviation of any output cycle (the realigned one), peak,
   under the ripple with the loop's suppression; pj_lin_ps beside it with the noise-only K_bb.
   Left out, said here: the ripple's effect on the reference buffer's and the detector's delays (a reference
   edge's timing passes straight to the output), and the modulator's dither at the lock code.

5. A check of the quasi-static figure (a check, not the figure): one transient of the ring deck with vctl held
   and the bias cell live, the supply a sine of A at CHECK_F (10 MHz, 400 ring cycles a ripple period) for
   CHECK_PERIODS periods after CHECK_SETTLE; the single ring periods fitted to p0 + p1 t + c cos + s sin at
   CHECK_F over whole ripple periods: check_ratio = sqrt(c^2 + s^2) / (|g_fix| A). The bias cell's vfix is
   filtered, so at 10 MHz its share may lag: the ratio checks the ring's quasi-static response, not the 1 MHz
   figure's filter terms (those come from the .ac).

6. A check of the suppression on the model itself (a check, not the figure): the model bench's preset start
   (benches/model.py's preset_deck: the whole logic through d_cosim, the fitted ring, DAC and detector, the
   scaled gains), its held run of HOLD_CYCLES reference cycles, with the ripple added to the ring's frequency
   noise node as w(t) = (|g(f_r)| / T0) A sin(2 pi f_r t) (model/ring_phase.va: d(delta)/dt = ... + w); once
   without noise (quiet) and once with the model bench's noise (the ring's per-cycle rms from the budget, the
   detector's and the reference's allocations). Delta_k over whole ripple periods after MODEL_SKIP cycles is
   fitted to a sinusoid at f_r: model_supp_<run> = its amplitude / Delta_open; model_pj_ps = (N - 1) / N x the
   noisy run's largest |Delta_k| (the ripple's and the noise's together).

Run cost (measured 2026-12-21, beside other workers): 19 / 16 / 17 minutes of CPU and 11.6 / 9.3 / 10.1 minutes
of wall time (tt / ss / ff): the model's fits and noise runs, 9 ring decks of about 6 ns, the check transient
(about 104 ns at 1 ps), the logic's build, the detector fit and two model runs of 3,001 cycles; two ngspice
processes at a time.
"""

import concurrent.futures as cf
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spicerun as sr  # noqa: E402
from model import budget, fit, logic  # noqa: E402

TREF = budget.TREF
AMP = 0.020                 # ripple, V peak (the specification's 20 mV, read as the peak: the stricter way)
F_RIPPLE = 1e6              # the specification's 1 MHz
F_LOW = 1e3                 # the .ac's low-frequency reference (the DAC's and bias's slowest node is near 1 MHz)
DVS = (-0.020, -0.010, 0.0, 0.010, 0.020)
SETTLE = 8                  # ring cycles dropped: the bias cell's start kick (ring bench: 1.2 mV, gone in 0.6 ns)
COUNT = 16                  # ring cycles in the mean period
STEP = 1e-12                # ASAP7 asks 1 ps or less; 1 ps is the model fit's step
CHECK_F = 10e6              # the check transient's ripple
CHECK_SETTLE = 4e-9         # dropped at its start
CHECK_PERIODS = 1           # ripple periods fitted
MODEL_SKIP = 500            # model cycles dropped (the preset start's settling: two ripple periods)
ITERATIONS = 200            # the describing function's fixed point


def _model_bench():
    """benches/model.py as a module (its detector and reference allocations, not copied)."""
    spec = importlib.util.spec_from_file_location("sasra_model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ------------------------------------------------------------------------------------ pure computation
def slopes(periods):
    """periods: {dv (V): T (s)} with -20, -10, +10, +20 mV. Returns (slope at +-20 mV, slope at +-10 mV), s/V."""
    g20 = (periods[0.020] - periods[-0.020]) / 0.040
    g10 = (periods[0.010] - periods[-0.010]) / 0.020
    return g20, g10


def open_loop_delta(g_s_per_v, amp, f, n, tref=TREF):
    """Peak per-cycle error of the ring's Nth edge (s): (|g| / T0) A Tref sinc(f Tref), T0 = Tref / N."""
    t0 = tref / n
    return abs(g_s_per_v) / t0 * amp * tref * np.sinc(f * tref)


def cycle_deviations(delta, n):
    """Period deviation (s) of a free ring cycle and of the realigned cycle for a per-cycle error delta."""
    return delta / n, -(n - 1) * delta / n


def suppression(f, kbb, loop):
    """|1 / (1 + L(f))| of budget.loop_gain at the bang-bang gain kbb (1/s)."""
    lg = budget.loop_gain(np.atleast_1d(f), kbb, loop["alpha"], loop["beta"], loop["k_code"], loop["poles"])
    return float(np.abs(1 / (1 + lg))[0])


_ERF = np.vectorize(math.erf)


def relay_gain(a, sigma, points=2001):
    """The sign detector's describing function (1/s) for a sinusoid of amplitude a (s) in Gaussian noise sigma (s):
    (2 / (pi a)) integral_0^pi erf(a sin(th) / (sigma sqrt 2)) sin(th) d(th); sqrt(2/pi)/sigma as a -> 0."""
    if a <= 1e-6 * sigma:
        return math.sqrt(2 / math.pi) / sigma
    th = np.linspace(0.0, math.pi, points)
    y = _ERF(a * np.sin(th) / (sigma * math.sqrt(2))) * np.sin(th)
    return 2 / (math.pi * a) * np.trapezoid(y, th)


def ripple_suppression(delta_open, sigma, f, loop, iterations=ITERATIONS):
    """The fixed point a = delta_open |1 / (1 + L(f; N(a)))|: returns (suppression, a, N(a))."""
    supp = suppression(f, relay_gain(0.0, sigma), loop)
    for _ in range(iterations):
        a = delta_open * supp
        new = suppression(f, relay_gain(a, sigma), loop)
        if abs(new - supp) < 1e-9:
            supp = new
            break
        supp = 0.5 * supp + 0.5 * new
    else:
        sr.fail(f"the describing function's fixed point did not settle in {iterations} steps (last {supp:.6f})")
    a = delta_open * supp
    return supp, a, relay_gain(a, sigma)


def sine_fit(t, p, f):
    """Least squares p = p0 + p1 (t - mean) + c cos(2 pi f t) + s sin(2 pi f t): the amplitude sqrt(c^2 + s^2)."""
    w = 2 * np.pi * f
    a = np.vstack([np.ones_like(t), t - t.mean(), np.cos(w * t), np.sin(w * t)]).T
    coef, *_ = np.linalg.lstsq(a, p, rcond=None)
    return float(np.hypot(coef[2], coef[3])), float(coef[0])


# ------------------------------------------------------------------------------------ decks
def dac_levels(vdd, code):
    """The DAC and the bias cell at codes floor(code) and floor(code) + 1, at each vdd + dv (.op): {dv: (vctl at
    code interpolated, ibd, vfix)}."""
    lo = int(math.floor(code))
    frac = code - lo
    thermo = [f"vt{i} t{i} 0 0" for i in range(fit.CELLS)]
    steps = []
    for j, dv in enumerate(DVS):
        v = vdd + dv
        for c in (lo, lo + 1):
            steps += [f"alter vsb dc = {v:.6f}", f"alter vsd dc = {v:.6f}"]
            steps += [f"alter vt{i} dc = {v if i < c else 0.0:.6f}" for i in range(fit.CELLS)]
            steps += ["op", f"let vc_{j}_{c} = v(vctl)", f"let ib_{j}_{c} = v(ib)", f"let vf_{j}_{c} = v(vfix)",
                      f"print vc_{j}_{c} ib_{j}_{c} vf_{j}_{c}", "destroy all"]
    text = sr.run("ripple_dac_levels", "\n".join([fit._dac_circuit(vdd, thermo, "vf fast 0 0"), ".control", *steps,
                                                  ".endc"]), "ripple: the DAC and bias at the lock code over vdd")
    m = sr.measures(text)
    out = {}
    for j, dv in enumerate(DVS):
        names = [f"{k}_{j}_{c}" for k in ("vc", "ib", "vf") for c in (lo, lo + 1)]
        missing = [x for x in names if x not in m]
        if missing:
            sr.fail(f"the DAC deck printed no {', '.join(missing)}")
        vc = m[f"vc_{j}_{lo}"] + frac * (m[f"vc_{j}_{lo + 1}"] - m[f"vc_{j}_{lo}"])
        out[dv] = (vc, m[f"ib_{j}_{lo}"], m[f"vf_{j}_{lo}"])
    return out


def dac_ac(vdd, code):
    """H_c and H_f (complex, per volt of supply) at F_LOW and F_RIPPLE: .ac of the DAC and the bias cell at
    round(code), the supply's two sources and the high thermometer lines at 1 V of ac."""
    c = int(round(code))
    thermo = [f"vt{i} t{i} 0 dc {vdd if i < c else 0.0} ac {1 if i < c else 0}" for i in range(fit.CELLS)]
    text = fit._dac_circuit(vdd, thermo, "vf fast 0 0")
    for src, node in (("vsb", "vddb"), ("vsd", "vddd")):
        old = f"{src} {node} 0 {vdd}"
        if old not in text:
            sr.fail(f"the DAC circuit has no line '{old}' to put the ripple on")
        text = text.replace(old, f"{src} {node} 0 dc {vdd} ac 1")
    sr.run("ripple_dac_ac", "\n".join([text, ".control", "ac dec 50 100 100meg",
                                       "wrdata ripple_dac_ac.txt v(vctl) v(vfix)", ".endc"]),
           "ripple: the DAC's and bias's transfer from the supply (.ac)")
    d = np.loadtxt(sr.folder() / "ripple_dac_ac.txt", ndmin=2)
    f = d[:, 0]
    hc = d[:, 1] + 1j * d[:, 2]
    hf = d[:, 4] + 1j * d[:, 5]

    def at(h, f0):
        return complex(np.interp(np.log(f0), np.log(f), h.real), np.interp(np.log(f0), np.log(f), h.imag))
    return {"hc_lo": at(hc, F_LOW), "hc_r": at(hc, F_RIPPLE), "hf_lo": at(hf, F_LOW), "hf_r": at(hf, F_RIPPLE)}


def ring_text(v, band, vctl, ibd, vfix=None, supply=None):
    """model/fit.py's ring deck at supply v, with the bias cell's DAC current into a source at ibd; vfix from a
    source when given. supply: a source's value text for vdd (a sine); every other supply-level source then
    hangs from vdd (the ring's own supply, the band lines and the mux's idle reference input)."""
    text = fit.ring_circuit(v, band, vctl, vfix)
    swaps = []
    if vfix is None:
        swaps.append(("Vibd ibd 0 0.3", f"Vibd ibd 0 {ibd:.6f}"))
    if supply is not None:
        swaps += [(f"Vdd vdd 0 {v}", f"Vdd vdd 0 {supply}"), (f"Vring vddr 0 {v}", "Vring vddr vdd 0"),
                  (f"Vrn rn 0 {v}", "Vrn rn vdd 0")]
        swaps += [(f"Vt{k} t{k} 0 {lv}", f"Vt{k} t{k} vdd 0") for k, lv in fit.band_levels(band, v).items() if lv]
    for old, new in swaps:
        if f"{old}\n" not in text:
            sr.fail(f"the ring deck has no line '{old}' to change")
        text = text.replace(f"{old}\n", f"{new}\n")
    return text


def ring_period(name, text, cycles_guess_hz):
    """Mean period over COUNT ring cycles after SETTLE, from one deck at STEP."""
    stop = (SETTLE + COUNT + 2) / cycles_guess_hz + 20e-12
    sr.run(name, text + "\n".join([".control", f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}",
                                   f"wrdata {name}.txt v(op) v(on) v(vfix)", ".endc"]), f"ripple: {name}")
    t, (vp, vn, vf) = sr.wrdata(sr.folder() / f"{name}.txt", 3)
    up = sr.crossings(t, vp - vn, 0.0, True)
    if up.size < SETTLE + COUNT + 1:
        sr.fail(f"{name}: {up.size} rising crossings of op - on, {SETTLE + COUNT + 1} needed")
    edges = up[SETTLE:SETTLE + COUNT + 1]
    inside = (t >= edges[0]) & (t <= edges[-1])
    return (edges[-1] - edges[0]) / COUNT, float(np.mean(vf[inside]))


def check_run(vdd, band, vctl, ibd, guess_hz):
    """The check transient: vctl held, the bias cell live, the supply vdd + AMP sin(2 pi CHECK_F t)."""
    stop = CHECK_SETTLE + CHECK_PERIODS / CHECK_F + 2 / guess_hz
    text = ring_text(vdd, band, vctl, ibd, supply=f"sin({vdd} {AMP} {CHECK_F:g})")
    name = "ripple_check"
    sr.run(name, text + "\n".join([".control", f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}",
                                   f"wrdata {name}.txt v(op) v(on)", ".endc"]),
           f"ripple: check transient, {AMP * 1e3:g} mV at {CHECK_F / 1e6:g} MHz")
    t, (vp, vn) = sr.wrdata(sr.folder() / f"{name}.txt", 2)
    up = sr.crossings(t, vp - vn, 0.0, True)
    p = np.diff(up)
    mid = 0.5 * (up[1:] + up[:-1])
    keep = (mid >= CHECK_SETTLE) & (mid <= CHECK_SETTLE + CHECK_PERIODS / CHECK_F)
    if keep.sum() < 100:
        sr.fail(f"the check transient made {keep.sum()} ring cycles in its fitted window")
    amp, p0 = sine_fit(mid[keep], p[keep], CHECK_F)
    return amp, p0, int(keep.sum())


def model_check(vdd, n, temp, dac, ring, code, gains, w_amp, sigma_fm_ps, mb):
    """The model's preset start with the ripple on the ring's frequency: {run: (Delta_k in ps, held cycles)}."""
    lib = logic.build(sr.folder() / "logic")
    osdi = mb.osdi_build()
    det = fit.detector_fit(vdd)
    model_fit = mb.model_fit_of(ring, dac, det)
    ripple_src = f"Vnzr nz nzr sin(0 {w_amp * 1e3:.6g} {F_RIPPLE:g})"
    decks = {}
    for name, ring_ps, det_ps in (("ripple_model_quiet", 0.0, 0.0),
                                  ("ripple_model_noisy", sigma_fm_ps, float(np.hypot(mb.SIGMA_DET, mb.SIGMA_REF)) * 1e12)):
        text = mb.preset_deck(lib, osdi, model_fit, dac, n, temp, code, gains, name, ring_sigma_ps=ring_ps,
                              det_sigma_ps=det_ps)
        if text.count("\nVnz nz 0 ") != 1:
            sr.fail("the model deck has no single source on the ring's noise node nz to add the ripple to")
        decks[name] = text.replace("\nVnz nz 0 ", f"\n{ripple_src}\nVnz nzr 0 ")
    mb.timed_runs(decks)
    cycles = mb.HOLD_CYCLES + 1
    return {name: mb.deltas(name, cycles)[0] for name in decks}


# ------------------------------------------------------------------------------------ the bench
def main():
    n, vdd, temp = sr.ndiv(), sr.vdd(), float(sr.env("temp"))
    mb = _model_bench()

    # 1. the operating point (the model's fits)
    dac = fit.dac_fit(vdd)
    ring = fit.ring_fit(vdd, n, temp, dac)
    code = fit.lock_code(ring, dac, n, temp)
    if code is None or not 0 <= code <= 30:
        sr.fail(f"the lock band {ring['band']} does not hold {n / TREF / 1e9:.2f} GHz on the DAC's law (code {code})")
    band = ring["band"]
    vctl_lock = float(np.interp(code, np.arange(32), dac["law_v"]))
    sr.note(f"lock: band {band}, code {code:.3f}, vctl {vctl_lock * 1e3:.2f} mV (the model's fit)")

    # 2. the supply's paths to vctl and vfix; the ring decks
    levels = dac_levels(vdd, code)
    h = dac_ac(vdd, code)
    vc0, ib0, vf0 = levels[0.0]
    for dv in DVS:
        sr.note(f"DAC and bias at vdd {dv * 1e3:+.0f} mV: vctl {levels[dv][0] * 1e3:.3f} mV, ibd "
                f"{levels[dv][1] * 1e3:.2f} mV, vfix {levels[dv][2] * 1e3:.3f} mV")
    dvc = (levels[0.020][0] - levels[-0.020][0]) / 0.040
    dvf = (levels[0.020][2] - levels[-0.020][2]) / 0.040
    sr.note(f".ac from the supply: vctl {abs(h['hc_lo']):.4f} V/V at {F_LOW:g} Hz (op slope {dvc:.4f}), "
            f"{abs(h['hc_r']):.4f} at {F_RIPPLE / 1e6:g} MHz ({np.degrees(np.angle(h['hc_r'] / h['hc_lo'])):+.1f} deg); "
            f"vfix {abs(h['hf_lo']):.4f} (op slope {dvf:.4f}), {abs(h['hf_r']):.4f} "
            f"({np.degrees(np.angle(h['hf_r'] / h['hf_lo'])):+.1f} deg)")

    guess = 0.8 * n / TREF
    decks = {}
    for dv in DVS:
        vc, ib, _ = levels[dv]
        decks[("tot", dv)] = ring_text(vdd + dv, band, vc, ib)
    for dv in (-0.020, 0.020):
        ib = levels[dv][1]
        decks[("fix", dv)] = ring_text(vdd + dv, band, vc0, ib)
        decks[("own", dv)] = ring_text(vdd + dv, band, vc0, ib, vfix=vf0)

    def one(key):
        tag = f"ripple_{key[0]}_{'m' if key[1] < 0 else 'p'}{abs(key[1]) * 1e3:02.0f}mv"
        return key, ring_period(tag, decks[key], guess)

    check_args = (vdd, band, vc0, ib0, guess)
    with cf.ThreadPoolExecutor(2) as pool:
        job_check = pool.submit(check_run, *check_args)
        results = dict(pool.map(one, list(decks)))
        check_amp, check_p0, check_cycles = job_check.result()
    per = {k: v[0] for k, v in results.items()}
    for (kind, dv), (p, vf) in sorted(results.items()):
        sr.note(f"ring {kind:3s} at vdd {dv * 1e3:+.0f} mV: period {p * 1e12:.4f} ps ({1 / p / 1e9:.5f} GHz), "
                f"vfix {vf * 1e3:.3f} mV")

    t0 = per[("tot", 0.0)]
    g_tot, g_tot10 = slopes({dv: per[("tot", dv)] for dv in DVS})
    g_fix = (per[("fix", 0.020)] - per[("fix", -0.020)]) / 0.040
    g_own = (per[("own", 0.020)] - per[("own", -0.020)]) / 0.040
    g_vfix, g_vctl = g_fix - g_own, g_tot - g_fix
    g_r = g_own + g_vfix * h["hf_r"] / h["hf_lo"] + g_vctl * h["hc_r"] / h["hc_lo"]
    lin_err = (g_tot10 / g_tot - 1) * 100
    sr.note(f"sensitivity (period, ps/mV): total {g_tot * 1e9:+.4f} (+-10 mV: {g_tot10 * 1e9:+.4f}), the ring's own "
            f"{g_own * 1e9:+.4f}, through vfix {g_vfix * 1e9:+.4f}, through vctl {g_vctl * 1e9:+.4f}; at "
            f"{F_RIPPLE / 1e6:g} MHz {abs(g_r) * 1e9:.4f} ps/mV ({np.degrees(np.angle(g_r / g_tot)):+.1f} deg)")

    # 3. open loop
    delta_open = open_loop_delta(abs(g_r), AMP, F_RIPPLE, n)
    free_dev, rl_dev = cycle_deviations(delta_open, n)
    sr.note(f"open loop: per-cycle error {delta_open * 1e12:.3f} ps peak; a free cycle {free_dev * 1e12:.3f} ps, "
            f"the realigned cycle {abs(rl_dev) * 1e12:.3f} ps")

    # 4. the loop (the model bench's first budget: its functions, the fitted K, the scaled gains)
    _, loop, gains, first = mb.first_budget(vdd, n, ring, dac, code, vctl_lock)
    k_code = ring["k_per_code"]
    sigma, kbb = first["sigma_delta"], first["kbb"]
    supp_lin = suppression(F_RIPPLE, kbb, loop)
    supp, a, k_rip = ripple_suppression(delta_open, sigma, F_RIPPLE, loop)
    sr.note(f"loop: gains {gains} at K {k_code * 100:.3f} % a code, poles {dac['poles_hz'][0] / 1e6:.2f} and "
            f"{dac['poles_hz'][1] / 1e6:.2f} MHz, detector rms {sigma * 1e12:.3f} ps (K_bb {kbb * 1e-12:.4f} /ps), "
            f"bandwidth {first['bw'] / 1e6:.3f} MHz; at {F_RIPPLE / 1e6:g} MHz |1/(1+L)| {supp_lin:.4f} (noise only), "
            f"{supp:.4f} with the ripple at the detector ({a * 1e12:.3f} ps peak there, gain {k_rip * 1e-12:.4f} /ps)")
    pj_lin = (n - 1) / n * delta_open * supp_lin
    pj = (n - 1) / n * delta_open * supp
    need = pj / 2e-12

    sr.figure("lock_band", band)
    sr.figure("lock_code", code)
    sr.figure("sens_pct_per_100mv", -g_tot / t0 * 0.1 * 100)
    sr.figure("sens_ps_per_mv", g_tot * 1e9)
    sr.figure("sens_1mhz_ps_per_mv", abs(g_r) * 1e9)
    sr.figure("sens_own_ps_per_mv", g_own * 1e9)
    sr.figure("sens_vfix_ps_per_mv", g_vfix * 1e9)
    sr.figure("sens_vctl_ps_per_mv", g_vctl * 1e9)
    sr.figure("lin_err_pct", lin_err)
    sr.figure("ring_period_ps", t0 * 1e12)
    sr.figure("ol_mod_ps", delta_open * 1e12)
    sr.figure("pj_open_ps", (n - 1) / n * delta_open * 1e12)
    sr.figure("sigma_det_ps", sigma * 1e12)
    sr.figure("bw_budget_mhz", first["bw"] / 1e6)
    sr.figure("supp_lin", supp_lin)
    sr.figure("supp", supp)
    sr.figure("supp_db", 20 * math.log10(supp))
    sr.figure("pj_lin_ps", pj_lin * 1e12)
    sr.figure("pj_ps", pj * 1e12)
    sr.figure("rejection_needed", need)
    sr.figure("check_mod_ps", check_amp * 1e12)
    sr.figure("check_ratio", check_amp / (abs(g_fix) * AMP))

    # 6. the check on the model
    runs = model_check(vdd, n, temp, dac, ring, code, gains, abs(g_r) / (TREF / n) * AMP,
                       first["sigma_fm_cycle"] * 1e12, mb)
    per_ripple = int(round(1 / (F_RIPPLE * TREF)))
    for name, d in runs.items():
        whole = (len(d) - MODEL_SKIP) // per_ripple * per_ripple
        if whole < per_ripple:
            sr.fail(f"{name}: fewer than one ripple period after {MODEL_SKIP} cycles")
        dk = d[MODEL_SKIP:MODEL_SKIP + whole]
        tk = (MODEL_SKIP + np.arange(whole)) * TREF
        amp, mean = sine_fit(tk, dk * 1e-12, F_RIPPLE)
        kind = name.split("_")[-1]
        sr.note(f"model {kind}: {whole} cycles ({whole // per_ripple} ripple periods): Delta at {F_RIPPLE / 1e6:g} MHz "
                f"{amp * 1e12:.3f} ps peak (open loop {delta_open * 1e12:.3f}), mean {mean * 1e12:+.3f} ps, largest "
                f"|Delta| {np.max(np.abs(dk)):.3f} ps, rms {np.std(dk):.3f} ps")
        sr.figure(f"model_supp_{kind}", amp / delta_open)
        if kind == "noisy":
            sr.figure("model_pj_ps", (n - 1) / n * float(np.max(np.abs(dk))))
    sr.note(f"check: {check_cycles} ring cycles at {CHECK_F / 1e6:g} MHz ripple, period {check_p0 * 1e12:.3f} ps, "
            f"modulation {check_amp * 1e12:.4f} ps peak against {abs(g_fix) * AMP * 1e12:.4f} ps quasi-static "
            "(vctl held, vfix live)")


if __name__ == "__main__":
    main()
