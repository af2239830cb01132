# The detector's zero with its own and the mux's wire loads doubled alone

**Tried.** The wire-load study's variant bbpd_rmux (cw_bbpd and cw_rmux 0.30 fF, every other net 0.15 fF,
blocks/wire/bbpd_rmux.sp): the bbpd bench at each corner, N = 12 (`signoff sim signoff/sasra.toml bbpd --at
ndiv=12 -D wire=bbpd_rmux`, 2026-12-21).

**Seen.** bbpd_skew +4.44 ps at tt (-0.11 at 0.15 fF) and +1.55 ps at ff (-0.43), against a limit of 1.5 ps; at
ss the bench stopped: early did not flip inside its +-5 ps search (early high at -5.3 and at +4.9 ps, after a
late and after an early decision), so the zero lies beyond +4.9 ps there. The hysteresis at ff rose to 0.142 ps
(limit 0.1; 0.042 at 0.15 fF), as under double (0.156): the detector's own nets carry it.

**Cause.** The reference reaches the detector's core through the detector's copies of the mux's reference rail
and of the divider's fb gate, whose nets carry cw_bbpd; the ring's edge reaches it through the divider's own
copy of the mux's ring rail and its fb gate, whose nets carry cw_divider. Doubling cw_bbpd alone loads the
copy and not the path it copies, so ck comes late to the core by the copy's extra delay (about 4.5 ps at tt for
0.15 fF more on each of its nets), and the zero moves that much later. Under double both paths are loaded
alike and the skew moved by -0.38 ps at tt.

**Fix.** None made: the variant is the unbalanced case on purpose. What it says for layout: the detector's copy
nets must carry the wire load of the nets they copy, within about 0.05 fF a net for the 1.5 ps row at typical (a linear reading of 4.5 ps for 0.15 fF, not a run)
(and less at ss); a layout, or the copy nets' wire loads tied to the copied block's, would hold it.

**Since.** The detector's copies carry the copied nets' own wire loads (cw_divider, cw_mdll on ckg, 2026-12-22),
so bbpd_rmux no longer loads the copy alone; its figures on that detector stand in signoff/pending,
wire_bbpd_rmux_bbpd.
