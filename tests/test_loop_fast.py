"""The fast loop bench: the real loop logic (through d_cosim) closes the loop on the behavioural blocks.

It runs the same bench script as the transistor loop (benches/loop.py), so it also tests the bench's
operating-point search, the preset, the alignment of the reference and the lock measurement."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_fast_loop_locks_at_n16():
    done = subprocess.run(["signoff", "sim", "signoff/sasra.toml", "loop_fast", "--corner", "tt_0p70v_25c"],
                          cwd=ROOT, capture_output=True, text=True, timeout=1200)
    line = next((line for line in done.stdout.split("\n") if line.startswith("loop_fast tt_0p70v_25c")), "")
    assert line, done.stdout + done.stderr
    figures = dict(re.findall(r"(\w+)=([-\d.e+]+)", line))
    assert figures.get("locked") == "1", line
    assert float(figures["rl_err_noskew_ps"]) < 8, line
    assert abs(float(figures["mean_period_ps"]) - 250.0) < 0.05, line
