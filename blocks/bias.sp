* Sasra bias cell
* Notes: Sasra block interfaces, Bias cell.
.subckt bias vdd vss ibdac vfix
NPC c c vdd vdd pmos_lvt nfin=4 l=84n        $ PMOS mirror diode, 2.5 uA/fin; 84 nm for matching
NPA a c vdd vdd pmos_lvt nfin=4 l=84n        $ feeds RA: I = Vgs(NN1)/RA
NPB b c vdd vdd pmos_lvt nfin=4 l=84n        $ feeds NN1 the same I
NN1 b a vss vss nmos_lvt nfin=8 l=84n        $ the reference Vgs (~0.28 V at 1.25 uA/fin, moderate inversion:
*                                              more fins flatten rscale tracking but steepen the temperature slope)
RA a vss {31e3*rscale}                        $ 31 k: 10 uA at typical
NN3 c b vss vss nmos_lvt nfin=2 l=84n        $ closes the loop: b high -> more current in NPC -> a up -> b down
CB b vss {50e-15*cscale}                      $ dominant pole of the loop (b is its high-impedance node)
NP3 ibdac c vdd vdd pmos_lvt nfin=4 l=84n    $ output: 10 uA into the DAC's diode (ibdac sits near 0.33 V)
NP4 vfix c vdd vdd pmos_lvt nfin=9 l=84n     $ 22.5 uA into the vfix diode
NNF vfix vfix vss vss nmos_lvt nfin=2 l=42n  $ vfix diode, 11 uA/fin: ~0.45 V at typical; 2 fins: sigma(Vt) 10 mV
CF vfix vss {100e-15*cscale}                  $ holds vfix against the ring's gate kicks
RS vdd s {1e6*rscale}                         $ start-up: pulls s high (0.7 uA) while the core is off
NS2 s a vss vss nmos_lvt nfin=2 l=21n        $ start-up: pulls s low once a reaches Vgs (core running)
NS1 c s vss vss nmos_lvt nfin=1 l=84n        $ start-up: pulls c low (PMOS on) while s is high; off at s ~ 10 mV
C1 a vss {cw_bias}
C2 b vss {cw_bias}
C3 c vss {cw_bias}
C4 s vss {cw_bias}
.ends bias
