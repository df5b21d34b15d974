* ============================================================================
* kbs_tap.sp  Lane tap buffer into one phase interpolator
* ============================================================================

.subckt kbs_tap vdd vss in out

* input stage
Nmp1 mid in  vdd vdd pmos_lvt nfin=16 l=21n   $ 1.9 fF on the segment
Nmn1 mid in  vss vss nmos_lvt nfin=16 l=21n

* interpolator driver
Nmp2 out mid vdd vdd pmos_lvt nfin=24 l=21n   $ fast stage keeps the tap's offset share small
Nmn2 out mid vss vss nmos_lvt nfin=24 l=21n

* wire
Cwmid mid vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}

.ends kbs_tap
