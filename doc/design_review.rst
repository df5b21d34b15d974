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
     - Logic bench cases (pending). The model bench already chooses bands by
       this rule.
   * - DR3
     - A loop slipping one cycle in 2 us kept lock asserted.
     - high
     - Lock after 4 windows of exactly 32, unlock on any window off by one,
       count sampled half a period from the locked edge.
     - Logic bench with a slipping behavioural PLL (pending).
   * - DR4
     - With preset high the pump still drove R1, holding vctrl 80 mV off
       vref during the search.
     - high
     - kbs_pfd and kbs_cp get an enable, held low whenever preset is high.
     - Bench ``hold`` (vctrl within 1 mV of vref for 1 us at trim 63, fb at
       222 MHz); logic assertion (pending).
   * - DR5
     - Two 256-cycle counts resolved the gain to a few counts, moving the
       trim by -27 to +44%.
     - high
     - 2048-cycle counts at N = 16, trim = round(K N / (C_high - C_ref)).
     - Model bench computes the trim from such counts; logic bench at
       1.5 GHz/V and N = 18 (pending).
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
       ``benches/spine_sens.sp``; mismatch bench (pending).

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
     - Logic and its drift case (pending).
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
