kobringspine spine offset sensitivity, one far chain
* ============================================================================
* spine_sens.sp  Per-device offset sensitivity of a far chain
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

Vdd   vdd   0 {vdd}
Vbuf  vddph 0 {vdd}
Vpi   vddpi 0 {vdd}

* ----------------------------------------------------------------------------
* Eight phases at 4 GHz, 50 ohm and 20 ps edges
* ----------------------------------------------------------------------------
* Every phase runs, so that each lane 0 phase sees its neighbours' loads and
* supply as in the spine. Only the west chain of phase 0 is offset.

Vsrc0  src0 0     PULSE(0 {vdd} 100p 20p 20p 105p 250p)
Rsrc0  src0 in0   50
Cwin0  in0  0     {0.15f*wire_scale}
Vsrc1  src1 0     PULSE(0 {vdd} {100p+1*31.25p} 20p 20p 105p 250p)
Rsrc1  src1 in1   50
Cwin1  in1  0     {0.15f*wire_scale}
Vsrc2  src2 0     PULSE(0 {vdd} {100p+2*31.25p} 20p 20p 105p 250p)
Rsrc2  src2 in2   50
Cwin2  in2  0     {0.15f*wire_scale}
Vsrc3  src3 0     PULSE(0 {vdd} {100p+3*31.25p} 20p 20p 105p 250p)
Rsrc3  src3 in3   50
Cwin3  in3  0     {0.15f*wire_scale}
Vsrc4  src4 0     PULSE(0 {vdd} {100p+4*31.25p} 20p 20p 105p 250p)
Rsrc4  src4 in4   50
Cwin4  in4  0     {0.15f*wire_scale}
Vsrc5  src5 0     PULSE(0 {vdd} {100p+5*31.25p} 20p 20p 105p 250p)
Rsrc5  src5 in5   50
Cwin5  in5  0     {0.15f*wire_scale}
Vsrc6  src6 0     PULSE(0 {vdd} {100p+6*31.25p} 20p 20p 105p 250p)
Rsrc6  src6 in6   50
Cwin6  in6  0     {0.15f*wire_scale}
Vsrc7  src7 0     PULSE(0 {vdd} {100p+7*31.25p} 20p 20p 105p 250p)
Rsrc7  src7 in7   50
Cwin7  in7  0     {0.15f*wire_scale}

Xbuf0  vddph 0 in0 ph0  kbs_phase_buf
Xdiv0  vddph 0 ph0 div0 kbs_phase_buf
Xbuf1  vddph 0 in1 ph1  kbs_phase_buf
Xdiv1  vddph 0 ph1 div1 kbs_phase_buf
Xbuf2  vddph 0 in2 ph2  kbs_phase_buf
Xdiv2  vddph 0 ph2 div2 kbs_phase_buf
Xbuf3  vddph 0 in3 ph3  kbs_phase_buf
Xdiv3  vddph 0 ph3 div3 kbs_phase_buf
Xbuf4  vddph 0 in4 ph4  kbs_phase_buf
Xdiv4  vddph 0 ph4 div4 kbs_phase_buf
Xbuf5  vddph 0 in5 ph5  kbs_phase_buf
Xdiv5  vddph 0 ph5 div5 kbs_phase_buf
Xbuf6  vddph 0 in6 ph6  kbs_phase_buf
Xdiv6  vddph 0 ph6 div6 kbs_phase_buf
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
* Offset check
* ----------------------------------------------------------------------------
* A lone device at half supply shows that delvtrand reaches the model and
* moves the current before any chain device is offset.

Vchkd chkd 0 {vdd}
Vchkg chkg 0 {vdd/2}
Nchk  chkd chkg 0 0 nmos_lvt nfin=2 l=21n

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
* Each device of the west chain of phase 0 (both repeaters and the lane 0 tap)
* is offset by 20 mV in turn, and the eight lane 0 edges of one cycle after
* 0.9 ns are compared with the run without offset. An offset moves its own
* phase, and so the two pairs on either side of it, so the shifts are taken
* as pair errors. With one such chain on each of the eight phases, the sigma
* per pair is the root of the sum of squares over devices and pairs.

.control
set offset = 0.02
set tstop = 1.2n
set nodes = ( l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7 )

op
let ichk = -i(Vchkd)
set ichk = "$&ichk"
alter nchk delvtrand = $offset
op
let offset_current_pct = 100*(-i(Vchkd)/$ichk - 1)
alter nchk delvtrand = 0
print offset_current_pct
if abs(offset_current_pct) < 1
  echo "error: delvtrand does not move the drain current"
  quit 1
end

* run without offset
tran 0.5p $tstop 0 0.5p
let tlast = time[length(time)-1]
if tlast < 1.199n
  echo "error: transient ended at $&tlast"
  quit 1
end
let vmid = 0.5*v(vdd)[0]
set vmid = "$&vmid"
set baseplot = $curplot
let base_rise = vector(8)
let base_fall = vector(8)
let k = 0
foreach node $nodes
  let t_rise = 0
  let t_fall = 0
  meas tran t_rise when v($node)=$vmid rise=1 td=0.9n > /dev/null
  meas tran t_fall when v($node)=$vmid fall=1 td=0.9n > /dev/null
  if t_rise < 0.9n | t_fall < 0.9n
    echo "error: edges of $node not found"
    quit 1
  end
  let base_rise[$&k] = t_rise
  let base_fall[$&k] = t_fall
  let k = k + 1
end

* one device at a time
set sum_rise = 0
set sum_fall = 0
foreach cell xrep_w0a xrep_w0b xtap_l0p0
  foreach device nmp1 nmn1 nmp2 nmn2
    alter n.xspine.{$cell}.{$device} delvtrand = $offset
    let applied = @n.xspine.{$cell}.{$device}[delvtrand]
    if applied ne $offset
      echo "error: offset not applied to {$cell}.{$device}"
      quit 1
    end
    tran 0.5p $tstop 0 0.5p
    let tlast = time[length(time)-1]
    if tlast < 1.199n
      echo "error: transient ended at $&tlast"
      quit 1
    end
    let base_rise = {$baseplot}.base_rise
    let base_fall = {$baseplot}.base_fall
    let shift_rise = vector(8)
    let shift_fall = vector(8)
    let k = 0
    foreach node $nodes
      let t_rise = 0
      let t_fall = 0
      meas tran t_rise when v($node)=$vmid rise=1 td=0.9n > /dev/null
      meas tran t_fall when v($node)=$vmid fall=1 td=0.9n > /dev/null
      if t_rise < 0.9n | t_fall < 0.9n
        echo "error: edges of $node not found"
        quit 1
      end
      let shift_rise[$&k] = 1e12*(t_rise - base_rise[k])
      let shift_fall[$&k] = 1e12*(t_fall - base_fall[k])
      let k = k + 1
    end
    let largest = vecmax(abs(shift_rise))
    if vecmax(abs(shift_fall)) > largest
      let largest = vecmax(abs(shift_fall))
    end
    echo "shift_{$cell}_{$device}_ps = $&largest"
    let sum_rise = $sum_rise
    let sum_fall = $sum_fall
    let k = 0
    while k < 8
      let next = k + 1 - 8*floor((k + 1)/8)
      let step_rise = shift_rise[next] - shift_rise[k]
      let step_fall = shift_fall[next] - shift_fall[k]
      let sum_rise = sum_rise + step_rise*step_rise
      let sum_fall = sum_fall + step_fall*step_fall
      let k = k + 1
    end
    set sum_rise = "$&sum_rise"
    set sum_fall = "$&sum_fall"
    alter n.xspine.{$cell}.{$device} delvtrand = 0
  end
end

let sigma_chain_rise_ps = sqrt($sum_rise)
let sigma_chain_fall_ps = sqrt($sum_fall)
let sigma_chain_ps = sigma_chain_rise_ps
if sigma_chain_fall_ps > sigma_chain_rise_ps
  let sigma_chain_ps = sigma_chain_fall_ps
end
print sigma_chain_rise_ps
print sigma_chain_fall_ps
print sigma_chain_ps
.endc

.end
