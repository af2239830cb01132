"""Bench minutes: wall from the run folder's files, CPU from the bench's own file."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make_run(spec, bench, run, start, end, cpu=None):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    for name, when in (("header.spice", start), ("command.log", end)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (when, when))
    if cpu is not None:
        (folder / "cpu_s.txt").write_text(f"{cpu}\n")


def test_wall_and_cpu_per_run(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "loop", "tt", 1000.0, 1000.0 + 30 * 60, cpu=5400.0)
    make_run(spec, "ring", "ss", 1000.0, 1000.0 + 6 * 60)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "run_minutes.py"), str(tmp_path)],
                          capture_output=True, text=True, check=True)
    lines = done.stdout.splitlines()
    loop = next(line for line in lines if line.startswith("loop"))
    assert loop.split()[-2:] == ["30.0", "90.0"]
    ring = next(line for line in lines if line.startswith("ring"))
    assert "6.0" in ring.split() and "unknown" in ring
    assert lines[-1].startswith("slowest run: 30.0 min; CPU of the 1 runs that wrote it: 90.0 min (1 without)")


def test_no_runs_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "run_minutes.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no bench runs" in done.stderr
