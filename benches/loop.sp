kobringspine whole loop on transistors
* ============================================================================
* loop.sp  Closed loop with spine and lane loads
* ============================================================================
* model/bench.py sets the codes and the reference timing as parameters ahead
* of this deck, and adds the initial conditions and the analysis.

.include cells/kbs_bias.sp
.include cells/kbs_pfd.sp
.include cells/kbs_cp.sp
.include cells/kbs_lf.sp
.include cells/kbs_ring_stage.sp
.include cells/kbs_phase_buf.sp
.include cells/kbs_div2.sp
.include cells/kbs_div789.sp
.include cells/kbs_rep.sp
.include cells/kbs_tap.sp
.include cells/kbs_ring.sp
.include cells/kbs_spine.sp
.include cells/kbs_pll.sp
.include cells/kbs_top.sp
.include benches/kbs_pi_load.sp

.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vpi   vddpi 0 {vdd}

* ----------------------------------------------------------------------------
* Reference, 50 ohm and 20 ps edges
* ----------------------------------------------------------------------------

Vrefsrc refsrc 0 PULSE(0 {vdd} {tref0} 20p 20p {2n-20p} 4n)
Rref    refsrc ref 50
Cref    ref    0   {20f*wire_scale}     $ 100 um route from the macro edge

* ----------------------------------------------------------------------------
* Codes and enables, held by the logic during the run
* ----------------------------------------------------------------------------

Vbias  bias_en 0 {vdd}
Vlfen  lf_en   0 {vdd}
Vpump  pump_en 0 PWL(0 0 {tenable} 0 {tenable+20p} {vdd})
Vpre   preset  0 0
Vvsel  vsel    0 0
Vb0    b0      0 {band0*vdd}
Vb1    b1      0 {band1*vdd}
Vb2    b2      0 {band2*vdd}
Vt0    trim0   0 {trim0*vdd}
Vt1    trim1   0 {trim1*vdd}
Vt2    trim2   0 {trim2*vdd}
Vt3    trim3   0 {trim3*vdd}
Vt4    trim4   0 {trim4*vdd}
Vt5    trim5   0 {trim5*vdd}
Vm0    msel0   0 {msel0*vdd}
Vm1    msel1   0 {msel1*vdd}

* ----------------------------------------------------------------------------
* IP with lane loads
* ----------------------------------------------------------------------------

* pfd_en and cp_en share the one enable source, which the closing run
* alters by name, and both detector inputs are enabled
Xtop vdd 0 ref bias_en lf_en pump_en pump_en preset vsel b0 b1 b2
+    trim0 trim1 trim2 trim3 trim4 trim5 msel0 msel1 div_clk vdd vdd
+    l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7
+    l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7
+    l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7
+    l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 kbs_top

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

.end
