* kc_channel false counts from its own noise, no pulses
* ============================================================================
* noise.sp  Input-referred noise at Y, then 100 ns of matching noise
* ============================================================================
* The .noise run refers the noise at Y to the current drawn out of the pad,
* from 1 MHz to 1 GHz, the band of the 300 ps pulses and of the buffer.
* Past it the gain to Y falls and the input-referred density grows without
* bound, so the band is not widened. irms_na is the integral over the band,
* and rate_hz the rate of upward crossings of the threshold by Gaussian
* noise of that spectrum (Rice), fn * exp(-ithr^2 / (2 irms^2)), where fn
* is the root of the spectrum's second moment over its integral. The transient then draws
* white noise of the same density between 10 MHz and 1 GHz out of the pad,
* sampled every 10 ps, and the counter counts OUT's edges as false counts.
* trnoise does not repeat from run to run, so the count is a score.

.param ithr=3u ibias=20u cpad=200f cload=20f step=10p na=1n
.csparam ithr_a={ithr}
.csparam step_a={step}

Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Ib    0 ibias dc {ibias}
Ith   0 ith   dc {ithr}
Iph   pad 0   dc 0 ac 1
In    pad 0   dc 0 trnoise({na} {step} 0 0)
Cpad  pad 0 {cpad}
Xdut  pad ith ibias out vdd25 vdd12 0 kc_channel
Cl    out 0 {cload}

.control
* Input-referred spectrum and its moments
noise v(xdut.y) Iph dec 20 1meg 1g
setplot noise1
let density = inoise_spectrum
let f = frequency
let total = integ(density^2)
let moment = integ(f^2*density^2)
let fn = sqrt(moment[length(moment) - 1]/total[length(total) - 1])
let irms = sqrt(total[length(total) - 1])
let irms_na = irms*1e9
let rate_hz = fn*exp(-ithr_a^2/(2*irms^2))
print irms_na rate_hz

* White density over the band of the comparator
noise v(xdut.y) Iph lin 100 10meg 1g
setplot noise3
let band = inoise_spectrum
let level = sqrt(mean(band^2))
let sample = level/sqrt(2*step_a)
alterparam na = $&sample
reset

tran 5p 100n 0 10p
write train.raw
.endc
.end
