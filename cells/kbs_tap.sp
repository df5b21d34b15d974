* ============================================================================
* kbs_tap.sp  Lane tap buffer into one phase interpolator
* ============================================================================

.subckt kbs_tap vdd vss in out

* input stage
Nmp1 mid in  vdd vdd pmos_lvt nfin=8 l=21n   $ 1 fF on the segment, fanout 2 into the driver
Nmn1 mid in  vss vss nmos_lvt nfin=8 l=21n

* interpolator driver
Nmp2 out mid vdd vdd pmos_lvt nfin=8 l=21n   $ over 140 mV/ps at ss into the interpolator, so its 14 mV offset costs 0.1 ps
Nmn2 out mid vss vss nmos_lvt nfin=8 l=21n

* wire
Cwmid mid vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}

.ends kbs_tap
