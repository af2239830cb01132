"""Restart bench.

The ring restarted from a reference edge: rows restart_ok, restart_runts, restart_bad_counts, restart_missed.
Method and figures: Sasra verification, Restart bench.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
EDGE = 15e-12            # 0-100 % ramp of the ideal reference and of the logic's lines
TCQ = 40e-12             # the logic's lines change this long after a reference edge
T0 = 1.0e-9              # first reference edge; the ring runs free from time 0
CODES = (2, 16, 29)
LEG_TOL = 5e-12          # realigned edge against the mux's leg delay (div bench, DR-8)
VDD = sr.vdd()
N = sr.ndiv()
HALF = VDD / 2
OPTIONS = ".options method=trap abstol=1e-10"   # as the ring bench: the mux's off leg has near-floating nodes


def nbits():
    return "\n".join(f"vn{k} n{k} 0 {VDD if (N >> k) & 1 else 0}" for k in range(5))


def bands(band):
    """t_k at vdd for k <= 15 - band (interfaces: band 15 has no load)."""
    return "\n".join(f"vt{k} t{k} 0 {VDD if k <= 15 - band else 0}" for k in range(1, 16))


def levels():
    """vfix, the bias cell's ibd level and vctl at CODES: the bias cell and DAC solved alone (.op)."""
    dports = " ".join(f"d{i}" for i in range(31))
    steps = []
    for code in CODES:
        steps += [f"alter vd{i} dc = {VDD if i < code else 0.0}" for i in range(31)]
        steps += ["op", f"let vctl_{code} = v(vctl)", f"let vfix_{code} = v(vfix)", f"let ibd_{code} = v(ibd)",
                  f"print vctl_{code} vfix_{code} ibd_{code}", "destroy all"]
    body = f"""
.temp {sr.env('temp')}
vdd vdd 0 {VDD}
{chr(10).join(f'vd{i} d{i} 0 0' for i in range(31))}
vfast fast 0 0
xbias vdd 0 ibd vfix bias
xdac vdd 0 {dports} fast ibd vctl dac
.control
{chr(10).join(steps)}
.endc
"""
    got = sr.measures(sr.run("levels", body, "restart bench: bias and DAC levels"))
    for code in CODES:
        for name in (f"vctl_{code}", f"ibd_{code}", f"vfix_{code}"):
            if name not in got:
                sr.fail(f"the levels deck printed no {name}")
    return got


def loop_deck(band, vctl, vibd, rest, control, tran=""):
    """Ring + mux + divider + bias, wired as in the MDLL; rest: the reference and logic lines."""
    tports = " ".join(f"t{k}" for k in range(1, 16))
    return f"""
{OPTIONS}
.temp {sr.env('temp')}
vdd vdd 0 {VDD}
vss vss 0 0
{bands(band)}
{nbits()}
vctl vctl 0 {vctl:.6f}
vibd ibd 0 {vibd:.6f}
{rest}
xbias vdd vss ibd vfix bias
xring vdd vss vctl vfix {tports} mop mon rop ron ring
xmux vdd vss sel rp rn rop ron mop mon rmux
xdiv vdd vss rop ron n0 n1 n2 n3 n4 rl_en sel fb cnt restart divider
* the output buffer's input on the ring's op (as the ring bench)
cbuf rop 0 1f
* one phase of the loop, released at time 0 (as the ring bench)
.ic v(mop)={VDD} v(mon)=0
{tran}
.control
{control}
.endc
"""


def free_lines():
    return f"vrp rp 0 0\nvrn rn 0 {VDD}\nvrl rl_en 0 0\nvrs restart 0 0"


def period(t, v, skip=3):
    up = sr.crossings(t, v, HALF, True)
    if up.size < skip + 4:
        return None
    return float(np.mean(np.diff(up[skip:])))


def calibrate(lv):
    """Band and vctl for the ring at N * 250 MHz."""
    target = N * FREF
    speed = {"ss": 0.72, "tt": 1.0, "ff": 1.15}.get(sr.env("process", "tt"), 0.72)
    # the band plan's nominal law at mid-code (about 6 GHz at band 15, 7 % a band), times the corner's speed
    b0 = int(round(15 + math.log(target / (5.96e9 * speed)) / math.log(1.07)))
    b0 = min(max(b0, 1), 14)
    stop = 10 / (0.85 * target)   # at least 8 cycles in the slowest case (band b0 - 1, code 2), 3 dropped
    found = {}

    def run_bands(cands, tag):
        runs = []
        for n, (b, c) in enumerate([(b, c) for b in cands for c in (CODES[0], CODES[2])]):
            lines = [f"alter vt{k} dc = {VDD if k <= 15 - b else 0}" for k in range(1, 16)]
            lines += [f"alter vctl dc = {lv[f'vctl_{c}']:.6f}", f"tran 1p {stop:.4e}",
                      f"wrdata {tag}_{n}.txt v(rop)", "destroy all"]
            runs.append("\n".join(lines))
        sr.run(tag, loop_deck(cands[0], lv["vctl_16"], lv["ibd_16"], free_lines(), "\n".join(runs)),
               "restart bench: ring calibration")
        for i, b in enumerate(cands):
            f = []
            for j in range(2):
                t, (v,) = sr.wrdata(sr.folder() / f"{tag}_{2 * i + j}.txt", 1)
                p = period(t, v)
                if p is None:
                    sr.fail(f"calibration: band {b} made too few cycles")
                f.append(1 / p)
            sr.note(f"calibration: band {b}: {f[0] / 1e9:.4f} GHz (code 2) .. {f[1] / 1e9:.4f} GHz (code 29)")
            found[b] = f

    def best():
        # x: 0 at code 2, 1 at code 29
        xs = {b: (target - f[0]) / (f[1] - f[0]) for b, f in found.items()}
        return min(xs.items(), key=lambda item: abs(item[1] - 0.5))

    run_bands((b0 - 1, b0, b0 + 1), "cal")
    # the guess a band or two off: up to two more bands on the side where the target lies
    for extra in range(2):
        band, x = best()
        nxt = min(found) - 1 if x < 0 else max(found) + 1
        if 0 <= x <= 1 or not 0 <= nxt <= 15:
            break
        run_bands((nxt,), f"cal_more{extra}")
    band, x = best()
    if not 0 <= x <= 1:
        sr.fail(f"calibration: no band holds {target / 1e9:.3f} GHz between codes 2 and 29 (nearest band {band})")
    vctl = lv["vctl_2"] + x * (lv["vctl_29"] - lv["vctl_2"])
    sr.note(f"calibration: band {band}, vctl {vctl:.4f} V for {target / 1e9:.3f} GHz")
    return band, vctl


def ref_edges(k):
    return T0 + k * TREF


def restart_lines():
    """Reference pulses from T0; restart up after edge 0, down after edge 2; rl_en up with restart's fall."""
    ref = (f"vrp rp 0 pulse(0 {VDD} {T0 - EDGE / 2:.4e} {EDGE} {EDGE} {TREF / 2 - EDGE:.4e} {TREF})\n"
           f"vrn rn 0 pulse({VDD} 0 {T0 - EDGE / 2:.4e} {EDGE} {EDGE} {TREF / 2 - EDGE:.4e} {TREF})")
    up, down = ref_edges(0) + TCQ, ref_edges(2) + TCQ
    rs = f"vrs restart 0 pwl(0 0 {up:.4e} 0 {up + EDGE:.4e} {VDD} {down:.4e} {VDD} {down + EDGE:.4e} 0)"
    rl = f"vrl rl_en 0 pwl(0 0 {down:.4e} 0 {down + EDGE:.4e} {VDD})"
    return "\n".join([ref, rs, rl])


def main():
    sr.note(f"restart bench at {sr.corner()}, vdd {VDD} V, N = {N}")
    lv = levels()
    band, vctl = calibrate(lv)
    stop = ref_edges(5) + 0.6e-9
    # a .tran line with its largest step: spicerun reruns a stalled step control with that step 3 % smaller
    control = "run\nwrdata main.txt v(rop) v(mop) v(mon) v(rp) v(fb) v(sel) v(restart)"
    sr.run("main", loop_deck(band, vctl, lv["ibd_16"], restart_lines(), control, f".tran 1p {stop:.4e} 0 1p"),
           f"restart at N = {N}, band {band}")
    t, (fp, op, on, rp, fb, sel, rs) = sr.wrdata(sr.folder() / "main.txt", 7)

    fp_r, fp_f = sr.crossings(t, fp, HALF), sr.crossings(t, fp, HALF, False)
    op_r, op_f = sr.crossings(t, op, HALF), sr.crossings(t, op, HALF, False)
    on_r, on_f = sr.crossings(t, on, HALF), sr.crossings(t, on, HALF, False)
    rp_r, rp_f = sr.crossings(t, rp, HALF), sr.crossings(t, rp, HALF, False)
    fb_r, sel_r = sr.crossings(t, fb, HALF), sr.crossings(t, sel, HALF)
    rs_r = sr.crossings(t, rs, HALF)
    if rp_r.size < 6 or rs_r.size != 1:
        sr.fail(f"restart deck: {rp_r.size} reference edges, {rs_r.size} restart rises")

    # the ring runs free (sel low) until restart falls: its period and the mux's leg delay (op after fp)
    t_free = rp_r[2] + TCQ
    free = fp_r[(fp_r > 0.3e-9) & (fp_r < t_free)]
    if free.size < 4:
        sr.fail("restart deck: the ring did not run before the restart")
    per = float(np.mean(np.diff(free)))
    err = (1 / per / (N * FREF) - 1) * 100
    lags = [o - fp_r[fp_r < o][-1] for o in op_r if 0.3e-9 < o < t_free and np.any(fp_r < o)]
    leg = float(np.median(lags))
    sr.note(f"free-running: period {per * 1e12:.2f} ps ({err:+.2f} % from N x 250 MHz), leg delay {leg * 1e12:.2f} ps")

    r3, r4, r5 = rp_r[3], rp_r[4], rp_r[5]
    # 1. the ring stopped at the mux before edge 3 and started from it
    last_fp = fp_r[fp_r < r3]
    stall = r3 - last_fp[-1] if last_fp.size else -1.0
    op_between = op_r[(op_r > (last_fp[-1] if last_fp.size else r3)) & (op_r < r3 - 100e-12)]
    first = op_r[op_r > r3 - 100e-12]
    if first.size == 0:
        sr.fail("restart deck: op made no rising edge after reference edge 3")
    first_ps = first[0] - r3
    sel_open = sel_r[(sel_r < r3) & (sel_r > rp_r[2])]
    fall = rp_f[rp_f < r3]
    open_ps = (sel_open[-1] - fall[-1]) if sel_open.size and fall.size else -1.0
    # 2. runts at the mux from restart's rise on
    runts = 0
    for r, f in ((op_r, op_f), (on_r, on_f)):
        marks = np.sort(np.concatenate([r, f]))
        marks = marks[marks > rs_r[0]]
        runts += int(np.count_nonzero(np.diff(marks) < per / 4))
    # 3. counts: N ring edges a reference period from edge 3; one fb edge a period
    bad = 0
    for a, b in ((r3, r4), (r4, r5)):
        got = int(np.count_nonzero((fp_r > a + per / 2) & (fp_r <= b + per / 2)))
        sr.note(f"ring edges in the period after {a * 1e9:.3f} ns: {got}")
        bad += abs(got - N)
    fb_after = fb_r[fb_r > (fall[-1] if fall.size else r3)]
    fb_want = 3          # the Nth edge that waits for edge 3 (after rp's fall before it), then edges 4 and 5
    bad += abs(fb_after.size - fb_want)
    # 4. realigned edges 4 and 5
    missed = 0
    for r in (r4, r5):
        o = op_r[op_r > r - 100e-12]
        lag = o[0] - r if o.size else math.inf
        sr.note(f"reference edge at {r * 1e9:.3f} ns: op {lag * 1e12:.2f} ps after it")
        missed += int(abs(lag - leg) > LEG_TOL)
    ok = (stall > 0 and op_between.size == 0 and abs(first_ps - leg) <= LEG_TOL and open_ps > 0
          and runts == 0 and bad == 0 and missed == 0)
    sr.note(f"restart: sel opened {open_ps * 1e12:.1f} ps after rp fell; ring held {stall * 1e12:.1f} ps; "
            f"op {first_ps * 1e12:.2f} ps after reference edge 3 (leg {leg * 1e12:.2f} ps); "
            f"op edges while held {op_between.size}; runts {runts}; bad counts {bad}; missed {missed}")
    sr.figure("restart_ok", int(ok))
    sr.figure("restart_first_ps", first_ps * 1e12)
    sr.figure("restart_first_err_ps", (first_ps - leg) * 1e12)
    sr.figure("restart_stall_ps", stall * 1e12)
    sr.figure("restart_open_ps", open_ps * 1e12)
    sr.figure("restart_runts", runts)
    sr.figure("restart_bad_counts", bad)
    sr.figure("restart_missed", missed)
    sr.figure("ring_err_pct", err)


if __name__ == "__main__":
    main()
