"""Frequency step on the model (review DR-28): the ring's law stepped by 1 % while the logic tracks.

The whole logic (sasra_ctrl through d_cosim, the register block's reset values, the run gear on) on a synthetic
fit like the slow corner's (0.66 % a code, the DAC's poles at 5 and 7.6 MHz): a cold start to lock, then the
ring 1 % faster, then 1 % slower again. Known answers (the review's): no loss of lock, the run gear engaged
(the integrator moved by more than the tracking alpha a cycle), recentred within 40 cycles and the
realigned-cycle error at most 30 ps throughout. The last two are missed (strict xfail, signoff/pending
freq_step): 1 % is about 40 ps a cycle before the loop can answer, and the run gear waits 96 decisions."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import deck, logic  # noqa: E402
import spicerun  # noqa: E402

N = 16
K = 0.0066                   # gain per code at the lock band
F1, F2 = 5.0e6, 7.6e6        # the DAC's poles
RUP = 1.0667
STEP_PCT = 1.0
LOCK_CYCLES = 3000           # the cold start locks by about 2,200
HOLD = 300                   # cycles after each step
RECENTRE_CYCLES = 40
RECENTRE_PS = 5.0            # recentred: |delta| within this
RL_LIMIT_PS = 30.0


def _fit():
    c = 200e-15
    law_v = list(0.3 + 0.01 * np.arange(32))                  # 10 mV a code, code 15 at 0.45 V
    f0 = N / deck.TREF / (1 + K)                              # band 8 locks at code 16
    ring = dict(band=8, vm=0.45, a=[f0, f0 * K / 0.01, 0.0], b=[f0, f0 * K / 0.01, 0.0], q_bow=0.0, rup=RUP,
                rdn=RUP, k_per_code=K)
    return dict(corner="nokit", ring=ring, start_v=float(law_v[logic.MID]),
                dac=dict(law_v=law_v, oneshot_s=1e-9, c=c, r1=1 / (2 * math.pi * F1 * c),
                         r2=1 / (2 * math.pi * F2 * c)),
                detector={"offset_ps": 0.0, "window_ps": 0.2})


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fstep")
    osdi = folder / "ring_phase.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ring_phase.va"), "-o", str(osdi)], capture_output=True,
                          text=True)
    assert done.returncode == 0 and osdi.exists(), done.stderr
    lib = logic.build(folder / "logic")
    t_release = deck.T0 + 0.5 * deck.TREF
    shift = math.log(1 + STEP_PCT / 100) / math.log(RUP)        # bands: 1 % of frequency
    t_up = deck.T0 + (LOCK_CYCLES - 0.5) * deck.TREF
    t_dn = t_up + HOLD * deck.TREF
    cycles = LOCK_CYCLES + 2 * HOLD
    text = deck.model_deck(_fit(), osdi, logic.instance(lib, N, t_release, preset=0), N, 25.0, cycles,
                           lines_of=logic.MODEL_LINES, record="fstep", vectors=("err",),
                           observe=["lock", "loss_count", "integrator", "state"],
                           ring_shift=[(t_up, shift), (t_dn, -shift)])
    (folder / "fstep.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "fstep.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    data = np.loadtxt(folder / "fstep.dat", ndmin=2)
    edges = deck.T0 + deck.TREF * np.arange(1, cycles + 1)
    delta = np.interp(edges - deck.SAMPLE_BEFORE, data[:, 0], data[:, 1])
    events = spicerun.vcd(folder / "fstep.vcd")

    def word(key, at):
        nodes = [f"d_{x}" for x in ([logic.MODEL_LINES[key]] if isinstance(logic.MODEL_LINES[key], str)
                                     else logic.MODEL_LINES[key])]
        value = np.zeros(len(at), dtype=np.int64)
        for k, node in enumerate(nodes):
            when, bits = events[node]
            value += bits[np.searchsorted(when, at, side="right") - 1].astype(np.int64) << k
        return value

    at = edges + 1e-9
    return dict(delta=delta, lock=word("lock", at), loss=word("loss_count", at), integ=word("integrator", at),
                state=word("state", at), k_up=LOCK_CYCLES - 1, k_dn=LOCK_CYCLES - 1 + HOLD)


def _figures(r, k0):
    d = r["delta"][k0:k0 + HOLD]
    small = np.abs(d) <= RECENTRE_PS
    # recentred: the first cycle from which |delta| stays within RECENTRE_PS for 20 cycles
    rec = next((j for j in range(HOLD - 20) if small[j:j + 20].all()), None)
    return dict(peak_rl=float(np.max(np.abs(d))) * (N - 1) / N, recentre=rec,
                steps=np.abs(np.diff(r["integ"][k0:k0 + HOLD])))


def test_the_cold_start_locks_before_the_step(run):
    k = run["k_up"]
    assert run["lock"][k] == 1 and run["state"][k] == 6


@pytest.mark.parametrize("which", ["k_up", "k_dn"])
def test_no_loss_of_lock_through_the_step(run, which):
    k = run[which]
    assert np.all(run["lock"][k:k + HOLD] == 1) and run["loss"][k + HOLD - 1] == run["loss"][k]


@pytest.mark.parametrize("which", ["k_up", "k_dn"])
def test_the_run_gear_engages_on_the_step(run, which):
    f = _figures(run, run[which])
    # the tracking alpha at 0.66 % a code is 3 * 0.49 / 0.66 = 2 LSB; the run gear's 16 * 0.49 / 0.66 = 12
    assert f["steps"].max() >= 8


MISSED = pytest.mark.xfail(strict=True, reason="missed: signoff/pending freq_step")


@MISSED
@pytest.mark.parametrize("which", ["k_up", "k_dn"])
def test_recentred_within_40_cycles(run, which):
    f = _figures(run, run[which])
    assert f["recentre"] is not None and f["recentre"] <= RECENTRE_CYCLES, f


@MISSED
@pytest.mark.parametrize("which", ["k_up", "k_dn"])
def test_the_realigned_cycle_error_stays_within_30_ps(run, which):
    f = _figures(run, run[which])
    assert f["peak_rl"] <= RL_LIMIT_PS, f
