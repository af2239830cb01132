"""The jitter budget (model/budget.py, model/noise.py) on made-up sources, against closed forms."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import budget, noise  # noqa: E402

T = budget.TREF


def band_grid():
    f = budget.freq_grid()
    return f, (f >= budget.F_LO) & (f <= budget.F_HI)


def test_white_fm_open_loop_baseband_and_images_closed_form():
    # x(t) = y(t) - y(t_k), y the integral of white w: averaged over the cycle, |1 - exp(-j w tau)|^2 over tau
    # uniform in [0, T) is 2 (1 - sinc(2 f T)); the images alone are 1 - sinc^2(f T) (sum over m != 0 of
    # 1 / (u - m)^2 = pi^2 / sin^2(pi u) - 1 / u^2, times sinc^2(u))
    f, band = band_grid()
    s_w = np.full_like(f, 3e-13)
    base, img = budget.fm_output(f, s_w, np.zeros_like(f))
    y = s_w / (2 * np.pi * f) ** 2
    assert np.allclose((base + img)[band], (y * 2 * (1 - np.sinc(2 * f * T)))[band], rtol=1e-3, atol=0)
    assert np.allclose(img[band], (y * (1 - np.sinc(f * T) ** 2))[band], rtol=1e-3, atol=0)
    # the baseband alone is H_rl's (thesis section 4.1.3 at beta_rl = 1)
    assert np.allclose(base[band], (y * np.abs(1 - np.exp(-1j * np.pi * f * T) * np.sinc(f * T)) ** 2)[band],
                       rtol=1e-9, atol=0)


def test_images_add_35_percent_of_power_for_white_fm():
    # review DR-23's estimate: 35 % of power (16 % of rms) from 10 kHz to 100 MHz
    f, band = band_grid()
    base, img = budget.fm_output(f, np.full_like(f, 1e-12), np.zeros_like(f))
    ratio = np.trapezoid(img[band], f[band]) / np.trapezoid(base[band], f[band])
    assert ratio == pytest.approx(0.3486, rel=0.01)


def test_images_under_a_strong_loop_are_the_aliases_unheld():
    # L >> 1: the loop follows the aliased samples, the baseband goes, the images keep S_a itself
    f, band = band_grid()
    s_w = np.full_like(f, 1e-12)
    base, img = budget.fm_output(f, s_w, np.full(f.shape, 1e6 + 0j))
    u = f * T
    s_a = s_w * T ** 2 / (4 * np.pi ** 2) * (np.pi ** 2 / np.sin(np.pi * u) ** 2 - 1 / u ** 2)
    assert np.allclose(img[band], s_a[band], rtol=1e-3, atol=0)
    assert np.all(base[band] < 1e-9 * img[band])


def test_node_fm_white_and_flicker_closed_form():
    # h constant h0 over the cycle, S = S0 (white) + A / f at each bias point; a kind of 4 copies:
    # white 4 h0^2 S0, flicker 4 h0^2 A / f
    h0, s0, a = 2e3, 1e-24, 1e-18
    fs = np.logspace(3, 10, 71)
    spectra = np.tile(s0 + a / fs, (12, 1))
    spectra[:, -1] = s0
    phases = np.arange(12) / 12
    kinds = (("n1", ("n1", "n2", "n3", "n4"), "ring"), ("m1", ("m1", "m2"), "mux"))
    isf = {k: (np.linspace(0, 0.9, 10), np.full(10, h0)) for k in ("n1", "m1")}
    bias = {k: (phases, fs, spectra) for k in ("n1", "m1")}
    f = np.logspace(4, 8, 5)
    nodes = budget.node_fm(isf, bias, kinds, f)
    assert nodes["n1"][0] == pytest.approx(4 * h0 ** 2 * s0, rel=1e-12)
    assert nodes["m1"][0] == pytest.approx(2 * h0 ** 2 * s0, rel=1e-12)
    assert np.allclose(nodes["n1"][1], 4 * h0 ** 2 * a / f, rtol=0.02, atol=0)
    white, flick = budget.source_fm(nodes, kinds, "mux")
    assert white == nodes["m1"][0]


def test_node_list_counts_the_mux():
    counted = {n for _, copies, _ in noise.KINDS for n in copies}
    mux = {n for _, copies, source in noise.KINDS if source == "mux" for n in copies}
    assert {"xmux.xp", "xmux.xn", "ip", "in"} <= mux
    assert {f"xring.s{k}{r}" for k in (1, 2, 3) for r in "pn"} | {"op", "on"} <= counted
    assert set(noise.HELD) == counted
    assert 20 <= noise.KICKS <= 50
    # every kind's node gets its share of the kicks, the mux's among them, in the deck's current sources
    per = noise.KICKS // len(noise.KINDS)
    flat = np.ones(noise.GRID)
    wanted = [(ph, node) for node, _, _ in noise.KINDS for ph in noise.targets([flat, flat], per)]
    times, nodes = noise.schedule(wanted, 1e-9, 300e-12)
    lines = noise._kick_sources(times, nodes, noise.KICK_Q).split("\n")
    kicked = [line.split()[2] for line in lines]
    for node, _, _ in noise.KINDS:
        assert kicked.count(node) == per
    assert kicked.count("xmux.xp") and kicked.count("ip")


def test_targets_follow_the_edges():
    per = 10
    phase = (np.arange(noise.GRID) + 0.5) / noise.GRID
    flat = np.ones(noise.GRID)
    assert np.allclose(np.sort(noise.targets([flat, flat], per)), (np.arange(per) + 0.5) / per, atol=1e-9)
    # an edge at 0.3 and one at 0.7, 0.02 wide: FLOOR of the kicks spread evenly, the rest within 0.1 of them
    # (AHEAD before, AFTER after)
    bump = np.exp(-0.5 * ((phase - 0.3) / 0.02) ** 2) + np.exp(-0.5 * ((phase - 0.7) / 0.02) ** 2)
    got = noise.targets([bump, bump], per)
    near = np.sum((np.abs(got - 0.3) < 0.1) | (np.abs(got - 0.7) < 0.1))
    assert near >= per * (1 - noise.FLOOR) - 0.5


def test_schedule_spaces_the_kicks_and_hits_their_phases():
    period = 330e-12
    wanted = [(ph, node) for node, _, _ in noise.KINDS for ph in np.linspace(0.05, 0.95, 10)]
    times, nodes = noise.schedule(wanted, 2e-9, period)
    gaps = np.diff([2e-9] + times) / period
    assert np.all(gaps >= noise.SETTLE + noise.GAP - 1e-9)
    # about SETTLE + GAP a kick: the greedy order wastes little
    assert np.mean(gaps) < noise.SETTLE + noise.GAP + 0.1
    got = sorted((round(((t - 2e-9) / period) % 1.0, 6), n) for t, n in zip(times, nodes))
    assert got == sorted((round(p, 6), n) for p, n in wanted)


def test_cycle_average_of_linear_interpolants():
    # h a triangle 0 at phase 0, 1 at 0.5: <h^2> = 1/3, <h> = 1/2; S = 2 - h: <h^2 S> = 2/3 - 1/4
    ph = np.array([0.0, 0.5])
    m = budget.interp_matrix(ph)
    h = m @ np.array([0.0, 1.0])
    assert np.mean(h ** 2) == pytest.approx(1 / 3, rel=1e-5)
    assert np.mean(h ** 2 * (m @ np.array([2.0, 1.0]))) == pytest.approx(2 / 3 - 1 / 4, rel=1e-5)
    # uneven phases, a constant: itself
    m = budget.interp_matrix(np.array([0.02, 0.1, 0.13, 0.6, 0.97]))
    assert np.allclose(m @ np.full(5, 3.0), 3.0, rtol=1e-12, atol=0)


def test_shifts_read_each_kick_from_the_crossings():
    # ten crossings a period (the five pairs both ways); kick j moves every crossing from 0.2 period after it
    # by q h_j; the reading must give h_j back, sign and size
    period = 300e-12
    tw = np.arange(0, 60 * period, period / 10) + 3e-12
    labels = np.arange(len(tw)) % 10
    wanted = [(ph, node) for node, _, _ in noise.KINDS for ph in np.linspace(0.03, 0.93, 10)]
    times, _ = noise.schedule(wanted, tw[labels == noise.RISE][4], period)
    h = np.linspace(-2e3, 5e3, len(times))
    moved = tw.copy()
    for t, hj in zip(times, h):
        moved[tw > t + 0.2 * period] += hj * noise.KICK_Q
    phase, got = noise.shifts(times, (tw, labels), (moved, labels), period)
    assert np.allclose(got, h, rtol=1e-6, atol=1e-3)  # s/C: h of a few 1e3
    rises = tw[labels == noise.RISE]
    expect = [((t + 0.5 * noise.KICK_W - rises[rises <= t][-1]) / period) % 1 for t in times]
    assert np.allclose(phase, expect)


def test_evaluate_prints_the_mux_as_its_own_term_and_the_nodes_add_up():
    f = budget.freq_grid()
    nodes = {"n1": (2e-13, 1e3 / f), "m1": (1e-13, 5e2 / f)}
    sources = dict(f=f, ring_white=2e-13, ring_flicker=1e3 / f, mux_white=1e-13, mux_flicker=5e2 / f, nodes=nodes,
                   vctl=np.full_like(f, 1e-14), vfix=np.full_like(f, 1e-14))
    loop = dict(alpha=2 / 512, beta=32 / 512, k_code=0.008, poles=(7e6, 12e6))
    r = budget.evaluate(sources, loop, sigma_det=0.2e-12, sigma_ref=0.3e-12)
    assert set(r["rms"]) >= {"ring", "mux", "vctl", "vfix", "modulator", "detector", "reference"}
    assert r["nodes"]["m1"] == pytest.approx(r["rms"]["mux"], rel=1e-9)
    assert r["nodes"]["n1"] == pytest.approx(r["rms"]["ring"], rel=1e-9)
    assert r["rj"] == pytest.approx(np.sqrt(sum(v ** 2 for v in r["rms"].values())), rel=1e-12)
    # the mux's white S_w is half the ring's: with the same flicker shape, its term is 1/sqrt(2) of the ring's
    assert r["rms"]["mux"] == pytest.approx(r["rms"]["ring"] / np.sqrt(2), rel=1e-6)
    assert 0 < r["rms_images"]["ring"] < r["rms"]["ring"]


def test_realigned_loop_by_monte_carlo():
    # white FM in time steps of T/16; the output read at 16 edges a cycle, realigned at each reference edge;
    # a loop that sets the next cycle's frequency from the cycle's error: c_k+1 = c_k - g delta_k / T, so
    # delta = D / (1 + L), L = g z^-1 / (1 - z^-1). Its spectrum from 15 to 40 MHz (images about 30 % there)
    # against fm_output at 16 edges: within 12 % (the simulated correction ramps within a cycle, the budget's
    # is smooth: a few % at these frequencies); the images dropped, a factor 2 on them or L's sign swapped miss
    p, k, g, sig = 16, 2 ** 16, 0.3, 1e-3
    dt = T / p
    rng = np.random.default_rng(5)
    y = np.concatenate([[0.0], np.cumsum(rng.normal(0, sig, k * p)) * dt])
    yk = y[::p][:k + 1]
    d = np.diff(yk)
    c = np.zeros(k)
    for i in range(k - 1):
        c[i + 1] = c[i] - g / T * (d[i] + T * c[i])
    x = ((y[:-1].reshape(k, p) - yk[:k, None]) + c[:, None] * (np.arange(p) * dt)[None, :]).ravel()
    nseg = p * 2048
    win = np.hanning(nseg)
    segs = np.array([x[i:i + nseg] for i in range(0, len(x) - nseg + 1, nseg // 2)])
    pxx = 2 * np.mean(np.abs(np.fft.rfft(segs * win, axis=1)) ** 2, axis=0) * dt / np.sum(win ** 2)
    f = np.fft.rfftfreq(nseg, dt)
    sel = (f > 15e6) & (f < 40e6)
    f, pxx = f[sel], pxx[sel]
    s_w = np.full_like(f, 2 * sig ** 2 * dt)
    lg = g / np.exp(2j * np.pi * f * T) / (1 - np.exp(-2j * np.pi * f * T))

    def ratio(base, img):
        return float(np.mean(pxx) / np.mean(base + img))

    base, img = budget.fm_output(f, s_w, lg, edges=p)
    assert ratio(base, img) == pytest.approx(1.0, abs=0.12)
    assert abs(ratio(base, 0 * img) - 1) > 0.25
    assert abs(ratio(base, 2 * img) - 1) > 0.2
    assert abs(ratio(*budget.fm_output(f, s_w, -lg, edges=p)) - 1) > 0.3
    # open loop the images are about 30 % of the baseband there
    base0, img0 = budget.fm_output(f, s_w, 0 * lg, edges=p)
    assert np.mean(img0) / np.mean(base0) > 0.3
