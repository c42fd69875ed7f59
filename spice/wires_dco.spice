* -----------------------------------------------------------------------------
* wires_dco.spice  wire loads of the oscillator composition from its layout
* -----------------------------------------------------------------------------

.subckt wires_dco p0 p1 p2 p3 n0 n1 n2 n3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ cka_p cka_n ckb_p ckb_n dummy1a_p dummy1a_n dummy1b_p dummy1b_n dummy2a_p dummy2a_n dummy2b_p dummy2b_n
+ dummy3a_p dummy3a_n dummy3b_p dummy3b_n
+ vbn vbd vfine vlatch fine_sum fine_dump VSS

* Ring nodes as extracted from the drawn dco_ring (make layout on 389b64a,
* doc/layout.md section 4), less the part to the partner, which Cpair holds
Cwire_p0         p0         VSS 18.55f  $ dco_ring
Cwire_p1         p1         VSS 19.46f  $ dco_ring
Cwire_p2         p2         VSS 18.55f  $ dco_ring
Cwire_p3         p3         VSS 18.83f  $ dco_ring
Cwire_n0         n0         VSS 19.19f  $ dco_ring
Cwire_n1         n1         VSS 19.02f  $ dco_ring
Cwire_n2         n2         VSS 19.18f  $ dco_ring
Cwire_n3         n3         VSS 19.53f  $ dco_ring

* Coupling within each pair, as extracted from dco_ring
Cpair_0          p0         n0  2.02f   $ dco_ring
Cpair_1          p1         n1  2.07f   $ dco_ring
Cpair_2          p2         n2  2.02f   $ dco_ring
Cpair_3          p3         n3  2.09f   $ dco_ring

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

* Bias lines: the drawn dac_array (make layout on 49ec680) where it holds
* the whole line, plus 5 fF for the links to the ring, which are not drawn
Cwire_vbn        vbn        VSS 5f      $ estimate
Cwire_vbd        vbd        VSS 360f    $ dac_array 359.8 fF
Cwire_vfine      vfine      VSS 28f     $ dac_array 23.4 fF, link 5 fF
Cwire_vlatch     vlatch     VSS 29f     $ dac_array 24.2 fF, link 5 fF
Cwire_fine_sum   fine_sum   VSS 163f    $ dac_array 162.6 fF
Cwire_fine_dump  fine_dump  VSS 149f    $ dac_array 148.5 fF
.ends wires_dco
