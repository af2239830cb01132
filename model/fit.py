"""Fits of the phase-domain model at one corner, from fresh runs of the blocks (Sasra architecture, Model and
budget). Every deck includes the sign-off header and netlist of the bench's corner (benches/spicerun.py), so each
figure is that of the blocks as committed, at that corner; nothing is read from another bench.

The smallest decks that give each figure:
  dac       the DAC and the bias cell: a .dc sweep of the code at the corner's temperature, 0 and 100 C (the
            static law at each, review DR-20); the ring's vctl input capacitance (.ac of the ring at its operating
            point at nine codes' levels); an .ac of the RC path on that load at mid-code (its two poles, fitted as
            the dac bench does; review DR-22); two code steps like a hop's with fast as sasra_ctrl issues it, the
            ring's C(vctl) on vctl (the midpoint's lag after the lines, the residue 4 ns after them, the share of
            the step done every 25 ps, and the one-shot's width on its node os; review DR-21).
  ring      the ring, the realignment mux (passing the ring) and the bias cell, vctl from an ideal source at
            the DAC's levels: band 8 at mid-code at the corner's temperature names the lock band b0 (nearest
            N fref); then at 0 and 100 C, band b0 at three codes (the gain per code and its bend) and bands
            b0 - 1 and b0 + 1 at mid-code (the band steps); band b0 at mid-code at 50 C (the bow of the
            temperature law) and, at a corner between 0 and 100 C, at its own temperature (a check); band b0 at
            mid-code with vfix from a source 5 mV either side of the bias cell's level (vfix's sensitivity). The
            cases at one temperature are segments of one transient (_ring_sweep: the lines step between them),
            each SEG_SETTLE + SEG_COUNT ring cycles, at a 1 ps step.
  detector  the detector cell alone, ck and d from ideal edges of a ring stage's rise time, its catchers
            cleared and its latches holding a prior decision (early or late) from the operating point; a
            bisection over d's time finds the flip point after each prior decision, against ck's time after
            the detector's copies of the mux's and the divider's fb path (node ckg). offset = the mean of the
            two flip points (the core's own), hysteresis their gap, window = the last bracket (early settled at
            both its ends 150 ps after ck's edge, or the window is at least that). The skew of those copies
            against the real mux and divider (review DR-2) needs the divider and the mux in the deck: it is
            the bbpd bench's figure, and not in this fit.
"""

import concurrent.futures as cf
import math
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun as sr  # noqa: E402

TREF = 4e-9
CELLS = 31
FIT_CODES = (4, 16, 27)     # the lock band's three codes (inside the integrator's rails 1..30)
MID = 16
SETTLE = 3                  # ring cycles dropped after the start (as the ring bench)
COUNT = 8                   # ring cycles counted for the mean period
STEP = 1e-12                # ASAP7 needs 1 ps or less
BAND_RATIO = 1.067          # the band plan's step, only to pick the lock band from band 8


# ---------------------------------------------------------------------------------------------- DAC
LAW_TEMPS = (0.0, 100.0)    # the DAC's law also at both ends of the junction's range (review DR-20)
HOP_STEPS = ((28, 20), (3, 11))  # code steps like a hop's (review DR-21): from the hop thresholds (sasra_ctrl's
                            # THR_HI and THR_LO) by 8 codes, vctl down (a hop up) and up (a hop down)
LINE_EDGE = 20e-12          # the logic's lines' edges (the loop deck's output bridges)
LINE_AT = 0.2e-9            # the lines' ramps start here in the step runs
RESIDUE_AFTER = 4e-9        # the step's residue is read this long after the lines' midpoint
WAVE_STEP = 25e-12          # the step's response is kept at this spacing
LOAD_BAND = 8               # the ring's vctl load is measured in this band (the band loads are not on vctl)
_LOAD = {}                  # the ring's vctl load at mid-code (F), by vdd, once dac_fit has measured it


def _dac_circuit(vdd, thermo, fast, load=None):
    """Bias cell and DAC; vctl loaded by `load` (F, a number, or a B-source line), by default the ring's vctl
    input capacitance at mid-code as dac_fit measured it at this corner."""
    if load is None:
        if vdd not in _LOAD:
            sr.fail("the ring's vctl load is not measured yet at this corner: dac_fit measures it first")
        load = _LOAD[vdd]
    cload = load if isinstance(load, str) else f"cload vctl 0 {load:.6e}"
    ports = " ".join(f"t{i}" for i in range(CELLS))
    return "\n".join([f"vsb vddb 0 {vdd}", f"vsd vddd 0 {vdd}", *thermo, fast,
                      "xb vddb 0 ib vfix bias", f"xd vddd 0 {ports} fast ib vctl dac", cload])


SWEEP_SUB = 4               # the static sweep's points a code


def static_laws(vdd, temp, name="fit_dac_static"):
    """The DAC's static law (vctl at codes 0..31) and vfix at the corner's temperature, 0 C and 100 C, bias cell
    and DAC together: a .dc sweep of the code in quarter codes (each thermometer line a B-source on one swept code
    source, each point started from the last; whole-code steps stalled at ss with passives 0.8: doc/failures,
    crossing-dac-static-sweep) at each temperature, read at the whole codes. Returns ([0, temp, 100], [law at
    each], [vfix at each]) in C and V."""
    thermo = [f"bt{i} t{i} 0 V = {vdd} * (v(code) > {i + 0.5})" for i in range(CELLS)] + ["vcode code 0 0"]
    temps = (temp, *LAW_TEMPS)
    steps = []
    for j, tc in enumerate(temps):
        if j:
            steps.append(f"option temp = {tc:g}")
        steps += [f"dc vcode 0 31 {1 / SWEEP_SUB}", f"wrdata {name}_{j}.txt v(vctl) v(vfix)", "destroy all"]
    # the load is a capacitor: it does not bear on the .dc
    sr.run(name, "\n".join([_dac_circuit(vdd, thermo, "vf fast 0 0", load=1e-15), ".control", *steps, ".endc"]),
           "model fit: the DAC's static law at the corner's temperature, 0 and 100 C")
    laws, vfix = [], []
    for j, tc in enumerate(temps):
        code, (v, vf) = sr.wrdata(sr.folder() / f"{name}_{j}.txt", 2)
        if len(code) != 31 * SWEEP_SUB + 1:
            sr.fail(f"the DAC's static sweep at {tc:g} C gave {len(code)} points, not {31 * SWEEP_SUB + 1}")
        code, v, vf = code[::SWEEP_SUB], v[::SWEEP_SUB], vf[::SWEEP_SUB]
        if np.any(np.abs(code - np.arange(32)) > 1e-9):
            sr.fail(f"the DAC's static sweep at {tc:g} C did not give codes 0..31")
        if np.any(np.diff(v) <= 0):
            sr.fail(f"the DAC's static law at {tc:g} C is not monotonic: the model can't be fitted")
        laws.append(v)
        vfix.append(float(np.mean(vf)))
    order = [1, 0, 2]                                   # 0 C, the corner's, 100 C
    return [float(temps[k]) for k in order], [laws[k] for k in order], [vfix[k] for k in order]


LOAD_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)    # the ring's load is measured at these codes' levels and
                                                   # interpolated between (within 0.02 fF of every code at typical)


def ring_load(vdd, levels, name="fit_ring_load"):
    """The ring's vctl input capacitance (F) at each vctl level: .ac of the ring deck (band LOAD_BAND, the mux,
    the bias cell live) at its operating point, 10 MHz (near the DAC's poles). The ring's cycle holds it within
    about 0.5 % at mid-code and 5 % at code 4 of that figure (held points of a cycle at typical)."""
    v0 = float(levels[0])
    body = ring_circuit(vdd, LOAD_BAND, v0)
    body = body.replace(f"Vctl vctl 0 {v0:.6f}", f"Vctl vctl 0 dc {v0:.6f} ac 1")
    body = body.replace(f".ic v(ip)={vdd} v(in)=0 v(op)=0 v(on)={vdd}", "")
    lines = [body, ".control"]
    for k, v in enumerate(levels):
        lines += [f"alter Vctl dc = {float(v):.6f}", "ac lin 1 10meg 10meg",
                  f"let c_{k} = -imag(i(vctl)) / (2 * pi * 1e7)", f"print c_{k}", "destroy all"]
    lines.append(".endc")
    m = sr.measures(sr.run(name, "\n".join(lines), "model fit: the ring's vctl input capacitance (.ac)"))
    caps = np.array([m.get(f"c_{k}", np.nan) for k in range(len(levels))])
    if not np.all(np.isfinite(caps)) or np.any(caps <= 0) or np.any(caps > 100e-15):
        sr.fail(f"the ring's vctl capacitance is not a small positive number at every level: {caps}")
    return caps


def two_pole_fit(f, h, f_max=100e6):
    """The two real poles (Hz, ascending) of H = 1 / (1 + a s + b s^2), by least squares on 1/H - 1 below f_max;
    None where the fit's poles are complex."""
    f, h = np.asarray(f), np.asarray(h)
    s = 2j * np.pi * f
    use = f <= f_max
    y = 1 / h[use] - 1
    a = np.vstack([s[use], s[use] ** 2]).T
    coef, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([y.real, y.imag]), rcond=None)
    roots = np.roots([coef[1], coef[0], 1])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)):
        return None
    return np.sort(np.abs(roots.real)) / (2 * np.pi)


def hop_response(t, v, t_lines, v_from, v_to, code_v):
    """A code step's response: the time from the lines' midpoint t_lines to vctl's first crossing of the step's
    midpoint (s, inf if none), the residue RESIDUE_AFTER after t_lines in codes (positive: past the landing
    level in the step's direction), and the share of the step done at t_lines + k WAVE_STEP."""
    sign = 1.0 if v_to > v_from else -1.0
    after = t > t_lines
    cross = sr.crossings(t[after], v[after], 0.5 * (v_from + v_to), rising=sign > 0)
    mid = float(cross[0] - t_lines) if len(cross) else math.inf
    residue = sign * (float(np.interp(t_lines + RESIDUE_AFTER, t, v)) - v_to) / code_v
    grid = t_lines + WAVE_STEP * np.arange(int(round(RESIDUE_AFTER / WAVE_STEP)) + 1)
    done = (np.interp(grid, t, v) - v_from) / (v_to - v_from)
    return mid, residue, done


def _step_deck(vdd, code_from, code_to, load_line, name):
    """Bias and DAC with the ring's load: the thermometer lines move from code_from to code_to in LINE_EDGE
    from LINE_AT, and fast rises with them and falls one reference cycle later, as sasra_ctrl issues a hop."""
    thermo = []
    for i in range(CELLS):
        a, b = (vdd if i < code_from else 0), (vdd if i < code_to else 0)
        thermo.append(f"vt{i} t{i} 0 {a}" if a == b else
                      f"vt{i} t{i} 0 pwl(0 {a} {LINE_AT:.4e} {a} {LINE_AT + LINE_EDGE:.4e} {b})")
    t1 = LINE_AT + TREF
    fast = (f"vf fast 0 pwl(0 0 {LINE_AT:.4e} 0 {LINE_AT + LINE_EDGE:.4e} {vdd} {t1:.4e} {vdd} "
            f"{t1 + LINE_EDGE:.4e} 0)")
    stop = LINE_AT + LINE_EDGE / 2 + RESIDUE_AFTER + 0.1e-9
    return "\n".join([_dac_circuit(vdd, thermo, fast, load=load_line), ".options method=trap", ".control",
                      f"tran 1p {stop:.4e} 0 1p", f"wrdata {name}.txt v(vctl) v(xd.os)", ".endc"])


def hop_steps(vdd, law, load_line, prefix="fit_dac_step"):
    """HOP_STEPS on bias and DAC with load_line on vctl, two runs side by side: {'mid': s, 'residue': codes,
    'wave': share of the step done every WAVE_STEP, 'width': the one-shot's width, s, 'code_v': V a code over the
    step}, a list over HOP_STEPS each."""
    step_v = (law[-1] - law[0]) / 31
    names = [f"{prefix}_{a:02d}_{b:02d}" for a, b in HOP_STEPS]
    with cf.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(sr.run, nm, _step_deck(vdd, a, b, load_line, nm),
                            f"the DAC's step {a} -> {b} with fast") for nm, (a, b) in zip(names, HOP_STEPS)]
        for job in jobs:
            job.result()
    t_lines = LINE_AT + LINE_EDGE / 2
    out = {k: [] for k in ("mid", "residue", "wave", "width", "code_v")}
    for nm, (a, b) in zip(names, HOP_STEPS):
        t, (vc, os_) = sr.wrdata(sr.folder() / f"{nm}.txt", 2)
        if abs(vc[0] - law[a]) > 0.05 * step_v:
            sr.fail(f"{nm}: vctl starts {vc[0] * 1e3:.2f} mV, not at code {a}'s static {law[a] * 1e3:.2f} mV")
        code_v = abs(law[b] - law[a]) / abs(b - a)
        mid, residue, done = hop_response(t, vc, t_lines, law[a], law[b], code_v)
        if not math.isfinite(mid):
            sr.fail(f"{nm}: vctl never crosses its step's midpoint")
        up, down = sr.crossings(t, os_, vdd / 2, True), sr.crossings(t, os_, vdd / 2, False)
        if len(up) < 1 or len(down[down > up[0]]) < 1:
            sr.fail(f"{nm}: the DAC's one-shot made no whole pulse after fast's edge")
        out["width"].append(float(down[down > up[0]][0] - up[0]))
        out["mid"].append(mid)
        out["residue"].append(float(residue))
        out["wave"].append([float(x) for x in done])
        out["code_v"].append(float(code_v))
        sr.note(f"step {a} -> {b} with fast: midpoint {mid * 1e12:.0f} ps after the lines, {residue:+.3f} code past "
                f"the landing level {RESIDUE_AFTER * 1e9:.0f} ns after them; one-shot {out['width'][-1] * 1e9:.3f} ns")
    return out


def dac_fit(vdd, temp=None):
    """The DAC's static law at the corner's temperature (law_v, V at codes 0..31) and at 0 and 100 C, the ring's
    vctl load, the RC path's two poles on that load (Hz), the one-shot's width (s) and its response to a hop's
    code step with fast (review DR-20, DR-21, DR-22)."""
    temp = float(sr.env("temp")) if temp is None else float(temp)
    law_t, laws, vfix_t = static_laws(vdd, temp)
    law = laws[1]
    step_v = float((law[-1] - law[0]) / 31)

    # the ring's vctl gates as the load: measured at each code's level (the poles take mid-code's)
    caps = np.interp(law, law[list(LOAD_CODES)], ring_load(vdd, law[list(LOAD_CODES)]))
    _LOAD[vdd] = float(caps[MID])

    # the RC path's poles: vctl over the amplifier's output, 1/H - 1 = a s + b s^2 below 100 MHz (as the dac bench)
    thermo = [f"vt{i} t{i} 0 {vdd if i < MID else 0}" for i in range(CELLS)]
    sr.run("fit_dac_ac", "\n".join([_dac_circuit(vdd, thermo, "vf fast 0 0"), "iac 0 ib dc 0 ac 10n", ".control",
                                   "ac dec 40 100k 1g", "wrdata fit_dac_ac.txt v(vctl) v(xd.vo)", ".endc"]),
           "model fit: the DAC's RC path (.ac) on the ring's vctl load")
    d = np.loadtxt(sr.folder() / "fit_dac_ac.txt", ndmin=2)
    poles = two_pole_fit(d[:, 0], (d[:, 1] + 1j * d[:, 2]) / (d[:, 4] + 1j * d[:, 5]))
    if poles is None:
        sr.fail("the DAC's RC path fits complex poles: the two-pole model does not hold")

    # a hop's code steps with fast, the ring's load as C(vctl) by the measured table; the one-shot's width from
    # the same runs (on the DAC's node os, above vdd/2, after fast's rising edge)
    table = ", ".join(f"{v:.6f}, {c:.6e}" for v, c in zip(law, caps))
    load_line = f"bload vctl 0 I = ddt(v(vctl)) * pwl(v(vctl), {table})"
    steps = hop_steps(vdd, law, load_line)
    mids, residues, waves, widths, code_vs = (steps[k] for k in ("mid", "residue", "wave", "width", "code_v"))
    width = float(np.mean(widths))
    fall16 = float(laws[0][MID] - laws[2][MID])
    sr.note(f"fit dac: {law[0] * 1e3:.2f} .. {law[-1] * 1e3:.2f} mV, step {step_v * 1e3:.3f} mV; at code {MID} "
            + ", ".join(f"{v[MID] * 1e3:.2f}" for v in laws) + f" mV at {law_t[0]:g} / {law_t[1]:g} / {law_t[2]:g} C "
            f"(falls {fall16 * 1e3:.2f} mV from 0 to 100 C); ring's vctl load {caps[MID] * 1e15:.2f} fF at code {MID} "
            f"({caps.min() * 1e15:.2f} .. {caps.max() * 1e15:.2f} fF over the codes); poles {poles[0] / 1e6:.2f} and "
            f"{poles[1] / 1e6:.2f} MHz, one-shot {width * 1e9:.3f} ns")
    return dict(law_v=law.tolist(), vfix=vfix_t[1], poles_hz=poles.tolist(), oneshot_s=width, step_v=step_v,
                law_t=law_t, law_v_t=[x.tolist() for x in laws], vfix_t=vfix_t,
                step_v_t=[float((x[-1] - x[0]) / 31) for x in laws], fall16_v=fall16,
                load_f=float(caps[MID]), ring_c_f=caps.tolist(),
                step_codes=[list(s) for s in HOP_STEPS], step_dir=[1 if b > a else -1 for a, b in HOP_STEPS],
                step_code_v=code_vs, step_mid_s=mids, step_residue_code=residues,
                step_wave_dt_s=WAVE_STEP, step_wave=waves)


# ---------------------------------------------------------------------------------------------- ring
def band_levels(band, vdd):
    """t_k at vdd for k <= 15 - band (Sasra block interfaces: band 15 has no load)."""
    return {k: (vdd if k <= 15 - band else 0.0) for k in range(1, 16)}


def ring_circuit(vdd, band, vctl, vfix=None, extra=""):
    """The ring closed through the mux (passing the ring), as the ring bench wires it; vctl from a source;
    vfix from the bias cell (live) or from a source at vfix."""
    tports = " ".join(f"t{k}" for k in range(1, 16))
    tsrc = "\n".join(f"Vt{k} t{k} 0 {v}" for k, v in band_levels(band, vdd).items())
    bias = ("Vibd ibd 0 0.3\nXbias vdd 0 ibd vfix bias" if vfix is None else f"Vfix vfix 0 {vfix:.6f}")
    return f"""
.options method=trap abstol=1e-10
Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
{tsrc}
Vctl vctl 0 {vctl:.6f}
Vsel sel 0 0
Vrp rp 0 0
Vrn rn 0 {vdd}
{bias}
Xring vddr 0 vctl vfix {tports} ip in op on ring
Xmux vdd 0 sel rp rn op on ip in rmux
* the divider's ckp and the output buffer's input on op, the divider's ckn on on: 1 fF each (as the ring bench)
Cdivp op 0 1f
Cbuf op 0 1f
Cdivn on 0 1f
.ic v(ip)={vdd} v(in)=0 v(op)=0 v(on)={vdd}
{extra}
"""


def _ring_runs(name, cases, vdd, title):
    """As _ring_once; a case short of cycles runs again in a second deck with a third of its guess."""
    found = _ring_once(name, cases, vdd, title)
    again = [k for k, f in enumerate(found) if f is None]
    if again:
        redo = [cases[k][:4] + (cases[k][4] / 3,) for k in again]
        for k, f in zip(again, _ring_once(name + "_again", redo, vdd, title + " (again, longer)")):
            if f is None:
                sr.fail(f"{name} case {k} (band {cases[k][0]}, {cases[k][2]:g} C): too few ring cycles at a third "
                        "of the guess (the ring does not oscillate)")
            found[k] = f
    return found


SIMULATED = [0.0]           # ns of ring transient simulated so far (the bench's rate figure)
_SIMULATED_LOCK = threading.Lock()


def _ring_once(name, cases, vdd, title):
    """cases: list of (band, vctl, temp, vfix or None, guess Hz). One deck, one tran a case (option temp before
    each); returns the frequency of each case (rising crossings of op - on, SETTLE dropped, COUNT counted)."""
    b0, v0, _, vf0, _ = cases[0]
    lines = [ring_circuit(vdd, b0, v0, vf0), ".control"]
    for k, (band, vctl, temp, vfix, guess) in enumerate(cases):
        if k:
            lines += [f"alter Vt{j} dc = {v}" for j, v in band_levels(band, vdd).items()]
            lines += [f"alter Vctl dc = {vctl:.6f}"]
            if vfix is not None:
                lines += [f"alter Vfix dc = {vfix:.6f}"]
        stop = (SETTLE + COUNT + 2) / guess + 20e-12
        with _SIMULATED_LOCK:
            SIMULATED[0] += stop * 1e9
        lines += [f"option temp = {temp:g}", f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}",
                  f"wrdata {name}_{k}.txt v(op) v(on)", "destroy all"]
    lines.append(".endc")
    sr.run(name, "\n".join(lines), title)
    out = []
    for k, case in enumerate(cases):
        t, (vp, vn) = sr.wrdata(sr.folder() / f"{name}_{k}.txt", 2)
        up = sr.crossings(t, vp - vn, 0.0, True)
        if up.size < SETTLE + COUNT + 1:
            out.append(None)
            continue
        edges = up[SETTLE:SETTLE + COUNT + 1]
        out.append(COUNT / (edges[-1] - edges[0]))
    return out


SEG_SETTLE = (5, 2)         # ring cycles dropped in a sweep: after the start from .ic (the period creeps 0.03 %
                            # over cycles 4 to 8), after a step of the lines (within 0.01 % two cycles after)
SEG_COUNT = 4               # ring cycles counted a segment (the period is steady to 0.01 % within a cycle after
                            # the first few: a 1 ps step and no noise)
SEG_EDGE = 10e-12           # the lines' ramps between segments
SEG_MARGIN = 1.0            # ring cycles of margin on each segment's guessed length


def _pwl(levels, times):
    """A PWL that holds levels[k] from times[k] (ramps of SEG_EDGE) to times[k + 1]."""
    pts = [f"0 {levels[0]:.6f}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            pts += [f"{times[k]:.6e} {levels[k - 1]:.6f}", f"{times[k] + SEG_EDGE:.6e} {levels[k]:.6f}"]
    return f"pwl({' '.join(pts)})"


def _ring_sweep(name, segs, vdd, temp, title, vfix=None):
    """segs: list of (band, vctl, vfix offset, guess Hz). One transient at temp of the ring deck (ring_circuit:
    vfix from the bias cell, live, or where vfix is given from a source at vfix plus each segment's offset) in
    which the band lines, vctl and the offset step from one segment to the next; each segment lasts its settle,
    SEG_COUNT and SEG_MARGIN cycles at its guess. Returns the frequency of each segment (SEG_SETTLE dropped
    after its start, SEG_COUNT counted), None where a segment holds too few cycles."""
    if vfix is None and any(sg[2] for sg in segs):
        sr.fail(f"{name}: an offset on vfix needs vfix from a source (the bias cell settles slowly after a step)")
    settle = [SEG_SETTLE[0] if k == 0 else SEG_SETTLE[1] for k in range(len(segs))]
    times = [0.0]
    for k, (_, _, _, guess) in enumerate(segs):
        times.append(times[-1] + (settle[k] + SEG_COUNT + SEG_MARGIN) / guess + (SEG_EDGE if k else 0.0))
    stop = times[-1]
    with _SIMULATED_LOCK:
        SIMULATED[0] += stop * 1e9
    b0, v0, _, _ = segs[0]
    text = ring_circuit(vdd, b0, v0, None if vfix is None else vfix + segs[0][2])
    swaps = [(f"Vctl vctl 0 {v0:.6f}", f"Vctl vctl 0 {_pwl([sg[1] for sg in segs], times)}")]
    if vfix is not None:
        swaps.append((f"Vfix vfix 0 {vfix + segs[0][2]:.6f}",
                      f"Vfix vfix 0 {_pwl([vfix + sg[2] for sg in segs], times)}"))
    for k, lv in band_levels(b0, vdd).items():
        levels = [band_levels(s[0], vdd)[k] for s in segs]
        if len(set(levels)) > 1:
            swaps.append((f"Vt{k} t{k} 0 {lv}", f"Vt{k} t{k} 0 {_pwl(levels, times)}"))
    for old, new in swaps:
        if f"{old}\n" not in text:
            sr.fail(f"the ring deck has no line '{old}' to step")
        text = text.replace(f"{old}\n", f"{new}\n")
    sr.run(name, "\n".join([text, ".control", f"option temp = {temp:g}", f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}",
                            f"wrdata {name}.txt v(op) v(on)", ".endc"]), title)
    t, (vp, vn) = sr.wrdata(sr.folder() / f"{name}.txt", 2)
    up = sr.crossings(t, vp - vn, 0.0, True)
    out = []
    for k in range(len(segs)):
        edges = up[(up > times[k] + SEG_EDGE) & (up < times[k + 1])][settle[k]:]
        out.append(SEG_COUNT / (edges[SEG_COUNT] - edges[0]) if len(edges) > SEG_COUNT else None)
    return out


def _sweep_runs(name, segs, vdd, temp, title, vfix=None):
    """As _ring_sweep; where a segment holds too few cycles, the whole sweep runs again with its guesses at 0.7."""
    found = _ring_sweep(name, segs, vdd, temp, title, vfix)
    if any(f is None for f in found):
        sr.note(f"{name}: a segment held too few ring cycles at its guess; run again with longer segments")
        found = _ring_sweep(name + "_again", [sg[:3] + (0.7 * sg[3],) for sg in segs], vdd, temp,
                            title + " (again, longer)", vfix)
        if any(f is None for f in found):
            sr.fail(f"{name}: too few ring cycles in a segment at 0.7 of its guess (the ring does not oscillate)")
    return found


GUESS = 0.92                # a segment's guessed frequency against the estimate from band 8 (below it)
GUESS_CODE = 0.008          # the estimate's gain a code and
GUESS_TEMP = -0.0011        # its drift a degree (relative)


def ring_fit(vdd, n, temp, dac, vfix_probe=True):
    """The ring's law around the lock band at 0 and 100 C (and vfix's sensitivity at the corner's temperature).
    The runs: band 8 at mid-code at the corner's temperature (the lock band b0, nearest N fref); then one sweep
    (_ring_sweep) at each of 0 and 100 C: band b0 at FIT_CODES, bands b0 - 1 and b0 + 1 at mid-code; one at
    50 C (band b0 at mid-code: the bow of the temperature law); at a corner between 0 and 100 C, one at its own
    temperature (band b0 at mid-code, a check of that law); and at the corner's temperature, vfix from a source
    at the bias cell's level, 5 mV below and above it (vfix's sensitivity)."""
    law = np.array(dac["law_v"])
    target = n / TREF
    simulated0 = SIMULATED[0]
    # a frequency a little below band 8 at mid-code at the corner's process (a short segment runs again, longer)
    g8 = {"ss": 2.5e9, "tt": 3.2e9, "ff": 3.6e9}.get(sr.env("process", "tt"), 2.5e9)
    f8 = _sweep_runs("fit_ring_b8", [(8, law[MID], 0.0, g8)], vdd, temp,
                     f"model fit: ring band 8 at mid-code, {temp:g} C")[0]
    b0 = int(np.clip(round(8 + math.log(target / f8) / math.log(BAND_RATIO)), 1, 14))
    sr.note(f"fit ring: band 8 at code {MID}: {f8 / 1e9:.4f} GHz at {temp:g} C; lock band {b0} for "
            f"{target / 1e9:.3f} GHz")

    def seg(band, code, tc, dvfix=0.0):
        est = f8 * BAND_RATIO ** (band - 8) * (1 + GUESS_CODE * (code - MID)) * (1 + GUESS_TEMP * (tc - temp))
        return (band, float(law[code]), dvfix, GUESS * est)

    dv = 0.005
    temps = (0.0, 100.0)
    between = 0 < temp < 100
    decks = {f"{tc:g}c": (tc, [seg(b0, c, tc) for c in FIT_CODES] + [seg(b0 - 1, MID, tc), seg(b0 + 1, MID, tc)], None)
             for tc in temps}
    if between:
        decks["corner"] = (temp, [seg(b0, MID, temp)], None)
    decks["50c"] = (50.0, [seg(b0, MID, 50.0)], None)
    if vfix_probe:
        decks["vfix"] = (temp, [seg(b0, MID, temp, -dv), seg(b0, MID, temp, dv)], dac["vfix"])
    with cf.ThreadPoolExecutor(2) as pool:
        jobs = {k: pool.submit(_sweep_runs, f"fit_ring_{k}", segs, vdd, tc, f"model fit: ring at {tc:g} C" +
                               (" (vfix from a source)" if vf is not None else ""), vf)
                for k, (tc, segs, vf) in decks.items()}
        found = {k: job.result() for k, job in jobs.items()}
    found.update({f"{tc:g}": found[f"{tc:g}c"] for tc in temps})
    runs = {tc: found[f"{tc:g}"][:5] for tc in temps}
    vm = float(law[MID])
    x = np.array([law[c] for c in FIT_CODES]) - vm
    coef = {}
    for tc in temps:
        fc = np.array(runs[tc][:3])
        c2, c1, c0 = np.polyfit(x, fc, 2)
        coef[tc] = (c0, c1, c2)
        sr.note(f"fit ring {tc:g} C: band {b0} at codes {FIT_CODES}: " + ", ".join(f"{v / 1e9:.4f}" for v in fc)
                + f" GHz; band {b0 - 1}: {runs[tc][3] / 1e9:.4f}, band {b0 + 1}: {runs[tc][4] / 1e9:.4f} GHz at code {MID}")
    f_mid = {tc: runs[tc][1] for tc in temps}
    rup = float(np.mean([runs[tc][4] / f_mid[tc] for tc in temps]))
    rdn = float(np.mean([f_mid[tc] / runs[tc][3] for tc in temps]))
    fit = dict(band=b0, vm=vm, a=list(coef[0.0]), b=list(coef[100.0]), rup=rup, rdn=rdn,
               f_band_codes={f"{tc:g}": runs[tc] for tc in temps}, f8_hz=f8)
    # the gain per code at the corner's temperature, at mid-code: relative frequency a code
    c0 = coef[0.0][0] + (coef[100.0][0] - coef[0.0][0]) * temp / 100
    c1 = coef[0.0][1] + (coef[100.0][1] - coef[0.0][1]) * temp / 100
    fit["kv_per_v"] = c1 / c0                       # (1/f) df/dvctl at mid-code
    fit["k_per_code"] = c1 / c0 * dac["step_v"]     # relative frequency a code
    # the temperature law's bow: band b0 at mid-code at 50 C (bias cell live, as in the fits) against the line
    # between the 0 and 100 C fits gives q in f(v, T) = line(v, T) (1 + q T (100 - T) / 2500); a corner
    # between 0 and 100 C also runs at its own temperature, a check of that law
    line50 = 0.5 * (coef[0.0][0] + coef[100.0][0])
    f50 = found["50c"][0]
    fit["q_bow"] = f50 / line50 - 1
    sr.note(f"fit ring: band {b0} at code {MID} at 50 C: {f50 / 1e9:.4f} GHz run, {line50 / 1e9:.4f} GHz on the "
            f"line between 0 and 100 C: bow {fit['q_bow'] * 100:+.3f} %")
    bow = 1 + fit["q_bow"] * temp * (100 - temp) / 2500
    if between:
        f_t = found["corner"][0]
        fit["temp_law_err_pct"] = (c0 * bow / f_t - 1) * 100
        sr.note(f"fit ring: band {b0} at code {MID} at {temp:g} C: {f_t / 1e9:.4f} GHz run, "
                f"{c0 * bow / 1e9:.4f} GHz by the temperature law")
    fit["f_mid"] = c0 * bow
    if vfix_probe:
        fm, fp = found["vfix"]
        fit["kfix_per_v"] = (fp - fm) / (2 * dv) / (c0 * bow)
        sr.note(f"fit ring: vfix {dac['vfix'] * 1e3:.1f} mV +-5 mV: {fm / 1e9:.4f} / {fp / 1e9:.4f} GHz")
    fit["simulated_ns"] = SIMULATED[0] - simulated0
    return fit


def law_at(dac, temp):
    """The DAC's static law (V at codes 0..31) at temp: linear in temperature between the laws at law_t (0 C, the
    corner's, 100 C), held at the ends; the corner's law_v where dac has no law_t."""
    if "law_t" not in dac:
        return np.array(dac["law_v"])
    t, keep = np.unique(np.array(dac["law_t"], dtype=float), return_index=True)
    laws = np.array(dac["law_v_t"], dtype=float)[keep]
    if len(t) == 1:
        return laws[0]
    return np.array([np.interp(temp, t, laws[:, c]) for c in range(laws.shape[1])])


def band_freq(fit, dac, temp, codes):
    """The lock band's frequency (Hz) at the codes (fractional, on the DAC's static law at temp) at temp."""
    v = np.interp(codes, np.arange(32), law_at(dac, temp)) - fit["vm"]
    f0 = fit["a"][0] + fit["a"][1] * v + fit["a"][2] * v * v
    f1 = fit["b"][0] + fit["b"][1] * v + fit["b"][2] * v * v
    return (f0 + (f1 - f0) * temp / 100) * (1 + fit["q_bow"] * temp * (100 - temp) / 2500)


def lock_code(fit, dac, n, temp):
    """The code (fractional, on the DAC's static law at temp) at which the lock band runs at N fref at temp."""
    target = n / TREF
    codes = np.linspace(0, 31, 3101)
    f = band_freq(fit, dac, temp, codes)
    if not (f[0] <= target <= f[-1]):
        return None
    return float(np.interp(target, f, codes))


# ---------------------------------------------------------------------------------------------- detector
READ = 150e-12             # early is read this long after ck's edge (as the bbpd bench)
SPAN = 5e-12               # the search bracket about the core's zero
RESOLUTION = 0.08e-12
EDGE = 15e-12              # 0-100 % edge of the ideal ck and d: about a ring stage's (ring, 17 and 28 ps 10-90)
T_CK = 0.1e-9              # ck's rising edge (50 %)


def _det_body(vdd, dt, prior_early, name):
    """bbpd alone: ck rises at T_CK, d at T_CK + dt. The operating point holds the catchers cleared (their
    precharged nodes at vdd) and the latches at the prior decision (as the bbpd bench presets them)."""
    hi, lo = ("{vdd}", "0") if prior_early else ("0", "{vdd}")
    td = T_CK + dt
    return f"""
.options method=trap
Vdd vdd 0 {vdd}
Vck ck 0 pwl(0 0 {T_CK - EDGE / 2:.6e} 0 {T_CK + EDGE / 2:.6e} {vdd})
Vd d 0 pwl(0 0 {td - EDGE / 2:.6e} 0 {td + EDGE / 2:.6e} {vdd})
Xbb vdd 0 ck d early bbpd
* the capture flop's input and the wires to the detector, as the loop's top level loads them
Cearly early 0 {{1f*cscale}}
Cwck ck 0 {{cw_mdll}}
Cwd d 0 {{cw_mdll}}
.ic v(xbb.cnb)={{vdd}} v(xbb.tnb)={{vdd}} v(xbb.s1)={lo} v(early)={hi} v(xbb.m1)={lo} v(xbb.m2)={hi} v(xbb.m3)={lo} v(xbb.y1)={lo}
.control
tran 1p {T_CK + max(dt, 0) + READ + 5e-12:.6e} 0 1p
wrdata {name}.txt v(early) v(xbb.ckg)
.endc
"""


def detector_fit(vdd):
    """The detector's core alone: offset (ps: the time of d's edge less that of ck after its copies of the mux's
    and the divider's paths, ckg, at which early flips; early below it), window and hysteresis (ps)."""
    def trial(prior, dt, tag):
        name = f"fit_det_{tag}"
        sr.run(name, _det_body(vdd, dt, prior, name), f"model fit: detector trial {tag}")
        t, (e, ckg) = sr.wrdata(sr.folder() / f"{name}.txt", 2)
        held = e[t <= T_CK] / vdd
        if (held.min() < 0.5) if prior else (held.max() > 0.5):
            sr.fail(f"detector trial {tag}: early did not hold the preset decision up to ck's edge")
        up = sr.crossings(t, ckg, vdd / 2, True)
        if len(up) < 1:
            sr.fail(f"detector trial {tag}: ck did not pass the detector's copies of the mux and the gate")
        return np.interp(T_CK + max(dt, 0) + READ, t, e) / vdd, up[0] - T_CK

    _, delay = trial(False, 60e-12, "cal")
    sr.note(f"fit detector: ck reaches the core {delay * 1e12:.2f} ps after its edge (the copies of the fb path)")

    def search(prior, label):
        lo, hi = delay - SPAN, delay + SPAN
        elo, ehi = trial(prior, lo, f"{label}_lo")[0], trial(prior, hi, f"{label}_hi")[0]
        if not (elo > 0.5 > ehi):
            sr.fail(f"detector {label}: early does not flip within +-{SPAN * 1e12:.0f} ps of ckg ({elo:.2f}, {ehi:.2f} of vdd)")
        k = 0
        while hi - lo > RESOLUTION:
            mid = 0.5 * (lo + hi)
            e = trial(prior, mid, f"{label}_{k}")[0]
            k += 1
            if e > 0.5:
                lo, elo = mid, e
            else:
                hi, ehi = mid, e
        return 0.5 * (lo + hi) - delay, hi - lo, elo > 0.9 and ehi < 0.1

    with cf.ThreadPoolExecutor(2) as pool:
        a, b = pool.submit(search, True, "after_early"), pool.submit(search, False, "after_late")
        fe, we, se = a.result()
        fl, wl, sl = b.result()
    window = max(we, wl)
    if not (se and sl):
        sr.note("fit detector: early had not settled at an end of the last bracket: the window is at least that bracket")
    sr.note(f"fit detector: flip at {fe * 1e12:+.3f} ps after an early decision, {fl * 1e12:+.3f} ps after a late one "
            f"(d against ckg); window {window * 1e12:.3f} ps")
    return dict(offset_ps=0.5 * (fe + fl) * 1e12, hyst_ps=abs(fe - fl) * 1e12, window_ps=window * 1e12,
                settled=bool(se and sl), ck_delay_ps=delay * 1e12)
