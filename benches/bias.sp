kbs_bias start-up and bias point
* ============================================================================
* bias.sp  Start-up and bias point of kbs_bias
* ============================================================================

.option method=trap
.include cells/kbs_bias.sp
.include cells/kbs_cp.sp

* ----------------------------------------------------------------------------
* Logic buffer driving en
* ----------------------------------------------------------------------------

.subckt enbuf vdd vss in out
Nmp1 mid in  vdd vdd pmos_lvt nfin=2 l=21n   $ logic buffer of the sequencer
Nmn1 mid in  vss vss nmos_lvt nfin=2 l=21n
Nmp2 out mid vdd vdd pmos_lvt nfin=2 l=21n
Nmn2 out mid vss vss nmos_lvt nfin=2 l=21n
Cwmid mid vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}
.ends enbuf

* ----------------------------------------------------------------------------
* Two starts from 0 V
* ----------------------------------------------------------------------------

* Each bias drives a kbs_cp at code 18 as its load. The pumps have their own
* supplies, so power_uw is the bias cell alone.

* en high from the start
Vsupa  vdda 0 pwl(0 0 100n {vdd})
Vena   ensa 0 pwl(0 0 100n {vdd})
Rena   ensa enia 50
Cwenia enia 0    {0.15f*wire_scale}
Xbufa  vdda 0 enia ena enbuf
Xbiasa vdda 0 ena vbna vbpa vbnca vbpca kbs_bias
Vpuma  vpa  0 pwl(0 0 100n {vdd})
Vrefa  refa 0 pwl(0 0 100n {vdd/2})
Xpumpa vpa 0 ena 0 vpa 0 vpa refa refa 0 vpa 0 0 vpa 0
+ vbna vbpa vbnca vbpca kbs_cp

* en after the supply, then off and on again
Vsupb  vddb 0 pwl(0 0 100n {vdd})
Venb   ensb 0 pwl(0 0 150n 0 150.02n {vdd} 250n {vdd} 250.02n 0 350n 0 350.02n {vdd})
Renb   ensb enib 50
Cwenib enib 0    {0.15f*wire_scale}
Xbufb  vddb 0 enib enb enbuf

* Breakpoints a few ps apart hold the step near 1 ps through each en edge
* and the 100 ps after it. With the 100 ps step limit alone, the step grew
* to several ps inside an edge at ff and the kit model returned NaN there.
Vstep1 step1 0 PULSE(0 1 149.995n 2p 2p 1p 5p 21)
Vstep2 step2 0 PULSE(0 1 249.995n 2p 2p 1p 5p 21)
Vstep3 step3 0 PULSE(0 1 349.995n 2p 2p 1p 5p 21)

Xbiasb vddb 0 enb vbnb vbpb vbncb vbpcb kbs_bias
Vpumb  vpb  0 pwl(0 0 100n {vdd})
Vrefb  refb 0 pwl(0 0 100n {vdd/2})
Xpumpb vpb 0 enb 0 vpb 0 vpb refb refb 0 vpb 0 0 vpb 0
+ vbnb vbpb vbncb vbpcb kbs_cp

* DC reference on a steady supply
Vsupr  vddr 0 {vdd}
Xbiasr vddr 0 vddr vbnr vbpr vbncr vbpcr kbs_bias

* reference probes on their own supplies
Vprn  pn  0 {vdd/2}
Nprn  pn  vbna 0 0 nmos_lvt nfin=2 l=42n     $ the 10 uA device that vbn is defined for
Vprp  vpp 0 {vdd}
Vprpd pp  0 {vdd/2}
Nprp  pp  vbpa vpp vpp pmos_lvt nfin=2 l=42n  $ the 10 uA device that vbp is defined for

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control

* bias point from DC
op
let vbn_op = v(vbnr)
let vbp_op = v(vbpr)
let i_core_ua = @r.xbiasr.rset[i]*1e6
let i_startup_ua = @n.xbiasr.nmn7[ids]*1e6
let power_dc_uw = -i(vsupr)*v(vddr)*1e6
set i_core_dc = $&i_core_ua
set i_startup_dc = $&i_startup_ua
set power_dc = $&power_dc_uw
set vbn_dc = $&vbn_op
set vbp_dc = $&vbp_op
alter vsupr dc=0

* starts, 100 ps maximum step (20 ps gives the same figures)
tran 1n 450n 0 100p uic
linearize
let n_end = length(time)-1
let tend = time[n_end]
let n_off = 340

let i_ref_ua = -i(vprn)[n_end]*1e6
let i_ref_p_ua = i(vprpd)[n_end]*1e6
let vbn_v = v(vbna)[n_end]
let vbp_v = v(vbpa)[n_end]
let vbnc_v = v(vbnca)[n_end]
let vbpc_v = v(vbpca)[n_end]
let power_uw = -i(vsupa)[n_end]*v(vdda)[n_end]*1e6

* both starts must land on the DC bias point with the start-up below 1% of
* the unit, and en low must cut every user off
let err_a = abs(v(vbna)[n_end]-$vbn_dc) + abs(v(vbpa)[n_end]-$vbp_dc)
let err_b = abs(v(vbnb)[n_end]-$vbn_dc) + abs(v(vbpb)[n_end]-$vbp_dc)
let startup_ok = 0
if tend > 449.9n
  if err_a < 5m
    if err_b < 5m
      if v(vbnb)[n_off] < 20m
        if v(vbpb)[n_off] > v(vddb)[n_off]-20m
          if abs($i_startup_dc) < 0.1
            let startup_ok = 1
          end
        end
      end
    end
  end
end

* settling after the last en edge, to within 5 mV of the DC point
let miss_b = abs(v(vbnb)-$vbn_dc) + abs(v(vbpb)-$vbp_dc)
let n_late = n_end
while n_late > 351
  if miss_b[n_late-1] > 5m
    break
  end
  let n_late = n_late-1
end
let settle_en_ns = time[n_late]*1e9-350

echo "i_ref_ua = $&i_ref_ua"
echo "i_ref_p_ua = $&i_ref_p_ua"
echo "startup_ok = $&startup_ok"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbnc_v = $&vbnc_v"
echo "vbpc_v = $&vbpc_v"
echo "power_uw = $&power_uw"
echo "i_core_ua = $i_core_dc"
echo "power_dc_uw = $power_dc"
echo "i_startup_ua = $i_startup_dc"
echo "settle_en_ns = $&settle_en_ns"
.endc

.end
