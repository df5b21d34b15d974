kobringspine ring load measurement for the regulator testbench

* ============================================================================
* ldo_load.sp  Mean current and frequency of kbs_ring in band 0
* ============================================================================

.option method=trap

.include cells/kbs_ring_stage.sp
.include cells/kbs_phase_buf.sp
.include cells/kbs_rep.sp
.include cells/kbs_div2.sp
.include cells/kbs_ring.sp

* The ring runs from a source at vdd - vdrop for a few nanoseconds, only to
* size the linear stand-in of the regulator's rejection and noise runs.

Vring  vring 0 {vdd-vdrop}
Vhigh  vhsrc 0 {0.5857*vdd}
Rhigh  vhsrc vctrl {5k*rscale}
Chigh  vctrl 0 {1.5p*cscale}
Vb0    b0src 0 0
Vb1    b1src 0 0
Vb2    b2src 0 0
Rb0    b0src b0 50
Rb1    b1src b1 50
Rb2    b2src b2 50

Xring  vring 0 vctrl b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk kbs_ring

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
Csw0a   w0 0 {10f*wire_scale}
Csw0b   w0 0 {10f*wire_scale}
Cse0a   e0 0 {10f*wire_scale}
Cse0b   e0 0 {10f*wire_scale}
Csw1a   w1 0 {10f*wire_scale}
Csw1b   w1 0 {10f*wire_scale}
Cse1a   e1 0 {10f*wire_scale}
Cse1b   e1 0 {10f*wire_scale}
Csw2a   w2 0 {10f*wire_scale}
Csw2b   w2 0 {10f*wire_scale}
Cse2a   e2 0 {10f*wire_scale}
Cse2b   e2 0 {10f*wire_scale}
Csw3a   w3 0 {10f*wire_scale}
Csw3b   w3 0 {10f*wire_scale}
Cse3a   e3 0 {10f*wire_scale}
Cse3b   e3 0 {10f*wire_scale}
Csw4a   w4 0 {10f*wire_scale}
Csw4b   w4 0 {10f*wire_scale}
Cse4a   e4 0 {10f*wire_scale}
Cse4b   e4 0 {10f*wire_scale}
Csw5a   w5 0 {10f*wire_scale}
Csw5b   w5 0 {10f*wire_scale}
Cse5a   e5 0 {10f*wire_scale}
Cse5b   e5 0 {10f*wire_scale}
Csw6a   w6 0 {10f*wire_scale}
Csw6b   w6 0 {10f*wire_scale}
Cse6a   e6 0 {10f*wire_scale}
Cse6b   e6 0 {10f*wire_scale}
Csw7a   w7 0 {10f*wire_scale}
Csw7b   w7 0 {10f*wire_scale}
Cse7a   e7 0 {10f*wire_scale}
Cse7b   e7 0 {10f*wire_scale}

Xdiv   vdd 0 divclk q qb kbs_div2
Vdd    vdd 0 {vdd}

.ic v(xring.r1p)={vdd-vdrop} v(xring.r1n)={vdd-vdrop} v(xring.r2p)=0 v(xring.r2n)=0
+   v(xring.r3p)={vdd-vdrop} v(xring.r3n)={vdd-vdrop} v(xring.r4p)=0 v(xring.r4n)=0

.csparam tstep = {tstep}
.csparam tstop = {tstop}

.control
set noaskquit
save v(ph0) v(vring) i(vring)
tran $&tstep $&tstop 0 $&tstep uic
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata wave.txt v(ph0) v(vring) i(vring)
.endc

.end
