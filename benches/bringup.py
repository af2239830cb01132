#!/usr/bin/env python3
"""Sasra bring-up bench: the C bring-up code takes the phase-domain model from reset to lock through the
register block, and recovers from a forced loss of lock (Sasra specification, rows bringup_lock and
bringup_recover; Sasra architecture, Benches and sign-off).

A command bench with every block in `cell`, the model bench's script (benches/model.py) in a short form: it
fits the model at its corner from fresh block runs (model/fit.py: the DAC's law, poles and one-shot; the
ring's lock band, gain per code, band steps and temperature law; the detector's offset and window; no noise
runs, no thermal ramp), then runs one model deck (model/deck.py) with the product's logic in place of the
model's logic wrapper: sasra_top (the register block regs and the loop logic sasra_ctrl) and the C code's bus
master, one d_cosim instance (sw/sasra_bringup_cosim.sv, Verilator) with the C code (sw/bringup.c, built with
g++) inside. The C code runs from the bus's reset:
  check the ID, hold the loop (CTRL.RUN = 0), configure N = 16 and the gains (each read back, STATUS.REFUSED
  checked), start (CTRL.RUN = 1), poll STATUS to lock (a bounded count of polls), read the status; then poll
  STATUS.LOSS (bounded), read the status, clear it (CTRL.CLR_STATUS), poll to lock again and read the status.
The forced loss of lock, at the model: STEP_CYCLE reference cycles after the bus's reset the ring's law steps by
whole bands (the ring then runs as its band b + shift would), the fewest that leave the lock band unable to hold
N fref at any code from rail to rail by REACH_MARGIN, toward the middle of the band plan (faster from band 8 up,
else slower). The logic sees one-sided decisions, declares the loss, counts the lock band at the rail the
decisions point to, finds the target beyond it and goes to the band search at once; after the fine search it
counts the new band at its two hop thresholds only and scales the last step table by the load law (issue 14;
the RTL bench holds the case where the band can still hold the target).

Figures:
  locked      1 when the C code read STATUS.LOCK and the logic's lock line was high at that read
  recovered   1 when, after the step, the C code read STATUS.LOSS (with LOSS_CNT counted), cleared it, read
              STATUS.LOCK again with STATUS.LOSS clear, the logic's lock line high at that read, and its loss
              count above the one at the first lock
  lock_cycle, lock_us        the first lock's read: reference cycles and us after the bus's reset
  loss_seen_cycle            the cycle of the read that saw STATUS.LOSS (STEP_CYCLE is the step's)
  relock_cycle, relock_us    the second lock's read, and its time after the step
  relock_from_loss_us        that read's time after the logic's loss (its loss count's step)
  shift_bands, lost_band, relock_band   the step in bands (positive: faster), the band at the loss, the band
                             at the relock
  relock_band_search         1 when the logic counted once (state 3, the reach count) and then went to the band
                             search (state 2) with no other state between the loss and the band search, and
                             the loss count rose by one from the step to the relock
  c_steps     the C code's last step (10: done)
  bringup_cpu_s, bench_cpu_s the model run's CPU, the bench's (fits and build included)
The C code's reports (each status word it read and the cycle of that read) are printed on stderr.
"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spicerun as sr  # noqa: E402
from model import deck, fit, logic  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

NAME = "sasra_bringup_cosim"
BUILD = ["bash", str(ROOT / "benches" / "cosim_build.sh"), "--top", NAME]
N_BRINGUP = 16                # the rows' N, and the C code's configuration (sw/bringup_dpi.c)
STEP_CYCLE = 3000             # the step, cycles after the bus's reset: after the lock-time limit (2,500 cycles)
REACH_MARGIN = 0.03           # the step leaves N fref this far beyond the lock band's rails
RAIL_CODES = tuple(r / 2 ** logic.FRAC_BITS for r in logic.RAILS)   # the integrator's rails, codes
CYCLES = 6500                 # the run after the bus's reset
# din[3:0], bit 0 first: clk early cnt rst; dout[96:0], bit 0 first: sasra_ctrl_cosim's 93 lines, then the phase
IN_PORTS = ["clk", "early", "cnt", "rst"]
OUT_PORTS = logic.OUT_PORTS + [f"ph{k}" for k in range(4)]
LINES = dict(logic.MODEL_LINES, phase=[f"ph{k}" for k in range(4)], loss="loss")
REPORT = re.compile(r"^bringup: cycle (\d+) step (\d+) status 0x([0-9A-F]{4}) \(read at cycle (\d+)\): (.*)$")
RESULT = re.compile(r"^bringup: cycle (\d+) result (-?\d+)")
STEP_LOCKED, STEP_LOSS, STEP_CLEARED, STEP_RELOCKED, STEP_DONE, STEP_FAILED = 5, 7, 8, 9, 10, 15


def build(folder):
    """The bring-up library (sasra_top, the bus master and the C code) in folder; its path."""
    done = subprocess.run(BUILD + [str(folder)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        sr.fail(f"the bring-up library did not build: {(done.stderr or done.stdout).strip()[-600:]}")
    return done.stdout.strip().split("\n")[-1]


def instance(lib, t_release):
    """The d_cosim instance: clk, early and cnt the model's digital nodes, rst held until t_release."""
    edge = 1e-12
    din = {"clk": "d_clk", "early": "d_early", "cnt": "d_cnt", "rst": "d_rst"}
    nodes_in = " ".join(din[p] for p in reversed(IN_PORTS))
    nodes_out = " ".join(f"d_{p}" for p in reversed(OUT_PORTS))
    return "\n".join([
        "* ---- the product's logic (sasra_top) and the C bring-up code's bus master through d_cosim",
        f"Vl_rst l_rst 0 pwl(0 0 {edge:.1e} 1 {t_release:.6e} 1 {t_release + edge:.6e} 0)",
        "Al_in [l_rst] [d_rst] l_adc",
        ".model l_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)",
        f"Al_logic [{nodes_in}]", f"+ [{nodes_out}] l_cosim",
        f'.model l_cosim d_cosim(simulation="{lib}" delay=10e-12)'])


def edge_time(cycle):
    """The reference edge of the bus master's cycle count (cycle 1: the first edge after the bus's reset)."""
    return deck.T0 + cycle * deck.TREF


def reports(log_text):
    """The C code's reports: (cycle, step, status word, cycle of that status read, text), and its result."""
    out, result = [], None
    for line in log_text.split("\n"):
        m = REPORT.match(line)
        if m:
            out.append((int(m.group(1)), int(m.group(2)), int(m.group(3), 16), int(m.group(4)), m.group(5)))
        m = RESULT.match(line)
        if m:
            result = int(m.group(2))
        if line.startswith("bringup:"):
            sr.note(line)
    return out, result


def band_shift(ring, dac, n, temp):
    """The ring's step in whole bands (positive: faster) that leaves the lock band unable to hold N fref at any
    code between the rails by REACH_MARGIN: toward the middle of the band plan."""
    target = n / deck.TREF
    f_lo, f_hi = fit.band_freq(ring, dac, temp, np.array(RAIL_CODES))
    if ring["band"] >= 8:   # faster: the lowest code's frequency beyond the target
        need, ratio = target * (1 + REACH_MARGIN) / f_lo, ring["rup"]
    else:                   # slower: the highest code's frequency short of it
        need, ratio = f_hi * (1 + REACH_MARGIN) / target, ring["rdn"]
    bands = max(1, int(np.ceil(np.log(need) / np.log(ratio))))
    return bands if ring["band"] >= 8 else -bands


def main():
    n, vdd, temp = sr.ndiv(), sr.vdd(), float(sr.env("temp"))
    if n != N_BRINGUP:
        sr.fail(f"the bring-up bench runs at N = {N_BRINGUP} (its C code's configuration), not {n}")
    cpu0 = mb.child_cpu()
    lib = build(sr.folder() / "logic")
    osdi = mb.osdi_build()

    # fits (as the model bench, without vfix's probe: no noise here)
    dac = fit.dac_fit(vdd)
    ring = fit.ring_fit(vdd, n, temp, dac, vfix_probe=False)
    det = fit.detector_fit(vdd)
    code = fit.lock_code(ring, dac, n, temp)
    if code is None:
        sr.fail(f"the lock band {ring['band']} does not hold {n * 0.25:.2f} GHz at {temp:g} C by the fitted law")
    ring.pop("simulated_ns", None)
    model_fit = mb.model_fit_of(ring, dac, det)
    shift = band_shift(ring, dac, n, temp)
    if not 0 <= ring["band"] - shift <= 15:
        sr.fail(f"the step of {shift} bands from band {ring['band']} leaves no band for the relock")
    f_lo, f_hi = fit.band_freq(ring, dac, temp, np.array(RAIL_CODES))
    sr.note(f"fit: lock band {ring['band']}, lock code {code:.3f}, K {ring['k_per_code'] * 100:.3f} % a code, the "
            f"band {f_lo / 1e9:.3f} to {f_hi / 1e9:.3f} GHz from rail to rail; the ring's law steps {shift:+d} bands "
            f"(x {(ring['rup'] if shift > 0 else ring['rdn']) ** shift:.3f}) at cycle {STEP_CYCLE}")

    # the model run from the bus's reset
    t_release = deck.T0 + 0.5 * deck.TREF
    t_step = edge_time(STEP_CYCLE) - 0.5 * deck.TREF
    text = deck.model_deck(mb.start_fit(model_fit, dac, logic.MID), osdi, instance(lib, t_release), n, temp, CYCLES,
                           lines_of=LINES, record="bringup", ring_shift=(t_step, float(shift)),
                           observe=["lock", "loss", "loss_count", "state", "band_code", "integrator", "phase",
                                    "restart", "rl_en"])
    cpu_run = mb.run_model("bringup", text)
    log_text = (sr.folder() / "bringup.log").read_text(errors="replace")
    got, result = reports(log_text)
    if not got:
        sr.fail("the C code reported nothing (no 'bringup:' line in the model run's log)")
    events = sr.vcd(sr.folder() / "bringup.vcd")

    def line_at(key, cycle, before=0.5e-9):
        """A line's value just before the edge of a cycle count (what a read at that edge sees)."""
        nodes = [f"d_{x}" for x in ([LINES[key]] if isinstance(LINES[key], str) else LINES[key])]
        return int(mb.word(events, nodes, np.array([edge_time(cycle) - before]))[0])

    # the bench's time base against the logic's own record: each report's phase on the lines after its edge
    last = {}
    for cycle, step, _, _, _ in got:   # the last report of a cycle is what the master shows after its edge
        last[cycle] = step
    for cycle, step in last.items():
        seen = line_at("phase", cycle + 1)
        if seen != step:
            sr.fail(f"the C code's report of step {step} at cycle {cycle}: the phase lines read {seen} after that "
                    "edge (the cycle count and the model's edges disagree)")

    by_step = {}
    for r in got:
        by_step.setdefault(r[1], r)
    locked, recovered = 0, 0
    if STEP_LOCKED in by_step:
        _, _, status, rd, _ = by_step[STEP_LOCKED]
        line = line_at("lock", rd)
        sr.note(f"first lock: STATUS 0x{status:04X} read at cycle {rd} ({(edge_time(rd) - t_release) * 1e6:.3f} us); "
                f"the logic's lock line {line}")
        locked = int(bool(status & 1) and line == 1)
        sr.figure("lock_cycle", rd)
        sr.figure("lock_us", (edge_time(rd) - t_release) * 1e6)
        losses0 = line_at("loss_count", rd)
    else:
        sr.note("the C code did not report lock")
    if locked and all(s in by_step for s in (STEP_LOSS, STEP_CLEARED, STEP_RELOCKED)):
        _, _, st_loss, rd_loss, _ = by_step[STEP_LOSS]
        _, _, st_relock, rd_relock, _ = by_step[STEP_RELOCKED]
        line = line_at("lock", rd_relock)
        losses = line_at("loss_count", rd_relock)
        sr.note(f"loss seen: STATUS 0x{st_loss:04X} read at cycle {rd_loss} (the step at cycle {STEP_CYCLE}); relock: "
                f"STATUS 0x{st_relock:04X} read at cycle {rd_relock}, the logic's lock line {line}, loss count "
                f"{losses0} at the first lock, {losses} at the relock")
        recovered = int(rd_loss >= STEP_CYCLE and bool(st_loss & 2) and bool(st_relock & 1) and not st_relock & 2
                        and line == 1 and losses > losses0)
        sr.figure("loss_seen_cycle", rd_loss)
        sr.figure("relock_cycle", rd_relock)
        sr.figure("relock_us", (edge_time(rd_relock) - t_step) * 1e6)
        # the logic's own record from the step to the relock's read: the loss, the states, the bands
        cycles = np.arange(STEP_CYCLE, rd_relock + 1)
        times = np.array([edge_time(c) for c in cycles]) - 0.5e-9
        counts = mb.word(events, [f"d_{x}" for x in LINES["loss_count"]], times)
        states = mb.word(events, [f"d_{x}" for x in LINES["state"]], times)
        bands = mb.word(events, [f"d_{x}" for x in LINES["band_code"]], times)
        rose = np.nonzero(counts > counts[0])[0]
        if len(rose) == 0:
            sr.fail("the logic's loss count did not rise between the step and the relock's read")
        at_loss = rose[0]
        runs = [int(states[at_loss])] + [int(s) for a, s in zip(states[at_loss:-1], states[at_loss + 1:]) if s != a]
        searched = runs[1:] if runs[0] in (5, 6) else runs   # the loss's own edge still shows acquire or track
        sr.note(f"the logic after the step: loss at cycle {cycles[at_loss]} in band {bands[at_loss]}, states "
                f"{' '.join(str(x) for x in runs)}, band {bands[-1]} at the relock's read, loss count "
                f"{counts[0]} to {counts[-1]}")
        sr.figure("relock_from_loss_us", (rd_relock - cycles[at_loss]) * deck.TREF * 1e6)
        sr.figure("shift_bands", shift)
        sr.figure("lost_band", int(bands[at_loss]))
        sr.figure("relock_band", int(bands[-1]))
        sr.figure("relock_band_search", int(searched[:2] == [3, 2] and counts[-1] == counts[0] + 1))
    elif locked:
        sr.note("the C code did not report the loss, its clearing and the relock: "
                + ", ".join(f"step {r[1]} at cycle {r[0]}" for r in got))
    if result is None:
        sr.note(f"the C code had not ended when the run ended ({CYCLES} cycles)")
    sr.figure("locked", locked)
    sr.figure("recovered", recovered)
    sr.figure("c_steps", result if result is not None else max(r[1] for r in got if r[1] != STEP_FAILED))
    sr.figure("bringup_cpu_s", cpu_run)
    sr.figure("bench_cpu_s", mb.child_cpu() - cpu0)


if __name__ == "__main__":
    main()
