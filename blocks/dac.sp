* Sasra DAC: 31 thermometer current cells into R_L, a gain-of-3 amplifier, two RC poles and a fast-settle one-shot.
* Law: x = R_L*(31 + code)*Iu, vctl = 3*x (about 0.30 V at code 0, 0.60 V at code 31, ~9.7 mV a code).
* Iu = ibias/4 with ibias ~ V/R from the bias cell; R_L and the feedback resistors are ideal too, so the law
* follows the ratio R_L/R_bias and holds over rscale. The cells feed a low node (0.1..0.2 V) so that their
* cascoded PMOS sources stay saturated at 0.665 V; the amplifier lifts it to the ring's 0.30..0.60 V.
* Poles: R1-C1 and R2-C2 in series after the amplifier (about 6.5 and 13 MHz at typical; C2 <= C1/8 keeps two
* real poles an octave apart). A rising edge at fast starts a one-shot that shorts R1 and R2 for ~0.4 ns.
.subckt dac vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 fast ibias vctl
* ---- current reference: ibias (10 uA from the bias cell) -> PMOS gate line vbp, cascode gate vcp, amplifier bias vba
NDI ibias ibias vss vss nmos_lvt nfin=4 l=84n   $ input diode for the 10 uA of the bias cell; long for matching with NM1-3
NM1 vbp ibias vss vss nmos_lvt nfin=4 l=84n     $ 1:1 copy into the PMOS reference diode
NPD vcd1 vbp vdd vdd pmos_lvt nfin=32 l=84n     $ reference diode: 4 unit cells' worth (32 fins), sets Iu = 10 uA/4
NPDK vbp vcp vcd1 vdd pmos_lvt nfin=32 l=42n    $ its cascode, same drain voltage as the cells' sources
NM2 vcp ibias vss vss nmos_lvt nfin=2 l=84n     $ 5 uA into the cascode-gate diode
NPC vcp vcp vdd vdd pmos_lvt nfin=1 l=84n       $ high-density diode: vcp ~ vdd - 0.47 V leaves ~0.2 V across the sources
NM3 vba ibias vss vss nmos_lvt nfin=4 l=84n     $ 10 uA into the amplifier's bias diode
NPBA vba vba vdd vdd pmos_lvt nfin=4 l=42n      $ amplifier bias diode, 2.5 uA/fin
C1000 vbp vss {cw_dac}
C1001 vcp vss {cw_dac}
C1002 vba vss {cw_dac}
C1003 vcd1 vss {cw_dac}
* ---- offset: 31 units always on, so that code 0 gives x = 0.10 V
NUO cso vbp vdd vdd pmos_lvt nfin=248 l=84n     $ 31 x the unit source (matching does not matter here)
NKO x vcp cso vdd pmos_lvt nfin=248 l=42n       $ its cascode
C1004 cso vss {cw_dac}
RL x vss {1290*rscale}                          $ load: 62 units x 2.5 uA x 1.29 k = 0.20 V at code 31
C1005 x vss {cw_dac}
* ---- the 31 unit cells (t_i at vdd steers cell i into x)
NU0 cs0 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK0 cd0 vcp cs0 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA0 cd0 t0 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t0 = vdd; x is below 0.25 V, NMOS conducts well)
NB0 cd0 tb0 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP0 tb0 t0 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN0 tb0 t0 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C0a cs0 vss {cw_dac}
C0b cd0 vss {cw_dac}
C0c tb0 vss {cw_dac}
NU1 cs1 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK1 cd1 vcp cs1 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA1 cd1 t1 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t1 = vdd; x is below 0.25 V, NMOS conducts well)
NB1 cd1 tb1 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP1 tb1 t1 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN1 tb1 t1 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C1a cs1 vss {cw_dac}
C1b cd1 vss {cw_dac}
C1c tb1 vss {cw_dac}
NU2 cs2 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK2 cd2 vcp cs2 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA2 cd2 t2 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t2 = vdd; x is below 0.25 V, NMOS conducts well)
NB2 cd2 tb2 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP2 tb2 t2 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN2 tb2 t2 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C2a cs2 vss {cw_dac}
C2b cd2 vss {cw_dac}
C2c tb2 vss {cw_dac}
NU3 cs3 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK3 cd3 vcp cs3 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA3 cd3 t3 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t3 = vdd; x is below 0.25 V, NMOS conducts well)
NB3 cd3 tb3 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP3 tb3 t3 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN3 tb3 t3 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C3a cs3 vss {cw_dac}
C3b cd3 vss {cw_dac}
C3c tb3 vss {cw_dac}
NU4 cs4 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK4 cd4 vcp cs4 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA4 cd4 t4 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t4 = vdd; x is below 0.25 V, NMOS conducts well)
NB4 cd4 tb4 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP4 tb4 t4 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN4 tb4 t4 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C4a cs4 vss {cw_dac}
C4b cd4 vss {cw_dac}
C4c tb4 vss {cw_dac}
NU5 cs5 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK5 cd5 vcp cs5 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA5 cd5 t5 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t5 = vdd; x is below 0.25 V, NMOS conducts well)
NB5 cd5 tb5 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP5 tb5 t5 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN5 tb5 t5 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C5a cs5 vss {cw_dac}
C5b cd5 vss {cw_dac}
C5c tb5 vss {cw_dac}
NU6 cs6 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK6 cd6 vcp cs6 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA6 cd6 t6 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t6 = vdd; x is below 0.25 V, NMOS conducts well)
NB6 cd6 tb6 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP6 tb6 t6 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN6 tb6 t6 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C6a cs6 vss {cw_dac}
C6b cd6 vss {cw_dac}
C6c tb6 vss {cw_dac}
NU7 cs7 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK7 cd7 vcp cs7 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA7 cd7 t7 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t7 = vdd; x is below 0.25 V, NMOS conducts well)
NB7 cd7 tb7 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP7 tb7 t7 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN7 tb7 t7 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C7a cs7 vss {cw_dac}
C7b cd7 vss {cw_dac}
C7c tb7 vss {cw_dac}
NU8 cs8 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK8 cd8 vcp cs8 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA8 cd8 t8 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t8 = vdd; x is below 0.25 V, NMOS conducts well)
NB8 cd8 tb8 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP8 tb8 t8 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN8 tb8 t8 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C8a cs8 vss {cw_dac}
C8b cd8 vss {cw_dac}
C8c tb8 vss {cw_dac}
NU9 cs9 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK9 cd9 vcp cs9 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA9 cd9 t9 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t9 = vdd; x is below 0.25 V, NMOS conducts well)
NB9 cd9 tb9 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP9 tb9 t9 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN9 tb9 t9 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C9a cs9 vss {cw_dac}
C9b cd9 vss {cw_dac}
C9c tb9 vss {cw_dac}
NU10 cs10 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK10 cd10 vcp cs10 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA10 cd10 t10 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t10 = vdd; x is below 0.25 V, NMOS conducts well)
NB10 cd10 tb10 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP10 tb10 t10 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN10 tb10 t10 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C10a cs10 vss {cw_dac}
C10b cd10 vss {cw_dac}
C10c tb10 vss {cw_dac}
NU11 cs11 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK11 cd11 vcp cs11 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA11 cd11 t11 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t11 = vdd; x is below 0.25 V, NMOS conducts well)
NB11 cd11 tb11 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP11 tb11 t11 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN11 tb11 t11 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C11a cs11 vss {cw_dac}
C11b cd11 vss {cw_dac}
C11c tb11 vss {cw_dac}
NU12 cs12 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK12 cd12 vcp cs12 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA12 cd12 t12 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t12 = vdd; x is below 0.25 V, NMOS conducts well)
NB12 cd12 tb12 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP12 tb12 t12 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN12 tb12 t12 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C12a cs12 vss {cw_dac}
C12b cd12 vss {cw_dac}
C12c tb12 vss {cw_dac}
NU13 cs13 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK13 cd13 vcp cs13 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA13 cd13 t13 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t13 = vdd; x is below 0.25 V, NMOS conducts well)
NB13 cd13 tb13 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP13 tb13 t13 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN13 tb13 t13 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C13a cs13 vss {cw_dac}
C13b cd13 vss {cw_dac}
C13c tb13 vss {cw_dac}
NU14 cs14 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK14 cd14 vcp cs14 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA14 cd14 t14 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t14 = vdd; x is below 0.25 V, NMOS conducts well)
NB14 cd14 tb14 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP14 tb14 t14 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN14 tb14 t14 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C14a cs14 vss {cw_dac}
C14b cd14 vss {cw_dac}
C14c tb14 vss {cw_dac}
NU15 cs15 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK15 cd15 vcp cs15 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA15 cd15 t15 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t15 = vdd; x is below 0.25 V, NMOS conducts well)
NB15 cd15 tb15 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP15 tb15 t15 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN15 tb15 t15 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C15a cs15 vss {cw_dac}
C15b cd15 vss {cw_dac}
C15c tb15 vss {cw_dac}
NU16 cs16 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK16 cd16 vcp cs16 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA16 cd16 t16 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t16 = vdd; x is below 0.25 V, NMOS conducts well)
NB16 cd16 tb16 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP16 tb16 t16 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN16 tb16 t16 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C16a cs16 vss {cw_dac}
C16b cd16 vss {cw_dac}
C16c tb16 vss {cw_dac}
NU17 cs17 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK17 cd17 vcp cs17 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA17 cd17 t17 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t17 = vdd; x is below 0.25 V, NMOS conducts well)
NB17 cd17 tb17 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP17 tb17 t17 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN17 tb17 t17 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C17a cs17 vss {cw_dac}
C17b cd17 vss {cw_dac}
C17c tb17 vss {cw_dac}
NU18 cs18 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK18 cd18 vcp cs18 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA18 cd18 t18 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t18 = vdd; x is below 0.25 V, NMOS conducts well)
NB18 cd18 tb18 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP18 tb18 t18 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN18 tb18 t18 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C18a cs18 vss {cw_dac}
C18b cd18 vss {cw_dac}
C18c tb18 vss {cw_dac}
NU19 cs19 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK19 cd19 vcp cs19 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA19 cd19 t19 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t19 = vdd; x is below 0.25 V, NMOS conducts well)
NB19 cd19 tb19 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP19 tb19 t19 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN19 tb19 t19 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C19a cs19 vss {cw_dac}
C19b cd19 vss {cw_dac}
C19c tb19 vss {cw_dac}
NU20 cs20 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK20 cd20 vcp cs20 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA20 cd20 t20 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t20 = vdd; x is below 0.25 V, NMOS conducts well)
NB20 cd20 tb20 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP20 tb20 t20 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN20 tb20 t20 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C20a cs20 vss {cw_dac}
C20b cd20 vss {cw_dac}
C20c tb20 vss {cw_dac}
NU21 cs21 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK21 cd21 vcp cs21 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA21 cd21 t21 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t21 = vdd; x is below 0.25 V, NMOS conducts well)
NB21 cd21 tb21 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP21 tb21 t21 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN21 tb21 t21 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C21a cs21 vss {cw_dac}
C21b cd21 vss {cw_dac}
C21c tb21 vss {cw_dac}
NU22 cs22 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK22 cd22 vcp cs22 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA22 cd22 t22 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t22 = vdd; x is below 0.25 V, NMOS conducts well)
NB22 cd22 tb22 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP22 tb22 t22 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN22 tb22 t22 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C22a cs22 vss {cw_dac}
C22b cd22 vss {cw_dac}
C22c tb22 vss {cw_dac}
NU23 cs23 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK23 cd23 vcp cs23 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA23 cd23 t23 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t23 = vdd; x is below 0.25 V, NMOS conducts well)
NB23 cd23 tb23 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP23 tb23 t23 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN23 tb23 t23 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C23a cs23 vss {cw_dac}
C23b cd23 vss {cw_dac}
C23c tb23 vss {cw_dac}
NU24 cs24 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK24 cd24 vcp cs24 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA24 cd24 t24 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t24 = vdd; x is below 0.25 V, NMOS conducts well)
NB24 cd24 tb24 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP24 tb24 t24 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN24 tb24 t24 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C24a cs24 vss {cw_dac}
C24b cd24 vss {cw_dac}
C24c tb24 vss {cw_dac}
NU25 cs25 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK25 cd25 vcp cs25 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA25 cd25 t25 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t25 = vdd; x is below 0.25 V, NMOS conducts well)
NB25 cd25 tb25 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP25 tb25 t25 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN25 tb25 t25 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C25a cs25 vss {cw_dac}
C25b cd25 vss {cw_dac}
C25c tb25 vss {cw_dac}
NU26 cs26 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK26 cd26 vcp cs26 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA26 cd26 t26 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t26 = vdd; x is below 0.25 V, NMOS conducts well)
NB26 cd26 tb26 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP26 tb26 t26 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN26 tb26 t26 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C26a cs26 vss {cw_dac}
C26b cd26 vss {cw_dac}
C26c tb26 vss {cw_dac}
NU27 cs27 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK27 cd27 vcp cs27 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA27 cd27 t27 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t27 = vdd; x is below 0.25 V, NMOS conducts well)
NB27 cd27 tb27 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP27 tb27 t27 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN27 tb27 t27 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C27a cs27 vss {cw_dac}
C27b cd27 vss {cw_dac}
C27c tb27 vss {cw_dac}
NU28 cs28 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK28 cd28 vcp cs28 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA28 cd28 t28 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t28 = vdd; x is below 0.25 V, NMOS conducts well)
NB28 cd28 tb28 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP28 tb28 t28 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN28 tb28 t28 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C28a cs28 vss {cw_dac}
C28b cd28 vss {cw_dac}
C28c tb28 vss {cw_dac}
NU29 cs29 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK29 cd29 vcp cs29 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA29 cd29 t29 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t29 = vdd; x is below 0.25 V, NMOS conducts well)
NB29 cd29 tb29 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP29 tb29 t29 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN29 tb29 t29 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C29a cs29 vss {cw_dac}
C29b cd29 vss {cw_dac}
C29c tb29 vss {cw_dac}
NU30 cs30 vbp vdd vdd pmos_lvt nfin=8 l=84n    $ unit source: 2.5 uA at 0.31 uA/fin; 8 fins for sigma(I) ~ 11 % (DNL 3 sigma ~ 0.33)
NK30 cd30 vcp cs30 vdd pmos_lvt nfin=8 l=42n    $ cascode: holds the source's drain near vdd - 0.2 V (supply and code rejection)
NA30 cd30 t30 x vss nmos_lvt nfin=2 l=21n       $ steering switch to the load (on at t30 = vdd; x is below 0.25 V, NMOS conducts well)
NB30 cd30 tb30 vss vss nmos_lvt nfin=2 l=21n    $ steering switch to the dump (keeps the cell's current flowing when off)
NIP30 tb30 t30 vdd vdd pmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
NIN30 tb30 t30 vss vss nmos_lvt nfin=1 l=21n    $ inverter for the dump switch, minimum
C30a cs30 vss {cw_dac}
C30b cd30 vss {cw_dac}
C30c tb30 vss {cw_dac}
* ---- amplifier, non-inverting gain 3 (RA = 2 RB): PMOS pair for the 0.1..0.2 V input, NMOS common-source output
NPT tail vba vdd vdd pmos_lvt nfin=8 l=42n        $ tail 20 uA
NPA m fb tail vdd pmos_lvt nfin=8 l=42n          $ input pair, feedback side; 8 fins for offset (3 sigma ~ 10 mV at vctl)
NPB o1 x tail vdd pmos_lvt nfin=8 l=42n          $ input pair, signal side
NNA m m vss vss nmos_lvt nfin=4 l=42n            $ mirror load, same density as the output device
NNB o1 m vss vss nmos_lvt nfin=4 l=42n           $ mirror load
NN2 vo o1 vss vss nmos_lvt nfin=32 l=42n          $ output device: 8 x NNB at 8 x the current, no systematic offset
NP2 vo vba vdd vdd pmos_lvt nfin=32 l=42n         $ output pull-up, 80 uA: drives C1 + C2 during the one-shot
RZ o1 cz {2e3*rscale}                             $ Miller zero
CC cz vo {20e-15*cscale}                              $ Miller capacitor
RA vo fb {80e3*rscale}                          $ feedback, gain 1 + RA/RB = 3
RB fb vss {40e3*rscale}
C1006 tail vss {cw_dac}
C1007 m vss {cw_dac}
C1008 o1 vss {cw_dac}
C1009 cz vss {cw_dac}
C1010 vo vss {cw_dac}
C1011 fb vss {cw_dac}
* ---- two RC poles; vctl is the second capacitor's node
RF1 vo a {58e3*rscale}                       $ first pole with C1
CF1 a vss {250e-15*cscale}
RF2 a vctl {600e3*rscale}                     $ second pole with C2 (the ring's ~2 fF gate load adds to it)
CF2 vctl vss {25e-15*cscale}
* ---- fast-settle switches across R1 and R2, closed while os = vdd
NS1N vo os a vss nmos_lvt nfin=4 l=21n           $ transmission gate across R1: carries C1's charge
NS1P vo osb a vdd pmos_lvt nfin=4 l=21n
NS2N a os vctl vss nmos_lvt nfin=1 l=21n         $ transmission gate across R2: small, C2 is small
NS2P a osb vctl vdd pmos_lvt nfin=1 l=21n
* ---- one-shot: os = fast AND NOT (fast delayed by an RC and three inverters)
NF1P fb1 fast vdd vdd pmos_lvt nfin=1 l=21n      $ minimum inverters
NF1N fb1 fast vss vss nmos_lvt nfin=1 l=21n
RD fb1 fd {60e3*rscale}                             $ delay RC, ~0.4 ns of pulse at typical
CD fd vss {5e-15*cscale}
NF2P fdb fd vdd vdd pmos_lvt nfin=1 l=21n
NF2N fdb fd vss vss nmos_lvt nfin=1 l=21n
NF3P fdd fdb vdd vdd pmos_lvt nfin=1 l=21n
NF3N fdd fdb vss vss nmos_lvt nfin=1 l=21n
NGP1 osb fast vdd vdd pmos_lvt nfin=2 l=21n      $ NAND(fast, fdd) -> osb
NGP2 osb fdd vdd vdd pmos_lvt nfin=2 l=21n
NGN1 osb fast gn vss nmos_lvt nfin=4 l=21n
NGN2 gn fdd vss vss nmos_lvt nfin=4 l=21n
NOP os osb vdd vdd pmos_lvt nfin=4 l=21n         $ drives the switches' NMOS gates
NON os osb vss vss nmos_lvt nfin=4 l=21n
C1012 fb1 vss {cw_dac}
C1013 fdb vss {cw_dac}
C1014 fdd vss {cw_dac}
C1015 gn vss {cw_dac}
C1016 osb vss {cw_dac}
C1017 os vss {cw_dac}
C1018 a vss {cw_dac}
C1019 fd vss {cw_dac}
.ends dac
