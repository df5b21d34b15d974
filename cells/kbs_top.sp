* ============================================================================
* kbs_top.sp  Receive clock with spine to four lanes
* ============================================================================

.subckt kbs_top vdd vss ref bias_en lf_en pfd_en cp_en preset vsel b0 b1 b2
+ trim0 trim1 trim2 trim3 trim4 trim5 msel0 msel1 div_clk ref_en fb_en
+ l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7
+ l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7
+ l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7
+ l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7

Xpll   vdd vss ref bias_en lf_en pfd_en cp_en preset vsel b0 b1 b2
+      trim0 trim1 trim2 trim3 trim4 trim5 msel0 msel1
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_clk ref_en fb_en kbs_pll

Xspine vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+      l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7
+      l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7
+      l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7
+      l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 kbs_spine

.ends kbs_top
