"""The C bring-up code through DPI, without the analog model: the bring-up library (sasra_top, the bus master and
the C code, benches/cosim_build.sh) driven in ngspice by a stand-in loop whose decisions alternate (lock) and are
held one-sided for a while (a forced loss); and the bench's reading of the C code's reports."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bringup  # noqa: E402

TREF = 4e-9
STUCK = (3000, 3800)     # cycles of one-sided decisions (early held high)
CYCLES = 7000


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bringup_lib")
    done = subprocess.run(["bash", str(ROOT / "benches" / "cosim_build.sh"), "--top", bringup.NAME, str(folder)],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    return done.stdout.strip().split("\n")[-1]


def smoke_deck(lib):
    outs = " ".join(f"d_{p}" for p in reversed(bringup.OUT_PORTS))
    t1, t2 = (TREF + k * TREF - TREF / 2 for k in STUCK)
    return f"""* the bring-up library on a stand-in loop
Vclk clk 0 pulse(0 1 {TREF:.3e} 10p 10p {TREF / 2 - 10e-12:.4e} {TREF:.3e})
Vcnt cnt 0 pulse(0 1 0.1n 10p 10p 0.49n 1n)
Valt alt 0 pulse(0 1 {TREF * 1.5:.4e} 10p 10p {TREF - 10e-12:.4e} {2 * TREF:.3e})
Bearly early 0 V = max(v(alt), u(time - {t1:.6e}) * u({t2:.6e} - time))
Vrst rst 0 pwl(0 0 1p 1 {TREF * 1.5:.4e} 1 {TREF * 1.5 + 1e-12:.6e} 0)
Aad [clk early cnt rst] [d_clk d_early d_cnt d_rst] adc
.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
Alog [d_rst d_cnt d_early d_clk] [{outs}] cos
.model cos d_cosim(simulation="{lib}" delay=10e-12)
.control
tran 1n {(CYCLES + 1) * TREF:.4e}
.endc
.end
"""


def test_c_code_locks_sees_the_forced_loss_and_relocks(library, tmp_path):
    (tmp_path / "smoke.sp").write_text(smoke_deck(library))
    done = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    got, result = bringup.reports(log)
    steps = [r[1] for r in got]
    assert result == bringup.STEP_DONE, log[-3000:]
    assert steps == [1, 2, 3, 4, 5, 6, 7, 8, 9, 10]
    by = {r[1]: r for r in got}
    assert by[5][2] & 1 and not by[5][2] & 6                       # locked, no loss, nothing refused
    assert by[7][3] >= STUCK[0] and by[7][2] & 2                    # the loss read after the stuck decisions began
    assert by[9][3] > STUCK[1] and by[9][2] & 1 and not by[9][2] & 2
    assert re.search(r"N 16, tracking gains 3/24, gear 16/32 for 64 cycles", log)


def test_reports_are_read_with_their_cycles():
    text = ("noise\nbringup: cycle 45 step 3 status 0x8000 (read at cycle 45): N 16\n"
            "bringup: cycle 2241 step 5 status 0x8621 (read at cycle 2221): lock after 1085 polls\n"
            "bringup: cycle 5369 result 10 (done)\n")
    got, result = bringup.reports(text)
    assert got == [(45, 3, 0x8000, 45, "N 16"), (2241, 5, 0x8621, 2221, "lock after 1085 polls")]
    assert result == 10


def test_a_run_that_stopped_has_no_result():
    got, result = bringup.reports("bringup: cycle 9 step 15 status 0x0000 (read at cycle 0): ID reads 0x0000\n")
    assert result is None and got[0][1] == bringup.STEP_FAILED


def test_the_jump_and_the_jump_back_at_the_detector():
    """model/deck.py's detector offset with two steps (the bench's forced loss), and with one as before."""
    from model import deck
    pts = [float(x) for x in deck._steps_pwl(1.5, [(12e-9, 90.0), (40e-9, -90.0)]).split()]
    assert pts == [0.0, 1.5, 12e-9, 1.5, 12.001e-9, 91.5, 40e-9, 91.5, 40.001e-9, 1.5]
    pts = [float(x) for x in deck._steps_pwl(1.5, (12e-9, 5.0)).split()]
    assert pts == [0.0, 1.5, 12e-9, 1.5, 12.001e-9, 6.5]
    # 12 us in (the bench's step): the step's two points still 1 ps apart (ngspice warns of non-increasing ones)
    pts = [float(x) for x in deck._steps_pwl(0.0, (12.002e-6, 3.0)).split()]
    assert pts[4] - pts[2] == pytest.approx(1e-12, rel=1e-3)


@pytest.mark.parametrize("band, want", [(10, 6), (3, -5)])
def test_the_forced_loss_leaves_the_lock_band_out_of_reach(band, want):
    """band_shift on a synthetic lock band (4 GHz at 0.45 V, 0.72 and 1.30 times that at the rails' codes 1 and 30,
    band ratio 1.07): from band 10 faster by 6 bands (1.07^6 x 0.72 = 1.080, 3 % beyond; 5 bands give 1.010), from
    band 3 slower by 5 (1.30 / 1.07^5 = 0.927 against 1 / 1.03; 4 bands give 0.992)."""
    from model import deck
    ring = dict(band=band, vm=0.45, a=[4e9, 8e9, 0.0], b=[4e9, 8e9, 0.0], q_bow=0.0, rup=1.07, rdn=1.07)
    dac = dict(law_v=list(0.3 + 0.01 * np.arange(32)))
    assert bringup.RAIL_CODES == (1.0, 30.0)
    shift = bringup.band_shift(ring, dac, 16, 25.0)
    assert shift == want
    f_lo, f_hi = 0.72 * 4e9, 1.30 * 4e9
    target = 16 / deck.TREF
    ratio = 1.07 ** abs(shift)
    if shift > 0:
        assert f_lo * ratio >= target * 1.03 > f_lo * ratio / 1.07
    else:
        assert f_hi / ratio <= target / 1.03 < f_hi / ratio * 1.07
