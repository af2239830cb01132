"""Noise runs for the jitter budget (Sasra architecture, Model and budget; reviews DR-14, DR-23; kit notes,
Phase noise).

  isf         the ring and the mux at the lock band and code (vctl and vfix from ideal sources). A probe run
              gives the period and the edges; KICKS charge kicks in one transient on the KINDS' nodes, each
              kind's kicks where its node or the node it drives switches (targets); a twin run has the same
              sources at zero charge (the same breakpoints). The shift of the loop's crossings between the two
              runs over a kick's charge is the impulse sensitivity h(phase) in s/C of that node at that phase.
  bias_points the kinds' nodes and their copies held by sources at each kick's phase of one cycle of the twin
              run (the cycle's bias points), the kind's node through a noiseless 1 ohm sense resistor: .noise
              gives the current noise that its devices put into it there, S_i(phase, f) in A^2/Hz
  controls    the DAC and the bias cell at the lock code: .noise of vctl and of vfix (DR-14), in V^2/Hz
"""

import concurrent.futures as cf
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun as sr  # noqa: E402

from . import fit as fitmod

# node kinds: (kicked and sensed node, the nodes it stands for, budget source)
KINDS = (
    ("xring.s1p", ("xring.s1p", "xring.s1n", "xring.s3p", "xring.s3n"), "ring"),   # stage outputs with band loads
    ("xring.s2p", ("xring.s2p", "xring.s2n"), "ring"),                             # stage 2, no band loads
    ("op", ("op", "on"), "ring"),                              # stage 4: the mux's ring leg, divider and buffer
    ("xmux.xp", ("xmux.xp", "xmux.xn"), "mux"),                # the mux's ring leg (its shared node)
    ("ip", ("ip", "in"), "mux"),                               # the mux's output inverter (the ring's input)
)
# the node whose edge each kind's node drives (its ISF spans both edges)
DRIVES = {"xring.s1p": "xring.s2p", "xring.s2p": "xring.s3p", "op": "xmux.xp", "xmux.xp": "ip", "ip": "xring.s1p"}
HELD = tuple(n for _, copies, _ in KINDS for n in copies)
# the loop's differential pairs, in the order an edge passes them
PAIRS = (("ip", "in"), ("xring.s1p", "xring.s1n"), ("xring.s2p", "xring.s2n"), ("xring.s3p", "xring.s3n"),
         ("op", "on"))
PROBES = tuple(n for pair in PAIRS for n in pair) + ("xmux.xp", "xmux.xn")
RISE = 2 * (len(PAIRS) - 1)  # the label of op - on's rise, from which phases count
KICKS = 50                  # charge kicks in the one transient (kit notes: 20 to 50), KICKS / len(KINDS) a kind
KICK_Q = 0.05e-15           # charge of a kick, C (a few % of a node's swing charge: the response is linear)
KICK_W = 1e-12              # its width
SETTLE = 0.45               # ring periods from a kick to the crossing that reads its shift (at least)
GAP = 0.15                  # the longest gap between two crossings of the loop's pairs, ring periods
FLOOR = 0.3                 # the share of a kind's kicks spread evenly over the cycle; the rest follow its edges
AHEAD, AFTER = 0.06, 0.03   # a kick counts as at an edge that comes this soon after it, or went this late before
LEAD = 4                    # ring periods before the first kick (the ring settles from its .ic start)
STEP = 1e-12                # the ISF runs' largest step (ASAP7 needs 1 ps or less: kit notes)
GRID = 400                  # phases over a cycle for the kick targets
NOISE_F = (1e3, 10e9)       # .noise range, Hz


def _kick_sources(times, nodes, q):
    lines = []
    amp = q / KICK_W
    for j, (t, node) in enumerate(zip(times, nodes)):
        lines.append(f"Ik{j} 0 {node} pwl(0 0 {t:.6e} 0 {t + 0.2e-12:.6e} {amp:.6e} "
                     f"{t + KICK_W:.6e} {amp:.6e} {t + KICK_W + 0.2e-12:.6e} 0)")
    return "\n".join(lines)


def zeros(t, v, rising):
    """The times at which v crosses 0 (rising or falling), by the cubic through the two samples either side
    (linear interpolation across a 1 ps step errs by about 5 fs on a ring's edge, as much as a kick's shift)."""
    above = v >= 0
    i = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    i = i[(i >= 1) & (i + 2 < len(t))]
    x = t[i] + (0 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    for _ in range(4):                      # Newton's steps on the Lagrange cubic through i-1 .. i+2
        val, der = np.zeros_like(x), np.zeros_like(x)
        for a in range(-1, 3):
            others = [b for b in range(-1, 3) if b != a]
            den = np.prod([t[i + a] - t[i + b] for b in others], axis=0)
            terms = [x - t[i + b] for b in others]
            val += v[i + a] * terms[0] * terms[1] * terms[2] / den
            der += v[i + a] * (terms[1] * terms[2] + terms[0] * terms[2] + terms[0] * terms[1]) / den
        x = np.clip(x - val / der, t[i], t[i + 1])
    return x


def crossings(t, w):
    """Every crossing of the loop's pairs, both ways, in time order: (times, pair and direction labels)."""
    times, labels = [], []
    for k, (p, n) in enumerate(PAIRS):
        for rising in (True, False):
            c = zeros(t, w[p] - w[n], rising)
            times.append(c)
            labels.append(np.full(len(c), 2 * k + (0 if rising else 1)))
    times, labels = np.concatenate(times), np.concatenate(labels)
    order = np.argsort(times)
    return times[order], labels[order]


def targets(slopes, per):
    """A kind's kick phases: per phases at even steps of the cumulative weight FLOOR + (1 - FLOOR) g over the
    cycle, g the largest within AFTER before and AHEAD after of the mean of its node's and its driven node's
    |dv/dt| on an even grid of GRID phases, each scaled to mean 1 (the ISF lives where either switches, and
    from a little before)."""
    g = np.mean([s / np.mean(s) for s in slopes], axis=0)
    g = np.max([np.roll(g, -k) for k in range(-int(AFTER * len(g)), int(AHEAD * len(g)) + 1)], axis=0)
    weight = FLOOR + (1 - FLOOR) * g / np.mean(g)
    cdf = np.concatenate([[0.0], np.cumsum(weight)]) / np.sum(weight)
    edges = np.arange(len(weight) + 1) / len(weight)
    return np.interp((np.arange(per) + 0.5) / per, cdf, edges) % 1.0


def schedule(wanted, start, period):
    """Kick times for the wanted [(phase, node)], phases counted from an op - on rise at `start`: each kick at
    least SETTLE + GAP periods after the one before (its shift is read at the last crossing before the next),
    at the wanted phase that comes soonest after that. Returns (times, nodes)."""
    left = list(wanted)
    times, nodes = [], []
    t = start
    least = SETTLE + GAP
    while left:
        here = ((t - start) / period) % 1.0
        wait = [(ph - here - least) % 1.0 for ph, _ in left]
        k = int(np.argmin(wait))
        t = t + (least + wait[k]) * period
        times.append(t)
        nodes.append(left.pop(k)[1])
    return times, nodes


def shifts(times, twin, kicked, period, q=KICK_Q):
    """h of each kick (s/C): the kicked run's shift against the twin at the last crossing before the next kick
    (or SETTLE + GAP periods after the last kick), less the shift at the last crossing before this one; and the
    kick's phase after the twin's op - on rise."""
    (ta, la), (tb, lb) = twin, kicked
    shift = np.full(len(ta), np.nan)
    for lab in np.unique(la):
        a, b = np.nonzero(la == lab)[0], np.nonzero(lb == lab)[0]
        m = min(len(a), len(b))
        if m < len(a) - 1:
            sr.fail(f"ISF runs: crossing {lab} counted {len(a)} times in the twin, {len(b)} in the kicked run")
        shift[a[:m]] = tb[b[:m]] - ta[a[:m]]
    rises = ta[la == RISE]
    bounds = list(times[1:]) + [times[-1] + (SETTLE + GAP) * period]
    phase, h = [], []
    for j, t in enumerate(times):
        before = np.nonzero(ta < t)[0]
        after = np.nonzero(ta < bounds[j])[0]
        if len(before) == 0 or len(after) == 0 or ta[after[-1]] - t < SETTLE * period:
            sr.fail(f"ISF runs: kick {j} has no crossing {SETTLE} period after it and before the next kick")
        dt = shift[after[-1]] - shift[before[-1]]
        edge = rises[rises <= t]
        if not np.isfinite(dt) or not len(edge):
            sr.fail(f"ISF runs: kick {j}'s crossings are not in both runs")
        phase.append(((t + 0.5 * KICK_W - edge[-1]) / period) % 1.0)
        h.append(dt / q)
    return np.array(phase), np.array(h)


def _ring_run(tag, vdd, band, vctl, vfix, stop, extra=""):
    body = fitmod.ring_circuit(vdd, band, vctl, vfix, extra=extra) + "\n".join([
        ".control", f"tran {STEP * 1e12:g}p {stop:.6e} 0 {STEP * 1e12:g}p",
        f"wrdata {tag}.txt " + " ".join(f"v({n})" for n in PROBES), ".endc"])
    sr.run(tag, body, f"ISF: ring and mux ({tag})")
    t, vs = sr.wrdata(sr.folder() / f"{tag}.txt", len(PROBES))
    return t, dict(zip(PROBES, vs))


def isf(vdd, band, vctl, vfix, period):
    """Impulse sensitivity of each kind: {node: (phases 0..1 after op - on rises, h in s/C)}, the twin run's
    waves and the ring's period in that run. period: a guess (N fref)."""
    # the probe: the period and each node's edges over one cycle after LEAD
    t, w = _ring_run("isf_probe", vdd, band, vctl, vfix, (LEAD + 2.5) * period)
    rises = zeros(t, w["op"] - w["on"], True)
    rises = rises[rises > LEAD * period - 0.5 * period]
    if len(rises) < 2:
        sr.fail("ISF probe: the ring made no whole cycle after its start")
    t_probe = float(rises[1] - rises[0])
    grid = rises[0] + (np.arange(GRID) + 0.5) / GRID * t_probe
    slope = {n: np.abs(np.gradient(np.interp(grid, t, w[n]), grid)) for n in PROBES}
    per = KICKS // len(KINDS)
    wanted = [(ph, node) for node, _, _ in KINDS for ph in targets([slope[node], slope[DRIVES[node]]], per)]
    times, nodes = schedule(wanted, rises[0], t_probe)
    stop = times[-1] + (SETTLE + GAP + 0.3) * t_probe

    with cf.ThreadPoolExecutor(2) as pool:
        ja = pool.submit(_ring_run, "isf_twin", vdd, band, vctl, vfix, stop, _kick_sources(times, nodes, 0.0))
        jb = pool.submit(_ring_run, "isf_kicked", vdd, band, vctl, vfix, stop, _kick_sources(times, nodes, KICK_Q))
        (ta, wa), (tb, wb) = ja.result(), jb.result()
    twin = crossings(ta, wa)
    edges = twin[0][twin[1] == RISE]
    t_period = float(np.mean(np.diff(edges[edges > LEAD * t_probe - 0.5 * t_probe])))
    phase, h = shifts(times, twin, crossings(tb, wb), t_period)
    result = {}
    for node, _, _ in KINDS:
        mine = np.array([n == node for n in nodes])
        order = np.argsort(phase[mine])
        result[node] = (phase[mine][order], h[mine][order])
        sr.note(f"ISF {node}: {mine.sum()} kicks at phases " + " ".join(f"{p:.3f}" for p in phase[mine][order])
                + "; h " + " ".join(f"{v * 1e-3:.3f}" for v in h[mine][order]) + " ps/fC")
    sr.note(f"ISF: {KICKS} kicks over {(stop - LEAD * t_probe) / t_probe:.1f} periods, period {t_period * 1e12:.2f} ps")
    return result, (ta, wa), t_period


def bias_points(vdd, band, vctl, vfix, waves, period, isf_result):
    """.noise at each kick's phase of one cycle of the twin run, its kind's node sensed:
    {node: (phases, f, S_i[phase, f] in A^2/Hz)}."""
    t, w = waves
    rises = zeros(t, w["op"] - w["on"], True)
    start = rises[len(rises) // 2]
    sensed = [node for node, _, _ in KINDS]
    label = {n: n.replace(".", "_") for n in HELD}
    pins = ["* the .noise input: a source apart from the circuit (only the output noise is read)",
            "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k noisy=0"]
    for n in HELD:
        level = float(np.interp(start, t, w[n]))
        if n in sensed:
            pins += [f"Vp_{label[n]} k_{label[n]} 0 {level:.6f}", f"Rs_{label[n]} k_{label[n]} {n} 1 noisy=0"]
        else:
            pins.append(f"Vp_{label[n]} {n} 0 {level:.6f}")
    body = fitmod.ring_circuit(vdd, band, vctl, vfix, extra="\n".join(pins)).replace(
        f".ic v(ip)={vdd} v(in)=0 v(op)=0 v(on)={vdd}", "")
    lines = [body, ".control"]
    for node in sensed:
        for k, p in enumerate(isf_result[node][0]):
            lines += [f"alter Vp_{label[n]} dc = {float(np.interp(start + p * period, t, w[n])):.6f}" for n in HELD]
            lines += [f"noise v({node}, k_{label[node]}) Vnin dec 10 {NOISE_F[0]:g} {NOISE_F[1]:g}",
                      "setplot noise1", f"wrdata noise_{label[node]}_{k}.txt onoise_spectrum", "destroy all"]
    lines.append(".endc")
    sr.run("noise_bias_points", "\n".join(lines), "ring and mux .noise at the kicks' bias points")
    out = {}
    for node in sensed:
        spectra = []
        for k in range(len(isf_result[node][0])):
            d = np.loadtxt(sr.folder() / f"noise_{label[node]}_{k}.txt", ndmin=2)
            spectra.append(d[:, 1] ** 2)          # V/rtHz over 1 ohm: A^2/Hz
        out[node] = (isf_result[node][0], d[:, 0], np.array(spectra))
    return out


def controls(vdd, code):
    """.noise of vctl and vfix (DAC and bias cell at the lock code, the fit's ring load on vctl): (f, S_vctl,
    S_vfix)."""
    thermo = [f"vt{i} t{i} 0 {vdd if i < int(round(code)) else 0}" for i in range(fitmod.CELLS)]
    body = "\n".join([fitmod._dac_circuit(vdd, thermo, "vf fast 0 0"),
                      "* the .noise input: a source apart from the circuit (only the output noise is read)",
                      "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k noisy=0", ".control"])
    lines = [body]
    for node in ("vctl", "vfix"):
        lines += [f"noise v({node}) Vnin dec 10 {NOISE_F[0]:g} {NOISE_F[1]:g}", "setplot noise1",
                  f"wrdata noise_{node}.txt onoise_spectrum", "destroy all"]
    lines.append(".endc")
    sr.run("noise_controls", "\n".join(lines), "vctl and vfix .noise (DAC and bias at the lock code)")
    dv = np.loadtxt(sr.folder() / "noise_vctl.txt", ndmin=2)
    df = np.loadtxt(sr.folder() / "noise_vfix.txt", ndmin=2)
    return dv[:, 0], dv[:, 1] ** 2, df[:, 1] ** 2
