#!/usr/bin/env python3
"""Ripple bench.

Period jitter for 20 mV of 1 MHz supply ripple: the stretch row supply_ripple. Method: Sasra verification,
Ripple bench, and the ripple bench's method.
"""

import concurrent.futures as cf
import importlib.util
import json
import math
import resource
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
DV = 0.020                  # each path's central difference: its level at vdd +- DV (the ripple's own span)
DV_LIN = 0.010              # linearity, one side: the total's slope from vdd to vdd + DV_LIN (from the check)
DVS = (-DV, 0.0, DV)        # the .op levels (no +-10 mV decks: the check's second harmonic gives the bend)
PATHS = ("own", "vfix", "vctl")
SETTLE = 3                  # ring cycles dropped: the start from .ic (as the ring fit; vfix from a source, so
                            # no bias cell's start kick)
COUNT = 6                   # ring cycles in the mean period (at 1 ps the paths' slopes at tt move under 0.15 %
                            # from 16 cycles)
MARGIN = 1.05               # a deck's stop: SETTLE + COUNT + 1 cycles at N fref, 5 % over (one path moves the
                            # period at most 1.1 %, at ss); a deck short of cycles runs again half as long again
STEP = 1e-12                # as the ring fit: at tt 2 and 3 ps moved the own path's slope 3.1 and 8.5 % (doc)
CHECK_RING_CYCLES = 32      # the check's ripple: N fref / 32 (125 MHz at N = 16), quasi-static to 2e-3; one
                            # period of 32 cycles in place of 400 at 10 MHz (a tenth of the transient)
CHECK_SETTLE = 1e-9         # dropped at the check's start (the ring's start from .ic)
MODEL_SKIP = 500            # model cycles dropped (the preset start's settling: two ripple periods)
ITERATIONS = 200            # the describing function's fixed point


def child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _model_bench():
    """benches/model.py as a module (its detector and reference allocations, not copied)."""
    spec = importlib.util.spec_from_file_location("sasra_model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ------------------------------------------------------------------------------------ pure computation
def path_slopes(per, dv=DV):
    """per: {(path, +-dv): T (s)} for each of PATHS. Returns {path: slope} (central differences, s per V of
    supply) and their sum g_tot (superposition: to third order the central difference of the joint move)."""
    g = {p: (per[(p, dv)] - per[(p, -dv)]) / (2 * dv) for p in PATHS}
    return g, sum(g.values())


def vfix_gain(per, vfix_lo, vfix_hi, t0, dv=DV):
    """The ring's relative frequency a volt of vfix, (1/f) df/dvfix = -(dT/dvfix) / T0, from the vfix decks."""
    return -(per[("vfix", dv)] - per[("vfix", -dv)]) / (vfix_hi - vfix_lo) / t0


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


def harmonic_fit(t, p, f, harmonics=2):
    """Least squares p = p0 + p1 (t - mean) + sum_k c_k cos(2 pi k f t) + s_k sin(2 pi k f t): (p0, c, s)."""
    w = 2 * np.pi * f
    cols = [np.ones_like(t), t - t.mean()]
    for k in range(1, harmonics + 1):
        cols += [np.cos(k * w * t), np.sin(k * w * t)]
    coef, *_ = np.linalg.lstsq(np.vstack(cols).T, p, rcond=None)
    return float(coef[0]), coef[2::2], coef[3::2]


def check_linearity(c, s, amp=AMP, dv_lin=DV_LIN):
    """For T = T0 + g v + k v^2 under v = amp sin(w t): s_1 = g amp, c_2 = -k amp^2 / 2. Returns the one-sided
    slope's excess from vdd to vdd + dv_lin, k dv_lin / g, in %."""
    return -2 * dv_lin * c[1] / (amp * s[0]) * 100


# ------------------------------------------------------------------------------------ decks
def ring_law(vdd, n, temp, dac):
    """model/fit.py's ring decks at the corner's temperature only (the ripple holds one temperature), by the
    ring fit's rules: band 8 at mid-code names the lock band b0; b0 at FIT_CODES gives the quadratic law in
    vctl, its gain at mid-code and the lock code. As model/step.py's ring law: the same law at 0 and 100 C and
    the band plan's step for the band steps (the preset start takes no hop)."""
    law = np.array(dac["law_v"])
    target = n / TREF
    g8 = {"ss": 2.5e9, "tt": 3.2e9, "ff": 3.6e9}.get(sr.env("process", "tt"), 2.5e9)     # as the ring fit
    f8 = fit._ring_runs("ripple_ring_b8", [(8, law[fit.MID], temp, None, g8)], vdd,
                        f"ripple: ring band 8 at mid-code, {temp:g} C")[0]
    b0 = int(np.clip(round(8 + math.log(target / f8) / math.log(fit.BAND_RATIO)), 1, 14))
    g = 0.85 * f8 * fit.BAND_RATIO ** (b0 - 8)       # below code 4 of band b0
    with cf.ThreadPoolExecutor(2) as pool:
        # band 8's mid-code run is that case again where b0 is band 8
        jobs = [None if (b0, c) == (8, fit.MID) else
                pool.submit(fit._ring_runs, f"ripple_ring_c{c:02d}", [(b0, law[c], temp, None, g)], vdd,
                            f"ripple: ring band {b0} at code {c}, {temp:g} C") for c in fit.FIT_CODES]
        fc = np.array([f8 if job is None else job.result()[0] for job in jobs])
    vm = float(law[fit.MID])
    c2, c1, c0 = np.polyfit(law[list(fit.FIT_CODES)] - vm, fc, 2)
    sr.note(f"ring law at {temp:g} C: band 8 at code {fit.MID} {f8 / 1e9:.4f} GHz: lock band {b0}; band {b0} at codes "
            f"{fit.FIT_CODES}: " + ", ".join(f"{f / 1e9:.4f}" for f in fc) + " GHz")
    coef = [float(c0), float(c1), float(c2)]
    return dict(band=b0, vm=vm, a=coef, b=coef, q_bow=0.0, rup=fit.BAND_RATIO, rdn=fit.BAND_RATIO,
                kv_per_v=float(c1 / c0), k_per_code=float(c1 / c0 * dac["step_v"]), f_mid=float(c0))


def dac_levels(vdd, code):
    """The DAC and the bias cell at codes floor(code) and floor(code) + 1 (.op): {key: (vctl at code interpolated,
    ibd, vfix)}, key dv for the one supply at vdd + dv, and ("bias", dv) and ("dac", dv) for the bias cell's supply
    alone and the DAC's alone (its supply and the thermometer lines) at vdd + dv, dv = +-DV."""
    lo = int(math.floor(code))
    frac = code - lo
    thermo = [f"vt{i} t{i} 0 0" for i in range(fit.CELLS)]
    moves = [(dv, dv, dv) for dv in DVS] + [(("bias", dv), dv, 0.0) for dv in (-DV, DV)] + \
        [(("dac", dv), 0.0, dv) for dv in (-DV, DV)]
    steps = []
    for j, (_, db, dd) in enumerate(moves):
        for c in (lo, lo + 1):
            steps += [f"alter vsb dc = {vdd + db:.6f}", f"alter vsd dc = {vdd + dd:.6f}"]
            steps += [f"alter vt{i} dc = {vdd + dd if i < c else 0.0:.6f}" for i in range(fit.CELLS)]
            steps += ["op", f"let vc_{j}_{c} = v(vctl)", f"let ib_{j}_{c} = v(ib)", f"let vf_{j}_{c} = v(vfix)",
                      f"print vc_{j}_{c} ib_{j}_{c} vf_{j}_{c}", "destroy all"]
    text = sr.run("ripple_dac_levels", "\n".join([fit._dac_circuit(vdd, thermo, "vf fast 0 0"), ".control", *steps,
                                                  ".endc"]), "ripple: the DAC and bias at the lock code over vdd")
    m = sr.measures(text)
    out = {}
    for j, (key, _, _) in enumerate(moves):
        names = [f"{k}_{j}_{c}" for k in ("vc", "ib", "vf") for c in (lo, lo + 1)]
        missing = [x for x in names if x not in m]
        if missing:
            sr.fail(f"the DAC deck printed no {', '.join(missing)}")
        vc = m[f"vc_{j}_{lo}"] + frac * (m[f"vc_{j}_{lo + 1}"] - m[f"vc_{j}_{lo}"])
        out[key] = (vc, m[f"ib_{j}_{lo}"], m[f"vf_{j}_{lo}"])
    return out


def block_paths(g, levels, dv=DV):
    """The ring's, the bias cell's and the DAC's paths (s/V): vctl's path shared out by the vctl moves of the bias
    cell's supply alone and the DAC's alone (first order); vfix's path is the bias cell's. Returns ({"ring", "bias",
    "dac": slope}, {"bias", "dac": share of vctl's move}); the shares add to 1 where the moves superpose."""
    joint = levels[dv][0] - levels[-dv][0]
    share = {b: (levels[(b, dv)][0] - levels[(b, -dv)][0]) / joint for b in ("bias", "dac")}
    return ({"ring": g["own"], "bias": g["vfix"] + g["vctl"] * share["bias"], "dac": g["vctl"] * share["dac"]},
            share)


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


def quadratic(lo, mid, hi, dv=DV):
    """The parabola through (-dv, lo), (0, mid), (dv, hi): (mid, slope, curvature) of mid + a x + b x^2."""
    return mid, (hi - lo) / (2 * dv), (hi - 2 * mid + lo) / (2 * dv * dv)


def ring_text(v, band, vctl, vfix, ripple=None):
    """model/fit.py's ring deck (the ring and the mux) at supply v, vctl and vfix from sources. ripple: (f, amp,
    vctl's and vfix's .op levels at v - DV, v, v + DV) makes the supply a sine about v and vctl and vfix follow
    it along the parabolas through their levels; every other supply-level source then hangs from vdd (the
    ring's own supply, the band lines and the mux's idle reference input)."""
    text = fit.ring_circuit(v, band, vctl, vfix)
    swaps = []
    if ripple is not None:
        f, amp, vc3, vf3 = ripple
        x = f"(v(vdd) - {v})"
        follow = {name: "{:.6f} {:+.6g} * {x} {:+.6g} * {x} * {x}".format(*quadratic(*lv), x=x)
                  for name, lv in (("ctl", vc3), ("fix", vf3))}
        swaps += [(f"Vdd vdd 0 {v}", f"Vdd vdd 0 sin({v} {amp:.6g} {f:.6g})"), (f"Vring vddr 0 {v}", "Vring vddr vdd 0"),
                  (f"Vrn rn 0 {v}", "Vrn rn vdd 0"),
                  (f"Vctl vctl 0 {vctl:.6f}", f"Bctl vctl 0 V = {follow['ctl']}"),
                  (f"Vfix vfix 0 {vfix:.6f}", f"Bfix vfix 0 V = {follow['fix']}")]
        swaps += [(f"Vt{k} t{k} 0 {lv}", f"Vt{k} t{k} vdd 0") for k, lv in fit.band_levels(band, v).items() if lv]
    for old, new in swaps:
        if f"{old}\n" not in text:
            sr.fail(f"the ring deck has no line '{old}' to change")
        text = text.replace(f"{old}\n", f"{new}\n")
    return text


def ring_edges(name, text, stop):
    """One ring deck at STEP to stop: the rising crossings of op - on."""
    sr.run(name, text + "\n".join([".control", f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}",
                                   f"wrdata {name}.txt v(op) v(on)", ".endc"]), f"ripple: {name}")
    t, (vp, vn) = sr.wrdata(sr.folder() / f"{name}.txt", 2)
    return sr.crossings(t, vp - vn, 0.0, True)


def ring_period(name, text, f_expect):
    """Mean period over COUNT ring cycles after SETTLE, from a deck of SETTLE + COUNT + 1 cycles at f_expect
    (MARGIN over); and the single periods' spread (the step's numerical noise)."""
    for margin in (MARGIN, 1.5 * MARGIN):
        up = ring_edges(name, text, (SETTLE + COUNT + 1) * margin / f_expect)
        if up.size >= SETTLE + COUNT + 1:
            break
        sr.note(f"{name}: {up.size} rising crossings of op - on, {SETTLE + COUNT + 1} needed: the ring is more than "
                f"{(margin - 1) * 100:.0f} % slower than N fref")
    else:
        sr.fail(f"{name}: too few ring cycles in a deck half as long again")
    edges = up[SETTLE:SETTLE + COUNT + 1]
    return (edges[-1] - edges[0]) / COUNT, float(np.std(np.diff(edges)))


def check_run(vdd, band, levels, f_expect):
    """The check transient: the three paths at once, the supply vdd + AMP sin(2 pi f t), f = f_expect /
    CHECK_RING_CYCLES, vctl and vfix following it along their .op levels (quasi-static, as the decks take them),
    over one ripple period after CHECK_SETTLE. The single periods fitted with two harmonics: (p0, c, s, cycles, f)."""
    f_check = f_expect / CHECK_RING_CYCLES
    stop = CHECK_SETTLE + 1 / f_check + 2 / f_expect
    vc3, vf3 = ([levels[dv][k] for dv in (-DV, 0.0, DV)] for k in (0, 2))
    text = ring_text(vdd, band, levels[0.0][0], levels[0.0][2], ripple=(f_check, AMP, vc3, vf3))
    up = ring_edges("ripple_check", text, stop)
    p = np.diff(up)
    mid = 0.5 * (up[1:] + up[:-1])
    keep = (mid >= CHECK_SETTLE) & (mid <= CHECK_SETTLE + 1 / f_check)
    if keep.sum() < 0.9 * CHECK_RING_CYCLES:
        sr.fail(f"the check transient made {keep.sum()} ring cycles in its fitted window, "
                f"{0.9 * CHECK_RING_CYCLES:.0f} needed")
    p0, c, s = harmonic_fit(mid[keep], p[keep], f_check)
    return p0, c, s, int(keep.sum()), f_check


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

    cpu = {}

    # 1. the operating point: the DAC's fit and the ring's law at the corner's temperature (model/fit.py's decks)
    cpu0 = child_cpu()
    dac = fit.dac_fit(vdd)
    ring = ring_law(vdd, n, temp, dac)        # 4 ring runs (3 at band 8) in place of the whole fit's 16
    cpu["the fits"] = child_cpu() - cpu0
    code = fit.lock_code(ring, dac, n, temp)
    if code is None or not 0 <= code <= 30:
        sr.fail(f"the lock band {ring['band']} does not hold {n / TREF / 1e9:.2f} GHz on the DAC's law (code {code})")
    band = ring["band"]
    vctl_lock = float(np.interp(code, np.arange(32), dac["law_v"]))
    sr.note(f"lock: band {band}, code {code:.3f}, vctl {vctl_lock * 1e3:.2f} mV; K {ring['k_per_code'] * 100:.4f} % a "
            "code at mid-code")

    # 2. the supply's paths to vctl and vfix; the ring decks
    cpu0 = child_cpu()
    levels = dac_levels(vdd, code)
    h = dac_ac(vdd, code)
    vc0, _, vf0 = levels[0.0]
    for dv in DVS:
        sr.note(f"DAC and bias at vdd {dv * 1e3:+.0f} mV: vctl {levels[dv][0] * 1e3:.3f} mV, ibd "
                f"{levels[dv][1] * 1e3:.2f} mV, vfix {levels[dv][2] * 1e3:.3f} mV")
    for b in ("bias", "dac"):
        sr.note(f"{'the bias cell' if b == 'bias' else 'the DAC'}'s supply alone at -+{DV * 1e3:.0f} mV: vctl "
                f"{levels[(b, -DV)][0] * 1e3:.3f} / {levels[(b, DV)][0] * 1e3:.3f} mV, vfix {levels[(b, -DV)][2] * 1e3:.3f}"
                f" / {levels[(b, DV)][2] * 1e3:.3f} mV")
    dvc = (levels[DV][0] - levels[-DV][0]) / (2 * DV)
    dvf = (levels[DV][2] - levels[-DV][2]) / (2 * DV)
    sr.note(f".ac from the supply: vctl {abs(h['hc_lo']):.4f} V/V at {F_LOW:g} Hz (op slope {dvc:.4f}), "
            f"{abs(h['hc_r']):.4f} at {F_RIPPLE / 1e6:g} MHz ({np.degrees(np.angle(h['hc_r'] / h['hc_lo'])):+.1f} deg); "
            f"vfix {abs(h['hf_lo']):.4f} (op slope {dvf:.4f}), {abs(h['hf_r']):.4f} "
            f"({np.degrees(np.angle(h['hf_r'] / h['hf_lo'])):+.1f} deg)")

    # the ring decks, 7 in place of 9: the centre and each path alone at its levels at vdd -+ DV (superposition;
    # no path by the difference of two decks, no +-10 mV decks)
    f_expect = n / TREF
    point = dict(v=vdd, vctl=vc0, vfix=vf0)
    decks = {("centre", 0.0): point}
    for dv in (-DV, DV):
        decks[("own", dv)] = dict(point, v=vdd + dv)
        decks[("vfix", dv)] = dict(point, vfix=levels[dv][2])
        decks[("vctl", dv)] = dict(point, vctl=levels[dv][0])
    (sr.folder() / "ripple_decks.json").write_text(json.dumps(dict(
        band=band, code=code, f_expect=f_expect, step=STEP, decks=[[k[0], k[1], d] for k, d in decks.items()]),
        indent=1))

    def one(key):
        d = decks[key]
        tag = f"ripple_{key[0]}_{'m' if key[1] < 0 else 'p'}{abs(key[1]) * 1e3:02.0f}mv"
        return key, ring_period(tag, ring_text(d["v"], band, d["vctl"], d["vfix"]), f_expect)

    with cf.ThreadPoolExecutor(2) as pool:
        job_check = pool.submit(check_run, vdd, band, levels, f_expect)
        results = dict(pool.map(one, list(decks)))
        check_p0, check_c, check_s, check_cycles, f_check = job_check.result()
    cpu["the supply's paths and the check"] = child_cpu() - cpu0
    per = {k: v[0] for k, v in results.items()}
    for (kind, dv), (p, spread) in sorted(results.items()):
        d = decks[(kind, dv)]
        sr.note(f"ring {kind:6s} at vdd {dv * 1e3:+.0f} mV (supply {d['v'] * 1e3:.1f}, vctl {d['vctl'] * 1e3:.3f}, "
                f"vfix {d['vfix'] * 1e3:.3f} mV): period {p * 1e12:.4f} ps ({1 / p / 1e9:.5f} GHz), single periods' "
                f"spread {spread * 1e12:.4f} ps")

    t0 = per[("centre", 0.0)]
    g, g_tot = path_slopes(per)
    g_own, g_vfix, g_vctl = g["own"], g["vfix"], g["vctl"]
    g_r = g_own + g_vfix * h["hf_r"] / h["hf_lo"] + g_vctl * h["hc_r"] / h["hc_lo"]
    sr.note(f"sensitivity (period, ps/mV): total {g_tot * 1e9:+.4f} (the sum of the paths), the ring's own "
            f"{g_own * 1e9:+.4f}, through vfix {g_vfix * 1e9:+.4f}, through vctl {g_vctl * 1e9:+.4f}; at "
            f"{F_RIPPLE / 1e6:g} MHz {abs(g_r) * 1e9:.4f} ps/mV ({np.degrees(np.angle(g_r / g_tot)):+.1f} deg)")
    check_amp = float(np.hypot(check_c[0], check_s[0]))
    lin_err = check_linearity(check_c, check_s)
    sr.note(f"check: {check_cycles} ring cycles at {f_check / 1e6:g} MHz ripple on the three paths at once, period "
            f"{check_p0 * 1e12:.3f} ps; modulation {check_amp * 1e12:.4f} ps peak (sin {check_s[0] * 1e12:+.4f}, cos "
            f"{check_c[0] * 1e12:+.4f}) against {g_tot * AMP * 1e12:+.4f} ps quasi-static (the paths' sum); second "
            f"harmonic sin {check_s[1] * 1e12:+.4f}, cos {check_c[1] * 1e12:+.4f} ps: the slope from vdd to "
            f"+{DV_LIN * 1e3:g} mV {lin_err:+.2f} % off the central one")
    # vfix's gain for the budget's vfix noise, at the lock code (the ring fit's probe, without its two runs)
    ring["kfix_per_v"] = vfix_gain(per, levels[-DV][2], levels[DV][2], t0)
    sr.note(f"vfix: the ring's frequency {ring['kfix_per_v']:.4f} a volt of vfix (relative)")
    blocks, share = block_paths(g, levels)
    pct = {b: -v / t0 * 0.1 * 100 for b, v in blocks.items()}
    sr.note(f"the blocks' paths (ps/mV; % of frequency a 100 mV): the ring and the mux {blocks['ring'] * 1e9:+.4f} "
            f"({pct['ring']:+.2f} %), the bias cell {blocks['bias'] * 1e9:+.4f} ({pct['bias']:+.2f} %: vfix and "
            f"{share['bias'] * 100:.1f} % of vctl's move), the DAC {blocks['dac'] * 1e9:+.4f} ({pct['dac']:+.2f} %: its "
            f"supply and thermometer lines, {share['dac'] * 100:.1f} % of vctl's move); the shares' sum "
            f"{(share['bias'] + share['dac']) * 100:.2f} %")

    # 3. open loop
    delta_open = open_loop_delta(abs(g_r), AMP, F_RIPPLE, n)
    free_dev, rl_dev = cycle_deviations(delta_open, n)
    sr.note(f"open loop: per-cycle error {delta_open * 1e12:.3f} ps peak; a free cycle {free_dev * 1e12:.3f} ps, "
            f"the realigned cycle {abs(rl_dev) * 1e12:.3f} ps")

    # 4. the loop (the model bench's first budget: its functions, the fitted K, the scaled gains)
    cpu0 = child_cpu()
    _, loop, gains, first = mb.first_budget(vdd, n, ring, dac, code, vctl_lock)
    cpu["the model's noise runs"] = child_cpu() - cpu0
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
    for b in ("ring", "bias", "dac"):
        sr.figure(f"sens_{b}_ps_per_mv", blocks[b] * 1e9)
        sr.figure(f"sens_{b}_pct_per_100mv", pct[b])
    sr.figure("vctl_share_bias", share["bias"])
    sr.figure("vctl_share_dac", share["dac"])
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
    # the part in phase with the supply against the paths' sum (1 if quasi-static); the quadrature apart (at ff,
    # where the paths cancel, it is larger than the in-phase part: a term of the supply's rate at 100 MHz)
    sr.figure("check_ratio", check_s[0] / (g_tot * AMP))
    sr.figure("check_quad_ps", check_c[0] * 1e12)

    # 6. the check on the model
    cpu0 = child_cpu()
    runs = model_check(vdd, n, temp, dac, ring, code, gains, abs(g_r) / (TREF / n) * AMP,
                       first["sigma_fm_cycle"] * 1e12, mb)
    cpu["the model check"] = child_cpu() - cpu0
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
    sr.note("CPU (s): " + ", ".join(f"{k} {v:.0f}" for k, v in cpu.items()) + f"; the bench {child_cpu():.0f}")
    sr.figure("bench_cpu_s", child_cpu())


if __name__ == "__main__":
    main()
