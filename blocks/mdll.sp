* Sasra MDLL top level
* Notes: Sasra block interfaces, The MDLL's wiring and the wire loads.
.subckt mdll vdd vss xin clk early cnt out rl_en n0 n1 n2 n3 n4 fast restart
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28
+ t29 t30
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
* Reference path: refbuf drives the mux's reference leg (rp rn), the detector's matched tap (dp) and the logic.
xrefbuf vdd_refbuf vss xin rp rn dp clk refbuf
* Detector: dp through its replicas of the mux's reference leg and the fb gate, against fb.
xbbpd vdd_bbpd vss dp fb early bbpd
* Ring and realignment mux: ring op/on -> mux fp/fn -> mux op/on -> ring ip/in (the ring inverts once).
xrmux vdd_rmux vss sel rp rn rop ron mop mon rmux
xring vdd_ring vss vctl vfix b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 mop mon rop ron ring
* Divider on the ring leg: the select window, the detector's fb and the logic's count; restart holds its
* count so that the ring restarts from a reference edge (second review, case 2).
xdiv vdd_divider vss rop ron n0 n1 n2 n3 n4 rl_en sel fb cnt restart divider
* Fine control: bias current into the DAC, the DAC's two-pole RC output to the ring.
xbias vdd_bias vss ibd vfix bias
xdac vdd_dac vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 fast ibd vctl dac
* Fabric clock: the output buffer on the ring's op into the clock spine.
xoutbuf vdd_outbuf vss rop out outbuf
* Each block's supply through its own 0 V source, an ammeter for the power by block (no element of the design).
Vp_refbuf vdd vdd_refbuf 0
Vp_bbpd vdd vdd_bbpd 0
Vp_rmux vdd vdd_rmux 0
Vp_ring vdd vdd_ring 0
Vp_divider vdd vdd_divider 0
Vp_bias vdd vdd_bias 0
Vp_dac vdd vdd_dac 0
Vp_outbuf vdd vdd_outbuf 0
* The clock spine's load (Sasra architecture, outbuf: 30 fF), an ideal capacitor that spreads with the corners.
Cspine out vss {30f*cscale}
* The wiring between blocks: every net local to this level carries its wire load.
Cw1 rp vss {cw_mdll}
Cw2 rn vss {cw_mdll}
Cw3 dp vss {cw_mdll}
Cw4 sel vss {cw_mdll}
Cw5 fb vss {cw_mdll}
Cw6 rop vss {cw_mdll}
Cw7 ron vss {cw_mdll}
Cw8 mop vss {cw_mdll}
Cw9 mon vss {cw_mdll}
Cw10 vctl vss {cw_mdll}
Cw11 vfix vss {cw_mdll}
Cw12 ibd vss {cw_mdll}
.ends mdll
