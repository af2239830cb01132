* Sasra divider
* Notes: Sasra block interfaces, Divider.
.subckt divider vdd vss ckp ckn n0 n1 n2 n3 n4 rl_en sel fb cnt restart
* ---- input: copy of the mux's ring rail p (see the multiplexer's header), select held on the ring
NIpfl_p1 vdd vss xr_af vdd pmos_lvt nfin=4 l=21n         $ ring leg enable PMOS, held on (gate vss); 4 fins as in the mux
NIpfl_p2 xr ckp xr_af vdd pmos_lvt nfin=4 l=21n          $ ring leg input PMOS, at the shared node; 4 fins as in the mux
NIpfl_n2 xr ckp xr_bf vss nmos_lvt nfin=4 l=21n          $ ring leg input NMOS, at the shared node; 4 fins as in the mux
NIpfl_n1 xr_bf vdd vss vss nmos_lvt nfin=4 l=21n         $ ring leg enable NMOS, held on (gate vdd); 4 fins as in the mux
NIprl_p1 vdd vdd xr_ar vdd pmos_lvt nfin=4 l=21n         $ reference leg enable PMOS, held off (gate vdd); 4 fins as in the mux
NIprl_p2 xr vss xr_ar vdd pmos_lvt nfin=4 l=21n          $ reference leg input PMOS, input held at vss; 4 fins as in the mux
NIprl_n2 xr vss xr_br vss nmos_lvt nfin=4 l=21n          $ reference leg input NMOS, input held at vss; 4 fins as in the mux
NIprl_n1 xr_br vss vss vss nmos_lvt nfin=4 l=21n         $ reference leg enable NMOS, held off (gate vss); 4 fins as in the mux
NIpo_p rr xr vdd vdd pmos_lvt nfin=4 l=21n               $ rail output inverter, 4/4 fins as in the mux
NIpo_n rr xr vss vss nmos_lvt nfin=4 l=21n               $ as the PMOS
Nckb_p ckb rr vdd vdd pmos_lvt nfin=2 l=21n              $ 2/2 fins: rr's load that the detector's copy repeats; its output drives nothing
Nckb_n ckb rr vss vss nmos_lvt nfin=2 l=21n              $ as the PMOS
Nck_p ck ckn vdd vdd pmos_lvt nfin=3 l=21n               $ balancing load on ckn: 3/3 fins plus the window's 3-fin gate = the rail's 4/4-fin input; the counter clock
Nck_n ck ckn vss vss nmos_lvt nfin=3 l=21n               $ as the PMOS
* ---- fb gate: fb = rr and w (NAND2 2/2, rr on the top NMOS, then 2/2 inverter); the detector's copy holds w at vdd
Ngfb_pa fbb rr vdd vdd pmos_lvt nfin=2 l=21n             $ fb gate, as the detector's copy
Ngfb_pb fbb w vdd vdd pmos_lvt nfin=2 l=21n              $ as above
Ngfb_na fbb rr gfb_m vss nmos_lvt nfin=2 l=21n           $ series pull-down, rr nearest the output (the late input)
Ngfb_nb gfb_m w vss vss nmos_lvt nfin=2 l=21n            $ series pull-down, the window at the rail
Nfbi_p fb fbb vdd vdd pmos_lvt nfin=2 l=21n              $ fb driver into the detector's d input
Nfbi_n fb fbb vss vss nmos_lvt nfin=2 l=21n              $ as the PMOS
* ---- A: three TSPC flops on ck; stage-2 foot shared by A1 A2 A3 and the cnt toggle t1 (all on ck)
Nfoot vft ck vss vss nmos_lvt nfin=3 l=21n               $ shared evaluate foot of four flops: 3 fins for four stage-2 discharges at once
* A1: s2 = not a1; stage 1 computes g: pull-down (mb + s2)(fa3_a + s3 mb (s4 + s1b)) = not g
Nfa1_na fa1_a mb fa1_g1 vss nmos_lvt nfin=2 l=21n        $ feedback network, m a1 term; 2 fins for the stack of three
Nfa1_nb fa1_a s2 fa1_g1 vss nmos_lvt nfin=2 l=21n        $ as above
Nfa1_nc fa1_g1 fa3_a vss vss nmos_lvt nfin=2 l=21n       $ a2 term: fa3_a = not a2 (A3's latched input)
Nfa1_nd fa1_g1 s3 fa1_g2 vss nmos_lvt nfin=2 l=21n       $ not a3 and not m and not w: the 5-period branch
Nfa1_ne fa1_g2 mb fa1_g3 vss nmos_lvt nfin=2 l=21n       $ as above
Nfa1_nf fa1_g3 s4 vss vss nmos_lvt nfin=2 l=21n          $ not w = s4 + s1b
Nfa1_ng fa1_g3 s1b vss vss nmos_lvt nfin=2 l=21n         $ as above
Nfa1_pa fa1_h1 fa3_a vdd vdd pmos_lvt nfin=2 l=21n       $ pull-up: the dual network
Nfa1_pb fa1_u s3 fa1_h1 vdd pmos_lvt nfin=2 l=21n        $ as above
Nfa1_pc fa1_u mb fa1_h1 vdd pmos_lvt nfin=2 l=21n        $ as above
Nfa1_pd fa1_h2 s4 fa1_h1 vdd pmos_lvt nfin=2 l=21n       $ as above
Nfa1_pe fa1_u s1b fa1_h2 vdd pmos_lvt nfin=2 l=21n       $ as above
Nfa1_pf fa1_h3 mb vdd vdd pmos_lvt nfin=2 l=21n          $ as above
Nfa1_pg fa1_u s2 fa1_h3 vdd pmos_lvt nfin=2 l=21n        $ as above
Nfa1_p2 fa1_a ck fa1_u vdd pmos_lvt nfin=2 l=21n         $ stage-1 clock: the network's output only falls while ck is high
Nfa1_p4 fa1_b ck vdd vdd pmos_lvt nfin=1 l=21n           $ stage 2 precharge while ck is low
Nfa1_n5 fa1_b fa1_a vft vss nmos_lvt nfin=1 l=21n        $ stage 2 evaluate on the rising ck (shared foot)
Nfa1_p7 s2 fa1_b vdd vdd pmos_lvt nfin=1 l=21n           $ stage 3 pull-up
Nfa1_n8 s2 ck fa1_w vss nmos_lvt nfin=1 l=21n            $ stage 3 clock
Nfa1_n9 fa1_w fa1_b vss vss nmos_lvt nfin=1 l=21n        $ stage 3 pull-down
* A2: s0 = a2 (D = s2)
Nfa2_p1 fa2_u s2 vdd vdd pmos_lvt nfin=1 l=21n           $ stage 1 input pull-up (p-latch, transparent while ck is low)
Nfa2_p2 fa2_a ck fa2_u vdd pmos_lvt nfin=1 l=21n         $ stage 1 clock
Nfa2_n3 fa2_a s2 vss vss nmos_lvt nfin=1 l=21n           $ stage 1 input pull-down
Nfa2_p4 fa2_b ck vdd vdd pmos_lvt nfin=1 l=21n           $ stage 2 precharge
Nfa2_n5 fa2_b fa2_a vft vss nmos_lvt nfin=1 l=21n        $ stage 2 evaluate (shared foot)
Nfa2_p7 s0 fa2_b vdd vdd pmos_lvt nfin=1 l=21n           $ stage 3 pull-up
Nfa2_n8 s0 ck fa2_w vss nmos_lvt nfin=1 l=21n            $ stage 3 clock
Nfa2_n9 fa2_w fa2_b vss vss nmos_lvt nfin=1 l=21n        $ stage 3 pull-down
* A3: s3 = not a3 (D = s0); its stage-1 node fa3_a = not a2 feeds A1
Nfa3_p1 fa3_u s0 vdd vdd pmos_lvt nfin=1 l=21n           $ stage 1 input pull-up
Nfa3_p2 fa3_a ck fa3_u vdd pmos_lvt nfin=1 l=21n         $ stage 1 clock
Nfa3_n3 fa3_a s0 vss vss nmos_lvt nfin=1 l=21n           $ stage 1 input pull-down
Nfa3_p4 fa3_b ck vdd vdd pmos_lvt nfin=1 l=21n           $ stage 2 precharge
Nfa3_n5 fa3_b fa3_a vft vss nmos_lvt nfin=1 l=21n        $ stage 2 evaluate (shared foot)
Nfa3_p7 s3 fa3_b vdd vdd pmos_lvt nfin=1 l=21n           $ stage 3 pull-up
Nfa3_n8 s3 ck fa3_w vss nmos_lvt nfin=1 l=21n            $ stage 3 clock
Nfa3_n9 fa3_w fa3_b vss vss nmos_lvt nfin=1 l=21n        $ stage 3 pull-down
* ---- B: two ripple toggle flops; s4 toggles when s3 rises (A's cycle end), s1 when s4 rises
Nfb0_p1 fb0_u s4 vdd vdd pmos_lvt nfin=1 l=21n           $ toggle: D = own output
Nfb0_p2 fb0_a s3 fb0_u vdd pmos_lvt nfin=1 l=21n         $ stage 1 clock (s3)
Nfb0_n3 fb0_a s4 vss vss nmos_lvt nfin=1 l=21n           $ stage 1 pull-down
Nfb0_p4 fb0_b s3 vdd vdd pmos_lvt nfin=2 l=21n           $ stage 2 precharge; 2 fins in stages 2 and 3: the window closes through this flop
Nfb0_n5 fb0_b fb0_a fb0_v vss nmos_lvt nfin=2 l=21n      $ stage 2 evaluate
Nfb0_n6 fb0_v s3 vss vss nmos_lvt nfin=2 l=21n           $ stage 2 foot
Nfb0_p7 s4 fb0_b vdd vdd pmos_lvt nfin=2 l=21n           $ stage 3 pull-up
Nfb0_n8 s4 s3 fb0_w vss nmos_lvt nfin=2 l=21n            $ stage 3 clock
Nfb0_n9 fb0_w fb0_b vss vss nmos_lvt nfin=2 l=21n        $ stage 3 pull-down
Nfb1_p1 fb1_u s1 vdd vdd pmos_lvt nfin=1 l=21n           $ toggle: D = own output
Nfb1_p2 fb1_a s4 fb1_u vdd pmos_lvt nfin=1 l=21n         $ stage 1 clock (s4)
Nfb1_n3 fb1_a s1 vss vss nmos_lvt nfin=1 l=21n           $ stage 1 pull-down
Nfb1_p4 fb1_b s4 vdd vdd pmos_lvt nfin=1 l=21n           $ stage 2 precharge
Nfb1_n5 fb1_b fb1_a fb1_v vss nmos_lvt nfin=1 l=21n      $ stage 2 evaluate
Nfb1_n6 fb1_v s4 vss vss nmos_lvt nfin=1 l=21n           $ stage 2 foot
Nfb1_p7 s1 fb1_b vdd vdd pmos_lvt nfin=1 l=21n           $ stage 3 pull-up
Nfb1_n8 s1 s4 fb1_w vss nmos_lvt nfin=1 l=21n            $ stage 3 clock
Nfb1_n9 fb1_w fb1_b vss vss nmos_lvt nfin=1 l=21n        $ stage 3 pull-down
Ns0i_p s0b s0 vdd vdd pmos_lvt nfin=1 l=21n              $ not a2 for the window's stack, settled half a period before it opens
Ns0i_n s0b s0 vss vss nmos_lvt nfin=1 l=21n              $ as the PMOS
Ns4i_p s4b s4 vdd vdd pmos_lvt nfin=1 l=21n              $ complement for the transmission gates, the window's stack and its closing
Ns4i_n s4b s4 vss vss nmos_lvt nfin=1 l=21n              $ as the PMOS
Ns1i_p s1b s1 vdd vdd pmos_lvt nfin=1 l=21n              $ complement for the gates and A1's network
Ns1i_n s1b s1 vss vss nmos_lvt nfin=1 l=21n              $ as the PMOS
* slot literal mb: X (s4 s1 = 1 0) and Z (1 1): n4; Y (0 0): n1; W (0 1): n0 (static ports, one fin each)
Ntg1_n my s1 n0 vss nmos_lvt nfin=1 l=21n                $ my = n0 when s1
Ntg1_p my s1b n0 vdd pmos_lvt nfin=1 l=21n               $ as above
Ntg2_n my s1b n1 vss nmos_lvt nfin=1 l=21n               $ my = n1 when not s1
Ntg2_p my s1 n1 vdd pmos_lvt nfin=1 l=21n                $ as above
Ntg3_n mb s4b my vss nmos_lvt nfin=1 l=21n               $ mb = my when not s4
Ntg3_p mb s4 my vdd pmos_lvt nfin=1 l=21n                $ as above
Ntg4_n mb s4 n4 vss nmos_lvt nfin=1 l=21n                $ mb = n4 when s4
Ntg4_p mb s4b n4 vdd pmos_lvt nfin=1 l=21n               $ as above
* ---- window latch xb (low = open), w, closing, sel
* xb falls through the set stack while ckn is high in the terminal period: A in 001 (s2 = not a1,
* s0b = not a2) and slot W (s4b, s1).
Nwx_n1 xb ckn wx_m1 vss nmos_lvt nfin=3 l=21n           $ opens: the ring leg low, ckn itself (a rail delay sooner than rr); the late input nearest xb; 3 fins for the stack of five
Nwx_n2 wx_m1 s0b wx_m2 vss nmos_lvt nfin=3 l=21n         $ not a2
Nwx_n3 wx_m2 s2 wx_m3 vss nmos_lvt nfin=3 l=21n          $ not a1
Nwx_n4 wx_m3 s4b wx_m4 vss nmos_lvt nfin=3 l=21n         $ slot W: B's first bit low
Nwx_n5 wx_m4 s1 vss vss nmos_lvt nfin=3 l=21n            $ slot W: B's second bit high
Nwx_pk wx_c ck vdd vdd pmos_lvt nfin=2 l=21n            $ closing only while ck is low (the ring leg fallen after the Nth edge): a ring held at the mux keeps its window; 2 fins, nearest vdd so the pair's middle node is charged, not floating, between windows
Nwx_pc xb s4b wx_c vdd pmos_lvt nfin=1 l=21n             $ closes: slot W has ended (s4 rises, s4b falls, two flop delays after the Nth edge) and ck is low; holds xb high at every ring low phase of slots X and Z
Nwk_p xb w vdd vdd pmos_lvt nfin=1 l=42n                $ weak half keeper: holds xb high between windows against the set stack's charge sharing; the stack overpowers it
Nwi_p w xb vdd vdd pmos_lvt nfin=2 l=21n                 $ w = not xb, the fb gate's window input
Nwi_n w xb vss vss nmos_lvt nfin=2 l=21n                 $ as the PMOS
Nsel_p sel xb rl_en vdd pmos_lvt nfin=4 l=21n            $ sel = not xb, pulled up from rl_en: with rl_en at 0 sel is only ever pulled down
Nsel_n sel xb vss vss nmos_lvt nfin=2 l=21n              $ as above; 4/2 fins drive the mux's 4-fin select inverter
* ---- restart: the count held clear (A = 111, B in slot Y) while restart is high
Nrs_a fa1_a restart vss vss nmos_lvt nfin=2 l=21n        $ g = 0, a1 = 1 at every ring edge: A fills with ones; 2 fins overpower the clocked pull-up (two 2-fin PMOS in series) within the ring's low half
Nrs_s4 s4 restart vss vss nmos_lvt nfin=1 l=21n          $ s4 = 0 while B's clock (s3) is stopped: one fin, s4 floats then
Nrs_s1 s1 restart vss vss nmos_lvt nfin=1 l=21n          $ s1 = 0 while B's clock (s4) is stopped; one fin, s1 floats then
* ---- cnt = ring / 4: toggle t1 on ck (shared foot), toggle on t1 whose output is the port
Nft1_p1 ft1_u t1 vdd vdd pmos_lvt nfin=1 l=21n           $ toggle: D = own output
Nft1_p2 ft1_a ck ft1_u vdd pmos_lvt nfin=1 l=21n         $ stage 1 clock
Nft1_n3 ft1_a t1 vss vss nmos_lvt nfin=1 l=21n           $ stage 1 pull-down
Nft1_p4 ft1_b ck vdd vdd pmos_lvt nfin=1 l=21n           $ stage 2 precharge
Nft1_n5 ft1_b ft1_a vft vss nmos_lvt nfin=1 l=21n        $ stage 2 evaluate (shared foot)
Nft1_p7 t1 ft1_b vdd vdd pmos_lvt nfin=1 l=21n           $ stage 3 pull-up
Nft1_n8 t1 ck ft1_w vss nmos_lvt nfin=1 l=21n            $ stage 3 clock
Nft1_n9 ft1_w ft1_b vss vss nmos_lvt nfin=1 l=21n        $ stage 3 pull-down
Nft2_p1 ft2_u cnt vdd vdd pmos_lvt nfin=1 l=21n          $ toggle: D = own output
Nft2_p2 ft2_a t1 ft2_u vdd pmos_lvt nfin=1 l=21n         $ stage 1 clock (t1)
Nft2_n3 ft2_a cnt vss vss nmos_lvt nfin=1 l=21n          $ stage 1 pull-down
Nft2_p4 ft2_b t1 vdd vdd pmos_lvt nfin=1 l=21n           $ stage 2 precharge
Nft2_n5 ft2_b ft2_a ft2_v vss nmos_lvt nfin=1 l=21n      $ stage 2 evaluate
Nft2_n6 ft2_v t1 vss vss nmos_lvt nfin=1 l=21n           $ stage 2 foot
Nft2_p7 cnt ft2_b vdd vdd pmos_lvt nfin=2 l=21n          $ stage 3 pull-up, 2 fins: drives the port
Nft2_n8 cnt t1 ft2_w vss nmos_lvt nfin=2 l=21n           $ stage 3 clock
Nft2_n9 ft2_w ft2_b vss vss nmos_lvt nfin=2 l=21n        $ stage 3 pull-down
* ---- bleed resistors: every dynamic node (each flop's three stage nodes) gets 1 Gohm to vss, xb to vdd
*      (its shut level), so the
*      operating point is defined at either clock level without .ic; 0.7 nA moves a node by a few mV in the
*      longest float (two B slots, about 2 ns), nothing against its edges
Rb1 s2 vss {1e9*rscale}
Rb2 s0 vss {1e9*rscale}
Rb3 s3 vss {1e9*rscale}
Rb4 s4 vss {1e9*rscale}
Rb5 s1 vss {1e9*rscale}
Rb6 t1 vss {1e9*rscale}
Rb7 cnt vss {1e9*rscale}
Rb8 fa1_a vss {1e9*rscale}
Rb9 fa2_a vss {1e9*rscale}
Rb10 fa3_a vss {1e9*rscale}
Rb11 fb0_a vss {1e9*rscale}
Rb12 fb1_a vss {1e9*rscale}
Rb13 ft1_a vss {1e9*rscale}
Rb14 ft2_a vss {1e9*rscale}
Rb15 fa1_b vss {1e9*rscale}
Rb16 fa2_b vss {1e9*rscale}
Rb17 fa3_b vss {1e9*rscale}
Rb18 fb0_b vss {1e9*rscale}
Rb19 fb1_b vss {1e9*rscale}
Rb20 ft1_b vss {1e9*rscale}
Rb21 ft2_b vss {1e9*rscale}
Rb22 xb vdd {1e9*rscale}
* ---- wire load on every local net
C1 ck vss {cw_divider}
C2 ckb vss {cw_divider}
C3 fa1_a vss {cw_divider}
C4 fa1_b vss {cw_divider}
C5 fa1_g1 vss {cw_divider}
C6 fa1_g2 vss {cw_divider}
C7 fa1_g3 vss {cw_divider}
C8 fa1_h1 vss {cw_divider}
C9 fa1_h2 vss {cw_divider}
C10 fa1_h3 vss {cw_divider}
C11 fa1_u vss {cw_divider}
C12 fa1_w vss {cw_divider}
C13 fa2_a vss {cw_divider}
C14 fa2_b vss {cw_divider}
C15 fa2_u vss {cw_divider}
C16 fa2_w vss {cw_divider}
C17 fa3_a vss {cw_divider}
C18 fa3_b vss {cw_divider}
C19 fa3_u vss {cw_divider}
C20 fa3_w vss {cw_divider}
C21 fb0_a vss {cw_divider}
C22 fb0_b vss {cw_divider}
C23 fb0_u vss {cw_divider}
C24 fb0_v vss {cw_divider}
C25 fb0_w vss {cw_divider}
C26 fb1_a vss {cw_divider}
C27 fb1_b vss {cw_divider}
C28 fb1_u vss {cw_divider}
C29 fb1_v vss {cw_divider}
C30 fb1_w vss {cw_divider}
C31 fbb vss {cw_divider}
C32 ft1_a vss {cw_divider}
C33 ft1_b vss {cw_divider}
C34 ft1_u vss {cw_divider}
C35 ft1_w vss {cw_divider}
C36 ft2_a vss {cw_divider}
C37 ft2_b vss {cw_divider}
C38 ft2_u vss {cw_divider}
C39 ft2_v vss {cw_divider}
C40 ft2_w vss {cw_divider}
C41 gfb_m vss {cw_divider}
C42 mb vss {cw_divider}
C43 my vss {cw_divider}
C44 rr vss {cw_divider}
C45 s0 vss {cw_divider}
C46 s0b vss {cw_divider}
C47 s1 vss {cw_divider}
C48 s1b vss {cw_divider}
C49 s2 vss {cw_divider}
C50 s3 vss {cw_divider}
C51 s4 vss {cw_divider}
C52 s4b vss {cw_divider}
C53 t1 vss {cw_divider}
C54 vft vss {cw_divider}
C55 w vss {cw_divider}
C56 wx_m1 vss {cw_divider}
C57 wx_m2 vss {cw_divider}
C58 wx_m3 vss {cw_divider}
C59 wx_m4 vss {cw_divider}
C60 xb vss {cw_divider}
C61 xr vss {cw_divider}
C62 xr_af vss {cw_divider}
C63 xr_ar vss {cw_divider}
C64 xr_bf vss {cw_divider}
C65 xr_br vss {cw_divider}
C66 wx_c vss {cw_divider}
.ends divider
