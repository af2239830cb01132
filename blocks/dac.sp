* Sasra DAC
* Notes: Sasra block interfaces, DAC.
.subckt dac vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 fast ibias vctl
* ---- current reference: ibias (10 uA from the bias cell) -> PMOS gate line vbp, amplifier bias vba
NDI ibias ibias vss vss nmos_lvt nfin=4 l=84n   $ input diode for the 10 uA of the bias cell; long for matching with NM1, NM3
NM1 vbp ibias vss vss nmos_lvt nfin=16 l=84n     $ 40 uA into the PMOS reference diode: 4x its gm, so vbp recovers fast from the cells' kicks
NPD vbp vbp vdd vdd pmos_lvt nfin=128 l=84n      $ reference diode: 16 unit cells' worth, sets Iu ~ 40 uA/16
NM3 vba ibias vss vss nmos_lvt nfin=4 l=84n     $ 10 uA into the amplifier's bias diode
NPBA vba vba vdd vdd pmos_lvt nfin=4 l=42n      $ amplifier bias diode, 2.5 uA/fin
CDP vbp vdd {200e-15*cscale}                    $ holds the cells' gate line against switching kicks (referred to vdd)
C1000 vbp vss {cw_dac}
C1002 vba vss {cw_dac}
* ---- offset: 31 units always on, so that code 0 gives x = 0.10 V
NUO x vbo vdd vdd pmos_lvt nfin=236 l=84n     $ ~31 x the unit source, trimmed so that code 0 lands at 0.30 V (matching does not matter here)
RBO vbp vbo {20e3*rscale}                      $ its gate is vbp through a 20 ns RC: the cells' switching kicks on vbp (< 1 ns)
CBO vbo vdd {1e-12*cscale}                     $ stay off the offset's 31 units; 1 pF keeps x's own swing (Miller) off vbo
C1001 vbo vss {cw_dac}
RL x vss {1261*rscale}                          $ load: 62 units x ~2.6 uA = 0.20 V at code 31 (set by simulation)
C1005 x vss {cw_dac}
* ---- the 31 unit cells (t_i at vdd steers cell i into x)
NU0 cd0 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: ~2.6 uA at 0.33 uA/fin; 8 fins, sigma(Vt) 5 mV: a 3-sigma cell gives DNL +0.37 (ff +0.40, ss +0.28)
NA0 cd0 t0 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x (on at t0 = vdd; x < 0.25 V); off, cd0 floats up to vdd and the source stops
C0a cd0 vss {cw_dac}
NU1 cd1 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA1 cd1 t1 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C1a cd1 vss {cw_dac}
NU2 cd2 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA2 cd2 t2 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C2a cd2 vss {cw_dac}
NU3 cd3 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA3 cd3 t3 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C3a cd3 vss {cw_dac}
NU4 cd4 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA4 cd4 t4 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C4a cd4 vss {cw_dac}
NU5 cd5 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA5 cd5 t5 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C5a cd5 vss {cw_dac}
NU6 cd6 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA6 cd6 t6 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C6a cd6 vss {cw_dac}
NU7 cd7 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA7 cd7 t7 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C7a cd7 vss {cw_dac}
NU8 cd8 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA8 cd8 t8 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C8a cd8 vss {cw_dac}
NU9 cd9 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA9 cd9 t9 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C9a cd9 vss {cw_dac}
NU10 cd10 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA10 cd10 t10 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C10a cd10 vss {cw_dac}
NU11 cd11 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA11 cd11 t11 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C11a cd11 vss {cw_dac}
NU12 cd12 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA12 cd12 t12 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C12a cd12 vss {cw_dac}
NU13 cd13 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA13 cd13 t13 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C13a cd13 vss {cw_dac}
NU14 cd14 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA14 cd14 t14 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C14a cd14 vss {cw_dac}
NU15 cd15 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA15 cd15 t15 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C15a cd15 vss {cw_dac}
NU16 cd16 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA16 cd16 t16 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C16a cd16 vss {cw_dac}
NU17 cd17 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA17 cd17 t17 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C17a cd17 vss {cw_dac}
NU18 cd18 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA18 cd18 t18 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C18a cd18 vss {cw_dac}
NU19 cd19 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA19 cd19 t19 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C19a cd19 vss {cw_dac}
NU20 cd20 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA20 cd20 t20 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C20a cd20 vss {cw_dac}
NU21 cd21 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA21 cd21 t21 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C21a cd21 vss {cw_dac}
NU22 cd22 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA22 cd22 t22 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C22a cd22 vss {cw_dac}
NU23 cd23 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA23 cd23 t23 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C23a cd23 vss {cw_dac}
NU24 cd24 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA24 cd24 t24 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C24a cd24 vss {cw_dac}
NU25 cd25 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA25 cd25 t25 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C25a cd25 vss {cw_dac}
NU26 cd26 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA26 cd26 t26 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C26a cd26 vss {cw_dac}
NU27 cd27 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA27 cd27 t27 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C27a cd27 vss {cw_dac}
NU28 cd28 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA28 cd28 t28 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C28a cd28 vss {cw_dac}
NU29 cd29 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA29 cd29 t29 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C29a cd29 vss {cw_dac}
NU30 cd30 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source
NA30 cd30 t30 x vss nmos_lvt nfin=1 l=21n       $ steering switch to x
C30a cd30 vss {cw_dac}
* ---- amplifier, non-inverting gain 3 (RA = 2 RB): PMOS pair for the 0.1..0.2 V input, NMOS common-source output
NPT tail vba vdd vdd pmos_lvt nfin=16 l=42n     $ tail 40 uA (2.5 uA/fin like NPBA)
NPA m fb tail vdd pmos_lvt nfin=8 l=42n         $ input pair, feedback side; 8 fins: sigma 7 mV across the pair, x3 at vctl (a static shift, not DNL)
NPB o1 x tail vdd pmos_lvt nfin=8 l=42n         $ input pair, signal side
NNA m m vss vss nmos_lvt nfin=8 l=42n           $ mirror load, 2.5 uA/fin like the output device (no systematic offset)
NNB o1 m vss vss nmos_lvt nfin=8 l=42n          $ mirror load
NN2 vo o1 vss vss nmos_lvt nfin=48 l=42n        $ output pull-down: with NP2 sets gm for C1 + C2 during the one-shot
NP2 vo pg vdd vdd pmos_lvt nfin=48 l=42n        $ output pull-up, 120 uA like NPBA's density; its gate also follows o1 (class AB)
RPG vba pg {1e6*rscale}                         $ DC bias of the pull-up's gate (40 ns with CPG: only fast signals pass CPG)
CPG o1 pg {40e-15*cscale}                       $ couples o1 to the pull-up's gate: both output devices push (twice gm)
RZ o1 cz {2e3*rscale}                           $ Miller zero
CC cz vo {6e-15*cscale}                         $ Miller capacitor
RA vo fb {80e3*rscale}                          $ feedback, gain 1 + RA/RB = 3
RB fb vss {40e3*rscale}
CA vo fb {5e-15*cscale}                         $ compensated divider (CA RA = CB RB): no pole from the input's capacitance
CB fb vss {10e-15*cscale}
C1006 tail vss {cw_dac}
C1007 m vss {cw_dac}
C1008 o1 vss {cw_dac}
C1009 cz vss {cw_dac}
C1010 vo vss {cw_dac}
C1011 fb vss {cw_dac}
C1020 pg vss {cw_dac}
* ---- two RC poles; vctl is the second capacitor's node
RF1 vo a {90e3*rscale}                          $ first pole with C1
CF1 a vss {200e-15*cscale}
RF2 a vctl {800e3*rscale}                       $ second pole with C2 (the ring's vctl gates add 6.2 fF at mid-code at typical, 4.9 at ss, 7.9 at ff: the loop bench's fit, CI's run of 8af5abd)
CF2 vctl vss {18e-15*cscale}
* ---- fast-settle switches across R1 and R2, closed while os = vdd
NS1N vo os a vss nmos_lvt nfin=48 l=21n         $ transmission gate across R1: ~40 ps with C1
NS1P vo osb a vdd pmos_lvt nfin=48 l=21n
* (no charge-cancelling capacitor on a: with the one-shot's slow end the gate's channel charge leaves through vo)
NS2N a os vctl vss nmos_lvt nfin=4 l=21n        $ transmission gate across R2: 4 fins (more leaks across R2 at ss and merges the poles)
NS2P a osb vctl vdd pmos_lvt nfin=4 l=21n
CJ2 os vctl {0.025e-15*cscale}                  $ cancels the net channel charge that the gate across R2 leaves on C2 at turn-off; set by simulation
* ---- one-shot: osb = NAND(fast, fast inverted and delayed by an RC); os = NOT osb
NF1P fb1 fast vdd vdd pmos_lvt nfin=1 l=21n     $ minimum inverter
NF1N fb1 fast vss vss nmos_lvt nfin=1 l=21n
RD fb1 fd {85e3*rscale}                         $ delay RC: sets the pulse (~0.95 ns at typical, 0.64 at ff, 1.42 at ss): the amplifier settles C1 first
CD fd vss {5e-15*cscale}
NGP1 osb fast vdd vdd pmos_lvt nfin=1 l=168n    $ NAND(fast, fd) -> osb; weak pull-up: slow turn-off edge
NGP2 osb fd vdd vdd pmos_lvt nfin=1 l=168n
NGN1 osb fast gn vss nmos_lvt nfin=4 l=21n
NGN2 gn fd vss vss nmos_lvt nfin=4 l=21n        $ its gate follows the RC ramp: the pulse ends slowly too
NOP os osb vdd vdd pmos_lvt nfin=4 l=21n        $ drives the switches' NMOS gates: fast turn-on
NON os osb vss vss nmos_lvt nfin=1 l=168n       $ weak pull-down: slow turn-off edge, so the channel charge leaves through vo
C1012 fb1 vss {cw_dac}
C1015 gn vss {cw_dac}
C1016 osb vss {cw_dac}
C1017 os vss {cw_dac}
C1018 a vss {cw_dac}
C1019 fd vss {cw_dac}
.ends dac
