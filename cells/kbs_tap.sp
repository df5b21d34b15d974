* ============================================================================
* kbs_tap.sp  Lane tap buffer into one phase interpolator
* ============================================================================

.subckt kbs_tap vdd vss in out

* The output resistor, not the driver, sets the source resistance into the
* averaging ring, so a threshold offset in the driver moves the interpolator
* edge little.

* input stage
Nmp1 mid in    vdd vdd pmos_lvt nfin=16 l=21n   $ 1.9 fF on the segment
Nmn1 mid in    vss vss nmos_lvt nfin=16 l=21n

* output driver
Nmp2 drv mid   vdd vdd pmos_lvt nfin=16 l=21n   $ on-resistance small beside Rout
Nmn2 drv mid   vss vss nmos_lvt nfin=12 l=21n   $ matches the pmos pull-up, so the taps sit at vdd/2

* source resistance
Rout drv out   {2k*rscale}

* wire
Cwmid mid vss {0.15f*wire_scale}
Cwdrv drv vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}

.ends kbs_tap
