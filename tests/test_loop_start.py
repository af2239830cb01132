"""Loop deck start over temperature (issue 14, item 2; review DR-26).

The loop bench's deck (benches/loop.py: common, controls, tran) at band 8, code 15, N = 16, as its first
open-loop run, with each corner's devices and both supplies' extremes, 0 to 100 C in 10 C steps: the
operating point and a short run from it in which the ring oscillates and the reference buffer follows the
sine. Any point that does not converge is a listed miss. Each deck's header is written as signoff writes
$SIGNOFF_HEADER (the kit's models, .temp, vdd, the corner's rscale and cscale, the wire loads).
66 runs, two at a time: 5 minutes of wall time and 9.3 of CPU (2026-12-21, beside other helpers' runs).
"""

import concurrent.futures as cf
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import spicerun as sr  # noqa: E402

TEMPS = range(0, 101, 10)
SUPPLIES = (0.665, 0.735)
BAND, CODE, N = 8, int(loop.MID_CODE), 16          # the bench's first open-loop run
T_STOP = 0.5e-9                                    # the run from the operating point
REF_FALL = 0.15e-9                                 # the sine's falling zero crossing
PHASE = 180.0 - 360.0 * REF_FALL / loop.TREF
RP_DELAY = 0.25e-9                                 # rp falls within this of the sine's crossing
JOBS = 2                                           # ngspice processes at once


def corners():
    """{process: rscale and cscale} of the locked corners."""
    limits = tomllib.loads((ROOT / "signoff" / "sasra.limits.toml").read_text())
    return {c["process"]: c["params"] for c in limits["corner"]}


def cells():
    """The loop bench's blocks, as the sign-off configuration lists them."""
    config = tomllib.loads((ROOT / "signoff" / "sasra.toml").read_text())
    return next(b["cell"] for b in config["bench"] if b["name"] == "loop")


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi").exists():
        pytest.fail("PDK_ROOT does not hold the asap7 models: the loop deck's start can't be run")
    return Path(root) / "asap7" / "models"


def write_folder(folder, process, temp, vdd):
    """Start-up file, header and netlist for one deck (the header's lines as signoff writes them)."""
    models, scale = kit(), corners()[process]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"osdi {models}/osdi/bsimcmg.osdi\n")
    (folder / "header.spice").write_text("\n".join([
        f"* {process} {vdd} V {temp} C", f".include {models}/ngspice/7nm_{process.upper()}.pm", ".option seed=1",
        f".temp {temp}", f".param vdd={vdd}", f".param rscale={scale['rscale']}", f".param cscale={scale['cscale']}",
        f".param ndiv={float(N)}", f'.include "{ROOT / "blocks" / "params.sp"}"',
        f'.include "{ROOT / "blocks" / "wire" / "nominal.sp"}"']) + "\n")
    (folder / "cells.spice").write_text("\n".join((ROOT / "blocks" / f"{c}.sp").read_text() for c in cells()))


def deck_body():
    """The first open-loop deck of benches/loop.py, shortened to T_STOP, the sine's phase set to fall at REF_FALL."""
    return "\n".join([loop.common(PHASE, []), loop.controls(CODE, BAND, N, rl_en=False), loop.tran(T_STOP),
                      ".control", "run", "wrdata start.dat v(xmdll.rop) v(xmdll.rp)", ".endc"])


def judge(text, data, vdd):
    """'' if the run converged and shows the ring and the reference buffer running, else what went wrong."""
    found = [line.strip() for line in text.split("\n") if sr.ERRORS.search(line)]
    if found:
        return found[0][:160]
    if data is None or len(data) < 10:
        return "no data"
    t, rop, rp = data[:, 0], data[:, 1], data[:, 3]
    if t[-1] < 0.99 * T_STOP:
        return f"the run stopped at {t[-1] * 1e12:.0f} ps"
    ring = len(sr.crossings(t, rop, vdd / 2)) + len(sr.crossings(t, rop, vdd / 2, rising=False))
    if ring < 3:
        return f"the ring crossed vdd/2 {ring} times in {T_STOP * 1e12:.0f} ps"
    falls = sr.crossings(t, rp, vdd / 2, rising=False)
    falls = falls[(falls > REF_FALL) & (falls < REF_FALL + RP_DELAY)]
    if not len(falls):
        return f"rp did not fall within {RP_DELAY * 1e12:.0f} ps of the sine's crossing"
    return ""


def start(folder, process, temp, vdd):
    write_folder(folder, process, temp, vdd)
    (folder / "start.sp").write_text("\n".join([
        f"* loop deck start, {process} {vdd} V {temp} C", '.include "header.spice"', '.include "cells.spice"',
        deck_body(), ".end"]) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "start.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=600)
    text = done.stdout + "\n" + done.stderr
    (folder / "start.log").write_text(text)
    data = np.loadtxt(folder / "start.dat", ndmin=2) if (folder / "start.dat").exists() else None
    why = judge(text, data, vdd) or (f"exit code {done.returncode}" if done.returncode else "")
    return why, len(re.findall(r"singular matrix", text))


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_loop_deck_starts_at_every_temperature(tmp_path, process, vdd):
    with cf.ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {temp: pool.submit(start, tmp_path / f"t{temp}", process, temp, vdd) for temp in TEMPS}
    misses = [f"{process} {vdd} V {temp} C: {job.result()[0]}" for temp, job in jobs.items() if job.result()[0]]
    assert not misses, "\n".join(misses)


def test_a_stalled_operating_point_is_a_miss():
    text = 'Error: Transient op failed, timestep too small\ndoAnalyses: TRAN:  Timestep too small; initial timepoint'
    assert "too small" in judge(text, None, 0.7)


def test_a_ring_that_does_not_run_is_a_miss():
    t = np.linspace(0, T_STOP, 200)
    rp = np.where(t < REF_FALL + 50e-12, 0.7, 0.0)
    data = np.column_stack([t, np.full_like(t, 0.7), t, rp])
    assert "ring crossed" in judge("", data, 0.7)
    ring = 0.35 + 0.35 * np.sin(2 * math.pi * 4e9 * t)
    assert judge("", np.column_stack([t, ring, t, rp]), 0.7) == ""
    assert "rp did not fall" in judge("", np.column_stack([t, ring, t, np.full_like(t, 0.7)]), 0.7)


def test_no_device_has_drain_source_and_bulk_on_one_net():
    # such a device draws singular-matrix warnings in every operating point (review DR-26)
    tied = []
    for path in sorted((ROOT / "blocks").glob("*.sp")):
        for line in path.read_text().split("\n"):
            words = line.split("$")[0].split()
            if len(words) >= 6 and words[0][0] in "Nn" and words[1] == words[3] == words[4]:
                tied.append(f"{path.name}: {words[0]}")
    assert not tied, tied
