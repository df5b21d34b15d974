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
