* Sasra wire loads, variant double
* Notes: Sasra block interfaces, The MDLL's wiring and the wire loads.
.param cwire=0.30f
.param cw_refbuf=0.30f cw_bbpd=0.30f cw_ring=0.30f cw_rmux=0.30f
.param cw_divider=0.30f cw_dac=0.30f cw_bias=0.30f cw_outbuf=0.30f cw_mdll=0.30f
