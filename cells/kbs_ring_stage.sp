* ============================================================================
* kbs_ring_stage.sp  Latch-coupled pseudo-differential ring stage
* ============================================================================

.subckt kbs_ring_stage vdd vss vctrl inp inn outp outn b0 b1 b2

* Only the input inverters' small pull-downs sit on the footer. The band is
* trimmed by about 35% over the control range instead of being starved off,
* and the curve bends inside 0.18 V to vdd - 0.18 V at every corner.

* input inverters
Nmpa  outn inp   vdd  vdd pmos_lvt nfin=168 l=21n   $ unstarved rising edge sets the floor of the band
Nmna  outn inp   tail vss nmos_lvt nfin=16  l=21n   $ footed share of the pull-down sets the tuning range
Nmpb  outp inn   vdd  vdd pmos_lvt nfin=168 l=21n
Nmnb  outp inn   tail vss nmos_lvt nfin=16  l=21n

* latch
Nlpa  outn outp  vdd  vdd pmos_lvt nfin=120 l=42n   $ 2 L adds gate load that does not move with cscale
Nlna  outn outp  vss  vss nmos_lvt nfin=160 l=42n   $ pulls a common-mode high pair back to mid-rail
Nlpb  outp outn  vdd  vdd pmos_lvt nfin=120 l=42n
Nlnb  outp outn  vss  vss nmos_lvt nfin=160 l=42n

* footer
Nft   tail vctrl vss  vss nmos_lvt nfin=40  l=42n   $ 2 L for flicker, full current near vdd - 0.2 V

* band capacitors
Cb0p  outp sb0p  {12f*cscale}
Cb1p  outp sb1p  {24f*cscale}
Cb2p  outp sb2p  {48f*cscale}
Cb0n  outn sb0n  {12f*cscale}
Cb1n  outn sb1n  {24f*cscale}
Cb2n  outn sb2n  {48f*cscale}

* band switches
Nsb0p sb0p b0    vss  vss nmos_lvt nfin=20  l=21n   $ under 10 ps of RC with its capacitor
Nsb1p sb1p b1    vss  vss nmos_lvt nfin=40  l=21n
Nsb2p sb2p b2    vss  vss nmos_lvt nfin=80  l=21n
Nsb0n sb0n b0    vss  vss nmos_lvt nfin=20  l=21n
Nsb1n sb1n b1    vss  vss nmos_lvt nfin=40  l=21n
Nsb2n sb2n b2    vss  vss nmos_lvt nfin=80  l=21n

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
