* kc_comparator headroom of the input core
* ============================================================================
* headroom.sp  Smallest margin of the headroom rules at -3.5 uA and zero input
* ============================================================================
* The rules are those of the architecture, section 2.5. The drain voltage of
* P2 and of N2, which is VDD12 less MID and MID, keeps 0.25 V at -3.5 uA and
* at zero input. The stack source PB keeps 0.05 V above its saturation
* voltage at -3.5 uA, and so does the sink NS. XRB and XRS copy PB and NS at
* the bias that they have in the core, because the core's own devices are
* renamed after extraction and their vdss cannot be probed there.

.param iref=1.7u

Vdd   vdd  0 {vdd}
Vf    vddf 0 {vdd}
Iref  iref 0 {iref}
Xdut  y iref out vddf vdd 0 kc_comparator
Iin   0 y dc 0

* Copies of PB and NS
Egn   gn   0 vol='v(xdut.gn)'
Egp   gp   0 vol='v(xdut.gp)'
Enb   nb   0 vol='v(xdut.nb)'
XRB   gn   iref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
XRS   gp   nb   0   0   sg13_lv_nmos w=2u l=0.5u ng=2

.control
save all @n.xrb.nsg13_lv_pmos[vdss] @n.xrs.nsg13_lv_nmos[vdss]

* Input from -3.5 uA to +0.1 uA in 0.1 uA steps, so that point 0 is the
* threshold drawn from Y, point 35 is zero input and the neighbours of
* each give the gain.
dc Iin -3.5u 0.1u 0.1u
let top   = v(vdd)[0]
let mid   = v(xdut.mid)
let yy    = v(y)
let pb_margin = top - v(xdut.gn)[0] - abs(@n.xrb.nsg13_lv_pmos[vdss][0]) - 0.05
let ns_margin = v(xdut.gp)[0] - @n.xrs.nsg13_lv_nmos[vdss][0] - 0.05
let gain_thr  = abs((mid[1] - mid[0])/(yy[1] - yy[0]))
let gain_zero = abs((mid[36] - mid[35])/(yy[36] - yy[35]))

* Smallest margin, in volts
* The control language's min() takes one vector, so each pair is compared.
let margin_v = mid[35] - 0.25
let next = top - mid[35] - 0.25
let margin_v = margin_v + (next - margin_v)*(next lt margin_v)
let next = mid[0] - 0.25
let margin_v = margin_v + (next - margin_v)*(next lt margin_v)
let next = top - mid[0] - 0.25
let margin_v = margin_v + (next - margin_v)*(next lt margin_v)
let margin_v = margin_v + (pb_margin - margin_v)*(pb_margin lt margin_v)
let margin_v = margin_v + (ns_margin - margin_v)*(ns_margin lt margin_v)
let gain = gain_zero + (gain_thr - gain_zero)*(gain_thr lt gain_zero)
print margin_v
print gain
print pb_margin
print ns_margin
.endc
.end
