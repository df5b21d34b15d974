* ============================================================================
* kbs_ring_stage.sp  Latch-coupled pseudo-differential ring stage
* ============================================================================

.subckt kbs_ring_stage vdd vss vctrl inp inn outp outn b0 b1 b2

* Only the input inverters' small pull-downs sit on the footer. A band tunes
* by 1.5 to 1.6 times over the control range instead of being starved off,
* and the curve bends inside 0.18 V to vdd - 0.18 V at every corner.
*
* The latch is light to keep the fixed load low, so band 0 at ss still reaches
* 4.8 GHz at vhigh on a ring supply 100 mV low.

* input inverters
Nmpa  outn inp   vdd  vdd pmos_lvt nfin=160 l=21n   $ unstarved rising edge sets the floor of the band
Nmna  outn inp   tail vss nmos_lvt nfin=16  l=21n   $ footed share of the pull-down sets the tuning range
Nmpb  outp inn   vdd  vdd pmos_lvt nfin=160 l=21n
Nmnb  outp inn   tail vss nmos_lvt nfin=16  l=21n

* latch
Nlpa  outn outp  vdd  vdd pmos_lvt nfin=40  l=42n   $ light, it fights the footed pull-down and loads the node
Nlna  outn outp  vss  vss nmos_lvt nfin=155 l=42n   $ pulls a common-mode high pair back to mid-rail, 2 L
Nlpb  outp outn  vdd  vdd pmos_lvt nfin=40  l=42n
Nlnb  outp outn  vss  vss nmos_lvt nfin=155 l=42n

* footer
Nft   tail vctrl vss  vss nmos_lvt nfin=50  l=42n   $ 2 L for flicker, full current near vdd - 0.2 V

* band capacitors
Cb0p  outp sb0p  {16f*cscale}   $ binary, band 7 at ff reaches 3.5 GHz above vref
Cb1p  outp sb1p  {32f*cscale}
Cb2p  outp sb2p  {64f*cscale}
Cb0n  outn sb0n  {16f*cscale}
Cb1n  outn sb1n  {32f*cscale}
Cb2n  outn sb2n  {64f*cscale}

* band switches
Nsb0p sb0p b0    vss  vss nmos_lvt nfin=26  l=21n   $ under 10 ps of RC with its capacitor
Nsb1p sb1p b1    vss  vss nmos_lvt nfin=52  l=21n
Nsb2p sb2p b2    vss  vss nmos_lvt nfin=104 l=21n
Nsb0n sb0n b0    vss  vss nmos_lvt nfin=26  l=21n
Nsb1n sb1n b1    vss  vss nmos_lvt nfin=52  l=21n
Nsb2n sb2n b2    vss  vss nmos_lvt nfin=104 l=21n

* wire
Cwoutp outp vss {0.15f*wire_scale}
Cwoutn outn vss {0.15f*wire_scale}
Cwtail tail vss {0.15f*wire_scale}
Cwsb0p sb0p vss {0.15f*wire_scale}
Cwsb1p sb1p vss {0.15f*wire_scale}
Cwsb2p sb2p vss {0.15f*wire_scale}
Cwsb0n sb0n vss {0.15f*wire_scale}
Cwsb1n sb1n vss {0.15f*wire_scale}
Cwsb2n sb2n vss {0.15f*wire_scale}

.ends kbs_ring_stage
