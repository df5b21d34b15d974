kobringspine loop development deck with swappable blocks
* ============================================================================
* loop_dev.sp  Loop with behavioural or transistor blocks
* ============================================================================
* Development only. model/bench.py dev keeps the lines marked transistor for
* the blocks that it swaps in, and the lines marked behavioural for the rest.
* ngspice resolves every subcircuit before it reads .if, so .if can't do it.

.include benches/dev/behavioural.sp
.option method=trap

* supplies and reference
Vdd     vdd    0 {vdd}
Vpi     vddpi  0 {vdd}
Vrefsrc refsrc 0 PULSE(0 {vdd} {tref0} 20p 20p {2n-20p} 4n)
Rref    refsrc ref 50
Cref    ref    0   {20f*wire_scale}

* codes and enables
Vbias  bias_en 0 {vdd}
Vlfen  lf_en   0 {vdd}
Vpump  pump_en 0 PWL(0 0 {tenable} 0 {tenable+20p} {vdd})
Vpre   preset  0 0
Vvsel  vsel    0 0
Vb0    b0      0 {band0*vdd}
Vb1    b1      0 {band1*vdd}
Vb2    b2      0 {band2*vdd}
Vt0    trim0   0 {trim0*vdd}
Vt1    trim1   0 {trim1*vdd}
Vt2    trim2   0 {trim2*vdd}
Vt3    trim3   0 {trim3*vdd}
Vt4    trim4   0 {trim4*vdd}
Vt5    trim5   0 {trim5*vdd}
Vm0    msel0   0 {msel0*vdd}
Vm1    msel1   0 {msel1*vdd}

* bias
Xbias vdd 0 bias_en vbn vbp vbnc vbpc kbs_bias  $ transistor bias
Vbn vbn 0 0  $ behavioural bias
Vbp vbp 0 0  $ behavioural bias
Vbnc vbnc 0 0  $ behavioural bias
Vbpc vbpc 0 0  $ behavioural bias

* detector
Xpfd vdd 0 pump_en ref fb up upb dn dnb vdd vdd kbs_pfd  $ transistor pfd
Xpfd vdd 0 pump_en ref fb up upb dn dnb vdd vdd beh_pfd  $ behavioural pfd

* pump
Xcp vdd 0 pump_en up upb dn dnb vg vref trim0 trim1 trim2 trim3 trim4 trim5 vbn vbp vbnc vbpc kbs_cp  $ transistor cp
Xcp vdd 0 pump_en up upb dn dnb vg vref trim0 trim1 trim2 trim3 trim4 trim5 vbn vbp vbnc vbpc beh_cp  $ behavioural cp

* filter
Xlf vdd 0 vg vctrl vref preset vsel lf_en vbn vbp kbs_lf  $ transistor lf
Xlf vdd 0 vg vctrl vref preset vsel lf_en vbn vbp beh_lf  $ behavioural lf

* oscillator
Xring vdd 0 vctrl b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk kbs_ring  $ transistor ring
Xring vdd 0 vctrl b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk beh_ring  $ behavioural ring

* divider
Xdiv2 vdd 0 divclk q qb kbs_div2  $ transistor div
Xdiv789 vdd 0 q msel0 msel1 fb div_clk kbs_div789  $ transistor div
Xdiv2 vdd 0 divclk q qb beh_div2  $ behavioural div
Xdiv789 vdd 0 q msel0 msel1 fb div_clk beh_div789  $ behavioural div

.end
