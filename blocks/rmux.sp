* Sasra realignment multiplexer (rmux): pseudo-differential 2:1, one loop delay element.
* sel = vdd passes the reference (rp rn), sel = 0 passes the ring (fp fn); non-inverting.
*
* Each rail is a 2:1 mux of two clocked (tri-state) inverter LEGS into a shared node (xp or xn), then
* an output inverter; a small cross-coupled pair ties op and on. Every leg is the same four devices,
* written in the same order:
*   LEG(in, en, enb, x):  Np1 vdd enb a vdd pmos_lvt   (enable, at the rail)
*                         Np2 x   in  a vdd pmos_lvt   (input, at the shared node)
*                         Nn2 x   in  b vss nmos_lvt   (input, at the shared node)
*                         Nn1 b   en  vss vss nmos_lvt (enable, at the rail)
*   all nfin=4 l=21n (see the sizes beside the devices), each internal node a and b with C {cw_rmux}.
* A rail = reference leg + ring leg on x, x with C {cw_rmux}, output inverter (nfin 4/4), rail output
* loaded by one half of the cross-coupled pair (nfin 1/1) and by what the rail drives.
* Replicas: the detector's clock path copies the reference rail (reference leg enabled: en = vdd,
* enb = vss; ring leg present and disabled: en = vss, enb = vdd, its input held); the divider copies
* the ring rail the other way round. Both legs sit on x in every copy so that x carries the same load.
* The enables are buffered locally (two inverters) so that both legs switch from the same edge of sel.
.subckt rmux vdd vss sel rp rn fp fn op on

* ---- select buffer: selb = not sel, sele = sel, local so both legs see the same edge
Nsb_p selb sel  vdd vdd pmos_lvt nfin=2 l=21n   $ select inverter; sel is static through an edge, size only for its own slew
Nsb_n selb sel  vss vss nmos_lvt nfin=2 l=21n   $ as above
Nse_p sele selb vdd vdd pmos_lvt nfin=2 l=21n   $ rebuffered select, so sel and selb both come from local drivers of one size
Nse_n sele selb vss vss nmos_lvt nfin=2 l=21n   $ as above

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
.ends rmux
