* ============================================================================
* kbs_ring.sp  Eight-stage multipath ring with eight phase buffers
* ============================================================================

.subckt kbs_ring vdd vss vctrl b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Eight stages of 22.5 degrees, crossed between stage 8 and stage 1. The taps
* r1 to r4 come from the even stages. Each node is driven from the stage
* before and, in feed-forward, from the stage two before, so one stage's
* offsets are shared with its neighbours.

Xst1 vdd vss tail r4n r4p h4n h4p h1p h1n b0 b1 b2 kbs_ring_stage
Xst2 vdd vss vss  h1p h1n r4n r4p r1p r1n b0 b1 b2 kbs_ring_stage
Xst3 vdd vss tail r1p r1n h1p h1n h2p h2n b0 b1 b2 kbs_ring_stage
Xst4 vdd vss vss  h2p h2n r1p r1n r2p r2n b0 b1 b2 kbs_ring_stage
Xst5 vdd vss tail r2p r2n h2p h2n h3p h3n b0 b1 b2 kbs_ring_stage
Xst6 vdd vss vss  h3p h3n r2p r2n r3p r3n b0 b1 b2 kbs_ring_stage
Xst7 vdd vss tail r3p r3n h3p h3n h4p h4n b0 b1 b2 kbs_ring_stage
Xst8 vdd vss vss  h4p h4n r3p r3n r4p r4n b0 b1 b2 kbs_ring_stage

* ----------------------------------------------------------------------------
* Shared footer of the odd stages
* ----------------------------------------------------------------------------
* Only the stages between the taps are tuned. Their nodes may swing from the
* footer voltage, while the taps keep the full supply swing.

* The source resistor spreads the footer's turn-on over the usable range, so
* the gain at the lock point stays near the gain table's secant.
Nft   tail vctrl fs  vss nmos_lvt nfin=200 l=42n   $ full current near vdd - 0.18 V through Rdeg
Rdeg  fs   vss   {100*rscale}
Nfx   tail vdd   vss vss nmos_lvt nfin=12  l=42n   $ holds tail near 0.35 V at vctrl 0.18 V
Cwfs  fs   vss   {0.15f*wire_scale}
Ctail tail vss {200f*cscale}
Cwtail tail vss {0.15f*wire_scale}

* ----------------------------------------------------------------------------
* Phase buffers
* ----------------------------------------------------------------------------

Xpb0 vdd vss r1p ph0 kbs_phase_buf
Xpb1 vdd vss r2p ph1 kbs_phase_buf
Xpb2 vdd vss r3p ph2 kbs_phase_buf
Xpb3 vdd vss r4p ph3 kbs_phase_buf
Xpb4 vdd vss r1n ph4 kbs_phase_buf
Xpb5 vdd vss r2n ph5 kbs_phase_buf
Xpb6 vdd vss r3n ph6 kbs_phase_buf
Xpb7 vdd vss r4n ph7 kbs_phase_buf

* divider input on ph0, dummies on the other phases
Xdb0 vdd vss ph0 divclk kbs_phase_buf
Xdb1 vdd vss ph1 dummy1 kbs_phase_buf
Xdb2 vdd vss ph2 dummy2 kbs_phase_buf
Xdb3 vdd vss ph3 dummy3 kbs_phase_buf
Xdb4 vdd vss ph4 dummy4 kbs_phase_buf
Xdb5 vdd vss ph5 dummy5 kbs_phase_buf
Xdb6 vdd vss ph6 dummy6 kbs_phase_buf
Xdb7 vdd vss ph7 dummy7 kbs_phase_buf

.ends kbs_ring
