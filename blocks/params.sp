* Sasra wire-load parameters, read by every deck through the sign-off header (spice include).
* Every local net of a block carries C {cw_<block>}: 0.15 fF by default (the specification's figure);
* the wire-load study sets cwire, or cw_bbpd and cw_rmux alone, to 0.30 fF.
.param cwire=0.15f
.param cw_refbuf={cwire} cw_bbpd={cwire} cw_ring={cwire} cw_rmux={cwire}
.param cw_divider={cwire} cw_dac={cwire} cw_bias={cwire} cw_outbuf={cwire} cw_mdll={cwire}
