* bbpd: the bang-bang phase detector (Sasra architecture, section Blocks; review DR-2).
* ck (refbuf's dp) passes a copy of the mux's reference rail (rmux block) and a copy of the divider's fb
* gate held open, so that it reaches the detector's core as late as fb (the ring leg through the divider's
* copy of the mux's ring rail and its gate) does from the same instant at the mux's inputs.
* The core is symmetric in ck and d, so it has no setup time of its own to balance:
*   catchers  two identical set-reset latches, one set by ckg (ck after the copies), one by d; each holds
*             its rising edge until a reset pulse after ck's falling edge, so fb may fall at any time;
*   arbiter   two cross-coupled NAND gates on the catchers' outputs: the first to rise wins, whichever
*             input it is; the loser stays high. a1 high = d (the ring's Nth edge) came first = early;
*   latches   a master latch samples the arbiter about 40 ps after the ck catcher rose (the arbiter has
*             resolved by then), a one-inverter delay stage, then the slave (thesis "Reference Buffer,
*             CML Driver and Multiplying Delay Locked Loop (MDLL)", section 4.1.1: the delay between
*             master and slave removes the hysteresis); early follows the slave and holds a whole cycle.
* Every node that ckg's side drives has its twin on d's side with the same load (dummy gates where the
* ck side alone drives the reset and the latch clock).
*
* The copies follow the divider block's fb path device for device (names beside each copy), so a change
* there must be made here too. Systematic skew against the mux at the mux's inputs (bbpd bench, lean
* divider): +0.61 ps at N = 18, -0.92 ps at N = 12 (typical); -1.54 ps at N = 12, slow (0.04 ps over the
* review's 1.5 ps, listed as pending); the part that moves with N is the mux legs' response to the
* ring's edge rate, which the mux itself has too.
.subckt bbpd vdd vss ck d early

* ---- copy of the divider block's fb path input (its copy of the mux's ring rail, devices NIpfl_*,
* NIprl_*, NIpo_*), the other way round: the reference leg enabled with ck on its input, the ring leg
* disabled with its input held at vss; the same devices, order and sizes as the rmux block's rail
Nrp_p1 vdd vss arp vdd pmos_lvt nfin=4 l=21n     $ reference leg enable PMOS, held on (rmux Nrp_p1); 4 fins as in the mux
Nrp_p2 xr ck arp vdd pmos_lvt nfin=4 l=21n       $ reference leg input PMOS at the shared node (rmux Nrp_p2); 4 fins as in the mux
Nrp_n2 xr ck brp vss nmos_lvt nfin=4 l=21n       $ reference leg input NMOS at the shared node (rmux Nrp_n2); 4 fins as in the mux
Nrp_n1 brp vdd vss vss nmos_lvt nfin=4 l=21n     $ reference leg enable NMOS, held on (rmux Nrp_n1); 4 fins as in the mux
Nfp_p1 vdd vdd afp vdd pmos_lvt nfin=4 l=21n     $ ring leg enable PMOS, held off (rmux Nfp_p1); 4 fins as in the mux
Nfp_p2 xr vss afp vdd pmos_lvt nfin=4 l=21n      $ ring leg input PMOS, input held at vss (rmux Nfp_p2): its drain loads xr as in the mux
Nfp_n2 xr vss bfp vss nmos_lvt nfin=4 l=21n      $ ring leg input NMOS, input held at vss (rmux Nfp_n2)
Nfp_n1 bfp vss vss vss nmos_lvt nfin=4 l=21n     $ ring leg enable NMOS, held off (rmux Nfp_n1); 4 fins as in the mux
Nop_p cr xr vdd vdd pmos_lvt nfin=4 l=21n        $ rail output inverter (rmux Nop_p, divider NIpo_p), 4/4 fins
Nop_n cr xr vss vss nmos_lvt nfin=4 l=21n        $ as the PMOS (rmux Nop_n, divider NIpo_n)
Nck_p hr cr vdd vdd pmos_lvt nfin=2 l=21n        $ copy of the divider's 2/2-fin inverter on rr (Nckb_p), as cr's load
Nck_n hr cr vss vss nmos_lvt nfin=2 l=21n        $ as the PMOS (divider Nckb_n)

* ---- copy of the divider's fb gate (Ngfb_*, Nfbi_*), held open: its window input w at vdd
Ng1_p gn cr vdd vdd pmos_lvt nfin=2 l=21n        $ gate PMOS on the signal input (divider Ngfb_pa), 2 fins
Ng2_p gn vdd vdd vdd pmos_lvt nfin=2 l=21n       $ gate PMOS on the window input, held off (divider Ngfb_pb)
Ng1_n gn cr gs vss nmos_lvt nfin=2 l=21n         $ series NMOS, the signal input nearest the output (divider Ngfb_na)
Ng2_n gs vdd vss vss nmos_lvt nfin=2 l=21n       $ series NMOS, the window input at the rail, held open (divider Ngfb_nb)
Ng3_p ckg gn vdd vdd pmos_lvt nfin=2 l=21n       $ gate output inverter (divider Nfbi_p): drives the core as fb drives d
Ng3_n ckg gn vss vss nmos_lvt nfin=2 l=21n       $ as the PMOS (divider Nfbi_n)

* ---- catchers, c (set by ckg) and t (set by d): a node precharged high by the reset, pulled low by the
* input's rising edge, and held either way by a weak keeper; q = not (that node) rises with the input and
* holds until the next reset, so fb may fall at any time
Ncs1 cnb ckg vss vss nmos_lvt nfin=3 l=21n       $ set: the input pulls cnb low (3 fins overpower the keeper's 1-fin, 42 nm PMOS)
Ncs2 cnb rb vdd vdd pmos_lvt nfin=3 l=21n        $ reset: precharges cnb while rb is low (overpowers the keeper's NMOS)
Ncs3 qc cnb vdd vdd pmos_lvt nfin=3 l=21n        $ output inverter: qc = not cnb, drives the arbiter and the latch clock
Ncs4 qc cnb vss vss nmos_lvt nfin=3 l=21n        $ as the PMOS
Ncs5 cnb qc vdd vdd pmos_lvt nfin=1 l=42n        $ keeper: holds cnb high until set; weak by its length
Ncs6 cnb qc vss vss nmos_lvt nfin=1 l=42n        $ keeper: holds cnb low after the input falls, until reset
Nts1 tnb d vss vss nmos_lvt nfin=3 l=21n         $ the d side: the same devices as the ck side
Nts2 tnb rb vdd vdd pmos_lvt nfin=3 l=21n        $ as the ck side
Nts3 qd tnb vdd vdd pmos_lvt nfin=3 l=21n        $ as the ck side
Nts4 qd tnb vss vss nmos_lvt nfin=3 l=21n        $ as the ck side
Nts5 tnb qd vdd vdd pmos_lvt nfin=1 l=42n        $ as the ck side
Nts6 tnb qd vss vss nmos_lvt nfin=1 l=42n        $ as the ck side

* ---- arbiter: a1 = NAND(qc, a2), a2 = NAND(qd, a1); the input that rises first pulls its output low
Na1p1 a1 qc vdd vdd pmos_lvt nfin=2 l=21n        $ NAND a1, input qc
Na1p2 a1 a2 vdd vdd pmos_lvt nfin=2 l=21n        $ NAND a1, cross input
Na1n1 a1 qc a1s vss nmos_lvt nfin=3 l=21n        $ NAND a1: the input device at the output, so both NANDs see their input at the same place
Na1n2 a1s a2 vss vss nmos_lvt nfin=3 l=21n       $ NAND a1: the cross device at the rail
Na2p1 a2 qd vdd vdd pmos_lvt nfin=2 l=21n        $ NAND a2: as NAND a1
Na2p2 a2 a1 vdd vdd pmos_lvt nfin=2 l=21n        $ as NAND a1
Na2n1 a2 qd a2s vss nmos_lvt nfin=3 l=21n        $ as NAND a1
Na2n2 a2s a1 vss vss nmos_lvt nfin=3 l=21n       $ as NAND a1
Nb1p e1 a1 vdd vdd pmos_lvt nfin=2 l=21n         $ buffer of a1 for the master latch (e1 = not a1); 2 fins drive the master in a few ps
Nb1n e1 a1 vss vss nmos_lvt nfin=2 l=21n         $ as the PMOS
Nb2p e2 a2 vdd vdd pmos_lvt nfin=2 l=21n         $ dummy on a2, the twin of the a1 buffer
Nb2n e2 a2 vss vss nmos_lvt nfin=2 l=21n         $ as the PMOS
Nde1 e2 vss m1d vdd pmos_lvt nfin=1 l=21n        $ e2's load, twin of the master's open input pass gate (PMOS)
Nde2 e2 vdd m1d vss nmos_lvt nfin=1 l=21n        $ as above (NMOS)
Nde3 m2d m1d vdd vdd pmos_lvt nfin=1 l=21n       $ twin of the master's forward inverter, so e2 drives what e1 drives
Nde4 m2d m1d vss vss nmos_lvt nfin=1 l=21n       $ as the PMOS

* ---- reset pulse on ck's falling edge: r = NOR(ckg, not ckg delayed), about 60 ps long
Nrd1p k1 ckg vdd vdd pmos_lvt nfin=1 l=21n       $ delay chain input; its twin on d is Ndd1
Nrd1n k1 ckg vss vss nmos_lvt nfin=1 l=21n       $ as the PMOS
Nrd2p k2 k1 vdd vdd pmos_lvt nfin=1 l=42n        $ delay chain, long devices for a slow stage
Nrd2n k2 k1 vss vss nmos_lvt nfin=1 l=42n        $ as the PMOS
Nrd3p k3 k2 vdd vdd pmos_lvt nfin=1 l=42n        $ delay chain
Nrd3n k3 k2 vss vss nmos_lvt nfin=1 l=42n        $ as the PMOS
Nrd4p k4 k3 vdd vdd pmos_lvt nfin=1 l=42n        $ delay chain
Nrd4n k4 k3 vss vss nmos_lvt nfin=1 l=42n        $ as the PMOS
Nrd5p k5 k4 vdd vdd pmos_lvt nfin=1 l=42n        $ delay chain: k5 = not ckg, delayed
Nrd5n k5 k4 vss vss nmos_lvt nfin=1 l=42n        $ as the PMOS
Nrn1 rn1 ckg vdd vdd pmos_lvt nfin=2 l=21n       $ NOR(ckg, k5) series PMOS (ckg's load: its twin on d is Ndd2)
Nrn2 r k5 rn1 vdd pmos_lvt nfin=2 l=21n          $ NOR(ckg, k5) series PMOS
Nrn3 r ckg vss vss nmos_lvt nfin=1 l=21n         $ NOR(ckg, k5)
Nrn4 r k5 vss vss nmos_lvt nfin=1 l=21n          $ NOR(ckg, k5)
Nrb1 rb r vdd vdd pmos_lvt nfin=2 l=21n          $ rb = not r: the catchers' precharge, active low
Nrb2 rb r vss vss nmos_lvt nfin=2 l=21n          $ as the PMOS
Ndd1p z1 d vdd vdd pmos_lvt nfin=1 l=21n         $ dummy on d, twin of the delay chain's input
Ndd1n z1 d vss vss nmos_lvt nfin=1 l=21n         $ as the PMOS
Ndd2p z3 d vdd vdd pmos_lvt nfin=2 l=21n         $ dummy on d: a copy of the reset NOR with k5 held at vdd (its level at ck's rising edge)
Ndd3p z2 vdd z3 vdd pmos_lvt nfin=2 l=21n        $ the copy's series PMOS, off as Nrn2 is at ck's rising edge
Ndd2n z2 d vss vss nmos_lvt nfin=1 l=21n         $ the copy's NMOS on d, twin of Nrn3
Ndd3n z2 vdd vss vss nmos_lvt nfin=1 l=21n       $ the copy's NMOS on k5, held on: holds z2 low as r is held

* ---- latch clock: qc delayed by six inverters (about 40 ps at typical): the master samples only after the
* arbiter has resolved and its decision has reached the master's storage node, even for edges 0.1 ps apart
Nm1p w1 qc vdd vdd pmos_lvt nfin=1 l=42n         $ latch clock chain input; its twin on qd is Nqd
Nm1n w1 qc vss vss nmos_lvt nfin=1 l=42n         $ as the PMOS
Nm2p w2 w1 vdd vdd pmos_lvt nfin=1 l=42n         $ latch clock chain, 42 nm for delay
Nm2n w2 w1 vss vss nmos_lvt nfin=1 l=42n         $ as the PMOS
Nm5p w4 w2 vdd vdd pmos_lvt nfin=1 l=42n         $ latch clock chain
Nm5n w4 w2 vss vss nmos_lvt nfin=1 l=42n         $ as the PMOS
Nm6p w5 w4 vdd vdd pmos_lvt nfin=1 l=42n         $ latch clock chain
Nm6n w5 w4 vss vss nmos_lvt nfin=1 l=42n         $ as the PMOS
Nm3p cmb w5 vdd vdd pmos_lvt nfin=2 l=21n        $ cmb = not cm
Nm3n cmb w5 vss vss nmos_lvt nfin=2 l=21n        $ as the PMOS
Nm4p cm cmb vdd vdd pmos_lvt nfin=2 l=21n        $ cm: the master latches on its rising edge
Nm4n cm cmb vss vss nmos_lvt nfin=2 l=21n        $ as the PMOS
Nqdp w3 qd vdd vdd pmos_lvt nfin=1 l=42n         $ dummy on qd, twin of the latch clock chain's input
Nqdn w3 qd vss vss nmos_lvt nfin=1 l=42n         $ as the PMOS

* ---- master latch: transparent while cm is low, holds from cm's rising edge
Nma1 e1 cm m1 vdd pmos_lvt nfin=1 l=21n         $ master input pass gate, PMOS (on while cm low)
Nma2 e1 cmb m1 vss nmos_lvt nfin=1 l=21n          $ master input pass gate, NMOS
Nmi1 m2 m1 vdd vdd pmos_lvt nfin=1 l=21n         $ master forward inverter
Nmi2 m2 m1 vss vss nmos_lvt nfin=1 l=21n         $ as the PMOS
Nmf1 m3 m2 vdd vdd pmos_lvt nfin=1 l=21n         $ master feedback inverter
Nmf2 m3 m2 vss vss nmos_lvt nfin=1 l=21n         $ as the PMOS
Nmk1 m3 cmb m1 vdd pmos_lvt nfin=1 l=21n          $ master feedback pass gate, PMOS (on while cm high)
Nmk2 m3 cm m1 vss nmos_lvt nfin=1 l=21n         $ master feedback pass gate, NMOS
* ---- delay stage between master and slave (removes the hysteresis: the slave's kick cannot reach m1)
Ndl1 y1 m2 vdd vdd pmos_lvt nfin=1 l=21n         $ delay stage: one inverter, so that the slave's output is early itself
Ndl2 y1 m2 vss vss nmos_lvt nfin=1 l=21n         $ as the PMOS
* ---- slave latch: transparent while cm is high, holds from cm's falling edge; its output is early
Nsa1 y1 cmb s1 vdd pmos_lvt nfin=1 l=21n         $ slave input pass gate, PMOS (on while cm high)
Nsa2 y1 cm s1 vss nmos_lvt nfin=1 l=21n          $ slave input pass gate, NMOS
Nsi1 early s1 vdd vdd pmos_lvt nfin=3 l=21n      $ slave forward inverter, drives early: the logic's capture flop and its wire
Nsi2 early s1 vss vss nmos_lvt nfin=3 l=21n      $ as the PMOS
Nsf1 s3 early vdd vdd pmos_lvt nfin=1 l=21n      $ slave feedback inverter
Nsf2 s3 early vss vss nmos_lvt nfin=1 l=21n      $ as the PMOS
Nsk1 s3 cm s1 vdd pmos_lvt nfin=1 l=21n          $ slave feedback pass gate, PMOS (on while cm low)
Nsk2 s3 cmb s1 vss nmos_lvt nfin=1 l=21n         $ slave feedback pass gate, NMOS
* polarity: e1 = not a1, m2 = a1, y1 = not a1, s1 = not a1, early = a1 (high when d came first)

* ---- wire load of the local nets
C1 arp vss {cw_bbpd}
C2 brp vss {cw_bbpd}
C3 afp vss {cw_bbpd}
C4 bfp vss {cw_bbpd}
C5 xr vss {cw_bbpd}
C6 cr vss {cw_bbpd}
C7 hr vss {cw_bbpd}
C8 gn vss {cw_bbpd}
C9 gs vss {cw_bbpd}
C10 ckg vss {cw_bbpd}
C12 cnb vss {cw_bbpd}
C14 qc vss {cw_bbpd}
C16 tnb vss {cw_bbpd}
C18 qd vss {cw_bbpd}
C19 a1 vss {cw_bbpd}
C20 a2 vss {cw_bbpd}
C21 a1s vss {cw_bbpd}
C22 a2s vss {cw_bbpd}
C23 e1 vss {cw_bbpd}
C24 e2 vss {cw_bbpd}
C25 k1 vss {cw_bbpd}
C26 k2 vss {cw_bbpd}
C27 k3 vss {cw_bbpd}
C28 k4 vss {cw_bbpd}
C29 k5 vss {cw_bbpd}
C30 rn1 vss {cw_bbpd}
C31 r vss {cw_bbpd}
C32 z1 vss {cw_bbpd}
C33 z2 vss {cw_bbpd}
C35 w1 vss {cw_bbpd}
C36 w2 vss {cw_bbpd}
C37 cmb vss {cw_bbpd}
C38 cm vss {cw_bbpd}
C39 w3 vss {cw_bbpd}
C40 m1 vss {cw_bbpd}
C41 m2 vss {cw_bbpd}
C42 m3 vss {cw_bbpd}
C43 y1 vss {cw_bbpd}
C45 s1 vss {cw_bbpd}
C47 s3 vss {cw_bbpd}
C48 rb vss {cw_bbpd}
C49 w4 vss {cw_bbpd}
C50 w5 vss {cw_bbpd}
C51 z3 vss {cw_bbpd}
C52 m1d vss {cw_bbpd}
C53 m2d vss {cw_bbpd}
.ends bbpd
