kobringspine regulated ring supply testbench with the ring as load

* ============================================================================
* ldo_ring.sp  Start-up and supply rejection of kbs_ldo with kbs_ring
* ============================================================================

.option method=trap

.include cells/kbs_bias_gm.sp
.include cells/kbs_ldo.sp
.include cells/kbs_ring_stage.sp
.include cells/kbs_phase_buf.sp
.include cells/kbs_rep.sp
.include cells/kbs_div2.sp
.include cells/kbs_ring.sp

* model/ldo.py sets the code bits c0 to c2, the en edge ten and its level
* before the edge enpre, the two ripple amplitudes a10 and a100, the stop
* time tstop and the step tstep.

.param tedge = 20p

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vsup   vsup 0 sin({vdd} {a10} 10meg)
Vtone  vdd vsup sin(0 {a100} 100meg)
Vldo   vdd vddl 0           $ regulator and bias supply current
Ven    ensrc 0 pwl(0 {enpre*vdd} {ten} {enpre*vdd} {ten+tedge} {vdd})
Ren    ensrc en 50
Vbias  bensrc 0 {vdd}
Rbias  bensrc ben 50
Vd0    d0src 0 {c0*vdd}
Vd1    d1src 0 {c1*vdd}
Vd2    d2src 0 {c2*vdd}
Rd0    d0src d0 50
Rd1    d1src d1 50
Rd2    d2src d2 50

* vctrl at vhigh through a 5 kohm source, the divider's own impedance
Vhigh  vhsrc 0 {0.5857*vdd}
Rhigh  vhsrc vctrl {5k*rscale}
Chigh  vctrl 0 {1.5p*cscale}

* band 0
Vb0    b0src 0 0
Vb1    b1src 0 0
Vb2    b2src 0 0
Rb0    b0src b0 50
Rb1    b1src b1 50
Rb2    b2src b2 50

* ----------------------------------------------------------------------------
* Regulator, its bias and its loads
* ----------------------------------------------------------------------------

Xbias  vddl 0 ben vbn vbp vbnc vbpc kbs_bias_gm
Xldo   vddl 0 en vbn d0 d1 d2 vring vlp sat kbs_ldo
Rvlp   vlp 0 {20k*rscale}     $ the filter's reference divider

Vmr    vring vringr 0         $ ring supply current
Xring  vringr 0 vctrl b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk kbs_ring

* first repeaters of the spine stay on vdd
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

.csparam tstep = {tstep}
.csparam tstop = {tstop}

.control
set noaskquit
save v(vdd) v(vring) v(vlp) v(sat) v(ph0) i(vmr) i(vldo) v(xldo.vref)
tran $&tstep $&tstop 0 $&tstep uic
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata wave.txt v(vdd) v(vring) v(vlp) v(sat) v(ph0) i(vmr) i(vldo) v(xldo.vref)
.endc

.end
