* Sasra reference buffer
* Notes: Sasra block interfaces, Reference buffer.
.subckt refbuf vdd vss xin rp rn dp clk

* ---- AC coupling and self-biased first inverter
Cc xin g1 {500f*cscale}                          $ coupling: 1.3 kOhm at 250 MHz against R/(1+A) near 30 kOhm, under 3 % of the swing lost
Rf g1 o1 {200k*rscale}                           $ self-bias: holds g1 at the inverter's trip point; high-pass corner near 10 MHz
Np1 o1 g1 vdd vdd pmos_lvt nfin=4 l=42n          $ first inverter: twice minimum length for gain and flicker; 4 fins for a low noise floor
Nn1 o1 g1 vss vss nmos_lvt nfin=3 l=42n          $ 4:3 P:N puts the trip point near vdd/2, centred in the sine's swing
* ---- second inverter: the same ratio and length, so its trip point is the first's bias and the duty stays 50 %
Np2 o2 o1 vdd vdd pmos_lvt nfin=4 l=42n          $ as the first: o1 swings about the first's trip point, which is this one's
Nn2 o2 o1 vss vss nmos_lvt nfin=3 l=42n          $ as the first
* ---- squaring inverters
Np3 o3 o2 vdd vdd pmos_lvt nfin=3 l=21n          $ sharpens the edge; minimum length from here on: the signal is logic
Nn3 o3 o2 vss vss nmos_lvt nfin=3 l=21n          $ as the PMOS
Np4 m o3 vdd vdd pmos_lvt nfin=4 l=21n           $ drives the splitter's first inverter and pass gate and the clk buffer
Nn4 m o3 vss vss nmos_lvt nfin=3 l=21n           $ PMOS one fin wider for equal rise and fall
* ---- phase splitter: sa = m through two inverters, sb = not m through a pass gate and one inverter
Np5 ma m vdd vdd pmos_lvt nfin=2 l=21n           $ path a, first inverter: its delay matches the pass gate of path b
Nn5 ma m vss vss nmos_lvt nfin=2 l=21n           $ as the PMOS
Ntgn mb vdd m vss nmos_lvt nfin=2 l=21n          $ path b pass gate, always on: the delay of one inverter, no inversion
Ntgp mb vss m vdd pmos_lvt nfin=2 l=21n          $ as the NMOS
Np6 sa ma vdd vdd pmos_lvt nfin=8 l=21n          $ path a driver into the replica's rail b input (28/28 fins): sa rises in 19 ps (ring's s3: 28), 20-80 % at tt (refbuf bench, signoff sim at tt, 2026-12-22, commit 0a81dfd)
Nn6 sa ma vss vss nmos_lvt nfin=3 l=21n          $ weaker than the PMOS: sa falls in 38 ps (ring's s3, starved: 40; same run), which sets rn's rise and so rp's fall
Np7 sb mb vdd vdd pmos_lvt nfin=8 l=21n          $ path b driver into rail a, as path a's
Nn7 sb mb vss vss nmos_lvt nfin=3 l=21n          $ as path a's
Nxa sb sa vdd vdd pmos_lvt nfin=2 l=21n          $ weak cross-coupled pair: pulls sa and sb into complementary timing (at 1 fin rp's fall is 17 % slower, 15.1 against 12.9 ps at tt: copies of the refbuf bench's decks, 2026-12-22)
Nxb sb sa vss vss nmos_lvt nfin=2 l=21n          $ as above
Nxc sa sb vdd vdd pmos_lvt nfin=2 l=21n          $ as above, the other way
Nxd sa sb vss vss nmos_lvt nfin=2 l=21n          $ as above
Nsa sa vdd xsa vss nmos_lvt nfin=100 l=21n       $ band-load copy, switch held on: its channel, like the ring's switches, does not spread with cscale, so the edge tracks the ring's over the corners (an ideal 12 fF alone: rp's rise 21 % and fall 59 % slower than the ring's op at ss, against 3 and 5 % as built; copies of the refbuf bench's decks, 2026-12-22)
Csa xsa vss {2f*cscale}                          $ the copy's capacitor; with the switch and the drivers it sets the edge above
Nsb sb vdd xsb vss nmos_lvt nfin=100 l=21n       $ as on sa
Csb xsb vss {2f*cscale}                          $ as on sa

* ---- replica bias: a copy of the bias cell's vfix diode (NNF: 2 fins, 42 nm, 11 uA a fin at typical)
Rb vdd vbias {11k*rscale}                        $ 22 uA at typical: (0.7 - 0.45) V / 11 kOhm, the vfix diode's current (vbias 0.448 / 0.453 / 0.459 V at ss / tt / ff: refbuf bench, signoff sim, 2026-12-22, commit 3cad417; vfix 0.449 / 0.448 / 0.442: ring and model benches, CI's run of 8af5abd)
Nbd vbias vbias vss vss nmos_lvt nfin=2 l=42n    $ the vfix diode's device and current density: its threshold moves as vfix's does
Cb vbias vss {100f*cscale}                       $ as the bias cell's CF: holds vbias against the feet's gate kicks

* ---- replica: the ring's last stage (ring block, stage 4), rail a gives rp, rail b gives rn
Nap rp sb vdd vdd pmos_lvt nfin=28 l=21n         $ pull-up, not starved (ring Np4n): 28 fins, 21 nm
Nan rp sb fta vss nmos_lvt nfin=28 l=21n          $ pull-down (ring Nn4n)
Naf fta vbias vss vss nmos_lvt nfin=28 l=42n      $ the foot (ring Nf4n and Nc4n, 20 + 8 fins): one device, both shares' gates at one level
Nbp rn sa vdd vdd pmos_lvt nfin=28 l=21n         $ the other rail, as rail a (ring Np4p)
Nbn rn sa ftb vss nmos_lvt nfin=28 l=21n          $ as rail a (ring Nn4p)
Nbf ftb vbias vss vss nmos_lvt nfin=28 l=42n      $ as rail a (ring Nf4p and Nc4p)
Nx1 rn rp vdd vdd pmos_lvt nfin=14 l=21n         $ cross-coupled pair, 14 fins (ring Nxp4n)
Nx2 rn rp vss vss nmos_lvt nfin=14 l=21n         $ as above (ring Nxn4n)
Nx3 rp rn vdd vdd pmos_lvt nfin=14 l=21n         $ as above, the other way (ring Nxp4p)
Nx4 rp rn vss vss nmos_lvt nfin=14 l=21n         $ as above (ring Nxn4p)
* ---- what the ring's op carries besides the mux's ring leg and the divider's rail copy (dp carries the
* detector's rail copy in their place)
Rdp rp dp {1*rscale}                             $ the detector's tap: a short (1 Ohm against a few fF: femtoseconds)
Nlh1 rph rp vdd vdd pmos_lvt nfin=2 l=21n        $ copy of the mux's hand-back gate input on fp (rmux Nha_pb), as an inverter
Nlh2 rph rp vss vss nmos_lvt nfin=2 l=21n        $ as above (rmux Nha_nb)
Nlo1 rpo rp vdd vdd pmos_lvt nfin=4 l=21n        $ copy of the outbuf's first stage (outbuf Np1), which the ring's op drives
Nlo2 rpo rp vss vss nmos_lvt nfin=3 l=21n        $ as above (outbuf Nn1)
* ---- what the ring's on carries besides the mux's ring leg (the mux's reference leg stands for it)
Nmh1 rnh rn vdd vdd pmos_lvt nfin=2 l=21n        $ copy of the mux's hand-back dummy on fn (rmux Nhd_pb), as an inverter
Nmh2 rnh rn vss vss nmos_lvt nfin=2 l=21n        $ as above (rmux Nhd_nb)
Nmc1 rnc rn vdd vdd pmos_lvt nfin=3 l=21n        $ copy of the divider's clock inverter on ckn (divider Nck_p)
Nmc2 rnc rn vss vss nmos_lvt nfin=3 l=21n        $ as above (divider Nck_n)
Nmw rnc rn vss vss nmos_lvt nfin=3 l=21n         $ copy of the divider's window gate on ckn (divider Nwx_n1): its gate load; drain on rnc, which always has a path

* ---- logic clock: its own two inverters from m
Np8 c1 m vdd vdd pmos_lvt nfin=2 l=21n           $ small: the splitter keeps m's load
Nn8 c1 m vss vss nmos_lvt nfin=2 l=21n           $ as the PMOS
Np9 clk c1 vdd vdd pmos_lvt nfin=6 l=21n         $ drives the logic's clock pin and wire (up to 5 fF)
Nn9 clk c1 vss vss nmos_lvt nfin=5 l=21n         $ as the PMOS

* ---- wire load of the local nets
C1 g1 vss {cw_refbuf}
C2 o1 vss {cw_refbuf}
C3 o2 vss {cw_refbuf}
C4 o3 vss {cw_refbuf}
C5 m vss {cw_refbuf}
C6 ma vss {cw_refbuf}
C7 mb vss {cw_refbuf}
C8 sa vss {cw_refbuf}
C9 sb vss {cw_refbuf}
C10 vbias vss {cw_refbuf}
C11 fta vss {cw_refbuf}
C12 ftb vss {cw_refbuf}
C13 xsa vss {cw_refbuf}
C14 xsb vss {cw_refbuf}
C15 rph vss {cw_refbuf}
C16 rpo vss {cw_refbuf}
C17 rnh vss {cw_refbuf}
C18 rnc vss {cw_refbuf}
C19 c1 vss {cw_refbuf}
.ends refbuf
