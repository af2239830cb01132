"""The ripple bench's computation (benches/ripple.py) on made-up numbers, against values worked out by hand."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import ripple  # noqa: E402

TREF = 4e-9


def test_paths_by_superposition():
    # made up, ps: the ring's own path -0.05 ps/mV (249 and 251 ps at +-20 mV), vfix's -0.02 (249.6, 250.4),
    # vctl's -0.03 (249.4, 250.6): the total -0.10 ps/mV, -1e-10 s/V
    per = {("own", -0.020): 251.0e-12, ("own", 0.020): 249.0e-12, ("vfix", -0.020): 250.4e-12,
           ("vfix", 0.020): 249.6e-12, ("vctl", -0.020): 250.6e-12, ("vctl", 0.020): 249.4e-12}
    g, g_tot = ripple.path_slopes(per)
    assert g["own"] == pytest.approx(-0.05e-12 / 1e-3, rel=1e-9)
    assert g["vfix"] == pytest.approx(-0.02e-12 / 1e-3, rel=1e-9)
    assert g["vctl"] == pytest.approx(-0.03e-12 / 1e-3, rel=1e-9)
    assert g_tot == pytest.approx(-1e-10, rel=1e-9)
    # paths of opposite sign nearly cancel in the total (as at ff): vctl's +0.06 ps/mV leaves -0.01 ps/mV
    per[("vctl", -0.020)], per[("vctl", 0.020)] = 248.8e-12, 251.2e-12
    g, g_tot = ripple.path_slopes(per)
    assert g["vctl"] == pytest.approx(0.06e-12 / 1e-3, rel=1e-9)
    assert g_tot == pytest.approx(-0.01e-12 / 1e-3, rel=1e-6)
    # vfix's gain: the vfix decks' 0.8 ps over vfix levels 2 mV apart, of a 250 ps period: 0.4 ps/mV, 1.6 /V
    assert ripple.vfix_gain(per, 0.446e0, 0.448e0, 250e-12) == pytest.approx(1.6, rel=1e-9)


def test_block_paths_share_out_vctl():
    # made up: the ring's own path -0.05 ps/mV, vfix's -0.02, vctl's -0.03; vctl moves 8 mV over the +-20 mV of
    # the one supply, 2 mV of it with the bias cell's supply alone and 6 mV with the DAC's alone: the bias cell's
    # path -0.02 - 0.03 / 4 = -0.0275 ps/mV, the DAC's -0.0225, and the three add up to the total -0.10
    g = {"own": -0.05e-9, "vfix": -0.02e-9, "vctl": -0.03e-9}
    levels = {-0.020: (0.466, 0.36, 0.447), 0.0: (0.470, 0.36, 0.448), 0.020: (0.474, 0.36, 0.449),
              ("bias", -0.020): (0.469, 0.36, 0.447), ("bias", 0.020): (0.471, 0.36, 0.449),
              ("dac", -0.020): (0.467, 0.36, 0.448), ("dac", 0.020): (0.473, 0.36, 0.448)}
    paths, share = ripple.block_paths(g, levels)
    assert share["bias"] == pytest.approx(0.25, rel=1e-9)
    assert share["dac"] == pytest.approx(0.75, rel=1e-9)
    assert paths["ring"] == pytest.approx(-0.05e-9, rel=1e-12)
    assert paths["bias"] == pytest.approx(-0.0275e-9, rel=1e-9)
    assert paths["dac"] == pytest.approx(-0.0225e-9, rel=1e-9)
    assert sum(paths.values()) == pytest.approx(-0.10e-9, rel=1e-9)
    # moves that do not superpose: the shares' sum shows it (2 + 5 of 8 mV), and the paths miss the total by
    # vctl's path times the rest
    levels[("dac", 0.020)] = (0.472, 0.36, 0.448)
    paths, share = ripple.block_paths(g, levels)
    assert share["bias"] + share["dac"] == pytest.approx(0.875, rel=1e-9)
    assert sum(paths.values()) == pytest.approx(-0.10e-9 + 0.125 * 0.03e-9, rel=1e-9)


def test_control_line_parabola():
    # vctl 462.824, 467.283, 471.416 mV at vdd -20, 0, +20 mV (tt's levels): slope 0.21480 V/V, curvature
    # (471.416 - 2 x 467.283 + 462.824) mV / (2 x 400 mV^2) = -0.4075 / V
    mid, a, b = ripple.quadratic(0.462824, 0.467283, 0.471416)
    assert mid == 0.467283
    assert a == pytest.approx(0.2148, rel=1e-9)
    assert b == pytest.approx(-0.326e-3 / (2 * 0.02 ** 2), rel=1e-9)
    for x, want in ((-0.02, 0.462824), (0.0, 0.467283), (0.02, 0.471416)):
        assert mid + a * x + b * x * x == pytest.approx(want, abs=1e-12)


def test_check_linearity_from_the_second_harmonic():
    # T(v) = 250 ps - 0.1 ps/mV v - 0.0008 ps/mV^2 v^2 (made up) under v = 20 mV sin(2 pi f t), sampled 40 times a
    # period with a drift: the one-sided slope from 0 to +10 mV is -0.1 - 0.008 = -0.108 ps/mV, 8 % steeper
    f = 100e6
    t = 1e-9 + (np.arange(40) + 0.5) / 40 / f
    v = 20 * np.sin(2 * np.pi * f * t)
    p = (250 - 0.1 * v - 0.0008 * v ** 2) * 1e-12 + 0.01e-12 * (t - t[0]) / 1e-8
    p0, c, s = ripple.harmonic_fit(t, p, f)
    assert s[0] == pytest.approx(-0.1e-12 * 20, rel=1e-6)                 # g A
    assert c[1] == pytest.approx(0.0008e-12 * 400 / 2, rel=1e-6)          # -k A^2 / 2
    assert ripple.check_linearity(c, s) == pytest.approx(8.0, rel=1e-6)
    # a bend of the other sign: 8 % less steep
    p = (250 - 0.1 * v + 0.0008 * v ** 2) * 1e-12
    p0, c, s = ripple.harmonic_fit(t, p, f)
    assert ripple.check_linearity(c, s) == pytest.approx(-8.0, rel=1e-6)


def test_open_loop_accumulation_over_a_reference_cycle():
    # g = 0.0625 ps/mV of a 250 ps period (N = 16): relative 2.5e-4 a mV; 20 mV gives 5e-3 of relative period;
    # over Tref = 4 ns that is 20 ps of the Nth edge, times sinc(1 MHz x 4 ns) = sin(0.004 pi)/(0.004 pi)
    # = 0.99997368; the realigned cycle takes 15/16 of it: 18.75 ps, a free cycle 1/16: 1.25 ps
    delta = ripple.open_loop_delta(0.0625e-9, 0.020, 1e6, 16, TREF)
    sinc = math.sin(0.004 * math.pi) / (0.004 * math.pi)
    assert delta == pytest.approx(20e-12 * sinc, rel=1e-12)
    assert sinc == pytest.approx(0.99997368, abs=1e-8)
    free, realigned = ripple.cycle_deviations(20e-12, 16)
    assert free == pytest.approx(1.25e-12)
    assert realigned == pytest.approx(-18.75e-12)
    # the free cycles' and the realigned cycle's deviations add to nothing over the reference cycle
    assert 15 * free + realigned == pytest.approx(0.0, abs=1e-24)


def test_suppression_of_a_proportional_loop_with_fast_poles():
    # alpha = 0, poles far above the reference (1e15 and 2e15 Hz): P(z) = k T z^-1 (the code's step acts on the
    # whole next cycle), L = K beta k T z^-2. With K beta k T = 0.5: at low frequency L = 0.5, |1/(1+L)| = 2/3;
    # at f = 1/(4 Tref) = 62.5 MHz z^-2 = -1, L = -0.5, |1/(1+L)| = 2; at 1/(8 Tref) z^-2 = -j, |1/(1 - 0.5 j)|
    # = 1/sqrt(1.25) = 0.894427
    k, beta = 0.01, 0.25
    kbb = 0.5 / (beta * k * TREF)
    loop = dict(alpha=0.0, beta=beta, k_code=k, poles=[1e15, 2e15])
    assert ripple.suppression(1.0, kbb, loop) == pytest.approx(2 / 3, rel=1e-6)
    assert ripple.suppression(62.5e6, kbb, loop) == pytest.approx(2.0, rel=1e-6)
    assert ripple.suppression(31.25e6, kbb, loop) == pytest.approx(1 / math.sqrt(1.25), rel=1e-6)


def test_detector_gain_for_a_sinusoid_in_noise():
    sigma = 1e-12
    # small sinusoid: the noise's linear gain sqrt(2/pi)/sigma = 0.797885 per ps
    assert ripple.relay_gain(1e-3 * sigma, sigma) * 1e-12 == pytest.approx(math.sqrt(2 / math.pi), rel=1e-5)
    # a sinusoid 100 sigma: the relay's 4/(pi a) = 0.0127324 per ps (noise changes it by under 0.1 %)
    assert ripple.relay_gain(100e-12, sigma) * 1e-12 == pytest.approx(4 / (math.pi * 100), rel=1e-3)


def test_ripple_suppression_fixed_point_with_a_flat_loop():
    # the proportional loop above at 1 Hz: |1/(1+L)| = 1/(1 + 0.5 G/G0), G the detector's gain, G0 its noise gain.
    # A ripple far below sigma: G = G0, 2/3. A large ripple: delta_open = 300 ps, sigma = 1 ps: a = 300 s (s the
    # suppression), G/G0 = (4/(pi a)) / sqrt(2/pi) ps = 1.595769 / a[ps]; s = 1 / (1 + 0.797885 / (300 s)) so
    # s + 0.797885 / 300 = 1: s = 0.997340 (the detector is saturated: the loop hardly acts)
    k, beta = 0.01, 0.25
    sigma = 1e-12
    kbb = math.sqrt(2 / math.pi) / sigma
    loop = dict(alpha=0.0, beta=beta, k_code=k, poles=[1e15, 2e15])
    loop["beta"] = 0.5 / (kbb * k * TREF)
    small, a, _ = ripple.ripple_suppression(1e-15, sigma, 1.0, loop)
    assert small == pytest.approx(2 / 3, rel=1e-5)
    big, a, gain = ripple.ripple_suppression(300e-12, sigma, 1.0, loop)
    s = 1 - 0.797885 / 300
    assert s == pytest.approx(0.997340, abs=1e-6)
    assert big == pytest.approx(s, rel=2e-4)
    assert a == pytest.approx(300e-12 * big)


def test_sine_fit_finds_the_amplitude():
    # periods 250 ps + 0.8 ps sin(2 pi 10 MHz t + 0.3) + a drift of 0.1 ps over the window: amplitude 0.8 ps
    t = np.linspace(4e-9, 104e-9, 401)
    p = 250e-12 + 0.8e-12 * np.sin(2 * np.pi * 10e6 * t + 0.3) + 0.1e-12 * (t - 4e-9) / 100e-9
    amp, p0 = ripple.sine_fit(t, p, 10e6)
    assert amp == pytest.approx(0.8e-12, rel=1e-6)
    assert p0 == pytest.approx(250.05e-12, rel=1e-6)
