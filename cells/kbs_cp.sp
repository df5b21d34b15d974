* ============================================================================
* kbs_cp.sp  Cascoded current-steering charge pump, 6-bit trim
* ============================================================================

.subckt kbs_cp vdd vss en up upb dn dnb out vref trim0 trim1 trim2 trim3
+ trim4 trim5 vbn vbp vbnc vbpc

* The legs run at 0.5 uA a fin, a tenth of the bias density, to keep a
* cascode above 100 kOhm in the 0.33 V left at ss. They make their own
* cascode gates for that density, so vbnc and vbpc are not used here.

* Every source device, the references' included, sits on a resistor that
* drops 50 mV at its own current (50 kOhm a unit). A 20 mV threshold offset
* then moves a leg by about 18% instead of 70%, and legs and references stay
* a ratio of fins at every corner because the unit scales as 1/rscale. More
* drop would be taken from the cascodes, which at ss already leave the
* saturation edge with out at 0.18 V or vdd - 0.18 V.

* The unit current is (vdd - vref) / Rref rather than a copy of the
* bias unit, so it follows the filter's resistors and the supply.
* The trimmed loop then runs faster at ff and slower at ss, which keeps the
* peaking at ff and the bandwidth at ss inside their limits.

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

* nmos side, 10 uA at tt, top held at vref by the amplifier below
Rref  vdd    rtop  {35k*rscale}
Nmnr1 rtop   ncasc nref1 vss nmos_lvt nfin=20 l=42n   $ ten units at the legs' density
Nmnr2 nref1  ngate ndegr vss nmos_lvt nfin=20 l=42n
Rndr  ndegr  nref2 {5k*rscale}                       $ ten units of Rnd0
Nmnr3 nref2  vdd   vss   vss nmos_lvt nfin=10 l=21n   $ replica of the trim switches

* reference amplifier
Nmnq1 amir   rtop  atail vss nmos_lvt nfin=10 l=42n   $ weak inversion at the vref common mode
Nmnq2 ngate  vref  atail vss nmos_lvt nfin=10 l=42n
Nmnq3 atail  vbn   vss   vss nmos_lvt nfin=1  l=42n   $ 5 uA, unity gain near 40 MHz on Cdngate
Nmpq1 amir   amir  aload1 vdd pmos_lvt nfin=4  l=42n
Nmpq2 ngate  amir  aload2 vdd pmos_lvt nfin=4  l=42n
Rql1  vdd    aload1 {50k*rscale}                     $ 0.1 V, cuts the load's share of the offset to a third
Rql2  vdd    aload2 {50k*rscale}

* pmos side, fed by a copy of the nmos reference so up and dn track
Nmnr4 pgate  ncasc nref3 vss nmos_lvt nfin=20 l=42n
Nmnr5 nref3  ngate ndegc vss nmos_lvt nfin=20 l=42n
Rndc  ndegc  nref4 {5k*rscale}
Nmnr6 nref4  vdd   vss   vss nmos_lvt nfin=10 l=21n
Nmpr2 pgate  pcasc pref1 vdd pmos_lvt nfin=20 l=42n
Nmpr3 pref1  pgate pdegr vdd pmos_lvt nfin=20 l=42n
Rpdr  vdd    pdegr {5k*rscale}

* cascode gates, about 70 mV across each source device at tt (60 mV at ff,
* 90 mV at ss) above its resistor
Nmpc1 ncasc  vbp   vdd   vdd pmos_lvt nfin=2  l=42n
Nmnc1 ncasc  ncasc ncgen vss nmos_lvt nfin=21 l=42n
Nmnc2 ncgen  ncasc vss   vss nmos_lvt nfin=2  l=42n
Nmnc3 pcasc  vbn   vss   vss nmos_lvt nfin=2  l=42n
Nmpc2 pcasc  pcasc pcgen vdd pmos_lvt nfin=21 l=42n
Nmpc3 pcgen  pcasc vdd   vdd pmos_lvt nfin=3  l=42n

* ----------------------------------------------------------------------------
* up legs, 1 uA a unit, sinking from nsum
* ----------------------------------------------------------------------------

Nmnk0 nsum  ncasc nsrc0  vss nmos_lvt nfin=2   l=42n
Nmns0 nsrc0 ngate ndeg0  vss nmos_lvt nfin=2   l=42n
Rnd0  ndeg0  ntrim0 {50k*rscale}                     $ 50 mV at the unit
Nmnt0 ntrim0 trim0 vss   vss nmos_lvt nfin=1   l=21n   $ half the leg, as Nmnr3
Nmnk1 nsum  ncasc nsrc1  vss nmos_lvt nfin=4   l=42n
Nmns1 nsrc1 ngate ndeg1  vss nmos_lvt nfin=4   l=42n
Rnd1  ndeg1  ntrim1 {25k*rscale}
Nmnt1 ntrim1 trim1 vss   vss nmos_lvt nfin=2   l=21n
Nmnk2 nsum  ncasc nsrc2  vss nmos_lvt nfin=8   l=42n
Nmns2 nsrc2 ngate ndeg2  vss nmos_lvt nfin=8   l=42n
Rnd2  ndeg2  ntrim2 {12.5k*rscale}
Nmnt2 ntrim2 trim2 vss   vss nmos_lvt nfin=4   l=21n
Nmnk3 nsum  ncasc nsrc3  vss nmos_lvt nfin=16  l=42n
Nmns3 nsrc3 ngate ndeg3  vss nmos_lvt nfin=16  l=42n
Rnd3  ndeg3  ntrim3 {6.25k*rscale}
Nmnt3 ntrim3 trim3 vss   vss nmos_lvt nfin=8   l=21n
Nmnk4 nsum  ncasc nsrc4  vss nmos_lvt nfin=32  l=42n
Nmns4 nsrc4 ngate ndeg4  vss nmos_lvt nfin=32  l=42n
Rnd4  ndeg4  ntrim4 {3.125k*rscale}
Nmnt4 ntrim4 trim4 vss   vss nmos_lvt nfin=16  l=21n
Nmnk5 nsum  ncasc nsrc5  vss nmos_lvt nfin=64  l=42n
Nmns5 nsrc5 ngate ndeg5  vss nmos_lvt nfin=64  l=42n
Rnd5  ndeg5  ntrim5 {1.5625k*rscale}
Nmnt5 ntrim5 trim5 vss   vss nmos_lvt nfin=32  l=21n

* ----------------------------------------------------------------------------
* dn legs, 1 uA a unit, sourcing into psum
* ----------------------------------------------------------------------------

Nmpk0 psum  pcasc0 psrc0  vdd pmos_lvt nfin=2   l=42n
Nmps0 psrc0 pgate0 pdeg0 vdd pmos_lvt nfin=2   l=42n
Rpd0  vdd    pdeg0  {50k*rscale}                     $ as Rnd0
Nmpk1 psum  pcasc1 psrc1  vdd pmos_lvt nfin=4   l=42n
Nmps1 psrc1 pgate1 pdeg1 vdd pmos_lvt nfin=4   l=42n
Rpd1  vdd    pdeg1  {25k*rscale}
Nmpk2 psum  pcasc2 psrc2  vdd pmos_lvt nfin=8   l=42n
Nmps2 psrc2 pgate2 pdeg2 vdd pmos_lvt nfin=8   l=42n
Rpd2  vdd    pdeg2  {12.5k*rscale}
Nmpk3 psum  pcasc3 psrc3  vdd pmos_lvt nfin=16  l=42n
Nmps3 psrc3 pgate3 pdeg3 vdd pmos_lvt nfin=16  l=42n
Rpd3  vdd    pdeg3  {6.25k*rscale}
Nmpk4 psum  pcasc4 psrc4  vdd pmos_lvt nfin=32  l=42n
Nmps4 psrc4 pgate4 pdeg4 vdd pmos_lvt nfin=32  l=42n
Rpd4  vdd    pdeg4  {3.125k*rscale}
Nmpk5 psum  pcasc5 psrc5  vdd pmos_lvt nfin=64  l=42n
Nmps5 psrc5 pgate5 pdeg5 vdd pmos_lvt nfin=64  l=42n
Rpd5  vdd    pdeg5  {1.5625k*rscale}

* dn leg select
* A deselected dn leg has its source and cascode gates at vdd rather than a
* series switch, which saves the trim inverters and the headroom. With one
* device off, its leakage (about 1 nA a fin at ss and 105 C) reached out
* during dn and set the mismatch at code 8; two in series leak far less.
Nmng0 pgate0 trim0 pgate vss nmos_lvt nfin=1 l=21n
Nmpg0 pgate0 trim0 vdd   vdd pmos_lvt nfin=1 l=21n
Nmnh0 pcasc0 trim0 pcasc vss nmos_lvt nfin=1 l=21n
Nmph0 pcasc0 trim0 vdd   vdd pmos_lvt nfin=1 l=21n
Nmng1 pgate1 trim1 pgate vss nmos_lvt nfin=1 l=21n
Nmpg1 pgate1 trim1 vdd   vdd pmos_lvt nfin=1 l=21n
Nmnh1 pcasc1 trim1 pcasc vss nmos_lvt nfin=1 l=21n
Nmph1 pcasc1 trim1 vdd   vdd pmos_lvt nfin=1 l=21n
Nmng2 pgate2 trim2 pgate vss nmos_lvt nfin=1 l=21n
Nmpg2 pgate2 trim2 vdd   vdd pmos_lvt nfin=1 l=21n
Nmnh2 pcasc2 trim2 pcasc vss nmos_lvt nfin=1 l=21n
Nmph2 pcasc2 trim2 vdd   vdd pmos_lvt nfin=1 l=21n
Nmng3 pgate3 trim3 pgate vss nmos_lvt nfin=1 l=21n
Nmpg3 pgate3 trim3 vdd   vdd pmos_lvt nfin=1 l=21n
Nmnh3 pcasc3 trim3 pcasc vss nmos_lvt nfin=1 l=21n
Nmph3 pcasc3 trim3 vdd   vdd pmos_lvt nfin=1 l=21n
Nmng4 pgate4 trim4 pgate vss nmos_lvt nfin=1 l=21n
Nmpg4 pgate4 trim4 vdd   vdd pmos_lvt nfin=1 l=21n
Nmnh4 pcasc4 trim4 pcasc vss nmos_lvt nfin=1 l=21n
Nmph4 pcasc4 trim4 vdd   vdd pmos_lvt nfin=1 l=21n
Nmng5 pgate5 trim5 pgate vss nmos_lvt nfin=1 l=21n
Nmpg5 pgate5 trim5 vdd   vdd pmos_lvt nfin=1 l=21n
Nmnh5 pcasc5 trim5 pcasc vss nmos_lvt nfin=1 l=21n
Nmph5 pcasc5 trim5 vdd   vdd pmos_lvt nfin=1 l=21n

* ----------------------------------------------------------------------------
* Steering
* ----------------------------------------------------------------------------

Nmnso out  up_out  nsum vss nmos_lvt nfin=16 l=21n   $ about 20 mV at code 63, ss; small, to cut injected charge
Nmnsd dump up_dump nsum vss nmos_lvt nfin=16 l=21n
Nmpso out  dn_out  psum vdd pmos_lvt nfin=24 l=21n
Nmpsd dump dn_dump psum vdd pmos_lvt nfin=24 l=21n

* switch drivers
* The switch sources sit near vdd/2, so complementary gates crossing at vdd/2
* would leave both switches off. Every driver turns its switch on fast and off
* slowly, so each transfer is make-before-break.
Nmpe1 enb     en     vdd   vdd pmos_lvt nfin=1 l=21n
Nmne1 enb     en     vss   vss nmos_lvt nfin=1 l=21n

* up_out = up and en
Nmpa1 upx     enb    vdd   vdd pmos_lvt nfin=6 l=21n
Nmpa2 up_out  upb    upx   vdd pmos_lvt nfin=6 l=21n
Nmna1 up_out  upb    vss   vss nmos_lvt nfin=2 l=21n
Nmna2 up_out  enb    vss   vss nmos_lvt nfin=2 l=21n

* up_dump = not (up and en)
Nmpb1 up_dump up     vdd   vdd pmos_lvt nfin=4 l=21n
Nmpb2 up_dump en     vdd   vdd pmos_lvt nfin=4 l=21n
Nmnb1 up_dump up     updx  vss nmos_lvt nfin=3 l=21n
Nmnb2 updx    en     vss   vss nmos_lvt nfin=3 l=21n

* dn_out = not (dn and en), active low
Nmpc4 dn_out  dn     vdd   vdd pmos_lvt nfin=3 l=21n
Nmpc5 dn_out  en     vdd   vdd pmos_lvt nfin=3 l=21n
Nmnc4 dn_out  dn     dnx   vss nmos_lvt nfin=8 l=21n
Nmnc5 dnx     en     vss   vss nmos_lvt nfin=8 l=21n

* dn_dump = dn and en, active low
Nmpd1 dndx    enb    vdd   vdd pmos_lvt nfin=4 l=21n
Nmpd2 dn_dump dnb    dndx  vdd pmos_lvt nfin=4 l=21n
Nmnd1 dn_dump dnb    vss   vss nmos_lvt nfin=3 l=21n
Nmnd2 dn_dump enb    vss   vss nmos_lvt nfin=3 l=21n

* ----------------------------------------------------------------------------
* Dump follower
* ----------------------------------------------------------------------------

* The follower holds dump at out, not at vref. out sits at vref plus the
* OTA's input offset, and every transfer shares the charge on nsum and psum
* times the step between dump and out into out, with the same sign for up
* and dn, which the loop cancels with a static phase offset. Following out
* leaves only the follower's own offset in that step, whatever the OTA's.

Nmnf1 ftail   vbn    vss   vss nmos_lvt nfin=2  l=42n
Nmnf2 fmirror dump   ftail vss nmos_lvt nfin=10 l=42n   $ weak inversion, for 0.33 V of common mode
Nmnf3 fout    out    ftail vss nmos_lvt nfin=10 l=42n
Nmpf1 fmirror fmirror fload1 vdd pmos_lvt nfin=4  l=42n
Nmpf2 fout    fmirror fload2 vdd pmos_lvt nfin=4  l=42n
Rfl1  vdd     fload1 {25k*rscale}                    $ 0.1 V, as Rql1
Rfl2  vdd     fload2 {25k*rscale}
Nmpf3 dump    fout   vdd   vdd pmos_lvt nfin=12 l=21n   $ class AB, holds dump within 60 mV at code 50, ss
Nmnf4 dump    fout   vss   vss nmos_lvt nfin=8  l=21n
Cfc   fout    dump   {200f*cscale}                       $ 62 degrees of phase margin
Cfd   dump    vss    {1p*cscale}                         $ holds dump through a 100 ps pulse

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

Cdngate ngate vss {2p*cscale}                          $ the amplifier's dominant pole
Cdncasc ncasc vss {0.5p*cscale}
Cdpgate pgate vdd {0.5p*cscale}
Cdpcasc pcasc vdd {0.5p*cscale}

* ----------------------------------------------------------------------------
* Wire
* ----------------------------------------------------------------------------

Cwngate   ngate   vss {0.15f*wire_scale}
Cwncasc   ncasc   vss {0.15f*wire_scale}
Cwpgate   pgate   vss {0.15f*wire_scale}
Cwpcasc   pcasc   vss {0.15f*wire_scale}
Cwrtop    rtop    vss {0.15f*wire_scale}
Cwamir    amir    vss {0.15f*wire_scale}
Cwatail   atail   vss {0.15f*wire_scale}
Cwnref1   nref1   vss {0.15f*wire_scale}
Cwnref2   nref2   vss {0.15f*wire_scale}
Cwnref3   nref3   vss {0.15f*wire_scale}
Cwnref4   nref4   vss {0.15f*wire_scale}
Cwpref1   pref1   vss {0.15f*wire_scale}
Cwncgen   ncgen   vss {0.15f*wire_scale}
Cwpcgen   pcgen   vss {0.15f*wire_scale}
Cwnsum    nsum    vss {0.15f*wire_scale}
Cwpsum    psum    vss {0.15f*wire_scale}
Cwnsrc0   nsrc0   vss {0.15f*wire_scale}
Cwnsrc1   nsrc1   vss {0.15f*wire_scale}
Cwnsrc2   nsrc2   vss {0.15f*wire_scale}
Cwnsrc3   nsrc3   vss {0.15f*wire_scale}
Cwnsrc4   nsrc4   vss {0.15f*wire_scale}
Cwnsrc5   nsrc5   vss {0.15f*wire_scale}
Cwntrim0  ntrim0  vss {0.15f*wire_scale}
Cwntrim1  ntrim1  vss {0.15f*wire_scale}
Cwntrim2  ntrim2  vss {0.15f*wire_scale}
Cwntrim3  ntrim3  vss {0.15f*wire_scale}
Cwntrim4  ntrim4  vss {0.15f*wire_scale}
Cwntrim5  ntrim5  vss {0.15f*wire_scale}
Cwpsrc0   psrc0   vss {0.15f*wire_scale}
Cwpsrc1   psrc1   vss {0.15f*wire_scale}
Cwpsrc2   psrc2   vss {0.15f*wire_scale}
Cwpsrc3   psrc3   vss {0.15f*wire_scale}
Cwpsrc4   psrc4   vss {0.15f*wire_scale}
Cwpsrc5   psrc5   vss {0.15f*wire_scale}
Cwpgate0  pgate0  vss {0.15f*wire_scale}
Cwpgate1  pgate1  vss {0.15f*wire_scale}
Cwpgate2  pgate2  vss {0.15f*wire_scale}
Cwpgate3  pgate3  vss {0.15f*wire_scale}
Cwpgate4  pgate4  vss {0.15f*wire_scale}
Cwpgate5  pgate5  vss {0.15f*wire_scale}
Cwpcasc0  pcasc0  vss {0.15f*wire_scale}
Cwpcasc1  pcasc1  vss {0.15f*wire_scale}
Cwpcasc2  pcasc2  vss {0.15f*wire_scale}
Cwpcasc3  pcasc3  vss {0.15f*wire_scale}
Cwpcasc4  pcasc4  vss {0.15f*wire_scale}
Cwpcasc5  pcasc5  vss {0.15f*wire_scale}
Cwenb     enb     vss {0.15f*wire_scale}
Cwupx     upx     vss {0.15f*wire_scale}
Cwupdx    updx    vss {0.15f*wire_scale}
Cwdnx     dnx     vss {0.15f*wire_scale}
Cwdndx    dndx    vss {0.15f*wire_scale}
Cwup_out  up_out  vss {0.15f*wire_scale}
Cwup_dump up_dump vss {0.15f*wire_scale}
Cwdn_out  dn_out  vss {0.15f*wire_scale}
Cwdn_dump dn_dump vss {0.15f*wire_scale}
Cwdump    dump    vss {0.15f*wire_scale}
Cwftail   ftail   vss {0.15f*wire_scale}
Cwfmirror fmirror vss {0.15f*wire_scale}
Cwfout    fout    vss {0.15f*wire_scale}
Cwout     out     vss {0.15f*wire_scale}
Cwaload1  aload1  vss {0.15f*wire_scale}
Cwaload2  aload2  vss {0.15f*wire_scale}
Cwfload1  fload1  vss {0.15f*wire_scale}
Cwfload2  fload2  vss {0.15f*wire_scale}
Cwndegr   ndegr   vss {0.15f*wire_scale}
Cwndegc   ndegc   vss {0.15f*wire_scale}
Cwpdegr   pdegr   vss {0.15f*wire_scale}
Cwndeg0   ndeg0   vss {0.15f*wire_scale}
Cwndeg1   ndeg1   vss {0.15f*wire_scale}
Cwndeg2   ndeg2   vss {0.15f*wire_scale}
Cwndeg3   ndeg3   vss {0.15f*wire_scale}
Cwndeg4   ndeg4   vss {0.15f*wire_scale}
Cwndeg5   ndeg5   vss {0.15f*wire_scale}
Cwpdeg0   pdeg0   vss {0.15f*wire_scale}
Cwpdeg1   pdeg1   vss {0.15f*wire_scale}
Cwpdeg2   pdeg2   vss {0.15f*wire_scale}
Cwpdeg3   pdeg3   vss {0.15f*wire_scale}
Cwpdeg4   pdeg4   vss {0.15f*wire_scale}
Cwpdeg5   pdeg5   vss {0.15f*wire_scale}

.ends kbs_cp
