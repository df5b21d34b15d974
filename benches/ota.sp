kobringspine loop filter OTA testbench
* ============================================================================
* ota.sp  Gain, range, loop gain, references and preset of kbs_lf
* ============================================================================

.include cells/kbs_bias.sp
.include cells/kbs_cp.sp
.include cells/kbs_lf.sp
.include cells/kbs_ring_stage.sp

.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vbias  vddb  0 {vdd}
Vlf    vddlf 0 {vdd}
Vcp    vddcp 0 {vdd}
Vring  vddr  0 {vdd}
Vol    vddol 0 {vdd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

Xbias vddb 0 vddb vbn vbp vbnc vbpc kbs_bias

* ----------------------------------------------------------------------------
* Controls, 50 ohm and 20 ps edges
* ----------------------------------------------------------------------------

Vpresrc presrc 0 PWL(0 0 2n 0 2.02n {vdd})
Rpre    presrc preset 50
Vstep   step   0      PULSE(0 1 1.995n 2p 2p 1p 5p 21)   $ step guard, see the transient
Vensrc  ensrc  0 {vdd}
Ren     ensrc  en 50
Vvssrc  vssrc  0 0
Rvsel   vssrc  vsel 50

Cwpreset preset 0 {0.15f*wire_scale}
Cwen     en     0 {0.15f*wire_scale}
Cwvsel   vsel   0 {0.15f*wire_scale}

* ----------------------------------------------------------------------------
* Integrator connection
* ----------------------------------------------------------------------------

Xlp vddlf 0 in vctrl vref preset vsel en vbn vbp kbs_lf

* pump idle with all legs on, held off during preset as the logic holds it
* Its replica follower takes vdd/2 from a source of its own, because the
* loop-gain stimulus on vref would otherwise reach in through the dump node.
Vhigh  high   0 {vdd}
Vcpen  cpen   0 0
Vrefcp vrefcp 0 {vdd/2}
Xcp vddcp 0 cpen 0 high 0 high in vrefcp high high high high high high
+   vbn vbp vbnc vbpc kbs_cp

* ring footers, four stages held static
Xst1 vddr 0 vctrl 0 high sp1 sn1 0 0 0 kbs_ring_stage
Xst2 vddr 0 vctrl 0 high sp2 sn2 0 0 0 kbs_ring_stage
Xst3 vddr 0 vctrl 0 high sp3 sn3 0 0 0 kbs_ring_stage
Xst4 vddr 0 vctrl 0 high sp4 sn4 0 0 0 kbs_ring_stage

* The 1 Mohm path sets the integrator's DC point against leakage into in,
* and is open next to R1 C1 for every frequency of interest. The 1 F
* coupling injects the loop-gain stimulus at the reference without moving its
* DC level.
Rdc   vctrl in 1meg
Vinj  inj 0 dc 0 ac 1
Cinj  inj vref 1

* preset starts from the low end of the control range
.ic v(vctrl)=0.15 v(xlp.out)=0.15 v(xlp.mid)=0.15 v(in)={vdd/2}

* ----------------------------------------------------------------------------
* Open-loop copy, inverting input driven
* ----------------------------------------------------------------------------

* The copy's output carries no ring footers. Its figures are taken at DC,
* where the footers draw only gate leakage, and with them on this output the
* transient at ff needed about 20 Newton iterations a step and did not end
* within 20 CPU minutes.

Xol vddol 0 inol vctrlol vrefol preol vsel en vbn vbp kbs_lf
Vpreol preol 0 0
Vinol inol 0 dc {vdd/2} ac 0

.csparam rscale_value = {rscale}

.control
set noaskquit

* ----------------------------------------------------------------------------
* Operating point, references and power
* ----------------------------------------------------------------------------

op
let supply = v(vddlf)
let vref_v = v(vref)
let vhigh_step_mv = 1000*(v(xlp.vhigh)-v(vref))
let power_uw = -1e6*i(vlf)*supply
set vsupply = "$&supply"
let level = supply/2
set vmid = "$&level"
let level = supply-0.18
set vtop = "$&level"
let level = supply/2-0.06
set sweeplow = "$&level"
let level = supply/2+0.06
set sweephigh = "$&level"
echo "vref_v = $&vref_v"
echo "vhigh_step_mv = $&vhigh_step_mv"
echo "power_uw = $&power_uw"

* ----------------------------------------------------------------------------
* Preset settling from the low end of the range
* ----------------------------------------------------------------------------

* The transient runs ahead of the sweeps. Run after them, the ff corner
* stalled on steps of a few fs. Step limits of 1, 5, 20 and 50 ps gave the
* same settling time at ss within 1 ps, so the largest is used. Vstep's
* breakpoints hold the step near 1 ps through the preset edge, because a
* step of several ps inside a fast edge can make the kit model return NaN
* at ff.
*
* The 1 F injection capacitor is cut to 1 aF for the transient and restored
* after it. With trap, the 1 F held every step after the preset edge near
* 0.15 ps at about 30 Newton iterations (ff, 0.665 V, 105 C), and the run
* did not end in 30 minutes.
alter cinj capacitance = 1e-18
tran 1p 100n 0 50p
alter cinj capacitance = 1
let tend = time[length(time)-1]
let error = abs(v(vctrl)-v(vref))
meas tran preset_edge when v(preset)=$vmid rise=1
meas tran last_out when error=1m fall=last
meas tran error_end find error at=99n
let preset_settle_ns = 1e9*(last_out-preset_edge)
if tend > 99.9e-9
  if error_end < 1m
    echo "preset_settle_ns = $&preset_settle_ns"
  end
end

* ----------------------------------------------------------------------------
* Transfer curve and output range, pump enabled from here on
* ----------------------------------------------------------------------------

alter vcpen dc = $vsupply

dc vinol $sweeplow $sweephigh 50u
let slope = deriv(v(vctrlol))
let slope_db = db(abs(slope))
meas dc out_high_v find v(vctrlol) when slope_db=30 rise=1
meas dc out_low_v find v(vctrlol) when slope_db=30 fall=last
meas dc in_mid when v(vctrlol)=$vmid
meas dc in_low when v(vctrlol)=0.18
meas dc in_high when v(vctrlol)=$vtop
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
set in_mid = "$&in_mid"
set in_low = "$&in_low"
set in_high = "$&in_high"

* Each level is found again on a fine sweep around the first estimate.
let level = $in_mid - 100e-6
set finelow = "$&level"
let level = $in_mid + 100e-6
set finehigh = "$&level"
dc vinol $finelow $finehigh 0.5u
meas dc in_mid_fine when v(vctrlol)=$vmid
set in_mid_fine = "$&in_mid_fine"
let level = $in_low - 100e-6
set finelow = "$&level"
let level = $in_low + 100e-6
set finehigh = "$&level"
dc vinol $finelow $finehigh 0.5u
meas dc in_low_fine when v(vctrlol)=0.18
set in_low_fine = "$&in_low_fine"
let level = $in_high - 100e-6
set finelow = "$&level"
let level = $in_high + 100e-6
set finehigh = "$&level"
dc vinol $finelow $finehigh 0.5u
meas dc in_high_fine when v(vctrlol)=$vtop
set in_high_fine = "$&in_high_fine"

* ----------------------------------------------------------------------------
* Incremental gain at three output levels
* ----------------------------------------------------------------------------

alter vinj acmag = 0
alter vinol acmag = 1
alter vinol dc = $in_mid_fine
ac lin 1 1 1
let gain_db = db(v(vctrlol))
echo "gain_db = $&gain_db"
alter vinol dc = $in_low_fine
ac lin 1 1 1
let gain_low_db = db(v(vctrlol))
echo "gain_low_db = $&gain_low_db"
alter vinol dc = $in_high_fine
ac lin 1 1 1
let gain_high_db = db(v(vctrlol))
echo "gain_high_db = $&gain_high_db"

* ----------------------------------------------------------------------------
* Loop gain in the integrator connection
* ----------------------------------------------------------------------------

* With the stimulus at the non-inverting input and in driven only through
* R1 C1, the return ratio is v(in) over the differential input.
alter vinol acmag = 0
alter vinol dc = $vmid
alter vinj acmag = 1
ac dec 40 1e5 1e10
let loop = v(in)/(v(xlp.ref)-v(in))
let loop_db = db(loop)
let loop_phase = 180/pi*phase(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
let ugf_mhz = ugf/1e6
let phase_margin_deg = 180+phase_at_ugf
if phase_at_ugf > 0
  let phase_margin_deg = phase_at_ugf-180
end
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* ----------------------------------------------------------------------------
* Preset switch on-resistance
* ----------------------------------------------------------------------------

* The open-loop copy is preset with its input at the level that puts its
* output at vdd/2, so both ends of the switch sit near vref with no current.
* The channel conductances at that point give the switch's resistance.
alter vinj acmag = 0
alter vpreol dc = $vsupply
alter vinol dc = $in_mid_fine
op
let r_preset_ohm = 1/(@n.xol.nmn_pre[gds] + @n.xol.nmp_pre[gds])
let r_preset_pct = 100*r_preset_ohm/(4.7e3*rscale_value)
let preset_vds_mv = 1000*abs(v(xol.mid)-v(inol))
echo "preset_vds_mv = $&preset_vds_mv"
if preset_vds_mv < 5
  echo "r_preset_ohm = $&r_preset_ohm"
  echo "r_preset_pct = $&r_preset_pct"
end
.endc

.end
