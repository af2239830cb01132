"""The loop logic's hookup to the phase-domain model: the one place that names the logic's library and ports.

The model runs the same RTL as the transistor loop, through ngspice's d_cosim (Verilator, built by
`ngspice vlnggen`): one input vector and one output vector, each listed from its most significant bit
(Sasra block interfaces, section The logic through d_cosim). Today that is the loop's present logic,
sasra_loop_cosim (capture flop, PI filter, modulator, decoders), built by benches/cosim_build.sh. When the full
controller sasra_ctrl replaces it, this file alone changes: BUILD, IN_PORTS, OUT_PORTS and the inputs that
instance() drives; the model deck takes only the names listed in MODEL_LINES.

The model's digital nodes are the logic's own: clk (the reference), early (the detector's decision) go in as
digital nodes with no bridge; the outputs the blocks take (the DAC's thermometer, the band lines, rl_en, fast)
come out as digital nodes named d_<line>, which the model bridges to analog; the rest (integrator, captured
decision, code) stay digital and are recorded by eprvcd.
"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ["bash", str(ROOT / "benches" / "cosim_build.sh")]   # + the output folder; prints the library's path
NAME = "sasra_loop_cosim"
FRAC_BITS = 9                 # integrator: 5 integer + 9 fraction bits (pi_filter)
RAILS = (512, 15360)          # the integrator's rails in LSB (sasra_loop_cosim's RAIL_LO, RAIL_HI)
GAINS = {"alpha_trk": 2, "beta_trk": 14, "alpha_acq": 16, "beta_acq": 32}   # sasra_loop_cosim's parameters

# din[27:0], bit 0 first: clk early rst acq rl_en band[3:0] ndiv[4:0] preload[13:0]
IN_PORTS = ["clk", "early", "rst", "acq", "rlin"] + [f"band{k}" for k in range(4)] + \
           [f"ndiv{k}" for k in range(5)] + [f"pre{k}" for k in range(14)]
# dout[72:0], bit 0 first: t0..t30 | band lines bt1..bt15 | rl_en | ndiv[4:0] | fast | I[13:0] | early_q | code[4:0]
OUT_PORTS = [f"t{i}" for i in range(31)] + [f"bt{k}" for k in range(1, 16)] + ["rl_en"] + \
            [f"nd{k}" for k in range(5)] + ["fast"] + [f"i{k}" for k in range(14)] + ["earlyq"] + \
            [f"c{k}" for k in range(5)]
# the lines the model's blocks take, as digital nodes d_<name>
MODEL_LINES = {"dac": [f"t{i}" for i in range(31)], "band": [f"bt{k}" for k in range(1, 16)],
               "rl_en": "rl_en", "fast": "fast", "integrator": [f"i{k}" for k in range(14)],
               "decision": "earlyq", "code": [f"c{k}" for k in range(5)]}


def build(folder):
    """Build the logic's d_cosim library in folder; returns its path (raises with the builder's words)."""
    done = subprocess.run(BUILD + [str(folder)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise RuntimeError(f"the loop logic did not build: {(done.stderr or done.stdout).strip()[-400:]}")
    return done.stdout.strip().split("\n")[-1]


def instance(lib, band, n, preload, t_release, t_gear_end, rl_on=True):
    """The logic's d_cosim instance and the sources of its static and timed inputs.

    clk and early are the model's digital nodes d_clk and d_early. rst is held until t_release (the integrator
    holds preload, the modulator is cleared); acq (the gear gains) until t_gear_end; rl_en comes on at
    t_release when rl_on. Digital levels come from d_hi / d_lo."""
    edge = 1e-12
    lines = [
        "* ---- the loop logic (model/logic.py): " + NAME + " through d_cosim, one input and one output vector",
        "Vl_hi l_hi 0 1", "Vl_lo l_lo 0 0",
        # rst and acq rise in the first picosecond: that event wakes the logic, whose reset outputs (the preset
        # code, the band) then reach the blocks at once (d_cosim's outputs read 0 until its first event)
        f"Vl_rst l_rst 0 pwl(0 0 {edge:.1e} 1 {t_release:.6e} 1 {t_release + edge:.6e} 0)",
        f"Vl_acq l_acq 0 pwl(0 0 {edge:.1e} 1 {t_gear_end:.6e} 1 {t_gear_end + edge:.6e} 0)",
        f"Vl_rl l_rl 0 pwl(0 0 {t_release:.6e} 0 {t_release + edge:.6e} {1 if rl_on else 0})",
        "Al_in [l_hi l_lo l_rst l_acq l_rl] [d_hi d_lo d_rst d_acq d_rlin] l_adc",
        ".model l_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)",
    ]
    level = {1: "d_hi", 0: "d_lo"}
    din = {"clk": "d_clk", "early": "d_early", "rst": "d_rst", "acq": "d_acq", "rlin": "d_rlin"}
    din.update({f"band{k}": level[(band >> k) & 1] for k in range(4)})
    din.update({f"ndiv{k}": level[(n >> k) & 1] for k in range(5)})
    din.update({f"pre{k}": level[(preload >> k) & 1] for k in range(14)})
    nodes_in = " ".join(din[p] for p in reversed(IN_PORTS))
    nodes_out = " ".join(f"d_{p}" for p in reversed(OUT_PORTS))
    # 10 ps in d_cosim stands for the routed logic's clock-to-output (as in the transistor loop bench)
    lines += [f"Al_logic [{nodes_in}]", f"+ [{nodes_out}] l_cosim",
              f'.model l_cosim d_cosim(simulation="{lib}" delay=10e-12)']
    return "\n".join(lines)
