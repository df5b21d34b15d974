kobringspine phase-frequency detector testbench
* ============================================================================
* pfd.sp  Gain, reset pulse, skew and power of kbs_pfd
* ============================================================================

.include cells/kbs_bias.sp
.include cells/kbs_pfd.sp
.include cells/kbs_cp.sp

.option method=trap
.param fbshift=0 enrise=10n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vdrive vddf   0 {vdd}
Vpump  vddp   0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Cycle k has its ref edge at 1 ns + 4 ns k and its fb edge at the offset
* below (positive when ref leads). fbshift removes the delay of the divider
* stand-in, so that the offsets hold at the pins.
*
*   cycle   0  1    2    3   4   5   6
*   offset  0  +20  -20  +1  -1  +5  -5   ps

Vref   refsrc 0 PULSE(0 {vdd} 1n 20p 20p 1980p 4n)
Rref   refsrc ref 50
Cwref  ref    0   {20f*wire_scale}     $ 100 um route from the macro edge

Ven    ensrc  0 PWL(0 0 {enrise} 0 {enrise+20p} {vdd})
Ren    ensrc  en  50
Cwen   en     0   {0.15f*wire_scale}

* inverted, since the divider stand-in inverts
Vfb    fbsrc  0 PWL(0 {vdd}
+ {(1000+0+fbshift)*1e-12} {vdd} {(1020+0+fbshift)*1e-12} 0 {(3000+0+fbshift)*1e-12} 0 {(3020+0+fbshift)*1e-12} {vdd}
+ {(5000+20+fbshift)*1e-12} {vdd} {(5020+20+fbshift)*1e-12} 0 {(7000+20+fbshift)*1e-12} 0 {(7020+20+fbshift)*1e-12} {vdd}
+ {(9000-20+fbshift)*1e-12} {vdd} {(9020-20+fbshift)*1e-12} 0 {(11000-20+fbshift)*1e-12} 0 {(11020-20+fbshift)*1e-12} {vdd}
+ {(13000+1+fbshift)*1e-12} {vdd} {(13020+1+fbshift)*1e-12} 0 {(15000+1+fbshift)*1e-12} 0 {(15020+1+fbshift)*1e-12} {vdd}
+ {(17000-1+fbshift)*1e-12} {vdd} {(17020-1+fbshift)*1e-12} 0 {(19000-1+fbshift)*1e-12} 0 {(19020-1+fbshift)*1e-12} {vdd}
+ {(21000+5+fbshift)*1e-12} {vdd} {(21020+5+fbshift)*1e-12} 0 {(23000+5+fbshift)*1e-12} 0 {(23020+5+fbshift)*1e-12} {vdd}
+ {(25000-5+fbshift)*1e-12} {vdd} {(25020-5+fbshift)*1e-12} 0)
Rfb    fbsrc  fbdrv 50
Cwfbdrv fbdrv 0   {0.15f*wire_scale}

* divider output stage
Nmp_fb fb fbdrv vddf vddf pmos_lvt nfin=4 l=21n   $ output inverter of kbs_div789
Nmn_fb fb fbdrv 0    0    nmos_lvt nfin=4 l=21n
Cwfb   fb 0     {0.15f*wire_scale}

* ----------------------------------------------------------------------------
* Detector and pump
* ----------------------------------------------------------------------------

* input enables, both high except in the forced runs
.param refen_on=1 fben_on=1
Vrefen ref_en 0 {vdd*refen_on}
Vfben  fb_en  0 {vdd*fben_on}

Xpfd vdd 0 en ref fb up upb dn dnb ref_en fb_en kbs_pfd

* pump at code 18 on its own supply with its bias, out held at vref
Vvref  vref   0 {vdd/2}
Vout   out    0 {vdd/2}
Xbias vddp 0 vddp vbn vbp vbnc vbpc kbs_bias
Xcp vddp 0 vddp up upb dn dnb out vref 0 vddp 0 0 vddp 0 vbn vbp vbnc vbpc kbs_cp

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set noaskquit

* en held low over the edges of cycle 0: calibration and pulse count
tran 1p 1.2n 0 1p
let vh = 0.5*v(vdd)[0]
let tref = -1
let tfb = -1
meas tran tref when v(ref)=$&vh rise=1 > /dev/null
meas tran tfb when v(fb)=$&vh rise=1 > /dev/null
if tref < 0 or tfb < 0
  echo "Error: calibration edges not found"
end
let calib = -(tfb - tref)*1e12
echo "fb stand-in correction $&calib ps"

let pulses = 0
meas tran peak max v(up) from=0.7n to=1.2n > /dev/null
if peak > vh
  let pulses = pulses + 1
end
meas tran peak max v(dn) from=0.7n to=1.2n > /dev/null
if peak > vh
  let pulses = pulses + 1
end

set enpulses = $&pulses
alterparam fbshift = $&calib
alterparam enrise = 0.5n
reset

* Steps of 1 ps. At 5 ps the widths move by up to 0.6 ps and the charge
* readings at 1 ps error by up to 1 ps, and runs at 3 ps and 5 ps stopped
* with a time step too small at the ref pin.
tran 1p 25.25n 0 1p
let vh = 0.5*v(vdd)[0]
let tend = time[length(time)-1]
if tend < 25.24e-9
  echo "Error: run stopped early"
end
let failed = 0

* up and dn widths
let wup = vector(7)*0
let wdn = vector(7)*0
let k = 0
while k < 7
  let ts = 0.7e-9 + k*4e-9
  let w = -1
  meas tran w trig v(up) val=$&vh rise=1 td=$&ts targ v(up) val=$&vh fall=1 td=$&ts > /dev/null
  if w < 0
    let failed = failed + 1
  end
  let wup[k] = w*1e12
  let w = -1
  meas tran w trig v(dn) val=$&vh rise=1 td=$&ts targ v(dn) val=$&vh fall=1 td=$&ts > /dev/null
  if w < 0
    let failed = failed + 1
  end
  let wdn[k] = w*1e12
  let a = wup[k]
  let b = wdn[k]
  echo "cycle $&k up $&a ps dn $&b ps"
  let k = k + 1
end
let diff = wup - wdn

* crossing skew of both complementary pairs, cycles 0 to 2
let worst = 0
let k = 0
while k < 3
  let ts = 0.7e-9 + k*4e-9
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  let t5 = -1
  let t6 = -1
  let t7 = -1
  let t8 = -1
  meas tran t1 when v(up)=$&vh rise=1 td=$&ts > /dev/null
  meas tran t2 when v(upb)=$&vh fall=1 td=$&ts > /dev/null
  meas tran t3 when v(up)=$&vh fall=1 td=$&ts > /dev/null
  meas tran t4 when v(upb)=$&vh rise=1 td=$&ts > /dev/null
  meas tran t5 when v(dn)=$&vh rise=1 td=$&ts > /dev/null
  meas tran t6 when v(dnb)=$&vh fall=1 td=$&ts > /dev/null
  meas tran t7 when v(dn)=$&vh fall=1 td=$&ts > /dev/null
  meas tran t8 when v(dnb)=$&vh rise=1 td=$&ts > /dev/null
  if t1 < 0 or t2 < 0 or t3 < 0 or t4 < 0 or t5 < 0 or t6 < 0 or t7 < 0 or t8 < 0
    let failed = failed + 1
  end
  let a = (t2 - t1)*1e12
  let b = (t4 - t3)*1e12
  let c = (t6 - t5)*1e12
  let d = (t8 - t7)*1e12
  echo "cycle $&k bar minus true crossing, up $&a $&b ps, dn $&c $&d ps"
  let worst = max(worst, abs(a))
  let worst = max(worst, abs(b))
  let worst = max(worst, abs(c))
  let worst = max(worst, abs(d))
  let k = k + 1
end

* net pump charge in each cycle, up to the falling input edges
let charge = vector(7)*0
let k = 0
while k < 7
  let ts = 0.7e-9 + k*4e-9
  let te = ts + 2.2e-9
  let q = 1
  meas tran q integ i(Vout) from=$&ts to=$&te > /dev/null
  if q > 0.5
    let failed = failed + 1
  end
  let charge[k] = q
  let k = k + 1
end

* supply power over cycle 0
meas tran iavg avg i(Vdd) from=0.7n to=4.7n > /dev/null
let power = -iavg*v(vdd)[0]*1e6

* The static offset (cycle 0) comes from the slower ref edge at the input
* buffer. The dead zone is judged about it: the smallest listed error from
* which every listed error moves the width difference the right way by at
* least half the error, or 999 where even 20 ps does not.
let offset = diff[0]
let errors = vector(3)
let leads = vector(3)
let errors[0] = 20
let leads[0] = 1
let errors[1] = 5
let leads[1] = 5
let errors[2] = 1
let leads[2] = 3
let deadzone = 999
let holds = 1
let j = 0
while j < 3
  let e = errors[j]
  let kp = leads[j]
  let kn = kp + 1
  let dp = diff[kp] - offset
  let dm = diff[kn] - offset
  if dp < e/2 or dm > -e/2
    let holds = 0
  end
  if holds > 0
    let deadzone = e
  end
  let j = j + 1
end

* The same rule on the pump charge, with the error read as charge over
* the charge gain between -20 and +20 ps.
let slope = (charge[1] - charge[2])/40
let qdeadzone = 999
let holds = 1
let j = 0
while j < 3
  let e = errors[j]
  let kp = leads[j]
  let kn = kp + 1
  let dp = (charge[kp] - charge[0])/slope
  let dm = (charge[kn] - charge[0])/slope
  echo "error $&e ps, pump charge reads $&dp and $&dm ps"
  if dp < e/2 or dm > -e/2
    let holds = 0
  end
  if holds > 0
    let qdeadzone = e
  end
  let j = j + 1
end

if failed > 0
  echo "Error: $&failed measures failed"
end

let pulse = min(wup[0], wdn[0])
let gpos = diff[1]
let gneg = diff[2]
echo "reset_pulse_ps = $&pulse"
echo "offset_ps = $&offset"
echo "gain_pos_ps = $&gpos"
echo "gain_neg_ps = $&gneg"
echo "deadzone_ps = $&deadzone"
echo "charge_deadzone_ps = $&qdeadzone"
echo "skew_ps = $&worst"
echo "en_off_pulses = $enpulses"
echo "power_uw = $&power"

* Forced runs, one input blocked: the other side's output must rise at its
* first edge and stay high, and the blocked side's must stay low.
alterparam fben_on = 0
reset
tran 1p 9.5n 0 2p
let vh = 0.5*v(vdd)[0]
let missed = 0
meas tran low min v(up) from=1.5n to=9.5n > /dev/null
meas tran high max v(dn) from=0.6n to=9.5n > /dev/null
if low < vh or high > vh
  let missed = 1
  echo "fb_en low: up falls to $&low V, dn reaches $&high V"
end
set forced_up = $&missed

alterparam fben_on = 1
alterparam refen_on = 0
reset
tran 1p 9.5n 0 2p
let vh = 0.5*v(vdd)[0]
let missed = $forced_up
meas tran low min v(dn) from=1.5n to=9.5n > /dev/null
meas tran high max v(up) from=0.6n to=9.5n > /dev/null
if low < vh or high > vh
  let missed = missed + 1
  echo "ref_en low: dn falls to $&low V, up reaches $&high V"
end
echo "forced_failures = $&missed"
.endc

.end
