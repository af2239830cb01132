#!/usr/bin/env python3
"""Output buffer bench.

The fabric clock buffer into the 30 fF clock spine at 4 GHz: rows outbuf_rise, outbuf_fall, outbuf_duty,
outbuf_power. Method and figures: Sasra verification, Output buffer bench.
"""
import numpy as np

import spicerun as sr

F = 4e9            # fabric clock
WARM, CYCLES = 3, 10   # cycles before measuring, cycles measured
T = 1 / F


def main():
    vdd = sr.vdd()
    stop = (WARM + CYCLES) * T
    body = f"""
.options method=trap
Vdd vdd 0 {{vdd}}
* ring-like source: a sharp 4 GHz pulse through 15 kOhm into 1 fF plus the buffer's input (tau near 15 ps)
Vsq sq 0 pulse(0 {{vdd}} 0 2p 2p {T/2 - 2e-12:.6e} {T:.6e})
Rsrc sq sm 15k
Vsm sm in 0
Csrc in 0 1f
Xob vdd 0 in out outbuf
Cspine out 0 {{30f*cscale}}
.tran 0.5p {stop:.6e}
.control
run
wrdata outbuf_wave.txt v(in) v(out) i(vdd) i(vsm)
.endc
"""
    sr.run("outbuf", body, "outbuf: ring-like 4 GHz in, 30 fF spine")
    t, (vin, vout, idd, isrc) = sr.wrdata(sr.folder() / "outbuf_wave.txt", 4)
    t0, t1 = WARM * T, (WARM + CYCLES) * T
    half = 0.5 * vdd

    def edges(v, rising):
        lo = sr.crossings(t, v, 0.2 * vdd, rising)
        hi = sr.crossings(t, v, 0.8 * vdd, rising)
        first, second = (lo, hi) if rising else (hi, lo)
        first = first[(first >= t0) & (first < t1)]
        times = []
        for a in first:
            later = second[second > a]
            if later.size:
                times.append(later[0] - a)
        if not times:
            sr.fail("no output edges in the measured cycles")
        return np.mean(times)

    def duty(v):
        up = sr.crossings(t, v, half, True)
        down = sr.crossings(t, v, half, False)
        up = up[(up >= t0) & (up < t1 - T)]
        highs = []
        for a in up:
            later = down[down > a]
            if later.size:
                highs.append(later[0] - a)
        if len(highs) < CYCLES - 2:
            sr.fail("too few whole cycles to measure the duty")
        return np.mean(highs) / T

    rise, fall = edges(vout, True), edges(vout, False)
    duty_in, duty_out = duty(vin), duty(vout)
    inside = (t >= t0) & (t <= t1)
    power = -vdd * np.trapezoid(idd[inside], t[inside]) / (t1 - t0)
    # input charge on one rising edge: current into the input node less the 1 fF of the source's capacitor
    up = sr.crossings(t, vin, half, True)
    a = up[up >= t0][0] - T / 4
    b = a + T / 2
    span = (t >= a) & (t <= b)
    dv = np.interp(b, t, vin) - np.interp(a, t, vin)
    q = np.trapezoid(isrc[span], t[span])
    cin = q / dv - 1e-15
    sr.note(f"outbuf: duty in {100 * duty_in:.3f} %, out {100 * duty_out:.3f} %")
    sr.figure("ob_rise_ps", rise * 1e12)
    sr.figure("ob_fall_ps", fall * 1e12)
    sr.figure("ob_duty_err_pct", abs(duty_out - duty_in) * 100)
    sr.figure("ob_power_mw", power * 1e3)
    sr.figure("ob_cin_ff", cin * 1e15)


if __name__ == "__main__":
    main()
