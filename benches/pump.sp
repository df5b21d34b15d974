kbs_cp currents, output resistance and pulse charge
* ============================================================================
* pump.sp  Static currents and pulse charge of kbs_cp
* ============================================================================

* Every code starts a new operating point, and plain Newton does not reach
* it from the junction guess, so the first attempt is skipped. Gmin steps
* of 2 instead of 10 take a third less time per point.
.option method=trap noopiter gminfactor=2
.include cells/kbs_bias.sp
.include cells/kbs_cp.sp

* ----------------------------------------------------------------------------
* Input driver
* ----------------------------------------------------------------------------

.subckt drv vdd vss in out
Nmp1 out in vdd vdd pmos_lvt nfin=2 l=21n
Nmn1 out in vss vss nmos_lvt nfin=2 l=21n
Cwout out vss {0.15f*wire_scale}
.ends drv

* ----------------------------------------------------------------------------
* Pump under test
* ----------------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vbias vddb 0 {vdd}
Xbias vddb 0 vddb vbn vbp vbnc vbpc kbs_bias

* Each trim code starts from zero volts, and the bias core, which also has a
* zero-current state, was lost there (on vbn at ss -20 C and ff -20 C with
* slow passives, on its divider tap at tt with the degenerated pump). The
* bias is therefore solved alone, seeded with its own first operating point
* from vdd/2, and then switched off; the pump runs on its lines held by
* sources at that point.
.param vbnseed={vdd/2} vbpseed={vdd/2}
.nodeset v(vbn)={vbnseed} v(vbp)={vbpseed}
Vhvbn  hvbn  0 {vdd/2}
Vhvbp  hvbp  0 {vdd/2}
Vhvbnc hvbnc 0 {vdd/2}
Vhvbpc hvbpc 0 {vdd/2}

* virtual ground held by the ammeter, reference at vdd/2
Vout out  0 {vdd/2}
Vref vref 0 {vdd/2}

* up and dn: 100 ps pulses at 250 MHz, up 1 ns and dn 3 ns into each period
Vup   sup   0 dc {vdd} pulse({vdd} 0 1n 20p 20p 80p 4n)
Vupb  supb  0 dc 0     pulse(0 {vdd} 1n 20p 20p 80p 4n)
Vdn   sdn   0 dc {vdd} pulse({vdd} 0 3n 20p 20p 80p 4n)
Vdnb  sdnb  0 dc 0     pulse(0 {vdd} 3n 20p 20p 80p 4n)
Rup   sup   iup   50
Rupb  supb  iupb  50
Rdn   sdn   idn   50
Rdnb  sdnb  idnb  50
Xdup  vdd 0 iup  up  drv
Xdupb vdd 0 iupb upb drv
Xddn  vdd 0 idn  dn  drv
Xddnb vdd 0 idnb dnb drv

* static enable, trim bits at code 26
Ven    en    0 {vdd}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 0
Vtrim3 trim3 0 {vdd}
Vtrim4 trim4 0 {vdd}
Vtrim5 trim5 0 0

Xcp vdd 0 en up upb dn dnb out vref trim0 trim1 trim2 trim3 trim4 trim5
+ hvbn hvbp hvbnc hvbpc kbs_cp

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control

* bias seed
op
let seed = v(vbn)
alterparam vbnseed = $&seed
let seed = v(vbp)
alterparam vbpseed = $&seed
reset

op
let vsup = v(vdd)
let vhalf = v(vdd)/2
let vlo = v(vref) - 0.05
let vhi = v(vref) + 0.0501
let vlo20 = v(vref) - 0.02
let vhi20 = v(vref) + 0.0201
set vs = $&vsup
set vhalf = $&vhalf
set vlo = $&vlo
set vhi = $&vhi
set vlo20 = $&vlo20
set vhi20 = $&vhi20

* lines held, bias off
let line = v(vbn)
alter vhvbn dc = $&line
let line = v(vbp)
alter vhvbp dc = $&line
let line = v(vbnc)
alter vhvbnc dc = $&line
let line = v(vbpc)
alter vhvbpc dc = $&line
alter vbias dc = 0

* static sweeps
* Each code has its own DC sweep of out at vref - 50 mV, vref and
* vref + 50 mV, with the bits set by alter. A nested sweep over a decoded
* code lost the operating point at some codes (code 2 at tt 0.735 V 105 C,
* code 40 at ss 0.735 V -20 C), which a fresh start at each code finds.
* Code 26 also takes out at vref -+ 20 mV. Code 0 is not used.
setplot const
let isink = vector(192)
let isource = vector(192)
let isink20 = vector(2)
let isource20 = vector(2)
let npoint = 0
let side = 0
while side < 2
  if side eq 0
    alter vup dc=0
    alter vupb dc=$vs
    set sign = -1
  else
    alter vup dc=$vs
    alter vupb dc=0
    alter vdn dc=0
    alter vdnb dc=$vs
    set sign = 1
  end
  let k = 1
  while k < 64
    let rest = k
    foreach b 5 4 3 2 1 0
      let bit = rest ge 2^$b
      let rest = rest - bit*2^$b
      let level = bit*$vs
      alter vtrim$b dc = $&level
    end

    dc vout $vlo $vhi 0.05
    let point = $sign*i(vout)
    set sweep = $curplot
    setplot const
    let base = 3*k
    if side eq 0
      let isink[base] = {$sweep}.point[0]
      let isink[base+1] = {$sweep}.point[1]
      let isink[base+2] = {$sweep}.point[2]
    else
      let isource[base] = {$sweep}.point[0]
      let isource[base+1] = {$sweep}.point[1]
      let isource[base+2] = {$sweep}.point[2]
    end
    let npoint = npoint + length({$sweep}.point)
    destroy $sweep

    if k eq 26
      dc vout $vlo20 $vhi20 0.04
      let point = $sign*i(vout)
      set sweep = $curplot
      setplot const
      if side eq 0
        let isink20[0] = {$sweep}.point[0]
        let isink20[1] = {$sweep}.point[1]
      else
        let isource20[0] = {$sweep}.point[0]
        let isource20[1] = {$sweep}.point[1]
      end
      let npoint = npoint + length({$sweep}.point)
      destroy $sweep
    end
    let k = k + 1
  end
  let side = side + 1
end

* leakage into out with en low at code 63, where the sweeps end, dn and
* then up asserted
* The leakage is a few pA, and with gmin steps of 2 it moved by up to 4%
* at ss, so these points and the transient keep the default steps.
option gminfactor=10
alter ven dc=0
op
let leak = abs(i(vout))
set leak_dn = $&leak
alter vup dc=0
alter vupb dc=$vs
alter vdn dc=$vs
alter vdnb dc=0
op
let leak = abs(i(vout))
set leak_up = $&leak

* pulses at code 26, 1 ps maximum step (5 ps moves the charge by under 0.2%)
alter vup dc=$vs
alter vupb dc=0
alter ven dc=$vs
alter vtrim0 dc=0
alter vtrim1 dc=$vs
alter vtrim2 dc=0
alter vtrim3 dc=$vs
alter vtrim4 dc=$vs
alter vtrim5 dc=0
tran 1p 12.5n 0 1p
linearize
let tend = time[length(time)-1]
let q = integ(i(vout))
let above_up = v(up) gt $vhalf
let above_dn = v(dn) gt $vhalf
let q_up = q[8000] - q[10000]
let q_dn = q[12000] - q[10000]
let w_up = mean(above_up[8000,10000])*2n
let w_dn = mean(above_dn[10000,12000])*2n
set tend = $&tend
set q_up = $&q_up
set q_dn = $&q_dn
set w_up = $&w_up
set w_dn = $&w_dn

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

setplot const

* currents at each code: vref and vref -+ 50 mV
let up = vector(64)
let dn = vector(64)
let up_m50 = vector(64)
let up_p50 = vector(64)
let dn_m50 = vector(64)
let dn_p50 = vector(64)
let k = 0
while k < 64
  let base = k*3
  let up[k] = isink[base+1]
  let dn[k] = isource[base+1]
  let up_m50[k] = isink[base]
  let up_p50[k] = isink[base+2]
  let dn_m50[k] = isource[base]
  let dn_p50[k] = isource[base+2]
  let k = k + 1
end

* unit current: least squares over codes 1 to 63, both directions
let code = vector(64)
let x = code[1,63]
let y = (up[1,63] + dn[1,63])/2
let i_unit = (mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)^2)

* linearity and mismatch over codes 8 to 63
let x8 = code[8,63]
let ideal = x8*i_unit
let dev_up = vecmax(abs(up[8,63] - ideal)/ideal)
let dev_dn = vecmax(abs(dn[8,63] - ideal)/ideal)
let linearity = 100*max(dev_up, dev_dn)
let mid = (up[8,63] + dn[8,63])/2
let mismatch = 100*vecmax(abs(up[8,63] - dn[8,63])/mid)
let mm_lo = vecmax(abs(up_m50[8,63] - dn_m50[8,63])/((up_m50[8,63] + dn_m50[8,63])/2))
let mm_hi = vecmax(abs(up_p50[8,63] - dn_p50[8,63])/((up_p50[8,63] + dn_p50[8,63])/2))
let mismatch_50mv = 100*max(mm_lo, mm_hi)

* output resistance at code 26, the smaller side
let rout_up = 0.04/abs(isink20[1] - isink20[0])
let rout_dn = 0.04/abs(isource20[1] - isource20[0])
let rout = min(rout_up, rout_dn)/1000

* leakage and pulse charge against current x width
let leak = 1e9*max($leak_up, $leak_dn)
let err_up = 100*($q_up/(up[26]*$w_up) - 1)
let err_dn = 100*($q_dn/(dn[26]*$w_dn) - 1)
let charge_error = err_up
if abs(err_dn) > abs(err_up)
  let charge_error = err_dn
end

* a short sweep or a transient that stopped early marks its figures failed
if npoint < 382
  let up = up*0
  let dn = dn*0
  let i_unit = 0
  let linearity = 999
  let mismatch = 999
  let mismatch_50mv = 999
  let rout = 0
end
if $tend < 12.49n
  let charge_error = 999
end

let up = up*1e6
let dn = dn*1e6
let i_unit = i_unit*1e6
foreach c 1 2 4 8 16 26 32 63
  let value = up[$c]
  echo "i_up_ua_$c = $&value"
end
foreach c 1 2 4 8 16 26 32 63
  let value = dn[$c]
  echo "i_dn_ua_$c = $&value"
end

* each leg alone, out at vref
set unit = _ua
foreach b 0 1 2 3 4 5
  let leg = 2^$b
  let value = up[leg]
  echo "up_leg$b$unit = $&value"
  let value = dn[leg]
  echo "dn_leg$b$unit = $&value"
end
echo "i_unit_ua = $&i_unit"
echo "linearity_pct = $&linearity"
echo "mismatch_pct = $&mismatch"
echo "mismatch_50mv_pct = $&mismatch_50mv"
echo "rout_kohm = $&rout"
echo "leak_off_na = $&leak"
echo "charge_error_pct = $&charge_error"
.endc

.end
