==========================
kobringspine design notes
==========================

Each note records a failure met during design, its cause and the fix.

1. Loop bench and development deck
==================================

1.1 Blocks could not be swapped with .if
----------------------------------------

The development deck picked each block's transistor or behavioural variant
with ``.if (use_block == 1)``. ngspice stopped with "unknown subckt" for the
branch that was not taken, because it resolves every instance before it
reads ``.if``. The variants are now marked ``$ transistor block`` and
``$ behavioural block``, and ``model/bench.py dev`` removes the unused lines
before the run.

1.2 Preset filter settled 17 MHz low
------------------------------------

With vctrl, the C1 node and the virtual ground all preset to the locked
values, the behavioural loop ran at 3.983 GHz instead of 4.000 GHz. The OTA's
finite gain (40 dB) settles its output at A0 / (1 + A0) of the charge that C1
holds. The C1 node is now preset to vpreset (1 + 1 / A0), with A0 from the
OTA bench, and the open loop ran at 3.998 GHz.

2. Loop model
=============

2.1 Half-up rounding of the trim code
-------------------------------------

Python's ``round`` rounds 16.5 to 16, while the logic's integer division
rounds half up. ``trim_code`` uses integer half-up rounding, and a test at
16.5 holds it.

2.2 Peaking at ff with the first-cut filter
-------------------------------------------

With a pump unit that stays at 4 uA over corners, the first-cut filter
(R1 4.7 kOhm, C1 30 pF, R3 1.5 kOhm, C3 1.5 pF, K = 67) peaks by 1.67 to
1.75 dB at ff against the 1.5 dB limit. With a unit that tracks 1/R, as a
beta-multiplier bias gives, it peaks by 1.49 dB. The model bench therefore
takes the unit current measured by the pump bench at each corner.

3. Whole loop on transistors
============================

3.1 No operating point
----------------------

With every block as transistors, ngspice found no operating point for the
loop deck (gmin stepping, source stepping and the transient start all
failed). The dynamic divider nodes have no DC solution, and the divider
bench met the same. The loop run now starts from power-up with ``uic``.

3.2 Time step too small at 5 ps
-------------------------------

At a 5 ps maximum step the loop deck stopped with "time step too small" at
changing nodes (the PFD's reference buffer, the bias line, a pump node),
also with gear, KLU and itl4 = 100, and with the PFD taken out. Tighter
tolerances (reltol 1e-4) or a 2 ps maximum step ran through. The loop deck
uses 2 ps, at about 21 s of CPU time a simulated ns at tt, so the whole run
takes about 50 minutes against the 30 minutes planned.

3.3 Reference pin with no capacitance
-------------------------------------

The reference source drove the PFD's input inverter through 50 ohm and
nothing else, a node with a time constant of a few femtoseconds. The loop
deck now puts the 100 um route from the macro edge on it as 20 fF times
wire_scale.

3.4 Filter charge lost at power-up
----------------------------------

The first whole-loop run started with vctrl, the OTA output, C1 and the
virtual ground preset by ``.ic``. During power-up the OTA and the bias
started from zero and vctrl fell from 0.384 V to 0.21 V, so the loop closed
on a 16% frequency error (3.35 GHz) and was still acquiring after 150 ns.
A bench source now holds C1 at its locked charge during the open-loop start
and is cut off (1e15 ohm) when the loop closes.

3.5 Divider period read during power-up
---------------------------------------

The free-running divider period was first taken from the 2nd and 3rd fb
edges, which fall in the power-up transient (1 ns apart). The reference
was then placed in the past and the run started from a wrong phase. The
period was then taken from the first two edges after half the open-loop
time. At ss, with 12 ns of open loop, only one edge fell in that window and
the measure failed. The period is now taken from the last two edges before
the loop closes.

3.6 Power-up stopped at ff
--------------------------

At ff the power-up of the whole loop, and the hold bench, stopped with a
time step too small at the reference pin within the first 1.3 ns, with trap
and with gear. With reltol = 1e-4 the loop deck passed its first 0.6 ns,
and the loop bench sets that tolerance at ff, but the whole run still
stopped at 5.1 ns at the same pin. The hold bench stops there too. Not fixed.

3.7 Control voltage moved during the open-loop start
----------------------------------------------------

With C1 held by the bench source, vctrl at ss still went from 0.334 V to
0.43 V within 5 ns of power-up and down to 0.19 V by 20 ns, so the loop
closed on a frequency error and the run ended unlocked (the reference edge
at 20.08 ns found no divider edge within half a period). At tt the same
start, left open for 40 ns, brought vctrl back only to 0.372 V (3.93 GHz).
The cause is the filter's reference node (xlf.ref, with its filter
capacitor) and the vref tap, which start at 0 V under ``uic`` and charge
through the divider with a time constant of about 10 ns. The OTA follows
its reference input, so the held charge of C1 appears on top of a low
reference. An open-loop run at tt of 20 ns with these two nodes also
preset to vdd/2 settled vctrl at 0.385 V within 12 ns (4.02 GHz). That
preset is not yet in the loop bench, so the loop runs in this state of the
design still close on a frequency error.

3.8 Loop bench passed its time limit
------------------------------------

In the first whole sign-off run the loop bench at tt was stopped at its
60-minute limit just before its end, because it shared the machine with
every other bench. The limit is now 100 minutes.

4. Blocks
=========

4.1 Ring oscillator
-------------------

* A footer under every NMOS of the stage tuned the band about three times
  and stopped the ring at 0.18 V, where the footer is in weak inversion.
  Only the input pull-downs now sit on the footer, and the latch pulls down
  to vss directly.
* Band 7 at ff ran 1.72 times its tt frequency and band 0 at ss 0.65 times,
  wider than the plan allowed. A fixed ideal capacitor was replaced by 2 L
  latch gate load, and the coverage at tt was widened to 1.9 to 6.45 GHz.
  The gain per band then reaches 5.1 GHz/V over the usable range, above the
  1.5 to 3 GHz/V of the plan.
* With 8-fin latches the common-mode state of the four-stage ring was
  stable and the ring never started. The 120/160-fin latch collapses it in
  about 10 ps.
* Trapezoidal ringing on the small phase-buffer output nodes stopped the
  ring bench at a 5 ps step. The bench uses 1 ps.
* The tuning ramp read 1% low in the steep part of the curve from the ramp
  lag. Each cycle is now placed 17 ps (scaled by the corner's speed) earlier.

4.2 Divider
-----------

* A TSPC output held high dipped to 0.33 V on the rising clock at tt,
  because the internal node discharged slowly. The clock transistor was
  moved next to that node and its pull-down doubled in kbs_div789.
* Switching msel from 7 to 9 in one state gave a two-clock fb period. The
  n4 term of the feedback gate is now gated with o0, which also cut the
  worst start-up from 10 to 6 clocks.
* Division by 7 counted 16 at ss with doubled wire at 2.5 times the ring's
  top frequency, from a four-high pull-up in the feedback gate. It was
  regrouped to three high.

4.3 Phase-frequency detector
----------------------------

* The reset pulse was 64 ps at tt with a 2 L, 1-fin reset NAND. Minimum
  length and 2 fins bring it to 39 ps.
* A 1-fin inverter drove a 4-fin output driver on one side only, which gave
  12 ps of skew between up and upb. Resized, the skew is under 1 ps.
* The side that switched first ended its pulse late, because its state node
  was still settling when reset arrived, so the gain at small errors was up
  to 1.25 at ff. The drivers now hang off a copy of the state, and the gain
  is 1.02 to 1.06.
* A static offset of about -2.4 ps remains, from the slower reference edge
  at the input buffer and the pump's unequal input loads.

4.4 Bias and pump
-----------------

* A switch gate net named gnd was taken by ngspice as global ground. Nets
  were renamed.
* The bias start-up stopped the run on the en edge with a time step too
  small, because its loop was fast on 0.15 fF nodes. Decoupling on the bias
  lines and a 42n kick device fixed it.
* A two-device cascode at bias density gave the PMOS side 30 to 60 kOhm at
  ss. The legs now run at 0.5 uA a fin with their own cascode gates.
* Up and dn references copied separately from vbp and vbn differed by 5% at
  ss. The dn reference now copies the up reference (about 1%).
* Complementary switch gates crossing near the switch source voltage turned
  both switches off at once, and the charge per pulse was 5 to 8% low at ss.
  The drivers now turn on fast and off slowly (within 2%).
* The dump follower could not hold at code 32 and had 38 degrees of phase
  margin. Its output stage and compensation were enlarged.

4.5 Spine
---------

* The first-cut repeater (2 and 6 fins) was too weak for 20 fF of wire and
  gave 2.3 ps of spacing sigma. It was raised to 32 and 96 fins.
* Upsizing stops helping near 0.9 ps of sigma for the two segments and the
  tap, because each of the six inverter stages keeps 0.25 to 0.4 ps under a
  20 mV offset per instance. The spine's share is 1.65 ps with the ring's
  6-fin phase buffer against 0.8 ps, so the phase-spacing row stays open.
