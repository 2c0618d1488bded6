* kc_channel train of alternating 10 uA and 100 uA pulses with its echo
* ============================================================================
* train_alt.sp  Alternating pulses from the detector, echo of the large ones
* ============================================================================
* The post scripts read train.raw, as in train8.sp. The echo of each 100 uA
* pulse returns to the pad two line delays after the pulse, midway to the
* next pulse. echo_peak_ua is the largest current drawn out of IN over a
* window of 0.3 ns either side of each echo, positive where it adds to a
* pulse.

.param ithr=3.5u ibias=20u ipeak=10u ipeak2=100u period=2n fwhm=300p tline=500p cpad=200f cload=20f
.param t1=5n tstop={t1 + 16*period + tline + 3n}
.csparam t1={t1}
.csparam period={period}
.csparam tline={tline}
.include $ROOT/benches/channel/detector.sp

Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Ib    0 ibias dc {ibias}
Ith   0 ith   dc {ithr}
Xdet  pad kc_detector ipeak={ipeak} ipeak2={ipeak2} period={period} fwhm={fwhm} tline={tline} cpad={cpad} t1={t1}
Vin   in pad 0
Xdut  in ith ibias out vdd25 vdd12 0 kc_channel
Cl    out 0 {cload}

.tran 5p {tstop} 0 20p
.control
run
write train.raw

* Largest current in the echo windows of the 100 uA pulses
let echo  = -1
let pulse = 1
while pulse lt 16
  let centre = t1 + pulse*period + 3*tline
  let from   = centre - 0.3n
  let to     = centre + 0.3n
  meas tran window max i(vin) from=$&from to=$&to
  if window gt echo
    let echo = window
  end
  let pulse = pulse + 2
end
let echo_peak_ua = echo*1e6
print echo_peak_ua
.endc
.end
