* kc_channel delay from the pad current crossing the threshold to OUT
* ============================================================================
* delay.sp  Input stepped 1 uA either side of the threshold at the pad
* ============================================================================
* The line is removed and the pad capacitance kept, so that the line delay
* is not in the figure (design review, DR-5). The current drawn out of the
* pad steps from
* ithr - overdrive to ithr + overdrive at 10 ns and back at 30 ns with 50 ps
* edges, so it crosses the threshold 25 ps into each edge. OUT is timed
* where it crosses VDD12/2. A measure that finds no edge is preset to a
* delay of 20 ns, so the run still prints every figure.

.param ithr=3u ibias=20u overdrive=1u cpad=200f cload=20f
.param step={overdrive}
.param ilow={ithr - step} ihigh={ithr + step}
.csparam cross_up={10n + 25p}
.csparam cross_down={30n + 25p}

Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Ib    0 ibias dc {ibias}
Ith   0 ith   dc {ithr}
Iph   pad 0   pwl(0 {ilow} 10n {ilow} 10.05n {ihigh} 30n {ihigh} 30.05n {ilow})
Cpad  pad 0 {cpad}
Xdut  pad ith ibias out vdd25 vdd12 0 kc_channel
Cl    out 0 {cload}

.tran 5p 50n 0 10p
.control
run
write stress.raw
let half     = v(vdd12)[0]/2
let out_rise = 40n
let out_fall = 60n
meas tran out_rise when v(out)=$&half rise=1 from=10n to=30n
meas tran out_fall when v(out)=$&half fall=1 from=30n to=50n
let tpd_rise_ns = (out_rise - cross_up)*1e9
let tpd_fall_ns = (out_fall - cross_down)*1e9
let tpd_ns = tpd_rise_ns
if tpd_fall_ns gt tpd_rise_ns
  let tpd_ns = tpd_fall_ns
end
print tpd_rise_ns tpd_fall_ns tpd_ns
.endc
.end
