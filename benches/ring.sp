kobringspine ring oscillator testbench

* ============================================================================
* ring.sp  Tuning curves, start-up and power of kbs_ring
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
* Each run holds one start-up case for tstart, then sweeps up to three bands.
* A sweep switches the band, holds vctrl at vlow for thold and ramps it to
* vtop over the band's own ramp time. The frequency of every ph0 cycle on the
* ramp is interpolated at the control grid.

.param tstart = 1.2n
.param thold  = 0.2n
.param tedge  = 20p
.param vlow   = 0.02
.param vtop   = {vdd-0.02}
.param vpace  = 0.02

.param vsel = 0
.param s0 = 0  s1 = 0  s2 = 0
.param a0 = 0  a1 = 0  a2 = 0  ta = 2n
.param c0 = 0  c1 = 0  c2 = 0  tc = 2n
.param e0 = 0  e1 = 0  e2 = 0  te = 2n

.param vstart = {0.18+vsel*(vdd-0.36)}
.param t1 = {tstart}
.param t2 = {t1+thold}
.param t3 = {t2+ta}
.param t4 = {t3+thold}
.param t5 = {t4+tc}
.param t6 = {t5+thold}
.param t7 = {t6+te}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vring  vring 0 {vdd}
Vload  vload 0 {vdd}

Vctrl  vctrl 0 pwl(0 {vstart} {t1} {vstart} {t1+tedge} {vpace} {t2} {vpace} {t3} {vtop}
+                  {t3+tedge} {vlow} {t4} {vlow} {t5} {vtop}
+                  {t5+tedge} {vlow} {t6} {vlow} {t7} {vtop})

Vb0    b0src 0 pwl(0 {s0*vdd} {t1} {s0*vdd} {t1+tedge} {a0*vdd} {t3} {a0*vdd}
+                  {t3+tedge} {c0*vdd} {t5} {c0*vdd} {t5+tedge} {e0*vdd})
Vb1    b1src 0 pwl(0 {s1*vdd} {t1} {s1*vdd} {t1+tedge} {a1*vdd} {t3} {a1*vdd}
+                  {t3+tedge} {c1*vdd} {t5} {c1*vdd} {t5+tedge} {e1*vdd})
Vb2    b2src 0 pwl(0 {s2*vdd} {t1} {s2*vdd} {t1+tedge} {a2*vdd} {t3} {a2*vdd}
+                  {t3+tedge} {c2*vdd} {t5} {c2*vdd} {t5+tedge} {e2*vdd})
Rb0    b0src b0 50
Rb1    b1src b1 50
Rb2    b2src b2 50

* ----------------------------------------------------------------------------
* Ring and its loads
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

Xdiv   vload 0 divclk q qb kbs_div2

* common-mode power-up state, no differential kick
.ic v(xring.r1p)={vdd} v(xring.r1n)={vdd} v(xring.r2p)=0     v(xring.r2n)=0
+   v(xring.r3p)={vdd} v(xring.r3n)={vdd} v(xring.r4p)=0     v(xring.r4n)=0

.control

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* A 5 ps maximum step aborts with "timestep too small" in the first 100 ps.
* Every run uses 2 ps, the step of the loop's settling run, because trap
* shortens the ring's period with the square of the step.
*
* Run 0 is the first start-up case (band 0 at 0.18 V) followed by 2.8 ns of
* band 7 at 0.18 V. Every band's ramp lasts 6.9 periods at 0.18 V, with the
* period interpolated linearly in the band code between these two measured
* ends. That gives about eight cycles on every ramp at every corner, however
* wide the band spread is. A start-up case that is not oscillating fully by
* 1.2 ns is run again for the whole 2 ns before it is counted as a failure.
*
* The ring's frequency follows the rising ramp about 17 ps late at tt, which
* reads 1% low in the steep part of the curve against fixed control voltages,
* so each cycle is placed at the control voltage 17 ps (scaled by the corner
* speed) before its middle.

compose startband  values 0 0 7 7
compose startsel   values 0 1 0 1
compose firstband  values 0 0 3 6
compose bandcount  values 0 3 3 2
let fstart0  = 4.69e9
let pcycles  = 6.9
let tpacev   = 2.8e-9
let tsettle  = 0.4e-9
let tstartv  = 1.2e-9
let tlongv   = 2e-9
let tholdv   = 0.2e-9
let vmargin  = 0.06
let tlag0    = 17e-12
let speed    = 1
let fresult  = vector(72)
let presult  = vector(72)
let grid     = vector(9)
let tramps   = vector(3)
let tperiod  = vector(8)
let tperiod  = tperiod + 1/fstart0
let failures = 0
let aborted  = 0

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

foreach run 0 1 2 3
  let r = $run
  let sband = startband[$&r]
  let vselv = startsel[$&r]
  let nbands = bandcount[$&r]
  let sb0 = sband - 2*floor(sband/2)
  let sb1 = floor(sband/2) - 2*floor(sband/4)
  let sb2 = floor(sband/4)
  alterparam vsel = $&vselv
  alterparam s0 = $&sb0
  alterparam s1 = $&sb1
  alterparam s2 = $&sb2
  alterparam tstart = $&tstartv
  if r = 0
    alterparam thold = $&tpacev
    alterparam vpace = 0.18
  else
    alterparam thold = $&tholdv
    alterparam vpace = 0.02
  end

  * band bits and ramp time of each sweep slot
  let tend = tstartv
  if r = 0
    let tend = tstartv + tpacev
  end
  let p = 0
  while p lt 3
    let band = firstband[$&r] + p
    if p ge nbands
      let band = 7
    end
    let bit0 = band - 2*floor(band/2)
    let bit1 = floor(band/2) - 2*floor(band/4)
    let bit2 = floor(band/4)
    let tr = pcycles*tperiod[$&band]
    let const.tramps[$&p] = tr
    if p lt nbands
      let tend = tend + tholdv + tr
    end
    if p = 0
      alterparam a0 = $&bit0
      alterparam a1 = $&bit1
      alterparam a2 = $&bit2
      alterparam ta = $&tr
    end
    if p = 1
      alterparam c0 = $&bit0
      alterparam c1 = $&bit1
      alterparam c2 = $&bit2
      alterparam tc = $&tr
    end
    if p = 2
      alterparam e0 = $&bit0
      alterparam e1 = $&bit1
      alterparam e2 = $&bit2
      alterparam te = $&tr
    end
    let p = p + 1
  end
  reset

  * uic starts from the power-up state of the .ic line
  save v(ph0) v(vring) i(vring) v(xring.r1p) v(xring.r1n)
  tran 2p $&tend 0 2p uic

  * an aborted ASAP7 run can still exit 0
  let tlast = time[length(time)-1]
  if tlast < tend*0.9999
    echo "ERROR: run $run stopped at $&tlast s of $&tend s"
    let const.aborted = 1
  end

  * grid from this corner's supply
  let vdd = v(vring)[0]
  let vth = vdd/2
  let vlowv = 0.02
  let vtopv = vdd - 0.02
  let const.grid[0] = 0.10
  let const.grid[1] = 0.18
  let i = 2
  repeat 5
    let const.grid[$&i] = 0.18 + (vdd - 0.36)*(i - 1)/6
    let i = i + 1
  end
  let const.grid[7] = vdd - 0.18
  let const.grid[8] = vdd - 0.10

  * start-up: full differential swing both ways and a ph0 edge
  let high = v(ph0) gt vth
  let npts = length(high)
  let rising = (high[1,npts-1] - high[0,npts-2]) gt 0
  let tbefore = time[0,npts-2]
  let vdiff = v(xring.r1p) - v(xring.r1n)
  let window = (time ge 0.3e-9) and (time le tstartv)
  let dmax = vecmax(vdiff*window - 2*vdd*(1 - window))
  let dmin = vecmin(vdiff*window + 2*vdd*(1 - window))
  let edges = rising and (tbefore gt 0.3e-9) and (tbefore lt tstartv)
  let nedges = floor(mean(edges)*length(edges) + 0.5)
  let started = (dmax gt 0.8*vdd) and (dmin lt -0.8*vdd) and (nedges gt 0)

  * corner speed from the second half of the first start-up hold
  if r = 0
    let edges = rising and (tbefore gt 0.6e-9) and (tbefore lt tstartv)
    let nedges = floor(mean(edges)*length(edges) + 0.5)
    if nedges ge 2
      meas tran tfirst when v(ph0)=$&vth rise=1 td=0.6e-9 > /dev/null
      meas tran tlastedge when v(ph0)=$&vth rise=$&nedges td=0.6e-9 > /dev/null
      let const.speed = (nedges - 1)/(tlastedge - tfirst)/fstart0
    end

    * band 7 over the pacing hold, at least two edges when it runs above 0.85 GHz
    let tp0 = tstartv + tsettle
    let tp1 = tstartv + tpacev
    let edges = rising and (tbefore gt tp0) and (tbefore lt tp1)
    let nedges = floor(mean(edges)*length(edges) + 0.5)
    let tslow = 0
    if nedges ge 2
      meas tran tfirst when v(ph0)=$&vth rise=1 td=$&tp0 > /dev/null
      meas tran tlastedge when v(ph0)=$&vth rise=$&nedges td=$&tp0 > /dev/null
      if tfirst > tp0 and tlastedge < tp1 and tlastedge > tfirst
        let tslow = (tlastedge - tfirst)/(nedges - 1)
      end
    end
    let tfast = 1/(speed*fstart0)
    if tslow = 0
      echo "ERROR: band 7 has only $&nedges ph0 edges on its pacing hold"
      let const.aborted = 1
      let tslow = 3*tfast
    end
    let k = 0
    while k lt 8
      let const.tperiod[$&k] = tfast + (tslow - tfast)*k/7
      let k = k + 1
    end
  end

  * band sweeps
  let tlag = tlag0/speed
  let tswitch = tstartv
  let p = 0
  while p lt nbands
    let band = firstband[$&r] + p
    let tramp = const.tramps[$&p]
    let tr0 = tswitch + tholdv
    let tr1 = tr0 + tramp

    * rising ph0 edges from the band switch to the end of the ramp
    let tw0 = tswitch + 0.1e-9
    let edges = rising and (tbefore gt tw0) and (tbefore lt tr1)
    let nedges = floor(mean(edges)*length(edges) + 0.5)
    if nedges < 5
      echo "ERROR: band $&band has only $&nedges ph0 edges on its ramp"
      let const.aborted = 1
    else
      let tcross = vector(nedges)
      let n = 1
      while n le nedges
        meas tran tx when v(ph0)=$&vth rise=$&n td=$&tw0 > /dev/null
        let slot = n - 1
        let tcross[$&slot] = tx
        let n = n + 1
      end

      * cycles whose middle lies on the ramp
      let fcyc = vector(nedges)
      let vcyc = vector(nedges)
      let ncyc = 0
      let j = 0
      while j lt nedges - 1
        let jnext = j + 1
        let tm = (tcross[$&j] + tcross[$&jnext])/2
        let u = (tm - tlag - tr0)/tramp
        if u > 0 and u < 1
          let fcyc[$&ncyc] = 1/(tcross[$&jnext] - tcross[$&j])
          let vcyc[$&ncyc] = vlowv + (vtopv - vlowv)*u
          let ncyc = ncyc + 1
        end
        let j = j + 1
      end

      if ncyc < 4
        echo "ERROR: band $&band has only $&ncyc cycles on its ramp"
        let const.aborted = 1
      else
        * quadratic interpolation through the three cycles nearest each grid
        * point, linear where the quadratic leaves the bracketing pair (at the
        * bends), and linear extrapolation from the end pair outside the cycles
        let i = 0
        while i lt 9
          let g = const.grid[$&i]
          let jlow = -1
          let j = 0
          while j lt ncyc
            if vcyc[$&j] le g
              let jlow = j
            end
            let j = j + 1
          end
          let m = jlow - 1
          if jlow ge 0 and jlow lt ncyc - 1
            let jnext = jlow + 1
            if vcyc[$&jnext] - g < g - vcyc[$&jlow]
              let m = jlow
            end
          end
          if m < 0
            let m = 0
          end
          if m > ncyc - 3
            let m = ncyc - 3
          end
          let m1 = m + 1
          let m2 = m + 2
          let x0 = vcyc[$&m]
          let x1 = vcyc[$&m1]
          let x2 = vcyc[$&m2]
          let fg = fcyc[$&m]*(g - x1)*(g - x2)/((x0 - x1)*(x0 - x2))
          let fg = fg + fcyc[$&m1]*(g - x0)*(g - x2)/((x1 - x0)*(x1 - x2))
          let fg = fg + fcyc[$&m2]*(g - x0)*(g - x1)/((x2 - x0)*(x2 - x1))
          if jlow ge 0 and jlow lt ncyc - 1
            let jnext = jlow + 1
            let flo = fcyc[$&jlow]
            let fhi = fcyc[$&jnext]
            let flin = flo + (fhi - flo)*(g - vcyc[$&jlow])/(vcyc[$&jnext] - vcyc[$&jlow])
            if (fg - flo)*(fg - fhi) > 0
              let fg = flin
            end
          end
          if g < x0
            let fg = fcyc[$&m] + (fcyc[$&m1] - fcyc[$&m])*(g - x0)/(x1 - x0)
          end
          if g > x2
            let fg = fcyc[$&m2] + (fcyc[$&m2] - fcyc[$&m1])*(g - x2)/(x2 - x1)
          end
          if g < x0 - vmargin or g > x2 + vmargin
            echo "ERROR: band $&band has no cycle near $&g V"
            let const.aborted = 1
          end
          let slot = band*9 + i
          let const.fresult[$&slot] = fg

          * supply over two cycles centred where the ramp crosses the grid point
          let tg = tr0 + tlag + tramp*(g - vlowv)/(vtopv - vlowv)
          let tp0 = tg - 1/fg
          let tp1 = tg + 1/fg
          meas tran isup avg i(vring) from=$&tp0 to=$&tp1 > /dev/null
          let const.presult[$&slot] = -isup*vdd
          let i = i + 1
        end
      end
    end
    let tswitch = tr1
    let p = p + 1
  end

  * start-up case not settled by 1.2 ns: run it for the whole 2 ns
  if started = 0
    alterparam tstart = $&tlongv
    reset
    save v(ph0) v(vring) v(xring.r1p) v(xring.r1n)
    tran 2p $&tlongv 0 2p uic
    let vdd = v(vring)[0]
    let vth = vdd/2
    let high = v(ph0) gt vth
    let npts = length(high)
    let rising = (high[1,npts-1] - high[0,npts-2]) gt 0
    let tbefore = time[0,npts-2]
    let vdiff = v(xring.r1p) - v(xring.r1n)
    let window = (time ge 1e-9) and (time le tlongv)
    let dmax = vecmax(vdiff*window - 2*vdd*(1 - window))
    let dmin = vecmin(vdiff*window + 2*vdd*(1 - window))
    let edges = rising and (tbefore gt 1e-9) and (tbefore lt tlongv)
    let nedges = floor(mean(edges)*length(edges) + 0.5)
    let started = (dmax gt 0.8*vdd) and (dmin lt -0.8*vdd) and (nedges gt 0)
    if started = 0
      let const.failures = const.failures + 1
      echo "start-up case $run failed: swing $&dmin to $&dmax V, $&nedges edges"
    end
  end
end

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------

setplot const
echo "startup_failures = $&failures"
if aborted > 0
  echo "ERROR: ring bench incomplete, no figures printed"
else
  let i = 0
  while i lt 9
    set ii = "$&i"
    let vg = grid[$&i]
    echo "v_{$ii} = $&vg"
    let i = i + 1
  end

  let k = 0
  while k lt 8
    set kk = "$&k"
    let i = 0
    while i lt 9
      set ii = "$&i"
      let slot = k*9 + i
      let fg = fresult[$&slot]/1e9
      echo "f_b{$kk}_{$ii} = $&fg"
      let i = i + 1
    end
    let k = k + 1
  end

  * range, overlap and gain over the usable control range (grid points 1 and 7)
  let flow = 1e12
  let fhigh = 0
  let overlap = 1e6
  let kmin = 1e12
  let kmax = 0
  let k = 0
  while k lt 8
    let ibot = k*9 + 1
    let itop = k*9 + 7
    let fbot = fresult[$&ibot]
    let ftop = fresult[$&itop]
    if fbot < flow
      let flow = fbot
    end
    if ftop > fhigh
      let fhigh = ftop
    end
    let kv = (ftop - fbot)/(grid[7] - grid[1])
    if kv < kmin
      let kmin = kv
    end
    if kv > kmax
      let kmax = kv
    end
    if k < 7
      let imid = k*9 + 4
      let inextmid = k*9 + 13
      let inexttop = k*9 + 16
      let step = fresult[$&imid] - fresult[$&inextmid]
      let ov = 100*(fresult[$&inexttop] - fbot)/step
      if ov < overlap
        let overlap = ov
      end
    end
    let k = k + 1
  end
  let flow = flow/1e9
  let fhigh = fhigh/1e9
  let kmin = kmin/1e9
  let kmax = kmax/1e9
  echo "f_lowest_ghz = $&flow"
  echo "f_highest_ghz = $&fhigh"
  echo "overlap_pct = $&overlap"
  echo "kvco_min_ghz_per_v = $&kmin"
  echo "kvco_max_ghz_per_v = $&kmax"

  * ring and phase buffer supply at the grid point nearest 4.0 GHz
  let best = 0
  let slot = 0
  while slot lt 72
    if abs(fresult[$&slot] - 4e9) < abs(fresult[$&best] - 4e9)
      let best = slot
    end
    let slot = slot + 1
  end
  let pmw = presult[$&best]*1e3
  let fpower = fresult[$&best]/1e9
  echo "power_mw = $&pmw"
  echo "power_f_ghz = $&fpower"
end

.endc

.end
