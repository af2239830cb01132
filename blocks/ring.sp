* Sasra ring oscillator (ring): four pseudo-differential current-starved stages with cross-coupled
* inverters, fine control by vctl, 15 thermometer band loads. Sasra architecture, section Blocks.
*
* Loop: ip/in (from the rmux) -> stage 1 -> stage 2 -> stage 3 -> stage 4 -> op/on (to the rmux fp/fn).
* Each stage inverts; the last stage's outputs are crossed (op is driven from s3n, on from s3p), so the
* ring inverts once overall and closes through the non-inverting mux with no crossing outside.
* Half a period is the mux's delay plus four stage delays.
*
* A half-stage is an inverter whose NMOS is starved by a foot of two parallel NMOS: a fixed share gated
* by vfix (about 0.45 V, from the bias cell) and a control share gated by vctl (0.30 to 0.60 V from the
* DAC; higher vctl = more pull-down current = faster). Starving is light: the feet are wider than the
* inverter's NMOS, so the control share moves the frequency by about 15 % over the held codes
* (2..29) and the ring's range comes from the band loads. The PMOS pull-ups are not starved.
* Two cross-coupled inverters between each stage's outputs keep the two rails complementary.
*
* Band loads: on each of the 8 stage outputs, load k (k = 1..15) is an NMOS switch gated by t_k in
* series with an ideal capacitor {C*cscale}; t_k at vdd connects load k. Band b sets t_k for
* k <= 15 - b (band 15: no load, fastest). The loads grow geometrically with k (ratio 1.067 a step),
* so each band adds the same share of the total load and adjacent bands sit about 6.7 % apart.
* Part of each load is the switch's own channel capacitance (the switch grows with its capacitor),
* which does not spread with cscale: the band steps move less over the corners than the ideal
* capacitors alone would. A 10 Gohm resistor {R*rscale} from each capacitor node to vss gives that
* node a DC path when its switch is off (the models have no junction leakage, and the operating point
* fails with a floating node); it draws under 0.1 nA and its time constant is microseconds.
*
* Lengths: 42 nm (twice the minimum) for every device in the loop, against flicker noise; the load
* switches are 21 nm (they are static, and a short switch has the lowest resistance per capacitance).
.subckt ring vdd vss vctl vfix t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ip in op on

* ---- stage 1: ip/in -> s1p/s1n
Np1p s1p ip vdd vdd pmos_lvt nfin=20 l=42n   $ pull-up, not starved; sized with the NMOS path for about equal rise and fall at mid vctl
Nn1p s1p ip f1p vss nmos_lvt nfin=20 l=42n   $ pull-down; its current is limited by the foot below
Nf1p f1p vfix vss vss nmos_lvt nfin=30 l=42n   $ fixed starving share (vfix); wider than the pull-down: light starving
Nc1p f1p vctl vss vss nmos_lvt nfin=20 l=42n   $ control share (vctl): sets the fine span, about 15 % over codes 2..29
Np1n s1n in vdd vdd pmos_lvt nfin=20 l=42n   $ as stage 1
Nn1n s1n in f1n vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nf1n f1n vfix vss vss nmos_lvt nfin=30 l=42n   $ as stage 1
Nc1n f1n vctl vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nxp1p s1n s1p vdd vdd pmos_lvt nfin=10 l=42n   $ cross-coupled pair, half the inverter: holds the rails apart, weak enough to be overridden
Nxn1p s1n s1p vss vss nmos_lvt nfin=10 l=42n   $ as above
Nxp1n s1p s1n vdd vdd pmos_lvt nfin=10 l=42n   $ as above, the other way
Nxn1n s1p s1n vss vss nmos_lvt nfin=10 l=42n   $ as above

* ---- stage 2: s1p/s1n -> s2p/s2n
Np2p s2p s1p vdd vdd pmos_lvt nfin=20 l=42n   $ as stage 1
Nn2p s2p s1p f2p vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nf2p f2p vfix vss vss nmos_lvt nfin=30 l=42n   $ as stage 1
Nc2p f2p vctl vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Np2n s2n s1n vdd vdd pmos_lvt nfin=20 l=42n   $ as stage 1
Nn2n s2n s1n f2n vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nf2n f2n vfix vss vss nmos_lvt nfin=30 l=42n   $ as stage 1
Nc2n f2n vctl vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nxp2p s2n s2p vdd vdd pmos_lvt nfin=10 l=42n   $ as stage 1
Nxn2p s2n s2p vss vss nmos_lvt nfin=10 l=42n   $ as above
Nxp2n s2p s2n vdd vdd pmos_lvt nfin=10 l=42n   $ as above, the other way
Nxn2n s2p s2n vss vss nmos_lvt nfin=10 l=42n   $ as above

* ---- stage 3: s2p/s2n -> s3p/s3n
Np3p s3p s2p vdd vdd pmos_lvt nfin=20 l=42n   $ as stage 1
Nn3p s3p s2p f3p vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nf3p f3p vfix vss vss nmos_lvt nfin=30 l=42n   $ as stage 1
Nc3p f3p vctl vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Np3n s3n s2n vdd vdd pmos_lvt nfin=20 l=42n   $ as stage 1
Nn3n s3n s2n f3n vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nf3n f3n vfix vss vss nmos_lvt nfin=30 l=42n   $ as stage 1
Nc3n f3n vctl vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nxp3p s3n s3p vdd vdd pmos_lvt nfin=10 l=42n   $ as stage 1
Nxn3p s3n s3p vss vss nmos_lvt nfin=10 l=42n   $ as above
Nxp3n s3p s3n vdd vdd pmos_lvt nfin=10 l=42n   $ as above, the other way
Nxn3n s3p s3n vss vss nmos_lvt nfin=10 l=42n   $ as above

* ---- stage 4: s3p/s3n -> on/op (crossed: the ring's one inversion)
Np4p on s3p vdd vdd pmos_lvt nfin=20 l=42n   $ as stage 1
Nn4p on s3p f4p vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nf4p f4p vfix vss vss nmos_lvt nfin=30 l=42n   $ as stage 1
Nc4p f4p vctl vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Np4n op s3n vdd vdd pmos_lvt nfin=20 l=42n   $ as stage 1
Nn4n op s3n f4n vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nf4n f4n vfix vss vss nmos_lvt nfin=30 l=42n   $ as stage 1
Nc4n f4n vctl vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nxp4p op on vdd vdd pmos_lvt nfin=10 l=42n   $ as stage 1
Nxn4p op on vss vss nmos_lvt nfin=10 l=42n   $ as above
Nxp4n on op vdd vdd pmos_lvt nfin=10 l=42n   $ as above, the other way
Nxn4n on op vss vss nmos_lvt nfin=10 l=42n   $ as above

* ---- band loads: switch (t_k) and capacitor k on each stage output; load k grows as 1.067^(k-1)
* load 1: 16 fins, 0.5 fF (smallest: the step from band 15 to band 14)
Ns1s1p s1p t1 x1s1p vss nmos_lvt nfin=16 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl1s1p x1s1p vss {0.5f*cscale}
Rl1s1p x1s1p vss {1e10*rscale}
Ns1s1n s1n t1 x1s1n vss nmos_lvt nfin=16 l=21n
Cl1s1n x1s1n vss {0.5f*cscale}
Rl1s1n x1s1n vss {1e10*rscale}
Ns1s2p s2p t1 x1s2p vss nmos_lvt nfin=16 l=21n
Cl1s2p x1s2p vss {0.5f*cscale}
Rl1s2p x1s2p vss {1e10*rscale}
Ns1s2n s2n t1 x1s2n vss nmos_lvt nfin=16 l=21n
Cl1s2n x1s2n vss {0.5f*cscale}
Rl1s2n x1s2n vss {1e10*rscale}
Ns1s3p s3p t1 x1s3p vss nmos_lvt nfin=16 l=21n
Cl1s3p x1s3p vss {0.5f*cscale}
Rl1s3p x1s3p vss {1e10*rscale}
Ns1s3n s3n t1 x1s3n vss nmos_lvt nfin=16 l=21n
Cl1s3n x1s3n vss {0.5f*cscale}
Rl1s3n x1s3n vss {1e10*rscale}
Ns1on on t1 x1on vss nmos_lvt nfin=16 l=21n
Cl1on x1on vss {0.5f*cscale}
Rl1on x1on vss {1e10*rscale}
Ns1op op t1 x1op vss nmos_lvt nfin=16 l=21n
Cl1op x1op vss {0.5f*cscale}
Rl1op x1op vss {1e10*rscale}
* load 2: 17 fins, 0.533 fF
Ns2s1p s1p t2 x2s1p vss nmos_lvt nfin=17 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl2s1p x2s1p vss {0.533f*cscale}
Rl2s1p x2s1p vss {1e10*rscale}
Ns2s1n s1n t2 x2s1n vss nmos_lvt nfin=17 l=21n
Cl2s1n x2s1n vss {0.533f*cscale}
Rl2s1n x2s1n vss {1e10*rscale}
Ns2s2p s2p t2 x2s2p vss nmos_lvt nfin=17 l=21n
Cl2s2p x2s2p vss {0.533f*cscale}
Rl2s2p x2s2p vss {1e10*rscale}
Ns2s2n s2n t2 x2s2n vss nmos_lvt nfin=17 l=21n
Cl2s2n x2s2n vss {0.533f*cscale}
Rl2s2n x2s2n vss {1e10*rscale}
Ns2s3p s3p t2 x2s3p vss nmos_lvt nfin=17 l=21n
Cl2s3p x2s3p vss {0.533f*cscale}
Rl2s3p x2s3p vss {1e10*rscale}
Ns2s3n s3n t2 x2s3n vss nmos_lvt nfin=17 l=21n
Cl2s3n x2s3n vss {0.533f*cscale}
Rl2s3n x2s3n vss {1e10*rscale}
Ns2on on t2 x2on vss nmos_lvt nfin=17 l=21n
Cl2on x2on vss {0.533f*cscale}
Rl2on x2on vss {1e10*rscale}
Ns2op op t2 x2op vss nmos_lvt nfin=17 l=21n
Cl2op x2op vss {0.533f*cscale}
Rl2op x2op vss {1e10*rscale}
* load 3: 18 fins, 0.569 fF
Ns3s1p s1p t3 x3s1p vss nmos_lvt nfin=18 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl3s1p x3s1p vss {0.569f*cscale}
Rl3s1p x3s1p vss {1e10*rscale}
Ns3s1n s1n t3 x3s1n vss nmos_lvt nfin=18 l=21n
Cl3s1n x3s1n vss {0.569f*cscale}
Rl3s1n x3s1n vss {1e10*rscale}
Ns3s2p s2p t3 x3s2p vss nmos_lvt nfin=18 l=21n
Cl3s2p x3s2p vss {0.569f*cscale}
Rl3s2p x3s2p vss {1e10*rscale}
Ns3s2n s2n t3 x3s2n vss nmos_lvt nfin=18 l=21n
Cl3s2n x3s2n vss {0.569f*cscale}
Rl3s2n x3s2n vss {1e10*rscale}
Ns3s3p s3p t3 x3s3p vss nmos_lvt nfin=18 l=21n
Cl3s3p x3s3p vss {0.569f*cscale}
Rl3s3p x3s3p vss {1e10*rscale}
Ns3s3n s3n t3 x3s3n vss nmos_lvt nfin=18 l=21n
Cl3s3n x3s3n vss {0.569f*cscale}
Rl3s3n x3s3n vss {1e10*rscale}
Ns3on on t3 x3on vss nmos_lvt nfin=18 l=21n
Cl3on x3on vss {0.569f*cscale}
Rl3on x3on vss {1e10*rscale}
Ns3op op t3 x3op vss nmos_lvt nfin=18 l=21n
Cl3op x3op vss {0.569f*cscale}
Rl3op x3op vss {1e10*rscale}
* load 4: 19 fins, 0.607 fF
Ns4s1p s1p t4 x4s1p vss nmos_lvt nfin=19 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl4s1p x4s1p vss {0.607f*cscale}
Rl4s1p x4s1p vss {1e10*rscale}
Ns4s1n s1n t4 x4s1n vss nmos_lvt nfin=19 l=21n
Cl4s1n x4s1n vss {0.607f*cscale}
Rl4s1n x4s1n vss {1e10*rscale}
Ns4s2p s2p t4 x4s2p vss nmos_lvt nfin=19 l=21n
Cl4s2p x4s2p vss {0.607f*cscale}
Rl4s2p x4s2p vss {1e10*rscale}
Ns4s2n s2n t4 x4s2n vss nmos_lvt nfin=19 l=21n
Cl4s2n x4s2n vss {0.607f*cscale}
Rl4s2n x4s2n vss {1e10*rscale}
Ns4s3p s3p t4 x4s3p vss nmos_lvt nfin=19 l=21n
Cl4s3p x4s3p vss {0.607f*cscale}
Rl4s3p x4s3p vss {1e10*rscale}
Ns4s3n s3n t4 x4s3n vss nmos_lvt nfin=19 l=21n
Cl4s3n x4s3n vss {0.607f*cscale}
Rl4s3n x4s3n vss {1e10*rscale}
Ns4on on t4 x4on vss nmos_lvt nfin=19 l=21n
Cl4on x4on vss {0.607f*cscale}
Rl4on x4on vss {1e10*rscale}
Ns4op op t4 x4op vss nmos_lvt nfin=19 l=21n
Cl4op x4op vss {0.607f*cscale}
Rl4op x4op vss {1e10*rscale}
* load 5: 21 fins, 0.648 fF
Ns5s1p s1p t5 x5s1p vss nmos_lvt nfin=21 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl5s1p x5s1p vss {0.648f*cscale}
Rl5s1p x5s1p vss {1e10*rscale}
Ns5s1n s1n t5 x5s1n vss nmos_lvt nfin=21 l=21n
Cl5s1n x5s1n vss {0.648f*cscale}
Rl5s1n x5s1n vss {1e10*rscale}
Ns5s2p s2p t5 x5s2p vss nmos_lvt nfin=21 l=21n
Cl5s2p x5s2p vss {0.648f*cscale}
Rl5s2p x5s2p vss {1e10*rscale}
Ns5s2n s2n t5 x5s2n vss nmos_lvt nfin=21 l=21n
Cl5s2n x5s2n vss {0.648f*cscale}
Rl5s2n x5s2n vss {1e10*rscale}
Ns5s3p s3p t5 x5s3p vss nmos_lvt nfin=21 l=21n
Cl5s3p x5s3p vss {0.648f*cscale}
Rl5s3p x5s3p vss {1e10*rscale}
Ns5s3n s3n t5 x5s3n vss nmos_lvt nfin=21 l=21n
Cl5s3n x5s3n vss {0.648f*cscale}
Rl5s3n x5s3n vss {1e10*rscale}
Ns5on on t5 x5on vss nmos_lvt nfin=21 l=21n
Cl5on x5on vss {0.648f*cscale}
Rl5on x5on vss {1e10*rscale}
Ns5op op t5 x5op vss nmos_lvt nfin=21 l=21n
Cl5op x5op vss {0.648f*cscale}
Rl5op x5op vss {1e10*rscale}
* load 6: 22 fins, 0.691 fF
Ns6s1p s1p t6 x6s1p vss nmos_lvt nfin=22 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl6s1p x6s1p vss {0.691f*cscale}
Rl6s1p x6s1p vss {1e10*rscale}
Ns6s1n s1n t6 x6s1n vss nmos_lvt nfin=22 l=21n
Cl6s1n x6s1n vss {0.691f*cscale}
Rl6s1n x6s1n vss {1e10*rscale}
Ns6s2p s2p t6 x6s2p vss nmos_lvt nfin=22 l=21n
Cl6s2p x6s2p vss {0.691f*cscale}
Rl6s2p x6s2p vss {1e10*rscale}
Ns6s2n s2n t6 x6s2n vss nmos_lvt nfin=22 l=21n
Cl6s2n x6s2n vss {0.691f*cscale}
Rl6s2n x6s2n vss {1e10*rscale}
Ns6s3p s3p t6 x6s3p vss nmos_lvt nfin=22 l=21n
Cl6s3p x6s3p vss {0.691f*cscale}
Rl6s3p x6s3p vss {1e10*rscale}
Ns6s3n s3n t6 x6s3n vss nmos_lvt nfin=22 l=21n
Cl6s3n x6s3n vss {0.691f*cscale}
Rl6s3n x6s3n vss {1e10*rscale}
Ns6on on t6 x6on vss nmos_lvt nfin=22 l=21n
Cl6on x6on vss {0.691f*cscale}
Rl6on x6on vss {1e10*rscale}
Ns6op op t6 x6op vss nmos_lvt nfin=22 l=21n
Cl6op x6op vss {0.691f*cscale}
Rl6op x6op vss {1e10*rscale}
* load 7: 24 fins, 0.738 fF
Ns7s1p s1p t7 x7s1p vss nmos_lvt nfin=24 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl7s1p x7s1p vss {0.738f*cscale}
Rl7s1p x7s1p vss {1e10*rscale}
Ns7s1n s1n t7 x7s1n vss nmos_lvt nfin=24 l=21n
Cl7s1n x7s1n vss {0.738f*cscale}
Rl7s1n x7s1n vss {1e10*rscale}
Ns7s2p s2p t7 x7s2p vss nmos_lvt nfin=24 l=21n
Cl7s2p x7s2p vss {0.738f*cscale}
Rl7s2p x7s2p vss {1e10*rscale}
Ns7s2n s2n t7 x7s2n vss nmos_lvt nfin=24 l=21n
Cl7s2n x7s2n vss {0.738f*cscale}
Rl7s2n x7s2n vss {1e10*rscale}
Ns7s3p s3p t7 x7s3p vss nmos_lvt nfin=24 l=21n
Cl7s3p x7s3p vss {0.738f*cscale}
Rl7s3p x7s3p vss {1e10*rscale}
Ns7s3n s3n t7 x7s3n vss nmos_lvt nfin=24 l=21n
Cl7s3n x7s3n vss {0.738f*cscale}
Rl7s3n x7s3n vss {1e10*rscale}
Ns7on on t7 x7on vss nmos_lvt nfin=24 l=21n
Cl7on x7on vss {0.738f*cscale}
Rl7on x7on vss {1e10*rscale}
Ns7op op t7 x7op vss nmos_lvt nfin=24 l=21n
Cl7op x7op vss {0.738f*cscale}
Rl7op x7op vss {1e10*rscale}
* load 8: 25 fins, 0.787 fF
Ns8s1p s1p t8 x8s1p vss nmos_lvt nfin=25 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl8s1p x8s1p vss {0.787f*cscale}
Rl8s1p x8s1p vss {1e10*rscale}
Ns8s1n s1n t8 x8s1n vss nmos_lvt nfin=25 l=21n
Cl8s1n x8s1n vss {0.787f*cscale}
Rl8s1n x8s1n vss {1e10*rscale}
Ns8s2p s2p t8 x8s2p vss nmos_lvt nfin=25 l=21n
Cl8s2p x8s2p vss {0.787f*cscale}
Rl8s2p x8s2p vss {1e10*rscale}
Ns8s2n s2n t8 x8s2n vss nmos_lvt nfin=25 l=21n
Cl8s2n x8s2n vss {0.787f*cscale}
Rl8s2n x8s2n vss {1e10*rscale}
Ns8s3p s3p t8 x8s3p vss nmos_lvt nfin=25 l=21n
Cl8s3p x8s3p vss {0.787f*cscale}
Rl8s3p x8s3p vss {1e10*rscale}
Ns8s3n s3n t8 x8s3n vss nmos_lvt nfin=25 l=21n
Cl8s3n x8s3n vss {0.787f*cscale}
Rl8s3n x8s3n vss {1e10*rscale}
Ns8on on t8 x8on vss nmos_lvt nfin=25 l=21n
Cl8on x8on vss {0.787f*cscale}
Rl8on x8on vss {1e10*rscale}
Ns8op op t8 x8op vss nmos_lvt nfin=25 l=21n
Cl8op x8op vss {0.787f*cscale}
Rl8op x8op vss {1e10*rscale}
* load 9: 27 fins, 0.84 fF
Ns9s1p s1p t9 x9s1p vss nmos_lvt nfin=27 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl9s1p x9s1p vss {0.84f*cscale}
Rl9s1p x9s1p vss {1e10*rscale}
Ns9s1n s1n t9 x9s1n vss nmos_lvt nfin=27 l=21n
Cl9s1n x9s1n vss {0.84f*cscale}
Rl9s1n x9s1n vss {1e10*rscale}
Ns9s2p s2p t9 x9s2p vss nmos_lvt nfin=27 l=21n
Cl9s2p x9s2p vss {0.84f*cscale}
Rl9s2p x9s2p vss {1e10*rscale}
Ns9s2n s2n t9 x9s2n vss nmos_lvt nfin=27 l=21n
Cl9s2n x9s2n vss {0.84f*cscale}
Rl9s2n x9s2n vss {1e10*rscale}
Ns9s3p s3p t9 x9s3p vss nmos_lvt nfin=27 l=21n
Cl9s3p x9s3p vss {0.84f*cscale}
Rl9s3p x9s3p vss {1e10*rscale}
Ns9s3n s3n t9 x9s3n vss nmos_lvt nfin=27 l=21n
Cl9s3n x9s3n vss {0.84f*cscale}
Rl9s3n x9s3n vss {1e10*rscale}
Ns9on on t9 x9on vss nmos_lvt nfin=27 l=21n
Cl9on x9on vss {0.84f*cscale}
Rl9on x9on vss {1e10*rscale}
Ns9op op t9 x9op vss nmos_lvt nfin=27 l=21n
Cl9op x9op vss {0.84f*cscale}
Rl9op x9op vss {1e10*rscale}
* load 10: 29 fins, 0.896 fF
Ns10s1p s1p t10 x10s1p vss nmos_lvt nfin=29 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl10s1p x10s1p vss {0.896f*cscale}
Rl10s1p x10s1p vss {1e10*rscale}
Ns10s1n s1n t10 x10s1n vss nmos_lvt nfin=29 l=21n
Cl10s1n x10s1n vss {0.896f*cscale}
Rl10s1n x10s1n vss {1e10*rscale}
Ns10s2p s2p t10 x10s2p vss nmos_lvt nfin=29 l=21n
Cl10s2p x10s2p vss {0.896f*cscale}
Rl10s2p x10s2p vss {1e10*rscale}
Ns10s2n s2n t10 x10s2n vss nmos_lvt nfin=29 l=21n
Cl10s2n x10s2n vss {0.896f*cscale}
Rl10s2n x10s2n vss {1e10*rscale}
Ns10s3p s3p t10 x10s3p vss nmos_lvt nfin=29 l=21n
Cl10s3p x10s3p vss {0.896f*cscale}
Rl10s3p x10s3p vss {1e10*rscale}
Ns10s3n s3n t10 x10s3n vss nmos_lvt nfin=29 l=21n
Cl10s3n x10s3n vss {0.896f*cscale}
Rl10s3n x10s3n vss {1e10*rscale}
Ns10on on t10 x10on vss nmos_lvt nfin=29 l=21n
Cl10on x10on vss {0.896f*cscale}
Rl10on x10on vss {1e10*rscale}
Ns10op op t10 x10op vss nmos_lvt nfin=29 l=21n
Cl10op x10op vss {0.896f*cscale}
Rl10op x10op vss {1e10*rscale}
* load 11: 31 fins, 0.956 fF
Ns11s1p s1p t11 x11s1p vss nmos_lvt nfin=31 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl11s1p x11s1p vss {0.956f*cscale}
Rl11s1p x11s1p vss {1e10*rscale}
Ns11s1n s1n t11 x11s1n vss nmos_lvt nfin=31 l=21n
Cl11s1n x11s1n vss {0.956f*cscale}
Rl11s1n x11s1n vss {1e10*rscale}
Ns11s2p s2p t11 x11s2p vss nmos_lvt nfin=31 l=21n
Cl11s2p x11s2p vss {0.956f*cscale}
Rl11s2p x11s2p vss {1e10*rscale}
Ns11s2n s2n t11 x11s2n vss nmos_lvt nfin=31 l=21n
Cl11s2n x11s2n vss {0.956f*cscale}
Rl11s2n x11s2n vss {1e10*rscale}
Ns11s3p s3p t11 x11s3p vss nmos_lvt nfin=31 l=21n
Cl11s3p x11s3p vss {0.956f*cscale}
Rl11s3p x11s3p vss {1e10*rscale}
Ns11s3n s3n t11 x11s3n vss nmos_lvt nfin=31 l=21n
Cl11s3n x11s3n vss {0.956f*cscale}
Rl11s3n x11s3n vss {1e10*rscale}
Ns11on on t11 x11on vss nmos_lvt nfin=31 l=21n
Cl11on x11on vss {0.956f*cscale}
Rl11on x11on vss {1e10*rscale}
Ns11op op t11 x11op vss nmos_lvt nfin=31 l=21n
Cl11op x11op vss {0.956f*cscale}
Rl11op x11op vss {1e10*rscale}
* load 12: 33 fins, 1.02 fF
Ns12s1p s1p t12 x12s1p vss nmos_lvt nfin=33 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl12s1p x12s1p vss {1.02f*cscale}
Rl12s1p x12s1p vss {1e10*rscale}
Ns12s1n s1n t12 x12s1n vss nmos_lvt nfin=33 l=21n
Cl12s1n x12s1n vss {1.02f*cscale}
Rl12s1n x12s1n vss {1e10*rscale}
Ns12s2p s2p t12 x12s2p vss nmos_lvt nfin=33 l=21n
Cl12s2p x12s2p vss {1.02f*cscale}
Rl12s2p x12s2p vss {1e10*rscale}
Ns12s2n s2n t12 x12s2n vss nmos_lvt nfin=33 l=21n
Cl12s2n x12s2n vss {1.02f*cscale}
Rl12s2n x12s2n vss {1e10*rscale}
Ns12s3p s3p t12 x12s3p vss nmos_lvt nfin=33 l=21n
Cl12s3p x12s3p vss {1.02f*cscale}
Rl12s3p x12s3p vss {1e10*rscale}
Ns12s3n s3n t12 x12s3n vss nmos_lvt nfin=33 l=21n
Cl12s3n x12s3n vss {1.02f*cscale}
Rl12s3n x12s3n vss {1e10*rscale}
Ns12on on t12 x12on vss nmos_lvt nfin=33 l=21n
Cl12on x12on vss {1.02f*cscale}
Rl12on x12on vss {1e10*rscale}
Ns12op op t12 x12op vss nmos_lvt nfin=33 l=21n
Cl12op x12op vss {1.02f*cscale}
Rl12op x12op vss {1e10*rscale}
* load 13: 35 fins, 1.089 fF
Ns13s1p s1p t13 x13s1p vss nmos_lvt nfin=35 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl13s1p x13s1p vss {1.089f*cscale}
Rl13s1p x13s1p vss {1e10*rscale}
Ns13s1n s1n t13 x13s1n vss nmos_lvt nfin=35 l=21n
Cl13s1n x13s1n vss {1.089f*cscale}
Rl13s1n x13s1n vss {1e10*rscale}
Ns13s2p s2p t13 x13s2p vss nmos_lvt nfin=35 l=21n
Cl13s2p x13s2p vss {1.089f*cscale}
Rl13s2p x13s2p vss {1e10*rscale}
Ns13s2n s2n t13 x13s2n vss nmos_lvt nfin=35 l=21n
Cl13s2n x13s2n vss {1.089f*cscale}
Rl13s2n x13s2n vss {1e10*rscale}
Ns13s3p s3p t13 x13s3p vss nmos_lvt nfin=35 l=21n
Cl13s3p x13s3p vss {1.089f*cscale}
Rl13s3p x13s3p vss {1e10*rscale}
Ns13s3n s3n t13 x13s3n vss nmos_lvt nfin=35 l=21n
Cl13s3n x13s3n vss {1.089f*cscale}
Rl13s3n x13s3n vss {1e10*rscale}
Ns13on on t13 x13on vss nmos_lvt nfin=35 l=21n
Cl13on x13on vss {1.089f*cscale}
Rl13on x13on vss {1e10*rscale}
Ns13op op t13 x13op vss nmos_lvt nfin=35 l=21n
Cl13op x13op vss {1.089f*cscale}
Rl13op x13op vss {1e10*rscale}
* load 14: 37 fins, 1.162 fF
Ns14s1p s1p t14 x14s1p vss nmos_lvt nfin=37 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl14s1p x14s1p vss {1.162f*cscale}
Rl14s1p x14s1p vss {1e10*rscale}
Ns14s1n s1n t14 x14s1n vss nmos_lvt nfin=37 l=21n
Cl14s1n x14s1n vss {1.162f*cscale}
Rl14s1n x14s1n vss {1e10*rscale}
Ns14s2p s2p t14 x14s2p vss nmos_lvt nfin=37 l=21n
Cl14s2p x14s2p vss {1.162f*cscale}
Rl14s2p x14s2p vss {1e10*rscale}
Ns14s2n s2n t14 x14s2n vss nmos_lvt nfin=37 l=21n
Cl14s2n x14s2n vss {1.162f*cscale}
Rl14s2n x14s2n vss {1e10*rscale}
Ns14s3p s3p t14 x14s3p vss nmos_lvt nfin=37 l=21n
Cl14s3p x14s3p vss {1.162f*cscale}
Rl14s3p x14s3p vss {1e10*rscale}
Ns14s3n s3n t14 x14s3n vss nmos_lvt nfin=37 l=21n
Cl14s3n x14s3n vss {1.162f*cscale}
Rl14s3n x14s3n vss {1e10*rscale}
Ns14on on t14 x14on vss nmos_lvt nfin=37 l=21n
Cl14on x14on vss {1.162f*cscale}
Rl14on x14on vss {1e10*rscale}
Ns14op op t14 x14op vss nmos_lvt nfin=37 l=21n
Cl14op x14op vss {1.162f*cscale}
Rl14op x14op vss {1e10*rscale}
* load 15: 40 fins, 1.24 fF (largest: the step from band 1 to band 0)
Ns15s1p s1p t15 x15s1p vss nmos_lvt nfin=40 l=21n   $ load switch, fins in proportion to its capacitor (same RC for every load)
Cl15s1p x15s1p vss {1.24f*cscale}
Rl15s1p x15s1p vss {1e10*rscale}
Ns15s1n s1n t15 x15s1n vss nmos_lvt nfin=40 l=21n
Cl15s1n x15s1n vss {1.24f*cscale}
Rl15s1n x15s1n vss {1e10*rscale}
Ns15s2p s2p t15 x15s2p vss nmos_lvt nfin=40 l=21n
Cl15s2p x15s2p vss {1.24f*cscale}
Rl15s2p x15s2p vss {1e10*rscale}
Ns15s2n s2n t15 x15s2n vss nmos_lvt nfin=40 l=21n
Cl15s2n x15s2n vss {1.24f*cscale}
Rl15s2n x15s2n vss {1e10*rscale}
Ns15s3p s3p t15 x15s3p vss nmos_lvt nfin=40 l=21n
Cl15s3p x15s3p vss {1.24f*cscale}
Rl15s3p x15s3p vss {1e10*rscale}
Ns15s3n s3n t15 x15s3n vss nmos_lvt nfin=40 l=21n
Cl15s3n x15s3n vss {1.24f*cscale}
Rl15s3n x15s3n vss {1e10*rscale}
Ns15on on t15 x15on vss nmos_lvt nfin=40 l=21n
Cl15on x15on vss {1.24f*cscale}
Rl15on x15on vss {1e10*rscale}
Ns15op op t15 x15op vss nmos_lvt nfin=40 l=21n
Cl15op x15op vss {1.24f*cscale}
Rl15op x15op vss {1e10*rscale}

* ---- wire load on every local net
C1 f1p vss {cw_ring}
C2 f1n vss {cw_ring}
C3 s1p vss {cw_ring}
C4 s1n vss {cw_ring}
C5 f2p vss {cw_ring}
C6 f2n vss {cw_ring}
C7 s2p vss {cw_ring}
C8 s2n vss {cw_ring}
C9 f3p vss {cw_ring}
C10 f3n vss {cw_ring}
C11 s3p vss {cw_ring}
C12 s3n vss {cw_ring}
C13 f4p vss {cw_ring}
C14 f4n vss {cw_ring}
C15 x1s1p vss {cw_ring}
C16 x1s1n vss {cw_ring}
C17 x1s2p vss {cw_ring}
C18 x1s2n vss {cw_ring}
C19 x1s3p vss {cw_ring}
C20 x1s3n vss {cw_ring}
C21 x1on vss {cw_ring}
C22 x1op vss {cw_ring}
C23 x2s1p vss {cw_ring}
C24 x2s1n vss {cw_ring}
C25 x2s2p vss {cw_ring}
C26 x2s2n vss {cw_ring}
C27 x2s3p vss {cw_ring}
C28 x2s3n vss {cw_ring}
C29 x2on vss {cw_ring}
C30 x2op vss {cw_ring}
C31 x3s1p vss {cw_ring}
C32 x3s1n vss {cw_ring}
C33 x3s2p vss {cw_ring}
C34 x3s2n vss {cw_ring}
C35 x3s3p vss {cw_ring}
C36 x3s3n vss {cw_ring}
C37 x3on vss {cw_ring}
C38 x3op vss {cw_ring}
C39 x4s1p vss {cw_ring}
C40 x4s1n vss {cw_ring}
C41 x4s2p vss {cw_ring}
C42 x4s2n vss {cw_ring}
C43 x4s3p vss {cw_ring}
C44 x4s3n vss {cw_ring}
C45 x4on vss {cw_ring}
C46 x4op vss {cw_ring}
C47 x5s1p vss {cw_ring}
C48 x5s1n vss {cw_ring}
C49 x5s2p vss {cw_ring}
C50 x5s2n vss {cw_ring}
C51 x5s3p vss {cw_ring}
C52 x5s3n vss {cw_ring}
C53 x5on vss {cw_ring}
C54 x5op vss {cw_ring}
C55 x6s1p vss {cw_ring}
C56 x6s1n vss {cw_ring}
C57 x6s2p vss {cw_ring}
C58 x6s2n vss {cw_ring}
C59 x6s3p vss {cw_ring}
C60 x6s3n vss {cw_ring}
C61 x6on vss {cw_ring}
C62 x6op vss {cw_ring}
C63 x7s1p vss {cw_ring}
C64 x7s1n vss {cw_ring}
C65 x7s2p vss {cw_ring}
C66 x7s2n vss {cw_ring}
C67 x7s3p vss {cw_ring}
C68 x7s3n vss {cw_ring}
C69 x7on vss {cw_ring}
C70 x7op vss {cw_ring}
C71 x8s1p vss {cw_ring}
C72 x8s1n vss {cw_ring}
C73 x8s2p vss {cw_ring}
C74 x8s2n vss {cw_ring}
C75 x8s3p vss {cw_ring}
C76 x8s3n vss {cw_ring}
C77 x8on vss {cw_ring}
C78 x8op vss {cw_ring}
C79 x9s1p vss {cw_ring}
C80 x9s1n vss {cw_ring}
C81 x9s2p vss {cw_ring}
C82 x9s2n vss {cw_ring}
C83 x9s3p vss {cw_ring}
C84 x9s3n vss {cw_ring}
C85 x9on vss {cw_ring}
C86 x9op vss {cw_ring}
C87 x10s1p vss {cw_ring}
C88 x10s1n vss {cw_ring}
C89 x10s2p vss {cw_ring}
C90 x10s2n vss {cw_ring}
C91 x10s3p vss {cw_ring}
C92 x10s3n vss {cw_ring}
C93 x10on vss {cw_ring}
C94 x10op vss {cw_ring}
C95 x11s1p vss {cw_ring}
C96 x11s1n vss {cw_ring}
C97 x11s2p vss {cw_ring}
C98 x11s2n vss {cw_ring}
C99 x11s3p vss {cw_ring}
C100 x11s3n vss {cw_ring}
C101 x11on vss {cw_ring}
C102 x11op vss {cw_ring}
C103 x12s1p vss {cw_ring}
C104 x12s1n vss {cw_ring}
C105 x12s2p vss {cw_ring}
C106 x12s2n vss {cw_ring}
C107 x12s3p vss {cw_ring}
C108 x12s3n vss {cw_ring}
C109 x12on vss {cw_ring}
C110 x12op vss {cw_ring}
C111 x13s1p vss {cw_ring}
C112 x13s1n vss {cw_ring}
C113 x13s2p vss {cw_ring}
C114 x13s2n vss {cw_ring}
C115 x13s3p vss {cw_ring}
C116 x13s3n vss {cw_ring}
C117 x13on vss {cw_ring}
C118 x13op vss {cw_ring}
C119 x14s1p vss {cw_ring}
C120 x14s1n vss {cw_ring}
C121 x14s2p vss {cw_ring}
C122 x14s2n vss {cw_ring}
C123 x14s3p vss {cw_ring}
C124 x14s3n vss {cw_ring}
C125 x14on vss {cw_ring}
C126 x14op vss {cw_ring}
C127 x15s1p vss {cw_ring}
C128 x15s1n vss {cw_ring}
C129 x15s2p vss {cw_ring}
C130 x15s2n vss {cw_ring}
C131 x15s3p vss {cw_ring}
C132 x15s3n vss {cw_ring}
C133 x15on vss {cw_ring}
C134 x15op vss {cw_ring}
.ends ring
