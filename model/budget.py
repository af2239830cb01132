"""Sasra's jitter budget: H_rl and H_up (thesis "Reference Buffer, CML Driver and Multiplying Delay Locked Loop
(MDLL)", section 4.1.3, full realignment, beta_rl = 1) with the sample-and-hold's images, applied to the ring's and
the mux's noise and the loop's other sources; time error of the output's edges x (s), or its rate w (s/s),
one-sided PSDs. How the terms are built and checked: Sasra jitter budget notes (doc/budget.md).

  ring, mux  w from each node kind of model/noise.py (KINDS): h(phase) (s/C) times the current noise S(phase,
            f) at the kicks' bias points. White: S_w = copies <h^2 S_white>; flicker (slow, through the cycle's
            mean sensitivity): S_w = copies <h sqrt(S_flicker(f))>^2
  vctl      S_w = kv^2 S_vctl(f): kv = (1/f) df/dvctl of the ring fit, S_vctl from .noise of the DAC
  vfix      S_w = kfix^2 S_vfix(f), kfix from the ring at vfix +- 5 mV (review DR-14)
  modulator the second-order modulator's quantisation, 1/12 code^2 a sample, shaped by |1 - z^-1|^4, held a
            cycle, through the DAC's two poles and the gain per code
  detector  white, sigma_det a decision; reference: white, sigma_ref an edge
A frequency-modulating source, y = w / (j 2 pi f), realigned at each reference edge (x = y(t) - y(t_k)):
  baseband  S_y |H_rl / (1 + L)|^2
  images    S_a |H_p + L|^2 / |1 + L|^2, S_a(f) = sum over m != 0 of S_y(|f - m / Tref|), H_p = H_up / N
The reference reaches the output as H_up / N and, with the detector's noise, through the loop as
H_rl / (1 - z^-1) L / (1 + L).

The loop, per reference cycle (z = exp(j 2 pi f Tref)): the detector's decision on delta_k (bang-bang gain
K_bb = sqrt(2/pi) / sigma_delta, thesis section 4.1.1), captured half a cycle later and applied at the next
rising edge (z^-1), the filter D(z) = beta + alpha / (1 - z^-1) in codes, the DAC's staircase through its two
poles, the ring's gain per code, and full realignment: delta_k is the ring's time error accumulated over cycle
k alone, so P(z) = k_code (1 - z^-1)^2 G1(z), G1 the integral of the two poles' step response, sampled
(s of delta a code).
L(z) = K_bb z^-1 D(z) P(z). The closed-loop bandwidth is the -3 dB frequency of L / (1 + L).
The integrated jitter (10 kHz to 100 MHz) is an estimate: linear (the bang-bang detector as K_bb), the sources
uncorrelated, each node kind's copies alike and uncorrelated, the output's edges as a continuous time error, the
detector's and the reference's figures the architecture's allocations where no run measures them.
"""

import numpy as np

TREF = 4e-9
F_LO, F_HI = 10e3, 100e6          # integration band of the jitter row


def freq_grid():
    """100 Hz to 40 GHz, 4000 points: 0.5 % a step, the bandwidth figure's resolution."""
    return np.logspace(2, np.log10(40e9), 4000)


FINE = 2000                       # points over the cycle for its averages


def interp_matrix(phases, fine=FINE):
    """The periodic linear interpolation from values at the sorted phases (in [0, 1)) to an even grid of
    `fine` phases, as a matrix (fine x len(phases))."""
    grid = (np.arange(fine) + 0.5) / fine
    ext = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    k = np.clip(np.searchsorted(ext, grid, side="right") - 1, 0, len(ext) - 2)
    frac = (grid - ext[k]) / (ext[k + 1] - ext[k])
    m = np.zeros((fine, len(phases) + 2))
    m[np.arange(fine), k] = 1 - frac
    m[np.arange(fine), k + 1] += frac
    out = m[:, 1:-1].copy()
    out[:, -1] += m[:, 0]
    out[:, 0] += m[:, -1]
    return out


def node_fm(isf, bias, kinds, f):
    """S_w of each node kind, its copies together: {node: (white part as a constant, flicker part S_w(f))}.
    kinds: (node, the nodes it stands for, source) as model/noise.py's KINDS. The cycle's averages are of
    h and S each interpolated linearly between the bias points (the kicks' phases; a narrow lobe of h sampled
    on its flanks is not spread over the gap beside it, as a trapezoid of h^2 S would)."""
    out = {}
    for node, copies, _ in kinds:
        ph_h, h = isf[node]
        phases, fs, spectra = bias[node]
        # h at the bias points' phases (periodic interpolation; the same phases give h itself)
        hp = np.interp(phases, np.concatenate([ph_h - 1, ph_h, ph_h + 1]), np.concatenate([h, h, h]))
        m = interp_matrix(phases)
        hf = m @ hp
        s_white = spectra[:, -1]                                # at the top of the .noise range
        white = len(copies) * float(np.mean(hf ** 2 * (m @ s_white)))
        s_fl = np.clip(spectra - s_white[:, None], 0, None)     # the rest: flicker
        amp = np.mean(hf[:, None] * (m @ np.sqrt(s_fl)), axis=0) ** 2   # <h sqrt(S_fl)>^2 a frequency
        flick = len(copies) * np.exp(np.interp(np.log(f), np.log(fs), np.log(np.maximum(amp, 1e-80)), right=-184.2))
        out[node] = (white, flick)
    return out


def source_fm(nodes, kinds, source):
    """The white and flicker S_w of one source (ring or mux): its node kinds' sum."""
    white = sum(nodes[n][0] for n, _, s in kinds if s == source)
    flick = sum(nodes[n][1] for n, _, s in kinds if s == source)
    return white, flick


def interp_psd(f, fs, s):
    return np.exp(np.interp(np.log(f), np.log(fs), np.log(np.maximum(s, 1e-80))))


def loop_gain(f, kbb, alpha, beta, k_code, poles):
    """L(e^{j w T}) of the realigned bang-bang loop (alpha, beta in codes a decision; k_code relative frequency
    a code; poles in Hz)."""
    z = np.exp(2j * np.pi * f * TREF)
    zi = 1 / z
    d = beta + alpha / (1 - zi)
    # Z_zoh{LPF(s)/s} for LPF = 1/((1 + s/p1)(1 + s/p2)): the step response of the two poles sampled, held
    a1, a2 = 2 * np.pi * poles[0], 2 * np.pi * poles[1]
    # x(t) = integral of the step response g(t) = 1 - (a2 e^{-a1 t} - a1 e^{-a2 t})/(a2 - a1): its z-transform
    # over one cycle's hold is exact for a staircase input; delta_k = k_code * integral over cycle k of the
    # filtered staircase, so P(z) = k_code (1 - z^-1) Z{ G1(kT) } with G1 the integral of g:
    #   G1(t) = t - (a2/a1 (1 - e^{-a1 t}) - a1/a2 (1 - e^{-a2 t}))/(a2 - a1)
    def ztrans_ramp():           # Z{t} = T z^-1 / (1 - z^-1)^2
        return TREF * zi / (1 - zi) ** 2

    def ztrans_exp(a):           # Z{1 - e^{-a t}} = 1/(1 - z^-1) - 1/(1 - e^{-aT} z^-1)
        return 1 / (1 - zi) - 1 / (1 - np.exp(-a * TREF) * zi)

    g1 = ztrans_ramp() - (a2 / a1 * ztrans_exp(a1) - a1 / a2 * ztrans_exp(a2)) / (a2 - a1)
    # delta_k = k_code * (G1 * code)(k) - (G1 * code)(k-1), with code applied as a staircase; the hold and the
    # difference: (1 - z^-1)^2 G1(z) per code (in s)
    p = k_code * (1 - zi) ** 2 * g1
    return kbb * zi * d * p


def h_rl(f):
    w = 2 * np.pi * f * TREF
    return 1 - np.exp(-1j * w / 2) * np.sinc(w / (2 * np.pi))


def h_up_over_n(f):
    w = 2 * np.pi * f * TREF
    return np.exp(-1j * w / 2) * np.sinc(w / (2 * np.pi))


IMAGES = 64                       # images each side in the sum, then the white tail in closed form (notes)


def images(f, s_w):
    """S_a(f) = sum over m != 0 of S_y(|f - m / Tref|), S_y = S_w / (2 pi f)^2, below fref / 2 (0 above)."""
    out = np.zeros_like(f)
    low = f < 0.5 / TREF
    fl = f[low]
    m = np.arange(1, IMAGES + 1)[:, None] / TREF
    x = np.concatenate([m - fl, m + fl])
    s_y = interp_psd(x.ravel(), f, s_w).reshape(x.shape) / (2 * np.pi * x) ** 2
    u = fl * TREF
    top = interp_psd(np.array([(IMAGES + 0.5) / TREF]), f, s_w)[0]
    tail = top * TREF ** 2 / (4 * np.pi ** 2) * (1 / (IMAGES + 0.5 - u) + 1 / (IMAGES + 0.5 + u))
    out[low] = s_y.sum(axis=0) + tail
    return out


def hold(f, edges=None):
    """H_p = H_up / N: the held sample's average over the cycle, continuous (thesis) or over `edges` edges."""
    if edges is None:
        return h_up_over_n(f)
    n = np.arange(edges)[:, None]
    return np.mean(np.exp(-2j * np.pi * f[None, :] * TREF * n / edges), axis=0)


def fm_output(f, s_w, lg, edges=None):
    """A frequency-modulating source's S_x at the output under realignment and the loop L: (baseband, images);
    edges: the output read at that many evenly spaced edges a cycle (None: continuously, as the thesis)."""
    w = 2 * np.pi * f
    hp = hold(f, edges)
    base = s_w * np.abs((1 - hp) / (1 + lg)) ** 2 / w ** 2
    img = images(f, s_w) * np.abs(hp + lg) ** 2 / np.abs(1 + lg) ** 2
    return base, img


def evaluate(sources, loop, sigma_delta=None, sigma_det=0.2e-12, sigma_ref=0.3e-12, iterations=40):
    """The budget. sources: {'f': grid, 'ring_white': S, 'ring_flicker': S(f), 'mux_white': S, 'mux_flicker':
    S(f), 'vctl': S(f), 'vfix': S(f)} as S_w in 1/Hz, and 'nodes': {node: (white, flicker)} of the ring's and
    the mux's node kinds (each figured alone in 'nodes' of the result); loop: dict(alpha, beta in codes, k_code,
    poles). sigma_delta: the detector's input rms (s) that sets K_bb; None: found self-consistently from the
    sources. Returns a dict of figures and spectra."""
    f = sources["f"]
    w = 2 * np.pi * f
    zi = np.exp(-1j * w * TREF)
    # the modulator: 1/12 code^2 a sample, one-sided 2/12/fref, shaped and held, through the poles, to S_w
    lpf = 1 / ((1 + 1j * f / loop["poles"][0]) * (1 + 1j * f / loop["poles"][1]))
    zoh = np.sinc(f * TREF)
    s_mod = (2 / 12 * TREF) * np.abs(1 - zi) ** 4 * zoh ** 2 * np.abs(lpf) ** 2 * loop["k_code"] ** 2
    fm = {"ring": sources["ring_white"] + sources["ring_flicker"]}
    if "mux_white" in sources:
        fm["mux"] = sources["mux_white"] + sources["mux_flicker"]
    fm.update(vctl=sources["vctl"], vfix=sources["vfix"], modulator=s_mod)
    gate = (np.sin(np.pi * f * TREF) / (np.pi * f)) ** 2       # |G|^2 of the cycle's integral

    def sigma_from(kbb):
        lg = loop_gain(f, kbb, loop["alpha"], loop["beta"], loop["k_code"], loop["poles"])
        s = sum(fm.values()) * gate * np.abs(1 / (1 + lg)) ** 2
        return np.sqrt(np.trapezoid(s, f) + sigma_det ** 2 + sigma_ref ** 2)

    if sigma_delta is None:
        sig = 1e-12
        for _ in range(iterations):
            sig = 0.5 * sig + 0.5 * sigma_from(np.sqrt(2 / np.pi) / sig)
        sigma_delta = sig
    kbb = np.sqrt(2 / np.pi) / sigma_delta
    lg = loop_gain(f, kbb, loop["alpha"], loop["beta"], loop["k_code"], loop["poles"])
    closed = lg / (1 + lg)
    # -3 dB of the closed loop: the first frequency above its peak where |T| falls below 1/sqrt(2)
    mag = np.abs(closed)
    band = f < 0.5 / TREF
    above = np.nonzero(band & (mag < 1 / np.sqrt(2)) & (f > f[np.argmax(np.where(band, mag, 0))]))[0]
    bw = float(f[above[0]]) if len(above) else float("nan")
    out_x, out_img = {}, {}
    for name, s in fm.items():
        base, img = fm_output(f, s, lg)
        out_x[name], out_img[name] = base + img, img
    loop_path = np.abs(h_rl(f) / (1 - zi) * closed) ** 2
    out_x["detector"] = (2 * sigma_det ** 2 * TREF) * loop_path
    out_x["reference"] = (2 * sigma_ref ** 2 * TREF) * (np.abs(h_up_over_n(f)) ** 2 + loop_path)
    inband = (f >= F_LO) & (f <= F_HI)

    def in_band(s):
        return float(np.sqrt(np.trapezoid(s[inband], f[inband])))

    rms = {name: in_band(s) for name, s in out_x.items()}
    total = float(np.sqrt(sum(r ** 2 for r in rms.values())))
    nodes = {node: in_band(sum(fm_output(f, white + flick, lg))) for node, (white, flick) in
             sources.get("nodes", {}).items()}
    slow = sum(s for name, s in fm.items() if name != "modulator")
    return dict(f=f, out_x=out_x, rms=rms, rj=total, bw=bw, kbb=kbb, sigma_delta=sigma_delta, closed=closed,
                rms_images={name: in_band(s) for name, s in out_img.items()}, nodes=nodes,
                sigma_fm_cycle=float(np.sqrt(np.trapezoid((slow * gate)[f >= F_LO], f[f >= F_LO]))))


def interp_at(f, s, f0):
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(np.maximum(s, 1e-80)))))


def plot(result, f_out, path, title):
    """Phase noise by source at the output (dBc/Hz), 10 kHz to 125 MHz, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = result["f"]
    keep = (f >= 1e4) & (f <= 125e6)
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    total = np.zeros(keep.sum())
    for name, s in result["out_x"].items():
        l_f = (2 * np.pi * f_out) ** 2 * s[keep] / 2
        total += l_f
        ax.semilogx(f[keep], 10 * np.log10(np.maximum(l_f, 1e-30)), lw=1,
                    label=f"{name} ({result['rms'][name] * 1e12:.2f} ps)")
    ax.semilogx(f[keep], 10 * np.log10(total), "k", lw=1.6, label=f"total ({result['rj'] * 1e12:.2f} ps rms, estimate)")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.set_ylim(-180, -80)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
