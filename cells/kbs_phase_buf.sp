* ============================================================================
* kbs_phase_buf.sp  Inverting buffer on one ring phase
* ============================================================================

.subckt kbs_phase_buf vdd vss in out

* inverter
Nmp   out in vdd vdd pmos_lvt nfin=16 l=21n   $ fanout 4 into two repeaters and one buffer, the ring's largest allowed load
Nmn   out in vss vss nmos_lvt nfin=16 l=21n

* wire
Cwout out vss {0.15f*wire_scale}

.ends kbs_phase_buf
