"""Divider bench.

The divider and the realignment multiplexer: rows div_fmax, div_window_early, div_window_late and the DR-8
rows. Method and figures: Sasra verification, Divider bench.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402

FREF = 250e6
EDGE = 15e-12           # 0-100 % ramp of the ideal clock and reference edges
VDD = sr.vdd()
N = sr.ndiv()
HALF = VDD / 2


def nbits():
    """Static ratio inputs n0..n4 for N."""
    return "\n".join(f"vn{k} n{k} 0 {VDD if (N >> k) & 1 else 0}" for k in range(5))


def preset(inst, state):
    """.ic for the divider's state nets: state 3, two ring edges before the terminal period (the only
    state the bench uses; benches/spicerun.py, DIVIDER_PRESET), and cnt's two toggles (t1 and the port cnt) at
    0, so that cnt counts ring / 4 from the first edge (doc/failures, crossing-div-cnt-start)."""
    if state != 3:
        sr.fail(f"the divider's preset knows state 3 only, not {state}")
    return sr.divider_preset(inst, f"{VDD}") + f" v({inst}.t1)=0 v(cnt)=0"


def pwl_clock(name_p, name_n, t_first, period, count):
    """Complementary PWL clock: rising edges of the p side centred on t_first + k*period."""
    pts_p, pts_n = ["0 0"], [f"0 {VDD}"]
    for k in range(count):
        tr = t_first + k * period
        tf = tr + period / 2
        for t0, v0, v1 in ((tr, 0, VDD), (tf, VDD, 0)):
            a, b = t0 - EDGE / 2, t0 + EDGE / 2
            pts_p += [f"{a:.4e} {v0}", f"{b:.4e} {v1}"]
            pts_n += [f"{a:.4e} {VDD - v0}", f"{b:.4e} {VDD - v1}"]
    wrap = lambda pts: "\n+ ".join(" ".join(pts[i:i + 6]) for i in range(0, len(pts), 6))
    return (f"v{name_p} {name_p} 0 pwl({wrap(pts_p)})\n"
            f"v{name_n} {name_n} 0 pwl({wrap(pts_n)})")


def edges(t, v, rising=True):
    return sr.crossings(t, v, HALF, rising)


def count_between(times, a, b):
    return int(np.count_nonzero((times > a) & (times <= b)))


# ---- 1. top counting frequency ----------------------------------------------------------------
def counts_right(freq, tag, rl_en=True):
    period = 1 / freq
    t_first = 100e-12
    n_edges = N + 6
    stop = t_first + (n_edges - 0.25) * period
    body = f"""
.temp {sr.env('temp')}
vdd vdd 0 {VDD}
vss vss 0 0
{pwl_clock('ckp', 'ckn', t_first, period, n_edges)}
{nbits()}
vrl rl_en 0 {VDD if rl_en else 0}
vrs rs 0 0
x1 vdd vss ckp ckn n0 n1 n2 n3 n4 rl_en sel fb cnt rs divider
{preset('x1', 3)}
.tran 1p {stop:.4e}
.control
run
wrdata {tag}.txt v(ckp) v(fb) v(cnt) v(sel)
.endc
"""
    sr.run(tag, body, f"divider counting at {freq / 1e9:.3f} GHz, N = {N}")
    t, (ck, fb, cnt, sel) = sr.wrdata(sr.folder() / f"{tag}.txt", 4)
    if not rl_en:
        # realignment off: sel must stay at 0 while fb and cnt go on
        sr.figure("sel_off_edges", len(edges(t, sel)))
    ck_r, fb_r, cnt_r = edges(t, ck), edges(t, fb), edges(t, cnt)
    ok = len(fb_r) == 2
    if ok:
        # fb rises with the terminal (3rd) edge and again N ring edges later
        ok = count_between(ck_r, fb_r[0] - period, fb_r[0]) == 1 and \
            count_between(ck_r, 0, fb_r[0]) == 3 and count_between(ck_r, fb_r[0], fb_r[1]) == N
    cnt_ok = len(cnt_r) >= 2 and all(count_between(ck_r, a, b) == 4 for a, b in zip(cnt_r[:-1], cnt_r[1:]))
    sr.note(f"  {freq / 1e9:6.3f} GHz: fb {'ok' if ok else 'WRONG'} ({len(fb_r)} edges), "
            f"cnt {'ok' if cnt_ok else 'WRONG'} ({len(cnt_r)} edges)")
    return ok and cnt_ok


def fmax():
    lo, hi = 4.5e9, 16e9
    if not counts_right(lo, "fmax_lo", rl_en=False):
        # the divider fails its own requirement: search below it so the figure still says where it stands
        hi, lo = lo, 2.0e9
        if not counts_right(lo, "fmax_floor"):
            sr.fail("the divider does not count at 2 GHz")
    elif counts_right(hi, "fmax_hi"):
        sr.note("  counts at the search's upper end; div_fmax_ghz is a lower bound")
        return hi
    for i in range(5):
        mid = math.sqrt(lo * hi)
        if counts_right(mid, f"fmax_{i}"):
            lo = mid
        else:
            hi = mid
    return lo


# ---- 1b. the count held by restart ----------------------------------------------------------------
def restart_count():
    """The divider alone on the ideal clock at N * 250 MHz, restart high over the first 8 ring edges: the
    count must make no fb edge while held, and its first fb edge after restart falls must come on ring edge
    E = 9 + 2 n4 + n0 (divider block, section Restart). Figures restart_edges (the edge that made fb,
    counted from restart's fall) and restart_edges_err (its distance from E; 0 wanted)."""
    period = 1 / (N * FREF)
    t_first = 100e-12
    n_edges = 24
    t_fall = t_first + 7.5 * period + 40e-12   # restart falls 40 ps into a low phase of the clock
    stop = t_first + (n_edges - 0.25) * period
    body = f"""
.temp {sr.env('temp')}
vdd vdd 0 {VDD}
vss vss 0 0
{pwl_clock('ckp', 'ckn', t_first, period, n_edges)}
{nbits()}
vrl rl_en 0 {VDD}
vrs rs 0 pwl(0 {VDD} {t_fall:.4e} {VDD} {t_fall + EDGE:.4e} 0)
x1 vdd vss ckp ckn n0 n1 n2 n3 n4 rl_en sel fb cnt rs divider
{preset('x1', 3)}
.tran 1p {stop:.4e}
.control
run
wrdata restart_count.txt v(ckp) v(fb)
.endc
"""
    sr.run("restart_count", body, f"divider count held by restart, N = {N}")
    t, (ck, fb) = sr.wrdata(sr.folder() / "restart_count.txt", 2)
    ck_r, fb_r = edges(t, ck), edges(t, fb)
    want = 9 + 2 * ((N >> 4) & 1) + (N & 1)
    held = int(np.count_nonzero(fb_r < t_fall))
    after = fb_r[fb_r > t_fall]
    got = count_between(ck_r, t_fall, after[0] + period / 4) if after.size else 0
    sr.note(f"restart: {held} fb edges while held; first fb on ring edge {got} after the release (E = {want})")
    sr.figure("restart_edges", got)
    sr.figure("restart_edges_err", abs(got - want) + held)


# ---- 2. window and power at the locked rate -----------------------------------------------------
def window():
    freq = N * FREF
    period = 1 / freq
    t_first = 100e-12
    n_edges = N + 4
    stop = t_first + (N + 3.5) * period     # past the closing, which waits for the ring leg's fall after the Nth edge
    body = f"""
.temp {sr.env('temp')}
vdd vdd 0 {VDD}
vddd vddd 0 {VDD}
vddm vddm 0 {VDD}
vss vss 0 0
{pwl_clock('ckp', 'ckn', t_first, period, n_edges)}
{nbits()}
vrl rl_en 0 {VDD}
vrs rs 0 0
vrp rp 0 0
vrn rn 0 {VDD}
x1 vddd vss ckp ckn n0 n1 n2 n3 n4 rl_en sel fb cnt rs divider
x2 vddm vss sel rp rn ckp ckn op on rmux
* the ring's input stage as the multiplexer's load: 28/28 fins of 21 nm gate on each output
Nlp_p lp op vdd vdd pmos_lvt nfin=28 l=21n
Nlp_n lp op vss vss nmos_lvt nfin=28 l=21n
Nln_p ln on vdd vdd pmos_lvt nfin=28 l=21n
Nln_n ln on vss vss nmos_lvt nfin=28 l=21n
{preset('x1', 3)}
.tran 1p {stop:.4e}
.control
run
wrdata window.txt v(ckp) v(sel) v(x2.sele) v(x2.selb) v(fb) i(vddd) i(vddm)
.endc
"""
    sr.run("window", body, f"window at {freq / 1e9:.3f} GHz, N = {N}")
    t, (ck, sel, sele, selb, fb, idiv, imux) = sr.wrdata(sr.folder() / "window.txt", 7)
    ck_r, ck_f = edges(t, ck), edges(t, ck, False)
    fb_r = edges(t, fb)
    if len(fb_r) != 2:
        sr.fail(f"window run: {len(fb_r)} fb edges, not 2")
    # the second terminal cycle: Nth edge = the ckp edge that fb follows
    t_n = ck_r[ck_r <= fb_r[1]][-1]
    fall_before = ck_f[ck_f < t_n][-1]
    fall_after = ck_f[ck_f > t_n][0]
    # the multiplexer's legs: selb falls first (ring leg's NMOS off, reference leg's PMOS on), then
    # sele rises (reference leg's NMOS on, ring leg's PMOS off); closing runs the other way round.
    # Early reference captured once sele is up; the ring leg let go once selb is down; a late
    # reference captured until selb is up; the ring leg's falling edge passed once sele is down.
    sele_r, sele_f = edges(t, sele), edges(t, sele, False)
    selb_r, selb_f = edges(t, selb), edges(t, selb, False)
    t_let_go = selb_f[selb_f < t_n][-1]
    t_open = sele_r[sele_r < t_n][-1]
    t_close = selb_r[selb_r > t_n][0]
    t_free = sele_f[sele_f > t_n][0]
    sel_r, sel_f = edges(t, sel), edges(t, sel, False)
    sr.note(f"window at {freq / 1e9:.2f} GHz: period {period * 1e12:.1f} ps; sel port opens "
            f"{(t_n - sel_r[sel_r < t_n][-1]) * 1e12:.1f} ps before the Nth edge, closes "
            f"{(sel_f[sel_f > t_n][0] - t_n) * 1e12:.1f} ps after it")
    sr.figure("win_early_ps", (t_n - t_open) * 1e12)
    sr.figure("win_late_ps", (t_close - t_n) * 1e12)
    sr.figure("win_after_fall_ps", (t_let_go - fall_before) * 1e12)
    sr.figure("win_shut_after_fall_ps", (t_free - fall_after) * 1e12)
    sr.figure("fb_delay_ps", (fb_r[1] - t_n) * 1e12)
    # one opening and one closing of sel for each of the run's two terminal cycles, nothing else
    sr.figure("win_extra_edges", abs(len(sel_r) - 2) + abs(len(sel_f) - 2))
    # supply power over one whole divider cycle
    span = (t >= fb_r[0]) & (t < fb_r[1])
    dt = np.diff(t[span])
    for name, cur in (("div_power_uw", idiv), ("rmux_power_uw", imux)):
        c = -cur[span]
        energy = np.sum(0.5 * (c[1:] + c[:-1]) * dt) * VDD
        sr.figure(name, energy / (fb_r[1] - fb_r[0]) * 1e6)


# ---- 2b. the multiplexer's legs against each other ---------------------------------------------
def legs():
    """Both legs driven by the same ring-like edge (as in lock): one multiplexer passes it through its
    reference leg, a second through its ring leg. rmux_skew_ps is the largest difference of their
    delays on the realigned edge: op's rising, on's falling. (The falling edge after a realigned one
    passes the ring leg in both: the multiplexer hands back to the ring once op and fp are high.)"""
    period = 1 / (N * FREF)
    body = f"""
.temp {sr.env('temp')}
vdd vdd 0 {VDD}
vss vss 0 0
vsh selh 0 {VDD}
vsl sell 0 0
{pwl_clock('ip', 'in', 100e-12, period, 4)}
xr vdd vss selh ip in ip in rop ron rmux
xf vdd vss sell ip in ip in fop fon rmux
Nra_p ra rop vdd vdd pmos_lvt nfin=28 l=21n
Nra_n ra rop vss vss nmos_lvt nfin=28 l=21n
Nrb_p rb ron vdd vdd pmos_lvt nfin=28 l=21n
Nrb_n rb ron vss vss nmos_lvt nfin=28 l=21n
Nfa_p fa fop vdd vdd pmos_lvt nfin=28 l=21n
Nfa_n fa fop vss vss nmos_lvt nfin=28 l=21n
Nfb_p fb fon vdd vdd pmos_lvt nfin=28 l=21n
Nfb_n fb fon vss vss nmos_lvt nfin=28 l=21n
.tran 1p {100e-12 + 3.5 * period:.4e}
.control
run
wrdata legs.txt v(ip) v(rop) v(ron) v(fop) v(fon)
.endc
"""
    sr.run("legs", body, "multiplexer legs, same edge into both")
    t, (ip, rop, ron, fop, fon) = sr.wrdata(sr.folder() / "legs.txt", 5)
    worst = 0.0
    for a, b, rising in ((rop, fop, True), (ron, fon, False)):
        if True:
            ea, eb = edges(t, a, rising), edges(t, b, rising)
            if len(ea) < 2 or len(ea) != len(eb):
                sr.fail("legs run: the two multiplexers' outputs do not toggle together")
            worst = max(worst, float(np.max(np.abs(ea[1:] - eb[1:]))))
    lag = edges(t, rop)[1:] - edges(t, ip)[1:len(edges(t, rop))]
    sr.note(f"multiplexer delay (reference leg, rising) {np.mean(lag) * 1e12:.2f} ps")
    sr.figure("rmux_skew_ps", worst * 1e12)



# ---- 3. review DR-8: reference late and early against the ring's Nth edge -----------------------
def ring_deck(tag, delay, rl_en, ref_first, stop):
    """Divider and multiplexer closed by an ideal inverting delay line (the ring's stand-in)."""
    ref = ""
    if ref_first is not None:
        tper = 1 / FREF
        ref = (f"vrp rp 0 pulse(0 {VDD} {ref_first - EDGE / 2:.4e} {EDGE} {EDGE} {tper / 2 - EDGE:.4e} {tper})\n"
               f"vrn rn 0 pulse({VDD} 0 {ref_first - EDGE / 2:.4e} {EDGE} {EDGE} {tper / 2 - EDGE:.4e} {tper})")
    else:
        ref = f"vrp rp 0 0\nvrn rn 0 {VDD}"
    return f"""
.temp {sr.env('temp')}
vdd vdd 0 {VDD}
vss vss 0 0
{nbits()}
vrl rl_en 0 {VDD if rl_en else 0}
vrs rs 0 0
{ref}
x1 vdd vss fp fn n0 n1 n2 n3 n4 rl_en sel fb cnt rs divider
x2 vdd vss sel rp rn fp fn op on rmux
* the ring's input stage as the multiplexer's load
Nlp_p lp op vdd vdd pmos_lvt nfin=28 l=21n
Nlp_n lp op vss vss nmos_lvt nfin=28 l=21n
Nln_p ln on vdd vdd pmos_lvt nfin=28 l=21n
Nln_n ln on vss vss nmos_lvt nfin=28 l=21n
* ideal ring: op, delayed and inverted, with ring-like edges, back to fp fn; rel holds fp low
* at the operating point (ring stopped, fp = op = 0) and releases it at 50 ps
eb ba 0 op 0 1
rb1 ba bb 1k
tb bb 0 bc 0 z0=1k td={delay:.5e}
rb2 bc 0 1k
vrel rel 0 pwl(0 0 40p 0 50p 1)
bfp fpr 0 v = v(rel) * {VDD / 2} * (1 - tanh((2 * v(bc) - {HALF}) / 0.06))
bfn fnr 0 v = {VDD} - v(rel) * {VDD / 2} * (1 - tanh((2 * v(bc) - {HALF}) / 0.06))
rfp fpr fp 1k
cfp fp 0 8f
rfn fnr fn 1k
cfn fn 0 8f
{preset('x1', 3)}
.tran 1p {stop:.4e}
.control
run
wrdata {tag}.txt v(fp) v(op) v(rp) v(fb) v(on)
.endc
"""


def dr8():
    tper = 1 / FREF
    target = tper / N
    # the line's delay for a period: a free-running run (realignment off) gives the loop's own delay
    delay0 = target / 2 - 25e-12
    sr.run("dr8_cal", ring_deck("dr8_cal", delay0, False, None, 9 * target), "DR-8 ideal ring calibration")
    t, (fp, *_) = sr.wrdata(sr.folder() / "dr8_cal.txt", 5)
    fp_r = edges(t, fp)
    if len(fp_r) < 8:
        sr.fail("DR-8 calibration: the ideal ring did not start")
    loop = float(np.mean(np.diff(fp_r[3:]))) / 2 - delay0
    sr.note(f"DR-8 calibration: line {delay0 * 1e12:.1f} ps, loop delay besides the line {loop * 1e12:.2f} ps")
    runts = extra = missed = 0
    for case, slip in (("late", -0.01), ("early", +0.01)):
        want = target * (1 + slip)          # ring 1 % fast: reference late; 1 % slow: reference early
        delay = want / 2 - loop
        # free-running start at this delay: the divider starts at s = 3, so its first Nth edge is
        # fp's third rising edge; the first reference edge is placed 1 % of N periods from it
        tag = f"dr8_{case}_start"
        sr.run(tag, ring_deck(tag, delay, False, None, 4 * want), f"DR-8 start, ring {case}")
        t, (fp, *_) = sr.wrdata(sr.folder() / f"{tag}.txt", 5)
        fp_r = edges(t, fp)
        ref_first = fp_r[2] + (target - want) * N
        cycles = 2                          # the first realignment and one in steady state
        stop = ref_first + (cycles - 0.5) * tper
        tag = f"dr8_{case}"
        sr.run(tag, ring_deck(tag, delay, True, ref_first, stop), f"DR-8, reference {case}")
        t, (fp, op, rp, fb, on) = sr.wrdata(sr.folder() / f"{tag}.txt", 5)
        fp_r, op_r, op_f = edges(t, fp), edges(t, op), edges(t, op, False)
        rp_r, fb_r = edges(t, rp), edges(t, fb)
        per = float(np.median(np.diff(fp_r)))
        # runts: any op pulse, high or low, shorter than a quarter period
        marks = np.sort(np.concatenate([op_r, op_f]))
        n_runt = int(np.count_nonzero(np.diff(marks) < per / 4))
        # counts: N ring edges between successive fb edges, one fb edge per reference cycle
        n_extra = sum(abs(count_between(fp_r, a, b) - N) for a, b in zip(fb_r[:-1], fb_r[1:]))
        n_extra += abs(len(fb_r) - len(rp_r))
        # realignment: op's rising edge follows rp by the reference leg's delay, which equals the ring
        # leg's delay (op against fp, on free-running edges before the first reference edge)
        free = [o - fp_r[fp_r < o][-1] for o in op_r if o < ref_first - 50e-12 and np.any(fp_r < o)]
        leg = float(np.median(free))
        lags = np.array([(op_r[op_r > r - 100e-12][0] - r) if np.any(op_r > r - 100e-12) else np.inf
                         for r in rp_r])
        n_missed = int(np.count_nonzero(np.abs(lags - leg) > 5e-12))
        sr.note(f"DR-8 {case}: ring period {per * 1e12:.2f} ps, fb edges {len(fb_r)}, reference edges "
                f"{len(rp_r)}, runts {n_runt}, extra counts {n_extra}, op after rp {np.round(lags * 1e12, 1)} ps "
                f"(leg {leg * 1e12:.1f} ps), missed {n_missed}")
        sr.figure(f"dr8_{case}_ps", float(np.max(np.abs(lags - leg))) * 1e12)
        runts += n_runt
        extra += n_extra
        missed += n_missed
    sr.figure("dr8_runts", runts)
    sr.figure("dr8_extra_counts", extra)
    sr.figure("dr8_missed", missed)


def main():
    sr.note(f"div bench at {sr.corner()}, vdd {VDD} V, N = {N}")
    window()
    restart_count()
    legs()
    dr8()
    f = fmax()
    sr.figure("div_fmax_ghz", f / 1e9)


if __name__ == "__main__":
    main()
