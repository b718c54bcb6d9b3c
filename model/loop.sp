* mbatspc behavioural loop
* The run folder supplies the corner header, the lpf cell, fit.sp (ring and pump
* fit) and control.sp (the RTL through d_cosim, or fixed codes).

* Breakpoints closer than 1 fs are merged. A reference edge placed on a divided edge
* otherwise left two breakpoints a few zeptoseconds apart, and the step collapsed.
.options method=trap rshunt=1e12 interp minbreak=1e-15
vsupply vdd 0 {vdd}

* bridges
.model tobits adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1e-12 t_fall=1e-12)
.model buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model and2 d_and(rise_delay=2e-12 fall_delay=2e-12)
.model or2 d_or(rise_delay=2e-12 fall_delay=2e-12)
.model nor2 d_nor(rise_delay=2e-12 fall_delay=2e-12)
.model xor2 d_xor(rise_delay=2e-12 fall_delay=2e-12)
.model flop d_dff(clk_delay=8e-12 set_delay=8e-12 reset_delay=8e-12 ic=0 rise_delay=2e-12 fall_delay=2e-12)
.model high d_pullup(load=0)
aones ones high

* codes to the analog side
acodes [en band0 band1 band2 band3 icp0 icp1 icp2 icp3 cal calb pre_lo pre_mid pre_hi]
+ [en_a band0_a band1_a band2_a band3_a icp0_a icp1_a icp2_a icp3_a cal_a calb_a pre_lo_a pre_mid_a pre_hi_a]
+ toanalog
cw_en en_a 0 {1f*wire}
cw_band0 band0_a 0 {1f*wire}
cw_band1 band1_a 0 {1f*wire}
cw_band2 band2_a 0 {1f*wire}
cw_band3 band3_a 0 {1f*wire}
cw_cal cal_a 0 {1f*wire}
cw_calb calb_a 0 {1f*wire}

* ring: fitted phase integrator
* ckp is the model's own ideal output and carries no wire load, which would only cut
* the time step
nring vctrl band0_a band1_a band2_a band3_a en_a offset fine_a ckp ring_fit
aring [ckp] [ck] tobits

* prescaler 3/4, divides by 4 while mc is high
aps_gate [~mc q1] g1 and2
aps_next [q2 g1] d1 nor2
aps_ff1 d1 ck null ~div_rst_n q1 null flop
aps_ff2 q1 ck null ~div_rst_n q2 null flop

* program counter on pout (q2): counts P down to 1, then loads P
apc_tc [~pc3 ~pc2 ~pc1 pc0] tc and4
.model and4 d_and(rise_delay=2e-12 fall_delay=2e-12)
apc_b1 [~pc0 ~pc1] b1 and2
apc_b2 [b1 ~pc2] b2 and2
apc_x1 [pc1 ~pc0] dec1 xor2
apc_x2 [pc2 b1] dec2 xor2
apc_x3 [pc3 b2] dec3 xor2
apc_l0 [tc p0] l0 and2
apc_l1 [tc p1] l1 and2
apc_l2 [tc p2] l2 and2
apc_l3 [tc p3] l3 and2
apc_k0 [~tc ~pc0] k0 and2
apc_k1 [~tc dec1] k1 and2
apc_k2 [~tc dec2] k2 and2
apc_k3 [~tc dec3] k3 and2
apc_n0 [l0 k0] pn0 or2
apc_n1 [l1 k1] pn1 or2
apc_n2 [l2 k2] pn2 or2
apc_n3 [l3 k3] pn3 or2
apc_ff0 pn0 q2 null ~div_rst_n pc0 null flop
apc_ff1 pn1 q2 null ~div_rst_n pc1 null flop
apc_ff2 pn2 q2 null ~div_rst_n pc2 null flop
apc_ff3 pn3 q2 null ~div_rst_n pc3 null flop

* swallow counter: loads S with P, counts down to 0 and holds; mc while not 0
asc_mc [sc0 sc1] mc or2
asc_d0 [sc1 ~sc0] sdec0 and2
asc_d1 [sc1 sc0] sdec1 and2
asc_l0 [tc s0] sl0 and2
asc_l1 [tc s1] sl1 and2
asc_k0 [~tc sdec0] sk0 and2
asc_k1 [~tc sdec1] sk1 and2
asc_n0 [sl0 sk0] sn0 or2
asc_n1 [sl1 sk1] sn1 or2
asc_ff0 sn0 q2 null ~div_rst_n sc0 null flop
asc_ff1 sn1 q2 null ~div_rst_n sc1 null flop

* divided output: tc retimed on pout, with the clock delay that fit.sp sets from the
* divider's measured delay
adiv tc q2 null ~div_rst_n div_d null divflop

* Only one ring crossing in a divided period launches a divided edge: the one that
* raises pout (q2) while tc is high, which comes while q1 is high and q2 low. The ring
* keeps its fine steps after a crossing for that one alone; taken at every crossing while
* tc was high, they gave a lock run at N = 18 2.3 times the time points of none (doc/model.rst)
afine_g [tc q1 ~q2] fine_d and3
.model and3 d_and(rise_delay=2e-12 fall_delay=2e-12)
afine [fine_d] [fine_a] toanalog

* detector: two flops and a delayed reset; pfd_en low holds both reset
apfd_up ones ref_d null pfd_clear up_d null pfd_flop
apfd_dn ones div_d null pfd_clear dn_d null pfd_flop
apfd_both [up_d dn_d] both pfd_reset
apfd_clear [both ~pfd_en] pfd_clear pfd_or
.model pfd_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
apfd_out [up_d dn_d] [up_a dn_a] toanalog
* A time point at the end of each pump ramp. Without one the step that follows a ramp's
* start can cover the whole ramp, and trap then spreads the current's fall over that step.
apfd_up_end up_d up_end ramp_end
apfd_dn_end dn_d dn_end ramp_end
apfd_ends [up_end dn_end] [up_end_a dn_end_a] toanalog
.model ramp_end d_buffer(rise_delay=1e-12 fall_delay=1e-12)

* pump: the fitted current source (bpump) comes with the fit; here the code and the
* preset switches to the taps
bcode code 0 v = (v(icp0_a) + 2 * v(icp1_a) + 4 * v(icp2_a) + 8 * v(icp3_a)) / vdd
bpreset 0 vctrl i = (v(pre_lo_a) * (v(vlo) - v(vctrl)) + v(pre_mid_a) * (v(vmid) - v(vctrl))
+ + v(pre_hi_a) * (v(vhi) - v(vctrl))) / (vdd * preset_ohm)
vvlo vlo 0 {vlo}
vvmid vmid 0 {vmid}
vvhi vhi 0 {vhi}
cw_vctrl vctrl 0 {1f*wire}
cw_vmid vmid 0 {1f*wire}

* filter on transistors
xlpf vctrl cal_a calb_a vmid vdd 0 lpf

.include fit.sp
.include control.sp
