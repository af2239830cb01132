#!/usr/bin/env python3
"""Detector mismatch runs.

The detector's offset from 200 seeds of mismatch, run inside the loop bench (rows bbpd_offset, bbpd_seeds) or by
hand. Method and figures: Sasra verification, Detector mismatch runs.
"""
import concurrent.futures as cf
import re
import time

import numpy as np

import spicerun as sr

SEEDS = 200
SIGMA_2FIN = 10e-3     # V: delvtrand sigma of a 2-fin device (Sasra specification); sigma = 10 mV x sqrt(2/nfin)
WORKERS = 2            # ngspice processes at once (one .control loop each)

CK_RISE = 6.6e-12      # 10-90 % of dp in the loop at typical (the loop bench's dp edge)
CK_FALL = 12.9e-12
T_CKFALL0 = 5e-12      # ck's first fall (the operating point has ck and d high)
T1 = 100e-12           # preceding cycle: ck rises
T1_FALL = 200e-12      # and falls; the reset pulse and the latch clock's fall end about 95 ps later
PRIOR_LATE = 40e-12    # the preceding cycle's d rises this long after ck: a clear late decision
PRIOR_EARLY = -5e-12   # for the run after an early decision: d this long before ck, ahead of ck's replicas
PRIOR_HIGH = 30e-12    # how long d stays high in the preceding cycle
T2 = 330e-12           # the trial edge of ck
READ = 130e-12         # early is read this long after T2 (the transient's stop)
STEP = 0.5e-12         # first step out of the search from the zero-mismatch flip (about 1.4 sigma at typical); doubles each
                       # step: a seed within 0.5 ps takes 5 trials, within 1.5 ps 7 (8 and more with 1.25 ps and 0.02 ps)
RESOLUTION = 0.07e-12  # a seed's search stops when its bracket is narrower (0.5 ps halves to 0.0625 in 3): the midpoint's
                       # error (sd 0.018 ps) adds 0.13 % to sigma at typical (0.36 ps) and 0.2 % at ff (0.29 ps)
ZERO_RESOLUTION = 0.02e-12  # the zero-mismatch runs' bracket (two searches; every seed's offset is taken from them)
SPAN = 20e-12          # the search steps out at most this far from its start: the trial edge of d stays after the
                       # preceding cycle's reset and well before the read (an offset this large is no detector)
MAX_RUNS = 16          # trials a seed before the bench stops (the start, at most 5 steps out, at most 9 halvings)
TSTEP = 2e-12          # largest step of each transient (seeds 1 and 4: the same offsets within 0.001 ps as at 0.5 ps)


def devices(netlist=None):
    """[(name, nfin)] of the MOS devices of the bbpd subcircuit, in netlist order."""
    text = open(netlist or sr.env("netlist")).read()
    found = re.search(r"(?ims)^\.subckt\s+bbpd\b(.*?)^\.ends", text)
    if not found:
        sr.fail("no bbpd subcircuit in the netlist")
    body = re.sub(r"\n\+", " ", found.group(1))       # continuation lines
    devs = []
    for line in body.split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0][:1].upper() != "N":
            continue
        if not any(re.search(r"mos", w, re.I) for w in words[5:6]):
            sr.fail(f"bbpd device {words[0]}: no MOS model as its sixth word")
        nfin = [w.split("=", 1)[1] for w in words if w.lower().startswith("nfin=")]
        if len(nfin) != 1:
            sr.fail(f"bbpd device {words[0]} has no single nfin")
        devs.append((words[0].lower(), int(float(nfin[0]))))
    if not devs:
        sr.fail("the bbpd subcircuit has no MOS device")
    return devs


def device_deltas(seed, scale=1.0, devs=None):
    """{device name: delvtrand in V} of one seed: default_rng(seed), one normal draw a device in netlist order,
    sigma 10 mV x sqrt(2/nfin), times scale."""
    devs = devs or devices()
    draw = np.random.default_rng(seed).standard_normal(len(devs))
    return {name: scale * SIGMA_2FIN * np.sqrt(2.0 / nfin) * x for (name, nfin), x in zip(devs, draw)}


def alter_lines(inst, deltas):
    """.control lines that set each device's delvtrand of the bbpd instance inst (its path, as xdut or
    xmdll.xbb); ngspice names a device inside a subcircuit n.<path>.<device>."""
    return [f"alter @n.{inst.lower()}.{name}[delvtrand] = {value:.6e}" for name, value in deltas.items()]


def edges(d_rise, d_fall, prior):
    """The sources: ck, the preceding cycle's d (prior: its delay after ck), and the trial edge of d (altered)."""
    rck, fck = CK_RISE / 0.8, CK_FALL / 0.8
    rd, fd = d_rise / 0.8, d_fall / 0.8
    ck = [(0, 1), (T_CKFALL0, 1), (T_CKFALL0 + fck, 0), (T1, 0), (T1 + rck, 1), (T1_FALL, 1), (T1_FALL + fck, 0),
          (T2, 0), (T2 + rck, 1)]
    t_d = T1 + 0.5 * rck + prior - 0.5 * rd    # the preceding d's start, so that its mid-point is prior after ck's
    d1 = [(0, 1), (2e-12, 1), (2e-12 + fd, 0), (t_d, 0), (t_d + rd, 1), (t_d + rd + PRIOR_HIGH, 1),
          (t_d + 2 * rd + PRIOR_HIGH, 0)]
    if not (2e-12 + fd < t_d and t_d + 2 * rd + PRIOR_HIGH < T1_FALL):
        sr.fail("the preceding cycle's d edges do not fit between ck's edges")

    def pwl(points):
        return "pwl(" + " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in points) + ")"
    return (f"Vck ck 0 {pwl(ck)}\nVd1 d dm {pwl(d1)}\n"
            f"Vd2 dm 0 pulse(0 {{vdd}} {T2:.6e} {rd:.6e} {fd:.6e} 1n 2n)"), rck, rd, fd


def search_lines(vdd, start_ps, rck, rd, fd, tag, prior_early=False, resolution=RESOLUTION):
    """nutmeg lines: the search of one flip (dt in ps), from start_ps, down to a bracket narrower than resolution
    (s); prints 'FLIP tag lo hi runs' or 'NOFLIP',
    and 'BADPRIOR tag count' if early did not hold the preceding cycle's decision at T2 in some trial."""
    shift = T2 * 1e12 + 0.5 * (rck - rd) * 1e12      # d's trial start, in ps, is dt + shift
    wrong = "pe < " if prior_early else "pe > "
    return f"""
let bad = 0
let runs = 0
let nlo = 0
let nhi = 0
let lo = 0
let hi = 0
let w = {STEP * 1e12:.6f}
let tq = {start_ps:.6f}
let done = 0
while runs < {MAX_RUNS}
  let tdv = (tq + {shift:.6f}) * 1e-12
  alter @vd2[pulse] = [ 0 {vdd:.6f} $&tdv {rd:.6e} {fd:.6e} 1n 2n ]
  tran {TSTEP:.3e} {T2 + READ:.6e}
  let ev = v(early)[length(v(early)) - 1]
  meas tran pe find v(early) at={T2:.6e}
  if {wrong}{0.5 * vdd:.6f}
    let bad = bad + 1
  end
  let runs = runs + 1
  if ev > {0.5 * vdd:.6f}
    let lo = tq
    let nlo = 1
  else
    let hi = tq
    let nhi = 1
  end
  destroy all
  if nlo + nhi > 1.5
    if hi - lo < {resolution * 1e12:.6f}
      let done = 1
      break
    end
    let tq = 0.5 * (lo + hi)
  else
    if nlo > 0.5
      let tq = lo + w
    else
      let tq = hi - w
    end
    let w = 2 * w
    if abs(tq - {start_ps:.6f}) > {SPAN * 1e12:.6f}
      break
    end
  end
end
if done > 0.5
  let lo = lo - {start_ps:.6f}
  let hi = hi - {start_ps:.6f}
  echo "FLIP {tag} $&lo $&hi $&runs"
else
  echo "NOFLIP {tag} $&runs"
end
if bad > 0.5
  echo "BADPRIOR {tag} $&bad"
end
"""


def body(edge_text, control):
    return f"""
.options method=trap noinit
Vdd vdd 0 {{vdd}}
{edge_text}
xdut vdd 0 ck d early bbpd
Cearly early 0 {{0.5f*cscale}}
Cw1 ck 0 {{cw_mdll}}
Cw2 d 0 {{cw_mdll}}
.control
{control}
.endc
"""


def ten_ninety(t, v, vdd):
    """10-90 % rise and fall times of the first full rising and falling edges of v."""
    lo, hi = 0.1 * vdd, 0.9 * vdd
    r0, r1 = sr.crossings(t, v, lo, True), sr.crossings(t, v, hi, True)
    f0, f1 = sr.crossings(t, v, hi, False), sr.crossings(t, v, lo, False)
    if not (r0.size and r1.size and f0.size and f1.size):
        sr.fail("ckg has no full rising and falling edge in the calibration run")
    rise = r1[r1 > r0[0]][0] - r0[0]
    fall = f1[f1 > f0[0]][0] - f0[0]
    return rise, fall


def calibrate(vdd):
    """The zero-mismatch run's ckg edges (10-90 %) and the replica delay (ck to ckg at vdd/2, the trial edge)."""
    if "ckg" not in sr.subckt_nets("bbpd"):
        sr.fail("the bbpd subcircuit has no net ckg (its copy of fb's gate output), whose edges d copies")
    text, rck, rd, fd = edges(CK_RISE, CK_FALL, PRIOR_LATE)
    ctl = f"""
alter @vd2[pulse] = [ 0 {vdd:.6f} {T2 + 0.1e-9:.6e} {rd:.6e} {fd:.6e} 1n 2n ]
tran {TSTEP:.3e} {T2 + READ:.6e}
wrdata cal.txt v(ck) v(xdut.ckg)
"""
    sr.run("cal", body(text, ctl), "bbpd_mc calibration: ckg's edges")
    t, (ck, ckg) = sr.wrdata(sr.folder() / "cal.txt", 2)
    rise, fall = ten_ninety(t, ckg, vdd)
    c_ck = sr.crossings(t, ck, 0.5 * vdd, True)
    c_g = sr.crossings(t, ckg, 0.5 * vdd, True)
    if c_ck.size < 2 or c_g.size < 2:
        sr.fail("the calibration run lacks ck's or ckg's trial edge")
    delay = c_g[c_g > T2][0] - c_ck[c_ck > T2][0]
    sr.note(f"bbpd_mc: ckg 10-90 % rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps (d takes these); "
            f"ck to ckg {delay * 1e12:.2f} ps")
    return rise, fall, delay


def flips(text, wanted):
    """{tag: (lo, hi, runs)} from a log's FLIP lines; stops the bench on a NOFLIP or a missing tag."""
    found = {}
    for tag, lo, hi, runs in re.findall(rf"(?m)^FLIP (\S+) ({sr.NUMBER}) ({sr.NUMBER}) ({sr.NUMBER})", text):
        found[tag] = (float(lo), float(hi), int(float(runs)))
    held = re.findall(r"(?m)^BADPRIOR (\S+)", text)
    if held:
        sr.fail(f"early did not hold the preceding cycle's decision at ck's trial edge for {', '.join(held)}")
    bad = re.findall(r"(?m)^NOFLIP (\S+)", text)
    if bad:
        sr.fail(f"no flip found within +-{SPAN * 1e12:.0f} ps of the start in {MAX_RUNS} trials for {', '.join(bad)}")
    missing = [t for t in wanted if t not in found]
    if missing:
        sr.fail(f"no search result for {', '.join(missing)}")
    return found


class Bench:
    """The detector at one corner: its devices, the edges and the zero-mismatch flip."""

    def __init__(self):
        self.vdd = sr.vdd()
        self.devs = devices()
        self.d_rise, self.d_fall, self.delay = calibrate(self.vdd)
        self.trials = 0

    def run(self, name, groups, prior=PRIOR_LATE, start_ps=None, resolution=RESOLUTION):
        """One ngspice process: for each (tag, deltas) in groups, set delvtrand and search the flip down to
        resolution. Returns {tag: flip dt in s}."""
        text, rck, rd, fd = edges(self.d_rise, self.d_fall, prior)
        start = self.delay * 1e12 if start_ps is None else start_ps
        ctl = []
        for tag, deltas in groups:
            ctl += alter_lines("xdut", deltas)
            ctl.append(search_lines(self.vdd, start, rck, rd, fd, tag, prior < 0, resolution))
        log = sr.run(name, body(text, "\n".join(ctl)), f"bbpd_mc {name}")
        found = flips(log, [tag for tag, _ in groups])
        self.trials += sum(r for _, _, r in found.values())
        return {tag: (start + 0.5 * (lo + hi)) * 1e-12 for tag, (lo, hi, r) in found.items()}

    def zero(self):
        """The zero-mismatch flips after a late and after an early decision (two processes)."""
        nil = {name: 0.0 for name, _ in self.devs}
        with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            late = pool.submit(self.run, "zero_late", [("zero", nil)], PRIOR_LATE, None, ZERO_RESOLUTION)
            early = pool.submit(self.run, "zero_early", [("zero", nil)], PRIOR_EARLY, None, ZERO_RESOLUTION)
            self.flip0 = late.result()["zero"]
            self.flip0_early = early.result()["zero"]
        sr.note(f"bbpd_mc: zero-mismatch flip at dt = {self.flip0 * 1e12:.4f} ps after a late decision, "
                f"{self.flip0_early * 1e12:.4f} ps after an early one")
        return self.flip0

    def seeds(self, seeds):
        """{seed: offset in s} (flip less the zero-mismatch flip), the seeds shared over WORKERS processes."""
        shares = [list(seeds)[k::WORKERS] for k in range(WORKERS)]
        with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(self.run, f"seeds_{k}",
                                [(f"s{s}", device_deltas(s, 1.0, self.devs)) for s in share], PRIOR_LATE,
                                self.flip0 * 1e12)
                    for k, share in enumerate(shares) if share]
            found = {}
            for job in jobs:
                found.update(job.result())
        return {s: found[f"s{s}"] - self.flip0 for s in seeds}


def pick_seed(offsets, target):
    """The seed for an offset of target (s, signed, e.g. +-3 sigma) and its scale: among the seeds whose offset
    has target's sign, the one nearest to target, so that the scale is nearest 1 (the least stretch of a
    linear model). Returns (seed, scale)."""
    same = {s: o for s, o in offsets.items() if o * target > 0}
    if not same:
        sr.fail(f"no seed has an offset of the sign of {target * 1e12:+.3f} ps")
    seed = min(same, key=lambda s: abs(same[s] - target))
    return seed, target / same[seed]


def run_seeds(seeds=None):
    """The zero-mismatch run and the seeds at the corner of the bench's environment: (bench, {seed: offset in s},
    mean, sigma). A seed whose search fails stops the bench."""
    seeds = list(seeds or range(1, SEEDS + 1))
    start = time.monotonic()
    bench = Bench()
    bench.zero()
    offsets = bench.seeds(seeds)
    values = np.array([offsets[s] for s in seeds])
    sr.note(f"bbpd_mc: {len(seeds)} seeds, {bench.trials} transients in {(time.monotonic() - start) / 60:.1f} minutes "
            f"of {WORKERS} ngspice processes")
    return bench, offsets, values.mean(), values.std(ddof=1)


def main():
    bench, offsets, mean, sigma = run_seeds()
    seeds = sorted(offsets)
    values = np.array([offsets[s] for s in seeds])
    worst = max(seeds, key=lambda s: abs(offsets[s]))
    sr.note("bbpd_mc offsets (ps), seed: " + " ".join(f"{s}:{offsets[s] * 1e12:+.3f}" for s in seeds))

    # the linearity of the scaling: the seed picked for +-3 sigma (about the mean: the loop's skew is applied
    # on top of the zero-mismatch detector), its pattern scaled, measured
    checks = {}
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        for sign, label in ((1, "pos"), (-1, "neg")):
            seed, scale = pick_seed(offsets, sign * 3 * sigma)
            jobs[label] = (seed, scale, pool.submit(bench.run, f"check_{label}",
                                                    [(label, device_deltas(seed, scale, bench.devs))],
                                                    PRIOR_LATE, bench.flip0 * 1e12))
        for label, (seed, scale, job) in jobs.items():
            got = job.result()[label] - bench.flip0
            checks[label] = got
            sr.note(f"bbpd_mc: {label} 3 sigma: seed {seed} ({offsets[seed] * 1e12:+.4f} ps) scaled by {scale:.4f} "
                    f"gives {got * 1e12:+.4f} ps against {np.sign(scale * offsets[seed]) * 3 * sigma * 1e12:+.4f} ps")

    sr.figure("bbpd_offset_sigma_ps", sigma * 1e12)
    sr.figure("bbpd_offset_3sigma_ps", 3 * sigma * 1e12)
    sr.figure("bbpd_offset_mean_ps", mean * 1e12)
    sr.figure("bbpd_offset_worst_ps", offsets[worst] * 1e12)
    sr.figure("bbpd_offset_worst_seed", worst)
    sr.figure("seeds_run", len(values))
    sr.figure("bbpd_offset_hyst_ps", (bench.flip0_early - bench.flip0) * 1e12)
    sr.figure("bbpd_offset_scaled_pos_ps", checks["pos"] * 1e12)
    sr.figure("bbpd_offset_scaled_neg_ps", checks["neg"] * 1e12)
    sr.figure("bbpd_mc_trials", bench.trials)


if __name__ == "__main__":
    main()
