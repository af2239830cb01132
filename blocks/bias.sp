* Sasra bias cell: self-biased current reference (beta multiplier) with start-up.
* NN2 (8 x NN1) with RB in its source: I*RB = Vgs(NN1) - Vgs(NN2) sets I = 10 uA at typical (I ~ V/R, so
* the DAC's law, a current times an ideal resistor, follows the ratio of resistors over rscale).
* ibdac: 10 uA sourced from vdd into the DAC's diode-connected NMOS. vfix: gate voltage of the ring's fixed
* starving share, a diode-connected NMOS fed 10 uA (about 0.45 V at typical), a mirror for the ring's device.
.subckt bias vdd vss ibdac vfix
NP2 vbp vbp vdd vdd pmos_lvt nfin=4 l=84n    $ PMOS mirror diode; 84 nm for matching and output resistance
NP1 vbn vbp vdd vdd pmos_lvt nfin=4 l=84n    $ mirror into the NMOS diode branch
NN1 vbn vbn vss vss nmos_lvt nfin=2 l=84n    $ 1x NMOS diode of the multiplier
NN2 vbp vbn nr vss nmos_lvt nfin=16 l=84n    $ 8x NMOS with RB: the Vgs difference across RB sets the current
RB nr vss {12e3*rscale}                       $ 12 k: 10 uA at typical
NP3 ibdac vbp vdd vdd pmos_lvt nfin=4 l=84n  $ output: 10 uA into the DAC
NP4 vfix vbp vdd vdd pmos_lvt nfin=4 l=84n   $ 10 uA into the vfix diode
NNF vfix vfix vss vss nmos_lvt nfin=1 l=42n  $ vfix diode: 1 fin at 10 uA gives ~0.45 V at typical
CF vfix vss {100e-15*cscale}                  $ holds vfix against the ring's gate kicks
RS vdd s {500e3*rscale}                       $ start-up: pulls s high (1.4 uA) while the core is off
NS2 s vbn vss vss nmos_lvt nfin=2 l=21n      $ start-up: pulls s low once the core runs (vbn ~ 0.35 V)
NS1 vbp s vss vss nmos_lvt nfin=1 l=21n      $ start-up: pulls vbp low (turns the PMOS on) while s is high
C1 vbp vss {cw_bias}
C2 vbn vss {cw_bias}
C3 nr vss {cw_bias}
C4 s vss {cw_bias}
.ends bias
