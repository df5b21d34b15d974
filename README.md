# kobringspine

kobringspine is the receive clock of a four-lane, 8 Gb/s-per-lane serial-link
macro on ASAP7 low-threshold FinFETs. A charge-pump ring PLL multiplies a
250 MHz reference to 3.5, 4.0 or 4.5 GHz (N = 14, 16 or 18) and gives eight
phases 45 degrees apart. A repeated inverter spine carries them from the middle
of the macro to the phase interpolators of four half-rate receive lanes. The
circuits are hand-written SPICE for ngspice, and the loop is judged by a Python
model through the Floquet multipliers of its locked cycle.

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
 [kbs_bias: constant gm] --> vbn, vbp, vbnc, vbpc
```

The OTA integrator inverts, so the pump sinks current from the virtual ground
on up and vctrl rises when the reference leads. The oscillator frequency rises
with vctrl.

## Results

Each figure below names the run that made it and says whether it comes from
the model or the schematic. Nothing is drawn yet, so no figure comes from an
extracted layout. The limits are the specification's.

The table below gives the worst figure of each row at each corner, from the
runs of `make test` (bench named in the last column). Model rows take the
worst of N = 14, 16 and 18.

| Row | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| range_low | at most 3.5 GHz | 1.910 | 1.152 | 3.093 | ring bench, schematic |
| range_high | at least 4.5 GHz | 6.450 | 4.903 | 8.047 | ring bench, schematic |
| band_overlap | at least 20% | 79.4 | 51.1 | 109.6 | ring bench, schematic |
| divider_margin | at least 15% | 150 or more | 150 or more | 150 or more | divider bench, schematic (its sweep ends at 2.5 times the ring's top) |
| bandwidth | 5 to 12 MHz | 7.93 to 9.43 | 9.11 to 10.01 | 7.33 to 7.80 | model bench, model |
| peaking | at most 1.5 dB | 1.04 | 0.70 | **1.62 (missed)** | model bench, model |
| floquet_trimmed | at most 0.98 | 0.9661 | 0.9781 | 0.9311 | model bench, model |
| floquet_range | below 0.9999 | 0.9703 | 0.9797 | 0.9504 | model bench, model (pump 1.0 to 2.5 times trimmed) |
| lock_time | at most 3 us | 1.124 | 1.124 | 1.124 | model bench, model of the logic's steps |
| jitter | at most 5 ps | not built | | | |
| lock_typical | at most 10 ps | not locked | | | loop bench, schematic (whole loop on transistors) |
| lock_typical_count | 0 | not locked | | | loop bench, schematic |
| lock_corners_sign | 1 | see datasheet | no figure | no figure | loop bench, schematic (ss and ff end without a figure, see `signoff/pending`) |
| lock_corners_count | 0 | not locked | no figure | no figure | loop bench, schematic |
| model_agreement | at most 20% | not locked | | | loop bench, schematic against model |
| reference_spur | at most -30 dBc | | no figure | | loop bench, schematic |
| power | at most 18 mW | see datasheet | | | loop bench, schematic |
| phase_spacing | at most 4 ps | not built | | | |

The project's own block rows, from the same runs, are listed next.

| Row | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| pump_mismatch | at most 2% | 0.90 | 1.03 | 0.97 | pump bench, schematic |
| pump_output_resistance | at least 100 kOhm | 756 | 283 | 904 | pump bench, schematic |
| pfd_reset_pulse | at least 30 ps | 39.2 | 52.3 | 31.3 | pfd bench, schematic |
| pfd_enable | 0 pulses | 0 | 0 | 0 | pfd bench, schematic |
| bias_startup | 1 | 1 | 1 | 1 | bias bench, schematic |
| ring_startup | 0 failures | 0 | 0 | 0 | ring bench, schematic |
| divider_counts | 0 errors | 0 | 0 | 0 | divider bench, schematic |
| divider_self_start | 0 failures | 0 | 0 | 0 | divider bench, schematic |
| ota_gain | at least 35 dB | 65.9 | 59.8 | 68.9 | ota bench, schematic |
| ota_gain_range | at least 35 dB | 62.4 | 55.9 | 65.7 | ota bench, schematic (output at 0.18 V) |
| ota_gain_range_high | at least 35 dB | 60.6 | 53.1 | 64.7 | ota bench, schematic (output at vdd - 0.18 V) |
| preset_hold | at most 1 mV | 0.080 | 0.120 | **did not run** | hold bench, schematic |

The loop bench at tt ran in about 50 CPU minutes, against the 30 minutes
planned (see `signoff/pending`).

Rows not met yet, and parts not built yet, are listed in `signoff/pending`
with their reasons.

## Use

Two commands set up a fresh machine and run everything. The first runs the
whole loop on transistors at the typical corner and prints its figures. The
second runs the unit tests and the whole sign-off run.

```
make loop
make test
```

`make setup` (called by both) makes a Python environment in `.venv` with the
packages of `requirements.txt`. The machine must have ngspice 45 with OSDI
support, the ASAP7 kit under `$PDK_ROOT` and the sign-off command.

| Target | Does |
|---|---|
| `make loop` | Whole loop on transistors at tt (`signoff sim ... loop`) |
| `make test` | pytest, then `signoff run signoff/kobringspine.toml`, then the open items |
| `make slice` | CPU time of 20 ns of the whole loop deck at 5 ps and 1 ps steps |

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
| `cells` | One subcircuit a file: ten leaf cells and the parents kbs_ring, kbs_spine, kbs_pll, kbs_top |
| `benches` | ngspice decks of the block benches, the loop deck and the development deck |
| `model` | Loop model, waveform measurements and the model and loop bench script |
| `signoff` | Locked limits copy, configuration, open items |
| `tests` | pytest, `tests/cases` for own inputs |
| `doc` | Datasheet, design review table, design notes |
