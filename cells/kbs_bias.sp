* ============================================================================
* kbs_bias.sp  Bias reference from a ratio of the supply
* ============================================================================
*
* vbn sets 10 uA in an nmos_lvt of nfin=2 l=42n with its source at vss, and
* vbp sets 10 uA in a pmos_lvt of nfin=2 l=42n with its source at vdd, each
* with about vdd/2 across it. Users scale the current by fin count. vbnc and
* vbpc are cascode gates for that same density: they leave 0.10 to 0.15 V
* across the source device below the cascode. en low pulls vbn to vss and
* vbp to vdd, which turns every user off.
*
* The unit is three quarters of vdd across Rset. The amplifier holds the
* foot of Rset at the divider's vdd/4 tap through the gate of Nmn1, so a
* threshold offset moves the unit only through the amplifier, by about 6% of
* sigma for 20 mV on every device. The amplifier's tail is a resistor, so the
* loop has no zero-current state. The follower Nmn7 only speeds the start
* after en, and is off once Nmn1 draws current.

.subckt kbs_bias vdd vss en vbn vbp vbnc vbpc

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

* The divider runs at 2 uA. At 0.5 uA gmin stepping on the tap failed in
* most DC sweeps of the pump bench at ff.
Rdtop  vdd   tap   {262.5k*rscale}
Rdbot  tap   vss   {87.5k*rscale}
Rset   vdd   rfoot {57.4k*rscale}                       $ 10 uA in the vbn probe at tt
Nmn1   rfoot vbn   vss   vss nmos_lvt nfin=2 l=42n      $ the nmos 10 uA device itself

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------

Rtail  vdd   tsw   {50k*rscale}                         $ 3 uA with atail near 0.54 V
Nmp8   atail enb   tsw   vdd pmos_lvt nfin=2 l=21n      $ en low stops the amplifier
Nmpa1  amir  rfoot atail vdd pmos_lvt nfin=1 l=84n      $ Vsg near 0.33 V keeps atail 0.15 V above vbn
Nmpa2  vbn   tap   atail vdd pmos_lvt nfin=1 l=84n
Nmna1  amir  amir  sa    vss nmos_lvt nfin=2 l=42n      $ weak inversion, amir 0.2 V below atail
Nmna2  vbn   amir  sb    vss nmos_lvt nfin=2 l=42n
Rdga   sa    vss   {50k*rscale}                         $ 75 mV at 1.5 uA cuts the mirror's offset by about 3
Rdgb   sb    vss   {50k*rscale}

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

Nmn2   vbp   vbn   vss   vss nmos_lvt nfin=2 l=42n
Nmp2   vbp   vbp   vdd   vdd pmos_lvt nfin=2 l=42n      $ the pmos 10 uA device itself

* cascode gates
Nmp3   vbnc  vbp   vdd   vdd pmos_lvt nfin=2 l=42n
Nmn3   vbnc  vbnc  vss   vss nmos_lvt nfin=1 l=84n      $ a quarter of the W/L of Nmn1
Nmn4   vbpc  vbn   vss   vss nmos_lvt nfin=2 l=42n
Nmp4   vbpc  vbpc  vdd   vdd pmos_lvt nfin=1 l=84n      $ a quarter of the W/L of Nmp2

* enable
Nmp5   enb   en    vdd   vdd pmos_lvt nfin=1 l=21n
Nmn5   enb   en    vss   vss nmos_lvt nfin=1 l=21n
Nmp6   vbp   en    vdd   vdd pmos_lvt nfin=1 l=21n
Nmn6   vbn   enb   vss   vss nmos_lvt nfin=1 l=21n

* start-up
* The follower lifts vbn only while rfoot sits near vdd, that is while Nmn1
* draws almost nothing. Running, its gate is about 0.2 V below its source.
Nmp7   kfeed enb   vdd   vdd pmos_lvt nfin=1 l=21n      $ off with en low
Nmn7   kfeed rfoot vbn   vss nmos_lvt nfin=2 l=42n      $ two fins, since four stalled the pump's DC sweeps at ff

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

Cdvbn  vbn   vss {0.5p*cscale}                          $ the loop's dominant pole
Cdvbp  vbp   vdd {0.5p*cscale}
Cdvbnc vbnc  vss {0.2p*cscale}
Cdvbpc vbpc  vdd {0.2p*cscale}

* ----------------------------------------------------------------------------
* Wire
* ----------------------------------------------------------------------------

Cwvbn   vbn   vss {0.15f*wire_scale}
Cwvbp   vbp   vss {0.15f*wire_scale}
Cwvbnc  vbnc  vss {0.15f*wire_scale}
Cwvbpc  vbpc  vss {0.15f*wire_scale}
Cwtap   tap   vss {0.15f*wire_scale}
Cwrfoot rfoot vss {0.15f*wire_scale}
Cwtsw   tsw   vss {0.15f*wire_scale}
Cwatail atail vss {0.15f*wire_scale}
Cwamir  amir  vss {0.15f*wire_scale}
Cwsa    sa    vss {0.15f*wire_scale}
Cwsb    sb    vss {0.15f*wire_scale}
Cwenb   enb   vss {0.15f*wire_scale}
Cwkfeed kfeed vss {0.15f*wire_scale}

.ends kbs_bias
