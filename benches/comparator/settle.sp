* kc_comparator output edges after a long input step
* ============================================================================
* settle.sp  Output edges of one 30 ns input pulse of 1 uA
* ============================================================================
* The input steps from -overdrive to +overdrive at 5 ns and back at 35 ns.
* OUT must rise once and fall once. Every further crossing of VDD12/2 up to
* 60 ns is an extra edge (design review, finding RC-2).

.param iref=1.7u cy=20f overdrive=1u

Vdd   vdd  0 {vdd}
Vf    vddf 0 {vdd}
Iref  iref 0 {iref}
Xdut  y iref out vddf vdd 0 kc_comparator
Cy    y    0 {cy}
Cl    out  0 20f
Iin   0 y pwl(0 {-overdrive} 5n {-overdrive} 5.02n {overdrive} 35n {overdrive} 35.02n {-overdrive})

.control
tran 5p 60n
let half  = v(vdd)[0]/2
let above = v(out) gt half
let count = 0
let index = 1
let size  = length(above)

* Count crossings
while index lt size
  let count = count + (above[index] ne above[index - 1])
  let index = index + 1
end
let extra_edges = count - 2 + (count lt 2)*(2 - count)*2
print extra_edges
.endc
.end
