"""The model's side of the phase-step comparison (Sasra specification, row model_match; review DR-9, DR-19).

The transistor loop bench hands its step deck's per-cycle arrays (delta_ps, integ_codes, early; k = 0 the first
reference edge after the logic's release); the model, fitted at the bench's corner from its own block runs,
takes the same start, skew, gear switch and step, and step_figures returns the row's figures. The logic is built
with the run gear off (logic.RUN_OFF, as the loop bench's step deck): with it on, the floor rises above 20 % at
every corner. The scenario, the signs and the study behind the step and window: Phase-step study.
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

ACQ_CYC = 0                 # no gear after release: tracking from the release edge
GEAR_AT = 65                # the reference edge before which the tracking lines take the gear's settings
HOLD_FROM = 16              # the held window: edges HOLD_FROM to gear_at - 1 (the loop bench's)
START_DELTA_PS = -12.0      # delta at the first edge after release, unless the transistors' is given
RING_SIGMA_PS = 0.6         # the ring's per-cycle random error: the architecture's allocation (Budgets)
DET_SIGMA_PS = float(np.hypot(bench.SIGMA_DET, bench.SIGMA_REF)) * 1e12   # detector and reference leg (allocations)
SEED, FLOOR_SEED = 1, 2     # the row's model, and the floor's
DAC_SCALES = (1.3, 0.7)     # the comparison that must fail (review DR-9): the DAC's code step 30 % off
C_POLE = 200e-15            # the poles as R C with this C (as the model bench)
RING_CODES = (-2, 0, 2)     # the ring's fit codes about the preset's rounded code
PLOT_SIZE, PLOT_DPI = (6.4, 5.0), 80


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


def ring_freq(ring, v):
    """The ring law's frequency at vctl v (its corner's temperature)."""
    x = v - ring["vm"]
    return ring["a"][0] + ring["a"][1] * x + ring["a"][2] * x * x


def aligned_ring(ring, v_lock, n, delta_eq_ps=0.0):
    """The ring law scaled by one factor so that at vctl v_lock each realigned cycle ends delta_eq_ps late
    (f = N fref (1 - delta_eq / Tref)): with full realignment the closed loop settles where delta meets the
    detector's threshold, so delta_eq_ps = offset + skew puts the model's closed-loop equilibrium at v_lock.
    Returns (law, codes moved = the factor's log over the gain per code)."""
    f_eq = n / deck.TREF * (1 - delta_eq_ps * 1e-12 / deck.TREF)
    factor = f_eq / ring_freq(ring, v_lock)
    law = dict(ring, a=[c * factor for c in ring["a"]], b=[c * factor for c in ring["b"]])
    return law, float(np.log(factor) / ring["k_per_code"])


def open_lock_code(ring, law_v, n):
    """The code at which the ring law runs at N fref (the DAC's law linear between codes), or None."""
    f = np.array([ring_freq(ring, v) for v in law_v]) - n / deck.TREF
    k = np.nonzero(np.sign(f[:-1]) != np.sign(f[1:]))[0]
    if not len(k):
        return None
    k = int(k[0])
    return float(k + f[k] / (f[k] - f[k + 1]))


def detector_of(det, skew_ps=0.0, offset_shift_ps=0.0):
    """The detector as the deck takes it: its threshold moved by the skew (> 0: the reference input later), as a
    step of that size present from time 0 (model/deck.py's det_step starts from this offset)."""
    return dict(det, offset_ps=det["offset_ps"] + offset_shift_ps + skew_ps)


def step_times(step_at, gear_at):
    """(t_gear, t_step): half a cycle before edges gear_at and step_at (k = 0 the first edge after release)."""
    first = deck.T0 + deck.TREF
    return first + (gear_at - 0.5) * deck.TREF, first + (step_at - 0.5) * deck.TREF


def gear_switch(gains, t_gear):
    """The tracking lines take the gear's settings at t_gear (logic.instance's switch)."""
    return (t_gear, {"alpha_trk": gains["alpha_acq"], "beta_trk": gains["beta_acq"]})


def beta_in_use(gains, cycles, acq_cyc, gear_at):
    """The filter's beta each cycle: the gear's for acq_cyc edges, the tracking's, then the gear's from the edge
    after gear_at (gain_norm registers the switched lines at edge gear_at)."""
    k = np.arange(cycles)
    return np.where((k < acq_cyc) | (k > gear_at), gains["beta_acq"], gains["beta_trk"])


def model_step(fits, n, band, preload, gains, step_at, step_ps, cycles, *, gear_at=GEAR_AT, skew_ps=0.0,
               align_skew_ps=None, start_delta_ps=START_DELTA_PS, dac_scale=1.0, offset_shift_ps=0.0,
               ring_sigma_ps=0.0, det_sigma_ps=0.0, seed=SEED, lib=None, osdi=None, name="step_model"):
    """The model's response to the phase step, from the transistor deck's start.

    fits: fit_step's. preload: LSB of 2^-9 code. gains: {'alpha_trk', 'beta_trk', 'alpha_acq', 'beta_acq'} in LSB
    as the logic takes them (already scaled: the preset start measures no K), and optionally 'acq_cyc' (default
    ACQ_CYC). gear_at: the edge half a cycle after which the tracking lines carry the gear's settings (None: no
    switch). step_at: the first edge whose decision sees the step, step_ps its size, skew_ps the detector's skew
    from time 0 (both > 0: the detector's reference input later). cycles: reference cycles after release.
    The ring law is scaled (aligned_ring) so that the closed-loop equilibrium with the fitted offset and
    align_skew_ps (default skew_ps) lies at the preload. start_delta_ps: delta at the first edge after release.
    dac_scale: the DAC's code step scaled about the preset code. ring_sigma_ps, det_sigma_ps, seed: the seeded
    noise (model/deck.py). lib: the logic's d_cosim library, the run gear off (built so if None); osdi: ring_phase
    (built if None).

    Returns {'delta_ps', 'integ_codes', 'early', 'state'}: arrays of `cycles` entries, read as the transistor
    bench reads its own (delta just before each edge, the rest 1 ns after it); 'cpu_s'; 'lock_moved_codes'
    (aligned_ring's); 'open_lock_code' (where the aligned law runs at N fref); 'plant' (response_gain's terms)."""
    folder = sr.folder()
    lib = lib or logic.build(folder / "logic_step", logic.RUN_OFF)
    osdi = osdi or bench.osdi_build()
    acq_cyc = int(gains.get("acq_cyc", ACQ_CYC))
    code = preload / 2 ** logic.FRAC_BITS
    law = _law(fits["dac"], code, dac_scale)
    det = detector_of(fits["detector"], skew_ps, offset_shift_ps)
    align = skew_ps if align_skew_ps is None else align_skew_ps
    ring, moved = aligned_ring(fits["ring"], float(np.interp(code, np.arange(32), law)), n,
                               fits["detector"]["offset_ps"] + offset_shift_ps + align)
    poles = fits["dac"]["poles_hz"]
    # the DAC shows round(preload) while the logic is held (as the transistor deck's operating point)
    start_code = int(np.floor(code + 0.5))
    start_v = float(law[start_code])
    model_fit = dict(corner=sr.corner(), ring=ring, start_v=start_v,
                     dac=dict(law_v=law.tolist(), oneshot_s=fits["dac"]["oneshot_s"], c=C_POLE,
                              r1=1 / (2 * np.pi * poles[0] * C_POLE), r2=1 / (2 * np.pi * poles[1] * C_POLE)),
                     detector=det)
    t_release = deck.T0 + 0.5 * deck.TREF
    first = deck.T0 + deck.TREF                      # the first reference edge after release (k = 0)
    t_gear, t_step = step_times(step_at, GEAR_AT if gear_at is None else gear_at)
    switch = gear_switch(gains, t_gear) if gear_at is not None else None
    lg = logic.instance(lib, n, t_release, preset=1, band=band, preload=preload, gains=gains, acq_cyc=acq_cyc,
                        switch=switch)

    def text_of(k, err0):
        return deck.model_deck(model_fit, osdi, lg, n, fits["temp"], k, ring_sigma_ps=ring_sigma_ps,
                               det_sigma_ps=det_sigma_ps, seed=seed, lines_of=logic.MODEL_LINES, record=name,
                               observe=["integrator", "decision", "state"], det_step=(t_step, step_ps),
                               delta0_ps=err0)

    # the phase error at release: delta runs free from time 0 to the first edge after release (nothing that
    # it drives acts before then), so a first short run from delta = 0 gives the start that makes delta there
    # start_delta_ps (d_cosim's outputs read 0 until its first event)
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
                open_lock_code=open_lock_code(ring, law, n),
                plant=dict(beta_lsb=beta_in_use(gains, cycles, acq_cyc, cycles if gear_at is None else gear_at),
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


# ---------------------------------------------------------------------------------------------- the plot
def step_plot(transistor, model, gear_at, step_at, path, title=""):
    """step_response.png: integrator (codes) and delta (ps) per cycle, model against transistors, from release to
    the end, the gear switch and the step marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    for ax, key, unit in ((top, "integ_codes", "integrator (codes)"), (bottom, "delta_ps", "delta (ps)")):
        for run, label, style in ((transistor, "transistors", "-"), (model, "model", "--")):
            y = np.asarray(run[key], dtype=float)
            ax.step(np.arange(len(y)), y, style, where="post", label=label, lw=1.0)
        for k, text in ((gear_at, "gear"), (step_at, "step")):
            ax.axvline(k, color="0.5", lw=0.8, ls=":")
        ax.set_ylabel(unit)
        ax.grid(alpha=0.3)
    top.legend(loc="best", fontsize=8)
    top.set_title(title, fontsize=9)
    bottom.set_xlabel("reference cycle after release (dotted: gear switch, step)")
    fig.tight_layout()
    fig.savefig(path, dpi=PLOT_DPI)
    plt.close(fig)
    return path


# ---------------------------------------------------------------------------------------------- the bench's call
def held_offset_codes(response, preload, gear_at, hold_from=HOLD_FROM):
    """The integrator's mean over the held window (edges hold_from to gear_at - 1) less the preload, in codes."""
    i = np.asarray(response["integ_codes"], dtype=float)
    if not 0 <= hold_from < gear_at <= len(i):
        raise ValueError(f"a held window from edge {hold_from} to {gear_at} in {len(i)} cycles")
    return float(i[hold_from:gear_at].mean() - preload / 2 ** logic.FRAC_BITS)


def step_figures(transistor, n, band, preload, gains, step_at, step_ps, window, *, gear_at=GEAR_AT, skew_ps=0.0,
                 lock_code=None, fits=None, lib=None, hold_from=HOLD_FROM):
    """The comparison as the transistor loop bench makes it at its corner, after its step deck.

    transistor: {'delta_ps', 'integ_codes', 'early'} of its deck, one entry a cycle after release from k = 0
    (delta_ps[0], the phase error it released with, is the model's start). n, band, preload (LSB), gains: its
    operating point and the logic's settings as given (scaled; acq_cyc in gains, default 0). gear_at, step_at:
    the edges before which the gear's settings and the step come; step_ps the step measured in the deck, skew_ps
    its detector's skew (both > 0: the detector's reference input later); window: the compared cycles from
    step_at; hold_from: the held window's first edge (it ends at gear_at - 1). The model's ring law puts its closed-loop equilibrium (fitted offset plus skew) at the preload.
    lock_code: the bench's open-loop lock code, for the figure model_open_lock_gap_codes. Fits at the bench's
    corner unless fits are given; lib: the logic with the run gear off (built so if None). Four model runs, two at a time, with the architecture's noise: the model
    (seed 1), the floor (seed 2), the DAC step 1.3 and 0.7 times (seed 1).

    Returns the figures: step_err_pct (row model_match: the integrators' largest gap as a share of the
    transistors' excursion), step_floor_pct (the same, the model against itself with seed 2),
    step_err_dac13_pct, step_err_dac07_pct and step_err_dac_pct their smaller (review DR-9), the response-gain
    diagnostic step_gain_err_pct (and _dac13, _dac07, step_gain_transistor, step_gain_model in ps a code),
    model_hold_offset_codes (the model's held-window mean integrator less the preload), model_lock_moved_codes,
    model_open_lock_gap_codes, the decisions' lag, step_fit_cpu_s and step_model_cpu_s; and writes
    step_response.png in the run folder."""
    fits = fits or fit_step(n, band, preload)
    cycles = len(transistor["delta_ps"])
    if cycles < step_at + window:
        sr.fail(f"the transistors' arrays hold {cycles} cycles, fewer than the step at {step_at} and {window} more")
    lib = lib or logic.build(sr.folder() / "logic_step", logic.RUN_OFF)
    osdi = bench.osdi_build()
    common = dict(gear_at=gear_at, skew_ps=skew_ps, start_delta_ps=float(transistor["delta_ps"][0]), lib=lib,
                  osdi=osdi, ring_sigma_ps=RING_SIGMA_PS, det_sigma_ps=DET_SIGMA_PS)
    cases = {"model": dict(seed=SEED), "floor": dict(seed=FLOOR_SEED),
             "dac13": dict(seed=SEED, dac_scale=DAC_SCALES[0]), "dac07": dict(seed=SEED, dac_scale=DAC_SCALES[1])}
    with cf.ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(model_step, fits, n, band, preload, gains, step_at, step_ps, cycles,
                                  name=f"step_{name}", **case, **common) for name, case in cases.items()}
        runs = {name: job.result() for name, job in jobs.items()}
    model = runs["model"]
    out = {"step_err_pct": step_err_pct(transistor, model, step_at, window),
           "step_floor_pct": step_err_pct(model, runs["floor"], step_at, window),
           "step_err_dac13_pct": step_err_pct(model, runs["dac13"], step_at, window),
           "step_err_dac07_pct": step_err_pct(model, runs["dac07"], step_at, window),
           "step_gain_err_pct": gain_err_pct(transistor, model, step_at, window),
           "step_gain_dac13_pct": gain_err_pct(model, runs["dac13"], step_at, window),
           "step_gain_dac07_pct": gain_err_pct(model, runs["dac07"], step_at, window),
           "step_gain_transistor": response_gain(transistor, model["plant"], step_at, window),
           "step_gain_model": response_gain(model, model["plant"], step_at, window),
           "model_hold_offset_codes": held_offset_codes(model, preload, gear_at, hold_from),
           "model_lock_moved_codes": model["lock_moved_codes"],
           "decision_lag_transistor": decision_lag(transistor, step_at, step_ps)[0],
           "decision_lag_model": decision_lag(model, step_at, step_ps)[0],
           "decision_share_transistor": decision_lag(transistor, step_at, step_ps)[1],
           "step_fit_cpu_s": fits["cpu_s"],
           "step_model_cpu_s": sum(r["cpu_s"] for r in runs.values())}
    out["step_err_dac_pct"] = min(out["step_err_dac13_pct"], out["step_err_dac07_pct"])
    if lock_code is not None and model["open_lock_code"] is not None:
        out["model_open_lock_gap_codes"] = model["open_lock_code"] - float(lock_code)
    sr.note(f"step: the model's held-window integrator {out['model_hold_offset_codes']:+.4f} code from the preload "
            f"{preload / 2 ** logic.FRAC_BITS:.4f} (edges {hold_from} to {gear_at - 1}); its law scaled by "
            f"{out['model_lock_moved_codes']:+.3f} code to put its equilibrium (offset "
            f"{fits['detector']['offset_ps']:+.3f} ps, skew {skew_ps:+.3f} ps) there")
    sr.note("step: model delta " + " ".join(f"{x:+.1f}" for x in model["delta_ps"]))
    sr.note("step: model integrator " + " ".join(f"{x:.4f}" for x in model["integ_codes"]))
    sr.note("step: transistor delta " + " ".join(f"{x:+.1f}" for x in transistor["delta_ps"]))
    step_plot(transistor, model, gear_at, step_at, sr.folder() / "step_response.png",
              f"phase step {step_ps:+.1f} ps at {sr.corner()}, N = {n}: step_err {out['step_err_pct']:.1f} %, "
              f"floor {out['step_floor_pct']:.1f} %")
    return out
