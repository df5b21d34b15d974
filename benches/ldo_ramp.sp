kobringspine regulated ring supply power-up testbench

* ============================================================================
* ldo_ramp.sp  Power-up ramp of kbs_ldo with a linear load
* ============================================================================

.option method=trap

.include cells/kbs_bias_gm.sp
.include cells/kbs_ldo.sp

* A microsecond-scale run cannot carry the ring on transistors, so the ring's
* linear stand-in (rload, cload from model/ldo.py) is the load throughout.
* vdd ramps over 100 ns, the bias is enabled at 200 ns and the regulator at
* 400 ns, after vdd has settled.

* At the en edge, with both filters still empty, enb and the fast-charge
* pulse switch together and a 0.5 ns step ends in NaN on every node, and
* the pulse's end does the same. Sources that model/ldo.py adds with a
* corner every 2 ps hold the step small there, because a 2 ps step passes.

Vsup   vdd 0 pwl(0 0 100n {vdd})
Vldo   vdd vddl 0
Vben   bensrc 0 pwl(0 0 200n 0 {200n+20p} {vdd})
Rben   bensrc ben 50
Ven    ensrc 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Ren    ensrc en 50
Vd0    d0src 0 {c0*vdd}
Vd1    d1src 0 {c1*vdd}
Vd2    d2src 0 {c2*vdd}
Rd0    d0src d0 50
Rd1    d1src d1 50
Rd2    d2src d2 50

Xbias  vddl 0 ben vbn vbp vbnc vbpc kbs_bias_gm
Xldo   vddl 0 en vbn d0 d1 d2 vring vlp sat kbs_ldo
Rvlp   vlp 0 {20k*rscale}
Rload  vring 0 {rload}
Cload  vring 0 {cload}

.param tedge = 1n           $ en of the regulator, a slow control at power-up
.csparam tstop = {tstop}

.control
set noaskquit
tran 0.2n $&tstop 0 0.5n
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata wave.txt v(vring) v(vlp) v(xldo.vref) v(sat) v(xldo.fast)
.endc

.end
