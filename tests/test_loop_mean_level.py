"""Loop bench: the held DAC's line share (benches/loop.py, mean_level) on a stand-in DAC law."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

V0, STEP = 0.46, 0.009          # vctl at code 18 and a code's step (V), as at ss


def law(outlier=None):
    """A stand-in bias_dac_op: vctl linear in line t18's share, with one operating point off the branch."""
    def op(code, includes, level=None):
        if level is None:
            return {"vctl": V0 + (code - 18) * STEP}
        if outlier is not None and abs(level - outlier) < 1e-9:
            return {"vctl": V0 + 0.25 * STEP}
        return {"vctl": V0 + level * STEP}
    return op


class Stop(Exception):
    pass


def stop(message):
    raise Stop(message)


def test_bisects_to_the_mean(monkeypatch):
    monkeypatch.setattr(loop, "bias_dac_op", law())
    c, share, err = loop.mean_level(18.3, [])
    assert c == 18
    assert share == pytest.approx(0.3, abs=1e-3)
    assert abs(err) < 1e-3


def test_an_off_branch_point_is_taken_again(monkeypatch):
    # the third bisection point (0.625, above the target) lands off the branch, below the bracket: read as
    # it stands it would send the bisection above 0.625
    monkeypatch.setattr(loop, "bias_dac_op", law(outlier=0.625))
    monkeypatch.setattr(loop.sr, "fail", stop)
    c, share, err = loop.mean_level(18.6, [])
    assert share == pytest.approx(0.6, abs=1e-3)
    assert abs(err) < 1e-3


def test_a_level_it_cannot_reach_stops_the_bench(monkeypatch):
    def flat(code, includes, level=None):
        if level is None:
            return {"vctl": V0 + (code - 18) * STEP}
        return {"vctl": V0 + (0.9 if level > 0.5 else 0.0) * STEP}
    monkeypatch.setattr(loop, "bias_dac_op", flat)
    monkeypatch.setattr(loop.sr, "fail", stop)
    with pytest.raises(Stop, match="from the preset's mean level"):
        loop.mean_level(18.5, [])
