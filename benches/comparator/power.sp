* kc_comparator static power and OUT at idle
* ============================================================================
* power.sp  Static power and OUT with no photocurrent above the trip
* ============================================================================
* With no photocurrent the buffer pulls the threshold current ithr out of Y.
* The power counts VDD12, VDDF and the reference current drawn from VDD12.

.param iref=1.7u ithr=3u

Vdd   vdd  0 {vdd}
Vf    vddf 0 {vdd}
Iref  iref 0 {iref}
Xdut  y iref out vddf vdd 0 kc_comparator
Iin   y 0 dc {ithr}

.control
op
let static_mw  = -(i(vdd) + i(vf))*v(vdd)*1e3
let out_idle_v = v(out)
print static_mw
print out_idle_v
.endc
.end
