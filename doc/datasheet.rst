=======================
kobringspine datasheet
=======================

1. Description
==============

kobringspine is the receive clock of a four-lane, 8 Gb/s-per-lane
serial-link macro on ASAP7 low-threshold FinFETs. A charge-pump ring PLL
locks to a 250 MHz reference at 3.5, 4.0 or 4.5 GHz and gives eight phases,
45 degrees apart. An inverter-repeater spine carries them from the middle of
the macro to the phase interpolators of four half-rate lanes, where each
lane tap drives its interpolator input rail to rail.
Every figure in this datasheet comes from a schematic simulation, from the
loop model or, for the calibration logic's timing, from its routed layout
with the stock flow's extracted parasitics, as each table says. No
transistor layout is drawn, so no analog figure comes from an extracted
layout.

2. Ports
========

The top cell kbs_top has the ports below. The codes and enables are driven by
the calibration logic (section 8), and are held by sources in the transistor
benches.

=====================  =========  ===========================================
Port                   Direction  Function
=====================  =========  ===========================================
vdd, vss               supply     0.7 V within 5%
ref                    input      250 MHz reference
bias_en                input      bias enable
lf_en                  input      filter OTA enable
pfd_en, cp_en          input      PFD and pump enables, high with the loop
                                  closed and while the pump gain is measured
ref_en, fb_en          input      PFD input enables, one held low to force
                                  the pump up (fb_en) or down (ref_en)
preset, vsel           input      C1 short, and vref (low) or vhigh (high)
                                  as the filter's reference
b0, b1, b2             input      band code, 0 fastest, 7 slowest
trim0 .. trim5         input      pump current, code times the pump unit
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
used for range and overlap in the ring bench. The logic's band choice counts
it as 17/6 table steps either side of vref, which is that range at the
nominal supply and 60 mV step (section 8.1).

5. Loop
=======

The loop is type II and third order. The pump sinks current from the OTA's
virtual ground on up, the inverting integrator raises vctrl, and the ring's
frequency rises with vctrl. The filter values are held in kbs_lf and are
listed in the next table.

=====================  ===============================================
Quantity               Value
=====================  ===============================================
R1, C1                 4.7 kOhm, 30 pF
R3, C3                 1.5 kOhm, 1.5 pF
Virtual ground         200 fF to vss, 100 fF across R1
Trim aim               (Iup + Idn)/2 R1 Kvco / N at the lock voltage
                       of 39.06 MHz, T = 160 (section 8.1)
Pump unit              (vdd - vref) / 35 kOhm, 1.00 uA at tt, 0.79 uA
                       at ss, 1.31 uA at ff
=====================  ===============================================

The capacitor on the virtual ground takes the charge of a pump pulse, which
the OTA can't follow, and keeps the node within 7 mV of its value. The
capacitor across R1 keeps the OTA's own loop flat with it.

6. Results
==========

The rows of the specification are given below at each corner, with the run
that made each figure and its source. Model rows give the range over N = 14,
16 and 18. Rows that are not met or not built are also listed in
``signoff/pending``.

6.1 Oscillator and divider
--------------------------

The ring bench sweeps every band over the control grid from 0.10 V to
vdd - 0.10 V. Range and overlap are taken over the usable range, and the
gain per band is each band's slope averaged over it. The figures below are
from the clean-clone CI run of commit 4feae5a (schematic). The ring power is
that of the ring and its phase and divider buffers at the grid point nearest
4.0 GHz (4.01, 4.01 and 3.99 GHz).

=================  ============  ==========  ==========  ==========  ======================
Row                Limit         tt          ss          ff          Run, source
=================  ============  ==========  ==========  ==========  ======================
range_low          <= 3.5 GHz    1.644       0.982       2.758       ring bench, schematic
range_high         >= 4.5 GHz    8.174       6.298       10.060      ring bench, schematic
band_overlap       >= 20 %       80.4        49.5        105.1       ring bench, schematic
Gain per band      (GHz/V)       2.55-8.86   1.83-7.91   3.28-8.42   ring bench, schematic
Ring power         (3.5 mW)      3.46        2.15        5.56        ring bench, schematic
divider_margin     >= 15 %       >= 150      >= 150      >= 150      divider bench, schematic
=================  ============  ==========  ==========  ==========  ======================

The tuning curves at tt are plotted in ``doc/tuning_tt.png`` (ring bench,
schematic), which ``doc/make_plots.py`` generates from the run of
``make test``. The dashed curves come from a run of the ring bench alone at
tt with every wire load doubled (``signoff sim --at wire_scale=2``) on the
present ring stage. The shaded span is the usable control range.

.. image:: tuning_tt.png

The gain per band is well above the plan's 1.5 to 3 GHz/V. Eight bands
must cover the ring's spread over the corners, and the ring stage was made
faster so that band 0 at ss reaches 4.87 GHz at vhigh with the ring supply
100 mV below vdd, as the regulator will require (design notes, section
4.8). That change raised the gain per band at tt from 2.2 to 5.2 GHz/V on
the earlier ring stage to 2.55 to 8.86 GHz/V. The divider's sweep stops at
2.5 times the ring's top frequency, so its margin is a lower bound.

6.2 Loop dynamics (model)
-------------------------

The model bench runs the ring, OTA and pump benches at the corner, fits each
band with a tanh, takes epsilon from the OTA gain and the pump's output
resistance, and takes band and trim from the RTL of the logic, run around a
behavioural PLL with the corner's fitted parameters and the pump bench's
leg currents (section 8). Its figures over N = 14, 16 and 18 are given
below, from the bench ``model`` in the clean-clone CI run of commit 18468ea
(model, fitted to the schematic's block benches).

==================  ==============  ===============  ===============  ===============
Row                 Limit           tt               ss               ff
==================  ==============  ===============  ===============  ===============
bandwidth           5 to 12 MHz     8.34 to 9.90     9.15 to 9.36     9.88 to 11.04
peaking             <= 1.5 dB       0.87 to 1.00     0.69 to 0.70     1.14 to 1.25
floquet_trimmed     <= 0.98         0.9647-0.9665    0.9778-0.9779    0.9363-0.9416
floquet_range       < 0.9999        0.9700-0.9704    0.9796           0.9524-0.9530
lock_time           <= 3 us         1.334            1.334            1.334
Trim code           (1 to 63)       17 to 18         15 to 18         20 to 22
Sampled bandwidth   (MHz)           8.49 to 10.14    9.28 to 9.51     10.18 to 11.45
Sampled peaking     (dB)            0.84 to 0.97     0.67 to 0.68     1.08 to 1.19
epsilon             (< 1e4 rad/s)   6.3              17.0             6.8
==================  ==============  ===============  ===============  ===============

These rows hold with band and trim calibrated at the same corner (section
8.1).

lock_time is the time from the write of N = 18 to lock in the RTL
(Verilator) around the behavioural PLL with the corner's fits. The model's
own rule for the codes counts the forced windows without rounding and with
every burst alike, so it differs from the logic by a code or two, where the
logic's counts round, and in this run by one code at tt (N = 14 and 16)
and ss (N = 16), and by two at ss (N = 18) and ff (N = 16 and 18). The rows bandwidth and peaking are the
continuous-time figures of the closed loop. The sampled figures beside them come from the loop linearised
over one reference period, whose poles are the Floquet multipliers, and
that bandwidth lies 1 to 4% above the continuous one. The lowest bandwidth,
8.34 MHz, is that of N = 18 at tt, where the logic chose band 1 and trim 18.
The trimmed Floquet multiplier at ss, 0.9779 against 0.98, lies near the
floor that exp(-T / (R1 C1)) sets at that corner (0.9805), which no aim of
the trim moves.

6.3 Loop on transistors
-----------------------

The loop bench runs the PLL on transistors at 4.0 GHz, with each phase
buffer loaded by its two first spine repeaters and their first segments.
Every node starts from an ``.ic``: the slow nodes from an operating point of
bias, pump and filter computed in the same bench run, the ring from its
common-mode state. The loop runs open for 8 ns, and the preset is first
refined by one such open run at the preset that the tanh fit predicts. The
reference is then placed 50 ps ahead of the next divider edge, the PFD and
pump are enabled, and the loop runs 10 reference cycles to settle and 16
measured cycles. The model runs the same step from the frequency error and
the first edge's error measured at the close. The figures below are from the
schematic (the bench ``loop`` in the clean-clone CI run of commit 18468ea,
2 ps maximum step at every corner). The static offset is the mean phase
error over the 16 measured cycles, and the model's is taken in the same way
from its own run.

=======================  ============  =======  =======  =======
Figure                   Limit         tt       ss       ff
=======================  ============  =======  =======  =======
Band, trim (logic)       (code)        2, 17    1, 18    5, 22
Free-running error       (< 0.1 %)     -0.0048  -0.0052  0.0328
phase_error_ps           <= 10 ps      2.45     3.23     5.09
count_error              0             0        0        0
correction_sign          1             1        1        1
step_mismatch_pct        <= 20 %       5.93     3.47     7.76
spur_dbc                 <= -30 dBc    -65.2    -76.4    -51.0
Static offset            (ps)          0.58     0.79     -4.15
Static offset, model     (ps)          -2.38    -0.94    -8.03
power_mw                 <= 18 mW      6.50
CPU time                 (s)           739      492      544
=======================  ============  =======  =======  =======

The bench takes band and trim for N = 16 from the logic's run at the corner
(the RTL in Verilator around the behavioural PLL with the corner's fits, as
in section 6.2), prints them with ``codes_from_logic = 1``, and prints a
note where the model's own rule would differ. The spur row is judged at ss,
and the bench prints it at every corner. Power comes from five reference
cycles of the whole IP with spine and lane taps (lane loads on their own
supply), started in lock beside the settling run, and the CPU time at tt
includes that run.

The settling run at tt is plotted in ``doc/lock_tt.png`` (loop bench,
schematic, and the model from the state at the close), which
``doc/make_plots.py`` makes from the run's output.

``make lock-full`` runs the same start and settling with the whole IP on
transistors, the spine, the lane taps and the lane loads included, outside
CI, with the band and trim that the logic gives at each corner. Its results
are given below (``signoff sim`` of the bench ``lockfull`` on a clean clone
of commit b7ea203, schematic, with CPU time of the run that did the three
corners one after another). That run was made on the earlier ring stage
(the 120-fin latch pmos and 12/24/48 fF band capacitors), whose codes are
those of the first row, and it was not run again on the present one.

=======================  ============  =======  =======  =======
Figure                   Limit         tt       ss       ff
=======================  ============  =======  =======  =======
Band, trim (logic)       (code)        2, 26    0, 24    5, 29
Maximum step             (ps)          2        2        1
Free-running error       (< 0.1 %)     -0.0004  0.0164   0.0228
phase_error_ps           <= 10 ps      1.70     4.98     5.98
count_error              0             0        0        0
correction_sign          1             1        1        1
step_mismatch_pct        <= 20 %       3.62     2.91     4.77
spur_dbc                 <= -30 dBc    -62.9    -65.2    -52.1
Static offset            (ps)          -1.28    -4.50    -5.23
power_mw                 <= 18 mW      6.68     4.87     9.28
CPU time                 (s)           976      878      1621
=======================  ============  =======  =======  =======

Runs of the tt and ss corners alone, each on its own clean clone beside
the first, gave the same figures. On that ring stage the whole IP locked at
every corner, with phase errors within 1.5 ps of those of the settling run
on the same ring stage (1.74, 4.88 and 4.57 ps in the clean-clone CI run of
commit f26ae57). The settling run loads each phase buffer with its first
spine stages only, and the difference at ff (1.41 ps) was not traced
further. At ff the whole IP ran at a 1 ps maximum step, since at 2 ps the
kit model's NaN inside fast edges stopped its first run (design notes,
section 3.14).

.. image:: lock_tt.png

6.4 Block rows of the project
-----------------------------

The project's own block rows are given below. Every figure is from the
schematic, in the clean-clone CI run of commit 18468ea, on the bias, pump,
filter and detector of section 6.12.

=======================  ==============  ======  ======  =========  ==============
Row                      Limit           tt      ss      ff         Run
=======================  ==============  ======  ======  =========  ==============
pump_mismatch            <= 2 %          0.11    0.53    0.06       pump bench
pump_output_resistance   >= 100 kOhm     1379    841     1184       pump bench
detector_offset          <= 5 ps         2.46    2.35    2.80       detector bench
pfd_reset_pulse          >= 30 ps        39.8    53.4    31.7       pfd bench
pfd_enable               0 pulses        0       0       0          pfd bench
pfd_force                0 failures      0       0       0          pfd bench
bias_startup             1               1       1       1          bias bench
ring_startup             0 failures      0       0       0          ring bench
divider_counts           0 errors        0       0       0          divider bench
divider_self_start       0 failures      0       0       0          divider bench
ota_gain                 >= 35 dB        71.7    65.8    74.3       ota bench
ota_gain_range           >= 35 dB        67.2    60.4    70.3       ota bench
ota_gain_range_high      >= 35 dB        66.6    59.5    70.1       ota bench
preset_hold              <= 1 mV         0.021   0.182   0.108      hold bench
Preset switch            (< 2% of R1)    67.7    98.2    45.9       ota bench, ohm
=======================  ==============  ======  ======  =========  ==============

The detector bench drives detector, pump (code 26) and filter with a
reference and an fb whose spacing moves by 4 ps a cycle from -14 to +34 ps,
and fits the charge per cycle against the error. Its gain was 26.7, 21.3 and
34.6 uA at tt, ss and ff, against pump currents at code 26 of 26.0, 20.7 and
34.1 uA from the pump bench.

6.5 Phase spacing and lane taps
-------------------------------

Each lane tap is two inverters that drive one interpolator input rail to
rail. The chain bench runs the ring at its 4.0 GHz control voltage with the
phase buffers, the whole spine, the taps and the lane loads, no offsets,
and measures every phase at lanes 0 and 3. Its figures are given below
(bench ``chain`` in the clean-clone CI run of commit 4feae5a, schematic, a
2 ps step at tt and ss and 1 ps at ff). The slope is taken through 40 to
60% of the supply. The tap's edge is shorter than the time step, so the
slope is a lower bound (295 mV/ps at tt with a 0.5 ps step, a run made on
the earlier ring stage and not repeated on the present one).

==============================  ============  ========  ========  ========
Figure                          Limit         tt        ss        ff
==============================  ============  ========  ========  ========
tap_slope (mV/ps)               >= 20         172.0     143.9     304.5
tap_duty_low (%)                >= 47         48.93     49.12     48.61
tap_duty_high (%)               <= 53         49.00     49.21     48.66
Low and high level (V)                        -0.03,    -0.03,    -0.05,
                                              0.73      0.71      0.80
Mean level - vdd/2 (mV)                       -7.4      -5.7      -10.2
Ring node duty (%)                            53.6      53.3      53.9
Phase buffer duty (%)                         48.2      48.4      48.0
Ring to far tap delay (ps)                    44.7      57.8      36.5
Spine and taps (mW)                           2.67      2.33      3.16
==============================  ============  ========  ========  ========

The ring's rising edge is its slow one, so its nodes sit high for 53 to 54%
of a cycle. The phase buffer has 7 p and 5 n fins, the input load of the
first 6 and 6, which raises its threshold on that edge. The spine and taps
then raise the duty cycle by 0.6 to 0.8 points.

The mismatch bench puts one 20 mV sigma threshold offset on every
transistor instance of the ring, the spine and the lane loads (30 fixed
seeds at tt), sets vctrl so that the ring runs at 4.0 GHz in each seed, and
measures every adjacent spacing at the interpolator inputs of lanes 0 and 3
on rising and falling edges. The row misses by almost four times. Its
figures are given below (mismatch bench in the clean-clone CI run of commit
4feae5a, schematic, tt, 30 seeds). The shares are sigma per pair where each
arises.

=============================  ===========
Figure                         tt
=============================  ===========
phase_spacing (<= 4 ps)        15.134
Worst of a seed (ps)           6.07-15.13
Sigma per pair (ps)            4.70
Ring core (ps)                 4.01
Phase buffers (ps)             1.60
Spine and taps (ps)            1.57
=============================  ===========

The same run also measures the duty cycle at half supply on every phase at
the interpolator inputs of lanes 0 and 3, 480 values in all, and its sigma
along the chain. The duty rows of the table above are judged on the
offset-free run of the chain bench. Under mismatch the duty cycle spreads
well outside 47 to 53%, as the next table shows, and rows on the duty under
mismatch will come with the phase and duty trim.

=====================================  ===========
Duty cycle under mismatch              tt
=====================================  ===========
Lowest (%)                             39.13
Highest (%)                            57.81
Sigma (points)                         2.95
Values outside 47 to 53%               149 of 480
Sigma at the ring nodes (points)       2.69
Sigma at the phase buffers (points)    2.82
Sigma at the first repeaters (points)  2.92
=====================================  ===========

Three design attempts are recorded (design notes, section 5.6). Fanout-4
phase buffers and repeater inputs gave 13.84 ps. Resistor averaging rings at
the lane taps gave 12.75 ps, but only as timed at the tap node, with the
interpolator input left at 2 to 4 mV/ps so that its own offset cost more
than the rings gained. They are removed. An eight-stage multipath ring cut
the ring core's share from 4.04 to 1.17 ps (9.26 ps), but its tuning
settles over about 1 ns and the loop at tt did not settle in its run, so it
is not in the design. The sensitivity bench (``make sensitivity``) gives
the floor. Its run was made on the earlier ring stage (the 120-fin latch
pmos and 12/24/48 fF band capacitors) and was not run again on the present
one. There a ring stage kept 3.94 ps on its 10.4 mV/ps rising input, and
the phase buffer and spine stages alone carry 1.7 to 2.4 ps of sigma per
pair at the steepest edges they reach, a worst of 480 near 5.5 to 7.5 ps
before any share of the ring. The row is therefore out of reach of a ring,
buffer, two-repeater and tap chain under one 20 mV offset on every
instance, whatever its size, and is printed as unmet with its figure.

As a study, and never as the row, ``make finscaled`` scales each offset by
one over the square root of the device's fin count from 20 mV at one fin.
It gives 2.78 ps for the worst pair (0.97 to 2.78 ps a seed), 0.76 ps of
sigma per pair, and 0.33, 0.54 and 0.33 ps for the ring, the buffers and
the spine with taps (``signoff sim`` of the bench ``finscaled`` at tt on
the design of commit f26ae57, schematic, 30 seeds, 329 CPU s). That study
was made on the earlier ring stage and was not run again on the present
one. With the earlier taps and averaging rings, timed at the tap node, it
gave 2.10 ps.

6.6 Doubled wire loads
----------------------

``make wire2`` runs every bench at each corner with every wire load doubled
(``signoff sim --at wire_scale=2``, schematic), and
``doc/make_wire_table.py`` sets its rows beside those of the CI run at
wire_scale = 1. The margin is the distance to the nearer limit in the row's
unit, positive when met, and the move is the second margin less the first.
The logic's and the flow's rows carry no wire load and are left out.
Both runs of the table and every figure of this section were made on the
earlier ring stage (the 120-fin latch pmos and 12/24/48 fF band capacitors)
and were not run again on the present one, except the ring bench at tt. On
the present ring stage that bench gave 1.644 to 8.174 GHz and 80.4% of
overlap with the estimated wire loads (clean-clone CI run of commit
4feae5a) and 1.639 to 8.072 GHz and 76.1% with them doubled (``signoff sim
--at wire_scale=2`` of the bench ``ring`` alone, schematic).

Every row that is met with the estimated wire loads is also met with them
doubled. The largest moves are the power at tt (6.68 to 8.00 mW), the phase
error of the loop at tt and ss (1.74 to 2.97 ps and 4.88 to 6.04 ps), the
slope at the far taps (143.5 to 125.1 mV/ps at ss), the top of the range at
ss (4.92 to 4.86 GHz) and the PFD's reset pulse, which grows by 5 to 11 ps.
The taps' duty cycle moves by less than half a point. phase_spacing misses
at both loads (14.86 and 15.32 ps at tt). With doubled wire the mismatch
bench also ran at ss and ff, outside the row's corner, with every seed
finished: 18.59 ps at ss and 13.72 ps at ff (30 seeds each). The runs that
``make wire2`` lists as failed are those of rows that a corner does not
measure (power and jitter away from their corners, and jitter at tt, which
was not built at the time) and phase_spacing, which misses. The model bench
at tt was run again with doubled wire once the jitter estimate was built
(2.09 to 2.08 ps), and its run replaced the first. The wire-1 figures are
those of the clean-clone CI run of commit 73d1158, and the wire-2 figures
those of ``make wire2`` on the same design (7131 CPU s).

.. include:: wire_table.rst

6.7 Crossings
-------------

The block benches were run once more at the crossings of the ranges that CI
does not run, from ``make crossings`` (studies/crossings.toml, schematic). The
table gives the figure of each row there. Columns are ss at 0.665 V and
-20 C, ff at 0.665 V and 105 C, ss at 0.665 V and 105 C with passives 20%
low, and ff at 0.735 V and -20 C with passives 20% high.

=====================  ===========  =========  =========  =========  =========
Row                    Limit        ss, -20 C  ff, 105 C  ss, fast   ff, slow
                                                          passives   passives
=====================  ===========  =========  =========  =========  =========
range_low (GHz)        <= 3.5       1.004      2.228      1.315      2.104
range_high (GHz)       >= 4.5       7.015      8.147      6.300      10.053
band_overlap (%)       >= 20        104.4      98.6       108.4      46.2
ring_startup           0            0          0          0          0
divider_margin (%)     >= 15        >= 150     >= 150     >= 150     >= 150
divider_counts         0            0          0          0          0
pfd_reset_pulse (ps)   >= 30        46.04      39.47      52.47      31.36
pump_mismatch (%)      <= 2         0.135      0.941      1.132      0.373
pump_rout (kOhm)       >= 100       2875       753        363        1905
ota_gain (dB)          >= 35        68.67      58.82      57.26      70.09
preset_hold (mV)       <= 1         0.094      0.124      0.229      0.035
detector_offset (ps)   <= 5         1.64       2.59       2.46       2.55
bias_startup           1            1          1          1          1
tap_slope (mV/ps)      >= 20        161.2      232.1      143.5      304.7
tap_duty_low (%)       >= 47        49.20      48.82      49.12      48.74
tap_duty_high (%)      <= 53        49.34      48.85      49.21      48.77
=====================  ===========  =========  =========  =========  =========

The first whole run met every row except where a bench could not run. The
pump bench found no operating point at the two cold crossings and the OTA
bench passed the 30-minute limit at ff, 105 C. Both benches were mended
(design notes, sections 4.4 and 4.6) and run again alone at the four
crossings, and the pump and OTA figures above come from those runs. The
other rows are from the whole run. After the lane taps and phase buffers
changed, the ring, spine and chain benches were run again at the four
crossings (``make crossings`` with ``BLOCKS="ring spine chain"``). After
the ring stage was made faster for the regulated supply (design notes,
section 4.8), the ring and chain benches were run once more at the four
crossings (``signoff sim studies/crossings.toml``, one run a bench and
crossing), and the ring and tap rows above come from those runs. Every row
was met. The spine bench has no row and ran at every crossing.

The model bench was run at every crossing of supply and temperature with
tt, ss and ff transistors, passives moving with the process, by ``make
model-crossings`` on commit 0a877db (model fitted to the schematic's block
benches, band and trim from the RTL around the behavioural PLL). Each cell
gives the worst of N = 14, 16 and 18, and the limits are those of section
6.2. The crossings ss at 0.665 V and -20 C and ff at 0.735 V and 105 C are
also rows of the sign-off run (crossing_*_ss_cold, crossing_*_ff_hot), where
the measurement about vref had left the bandwidth window (3.56 and 13.3 MHz,
design notes, section 11.1).

======================  ==============  =======  ========  ========  =======  ========
Crossing                Bandwidth       Peaking  Floquet   Floquet   Lock     Trim
                        (MHz)           (dB)     trimmed   range     (us)     codes
======================  ==============  =======  ========  ========  =======  ========
tt, 0.665 V, -20 C      8.86 to 9.02    0.95     0.9656    0.9702    1.334    12 to 16
tt, 0.665 V, 105 C      9.19 to 9.60    0.92     0.9663    0.9703    1.206    18 to 21
tt, 0.735 V, -20 C      8.83 to 9.54    0.95     0.9662    0.9703    1.334    16 to 18
tt, 0.735 V, 105 C      9.45 to 9.87    0.90     0.9665    0.9704    1.334    23 to 32
ss, 0.665 V, -20 C      7.13 to 9.32    0.85     0.9779    0.9796    1.334    11 to 17
ss, 0.735 V, -20 C      8.65 to 9.78    0.73     0.9781    0.9797    1.334    15 to 20
ss, 0.735 V, 105 C      8.40 to 9.05    0.74     0.9778    0.9796    1.206    17 to 21
ff, 0.665 V, -20 C      9.75 to 10.52   1.27     0.9397    0.9528    1.334    15
ff, 0.665 V, 105 C      9.62 to 9.80    1.28     0.9358    0.9523    1.334    22
ff, 0.735 V, 105 C      9.04 to 10.90   1.35     0.9412    0.9530    1.334    26 to 33
======================  ==============  =======  ========  ========  =======  ========

Every loop row is met at every crossing. The run took 78 to 113 CPU
seconds a crossing.

6.8 Supply pushing
------------------

The supply reaches the oscillator by two paths: directly through the ring's
unstarved pull-ups, and through vref, a divider of vdd that vctrl follows
through the OTA. ``make pushing`` (bench ``pushing``, outside CI) measures
both at every corner. The ring runs in the band and at the control voltage
of 4.0 GHz, vctrl held by a source, with its supply stepped by 5 mV either
side. The filter (kbs_bias, kbs_cp and kbs_lf, vctrl loaded by the ring's
footers) is held at its locked operating point with the pump enabled and
idle, and an .ac gives vctrl over vdd. A 1 GOhm resistor and a current
source across C1 set that operating point. Its corner lies near 5 Hz, and
a tenfold stiffer resistor moved no figure by more than 0.005%. No row is
set on these figures. They size the regulated ring supply that follows the
specification. The table gives the figures of ``signoff sim`` of the bench
``pushing`` at each corner, outside CI (schematic, and the ripple jitter
from the model with the schematic's pushing). That run was made on the
earlier ring stage (the 120-fin latch pmos and 12/24/48 fF band capacitors),
whose codes are those of the first row, and it was not run again on the
present one.

==========================================  ======  ======  ======
Figure                                      tt      ss      ff
==========================================  ======  ======  ======
Band, trim at N = 16 (logic)                2, 26   0, 24   5, 29
Direct pushing (MHz/mV)                     7.72    7.75    8.62
Direct pushing, (df/f)/(dV/V)               1.35    1.29    1.58
vctrl/vdd at 100 kHz                        0.504   0.504   0.504
vctrl/vdd at 1 MHz                          0.502   0.499   0.503
vctrl/vdd at 10 MHz                         0.369   0.285   0.439
vctrl/vdd at 30 MHz                         0.146   0.071   0.246
vctrl/vdd at 100 MHz                        0.030   0.089   0.035
Both paths at 100 kHz, open loop (MHz/mV)   11.09   11.17   11.23
Ripple of 1 mV peak at 1 MHz (ps rms)       26.7    35.5    22.3
Ripple of 1 mV peak at 10 MHz (ps rms)      24.1    23.5    27.7
==========================================  ======  ======  ======

The ripple jitter is the output phase of the closed loop,
E(s) 2 pi (K_direct + K_vco G(s)) V / s, with E = 1 - H the loop's error
transfer at the corner's trimmed parameters, G the measured vctrl over vdd
and K_vco the local slope of the band's fit at the lock voltage. With
preset high, as during a confirm, vctrl over vdd is within 0.003 of the
locked figures at every frequency, so an open loop moves by about 11 MHz a
millivolt of supply. The direct path is the larger share (7.72 of
11.09 MHz/mV at tt). A millivolt of ripple near the loop bandwidth costs
about five times the jitter limit, so the ring needs a regulated supply and
a filter reference that does not follow vdd.

6.9 Random jitter
-----------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the integrated random jitter is an estimate from simulated
sensitivities and device noise, made by the jitter bench at tt (model,
with the schematic's devices). That bench runs the ring, OTA and pump
benches for the corner's fits and the logic's codes at N = 16, and prints
a note at the other corners, where no row reads it. The ring's impulse
sensitivity comes from 60 kicks of 0.5 fC in one transient, on a ring
output, on a stage's tail node and on a band switch node, each kick once
positive and once negative (0.4 ps step). Half the difference of the two
runs' crossing times is taken, so the second-order part of the kick
cancels. The bench ``kicksize`` showed that 0.25 fC moves the output node's
sensitivity by 1.2% rms, and that a kick on another stage gives the same
sensitivity shifted by its phase, to 0.9% rms. That bench was run on the
earlier ring stage and was not run again on the present one. Each of the
15 devices of a stage is then held at 32 bias points of the cycle in a
.noise deck (default sparse solver), which gives the cyclostationary noise
that the effective sensitivity weights. The footer and vctrl enter as
frequency modulation at the local Kvco of 9.76 GHz/V at the lock point
(0.347 V), which the model bench prints from the same fits. R1, R3, the
vref divider, the OTA (from .noise on kbs_lf at its operating point), the
pump (its on-state noise folded through the 40 ps pulse window) and the
bias reach the output through the model's transfer functions at the
logic's band 2 and trim 17. The divider and PFD are a kT/C estimate of
their edges (271 fs an edge), not a measured figure, and the reference is
taken as noiseless. The jitter of each source from 100 kHz to 125 MHz at
4.0 GHz is given below (bench ``jitter`` at tt, in the clean-clone CI run
of commit 18468ea).

=========================  ==========
Source                     ps rms
=========================  ==========
Ring, thermal              1.28
Ring, flicker              0.27
R1                         1.55
vref divider               1.50
R3                         0.87
OTA                        0.93
Pump                       0.28
Bias                       0.03
Divider and PFD            0.09
jitter (<= 5 ps)           2.84
=========================  ==========

The row and its stretch goal of 4 ps are met. The plan's budget was 0.6 ps
for the ring's thermal noise, 0.8 ps for its flicker, 1.5 ps for R1 and the
vref divider, 0.7 ps for R3, the OTA, the pump and the bias, and 2.0 ps in
all. The ring's thermal share is twice its budget. R1 and the vref divider
together give 2.16 ps, and R3, the OTA, the pump and the bias 1.30 ps,
because every source at vctrl reaches the output through the local Kvco,
which is 9.76 GHz/V against the planned 2 to 3 GHz/V (design review RV7).
The faster ring stage raised the gain per band at tt from 2.2 to 5.2 GHz/V
to 2.55 to 8.86 GHz/V (section 6.1), and the local Kvco from 6.69 GHz/V,
so the resistor noise at the output grew and the estimate rose from
2.09 ps (model bench in the clean-clone CI run of commit 73d1158, on the
earlier ring stage) to 2.76 ps (commit 4feae5a). The trim's aim of the
pump-gain measurement with preset high lowered the bandwidth at N = 16
from 10.6 to 8.8 MHz and the estimate rose to 3.04 ps (commit a127f71).
The trim from lock sets 9.9 MHz there, so the ring's own noise is
suppressed over more of the band again and the estimate is 2.84 ps. The filter's sources together give
15.8 nV per root hertz at vctrl at 1 MHz. The free-running ring gives
-85.4 dBc/Hz at 1 MHz and -106.2 dBc/Hz at 10 MHz. The phase noise of
each source in closed loop is plotted in ``doc/phase_noise_tt.png``, made
by ``doc/make_noise_plot.py`` from the bench's spectra. The estimate took
321 CPU s of the bench's 415 CPU s at tt in that run, the rest being the
block benches for the fits and the logic's run.

.. image:: phase_noise_tt.png

6.10 Power by block
-------------------

Each block bench measures its own supply, at the corner's supply and
temperature, with the block at its working point. The whole-IP figure is
the row power (bench ``loop`` at tt, the settling run's five locked
reference cycles of the whole IP with spine and lane taps). The figures
below are from the schematic, in the clean-clone CI run of commit 4feae5a.

==================================  ======  ======  ======  ===================================
Block (mW)                          tt      ss      ff      Bench, working point
==================================  ======  ======  ======  ===================================
Ring with phase and divider         3.456   2.153   5.558   ``ring``, grid point nearest
buffers (kbs_ring)                                          4.0 GHz (band 1, 0 and 7 at 4.01,
                                                            4.01 and 3.99 GHz)
Spine, repeaters and lane taps      2.668   2.329   3.160   ``chain``, whole chain at 4.0 GHz,
(kbs_spine)                                                 lane loads on their own supply
Filter: OTA, vref divider and       0.224   0.190   0.273   ``ota``, operating point
switches (kbs_lf)
Bias (kbs_bias)                     0.028   0.022   0.034   ``bias``, operating point
Divider (kbs_div2, kbs_div789)      0.007   0.006   0.008   ``divider``, N = 16 at 4.0 GHz
PFD (kbs_pfd)                       0.002   0.002   0.003   ``pfd``, one 250 MHz cycle
Sum of the blocks                   6.38    4.70    9.04
Whole IP, locked                    6.50                    ``loop``, row power (<= 18 mW)
==================================  ======  ======  ======  ===================================

No bench measures the pump's supply alone, and the bias bench counts the
bias cell alone. The whole IP at tt draws 0.12 mW (1.8%) more than the sum
of its blocks. That remainder holds the pump with its mirror legs and the
reference input, and the ring in lock runs in band 2 rather than in the
ring bench's band 1. It is not split further. The ring and its buffers take
53% of the whole at tt, the spine and taps 41%.

6.11 Regulated ring supply
--------------------------

kbs_ldo is the regulator that the ring, its phase buffers and the divider
buffer will run on. It is built and measured on its own bench with the ring
in band 0 as its load. The IP does not run on it yet, so no row of sections
6.1 to 6.10 includes it.

A pmos pass device of 8000 fins at 42 nm feeds vring, which carries 1.1 nF
of decoupling. vring follows vref, which is vdd less the drop across an
8.6 kOhm tap, set by drop<2:0> at about 25 mV a code, and low-passed by
10 MOhm and 20 pF (a corner near 0.8 kHz). The error amplifier has two
stages. The first is an nmos pair of 400 fins at 84 nm with equal 1.2 kOhm
loads to vdd, so supply ripple is common mode to it. The second has a
mirror at the pass device's current density with 3.4 kOhm between its
drains, so the pass gate follows vdd. The tails take their bias through a
10 MOhm and 10 pF filter, because vbn carries about 0.12 of a supply ripple.
For about 2.5 us after en rises a pulse shorts both filter resistors, and
a kick pulls the pass gate down while vring lies far below vref. vlp is a
buffered copy of vref that takes a 20 kOhm divider. The dropout detector
compares vring with a threshold about 96 mV below vdd, set where the
rejection rows are met, and a replica of the pass gate flags a pass device
driven far past its saturated density. sat is high when the drop exceeds
the threshold, the pass device is not overdriven, the pulse has ended and
en is high. With en low the pass device is off and vring and vlp are
discharged.

The ports are listed below.

=====================  =========  ===========================================
Port                   Direction  Function
=====================  =========  ===========================================
vdd, vss               supply     0.7 V within 5%
en                     input      enable, low turns the pass device off
vbn                    input      10 uA bias line of kbs_bias
drop0 .. drop2         input      drop code, about 60 to 250 mV
vring                  output     ring supply
vlp                    output     filtered reference, for a 20 kOhm divider
sat                    output     high while the pass device is saturated
=====================  =========  ===========================================

The bench (``ldo``) finds the operating point of every code with a resistor
and capacitor standing in for the ring, sized from a run of the ring at the
corner, and chooses the smallest code at which sat is high. At that code
it takes the rejection at 1 MHz and the output noise from .ac and .noise
with the same stand-in, and runs the ring on transistors for start-up from
en with vlp preset and for the rejection at 10 and 100 MHz, two tones of
2 mV on vdd fitted by least squares over one 10 MHz period. The drop
(vdd - vring) and sat at each code are given below (schematic, clean-clone
CI run of commit c097887).

=====  =============  =============  =============
Code   tt             ss             ff
=====  =============  =============  =============
0      62.2 mV, 0     65.4 mV, 0     58.7 mV, 0
1      87.0 mV, 0     91.2 mV, 0     82.0 mV, 0
2      112.2 mV, 1    117.7 mV, 1    105.6 mV, 1
3      137.3 mV, 1    144.2 mV, 1    129.2 mV, 1
4      162.3 mV, 1    170.4 mV, 1    152.6 mV, 1
5      187.1 mV, 1    196.3 mV, 1    175.9 mV, 1
6      211.7 mV, 1    221.8 mV, 1    199.0 mV, 1
7      235.9 mV, 1    246.9 mV, 1    221.8 mV, 1
=====  =============  =============  =============

The detector's threshold lies between codes 1 and 2 at every corner (about
99, 104 and 94 mV), so the bench chooses code 2. The rows at that code are
given below (bench ``ldo``, schematic, same run).

========================  ==============  ========  ========  ========
Row                       Limit           tt        ss        ff
========================  ==============  ========  ========  ========
ldo_rejection_1mhz        >= 30 dB        36.4      31.9      37.9
ldo_rejection_10mhz       >= 30 dB        35.3      30.5      37.1
ldo_rejection_100mhz      >= 30 dB        33.3      39.2      31.3
ldo_noise                 <= 3 nV/rtHz    **3.21**  **4.59**  2.52
ldo_startup               <= 1 %          0.025     0.968     0.011
Settling to 1%            (ns)            11.2      20.0      8.3
ldo_quiescent             <= 0.3 mW       0.288
ldo_sat_running           1               1         1         1
ldo_band0                 >= 4.725 GHz    6.13      **4.69**  7.79
Phase margin              (deg)           71.4      83.3      56.0
========================  ==============  ========  ========  ========

The noise row misses at tt and ss. The input pair gives 1.5 nV per root
hertz each at tt, the first stage's resistors 0.95 nV each and the second
stage 1.9 nV, and under 3 nV needs about twice the pair's current, which
the quiescent budget does not allow (design notes, section 9.3). Band 0
misses at ss by 0.8%. The rejection at ss needs the 117.7 mV of code 2
(code 1, at 91.2 mV, rejects 26.4 dB at 1 MHz), and band 0 at vhigh reaches
4.87 GHz at 100 mV of drop but 4.69 GHz at 117.7 mV. Both rows stand in
``signoff/pending``. At tt band 0 at vhigh draws 3.40 mA from vring, so
the drop of 111 mV costs the ring supply 0.38 mW beside the quiescent
0.288 mW.

Two runs outside CI complete the picture (schematic, tt, code 2, each run
once on the regulator of commit 7dd6b49 with ``signoff sim``). ``make
ldo-ramp`` powers the regulator up from en with the filters empty and the
stand-in as load. The fast-charge pulse lasts 2.38 us, vring comes within
1% of its final value 1.21 us after en (vlp 1.20 us), and sat rises as the
pulse ends. At 8 us vring still lies 2.2 mV above its operating point,
which the 0.2 ms reference filter holds. ``make ldo-spread`` runs 30 seeds
with one 20 mV threshold offset on every transistor of kbs_ldo and kbs_bias
(delvtrand). Only 20 seeds chose a code. Five found no code with sat high,
five had no operating point at some code, and in several vring collapsed,
one of them (seed 202, vbn 0.274 V against 0.372 V, vring 0.148 V) with sat
high. The drop at code 2 spread by 147 mV of sigma about a mean of 191 mV.
The regulator is therefore not yet robust to offsets, and the item stands
in ``signoff/pending``.

6.12 Loop under offsets
-----------------------

The specification's mismatch is one 20 mV threshold offset on every
transistor, whatever its size (delvtrand, normal with a sigma of 20 mV).
Two seed runs at tt stand in CI with their own rows. The bench
``biasseeds`` runs kbs_bias alone over seeds 101 to 200 with its users'
gates as load, each seed from a zero-current and a running start. The bench
``seeds`` draws offsets for every transistor of kbs_bias, kbs_cp, kbs_lf
and kbs_ring over seeds 301 to 330, one stream a cell so that a seed's bias
offsets are the same in every block. Per seed it takes the filter's offset,
gain and preset switch from operating points and .ac, each pump leg from
one DC sweep with out at the seed's own virtual ground, and the ring's
scale from one period of a short transient in band 2 at vref, which scales
the nominal tanh fits of every band. It then runs the logic's calibration
in Verilator around the behavioural PLL with the seed's parameter file, and
the model at N = 14, 16 and 18 with the logic's codes. The bandwidth and
peaking of this run are those of the sampled loop, because with unequal up
and down currents the continuous figures take the up current alone (design
notes, section 10.9).

The bias sets its unit from three quarters of vdd across Rset, held by a
single-stage amplifier whose tail is a resistor, so the loop has no
zero-current state. The pump's legs and references each sit on a resistor
that drops 50 mV at their current, and its dump follower follows out
instead of vref, so the OTA's offset no longer lies across the switches'
nodes. The OTA's loads and output sink are degenerated. The figures before these
changes are those of the design review's runs (third round, RB12 and RB17)
on commit 605202e. The figures after them are from the benches
``biasseeds`` and ``seeds`` in the clean-clone CI run of commit 18468ea
(schematic blocks, model with the RTL's codes, pump measured from lock).

==================================  ===================  ====================
Figure                              Before               After
==================================  ===================  ====================
Bias seeds running (of 100)         85                   100
Bias core current, sigma            42%                  6.2%
Bias core current, range (uA)       0.51 to 18.31        7.74 to 10.58
Bias unit in a 2-fin probe, sigma                        24.5%
OTA input offset (mV)               -69.4 to +86.1       -73.2 to +65.9
Bandwidth met, N = 14, 16, 18                            29, 29, 29
Peaking met, N = 14, 16, 18                              30, 29, 29
Floquet met, N = 14, 16, 18                              30, 30, 30
Seeds failing at some N (of 30)     24                   3
Bandwidth (MHz)                     1.29 to 29.6         4.69 to 12.86
Peaking, worst (dB)                 5.4                  1.60
Floquet multiplier, largest         0.994                0.9681
Static phase offset, worst (ps)     -276                 -47.6
Reference spur, worst (dBc)                              -66.3
Trim codes                                               13 to 63
vctrl at lock (V)                   0.178 at seed 315    0.226 to 0.477
Calibration failures                                     0
==================================  ===================  ====================

Three seeds miss, each at one N. Seeds 311 and 309 lock at 4.69 MHz
(N = 16, 1.60 dB) and 4.92 MHz (N = 18, 1.54 dB). Their up currents are
0.62 and 0.56 of their down currents, and the side whose pulse widens in
lock sets the loop's gain while D counts the sum (design notes, section
10.9). Seed 312 reaches 12.86 MHz at N = 14, where its legs give the trim
more current than code 12 measured. The pump is measured from lock, so the
OTA's offset no longer moves the measuring point. Seeds 302 and 307, whose
offsets put the lock at N = 16 near the ends of the control range (0.477
and 0.226 V), ask for codes above 63 there and are held at 63 (10.43 and
7.65 MHz). The 24.5% of the bias unit in a probe is
the output device's own offset. The pump's unit and the OTA's tail do not
hang on it, because the pump takes its unit from its own resistor.

A study of kbs_cp alone over the same seeds (``make pump-seeds``, tt,
schematic, bias without offsets, operating points, run on commit a127f71
and on the pump of commit 605202e) moved the current at code 26 from
0.50 to 2.12 times nominal (sigma 47%) up and 0.11 to 3.21 (81%) down to
0.70 to 1.41 (19%) up and 0.34 to 1.62 (30%) down. The down side keeps
three reference devices in its chain and limits both the spread and the
up-to-down ratio (0.60 to 2.80), which the measurement of the sum does not
correct and which sets the static offsets above. Every seed still has
codes out of binary order. A study of kbs_lf alone (``make ota-seeds``,
tt, schematic, 30 seeds drawn per device name, on the same two commits) moved the offset's sigma from 38.6 to
36.5 mV against a floor of 28.3 mV from the input pair, and the worst gain
at vdd - 0.18 V from 52.3 to 59.1 dB.

7. Blocks
=========

The cells and their transistor counts are listed below. The counts set the
CPU time of the whole loop deck. The regulator kbs_ldo has its own bench,
with the ring as its load, and is not yet placed in kbs_top.

================  =======  ====================================================
Cell              Devices  Content
================  =======  ====================================================
kbs_bias          18       3/4 vdd across a resistor held by an amplifier, 10 uA unit
kbs_pfd           74       tri-state PFD, static flip-flops, delayed reset, input enables
kbs_cp            102      cascoded steering pump, 1 uA unit, six binary legs with 50 mV source resistors, dump follower on out
kbs_lf            27       two-stage OTA with degenerated loads, R1 C1, R3 C3, Cin and Cf, reference divider
kbs_ring_stage    15       pseudo-differential stage, 40-fin latch pmos, footer, 16/32/64 fF bands
kbs_phase_buf     2        inverter of 5 n and 7 p fins
kbs_div2          13       TSPC divide-by-2
kbs_div789        73       twisted-ring counter dividing by 7, 8 or 9
kbs_rep           4        24/96-fin repeater for one segment
kbs_tap           4        two inverters of 8 n and 8 p fins
kbs_ring          92       four stages and sixteen phase buffers
kbs_spine         256      32 repeaters, 32 taps, 64 wire capacitors
kbs_ldo           73       regulated ring supply, 8000-fin pass pmos, two-stage amplifier, low-passed reference with fast charge, dropout detector
kbs_bias_gm       17       beta multiplier with start-up, 10 uA unit, the regulator's bias
================  =======  ====================================================

The specification's block list names a constant-gm bias. The loop's
blocks take kbs_bias instead, whose unit is three quarters of vdd across a
resistor held by an amplifier, because under the specification's mismatch
the constant-gm core moved by 42% of sigma and stuck below its unit in 15
of 100 seeds (section 6.12). The regulator keeps the constant-gm reference
as kbs_bias_gm. Its amplifier's gain and rejection rest on a gm that
follows 1/R over the corners, and on the supply-ratio unit, about 12% lower
at ss and 105 C, its rejection at 1 MHz at ss fell from 31.9 to 28.4 dB
and its start-up did not settle in the bench (clean-clone CI run of commit
a127f71). Its robustness to offsets is still open (``ldo-offsets`` in
``signoff/pending``).


8. Calibration logic
====================

The calibration logic (rtl/, top module kbs_cal) runs on the reference
clock. After reset it starts the bias, counts the ring's bands against the
reference, chooses a band for each N, measures the loop's gain from lock
with the pump forced up and down through R1, trims the pump to it, closes
the loop at the target N and watches lock. The divider output
div_clk drives only a 14-bit Gray counter. Its value is sampled on the
falling reference edge through two flip-flops, half a period from the locked
edge, converted to binary and registered on the next rising edge. Only the
conversion sits in the half period, so the window arithmetic that follows
has a whole reference period.

8.1 Sequence
------------

The steps of a cold start are listed below. The loop stays open with vctrl
preset until the close, except while the pump gain is measured. The PFD and
pump enables are low whenever preset is high, and a PFD input is blocked
only with the loop closed.

==============  ==================================================  ===========
Step            Action                                              Ref. cycles
==============  ==================================================  ===========
Start-up        bias_en, then lf_en with vctrl preset to vref       64 + 16
Gain table      at N = 16, every band at vref and at vhigh, 16      16 x 2064
                settling cycles and a 2048-cycle count each
Band choice     band whose predicted lock voltage lies nearest      8
                vref and within 17/6 table steps (0.17 V at the
                nominal 60 mV step); a rising band only
Confirm         128-cycle count at vref and the N under             136
                calibration, within 2 counts of C_ref / N
Lock            loop closed at code 16 on the chosen band           512
Pump gain       32 bursts, each of 10 cycles with the pump off and  7104
                the divider at a modulus 2 away for burst[2:0] of
                them, then the pump forced up, down, down and up
                at code 12 (fb_en low for up, ref_en low for
                down), each a 6-cycle wait and a 16-cycle count,
                then 128 cycles of relock at code 16
Code            round(24 T / D), 1 to 63, 64 to 95 held at 63;      about 40
                K_m = round(8 c dC / N) is kept for this N
Repeat          band choice to code for the other two N             2 x 7800
Trim            band choice and confirm at the target N, then       161
                round(K_m N / (8 dC)) with that N's K_m
Close           preset released, PFD and pump enabled, one edge     1
Lock            4 windows of 32 cycles that count exactly 32        128
==============  ==================================================  ===========

The loop locks before the measurement, so vctrl sits at the band's own lock
voltage, whatever the OTA's offset. Each forced window then steps vctrl by
the pump current through R1 and ramps C1, and D = sum of C_up - sum of C_dn
over 1024 cycles a direction counts (Iup + Idn) R1 Kvco / N at the lock
voltage, the product that sets the bandwidth. The order up, down, down and
up cancels the ramp and the drift of unequal currents in D, and the relock
brings the loop back before the next burst. The dither spreads the
divider's phase at the start of the bursts, so that their counts do not
round alike. Code 12 moves vctrl by about 55 mV, which keeps the
measurement near the local slope, and uses two legs, which share out the
spread of a single leg under offsets. The pump's unit is (vdd - vref) /
Rref and R1 follows the same resistors, so the product does not depend on
the resistor corner. A D of 0 or less, or a code of 96 or more, at the
target N sets cal_fail and the status bit pump_fail. At another N it gives
that N the target's K_m. The three measurements add about 94 us to a cold
start, which then locks at 227.4 us in the logic bench.

A write of N repeats the steps from the band choice with the table in hand,
and takes its trim from the K_m of the new N and the band's table
difference dC as round(K_m N / (8 dC)), with no new measurement.
Band and trim are calibrated for the supply and temperature at which the
search ran, and the loop rows hold there. The codes do not follow a later
move of the supply or temperature within its range, so the loop's gain
then moves with the ring's, and a move that loses lock starts a new search.
A start is written after such a move.
With the loop open for a confirm the ring moves by about 11 MHz per mV of
supply, so a few mV of drift after calibration can fail the confirm. A
confirm that misses by less than 1/16 therefore takes its own count as the
chosen band's new reference count, scales both counts of every band by the
same ratio (14 cycles of division and 8 of scaling) and chooses and
confirms again, which adds 166 cycles (0.66 us). A second failed confirm, a
miss of 1/16 or more, a loss of lock (any window off by one or more) and no
lock within 2048 cycles of the close are failed tries, each followed by a
new gain table, since a drifted ring would make the old table choose the
same band again. A rescaled table that finds no band is also counted again
before cal_fail is set. The third failed try sets cal_fail and leaves the
loop open at vref, and so does a band choice on a counted table that finds
no band. The try count clears after 8192 cycles of lock, at a start and at
a write of N.

8.2 Registers
-------------

The register block is an 8-bit port on the reference clock with the
registers below. It takes writes from the third reference edge after reset.
A write to an unused address, with a reserved bit set, with msel 11, with a
band above 7, a trim of 0 or above 63, a window count of 0 or high TARGET
bits above bit 1 is dropped whole and sets write_error.

=======  ========  ===================================================  =====
Address  Register  Fields                                               Reset
=======  ========  ===================================================  =====
0        CTRL      start (0), msel (2:1), manual (3), clear_fail (4)    0x02
1        STATUS    lock (0), cal_busy (1), cal_fail (2),                read
                   write_error (3), pump_fail (4)
2        BAND      band code, used in manual mode; reads the band in    0x00
                   use
3        TRIM      trim code, used in manual mode; reads the trim in    0x10
                   use
4        TARGET_L  T, bits 7:0                                          0xA0
5        LOCKCFG   window (1:0: 16, 32, 64, 128 cycles), lock windows   0x31
                   (4:2), unlock windows (7:5)
6        TARGET_H  T, bits 9:8                                          0x00
7        MEASURED  D / 2 of the last pump measurement, held at 255      read
=======  ========  ===================================================  =====

T is the count difference D that the trim aims at, for 512 reference cycles
a direction forced from lock at the trim code. The reset value 160 aims at
(Iup + Idn)/2 R1 Kvco / N of 39.06 MHz, which puts the bandwidth near the
middle of its window over the three corners and the crossings of supply and
temperature (section 6.7) and meets the seed rows (section 6.12). MEASURED
reads half the D of the last measurement at code 12, which is its count
difference for 512 cycles a direction.

start and clear_fail act once when written as 1. start counts a new table.
clear_fail clears cal_fail and write_error and leaves the loop open until a
start or a write of N. In manual mode the loop runs closed with the BAND and
TRIM codes and no search.

8.3 Verification
----------------

The self-checking testbench (tb/kbs_cal_tb.sv) closes the logic around a
behavioural PLL (tb/kbs_pll_model.sv). That model takes a parameter file of
a corner's fits, all eight tanh curves, the pump unit and the filter, and
optionally each pump leg's up and down current, a leak, the OTA's offset
and the preset switch's resistance, and
steps the model's equations from event to event, as the Python loop model
does. A pytest (tests/test_pll_model.py) runs both from one start for 40
cycles of a closed-loop step, where they agreed within 0.0005 ps, the 1 fs
time grid, and must agree within 0.5 ps or 1% of the step. The cases are
listed below. The parameter files are the fits of the model bench at tt and
at the crossings ss, 0.665 V, -20 C and ff, 0.735 V, 105 C, made-up bands
of 1.5 and 3 GHz/V, and the fitted bands with a made-up pump. Every case
also asserts that the PFD and pump enables are low whenever preset is high
and that a PFD input is blocked only with the loop closed, and checks at
every measurement the code from D and K_m from the code against the logic's
own counts.

The testbench's expected D is the measurement without rounding: from the
lock voltage of the behavioural curve each window steps vctrl by the pump
current through R1 and ramps C1, and the bursts are alike. A trim may lie
off the code from that D by one code, by three sigma of the counts'
rounding (0.41 counts a window) and by 8% of D, which the expectation
leaves out (the PFD's turns, R3 C3 and the relock).

===================  ===========================================================
Case                 Check
===================  ===========================================================
cold_n14, 16, 18     lock at N, vctrl inside 0.18 V to vdd - 0.18 V, trim equal
                     to the logic's own rule from its K_m and table
step_16_18           N written from 16 to 18 in lock, lock time within 3 us
no_band              every band at half frequency, cal_fail, loop open at vref,
                     recovery after clear_fail and start
midway, offset       target midway between two bands' vref points, and 0.15 V
                     from one, at N = 14 and 18, fitted, 1.5 and 3 GHz/V bands;
                     the made-up bands write T for code 26 of their own band,
                     since at 1.5 GHz/V no pump reaches the reset T
short_target         oscillator 0.2% short of 4.5 GHz, lock drops at the first
                     slip, the search runs again, cal_fail after three tries
start_phases         1.5 GHz/V, N = 18, four seeded start phases, trim within
                     the allowance of the code from the expected D
drift                ring 8% slower after calibration, then a write of N, the
                     table is counted again, lock without cal_fail
drift_slow_2, 3      ring ramped 2% or 3% slower in lock at N = 16, then N
                     written to 18: lock held through the ramp, no new table,
                     lock within 3 us, every entry scaled by the same ratio
                     and within 1.2% of the ring
drift_fast_2, 3      the same with the ring 2% or 3% faster
drift_no_band        band 0 at the edge of the usable range, ring 3% slower:
                     the rescaled table finds no band, the table is counted
                     again, cal_fail with the loop open
target_above_255     T = 300 over both TARGET addresses on a pump at 2.3 times
                     nominal: the trim follows T = 300, not a lost high byte
                     (T = 44), both bytes read back
pump_low             pump at 0.3 times nominal, T for code 50: trim 61
                     against 51.23 from the expected D
pump_scaled          pump at 2.3 times nominal (14 against 13.07), dn legs
                     1.5 times the up legs (22 against 20.49), and the fits
                     at ss, 0.665 V, -20 C (17 against 17.12) and ff,
                     0.735 V, 105 C (26 against 27.09); D and each
                     direction's share checked
pump_held            pump at 0.3 times nominal at the reset T: a code of 80
                     is held at 63 and the loop locks
pump_weak            pump at 0.15 times nominal: a code of 96 or more,
                     cal_fail with pump_fail
registers            every kind of dropped write, manual mode, back to search
===================  ===========================================================

The bench (bench ``logic`` in the clean-clone CI run of commit 18468ea, RTL
in Verilator) ran 37 cases with no failed check. The lock times after the
write of N are given below, from that run.

==============  =========  =========================================
Case            Lock (us)  Table
==============  =========  =========================================
step_16_18      1.206      as counted
drift_slow_2    2.062      rescaled once
drift_slow_3    1.934      rescaled once
drift_fast_2    1.206      as counted, the first confirm passed
drift_fast_3    2.062      rescaled once
drift           227.55     counted again (8% drift, a miss above 1/16)
==============  =========  =========================================

A write of N takes its trim from the K_m that the cold start measured at
the new N, so on a table that was not rescaled it gives the measured code
again. The pump at 2.3 times nominal swings vctrl by about 0.13 V at code
12, where the chord lies below the local slope, so its trim lies 64% above
the code at which the slope at the lock voltage meets T (8.55). The
specification's offsets move the pump far less (section 6.12).

With the rescale taken out of a copy of the logic (a run of the bench
``logic`` on that copy, outside the project), the 2% and 3% cases each
counted the table again and locked after 133.8 to 133.9 us. The reset test (bench ``reset``,
Icarus) watches every output bit at every reference edge from the first edge
in reset, through a reset with the divider stopped and a second reset in the
middle of the gain table, and found no unknown output.

8.4 Implementation
------------------

The logic is placed and routed by the kit's stock OpenROAD flow for asap7
(flow/run_flow.py, bench ``flow``, outside the transistor corners). Yosys
reads the RTL with read_slang, synthesis targets the slow library, and
placement, the clock trees and repair run at the slow and fast library
corners together. ref_clk has a 4000 ps period, and div_clk a 1600 ps
period (the top of the fastest band at ff over the smallest ratio of 14,
1727 ps, with margin), asynchronous to it. The only exception is that
clock group, which covers exactly the registered Gray count into the first
sampling stage and the reset into div_clk's own synchroniser. Ports take
40% of the period, and the SDC derates every path by 5% early and late.
After routing, each library corner is timed again in OpenSTA. The kit has
one extraction rule set, so both corners read the same typical extraction,
each under its own corner name, because the flow's final report reads it
without a corner.
The bench fails on any register pin without a check other than those of
the clock group. It also reads the derate in force back from the flow's
final constraints (the weakest late and early value over every delay kind,
1.0 where none is set), so a derate lost or written the wrong way round
fails a row. The figures are given below (bench ``flow`` in the
clean-clone CI run of commit 18468ea, routed layout with the flow's
extracted parasitics, two threads).

=======================  ==============  ==========
Figure                   Limit           Value
=======================  ==============  ==========
flow_setup_slow (ns)     >= 0            0.315
flow_hold_slow (ns)      >= 0            0.048
flow_setup_fast (ns)     >= 0            0.613
flow_hold_fast (ns)      >= 0            0.018
flow_routing             0 violations    0
flow_derate_late         >= 1.05         1.05
flow_derate_early        <= 0.95         0.95
Cells after synthesis                    6454
Cell area (um2)                          829
Utilisation, die                         43%, 48.1 um square
Registers (ref, div)                     602, 29
CPU time (s)                             944
=======================  ==============  ==========

The measurement from lock keeps a K_m for each N, its two sums and its
burst and window counters, which took the registers on the reference
clock from 561 to 602 and the cells from 5965 to 6454. Detailed routing
took 742 s of the CPU time. The routed layout is plotted in
``doc/layout_logic.png``, made by ``doc/make_layout_png.py`` from the final
GDS of ``make flow``. No GDS or DEF is kept.

.. image:: layout_logic.png

8.5 Planted faults
------------------

Four deliberate design slips are kept as patches in tests/faults, and the
sign-off run applies each to a copy of the project and requires the row
named below to fail. The earlier circuit fault of the model rows, the pump's
reference pair at one fin a unit, raised every leg by 1.8 units; the logic
now measures the pump's current in the loop gain and trims it out, so that
fault was retired and the C1 fault took its place.

======================  ==================================================  ===============
Fault                   Slip                                                Row
======================  ==================================================  ===============
filter_c1_value         C1 written as 3 pF for 30 pF                        peaking
phase_buffer_ratio      phase buffer's fins swapped to 5 p and 7 n          tap_duty_low
rescale_reference_only  drift rescale that leaves the vhigh counts          logic_bench
                        unscaled
derate_swapped          timing derate written the wrong way round in the    flow_derate_late
                        SDC, 1.05 early and 0.95 late
======================  ==================================================  ===============

The faults check of the clean-clone CI run of commit 18468ea caught all
four in 555 s of wall time. A run of the model bench at tt on a copy of
commit 0a877db with the C1 fault gave trims of 53 to 63, 2.99 to
3.52 dB of peaking and 34.6 to 48.3 MHz of bandwidth (model with the RTL's
codes). In the faults check of the
clean-clone CI run of commit c097887 the phase-buffer fault 44.0 to 45.3% of duty cycle (chain bench,
schematic), the rescale fault three failed checks in the drift cases (RTL)
and the derate fault 0.95 late and 1.05 early, with every slack and routing
row met (0.475 ns of setup slack at the slow corner, because a swapped
derate only widens the slack; flow bench on the patched copy, routed layout
with the flow's extracted parasitics, 1143 CPU s). The check passed all
four in 682 s of wall time. The derate fault took the place of an earlier
fault in the RTL, which removed the count register after the Gray
conversion and gave -0.762 ns of setup slack at the slow corner in the
faults check of the clean-clone CI run of commit 541f609. Each fault on the
routed logic runs the whole flow again, so only one is kept (design notes,
section 7.5).
