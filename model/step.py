"""The model's side of the phase-step comparison (Sasra specification, row model_match; review DR-9).

The transistor loop bench runs its step deck (preset near lock, released with a phase error, a settle window,
then a step in the timing of the detector's reference input and the response) and hands this module what it
measured, one entry a reference cycle k = 0, 1, ... after the logic's release: delta_ps (the ring's Nth edge
less the reference edge at the mux), integ_codes (the logic's integrator, read 1 ns after the k-th logic clock
rise) and early (the captured decision, read at the same time). The model takes the same start and the same
step at the bench's corner, fitted from fresh runs of the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(benches/spicerun.py), and returns the same arrays.

Sign of the step: step_ps > 0 is the detector's reference input later. The detector then says "early" while
the ring's Nth edge comes before the later reference, so the loop slows the ring (the integrator falls) until
the Nth edge comes step_ps later than before: delta's lock point moves by +step_ps, the integrator's by
-step_ps / (K Tref) codes, K the gain per code (relative frequency a code).

The gear: in the preset start (preset = 1) the logic takes the gear's gains from its alpha_acq and beta_acq
inputs for acq_cyc reference edges, the release edge being the first (rtl/seq.sv: acq_cyc - 1 edges in acquire
after the release edge), then the tracking gains; acq_cyc is 8 bits, so acq_cyc = 255 holds the gear for 255
edges, more than the step deck's 57 cycles. With no fine search no K is measured and gain_norm passes the
settings unscaled, so the bench hands the gear's settings already scaled by its K (logic.scale_gain).

Fits (the least block runs the step needs, model/fit.py's decks):
  dac       the static law (32 operating points), the two poles (.ac) and the one-shot (one edge on fast)
  ring      the lock band at the corner's temperature at three codes about the preset (a quadratic law in
            vctl: the gain per code where the loop runs); no band steps (no hop), no temperature law (none
            moves)
  detector  the core's offset and window (bisections over d's time after an early and a late decision)

The row's figure (step_err_pct), as the specification's limit states it: the largest gap of the integrator
trajectories, each from its value in the cycle before the step, over the `window` cycles from step_at, as a
share of the transistor's excursion over them (step_err_pct below).

A diagnostic beside it (gain_err_pct), over the same window:
  y[k] = I[k] + beta e[k] / 512         the filter's output, whose mean the modulator puts on the DAC at edge k
                                        (e = -1 after an early decision, +1 after a late one)
  x[k] = sum_n w[n] y[k - 1 - n]        the code the ring saw over the cycle that delta[k] closes: y through
                                        the DAC's two fitted poles (w: pole_kernel)
  delta[k] = c - G x[k]                 fitted by least squares over the window: G, the response's gain, ps of
                                        the ring's Nth edge a code (K Tref, the gain per code, as the loop sees it)
  e = 100 |G_model - G_transistor| / G_transistor
With the gear's gains the bang-bang loop answers the step with a limit cycle of about +-5 ps and a period
near 28 cycles, as large as the step itself: a comparison cycle by cycle (or of a smoothed response, or of
the two swings' ratio) measures that cycle's phase, which a 0.5 ps offset or a noise seed moves. The fit
takes each response through its own decisions, so the dither is its excitation, not its error. It was found
from model runs at each corner (the metrics tried and their figures: doc/failures, model-step-metric), where a
gap metric swung 14 to 49 % between noise seeds; the row keeps the specification's gap metric, and the gain
is printed beside it.
"""

import concurrent.futures as cf
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spicerun as sr  # noqa: E402
from model import deck, fit, logic  # noqa: E402

_spec = importlib.util.spec_from_file_location("sasra_model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

STEP_PS = 5.0               # the review's step (DR-9)
ACQ_CYC = 255               # the gear through the whole step deck (see above)
START_DELTA_PS = -12.0      # the transistor deck's release: the reference 12 ps after the ring's Nth edge
RING_SIGMA_PS = 0.6         # the ring's per-cycle random error: the architecture's allocation (Budgets)
DET_SIGMA_PS = float(np.hypot(bench.SIGMA_DET, bench.SIGMA_REF)) * 1e12   # the detector's and the reference leg's
                                                                        # allocations (the model bench's), one draw a cycle
DAC_SCALES = (1.3, 0.7)     # the comparison that must fail (review DR-9): the DAC's code step 30 % off
C_POLE = 200e-15            # the poles as R C with this C (as the model bench)
RING_CODES = (-2, 0, 2)     # the ring's fit codes about the preset's rounded code


# ---------------------------------------------------------------------------------------------- fits
def ring_at(vdd, n, temp, band, code, law):
    """The lock band's ring law at temp: three codes about the preset's rounded code (model/fit.py's ring
    deck, two decks at a time); the ring dict that ring_phase.va takes (the same law at 0 and 100 C)."""
    c0 = int(np.clip(round(code), -RING_CODES[0], 31 - RING_CODES[-1]))
    codes = [c0 + d for d in RING_CODES]
    guess = 0.85 * n / deck.TREF       # below the band's frequency at the lowest of the codes
    with cf.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(fit._ring_runs, f"step_ring_c{c:02d}", [(band, law[c], temp, None, guess)], vdd,
                            f"step fit: ring band {band} code {c} at {temp:g} C") for c in codes]
        freqs = np.array([job.result()[0] for job in jobs])
    vm = float(law[c0])
    x = np.array([law[c] for c in codes]) - vm
    c2, c1, c0f = np.polyfit(x, freqs, 2)
    sr.note(f"step fit ring: band {band} at {temp:g} C, codes {codes}: "
            + ", ".join(f"{f / 1e9:.5f}" for f in freqs) + " GHz")
    coef = [float(c0f), float(c1), float(c2)]
    step_v = (law[-1] - law[0]) / 31
    return dict(band=int(band), vm=vm, a=coef, b=coef, q_bow=0.0, rup=1.067, rdn=1.067, codes=codes,
                freqs=freqs.tolist(), k_per_code=float(c1 / c0f * step_v))


def fit_step(n, band, preload, vdd=None, temp=None):
    """The model's fits for the step at the bench's corner: {'dac', 'ring', 'detector', 'temp', 'cpu_s'}.
    preload: the integrator's start in LSB of 2^-9 code."""
    vdd = sr.vdd() if vdd is None else vdd
    temp = float(sr.env("temp")) if temp is None else temp
    cpu0 = bench.child_cpu()
    dac = fit.dac_fit(vdd)
    ring = ring_at(vdd, n, temp, band, preload / 2 ** logic.FRAC_BITS, np.array(dac["law_v"]))
    det = fit.detector_fit(vdd)
    out = dict(dac=dac, ring=ring, detector=det, temp=temp, cpu_s=bench.child_cpu() - cpu0)
    (sr.folder() / "step_fit.json").write_text(json.dumps(out, indent=1))
    sr.note(f"step fit: K {ring['k_per_code'] * 100:.4f} % a code, DAC step {dac['step_v'] * 1e3:.3f} mV, poles "
            f"{dac['poles_hz'][0] / 1e6:.2f} and {dac['poles_hz'][1] / 1e6:.2f} MHz, one-shot "
            f"{dac['oneshot_s'] * 1e9:.3f} ns, detector offset {det['offset_ps']:+.3f} ps window "
            f"{det['window_ps']:.3f} ps; {out['cpu_s']:.0f} s of CPU")
    return out


# ---------------------------------------------------------------------------------------------- the model run
def _law(dac, preset_code, dac_scale):
    """The DAC's static law with its code step scaled by dac_scale about the level at the preset code."""
    law = np.array(dac["law_v"])
    centre = float(np.interp(preset_code, np.arange(32), law))
    return centre + dac_scale * (law - centre)


def aligned_ring(ring, v_lock, n):
    """The ring law scaled by one factor so that it runs at N fref at vctl v_lock; returns (law, codes moved
    = the factor's log over the gain per code: how far the model's own lock code lay from the given one)."""
    x = v_lock - ring["vm"]
    f = ring["a"][0] + ring["a"][1] * x + ring["a"][2] * x * x
    factor = n / deck.TREF / f
    law = dict(ring, a=[c * factor for c in ring["a"]], b=[c * factor for c in ring["b"]])
    return law, float(np.log(factor) / ring["k_per_code"])


def model_step(fits, n, band, preload, gains, step_at, step_ps, cycles, *, acq_cyc=ACQ_CYC,
               start_delta_ps=START_DELTA_PS, dac_scale=1.0, offset_shift_ps=0.0, ring_sigma_ps=0.0,
               det_sigma_ps=0.0, seed=1, lock_code=None, lib=None, osdi=None, name="step_model"):
    """The model's response to the phase step, from the transistor deck's start.

    fits: fit_step's. preload: LSB of 2^-9 code. gains: {'alpha_trk', 'beta_trk', 'alpha_acq', 'beta_acq'}
    in LSB as the logic takes them (already scaled: the preset start measures no K). step_at: the first
    reference edge after release whose decision sees the step; step_ps its size (> 0: the detector's
    reference input later). cycles: reference cycles after release. start_delta_ps: delta at the first edge
    after release (the deck's phase error). dac_scale: the DAC's code step scaled about the preset code.
    offset_shift_ps: the detector's offset moved (a robustness case). ring_sigma_ps, det_sigma_ps, seed: the
    seeded noise (model/deck.py). lock_code: when given, the ring law is scaled to run at N fref there
    (aligned_ring). lib: the logic's d_cosim library (built here if None); osdi: ring_phase (built if None).

    Returns {'delta_ps', 'integ_codes', 'early', 'state'}: numpy arrays of `cycles` entries, read as the
    transistor bench reads its own (delta just before each reference edge, the rest 1 ns after it); 'cpu_s';
    'lock_moved_codes' (aligned_ring's, or None); 'plant' (the terms step_err_pct reads: the beta in use each
    cycle, the DAC's code before release, the fitted poles)."""
    folder = sr.folder()
    lib = lib or logic.build(folder / "logic_step")
    osdi = osdi or bench.osdi_build()
    code = preload / 2 ** logic.FRAC_BITS
    law = _law(fits["dac"], code, dac_scale)
    ring, moved = fits["ring"], None
    if lock_code is not None:
        ring, moved = aligned_ring(ring, float(np.interp(lock_code, np.arange(32), law)), n)
    poles = fits["dac"]["poles_hz"]
    # the DAC shows round(preload) while the logic is held (as the transistor deck's operating point)
    start_code = int(np.floor(code + 0.5))
    start_v = float(law[start_code])
    model_fit = dict(corner=sr.corner(), ring=ring, start_v=start_v,
                     dac=dict(law_v=law.tolist(), oneshot_s=fits["dac"]["oneshot_s"], c=C_POLE,
                              r1=1 / (2 * np.pi * poles[0] * C_POLE), r2=1 / (2 * np.pi * poles[1] * C_POLE)),
                     detector=dict(fits["detector"], offset_ps=fits["detector"]["offset_ps"] + offset_shift_ps))
    t_release = deck.T0 + 0.5 * deck.TREF
    first = deck.T0 + deck.TREF                      # the first reference edge after release (k = 0)
    t_step = first + (step_at - 0.5) * deck.TREF      # half a cycle before edge step_at
    lg = logic.instance(lib, n, t_release, preset=1, band=band, preload=preload, gains=gains, acq_cyc=acq_cyc)

    def text_of(k, err0):
        return deck.model_deck(model_fit, osdi, lg, n, fits["temp"], k, ring_sigma_ps=ring_sigma_ps,
                               det_sigma_ps=det_sigma_ps, seed=seed, lines_of=logic.MODEL_LINES, record=name,
                               observe=["integrator", "decision", "state"], det_step=(t_step, step_ps),
                               delta0_ps=err0)

    # the phase error at release: delta runs free from time 0 to the first edge after release (nothing that
    # it drives acts before then), so a first short run from delta = 0 gives the start that makes delta there
    # start_delta_ps (d_cosim's outputs, the band lines among them, read 0 until its first event: model-step-
    # start-phase in doc/failures)
    cpu = bench.run_model(name, text_of(1, 0.0))
    t, (err, *_rest) = sr.wrdata(folder / f"{name}.dat", 5)
    err0 = start_delta_ps - float(np.interp(first - deck.SAMPLE_BEFORE, t, err))
    cpu += bench.run_model(name, text_of(cycles + 1, err0))
    edges = first + deck.TREF * np.arange(cycles)
    t, (err, *_rest) = sr.wrdata(folder / f"{name}.dat", 5)
    if t[-1] < edges[-1]:
        sr.fail(f"model run {name} stopped at {t[-1] * 1e9:.1f} ns, before its last reference edge")
    events = sr.vcd(folder / f"{name}.vcd")
    at = edges + 1e-9
    return dict(delta_ps=np.interp(edges - deck.SAMPLE_BEFORE, t, err),
                integ_codes=bench.word(events, bench.lines("integrator"), at) / 2 ** logic.FRAC_BITS,
                early=bench.word(events, ["d_" + logic.MODEL_LINES["decision"]], at),
                state=bench.word(events, bench.lines("state"), at), cpu_s=cpu, lock_moved_codes=moved,
                plant=dict(beta_lsb=np.where(np.arange(cycles) < acq_cyc, gains["beta_acq"], gains["beta_trk"]),
                           start_code=start_code, poles_hz=list(poles)))


# ---------------------------------------------------------------------------------------------- the metric
def pole_kernel(poles_hz, cycles):
    """w[n], n = 0 .. cycles - 1: the mean over reference cycle n of the DAC's two poles' output (in cascade,
    as the model's R1 C1, buffer, R2 C2) when the code is 1 for cycle 0 alone and 0 otherwise. With
    a, b = 2 pi poles: s(t) = 1 - (b e^-at - a e^-bt) / (b - a), S(t) = its integral from 0, and
    w[0] = S(T) / T, w[n] = (S((n + 1) T) - 2 S(n T) + S((n - 1) T)) / T for n >= 1, that is
    w[n] = (b/a e^-anT (e^-aT - 2 + e^aT) - a/b e^-bnT (e^-bT - 2 + e^bT)) / ((b - a) T)."""
    a, b = 2 * np.pi * float(poles_hz[0]), 2 * np.pi * float(poles_hz[1])
    if abs(b - a) < 1e-6 * a:
        b = a * (1 + 1e-6)
    t_ref = deck.TREF
    n = np.arange(1, cycles)
    w = np.empty(cycles)
    w[0] = 1 - (b / a * (1 - np.exp(-a * t_ref)) - a / b * (1 - np.exp(-b * t_ref))) / ((b - a) * t_ref)
    w[1:] = (b / a * np.exp(-a * n * t_ref) * (np.exp(-a * t_ref) - 2 + np.exp(a * t_ref))
             - a / b * np.exp(-b * n * t_ref) * (np.exp(-b * t_ref) - 2 + np.exp(b * t_ref))) / ((b - a) * t_ref)
    return w


def code_seen(integ_codes, early, beta_lsb, start_code, poles_hz):
    """x[k]: the code that the ring saw over the cycle that delta[k] closes (edge k - 1 to edge k): the
    filter's output y = I + beta e / 512 (e = -1 after an early decision, +1 after a late one), whose mean
    the modulator puts on the DAC at each edge, through the two poles; before release the DAC held
    start_code. x[k] = start_code + sum_n w[n] (y[k - 1 - n] - start_code). beta_lsb: one value or one a cycle."""
    i = np.asarray(integ_codes, dtype=float)
    e = np.where(np.asarray(early) == 1, -1.0, 1.0)
    beta = np.broadcast_to(np.asarray(beta_lsb, dtype=float), i.shape) if np.ndim(beta_lsb) == 0 else \
        np.asarray(beta_lsb, dtype=float)[:len(i)]
    y = i + beta * e / 2 ** logic.FRAC_BITS - start_code
    w = pole_kernel(poles_hz, len(y))
    x = np.full(len(y), float(start_code))
    for k in range(1, len(y)):
        x[k] += float(np.dot(w[:k], y[k - 1::-1]))
    return x


def response_gain(response, plant, step_at, window):
    """G, the response's gain (ps of delta a code that the ring saw), by least squares over the window:
    (c, G) minimise sum_k (delta[k] - c + G x[k])^2, k = step_at .. step_at + window - 1, x = code_seen.
    response: {'delta_ps', 'integ_codes', 'early'}; plant: {'beta_lsb', 'start_code', 'poles_hz'}.
    Raises ValueError when the arrays are short, hold a value that is not a number, or show no gain."""
    d = np.asarray(response["delta_ps"], dtype=float)
    i = np.asarray(response["integ_codes"], dtype=float)
    e = np.asarray(response["early"])
    size = min(len(d), len(i), len(e))
    if step_at < 1 or window < 3 or step_at + window > size:
        raise ValueError(f"the response needs {window} cycles from the step at {step_at}, and one before it; there "
                         f"are {len(d)} of delta, {len(i)} of the integrator and {len(e)} decisions")
    if not (np.all(np.isfinite(d[:size])) and np.all(np.isfinite(i[:size]))):
        raise ValueError("the response holds a value that is not a number")
    if np.ndim(plant["beta_lsb"]) and len(plant["beta_lsb"]) < size:
        raise ValueError(f"the plant's beta covers {len(plant['beta_lsb'])} cycles of the response's {size}")
    x = code_seen(i[:size], e[:size], plant["beta_lsb"], plant["start_code"], plant["poles_hz"])
    k = slice(step_at, step_at + window)
    if np.std(x[k]) == 0:
        raise ValueError("the code that the ring saw does not move over the response: its gain can't be read")
    slope = np.polyfit(x[k], d[k], 1)[0]
    if not slope < 0:
        raise ValueError(f"the response shows no gain (delta rises {slope:.3g} ps a code that the ring saw)")
    return float(-slope)


def gain_err_pct(transistor, model, step_at, window):
    """A diagnostic beside the row's figure: 100 |G_model - G_transistor| / G_transistor, G = response_gain of each through the plant terms that
    the model carries (model['plant']: the logic's beta in use, the DAC's code before release, the fitted
    poles; the same for both). The first argument is the reference."""
    plant = model["plant"]
    g_ref = response_gain(transistor, plant, step_at, window)
    g = response_gain(model, plant, step_at, window)
    return float(100 * abs(g - g_ref) / g_ref)


def step_err_pct(transistor, model, step_at, window):
    """The row's figure (Sasra specification, model_match, as its limit states it: the largest gap of the
    integrator trajectories, as a share of the transistors' excursion). Each integrator is taken from its value
    in the last cycle before the step (k = step_at - 1) over that cycle and the `window` cycles from step_at:
        dI[k] = I[k] - I[step_at - 1]
        e = 100 max_k |dI_model[k] - dI_transistor[k]| / (max_k dI_transistor[k] - min_k dI_transistor[k])
    The first argument is the reference. Raises ValueError when the arrays are short, hold a value that is not a
    number, or the reference's integrator does not move."""
    a = np.asarray(transistor["integ_codes"], dtype=float)
    b = np.asarray(model["integ_codes"], dtype=float)
    if step_at < 1 or window < 1 or step_at + window > min(len(a), len(b)):
        raise ValueError(f"the trajectories need {window} cycles from the step at {step_at}, and one before it; "
                         f"there are {len(a)} and {len(b)}")
    k = slice(step_at - 1, step_at + window)
    da, db = a[k] - a[step_at - 1], b[k] - b[step_at - 1]
    if not (np.all(np.isfinite(da)) and np.all(np.isfinite(db))):
        raise ValueError("a trajectory holds a value that is not a number")
    excursion = float(da.max() - da.min())
    if excursion <= 0:
        raise ValueError("the reference's integrator does not move after the step: no excursion to compare with")
    return float(100 * np.max(np.abs(db - da)) / excursion)


def decision_lag(response, step_at, step_ps, max_lag=4):
    """The latency of the decisions: the lag L (cycles) and threshold h for which early[k] = [delta[k - L] <
    h + step_ps (k - L >= step_at)] holds on the most cycles; returns (L, the share of cycles it holds on, h).
    The model's is 1 (the detector decides on delta[k] at edge k, the logic captures it half a cycle later
    and it reads as early[k + 1]); a transistor deck indexed the same way should show the same."""
    d = np.asarray(response["delta_ps"], dtype=float)
    e = np.asarray(response["early"]).astype(int)
    best = (None, -1.0, None)
    for lag in range(0, max_lag + 1):
        k = np.arange(max(lag, 1), min(len(d) + lag, len(e)))
        moved = d[k - lag] - step_ps * (k - lag >= step_at)
        for h in np.concatenate([[moved.min() - 1], np.sort(moved) + 1e-9]):
            share = float(np.mean((moved < h).astype(int) == e[k]))
            if share > best[1]:
                best = (lag, share, float(h))
    return best


# ---------------------------------------------------------------------------------------------- the bench's call
def step_figures(transistor, n, band, preload, gains, step_at, step_ps, window, *, acq_cyc=ACQ_CYC,
                 lock_code=None, fits=None, lib=None):
    """The comparison as the transistor loop bench makes it at its corner, after its step deck.

    transistor: {'delta_ps', 'integ_codes', 'early'} of its deck, one entry a cycle after release (delta_ps[0]
    is the phase error it released with). n, band, preload (LSB), gains, acq_cyc: its operating point and the
    logic's settings as it gave them. lock_code: the code at which the bench found the ring at N fref
    (default preload / 512): the model's ring law is scaled by one factor to run at N fref there, and how far
    that moved the model's own lock code is a figure. Fits at the bench's corner unless fits are given.
    Three model runs (the fitted model, and its DAC step 1.3 and 0.7 times), two at a time.

    Returns the figures: step_err_pct (model against transistor, row model_match: the integrators' largest
    gap as a share of the transistor's excursion), step_err_dac13_pct and step_err_dac07_pct (the same between
    the fitted model and the one with its DAC step 30 % off: review DR-9's own row, step_err_dac_pct their
    smaller), the response-gain diagnostic step_gain_err_pct (and _dac13, _dac07), step_gain_transistor and step_gain_model (G, ps a code),
    model_lock_moved_codes, step_fit_cpu_s and step_model_cpu_s."""
    fits = fits or fit_step(n, band, preload)
    cycles = len(transistor["delta_ps"])
    lib = lib or logic.build(sr.folder() / "logic_step")
    osdi = bench.osdi_build()
    common = dict(acq_cyc=acq_cyc, start_delta_ps=float(transistor["delta_ps"][0]),
                  lock_code=preload / 2 ** logic.FRAC_BITS if lock_code is None else lock_code, lib=lib, osdi=osdi)
    scales = {"model": 1.0, "dac13": DAC_SCALES[0], "dac07": DAC_SCALES[1]}
    with cf.ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(model_step, fits, n, band, preload, gains, step_at, step_ps, cycles,
                                  dac_scale=scale, name=f"step_{name}", **common) for name, scale in scales.items()}
        runs = {name: job.result() for name, job in jobs.items()}
    model = runs["model"]
    out = {"step_err_pct": step_err_pct(transistor, model, step_at, window),
           "step_err_dac13_pct": step_err_pct(model, runs["dac13"], step_at, window),
           "step_err_dac07_pct": step_err_pct(model, runs["dac07"], step_at, window),
           "step_gain_err_pct": gain_err_pct(transistor, model, step_at, window),
           "step_gain_dac13_pct": gain_err_pct(model, runs["dac13"], step_at, window),
           "step_gain_dac07_pct": gain_err_pct(model, runs["dac07"], step_at, window),
           "step_gain_transistor": response_gain(transistor, model["plant"], step_at, window),
           "step_gain_model": response_gain(model, model["plant"], step_at, window),
           "model_lock_moved_codes": model["lock_moved_codes"],
           "decision_lag_transistor": decision_lag(transistor, step_at, step_ps)[0],
           "decision_lag_model": decision_lag(model, step_at, step_ps)[0],
           "decision_share_transistor": decision_lag(transistor, step_at, step_ps)[1],
           "step_fit_cpu_s": fits["cpu_s"],
           "step_model_cpu_s": sum(r["cpu_s"] for r in runs.values())}
    out["step_err_dac_pct"] = min(out["step_err_dac13_pct"], out["step_err_dac07_pct"])
    sr.note("step: model delta " + " ".join(f"{x:+.1f}" for x in model["delta_ps"]))
    sr.note("step: transistor delta " + " ".join(f"{x:+.1f}" for x in transistor["delta_ps"]))
    return out
