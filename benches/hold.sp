kobringspine preset hold testbench
* ============================================================================
* hold.sp  vctrl held at vref with preset high and the pump off
* ============================================================================

.include cells/kbs_bias.sp
.include cells/kbs_pfd.sp
.include cells/kbs_cp.sp
.include cells/kbs_lf.sp
.include cells/kbs_ring_stage.sp

.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vdrv  vddf 0 {vdd}
Vring vddr 0 {vdd}

* ----------------------------------------------------------------------------
* Reference at 250 MHz and fb at 222 MHz, 50 ohm and 20 ps edges
* ----------------------------------------------------------------------------

Vrefsrc refsrc 0 PULSE(0 {vdd} 1n 20p 20p 1980p 4n)
Rref    refsrc ref 50
Cwref   ref    0   {20f*wire_scale}     $ 100 um route from the macro edge

Vfbsrc  fbsrc  0 PULSE(0 {vdd} 1.3n 20p 20p 2230p 4.5n)
Rfb     fbsrc  fbdrv 50
Cwfbdrv fbdrv  0   {0.15f*wire_scale}

* divider output stage
Nmp_fb  fb fbdrv vddf vddf pmos_lvt nfin=4 l=21n   $ output inverter of kbs_div789
Nmn_fb  fb fbdrv 0    0    nmos_lvt nfin=4 l=21n
Cwfb    fb 0     {0.15f*wire_scale}

* ----------------------------------------------------------------------------
* Codes and enables as the logic holds them during preset
* ----------------------------------------------------------------------------

Vpresrc presrc  0 {vdd}
Rpre    presrc  preset  50
Vpesrc  pesrc   0 0
Rpe     pesrc   pump_en 50
Vlfsrc  lfsrc   0 {vdd}
Rlf     lfsrc   lf_en   50
Vvssrc  vssrc   0 0
Rvsel   vssrc   vsel    50
Vtrim   trimsrc 0 {vdd}
Rt0     trimsrc trim0   50
Rt1     trimsrc trim1   50
Rt2     trimsrc trim2   50
Rt3     trimsrc trim3   50
Rt4     trimsrc trim4   50
Rt5     trimsrc trim5   50

Cwpreset  preset  0 {0.15f*wire_scale}
Cwpump_en pump_en 0 {0.15f*wire_scale}
Cwlf_en   lf_en   0 {0.15f*wire_scale}
Cwvsel    vsel    0 {0.15f*wire_scale}
Cwtrim0   trim0   0 {0.15f*wire_scale}
Cwtrim1   trim1   0 {0.15f*wire_scale}
Cwtrim2   trim2   0 {0.15f*wire_scale}
Cwtrim3   trim3   0 {0.15f*wire_scale}
Cwtrim4   trim4   0 {0.15f*wire_scale}
Cwtrim5   trim5   0 {0.15f*wire_scale}

* ----------------------------------------------------------------------------
* Bias, detector, pump and filter as connected in the loop
* ----------------------------------------------------------------------------

Xbias vdd 0 vdd vbn vbp vbnc vbpc kbs_bias
Xpfd  vdd 0 pump_en ref fb up upb dn dnb vdd vdd kbs_pfd
Xcp   vdd 0 pump_en up upb dn dnb vg vref trim0 trim1 trim2 trim3 trim4 trim5
+     vbn vbp vbnc vbpc kbs_cp
Xlf   vdd 0 vg vctrl vref preset vsel lf_en vbn vbp kbs_lf

* ring footers, four stages held static
Xst1 vddr 0 vctrl 0 vddr sp1 sn1 0 0 0 kbs_ring_stage
Xst2 vddr 0 vctrl 0 vddr sp2 sn2 0 0 0 kbs_ring_stage
Xst3 vddr 0 vctrl 0 vddr sp3 sn3 0 0 0 kbs_ring_stage
Xst4 vddr 0 vctrl 0 vddr sp4 sn4 0 0 0 kbs_ring_stage

.control
set noaskquit

* At a 100 or 200 ps step limit the ff run stopped 10 ps into the 15th fb
* edge with every node NaN. The NaN comes from the gate-tunnelling current of
* the kit's BSIM-CMG cards. A 50 ps limit ran at every corner, and at ff also
* with the fb phase moved and with doubled wire.
tran 1n 1.02u 0 50p
let tend = time[length(time)-1]
let drift = abs(v(vctrl)-v(vref))
let drift_max = -1
meas tran drift_max max drift from=20n to=1.02u
let vctrl_drift_mv = 1000*drift_max
if tend > 1.019e-6
  if drift_max >= 0
    echo "vctrl_drift_mv = $&vctrl_drift_mv"
  end
end
.endc

.end
