#!/usr/bin/env python3
"""Reference buffer bench.

The reference buffer's rp against the ring's op, and its taps dp and clk (review DR-3, DR-16). Method and
figures: Sasra verification, Reference buffer bench.
"""
import numpy as np

import spicerun as sr

TREF = 4e-9
RING_STAGE = "rop"   # the ring's op: its last stage's output, loaded as in the loop (what the mux sees as fp)

# A copy of one rail of the mux (the rmux block: a reference leg enabled, a ring leg disabled with its input
# held, the shared node x, the output inverter and one half of the cross-coupled pair as its load): what rp,
# rn and dp drive in the loop, written here as the bench's load.
MUXRAIL = """
.subckt muxrail vdd vss in o
Np1 vdd vss a vdd pmos_lvt nfin=4 l=21n
Np2 x in a vdd pmos_lvt nfin=4 l=21n
Nn2 x in b vss nmos_lvt nfin=4 l=21n
Nn1 b vdd vss vss nmos_lvt nfin=4 l=21n
Nq1 vdd vdd c vdd pmos_lvt nfin=4 l=21n
Nq2 x vss c vdd pmos_lvt nfin=4 l=21n
Nq3 x vss d vss nmos_lvt nfin=4 l=21n
Nq4 d vss vss vss nmos_lvt nfin=4 l=21n
No1 o x vdd vdd pmos_lvt nfin=4 l=21n
No2 o x vss vss nmos_lvt nfin=4 l=21n
Nh1 h o vdd vdd pmos_lvt nfin=1 l=21n
Nh2 h o vss vss nmos_lvt nfin=1 l=21n
Ca a vss {cw_rmux}
Cb b vss {cw_rmux}
Cc c vss {cw_rmux}
Cd d vss {cw_rmux}
Cx x vss {cw_rmux}
.ends muxrail

* what else the ring's op and on drive in the loop: the divider's copy of the mux's ring rail (its leg
* input and output inverter) on op; on on, the divider's clock inverter (3/3 fins) and its window's 3-fin gate
.subckt ringload vdd vss in
Np1 vdd vss a vdd pmos_lvt nfin=4 l=21n
Np2 x in a vdd pmos_lvt nfin=4 l=21n
Nn2 x in b vss nmos_lvt nfin=4 l=21n
Nn1 b vdd vss vss nmos_lvt nfin=4 l=21n
No1 o x vdd vdd pmos_lvt nfin=4 l=21n
No2 o x vss vss nmos_lvt nfin=4 l=21n
Ca a vss {cw_divider}
Cb b vss {cw_divider}
Cx x vss {cw_divider}
Co o vss {cw_divider}
.ends ringload

.subckt ckload vdd vss in
Nc1 c in vdd vdd pmos_lvt nfin=3 l=21n
Nc2 c in vss vss nmos_lvt nfin=3 l=21n
Nw vss in vss vss nmos_lvt nfin=3 l=21n
Cc c vss {cw_divider}
.ends ckload

* the mux's hand-back gate on fp (its input devices, rmux Nha_pb and Nha_nb) and its dummy on fn
.subckt handback vdd vss in
Np h in vdd vdd pmos_lvt nfin=2 l=21n
Nn h in vss vss nmos_lvt nfin=2 l=21n
Ch h vss {cw_rmux}
.ends handback
"""


def edge_times(t, v, vdd, rising, t0, t1):
    """20-80 % times of the edges that start inside [t0, t1)."""
    lo = sr.crossings(t, v, 0.2 * vdd, rising)
    hi = sr.crossings(t, v, 0.8 * vdd, rising)
    first, second = (lo, hi) if rising else (hi, lo)
    out = []
    for a in first[(first >= t0) & (first < t1)]:
        later = second[second > a]
        if later.size:
            out.append(later[0] - a)
    return np.array(out)


def main():
    vdd = sr.vdd()
    stop = 2 * TREF + 0.35e-9
    bands = "\n".join(f"Vt{k} t{k} 0 {{vdd}}" if k <= 7 else f"Vt{k} t{k} 0 0" for k in range(1, 16))
    tports = " ".join(f"t{k}" for k in range(1, 16))
    body = f"""
.options method=trap
{MUXRAIL}
Vdd vdd 0 {{vdd}}
Vring vddr 0 {{vdd}}
Vx xin 0 sin(0 0.3 250e6)
Xrb vdd 0 xin rp rn dp clk refbuf
Xlp vddr 0 rp olp muxrail
Xln vddr 0 rn oln muxrail
Xld vddr 0 dp old muxrail
Cw1 rp 0 {{cw_mdll}}
Cw2 rn 0 {{cw_mdll}}
Cw3 dp 0 {{cw_mdll}}
Cclk clk 0 {{5f*cscale}}
.tran 1p {stop:.6e}
.control
run
wrdata refbuf_wave.txt v(rp) v(dp) v(clk) i(vdd) v(rn) v(xin) v(xlp.x) v(xrb.sa) v(xrb.vbias)
.endc
"""
    sr.run("refbuf", body, "refbuf: rp rn dp into copies of the mux's reference rail")
    # the ring at mid-band in its own deck: a ring has no operating point to start from, so it starts from
    # its initial conditions (uic), its outputs closed on its inputs through the mux-rail copies
    ring_stop = 40 / 4e9
    body = f"""
.options method=trap
{MUXRAIL}
Vring vddr 0 {{vdd}}
Vctl vctl 0 0.45
Vfix vfix 0 0.45
{bands}
Xring vddr 0 vctl vfix {tports} rip rin rop ron ring
Xrp vddr 0 rop rip muxrail
Xrn vddr 0 ron rin muxrail
Xdp vddr 0 rop ringload
Xdn vddr 0 ron ckload
Xhp vddr 0 rop handback
Xhn vddr 0 ron handback
Nob1 obx rop vddr vddr pmos_lvt nfin=4 l=21n
Nob2 obx rop 0 0 nmos_lvt nfin=3 l=21n
Cobx obx 0 {{cw_outbuf}}
Cwp rop 0 {{cw_mdll}}
Cwn ron 0 {{cw_mdll}}
.ic v(rip)={{vdd}} v(rin)=0 v(rop)=0 v(ron)={{vdd}}
.tran 1p {ring_stop:.6e} uic
.control
run
wrdata ring_wave.txt v({RING_STAGE}) v(xrp.x) v(xring.s3p) v(xring.s3n)
.endc
"""
    sr.run("ring", body, "the ring at mid-band, closed through copies of the mux's ring rail")
    t, (rp, dp, clk, idd, rn, xin, xrp, sa, vbias) = sr.wrdata(sr.folder() / "refbuf_wave.txt", 9)
    tr, (ring, xring, s3p, s3n) = sr.wrdata(sr.folder() / "ring_wave.txt", 4)
    half = 0.5 * vdd

    # the reference cycle measured: from rp's rising edge after the first reference period to the next
    up_rp = sr.crossings(t, rp, half, True)
    up_rp = up_rp[up_rp > 0.5 * TREF]
    if up_rp.size < 2:
        sr.fail("rp made fewer than two rising edges after the first reference period")
    c0, c1 = up_rp[0], up_rp[1]

    def duty(v, name):
        up = sr.crossings(t, v, half, True)
        down = sr.crossings(t, v, half, False)
        a = up[(up > c0 - 0.5 * TREF) & (up < c0 + 0.5 * TREF)]
        b = up[up > a[0] + 0.5 * TREF] if a.size else up[:0]
        d = down[down > a[0]] if a.size else down[:0]
        if not (a.size and b.size and d.size):
            sr.fail(f"no whole cycle of {name}")
        return (d[0] - a[0]) / (b[0] - a[0])

    up_dp = sr.crossings(t, dp, half, True)
    skews = [np.min(np.abs(up_dp - x)) for x in (c0, c1)]
    rp_rise = edge_times(t, rp, vdd, True, c0 - 0.1e-9, c1)
    rp_fall = edge_times(t, rp, vdd, False, c0, c1)
    dp_rise = edge_times(t, dp, vdd, True, c0 - 0.1e-9, c1)
    dp_fall = edge_times(t, dp, vdd, False, c0, c1)
    # dp's delay: from the last rising zero crossing of xin before the measured cycle's first rp edge
    xin_up = sr.crossings(t, xin, 0.0, True)
    xin_up = xin_up[xin_up < c0]
    dp_late = up_dp[up_dp > xin_up[-1]] if xin_up.size else up_dp[:0]
    ring_rise = edge_times(tr, ring, vdd, True, ring_stop / 2, ring_stop)
    ring_fall = edge_times(tr, ring, vdd, False, ring_stop / 2, ring_stop)
    if not (rp_rise.size and rp_fall.size and ring_rise.size and ring_fall.size):
        sr.fail("missing edges on rp or on the ring stage")
    # the replica's input sa against the ring's third stage (both rails), whose edges it copies
    sa_rise = edge_times(t, sa, vdd, True, c0 - 0.1e-9, c1)
    sa_fall = edge_times(t, sa, vdd, False, c0 - 0.1e-9, c1)
    s3_rise = np.concatenate([edge_times(tr, v, vdd, True, ring_stop / 2, ring_stop) for v in (s3p, s3n)])
    s3_fall = np.concatenate([edge_times(tr, v, vdd, False, ring_stop / 2, ring_stop) for v in (s3p, s3n)])
    if not (sa_rise.size and sa_fall.size and s3_rise.size and s3_fall.size):
        sr.fail("missing edges on sa or on the ring's third stage")
    if not (dp_rise.size and dp_fall.size and dp_late.size):
        sr.fail("missing edges on dp, or no rising zero crossing of xin before the measured cycle")
    ring_up = sr.crossings(tr, ring, half, True)
    ring_up = ring_up[ring_up > ring_stop / 2]
    sr.note(f"refbuf: ring at {1e-9 / np.mean(np.diff(ring_up)):.3f} GHz (closed through the mux-rail copies); "
            f"rp edges {c0 * 1e9:.4f} and {c1 * 1e9:.4f} ns")
    # the mux leg's response to each edge: rising input at vdd/2 to the shared node's fall through vdd/2 (the
    # rail copy on rp drives no ring, the one on the ring's op drives its input pair: x sees that only through
    # the output inverter's gate-drain capacitance)
    def leg_delays(tt, vx, ups):
        down = sr.crossings(tt, vx, half, False)
        return np.array([down[down > u][0] - u for u in ups if (down > u).any()])
    leg_rp = leg_delays(t, xrp, [c0, c1])
    leg_ring = leg_delays(tr, xring, ring_up)
    if not (leg_rp.size == 2 and leg_ring.size):
        sr.fail("no fall of the mux rail's shared node after rp's or the ring's rising edge")
    inside = (t >= c0) & (t <= c1)
    power = -vdd * np.trapezoid(idd[inside], t[inside]) / (c1 - c0)

    sr.figure("refbuf_rp_rise_ps", np.mean(rp_rise) * 1e12)
    sr.figure("refbuf_rp_fall_ps", np.mean(rp_fall) * 1e12)
    sr.figure("refbuf_ring_rise_ps", np.mean(ring_rise) * 1e12)
    sr.figure("refbuf_ring_fall_ps", np.mean(ring_fall) * 1e12)
    sr.figure("refbuf_slew_ratio", np.mean(rp_rise) / np.mean(ring_rise))
    sr.figure("refbuf_fall_ratio", np.mean(rp_fall) / np.mean(ring_fall))
    sr.figure("refbuf_sa_rise_ps", np.mean(sa_rise) * 1e12)
    sr.figure("refbuf_sa_fall_ps", np.mean(sa_fall) * 1e12)
    sr.figure("refbuf_ring_s3_rise_ps", np.mean(s3_rise) * 1e12)
    sr.figure("refbuf_ring_s3_fall_ps", np.mean(s3_fall) * 1e12)
    sr.figure("refbuf_vbias_v", float(np.mean(vbias[inside])))
    sr.figure("refbuf_dp_rise_ps", np.mean(dp_rise) * 1e12)
    sr.figure("refbuf_dp_fall_ps", np.mean(dp_fall) * 1e12)
    sr.figure("refbuf_dp_delay_ps", (dp_late[0] - xin_up[-1]) * 1e12)
    sr.figure("refbuf_dp_duty_pct", 100 * duty(dp, "dp"))
    sr.figure("refbuf_clk_duty_pct", 100 * duty(clk, "clk"))
    sr.figure("refbuf_rp_dp_skew_ps", max(skews) * 1e12)
    sr.figure("refbuf_leg_skew_ps", (np.mean(leg_rp) - np.mean(leg_ring)) * 1e12)
    sr.figure("refbuf_power_mw", power * 1e3)


if __name__ == "__main__":
    main()
