* Sasra ring oscillator
* Notes: Sasra block interfaces, Ring.
.subckt ring vdd vss vctl vfix t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ip in op on

* ---- stage 1: ip/in -> s1p/s1n
Np1p s1p ip vdd vdd pmos_lvt nfin=28 l=21n   $ pull-up, not starved, 21 nm for speed; 28 fins: 14 times a 2-fin stage, 0.54 to 0.57 mW at 4 GHz at tt (ring bench, CI's run of 8af5abd), and a load the rmux's 4-fin output drives within the band plan
Nn1p s1p ip f1p vss nmos_lvt nfin=28 l=21n   $ pull-down, as wide as the pull-up; the foot below limits its current (s3 at band 8, tt: falls in 40 ps, rises in 28 ps, 20-80 %; refbuf bench, signoff sim at tt, 2026-12-22, commit 0a81dfd)
Nf1p f1p vfix vss vss nmos_lvt nfin=20 l=42n   $ fixed share of the foot (vfix): 20 of its 28 fins, so vctl moves the current by a part only (light starving); 42 nm against flicker
Nc1p f1p vctl vss vss nmos_lvt nfin=8 l=42n   $ control share of the foot (vctl): 8 fins set the fine span (15.7 to 26.3 % over codes 2..29, every corner at 0 and 100 C; ring bench, CI's run of 8af5abd); 42 nm against flicker
Np1n s1n in vdd vdd pmos_lvt nfin=28 l=21n   $ as stage 1
Nn1n s1n in f1n vss nmos_lvt nfin=28 l=21n   $ as stage 1
Nf1n f1n vfix vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nc1n f1n vctl vss vss nmos_lvt nfin=8 l=42n   $ as stage 1
Nxp1p s1n s1p vdd vdd pmos_lvt nfin=14 l=21n   $ cross-coupled pair, half the inverter: holds the rails complementary, weak enough for the inverters to flip it
Nxn1p s1n s1p vss vss nmos_lvt nfin=14 l=21n   $ as above
Nxp1n s1p s1n vdd vdd pmos_lvt nfin=14 l=21n   $ as above, the other way
Nxn1n s1p s1n vss vss nmos_lvt nfin=14 l=21n   $ as above

* ---- stage 2: s1p/s1n -> s2p/s2n
Np2p s2p s1p vdd vdd pmos_lvt nfin=28 l=21n   $ as stage 1
Nn2p s2p s1p f2p vss nmos_lvt nfin=28 l=21n   $ as stage 1
Nf2p f2p vfix vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nc2p f2p vctl vss vss nmos_lvt nfin=8 l=42n   $ as stage 1
Np2n s2n s1n vdd vdd pmos_lvt nfin=28 l=21n   $ as stage 1
Nn2n s2n s1n f2n vss nmos_lvt nfin=28 l=21n   $ as stage 1
Nf2n f2n vfix vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nc2n f2n vctl vss vss nmos_lvt nfin=8 l=42n   $ as stage 1
Nxp2p s2n s2p vdd vdd pmos_lvt nfin=14 l=21n   $ as stage 1
Nxn2p s2n s2p vss vss nmos_lvt nfin=14 l=21n   $ as above
Nxp2n s2p s2n vdd vdd pmos_lvt nfin=14 l=21n   $ as above, the other way
Nxn2n s2p s2n vss vss nmos_lvt nfin=14 l=21n   $ as above

* ---- stage 3: s2p/s2n -> s3p/s3n
Np3p s3p s2p vdd vdd pmos_lvt nfin=28 l=21n   $ as stage 1
Nn3p s3p s2p f3p vss nmos_lvt nfin=28 l=21n   $ as stage 1
Nf3p f3p vfix vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nc3p f3p vctl vss vss nmos_lvt nfin=8 l=42n   $ as stage 1
Np3n s3n s2n vdd vdd pmos_lvt nfin=28 l=21n   $ as stage 1
Nn3n s3n s2n f3n vss nmos_lvt nfin=28 l=21n   $ as stage 1
Nf3n f3n vfix vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nc3n f3n vctl vss vss nmos_lvt nfin=8 l=42n   $ as stage 1
Nxp3p s3n s3p vdd vdd pmos_lvt nfin=14 l=21n   $ as stage 1
Nxn3p s3n s3p vss vss nmos_lvt nfin=14 l=21n   $ as above
Nxp3n s3p s3n vdd vdd pmos_lvt nfin=14 l=21n   $ as above, the other way
Nxn3n s3p s3n vss vss nmos_lvt nfin=14 l=21n   $ as above

* ---- stage 4: s3p/s3n -> on/op (crossed: the ring's one inversion)
Np4p on s3p vdd vdd pmos_lvt nfin=28 l=21n   $ as stage 1
Nn4p on s3p f4p vss nmos_lvt nfin=28 l=21n   $ as stage 1
Nf4p f4p vfix vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nc4p f4p vctl vss vss nmos_lvt nfin=8 l=42n   $ as stage 1
Np4n op s3n vdd vdd pmos_lvt nfin=28 l=21n   $ as stage 1
Nn4n op s3n f4n vss nmos_lvt nfin=28 l=21n   $ as stage 1
Nf4n f4n vfix vss vss nmos_lvt nfin=20 l=42n   $ as stage 1
Nc4n f4n vctl vss vss nmos_lvt nfin=8 l=42n   $ as stage 1
Nxp4p op on vdd vdd pmos_lvt nfin=14 l=21n   $ as stage 1
Nxn4p op on vss vss nmos_lvt nfin=14 l=21n   $ as above
Nxp4n on op vdd vdd pmos_lvt nfin=14 l=21n   $ as above, the other way
Nxn4n on op vss vss nmos_lvt nfin=14 l=21n   $ as above

* ---- band loads: switch (t_k) and capacitor k on each stage output; load k grows as 1.067^(k-1)
* load 1: 48 fins, 0.8 fF (smallest: the step from band 15 to band 14)
Ns1s1p s1p t1 x1s1p vss nmos_lvt nfin=48 l=21n   $ load 1 switch: 48 x 1.067^0 fins (twice the per-output share: loads on half the outputs), in proportion to its capacitor
Cl1s1p x1s1p vss {0.8f*cscale}
Rl1s1p x1s1p vss {1e10*rscale}
Ns1s1n s1n t1 x1s1n vss nmos_lvt nfin=48 l=21n   $ load 1, as on s1p
Cl1s1n x1s1n vss {0.8f*cscale}
Rl1s1n x1s1n vss {1e10*rscale}
Ns1s3p s3p t1 x1s3p vss nmos_lvt nfin=48 l=21n   $ load 1, as on s1p
Cl1s3p x1s3p vss {0.8f*cscale}
Rl1s3p x1s3p vss {1e10*rscale}
Ns1s3n s3n t1 x1s3n vss nmos_lvt nfin=48 l=21n   $ load 1, as on s1p
Cl1s3n x1s3n vss {0.8f*cscale}
Rl1s3n x1s3n vss {1e10*rscale}
* load 2: 52 fins, 0.854 fF
Ns2s1p s1p t2 x2s1p vss nmos_lvt nfin=52 l=21n   $ load 2 switch: 48 x 1.067^1 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl2s1p x2s1p vss {0.854f*cscale}
Rl2s1p x2s1p vss {1e10*rscale}
Ns2s1n s1n t2 x2s1n vss nmos_lvt nfin=52 l=21n   $ load 2, as on s1p
Cl2s1n x2s1n vss {0.854f*cscale}
Rl2s1n x2s1n vss {1e10*rscale}
Ns2s3p s3p t2 x2s3p vss nmos_lvt nfin=52 l=21n   $ load 2, as on s1p
Cl2s3p x2s3p vss {0.854f*cscale}
Rl2s3p x2s3p vss {1e10*rscale}
Ns2s3n s3n t2 x2s3n vss nmos_lvt nfin=52 l=21n   $ load 2, as on s1p
Cl2s3n x2s3n vss {0.854f*cscale}
Rl2s3n x2s3n vss {1e10*rscale}
* load 3: 54 fins, 0.91 fF
Ns3s1p s1p t3 x3s1p vss nmos_lvt nfin=54 l=21n   $ load 3 switch: 48 x 1.067^2 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl3s1p x3s1p vss {0.91f*cscale}
Rl3s1p x3s1p vss {1e10*rscale}
Ns3s1n s1n t3 x3s1n vss nmos_lvt nfin=54 l=21n   $ load 3, as on s1p
Cl3s1n x3s1n vss {0.91f*cscale}
Rl3s1n x3s1n vss {1e10*rscale}
Ns3s3p s3p t3 x3s3p vss nmos_lvt nfin=54 l=21n   $ load 3, as on s1p
Cl3s3p x3s3p vss {0.91f*cscale}
Rl3s3p x3s3p vss {1e10*rscale}
Ns3s3n s3n t3 x3s3n vss nmos_lvt nfin=54 l=21n   $ load 3, as on s1p
Cl3s3n x3s3n vss {0.91f*cscale}
Rl3s3n x3s3n vss {1e10*rscale}
* load 4: 58 fins, 0.972 fF
Ns4s1p s1p t4 x4s1p vss nmos_lvt nfin=58 l=21n   $ load 4 switch: 48 x 1.067^3 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl4s1p x4s1p vss {0.972f*cscale}
Rl4s1p x4s1p vss {1e10*rscale}
Ns4s1n s1n t4 x4s1n vss nmos_lvt nfin=58 l=21n   $ load 4, as on s1p
Cl4s1n x4s1n vss {0.972f*cscale}
Rl4s1n x4s1n vss {1e10*rscale}
Ns4s3p s3p t4 x4s3p vss nmos_lvt nfin=58 l=21n   $ load 4, as on s1p
Cl4s3p x4s3p vss {0.972f*cscale}
Rl4s3p x4s3p vss {1e10*rscale}
Ns4s3n s3n t4 x4s3n vss nmos_lvt nfin=58 l=21n   $ load 4, as on s1p
Cl4s3n x4s3n vss {0.972f*cscale}
Rl4s3n x4s3n vss {1e10*rscale}
* load 5: 62 fins, 1.036 fF
Ns5s1p s1p t5 x5s1p vss nmos_lvt nfin=62 l=21n   $ load 5 switch: 48 x 1.067^4 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl5s1p x5s1p vss {1.036f*cscale}
Rl5s1p x5s1p vss {1e10*rscale}
Ns5s1n s1n t5 x5s1n vss nmos_lvt nfin=62 l=21n   $ load 5, as on s1p
Cl5s1n x5s1n vss {1.036f*cscale}
Rl5s1n x5s1n vss {1e10*rscale}
Ns5s3p s3p t5 x5s3p vss nmos_lvt nfin=62 l=21n   $ load 5, as on s1p
Cl5s3p x5s3p vss {1.036f*cscale}
Rl5s3p x5s3p vss {1e10*rscale}
Ns5s3n s3n t5 x5s3n vss nmos_lvt nfin=62 l=21n   $ load 5, as on s1p
Cl5s3n x5s3n vss {1.036f*cscale}
Rl5s3n x5s3n vss {1e10*rscale}
* load 6: 66 fins, 1.106 fF
Ns6s1p s1p t6 x6s1p vss nmos_lvt nfin=66 l=21n   $ load 6 switch: 48 x 1.067^5 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl6s1p x6s1p vss {1.106f*cscale}
Rl6s1p x6s1p vss {1e10*rscale}
Ns6s1n s1n t6 x6s1n vss nmos_lvt nfin=66 l=21n   $ load 6, as on s1p
Cl6s1n x6s1n vss {1.106f*cscale}
Rl6s1n x6s1n vss {1e10*rscale}
Ns6s3p s3p t6 x6s3p vss nmos_lvt nfin=66 l=21n   $ load 6, as on s1p
Cl6s3p x6s3p vss {1.106f*cscale}
Rl6s3p x6s3p vss {1e10*rscale}
Ns6s3n s3n t6 x6s3n vss nmos_lvt nfin=66 l=21n   $ load 6, as on s1p
Cl6s3n x6s3n vss {1.106f*cscale}
Rl6s3n x6s3n vss {1e10*rscale}
* load 7: 70 fins, 1.18 fF
Ns7s1p s1p t7 x7s1p vss nmos_lvt nfin=70 l=21n   $ load 7 switch: 48 x 1.067^6 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl7s1p x7s1p vss {1.18f*cscale}
Rl7s1p x7s1p vss {1e10*rscale}
Ns7s1n s1n t7 x7s1n vss nmos_lvt nfin=70 l=21n   $ load 7, as on s1p
Cl7s1n x7s1n vss {1.18f*cscale}
Rl7s1n x7s1n vss {1e10*rscale}
Ns7s3p s3p t7 x7s3p vss nmos_lvt nfin=70 l=21n   $ load 7, as on s1p
Cl7s3p x7s3p vss {1.18f*cscale}
Rl7s3p x7s3p vss {1e10*rscale}
Ns7s3n s3n t7 x7s3n vss nmos_lvt nfin=70 l=21n   $ load 7, as on s1p
Cl7s3n x7s3n vss {1.18f*cscale}
Rl7s3n x7s3n vss {1e10*rscale}
* load 8: 76 fins, 1.26 fF
Ns8s1p s1p t8 x8s1p vss nmos_lvt nfin=76 l=21n   $ load 8 switch: 48 x 1.067^7 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl8s1p x8s1p vss {1.26f*cscale}
Rl8s1p x8s1p vss {1e10*rscale}
Ns8s1n s1n t8 x8s1n vss nmos_lvt nfin=76 l=21n   $ load 8, as on s1p
Cl8s1n x8s1n vss {1.26f*cscale}
Rl8s1n x8s1n vss {1e10*rscale}
Ns8s3p s3p t8 x8s3p vss nmos_lvt nfin=76 l=21n   $ load 8, as on s1p
Cl8s3p x8s3p vss {1.26f*cscale}
Rl8s3p x8s3p vss {1e10*rscale}
Ns8s3n s3n t8 x8s3n vss nmos_lvt nfin=76 l=21n   $ load 8, as on s1p
Cl8s3n x8s3n vss {1.26f*cscale}
Rl8s3n x8s3n vss {1e10*rscale}
* load 9: 80 fins, 1.344 fF
Ns9s1p s1p t9 x9s1p vss nmos_lvt nfin=80 l=21n   $ load 9 switch: 48 x 1.067^8 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl9s1p x9s1p vss {1.344f*cscale}
Rl9s1p x9s1p vss {1e10*rscale}
Ns9s1n s1n t9 x9s1n vss nmos_lvt nfin=80 l=21n   $ load 9, as on s1p
Cl9s1n x9s1n vss {1.344f*cscale}
Rl9s1n x9s1n vss {1e10*rscale}
Ns9s3p s3p t9 x9s3p vss nmos_lvt nfin=80 l=21n   $ load 9, as on s1p
Cl9s3p x9s3p vss {1.344f*cscale}
Rl9s3p x9s3p vss {1e10*rscale}
Ns9s3n s3n t9 x9s3n vss nmos_lvt nfin=80 l=21n   $ load 9, as on s1p
Cl9s3n x9s3n vss {1.344f*cscale}
Rl9s3n x9s3n vss {1e10*rscale}
* load 10: 86 fins, 1.434 fF
Ns10s1p s1p t10 x10s1p vss nmos_lvt nfin=86 l=21n   $ load 10 switch: 48 x 1.067^9 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl10s1p x10s1p vss {1.434f*cscale}
Rl10s1p x10s1p vss {1e10*rscale}
Ns10s1n s1n t10 x10s1n vss nmos_lvt nfin=86 l=21n   $ load 10, as on s1p
Cl10s1n x10s1n vss {1.434f*cscale}
Rl10s1n x10s1n vss {1e10*rscale}
Ns10s3p s3p t10 x10s3p vss nmos_lvt nfin=86 l=21n   $ load 10, as on s1p
Cl10s3p x10s3p vss {1.434f*cscale}
Rl10s3p x10s3p vss {1e10*rscale}
Ns10s3n s3n t10 x10s3n vss nmos_lvt nfin=86 l=21n   $ load 10, as on s1p
Cl10s3n x10s3n vss {1.434f*cscale}
Rl10s3n x10s3n vss {1e10*rscale}
* load 11: 92 fins, 1.53 fF
Ns11s1p s1p t11 x11s1p vss nmos_lvt nfin=92 l=21n   $ load 11 switch: 48 x 1.067^10 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl11s1p x11s1p vss {1.53f*cscale}
Rl11s1p x11s1p vss {1e10*rscale}
Ns11s1n s1n t11 x11s1n vss nmos_lvt nfin=92 l=21n   $ load 11, as on s1p
Cl11s1n x11s1n vss {1.53f*cscale}
Rl11s1n x11s1n vss {1e10*rscale}
Ns11s3p s3p t11 x11s3p vss nmos_lvt nfin=92 l=21n   $ load 11, as on s1p
Cl11s3p x11s3p vss {1.53f*cscale}
Rl11s3p x11s3p vss {1e10*rscale}
Ns11s3n s3n t11 x11s3n vss nmos_lvt nfin=92 l=21n   $ load 11, as on s1p
Cl11s3n x11s3n vss {1.53f*cscale}
Rl11s3n x11s3n vss {1e10*rscale}
* load 12: 98 fins, 1.632 fF
Ns12s1p s1p t12 x12s1p vss nmos_lvt nfin=98 l=21n   $ load 12 switch: 48 x 1.067^11 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl12s1p x12s1p vss {1.632f*cscale}
Rl12s1p x12s1p vss {1e10*rscale}
Ns12s1n s1n t12 x12s1n vss nmos_lvt nfin=98 l=21n   $ load 12, as on s1p
Cl12s1n x12s1n vss {1.632f*cscale}
Rl12s1n x12s1n vss {1e10*rscale}
Ns12s3p s3p t12 x12s3p vss nmos_lvt nfin=98 l=21n   $ load 12, as on s1p
Cl12s3p x12s3p vss {1.632f*cscale}
Rl12s3p x12s3p vss {1e10*rscale}
Ns12s3n s3n t12 x12s3n vss nmos_lvt nfin=98 l=21n   $ load 12, as on s1p
Cl12s3n x12s3n vss {1.632f*cscale}
Rl12s3n x12s3n vss {1e10*rscale}
* load 13: 104 fins, 1.742 fF
Ns13s1p s1p t13 x13s1p vss nmos_lvt nfin=104 l=21n   $ load 13 switch: 48 x 1.067^12 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl13s1p x13s1p vss {1.742f*cscale}
Rl13s1p x13s1p vss {1e10*rscale}
Ns13s1n s1n t13 x13s1n vss nmos_lvt nfin=104 l=21n   $ load 13, as on s1p
Cl13s1n x13s1n vss {1.742f*cscale}
Rl13s1n x13s1n vss {1e10*rscale}
Ns13s3p s3p t13 x13s3p vss nmos_lvt nfin=104 l=21n   $ load 13, as on s1p
Cl13s3p x13s3p vss {1.742f*cscale}
Rl13s3p x13s3p vss {1e10*rscale}
Ns13s3n s3n t13 x13s3n vss nmos_lvt nfin=104 l=21n   $ load 13, as on s1p
Cl13s3n x13s3n vss {1.742f*cscale}
Rl13s3n x13s3n vss {1e10*rscale}
* load 14: 112 fins, 1.858 fF
Ns14s1p s1p t14 x14s1p vss nmos_lvt nfin=112 l=21n   $ load 14 switch: 48 x 1.067^13 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl14s1p x14s1p vss {1.858f*cscale}
Rl14s1p x14s1p vss {1e10*rscale}
Ns14s1n s1n t14 x14s1n vss nmos_lvt nfin=112 l=21n   $ load 14, as on s1p
Cl14s1n x14s1n vss {1.858f*cscale}
Rl14s1n x14s1n vss {1e10*rscale}
Ns14s3p s3p t14 x14s3p vss nmos_lvt nfin=112 l=21n   $ load 14, as on s1p
Cl14s3p x14s3p vss {1.858f*cscale}
Rl14s3p x14s3p vss {1e10*rscale}
Ns14s3n s3n t14 x14s3n vss nmos_lvt nfin=112 l=21n   $ load 14, as on s1p
Cl14s3n x14s3n vss {1.858f*cscale}
Rl14s3n x14s3n vss {1e10*rscale}
* load 15: 118 fins, 1.984 fF (largest: the step from band 1 to band 0)
Ns15s1p s1p t15 x15s1p vss nmos_lvt nfin=118 l=21n   $ load 15 switch: 48 x 1.067^14 fins, in proportion to its capacitor (same RC, same share of channel capacitance)
Cl15s1p x15s1p vss {1.984f*cscale}
Rl15s1p x15s1p vss {1e10*rscale}
Ns15s1n s1n t15 x15s1n vss nmos_lvt nfin=118 l=21n   $ load 15, as on s1p
Cl15s1n x15s1n vss {1.984f*cscale}
Rl15s1n x15s1n vss {1e10*rscale}
Ns15s3p s3p t15 x15s3p vss nmos_lvt nfin=118 l=21n   $ load 15, as on s1p
Cl15s3p x15s3p vss {1.984f*cscale}
Rl15s3p x15s3p vss {1e10*rscale}
Ns15s3n s3n t15 x15s3n vss nmos_lvt nfin=118 l=21n   $ load 15, as on s1p
Cl15s3n x15s3n vss {1.984f*cscale}
Rl15s3n x15s3n vss {1e10*rscale}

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
C19 x1s3p vss {cw_ring}
C20 x1s3n vss {cw_ring}
C23 x2s1p vss {cw_ring}
C24 x2s1n vss {cw_ring}
C27 x2s3p vss {cw_ring}
C28 x2s3n vss {cw_ring}
C31 x3s1p vss {cw_ring}
C32 x3s1n vss {cw_ring}
C35 x3s3p vss {cw_ring}
C36 x3s3n vss {cw_ring}
C39 x4s1p vss {cw_ring}
C40 x4s1n vss {cw_ring}
C43 x4s3p vss {cw_ring}
C44 x4s3n vss {cw_ring}
C47 x5s1p vss {cw_ring}
C48 x5s1n vss {cw_ring}
C51 x5s3p vss {cw_ring}
C52 x5s3n vss {cw_ring}
C55 x6s1p vss {cw_ring}
C56 x6s1n vss {cw_ring}
C59 x6s3p vss {cw_ring}
C60 x6s3n vss {cw_ring}
C63 x7s1p vss {cw_ring}
C64 x7s1n vss {cw_ring}
C67 x7s3p vss {cw_ring}
C68 x7s3n vss {cw_ring}
C71 x8s1p vss {cw_ring}
C72 x8s1n vss {cw_ring}
C75 x8s3p vss {cw_ring}
C76 x8s3n vss {cw_ring}
C79 x9s1p vss {cw_ring}
C80 x9s1n vss {cw_ring}
C83 x9s3p vss {cw_ring}
C84 x9s3n vss {cw_ring}
C87 x10s1p vss {cw_ring}
C88 x10s1n vss {cw_ring}
C91 x10s3p vss {cw_ring}
C92 x10s3n vss {cw_ring}
C95 x11s1p vss {cw_ring}
C96 x11s1n vss {cw_ring}
C99 x11s3p vss {cw_ring}
C100 x11s3n vss {cw_ring}
C103 x12s1p vss {cw_ring}
C104 x12s1n vss {cw_ring}
C107 x12s3p vss {cw_ring}
C108 x12s3n vss {cw_ring}
C111 x13s1p vss {cw_ring}
C112 x13s1n vss {cw_ring}
C115 x13s3p vss {cw_ring}
C116 x13s3n vss {cw_ring}
C119 x14s1p vss {cw_ring}
C120 x14s1n vss {cw_ring}
C123 x14s3p vss {cw_ring}
C124 x14s3n vss {cw_ring}
C127 x15s1p vss {cw_ring}
C128 x15s1n vss {cw_ring}
C131 x15s3p vss {cw_ring}
C132 x15s3n vss {cw_ring}
.ends ring
