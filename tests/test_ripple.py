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


def test_slopes_are_central_differences():
    # T = 250 ps - 0.06 ps/mV dv + 0.5 ps/mV^2... made up: 250, 249.4, 248.8 at +-10 mV with a bend at +-20 mV:
    # T(-20) = 251.25, T(-10) = 250.6, T(+10) = 249.4, T(+20) = 248.85 ps
    # slope at +-20: (248.85 - 251.25) / 40 mV = -0.06 ps/mV; at +-10: (249.4 - 250.6) / 20 = -0.06 ps/mV
    periods = {-0.020: 251.25e-12, -0.010: 250.6e-12, 0.0: 250e-12, 0.010: 249.4e-12, 0.020: 248.85e-12}
    g20, g10 = ripple.slopes(periods)
    assert g20 == pytest.approx(-0.06e-12 / 1e-3, rel=1e-9)
    assert g10 == pytest.approx(-0.06e-12 / 1e-3, rel=1e-9)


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
