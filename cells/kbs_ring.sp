* ============================================================================
* kbs_ring.sp  Four-stage ring with eight phase buffers
* ============================================================================

.subckt kbs_ring vdd vss vctrl b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk

* ring, crossed between stages 4 and 1
Xst1 vdd vss vctrl r4n r4p r1p r1n b0 b1 b2 kbs_ring_stage
Xst2 vdd vss vctrl r1p r1n r2p r2n b0 b1 b2 kbs_ring_stage
Xst3 vdd vss vctrl r2p r2n r3p r3n b0 b1 b2 kbs_ring_stage
Xst4 vdd vss vctrl r3p r3n r4p r4n b0 b1 b2 kbs_ring_stage

* phase buffers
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
