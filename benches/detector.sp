kobringspine detector charge against phase error testbench

* ============================================================================
* detector.sp  Charge per reference cycle of detector, pump and filter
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
* Reference at 250 MHz, fb 4 ps later every cycle from 30 ps early
* ----------------------------------------------------------------------------

Vrefsrc refsrc 0 PULSE(0 {vdd} 2n 20p 20p 1980p 4n)
Rref    refsrc ref 50
Cref    ref    0   {20f*wire_scale}

* divider output stage, which inverts
Vfbsrc  fbsrc  0 PULSE({vdd} 0 1.97n 20p 20p 1982p 4.004n)
Rfb     fbsrc  fbdrv 50
Nmp_fb  fb     fbdrv vddf vddf pmos_lvt nfin=4 l=21n
Nmn_fb  fb     fbdrv 0    0    nmos_lvt nfin=4 l=21n
Cfbdrv  fbdrv  0   {0.15f*wire_scale}
Cfb     fb     0   {0.15f*wire_scale}

* ----------------------------------------------------------------------------
* Codes and enables, trim code 26 (the trimmed code at tt and N = 16)
* ----------------------------------------------------------------------------

Vpre   preset  0 PWL(0 {vdd} 1n {vdd} 1.02n 0)
Vpe    pump_en 0 PWL(0 0 1.5n 0 1.52n {vdd})
Vlf    lf_en   0 {vdd}
Vvsel  vsel    0 0
Vlow   low     0 0
Vhigh  high    0 {vdd}

* ----------------------------------------------------------------------------
* Bias, detector, pump and filter as connected in the loop
* ----------------------------------------------------------------------------

Xbias vdd 0 vdd vbn vbp vbnc vbpc kbs_bias
Xpfd  vdd 0 pump_en ref fb up upb dn dnb vdd vdd kbs_pfd
Xcp   vdd 0 pump_en up upb dn dnb vg vref low high low high high low
+     vbn vbp vbnc vbpc kbs_cp
Xlf   vdd 0 vg vctrl vref preset vsel lf_en vbn vbp kbs_lf

* ring footers, four stages held static
Xst1 vddr 0 vctrl 0 vddr sp1 sn1 0 0 0 kbs_ring_stage
Xst2 vddr 0 vctrl 0 vddr sp2 sn2 0 0 0 kbs_ring_stage
Xst3 vddr 0 vctrl 0 vddr sp3 sn3 0 0 0 kbs_ring_stage
Xst4 vddr 0 vctrl 0 vddr sp4 sn4 0 0 0 kbs_ring_stage

.csparam c1v = {30p*cscale}

.control
set noaskquit
tran 2p 68n 0 2p
let tend = time[length(time)-1]
if tend < 67.99e-9
  echo "ERROR: run stopped at $&tend s"
end

* C1's voltage 2 ns after each reference edge, and each cycle's error
let vhalf = v(vdd)[0]/2
let vc1 = v(xlf.mid) - v(vg)
let cycles = 16
let sample = vector(16)
let error = vector(16)
let k = 0
while k lt cycles
  let ts = 4e-9 + 4e-9*k
  let tw = ts - 2.5e-9
  meas tran vs find vc1 at=$&ts > /dev/null
  meas tran tref when v(ref)=$&vhalf rise=1 td=$&tw > /dev/null
  meas tran tfb when v(fb)=$&vhalf rise=1 td=$&tw > /dev/null
  let sample[$&k] = vs
  let error[$&k] = (tfb - tref)*1e12
  let k = k + 1
end

* least-squares line of charge against error, cycles 3 to 15
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 3
while k lt cycles
  let kp = k - 1
  let q = (sample[$&k] - sample[$&kp])*c1v*1e15
  let x = error[$&k]
  let n = n + 1
  let sx = sx + x
  let sy = sy + q
  let sxx = sxx + x*x
  let sxy = sxy + x*q
  let k = k + 1
end
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let intercept = (sy - slope*sx)/n
let detector_gain_ua = slope*1000
let detector_offset_ps = -intercept/slope
let first = error[3]
let last = error[15]
echo "error_first_ps = $&first"
echo "error_last_ps = $&last"
echo "detector_gain_ua = $&detector_gain_ua"
let offset_magnitude_ps = abs(detector_offset_ps)
echo "detector_offset_ps = $&detector_offset_ps"
echo "offset_magnitude_ps = $&offset_magnitude_ps"
.endc

.end
