* -----------------------------------------------------------------------------
* loop_model.spice   behavioural oscillator and detector of the loop
* -----------------------------------------------------------------------------

* Phase integrator: the node voltage of Cphase counts DCO cycles. Taps are
* the signs of sines of that phase, so the eight taps are exactly one eighth
* of a period apart. The band stays at its preset in the runs that use this
* model, so only its line through fine 64 is kept: centre (Hz at fine 64)
* and gain (Hz a fine code), both measured at the corner.
.subckt dco_model f0 f1 f2 f3 f4 f5 f6 dco tapd0 tapd1 tapd2 tapd3 tapd4 tapd5
+ tapd6 tapd7 dclk_d tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ck_p ck_n
+ centre=800e6 gain=0.63e6 clock_delay=0 common=1.3 swing=0.25

* Code to frequency
* The phase starts at zero; the current starts after the operating point
Bfrequency 0 phase I = (time > 0 ? 1e-12 : 0)*( {centre}
+ + {gain}*((v(f0) > 0.9 ? 1 : 0) + (v(f1) > 0.9 ? 2 : 0) + (v(f2) > 0.9 ? 4 : 0)
+ + (v(f3) > 0.9 ? 8 : 0) + (v(f4) > 0.9 ? 16 : 0) + (v(f5) > 0.9 ? 32 : 0)
+ + (v(f6) > 0.9 ? 64 : 0) - 64) )
Cphase phase 0 1p
Rphase phase 0 1e15

* Taps
Bsine0 sine0 0 V = sin(2*pi*v(phase))
Bsine1 sine1 0 V = sin(2*pi*(v(phase) - 0.125))
Bsine2 sine2 0 V = sin(2*pi*(v(phase) - 0.25))
Bsine3 sine3 0 V = sin(2*pi*(v(phase) - 0.375))
asigns [sine0 sine1 sine2 sine3] [tapd0 tapd1 tapd2 tapd3] sign
.model sign adc_bridge(in_low=-1e-3 in_high=1e-3 rise_delay=1e-12 fall_delay=1e-12)
acomplement0 tapd0 tapd4 complement
acomplement1 tapd1 tapd5 complement
acomplement2 tapd2 tapd6 complement
acomplement3 tapd3 tapd7 complement
.model complement d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* Analog taps at the levels of the tap buffers
Btap0 tap0 0 V = {common} + {swing}*sin(2*pi*v(phase))
Btap1 tap1 0 V = {common} + {swing}*sin(2*pi*(v(phase) - 0.125))
Btap2 tap2 0 V = {common} + {swing}*sin(2*pi*(v(phase) - 0.25))
Btap3 tap3 0 V = {common} + {swing}*sin(2*pi*(v(phase) - 0.375))
Btap4 tap4 0 V = {common} - {swing}*sin(2*pi*v(phase))
Btap5 tap5 0 V = {common} - {swing}*sin(2*pi*(v(phase) - 0.125))
Btap6 tap6 0 V = {common} - {swing}*sin(2*pi*(v(phase) - 0.25))
Btap7 tap7 0 V = {common} - {swing}*sin(2*pi*(v(phase) - 0.375))
Bck_p ck_p 0 V = {common} + {swing}*sin(2*pi*v(phase))
Bck_n ck_n 0 V = {common} - {swing}*sin(2*pi*v(phase))

* Clock to the counter
aclock tapd0 dclk_d clock
.model clock d_buffer(rise_delay={clock_delay+1e-12} fall_delay={clock_delay+1e-12})

adco [tapd0] [dco] level
.model level dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends dco_model

* Samplers on the FREF rising edge, an edge counter, the retime flop on the
* clock's falling edge and the count register on its output.
.subckt detector_model fref_d dclk_d tapd0 tapd1 tapd2 tapd3 tapd4 tapd5 tapd6
+ tapd7 ph_d0 ph_d1 ph_d2 ph_d3 ph_d4 ph_d5 ph_d6 ph_d7 cnt_d0 cnt_d1 cnt_d2
+ cnt_d3 cnt_d4

* Samplers
asample0 tapd0 fref_d null null ph_d0 null flop
asample1 tapd1 fref_d null null ph_d1 null flop
asample2 tapd2 fref_d null null ph_d2 null flop
asample3 tapd3 fref_d null null ph_d3 null flop
asample4 tapd4 fref_d null null ph_d4 null flop
asample5 tapd5 fref_d null null ph_d5 null flop
asample6 tapd6 fref_d null null ph_d6 null flop
asample7 tapd7 fref_d null null ph_d7 null flop

* Edge counter
acount0 next0 dclk_d null null c0 next0 flop
acount1 next1 dclk_d null null c1 null flop
acount2 next2 dclk_d null null c2 null flop
acount3 next3 dclk_d null null c3 null flop
acount4 next4 dclk_d null null c4 null flop
axor1 [c1 c0] next1 xor
acarry1 [c1 c0] carry1 and
axor2 [c2 carry1] next2 xor
acarry2 [c2 carry1] carry2 and
axor3 [c3 carry2] next3 xor
acarry3 [c3 carry2] carry3 and
axor4 [c4 carry3] next4 xor

* Retime flop and count register
ainvert dclk_d dclk_b inverter
aretime fref_d dclk_b null null ckr null flop
aregister0 c0 ckr null null cnt_d0 null flop
aregister1 c1 ckr null null cnt_d1 null flop
aregister2 c2 ckr null null cnt_d2 null flop
aregister3 c3 ckr null null cnt_d3 null flop
aregister4 c4 ckr null null cnt_d4 null flop

.model flop d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model xor d_xor(rise_delay=10e-12 fall_delay=10e-12)
.model and d_and(rise_delay=10e-12 fall_delay=10e-12)
.model inverter d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.ends detector_model
