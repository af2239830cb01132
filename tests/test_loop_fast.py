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


def run_loop(*args):
    return subprocess.run(["python3", "benches/loop.py", *args], cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_hold_only_needs_its_skew_and_a_step_that_runs():
    # the step comparison's options (review DR-12) are checked before any deck is written
    for args, said in ((["--hold-only", "pos"], "go together"), (["--skew-ps", "1.0"], "go together"),
                       (["--hold-only", "pos", "--skew-ps", "-1"], "go together"),
                       (["--step-ps", "5"], "3 ps or less"),
                       (["--behavioural", "--hold-only", "pos", "--skew-ps", "1.0"], "not with --behavioural")):
        done = run_loop(*args)
        assert done.returncode != 0 and said in done.stderr, (args, done.stderr[-500:])


def test_a_deck_ends_after_the_lines_of_its_last_read_edge():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import loop
    t_on = 3.3e-9
    for cycles in (loop.SETTLE_CYCLES + loop.HOLD_CYCLES + 1, loop.STEP_AT + loop.STEP_WINDOW + 1):
        end = loop.deck_end(t_on, cycles)
        # the last reference edge read lands about RELEASE_LEAD + cycles - 1 cycles after release (up to 20 ps
        # later: the start's phase error); its lines are read READ_AFTER after the clock edge before it
        last_edge = t_on + (loop.RELEASE_LEAD + cycles - 1) * loop.TREF + 20e-12
        assert last_edge + loop.READ_AFTER < end < last_edge + 0.5 * loop.TREF
