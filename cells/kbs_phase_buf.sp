* ============================================================================
* kbs_phase_buf.sp  Inverting buffer on one ring phase
* ============================================================================

.subckt kbs_phase_buf vdd vss in out

* Each ring node is above half supply for 53.8 to 54.1% of a cycle, and its
* rising edge is the slow one (10 mV/ps against 56). The p-heavy ratio raises
* the threshold on that edge and brings the lane taps from 46.9 to 48.8% high
* at tt, while the fin count, and so the ring's load, stays as tuned.

* inverter
Nmp   out in vdd vdd pmos_lvt nfin=7 l=21n   $ 12 fins in all, as many as the ring was tuned with
Nmn   out in vss vss nmos_lvt nfin=5 l=21n   $ 8/4 would overshoot to 51.1% with half the pull-down

* wire
Cwout out vss {0.15f*wire_scale}

.ends kbs_phase_buf
