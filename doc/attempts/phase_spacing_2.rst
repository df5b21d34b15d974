=====================================================
phase_spacing, attempt 2: averaging rings at the taps
=====================================================

Design
======

Attempt 1 was extended with a resistor ring at each lane. Every tap
drove its interpolator input through a 2 kOhm resistor, and a ring of
equal resistors joined the eight phases' tap nodes, so that each node
averaged its neighbours' errors. The tap driver was 16 p and 12 n fins,
which held the tap nodes within 5 mV of half supply at every corner.

Run
===

Mismatch bench at tt (schematic, 30 fixed seeds, one 20 mV offset on every
instance, lanes 0 and 3), on the spine of commit ea21cb8, timed at the
tap node. The figures were recorded in the design notes with commit
9c54b4f.

Figures
=======

The worst pair error and the sigma per pair with its shares are given
below in ps. The last row keeps the first 6-fin phase buffer with the
averaging rings.

==========================  =======  =====  =====  ======  =====
Design                      Worst    Sigma  Ring   Buffer  Spine
==========================  =======  =====  =====  ======  =====
Attempt 1                   13.842   4.44   3.95   1.36    1.26
Averaging rings at taps     12.753   3.98   3.69   1.13    0.95
Same with 6-fin buffer      13.026   4.16   3.79   1.34    1.15
==========================  =======  =====  =====  ======  =====

Why it fell short
=================

The rings cut the ring core's share only to 0.94 of itself, against 0.67
predicted from single-edge shifts. The ring's errors move complementary
phases apart, so most of their power lies in the first and third spatial
harmonics of the eight phases, which a ring of equal resistors between
neighbours attenuates least. The gain was also bought by moving error out
of the measured path. The tap nodes swung only 232 to 401 mV about half
supply at 2 to 4 mV/ps, and the interpolator input that restores that edge
carries its own 14 mV of threshold offset, about 4.8 ps of sigma a phase
at tt. The rings were removed, and the row is timed at the interpolator
input that the full-swing taps drive.
