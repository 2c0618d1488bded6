* kc_comparator follower idle current
* ============================================================================
* idle.sp  Current of the follower N1 with no input current
* ============================================================================
* VDDF feeds the drain of N1 alone, so its current is the follower idle.

.param iref=1.7u

Vdd   vdd  0 {vdd}
Vf    vddf 0 {vdd}
Iref  iref 0 {iref}
Xdut  y iref out vddf vdd 0 kc_comparator
Iin   0 y dc 0

.control
op
let follower_ua = -i(vf)*1e6
print follower_ua
.endc
.end
