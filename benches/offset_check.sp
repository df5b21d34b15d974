kobringspine threshold offset check
* ============================================================================
* offset_check.sp  Drain current moved by a delvtrand offset
* ============================================================================

.include cells/kbs_phase_buf.sp

* ----------------------------------------------------------------------------
* Two phase buffers with the output held
* ----------------------------------------------------------------------------
* With the output at vdd only the nmos of Xn conducts, and with it at 0 only
* the pmos of Xp, so each output source carries one device's current.

Vdd   vdd  0 {vdd}
Vin   in   0 {vdd/2}
Vn    nout 0 {vdd}
Vp    pout 0 0

Xn    vdd 0 in nout kbs_phase_buf
Xp    vdd 0 in pout kbs_phase_buf

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

.control
op
let current = -i(vn)
set in0 = "$&current"
let current = i(vp)
set ip0 = "$&current"
alter n.xn.nmn delvtrand = 0.02
alter n.xp.nmp delvtrand = 0.02
op

* operating points live in separate plots, so the first currents are kept
* as strings
if $in0 <= 0 | $ip0 <= 0
  echo "error: no drain current without offset"
  quit 1
end
let offset_current_n_pct = 100*(-i(vn)/$in0 - 1)
let offset_current_p_pct = 100*(i(vp)/$ip0 - 1)
echo "offset_current_n_pct = $&offset_current_n_pct"
echo "offset_current_p_pct = $&offset_current_p_pct"
.endc

.end
