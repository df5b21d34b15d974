===============================================================
seeds_bandwidth_n16 and seeds_peaking_n16, attempt 1: pump gain
===============================================================

Design
======

The logic measures the loop's gain with preset high and the pump forced up
and then down, and sets the trim code bit by bit against T = 155. The pump's
legs and references sit on 50 mV source resistors, the bias sets its unit
from a ratio of vdd, and the OTA's loads are degenerated.

Run
===

Bench ``seeds`` at tt (clean-clone CI run of commit a127f71): 30 fixed seeds,
one 20 mV threshold offset on every transistor of kbs_bias, kbs_cp, kbs_lf
and kbs_ring, schematic block figures, the RTL's calibration around the
behavioural PLL, and the model at N = 14, 16 and 18.

Figures
=======

At N = 14 and 18 every seed met the bandwidth and peaking rows, and at
N = 16 23 of 30 did (bandwidth 2.55 to 4.61 MHz and peaking 1.63 to
2.81 dB in seeds 302, 305, 307, 308, 317, 323 and 328). Floquet met in
29 of 30 at N = 16 and in every seed at the other N, and no calibration
failed.

Analysis
========

At N = 16 the bands lock about 110 mV apart. The pump is measured at vref
plus the OTA's offset, which in the seven seeds lies 40 to 73 mV below or
66 mV above vref, so the chosen band locks 40 to 130 mV from the measuring
point, where the ring's gain is a half to a third of the measured one. With
the offset set to zero in the same seeds every row is met in 29 or 30
seeds at every N. The next attempt must measure near the predicted lock
point, or bring the OTA's offset well under half the band spacing.
