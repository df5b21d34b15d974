====================================================
phase_spacing, attempt 3: multipath eight-stage ring
====================================================

Design
======

The ring core's share sets the floor of attempts 1 and 2, so the third
attempt averaged inside the ring. The multipath ring had eight
pseudo-differential stages of 22.5 degrees. Every node was driven by the
stage before and by a feed-forward inverter from two stages back, so one
stage's offsets were shared with its neighbours. The stages returned to one
footer driven by vctrl, behind a 100 ohm source resistor under a 200-fin
footer that spread the tuning curves' turn-on.

Run
===

Mismatch bench at tt (schematic, 30 fixed seeds, one 20 mV offset on every
instance, lanes 0 and 3), on the ring of commit 74b783f, with the first
spine and with the averaging rings of attempt 2. The figures were recorded
in the design notes with commit 9c54b4f.

Figures
=======

The worst pair error and the sigma per pair with its shares are given
below in ps.

==================================  =======  =====  =====  ======  =====
Design                              Worst    Sigma  Ring   Buffer  Spine
==================================  =======  =====  =====  ======  =====
Multipath ring, first spine         9.258    2.69   1.17   1.55    1.80
Multipath ring, averaging rings     5.119    1.53   0.94   0.79    0.93
==================================  =======  =====  =====  ======  =====

The second row is timed at the tap node in front of the interpolator
input, as in attempt 2, so it leaves out the receiver's own share.

Why it fell short
=================

The ring's share fell from 4.04 to 1.17 ps, because the taps moved at 24 to
30 mV/ps and every node averaged two stages. The phase buffer and spine
were then the floor. The sensitivity bench (tt, schematic, one 20 mV offset
at a time) gives each restoring stage after the ring about 14 mV over its
input slope, and at the steepest edges that the phase buffer and spine
reach (50 to 180 mV/ps) they carry 1.7 to 2.4 ps of sigma per pair, a
worst of 480 near 5.5 to 7.5 ps before any share of the ring. The row is
therefore out of reach of a ring, buffer, two-repeater and tap chain under
one 20 mV offset on every instance.

The multipath ring also failed the loop's benches. Its tuning settled over
about 1 ns after a change of vctrl, so the ring bench's ramp read band 2 at
tt 6% low, and the settling run, preset from those curves, started 0.86%
off and ended with 147.6 ps of phase error and 24.0% model agreement. The
first ring was kept.
