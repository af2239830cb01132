* Sasra wire-load parameters
* Notes: Sasra block interfaces, The MDLL's wiring and the wire loads.
.param cwire=0.15f
.param cw_refbuf={cwire} cw_bbpd={cwire} cw_ring={cwire} cw_rmux={cwire}
.param cw_divider={cwire} cw_dac={cwire} cw_bias={cwire} cw_outbuf={cwire} cw_mdll={cwire}
