* ============================================================================
* kbs_phase_buf.sp  Inverting buffer on one ring phase
* ============================================================================

.subckt kbs_phase_buf vdd vss in out

* inverter
Nmp   out in vdd vdd pmos_lvt nfin=6 l=21n   $ a larger input shifts the ring's curves and the band chosen at ss
Nmn   out in vss vss nmos_lvt nfin=6 l=21n

* wire
Cwout out vss {0.15f*wire_scale}

.ends kbs_phase_buf
