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

RESULTS_TABLE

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
