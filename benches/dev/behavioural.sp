* ============================================================================
* behavioural.sp  Behavioural stand-ins for loop development only
* ============================================================================
* Never part of the IP. Each subcircuit has the ports of the cell it stands
* for, so the development deck can swap one block at a time.

* ----------------------------------------------------------------------------
* Digital bridges
* ----------------------------------------------------------------------------

.model beh_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-13 fall_delay=1e-13)
.model beh_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8p t_fall=8p)
.model beh_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1e-13 fall_delay=1e-13)
.model beh_and d_and(rise_delay=40p fall_delay=10p)
.model beh_or d_or(rise_delay=1e-13 fall_delay=1e-13)
.model beh_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model beh_high d_pullup
.model beh_low d_pulldown

* ----------------------------------------------------------------------------
* Ring with eight phases
* ----------------------------------------------------------------------------

.subckt beh_ring vdd vss vctrl b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk
+ fcenter=4.5e9 fstep=0.3e9 fswing=1.2e9 vmid=0.35 vspread=0.3
Bband band vss V = (v(b0) > 0.35 ? 1 : 0) + (v(b1) > 0.35 ? 2 : 0) + (v(b2) > 0.35 ? 4 : 0)
Bfreq phase vss I = -({fcenter} + {fstep}*(3.5 - v(band)) + {fswing}*tanh((v(vctrl) - {vmid})/{vspread}))
Cphase phase vss 1
Bph0 ph0 vss V = 0.35*(1 + tanh(8*sin(2*pi*(v(phase) - 0/8))))
Bph1 ph1 vss V = 0.35*(1 + tanh(8*sin(2*pi*(v(phase) - 1/8))))
Bph2 ph2 vss V = 0.35*(1 + tanh(8*sin(2*pi*(v(phase) - 2/8))))
Bph3 ph3 vss V = 0.35*(1 + tanh(8*sin(2*pi*(v(phase) - 3/8))))
Bph4 ph4 vss V = 0.35*(1 + tanh(8*sin(2*pi*(v(phase) - 4/8))))
Bph5 ph5 vss V = 0.35*(1 + tanh(8*sin(2*pi*(v(phase) - 5/8))))
Bph6 ph6 vss V = 0.35*(1 + tanh(8*sin(2*pi*(v(phase) - 6/8))))
Bph7 ph7 vss V = 0.35*(1 + tanh(8*sin(2*pi*(v(phase) - 7/8))))
Bdiv divclk vss V = v(ph0)
.ends beh_ring

* ----------------------------------------------------------------------------
* Divide by 2 and by 7, 8 or 9
* ----------------------------------------------------------------------------

.subckt beh_div2 vdd vss clk q qb
aclk [clk] [dclk] beh_adc
adiv dclk dq beh_div2_model
ainv dq dqb beh_inv
aout [dq dqb] [q qb] beh_dac
.model beh_div2_model d_fdiv(div_factor=2 rise_delay=1e-13 fall_delay=1e-13)
.ends beh_div2

.subckt beh_div789 vdd vss clk msel0 msel1 fb div_clk modulus=8
aclk [clk] [dclk] beh_adc
adiv dclk dfb beh_divm
aout [dfb dfb] [fb div_clk] beh_dac
.model beh_divm d_fdiv(div_factor={modulus} rise_delay=1e-13 fall_delay=1e-13)
.ends beh_div789

* ----------------------------------------------------------------------------
* Tri-state detector with delayed reset
* ----------------------------------------------------------------------------

.subckt beh_pfd vdd vss en ref fb up upb dn dnb ref_en fb_en
* ref_en and fb_en are not modelled, the loop runs with both high
ain [ref fb en] [dref dfb den] beh_adc
ahigh dhigh beh_high
alow dlow beh_low
aoff den doff beh_inv
aand [dup ddn] dboth beh_and
aor [dboth doff] drst beh_or
aup dhigh dref dlow drst dup dupb beh_dff
adn dhigh dfb dlow drst ddn ddnb beh_dff
aout [dup dupb ddn ddnb] [up upb dn dnb] beh_dac
.ends beh_pfd

* ----------------------------------------------------------------------------
* Pump with trim code
* ----------------------------------------------------------------------------

.subckt beh_cp vdd vss en up upb dn dnb out vref trim0 trim1 trim2 trim3 trim4 trim5
+ vbn vbp vbnc vbpc unit=1u rout=1e6
Bcode code vss V = (v(trim0) > 0.35 ? 1 : 0) + (v(trim1) > 0.35 ? 2 : 0) + (v(trim2) > 0.35 ? 4 : 0)
+ + (v(trim3) > 0.35 ? 8 : 0) + (v(trim4) > 0.35 ? 16 : 0) + (v(trim5) > 0.35 ? 32 : 0)
Bpump out vss I = {unit}*v(code)*(v(en) > 0.35 ? 1 : 0)*(v(up) - v(dn))/0.7
Rout out vref {rout}
.ends beh_cp

* ----------------------------------------------------------------------------
* Active filter with finite gain
* ----------------------------------------------------------------------------

.subckt beh_lf vdd vss in vctrl vref preset vsel en vbn vbp gain=100
Rtop vdd vref 100k
Rbottom vref vss 100k
Eota out vss vref in {gain}
R1 out mid {4.7k*rscale}
C1 mid in {30p*cscale}
R3 out vctrl {1.5k*rscale}
C3 vctrl vss {1.5p*cscale}
.ends beh_lf
