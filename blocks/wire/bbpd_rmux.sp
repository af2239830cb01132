* Sasra wire loads, variant bbpd_rmux (the wire-load study): the detector's and the realignment mux's local nets
* alone at 0.30 fF, every other net at 0.15 fF. The detector's copies of the divider's fb path carry cw_bbpd while
* the divider's own nets carry cw_divider, so this variant unbalances those two paths on purpose.
* Included after blocks/params.sp by `signoff run signoff/sasra.toml -D wire=bbpd_rmux`.
.param cwire=0.15f
.param cw_refbuf=0.15f cw_bbpd=0.30f cw_ring=0.15f cw_rmux=0.30f
.param cw_divider=0.15f cw_dac=0.15f cw_bias=0.15f cw_outbuf=0.15f cw_mdll=0.15f
