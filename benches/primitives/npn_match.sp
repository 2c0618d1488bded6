* kc_npn_array_single Vbe difference of the matched set
* ============================================================================
* npn_match.sp  Vbe of two devices of the matched set at 10 uA
* ============================================================================
* The shared base and collector sit at vdd, and a 10 uA sink pulls each
* emitter. The devices are alike in the nominal models, so the difference
* is judged over mismatch samples.

.param iunit=10u

Vdd   vdd 0 {vdd}
Iea   ea 0 dc {iunit}
Ieb   eb 0 dc {iunit}
Iec   ec 0 dc {iunit}
Xdut  vdd vdd ea eb ec 0 kc_npn_array_single

.control
op
let vbe_a_mv = (v(vdd) - v(ea)) * 1e3
let vbe_b_mv = (v(vdd) - v(eb)) * 1e3
let vbe_difference_mv = vbe_a_mv - vbe_b_mv
print vbe_a_mv vbe_b_mv
print vbe_difference_mv
.endc
.end
