* -----------------------------------------------------------------------------
* vintap_detector.spice   phase samplers, edge counter and retiming
* -----------------------------------------------------------------------------

.subckt vintap_detector fref ck_p ck_n vbn tap0 tap1 tap2 tap3 tap4 tap5 tap6
+ tap7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cnt0 cnt1 cnt2 cnt3 cnt4 VDD VSS

* Reference distribution
xfref fref VSS VSS VDD VDD fref_i sky130_fd_sc_hd__clkbuf_4

* Phase samplers
xs0 fref_i tap0 tap4 ph0 VDD VSS phase_sampler
xs1 fref_i tap1 tap5 ph1 VDD VSS phase_sampler
xs2 fref_i tap2 tap6 ph2 VDD VSS phase_sampler
xs3 fref_i tap3 tap7 ph3 VDD VSS phase_sampler
xs4 fref_i tap4 tap0 ph4 VDD VSS phase_sampler
xs5 fref_i tap5 tap1 ph5 VDD VSS phase_sampler
xs6 fref_i tap6 tap2 ph6 VDD VSS phase_sampler
xs7 fref_i tap7 tap3 ph7 VDD VSS phase_sampler

* Counter clock
xclock   ck_p ck_n vbn dclk VDD VSS clock_buffer
xdclk_b  dclk VSS VSS VDD VDD dclk_b sky130_fd_sc_hd__inv_2

* Reference replica of the counter clock path
* FREF reaches the retime flop through the same buffer and inverter as the
* counter clock, so the retiming edge keeps its place in sampler phase (code 4)
* at every DCO frequency and corner. The inputs are crossed so that every
* stage switches in the same direction as on the dclk_b rising edge.
* inv_2 gives the complement for the preamplifier, and the second inv_2 is
* the cell of xdclk_b.
xfref_b   fref_i VSS VSS VDD VDD fref_b sky130_fd_sc_hd__inv_2
xreplica  fref_b fref_i vbn replica VDD VSS replica_buffer
xfref_r   replica VSS VSS VDD VDD fref_r sky130_fd_sc_hd__inv_2

* Edge count and retiming
xcount  dclk c0 c1 c2 c3 c4 VDD VSS edge_counter
xretime fref_r dclk_b ckr VDD VSS retime_flop
xr0 c0 ckr cnt0 VDD VSS retime_flop
xr1 c1 ckr cnt1 VDD VSS retime_flop
xr2 c2 ckr cnt2 VDD VSS retime_flop
xr3 c3 ckr cnt3 VDD VSS retime_flop
xr4 c4 ckr cnt4 VDD VSS retime_flop

* Wire loads
xwires fref_i dclk dclk_b ckr c0 c1 c2 c3 c4 cnt0 cnt1 cnt2 cnt3 cnt4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ fref_b replica fref_r VSS wires_detector
.ends vintap_detector
