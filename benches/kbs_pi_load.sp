* ============================================================================
* kbs_pi_load.sp  Phase-interpolator input standing as lane load
* ============================================================================

.subckt kbs_pi_load vddpi vss in

Nmp out in vddpi vddpi pmos_lvt nfin=2 l=21n
Nmn out in vss   vss   nmos_lvt nfin=2 l=21n

Cwout out vss {0.15f*wire_scale}

.ends kbs_pi_load
