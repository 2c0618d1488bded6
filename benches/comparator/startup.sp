* kc_comparator start-up with VDD12 ramped and IREF 1 us later
* ============================================================================
* startup.sp  Device voltages and OUT settling at power-up
* ============================================================================
* VDD12 and VDDF ramp from 0 to vdd over 1 us. IREF and the threshold current
* that the buffer draws from Y arrive together 1 us after the ramp ends, as
* the shared bias reaches the channel. OUT must be low and stay low within
* 1 us of IREF. The post script reads stress.raw and prints the largest
* gate-source and gate-drain voltage of any device.

.param iref=1.7u ithr=3u cy=20f tramp=1u tbias=2u

Vdd   vdd  0 pwl(0 0 {tramp} {vdd})
Vf    vddf 0 pwl(0 0 {tramp} {vdd})
Iref  iref 0 pwl(0 0 {tbias} 0 {tbias + 10n} {iref})
Iin   y    0 pwl(0 0 {tbias} 0 {tbias + 10n} {ithr})
Xdut  y iref out vddf vdd 0 kc_comparator
Cy    y    0 {cy}
Cl    out  0 20f

.control
tran 1n 4u 0 2n
write stress.raw
let low = 0.2*v(vdd)[length(v(vdd)) - 1]

* Settling after IREF arrives
* The last crossing of the low level is preset to the arrival of IREF, so
* that an OUT that never rises after it reads as settled at once. An OUT
* still above the low level at the end reads as the whole 2 us window.
let last = 2u
meas tran last when v(out)=$&low cross=last from=2u to=4u
meas tran out_end find v(out) at=4u
let settle_us = (last - 2u)*1e6 + (out_end gt low)*(2 - (last - 2u)*1e6)
print settle_us
.endc
.end
