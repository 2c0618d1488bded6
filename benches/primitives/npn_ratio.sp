* kc_npn_array_multi emitter current ratio of the 4:1 pair
* ============================================================================
* npn_ratio.sp  Emitter current ratio of the 4:1 pair at equal Vbe
* ============================================================================
* 10 uA from vdd flows into the collector of the unit device QB. Two unity
* buffers copy that collector's voltage to the shared base and to QA's
* collector, so QB is diode-connected without losing the base currents, and
* the pair has equal Vbe and equal Vce. ratio_error_pct is the ratio of the
* emitter currents against 4, positive where the four-emitter device
* carries more.

.param iunit=10u

Vdd   vdd 0 {vdd}
Iref  vdd cb dc {iunit}
Eb    b 0 cb 0 1
Eca   ca 0 cb 0 1
Vea   ea 0 0
Veb   eb 0 0
Xdut  ca cb b ea eb 0 kc_npn_array_multi

.control
op
let ie_a_ua = i(vea) * 1e6
let ie_b_ua = i(veb) * 1e6
let vbe_mv = v(b) * 1e3
let ratio_error_pct = (i(vea) / i(veb) / 4 - 1) * 100
print ie_a_ua ie_b_ua vbe_mv
print ratio_error_pct
.endc
.end
