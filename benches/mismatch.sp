kobringspine ring and spine with threshold mismatch
* ============================================================================
* mismatch.sp  Ring, spine and lane loads for the mismatch runs
* ============================================================================
* model/mismatch.py sets the band code and the start of vctrl as parameters
* ahead of this deck, and adds the offsets, the servo and the analysis.

.include cells/kbs_ring_stage.sp
.include cells/kbs_phase_buf.sp
.include cells/kbs_div2.sp
.include cells/kbs_rep.sp
.include cells/kbs_tap.sp
.include cells/kbs_ring.sp
.include cells/kbs_spine.sp
.include benches/kbs_pi_load.sp

.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The spine and its taps have their own source, so Vsp carries their power
* alone.

Vdd   vdd   0 {vdd}
Vsp   vddsp 0 {vdd}
Vpi   vddpi 0 {vdd}

* ----------------------------------------------------------------------------
* Control voltage and band code
* ----------------------------------------------------------------------------
* vctrl stands for the filter output, as in the ring bench, and is moved by
* the servo during the run.

Vctrl  vctrl 0 {vstart}
Vb0    b0src 0 {band0*vdd}
Vb1    b1src 0 {band1*vdd}
Vb2    b2src 0 {band2*vdd}
Rb0    b0src b0 50
Rb1    b1src b1 50
Rb2    b2src b2 50

Cwctrl vctrl 0 {0.15f*wire_scale}
Cwb0   b0    0 {0.15f*wire_scale}
Cwb1   b1    0 {0.15f*wire_scale}
Cwb2   b2    0 {0.15f*wire_scale}

* ----------------------------------------------------------------------------
* Ring, divider input and spine
* ----------------------------------------------------------------------------

Xring  vdd 0 vctrl b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk kbs_ring
Xdiv   vdd 0 divclk q qb kbs_div2

Xspine vddsp 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+      l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7
+      l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7
+      l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7
+      l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7
+      kbs_spine

* ----------------------------------------------------------------------------
* Lane loads on their own supply
* ----------------------------------------------------------------------------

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
* Start
* ----------------------------------------------------------------------------
* common-mode power-up state of the ring bench, no differential kick

.ic v(xring.r1p)={vdd} v(xring.r1n)={vdd} v(xring.r2p)=0     v(xring.r2n)=0
+   v(xring.r3p)={vdd} v(xring.r3n)={vdd} v(xring.r4p)=0     v(xring.r4n)=0

.end
