* kc_comparator input trip offset
* ============================================================================
* offset.sp  Input current where OUT rises through VDD12/2
* ============================================================================

.param iref=1.7u cy=20f

Vdd   vdd  0 {vdd}
Vf    vddf 0 {vdd}
Iref  iref 0 {iref}
Xdut  y iref out vddf vdd 0 kc_comparator
Cy    y    0 {cy}
Cl    out  0 20f
Iin   0 y dc 0

.dc Iin -1u 1u 2n
.meas dc trip     when v(out)='vdd/2' rise=1
.meas dc input_ua param='trip*1e6'
.end
