* refbuf: the reference buffer (Sasra architecture, section Blocks; review DR-3).
* xin, a 250 MHz sine of 0.3 V peak from an ideal source, is AC-coupled into a self-biased inverter
* (resistive feedback holds it at its own trip point, as the reference buffer of the thesis "Reference
* Buffer, CML Driver and Multiplying Delay Locked Loop (MDLL)", section 2.1). A second inverter of the same
* PMOS:NMOS ratio (same trip point) and two more square it to a 50 % clock m, in phase with xin.
* A phase splitter makes the complementary pair sa (= m) and sb (= not m), pulled together by a weak
* cross-coupled pair. Two identical copies of one starved ring stage take that pair: copy A gives rp rn for
* the mux, copy B gives dp for the detector (its complement dn carries a copy of the mux's rn load), so rp
* and dp are the same edge through the same stage and the same load. Each copy's outputs carry what the
* ring's op and on carry in the loop besides the mux (the divider's input copies, the outbuf on op) and
* band 8's loads, so that rp's edge is the edge the mux sees on fp at mid-band (refbuf bench: 20-80 % rise
* within 7 % of the ring's op at typical). The replica's starving gates sit
* at vbias, an internal resistive divider near the ring's mid-band point (0.45 V at 0.7 V), whose ratio
* does not move with rscale. clk has its own buffer from m, so the logic's load is off the matched taps.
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
Np4 m o3 vdd vdd pmos_lvt nfin=8 l=21n           $ drives the splitter and the clk buffer
Nn4 m o3 vss vss nmos_lvt nfin=7 l=21n           $ PMOS one fin wider for equal rise and fall
* ---- phase splitter: sa = m through two inverters, sb = not m through a pass gate and one inverter
Np5 ma m vdd vdd pmos_lvt nfin=7 l=21n           $ path a, first inverter: its delay matches the pass gate of path b
Nn5 ma m vss vss nmos_lvt nfin=6 l=21n           $ as the PMOS
Np6 sa ma vdd vdd pmos_lvt nfin=24 l=21n         $ path a driver: two replica stages' inputs (80 fins at 42 nm), with a ring-like edge
Nn6 sa ma vss vss nmos_lvt nfin=20 l=21n          $ as the PMOS
Ntgn mb vdd m vss nmos_lvt nfin=6 l=21n          $ path b pass gate, always on: the delay of one inverter, no inversion
Ntgp mb vss m vdd pmos_lvt nfin=6 l=21n          $ as the NMOS
Np7 sb mb vdd vdd pmos_lvt nfin=24 l=21n          $ path b driver, as path a's
Nn7 sb mb vss vss nmos_lvt nfin=20 l=21n          $ as the PMOS
Nxa sb sa vdd vdd pmos_lvt nfin=2 l=21n          $ weak cross-coupled pair: pulls sa and sb into complementary timing
Nxb sb sa vss vss nmos_lvt nfin=2 l=21n          $ as above
Nxc sa sb vdd vdd pmos_lvt nfin=2 l=21n          $ as above, the other way
Nxd sa sb vss vss nmos_lvt nfin=2 l=21n          $ as above

* ---- replica bias: a divider at 0.643 vdd (0.45 V at 0.7 V), the ring's mid-band vfix and vctl
Rb1 vdd vbias {56k*rscale}                       $ top of the divider; 4.5 uA in all
Rb2 vbias vss {100k*rscale}                      $ bottom; the ratio, not rscale, sets vbias
Cb vbias vss {200f*cscale}                       $ holds vbias through the replica's edges (coupling from the footers' gates)

* ---- replica stage, copy A: rp (rail a, input sb) and rn (rail b, input sa): one stage of the ring block
* (devices, sizes and lengths as its stages), its outputs loaded as the ring's last stage's op and on are
* in the loop: beside the mux's leg (the real one, on rp and rn), a copy of the divider's ring-leg input on
* each, the outbuf's first stage on rail a (as on op), and band 8's loads (loads 1..7 on, 8..15 off, each
* group as one switch and one capacitor)
NRAap rp sb vdd vdd pmos_lvt nfin=20 l=42n       $ ring stage pull-up, not starved (ring Np1p): 20 fins, 42 nm
NRAan rp sb fa1 vss nmos_lvt nfin=20 l=42n       $ ring stage pull-down (ring Nn1p)
NRAaf fa1 vbias vss vss nmos_lvt nfin=30 l=42n   $ ring stage fixed starving share (ring Nf1p), gate at the vfix level
NRAac fa1 vbias vss vss nmos_lvt nfin=20 l=42n   $ ring stage control share (ring Nc1p), gate at mid-code vctl
NRAbp rn sa vdd vdd pmos_lvt nfin=20 l=42n       $ the other rail, as rail a (ring Np1n)
NRAbn rn sa fa2 vss nmos_lvt nfin=20 l=42n       $ as rail a (ring Nn1n)
NRAbf fa2 vbias vss vss nmos_lvt nfin=30 l=42n   $ as rail a (ring Nf1n)
NRAbc fa2 vbias vss vss nmos_lvt nfin=20 l=42n   $ as rail a (ring Nc1n)
NRAx1 rn rp vdd vdd pmos_lvt nfin=10 l=42n       $ ring stage cross-coupled pair (ring Nxp1p)
NRAx2 rn rp vss vss nmos_lvt nfin=10 l=42n       $ as above (ring Nxn1p)
NRAx3 rp rn vdd vdd pmos_lvt nfin=10 l=42n       $ as above, the other way (ring Nxp1n)
NRAx4 rp rn vss vss nmos_lvt nfin=10 l=42n       $ as above (ring Nxn1n)
NRArpl1 vdd vss rarpla vdd pmos_lvt nfin=4 l=21n $ copy of the divider's ring-leg input (divider NIpfl_p1, enable held on): the ring's op drives it
NRArpl2 rarpi rp rarpla vdd pmos_lvt nfin=4 l=21n $ as above (divider NIpfl_p2)
NRArpl3 rarpi rp rarplb vss nmos_lvt nfin=4 l=21n $ as above (divider NIpfl_n2)
NRArpl4 rarplb vdd vss vss nmos_lvt nfin=4 l=21n $ as above (divider NIpfl_n1, enable held on)
NRArpo1 rarpo rp vdd vdd pmos_lvt nfin=4 l=21n   $ copy of the outbuf's first stage (outbuf Np1), which the ring's op drives
NRArpo2 rarpo rp vss vss nmos_lvt nfin=3 l=21n   $ as above (outbuf Nn1)
NRArps1 rp vdd rarpc1 vss nmos_lvt nfin=137 l=21n $ band loads 1..7 on (band 8, mid-band): their switches' fins summed
CRArp1 rarpc1 vss {4.286f*cscale}                $ band loads 1..7: their capacitors summed
NRArps2 rp vss rarpc2 vss nmos_lvt nfin=257 l=21n $ band loads 8..15 off: their switches summed (drain load)
CRArp2 rarpc2 vss {7.99f*cscale}                 $ band loads 8..15: their capacitors summed
RRArp2 rarpc2 vss {1e10*rscale}                  $ DC path for the off loads' node, as in the ring
NRArnl1 vdd vss rarnla vdd pmos_lvt nfin=4 l=21n $ copy of the divider's ring-leg input (divider NIpfl_p1, enable held on): the ring's on drives it
NRArnl2 rarni rn rarnla vdd pmos_lvt nfin=4 l=21n $ as above (divider NIpfl_p2)
NRArnl3 rarni rn rarnlb vss nmos_lvt nfin=4 l=21n $ as above (divider NIpfl_n2)
NRArnl4 rarnlb vdd vss vss nmos_lvt nfin=4 l=21n $ as above (divider NIpfl_n1, enable held on)
NRArns1 rn vdd rarnc1 vss nmos_lvt nfin=137 l=21n $ band loads 1..7 on (band 8, mid-band): their switches' fins summed
CRArn1 rarnc1 vss {4.286f*cscale}                $ band loads 1..7: their capacitors summed
NRArns2 rn vss rarnc2 vss nmos_lvt nfin=257 l=21n $ band loads 8..15 off: their switches summed (drain load)
CRArn2 rarnc2 vss {7.99f*cscale}                 $ band loads 8..15: their capacitors summed
RRArn2 rarnc2 vss {1e10*rscale}                  $ DC path for the off loads' node, as in the ring
* ---- replica stage, copy B: dp (rail a) and dn: the same devices and loads as copy A
NDAap dp sb vdd vdd pmos_lvt nfin=20 l=42n       $ as copy A
NDAan dp sb fb1 vss nmos_lvt nfin=20 l=42n       $ as copy A
NDAaf fb1 vbias vss vss nmos_lvt nfin=30 l=42n   $ as copy A
NDAac fb1 vbias vss vss nmos_lvt nfin=20 l=42n   $ as copy A
NDAbp dn sa vdd vdd pmos_lvt nfin=20 l=42n       $ as copy A
NDAbn dn sa fb2 vss nmos_lvt nfin=20 l=42n       $ as copy A
NDAbf fb2 vbias vss vss nmos_lvt nfin=30 l=42n   $ as copy A
NDAbc fb2 vbias vss vss nmos_lvt nfin=20 l=42n   $ as copy A
NDAx1 dn dp vdd vdd pmos_lvt nfin=10 l=42n       $ as copy A
NDAx2 dn dp vss vss nmos_lvt nfin=10 l=42n       $ as copy A
NDAx3 dp dn vdd vdd pmos_lvt nfin=10 l=42n       $ as copy A
NDAx4 dp dn vss vss nmos_lvt nfin=10 l=42n       $ as copy A
NDAdpl1 vdd vss dadpla vdd pmos_lvt nfin=4 l=21n $ copy of the divider's ring-leg input (divider NIpfl_p1, enable held on): the ring's op drives it
NDAdpl2 dadpi dp dadpla vdd pmos_lvt nfin=4 l=21n $ as above (divider NIpfl_p2)
NDAdpl3 dadpi dp dadplb vss nmos_lvt nfin=4 l=21n $ as above (divider NIpfl_n2)
NDAdpl4 dadplb vdd vss vss nmos_lvt nfin=4 l=21n $ as above (divider NIpfl_n1, enable held on)
NDAdpo1 dadpo dp vdd vdd pmos_lvt nfin=4 l=21n   $ copy of the outbuf's first stage (outbuf Np1), which the ring's op drives
NDAdpo2 dadpo dp vss vss nmos_lvt nfin=3 l=21n   $ as above (outbuf Nn1)
NDAdps1 dp vdd dadpc1 vss nmos_lvt nfin=137 l=21n $ as copy A
CDAdp1 dadpc1 vss {4.286f*cscale}                $ band loads 1..7: their capacitors summed
NDAdps2 dp vss dadpc2 vss nmos_lvt nfin=257 l=21n $ as copy A
CDAdp2 dadpc2 vss {7.99f*cscale}                 $ band loads 8..15: their capacitors summed
RDAdp2 dadpc2 vss {1e10*rscale}                  $ DC path for the off loads' node, as in the ring
NDAdnl1 vdd vss dadnla vdd pmos_lvt nfin=4 l=21n $ copy of the divider's ring-leg input (divider NIpfl_p1, enable held on): the ring's on drives it
NDAdnl2 dadni dn dadnla vdd pmos_lvt nfin=4 l=21n $ as above (divider NIpfl_p2)
NDAdnl3 dadni dn dadnlb vss nmos_lvt nfin=4 l=21n $ as above (divider NIpfl_n2)
NDAdnl4 dadnlb vdd vss vss nmos_lvt nfin=4 l=21n $ as above (divider NIpfl_n1, enable held on)
NDAdns1 dn vdd dadnc1 vss nmos_lvt nfin=137 l=21n $ as copy A
CDAdn1 dadnc1 vss {4.286f*cscale}                $ band loads 1..7: their capacitors summed
NDAdns2 dn vss dadnc2 vss nmos_lvt nfin=257 l=21n $ as copy A
CDAdn2 dadnc2 vss {7.99f*cscale}                 $ band loads 8..15: their capacitors summed
RDAdn2 dadnc2 vss {1e10*rscale}                  $ DC path for the off loads' node, as in the ring
* ---- dn's load: a copy of the mux's reference leg on rail n (rmux block: devices Nrn_p1, _p2, _n2, _n1),
* enabled, into a local node, so that dn loads copy B as rn loads copy A
NLp1 vdd vss dla vdd pmos_lvt nfin=4 l=21n       $ copy of the mux leg's enable PMOS, held on
NLp2 dlx dn dla vdd pmos_lvt nfin=4 l=21n        $ copy of the mux leg's input PMOS
NLn2 dlx dn dlb vss nmos_lvt nfin=4 l=21n        $ copy of the mux leg's input NMOS
NLn1 dlb vdd vss vss nmos_lvt nfin=4 l=21n       $ copy of the mux leg's enable NMOS, held on
NLq1 vdd vdd dlc vdd pmos_lvt nfin=4 l=21n       $ the mux's ring leg on the same node, disabled: enable PMOS off
NLq2 dlx vss dlc vdd pmos_lvt nfin=4 l=21n       $ its input PMOS, input held low
NLq3 dlx vss dld vss nmos_lvt nfin=4 l=21n       $ its input NMOS, input held low: x sees the mux's drain load
NLq4 dld vss vss vss nmos_lvt nfin=4 l=21n       $ its enable NMOS, off
NLo1 dlo dlx vdd vdd pmos_lvt nfin=4 l=21n       $ the mux rail's output inverter, so x swings into the same load
NLo2 dlo dlx vss vss nmos_lvt nfin=4 l=21n       $ as the PMOS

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
C11 fa1 vss {cw_refbuf}
C12 fa2 vss {cw_refbuf}
C13 fb1 vss {cw_refbuf}
C14 fb2 vss {cw_refbuf}
C15 dn vss {cw_refbuf}
C16 dla vss {cw_refbuf}
C17 dlb vss {cw_refbuf}
C18 dlc vss {cw_refbuf}
C19 dlx vss {cw_refbuf}
C20 dlo vss {cw_refbuf}
C21 c1 vss {cw_refbuf}
C22 dld vss {cw_refbuf}
C23 rarpi vss {cw_refbuf}
C24 rarpc1 vss {cw_refbuf}
C25 rarpc2 vss {cw_refbuf}
C26 rarni vss {cw_refbuf}
C27 rarnc1 vss {cw_refbuf}
C28 rarnc2 vss {cw_refbuf}
C29 dadpi vss {cw_refbuf}
C30 dadpc1 vss {cw_refbuf}
C31 dadpc2 vss {cw_refbuf}
C32 dadni vss {cw_refbuf}
C33 dadnc1 vss {cw_refbuf}
C34 dadnc2 vss {cw_refbuf}
C35 rarpla vss {cw_refbuf}
C36 rarplb vss {cw_refbuf}
C37 rarpo vss {cw_refbuf}
C38 rarnla vss {cw_refbuf}
C39 rarnlb vss {cw_refbuf}
C40 dadpla vss {cw_refbuf}
C41 dadplb vss {cw_refbuf}
C42 dadpo vss {cw_refbuf}
C43 dadnla vss {cw_refbuf}
C44 dadnlb vss {cw_refbuf}
.ends refbuf
