* ============================================================================
* kbs_lf.sp  Loop filter, OTA integrator with reference divider
* ============================================================================

.subckt kbs_lf vdd vss in vctrl vref preset vsel en vbn vbp
+ r1=4.7k c1=30p r3=1.5k c3=1.5p

* control inverters
Nmp_enb  enb     en      vdd   vdd pmos_lvt nfin=1   l=21n  $ minimum, gate loads only
Nmn_enb  enb     en      vss   vss nmos_lvt nfin=1   l=21n  $ minimum
Nmp_vsb  vselb   vsel    vdd   vdd pmos_lvt nfin=1   l=21n  $ minimum, drives two switch gates
Nmn_vsb  vselb   vsel    vss   vss nmos_lvt nfin=1   l=21n  $ minimum
Nmp_prb  presetb preset  vdd   vdd pmos_lvt nfin=2   l=21n  $ presetb within 55 ps at ss on the 120-fin gate
Nmn_prb  presetb preset  vss   vss nmos_lvt nfin=2   l=21n  $ matches Nmp_prb

* local bias
* The tail and the output sink need gates well below vbn to stay saturated
* at 0.13 V, so vbp feeds wide low-density diodes of their own and vbn is not
* used.
Nmp_bias pbias   vbp     vdd   vdd pmos_lvt nfin=4   l=42n  $ 20 uA from the 10 uA unit
Nmp_bsw  nbias   enb     pbias vdd pmos_lvt nfin=8   l=21n  $ 70 to 80 mV drop at 20 uA
Nmn_dio  nbias   nbias   vss   vss nmos_lvt nfin=20  l=42n  $ 1 uA a fin, vdsat near 0.1 V
Nmn_off  nbias   enb     vss   vss nmos_lvt nfin=1   l=21n  $ holds the gate line low only

* The sink has a degenerated mirror of its own. Undegenerated, one offset on
* its diode or on Nmn_snk moved the sink current by about 45%, and 1.6 times
* the current took Nmp_drv to the edge of triode at vdd - 0.18 V at ss. The
* tail has no headroom for a resistor, so it keeps the plain diode above.
Nmp_sbias psink  vbp     vdd   vdd pmos_lvt nfin=4   l=42n  $ as Nmp_bias
Nmp_sbsw nsink   enb     psink vdd pmos_lvt nfin=8   l=21n  $ as Nmp_bsw
Nmn_sdio nsink   nsink   sdio  vss nmos_lvt nfin=20  l=42n  $ 1 uA a fin, as Nmn_snk
Rsdio    sdio    vss     {2k*rscale}                        $ 40 mV at 20 uA, about halves the sink's spread
Nmn_soff nsink   enb     vss   vss nmos_lvt nfin=1   l=21n  $ as Nmn_off

* input stage
* The pair runs in weak inversion at 0.15 uA a fin, so its sources sit near
* 0.14 V with the gates at vdd/2, which leaves the tail its headroom.
Nmn_in1  d1      in      tail  vss nmos_lvt nfin=200 l=42n  $ 2 L for offset and flicker
Nmn_in2  o1      ref     tail  vss nmos_lvt nfin=200 l=42n  $ matches Nmn_in1
Nmn_tail tail    nbias   vss   vss nmos_lvt nfin=60  l=42n  $ 60 uA
* The loads' sources are degenerated, so a load's threshold offset moves the
* input offset by about 0.4 of a pair device's instead of 0.56.
Nmp_ld1  d1      d1      s1    vdd pmos_lvt nfin=120 l=42n  $ 0.25 uA a fin, low vdsat leaves room for Rld1, puts d1 near o1
Nmp_ld2  o1      d1      s2    vdd pmos_lvt nfin=120 l=42n  $ matches Nmp_ld1
Rld1     vdd     s1      {1.6k*rscale}                      $ about 50 mV, Nmp_ld2 stays saturated at ss with 1.6 times the tail current
Rld2     vdd     s2      {1.6k*rscale}                      $ matches Rld1

* output stage
Nmp_drv  out     o1      vdd   vdd pmos_lvt nfin=300 l=42n  $ 0.7 uA a fin, low vdsat for the gain at vdd - 0.18 V with more sink current
Nmn_snk  out     nsink   ssnk  vss nmos_lvt nfin=200 l=42n  $ 200 uA, over 2.5 times the largest trimmed pump current
Rsnk     ssnk    vss     {200*rscale}                       $ a tenth of Rsdio, 0.14 V left across Nmn_snk at 0.18 V
Cc       o1      cz      {150f*cscale}                      $ 65 degrees or more of phase margin at ss
Rz       cz      out     {1k*rscale}                        $ zero in the left half plane

* references, vhigh 60 mV above vref at 0.7 V
Rtop     vdd     vhigh   {8.2857k*rscale}
Rstep    vhigh   vref    {1.7143k*rscale}
Rbot     vref    vss     {10k*rscale}

* reference select, vsel high picks vhigh
Nmn_srf  ref     vselb   vref  vss nmos_lvt nfin=4   l=21n  $ 2 kohm with the pmos, below the divider's 5 kohm
Nmp_srf  ref     vsel    vref  vdd pmos_lvt nfin=4   l=21n  $ pair of Nmn_srf
Nmn_shi  ref     vsel    vhigh vss nmos_lvt nfin=4   l=21n  $ as the vref switch
Nmp_shi  ref     vselb   vhigh vdd pmos_lvt nfin=4   l=21n  $ as the vref switch
Cref     ref     vss     {2p*cscale}                        $ filters the divider's noise, 14 ns

* loop filter
R1       out     mid     {r1*rscale}
C1       mid     in      {c1*cscale}
* The OTA can't follow a pump pulse of 40 to 80 ps. Without Cin the virtual
* ground fell by 90 mV on each pulse, the input pair switched fully and half
* of the proportional charge was lost.
Cin      in      vss     {200f*cscale}                      $ holds the virtual ground within 7 mV of a pump pulse
Cf       mid     out     {100f*cscale}                      $ keeps the OTA loop flat with Cin, pole near 340 MHz
R3       out     vctrl   {r3*rscale}
C3       vctrl   vss     {c3*cscale}

* preset, shorts C1
Nmn_pre  mid     preset  in    vss nmos_lvt nfin=120 l=21n  $ 100 ohm with the pmos near vref at ss, 1.7% of R1
Nmp_pre  mid     presetb in    vdd pmos_lvt nfin=120 l=21n  $ pair of Nmn_pre

* wire
Cwenb     enb     vss {0.15f*wire_scale}
Cwvselb   vselb   vss {0.15f*wire_scale}
Cwpresetb presetb vss {0.15f*wire_scale}
Cwpbias   pbias   vss {0.15f*wire_scale}
Cwnbias   nbias   vss {0.15f*wire_scale}
Cwpsink   psink   vss {0.15f*wire_scale}
Cwnsink   nsink   vss {0.15f*wire_scale}
Cwsdio    sdio    vss {0.15f*wire_scale}
Cwssnk    ssnk    vss {0.15f*wire_scale}
Cwtail    tail    vss {0.15f*wire_scale}
Cwd1      d1      vss {0.15f*wire_scale}
Cws1      s1      vss {0.15f*wire_scale}
Cws2      s2      vss {0.15f*wire_scale}
Cwo1      o1      vss {0.15f*wire_scale}
Cwout     out     vss {0.15f*wire_scale}
Cwcz      cz      vss {0.15f*wire_scale}
Cwvhigh   vhigh   vss {0.15f*wire_scale}
Cwref     ref     vss {0.15f*wire_scale}
Cwmid     mid     vss {0.15f*wire_scale}
Cwvctrl   vctrl   vss {0.15f*wire_scale}
Cwvref    vref    vss {0.15f*wire_scale}

.ends kbs_lf
