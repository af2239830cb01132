"""The phase-step comparison (model/step.py) on known answers: the row's figure step_err_pct and the diagnostic
gain_err_pct with no simulation; the gear switch's lines, the skew's and the alignment's signs on the text and
in three short ngspice decks of the model (the logic replaced by fixed lines)."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import deck, logic, step  # noqa: E402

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


# ---- the gear switch's lines
GAINS = {"alpha_trk": 2, "beta_trk": 14, "alpha_acq": 9, "beta_acq": 18}
T_SWITCH = 262e-9


def _pwl_at(text, t):
    """The value at time t of a `pwl(t0 v0 t1 v1 ...)` source."""
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    return float(np.interp(t, times, levels))


def _settings_at(text, t):
    """The four gain settings that logic.instance's text gives the logic at time t, read from its input vector
    (msb first) and the sources of the switched bits."""
    nodes = text.split("Al_logic [", 1)[1].split("]", 1)[0].split()[::-1]          # bit 0 first
    sources = dict(re.findall(r"(?m)^Vl_(\w+) l_\w+ 0 pwl\(([^)]*)\)", text))
    bits = {}
    gain_ports = {f"{short}{k}" for short, _ in logic.GAIN_PORTS for k in range(8)}
    for port, node in zip(logic.IN_PORTS, nodes):
        if port not in gain_ports:
            continue
        if node in ("d_hi", "d_lo"):
            bits[port] = int(node == "d_hi")
        elif node == f"d_{port}" and port in sources:
            assert f"l_{port}" in text.split("Al_sw [", 1)[1].split("]", 1)[0].split()
            bits[port] = int(_pwl_at(sources[port], t) > 0.5)
    return {name: sum(bits[f"{short}{k}"] << k for k in range(8)) for short, name in logic.GAIN_PORTS}


def test_the_switch_gives_the_tracking_lines_the_gears_settings_after_its_time():
    t_gear, _ = step.step_times(66, 65)
    text = logic.instance("lib.so", 16, 6e-9, 1, band=8, preload=8172, gains=GAINS, acq_cyc=0,
                          switch=step.gear_switch(GAINS, t_gear))
    before, after = _settings_at(text, t_gear - 1e-9), _settings_at(text, t_gear + 1e-9)
    assert before == GAINS
    assert after == dict(GAINS, alpha_trk=9, beta_trk=18)


def test_without_a_switch_the_lines_are_static():
    text = logic.instance("lib.so", 16, 6e-9, 1, band=8, preload=8172, gains=GAINS, acq_cyc=0)
    assert "Vl_atrk" not in text and "Vl_btrk" not in text and "Al_sw" not in text
    assert _settings_at(text, 0.0) == GAINS == _settings_at(text, 1e-6)
    # a switch to the same values moves no line
    same = logic.instance("lib.so", 16, 6e-9, 1, band=8, preload=8172, gains=GAINS, acq_cyc=0,
                          switch=(T_SWITCH, {"alpha_trk": 2}))
    assert same == text


def test_a_switch_of_a_setting_that_is_no_gain_fails():
    with pytest.raises(ValueError):
        logic.instance("lib.so", 16, 6e-9, 1, gains=GAINS, switch=(T_SWITCH, {"acq_cyc": 3}))


def test_the_switch_and_the_step_come_half_a_cycle_before_their_edges():
    t_gear, t_step = step.step_times(66, 65)
    first = deck.T0 + deck.TREF                        # edge 0, the first after release
    assert t_gear == pytest.approx(first + 64.5 * deck.TREF)
    assert t_step == pytest.approx(first + 65.5 * deck.TREF)


def test_the_gear_beta_is_in_use_from_the_edge_after_the_switch():
    beta = step.beta_in_use(GAINS, 70, 0, 65)
    assert np.all(beta[:66] == 14) and np.all(beta[66:] == 18)
    assert np.all(step.beta_in_use(GAINS, 10, 4, 65)[:4] == 18)


# ---- the skew's and the alignment's signs
def test_the_skew_moves_the_threshold_as_a_step_from_time_zero():
    det = {"offset_ps": -0.9, "window_ps": 0.08}
    assert step.detector_of(det, 1.5)["offset_ps"] == pytest.approx(0.6)
    assert step.detector_of(det, -1.5, 0.25)["offset_ps"] == pytest.approx(-2.15)
    # the deck's threshold: the skew's level from time 0, then the step on top of it
    t_step = 100e-9
    pwl = deck._steps_pwl(step.detector_of(det, 1.5)["offset_ps"], (t_step, 30.0))
    assert _pwl_at(pwl, 50e-9) == pytest.approx(0.6)
    assert _pwl_at(pwl, 101e-9) == pytest.approx(30.6)
    # the same as det_step's steps with the skew's taken at once
    both = deck._steps_pwl(det["offset_ps"], [(1e-15, 1.5), (t_step, 30.0)])
    for t in (1e-9, 50e-9, 101e-9):
        assert _pwl_at(both, t) == pytest.approx(_pwl_at(pwl, t))


def _flat_ring(f, band=4):
    return dict(band=band, vm=0.45, a=[f, 0.0, 0.0], b=[f, 0.0, 0.0], q_bow=0.0, rup=1.06, rdn=1.06, k_per_code=0.008)


@pytest.mark.parametrize("delta_eq", [2.0, -1.5])
def test_the_aligned_ring_runs_late_by_the_equilibrium_delta(delta_eq):
    n = 16
    law, moved = step.aligned_ring(_flat_ring(3.9e9), 0.45, n, delta_eq)
    f = step.ring_freq(law, 0.45)
    # delta = Tref (1 - f / (N fref)) ps a realigned cycle (model/deck.py): +2 ps is a ring 500 ppm slow
    assert deck.TREF * (1 - f * deck.TREF / n) * 1e12 == pytest.approx(delta_eq, rel=1e-9)
    assert moved == pytest.approx(np.log(f / 3.9e9) / 0.008, rel=1e-12)


def test_the_open_lock_code_is_where_the_law_meets_n_fref():
    ring = dict(_flat_ring(4.0e9), a=[4.0e9, 4.0e9 * 0.8, 0.0], b=[4.0e9, 4.0e9 * 0.8, 0.0])
    law_v = 0.45 + 0.01 * (np.arange(32) - 15.0)     # 0.8 % a code from 4 GHz at code 15
    # N fref 1 % above the law at code 15: 1.25 codes up
    assert step.open_lock_code(ring, law_v, 4.0e9 * 1.01 * deck.TREF) == pytest.approx(16.25, abs=1e-9)
    assert step.open_lock_code(ring, law_v, 4.0e9 * 1.5 * deck.TREF) is None


def test_the_held_offset_is_the_mean_less_the_preload():
    integ = np.concatenate([np.full(16, 9.0), np.full(49, 16.05), np.full(10, 3.0)])
    assert step.held_offset_codes({"integ_codes": integ}, 16 << 9, 65) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        step.held_offset_codes({"integ_codes": integ[:40]}, 16 << 9, 65)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("osdi") / "ring_phase.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ring_phase.va"), "-o", str(out)], capture_output=True,
                          text=True)
    assert done.returncode == 0 and out.exists(), done.stderr
    return out


N_KAT, CYCLES_KAT = 16, 10


def _kat_run(tmp_path, osdi, ring, det, det_step=None):
    """delta before edges 1 .. CYCLES_KAT - 1 and the detector's decision 2 ps after each (realignment on, the
    logic replaced by fixed lines: band 4, code 16)."""
    c = 200e-15
    fit = dict(corner="nokit", ring=ring, start_v=0.45, detector=det,
               dac=dict(law_v=list(0.3 + 0.01 * np.arange(32)), oneshot_s=1e-9, c=c,
                        r1=1 / (2 * np.pi * 7e6 * c), r2=1 / (2 * np.pi * 12e6 * c)))
    lines_of = dict(logic.MODEL_LINES, det="early")                 # the deck's own decision node d_early
    text = deck.model_deck(fit, osdi, deck.stand_in(logic.MODEL_LINES, dict(band=4, code=16)), N_KAT, 25.0,
                           CYCLES_KAT, lines_of=lines_of, record="kat", observe=["det"], vectors=("err",),
                           det_step=det_step)
    (tmp_path / "kat.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "kat.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    data = np.loadtxt(tmp_path / "kat.dat", ndmin=2)
    edges = deck.T0 + deck.TREF * np.arange(1, CYCLES_KAT)
    delta = np.interp(edges - deck.SAMPLE_BEFORE, data[:, 0], data[:, 1])
    sys.path.insert(0, str(ROOT / "benches"))
    import spicerun
    when, bits = spicerun.vcd(tmp_path / "kat.vcd")["d_early"]
    early = bits[np.searchsorted(when, edges + 2 * deck.EDGE + deck.LOGIC_DELAY + 1e-12, side="right") - 1]
    return delta, early


@pytest.mark.parametrize("skew", [1.0, -1.0])
def test_a_positive_skew_makes_the_detector_say_early_at_zero_delta(tmp_path, osdi, skew):
    """A ring at N fref (delta 0 each realigned cycle), the detector's offset 0 and window 0.2 ps: the reference
    input 1 ps later makes delta = 0 early (delta below the threshold), 1 ps earlier late; a step of -2 skew at
    edge 5's half cycle turns every later decision over."""
    det = step.detector_of({"offset_ps": 0.0, "window_ps": 0.2}, skew)
    t_step = deck.T0 + 4.5 * deck.TREF
    delta, early = _kat_run(tmp_path, osdi, _flat_ring(N_KAT / deck.TREF), det, (t_step, -2 * skew))
    assert np.all(np.abs(delta) < 0.01)
    want = int(skew > 0)
    assert list(early[:4]) == [want] * 4 and list(early[4:]) == [1 - want] * (CYCLES_KAT - 5)


@pytest.mark.parametrize("delta_eq", [2.0, -1.5])
def test_the_aligned_ring_holds_delta_at_the_equilibrium_in_the_deck(tmp_path, osdi, delta_eq):
    """aligned_ring at vctl 0.45 V (code 15 of the stand-in's law is 0.45 V; the lines hold code 16 = 0.46 V on a
    flat law): each realigned cycle ends delta_eq late, within 1 %."""
    ring, _ = step.aligned_ring(_flat_ring(3.9e9), 0.45, N_KAT, delta_eq)
    delta, _ = _kat_run(tmp_path, osdi, ring, {"offset_ps": 0.0, "window_ps": 0.2})
    assert delta == pytest.approx(np.full(CYCLES_KAT - 1, delta_eq), rel=0.01)


def test_the_plot_is_written_at_its_size(tmp_path):
    import matplotlib.image
    r = _response()
    path = step.step_plot(r, dict(r, integ_codes=r["integ_codes"] + 0.01), 30, 31, tmp_path / "step_response.png")
    h, w = matplotlib.image.imread(path).shape[:2]
    assert (w, h) == (round(step.PLOT_SIZE[0] * step.PLOT_DPI), round(step.PLOT_SIZE[1] * step.PLOT_DPI))
