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

1.3 Loop run with a code that the logic never gives
---------------------------------------------------

The loop bench chose band and trim by the model's own rule, which at ss gave
trim 24 while the logic of that time gave 25, so the loop rows at ss were
signed with a code that no product run makes. The loop, lockfull and slice
modes now take the codes from the logic's run at the corner, as the model
bench does, and a failed logic case fails the bench. A loop run at ss with
the logic's trim 25 met every row (4.16 ps, count 0, sign 1, 2.94%,
-66.1 dBc). After the count was registered on the rising edge the logic
gives trim 24 at ss (ideal 24.48), the same as the model's rule.

2. Loop model
=============

2.1 Half-up rounding of the trim code
-------------------------------------

Python's ``round`` rounds 16.5 to 16, while the logic's integer division
rounds half up. ``measured_code`` uses integer half-up rounding, and a test at
16.5 holds it.

2.2 Peaking at ff with the first-cut filter
-------------------------------------------

With a pump unit that stays at 4 uA over corners, the first-cut filter
(R1 4.7 kOhm, C1 30 pF, R3 1.5 kOhm, C3 1.5 pF, K = 67) peaks by 1.67 to
1.75 dB at ff against the 1.5 dB limit. With a unit that tracks 1/R, as a
beta-multiplier bias gives, it peaks by 1.49 dB. The model bench therefore
takes the unit current measured by the pump bench at each corner.

2.3 Trim too coarse and peaking at ff
-------------------------------------

With a 4 uA pump unit copied from the constant-gm bias, every trimmed code
was 5 or 6 and the peaking at ff was 1.53 to 1.62 dB against 1.5 dB. The
bias current moved little over corners (0.93 of tt at ss, 1.13 at ff), while
one fixed trim constant needs a faster loop at ff, where the zero sits at
1.76 MHz, and a slower one at ss, where R is 20% high. The model showed that
one K meets the peaking at ff and the bandwidth at ss only when the unit at
ff is at least 1.4 times the unit at ss. The unit is now 1 uA, set by
vdd - vref across a 35 kOhm resistor held by a small amplifier (0.81 of tt
at ss, 1.31 at ff), and K is 329. Every trimmed code is 24 to 30, and the
peaking at ff is 1.27 dB at most (model bench).

2.4 Floquet multipliers with an unresolved third pole
-----------------------------------------------------

With C3 at 1e-21 F, a second-order loop at the pump current where its
sampled map crosses -1 read a largest modulus of 0.93 instead of 1, with no
error. The 25 as difference step of the monodromy matrix was not short
beside R3 C3, so the pulse it made straddled the kink that the pulse width
makes at lock, and the 24-point quadrature could not follow the fast
R3 C3 decay over a whole segment. ``floquet()`` and ``sampled_gain()`` now
refuse parameters where R3 C3 is less than 1000 difference steps, or where
a segment after a pump pulse spans more than 60 R3 C3. The quadrature's
error on a decaying exponential is about 1e-14 up to 60 time constants and
2% at 400. With R3 C3 = 1 ps the same loop agrees with the closed form to
3e-5. The project's loop has R3 C3 of 1.44 to 3.24 ns and segments after a
pulse of 0.012 to 0.028 of it.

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

The cause was found later. Every node turns NaN inside a fast edge, and
ngspice then names the first free node. A deck of the fb driver and the
detector's input inverter alone (five devices, 50 ohm, 20 ps edges) stopped
the same way at every corner at step limits of 5 ps and more, and ran at 1
and 2 ps. With the gate-tunnelling current turned off (igcmod = 0) in copies
of the kit's model cards it ran at every corner with trap and gear at 100
and 500 ps, and with that current left on in any single device it stopped
again. The NaN therefore comes from that part of the BSIM-CMG evaluation, at
a step of several ps inside an edge. Where it strikes moves with any change
of step, edge or load. The settling run and the loop bench's block runs use
2 ps at every corner and reached their end at ff.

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

3.9 Settling run replaces the whole-IP loop run
-----------------------------------------------

The loop run of 3.8 held the spine and the lane loads (about 700 devices)
and still could not finish 150 ns within the CI budget, and the 60-minute
and 100-minute limits were wall-clock guards. The settling run now holds
the PLL with each phase buffer loaded by its two first repeaters and their
first segments (``benches/settle.sp``). The whole IP runs only for five
reference cycles at tt, started in lock, for the power figure. No guard in
the bench counts seconds.

3.10 Initial conditions ignored by the kit's devices under uic
--------------------------------------------------------------

With ``uic``, a node held only by transistor capacitance left its ``.ic``
value in the first 20 fs of the run: vbp went from 0.28 V to 0.98 V, the
OTA output from 0.38 V to 0.02 V, and vctrl then drifted by 9 mV/ns. Only
nodes with an ideal capacitor (vctrl on C3, the filter reference on Cref)
kept their value. The cause is the internal nodes of the BSIM-CMG devices
(``#di`` and ``#t``), which start at 0 V under ``uic`` and which ``.ic``
can't name. The run now lists every external node of the deck in a 2 fs
run, gives each one an ``.ic`` (the slow nodes from the operating point,
the ring its common-mode start, the rest 0 V) and starts without ``uic``.
Held at those values the operating point converges, every internal node
starts consistent, and vctrl stays within 0.2 mV over the open-loop start.

3.11 Operating point found below ground
---------------------------------------

The first operating point of bias, pump and filter held vctrl at the preset
with a current-controlled source into the virtual ground. Source stepping
converged on a solution with the virtual ground at -2.3 V and the preset
switch's node at -2.3 V. The deck now sweeps the virtual ground with a
source, coarsely and then in 0.5 uV steps, and takes the point where the OTA
output equals the preset.

3.12 Free-running frequency off the fitted curve
------------------------------------------------

At tt the ring in the settling run ran at 4.0074 GHz at the control voltage
where the tanh fit of the ring bench predicts 4.000 GHz (0.18% high),
more than the 0.1% allowed at the close. The ring bench reads its curve from
a ramp and its step is not the loop's. The ring bench now uses the loop's
2 ps step, and the loop bench runs the settling deck open for 8 ns at the
fitted preset, takes the preset from the measured frequency and the fitted
gain, and prints both frequencies.

3.13 Virtual ground swung by the pump pulses
--------------------------------------------

With the settling run started cleanly, the loop locked at tt but settled
about three times slower than the model, and still sat 12 ps off after 26
reference cycles. A development deck of detector, pump and filter with a
fixed phase error (fb 40 ps late, code 26), not kept in the project, showed
why; the detector bench now measures the same charge. The OTA can't follow a pump
pulse of 40 to 80 ps, so the virtual ground fell by 90 mV on every pulse,
which is outside the linear range of its weak-inversion input pair. The
proportional bump on vctrl was half of Q R1, and the net charge per cycle
was 0.84 of the pump current times the error. A 200 fF capacitor now holds
the virtual ground (within 7 mV of a pulse), and 100 fF across R1 keeps the
OTA loop flat with it (the pole of R1 and Cf lies near 340 MHz, and a
small-signal calculation of the filter's transimpedance with a single-pole
OTA gave 3 to 4 degrees of extra lag at 10 MHz). The same bench then gave a charge of 26.5 uA times the
error, against 26.3 uA of pump current, and a zero crossing 3 ps from the
nominal alignment.

3.14 Whole IP stopped at ff
---------------------------

``make lock-full`` at ff stopped 0.51 ns into its open start with a time
step too small, named at the reference input, at the 2 ps maximum step that
the settling run uses. The cause is the kit model's NaN inside fast edges
(section 3.6), which the whole IP with spine and lane loads meets at 2 ps
as the mismatch deck does. The whole IP runs at 1 ps at ff. Its open start
measured the ring 0.32% slower than the 2 ps fit predicts, and the preset
was moved by 2.5 mV from that measurement, so the loop still closed 0.017%
from 4.0 GHz.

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
  ring bench at a 5 ps step. The bench used 1 ps, and now uses the settling
  run's 2 ps, because trap shortens the ring's period with the square of the
  step.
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
* With the 1 uA unit, up and dn differed by 2.1% at code 8 at ss, against
  2%. A deselected dn leg, gated off at vdd, leaked about 1 nA a fin into
  psum during dn, and the smaller unit made that a larger share. Its cascode
  gate is now pulled to vdd as well, so two devices in series are off, and
  the mismatch at ss is 1.2% (pump bench).
* The steering switches kept the size of the 4 uA unit (64 and 96 fins).
  Their injected charge, a fixed amount per pulse, was a larger share of the
  smaller current, and the detector bench put the zero of the net charge
  7.8 ps from the nominal alignment at tt. Switches a quarter of that size
  (16 and 24 fins, 20 mV at code 63 at ss) bring it to 2.1 ps, with a
  detector gain of 26.4 uA at code 26 against 26.3 uA of pump current.

* The pump bench found no DC operating point at ss, -20 C and at ff, -20 C
  with 1.2 times the passives, so mismatch and output resistance gave no
  value. Every new trim code of the DC sweeps sent ngspice back to gmin
  stepping from zero volts, and gmin stepping, source stepping and the
  transient start then failed on vbn, where the bias core also has a
  zero-current state. vbn and vbp are now seeded by a ``.nodeset`` taken from
  the bench's own first operating point, which starts from vdd/2, and the
  bench meets its rows at all seven corners. Seeding vbnc and vbpc as well
  failed at ss, 105 C, and a gshunt of 1e-12 or 1e-15 S failed at two and
  five of the seven corners, so neither is used.

4.5 Spine
---------

* The first-cut repeater (2 and 6 fins) was too weak for 20 fF of wire and
  gave 2.3 ps of spacing sigma. It was raised to 32 and 96 fins.
* Upsizing stops helping near 0.9 ps of sigma for the two segments and the
  tap, because each of the six inverter stages keeps 0.25 to 0.4 ps under a
  20 mV offset per instance. The spine's share is 1.65 ps with the ring's
  6-fin phase buffer against 0.8 ps, so the phase-spacing row stays open.

* The 6-fin phase buffer drove two 32-fin repeater inputs and one buffer at
  a fanout near 12, so its output edges were 19 and 26 mV/ps and the first
  repeater stage kept 1.45 ps of the spacing sigma. A 16-fin buffer into
  24-fin repeater inputs, a fanout of 4, steepened the edges to 53 and
  55 mV/ps and cut the spine's share from 1.73 to 1.26 ps (mismatch bench,
  30 seeds). Its input slowed the ring, though, and the ring bench at ss
  then stopped with "band 6 has no cycle near 0.1 V" (its ramps are paced at
  eight cycles of each band's nominal frequency). Nine cycles ran at every
  corner, while ten and twelve stopped at ff with a time step too small at
  b0 (3.6). The model bench then chose band 0 for 3.5 GHz at ss, where the
  lock point fell on the foot of the curve, and gave 4.04 MHz of bandwidth
  against 5 MHz (model bench at ss, schematic). The phase buffer is back at
  6 fins, the ramps at eight cycles, and the repeater input stays at 24
  fins.
* With equal n and p fins in the tap driver, a study of one lane with ideal
  sources put the averaged taps 44 mV below vdd/2. The source resistance is
  now set by a 2 kOhm resistor behind a 16p/12n driver, and the taps sit
  within 5 mV of vdd/2 at every corner (spine bench).
* The averaging ring at the taps cut the first ring's share only to 0.94 of
  itself, against 0.67 predicted from single-edge shifts. The ring's errors
  move complementary phases apart, so most of their power lies in the first
  and third spatial harmonics of the eight phases, which a ring of equal
  resistors between neighbours attenuates least. The slow tap edges also
  turn duty errors into crossing errors through the mean level.
* A weak 5p/4n tap driver into a 1 kOhm ring averaged more (factor 0.81,
  sigma 3.62 ps), but its own share rose to 1.35 ps, and at ss its taps sat
  33 mV below vdd/2 with a 35% duty cycle and needed over 2 ns to settle. It
  was not kept.
* The 20 to 80% slew could no longer be measured at the taps, which swing
  0.23 to 0.40 V about vdd/2. The spine bench now gives the swing, the mean
  level and the slope between 48 and 52% of the supply, with the window
  opened at 1.4 ns, after the mean level of the taps has settled.

4.6 Loop filter and its benches
-------------------------------

* The hold bench at ff stopped 12.5 ps into the first fb edge (3.6). Its fb
  net and every 50 ohm input net of the block benches lacked the wire load.
  Every bench net now carries 0.15 fF times wire_scale and the reference pin
  its 20 fF route. The hold bench still stopped at ff at step limits of 100
  and 200 ps (15th fb edge). At 50 ps it ran 1.02 us at every corner, and at
  ff also with the fb edges moved by 70 ps, with doubled wire and with gear.
  The bias bench stopped at ff on its second en edge after the pump's
  redesign. The bias and OTA benches, which have few fast edges, now hold the
  step near 1 ps through each edge with the breakpoints of an unconnected
  pulse source. A retry inside a deck can't help, because signoff voids a
  run in which a transient aborts.
* The hold bench took 15 CPU minutes at ss with a 5 ps step limit over
  1.2 us. It runs 1.02 us at 50 ps in 3 to 4 CPU minutes at every corner.
* The hold and OTA benches loaded vctrl with an ideal 1 fF for the ring's
  footers. Both now load it with four kbs_ring_stage instances held static.
  With footers also on the OTA bench's open-loop copy, the transient at ff
  needed about 20 Newton iterations a step and did not end within 20 CPU
  minutes. That copy gives DC gains, where the footers draw only gate
  leakage, so it carries none.
* The switch of the filter's local bias (Nmp_bsw) had 2 fins and dropped
  0.17 to 0.21 V at 20 uA, not the 50 mV of its comment, and the OTA tail ran
  at 44 to 62 uA against 60 uA. With 8 fins it drops 70 to 80 mV and the
  tail runs at 51 to 65 uA.
* The divider bench swept up from 1.15 to 2.5 times the ring's top in four
  runs. It now starts at 2.5 times and steps down only on a failure.

* The OTA bench at ff, 0.665 V, 105 C with 0.8 times the passives passed
  signoff's 30 minutes in its preset transient. The 1 F capacitor that
  injects the loop-gain stimulus at vref held every trap step after the
  preset edge near 0.15 ps at about 30 Newton iterations. It is now cut to
  1 aF for the transient and restored for the loop-gain run. The transient
  ends in 34 CPU s at that corner (1738 s before at ff, -20 C with 1.2 times
  the passives), and the settling time moves by 2 ps at most elsewhere.

4.7 Supply-pushing bench
------------------------

The first search for the filter's locked operating point stepped the
holding current by a fixed share of the error and converged slowly,
because the virtual ground also leaks through the pump's off switches and
the OTA's input. It now takes secant steps. At ff the plain secant then
overshot and left the OTA at a rail (vctrl 0.043 V against 0.359 V), and
the bench failed. The secant is now kept inside a bracket once one is
known. The ring's period also drifts slowly after its start, about 1 MHz
over 22 ns at ss, probably while band 0's open switch nodes settle. The
bench prints that drift (``push_drift_mhz``) and measures each supply step
against the plateaus beside it, which keeps its error on the pushing
figure under about 0.3%.

4.8 Band 0 for the regulated ring supply
----------------------------------------

The ring will run about 100 mV below vdd behind the regulator's pass
device, and at ss band 0 of the first ring reached only 4.42 GHz at vhigh
on vdd and 3.74 GHz 100 mV below it, against the 4.725 GHz that the
regulator's bench holds. The two ends that bound the design are band 0 at
vhigh at ss on the lowered supply and band 7 at 0.18 V at ff on vdd
(range_low, 3.097 GHz of 3.5), so their ratio had to rise from 1.21 to
about 1.35, while the gain per band, which sets the trim codes, the static
phase offset and the resistor noise, stayed near its value. The attempts
below were made on the ring bench and the development deck
``benches/dev/band0_drop.sp`` (schematic), then on the model and loop
benches at the three corners.

* A 60-fin latch pmos, an 80-fin footer and 14/28/56 fF band capacitors
  gave 5.02 GHz at the 100 mV drop, but the ring bench at ss stopped with
  "band 4 has no cycle near 0.1 V". Its ramps were paced from a fixed table
  of nominal band frequencies scaled by band 0's start-up frequency, so a
  wider band spread left too few cycles in the slow bands. The bench now
  measures band 0 and band 7 at 0.18 V in its first run and paces every
  band's ramp at 6.9 periods interpolated between them. On the first ring
  it read the same rows within 0.8%.
* With a 160-fin input pmos and a 100-fin footer, the curve's knee moved
  below vhigh, so the vref-to-vhigh table underread the local gain and the
  model bench at ss gave 15.95 MHz of bandwidth against 12 MHz. A 28-fin
  input nmos with a 60-fin footer met ss, but at ff N = 14 locked in band 7
  at 0.309 V on the foot of its curve and peaking reached 1.90 dB.
* A 155-fin input pmos with those sizes met every row but lock_typical at
  tt (11.28 ps against 10 ps). Its gain per band had doubled (4.8 to
  12.1 GHz/V at tt), which halved the trim codes to 12 to 15, and the
  static phase offset, a fixed charge error over the pump current, doubled
  with them (-10.4 ps). It was not kept.
* A 40-fin latch pmos lowers the fixed load, and 16/32/64 fF band
  capacitors keep band 7 at ff at or below 3.5 GHz above vref. With a
  160-fin input pmos and a 50-fin footer, band 0 at ss reaches 4.869 GHz at
  vhigh 100 mV below vdd (5.079 GHz at 75 mV), 4.5 GHz lies near 0.358 V on
  the rising part of the curve, and every row is met at every corner with
  trim codes of 16 to 22. The gain per band averaged over the usable range
  is 2.55 to 8.86 GHz/V at tt (2.2 to 5.2 before), so the jitter estimate
  rose from 2.09 to 2.76 ps. This is the design.

5. Mismatch bench
=================

5.1 Servo stop missed
---------------------

In one of 30 seeds at tt the servo's ``stop when time = t`` did not fire.
The transient ran on to its end, and every later ``resume`` started the
whole run again, so the run took 10 CPU minutes and its record ran
backwards in time. The step had landed a rounding error away from t. Each
stop is now a window from t to 1.5 steps later (``stop when time ge t when
time lt t2``), arrival in the window is checked, and a run that aborts or
makes no progress ends with an error.

5.2 First frequency reading inside the start-up
-----------------------------------------------

With offsets the ring left the common-mode start more slowly. A reading at
0.6 ns gave a 283 ps cycle in one seed against 241 ps once settled, so the
first secant step went far off. The first reading is now taken at 0.85 ns.

5.3 Two cycles read as one period
---------------------------------

The previous rising edge was searched from 1.5 expected periods before the
last one. At ff band 0 runs near 6.9 GHz, so that window held two cycles.
The scan read 3.43 GHz and the servo drove vctrl to its limit. The period
is now taken from the last two rising crossings found in the samples.

5.4 Time step error at the taps
-------------------------------

At a 2 ps maximum step the pair errors at the lane taps carry about 0.3 ps
of step error (0.33 ps without offsets against 0.10 ps at 0.5 ps). The
30-seed run keeps 2 ps to stay near 15 CPU minutes. The sensitivity runs,
whose shifts of 0.1 to 0.4 ps are differences of two runs, use 0.5 ps.

5.5 Fast corner at 2 ps
-----------------------

At ff the mismatch deck stopped with a time step too small at 0.58 ns,
naming b0, the first free node, as the hold and loop benches did. The
mismatch run uses a 1 ps maximum step at ff.

5.6 Attempts on the phase-spacing row
-------------------------------------

Three design attempts were made on the row (worst of 480 pair errors at
lanes 0 and 3, at most 4 ps). Each figure below is from the mismatch bench at
tt (schematic, 30 seeds). Shares are sigma per pair, with the ring and buffer
shares as they reach the taps where the taps average.

=====================================  =======  =====  =====  ======  =====
Design                                 Worst    Sigma  Ring   Buffer  Spine
=====================================  =======  =====  =====  ======  =====
First ring and spine                   14.857   4.79   4.04   1.78    1.73
1a. Fanout-4 phase buffer              13.842   4.44   3.95   1.36    1.26
1b. 1a with averaging rings at taps    12.753   3.98   3.69   1.13    0.95
2. Multipath ring, first spine         9.258    2.69   1.17   1.55    1.80
3. Multipath ring with 1b              5.119    1.53   0.94   0.79    0.93
1c. 1b with 6-fin buffer               13.026   4.16   3.79   1.34    1.15
1d. Full-swing taps, 7/5 buffer        14.862   4.71   4.04   1.64    1.56
=====================================  =======  =====  =====  ======  =====

Design 1d is the design. Designs 1b and 1c were timed at the tap node, in
front of the interpolator input that restores their 2 to 4 mV/ps edges, so
their figures leave out the receiver's own share. Design 1d is timed at the
interpolator input that its taps drive rail to rail.

Design 1c keeps the averaging rings and the 24-fin repeater inputs of 1b,
and the first 6-fin phase buffer, because the 16-fin buffer moved the
ring's curves so that the loop's bandwidth missed at ss (section 4.5).

The averaging rings cut the first ring's share only to 0.94 of itself
(section 4.5). A weak 5p/4n tap driver into a 1 kOhm ring averaged
more (sigma 3.62 ps, worst 13.07 ps), but its own share rose to 1.35 ps and
its taps sat 33 mV low at ss with a 35% duty cycle, so it was not kept.

The multipath ring has eight pseudo-differential stages of 22.5 degrees.
Every node is driven by the stage before and by a feed-forward inverter from
two stages back, so one stage's offsets are shared with its neighbours, and
the four stages between the taps return to one footer driven by vctrl. Its
ring share is 1.17 ps against 4.04 ps, because the taps move at 24 to 30
mV/ps against 10 mV/ps and every node averages two stages. It is not in the
design, for two reasons found in the loop's benches.

* With a plain 160-fin footer the tuning curves rose steeply between about
  0.24 and 0.46 V and were flat outside. At ss the lock point of 4.0 GHz fell
  on the flat foot of band 0, and the model bench gave 4.67 MHz of bandwidth
  against 5 MHz. At ff it gave 12.35 MHz against 12 MHz. A 100 ohm source
  resistor under a 200-fin footer spread the turn-on, and the model bench
  then gave 9.2 to 10.8 MHz and at most 1.34 dB at ss and ff.
* The ring settles over about 1 ns after a change of its control voltage or
  from its start, mostly through its footer node. The ring bench reads the
  tuning curves on a 2.2 ns ramp, and read band 2 at tt at 0.35 V as
  3.84 GHz, where a run at a fixed control voltage gives 4.09 GHz. A footer
  capacitor of 20 fF instead of 200 fF left the fixed-voltage frequency
  unchanged and moved the ramp's reading only to 3.93 GHz. The loop's preset
  came from those curves, so the settling run at tt started 0.86% off after
  its open-loop refinement and had not settled by its last 16 cycles (phase
  error 147.6 ps, model agreement 24.0%, CI run of the multipath design).
  The mismatch bench's servo met the same settling.

A ring bench that reads each grid point after the ring has settled, and
model and loop benches fitted to it, are needed before the multipath ring
can stand in the loop.

The floor follows from the sensitivity bench (``make sensitivity``, tt,
schematic), which offsets one device by 20 mV at a time. It was run on
design 1b. One offset moves a restoring stage's threshold by about 14 mV, so
its share is about 14 mV over its input slope.

=======================  ====================  ==========
Stage                    Input slope (mV/ps)   Share (ps)
=======================  ====================  ==========
Ring stage               10.4 rise, 56.2 fall  3.94
Phase buffer             10.3 rise, 56.1 fall  0.83
First repeater, input    51.5, 56.1            0.52
First repeater, out      54.6, 65.5            0.36
Second repeater, input   83.8, 92.5            0.43
Second repeater, out     59.3, 74.5            0.32
Tap input                92.2, 100.5           0.23
Tap driver               157.8, 182.5          0.27
=======================  ====================  ==========

The ring stage's share alone is over three times the 1.2 ps of sigma that
the row allows. It comes from the ring's 10 mV/ps rising edge, which a
four-stage ring with an unstarved 168-fin pull-up and a latch cannot steepen
without losing its tuning range, and no averaging after the ring can remove
it (section 4.5). The row therefore stays open with the first ring, and
design 1c keeps a larger phase-buffer share than 1b.
With the multipath ring the sum came to 1.53 ps, within about 30% of what
the row needs.

5.7 Duty cycle at the lane taps
-------------------------------

The whole chain at tt with no offsets gave ring nodes 53.8% high, phase
buffers 46.8% and lane taps 43.7%. The error starts in the ring, whose
rising edge is its slow one (10 against 56 mV/ps). The 6p/6n phase buffer
inverted it to 46.8%, and the 2 kOhm taps and averaging rings took it to
43.7%, because their slow edges sat at a mean level about 20 mV low. With
full-swing taps and the 6p/6n buffer the taps gave 46.6 to 46.9% at the
three corners, which misses 47%. The buffer's ratio was then moved at the
same 12 fins of input, so the ring's curves did not move (ring bench at ss
within 5 MHz, vctrl at 4.0 GHz within 0.1 mV). An 8/4 buffer gave 51.1%,
and 7/5 gave 48.5 to 49.1% at every corner. A skewed tap driver (9p/7n,
10p/6n) moved the duty cycle by only 0.2 to 0.4 points and was not kept.

5.8 Mismatch run ended before the far taps
------------------------------------------

Seed 110 at ss with doubled wire was recorded as "no rising edge of
phase 0". Its servo had converged and every phase ran at full period, but
the record ended 2.3 periods after its window, about 1 ps before lane 3's
phase 0 crossed, because doubled wire lengthens the spine's delay. Each run
now measures its ring-to-far-tap delay, one stage at a time and each modulo
the period, and ends 2.3 periods plus that delay after its window. Seed 110
measured 71.1 ps and every seed at ss and ff with doubled wire ran.

6. Calibration logic and its testbench
======================================

6.1 Register writes lost after reset
------------------------------------

The first cold starts at N = 14 and 18 locked at N = 16, and a TARGET
written after reset had no effect. The testbench wrote the port on the
first reference edge after rst_n rose, while the reset synchroniser still
held the register block in reset for two more edges. The port takes writes
from the third reference edge after reset, which the datasheet states, and
the testbench waits four edges.

6.2 Enumerated state from a conditional
---------------------------------------

Icarus 13 refused ``state <= cond ? FAIL : TABLE_SETTLE`` with "requires an
explicit cast", also with casts on both arms. The search writes such states
with if and else.

6.3 Behavioural PLL stuck at a rail
-----------------------------------

Cases with made-up bands stopped with Verilator's "Inactive region did not
converge". The filter output sat within 1e-12 V of a rail, and the time to
reach it came out below the 1 fs grid, so the model planned the same instant
again and again. A rail closer than one grid step is now stepped over by
1 fs.

6.4 Test settings read before the parameter file
------------------------------------------------

The frequency ceiling of the slip case and the scale of the band-placement
cases were computed at time 0 from a reference frequency and band curves
that the model had not read yet, so they came out 0 and NaN. Those cases now
wait 1 ps first.

6.5 Slip seen before the model counted it
-----------------------------------------

In the slip case lock dropped about 100 ns before the model's slip counter
moved, and the check failed. The counter compares rising reference edges
with divider edges, while the logic samples its count on the falling edge,
so it sees the divider edge cross half a period earlier. The case now takes
the slip where the divider edge wraps past half a period, and lock drops 26
reference cycles after it. The first version of the case also waited for
cal_fail in a loop with no bound, which never ended while the ceiling was
not applied. Every wait of the testbench is now bounded by reference cycles.

6.6 Behavioural PLL in two simulators
-------------------------------------

The first event loop waited on ``fork #(delay); @(inputs); join_any`` and
``disable fork``, which ran in quadratic time in Verilator 5.046 (8.5 CPU
minutes for 100 000 waits). Each timer now runs in ``join_none``, tagged
with a plan number, and only the newest one wakes the loop, so a cold start
of 40 000 cycles takes 0.3 s. Icarus 13 reads the string ``"\r"`` as the
letter r, so the parameter reader tests characters by their codes, and its
``$sscanf`` differs from Verilator's on short lines, so the reader splits
each line into words itself. The vc closed form was regrouped so that it
takes one exponential a node and no term grows as 1/eps, which halved the
time of a closed-loop cycle in Icarus.

6.7 Rescaled table that stopped the recount
-------------------------------------------

The first rescale after a failed confirm took any confirm count within a
factor of 2 of the table. In the case of an 8% drift the loop held lock
through the drift, so the write of N was rescaled and locked after 1.97 us
with no new table, which hid a table whose curves no longer matched the
ring. The rescale now applies only to a miss of less than 1/16, and the
drift case checks that the table is counted again. A first version also
had its own 14 by 13 multiplier and a 16-way read of the table, which added
about 2040 cells (5639 to 7679 after yosys synth). The scaling now runs one
band a cycle through the two multipliers of the band choice, for 491 cells
more.

6.8 Count path in half a reference period
-----------------------------------------

The count sampled on the falling reference edge went through the
Gray-to-binary chain, a subtraction, a multiply by the divide ratio and a
compare in the 2000 ps half period, and missed setup at the slow corner by
about 750 ps (OpenSTA on the yosys netlist with the slow Liberty, 4000 ps
clock, 5% derate). The binary count is now registered on the rising edge,
and the path from the sample to that register kept 1161 ps of slack in the
same check, with the arithmetic after it at 1879 ps. The extra cycle moved
the lock after a write of N by one 32-cycle window (1.146 to 1.274 us), and
two placement cases in which two bands tie within one count chose the other
band or trim.

7. Flow of the logic
====================

7.1 Unconstrained endpoints not listed
--------------------------------------

``check_setup -unconstrained_endpoints`` printed nothing, although the 16
endpoints behind the clock group between ref_clk and div_clk have no check.
flow/sta.tcl lists every register pin whose setup slack is infinite, and
the bench accepts only tie-driven pins and those 16 crossing pins.

7.2 Kogge-Stone adders by default
---------------------------------

The flow maps every adder to a Kogge-Stone tree whenever
SYNTH_OPERATIONS_ARGS is empty. Setting it to name only the top gives
ripple carry, 6452 cells instead of 6947, and the slow corner's setup slack
falls from 0.450 to 0.323 ns, which the 4000 ps period allows.

7.3 Pin access of abutted cells
-------------------------------

Pin access took 171 s in global routing and 153 s in detailed routing with
every cell abutted. One free site beside each cell cut both to about 20 s.
A routing layer limit of M5 made detailed routing slower (1308 s against
1143 s) and was not kept.

7.4 CPU time of detailed routing
--------------------------------

The router's first two iterations reroute every net, about 420 s each, at
any utilisation from 30 to 43% and with or without padding, so the bench
took about 1376 CPU s against the 900 s aimed at. kbs_cal_search holds 4919
of the 6242 generic cells, much of it in two 14 by 14 products, which a
shift-and-add could replace, but at 14 cycles a band the choice and the
rescale would each add about 0.45 us (112 reference cycles) to the lock
after an N write, which by that count puts the drift cases of the logic
bench near 3.4 us against 3 us. It was not built.

The cut came from the thread count instead. Detailed routing of the same
global route (the routed logic of the flow bench in the clean-clone CI run
of commit 73d1158) took 1096 CPU s on four threads in that run, beside
other benches, and 763 s on two and 717 s on one when OpenROAD's
detailed_route was run alone on its global-route database, in 7.3, 6.6 and
12.3 minutes. The flow runs on two threads; in the CI run of commit
541f609 the whole flow bench took 1007 CPU s (was 1515) with the same
slacks.

7.5 A derate that nothing read
------------------------------

Deleting the two set_timing_derate lines from the SDC left every flow row
met, because slack only grows without a derate. The flow bench now reads
the derate back from the flow's final constraints (6_final.sdc, where
-early 0.95 and -late 1.05 survive), and rows hold it. The planted fault on
the routed logic had been a slip in the RTL (the count register removed),
caught at -0.762 ns of setup slack at the slow corner. Each fault on the
routed logic reruns the whole flow (about 1100 CPU s), and CI must stay
under about 150 CPU minutes, so that fault was removed and derate_swapped,
a slip in the SDC, took its place. On a patched copy the flow bench read
0.95 late and 1.05 early with every slack row met (0.475 ns at the slow
corner, 1065 CPU s).

8. Jitter estimate
==================

8.1 Kick run stopped at a 0.5 ps step
-------------------------------------

The run of negative kicks stopped with a time step too small at 4.019 ns
at a 0.5 ps step. Another kick width or a kick time moved by 0.12 or
0.25 ps did not help, and a 0.4 ps step ran, so both kick runs use 0.4 ps.

8.2 No crossings after a group's last kick
------------------------------------------

The kick schedule left less than one cycle after the last kick of a node
group, so its shift could not be read. Groups are now one cycle apart.

8.3 Repeated time points
------------------------

ngspice writes a few repeated time points at the breakpoints of the kick
sources, which the waveform reader of the other benches refuses. The jitter
bench drops them with its own reader, which has its own tests.

8.4 Noise plot read from the wrong plot
---------------------------------------

After .noise the spectrum is not in the plot ``noise1`` that the first
decks named, so the decks take ``setplot previous`` instead.


8.5 Jitter estimate rerun by every model fault
----------------------------------------------

The estimate ran inside the model bench at tt, so every fault aimed at a
model row ran it again, and the model bench took 458 CPU s at tt, 343 of
them in the estimate. It now runs in the command bench ``jitter``, which
prints the two jitter rows' figure at tt and a note at the other corners,
where no row reads it. The corner fits that both benches need moved into
``model/fits.py``, so the model and jitter scripts no longer import each
other. The model bench then took 87 CPU s at tt with every figure as
before, and the jitter bench gave the same 2.0881 ps (483 CPU s, both runs
at tt on the ring stage of commit 6e4fe37, schematic).

9. Regulated ring supply
========================

Each figure below is from the regulator's bench (``ldo``, schematic) with
the ring in band 0 as its load, at tt unless stated.

9.1 Bias line carrying the supply ripple
----------------------------------------

kbs_bias's vbn carries about 0.12 of a 1 MHz supply ripple, and every sink
biased from it put that ripple on the pass gate, so the first design
rejected only 12 dB at 1 MHz. The regulator low-passes its own copy of the
bias line. A 1 MOhm and 5 pF filter gave 21 dB, but its resistor's noise
above the corner, sqrt(4kT/R) over wC, was a large share of the output
noise, so the filter is now 10 MOhm and 10 pF, shorted by the fast-charge
switch at start-up.

9.2 Pass gate that did not follow the supply
--------------------------------------------

The first error amplifier was a common-gate pmos with vring on its source,
driving the pass gate against a resistor to vdd. Its input device had only
the pass device's Vsg less the drop, about 0.19 V, across it, and the ratio
of that resistor to the device's output resistance let the pass gate miss
the supply's ripple by about -22 dB. Rejection was 23.3 dB at 1 MHz and
21.4 dB at 10 MHz against 30 dB, whatever the pass device's fins (1000 to
4000) or the resistor (2.5 to 8 kOhm). The amplifier is now a differential
nmos pair whose drains are loaded alike to vdd, so the supply's ripple is
common mode to it and the pass gate follows vdd. One resistor-loaded stage
gave 36.7 dB but only half its gain from one output and 5.5 nV per root
hertz. A mirror load with a resistor between the drains left the pair in
triode at 105 C (31 dB). Two stages, a resistor-loaded pair and a mirror
at the pass device's current density with a resistor between its drains,
met the rejection rows at every corner.

9.3 Output noise
----------------

The output noise at 1 MHz is the worst of the 1 to 30 MHz band. With the
pair at about 140 uA a side the two input devices give 1.5 nV per root
hertz each, the first stage's resistors 0.95 nV each and the second stage
1.9 nV, 3.21 nV at tt against 3 nV, and 4.59 nV at ss. An input pair of
800 fins gave NaN in the ff model, so it is 400 fins at 84 nm. Going under
3 nV needs about twice the pair's current, which the 0.3 mW budget at tt
does not allow. The row stays open after four recorded designs (the
common-gate amplifier at 7.3 nV, the two single-stage amplifiers at 5.5 and
4.8 nV, and the two-stage amplifier).

9.4 Slew-limited start-up at ss
-------------------------------

Without help the two-stage amplifier slewed the pass gate, and vring at ss
took longer than its window to settle against 12 mA of charging current.
A kick that pulls the pass gate down fixed it, but left on it overshot
vring by 28 mV after a load step, so it is now active only during the
fast-charge pulse.

9.5 Operating points that were not found
----------------------------------------

The per-code operating points failed at random, and an 800-fin pair gave
NaN at ff. Each code now has its own deck, with a 10 GOhm shunt on every
node, a nodeset and source stepping, and the bench runs the codes from the
top down, each starting from the code above. The quiescent power read about
30 uA high because the current of the vlp load resistor read after an .ac
is not its operating-point current. It is now taken as v(vlp) over the
resistor.

9.6 Detector that read the level of vring
-----------------------------------------

The first comparator of the dropout detector had its input pair at vring's
level with 30 to 40 mV across it, so the pair sat in triode and its output
moved about one to one with the code (0.353, 0.331 and 0.307 V at codes 1
to 3 at tt). With the ring running, sat read low at the chosen code at tt
and ss. Both inputs are now shifted 0.1 V down by equal resistors and 3 uA
sinks, so the pair has about 0.2 V and the output swings 0.63 V at code 1
against 0.27 V at code 2. The bench reads sat in the ring's transient from
60 ns on, because at ss it read low from 10 to 39 ns while the ring started
from its preset operating point, and row ldo_sat_running holds it. The
sharper comparator stalled source stepping at codes 0 and 1, so each code's
operating point now starts from the code above with the switch nodes set
for the new code, then with the detector in its other state, and only then
by source stepping.

9.7 Ramp stopped at the enable edge
-----------------------------------

The power-up ramp stopped with "timestep too small" 0.35 ns into the en
edge, with edges from 20 ps to 10 ns, with gear and with rshunt. Removing
the loads of en one at a time showed that the NaN needs enb and the
fast-charge pulse switching together while both filters are empty. A 2 ps
step passes, but the whole ramp at 2 ps would take about an hour of CPU,
so the ramp bench adds a source with a corner every 2 ps around the en
edge, which holds the step there, and paces any later point where the run
stalls (the end of the pulse at 2.775 us) the same way.

9.8 Time step of the ripple run
-------------------------------

The two ring transients (start-up, and the two tones over one 10 MHz period
after 22 to 40 ns of settling) take nearly all of the bench's CPU time. At
a 5 ps step the bench at ss ran in 204 CPU s against 237 s at 3 ps, but
band 0 moved by 1.4%, so the bench stays at 3 ps (2 ps at ff, where the kit
model's NaN inside fast edges needs it). A 10 MHz fit over half a period
took the settling into the tone and read -27 dB at ss, so the fit keeps a
whole period. The bench takes 885 CPU s for the three corners, against the
8 minutes planned.

10. Loop under offsets
======================

10.1 Detector enables in the clock buffer
-----------------------------------------

The first kbs_pfd with ref_en and fb_en made each input buffer a NAND of the
input and its enable, with two 6-fin nmos in series. The hold bench at ff
then stopped with "timestep too small" at the first ref or fb edge, with
gear, with a smaller reltol and with more iterations a point. A single
nmos of 4 or 6 fins on ref stopped it the same way and one of 3 fins ran,
so the load on ref and fb was kept as it was. The enables now act inside
each state latch, as a third series pmos in its set path and an nmos that
holds it clear, and the hold bench ran at every corner.

10.2 Two-stage bias amplifier under offsets
-------------------------------------------

The first supply-ratio bias used a two-stage amplifier whose first stage
had resistor loads and whose tails were mirrored from a resistor branch.
Under offsets the tail mirror moved by tens of percent, and in seeds with a
high tail the first-stage outputs rose to 0.54 V and cut off the second
stage, so vbn went to vdd (core sigma 10.1%, probe sigma 80%). A single
stage with a resistor tail replaced it. With 4-fin inputs and a 1-fin
mirror of 84 nm the mirror node met the tail node, an 80 mV systematic
offset, so the inputs are 1-fin devices of 84 nm and the mirror 2 fins.

10.3 Bias lost in the pump bench's sweeps
-----------------------------------------

The pump bench restarts gmin stepping at every trim code, and with the new
bias some sweeps failed on the divider tap: at ff with a 0.5 uA divider or a
4-fin start-up follower, and at tt or ss depending on the divider current
with no pattern. The bench now solves the bias once, holds its four lines
with sources and switches the cell off for the sweeps.

10.4 Cascode gates that hid the offsets
---------------------------------------

More fins in the pump's cascode-gate generators looked better in the seed
study, but they left the source devices in deep triode (8 mV across them at
tt), where the cascodes set the current. That change was not kept.

10.5 Degenerated OTA loads at ss
--------------------------------

Source resistors under the OTA's loads with a 400-fin driver raised o1 and
left the second load in triode at ss, where a 40 mV tail offset cost 9 dB
and 9 mV. A 300-fin driver with 120-fin loads and 1.6 kOhm fixed it. With
60-fin loads d1 sat 32 to 43 mV below o1, which gave 0.6 to 1.4 mV of
offset with no mismatch, paid in full by the preset hold. The worst seed's
gain loss came from the output sink's mirror, which now has its own
degenerated diode.

10.6 Seed draws that moved with the device list
-----------------------------------------------

Drawing one normal value per device in sorted order reassigns every offset
when a device is added, so a study before and after a change compared other
samples. The OTA study draws each device from its seed and the CRC32 of its
name, and the loop's seed run draws each cell from its own stream.

10.7 Proportional trim update in the bend of the curve
------------------------------------------------------

The first pump measurement updated the code as c T / D three times from
code 32. With the loop open the pump pushes vctrl about 0.12 V from vref at
the nominal code, into the bend of the ring's curve, so D flattened at
large codes (176 to 187 counts over codes 19 to 32 for a pump at 2.3 times
nominal) and three updates ended at code 16 against an aim of 10.9. The
search now sets the code bit by bit, one measurement a bit.

10.8 Testbench cases of the measurement
---------------------------------------

The made-up bands of 1.5 GHz/V cannot reach T at all, even with vctrl
swept from rail to rail, so their midway and offset cases now write T for
code 26 of their own band. The testbench's aim scan read the count at codes
above 63 through six bits and reported an aim of 177.9, and its frequency
ceiling also held while the pump was forced, so the up count read 7. Both
were testbench bugs.

10.9 Bandwidth of a loop with unequal currents
----------------------------------------------

The model's continuous bandwidth and peaking take the up current as the
pump current. In lock the side whose pulse widens with a phase step sets
the gain, so seed 306 read 10.1 MHz continuous and 5.7 MHz on the sampled
loop. The seed run counts the sampled bandwidth and peaking.

10.10 Stale values in the seed run
----------------------------------

In ngspice's control loop a failed analysis or measure leaves the previous
seed's values in place. Each value is now printed from its own analysis
only, and a seed with a missing value is a listed miss.

10.11 OTA offset between two bands
----------------------------------

In the seed run at N = 16 seven seeds of 30 left the bandwidth and peaking
rows. The bands lock about 110 mV apart there, and with offsets of -40 to
-73 mV the logic measures the pump at vref plus the offset, midway between
two bands, and chooses the lower one. The loop then locks at 0.23 to
0.27 V, where the ring's gain is 2.7 to 5 GHz/V against 6.6 to 10 GHz/V at
the measuring level, and the bandwidth falls to 2.5 to 4.6 MHz. With the
offset set to zero in the same seeds the calibration and model meet the
rows in 29 or 30 seeds at every N. The logic now measures the pump from
lock (section 11.1).

10.12 Regulator on the supply-ratio bias
----------------------------------------

The first CI run with the supply-ratio bias stopped the regulator's bench
at ss: the rejection at 1 MHz at code 2 fell from 31.9 to 28.4 dB, the
noise rose from 4.59 to 5.06 nV per root hertz, and the start-up run ended
outside its settling band. The unit now follows vdd / R, about 12% lower at
ss and 105 C than the constant-gm core, whose gm follows 1/R over the
corners as the regulator's resistor-loaded amplifier needs. The regulator
keeps the constant-gm reference as its own cell, kbs_bias_gm, and its
bench gave the earlier figures again. The amplifier's independence of the
bias current belongs to the regulator's work under offsets.

10.13 Lock detector flag merged with its counter
------------------------------------------------

Shrinking the logic, the lock detector's started flag was first replaced
by a test of its cycle counter against zero. A window code written smaller
in the middle of a window then restarted the window, where the counter had
run past the window length and wrapped. A run of the old and new detector
side by side on random stimulus found 678 mismatches, and the flag stayed.

10.14 Model of a loop with a leak and unequal currents
------------------------------------------------------

The model's guard for the third pole treated any current other than zero as
the end of a pump pulse, which a leak trips on every step, so it now
compares with the idle current. With down weaker than up the static offset
is (1 - r) t_reset / r, not (1 - r) t_reset. The parameter file printed
ota_offset_v with no space before its value, because the name filled the
column, so long names now take a wider column.

11. Pump trim measured from lock
================================

11.1 Chord of the curve about vref
----------------------------------

The pump-gain step forced vctrl to vref plus and minus the pump current
through R1 and the preset switch, so D counted the chord of the band's
curve across that span about vref, while the loop ran at the slope where
it locked. At ss, 0.665 V and -20 C band 0 locked 61 mV below vref, where
its gain is 7.4 GHz/V against a chord of 17.3 GHz/V, and the bandwidth at
N = 16 fell to 3.56 MHz. At ff, 0.735 V and 105 C the flat curves drove the
search to code 37, whose swing of 0.19 V either way reached both flat ends
of the band, and the bandwidth rose to 12.1 to 13.3 MHz. The model bench ran
only at the three main corners, where neither showed. The logic now closes
the loop at the chosen band, so the loop sits at its own lock voltage, and
forces the pump from there at code 12 with the filter in place. Rows at
both crossings now hold the model bench to it.

11.2 Counts that lagged the forced window
-----------------------------------------

With a wait of 2 cycles before each count, the dn windows counted about
one share in 1024. The count that the search reads is the divider's count
2.5 cycles earlier, and the PFD's controls follow the state by one cycle,
so each count took in the end of the window before. The wait is 6 cycles.

11.3 Bursts that rounded alike
------------------------------

The loop relocks to the same divider phase before every burst, so every
burst rounded its four counts alike and the rounding added up over the 32
bursts: D read 34 against about 140 at ss, and 0 for a weak pump. A first
wait that grew by a cycle each burst spread the phase by only the forced
frequency offset a cycle, and its extra ramp of C1 moved the centre of the
measurement. The search now holds vctrl with the pump off for 10 cycles
before each burst and runs the divider at a modulus 2 away for burst[2:0]
of them, which moves its phase by 2/N of a cycle a step. Eight phases
leave a rounding bias of up to an eighth of a count a window, about 7% of
D at worst on the fitted tt file.

11.4 Relock too short for unequal currents
------------------------------------------

With up and dn unequal the four windows of a burst leave C1 displaced, and
64 cycles of relock at code 16 did not bring the loop back before the next
burst: the dn legs at 1.5 times the up legs gave trim 22 against 18.6 from
the measurement without rounding. The relock is 128 cycles.

11.5 A rate that could not be measured failed the cold start
------------------------------------------------------------

Measuring N = 14, 16 and 18 in that order, a band near the top of the
control range at N = 18 made its measurement fail, and with it the cold
start at N = 16. The target N is now measured first. A failed measurement
or a missing band at another N takes the target's K_m, which the trim then
scales by that band's table as a write of N did before.

11.6 One leg measured for all the others
----------------------------------------

At code 8 the measurement read leg 3 alone. Under one 20 mV offset per
transistor single legs spread by up to half: in seed 303 legs 3 and 4 gave
0.48 of nominal and leg 5 0.86, so the trim of 32 to 36 drew more current
than the measurement assumed and the bandwidth rose to 14.1 to 15.2 MHz. At
code 12, legs 2 and 3 share out the spread, and the seed run met its rows.

11.7 Measuring at the trim code itself
--------------------------------------

A second pass at the code of the first would measure the legs that the trim
uses. On the RTL it gave 7.6 to 15.0 MHz at the crossings: at codes near 30
the step and the ramp of C1 over a 22-cycle window swept vctrl by over
0.2 V at ff, where the chord fell well below the local slope. Halving R1
for the forced windows through the reference select also moved the OTA's
reference by 60 mV at each window and was dropped. Both passes were
removed.

11.8 Codes extrapolated past 63
-------------------------------

With the code scaled from code 12, seeds 302 and 307 asked for 68 to 80 and
set cal_fail, where code 63 still gives the loop 79 to 93% of the aim. A
code from 64 to 95 is now held at 63, and only 96 or more is a pump too
weak. The logic bench's second weak-pump case, a pump at 0.3 times nominal,
now measures a code near 80 and is held, so it became the case pump_held.

11.9 Pump bench without an operating point at two crossings
-----------------------------------------------------------

At tt with 0.735 V and 105 C and at ss with 0.735 V and -20 C the nested
sweep over a decoded code lost its operating point (codes 2 and 40), and
every fallback of the solver failed there. Newton cannot follow a code
change in this circuit, so each code now has a sweep of its own with the
trim bits set by ``alter``.

11.10 Own rule that stopped the model bench
-------------------------------------------

The first clean-clone CI run of the measurement from lock failed its
faults check: with C1 written as 3 pF, the model's own rule at ff asked for
code 292 and raised, and the model bench stopped there, so the peaking row
gave no value at ff. The logic's codes decide the loop, so a rule that
finds no code now prints a note and the bench goes on. On the patched copy
the bench at ff then gave 5.2 to 5.4 dB of peaking.

11.11 Crossing rows that tripled study runs
-------------------------------------------

``signoff sim`` with a corner applies every row's conditions at that
corner, so the crossing rows, which carry their own temperature, made
``make pll-cases`` and the model bench of ``make wire2`` run each corner
three times, at both ends of the temperature range as well. The first run
of ``make model-crossings`` did the same. Each of them now gives the
corner's own temperature to the model bench, which leaves one run.
