* kc_channel input offset: trip current less the threshold
* ============================================================================
* offset.sp  Photocurrent swept up and down from -10 to +16 uA
* ============================================================================
* The sweep is wide enough that every mismatch sample trips inside it
* (design review, DR-8). The first sweep finds the trip to 50 nA, the second
* refines it to 10 nA, and the trip is where OUT rises through VDD12/2. The
* sweep down gives the falling trip, and the hysteresis is the difference.

.param ithr=3u ibias=20u cpad=200f
.csparam ithr_a={ithr}

Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Ib    0 ibias dc {ibias}
Ith   0 ith   dc {ithr}
Iph   pad 0   dc 0
Cpad  pad 0 {cpad}
Xdut  pad ith ibias out vdd25 vdd12 0 kc_channel

.control
* Vectors live in the plot of their sweep, so the levels and trips are kept
* in variables across the four sweeps.

* Coarse sweep up
dc Iph -10u 16u 50n
let level = v(vdd12)[0]/2
set half = $&level
meas dc coarse when v(out)=$half rise=1
let start = coarse - 0.2u
let stop  = coarse + 0.2u

* Fine sweep up around the coarse trip
dc Iph $&start $&stop 10n
meas dc trip when v(out)=$half rise=1
set up = $&trip

* Sweep down
dc Iph 16u -10u -50n
meas dc coarse when v(out)=$half fall=1
let start = coarse + 0.2u
let stop  = coarse - 0.2u
dc Iph $&start $&stop -10n
meas dc trip when v(out)=$half fall=1
set down = $&trip

let input_ua = ($up - ithr_a)*1e6
let hysteresis_ua = ($up - $down)*1e6
print input_ua hysteresis_ua
.endc
.end
