=======================
kobringspine datasheet
=======================

1. Description
==============

kobringspine is the receive clock of a four-lane, 8 Gb/s-per-lane
serial-link macro on ASAP7 low-threshold FinFETs. A charge-pump ring PLL
locks to a 250 MHz reference at 3.5, 4.0 or 4.5 GHz and gives eight phases,
45 degrees apart. An inverter-repeater spine carries them from the middle of
the macro to the phase interpolators of four half-rate lanes. Every figure in
this datasheet comes from a schematic simulation or from the loop model, as
each table says. Nothing is drawn, so no figure comes from an extracted
layout.

2. Ports
========

The top cell kbs_top has the ports below. The codes and enables are driven by
the calibration logic, which is not built yet, and are held by sources in the
benches.

=====================  =========  ===========================================
Port                   Direction  Function
=====================  =========  ===========================================
vdd, vss               supply     0.7 V within 5%
ref                    input      250 MHz reference
bias_en                input      bias enable
lf_en                  input      filter OTA enable
pump_en                input      PFD and pump enable, low whenever preset is
                                  high
preset, vsel           input      C1 short, and vref (low) or vhigh (high)
                                  as the filter's reference
b0, b1, b2             input      band code, 0 fastest, 7 slowest
trim0 .. trim5         input      pump current, code times 4 uA
msel0, msel1           input      divider modulus, see section 4
div_clk                output     divided clock to the logic's Gray counter
l0p0 .. l3p7           output     eight phases at each of lanes 0 to 3
=====================  =========  ===========================================

3. Operating conditions
=======================

The corners below are those of the specification. Resistors and capacitors
are ideal and move 20% with the corner, and every wire load carries
wire_scale.

===============  =======  =======  ===========  ===================
Corner           Process  Supply   Temperature  R and C
===============  =======  =======  ===========  ===================
tt_0p70v_25c     tt       0.700 V  25 C         nominal
ss_0p665v_105c   ss       0.665 V  105 C        +20%
ff_0p735v_m20c   ff       0.735 V  -20 C        -20%
===============  =======  =======  ===========  ===================

4. Codes
========

The divider divides by 2 and then by M, so N = 2 M. Its modulus code is
given below.

=============  ===  ==  =========
msel1 msel0    M    N   Output
=============  ===  ==  =========
0 0            7    14  3.5 GHz
0 1            8    16  4.0 GHz
1 0            9    18  4.5 GHz
1 1            8    16  unused
=============  ===  ==  =========

Each band bit switches in 1C, 2C or 4C on every ring stage output, so band 0
is the fastest. The usable control range is 0.18 V to vdd - 0.18 V. It is
used for range and overlap in the ring bench and for the band choice.

5. Loop
=======

The loop is type II and third order. The pump sinks current from the OTA's
virtual ground on up, the inverting integrator raises vctrl, and the ring's
frequency rises with vctrl. The filter values are held in kbs_lf.

=====================  ==================
Quantity               Value
=====================  ==================
R1, C1                 4.7 kOhm, 30 pF
R3, C3                 1.5 kOhm, 1.5 pF
Trim target            Icp Kvco / N of 8.75 kA Hz/V (K = 67)
Pump unit              4 uA at tt, tracks 1/R
=====================  ==================

6. Results
==========

The rows of the specification are given below at each corner, with the run
that made each figure and its source. Model rows give the range over N = 14,
16 and 18. Rows that are not met or not built are also listed in
``signoff/pending``.

6.1 Oscillator and divider
--------------------------

The ring bench sweeps every band over the control grid from 0.10 V to
vdd - 0.10 V. Range and overlap are taken over the usable range.

=================  ============  ========  ========  ========  ======================
Row                Limit         tt        ss        ff        Run, source
=================  ============  ========  ========  ========  ======================
range_low          <= 3.5 GHz    1.910     1.152     3.093     ring bench, schematic
range_high         >= 4.5 GHz    6.450     4.903     8.047     ring bench, schematic
band_overlap       >= 20 %       79.4      51.1      109.6     ring bench, schematic
Gain per band      (1.5 to 3)    2.2-5.1   1.6-4.7   2.6-5.0   ring bench, schematic
Ring power         (3.5 mW)      3.77      2.29      5.86      ring bench, schematic
divider_margin     >= 15 %       >= 150    >= 150    >= 150    divider bench, schematic
=================  ============  ========  ========  ========  ======================

The tuning curves at tt are plotted in ``doc/tuning_tt.png`` (ring bench,
schematic), which ``doc/make_plots.py`` generates from the run of
``make test``. The shaded span is the usable control range.

.. image:: tuning_tt.png

The gain per band exceeds the plan's 1.5 to 3 GHz/V, because the ring's
frequency moves by 0.65 to 1.72 times over the corners and eight bands must
cover that spread. The divider's sweep stops at 2.5 times the ring's top
frequency, so its margin is a lower bound.

6.2 Loop dynamics (model)
-------------------------

The model bench runs the ring, OTA and pump benches at the corner, fits each
band with a tanh, takes epsilon from the OTA gain and the pump's output
resistance, and chooses band and trim as the logic does.

=================  ============  =============  ==============  =============
Row                Limit         tt             ss              ff
=================  ============  =============  ==============  =============
bandwidth          5 to 12 MHz   7.93 to 9.43   9.11 to 10.01   7.33 to 7.80
peaking            <= 1.5 dB     0.90 to 1.04   0.65 to 0.70    1.53 to 1.62
floquet_trimmed    <= 0.98       0.9640-0.9661  0.9778-0.9781   0.9255-0.9311
floquet_range      < 0.9999      0.9698-0.9703  0.9796-0.9797   0.9497-0.9504
lock_time          <= 3 us       1.124          1.124           1.124
Trim code          (1 to 63)     5 to 6         5 to 6          6
epsilon            (< 1e4 rad/s) 22             100             17
=================  ============  =============  ==============  =============

Peaking at ff misses by up to 0.12 dB with the first-cut filter. The
oscillator gain at the lock point (4.8 to 7.3 GHz/V, steeper than planned)
leaves a trim code of 5 or 6, so one code step moves the loop gain by up to
20%.

6.3 Whole loop on transistors
-----------------------------

The loop bench runs the whole loop on transistors at 4.0 GHz (band 2, trim 5,
vctrl preset to 0.3842 V at tt), opens it for 12 ns from power-up, moves the
reference 50 ps ahead of the next divider edge and closes it for 34
reference cycles. The loop does not lock within the run yet: it closes on a
frequency error left by the open-loop start (design notes 3.7), so its
figures are not given here. The slow and fast corners give no figure yet,
for the reasons in ``signoff/pending``.

6.4 Block rows of the project
-----------------------------

=======================  ==============  ======  ======  =========  ==============
Row                      Limit           tt      ss      ff         Run
=======================  ==============  ======  ======  =========  ==============
pump_mismatch            <= 2 %          0.90    1.03    0.97       pump bench
pump_output_resistance   >= 100 kOhm     756     283     904        pump bench
pfd_reset_pulse          >= 30 ps        39.2    52.3    31.3       pfd bench
pfd_enable               0 pulses        0       0       0          pfd bench
bias_startup             1               1       1       1          bias bench
ring_startup             0 failures      0       0       0          ring bench
divider_counts           0 errors        0       0       0          divider bench
divider_self_start       0 failures      0       0       0          divider bench
ota_gain                 >= 35 dB        65.9    59.8    68.9       ota bench
ota_gain_range           >= 35 dB        62.4    55.9    65.7       ota bench
ota_gain_range_high      >= 35 dB        60.6    53.1    64.7       ota bench
preset_hold              <= 1 mV         0.080   0.120   no run     hold bench
=======================  ==============  ======  ======  =========  ==============

Every figure of this table is from the schematic. The hold bench stops at ff
with a time step too small at the reference pin.

6.5 Doubled wire loads
----------------------

The datasheet does not yet give every row with wire_scale = 2. One bench was
run that way: the divider bench at ss (``signoff sim --at wire_scale=2``,
schematic) kept its counts and a margin of 150% or more, with the ring's top
frequency at 5.09 GHz against 5.15 GHz. ``make wire2`` runs the ring,
divider, spine and model benches so at tt.


7. Blocks
=========

The device counts below set the CPU time of the whole loop deck.

================  =======  ====================================================
Cell              Devices  Content
================  =======  ====================================================
kbs_bias          17       beta multiplier with start-up, 10 uA unit
kbs_pfd           66       tri-state PFD, static flip-flops, delayed reset
kbs_cp            86       cascoded steering pump, six binary legs, dump follower
kbs_lf            23       two-stage OTA, R1 C1, R3 C3, reference divider
kbs_ring_stage    15       pseudo-differential stage, latch, footer, 3 bands
kbs_phase_buf     2        inverter of 6 n and 6 p fins
kbs_div2          13       TSPC divide-by-2
kbs_div789        73       twisted-ring counter dividing by 7, 8 or 9
kbs_rep           4        32/96-fin repeater for one segment
kbs_tap           4        16/24-fin lane tap
kbs_ring          92       four stages and sixteen phase buffers
kbs_spine         256      32 repeaters and 32 taps with 64 wire capacitors
================  =======  ====================================================
