* kc_channel static power and OUT at idle
* ============================================================================
* power.sp  Static power of both supplies and IBIAS, no photocurrent
* ============================================================================
* IBIAS counts at VDD25, as the shared bias generator draws it from there.
* Its source hangs from VSS and its power is added to the supplies', because
* with the source on VDD25 the operating point at fast_hot does not converge.
* The threshold current comes from outside the channel and does not count.
* Iph is the detector at no light.

.param ithr=3u ibias=20u
.csparam ibias_a={ibias}

Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Ib    0 ibias dc {ibias}
Ith   0 ith   dc {ithr}
Xdut  pad ith ibias out vdd25 vdd12 0 kc_channel
Iph   0 pad dc 0

.control
op
let static_mw  = (-i(vdd25)*v(vdd25) - i(vdd12)*v(vdd12) + ibias_a*v(vdd25))*1e3
let out_idle_v = v(out)
print static_mw
print out_idle_v
.endc
.end
