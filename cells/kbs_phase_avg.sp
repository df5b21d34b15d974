* ============================================================================
* kbs_phase_avg.sp  Resistor ring averaging one lane's eight phases
* ============================================================================

.subckt kbs_phase_avg vdd vss p0 p1 p2 p3 p4 p5 p6 p7

* ring of adjacent phases
Ravg01 p0 p1 {2k*rscale}
Ravg12 p1 p2 {2k*rscale}
Ravg23 p2 p3 {2k*rscale}
Ravg34 p3 p4 {2k*rscale}
Ravg45 p4 p5 {2k*rscale}
Ravg56 p5 p6 {2k*rscale}
Ravg67 p6 p7 {2k*rscale}
Ravg70 p7 p0 {2k*rscale}

* Each phase is held on 40 fF, split between the rails, so that its edge
* spans more than two phase spacings. Only then does a neighbour's edge reach
* it in time to average.
Cavg0h p0 vdd {20f*cscale}
Cavg0l p0 vss {20f*cscale}
Cavg1h p1 vdd {20f*cscale}
Cavg1l p1 vss {20f*cscale}
Cavg2h p2 vdd {20f*cscale}
Cavg2l p2 vss {20f*cscale}
Cavg3h p3 vdd {20f*cscale}
Cavg3l p3 vss {20f*cscale}
Cavg4h p4 vdd {20f*cscale}
Cavg4l p4 vss {20f*cscale}
Cavg5h p5 vdd {20f*cscale}
Cavg5l p5 vss {20f*cscale}
Cavg6h p6 vdd {20f*cscale}
Cavg6l p6 vss {20f*cscale}
Cavg7h p7 vdd {20f*cscale}
Cavg7l p7 vss {20f*cscale}

.ends kbs_phase_avg
