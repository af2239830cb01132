#!/usr/bin/env python3
"""Ripple bench's step check.

    python3 benches/ripple_step.py RIPPLE_RUN_FOLDER OUT_FOLDER 1 2 3

Notes: Sasra verification, Ripple bench's step check.
"""

import concurrent.futures as cf
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def main():
    src, out, steps = Path(sys.argv[1]), Path(sys.argv[2]), [float(x) * 1e-12 for x in sys.argv[3:]]
    point = json.loads((src / "ripple_decks.json").read_text())
    corner = src.name
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(src.parent.parent.parent / "spice" / ".spiceinit", out)    # the run's ngspice start-up file
    os.environ.update(SIGNOFF_HEADER=str(src / "header.spice"), SIGNOFF_NETLIST=str(src / "cells.spice"),
                      SIGNOFF_DIR=str(out), SIGNOFF_CORNER=corner)
    import ripple
    decks = {(k, dv): d for k, dv, d in point["decks"]}
    per = {}

    def one(step, key):
        d = decks[key]
        ripple.STEP = step
        tag = f"step{step * 1e12:g}_{key[0]}_{'m' if key[1] < 0 else 'p'}{abs(key[1]) * 1e3:02.0f}mv"
        return ripple.ring_period(tag, ripple.ring_text(d["v"], point["band"], d["vctl"], d["vfix"]), point["f_expect"])

    for step in steps:
        t0 = ripple.child_cpu()
        with cf.ThreadPoolExecutor(2) as pool:
            jobs = {key: pool.submit(one, step, key) for key in decks}
            for key, job in jobs.items():
                per[(step, key)] = job.result()
        print(f"step {step * 1e12:g} ps: CPU {ripple.child_cpu() - t0:.1f} s for {len(decks)} decks")
    first = steps[0]
    for key in decks:
        row = " ".join(f"{per[(s, key)][0] * 1e12:.4f} ({per[(s, key)][1] * 1e12:.4f})" for s in steps)
        dif = " ".join(f"{(per[(s, key)][0] / per[(first, key)][0] - 1) * 100:+.4f} %" for s in steps[1:])
        print(f"{key[0]:6s} {key[1] * 1e3:+4.0f} mV: period (single periods' spread) ps at {steps}: {row}; against "
              f"{first * 1e12:g} ps: {dif}")
    for s in steps:
        g, g_tot = ripple.path_slopes({k: per[(s, k)][0] for k in decks})
        print(f"step {s * 1e12:g} ps: slopes ps/mV own {g['own'] * 1e9:+.5f} vfix {g['vfix'] * 1e9:+.5f} vctl "
              f"{g['vctl'] * 1e9:+.5f} total {g_tot * 1e9:+.5f}")


if __name__ == "__main__":
    main()
