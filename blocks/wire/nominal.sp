* Sasra wire loads, variant nominal: every local net 0.15 fF (the specification's figure), as blocks/params.sp
* sets them. The sign-off includes this file after params.sp when [vars] wire = "nominal" (the default run).
.param cwire=0.15f
.param cw_refbuf=0.15f cw_bbpd=0.15f cw_ring=0.15f cw_rmux=0.15f
.param cw_divider=0.15f cw_dac=0.15f cw_bias=0.15f cw_outbuf=0.15f cw_mdll=0.15f
