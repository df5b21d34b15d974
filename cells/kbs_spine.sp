* ============================================================================
* kbs_spine.sp  Eight-phase clock spine to four lanes
* ============================================================================

.subckt kbs_spine vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7
+ l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7
+ l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7
+ l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7

* Only the capacitance of a segment is specified, so both ends of each pi
* sit on the one segment net.

* ----------------------------------------------------------------------------
* West chains, lanes 1 (near) and 0 (far)
* ----------------------------------------------------------------------------

* phase 0
Xrep_w0a     vdd vss ph0   w0a   kbs_rep
Cseg_w0a1    w0a     vss   {10f*wire_scale}
Cseg_w0a2    w0a     vss   {10f*wire_scale}
Xtap_l1p0    vdd vss w0a   l1p0  kbs_tap
Xrep_w0b     vdd vss w0a   w0b   kbs_rep
Cseg_w0b1    w0b     vss   {10f*wire_scale}
Cseg_w0b2    w0b     vss   {10f*wire_scale}
Xtap_l0p0    vdd vss w0b   l0p0  kbs_tap

* phase 1
Xrep_w1a     vdd vss ph1   w1a   kbs_rep
Cseg_w1a1    w1a     vss   {10f*wire_scale}
Cseg_w1a2    w1a     vss   {10f*wire_scale}
Xtap_l1p1    vdd vss w1a   l1p1  kbs_tap
Xrep_w1b     vdd vss w1a   w1b   kbs_rep
Cseg_w1b1    w1b     vss   {10f*wire_scale}
Cseg_w1b2    w1b     vss   {10f*wire_scale}
Xtap_l0p1    vdd vss w1b   l0p1  kbs_tap

* phase 2
Xrep_w2a     vdd vss ph2   w2a   kbs_rep
Cseg_w2a1    w2a     vss   {10f*wire_scale}
Cseg_w2a2    w2a     vss   {10f*wire_scale}
Xtap_l1p2    vdd vss w2a   l1p2  kbs_tap
Xrep_w2b     vdd vss w2a   w2b   kbs_rep
Cseg_w2b1    w2b     vss   {10f*wire_scale}
Cseg_w2b2    w2b     vss   {10f*wire_scale}
Xtap_l0p2    vdd vss w2b   l0p2  kbs_tap

* phase 3
Xrep_w3a     vdd vss ph3   w3a   kbs_rep
Cseg_w3a1    w3a     vss   {10f*wire_scale}
Cseg_w3a2    w3a     vss   {10f*wire_scale}
Xtap_l1p3    vdd vss w3a   l1p3  kbs_tap
Xrep_w3b     vdd vss w3a   w3b   kbs_rep
Cseg_w3b1    w3b     vss   {10f*wire_scale}
Cseg_w3b2    w3b     vss   {10f*wire_scale}
Xtap_l0p3    vdd vss w3b   l0p3  kbs_tap

* phase 4
Xrep_w4a     vdd vss ph4   w4a   kbs_rep
Cseg_w4a1    w4a     vss   {10f*wire_scale}
Cseg_w4a2    w4a     vss   {10f*wire_scale}
Xtap_l1p4    vdd vss w4a   l1p4  kbs_tap
Xrep_w4b     vdd vss w4a   w4b   kbs_rep
Cseg_w4b1    w4b     vss   {10f*wire_scale}
Cseg_w4b2    w4b     vss   {10f*wire_scale}
Xtap_l0p4    vdd vss w4b   l0p4  kbs_tap

* phase 5
Xrep_w5a     vdd vss ph5   w5a   kbs_rep
Cseg_w5a1    w5a     vss   {10f*wire_scale}
Cseg_w5a2    w5a     vss   {10f*wire_scale}
Xtap_l1p5    vdd vss w5a   l1p5  kbs_tap
Xrep_w5b     vdd vss w5a   w5b   kbs_rep
Cseg_w5b1    w5b     vss   {10f*wire_scale}
Cseg_w5b2    w5b     vss   {10f*wire_scale}
Xtap_l0p5    vdd vss w5b   l0p5  kbs_tap

* phase 6
Xrep_w6a     vdd vss ph6   w6a   kbs_rep
Cseg_w6a1    w6a     vss   {10f*wire_scale}
Cseg_w6a2    w6a     vss   {10f*wire_scale}
Xtap_l1p6    vdd vss w6a   l1p6  kbs_tap
Xrep_w6b     vdd vss w6a   w6b   kbs_rep
Cseg_w6b1    w6b     vss   {10f*wire_scale}
Cseg_w6b2    w6b     vss   {10f*wire_scale}
Xtap_l0p6    vdd vss w6b   l0p6  kbs_tap

* phase 7
Xrep_w7a     vdd vss ph7   w7a   kbs_rep
Cseg_w7a1    w7a     vss   {10f*wire_scale}
Cseg_w7a2    w7a     vss   {10f*wire_scale}
Xtap_l1p7    vdd vss w7a   l1p7  kbs_tap
Xrep_w7b     vdd vss w7a   w7b   kbs_rep
Cseg_w7b1    w7b     vss   {10f*wire_scale}
Cseg_w7b2    w7b     vss   {10f*wire_scale}
Xtap_l0p7    vdd vss w7b   l0p7  kbs_tap

* ----------------------------------------------------------------------------
* East chains, lanes 2 (near) and 3 (far)
* ----------------------------------------------------------------------------

* phase 0
Xrep_e0a     vdd vss ph0   e0a   kbs_rep
Cseg_e0a1    e0a     vss   {10f*wire_scale}
Cseg_e0a2    e0a     vss   {10f*wire_scale}
Xtap_l2p0    vdd vss e0a   l2p0  kbs_tap
Xrep_e0b     vdd vss e0a   e0b   kbs_rep
Cseg_e0b1    e0b     vss   {10f*wire_scale}
Cseg_e0b2    e0b     vss   {10f*wire_scale}
Xtap_l3p0    vdd vss e0b   l3p0  kbs_tap

* phase 1
Xrep_e1a     vdd vss ph1   e1a   kbs_rep
Cseg_e1a1    e1a     vss   {10f*wire_scale}
Cseg_e1a2    e1a     vss   {10f*wire_scale}
Xtap_l2p1    vdd vss e1a   l2p1  kbs_tap
Xrep_e1b     vdd vss e1a   e1b   kbs_rep
Cseg_e1b1    e1b     vss   {10f*wire_scale}
Cseg_e1b2    e1b     vss   {10f*wire_scale}
Xtap_l3p1    vdd vss e1b   l3p1  kbs_tap

* phase 2
Xrep_e2a     vdd vss ph2   e2a   kbs_rep
Cseg_e2a1    e2a     vss   {10f*wire_scale}
Cseg_e2a2    e2a     vss   {10f*wire_scale}
Xtap_l2p2    vdd vss e2a   l2p2  kbs_tap
Xrep_e2b     vdd vss e2a   e2b   kbs_rep
Cseg_e2b1    e2b     vss   {10f*wire_scale}
Cseg_e2b2    e2b     vss   {10f*wire_scale}
Xtap_l3p2    vdd vss e2b   l3p2  kbs_tap

* phase 3
Xrep_e3a     vdd vss ph3   e3a   kbs_rep
Cseg_e3a1    e3a     vss   {10f*wire_scale}
Cseg_e3a2    e3a     vss   {10f*wire_scale}
Xtap_l2p3    vdd vss e3a   l2p3  kbs_tap
Xrep_e3b     vdd vss e3a   e3b   kbs_rep
Cseg_e3b1    e3b     vss   {10f*wire_scale}
Cseg_e3b2    e3b     vss   {10f*wire_scale}
Xtap_l3p3    vdd vss e3b   l3p3  kbs_tap

* phase 4
Xrep_e4a     vdd vss ph4   e4a   kbs_rep
Cseg_e4a1    e4a     vss   {10f*wire_scale}
Cseg_e4a2    e4a     vss   {10f*wire_scale}
Xtap_l2p4    vdd vss e4a   l2p4  kbs_tap
Xrep_e4b     vdd vss e4a   e4b   kbs_rep
Cseg_e4b1    e4b     vss   {10f*wire_scale}
Cseg_e4b2    e4b     vss   {10f*wire_scale}
Xtap_l3p4    vdd vss e4b   l3p4  kbs_tap

* phase 5
Xrep_e5a     vdd vss ph5   e5a   kbs_rep
Cseg_e5a1    e5a     vss   {10f*wire_scale}
Cseg_e5a2    e5a     vss   {10f*wire_scale}
Xtap_l2p5    vdd vss e5a   l2p5  kbs_tap
Xrep_e5b     vdd vss e5a   e5b   kbs_rep
Cseg_e5b1    e5b     vss   {10f*wire_scale}
Cseg_e5b2    e5b     vss   {10f*wire_scale}
Xtap_l3p5    vdd vss e5b   l3p5  kbs_tap

* phase 6
Xrep_e6a     vdd vss ph6   e6a   kbs_rep
Cseg_e6a1    e6a     vss   {10f*wire_scale}
Cseg_e6a2    e6a     vss   {10f*wire_scale}
Xtap_l2p6    vdd vss e6a   l2p6  kbs_tap
Xrep_e6b     vdd vss e6a   e6b   kbs_rep
Cseg_e6b1    e6b     vss   {10f*wire_scale}
Cseg_e6b2    e6b     vss   {10f*wire_scale}
Xtap_l3p6    vdd vss e6b   l3p6  kbs_tap

* phase 7
Xrep_e7a     vdd vss ph7   e7a   kbs_rep
Cseg_e7a1    e7a     vss   {10f*wire_scale}
Cseg_e7a2    e7a     vss   {10f*wire_scale}
Xtap_l2p7    vdd vss e7a   l2p7  kbs_tap
Xrep_e7b     vdd vss e7a   e7b   kbs_rep
Cseg_e7b1    e7b     vss   {10f*wire_scale}
Cseg_e7b2    e7b     vss   {10f*wire_scale}
Xtap_l3p7    vdd vss e7b   l3p7  kbs_tap

.ends kbs_spine
