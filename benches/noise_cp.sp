kobringspine pump on-state noise testbench

* ============================================================================
* noise_cp.sp  Output current noise of kbs_cp with up and dn on
* ============================================================================
* model/jitter.py sets the trim bits trim0 to trim5 and the virtual ground
* level vground as parameters.

.include cells/kbs_bias.sp
.include cells/kbs_cp.sp

.option noopiter

* ----------------------------------------------------------------------------
* Supply, bias and codes
* ----------------------------------------------------------------------------

* The ac value only names an input for the noise analysis.
Vdd   vdd 0 dc {vdd} ac 1
Xbias vdd 0 vdd vbn vbp vbnc vbpc kbs_bias

Ven   ensrc  0 {vdd}
Ren   ensrc  en  50    $ logic output, as in the other benches
Et0   t0src  0 vdd 0 {trim0}
Et1   t1src  0 vdd 0 {trim1}
Et2   t2src  0 vdd 0 {trim2}
Et3   t3src  0 vdd 0 {trim3}
Et4   t4src  0 vdd 0 {trim4}
Et5   t5src  0 vdd 0 {trim5}
Rt0   t0src  trim0 50
Rt1   t1src  trim1 50
Rt2   t2src  trim2 50
Rt3   t3src  trim3 50
Rt4   t4src  trim4 50
Rt5   t5src  trim5 50

* ----------------------------------------------------------------------------
* Both pulses on, as in the reset overlap at lock
* ----------------------------------------------------------------------------

Vup   upsrc  0 {vdd}
Vupb  upbsrc 0 0
Vdn   dnsrc  0 {vdd}
Vdnb  dnbsrc 0 0
Rup   upsrc  up  50    $ logic outputs, as in the other benches
Rupb  upbsrc upb 50
Rdn   dnsrc  dn  50
Rdnb  dnbsrc dnb 50

* The output and the pump's reference input sit at the virtual ground, which
* the OTA holds at vref. The output current is read through Vout and
* turned into a voltage by the noiseless Hout.
Vout  out  0 {vground}
Vref  vref 0 {vground}
Hout  iout 0 Vout 1

Xcp vdd 0 en up upb dn dnb out vref trim0 trim1 trim2 trim3 trim4 trim5
+ vbn vbp vbnc vbpc kbs_cp

.control
set noaskquit
set filetype=ascii

* The default sparse solver is kept, because KLU breaks the noise analysis.
op
let iout_dc = i(vout)
echo "on_current_a = $&iout_dc"
noise v(iout) vdd dec 10 1e4 1e11 1
setplot previous
write noise_cp.raw
echo "noise_runs = 1"
.endc

.end
