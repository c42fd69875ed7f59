* -----------------------------------------------------------------------------
* wires_dco.spice  wire loads of the oscillator composition from its layout
* -----------------------------------------------------------------------------

.subckt wires_dco p0 p1 p2 p3 n0 n1 n2 n3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ cka_p cka_n ckb_p ckb_n dummy1a_p dummy1a_n dummy1b_p dummy1b_n dummy2a_p dummy2a_n dummy2b_p dummy2b_n
+ dummy3a_p dummy3a_n dummy3b_p dummy3b_n
+ vbn vbd vfine vlatch fine_sum fine_dump VSS

* Ring nodes: the stage's output, the next stage's input, the bank and three
* tap buffers as extracted (make layout), and 86 um of routes between them
* in the floorplan sketch, doc/layout.md sections 4 and 5
Cwire_p0         p0         VSS 17.9f   $ cells 9.3 fF, routes 8.6 fF
Cwire_p1         p1         VSS 17.9f   $ cells 9.3 fF, routes 8.6 fF
Cwire_p2         p2         VSS 17.9f   $ cells 9.3 fF, routes 8.6 fF
Cwire_p3         p3         VSS 17.9f   $ cells 9.3 fF, routes 8.6 fF
Cwire_n0         n0         VSS 17.9f   $ cells 9.4 fF, routes 8.6 fF
Cwire_n1         n1         VSS 17.9f   $ cells 9.4 fF, routes 8.6 fF
Cwire_n2         n2         VSS 17.9f   $ cells 9.4 fF, routes 8.6 fF
Cwire_n3         n3         VSS 17.9f   $ cells 9.4 fF, routes 8.6 fF

* Coupling within each pair, mostly the cross-coupled latch of its stage
Cpair_0          p0         n0  0.8f    $ cml_stage 0.71 fF, next stage 0.02 fF, taps 0.09 fF
Cpair_1          p1         n1  0.8f    $ cml_stage 0.71 fF, next stage 0.02 fF, taps 0.09 fF
Cpair_2          p2         n2  0.8f    $ cml_stage 0.71 fF, next stage 0.02 fF, taps 0.09 fF
Cpair_3          p3         n3  0.8f    $ cml_stage 0.71 fF, next stage 0.02 fF, taps 0.09 fF

* Tap and clock outputs: the tap buffer's own wiring and 10 um to the
* samplers' edge of the core
Cwire_tap0       tap0       VSS 2.4f    $ tap_buffer 1.35 fF, route 1.05 fF
Cwire_tap1       tap1       VSS 2.4f    $ tap_buffer 1.35 fF, route 1.05 fF
Cwire_tap2       tap2       VSS 2.4f    $ tap_buffer 1.35 fF, route 1.05 fF
Cwire_tap3       tap3       VSS 2.4f    $ tap_buffer 1.35 fF, route 1.05 fF
Cwire_tap4       tap4       VSS 2.4f    $ tap_buffer 1.35 fF, route 1.05 fF
Cwire_tap5       tap5       VSS 2.4f    $ tap_buffer 1.35 fF, route 1.05 fF
Cwire_tap6       tap6       VSS 2.4f    $ tap_buffer 1.35 fF, route 1.05 fF
Cwire_tap7       tap7       VSS 2.4f    $ tap_buffer 1.35 fF, route 1.05 fF
Cwire_cka_p      cka_p      VSS 2.4f    $ tap_buffer 1.35 fF, route 1.05 fF
Cwire_cka_n      cka_n      VSS 2.4f    $ tap_buffer 1.35 fF, route 1.05 fF
Cwire_ckb_p      ckb_p      VSS 2.4f    $ tap_buffer 1.35 fF, route 1.05 fF
Cwire_ckb_n      ckb_n      VSS 2.4f    $ tap_buffer 1.35 fF, route 1.05 fF

* Dummy buffer outputs, the tap buffer's own wiring alone
Cwire_dummy1a_p  dummy1a_p  VSS 1.35f   $ tap_buffer
Cwire_dummy1a_n  dummy1a_n  VSS 1.35f   $ tap_buffer
Cwire_dummy1b_p  dummy1b_p  VSS 1.35f   $ tap_buffer
Cwire_dummy1b_n  dummy1b_n  VSS 1.35f   $ tap_buffer
Cwire_dummy2a_p  dummy2a_p  VSS 1.35f   $ tap_buffer
Cwire_dummy2a_n  dummy2a_n  VSS 1.35f   $ tap_buffer
Cwire_dummy2b_p  dummy2b_p  VSS 1.35f   $ tap_buffer
Cwire_dummy2b_n  dummy2b_n  VSS 1.35f   $ tap_buffer
Cwire_dummy3a_p  dummy3a_p  VSS 1.35f   $ tap_buffer
Cwire_dummy3a_n  dummy3a_n  VSS 1.35f   $ tap_buffer
Cwire_dummy3b_p  dummy3b_p  VSS 1.35f   $ tap_buffer
Cwire_dummy3b_n  dummy3b_n  VSS 1.35f   $ tap_buffer

* Bias lines, estimates until the DAC array and the mirrors are drawn
Cwire_vbn        vbn        VSS 5f      $ estimate
Cwire_vbd        vbd        VSS 5f      $ estimate
Cwire_vfine      vfine      VSS 5f      $ estimate
Cwire_vlatch     vlatch     VSS 5f      $ estimate
Cwire_fine_sum   fine_sum   VSS 5f      $ estimate
Cwire_fine_dump  fine_dump  VSS 5f      $ estimate
.ends wires_dco
