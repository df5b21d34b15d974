* ============================================================================
* kbs_div789.sp  Divide-by-7, 8 or 9 feedback counter
* ============================================================================

* msel1 msel0   M
*   0     0     7
*   0     1     8
*   1     0     9
*   1     1     8

.subckt kbs_div789 vdd vss clk msel0 msel1 fb div_clk

* Five inverting TSPC stages form a twisted ring, closed through the gate
* g = not(o3.n2 + o0.((msel0 + msel1).o3 + msel1.mselb0.n4)). The two msel
* terms each add one clock to the base count of 7 and are read only in the
* two states that end the run of ones in o0, once a turn. Every state off the
* cycle, and so every change of msel, reaches the count within six clocks.

* feedback gate
Nmn01 g    o3     s1   vss nmos_lvt nfin=2 l=21n   $ four-high stacks settle in one clock at 2.5 times the ring's top
Nmn02 s1   n2     vss  vss nmos_lvt nfin=2 l=21n
Nmn03 g    o0     s2   vss nmos_lvt nfin=2 l=21n
Nmn04 s2   o3     s3   vss nmos_lvt nfin=2 l=21n
Nmn05 s3   msel0  vss  vss nmos_lvt nfin=2 l=21n
Nmn06 s3   msel1  vss  vss nmos_lvt nfin=2 l=21n
Nmn07 s2   n4     s4   vss nmos_lvt nfin=2 l=21n
Nmn08 s4   mselb0 s5   vss nmos_lvt nfin=2 l=21n
Nmn09 s5   msel1  vss  vss nmos_lvt nfin=2 l=21n
Nmp01 u1   o3     vdd  vdd pmos_lvt nfin=2 l=21n
Nmp02 u1   n2     vdd  vdd pmos_lvt nfin=2 l=21n
Nmp03 g    o0     u1   vdd pmos_lvt nfin=2 l=21n
Nmp04 u3   msel0  u1   vdd pmos_lvt nfin=2 l=21n   $ msel 00 path keeps the divide-by-7 pull-up three high
Nmp05 g    msel1  u3   vdd pmos_lvt nfin=2 l=21n
Nmp06 u2   o3     u1   vdd pmos_lvt nfin=2 l=21n
Nmp07 g    n4     u2   vdd pmos_lvt nfin=2 l=21n
Nmp08 g    mselb0 u2   vdd pmos_lvt nfin=2 l=21n
Nmp09 g    msel1  u2   vdd pmos_lvt nfin=2 l=21n

* complements
Nmp10 n2     o2    vdd vdd pmos_lvt nfin=1 l=21n
Nmn10 n2     o2    vss vss nmos_lvt nfin=1 l=21n
Nmp11 n4     o4    vdd vdd pmos_lvt nfin=1 l=21n
Nmn11 n4     o4    vss vss nmos_lvt nfin=1 l=21n
Nmp12 mselb0 msel0 vdd vdd pmos_lvt nfin=1 l=21n
Nmn12 mselb0 msel0 vss vss nmos_lvt nfin=1 l=21n

* An output held high dips on the rising clock until its b node has fallen.
* The b pull-down is twice the output's, and the clock sits next to b, which
* keeps the dip above mid-rail at every corner.

* stage 0
Nmp20 x0 g   vdd vdd pmos_lvt nfin=1 l=21n
Nmp21 a0 clk x0  vdd pmos_lvt nfin=1 l=21n
Nmn20 a0 g   vss vss nmos_lvt nfin=1 l=21n
Nmp22 b0 clk vdd vdd pmos_lvt nfin=1 l=21n
Nmn21 b0 clk y0  vss nmos_lvt nfin=2 l=21n   $ twice the output's pull-down
Nmn22 y0 a0  vss vss nmos_lvt nfin=2 l=21n
Nmp23 o0 b0  vdd vdd pmos_lvt nfin=1 l=21n
Nmn23 o0 clk z0  vss nmos_lvt nfin=1 l=21n   $ clock next to o0, so o0 shares no charge while it holds
Nmn24 z0 b0  vss vss nmos_lvt nfin=1 l=21n

* stage 1
Nmp30 x1 o0  vdd vdd pmos_lvt nfin=1 l=21n
Nmp31 a1 clk x1  vdd pmos_lvt nfin=1 l=21n
Nmn30 a1 o0  vss vss nmos_lvt nfin=1 l=21n
Nmp32 b1 clk vdd vdd pmos_lvt nfin=1 l=21n
Nmn31 b1 clk y1  vss nmos_lvt nfin=2 l=21n
Nmn32 y1 a1  vss vss nmos_lvt nfin=2 l=21n
Nmp33 o1 b1  vdd vdd pmos_lvt nfin=1 l=21n
Nmn33 o1 clk z1  vss nmos_lvt nfin=1 l=21n
Nmn34 z1 b1  vss vss nmos_lvt nfin=1 l=21n

* stage 2
Nmp40 x2 o1  vdd vdd pmos_lvt nfin=1 l=21n
Nmp41 a2 clk x2  vdd pmos_lvt nfin=1 l=21n
Nmn40 a2 o1  vss vss nmos_lvt nfin=1 l=21n
Nmp42 b2 clk vdd vdd pmos_lvt nfin=1 l=21n
Nmn41 b2 clk y2  vss nmos_lvt nfin=2 l=21n
Nmn42 y2 a2  vss vss nmos_lvt nfin=2 l=21n
Nmp43 o2 b2  vdd vdd pmos_lvt nfin=1 l=21n
Nmn43 o2 clk z2  vss nmos_lvt nfin=1 l=21n
Nmn44 z2 b2  vss vss nmos_lvt nfin=1 l=21n

* stage 3
Nmp50 x3 o2  vdd vdd pmos_lvt nfin=1 l=21n
Nmp51 a3 clk x3  vdd pmos_lvt nfin=1 l=21n
Nmn50 a3 o2  vss vss nmos_lvt nfin=1 l=21n
Nmp52 b3 clk vdd vdd pmos_lvt nfin=1 l=21n
Nmn51 b3 clk y3  vss nmos_lvt nfin=2 l=21n
Nmn52 y3 a3  vss vss nmos_lvt nfin=2 l=21n
Nmp53 o3 b3  vdd vdd pmos_lvt nfin=1 l=21n
Nmn53 o3 clk z3  vss nmos_lvt nfin=1 l=21n
Nmn54 z3 b3  vss vss nmos_lvt nfin=1 l=21n

* stage 4
Nmp60 x4 o3  vdd vdd pmos_lvt nfin=1 l=21n
Nmp61 a4 clk x4  vdd pmos_lvt nfin=1 l=21n
Nmn60 a4 o3  vss vss nmos_lvt nfin=1 l=21n
Nmp62 b4 clk vdd vdd pmos_lvt nfin=1 l=21n
Nmn61 b4 clk y4  vss nmos_lvt nfin=2 l=21n
Nmn62 y4 a4  vss vss nmos_lvt nfin=2 l=21n
Nmp63 o4 b4  vdd vdd pmos_lvt nfin=1 l=21n
Nmn63 o4 clk z4  vss nmos_lvt nfin=1 l=21n
Nmn64 z4 b4  vss vss nmos_lvt nfin=1 l=21n

* outputs
Nmp70 fb      o4 vdd vdd pmos_lvt nfin=4 l=21n   $ sharp edge into the detector's 3-fin input
Nmn70 fb      o4 vss vss nmos_lvt nfin=4 l=21n
Nmp71 div_clk o1 vdd vdd pmos_lvt nfin=2 l=21n   $ taken from o1 to keep the logic's load off fb
Nmn71 div_clk o1 vss vss nmos_lvt nfin=2 l=21n

* wire
Cwg      g       vss {0.15f*wire_scale}
Cws1     s1      vss {0.15f*wire_scale}
Cws2     s2      vss {0.15f*wire_scale}
Cws3     s3      vss {0.15f*wire_scale}
Cws4     s4      vss {0.15f*wire_scale}
Cws5     s5      vss {0.15f*wire_scale}
Cwu1     u1      vss {0.15f*wire_scale}
Cwu2     u2      vss {0.15f*wire_scale}
Cwu3     u3      vss {0.15f*wire_scale}
Cwn2     n2      vss {0.15f*wire_scale}
Cwn4     n4      vss {0.15f*wire_scale}
Cwmselb0 mselb0  vss {0.15f*wire_scale}
Cwx0     x0      vss {0.15f*wire_scale}
Cwa0     a0      vss {0.15f*wire_scale}
Cwb0     b0      vss {0.15f*wire_scale}
Cwy0     y0      vss {0.15f*wire_scale}
Cwo0     o0      vss {0.15f*wire_scale}
Cwz0     z0      vss {0.15f*wire_scale}
Cwx1     x1      vss {0.15f*wire_scale}
Cwa1     a1      vss {0.15f*wire_scale}
Cwb1     b1      vss {0.15f*wire_scale}
Cwy1     y1      vss {0.15f*wire_scale}
Cwo1     o1      vss {0.15f*wire_scale}
Cwz1     z1      vss {0.15f*wire_scale}
Cwx2     x2      vss {0.15f*wire_scale}
Cwa2     a2      vss {0.15f*wire_scale}
Cwb2     b2      vss {0.15f*wire_scale}
Cwy2     y2      vss {0.15f*wire_scale}
Cwo2     o2      vss {0.15f*wire_scale}
Cwz2     z2      vss {0.15f*wire_scale}
Cwx3     x3      vss {0.15f*wire_scale}
Cwa3     a3      vss {0.15f*wire_scale}
Cwb3     b3      vss {0.15f*wire_scale}
Cwy3     y3      vss {0.15f*wire_scale}
Cwo3     o3      vss {0.15f*wire_scale}
Cwz3     z3      vss {0.15f*wire_scale}
Cwx4     x4      vss {0.15f*wire_scale}
Cwa4     a4      vss {0.15f*wire_scale}
Cwb4     b4      vss {0.15f*wire_scale}
Cwy4     y4      vss {0.15f*wire_scale}
Cwo4     o4      vss {0.15f*wire_scale}
Cwz4     z4      vss {0.15f*wire_scale}
Cwfb     fb      vss {0.15f*wire_scale}
Cwdivclk div_clk vss {0.15f*wire_scale}

.ends kbs_div789
