kobringspine pushing test case, first-order pole at 159.155 kHz

* ============================================================================
* rc_pole.sp  Source of the ac reader's test case rc_pole.txt
* ============================================================================

Vin   in  0 dc 0 ac 1
R1    in  out 1k    $ pole at 159 kHz, inside the sweep
C1    out 0   1n

.control
set num_threads=1
ac dec 40 1e5 1e8
let gain_re = real(v(out))
let gain_im = imag(v(out))
wrdata rc_pole.txt gain_re gain_im
.endc

.end
