* ============================================================================
* kbs_pfd.sp  Tri-state phase-frequency detector with reset delay
* ============================================================================

.subckt kbs_pfd vdd vss en ref fb up upb dn dnb ref_en fb_en

* Both flip-flops are clocked by the inverted inputs and change state on the
* falling edge of refn or fbn, so up and dn follow the rising edges of ref
* and fb. Every node is driven in every state, so no level decays between
* edges at 105 C.

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------

* fb gets the same buffer as ref so that both clock paths match
Nmp_refn refn ref vdd vdd pmos_lvt nfin=3 l=21n   $ fanout of three into the flip-flop
Nmn_refn refn ref vss vss nmos_lvt nfin=3 l=21n
Nmp_fbn  fbn  fb  vdd vdd pmos_lvt nfin=3 l=21n
Nmn_fbn  fbn  fb  vss vss nmos_lvt nfin=3 l=21n

* input enables
* A low enable keeps its state latch from setting, so the other side's first
* edge sets its output and nothing resets it. The gating sits in the latch
* rather than the clock buffer: a NAND there loaded ref and fb with twice the
* nmos gate and stopped the hold bench's solver at ff, -20 C.
Nmp_refb ref_enb ref_en vdd vdd pmos_lvt nfin=1 l=21n   $ static, minimum
Nmn_refb ref_enb ref_en vss vss nmos_lvt nfin=1 l=21n
Nmp_fbb  fb_enb  fb_en  vdd vdd pmos_lvt nfin=1 l=21n
Nmn_fbb  fb_enb  fb_en  vss vss nmos_lvt nfin=1 l=21n

* ----------------------------------------------------------------------------
* up flip-flop
* ----------------------------------------------------------------------------

* arm latch, up_disarm = not(resetb.(refn + up_arm))
Nmp_uda1 up_disarm resetb vdd     vdd pmos_lvt nfin=2 l=21n
Nmp_uda2 up_armp   refn   vdd     vdd pmos_lvt nfin=2 l=21n
Nmp_uda3 up_disarm up_arm up_armp vdd pmos_lvt nfin=2 l=21n
Nmn_uda1 up_disarm resetb up_armn vss nmos_lvt nfin=2 l=21n
Nmn_uda2 up_armn   refn   vss     vss nmos_lvt nfin=2 l=21n
Nmn_uda3 up_armn   up_arm vss     vss nmos_lvt nfin=2 l=21n
Nmp_uarm up_arm    up_disarm vdd  vdd pmos_lvt nfin=1 l=21n   $ feedback only
Nmn_uarm up_arm    up_disarm vss  vss nmos_lvt nfin=1 l=21n

* state latch, up_state = not((refn + up_disarm).(up_stateb + reset))
Nmp_ust0 up_enp    ref_enb   vdd      vdd pmos_lvt nfin=4 l=21n   $ as Nmp_ust1, the enable in the set path
Nmp_ust1 up_setp   refn      up_enp   vdd pmos_lvt nfin=4 l=21n   $ fast set, see drivers
Nmp_ust2 up_state  up_disarm up_setp  vdd pmos_lvt nfin=4 l=21n
Nmp_ust3 up_holdp  up_stateb vdd      vdd pmos_lvt nfin=3 l=21n
Nmp_ust4 up_state  reset     up_holdp vdd pmos_lvt nfin=3 l=21n
Nmn_ust1 up_state  refn      up_clrn  vss nmos_lvt nfin=2 l=21n
Nmn_ust2 up_state  up_disarm up_clrn  vss nmos_lvt nfin=2 l=21n
Nmn_ust5 up_state  ref_enb   up_clrn  vss nmos_lvt nfin=1 l=21n   $ static, holds the latch clear
Nmn_ust3 up_clrn   up_stateb vss      vss nmos_lvt nfin=2 l=21n
Nmn_ust4 up_clrn   reset     vss      vss nmos_lvt nfin=2 l=21n
Nmp_ustb up_stateb up_state  vdd      vdd pmos_lvt nfin=4 l=21n   $ drives both driver paths
Nmn_ustb up_stateb up_state  vss      vss nmos_lvt nfin=4 l=21n

* ----------------------------------------------------------------------------
* dn flip-flop
* ----------------------------------------------------------------------------

* arm latch, dn_disarm = not(resetb.(fbn + dn_arm))
Nmp_dda1 dn_disarm resetb vdd     vdd pmos_lvt nfin=2 l=21n
Nmp_dda2 dn_armp   fbn    vdd     vdd pmos_lvt nfin=2 l=21n
Nmp_dda3 dn_disarm dn_arm dn_armp vdd pmos_lvt nfin=2 l=21n
Nmn_dda1 dn_disarm resetb dn_armn vss nmos_lvt nfin=2 l=21n
Nmn_dda2 dn_armn   fbn    vss     vss nmos_lvt nfin=2 l=21n
Nmn_dda3 dn_armn   dn_arm vss     vss nmos_lvt nfin=2 l=21n
Nmp_darm dn_arm    dn_disarm vdd  vdd pmos_lvt nfin=1 l=21n   $ feedback only
Nmn_darm dn_arm    dn_disarm vss  vss nmos_lvt nfin=1 l=21n

* state latch, dn_state = not((fbn + dn_disarm).(dn_stateb + reset))
Nmp_dst0 dn_enp    fb_enb    vdd      vdd pmos_lvt nfin=4 l=21n   $ as Nmp_dst1, the enable in the set path
Nmp_dst1 dn_setp   fbn       dn_enp   vdd pmos_lvt nfin=4 l=21n   $ fast set, see drivers
Nmp_dst2 dn_state  dn_disarm dn_setp  vdd pmos_lvt nfin=4 l=21n
Nmp_dst3 dn_holdp  dn_stateb vdd      vdd pmos_lvt nfin=3 l=21n
Nmp_dst4 dn_state  reset     dn_holdp vdd pmos_lvt nfin=3 l=21n
Nmn_dst1 dn_state  fbn       dn_clrn  vss nmos_lvt nfin=2 l=21n
Nmn_dst2 dn_state  dn_disarm dn_clrn  vss nmos_lvt nfin=2 l=21n
Nmn_dst5 dn_state  fb_enb    dn_clrn  vss nmos_lvt nfin=1 l=21n   $ static, holds the latch clear
Nmn_dst3 dn_clrn   dn_stateb vss      vss nmos_lvt nfin=2 l=21n
Nmn_dst4 dn_clrn   reset     vss      vss nmos_lvt nfin=2 l=21n
Nmp_dstb dn_stateb dn_state  vdd      vdd pmos_lvt nfin=4 l=21n   $ drives both driver paths
Nmn_dstb dn_stateb dn_state  vss      vss nmos_lvt nfin=4 l=21n

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

* reset = not(both.en), with both = not(up_state.dn_state). The loop from
* the later state through both, reset, resetb and the arm latch sets the
* reset pulse.
Nmp_both1 both   up_state vdd   vdd pmos_lvt nfin=2 l=21n
Nmp_both2 both   dn_state vdd   vdd pmos_lvt nfin=2 l=21n
Nmn_both1 both   up_state bothn vss nmos_lvt nfin=2 l=21n
Nmn_both2 bothn  dn_state vss   vss nmos_lvt nfin=2 l=21n
Nmp_rst1  reset  both     vdd   vdd pmos_lvt nfin=2 l=21n
Nmp_rst2  reset  en       vdd   vdd pmos_lvt nfin=2 l=21n
Nmn_rst1  reset  both     rstn  vss nmos_lvt nfin=3 l=21n   $ reset drives eight gates
Nmn_rst2  rstn   en       vss   vss nmos_lvt nfin=3 l=21n
Nmp_rstb  resetb reset    vdd   vdd pmos_lvt nfin=2 l=21n
Nmn_rstb  resetb reset    vss   vss nmos_lvt nfin=2 l=21n

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

* The drivers hang off the stateb inverters, not off the state nodes. A
* state node that is still settling when reset arrives falls early, which
* shortened the later pulse and raised the gain at small errors by up to 25%
* at ff. The pass gate matches the extra inverter on the bar side, so each
* pair crosses together.

* up
Nmp_usc up_statec up_stateb vdd       vdd pmos_lvt nfin=4 l=21n
Nmn_usc up_statec up_stateb vss       vss nmos_lvt nfin=4 l=21n
Nmn_upt up_pass   vdd       up_stateb vss nmos_lvt nfin=2 l=21n
Nmp_upt up_pass   vss       up_stateb vdd pmos_lvt nfin=2 l=21n
Nmp_up  up        up_pass   vdd       vdd pmos_lvt nfin=6 l=21n   $ pump switch gates, 7 to 11 fins
Nmn_up  up        up_pass   vss       vss nmos_lvt nfin=6 l=21n
Nmp_upb upb       up_statec vdd       vdd pmos_lvt nfin=6 l=21n
Nmn_upb upb       up_statec vss       vss nmos_lvt nfin=6 l=21n

* dn
Nmp_dsc dn_statec dn_stateb vdd       vdd pmos_lvt nfin=4 l=21n
Nmn_dsc dn_statec dn_stateb vss       vss nmos_lvt nfin=4 l=21n
Nmn_dnt dn_pass   vdd       dn_stateb vss nmos_lvt nfin=2 l=21n
Nmp_dnt dn_pass   vss       dn_stateb vdd pmos_lvt nfin=2 l=21n
Nmp_dn  dn        dn_pass   vdd       vdd pmos_lvt nfin=6 l=21n   $ pump switch gates, 7 to 11 fins
Nmn_dn  dn        dn_pass   vss       vss nmos_lvt nfin=6 l=21n
Nmp_dnb dnb       dn_statec vdd       vdd pmos_lvt nfin=6 l=21n
Nmn_dnb dnb       dn_statec vss       vss nmos_lvt nfin=6 l=21n

* ----------------------------------------------------------------------------
* Wire
* ----------------------------------------------------------------------------

Cwrefn      refn      vss {0.15f*wire_scale}
Cwfbn       fbn       vss {0.15f*wire_scale}
Cwref_enb   ref_enb   vss {0.15f*wire_scale}
Cwfb_enb    fb_enb    vss {0.15f*wire_scale}
Cwup_enp    up_enp    vss {0.15f*wire_scale}
Cwdn_enp    dn_enp    vss {0.15f*wire_scale}
Cwup_disarm up_disarm vss {0.15f*wire_scale}
Cwup_armp   up_armp   vss {0.15f*wire_scale}
Cwup_armn   up_armn   vss {0.15f*wire_scale}
Cwup_arm    up_arm    vss {0.15f*wire_scale}
Cwup_setp   up_setp   vss {0.15f*wire_scale}
Cwup_holdp  up_holdp  vss {0.15f*wire_scale}
Cwup_clrn   up_clrn   vss {0.15f*wire_scale}
Cwup_state  up_state  vss {0.15f*wire_scale}
Cwup_stateb up_stateb vss {0.15f*wire_scale}
Cwup_statec up_statec vss {0.15f*wire_scale}
Cwup_pass   up_pass   vss {0.15f*wire_scale}
Cwdn_disarm dn_disarm vss {0.15f*wire_scale}
Cwdn_armp   dn_armp   vss {0.15f*wire_scale}
Cwdn_armn   dn_armn   vss {0.15f*wire_scale}
Cwdn_arm    dn_arm    vss {0.15f*wire_scale}
Cwdn_setp   dn_setp   vss {0.15f*wire_scale}
Cwdn_holdp  dn_holdp  vss {0.15f*wire_scale}
Cwdn_clrn   dn_clrn   vss {0.15f*wire_scale}
Cwdn_state  dn_state  vss {0.15f*wire_scale}
Cwdn_stateb dn_stateb vss {0.15f*wire_scale}
Cwdn_statec dn_statec vss {0.15f*wire_scale}
Cwdn_pass   dn_pass   vss {0.15f*wire_scale}
Cwboth      both      vss {0.15f*wire_scale}
Cwbothn     bothn     vss {0.15f*wire_scale}
Cwreset     reset     vss {0.15f*wire_scale}
Cwrstn      rstn      vss {0.15f*wire_scale}
Cwresetb    resetb    vss {0.15f*wire_scale}
Cwup        up        vss {0.15f*wire_scale}
Cwupb       upb       vss {0.15f*wire_scale}
Cwdn        dn        vss {0.15f*wire_scale}
Cwdnb       dnb       vss {0.15f*wire_scale}

.ends kbs_pfd
