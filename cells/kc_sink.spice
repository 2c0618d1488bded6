* ============================================================================
* kc_sink.spice  Current sink with a regulated cascode
* ============================================================================
* MS sinks the current that VG sets from D through the cascode MK. The
* amplifier AN, AP holds MS's drain S where AN carries AP's current, by
* driving MK's gate, so the sink's output conductance is that of the
* cascode divided by the amplifier's gain. The amplifier runs from VDD12,
* so that MK's thin gate never sees VDD25.

.subckt kc_sink D VG VBP VDD12 VSS
XMS    S    VG   VSS   VSS   sg13_lv_nmos w=72u   l=1u    ng=18
XMK    D    G    S     VSS   sg13_lv_nmos w=8u    l=0.5u  ng=4

* Amplifier, common source with a PMOS load, both long for gain
XAN    G    S    VSS   VSS   sg13_lv_nmos w=1.5u  l=9u    ng=1
XAP    G    VBP  VDD12 VDD12 sg13_lv_pmos w=1u    l=12u   ng=1

* The amplifier's output is held by about 100 fF to VSS, so that its loop
* is slow and the sink stays passive at D. Without it, D showed a negative
* conductance of about 23 uS from 3 to 400 MHz.
XCG    G    VSS  cap_cmim w=8u l=8u
.ends kc_sink
