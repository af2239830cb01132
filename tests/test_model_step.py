"""The phase-step comparison's figures (model/step.py) on known answers, with no simulation: the row's
figure step_err_pct (the integrators' largest gap as a share of the reference's excursion after the step), and
the diagnostic gain_err_pct (x = the code the ring saw, delta = c - G x fitted over the response,
e = 100 |G_model - G_transistor| / G_transistor)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import step  # noqa: E402

STEP_AT, WINDOW, CYCLES = 16, 40, 57
PLANT = {"beta_lsb": 19, "start_code": 16, "poles_hz": [6.87e6, 12.62e6]}
G_TRUE = 33.0          # ps a code


def _response(gain=G_TRUE, seed=3):
    """A bang-bang-like response: decisions in runs of 13, the integrator stepping 9 LSB a cycle against them,
    delta = 2 - gain x exactly (x through PLANT)."""
    rng = np.random.default_rng(seed)
    early = ((np.arange(CYCLES) // 13) % 2).astype(int)
    early[rng.integers(0, CYCLES, 5)] ^= 1
    integ = 16.05 + np.cumsum(np.where(early == 1, -9, 9)) / 512
    x = step.code_seen(integ, early, PLANT["beta_lsb"], PLANT["start_code"], PLANT["poles_hz"])
    return {"delta_ps": 2.0 - gain * x, "integ_codes": integ, "early": early, "plant": dict(PLANT)}


def test_the_fit_returns_the_gain_that_made_the_response():
    assert step.response_gain(_response(), PLANT, STEP_AT, WINDOW) == pytest.approx(G_TRUE, rel=1e-9)


def test_identical_responses_give_zero():
    r = _response()
    assert step.gain_err_pct(r, dict(r), STEP_AT, WINDOW) == 0.0


def test_a_gain_30_percent_higher_gives_30():
    assert step.gain_err_pct(_response(), _response(1.3 * G_TRUE), STEP_AT, WINDOW) == pytest.approx(30.0, abs=1e-6)


def test_a_gain_30_percent_lower_gives_30():
    assert step.gain_err_pct(_response(), _response(0.7 * G_TRUE), STEP_AT, WINDOW) == pytest.approx(30.0, abs=1e-6)


def test_the_first_argument_is_the_reference():
    # e = 100 |G_ref / 1.3 - G_ref| / (G_ref / 1.3) = 100 (1.3 - 1) exactly, and 100 (1 - 1 / 1.3) the other way
    low, high = _response(G_TRUE / 1.3), _response(G_TRUE)
    assert step.gain_err_pct(low, high, STEP_AT, WINDOW) == pytest.approx(30.0, abs=1e-6)
    assert step.gain_err_pct(high, low, STEP_AT, WINDOW) == pytest.approx(100 * (1 - 1 / 1.3), abs=1e-6)


def test_an_offset_of_delta_changes_nothing():
    r = _response()
    m = dict(r, delta_ps=r["delta_ps"] + 0.5)
    assert step.gain_err_pct(r, m, STEP_AT, WINDOW) == pytest.approx(0.0, abs=1e-9)


def test_only_the_window_counts():
    r = _response()
    m = {k: (v.copy() if isinstance(v, np.ndarray) else v) for k, v in r.items()}
    m["delta_ps"][:STEP_AT] *= 3.0
    m["delta_ps"][STEP_AT + WINDOW:] *= 3.0
    assert step.gain_err_pct(r, m, STEP_AT, WINDOW) == pytest.approx(0.0, abs=1e-9)


def test_the_kernel_holds_the_dc_gain_and_its_first_cycle():
    w = step.pole_kernel(PLANT["poles_hz"], 400)
    assert w.sum() == pytest.approx(1.0, abs=1e-9)
    a, b, t = 2 * np.pi * 6.87e6, 2 * np.pi * 12.62e6, 4e-9
    s_int = t - (b / a * (1 - np.exp(-a * t)) - a / b * (1 - np.exp(-b * t))) / (b - a)
    assert w[0] == pytest.approx(s_int / t, rel=1e-12)
    assert np.all(w > 0)


def test_the_code_seen_follows_a_held_code_through_the_poles():
    # y steps from the start code 16 to 17 at edge 0 and holds: x[k] = 16 + sum of w[0 .. k - 1]
    integ = np.full(CYCLES, 17.0)
    x = step.code_seen(integ, np.zeros(CYCLES, int), 0, 16, PLANT["poles_hz"])
    w = step.pole_kernel(PLANT["poles_hz"], CYCLES)
    assert x[0] == 16.0
    assert np.allclose(x[1:], 16.0 + np.cumsum(w)[:-1], atol=1e-12)


@pytest.mark.parametrize("step_at, window", [(20, 40), (0, 40), (16, 2)])
def test_a_window_outside_the_arrays_fails(step_at, window):
    r = _response()
    with pytest.raises(ValueError):
        step.gain_err_pct(r, r, step_at, window)


def test_a_response_with_no_gain_fails():
    r = _response()
    wrong = dict(r, delta_ps=-r["delta_ps"])
    with pytest.raises(ValueError):
        step.gain_err_pct(wrong, r, STEP_AT, WINDOW)


def test_a_value_that_is_not_a_number_fails():
    r = _response()
    bad = dict(r, delta_ps=r["delta_ps"].copy())
    bad["delta_ps"][STEP_AT + 3] = np.nan
    with pytest.raises(ValueError):
        step.gain_err_pct(bad, r, STEP_AT, WINDOW)


@pytest.mark.parametrize("lag", [1, 2])
def test_the_decisions_latency_is_read_back(lag):
    rng = np.random.default_rng(5)
    delta = rng.uniform(-6, 10, CYCLES)
    k = np.arange(CYCLES)
    early = np.zeros(CYCLES, int)
    early[lag:] = (delta[:-lag] < -0.9 + 5.0 * (k[:-lag] >= STEP_AT)).astype(int)
    found, share, threshold = step.decision_lag({"delta_ps": delta, "early": early}, STEP_AT, 5.0)
    assert (found, share) == (lag, 1.0)


def _trajectory(values):
    return {"integ_codes": np.asarray(values, dtype=float)}


def test_the_gap_of_identical_trajectories_is_zero():
    r = _response()
    assert step.step_err_pct(r, dict(r), STEP_AT, WINDOW) == 0.0


def test_the_gap_is_a_share_of_the_reference_excursion():
    # reference: 0 before the step, then +0.2 code and back to -0.2; the other 0.05 code higher from the step on:
    # excursion 0.4 code, gap 0.05 code: 12.5 %
    ref = np.zeros(CYCLES)
    ref[STEP_AT:STEP_AT + 10] = 0.2
    ref[STEP_AT + 10:] = -0.2
    other = ref.copy()
    other[STEP_AT:] += 0.05
    assert step.step_err_pct(_trajectory(16 + ref), _trajectory(16 + other), STEP_AT, WINDOW) == pytest.approx(12.5)


def test_the_gap_is_taken_from_the_cycle_before_the_step():
    # a constant difference of the whole trajectory (an other start) is no gap
    ref = 16 + np.concatenate([np.zeros(STEP_AT), np.linspace(0, -0.3, CYCLES - STEP_AT)])
    assert step.step_err_pct(_trajectory(ref), _trajectory(ref + 0.7), STEP_AT, WINDOW) == pytest.approx(0.0, abs=1e-9)


def test_a_dac_step_30_percent_off_scales_the_trajectory():
    # the other trajectory's excursion 1/1.3 of the reference's (a DAC step 1.3 times larger needs fewer codes):
    # gap = (1 - 1/1.3) of the largest |dI|, which is the whole excursion here (dI from 0 to -0.3)
    ref = 16 + np.concatenate([np.zeros(STEP_AT), np.linspace(0, -0.3, CYCLES - STEP_AT)])
    other = 16 + np.concatenate([np.zeros(STEP_AT), np.linspace(0, -0.3 / 1.3, CYCLES - STEP_AT)])
    got = step.step_err_pct(_trajectory(ref), _trajectory(other), STEP_AT, WINDOW)
    dI = np.linspace(0, -0.3, CYCLES - STEP_AT)[:WINDOW]
    assert got == pytest.approx(100 * (1 - 1 / 1.3) * abs(dI[-1]) / 0.3 * 0.3 / (dI.max() - dI.min()))


def test_a_still_reference_fails():
    flat = _trajectory(np.full(CYCLES, 16.0))
    with pytest.raises(ValueError):
        step.step_err_pct(flat, _trajectory(np.linspace(16, 17, CYCLES)), STEP_AT, WINDOW)
