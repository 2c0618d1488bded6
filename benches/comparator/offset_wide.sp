* kc_comparator input trip over a wide range
* ============================================================================
* offset_wide.sp  Trip point from -40 uA to +40 uA, for mismatch samples
* ============================================================================
* A sample whose OUT never rises in the range reads as a trip of 99 uA, so
* that it counts in the statistics instead of voiding the run.

.param iref=1.7u cy=20f

Vdd   vdd  0 {vdd}
Vf    vddf 0 {vdd}
Iref  iref 0 {iref}
Xdut  y iref out vddf vdd 0 kc_comparator
Cy    y    0 {cy}
Cl    out  0 20f
Iin   0 y dc 0

.control
dc Iin -40u 40u 20n
let half = v(vdd)[0]/2
let trip = 99u
meas dc trip when v(out)=$&half rise=1
let wide_ua = trip*1e6
print wide_ua
.endc
.end
