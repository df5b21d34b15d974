kobringspine band 0 against the ring supply drop

* ============================================================================
* band0_drop.sp  Band 0 at vhigh with the ring supply lowered
* ============================================================================
* Development only. The corner lines (models, .temp, vdd, rscale, cscale,
* wire_scale) go ahead of this deck, as signoff writes them for a bench.

.option method=trap

.include cells/kbs_ring_stage.sp
.include cells/kbs_phase_buf.sp
.include cells/kbs_rep.sp
.include cells/kbs_div2.sp
.include cells/kbs_ring.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Twelve steps of vctrl and of the ring supply, each held long enough for two
* periods at the slowest point. Steps 0 to 4 hold vctrl at vhigh with drops of
* 0, 50, 75, 100 and 125 mV. Steps 5 to 11 walk the usable control grid of
* the ring bench at a 100 mV drop.

.param band  = 0
.param tfirst = 2.0n
.param thold  = 1.4n
.param tedge  = 20p
.param vhigh  = {0.5857*vdd}
.param gstep  = {(vdd-0.36)/6}

.param t1  = {tfirst}
.param t2  = {t1+thold}
.param t3  = {t2+thold}
.param t4  = {t3+thold}
.param t5  = {t4+thold}
.param t6  = {t5+thold}
.param t7  = {t6+thold}
.param t8  = {t7+thold}
.param t9  = {t8+thold}
.param t10 = {t9+thold}
.param t11 = {t10+thold}
.param t12 = {t11+thold}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vload  vload 0 {vdd}

Vring  vring 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} {vdd-0.05} {t2} {vdd-0.05}
+                  {t2+tedge} {vdd-0.075} {t3} {vdd-0.075}
+                  {t3+tedge} {vdd-0.1} {t4} {vdd-0.1}
+                  {t4+tedge} {vdd-0.125} {t5} {vdd-0.125}
+                  {t5+tedge} {vdd-0.1})

Vctrl  vctrl 0 pwl(0 {vhigh} {t5} {vhigh} {t5+tedge} 0.18 {t6} 0.18
+                  {t6+tedge} {0.18+gstep} {t7} {0.18+gstep}
+                  {t7+tedge} {0.18+2*gstep} {t8} {0.18+2*gstep}
+                  {t8+tedge} {0.18+3*gstep} {t9} {0.18+3*gstep}
+                  {t9+tedge} {0.18+4*gstep} {t10} {0.18+4*gstep}
+                  {t10+tedge} {0.18+5*gstep} {t11} {0.18+5*gstep}
+                  {t11+tedge} {vdd-0.18})

Vb0    b0src 0 {vdd*(band-2*floor(band/2))}
Vb1    b1src 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2    b2src 0 {vdd*floor(band/4)}
Rb0    b0src b0 50
Rb1    b1src b1 50
Rb2    b2src b2 50

* ----------------------------------------------------------------------------
* Ring and its loads
* ----------------------------------------------------------------------------
* The ring pin feeds the stages, phase buffers and divider buffer. The spine
* repeaters and the divider stay on vdd, as they will beside a regulator.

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

* first spine segments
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

.ic v(xring.r1p)={vdd} v(xring.r1n)={vdd} v(xring.r2p)=0     v(xring.r2n)=0
+   v(xring.r3p)={vdd} v(xring.r3n)={vdd} v(xring.r4p)=0     v(xring.r4n)=0

.control

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

set num_threads=1
let tfirstv = 2.0e-9
let tholdv  = 1.4e-9
let nsteps  = 12
let tend    = tfirstv + (nsteps - 1)*tholdv
let window  = 1.2e-9
let aborted = 0

save v(ph0) v(vload) v(vring) v(vctrl) i(vring)
tran 2p $&tend 0 2p uic

* an aborted ASAP7 run can still exit 0
let tlast = time[length(time)-1]
if tlast < tend*0.9999
  echo "ERROR: run stopped at $&tlast s of $&tend s"
  let aborted = 1
end

* ----------------------------------------------------------------------------
* Frequency and ring supply power of every step
* ----------------------------------------------------------------------------
* Only the last 1.2 ns of a step is read, so the ring has settled from the
* step before.

let vdd = v(vload)[0]
let vth = vdd/2
let high = v(ph0) gt vth
let npts = length(high)
let rising = (high[1,npts-1] - high[0,npts-2]) gt 0
let tbefore = time[0,npts-2]

let k = 0
while k lt nsteps
  let tstop = tfirstv + k*tholdv
  let tw0 = tstop - window
  let edges = rising and (tbefore gt tw0) and (tbefore lt tstop)
  let nedges = floor(mean(edges)*length(edges) + 0.5)
  if nedges < 3
    echo "ERROR: step $&k has only $&nedges ph0 edges"
    let aborted = 1
  else
    meas tran tfirst when v(ph0)=$&vth rise=1 td=$&tw0 > /dev/null
    meas tran tlastedge when v(ph0)=$&vth rise=$&nedges td=$&tw0 > /dev/null
    if tfirst < tw0 or tlastedge > tstop or tlastedge le tfirst
      echo "ERROR: step $&k edges outside its window"
      let aborted = 1
    else
      let fghz = (nedges - 1)/(tlastedge - tfirst)/1e9
      meas tran vsupply avg v(vring) from=$&tfirst to=$&tlastedge > /dev/null
      meas tran vcontrol avg v(vctrl) from=$&tfirst to=$&tlastedge > /dev/null
      meas tran isupply avg i(vring) from=$&tfirst to=$&tlastedge > /dev/null
      let dropmv = (vdd - vsupply)*1e3
      let pmw = -isupply*vsupply*1e3
      set kk = "$&k"
      echo "step_{$kk} drop_mv = $&dropmv vctrl = $&vcontrol f_ghz = $&fghz ring_mw = $&pmw"
    end
  end
  let k = k + 1
end

if aborted > 0
  echo "ERROR: band 0 drop run incomplete"
end

.endc

.end
