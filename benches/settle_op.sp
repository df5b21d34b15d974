kobringspine operating point of bias, pump and filter

* ============================================================================
* settle_op.sp  Slow nodes of the PLL at a preset control voltage
* ============================================================================
* The node names follow kbs_pll, so model/bench.py can start the settling run
* from these values. The servo exists only in this deck: it sets the C1
* charge for which the OTA holds vctrl at vpreset with its finite gain.

.include cells/kbs_bias.sp
.include cells/kbs_cp.sp
.include cells/kbs_lf.sp

Vdd    vdd     0 {vdd}
Vbias  bias_en 0 {vdd}
Vlfen  lf_en   0 {vdd}
Vpump  cp_en   0 0
Vpre   preset  0 0
Vvsel  vsel    0 0
Vup    up      0 0
Vupb   upb     0 {vdd}
Vdn    dn      0 0
Vdnb   dnb     0 {vdd}
Vt0    trim0   0 {trim0*vdd}
Vt1    trim1   0 {trim1*vdd}
Vt2    trim2   0 {trim2*vdd}
Vt3    trim3   0 {trim3*vdd}
Vt4    trim4   0 {trim4*vdd}
Vt5    trim5   0 {trim5*vdd}

Xbias  vdd 0 bias_en vbn vbp vbnc vbpc kbs_bias
Xcp    vdd 0 cp_en up upb dn dnb vg vref trim0 trim1 trim2 trim3 trim4 trim5
+      vbn vbp vbnc vbpc kbs_cp
Xlf    vdd 0 vg vctrl vref preset vsel lf_en vbn vbp kbs_lf

* virtual ground
* The OTA holds vctrl at vpreset for one input voltage, found by a sweep.
* The settling run starts C1 with the charge that this point implies.
Vvg    vg      0 {vdd/2}
Cwvg   vg      0 {0.15f*wire_scale}
Cwctl  vctrl   0 {0.15f*wire_scale}

.csparam vtarget = {vpreset}

.control
dc Vvg 0.25 0.45 0.1m
meas dc vgcoarse find v(vg) when v(vctrl)=$&vtarget
let vglow = vgcoarse - 0.2m
let vghigh = vgcoarse + 0.2m
dc Vvg $&vglow $&vghigh 0.5u
meas dc vgset find v(vg) when v(vctrl)=$&vtarget
alter Vvg dc = vgset
op
print all
.endc

.end
