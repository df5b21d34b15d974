kobringspine clock spine with lane taps at 4 GHz
* ============================================================================
* spine.sp  Spine delay, swing, slope, duty, spacing and power
* ============================================================================

.include cells/kbs_phase_buf.sp
.include cells/kbs_rep.sp
.include cells/kbs_tap.sp
.include cells/kbs_spine.sp
.include benches/kbs_pi_load.sp

.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The phase buffers and the lane loads have their own sources, so Vdd
* carries the spine and its taps alone.

Vdd   vdd   0 {vdd}
Vbuf  vddph 0 {vdd}
Vpi   vddpi 0 {vdd}

* ----------------------------------------------------------------------------
* Eight phases at 4 GHz, 50 ohm and 20 ps edges
* ----------------------------------------------------------------------------
* Each phase buffer also drives one more buffer, as the divider input and its
* dummies do in the ring.

Vsrc0  src0 0     PULSE(0 {vdd} 100p 20p 20p 105p 250p)
Rsrc0  src0 in0   50
Cwin0  in0  0     {0.15f*wire_scale}
Xbuf0  vddph 0 in0 ph0  kbs_phase_buf
Xdiv0  vddph 0 ph0 div0 kbs_phase_buf

Vsrc1  src1 0     PULSE(0 {vdd} {100p+1*31.25p} 20p 20p 105p 250p)
Rsrc1  src1 in1   50
Cwin1  in1  0     {0.15f*wire_scale}
Xbuf1  vddph 0 in1 ph1  kbs_phase_buf
Xdiv1  vddph 0 ph1 div1 kbs_phase_buf

Vsrc2  src2 0     PULSE(0 {vdd} {100p+2*31.25p} 20p 20p 105p 250p)
Rsrc2  src2 in2   50
Cwin2  in2  0     {0.15f*wire_scale}
Xbuf2  vddph 0 in2 ph2  kbs_phase_buf
Xdiv2  vddph 0 ph2 div2 kbs_phase_buf

Vsrc3  src3 0     PULSE(0 {vdd} {100p+3*31.25p} 20p 20p 105p 250p)
Rsrc3  src3 in3   50
Cwin3  in3  0     {0.15f*wire_scale}
Xbuf3  vddph 0 in3 ph3  kbs_phase_buf
Xdiv3  vddph 0 ph3 div3 kbs_phase_buf

Vsrc4  src4 0     PULSE(0 {vdd} {100p+4*31.25p} 20p 20p 105p 250p)
Rsrc4  src4 in4   50
Cwin4  in4  0     {0.15f*wire_scale}
Xbuf4  vddph 0 in4 ph4  kbs_phase_buf
Xdiv4  vddph 0 ph4 div4 kbs_phase_buf

Vsrc5  src5 0     PULSE(0 {vdd} {100p+5*31.25p} 20p 20p 105p 250p)
Rsrc5  src5 in5   50
Cwin5  in5  0     {0.15f*wire_scale}
Xbuf5  vddph 0 in5 ph5  kbs_phase_buf
Xdiv5  vddph 0 ph5 div5 kbs_phase_buf

Vsrc6  src6 0     PULSE(0 {vdd} {100p+6*31.25p} 20p 20p 105p 250p)
Rsrc6  src6 in6   50
Cwin6  in6  0     {0.15f*wire_scale}
Xbuf6  vddph 0 in6 ph6  kbs_phase_buf
Xdiv6  vddph 0 ph6 div6 kbs_phase_buf

Vsrc7  src7 0     PULSE(0 {vdd} {100p+7*31.25p} 20p 20p 105p 250p)
Rsrc7  src7 in7   50
Cwin7  in7  0     {0.15f*wire_scale}
Xbuf7  vddph 0 in7 ph7  kbs_phase_buf
Xdiv7  vddph 0 ph7 div7 kbs_phase_buf

* ----------------------------------------------------------------------------
* Spine and lane loads
* ----------------------------------------------------------------------------

Xspine vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+      l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7
+      l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7
+      l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7
+      l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7
+      kbs_spine

Xpi00 vddpi 0 l0p0 kbs_pi_load
Xpi01 vddpi 0 l0p1 kbs_pi_load
Xpi02 vddpi 0 l0p2 kbs_pi_load
Xpi03 vddpi 0 l0p3 kbs_pi_load
Xpi04 vddpi 0 l0p4 kbs_pi_load
Xpi05 vddpi 0 l0p5 kbs_pi_load
Xpi06 vddpi 0 l0p6 kbs_pi_load
Xpi07 vddpi 0 l0p7 kbs_pi_load

Xpi10 vddpi 0 l1p0 kbs_pi_load
Xpi11 vddpi 0 l1p1 kbs_pi_load
Xpi12 vddpi 0 l1p2 kbs_pi_load
Xpi13 vddpi 0 l1p3 kbs_pi_load
Xpi14 vddpi 0 l1p4 kbs_pi_load
Xpi15 vddpi 0 l1p5 kbs_pi_load
Xpi16 vddpi 0 l1p6 kbs_pi_load
Xpi17 vddpi 0 l1p7 kbs_pi_load

Xpi20 vddpi 0 l2p0 kbs_pi_load
Xpi21 vddpi 0 l2p1 kbs_pi_load
Xpi22 vddpi 0 l2p2 kbs_pi_load
Xpi23 vddpi 0 l2p3 kbs_pi_load
Xpi24 vddpi 0 l2p4 kbs_pi_load
Xpi25 vddpi 0 l2p5 kbs_pi_load
Xpi26 vddpi 0 l2p6 kbs_pi_load
Xpi27 vddpi 0 l2p7 kbs_pi_load

Xpi30 vddpi 0 l3p0 kbs_pi_load
Xpi31 vddpi 0 l3p1 kbs_pi_load
Xpi32 vddpi 0 l3p2 kbs_pi_load
Xpi33 vddpi 0 l3p3 kbs_pi_load
Xpi34 vddpi 0 l3p4 kbs_pi_load
Xpi35 vddpi 0 l3p5 kbs_pi_load
Xpi36 vddpi 0 l3p6 kbs_pi_load
Xpi37 vddpi 0 l3p7 kbs_pi_load

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
* Edges are taken after 0.9 ns, from half a phase step (15.6 ps) ahead of the
* lane 0 phase 0 edge, so every tap is caught in the same cycle. The step is
* held to 0.5 ps, because a 2 ps step moves the spacing at the taps by about
* 0.3 ps. The slope is taken between 40% and 60% of the supply, as in the
* whole-chain bench. The ideal sources leave out the ring's own duty error,
* which the phase buffers' ratio corrects, so the duty cycle here is not the
* product's.

.control
set tstop = 1.6n
tran 0.5p $tstop 0 0.5p

let tlast = time[length(time)-1]
if tlast < 1.599n
  echo "error: transient ended at $&tlast"
  quit 1
end

let vsupply = v(vdd)[0]
let vmid = 0.5*vsupply
let vbelow = 0.4*vsupply
let vabove = 0.6*vsupply
set vmid = "$&vmid"
set vbelow = "$&vbelow"
set vabove = "$&vabove"
let period = 250p
let step = 31.25p

* power of spine and taps over two cycles
let isupply = 0
meas tran isupply avg i(Vdd) from=0.85n to=1.35n > /dev/null
if isupply >= 0
  echo "error: supply current not measured"
  quit 1
end
let power_mw = -isupply*vsupply*1e3

* delay, phase buffer to lane 0 tap
let t_ph_rise = 0
let t_ph_fall = 0
let t_far_rise = 0
let t_far_fall = 0
meas tran t_ph_rise when v(ph0)=$vmid rise=1 td=0.9n > /dev/null
set tref = "$&t_ph_rise"
meas tran t_ph_fall when v(ph0)=$vmid fall=1 td=$tref > /dev/null
meas tran t_far_rise when v(l0p0)=$vmid rise=1 td=$tref > /dev/null
set tref = "$&t_ph_fall"
meas tran t_far_fall when v(l0p0)=$vmid fall=1 td=$tref > /dev/null
if t_ph_rise < 0.9n | t_ph_fall < 0.9n | t_far_rise < 0.9n | t_far_fall < 0.9n
  echo "error: delay edges not found"
  quit 1
end
let delay_rise = t_far_rise - t_ph_rise
let delay_fall = t_far_fall - t_ph_fall
let delay_far_ps = 1e12*delay_rise
if delay_fall > delay_rise
  let delay_far_ps = 1e12*delay_fall
end

* window for the far taps
let twindow = t_far_rise - 0.5*step
set twindow = "$&twindow"

* swing, slope at the crossing and duty at lanes 0 and 3
let tcycle = twindow + period
set tcycle = "$&tcycle"
let swing_far_mv = 1e4
let slope_far_mv_per_ps = 1e4
let center_far_mv = 0
let duty_far_pct = 50
foreach node l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7 l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7
  let tr_$node = 0
  let tf = 0
  let tn = 0
  let vtop = 0
  let vbottom = 0
  let r1 = 0
  let r2 = 0
  let f1 = 0
  let f2 = 0
  meas tran vtop max v($node) from=$twindow to=$tcycle > /dev/null
  meas tran vbottom min v($node) from=$twindow to=$tcycle > /dev/null
  meas tran tr_$node when v($node)=$vmid rise=1 td=$twindow > /dev/null
  let first = tr_$node
  set tedge = "$&first"
  meas tran r1 when v($node)=$vbelow rise=1 td=$twindow > /dev/null
  meas tran r2 when v($node)=$vabove rise=1 td=$twindow > /dev/null
  meas tran tf when v($node)=$vmid fall=1 td=$tedge > /dev/null
  meas tran f2 when v($node)=$vabove fall=1 td=$tedge > /dev/null
  meas tran f1 when v($node)=$vbelow fall=1 td=$tedge > /dev/null
  set tedge = "$&tf"
  meas tran tn when v($node)=$vmid rise=1 td=$tedge > /dev/null
  if vtop <= vbottom | first < twindow | r1 < twindow | r2 <= r1 | tf < first | f2 < first | f1 <= f2 | tn < tf
    echo "error: edges of $node not found"
    quit 1
  end
  let swing = 1e3*(vtop - vbottom)
  if swing < swing_far_mv
    let swing_far_mv = swing
  end
  let center = 1e3*(0.5*(vtop + vbottom) - vmid)
  if abs(center) > abs(center_far_mv)
    let center_far_mv = center
  end
  let slope = 1e3*(vabove - vbelow)/(1e12*(r2 - r1))
  if slope < slope_far_mv_per_ps
    let slope_far_mv_per_ps = slope
  end
  let slope = 1e3*(vabove - vbelow)/(1e12*(f1 - f2))
  if slope < slope_far_mv_per_ps
    let slope_far_mv_per_ps = slope
  end
  let duty = 100*(tf - first)/(tn - first)
  if abs(duty - 50) > abs(duty_far_pct - 50)
    let duty_far_pct = duty
  end
end

* adjacent-phase spacing at lanes 0 and 3, phase 7 to the next phase 0 included
let spacing_error_ps = 0
foreach lane l0 l3
  set prev = 0
  foreach k 1 2 3 4 5 6 7 0
    let spacing = tr_{$lane}p$k - tr_{$lane}p$prev
    if spacing < 0
      let spacing = spacing + period
    end
    let error = 1e12*abs(spacing - step)
    if error > spacing_error_ps
      let spacing_error_ps = error
    end
    set prev = $k
  end
end
let spacing_error_ps = floor(1000*spacing_error_ps + 0.5)/1000

print delay_far_ps
print swing_far_mv
print center_far_mv
print slope_far_mv_per_ps
print duty_far_pct
print spacing_error_ps
print power_mw
.endc

.end
