#!/usr/bin/env python3
"""Sasra model bench: the phase-domain loop and the jitter budget, fitted at the bench's corner (Sasra
architecture, Model and budget; rows jitter, bandwidth and the project's model.rl_err_ps).

A command bench with every block in `cell`: it measures the blocks of its corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and reads no other bench's results. Steps, at one corner and one N (SIGNOFF_NDIV):
 1. Fits (model/fit.py): the DAC's static law, poles and one-shot; the ring's lock band, its gain per code and
    its band steps at 0 and 100 C; the detector's offset and window.
 2. Noise (model/noise.py): the ring's impulse sensitivity from charge kicks in one transient, .noise at the
    cycle's bias points, .noise of vctl and vfix.
 3. The model (model/deck.py, model/ring_phase.va through OpenVAF, the loop logic through d_cosim as
    model/logic.py hooks it up): preset a quarter code above the lock code, GEAR_CYCLES with the gear gains,
    then the tracking gains for HOLD_CYCLES; once with no noise (the long-run realigned-cycle peak), once
    with the ring's, the control lines' and the detector's noise from seeded sources (the detector's rms
    input, which sets the bang-bang gain).
 4. The budget (model/budget.py) at that bang-bang gain: closed-loop bandwidth and integrated jitter.

Figures:
  bw_mhz          closed-loop bandwidth (-3 dB of L/(1+L)) at the model's detector rms
  rj_ps           integrated random jitter, 10 kHz to 100 MHz, an estimate (budget.py's words)
  rl_err_ps       long-run realigned-cycle peak: max over the held cycles of |delta| (N-1)/N, noise-free run,
                  with the detector's fitted offset (not its 3-sigma mismatch offset: no mismatch runs here)
  model_s_per_cycle, transistor_est_s_per_cycle, speedup
                  seconds of one core a reference cycle: the model's (its two runs), and the transistor loop's
                  estimated from this bench's own ring runs by device count (the whole loop's MOS over the ring
                  deck's; every device costs the same at every point, kit notes), a benchmark figure; the loop
                  deck itself, with its bridges and logic, measured about 80 s (kit notes: 20 s a ns)
  and the fit: lock_band, lock_code, k_pct_per_code, k_ps_per_code, temp_shift_pct (0 to 100 C at the lock
  code), band_up_pct, band_dn_pct, dac_step_mv, pole1_mhz, pole2_mhz, oneshot_ns, det_offset_ps,
  det_window_ps, det_hyst_ps, delta_rms_ps (noisy run), sigma_budget_ps (budget's own detector rms),
  rj_<source>_ps for each source; temp_bow_pct (the ring at 50 C against the line between 0 and 100 C);
  temp_law_err_pct (a corner between 0 and 100 C: the temperature law against a run at the corner's own
  temperature); bench_cpu_s (the bench's ngspice and build processes).
Not printed, because the present logic can't make them: lock_us (no start-up sequencer or band search in it)
and ramp_err_ps, ramp_hops, ramp_lost (no drift tracking). They stand in signoff/pending.
Run cost: about 5 minutes of one core (3.3 minutes of wall time, two ngspice processes at a time) at typical,
N = 16; mostly the ring's fit runs. The bench's child CPU is said on standard error at the end.
"""

import concurrent.futures as cf
import json
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spicerun as sr  # noqa: E402
from model import budget, deck, fit, logic, noise  # noqa: E402

GEAR_CYCLES = 4              # the gear gains after release (as the transistor loop bench)
HOLD_CYCLES = 3000           # model cycles after release
SKIP_CYCLES = 200            # cycles dropped before the long-run figures (the preset's quarter code settles)
PRESET_OFFSET_CODES = 0.25   # as the transistor loop bench
SEED = 11                    # the noisy run's seed (fixed)
SIGMA_DET = 0.2e-12          # detector noise a decision: the architecture's allocation (Budgets), not measured
SIGMA_REF = 0.3e-12          # reference buffer and mux reference leg: the architecture's allocation, not measured


def child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def mos_count(names):
    """MOS devices in these subcircuits of the netlist under test."""
    text = open(sr.env("netlist")).read()
    total = 0
    for name in names:
        body = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
        if not body:
            sr.fail(f"no {name} subcircuit in the netlist")
        total += sum(1 for line in body.group(1).split("\n") if line[:1] in "Nn")
    return total


def osdi_build():
    folder = sr.folder()
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ring_phase.va"), "-o", str(folder / "ring_phase.osdi")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "ring_phase.osdi").exists():
        sr.fail(f"OpenVAF did not build the ring's integrator: {(done.stderr or done.stdout)[-300:]}")
    return folder / "ring_phase.osdi"


def run_model(name, text):
    path = sr.folder() / f"{name}.sp"
    path.write_text(text)
    log, err = path.with_suffix(".log"), path.with_suffix(".err")
    with open(log, "w") as out, open(err, "w") as errors:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=errors)
    found = [line for line in (log.read_text(errors="replace") + err.read_text(errors="replace")).split("\n")
             if sr.ERRORS.search(line)]
    if done.returncode != 0 or found:
        sr.fail(f"model run {name} failed ({(found or ['exit %d' % done.returncode])[0][:160]}); see {log}")


def deltas(name, cycles):
    """delta (ps) just before each reference edge after the first, and the logic's integrator (codes)."""
    t, (err, vctl, ref, bandv, temp) = sr.wrdata(sr.folder() / f"{name}.dat", 5)
    edges = deck.T0 + deck.TREF * np.arange(1, cycles + 1)
    if t[-1] < edges[-1]:
        sr.fail(f"model run {name} stopped at {t[-1] * 1e9:.1f} ns, before its last reference edge")
    d = np.interp(edges - deck.SAMPLE_BEFORE, t, err)
    events = sr.vcd(sr.folder() / f"{name}.vcd")
    word = 0
    for k, node in enumerate(f"d_{x}" for x in logic.MODEL_LINES["integrator"]):
        when, value = events[node]
        idx = np.searchsorted(when, edges + 1e-9, side="right") - 1
        if np.any(idx < 0) or np.any(value[idx] < 0):
            sr.fail(f"model run {name}: the logic's integrator is unknown at a sampled time")
        word = word + (value[idx].astype(int) << k)
    return d, word / 2 ** logic.FRAC_BITS


def main():
    n, vdd, temp = sr.ndiv(), sr.vdd(), float(sr.env("temp"))
    cpu0 = child_cpu()
    lib = logic.build(sr.folder() / "logic")
    osdi = osdi_build()

    # 1. fits
    dac = fit.dac_fit(vdd)
    cpu_ring0 = child_cpu()
    ring = fit.ring_fit(vdd, n, temp, dac)
    cpu_ring = child_cpu() - cpu_ring0
    det = fit.detector_fit(vdd)
    code = fit.lock_code(ring, dac, n, temp)
    if code is None or not logic.RAILS[0] / 512 <= code <= logic.RAILS[1] / 512:
        sr.fail(f"the lock band {ring['band']} does not hold {n * 0.25:.2f} GHz between the integrator's rails at "
                f"{temp:g} C (lock code {code})")
    vctl_lock = float(np.interp(code, np.arange(32), dac["law_v"]))
    sr.note(f"lock: band {ring['band']}, code {code:.3f}, vctl {vctl_lock * 1e3:.2f} mV")

    # 2. noise
    isf, waves, period = noise.isf(vdd, ring["band"], vctl_lock, dac["vfix"], deck.TREF / n)
    bias = noise.bias_points(vdd, ring["band"], vctl_lock, dac["vfix"], waves, period)
    fc, s_vctl, s_vfix = noise.controls(vdd, code)
    f = budget.freq_grid()
    white, flick = budget.ring_fm(isf, bias, f=f)
    sources = dict(f=f, ring_white=white, ring_flicker=flick,
                   vctl=ring["kv_per_v"] ** 2 * budget.interp_psd(f, fc, s_vctl),
                   vfix=ring["kfix_per_v"] ** 2 * budget.interp_psd(f, fc, s_vfix))
    k_code = ring["k_per_code"]
    loop = dict(alpha=logic.GAINS["alpha_trk"] / 512, beta=logic.GAINS["beta_trk"] / 512, k_code=k_code,
                poles=dac["poles_hz"])
    first = budget.evaluate(sources, loop, sigma_det=SIGMA_DET, sigma_ref=SIGMA_REF)
    sigma_fm = first["sigma_fm_cycle"]
    sr.note(f"budget: ring white S_w {white:.3e} /Hz; per-cycle rms of the FM sources above 10 kHz, open loop, "
            f"{sigma_fm * 1e12:.3f} ps; "
            f"self-consistent detector rms {first['sigma_delta'] * 1e12:.3f} ps")

    # 3. the model: noise-free and noisy runs side by side
    preload = int(round((code + PRESET_OFFSET_CODES) * 2 ** logic.FRAC_BITS))
    t_release = deck.T0 + 0.5 * deck.TREF
    lg = logic.instance(lib, ring["band"], n, preload, t_release, t_release + GEAR_CYCLES * deck.TREF)
    model_fit = dict(corner=sr.corner(), ring=ring, dac=dict(law_v=dac["law_v"], oneshot_s=dac["oneshot_s"],
                                                             c=200e-15, r1=1 / (2 * np.pi * dac["poles_hz"][0] * 200e-15),
                                                             r2=1 / (2 * np.pi * dac["poles_hz"][1] * 200e-15)),
                     detector=det, start_v=float(np.interp(preload / 512, np.arange(32), dac["law_v"])))
    (sr.folder() / "model_fit.json").write_text(json.dumps(model_fit, indent=1))
    cycles = HOLD_CYCLES + 1
    quiet = deck.model_deck(model_fit, osdi, lg, n, temp, cycles, lines_of=logic.MODEL_LINES, record="quiet")
    noisy = deck.model_deck(model_fit, osdi, lg, n, temp, cycles, ring_sigma_ps=sigma_fm * 1e12,
                            det_sigma_ps=float(np.hypot(SIGMA_DET, SIGMA_REF)) * 1e12, seed=SEED,
                            lines_of=logic.MODEL_LINES, record="noisy")
    cpu_m0 = child_cpu()
    with cf.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(run_model, "quiet", quiet), pool.submit(run_model, "noisy", noisy)]
        for job in jobs:
            job.result()
    cpu_model = child_cpu() - cpu_m0
    dq, iq = deltas("quiet", cycles)
    dn, inn = deltas("noisy", cycles)
    held = slice(SKIP_CYCLES, cycles)
    rl_err = float(np.max(np.abs(dq[held]))) * (n - 1) / n
    sigma_model = float(np.std(dn[held])) * 1e-12
    sr.note(f"model: quiet run delta {dq[held].min():+.2f} .. {dq[held].max():+.2f} ps (mean {dq[held].mean():+.3f}), "
            f"integrator {iq[held].min():.3f} .. {iq[held].max():.3f}; noisy run delta rms {sigma_model * 1e12:.3f} ps, "
            f"mean {dn[held].mean():+.3f} ps")

    # 4. the budget at the model's detector rms
    result = budget.evaluate(sources, loop, sigma_delta=sigma_model, sigma_det=SIGMA_DET, sigma_ref=SIGMA_REF)
    budget.plot(result, n / deck.TREF, sr.folder() / "phase_noise.png",
                f"Sasra output phase noise by source, {sr.corner()}, N = {n} (estimate)")

    # rates: the transistor loop from this bench's ring runs, by device count
    ring_mos = mos_count(["ring", "rmux", "bias"])
    loop_mos = mos_count(["refbuf", "bbpd", "ring", "rmux", "divider", "dac", "bias", "outbuf"])
    ring_ns = ring.pop("simulated_ns")
    tr_rate = cpu_ring / ring_ns / ring_mos * loop_mos * deck.TREF * 1e9
    model_rate = cpu_model / (2 * cycles)

    sr.figure("bw_mhz", result["bw"] / 1e6)
    sr.figure("rj_ps", result["rj"] * 1e12)
    sr.figure("rl_err_ps", rl_err)
    for name, value in result["rms"].items():
        sr.figure(f"rj_{name}_ps", value * 1e12)
    sr.figure("delta_rms_ps", sigma_model * 1e12)
    sr.figure("sigma_budget_ps", first["sigma_delta"] * 1e12)
    sr.figure("lock_band", ring["band"])
    sr.figure("lock_code", code)
    sr.figure("k_pct_per_code", k_code * 100)
    sr.figure("k_ps_per_code", k_code * deck.TREF * 1e12)
    t_lock = [ring["a"][0], ring["b"][0]]
    sr.figure("temp_shift_pct", (t_lock[1] / t_lock[0] - 1) * 100)   # 0 to 100 C at the lock band, mid-code
    sr.figure("band_up_pct", (ring["rup"] - 1) * 100)
    sr.figure("band_dn_pct", (ring["rdn"] - 1) * 100)
    sr.figure("dac_step_mv", dac["step_v"] * 1e3)
    sr.figure("pole1_mhz", dac["poles_hz"][0] / 1e6)
    sr.figure("pole2_mhz", dac["poles_hz"][1] / 1e6)
    sr.figure("oneshot_ns", dac["oneshot_s"] * 1e9)
    sr.figure("det_offset_ps", det["offset_ps"])
    sr.figure("det_window_ps", det["window_ps"])
    sr.figure("det_hyst_ps", det["hyst_ps"])
    sr.figure("model_s_per_cycle", model_rate)
    sr.figure("transistor_est_s_per_cycle", tr_rate)
    sr.figure("speedup", tr_rate / model_rate)
    sr.figure("temp_bow_pct", ring["q_bow"] * 100)
    if "temp_law_err_pct" in ring:
        sr.figure("temp_law_err_pct", ring["temp_law_err_pct"])
    sr.figure("bench_cpu_s", child_cpu() - cpu0)


if __name__ == "__main__":
    main()
