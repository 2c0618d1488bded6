* kc_comparator delay at 1 uA overdrive into 20 fF
* ============================================================================
* delay.sp  Rising and falling delay of kc_comparator
* ============================================================================
* The input steps from -overdrive to +overdrive and back with 50 ps edges.
* Each delay is timed from the input crossing zero, the trip, to OUT crossing
* VDD12/2.

.param iref=1.7u overdrive=1u cy=20f cload=20f

Vdd   vdd  0 {vdd}
Vf    vddf 0 {vdd}
Iref  iref 0 {iref}
Xdut  y iref out vddf vdd 0 kc_comparator
Cy    y    0 {cy}
Cl    out  0 {cload}
Iin   0 y pwl(0 {-overdrive} 10n {-overdrive} 10.05n {overdrive} 20n {overdrive} 20.05n {-overdrive})

.control
tran 5p 30n
let half = v(vdd)[0]/2

* Edge times
* Each edge is preset to the end of its window, so that an edge that never
* comes reads as a 10 ns delay and fails the limit instead of voiding the run.
let out_rise = 20n
let out_fall = 30n
meas tran out_rise when v(out)=$&half rise=1 from=10n to=20n
meas tran out_fall when v(out)=$&half fall=1 from=20n to=30n

* Delays
let tpd_rise_ns = (out_rise - 10.025n)*1e9
let tpd_fall_ns = (out_fall - 20.025n)*1e9
let tpd_ns      = tpd_rise_ns + (tpd_fall_ns - tpd_rise_ns)*(tpd_fall_ns gt tpd_rise_ns)
print tpd_rise_ns
print tpd_fall_ns
print tpd_ns
.endc
.end
