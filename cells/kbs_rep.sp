* ============================================================================
* kbs_rep.sp  Spine repeater for one 100 um segment
* ============================================================================

.subckt kbs_rep vdd vss in out

* input stage
Nmp1 mid in  vdd vdd pmos_lvt nfin=24 l=21n   $ 2.9 fF, a light load on the 12-fin phase buffer
Nmn1 mid in  vss vss nmos_lvt nfin=24 l=21n

* segment driver
Nmp2 out mid vdd vdd pmos_lvt nfin=96 l=21n   $ fanout 4 from the input stage, 5 ps edge on 20 fF of wire
Nmn2 out mid vss vss nmos_lvt nfin=96 l=21n

* wire
Cwmid mid vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}

.ends kbs_rep
