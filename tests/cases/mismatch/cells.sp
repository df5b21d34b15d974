* ============================================================================
* cells.sp  Small hierarchy for the flattened-name tests
* ============================================================================

.subckt inv vdd vss in out
Nmp out in vdd vdd pmos_lvt nfin=2 l=21n   $ pull-up
Nmn out in vss vss nmos_lvt
+ nfin=2 l=21n
Cw  out vss {0.15f*wire_scale}
.ends inv

.subckt chain vdd vss in out
Xa vdd vss in  mid inv
* second stage
Xb vdd vss mid out inv
.ends chain

.subckt pair vdd vss in out
Xc1 vdd vss in out chain
Nsw out in vss vss nmos_lvt nfin=4 l=21n
.ends pair
