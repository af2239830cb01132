* Sasra realignment multiplexer
* Notes: Sasra block interfaces, Realignment multiplexer.
.subckt rmux vdd vss sel rp rn fp fn op on

* ---- select: the hand-back latch l (Sasra block interfaces, Realignment multiplexer)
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
