* ============================================================================
* kbs_ring_stage.sp  Multipath latch-coupled pseudo-differential ring stage
* ============================================================================

.subckt kbs_ring_stage vdd vss foot inp inn ffp ffn outp outn b0 b1 b2

* Every pull-down returns to foot, which kbs_ring ties to the shared footer
* for the stages between the taps and to vss for the tap stages. A stage must
* never mix the two, or foot is clamped to vss through the latch.

* main inverters, from the stage before
Nmpa  outn inp  vdd  vdd pmos_lvt nfin=40 l=42n   $ 2 L, sets band 0 above 4.5 GHz at ss
Nmna  outn inp  foot vss nmos_lvt nfin=28 l=42n   $ matched to the pmos with the footer drop
Nmpb  outp inn  vdd  vdd pmos_lvt nfin=40 l=42n
Nmnb  outp inn  foot vss nmos_lvt nfin=28 l=42n

* feed-forward inverters, from two stages before
Nfpa  outn ffp  vdd  vdd pmos_lvt nfin=40 l=63n   $ 3 L load keeps the first band step near 20%
Nfna  outn ffp  foot vss nmos_lvt nfin=28 l=63n
Nfpb  outp ffn  vdd  vdd pmos_lvt nfin=40 l=63n
Nfnb  outp ffn  foot vss nmos_lvt nfin=28 l=63n

* latch
Nlpa  outn outp vdd  vdd pmos_lvt nfin=40 l=63n   $ splits a common-mode start within 1 ns at ss
Nlna  outn outp foot vss nmos_lvt nfin=40 l=63n
Nlpb  outp outn vdd  vdd pmos_lvt nfin=40 l=63n
Nlnb  outp outn foot vss nmos_lvt nfin=40 l=63n

* band capacitors
Cb0p  outp sb0p {6f*cscale}
Cb1p  outp sb1p {12f*cscale}
Cb2p  outp sb2p {24f*cscale}
Cb0n  outn sb0n {6f*cscale}
Cb1n  outn sb1n {12f*cscale}
Cb2n  outn sb2n {24f*cscale}

* band switches
Nsb0p sb0p b0   vss  vss nmos_lvt nfin=20 l=21n   $ under 5 ps of RC with its capacitor
Nsb1p sb1p b1   vss  vss nmos_lvt nfin=40 l=21n
Nsb2p sb2p b2   vss  vss nmos_lvt nfin=80 l=21n
Nsb0n sb0n b0   vss  vss nmos_lvt nfin=20 l=21n
Nsb1n sb1n b1   vss  vss nmos_lvt nfin=40 l=21n
Nsb2n sb2n b2   vss  vss nmos_lvt nfin=80 l=21n

* wire
Cwoutp outp vss {0.15f*wire_scale}
Cwoutn outn vss {0.15f*wire_scale}
Cwsb0p sb0p vss {0.15f*wire_scale}
Cwsb1p sb1p vss {0.15f*wire_scale}
Cwsb2p sb2p vss {0.15f*wire_scale}
Cwsb0n sb0n vss {0.15f*wire_scale}
Cwsb1n sb1n vss {0.15f*wire_scale}
Cwsb2n sb2n vss {0.15f*wire_scale}

.ends kbs_ring_stage
