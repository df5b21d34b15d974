* ============================================================================
* kbs_div2.sp  TSPC divide-by-two on the divider clock
* ============================================================================

.subckt kbs_div2 vdd vss clk q qb

* Three inverting stages with the output fed back as data. Every state of the
* loop toggles on the next clock edge, so no reset is needed.

* input stage, open while clk is low
Nmp1 x    t    vdd vdd pmos_lvt nfin=3 l=21n   $ two pmos in series
Nmp2 a    clk  x   vdd pmos_lvt nfin=3 l=21n
Nmn1 a    t    vss vss nmos_lvt nfin=2 l=21n

* precharged stage
Nmp3 b    clk  vdd vdd pmos_lvt nfin=2 l=21n
Nmn2 b    a    y   vss nmos_lvt nfin=2 l=21n   $ data next to b, so b shares no charge while it holds high
Nmn3 y    clk  vss vss nmos_lvt nfin=2 l=21n

* output stage, its output fed back as data
Nmp4 t    b    vdd vdd pmos_lvt nfin=2 l=21n
Nmn4 t    clk  z   vss nmos_lvt nfin=2 l=21n   $ clock next to t, so t shares no charge while it holds
Nmn5 z    b    vss vss nmos_lvt nfin=2 l=21n

* output drivers
Nmp5 q    t    vdd vdd pmos_lvt nfin=4 l=21n   $ clocks 25 fins in kbs_div789
Nmn6 q    t    vss vss nmos_lvt nfin=4 l=21n
Nmp6 qb   q    vdd vdd pmos_lvt nfin=1 l=21n   $ qb is not loaded in the PLL
Nmn7 qb   q    vss vss nmos_lvt nfin=1 l=21n

* wire
Cwx  x  vss {0.15f*wire_scale}
Cwa  a  vss {0.15f*wire_scale}
Cwb  b  vss {0.15f*wire_scale}
Cwy  y  vss {0.15f*wire_scale}
Cwt  t  vss {0.15f*wire_scale}
Cwz  z  vss {0.15f*wire_scale}
Cwq  q  vss {0.15f*wire_scale}
Cwqb qb vss {0.15f*wire_scale}

.ends kbs_div2
