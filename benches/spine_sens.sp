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
* Phase 0 at 4 GHz, other phases held low
* ----------------------------------------------------------------------------
* Only the west chain of phase 0 is offset, so the other phases stay still
* and the run takes fewer steps. Their buffers and taps still load the spine.

Vsrc0  src0 0     PULSE(0 {vdd} 100p 20p 20p 105p 250p)
Rsrc0  src0 in0   50
Vsrc1  src1 0     0
Rsrc1  src1 in1   50
Vsrc2  src2 0     0
Rsrc2  src2 in2   50
Vsrc3  src3 0     0
Rsrc3  src3 in3   50
Vsrc4  src4 0     0
Rsrc4  src4 in4   50
Vsrc5  src5 0     0
Rsrc5  src5 in5   50
Vsrc6  src6 0     0
Rsrc6  src6 in6   50
Vsrc7  src7 0     0
Rsrc7  src7 in7   50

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
* is offset by 20 mV in turn, and the first lane 0 edges after 0.35 ns are
* compared with the run without offset. The spacing of two phases takes two
* independent chains, so its sigma is the root sum of squares times sqrt(2).

.control
set offset = 0.02
set tstop = 0.65n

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
if tlast < 0.649n
  echo "error: transient ended at $&tlast"
  quit 1
end
let vmid = 0.5*v(vdd)[0]
set vmid = "$&vmid"
let t_rise = 0
let t_fall = 0
meas tran t_rise when v(l0p0)=$vmid rise=1 td=0.35n > /dev/null
meas tran t_fall when v(l0p0)=$vmid fall=1 td=0.35n > /dev/null
if t_rise < 0.35n | t_fall < 0.35n
  echo "error: lane 0 edges not found"
  quit 1
end
set t_rise0 = "$&t_rise"
set t_fall0 = "$&t_fall"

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
    if tlast < 0.649n
      echo "error: transient ended at $&tlast"
      quit 1
    end
    let t_rise = 0
    let t_fall = 0
    meas tran t_rise when v(l0p0)=$vmid rise=1 td=0.35n > /dev/null
    meas tran t_fall when v(l0p0)=$vmid fall=1 td=0.35n > /dev/null
    if t_rise < 0.35n | t_fall < 0.35n
      echo "error: lane 0 edges not found"
      quit 1
    end
    let shift_rise = 1e12*(t_rise - $t_rise0)
    let shift_fall = 1e12*(t_fall - $t_fall0)
    echo "shift_{$cell}_{$device}_rise_ps = $&shift_rise"
    echo "shift_{$cell}_{$device}_fall_ps = $&shift_fall"
    let sum = $sum_rise + shift_rise^2
    set sum_rise = "$&sum"
    let sum = $sum_fall + shift_fall^2
    set sum_fall = "$&sum"
    alter n.xspine.{$cell}.{$device} delvtrand = 0
  end
end

let sigma_chain_rise_ps = sqrt(2*$sum_rise)
let sigma_chain_fall_ps = sqrt(2*$sum_fall)
let sigma_chain_ps = sigma_chain_rise_ps
if sigma_chain_fall_ps > sigma_chain_rise_ps
  let sigma_chain_ps = sigma_chain_fall_ps
end
print sigma_chain_rise_ps
print sigma_chain_fall_ps
print sigma_chain_ps
.endc

.end
