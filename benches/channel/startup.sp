* kc_channel start-up with either supply first, then the alternating train
* ============================================================================
* startup.sp  Supplies ramped one after the other, IBIAS 1 us later
* ============================================================================
* The first supply ramps from 0 to 1 us and the second from 1 to 2 us,
* VDD25 first for order 0 and VDD12 first for order 1. IBIAS steps on at
* 3 us, and the alternating train starts 1 us later (design review, DR-10).
* The post script reads stress.raw for the largest device voltages over the
* whole run.
* The simulator takes steps of up to 1 ns. Vgrid, which drives nothing, has
* a corner every 25 ps from 5 ns before the train, so that no step passes
* over a pulse.

.param ithr=3.5u ibias=20u ipeak=10u ipeak2=100u period=2n fwhm=300p tline=500p cpad=200f cload=20f order=0
.param first={order} t25={first*1u} t12={(1 - first)*1u} tbias=3u t1={tbias + 1u}
.param tstop={t1 + 16*period + tline + 3n}
.include $ROOT/benches/channel/detector.sp

Vdd25 vdd25 0 pwl(0 0 {t25} 0 {t25 + 1u} {vdd25})
Vdd12 vdd12 0 pwl(0 0 {t12} 0 {t12 + 1u} {vdd})
Ib    0 ibias pwl(0 0 {tbias} 0 {tbias + 10n} {ibias})
Ith   0 ith   dc {ithr}
Xdet  pad kc_detector ipeak={ipeak} ipeak2={ipeak2} period={period} fwhm={fwhm} tline={tline} cpad={cpad} t1={t1}
Xdut  pad ith ibias out vdd25 vdd12 0 kc_channel
Cl    out 0 {cload}
Vgrid grid 0 pwl(0 0 25p 1 50p 0) r=0 td={t1 - 5n}

.tran 50p {tstop} 0 1n uic
.control
run
write stress.raw
.endc
.end
