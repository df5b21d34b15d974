* ============================================================================
* kbs_bias_gm.sp  Constant-gm bias of the regulator, with start-up
* ============================================================================
*
* vbn sets 10 uA in an nmos_lvt of nfin=2 l=42n with its source at vss, and
* vbp sets 10 uA in a pmos_lvt of nfin=2 l=42n with its source at vdd, each
* with about vdd/2 across it. Users scale the current by fin count. vbnc and
* vbpc are cascode gates for that same density: they leave 0.10 to 0.15 V
* across the source device below the cascode. en low pulls vbn to vss and
* vbp to vdd, which turns every user off.

.subckt kbs_bias_gm vdd vss en vbn vbp vbnc vbpc

* The regulator's amplifier keeps this reference. Its gain and rejection
* rest on a gm that follows 1/R over the corners, and the supply-ratio
* unit of kbs_bias, about 12% lower at ss and 105 C, cost it 3.5 dB of
* rejection at 1 MHz there and its start-up settling.

* beta multiplier core
Nmn1 vbn       vbn  vss      vss nmos_lvt nfin=2 l=42n   $ the nmos 10 uA device itself
Nmn2 vbp       vbn  rset_top vss nmos_lvt nfin=8 l=42n   $ K = 4
Nmp1 vbn       vbp  vdd      vdd pmos_lvt nfin=2 l=42n
Nmp2 vbp       vbp  vdd      vdd pmos_lvt nfin=2 l=42n   $ the pmos 10 uA device itself
Rset rset_top  vss  {7.4k*rscale}                        $ 10 uA at tt

* cascode gates
Nmp3 vbnc      vbp  vdd      vdd pmos_lvt nfin=2 l=42n
Nmn3 vbnc      vbnc vss      vss nmos_lvt nfin=1 l=84n   $ a quarter of the W/L of Nmn1
Nmn4 vbpc      vbn  vss      vss nmos_lvt nfin=2 l=42n
Nmp4 vbpc      vbpc vdd      vdd pmos_lvt nfin=1 l=84n   $ a quarter of the W/L of Nmp2

* enable
Nmp5 enb       en   vdd      vdd pmos_lvt nfin=1 l=21n
Nmn5 enb       en   vss      vss nmos_lvt nfin=1 l=21n
Nmp6 vbp       en   vdd      vdd pmos_lvt nfin=1 l=21n
Nmn6 vbn       enb  vss      vss nmos_lvt nfin=1 l=21n

* start-up
* The kick node is a NOR of vbn and enb. It is high only while the cell is
* enabled with no current in the core, and then pulls vbp down until vbn rises.
Nmp7 kick_feed enb  vdd       vdd pmos_lvt nfin=1 l=21n
Nmp8 kick      vbn  kick_feed vdd pmos_lvt nfin=1 l=84n  $ weak, about 1 uA once running
Nmn7 kick      vbn  vss       vss nmos_lvt nfin=2 l=42n
Nmn8 kick      enb  vss       vss nmos_lvt nfin=1 l=21n
Nmn9 vbp       kick vss       vss nmos_lvt nfin=1 l=42n

* decoupling
* The lines hold their gates against the pump's switching. The start-up loop
* also needs them and the kick capacitor: without these the solver stalls on
* the en edge (seen at ff, 105 C, 0.665 V).
Cdvbn  vbn  vss {0.5p*cscale}
Cdvbp  vbp  vdd {0.5p*cscale}
Cdvbnc vbnc vss {0.2p*cscale}
Cdvbpc vbpc vdd {0.2p*cscale}
Cdkick kick vss {2f*cscale}

* wire
Cwvbn  vbn       vss {0.15f*wire_scale}
Cwvbp  vbp       vss {0.15f*wire_scale}
Cwvbnc vbnc      vss {0.15f*wire_scale}
Cwvbpc vbpc      vss {0.15f*wire_scale}
Cwrset rset_top  vss {0.15f*wire_scale}
Cwenb  enb       vss {0.15f*wire_scale}
Cwfeed kick_feed vss {0.15f*wire_scale}
Cwkick kick      vss {0.15f*wire_scale}

.ends kbs_bias_gm
