"""The hop bench's stand-ins for the logic's lines, without a simulation: the rounding of a cleared modulator,
the lines that move on a hop and their timing, and the static per-cycle error of a ring frequency."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import hop  # noqa: E402


@pytest.mark.parametrize("code, rounded", [(8.0, 8), (8.49, 8), (8.5, 9), (8.51, 9), (23.999, 24), (0.25, 0)])
def test_landing_code_is_rounded_as_the_cleared_modulator_rounds_it(code, rounded):
    assert hop.logic_round(code) == rounded


def test_rounding_reads_the_rtl_rule():
    # rtl/dsm2.sv: q = floor((v + 256) / 512), v the 5.9 preload in LSB
    text = (ROOT / "rtl" / "dsm2.sv").read_text()
    assert "vr     = v + 17'sd256" in text and "q_full = 8'(vr >>> 9)" in text


def test_a_hop_up_moves_one_band_line_and_the_dac_lines_between_the_codes():
    before = {**hop.loop.dac_levels(16), **hop.loop.band_levels(8)}
    after = {**hop.loop.dac_levels(8), **hop.loop.band_levels(9)}
    moved = hop.changed(before, after)
    assert [k for k in moved if k.startswith("b")] == ["b7"]           # band 8 -> 9 drops load 7
    assert [k for k in moved if k.startswith("t")] == [f"t{i}" for i in range(8, 16)]
    assert after["b7"] == 0 and before["b7"] == 1


def test_a_hop_down_connects_the_next_load():
    moved = hop.changed({**hop.loop.dac_levels(16), **hop.loop.band_levels(8)}, {**hop.loop.dac_levels(24), **hop.loop.band_levels(7)})
    assert [k for k in moved if k.startswith("b")] == ["b8"]


def test_lines_ramp_at_the_edge_and_only_the_band_line_takes_the_shift():
    before = {**hop.loop.dac_levels(16), **hop.loop.band_levels(8)}
    after = {**hop.loop.dac_levels(15), **hop.loop.band_levels(9)}
    lines = hop.step_lines(before, after, 10e-9, band_shift=300e-12)
    text = "\n".join(lines)
    times = lambda name: [float(x) for x in re.findall(r"(\d\.\d+e-\d+)", next(l for l in lines if l.startswith(f"V{name} ")))]  # noqa: E731,E741
    assert times("t15") == pytest.approx([10e-9, 10.02e-9])
    assert times("b7") == pytest.approx([10.3e-9, 10.32e-9])
    # fast: high for one reference cycle from the same edge
    assert times("fast") == pytest.approx([10e-9, 10.02e-9, 14e-9, 14.02e-9])
    assert "Vt3 t3 0 {vdd*1}" in text and "Vb1 b1 0 {vdd*1}" in text


def test_static_error_of_a_fast_ring_is_early():
    assert hop.static_delta_ps(16 * 250e6, 16) == pytest.approx(0.0, abs=1e-9)
    assert hop.static_delta_ps(16 * 250e6 * 1.01, 16) == pytest.approx(-39.6, abs=0.1)


def test_the_hop_lines_follow_the_clock_edge_with_the_logic_delays(tmp_path):
    """A small deck: a clock, the bench's flops and bridges; the lines move once, 70 ps after the hop edge (50 ps
    bridge, 10 ps flop, half the 20 ps edge), fast for one cycle, and the stand-in's band line later by its delay."""
    import subprocess
    before = {**hop.loop.dac_levels(16), **hop.loop.band_levels(8)}
    after = {**hop.loop.dac_levels(9), **hop.loop.band_levels(9)}
    found = {}
    for delay in (0.0, 220e-12):
        deck = "\n".join(["* hop lines", ".param vdd=0.7", "Vclk clk 0 pulse(0 0.7 2n 10p 10p 1.99n 4n)",
                          *hop.logic_lines(before, after, 9e-9, delay), ".tran 1p 16n", ".control", "run",
                          "meas tran tc when v(clk)=0.35 rise=3", "meas tran tf when v(fast)=0.35 rise=1",
                          "meas tran tff when v(fast)=0.35 fall=1", "meas tran tb when v(b7)=0.35 fall=1",
                          "meas tran tt when v(t12)=0.35 fall=1", "print v(b7)[0] v(t12)[0]", ".endc", ".end"])
        (tmp_path / "d.sp").write_text(deck + "\n")
        done = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        vals = {k: float(v) for k, v in re.findall(r"(?m)^(\w+(?:\[0\])?|v\(\w+\)\[0\])\s*=\s*([-\d.e+]+)", done.stdout)}
        assert {"tc", "tf", "tff", "tb", "tt"} <= set(vals), done.stdout + done.stderr
        found[delay] = vals
    for delay, v in found.items():
        assert v["tc"] == pytest.approx(10.0e-9, abs=10e-12)
        assert v["tf"] - v["tc"] == pytest.approx(70e-12, abs=3e-12)
        assert v["tt"] == pytest.approx(v["tf"], abs=1e-12)
        assert v["tff"] - v["tf"] == pytest.approx(4e-9, abs=2e-12)
        assert v["tb"] - v["tf"] == pytest.approx(delay, abs=2e-12)
        assert v["v(b7)[0]"] == pytest.approx(0.7) and v["v(t12)[0]"] == pytest.approx(0.7)
