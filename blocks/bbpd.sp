* Sasra bang-bang phase detector
* Notes: Sasra block interfaces, Detector.
.subckt bbpd vdd vss ck d early

* ---- copy of the divider block's fb path input (its copy of the mux's ring rail, devices NIpfl_*,
* NIprl_*, NIpo_*), the other way round: the reference leg enabled with ck on its input, the ring leg
* disabled with ck on its input too, as the mux's ring leg sees the ring's edge at the zero; the same devices,
* order and sizes as the rmux block's rail, and the copied nets' wire loads (cw_divider, cw_mdll on ckg)
Nrp_p1 vdd vss arp vdd pmos_lvt nfin=4 l=21n     $ reference leg enable PMOS, held on (rmux Nrp_p1); 4 fins as in the mux
Nrp_p2 xr ck arp vdd pmos_lvt nfin=4 l=21n       $ reference leg input PMOS at the shared node (rmux Nrp_p2); 4 fins as in the mux
Nrp_n2 xr ck brp vss nmos_lvt nfin=4 l=21n       $ reference leg input NMOS at the shared node (rmux Nrp_n2); 4 fins as in the mux
Nrp_n1 brp vdd vss vss nmos_lvt nfin=4 l=21n     $ reference leg enable NMOS, held on (rmux Nrp_n1); 4 fins as in the mux
Nfp_p1 vdd vdd afp vdd pmos_lvt nfin=4 l=21n     $ ring leg enable PMOS, held off (rmux Nfp_p1); 4 fins as in the mux
Nfp_p2 xr ck afp vdd pmos_lvt nfin=4 l=21n       $ ring leg input PMOS on ck (rmux Nfp_p2 on fp, which rises with rp at the zero): its drain and gate couple into xr as in the mux
Nfp_n2 xr ck bfp vss nmos_lvt nfin=4 l=21n       $ ring leg input NMOS on ck (rmux Nfp_n2)
Nfp_n1 bfp vss vss vss nmos_lvt nfin=4 l=21n     $ ring leg enable NMOS, held off (rmux Nfp_n1); 4 fins as in the mux
Nop_p cr xr vdd vdd pmos_lvt nfin=4 l=21n        $ rail output inverter (rmux Nop_p, divider NIpo_p), 4/4 fins
Nop_n cr xr vss vss nmos_lvt nfin=4 l=21n        $ as the PMOS (rmux Nop_n, divider NIpo_n)
Nck_p hr cr vdd vdd pmos_lvt nfin=2 l=21n        $ copy of the divider's 2/2-fin inverter on rr (Nckb_p), as cr's load; its output hr starts the latch clock and the reset
Nck_n hr cr vss vss nmos_lvt nfin=2 l=21n        $ as the PMOS (divider Nckb_n)

* ---- copy of the divider's fb gate (Ngfb_*, Nfbi_*), held open: its window input w at vdd
Ng1_p gn cr vdd vdd pmos_lvt nfin=2 l=21n        $ gate PMOS on the signal input (divider Ngfb_pa), 2 fins
Ng2_p gn vdd vdd vdd pmos_lvt nfin=2 l=21n       $ gate PMOS on the window input, held off (divider Ngfb_pb)
Ng1_n gn cr gs vss nmos_lvt nfin=2 l=21n         $ series NMOS, the signal input nearest the output (divider Ngfb_na)
Ng2_n gs vdd vss vss nmos_lvt nfin=2 l=21n       $ series NMOS, the window input at the rail, held open (divider Ngfb_nb)
Ng3_p ckg gn vdd vdd pmos_lvt nfin=2 l=21n       $ gate output inverter (divider Nfbi_p): drives the core as fb drives d
Ng3_n ckg gn vss vss nmos_lvt nfin=2 l=21n       $ as the PMOS (divider Nfbi_n)

* ---- catchers, c (set by ckg) and t (set by d): a node precharged high by the reset pulse rb, pulled low by the
* input's rising edge and then left floating low until the next reset (at most half a reference cycle after its
* input fell); a 1 Gohm bleed to vdd gives each node its level at the operating point. Both nodes wait the same
* time between the reset and the edges and leak alike, so what they lose does not move the zero (unit deck at the
* slow, hot corner: both precharged nodes 0.668 V after 1.8 ns, within 0.1 mV of each other)
Ncs1 cnb ckg vss vss nmos_lvt nfin=3 l=21n       $ set: ckg pulls cnb low; 3 fins fall in a few ps into the arbiter's gates
Ncs2 cnb rb vdd vdd pmos_lvt nfin=3 l=21n        $ reset: precharges cnb within the pulse (about 30 ps at typical), even while ckg is still falling
Nts1 tnb d vss vss nmos_lvt nfin=3 l=21n         $ the d side: the same devices as the ck side (d's load = ckg's load)
Nts2 tnb rb vdd vdd pmos_lvt nfin=3 l=21n        $ as the ck side
Rc1 cnb vdd {1e9*rscale}                         $ bleed: cnb's level at the operating point; 1 Gohm moves it under 0.2 mV in 100 ps
Rt1 tnb vdd {1e9*rscale}                         $ as Rc1

* ---- arbiter: a1 = NOR(cnb, a2), a2 = NOR(tnb, a1); the catcher that falls first raises its output, which
* holds the other output low; both outputs low while both catchers are precharged
Na1p1 a1 cnb a1s vdd pmos_lvt nfin=3 l=21n       $ NOR a1: the catcher's PMOS at the output (the late input nearest the output); 3 fins for the stack of two
Na1p2 a1s a2 vdd vdd pmos_lvt nfin=3 l=21n       $ NOR a1: the cross PMOS at the rail
Na1n1 a1 cnb vss vss nmos_lvt nfin=2 l=21n       $ NOR a1: pull-down on the catcher
Na1n2 a1 a2 vss vss nmos_lvt nfin=2 l=21n        $ NOR a1: cross pull-down, holds a1 low once a2 has won
Na2p1 a2 tnb a2s vdd pmos_lvt nfin=3 l=21n       $ NOR a2: as NOR a1
Na2p2 a2s a1 vdd vdd pmos_lvt nfin=3 l=21n       $ as NOR a1
Na2n1 a2 tnb vss vss nmos_lvt nfin=2 l=21n       $ as NOR a1
Na2n2 a2 a1 vss vss nmos_lvt nfin=2 l=21n        $ as NOR a1
Nb1p e1 a1 vdd vdd pmos_lvt nfin=2 l=21n         $ buffer twin on a1: the same as a2's buffer, so a1 and a2 carry equal loads
Nb1n e1 a1 vss vss nmos_lvt nfin=2 l=21n         $ as the PMOS
Nb2p e2 a2 vdd vdd pmos_lvt nfin=2 l=21n         $ buffer of a2 for the master latch (e2 = not a2); 2 fins charge m1 in a few ps
Nb2n e2 a2 vss vss nmos_lvt nfin=2 l=21n         $ as the PMOS
Ce1 e1 vss {0.3f*cscale}                         $ e1's load in place of the master latch that e2 drives (pass gate, m1's gates, drains and wire); it reaches a1 only through the buffer's gate-drain capacitance

* ---- latch clock and reset, from hr (not ck, after the copies): w1 = ck delayed by a slow inverter; cmb, cm;
* rb = NAND(hr, w1) is low for w1's delay after ck's falling edge (hr rises, w1 still high)
Nk1p w1 hr vdd vdd pmos_lvt nfin=1 l=42n         $ slow inverter: 1 fin, 42 nm, into Cd1, about 30 ps: the reset pulse's length and most of cm's delay
Nk1n w1 hr vss vss nmos_lvt nfin=1 l=42n         $ as the PMOS
Cd1 w1 vss {1.2f*cscale}                         $ delay capacitor of the slow inverter: sets the reset pulse (about 30 ps; cnb, tnb precharged within it) and, with the next two inverters, cm about 38 ps after ckg at typical (at 30 ps the master closed on unfinished near ties)
Nk2p cmb w1 vdd vdd pmos_lvt nfin=2 l=21n        $ cmb = not cm; 2 fins: a sharp edge into the pass gates and cm's inverter (the delay is the slow inverter's)
Nk2n cmb w1 vss vss nmos_lvt nfin=2 l=21n        $ as the PMOS
Nk3p cm cmb vdd vdd pmos_lvt nfin=2 l=21n        $ cm: the master holds and the slave opens on its rise; 2 fins drive the pass gates' gates
Nk3n cm cmb vss vss nmos_lvt nfin=2 l=21n        $ as the PMOS
Nr1p rb hr vdd vdd pmos_lvt nfin=1 l=21n         $ rb = NAND(hr, w1), the catchers' precharge, active low
Nr2p rb w1 vdd vdd pmos_lvt nfin=1 l=21n         $ as above
Nr1n rb hr rbs vss nmos_lvt nfin=2 l=21n         $ series pull-down, hr (the edge that starts the pulse) nearest the output; 2 fins for the stack of two driving 6 precharge fins
Nr2n rbs w1 vss vss nmos_lvt nfin=2 l=21n        $ series pull-down, w1 at the rail

* ---- master latch: transparent while cm is low (it then follows the arbiter, from its reset state), holds from
* cm's rise; its feedback is clocked, so the buffer charges m1 with nothing to overpower
Nma1 e2 cm m1 vdd pmos_lvt nfin=2 l=21n          $ master input pass gate, PMOS (on while cm low); 2 fins as the master's loop
Nma2 e2 cmb m1 vss nmos_lvt nfin=2 l=21n         $ master input pass gate, NMOS, as the PMOS
Nmi1 m2 m1 vdd vdd pmos_lvt nfin=2 l=21n         $ master forward inverter: drives the feedback and the delay stage; 2 fins: a near tie settles by 150 ps at ss under doubled wire loads
Nmi2 m2 m1 vss vss nmos_lvt nfin=2 l=21n         $ as the PMOS
Nmf1 m3 m2 vdd vdd pmos_lvt nfin=2 l=21n         $ master feedback inverter, 2 fins as the forward one
Nmf2 m3 m2 vss vss nmos_lvt nfin=2 l=21n         $ as the PMOS
Nmk1 m3 cmb m1 vdd pmos_lvt nfin=2 l=21n         $ master feedback pass gate, PMOS (on while cm high); 2 fins as the loop
Nmk2 m3 cm m1 vss nmos_lvt nfin=2 l=21n          $ master feedback pass gate, NMOS
* ---- delay stage between master and slave (the slave's kick cannot reach m1; no race when cm falls)
Ndl1 y1 m2 vdd vdd pmos_lvt nfin=2 l=21n         $ delay stage: one inverter; 2 fins overpower the slave's feedback
Ndl2 y1 m2 vss vss nmos_lvt nfin=2 l=21n         $ as the PMOS
* ---- slave latch: transparent while cm is high, holds from cm's fall; its output is early
Nsa1 y1 cmb s1 vdd pmos_lvt nfin=2 l=21n         $ slave pass gate, PMOS (on while cm high), 2 fins as the master's
Nsa2 y1 cm s1 vss nmos_lvt nfin=2 l=21n          $ slave pass gate, NMOS
Nsi1 early s1 vdd vdd pmos_lvt nfin=3 l=21n      $ slave forward inverter, drives early: the logic's capture flop and its wire
Nsi2 early s1 vss vss nmos_lvt nfin=3 l=21n      $ as the PMOS
Nsf1 s1 early vdd vdd pmos_lvt nfin=1 l=42n      $ slave feedback: weak by its length, holds s1 while the pass gate is off
Nsf2 s1 early vss vss nmos_lvt nfin=1 l=42n      $ as the PMOS
* polarity: e2 = not a2, m1 = m3 = not a2, m2 = a2, y1 = not a2, s1 = not a2, early = a2 (high when d came first)

* ---- wire load of the copies: the copied nets' own (divider xr_af, xr_bf, xr_ar, xr_br, xr, rr, ckb, fbb,
* gfb_m; the top level's fb), so that a wire load that moves the fb path moves ck's copy alike
C1 arp vss {cw_divider}
C2 brp vss {cw_divider}
C3 afp vss {cw_divider}
C4 bfp vss {cw_divider}
C5 xr vss {cw_divider}
C6 cr vss {cw_divider}
C7 hr vss {cw_divider}
C8 gn vss {cw_divider}
C9 gs vss {cw_divider}
C10 ckg vss {cw_mdll}
* ---- wire load of the core's local nets
C11 cnb vss {cw_bbpd}
C12 tnb vss {cw_bbpd}
C13 a1 vss {cw_bbpd}
C14 a2 vss {cw_bbpd}
C15 a1s vss {cw_bbpd}
C16 a2s vss {cw_bbpd}
C17 e1 vss {cw_bbpd}
C18 e2 vss {cw_bbpd}
C19 w1 vss {cw_bbpd}
C20 cmb vss {cw_bbpd}
C21 cm vss {cw_bbpd}
C22 rb vss {cw_bbpd}
C23 rbs vss {cw_bbpd}
C24 m1 vss {cw_bbpd}
C25 m2 vss {cw_bbpd}
C26 y1 vss {cw_bbpd}
C28 m3 vss {cw_bbpd}
C27 s1 vss {cw_bbpd}
.ends bbpd
