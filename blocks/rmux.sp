* Sasra realignment multiplexer (rmux): pseudo-differential 2:1, one loop delay element.
* sel = vdd passes the reference (rp rn), sel = 0 passes the ring (fp fn); non-inverting.
*
* Each rail is a 2:1 mux of two clocked (tri-state) inverter LEGS into a shared node (xp or xn), then
* an output inverter; a small cross-coupled pair ties op and on. Every leg is the same four devices,
* written in the same order, all nfin=4 l=21n:
*   LEG(in, en, enb, x):  N.._p1 vdd enb a   vdd pmos_lvt   enable PMOS, at the rail
*                         N.._p2 x   in  a   vdd pmos_lvt   input PMOS, at the shared node
*                         N.._n2 x   in  b   vss nmos_lvt   input NMOS, at the shared node
*                         N.._n1 b   en  vss vss nmos_lvt   enable NMOS, at the rail
*   with C {cw_<block>} on a and b. Reference leg: in = rp (rn), en = sele, enb = selb.
*   Ring leg: in = fp (fn), en = selb, enb = sele.
* RAIL (what a replica copies): reference leg + ring leg on x, C on x, output inverter 4/4 fins.
* Replicas (interface conventions, section The detector's zero):
* - the divider's fb path copies rail p with the ring leg on (en = vdd, enb = vss, in = ring op) and
*   the reference leg off (en = vss, enb = vdd) with its input held at vss;
* - the detector's clock path copies rail p with the reference leg on (en = vdd, enb = vss, in = dp)
*   and the ring leg off (en = vss, enb = vdd) with its input held at vss.
*   Both copies drive the same load: the fb gate (NAND2 2/2 fins, the rail on the top NMOS input; the
*   other input is the window, held at vdd in the detector's copy; then an inverter 2/2 fins), plus
*   one inverter of 2/2 fins (the divider's ckb inverter; a dummy in the detector's copy).
* The enables are made locally (selb, then sele) from sel and the hand-back latch described below.
.subckt rmux vdd vss sel rp rn fp fn op on

* ---- select. sel opens the reference path; the mux hands back to the ring by itself as soon as both
*      its output op and the ring leg fp are high (both rising edges have passed: the reference's is at
*      op, the ring's at fp), through the latch l (set by op and fp, cleared while sel is low). Then a
*      reference early by e ends the pass before the ring leg's shortened high phase (T/2 - e) ends,
*      and a late one is passed until it comes; the divider's sel only has to close after the latest
*      reference it must pass. Legs: selb = not(sel and not l), sele = not selb.
Nha_pa ha op vdd vdd pmos_lvt nfin=2 l=21n       $ ha = not(op and fp): both edges passed; 2 fins, a light load on op and fp
Nha_pb ha fp vdd vdd pmos_lvt nfin=2 l=21n       $ as above
Nha_na ha op ha_m vss nmos_lvt nfin=2 l=21n      $ as above
Nha_nb ha_m fp vss vss nmos_lvt nfin=2 l=21n     $ as above
Nhd_pa hd on vdd vdd pmos_lvt nfin=2 l=21n       $ dummy of ha on on and fn: the two rails carry equal loads
Nhd_pb hd fn vdd vdd pmos_lvt nfin=2 l=21n       $ as above
Nhd_na hd on hd_m vss nmos_lvt nfin=2 l=21n      $ as above
Nhd_nb hd_m fn vss vss nmos_lvt nfin=2 l=21n     $ as above
Nhl_pa hl ha vdd vdd pmos_lvt nfin=2 l=21n       $ latch l = not(ha and lb): set when ha falls
Nhl_pb hl lb vdd vdd pmos_lvt nfin=2 l=21n       $ as above
Nhl_na hl ha hl_m vss nmos_lvt nfin=2 l=21n      $ as above
Nhl_nb hl_m lb vss vss nmos_lvt nfin=2 l=21n     $ as above
Nlb_pa lb hl vdd vdd pmos_lvt nfin=2 l=21n       $ lb = not(l and sel): clears the latch while sel is low
Nlb_pb lb sel vdd vdd pmos_lvt nfin=2 l=21n      $ as above
Nlb_na lb hl lb_m vss nmos_lvt nfin=2 l=21n      $ as above
Nlb_nb lb_m sel vss vss nmos_lvt nfin=2 l=21n    $ as above
Nsb_pa selb sel vdd vdd pmos_lvt nfin=4 l=21n    $ selb = not(sel and lb): drives four 4-fin enable gates and sele
Nsb_pb selb lb vdd vdd pmos_lvt nfin=4 l=21n     $ as above; lb's rise hands back to the ring
Nsb_na selb sel sb_m vss nmos_lvt nfin=6 l=21n   $ series pull-down (the window's opening): 6 fins for the stack of two
Nsb_nb sb_m lb vss vss nmos_lvt nfin=6 l=21n     $ as above
Nse_p sele selb vdd vdd pmos_lvt nfin=4 l=21n    $ sele = not selb, drives the other four enable gates: same size as selb's driver
Nse_n sele selb vss vss nmos_lvt nfin=4 l=21n    $ as above

* ---- rail p, reference leg (rp -> xp), enabled when sel = vdd
Nrp_p1 vdd  selb arp vdd pmos_lvt nfin=4 l=21n  $ enable PMOS at the rail; 4 fins: with the input device in series it drives x as a 2-fin inverter
Nrp_p2 xp   rp   arp vdd pmos_lvt nfin=4 l=21n  $ input PMOS at the shared node; 4 fins as its enable device, minimum length: in the loop, speed first
Nrp_n2 xp   rp   brp vss nmos_lvt nfin=4 l=21n  $ input NMOS at the shared node; matched to the PMOS pair
Nrp_n1 brp  sele vss vss nmos_lvt nfin=4 l=21n  $ enable NMOS at the rail
* ---- rail p, ring leg (fp -> xp), enabled when sel = 0: the same four devices as the reference leg
Nfp_p1 vdd  sele afp vdd pmos_lvt nfin=4 l=21n  $ enable PMOS at the rail, as the reference leg
Nfp_p2 xp   fp   afp vdd pmos_lvt nfin=4 l=21n  $ input PMOS, as the reference leg
Nfp_n2 xp   fp   bfp vss nmos_lvt nfin=4 l=21n  $ input NMOS, as the reference leg
Nfp_n1 bfp  selb vss vss nmos_lvt nfin=4 l=21n  $ enable NMOS, as the reference leg
* ---- rail p output inverter: makes the rail non-inverting and drives the ring's input pair
Nop_p op xp vdd vdd pmos_lvt nfin=4 l=21n       $ output PMOS; 4 fins drive the ring's input stage with a ring-like edge
Nop_n op xp vss vss nmos_lvt nfin=4 l=21n       $ output NMOS, as the PMOS

* ---- rail n, reference leg (rn -> xn): the same devices as rail p
Nrn_p1 vdd  selb arn vdd pmos_lvt nfin=4 l=21n  $ as rail p
Nrn_p2 xn   rn   arn vdd pmos_lvt nfin=4 l=21n  $ as rail p
Nrn_n2 xn   rn   brn vss nmos_lvt nfin=4 l=21n  $ as rail p
Nrn_n1 brn  sele vss vss nmos_lvt nfin=4 l=21n  $ as rail p
* ---- rail n, ring leg (fn -> xn)
Nfn_p1 vdd  sele afn vdd pmos_lvt nfin=4 l=21n  $ as rail p
Nfn_p2 xn   fn   afn vdd pmos_lvt nfin=4 l=21n  $ as rail p
Nfn_n2 xn   fn   bfn vss nmos_lvt nfin=4 l=21n  $ as rail p
Nfn_n1 bfn  selb vss vss nmos_lvt nfin=4 l=21n  $ as rail p
* ---- rail n output inverter
Non_p on xn vdd vdd pmos_lvt nfin=4 l=21n       $ as rail p
Non_n on xn vss vss nmos_lvt nfin=4 l=21n       $ as rail p

* ---- cross-coupled pair between op and on: keeps the rails complementary, a quarter of the output drive
Nxp_p on op vdd vdd pmos_lvt nfin=1 l=21n       $ one fin: pulls the rails apart without slowing the edge much
Nxp_n on op vss vss nmos_lvt nfin=1 l=21n       $ as above
Nxn_p op on vdd vdd pmos_lvt nfin=1 l=21n       $ as above, the other way
Nxn_n op on vss vss nmos_lvt nfin=1 l=21n       $ as above

* ---- wire load on every local net
C1  selb vss {cw_rmux}
C2  sele vss {cw_rmux}
C3  xp   vss {cw_rmux}
C4  xn   vss {cw_rmux}
C5  arp  vss {cw_rmux}
C6  brp  vss {cw_rmux}
C7  afp  vss {cw_rmux}
C8  bfp  vss {cw_rmux}
C9  arn  vss {cw_rmux}
C10 brn  vss {cw_rmux}
C11 afn  vss {cw_rmux}
C12 bfn  vss {cw_rmux}
C13 ha   vss {cw_rmux}
C14 ha_m vss {cw_rmux}
C15 hd   vss {cw_rmux}
C16 hd_m vss {cw_rmux}
C17 hl   vss {cw_rmux}
C18 hl_m vss {cw_rmux}
C19 lb   vss {cw_rmux}
C20 lb_m vss {cw_rmux}
C21 sb_m vss {cw_rmux}
.ends rmux
