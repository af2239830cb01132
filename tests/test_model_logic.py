"""The model's hookup of the whole logic (model/logic.py) and the ramp's start (benches/model.py), without a
long simulation: the port lists against the wrapper's RTL, the gains against gain_norm's law, the band the
ramp starts in, and the divider's cnt edge train against the ring's law in a 200 ns deck."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import deck, logic  # noqa: E402


def _concat(text, target, unpack):
    """The names of `assign {a, b, ...} = target;` (unpack) or `assign target = {a, b, ...};`, most
    significant first."""
    m = (re.search(r"assign\s*\{([^}]*)\}\s*=\s*" + target + r"\s*;", text) if unpack else
         re.search(r"assign\s+" + target + r"\s*=\s*\{([^}]*)\}\s*;", text))
    assert m, target
    return [x.strip() for x in m.group(1).split(",")]


def _widths(text):
    """Declared widths of the wrapper's logic signals."""
    widths = {}
    for m in re.finditer(r"logic\s*(\[(\d+):(\d+)\])?\s*([\w\s,]+);", text):
        w = int(m.group(2)) - int(m.group(3)) + 1 if m.group(1) else 1
        for name in m.group(4).split(","):
            widths[name.strip()] = w
    return widths


def test_port_lists_follow_the_wrapper():
    text = (ROOT / "rtl" / "sasra_ctrl_cosim.sv").read_text()
    widths = _widths(text)
    din = _concat(text, "din", True)
    dout = _concat(text, "dout", False)
    # bit 0 first, as IN_PORTS and OUT_PORTS list them
    din_bits = [name for name in reversed(din) for _ in range(widths[name])]
    dout_bits = [name for name in reversed(dout) for _ in range(widths[name])]
    assert len(din_bits) == len(logic.IN_PORTS) == 69
    assert len(dout_bits) == len(logic.OUT_PORTS) == 93
    ours_in = {"clk": "clk", "early": "early", "cnt": "cnt", "rst": "rst", "preset": "preset", "clr": "clr_status",
               "ndiv": "ndiv_in", "band": "band_pre", "pre": "preload", "atrk": "alpha_trk", "btrk": "beta_trk",
               "aacq": "alpha_acq", "bacq": "beta_acq", "acq": "acq_cyc"}
    for k, port in enumerate(logic.IN_PORTS):
        assert din_bits[k] == ours_in[re.sub(r"\d+$", "", port)], (k, port, din_bits[k])
    ours_out = {"t": "t", "bt": "bt", "rl_en": "rl_en", "nd": "ndiv", "fast": "fast", "i": "i_q", "earlyq": "early_q",
                "c": "code", "restart": "restart", "hop": "hop", "lock": "lock", "loss": "loss_sticky",
                "lc": "loss_cnt", "st": "state", "bd": "band", "nbad": "n_bad"}
    for k, port in enumerate(logic.OUT_PORTS):
        assert dout_bits[k] == ours_out[re.sub(r"\d+$", "", port) if port not in ("rl_en",) else port], (k, port)


def test_instance_lists_every_bit_once():
    text = logic.instance("lib.so", 16, 5e-9, preset=1, band=7, preload=20 << 9, gains=logic.scaled_gains(0.0076))
    body = text.split("Al_logic [", 1)[1]
    nodes_in = body.split("]", 1)[0].split()
    nodes_out = body.split("+ [", 1)[1].split("]", 1)[0].split()
    assert len(nodes_in) == 69 and len(nodes_out) == 93
    # msb first: the last input node is clk, the one before it early, then cnt
    assert nodes_in[-3:] == ["d_cnt", "d_early", "d_clk"]
    assert nodes_in[-5] == "d_hi"                               # preset = 1
    assert nodes_out[-1] == "d_t0" and nodes_out[0] == "d_nbad"


def test_scaled_gains_follow_gain_norm():
    """g' = (g K_REF_Q16 X_Q8 + 2^23) >> 24 with X_Q8 = 256 / K (rtl/gain_norm.sv) against scale_gain."""
    for k in (0.0049, 0.0055, 0.0076, 0.0084, 0.0097):
        x_q8 = int(round(256 / k))
        for g in (2, 14, 16, 32):
            rtl = max(1, min(255, (g * 321 * x_q8 + (1 << 23)) >> 24))
            assert logic.scale_gain(g, k) == rtl, (k, g)
    assert logic.scale_gain(0, 0.008) == 0


def _bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _ring(f0, slope, hot_ratio, band=8, ratio=1.0667):
    """A synthetic ring law: band `band` at f0 + slope (v - 0.45) at 0 C, times hot_ratio at 100 C."""
    return dict(band=band, vm=0.45, a=[f0, slope, 0.0], b=[f0 * hot_ratio, slope * hot_ratio, 0.0], q_bow=0.0,
                rup=ratio, rdn=ratio)


def test_ramp_starts_near_the_rail_the_drift_drives_to():
    bench = _bench()
    law = list(0.3 + 0.01 * np.arange(32))                       # 10 mV a code
    dac = dict(law_v=law)
    # 4 GHz at code 15 in band 8 at 0 C, 0.8 % a code: bands 7 and 6 hold 4 GHz near codes 23 and 31
    ring = _ring(4.0e9, 4.0e9 * 0.8, 0.9)
    case = bench.ramp_start(ring, dac, 16)
    assert case["up"] and case["band"] == 7 and 20 < case["code"] < 27.5
    # within RAMP_FORCE_CODES (10) of mid-code: the start that far below the lock code, away from the rail
    assert abs(case["start"] - (case["code"] - bench.RAMP_FORCE_CODES)) < 1e-9
    # a ring that speeds up when hot drives the integrator down: the band whose code is nearest the lower rail
    ring = _ring(4.0e9, 4.0e9 * 0.8, 1.1)
    case = bench.ramp_start(ring, dac, 16)
    assert not case["up"] and case["band"] == 9 and 3.5 < case["code"] < 10
    assert abs(case["start"] - (case["code"] + bench.RAMP_FORCE_CODES)) < 1e-9
    # a lock code more than RAMP_FORCE_CODES from mid-code: the start at mid-code
    ring = _ring(3.0e9, 3.0e9 * 0.8, 0.9)                        # band 11 holds 4 GHz near code 27.3
    case = bench.ramp_start(ring, dac, 16)
    assert case["up"] and abs(case["code"] - logic.MID) >= bench.RAMP_FORCE_CODES and case["start"] == logic.MID


def test_ramp_starts_in_an_end_band_with_a_band_to_hop_to():
    """Only the band at the far end of the drift has no band to hop to: band 0 is a start for an upward drift,
    band 15 for a downward one (as fast, N = 12: 3.0 GHz held only in bands 0 to 2). A lock code within
    RAMP_FORCE_CODES of mid-code moves the start that far from it, away from the drift's rail."""
    bench = _bench()
    law = list(0.3 + 0.01 * np.arange(32))
    dac = dict(law_v=law)
    # band 0 holds 3 GHz at code 15 at 0 C (0.8 % a code): band 1 near code 7, band 2 below the threshold
    ring = _ring(3.0e9, 3.0e9 * 0.8, 0.9, band=0)
    case = bench.ramp_start(ring, dac, 12)
    assert case["up"] and case["band"] == 0 and abs(case["code"] - 15.0) < 0.01
    assert abs(case["start"] - (case["code"] - bench.RAMP_FORCE_CODES)) < 1e-9
    # band 15 at code 17, speeding up when hot (down): band 15, the start above its lock code
    ring = _ring(4.5e9, 4.5e9 * 0.8, 1.1, band=15)
    ring["a"][0] = 4.5e9 * (1 - 0.016)                          # 4.5 GHz at code 17 at 0 C
    ring["b"][0] = ring["a"][0] * 1.1
    case = bench.ramp_start(ring, dac, 18)
    assert not case["up"] and case["band"] == 15 and abs(case["code"] - 17.0) < 0.05
    assert abs(case["start"] - (case["code"] + bench.RAMP_FORCE_CODES)) < 1e-9


def test_cnt_counts_the_ring_over_four(tmp_path):
    """The divider's cnt in the model: edges of d_osc at f / 4 of ring_phase, for 200 ns at a fixed vctl."""
    osdi = tmp_path / "ring_phase.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ring_phase.va"), "-o", str(osdi)], capture_output=True,
                          text=True)
    assert done.returncode == 0 and osdi.exists(), done.stderr
    f0 = 3.9e9
    text = "\n".join([
        "* cnt from the ring's law", f".control\npre_osdi {osdi}\n.endc",
        "Vctl vctl 0 0.45", "Vband bandv 0 8", "Vtemp temp 0 0", "Vnz nz 0 0",
        "Nring vctl bandv temp nz err fq m_ring",
        f".model m_ring ring_phase ftgt=4e9 vm=0.45 a0={f0:.6e} a1=0 a2=0 b0c={f0:.6e} b1=0 b2=0 q=0 band0=8 "
        "rup=1.0667 rdn=1.0667",
        "Am_cnt fq d_cnt m_cnt",
        ".model m_cnt d_osc(cntl_array=[0 20] freq_array=[1e3 5e9] duty_cycle=0.5 init_phase=0 "
        "rise_delay=1e-12 fall_delay=1e-12)",
        ".control", "tran 1n 200n 0 1n uic", f"eprvcd d_cnt > {tmp_path / 'cnt.vcd'}", ".endc", ".end", ""])
    (tmp_path / "cnt.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "cnt.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    vcd = (tmp_path / "cnt.vcd").read_text()
    rising = len(re.findall(r"^1\S+$", vcd.split("$enddefinitions", 1)[1], flags=re.M))
    assert abs(rising - f0 / 4 * 200e-9) <= 1, rising
    assert deck.T0 > 0


def test_the_run_gear_defaults_are_the_register_resets():
    """The wrappers' run-gear parameters, model/logic.py's RUN_GEAR and the register map's resets agree."""
    import tomllib
    regs = {r["name"]: r.get("reset") for r in tomllib.loads((ROOT / "sw" / "regs.toml").read_text())["register"]}
    assert logic.RUN_GEAR == {k: regs[k] for k in ("RUN_LEN", "ALPHA_RUN", "BETA_RUN")}
    for wrapper in ("sasra_ctrl_cosim.sv", "sasra_loop_cosim.sv"):
        text = (ROOT / "rtl" / wrapper).read_text()
        for name, value in logic.RUN_GEAR.items():
            assert re.search(rf"parameter int {name}\s*=\s*{value}\b", text), (wrapper, name)
    assert logic.RUN_OFF == {"RUN_LEN": 0}
