* -----------------------------------------------------------------------------
* vintap_analog.spice   analog top of the VINTAP clock generator
* -----------------------------------------------------------------------------

.subckt vintap_analog fref en_in bypass_in bi0 bi1 bi2 bi3 bi4 bi5 fi0 fi1 fi2 fi3 fi4
+ fi5 fi6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cnt0 cnt1 cnt2 cnt3 cnt4 clk_out VDD VSS

* Code drivers
xen  en_in VSS VSS VDD VDD en sky130_fd_sc_hd__buf_2
xbypass bypass_in VSS VSS VDD VDD bypass sky130_fd_sc_hd__buf_2
xb0  bi0   VSS VSS VDD VDD b0 sky130_fd_sc_hd__buf_2
xb1  bi1   VSS VSS VDD VDD b1 sky130_fd_sc_hd__buf_2
xb2  bi2   VSS VSS VDD VDD b2 sky130_fd_sc_hd__buf_2
xb3  bi3   VSS VSS VDD VDD b3 sky130_fd_sc_hd__buf_2
xb4  bi4   VSS VSS VDD VDD b4 sky130_fd_sc_hd__buf_2
xb5  bi5   VSS VSS VDD VDD b5 sky130_fd_sc_hd__buf_2
xf0  fi0   VSS VSS VDD VDD f0 sky130_fd_sc_hd__buf_2
xf1  fi1   VSS VSS VDD VDD f1 sky130_fd_sc_hd__buf_2
xf2  fi2   VSS VSS VDD VDD f2 sky130_fd_sc_hd__buf_2
xf3  fi3   VSS VSS VDD VDD f3 sky130_fd_sc_hd__buf_2
xf4  fi4   VSS VSS VDD VDD f4 sky130_fd_sc_hd__buf_2
xf5  fi5   VSS VSS VDD VDD f5 sky130_fd_sc_hd__buf_2
xf6  fi6   VSS VSS VDD VDD f6 sky130_fd_sc_hd__buf_2

* Bias and oscillator. The tails and DAC units take the filtered lines, the
* detector and clock buffer the bias itself.
xbias en vbn vbd VDD VSS bias_gen
xfilter bypass vbn vbd vbn_filtered vbd_filtered VDD VSS bias_filter
xdco en b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 vbn_filtered vbd_filtered
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 cka_p cka_n ckb_p ckb_n VDD VSS dco_core

* Detector
xdetector fref ckb_p ckb_n vbn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cnt0 cnt1 cnt2 cnt3 cnt4 VDD VSS vintap_detector

* Output clock
xclk_out cka_p cka_n vbn clk_out VDD VSS clock_buffer

* Wire loads
xwires b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 en vbn VSS wires_top
xwires_filter bypass vbd VSS wires_filter
.ends vintap_analog
