"""The README's commands stop with a clear message on a bad argument, before any simulation."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(*args):
    return subprocess.run(["make", "-s", *args], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_divide_ratio_below_range_is_refused():
    done = make("lock", "N=11")
    assert done.returncode != 0
    assert "N=11 is not a divide ratio" in done.stderr and "12 to 18" in done.stderr


def test_divide_ratio_above_range_is_refused():
    done = make("fast", "N=19")
    assert done.returncode != 0
    assert "N=19 is not a divide ratio" in done.stderr


def test_divide_ratio_that_is_no_number_is_refused():
    done = make("lock", "N=sixteen")
    assert done.returncode != 0
    assert "N=sixteen" in done.stderr


def test_unknown_corner_is_refused():
    done = make("lock", "CORNER=nokit_0p70v_25c")
    assert done.returncode != 0
    assert "there is no corner 'nokit_0p70v_25c'" in done.stderr
    assert "tt_0p70v_25c" in done.stderr
