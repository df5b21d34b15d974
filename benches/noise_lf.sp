kobringspine filter noise testbench

* ============================================================================
* noise_lf.sp  Noise at vctrl of the open-loop filter in lock
* ============================================================================
* model/jitter.py sets the trim bits trim0 to trim5 and the locked control
* voltage vtarget as parameters.

.include cells/kbs_bias.sp
.include cells/kbs_cp.sp
.include cells/kbs_lf.sp
.include cells/kbs_ring_stage.sp

.option method=trap

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

* The ac value only names an input for the noise analysis, whose output
* noise at vctrl is what the script reads.
Vdd    vdd 0 dc {vdd} ac 1

* ----------------------------------------------------------------------------
* Codes and enables as the logic holds them in lock
* ----------------------------------------------------------------------------

Vpre   presrc  0 0
Rpre   presrc  preset  50    $ logic output, 50 ohm as in the other benches
Vpump  pumpsrc 0 {vdd}
Rpump  pumpsrc pump_en 50
Rlf    vdd     lf_en   50
Rvsel  0       vsel    50
Rt0    t0src   trim0   50
Rt1    t1src   trim1   50
Rt2    t2src   trim2   50
Rt3    t3src   trim3   50
Rt4    t4src   trim4   50
Rt5    t5src   trim5   50
Et0    t0src   0 vdd 0 {trim0}
Et1    t1src   0 vdd 0 {trim1}
Et2    t2src   0 vdd 0 {trim2}
Et3    t3src   0 vdd 0 {trim3}
Et4    t4src   0 vdd 0 {trim4}
Et5    t5src   0 vdd 0 {trim5}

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
* Bias, pump and filter as connected in the loop
* ----------------------------------------------------------------------------

* No up or dn pulse, so the pump output is its off switches: the state
* between two reference edges in lock, which is all but about 1% of a period.
Xbias vdd 0 vdd vbn vbp vbnc vbpc kbs_bias
Xcp   vdd 0 pump_en 0 vdd 0 vdd vg vref trim0 trim1 trim2 trim3 trim4 trim5
+     vbn vbp vbnc vbpc kbs_cp
Xlf   vdd 0 vg vctrl vref preset vsel lf_en vbn vbp kbs_lf

Cwvg  vg 0 {0.15f*wire_scale}   $ the pump-to-filter net

* ring footers, four stages held static
Xst1 vdd 0 vctrl 0 vdd sp1 sn1 0 0 0 kbs_ring_stage
Xst2 vdd 0 vctrl 0 vdd sp2 sn2 0 0 0 kbs_ring_stage
Xst3 vdd 0 vctrl 0 vdd sp3 sn3 0 0 0 kbs_ring_stage
Xst4 vdd 0 vctrl 0 vdd sp4 sn4 0 0 0 kbs_ring_stage

* ----------------------------------------------------------------------------
* Operating point hold
* ----------------------------------------------------------------------------

* In open loop the integrator has no DC feedback. Rhold closes it at DC and
* Ihold sets the level, standing for the average pump current that holds
* vctrl in lock. Against C1 the pair is open above a few Hz. Its noise, and
* that of the 50 ohm logic outputs, is left out of the sums by the script.
Rhold  vctrl vg 1g      $ 5 Hz against C1, far below the 100 kHz sweep start
Ihold  0     vg dc 0    $ set by the control block

.csparam vtarget   = {vtarget}
.csparam vdd_level = {vdd}

.control
set noaskquit

* Values that change between analyses live in the const plot, because every
* analysis opens a plot of its own.
let rset = 1e9
let iset = 0
let vset = 0
let vlast = 0
let ilast = 0
let ilo = 0
let ihi = 0

* Leakage into vg from the pump and the OTA input gives the hold node a
* conductance of its own, and the OTA output rails on a large step, so Ihold
* is found by secant steps from a first step of -Rhold, kept inside the
* bracket once one is known, until vctrl lies within 0.1 mV of vtarget. A
* plain secant left the stiff case at ff on the rails.

* ----------------------------------------------------------------------------
* Locked state, pump enabled, preset low
* ----------------------------------------------------------------------------

let iset = 0
let islope = 0
let havelo = 0
let havehi = 0
alter ihold dc = 0
repeat 16
  op
  let const.vset = v(vctrl)
  echo "hold $&iset $&vset"
  if abs(vset - vtarget) > 1e-4
    if vset > vtarget
      let const.ilo = iset
      let const.havelo = 1
    else
      let const.ihi = iset
      let const.havehi = 1
    end
    if islope = 0
      let const.islope = -rset
    else
      let slope = (vset - vlast)/(iset - ilast)
      if slope < 0 & abs(iset - ilast) > 1e-15
        let const.islope = slope
      end
    end
    let const.vlast = vset
    let const.ilast = iset
    let const.iset = iset - (vset - vtarget)/islope
    if havelo = 1 & havehi = 1
      if iset <= ilo | iset >= ihi
        let const.iset = (ilo + ihi)/2
      end
    end
    alter ihold dc = $&iset
  end
end
op
let vctrl_lock = v(vctrl)
echo "lock_vctrl_v = $&vctrl_lock"

* ----------------------------------------------------------------------------
* Noise by device and the pump's transimpedance
* ----------------------------------------------------------------------------

* The default sparse solver is kept, because KLU breaks the noise analysis.
set filetype=ascii
noise v(vctrl) vdd dec 20 1e4 1e9 1
setplot previous
write noise_lf.raw
setplot const
alter @vdd[acmag] = 0
alter @ihold[acmag] = 1
ac dec 20 1e4 1e9
let z_re = real(v(vctrl))
let z_im = imag(v(vctrl))
wrdata z_pump.txt z_re z_im
echo "noise_runs = 1"
.endc

.end
