* -----------------------------------------------------------------------------
* wires_top.spice   estimated wire loads of the analog top
* -----------------------------------------------------------------------------

.subckt wires_top b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 en vbn VSS

* Code lines from the drivers
Cb0  b0  VSS 15f
Cb1  b1  VSS 15f
Cb2  b2  VSS 15f
Cb3  b3  VSS 15f
Cb4  b4  VSS 15f
Cb5  b5  VSS 15f
Cf0  f0  VSS 15f
Cf1  f1  VSS 15f
Cf2  f2  VSS 15f
Cf3  f3  VSS 15f
Cf4  f4  VSS 15f
Cf5  f5  VSS 15f
Cf6  f6  VSS 15f
Cen  en  VSS 15f
Cvbn vbn VSS 10f
.ends wires_top

.subckt wires_filter bypass vbd VSS

* Bypass from its driver, routed as a code line
Cbypass bypass VSS 15f

* vbd from bias_gen to the filter, beside vbn
Cvbd    vbd    VSS 5f
.ends wires_filter

.subckt wires_detector fref_i dclk dclk_b ckr c0 c1 c2 c3 c4 cnt0 cnt1 cnt2
+ cnt3 cnt4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tap0 tap1 tap2 tap3 tap4 tap5 tap6
+ tap7 fref_b replica fref_r VSS

* Reference across eight samplers and the retime flop
Cfref  fref_i VSS 30f

* Internal clock
Cdclk  dclk   VSS 8f
Cdclkb dclk_b VSS 4f
Cckr   ckr    VSS 8f

* Reference replica path, laid out as the internal clock
Cfref_b  fref_b  VSS 4f
Creplica replica VSS 8f
Cfref_r  fref_r  VSS 4f

* Counter to count register
Cc0 c0 VSS 3f
Cc1 c1 VSS 3f
Cc2 c2 VSS 3f
Cc3 c3 VSS 3f
Cc4 c4 VSS 3f

* Routes into the logic
Ccnt0 cnt0 VSS 20f
Ccnt1 cnt1 VSS 20f
Ccnt2 cnt2 VSS 20f
Ccnt3 cnt3 VSS 20f
Ccnt4 cnt4 VSS 20f
Cph0  ph0  VSS 20f
Cph1  ph1  VSS 20f
Cph2  ph2  VSS 20f
Cph3  ph3  VSS 20f
Cph4  ph4  VSS 20f
Cph5  ph5  VSS 20f
Cph6  ph6  VSS 20f
Cph7  ph7  VSS 20f

* Taps to samplers
Ctap0 tap0 VSS 6f
Ctap1 tap1 VSS 6f
Ctap2 tap2 VSS 6f
Ctap3 tap3 VSS 6f
Ctap4 tap4 VSS 6f
Ctap5 tap5 VSS 6f
Ctap6 tap6 VSS 6f
Ctap7 tap7 VSS 6f
.ends wires_detector
