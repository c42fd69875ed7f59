* -----------------------------------------------------------------------------
* wires_dco.spice  estimated wire loads of the oscillator composition
* -----------------------------------------------------------------------------

.subckt wires_dco p0 p1 p2 p3 n0 n1 n2 n3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ cka_p cka_n ckb_p ckb_n dummy1a_p dummy1a_n dummy1b_p dummy1b_n dummy2a_p dummy2a_n dummy2b_p dummy2b_n
+ dummy3a_p dummy3a_n dummy3b_p dummy3b_n
+ vbn vbd vfine vlatch fine_sum fine_dump VSS

* Ring nodes, each to three buffers and its bank
Cwire_p0         p0         VSS 4f
Cwire_p1         p1         VSS 4f
Cwire_p2         p2         VSS 4f
Cwire_p3         p3         VSS 4f
Cwire_n0         n0         VSS 4f
Cwire_n1         n1         VSS 4f
Cwire_n2         n2         VSS 4f
Cwire_n3         n3         VSS 4f

* Tap and clock outputs
Cwire_tap0       tap0       VSS 3f
Cwire_tap1       tap1       VSS 3f
Cwire_tap2       tap2       VSS 3f
Cwire_tap3       tap3       VSS 3f
Cwire_tap4       tap4       VSS 3f
Cwire_tap5       tap5       VSS 3f
Cwire_tap6       tap6       VSS 3f
Cwire_tap7       tap7       VSS 3f
Cwire_cka_p      cka_p      VSS 3f
Cwire_cka_n      cka_n      VSS 3f
Cwire_ckb_p      ckb_p      VSS 3f
Cwire_ckb_n      ckb_n      VSS 3f

* Dummy buffer outputs
Cwire_dummy1a_p  dummy1a_p  VSS 3f
Cwire_dummy1a_n  dummy1a_n  VSS 3f
Cwire_dummy1b_p  dummy1b_p  VSS 3f
Cwire_dummy1b_n  dummy1b_n  VSS 3f
Cwire_dummy2a_p  dummy2a_p  VSS 3f
Cwire_dummy2a_n  dummy2a_n  VSS 3f
Cwire_dummy2b_p  dummy2b_p  VSS 3f
Cwire_dummy2b_n  dummy2b_n  VSS 3f
Cwire_dummy3a_p  dummy3a_p  VSS 3f
Cwire_dummy3a_n  dummy3a_n  VSS 3f
Cwire_dummy3b_p  dummy3b_p  VSS 3f
Cwire_dummy3b_n  dummy3b_n  VSS 3f

* Bias lines
Cwire_vbn        vbn        VSS 5f
Cwire_vbd        vbd        VSS 5f
Cwire_vfine      vfine      VSS 5f
Cwire_vlatch     vlatch     VSS 5f
Cwire_fine_sum   fine_sum   VSS 5f
Cwire_fine_dump  fine_dump  VSS 5f
.ends wires_dco
