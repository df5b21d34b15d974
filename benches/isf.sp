kobringspine ring impulse sensitivity and bias testbench

* ============================================================================
* isf.sp  Free-running ring at a held vctrl for charge kicks
* ============================================================================

.option method=trap

.include cells/kbs_ring_stage.sp
.include cells/kbs_phase_buf.sp
.include cells/kbs_rep.sp
.include cells/kbs_div2.sp
.include cells/kbs_ring.sp

* model/jitter.py sets vset and the band bits band0 to band2, and appends the
* kick sources and the control section.

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vdd    vdd 0 {vdd}
Vctrl  vctrl 0 {vset}   $ held, so the kicks alone move the phase

Vb0    b0src 0 {band0*vdd}
Vb1    b1src 0 {band1*vdd}
Vb2    b2src 0 {band2*vdd}
Rb0    b0src b0 50     $ logic output, as in the ring bench
Rb1    b1src b1 50
Rb2    b2src b2 50

* ----------------------------------------------------------------------------
* Ring and its loads, as in the ring bench
* ----------------------------------------------------------------------------

Xring  vdd 0 vctrl b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk kbs_ring

Xw0    vdd 0 ph0 w0 kbs_rep
Xe0    vdd 0 ph0 e0 kbs_rep
Xw1    vdd 0 ph1 w1 kbs_rep
Xe1    vdd 0 ph1 e1 kbs_rep
Xw2    vdd 0 ph2 w2 kbs_rep
Xe2    vdd 0 ph2 e2 kbs_rep
Xw3    vdd 0 ph3 w3 kbs_rep
Xe3    vdd 0 ph3 e3 kbs_rep
Xw4    vdd 0 ph4 w4 kbs_rep
Xe4    vdd 0 ph4 e4 kbs_rep
Xw5    vdd 0 ph5 w5 kbs_rep
Xe5    vdd 0 ph5 e5 kbs_rep
Xw6    vdd 0 ph6 w6 kbs_rep
Xe6    vdd 0 ph6 e6 kbs_rep
Xw7    vdd 0 ph7 w7 kbs_rep
Xe7    vdd 0 ph7 e7 kbs_rep

* first segments of the spine, a pi of two 10 fF each
Csw0a  w0 0 {10f*wire_scale}
Csw0b  w0 0 {10f*wire_scale}
Cse0a  e0 0 {10f*wire_scale}
Cse0b  e0 0 {10f*wire_scale}
Csw1a  w1 0 {10f*wire_scale}
Csw1b  w1 0 {10f*wire_scale}
Cse1a  e1 0 {10f*wire_scale}
Cse1b  e1 0 {10f*wire_scale}
Csw2a  w2 0 {10f*wire_scale}
Csw2b  w2 0 {10f*wire_scale}
Cse2a  e2 0 {10f*wire_scale}
Cse2b  e2 0 {10f*wire_scale}
Csw3a  w3 0 {10f*wire_scale}
Csw3b  w3 0 {10f*wire_scale}
Cse3a  e3 0 {10f*wire_scale}
Cse3b  e3 0 {10f*wire_scale}
Csw4a  w4 0 {10f*wire_scale}
Csw4b  w4 0 {10f*wire_scale}
Cse4a  e4 0 {10f*wire_scale}
Cse4b  e4 0 {10f*wire_scale}
Csw5a  w5 0 {10f*wire_scale}
Csw5b  w5 0 {10f*wire_scale}
Cse5a  e5 0 {10f*wire_scale}
Cse5b  e5 0 {10f*wire_scale}
Csw6a  w6 0 {10f*wire_scale}
Csw6b  w6 0 {10f*wire_scale}
Cse6a  e6 0 {10f*wire_scale}
Cse6b  e6 0 {10f*wire_scale}
Csw7a  w7 0 {10f*wire_scale}
Csw7b  w7 0 {10f*wire_scale}
Cse7a  e7 0 {10f*wire_scale}
Cse7b  e7 0 {10f*wire_scale}

Xdiv   vdd 0 divclk q qb kbs_div2

* common-mode power-up state, no differential kick
.ic v(xring.r1p)={vdd} v(xring.r1n)={vdd} v(xring.r2p)=0     v(xring.r2n)=0
+   v(xring.r3p)={vdd} v(xring.r3n)={vdd} v(xring.r4p)=0     v(xring.r4n)=0

.end
