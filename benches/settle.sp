kobringspine settling run of the whole PLL on transistors

* ============================================================================
* settle.sp  PLL with its phase buffers loaded by the first spine stage
* ============================================================================
* model/bench.py sets the codes and the reference timing as parameters, and
* adds the initial conditions of the slow nodes and the analysis.

.include cells/kbs_bias.sp
.include cells/kbs_pfd.sp
.include cells/kbs_cp.sp
.include cells/kbs_lf.sp
.include cells/kbs_ring_stage.sp
.include cells/kbs_phase_buf.sp
.include cells/kbs_div2.sp
.include cells/kbs_div789.sp
.include cells/kbs_rep.sp
.include cells/kbs_ring.sp
.include cells/kbs_pll.sp

.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vload vload 0 {vdd}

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
* PLL
* ----------------------------------------------------------------------------

* pfd_en and cp_en share the one enable source, which the closing run
* alters by name, and both detector inputs are enabled
Xpll vdd 0 ref bias_en lf_en pump_en pump_en preset vsel b0 b1 b2
+    trim0 trim1 trim2 trim3 trim4 trim5 msel0 msel1
+    ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_clk vdd vdd kbs_pll

Cdiv div_clk 0 {0.15f*wire_scale}

* ----------------------------------------------------------------------------
* First spine stage on every phase, on a supply of its own
* ----------------------------------------------------------------------------

Xw0  vload 0 ph0 w0 kbs_rep
Xe0  vload 0 ph0 e0 kbs_rep
Xw1  vload 0 ph1 w1 kbs_rep
Xe1  vload 0 ph1 e1 kbs_rep
Xw2  vload 0 ph2 w2 kbs_rep
Xe2  vload 0 ph2 e2 kbs_rep
Xw3  vload 0 ph3 w3 kbs_rep
Xe3  vload 0 ph3 e3 kbs_rep
Xw4  vload 0 ph4 w4 kbs_rep
Xe4  vload 0 ph4 e4 kbs_rep
Xw5  vload 0 ph5 w5 kbs_rep
Xe5  vload 0 ph5 e5 kbs_rep
Xw6  vload 0 ph6 w6 kbs_rep
Xe6  vload 0 ph6 e6 kbs_rep
Xw7  vload 0 ph7 w7 kbs_rep
Xe7  vload 0 ph7 e7 kbs_rep

* first segments, a pi of two 10 fF each
Csw0a w0 0 {10f*wire_scale}
Csw0b w0 0 {10f*wire_scale}
Cse0a e0 0 {10f*wire_scale}
Cse0b e0 0 {10f*wire_scale}
Csw1a w1 0 {10f*wire_scale}
Csw1b w1 0 {10f*wire_scale}
Cse1a e1 0 {10f*wire_scale}
Cse1b e1 0 {10f*wire_scale}
Csw2a w2 0 {10f*wire_scale}
Csw2b w2 0 {10f*wire_scale}
Cse2a e2 0 {10f*wire_scale}
Cse2b e2 0 {10f*wire_scale}
Csw3a w3 0 {10f*wire_scale}
Csw3b w3 0 {10f*wire_scale}
Cse3a e3 0 {10f*wire_scale}
Cse3b e3 0 {10f*wire_scale}
Csw4a w4 0 {10f*wire_scale}
Csw4b w4 0 {10f*wire_scale}
Cse4a e4 0 {10f*wire_scale}
Cse4b e4 0 {10f*wire_scale}
Csw5a w5 0 {10f*wire_scale}
Csw5b w5 0 {10f*wire_scale}
Cse5a e5 0 {10f*wire_scale}
Cse5b e5 0 {10f*wire_scale}
Csw6a w6 0 {10f*wire_scale}
Csw6b w6 0 {10f*wire_scale}
Cse6a e6 0 {10f*wire_scale}
Cse6b e6 0 {10f*wire_scale}
Csw7a w7 0 {10f*wire_scale}
Csw7b w7 0 {10f*wire_scale}
Cse7a e7 0 {10f*wire_scale}
Cse7b e7 0 {10f*wire_scale}

.end
