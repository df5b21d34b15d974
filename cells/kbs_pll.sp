* ============================================================================
* kbs_pll.sp  Charge-pump ring PLL with eight phases
* ============================================================================

.subckt kbs_pll vdd vss ref bias_en lf_en pfd_en cp_en preset vsel b0 b1 b2
+ trim0 trim1 trim2 trim3 trim4 trim5 msel0 msel1
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_clk ref_en fb_en

* bias
Xbias   vdd vss bias_en vbn vbp vbnc vbpc kbs_bias

* detector and pump
Xpfd    vdd vss pfd_en ref fb up upb dn dnb ref_en fb_en kbs_pfd
Xcp     vdd vss cp_en up upb dn dnb vg vref trim0 trim1 trim2 trim3 trim4 trim5
+       vbn vbp vbnc vbpc kbs_cp

* filter
Xlf     vdd vss vg vctrl vref preset vsel lf_en vbn vbp kbs_lf

* oscillator
Xring   vdd vss vctrl b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk kbs_ring

* feedback divider
Xdiv2   vdd vss divclk q qb kbs_div2
Xdiv789 vdd vss q msel0 msel1 fb div_clk kbs_div789

.ends kbs_pll
