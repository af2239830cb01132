"""The DAC's fits (model/fit.py) on a stand-in simulator: known laws, poles, load and step responses in, the
same figures out (review DR-20, DR-21, DR-22)."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spicerun as sr  # noqa: E402
from model import fit  # noqa: E402

VDD = 0.7
POLES = (6.2e6, 11.6e6)
TAU = 0.3e-9                 # the stand-in step's time constant
OVER = {(28, 20): 0.5, (3, 11): 0.2}     # the stand-in step's overshoot in codes


def law(code, temp):
    """A stand-in static law: 9.7 mV a code, falling 0.275 mV a degree at code 16."""
    code = np.asarray(code, dtype=float)
    return 0.30 + 0.0097 * code - 0.000275 * temp * (1 + 0.002 * (code - 16))


def cap(v):
    return 4e-15 + 10e-15 * (v - 0.3)


def h_two_pole(f, poles):
    s = 2j * np.pi * np.asarray(f)
    return 1 / ((1 + s / (2 * np.pi * poles[0])) * (1 + s / (2 * np.pi * poles[1])))


def step_wave(a, b, temp):
    """vctl and os of the stand-in step a -> b: first order toward the landing level plus OVER codes."""
    v0, v1 = float(law(a, temp)), float(law(b, temp))
    code_v = abs(v1 - v0) / abs(b - a)
    target = v1 + np.sign(v1 - v0) * OVER[a, b] * code_v
    t = np.arange(0, fit.LINE_AT + fit.RESIDUE_AFTER + 0.1e-9, 1e-12)
    t0 = fit.LINE_AT + fit.LINE_EDGE / 2
    x = np.clip(t - t0, 0, None)
    v = v0 + (target - v0) * (1 - np.exp(-x / TAU))
    os_ = np.where((t > t0) & (t < t0 + 0.9e-9), VDD, 0.0)
    return t, v, os_


class StandIn:
    """Answers model/fit.py's decks as ngspice would, from the stand-in's known circuit."""

    def __init__(self, folder, poles=POLES):
        self.folder, self.poles, self.decks = folder, poles, []

    def run(self, name, body, title=None):
        self.decks.append(name)
        out = []
        if "dc vcode" in body:
            temp = float(sr.env("temp"))
            step = float(re.search(r"dc vcode 0 31 (\S+)", body)[1])
            for line in body.split("\n"):
                m = re.match(r"option temp = (\S+)", line)
                if m:
                    temp = float(m[1])
                m = re.match(r"wrdata (\S+) ", line)
                if m:
                    c = np.linspace(0, 31, round(31 / step) + 1)
                    np.savetxt(self.folder / m[1], np.column_stack([c, law(c, temp), c, 0.45 + 0 * c]))
        elif "alter Vctl" in body:
            levels = [float(x) for x in re.findall(r"alter Vctl dc = (\S+)", body)]
            out = [f"c_{k} = {cap(v):.6e}" for k, v in enumerate(levels)]
        elif "ac dec" in body:
            f = np.logspace(5, 9, 161)
            h = h_two_pole(f, self.poles)
            np.savetxt(self.folder / "fit_dac_ac.txt", np.column_stack([f, h.real, h.imag, f, 1 + 0 * f, 0 * f]))
        elif "tran" in body:
            a, b = (int(x) for x in re.search(r"_(\d\d)_(\d\d)$", name).groups())
            t, v, os_ = step_wave(a, b, float(sr.env("temp")))
            np.savetxt(self.folder / f"{name}.txt", np.column_stack([t, v, t, os_]))
        else:
            raise AssertionError(f"the stand-in does not know deck {name}")
        return "\n".join(out)


def install(sim, tmp_path, monkeypatch):
    """A stand-in simulator in place of ngspice, with the sign-off's environment of a typical run."""
    for key, value in dict(dir=tmp_path, temp=25, corner="tt_0p70v_25c", process="tt").items():
        monkeypatch.setenv(f"SIGNOFF_{key.upper()}", str(value))
    monkeypatch.setattr(sr, "run", sim.run)
    return sim


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    fit._LOAD.clear()
    return install(StandIn(tmp_path), tmp_path, monkeypatch)


def test_the_temperature_law_is_there_in_order(stand_in):
    d = fit.dac_fit(VDD)
    assert d["law_t"] == [0.0, 25.0, 100.0]
    assert len(d["law_v_t"]) == 3 and all(len(x) == 32 for x in d["law_v_t"])
    for tc, x in zip(d["law_t"], d["law_v_t"]):
        assert np.allclose(x, law(np.arange(32), tc), atol=1e-9)
    assert np.allclose(d["law_v"], d["law_v_t"][1])
    assert d["fall16_v"] == pytest.approx(0.0275, abs=1e-9)
    assert d["step_v_t"][0] > d["step_v_t"][1] > d["step_v_t"][2]
    assert len(d["vfix_t"]) == 3


def test_a_corner_at_an_end_of_the_range_repeats_that_end(stand_in, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    d = fit.dac_fit(VDD)
    assert d["law_t"] == [0.0, 100.0, 100.0]
    assert np.allclose(d["law_v_t"][1], d["law_v_t"][2])


def test_the_poles_come_back_from_a_two_pole_response():
    f = np.logspace(5, 9, 161)
    got = fit.two_pole_fit(f, h_two_pole(f, POLES))
    assert got == pytest.approx(POLES, rel=1e-3)
    doubled = fit.two_pole_fit(f, h_two_pole(f, (2 * POLES[0], 2 * POLES[1])))
    assert doubled[0] == pytest.approx(2 * POLES[0], rel=1e-3)
    assert abs(doubled[0] / POLES[0] - 1) > 0.5        # a factor of 2 in the poles is seen


def test_a_resonant_response_gives_no_poles():
    f = np.logspace(5, 9, 161)
    s = 2j * np.pi * f
    w0 = 2 * np.pi * 10e6
    assert fit.two_pole_fit(f, 1 / (1 + 0.2 * s / w0 + (s / w0) ** 2)) is None


def test_the_dac_fit_takes_the_poles_on_the_measured_load(stand_in):
    d = fit.dac_fit(VDD)
    assert d["poles_hz"] == pytest.approx(POLES, rel=1e-3)
    v = np.array(d["law_v"])
    assert d["load_f"] == pytest.approx(cap(v[16]), rel=1e-6)
    assert np.allclose(d["ring_c_f"], cap(v), rtol=1e-6)      # linear in vctl: the interpolation is exact
    # the .ac deck is loaded by the measured capacitance, not by a typed one
    ac = fit._dac_circuit(VDD, [], "vf fast 0 0")
    assert f"cload vctl 0 {cap(v[16]):.6e}" in ac


def test_the_load_must_be_measured_first(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fit._LOAD.clear()
    with pytest.raises(SystemExit):
        fit._dac_circuit(VDD, [], "vf fast 0 0")
    assert "not measured" in capsys.readouterr().err


def test_the_step_response_comes_back(stand_in):
    d = fit.dac_fit(VDD)
    assert d["step_codes"] == [[28, 20], [3, 11]] and d["step_dir"] == [-1, 1]
    for k, (a, b) in enumerate(fit.HOP_STEPS):
        v0, v1 = float(law(a, 25)), float(law(b, 25))
        code_v = abs(v1 - v0) / abs(b - a)
        span = abs(v1 - v0) + OVER[a, b] * code_v            # the stand-in's whole excursion
        mid = -TAU * math.log(1 - 0.5 * abs(v1 - v0) / span)
        assert d["step_mid_s"][k] == pytest.approx(mid, abs=1.5e-12)
        left = OVER[a, b] - span / code_v * math.exp(-(fit.RESIDUE_AFTER) / TAU)
        assert d["step_residue_code"][k] == pytest.approx(left, abs=2e-3)
        assert d["step_code_v"][k] == pytest.approx(code_v, rel=1e-9)
        wave = np.array(d["step_wave"][k])
        assert wave[0] == pytest.approx(0, abs=1e-6)
        assert wave[-1] == pytest.approx(1 + OVER[a, b] * code_v / abs(v1 - v0), rel=1e-3)
    assert d["oneshot_s"] == pytest.approx(0.9e-9, abs=2e-12)


def test_the_residue_is_signed_in_the_steps_direction():
    t = np.linspace(0, 5e-9, 5001)
    for v0, v1 in ((0.5, 0.4), (0.4, 0.5)):
        short = v1 - 0.3 * (v1 - v0) / 10          # 0.3 code short of the landing level, 10 codes a step
        v = np.where(t < 0.1e-9, v0, short)
        mid, residue, _ = fit.hop_response(t, v, 0.05e-9, v0, v1, abs(v1 - v0) / 10)
        assert residue == pytest.approx(-0.3, abs=1e-9)
        assert mid == pytest.approx(0.05e-9, abs=1.1e-12)


def test_law_at_interpolates_between_the_three_temperatures():
    dac = dict(law_v=law(np.arange(32), 25).tolist(), law_t=[0.0, 25.0, 100.0],
               law_v_t=[law(np.arange(32), tc).tolist() for tc in (0, 25, 100)])
    for tc in (0.0, 25.0, 62.5, 100.0):
        assert np.allclose(fit.law_at(dac, tc), law(np.arange(32), tc), atol=1e-12)
    assert np.allclose(fit.law_at(dac, 120.0), law(np.arange(32), 100))   # held at the ends
    # the middle is not either end, nor the ends swapped
    mid = fit.law_at(dac, 50.0)[16]
    assert abs(mid - law(16, 50)) < 1e-12 and abs(mid - law(16, 0)) > 0.01 and abs(mid - law(16, 100)) > 0.01
    # a corner at an end of the range (law_t with a repeated end)
    end = dict(dac, law_t=[0.0, 0.0, 100.0], law_v_t=[dac["law_v_t"][0], dac["law_v_t"][0], dac["law_v_t"][2]])
    assert np.allclose(fit.law_at(end, 50.0), law(np.arange(32), 50), atol=1e-12)


def test_lock_code_reads_the_law_at_its_temperature():
    codes = np.arange(32)
    dac = dict(law_v=law(codes, 25).tolist(), law_t=[0.0, 25.0, 100.0],
               law_v_t=[law(codes, tc).tolist() for tc in (0, 25, 100)])
    vm = float(law(16, 25))
    ring = dict(vm=vm, a=[3e9, 3e9, 0.0], b=[3e9, 3e9, 0.0], q_bow=0.0)     # f = 3 GHz (1 + (v - vm)/V), both ends
    # N fref = 3 GHz is reached where vctl = vm: code 16 at 25 C, code 16 + 0.275 * 75 / 9.7 at 100 C
    assert fit.lock_code(ring, dac, 12, 25.0) == pytest.approx(16.0, abs=0.01)
    hot = fit.lock_code(ring, dac, 12, 100.0)
    assert hot == pytest.approx(16 + float(law(16, 25) - law(16, 100)) / 0.0097, abs=0.05)
    assert hot > 18


# ---------------------------------------------------------------------------------------------- the ring
F0, KV, KT, KF, BOW, RATIO = 3.6e9, 1.0, -0.0011, 3.0, -0.007, 1.06


def ring_f(band, vctl, temp, vfix):
    """A stand-in ring: 6 % a band, 1 %/10 mV of vctl, -0.11 %/C with a bow, 3 %/10 mV of vfix."""
    return F0 * RATIO ** (band - 8) * (1 + KV * (vctl - 0.45)) * (1 + KT * temp) \
        * (1 + BOW * temp * (100 - temp) / 2500) * (1 + KF * (vfix - 0.45))


def source(body, line_start, t, default):
    m = re.search(rf"(?m)^{line_start} (.*)$", body)
    if not m:
        return np.full_like(t, default)
    value = m[1].strip()
    if value.startswith("pwl("):
        pts = np.array(value[4:-1].split(), dtype=float).reshape(-1, 2)
        return np.interp(t, pts[:, 0], pts[:, 1])
    return np.full_like(t, float(value.split()[-1]))


class RingStandIn:
    """Answers model/fit.py's ring sweeps: op and on of a ring at ring_f of the deck's lines at each instant."""

    def __init__(self, folder):
        self.folder, self.decks = folder, []

    def run(self, name, body, title=None):
        self.decks.append(name)
        temp = float(re.search(r"option temp = (\S+)", body)[1])
        stop = float(re.search(r"tran \S+ (\S+)", body)[1])
        t = np.arange(0, stop, 1e-12)
        vctl = source(body, "Vctl vctl 0", t, np.nan)
        vfix = source(body, "Vfix vfix 0", t, 0.45)
        high = sum((source(body, f"Vt{k} t{k} 0", t, np.nan) > VDD / 2).astype(int) for k in range(1, 16))
        f = ring_f(15 - high, vctl, temp, vfix)
        phase = np.cumsum(f) * 1e-12
        op = np.sin(2 * np.pi * phase)
        out = re.search(r"wrdata (\S+) v\(op\) v\(on\)", body)[1]
        np.savetxt(self.folder / out, np.column_stack([t, op, t, -op]))
        return ""


@pytest.fixture
def ring_stand_in(tmp_path, monkeypatch):
    return install(RingStandIn(tmp_path), tmp_path, monkeypatch)


def test_a_sweep_gives_each_segments_frequency(ring_stand_in):
    segs = [(4, 0.45, 0.0, 2.5e9), (4, 0.55, 0.0, 2.5e9), (5, 0.45, 0.0, 2.5e9), (3, 0.40, 0.0, 2.5e9)]
    got = fit._ring_sweep("sweep", segs, VDD, 0.0, "stand-in")
    want = [ring_f(b, v, 0.0, 0.45) for b, v, _, _ in segs]
    assert got == pytest.approx(want, rel=2e-5)
    assert abs(got[1] / got[0] - 1) > 0.05          # the lines stepped between the segments


def test_a_sweep_steps_vfix_only_from_a_source(ring_stand_in, capsys):
    segs = [(4, 0.45, -0.005, 2.5e9), (4, 0.45, 0.005, 2.5e9)]
    got = fit._ring_sweep("vfix", segs, VDD, 25.0, "stand-in", vfix=0.45)
    assert got == pytest.approx([ring_f(4, 0.45, 25.0, 0.445), ring_f(4, 0.45, 25.0, 0.455)], rel=2e-5)
    with pytest.raises(SystemExit):
        fit._ring_sweep("vfix_live", segs, VDD, 25.0, "stand-in")


def test_a_short_segment_runs_again_longer(ring_stand_in):
    segs = [(8, 0.45, 0.0, 1.3 * F0), (8, 0.50, 0.0, 1.3 * F0)]      # guessed 30 % above the frequency
    got = fit._sweep_runs("short", segs, VDD, 0.0, "stand-in")
    assert ring_stand_in.decks == ["short", "short_again"]
    assert got == pytest.approx([ring_f(8, v, 0.0, 0.45) for _, v, _, _ in segs], rel=2e-5)


def test_the_ring_fit_gives_the_stand_ins_law_back(ring_stand_in):
    codes = np.arange(32)
    law_v = 0.30 + 0.0097 * codes
    dac = dict(law_v=law_v.tolist(), step_v=0.0097, vfix=0.45)
    r = fit.ring_fit(VDD, 12, 25.0, dac)
    f8 = ring_f(8, law_v[16], 25.0, 0.45)
    assert r["band"] == int(round(8 + math.log(3e9 / f8) / math.log(fit.BAND_RATIO)))
    vm = law_v[16]
    assert r["kv_per_v"] == pytest.approx(KV / (1 + KV * (vm - 0.45)), rel=1e-3)
    assert r["k_per_code"] == pytest.approx(r["kv_per_v"] * 0.0097, rel=1e-9)
    assert r["rup"] == pytest.approx(RATIO, rel=1e-4) and r["rdn"] == pytest.approx(RATIO, rel=1e-4)
    assert r["q_bow"] == pytest.approx(BOW, abs=2e-5)
    assert r["temp_law_err_pct"] == pytest.approx(0.0, abs=2e-3)
    assert r["kfix_per_v"] == pytest.approx(KF, rel=1e-3)
    assert r["a"][0] == pytest.approx(ring_f(r["band"], vm, 0.0, 0.45), rel=2e-5)
    assert r["b"][0] == pytest.approx(ring_f(r["band"], vm, 100.0, 0.45), rel=2e-5)
    assert r["f_mid"] == pytest.approx(ring_f(r["band"], vm, 25.0, 0.45), rel=2e-5)
    assert set(r["f_band_codes"]) == {"0", "100"} and all(len(v) == 5 for v in r["f_band_codes"].values())
