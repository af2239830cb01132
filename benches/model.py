#!/usr/bin/env python3
"""Model bench.

The phase-domain loop and the jitter budget, fitted at the bench's corner: rows jitter, bandwidth, lock_time,
the ramp rows and model_rl_peak. Method and figures: Sasra verification, Model bench.
"""

import concurrent.futures as cf
import json
import os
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
COLD_CYCLES = 3500           # the cold start's run after release: 14 us (the lock time's limit is 10 us)
FSTEP_AT = 3000              # the cold run's frequency step (review DR-28): the ring's law 1 % faster before this
FSTEP_PCT = 1.0              # edge after release, the rest of the run to follow it
FSTEP_RECENTRE_PS = 5.0      # recentred: |delta| within this for FSTEP_HOLD cycles
FSTEP_HOLD = 20
RAMP_START_CYCLES = 3000     # the ramp's start after release: the forced loss, searches, acquisition and lock
RAMP_CYCLES = 250000         # the ramp: 1 ms
RAMP_FORCE_CODES = 10        # the ramp's start at least this far from the lock code: more than the gear (16 LSB
                             # for 64 edges), the tracking alpha (3 LSB) and the run gear (16 LSB after 96
                             # one-sided decisions), unscaled, walk before the first loss window ends (5.6 codes)
RAMP_START_RAILS = (1.5, 29.5)   # the start's code is held this far inside the integrator's rails
RAMP_SPAN = RAMP_CYCLES * 4e-9
# what the ramp run records: the nodes and the logic's lines that ramp_figures reads, no more
RAMP_RECORD = ("err", "temp")
RAMP_OBSERVE = ["hop", "lock", "loss_count", "state", "band_code", "integrator"]
HOP_SETTLE_PS = 5.0          # a hop's settling: cycles until |delta| is first within this (at most HOP_SETTLE_SPAN)
HOP_SETTLE_SPAN = 4000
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


BEHIND = re.compile(r"is behind vtime:\s*XSPICE\s+(\S+)\s+Cosim\s+(\S+)")   # d_cosim's report of its time


def cosim_ahead(text):
    """d_cosim's reports in a run's log in which it stood past ngspice's accepted time (a step that it had run
    through, taken back); a report of the same time (d_cosim called twice at one accepted time) is not one.
    A report that can't be read counts as ahead."""
    reports = BEHIND.findall(text)
    if text.count("is behind vtime") != len(reports):
        return ["an unreadable d_cosim report"]
    return [f"XSPICE {a}, Cosim {b}" for a, b in reports if float(b) > float(a)]


AHEAD = {}                   # d_cosim's reports of a time past ngspice's accepted one, by run


def run_model(name, text):
    """One model deck in ngspice; returns the run's CPU seconds (its own, also when two run at once). d_cosim's
    reports that it stood past ngspice's accepted time (a step through the logic's clock edge, taken back:
    doc/failures, model-cosim-ahead) are counted in AHEAD and noted, not a failure: the logic's state holds
    (an input edge delivered again is no new edge), and a run with one gave the same figures."""
    path = sr.folder() / f"{name}.sp"
    path.write_text(text)
    log, err = path.with_suffix(".log"), path.with_suffix(".err")
    with open(log, "w") as out, open(err, "w") as errors:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=errors)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    whole = log.read_text(errors="replace") + err.read_text(errors="replace")
    found = [line for line in whole.split("\n") if sr.ERRORS.search(line)]
    if proc.returncode != 0 or found:
        sr.fail(f"model run {name} failed ({(found or ['exit %d' % proc.returncode])[0][:160]}); see {log}")
    AHEAD[name] = cosim_ahead(whole)
    if AHEAD[name]:
        sr.note(f"model run {name}: d_cosim stood past ngspice's accepted time {len(AHEAD[name])} times (first: "
                f"{AHEAD[name][0]})")
    return usage.ru_utime + usage.ru_stime


def points(name):
    """The accepted time points of a model run, as ngspice counts them (its `rusage accept` line in the log)."""
    found = re.findall(r"(?m)^Accepted timepoints = (\d+)", (sr.folder() / f"{name}.log").read_text(errors="replace"))
    if len(found) != 1:
        sr.fail(f"model run {name}: no single count of accepted time points in its log")
    return int(found[0])


def timed_runs(decks):
    """The decks, two at a time in the order given; {name: CPU seconds}."""
    with cf.ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(run_model, name, text) for name, text in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


def first_budget(vdd, n, ring, dac, code, vctl_lock):
    """The jitter budget's first pass at the lock point (band ring["band"], fine code `code`, vctl_lock on the
    DAC's law): the ISF and bias points of the ring's and the mux's nodes, the control lines' .noise, the
    frequency-modulating sources, the tracking loop at the fitted gain per code, and budget.evaluate's
    self-consistent detector rms with the detector's and the reference's allocations; notes the nodes counted,
    each with its share. Returns (sources, loop, gains, first)."""
    isf, waves, period = noise.isf(vdd, ring["band"], vctl_lock, dac["vfix"], deck.TREF / n)
    bias = noise.bias_points(vdd, ring["band"], vctl_lock, dac["vfix"], waves, period, isf)
    fc, s_vctl, s_vfix = noise.controls(vdd, code)
    f = budget.freq_grid()
    nodes = budget.node_fm(isf, bias, noise.KINDS, f)
    white, flick = budget.source_fm(nodes, noise.KINDS, "ring")
    mux_white, mux_flick = budget.source_fm(nodes, noise.KINDS, "mux")
    sources = dict(f=f, ring_white=white, ring_flicker=flick, mux_white=mux_white, mux_flicker=mux_flick,
                   nodes=nodes, vctl=ring["kv_per_v"] ** 2 * budget.interp_psd(f, fc, s_vctl),
                   vfix=ring["kfix_per_v"] ** 2 * budget.interp_psd(f, fc, s_vfix))
    k_code = ring["k_per_code"]
    gains = logic.scaled_gains(k_code)          # the preset start's gains (gain_norm's law at the fitted K)
    loop = dict(alpha=gains["alpha_trk"] / 512, beta=gains["beta_trk"] / 512, k_code=k_code, poles=dac["poles_hz"])
    first = budget.evaluate(sources, loop, sigma_det=SIGMA_DET, sigma_ref=SIGMA_REF)
    for node, copies, source in noise.KINDS:
        sr.note(f"budget counts {', '.join(copies)} (term {source}, as {node}): white S_w {nodes[node][0]:.3e} /Hz, "
                f"{first['nodes'][node] * 1e12:.3f} ps rms together (first pass)")
    sr.note("budget: the images' share of each FM term (first pass, rms): " + ", ".join(
        f"{name} {first['rms_images'][name] * 1e12:.3f} of {first['rms'][name] * 1e12:.3f} ps"
        for name in first["rms_images"]))
    return sources, loop, gains, first


DAC_KEYS = ("law_t", "law_v_t", "step_codes", "step_dir", "step_mid_s", "step_residue_code")   # passed as fitted


def model_fit_of(ring, dac, det):
    """The model's fit (model/deck.py's dict) from the block fits: the DAC's poles (fitted on the ring's vctl
    load) as R C with 200 fF; its laws at 0 C, the corner's temperature and 100 C, and its measured code steps
    with fast, as dac_fit gives them."""
    c = 200e-15
    return dict(corner=sr.corner(), ring=ring,
                dac=dict(law_v=dac["law_v"], oneshot_s=dac["oneshot_s"], c=c, r1=1 / (2 * np.pi * dac["poles_hz"][0] * c),
                         r2=1 / (2 * np.pi * dac["poles_hz"][1] * c), **{k: dac[k] for k in DAC_KEYS if k in dac}),
                detector=det)


def start_fit(model_fit, dac, code, temp=None):
    """The model's fit with the DAC's poles started at the level of this code (by the law at temp: the corner's
    when None)."""
    law = dac["law_v"] if temp is None else fit.law_at(dac, temp)
    return dict(model_fit, start_v=float(np.interp(code, np.arange(32), law)))


def dac_step_check(osdi, model_fit, n, temp):
    """The deck's own DAC given the DAC block's code steps with fast (dac_fit's step_codes, at the corner's
    temperature, the lines stepping right after an edge): vctl's midpoint after the lines and its residue
    deck.RESIDUE_AFTER after them (codes past the landing level), against the block's. Figures
    dac_mid_<fall|rise>_ps and dac_residue_<fall|rise>_code, model and circuit (_circuit)."""
    d = model_fit["dac"]
    if "step_codes" not in d:
        sr.note("the DAC fit has no code steps with fast: the model's one-shot is not shaped, nothing to check")
        return {}
    law = np.array(d["law_v"])
    at = deck.T0 + 2 * deck.TREF + deck.TICK
    t_lines = at + deck.EDGE                      # the stand-in's bridges
    band = model_fit["ring"]["band"]
    out = {}
    for (a, b), mid_c, res_c in zip(d["step_codes"], d["step_mid_s"], d["step_residue_code"]):
        name = f"dac_step_{a:02d}_{b:02d}"
        lines = deck.stand_in(logic.MODEL_LINES, dict(band=band, code=a), dict(band=band, code=b, fast=1), at)
        run_model(name, deck.model_deck(dict(model_fit, start_v=float(law[a])), osdi, lines, n, temp, 5,
                                        lines_of=logic.MODEL_LINES, record=name, observe=["fast"],
                                        vectors=("vctl",), interp=False))
        t, (v,) = sr.wrdata(sr.folder() / f"{name}.dat", 1)
        sign = 1.0 if law[b] > law[a] else -1.0
        after = t > t_lines
        cross = sr.crossings(t[after], v[after], 0.5 * (law[a] + law[b]), rising=sign > 0)
        if not len(cross):
            sr.fail(f"{name}: the model's vctl never crosses the step's midpoint")
        mid = float(cross[0] - t_lines)
        residue = sign * (float(np.interp(t_lines + deck.RESIDUE_AFTER, t, v)) - law[b]) / (abs(law[b] - law[a]) / abs(b - a))
        tag = "rise" if sign > 0 else "fall"
        out.update({f"dac_mid_{tag}_ps": mid * 1e12, f"dac_mid_{tag}_circuit_ps": mid_c * 1e12,
                    f"dac_residue_{tag}_code": residue, f"dac_residue_{tag}_circuit_code": res_c})
        sr.note(f"DAC step {a} -> {b} with fast: midpoint {mid * 1e12:.0f} ps after the lines (circuit "
                f"{mid_c * 1e12:.0f} ps), {residue:+.3f} code past the landing level {deck.RESIDUE_AFTER * 1e9:.0f} "
                f"ns after them (circuit {res_c:+.3f})")
    return out


def preset_deck(lib, osdi, model_fit, dac, n, temp, code, gains, record, ring_sigma_ps=0.0, det_sigma_ps=0.0):
    """The preset start (as the transistor loop bench): band b0, a quarter code above the lock code, the gear's
    gains for GEAR_CYCLES edges, gains normalised by the fitted K; HOLD_CYCLES after release."""
    preload = int(round((code + PRESET_OFFSET_CODES) * 2 ** logic.FRAC_BITS))
    t_release = deck.T0 + 0.5 * deck.TREF
    lg = logic.instance(lib, n, t_release, preset=1, band=model_fit["ring"]["band"], preload=preload, gains=gains,
                        acq_cyc=GEAR_CYCLES)
    return deck.model_deck(start_fit(model_fit, dac, preload / 2 ** logic.FRAC_BITS), osdi, lg, n, temp,
                           HOLD_CYCLES + 1, ring_sigma_ps=ring_sigma_ps, det_sigma_ps=det_sigma_ps,
                           seed=SEED, lines_of=logic.MODEL_LINES, record=record)


def fstep_bands(ring, pct=FSTEP_PCT):
    """The ring's law shifts, in bands, that make it pct faster at and above the fit's band (by rup) and below
    it (by rdn)."""
    return float(np.log(1 + pct / 100) / np.log(ring["rup"])), float(np.log(1 + pct / 100) / np.log(ring["rdn"]))


def cold_deck(lib, osdi, model_fit, dac, n, temp):
    """The cold start at the corner's temperature: preset = 0, the logic's own windows (the wrapper's defaults)
    and gear length, the settings unscaled (the fine search's K scales them); COLD_CYCLES after release. Half a
    cycle before edge FSTEP_AT after release (after lock) the ring's law steps FSTEP_PCT faster (its shift in
    bands by the fit's ratio above its band: cold_figures checks the band it locked in)."""
    t_release = deck.T0 + 0.5 * deck.TREF
    lg = logic.instance(lib, n, t_release, preset=0)
    t_step = t_release + (FSTEP_AT - 1) * deck.TREF     # half a cycle before edge FSTEP_AT
    return deck.model_deck(start_fit(model_fit, dac, logic.MID), osdi, lg, n, temp, COLD_CYCLES,
                           lines_of=logic.MODEL_LINES, record="cold",
                           ring_shift=(t_step, fstep_bands(model_fit["ring"])[0]))


def fstep_figures(n, ring, band, events, t_release):
    """The frequency step in the cold run (FSTEP_PCT at edge FSTEP_AT after release): fstep_peak_ps the largest
    realigned-cycle error |delta| (N-1)/N from that edge on, fstep_recentre_cycles the cycles from it until
    |delta| stays within FSTEP_RECENTRE_PS for FSTEP_HOLD cycles (not printed if never), fstep_lost the falls of
    the lock bit from it, fstep_run_gear_edges the edges at which the integrator moved by more than the tracking
    alpha (the run gear: steps of more than 4 LSB, less than a hop's load), fstep_pct the step as the ring took it
    in the band it locked in."""
    edges = t_release + deck.TREF * (np.arange(1, COLD_CYCLES) - 0.5)
    t, (err, *_rest) = sr.wrdata(sr.folder() / "cold.dat", 5)
    d = np.interp(edges - deck.SAMPLE_BEFORE, t, err)
    k0 = FSTEP_AT - 1
    after = np.abs(d[k0:])
    small = after <= FSTEP_RECENTRE_PS
    rec = next((j for j in range(len(small) - FSTEP_HOLD) if small[j:j + FSTEP_HOLD].all()), None)
    when, bits = events["d_" + logic.MODEL_LINES["lock"]]
    falls = when[1:][(bits[1:] == 0) & (bits[:-1] == 1)]
    integ = word(events, lines("integrator"), edges + 1e-9)
    moved = np.abs(np.diff(integ[k0 - 1:]))
    shift = fstep_bands(ring)[0]
    ratio = ring["rup"] ** shift if band >= ring["band"] else ring["rdn"] ** shift
    out = {"fstep_peak_ps": float(after.max()) * (n - 1) / n,
           "fstep_lost": int(np.sum(falls >= edges[k0] - deck.TREF)),
           "fstep_run_gear_edges": int(np.sum((moved > 4) & (moved < 256))),
           "fstep_pct": (ratio - 1) * 100}
    if rec is not None:
        out["fstep_recentre_cycles"] = rec
    sr.note(f"frequency step: the ring {FSTEP_PCT:g} % faster before edge {FSTEP_AT} after release: delta over the "
            "first 12 cycles " + " ".join(f"{x:+.1f}" for x in d[k0:k0 + 12]) + "; 20, 40, 80, 160 cycles after: "
            + " ".join(f"{d[min(k0 + j, len(d) - 1)]:+.1f}" for j in (20, 40, 80, 160))
            + f"; recentred (|delta| within {FSTEP_RECENTRE_PS:g} ps for {FSTEP_HOLD} cycles) "
            + (f"{rec} cycles after" if rec is not None else "never"))
    return out


def cold_figures(n, ring):
    """lock_us: from the end of reset to the logic's lock bit; the band, code and state it locked with; and the
    frequency step's figures (fstep_figures)."""
    t_release = deck.T0 + 0.5 * deck.TREF
    events = sr.vcd(sr.folder() / "cold.vcd")
    up = rises(events, "d_" + logic.MODEL_LINES["lock"], t_release)
    t_end = deck.T0 + COLD_CYCLES * deck.TREF
    state = word(events, lines("state"), np.array([t_release + k * deck.TREF for k in range(1, COLD_CYCLES)]))
    changes = [(k + 1, int(v)) for k, v in enumerate(state) if k == 0 or v != state[k - 1]]
    sr.note("cold start: state changes (cycle after release, state): " + ", ".join(f"{k}:{v}" for k, v in changes[:40]))
    out = {}
    if len(up) == 0:
        sr.note(f"cold start: no lock within {COLD_CYCLES} cycles ({(t_end - t_release) * 1e6:.1f} us): lock_us "
                "not measured")
        return out
    t_lock = float(up[0])
    at = np.array([t_lock + 1e-9])
    band = int(word(events, lines("band_code"), at)[0])
    code = float(word(events, lines("integrator"), at)[0]) / 2 ** logic.FRAC_BITS
    loss = int(word(events, lines("loss_count"), at)[0])
    sr.note(f"cold start: lock at {(t_lock - t_release) * 1e6:.3f} us after reset's end, band {band}, integrator "
            f"{code:.3f}, loss count {loss}")
    out["lock_us"] = (t_lock - t_release) * 1e6
    out["lock_cycles"] = (t_lock - t_release) / deck.TREF
    out["cold_band"] = band
    out["cold_code"] = code
    out["cold_losses"] = loss
    if out["lock_cycles"] < FSTEP_AT - 100:
        out.update(fstep_figures(n, ring, band, events, t_release))
    else:
        sr.note(f"frequency step: lock came later than {FSTEP_AT - 100} cycles: not measured")
    return out


def band_codes(ring, dac, n, temp):
    """The lock code of every band at temp by the fitted law (None where N fref is not between codes 0 and 31)."""
    out = {}
    for b in range(16):
        db = b - ring["band"]
        r = ring["rup"] ** db if db >= 0 else ring["rdn"] ** db
        out[b] = fit.lock_code(dict(ring, a=[c * r for c in ring["a"]], b=[c * r for c in ring["b"]]), dac, n, temp)
    return out


def ramp_start(ring, dac, n):
    """The ramp's start (Sasra specification: started with the integrator near the rail the drift drives it
    toward). The drift's direction is the sign of the ring's shift from 0 to 100 C at the lock band (slower when
    hot: up). The band is the one whose lock code at 0 C is nearest that rail's hop threshold from inside (the
    code the loop holds there at 0 C, by the fitted law), among the bands that have a band to hop to: every band
    but the top one for an upward drift, every band but band 0 for a downward one. The preset's code (start) is
    mid-code, or RAMP_FORCE_CODES from the lock code away from the drift's rail where mid-code is nearer than
    that: the forced loss of lock needs a start that the gear and the first loss window do not walk to lock."""
    up = ring["b"][0] < ring["a"][0]
    codes = band_codes(ring, dac, n, 0.0)
    lo, hi = logic.THRESHOLDS
    inside = {b: c for b, c in codes.items()
              if c is not None and lo + 0.5 <= c <= hi - 0.5 and (b < 15 if up else b > 0)}
    if not inside:
        sr.fail(f"no band holds {n * 0.25:.2f} GHz at 0 C inside the hop thresholds by the fitted law: {codes}")
    band = max(inside, key=lambda b: inside[b]) if up else min(inside, key=lambda b: inside[b])
    code = inside[band]
    start = float(logic.MID)
    if abs(code - start) < RAMP_FORCE_CODES:
        start = code - RAMP_FORCE_CODES if up else code + RAMP_FORCE_CODES
        start = min(max(start, RAMP_START_RAILS[0]), RAMP_START_RAILS[1])
    sr.note(f"ramp: the drift drives the integrator {'up' if up else 'down'}; lock codes at 0 C by band: "
            + ", ".join(f"{b}: {c:.2f}" for b, c in codes.items() if c is not None)
            + f"; start in band {band} (lock code {code:.2f}) at code {start:.2f}")
    return dict(band=band, code=code, up=up, start=start)


def ramp_deck(lib, osdi, model_fit, dac, n, case):
    """The thermal ramp: 0 C, the preset start in the chosen band at the chosen code, so far from its lock code that
    the logic's loss detection fires (a forced loss of lock) and the logic goes to its fine search in that band
    (Sasra architecture, Operating sequence, step 7), measures K and the hop steps, acquires at the code near
    the rail, locks and tracks; RAMP_START_CYCLES after release the junction ramps 0 to 100 C over RAMP_SPAN
    (the fitted temperature law). The settings pass unscaled (the fine search's K scales them)."""
    t_release = deck.T0 + 0.5 * deck.TREF
    preload = int(round(case["start"] * 2 ** logic.FRAC_BITS))
    lg = logic.instance(lib, n, t_release, preset=1, band=case["band"], preload=preload,
                        gains=logic.SETTINGS, acq_cyc=logic.ACQ_CYC_COLD)
    t0 = deck.T0 + RAMP_START_CYCLES * deck.TREF
    pwl = [(0.0, 0.0), (t0, 0.0), (t0 + RAMP_SPAN, 100.0)]
    return deck.model_deck(start_fit(model_fit, dac, case["start"], 0.0), osdi, lg, n, 0.0,
                           RAMP_START_CYCLES + RAMP_CYCLES, lines_of=logic.MODEL_LINES, temp_pwl=pwl,
                           record="ramp", vectors=RAMP_RECORD, observe=RAMP_OBSERVE)


def ramp_figures(n, case):
    """Over the ramp (RAMP_START_CYCLES to the end): the largest realigned-cycle error |delta| (N-1)/N, the band
    hops (rises of the logic's hop line) and the losses of lock (falls of the lock bit, and 1 if the lock bit is
    not set when the ramp starts)."""
    cycles = RAMP_START_CYCLES + RAMP_CYCLES
    t, (err, temp) = sr.wrdata(sr.folder() / "ramp.dat", len(RAMP_RECORD))
    edges = deck.T0 + deck.TREF * np.arange(1, cycles + 1)
    if t[-1] < edges[-1] - deck.SAMPLE_BEFORE:
        sr.fail(f"the ramp run stopped at {t[-1] * 1e6:.3f} us, before its last reference edge")
    d = np.interp(edges - deck.SAMPLE_BEFORE, t, err)
    tc = np.interp(edges - deck.SAMPLE_BEFORE, t, temp)
    events = sr.vcd(sr.folder() / "ramp.vcd")
    t0 = deck.T0 + RAMP_START_CYCLES * deck.TREF
    at0 = np.array([t0])
    locked0 = int(word(events, ["d_" + logic.MODEL_LINES["lock"]], at0)[0])
    state0 = int(word(events, lines("state"), at0)[0])
    band0 = int(word(events, lines("band_code"), at0)[0])
    code0 = float(word(events, lines("integrator"), at0)[0]) / 2 ** logic.FRAC_BITS
    loss0 = int(word(events, lines("loss_count"), at0)[0])
    loss_end = int(word(events, lines("loss_count"), np.array([edges[-1]]))[0])
    band_end = int(word(events, lines("band_code"), np.array([edges[-1]]))[0])
    hops = rises(events, "d_" + logic.MODEL_LINES["hop"], t0)
    when, bits = events["d_" + logic.MODEL_LINES["lock"]]
    falls = when[1:][(bits[1:] == 0) & (bits[:-1] == 1)]
    falls = falls[falls >= t0]
    ramp = edges >= t0
    peak = float(np.max(np.abs(d[ramp])))
    k_peak = int(np.argmax(np.abs(d) * ramp))
    sr.note(f"ramp: at its start (0 C, {RAMP_START_CYCLES} cycles after release) lock {locked0}, state {state0}, "
            f"band {band0}, integrator {code0:.3f} codes (hop thresholds {logic.THRESHOLDS}), loss count {loss0} "
            f"(the forced loss); at its end band {band_end}, loss count {loss_end}, {tc[-1]:.2f} C")
    sr.note(f"ramp: {len(hops)} hops at " + ", ".join(f"{(h - t0) * 1e6:.2f} us ({np.interp(h, edges, tc):.1f} C)"
                                                    for h in hops[:12])
            + f"; largest |delta| {peak:.2f} ps at {(edges[k_peak] - t0) * 1e6:.3f} us ({tc[k_peak]:.1f} C)")
    settle = []
    # a hop's lines step just after its edge (eprvcd's 1 ps grid can put that a hair before): k, the edge that
    # closes the hop's cycle, is the first a quarter cycle after the hop line's rise
    for h in hops:
        k = int(np.searchsorted(edges, h + deck.TREF / 4))
        window = slice(max(k - 2, 0), min(k + 8, cycles))
        after = np.abs(d[k:min(k + HOP_SETTLE_SPAN, cycles)])
        small = np.nonzero(after <= HOP_SETTLE_PS)[0]
        settle.append(int(small[0]) if len(small) else HOP_SETTLE_SPAN)
        sr.note(f"ramp: hop at {(h - t0) * 1e6:.3f} us: delta over the cycles from 2 before to 8 after: "
                + " ".join(f"{x:+.1f}" for x in d[window]) + "; 50, 100, 200, 400 cycles after: "
                + " ".join(f"{d[min(k + j, cycles - 1)]:+.1f}" for j in (50, 100, 200, 400))
                + f"; |delta| first within {HOP_SETTLE_PS:g} ps {settle[-1]} cycles after")
    out = {"ramp_err_ps": peak * (n - 1) / n, "ramp_hops": len(hops),
           "ramp_lost": len(falls) + (0 if locked0 else 1),
           "ramp_loss_count": loss_end - loss0, "ramp_start_code": code0, "ramp_start_band": band0}
    if len(hops):
        k = np.searchsorted(edges, hops + deck.TREF / 4)
        hop_err = max(float(np.max(np.abs(d[max(j - 1, 0):min(j + 8, cycles)]))) for j in k)
        out["ramp_hop_err_ps"] = hop_err * (n - 1) / n
        out["ramp_hop_settle_cycles"] = max(settle)
    return out


def word(events, nodes, times):
    """The value of the digital word on nodes (bit 0 first) at each of times (fails on an unknown bit)."""
    value = np.zeros(len(times), dtype=np.int64)
    for k, node in enumerate(nodes):
        when, bits = events[node]
        idx = np.searchsorted(when, times, side="right") - 1
        if np.any(idx < 0) or np.any(bits[idx] < 0):
            sr.fail(f"the logic's line {node} is unknown at a sampled time")
        value += bits[idx].astype(np.int64) << k
    return value


def rises(events, node, t_from=0.0, t_to=np.inf):
    """The times at which a digital line rises (0 to 1) within [t_from, t_to)."""
    when, bits = events[node]
    up = when[1:][(bits[1:] == 1) & (bits[:-1] != 1)]
    if len(bits) and bits[0] == 1:
        up = np.concatenate([[when[0]], up])
    return up[(up >= t_from) & (up < t_to)]


def lines(key):
    return [f"d_{x}" for x in logic.MODEL_LINES[key]]


def deltas(name, cycles):
    """delta (ps) just before each reference edge after the first, and the logic's integrator (codes)."""
    t, (err, vctl, ref, bandv, temp) = sr.wrdata(sr.folder() / f"{name}.dat", 5)
    edges = deck.T0 + deck.TREF * np.arange(1, cycles + 1)
    if t[-1] < edges[-1]:
        sr.fail(f"model run {name} stopped at {t[-1] * 1e9:.1f} ns, before its last reference edge")
    d = np.interp(edges - deck.SAMPLE_BEFORE, t, err)
    events = sr.vcd(sr.folder() / f"{name}.vcd")
    return d, word(events, lines("integrator"), edges + 1e-9) / 2 ** logic.FRAC_BITS


def main():
    n, vdd, temp = sr.ndiv(), sr.vdd(), float(sr.env("temp"))
    cpu0 = child_cpu()
    builder = cf.ThreadPoolExecutor(1)      # the logic's library builds while the fits run
    lib_job = builder.submit(logic.build, sr.folder() / "logic")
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
    lib = lib_job.result()
    builder.shutdown()

    # 2. the noise-free model runs (one at a time, the ramp first) while the noise runs: neither needs the other
    gains = logic.scaled_gains(ring["k_per_code"])
    model_fit = model_fit_of(ring, dac, det)
    (sr.folder() / "model_fit.json").write_text(json.dumps(model_fit, indent=1))
    dac_check = dac_step_check(osdi, model_fit, n, temp)
    ramp_case = ramp_start(ring, dac, n)
    decks = {"ramp": ramp_deck(lib, osdi, model_fit, dac, n, ramp_case),
             "quiet": preset_deck(lib, osdi, model_fit, dac, n, temp, code, gains, "quiet"),
             "cold": cold_deck(lib, osdi, model_fit, dac, n, temp)}
    runner = cf.ThreadPoolExecutor(1)
    jobs = {name: runner.submit(run_model, name, text) for name, text in decks.items()}

    # 3. noise
    sources, loop, gains_budget, first = first_budget(vdd, n, ring, dac, code, vctl_lock)
    if gains_budget != gains:
        sr.fail(f"the budget's gains {gains_budget} are not the preset start's {gains}")
    white, k_code = sources["ring_white"], ring["k_per_code"]
    sigma_fm = first["sigma_fm_cycle"]
    sr.note(f"budget: ring white S_w {white:.3e} /Hz; per-cycle rms of the FM sources above 10 kHz, open loop, "
            f"{sigma_fm * 1e12:.3f} ps; "
            f"self-consistent detector rms {first['sigma_delta'] * 1e12:.3f} ps; preset gains {gains} "
            f"(settings {logic.SETTINGS} at K {k_code * 100:.3f} % a code)")

    # 4. the noisy preset start (it needs the budget's FM rms), beside the runs still going
    cpu_run = {"noisy": run_model("noisy", preset_deck(lib, osdi, model_fit, dac, n, temp, code, gains, "noisy",
                                                       ring_sigma_ps=sigma_fm * 1e12,
                                                       det_sigma_ps=float(np.hypot(SIGMA_DET, SIGMA_REF)) * 1e12))}
    cpu_run.update({name: job.result() for name, job in jobs.items()})
    runner.shutdown()
    cycles = HOLD_CYCLES + 1
    dq, iq = deltas("quiet", cycles)
    dn, inn = deltas("noisy", cycles)
    held = slice(SKIP_CYCLES, cycles)
    rl_err = float(np.max(np.abs(dq[held]))) * (n - 1) / n
    sigma_model = float(np.std(dn[held])) * 1e-12
    sr.note(f"model: quiet run delta {dq[held].min():+.2f} .. {dq[held].max():+.2f} ps (mean {dq[held].mean():+.3f}), "
            f"integrator {iq[held].min():.3f} .. {iq[held].max():.3f}; noisy run delta rms {sigma_model * 1e12:.3f} ps, "
            f"mean {dn[held].mean():+.3f} ps")
    cold = cold_figures(n, ring)
    ramp = ramp_figures(n, ramp_case)
    cpu_model = cpu_run["quiet"] + cpu_run["noisy"]

    # 5. the budget at the model's detector rms
    result = budget.evaluate(sources, loop, sigma_delta=sigma_model, sigma_det=SIGMA_DET, sigma_ref=SIGMA_REF)
    budget.plot(result, n / deck.TREF, sr.folder() / "phase_noise.png",
                f"Sasra output phase noise by source, {sr.corner()}, N = {n} (estimate)")

    # rates: the transistor loop from this bench's ring runs, by device count
    ring_mos = mos_count(["ring", "rmux", "bias"])
    loop_mos = mos_count(["refbuf", "bbpd", "ring", "rmux", "divider", "dac", "bias", "outbuf"])
    ring_ns = ring.pop("simulated_ns")
    tr_rate = cpu_ring / ring_ns / ring_mos * loop_mos * deck.TREF * 1e9
    model_rate = cpu_model / (2 * cycles)
    ramp_rate = cpu_run["ramp"] / (RAMP_START_CYCLES + RAMP_CYCLES)

    sr.figure("bw_mhz", result["bw"] / 1e6)
    sr.figure("rj_ps", result["rj"] * 1e12)
    sr.figure("rl_err_ps", rl_err)
    for name, value in cold.items():
        sr.figure(name, value)
    for name, value in dac_check.items():
        sr.figure(name, value)
    for name, value in ramp.items():
        sr.figure(name, value)
    sr.figure("ramp_s_per_cycle", ramp_rate)
    # accepted time points a reference cycle, ngspice's own count over each run's reference cycles (the
    # row's figure is the ramp's: RAMP_START_CYCLES + RAMP_CYCLES)
    sr.figure("points_per_cycle", points("ramp") / (RAMP_START_CYCLES + RAMP_CYCLES))
    for name, cyc in (("quiet", cycles), ("noisy", cycles), ("cold", COLD_CYCLES)):
        sr.figure(f"points_per_cycle_{name}", points(name) / cyc)
    sr.figure("ramp_cpu_s", cpu_run["ramp"])
    sr.figure("cold_cpu_s", cpu_run["cold"])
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
    sr.figure("cosim_ahead_reports", sum(len(x) for x in AHEAD.values()))
    sr.figure("bench_cpu_s", child_cpu() - cpu0)


if __name__ == "__main__":
    main()
