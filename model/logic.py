"""The loop logic's hookup to the phase-domain model: the one place that names the logic's library and ports.

The model runs the same RTL as the transistor loop, the whole logic sasra_ctrl (sequencer, frequency counter,
band search with step measurement, gain normalisation, PI filter, modulator, decoders, lock detection, drift
tracking) through its d_cosim wrapper sasra_ctrl_cosim (Verilator, built by benches/cosim_build.sh --top
sasra_ctrl_cosim): one input and one output vector, listed from the most significant bit (Sasra block
interfaces, section The whole logic: sasra_ctrl and its d_cosim wrapper sasra_ctrl_cosim). The count windows,
the settle, the reset length, the lock windows and the run gear are the wrapper's parameters, left at their
defaults (the register block's reset values) unless build is given others (the step comparison's RUN_OFF).

The model's digital nodes are the logic's own: clk (the reference), early (the detector's decision) and cnt
(the ring's frequency over 4 as an edge train) go in as digital nodes with no bridge; the outputs the blocks
take (the DAC's code, as the code lines that agree with its thermometer at every instant: model/deck.py; the
band lines, rl_en, fast, restart) come out as digital nodes named d_<line>, which the model bridges to
analog; the rest (integrator, captured decision, hop, lock, loss count, state, band) stay digital and are
recorded by eprvcd.

Two starts (the port `preset`):
  preset = 1  the bench's start, as the transistor loop bench uses it: the logic acquires at once from band_pre
              and preload when rst falls, with the gear's gains for acq_cyc edges. No K is measured, so the
              bench hands the logic gains already normalised by the fitted K (scaled_gains: the law of
              gain_norm, review DR-13); no step is measured, so no hop is taken.
  preset = 0  the cold start: reset, band search, fine search (which measures K: the logic scales the
              settings itself), step measurement, acquire, track with drift hops.
"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAME = "sasra_ctrl_cosim"
BUILD = ["bash", str(ROOT / "benches" / "cosim_build.sh"), "--top", NAME]   # + the folder; prints the library
FRAC_BITS = 9                 # integrator: 5 integer + 9 fraction bits (pi_filter)
RAILS = (512, 15360)          # the integrator's rails in LSB (sasra_ctrl's RAIL_LO, RAIL_HI)
THRESHOLDS = (3, 28)          # drift's hop thresholds in codes (sasra_ctrl's THR_LO, THR_HI)
MID = 16                      # the cold start's code (sasra_ctrl's MID)
K_REF = 321 / 65536           # the settings' reference gain per code (gain_norm's K_REF_Q16)
# the register settings, in LSB of 2^-9 code at K_REF: the tracking alpha and beta as the transistor loop
# bench gives them (3 and 24, which the logic's scaling turns into alpha 2 and beta 12 to 16 at the built
# ring's 0.75 to 0.97 % a code: doc/failures, loop-gain-normalised-alpha-one) and the gear's 16, 32 (Sasra
# architecture, Budgets)
SETTINGS = {"alpha_trk": 3, "beta_trk": 24, "alpha_acq": 16, "beta_acq": 32}
ACQ_CYC_COLD = 64             # the gear's edges in the cold start (the interface's value)
# the run gear (review DR-28): the wrapper's defaults, the register block's reset values (unscaled in the preset
# start, which measures no K; the cold start scales them); RUN_OFF builds the logic with the gear off
RUN_GEAR = {"RUN_LEN": 96, "ALPHA_RUN": 16, "BETA_RUN": 32}
RUN_OFF = {"RUN_LEN": 0}

# din[68:0], bit 0 first: clk early cnt rst preset clr_status ndiv[4:0] band_pre[3:0] preload[13:0]
# alpha_trk[7:0] beta_trk[7:0] alpha_acq[7:0] beta_acq[7:0] acq_cyc[7:0]
IN_PORTS = ["clk", "early", "cnt", "rst", "preset", "clr"] + [f"ndiv{k}" for k in range(5)] + \
           [f"band{k}" for k in range(4)] + [f"pre{k}" for k in range(14)] + \
           [f"{g}{k}" for g in ("atrk", "btrk", "aacq", "bacq", "acq") for k in range(8)]
# dout[92:0], bit 0 first: t0..t30 | band lines bt1..bt15 | rl_en | ndiv[4:0] | fast | I[13:0] | early_q |
# code[4:0] | restart | hop | lock | loss (sticky) | loss count[7:0] | state[2:0] | band[3:0] | n_bad
OUT_PORTS = [f"t{i}" for i in range(31)] + [f"bt{k}" for k in range(1, 16)] + ["rl_en"] + \
            [f"nd{k}" for k in range(5)] + ["fast"] + [f"i{k}" for k in range(14)] + ["earlyq"] + \
            [f"c{k}" for k in range(5)] + ["restart", "hop", "lock", "loss"] + [f"lc{k}" for k in range(8)] + \
            [f"st{k}" for k in range(3)] + [f"bd{k}" for k in range(4)] + ["nbad"]
# the logic's lines by name, as digital nodes d_<name>: the model's DAC takes code (the number of dac lines at
# 1), its ring the band lines; the rest are recorded
MODEL_LINES = {"dac": [f"t{i}" for i in range(31)], "band": [f"bt{k}" for k in range(1, 16)],
               "rl_en": "rl_en", "fast": "fast", "restart": "restart", "hop": "hop", "lock": "lock",
               "integrator": [f"i{k}" for k in range(14)], "decision": "earlyq",
               "code": [f"c{k}" for k in range(5)], "loss_count": [f"lc{k}" for k in range(8)],
               "state": [f"st{k}" for k in range(3)], "band_code": [f"bd{k}" for k in range(4)]}


def build(folder, params=None):
    """Build the logic's d_cosim library in folder, with the wrapper's parameters params ({NAME: value}, the
    defaults otherwise); returns its path (raises with the builder's words)."""
    extra = [x for name, value in (params or {}).items() for x in ("--param", f"{name}={int(value)}")]
    done = subprocess.run(BUILD + extra + [str(folder)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise RuntimeError(f"the loop logic did not build: {(done.stderr or done.stdout).strip()[-400:]}")
    return done.stdout.strip().split("\n")[-1]


def scale_gain(g, k):
    """A setting g normalised by the gain per code k (relative frequency a code), as gain_norm does it:
    g' = round(g K_REF / k), at least 1 for a non-zero setting, at most 255 (review DR-13)."""
    if g == 0:
        return 0
    return max(1, min(255, int(g * K_REF / k + 0.5)))


def scaled_gains(k):
    """The four settings normalised by k: what the fine search's K would make of them (the preset start)."""
    return {name: scale_gain(g, k) for name, g in SETTINGS.items()}


GAIN_PORTS = (("atrk", "alpha_trk"), ("btrk", "beta_trk"), ("aacq", "alpha_acq"), ("bacq", "beta_acq"))


def gain_levels(gains, switch=None):
    """The gain lines' bits, {port: (level before, level after)}: the four settings, and at switch's time the
    settings that switch names (a dict of any of the four) in their place."""
    after = dict(gains, **(switch[1] if switch else {}))
    return {f"{short}{k}": ((gains[name] >> k) & 1, (after[name] >> k) & 1)
            for short, name in GAIN_PORTS for k in range(8)}


def instance(lib, n, t_release, preset, band=8, preload=MID << FRAC_BITS, gains=None, acq_cyc=ACQ_CYC_COLD,
             switch=None):
    """The logic's d_cosim instance and the sources of its static and timed inputs.

    clk, early and cnt are the model's digital nodes d_clk, d_early and d_cnt. rst is held until t_release.
    preset = 1: band and preload are the start's, gains the four settings as given (scaled_gains for the
    preset start); preset = 0: the cold start, band and preload unused, gains the settings (the logic scales
    them by its own K). switch: optional (t, {setting: value}): those gain lines take the new values at time t
    (a 1 ps edge; gain_norm registers its inputs every clock). Digital levels come from d_hi / d_lo."""
    gains = dict(SETTINGS if gains is None else gains)
    if switch and not set(switch[1]) <= set(SETTINGS):
        raise ValueError(f"the switch names settings that are not gains: {sorted(set(switch[1]) - set(SETTINGS))}")
    edge = 1e-12
    lines = [
        "* ---- the loop logic (model/logic.py): " + NAME + " through d_cosim, one input and one output vector",
        "Vl_hi l_hi 0 1", "Vl_lo l_lo 0 0",
        # rst rises in the first picosecond: that event wakes the logic, whose reset outputs (the start's
        # code, the band) then reach the blocks at once (d_cosim's outputs read 0 until its first event)
        f"Vl_rst l_rst 0 pwl(0 0 {edge:.1e} 1 {t_release:.6e} 1 {t_release + edge:.6e} 0)",
        "Al_in [l_hi l_lo l_rst] [d_hi d_lo d_rst] l_adc",
        ".model l_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)",
    ]
    level = {1: "d_hi", 0: "d_lo"}
    din = {"clk": "d_clk", "early": "d_early", "cnt": "d_cnt", "rst": "d_rst", "preset": level[int(preset)],
           "clr": "d_lo"}
    din.update({f"ndiv{k}": level[(n >> k) & 1] for k in range(5)})
    din.update({f"band{k}": level[(band >> k) & 1] for k in range(4)})
    din.update({f"pre{k}": level[(preload >> k) & 1] for k in range(14)})
    moving = []
    for port, (b0, b1) in gain_levels(gains, switch).items():
        if b0 == b1:
            din[port] = level[b0]
        else:
            # a switched gain bit: a source stepping at the switch's time
            t = switch[0]
            lines.append(f"Vl_{port} l_{port} 0 pwl(0 {b0} {t:.6e} {b0} {t + edge:.6e} {b1})")
            din[port] = f"d_{port}"
            moving.append(port)
    if moving:
        lines.append(f"Al_sw [{' '.join('l_' + p for p in moving)}] [{' '.join('d_' + p for p in moving)}] l_adc")
    din.update({f"acq{k}": level[(acq_cyc >> k) & 1] for k in range(8)})
    nodes_in = " ".join(din[p] for p in reversed(IN_PORTS))
    nodes_out = " ".join(f"d_{p}" for p in reversed(OUT_PORTS))
    # 10 ps in d_cosim stands for the routed logic's clock-to-output (as in the transistor loop bench)
    lines += [f"Al_logic [{nodes_in}]", f"+ [{nodes_out}] l_cosim",
              f'.model l_cosim d_cosim(simulation="{lib}" delay=10e-12)']
    return "\n".join(lines)
