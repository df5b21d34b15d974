================================================
phase_spacing, attempt 1: fanout-4 phase buffers
================================================

Design
======

The first ring and spine carried 14.857 ps of worst adjacent-phase error at
the far taps. Its 6-fin phase buffer drove two 32-fin repeater inputs and
the divider input at a fanout near 12, so the buffer's output edges ran at
19 and 26 mV/ps and the first repeater stage kept 1.45 ps of the spacing
sigma. The attempt raised the phase buffer to 16 fins and cut the
repeater's input stage to 24 fins, a fanout of about 4, which steepened the
buffer's edges to 53 and 55 mV/ps.

Run
===

Mismatch bench at tt (schematic, 30 fixed seeds, one 20 mV threshold
offset on every transistor instance of the ring, phase buffers, spine and
lane taps, lanes 0 and 3, 480 adjacent-pair errors), on the spine of
commit ea21cb8. The figures were recorded in the design notes with commit
9c54b4f.

Figures
=======

The worst pair error and the sigma per pair with its shares are given
below in ps, against the first ring and spine of the same bench.

=====================  =======  =====  =====  ======  =====
Design                 Worst    Sigma  Ring   Buffer  Spine
=====================  =======  =====  =====  ======  =====
First ring and spine   14.857   4.79   4.04   1.78    1.73
Fanout-4 buffers       13.842   4.44   3.95   1.36    1.26
=====================  =======  =====  =====  ======  =====

Why it fell short
=================

The buffer and spine shares fell as intended, but the ring core kept
3.95 ps of sigma per pair, about three times the 1.2 ps that the 4 ps row
allows for the whole chain. The ring stage's slow rising edge (10 mV/ps)
turns the 14 mV threshold shift of one 20 mV offset into several ps, and no
sizing of the stages after the ring reaches it. The 16-fin buffer's input
also slowed the ring, so that at ss the model bench chose band 0 for
3.5 GHz at the foot of its curve and gave 4.04 MHz of bandwidth against
5 MHz. The buffer went back to 6 fins, later to its 7/5 ratio for the duty
cycle, and the 24-fin repeater input was kept.
