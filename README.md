# kobringspine

kobringspine is the receive clock of a four-lane, 8 Gb/s-per-lane serial-link
macro on ASAP7 low-threshold FinFETs. A charge-pump ring PLL multiplies a
250 MHz reference to 3.5, 4.0 or 4.5 GHz (N = 14, 16 or 18) and gives eight
phases 45 degrees apart. A repeated inverter spine carries them from the middle
of the macro to the phase interpolators of four half-rate receive lanes. The
circuits are hand-written SPICE for ngspice, the calibration logic is
SystemVerilog, and the loop is judged by a Python model through the Floquet
multipliers of its locked cycle.

## Block diagram

```
 ref 250 MHz                                                       lane0  lane1   lane2  lane3
   |                                                                  ^      ^       ^      ^
   v        up/upb      vg               vctrl          ph0..ph7      |      |       |      |
 [kbs_pfd] -> [kbs_cp] -> [kbs_lf: OTA, R1 C1, R3 C3] -> [kbs_ring] -> [phase bufs] =[rep]=seg=[rep]=seg=  west
   ^        dn/dnb  ^trim<5:0>   ^preset ^vsel            ^band<2:0>    |           =[rep]=seg=[rep]=seg=  east
   |                                                                  v
   +-- fb <-- [kbs_div789] <-- [kbs_div2] <-- [divider buffer, ph0]
                 ^msel<1:0>
 [kbs_bias: 3/4 vdd over Rset] --> vbn, vbp, vbnc, vbpc
 [kbs_ldo: pass device, two-stage amplifier, 1.1 nF] --> vring, vlp, sat    (own bench, ^drop<2:0>)
```

The OTA integrator inverts, so the pump sinks current from the virtual ground
on up and vctrl rises when the reference leads. The oscillator frequency rises
with vctrl. At each lane the eight taps drive the interpolator inputs rail
to rail. Without offsets their duty cycle lies within 47 to 53% at every
corner (48.6 to 49.2%, chain bench, schematic). Under one 20 mV threshold
offset per transistor it spreads from 39.1 to 57.8%, with a sigma of 2.95
points and 149 of 480 values outside 47 to 53% (mismatch bench, schematic,
tt, 30 seeds).

## Results

Each figure below names the run that made it and says whether it comes from
the model, the schematic or the routed logic. No transistor layout is drawn,
so no analog figure comes from an extracted layout; the flow rows come from
the routed logic with the flow's extracted parasitics. The limits are the
specification's.

The table below gives the worst figure of each row at each corner, from the
clean-clone CI run of commit 18468ea (`make test`, bench named in the last
column). Model rows take the worst of N = 14, 16 and 18, and the bandwidth
row gives their range. The loop rows come from the settling run: the PLL on
transistors, with the band and trim that the logic chooses at that corner
and every phase buffer loaded by its first spine stage, started 50 ps off
lock from an operating point of bias, pump and filter, 10 reference cycles
to settle and 16 measured.

| Row | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| range_low | at most 3.5 GHz | 1.644 | 0.982 | 2.758 | ring bench, schematic |
| range_high | at least 4.5 GHz | 8.174 | 6.298 | 10.060 | ring bench, schematic |
| band_overlap | at least 20% | 80.4 | 49.5 | 105.1 | ring bench, schematic |
| divider_margin | at least 15% | 150 or more | 150 or more | 150 or more | divider bench, schematic (its sweep ends at 2.5 times the ring's top) |
| bandwidth | 5 to 12 MHz | 8.34 to 9.90 | 9.15 to 9.36 | 9.88 to 11.04 | model bench, model with the RTL's band and trim |
| peaking | at most 1.5 dB | 1.00 | 0.70 | 1.25 | model bench, model with the RTL's band and trim |
| floquet_trimmed | at most 0.98 | 0.9665 | 0.9779 | 0.9416 | model bench, model with the RTL's band and trim |
| floquet_range | below 0.9999 | 0.9704 | 0.9796 | 0.9530 | model bench, model (pump 1.0 to 2.5 times trimmed) |
| lock_time | at most 3 us | 1.334 | 1.334 | 1.334 | model bench, RTL in Verilator around the behavioural PLL with the corner's fits |
| jitter | at most 5 ps (stretch 4 ps) | 2.84 | | | jitter bench, estimate from impulse sensitivity and .noise (model with the schematic's devices) |
| lock_typical | at most 10 ps | 2.45 | | | loop bench, schematic |
| lock_typical_count | 0 | 0 | | | loop bench, schematic |
| lock_corners | at most 10 ps | 2.45 | 3.23 | 5.09 | loop bench, schematic |
| lock_corners_count | 0 | 0 | 0 | 0 | loop bench, schematic |
| lock_corners_sign | 1 | 1 | 1 | 1 | loop bench, schematic |
| model_agreement | at most 20% | 5.93 | 3.47 | 7.76 | loop bench, schematic against model |
| reference_spur | at most -30 dBc | -65.2 | -76.4 | -51.0 | loop bench, schematic (the row is judged at ss) |
| power | at most 18 mW | 6.50 | | | loop bench, schematic (five reference cycles of the whole IP with spine and lane taps) |
| phase_spacing | at most 4 ps | **15.13 (missed)** | | | mismatch bench, schematic (30 seeds, at the interpolator inputs) |
| tap_slope (own row) | at least 20 mV/ps | 172 | 144 | 305 | chain bench, schematic |
| tap_duty_low, tap_duty_high (own rows) | 47 to 53% | 48.93 to 49.00 | 49.12 to 49.21 | 48.61 to 48.66 | chain bench, schematic, without offsets |
| logic_bench | 0 failed checks | 0 | | | logic bench, RTL in Verilator around the behavioural PLL |
| logic_cases | at least 4 | 37 | | | logic bench |
| logic_reset | 0 unknown outputs | 0 | | | reset test, RTL in Icarus |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.315, 0.048 | | | flow bench, routed logic at the slow library corner |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 0.613, 0.018 | | | flow bench, routed logic at the fast library corner |
| flow_routing | 0 violations | 0 | | | flow bench, detailed router |
| flow_derate_late, flow_derate_early (own rows) | at least 1.05, at most 0.95 | 1.05, 0.95 | | | flow bench, derate read back from the flow's final constraints |

The loop bench ran band 2 and trim 17 at tt, 1 and 18 at ss and 5 and 22 at
ff, each the logic's choice. It also prints the free-running frequency just
before the loop closes, which lay -0.0048% (tt), -0.0052% (ss) and 0.0328%
(ff) from 4.0 GHz, and the CPU time of each corner: 739 s at tt with the
whole-IP power run beside the settling run, 492 s at ss and 544 s at ff.

The logic trims the pump from a measurement of the loop's gain at the
loop's own lock voltage, with the pump in it, so the trim holds under the
specification's mismatch and over the crossings of supply and temperature.
Two seed runs at tt stand in CI with their own rows, and their figures are
below (benches `biasseeds` and `seeds`, same CI run, schematic blocks, the
seed run's loop figures from the model with the RTL's codes; datasheet,
section 6.12).

| Row (own) | Limit | Figure |
|---|---|---|
| bias_seeds_running | at least 99 of 100 | 100 |
| bias_current_sigma | at most 10% | 6.19 |
| seeds_bandwidth_n14, n16, n18 | at least 29 of 30 | 29, 29, 29 |
| seeds_peaking_n14, n16, n18 | at least 29 of 30 | 30, 29, 29 |
| seeds_floquet_n14, n16, n18 | at least 29 of 30 | 30, 30, 30 |
| seeds_cal_fail | at most 1 | 0 |

The model rows also stand at two crossings of supply and temperature, the
main corner's process, supply and passives with the other end of the
temperature range, as the project's own rows (bench `model`, same CI run,
model with the RTL's codes). The datasheet's section 6.7 gives the other
ten crossings, from `make model-crossings`.

| Row (own) | Limit | ss, 0.665 V, -20 C | ff, 0.735 V, 105 C |
|---|---|---|---|
| crossing_bandwidth | 5 to 12 MHz | 7.13 to 9.32 | 9.04 to 10.90 |
| crossing_peaking | at most 1.5 dB | 0.85 | 1.35 |
| crossing_floquet_trimmed | at most 0.98 | 0.9779 | 0.9412 |
| crossing_floquet_range | below 0.9999 | 0.9796 | 0.9530 |
| crossing_lock_time | at most 3 us | 1.334 | 1.334 |

The regulator for the ring supply, kbs_ldo, is built and measured on its
own bench (`ldo`) with the ring in band 0 as its load; the IP does not run
on it yet. Its own rows at the code that its dropout detector chooses
(code 2, 112, 118 and 106 mV of drop at tt, ss and ff) are given below,
from the clean-clone CI run of commit c097887 (schematic; the 1 MHz
rejection and the noise with a resistor and capacitor standing in for the
ring, the rest with the ring on transistors).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| ldo_rejection_1mhz | at least 30 dB | 36.4 | 31.9 | 37.9 |
| ldo_rejection_10mhz | at least 30 dB | 35.3 | 30.5 | 37.1 |
| ldo_rejection_100mhz | at least 30 dB | 33.3 | 39.2 | 31.3 |
| ldo_noise, 1 to 30 MHz | at most 3 nV per root hertz | **3.21 (missed)** | **4.59 (missed)** | 2.52 |
| ldo_startup, deviation after 20 ns | at most 1% | 0.025 | 0.968 | 0.011 |
| ldo_quiescent | at most 0.3 mW | 0.288 | | |
| ldo_sat_running | 1 | 1 | 1 | 1 |
| ldo_band0, band 0 at vhigh on vring | at least 4.725 GHz | 6.13 | **4.69 (missed)** | 7.79 |

The noise and band 0 rows stand in `signoff/pending` with their analysis
(datasheet, section 6.11). Outside CI, `make ldo-ramp` brought vring within
1% of its final value 1.21 us after en, and `make ldo-spread` found the
regulator not yet robust to offsets: with one 20 mV offset on every
transistor of kbs_ldo and kbs_bias, 10 of 30 seeds chose no code or found
no operating point (schematic, tt, each run once on the regulator of
commit 7dd6b49).

`make lock-full` runs the same settling with the whole IP on transistors,
spine, lane taps and lane loads included, outside CI. On a clean clone of
commit b7ea203, with the earlier ring stage (the 120-fin latch pmos and
12/24/48 fF band capacitors), it locked at every corner with the logic's
codes, with phase errors of 1.70 ps (tt), 4.98 ps (ss) and 5.98 ps (ff, at
a 1 ps step), counts of 0, corrections of the right sign and 6.68 mW at tt
(bench `lockfull`, schematic). It was not run again on the present ring
stage.

The project's own block rows, from the same benches, are listed in the
datasheet.

The whole `make test` on a clean clone of commit 18468ea, with an empty HOME
on a machine of 8 cores, took 26 minutes of wall time and 124 CPU minutes
(122 user, 2 system), as `.ci/run` prints, within the aim of about 150 CPU
minutes. The run of commit cadb0c0, which changes only a declaration of
the testbench, the alignment of one state of the search, make targets
outside CI and documents, gave the same figures in 27 minutes and 132 CPU
minutes. Of the CPU time of the first run, the loop bench took 30 minutes
over the three corners, the flow bench 16 and the routed-logic fault about as much, the
model bench 8 over its three corners and two crossings, and the jitter
bench 7. The sign-off run ends in SIGNOFF OPEN with the lock check passed
and the four planted faults caught in 9 minutes of wall time:
phase_spacing misses and is out of reach (datasheet, section 6.5), and
ldo_noise and ldo_band0 miss after their recorded attempts; these rows and
the regulator's spread under offsets are the rows of `signoff/pending`.

## Use

Two commands set up a fresh machine and run everything. The first installs
the system packages that the project uses where they are missing (make,
patch, python3-venv; it needs apt-get and root), makes the Python
environment, and runs the unit tests and the whole sign-off run, as CI
does. The second runs the loop on transistors at the typical corner and
prints its figures.

```
.ci/run
make loop
```

On a machine that already has make, `make test` is the same as the first.
`make setup` (called by both) makes a Python environment in `.venv` with the
packages of `requirements.txt`. The machine must have ngspice 45 with OSDI
support, the ASAP7 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog 13,
the kit's stock OpenROAD flow under `$FLOW_HOME` (default `/opt/orfs/flow`)
and the sign-off command.

Tried on a clean clone of commit b7ea203 with an empty HOME, `make loop`
made the environment and printed the tt figures that the CI run of that
commit gave on the earlier ring stage (the same phase error, spur, model
agreement and power) in 9.8 minutes of wall time and 14.9 CPU minutes, on a
machine of 8 cores that was running other benches beside it.

| Target | Does |
|---|---|
| `make loop` | Settling run of the loop on transistors at tt, with the whole-IP power run (`signoff sim ... loop`) |
| `make test` | pytest, then `signoff run signoff/kobringspine.toml`, then the open items |
| `make slice` | CPU time of 20 ns of the settling deck at 5 ps and 1 ps steps |
| `make lock-full` | Whole IP on transistors from the settling run's start, every corner (outside CI) |
| `make logic` | Logic testbench cases and reset test |
| `make flow` | Logic through the stock asap7 flow, slack at both library corners, and the layout plot |
| `make pump-seeds`, `make ota-seeds` | The pump's legs and the OTA's offset and gains alone over 30 offset seeds at tt (outside CI) |
| `make plots` | Datasheet plots from the last sign-off run |
| `make pll-cases` | Model bench at tt, then the logic testbench's parameter files from its fits |
| `make crossings` | Block benches at the crossings of the ranges (outside CI) |
| `make pushing` | Ring frequency and vctrl against the supply, and the jitter of 1 mV of ripple, every corner (outside CI) |
| `make sensitivity` | One 20 mV offset at a time on a ring stage, a phase buffer and a far chain (outside CI) |
| `make finscaled` | Mismatch run with offsets scaled by the square root of the fin count, a study (outside CI) |
| `make wire2` | Every bench at each corner with every wire load doubled, and the datasheet's wire-load table (outside CI) |
| `make ldo-ramp` | Regulator power-up ramp at tt (outside CI) |
| `make ldo-spread` | Spread of the regulator's drop under one 20 mV offset per transistor, 30 seeds at tt (outside CI) |

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine and not part of this repository. `signoff run signoff/kobringspine.toml`
runs every bench at the typical, slow and fast corners and holds each figure to
the specification's locked limits in `signoff/kobringspine.limits.toml`. Its
last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `cells` | One subcircuit a file: eleven leaf cells and the parents kbs_ring, kbs_spine, kbs_pll, kbs_top |
| `benches` | ngspice decks of the block benches, the settling and whole-IP loop decks, the mismatch deck and the development deck |
| `model` | Loop model, waveform measurements, the model and loop bench script and the logic bench script |
| `rtl` | Calibration logic, one SystemVerilog module a file |
| `flow` | Stock OpenROAD flow settings, SDC, per-corner timing script and the flow bench |
| `tb` | Logic testbench, behavioural PLL, reset test |
| `signoff` | Locked limits copy, configuration, open items |
| `studies` | Configuration of the crossings run outside CI |
| `tests` | pytest, `tests/cases` for own inputs, `tests/faults` for the planted faults |
| `doc` | Datasheet, design review table, design notes |
