kobringspine ring supply pushing testbench

* ============================================================================
* pushing.sp  Ring frequency against its supply at a held vctrl
* ============================================================================

.option method=trap

.include cells/kbs_ring_stage.sp
.include cells/kbs_phase_buf.sp
.include cells/kbs_rep.sp
.include cells/kbs_div2.sp
.include cells/kbs_ring.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Plateau k spans tstart + k tplat to tstart + (k + 1) tplat, and the
* supplies step between plateaus as below.
*
*   plateau   ring supply   load supply
*   0         vdd           vdd
*   1         vdd - dv      vdd
*   2         vdd + dv      vdd
*   3         vdd - dv      vdd - dv
*   4         vdd + dv      vdd + dv
*   5         vdd           vdd
*
* Plateaus 1 and 2 give the ring pin alone, 3 and 4 the whole supply, and
* plateau 5 repeats plateau 0 to show that nothing drifts. The script measures
* the ph0 frequency of each plateau after its first tsettle.

* model/pushing.py sets vset, dv, tplat, nplat and the band bits band0 to
* band2 as parameters. A run with nplat = 1 holds the nominal supply only.

.param tstart  = 1.2n
.param tedge   = 20p

* supply steps at the start of plateaus 1 to 5
.param p1 = {tstart+tplat}
.param p2 = {p1+tplat}
.param p3 = {p2+tplat}
.param p4 = {p3+tplat}
.param p5 = {p4+tplat}
.csparam tstop = {tstart+nplat*tplat}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vring  vring 0 pwl(0 {vdd} {p1} {vdd} {p1+tedge} {vdd-dv} {p2} {vdd-dv}
+                  {p2+tedge} {vdd+dv} {p3} {vdd+dv} {p3+tedge} {vdd-dv}
+                  {p4} {vdd-dv} {p4+tedge} {vdd+dv} {p5} {vdd+dv}
+                  {p5+tedge} {vdd})
Vload  vload 0 pwl(0 {vdd} {p3} {vdd} {p3+tedge} {vdd-dv} {p4} {vdd-dv}
+                  {p4+tedge} {vdd+dv} {p5} {vdd+dv} {p5+tedge} {vdd})

Vctrl  vctrl 0 {vset}   $ held, so only the supply moves the ring

Vb0    b0src 0 {band0*vdd}
Vb1    b1src 0 {band1*vdd}
Vb2    b2src 0 {band2*vdd}
Rb0    b0src b0 50     $ logic output, as in the ring bench
Rb1    b1src b1 50
Rb2    b2src b2 50

* ----------------------------------------------------------------------------
* Ring and its loads, as in the ring bench
* ----------------------------------------------------------------------------

Xring  vring 0 vctrl b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk kbs_ring

Xw0    vload 0 ph0 w0 kbs_rep
Xe0    vload 0 ph0 e0 kbs_rep
Xw1    vload 0 ph1 w1 kbs_rep
Xe1    vload 0 ph1 e1 kbs_rep
Xw2    vload 0 ph2 w2 kbs_rep
Xe2    vload 0 ph2 e2 kbs_rep
Xw3    vload 0 ph3 w3 kbs_rep
Xe3    vload 0 ph3 e3 kbs_rep
Xw4    vload 0 ph4 w4 kbs_rep
Xe4    vload 0 ph4 e4 kbs_rep
Xw5    vload 0 ph5 w5 kbs_rep
Xe5    vload 0 ph5 e5 kbs_rep
Xw6    vload 0 ph6 w6 kbs_rep
Xe6    vload 0 ph6 e6 kbs_rep
Xw7    vload 0 ph7 w7 kbs_rep
Xe7    vload 0 ph7 e7 kbs_rep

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

Xdiv   vload 0 divclk q qb kbs_div2

* common-mode power-up state, no differential kick
.ic v(xring.r1p)={vdd} v(xring.r1n)={vdd} v(xring.r2p)=0     v(xring.r2n)=0
+   v(xring.r3p)={vdd} v(xring.r3n)={vdd} v(xring.r4p)=0     v(xring.r4n)=0

.control
set noaskquit

* 2 ps as in the ring bench, whose fit sets vctrl, because trap shortens the
* ring's period with the square of the step
save v(ph0) v(vring) v(vload)
tran 2p $&tstop 0 2p uic
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata wave.txt v(ph0) v(vring) v(vload)
.endc

.end
