* Sasra wire loads, variant bbpd_rmux
* Notes: Sasra block interfaces, The MDLL's wiring and the wire loads.
.param cwire=0.15f
.param cw_refbuf=0.15f cw_bbpd=0.30f cw_ring=0.15f cw_rmux=0.30f
.param cw_divider=0.15f cw_dac=0.15f cw_bias=0.15f cw_outbuf=0.15f cw_mdll=0.15f
