"""Known answers of the model deck (model/deck.py): the ring's per-cycle error under a constant frequency error,
with realignment on, off and switched on, and with restart held; each on a small deck of model_deck's own text
with the logic replaced by fixed lines (a few seconds of ngspice each).

A ring slow by x ppm (f = N fref (1 - x 1e-6)) runs late by x 1e-6 Tref a cycle: delta = +x Tref a cycle when
each cycle starts at a realigned edge, and delta grows by x Tref a cycle when none does. The tolerance of each
assertion is TOL of the answer: a factor of 2 is off by 50 % or 100 % of it and a swapped sign by 200 %, so
either fails."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import deck, logic  # noqa: E402

N = 12
BAND = 4
CYCLES = 12
TOL = 0.02                     # of the answer: far below the 50 % of a factor of 2 and the 200 % of a sign


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("osdi") / "ring_phase.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ring_phase.va"), "-o", str(out)], capture_output=True,
                          text=True)
    assert done.returncode == 0 and out.exists(), done.stderr
    return out


def _fit(ppm):
    """A ring at N fref (1 - ppm 1e-6) at every vctl, temperature and in band BAND; a DAC and detector that
    play no part."""
    f = N / deck.TREF * (1 - ppm * 1e-6)
    ring = dict(band=BAND, vm=0.45, a=[f, 0.0, 0.0], b=[f, 0.0, 0.0], q_bow=0.0, rup=1.06, rdn=1.06)
    c = 200e-15
    return dict(corner="nokit", ring=ring, start_v=0.45,
                dac=dict(law_v=list(0.3 + 0.01 * np.arange(32)), oneshot_s=1e-9, c=c,
                         r1=1 / (2 * np.pi * 7e6 * c), r2=1 / (2 * np.pi * 12e6 * c)),
                detector=dict(offset_ps=0.0, window_ps=1.0, hyst_ps=0.0))


def _stand_in(rl_en, restart="0"):
    """Fixed lines in place of the logic (band BAND, code 16, tracking, fast 0), rl_en and restart from the given
    source values (a number, or a pwl)."""
    text = deck.stand_in(logic.MODEL_LINES, dict(band=BAND, code=16))
    for key, value in (("rl_en", rl_en), ("restart", restart)):
        line = logic.MODEL_LINES[key]
        old = [x for x in text.split("\n") if x.startswith(f"As_{line} ")]
        assert len(old) == 1
        text = text.replace(old[0], f"Vs_{line} s_{line} 0 {value}\nAs_{line} [s_{line}] [d_{line}] s_adc")
    return text


def _deltas(tmp_path, osdi, ppm, rl_en, restart="0", delta0=0.0):
    """delta just before the edges T0 + k Tref, k = 0 .. CYCLES - 1."""
    text = deck.model_deck(_fit(ppm), osdi, _stand_in(rl_en, restart), N, 25.0, CYCLES, lines_of=logic.MODEL_LINES,
                           record="kat", observe=["rl_en"], vectors=("err",), delta0_ps=delta0)
    (tmp_path / "kat.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "kat.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    data = np.loadtxt(tmp_path / "kat.dat", ndmin=2)
    edges = deck.T0 + deck.TREF * np.arange(CYCLES)
    assert data[-1, 0] >= edges[-1] - deck.SAMPLE_BEFORE
    return np.interp(edges - deck.SAMPLE_BEFORE, data[:, 0], data[:, 1]), edges


@pytest.mark.parametrize("ppm", [500.0, -500.0, 2000.0])
def test_realigned_cycles_each_show_x_tref(tmp_path, osdi, ppm):
    d, _ = _deltas(tmp_path, osdi, ppm, rl_en="1")
    want = ppm * 1e-6 * deck.TREF * 1e12                         # ps a cycle: +2 ps at 500 ppm slow
    # edge 0 closes the free run from time 0; each later edge closes one realigned cycle
    assert d[1:] == pytest.approx(np.full(CYCLES - 1, want), rel=TOL)


@pytest.mark.parametrize("ppm", [500.0, -1000.0])
def test_without_realignment_the_error_grows_x_tref_a_cycle(tmp_path, osdi, ppm):
    d, _ = _deltas(tmp_path, osdi, ppm, rl_en="0")
    want = ppm * 1e-6 * deck.TREF * 1e12
    assert np.diff(d) == pytest.approx(np.full(CYCLES - 1, want), rel=TOL)
    # a start of delta0 carries through: the same run from 3 ps more is 3 ps more at every edge
    d3, _ = _deltas(tmp_path, osdi, ppm, rl_en="0", delta0=3.0)
    assert d3 - d == pytest.approx(np.full(CYCLES, 3.0), abs=TOL * 3.0)


def test_realignment_switched_on_ends_the_accumulation(tmp_path, osdi):
    """rl_en rises in the middle of cycle 5 (between edges 5 and 6): edges 1 .. 6 close cycles that began at
    no realigned edge (the first realigned edge is 6), so delta grows by x Tref a cycle there (from its value at
    edge 0, which holds the lines' start at time 0); then x Tref a cycle."""
    ppm = 800.0
    t_on = deck.T0 + 5.5 * deck.TREF
    d, edges = _deltas(tmp_path, osdi, ppm, rl_en=f"pwl(0 0 {t_on:.6e} 0 {t_on + 1e-12:.6e} 1)")
    want = ppm * 1e-6 * deck.TREF * 1e12
    assert d[:7] - d[0] == pytest.approx(ppm * 1e-6 * (edges[:7] - edges[0]) * 1e12, rel=TOL, abs=1e-9)
    assert d[7:] == pytest.approx(np.full(CYCLES - 7, want), rel=TOL)


def test_restart_holds_the_error_at_zero(tmp_path, osdi):
    """restart high throughout, realignment on or off: delta is 0 at every edge (against x Tref = 4 ps)."""
    for rl in ("0", "1"):
        d, _ = _deltas(tmp_path, osdi, 1000.0, rl_en=rl, restart="1")
        assert np.all(np.abs(d) <= TOL * 1000.0 * 1e-6 * deck.TREF * 1e12)


@pytest.mark.parametrize("bands", [2, -1])
def test_a_ring_shift_runs_the_ring_as_another_band(tmp_path, osdi, bands):
    """The ring's law shifted by whole bands in the middle of cycle 5 (a forced loss, benches/bringup.py): the ring
    at N fref before, rup^bands (rdn below) times as fast after, each realigned cycle (1 - that ratio) Tref:
    -494 ps at +2 bands, +226 ps at -1 (a factor of 2 or a swapped sign is far beyond TOL)."""
    fit = _fit(0.0)
    t_step = deck.T0 + 5.5 * deck.TREF
    text = deck.model_deck(fit, osdi, _stand_in("1"), N, 25.0, CYCLES, lines_of=logic.MODEL_LINES, record="kat",
                           observe=["rl_en"], vectors=("err",), ring_shift=(t_step, float(bands)))
    data = _run(tmp_path, text, "kat")
    edges = deck.T0 + deck.TREF * np.arange(CYCLES)
    d = np.interp(edges - deck.SAMPLE_BEFORE, data[:, 0], data[:, 1])
    ratio = (fit["ring"]["rup"] if bands > 0 else fit["ring"]["rdn"]) ** bands
    assert np.all(np.abs(d[1:6]) <= 1e-3)
    assert d[7:] == pytest.approx(np.full(CYCLES - 7, (1 - ratio) * deck.TREF * 1e12), rel=TOL)


def _run(tmp_path, text, name):
    (tmp_path / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    return np.loadtxt(tmp_path / f"{name}.dat", ndmin=2)


LAW_T = [0.0, 40.0, 100.0]
LAW16 = [0.50, 0.48, 0.44]       # V at code 16: 0.5 mV a degree to 40 C, then 0.667 mV a degree


@pytest.mark.parametrize("temp, want", [(0.0, 0.50), (20.0, 0.49), (40.0, 0.48), (70.0, 0.46), (100.0, 0.44),
                                        (-10.0, 0.50), (110.0, 0.44)])
def test_the_dac_law_follows_the_temperature_node(tmp_path, osdi, temp, want):
    """vo at code 16 from three laws (0, 40, 100 C), linear in between, held beyond: the ends, the corner and a
    point in each segment. The slopes move vo 10 to 20 mV from the nearest measured law: a factor of 2 on a
    slope or a swapped sign is 10 mV or more off at 20 and 70 C (and the ends' values are 60 mV apart),
    against a tolerance of 0.5 mV."""
    fit = _fit(0.0)
    base = np.array(fit["dac"]["law_v"])
    fit["dac"].update(law_t=LAW_T, law_v_t=[list(base - base[16] + v) for v in LAW16])
    text = deck.model_deck(fit, osdi, deck.stand_in(logic.MODEL_LINES, dict(band=BAND, code=16)), N, temp, 3,
                           lines_of=logic.MODEL_LINES, record="law", observe=["rl_en"], vectors=("vo", "temp"))
    data = _run(tmp_path, text, "law")
    at = deck.T0 + 2 * deck.TREF
    assert float(np.interp(at, data[:, 0], data[:, 3])) == pytest.approx(temp, abs=1e-9)   # wrdata: t, vo, t, temp
    assert float(np.interp(at, data[:, 0], data[:, 1])) == pytest.approx(want, abs=0.5e-3)


def test_the_one_shot_shape_meets_its_midpoint_and_residue():
    """hop_shape's (tau, over) put dac_step's midpoint and its level RESIDUE_AFTER on where they were asked,
    each direction; a shape without the measurements is the plain switch (TAU_FAST, no overshoot)."""
    d = dict(_fit(0.0)["dac"], oneshot_s=0.95e-9, step_codes=[[28, 20], [3, 11]], step_dir=[-1, 1],
             step_mid_s=[227e-12, 173e-12], step_residue_code=[0.50, 0.21])
    shape = deck.hop_shape(d)
    for (mid, res, codes), direction in zip(zip(d["step_mid_s"], d["step_residue_code"], d["step_codes"]), (-1, 1)):
        t, v = deck.dac_step(d, *shape[direction])
        k = int(np.argmax(v >= 0.5))
        assert t[k] == pytest.approx(mid, abs=2e-12)
        assert (v[-1] - 1) * abs(codes[1] - codes[0]) == pytest.approx(res, abs=0.01)
    plain = deck.hop_shape(_fit(0.0)["dac"])
    assert plain == {1: (deck.TAU_FAST, 0.0), -1: (deck.TAU_FAST, 0.0)}
