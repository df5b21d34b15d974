kobringspine regulated ring supply testbench with a linear load

* ============================================================================
* ldo_lin.sp  Drop per code, rejection and noise of kbs_ldo
* ============================================================================

.include cells/kbs_bias_gm.sp
.include cells/kbs_ldo.sp

* The ring has no small-signal model while it oscillates, so a resistor and
* a capacitor stand in for it, from its measured mean current and switched
* capacitance at this corner. model/ldo.py sets rload and cload, the code
* bits c0 to c2 and full, which adds the sweeps of rejection, output
* impedance and noise.

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vsup   vdd 0 dc {vdd} ac 1
Vldo   vdd vddl 0
Ven    ensrc 0 {vdd}
Ren    ensrc en 50
Vd0    d0src 0 {c0*vdd}
Vd1    d1src 0 {c1*vdd}
Vd2    d2src 0 {c2*vdd}
Rd0    d0src d0 50
Rd1    d1src d1 50
Rd2    d2src d2 50

* ----------------------------------------------------------------------------
* Regulator, its bias and the stand-in load
* ----------------------------------------------------------------------------

Xbias  vddl 0 en vbn vbp vbnc vbpc kbs_bias_gm
Xldo   vddl 0 en vbn d0 d1 d2 vring vlp sat kbs_ldo
Rvlp   vlp 0 {20k*rscale}
Vmr    vring vringr 0
Rload  vringr 0 {rload}
Cload  vringr 0 {cload}
Iprobe 0 vring dc 0 ac 0     $ output impedance probe

* Each deck runs one code and one op per analysis, from a .nodeset of every
* node that model/ldo.py takes from the code above. A 10 Gohm shunt on every
* node (three decades above the 10 Mohm filters, under 0.1% on vref) and
* source stepping alone complete the op. Without these the op fails in gmin
* and source stepping, and at ff ends in NaN. Source stepping stalls where
* the detector's comparator flips, so model/ldo.py drops noopiter whenever
* it has a close start and lets Newton begin at the .nodeset.
.option rshunt=1e10 noopiter gminsteps=0 keepopinfo

.csparam full = {full}

.control
set noaskquit

* ----------------------------------------------------------------------------
* Drop, detector and rejection at this code
* ----------------------------------------------------------------------------
* Figures go to table.txt, because a solver warning on stderr can split a
* line of the log.

ac dec 1 1e6 1e7
let rej1 = -db(v(vring)[0])
let rej10 = -db(v(vring)[1])
echo "rejection_ac_1mhz = $&rej1" >> table.txt
echo "rejection_ac_10mhz = $&rej10" >> table.txt
setplot previous
let vddv = v(vdd)
let vr = v(vring)
let satv = v(sat)/vddv
let vlpv = v(vlp)
let vrefv = v(xldo.vref)
let iring = i(vmr)
let iq = i(vldo) - i(vmr) - v(vlp)/@rvlp[resistance]
echo "vdd_v = $&vddv" >> table.txt
echo "vring = $&vr" >> table.txt
echo "vlp = $&vlpv" >> table.txt
echo "vref = $&vrefv" >> table.txt
echo "sat = $&satv" >> table.txt
echo "iring = $&iring" >> table.txt
echo "iq = $&iq" >> table.txt
foreach node vring vringr vlp sat vbn vbp vbnc vbpc xbias.rset_top xbias.kick xbias.kick_feed xbias.enb
  let value = v($node)
  echo "ic $node $&value" >> table.txt
end
foreach node xldo.enb xldo.nbs xldo.nb xldo.tim xldo.timb xldo.fa xldo.fastb xldo.fast xldo.vtap xldo.ls0 xldo.ls1 xldo.ls2 xldo.vref xldo.ga xldo.d1a xldo.d1b xldo.tail xldo.tsw
  let value = v($node)
  echo "ic $node $&value" >> table.txt
end
foreach node xldo.g2b xldo.t2 xldo.t2w xldo.gv xldo.gvb xldo.lt xldo.ltw xldo.dt xldo.dts xldo.rs xldo.ca xldo.cb xldo.ct xldo.rg xldo.cbi xldo.dlow xldo.rgi xldo.over xldo.st1 xldo.st2 xldo.st3 xldo.kg xldo.kf
  let value = v($node)
  echo "ic $node $&value" >> table.txt
end

* ----------------------------------------------------------------------------
* Sweeps at the chosen code
* ----------------------------------------------------------------------------

if full > 0
  ac dec 20 1e5 1e9
  let ring_re = real(v(vring))
  let ring_im = imag(v(vring))
  let vlp_re = real(v(vlp))
  let vlp_im = imag(v(vlp))
  wrdata ac.txt ring_re ring_im vlp_re vlp_im

  * closed-loop output impedance, for the loop's phase margin
  alter Vsup acmag = 0
  alter Iprobe acmag = 1
  ac dec 40 1e5 1e9
  let z_re = real(v(vring))
  let z_im = imag(v(vring))
  wrdata zout.txt z_re z_im
  alter Iprobe acmag = 0
  alter Vsup acmag = 1

  noise v(vring) Vsup dec 20 1e5 1e8 1
  setplot previous
  wrdata noise.txt onoise_spectrum
end
echo "done = 1" >> table.txt
.endc

.end
