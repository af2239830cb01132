# bbpd: on the ring as built, the skew at the mux's inputs is about 3 ps

**Tried.** The bbpd bench with its ring leg moved from two copies of the old ring stage to the ring block
itself (review DR-16), with the first (100-device) detector and with the lean (58-device) one.

**Seen.** Typical, N = 12: skew 3.01 ps (first detector) and 2.97 ps (lean), against -0.92 ps on the old
driver; the skew against the mux's output zero (bbpd_skew_out_ps) is 0.50 and 0.46 ps. The two detectors
agree within one bisection step, so the move is the bench's, not the detector's.

**Cause.** The zero of the skew row is taken at the mux's inputs (fp and rp crossing vdd/2 together), but the
two inputs no longer have the same edge: the ring's op is sharp (the built stage, 28 fins at 21 nm), while rp
and dp still come from the reference buffer's replica of the old ring stage (20 fins at 42 nm; rp 17.6/24.9 ps
against a ring stage's 6.3/12.5 ps, review DR-3). A slow input edge reaches the legs' outputs later after its
mid-point than a sharp one, in the mux and in the copies alike, so the detector follows the mux's output zero
(0.5 ps) and stands about 3 ps from the input zero.

**Fix.** Not in the detector: it matches the mux's legs as they are. The reference buffer's replica must copy
the built ring's last stage with op's loads (DR-3, DR-16); the input and output zeros then come together, and
the skew row is to be read again. Until then the row's miss is listed with both figures.
