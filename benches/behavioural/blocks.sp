* Sasra behavioural stand-ins
* Notes: Sasra verification, Behavioural stand-ins.
.func hi(x) {0.5*(1+tanh((x-vdd/2)/0.03))}
.func hd(x) {0.5*(1+tanh(x/0.03))}
.param gring=2.24e-5

* Reference buffer: the sine squared, with ring-like 10 ps edges; dp and clk are the same edge.
.subckt refbuf vdd vss xin rp rn dp clk
Bp vss rp I={(vdd*0.5*(1+tanh(v(xin)/0.01))-v(rp))/1k}
Cp rp vss {10f*cscale}
Bn vss rn I={(vdd-vdd*0.5*(1+tanh(v(xin)/0.01))-v(rn))/1k}
Cn rn vss {10f*cscale}
* dp leaves through 1 kohm, as a driver has an output resistance: a load on dp (the loop bench's phase
* step) delays its edges
Ed dpi vss rp vss 1
Rd dpi dp {1k*rscale}
Cd dp vss {1f*cscale}
Ec clk vss rp vss 1
.ends refbuf

* Detector: ck through a stage equal to the one that makes fb in the divider (the replica of review DR-2),
* then an ideal flip-flop that samples d on its rising edge; early = d at that edge.
.subckt bbpd vdd vss ck d early
Bck vss ckr I={(vdd*hi(v(ck))-v(ckr))/10k}
Cck ckr vss {1f*cscale}
abb_in [ckr d] [ckd dd] bb_adc
abb_ff dd ckd null null qd nqd bb_dff
abb_out [qd] [early] bb_dac
.model bb_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model bb_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bb_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10e-12 t_fall=10e-12)
.ends bbpd

* Ring: four pseudo-differential stages, each rail a first-order stage whose conductance sets the delay.
* Frequency ~ (1 + 0.505/V (vctl - 0.45 V)) * 1.067^band, band = 15 - (loads on); about 4 GHz in band 8 at
* mid-code. op is the inverse of ip (the last stage's outputs crossed).
.subckt ring vdd vss vctl vfix t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ip in op on
Bg g vss V={(1+0.505*(v(vctl)-0.45))*pow(1.067,
+ 15-(v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)+v(t10)+v(t11)+v(t12)+v(t13)+v(t14)+v(t15))/vdd-8)}
B1p vss s1p I={(vdd*(1-hd(v(ip)-v(in)))-v(s1p))*v(g)*gring}
B1n vss s1n I={(vdd*(1-hd(v(in)-v(ip)))-v(s1n))*v(g)*gring}
B2p vss s2p I={(vdd*(1-hd(v(s1p)-v(s1n)))-v(s2p))*v(g)*gring}
B2n vss s2n I={(vdd*(1-hd(v(s1n)-v(s1p)))-v(s2n))*v(g)*gring}
B3p vss s3p I={(vdd*(1-hd(v(s2p)-v(s2n)))-v(s3p))*v(g)*gring}
B3n vss s3n I={(vdd*(1-hd(v(s2n)-v(s2p)))-v(s3n))*v(g)*gring}
B4p vss on I={(vdd*(1-hd(v(s3p)-v(s3n)))-v(on))*v(g)*gring}
B4n vss op I={(vdd*(1-hd(v(s3n)-v(s3p)))-v(op))*v(g)*gring}
C1p s1p vss {1f*cscale}
C1n s1n vss {1f*cscale}
C2p s2p vss {1f*cscale}
C2n s2n vss {1f*cscale}
C3p s3p vss {1f*cscale}
C3n s3n vss {1f*cscale}
C4p on vss {1f*cscale}
C4n op vss {1f*cscale}
.ends ring

* Realignment mux: sel at vdd passes rp/rn, else fp/fn; a 10 ps first-order stage.
.subckt rmux vdd vss sel rp rn fp fn op on
Bp vss op I={(vdd*hd(hi(v(sel))*(v(rp)-v(rn))+(1-hi(v(sel)))*(v(fp)-v(fn)))-v(op))/10k}
Bn vss on I={(vdd*hd(hi(v(sel))*(v(rn)-v(rp))+(1-hi(v(sel)))*(v(fn)-v(fp)))-v(on))/10k}
Cp op vss {1f*cscale}
Cn on vss {1f*cscale}
.ends rmux

* Divider (restart is not modelled: the fast bench never raises it): XSPICE digital parts (one d_cosim a simulation is all ngspice takes, and the logic has it).
* The count of falling ring edges (N, written in by the bench as @NDIV@) is high for the one cycle from the
* falling edge before the Nth rising edge to the falling edge after it; the window W is that, less the time
* after the ring leg, delayed by 60 ps, has risen: it closes 60 ps after the Nth rising edge (review DR-8).
* fb is the ring leg gated by W, made in analog so that its edge is the ring's; cnt is the ring over 4.
.subckt divider vdd vss ckp ckn n0 n1 n2 n3 n4 rl_en sel fb cnt restart
adv_in [ckp ckn rl_en] [dck dckn drl] dv_adc
adv_cnt dckn dnth dv_nth
adv_dly dck dckd dv_dly
adv_nd dckd dckdn dv_inv
adv_w [dnth dckdn] dw dv_and
adv_sel [dw drl] dsel dv_and
adv_q dck dq dv_quarter
adv_out [dw dsel dq] [w sel cnt] dv_dac
Bfb vss fb I={(vdd*hi(v(ckp))*hi(v(w))-v(fb))/10k}
Cfb fb vss {1f*cscale}
.model dv_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model dv_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=5e-12 t_fall=5e-12)
.model dv_nth d_fdiv(div_factor=@NDIV@ high_cycles=1 i_count=0 rise_delay=5e-12 fall_delay=5e-12)
.model dv_quarter d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=5e-12 fall_delay=5e-12)
.model dv_dly d_buffer(rise_delay=60e-12 fall_delay=60e-12)
.model dv_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dv_and d_and(rise_delay=3e-12 fall_delay=3e-12)
.ends divider

* DAC: 0.30 V + code * 9.7 mV, then two RC poles near 6.5 and 13 MHz (R {R*rscale}, C {C*cscale}).
.subckt dac vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 fast ibias vctl
Bd d vss
+ V={0.30+0.3/31*(v(t0)+v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)+v(t10)+v(t11)+v(t12)+v(t13)+v(t14)+v(t15)+v(t16)+v(t17)+v(t18)+v(t19)+v(t20)+v(t21)+v(t22)+v(t23)+v(t24)+v(t25)+v(t26)+v(t27)+v(t28)+v(t29)+v(t30))/vdd}
R1 d m {10k*rscale}
C1 m vss {2.0p*cscale}
R2 m vctl {10k*rscale}
C2 vctl vss {1.0p*cscale}
Rb ibias vss {30k*rscale}
.ends dac

* Bias: an ideal 10 uA into the DAC and an ideal vfix.
.subckt bias vdd vss ibdac vfix
Ib vdd ibdac 10u
Vf vfix vss 0.45
.ends bias

* Output buffer: a first-order 8 ps stage.
.subckt outbuf vdd vss in out
Bo vss out I={(vdd*hi(v(in))-v(out))/1k}
Co out vss {8f*cscale}
.ends outbuf
