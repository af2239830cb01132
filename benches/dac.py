"""DAC bench.

The DAC's static law, poles and fast settling, and the bias cell. Method and figures: Sasra verification, DAC
bench.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun as sr  # noqa: E402
from model import fit  # noqa: E402

CODES = 32
CELLS = 31
# the ring's vctl input capacitance at mid-code (.ac of the ring block at its operating point, model/fit.py's
# ring_load, at the corners of signoff/sasra.toml; review DR-22)
RING_LOAD = {"tt": 6.17e-15, "ss": 4.90e-15, "ff": 7.93e-15}
LOAD = f"{RING_LOAD[sr.env('process', 'tt')]:.4e}"
STEP_FROM, STEP_TO = 15, 16


def circuit(vdd, thermo, fast):
    """Bias and DAC on separate supplies; thermo: one source line a DAC input."""
    ports = " ".join(f"t{i}" for i in range(CELLS))
    return "\n".join([
        f"vsb vddb 0 {vdd}",
        f"vsd vddd 0 {vdd}",
        *thermo,
        fast,
        "xb vddb 0 ib vfix bias",
        f"xd vddd 0 {ports} fast ib vctl dac",
        f"cload vctl 0 {LOAD}",
    ])


def static_deck(vdd):
    thermo = [f"vt{i} t{i} 0 0" for i in range(CELLS)]
    lines = [circuit(vdd, thermo, "vf fast 0 0"), ".control"]

    def sweep(tag):
        out = []
        for code in range(CODES):
            if code:
                out.append(f"alter vt{code - 1} dc = {vdd}")
            out += ["op", f"let v{tag}_{code} = v(vctl)", f"print v{tag}_{code}",
                    f"let id{tag}_{code} = -i(vsd)", f"print id{tag}_{code}"]
        out += [f"alter vt{i} dc = 0" for i in range(CELLS)]
        return out

    lines += sweep("n")
    lines += ["let ib_bias = -i(vsb)", "print ib_bias", "let vfix_v = v(vfix)", "print vfix_v"]
    for tag, scale in (("lo", 0.8), ("hi", 1.2)):
        lines += [f"alterparam rscale = {scale}", "reset"]
        for code in (0, CELLS):
            lines += [f"alter vt{i} dc = {vdd if i < code else 0}" for i in range(CELLS)]
            lines += ["op", f"let r{tag}_{code} = v(vctl)", f"print r{tag}_{code}"]
    lines += [".endc"]
    return "\n".join(lines)


def ac_deck(vdd):
    thermo = [f"vt{i} t{i} 0 {vdd if i < STEP_TO else 0}" for i in range(CELLS)]
    return "\n".join([
        circuit(vdd, thermo, "vf fast 0 0"),
        "iac 0 ib dc 0 ac 10n",
        ".control",
        "ac dec 40 100k 1g",
        "wrdata ac.txt v(vctl) v(xd.vo)",
        ".endc",
    ])


def step_deck(vdd, fast, tstop, name):
    thermo = []
    for i in range(CELLS):
        a = vdd if i < STEP_FROM else 0
        b = vdd if i < STEP_TO else 0
        thermo.append(f"vt{i} t{i} 0 pwl(0 {a} 1n {a} 1.02n {b})")
    edge = f"vf fast 0 pwl(0 0 1n 0 1.02n {vdd})" if fast else "vf fast 0 0"
    return "\n".join([
        circuit(vdd, thermo, edge),
        ".options method=trap",
        ".control",
        f"tran 1p {tstop:.4g} 0 1p",
        f"wrdata {name}.txt v(vctl)",
        ".endc",
    ])


def settle_time(t, v, final, tol, t0=1e-9):
    """Time after t0 from which |v - final| stays within tol; None if it never settles in the run."""
    bad = np.nonzero(np.abs(v - final) > tol)[0]
    if len(bad) and bad[-1] == len(v) - 1:
        return None
    return (t[bad[-1] + 1] - t0) if len(bad) else 0.0


def main():
    vdd = sr.vdd()
    rc = float(sr.env("rscale", "1")) * float(sr.env("cscale", "1"))

    # static law
    m = sr.measures(sr.run("dac_static", static_deck(vdd), "DAC static codes and bias"))
    v = np.array([m[f"vn_{c}"] for c in range(CODES)])
    idac = np.array([m[f"idn_{c}"] for c in range(CODES)])
    # an operating point that converged to a stray solution shows as an odd supply current: stop rather than judge it
    if np.any(np.abs(idac / np.median(idac) - 1) > 0.25):
        sr.fail("the DAC's supply current jumps between static codes (a stray operating point): "
                + " ".join(f"{x * 1e6:.1f}" for x in idac) + " uA")
    steps = np.diff(v)
    lsb = (v[-1] - v[0]) / CELLS
    dnl = steps / lsb - 1
    sr.note("vctl(code) = " + " ".join(f"{x:.4f}" for x in v))
    sr.note("DNL = " + " ".join(f"{x:+.3f}" for x in dnl))
    dev = max(abs(m[f"r{tag}_{c}"] / v[0 if c == 0 else CELLS] - 1) for tag in ("lo", "hi") for c in (0, CELLS))
    sr.note("rscale x0.8: %.4f %.4f  x1.2: %.4f %.4f" % (m["rlo_0"], m[f"rlo_{CELLS}"], m["rhi_0"], m[f"rhi_{CELLS}"]))

    # poles of the RC path
    sr.run("dac_ac", ac_deck(vdd), "DAC RC path, .ac")
    d = np.loadtxt(sr.folder() / "ac.txt", ndmin=2)
    f = d[:, 0]
    h = (d[:, 1] + 1j * d[:, 2]) / (d[:, 4] + 1j * d[:, 5])
    s = 2j * np.pi * f
    use = f <= 100e6
    y = 1 / h[use] - 1
    a_mat = np.vstack([s[use], s[use] ** 2]).T
    coef, *_ = np.linalg.lstsq(np.vstack([a_mat.real, a_mat.imag]), np.concatenate([y.real, y.imag]), rcond=None)
    poles = np.sort(np.abs(np.roots([coef[1], coef[0], 1]))) / (2 * np.pi)
    if np.iscomplexobj(np.roots([coef[1], coef[0], 1])) and np.any(np.abs(np.roots([coef[1], coef[0], 1]).imag) > 0):
        sr.note("RC path fit gives complex poles")

    # settling after a 1-code step, with and without the one-shot (two runs side by side)
    t_slow = 1e-9 + 110e-9 * rc
    t_fast = t_slow        # as long: a residue left by the one-shot decays through the poles and is timed too
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(sr.run, "dac_fast", step_deck(vdd, True, t_fast, "fast"), "DAC 1-code step with fast"),
                pool.submit(sr.run, "dac_slow", step_deck(vdd, False, t_slow, "slow"), "DAC 1-code step without fast")]
        for job in jobs:
            job.result()
    tol = 0.1 * lsb
    settle = {}
    for name in ("fast", "slow"):
        t, (vc,) = sr.wrdata(sr.folder() / f"{name}.txt", 1)
        settle[name] = settle_time(t, vc, v[STEP_TO], tol)
        sr.note(f"{name}: vctl at end {vc[-1]:.5f} V, static {v[STEP_TO]:.5f} V, settles: {settle[name]}")

    sr.figure("dac_step_mv", lsb * 1e3)
    sr.figure("dac_dnl_max", float(np.max(np.abs(dnl))))
    sr.figure("dac_monotonic", int(np.all(steps > 0)))
    sr.figure("vctl_lo_v", v[0])
    sr.figure("vctl_hi_v", v[CELLS])
    sr.figure("dac_rscale_dev_pct", dev * 100)
    sr.figure("pole1_mhz", poles[0] / 1e6)
    sr.figure("pole2_mhz", poles[1] / 1e6)
    for name in ("fast", "slow"):
        if settle[name] is None:
            sr.fail(f"vctl did not settle within 0.1 code in the {name} run")
        sr.figure(f"{name}_settle_ns", settle[name] * 1e9)
    sr.figure("dac_power_mw", float(np.max(idac)) * vdd * 1e3)
    sr.figure("bias_power_mw", m["ib_bias"] * vdd * 1e3)
    sr.figure("vfix_v", m["vfix_v"])

    # the law at 0 and 100 C, and a hop's code steps with fast (model/fit.py's decks, with this bench's load)
    temp = float(sr.env("temp"))
    law_t, laws, _ = fit.static_laws(vdd, temp, name="dac_temp")
    sr.note(f"vctl at code 16: " + ", ".join(f"{x[16] * 1e3:.2f} mV at {tc:g} C" for tc, x in zip(law_t, laws)))
    sr.figure("dac_fall16_mv", (laws[0][16] - laws[2][16]) * 1e3)
    steps = fit.hop_steps(vdd, laws[1], f"cload vctl 0 {LOAD}", "dac_hop")
    for tag, k in (("dn", 0), ("up", 1)):
        sr.figure(f"hop_mid_{tag}_ps", steps["mid"][k] * 1e12)
        sr.figure(f"hop_residue_{tag}_code", steps["residue"][k])


if __name__ == "__main__":
    main()
