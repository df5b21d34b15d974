kobringspine feedback divider testbench
* ============================================================================
* divider.sp  Speed margin, counts, start-up and power of the divider
* ============================================================================

.include cells/kbs_ring.sp
.include cells/kbs_ring_stage.sp
.include cells/kbs_phase_buf.sp
.include cells/kbs_rep.sp
.include cells/kbs_div2.sp
.include cells/kbs_div789.sp
.include cells/kbs_pfd.sp

.option method=trap

* The deck holds two circuits. The control section lists the deck and cuts it
* at the marker resistors (comments do not survive the listing), so that the
* many divider runs do not carry the ring's devices.

* ----------------------------------------------------------------------------
* Run settings, changed between runs
* ----------------------------------------------------------------------------

* clock, modulus select (0 or 1), counter state o0..o4 and div2 nodes a, b
.param fclk   = 4g
.param msel0v = 1
.param msel1v = 0
.param st0 = 0  st1 = 1  st2 = 0  st3 = 1  st4 = 1
.param d2a = 0  d2b = 1

* state of the feedback gate that the counter state implies
.param sela  = {min(1, msel0v + msel1v)}
.param sel9  = {msel1v*(1 - msel0v)}
.param fnext = {min(1, st3*(1 - st2) + st0*min(1, sela*st3 + sel9*(1 - st4)))}

Rringrun_begin    ringrun_begin    0 1

* ----------------------------------------------------------------------------
* Ring at its top: band 0, vctrl at the supply
* ----------------------------------------------------------------------------

Vring_dd   ringvdd   0 {vdd}
Vring_ctrl ringvctrl 0 {vdd}
Vring_band ringband  0 0
Vring_msel ringmsel  0 {vdd}

Xring ringvdd 0 ringvctrl ringband ringband ringband
+     ringph0 ringph1 ringph2 ringph3 ringph4 ringph5 ringph6 ringph7 ringdivclk kbs_ring

* spine repeaters, west and east, each into its first segment
Xring_w0 ringvdd 0 ringph0 ringw0 kbs_rep
Xring_e0 ringvdd 0 ringph0 ringe0 kbs_rep
Xring_w1 ringvdd 0 ringph1 ringw1 kbs_rep
Xring_e1 ringvdd 0 ringph1 ringe1 kbs_rep
Xring_w2 ringvdd 0 ringph2 ringw2 kbs_rep
Xring_e2 ringvdd 0 ringph2 ringe2 kbs_rep
Xring_w3 ringvdd 0 ringph3 ringw3 kbs_rep
Xring_e3 ringvdd 0 ringph3 ringe3 kbs_rep
Xring_w4 ringvdd 0 ringph4 ringw4 kbs_rep
Xring_e4 ringvdd 0 ringph4 ringe4 kbs_rep
Xring_w5 ringvdd 0 ringph5 ringw5 kbs_rep
Xring_e5 ringvdd 0 ringph5 ringe5 kbs_rep
Xring_w6 ringvdd 0 ringph6 ringw6 kbs_rep
Xring_e6 ringvdd 0 ringph6 ringe6 kbs_rep
Xring_w7 ringvdd 0 ringph7 ringw7 kbs_rep
Xring_e7 ringvdd 0 ringph7 ringe7 kbs_rep
Cring_w0 ringw0 0 {20f*wire_scale}
Cring_e0 ringe0 0 {20f*wire_scale}
Cring_w1 ringw1 0 {20f*wire_scale}
Cring_e1 ringe1 0 {20f*wire_scale}
Cring_w2 ringw2 0 {20f*wire_scale}
Cring_e2 ringe2 0 {20f*wire_scale}
Cring_w3 ringw3 0 {20f*wire_scale}
Cring_e3 ringe3 0 {20f*wire_scale}
Cring_w4 ringw4 0 {20f*wire_scale}
Cring_e4 ringe4 0 {20f*wire_scale}
Cring_w5 ringw5 0 {20f*wire_scale}
Cring_e5 ringe5 0 {20f*wire_scale}
Cring_w6 ringw6 0 {20f*wire_scale}
Cring_e6 ringe6 0 {20f*wire_scale}
Cring_w7 ringw7 0 {20f*wire_scale}
Cring_e7 ringe7 0 {20f*wire_scale}

* divider and its loads on divclk
Xring_div2   ringvdd 0 ringdivclk ringq ringqb kbs_div2
Xring_div789 ringvdd 0 ringq ringmsel ringband ringfb ringdivout kbs_div789
Xring_pfd    ringvdd 0 ringband ringband ringfb ringup ringupb ringdn ringdnb ringvdd ringvdd kbs_pfd
Nring_logp   ringlogic ringdivout ringvdd ringvdd pmos_lvt nfin=2 l=21n   $ logic counter input
Nring_logn   ringlogic ringdivout 0       0       nmos_lvt nfin=2 l=21n
Cring_logic  ringlogic 0 {0.15f*wire_scale}

* unbalance one stage so that the ring leaves its symmetric start
.ic v(xring.r1p)={vdd} v(xring.r1n)=0

Rringrun_end      ringrun_end      0 1

Rdividerrun_begin dividerrun_begin 0 1

* ----------------------------------------------------------------------------
* Divider path from a 50 ohm clock source
* ----------------------------------------------------------------------------

* Vdd feeds kbs_div2 and kbs_div789 alone, so that its current is theirs.
Vdd    vdd   0 {vdd}
Vaux   vaux  0 {vdd}

* The clock rests high for half a period before its first fall, so that the
* inverting divider buffer gives divclk its first rising edge 0.75 period in.
Vclk   clksrc   0 sin({vdd/2} {vdd/2} {fclk} {0.5/fclk} 0 90)
Rclk   clksrc   in    50
Vmsel0 msel0src 0 {msel0v*vdd}
Rmsel0 msel0src msel0 50
Vmsel1 msel1src 0 {msel1v*vdd}
Rmsel1 msel1src msel1 50
Cwin    in    0 {0.15f*wire_scale}
Cwmsel0 msel0 0 {0.15f*wire_scale}
Cwmsel1 msel1 0 {0.15f*wire_scale}

Xbuf    vaux 0 in divclk kbs_phase_buf
Xdiv2   vdd  0 divclk q qb kbs_div2
Xdiv789 vdd  0 q msel0 msel1 fb div_clk kbs_div789

* loads: detector held off, logic input
Xpfd    vaux 0 0 0 fb up upb dn dnb vaux vaux kbs_pfd
Nlogp   logic div_clk vaux vaux pmos_lvt nfin=2 l=21n   $ logic counter input
Nlogn   logic div_clk 0    0    nmos_lvt nfin=2 l=21n
Cwlogic logic 0 {0.15f*wire_scale}

* Forced start. div2 starts with q low so that its first divclk edge is the
* counter's first clock, and every node that a clock edge samples is set to
* agree with the counter state.
.ic v(in)={vdd} v(divclk)=0 v(xdiv2.t)={vdd} v(q)=0 v(qb)={vdd}
.ic v(xdiv2.a)={vdd*d2a} v(xdiv2.b)={vdd*d2b}
.ic v(xdiv789.o0)={vdd*st0} v(xdiv789.o1)={vdd*st1} v(xdiv789.o2)={vdd*st2}
.ic v(xdiv789.o3)={vdd*st3} v(xdiv789.o4)={vdd*st4}
.ic v(xdiv789.a0)={vdd*fnext}    v(xdiv789.a1)={vdd*(1 - st0)}
.ic v(xdiv789.a2)={vdd*(1 - st1)} v(xdiv789.a3)={vdd*(1 - st2)}
.ic v(xdiv789.a4)={vdd*(1 - st3)}
.ic v(xdiv789.b0)={vdd} v(xdiv789.b1)={vdd} v(xdiv789.b2)={vdd}
.ic v(xdiv789.b3)={vdd} v(xdiv789.b4)={vdd}
.ic v(xdiv789.g)={vdd*(1 - fnext)} v(xdiv789.n2)={vdd*(1 - st2)}
.ic v(xdiv789.n4)={vdd*(1 - st4)}  v(xdiv789.mselb0)={vdd*(1 - msel0v)}
.ic v(fb)={vdd*(1 - st4)} v(div_clk)={vdd*(1 - st1)}

Rdividerrun_end   dividerrun_end   0 1

.control

* ============================================================================
* Two circuits from one deck
* ============================================================================

listing deck > divider_all.cir
shell sed -n -e "/^.control/,/^.endc/d" -e "/^rdividerrun_begin/,/^rdividerrun_end/d" -e "w divider_ring.cir" divider_all.cir
shell sed -n -e "/^.control/,/^.endc/d" -e "/^rringrun_begin/,/^rringrun_end/d" -e "w divider_path.cir" divider_all.cir

* ============================================================================
* Ring's highest frequency at divclk
* ============================================================================

* A 5 ps maximum step (and at ff a 2 ps one) stopped on a too-small step at
* the clock input in trial runs, so every run here uses 1 ps. In a 5 ps run
* that did finish (tt, 4 GHz, trtol 1) the fb edges lay within 2 ps of 1 ps.

source divider_ring.cir
save v(ringdivclk) v(ringvdd)
tran 1p 2.5n 0 1p uic

* rising divclk edges after 1 ns
let nt    = length(time)
let half  = v(ringvdd)[0]/2
let clk   = v(ringdivclk)
let tm0   = time[0,nt-2]
let tm1   = time[1,nt-1]
let v0    = clk[0,nt-2]
let v1    = clk[1,nt-1]
let rise  = (v0 lt half)*(v1 ge half)*(tm0 ge 1n)
let tx    = rise*(tm0 + (half - v0)*(tm1 - tm0)/(v1 - v0 + 1 - rise))
let nrise = floor(mean(rise)*length(rise) + 0.5)
let tlast = vecmax(tx)
let tfrst = vecmin(tx + 1*(1 - rise))
let ftop  = 0
if nrise ge 3
  let ftop = (nrise - 1)/(tlast - tfrst)
end
if time[nt-1] lt 2.499n
  let ftop = 0
end
set ftop = "$&ftop"
destroy all
remcirc

* ============================================================================
* Divider runs
* ============================================================================

* Runs by kind: 1 count and start-up at 4 GHz, 2 sweep, 3 check of the other
* moduli at the sweep's result. Each run starts from a forced counter state
* (o0..o4) and lasts until the end of its first exact fb period, as counted in
* counter clocks (clocks) from the state, plus slack. The states of the
* kind 1 runs lie off every counting cycle. No measured period starts before
* the third clock, where the forced start has settled.
*
*   run  kind  M  state  clocks
*    0    1    7  00000   11
*    1    1    8  00110   12
*    2    1    9  11111   18    div2 latch nodes forced the wrong way
*    3..  2    8  01101   11
*         3    7  01101   10
*         3    9  01101   12

source divider_path.cir
setplot const

compose ratios values 0.70 0.85 1.00 1.15 1.50 2.00 2.50
compose moduli values 7 8 9
compose states values 0 6 31
compose clocks values 11 12 18
compose counts values 0 0 0

let ftop     = $ftop
let errors   = 0
let failures = 0
let power    = 0
let best     = -1
let run      = 0
let step     = 6
let phase    = 2
let check    = 0
let done     = 0
let kind     = 0
let mod      = 0
let state    = 0
let clks     = 0
let freq     = 0
let span     = 0
let tries    = 0
let count    = 0
let good     = 0

while done eq 0

  * settings of this run
  if run lt 3
    let kind  = 1
    let mod   = moduli[run]
    let state = states[run]
    let clks  = clocks[run]
    let freq  = 4e9
  else
    let kind  = 2
    let mod   = 8
    let state = 13
    let clks  = 11
    if phase eq 3
      let kind = 3
      let mod  = 7 + 2*check
      let clks = 10 + 2*check
    end
    let freq  = ratios[step]*ftop
  end
  let mlo = (mod eq 8) + 0
  let mhi = (mod eq 9) + 0

  alterparam fclk=$&freq
  alterparam msel0v=$&mlo
  alterparam msel1v=$&mhi
  let bit = floor(state/16)
  alterparam st0=$&bit
  let bit = floor(state/8) - 2*floor(state/16)
  alterparam st1=$&bit
  let bit = floor(state/4) - 2*floor(state/8)
  alterparam st2=$&bit
  let bit = floor(state/2) - 2*floor(state/4)
  alterparam st3=$&bit
  let bit = state - 2*floor(state/2)
  alterparam st4=$&bit
  let bit = (run eq 2) + 0
  alterparam d2a=$&bit
  let bit = 1 - bit
  alterparam d2b=$&bit
  reset

  * A start-up run that is not counting yet gets one more try, 11 output
  * cycles long, so that its last period ends the tenth.
  let span  = 2*clks/freq + 150p
  let tries = 1 + (kind eq 1)
  let good  = 0
  while tries gt 0
    save v(fb) v(vdd) i(vdd)
    tran 1p $&span 0 1p uic

    * last two rising fb edges
    let nt    = length(time)
    let half  = v(vdd)[0]/2
    let wave  = v(fb)
    let tm0   = time[0,nt-2]
    let tm1   = time[1,nt-1]
    let v0    = wave[0,nt-2]
    let v1    = wave[1,nt-1]
    let rise  = (v0 lt half)*(v1 ge half)
    let tx    = rise*(tm0 + (half - v0)*(tm1 - tm0)/(v1 - v0 + 1 - rise))
    let nrise = floor(mean(rise)*length(rise) + 0.5)
    let tlast = vecmax(tx)
    let tprev = vecmax(tx*(tx lt tlast))
    let count = (tlast - tprev)*freq
    if nrise lt 2
      let count = 0
    end
    if time[nt-1] lt span - 1p
      let count = 0
    end
    let good = abs(count - 2*mod) lt 0.25

    * supply power over that period, msel 01 at 4 GHz
    if (kind eq 1)*(mod eq 8)*good
      let curr   = i(vdd)
      let win    = (tm0 ge tprev)*(tm1 le tlast)
      let charge = win*(curr[0,nt-2] + curr[1,nt-1])/2*(tm1 - tm0)
      let power  = -v(vdd)[0]*mean(charge)*length(charge)/(tlast - tprev)
    end

    destroy all
    let tries = tries - 1
    if good
      let tries = 0
    end
    let span = 22*mod/freq + 150p
  end

  * counts and start-up
  if kind eq 1
    let counts[mod - 7] = count
    let errors   = errors + (abs(count - 2*mod) ge 0.25)
    let failures = failures + (good eq 0)
  end

  * Sweep: down from 2.5 times the ring's top until M = 8 counts, then the
  * other two moduli at that point. A failure there moves the result one
  * step down. Starting at the top needs a single sweep run wherever the
  * divider passes there.
  if (kind eq 2)*(phase eq 2)
    if good
      let best  = step
      let phase = 3
    else
      let step = step - 1
    end
  end
  if kind eq 3
    if good
      let check = check + 1
    else
      let best  = -1
      let step  = step - 1
      let phase = 2
      let check = 0
    end
  end
  if (check gt 1) + (step lt 0)
    let done = 1
  end
  if (run ge 2)*(ftop lt 1e9)
    let done = 1
  end
  let run = run + 1
end

* ============================================================================
* Figures
* ============================================================================

let f_ring_top_ghz = ftop/1e9
let f_div_max_ghz  = 0
let margin_pct     = -100
if best ge 0
  let f_div_max_ghz = ratios[best]*ftop/1e9
  let margin_pct    = (ratios[best] - 1)*100
end
let count_14           = counts[0]
let count_16           = counts[1]
let count_18           = counts[2]
let count_errors       = errors
let selfstart_failures = failures
let power_mw           = power*1e3

print f_ring_top_ghz
print f_div_max_ghz
print margin_pct
print count_14
print count_16
print count_18
print count_errors
print selfstart_failures
print power_mw

.endc

.end
