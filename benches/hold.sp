kobringspine preset hold testbench
* ============================================================================
* hold.sp  vctrl held at vref with preset high and the pump off
* ============================================================================

.include cells/kbs_bias.sp
.include cells/kbs_pfd.sp
.include cells/kbs_cp.sp
.include cells/kbs_lf.sp

.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vdrv  vddf 0 {vdd}

* ----------------------------------------------------------------------------
* Reference at 250 MHz and fb at 222 MHz, 50 ohm and 20 ps edges
* ----------------------------------------------------------------------------

Vrefsrc refsrc 0 PULSE(0 {vdd} 1n 20p 20p 1980p 4n)
Rref    refsrc ref 50
Vfbsrc  fbsrc  0 PULSE(0 {vdd} 1.3n 20p 20p 2230p 4.5n)
Rfb     fbsrc  fbdrv 50

* divider output stage
Nmp_fb fb fbdrv vddf vddf pmos_lvt nfin=4 l=21n
Nmn_fb fb fbdrv 0    0    nmos_lvt nfin=4 l=21n

* ----------------------------------------------------------------------------
* Codes and enables as the logic holds them during preset
* ----------------------------------------------------------------------------

Vpresrc presrc  0 {vdd}
Rpre    presrc  preset 50
Vpesrc  pesrc   0 0
Rpe     pesrc   pump_en 50
Vlfsrc  lfsrc   0 {vdd}
Rlf     lfsrc   lf_en 50
Vvssrc  vssrc   0 0
Rvsel   vssrc   vsel 50
Vtrim   trimsrc 0 {vdd}
Rt0     trimsrc trim0 50
Rt1     trimsrc trim1 50
Rt2     trimsrc trim2 50
Rt3     trimsrc trim3 50
Rt4     trimsrc trim4 50
Rt5     trimsrc trim5 50

* ----------------------------------------------------------------------------
* Bias, detector, pump and filter as connected in the loop
* ----------------------------------------------------------------------------

Xbias vdd 0 vdd vbn vbp vbnc vbpc kbs_bias
Xpfd  vdd 0 pump_en ref fb up upb dn dnb kbs_pfd
Xcp   vdd 0 pump_en up upb dn dnb vg vref trim0 trim1 trim2 trim3 trim4 trim5
+     vbn vbp vbnc vbpc kbs_cp
Xlf   vdd 0 vg vctrl vref preset vsel lf_en vbn vbp kbs_lf

* ring footers
Cring vctrl 0 1f

.control
set noaskquit
tran 1p 1.2u 0 5p
let tend = time[length(time)-1]
let drift = abs(v(vctrl)-v(vref))
meas tran drift_max max drift from=0.2u to=1.2u
let vctrl_drift_mv = 1000*drift_max
if tend > 1.199e-6
  echo "vctrl_drift_mv = $&vctrl_drift_mv"
end
.endc

.end
