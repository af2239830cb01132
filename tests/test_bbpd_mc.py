"""The detector's mismatch bench: its netlist reading, its draws, and its search on decks whose answer is known."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bbpd_mc  # noqa: E402

SUBCKT = """* a made-up detector
.subckt bbpd vdd vss ck d early
Na1 x ck vss vss nmos_lvt nfin=2 l=21n    $ a comment, nfin=9 in it is no size
Na2 x ck vdd vdd pmos_lvt
+ nfin=8 l=21n
C1 x vss {cw_bbpd}
.ends bbpd
.subckt other a b
Nz a b a a nmos_lvt nfin=4 l=21n
.ends other
"""


def test_devices_are_read_from_the_netlist_with_their_fins(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(SUBCKT)
    assert bbpd_mc.devices(str(net)) == [("na1", 2), ("na2", 8)]


def test_every_mos_line_of_the_detector_block_has_its_fins():
    lines = [line for line in (ROOT / "blocks" / "bbpd.sp").read_text().split("\n") if line[:1] and line[0] in "Nn"]
    devs = bbpd_mc.devices(str(ROOT / "blocks" / "bbpd.sp"))
    assert len(devs) == len(lines) and all(nfin >= 1 for _, nfin in devs)


def test_a_device_without_fins_stops_the_bench(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt bbpd vdd vss ck d early\nNa1 x ck vss vss nmos_lvt l=21n\n.ends\n")
    with pytest.raises(SystemExit):
        bbpd_mc.devices(str(net))


def test_draws_have_the_sigma_of_their_fins_and_are_fixed_by_the_seed():
    devs = [(f"n{k}", 2 if k % 2 else 8) for k in range(20000)]
    one = bbpd_mc.device_deltas(7, 1.0, devs)
    two = np.array([one[f"n{k}"] for k in range(1, 20000, 2)])
    eight = np.array([one[f"n{k}"] for k in range(0, 20000, 2)])
    assert abs(two.std() - 10e-3) < 0.3e-3
    assert abs(eight.std() - 5e-3) < 0.15e-3
    assert one == bbpd_mc.device_deltas(7, 1.0, devs)
    assert one != bbpd_mc.device_deltas(8, 1.0, devs)
    half = bbpd_mc.device_deltas(7, 0.5, devs)
    assert all(abs(half[name] - 0.5 * one[name]) < 1e-15 for name in one)


def test_alter_lines_name_a_device_inside_a_subcircuit():
    assert bbpd_mc.alter_lines("xmdll.xbb", {"nts1": 1.5e-3}) == ["alter @n.xmdll.xbb.nts1[delvtrand] = 1.500000e-03"]


def test_the_seed_for_a_target_is_the_nearest_of_its_sign():
    offsets = {1: 0.5e-12, 2: -1.8e-12, 3: 1.9e-12, 4: 2.6e-12}
    seed, scale = bbpd_mc.pick_seed(offsets, 2.1e-12)
    assert seed == 3 and abs(scale - 2.1 / 1.9) < 1e-9
    seed, scale = bbpd_mc.pick_seed(offsets, -2.1e-12)
    assert seed == 2 and abs(scale - 2.1 / 1.8) < 1e-9
    with pytest.raises(SystemExit):
        bbpd_mc.pick_seed({1: 1e-12}, -1e-12)


# A stand-in detector whose flip is known: from 30 ps before ck's trial edge x integrates v(d) - v(ck) (1 V s a
# farad); both end high, each a straight ramp, so x ends at -vdd x dt (dt between their mid-points); early is
# high while x is above x0: the flip lies at dt = -x0 / vdd. Before ck's trial edge early is held times that.
STANDIN = """.subckt bbpd vdd vss ck d early
Bi vss x I = (v(d) - v(ck)) * (time > T2 - 30p ? 1 : 0)
Cx x vss 1
Rx x vss 1e15
Be early vss V = {vdd} * (0.5 + 0.5 * tanh((v(x) - x0) / 1e-16)) * (time > T2 + 1p ? 1 : held)
.ends bbpd
"""


def standin_run(tmp_path, monkeypatch, x0, name, held=0, resolution=bbpd_mc.RESOLUTION):
    (tmp_path / "header.spice").write_text(f".param vdd=0.7 cscale=1 cw_mdll=0.15f x0={x0:.6e} "
                                           f"T2={bbpd_mc.T2:.6e} held={held}\n")
    (tmp_path / "cells.spice").write_text(STANDIN)
    for key, value in dict(SIGNOFF_HEADER=tmp_path / "header.spice", SIGNOFF_NETLIST=tmp_path / "cells.spice",
                           SIGNOFF_DIR=tmp_path, SIGNOFF_CORNER="standin", SIGNOFF_VDD="0.7").items():
        monkeypatch.setenv(key, str(value))
    bench = bbpd_mc.Bench.__new__(bbpd_mc.Bench)
    bench.vdd, bench.devs, bench.trials = 0.7, [], 0
    bench.d_rise, bench.d_fall = 9e-12, 6e-12
    return bench.run(name, [("a", {})], start_ps=0.0, resolution=resolution)["a"], bench.trials


@pytest.mark.parametrize("resolution", [bbpd_mc.RESOLUTION, bbpd_mc.ZERO_RESOLUTION])
@pytest.mark.parametrize("flip", [0.83e-12, -3.1e-12, 11.0e-12])
def test_the_search_finds_a_known_flip(tmp_path, monkeypatch, flip, resolution):
    found, runs = standin_run(tmp_path, monkeypatch, -0.7 * flip, "a", resolution=resolution)
    assert abs(found - flip) <= resolution
    assert runs <= bbpd_mc.MAX_RUNS


@pytest.mark.parametrize("flip, most", [(0.31e-12, 5), (-0.47e-12, 5), (1.2e-12, 7), (-1.4e-12, 7)])
def test_a_seed_within_a_sigma_or_two_takes_few_trials(tmp_path, monkeypatch, flip, most):
    # the seeds' cost (sigma about 0.3 to 0.5 ps over the corners): the start, one or two steps out, the halvings
    found, runs = standin_run(tmp_path, monkeypatch, -0.7 * flip, "few")
    assert abs(found - flip) <= bbpd_mc.RESOLUTION
    assert runs <= most


def test_a_detector_that_never_flips_stops_the_bench(tmp_path, monkeypatch, capsys):
    # a flip 25 ps from the start lies beyond the search's span
    with pytest.raises(SystemExit):
        standin_run(tmp_path, monkeypatch, -0.7 * 25e-12, "never")
    assert "no flip found" in capsys.readouterr().err


def test_alter_sets_delvtrand_of_a_kit_device_inside_a_subcircuit(tmp_path):
    # the kit's device in a subcircuit, its drain current at the operating point before and after the alter line
    pdk = Path(os.environ["PDK_ROOT"]) / "asap7"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/models/osdi/bsimcmg.osdi\n")
    lines = bbpd_mc.alter_lines("xa", {"nm1": 0.03})
    (tmp_path / "t.sp").write_text(f"""* alter inside a subcircuit
.include "{pdk}/models/ngspice/7nm_TT.pm"
.subckt one d g
Nm1 d g 0 0 nmos_lvt nfin=2 l=21n
.ends one
Vd d 0 0.7
Vg g 0 0.35
xa d g one
.control
op
let i0 = -i(vd)
echo "CURRENT $&i0"
{lines[0]}
op
let i1 = -i(vd)
echo "CURRENT $&i1"
.endc
.end
""")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, env=env, capture_output=True, text=True)
    found = [float(x) for x in re.findall(r"CURRENT (\S+)", done.stdout)]
    assert len(found) == 2, done.stdout[-2000:] + done.stderr[-2000:]
    # 30 mV of delvtrand at 0.35 V of gate, near the threshold, moves the current clearly; in BSIM-CMG as the kit
    # runs it a positive delvtrand lowers an NMOS's threshold (the current rose by 40 % when this test was written)
    assert found[0] > 0 and found[1] > 1.2 * found[0]


def test_a_detector_that_loses_the_preceding_decision_stops_the_bench(tmp_path, monkeypatch, capsys):
    # early high before the trial edge after a late preceding cycle
    with pytest.raises(SystemExit):
        standin_run(tmp_path, monkeypatch, -0.7 * 1e-12, "lost", held=1)
    assert "did not hold the preceding cycle's decision" in capsys.readouterr().err
