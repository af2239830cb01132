// ring_phase: the ring's time error summed from time 0, as an integrator (Sasra architecture, Model and budget).
//
// The ring runs at f(vctl, band, T); the divider counts N of its cycles for each reference cycle Tref, so the
// ring's Nth edge drifts from the reference edge at the rate
//
//     d(tie)/dt = 1 - f(vctl, band, T) / (N * fref) + w(t)
//
// where tie is that drift summed from time 0 (late > 0: the ring is slow) and w is the ring's own frequency
// noise. It is never reset: the deck takes each cycle's error as tie's difference over the cycle (realignment)
// or since the last realigned edge (model/deck.py); Verilog-A here is continuous-time only.
//
// Node err carries tie in ps (1 V = 1 ps): a 1 pF capacitance fed by the rate in s/s makes 1 V a ps.
// Node fq gives the ring's frequency f in GHz (1 V a GHz), from which the model makes the divider's cnt
// (ring / 4) for the logic's frequency counter.
// Node nz carries w in ps a ns (1 V = 1e-3 s/s). Node band carries the band code 0..15 (1 V a band), node
// temp the junction temperature in degrees C (1 V a degree), node vctl the DAC's output in volts.
//
// The frequency law is the corner's fit (model/fit.py) from runs of the ring block:
//   lock band b0, at 0 C:    f0(v) = a0 + a1 (v - vm) + a2 (v - vm)^2
//                 at 100 C:  f1(v) = b0 + b1 (v - vm) + b2 (v - vm)^2
//   f(v, T) = (f0(v) + (f1(v) - f0(v)) T / 100) (1 + q T (100 - T) / 2500)
//                                                        (temperature as the fitted frequency shift; q from 50 C)
//   band b:   times rup^(b - b0) above b0 and rdn^(b0 - b) below it (the measured steps to b0 +- 1, each
//             taken as the ratio of every further step: the band plan's equal ratio steps)
`include "disciplines.vams"

module ring_phase(vctl, band, temp, nz, err, fq);
  inout vctl, band, temp, nz, err, fq;
  electrical vctl, band, temp, nz, err, fq;

  parameter real ftgt = 4e9;           // N * fref, Hz
  parameter real vm = 0.45;            // centre of the fit, V
  parameter real a0 = 4e9;             // 0 C fit, Hz, Hz/V, Hz/V^2
  parameter real a1 = 0;
  parameter real a2 = 0;
  parameter real b0c = 4e9;            // 100 C fit
  parameter real b1 = 0;
  parameter real b2 = 0;
  parameter real q = 0;               // bow of the temperature law at 50 C
  parameter real band0 = 8;            // the band of the fit
  parameter real rup = 1.067;          // frequency ratio a band up
  parameter real rdn = 1.067;          // frequency ratio a band down

  real v, f0, f1, f, db;

  analog begin
    v = V(vctl) - vm;
    f0 = a0 + a1 * v + a2 * v * v;
    f1 = b0c + b1 * v + b2 * v * v;
    f = (f0 + (f1 - f0) * V(temp) / 100.0) * (1.0 + q * V(temp) * (100.0 - V(temp)) / 2500.0);
    db = V(band) - band0;
    if (db >= 0)
      f = f * pow(rup, db);
    else
      f = f * pow(rdn, db);
    I(err) <+ ddt(1e-12 * V(err)) - (1.0 - f / ftgt) - 1e-3 * V(nz);
    V(fq) <+ 1e-9 * f;
    // the input nodes draw nothing
    I(vctl) <+ 0;
    I(band) <+ 0;
    I(temp) <+ 0;
    I(nz) <+ 0;
  end
endmodule
