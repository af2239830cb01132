"""Noise runs for the budget (model/budget.py), on the blocks of the bench's corner (Sasra architecture, Model and
budget; review DR-14; kit notes, Phase noise).

  isf       the ring at the lock band and code (vctl and vfix from ideal sources at the DAC's and the bias cell's
            levels, so that only the ring's own devices are in it), KICKS charge kicks in one transient, on
            two nodes in turn: s1p (the output of a stage with band loads, like s1n, s3p, s3n) and s2p (a stage
            without, like s2n, op, on). A twin run has the same sources at zero charge (the same breakpoints);
            the shift of the ring's edges between the two runs after each kick, over its charge, is the
            impulse sensitivity h(phase) in s/C of that node at that phase.
  bias_pts  the ring's nodes held by sources at PHASES points of one cycle of the twin run (the cycle's bias
            points), the two kicked nodes through noiseless 1 ohm sense resistors: .noise gives the current
            noise that each node's devices put into it at that point of the cycle, S_i(phase, f) in A^2/Hz.
  controls  the DAC and the bias cell at the lock code: .noise of vctl and of vfix (the frequency-modulating
            sources of review DR-14), in V^2/Hz.
"""

import concurrent.futures as cf
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun as sr  # noqa: E402

from . import fit as fitmod

KICKS = 24                  # charge kicks in the one transient (kit notes: 20 to 50)
KICK_Q = 0.05e-15           # charge of a kick, C (a few % of a node's swing charge: the response is linear)
KICK_W = 1e-12              # its width
SPACING = 2 + 1 / KICKS     # ring periods between kicks: the phase moves by 1/KICKS a kick
LEAD = 6                    # ring periods before the first kick (the ring settles from its .ic start)
PHASES = 12                 # bias points over one cycle for .noise
NODES = ("s1p", "s2p")      # the kicked nodes (the other six are copies: see above)
NOISE_F = (1e3, 10e9)       # .noise range, Hz
RING_NODES = ("ip", "in", "xring.s1p", "xring.s1n", "xring.s2p", "xring.s2n", "xring.s3p", "xring.s3n", "op", "on")


def _kick_sources(times, q):
    lines = []
    for j, t in enumerate(times):
        node = NODES[j % len(NODES)]
        amp = q / KICK_W
        lines.append(f"Ik{j} 0 xring.{node} pwl(0 0 {t:.6e} 0 {t + 0.2e-12:.6e} {amp:.6e} "
                     f"{t + KICK_W:.6e} {amp:.6e} {t + KICK_W + 0.2e-12:.6e} 0)")
    return "\n".join(lines)


def isf(vdd, band, vctl, vfix, period):
    """Impulse sensitivity of the two node kinds: {node: (phases 0..1, h in s/C)}, the twin run's waves, and
    the ring's period in that run."""
    times = [LEAD * period + j * SPACING * period for j in range(KICKS)]
    stop = times[-1] + 3 * period
    probes = " ".join(f"v({n})" for n in RING_NODES)

    def run(tag, q):
        body = fitmod.ring_circuit(vdd, band, vctl, vfix, extra=_kick_sources(times, q)) + "\n".join([
            ".control", f"tran 1p {stop:.6e} 0 1p", f"wrdata isf_{tag}.txt {probes}", ".endc"])
        sr.run(f"isf_{tag}", body, f"ISF: ring with {KICKS} charge kicks ({tag})")
        t, vs = sr.wrdata(sr.folder() / f"isf_{tag}.txt", len(RING_NODES))
        return t, dict(zip(RING_NODES, vs))

    with cf.ThreadPoolExecutor(2) as pool:
        ja, jb = pool.submit(run, "twin", 0.0), pool.submit(run, "kicked", KICK_Q)
        (ta, wa), (tb, wb) = ja.result(), jb.result()
    ea = sr.crossings(ta, wa["op"] - wa["on"], 0.0, True)
    eb = sr.crossings(tb, wb["op"] - wb["on"], 0.0, True)
    m = min(len(ea), len(eb))
    if m < LEAD + KICKS * 2:
        sr.fail(f"ISF runs: {m} ring cycles, {LEAD + 2 * KICKS} needed")
    ea, eb = ea[:m], eb[:m]
    shift = eb - ea
    t_period = float(np.mean(np.diff(ea[LEAD // 2:])))
    out = {node: ([], []) for node in NODES}
    bounds = times + [stop - 0.5 * period]
    for j, t in enumerate(times):
        before = np.nonzero(ea < t)[0]
        after = np.nonzero(ea < bounds[j + 1])[0]
        if len(before) == 0 or len(after) == 0:
            continue
        dt = shift[after[-1]] - shift[before[-1]]
        phase = ((t + 0.5 * KICK_W - ea[before[-1]]) / t_period) % 1.0
        node = NODES[j % len(NODES)]
        out[node][0].append(phase)
        out[node][1].append(dt / KICK_Q)
    result = {}
    for node, (ph, h) in out.items():
        order = np.argsort(ph)
        result[node] = (np.array(ph)[order], np.array(h)[order])
        sr.note(f"ISF {node}: {len(ph)} kicks; h from {min(h) * 1e-3:.3f} to {max(h) * 1e-3:.3f} ps/fC... "
                f"mean {np.mean(h) * 1e-3:.4f} ps/fC")
    return result, (ta, wa, ea), t_period


def bias_points(vdd, band, vctl, vfix, waves, period):
    """.noise at PHASES points of one cycle: {node: (phases, f, S_i[phase, f] in A^2/Hz)}."""
    t, w, edges = waves
    start = edges[len(edges) // 2]
    phases = np.arange(PHASES) / PHASES
    points = [{n: float(np.interp(start + p * period, t, w[n])) for n in RING_NODES} for p in phases]
    # the ring's nodes held: the two kicked nodes through noiseless sense resistors, the rest directly
    pins = ["* the .noise input: a source apart from the circuit (only the output noise is read)",
            "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k noisy=0"]
    for n in RING_NODES:
        short = n.split(".")[-1]
        if short in NODES:
            pins += [f"Vp_{short} k_{short} 0 {points[0][n]:.6f}", f"Rs_{short} k_{short} {n} 1 noisy=0"]
        else:
            pins.append(f"Vp_{short} {n} 0 {points[0][n]:.6f}")
    body = fitmod.ring_circuit(vdd, band, vctl, vfix, extra="\n".join(pins)).replace(
        f".ic v(ip)={vdd} v(in)=0 v(op)=0 v(on)={vdd}", "")
    lines = [body, ".control"]
    for k, pt in enumerate(points):
        lines += [f"alter Vp_{n.split('.')[-1]} dc = {pt[n]:.6f}" for n in RING_NODES]
        for node in NODES:
            lines += [f"noise v(xring.{node}, k_{node}) Vnin dec 10 {NOISE_F[0]:g} {NOISE_F[1]:g}",
                      "setplot noise1", f"wrdata noise_{node}_{k}.txt onoise_spectrum", "destroy all"]
    lines.append(".endc")
    sr.run("noise_bias_points", "\n".join(lines), f"ring .noise at {PHASES} bias points of its cycle")
    out = {}
    for node in NODES:
        spectra = []
        for k in range(PHASES):
            d = np.loadtxt(sr.folder() / f"noise_{node}_{k}.txt", ndmin=2)
            spectra.append(d[:, 1] ** 2)          # V/rtHz over 1 ohm: A^2/Hz
        out[node] = (phases, d[:, 0], np.array(spectra))
    return out


def controls(vdd, code):
    """.noise of vctl and vfix (DAC and bias cell at the lock code, the ring's 2 fF on vctl): (f, S_vctl, S_vfix)."""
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
