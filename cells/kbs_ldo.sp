* ============================================================================
* kbs_ldo.sp  Regulated ring supply with low-passed reference
* ============================================================================

.subckt kbs_ldo vdd vss en vbn drop0 drop1 drop2 vring vlp sat

* ----------------------------------------------------------------------------
* Enable and bias lines
* ----------------------------------------------------------------------------

Nmp_enb  enb     en      vdd     vdd  pmos_lvt nfin=1    l=21n  $ minimum
Nmn_enb  enb     en      vss     vss  nmos_lvt nfin=1    l=21n  $ minimum

* switched line for the small sinks
Nmn_nss  nbs     en      vbn     vss  nmos_lvt nfin=2    l=21n  $ gate current only
Nmp_nss  nbs     enb     vbn     vdd  pmos_lvt nfin=2    l=21n  $ pair of Nmn_nss
Nmn_nso  nbs     enb     vss     vss  nmos_lvt nfin=1    l=21n  $ holds the small sinks off

* filtered line for the amplifier tails
* vbn carries about 0.12 of the supply ripple, which the tails would turn
* into common-mode current on the pass gate. The line is never discharged,
* so en toggles the tails by switches in their sources instead.
Rnb      vbn     nb      {10meg*rscale}                         $ large R, small own noise above the corner
Cnb      nb      vss     {10p*cscale}                           $ 1.6 kHz
Nmn_nbf  nb      fast    vbn     vss  nmos_lvt nfin=2    l=21n  $ vbn's own current charges Cnb
Nmp_nbf  nb      fastb   vbn     vdd  pmos_lvt nfin=2    l=21n  $ pair of Nmn_nbf

* ----------------------------------------------------------------------------
* Fast-charge timer
* ----------------------------------------------------------------------------

* The pulse closes the switches across both filter resistors for about
* 2.5 us after en rises. en must rise after vdd and the bias have settled,
* because the filters hold what the pulse leaves on them for a long time.
Rtim     en      tim     {3.6meg*rscale}                        $ 2.5 us pulse with Ctim
Ctim     tim     vss     {1p*cscale}
Nmp_ti   timb    tim     vdd     vdd  pmos_lvt nfin=1    l=21n  $ minimum
Nmn_ti   timb    tim     vss     vss  nmos_lvt nfin=1    l=21n  $ minimum
Nmp_fa1  fastb   en      vdd     vdd  pmos_lvt nfin=1    l=21n  $ NAND of en and timb
Nmp_fa2  fastb   timb    vdd     vdd  pmos_lvt nfin=1    l=21n  $ minimum
Nmn_fa1  fastb   en      fa      vss  nmos_lvt nfin=2    l=21n  $ 2 fins for the series stack
Nmn_fa2  fa      timb    vss     vss  nmos_lvt nfin=2    l=21n  $ as Nmn_fa1
Nmp_fa3  fast    fastb   vdd     vdd  pmos_lvt nfin=1    l=21n  $ minimum
Nmn_fa3  fast    fastb   vss     vss  nmos_lvt nfin=1    l=21n  $ minimum

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

* drop code legs
Rtap     vdd     vtap    {8.6k*rscale}                          $ about 25 mV a code step
Nmn_lgb  vtap    nbs     vss     vss  nmos_lvt nfin=2    l=84n  $ 6 uA, the floor of code 0
Nmn_lg0  vtap    nbs     ls0     vss  nmos_lvt nfin=1    l=84n  $ 3 uA
Nmn_lg1  vtap    nbs     ls1     vss  nmos_lvt nfin=2    l=84n  $ 6 uA
Nmn_lg2  vtap    nbs     ls2     vss  nmos_lvt nfin=4    l=84n  $ 12 uA
Nmn_sw0  ls0     drop0   vss     vss  nmos_lvt nfin=8    l=21n  $ 8 fins a leg fin, equal share of error
Nmn_sw1  ls1     drop1   vss     vss  nmos_lvt nfin=16   l=21n  $ as Nmn_sw0
Nmn_sw2  ls2     drop2   vss     vss  nmos_lvt nfin=32   l=21n  $ as Nmn_sw0

* low-pass and its fast-charge switch
Rlp      vtap    vref    {10meg*rscale}                         $ 0.8 kHz, 0.3 nV/rtHz at 1 MHz
Clp      vref    vss     {20p*cscale}
Nmn_fc   vref    fast    vtap    vss  nmos_lvt nfin=8    l=21n  $ charges Clp in about 0.2 us
Nmp_fc   vref    fastb   vtap    vdd  pmos_lvt nfin=8    l=21n  $ pair of Nmn_fc

* ----------------------------------------------------------------------------
* Pass device and error amplifier
* ----------------------------------------------------------------------------

* The first stage is loaded by resistors, which add little noise, and
* supply ripple is common mode to it. The second stage turns it into one
* output, the pass gate, with its mirror at the pass device's density so
* that the pass gate follows vdd and Rab carries little current.
Nmp_pass vring   ga      vdd     vdd  pmos_lvt nfin=8000 l=42n  $ weak inversion at the ring current
Nmn_ina  d1a     vref    tail    vss  nmos_lvt nfin=400  l=84n  $ weak inversion for noise, 4 L for flicker
Nmn_inb  d1b     vring   tail    vss  nmos_lvt nfin=400  l=84n  $ pair of Nmn_ina
R1a      vdd     d1a     {1.2k*rscale}                          $ 0.17 V, leaves the pair saturated at ss
R1b      vdd     d1b     {1.2k*rscale}                          $ pair of R1a
Nmn_tail tail    nb      tsw     vss  nmos_lvt nfin=104  l=84n  $ 280 uA, 4 L for common-mode current
Nmn_tsw  tsw     en      vss     vss  nmos_lvt nfin=192  l=21n  $ under 10 mV at 280 uA
Nmn_2a   ga      d1b     t2      vss  nmos_lvt nfin=100  l=84n  $ weak inversion, its noise is divided by the first stage
Nmn_2b   g2b     d1a     t2      vss  nmos_lvt nfin=100  l=84n  $ pair of Nmn_2a
Nmp_m2a  g2b     g2b     vdd     vdd  pmos_lvt nfin=125  l=42n  $ near the pass device's density
Nmp_m2b  ga      g2b     vdd     vdd  pmos_lvt nfin=125  l=42n  $ pair of Nmp_m2a
Rab      ga      g2b     {3.4k*rscale}                          $ sets the second stage gain and the pass gate pole
Nmn_t2   t2      nb      t2w     vss  nmos_lvt nfin=26   l=84n  $ 70 uA
Nmn_t2w  t2w     en      vss     vss  nmos_lvt nfin=48   l=21n  $ under 3 mV at 70 uA
Nmn_vro  vring   enb     vss     vss  nmos_lvt nfin=8    l=21n  $ discharges vring with en low

* start-up kick
* While vring lies far below vref, d1a is low and kg pulls the pass gate
* down, so 1.1 nF charges in about 10 ns. kg falls again with vring near
* vref and the loop takes over from there. The kick works only during the
* fast-charge pulse, because after a load step it would overshoot vring.
Nmp_kp   kg      d1a     vdd     vdd  pmos_lvt nfin=6    l=42n  $ on while d1a is 0.25 V below vdd
Nmn_kn   kg      nbs     vss     vss  nmos_lvt nfin=1    l=84n  $ 3 uA
Nmn_kick ga      kg      kf      vss  nmos_lvt nfin=4    l=21n  $ outpulls the second stage
Nmn_kf   kf      fast    vss     vss  nmos_lvt nfin=8    l=21n  $ twice Nmn_kick, in series
Cring    vring   vss     {1.1n*cscale}                          $ 30 dB at 100 MHz against the pass device

* ----------------------------------------------------------------------------
* vlp buffer
* ----------------------------------------------------------------------------

Nmp_lpp  vlp     gv      vdd     vdd  pmos_lvt nfin=160  l=42n  $ 35 uA into a 20 kohm divider
Nmn_lia  gv      vref    lt      vss  nmos_lvt nfin=24   l=84n  $ weak inversion at 4 uA
Nmn_lib  gvb     vlp     lt      vss  nmos_lvt nfin=24   l=84n  $ pair of Nmn_lia
Nmp_lma  gvb     gvb     vdd     vdd  pmos_lvt nfin=26   l=42n  $ buffer pass density
Nmp_lmb  gv      gvb     vdd     vdd  pmos_lvt nfin=26   l=42n  $ pair of Nmp_lma
Rgv      gv      gvb     {40k*rscale}                           $ gain near 6, gate pole above 300 MHz
Nmn_ltl  lt      nb      ltw     vss  nmos_lvt nfin=3    l=84n  $ 8 uA
Nmn_ltw  ltw     en      vss     vss  nmos_lvt nfin=4    l=21n  $ under 3 mV at 8 uA
Nmn_lpo  vlp     enb     vss     vss  nmos_lvt nfin=2    l=21n  $ discharges vlp with en low
Cvlp     vlp     vss     {20p*cscale}                           $ loop crossing near 50 MHz

* ----------------------------------------------------------------------------
* Dropout detector
* ----------------------------------------------------------------------------

* drop threshold
Rdt      vdd     dt      {32k*rscale}                           $ threshold between codes 1 and 2
Rdts     dt      dts     {33k*rscale}                           $ level shift, as Rrs
Nmn_dts  dts     nbs     vss     vss  nmos_lvt nfin=1    l=84n  $ 3 uA
Rrs      vring   rs      {33k*rscale}                           $ 0.1 V shift
Nmn_rss  rs      nbs     vss     vss  nmos_lvt nfin=1    l=84n  $ pair of Nmn_dts

* comparator, cb high while vring lies above dt
* Both inputs are shifted 0.1 V down by equal resistors and currents, and
* the mirror is wide, because at vring's level the pair would sit in triode
* and its gain would fall to near one.
Nmn_cpa  ca      rs      ct      vss  nmos_lvt nfin=4    l=84n  $ 2 L for a small offset
Nmn_cpb  cb      dts     ct      vss  nmos_lvt nfin=4    l=84n  $ pair of Nmn_cpa
Nmp_cma  ca      ca      vdd     vdd  pmos_lvt nfin=4    l=84n  $ low Vsg, leaves the pair 0.15 V
Nmp_cmb  cb      ca      vdd     vdd  pmos_lvt nfin=4    l=84n  $ pair of Nmp_cma
Nmn_cpt  ct      nbs     vss     vss  nmos_lvt nfin=1    l=84n  $ 3 uA

* overdrive sense
* A pass-gate replica at a fixed current flags a pass device driven far
* harder than its saturated density, which also covers a collapsed output.
Nmp_rg   rg      ga      vdd     vdd  pmos_lvt nfin=2    l=42n  $ trips near 1.5 uA a fin, 4 times the running density
Nmn_rgs  rg      nbs     vss     vss  nmos_lvt nfin=1    l=84n  $ 3 uA

* sat is a NOR of drop low, overdrive, the fast-charge pulse and enb, so it
* stays low through start-up
Nmp_db1  cbi     cb      vdd     vdd  pmos_lvt nfin=1    l=21n  $ minimum
Nmn_db1  cbi     cb      vss     vss  nmos_lvt nfin=1    l=21n  $ minimum
Nmp_db2  dlow    cbi     vdd     vdd  pmos_lvt nfin=1    l=21n  $ minimum
Nmn_db2  dlow    cbi     vss     vss  nmos_lvt nfin=1    l=21n  $ minimum
Nmp_rb1  rgi     rg      vdd     vdd  pmos_lvt nfin=1    l=21n  $ minimum
Nmn_rb1  rgi     rg      vss     vss  nmos_lvt nfin=1    l=21n  $ minimum
Nmp_rb2  over    rgi     vdd     vdd  pmos_lvt nfin=1    l=21n  $ minimum
Nmn_rb2  over    rgi     vss     vss  nmos_lvt nfin=1    l=21n  $ minimum
Nmp_st1  st1     dlow    vdd     vdd  pmos_lvt nfin=2    l=21n  $ 2 fins for the series stack
Nmp_st2  st2     over    st1     vdd  pmos_lvt nfin=2    l=21n  $ as Nmp_st1
Nmp_st3  st3     enb     st2     vdd  pmos_lvt nfin=2    l=21n  $ as Nmp_st1
Nmp_st4  sat     fast    st3     vdd  pmos_lvt nfin=2    l=21n  $ as Nmp_st1
Nmn_st1  sat     dlow    vss     vss  nmos_lvt nfin=1    l=21n  $ minimum
Nmn_st2  sat     over    vss     vss  nmos_lvt nfin=1    l=21n  $ minimum
Nmn_st3  sat     enb     vss     vss  nmos_lvt nfin=1    l=21n  $ minimum
Nmn_st4  sat     fast    vss     vss  nmos_lvt nfin=1    l=21n  $ minimum

* ----------------------------------------------------------------------------
* Wire
* ----------------------------------------------------------------------------

Cwenb    enb     vss     {0.15f*wire_scale}
Cwnbs    nbs     vss     {0.15f*wire_scale}
Cwnb     nb      vss     {0.15f*wire_scale}
Cwtim    tim     vss     {0.15f*wire_scale}
Cwtimb   timb    vss     {0.15f*wire_scale}
Cwfa     fa      vss     {0.15f*wire_scale}
Cwfastb  fastb   vss     {0.15f*wire_scale}
Cwfast   fast    vss     {0.15f*wire_scale}
Cwvtap   vtap    vss     {0.15f*wire_scale}
Cwls0    ls0     vss     {0.15f*wire_scale}
Cwls1    ls1     vss     {0.15f*wire_scale}
Cwls2    ls2     vss     {0.15f*wire_scale}
Cwvref   vref    vss     {0.15f*wire_scale}
Cwga     ga      vss     {0.15f*wire_scale}
Cwd1a    d1a     vss     {0.15f*wire_scale}
Cwd1b    d1b     vss     {0.15f*wire_scale}
Cwg2b    g2b     vss     {0.15f*wire_scale}
Cwt2     t2      vss     {0.15f*wire_scale}
Cwt2w    t2w     vss     {0.15f*wire_scale}
Cwtail   tail    vss     {0.15f*wire_scale}
Cwtsw    tsw     vss     {0.15f*wire_scale}
Cwvring  vring   vss     {0.15f*wire_scale}
Cwgv     gv      vss     {0.15f*wire_scale}
Cwgvb    gvb     vss     {0.15f*wire_scale}
Cwlt     lt      vss     {0.15f*wire_scale}
Cwltw    ltw     vss     {0.15f*wire_scale}
Cwvlp    vlp     vss     {0.15f*wire_scale}
Cwdt     dt      vss     {0.15f*wire_scale}
Cwdts    dts     vss     {0.15f*wire_scale}
Cwrs     rs      vss     {0.15f*wire_scale}
Cwca     ca      vss     {0.15f*wire_scale}
Cwcb     cb      vss     {0.15f*wire_scale}
Cwct     ct      vss     {0.15f*wire_scale}
Cwrg     rg      vss     {0.15f*wire_scale}
Cwcbi    cbi     vss     {0.15f*wire_scale}
Cwdlow   dlow    vss     {0.15f*wire_scale}
Cwrgi    rgi     vss     {0.15f*wire_scale}
Cwover   over    vss     {0.15f*wire_scale}
Cwst1    st1     vss     {0.15f*wire_scale}
Cwst2    st2     vss     {0.15f*wire_scale}
Cwst3    st3     vss     {0.15f*wire_scale}
Cwkg     kg      vss     {0.15f*wire_scale}
Cwkf     kf      vss     {0.15f*wire_scale}
Cwsat    sat     vss     {0.15f*wire_scale}

.ends kbs_ldo
