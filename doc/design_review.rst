=====================================
kobringspine design review
=====================================

1. Faults of the plan
=====================

The plan was reviewed before design work, by reading and arithmetic, against
the specification and its locked limits. The faults below were shown with a
failing case. The table gives each fault, its severity, the fix taken and the
run or test that covers it. A cover marked *pending* is listed in
``signoff/pending`` until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR1
     - Zero at 2 MHz (3.1 MHz at ff) needs 16.5 MHz of bandwidth for 1.5 dB
       of peaking, so no pump code met both rows.
     - high
     - Zero near 1.1 MHz (R1 C1 about 140 ns), third pole near 70 MHz,
       63 pump units of 4 uA, trim target Icp Kvco / N of 8.75 kA Hz/V.
     - Model bench at every corner and N = 14, 16, 18, with the trim code
       computed as the logic does (rows bandwidth, peaking, floquet_trimmed,
       floquet_range).
   * - DR2
     - Band rejected when its miss exceeded half the vref-to-vhigh span, so
       25 to 60% of target placements set cal_fail.
     - high
     - Band chosen by its predicted lock voltage inside 0.18 V to
       vdd - 0.18 V, confirmed by one 128-cycle count.
     - Logic bench (rows logic_bench, logic_cases): the target midway
       between two bands and 0.15 V from a band's vref point at N = 14 and
       18, with the fitted tt bands and made-up bands of 1.5 and 3 GHz/V,
       each locking without cal_fail, and the search without a band. The
       model bench takes its bands from the RTL.
   * - DR3
     - A loop slipping one cycle in 2 us kept lock asserted.
     - high
     - Lock after 4 windows of exactly 32, unlock on any window off by one,
       count sampled half a period from the locked edge.
     - Logic bench case ``short_target``: the behavioural PLL held 0.2%
       short of 4.5 GHz passes four exact windows, lock drops within the
       window of the first slip, the search runs again and cal_fail follows
       the third try.
   * - DR4
     - With preset high the pump still drove R1, holding vctrl 80 mV off
       vref during the search.
     - high
     - kbs_pfd and kbs_cp get an enable, held low whenever preset is high.
     - Bench ``hold`` (vctrl within 1 mV of vref for 1 us at trim 63, fb at
       222 MHz); an assertion in every logic bench case that the PFD and
       pump enables are low whenever preset is high.
   * - DR5
     - Two 256-cycle counts resolved the gain to a few counts, moving the
       trim by -27 to +44%.
     - high
     - 2048-cycle counts at N = 16, trim = round(K N / (C_high - C_ref)).
     - Logic bench case ``start_phases`` at 1.5 GHz/V and N = 18, four
       seeded start phases, the trim within one code of K N over the exact
       count difference; unit test of the trim divider against the model's
       rule (158 vectors); model rows computed with the RTL's codes.
   * - DR6
     - The whole transistor loop did not fit 30 minutes a corner.
     - high
     - 0.25 us run from a 50 ps phase step, binary pump legs as single
       multi-fin devices, block benches counted in the budget.
     - ``make slice`` times 20 ns of the whole deck at 5 ps and 1 ps steps;
       the loop bench prints its CPU time.
   * - DR7
     - The divider was rated at the lock point, while the top band visited
       by the gain table runs faster.
     - medium
     - Divider path rated 15% above the ring's highest frequency.
     - Divider bench and row divider_margin.
   * - DR8
     - 1.3 ps sigma per pair exceeded 4 ps in the worst of 480 pairs with a
       probability of 0.62.
     - medium
     - 1.0 ps sigma per pair (ring 0.5, phase buffer 0.3, spine 0.8), equal
       loads on all eight phase buffers.
     - Phase buffers loaded equally in kbs_ring; spine sensitivity deck
       ``benches/spine_sens.sp``; mismatch bench in CI (row phase_spacing,
       measured and pending).

2. Cases from the second reading
================================

A second reading of the plan gave four more cases. Each is entered below with
its status.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Cover
   * - R1
     - Calibrated cold at high supply, the ring slows by 8% when hot at low
       supply. Re-search reads the old table, picks the same band and fails
       Confirm three times, and a loop that never locks after Close waits
       forever.
     - Recount the bands after a loss of lock or a failed Confirm, and count
       no lock within a set time after Close as a failed try.
     - Logic bench case ``drift``: the ring 8% slower after calibration,
       then an N write; the table is counted again and the loop locks
       without cal_fail.
   * - R2
     - Both outputs of stages 1 and 3 high and of stages 2 and 4 low is a
       consistent state of the four-stage ring, and a weak latch can hold it.
     - The latch leaves no stable common-mode state.
     - Ring bench starts from that state without a kick at bands 0 and 7
       and both ends of the usable range (figure
       ``ring.startup_failures``).
   * - R3
     - Division by 7 and 9 ran only in the model, and the msel code was not
       defined, so the logic and the counter could disagree.
     - msel table fixed in kbs_div789: 00 gives 7, 01 gives 8, 10 gives 9,
       11 (unused) gives 8.
     - Divider bench counts 14, 16 and 18 exactly and reports the worst
       speed margin of the three.
   * - R4
     - Range and overlap measured from 0.15 V to vdd - 0.15 V can pass while
       the search, limited to 0.18 V to vdd - 0.18 V, finds no band.
     - One usable control range, 0.18 V to vdd - 0.18 V, everywhere.
     - Ring bench measures range and overlap over that range, and the model
       bench chooses bands within it.

3. Findings on the first loop and on the changed plan
=====================================================

The first whole loop was run at every corner and read as netlists, and the
plan was then changed and read again. The findings are listed below with
their cover. A cover marked *pending* is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - RV1
     - The run started from power-up, the filter reference and vref tap
       charged for 10 ns, and the loop closed on a frequency error.
     - high
     - Every external node of the settling deck starts from an ``.ic``: the
       slow nodes from an operating point of bias, pump and filter computed
       in the same bench run, the ring from its common-mode state. The loop
       is open for 8 ns only.
     - Loop bench prints ``free_running_ghz`` and
       ``free_running_error_pct`` just before the close at every corner.
   * - RV2
     - The whole deck took 50 CPU minutes at tt, and wall-clock guards
       stopped runs on a loaded machine.
     - high
     - Settling run of the PLL with its first spine stage; power from five
       cycles of the whole IP at tt; no guard counts seconds.
     - Loop bench prints ``cpu_s`` at each corner; ``.ci/run`` prints the
       CPU time of the whole run.
   * - RV3
     - Runs at ff stopped on a NaN from the kit's model.
     - high
     - Every bench net carries its wire load. The settling deck runs at ff
       with the 2 ps step of the other corners.
     - Hold, OTA and loop benches at ff.
   * - RV4
     - Trimmed codes of 5 or 6 moved the loop gain by 17 to 20% a code, and
       peaking missed at ff.
     - high
     - Pump unit of (vdd - vref) / 35 kOhm, 1 uA at tt, 0.81 of it at ss and
       1.31 at ff, K = 329. Every trimmed code is 25 to 30, and peaking is
       1.27 dB at most.
     - Model bench prints each trim code; rows bandwidth, peaking and both
       Floquet rows at every corner.
   * - RV5
     - The filter benches loaded vctrl with an ideal 1 fF.
     - medium
     - Hold and OTA benches load vctrl with four static ring stages.
     - Benches ``hold`` and ``ota``.
   * - RV6
     - Phase spacing missed by four times.
     - high
     - Three recorded attempts (design notes, section 5.6), worst of 480
       pairs at tt: fanout-4 phase buffers and repeater inputs 13.84 ps;
       averaging rings at the lane taps, kept, 12.75 ps; an eight-stage
       multipath ring 9.26 ps with the first spine and 5.12 ps with the
       averaging rings, not in the design because the ring bench's ramp
       misread its tuning by 6% and the loop at tt did not settle. The
       design keeps the averaging rings with the 6-fin phase buffer, and
       the row stays open with 13.03 ps. The fin-scaled study gives
       2.10 ps.
     - Mismatch bench at tt in CI (row phase_spacing, pending);
       ``make finscaled`` for the study.
   * - RV7
     - At 6.7 GHz/V the resistor noise alone is about 1.5 ps.
     - medium
     - None. The estimate lists R1, R3, the vref divider and the OTA as
       separate sources. R1 and the vref divider give 1.43 ps together.
     - Jitter estimate by source in the model bench at tt (row jitter,
       2.09 ps, datasheet section 6.9).
   * - RV8
     - The model's bandwidth is the continuous-time figure.
     - low
     - The datasheet names the definition and gives the sampled figure.
     - Datasheet, section 5.
   * - RV9
     - The ring bench ran at 1 ps and the loop at 2 ps, 0.2 to 0.3% apart.
     - high
     - Ring bench at the settling run's 2 ps. The preset is refined from an
       8 ns open-loop run of the settling deck.
     - Loop bench prints ``free_running_fit_predicted_ghz`` beside
       ``free_running_at_fit_ghz``.
   * - AR1
     - The CI budget did not add up.
     - high
     - Settling run and cheaper block benches.
     - ``.ci/run`` prints its CPU time; each loop corner prints ``cpu_s``.
   * - AR2
     - The fallback run could not fill lock_corners or its sign.
     - high
     - A corner whose settling run does not fit 30 CPU minutes would run
       16 transistor cycles started 5 ps off lock.
     - No corner needs it: in the CI run of commit 6ee884f the loop bench
       took 1868 CPU s at tt with the power run beside the settling run,
       1227 s at ss and 1361 s at ff.
   * - AR3
     - A 0.1% frequency error at the close adds up to 19.5 ps to the step.
     - high
     - The model starts from the measured frequency error and first-edge
       error.
     - ``tests/test_step_start.py``; the loop bench prints
       ``model_start_frequency_error_hz`` and ``model_start_first_error_ps``.
   * - AR4
     - K near 269 overflowed an 8-bit TARGET.
     - high
     - TARGET is 10 bits over two addresses.
     - Logic bench case ``target_above_255``: K = 700 written over both
       addresses, the trim equal to round(K N / dC) of the logic's own
       table. The reset value of K is 329.
   * - AR5
     - Averaging could not reach the spacing budget.
     - high
     - Every restoring stage's input slope is counted, and averaging sat
       only at the lane taps (removed later, finding RB1). At tt, with
       the 16-fin phase buffer, the ring stage keeps 3.94 ps on a 10.4 mV/ps
       rising input, the phase buffer 0.83 ps on the same edge, and the
       repeaters and taps 0.23 to 0.52 ps each on 51 to 183 mV/ps. The
       rings at the taps cut the ring's share only to 0.94 of itself.
     - Sensitivity bench, ``make sensitivity``; spine bench prints the
       swing and slope at the interpolator input.

4. Findings on the built design
===============================

The design as built was read as netlists and waveforms and run again bench
by bench, and a trial of the stock flow was run on the logic. The findings
are listed below with their fix and cover. A cover marked *pending* is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - RB1
     - The resistor rings at the lane taps left 232 to 401 mV of swing at
       2 to 4 mV/ps, so the interpolator input's own 14 mV of offset cost
       about 4.8 ps of sigma at tt, while the row was timed at the tap node
       just before it.
     - high
     - The rings and the 2 kOhm tap resistors are removed. Each tap is two
       inverters of 8 n and 8 p fins that drive the interpolator input
       rail to rail, at 143 mV/ps or more at every corner (a lower bound
       set by the 2 ps step, 295 mV/ps at 0.5 ps). phase_spacing is timed
       at that input.
     - Bench ``chain`` at every corner, row tap_slope (172, 144 and
       305 mV/ps at tt, ss and ff); mismatch bench at tt (row
       phase_spacing, 14.86 ps, pending).
   * - RB2
     - The whole chain at tt gave ring nodes 53.8% high, phase buffers
       46.8% and lane taps 43.7%, so half-rate lanes saw about 14 ps
       between the halves of their cycle.
     - medium
     - The ring's rising edge is its slow one (10 against 56 mV/ps), so
       its nodes sit high for 53.8 to 54.1% of a cycle. The phase buffer
       goes from 6 p and 6 n fins to 7 p and 5 n, the same input load,
       which raises its threshold on that edge. The full-swing spine and
       taps move the duty cycle by less than half a point.
     - Bench ``chain`` at every corner, rows tap_duty_low and
       tap_duty_high (48.5 to 49.1% at the far taps, every phase).
   * - RB3
     - The loop at ss ran trim 24 from the model's own rule while the
       logic gave 25, so the loop rows at ss were signed with a code that
       no product run makes.
     - medium
     - The loop, lockfull and slice modes take band and trim from the
       logic's run at the corner, as the model bench does.
     - Loop bench prints ``band``, ``trim`` and ``codes_from_logic = 1``
       and notes where the model's rule differs;
       ``tests/test_bench_codes.py``.
   * - RB4
     - The supply reaches the ring through vref and through its unstarved
       pull-ups, and no bench measured either path.
     - medium
     - A pushing bench measures both. The paths themselves are for the
       regulated ring supply that follows the specification.
     - ``make pushing`` at every corner (datasheet, section 6.8): 7.7 to
       8.6 MHz/mV direct, vctrl/vdd 0.50 at 100 kHz and 0.29 to 0.44 at
       10 MHz, 22 to 36 ps rms from 1 mV of ripple at 1 and 10 MHz.
   * - RB5
     - The mismatch run at ss with doubled wire ended 1 ps before lane 3's
       phase 0 crossed in seed 110, and was recorded as a dead ring.
     - low
     - Each run measures its ring-to-far-tap delay and ends 2.3 periods
       plus that delay after its window.
     - ``tests/test_mismatch.py``; ``make wire2`` mismatch runs at ss and
       ff: every seed ran (18.59 and 13.72 ps).
   * - RB6
     - A supply drift of 7 to 10 mV after calibration failed the confirm
       after a write of N, the table was counted again and lock came after
       134 us against 3 us.
     - medium
     - A confirm that misses by less than 1/16 takes its own count as the
       band's new reference, scales every band's counts by that ratio and
       chooses again. A second failed confirm counts the table again.
     - Logic bench cases ``drift_slow_2``, ``drift_slow_3``,
       ``drift_fast_2``, ``drift_fast_3`` (lock 1.15 to 1.94 us, no new
       table), ``drift`` (8%, counted again) and ``drift_no_band``.
   * - RB7
     - The count sampled on the falling edge ran through the Gray
       conversion, a subtraction, a multiply and a compare in half a
       period, and missed setup by 727 ps at the slow corner.
     - high
     - Only the Gray conversion sits in the half period. The count is
       registered on the rising edge before any arithmetic.
     - Flow bench, rows flow_setup_slow and flow_setup_fast (0.323 and
       0.623 ns after routing, both library corners reading the kit's one
       typical extraction), with
       div_clk declared as a clock of its own. The planted fault
       ``count_unregistered`` removed the count register, and the flow
       bench on that copy missed setup at the slow corner by 0.762 ns
       (faults check of the clean-clone CI run of commit 541f609, routed
       layout). It was later removed from the faults check in favour of
       ``derate_swapped`` (finding RB9).
   * - RB8
     - Under one 20 mV offset per device the far taps' duty cycle spans
       39.1 to 57.7% (sigma 3.0 points, 165 of 480 values outside 47 to
       53%), while the duty rows are judged on the offset-free run and
       the README gave 47 to 53% without saying so.
     - high
     - The mismatch bench prints the lowest and highest duty, its sigma and
       the count outside 47 to 53% at the far taps, and the sigma at the
       ring nodes, phase buffers and first repeaters. README and datasheet
       give them beside the offset-free rows. Rows on the duty under
       mismatch come with the phase and duty trim.
     - Mismatch bench at tt (figures ``duty_min_pct``, ``duty_max_pct``,
       ``duty_sigma_pct``, ``duty_outside_count``); rows pending the trim.
   * - RB9
     - Deleting the derate from the SDC left every flow row met, and the
       fault aimed at the layout was a slip in the RTL.
     - medium
     - The flow bench reads the derate back from the flow's final
       constraints. The planted fault ``derate_swapped`` writes it the
       wrong way round in the SDC and replaces ``count_unregistered``,
       since each fault on the routed logic reruns the whole flow.
     - Flow bench, rows flow_derate_late and flow_derate_early (1.05 and
       0.95); fault ``derate_swapped`` caught by flow_derate_late (0.95,
       every slack row met on the patched copy).
   * - RB10
     - The datasheet and this table said that each flow corner was timed
       with its own parasitics, but the kit has one extraction rule set.
     - low
     - Both library corners read the kit's one typical extraction, each
       under its own corner name, and the documents say so.
     - None needed beyond the text; the timing script's comment says the
       same.

The decision on phase_spacing stands with the analysis of the sensitivity
bench. The phase buffer and spine stages alone, at the steepest edges they
reach, carry 1.7 to 2.4 ps of sigma per pair under one 20 mV offset on every
instance, a worst of 480 near 5.5 to 7.5 ps before any share of the ring.
The three recorded attempts (13.84, 12.75 and 9.26 ps) are held in the
locked limits as out of reach, and the row is printed as unmet with its
best figure timed at the interpolator input (14.86 ps at tt with the
full-swing taps).

5. Findings on the plans of the regulated ring supply and the trim
==================================================================

The plan of a regulated ring supply, which the specification names as
later work, was reviewed twice against the measured pushing, headroom and
jitter figures before any of it was built, and the second review also read
the plan of the phase and duty trim. Their findings are listed below. The
regulator (kbs_ldo) is now built on its own bench with the ring as its
load. The IP does not yet run on vring and the trim is not built, so the
findings that belong to those steps have no cover yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - RP1
     - A fixed 60 mV drop below vdd is smaller than the spread of the
       regulator's own offset (about 28 mV of sigma from the error
       amplifier's pair), so a +1 sigma part at ss cannot reach 4.5 GHz
       and a -2 sigma part at ff has no drop at all.
     - high
     - The drop is a 3-bit code set in calibration, about 25 mV a step
       over 60 to 250 mV, and a dropout detector (output sat) says at
       which codes the pass device is saturated.
     - Bench ``ldo`` prints the drop and sat at every code and corner
       (datasheet, section 6.11). ``make ldo-spread`` (30 seeds at tt)
       shows the regulator not yet robust to offsets: 10 seeds chose no
       code or found no operating point, and the drop at code 2 spread by
       147 mV of sigma (open item ``ldo-offsets``). The mismatch run of
       the whole IP with kbs_ldo comes with the IP on vring.
   * - RP2
     - At ss with a 50 mV drop, 4.5 GHz falls on band 0's flat top, where
       the vref-to-vhigh counts read 5.95 GHz/V against a local gain of
       2.6 GHz/V, and the trim gives about 4.7 MHz of bandwidth.
     - high
     - Band 0 is made faster with a lighter latch and larger band
       capacitors (design notes, section 4.8), so at ss 100 mV below vdd
       it reaches 4.87 GHz at vhigh and 4.5 GHz lies near 0.36 V on the
       rising part of its curve.
     - Bench ``ldo``, row ldo_band0 at every corner (pending at ss, where
       the detector's code needs 117.7 mV and band 0 reaches 4.69 GHz);
       ring, model and loop benches at every corner on vdd.
   * - RP3
     - With the reference filtered near 1 MHz the confirm counts while the
       reference still settles, about 2% high, and fails two tries in
       three.
     - medium
     - The logic waits at least 7 time constants after a vsel change, or
       the capacitance sits on the vref and vhigh taps ahead of the
       switch; the behavioural PLL carries the reference's time constant.
     - None yet: the filter takes its reference from vlp in the next
       step.
   * - RP4
     - With a reference corner near 100 kHz, band 0 is counted while vring
       still settles, reads 36 counts high at ss and raises the trim from
       28 to 33.
     - medium
     - A switch shorts the low-pass resistors for about 2.5 us after en,
       so vlp and vring settle fast, and ready is to wait for that charge
       and for vring.
     - Bench ``ldo``, row ldo_startup (vring within 1% with vlp preset);
       ``make ldo-ramp`` for the whole power-up. The logic's wait comes
       with the IP on vring.
   * - RP5
     - vring follows vlp, so a reference low-pass near 100 kHz passes
       0.0995 of a 1 MHz ripple, 20 dB against the 30 dB row, and leaves
       2.2 to 3.5 ps of ripple jitter per mV.
     - high
     - The reference is low-passed by 10 MOhm and 20 pF, a corner near
       0.8 kHz, shorted at start-up by the fast-charge switch.
     - Bench ``ldo``, rows ldo_rejection_1mhz, ldo_rejection_10mhz and
       ldo_rejection_100mhz at every corner. The ripple jitter rows come
       with the IP on vring.
   * - RP6
     - Choosing the largest drop that band 0 allows puts every ff part on
       the top code, where the spine's first repeaters on vdd see a low
       input and the tap duty moves by 1.2 to 3.6 points.
     - high
     - The logic is to choose the smallest code at which sat is high, and
       band 0's reach is a check of that code.
     - Bench ``ldo`` chooses that code at every corner and reads sat with
       the ring running. The logic's search and the tap rows on vring come
       with the IP on vring.
   * - RT1
     - Codes from one pass at the corner's nominal trim step miss the
       2 ps after-trim row, because one 20 mV offset moves a trim's step
       by about 6%.
     - high
     - A second pass corrects from the measured residual, and the
       residual budget is stated.
     - None yet: the trim is not built.
   * - RT2
     - vring settling with the low-pass takes 8 to 80 us with the ring as
       its load, hundreds of CPU minutes a corner, and the added runs were
       not priced.
     - high
     - Start-up in CI is a short run from en with vlp preset, and the
       whole power-up is a make target outside CI. The jitter estimate
       moved into its own bench, so the faults aimed at the model bench
       no longer rerun it.
     - Bench ``ldo``, row ldo_startup; ``make ldo-ramp``; the CPU time
       that ``.ci/run`` prints.

The fifth finding of the first review, RB6, holds for the design as built
and is listed in section 4 with its fix and cover.

6. Findings of the third review of the built regulator
======================================================

The third review read the built regulator and the plans of its next two
steps, and measured the bias, the regulator and the loop under the
specification's mismatch with fixed seeds at tt. The findings on the loop
and the bias are listed below with their fixes. RB11 and RB13 to RB16 belong
to the regulator's robustness under offsets and to the IP on vring, which
are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - RB12
     - kbs_bias, a beta multiplier, set its current against 74 mV across
       Rset, so one 20 mV offset moved it by 22 to 38%; over 100 seeds the
       core ran at 0.51 to 18.31 uA (sigma 42%) and in 15 seeds it sat at
       0.51 to 5.92 uA with the start-up kick still on.
     - high
     - The unit is three quarters of vdd across Rset, held by a
       single-stage amplifier with a resistor tail, so there is no
       zero-current state and an offset moves the unit only through the
       amplifier. A follower that lifts vbn only while Nmn1 draws nothing
       speeds the start after en.
     - Bench ``biasseeds`` (seeds 101 to 200, two starts), rows
       bias_seeds_running (100 of 100) and bias_current_sigma (6.2%);
       bench ``bias``, row bias_startup at every corner. The regulator's
       drop under offsets stays open (``ldo-offsets``).
   * - RB17
     - The pump's mirrors ran at 0.5 uA a fin, where one offset moved a
       leg by 53%, and the logic trimmed from the oscillator's gain alone:
       24 of 30 seeds left the bandwidth, peaking or Floquet rows at some
       N (1.29 to 29.6 MHz, up to 5.4 dB and 0.994).
     - high
     - The logic measures D = C_up - C_dn with the pump forced up and
       down, which counts (Iup + Idn) R1 Kvco / N, and sets the code
       against T (from lock since RB19). Every leg and reference of the
       pump sits on a resistor dropping 50 mV.
     - Bench ``seeds`` (30 seeds, offsets on kbs_bias, kbs_cp, kbs_lf and
       kbs_ring), rows seeds_bandwidth, seeds_peaking and seeds_floquet at
       N = 14, 16, 18 and seeds_cal_fail, met since RB19; logic bench
       cases pump_low, pump_scaled, pump_held and pump_weak.
   * - RB18
     - The OTA's offset (-69 to +86 mV) moved the lock point toward the
       edge of the control range and its leak set static offsets of up to
       -276 ps; one seed's gain at vdd - 0.18 V was 32.9 dB.
     - medium
     - The dump follower follows out, so the pump's switch nodes no
       longer sit at vref while out sits at vref plus the offset, and the
       OTA's loads and sink are degenerated (worst gain 59.1 dB in the
       study). The static offset and the spur are printed for the worst
       seed (-45.8 ps and -68.5 dBc).
     - Bench ``seeds``, figures seeds_static_offset_max_ps,
       seeds_spur_max_dbc and seeds_vlock_min_v (0.226 V). The pump is
       measured from lock since RB19, so the offset no longer moves the
       measuring point.
   * - RB19
     - The trim measured a chord about vref, so two crossings left the
       bandwidth window (3.56 and 13.3 MHz).
     - high
     - The pump is forced from lock at code 12, at each N.
     - Rows crossing_*_ss_cold and crossing_*_ff_hot.
