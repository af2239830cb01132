"""The bench library's measurements on waveforms whose answer is known."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402


def test_crossings_of_a_sine_fall_on_its_zeros():
    t = np.linspace(0.1e-9, 3.9e-9, 38001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * t)
    rising = spicerun.crossings(t, v, 0.35)
    falling = spicerun.crossings(t, v, 0.35, rising=False)
    assert np.allclose(rising, [1e-9, 2e-9, 3e-9], atol=1e-14)
    assert np.allclose(falling, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], atol=1e-14)


def test_measures_read_meas_and_print_lines():
    text = "tr                  =   1.23400e-11 targ=  2.0e-10 trig=  1.9e-10\nx = -5\nnot a figure\n"
    assert spicerun.measures(text) == {"tr": 1.234e-11, "x": -5.0}


def test_a_divide_ratio_outside_the_range_stops_a_bench():
    env = dict(os.environ, SIGNOFF_NDIV="11")
    done = subprocess.run([sys.executable, "-c", "import spicerun; spicerun.ndiv()"], cwd=ROOT / "benches",
                          env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "N = 11 is outside 12..18" in done.stderr


def test_a_bench_run_without_the_sign_off_environment_stops():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-c", "import spicerun; spicerun.folder()"], cwd=ROOT / "benches",
                          env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
