* Sasra wire loads, variant double (the wire-load study): every local net of every block and of mdll 0.30 fF,
* twice the specification's 0.15 fF, standing in for layout (nothing analog is drawn on ASAP7).
* Included after blocks/params.sp by `signoff run signoff/sasra.toml -D wire=double`.
.param cwire=0.30f
.param cw_refbuf=0.30f cw_bbpd=0.30f cw_ring=0.30f cw_rmux=0.30f
.param cw_divider=0.30f cw_dac=0.30f cw_bias=0.30f cw_outbuf=0.30f cw_mdll=0.30f
