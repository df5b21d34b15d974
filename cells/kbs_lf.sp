* ============================================================================
* kbs_lf.sp  Loop filter, OTA integrator with reference divider
* ============================================================================

.subckt kbs_lf vdd vss in vctrl vref preset vsel en vbn vbp
+ r1=4.7k c1=30p r3=1.5k c3=1.5p

* control inverters
Nmp_enb  enb     en     vdd vdd pmos_lvt nfin=1 l=21n
Nmn_enb  enb     en     vss vss nmos_lvt nfin=1 l=21n
Nmp_vsb  vselb   vsel   vdd vdd pmos_lvt nfin=1 l=21n
Nmn_vsb  vselb   vsel   vss vss nmos_lvt nfin=1 l=21n
Nmp_prb  presetb preset vdd vdd pmos_lvt nfin=1 l=21n
Nmn_prb  presetb preset vss vss nmos_lvt nfin=1 l=21n

* local bias
* The tail and the output sink need a gate well below vbn to stay saturated
* at 0.13 V, so vbp feeds a wide low-density diode of their own.
Nmp_bias pbias   vbp    vdd   vdd pmos_lvt nfin=4  l=42n   $ 20 uA from the 10 uA unit
Nmp_bsw  nbias   enb    pbias vdd pmos_lvt nfin=2  l=21n   $ switch, about 50 mV drop
Nmn_dio  nbias   nbias  vss   vss nmos_lvt nfin=20 l=42n   $ 1 uA a fin, vdsat near 0.1 V
Nmn_off  nbias   enb    vss   vss nmos_lvt nfin=1  l=21n

* input stage
* The pair runs in weak inversion at 0.15 uA a fin, so its sources sit near
* 0.14 V with the gates at vdd/2, which leaves the tail its headroom.
Nmn_in1  d1      in     tail  vss nmos_lvt nfin=200 l=42n
Nmn_in2  o1      ref    tail  vss nmos_lvt nfin=200 l=42n
Nmn_tail tail    nbias  vss   vss nmos_lvt nfin=60  l=42n  $ 60 uA
Nmp_ld1  d1      d1     vdd   vdd pmos_lvt nfin=30  l=42n  $ 1 uA a fin
Nmp_ld2  o1      d1     vdd   vdd pmos_lvt nfin=30  l=42n

* output stage
Nmp_drv  out     o1     vdd   vdd pmos_lvt nfin=200 l=42n  $ 200 uA, density of the load pair
Nmn_snk  out     nbias  vss   vss nmos_lvt nfin=200 l=42n  $ 200 uA, sinks the largest pump current
Cc       o1      cz     {150f*cscale}
Rz       cz      out    {1k*rscale}                        $ zero in the left half plane

* references, vhigh 60 mV above vref at 0.7 V
Rtop     vdd     vhigh  {8.2857k*rscale}
Rstep    vhigh   vref   {1.7143k*rscale}
Rbot     vref    vss    {10k*rscale}

* reference select, vsel high picks vhigh
Nmn_srf  ref     vselb  vref  vss nmos_lvt nfin=4 l=21n
Nmp_srf  ref     vsel   vref  vdd pmos_lvt nfin=4 l=21n
Nmn_shi  ref     vsel   vhigh vss nmos_lvt nfin=4 l=21n
Nmp_shi  ref     vselb  vhigh vdd pmos_lvt nfin=4 l=21n
Cref     ref     vss    {2p*cscale}                        $ filters divider noise, 12 ns

* loop filter
R1       out     mid    {r1*rscale}
C1       mid     in     {c1*cscale}
R3       out     vctrl  {r3*rscale}
C3       vctrl   vss    {c3*cscale}

* preset, shorts C1
Nmn_pre  mid     preset  in vss nmos_lvt nfin=60 l=21n     $ settles 30 pF within 64 ns at ss
Nmp_pre  mid     presetb in vdd pmos_lvt nfin=60 l=21n

* wire
Cwenb     enb     vss {0.15f*wire_scale}
Cwvselb   vselb   vss {0.15f*wire_scale}
Cwpresetb presetb vss {0.15f*wire_scale}
Cwpbias   pbias   vss {0.15f*wire_scale}
Cwnbias   nbias   vss {0.15f*wire_scale}
Cwtail    tail    vss {0.15f*wire_scale}
Cwd1      d1      vss {0.15f*wire_scale}
Cwo1      o1      vss {0.15f*wire_scale}
Cwout     out     vss {0.15f*wire_scale}
Cwcz      cz      vss {0.15f*wire_scale}
Cwvhigh   vhigh   vss {0.15f*wire_scale}
Cwref     ref     vss {0.15f*wire_scale}
Cwmid     mid     vss {0.15f*wire_scale}
Cwvctrl   vctrl   vss {0.15f*wire_scale}
Cwvref    vref    vss {0.15f*wire_scale}

.ends kbs_lf
