* kc_channel train of sixteen equal pulses through the detector model
* ============================================================================
* train8.sp  Sixteen pulses from the detector, OUT counted by the counter
* ============================================================================
* The post scripts read train.raw. The counter matches OUT's full rising
* swings to the pulses' arrivals at the pad, and the stress script gives
* the largest collector-emitter voltage.

.param ithr=3u ibias=20u ipeak=8u ipeak2=8u period=2n fwhm=300p tline=500p cpad=200f cload=20f
.param t1=5n tstop={t1 + 16*period + tline + 3n}
.include $ROOT/benches/channel/detector.sp

Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Ib    0 ibias dc {ibias}
Ith   0 ith   dc {ithr}
Xdet  pad kc_detector ipeak={ipeak} ipeak2={ipeak2} period={period} fwhm={fwhm} tline={tline} cpad={cpad} t1={t1}
Xdut  pad ith ibias out vdd25 vdd12 0 kc_channel
Cl    out 0 {cload}

.tran 5p {tstop} 0 20p
.control
run
write train.raw
.endc
.end
