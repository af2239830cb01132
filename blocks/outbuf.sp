* Sasra output buffer
* Notes: Sasra block interfaces, Output buffer.
.subckt outbuf vdd vss in out
Np1 b in vdd vdd pmos_lvt nfin=4 l=21n      $ stage 1, the ring's load (4+3 fins, about 0.4 fF); one PMOS fin more puts the trip point at vdd/2 for the ring's slow edges
Nn1 b in vss vss nmos_lvt nfin=3 l=21n      $ stage 1 NMOS: as small as drives stage 2 in about 10 ps
Np2 c b vdd vdd pmos_lvt nfin=8 l=21n       $ stage 2: fan-out about 2.5 from stage 1
Nn2 c b vss vss nmos_lvt nfin=7 l=21n       $ stage 2 NMOS, 1.2:1 under the PMOS for equal edges
Np3 d c vdd vdd pmos_lvt nfin=20 l=21n      $ stage 3: fan-out about 2.5
Nn3 d c vss vss nmos_lvt nfin=17 l=21n      $ stage 3 NMOS, as above
Np4 out d vdd vdd pmos_lvt nfin=46 l=21n    $ spine driver: 19 ps edges into 30 fF at ss 0.665 V 100 C (limit 25)
Nn4 out d vss vss nmos_lvt nfin=38 l=21n    $ spine driver NMOS, 1.2:1 under the PMOS for equal edges
C1 b vss {cw_outbuf}
C2 c vss {cw_outbuf}
C3 d vss {cw_outbuf}
.ends outbuf
